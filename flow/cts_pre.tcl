# PRE_CTS_TCL: the clock tree builder must reconnect the clock pins of the delay chain, of the
# command latches and of the CLE and strobe flops, so their dont_touch (flow/dont_touch.tcl) is
# lifted here (the latches' hold cells keep theirs: no clock pin). The nets from the flops' Q to
# the pins stay dont_touch; tools/seq_flow.py checks the routed netlist (strobe flops driving
# their pins straight, the chain's cells unchanged).
set block [ord::get_db_block]
foreach name {u_dly0 u_dly1 u_lat_wr u_lat_rd u_lat_acc u_cle u_drn u_wwls u_rwls u_rde} {
  [$block findInst $name] setDoNotTouch 0
}
