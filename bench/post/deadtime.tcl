source [file join [file dirname [info script]] events.tcl]

proc measure {} {
    lassign [events::settings $::argv] path vdd channels
    set table [events::read $path [events::column_names $channels {onset stop rst apd}]]

    set figures {}
    set values {}
    foreach channel $channels {
        foreach record [events::rearm $table $channel $vdd] {
            set dead [lindex $record 1]
            lappend figures dead_ns [events::figure $dead]
            lappend values $dead
        }
    }
    if {[llength $values] == 0} {
        error "no avalanche onset on channels $channels"
    }
    lappend figures dead_max_ns [events::figure [tcl::mathfunc::max {*}$values]]
    return $figures
}

events::report measure
