# Keeps the timing structure of rtl/tobline_seq.sv through the flow (PRE_FLOORPLAN_TCL): the
# delay chain (u_dly0, u_dly1), the command latches (u_lat_*) with their hold cells (u_hld_*)
# and the CLE and strobe flops (u_cle, u_drn, u_wwls, u_rwls, u_rde) are dont_touch, and so are
# the nets from those flops' Q to their pins. The resizer and buffer_ports leave them alone, so
# CLE, DRN, WWLS, RWLS and RDE reach their pins with no gate or buffer after the flop (design
# review P7); tools/seq_flow.py checks it on the routed netlist.
set block [ord::get_db_block]
set flops {u_cle u_drn u_wwls u_rwls u_rde}
set n_inst 0
set n_net 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { $name in {u_dly0 u_dly1 u_lat_wr u_lat_rd u_lat_acc
                 u_hld_wr0 u_hld_wr1 u_hld_rd0 u_hld_rd1 u_hld_acc0 u_hld_acc1}
       || $name in $flops } {
    $inst setDoNotTouch 1
    incr n_inst
  }
  if { $name in $flops } {
    set net [[$inst findITerm Q] getNet]
    $net setDoNotTouch 1
    incr n_net
  }
}
puts "dont_touch: $n_inst instances, $n_net nets"
if { $n_inst != 16 || $n_net != 5 } {
  puts "Error: dont_touch expected 16 instances and 5 nets"
  exit 1
}
