# Run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator.tcl

# DEVICES
# name type l finger_w fingers drain gate source, in row order from the left. Wide devices are
# drawn as parallel single-finger devices, because some multi-finger sizes have no model at the
# corners, and every finger of a row is aligned on its diffusion edge next to its track zone.
set nfets {
    XBT1  n 0.15 1.5 1 track_b  track   vss
    XBP1  n 0.15 1.5 1 pchgb_1  pchgb   vss
    XDL1N n 0.15 1.5 1 delay_1  pchgb_1 vss
    XDL2N n 0.15 1.5 1 delay_2  delay_1 vss
    XDL3N n 0.15 2   1 late     delay_2 vss
    XBH2  n 0.15 3   1 hold_m   late    vss
    XBH1  n 0.15 3   1 pchgb_d  pchgb_1 hold_m
    XBX1  n 0.15 2   1 pchgb_x  pchgb_d vss
    XBR3  n 0.15 3   1 reset_m  late    vss
    XBR2  n 0.15 3   1 reset_b  pchgb_1 reset_m
    XBR1  n 0.15 3   1 reset_b  track_b vss
    XBX3  n 0.15 2   1 reset_x  reset_b vss
    XBI1  n 0.15 2   1 intg_b   intg    vss
    XBI3  n 0.15 2   2 intg_d   intg_b  vss
    XBI5  n 0.15 1   1 intg_db  intg_d  vss
    XDN   n 0.15 3   1 vdd      intg_db drn
    XKN   n 0.15 3   1 intn     intg_d  drn
    XM1   n 0.35 3   2 drn      gp      source
    XMT   n 0.5  3   4 source   nbias   vss
    XM2   n 0.35 3   2 drp      gn      source
    XKP   n 0.15 3   1 intp     intg_d  drp
    XDP   n 0.15 3   1 vdd      intg_db drp
    XCSN  n 0.6  2   1 vss      outn    vss
    XCSP  n 0.6  2   1 vss      outp    vss
}
set pfets {
    XBT2  p 0.15 3   1 track_b  track   vdd
    XBP2  p 0.15 3   1 pchgb_1  pchgb   vdd
    XDL1P p 0.15 3   1 delay_1  pchgb_1 vdd
    XDL2P p 0.15 3   1 delay_2  delay_1 vdd
    XDL3P p 0.15 4   1 late     delay_2 vdd
    XBH4  p 0.15 3   2 pchgb_d  late    vdd
    XBH3  p 0.15 3   2 pchgb_d  pchgb_1 vdd
    XBX2  p 0.15 4   1 pchgb_x  pchgb_d vdd
    XBR6  p 0.15 4   3 reset_b  late    reset_s
    XBR5  p 0.15 4   3 reset_b  pchgb_1 reset_s
    XBR4  p 0.15 4   3 reset_s  track_b vdd
    XBX4  p 0.15 4   1 reset_x  reset_b vdd
    XBI2  p 0.15 4   1 intg_b   intg    vdd
    XBI4  p 0.15 4   2 intg_d   intg_b  vdd
    XBI6  p 0.15 2   1 intg_db  intg_d  vdd
    XSE   p 0.15 2   1 outp     pchgb_d outn
    XH2   p 0.15 2   1 outn     pchgb_d vdd
    XRN   p 0.15 1.8 1 outn     pchgb_x outn
    XSN   p 0.15 4   1 outn     track_b intn
    XQN   p 0.15 3.3 1 intn     reset_x intn
    XP2   p 0.15 4   1 intn     reset_b vdd
    XPE   p 0.15 3   2 intp     reset_b intn
    XP1   p 0.15 4   1 intp     reset_b vdd
    XQP   p 0.15 3.3 1 intp     reset_x intp
    XSP   p 0.15 4   1 outp     track_b intp
    XRP   p 0.15 1.8 1 outp     pchgb_x outp
    XH1   p 0.15 2   1 outp     pchgb_d vdd
}

# PASSIVES
# Bias resistors in series segments of at most 9 um, from the left; top and bottom nets
set resistors {
    XRCB2 9 mid  vss
    XRCB1 9 mid  vcm
    XRCT  9 vdd  vcm
    XRBP  7 gp   vcm
    XRBN  7 gn   vcm
}
set mos_cap_fingers 2
set mos_cap_w 4
set mos_cap_l 2

# RULES
set diff_gap 0.27
set track_pitch 0.42
set strap_pitch 0.7
set rail_height 0.6

# GEOMETRY HELPERS
proc fmt {value} { return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc via1 {x y} {
    global via_xs
    lappend via_xs([format %.3f $y]) $x
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    global via_xs
    lappend via_xs([format %.3f $y]) $x
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# m3 down to m1 with the two vias side by side, to avoid a stacked via
proc via_m3_m1 {x y} {
    via2 $x $y
    via1 [expr {$x + 0.45}] $y
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.63}] [expr {$y + 0.13}]
}

proc place {type name x y params} {
    box [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    eval magic::gencell sky130::sky130_fd_pr__${type} $name $params
}

load integrator -force

# PIN BOOK
# Every terminal is recorded as net, zone and x; zone 1 holds the nfet drains and sources below
# their row, zone 2 the nfet gates above it, zone 3 the pfet gates below theirs and zone 4 the
# pfet drains and sources above them.
set pins {}
proc pin {net zone x} {
    global pins
    lappend pins [list $net $zone $x]
}

# ROW FOOTPRINTS
proc row_width {devices} {
    global diff_gap
    set x 0
    foreach {name type l w fingers drain gate source} $devices {
        set x [expr {$x + $fingers * ($l + 0.58 + $diff_gap)}]
    }
    return $x
}
proc row_height {devices} {
    set tallest 0
    foreach {name type l w fingers drain gate source} $devices {
        if {$w > $tallest} { set tallest $w }
    }
    return $tallest
}

# TRACK ZONE SIZES
# Tracks are shared by nets whose spans do not overlap, taken in order of their left ends.
proc zone_tracks {zone spans} {
    global track_of
    set order [lsort -real -index 1 $spans]
    set ends {}
    set count 0
    foreach span $order {
        lassign $span net left right
        set chosen -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.5 < $left} { set chosen $i; break }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        set track_of($zone,$net) $chosen
    }
    return [llength $ends]
}

# FIRST PASS: X OF EVERY TERMINAL
proc terminals {devices row_zone_sd row_zone_gate} {
    global diff_gap
    set x 0
    set placed {}
    foreach {name type l w fingers drain gate source} $devices {
        for {set f 0} {$f < $fingers} {incr f} {
            set centre [expr {$x + ($l + 0.58) / 2.0}]
            set offset [expr {$l / 2.0 + 0.145}]
            pin $source $row_zone_sd [expr {$centre - $offset}]
            pin $drain $row_zone_sd [expr {$centre + $offset}]
            pin $gate $row_zone_gate $centre
            lappend placed [list $name $type $l $w $f $x $centre $drain $gate $source]
            set x [expr {$x + $l + 0.58 + $diff_gap}]
        }
    }
    return $placed
}

set nfet_x0 0.6
set pfet_x0 0.6
set placed_n [terminals $nfets 1 2]
set placed_p [terminals $pfets 4 3]
set band_width [expr {0.6 + max([row_width $nfets], [row_width $pfets]) + 0.3}]

set shifted {}
foreach p $pins {
    lassign $p net zone x
    lappend shifted [list $net $zone [expr {$x + 0.6}]]
}
set pins $shifted

# Nets leaving the band for the passives: gp and gn from zone 2, at their resistor columns
set passive_x0 [expr {$band_width + 0.8}]
proc resistor_x {index} {
    global passive_x0
    if {$index == 0} { return [expr {$passive_x0 + 0.3}] }
    return [expr {$passive_x0 + 0.3 + $index * 1.0}]
}
pin gp 2 [expr {[resistor_x 3] + 0.175}]
pin gn 2 [expr {[resistor_x 4] + 0.175}]

# NETS AND STRAPS
# Rails take vss in zone 1 and vdd in zone 4 directly, so those pins need no track.
set nets {}
foreach p $pins {
    lassign $p net zone x
    if {($net eq "vss" && $zone == 1) || ($net eq "vdd" && $zone == 4)} { continue }
    if {![info exists zones($net)]} { set zones($net) {}; lappend nets $net }
    if {[lsearch $zones($net) $zone] < 0} { lappend zones($net) $zone }
    lappend xs($net,$zone) $x
}

# A net in more than one zone, or on a rail as well, gets one m3 strap.
set strap_nets {}
foreach net $nets {
    set rail 0
    if {$net eq "vdd" || $net eq "vss"} { set rail 1 }
    if {[llength $zones($net)] > 1 || $rail} { lappend strap_nets $net }
}
set columns {}
foreach net $strap_nets {
    set all {}
    foreach zone $zones($net) { set all [concat $all $xs($net,$zone)] }
    set mean [expr {[tcl::mathop::+ {*}$all] / [llength $all]}]
    set low [tcl::mathfunc::min {*}$zones($net)]
    set high [tcl::mathfunc::max {*}$zones($net)]
    if {$net eq "vdd"} { set high 5 }
    if {$net eq "vss"} { set low 0 }
    set best -1
    set best_distance 1e9
    set limit [expr {int($band_width / $strap_pitch)}]
    for {set c 1} {$c < $limit} {incr c} {
        set busy 0
        foreach used $columns {
            lassign $used column used_low used_high
            if {$column == $c && !($high < $used_low || $low > $used_high)} { set busy 1 }
        }
        set distance [expr {abs($c * $strap_pitch - $mean)}]
        if {!$busy && $distance < $best_distance} { set best $c; set best_distance $distance }
    }
    lappend columns [list $best $low $high]
    set strap_x($net) [expr {$best * $strap_pitch}]
    foreach zone $zones($net) { lappend xs($net,$zone) $strap_x($net) }
}

foreach zone {1 2 3 4} {
    set spans {}
    foreach net $nets {
        if {[info exists xs($net,$zone)]} {
            set left [expr {[tcl::mathfunc::min {*}$xs($net,$zone)] - 0.19}]
            set right [expr {[tcl::mathfunc::max {*}$xs($net,$zone)] + 0.19}]
            lappend spans [list $net $left $right]
            set span($net,$zone) [list $left $right]
        }
    }
    set track_count($zone) [zone_tracks $zone $spans]
}

# HEIGHTS
set n_tallest [row_height $nfets]
set p_tallest [row_height $pfets]
set zone_base(1) [expr {$rail_height + 0.32}]
set n_diff [expr {$zone_base(1) + ($track_count(1) - 1) * $track_pitch + 0.45}]
set zone_base(2) [expr {$n_diff + $n_tallest + 0.7}]
set zone_base(3) [expr {$zone_base(2) + $track_count(2) * $track_pitch + 0.2}]
set p_diff [expr {$zone_base(3) + ($track_count(3) - 1) * $track_pitch + 0.55}]
set zone_base(4) [expr {$p_diff + $p_tallest + 0.4}]
set vdd_rail [expr {$zone_base(4) + ($track_count(4) - 1) * $track_pitch + 0.32}]
set top [expr {$vdd_rail + $rail_height}]
proc track_y {zone net} {
    global zone_base track_of track_pitch
    return [expr {$zone_base($zone) + $track_of($zone,$net) * $track_pitch}]
}

# TRANSISTORS
proc draw_fets {placed x0} {
    global n_diff p_diff vdd_rail rail_height
    foreach device $placed {
        lassign $device name type l w finger x centre drain gate source
        set x [expr {$x + $x0}]
        set centre [expr {$centre + $x0}]
        set offset [expr {$l / 2.0 + 0.145}]
        if {$type eq "n"} {
            place nfet_01v8 ${name}_$finger $x [expr {$n_diff - 0.13}] \
                "w $w l $l nf 1 guard 0 topc 1 botc 0"
            set pad_top [expr {$n_diff + $w + 0.39}]
            wire_gate $gate 2 $centre $pad_top
            wire_source_drain $source 1 [expr {$centre - $offset}] $n_diff
            wire_source_drain $drain 1 [expr {$centre + $offset}] $n_diff
        } else {
            place pfet_01v8 ${name}_$finger [expr {$x - 0.18}] [expr {$p_diff - 0.5}] \
                "w $w l $l nf 1 guard 0 topc 0 botc 1"
            set pad_bottom [expr {$p_diff - 0.435}]
            wire_gate $gate 3 $centre $pad_bottom
            wire_source_drain $source 4 [expr {$centre - $offset}] [expr {$p_diff + $w}]
            wire_source_drain $drain 4 [expr {$centre + $offset}] [expr {$p_diff + $w}]
        }
    }
}

# gate line from the pad edge to the net's track
proc wire_gate {net zone x pad_edge} {
    set y [track_y $zone $net]
    rect m1 [expr {$x - 0.13}] [expr {min($y - 0.18, $pad_edge)}] [expr {$x + 0.13}] [expr {max($y + 0.18, $pad_edge)}]
    via1 $x $y
}

# drain or source line from the diffusion edge to the track, or to the rail
proc wire_source_drain {net zone x edge} {
    global rail_height vdd_rail
    if {$zone == 1 && $net eq "vss"} {
        rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $edge
        return
    }
    if {$zone == 4 && $net eq "vdd"} {
        rect m1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] [expr {$vdd_rail + 0.3}]
        return
    }
    set y [track_y $zone $net]
    rect m1 [expr {$x - 0.13}] [expr {min($y - 0.18, $edge)}] [expr {$x + 0.13}] [expr {max($y + 0.18, $edge)}]
    via1 $x $y
}

draw_fets $placed_n $nfet_x0
draw_fets $placed_p $pfet_x0

# TRACKS AND STRAPS
foreach net $nets {
    set ys {}
    foreach zone $zones($net) {
        lassign $span($net,$zone) left right
        set y [track_y $zone $net]
        rect m2 $left [expr {$y - 0.07}] $right [expr {$y + 0.07}]
        lappend ys $y
        if {[info exists strap_x($net)]} { via2 $strap_x($net) $y }
    }
    if {[info exists strap_x($net)]} {
        set x $strap_x($net)
        if {$net eq "vdd"} {
            lappend ys [expr {$vdd_rail + 0.3}]
            via_m3_m1 $x [expr {$vdd_rail + 0.3}]
        }
        if {$net eq "vss"} {
            lappend ys 0.3
            via_m3_m1 $x 0.3
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect m3 [expr {$x - 0.15}] [expr {$low - 0.165}] [expr {$x + 0.15}] [expr {$high + 0.165}]
    }
}

# Two vias closer than a pad and a spacing would leave a notch in the track, so the pads are joined
foreach key [array names via_xs] {
    set sorted [lsort -real $via_xs($key)]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        set left [lindex $sorted [expr {$i - 1}]]
        set right [lindex $sorted $i]
        if {$right - $left < 0.7} { rect m2 $left [expr {$key - 0.13}] $right [expr {$key + 0.13}] }
    }
}

# RAILS AND TAPS
set right_edge [expr {$passive_x0 + 15.0}]
rect m1 0 0 $right_edge $rail_height
rect psd 0.2 0.095 [expr {$right_edge - 0.2}] 0.505
rect psc 0.4 0.215 [expr {$right_edge - 0.4}] 0.385
rect li 0.32 0.135 [expr {$right_edge - 0.32}] 0.465
rect mcon 0.4 0.215 [expr {$right_edge - 0.4}] 0.385

rect m1 0 $vdd_rail $right_edge $top
rect nwell 0 [expr {$p_diff - 0.5}] $band_width [expr {$top + 0.2}]
rect nsd 0.2 [expr {$vdd_rail + 0.095}] [expr {$band_width - 0.2}] [expr {$vdd_rail + 0.505}]
rect nsc 0.4 [expr {$vdd_rail + 0.215}] [expr {$band_width - 0.4}] [expr {$vdd_rail + 0.385}]
rect li 0.32 [expr {$vdd_rail + 0.135}] [expr {$band_width - 0.32}] [expr {$vdd_rail + 0.465}]
rect mcon 0.4 [expr {$vdd_rail + 0.215}] [expr {$band_width - 0.4}] [expr {$vdd_rail + 0.385}]

# MOS CAP
# Fingers above the substrate rail, gates up to the vcm wire under the resistors
set cap_x [expr {$passive_x0 + 1.2}]
set cap_diff [expr {$rail_height + 0.45}]
set cap_centres {}
for {set f 0} {$f < $mos_cap_fingers} {incr f} {
    set x [expr {$cap_x + $f * ($mos_cap_l + 0.58 + $diff_gap)}]
    place nfet_01v8 XCCM_$f $x [expr {$cap_diff - 0.13}] "w $mos_cap_w l $mos_cap_l nf 1 guard 0 topc 1 botc 0"
    set centre [expr {$x + ($mos_cap_l + 0.58) / 2.0}]
    lappend cap_centres $centre
    foreach side {-1 1} {
        set sx [expr {$centre + $side * ($mos_cap_l / 2.0 + 0.145)}]
        rect m1 [expr {$sx - 0.13}] 0 [expr {$sx + 0.13}] $cap_diff
    }
}
set cap_pad_top [expr {$cap_diff + $mos_cap_w + 0.39}]

# BIAS RESISTORS
set vcm_y [expr {$cap_pad_top + 0.35}]
set resistor_bottom [expr {$vcm_y + 0.75}]
set index 0
foreach {name length top_net bottom_net} $resistors {
    set x [resistor_x $index]
    place res_xhigh_po_0p35 $name $x $resistor_bottom "l $length guard 0"
    set height [expr {$length - 0.16 + 4.32}]
    set centre [expr {$x + 0.175}]
    set head_top($name) [expr {$resistor_bottom + $height}]
    set head_x($name) $centre
    if {$bottom_net eq "vcm"} {
        rect m1 [expr {$centre - 0.125}] [expr {$vcm_y - 0.15}] [expr {$centre + 0.125}] [expr {$resistor_bottom + 0.5}]
    } else {
        rect m1 [expr {$centre - 0.125}] 0 [expr {$centre + 0.125}] [expr {$resistor_bottom + 0.5}]
    }
    incr index
}
set vcm_left [expr {min([lindex $cap_centres 0], $head_x(XRCB1)) - 0.13}]
set vcm_right [expr {max([lindex $cap_centres end], $head_x(XRBN)) + 0.13}]
rect m1 $vcm_left [expr {$vcm_y - 0.15}] $vcm_right [expr {$vcm_y + 0.15}]
foreach centre $cap_centres {
    rect m1 [expr {$centre - 0.13}] [expr {$cap_pad_top - 0.1}] [expr {$centre + 0.13}] [expr {$vcm_y + 0.15}]
}
rect m1 [expr {$head_x(XRCB2) - 0.125}] [expr {$head_top(XRCB2) - 0.45}] [expr {$head_x(XRCB1) + 0.125}] [expr {$head_top(XRCB2) - 0.15}]
rect m1 [expr {$head_x(XRCT) - 0.125}] [expr {$head_top(XRCT) - 0.5}] [expr {$head_x(XRCT) + 0.125}] $vdd_rail

# COUPLING CAPS
# Bottom plates on gp and gn, reached in m3 from the resistor heads; top plates are the inputs
set mim_x [expr {$head_x(XRBN) + 1.8}]
set gp_y [expr {$head_top(XRBP) + 0.6}]
set gn_y 7.0
place cap_mim_m3_1 XCCN $mim_x 1.0 "w 7 l 7"
place cap_mim_m3_1 XCCP $mim_x [expr {$gp_y - 5.0}] "w 7 l 7"
foreach {name net y_end} [list XRBP gp $gp_y XRBN gn $gn_y] {
    set x $head_x($name)
    set y1 [expr {$head_top($name) - 1.85}]
    set y2 [expr {$y1 + 0.6}]
    via1 $x $y1
    via2 $x $y2
    rect m2 [expr {$x - 0.14}] [expr {$y1 - 0.13}] [expr {$x + 0.14}] [expr {$y2 + 0.14}]
    set track [track_y 2 $net]
    via2 $x $track
    set low [expr {min($track, $y_end, $y2)}]
    set high [expr {max($track, $y_end, $y2)}]
    rect m3 [expr {$x - 0.15}] [expr {$low - 0.165}] [expr {$x + 0.15}] [expr {$high + 0.165}]
    rect m3 $x [expr {$y_end - 0.15}] [expr {$mim_x + 1.0}] [expr {$y_end + 0.15}]
}

# PORTS
proc port_label {name layer x1 y1 x2 y2 order} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
    port make $order
}
set order 1
foreach net {inp inn nbias intg pchgb track outp outn vdd vss} {
    switch $net {
        inp { port_label inp metal4 [expr {$mim_x + 2.0}] [expr {$gp_y - 2.0}] [expr {$mim_x + 3.0}] [expr {$gp_y - 1.0}] $order }
        inn { port_label inn metal4 [expr {$mim_x + 2.0}] 4.0 [expr {$mim_x + 3.0}] 5.0 $order }
        vdd { port_label vdd metal1 1.0 $vdd_rail 2.0 $top $order }
        vss { port_label vss metal1 1.0 0 2.0 $rail_height $order }
        default {
            set zone [lindex $zones($net) 0]
            if {[info exists strap_x($net)]} {
                set y [track_y $zone $net]
                set x $strap_x($net)
                port_label $net metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $order
            } else {
                lassign $span($net,$zone) left right
                set y [track_y $zone $net]
                port_label $net metal2 $left [expr {$y - 0.07}] [expr {$left + 0.3}] [expr {$y + 0.07}] $order
            }
        }
    }
    incr order
}

# OUTPUT
select top cell
puts "integrator: [format %.2f [expr {$right_edge}]] x [format %.2f [expr {$top}]] um"
file mkdir build/layout
gds write build/layout/integrator.gds
quit -noprompt
