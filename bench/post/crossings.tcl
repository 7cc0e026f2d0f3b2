# FIGURES
set figures {
    stop          {delay_ns tail_vds_mv}
    rearm         {rearm_ns}
    level_shifter {ls_rise_ns ls_fall_ns}
    hv_stress     {quench_min_v hv_vgs_v hv_vgd_v hv_vds_v pad_max_v pad_min_v}
    cycle         {quench_ns avalanche_ns cathode_charge_pc rearm_ns}
    driver        {driver_quench_ns driver_rearm_ns}
    gate_fall     {gate_fall_ns rst_to_stop_ns gate_fall_margin_ns}
    offset        {offset_mv}
    ladder        {vth_mv vth_below_vdd_mv ladder_ua}
    startup       {branch_vcas_ua armed}
}

# READING

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Returns a dict: status (exit code), failure (signoff's reason, or empty),
# values (figure name to the values printed under it), rows (row name to verdict) and
# devices (HV device to its peak Vgs, Vgd and Vds, from bench/post/hv_stress.tcl).
proc read_run {folder bench corner} {
    set path [file join $folder $bench.$corner.log]
    if {![file readable $path]} {
        error "$path: missing or not readable"
    }
    set status {}
    set summary {}
    set rows [dict create]
    foreach line [read_lines $path] {
        if {[regexp {^exit (\d+)$} $line -> code]} {
            set status $code
        } elseif {[string first "$bench $corner: " $line] == 0} {
            set summary [string range $line [string length "$bench $corner: "] end]
        } elseif {[regexp {^row (\w+), ([^:]+): } $line -> row verdict]} {
            dict set rows $row $verdict
        }
    }
    if {$status eq ""} {
        error "$path: no exit line, the run did not finish"
    }
    if {$summary eq ""} {
        error "$path: no line \"$bench $corner: ...\" from signoff"
    }

    # signoff shortens a long summary with "and N more". Any other summary that is not
    # all name=value pairs is its reason for a failed run.
    set failure {}
    regsub { and \d+ more$} $summary {} pairs
    foreach pair [split [string map {", " \x1f} $pairs] \x1f] {
        if {![regexp {^\w+=\S+$} $pair]} {
            set failure $summary
            break
        }
    }

    # The figures themselves come from the deck's and the post script's own logs
    set values [dict create]
    set devices [dict create]
    if {$failure eq ""} {
        foreach log {run post} {
            set log_path [file join $folder $bench.$corner.$log.log]
            if {$log eq "run" && ![file readable $log_path]} {
                error "$log_path: missing, though signoff reports figures"
            }
            if {![file readable $log_path]} {
                continue
            }
            foreach line [read_lines $log_path] {
                if {[regexp {^(\w+) = (\S+)$} $line -> name value]
                        && [string is double -strict $value]} {
                    dict lappend values $name $value
                } elseif {[string match "stress *" $line]} {
                    if {![regexp {^stress (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> device model gs gd ds]
                            || ![string is double -strict $gs] || ![string is double -strict $gd]
                            || ![string is double -strict $ds]} {
                        error "$log_path: unreadable device line \"$line\""
                    }
                    dict set devices $device [list $model $gs $gd $ds]
                }
            }
        }
    }
    return [dict create status $status failure $failure values $values rows $rows devices $devices]
}

# TABLES

proc table_line {cells} {
    return "| [join $cells { | }] |"
}

# With rows "report", missed rows are tabulated but are no problem, as in a sweep that looks
# for the range over which they hold.
proc collect {folder benches corners {rows judge}} {
    global figures
    if {$rows ni {judge report}} {
        error "rows must be judge or report, not $rows"
    }
    set runs [dict create]
    foreach bench $benches {
        if {![dict exists $figures $bench]} {
            error "no figures listed for bench $bench"
        }
        foreach corner $corners {
            dict set runs $bench $corner [read_run $folder $bench $corner]
        }
    }

    # Failed runs
    set problems {}
    foreach bench $benches {
        foreach corner $corners {
            set run [dict get $runs $bench $corner]
            if {[dict get $run failure] ne ""} {
                lappend problems "sim $bench at $corner failed: [dict get $run failure]"
            } elseif {[dict get $run status] != 0
                    && [llength [lsearch -all -inline -not [dict values [dict get $run rows]] met*]] == 0} {
                lappend problems "sim $bench at $corner: signoff exited with [dict get $run status]"
            }
        }
    }

    # Figures
    set lines {}
    lappend lines [table_line [list Figure Run {*}$corners]]
    lappend lines [table_line [lrepeat [expr {[llength $corners] + 2}] ---]]
    foreach bench $benches {
        foreach name [dict get $figures $bench] {
            set cells [list $name "sim $bench"]
            foreach corner $corners {
                set run [dict get $runs $bench $corner]
                if {[dict get $run failure] ne ""} {
                    lappend cells "run failed"
                } elseif {[dict exists $run values $name]} {
                    set printed {}
                    foreach value [dict get $run values $name] {
                        lappend printed [format %.4g $value]
                    }
                    lappend cells [join $printed {, }]
                } else {
                    lappend cells "not printed"
                    lappend problems "sim $bench at $corner printed no $name"
                }
            }
            lappend lines [table_line $cells]
        }
    }

    # Row verdicts, as signoff judged them
    set verdicts [dict create]
    foreach bench $benches {
        foreach corner $corners {
            dict for {row verdict} [dict get $runs $bench $corner rows] {
                dict set verdicts $row $corner $verdict
            }
        }
    }
    if {[dict size $verdicts]} {
        lappend lines "" [table_line [list Row {*}$corners]]
        lappend lines [table_line [lrepeat [expr {[llength $corners] + 1}] ---]]
        dict for {row by_corner} $verdicts {
            set cells [list $row]
            foreach corner $corners {
                if {![dict exists $by_corner $corner]} {
                    dict set by_corner $corner "not judged"
                }
                set verdict [dict get $by_corner $corner]
                lappend cells $verdict
                if {$rows eq "judge" && ![string match met* $verdict]} {
                    lappend problems "row $row at $corner: $verdict"
                }
            }
            lappend lines [table_line $cells]
        }
    }

    # HV devices, peak |Vgs| / |Vgd| / |Vds| in volts
    set names {}
    foreach bench $benches {
        foreach corner $corners {
            foreach device [dict keys [dict get $runs $bench $corner devices]] {
                if {$device ni $names} {
                    lappend names $device
                }
            }
        }
    }
    foreach bench $benches {
        if {[llength $names] == 0} {
            break
        }
        lappend lines "" [table_line [list "Device, sim $bench" Model {*}$corners]]
        lappend lines [table_line [lrepeat [expr {[llength $corners] + 2}] ---]]
        foreach device $names {
            set cells [list $device {}]
            foreach corner $corners {
                set run [dict get $runs $bench $corner]
                if {[dict get $run failure] ne ""} {
                    lappend cells "run failed"
                } elseif {[dict exists $run devices $device]} {
                    lassign [dict get $run devices $device] model gs gd ds
                    lset cells 1 $model
                    lappend cells [format "%.2f / %.2f / %.2f" $gs $gd $ds]
                } else {
                    lappend cells "not printed"
                    lappend problems "sim $bench at $corner printed no stress of $device"
                }
            }
            lappend lines [table_line $cells]
        }
    }

    if {[llength $problems]} {
        lappend lines ""
        foreach problem $problems {
            lappend lines "- $problem"
        }
    }
    return [list [join $lines \n] [llength $problems]]
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rows judge
    if {[lindex $argv 0] eq "-rows"} {
        set rows [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh bench/post/crossings.tcl ?-rows judge|report? LOG_FOLDER BENCHES CORNERS"
        exit 2
    }
    lassign $argv folder benches corners
    if {[catch {collect $folder $benches $corners $rows} result]} {
        puts stderr "crossings.tcl: $result"
        exit 1
    }
    lassign $result table problems
    puts $table
    exit [expr {$problems > 0}]
}
