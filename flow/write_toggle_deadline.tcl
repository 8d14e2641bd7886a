#!/usr/bin/env tclsh
# usage: tclsh flow/write_toggle_deadline.tcl FLOW_OUTPUT OUTPUT COMMAND

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh flow/write_toggle_deadline.tcl FLOW_OUTPUT OUTPUT COMMAND"
    exit 1
}
lassign $argv flow_output output command

if {[catch {
    set deadline [reports::figure [reports::figures [reports::read_text $flow_output]] toggle_deadline_ns]
} message]} {
    puts stderr "write_toggle_deadline: $message"
    exit 1
}

# rounded down, so that the flow's own figure never lies below it
set lines [list \
    "# tclsh flow/flow.tcl: the toggle inputs' delay at ss_cold plus their worst setup slack at" \
    "# the slow Liberty, the latest time after the clock pin edge at which the logic takes a toggle" \
    [format "set toggle_deadline_ps %.1f" [expr {floor(10000.0 * $deadline) / 10.0}]]]
if {[catch {reports::write_generated $root $output $command $lines} message]} {
    puts stderr "write_toggle_deadline: $message"
    exit 1
}
