source [file join [file dirname [info script]] events.tcl]

proc measure {} {
    lassign [events::settings $::argv] path vdd channels
    set table [events::read $path [events::column_names $channels {stop rst}]]

    set figures {}
    set values {}
    foreach channel $channels {
        foreach holdoff [events::holdoff $table $channel $vdd] {
            lappend figures holdoff_ns [events::figure $holdoff]
            lappend values $holdoff
        }
    }
    if {[llength $values] == 0} {
        error "no STOP edge on channels $channels"
    }
    lappend figures \
        holdoff_min_ns [events::figure [tcl::mathfunc::min {*}$values]] \
        holdoff_max_ns [events::figure [tcl::mathfunc::max {*}$values]]
    return $figures
}

events::report measure
