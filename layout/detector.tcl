# Bilowa detector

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

# Cc's bottom plates (Metal5) face rf, so that their 58 fF to the substrate loads the driven
# side of the match and stays off the gate. LVS takes a MIM's first node as its top plate, so
# this needs "XCc g rf" in ip/detector.sp; set coupling_bottom to g for "XCc rf g".
set coupling_bottom rf

# Cc is split into coupling_split x coupling_split equal squares, because one MIM may hold no
# more than 5625 um2 (MIM.g).
set unit_w [expr {double($coupling_w) / $coupling_split}]
set unit_l [expr {double($coupling_l) / $coupling_split}]

# spacing between devices in the row above Cc
set gap 1.5

# drawing helpers, in um
proc snap {value} {
    expr {round($value * 200) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Paint the pads first and the cut last, because a cut painted under its metals keeps them.
proc via {level x y} {
    set layers {m1 m2 m3 m4 m5 m6}
    set below [lindex $layers [expr {$level - 1}]]
    set above [lindex $layers $level]
    if {$level == 5} {
        rect $below [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect $above [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Draw a kit device with its lower left corner at (x, y), and return its centre and half size.
proc device {name type x y args} {
    load detector
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap $x]um [snap $y]um
    select clear
    load detector
    set half_w [expr {($x2 - $x1) / 2.0}]
    set half_h [expr {($y2 - $y1) / 2.0}]
    list [expr {$x + $half_w}] [expr {$y + $half_h}] $half_w $half_h
}

proc pin {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

# MOS geometry of the generator with gate contacts at both ends, for finger width w, length l
# and nf fingers, relative to the device centre: column k's x, gate k's x, the lower gate
# contact row's y, the bottom of the source/drain metal, and the x of a via just outside the
# guard ring's left side
proc column_x {l nf k} {
    expr {($k - $nf / 2.0) * ($l + 0.38)}
}
proc gate_x {l nf k} {
    expr {($k + 0.5 - $nf / 2.0) * ($l + 0.38)}
}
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
    set first [expr {$cx + [gate_x $l $nf 0] - $l / 2.0 + 0.06}]
    set last [expr {$cx + [gate_x $l $nf [expr {$nf - 1}]] + $l / 2.0 - 0.06}]
    rect m1 $first [expr {$y - 0.105}] $last [expr {$y + 0.105}]
}

# Tie a device's even columns (sources) and its guard ring to a Metal3 strap at height y.
proc tie_sources {cx cy l nf y} {
    set ring [expr {$cx + [ring_via_x $l $nf]}]
    stack 1 3 $ring $y
    for {set k 0} {$k <= $nf} {incr k 2} {
        via 2 [expr {$cx + [column_x $l $nf $k]}] $y
    }
    hwire m3 $y $ring [expr {$cx + [column_x $l $nf $nf]}]
    return $ring
}

# Start from an empty folder, because Magic loads a stale .mag of a generated cell's name.
file delete -force build/layout/detector build/layout/detector.gds
file mkdir build/layout/detector
cd build/layout/detector
load detector

# place Cc with its plates from (0, 0) and rf on the left edge
puts "detector: drawing Cc as $coupling_split x $coupling_split units of $unit_w x $unit_l um"
set plates_w [expr {$coupling_split * ($unit_w + 1.8) - 0.6}]
set plates_h [expr {$coupling_split * ($unit_l + 1.8) - 0.6}]
device XCc cap_cmim 0 -0.3 w $unit_w l $unit_l nx $coupling_split ny $coupling_split wmax 75 lmax 75

# join the bottom plates across the gaps between units
rect m5 0 0 $plates_w $plates_h

# join the top plate straps in a TopMetal1 bus above the plates
set straps {}
for {set k 0} {$k < $coupling_split} {incr k} {
    lappend straps [expr {($unit_w + 1.2) / 2.0 + $k * ($unit_w + 1.8)}]
}
set bus_y [expr {$plates_h + 2.0}]
foreach x $straps {
    rect m6 [expr {$x - 0.82}] [expr {$plates_h - 0.5}] [expr {$x + 0.82}] $bus_y
}
hwire m6 $bus_y [lindex $straps 0] [lindex $straps end] 2.0

# place XMl, XMd, XRb and XCf in a row above the bus
puts "detector: drawing the devices above Cc"
set row_y [expr {$bus_y + 2.5}]
set load_finger [expr {double($load_w) / $load_fingers}]
set detector_finger [expr {double($detector_w) / $detector_fingers}]

lassign [device XMl sg13_lv_nmos 0.5 $row_y w $load_finger l $load_l nf $load_fingers guard 1] \
    ml_x ml_y ml_hw ml_hh
lassign [device XMd sg13_lv_pmos [expr {$ml_x + $ml_hw + $gap}] $row_y \
    w $detector_finger l $detector_l nf $detector_fingers guard 1] md_x md_y md_hw md_hh
lassign [device XRb rhigh [expr {$md_x + $md_hw + $gap}] $row_y w $bias_w l $bias_l bar 0] \
    rb_x rb_y rb_hw rb_hh
lassign [device XCf cap_cmim [expr {$rb_x + $rb_hw + $gap}] $row_y w $filter_w l $filter_l] \
    cf_x cf_y cf_hw cf_hh
set ml_right [expr {$ml_x + $ml_hw}]
set cf_left [expr {$cf_x - $cf_hw}]

# wire XMl as a diode: sources and ring on a strap, every drain column down to the gate row
set vss_y $ml_y
set vss_ring [tie_sources $ml_x $ml_y $load_l $load_fingers $vss_y]
join_gates $ml_x $ml_y $load_finger $load_l $load_fingers
set ml_gate_y [expr {$ml_y + [gate_row_y $load_finger]}]
for {set k 1} {$k < $load_fingers} {incr k 2} {
    set x [expr {$ml_x + [column_x $load_l $load_fingers $k]}]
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
    set x [expr {$md_x + [column_x $detector_l $detector_fingers $k]}]
    via 2 $x $drain_y
    lappend drains $x
}
set drain_right [expr {$md_x + $md_hw + 0.6}]
hwire m3 $drain_y [lindex $drains 0] $drain_right

# take g from the bus down to Metal2 under XMd, to the XMd gates and the XRb end
puts "detector: routing g, det, vdd, vss and vbd"
set gate_x [expr {$md_x + [gate_x $detector_l $detector_fingers [expr {$detector_fingers / 2 - 1}]]}]
if {$coupling_bottom eq "rf"} {
    hwire m6 $bus_y [lindex $straps 0] [expr {max($gate_x, [lindex $straps end])}] 2.0
    stack 2 6 $gate_x $bus_y
} else {
    rect m5 [expr {$gate_x - 0.5}] [expr {$plates_h - 0.5}] [expr {$gate_x + 0.5}] [expr {$bus_y + 0.5}]
    stack 2 5 $gate_x $bus_y
}
vwire m2 $gate_x $bus_y [expr {$md_y + [gate_row_y $detector_finger]}]
set rb_low [expr {$rb_y - $bias_l / 2.0 - 0.24}]
set rb_high [expr {$rb_y + $bias_l / 2.0 + 0.24}]
vwire m2 $rb_x $rb_low $bus_y
hwire m2 $bus_y $gate_x $rb_x

# bring det from the XCf top plate down to Metal3 and join both transistors
set det_y [expr {$cf_y + $cf_hh - 3.0}]
set det_drop [expr {$cf_left - 1.4}]
rect m6 [expr {$det_drop - 0.82}] [expr {$det_y - 0.82}] [expr {$cf_left + 2.0}] [expr {$det_y + 0.82}]
stack 3 6 $det_drop $det_y
hwire m3 $det_y 0.15 $det_drop
vwire m3 $drain_right $drain_y $det_y
set ml_gate [expr {$ml_x + [gate_x $load_l $load_fingers [expr {$load_fingers - 1}]]}]
set ml_exit [expr {$ml_right + 0.5}]
set ml_under [expr {$ml_y - $ml_hh - 0.3}]
vwire m2 $ml_gate $ml_gate_y $ml_under
hwire m2 $ml_under $ml_gate $ml_exit
via 2 $ml_exit $ml_under
vwire m3 $ml_exit $ml_under $det_y

# run vss from the XMl strap to the left edge, and from the XCf bottom plate to that strap
hwire m2 $vss_y 0.15 $vss_ring
set vss_drop [expr {$ml_x + [gate_x $load_l $load_fingers [expr {$load_fingers - 1}]]}]
via 3 $vss_drop $vss_y
set vss_rise [expr {$cf_left - 1.4}]
rect m5 [expr {$vss_rise - 0.5}] [expr {$vss_y - 0.5}] [expr {$cf_left + 0.5}] [expr {$vss_y + 0.5}]
via 4 $vss_rise $vss_y
hwire m4 $vss_y $vss_drop $vss_rise 0.4

# tie the XRb guard ring to the vss line from its right side
set rb_ring [expr {$rb_x + 0.93}]
stack 1 4 $rb_ring $vss_y

# run vdd from the XMd strap to the left edge
hwire m2 $vdd_y 0.15 $vdd_ring

# run vbd from the XRb top end to the left edge
set vbd_y [expr {$rb_y + $rb_hh + 0.8}]
vwire m2 $rb_x $rb_high $vbd_y
hwire m2 $vbd_y 0.15 $rb_x

# label the ports on the cell edges
if {$coupling_bottom eq "rf"} {
    pin rf m5 0.5 [expr {$plates_h / 2.0}]
} else {
    set rf_y [expr {($unit_l + 1.2) / 2.0}]
    rect m6 0 [expr {$rf_y - 5.0}] 2.0 [expr {$rf_y + 5.0}]
    pin rf m6 0.5 $rf_y
}
foreach {name layer y} [list vss m2 $vss_y vdd m2 $vdd_y vbd m2 $vbd_y det m3 $det_y] {
    pin $name $layer 0.1 $y
}

# check and write
select top cell
drc check
drc catchup
puts "detector: Magic DRC errors [drc list count total]"
set bounds [box values]
set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
puts "detector: cell $width x $height um"

# Prefix the generated cells, so that their names stay unique next to other cells' GDS.
foreach child [cellname list children detector] {
    cellname rename $child detector_$child
}
writeall force
gds write detector_magic.gds

# Add nSD (7/0) and EXTBlock (111/0) over each rhigh, which Magic leaves out of its GDS:
# the poly with its contact heads, grown by 0.18 um (Rhi.c), as the kit's PCell draws them.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set marks {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
body, poly = layout.layer(128, 0), layout.layer(5, 0)
added = 0
for cell in layout.each_cell():
    if cell.shapes(body).is_empty():
        continue
    heads = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
    for piece in heads.merged().each():
        box = piece.bbox().enlarged(180, 180)
        for layer in ((7, 0), (111, 0)):
            cell.shapes(layout.layer(*layer)).insert(box)
        added += 1
if not added:
    sys.exit("no rhigh found")
layout.write(sys.argv[2])
print(f"detector: added nSD and EXTBlock over {added} rhigh")
}
puts [exec $python -c $marks detector_magic.gds ../detector.gds]
puts "detector: wrote build/layout/detector.gds"
quit -noprompt
