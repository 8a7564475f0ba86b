* tobline_lsbd: low-swing bitline driver slice of one column, with its precharge-less equalizer.
*   X = SEL ? DIN : LD                  the datum this column writes (own data when half-selected)
*   G1 = not DRNB and X,  G0 = not DRNB and not X    (DRNB: the write enable, active low)
*   G1: nMOS pull-up WBL -> VDD-Vtn, nMOS pull-down WBLB;  G0: the mirror image
*   selected only (G and SEL): pMOS pull-up completes the high side to VDD (full swing)
*   CLEI: one nMOS shorts WBL to WBLB, no precharge (the lines float between accesses)
* Device rule: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt tobline_lsbd WBL WBLB LD DIN SEL CLEI DRNB VDD VSS
* --- data select: XB = not((SEL and DIN) or (SELB and LD)), AOI22 at minimum size ---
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

* --- G1 = NOR2(DRNB, XB), G0 = NOR2(DRNB, X): one stage, since G1/G0 swing in all 16 slices
*     on every write. Each drives two 0.42 nMOS gates and a NAND2 input (~3 fF); pMOS 0.63
*     in series, the DRNB device at the output (XB settles first, so DRNB's fall is quick),
*     and no wider, since DRNB carries 32 such inputs ---
XG1P1 G1M XB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XG1P2 G1  DRNB G1M VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XG1N1 G1  DRNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1N2 G1  XB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0P1 G0M X    VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XG0P2 G0  DRNB G0M VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XG0N1 G0  DRNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0N2 G0  X    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- low-swing pull-ups: nMOS source followers stop at VDD-Vtn, so the half-selected cell's
*     access device (same kind, same body bias) sees about its own Vt and is near cut-off.
*     Minimum: a half-selected line only needs to leave the equalized level before WWL opens
*     (the low side's pull-down is what protects the cell); G1/G0 swing in all 16 slices on
*     every write, so their gate load is the LSBD's own energy ---
XNU1 VDD G1 WBL  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNU0 VDD G0 WBLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- pull-downs: hold the low side at 0, which grounds the half-selected cell's low node; a
*     minimum 0.42/0.15 is still about four times the cell's access device (0.42/0.30) and
*     takes ~15 fF from the equalized level to 0 in well under a nanosecond ---
XND1 WBLB G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0 WBL  G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- selected column: P1B = NAND2(G1, SEL) turns on a pMOS that takes WBL to VDD (full swing;
*     0.84 um, about the nMOS pull-down's strength at this mobility ratio); fed from G1, not
*     DRNB, so that DRNB loads only two gate inputs a slice ---
XP1P1 P1B G1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1P2 P1B SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1N1 P1B G1  P1M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1N2 P1M SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU1  WBL P1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP0P1 P0B G0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0P2 P0B SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0N1 P0B G0  P0M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0N2 P0M SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU0  WBLB P0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- precharge-less equalizer: one minimum nMOS (the cheaper gate load on CLEI, which every
*     write swings in 16 slices); the restore half gives it 10 ns; it may stall ~0.3 V short on
*     a selected pair at ss_cold, which costs no data ---
XEQ WBL CLEI WBLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_lsbd
