source [file join [file dirname [info script]] events.tcl]

events::report {events::rearm_figures rearm 2}
