set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts runs.tcl]
namespace import runs::*
set runs::label converter

measure::main {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    say "corner $env(SIGNOFF_CORNER), vdd [environment SIGNOFF_VDD] V, [environment SIGNOFF_TEMP] C, run folder $folder"
    runs::spice_init
    cd $folder

    # the three levels side by side
    set tags [runs::level_decks $root $header $netlist]
    foreach tag $tags {
        start $tag [list ngspice -b $tag.sp] $tag.log
    }
    wait_all
    foreach tag $tags {
        check_run $tag.log $tag.dat
    }

    set output [runs::level_figures $root $tags]
    write_file post.log $output\n
    puts $output
}
