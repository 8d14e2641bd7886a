package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
set cases [file join $root tests cases]

proc case {name} {
    reports::read_text [file join $::cases $name]
}

# a sampler run with the paths (clock-to-output plus xor) first_rise 500,
# first_fall 430, second_rise 380 and second_fall 450 ps
proc sampler {args} {
    set figures [dict create latency_ps 400 \
        clk_to_q_first_rise_ps 300 xor_first_rise_ps 200 \
        clk_to_q_first_fall_ps 280 xor_first_fall_ps 150 \
        clk_to_q_second_rise_ps 260 xor_second_rise_ps 120 \
        clk_to_q_second_fall_ps 270 xor_second_fall_ps 180]
    foreach {name value} $args {
        dict set figures $name $value
    }
    set text "sampler_timing ss_cold:"
    dict for {name value} $figures {
        append text " $name=$value,"
    }
    return [reports::figures [string trimright $text ,]]
}

# slack

test slack-setup {the setup slack keeps its sign} -body {
    reports::worst_slack [case flow_sta.log] max
} -result -0.6304

test slack-hold {the hold slack is read from its own line} -body {
    reports::worst_slack [case flow_sta.log] min
} -result 0.0899

test slack-absent {a report without a worst slack fails} -body {
    reports::worst_slack "worst slack max 0.2" min
} -returnCodes error -match glob -result {reports: 0 worst min slack lines*}

test slack-twice {two worst slack lines fail} -body {
    reports::worst_slack "worst slack max 0.2\nworst slack max 0.3" max
} -returnCodes error -match glob -result {reports: 2 worst max slack lines*}

test slack-garbled {a garbled slack fails} -body {
    reports::worst_slack "worst slack max INF" max
} -returnCodes error -match glob -result {*not a number}

test toggle-slack {the toggle inputs' setup slack is read from its own line} -body {
    reports::toggle_slack [case flow_sta.log]
} -result 0.6910

test toggle-slack-absent {a report without the toggle inputs' slack fails} -body {
    reports::toggle_slack "worst slack max 0.2"
} -returnCodes error -result {reports: no single toggle setup slack line}

# violations and area

test antenna-count {antenna net violations are counted, not pin violations} -body {
    reports::antenna_violations [case flow_sta.log]
} -result 2

test antenna-absent {a report without an antenna count fails} -body {
    reports::antenna_violations "worst slack max 0.2"
} -returnCodes error -match glob -result {reports: no single antenna net count}

test antenna-garbled {a garbled antenna count fails} -body {
    reports::antenna_violations {[INFO ANT-0002] Found 2.5 net violations.}
} -returnCodes error -match glob -result {*not a count}

test route-count {the router's final count is read, not an iteration's} -body {
    reports::route_violations [case flow_route.json]
} -result 3

test route-no-count {route metrics without the final count fail} -body {
    reports::route_violations [case flow_route_no_count.json]
} -returnCodes error -match glob -result {reports: route metrics hold no *}

test route-cut {cut route metrics fail} -body {
    reports::route_violations [case flow_route_cut.json]
} -returnCodes error -result {reports: route metrics are not JSON}

test report-missing {a missing report fails} -body {
    case no_such_report.log
} -returnCodes error -match glob -result {reports: no file *}

test area {the logic area is read} -body {
    reports::design_area [case flow_sta.log]
} -result 1096.05

# sampler timing

test figures-signoff {signoff's summary line reads by name} -body {
    dict get [reports::figures "sampler_timing ff_hot: latency=2.6e-10, latency_ps=261.94, xor_ps=112.9\nNot a sign-off."] latency_ps
} -result 261.94

test figures-twice {a figure given twice fails} -body {
    reports::figures "latency_ps = 400\nlatency_ps = 410"
} -returnCodes error -result {reports: latency_ps is given twice}

test figures-nan {a nan figure fails} -body {
    reports::figures "latency_ps = nan"
} -returnCodes error -match glob -result {*not a number}

test sampler-max {the longest edge is taken with its own parts} -body {
    set delay [reports::sampler_delay [sampler] max]
    list [dict get $delay edge] [dict get $delay clk_to_q] [dict get $delay xor] [dict get $delay total]
} -result {first_rise 300 200 900}

test sampler-max-swapped {the longest edge is found in another place} -body {
    set delay [reports::sampler_delay [sampler clk_to_q_second_fall_ps 400 xor_first_rise_ps 100] max]
    list [dict get $delay edge] [dict get $delay total]
} -result {second_fall 980}

test sampler-min {the shortest edge is taken} -body {
    set delay [reports::sampler_delay [sampler] min]
    list [dict get $delay edge] [dict get $delay latency] [dict get $delay total]
} -result {second_rise 400 780}

test sampler-min-swapped {the shortest edge is found in another place} -body {
    set delay [reports::sampler_delay [sampler xor_second_rise_ps 300 xor_first_fall_ps 50] min]
    list [dict get $delay edge] [dict get $delay total]
} -result {first_fall 730}

test sampler-missing {a missing part fails} -body {
    reports::sampler_delay [dict remove [sampler] xor_second_fall_ps] max
} -returnCodes error -result {reports: no figure xor_second_fall_ps}

test sampler-missed-edge {a part longer than a clock period fails} -body {
    reports::sampler_delay [sampler xor_first_rise_ps 5461.4] max
} -returnCodes error -match glob -result {*outside one clock period}

test sampler-negative {a negative part fails} -body {
    reports::sampler_delay [sampler clk_to_q_first_fall_ps -20] min
} -returnCodes error -match glob -result {*outside one clock period}

cleanupTests
