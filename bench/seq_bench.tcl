set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "seq_bench: $message"
    exit 1
}

# SOURCES
# The pixel model runs with the parameters that the model bench measured at the typical corner
set rtl [file join $root rtl apagate_sequencer.sv]
set parameters [file join $root model apagate_pixel_tt.params]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    set out [file join $root build tests seq_bench]
}
if {[llength $argv] % 2} {
    fail "option [lindex $argv end] has no value"
}
foreach {option value} $argv {
    switch -- $option {
        -rtl {set rtl [file normalize $value]}
        -parameters {set parameters [file normalize $value]}
        -out {set out [file normalize $value]}
        default {fail "unknown option $option (expected -rtl FILE, -parameters FILE or -out FOLDER)"}
    }
}
set sources [list $rtl [file join $root model apagate_pixel.sv] [file join $root bench seq_bench.sv]]
foreach file [concat $sources [list $parameters]] {
    if {![file isfile $file] || ![file readable $file]} {
        fail "cannot read $file"
    }
}

# BUILD AND RUN
file mkdir $out
set image [file join $out seq_bench.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 -s seq_bench -o $image {*}$sources 2>@1} message]} {
    fail "iverilog could not build the bench\n$message"
}
if {[catch {exec vvp -n $image +parameters=$parameters 2>@1} output]} {
    fail "vvp stopped with an error\n$output"
}

# COUNTS
set lines [split [string trim $output] \n]
set closing [lsearch -all -inline -regexp $lines {^\d+ passed, \d+ failed$}]
if {[llength $closing] != 1} {
    fail "the bench did not print one closing count line\n$output"
}
regexp {^(\d+) passed, (\d+) failed$} [lindex $closing 0] -> passed failed
set listed [llength [lsearch -all $lines FAIL*]]
if {$listed > $failed || ($failed > 0 && $listed == 0)} {
    fail "the bench listed $listed failures but counted $failed\n$output"
}
if {$passed + $failed == 0} {
    fail "the bench made no check"
}
foreach line [lsearch -all -inline $lines FAIL*] {
    puts stderr $line
}
puts "failures = $failed"
puts "checks = [expr {$passed + $failed}]"
