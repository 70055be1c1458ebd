# Grulock VCO layout, shared drawing procedures (Magic, sky130A)

# microns to Magic's internal units of 5 nm
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc vco_box {x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
}

proc vco_paint {layer x1 y1 x2 y2} {
    vco_box $x1 $y1 $x2 $y2
    paint $layer
}

# A kit device drawn by Magic's own generator into a cell of its own, centred on its origin.
# The generator's gencell_create needs a layout window, so its draw procedure is called directly.
proc vco_dev {name type params} {
    set p [dict merge [sky130::${type}_defaults] $params]
    set p [sky130::${type}_check $p]
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw $p
    property library sky130
    property gencell $type
    property parameters $p
    save $name
    return $name
}

# an instance of a cell with its origin at (x, y) in the edit cell
proc vco_place {cell inst x y {orient ""}} {
    vco_box $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
    identify $inst
    return $inst
}

# a pin: metal under a port label, remembered for the level above
proc vco_pin {cell net layer x1 y1 x2 y2} {
    vco_paint $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    set ::vco_pin($cell,$net) [list $layer $x1 $y1 $x2 $y2]
}
