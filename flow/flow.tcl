#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
source [file join $root flow sampler_timing.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

# run folder
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) orfs]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# toggle input delay
set env(HAVIQ_TOGGLE_MAX_NS) [format %.4f [expr {$sampler_timing(max,total_ps) / 1000.0}]]
set env(HAVIQ_TOGGLE_MIN_NS) [format %.4f [expr {$sampler_timing(min,total_ps) / 1000.0}]]

set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set slow [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib]
set fast [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib]

if {[info exists env(NUM_CORES)]} {
    set cores $env(NUM_CORES)
} else {
    set cores [exec nproc]
}

# the flow repairs both corners. With the kit's adder map the popcount's 3-bit adders
# became chains of fa cells and missed setup by 0.70 ns at the slow corner; with the map
# left empty and -noabc (Yosys' generic ABC pass skipped, the flow's own ABC mapping
# kept) the same RTL met it by 0.044 ns
set settings [list \
    DESIGN_NAME haviq_dsp \
    DESIGN_NICKNAME haviq_dsp \
    PLATFORM sky130hd \
    VERILOG_FILES [file join $root rtl haviq_dsp.sv] \
    SYNTH_HDL_FRONTEND slang \
    SYNTH_ARGS -noabc \
    ADDER_MAP_FILE {} \
    SDC_FILE [file join $root flow haviq_dsp.sdc] \
    CORNERS {slow fast} \
    SLOW_LIB_FILES $slow \
    FAST_LIB_FILES $fast \
    SETUP_SLACK_MARGIN 0.05 \
    HOLD_SLACK_MARGIN 0.05 \
    CORE_UTILIZATION 30 \
    PLACE_DENSITY 0.55 \
    NUM_CORES $cores]

set channel [open [file join $work config.mk] w]
foreach {name value} $settings {
    puts $channel "export $name = $value"
}
close $channel

# flow
set env(TMPDIR) /tmp
set log [file join $work flow.log]
set status [catch {
    exec make -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work FLOW_VARIANT=base \
        finish > $log 2>@1
} message]
if {$status} {
    catch {exec tail -n 30 $log} tail
    puts stderr $tail
    fail "the flow failed (log: $log)"
}

set stem sky130hd/haviq_dsp/base
set results [file join $work results $stem]

# timing, one corner at a time
set logs [file join $work logs $stem]
set status [catch {
    foreach {corner library mode} [list slow $slow max fast $fast min] {
        set env(HAVIQ_LIBERTY) $library
        set env(HAVIQ_RESULTS) $results
        set report [file join $work sta_$corner.log]
        if {[catch {exec openroad -no_init -no_splash -exit [file join $root flow sta.tcl] > $report 2>@1}]} {
            error "timing at the $corner corner failed (log: $report)"
        }
        set text [reports::read_text $report]
        set slack($mode) [reports::worst_slack $text $mode]
        if {$corner eq "slow"} {
            set antenna [reports::antenna_violations $text]
            set area [reports::design_area $text]
            set toggle_slack [reports::toggle_slack $text]
        }
    }
    set route [reports::route_violations [reports::read_text [file join $logs 5_2_route.json]]]
} message]
if {$status} {
    fail $message
}

# the latest time after the clock pin edge at which the logic takes a toggle, and its
# margin over the deadline that the model bench's late-toggle run is given; without
# flow/toggle_deadline.tcl (make toggle-deadline writes it) the margin is not printed,
# and its row fails
set deadline [expr {$env(HAVIQ_TOGGLE_MAX_NS) + $toggle_slack}]

puts "setup_slack_ns = $slack(max)"
puts "hold_slack_ns = $slack(min)"
puts [format "toggle_deadline_ns = %.4f" $deadline]
set given [file join $root flow toggle_deadline.tcl]
if {[file exists $given]} {
    source $given
    puts [format "toggle_deadline_margin_ps = %.1f" [expr {1000.0 * $deadline - $toggle_deadline_ps}]]
} else {
    puts stderr "flow: no $given, so no toggle deadline margin"
}
puts "violations = [expr {$route + $antenna}]"
puts "area_um2 = $area"
