source bench/post/quench.tcl

set scratch build/test/quench
file mkdir $scratch

# Lines as the cycle deck's ngspice log has them, meas and print alike
set cycle_log {
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
onset_at            =  5.001600e-08
trip_v              =  1.164000e+00
avalanche_ns = 1.298500e+00
quench_ns = 1.480500e+00
hv_charge_pc = 3.604200e+00
cathode_charge_pc = 2.364600e+00
}

proc log_file {name text} {
    set path [file join $::scratch $name.log]
    set sink [open $path w]
    puts -nonewline $sink $text
    close $sink
    return $path
}

test "quench: figures from the cycle log" {
    set values [quench::figures [log_file good $cycle_log]]
    equal [dict keys $values] {quench_ns avalanche_ns cathode_charge_pc trip_v}
    equal [dict get $values quench_ns] 1.4805
    equal [dict get $values avalanche_ns] 1.2985
    equal [dict get $values cathode_charge_pc] 2.3646
    equal [dict get $values trip_v] 1.164
}

test "quench: goals met and missed at tt and slow_cold, none at fast_hot" {
    equal [quench::verdict tt quench_ns 1.79] "met, at most 1.8"
    equal [quench::verdict tt quench_ns 1.81] "missed, at most 1.8"
    equal [quench::verdict slow_cold quench_ns 1.81] "met, at most 2.3"
    equal [quench::verdict slow_cold cathode_charge_pc 3.3] "missed, at most 3.2"
    equal [quench::verdict tt cathode_charge_pc 3.0] "missed, at most 2.8"
    equal [quench::verdict fast_hot quench_ns 9.0] ""
    equal [quench::verdict tt trip_v 1.1] ""
}

test "quench: report line and table row for each corner, in the order given" {
    set values [quench::figures [log_file report $cycle_log]]
    set slow [dict replace $values quench_ns 2.4]
    set lines [split [quench::report [list slow_cold $slow tt $values]] \n]
    equal [lindex $lines 0] "cycle slow_cold: quench_ns=2.4, avalanche_ns=1.298, cathode_charge_pc=2.365, trip_v=1.164"
    equal [lindex $lines 1] "cycle tt: quench_ns=1.48, avalanche_ns=1.298, cathode_charge_pc=2.365, trip_v=1.164"
    equal [lindex $lines end-1] "| slow_cold | 2.40 (missed, at most 2.3) | 1.30 (met, at most 2.3) | 2.36 (met, at most 3.2) | 1.16 |"
    equal [lindex $lines end] "| tt | 1.48 (met, at most 1.8) | 1.30 (met, at most 1.8) | 2.36 (met, at most 2.8) | 1.16 |"
}

test "quench: a missing log or figure fails" {
    fails {quench::figures [file join $scratch none.log]} "cannot read *none.log*"
    set path [log_file no_trip [string map {"trip_v              =  1.164000e+00\n" ""} $cycle_log]]
    fails {quench::figures $path} "*no trip_v printed"
}

test "quench: a garbled or repeated figure fails" {
    foreach {label bad} {letters "quench_ns = 1.48ns" nan "quench_ns = nan" empty "quench_ns = "} {
        set path [log_file $label [string map [list "quench_ns = 1.480500e+00" $bad] $cycle_log]]
        if {$label eq "empty"} {
            fails {quench::figures $path} "*no quench_ns printed"
        } else {
            fails {quench::figures $path} "*quench_ns is * not a number"
        }
    }
    set path [log_file twice "$cycle_log\nquench_ns = 1.5\n"]
    fails {quench::figures $path} "*quench_ns printed more than once"
}

test "quench: arguments must be CORNER=LOG" {
    fails {quench::main {}} "no CORNER=LOG given"
    fails {quench::main [list [file join $scratch good.log]]} "*is not CORNER=LOG"
    set code [catch {exec [info nameofexecutable] bench/post/quench.tcl tt=[file join $scratch none.log] 2>@1} output]
    if {!$code || ![string match "quench: cannot read*" $output]} {
        error "exit $code, $output"
    }
}
