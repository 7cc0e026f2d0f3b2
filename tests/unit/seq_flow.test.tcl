source flow/seq_flow.tcl

set scratch build/test/seq_flow

# HELPERS

# One path as report_checks -format full_clock_expanded prints it
proc path {delay corner slack {state MET}} {
    return [string map [list @DELAY@ $delay @CORNER@ $corner @SLACK@ $slack @STATE@ $state] {Startpoint: holdoff[2] (input port clocked by clk)
Endpoint: channel[1].rst_fall$_DFF_NN0_
          (rising edge-triggered flip-flop clocked by clk')
Path Group: clk
Path Type: @DELAY@
Corner: @CORNER@

  Delay    Time   Description
---------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   2.0000    2.0000 v input external delay
   2.0620    4.0620 ^ channel[1].rst_fall$_DFF_NN0_/D (sg13g2_dfrbpq_1)
             4.0620   data arrival time

   5.0000    5.0000   clock clk' (rise edge)
  -0.2000    4.9500   library setup time
             4.9500   data required time
---------------------------------------------------------
             4.9500   data required time
            -4.0620   data arrival time
---------------------------------------------------------
             @SLACK@   slack (@STATE@)

}]
}

proc section {delay corner paths} {
    set rule [string repeat = 74]
    set text "\n$rule\nfinish report_checks -path_delay $delay -corner $corner\n[string repeat - 74]\n"
    foreach entry $paths {
        append text [path $delay $corner {*}$entry]
    }
    return $text
}

# Corner report with the given worst slacks, each behind a path of larger slack
proc corners {setup_slow hold_slow setup_fast hold_fast} {
    return [join [list \
        [section max slow [list 3.3900 $setup_slow 1.4100]] \
        [section min slow [list 0.7600 $hold_slow]] \
        [section max fast [list $setup_fast 4.2500]] \
        [section min fast [list 0.2600 $hold_fast]]] ""]
}

proc route_log {counts {complete 1}} {
    set text "\[INFO DRT-0195\] Start detail routing.\n"
    set iteration 0
    foreach count $counts {
        append text "Start $iteration optimization iteration ...\n"
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
        incr iteration
    }
    append text "Total wire length = 4924 um.\n"
    if {$complete} {
        append text "\[INFO DRT-0198\] Complete detail routing.\n"
    }
    return $text
}

# ROUTE

test "route: the last iteration's count is taken, neither the first nor the largest" {
    equal [route_violations [route_log {101 34 30 0}]] 0
    equal [route_violations [route_log {101 7 2}]] 2
}

test "route: a log without a count fails" {
    fails {route_violations "\[INFO DRT-0198\] Complete detail routing.\n"} \
        "*no violation count*"
    fails {route_violations ""} "*no violation count*"
}

test "route: a garbled count fails" {
    fails {route_violations [route_log {12 many}]} "*'many' is not a count*"
    fails {route_violations [route_log {12 -3}]} "*'-3' is not a count*"
}

test "route: a router that stopped after its last count fails" {
    fails {route_violations [route_log {12 0} 0]} "*did not complete*"
}

# SLACK

test "slack: the worst path of a section is taken, not the first or the last" {
    equal [section_slack [corners 0.8812 0.3200 1.7900 0.1100] slow max] 0.8812
}

test "slack: setup reads only the max sections and hold only the min sections" {
    set report [corners 0.8812 0.3200 1.7900 0.1100]
    equal [worst_slack $report max {slow fast}] 0.8812
    equal [worst_slack $report min {slow fast}] 0.1100
}

test "slack: the worst corner is picked whichever corner it is" {
    equal [worst_slack [corners 0.8812 0.3200 1.7900 0.1100] max {slow fast}] 0.8812
    equal [worst_slack [corners 1.7900 0.3200 0.8812 0.1100] max {slow fast}] 0.8812
    equal [worst_slack [corners 0.8812 0.1100 1.7900 0.3200] min {slow fast}] 0.1100
    equal [worst_slack [corners 0.8812 0.3200 1.7900 0.1100] min {slow fast}] 0.1100
}

test "slack: a negative slack stays negative" {
    set report [string map {{0.1100   slack (MET)} {-0.2500   slack (VIOLATED)}} \
        [corners 0.8812 0.3200 1.7900 0.1100]]
    equal [worst_slack $report min {slow fast}] -0.2500
    set report [string map {{0.8812   slack (MET)} {-1.0250   slack (VIOLATED)}} \
        [corners 0.8812 0.3200 1.7900 0.1100]]
    equal [worst_slack $report max {slow fast}] -1.0250
}

test "slack: a missing corner or section fails" {
    set report [corners 0.8812 0.3200 1.7900 0.1100]
    fails {worst_slack [section max slow {0.8812}] max {slow fast}} \
        "*no section 'finish report_checks -path_delay max -corner fast'*"
    fails {worst_slack [string map {{-corner fast} {-corner typ}} $report] min {slow fast}} \
        "*no section*min -corner fast*"
    fails {worst_slack "" max {slow fast}} "*no section*"
}

test "slack: a section without paths fails" {
    set rule [string repeat = 74]
    set report "\n$rule\nfinish report_checks -path_delay max -corner slow\n[string repeat - 74]\nNo paths found.\n"
    fails {section_slack $report slow max} "*no timed path at slow (max)*"
}

test "slack: a garbled or inconsistent slack fails" {
    set report [corners 0.8812 0.3200 1.7900 0.1100]
    fails {section_slack [string map {0.8812 0.88x2} $report] slow max} "*'0.88x2' at slow (max) is not a number*"
    fails {section_slack [string map {{0.8812   slack (MET)} {-0.8812   slack (MET)}} $report] \
        slow max} "*-0.8812 at slow (max) is marked MET*"
    fails {section_slack [string map {{0.8812   slack (MET)} {0.8812   slack (VIOLATED)}} $report] \
        slow max} "*0.8812 at slow (max) is marked VIOLATED*"
}

test "slack: a path cut off before its slack fails" {
    set report [string map {{0.8812   slack (MET)} {}} [corners 0.8812 0.3200 1.7900 0.1100]]
    fails {section_slack $report slow max} "*3 paths but 2 slacks at slow (max)*"
}

# FLOW

test "flow: the configuration is written as exported make variables" {
    file mkdir $scratch
    write_config $scratch/config.mk {DESIGN_NAME apagate_sequencer CORNERS {slow fast}}
    equal [string trim [read_text $scratch/config.mk]] \
        "export DESIGN_NAME = apagate_sequencer\nexport CORNERS = slow fast"
}

test "flow: the design is read from the project's own RTL and SDC by relative path" {
    equal [dict get $flow_settings VERILOG_FILES] rtl/apagate_sequencer.sv
    equal [dict get $flow_settings SDC_FILE] flow/apagate_sequencer.sdc
    equal [dict get $flow_settings CORNERS] {slow fast}
    foreach file {rtl/apagate_sequencer.sv flow/apagate_sequencer.sdc flow/corner_reports.tcl} {
        if {![file isfile $file]} {
            error "missing $file"
        }
    }
}

test "flow: a missing FLOW_HOME fails" {
    set saved [array get ::env FLOW_HOME]
    unset -nocomplain ::env(FLOW_HOME)
    set code [catch {run_flow [file normalize $scratch/none] {}} message]
    array set ::env $saved
    equal $code 1
    if {![string match "*FLOW_HOME is not set*" $message]} {
        error "wrong error: $message"
    }
}

test "flow: a failing make fails with its log" {
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) [file normalize $scratch/nokit]
    set code [catch {run_flow [file normalize $scratch/failing] {DESIGN_NAME apagate_sequencer}} message]
    unset ::env(FLOW_HOME)
    array set ::env $saved
    equal $code 1
    if {![string match "*flow failed, see *failing/flow.log*" $message]} {
        error "wrong error: $message"
    }
}

test "flow: missing reports fail" {
    fails {report_figures [file normalize $scratch/failing] {slow fast}} "*missing *5_2_route.log*"
}
