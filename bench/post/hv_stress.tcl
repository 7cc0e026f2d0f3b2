namespace eval stress {
    variable models {sg13_hv_nmos sg13_hv_pmos}
}

# NETLIST

# Logical lines of a SPICE file, lower case, continuations joined, comments and control
# blocks dropped
proc stress::logical_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path: no such file or not readable"
    }
    set source [open $path r]
    set text [read $source]
    close $source

    set lines {}
    set control 0
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.control\M} $line]} {
            set control 1
            continue
        }
        if {[regexp {^\.endc\M} $line]} {
            set control 0
            continue
        }
        if {$control} {
            continue
        }
        regsub {\s(;|\$\s).*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Returns a dict of circuits: the top level under the empty name, each subcircuit under its
# own, with ports and elements {name nodes model}. Relative includes are read from the deck's
# folder, and .lib and absolute includes (the kit) are left out.
proc stress::parse {path {circuits {}}} {
    if {![dict exists $circuits {}]} {
        dict set circuits {} [dict create ports {} elements {}]
    }
    set current {}
    set first 1
    foreach line [logical_lines $path] {
        if {$first} {
            set first 0
            if {[string index $line 0] ne "."} {
                continue                                    ;# title line
            }
        }
        set tokens [regexp -all -inline {\S+} [string map {( " " ) " "} $line]]
        set keyword [lindex $tokens 0]
        switch -glob -- $keyword {
            .subckt {
                if {$current ne ""} {
                    error "$path: subcircuit [lindex $tokens 1] is defined inside $current"
                }
                set current [lindex $tokens 1]
                if {$current eq ""} {
                    error "$path: .subckt without a name"
                }
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {[string first = $token] >= 0 || $token eq "params:"} {
                        break
                    }
                    lappend ports $token
                }
                dict set circuits $current [dict create ports $ports elements {}]
            }
            .ends {
                if {$current eq ""} {
                    error "$path: .ends outside a subcircuit"
                }
                set current {}
            }
            .include - .inc {
                set name [string trim [lindex $tokens 1] {"'}]
                if {[file pathtype $name] eq "relative"} {
                    set circuits [parse [file join [file dirname $path] $name] $circuits]
                }
            }
            .* {}
            x* - m* {
                set element [element $keyword [lrange $tokens 1 end] $path]
                dict with circuits $current {
                    lappend elements $element
                }
            }
        }
    }
    if {$current ne ""} {
        error "$path: subcircuit $current has no .ends"
    }
    return $circuits
}

# A subcircuit call lists its nodes, then the subcircuit, then parameters. A MOS element has
# four nodes and its model.
proc stress::element {name arguments path} {
    set positional {}
    foreach token $arguments {
        if {[string first = $token] >= 0 || $token eq "params:"} {
            break
        }
        lappend positional $token
    }
    if {[string index $name 0] eq "m"} {
        if {[llength $positional] < 5} {
            error "$path: element $name has fewer than four nodes and a model"
        }
        return [list $name [lrange $positional 0 3] [lindex $positional 4]]
    }
    if {[llength $positional] < 2} {
        error "$path: element $name has no nodes or no subcircuit"
    }
    return [list $name [lrange $positional 0 end-1] [lindex $positional end]]
}

# Every HV MOS of the hierarchy below the top level, as {path model drain gate source bulk}
# with the nodes named as ngspice names them
proc stress::devices {circuits} {
    set result [expand $circuits {} {} {} 0]
    if {[llength $result] == 0} {
        error "no [join $::stress::models { or }] device in the netlist"
    }
    return $result
}

proc stress::expand {circuits name prefix connections depth} {
    variable models
    if {$depth > 20} {
        error "subcircuit $name nests more than 20 levels deep"
    }
    set result {}
    foreach element [dict get $circuits $name elements] {
        lassign $element instance nodes model
        set actual {}
        foreach node $nodes {
            lappend actual [node $node $prefix $connections]
        }
        set path [expr {$prefix eq "" ? $instance : "$prefix.$instance"}]
        if {$model in $models} {
            if {[llength $actual] != 4} {
                error "$path: $model has [llength $actual] nodes, expected drain, gate, source and bulk"
            }
            lappend result [list $path $model {*}$actual]
        } elseif {[dict exists $circuits $model] && $model ne ""} {
            set ports [dict get $circuits $model ports]
            if {[llength $ports] != [llength $actual]} {
                error "$path: [llength $actual] nodes for $model, which has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports value $actual {
                dict set inner $port $value
            }
            lappend result {*}[expand $circuits $model $path $inner [expr {$depth + 1}]]
        }
    }
    return $result
}

proc stress::node {name prefix connections} {
    if {[dict exists $connections $name]} {
        return [dict get $connections $name]
    }
    if {$name in {0 gnd} || $prefix eq ""} {
        return $name
    }
    return $prefix.$name
}

# WAVEFORMS

# Reads an ngspice raw file, binary or ASCII, real data only, and returns
# {names points rows} where rows is a list of points, each a list of every variable
proc stress::read_raw {path} {
    if {![file readable $path]} {
        error "cannot read $path: no such file or not readable"
    }
    set source [open $path rb]
    set data [read $source]
    close $source

    set variables -1
    set points -1
    set names {}
    set position 0
    set format {}
    set in_variables 0
    while {$position < [string length $data]} {
        set end [string first \n $data $position]
        if {$end < 0} {
            break
        }
        set line [string trimright [string range $data $position [expr {$end - 1}]] \r]
        set position [expr {$end + 1}]
        if {[regexp {^Binary:\s*$} $line]} {
            set format binary
            break
        }
        if {[regexp {^Values:\s*$} $line]} {
            set format ascii
            break
        }
        if {$in_variables} {
            if {![regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
                error "$path: unreadable variable line \"$line\""
            }
            if {$index != [llength $names]} {
                error "$path: variable $index out of order"
            }
            lappend names [string tolower $name]
            continue
        }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string first complex $flags] >= 0} {
            error "$path: complex data, expected a transient"
        }
        regexp {^No\. Variables:\s*(\d+)} $line -> variables
        regexp {^No\. Points:\s*(\d+)} $line -> points
        if {[regexp {^Variables:} $line]} {
            set in_variables 1
        }
    }
    if {$format eq ""} {
        error "$path: no Binary: or Values: section, not an ngspice raw file"
    }
    if {$variables < 1 || $points < 2 || [llength $names] != $variables} {
        error "$path: header gives $variables variables and $points points, with [llength $names] names"
    }
    if {[lindex $names 0] ne "time"} {
        error "$path: the first variable is [lindex $names 0], not time"
    }

    set rows {}
    if {$format eq "binary"} {
        set width [expr {8 * $variables}]
        if {[string length $data] - $position < $width * $points} {
            error "$path: [expr {[string length $data] - $position}] bytes of data, $points points need [expr {$width * $points}]"
        }
        for {set point 0} {$point < $points} {incr point} {
            binary scan $data @[expr {$position + $point * $width}]q$variables row
            lappend rows $row
        }
    } else {
        set values [regexp -all -inline {\S+} [string range $data $position end]]
        set step [expr {$variables + 1}]
        if {[llength $values] != $step * $points} {
            error "$path: [llength $values] fields of data, $points points need [expr {$step * $points}]"
        }
        for {set point 0} {$point < $points} {incr point} {
            set start [expr {$point * $step}]
            if {[lindex $values $start] != $point} {
                error "$path: point [lindex $values $start] where $point was expected"
            }
            set row [lrange $values [expr {$start + 1}] [expr {$start + $variables}]]
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "$path: point $point holds \"$value\", not a number"
                }
            }
            lappend rows $row
        }
    }

    set previous -Inf
    foreach row $rows {
        set time [lindex $row 0]
        if {$time != $time || $time < $previous} {
            error "$path: time $time runs backwards or is not a number"
        }
        set previous $time
    }
    return [list $names $points $rows]
}

proc stress::column_index {names node} {
    set index [lsearch -exact $names v($node)]
    if {$index < 0} {
        set index [lsearch -exact $names $node]
    }
    if {$index < 0} {
        error "node $node is not in the raw file"
    }
    return $index
}

# PEAKS

# Each device's largest |Vgs|, |Vgd| and |Vds| over the record, as {path model vgs vgd vds}
proc stress::peaks {devices raw} {
    lassign $raw names points rows
    set plan {}
    foreach device $devices {
        lassign $device path model drain gate source bulk
        set indices {}
        foreach node [list $drain $gate $source] {
            lappend indices [expr {$node eq "0" || $node eq "gnd" ? -1 : [column_index $names $node]}]
        }
        lappend plan $indices
    }

    set peaks [lrepeat [llength $devices] {0.0 0.0 0.0}]
    foreach row $rows {
        set slot 0
        foreach indices $plan {
            lassign $indices d g s
            set vd [expr {$d < 0 ? 0.0 : [lindex $row $d]}]
            set vg [expr {$g < 0 ? 0.0 : [lindex $row $g]}]
            set vs [expr {$s < 0 ? 0.0 : [lindex $row $s]}]
            lassign [lindex $peaks $slot] gs gd ds
            lset peaks $slot [list \
                [expr {max($gs, abs($vg - $vs))}] \
                [expr {max($gd, abs($vg - $vd))}] \
                [expr {max($ds, abs($vd - $vs))}]]
            incr slot
        }
    }

    set result {}
    foreach device $devices peak $peaks {
        lappend result [list [lindex $device 0] [lindex $device 1] {*}$peak]
    }
    return $result
}

# The device with the largest value of one field (2 Vgs, 3 Vgd, 4 Vds), the first one on a tie
proc stress::worst {peaks field} {
    set found {}
    foreach peak $peaks {
        if {$found eq "" || [lindex $peak $field] > [lindex $found $field]} {
            set found $peak
        }
    }
    if {$found eq ""} {
        error "no device to compare"
    }
    return $found
}

proc stress::extremes {raw node} {
    lassign $raw names points rows
    set index [column_index $names $node]
    set low Inf
    set high -Inf
    foreach row $rows {
        set value [lindex $row $index]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [list $low $high]
}

# REPORT

proc stress::report {folder deck raw_name pads} {
    set devices [devices [parse [file join $folder $deck]]]
    set raw [read_raw [file join $folder $raw_name]]
    set peaks [peaks $devices $raw]

    set lines {}
    foreach field {2 3 4} name {hv_vgs_v hv_vgd_v hv_vds_v} {
        lappend lines [format "%s = %.4f" $name [lindex [worst $peaks $field] $field]]
    }
    foreach pad $pads {
        lassign [extremes $raw $pad] low high
        lappend lines [format "pad_max_v = %.4f" $high] [format "pad_min_v = %.4f" $low]
    }
    foreach field {2 3 4} name {vgs vgd vds} {
        set peak [worst $peaks $field]
        lappend lines [format "worst %s %s %s %.4f" $name [lindex $peak 0] [lindex $peak 1] [lindex $peak $field]]
    }
    foreach peak $peaks {
        lappend lines [format "stress %s %s %.4f %.4f %.4f" {*}$peak]
    }
    return $lines
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set pads {pad_a pad_b}
    foreach {option value} $argv {
        if {$option ne "-pads" || $value eq ""} {
            puts stderr "hv_stress.tcl: expected no option or -pads NODE,NODE"
            exit 1
        }
        set pads [split $value ,]
    }
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "SIGNOFF_DIR is not set"
        }
        stress::report $env(SIGNOFF_DIR) run.sp hv_stress.raw $pads
    } lines]} {
        puts stderr "hv_stress.tcl: $lines"
        exit 1
    }
    puts [join $lines \n]
}
