# Grulock VCO layout, differential-to-CMOS buffer tile (Magic, sky130A)

# Coordinates are side a's, in microns. The tile is mirrored about x = 20: side a (x < 20) holds
# bda, bna, bx, ix and ckp, side b bdb, bnb, by, iy and ckn.

# rows
# From the bottom: vss rail, NMOS, a channel of metal3 tracks, PMOS, vdd rail.
set vco_buffer_nmos_top 5.5
set vco_buffer_pmos_bottom 9.2
set vco_buffer_nmos_via 5.29
set vco_buffer_pmos_via 9.62
set vco_buffer_height 14.9

# side a to either side
proc vco_buffer_x {side x} {
    if {$side eq "a"} { return $x }
    return [expr {40.0 - $x}]
}

proc vco_buffer_paint {side layer x1 y1 x2 y2} {
    set from [vco_buffer_x $side $x1]
    set to [vco_buffer_x $side $x2]
    vco_paint $layer [expr {min($from, $to)}] $y1 [expr {max($from, $to)}] $y2
}

# via1 with square enclosures
proc vco_buffer_via1 {side x y} {
    vco_buffer_paint $side metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    vco_buffer_paint $side metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    vco_buffer_paint $side via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc vco_buffer_via2 {side x y} {
    vco_buffer_paint $side metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    vco_buffer_paint $side metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    vco_buffer_paint $side via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# wires centred on a line
proc vco_buffer_vertical {side layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    vco_buffer_paint $side $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc vco_buffer_horizontal {side layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    vco_buffer_paint $side $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# finger cell name
proc vco_buffer_cell {type w} {
    return vco_buffer_$type[string map {. p} $w]
}

# device cells
# Every device is one finger, gate contact on the channel side only, so each source strip runs
# straight to its rail on metal1. The generator interleaves gate contacts of L = 0.15 fingers,
# which would block that.
proc vco_buffer_devices {} {
    foreach w {0.42 1.2 2 4} {
        vco_dev [vco_buffer_cell n $w] sky130_fd_pr__nfet_01v8 [list w $w l 0.15 nf 1 guard 0 botc 0]
    }
    foreach w {0.84 1.2 4} {
        vco_dev [vco_buffer_cell p $w] sky130_fd_pr__pfet_01v8 [list w $w l 0.15 nf 1 guard 0 topc 0]
    }
    vco_dev vco_buffer_pair sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0}
    vco_dev vco_buffer_tail sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 2 guard 0 botc 0}
}

# NMOS finger, source to vss
# Its diffusion top is on the row line.
# Strips are 0.22 either side of the gate; drain is the strip on side "drain" (-1 left, +1 right).
# The generator's finger without a bottom contact sits 0.155 below its origin.
proc vco_buffer_nmos {side inst x w drain} {
    set top $::vco_buffer_nmos_top
    vco_place [vco_buffer_cell n $w] $side$inst [vco_buffer_x $side $x] [expr {$top - $w / 2.0 + 0.155}] \
        [expr {$side eq "a" ? "" : "h"}]
    set source [expr {$x - 0.22 * $drain}]
    vco_buffer_vertical $side metal1 $source 0.9 [expr {$top - $w}] 0.23
    vco_buffer_via1 $side [expr {$x + 0.22 * $drain}] $::vco_buffer_nmos_via
}

# PMOS finger, source to vdd
# Its diffusion bottom is on the row line.
# The generator's finger without a top contact sits 0.18 above its origin.
proc vco_buffer_pmos {side inst x w drain} {
    set bottom $::vco_buffer_pmos_bottom
    vco_place [vco_buffer_cell p $w] $side$inst [vco_buffer_x $side $x] [expr {$bottom + $w / 2.0 - 0.18}] \
        [expr {$side eq "a" ? "" : "h"}]
    set source [expr {$x - 0.22 * $drain}]
    vco_buffer_vertical $side metal1 $source [expr {$bottom + $w}] 13.8 0.23
    vco_buffer_via1 $side [expr {$x + 0.22 * $drain}] $::vco_buffer_pmos_via
}

# shared gate line
proc vco_buffer_gate {side x} {
    vco_buffer_vertical $side metal1 $x 5.66 8.995 0.29
}

# gate tab to via1
proc vco_buffer_tab {side gate x y} {
    vco_buffer_horizontal $side metal1 $y $gate $x 0.32
    vco_buffer_via1 $side $x $y
}

# one half
# Tracks on metal3: ix and iy reach the cross-couple pair at the centre, bna and bnb the far
# pull-down. A half's own net leaves on the lower track of a pair and the far side's arrives on
# the upper; the two swap tracks at x = 20, so each net has the same neighbours as its mirror.
proc vco_buffer_half {side out_inverter in_inverter out_mirror in_mirror} {
    set nmos_via $::vco_buffer_nmos_via
    set pmos_via $::vco_buffer_pmos_via

    # output inverter, ckp
    vco_buffer_nmos $side Mi2n 5.5 2 -1
    vco_buffer_pmos $side Mi2p 5.5 4 -1
    vco_buffer_gate $side 5.5
    vco_buffer_vertical $side metal2 5.28 $nmos_via $pmos_via
    vco_buffer_via2 $side 5.28 $pmos_via
    vco_buffer_vertical $side metal3 5.28 $pmos_via 14.3 0.3

    # first inverter
    vco_buffer_nmos $side Mi1n 7.0 1.2 -1
    vco_buffer_pmos $side Mi1p 7.0 1.2 -1
    vco_buffer_gate $side 7.0
    vco_buffer_vertical $side metal2 6.78 $nmos_via $pmos_via

    # ix to the second inverter's gate and toward the centre
    vco_buffer_tab $side 5.5 6.1 $out_inverter
    vco_buffer_via2 $side 6.1 $out_inverter
    vco_buffer_horizontal $side metal2 $out_inverter 6.1 6.78
    vco_buffer_horizontal $side metal3 $out_inverter 6.1 19.3 0.3

    # bx to the first inverter's gate
    vco_buffer_tab $side 7.0 7.6 $out_inverter
    vco_buffer_horizontal $side metal2 $out_inverter 7.6 9.22

    # cross couple at the centre
    # So ix and iy run side by side for only 4 um.
    vco_buffer_nmos $side Mxn 17.5 0.42 -1
    vco_buffer_pmos $side Mxp 17.5 0.84 -1
    vco_buffer_gate $side 17.5
    vco_buffer_vertical $side metal2 17.28 $nmos_via $pmos_via
    vco_buffer_via2 $side 17.28 $out_inverter
    vco_buffer_tab $side 17.5 18.1 $in_inverter
    vco_buffer_via2 $side 18.1 $in_inverter
    vco_buffer_horizontal $side metal3 $in_inverter 18.1 19.3 0.3

    # pull up, four fingers of the bda mirror
    # Fingers in pairs with their drains facing, so a drain strip has vdd on one side only.
    foreach x {8.5 9.5 10.5 11.5} n {1 2 3 4} drain {1 -1 1 -1} {
        vco_buffer_pmos $side Mpu$n $x 4 $drain
    }
    vco_buffer_horizontal $side metal2 $pmos_via 8.72 11.28

    # pull down, gate from the far side's bnb
    vco_buffer_nmos $side Mnp 9.0 4 1
    vco_buffer_vertical $side metal2 9.22 $nmos_via $pmos_via
    vco_buffer_vertical $side metal1 9.0 5.66 [expr {$in_mirror + 0.16}] 0.29
    vco_buffer_tab $side 9.0 8.4 $in_mirror
    vco_buffer_via2 $side 8.4 $in_mirror
    vco_buffer_horizontal $side metal3 $in_mirror 8.4 19.3 0.3

    # bna mirror, two fingers, and its diode
    foreach x {12.5 13.5} n {1 2} drain {1 -1} {
        vco_buffer_pmos $side Mpn$n $x 4 $drain
    }
    vco_buffer_horizontal $side metal2 $pmos_via 12.72 13.28
    vco_buffer_nmos $side Mnd 12.78 2 1
    vco_buffer_vertical $side metal1 13.0 $::vco_buffer_nmos_top 5.89 0.23
    vco_buffer_vertical $side metal2 13.0 $nmos_via $pmos_via
    vco_buffer_via2 $side 13.0 $out_mirror
    vco_buffer_horizontal $side metal3 $out_mirror 13.0 19.3 0.3

    # bda diode, two fingers
    foreach x {14.5 15.5} n {1 2} drain {1 -1} {
        vco_buffer_pmos $side Mpd$n $x 4 $drain
    }
    vco_buffer_horizontal $side metal2 $pmos_via 14.72 15.78
    foreach x {14.72 15.28} {
        vco_buffer_vertical $side metal1 $x 8.9 $::vco_buffer_pmos_bottom 0.23
    }

    # gates of all eight mirror fingers
    vco_buffer_horizontal $side metal1 8.88 8.355 15.645 0.23

    # input device, gate contact toward its pin
    # Its diffusion sits 0.155 above the origin; the via stack is offset down to clear the strips.
    vco_place vco_buffer_pair ${side}Min [vco_buffer_x $side 16.0] 2.195 [expr {$side eq "a" ? "" : "h"}]
    vco_buffer_paint $side metal1 15.84 1.41 16.16 1.69
    vco_buffer_via1 $side 16.0 1.54
    vco_buffer_via2 $side 16.0 1.54
    vco_buffer_vertical $side metal3 16.0 0.6 1.705 0.3
    vco_buffer_via1 $side 15.78 2.62
    vco_buffer_vertical $side metal2 15.78 2.62 $pmos_via
    vco_buffer_via1 $side 16.22 2.08
}

# a track pair's swap at the centre
# Side a's lower track climbs to the upper on metal3; side a's upper track drops to metal2 and
# passes under it to the lower.
proc vco_buffer_swap {low high} {
    vco_buffer_horizontal a metal3 $low 19.3 20.15 0.3
    vco_buffer_vertical a metal3 20.0 $low $high 0.3
    vco_buffer_horizontal a metal3 $high 19.85 20.7 0.3
    vco_buffer_via2 a 19.3 $high
    vco_buffer_horizontal a metal2 $high 19.3 20.7
    vco_buffer_vertical a metal2 20.7 $low $high
    vco_buffer_via2 a 20.7 $low
}

# the tile
proc vco_buffer_draw {} {
    vco_buffer_devices
    load vco_buffer
    set height $::vco_buffer_height

    # an empty cell, even if a saved one was loaded
    vco_box -1 -1 41 [expr {$height + 1}]
    select area
    delete
    select clear

    # vss rail on a substrate tap
    # Both taps stop short of the tile edges, so that the p-tap's implant stays inside the tile
    # and the n-tap inside the well's 0.18 um overlap; rails, li and well run edge to edge.
    vco_paint metal1 0 0.3 40 1.1
    vco_paint psubdiff 0.27 0.45 39.73 0.95
    vco_paint locali 0 0.4 40 1.0

    # n-well and vdd rail on its tap
    vco_paint nwell 0 8.6 40 14.6
    vco_paint metal1 0 13.6 40 14.4
    vco_paint nsubdiff 0.18 13.75 39.82 14.25
    vco_paint locali 0 13.7 40 14.3
    # tap contacts at a 1 um pitch, so abutting tiles keep it
    for {set i 0} {$i < 40} {incr i} {
        set x [expr {$i + 0.5}]
        vco_paint psubdiffcont [expr {$x - 0.085}] 0.615 [expr {$x + 0.085}] 0.785
        vco_paint nsubdiffcont [expr {$x - 0.085}] 13.915 [expr {$x + 0.085}] 14.085
        vco_paint mcon [expr {$x - 0.085}] 0.615 [expr {$x + 0.085}] 0.785
        vco_paint mcon [expr {$x - 0.085}] 13.915 [expr {$x + 0.085}] 14.085
    }

    # nbuf rail over NMOS
    # It keeps 1.45 um from the nearest crossing track, which would couple ix and iy into the bias.
    vco_paint metal3 0 4.0 40 4.6

    # tail, gate bar down to nbuf
    vco_place vco_buffer_tail Mt 20.0 3.655
    foreach x {19.21 20.79} {
        vco_buffer_vertical a metal1 $x 0.9 1.5 0.23
    }
    vco_paint metal1 19.375 5.66 20.625 5.89
    vco_buffer_via1 a 20.0 5.805
    vco_buffer_vertical a metal2 20.0 4.3 5.805
    vco_buffer_via2 a 20.0 4.3
    vco_buffer_via1 a 20.0 2.08
    vco_buffer_horizontal a metal2 2.08 16.22 23.78

    # halves, crossing tracks and their swaps
    vco_buffer_half a 6.2 6.95 7.6 8.45
    vco_buffer_half b 6.2 6.95 7.6 8.45
    vco_buffer_swap 6.2 6.95
    vco_buffer_swap 7.6 8.45

    # pins
    vco_pin vco_buffer inp metal3 15.7 0 16.3 0.6
    vco_pin vco_buffer inn metal3 23.7 0 24.3 0.6
    vco_pin vco_buffer ckp metal3 4.98 [expr {$height - 0.6}] 5.58 $height
    vco_pin vco_buffer ckn metal3 34.42 [expr {$height - 0.6}] 35.02 $height
    foreach {net y1 y2} {vss 0.3 1.1 vdd 13.6 14.4} {
        set y [expr {($y1 + $y2) / 2.0}]
        vco_buffer_via1 a 0.4 $y
        vco_buffer_via2 a 0.4 $y
        vco_pin vco_buffer $net metal3 0 $y1 0.8 $y2
    }
    vco_pin vco_buffer nbuf metal3 0 4.0 0.8 4.6
    save vco_buffer
}
