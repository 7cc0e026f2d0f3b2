# FLOW SETTINGS
set flow_settings {}
dict set flow_settings DESIGN_NAME apagate_sequencer
dict set flow_settings PLATFORM ihp-sg13g2
dict set flow_settings VERILOG_FILES rtl/apagate_sequencer.sv
dict set flow_settings SYNTH_HDL_FRONTEND slang
dict set flow_settings SDC_FILE flow/apagate_sequencer.sdc
dict set flow_settings POST_FINAL_REPORT_TCL flow/corner_reports.tcl

# The flow repairs only the corners that it loads
dict set flow_settings CORNERS {slow fast}
dict set flow_settings SLOW_LIB_FILES {$(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib}
dict set flow_settings FAST_LIB_FILES {$(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib}
dict set flow_settings SETUP_SLACK_MARGIN 0.1
dict set flow_settings HOLD_SLACK_MARGIN 0.1

# The platform's power ring needs a core of 100 um or more, 20 um inside the die
dict set flow_settings DIE_AREA {0 0 150 150}
dict set flow_settings CORE_AREA {20 20 130 130}
dict set flow_settings PLACE_DENSITY 0.6

# Liberty's fanout limit of 8 also binds the clock tree
dict set flow_settings CTS_CLUSTER_SIZE 8
dict set flow_settings CTS_BUF_DISTANCE 100

# Decap cells break the kit's rule M1.b, so fill with filler cells alone
dict set flow_settings FILL_CELLS {sg13g2_fill_1 sg13g2_fill_2}

dict set flow_settings OR_SEED 11
dict set flow_settings NUM_CORES 2

# REPORT PARSING

proc fail {message} {
    return -code error "seq_flow: $message"
}

# Violation count of the detailed router's last iteration
proc route_violations {log} {
    set pattern {\[INFO DRT-0199\]\s+Number of violations = (\S+)}
    set counts [regexp -all -inline -indices -line $pattern $log]
    if {[llength $counts] == 0} {
        fail "no violation count in the detailed routing log"
    }
    lassign [lrange $counts end-1 end] line value
    set count [string trimright [string range $log {*}$value] .]
    if {![string is integer -strict $count] || $count < 0} {
        fail "violation count '$count' is not a count"
    }
    if {![regexp {\[INFO DRT-0198\] Complete detail routing} [string range $log [lindex $line 1] end]]} {
        fail "detailed routing did not complete after its last count"
    }
    return $count
}

# One section of a report laid out as the flow's own reports are
proc report_section {report title} {
    set rule [string repeat = 74]
    set start [string first "$rule\n$title\n" $report]
    if {$start < 0} {
        fail "report has no section '$title'"
    }
    set body [string range $report [expr {$start + [string length "$rule\n$title\n"]}] end]
    set body [regsub {^-+\n} $body {}]
    set next [string first $rule $body]
    if {$next >= 0} {
        set body [string range $body 0 [expr {$next - 1}]]
    }
    return $body
}

# Worst slack of all paths in one report_checks section, in ns
proc section_slack {report corner delay} {
    set body [report_section $report "finish report_checks -path_delay $delay -corner $corner"]
    set slack {}
    set paths 0
    set slacks 0
    foreach line [split $body \n] {
        if {[string match "Startpoint:*" [string trim $line]]} {
            incr paths
        }
        if {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
            if {![string is double -strict $value]} {
                fail "slack '$value' at $corner ($delay) is not a number"
            }
            if {($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value > 0)} {
                fail "slack $value at $corner ($delay) is marked $state"
            }
            incr slacks
            if {$slack eq "" || $value < $slack} {
                set slack $value
            }
        }
    }
    if {$paths == 0} {
        fail "no timed path at $corner ($delay)"
    }
    if {$slacks != $paths} {
        fail "$paths paths but $slacks slacks at $corner ($delay)"
    }
    return $slack
}

proc worst_slack {report delay corners} {
    set worst {}
    foreach corner $corners {
        set slack [section_slack $report $corner $delay]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# FLOW

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_config {path settings} {
    set channel [open $path w]
    dict for {name value} $settings {
        puts $channel "export $name = $value"
    }
    close $channel
}

proc run_flow {work settings} {
    if {![info exists ::env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set"
    }
    foreach folder {logs objects reports results} {
        file delete -force $work/$folder
    }
    file mkdir $work
    write_config $work/config.mk $settings

    set log $work/flow.log

    # Yosys's abc hangs with a long TMPDIR
    set command [list env TMPDIR=/tmp make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$work/config.mk \
        WORK_HOME=$work finish]
    if {[catch {exec {*}$command >& $log} message]} {
        if {[file isfile $log]} {
            set message [join [lrange [split [string trim [read_text $log]] \n] end-20 end] \n]
        }
        fail "flow failed, see $log\n$message"
    }
}

proc report_figures {work corners} {
    set folder ihp-sg13g2/apagate_sequencer/base
    set route [route_violations [read_text $work/logs/$folder/5_2_route.log]]
    set report [read_text $work/reports/$folder/6_corners.rpt]
    set setup [worst_slack $report max $corners]
    set hold [worst_slack $report min $corners]
    puts "route_violations = $route"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file normalize build/flow]
    }
    if {[catch {
        run_flow $work $flow_settings
        report_figures $work [dict get $flow_settings CORNERS]
    } message]} {
        puts stderr $message
        exit 1
    }
}
