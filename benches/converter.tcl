source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    lassign [measure::arguments "DATA START_S SETTLE_S LEVELS CLOCK_S CYCLES" 6] name start settle levels clock cycles
    set table [measure::read_table [measure::data_file $name]]
    set times [measure::column $table time]
    set windows [measure::plateaus $times [measure::column $table level] $settle $start]
    if {[llength $windows] != $levels} {
        error "converter: $levels input levels expected, [llength $windows] found"
    }

    set vdd [measure::supply]

    # V-to-I with rings, level shifters, flip-flops with their xor gates, clock buffer
    set supplies {analog idda shifters idds flops iddd clock iddc}
    set master [measure::crossings $times [measure::column $table dm0] 0.0 0.05]

    # latency from the clk pin to the flip-flops' clock pins, rising edges at vdd/2
    set clock_pin [measure::crossings $times [measure::column $table clock] [expr {$vdd / 2.0}] 0.1]
    set flop_clock [measure::crossings $times [measure::column $table flop_clock] [expr {$vdd / 2.0}] 0.1]
    set latencies {}

    set errors {}
    set powers {}
    set figures {}
    foreach window $windows {
        lassign $window from end vin
        set to [expr {$from + $cycles * $clock}]
        if {$to > $end} {
            error "converter: the level at vin $vin V holds fewer than $cycles clocks after settling"
        }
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
