package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory bench_runs]
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A run of two ideal seven-stage rings. Each level is {vin seconds frequency current}.
# Stage k of the master crosses at k T/14 with alternating direction; slave stage k
# crosses half a stage later, plus offsets(k) of a stage delay. The level shifter
# outputs listed in glitching (0 to 6 master, 7 to 13 slave) switch three times per edge.
# The 400 MHz clock reaches the flip-flops latency later.
proc synthetic_run {file levels {offsets {}} {step 20e-12} {glitching {}} {latency 180e-12}} {
    global pi
    set vdd 1.8
    set channel [open $file w]
    set names {time level dm0 dm1 dm2 dm3 dm4 dm5 dm6 ds0 ds1 ds2 ds3 ds4 ds5 ds6 im vrm vrs count idda idds iddd iddc en clock flop_clock}
    for {set phase 0} {$phase < 14} {incr phase} {
        lappend names d$phase
    }
    foreach prefix {lm ls} {
        for {set stage 0} {$stage < 7} {incr stage} {
            lappend names $prefix$stage
        }
    }
    puts $channel " [join $names { }]"
    set time 0.0
    set cycles 0.0
    foreach level $levels {
        lassign $level vin length frequency current
        set stop [expr {$time + $length}]
        while {$time < $stop} {
            set row [list $time $vin]
            set master {}
            set slave {}
            for {set stage 0} {$stage < 7} {incr stage} {
                set sign [expr {$stage % 2 ? -1.0 : 1.0}]
                lappend master [expr {$sign * 0.8 * sin(2 * $pi * ($cycles - $stage / 14.0))}]
                set offset [expr {[llength $offsets] ? [lindex $offsets $stage] : 0.0}]
                lappend slave [expr {$sign * 0.8 * sin(2 * $pi * ($cycles - ($stage + 0.5 + $offset) / 14.0))}]
            }
            lappend row {*}$master {*}$slave $current 0.8 0.8
            # mean count 28 f Ts for a 2.5 ns clock, as a square wave between two codes
            set mean [expr {28.0 * $frequency * 2.5e-9}]
            set low [expr {floor($mean)}]
            set share [expr {$mean - $low}]
            set clock_phase [expr {fmod($time, 2.5e-9 * 4) / (2.5e-9 * 4)}]
            lappend row [expr {$clock_phase < $share ? $low + 1 : $low}] 150e-6 20e-6 300e-6 30e-6 $vdd
            lappend row [expr {0.5 * $vdd * (1 + sin(2 * $pi * $time / 2.5e-9))}] \
                [expr {0.5 * $vdd * (1 + sin(2 * $pi * ($time - $latency) / 2.5e-9))}]
            # level shifter outputs: full swing, with edges of about 100 ps
            set shifted {}
            set index 0
            foreach value [concat $master $slave] {
                if {$index in $glitching} {
                    set value [expr {$value * ($value * $value - 0.04) / 0.04}]
                }
                lappend shifted [expr {0.5 * $vdd * (1 + tanh($value / 0.05))}]
                incr index
            }
            lappend row {*}$shifted {*}$shifted
            puts $channel " [join $row { }]"
            set time [expr {$time + $step}]
            set cycles [expr {$cycles + $frequency * $step}]
        }
    }
    close $channel
}

proc run_script {script arguments {vdd 1.8}} {
    global root scratch
    set ::env(SIGNOFF_DIR) $scratch
    set ::env(SIGNOFF_VDD) $vdd
    set status [catch {exec tclsh [file join $root benches $script] {*}$arguments 2>@1} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return missing
    }
    return $value
}

# tuning

set tuning_levels {}
foreach vin {0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10} {
    # f bows 1 MHz above its line in the middle; the current is straight
    set x [expr {($vin - 0.9) / 0.2}]
    lappend tuning_levels [list $vin 120e-9 [expr {(80 + 125 * ($vin - 0.9) + 1.0 * (1 - $x * $x)) * 1e6}] [expr {(2 + 195 * ($vin - 0.7)) * 1e-6}]]
}
synthetic_run [file join $scratch tuning.dat] $tuning_levels {} 50e-12

test tuning-known {a bowed tuning curve gives its span, peak and linearity} -body {
    lassign [run_script tuning.tcl {tuning.dat 0 20e-9 9}] status output
    # the best line through an even bow is its mean, 7/12 MHz, so the ends sit 7/12 MHz below it
    list $status [near [figure $output span_mhz] 50.0 0.01] [near [figure $output fmax_mhz] 105.0 0.01] \
        [near [figure $output linearity_pct] [expr {100.0 * 7.0 / 12.0 / 50.0}] 0.01] \
        [near [figure $output vtoi_curvature_pct] 0.0 0.01] \
        [expr {[figure $output ring_curvature_pct] > 0}] \
        [near [figure $output min_pulse_ns] [expr {1e9 / 105e6 / 2}] 0.02]
} -result {0 1 1 1 1 1 1}

test tuning-levels {a run with one level missing fails without figures} -body {
    lassign [run_script tuning.tcl {tuning.dat 0 20e-9 10}] status output
    list $status [string match "*10 input levels expected, 9 found*" $output] [figure $output span_mhz]
} -result {1 1 missing}

test tuning-no-data {a missing data file fails with a message} -body {
    lassign [run_script tuning.tcl {absent.dat 0 20e-9 9}] status output
    list $status [string match "*no data file*absent.dat*" $output]
} -result {1 1}

test tuning-usage {wrong arguments fail} -body {
    lassign [run_script tuning.tcl {tuning.dat 0}] status output
    list $status [string match "usage:*" $output]
} -result {1 1}

# edges

set edge_levels {{0.70 150e-9 40e6 20e-6} {0.90 100e-9 80e6 50e-6} {1.10 80e-9 120e6 80e-6}}
synthetic_run [file join $scratch edges_late.dat] $edge_levels {0 0 0 0.03 0 0 0}
synthetic_run [file join $scratch edges_early.dat] $edge_levels {0 0 0 0 0 -0.04 0.01}

test edges-late {slave stage 3 late by 3 % of the spacing} -body {
    lassign [run_script edges.tcl {edges_late.dat 0 20e-9 3}] status output
    list $status [near [figure $output error_pct] 3.0 0.05] [near [figure $output error_0v90_pct] 3.0 0.05] \
        [near [figure $output sampled_error_pct] 3.0 0.3]
} -result {0 1 1 1}

test edges-early {an early stage outweighs a smaller late one, and prints as a magnitude} -body {
    lassign [run_script edges.tcl {edges_early.dat 0 20e-9 3}] status output
    list $status [near [figure $output error_pct] 4.0 0.05] [near [figure $output error_1v10_pct] -4.0 0.05]
} -result {0 1 1}

test edges-short {a level too short for four periods fails} -body {
    synthetic_run [file join $scratch edges_short.dat] {{0.70 110e-9 40e6 20e-6}}
    lassign [run_script edges.tcl {edges_short.dat 0 20e-9 1}] status output
    list $status [string match "*periods after settling*" $output] [figure $output error_pct]
} -result {1 1 missing}

test edges-glitch {a level shifter that switches three times per ring edge fails the run} -body {
    synthetic_run [file join $scratch edges_glitch.dat] $edge_levels {} 20e-12 {10}
    lassign [run_script edges.tcl {edges_glitch.dat 0 20e-9 3}] status output
    list $status [string match "*level shifter of slave stage 3 switches*" $output] [figure $output error_pct]
} -result {1 1 missing}

# mismatch

test mismatch-signed {the rising crossing of slave stage 3 keeps its sign} -body {
    synthetic_run [file join $scratch mismatch.dat] {{0.95 120e-9 125e6 60e-6}} {0 0 0 -0.025 0 0 0}
    lassign [run_script mismatch.tcl {mismatch.dat 0 20e-9}] status output
    list $status [near [figure $output error_pct] -2.5 0.05] [near [figure $output freq_mhz] 125.0 0.01]
} -result {0 1 1}

test mismatch-garbled {a garbled data file fails} -body {
    file copy -force [file join $root tests cases table_garbled.dat] [file join $scratch garbled.dat]
    lassign [run_script mismatch.tcl {garbled.dat 0 20e-9}] status output
    list $status [string match "*holds '0.2x'*" $output]
} -result {1 1}

# overrange

test overrange-worst {the faster level sets fmax, in either order} -body {
    synthetic_run [file join $scratch over_a.dat] {{1.30 80e-9 150e6 90e-6} {1.80 80e-9 190e6 95e-6}}
    synthetic_run [file join $scratch over_b.dat] {{1.30 80e-9 190e6 95e-6} {1.80 80e-9 150e6 90e-6}}
    lassign [run_script overrange.tcl {over_a.dat 0 20e-9 2}] status_a output_a
    lassign [run_script overrange.tcl {over_b.dat 0 20e-9 2}] status_b output_b
    list $status_a [near [figure $output_a fmax_mhz] 190.0 0.05] $status_b [near [figure $output_b fmax_mhz] 190.0 0.05]
} -result {0 1 0 1}

# converter

test converter-known {mean counts match 28 f Ts and power adds the four supplies} -body {
    synthetic_run [file join $scratch converter.dat] {{0.70 300e-9 30e6 20e-6} {0.90 300e-9 80e6 50e-6} {1.10 300e-9 130e6 80e-6}} {} 25e-12
    lassign [run_script converter.tcl {converter.dat 0 40e-9 3 2.5e-9 100}] status output
    list $status [expr {[figure $output code_error_pct] < 0.2}] [near [figure $output count_1v10] 9.1 0.02] \
        [near [figure $output power_mw] [expr {1.8 * 500e-3}] 1e-6] [near [figure $output power_mean_mw] 0.9 1e-6]
} -result {0 1 1 1 1}

test converter-split {each part's power comes from its own supply} -body {
    lassign [run_script converter.tcl {converter.dat 0 40e-9 3 2.5e-9 100}] status output
    list $status [near [figure $output power_analog_1v10_mw] 0.27 1e-6] [near [figure $output power_shifters_1v10_mw] 0.036 1e-6] \
        [near [figure $output power_flops_0v70_mw] 0.54 1e-6] [near [figure $output power_clock_0v90_mw] 0.054 1e-6]
} -result {0 1 1 1 1}

test converter-latency {the flip-flops' clock lags the clk pin by the known latency} -body {
    lassign [run_script converter.tcl {converter.dat 0 40e-9 3 2.5e-9 100}] status output
    list $status [near [figure $output clock_latency_ps] 180.0 0.5]
} -result {0 1}

test converter-inverted-clock {an inverted flip-flop clock fails without figures} -body {
    synthetic_run [file join $scratch converter_inverted.dat] {{0.70 300e-9 30e6 20e-6} {0.90 300e-9 80e6 50e-6} {1.10 300e-9 130e6 80e-6}} {} 25e-12 {} [expr {180e-12 + 1.25e-9}]
    lassign [run_script converter.tcl {converter_inverted.dat 0 40e-9 3 2.5e-9 100}] status output
    list $status [string match "*no follower crossing*" $output] [figure $output clock_latency_ps] [figure $output code_error_pct]
} -result {1 1 missing missing}

test converter-short {a level shorter than 100 clocks fails} -body {
    lassign [run_script converter.tcl {converter.dat 0 40e-9 3 2.5e-9 120}] status output
    list $status [string match "*fewer than 120 clocks*" $output] [figure $output code_error_pct]
} -result {1 1 missing}

# the synthetic count's square wave starts afresh in each file, so counts may differ
# by a few parts in 1e5
test converter-files {three one-level runs give the figures of one three-level run} -body {
    synthetic_run [file join $scratch converter_a.dat] {{0.70 300e-9 30e6 20e-6}} {} 25e-12
    synthetic_run [file join $scratch converter_b.dat] {{0.90 300e-9 80e6 50e-6}} {} 25e-12
    synthetic_run [file join $scratch converter_c.dat] {{1.10 300e-9 130e6 80e-6}} {} 25e-12
    lassign [run_script converter.tcl {converter.dat 0 40e-9 3 2.5e-9 100}] status_one one
    lassign [run_script converter.tcl {converter_c.dat,converter_a.dat,converter_b.dat 0 40e-9 3 2.5e-9 100}] status_three three
    set same 1
    foreach name {count_0v70 count_0v90 count_1v10 code_error_pct power_mw power_mean_mw power_flops_0v70_mw} {
        if {![near [figure $three $name] [figure $one $name] 1e-3]} {
            set same 0
        }
    }
    list $status_one $status_three $same [near [figure $three clock_latency_ps] 180.0 0.5]
} -result {0 0 1 1}

test converter-files-missing {a level run without its data file fails} -body {
    lassign [run_script converter.tcl {converter_a.dat,converter_none.dat,converter_b.dat 0 40e-9 3 2.5e-9 100}] status output
    list $status [figure $output code_error_pct]
} -result {1 missing}

test converter-files-count {two one-level runs for three levels fail} -body {
    lassign [run_script converter.tcl {converter_a.dat,converter_b.dat 0 40e-9 3 2.5e-9 100}] status output
    list $status [string match "*3 input levels expected, 2 found*" $output]
} -result {1 1}

# startup

# Rings that start at the enable edge, the slave 30 % of a stage delay late and
# closing in with a 20 ns time constant, so it enters the 5 % row 35.8 ns after enable.
proc startup_run {file frequency {lag 0.3} {late_from {}}} {
    global pi
    set channel [open $file w]
    set names {time en vrm vrs}
    foreach prefix {dm ds} {
        for {set stage 0} {$stage < 7} {incr stage} {
            lappend names $prefix$stage
        }
    }
    puts $channel " [join $names { }]"
    for {set time 0.0} {$time <= 1100e-9} {set time [expr {$time + 50e-12}]} {
        set running [expr {$time >= 100e-9}]
        set row [list $time [expr {$running ? 1.8 : 0.0}] 0.8 0.8]
        set cycles [expr {$running ? $frequency * ($time - 100e-9) : 0.0}]
        set offset [expr {$running ? $lag * exp(-($time - 100e-9) / 20e-9) : 0.0}]
        if {$late_from ne {} && $time > $late_from} {
            set offset 0.2
        }
        set master {}
        set slave {}
        for {set stage 0} {$stage < 7} {incr stage} {
            set sign [expr {$stage % 2 ? -1.0 : 1.0}]
            if {$running} {
                lappend master [expr {$sign * 0.8 * sin(2 * $pi * ($cycles - $stage / 14.0))}]
                lappend slave [expr {$sign * 0.8 * sin(2 * $pi * ($cycles - ($stage + 0.5 + $offset) / 14.0))}]
            } else {
                lappend master [expr {$stage == 0 ? -0.8 : $sign * 0.8}]
                lappend slave [expr {$stage == 0 ? -0.8 : $sign * 0.8}]
            }
        }
        puts $channel " [join [concat $row $master $slave] { }]"
    }
    close $channel
}

test startup-known {a slave that closes in settles when it enters the row} -body {
    startup_run [file join $scratch startup.dat] 40e6
    lassign [run_script startup.tcl {startup.dat}] status output
    set settle [figure $output settle_ns]
    list $status [figure $output oscillating] [expr {$settle > 30 && $settle < 40}] [near [figure $output freq_mhz] 40.0 0.01]
} -result {0 1 1 1}

test startup-lost {a slave that leaves the row late is not oscillating, and gives no settling time} -body {
    startup_run [file join $scratch startup_lost.dat] 40e6 0.3 900e-9
    lassign [run_script startup.tcl {startup_lost.dat}] status output
    list $status [figure $output oscillating] [figure $output settle_ns]
} -result {0 0 missing}

test startup-missing {a run without an enable edge fails} -body {
    lassign [run_script startup.tcl {converter.dat}] status output
    list $status [string match "*en never rises*" $output]
} -result {1 1}

removeDirectory bench_runs
cleanupTests
