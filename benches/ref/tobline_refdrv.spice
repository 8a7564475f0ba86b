* tobline_refdrv: bench part, not product. The usual 8T write-back driver of one column, for
* the comparison benches (architecture, Write-back reference), sized as tobline_lsbd:
*   tobline_refdrv_core: DRNB low: full-swing CMOS drive of the column, WBL = X, WBLB = not X,
*     X = SEL ? DIN : LD (selected: new data; half-selected: the cell's own data, read back)
*   tobline_refdrv: the core, and WBL, WBLB precharged to VDD while CLEI is high (idle,
*     restore half): the write-back reference (benches/ref/tobline_refmacro.spice)
*   tobline_refdrv_static: the core alone, precharge held off: the lines stay where the last
*     write drove them, the strongest reference (benches/ref/tobline_refmacro_static.spice)
* Device rule: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt tobline_refdrv_core WBL WBLB LD DIN SEL DRNB VDD VSS
* data select, as tobline_lsbd
XSIP SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIN SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP1 AX  SEL  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP2 AX  DIN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP3 XB  SELB AX  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP4 XB  LD   AX  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN1 XB  SEL  AY1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN2 AY1 DIN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN3 XB  SELB AY2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN4 AY2 LD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXIP X XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXIN X XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* G1 = NOR2(DRNB, XB) drives WBLB's nMOS, its inverse G1B WBL's pMOS (as tobline_lsbd's G1)
XG1P1 G1M XB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XG1P2 G1  DRNB G1M VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XG1N1 G1  DRNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1N2 G1  XB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1IP G1B G1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1IN G1B G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0P1 G0M X    VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XG0P2 G0  DRNB G0M VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XG0N1 G0  DRNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0N2 G0  X    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0IP G0B G0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0IN G0B G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* full-swing drivers, the LSBD's device sizes (pMOS 0.84 as its selected-column pull-up, nMOS 0.42 as
* its pull-downs)
XPU1 WBL  G1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND0 WBL  G0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU0 WBLB G0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND1 WBLB G1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_refdrv_core

.subckt tobline_refdrv WBL WBLB LD DIN SEL CLEI DRNB VDD VSS
XD WBL WBLB LD DIN SEL DRNB VDD VSS tobline_refdrv_core
* WBL precharge to VDD while CLEI is high: local inverter, two minimum pMOS (as the LRBL
* precharge: ~16 fF from 0 to VDD in about 1 ns, inside the restore half)
XPIP PB CLEI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIN PB CLEI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC1 WBL  PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC0 WBLB PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_refdrv

* no precharge: CLEI is left unconnected inside
.subckt tobline_refdrv_static WBL WBLB LD DIN SEL CLEI DRNB VDD VSS
XD WBL WBLB LD DIN SEL DRNB VDD VSS tobline_refdrv_core
.ends tobline_refdrv_static
