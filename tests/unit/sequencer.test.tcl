set sequencer_build build/tests/sequencer
set sequencer_rtl rtl/apagate_sequencer.sv
set sequencer_bench tests/rtl/apagate_sequencer_tb.sv

proc run_tool {args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        error "[lindex $args 0] is not on PATH"
    }
    exec {*}$args 2>@1
}

# Build the bench around one RTL file and return its closing counts
proc run_sequencer_bench {name rtl} {
    global sequencer_build sequencer_bench
    file mkdir $sequencer_build
    set image [file join $sequencer_build $name.vvp]
    file delete -force $image
    run_tool iverilog -g2012 -o $image $rtl $sequencer_bench
    set output [string trim [run_tool vvp -n $image]]
    set last [lindex [split $output \n] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed]} {
        error "bench did not close with a count line, it ended with: $last"
    }
    return [list $passed $failed $output]
}

test "sequencer RTL bench passes" {
    lassign [run_sequencer_bench apagate_sequencer_tb $sequencer_rtl] passed failed output
    if {$passed == 0 || $failed != 0} {
        error "$passed passed, $failed failed\n$output"
    }
}

# The hold-off load is moved by one cycle in a copy, which the bench must report
test "sequencer bench catches a hold-off one cycle long" {
    set source [open $sequencer_rtl]
    set text [read $source]
    close $source
    set broken [string map {"holdoff_count - 4'd3" "holdoff_count - 4'd2"} $text]
    if {$broken eq $text} {
        error "hold-off load not found in $sequencer_rtl"
    }
    file mkdir $sequencer_build
    set copy [file join $sequencer_build apagate_sequencer_long_holdoff.sv]
    set sink [open $copy w]
    puts -nonewline $sink $broken
    close $sink
    lassign [run_sequencer_bench apagate_sequencer_long_holdoff $copy] passed failed
    if {$failed == 0} {
        error "bench passed a hold-off one cycle long ($passed checks)"
    }
}
