namespace eval events {
    variable onset_level 0.5            ;# bench diode latch, volts
    variable armed_band 0.15            ;# APD terminal within this of 0 V
    variable stop_window 5e-9
    variable settle_time 5e-9
}

# READING

# Only the wanted columns are kept, to save memory on long runs, but every
# row is checked.
proc events::read {path {wanted {}}} {
    if {![file readable $path]} {
        error "cannot read $path: no such file or not readable"
    }
    set channel [open $path r]
    try {
        if {[gets $channel header] < 0 || [string trim $header] eq ""} {
            error "$path: empty file, no header line"
        }
        if {[catch {llength $header} width] || $width == 0} {
            error "$path: unreadable header line"
        }

        # Column positions by name. ngspice repeats the scale when it is
        # also listed as a vector, so the first column of a name is used.
        set positions [dict create]
        set index 0
        foreach name $header {
            if {![dict exists $positions $name]} {
                dict set positions $name $index
            }
            incr index
        }
        if {![dict exists $positions time]} {
            error "$path: no column time (columns: [join [dict keys $positions] { }])"
        }
        if {[llength $wanted] == 0} {
            set wanted [dict keys $positions]
        }
        set columns [dict create]
        foreach name $wanted {
            if {![dict exists $positions $name]} {
                error "$path: no column $name (columns: [join [dict keys $positions] { }])"
            }
            dict set columns $name {}
        }

        # Rows
        set picked {}
        foreach name $wanted {
            lappend picked [dict get $positions $name]
        }
        set values [lrepeat [llength $wanted] {}]
        set rows 0
        set line_number 1
        set time_position [dict get $positions time]
        set previous_time -Inf
        set number_row {^\s*(?:[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:\s+|$))+$}
        while {[gets $channel line] >= 0} {
            incr line_number
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp $number_row $line] || [llength $line] != $width} {
                error "$path line $line_number: expected $width numbers, got \"[string range $line 0 80]\""
            }
            set time [lindex $line $time_position]
            if {$time < $previous_time} {
                error "$path line $line_number: time $time runs backwards"
            }
            set previous_time $time
            set slot 0
            foreach position $picked {
                lset values $slot end+1 [expr {double([lindex $line $position])}]
                incr slot
            }
            incr rows
        }
    } finally {
        close $channel
    }
    if {$rows < 2} {
        error "$path: $rows data rows, at least 2 are needed"
    }
    foreach name $wanted list $values {
        dict set columns $name $list
    }
    return [dict create file $path rows $rows columns $columns]
}

proc events::column {table name} {
    set columns [dict get $table columns]
    if {![dict exists $columns $name]} {
        error "[dict get $table file]: no column $name"
    }
    return [dict get $columns $name]
}

# EDGES AND INTERVALS

# A waveform that starts beyond the level has no edge at its first sample.
proc events::crossings {times values level direction} {
    if {$direction ni {rising falling}} {
        error "crossing direction must be rising or falling, not $direction"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rising"} {
            set crossed [expr {$previous < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous >= $level && $value < $level}]
        }
        if {$crossed} {
            lappend result [expr {
                $time == $previous_time ? $time :
                $previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)
            }]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# An interval still open at either end of the file is closed at the first
# or last sample.
proc events::intervals {times values level state} {
    if {$state ni {high low}} {
        error "interval state must be high or low, not $state"
    }
    set rising [crossings $times $values $level rising]
    set falling [crossings $times $values $level falling]
    if {$state eq "high"} {
        set starts $rising
        set ends $falling
        set inside_first [expr {[lindex $values 0] >= $level}]
    } else {
        set starts $falling
        set ends $rising
        set inside_first [expr {[lindex $values 0] < $level}]
    }
    if {$inside_first} {
        set starts [linsert $starts 0 [lindex $times 0]]
    }
    if {[llength $ends] < [llength $starts]} {
        lappend ends [lindex $times end]
    }
    set result {}
    foreach start $starts end $ends {
        lappend result [list $start $end]
    }
    return $result
}

proc events::intersect {first second} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        lassign [lindex $first $i] first_start first_end
        lassign [lindex $second $j] second_start second_end
        set start [expr {max($first_start, $second_start)}]
        set end [expr {min($first_end, $second_end)}]
        if {$start < $end} {
            lappend result [list $start $end]
        }
        if {$first_end < $second_end} {
            incr i
        } else {
            incr j
        }
    }
    return $result
}

proc events::inside {time intervals} {
    foreach interval $intervals {
        lassign $interval start end
        if {$time >= $start && $time < $end} {
            return $interval
        }
    }
    return {}
}

proc events::first_after {time edges} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    return {}
}

proc events::signal {table name level direction} {
    crossings [column $table time] [column $table $name] $level $direction
}

proc events::ns {seconds} {
    expr {$seconds * 1e9}
}

# MEASUREMENTS

# An onset inside an RST pulse cannot draw STOP until RST falls, so its
# window runs from the end of that pulse.
proc events::match {table channel vdd} {
    variable onset_level
    variable stop_window
    set times [column $table time]
    set onsets [crossings $times [column $table onset_$channel] $onset_level rising]
    set stops [crossings $times [column $table stop_$channel] [expr {$vdd / 2.0}] rising]
    set resets [intervals $times [column $table rst_$channel] [expr {$vdd / 2.0}] high]

    set used [lrepeat [llength $stops] 0]
    set missed 0
    set during_reset 0
    set first 0
    foreach onset $onsets {
        while {$first < [llength $stops] && [lindex $stops $first] < $onset} {
            incr first
        }
        set window_end [expr {$onset + $stop_window}]
        set reset [inside $onset $resets]
        if {[llength $reset]} {
            incr during_reset
            set window_end [expr {[lindex $reset 1] + $stop_window}]
        }
        set found 0
        for {set index $first} {$index < [llength $stops]} {incr index} {
            if {[lindex $stops $index] > $window_end} {
                break
            }
            if {![lindex $used $index]} {
                lset used $index 1
                set found 1
                break
            }
        }
        if {!$found} {
            incr missed
        }
    }
    set extra [expr {[llength $stops] - [tcl::mathop::+ 0 {*}$used]}]
    return [dict create onsets [llength $onsets] missed $missed extra $extra during_rst $during_reset]
}

# STOP to next RST, ns
proc events::holdoff {table channel vdd} {
    set level [expr {$vdd / 2.0}]
    set stops [signal $table stop_$channel $level rising]
    set resets [signal $table rst_$channel $level rising]
    set result {}
    foreach stop $stops {
        set reset [first_after $stop $resets]
        if {$reset eq ""} {
            error "channel $channel: STOP edge at [format %.3f [ns $stop]] ns has no RST edge after it"
        }
        lappend result [ns [expr {$reset - $stop}]]
    }
    return $result
}

# Gives {onset_ns dead_ns rearm_ns} for every onset. Re-armed means the APD
# terminal within the band and the comparator output (raw) low, both held for
# the settle time or until the next onset. RST may still be high then, since a
# photon during RST is detected when RST falls. STOP is not used, because RST
# alone holds it low. An onset never re-armed before the file ends is an
# error. With unfinished = "end" each record gets a fourth field, 1 for an
# onset taken as re-armed at the last sample, whose dead time is then a lower
# bound, else 0.
proc events::rearm {table channel vdd {unfinished error}} {
    if {$unfinished ni {error end}} {
        error "unfinished must be error or end, not $unfinished"
    }
    variable onset_level
    variable armed_band
    variable settle_time
    set times [column $table time]
    set apd [column $table apd_$channel]
    set onsets [crossings $times [column $table onset_$channel] $onset_level rising]
    set resets [crossings $times [column $table rst_$channel] [expr {$vdd / 2.0}] rising]
    set band [intersect \
        [intervals $times $apd $armed_band low] \
        [intervals $times $apd [expr {-$armed_band}] high]]
    set raw_low [intervals $times [column $table raw_$channel] [expr {$vdd / 2.0}] low]
    set armed [intersect $band $raw_low]

    set result {}
    foreach onset $onsets {
        set reset [first_after $onset $resets]
        if {$reset eq "" && $unfinished eq "end"} {
            lappend result [list [ns $onset] [ns [expr {[lindex $times end] - $onset}]] 0.0 1]
            continue
        }
        if {$reset eq ""} {
            error "channel $channel: onset at [format %.3f [ns $onset]] ns has no RST edge after it"
        }
        set rearmed {}
        foreach interval $armed {
            lassign $interval start end
            if {$end <= $reset} {
                continue
            }
            set candidate [expr {max($start, $reset)}]
            set hold_until [expr {$candidate + $settle_time}]
            set next [first_after $candidate $onsets]
            if {$next ne "" && $next < $hold_until} {
                set hold_until $next
            }
            if {$end >= $hold_until} {
                set rearmed $candidate
                break
            }
        }
        # A later avalanche after the RST edge shows the diode was live again, so it ends this
        # photon's dead time even when the terminal never reached the band in between.
        set next [first_after $onset $onsets]
        if {$next ne "" && $next > $reset && ($rearmed eq "" || $next < $rearmed)} {
            set rearmed $next
        }
        set open_end 0
        if {$rearmed eq ""} {
            if {$unfinished eq "error"} {
                error "channel $channel: onset at [format %.3f [ns $onset]] ns not re-armed after the RST edge at [format %.3f [ns $reset]] ns before the file ends"
            }
            set rearmed [lindex $times end]
            set open_end 1
        }
        set record [list [ns $onset] [ns [expr {$rearmed - $onset}]] [ns [expr {$rearmed - $reset}]]]
        if {$unfinished eq "end"} {
            lappend record $open_end
        }
        lappend result $record
    }
    return $result
}

# One figure for each onset of the listed channels, and its worst, from events::rearm.
# field 1 is the dead time and field 2 the re-arm time.
proc events::rearm_figures {name field} {
    lassign [settings $::argv] path vdd channels
    set table [read $path [column_names $channels {onset rst apd raw}]]

    set figures {}
    set values {}
    foreach channel $channels {
        foreach record [rearm $table $channel $vdd] {
            set value [lindex $record $field]
            lappend figures ${name}_ns [figure $value]
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no avalanche onset on channels $channels"
    }
    lappend figures ${name}_max_ns [figure [tcl::mathfunc::max {*}$values]]
    return $figures
}

# Gives {reset_fall_ns onset_ns delay_ns} for every onset that no RST edge
# follows, each of which must land after an RST has fallen and draw STOP
# within the STOP window.
proc events::after_reset {table channel vdd} {
    variable onset_level
    variable stop_window
    set level [expr {$vdd / 2.0}]
    set times [column $table time]
    set onsets [crossings $times [column $table onset_$channel] $onset_level rising]
    set stops [crossings $times [column $table stop_$channel] $level rising]
    set rises [crossings $times [column $table rst_$channel] $level rising]
    set falls [crossings $times [column $table rst_$channel] $level falling]

    set result {}
    foreach onset $onsets {
        if {[first_after $onset $rises] ne ""} {
            continue
        }
        set fall {}
        foreach edge $falls {
            if {$edge < $onset} {
                set fall $edge
            }
        }
        if {$fall eq "" || ([llength $rises] && [lindex $rises end] > $fall)} {
            error "channel $channel: onset at [format %.3f [ns $onset]] ns has no RST edge after it and comes after no RST fall"
        }
        set stop [first_after $onset $stops]
        if {$stop eq "" || $stop > $onset + $stop_window} {
            error "channel $channel: onset at [format %.3f [ns $onset]] ns after RST falls draws no STOP within [format %.1f [ns $stop_window]] ns"
        }
        lappend result [list [ns $fall] [ns $onset] [ns [expr {$stop - $onset}]]]
    }
    return $result
}

# POST SCRIPT SUPPORT

# Returns {file vdd channels}
proc events::settings {arguments} {
    global env
    set channels {a b}
    foreach {option value} $arguments {
        switch -- $option {
            -channels {set channels $value}
            default {error "unknown option $option (expected -channels {a b})"}
        }
    }
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    if {[llength $channels] == 0} {
        error "no channel named"
    }
    foreach channel $channels {
        if {$channel ni {a b}} {
            error "unknown channel $channel"
        }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0.5 && $vdd < 2.0)} {
        error "SIGNOFF_VDD = $vdd is not a core supply in volts"
    }
    return [list [file join $env(SIGNOFF_DIR) events.dat] $vdd $channels]
}

proc events::column_names {channels kinds} {
    set result {time}
    foreach channel $channels {
        foreach kind $kinds {
            lappend result ${kind}_$channel
        }
    }
    return $result
}

# Prints nothing unless the whole measurement succeeds
proc events::report {command} {
    if {[catch {uplevel #0 $command} figures]} {
        puts stderr "[file tail $::argv0]: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    exit 0
}

proc events::figure {value} {
    format %.4f $value
}
