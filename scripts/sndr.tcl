package require Tcl 8.6

# The model bench's tone records: 400 MS/s, 16384 counts, a 5 MHz band, the SNDR tone at
# bin 41. The SQNR gain of a noise-free first-order quantiser follows the tones of its
# quantisation error, which move with the tone's bin by about 1 dB from record to
# record; it is taken over nine coherent tones from 0.81 to 1.20 MHz, each pair on
# the same record, as the mean noise of the master alone over the mean noise of
# both rings (design notes, SQNR gain).
namespace eval sndr {
    variable rate 400e6
    variable length 16384
    variable bandwidth 5e6
    variable tone_bin 41
    variable gain_bins {33 35 37 39 41 43 45 47 49}
}

# the last bin inside the band
proc sndr::band {} {
    variable rate
    variable length
    variable bandwidth
    expr {int(floor($bandwidth * $length / $rate))}
}

# one count per line; a record must be a power of two long
proc sndr::read_record {path} {
    if {![file readable $path]} {
        error "sndr: no record $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set record {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {![string is double -strict $line] || [regexp -nocase {nan|inf} $line]} {
            error "sndr: line $row of $path holds '$line'"
        }
        lappend record $line
    }
    return $record
}

# Iterative radix-2 FFT of a real record, as lists of real and imaginary parts.
proc sndr::fft {record} {
    set n [llength $record]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        error "sndr: the record holds $n samples, not a power of two"
    }
    set bits 0
    while {(1 << $bits) < $n} {
        incr bits
    }
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}]
        }
        lset re $reversed [expr {double([lindex $record $i])}]
    }
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $n} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }
    list $re $im
}

# Power of every bin from 0 to last.
proc sndr::powers {record last} {
    lassign [sndr::fft $record] re im
    set powers {}
    for {set k 0} {$k <= $last} {incr k} {
        lappend powers [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    return $powers
}

# SNDR in dB of a coherent tone at bin signal: the signal bin alone against every
# other bin of the band, DC left out. The tone must be the largest bin of the band,
# or it is not where the record was told it is.
proc sndr::sndr {record signal band} {
    set n [llength $record]
    if {$band < 2 || 2 * $band >= $n} {
        error "sndr: band of $band bins does not fit a record of $n samples"
    }
    if {$signal < 1 || $signal > $band} {
        error "sndr: signal bin $signal lies outside bins 1 to $band"
    }
    set powers [sndr::powers $record $band]
    set tone [lindex $powers $signal]
    set noise 0.0
    set peak $signal
    for {set k 1} {$k <= $band} {incr k} {
        if {$k == $signal} {
            continue
        }
        set power [lindex $powers $k]
        if {$power >= [lindex $powers $peak]} {
            set peak $k
        }
        set noise [expr {$noise + $power}]
    }
    if {$peak != $signal} {
        error "sndr: the largest bin of the band is $peak, not the signal bin $signal"
    }
    if {$noise <= 0} {
        error "sndr: the band holds no noise, so the record cannot be a converter's"
    }
    expr {10.0 * log10($tone / $noise)}
}

# Gain in dB of one quantiser over another from pairs of SQNR figures in dB, each
# pair taken on the same record: the ratio of the two mean noise-to-signal powers,
# so that a record with loud quantisation tones weighs by its noise, not by its dB.
proc sndr::mean_gain {finer coarser} {
    if {[llength $finer] == 0 || [llength $finer] != [llength $coarser]} {
        error "sndr: [llength $finer] and [llength $coarser] SQNR figures do not pair up"
    }
    set fine 0.0
    set coarse 0.0
    foreach a $finer b $coarser {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "sndr: SQNR figures '$a' and '$b' are not both numbers"
        }
        set fine [expr {$fine + pow(10.0, -$a / 10.0)}]
        set coarse [expr {$coarse + pow(10.0, -$b / 10.0)}]
    }
    expr {10.0 * log10($coarse / $fine)}
}

# sndr.tcl RECORD SIGNAL_BIN SAMPLE_RATE BANDWIDTH prints sndr_db
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 4} {
            error "usage: sndr.tcl RECORD SIGNAL_BIN SAMPLE_RATE BANDWIDTH"
        }
        lassign $argv path signal rate bandwidth
        set record [sndr::read_record $path]
        set band [expr {int(floor($bandwidth * [llength $record] / $rate))}]
        puts [format "sndr_db = %.6g" [sndr::sndr $record $signal $band]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
