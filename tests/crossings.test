package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts crossings_table.tcl]
set scratch [makeDirectory crossings_runs]

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_back {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# two crossings, one row with a floor and one with a ceiling
set config [write config.toml {kind = "models"
[[corner]]
name = "slow_hot"
process = "ss"
[[corner]]
name = "fast_cold"
process = "ff"
[[spec]]
name = "span"
figure = "tuning.span_mhz"
min = 70
unit = "MHz"
[[spec]]
name = "noise"
figure = "noise.vin_uvrms"
max = 40
unit = "uV"
}]
set log [write run.log "PASS  spec\nSIGNOFF FAIL crossings (not signed off)\n"]

proc table {values} {
    global script config log scratch
    set out [file join $scratch crossings.md]
    file delete $out
    exec tclsh $script $config [write values.csv $values] $log $out
    return [read_back $out]
}

test crossings-known {a met and a missed figure in both orders} -body {
    set text [table "row,where,value,unit,netlist\nspan,slow_hot,59.9,MHz,extracted\nspan,fast_cold,97.4,MHz,extracted\nnoise,slow_hot,38,uV,extracted\nnoise,fast_cold,42.6,uV,extracted\n"]
    list [regexp {\| span \| at least 70 MHz \| \*\*59.9\*\* missed \| 97.4 \|} $text] \
        [regexp {\| noise \| at most 40 uV \| 38 \| \*\*42.6\*\* missed \|} $text] \
        [regexp {2 of 4 figures are missed} $text] \
        [regexp {SIGNOFF FAIL crossings} $text]
} -result {1 1 1 1}

test crossings-unmeasured {a row with no value is listed, not passed} -body {
    set text [table "row,where,value,unit,netlist\nspan,slow_hot,80,MHz,extracted\nspan,fast_cold,81,MHz,extracted\nnoise,slow_hot,30,uV,extracted\n"]
    list [regexp {\| noise \| at most 40 uV \| 30 \| not measured \|} $text] [regexp {1 of 4 figures} $text]
} -result {1 1}

# one row, as in the supply crossings, is printed a crossing a line
test crossings-one-row {one row reads down the page, a met and a missed figure in both orders} -body {
    set single [write single.toml {kind = "models"
[[corner]]
name = "tt_1v89_m40"
process = "tt"
[[corner]]
name = "ff_1v71_125"
process = "ff"
[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 44
unit = "dB"
}]
    set out [file join $scratch supply.md]
    file delete $out
    exec tclsh $script $single [write values.csv "row,where,value,unit,netlist\nsndr,tt_1v89_m40,42.1,dB,extracted\nsndr,ff_1v71_125,47.8,dB,extracted\n"] $log $out
    set text [read_back $out]
    list [regexp {\| Crossing \| sndr, at least 44 dB \|} $text] \
        [regexp {\| tt_1v89_m40 \| \*\*42.1\*\* missed \|} $text] \
        [regexp {\| ff_1v71_125 \| 47.8 \|} $text] \
        [regexp {1 of 2 figures are missed} $text] \
        [regexp {make crossings-single} $text]
} -result {1 1 1 1 1}

test crossings-garbled-value {a value that is no number fails} -body {
    table "row,where,value,unit,netlist\nspan,slow_hot,nan?,MHz,extracted\n"
} -returnCodes error -match glob -result {*is not a number*}

test crossings-unknown-crossing {a crossing outside the configuration fails} -body {
    table "row,where,value,unit,netlist\nspan,tt,80,MHz,extracted\n"
} -returnCodes error -match glob -result {*unknown crossing*}

test crossings-bad-header {a file of another shape fails} -body {
    table "corner,value\nslow_hot,80\n"
} -returnCodes error -match glob -result {*unexpected header*}

test crossings-no-verdict {a log without the verdict fails} -body {
    exec tclsh $script $config [write values.csv "row,where,value,unit,netlist\n"] [write empty.log "crash\n"] [file join $scratch out.md]
} -returnCodes error -match glob -result {*no verdict*}

# a row that values.csv leaves out is read from the post-script log of each crossing
proc table_with_runs {values logs} {
    global script config log scratch
    set runs [file join $scratch runs]
    file delete -force $runs
    foreach {corner text} $logs {
        file mkdir [file join $runs tuning $corner]
        set channel [open [file join $runs tuning $corner post.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    set out [file join $scratch crossings.md]
    file delete $out
    exec tclsh $script $config [write values.csv $values] $log $out $runs
    return [read_back $out]
}

test crossings-post-logs {figures of a row missing from values.csv come from each crossing's post log} -body {
    set text [table_with_runs "row,where,value,unit,netlist\nnoise,slow_hot,30,uV,extracted\nnoise,fast_cold,41,uV,extracted\n" \
        {slow_hot "f_0v70_mhz = 20\nspan_mhz = 74.5\n" fast_cold "span_mhz = 66.2\nlinearity_pct = 0.3\n"}]
    list [regexp {\| span \| at least 70 MHz \| 74.5 \| \*\*66.2\*\* missed \|} $text] [regexp {2 of 4 figures} $text]
} -result {1 1}

test crossings-post-log-one-missing {a crossing without a post log stays not measured} -body {
    set text [table_with_runs "row,where,value,unit,netlist\n" {fast_cold "span_mhz = 71\n"}]
    regexp {\| span \| at least 70 MHz \| not measured \| 71 \|} $text
} -result 1

test crossings-post-log-garbled {a garbled figure in a post log fails} -body {
    table_with_runs "row,where,value,unit,netlist\n" {slow_hot "span_mhz = fast\n"}
} -returnCodes error -match glob -result {*is not a number*}

test crossings-no-run-folder {a run folder that is missing fails} -body {
    exec tclsh $script $config [write values.csv "row,where,value,unit,netlist\n"] $log [file join $scratch out.md] [file join $scratch nowhere]
} -returnCodes error -match glob -result {*no run folder*}

cleanupTests
