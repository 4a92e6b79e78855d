# Bilowa gain stage

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# device sizes, as in ip/gain_stage.sp
set input_w 5
set input_l 4
set input_fingers 5
set load_w 1
set load_l 4
set load_count 7
set source_w 5
set source_l 10
set source_fingers 5
set sink_w 4
set sink_l 4
set sink_fingers 4
set clamp_w 1
set clamp_l 4
set res_w 0.5
set res_l 110
set res_segments 2

# row pitch of the matched units, and the space between the top devices
set unit_pitch 5.2
set device_gap 1.0

set unit_w [expr {$input_w / double($input_fingers)}]
if {$unit_w != $load_w || $input_l != $load_l} {
    error "gain_stage: the input fingers and the load units must be the same unit device"
}
set unit_l $load_l

# Run a source/drain column of Metal1 from its contact to y.
proc riser {x y device_y w} {
    set inner [expr {$w / 2.0 - 0.07}]
    vwire m1 $x [expr {min($y, $device_y - $inner)}] [expr {max($y, $device_y + $inner)}] 0.26
}

# MOS options: gate contacts at both ends over the middle 60%, no vias of the generator's own
set mos {polycov 60 topc 1 botc 1 conn_gates 0 viasrc 0 viadrn 0 viagate 0}

puts "gain_stage: drawing"
begin gain_stage

# rows and tracks, from the bottom
set res_y 1.3
set vss_y [expr {$res_y + 2.3}]
set chain_y [expr {$vss_y + 0.8}]
set in_y [expr {$chain_y + 0.75}]
set row_y [expr {$in_y + $unit_w / 2.0 + 0.22}]
set out_low_y [expr {$row_y + $unit_w / 2.0 + 0.22}]
set out_high_y [expr {$out_low_y + 0.7}]
set top_y [expr {$out_high_y + 1.45 + $source_w / double($source_fingers) / 2.0}]
set top_gate_low_y [expr {$top_y - $source_w / double($source_fingers) / 2.0 - 0.22}]
set top_gate_high_y [expr {$top_y + $source_w / double($source_fingers) / 2.0 + 0.22}]
set s4_y [expr {$top_gate_high_y + 0.45}]
set vdd_y [expr {$s4_y + 0.65}]

# matched row: input fingers spread evenly among the load units, a dummy at each end
set units [expr {$input_fingers + $load_count}]
set pattern [lrepeat $units load]
for {set k 0} {$k < $input_fingers} {incr k} {
    lset pattern [expr {round(($k + 0.5) * $units / double($input_fingers) - 0.5)}] input
}
set pattern [list dummy {*}$pattern dummy]
puts "gain_stage: matched row [join $pattern { }]"
set row_x {}
set load_names {XM3a XM3b XM3c XM3d XM3e XM3f XM3g}
set load_index 0
set input_index 0
set k 0
foreach role $pattern {
    set x [expr {0.8 + $unit_l / 2.0 + 0.34 + $k * $unit_pitch}]
    lappend row_x $x
    switch $role {
        input { set name XM1_$input_index; incr input_index }
        load { set name [lindex $load_names $load_index]; incr load_index }
        dummy { set name XMdummy$k }
    }
    device $name sg13_lv_nmos $x $row_y w $unit_w l $unit_l nf 1 {*}$mos
    incr k
}

# Wire the row. Drains sit left, sources right, in every unit.
set load_index 0
set chain_ends {}
set out_x {}
foreach role $pattern x $row_x {
    set drain [column $x $unit_l 1 0]
    set source [column $x $unit_l 1 1]
    switch $role {
        input {
            riser $drain $out_low_y $row_y $unit_w
            via 1 $drain $out_low_y
            riser $source $vss_y $row_y $unit_w
            via 1 $x $in_y
            lappend out_x $drain
        }
        load {
            via 1 $x $out_low_y
            if {$load_index == 0} {
                riser $drain $out_low_y $row_y $unit_w
                via 1 $drain $out_low_y
                lappend out_x $drain
            } else {
                riser $drain $chain_y $row_y $unit_w
                via 1 $drain $chain_y
                lappend chain_ends $drain
            }
            if {$load_index == $load_count - 1} {
                riser $source $vss_y $row_y $unit_w
            } else {
                riser $source $chain_y $row_y $unit_w
                via 1 $source $chain_y
                lappend chain_ends $source
            }
            incr load_index
        }
        dummy {
            # Tie the dummy's gate, source and drain to vss, so that LVS drops it as shorted.
            riser $drain $vss_y $row_y $unit_w
            riser $source $vss_y $row_y $unit_w
            rect m1 [expr {$drain - 0.13}] [expr {$in_y - 0.1}] [expr {$source + 0.13}] [expr {$in_y + 0.1}]
        }
    }
}

# link the load stack from source to the next drain
foreach {from to} $chain_ends {
    hwire m2 $chain_y $from $to
}

# input gates
set last_input [lindex $row_x [lindex [lsearch -all $pattern input] end]]
hwire m2 $in_y 0 [expr {$last_input + 0.2}]

# Take a top device's out column down to the out track, stepping over the row's gate contacts on Metal2.
proc drop {x w} {
    global out_low_y out_high_y top_y out_x
    riser $x $out_high_y $top_y $w
    via 1 $x $out_high_y
    vwire m2 $x $out_low_y $out_high_y
    lappend out_x $x
}

# top row: source fingers in their well, the clamp, then the injection sink
set source_unit_w [expr {$source_w / double($source_fingers)}]
set source_half [expr {$source_fingers * ($source_l + 0.38) / 2.0 + 0.15}]
set source_x [expr {0.8 + $source_half + 0.31}]
device XM2 sg13_lv_pmos $source_x $top_y w $source_unit_w l $source_l nf $source_fingers {*}$mos
set well_right [expr {$source_x + $source_half + 0.31}]
set clamp_x [expr {$well_right + 0.31 + $device_gap / 2.0 + $clamp_l / 2.0 + 0.34}]
device XM5 sg13_lv_nmos $clamp_x $top_y w $clamp_w l $clamp_l nf 1 {*}$mos
set sink_half [expr {$sink_fingers * ($sink_l + 0.38) / 2.0 + 0.15}]
set sink_x [expr {$clamp_x + $clamp_l / 2.0 + 0.34 + $device_gap + $sink_half}]
set sink_unit_w [expr {$sink_w / double($sink_fingers)}]
device XM4 sg13_lv_nmos $sink_x $top_y w $sink_unit_w l $sink_l nf $sink_fingers {*}$mos
set right_x [expr {$sink_x + $sink_half + 1.2}]
set s4_x [expr {$right_x - 0.6}]

# source: drains down to out, sources up to vdd, gates on vbl
for {set k 0} {$k <= $source_fingers} {incr k} {
    set x [column $source_x $source_l $source_fingers $k]
    if {$k % 2 == 0} {
        drop $x $source_unit_w
    } else {
        riser $x $vdd_y $top_y $source_unit_w
    }
}
for {set j 0} {$j < $source_fingers} {incr j} {
    via 1 [finger $source_x $source_l $source_fingers $j] $top_gate_low_y
}
hwire m2 $top_gate_low_y 0 [expr {[finger $source_x $source_l $source_fingers [expr {$source_fingers - 1}]] + 0.2}]

# clamp: source to out, drain to vdd, gate on vcl
set x [column $clamp_x $clamp_l 1 0]
drop $x $clamp_w
riser [column $clamp_x $clamp_l 1 1] $vdd_y $top_y $clamp_w
via 1 $clamp_x $top_gate_high_y
hwire m2 $top_gate_high_y 0 $clamp_x

# sink: even columns to out, odd columns to s4, gates on vs
set s4_x_list {}
for {set k 0} {$k <= $sink_fingers} {incr k} {
    set x [column $sink_x $sink_l $sink_fingers $k]
    if {$k % 2 == 0} {
        drop $x $sink_unit_w
    } else {
        riser $x $s4_y $top_y $sink_unit_w
        via 1 $x $s4_y
        lappend s4_x_list $x
    }
}
for {set j 0} {$j < $sink_fingers} {incr j} {
    via 1 [finger $sink_x $sink_l $sink_fingers $j] $top_gate_low_y
}
hwire m2 $top_gate_low_y [expr {[finger $sink_x $sink_l $sink_fingers 0] - 0.2}] $right_x

# out: one Metal2 track over the row, out to the right edge
set out_left [expr {[tcl::mathfunc::min {*}$out_x] - 0.2}]
hwire m2 $out_low_y $out_left $right_x 0.4

# well and its tie over the source
rect nwell [expr {$source_x - $source_half - 0.31}] [expr {$top_y - $source_unit_w / 2.0 - 0.31}] \
    $well_right [expr {$vdd_y + 0.5}]
tie nsc nsd [expr {$source_x - $source_half + 0.2}] [expr {$vdd_y - 0.15}] \
    [expr {$source_x + $source_half - 0.2}] [expr {$vdd_y + 0.15}]
hwire m1 $vdd_y 0 [expr {[column $clamp_x $clamp_l 1 1] + 0.15}]

# substrate tie along the bottom of the row
tie psc psd 0.5 [expr {$vss_y - 0.15}] [expr {$right_x - 0.5}] [expr {$vss_y + 0.15}]
hwire m1 $vss_y 0 $right_x

# Lay the resistor's segments flat under the row and join them in series at the left end.
set res_segment [expr {$res_l / double($res_segments)}]
set res_end [expr {$res_segment / 2.0 + 0.28}]
set res_x [expr {$s4_x - $res_end}]
device XR4 rhigh $res_x $res_y angle 90 w $res_w l $res_segment nx $res_segments guard 0 bar 0 vias 0
set res_pitch [expr {$res_w + 0.48}]
set res_low [expr {$res_y - ($res_segments - 1) * $res_pitch / 2.0}]
for {set k 0} {$k < $res_segments - 1} {incr k} {
    set end [expr {$k % 2 == 0 ? $res_x - $res_end : $res_x + $res_end}]
    set y [expr {$res_low + $k * $res_pitch}]
    vwire m1 $end [expr {$y - 0.23}] [expr {$y + $res_pitch + 0.23}] 0.29
}
set res_high [expr {$res_low + ($res_segments - 1) * $res_pitch}]
vwire m1 $s4_x $res_high $vss_y 0.29

# s4 from the sink's odd columns down to the resistor on Metal3
hwire m2 $s4_y [lindex $s4_x_list 0] $s4_x
via 2 $s4_x $s4_y
via 1 $s4_x $res_low
via 2 $s4_x $res_low
vwire m3 $s4_x $res_low $s4_y

# ports, at the cell edges
foreach {name layer x y} [list in m2 0.3 $in_y vbl m2 0.3 $top_gate_low_y vcl m2 0.3 $top_gate_high_y \
        vdd m1 0.3 $vdd_y vss m1 0.3 $vss_y out m2 [expr {$right_x - 0.3}] $out_low_y \
        vs m2 [expr {$right_x - 0.3}] $top_gate_low_y] {
    pin $name $layer $x $y
}

finish
repair_rhigh
puts "gain_stage: wrote build/layout/gain_stage.gds"
quit -noprompt
