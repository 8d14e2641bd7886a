package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory logic_runs]
source [file join $root benches logic.tcl]

set good "haviq_model: ring jitter is an estimate\nlogic_tb signals: clocks 10000 words 1249 largest 440 failures 3\nlogic_tb.sv:111: \$finish called"

# summary lines
test summary-counts {named counts of a good summary} -body {
    set counts [logic::summary $good logic_tb {clocks words largest failures}]
    list [dict get $counts failures] [dict get $counts clocks]
} -result {3 10000}

test summary-missing {no summary line fails} -body {
    logic::summary "logic_tb.sv:111: \$finish called" logic_tb {failures}
} -returnCodes error -match glob -result {*0 summary lines*}

test summary-twice {two summary lines fail} -body {
    logic::summary "$good\n$good" logic_tb {failures}
} -returnCodes error -match glob -result {*2 summary lines*}

test summary-other-bench {the reset bench's line is not the logic bench's} -body {
    logic::summary "logic_reset_tb: resets 32 clocks 10 unknowns 0 mismatches 0" logic_tb {failures}
} -returnCodes error -match glob -result {*0 summary lines*}

test summary-garbled {a count that is not a number fails} -body {
    logic::summary "logic_tb signals: clocks 100 failures x" logic_tb {clocks failures}
} -returnCodes error -match glob -result {*failures is 'x'*}

test summary-negative {a negative count fails} -body {
    logic::summary "logic_tb signals: clocks 100 failures -1" logic_tb {clocks failures}
} -returnCodes error -match glob -result {*not a count*}

test summary-name-missing {a summary without the figure fails} -body {
    logic::summary "logic_tb signals: clocks 100 words 12" logic_tb {clocks failures}
} -returnCodes error -match glob -result {*no failures*}

# simulator runs
test run-exit {a command that exits non-zero fails} -body {
    logic::run [file join $scratch exit.log] [list sh -c "echo logic_tb x: failures 0; exit 1"]
} -returnCodes error -match glob -result {sh failed*}

test run-fatal {a fatal line fails even with exit status 0} -body {
    logic::run [file join $scratch fatal.log] [list sh -c "echo 'FATAL: model/haviq_model.sv:120: cannot open'"]
} -returnCodes error -match glob -result {*reported an error*}

test run-log {a good run returns its output and keeps it in the log} -body {
    set output [logic::run [file join $scratch good.log] [list sh -c "echo done"]]
    set file [open [file join $scratch good.log]]
    set logged [string trim [read $file]]
    close $file
    list $output $logged
} -result {done done}

test main-compile {a source that does not compile fails the bench} -setup {
    set saved $logic::sources
    set broken [makeFile "module haviq_dsp (input logic clk; endmodule\n" broken_dsp.sv $scratch]
    set logic::sources [list $broken model/haviq_model.sv]
} -body {
    logic::main $root [file join $scratch broken]
} -cleanup {
    set logic::sources $saved
} -returnCodes error -match glob -result {iverilog failed*}

test main-missing-params {a missing parameter file fails the simulation} -setup {
    set copy [file join $scratch project]
    foreach folder {rtl model benches} {
        file mkdir [file join $copy $folder]
    }
    foreach path {rtl/haviq_dsp.sv model/haviq_model.sv benches/logic_tb.sv benches/logic_reset_tb.sv} {
        file copy -force [file join $root $path] [file join $copy $path]
    }
} -body {
    logic::main $copy [file join $scratch missing]
} -returnCodes error -match glob -result {vvp failed*}

cleanupTests
