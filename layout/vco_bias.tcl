# Grulock VCO bias block and band drive (Magic, sky130A)

# via1, pads tall or wide (h)
proc vco_bias_via1 {x y {metal1 v} {metal2 v}} {
    foreach {layer direction} [list metal1 $metal1 metal2 $metal2] {
        if {$direction eq "h"} {
            vco_paint $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        } else {
            vco_paint $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
    vco_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with its pads
proc vco_bias_via2 {x y} {
    vco_paint metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    vco_paint metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    vco_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via3 with its pads
proc vco_bias_via3 {x y} {
    vco_paint metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    vco_paint metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    vco_paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical metal2 wire
proc vco_bias_wire2 {x y1 y2} {
    vco_paint metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Channel tracks on metal3, bottom to top, 1 um apart. Pins sit on every second track, vss to vbp
# in the ring row's order and at its 2 um pitch from y = 11, so the two rows' rails meet straight.
# vss and vring have an upper track each so the upper row need not reach down across the lower;
# the upper row's own nets of the vctrl path and the amplifier (nom, nz, nvi) take the top tracks.
proc vco_bias_tracks {} {
    return {
        vss vss 1  nota nota 0  vring vring 1  ncl ncl 0  rep rep 1  vsw vsw 0
        bandg2 bandg2 1  pbuf pbuf 0  bandg1 bandg1 1  - - 0  bandg0 bandg0 1
        vctrl vctrl 0  ib ib 1  vring_upper vring 0  nfast nfast 1  vss_upper vss 0
        ptune ptune 1  nom nom 0  vbp vbp 1  nz nz 0  vdd vdd 1  nvi nvi 0  nbuf nbuf 1
    }
}

proc vco_bias_track_y {track} {
    set i 0
    foreach {name net pin} [vco_bias_tracks] {
        if {$name eq $track} { return [expr {11.0 + $i}] }
        incr i
    }
    error "no track $track"
}

# metal2 link to a track
proc vco_bias_link {track x y {from metal1}} {
    set ty [vco_bias_track_y $track]
    if {$from eq "metal1"} { vco_bias_via1 $x $y }
    if {$from eq "metal3"} { vco_bias_via2 $x $y }
    # a short link at the width of its pads, which would leave a notch between them
    if {abs($ty - $y) < 0.6} {
        vco_paint metal2 [expr {$x - 0.14}] [expr {min($y, $ty)}] [expr {$x + 0.14}] [expr {max($y, $ty)}]
    } else {
        vco_bias_wire2 $x $y $ty
    }
    vco_bias_via2 $x $ty
    lappend ::vco_bias_links [list $track $x $y $ty]
}

# tracks and left-edge pins
proc vco_bias_draw_tracks {} {
    foreach {name net pin} [vco_bias_tracks] {
        if {$name eq "-"} continue
        set xs {}
        foreach link $::vco_bias_links {
            if {[lindex $link 0] eq $name} { lappend xs [lindex $link 1] }
        }
        set y [vco_bias_track_y $name]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$pin} {
            vco_paint metal3 0 [expr {$y - 0.3}] $right [expr {$y + 0.3}]
            vco_pin vco_bias $net metal3 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
        } else {
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            vco_paint metal3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        }
    }
}

# one-finger generator device geometry
# side -1 left strip or guard, +1 right
proc vco_bias_strip {xc l side} { expr {$xc + $side * ($l / 2.0 + 0.145)} }
proc vco_bias_guard {xc l side} { expr {$xc + $side * ($l / 2.0 + 0.715)} }
proc vco_bias_guard_reach {w type} { expr {$w / 2.0 + ($type eq "n" ? 0.76 : 0.805)} }
proc vco_bias_gate_y {yc w type side} {
    expr {$yc + $side * ($w / 2.0 + ($type eq "n" ? 0.16 : 0.205) + 0.115)}
}
proc vco_bias_gate_half {l} { expr {max($l / 2.0 - 0.02, 0.145)} }
proc vco_bias_half_height {w type} { expr {$w / 2.0 + ($type eq "n" ? 1.05 : 1.095)} }

# source tied to guard
proc vco_bias_tie {xc yc l side} {
    vco_paint metal1 [expr {[vco_bias_strip $xc $l $side] - 0.1}] [expr {$yc - 0.15}] \
        [expr {[vco_bias_guard $xc $l $side] + 0.1}] [expr {$yc + 0.15}]
}

# diode-connected gate
proc vco_bias_diode {xc yc w l type side} {
    set gy [vco_bias_gate_y $yc $w $type -1]
    set xd [vco_bias_strip $xc $l $side]
    set gh [vco_bias_gate_half $l]
    vco_paint metal1 [expr {min($xd - 0.115, $xc - $gh)}] [expr {$gy - 0.115}] \
        [expr {max($xd + 0.115, $xc + $gh)}] [expr {$gy + 0.115}]
    vco_paint metal1 [expr {$xd - 0.115}] [expr {$gy}] [expr {$xd + 0.115}] [expr {$yc - $w / 2.0}]
}

# An unused gate contact of a one-finger device is under metal1's minimum area; widen it.
proc vco_bias_pad_fill {xc yc w l type side} {
    set inner [expr {$yc + $side * ($w / 2.0 + ($type eq "n" ? 0.16 : 0.205))}]
    set gh [vco_bias_gate_half $l]
    vco_paint metal1 [expr {$xc - $gh}] [expr {min($inner, $inner + $side * 0.3)}] \
        [expr {$xc + $gh}] [expr {max($inner, $inner + $side * 0.3)}]
}

# gate bar between devices
proc vco_bias_gate_bar {x1 x2 y} {
    vco_paint metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# A snaked high-resistance poly resistor. The generator leaves a snake's ends on li1 only, so
# their positions are read back from its cell for the contacts drawn over them.
proc vco_bias_resistor {name l segments} {
    vco_dev $name sky130_fd_pr__res_high_po_0p69 [list l $l nx $segments snake 1]
    set ends {}
    set f [open $name.mag]
    set layer ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "xpolycontact" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend ends [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $f
    set ::vco_bias_ends($name) [lsort -real -index 0 $ends]
}

# resistor end contact
proc vco_bias_resistor_end {x1 y1 x2 y2} {
    vco_paint viali [expr {$x1 + 0.08}] [expr {$y1 + 0.085}] [expr {$x2 - 0.08}] [expr {$y2 - 0.09}]
    vco_paint metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.025}] [expr {$x2 - 0.05}] [expr {$y2 - 0.03}]
}

# band drive cell
proc vco_bias_drive_draw {} {
    vco_dev vco_drive_nmos_right sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 1 viagr 100}
    vco_dev vco_drive_nmos_left sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 1 viagl 100}
    vco_dev vco_drive_pmos_right sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 guard 1 viagr 100}
    vco_dev vco_drive_pmos_left sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 guard 1 viagl 100}
    load vco_drive
    set l 0.15

    # devices n p p n, wells abutting
    vco_place vco_drive_nmos_right XMdn 1.055 0
    vco_place vco_drive_pmos_left XMdp 3.665 0
    vco_place vco_drive_pmos_right XMgp 5.775 0
    vco_place vco_drive_nmos_left XMgn 8.385 0
    vco_bias_tie 1.055 0 $l 1
    vco_bias_tie 3.665 0 $l -1
    vco_bias_tie 5.775 0 $l 1
    vco_bias_tie 8.385 0 $l -1
    foreach {x w type side} {1.055 0.42 n 1 3.665 0.84 p 1 5.775 0.84 p -1 8.385 0.42 n -1} {
        vco_bias_pad_fill $x 0 $w $l $type $side
    }

    # band to first gates
    foreach {x gy} [list 1.055 [vco_bias_gate_y 0 0.42 n -1] 3.665 [vco_bias_gate_y 0 0.84 p -1]] {
        vco_paint metal1 [expr {$x - 0.145}] -1.9 [expr {$x + 0.145}] $gy
    }
    vco_bias_gate_bar 0.91 3.81 -1.78
    vco_bias_via1 2.36 -1.78 h v
    vco_bias_wire2 2.36 -1.78 -2.4

    # bandn to second gates
    foreach {x gy} [list 5.775 [vco_bias_gate_y 0 0.84 p 1] 8.385 [vco_bias_gate_y 0 0.42 n 1]] {
        vco_paint metal1 [expr {$x - 0.145}] $gy [expr {$x + 0.145}] 1.9
    }
    vco_bias_gate_bar 5.63 8.53 1.78
    vco_bias_via1 7.0 1.78 h v
    foreach x {0.835 3.885} { vco_bias_via1 $x 0 }
    foreach {x y} {0.835 0 3.885 0 7.0 1.78} {
        vco_bias_wire2 $x $y 2.6
        vco_bias_via2 $x 2.6
    }
    vco_paint metal3 0.665 2.45 7.17 2.75

    # vss, vring, bandg stubs
    foreach {x y} {1.845 0.81 7.595 0.81 2.875 1.065 6.565 1.065 5.555 0 8.605 0} {
        vco_bias_via1 $x $y
        vco_bias_wire2 $x $y 3.2
    }
    save vco_drive
}

# device cells
proc vco_bias_devices {} {
    # ib mirror: XMot, XMib, XMcl, XMsw, XMbs as 24 fingers of 8 um sharing gate and source
    vco_dev vco_bias_mirror sky130_fd_pr__nfet_01v8 {w 8 l 2 nf 24 guard 1 viagl 100 viagr 100}
    vco_dev vco_bias_vctrl_input sky130_fd_pr__nfet_01v8_lvt {w 8 l 0.5 guard 1 viagr 100}
    vco_dev vco_bias_fast_diode sky130_fd_pr__nfet_01v8 {w 4 l 0.25 guard 1 viagr 100}
    vco_dev vco_bias_tune_diode sky130_fd_pr__pfet_01v8 {w 8 l 0.25 guard 1 viagr 100}
    vco_dev vco_bias_tune_copy sky130_fd_pr__pfet_01v8 {w 8 l 0.25 guard 1 viagl 100}
    vco_dev vco_bias_amp_diode sky130_fd_pr__pfet_01v8 {w 2 l 0.35 guard 1 viagl 100}
    vco_dev vco_bias_amp_load sky130_fd_pr__pfet_01v8 {w 2 l 0.35 guard 1 viagr 100}
    vco_dev vco_bias_amp_input sky130_fd_pr__nfet_01v8 {w 2 l 0.5 guard 1 viagr 100}
    vco_dev vco_bias_buffer_diode sky130_fd_pr__pfet_01v8 {w 4 l 0.5 guard 1 viagl 100}
    # XMbq as one 8 um finger, so its gate meets XMbp's along one contact row
    vco_dev vco_bias_buffer_load sky130_fd_pr__pfet_01v8 {w 8 l 0.5 guard 1 viagr 100}

    # Resistors in 0.69 um high-po, snaked. Magic extracts a snake as one resistor whose length
    # counts its bends, 0.57 um for four segments and 0.15 um for six, so the segments are that
    # much shorter.
    vco_bias_resistor vco_bias_kvco_resistor 13.61 4
    vco_bias_resistor vco_bias_zero_resistor 16.64 6
    vco_bias_resistor vco_bias_swing_resistor 13.232 4

    vco_dev vco_bias_pole_cap sky130_fd_pr__cap_mim_m3_1 {w 20 l 20}
    vco_dev vco_bias_zero_cap sky130_fd_pr__cap_mim_m3_1 {w 2.2 l 2.2}
    vco_bias_drive_draw
}

# lower row: the mirror and the drives
proc vco_bias_lower_row {} {
    set ya 6.2

    # mirror: strips 2.29 um apart up to +-4 um, gate contacts 4.16 to 4.39 um below centre,
    # guard bars 28.05 um either side
    set xa 30.0
    vco_place vco_bias_mirror XMmirror $xa $ya
    set nets {nota vss nota vss ib vss ib vss ib vss ncl vss ncl vss ncl vss
              vsw vss vsw vss vsw vss pbuf vss pbuf}
    for {set k 0} {$k <= 24} {incr k} {
        vco_bias_link [lindex $nets $k] [expr {$xa + ($k - 12) * 2.29}] [expr {$ya + 3.84}]
    }
    foreach side {-1 1} { vco_bias_link vss [expr {$xa + $side * 28.05}] [expr {$ya + 4.445}] }
    vco_bias_gate_bar [expr {$xa - 27.315}] [expr {$xa + 27.315}] [expr {$ya - 4.275}]
    foreach k {4 6 8} {
        set x [expr {$xa + ($k - 12) * 2.29}]
        vco_paint metal1 [expr {$x - 0.115}] [expr {$ya - 4.3}] [expr {$x + 0.115}] [expr {$ya - 4.0}]
    }
    vco_bias_via1 $xa [expr {$ya - 4.275}] h v
    vco_bias_wire2 $xa [expr {$ya - 4.275}] 0.4
    vco_bias_via2 $xa 0.4
    vco_pin vco_bias ib metal3 [expr {$xa - 0.4}] 0 [expr {$xa + 0.4}] 0.8
    set ::vco_pin(vco_bias,ib_bottom) $::vco_pin(vco_bias,ib)

    # vctrl up to its track
    set xv 59.05
    vco_bias_link vctrl $xv 0.4 metal3
    vco_pin vco_bias vctrl metal3 [expr {$xv - 0.4}] 0 [expr {$xv + 0.4}] 0.8

    # drives
    foreach band {0 1 2} {
        set xd [expr {59.8 + 9.94 * $band}]
        vco_place vco_drive Xdrive$band $xd $ya
        foreach {track x} [list vss 1.845 vss 7.595 vring 2.875 vring 6.565 \
                               bandg$band 5.555 bandg$band 8.605] {
            vco_bias_link $track [expr {$xd + $x}] [expr {$ya + 3.2}] metal2
        }
        set xb [expr {$xd + 2.36}]
        vco_bias_wire2 $xb [expr {$ya - 2.4}] 0.4
        vco_bias_via2 $xb 0.4
        vco_pin vco_bias band$band metal3 [expr {$xb - 0.4}] 0 [expr {$xb + 0.4}] 0.8
    }
}

# upper-row device with links
proc vco_bias_upper_device {cell inst xc yb w l type left right guard} {
    set yc [expr {$yb + [vco_bias_half_height $w $type]}]
    vco_place $cell $inst $xc $yc
    vco_bias_pad_fill $xc $yc $w $l $type 1
    set ys [expr {$yc - $w / 2.0 + 0.16}]
    if {$left ne ""} { vco_bias_link $left [vco_bias_strip $xc $l -1] $ys }
    if {$right ne ""} { vco_bias_link $right [vco_bias_strip $xc $l 1] $ys }
    lassign $guard track side
    vco_bias_link $track [vco_bias_guard $xc $l $side] [expr {$yc - [vco_bias_guard_reach $w $type] + 0.16}]
    return $yc
}

# upper row
proc vco_bias_upper_row {} {
    set yb 33.9

    set gy [expr {$yb + 0.775}]

    # XMnd, XMpn, XMpd and XMvi at the left edge, by the ptune and nfast pins
    vco_bias_upper_device vco_bias_fast_diode XMnd 2.3 $yb 4 0.25 n nfast "" {vss_upper 1}
    set yc [expr {$yb + [vco_bias_half_height 4 n]}]
    vco_bias_tie 2.3 $yc 0.25 1
    vco_bias_diode 2.3 $yc 4 0.25 n -1

    foreach {cell inst xc left right side} {
        vco_bias_tune_copy XMpn 5.01 "" nfast -1
        vco_bias_tune_diode XMpd 7.22 ptune "" 1
    } {
        set yc [vco_bias_upper_device $cell $inst $xc $yb 8 0.25 p $left $right [list vring_upper $side]]
        vco_bias_tie $xc $yc 0.25 $side
    }
    vco_bias_diode 7.22 $yc 8 0.25 p -1
    vco_bias_gate_bar 5.01 7.22 $gy

    vco_bias_upper_device vco_bias_vctrl_input XMvi 10.055 $yb 8 0.5 n ptune nvi {vss_upper 1}
    vco_bias_via1 10.055 $gy h v
    vco_bias_link vctrl 10.055 $gy metal2

    # resistors, ends at bottom
    foreach {cell inst xc left right} {
        vco_bias_kvco_resistor XRvi 14.715 ncl nvi
        vco_bias_zero_resistor XRz 22.245 nvi nz
        vco_bias_swing_resistor XRsw 35.26 vring_upper vsw
    } {
        load $cell
        select top cell
        set half [expr {[lindex [box values] 3] / 200.0}]
        load vco_bias
        set yc [expr {$yb + $half}]
        vco_place $cell $inst $xc $yc
        foreach track [list $left $right] end $::vco_bias_ends($cell) {
            lassign $end x1 y1 x2 y2
            vco_bias_resistor_end [expr {$xc + $x1}] [expr {$yc + $y1}] [expr {$xc + $x2}] [expr {$yc + $y2}]
            vco_bias_link $track [expr {$xc + ($x1 + $x2) / 2.0}] [expr {$yc + $y1 + 0.3}]
        }
    }

    # XCz: bottom plate vss on a metal3 tab, top plate nz up on metal4 and down through via3.
    # Each MIM keeps 1.34 um from unrelated metal3 (capm.11), its plate 1.2 um (capm.2b).
    set xz 29.6
    set yz 36.3
    vco_place vco_bias_zero_cap XCz $xz $yz
    vco_paint metal3 [expr {$xz - 3.0}] [expr {$yz - 0.4}] [expr {$xz - 2.0}] [expr {$yz + 0.4}]
    vco_bias_link vss_upper [expr {$xz - 2.6}] $yz metal3
    vco_paint metal4 [expr {$xz - 0.9}] [expr {$yz + 0.8}] [expr {$xz - 0.5}] [expr {$yz + 3.0}]
    vco_bias_via3 [expr {$xz - 0.7}] [expr {$yz + 2.8}]
    vco_paint metal3 [expr {$xz - 1.6}] [expr {$yz + 2.6}] [expr {$xz - 0.5}] [expr {$yz + 3.0}]
    vco_bias_link nz [expr {$xz - 1.35}] [expr {$yz + 2.8}] metal3

    # replica amplifier loads
    foreach {cell inst xc left right side} {
        vco_bias_amp_diode XMom 39.845 "" nom -1
        vco_bias_amp_load XMop 42.155 vbp "" 1
    } {
        set yc [vco_bias_upper_device $cell $inst $xc $yb 2 0.35 p $left $right [list vring_upper $side]]
        vco_bias_tie $xc $yc 0.35 $side
    }
    vco_bias_diode 39.845 $yc 2 0.35 p 1
    vco_bias_gate_bar 39.845 42.155 $gy

    # XMoa and XMob
    foreach {inst xc drain gate} {XMoa 46.16 nom rep XMob 48.92 vbp vsw} {
        vco_bias_upper_device vco_bias_amp_input $inst $xc $yb 2 0.5 n $drain nota {vss_upper 1}
        vco_bias_via1 $xc $gy h v
        vco_bias_link $gate $xc $gy metal2
    }

    set yc [vco_bias_upper_device vco_bias_amp_input XMbn 51.68 $yb 2 0.5 n nbuf "" {vss_upper 1}]
    vco_bias_tie 51.68 $yc 0.5 1
    vco_bias_diode 51.68 $yc 2 0.5 n -1

    # vdd well, apart from vring
    set yc [vco_bias_upper_device vco_bias_buffer_diode XMbp 54.64 $yb 4 0.5 p "" pbuf {vdd -1}]
    vco_bias_tie 54.64 $yc 0.5 -1
    vco_bias_diode 54.64 $yc 4 0.5 p 1
    set yc [vco_bias_upper_device vco_bias_buffer_load XMbq 57.1 $yb 8 0.5 p nbuf "" {vdd 1}]
    vco_bias_tie 57.1 $yc 0.5 1
    vco_bias_gate_bar 54.64 57.1 $gy

    # XCc, plate apron, top-plate stub
    set xc 72.3
    set yc 45.1
    vco_place vco_bias_pole_cap XCc $xc $yc
    vco_paint metal3 [expr {$xc - 9.0}] [expr {$yc - 11.0}] [expr {$xc + 9.0}] [expr {$yc - 10.1}]
    foreach dx {-8 -4 0 4 8} { vco_bias_link vring_upper [expr {$xc + $dx}] [expr {$yc - 10.6}] metal3 }
    vco_paint metal4 [expr {$xc - 13.1}] [expr {$yc - 0.35}] [expr {$xc - 10.4}] [expr {$yc + 0.35}]
    vco_bias_via3 [expr {$xc - 12.65}] $yc
    vco_paint metal3 [expr {$xc - 13.1}] [expr {$yc - 1.1}] [expr {$xc - 12.2}] [expr {$yc + 0.3}]
    vco_bias_link vbp [expr {$xc - 12.65}] [expr {$yc - 0.7}] metal3
}

# the vco_bias cell
proc vco_bias_draw {} {
    set ::vco_bias_links {}
    vco_bias_devices
    load vco_bias
    vco_bias_lower_row
    vco_bias_upper_row

    # upper vss and vring joins
    foreach {lower upper x} {vss vss_upper 0.5 vring vring_upper 1.3} {
        set y1 [vco_bias_track_y $lower]
        set y2 [vco_bias_track_y $upper]
        vco_bias_via2 $x $y1
        vco_bias_wire2 $x $y1 $y2
        vco_bias_via2 $x $y2
        lappend ::vco_bias_links [list $lower $x $y1 $y1] [list $upper $x $y2 $y2]
    }
    vco_bias_draw_tracks
    save vco_bias
}
