package require json

namespace eval reports {}

proc reports::read_text {path} {
    if {![file isfile $path]} {
        error "reports: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc reports::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "reports: $what reads '$value', not a number"
    }
    return $value
}

# "name = value" as ngspice prints it, or "name=value, ..." as signoff sim sums up a run;
# a name given twice fails
proc reports::figures {text} {
    set found [dict create]
    foreach {-> name value} [regexp -all -inline {(?:^|[\s,:])([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^,\s]+)} $text] {
        if {[dict exists $found $name]} {
            error "reports: $name is given twice"
        }
        dict set found $name [number $value $name]
    }
    return $found
}

proc reports::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "reports: no figure $name"
    }
    return [dict get $figures $name]
}

# the sampler's four toggle edges, each the clock-to-output of the flip-flop that moved
# and the xor after it; mode max takes the longest, min the shortest
proc reports::sampler_delay {figures mode} {
    if {$mode ni {max min}} {
        error "reports: mode must be max or min, not $mode"
    }
    set latency [figure $figures latency_ps]
    set chosen {}
    foreach edge {first_rise first_fall second_rise second_fall} {
        set clk_to_q [figure $figures clk_to_q_${edge}_ps]
        set xor [figure $figures xor_${edge}_ps]
        # a part outside one clock period means that the bench missed its edge
        foreach value [list $latency $clk_to_q $xor] {
            if {$value <= 0 || $value >= 2500} {
                error "reports: sampler delay $edge reads $value ps, outside one clock period"
            }
        }
        set path [expr {$clk_to_q + $xor}]
        if {$chosen eq ""
                || ($mode eq "max" && $path > [dict get $chosen path])
                || ($mode eq "min" && $path < [dict get $chosen path])} {
            set chosen [dict create edge $edge clk_to_q $clk_to_q xor $xor path $path]
        }
    }
    dict set chosen latency $latency
    dict set chosen total [expr {$latency + [dict get $chosen path]}]
    return $chosen
}

# OpenSTA's report_worst_slack line: "worst slack max 0.123" (older releases leave out max)
proc reports::worst_slack {text mode} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*worst slack(?:\\s+$mode)?\\s+(\\S+)\\s*\$" $line -> value]} {
            lappend values [number $value "worst $mode slack"]
        }
    }
    if {[llength $values] != 1} {
        error "reports: [llength $values] worst $mode slack lines, not one"
    }
    return [lindex $values 0]
}

# sta.tcl's line "toggle setup slack 0.123", the toggle inputs' worst setup slack
proc reports::toggle_slack {text} {
    set values [regexp -all -line -inline {^\s*toggle setup slack\s+(\S+)\s*$} $text]
    if {[llength $values] != 2} {
        error "reports: no single toggle setup slack line"
    }
    return [number [lindex $values 1] "toggle setup slack"]
}

# the detailed router's own count, from the route step's metrics
proc reports::route_violations {text} {
    if {[catch {json::json2dict $text} metrics]} {
        error "reports: route metrics are not JSON"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "reports: route metrics hold no $key"
    }
    set count [dict get $metrics $key]
    if {![string is entier -strict $count] || $count < 0} {
        error "reports: $key reads '$count', not a count"
    }
    return $count
}

# check_antennas ends with "Found N net violations." and "Found N pin violations."
proc reports::antenna_violations {text} {
    set nets [regexp -all -inline {ANT-0002\]\s+Found\s+(\S+)\s+net violations} $text]
    if {[llength $nets] != 2} {
        error "reports: no single antenna net count"
    }
    set count [lindex $nets 1]
    if {![string is entier -strict $count] || $count < 0} {
        error "reports: antenna net violations read '$count', not a count"
    }
    return $count
}

proc reports::design_area {text} {
    set values [regexp -all -inline {logic area (\S+) um2} $text]
    if {[llength $values] != 2} {
        error "reports: no single logic area line"
    }
    return [number [lindex $values 1] "logic area"]
}
