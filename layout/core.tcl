# Bilowa core

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# channel widths and the track pitch, in um
set left_channel 12.0
set right_channel 12.0
set middle_channel 8.0
set pitch 1.0
set margin 1.5

# Leave 3 um between the detector and the stages and between stages, for their wells and ties.
set stage_gap 3.0

# port layers of the drawn cells
array set layers {
    detector,rf m5 detector,det m3 detector,vbd m2 detector,vdd m2 detector,vss m2
    gain_stage,in m2 gain_stage,out m2 gain_stage,vs m2 gain_stage,vbl m2 gain_stage,vcl m2
    gain_stage,vdd m1 gain_stage,vss m1
    servo,inp m2 servo,inn m2 servo,vs m2 servo,vbt m2 servo,vdd m2 servo,vss m2
}

# Place an instance of cell with its lower left corner at (x, y), turned by flip
# (none, sideways or upsidedown), and record where it went.
proc place {name cell x y flip} {
    global placed
    load core
    box values 0 0 0 0
    getcell $cell
    identify $name
    if {$flip ne "none"} {
        $flip
    }
    select cell $name
    move to ${x}um ${y}um
    select cell $name
    set placed($name) [list $cell $flip {*}[box values]]
    select clear
}

# Return the port's point in the core, and the side of the instance that it is on.
proc terminal {name port} {
    global placed bounds
    lassign $placed($name) cell flip left bottom right top
    lassign $bounds($cell) cell_left cell_bottom cell_right cell_top
    lassign $bounds($cell,$port) x y
    if {$flip eq "sideways"} {
        set x [expr {$cell_right - $x + $cell_left}]
    } elseif {$flip eq "upsidedown"} {
        set y [expr {$cell_top - $y + $cell_bottom}]
    }
    set x [expr {$left + $x - $cell_left}]
    set y [expr {$bottom + $y - $cell_bottom}]
    if {abs($x - $left) < 1.0} {
        return [list $left $y left]
    } elseif {abs($x - $right) < 1.0} {
        return [list $right $y right]
    }
    error "core: $name $port at $x is on no side of its instance"
}

# Run a port to its net's track in a channel on its own layer, and drop it to Metal3 there.
# With edge set, the wire goes on to the core's left edge and carries the net's label.
proc stub {name port channel net {edge 0}} {
    global placed layers tracks points
    lassign [terminal $name $port] x y side
    set layer $layers([lindex $placed($name) 0],$port)
    set track $tracks($channel,$net)
    set inner [expr {$side eq "left" ? $x + 0.3 : $x - 0.3}]
    set outer [expr {$edge ? 0 : $track}]
    hwire $layer $y $inner $outer
    switch $layer {
        m1 { via 1 $track $y; via 2 $track $y }
        m2 { via 2 $track $y }
    }
    if {$edge} {
        pin $net $layer 0.15 $y
    }
    lappend points($channel,$net) $y
}

begin core

# Read the drawn cells as they are, so that the layers added to their GDS stay.
puts "core: reading the drawn cells"
gds readonly true
foreach cell {detector gain_stage servo} {
    if {![file exists ../$cell.gds]} {
        error "core: build/layout/$cell.gds is missing"
    }
    gds read ../$cell.gds
}

# Find each cell's size and its port labels. Start each search from outside the cell,
# because findlabel leaves the box where it was when the label is missing.
foreach cell {detector gain_stage servo} {
    load $cell
    select top cell
    set bounds($cell) [box values]
    set outside [expr {[lindex $bounds($cell) 0] - 100}]
    foreach key [array names layers $cell,*] {
        set port [lindex [split $key ,] 1]
        box values ${outside}um 0 ${outside}um 0
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        if {$x1 == $outside} {
            error "core: $cell has no port label $port"
        }
        set bounds($cell,$port) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    select clear
}
foreach cell {detector gain_stage servo} {
    lassign $bounds($cell) left bottom right top
    set size($cell) [list [expr {$right - $left}] [expr {$top - $bottom}]]
}
lassign $size(detector) detector_w detector_h
lassign $size(gain_stage) stage_w stage_h
lassign $size(servo) servo_w servo_h

# nets of each channel, nearest the cells first
set left_nets {det a2 vs2 vbl vblf vcl vref vbt vdd vss}
set right_nets {a1 sl vs1 vs3 vblf vcl vref vbt vdd vss}
set middle_nets {sl vss vs3 vref vbt vdd}
# A dash leaves a row empty, to keep the rows beside sl apart from it.
set across_nets {vs3 vss - sl - vdd vblf vcl vref vbt}
set upper_y [expr {$servo_h + [llength $across_nets] * $pitch + 2 * $margin - 0.5}]

proc rise {cell port} {
    global bounds
    expr {[lindex $bounds($cell,$port) 1] - [lindex $bounds($cell) 1]}
}

# Stack the stages just under the upper servos, so that a1, a2 and sl meet the servos
# close by. Lower them until none of their ports on the right channel comes within 0.7 um
# of a port of the lower servo, because the wires of both cross the same tracks.
set servo1_ports {}
foreach port {inp inn vs vbt vdd vss} {
    lappend servo1_ports [expr {[lindex $bounds(servo) 3] - [lindex $bounds(servo,$port) 1]}]
}
for {set drop 0.0} {$drop < 10.0} {set drop [expr {$drop + 0.05}]} {
    set stage3_y [expr {$servo_h - 0.5 - $drop - $stage_h}]
    set stage2_y [expr {$stage3_y - $stage_gap - $stage_h}]
    set stage1_y [expr {$stage2_y - $stage_gap - $stage_h}]
    set ports {}
    foreach port {out vs} {
        lappend ports [expr {$stage1_y + [rise gain_stage $port]}] [expr {$stage3_y + [rise gain_stage $port]}]
    }
    foreach port {in vbl vcl vdd vss} {
        lappend ports [expr {$stage2_y + [rise gain_stage $port]}]
    }
    set clear 1
    foreach y $ports {
        foreach servo_y $servo1_ports {
            if {abs($y - $servo_y) < 0.7} {
                set clear 0
            }
        }
    }
    if {$clear} {
        break
    }
}
if {!$clear} {
    error "core: no stage height clears the lower servo's ports"
}
puts [format "core: stages %.2f um under the upper servos" [expr {$drop + 0.5}]]
set detector_y [expr {$stage1_y - $stage_gap - $detector_h}]
if {$detector_y < 0} {
    error "core: the detector and the stages are taller than the lower servo"
}

# Place the detector under the stages, the second stage turned over, and the servos around them.
puts "core: placing"
load core
set stage_x $left_channel
set stack_right [expr {$stage_x + $stage_w}]
set servo1_x [expr {$stack_right + $right_channel}]
set servo3_x [expr {$left_channel + $servo_w + $middle_channel}]
place Xdet detector $left_channel $detector_y none
place Xstage1 gain_stage $stage_x $stage1_y none
place Xstage2 gain_stage $stage_x $stage2_y sideways
place Xstage3 gain_stage $stage_x $stage3_y none
place Xservo1 servo $servo1_x 0 upsidedown
place Xservo2 servo $left_channel $upper_y none
place Xservo3 servo $servo3_x $upper_y none

# tracks and the rows that join the channels
set k 0
foreach net $left_nets {
    set tracks(left,$net) [expr {$left_channel - $margin - $k * $pitch}]
    incr k
}
set k 0
foreach net $right_nets {
    set tracks(right,$net) [expr {$stack_right + $margin + $k * $pitch}]
    incr k
}
set k 0
foreach net $middle_nets {
    set tracks(middle,$net) [expr {$left_channel + $servo_w + $margin + $k * $pitch}]
    incr k
}
set k 0
foreach net $across_nets {
    set rows($net) [expr {$servo_h + $margin - 0.5 + $k * $pitch}]
    incr k
}
unset rows(-)

# detector ports, det on Metal3 to the nearest track
puts "core: routing"
stub Xdet vss left vss 1
stub Xdet vdd left vdd 1
stub Xdet det left det
lassign [terminal Xdet vbd] x y
hwire m2 $y 0 [expr {$x + 0.3}]
pin vbd m2 0.15 $y

# stage ports on the left channel
stub Xstage1 in left det 1
stub Xstage1 vbl left vbl 1
stub Xstage1 vcl left vcl 1
stub Xstage1 vdd left vdd
stub Xstage1 vss left vss
stub Xstage2 out left a2 1
stub Xstage2 vs left vs2
stub Xstage3 in left a2
stub Xstage3 vbl left vblf 1
stub Xstage3 vcl left vcl
stub Xstage3 vdd left vdd
stub Xstage3 vss left vss

# stage ports on the right channel
stub Xstage1 out right a1
stub Xstage1 vs right vs1
stub Xstage2 in right a1
stub Xstage2 vbl right vblf
stub Xstage2 vcl right vcl
stub Xstage2 vdd right vdd
stub Xstage2 vss right vss
stub Xstage3 out right sl
stub Xstage3 vs right vs3

# servo ports, each servo on the channel beside it
foreach {name channel inp vs} {Xservo1 right a1 vs1 Xservo2 left a2 vs2 Xservo3 middle sl vs3} {
    set edge [expr {$name eq "Xservo2"}]
    stub $name inp $channel $inp
    stub $name vs $channel $vs
    stub $name inn $channel vref $edge
    stub $name vbt $channel vbt $edge
    stub $name vdd $channel vdd
    stub $name vss $channel vss
}

# Take a1 to the left edge on Metal4, over the gap between the first two stages.
set x $tracks(right,a1)
set y [expr {$stage1_y + $stage_h + $stage_gap / 2.0}]
via 3 $x $y
hwire m4 $y 0 $x
pin a1 m4 0.15 $y
lappend points(right,a1) $y

# Join the channels on Metal4 between the lower servo and the upper ones.
foreach {net y} [array get rows] {
    set xs {}
    foreach channel {left right middle} {
        if {[info exists tracks($channel,$net)]} {
            via 3 $tracks($channel,$net) $y
            lappend points($channel,$net) $y
            lappend xs $tracks($channel,$net)
        }
    }
    hwire m4 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Run sl's row on to the left edge.
hwire m4 $rows(sl) 0 $tracks(right,sl)
pin sl m4 0.15 $rows(sl)

# tracks on Metal3
foreach key [array names points] {
    set ys [lsort -real $points($key)]
    vwire m3 $tracks($key) [lindex $ys 0] [lindex $ys end]
}

# Take rf from Cc's bottom plate to the left edge on a short, wide piece of Metal5. Keep it
# below the channel's tracks, because every fF on rf detunes the match.
lassign [terminal Xdet rf] x y
set lowest [tcl::mathfunc::min {*}[concat {*}[lmap key [array names points left,*] {set points($key)}]]]
if {$y + 2.5 > $lowest - 1.0} {
    error "core: the rf wire would run under the left channel's tracks"
}
rect m5 0 [expr {$y - 2.5}] [expr {$x + 0.5}] [expr {$y + 2.5}]
pin rf m5 0.15 $y

# size and write
select top cell
lassign [box values] left bottom right top
puts [format "core: cell %.2f x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
gds write ../core.gds
puts "core: wrote build/layout/core.gds"
quit -noprompt
