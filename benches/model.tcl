set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts runs.tcl]
source [file join $root scripts sndr.tcl]
namespace import runs::*
set runs::label model

# tone records, shared with make gain-shift
set fs $sndr::rate
set record_length $sndr::length
set tone_bin $sndr::tone_bin
set gain_bins $sndr::gain_bins

measure::main {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set temperature [environment SIGNOFF_TEMP]
    say "corner $env(SIGNOFF_CORNER), vdd $vdd V, $temperature C, run folder $folder"

    runs::spice_init
    cd $folder

    # transistor runs, the longest first
    foreach name [runs::fit_decks $root $header $netlist] {
        start $name [list ngspice -b $name.sp] $name.log
    }
    runs::start_late $root $header $netlist $vdd
    wait_all
    set late [runs::fit_parameters $fs $vdd $temperature]

    # model runs; the SQNR gain records are of quantisation alone, without noise,
    # curvature or late toggles
    set started [clock milliseconds]
    set common [runs::model_command $root [runs::seed]]
    start tone [list {*}$common +mode=tone +record=tone.txt +bin=$tone_bin] tone.log
    set records {tone}
    foreach bin $gain_bins {
        wait_below 8
        start ideal_$bin [list {*}$common +mode=tone +record=ideal_$bin.txt +bin=$bin +noise=0 +nonlinear=0 +late=0 +master_only=0] ideal_$bin.log
        start master_$bin [list {*}$common +mode=tone +record=master_$bin.txt +bin=$bin +noise=0 +nonlinear=0 +late=0 +master_only=1] master_$bin.log
        lappend records ideal_$bin master_$bin
    }
    wait_all
    foreach name $records {
        check_run $name.log $name.txt
    }
    foreach line [split [read_file tone.log] \n] {
        if {[string match -nocase "*estimate*" $line]} {
            say $line
        }
    }
    say [format "model runs finished in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # figures
    set band [sndr::band]
    set figures {}
    foreach name $records {
        set record [sndr::read_record $name.txt]
        if {[llength $record] != $record_length} {
            error "model: $name.txt holds [llength $record] counts, not $record_length"
        }
        set bin $tone_bin
        regexp {_(\d+)$} $name -> bin
        dict set figures $name [sndr::sndr $record $bin $band]
    }
    set both {}
    set alone {}
    foreach bin $gain_bins {
        set a [dict get $figures ideal_$bin]
        set b [dict get $figures master_$bin]
        say [format "tone at bin %d: SQNR with both rings %.2f dB, master alone %.2f dB, gain %.2f dB" $bin $a $b [expr {$a - $b}]]
        lappend both $a
        lappend alone $b
    }
    # edges whose toggle the logic reads wrong, in ppm of all edges: half the edges rise
    lassign $late rise_captured rise_missed fall_captured fall_missed
    set late_ppm [expr {1e6 * ($rise_captured + $rise_missed + $fall_captured + $fall_missed) / 2.0 * $fs}]

    measure::report [list \
        sndr_db [dict get $figures tone] \
        sqnr_gain_db [sndr::mean_gain $both $alone] \
        late_ppm $late_ppm]
}
