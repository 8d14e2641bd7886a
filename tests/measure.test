package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc sine {frequency phase stop step {offset 0.0}} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {$offset + sin(2 * acos(-1) * $frequency * $time + $phase)}]
    }
    return [list $times $values]
}

# tables

test read-good {a well-formed table reads by name} -body {
    set table [measure::read_table [file join $cases table_good.dat]]
    list [measure::column $table time] [measure::column $table v(a)]
} -result {{0.0 1e-9 2e-9} {0.1 0.2 0.3}}

test read-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {measure: no data file *}

test read-garbled {a garbled value fails} -body {
    measure::read_table [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {measure: line 3 of * holds '0.2x' for v(a)}

test read-short-row {a row with a field missing fails} -body {
    measure::read_table [file join $cases table_short_row.dat]
} -returnCodes error -match glob -result {measure: line 3 of * has 1 fields, not 2}

test read-no-header {a table without names fails} -body {
    measure::read_table [file join $cases table_no_header.dat]
} -returnCodes error -match glob -result {measure: * has no header of vector names}

test read-nan {a nan from ngspice fails} -body {
    measure::read_table [file join $cases table_nan.dat]
} -returnCodes error -match glob -result {measure: line 2 of * holds 'nan' for v(a)}

test column-absent {asking for an absent vector fails} -body {
    measure::column [measure::read_table [file join $cases table_good.dat]] v(b)
} -returnCodes error -match glob -result {measure: the data has no vector v(b)*}

# crossings and frequency

test crossings-sine {a sine crosses zero at known times, rising first} -body {
    lassign [sine 50e6 -0.5 100e-9 0.1e-9] times values
    set found [measure::crossings $times $values]
    set first [lindex $found 0]
    set second [lindex $found 1]
    # sin(2 pi f t - 0.5) rises through zero at t = 0.5 / (2 pi f)
    list [near [lindex $first 0] [expr {0.5 / (2 * acos(-1) * 50e6)}] 1e-12] [lindex $first 1] \
        [near [expr {[lindex $second 0] - [lindex $first 0]}] 10e-9 1e-12] [lindex $second 1] [llength $found]
} -result {1 1 1 -1 10}

test crossings-level {crossings through a level other than zero} -body {
    lassign [sine 50e6 0.0 40e-9 0.05e-9 0.9] times values
    set found [measure::crossings $times $values 0.9]
    near [lindex $found 0 0] 10e-9 1e-12
} -result 1

test crossings-hysteresis {chatter inside the band counts once} -body {
    set times {0 1 2 3 4 5 6 7}
    set values {-1 -0.01 0.01 -0.01 0.01 0.5 1 1}
    list [llength [measure::crossings $times $values 0.0 0.1]] [llength [measure::crossings $times $values]]
} -result {1 3}

test frequency-sine {frequency of a 37 MHz sine within 1e-5} -body {
    lassign [sine 37e6 0.3 300e-9 0.05e-9] times values
    set frequency [measure::frequency [measure::crossings $times $values] 20e-9 290e-9]
    near $frequency 37e6 370
} -result 1

test frequency-too-few {two rising crossings give no frequency} -body {
    lassign [sine 10e6 0.3 250e-9 0.1e-9] times values
    measure::frequency [measure::crossings $times $values] 0 200e-9
} -returnCodes error -match glob -result {measure: only 2 rising crossings*}

# averages and lines

test mean-ramp {the mean of a ramp is its middle value} -body {
    near [measure::mean {0 1 2 3 4} {0 1 2 3 4} 0.5 3.5] 2.0 1e-12
} -result 1

test mean-step {a step weighs by time} -body {
    near [measure::mean {0 1 1.000001 4} {1 1 3 3} 0 4] 2.5 1e-5
} -result 1

test mean-outside {a window past the run fails} -body {
    measure::mean {0 1 2} {1 1 1} 0 3
} -returnCodes error -match glob -result {measure: window 0 to 3 s lies outside the run}

test line-exact {a straight line has no deviation} -body {
    lassign [measure::line {0.7 0.8 0.9 1.0 1.1} {30 55 80 105 130}] slope intercept
    lassign [measure::deviation {0.7 0.8 0.9 1.0 1.1} {30 55 80 105 130}] worst middle
    list [near $slope 250 1e-9] [near $intercept -145 1e-9] [near $worst 0 1e-9]
} -result {1 1 1}

test deviation-parabola {a steepening parabola sags below its line} -body {
    # y = x^2 on -2..2: line y = 2, residuals 2 -1 -2 -1 2, span y(2)-y(-2) is 0, so shift it
    set xs {0 1 2 3 4}
    set ys {}
    foreach x $xs {
        lappend ys [expr {$x * $x + 10 * $x}]
    }
    # span 56; line fit residuals of x^2 over 0..4: 2 -1 -2 -1 2
    lassign [measure::deviation $xs $ys] worst middle
    list [near $worst [expr {200.0 / 56}] 1e-9] [near $middle [expr {-200.0 / 56}] 1e-9]
} -result {1 1}

test deviation-compressing {a compressing curve bows above its line} -body {
    set xs {0 1 2 3 4}
    set ys {}
    foreach x $xs {
        lappend ys [expr {10 * $x - $x * $x}]
    }
    lindex [measure::deviation $xs $ys] 1
} -match glob -result {[0-9]*}

# edges

proc ring_crossings {stages period offset cycles {late {}}} {
    set delay [expr {$period / (2.0 * $stages)}]
    set master [dict create]
    set slave [dict create]
    for {set stage 0} {$stage < $stages} {incr stage} {
        dict set master $stage {}
        dict set slave $stage {}
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            foreach half {0 1} {
                set time [expr {$cycle * $period + $half * $period / 2.0 + $stage * $delay}]
                # stage k+1 crosses opposite to stage k
                set direction [expr {(($half + $stage) % 2) ? -1 : 1}]
                dict lappend master $stage [list $time $direction]
                set shift [expr {$stage == $late ? $offset : 0.0}]
                dict lappend slave $stage [list [expr {$time + 0.5 * $delay + $shift * $delay}] $direction]
            }
        }
    }
    return [list $master $slave]
}

test edges-centred {slaves at the midpoint have no error} -body {
    lassign [ring_crossings 7 8e-9 0.0 6] master slave
    set errors [measure::edge_errors $master $slave 7 8e-9 40e-9]
    set worst 0.0
    foreach error $errors {
        set worst [expr {max($worst, abs([lindex $error 2]))}]
    }
    near $worst 0 1e-9
} -result 1

test edges-late {one slave stage 4% late reads +4} -body {
    lassign [ring_crossings 7 8e-9 0.04 6 3] master slave
    set values {}
    foreach error [measure::edge_errors $master $slave 7 8e-9 40e-9] {
        lappend values [lindex $error 2]
    }
    near [measure::worst $values] 4.0 1e-6
} -result 1

test edges-early {one slave stage 3% early reads -3, on the wrapping stage too} -body {
    lassign [ring_crossings 7 8e-9 -0.03 6 6] master slave
    set values {}
    foreach error [measure::edge_errors $master $slave 7 8e-9 40e-9] {
        lappend values [lindex $error 2]
    }
    near [measure::worst $values] -3.0 1e-6
} -result 1

test edges-run-end {a slave crossing after the next stage's last crossing is left out} -body {
    lassign [ring_crossings 7 8e-9 0.0 3] master slave
    # master stage 0 last crosses at 20 ns, so slave stage 6 at 23.71 ns and the
    # added one at 23.9 ns have no pair; the other 41 of the 43 count
    dict lappend slave 6 [list 23.9e-9 1]
    llength [measure::edge_errors $master $slave 7 0 30e-9]
} -result 41

test edges-window-end {a slave crossing whose master pair ends after the window is left out} -body {
    lassign [ring_crossings 7 8e-9 0.0 6] master slave
    # slave stage 2 rises at 17.43 ns, between master stage 2 (17.14 ns) and stage 3 (17.71 ns)
    list [llength [measure::edge_errors $master $slave 7 8e-9 17.5e-9]] \
        [llength [measure::edge_errors $master $slave 7 8e-9 17.3e-9]] \
        [llength [measure::edge_errors $master $slave 7 8e-9 17.8e-9]]
} -result {16 16 17}

test edges-none {a window with no slave crossing fails} -body {
    lassign [ring_crossings 7 8e-9 0.0 2] master slave
    measure::edge_errors $master $slave 7 100e-9 200e-9
} -returnCodes error -match glob -result {measure: no slave crossing*}

# delays

test delays-known {unequal delays of rising edges, falling ones ignored} -body {
    set reference {{1.0e-9 1} {2.25e-9 -1} {3.5e-9 1} {4.75e-9 -1} {6.0e-9 1}}
    set follower {{1.2e-9 1} {2.3e-9 -1} {3.75e-9 1} {4.8e-9 -1} {6.3e-9 1}}
    set found [measure::delays $reference $follower 1 0 10e-9 1.25e-9]
    list [llength $found] [near [lindex $found 0] 200e-12 1e-15] [near [lindex $found 1] 250e-12 1e-15] \
        [near [lindex $found 2] 300e-12 1e-15]
} -result {3 1 1 1}

test delays-falling {falling edges pair with falling edges} -body {
    set reference {{1.0e-9 1} {2.25e-9 -1} {3.5e-9 1} {4.75e-9 -1}}
    set follower {{1.2e-9 1} {2.3e-9 -1} {3.75e-9 1} {4.85e-9 -1}}
    set found [measure::delays $reference $follower -1 0 10e-9 1.25e-9]
    list [near [lindex $found 0] 50e-12 1e-15] [near [lindex $found 1] 100e-12 1e-15]
} -result {1 1}

test delays-window {only reference edges inside the window count} -body {
    set reference {{1.0e-9 1} {3.5e-9 1} {6.0e-9 1}}
    set follower {{1.1e-9 1} {3.7e-9 1} {6.3e-9 1}}
    set found [measure::delays $reference $follower 1 2e-9 5e-9 1.25e-9]
    list [llength $found] [near [lindex $found 0] 200e-12 1e-15]
} -result {1 1}

test delays-inverted {an inverted follower lies beyond the limit and fails} -body {
    set reference {{1.0e-9 1} {2.25e-9 -1} {3.5e-9 1} {4.75e-9 -1}}
    set follower {{1.2e-9 -1} {2.45e-9 1} {3.7e-9 -1} {4.95e-9 1}}
    measure::delays $reference $follower 1 0 10e-9 1.25e-9
} -returnCodes error -match glob -result {measure: no follower crossing within * of the reference crossing at 1.0e-9 s}

test delays-missing {a follower that stops fails} -body {
    measure::delays {{1.0e-9 1} {3.5e-9 1}} {{1.2e-9 1}} 1 0 10e-9 1.25e-9
} -returnCodes error -match glob -result {measure: no follower crossing within * at 3.5e-9 s}

test delays-empty {a window without reference edges fails} -body {
    measure::delays {{1.0e-9 1}} {{1.2e-9 1}} 1 2e-9 5e-9 1.25e-9
} -returnCodes error -match glob -result {measure: no reference crossing between*}

# worst, pulses, plateaus

test worst-orders {the worst magnitude wins in either order, sign kept} -body {
    list [measure::worst {1.0 -3.0 2.0}] [measure::worst {-3.0 2.0 1.0}] [measure::worst {2.0 1.0 -3.0}] \
        [measure::worst {0.5 2.5}] [measure::worst {2.5 0.5}]
} -result {-3.0 -3.0 -3.0 2.5 2.5}

test worst-empty {nothing to pick from fails} -body {
    measure::worst {}
} -returnCodes error -result {measure: nothing to pick a worst from}

test pulse-shortest {the shortest of unequal pulses, either order} -body {
    list [measure::shortest_pulse {{1.0 1} {4.0 -1} {6.5 1} {10.0 -1}}] \
        [measure::shortest_pulse {{1.0 1} {3.5 -1} {7.0 1} {10.0 -1}}]
} -result {2.5 2.5}

test plateaus-staircase {steps give their settled windows} -body {
    set times {0 10 10.1 20 20.1 30}
    set values {0.7 0.7 0.9 0.9 1.1 1.1}
    measure::plateaus $times $values 4
} -result {{4 10 0.7} {14.1 20 0.9} {24.1 30 1.1}}

test plateaus-start {nothing before the start time counts} -body {
    set times {0 10 10.1 20 20.1 30}
    set values {0.7 0.7 0.9 0.9 1.1 1.1}
    list [measure::plateaus $times $values 4 8] [measure::plateaus $times $values 4 21]
} -result {{{8 10 0.7} {14.1 20 0.9} {24.1 30 1.1}} {{24.1 30 1.1}}}

# report

test report-prints {good figures print as name = number} -body {
    measure::report {span_mhz 81.25 fmax_mhz 150}
} -output "span_mhz = 81.25\nfmax_mhz = 150\n"

test report-nan {a bad figure prints nothing at all} -body {
    measure::report {span_mhz 81.25 fmax_mhz nan}
} -returnCodes error -output {} -result {measure: fmax_mhz came out as 'nan'}

# settling
test settled-exponential {an exponential settles at tau ln(1/share)} -body {
    set times {}; set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        lappend times [expr {$i * 0.01}]
        lappend values [expr {2.0 - exp(-$i * 0.01)}]
    }
    format %.2f [measure::settled $times $values 1e-3]
} -result 6.21

test settled-falling {a falling approach settles the same way} -body {
    set times {}; set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        lappend times [expr {$i * 0.01}]
        lappend values [expr {1.0 + exp(-$i * 0.01)}]
    }
    format %.2f [measure::settled $times $values 1e-3]
} -result 6.90

test settled-late-glitch {a late excursion counts} -body {
    measure::settled {0 1 2 3 4 5 6 7 8 9 10} {1 1 1 1 5 1 1 1 1 1 1} 0.01
} -result 4

test settled-too-short {a record still moving at its end fails} -body {
    measure::settled {0 1 2 3 4 5 6 7 8 9 10} {0 1 2 3 4 5 6 7 8 9 10} 0.01
} -returnCodes error -match glob -result {*ends before*}

test settled-mismatched {mismatched lists fail} -body {
    measure::settled {0 1 2} {1 1} 0.01
} -returnCodes error -match glob -result {*matching*}

cleanupTests
