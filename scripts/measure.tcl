package require Tcl 8.6

namespace eval measure {}

# wrdata table, written with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path]
    set names [regexp -all -inline {\S+} [gets $channel]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        close $channel
        error "measure: $path has no header of vector names"
    }
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            close $channel
            error "measure: line $row of $path has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                close $channel
                error "measure: line $row of $path holds '$value' for $name"
            }
            dict lappend table $name $value
        }
    }
    close $channel
    if {[llength [dict get $table [lindex $names 0]]] < 2} {
        error "measure: $path holds fewer than two rows"
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: the data has no vector $name (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Crossings of a waveform through level, as {time direction} with direction 1 for
# rising. A crossing counts only once the signal has left the band of +-hysteresis,
# and its time is the last pass through the level before that.
proc measure::crossings {times values {level 0.0} {hysteresis 0.0}} {
    set found {}
    set state 0
    set candidate {}
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        set value [expr {$value - $level}]
        if {$previous_time ne {} && (($previous_value < 0) != ($value < 0))} {
            if {$value == $previous_value} {
                set candidate $time
            } else {
                set candidate [expr {$previous_time + ($time - $previous_time) * (0.0 - $previous_value) / ($value - $previous_value)}]
            }
        }
        if {$value > $hysteresis && $state != 1} {
            if {$state == -1} {
                lappend found [list $candidate 1]
            }
            set state 1
        } elseif {$value < -$hysteresis && $state != -1} {
            if {$state == 1} {
                lappend found [list $candidate -1]
            }
            set state -1
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

proc measure::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

proc measure::within {crossings from to} {
    set result {}
    foreach crossing $crossings {
        set time [lindex $crossing 0]
        if {$time >= $from && $time <= $to} {
            lappend result $crossing
        }
    }
    return $result
}

# times of the rising crossings inside a window
proc measure::rising {crossings from to} {
    set rising {}
    foreach crossing [measure::within $crossings $from $to] {
        if {[lindex $crossing 1] == 1} {
            lappend rising [lindex $crossing 0]
        }
    }
    return $rising
}

# mean frequency from the rising crossings inside a window
proc measure::frequency {crossings from to} {
    set rising [measure::rising $crossings $from $to]
    if {[llength $rising] < 3} {
        error "measure: only [llength $rising] rising crossings between $from and $to s, too few for a frequency"
    }
    return [expr {([llength $rising] - 1) / ([lindex $rising end] - [lindex $rising 0])}]
}

# time average by the trapezoid rule, interpolated at both ends of the window
proc measure::mean {times values from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: window $from to $to s lies outside the run"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time > $from && $previous_time < $to} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set left_value [expr {$previous_value + $slope * ($left - $previous_time)}]
            set right_value [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($left_value + $right_value) * ($right - $left)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($to - $from)}]
}

# least-squares line through points, as {slope intercept}
proc measure::line {xs ys} {
    set n [llength $xs]
    if {$n < 3 || $n != [llength $ys]} {
        error "measure: a line needs three or more points with one value each"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "measure: the points share one x value"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Deviation from the least-squares line in % of the span between the first and
# last points: the largest magnitude, and the signed value at the middle point
# (negative where the curve sags below its line, as a steepening curve does).
proc measure::deviation {xs ys} {
    lassign [measure::line $xs $ys] slope intercept
    set span [expr {abs([lindex $ys end] - [lindex $ys 0])}]
    if {$span == 0} {
        error "measure: the curve has no span"
    }
    set worst 0.0
    set residuals {}
    foreach x $xs y $ys {
        set residual [expr {100.0 * ($y - ($slope * $x + $intercept)) / $span}]
        lappend residuals $residual
        set worst [expr {max($worst, abs($residual))}]
    }
    return [list $worst [lindex $residuals [expr {[llength $residuals] / 2}]]]
}

# Each slave crossing against the midpoint of the master crossings of its own
# stage (same direction) and of the next stage (opposite direction), in % of
# their spacing, as {stage direction error time}. Crossings are dicts of
# stage -> {time direction} lists.
# With strict off, a slave crossing that no master pair brackets gets the
# error "none" instead of stopping the measurement (a ring still starting).
# A pair that ends after the window is left out, since the input may step there.
proc measure::edge_errors {master slave stages from to {strict 1}} {
    set errors {}
    dict for {stage crossings} $slave {
        set next [expr {($stage + 1) % $stages}]
        set last_next [lindex [dict get $master $next] end 0]
        foreach crossing [measure::within $crossings $from $to] {
            lassign $crossing time direction
            # the run ended before the next stage crossed, so this one has no pair
            if {$last_next eq {} || $time >= $last_next} {
                continue
            }
            set before [measure::nearest [dict get $master $stage] $time $direction]
            set after [measure::nearest [dict get $master $next] $time [expr {-$direction}]]
            if {$before eq {} || $after eq {} || $after <= $before} {
                if {!$strict} {
                    lappend errors [list $stage $direction none $time]
                    continue
                }
                error "measure: slave stage $stage at $time s lies between no master crossings of stages $stage and $next"
            }
            if {$after > $to} {
                continue
            }
            lappend errors [list $stage $direction [expr {100.0 * ($time - 0.5 * ($before + $after)) / ($after - $before)}] $time]
        }
    }
    if {[llength $errors] == 0} {
        error "measure: no slave crossing between $from and $to s"
    }
    return $errors
}

proc measure::nearest {crossings time direction} {
    set best {}
    foreach crossing $crossings {
        lassign $crossing candidate sense
        if {$sense == $direction && ($best eq {} || abs($candidate - $time) < abs($best - $time))} {
            set best $candidate
        }
    }
    return $best
}

# largest magnitude among signed values, with its sign
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: nothing to pick a worst from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# peak-to-peak of the samples inside a window
proc measure::swing {times values from to} {
    set low {}
    set high {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            if {$low eq {} || $value < $low} {
                set low $value
            }
            if {$high eq {} || $value > $high} {
                set high $value
            }
        }
    }
    if {$low eq {}} {
        error "measure: no sample between $from and $to s"
    }
    return [expr {$high - $low}]
}

# shortest time between successive crossings, high or low
proc measure::shortest_pulse {crossings} {
    if {[llength $crossings] < 3} {
        error "measure: fewer than three crossings, so no pulse"
    }
    set shortest {}
    set previous {}
    foreach crossing $crossings {
        set time [lindex $crossing 0]
        if {$previous ne {} && ($shortest eq {} || $time - $previous < $shortest)} {
            set shortest [expr {$time - $previous}]
        }
        set previous $time
    }
    return $shortest
}

# Plateaus of a stepped source, as {start stop value}. The settling time is cut
# off each, and nothing before start counts (the rings start up there).
proc measure::plateaus {times values settle {start 0.0} {tolerance 1e-4}} {
    set edges {}
    set first [lindex $times 0]
    set level [lindex $values 0]
    set previous $first
    foreach time $times value $values {
        if {abs($value - $level) > $tolerance} {
            lappend edges [list $first $previous $level]
            set first $time
            set level $value
        }
        set previous $time
    }
    lappend edges [list $first $previous $level]
    set result {}
    foreach edge $edges {
        lassign $edge from to level
        set from [expr {max($from + $settle, $start)}]
        if {$to > $from} {
            lappend result [list $from $to $level]
        }
    }
    return $result
}

# Figures as name value pairs. All are checked before any is printed, so a
# failed figure never leaves the others behind.
proc measure::report {figures} {
    foreach {name value} $figures {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "measure: $name came out as '$value'"
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# run a measurement body; any error ends the script with a message and exit code 1
proc measure::main {body} {
    if {[catch {uplevel 1 $body} message] == 1} {
        puts stderr $message
        exit 1
    }
}

# data files sit in the run folder under sign-off, else in the working folder
proc measure::data_file {name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

proc measure::supply {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "measure: SIGNOFF_VDD is not set to the corner's supply"
    }
    return $::env(SIGNOFF_VDD)
}

# crossings of every stage's differential output, as a dict stage -> crossings
proc measure::stage_crossings {table prefix stages {level 0.0} {hysteresis 0.05}} {
    set times [measure::column $table time]
    set result [dict create]
    for {set stage 0} {$stage < $stages} {incr stage} {
        dict set result $stage [measure::crossings $times [measure::column $table $prefix$stage] $level $hysteresis]
    }
    return $result
}

# Delay from each reference crossing of one direction inside a window to the next
# crossing of the follower in the same direction. A follower later than limit
# would be paired with the wrong edge, so it fails instead.
proc measure::delays {reference follower direction from to limit} {
    set result {}
    foreach crossing [measure::within $reference $from $to] {
        lassign $crossing time sense
        if {$sense != $direction} {
            continue
        }
        set next {}
        foreach candidate $follower {
            lassign $candidate when way
            if {$way == $direction && $when >= $time} {
                set next $when
                break
            }
        }
        if {$next eq {} || $next - $time > $limit} {
            error "measure: no follower crossing within $limit s of the reference crossing at $time s"
        }
        lappend result [expr {$next - $time}]
    }
    if {[llength $result] == 0} {
        error "measure: no reference crossing between $from and $to s"
    }
    return $result
}

proc measure::values {errors} {
    set result {}
    foreach error $errors {
        lappend result [lindex $error 2]
    }
    return $result
}

proc measure::arguments {usage count} {
    if {[llength $::argv] != $count} {
        error "usage: [file tail $::argv0] $usage"
    }
    return $::argv
}

# time after which values stay within share of their last value, for good; the
# record must end with at least a tenth of its length inside the band
proc measure::settled {times values share} {
    if {[llength $times] < 3 || [llength $times] != [llength $values]} {
        error "measure: settling needs matching times and values"
    }
    set final [lindex $values end]
    set band [expr {abs($final) * $share}]
    if {$band <= 0} {
        error "measure: settling band is zero"
    }
    set last_out {}
    foreach time $times value $values {
        if {abs($value - $final) > $band} {
            set last_out $time
        }
    }
    set start [lindex $times 0]
    set stop [lindex $times end]
    if {$last_out eq {}} {
        return $start
    }
    if {$stop - $last_out <= 0.1 * ($stop - $start)} {
        error "measure: the record ends before the values settle"
    }
    return $last_out
}
