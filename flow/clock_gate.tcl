# Clock gate as one AND gate

# Synthesis maps the clock gate's AND as a NAND and an inverter. The tree builder would then clone
# the inverter next to each of the 71 registers behind it, so the pair is replaced by one sg13g2_and2_1.

proc single {what items} {
  if {[llength $items] != 1} {
    error "clock_gate.tcl: expected one $what, found [llength $items]"
  }
  return [lindex $items 0]
}

proc output_net {inst} {
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal]} { return [$iterm getNet] }
  }
  error "clock_gate.tcl: [$inst getName] has no output"
}

proc loads {net} {
  set found {}
  foreach iterm [$net getITerms] {
    if {[$iterm isInputSignal]} { lappend found $iterm }
  }
  return $found
}

set block [ord::get_db_block]

# Follow the latch to the NAND and the inverter
set latches {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "sg13g2_dllrq_1"} { lappend latches $inst }
}
set latch [single "clock gate latch" $latches]
set enable_net [output_net $latch]
set nand [[single "load on the latch output" [loads $enable_net]] getInst]
set inverter_net [output_net $nand]
set inverter [[single "load on the NAND output" [loads $inverter_net]] getInst]
if {![string match sg13g2_nand2_* [[$nand getMaster] getName]]
    || ![string match sg13g2_inv_* [[$inverter getMaster] getName]]} {
  error "clock_gate.tcl: the latch drives [[$nand getMaster] getName] and [[$inverter getMaster] getName], not a NAND and an inverter"
}
set gated_net [output_net $inverter]
set clock_net ""
foreach iterm [$nand getITerms] {
  if {[$iterm isInputSignal] && [$iterm getNet] ne $enable_net} { set clock_net [$iterm getNet] }
}
if {$clock_net eq ""} { error "clock_gate.tcl: no clock input on [$nand getName]" }

# Put one AND gate in their place
set name "[file dirname [$latch getName]]_gate"
set master [[ord::get_db] findMaster sg13g2_and2_1]
set gate [odb::dbInst_create $block $master $name]
[$gate findITerm A] connect $clock_net
[$gate findITerm B] connect $enable_net
[$gate findITerm X] connect $gated_net
odb::dbInst_destroy $inverter
odb::dbInst_destroy $nand
odb::dbNet_destroy $inverter_net

# Flatten the clock gate's names
# Icarus takes the slash in an SDF instance name as a level of hierarchy and drops the delay.
foreach object [concat [$block getInsts] [$block getNets]] {
  if {[string first / [$object getName]] >= 0} {
    $object rename [string map {/ _} [$object getName]]
  }
}

puts "clock_gate.tcl: [$gate getName] drives [$gated_net getName] from [$clock_net getName] and [$enable_net getName]"
