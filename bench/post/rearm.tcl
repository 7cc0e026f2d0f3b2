source [file join [file dirname [info script]] events.tcl]

# An onset that an RST follows gives the re-arm time of that RST. The photon placed just after
# the last RST falls on a channel gives the STOP delay of a comparator that has just recovered.
proc measure {} {
    lassign [events::settings $::argv] path vdd channels
    set table [events::read $path [events::column_names $channels {onset stop rst apd raw}]]

    set count 0
    foreach channel $channels {
        incr count [llength [events::signal $table onset_$channel $events::onset_level rising]]
    }
    if {$count == 0} {
        error "no avalanche onset on channels $channels"
    }

    set rearms {}
    set offsets {}
    set delays {}
    foreach channel $channels {
        set onsets [events::signal $table onset_$channel $events::onset_level rising]
        set resets [events::signal $table rst_$channel [expr {$vdd / 2.0}] rising]
        foreach onset $onsets record [events::rearm $table $channel $vdd end] {
            if {[events::first_after $onset $resets] eq ""} {
                continue
            }
            lassign $record onset_ns dead_ns rearm_ns open_end
            if {$open_end} {
                error "channel $channel: onset at [format %.3f $onset_ns] ns not re-armed before the file ends"
            }

            # Re-armed only by the next avalanche is no re-arm here
            set next [events::first_after $onset $onsets]
            if {$next ne "" && $onset_ns + $dead_ns > [events::ns $next] - 1e-6} {
                error "channel $channel: onset at [format %.3f $onset_ns] ns not re-armed before the next onset at [format %.3f [events::ns $next]] ns"
            }
            lappend rearms $rearm_ns
        }

        set after [events::after_reset $table $channel $vdd]
        if {[llength $after] == 0} {
            error "channel $channel: no photon after its last RST"
        }
        foreach record $after {
            lassign $record fall_ns onset_ns delay_ns
            lappend offsets [expr {$onset_ns - $fall_ns}]
            lappend delays $delay_ns
        }
    }
    if {[llength $rearms] == 0} {
        error "no onset with an RST after it on channels $channels"
    }

    set figures {}
    foreach value $rearms {
        lappend figures rearm_ns [events::figure $value]
    }
    lappend figures rearm_max_ns [events::figure [tcl::mathfunc::max {*}$rearms]]
    foreach value $offsets {
        lappend figures after_rst_onset_ns [events::figure $value]
    }
    foreach value $delays {
        lappend figures after_rst_stop_ns [events::figure $value]
    }
    lappend figures after_rst_stop_max_ns [events::figure [tcl::mathfunc::max {*}$delays]]
    return $figures
}

events::report measure
