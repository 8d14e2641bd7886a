read_liberty $::env(HAVIQ_LIBERTY)
read_db $::env(HAVIQ_RESULTS)/6_final.odb
read_sdc $::env(HAVIQ_RESULTS)/6_final.sdc
read_spef $::env(HAVIQ_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# the toggle inputs' own worst setup slack: with their input delay it is the latest
# time after the clock pin edge at which the logic still takes a toggle
set toggle_paths [find_timing_paths -from [get_ports {toggle[*]}] -path_delay max -group_path_count 1]
if {[llength $toggle_paths] != 1} {
    error "no setup path from the toggle inputs"
}
puts [format "toggle setup slack %.4f" [get_property [lindex $toggle_paths 0] slack]]
check_antennas

# logic cells only: fill, tap and decap cells are left out
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] ne "CORE"
            || [string match *tapvpwrvgnd* [$master getName]]
            || [string match *decap* [$master getName]]} {
        continue
    }
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
puts [format "logic area %.2f um2" [expr {$area / $units / $units}]]
