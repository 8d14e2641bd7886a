source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

proc level_name {vin} {
    string map {. v} [format %.2f $vin]
}

measure::main {
    lassign [measure::arguments "DATA START_S SETTLE_S LEVELS" 4] name start settle levels
    set table [measure::read_table [measure::data_file $name]]
    set times [measure::column $table time]
    set windows [measure::plateaus $times [measure::column $table level] $settle $start]
    if {[llength $windows] != $levels} {
        error "tuning: $levels input levels expected, [llength $windows] found"
    }

    set master [measure::crossings $times [measure::column $table dm0] 0.0 0.05]
    set threshold [expr {[measure::supply] / 2.0}]
    set phases {}
    for {set phase 0} {$phase < 14} {incr phase} {
        lappend phases [measure::crossings $times [measure::column $table d$phase] $threshold 0.1]
    }

    set figures {}
    set inputs {}
    set frequencies {}
    set currents {}
    set shortest {}
    foreach window $windows {
        lassign $window from to vin
        set frequency [expr {[measure::frequency $master $from $to] / 1e6}]
        lappend inputs $vin
        lappend frequencies $frequency
        lappend currents [expr {[measure::mean $times [measure::column $table im] $from $to] * 1e6}]
        foreach crossings $phases {
            set pulse [measure::shortest_pulse [measure::within $crossings $from $to]]
            if {$shortest eq {} || $pulse < $shortest} {
                set shortest $pulse
            }
        }
        lappend figures f_[level_name $vin]_mhz $frequency
    }

    lassign [measure::deviation $inputs $frequencies] linearity
    lassign [measure::deviation $inputs $currents] -> vtoi_curvature
    lassign [measure::deviation $currents $frequencies] -> ring_curvature
    lappend figures \
        span_mhz [expr {[lindex $frequencies end] - [lindex $frequencies 0]}] \
        fmax_mhz [tcl::mathfunc::max {*}$frequencies] \
        linearity_pct $linearity \
        vtoi_curvature_pct $vtoi_curvature \
        ring_curvature_pct $ring_curvature \
        min_pulse_ns [expr {$shortest * 1e9}] \
        iring_min_ua [lindex $currents 0] \
        iring_max_ua [lindex $currents end]
    measure::report $figures
}
