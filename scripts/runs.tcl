package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

namespace eval runs {
    variable label run
    variable table [dict create]
    variable running 0
    variable verbose 1
    namespace export say environment write_file read_file start wait_all wait_below check_run
}

proc runs::say {text} {
    variable label
    puts stderr "$label: $text"
}

proc runs::environment {name} {
    variable label
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$label: $name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

proc runs::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc runs::read_file {path} {
    variable label
    if {![file readable $path]} {
        error "$label: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# concurrent runs

proc runs::start {name command log} {
    variable table
    variable running
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    set output [open $log w]
    dict set table $name [dict create channel $channel output $output log $log started [clock milliseconds] status running]
    incr running
    fileevent $channel readable [list runs::finished $name]
}

proc runs::finished {name} {
    variable table
    variable running
    variable verbose
    set channel [dict get $table $name channel]
    set output [dict get $table $name output]
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    close $output
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "failed: [string trim $message]"
    }
    set seconds [expr {([clock milliseconds] - [dict get $table $name started]) / 1000.0}]
    dict set table $name status $status
    if {$verbose || $status ne "ok"} {
        say [format "%s finished in %.0f s wall time, %s" $name $seconds $status]
    }
    incr running -1
}

# waits until fewer than COUNT runs are left going; a run that failed fails the wait
proc runs::wait_below {count} {
    variable table
    variable running
    variable label
    while {$running >= $count} {
        vwait ::runs::running
    }
    set bad {}
    dict for {name run} $table {
        set status [dict get $run status]
        if {$status eq "running"} {
            continue
        }
        if {$status ne "ok"} {
            lappend bad "$name $status (log [dict get $run log])"
        }
        dict unset table $name
    }
    if {[llength $bad] > 0} {
        error "$label: [join $bad {; }]"
    }
}

proc runs::wait_all {} {
    wait_below 1
}

# a run must end without an error line and leave its output
proc runs::check_run {log output} {
    variable label
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line]} {
            error "$label: [file tail $log]: $line"
        }
    }
    if {$output ne {} && (![file exists $output] || [file size $output] == 0)} {
        error "$label: the run of [file tail $log] left no [file tail $output]"
    }
    return $text
}

# ngspice finds sign-off's own .spiceinit through SPICE_USERINIT_DIR; its
# ngbehavior=hsa moves the ring frequency by about 5 %, so no run goes without it
proc runs::spice_init {} {
    variable label
    set init [file join [environment SPICE_USERINIT_DIR] .spiceinit]
    if {![file readable $init]} {
        error "$label: no $init, so the runs would miss sign-off's ngspice settings"
    }
}

# The whole converter, one run for each DC level so that they run side by side, cut
# from the converter bench's deck. The 100 ps cap holds from 40 ns before the count,
# so that no glitch left by the coarse start-up steps lasts into it (design notes,
# coarse steps between windows). Each count starts at 150 ns and lasts 100 clocks.
namespace eval runs {
    variable levels {0.7 0.9 1.1}
    variable cap 110n
    variable end 401n
    variable post {150e-9 35e-9 2.5e-9 100}
}

# writes one deck for each level and returns their names
proc runs::level_decks {root header netlist} {
    variable levels
    variable cap
    variable end
    set benches [file join $root benches]
    set text [fit::deck [read_file [file join $benches converter.sp]] $benches $header $netlist $root]
    set tags {}
    foreach level $levels {
        set tag converter_[string map {. v} [format %.2f $level]]
        write_file $tag.sp [fit::level_deck $text $level $cap $end $tag.dat]
        file delete $tag.dat
        lappend tags $tag
    }
    return $tags
}

# the converter bench's figures from the level runs' data files, as printed
proc runs::level_figures {root tags} {
    variable label
    variable post
    lassign $post start settle clock cycles
    set files [join [lmap tag $tags {string cat $tag .dat}] ,]
    if {[catch {exec tclsh [file join $root benches converter.tcl] $files $start $settle [llength $tags] $clock $cycles 2>@1} output]} {
        error "$label: converter.tcl failed on $files: $output"
    }
    return $output
}
