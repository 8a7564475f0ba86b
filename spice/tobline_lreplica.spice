* tobline_lreplica: replica local read that always reads a 1 [R2].
* A cell's read stack (gate RWLR, storage gate tied on) discharges a replica LRBL loaded more
* heavily than a real one; LDR = NAND(LRBLR, VDD) like the real LD, then two inverters.
* LDR thus rises after the slowest real LD, and gates the LSBD (DRNI needs LDR).
* Device rule: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt tobline_lreplica PCHB RWLR LDR VDD VSS
* precharge as in tobline_lread
XPR LRBLR PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the reading stack: the cell's read devices (0.42/0.15 each), storage gate on
XRA LRBLR RWLR RN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD RN    VDD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* seven idle stacks' drains (word off) as on a real LRBL
XRO LRBLR VSS RO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQ RO    VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire: twice a real LRBL's 8 x 0.55 fF, so that the replica is the slowest column with margin
* for the real columns' mismatch
CW LRBLR VSS 8.8f
* the real LRBL's local-inverter load
XIP NR LRBLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN NR LRBLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND2 as tobline_lread's LD gate, second input tied on
XLP1 LX LRBLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP2 LX VDD   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN1 LX LRBLR LM  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2 LM VDD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two minimum inverters: margin for the LSBD's data select (LD -> X) and a clean edge for DRNI
XB1P LXB LX VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XB1N LXB LX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P LDR LXB VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XB2N LDR LXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_lreplica
