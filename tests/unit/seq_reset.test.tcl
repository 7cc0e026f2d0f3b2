set scratch build/test/seq_reset
set reset_rtl rtl/apagate_sequencer.sv

# HELPERS

# Runs bench/seq_reset.tcl and returns {exit_code output}
proc run_reset {name args} {
    global scratch
    set out [file join $scratch $name]
    file delete -force $out
    set code [catch {exec [info nameofexecutable] bench/seq_reset.tcl -out $out {*}$args 2>@1} output]
    return [list $code $output]
}

proc unknown_count {name args} {
    lassign [run_reset $name {*}$args] code output
    if {$code != 0} {
        error "runner failed\n$output"
    }
    if {![regexp {(?:^|\n)unknown_outputs = (\d+)$} $output -> count]} {
        error "no count line in\n$output"
    }
    return $count
}

proc runner_fails {pattern name args} {
    lassign [run_reset $name {*}$args] code output
    if {$code == 0} {
        error "runner passed, expected a failure matching $pattern\n$output"
    }
    if {![string match $pattern $output]} {
        error "wrong failure: $output"
    }
}

# Copy of the RTL with each pair in edits replaced, every pair required
proc edited_rtl {name edits} {
    global scratch reset_rtl
    set source [open $reset_rtl]
    set text [read $source]
    close $source
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "text to edit not found in $reset_rtl: $old"
        }
        set text [string map [list $old $new] $text]
    }
    file mkdir $scratch
    set path [file join $scratch $name.sv]
    set sink [open $path w]
    puts -nonewline $sink $text
    close $sink
    return $path
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set sink [open $path w]
    puts $sink $text
    close $sink
    return $path
}

# KNOWN ANSWERS
test "reset test sees no unknown output on the RTL" {
    set count [unknown_count real]
    if {$count != 0} {
        error "$count unknown outputs"
    }
}

# The two RST flops feed each other, so without their reset both RST outputs stay unknown
test "reset test counts both RST outputs when their flops lose the reset" {
    set copy [edited_rtl rst_no_reset {
        "always_ff @(posedge clk or negedge reset_sync_n)
            if (!reset_sync_n)
                rst_rise <= 1'b0;
            else
                rst_rise <= want_rise ^ rst_fall;"
        "always_ff @(posedge clk)
            rst_rise <= want_rise ^ rst_fall;"
        "always_ff @(negedge clk or negedge reset_sync_n)
            if (!reset_sync_n)
                rst_fall <= 1'b0;
            else
                rst_fall <= want_fall ^ rst_rise;"
        "always_ff @(negedge clk)
            rst_fall <= want_fall ^ rst_rise;"
    }]
    set count [unknown_count rst_no_reset -rtl $copy]
    if {$count != 2} {
        error "$count unknown outputs, expected 2 (rst_a, rst_b)"
    }
}

test "reset test counts every output when the period counter loses its reset" {
    set copy [edited_rtl cycle_no_reset {"            cycle       <= LAST_CYCLE;\n" ""}]
    set count [unknown_count cycle_no_reset -rtl $copy]
    if {$count != 4} {
        error "$count unknown outputs, expected 4"
    }
}

# BROKEN INPUTS
test "reset test fails on a bench without its count line" {
    set bench [write_file [file join $scratch silent_tb.sv] {module silent_tb;
    initial begin
        $display("unknown outputs none");
        $finish(0);
    end
endmodule}]
    runner_fails "*did not close with its count line*" silent -bench $bench
}

test "reset test fails on a bench that reports a failure" {
    set bench [write_file [file join $scratch failing_tb.sv] {module failing_tb;
    initial begin
        $display("FAIL reset test timed out");
        $display("unknown_outputs = 0");
        $finish(0);
    end
endmodule}]
    runner_fails "*reported a failure*" failing -bench $bench
}

test "reset test fails when the RTL is missing" {
    runner_fails "*cannot read*no_such_sequencer.sv*" missing -rtl [file join $scratch no_such_sequencer.sv]
}

test "reset test fails when the RTL does not build" {
    set copy [edited_rtl garbled {"endmodule" ""}]
    runner_fails "*iverilog could not build*" garbled -rtl $copy
}
