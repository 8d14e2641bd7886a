package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts gain_shift.tcl]

test shift-curve {every curve point moves by the shift and nothing else does} -body {
    shifted "fs 4e+08\ncurve 2\n0.7000 2.0e+07\n1.1000 9.0e+07\nedges 28\n0 1e-11 r" -3
} -result "fs 4e+08\ncurve 2\n0.7000 1.700000e+07\n1.1000 8.700000e+07\nedges 28\n0 1e-11 r"

test shift-sign {a positive shift raises the curve} -body {
    shifted "curve 1\n0.9 6.0e+07" 2
} -result "curve 1\n0.9 6.200000e+07"

test shift-no-curve {parameters without a curve fail} -body {
    shifted "fs 4e+08\nedges 28" 1
} -returnCodes error -result {gain_shift: no whole curve in the parameters}

test shift-cut-curve {a curve cut short fails} -body {
    shifted "curve 3\n0.7 2e7\n0.9 6e7" 1
} -returnCodes error -result {gain_shift: no whole curve in the parameters}

test shift-garbled {a garbled curve line fails} -body {
    shifted "curve 2\n0.7 2e7\n0.9 6x7" 1
} -returnCodes error -result {gain_shift: curve line '0.9 6x7' is not 'vin frequency'}

cleanupTests
