source bench/post/events.tcl

set scratch build/test/events
set vdd 1.2

# HELPERS

# Writes an events.dat as ngspice does, from columns given as breakpoints
# {time_ns volts ...}. Every breakpoint becomes a row, so edges found by
# linear interpolation are exact.
proc write_events {path columns} {
    set grid {}
    dict for {name points} $columns {
        foreach {time value} $points {
            lappend grid $time
        }
    }
    set grid [lsort -real -unique $grid]

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel " [format %-15s time]"
    foreach name [dict keys $columns] {
        puts -nonewline $channel " [format %-15s $name]"
    }
    puts $channel ""
    foreach time $grid {
        set row [format " %.8e " [expr {$time * 1e-9}]]
        dict for {name points} $columns {
            append row [format " %.8e " [sample $points $time]]
        }
        puts $channel $row
    }
    close $channel
    return $path
}

proc sample {points time} {
    set previous_time {}
    foreach {point_time value} $points {
        if {$time <= $point_time} {
            if {$previous_time eq "" || $point_time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * double($time - $previous_time) / ($point_time - $previous_time)}]
        }
        set previous_time $point_time
        set previous_value $value
    }
    return $previous_value
}

# Logic waveform with 20 ps edges centred on each given time, over 0 to end
proc pulses {high intervals {end 400}} {
    set points {0 0}
    foreach interval $intervals {
        lassign $interval rise fall
        lappend points [expr {$rise - 0.01}] 0 [expr {$rise + 0.01}] $high
        if {$fall ne ""} {
            lappend points [expr {$fall - 0.01}] $high [expr {$fall + 0.01}] 0
        }
    }
    lappend points $end [lindex $points end]
    return $points
}

# APD terminal: up at each onset, down from 3.6 V to 0 V over 3 ns at each reset
proc terminal {steps {end 400}} {
    set points {0 0}
    foreach step $steps {
        lassign $step up down
        lappend points $up 0 [expr {$up + 1.0}] 3.6 $down 3.6 [expr {$down + 3.0}] 0
    }
    lappend points $end 0
    return $points
}

proc case_file {name columns} {
    write_events $::scratch/$name/events.dat $columns
}

proc run_post {script directory arguments {vdd 1.2}} {
    set command [list env SIGNOFF_DIR=$directory SIGNOFF_VDD=$vdd \
        [info nameofexecutable] bench/post/$script.tcl {*}$arguments]
    if {[catch {exec {*}$command 2>@1} output]} {
        return [list 1 $output]
    }
    return [list 0 $output]
}

# Figures printed by a post script, as a list of {name value} in order
proc figures {script directory {arguments {}}} {
    lassign [run_post $script $directory $arguments] code output
    if {$code} {
        error "$script.tcl failed: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$script.tcl printed an unexpected line: $line"
        }
        lappend result $name $value
    }
    return $result
}

proc values {figures name} {
    set result {}
    foreach {key value} $figures {
        if {$key eq $name} {
            lappend result $value
        }
    }
    return $result
}

proc near {actual expected {tolerance 1e-3}} {
    if {[llength $actual] != [llength $expected]} {
        error "expected {$expected}, got {$actual}"
    }
    foreach a $actual e $expected {
        if {abs($a - $e) > $tolerance} {
            error "expected {$expected}, got {$actual}"
        }
    }
}

# Channel a with one onset, its STOP, an RST, the APD terminal and the comparator output, which
# falls with STOP unless told otherwise
proc channel_a {onset stop stop_fall reset {reset_fall {}} {raw_fall {}}} {
    if {$reset_fall eq ""} {
        set reset_fall [expr {$reset + 10}]
    }
    if {$raw_fall eq ""} {
        set raw_fall $stop_fall
    }
    dict create \
        onset_a [pulses 1 [list [list $onset]]] \
        stop_a [pulses $::vdd [list [list $stop $stop_fall]]] \
        rst_a [pulses $::vdd [list [list $reset $reset_fall]]] \
        apd_a [terminal [list [list $onset [expr {$reset + 0.5}]]]] \
        raw_a [pulses $::vdd [list [list $stop $raw_fall]]]
}

# One channel as the rearm bench drives it: a photon, a 10 ns RST from reset, and a second photon
# offset after RST falls whose STOP follows delay later. STOP falls 0.2 ns into RST and raw 1 ns
# in, so the terminal, in the band 3.375 ns after RST rises, sets the re-arm.
proc rearm_channel {channel onset reset offset delay} {
    set after [expr {$reset + 10 + $offset}]
    set stop [expr {$after + $delay}]
    dict create \
        onset_$channel [pulses 1 [list [list $onset [expr {$onset + 1}]] [list $after]]] \
        stop_$channel [pulses $::vdd [list [list [expr {$onset + 2}] [expr {$reset + 0.2}]] [list $stop]]] \
        rst_$channel [pulses $::vdd [list [list $reset [expr {$reset + 10}]]]] \
        apd_$channel [terminal [list [list $onset [expr {$reset + 0.5}]]]] \
        raw_$channel [pulses $::vdd [list [list [expr {$onset + 2}] [expr {$reset + 1}]] [list [expr {$stop - 0.1}]]]]
}

# READING

test "reader: columns by name from real ngspice wrdata output" {
    set directory $scratch/ngspice
    file delete -force $directory
    file mkdir $directory
    set deck [file normalize tests/cases/post/wrdata.spice]
    set here [pwd]
    cd $directory
    set code [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    if {$code} {
        error "ngspice failed: $message"
    }
    set table [events::read $directory/events.dat {apd_a time rst_a}]
    equal [dict keys [dict get $table columns]] {apd_a time rst_a}
    near [events::ns [events::signal $table rst_a 0.6 rising]] 82.01 1e-6
    equal [figures holdoff $directory {-channels a}] \
        {holdoff_ns 70.0000 holdoff_min_ns 70.0000 holdoff_max_ns 70.0000}
    equal [figures deadtime $directory {-channels a}] {dead_ns 75.9000 dead_max_ns 75.9000}
    equal [figures pixel $directory {-channels a}] {missed 0 extra 0 onsets 1 during_rst 0}

    # The same run with a second photon 0.51 ns after RST falls, as the rearm bench has it
    file mkdir $directory/rearm
    file copy -force $directory/rearm.dat $directory/rearm/events.dat
    equal [figures rearm $directory/rearm {-channels a}] [concat {rearm_ns 3.9000 rearm_max_ns 3.9000} \
        {after_rst_onset_ns 0.5100 after_rst_stop_ns 2.0900 after_rst_stop_max_ns 2.0900}]
}

test "reader: a missing file fails" {
    fails {events::read $scratch/none/events.dat} "cannot read *none/events.dat*"
}

test "reader: a missing column fails and names it" {
    set path [case_file missing_column [dict create onset_a {0 0 10 1} stop_a {0 0 10 1}]]
    fails {events::read $path {time onset_a rst_a}} "*no column rst_a*"
}

test "reader: a garbled, short or non-numeric row fails with its line" {
    set path [case_file garbled [dict create onset_a {0 0 10 1 20 0}]]
    set channel [open $path]
    set good [split [string trimright [read $channel] \n] \n]
    close $channel
    foreach {label row} {
        garbled " 1.0e-9  1.0e-9x"
        short " 2.0e-8 "
        long " 2.0e-8  1.0  1.0"
        nan " 2.0e-8  nan"
        letters " 2.0e-8  -v-"
        backwards " -1.0e-12  0.0"
    } {
        set lines [linsert $good 2 $row]
        set broken $scratch/garbled/$label.dat
        set channel [open $broken w]
        puts $channel [join $lines \n]
        close $channel
        if {$label eq "backwards"} {
            fails {events::read $broken} "*$label.dat line 3: time * runs backwards"
        } else {
            fails {events::read $broken} "*$label.dat line 3: expected 2 numbers*"
        }
    }
}

test "reader: a file with no rows or no header fails" {
    file mkdir $scratch/empty
    set channel [open $scratch/empty/header.dat w]
    puts $channel " time            onset_a        "
    close $channel
    fails {events::read $scratch/empty/header.dat} "*0 data rows*"
    close [open $scratch/empty/blank.dat w]
    fails {events::read $scratch/empty/blank.dat} "*no header line*"
}

# EDGES

test "crossings: rising and falling edges at the level, interpolated" {
    set times {0 1 2 3 4}
    set values {0 1.2 1.2 0 0}
    near [events::crossings $times $values 0.6 rising] {0.5}
    near [events::crossings $times $values 0.6 falling] {2.5}
    near [events::crossings $times $values 0.3 rising] {0.25}
    near [events::crossings $times $values 0.3 falling] {2.75}
    fails {events::crossings $times $values 0.6 up} "*rising or falling*"
}

test "intervals: high and low, open at either end of the file" {
    set times {0 1 2 3 4}
    near [join [events::intervals $times {1 1 0 0 1} 0.5 high]] {0 1.5 3.5 4}
    near [join [events::intervals $times {1 1 0 0 1} 0.5 low]] {1.5 3.5}
    near [join [events::intersect {{0 2} {3 5}} {{1 4}}]] {1 2 3 4}
}

# MATCH

test "match: STOP 2.0 ns after the onset is matched" {
    set table [events::read [case_file match_2ns [channel_a 10 12 82 81]]]
    equal [events::match $table a $vdd] {onsets 1 missed 0 extra 0 during_rst 0}
}

test "match: the window closes 5 ns after the onset" {
    set inside [events::read [case_file match_4.9ns [channel_a 10 14.9 82 81]]]
    equal [events::match $inside a $vdd] {onsets 1 missed 0 extra 0 during_rst 0}
    set outside [events::read [case_file match_5.1ns [channel_a 10 15.1 82 81]]]
    equal [events::match $outside a $vdd] {onsets 1 missed 1 extra 1 during_rst 0}
}

test "match: a STOP before the onset is extra and the onset missed" {
    set table [events::read [case_file match_before [channel_a 10 9 82 81]]]
    equal [events::match $table a $vdd] {onsets 1 missed 1 extra 1 during_rst 0}
}

test "match: a falling STOP edge is no detection" {
    set columns [channel_a 10 12 82 81]
    dict set columns stop_a [pulses $vdd {{2 12}}]
    set table [events::read [case_file match_falling $columns]]
    equal [events::match $table a $vdd] {onsets 1 missed 1 extra 1 during_rst 0}
}

test "match: STOP is sliced at vdd/2" {
    # STOP ramps 0 to 1.4 V from 14 to 16 ns, so it crosses vdd/2 at 14.857 ns
    # for vdd 1.2 V and at 15.071 ns, after the window, for vdd 1.5 V
    set columns [channel_a 10 12 82 81]
    dict set columns stop_a {0 0 14 0 16 1.4 82 1.4 82.02 0 400 0}
    set table [events::read [case_file match_stop_level $columns]]
    equal [events::match $table a 1.2] {onsets 1 missed 0 extra 0 during_rst 0}
    equal [events::match $table a 1.5] {onsets 1 missed 1 extra 1 during_rst 0}
}

test "match: the onset is sliced at 0.5 V" {
    # The latch ramps 0 to 1 V from 9 to 11 ns and crosses 0.5 V at 10.0 ns
    set columns [channel_a 10 12 82 81]
    dict set columns onset_a {0 0 9 0 11 1 400 1}
    foreach {label stop expected} {
        inside 14.9 {onsets 1 missed 0 extra 0 during_rst 0}
        outside 15.1 {onsets 1 missed 1 extra 1 during_rst 0}
    } {
        dict set columns stop_a [pulses $vdd [list [list $stop 82]]]
        set table [events::read [case_file match_onset_$label $columns]]
        near [events::ns [events::signal $table onset_a 0.5 rising]] 10.0 1e-6
        equal [events::match $table a $vdd] $expected
    }
}

test "match: an onset during RST has until 5 ns after RST falls" {
    set columns [dict create \
        onset_a [pulses 1 {{25}}] \
        stop_a [pulses $vdd {{33 60}}] \
        rst_a [pulses $vdd {{20 30}}]]
    set table [events::read [case_file match_during_rst $columns]]
    equal [events::match $table a $vdd] {onsets 1 missed 0 extra 0 during_rst 1}
    dict set columns stop_a [pulses $vdd {{35.2 60}}]
    set late [events::read [case_file match_during_rst_late $columns]]
    equal [events::match $late a $vdd] {onsets 1 missed 1 extra 1 during_rst 1}
}

test "match: each STOP edge and each onset is used once" {
    set columns [dict create \
        onset_a [pulses 1 {{10 11} {12}}] \
        stop_a [pulses $vdd {{13 50}}] \
        rst_a [pulses $vdd {{100 110}}]]
    set table [events::read [case_file match_two_onsets $columns]]
    equal [events::match $table a $vdd] {onsets 2 missed 1 extra 0 during_rst 0}
    dict set columns onset_a [pulses 1 {{10}}]
    dict set columns stop_a [pulses $vdd {{11 12} {13 50}}]
    set twice [events::read [case_file match_two_stops $columns]]
    equal [events::match $twice a $vdd] {onsets 1 missed 0 extra 1 during_rst 0}
}

test "match: channels are kept apart" {
    set columns [dict create \
        onset_a [pulses 1 {{10}}] stop_a [pulses $vdd {}] rst_a [pulses $vdd {}] \
        onset_b [pulses 1 {}] stop_b [pulses $vdd {{12 50}}] rst_b [pulses $vdd {}]]
    set directory [file dirname [case_file match_channels $columns]]
    equal [figures pixel $directory] {missed 1 extra 1 onsets 1 during_rst 0}
}

# HOLD-OFF

test "holdoff: STOP to the next RST rising edge, 70 ns" {
    set table [events::read [case_file holdoff_70 [channel_a 10 12 82 82 92]]]
    near [events::holdoff $table a $vdd] {70.0} 1e-6
}

test "holdoff: a STOP edge with no RST after it fails" {
    set columns [channel_a 10 12 82 5 8]
    set table [events::read [case_file holdoff_no_rst $columns]]
    fails {events::holdoff $table a $vdd} "channel a: STOP edge at 12.000 ns has no RST edge after it"
}

test "holdoff: minimum and maximum over both channels, in both orders" {
    foreach {label a b minimum maximum} {
        a_short {{12 82} {312 377}} {{14 89}} 65.0000 75.0000
        b_short {{12 87} {312 382}} {{14 79}} 65.0000 75.0000
    } {
        set columns [dict create]
        foreach channel {a b} edges [list $a $b] {
            set stops {}
            set resets {}
            foreach edge $edges {
                lassign $edge stop reset
                lappend stops [list $stop [expr {$reset + 1}]]
                lappend resets [list $reset [expr {$reset + 10}]]
            }
            dict set columns stop_$channel [pulses $vdd $stops]
            dict set columns rst_$channel [pulses $vdd $resets]
        }
        set result [figures holdoff [file dirname [case_file holdoff_$label $columns]]]
        equal [lrange $result end-3 end] [list holdoff_min_ns $minimum holdoff_max_ns $maximum]
        equal [llength [values $result holdoff_ns]] 3
    }
    equal [values $result holdoff_ns] {75.0000 70.0000 65.0000}
}

# RE-ARM AND DEAD TIME

test "rearm: APD settled within 0.15 V and raw low, with RST still high" {
    # APD falls 3.6 V to 0 V from 20.5 to 23.5 ns, so it enters the band at 23.375 ns, while
    # RST stays high until 30 ns
    set table [events::read [case_file rearm_known [channel_a 10 12 21 20]]]
    near [join [events::rearm $table a $vdd]] {10.0 13.375 3.375} 1e-6
}

test "rearm: raw falling late sets the re-armed time, and STOP does not" {
    # STOP falls with RST at 20.2 ns in both cases
    set table [events::read [case_file rearm_raw_late [channel_a 10 12 20.2 20 {} 24.5]]]
    near [join [events::rearm $table a $vdd]] {10.0 14.5 4.5} 1e-6
    set columns [channel_a 10 12 24.5 20 {} 21]
    set table [events::read [case_file rearm_stop_late $columns]]
    near [join [events::rearm $table a $vdd]] {10.0 13.375 3.375} 1e-6
}

test "rearm: raw rising again within the settle time restarts it" {
    # raw is high again from 25.0 to 25.2 ns, inside the 5 ns after the band entry at 23.375 ns
    set columns [channel_a 10 12 21 20]
    dict set columns raw_a [pulses $vdd {{12 21} {25 25.2}}]
    set table [events::read [case_file rearm_raw_glitch $columns]]
    near [join [events::rearm $table a $vdd]] {10.0 15.2 5.2} 1e-6
}

test "rearm: an undershoot below -0.15 V restarts the settling" {
    # 0 V at 23.5 ns, -0.3 V at 24.5 ns, back to 0 V at 25.5 ns
    set columns [channel_a 10 12 21 20]
    dict set columns apd_a {0 0 10 0 11 3.6 20.5 3.6 23.5 0 24.5 -0.3 25.5 0 400 0}
    set table [events::read [case_file rearm_undershoot $columns]]
    near [join [events::rearm $table a $vdd]] {10.0 15.0 5.0} 1e-6
}

test "rearm: the next onset ends the settling window early" {
    set columns [channel_a 10 12 21 20]
    dict set columns onset_a [pulses 1 {{10 11} {26}}]
    dict set columns rst_a [pulses $vdd {{20 30} {50 60}}]
    dict set columns apd_a [terminal {{10 20.5} {26 50.5}}]
    set table [events::read [case_file rearm_next_onset $columns]]
    near [join [events::rearm $table a $vdd]] {10.0 13.375 3.375 26.0 27.375 3.375} 1e-6
}

test "rearm: an avalanche during the re-arm ends the first dead time" {
    # The second photon lands at 22 ns while the terminal is still falling, and its own RST
    # runs from 40 to 45 ns.
    set columns [channel_a 10 12 21 20 25]
    dict set columns onset_a [pulses 1 {{10 11} {22 23}}]
    dict set columns stop_a [pulses $vdd {{12 21} {26 41}}]
    dict set columns raw_a [pulses $vdd {{12 21} {26 41}}]
    dict set columns rst_a [pulses $vdd {{20 25} {40 45}}]
    dict set columns apd_a {0 0 10 0 11 3.6 20.5 3.6 22 1.8 23 3.6 40.5 3.6 43.5 0 400 0}
    set table [events::read [case_file rearm_during_reset $columns]]
    near [join [events::rearm $table a $vdd]] {10.0 12.0 2.0 22.0 21.375 3.375} 1e-6
}

test "rearm: an onset with no RST after it fails" {
    set table [events::read [case_file rearm_no_rst [channel_a 10 12 21 5 8]]]
    fails {events::rearm $table a $vdd} "channel a: onset at 10.000 ns has no RST edge after it"
    # kept to the file's end at 400 ns with unfinished = end
    lassign [lindex [events::rearm $table a $vdd end] 0] onset dead rearm open_end
    near $dead 390
    equal $open_end 1
}

test "rearm: a terminal that never settles fails" {
    set columns [channel_a 10 12 21 20]
    dict set columns apd_a {0 0 10 0 11 3.6 400 3.6}
    set table [events::read [case_file rearm_never $columns]]
    fails {events::rearm $table a $vdd} "channel a: onset at 10.000 ns not re-armed*"
}

# Channel a re-armed by an RST at 20 ns, with the file cut off at 25 ns before it settles
proc cut_off_table {name} {
    set columns [channel_a 10 12 21 20]
    dict for {signal points} $columns {
        set cut {}
        foreach {time value} $points {
            if {$time < 25} {
                lappend cut $time $value
            }
        }
        dict set columns $signal [concat $cut 25 [sample $points 25]]
    }
    events::read [case_file $name $columns]
}

test "rearm: settling cut off by the end of the file fails" {
    set table [cut_off_table rearm_cut_off]
    fails {events::rearm $table a $vdd} "*not re-armed*before the file ends"
}

# The same file read with unfinished = end: the onset at 10 ns keeps the 15 ns to the file's
# end at 25 ns, marked as a lower bound
test "rearm: an unfinished onset can be kept to the end of the file" {
    set table [cut_off_table rearm_kept_to_end]
    lassign [lindex [events::rearm $table a $vdd end] 0] onset dead rearm open_end
    near $onset 10
    near $dead 15
    equal $open_end 1
    fails {events::rearm $table a $vdd later} "unfinished must be*"
}

test "deadtime: worst over channels and edges, in both orders" {
    # Dead time is the onset to RST time plus the RST to APD delay 0.5 + 2.875 ns plus the
    # extra delay
    foreach {label a b worst_dead} {
        a_worse_first {{10 20 1.0} {110 120 0.0}} {{15 25 0.5}} 14.375
        a_worse_last  {{10 20 0.0} {110 120 1.0}} {{15 25 0.5}} 14.375
        b_worse       {{10 20 0.0} {110 120 0.5}} {{15 27 1.0}} 16.375
    } {
        set columns [dict create]
        foreach channel {a b} onsets [list $a $b] {
            set onset_pulses {}
            set stop_pulses {}
            set reset_pulses {}
            set steps {}
            foreach onset $onsets {
                lassign $onset time reset delay
                lappend onset_pulses [list $time [expr {$time + 1}]]
                lappend stop_pulses [list [expr {$time + 2}] [expr {$reset + 1}]]
                lappend reset_pulses [list $reset [expr {$reset + 10}]]
                lappend steps [list $time [expr {$reset + 0.5 + $delay}]]
            }
            dict set columns onset_$channel [pulses 1 $onset_pulses]
            dict set columns stop_$channel [pulses $vdd $stop_pulses]
            dict set columns raw_$channel [pulses $vdd $stop_pulses]
            dict set columns rst_$channel [pulses $vdd $reset_pulses]
            dict set columns apd_$channel [terminal $steps]
        }
        set directory [file dirname [case_file dead_$label $columns]]
        set dead [figures deadtime $directory]
        equal [llength [values $dead dead_ns]] 3
        equal [values $dead dead_max_ns] [format %.4f $worst_dead]
    }
    equal [values $dead dead_ns] {13.3750 13.8750 16.3750}
}

# REARM BENCH

test "rearm bench: re-arm time and the STOP delay of the photon after RST" {
    set directory [file dirname [case_file rearm_bench [rearm_channel a 10 20 0.5 2.1]]]
    equal [figures rearm $directory {-channels a}] [concat {rearm_ns 3.3750 rearm_max_ns 3.3750} \
        {after_rst_onset_ns 0.5000 after_rst_stop_ns 2.1000 after_rst_stop_max_ns 2.1000}]
}

test "rearm bench: worst over both channels, in both orders" {
    foreach {label a_delay b_delay} {a_slower 2.6 2.1 b_slower 2.1 2.6} {
        set columns [dict merge [rearm_channel a 10 20 0.5 $a_delay] [rearm_channel b 50 60 0.7 $b_delay]]
        set result [figures rearm [file dirname [case_file rearm_bench_$label $columns]]]
        equal [values $result after_rst_stop_ns] [list [format %.4f $a_delay] [format %.4f $b_delay]]
        equal [values $result after_rst_stop_max_ns] 2.6000
        equal [values $result after_rst_onset_ns] {0.5000 0.7000}
        equal [values $result rearm_ns] {3.3750 3.3750}
    }
}

test "rearm bench: a channel with no photon after its RST fails" {
    set columns [dict merge [rearm_channel a 10 20 0.5 2.1] [channel_a 10 12 21 20]]
    set directory [file dirname [case_file rearm_bench_no_after $columns]]
    lassign [run_post rearm $directory {-channels a}] code output
    if {!$code || ![string match "*channel a: no photon after its last RST*" $output]} {
        error "exit $code, $output"
    }
}

test "rearm bench: a photon after RST with no STOP within 5 ns fails" {
    set directory [file dirname [case_file rearm_bench_late [rearm_channel a 10 20 0.5 5.1]]]
    lassign [run_post rearm $directory {-channels a}] code output
    if {!$code || ![string match "*onset at 30.500 ns after RST falls draws no STOP within 5*" $output]} {
        error "exit $code, $output"
    }
}

# raw stays high through RST, so STOP rises as soon as RST falls, before the photon
test "rearm bench: a comparator that never recovers fails" {
    set columns [rearm_channel a 10 20 0.5 2.1]
    dict set columns raw_a [pulses $vdd {{12 40}}]
    dict set columns stop_a [pulses $vdd {{12 20.2} {30.1 40}}]
    set directory [file dirname [case_file rearm_bench_stuck $columns]]
    lassign [run_post rearm $directory {-channels a}] code output
    if {!$code || ![string match "*onset at 10.000 ns not re-armed before the next onset at 30.500 ns*" $output]} {
        error "exit $code, $output"
    }
}

test "rearm bench: a photon during RST with no RST after it fails" {
    set columns [rearm_channel a 10 20 0.5 2.1]
    dict set columns onset_a [pulses 1 {{10 11} {25}}]
    set directory [file dirname [case_file rearm_bench_during $columns]]
    lassign [run_post rearm $directory {-channels a}] code output
    if {!$code || ![string match "*onset at 25.000 ns has no RST edge after it and comes after no RST fall*" $output]} {
        error "exit $code, $output"
    }
}

# POST SCRIPTS

test "post scripts fail on a missing file, column or setting" {
    set empty $scratch/post_missing
    file delete -force $empty
    file mkdir $empty
    foreach script {pixel holdoff deadtime rearm} {
        lassign [run_post $script $empty {}] code output
        if {!$code || ![string match "*cannot read*events.dat*" $output]} {
            error "$script.tcl with no events.dat: exit $code, $output"
        }
    }
    set directory [file dirname [case_file post_channel_a [channel_a 10 12 82 81]]]
    foreach script {pixel holdoff deadtime rearm} {
        lassign [run_post $script $directory {}] code output
        if {!$code || ![string match "*no column *_b*" $output]} {
            error "$script.tcl with channel b absent: exit $code, $output"
        }
    }
    set columns [channel_a 10 12 82 81]
    dict unset columns raw_a
    set directory_no_raw [file dirname [case_file post_no_raw $columns]]
    foreach script {deadtime rearm} {
        lassign [run_post $script $directory_no_raw {-channels a}] code output
        if {!$code || ![string match "*no column raw_a*" $output]} {
            error "$script.tcl with no raw column: exit $code, $output"
        }
    }
    lassign [run_post pixel $directory {-channels a} 3.3] code output
    if {!$code || ![string match "*SIGNOFF_VDD = 3.3*" $output]} {
        error "pixel.tcl at vdd 3.3: exit $code, $output"
    }
    set command [list env -u SIGNOFF_VDD SIGNOFF_DIR=$directory [info nameofexecutable] bench/post/pixel.tcl]
    if {![catch {exec {*}$command 2>@1} output] || ![string match "*SIGNOFF_VDD is not set*" $output]} {
        error "pixel.tcl without SIGNOFF_VDD: $output"
    }
}

test "post scripts fail when there is nothing to measure" {
    set columns [dict create \
        onset_a [pulses 1 {}] stop_a [pulses $vdd {}] rst_a [pulses $vdd {}] apd_a {0 0 400 0} \
        raw_a [pulses $vdd {}]]
    set directory [file dirname [case_file post_dark $columns]]
    foreach script {pixel holdoff deadtime rearm} {
        lassign [run_post $script $directory {-channels a}] code output
        if {!$code || ![string match "*no * on channels a*" $output]} {
            error "$script.tcl on a dark file: exit $code, $output"
        }
    }
}
