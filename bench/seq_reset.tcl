set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "seq_reset: $message"
    exit 1
}

proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        fail "$name is not on PATH"
    }
    return $path
}

# OPTIONS
set rtl [file join $root rtl apagate_sequencer.sv]
set bench [file join $root tests rtl apagate_sequencer_reset_tb.sv]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    set out [file join $root build tests seq_reset]
}
if {[llength $argv] % 2} {
    fail "option [lindex $argv end] has no value"
}
foreach {option value} $argv {
    switch -- $option {
        -rtl {set rtl [file normalize $value]}
        -bench {set bench [file normalize $value]}
        -out {set out [file normalize $value]}
        default {fail "unknown option $option (expected -rtl FILE, -bench FILE or -out FOLDER)"}
    }
}
foreach file [list $rtl $bench] {
    if {![file isfile $file] || ![file readable $file]} {
        fail "cannot read $file"
    }
}

# BUILD
file mkdir $out
set image [file join $out apagate_sequencer_reset.vvp]
file delete -force $image
if {[catch {exec {*}[tool iverilog] -g2012 -o $image $rtl $bench 2>@1} message]} {
    fail "iverilog could not build the reset test\n$message"
}

# RUN
if {[catch {exec {*}[tool vvp] -n $image 2>@1} output]} {
    fail "vvp stopped with an error\n$output"
}
set lines [split [string trim $output] \n]
foreach line $lines {
    if {[string match FAIL* $line]} {
        fail "the reset test reported a failure\n$output"
    }
}
set last [lindex $lines end]
if {![regexp {^unknown_outputs = (\d+)$} $last -> count]} {
    fail "the reset test did not close with its count line, it ended with: $last"
}
foreach line [lrange $lines 0 end-1] {
    puts stderr $line
}
puts "unknown_outputs = $count"
