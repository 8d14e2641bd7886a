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
set bar_outn 3.25
set bar_outp 4.25
set gate_p 4.5
set input_pad 1.05
set jog 1.6
set vss_rail {0.15 0.6}
set vring_rail {7.95 8.5}

# m3 track row of every ring node, by stage. Tracks that run side by side
# carry nodes close in phase, and the rows below the string heads cross only
# the risers that reach deeper still.
set track_x {0 0.85 1 0.85 2 -3.35 3 0.15 4 -4.05 5 -0.55 6 -3.35}
set track_y {0 -4.05 1 -2.65 2 0.85 3 -2.65 4 -0.55 5 -4.75 6 0.15}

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

# kit devices; the origin of each is the centre of its gate. The ring devices
# carry no metal on their diffusion contacts, which are joined on local
# interconnect instead; the dummies keep the generator's full metal.
proc device {type args} {
    return [magic::gencell_makecell sky130::$type {*}$args guard 0 nf 1 viagate 0]
}
set bare {viasrc 0 viadrn 0}
set pmain [device sky130_fd_pr__pfet_01v8_lvt w 2.8 l 0.5 topc 0 botc 1 {*}$bare]
set paux [device sky130_fd_pr__pfet_01v8_lvt w 1.4 l 0.5 topc 0 botc 1 {*}$bare]
set nmain [device sky130_fd_pr__nfet_01v8 w 1.4 l 0.5 topc 1 botc 1 {*}$bare]
set naux [device sky130_fd_pr__nfet_01v8 w 0.7 l 0.5 topc 1 botc 0 {*}$bare]
set pmain_dummy [device sky130_fd_pr__pfet_01v8_lvt w 2.8 l 0.5 topc 0 botc 1]
set paux_dummy [device sky130_fd_pr__pfet_01v8_lvt w 1.4 l 0.5 topc 0 botc 1]
set nmain_dummy [device sky130_fd_pr__nfet_01v8 w 1.4 l 0.5 topc 1 botc 1]
set naux_dummy [device sky130_fd_pr__nfet_01v8 w 0.7 l 0.5 topc 1 botc 0]
set nhold [device sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 topc 1 botc 0]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
                  w 0.69 l 20 nx 1 guard 0 vias 0]

# columns of a stage: position, gate contact offsets of the pfet and nfet,
# side of the drain (+1 right)
set columns {
    {-2.1 1.54 0.975 1}
    {-0.7 0.84 0.47 -1}
    {0.7 0.84 0.47 1}
    {2.1 1.54 0.975 -1}
}

proc stage_devices {pmain paux nmain naux} {
    global columns gate_n gate_p
    foreach column $columns pfet [list $pmain $paux $paux $pmain] \
        nfet [list $nmain $naux $naux $nmain] {
        lassign $column x offset_p offset_n
        place $pfet $x [expr {$gate_p + $offset_p}]
        place $nfet $x [expr {$gate_n - $offset_n}]
    }
}

# ring stage: inp on column 1, inn on column 4, outp drains on columns 1
# and 2, outn drains on columns 3 and 4, cross-coupled gates on 2 and 3
cellname create core_stage
load core_stage
box values 0 0 0 0
stage_devices $pmain $paux $nmain $naux
lassign $vss_rail vss_low vss_high
lassign $vring_rail vring_low vring_high
set vss_tap [expr {($vss_low + $vss_high) / 2.0 + 0.085}]
set vring_tap [expr {($vring_low + $vring_high) / 2.0 - 0.085}]
foreach column $columns {
    lassign $column x offset_p offset_n side
    rect locali [expr {$x - 0.085}] $gate_n [expr {$x + 0.085}] $gate_p
    set source [expr {$x - $side * 0.395}]
    rect locali [expr {$source - 0.085}] [expr {$gate_p + 0.3}] \
        [expr {$source + 0.085}] $vring_tap
    if {abs($x) > 1} {
        # the bottom gate contact leaves no room for local interconnect
        mcon $source 1.5
        rect metal1 [expr {$source - 0.115}] [expr {$vss_high - 0.1}] \
            [expr {$source + 0.115}] 1.66
    } else {
        # the long source runs of the narrow devices are doubled on metal1
        rect locali [expr {$source - 0.085}] $vss_tap \
            [expr {$source + 0.085}] [expr {$gate_n - 0.5}]
        mcon $source 2.3
        rect metal1 [expr {$source - 0.115}] [expr {$vss_high - 0.1}] \
            [expr {$source + 0.115}] 2.46
        mcon $source 5.6
        rect metal1 [expr {$source - 0.115}] 5.44 \
            [expr {$source + 0.115}] [expr {$vring_low + 0.1}]
    }
}

# drains of each output joined between their two columns
foreach side {-1 1} {
    set strap [expr {$side * 1.4}]
    set left [expr {min($side * 1.095, $side * 1.705) - 0.085}]
    set right [expr {max($side * 1.095, $side * 1.705) + 0.085}]
    rect locali $left 2.575 $right 2.745
    rect locali $left 4.8 $right 4.97
    foreach y {2.66 4.885} {
        mcon $strap $y
        via1 $strap $y
    }
}

# cross-coupled gates, one bar near each gate row
rect metal1 -1.545 [expr {$bar_outp - 0.115}] 0.845 [expr {$bar_outp + 0.115}]
rect metal1 -0.845 [expr {$bar_outn - 0.115}] 1.545 [expr {$bar_outn + 0.115}]
mcon 0.7 $bar_outp
mcon -0.7 $bar_outn

# outputs rise to the outer edge and drop beside the strings; inputs enter
# at the bottom gate contact of the main nfets
foreach side {-1 1} bar [list $bar_outp $bar_outn] {
    set strap [expr {$side * 1.4}]
    set drop [expr {$side * 0.7}]
    set input [expr {$side * 2.1}]
    via1 $strap $bar
    rect metal2 [expr {$strap - 0.15}] [expr {$jog - 0.15}] \
        [expr {$strap + 0.15}] $row_top
    rect metal2 [expr {min($strap, $drop) - 0.15}] [expr {$jog - 0.15}] \
        [expr {max($strap, $drop) + 0.15}] [expr {$jog + 0.15}]
    mcon $input $input_pad
    via1 $input $input_pad
}

# dummy stage: every pfet terminal on vring and every nfet terminal on vss,
# so that LVS drops the shorted devices
cellname create core_stage_dummy
load core_stage_dummy
box values 0 0 0 0
stage_devices $pmain_dummy $paux_dummy $nmain_dummy $naux_dummy
foreach column $columns {
    set x [lindex $column 0]
    rect metal1 [expr {$x - 0.51}] [expr {$gate_p - 0.16}] \
        [expr {$x + 0.51}] [expr {$vring_low + 0.1}]
    rect metal1 [expr {$x - 0.51}] [expr {$vss_high - 0.1}] \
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
rect metal1 0 $vss_low $width $vss_high
rect psd 0.3 $vss_low [expr {$width - 0.3}] $vss_high
foreach layer {psc locali mcon} inset {0.5 0.4 0.5} {
    rect $layer $inset [expr {$vss_tap - 0.17}] [expr {$width - $inset}] $vss_tap
}
rect nwell 0 4.55 $width 8.9
rect metal1 0 $vring_low $width $vring_high
rect nsd 0.3 $vring_low [expr {$width - 0.3}] $vring_high
foreach layer {nsc locali mcon} inset {0.5 0.4 0.5} {
    rect $layer $inset $vring_tap [expr {$width - $inset}] [expr {$vring_tap + 0.17}]
}

# node k runs on its own m3 track from the outputs of stage k to the inputs
# of stage k+1, each track only as long as the link
set taken {}
for {set stage 0} {$stage < $stages} {incr stage} {
    set next [expr {($stage + 1) % $stages}]
    foreach side {-1 1} tracks [list $track_x $track_y] {
        set track [dict get $tracks $stage]
        set bottom [expr {min($track - 0.19, 0)}]
        set x_out [expr {$stage_x($stage) + $side * 0.7}]
        set x_in [expr {$stage_x($next) + $side * 2.1}]
        rect metal2 [expr {$x_out - 0.15}] $bottom [expr {$x_out + 0.15}] [expr {$jog + 0.15}]
        rect metal2 [expr {$x_in - 0.15}] $bottom [expr {$x_in + 0.15}] [expr {$input_pad + 0.16}]
        via2 $x_out $track
        via2 $x_in $track
        set left [expr {min($x_out, $x_in) - 0.19}]
        set right [expr {max($x_out, $x_in) + 0.19}]
        foreach {y a b} $taken {
            if {$y == $track && $left < $b + 0.3 && $a < $right + 0.3} {
                error "tracks overlap at y = $track"
            }
        }
        lappend taken $track $left $right
        rect metal3 $left [expr {$track - 0.15}] $right [expr {$track + 0.15}]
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
rect metal1 [expr {$hold_x - 0.335}] [expr {$vss_high - 0.1}] \
    [expr {$hold_x - 0.105}] 1.6
set drain_x [expr {$hold_x + 0.22}]
rect metal1 [expr {$drain_x - 0.115}] 3.0 [expr {$drain_x + 0.115}] [expr {$bar_outp + 0.115}]
rect metal1 [expr {$drain_x - 0.115}] [expr {$bar_outp - 0.115}] \
    [expr {$stage_x(0) - 1.4}] [expr {$bar_outp + 0.115}]

# core: master row, slave row mirrored below the channel, strings between
cellname create core
load core
box values 0 0 0 0
place core_row 0 0
place core_row 0 [expr {-$channel}] v

# each channel column serves the stage above it: two strings interleaved
# x, y, x, y between a dummy at each end; tops on master inp, outp, outn,
# inn; bottoms joined in pairs onto slave inp and inn
set head 0.6
set bar_x [expr {-$channel + $head}]
set bar_y [expr {-$channel + 1.9}]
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
        rect locali [expr {$x - 0.345}] [expr {-$head}] [expr {$x + 0.345}] $vss_tap
        rect locali [expr {$x - 0.345}] [expr {-$channel - $vss_tap}] \
            [expr {$x + 0.345}] [expr {-$channel + $head}]
    }

    foreach slot {1 2 3 4} {
        set x $res($slot)
        mcon $x [expr {-$head}]
        via1 $x [expr {-$head}]
        rect metal2 [expr {$x - 0.15}] [expr {-$head}] [expr {$x + 0.15}] 0
    }

    # slave end: slot 4 reaches its bar through the resistor head
    foreach slot {1 3} {
        mcon $res($slot) $bar_x
    }
    foreach slot {2 4} {
        mcon $res($slot) $bar_y
    }
    mcon $res(4) $bar_x
    rect metal1 [expr {$res(1) - 0.13}] [expr {$bar_x - 0.115}] \
        [expr {$res(3) + 0.13}] [expr {$bar_x + 0.115}]
    rect metal1 [expr {$res(2) - 0.13}] [expr {$bar_y - 0.115}] \
        [expr {$res(4) + 0.13}] [expr {$bar_y + 0.115}]
    foreach slot {1 4} {
        via1 $res($slot) $bar_x
        rect metal2 [expr {$res($slot) - 0.15}] [expr {-$channel}] \
            [expr {$res($slot) + 0.15}] $bar_x
    }
}

# vss of both rows joined at both ends
foreach x [list 0 [expr {$width - 0.8}]] {
    rect metal1 $x [expr {-$channel - $vss_high}] [expr {$x + 0.8}] $vss_high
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
    foreach {name offset} {x -1.4 y 1.4} {
        set left [expr {$x + $offset - 0.15}]
        set right [expr {$x + $offset + 0.15}]
        pin ${name}m$stage metal2 $left [expr {$row_top - 0.3}] $right $row_top
        pin ${name}s$stage metal2 $left $bottom $right [expr {$bottom + 0.3}]
    }
}
pin vring_m metal1 0 $vring_low 0.8 $vring_high
pin vring_s metal1 0 [expr {-$channel - $vring_high}] 0.8 [expr {-$channel - $vring_low}]
pin vss metal1 0 [expr {$res_y - 1.0}] 0.8 [expr {$res_y - 0.4}]
pin hold metal2 0 [expr {$res_y - 0.15}] 0.3 [expr {$res_y + 0.15}]

gds write $outdir/core.gds
quit -noprompt
