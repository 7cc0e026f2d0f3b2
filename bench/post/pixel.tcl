source [file join [file dirname [info script]] events.tcl]

proc measure {} {
    lassign [events::settings $::argv] path vdd channels
    set table [events::read $path [events::column_names $channels {onset stop rst}]]

    set totals [dict create onsets 0 missed 0 extra 0 during_rst 0]
    foreach channel $channels {
        dict for {name count} [events::match $table $channel $vdd] {
            dict incr totals $name $count
        }
    }
    if {[dict get $totals onsets] == 0} {
        error "no avalanche onset on channels $channels"
    }
    return [list \
        missed [dict get $totals missed] \
        extra [dict get $totals extra] \
        onsets [dict get $totals onsets] \
        during_rst [dict get $totals during_rst]]
}

events::report measure
