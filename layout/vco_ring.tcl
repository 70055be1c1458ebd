# Grulock VCO ring row (Magic, sky130A): delay cells, replica half cell, ring node bus
# Every cell of the row shares one frame: a 40 um slice, drawn at (0, 0) of its parent, so
# the coordinates below are the slice's own.

# saved shapes by layer, in um
proc vco_ring_shapes {name} {
    set file [open $name.mag]
    set scale 0.01
    set layer ""
    set shapes {}
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]
        }
    }
    close $file
    return $shapes
}

proc vco_ring_bbox {rects} {
    set box [lindex $rects 0]
    foreach r $rects {
        set box [list [expr {min([lindex $box 0], [lindex $r 0])}] [expr {min([lindex $box 1], [lindex $r 1])}] \
                     [expr {max([lindex $box 2], [lindex $r 2])}] [expr {max([lindex $box 3], [lindex $r 3])}]]
    }
    return $box
}

proc vco_ring_touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# touching pieces, one box a terminal
proc vco_ring_terminals {rects} {
    set boxes $rects
    set merged 1
    while {$merged} {
        set merged 0
        for {set i 0} {$i < [llength $boxes] && !$merged} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $boxes]} {incr j} {
                if {[vco_ring_touch [lindex $boxes $i] [lindex $boxes $j]]} {
                    lset boxes $i [vco_ring_bbox [list [lindex $boxes $i] [lindex $boxes $j]]]
                    set boxes [lreplace $boxes $j $j]
                    set merged 1
                    break
                }
            }
        }
    }
    return $boxes
}

# kit device, diffusion and terminals
proc vco_ring_device {name type params} {
    vco_dev $name $type $params
    set shapes [vco_ring_shapes $name]
    set diffusion {}
    foreach layer {ndiff ndiffc nmos pdiff pdiffc pmos} {
        if {[dict exists $shapes $layer]} { lappend diffusion {*}[dict get $shapes $layer] }
    }
    set metal [concat [dict get $shapes metal1] [dict get $shapes viali]]
    set ::vco_ring_device($name) [list [vco_ring_bbox $diffusion] [vco_ring_terminals $metal]]
}

# getcell's turn, 90 clockwise
proc vco_ring_turn {rect orient} {
    lassign $rect x1 y1 x2 y2
    switch -- $orient {
        ""  { return $rect }
        90  { return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] }
    }
}

# A device with its diffusion's lower left at (x, y). Returns its source and drain strips (left
# to right, or bottom to top when turned) and its gate pads.
proc vco_ring_put {name inst x y {orient ""}} {
    lassign $::vco_ring_device($name) diffusion terminals
    lassign [vco_ring_turn $diffusion $orient] dx1 dy1 dx2 dy2
    set ox [expr {$x - $dx1}]
    set oy [expr {$y - $dy1}]
    vco_place $name $inst $ox $oy $orient
    set placed [list [expr {$dx1 + $ox}] [expr {$dy1 + $oy}] [expr {$dx2 + $ox}] [expr {$dy2 + $oy}]]
    set strips {}
    set gates {}
    foreach t $terminals {
        lassign [vco_ring_turn $t $orient] x1 y1 x2 y2
        set r [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
        if {[vco_ring_touch $r $placed]} { lappend strips $r } else { lappend gates $r }
    }
    set axis [expr {$orient eq "" ? 0 : 1}]
    return [list [lsort -real -index $axis $strips] [lsort -real -index $axis $gates]]
}

proc vco_ring_centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# via1, pads long along y or x
proc vco_ring_via1 {x y {long y}} {
    set a [expr {$long eq "y" ? 0.13 : 0.16}]
    set b [expr {$long eq "y" ? 0.16 : 0.13}]
    vco_paint metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    vco_paint metal2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    vco_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc vco_ring_via2 {x y} {
    vco_paint metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    vco_paint metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    vco_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal2 wire, 0.26 wide
proc vco_ring_wire2 {x1 y1 x2 y2} {
    vco_paint metal2 [expr {min($x1, $x2) - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {max($x1, $x2) + 0.13}] [expr {max($y1, $y2) + 0.13}]
}

# strip extended to y
proc vco_ring_extend {rect y} {
    lassign $rect x1 y1 x2 y2
    vco_paint metal1 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
}

# kit devices
proc vco_ring_devices {} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    # Tail mirrors in 10 um fingers, gates contacted on top only so the sources drop to the rail.
    foreach fingers {1 2 4 8} {
        vco_ring_device vco_ring_long$fingers $nfet [list w 10 l 2 nf $fingers guard 0 botc 0]
    }
    foreach width {1 2 4} {
        vco_ring_device vco_ring_switch$width $nfet [list w $width l 0.15 nf 1 guard 0 botc 0]
    }
    vco_ring_device vco_ring_pair $nfet {w 6 l 0.15 nf 1 guard 0 botc 0}
    vco_ring_device vco_ring_skip $nfet {w 2 l 0.25 nf 1 guard 0 botc 0}
    vco_ring_device vco_ring_load $pfet {w 4 l 0.15 nf 1 guard 0 botc 0}
    vco_ring_device vco_ring_return $pfet {w 4 l 0.25 nf 1 guard 0 botc 0}
}

# mirror row, y 1.3 to 11.3
proc vco_ring_long {fingers inst x} {
    lassign [vco_ring_put vco_ring_long$fingers $inst $x 1.3] strips gates
    set drains {}
    set index 0
    foreach strip $strips {
        if {[incr index] % 2} {
            vco_ring_extend $strip 0.4
        } else {
            set centre [lindex [vco_ring_centre $strip] 0]
            vco_ring_via1 $centre 10.9
            lappend drains $centre
        }
    }
    if {[llength $drains] > 1} {
        vco_ring_wire2 [lindex $drains 0] 10.9 [lindex $drains end] 10.9
    }
    return $gates
}

# band leg, switch turned flat
proc vco_ring_leg {name fingers width xlong xswitch xdrop} {
    load $name -silent
    set gates [vco_ring_long $fingers XMtb $xlong]
    lassign [vco_ring_put vco_ring_switch$width XMsw $xswitch 12.2 90] strips pads

    # source to the mirror's drains
    set y [lindex [vco_ring_centre [lindex $strips 0]] 1]
    vco_ring_wire2 $xdrop 10.9 $xdrop $y
    vco_ring_via1 $xdrop $y x

    # drain up to the tail bus
    lassign [lindex $strips 1] x1 y1 x2 y2
    vco_paint metal1 $x1 $y1 [expr {$x1 + 0.3}] 13.5

    # gate via for band rail
    lassign [vco_ring_centre [lindex $pads 0]] gx gy
    vco_ring_via1 $gx $gy
    set ::vco_ring_band($name) [list $gx $gy]
    save $name
    return $gates
}

# stage tail
proc vco_ring_tail {} {
    set gates [concat \
        [vco_ring_leg vco_leg4 4 4 20.555 24.0 25.0] \
        [vco_ring_leg vco_leg2 2 2 30.605 31.3 33.04] \
        [vco_ring_leg vco_leg1 1 1 36.075 37.9 38.51]]
    load vco_tail -silent
    lappend gates {*}[vco_ring_long 8 XMtb 1.345]
    foreach leg {vco_leg4 vco_leg2 vco_leg1} index {2 1 0} {
        vco_place $leg Xleg$index 0 0
    }
    lassign [vco_ring_bbox $gates] x1 y1 x2 y2
    vco_paint metal1 $x1 $y1 $x2 $y2

    # band 0 drains to the bus
    vco_ring_wire2 10 10.9 10 13.5
    vco_ring_via1 10 13.5
    vco_paint metal1 1.6 13.3 39.0 13.7
    save vco_tail
}

# metal3 rail centres, pin order
array set ::vco_ring_rail {vbp 20 ptune 18 nfast 16 ib 14 bandg0 12 bandg1 10 bandg2 8 rep 6 vring 4 vss 2}

# from a via1 to its rail
proc vco_ring_riser {net x y} {
    set rail $::vco_ring_rail($net)
    vco_ring_wire2 $x $y $x $rail
    vco_ring_via2 $x $rail
}

# tap strip under a rail
proc vco_ring_tap {diffusion contact y1 y2 x1 x2} {
    set y [expr {($y1 + $y2) / 2.0}]
    vco_paint metal1 0 $y1 40 $y2
    vco_paint $diffusion $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
    vco_paint li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    vco_paint $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    vco_paint mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# slice shared by every cell
proc vco_ring_slice {rails} {
    vco_place vco_tail Xtail 0 0
    vco_ring_tap psd psc 0 0.8 0.2 39.8
    vco_ring_tap psd psc 21.3 22.1 0.2 39.8

    # Each slice's well stops 1.3 um short of its ends, so the row's well keeps 1.27 um from
    # any other well beside the row.
    vco_paint nwell 1.3 32.5 38.7 38.8
    vco_ring_tap nsd nsc 32.7 33.5 1.5 38.5
    foreach net $rails {
        set y $::vco_ring_rail($net)
        vco_paint metal3 0 [expr {$y - 0.3}] 40 [expr {$y + 0.3}]
    }

    vco_ring_via1 0.9 0.4
    vco_ring_via1 0.9 21.7
    vco_ring_wire2 0.9 0.4 0.9 21.7
    vco_ring_via2 0.9 $::vco_ring_rail(vss)
    vco_ring_via1 3.0 33.1
    vco_ring_riser vring 3.0 33.1
    vco_ring_via1 5.0 11.575
    vco_ring_riser ib 5.0 11.575
    foreach leg {vco_leg4 vco_leg2 vco_leg1} net {bandg2 bandg1 bandg0} {
        vco_ring_riser $net {*}$::vco_ring_band($leg)
    }
}

# delay cell
proc vco_ring_cell {} {
    load vco_cell -silent
    vco_ring_slice {vbp ptune nfast ib bandg0 bandg1 bandg2 vring vss}

    # pairs, outa left, outb right
    set rb [lindex [vco_ring_put vco_ring_pair XMrb 14.915 14.4] 0]
    vco_ring_put vco_ring_pair XMfb 16.355 14.4
    vco_ring_put vco_ring_pair XMfa 22.915 14.4
    set ra [lindex [vco_ring_put vco_ring_pair XMra 24.355 14.4] 0]
    vco_ring_extend [lindex $rb 0] 13.5
    vco_ring_extend [lindex $ra 1] 13.5

    # drain jumpers, output and input vias
    vco_paint metal1 15.385 16.095 16.615 16.355
    vco_paint metal1 23.385 16.095 24.615 16.355
    foreach x {16 24} {
        vco_ring_via1 $x 16.225
        vco_ring_via1 $x 34.8
    }
    foreach x {15.28 16.72 23.28 24.72} {
        vco_ring_via1 $x 20.675 x
    }

    # skip tail, turned flat
    lassign [vco_ring_put vco_ring_skip XMsk 19.0 15.5 90] strips pads
    foreach x {16.94 23.06} {
        vco_ring_via1 $x 14.8
    }
    vco_ring_wire2 16.94 14.8 23.06 14.8
    set y [lindex [vco_ring_centre [lindex $strips 0]] 1]
    vco_ring_wire2 19.5 14.8 19.5 $y
    vco_ring_via1 19.5 $y x
    lassign [lindex $strips 1] x1 y1 x2 y2
    vco_paint metal1 $x1 $y1 [expr {$x1 + 0.3}] 21.7
    lassign [vco_ring_centre [lindex $pads 0]] x y
    vco_ring_via1 $x $y
    vco_ring_riser nfast $x $y

    # loads
    set lb [vco_ring_put vco_ring_load XMlb 15.415 34.1]
    set la [vco_ring_put vco_ring_load XMla 23.855 34.1]
    vco_ring_extend [lindex $lb 0 0] 33.1
    vco_ring_extend [lindex $la 0 1] 33.1
    lassign [vco_ring_bbox [concat [lindex $lb 1] [lindex $la 1]]] x1 y1 x2 y2
    vco_paint metal1 $x1 $y1 $x2 $y2
    vco_ring_via1 20 [expr {($y1 + $y2) / 2.0}] x
    vco_ring_riser vbp 20 [expr {($y1 + $y2) / 2.0}]

    # skip current return
    lassign [vco_ring_put vco_ring_return XMpi 7.0 34.1] strips pads
    vco_ring_extend [lindex $strips 0] 33.1
    set x [lindex [vco_ring_centre [lindex $strips 1]] 0]
    vco_ring_via1 $x 34.6
    vco_ring_via1 $x 13.5
    vco_ring_wire2 $x 13.5 $x 34.6
    lassign [vco_ring_centre [lindex $pads 0]] x y
    vco_ring_via1 $x $y
    vco_ring_wire2 $x $y 6.2 $y
    vco_ring_riser ptune 6.2 $y
    save vco_cell
}

# replica half cell
proc vco_ring_replica {} {
    load vco_ring_replica -silent
    vco_ring_slice {vbp ptune nfast ib bandg0 bandg1 bandg2 rep vring vss}

    set rr [vco_ring_put vco_ring_pair XMrr 24.355 14.4]
    vco_ring_extend [lindex $rr 0 1] 13.5
    vco_paint metal1 23.87 16.095 24.615 16.355
    lassign [vco_ring_centre [lindex $rr 1 0]] x y
    vco_ring_via1 $x $y x
    vco_ring_via1 $x 33.1
    vco_ring_wire2 $x $y $x 33.1

    set lr [vco_ring_put vco_ring_load XMlr 23.855 34.1]
    vco_ring_extend [lindex $lr 0 1] 33.1
    lassign [lindex $lr 1 0] x1 y1 x2 y2
    vco_paint metal1 19.87 $y1 $x2 $y2
    vco_ring_via1 20 [expr {($y1 + $y2) / 2.0}] x
    vco_ring_riser vbp 20 [expr {($y1 + $y2) / 2.0}]

    # rep to its rail
    vco_ring_via1 24 16.225
    vco_ring_via1 24 34.8
    vco_ring_wire2 24 16.225 24 34.8
    vco_ring_wire2 24 16.225 29.5 16.225
    vco_ring_riser rep 29.5 16.225
    save vco_ring_replica
}

# Ring node bus, bottom to top: node, track centre, x from, x to. Neighbouring tracks are 45
# degrees apart, so their coupling loads a node at about 0.3 of its value. A plain line of
# tracks leaves a2 without a1 beside it and a1 without a2, which put the phases up to 2.7
# degrees off; second pieces of a1 and a2 on the outside give each its missing neighbour
# (1.2 degrees) and keep every node at about 132 um.
set ::vco_ring_bus {
    a1 22.6 55.8 102.2
    a2 23.6 55.8 142.2
    a3 24.6 13.8 146.2
    a4 25.6 13.8 146.2
    b1 26.6 13.8 146.2
    b2 27.6 13.8 146.2
    b3 28.6 13.8 146.2
    b4 29.6 13.8 146.2
    a1 30.6 15.8 102.2
    a2 31.6 55.8 102.2
}
set ::vco_ring_top 39.6

# the bus tracks of a node that a drop at x meets, bottom to top
proc vco_ring_tracks {node x} {
    set tracks {}
    foreach {name y x1 x2} $::vco_ring_bus {
        if {$name eq $node && $x >= $x1 && $x <= $x2} { lappend tracks $y }
    }
    return $tracks
}

# each cell's ina, inb, ska, skb
set ::vco_ring_inputs {
    1 {b4 a4 b3 a3}
    2 {a1 b1 b4 a4}
    3 {a2 b2 a1 b1}
    4 {a3 b3 a2 b2}
}

# the row
proc vco_ring_row {} {
    load vco_ring -silent
    for {set k 1} {$k <= 4} {incr k} {
        vco_place vco_cell Xcell$k [expr {40 * ($k - 1)}] 0
    }
    vco_place vco_ring_replica Xreplica 160 0

    foreach {node y x1 x2} $::vco_ring_bus {
        vco_paint metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }

    # Drops: ina, inb, ska and skb step 2 um clear of the output drops, which go on to the top pins.
    set top $::vco_ring_top
    dict for {k nodes} $::vco_ring_inputs {
        set x0 [expr {40 * ($k - 1)}]
        foreach node $nodes gate {24.72 15.28 23.28 16.72} x {26 14 22 18} {
            set x [expr {$x0 + $x}]
            set tracks [vco_ring_tracks $node $x]
            vco_ring_wire2 [expr {$x0 + $gate}] 20.675 $x 20.675
            vco_ring_wire2 $x 20.675 $x [lindex $tracks end]
            foreach y $tracks {
                vco_ring_via2 $x $y
            }
        }
        foreach node [list a$k b$k] x {16 24} {
            set x [expr {$x0 + $x}]
            vco_ring_wire2 $x 16.225 $x [expr {$top - 0.3}]
            foreach y [vco_ring_tracks $node $x] {
                vco_ring_via2 $x $y
            }
            vco_ring_via2 $x [expr {$top - 0.3}]
            vco_pin vco_ring $node metal3 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top
        }
    }

    # right edge last, so that ::vco_pin keeps the right-edge vring and vss
    foreach net {vring vss} {
        set y $::vco_ring_rail($net)
        vco_pin vco_ring $net metal3 0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}]
    }
    foreach net {vbp ptune nfast ib bandg0 bandg1 bandg2 rep vring vss} {
        set y $::vco_ring_rail($net)
        vco_pin vco_ring $net metal3 199.4 [expr {$y - 0.3}] 200 [expr {$y + 0.3}]
    }
    save vco_ring
}

proc vco_ring_draw {} {
    vco_ring_devices
    vco_ring_tail
    vco_ring_cell
    vco_ring_replica
    vco_ring_row
}
