# watcds column slice at a 22 um pitch, with CS over CR, and the array's end cell

set pitch 22.0
set half_height 65.5
set slice_height [expr {2.0 * $half_height}]
set end_height 6.0

drc off
snap internal

# Geometry in microns. Slice coordinates are x from the slice's left edge and d from its
# axis; the half being drawn sets the sign of d (1 for the signal side, -1 for reset).

set origin_x 0.0
set origin_y 0.0
set side 1

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

set drawn {}

proc box_at {layer x1 y1 x2 y2} {
    lappend ::drawn [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# in slice coordinates, d as given
proc R {layer x1 d1 x2 d2} {
    box_at $layer [expr {$::origin_x + $x1}] [expr {$::origin_y + $d1}] \
        [expr {$::origin_x + $x2}] [expr {$::origin_y + $d2}]
}

# in half coordinates, d mirrored on the reset side
proc H {layer x1 d1 x2 d2} {
    R $layer $x1 [expr {$::side * $d1}] $x2 [expr {$::side * $d2}]
}

proc hwire {layer d x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    H $layer [expr {$x1 - 0.2}] [expr {$d - $half}] [expr {$x2 + 0.2}] [expr {$d + $half}]
}

proc vwire {layer x d1 d2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    set low [expr {min($d1, $d2) - 0.2}]
    set high [expr {max($d1, $d2) + 0.2}]
    H $layer [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# Vias go in last, so that no later wire paints over a cut.
set pending_vias {}

proc via {level x d} {
    lappend ::pending_vias [list $level [expr {$::origin_x + $x}] [expr {$::origin_y + $::side * $d}]]
}

proc stack {x d from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $d
    }
}

proc draw_vias {} {
    foreach item $::pending_vias {
        lassign $item level x y
        if {$level >= 5} {
            set pad [expr {$level == 5 ? 0.9 : 0.95}]
            foreach layer [list metal$level metal[expr {$level + 1}]] {
                box_at $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
            }
        } else {
            set lower [expr {$level == 1 ? 0.13 : 0.2}]
            box_at metal$level [expr {$x - $lower}] [expr {$y - 0.2}] [expr {$x + $lower}] [expr {$y + 0.2}]
            box_at metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }

    # Cuts after every pad, because a pad painted over a cut below would erase it.
    foreach item $::pending_vias {
        lassign $item level x y
        set cut [expr {$level == 6 ? 0.95 : ($level == 5 ? 0.45 : 0.13)}]
        box_at via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
    set ::pending_vias {}
}

# Kit cells, generated once and placed by reference

set kit_cells [dict create]

proc kit_cell {type args} {
    set key [list $type {*}$args]
    if {![dict exists $::kit_cells $key]} {
        set probe probe[dict size $::kit_cells]
        box 0 0 0 0
        magic::gencell sg13g2::$type $probe {*}$args
        dict set ::kit_cells $key [instance list celldef $probe]
        select cell $probe
        delete
    }
    select clear
    return [dict get $::kit_cells $key]
}

proc place {cell x y {orientation {}}} {
    getcell $cell child 0 0 parent [um $x] [um $y] {*}$orientation
    select clear
}

# A MOS device with its diffusion centred on (x, d), gated on one end only. Gate "out"
# puts the gate contact on the side away from the axis, "in" on the side towards it.
proc device {type w l nf x d gate} {
    set cell [kit_cell $type w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1]
    set reach [expr {($nf * ($l + 0.38) + 0.38) / 2.0 + ($type eq "sg13_hv_pmos" ? 0.62 : 0.0)}]
    set rise [expr {$w / 2.0 + 0.62}]
    outline [expr {$x - $reach}] [expr {$d - $rise}] [expr {$x + $reach}] [expr {$d + $rise}]
    set up [expr {($gate eq "out") == ($::side > 0)}]
    set y [expr {$::origin_y + $::side * $d}]
    if {$up} {
        place $cell [expr {$::origin_x + $x}] [expr {$y + 0.095}]
    } else {
        place $cell [expr {$::origin_x + $x}] [expr {$y - 0.095}] v
    }
}

# Device outline in half coordinates, which fill keeps clear of
proc outline {x1 d1 x2 d2} {
    set y1 [expr {$::origin_y + $::side * $d1}]
    set y2 [expr {$::origin_y + $::side * $d2}]
    lappend ::drawn [list device [expr {$::origin_x + $x1}] [expr {min($y1, $y2)}] \
        [expr {$::origin_x + $x2}] [expr {max($y1, $y2)}]]
}

proc contact_x {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# Source and drain strips drop on Metal1 to their tracks, the gate bar to its track; each
# ends in a via to Metal2. A track of {} leaves that strip alone.
proc wire_device {w l nf x d gate tracks gate_track} {
    if {$gate eq "out"} {
        set strip_end [expr {$d - $w / 2.0 + 0.07}]
        set bar [expr {$d + $w / 2.0 + 0.34}]
    } else {
        set strip_end [expr {$d + $w / 2.0 - 0.07}]
        set bar [expr {$d - $w / 2.0 - 0.34}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set track [lindex $tracks $k]
        if {$track eq {}} {
            continue
        }
        set cx [contact_x $x $l $nf $k]
        vwire metal1 $cx $strip_end $track 0.26
        via 1 $cx $track
    }
    if {$gate_track ne {}} {
        vwire metal1 $x $bar $gate_track 0.16
        via 1 $x $gate_track
    }
}

proc mos {type w l nf x d gate tracks gate_track} {
    device $type $w $l $nf $x $d $gate
    wire_device $w $l $nf $x $d $gate $tracks $gate_track
}

# Diffusion tie strip with contacts and Metal1, in half coordinates
proc tie {kind x1 d1 x2 d2} {
    set diffusion [expr {$kind eq "ptap" ? "hvpsd" : "hvnsd"}]
    set contact [expr {$kind eq "ptap" ? "hvpsc" : "hvnsc"}]
    H $diffusion $x1 $d1 $x2 $d2
    H $contact [expr {$x1 + 0.1}] [expr {min($d1, $d2) + 0.1}] [expr {$x2 - 0.1}] [expr {max($d1, $d2) - 0.1}]
    H metal1 $x1 $d1 $x2 $d2
}

# Column positions

# follower quarters, the hold node crossing between them and the follower source crossing
set x_left 3.5
set x_right 8.6
set x_cross_hs 5.6
set x_cross_hr 6.5
set x_fs 11.34
set x_fr 12.14
set x_source 10.6

# per-column nets on Metal4, the full height of the slice
set x_cb 12.83
set x_col 13.63
set x_sel 14.43
set x_cb_b 15.23
set x_sel_b 16.03

# risers and the Metal3 verticals that join the two halves
set x_hold 17.0
set x_bus 19.3
set x_avdd 20.6
set x_ncas 0.5
set x_bias {vbn 1.3 vbnc 2.1 vclamp 3.7 vbp 4.5}
set x_plate_tie 3.0

# hold capacitor plates, centred between this slice's shield and the next one's
set shield_width 1.64
set cap_w 17.0
set cap_l 19.55
set cap_x [expr {($shield_width + $pitch) / 2.0}]
set plate_start 12.0

# Tracks, as distance from the axis

set d_gate 0.6
set d_crowbar 1.3
set d_trunk 12.6
set d_vss 13.4
set d_own 14.2
set d_other 15.0
set d_hold 15.8
set d_col 16.6
set d_bus 17.4
set d_ncas 18.2
set rails {shs 24.0 shs_b 24.8 vbn 25.6 vbnc 26.4 vclamp 27.2 vbp 28.0}
set d_sel 28.8
set d_sel_b 29.6
set d_fs_p 40.2
set d_bus_p 41.0
set d_col_p 41.8
set d_hold_p 42.6
set d_avdd 43.6
set d_bus_tm2 6.0
set d_hold_riser 9.5
set d_shield_tie 41.0

proc rail {name} {
    return [dict get $::rails $name]
}

# One half of the slice: the signal side with side 1, its mirror with side -1
proc half {} {
    foreach name [info globals {[dx]_*}] {
        upvar #0 $name $name
    }
    upvar #0 rails rails x_bias x_bias pitch pitch plate_start plate_start

    # follower quarters, each in its own well with the body on its source
    foreach x [list $x_left $x_right] sign {-1 1} track [list $d_own $d_other] {
        mos sg13_hv_pmos 10 0.5 2 $x 6.6 in [list $d_vss $track $d_vss] {}
        set tap [expr {$x + $sign * 1.78}]
        tie ntap [expr {$tap - 0.25}] 1.6 [expr {$tap + 0.25}] 11.6
        vwire metal1 $tap 11.55 $track 0.26
        via 1 $tap $track
        H nwell [expr {min($x - $sign * 1.65, $tap + $sign * 0.87)}] 0.98 \
            [expr {max($x - $sign * 1.65, $tap + $sign * 0.87)}] 12.22
        vwire metal1 $x 1.26 $d_gate 0.26
    }
    hwire metal2 $d_own [expr {$x_left - 1.78}] $x_fs
    hwire metal2 $d_other $x_right $x_fr

    # hold node trunk from the crossing to the riser
    hwire metal2 $d_trunk $x_cross_hs $x_hold

    # crowbar connections and the crowbar complement dummies
    foreach x [list 13.9 16.3] {
        vwire metal1 $x 0.4 $d_crowbar 0.26
        via 1 $x $d_crowbar
    }
    hwire metal2 $d_crowbar 13.9 $x_hold
    via 2 $x_hold $d_crowbar
    mos sg13_hv_nmos 0.5 0.45 1 $x_cb_b 3.0 out [list $d_crowbar $d_crowbar] 4.0
    stack $x_cb_b 4.0 2 4

    # substrate tie on the vss rail, clear of the quarters' strips
    H hvpsd 6.2 12.9 21.6 13.9
    H hvpsc 11.9 13.1 21.3 13.7
    H metal1 11.8 12.95 21.4 13.85
    for {set x 13.5} {$x < 21.0} {set x [expr {$x + 2.0}]} {
        via 1 $x $d_vss
    }
    hwire metal2 $d_vss 0.2 [expr {$pitch - 0.2}]
    stack $x_plate_tie $d_vss 2 5

    # NMOS row: sample switch, its dummy, select, cascode, sink and clamp halves
    mos sg13_hv_nmos 1 0.45 1 2.0 22.5 out [list $d_col $d_hold] [rail shs]
    mos sg13_hv_nmos 0.5 0.45 1 3.6 22.75 out [list $d_hold $d_hold] [rail shs_b]
    mos sg13_hv_nmos 4 0.45 2 6.0 21.0 out [list $d_own $d_bus $d_own] $d_sel
    mos sg13_hv_nmos 1 0.5 1 8.6 22.5 out [list $d_ncas $d_col] [rail vbnc]
    mos sg13_hv_nmos 1 2 1 11.6 22.5 out [list $d_ncas $d_vss] [rail vbn]
    mos sg13_hv_nmos 4 0.5 1 14.6 21.0 out [list $d_col $d_other] [rail vclamp]
    hwire metal2 $d_hold 2.415 $x_hold
    hwire metal2 $d_col 1.585 14.16
    hwire metal2 $d_bus 6.0 $x_bus
    hwire metal2 $d_ncas $x_ncas 10.41
    hwire metal2 $d_other 15.04 $x_avdd
    via 2 $x_hold $d_hold
    via 2 $x_bus $d_bus
    via 2 $x_ncas $d_ncas
    via 2 $x_avdd $d_other
    stack $x_col $d_col 2 4

    # gate rails and the select gates' own tracks
    foreach {name d} $rails {
        hwire metal2 $d 0.2 [expr {$pitch - 0.2}]
    }
    hwire metal2 $d_sel 6.0 $x_sel
    stack $x_sel $d_sel 2 4
    hwire metal2 $d_sel_b 4.8 $x_sel_b
    stack $x_sel_b $d_sel_b 2 4
    foreach {name x} $x_bias {
        via 2 $x [rail $name]
    }

    # PMOS row: select, sample switch, its dummy and the follower source hold
    mos sg13_hv_pmos 9 0.4 4 4.8 34.9 in [list $d_fs_p $d_bus_p $d_fs_p $d_bus_p $d_fs_p] $d_sel_b
    mos sg13_hv_pmos 1 0.4 1 8.0 30.9 in [list $d_col_p $d_hold_p] [rail shs_b]
    mos sg13_hv_pmos 0.5 0.4 1 10.0 30.65 in [list $d_hold_p $d_hold_p] [rail shs]
    mos sg13_hv_pmos 0.75 1 1 13.0 30.775 in [list $d_fs_p {}] [rail vbp]
    vwire metal1 13.69 31.08 $d_avdd 0.26
    hwire metal2 $d_fs_p 3.24 12.31
    hwire metal2 $d_bus_p 4.02 $x_bus
    hwire metal2 $d_col_p 7.61 $x_col
    hwire metal2 $d_hold_p 8.39 $x_hold
    via 2 $x_hold $d_hold_p
    via 2 $x_bus $d_bus_p
    vwire metal3 $x_source $d_own $d_fs_p
    via 2 $x_source $d_own
    via 2 $x_source $d_fs_p
    stack $x_col $d_col_p 2 4
    H nwell 2.3 29.78 14.6 44.72
    tie ntap 3.0 43.1 13.9 44.1
    hwire metal2 $d_avdd 0.2 [expr {$pitch - 0.2}] 1.0
    for {set x 3.5} {$x < 13.6} {set x [expr {$x + 2.0}]} {
        via 1 $x $d_avdd
    }
    via 2 $x_avdd $d_avdd

    # risers: the hold plate down to Metal3, and the bus up from Metal3 to TopMetal2
    stack $x_hold $d_hold_riser 3 6
    H metal6 [expr {$x_hold - 0.9}] [expr {$d_hold_riser - 0.9}] [expr {$x_hold + 0.9}] [expr {$plate_start + 1.2}]
    vwire metal3 $x_hold $d_crowbar $d_hold_p
    stack $x_bus $d_bus_tm2 3 7
    vwire metal3 $x_bus $d_bus_tm2 $d_bus_p

    # hold capacitors, two stacked devices with one top plate
    set cap [kit_cell cap_cmim w $::cap_w l $::cap_l]
    set cap_height [expr {$::cap_l + 1.2}]
    foreach k {0 1} {
        set centre [expr {$plate_start + ($k + 0.5) * $cap_height}]
        place $cap [expr {$::origin_x + $::cap_x}] [expr {$::origin_y + $::side * $centre}]
    }
    set joint [expr {$plate_start + $cap_height}]
    set plate_half [expr {$::cap_w / 2.0 - 0.2}]
    H metal6 [expr {$::cap_x - $plate_half}] [expr {$joint - 0.8}] [expr {$::cap_x + $plate_half}] [expr {$joint + 0.8}]

    # shield tie to the bottom plate
    H metal5 0.2 [expr {$d_shield_tie - 0.9}] [expr {$::cap_x - $::cap_w / 2.0 - 0.3}] [expr {$d_shield_tie + 0.9}]
    via 5 0.92 $d_shield_tie
}

# Slice with its axis at (x, y)
proc slice {x y} {
    foreach name [info globals {[dx]_*}] {
        upvar #0 $name $name
    }
    upvar #0 x_bias x_bias pitch pitch half_height half_height shield_width shield_width
    set ::origin_x $x
    set ::origin_y $y

    foreach ::side {1 -1} {
        half
    }
    set ::side 1

    # follower gates: hs and hr cross between the quarters on Metal3
    via 1 $x_left $d_gate
    hwire metal2 $d_gate $x_left $x_cross_hs
    via 2 $x_cross_hs $d_gate
    via 1 $x_right $d_gate
    hwire metal2 $d_gate $x_cross_hr $x_right
    via 2 $x_cross_hr $d_gate
    via 1 $x_right -$d_gate
    hwire metal2 -$d_gate $x_cross_hs $x_right
    via 2 $x_cross_hs -$d_gate
    hwire metal1 -$d_gate $x_left $x_cross_hr 0.26
    vwire metal1 $x_cross_hr -$d_gate -1.4 0.26
    stack $x_cross_hr -1.4 1 3
    vwire metal3 $x_cross_hs -$d_gate $d_trunk
    vwire metal3 $x_cross_hr -$d_trunk $d_gate
    via 2 $x_cross_hs $d_trunk
    via 2 $x_cross_hr -$d_trunk
    foreach d [list $d_trunk -$d_trunk] {
        via 2 $x_hold $d
    }

    # follower sources: the own side's source runs nearer the quarters in each half, so fs
    # and fr trade places at the axis, fs on Metal3 and fr over it on Metal4
    vwire metal3 $x_fs 0 $d_own
    hwire metal3 0 $x_fs $x_fr
    vwire metal3 $x_fr -$d_other 0
    vwire metal3 $x_fr 0.8 $d_other
    vwire metal4 $x_fr 0 0.8
    hwire metal4 0 $x_fs $x_fr
    vwire metal4 $x_fs -0.8 0
    vwire metal3 $x_fs -$d_own -0.8
    via 3 $x_fr 0.8
    via 3 $x_fs -0.8
    via 2 $x_fs $d_own
    via 2 $x_fr -$d_other
    via 2 $x_fr $d_other
    via 2 $x_fs -$d_own

    # crowbar pair on the axis, turned so that hs is above and hr below
    place [kit_cell sg13_hv_nmos w 1 l 0.45 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1] \
        [expr {$x + 13.6 - 0.095}] $y 270
    place [kit_cell sg13_hv_pmos w 1 l 0.4 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1] \
        [expr {$x + 16.03 - 0.095}] $y 270
    outline 12.6 -1.0 17.2 1.0
    R metal1 12.7 -0.2 12.96 0.2
    stack $x_cb 0 1 4
    R metal1 15.1 -0.2 15.36 0.2
    stack $x_cb_b 0 1 4
    R nwell 14.91 -1.65 18.7 1.65
    tie ntap 17.55 -1.0 18.05 1.0
    via 1 17.8 0
    hwire metal2 0 17.8 $x_avdd
    via 2 $x_avdd 0

    # verticals that join the halves
    vwire metal3 $x_ncas -$d_ncas $d_ncas
    vwire metal3 $x_avdd -$d_avdd $d_avdd
    foreach {name position} $x_bias {
        set d [rail $name]
        vwire metal3 $position -$d $d
    }
    foreach position [list $x_cb $x_col $x_sel $x_cb_b $x_sel_b] {
        vwire metal4 $position [expr {0.2 - $half_height}] [expr {$half_height - 0.2}]
    }

    # TopMetal1 shield on this slice's left edge, tied to the TopMetal2 vss stripes
    R metal6 0 -$half_height $shield_width $half_height
    foreach d {0 10.5 -10.5 60.0 -60.0} {
        via 6 0.95 $d
    }

    # TopMetal2: vss on the axis and beside the buses, and at both ends
    set band_end [expr {$half_height - 11.5}]
    foreach {d1 d2} [list -2.5 2.5 4.5 7.5 -7.5 -4.5 9.5 11.5 -11.5 -9.5 $band_end $half_height \
            -$half_height -$band_end] {
        R metal7 0 $d1 $pitch $d2
    }
}

# End cell: substrate tie under a vss rail, tied up to each slice's shield
proc end_cell {x y columns} {
    set ::origin_x $x
    set ::origin_y $y
    set ::side 1
    set width [expr {$columns * $::pitch}]
    tie ptap 0.3 0.3 [expr {$width - 0.3}] 3.1
    hwire metal2 2.5 0.2 [expr {$width - 0.2}] 1.0
    for {set position 1.0} {$position < $width} {set position [expr {$position + 2.0}]} {
        via 1 $position 2.5
    }
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$column * $::pitch}]
        stack [expr {$left + 1.0}] 4.5 2 6
        vwire metal2 [expr {$left + 1.0}] 2.5 4.5
        R metal6 $left 3.6 [expr {$left + 1.9}] $::end_height
    }
}

# Ports

proc port_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Array of columns over one end cell, with its ports
proc draw_array {columns} {
    global pitch half_height end_height rails
    end_cell 0 0 $columns
    set axis [expr {$end_height + $half_height}]
    for {set column 0} {$column < $columns} {incr column} {
        slice [expr {$column * $pitch}] $axis
    }
    draw_vias
    draw_fill $columns $axis

    set top [expr {$axis + $half_height - 0.5}]
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$column * $pitch}]
        foreach {net position} [list col $::x_col cb $::x_cb cb_b $::x_cb_b sel $::x_sel sel_b $::x_sel_b] {
            port_label $net$column metal4 [expr {$left + $position}] $top
        }
    }
    foreach {net sign} {shs 1 shs_b 1 vbn 1 vbnc 1 vclamp 1 vbp 1} {
        port_label $net metal2 0.3 [expr {$axis + [dict get $rails $net]}]
    }
    foreach {net signal} {shr shs shr_b shs_b} {
        port_label $net metal2 0.3 [expr {$axis - [dict get $rails $signal]}]
    }
    port_label bus_s metal7 0.5 [expr {$axis + 6.0}]
    port_label bus_r metal7 0.5 [expr {$axis - 6.0}]
    port_label avdd metal2 0.5 [expr {$axis + $::d_avdd}]
    port_label vss metal2 0.5 [expr {$end_height > 0 ? 2.5 : 0}]
}

# TopMetal2 blockage over the plates, for the LEF abstract only
proc blocks_over_plates {columns} {
    set axis [expr {$::end_height + $::half_height}]
    set plate_end [expr {$::plate_start + 2.0 * ($::cap_l + 1.2)}]
    set left [expr {$::cap_x - $::cap_w / 2.0 - 0.6}]
    set right [expr {$::cap_x + $::cap_w / 2.0 + 0.6}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $::pitch}]
        foreach sign {1 -1} {
            box_at obsm7 [expr {$x + $left}] [expr {$axis + $sign * $::plate_start}] \
                [expr {$x + $right}] [expr {$axis + $sign * $plate_end}]
        }
    }
}

# Fill

# Boxes drawn in the slice whose axis is at (x, y), in slice coordinates, sorted into the
# classes that fill must keep clear of
proc occupancy {x y} {
    set classes {
        feol {nwell hvpsd hvnsd hvpsc hvnsc device poly polycont}
        well {nwell}
        metal1 {metal1 via1 device}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
        metal4 {metal4 via3 via4}
    }
    set result [dict create]
    foreach {class layers} $classes {
        dict set result $class {}
    }
    set left [expr {$x - 2.0}]
    set right [expr {$x + $::pitch + 2.0}]
    foreach item $::drawn {
        lassign $item layer x1 y1 x2 y2
        if {$x2 < $left || $x1 > $right || abs($y1 - $y) > $::half_height + 1.0} {
            continue
        }
        foreach {class layers} $classes {
            if {$layer in $layers} {
                dict lappend result $class [list [expr {$x1 - $x}] [expr {$y1 - $y}] [expr {$x2 - $x}] [expr {$y2 - $y}]]
            }
        }
    }
    return $result
}

proc clear_of {boxes x1 d1 x2 d2 space} {
    foreach item $boxes {
        lassign $item bx1 bd1 bx2 bd2
        if {$bx1 < $x2 + $space && $bx2 > $x1 - $space && $bd1 < $d2 + $space && $bd2 > $d1 - $space} {
            return 0
        }
    }
    return 1
}

proc inside_any {boxes x1 d1 x2 d2 margin} {
    foreach item $boxes {
        lassign $item bx1 bd1 bx2 bd2
        if {$x1 >= $bx1 + $margin && $x2 <= $bx2 - $margin && $d1 >= $bd1 + $margin && $d2 <= $bd2 - $margin} {
            return 1
        }
    }
    return 0
}

# A box in the signal half and its mirror, so that fill is symmetric about the axis
proc both_halves {x1 d1 x2 d2} {
    return [list [list $x1 $d1 $x2 $d2] [list $x1 [expr {-$d2}] $x2 [expr {-$d1}]]]
}

# Fill pattern of one slice, as a list of {layer x1 d1 x2 d2} in slice coordinates plus
# {via level x d}. Substrate units are a ptap with its contacts and Metal1, beside a poly
# bar; wells get contactless ntap. Metal2 to Metal4 tiles are kept only where a via chain
# ties them to a unit's Metal1 or to a plate's bottom plate.
proc fill_pattern {x y} {
    set occupied [occupancy $x $y]
    set shapes {}
    set plate_low [expr {$::plate_start + 0.6}]
    set plate_high [expr {$::plate_start + 2.0 * ($::cap_l + 1.2) - 0.6}]
    set plate_left [expr {$::cap_x - $::cap_w / 2.0}]
    set plate_right [expr {$::cap_x + $::cap_w / 2.0}]

    # substrate units
    set existing [dict get $occupied feol]
    set wells [dict get $occupied well]
    set feol {}
    set metal1 [dict get $occupied metal1]
    set units {}
    for {set d 0.3} {$d <= $::half_height - 3.0} {set d [expr {$d + 0.25}]} {
        for {set x 0.3} {$x <= $::pitch - 4.25} {set x [expr {$x + 0.25}]} {
            set fits 1
            foreach box [both_halves $x $d [expr {$x + 3.95}] [expr {$d + 2.6}]] {
                if {![clear_of $feol {*}$box 0.5] || ![clear_of $existing {*}$box 0.8] || ![clear_of $wells {*}$box 0.8]} {
                    set fits 0
                    break
                }
            }
            if {!$fits} {
                continue
            }
            set reach 0.0
            foreach width {3.85 2.3} {
                set clear 1
                foreach box [both_halves $x $d [expr {$x + $width + 0.1}] [expr {$d + 2.6}]] {
                    if {![clear_of $metal1 {*}$box 0.3]} {
                        set clear 0
                    }
                }
                if {$clear} {
                    set reach $width
                    break
                }
            }
            foreach box [both_halves $x $d [expr {$x + 3.95}] [expr {$d + 2.6}]] {
                lappend feol $box
            }
            foreach box [both_halves $x $d [expr {$x + 2.4}] [expr {$d + 2.6}]] {
                lappend shapes [list psd {*}$box]
            }
            foreach box [both_halves [expr {$x + 2.75}] $d [expr {$x + 3.95}] [expr {$d + 2.6}]] {
                lappend shapes [list poly {*}$box]
            }
            if {$reach > 0} {
                foreach box [both_halves [expr {$x + 0.3}] [expr {$d + 0.3}] [expr {$x + 2.1}] [expr {$d + 2.3}]] {
                    lappend shapes [list psc {*}$box]
                }
                foreach box [both_halves [expr {$x + 0.1}] [expr {$d + 0.1}] [expr {$x + $reach}] [expr {$d + 2.5}]] {
                    lappend shapes [list metal1 {*}$box]
                    lappend metal1 $box
                    lappend units $box
                }
            }
        }
    }

    # contactless substrate ties where a whole unit does not fit
    foreach size {1.6 1.0} {
        for {set d 0.3} {$d <= $::half_height - 0.4 - $size} {set d [expr {$d + 0.25}]} {
            for {set x 0.3} {$x <= $::pitch - 0.3 - $size} {set x [expr {$x + 0.25}]} {
                set fits 1
                foreach box [both_halves $x $d [expr {$x + $size}] [expr {$d + $size}]] {
                    if {![clear_of $feol {*}$box 0.5] || ![clear_of $existing {*}$box 0.8] || ![clear_of $wells {*}$box 0.8]} {
                        set fits 0
                        break
                    }
                }
                if {$fits} {
                    foreach box [both_halves $x $d [expr {$x + $size}] [expr {$d + $size}]] {
                        lappend shapes [list psd {*}$box]
                        lappend feol $box
                    }
                }
            }
        }
    }

    # contactless well ties in the PMOS row's well, then poly bars wherever there is room
    set others [concat $feol [lsearch -all -inline -not -exact $existing {}]]
    foreach box $wells {
        set others [lsearch -all -inline -not -exact $others $box]
    }
    for {set d 0.3} {$d <= $::half_height - 2.4} {set d [expr {$d + 0.25}]} {
        for {set x 0.3} {$x <= $::pitch - 2.3} {set x [expr {$x + 0.25}]} {
            set fits 1
            foreach box [both_halves $x $d [expr {$x + 2.0}] [expr {$d + 2.0}]] {
                if {![inside_any $wells {*}$box 0.8] || ![clear_of $others {*}$box 0.8]} {
                    set fits 0
                    break
                }
            }
            if {$fits} {
                foreach box [both_halves $x $d [expr {$x + 2.0}] [expr {$d + 2.0}]] {
                    lappend shapes [list nsd {*}$box]
                    lappend others $box
                    lappend feol $box
                }
            }
        }
    }
    foreach {width height} {0.8 2.0 0.5 1.0} {
        for {set d 0.3} {$d <= $::half_height - 0.4 - $height} {set d [expr {$d + 0.25}]} {
            for {set x 0.3} {$x <= $::pitch - 0.3 - $width} {set x [expr {$x + 0.25}]} {
                set fits 1
                foreach box [both_halves $x $d [expr {$x + $width}] [expr {$d + $height}]] {
                    if {![clear_of $others {*}$box 0.35]} {
                        set fits 0
                        break
                    }
                }
                if {$fits} {
                    foreach box [both_halves $x $d [expr {$x + $width}] [expr {$d + $height}]] {
                        lappend shapes [list poly {*}$box]
                        lappend others $box
                    }
                }
            }
        }
    }

    # Metal1 to Metal4 tiles, large ones first
    set tiles [dict create]
    foreach level {1 2 3 4} {
        set boxes [dict get $occupied metal$level]
        if {$level == 1} {
            set boxes $metal1
        }
        set space [dict get {1 0.3 2 0.4 3 0.5 4 0.6} $level]
        dict set tiles $level {}
        set sizes {8.0 6.0 4.0 4.0 2.6 2.0}
        if {$level == 1} {
            lappend sizes 1.2 1.2
        }
        foreach {width height} $sizes {
            for {set d 0.3} {$d <= $::half_height - 0.4 - $height} {set d [expr {$d + 0.5}]} {
                for {set x 0.3} {$x <= $::pitch - 0.3 - $width} {set x [expr {$x + 0.5}]} {
                    set fits 1
                    foreach box [both_halves $x $d [expr {$x + $width}] [expr {$d + $height}]] {
                        if {![clear_of $boxes {*}$box $space]} {
                            set fits 0
                            break
                        }
                    }
                    if {$fits} {
                        foreach box [both_halves $x $d [expr {$x + $width}] [expr {$d + $height}]] {
                            lappend boxes $box
                            dict lappend tiles $level $box
                        }
                    }
                }
            }
        }
    }

    # ties: Metal4 to the bottom plate, then down and up through overlaps
    # The vss rails beside the quarters anchor the chains too.
    set rails {}
    foreach sign {1 -1} {
        lappend rails [list 0.0 [expr {$sign * $::d_vss - 0.2}] $::pitch [expr {$sign * $::d_vss + 0.2}]]
    }
    set tied [dict create 1 $units 2 $rails 3 {} 4 {} 5 {}]
    set vias {}
    foreach box [dict get $tiles 4] {
        lassign $box x1 d1 x2 d2
        set ox1 [expr {max($x1, $plate_left + 0.6)}]
        set ox2 [expr {min($x2, $plate_right - 0.6)}]
        set od1 [expr {max(abs($d1), abs($d2)) > $plate_high ? $plate_high : max(abs($d1), abs($d2))}]
        set od2 [expr {min(abs($d1), abs($d2)) < $plate_low ? $plate_low : min(abs($d1), abs($d2))}]
        if {$ox2 - $ox1 >= 0.4 && $od1 - $od2 >= 0.4} {
            set sign [expr {$d1 + $d2 > 0 ? 1 : -1}]
            dict lappend tied 4 $box
            lappend vias [list 4 [expr {($ox1 + $ox2) / 2.0}] [expr {$sign * ($od1 + $od2) / 2.0}]]
        }
    }
    for {set pass 0} {$pass < 3} {incr pass} {
        foreach level {1 2 3 4 3 2 1} {
            foreach box [dict get $tiles $level] {
                if {$box in [dict get $tied $level]} {
                    continue
                }
                foreach neighbour {-1 1} {
                    set other [expr {$level + $neighbour}]
                    if {$other < 1 || $other > 4} {
                        continue
                    }
                    set found {}
                    foreach candidate [dict get $tied $other] {
                        lassign $box x1 d1 x2 d2
                        lassign $candidate cx1 cd1 cx2 cd2
                        set ox1 [expr {max($x1, $cx1)}]
                        set ox2 [expr {min($x2, $cx2)}]
                        set od1 [expr {max($d1, $cd1)}]
                        set od2 [expr {min($d2, $cd2)}]
                        if {$ox2 - $ox1 >= 0.4 && $od2 - $od1 >= 0.4} {
                            set found [list [expr {($ox1 + $ox2) / 2.0}] [expr {($od1 + $od2) / 2.0}]]
                            break
                        }
                    }
                    if {$found ne {}} {
                        dict lappend tied $level $box
                        lappend vias [list [expr {min($level, $other)}] {*}$found]
                        break
                    }
                }
            }
        }
    }
    foreach level {1 2 3 4} {
        foreach box [dict get $tied $level] {
            if {$box in $units || $box in $rails} {
                continue
            }
            lappend shapes [list metal$level {*}$box]
        }
        puts "fill: Metal$level [llength [dict get $tied $level]] of [llength [dict get $tiles $level]] tiles tied"
    }
    return [list $shapes $vias]
}

# Paints one slice's fill pattern into every slice of the array
proc draw_fill {columns axis} {
    lassign [fill_pattern $::pitch $axis] shapes vias
    set ::side 1
    for {set column 0} {$column < $columns} {incr column} {
        set ::origin_x [expr {$column * $::pitch}]
        set ::origin_y $axis
        foreach item $shapes {
            R {*}$item
        }
        foreach item $vias {
            via {*}$item
        }
    }
    draw_vias
}
