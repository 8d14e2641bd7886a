source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    lassign [measure::arguments "DATA START_S SETTLE_S LEVELS" 4] name start settle levels
    set table [measure::read_table [measure::data_file $name]]
    set times [measure::column $table time]
    set windows [measure::plateaus $times [measure::column $table level] $settle $start]
    if {[llength $windows] != $levels} {
        error "edges: $levels input levels expected, [llength $windows] found"
    }

    set threshold [expr {[measure::supply] / 2.0}]
    set master [measure::stage_crossings $table dm 7]
    set slave [measure::stage_crossings $table ds 7]
    set sampled_master [measure::stage_crossings $table lm 7 $threshold 0.1]
    set sampled_slave [measure::stage_crossings $table ls 7 $threshold 0.1]

    set ring {}
    set sampled {}
    set unpaired {}
    set figures {}
    foreach window $windows {
        lassign $window from to vin
        set periods [expr {($to - $from) * [measure::frequency [dict get $master 0] $from $to]}]
        if {$periods < 4} {
            error "edges: only [format %.1f $periods] periods after settling at vin $vin V"
        }
        # a shifter must switch once per ring crossing; its delay may move one
        # crossing across a window edge
        foreach {ring_stages shifter_stages label} [list $master $sampled_master master $slave $sampled_slave slave] {
            for {set stage 0} {$stage < 7} {incr stage} {
                set expected [llength [measure::within [dict get $ring_stages $stage] $from $to]]
                set found [llength [measure::within [dict get $shifter_stages $stage] $from $to]]
                if {abs($found - $expected) > 1} {
                    error "edges: the level shifter of $label stage $stage switches $found times against $expected ring crossings at vin $vin V"
                }
            }
        }

        set errors [measure::values [measure::edge_errors $master $slave 7 $from $to]]
        set level [string map {. v} [format %.2f $vin]]
        lappend ring {*}$errors
        lappend figures error_${level}_pct [measure::worst $errors]

        # a shifter skew beyond the edge spacing leaves sampled edges unpaired; that
        # level then gets no sampled figure rather than a guessed one
        set late [measure::values [measure::edge_errors $sampled_master $sampled_slave 7 $from $to 0]]
        if {"none" in $late} {
            lappend unpaired [format %.2f $vin]
        } else {
            lappend sampled {*}$late
            lappend figures sampled_error_${level}_pct [measure::worst $late]
        }
    }

    lappend figures error_pct [expr {abs([measure::worst $ring])}]
    if {[llength $unpaired] == 0} {
        lappend figures sampled_error_pct [expr {abs([measure::worst $sampled])}]
    } else {
        puts "note: sampled edges out of order at vin [join $unpaired {, }] V, so no sampled_error_pct"
    }
    measure::report $figures
}
