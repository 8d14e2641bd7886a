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

# The model's block runs at a corner: the tuning sweep (curve, edge delays, ring
# current), the noise bench (front-end density, ring supply), a row of flip-flops
# (capture offsets) and the late-toggle pair, the samplers' clock and then one sampler
# on it (widths of edge times that reach the logic late). The converter bench runs
# them beside its level runs for the agreement, and the model bench alone for its
# tone records.
namespace eval runs {
    variable fit_runs {tuning capture late_clock noise}
    variable tuning_start 140e-9
    variable tuning_settle 35e-9
    variable edge_level 0.9
    # data edges from 250 ps before to 50 ps after the clock edge
    variable capture_flops 61
    variable capture_first -250e-12
    variable capture_step 5e-12
    # Characteristic voltage of the ring inverters in the phase-noise formula,
    # (V_GS - V_T) / gamma for long-channel devices, with V_GS the ring supply. The
    # threshold and gamma are assumed values, which is one reason the jitter term
    # is an estimate.
    variable assumed_threshold 0.4
    variable assumed_gamma [expr {2.0 / 3.0}]
}

# writes the decks of the fit runs and returns their names
proc runs::fit_decks {root header netlist} {
    variable fit_runs
    variable capture_flops
    variable capture_first
    variable capture_step
    set benches [file join $root benches]
    foreach name {tuning noise} {
        set text [fit::deck [read_file [file join $benches $name.sp]] $benches $header $netlist $root]
        if {$name eq "noise"} {
            set text [fit::noise_deck $text]
        }
        write_file $name.sp $text
    }
    write_file capture.sp [fit::capture_deck $header $netlist $capture_flops $capture_first $capture_step]
    write_file late_clock.sp [fit::late_clock_deck $header $netlist $root late_clock.dat]
    foreach file {tuning.dat capture.dat late_clock.dat late.sp noise_0v70.dat noise_0v90.dat noise_1v10.dat} {
        file delete $file
    }
    return $fit_runs
}

# waits for the late_clock run, then starts the late run on its clock with the logic's
# deadline (flow/toggle_deadline.tcl)
proc runs::start_late {root header netlist vdd} {
    variable table
    variable label
    while {[dict exists $table late_clock] && [dict get $table late_clock status] eq "running"} {
        vwait ::runs::running
    }
    if {![dict exists $table late_clock] || [dict get $table late_clock status] ne "ok"} {
        error "$label: the late_clock run did not end well (log late_clock.log)"
    }
    check_run late_clock.log late_clock.dat
    source [file join $root flow toggle_deadline.tcl]
    lassign [fit::late_clock [measure::read_table late_clock.dat] 3.15e-9 $vdd] pin points
    write_file late.sp [fit::late_deck $header $netlist $root $points $pin [expr {$toggle_deadline_ps * 1e-12}]]
    start late [list ngspice -b late.sp] late.log
}

# checks the fit runs, once they have ended, writes their fits to model.params and
# returns the late widths
proc runs::fit_parameters {fs vdd temperature} {
    variable tuning_start
    variable tuning_settle
    variable edge_level
    variable capture_flops
    variable assumed_threshold
    variable assumed_gamma
    check_run tuning.log tuning.dat
    set noise_log [check_run noise.log {}]
    check_run capture.log capture.dat
    set late_log [check_run late.log {}]

    # curve and edges
    set table [measure::read_table tuning.dat]
    set curve [fit::curve $table $tuning_start $tuning_settle 9]
    lassign [fit::window $table $tuning_start $tuning_settle $edge_level] from to
    set times [measure::column $table time]
    set master [measure::crossings $times [measure::column $table dm0] 0.0 0.05]
    set phases {}
    for {set phase 0} {$phase < 14} {incr phase} {
        lappend phases [measure::crossings $times [measure::column $table d$phase] [expr {$vdd / 2.0}] 0.1]
    }
    set edges [fit::edges $master $phases $from $to]
    set frequency [measure::frequency $master $from $to]
    set current [measure::mean $times [measure::column $table im] $from $to]
    unset table times

    # capture offsets
    set table [measure::read_table capture.dat]
    set capture [fit::capture \
        [fit::capture_runs $table $capture_flops 1 3.15e-9 $vdd] \
        [fit::capture_runs $table $capture_flops -1 5.65e-9 $vdd]]
    unset table

    # front-end noise at the worst level
    set noise_figures [fit::figures $noise_log]
    set worst {}
    foreach level {0v70 0v90 1v10} {
        set total [fit::figure $noise_figures noise_${level}_uvrms]
        if {$worst eq {} || $total > $worst_total} {
            set worst $level
            set worst_total $total
        }
    }
    set noise [fit::noise {*}[fit::noise_table noise_$worst.dat]]
    say [format "front-end noise fitted at vin %s (%.2f uVrms): white %.3e V^2/Hz, flicker %.3e V^2" $worst $worst_total {*}$noise]

    # ring jitter estimate
    set supply [fit::figure $noise_figures ring_m_[string map {. v} [format %.2f $edge_level]]]
    set characteristic [expr {($supply - $assumed_threshold) / $assumed_gamma}]
    set power [expr {$current * $supply}]
    set jitter [fit::jitter $power $frequency $supply $characteristic $temperature]
    say [format "ring at vin %.2f V: %.4g MHz, %.4g uA, supply %.4g V, %.4g uW; jitter estimate %.3e Hz^2/Hz" \
        $edge_level [expr {$frequency / 1e6}] [expr {$current * 1e6}] $supply [expr {$power * 1e6}] $jitter]

    # late toggles
    set late [fit::late [fit::figures $late_log]]
    say [format "toggles read wrong at the logic's deadline: rise %.3g ps captured, %.3g ps missed; fall %.3g ps captured, %.3g ps missed" \
        {*}[lmap width $late {expr {$width * 1e12}}]]

    write_file model.params [fit::parameters $fs $curve $edges $capture $noise $jitter $late]
    return $late
}

# compiles haviq_model with its bench and returns the command that runs it on model.params
proc runs::model_command {root seed} {
    variable label
    set sources [list [file join $root model haviq_model.sv] [file join $root benches model_tb.sv]]
    if {[catch {exec iverilog -g2012 -o model.vvp {*}$sources 2>@1} output]} {
        error "$label: iverilog failed: $output"
    }
    list vvp -n model.vvp +params=model.params +seed=$seed
}

# the sign-off seed, or 1 where the run has none
proc runs::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        return $::env(SIGNOFF_SEED)
    }
    return 1
}
