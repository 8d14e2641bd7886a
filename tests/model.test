package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory model_runs]
set bench [file join $scratch model_dc_tb.vvp]
set typical [file join $root tests cases model_typical.params]
exec iverilog -g2012 -o $bench [file join $root model haviq_model.sv] [file join $root tests model_dc_tb.sv]

# tt curve of the parameter file
set curve {
    0.70 21.82e6 0.75 31.28e6 0.80 41.02e6 0.85 50.67e6 0.90 60.13e6
    0.95 69.51e6 1.00 79.02e6 1.05 88.76e6 1.10 98.48e6
}

proc simulate {params args} {
    global bench
    set output [exec vvp -n $bench +params=$params {*}$args 2>@1]
    if {![regexp {model_dc_tb: mean_count (\S+) mean_dout (\S+) words (\d+)} $output -> count dout words]
            || $words == 0} {
        error "no summary in: $output"
    }
    list $count $dout $output
}

# 28 edges a cycle, f / 400 MHz cycles a clock
proc expected {frequency} {
    expr {28.0 * $frequency / 400e6}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc line_at {vin} {
    global curve
    set n [expr {[llength $curve] / 2}]
    set sx 0.0; set sy 0.0
    foreach {x y} $curve {set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]}
    set mx [expr {$sx / $n}]; set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach {x y} $curve {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    expr {$my + $sxy / $sxx * ($vin - $mx)}
}

test dc-count {mean count at 0.9 V is 28 f Ts, and the word 64 times it} -body {
    lassign [simulate $typical +noise=0 +vin=0.9] count dout
    list [near $count [expected 60.13e6] 0.003] [near $dout [expr {64 * [expected 60.13e6]}] 0.5]
} -result {1 1}

test dc-between-points {the curve is linear between its points} -body {
    lassign [simulate $typical +noise=0 +vin=1.08] count
    near $count [expected [expr {88.76e6 + 0.6 * (98.48e6 - 88.76e6)}]] 0.003
} -result 1

test dc-below-range {the curve is held flat below its first point} -body {
    lassign [simulate $typical +noise=0 +vin=0.5] count
    near $count [expected 21.82e6] 0.003
} -result 1

test dc-master-only {master phases alone give half the count} -body {
    lassign [simulate $typical +noise=0 +master_only=1 +vin=0.9] count
    near $count [expr {[expected 60.13e6] / 2}] 0.003
} -result 1

test dc-line {nonlinear off follows the least-squares line, not the curve} -body {
    lassign [simulate $typical +noise=0 +nonlinear=0 +vin=0.75] count
    list [near $count [expected [line_at 0.75]] 0.003] [near $count [expected 31.28e6] 0.003]
} -result {1 0}

test noise-estimate {with noise on the count stays near 28 f Ts and the jitter is called an estimate} -body {
    lassign [simulate $typical +vin=0.9 +seed=5] count dout output
    list [near $count [expected 60.13e6] 0.05] [regexp {ring jitter.*estimate} $output]
} -result {1 1}

test params-missing {a missing parameter file is fatal} -body {
    simulate [file join $scratch none.params] +noise=0
} -returnCodes error -match glob -result {*cannot open*}

test params-no-argument {no parameter file is fatal} -body {
    exec vvp -n $bench +noise=0
} -returnCodes error -match glob -result {*+params=FILE*}

proc garbled {name edit} {
    global typical scratch
    set file [open $typical]
    set text [read $file]
    close $file
    set path [file join $scratch $name.params]
    set file [open $path w]
    if {[lindex $edit 0] eq "regsub"} {
        set text [regsub -line [lindex $edit 1] $text ""]
    } else {
        set text [{*}$edit $text]
    }
    puts $file $text
    close $file
    return $path
}

# late toggles: widths of a tenth of the 2.5 ns clock period on one side

test late-lost {edges within the captured-side width are lost: the count falls by a tenth} -body {
    lassign [simulate [garbled lost [list string map {"late 0.0 0.0 0.0 0.0" "late 250e-12 0.0 250e-12 0.0"}]] +noise=0 +vin=0.9] count
    near $count [expr {0.9 * [expected 60.13e6]}] 0.005
} -result 1

test late-extra {edges within the missed-side width are counted twice: the count rises by a tenth} -body {
    lassign [simulate [garbled extra [list string map {"late 0.0 0.0 0.0 0.0" "late 0.0 250e-12 0.0 250e-12"}]] +noise=0 +vin=0.9] count
    near $count [expr {1.1 * [expected 60.13e6]}] 0.005
} -result 1

test late-direction {a width for falling edges alone loses half as many} -body {
    lassign [simulate [garbled fall [list string map {"late 0.0 0.0 0.0 0.0" "late 0.0 0.0 250e-12 0.0"}]] +noise=0 +vin=0.9] count
    near $count [expr {0.95 * [expected 60.13e6]}] 0.005
} -result 1

test late-off {late=0 leaves the widths out} -body {
    lassign [simulate [garbled off [list string map {"late 0.0 0.0 0.0 0.0" "late 250e-12 0.0 250e-12 0.0"}]] +noise=0 +late=0 +vin=0.9] count
    near $count [expected 60.13e6] 0.003
} -result 1

test params-late-negative {a negative late width is fatal} -body {
    simulate [garbled negative [list string map {"late 0.0 0.0 0.0 0.0" "late -1e-12 0.0 0.0 0.0"}]] +noise=0
} -returnCodes error -match glob -result {*'late RISE_CAPTURED*}

test params-short-curve {a curve cut short is fatal} -body {
    simulate [garbled short [list string map {"0.90 60.13e6\n" ""}]] +noise=0
} -returnCodes error -match glob -result {*FATAL*}

test params-keyword-missing {a missing keyword is fatal} -body {
    simulate [garbled nojitter [list regsub {^jitter .*$}]] +noise=0
} -returnCodes error -match glob -result {*'jitter' missing*}

test params-twice {a keyword given twice is fatal} -body {
    simulate [garbled twice [list string map {"fs 400e6" "fs 400e6\nfs 400e6"}]] +noise=0
} -returnCodes error -match glob -result {*given twice*}

test params-bad-direction {an edge direction other than r or f is fatal} -body {
    simulate [garbled direction [list string map {"5 0.0 r" "5 0.0 x"}]] +noise=0
} -returnCodes error -match glob -result {*edge line*}

cleanupTests
