source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    lassign [measure::arguments "DATA START_S SETTLE_S LEVELS" 4] name start settle levels
    set table [measure::read_table [measure::data_file $name]]
    set times [measure::column $table time]
    set windows [measure::plateaus $times [measure::column $table level] $settle $start]
    if {[llength $windows] != $levels} {
        error "overrange: $levels input levels expected, [llength $windows] found"
    }

    set master [measure::crossings $times [measure::column $table dm0] 0.0 0.05]
    set slave [measure::crossings $times [measure::column $table ds0] 0.0 0.05]
    set frequencies {}
    set figures {}
    foreach window $windows {
        lassign $window from to vin
        set frequency [expr {max([measure::frequency $master $from $to], [measure::frequency $slave $from $to]) / 1e6}]
        lappend frequencies $frequency
        lappend figures f_[string map {. v} [format %.2f $vin]]_mhz $frequency
    }
    lappend figures fmax_mhz [tcl::mathfunc::max {*}$frequencies]
    measure::report $figures
}
