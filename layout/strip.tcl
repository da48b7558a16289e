# watcds column strip: four column slices drawn with the kit's device generators

set slices 4
# wide enough for a TopMetal1 shield between the hold plates of neighbouring slices
set pitch 62.0
set axis 30.0
set left_end -22.0
set right_end [expr {$slices * $pitch + 1.0}]
set out build/layout/strip.gds

drc off
snap internal
load strip

# Geometry helpers, all in microns

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

set pending_vias {}

proc via {level x y} {
    lappend ::pending_vias [list $level $x $y]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Vias go in last, so that no later wire paints over a cut.
proc draw_vias {} {
    foreach item $::pending_vias {
        lassign $item level x y
        if {$level == 5} {
            rect metal5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
            continue
        }
        set upper metal[expr {$level + 1}]
        if {$level == 1} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        } else {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x1 - 0.2}] [expr {$y - $half}] [expr {$x2 + 0.2}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y1 - 0.2}] [expr {$x + $half}] [expr {$y2 + 0.2}]
}

# Mirror of a slice coordinate about the slice axis
proc mirror {x} {
    return [expr {2.0 * $::axis - $x}]
}

# Devices

set device_cells [dict create]
set device_count 0

# Places a generated device with its diffusion centred on (x, y). Gates are contacted on
# top only, so source and drain leave downwards and gates upwards.
proc device {type w l nf x y} {
    set key [list $type $w $l $nf]
    if {![dict exists $::device_cells $key]} {
        set probe probe[incr ::device_count]
        box 0 0 0 0
        magic::gencell sg13g2::$type $probe w $w l $l nf $nf \
            viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1
        dict set ::device_cells $key [instance list celldef $probe]
        select cell $probe
        delete
    }
    select clear
    getcell [dict get $::device_cells $key] child 0 0 parent [um $x] [um [expr {$y + 0.095}]]
    select clear
}

proc contact_x {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# Source and drain strips drop on Metal1 to their tracks; the gate bar rises to its track.
proc wire_device {w l nf x y tracks gate_track} {
    set strip_bottom [expr {$y - $w / 2.0 + 0.07}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [contact_x $x $l $nf $k]
        set ty [lindex $tracks $k]
        rect metal1 [expr {$cx - 0.13}] [expr {$ty - 0.2}] [expr {$cx + 0.13}] [expr {$strip_bottom + 0.1}]
        via 1 $cx $ty
    }
    set bar [expr {$y + $w / 2.0 + 0.14}]
    rect metal1 [expr {$x - 0.13}] $bar [expr {$x + 0.13}] [expr {$gate_track + 0.2}]
    via 1 $x $gate_track
}

# Track of the reset side's net for each track of the signal side
proc reset_track {y} {
    foreach {signal reset} $::reset_tracks {
        if {$y == $signal} {
            return $reset
        }
    }
    return $y
}

# One device on the signal side and its mirror on the reset side of the slice
proc device_pair {type w l nf origin x y tracks gate_track} {
    device $type $w $l $nf [expr {$origin + $x}] $y
    wire_device $w $l $nf [expr {$origin + $x}] $y $tracks $gate_track
    set row [lmap track [lreverse $tracks] {reset_track $track}]
    device $type $w $l $nf [expr {$origin + [mirror $x]}] $y
    wire_device $w $l $nf [expr {$origin + [mirror $x]}] $y $row [reset_track $gate_track]
}

proc centre_device {type w l nf origin y tracks gate_track} {
    device $type $w $l $nf [expr {$origin + $::axis}] $y
    wire_device $w $l $nf [expr {$origin + $::axis}] $y $tracks $gate_track
}

# Local wire on the signal side and its mirror
proc hwire_pair {layer y x1 x2 origin {width 0.4}} {
    hwire $layer $y [expr {$origin + $x1}] [expr {$origin + $x2}] $width
    hwire $layer $y [expr {$origin + [mirror $x2]}] [expr {$origin + [mirror $x1]}] $width
}

proc vwire_pair {layer x y1 y2 origin {width 0.4}} {
    vwire $layer [expr {$origin + $x}] $y1 $y2 $width
    vwire $layer [expr {$origin + [mirror $x]}] $y1 $y2 $width
}

proc via_pair {level x y origin} {
    via $level [expr {$origin + $x}] $y
    via $level [expr {$origin + [mirror $x]}] $y
}

# Substrate and well tap strips under a Metal2 rail of the same net
proc tap_rail {kind y x1 x2} {
    if {$kind eq "ptap"} {
        rect hvpsd $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        rect hvpsc [expr {$x1 + 0.3}] [expr {$y - 0.3}] [expr {$x2 - 0.3}] [expr {$y + 0.3}]
    } else {
        rect hvnsd $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        rect hvnsc [expr {$x1 + 0.3}] [expr {$y - 0.3}] [expr {$x2 - 0.3}] [expr {$y + 0.3}]
    }
    rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.45}] [expr {$x2 - 0.2}] [expr {$y + 0.45}]
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.8} {set x [expr {$x + 2.0}]} {
        via 1 $x $y
    }
}

# Rows, bottom to top. Each row's source and drain tracks lie below it, its gate tracks above.

# select row: follower sources onto the buses, and the source hold currents
set y_ptap1 0.7
set y_avdd1 3.5
set y_bus_s 5.0
set y_bus_r 5.8
set y_f1 6.6
set y_row1 12.0
set y_vbp [expr {$y_row1 + 5.6}]
set y_sel [expr {$y_row1 + 6.4}]
set y_sel_b [expr {$y_row1 + 7.2}]

# followers
set y_vss2 [expr {$y_sel_b + 4.0}]
set y_fs [expr {$y_vss2 + 0.8}]
set y_fr [expr {$y_fs + 0.8}]
set y_row2 [expr {$y_fr + 6.0}]
set y_hr2 [expr {$y_row2 + 6.0}]
set y_hold_shield [expr {$y_hr2 + 0.8}]
set y_hs2 [expr {$y_hold_shield + 0.8}]

# hold capacitors, with their bottom plates joined along their lower edges
set y_plates [expr {$y_hr2 + 3.8}]
set y_plates_rail [expr {$y_plates + 0.5}]
set y_caps [expr {$y_plates + 14.5}]
set y_topvia [expr {$y_caps + 13.5 + 1.6}]

# column sink, cascode and clamp
set y_ptap5 [expr {$y_topvia + 2.5}]
set y_avdd5 [expr {$y_ptap5 + 1.2}]
set y_col5 [expr {$y_avdd5 + 0.8}]
set y_ncas [expr {$y_col5 + 0.8}]
set y_row5 [expr {$y_ncas + 3.0}]
set y_vbn [expr {$y_row5 + 2.6}]
set y_vbnc [expr {$y_vbn + 0.8}]
set y_vclamp [expr {$y_vbnc + 0.8}]

# PMOS halves of the sample and crowbar gates. Each gate track holds a signal side net and
# its reset side mirror, so that both sides see the same wiring.
set y_avdd3 [expr {$y_vclamp + 4.0}]
set y_col3 [expr {$y_avdd3 + 1.2}]
set y_h3 [expr {$y_col3 + 0.8}]
set y_row3 [expr {$y_h3 + 1.8}]
set y_cbb3 [expr {$y_row3 + 1.4}]
set y_gate3 [expr {$y_cbb3 + 0.8}]
set y_gate_b3 [expr {$y_gate3 + 0.8}]

# NMOS halves
set y_ptap4 [expr {$y_gate_b3 + 3.0}]
set y_col4 [expr {$y_ptap4 + 1.2}]
set y_h4 [expr {$y_col4 + 0.8}]
set y_row4 [expr {$y_h4 + 1.6}]
set y_gate4 [expr {$y_row4 + 1.4}]
set y_gate_b4 [expr {$y_gate4 + 0.8}]
set y_cbb4 [expr {$y_gate_b4 + 0.8}]
set y_cb4 [expr {$y_cbb4 + 0.8}]

# sample gate rails, kept beyond Magic's 8 um coupling halo from the hold nodes
set y_shs [expr {$y_cb4 + 8.0}]
set y_shs_b [expr {$y_shs + 0.8}]
set y_shr [expr {$y_shs_b + 0.8}]
set y_shr_b [expr {$y_shr + 0.8}]
set y_top [expr {$y_shr_b + 1.5}]

set reset_tracks [list $y_bus_s $y_bus_r]

# Columns of the hold node verticals, the end ties and the crowbar complement pair
set x_hold 25.0
set x_cbb 28.5
set x_shs 22.5
set x_shs_b 21.5
set x_shield [expr {$axis - $pitch / 2.0}]
set x_tie(vss) -12.0
set x_tie(avdd) -13.0

proc slice {origin} {
    foreach name [info globals y_*] {
        upvar #0 $name $name
    }
    upvar #0 axis axis x_hold x_hold x_cbb x_cbb x_shs x_shs x_shs_b x_shs_b x_shield x_shield
    set centre [expr {$origin + $axis}]

    # select row
    device_pair sg13_hv_nmos 4 0.45 2 $origin 5.0 $y_row1 [list $y_f1 $y_bus_s $y_f1] $y_sel
    device_pair sg13_hv_pmos 9 0.4 4 $origin 13.0 $y_row1 \
        [list $y_f1 $y_bus_s $y_f1 $y_bus_s $y_f1] $y_sel_b
    device_pair sg13_hv_pmos 0.75 1 1 $origin 19.0 $y_row1 [list $y_f1 $y_avdd1] $y_vbp
    hwire_pair metal2 $y_f1 [contact_x 5.0 0.45 2 0] 18.31 $origin
    hwire metal2 $y_sel [expr {$origin + 5.0}] [expr {$origin + 55.0}]
    hwire metal2 $y_sel_b [expr {$origin + 13.0}] [expr {$origin + 47.0}]
    rect nwell [expr {$origin + 9.2}] [expr {$y_avdd1 - 1.3}] [expr {$origin + 50.8}] [expr {$y_row1 + 5.3}]
    tap_rail ntap $y_avdd1 [expr {$origin + 10.0}] [expr {$origin + 50.0}]

    # followers, A B B A: signal halves outside, reset halves inside
    foreach {x source gate_track} [list 17.7 fs $y_hs2 25.9 fr $y_hr2] {
        set source_track [expr {$source eq "fs" ? $y_fs : $y_fr}]
        device_pair sg13_hv_pmos 10 0.5 2 $origin $x $y_row2 \
            [list $y_vss2 $source_track $y_vss2] $gate_track
        foreach at [list $x [mirror $x]] sign {-1 1} {
            set device_x [expr {$origin + $at}]
            set tap_x [expr {$device_x + $sign * 2.13}]
            rect hvnsd [expr {$tap_x - 0.5}] [expr {$y_row2 - 5.0}] [expr {$tap_x + 0.5}] [expr {$y_row2 + 5.0}]
            rect hvnsc [expr {$tap_x - 0.2}] [expr {$y_row2 - 4.7}] [expr {$tap_x + 0.2}] [expr {$y_row2 + 4.7}]
            rect metal1 [expr {$tap_x - 0.3}] [expr {$source_track - 0.2}] [expr {$tap_x + 0.3}] [expr {$y_row2 + 4.8}]
            via 1 $tap_x $source_track
            set outer [expr {$tap_x + $sign * 1.3}]
            set inner [expr {$device_x - $sign * 2.1}]
            rect nwell $outer [expr {$y_row2 - 6.0}] $inner [expr {$y_row2 + 6.0}]
        }
    }
    hwire metal2 $y_fs [expr {$origin + 15.57}] [expr {$origin + 44.43}]
    hwire metal2 $y_fr [expr {$origin + 16.5}] [expr {$origin + 43.5}]
    vwire_pair metal3 16.5 $y_f1 $y_fr $origin
    via_pair 2 16.5 $y_f1 $origin
    via 2 [expr {$origin + 16.5}] $y_fs
    via 2 [expr {$origin + 43.5}] $y_fr
    hwire metal2 $y_hs2 [expr {$origin + 17.7}] [expr {$origin + 42.3}]
    hwire metal2 $y_hr2 [expr {$origin + $x_hold}] [expr {$origin + [mirror $x_hold]}]

    # vss track between the follower gate tracks, tied up the axis to the plate rail
    hwire metal2 $y_hold_shield [expr {$origin + 23.5}] [expr {$origin + 36.5}]
    vwire metal3 $centre $y_hold_shield $y_plates_rail
    via 2 $centre $y_hold_shield
    stack $centre $y_plates_rail 3 5

    # hold capacitors; the top plates come out above, the hold verticals run under them
    foreach at [list [expr {$axis - 15.5}] [expr {$axis + 15.5}]] {
        box [um [expr {$origin + $at - 13.5}]] [um [expr {$y_caps - 13.5}]] \
            [um [expr {$origin + $at - 13.5}]] [um [expr {$y_caps - 13.5}]]
        select clear
        magic::gencell sg13g2::cap_cmim cap[incr ::device_count] w 25.8 l 25.8
        select clear
    }
    vwire_pair metal6 $x_hold [expr {$y_caps + 10.0}] $y_topvia $origin 1.8

    # TopMetal1 shields on vss between the plates, on the axis and half a pitch out. The
    # plates face each other across less than Magic's 8 um halo, and without the shield
    # between slices a row's reset sample kicks the next column's held signal.
    vwire_pair metal6 $x_shield $y_plates_rail $y_topvia $origin 1.8
    vwire metal6 $centre $y_plates_rail $y_topvia 1.8
    via_pair 5 $x_shield $y_plates_rail $origin
    via 5 $centre $y_plates_rail
    foreach level {3 4 5} {
        via_pair $level $x_hold $y_topvia $origin
    }
    vwire_pair metal3 $x_hold $y_hr2 $y_h4 $origin
    via 2 [expr {$origin + $x_hold}] $y_hs2
    via 2 [expr {$origin + [mirror $x_hold]}] $y_hr2

    # sink, cascode and clamp, the first two split in mirrored halves
    device_pair sg13_hv_nmos 1 2 1 $origin 22.0 $y_row5 [list $y_ptap5 $y_ncas] $y_vbn
    device_pair sg13_hv_nmos 1 0.5 1 $origin 26.0 $y_row5 [list $y_ncas $y_col5] $y_vbnc
    centre_device sg13_hv_nmos 4 0.5 2 $origin $y_row5 [list $y_avdd5 $y_col5 $y_avdd5] $y_vclamp
    hwire metal2 $y_ncas [expr {$origin + 23.19}] [expr {$origin + 36.81}]
    hwire metal2 $y_col5 [expr {$origin + 26.44}] [expr {$origin + 33.56}]

    # PMOS sample switches, their dummies and the crowbar PMOS
    device_pair sg13_hv_pmos 1 0.4 1 $origin 24.0 $y_row3 [list $y_col3 $y_h3] $y_gate_b3
    device_pair sg13_hv_pmos 0.5 0.4 1 $origin 27.0 $y_row3 [list $y_h3 $y_h3] $y_gate3
    centre_device sg13_hv_pmos 1 0.4 1 $origin $y_row3 [list $y_h3 $y_h3] $y_cbb3
    hwire_pair metal2 $y_h3 24.39 29.61 $origin
    hwire metal2 $y_col3 [expr {$origin + 23.61}] [expr {$origin + 36.39}]
    hwire metal2 $y_cbb3 [expr {$origin + $x_cbb}] [expr {$origin + [mirror $x_cbb]}]

    # NMOS sample switches, dummies, crowbar and its dummies
    device_pair sg13_hv_nmos 1 0.45 1 $origin 24.0 $y_row4 [list $y_col4 $y_h4] $y_gate4
    device_pair sg13_hv_nmos 0.5 0.45 1 $origin 26.0 $y_row4 [list $y_h4 $y_h4] $y_gate_b4
    device_pair sg13_hv_nmos 0.5 0.45 1 $origin 28.0 $y_row4 [list $y_h4 $y_h4] $y_cbb4
    centre_device sg13_hv_nmos 1 0.45 1 $origin $y_row4 [list $y_h4 $y_h4] $y_cb4
    hwire_pair metal2 $y_h4 24.415 29.585 $origin
    hwire metal2 $y_col4 [expr {$origin + 23.585}] [expr {$origin + 36.415}]
    hwire metal2 $y_cbb4 [expr {$origin + 28.0}] [expr {$origin + 32.0}]
    hwire metal2 $y_cb4 $centre $centre
    vwire_pair metal3 $x_cbb $y_cbb3 $y_cbb4 $origin
    via_pair 2 $x_cbb $y_cbb3 $origin
    via_pair 2 $x_cbb $y_cbb4 $origin
    foreach y [list $y_h3 $y_h4] {
        via_pair 2 $x_hold $y $origin
    }

    # sample gate tracks, each side tied up to its own rail
    hwire_pair metal2 $y_gate3 $x_shs 27.0 $origin
    hwire_pair metal2 $y_gate_b3 $x_shs_b 24.0 $origin
    hwire_pair metal2 $y_gate4 $x_shs 24.0 $origin
    hwire_pair metal2 $y_gate_b4 $x_shs_b 26.0 $origin
    foreach {x y_rail y_reset_rail y_low} [list $x_shs $y_shs $y_shr $y_gate3 $x_shs_b $y_shs_b $y_shr_b $y_gate_b3] {
        vwire metal3 [expr {$origin + $x}] $y_low $y_rail
        vwire metal3 [expr {$origin + [mirror $x]}] $y_low $y_reset_rail
        via 2 [expr {$origin + $x}] $y_rail
        via 2 [expr {$origin + [mirror $x]}] $y_reset_rail
    }
    foreach y [list $y_gate3 $y_gate_b3 $y_gate4 $y_gate_b4] {
        foreach x [list $x_shs $x_shs_b] {
            if {($x == $x_shs) == ($y == $y_gate3 || $y == $y_gate4)} {
                via_pair 2 $x $y $origin
            }
        }
    }

    # switching nets enter from the top on the axis, one layer each
    vwire metal3 $centre $y_cb4 $y_top
    via 2 $centre $y_cb4
    vwire metal4 $centre $y_cbb4 $y_top
    stack $centre $y_cbb4 2 4
    vwire metal5 $centre $y_col5 $y_top
    foreach y [list $y_col5 $y_col3 $y_col4] {
        stack $centre $y 2 5
    }
}

for {set index 0} {$index < $slices} {incr index} {
    slice [expr {$index * $pitch}]
}

# Rails across the strip, tied together beyond the left end

tap_rail ptap $y_ptap1 $left_end $right_end
tap_rail ptap $y_ptap5 $left_end $right_end
tap_rail ptap $y_ptap4 $left_end $right_end
set last_well [expr {$slices * $pitch}]
rect nwell $left_end [expr {$y_avdd3 - 1.3}] $right_end [expr {$y_row3 + 1.0}]
tap_rail ntap $y_avdd3 [expr {$left_end + 1.0}] [expr {$right_end - 1.0}]
rect nwell $left_end [expr {$y_avdd1 - 1.3}] [expr {$left_end + 9.0}] [expr {$y_avdd1 + 1.3}]
tap_rail ntap $y_avdd1 [expr {$left_end + 1.0}] [expr {$left_end + 8.0}]

set rails {
    vss ptap1 1.0 avdd avdd1 1.0 bus_s bus_s 0.4 bus_r bus_r 0.4 vbp vbp 0.4
    vss vss2 0.4 vss ptap5 1.0 avdd avdd5 0.4 vbn vbn 0.4 vbnc vbnc 0.4 vclamp vclamp 0.4
    avdd avdd3 1.0 vss ptap4 1.0 shs shs 0.4 shs_b shs_b 0.4 shr shr 0.4 shr_b shr_b 0.4
}
foreach {net name width} $rails {
    set y [set y_$name]
    hwire metal2 $y $left_end $right_end $width
    if {[info exists x_tie($net)]} {
        lappend ties($net) $y
    }
}
hwire metal5 $y_plates_rail $left_end [expr {$right_end - 1.5}] 2.0
lappend ties(vss) $y_plates_rail

foreach net [array names ties] {
    set x $x_tie($net)
    set ys [lsort -real $ties($net)]
    vwire metal3 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {
        via 2 $x $y
    }
}
stack $x_tie(vss) $y_plates_rail 3 5

draw_vias

# Ports

proc port_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

set end_label [expr {$left_end + 0.5}]
foreach {net y} [list vss $y_ptap1 avdd $y_avdd1 bus_s $y_bus_s bus_r $y_bus_r vbp $y_vbp \
        vbn $y_vbn vbnc $y_vbnc vclamp $y_vclamp shs $y_shs shs_b $y_shs_b shr $y_shr shr_b $y_shr_b] {
    port_label $net metal2 $end_label $y
}
for {set index 0} {$index < $slices} {incr index} {
    set centre [expr {$index * $pitch + $axis}]
    port_label col$index metal5 $centre $y_top
    port_label cb$index metal3 $centre $y_top
    port_label cb_b$index metal4 $centre $y_top
    port_label sel$index metal2 $centre $y_sel
    port_label sel_b$index metal2 $centre $y_sel_b
}

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
