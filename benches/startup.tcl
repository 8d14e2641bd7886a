source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

# Both rings must swing at least this share of twice their supply, the slave
# must hold the edge row, and the frequency must hold within 0.5 %.
set swing_share 0.8
set edge_limit 5.0
set frequency_limit 0.5e-2
set window 200e-9

measure::main {
    lassign [measure::arguments "DATA" 1] name
    set table [measure::read_table [measure::data_file $name]]
    set times [measure::column $table time]
    set stop [lindex $times end]
    set enable [lindex [measure::crossings $times [measure::column $table en] [expr {[measure::supply] / 2.0}] 0.1] 0]
    if {$enable eq {} || [lindex $enable 1] != 1} {
        error "startup: en never rises"
    }
    set enable [lindex $enable 0]
    if {$stop - $enable < 2 * $window} {
        error "startup: the run ends [format %.0f [expr {($stop - $enable) * 1e9}]] ns after enable, too soon"
    }

    set master [measure::stage_crossings $table dm 7]
    set slave [measure::stage_crossings $table ds 7]
    set master_rising [measure::rising [dict get $master 0] $enable $stop]

    if {[llength $master_rising] < 6} {
        # a ring that never starts is a measured failure, not a broken measurement
        set figures {oscillating 0}
    } else {
        set last [measure::frequency [dict get $master 0] [expr {$stop - $window}] $stop]
        set before [measure::frequency [dict get $master 0] [expr {$stop - 2 * $window}] [expr {$stop - $window}]]

        # the last moment that breaks a condition; settled from there on
        set unsettled $enable
        for {set i 1} {$i < [llength $master_rising]} {incr i} {
            set start [lindex $master_rising [expr {$i - 1}]]
            set end [lindex $master_rising $i]
            if {abs(1.0 / ($end - $start) / $last - 1.0) > $frequency_limit} {
                set unsettled [expr {max($unsettled, $end)}]
            }
            foreach {ring supply} {dm vrm ds vrs} {
                set swing [measure::swing $times [measure::column $table ${ring}0] $start $end]
                set full [expr {2.0 * [measure::mean $times [measure::column $table $supply] $start $end]}]
                if {$swing < $swing_share * $full} {
                    set unsettled [expr {max($unsettled, $end)}]
                }
            }
        }
        foreach error [measure::edge_errors $master $slave 7 $enable $stop 0] {
            lassign $error stage direction value time
            if {$value eq "none" || abs($value) > $edge_limit} {
                set unsettled [expr {max($unsettled, $time)}]
            }
        }

        set held [expr {$unsettled < $stop - 2 * $window && abs($last / $before - 1.0) <= $frequency_limit}]
        set figures [list oscillating $held freq_mhz [expr {$last / 1e6}]]
        if {$held} {
            lappend figures settle_ns [expr {($unsettled - $enable) * 1e9}]
        }
    }
    measure::report $figures
}
