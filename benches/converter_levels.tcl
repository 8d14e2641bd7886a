set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts runs.tcl]
source [file join $root scripts sndr.tcl]
namespace import runs::*
set runs::label converter

measure::main {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set temperature [environment SIGNOFF_TEMP]
    say "corner $env(SIGNOFF_CORNER), vdd $vdd V, $temperature C, run folder $folder"
    runs::spice_init
    cd $folder

    # the three levels side by side, and beside them the runs that fit the model
    set tags [runs::level_decks $root $header $netlist]
    foreach name [list {*}$tags {*}[runs::fit_decks $root $header $netlist]] {
        start $name [list ngspice -b $name.sp] $name.log
    }
    runs::start_late $root $header $netlist $vdd
    wait_all
    foreach tag $tags {
        check_run $tag.log $tag.dat
    }

    set output [runs::level_figures $root $tags]
    write_file post.log $output\n
    set transistors [fit::figures $output]

    # the model at the same levels
    runs::fit_parameters $sndr::rate $vdd $temperature
    set command [runs::model_command $root [runs::seed]]
    start levels [list {*}$command +mode=levels] levels.log
    wait_all
    set model [fit::figures [check_run levels.log {}]]

    set names {}
    set figures {}
    foreach tag $tags {
        set name count_[string range $tag [string length converter_] end]
        lappend names $name
        lappend figures model_$name [fit::figure $model $name]
    }
    puts $output
    measure::report [list {*}$figures agreement_pct [fit::agreement $transistors $model $names]]
}
