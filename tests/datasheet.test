package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts datasheet_tables.tcl]
set scratch [makeDirectory datasheet_runs]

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

# one row with a floor, one with a ceiling, one from the model, and the model bench's
# late-toggle row, whose figure comes from its transistor runs
set config [write config.toml {[[spec]]
name = "span"
figure = "tuning.span_mhz"
min = 70
unit = "MHz"
[[spec]]
name = "noise"
figure = "noise.vin_uvrms"
max = 40
unit = "uV"
[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 44
unit = "dB"
[[spec]]
name = "late_toggles"
figure = "model.late_ppm"
max = 50
unit = "ppm"
}]

proc tables {values} {
    global script config scratch
    set out [file join $scratch table.rst]
    file delete $out
    exec tclsh $script "run X" [write values.csv $values] $out $config
    return [read_back $out]
}

# the cells of one row, joined by bars
proc row_cells {text row} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "   * - $row"]
    set cells [list $row]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![string match "     -*" $line]} {
            break
        }
        lappend cells [string trim [string range $line 6 end]]
    }
    return [join $cells |]
}

test datasheet-margins {margins of a floor and a ceiling, worst picked in both orders} -body {
    set text [tables "row,where,value,unit,netlist\nspan,tt,77,MHz,schematic\nspan,ss_cold,73.5,MHz,schematic\nspan,ff_hot,84,MHz,schematic\nnoise,tt,38,uV,schematic\nnoise,ss_cold,30,uV,schematic\nnoise,ff_hot,34,uV,schematic\n"]
    list [row_cells $text span] [row_cells $text noise]
} -result {{span|at least 70 MHz|77|73.5|84|5.0|transistors, core extracted} {noise|at most 40 uV|38|30|34|5.0|transistors, core extracted}}

test datasheet-missed {a missed row shows a negative margin, a model row says so} -body {
    set text [tables "row,where,value,unit,netlist\nsndr,ff_hot,40,dB,schematic\nsndr,tt,46.2,dB,schematic\n"]
    row_cells $text sndr
} -result {sndr|at least 44 dB|46.2||40|-9.1 (missed)|model}

test datasheet-late-source {the late-toggle row names transistors, not the model} -body {
    set text [tables "row,where,value,unit,netlist\nlate_toggles,tt,0,ppm,schematic\nlate_toggles,ss_cold,41.25,ppm,schematic\n"]
    row_cells $text late_toggles
} -result {late_toggles|at most 50 ppm|0|41.25||17.5|transistors, samplers}

test datasheet-other-place {a figure at a supply of its own goes to the extra column} -body {
    set text [tables "row,where,value,unit,netlist\nspan,tt,80,MHz,schematic\nspan,ss_cold_vdd_1.89,71.4,MHz,schematic\n"]
    row_cells $text span
} -result {span|at least 70 MHz|80|||71.4 (ss_cold_vdd_1.89)|2.0|transistors, core extracted}

test datasheet-unmeasured {rows without a figure are counted} -body {
    set text [tables "row,where,value,unit,netlist\nspan,tt,80,MHz,schematic\n"]
    regexp {3 of 4 rows have no figure} $text
} -result 1

test datasheet-garbled {a value that is no number fails} -body {
    tables "row,where,value,unit,netlist\nspan,tt,fast,MHz,schematic\n"
} -returnCodes error -match glob -result {*is not a number*}

test datasheet-short-line {a line with a field missing fails} -body {
    tables "row,where,value,unit,netlist\nspan,tt,80,MHz\n"
} -returnCodes error -match glob -result {*fields*}

test datasheet-header {a file of another shape fails} -body {
    tables "corner,value\ntt,80\n"
} -returnCodes error -match glob -result {*unexpected header*}

test datasheet-missing {a missing values file fails} -body {
    exec tclsh $script "run X" [file join $scratch nowhere.csv] [file join $scratch out.rst] $config
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
