namespace eval quench {
    variable names {quench_ns avalanche_ns cathode_charge_pc trip_v}

    # Goals of the quench trigger, reported and not gated. fast_hot has none.
    variable goals {
        tt        {quench_ns 1.8 avalanche_ns 1.8 cathode_charge_pc 2.8}
        slow_cold {quench_ns 2.3 avalanche_ns 2.3 cathode_charge_pc 3.2}
    }
}

# READING

# Each figure from the cycle deck's own log, printed exactly once as "name = number". signoff's
# summary line is not read, because it shortens a long one.
proc quench::figures {path} {
    variable names
    if {![file readable $path]} {
        error "cannot read $path: no such file or not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] || $name ni $names} {
            continue
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$path: $name is \"$value\", not a number"
        }
        if {[dict exists $found $name]} {
            error "$path: $name printed more than once"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no $name printed"
        }
    }
    return [dict create {*}[concat {*}[lmap name $names {list $name [dict get $found $name]}]]]
}

# REPORT

proc quench::verdict {corner name value} {
    variable goals
    if {![dict exists $goals $corner $name]} {
        return ""
    }
    set goal [dict get $goals $corner $name]
    return [expr {$value <= $goal ? "met, at most $goal" : "missed, at most $goal"}]
}

# runs: corner and figures, in the order given
proc quench::report {runs} {
    variable names
    set lines {}
    foreach {corner values} $runs {
        lappend lines "cycle $corner: [join [lmap name $names {format %s=%.4g $name [dict get $values $name]}] {, }]"
    }
    lappend lines "" \
        "| Corner | Onset to D within 150 mV of vddh (ns) | Avalanche over (ns) | Cathode charge (pC) | Trip voltage (V) |" \
        "|---|---|---|---|---|"
    foreach {corner values} $runs {
        set cells [list $corner]
        foreach name $names {
            set cell [format %.2f [dict get $values $name]]
            set verdict [verdict $corner $name [dict get $values $name]]
            if {$verdict ne ""} {
                append cell " ($verdict)"
            }
            lappend cells $cell
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Arguments are CORNER=LOG pairs
proc quench::main {arguments} {
    if {[llength $arguments] == 0} {
        error "no CORNER=LOG given"
    }
    set runs {}
    foreach argument $arguments {
        if {![regexp {^(\w+)=(.+)$} $argument -> corner path]} {
            error "\"$argument\" is not CORNER=LOG"
        }
        lappend runs $corner [figures $path]
    }
    return [report $runs]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quench::main $argv} text]} {
        puts stderr "quench: $text"
        exit 1
    }
    puts $text
}
