# Grulock ring VCO, drawn: the ring row, the buffer row above it and the bias part at its right
set layout [file dirname [file normalize [info script]]]
foreach part {common ring buffer bias} {
    source [file join $layout vco_$part.tcl]
}

proc vco_size {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# a part's pin, moved to where the part is placed
proc vco_at {cell net dx dy} {
    lassign $::vco_pin($cell,$net) layer x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc vco_centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc vco_via3 {x y} {
    vco_paint metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    vco_paint metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    vco_paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# straight wires of width 0.6 between two points on one axis
proc vco_run {layer x1 y1 x2 y2} {
    vco_paint $layer [expr {min($x1, $x2) - 0.3}] [expr {min($y1, $y2) - 0.3}] \
        [expr {max($x1, $x2) + 0.3}] [expr {max($y1, $y2) + 0.3}]
}

# a port of the block: metal of the top cell over the net, under its label
proc vco_port {net layer rect} {
    lassign $rect x1 y1 x2 y2
    vco_paint $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

vco_ring_draw
vco_buffer_draw
vco_bias_draw
lassign [vco_size vco_ring] ring_w ring_h
lassign [vco_size vco_buffer] buffer_w buffer_h
lassign [vco_size vco_bias] bias_w bias_h

# placement
set buffer_y [expr {$ring_h + 3.0}]
set bias_x [expr {$ring_w + 6.0}]
set bias_y [expr {[lindex [vco_at vco_ring vss 0 0] 1] - [lindex [vco_at vco_bias vss 0 0] 1]}]
load vco
vco_place vco_ring ring 0 0
for {set k 1} {$k <= 4} {incr k} {
    vco_place vco_buffer buffer$k [expr {40.0 * ($k - 1)}] $buffer_y
}
vco_place vco_bias bias $bias_x $bias_y

# ring nodes up to the buffers, eight equal drops
for {set k 1} {$k <= 4} {incr k} {
    set dx [expr {40.0 * ($k - 1)}]
    foreach {node input} [list a$k inp b$k inn] {
        lassign [vco_at vco_ring $node 0 0] x1 y1 x2 y2
        lassign [vco_at vco_buffer $input $dx $buffer_y] u1 v1 u2 v2
        vco_paint metal3 $x1 $y1 $x2 $v2
    }
}

# ring to bias, straight across on each shared rail's own track
set ring_right [lindex [vco_at vco_ring vbp 0 0] 2]
foreach net {vbp ptune nfast ib bandg0 bandg1 bandg2 rep vring vss} {
    lassign [vco_at vco_bias $net $bias_x $bias_y] x1 y1 x2 y2
    vco_paint metal3 [expr {$ring_right - 0.6}] $y1 $x2 $y2
}

# nbuf up to the end of the buffer row's nbuf rail
lassign [vco_centre [vco_at vco_bias nbuf $bias_x $bias_y]] x y
lassign [vco_centre [vco_at vco_buffer nbuf 0 $buffer_y]] - rail_y
set rail_end [expr {4 * $buffer_w - 0.5}]
set column [expr {$bias_x - 3.0}]
vco_run metal3 $column $y $x $y
vco_via3 $column $y
vco_run metal4 $column $y $column $rail_y
vco_run metal4 $rail_end $rail_y $column $rail_y
vco_via3 $rail_end $rail_y

# vdd over the buffer row, down onto each tile's vdd pin
lassign [vco_centre [vco_at vco_bias vdd $bias_x $bias_y]] x y
lassign [vco_centre [vco_at vco_buffer vdd 0 $buffer_y]] pin_x vdd_y
set column [expr {$bias_x - 1.5}]
vco_run metal3 $column $y $x $y
vco_via3 $column $y
vco_run metal4 $column $y $column $vdd_y
vco_run metal4 $pin_x $vdd_y $column $vdd_y
for {set k 0} {$k < 4} {incr k} {
    vco_via3 [expr {$pin_x + 40.0 * $k}] $vdd_y
}

# vss of the buffer row from the ring row's vss pin at its right end, over the row onto each tile
lassign [vco_centre [vco_at vco_ring vss 0 0]] ring_x ring_vss_y
lassign [vco_centre [vco_at vco_buffer vss 0 $buffer_y]] pin_x vss_y
vco_via3 $ring_x $ring_vss_y
vco_run metal4 $ring_x $ring_vss_y $ring_x $vss_y
vco_run metal4 $pin_x $vss_y $ring_x $vss_y
for {set k 0} {$k < 4} {incr k} {
    vco_via3 [expr {$pin_x + 40.0 * $k}] $vss_y
}

# ports
for {set k 1} {$k <= 4} {incr k} {
    set dx [expr {40.0 * ($k - 1)}]
    vco_port ck[expr {$k - 1}] metal3 [vco_at vco_buffer ckp $dx $buffer_y]
    vco_port ck[expr {$k + 3}] metal3 [vco_at vco_buffer ckn $dx $buffer_y]
}
foreach {net pin} {vctrl vctrl band0 band0 band1 band1 band2 band2 ib ib_bottom} {
    vco_port $net metal3 [vco_at vco_bias $pin $bias_x $bias_y]
}
lassign [vco_at vco_bias vring $bias_x $bias_y] x1 y1 x2 y2
vco_port vring metal3 [list $ring_right $y1 [expr {$ring_right + 1.0}] $y2]
lassign [vco_at vco_bias vss $bias_x $bias_y] x1 y1 x2 y2
vco_port vss metal3 [list $ring_right $y1 [expr {$ring_right + 1.0}] $y2]
vco_port vdd metal4 [list [expr {$column - 0.3}] [expr {$vdd_y - 3.0}] [expr {$column + 0.3}] [expr {$vdd_y - 2.0}]]

save vco
gds write vco.gds
quit -noprompt
