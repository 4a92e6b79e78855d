# Bilowa detector

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# device sizes, as in ip/detector.sp
set coupling_w 57.7
set coupling_l 57.7
set coupling_split 2
set bias_w 0.5
set bias_l 13.6
set detector_w 20
set detector_l 1
set detector_fingers 4
set load_w 10
set load_l 4
set load_fingers 10
set filter_w 26
set filter_l 26

# Cc's bottom plates (Metal5) face rf, so that their 34 fF to the shield loads the driven
# side of the match and stays off the gate. LVS takes a MIM's first node as its top plate, so
# this needs "XCc g rf" in ip/detector.sp; set coupling_bottom to g for "XCc rf g".
set coupling_bottom rf

# Cc is split into coupling_split x coupling_split equal squares, because one MIM may hold no
# more than 5625 um2 (MIM.g).
set unit_w [expr {double($coupling_w) / $coupling_split}]
set unit_l [expr {double($coupling_l) / $coupling_split}]

# spacing between devices in the row above Cc
set gap 1.5

# Cc's tap ring lies ring_gap outside its plates.
set ring_gap 2.0
set edge [expr {-$ring_gap - 0.5}]

# MOS geometry of the generator with gate contacts at both ends, for finger width w, relative
# to the device centre: the lower gate contact row's y, the bottom of the source/drain metal,
# and the x of a via just outside the guard ring's left side
proc gate_row_y {w} {
    expr {-$w / 2.0 - 0.22}
}
proc column_bottom_y {w} {
    expr {-$w / 2.0 + 0.07}
}
proc ring_via_x {l nf} {
    expr {-$nf * ($l + 0.38) / 2.0 - 0.63}
}

# Join the lower gate contacts of a device.
proc join_gates {cx cy w l nf} {
    set y [expr {$cy + [gate_row_y $w]}]
    set first [expr {[finger $cx $l $nf 0] - $l / 2.0 + 0.06}]
    set last [expr {[finger $cx $l $nf [expr {$nf - 1}]] + $l / 2.0 - 0.06}]
    rect m1 $first [expr {$y - 0.105}] $last [expr {$y + 0.105}]
}

# Tie a device's even columns (sources) and its guard ring to a Metal3 strap at height y.
proc tie_sources {cx cy l nf y} {
    set ring [expr {$cx + [ring_via_x $l $nf]}]
    stack 1 3 $ring $y
    for {set k 0} {$k <= $nf} {incr k 2} {
        via 2 [column $cx $l $nf $k] $y
    }
    hwire m3 $y $ring [column $cx $l $nf $nf]
    return $ring
}

begin detector

# place Cc with its plates from (0, 0) and rf on the left edge
puts "detector: drawing Cc as $coupling_split x $coupling_split units of $unit_w x $unit_l um"
set plates_w [expr {$coupling_split * ($unit_w + 1.8) - 0.6}]
set plates_h [expr {$coupling_split * ($unit_l + 1.8) - 0.6}]
device XCc cap_cmim 0 -0.3 corner 1 w $unit_w l $unit_l nx $coupling_split ny $coupling_split wmax 75 lmax 75

# join the bottom plates across the gaps between units
rect m5 0 0 $plates_w $plates_h

# Shield the bottom plates with a sheet of p+ taps under them and a ring of taps around them,
# tied to vss, so that rf's load returns to vss close by. Magic's extraction puts 34.8 fF on
# rf with the sheet and 33.0 fF without it. A Metal1 plate would have added about 11 fF, which
# detunes the match.
puts "detector: drawing the shield under Cc"
set low [expr {-$ring_gap}]
set high_x [expr {$plates_w + $ring_gap}]
set high_y [expr {$plates_h + $ring_gap}]
rect psd $low $low $high_x $high_y
foreach {x1 y1 x2 y2} [list $low $low $high_x $low $low $high_y $high_x $high_y \
        $low $low $low $high_y $high_x $low $high_x $high_y] {
    tie psc psd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# Keep every point of the sheet within 6 um of a contact (LU.d1) with a grid of single taps.
set steps_x [expr {int(ceil(($high_x - $low) / 8.0))}]
set steps_y [expr {int(ceil(($high_y - $low) / 8.0))}]
for {set i 1} {$i < $steps_x} {incr i} {
    set x [expr {$low + $i * ($high_x - $low) / $steps_x}]
    for {set j 1} {$j < $steps_y} {incr j} {
        set y [expr {$low + $j * ($high_y - $low) / $steps_y}]
        tie psc psd [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# join the top plate straps in a TopMetal1 bus above the plates
set straps {}
for {set k 0} {$k < $coupling_split} {incr k} {
    lappend straps [expr {($unit_w + 1.2) / 2.0 + $k * ($unit_w + 1.8)}]
}
set bus_y [expr {$plates_h + 2.0}]
foreach x $straps {
    rect m6 [expr {$x - 0.82}] [expr {$plates_h - 0.5}] [expr {$x + 0.82}] $bus_y
}
hwire m6 $bus_y [expr {[lindex $straps 0] - 1.0}] [expr {[lindex $straps end] + 1.0}] 2.0

# place XMl, XMd, XRb and XCf in a row above the bus
puts "detector: drawing the devices above Cc"
set row_y [expr {$bus_y + 2.5}]
set load_finger [expr {double($load_w) / $load_fingers}]
set detector_finger [expr {double($detector_w) / $detector_fingers}]

lassign [device XMl sg13_lv_nmos 0.5 $row_y corner 1 w $load_finger l $load_l nf $load_fingers \
    guard 1] ml_left ml_bottom ml_right ml_top
lassign [device XMd sg13_lv_pmos [expr {$ml_right + $gap}] $row_y corner 1 \
    w $detector_finger l $detector_l nf $detector_fingers guard 1] md_left md_bottom md_right md_top
lassign [device XRb rhigh [expr {$md_right + $gap}] $row_y corner 1 w $bias_w l $bias_l bar 0] \
    rb_left rb_bottom rb_right rb_top
lassign [device XCf cap_cmim [expr {$rb_right + $gap}] $row_y corner 1 w $filter_w l $filter_l] \
    cf_left cf_bottom cf_right cf_top
foreach name {ml md rb cf} {
    set ${name}_x [expr {([set ${name}_left] + [set ${name}_right]) / 2.0}]
    set ${name}_y [expr {([set ${name}_bottom] + [set ${name}_top]) / 2.0}]
}

# wire XMl as a diode: sources and ring on a strap, every drain column down to the gate row
set vss_y $ml_y
set vss_ring [tie_sources $ml_x $ml_y $load_l $load_fingers $vss_y]
join_gates $ml_x $ml_y $load_finger $load_l $load_fingers
set ml_gate_y [expr {$ml_y + [gate_row_y $load_finger]}]
for {set k 1} {$k < $load_fingers} {incr k 2} {
    set x [column $ml_x $load_l $load_fingers $k]
    rect m1 [expr {$x - 0.15}] [expr {$ml_gate_y - 0.1}] [expr {$x + 0.15}] \
        [expr {$ml_y + [column_bottom_y $load_finger] + 0.1}]
}

# wire XMd: sources and ring on an upper strap, drains on a lower one, gates joined
set vdd_y [expr {$md_y + 1.2}]
set vdd_ring [tie_sources $md_x $md_y $detector_l $detector_fingers $vdd_y]
join_gates $md_x $md_y $detector_finger $detector_l $detector_fingers
set drain_y [expr {$md_y - 1.0}]
set drains {}
for {set k 1} {$k < $detector_fingers} {incr k 2} {
    set x [column $md_x $detector_l $detector_fingers $k]
    via 2 $x $drain_y
    lappend drains $x
}
set drain_right [expr {$md_right + 0.6}]
hwire m3 $drain_y [lindex $drains 0] [expr {$drain_right + 0.15}]

# take g from the bus down to Metal2 under XMd, to the XMd gates and the XRb end
puts "detector: routing g, det, vdd, vss and vbd"
set gate_x [finger $md_x $detector_l $detector_fingers [expr {$detector_fingers / 2 - 1}]]
if {$coupling_bottom eq "rf"} {
    hwire m6 $bus_y [expr {[lindex $straps 0] - 1.0}] [expr {max($gate_x, [lindex $straps end]) + 1.0}] 2.0
    stack 2 6 $gate_x $bus_y
} else {
    rect m5 [expr {$gate_x - 0.5}] [expr {$plates_h - 0.5}] [expr {$gate_x + 0.5}] [expr {$bus_y + 0.5}]
    stack 2 5 $gate_x $bus_y
}
vwire m2 $gate_x $bus_y [expr {$md_y + [gate_row_y $detector_finger]}]
set rb_low [expr {$rb_y - $bias_l / 2.0 - 0.24}]
set rb_high [expr {$rb_y + $bias_l / 2.0 + 0.24}]
vwire m2 $rb_x $rb_low [expr {$bus_y + 0.15}]
hwire m2 $bus_y $gate_x [expr {$rb_x + 0.15}]

# bring det from the XCf top plate down to Metal3 and join both transistors
set det_y [expr {$cf_top - 3.0}]
set det_drop [expr {$cf_left - 1.4}]
rect m6 [expr {$det_drop - 0.82}] [expr {$det_y - 0.82}] [expr {$cf_left + 2.0}] [expr {$det_y + 0.82}]
stack 3 6 $det_drop $det_y
hwire m3 $det_y $edge $det_drop
vwire m3 $drain_right $drain_y $det_y
set ml_gate [finger $ml_x $load_l $load_fingers [expr {$load_fingers - 1}]]
set ml_exit [expr {$ml_right + 0.5}]
set ml_under [expr {$ml_bottom - 0.3}]
vwire m2 $ml_gate $ml_gate_y [expr {$ml_under - 0.15}]
hwire m2 $ml_under $ml_gate $ml_exit
via 2 $ml_exit $ml_under
vwire m3 $ml_exit $ml_under $det_y

# run vss from the XMl strap to the left edge, and from the XCf bottom plate and the shield
# to that strap
hwire m2 $vss_y $edge $vss_ring
vwire m1 $low $high_y $vss_y
via 1 $low $vss_y
set vss_drop [finger $ml_x $load_l $load_fingers [expr {$load_fingers - 1}]]
via 3 $vss_drop $vss_y
set vss_rise [expr {$cf_left - 1.4}]
rect m5 [expr {$vss_rise - 0.5}] [expr {$vss_y - 0.5}] [expr {$cf_left + 0.5}] [expr {$vss_y + 0.5}]
via 4 $vss_rise $vss_y
hwire m4 $vss_y $vss_drop $vss_rise 0.4

# tie the XRb guard ring to the vss line from its right side
set rb_ring [expr {$rb_x + 0.93}]
stack 1 4 $rb_ring $vss_y

# run vdd from the XMd strap to the left edge
hwire m2 $vdd_y $edge $vdd_ring

# run vbd from the XRb top end to the left edge
set vbd_y [expr {$rb_top + 0.8}]
vwire m2 $rb_x $rb_high [expr {$vbd_y + 0.15}]
hwire m2 $vbd_y $edge $rb_x

# label the ports on the cell edges
if {$coupling_bottom eq "rf"} {
    set rf_y [expr {$plates_h / 2.0}]
    rect m5 $edge [expr {$rf_y - 2.5}] 0.5 [expr {$rf_y + 2.5}]
    pin rf m5 [expr {$edge + 0.5}] $rf_y
} else {
    set rf_y [expr {($unit_l + 1.2) / 2.0}]
    rect m6 $edge [expr {$rf_y - 5.0}] 2.0 [expr {$rf_y + 5.0}]
    pin rf m6 [expr {$edge + 0.5}] $rf_y
}
foreach {name layer y} [list vss m2 $vss_y vdd m2 $vdd_y vbd m2 $vbd_y det m3 $det_y] {
    pin $name $layer [expr {$edge + 0.1}] $y
}

finish
repair_rhigh
puts "detector: wrote build/layout/detector.gds"
quit -noprompt
