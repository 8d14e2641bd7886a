package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval fit {}

# Copy of a project deck for a run folder. Includes of build/ are the cells that
# sign-off supplies, so they give way to its header and netlist; other includes
# are the project's own and get absolute paths.
proc fit::deck {text folder header netlist root} {
    set result {}
    set placed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            if {[regexp {(^|/)build/} $path]} {
                if {!$placed} {
                    lappend result ".include $header" ".include $netlist"
                    set placed 1
                }
                continue
            }
            if {[file pathtype $path] ne "absolute"} {
                set path [file normalize [file join $folder $path]]
            }
            lappend result ".include $path"
            continue
        }
        lappend result [string map [list {$ROOT} $root] $line]
    }
    if {!$placed} {
        error "fit: the deck includes no cell from build/, so it would not simulate the sign-off netlist"
    }
    return [join $result \n]
}

# The converter deck cut to one DC level, so that the three levels run side by side:
# vin holds LEVEL from the start, the transient ends at END (a time in ngspice's
# notation), the step cap (nostepsizelimit unset) holds from CAP to the end, and the
# data file is renamed to DATA. The deck's own stop, resume and nostepsizelimit lines
# are dropped; its vin source, tran line and wrdata line must each appear once, or the
# cut fails.
proc fit::level_deck {text level cap end data} {
    set result {}
    set found [dict create vin 0 tran 0 wrdata 0]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*vin\s+vin_source\s+0\s} $line]} {
            lappend result "vin vin_source 0 dc $level"
            dict incr found vin
            continue
        }
        if {[regexp -nocase {^\s*(stop\s+when|resume\s*$|(un)?set\s+nostepsizelimit\s*$)} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*tran\s+(\S+)\s} $line -> step]} {
            lappend result "set nostepsizelimit" "stop when time = $cap" "tran $step $end" \
                "unset nostepsizelimit" "resume"
            dict incr found tran
            continue
        }
        if {[regexp -nocase {^(\s*wrdata\s+)(\S+)(.*)$} $line -> head file tail]} {
            lappend result "$head$data$tail"
            dict incr found wrdata
            continue
        }
        lappend result $line
    }
    dict for {what count} $found {
        if {$count != 1} {
            error "fit: the converter deck holds $count $what lines, not one"
        }
    }
    return [join $result \n]
}

# After each noise analysis, the density of that analysis is written to
# noise_LEVEL.dat; the level is the last vin set by alter.
proc fit::noise_deck {text} {
    set result {}
    set level {}
    set analyses 0
    foreach line [split $text \n] {
        lappend result $line
        if {[regexp -nocase {^\s*alter\s+vin\s+dc\s*=\s*(\S+)} $line -> value]} {
            set level $value
        }
        if {[regexp -nocase {^\s*noise\s} $line]} {
            if {$level eq {}} {
                error "fit: a noise analysis runs before vin is set"
            }
            incr analyses
            set name [string map {. v} [format %.2f $level]]
            lappend result \
                "set wr_singlescale" "set wr_vecnames" \
                "setplot noise[expr {2 * $analyses - 1}]" \
                "wrdata noise_$name.dat inoise_spectrum" \
                "setplot noise[expr {2 * $analyses}]"
        }
    }
    if {$analyses == 0} {
        error "fit: the noise deck holds no noise analysis"
    }
    return [join $result \n]
}

# A row of FLOPS flip-flops on one clock, whose data edges move from FIRST to
# FIRST + (FLOPS - 1) STEP about the clock edge, for the capture offsets
proc fit::capture_deck {header netlist flops first step} {
    set lines [list "* haviq capture: data edges across the clock edge at $flops flip-flops" \
        ".option klu" ".include $header" ".include $netlist" "" \
        "vddd vddd 0 {vdd}" \
        "* clock through 50 ohm, 100 ps edges, rising at 0.65, 3.15 and 5.65 ns" \
        "vclk clock_source 0 pulse(0 {vdd} 0.6n 100p 100p 1.15n 2.5n)" \
        "rclk clock_source clk 50" \
        "* each data pin rises about 3.15 ns and falls about 5.65 ns, 80 ps ramps through 1 kohm" ]
    set saves {v(clk)}
    set vectors {clock}
    set lets {"let clock = v(clk)"}
    for {set k 0} {$k < $flops} {incr k} {
        set offset [expr {$first + $k * $step}]
        set rise [expr {3.15e-9 + $offset - 40e-12}]
        set fall [expr {5.65e-9 + $offset - 40e-12}]
        lappend lines \
            [format "vd%d data_source%d 0 pwl(0 0 %.4e 0 %.4e {vdd} %.4e {vdd} %.4e 0)" $k $k $rise [expr {$rise + 80e-12}] $fall [expr {$fall + 80e-12}]] \
            "rd$k data_source$k d$k 1k" \
            "xf$k clk d$k 0 0 vddd vddd q$k sky130_fd_sc_hd__dfxtp_1" \
            "cq$k q$k 0 7f"
        lappend saves v(d$k) v(q$k)
        lappend vectors d$k q$k
        lappend lets "let d$k = v(d$k)" "let q$k = v(q$k)"
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $saves]" "tran 1p 7.6n 0 2p" {*}$lets "wrdata capture.dat [join $vectors]" ".endc" ".end"
    join $lines \n
}

# late toggles

# The samplers block as at the top level, every ring input held and every toggle loaded
# by 12 fF, for the waveform of the flip-flops' clock: the late-toggle run replays it
# at one sampler. The clock pin's edges land at 0.65, 3.15 and 5.65 ns.
proc fit::late_clock_deck {header netlist root data} {
    set spice [file join $root spice]
    set lines [list "* haviq late toggles: the samplers' clock, their ring inputs held" \
        ".option klu" ".include $header" ".include $netlist" \
        ".include [file join $spice sampler.spice]" ".include [file join $spice samplers.spice]" "" \
        "vdds vdds 0 {vdd}" "vddd vddd 0 {vdd}" "vddc vddc 0 {vdd}" \
        "* clock through 50 ohm, 100 ps edges" \
        "vclk clock_source 0 pulse(0 {vdd} 0.6n 100p 100p 1.15n 2.5n)" \
        "rclk clock_source clk 50" \
        "* ring pairs held at a 1 V swing" \
        "vhold_p hold_p 0 dc 1" "vhold_n hold_n 0 dc 0" \
        "xsamplers vdds vddd vddc 0 clk" \
        "+ [lrepeat 7 hold_p] [lrepeat 7 hold_n]" \
        "+ [lrepeat 7 hold_p] [lrepeat 7 hold_n]" \
        "+ [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {string cat toggle $k}] samplers"]
    for {set k 0} {$k < 14} {incr k} {
        lappend lines "ctoggle$k toggle$k 0 12f"
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(clk) v(xsamplers.ck)" "tran 1p 6.2n 0 5p" \
        "let pin = v(clk)" "let clock = v(xsamplers.ck)" "wrdata $data pin clock" ".endc" ".end"
    join $lines \n
}

# The clock record as {pin clock}: the clock pin's rising edge near NOMINAL at half
# the supply, and the flip-flops' clock as PWL points within TOLERANCE volts up to
# 2.4 ns after that edge, before the next pin edge starts; the PWL source holds the
# last point after that
proc fit::late_clock {table nominal vdd {tolerance 0.5e-3}} {
    set times [measure::column $table time]
    set pin [fit::crossing_near $times [measure::column $table pin] [expr {$vdd / 2.0}] 1 $nominal 0.5e-9]
    if {$pin eq {}} {
        error "fit: no clock pin edge near $nominal s in the clock record"
    }
    set values [measure::column $table clock]
    set count 0
    foreach time $times {
        if {$time > $pin + 2.4e-9} {
            break
        }
        incr count
    }
    if {$count < 3 || $count == [llength $times]} {
        error "fit: the clock record ends before 2.4 ns after the pin edge, or holds too few points"
    }
    # each kept point starts the longest segment whose points lie within the tolerance
    set kept [list 0]
    set start 0
    for {set end 2} {$end < $count} {incr end} {
        set t0 [lindex $times $start]
        set v0 [lindex $values $start]
        set slope [expr {([lindex $values $end] - $v0) / ([lindex $times $end] - $t0)}]
        for {set k [expr {$start + 1}]} {$k < $end} {incr k} {
            if {abs($v0 + $slope * ([lindex $times $k] - $t0) - [lindex $values $k]) > $tolerance} {
                set start [expr {$end - 1}]
                lappend kept $start
                break
            }
        }
    }
    lappend kept [expr {$count - 1}]
    set points {}
    foreach k $kept {
        lappend points [lindex $times $k] [lindex $values $k]
    }
    list $pin $points
}

# One sampler on the recorded clock (PWL POINTS), with a ring pair edge of each
# direction stepped across its first flip-flop's capture boundary. The logic reads the
# toggle DEADLINE after the clock pin edge PIN; a toggle on the wrong side of half the
# supply then is a count lost, or one counted twice. For each direction the run
# bisects the boundary between edges captured at this clock and edges left to the
# next, then, on each side, the distance from it within which the toggle is wrong at
# the deadline: late_DIRECTION_captured_ps and late_DIRECTION_missed_ps, 0 where no
# edge 1e-20 s from the boundary is wrong. The clock stops before its next edge, so
# the first flip-flop keeps what it resolved to, and is read 1 ns after the deadline;
# one still between 20 % and 80 % of the supply then counts as wrong too, since its
# toggle at the deadline was no settled level.
namespace eval fit {
    # bisection steps: the boundary within 1.8 ns / 2^40, about 2e-21 s, and each
    # width within 0.2 % between 1e-20 s and 300 ps
    variable late_boundary_steps 40
    variable late_width_steps 14
}

proc fit::late_deck {header netlist root points pin deadline} {
    if {$deadline <= 0 || $deadline > 3.0e-9} {
        error "fit: a toggle deadline of $deadline s lies outside 0 to 3 ns after the clock pin edge"
    }
    variable late_boundary_steps
    variable late_width_steps
    set read [expr {$pin + $deadline}]
    set check [expr {$read + 1e-9}]
    set lines [list "* haviq late toggles: one sampler on the samplers' clock, ring edges across its capture" \
        ".option klu reltol=1e-6" ".include $header" ".include $netlist" \
        ".include [file join $root spice sampler.spice]" "" \
        "vdds vdds 0 {vdd}" "vddd vddd 0 {vdd}" \
        "vclock ck 0 pwl([join $points])" \
        "* the ring pair through 1 kohm at a 1 V swing, 100 ps edges; the bisection sets the edge" \
        "vring_p ring_p_source 0 pwl(0 0 1n 0 1.1n 1)" \
        "vring_n ring_n_source 0 pwl(0 1 1n 1 1.1n 0)" \
        "rring_p ring_p_source ring_p 1k" "rring_n ring_n_source ring_n 1k" \
        "xs vdds vddd 0 ck ring_p ring_n toggle sampler" \
        "* the logic's input flip-flop and its wire" \
        "ctoggle toggle 0 12f" "" \
        ".control" "set num_threads=1" "save v(toggle) v(xs.now)" "setplot const" \
        "let half = @vddd\[dc\] / 2" "let low = @vddd\[dc\] * 0.2" "let high = @vddd\[dc\] * 0.8" \
        "* a vector of another plot takes a value only once it exists" \
        "let captured = 0" "let read_high = 0" "let above_low = 0" "let below_high = 0" "let wrong = 0" \
        "let ring_p = vector(6) * 0" "let ring_n = vector(6) * 0" \
        [format "let early = %.6e" [expr {$pin - 600e-12}]] \
        [format "let late = %.6e" [expr {$pin + 1200e-12}]]]
    foreach direction {rise fall} {
        # the data pin rises when ring_p does
        lassign [expr {$direction eq "rise" ? {0 1} : {1 0}}] old new
        set compare [expr {$direction eq "rise" ? "gt" : "lt"}]
        set run [list \
            "let const.ring_p\[2\] = edge" "let const.ring_p\[4\] = edge + 100p" \
            "let const.ring_n\[2\] = edge" "let const.ring_n\[4\] = edge + 100p" \
            "alter @vring_p\[pwl\] = ring_p" "alter @vring_n\[pwl\] = ring_n" \
            [format "tran 20p %.6e" $check] \
            [format "meas tran toggle_read find v(toggle) at=%.6e" $read] \
            [format "meas tran now_settled find v(xs.now) at=%.6e" $check] \
            "let const.captured = now_settled $compare half" \
            "let const.read_high = toggle_read gt half" "let const.wrong = abs(read_high - captured)" \
            "let const.above_low = now_settled gt low" "let const.below_high = now_settled lt high" \
            "let const.wrong = wrong + above_low * below_high - wrong * above_low * below_high" \
            "setplot const" "destroy all"]
        lappend lines "" "* $direction" \
            "let ring_p\[1\] = $old" "let ring_p\[3\] = $old" "let ring_p\[5\] = $new" \
            "let ring_n\[1\] = $new" "let ring_n\[3\] = $new" "let ring_n\[5\] = $old" \
            "let edge = early" {*}$run \
            "if captured = 0" "echo Error: late: a $direction edge 600 ps before the clock pin edge was not captured" "end" \
            "let edge = late" {*}$run \
            "if captured = 1" "echo Error: late: a $direction edge 1.2 ns after the clock pin edge was captured" "end" \
            "let lo = early" "let hi = late" "let k = 0" \
            "while k < $late_boundary_steps" \
            "let edge = (lo + hi) / 2" {*}$run \
            "if captured" "let lo = edge" "else" "let hi = edge" "end" \
            "let k = k + 1" "end"
        foreach side {captured missed} {
            set at [expr {$side eq "captured" ? "lo - exp(" : "hi + exp("}]
            lappend lines \
                "let a = ln(1e-20)" "let b = ln(300e-12)" \
                "let edge = ${at}b)" {*}$run \
                "if wrong" "echo Error: late: a $direction edge 300 ps from the capture boundary reaches the logic late" "end" \
                "let edge = ${at}a)" {*}$run \
                "if wrong" \
                "let k = 0" \
                "while k < $late_width_steps" \
                "let m = (a + b) / 2" "let edge = ${at}m)" {*}$run \
                "if wrong" "let a = m" "else" "let b = m" "end" \
                "let k = k + 1" "end" \
                "let late_${direction}_${side}_ps = exp(b) * 1e12" \
                "else" \
                "let late_${direction}_${side}_ps = 0" \
                "end" \
                "print late_${direction}_${side}_ps"
        }
        lappend lines "let boundary_${direction}_ps = (lo - early) * 1e12" "print boundary_${direction}_ps"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# the late run's widths in s, as {rise_captured rise_missed fall_captured fall_missed}
proc fit::late {figures} {
    set widths {}
    foreach direction {rise fall} {
        foreach side {captured missed} {
            set width [fit::figure $figures late_${direction}_${side}_ps]
            if {$width < 0} {
                error "fit: late_${direction}_${side}_ps reads $width"
            }
            lappend widths [expr {$width * 1e-12}]
        }
    }
    return $widths
}

# "name = value" lines of a run's output, as a dict; a measure's trailing
# from= and to= are ignored
proc fit::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc fit::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "fit: the run printed no $name"
    }
    return [dict get $figures $name]
}

# linear interpolation of a waveform at one time
proc fit::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "fit: $time s lies outside the run"
    }
    set previous_time {}
    foreach t $times value $values {
        if {$t >= $time} {
            if {$previous_time eq {} || $t == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $value
    }
    return $previous_value
}

# tuning curve

proc fit::curve {table start settle levels} {
    set times [measure::column $table time]
    set windows [measure::plateaus $times [measure::column $table level] $settle $start]
    if {[llength $windows] != $levels} {
        error "fit: $levels input levels expected, [llength $windows] found"
    }
    set master [measure::crossings $times [measure::column $table dm0] 0.0 0.05]
    set curve {}
    foreach window $windows {
        lassign $window from to vin
        lappend curve [list $vin [measure::frequency $master $from $to]]
    }
    return $curve
}

proc fit::window {table start settle vin} {
    set times [measure::column $table time]
    foreach window [measure::plateaus $times [measure::column $table level] $settle $start] {
        if {abs([lindex $window 2] - $vin) < 1e-6} {
            return $window
        }
    }
    error "fit: no settled level at vin $vin V"
}

# edge delays

proc fit::wrap {value period} {
    expr {$value - $period * floor($value / $period)}
}

# Mean delay of the crossings of one direction after their preceding master
# rising crossing, unwrapped about the first one.
proc fit::mean_phase {crossings direction edges period} {
    set deltas {}
    foreach crossing $crossings {
        lassign $crossing time sense
        if {$sense != $direction || $time < [lindex $edges 0] || $time >= [lindex $edges end]} {
            continue
        }
        set before [lindex $edges 0]
        foreach edge $edges {
            if {$edge > $time} {
                break
            }
            set before $edge
        }
        set delta [expr {$time - $before}]
        if {[llength $deltas] > 0} {
            set first [lindex $deltas 0]
            set delta [expr {$first + [fit::wrap [expr {$delta - $first + 0.5 * $period}] $period] - 0.5 * $period}]
        }
        lappend deltas $delta
    }
    if {[llength $deltas] == 0} {
        error "fit: no [expr {$direction > 0 ? {rising} : {falling}}] crossing inside the window"
    }
    expr {[tcl::mathop::+ {*}$deltas] / [llength $deltas]}
}

# The 28 sampled edges as {m delay dir}: delay is the lateness against m T / 28
# after master edge 0, with the mean over the 28 removed, and dir the direction
# at the flip-flop's data pin. Bit 0's edge nearest after master edge 0 is edge 0.
proc fit::edges {master phases from to} {
    if {[llength $phases] != 14} {
        error "fit: 14 level shifter outputs expected, [llength $phases] given"
    }
    set rising [measure::rising $master $from $to]
    if {[llength $rising] < 3} {
        error "fit: only [llength $rising] master rising crossings inside the window"
    }
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / ([llength $rising] - 1)}]
    set spacing [expr {$period / 28.0}]

    set means {}
    foreach crossings $phases {
        set crossings [measure::within $crossings $from $to]
        lappend means [list [fit::mean_phase $crossings 1 $rising $period] [fit::mean_phase $crossings -1 $rising $period]]
    }

    lassign [lindex $means 0] rise fall
    set reference [expr {[fit::wrap $rise $period] <= [fit::wrap $fall $period] ? $rise : $fall}]

    set table [dict create]
    for {set bit 0} {$bit < 14} {incr bit} {
        set edges {}
        foreach mean [lindex $means $bit] direction {r f} {
            set phase [fit::wrap [expr {$mean - $reference}] $period]
            set m [expr {int(round($phase / $spacing)) % 28}]
            if {$m % 14 != $bit} {
                error "fit: output $bit ($direction) lies at edge position $m, out of the toggle order"
            }
            set delay [expr {$phase - $m * $spacing}]
            if {$delay > 0.5 * $period} {
                set delay [expr {$delay - $period}]
            }
            if {[dict exists $table $m]} {
                error "fit: output $bit has both edges at position $m"
            }
            dict set table $m [list $delay $direction]
        }
    }

    set total 0.0
    dict for {m entry} $table {
        set total [expr {$total + [lindex $entry 0]}]
    }
    set mean [expr {$total / 28.0}]
    set result {}
    for {set m 0} {$m < 28} {incr m} {
        lassign [dict get $table $m] delay direction
        lappend result [list $m [expr {$delay - $mean}] $direction]
    }
    return $result
}

# capture offsets

# Flip-flop runs as {offset captured} with offset the data edge minus the clock
# edge: the boundary between the last captured and the first missed offset.
proc fit::capture_time {runs} {
    if {[llength $runs] < 2} {
        error "fit: fewer than two flip-flop runs"
    }
    set captured {}
    set missed {}
    foreach run $runs {
        lassign $run offset state
        if {![string is double -strict $offset] || $state ni {0 1}} {
            error "fit: flip-flop run '$run' is not {offset 0|1}"
        }
        if {$state} {
            lappend captured $offset
        } else {
            lappend missed $offset
        }
    }
    if {[llength $captured] == 0 || [llength $missed] == 0} {
        error "fit: the data edges never cross the capture time"
    }
    set latest [tcl::mathfunc::max {*}$captured]
    set earliest [tcl::mathfunc::min {*}$missed]
    if {$latest >= $earliest} {
        error "fit: a flip-flop captured a data edge later than one that it missed"
    }
    expr {0.5 * ($latest + $earliest)}
}

# Capture offsets of rising and falling data edges, as {rise fall}: an edge that
# must come earlier to be captured acts as a later edge, so the offset is the
# negative capture time about the mean of the two.
proc fit::capture {rising falling} {
    set rise [fit::capture_time $rising]
    set fall [fit::capture_time $falling]
    set mean [expr {0.5 * ($rise + $fall)}]
    list [expr {$mean - $rise}] [expr {$mean - $fall}]
}

# the time of the last crossing of LEVEL in direction SENSE (1 rising, -1 falling)
# within WINDOW of NOMINAL, or {} where there is none
proc fit::crossing_near {times values level sense nominal window} {
    set found {}
    foreach crossing [measure::crossings $times $values $level 0.1] {
        lassign $crossing time direction
        if {$direction == $sense && abs($time - $nominal) < $window} {
            set found $time
        }
    }
    return $found
}

# {offset captured} of every flip-flop of a capture run, for its data edge of one
# direction near nominal: the offset is the data edge less the clock edge at half
# the supply, and Q is read 1.2 ns after the clock edge
proc fit::capture_runs {table flops direction nominal vdd} {
    set times [measure::column $table time]
    set half [expr {$vdd / 2.0}]
    set clock [fit::crossing_near $times [measure::column $table clock] $half 1 $nominal 0.5e-9]
    if {$clock eq {}} {
        error "fit: no clock edge near $nominal s in the capture run"
    }
    set runs {}
    for {set k 0} {$k < $flops} {incr k} {
        set edge [fit::crossing_near $times [measure::column $table d$k] $half $direction $nominal 1e-9]
        if {$edge eq {}} {
            error "fit: flip-flop $k has no data edge near $nominal s"
        }
        set q [fit::value_at $times [measure::column $table q$k] [expr {$clock + 1.2e-9}]]
        set captured [expr {$direction > 0 ? $q > $half : $q < $half}]
        lappend runs [list [expr {$edge - $clock}] $captured]
    }
    return $runs
}

# noise

# S(f) = white + flicker / f through the density points, V^2/Hz from V/sqrt(Hz),
# least squares in relative error; a negative flicker term leaves white alone
proc fit::noise {frequencies densities} {
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $densities]} {
        error "fit: a noise fit needs three or more points with one density each"
    }
    set a11 0.0; set a12 0.0; set a22 0.0; set b1 0.0; set b2 0.0
    foreach frequency $frequencies density $densities {
        if {![string is double -strict $frequency] || ![string is double -strict $density]
                || $frequency <= 0 || $density <= 0} {
            error "fit: noise point '$frequency $density' is not a positive frequency and density"
        }
        set u [expr {1.0 / ($density * $density)}]
        set x1 $u
        set x2 [expr {$u / $frequency}]
        set a11 [expr {$a11 + $x1 * $x1}]
        set a12 [expr {$a12 + $x1 * $x2}]
        set a22 [expr {$a22 + $x2 * $x2}]
        set b1 [expr {$b1 + $x1}]
        set b2 [expr {$b2 + $x2}]
    }
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    if {$determinant <= 0} {
        error "fit: the noise points span one frequency"
    }
    set white [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
    set flicker [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]
    if {$flicker < 0 || $white < 0} {
        set white [expr {$b1 / $a11}]
        set flicker 0.0
    }
    list $white $flicker
}

proc fit::noise_table {path} {
    set table [measure::read_table $path]
    set names [dict keys $table]
    list [dict get $table [lindex $names 0]] [dict get $table [lindex $names 1]]
}

# ring jitter

# One-sided PSD of the ring frequency in Hz^2/Hz, from the phase noise of a ring
# of CMOS inverters, L(df) = (8 / (3 eta)) (kT / P) (Vdd / Vchar) (f0 / df)^2
# (A. A. Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE Journal
# of Solid-State Circuits, 2006, section on the ring of CMOS inverters). The
# phase PSD is 2 L, and S_f = df^2 S_phi.
proc fit::jitter {power frequency supply characteristic temperature {eta 1.0}} {
    foreach {name value} [list power $power frequency $frequency supply $supply characteristic $characteristic eta $eta] {
        if {![string is double -strict $value] || $value <= 0} {
            error "fit: ring $name '$value' must be a positive number"
        }
    }
    set boltzmann 1.380649e-23
    set kelvin [expr {$temperature + 273.15}]
    if {$kelvin <= 0} {
        error "fit: temperature $temperature C lies below absolute zero"
    }
    expr {2.0 * 8.0 / (3.0 * $eta) * $boltzmann * $kelvin / $power * $supply / $characteristic * $frequency * $frequency}
}

# parameter file

proc fit::parameters {fs curve edges capture noise jitter late} {
    if {[llength $edges] != 28} {
        error "fit: 28 edges expected, [llength $edges] given"
    }
    if {[llength $capture] != 2 || [llength $noise] != 2} {
        error "fit: capture and noise take two values each"
    }
    if {[llength $late] != 4} {
        error "fit: late takes four widths"
    }
    set lines [list "fs [format %.6g $fs]" "curve [llength $curve]"]
    foreach point [lsort -real -index 0 $curve] {
        lassign $point vin frequency
        lappend lines [format "%.4f %.6e" $vin $frequency]
    }
    lappend lines "edges 28"
    foreach edge $edges {
        lassign $edge m delay direction
        lappend lines [format "%d %.4e %s" $m $delay $direction]
    }
    lappend lines [format "capture %.4e %.4e" {*}$capture]
    lappend lines [format "noise %.4e %.4e" {*}$noise]
    lappend lines "# white frequency noise from the ring phase-noise formula, an estimate"
    lappend lines [format "jitter %.4e" $jitter]
    lappend lines "# widths of edge times whose toggle the logic reads wrong: rise captured, rise missed,"
    lappend lines "# fall captured, fall missed"
    lappend lines [format "late %.4e %.4e %.4e %.4e" {*}$late]
    foreach line $lines {
        if {[regexp -nocase {nan|inf} $line]} {
            error "fit: parameter line '$line' holds no number"
        }
    }
    return [join $lines \n]\n
}

# agreement

# Worst difference of the model's mean counts against the transistors', in % of the
# 14 counts of full scale, over the count figures NAMES of both runs' outputs
proc fit::agreement {transistors model names} {
    if {[llength $names] == 0} {
        error "fit: no level to compare"
    }
    set differences {}
    foreach name $names {
        lappend differences [expr {100.0 * ([fit::figure $model $name] - [fit::figure $transistors $name]) / 14.0}]
    }
    expr {abs([measure::worst $differences])}
}
