# usage: tclsh benches/logic.tcl, from the project's root; works in $SIGNOFF_DIR

namespace eval logic {
    variable sources {rtl/haviq_dsp.sv model/haviq_model.sv}
    variable signals_seeds {1 2 3}
    variable reset_seeds {11 12 13}
}

# runs one command and keeps its output in a log; a non-zero exit or an
# error line from the simulator fails the run
proc logic::run {log command} {
    set status [catch {exec {*}$command 2>@1} output]
    set file [open $log w]
    puts $file $output
    close $file
    if {$status != 0} {
        error "[lindex $command 0] failed (see $log): [lindex [split $output \n] end]"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR)\y.*$} $output line]} {
        error "[lindex $command 0] reported an error (see $log): $line"
    }
    return $output
}

# the summary line of a testbench, as a dict of its named counts
proc logic::summary {output bench names} {
    set lines [regexp -all -inline -line "^${bench}( \\S+)?: (.*)\$" $output]
    if {[llength $lines] != 3} {
        error "$bench: [expr {[llength $lines] / 3}] summary lines, expected one"
    }
    set words [string trim [lindex $lines 2]]
    if {[llength $words] % 2 != 0} {
        error "$bench: garbled summary '$words'"
    }
    set counts {}
    foreach {name value} $words {
        if {![string is digit -strict $value]} {
            error "$bench: $name is '$value', not a count"
        }
        dict set counts $name $value
    }
    foreach name $names {
        if {![dict exists $counts $name]} {
            error "$bench: no $name in '$words'"
        }
    }
    return $counts
}

proc logic::main {root dir} {
    variable sources
    variable signals_seeds
    variable reset_seeds

    file mkdir $dir
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    set typical [file join $root tests/cases/model_typical.params]
    set extremes [file join $root tests/cases/model_extremes.params]
    set bench [file join $dir logic_tb.vvp]
    set reset_bench [file join $dir logic_reset_tb.vvp]

    # compile
    run [file join $dir compile_logic_tb.log] \
        [list iverilog -g2012 -o $bench {*}$paths [file join $root benches/logic_tb.sv]]
    run [file join $dir compile_logic_reset_tb.log] \
        [list iverilog -g2012 -o $reset_bench {*}$paths [file join $root benches/logic_reset_tb.sv]]

    # dc level, tone and ramp against the model
    set failures 0
    set runs {}
    foreach seed $signals_seeds {
        lappend runs signals_$seed [list +params=$typical +seed=$seed +stimulus=signals]
    }
    lappend runs extremes [list +params=$extremes +seed=1 +noise=0 +stimulus=extremes]
    foreach {name options} $runs {
        set output [run [file join $dir logic_$name.log] [list vvp -n $bench {*}$options]]
        set counts [summary $output logic_tb {clocks words largest failures}]
        if {[dict get $counts clocks] == 0} {
            error "logic_tb $name checked no clock"
        }
        incr failures [dict get $counts failures]
    }

    # reset at random points in every phase of the decimation
    set unknowns 0
    foreach seed $reset_seeds {
        set output [run [file join $dir logic_reset_$seed.log] \
            [list vvp -n $reset_bench +params=$typical +seed=$seed]]
        set counts [summary $output logic_reset_tb {resets clocks unknowns mismatches}]
        if {[dict get $counts resets] == 0 || [dict get $counts clocks] == 0} {
            error "logic_reset_tb seed $seed: no reset or no clock checked"
        }
        incr unknowns [dict get $counts unknowns]
        incr failures [dict get $counts mismatches]
    }

    return [list $failures $unknowns]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [pwd]
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
    }
    if {[catch {logic::main $root $dir} result]} {
        puts stderr "logic: $result"
        exit 1
    }
    lassign $result failures unknowns
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}
