source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

# signed error of the slave crossing between master stages 3 and 4, rising, averaged over the window
measure::main {
    lassign [measure::arguments "DATA START_S SETTLE_S" 3] name start settle
    set table [measure::read_table [measure::data_file $name]]
    set times [measure::column $table time]
    set windows [measure::plateaus $times [measure::column $table level] $settle $start]
    if {[llength $windows] != 1} {
        error "mismatch: one input level expected, [llength $windows] found"
    }
    lassign [lindex $windows 0] from to

    set master [measure::stage_crossings $table dm 7]
    set slave [dict create 3 [measure::crossings $times [measure::column $table ds3] 0.0 0.05]]
    set rising {}
    foreach error [measure::edge_errors $master $slave 7 $from $to] {
        if {[lindex $error 1] == 1} {
            lappend rising [lindex $error 2]
        }
    }
    if {[llength $rising] < 2} {
        error "mismatch: [llength $rising] rising slave crossings of stage 3 in the window"
    }
    measure::report [list \
        error_pct [expr {[tcl::mathop::+ {*}$rising] / [llength $rising]}] \
        freq_mhz [expr {[measure::frequency [dict get $master 0] $from $to] / 1e6}]]
}
