# Structural checks of the routed tobline_seq, run by tools/seq_flow.py on the flow's final
# database; prints "name = number" lines. Environment: SEQ_RESULTS (the flow's results folder).
read_db $::env(SEQ_RESULTS)/6_final.odb
set block [ord::get_db_block]

# Logic cells and their area (fill, tap and decap cells left out).
set cells 0
set area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if { [$master isFiller] || [string match "*__tap*" $name] || [string match "*__decap*" $name]
       || [string match "*__fill*" $name] } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

# Design review P7: each strobe pin (and CLE) is driven by exactly one driver, the Q of a
# flip-flop, with no gate or buffer after it.
set strobe_gates 0
foreach port {DRN WWLS RWLS RDE CLE} {
  set net [[$block findBTerm $port] getNet]
  set drivers {}
  foreach iterm [$net getITerms] {
    if { [$iterm isOutputSignal] } { lappend drivers $iterm }
  }
  set ok 0
  if { [llength $drivers] == 1 } {
    set d [lindex $drivers 0]
    set m [[$d getInst] getMaster]
    if { [$m isSequential] && [[$d getMTerm] getName] == "Q" } { set ok 1 }
    puts "$port driven by [[$d getInst] getName] ([$m getName]) pin [[$d getMTerm] getName]"
  } else {
    puts "$port has [llength $drivers] drivers"
  }
  if { !$ok } { incr strobe_gates }
}

# The decoder-settle chain as written: u_dly0 from CLK, u_dly1 from u_dly0, both dlymetal6s6s_1.
set chain_cells 0
foreach name {u_dly0 u_dly1} {
  set inst [$block findInst $name]
  if { $inst != "NULL" && [[$inst getMaster] getName] == "sky130_fd_sc_hd__dlymetal6s6s_1" } {
    incr chain_cells
  }
}

# Signal nets with two or more pins and no routed wire.
set unrouted 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] == "NULL" } { incr unrouted }
}

puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]
puts "strobe_gates = $strobe_gates"
puts "chain_cells = $chain_cells"
puts "unrouted_nets = $unrouted"
