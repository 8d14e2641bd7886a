source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    lassign [measure::arguments "DATA\[,DATA...\] START_S SETTLE_S LEVELS CLOCK_S CYCLES" 6] names start settle levels clock cycles

    # one run with every level, or one run for each level
    set vdd [measure::supply]
    set runs {}
    foreach name [split $names ,] {
        set table [measure::read_table [measure::data_file $name]]
        set times [measure::column $table time]

        # master crossings, and the clk pin and flip-flop clock edges at vdd/2 for the latency
        set edges [dict create times $times \
            master [measure::crossings $times [measure::column $table dm0] 0.0 0.05] \
            clock_pin [measure::crossings $times [measure::column $table clock] [expr {$vdd / 2.0}] 0.1] \
            flop_clock [measure::crossings $times [measure::column $table flop_clock] [expr {$vdd / 2.0}] 0.1]]
        foreach window [measure::plateaus $times [measure::column $table level] $settle $start] {
            lappend runs $table $edges $window
        }
    }
    if {[llength $runs] != 3 * $levels} {
        error "converter: $levels input levels expected, [expr {[llength $runs] / 3}] found"
    }

    # V-to-I with rings, level shifters, flip-flops with their xor gates, clock buffer
    set supplies {analog idda shifters idds flops iddd clock iddc}
    set latencies {}

    set errors {}
    set powers {}
    set figures {}
    foreach {table edges window} $runs {
        lassign $window from end vin
        set to [expr {$from + $cycles * $clock}]
        if {$to > $end} {
            error "converter: the level at vin $vin V holds fewer than $cycles clocks after settling"
        }
        dict with edges {}
        lappend latencies {*}[measure::delays $clock_pin $flop_clock 1 $from $to [expr {$clock / 2.0}]]

        set count [measure::mean $times [measure::column $table count] $from $to]
        set expected [expr {28.0 * [measure::frequency $master $from $to] * $clock}]
        set error [expr {100.0 * ($count - $expected) / 14.0}]
        set level [string map {. v} [format %.2f $vin]]
        set power 0.0
        set parts {}
        foreach {part current} $supplies {
            set share [expr {1e3 * $vdd * [measure::mean $times [measure::column $table $current] $from $to]}]
            set power [expr {$power + $share}]
            lappend parts power_${part}_${level}_mw $share
        }
        lappend errors $error
        lappend powers $power
        lappend figures count_${level} $count expected_${level} $expected code_error_${level}_pct $error power_${level}_mw $power {*}$parts
    }

    lappend figures \
        code_error_pct [expr {abs([measure::worst $errors])}] \
        power_mw [tcl::mathfunc::max {*}$powers] \
        power_mean_mw [expr {[tcl::mathop::+ {*}$powers] / [llength $powers]}] \
        clock_latency_ps [expr {1e12 * [tcl::mathop::+ {*}$latencies] / [llength $latencies]}]
    measure::report $figures
}
