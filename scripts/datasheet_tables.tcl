# tclsh scripts/datasheet_tables.tcl RUN VALUES_CSV OUT CONFIG...
# writes the datasheet's table of rows from the values.csv of one sign-off run; RUN names
# that run in the table's caption, and the configurations give each row's limit and unit
package require csv

if {[llength $argv] < 4} {
    puts stderr "usage: datasheet_tables.tcl RUN VALUES_CSV OUT CONFIG..."
    exit 2
}
lassign $argv run values_file out_file
set configs [lrange $argv 3 end]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# rows in the order of the configurations, with their bounds, unit and figure
set rows {}
foreach config $configs {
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
        set row [lindex $rows end]
        switch -- $section/$key {
            spec/name {
                lappend rows $value
                set row $value
                set bounds($row) {}
                set unit($row) {}
                set stretch($row) 0
            }
            spec/min - spec/max { lappend bounds($row) $key $value }
            spec/unit { set unit($row) $value }
            spec/figure { set figure($row) $value }
            spec/stretch { set stretch($row) [expr {$value eq "true"}] }
        }
    }
}
if {[llength $rows] == 0} {
    error "datasheet: no rows in $configs"
}

# one value a row and place; the netlist says what was simulated
set lines [split [string trim [slurp $values_file]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "datasheet: unexpected header in $values_file"
}
set places {}
foreach line [lrange $lines 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        error "datasheet: line '$line' of $values_file has [llength $fields] fields"
    }
    lassign $fields row where value row_unit netlist
    if {$row ni $rows} {
        error "datasheet: unknown row '$row' in $values_file"
    }
    if {![string is double -strict $value]} {
        error "datasheet: value '$value' of $row at $where is not a number"
    }
    set figures($row,$where) $value
    lappend netlists($row) $netlist
    if {$where ni $places} {
        lappend places $where
    }
}

# margin to the nearer bound, as a share of the bound
proc margin {pairs value} {
    set least {}
    foreach {key bound} $pairs {
        if {$bound == 0} {
            set share [expr {$key eq "min" ? $value - $bound : $bound - $value}]
        } else {
            set share [expr {100.0 * ($key eq "min" ? $value - $bound : $bound - $value) / abs($bound)}]
        }
        if {$least eq {} || $share < $least} {
            set least $share
        }
    }
    return $least
}

proc limit_text {pairs unit stretch} {
    set words {}
    foreach {key value} $pairs {
        lappend words [expr {$key eq "min" ? "at least" : "at most"}] $value
    }
    set text [string trim "[join $words { }] $unit"]
    return [expr {$stretch ? "$text (stretch)" : $text}]
}

proc source_of {row figure netlists} {
    switch -glob -- $figure {
        model.late_* { return "transistors, samplers" }
        model.* { return "model" }
        logic.* { return "RTL in Icarus" }
        flow.* { return "routed logic" }
        core.* { return "layout" }
    }
    if {"extracted" in $netlists && "schematic" ni $netlists} {
        return "extracted"
    }
    return "transistors, core extracted"
}

set corners {tt ss_cold ff_hot}
set others {}
foreach place $places {
    if {$place ni $corners} {
        lappend others $place
    }
}

set header [list Row Limit {*}$corners]
if {[llength $others] > 0} {
    lappend header Other
}
lappend header "Worst margin" Source
set body {}
set unmeasured 0
foreach row $rows {
    set cells [list $row [limit_text $bounds($row) $unit($row) $stretch($row)]]
    set worst {}
    foreach place $places {
        if {[info exists figures($row,$place)]} {
            set share [margin $bounds($row) $figures($row,$place)]
            if {$worst eq {} || $share < $worst} {
                set worst $share
            }
        }
    }
    foreach corner $corners {
        lappend cells [expr {[info exists figures($row,$corner)] ? [format %.4g $figures($row,$corner)] : ""}]
    }
    if {[llength $others] > 0} {
        set extra {}
        foreach place $others {
            if {[info exists figures($row,$place)]} {
                lappend extra "[format %.4g $figures($row,$place)] ($place)"
            }
        }
        lappend cells [join $extra ", "]
    }
    if {$worst eq {}} {
        lappend cells "not measured" ""
        incr unmeasured
    } else {
        set mark [expr {$worst < 0 ? " (missed)" : ""}]
        lappend cells "[format %.1f $worst]$mark" [source_of $row $figure($row) $netlists($row)]
    }
    lappend body $cells
}

# an RST list-table
set text ".. generated by scripts/datasheet_tables.tcl from $run; do not edit by hand\n\n"
append text ".. list-table:: Rows of the specification and the project, $run. Margin is the worst figure's distance to its limit, in % of the limit (in the row's unit where the limit is 0).\n"
append text "   :header-rows: 1\n\n"
foreach cells [list $header {*}$body] {
    set first 1
    foreach cell $cells {
        append text [string trimright "[expr {$first ? "   * - " : "     - "}]$cell"] \n
        set first 0
    }
}
if {$unmeasured > 0} {
    append text "\n$unmeasured of [llength $rows] rows have no figure in this run.\n"
}
set channel [open $out_file w]
puts -nonewline $channel $text
close $channel
