package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# decks

test deck-includes {cells give way to the header and netlist, own files get absolute paths} -body {
    fit::deck "* title\n.include ../build/netlist/vtoi.spice\n.include ../build/netlist/core.spice\n.include ring_loads.spice\nx1 a b \$ROOT/x" \
        /p/benches /run/header.spice /run/cells.spice /p
} -result "* title\n.include /run/header.spice\n.include /run/cells.spice\n.include /p/benches/ring_loads.spice\nx1 a b /p/x"

test deck-no-cells {a deck without cells from build/ fails} -body {
    fit::deck "* title\n.include ring_loads.spice" /p/benches /h /n /p
} -returnCodes error -match glob -result {fit: the deck includes no cell from build/*}

test level-deck {one level from the start, one capped stretch, the data file renamed} -body {
    fit::level_deck [join {
        "vin vin_source 0 pwl(0 0.7 401n 0.7 402n 0.9)" "rin vin_source vin 1k" ".control"
        "set nostepsizelimit" "stop when time = 145n" "stop when time = 401n" "tran 100p 973n"
        "unset nostepsizelimit" "resume" "set nostepsizelimit" "resume" "let a = 1"
        "wrdata converter.dat level count" ".endc"} \n] 0.9 145n 401n converter_0v90.dat
} -result [join {
    "vin vin_source 0 dc 0.9" "rin vin_source vin 1k" ".control"
    "set nostepsizelimit" "stop when time = 145n" "tran 100p 401n" "unset nostepsizelimit" "resume"
    "let a = 1" "wrdata converter_0v90.dat level count" ".endc"} \n]

test level-deck-no-vin {a converter deck without its vin source fails} -body {
    fit::level_deck "tran 100p 973n\nwrdata converter.dat level" 0.9 145n 401n c.dat
} -returnCodes error -result {fit: the converter deck holds 0 vin lines, not one}

test level-deck-two-trans {a second tran line fails} -body {
    fit::level_deck "vin vin_source 0 dc 1\ntran 100p 9n\ntran 100p 9n\nwrdata c.dat x" 0.9 1n 9n d.dat
} -returnCodes error -result {fit: the converter deck holds 2 tran lines, not one}

test noise-deck {each noise analysis writes its density under its level} -body {
    set text [fit::noise_deck "alter vin dc = 0.7\nnoise v(sum) vin dec 20 10k 5meg\nalter vin dc = 1.1\nnoise v(sum) vin dec 20 10k 5meg"]
    regexp -all -inline {setplot noise\d|wrdata \S+} $text
} -result {{setplot noise1} {wrdata noise_0v70.dat} {setplot noise2} {setplot noise3} {wrdata noise_1v10.dat} {setplot noise4}}

test noise-deck-empty {a noise deck without a noise analysis fails} -body {
    fit::noise_deck "tran 1n 10n"
} -returnCodes error -result {fit: the noise deck holds no noise analysis}

test figures {printed figures and measures read by name} -body {
    set figures [fit::figures "count_0v70 = 2.5\nring_m_0v90          =  7.25e-01 from=  1.2e-07 to=  1.5e-07\nnote: x = abc"]
    list [fit::figure $figures count_0v70] [fit::figure $figures ring_m_0v90] [dict exists $figures x]
} -result {2.5 7.25e-01 0}

test figures-missing {a figure the run did not print fails} -body {
    fit::figure [fit::figures "a = 1"] count_0v90
} -returnCodes error -result {fit: the run printed no count_0v90}

test value-at {a waveform is interpolated between samples} -body {
    fit::value_at {0.0 1.0 2.0} {0.0 1.0 3.0} 1.5
} -result 2.0

# tuning curve: three levels, a sine of known frequency on each

proc stepped {levels frequencies hold step} {
    set times {}
    set level {}
    set dm0 {}
    set phase 0.0
    set time 0.0
    foreach vin $levels frequency $frequencies {
        for {set i 0} {$i < int($hold / $step)} {incr i} {
            lappend times $time
            lappend level $vin
            lappend dm0 [expr {sin(2 * acos(-1) * $phase)}]
            set phase [expr {$phase + $frequency * $step}]
            set time [expr {$time + $step}]
        }
    }
    dict create time $times level $level dm0 $dm0
}

test curve {each level's frequency is found} -body {
    set table [stepped {0.7 0.9 1.1} {25e6 60e6 100e6} 200e-9 0.1e-9]
    lmap point [fit::curve $table 20e-9 30e-9 3] {
        lassign $point vin frequency
        list $vin [format %.4g [expr {$frequency / 1e6}]]
    }
} -result {{0.7 25} {0.9 60} {1.1 100}}

test curve-levels {a sweep with fewer levels than expected fails} -body {
    fit::curve [stepped {0.7 0.9} {25e6 60e6} 200e-9 0.1e-9] 20e-9 30e-9 9
} -returnCodes error -result {fit: 9 input levels expected, 2 found}

test window-absent {a level that the sweep lacks fails} -body {
    fit::window [stepped {0.7 1.1} {25e6 100e6} 200e-9 0.1e-9] 20e-9 30e-9 0.9
} -returnCodes error -result {fit: no settled level at vin 0.9 V}

# edges: master rising at k T; edge m of bit m mod 14 at m T / 28 plus a level
# shifter delay plus its own error, directions rising, rising, falling, falling

set period 10e-9
proc direction {m} {
    expr {($m / 2) % 2 == 0 ? 1 : -1}
}
proc error_of {m} {
    expr {$m == 5 ? 30e-12 : ($m == 20 ? -20e-12 : 0.0)}
}
proc synthetic {period {swap 0}} {
    set master {}
    for {set k 0} {$k < 12} {incr k} {
        lappend master [list [expr {$k * $period}] 1] [list [expr {($k + 0.5) * $period}] -1]
    }
    set phases [lrepeat 14 {}]
    for {set k 0} {$k < 11} {incr k} {
        for {set m 0} {$m < 28} {incr m} {
            set time [expr {$k * $period + $m * $period / 28.0 + 150e-12 + [error_of $m]}]
            set bit [expr {$m % 14}]
            lset phases $bit [lsort -real -index 0 [concat [lindex $phases $bit] [list [list $time [direction $m]]]]]
        }
    }
    if {$swap} {
        set first [lindex $phases 3]
        lset phases 3 [lindex $phases 4]
        lset phases 4 $first
    }
    list $master $phases
}

test edges-known {the 28 delays come back with their mean removed and their directions} -body {
    lassign [synthetic $period] master phases
    set edges [fit::edges $master $phases 0.0 [expr {11.5 * $period}]]
    set mean [expr {10e-12 / 28.0}]
    set bad {}
    foreach edge $edges {
        lassign $edge m delay dir
        if {![near $delay [expr {[error_of $m] - $mean}] 1e-15] || $dir ne [expr {[direction $m] > 0 ? "r" : "f"}]} {
            lappend bad $edge
        }
    }
    list [llength $edges] [lindex $edges 5 0] $bad
} -result {28 5 {}}

test edges-swapped {two outputs swapped break the toggle order} -body {
    lassign [synthetic $period 1] master phases
    fit::edges $master $phases 0.0 [expr {11.5 * $period}]
} -returnCodes error -match glob -result {fit: output 3 (r) lies at edge position 4, out of the toggle order}

test edges-missing {an output without crossings fails} -body {
    lassign [synthetic $period] master phases
    lset phases 7 {}
    fit::edges $master $phases 0.0 [expr {11.5 * $period}]
} -returnCodes error -result {fit: no rising crossing inside the window}

test edges-count {thirteen outputs fail} -body {
    lassign [synthetic $period] master phases
    fit::edges $master [lrange $phases 0 12] 0.0 [expr {11.5 * $period}]
} -returnCodes error -result {fit: 14 level shifter outputs expected, 13 given}

# capture

proc sweep {boundary} {
    set runs {}
    for {set k 40} {$k >= 0} {incr k -1} {
        set offset [expr {(-100 + 5 * $k) * 1e-12}]
        lappend runs [list $offset [expr {$offset < $boundary}]]
    }
    return $runs
}

test capture-known {a rising edge that needs more setup acts as a later edge} -body {
    lassign [fit::capture [sweep -58e-12] [sweep -28e-12]] rise fall
    list [format %.1f [expr {$rise * 1e12}]] [format %.1f [expr {$fall * 1e12}]]
} -result {15.0 -15.0}

test capture-order {the other order gives the other signs} -body {
    lassign [fit::capture [sweep -28e-12] [sweep -58e-12]] rise fall
    list [format %.1f [expr {$rise * 1e12}]] [format %.1f [expr {$fall * 1e12}]]
} -result {-15.0 15.0}

test capture-unsorted {a late capture after an earlier miss fails} -body {
    fit::capture_time {{-20e-12 1} {-30e-12 0} {-40e-12 1}}
} -returnCodes error -result {fit: a flip-flop captured a data edge later than one that it missed}

test capture-never {a sweep that never crosses the capture time fails} -body {
    fit::capture_time [sweep -200e-12]
} -returnCodes error -result {fit: the data edges never cross the capture time}

test capture-garbled {a garbled run fails} -body {
    fit::capture_time {{-20e-12 1} {x 0}}
} -returnCodes error -result {fit: flip-flop run 'x 0' is not {offset 0|1}}

# capture run: clock rising at 3.15 ns, data of flop 0 rising 60 ps before it
# and captured, of flop 1 rising 20 ps after it and missed

proc ramp {time start stop high} {
    expr {$time <= $start ? 0.0 : ($time >= $stop ? $high : $high * ($time - $start) / ($stop - $start))}
}

proc capture_table {} {
    set table [dict create time {} clock {} d0 {} q0 {} d1 {} q1 {}]
    for {set i 0} {$i <= 600} {incr i} {
        set time [expr {$i * 10e-12}]
        dict lappend table time $time
        dict lappend table clock [ramp $time 3.10e-9 3.20e-9 1.8]
        dict lappend table d0 [ramp $time 3.05e-9 3.13e-9 1.8]
        dict lappend table q0 [ramp $time 3.40e-9 3.50e-9 1.8]
        dict lappend table d1 [ramp $time 3.13e-9 3.21e-9 1.8]
        dict lappend table q1 0.0
    }
    return $table
}

test capture-runs {offsets and captures are read from the waveforms} -body {
    lmap run [fit::capture_runs [capture_table] 2 1 3.15e-9 1.8] {
        list [format %.1f [expr {[lindex $run 0] * 1e12}]] [lindex $run 1]
    }
} -result {{-60.0 1} {20.0 0}}

test capture-runs-missing {a flip-flop without its data edge fails} -body {
    set table [capture_table]
    dict set table d1 [lrepeat 601 0.0]
    fit::capture_runs $table 2 1 3.15e-9 1.8
} -returnCodes error -result {fit: flip-flop 1 has no data edge near 3.15e-9 s}

test capture-runs-clock {a run without its clock edge fails} -body {
    fit::capture_runs [capture_table] 2 1 5.65e-9 1.8
} -returnCodes error -result {fit: no clock edge near 5.65e-9 s in the capture run}

# noise

test noise-known {white plus flicker comes back from its density} -body {
    set frequencies {}
    set densities {}
    foreach frequency {1e4 3e4 1e5 3e5 1e6 3e6} {
        lappend frequencies $frequency
        lappend densities [expr {sqrt(1e-16 + 2e-12 / $frequency)}]
    }
    lassign [fit::noise $frequencies $densities] white flicker
    list [format %.4g $white] [format %.4g $flicker]
} -result {1e-16 2e-12}

test noise-white {white noise alone gives no flicker} -body {
    lassign [fit::noise {1e4 1e5 1e6} {1e-8 1e-8 1e-8}] white flicker
    list [format %.4g $white] [expr {abs($flicker) < 1e-24}]
} -result {1e-16 1}

test noise-short {two points are too few} -body {
    fit::noise {1e4 1e5} {1e-8 1e-8}
} -returnCodes error -match glob -result {fit: a noise fit needs three or more points*}

test noise-garbled {a negative density fails} -body {
    fit::noise {1e4 1e5 1e6} {1e-8 -1e-8 1e-8}
} -returnCodes error -match glob -result {fit: noise point '1e5 -1e-8' is not*}

test noise-table-missing {a missing density file fails} -body {
    fit::noise_table [file join $cases no_such_noise.dat]
} -returnCodes error -match glob -result {measure: no data file *}

# jitter: S_f = df^2 S_phi = 2 df^2 L(df)

test jitter-known {the frequency noise follows the phase-noise formula} -body {
    set offset 1e6
    set phase_noise [expr {8.0 / 3.0 * 1.380649e-23 * 298.15 / 50e-6 * 0.75 / 0.525 * (60e6 / $offset) ** 2}]
    set expected [expr {2.0 * $offset ** 2 * $phase_noise}]
    near [fit::jitter 50e-6 60e6 0.75 0.525 25] $expected [expr {1e-9 * $expected}]
} -result 1

test jitter-power {twice the power halves the frequency noise} -body {
    format %.6f [expr {[fit::jitter 50e-6 60e6 0.75 0.525 25] / [fit::jitter 100e-6 60e6 0.75 0.525 25]}]
} -result 2.000000

test jitter-garbled {a ring without power fails} -body {
    fit::jitter 0 60e6 0.75 0.525 25
} -returnCodes error -result {fit: ring power '0' must be a positive number}

# parameter file

test parameters {the parameter file is written in its format} -body {
    set edges {}
    for {set m 0} {$m < 28} {incr m} {
        lappend edges [list $m [expr {$m == 1 ? 1.5e-12 : 0.0}] [expr {$m % 2 ? "f" : "r"}]]
    }
    set text [fit::parameters 400e6 {{0.9 6e7} {0.7 2e7} {1.1 1e8}} $edges {1e-11 -1e-11} {1e-16 2e-12} 3e3 {0 0 0 0}]
    lrange [split $text \n] 0 7
} -result {{fs 4e+08} {curve 3} {0.7000 2.000000e+07} {0.9000 6.000000e+07} {1.1000 1.000000e+08} {edges 28} {0 0.0000e+00 r} {1 1.5000e-12 f}}

test parameters-tail {capture, noise, jitter and the late widths close the file} -body {
    set edges [lrepeat 28 {0 0.0 r}]
    lrange [split [fit::parameters 400e6 {{0.7 2e7}} $edges {1e-11 -1e-11} {1e-16 2e-12} 3e3 {1e-13 0 2e-12 3e-15}] \n] end-7 end
} -result {{capture 1.0000e-11 -1.0000e-11} {noise 1.0000e-16 2.0000e-12} {# white frequency noise from the ring phase-noise formula, an estimate} {jitter 3.0000e+03} {# widths of edge times whose toggle the logic reads wrong: rise captured, rise missed,} {# fall captured, fall missed} {late 1.0000e-13 0.0000e+00 2.0000e-12 3.0000e-15} {}}

test parameters-edges {27 edges fail} -body {
    fit::parameters 400e6 {{0.7 2e7}} [lrepeat 27 {0 0.0 r}] {0 0} {1e-16 0} 1 {0 0 0 0}
} -returnCodes error -result {fit: 28 edges expected, 27 given}

test parameters-late {three late widths fail} -body {
    fit::parameters 400e6 {{0.7 2e7}} [lrepeat 28 {0 0.0 r}] {0 0} {1e-16 0} 1 {0 0 0}
} -returnCodes error -result {fit: late takes four widths}

# late toggles

test late-widths {the late run's widths in ps become seconds, rise before fall} -body {
    lmap width [fit::late [fit::figures "late_rise_captured_ps = 9.1e-02\nlate_rise_missed_ps = 0.0\nlate_fall_captured_ps = 1.43\nlate_fall_missed_ps = 2.5e-03"]] {format %.3g $width}
} -result {9.1e-14 0 1.43e-12 2.5e-15}

test late-missing {a late run without a width fails} -body {
    fit::late [fit::figures "late_rise_captured_ps = 9.1e-02\nlate_rise_missed_ps = 0.0\nlate_fall_captured_ps = 1.43"]
} -returnCodes error -result {fit: the run printed no late_fall_missed_ps}

# a clock record: the pin rising through half of 1.8 V at 3.15 ns, the flip-flops'
# clock a ramp from 3.3 to 3.7 ns with one point 0.3 mV off the straight line, and a
# point at 6 ns, past the 2.4 ns that the replay keeps
proc clock_table {} {
    set time {0 3.0e-9 3.1e-9 3.2e-9 3.3e-9 3.4e-9 3.5e-9 3.6e-9 3.7e-9 5.0e-9 6.0e-9}
    set pin {0 0 0.4 1.4 1.8 1.8 1.8 1.8 1.8 1.8 0}
    set clock {0 0 0 0 0 0.45 0.9003 1.35 1.8 1.8 0}
    dict create time $time pin $pin clock $clock
}

test late-clock {the pin edge is found and the clock kept at its corners, within 0.5 mV} -body {
    lassign [fit::late_clock [clock_table] 3.15e-9 1.8] pin points
    list [format %.4g $pin] $points
} -result {3.15e-09 {0 0 3.3e-9 0 3.7e-9 1.8 5.0e-9 1.8}}

test late-clock-short {a record that ends within 2.4 ns of the pin edge fails} -body {
    set table [clock_table]
    foreach name {time pin clock} {
        dict set table $name [lrange [dict get $table $name] 0 end-1]
    }
    fit::late_clock $table 3.15e-9 1.8
} -returnCodes error -match glob -result {fit: the clock record ends before 2.4 ns*}

test late-clock-tolerance {a point 0.3 mV off the line is kept at a 0.2 mV tolerance} -body {
    lassign [fit::late_clock [clock_table] 3.15e-9 1.8 0.2e-3] pin points
    expr {[lsearch $points 0.9003] >= 0}
} -result 1

test late-clock-no-edge {a record without the pin edge fails} -body {
    fit::late_clock [clock_table] 5.65e-9 1.8
} -returnCodes error -result {fit: no clock pin edge near 5.65e-9 s in the clock record}

test late-deadline {a deadline beyond 3 ns fails} -body {
    fit::late_deck h n r {0 0 1e-9 1.8} 3.15e-9 3.5e-9
} -returnCodes error -match glob -result {fit: a toggle deadline of 3.5e-9 s lies outside*}

# agreement

test agreement-worst {the largest difference in % of 14 counts, whichever level holds it} -body {
    set transistors {count_0v70 1.68 count_0v90 4.40 count_1v10 7.09}
    set names {count_0v70 count_0v90 count_1v10}
    list [near [fit::agreement $transistors {count_0v70 1.75 count_0v90 4.40 count_1v10 7.02} $names] 0.5 1e-9] \
        [near [fit::agreement $transistors {count_0v70 1.68 count_0v90 4.33 count_1v10 7.23} $names] 1.0 1e-9]
} -result {1 1}

test agreement-sign {a model that counts low reads as far off as one that counts high} -body {
    list [near [fit::agreement {count_0v90 4.4} {count_0v90 4.54} count_0v90] 1.0 1e-9] \
        [near [fit::agreement {count_0v90 4.4} {count_0v90 4.26} count_0v90] 1.0 1e-9]
} -result {1 1}

test agreement-missing {a level the model did not print fails} -body {
    fit::agreement {count_0v70 1.68 count_0v90 4.40} {count_0v70 1.68} {count_0v70 count_0v90}
} -returnCodes error -result {fit: the run printed no count_0v90}

test agreement-none {no level fails} -body {
    fit::agreement {} {} {}
} -returnCodes error -result {fit: no level to compare}

cleanupTests
