#!/usr/bin/env tclsh
# usage: tclsh flow/write_sampler_timing.tcl SLOW_LOG FAST_LOG OUTPUT COMMAND

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh flow/write_sampler_timing.tcl SLOW_LOG FAST_LOG OUTPUT COMMAND"
    exit 1
}
lassign $argv slow_log fast_log output command

if {[catch {
    set slow [reports::sampler_delay [reports::figures [reports::read_text $slow_log]] max]
    set fast [reports::sampler_delay [reports::figures [reports::read_text $fast_log]] min]
} message]} {
    puts stderr "write_sampler_timing: $message"
    exit 1
}
set lines [list \
    "# signoff sim flow/sampler_timing.toml sampler_timing at ss_cold (max) and ff_hot (min)," \
    "# each the toggle edge with the longest or shortest clock-to-output plus xor"]
foreach {mode figures corner} [list max $slow ss_cold min $fast ff_hot] {
    lappend lines "" "# $corner"
    foreach key {latency clk_to_q xor total} {
        lappend lines [format "set sampler_timing(%s,%s_ps) %.1f" $mode $key [dict get $figures $key]]
    }
    lappend lines "set sampler_timing($mode,edge) [dict get $figures edge]"
}
if {[catch {reports::write_generated $root $output $command $lines} message]} {
    puts stderr "write_sampler_timing: $message"
    exit 1
}
