# tclsh scripts/crossings_table.tcl CONFIG VALUES_CSV LOG OUT ?RUNS?
# writes the crossings' table from one run of the crossings' configuration; RUNS is
# that run's spec folder, whose post-script logs give the figures of a row that
# values.csv leaves out because the row failed to run at some other crossing
package require csv

lassign $argv config values_file log_file out_file runs_dir
if {[llength $argv] ni {4 5}} {
    puts stderr "usage: crossings_table.tcl CONFIG VALUES_CSV LOG OUT ?RUNS?"
    exit 2
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# rows, limits and corners, in the order of the configuration
set rows {}
set corners {}
set section {}
foreach line [split [slurp $config] \n] {
    set line [string trim $line]
    if {[regexp {^\[\[(\w+)\]\]$} $line -> section]} {
        continue
    }
    if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
        continue
    }
    set value [string trim $value \"]
    switch -- $section/$key {
        corner/name { lappend corners $value }
        spec/name { lappend rows $value; set limit($value) {} }
        spec/figure { set source([lindex $rows end]) $value }
        spec/min - spec/max { lappend limit([lindex $rows end]) $key $value }
        spec/unit { set unit([lindex $rows end]) $value }
    }
}
if {[llength $rows] == 0 || [llength $corners] == 0} {
    error "crossings: no rows or corners in $config"
}

# one value a row and crossing; a row that a bench could not measure stays empty
set lines [split [string trim [slurp $values_file]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "crossings: unexpected header in $values_file"
}
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] row where value
    if {$row ni $rows} {
        error "crossings: unknown row '$row' in $values_file"
    }
    if {$where ni $corners} {
        error "crossings: unknown crossing '$where' in $values_file"
    }
    if {![string is double -strict $value]} {
        error "crossings: value '$value' of $row at $where is not a number"
    }
    set figure($row,$where) $value
}

# figures printed by a post script in one crossing's run folder
if {$runs_dir ne {}} {
    if {![file isdirectory $runs_dir]} {
        error "crossings: no run folder $runs_dir"
    }
    foreach row $rows {
        if {![info exists source($row)] || ![regexp {^(\w+)\.(\w+)$} $source($row) -> bench name]} {
            error "crossings: row $row has no BENCH.NAME figure in $config"
        }
        foreach corner $corners {
            set post [file join $runs_dir $bench $corner post.log]
            if {[info exists figure($row,$corner)] || ![file exists $post]} {
                continue
            }
            foreach line [split [slurp $post] \n] {
                if {[regexp "^$name = (\\S+)\$" $line -> value]} {
                    if {![string is double -strict $value]} {
                        error "crossings: value '$value' of $row in $post is not a number"
                    }
                    set figure($row,$corner) $value
                }
            }
        }
    }
}

set verdict {}
foreach line [split [slurp $log_file] \n] {
    if {[string match "SIGNOFF *" $line]} {
        set verdict $line
    }
}
if {$verdict eq {}} {
    error "crossings: no verdict in $log_file"
}

proc limit_text {pairs unit} {
    set words {}
    foreach {key value} $pairs {
        lappend words [expr {$key eq "min" ? "at least" : "at most"}] $value
    }
    return [string trim "[join $words { }] $unit"]
}

proc meets {pairs value} {
    foreach {key bound} $pairs {
        if {$key eq "min" && $value < $bound} { return 0 }
        if {$key eq "max" && $value > $bound} { return 0 }
    }
    return 1
}

set missed 0
array set texts {}
foreach row $rows {
    foreach corner $corners {
        if {![info exists figure($row,$corner)]} {
            set texts($row,$corner) "not measured"
            incr missed
        } elseif {[meets $limit($row) $figure($row,$corner)]} {
            set texts($row,$corner) [format %.4g $figure($row,$corner)]
        } else {
            set texts($row,$corner) "**[format %.4g $figure($row,$corner)]** missed"
            incr missed
        }
    }
}

# one row reads better down the page, a crossing a line
if {[llength $rows] == 1} {
    set row [lindex $rows 0]
    set unit_text [expr {[info exists unit($row)] ? $unit($row) : ""}]
    set table "| Crossing | $row, [limit_text $limit($row) $unit_text] |\n|---|---|\n"
    foreach corner $corners {
        append table "| $corner | $texts($row,$corner) |\n"
    }
} else {
    set table "| Row | Limit | [join $corners { | }] |\n|---|---|[string repeat ---| [llength $corners]]\n"
    foreach row $rows {
        set unit_text [expr {[info exists unit($row)] ? $unit($row) : ""}]
        set cells {}
        foreach corner $corners {
            lappend cells $texts($row,$corner)
        }
        append table "| $row | [limit_text $limit($row) $unit_text] | [join $cells { | }] |\n"
    }
}

set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain -- cells spice benches layout crossings]] ne "" ? " with uncommitted changes" : ""}]
set channel [open $out_file w]
set name [file rootname [file tail $config]]
if {$name eq "crossings"} {
    set target crossings
    set title "Crossings"
} else {
    set target crossings-$name
    set title "Crossings of $name and temperature"
}
puts $channel "# $title

Generated by \`make $target\` (scripts/crossings_table.tcl), which runs \`signoff run $config --only spec\`; do not edit by hand. Commit $commit$dirty, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Each bench runs once at each crossing on the extracted core, with the limits of the specification repeated unchanged. A missed figure is in bold; $missed of [expr {[llength $rows] * [llength $corners]}] figures are missed or not measured.

$table
The run's last line: $verdict
"
close $channel
