source [file join [file dirname [info script]] events.tcl]

proc measure {} {
    lassign [events::settings $::argv] path vdd channels
    set table [events::read $path [events::column_names $channels {onset stop rst apd}]]

    set figures {}
    set values {}
    foreach channel $channels {
        foreach record [events::rearm $table $channel $vdd] {
            set rearm [lindex $record 2]
            lappend figures rearm_ns [events::figure $rearm]
            lappend values $rearm
        }
    }
    if {[llength $values] == 0} {
        error "no avalanche onset on channels $channels"
    }
    lappend figures rearm_max_ns [events::figure [tcl::mathfunc::max {*}$values]]
    return $figures
}

events::report measure
