# Bilowa offset servo

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# device sizes, as in ip/servo.sp
set tail_w 2
set tail_l 10
set tail_fingers 2
set pair_w 2
set pair_l 8
set mirror_w 0.3
set mirror_l 10
set mirror_stack 4
set cint_w 173
set cint_l 173

# Cint is split into equal squares, because one MIM may hold no more than 5625 um2 (MIM.g).
set cint_units [expr {int(ceil(sqrt($cint_w * $cint_l) / 75.0))}]
set cint_side [expr {round(sqrt($cint_w * $cint_l) / $cint_units * 100) / 100.0}]

# MOS options: gate contacts at both ends over the middle 60%, no vias of the generator's own
set mos {polycov 60 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0}

puts "servo: drawing"
begin servo

# rows and their tracks, from the bottom up
set ptap_y 1.0
set track2_y [expr {$ptap_y + 1.0}]
set track1_y [expr {$track2_y + 0.7}]
set nmos_y [expr {$track1_y + $mirror_w / 2.0 + 1.15}]
set nmos_gate_y [expr {$nmos_y + $mirror_w / 2.0 + 0.22}]
set vs_hop_y [expr {$nmos_gate_y + 0.95}]
set ntap_low_y [expr {$vs_hop_y + 1.5}]
set vs_y [expr {$ntap_low_y + 0.9}]
set inn_y [expr {$vs_y + 0.68}]
set pair_y [expr {$inn_y + $pair_w / 2.0 + 0.22}]
set inp_y [expr {$pair_y + $pair_w / 2.0 + 0.22}]
set m_y [expr {$inp_y + 0.7}]
set tail_track_y [expr {$m_y + 0.7}]
set finger_w [expr {$tail_w / double($tail_fingers)}]
set tail_y [expr {$tail_track_y + $finger_w / 2.0 + 1.5}]
set vbt_y [expr {$tail_y + $finger_w / 2.0 + 0.22}]
set ntap_high_y [expr {$vbt_y + 1.1}]
set well_top [expr {$ntap_high_y + 0.8}]

# Draw the mirror row as dummy 1 2 2 1 1 2 2 1 dummy, so that both stacks share one centre.
# Each device has its drain on the left, and each link of a stack runs on its own track.
set order 0
for {set k 0} {$k < $mirror_stack} {incr k} {
    lappend order {*}[expr {$k % 2 ? {2 1} : {1 2}}]
}
lappend order 0
puts "servo: drawing the mirror row [string map {0 dummy} $order]"
set mirror_pitch [expr {$mirror_l + 1.0}]
set chain(1) m
set chain(2) vs
for {set k 1} {$k < $mirror_stack} {incr k} {
    lappend chain(1) left$k
    lappend chain(2) right$k
}
lappend chain(1) vss
lappend chain(2) vss
set count(1) 0
set count(2) 0
set mirror_x {}
set dummy_x {}
foreach side $order {
    set x [expr {4.0 + $mirror_l / 2.0 + 0.34 + ([llength $mirror_x] + [llength $dummy_x]) * $mirror_pitch}]
    if {$side == 0} {
        device Mmd[llength $dummy_x] sg13_lv_nmos $x $nmos_y w $mirror_w l $mirror_l {*}$mos nf 1
        lappend dummy_x $x
        continue
    }
    set k $count($side)
    device Mm$side[string index abcdefghij $k] sg13_lv_nmos $x $nmos_y w $mirror_w l $mirror_l {*}$mos nf 1
    lappend mirror_x $x
    lappend mirror_nets [lrange $chain($side) $k [expr {$k + 1}]]
    incr count($side)
}
set mirror_end [expr {[lindex $dummy_x end] + $mirror_l / 2.0 + 0.34}]

# run each source/drain column to its net's track
set sd_top [expr {$nmos_y + $mirror_w / 2.0 - 0.045}]
set sd_bottom [expr {$nmos_y - $mirror_w / 2.0 + 0.045}]
foreach x $mirror_x nets $mirror_nets {
    foreach k {0 1} net $nets {
        set column [column $x $mirror_l 1 $k]
        switch -glob $net {
            m {set end $nmos_gate_y}
            vs {set end $vs_hop_y}
            left* {set end $track1_y}
            right* {set end $track2_y}
            vss {set end $ptap_y}
        }
        vwire m1 $column [expr {min($end, $sd_bottom) - 0.15}] [expr {max($end, $sd_top) + 0.15}]
        if {$net ne "vss"} {
            via 1 $column $end
        }
        lappend ends($net) $column
    }
}

# Tie each dummy's gate, source and drain to vss, so that LVS drops it as a shorted dummy.
foreach x $dummy_x {
    set left [column $x $mirror_l 1 0]
    set right [column $x $mirror_l 1 1]
    foreach column [list $left $right] {
        vwire m1 $column [expr {$ptap_y - 0.15}] [expr {$nmos_gate_y + 0.105}]
    }
    rect m1 [expr {$left - 0.15}] [expr {$nmos_gate_y - 0.105}] [expr {$right + 0.15}] [expr {$nmos_gate_y + 0.105}]
}

# join the mirror gates and the stack links
foreach x $mirror_x {
    via 1 $x $nmos_gate_y
}
foreach net [array names ends left*] {
    hwire m2 $track1_y {*}$ends($net)
}
foreach net [array names ends right*] {
    hwire m2 $track2_y {*}$ends($net)
}

# tie the substrate along the mirror row
puts "servo: drawing ties"
tie psc psd 3.0 [expr {$ptap_y - 0.15}] [expr {$mirror_end + 1.0}] [expr {$ptap_y + 0.15}]
set plate_x [expr {$mirror_end + 2.0}]
hwire m2 $ptap_y 0 $plate_x
for {set x 4.0} {$x < $mirror_end + 1.0} {set x [expr {$x + 6.0}]} {
    via 1 $x $ptap_y
}

# draw the input pair row, ABBA with a dummy at each end
puts "servo: drawing the input pair"
set pair_pitch [expr {$pair_l + 1.0}]
set names {Mdl Ma1 Mb1 Mb2 Ma2 Mdr}
set pair_x {}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {4.0 + $pair_l / 2.0 + 0.34 + $k * $pair_pitch}]
    lappend pair_x $x
    device [lindex $names $k] sg13_lv_pmos $x $pair_y w $pair_w l $pair_l {*}$mos nf 1
}
set pair_end [expr {[lindex $pair_x 5] + $pair_l / 2.0 + 0.34}]
set sd_top [expr {$pair_y + $pair_w / 2.0 - 0.07}]
set sd_bottom [expr {$pair_y - $pair_w / 2.0 + 0.07}]
set gate_top [expr {$inp_y + 0.105}]

# Tie each dummy's gate, source and drain to vdd, so that LVS drops it as a shorted dummy.
foreach k {0 5} {
    set x [lindex $pair_x $k]
    set left [column $x $pair_l 1 0]
    set right [column $x $pair_l 1 1]
    foreach column [list $left $right] {
        vwire m1 $column [expr {$ntap_low_y - 0.15}] $gate_top
    }
    foreach y [list $inn_y $inp_y] {
        rect m1 [expr {$left - 0.15}] [expr {$y - 0.105}] [expr {$right + 0.15}] [expr {$y + 0.105}]
    }
}

# Join the shared columns A1-B1 (tail), B1-B2 (vs) and B2-A2 (tail), and run each to its track.
proc pair_link {xa xb l from to} {
    set left [expr {[column $xa $l 1 1] - 0.15}]
    set right [expr {[column $xb $l 1 0] + 0.15}]
    rect m1 $left [expr {min($from, $to) - 0.15}] $right [expr {max($from, $to) + 0.15}]
    via 1 [expr {($left + $right) / 2.0}] $to
    return [expr {($left + $right) / 2.0}]
}
lassign $pair_x dl a1 b1 b2 a2 dr
set tail_left [pair_link $a1 $b1 $pair_l $sd_bottom $tail_track_y]
set vs_middle [pair_link $b1 $b2 $pair_l $sd_top $vs_y]
set tail_right [pair_link $b2 $a2 $pair_l $sd_bottom $tail_track_y]
set m_left [column $a1 $pair_l 1 0]
set m_right [column $a2 $pair_l 1 1]
foreach column [list $m_left $m_right] {
    vwire m1 $column $sd_bottom [expr {$m_y + 0.15}]
    via 1 $column $m_y
}

# gates: inp on the A halves from above, inn on the B halves from below
foreach x [list $a1 $a2] {
    via 1 $x $inp_y
}
foreach x [list $b1 $b2] {
    via 1 $x $inn_y
}
hwire m2 $inp_y 0 [expr {$a2 + 0.2}]
hwire m2 $inn_y 0 [expr {$b2 + 0.2}]
hwire m2 $m_y [expr {$m_left - 0.2}] [expr {$m_right + 0.2}]
hwire m2 $tail_track_y [expr {$tail_left - 0.2}] [expr {$tail_right + 0.2}]

# Draw the tail above the pair, with its sources (even columns) up to vdd and its drains
# (odd columns) down to the tail track.
puts "servo: drawing the tail"
set tail_x [expr {($a1 + $a2) / 2.0}]
device Mt sg13_lv_pmos $tail_x $tail_y w $finger_w l $tail_l {*}$mos nf $tail_fingers
for {set k 0} {$k <= $tail_fingers} {incr k} {
    set column [column $tail_x $tail_l $tail_fingers $k]
    if {$k % 2} {
        vwire m1 $column [expr {$tail_track_y - 0.15}] [expr {$tail_y + $finger_w / 2.0 - 0.07}]
        via 1 $column $tail_track_y
    } else {
        vwire m1 $column [expr {$tail_y - $finger_w / 2.0 + 0.07}] [expr {$ntap_high_y + 0.15}]
    }
}
for {set k 0} {$k < $tail_fingers} {incr k} {
    set gate [finger $tail_x $tail_l $tail_fingers $k]
    via 1 $gate $vbt_y
}
hwire m2 $vbt_y 0 [expr {$gate + 0.2}]

# well and its ties, above and below the pair
set well_left 3.0
set well_right [expr {$pair_end + 1.5}]
rect nwell $well_left [expr {$ntap_low_y - 0.8}] $well_right $well_top
# The pair dummies' columns end in the lower tie, and its Metal1 is widened to 0.4 um to
# leave no notch beside them (M1.b).
foreach y [list $ntap_low_y $ntap_high_y] {
    tie nsc nsd [expr {$well_left + 1.0}] [expr {$y - 0.15}] [expr {$well_right - 1.0}] [expr {$y + 0.15}]
    hwire m1 $y [expr {$well_left + 0.95}] [expr {$well_right - 0.95}] 0.4
    hwire m2 $y 0.7 [expr {$well_right - 1.0}]
    for {set x [expr {$well_left + 1.0}]} {$x < $well_right - 1.0} {set x [expr {$x + 6.0}]} {
        via 1 $x $y
    }
    via 2 1.0 $y
}
vwire m3 1.0 $ntap_low_y $ntap_high_y
hwire m2 $ntap_high_y 0 1.0

# join the mirror gates to m, and bring the mirror's vs up to the pair's
puts "servo: routing"
set gate_end [expr {max([lindex $mirror_x end], $m_right) + 0.2}]
hwire m2 $nmos_gate_y [lindex $ends(m) 0] $gate_end
stack 2 3 $m_right $nmos_gate_y
stack 2 3 $m_right $m_y
vwire m3 $m_right $nmos_gate_y $m_y
set vs_column [lindex $ends(vs) 0]
stack 2 3 $vs_column $vs_hop_y
stack 2 3 $vs_column $vs_y
vwire m3 $vs_column $vs_hop_y $vs_y
hwire m2 $vs_y 0 [expr {max($vs_middle, $vs_column)}]

# Place Cint above the rows, clear of its edges by the strap channel, and no device under it.
puts "servo: drawing Cint as $cint_units x $cint_units units of $cint_side um"
set cap_y [expr {$well_top + 4.0}]
set cap_box [device Cint cap_cmim 0 $cap_y corner 1 w $cint_side l $cint_side \
    nx $cint_units ny $cint_units lmax 75 wmax 75]
set cap_right [lindex $cap_box 2]

# Join the top plates under the array. The strap keeps 1.64 um from the plates (TM1.b) and
# meets each column's tab.
set mim_bottom [expr {$cap_y + 0.9}]
set strap_bottom [expr {$cap_y - 3.0}]
set strap_top [expr {$mim_bottom + 0.2 - 1.7}]
rect m6 0.5 $strap_bottom [expr {$cap_right - 0.5}] $strap_top
set unit_pitch [expr {$cint_side + 1.8}]
for {set k 0} {$k < $cint_units} {incr k} {
    set x [expr {($k + 0.5) * $unit_pitch - 0.3}]
    rect m6 [expr {$x - 0.82}] [expr {$strap_top - 0.1}] [expr {$x + 0.82}] $cap_y
}

# take vs up to the strap
set drop_x 2.0
set drop_y [expr {($strap_bottom + $strap_top) / 2.0}]
stack 2 3 $drop_x $vs_y
vwire m3 $drop_x $vs_y $drop_y
stack 3 6 $drop_x $drop_y

# Join the bottom plates with a Metal5 strip along their lower edge and tie it to vss there.
# Via4 keeps 0.81 um from the MIM (MIM.i), so it sits on this strip and not under the plates.
set plate_y [expr {$mim_bottom - 1.2}]
rect m5 3.5 [expr {$plate_y - 0.5}] [expr {$cap_right - 0.5}] [expr {$cap_y + 0.6}]
vwire m2 $plate_x $ptap_y $plate_y
stack 2 5 $plate_x $plate_y

# label the ports at the left edge
foreach {name y} [list vss $ptap_y vs $vs_y inn $inn_y inp $inp_y vbt $vbt_y vdd $ntap_high_y] {
    pin $name m2 0.3 $y
}

finish
puts "servo: wrote build/layout/servo.gds"
quit -noprompt
