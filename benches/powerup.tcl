source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

# settled within 0.1 % of the final ring current; the replica filter's time constant
# is 25 to 28 us, so the run lasts 400 us
measure::main {
    lassign [measure::arguments "DATA" 1] name
    set table [measure::read_table [measure::data_file $name]]
    set times [measure::column $table time]
    set current [measure::column $table im]
    set settled [measure::settled $times $current 1e-3]
    measure::report [list settle_us [expr {$settled * 1e6}] iring_ua [expr {[lindex $current end] * 1e6}]]
}
