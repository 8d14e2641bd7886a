package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sndr.tcl]
set cases [file join $root tests cases]

proc tone {n bin amplitude {spurs {}}} {
    set pi [expr {acos(-1)}]
    set record {}
    for {set i 0} {$i < $n} {incr i} {
        set value [expr {0.9 + $amplitude * sin(2 * $pi * $bin * $i / $n + 0.3)}]
        foreach {spur size} $spurs {
            set value [expr {$value + $size * cos(2 * $pi * $spur * $i / $n)}]
        }
        lappend record $value
    }
    return $record
}

# seeded Gaussian noise, with its power about its mean
proc gaussian {n sigma seed} {
    expr {srand($seed)}
    set noise {}
    set sum 0.0
    for {set i 0} {$i < $n} {incr i} {
        set value [expr {$sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2 * acos(-1) * rand())}]
        lappend noise $value
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $n}]
    set power 0.0
    foreach value $noise {
        set power [expr {$power + ($value - $mean) ** 2}]
    }
    list $noise [expr {$power / $n}]
}

proc add {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

test fft-bin {a cosine of unit amplitude puts n/2 into its bin} -body {
    lassign [sndr::fft [tone 64 5 0.0 {5 1.0}]] re im
    list [format %.6f [lindex $re 5]] [format %.6f [expr {abs([lindex $im 5])}]] [format %.6f [lindex $re 0]]
} -result {32.000000 0.000000 57.600000}

test sndr-spurs {spurs of known size in the band give a known SNDR} -body {
    # tone 0.1, spurs 0.001 and 0.002 peak: 0.005 / 2.5e-6 = 33.01 dB
    set value [sndr::sndr [tone 4096 41 0.1 {7 0.001 150 0.002}] 41 204]
    expr {abs($value - 10 * log10(0.005 / 2.5e-6)) < 0.2}
} -result 1

test sndr-noise {a tone with added white noise gives the SNDR of that noise} -body {
    lassign [gaussian 16384 0.01 7] noise power
    set value [sndr::sndr [add [tone 16384 41 1.0] $noise] 41 8191]
    expr {abs($value - 10 * log10(0.5 / $power)) < 0.2}
} -result 1

test sndr-band {only the band counts: noise outside it is left out} -body {
    set inside [sndr::sndr [tone 4096 41 0.1 {7 0.001}] 41 204]
    set outside [sndr::sndr [tone 4096 41 0.1 {7 0.001 900 0.05}] 41 204]
    expr {abs($inside - $outside) < 1e-6}
} -result 1

test sndr-amplitude {twice the amplitude shows as 6 dB} -body {
    set once [sndr::sndr [tone 4096 41 0.1 {7 0.001}] 41 204]
    set twice [sndr::sndr [tone 4096 41 0.2 {7 0.001}] 41 204]
    format %.2f [expr {$twice - $once}]
} -result 6.02

test sndr-misplaced {a tone away from the bin it is told fails} -body {
    sndr::sndr [tone 4096 43 0.1 {7 0.001}] 41 204
} -returnCodes error -result {sndr: the largest bin of the band is 43, not the signal bin 41}

test sndr-length {a record that is not a power of two long fails} -body {
    sndr::sndr [lrange [tone 4096 41 0.1 {7 0.001}] 0 4000] 41 204
} -returnCodes error -match glob -result {sndr: the record holds 4001 samples*}

test sndr-flat {a record without a tone fails} -body {
    sndr::sndr [lrepeat 4096 1.0] 41 204
} -returnCodes error -match glob -result {sndr: the largest bin of the band is *, not the signal bin 41}

test read-missing {a missing record fails} -body {
    sndr::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {sndr: no record *}

test read-garbled {a garbled record fails} -body {
    sndr::read_record [file join $cases record_garbled.txt]
} -returnCodes error -match glob -result {sndr: line 3 of * holds '1x'}

test script-garbled {the script exits non-zero on a garbled record} -body {
    catch {exec [info nameofexecutable] [file join $root scripts sndr.tcl] [file join $cases record_garbled.txt] 41 400e6 5e6 2>@1} message
    set message
} -match glob -result {sndr: line 3 of * holds '1x'*}

# gain over several records
test gain-known {6 dB finer on every record is a 6 dB gain} -body {
    format %.3f [sndr::mean_gain {56 50 53} {50 44 47}]
} -result 6.000

test gain-weighs-noise {the noisier record sets the mean: 3 dB on a 40 dB record, 9 dB on a 60 dB one} -body {
    # noise-to-signal powers 1e-4 and 1e-6 (finer) against 2e-4 and 8e-6: 10 log10(2.08e-4 / 1.01e-4)
    format %.3f [sndr::mean_gain {40 60} [list [expr {40 - 10 * log10(2)}] [expr {60 - 10 * log10(8)}]]]
} -result 3.137

test gain-order {the coarser quantiser given first turns the sign} -body {
    # (10^-4.4 + 10^-4.5) / (10^-5 + 10^-5.2) = 7.143e-5 / 1.631e-5, 6.41 dB
    list [format %.2f [sndr::mean_gain {50 52} {44 45}]] [format %.2f [sndr::mean_gain {44 45} {50 52}]]
} -result {6.41 -6.41}

test gain-unpaired {figures that do not pair up fail} -body {
    sndr::mean_gain {50 52} {44}
} -returnCodes error -result {sndr: 2 and 1 SQNR figures do not pair up}

test gain-empty {no figures fail} -body {
    sndr::mean_gain {} {}
} -returnCodes error -result {sndr: 0 and 0 SQNR figures do not pair up}

test gain-garbled {a figure that is not a number fails} -body {
    sndr::mean_gain {50 5x} {44 45}
} -returnCodes error -result {sndr: SQNR figures '5x' and '45' are not both numbers}

test band-model {the model records' 5 MHz band ends at bin 204 of 16384 at 400 MS/s} -body {
    sndr::band
} -result 204

test band-tones {every SQNR gain tone and the SNDR tone lie inside the band, below 1.25 MHz} -body {
    set inside 1
    foreach bin [list $sndr::tone_bin {*}$sndr::gain_bins] {
        set frequency [expr {$bin * $sndr::rate / $sndr::length}]
        if {$bin < 1 || $bin > [sndr::band] || $frequency > 1.25e6} {
            set inside 0
        }
    }
    list $inside [llength $sndr::gain_bins]
} -result {1 9}

cleanupTests
