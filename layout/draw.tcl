# Bilowa drawing helpers

# All lengths are in um. Magic rounds them to its 5 nm grid.
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Paint the pads first and the cut last, because a cut painted under its metals keeps them.
# TopMetal1 is 1.64 um wide at least (TM1.a), so the top pad of via 5 is that wide.
proc via {level x y} {
    set metals {m1 m2 m3 m4 m5 m6}
    set below [lindex $metals [expr {$level - 1}]]
    set above [lindex $metals $level]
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

# Start the cell in an empty folder of its own. The generators read back any .mag of a
# subcell's name that they find in the working folder and draw over it.
proc begin {name} {
    global current_cell
    set current_cell $name
    file delete -force build/layout/$name build/layout/$name.gds
    file mkdir build/layout/$name
    cd build/layout/$name
    load $name
}

# Draw a kit device centred on (x, y), or with its lower left corner there when the
# options hold "corner 1", turned by "angle" degrees, and return its box.
proc device {name type x y args} {
    global current_cell
    set angle 0
    set corner 0
    foreach key {angle corner} {
        if {[dict exists $args $key]} {
            set $key [dict get $args $key]
            dict unset args $key
        }
    }
    load $current_cell
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    if {$angle != 0} {
        rotate $angle
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {!$corner} {
        set x [expr {$x - $width / 2.0}]
        set y [expr {$y - $height / 2.0}]
    }
    move to ${x}um ${y}um
    select clear
    load $current_cell
    list $x $y [expr {$x + $width}] [expr {$y + $height}]
}

# Return the x of source/drain column k (0 to nf) of a MOS centred on x, with nf gates of
# length l, and the x of its gate k (0 to nf - 1).
proc column {x l nf k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc finger {x l nf k} {
    expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

# Draw a tie of contact type cut in diffusion type diff over the box of its cuts. Metal1 covers
# the cuts and ends 0.05 um past them (M1.c1).
proc tie {cut diff x1 y1 x2 y2} {
    if {$x2 - $x1 >= $y2 - $y1} {
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
    rect $diff [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect $cut $x1 $y1 $x2 $y2
}

# Label a port. Don't name a proc "port", which hides Magic's own command.
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Check the cell, prefix its generated subcells so that their names stay unique next to
# other cells' GDS, and write build/layout/NAME.gds.
proc finish {} {
    global current_cell
    select top cell
    drc check
    drc catchup
    puts "$current_cell: Magic DRC errors [drc list count total]"
    lassign [box values] left bottom right top
    puts [format "%s: cell %.2f x %.2f um" $current_cell [expr {$right - $left}] [expr {$top - $bottom}]]
    foreach child [cellname list children $current_cell] {
        cellname rename $child ${current_cell}_$child
    }
    writeall force
    gds write ../$current_cell.gds
}

# Add nSD (7/0) and EXTBlock (111/0) over each rhigh in build/layout/NAME.gds, because Magic
# leaves both out. Each covers the resistor's poly and contact heads, grown by 0.18 um (Rhi.c),
# as the kit's PCell draws them. The GDS is deleted if no rhigh is found or the step fails.
proc repair_rhigh {} {
    global current_cell env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
body, poly = layout.layer(128, 0), layout.layer(5, 0)
cells = [cell for cell in layout.each_cell() if not cell.shapes(body).is_empty()]
if not cells:
    sys.exit("no rhigh found")
for cell in cells:
    heads = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
    cover = heads.bbox().enlarged(180, 180)
    for number in (7, 111):
        cell.shapes(layout.layer(number, 0)).insert(cover)
layout.write(sys.argv[1])
print("added nSD and EXTBlock to " + ", ".join(cell.name for cell in cells))
}
    if {[catch {exec -ignorestderr $python -c $script ../$current_cell.gds} message]} {
        puts "$current_cell: $message"
        file delete ../$current_cell.gds
        exit 1
    }
    puts "$current_cell: $message"
}
