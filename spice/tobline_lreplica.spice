* tobline_lreplica: replica local read that always reads a 1 [R2, R12].
* A stack of the cell's own read devices (gates RWLR, storage gates tied on) discharges a
* replica LRBL, sensed by a copy of the real LD NAND2. Its stack carries about a third of a
* cell stack's current into about one real LRBL, so LDR rises about three times a real
* column's discharge after the replica read wordline (RWLRW, unbuffered, the slope a real
* read stack sees), and the replica's own mismatch is averaged over six devices (doc/plan-
* changes.md, C5 and C6; design review P1). At ss_cold a real column whose read device is
* 3 sigma slow takes about twice its nominal time; the write ends when the macro has written
* it (C6), so the replica's delay no longer has to fit the strobe window (doc/failures.md, F9).
* Device rule: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt tobline_lreplica PCHB RWLR LDR VDD VSS
* precharge as in tobline_lread
XPR LRBLR PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the reading stack: six of the cell's read devices (0.42/0.15, each its own instance) in
* series, gates alternately RWLR and VDD: about a third of a cell stack's current, under the same
* short-channel behaviour (a longer gate would be stronger per W/L in this kit and would not
* track the cell from corner to corner), with its own mismatch averaged over six devices
XRA1 LRBLR RWLR RN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD1 RN1   VDD  RN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA2 RN2   RWLR RN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD2 RN3   VDD  RN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA3 RN4   RWLR RN5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD3 RN5   VDD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* seven idle stacks' drains (word off) as on a real LRBL
XRO LRBLR VSS RO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQ RO    VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire: with the seven drains, the precharge drain and the sense NAND's gates (about 5 fF),
* 4.4 fF puts about one real LRBL's 9.4 fF on LRBLR
CW LRBLR VSS 4.4f
* sense: a copy of tobline_lread's LD NAND2 (second input tied on), so that the replica and the
* real columns trip at the same level at every corner
XLP1 LX LRBLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP2 LX VDD   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN1 LX LRBLR LM  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2 LM VDD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two minimum inverters: a clean edge for DRNI
XB1P LXB LX VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XB1N LXB LX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P LDR LXB VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XB2N LDR LXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_lreplica
