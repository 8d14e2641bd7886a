set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts runs.tcl]
source [file join $root scripts sndr.tcl]
namespace import runs::*
set runs::label model

# the runs' timing is that of the tuning and converter benches' post scripts
set tuning_start 140e-9
set tuning_settle 35e-9
set edge_level 0.9
# capture sweep: data edges from 250 ps before to 50 ps after the clock edge
set capture_flops 61
set capture_first -250e-12
set capture_step 5e-12

# Characteristic voltage of the ring inverters in the phase-noise formula,
# (V_GS - V_T) / gamma for long-channel devices, with V_GS the ring supply. The
# threshold and gamma are assumed values, which is one reason the jitter term
# is an estimate.
set assumed_threshold 0.4
set assumed_gamma [expr {2.0 / 3.0}]

# tone records, shared with make gain-shift
set fs $sndr::rate
set record_length $sndr::length
set tone_bin $sndr::tone_bin
set gain_bins $sndr::gain_bins

# capture deck

proc capture_deck {header netlist flops first step} {
    set lines [list "* haviq capture: data edges across the clock edge at $flops flip-flops" \
        ".option klu" ".include $header" ".include $netlist" "" \
        "vddd vddd 0 {vdd}" \
        "* clock through 50 ohm, 100 ps edges, rising at 0.65, 3.15 and 5.65 ns" \
        "vclk clock_source 0 pulse(0 {vdd} 0.6n 100p 100p 1.15n 2.5n)" \
        "rclk clock_source clk 50" \
        "* each data pin rises about 3.15 ns and falls about 5.65 ns, 80 ps ramps through 1 kohm" ]
    set saves {v(clk)}
    set vectors {clock}
    set lets {"let clock = v(clk)"}
    for {set k 0} {$k < $flops} {incr k} {
        set offset [expr {$first + $k * $step}]
        set rise [expr {3.15e-9 + $offset - 40e-12}]
        set fall [expr {5.65e-9 + $offset - 40e-12}]
        lappend lines \
            [format "vd%d data_source%d 0 pwl(0 0 %.4e 0 %.4e {vdd} %.4e {vdd} %.4e 0)" $k $k $rise [expr {$rise + 80e-12}] $fall [expr {$fall + 80e-12}]] \
            "rd$k data_source$k d$k 1k" \
            "xf$k clk d$k 0 0 vddd vddd q$k sky130_fd_sc_hd__dfxtp_1" \
            "cq$k q$k 0 7f"
        lappend saves v(d$k) v(q$k)
        lappend vectors d$k q$k
        lappend lets "let d$k = v(d$k)" "let q$k = v(q$k)"
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $saves]" "tran 1p 7.6n 0 2p" {*}$lets "wrdata capture.dat [join $vectors]" ".endc" ".end"
    join $lines \n
}

measure::main {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set temperature [environment SIGNOFF_TEMP]
    set seed 1
    if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
        set seed $env(SIGNOFF_SEED)
    }
    say "corner $env(SIGNOFF_CORNER), vdd $vdd V, $temperature C, run folder $folder"

    runs::spice_init
    cd $folder

    # decks
    set benches [file join $root benches]
    set converter_runs [runs::level_decks $root $header $netlist]
    foreach name {tuning noise} {
        set text [fit::deck [read_file [file join $benches $name.sp]] $benches $header $netlist $root]
        if {$name eq "noise"} {
            set text [fit::noise_deck $text]
        }
        write_file $name.sp $text
    }
    write_file capture.sp [capture_deck $header $netlist $capture_flops $capture_first $capture_step]
    foreach file {tuning.dat capture.dat noise_0v70.dat noise_0v90.dat noise_1v10.dat} {
        file delete $file
    }

    # transistor runs, the longest first
    foreach name [list {*}$converter_runs tuning noise capture] {
        start $name [list ngspice -b $name.sp] $name.log
    }
    wait_all
    foreach tag $converter_runs {
        check_run $tag.log $tag.dat
    }
    check_run tuning.log tuning.dat
    set noise_log [check_run noise.log {}]
    check_run capture.log capture.dat

    # transistor counts, one level from each run
    set started [clock milliseconds]
    set output [runs::level_figures $root $converter_runs]
    write_file converter.post.log $output\n
    set converter [fit::figures $output]
    say [format "converter post script finished in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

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

    write_file model.params [fit::parameters $fs $curve $edges $capture $noise $jitter]

    # model runs
    set started [clock milliseconds]
    if {[catch {exec iverilog -g2012 -o model.vvp [file join $root model haviq_model.sv] [file join $benches model_tb.sv] 2>@1} output]} {
        error "model: iverilog failed: $output"
    }
    set common [list vvp -n model.vvp +params=model.params +seed=$seed]
    start tone [list {*}$common +mode=tone +record=tone.txt +bin=$tone_bin] tone.log
    start levels [list {*}$common +mode=levels] levels.log
    set records {tone}
    foreach bin $gain_bins {
        wait_below 8
        start ideal_$bin [list {*}$common +mode=tone +record=ideal_$bin.txt +bin=$bin +noise=0 +nonlinear=0 +master_only=0] ideal_$bin.log
        start master_$bin [list {*}$common +mode=tone +record=master_$bin.txt +bin=$bin +noise=0 +nonlinear=0 +master_only=1] master_$bin.log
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
    set levels [fit::figures [check_run levels.log {}]]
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
    set differences {}
    foreach level {0v70 0v90 1v10} {
        set transistors [fit::figure $converter count_$level]
        set model [fit::figure $levels count_$level]
        say [format "mean count at %s: transistors %.4f, model %.4f" $level $transistors $model]
        lappend differences [expr {100.0 * ($model - $transistors) / 14.0}]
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
    measure::report [list \
        sndr_db [dict get $figures tone] \
        sqnr_gain_db [sndr::mean_gain $both $alone] \
        agreement_pct [expr {abs([measure::worst $differences])}]]
}
