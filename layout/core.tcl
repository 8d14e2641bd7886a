# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# writes build/layout/core.gds; every length is in um

snap internal
set outdir build/layout
file mkdir $outdir

# floor plan
set pitch 8.4
set order {0 6 1 5 2 4 3}
set stages 7
set row_top 9.2
set channel 24.9
set res_y [expr {-$channel / 2.0}]
set res_step 1.4
set width [expr {($stages + 2) * $pitch}]

# device rows inside a stage, from the channel side out
set gate_n 3.0
set bar_outn 3.5
set bar_outp 4.0
set gate_p 4.5
set vss_rail {0.2 1.0}
set vring_rail {7.8 8.6}

# m3 tracks, 1.45 apart to keep coupling between ring nodes low; nodes that
# share a pair of tracks never overlap along the row
set track_x {0 4.1 1 1.2 2 7.0 3 1.2 4 4.1 5 7.0 6 1.2}
set track_y {0 5.55 1 2.65 2 8.45 3 2.65 4 5.55 5 8.45 6 2.65}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc mcon {x y} {
    centred locali $x $y 0.085 0.085
    centred metal1 $x $y 0.13 0.16
    centred mcon $x $y 0.085 0.085
}

proc via1 {x y} {
    centred metal1 $x $y 0.13 0.16
    centred metal2 $x $y 0.13 0.16
    centred via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    centred metal2 $x $y 0.185 0.185
    centred metal3 $x $y 0.19 0.19
    centred via2 $x $y 0.14 0.14
}

proc place {cell x y {orient 0}} {
    box position [um $x] [um $y]
    getcell $cell child 0 0 $orient
}

# kit devices; the origin of each is the centre of its gate
proc device {type args} {
    return [magic::gencell_makecell sky130::$type {*}$args guard 0 nf 1 viagate 0]
}
set pmain [device sky130_fd_pr__pfet_01v8_lvt w 2.8 l 0.5 topc 0 botc 1]
set paux [device sky130_fd_pr__pfet_01v8_lvt w 1.4 l 0.5 topc 0 botc 1]
set nmain [device sky130_fd_pr__nfet_01v8 w 1.4 l 0.5 topc 1 botc 0]
set naux [device sky130_fd_pr__nfet_01v8 w 0.7 l 0.5 topc 1 botc 0]
set nhold [device sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 topc 1 botc 0]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
                  w 0.69 l 20 nx 1 guard 0]

# columns of a stage: position, pfet, nfet, gate contact offsets, side of
# the output terminal (+1 right), bottom of the p and n diffusion
set columns [list \
    [list -2.1 $pmain $nmain 1.54 0.82 1 7.62 1.325] \
    [list -0.7 $paux $naux 0.84 0.47 -1 6.22 2.025] \
    [list 0.7 $paux $naux 0.84 0.47 1 6.22 2.025] \
    [list 2.1 $pmain $nmain 1.54 0.82 -1 7.62 1.325]]

proc stage_devices {} {
    global columns gate_n gate_p
    foreach column $columns {
        lassign $column x pfet nfet offset_p offset_n
        place $pfet $x [expr {$gate_p + $offset_p}]
        place $nfet $x [expr {$gate_n - $offset_n}]
    }
}

# ring stage: inp on column 1, inn on column 4, outp drains on columns 1
# and 2, outn drains on columns 3 and 4, cross-coupled gates on 2 and 3
cellname create core_stage
load core_stage
box values 0 0 0 0
stage_devices
foreach column $columns {
    lassign $column x pfet nfet offset_p offset_n side p_top n_bottom
    rect locali [expr {$x - 0.085}] $gate_n [expr {$x + 0.085}] $gate_p
    set drain [expr {$x + $side * 0.395}]
    set source [expr {$x - $side * 0.395}]
    rect metal1 [expr {$drain - 0.115}] [expr {$gate_n - 0.4}] \
        [expr {$drain + 0.115}] [expr {$gate_p + 0.45}]
    rect metal1 [expr {$source - 0.115}] [expr {[lindex $vss_rail 1] - 0.1}] \
        [expr {$source + 0.115}] [expr {$n_bottom + 0.1}]
    rect metal1 [expr {$source - 0.115}] [expr {$p_top - 0.1}] \
        [expr {$source + 0.115}] [expr {[lindex $vring_rail 0] + 0.1}]
}
rect metal1 -1.82 [expr {$bar_outp - 0.16}] 0.815 [expr {$bar_outp + 0.16}]
rect metal1 -0.815 [expr {$bar_outn - 0.16}] 1.82 [expr {$bar_outn + 0.16}]
mcon 0.7 $bar_outp
mcon -0.7 $bar_outn
mcon -2.1 $bar_outn
mcon 2.1 $bar_outn
via1 -0.7 $bar_outp
via1 0.7 $bar_outn
via1 -2.1 $bar_outn
via1 2.1 $bar_outn

# dummy stage: every pfet terminal on vring and every nfet terminal on vss,
# so that LVS drops the shorted devices
cellname create core_stage_dummy
load core_stage_dummy
box values 0 0 0 0
stage_devices
foreach column $columns {
    set x [lindex $column 0]
    rect metal1 [expr {$x - 0.51}] [expr {$gate_p - 0.16}] \
        [expr {$x + 0.51}] [expr {[lindex $vring_rail 0] + 0.1}]
    rect metal1 [expr {$x - 0.51}] [expr {[lindex $vss_rail 1] - 0.1}] \
        [expr {$x + 0.51}] [expr {$gate_n + 0.16}]
    centred mcon $x $gate_p 0.085 0.085
    centred mcon $x $gate_n 0.085 0.085
}

# ring row: dummy, stages in folded order, dummy
cellname create core_row
load core_row
box values 0 0 0 0
proc column_x {index} {
    global pitch
    return [expr {($index + 1.5) * $pitch}]
}
place core_stage_dummy [column_x -1] 0
place core_stage_dummy [column_x $stages] 0
for {set index 0} {$index < $stages} {incr index} {
    set stage [lindex $order $index]
    set stage_x($stage) [column_x $index]
    place core_stage $stage_x($stage) 0
}

# rails with their taps
lassign $vss_rail low high
rect metal1 0 $low $width $high
rect psd 0.3 [expr {$low + 0.15}] [expr {$width - 0.3}] [expr {$high - 0.15}]
rect psc 0.5 0.515 [expr {$width - 0.5}] 0.685
rect locali 0.4 0.515 [expr {$width - 0.4}] 0.685
rect mcon 0.5 0.515 [expr {$width - 0.5}] 0.685
lassign $vring_rail low high
rect nwell 0 4.55 $width 8.9
rect metal1 0 $low $width $high
rect nsd 0.3 [expr {$low + 0.15}] [expr {$width - 0.3}] [expr {$high - 0.15}]
rect nsc 0.5 8.115 [expr {$width - 0.5}] 8.285
rect locali 0.4 8.115 [expr {$width - 0.4}] 8.285
rect mcon 0.5 8.115 [expr {$width - 0.5}] 8.285

# node k runs from the outputs of stage k to the inputs of stage k+1.
# Every track is drawn as long as the longest one, the extra length toward the
# nearer end of the row, so that all fourteen nodes of a ring carry the same
# metal; every vertical spans the row for the same reason.
set track_length [expr {2 * $pitch + 1.4 + 0.38}]
set taken {}
for {set stage 0} {$stage < $stages} {incr stage} {
    set next [expr {($stage + 1) % $stages}]
    set from $stage_x($stage)
    set to $stage_x($next)
    foreach {out in track} [list -0.7 -2.1 [dict get $track_x $stage] \
                                0.7 2.1 [dict get $track_y $stage]] {
        set x_out [expr {$from + $out}]
        set x_in [expr {$to + $in}]
        rect metal2 [expr {$x_out - 0.15}] 0 [expr {$x_out + 0.15}] $row_top
        rect metal2 [expr {$x_in - 0.15}] 0 [expr {$x_in + 0.15}] [lindex $vring_rail 1]
        via2 $x_out $track
        via2 $x_in $track
        set left [expr {min($x_out, $x_in) - 0.19}]
        set right [expr {max($x_out, $x_in) + 0.19}]
        set extra [expr {$track_length - ($right - $left)}]
        if {$left + $right < $width} {
            set left [expr {$left - $extra}]
        } else {
            set right [expr {$right + $extra}]
        }
        foreach {y a b} $taken {
            if {$y == $track && $left < $b + 0.3 && $a < $right + 0.3} {
                error "tracks overlap at y = $track"
            }
        }
        lappend taken $track $left $right
        rect metal3 $left [expr {$track - 0.19}] $right [expr {$track + 0.19}]
    }
}

# start hold between the left dummy and stage 0; its drain joins the outp bar
# of stage 0 (x0) on metal1
set hold_x [expr {[column_x 0] - $pitch / 2.0}]
set hold_gate [expr {$gate_n + 0.6}]
place $nhold $hold_x [expr {$hold_gate - 1.12}]
set hold_via [expr {$hold_x - 0.65}]
rect locali [expr {$hold_via - 0.085}] [expr {$hold_gate - 0.085}] $hold_x \
    [expr {$hold_gate + 0.085}]
mcon $hold_via $hold_gate
via1 $hold_via $hold_gate
rect metal2 [expr {$hold_via - 0.15}] 0 [expr {$hold_via + 0.15}] $hold_gate
rect metal1 [expr {$hold_x - 0.335}] [expr {[lindex $vss_rail 1] - 0.1}] \
    [expr {$hold_x - 0.105}] 1.6
set drain_x [expr {$hold_x + 0.22}]
rect metal1 [expr {$drain_x - 0.115}] 3.0 [expr {$drain_x + 0.115}] [expr {$bar_outp + 0.16}]
rect metal1 [expr {$drain_x - 0.115}] [expr {$bar_outp - 0.16}] \
    [expr {$stage_x(0) - 1.82}] [expr {$bar_outp + 0.16}]

# core: master row, slave row mirrored below the channel, strings between
cellname create core
load core
box values 0 0 0 0
place core_row 0 0
place core_row 0 [expr {-$channel}] v

# each channel column serves the stage above it: two strings interleaved
# x, y, x, y between a dummy at each end; tops on master inp, outp, outn,
# inn; bottoms joined in pairs onto slave inp and inn
set top_via -0.6
set bar_x -22.9
set bar_y -23.5
for {set index 0} {$index < $stages} {incr index} {
    set centre [column_x $index]
    for {set slot 0} {$slot < 6} {incr slot} {
        set x [expr {$centre + $res_step * ($slot - 2.5)}]
        set res($slot) $x
        place $resistor $x $res_y
    }

    # dummies: both ends on vss, body on the substrate
    foreach slot {0 5} {
        set x $res($slot)
        rect metal1 [expr {$x - 0.295}] -0.6 [expr {$x + 0.295}] 0.5
        rect metal1 [expr {$x - 0.295}] [expr {-$channel - 0.5}] \
            [expr {$x + 0.295}] [expr {-$channel + 0.6}]
    }

    foreach slot {1 2 3 4} {
        set x $res($slot)
        via1 $x $top_via
        rect metal2 [expr {$x - 0.15}] $top_via [expr {$x + 0.15}] 0
    }

    via1 $res(1) $bar_x
    via1 $res(3) $bar_x
    rect metal2 [expr {$res(1) - 0.13}] [expr {$bar_x - 0.16}] \
        [expr {$res(3) + 0.13}] [expr {$bar_x + 0.16}]
    rect metal2 [expr {$res(1) - 0.15}] [expr {-$channel}] \
        [expr {$res(1) + 0.15}] $bar_x
    via1 $res(2) $bar_y
    via1 $res(4) $bar_y
    rect metal2 [expr {$res(2) - 0.13}] [expr {$bar_y - 0.16}] \
        [expr {$res(4) + 0.13}] [expr {$bar_y + 0.16}]
    rect metal2 [expr {$res(4) - 0.15}] [expr {-$channel}] \
        [expr {$res(4) + 0.15}] $bar_y
}

# vss of both rows joined at both ends
lassign $vss_rail low high
foreach x [list 0 [expr {$width - 0.8}]] {
    rect metal1 $x [expr {-$channel - $high}] [expr {$x + 0.8}] $high
}

# hold line from both hold gates to the left edge
set hold_via [expr {[column_x 0] - $pitch / 2.0 - 0.65}]
rect metal2 [expr {$hold_via - 0.15}] [expr {-$channel}] [expr {$hold_via + 0.15}] 0
rect metal2 0 [expr {$res_y - 0.15}] [expr {$hold_via + 0.15}] [expr {$res_y + 0.15}]

# ports
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}
set bottom [expr {-$channel - $row_top}]
for {set stage 0} {$stage < $stages} {incr stage} {
    set x $stage_x($stage)
    foreach {name offset} {x -0.7 y 0.7} {
        set left [expr {$x + $offset - 0.15}]
        set right [expr {$x + $offset + 0.15}]
        pin ${name}m$stage metal2 $left [expr {$row_top - 0.3}] $right $row_top
        pin ${name}s$stage metal2 $left $bottom $right [expr {$bottom + 0.3}]
    }
}
lassign $vring_rail low high
pin vring_m metal1 0 $low 0.8 $high
pin vring_s metal1 0 [expr {-$channel - $high}] 0.8 [expr {-$channel - $low}]
pin vss metal1 0 [expr {$res_y - 1.0}] 0.8 [expr {$res_y - 0.4}]
pin hold metal2 0 [expr {$res_y - 0.15}] 0.3 [expr {$res_y + 0.15}]

gds write $outdir/core.gds
quit -noprompt
