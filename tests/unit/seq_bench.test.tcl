set seq_bench_build build/tests/seq_bench_unit
file mkdir $seq_bench_build

# Returns {status output} of the runner on one RTL file
proc run_seq_bench {name args} {
    set out [file join $::seq_bench_build $name]
    set status [catch {exec tclsh bench/seq_bench.tcl -out $out {*}$args 2>@1} output]
    return [list $status $output]
}

proc copy_with {name from to} {
    set source [open rtl/apagate_sequencer.sv]
    set text [read $source]
    close $source
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "\"$from\" not found in rtl/apagate_sequencer.sv"
    }
    set path [file join $::seq_bench_build $name.sv]
    set sink [open $path w]
    puts -nonewline $sink $changed
    close $sink
    return $path
}

test "seq_bench passes the sequencer around the model" {
    lassign [run_seq_bench clean] status output
    if {$status != 0 || ![regexp {failures = 0\n} $output] || ![regexp {checks = (\d+)} $output -> checks] || $checks < 100} {
        error "expected 0 failures in 100 or more checks:\n$output"
    }
}

# The hold-off load is one cycle short in a copy
test "seq_bench counts a hold-off one cycle short" {
    set rtl [copy_with short "holdoff_count - 4'd3" "holdoff_count - 4'd4"]
    lassign [run_seq_bench short -rtl $rtl] status output
    if {$status != 0 || ![regexp {failures = (\d+)} $output -> failures] || $failures == 0} {
        error "expected failures above 0:\n$output"
    }
}

# The in-window re-arm on the first sampling edge in a copy
test "seq_bench counts an in-window re-arm one edge early" {
    set rtl [copy_with early "sample_fall && !rst_level\[ch\];\n        assign trigger_fall" \
        "stop\[ch\] && !rst_level\[ch\];\n        assign trigger_fall"]
    lassign [run_seq_bench early -rtl $rtl] status output
    if {$status != 0 || ![regexp {failures = (\d+)} $output -> failures] || $failures == 0} {
        error "expected failures above 0:\n$output"
    }
}

test "seq_bench fails on a missing parameter file and on broken RTL" {
    lassign [run_seq_bench missing -parameters [file join $::seq_bench_build none.params]] status output
    if {$status == 0 || ![string match "*cannot read*none.params*" $output]} {
        error "a missing parameter file was not reported:\n$output"
    }
    set rtl [copy_with broken "endmodule" ""]
    lassign [run_seq_bench broken -rtl $rtl] status output
    if {$status == 0 || ![string match "*iverilog could not build*" $output]} {
        error "RTL that does not build was not reported:\n$output"
    }
}
