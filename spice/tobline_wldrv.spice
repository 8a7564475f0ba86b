* tobline_wldrv: static NAND-inverter row decoder with strobes, 16 write and 16 read wordlines,
* and replica row drivers that give WWLR and RWLR.
*   Predecoder A: RA1:RA0 -> PA0..PA3 (NAND2 + INV), always on.
*   Predecoder B, written twice: RA3:RA2 gated by WWLS -> PBW0..3, gated by RWLS -> PBR0..3
*   (NAND3 + INV). A strobe edge thus swings 4 NAND3 inputs and one predecoder line with its
*   4 row-NAND loads, not 16 rows [R4].
*   Row r = 4*b + a: WWLr = PA(a) and PBW(b), RWLr = PA(a) and PBR(b) (NAND2 + driver INV).
*   Replicas: the same NAND3 with address inputs tied on, a quarter-size row driver and a
*   quarter wordline load (the same delay); its end, buffered, is WWLR / RWLR [R1]. The
*   replica read wordline itself, RWLRW, drives the replica read stack, which so sees the
*   slope a real read stack sees (no buffer delay in the replica path: F9).
* Device rule: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt tobline_wldrv RA0 RA1 RA2 RA3 WWLS RWLS
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLR RWLR RWLRW VDD VSS

* --- address complements (minimum inverters: each drives 2 NAND inputs) ---
XIA0P A0B RA0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XIA0N A0B RA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA1P A1B RA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XIA1N A1B RA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA2P A2B RA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XIA2N A2B RA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA3P A3B RA3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XIA3N A3B RA3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- predecoder A: PAj = (RA1:RA0 == j); NAND2 minimum, inverter drives 4 row NANDs x2 ---
XPA0 A0B A1B PA0 VDD VSS tobline_wldrv_and2
XPA1 RA0 A1B PA1 VDD VSS tobline_wldrv_and2
XPA2 A0B RA1 PA2 VDD VSS tobline_wldrv_and2
XPA3 RA0 RA1 PA3 VDD VSS tobline_wldrv_and2
* wire: each PA line reaches one row in four over the whole driver column (16 rows of 2.7 um
* and the strip, about 50 um) [R9]
CPA0 PA0 VSS 10f
CPA1 PA1 VSS 10f
CPA2 PA2 VSS 10f
CPA3 PA3 VSS 10f

* --- predecoder B, write strobe: PBWj = (RA3:RA2 == j) and WWLS ---
XPBW0 A2B A3B WWLS PBW0 VDD VSS tobline_wldrv_and3
XPBW1 RA2 A3B WWLS PBW1 VDD VSS tobline_wldrv_and3
XPBW2 A2B RA3 WWLS PBW2 VDD VSS tobline_wldrv_and3
XPBW3 RA2 RA3 WWLS PBW3 VDD VSS tobline_wldrv_and3
* wire: a PB line reaches its 4 adjacent rows (about 11 um) [R9]
CPBW0 PBW0 VSS 2.2f
CPBW1 PBW1 VSS 2.2f
CPBW2 PBW2 VSS 2.2f
CPBW3 PBW3 VSS 2.2f
* --- predecoder B, read strobe ---
XPBR0 A2B A3B RWLS PBR0 VDD VSS tobline_wldrv_and3
XPBR1 RA2 A3B RWLS PBR1 VDD VSS tobline_wldrv_and3
XPBR2 A2B RA3 RWLS PBR2 VDD VSS tobline_wldrv_and3
XPBR3 RA2 RA3 RWLS PBR3 VDD VSS tobline_wldrv_and3
CPBR0 PBR0 VSS 2.2f
CPBR1 PBR1 VSS 2.2f
CPBR2 PBR2 VSS 2.2f
CPBR3 PBR3 VSS 2.2f

* --- row drivers: write wordline (32 access gates of 0.42/0.30 + 16 cells of wire, ~60 fF) ---
XW0  PA0 PBW0 WWL0  VDD VSS tobline_wldrv_wwl
XW1  PA1 PBW0 WWL1  VDD VSS tobline_wldrv_wwl
XW2  PA2 PBW0 WWL2  VDD VSS tobline_wldrv_wwl
XW3  PA3 PBW0 WWL3  VDD VSS tobline_wldrv_wwl
XW4  PA0 PBW1 WWL4  VDD VSS tobline_wldrv_wwl
XW5  PA1 PBW1 WWL5  VDD VSS tobline_wldrv_wwl
XW6  PA2 PBW1 WWL6  VDD VSS tobline_wldrv_wwl
XW7  PA3 PBW1 WWL7  VDD VSS tobline_wldrv_wwl
XW8  PA0 PBW2 WWL8  VDD VSS tobline_wldrv_wwl
XW9  PA1 PBW2 WWL9  VDD VSS tobline_wldrv_wwl
XW10 PA2 PBW2 WWL10 VDD VSS tobline_wldrv_wwl
XW11 PA3 PBW2 WWL11 VDD VSS tobline_wldrv_wwl
XW12 PA0 PBW3 WWL12 VDD VSS tobline_wldrv_wwl
XW13 PA1 PBW3 WWL13 VDD VSS tobline_wldrv_wwl
XW14 PA2 PBW3 WWL14 VDD VSS tobline_wldrv_wwl
XW15 PA3 PBW3 WWL15 VDD VSS tobline_wldrv_wwl
* --- row drivers: read wordline (16 read gates of 0.42 um + wire, ~35 fF) ---
XR0  PA0 PBR0 RWL0  VDD VSS tobline_wldrv_rwl
XR1  PA1 PBR0 RWL1  VDD VSS tobline_wldrv_rwl
XR2  PA2 PBR0 RWL2  VDD VSS tobline_wldrv_rwl
XR3  PA3 PBR0 RWL3  VDD VSS tobline_wldrv_rwl
XR4  PA0 PBR1 RWL4  VDD VSS tobline_wldrv_rwl
XR5  PA1 PBR1 RWL5  VDD VSS tobline_wldrv_rwl
XR6  PA2 PBR1 RWL6  VDD VSS tobline_wldrv_rwl
XR7  PA3 PBR1 RWL7  VDD VSS tobline_wldrv_rwl
XR8  PA0 PBR2 RWL8  VDD VSS tobline_wldrv_rwl
XR9  PA1 PBR2 RWL9  VDD VSS tobline_wldrv_rwl
XR10 PA2 PBR2 RWL10 VDD VSS tobline_wldrv_rwl
XR11 PA3 PBR2 RWL11 VDD VSS tobline_wldrv_rwl
XR12 PA0 PBR3 RWL12 VDD VSS tobline_wldrv_rwl
XR13 PA1 PBR3 RWL13 VDD VSS tobline_wldrv_rwl
XR14 PA2 PBR3 RWL14 VDD VSS tobline_wldrv_rwl
XR15 PA3 PBR3 RWL15 VDD VSS tobline_wldrv_rwl

* --- replica rows: the same predecoder gate with address inputs tied on, then a quarter-size
*     row driver into a quarter of a wordline load: the same delay as a real row for a quarter
*     of its energy (both replicas fire on every access) ---
XRPW  VDD VDD WWLS PBWR VDD VSS tobline_wldrv_and3
XRPW2 VDD PBWR WWLRN VDD VSS tobline_wldrv_wwlq
* a quarter of a write wordline: 8 access gates (0.42/0.30, as tobline_bitcell) and 4 cells of
* wire (1.1 fF each), in four sections of poly, so that the replica's far end follows a real
* row's far end (design review P5: a real WWL is the cells' poly, 4.0 kohm across the row,
* tools/gen_levels.py). A quarter of the load needs 13.6 times a cell's poly a section for the
* same Elmore delay (a real row: 136 cell-RC to its far end; four sections: 10 section-RC), and
* four times the row's end contact: 71 squares a section (a 0.15 um poly line 10.7 um long,
* folded) and 2 contacts plus 10.5 squares at the driver end; sw_rp1 and sw_rcp1 are the kit's
* poly sheet and contact resistances of the corner
RLW0 WWLRN WWLR1 {2*sw_rcp1 + 10.45*sw_rp1}
XLW1 VSS WWLR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CLW1 WWLR1 VSS 1.1f
RLW1 WWLR1 WWLR2 {71.06*sw_rp1}
XLW2 VSS WWLR2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CLW2 WWLR2 VSS 1.1f
RLW2 WWLR2 WWLR3 {71.06*sw_rp1}
XLW3 VSS WWLR3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CLW3 WWLR3 VSS 1.1f
RLW3 WWLR3 WWLRL {71.06*sw_rp1}
XLW4 VSS WWLRL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CLW4 WWLRL VSS 1.1f
XRPR  VDD VDD RWLS PBRR VDD VSS tobline_wldrv_and3
XRPR2 VDD PBRR RWLRW VDD VSS tobline_wldrv_rwlq
* a quarter of a read wordline: 4 read gates (0.42/0.15: one here, three in the replica read
* stack of tobline_lreplica, which RWLRW drives) and 4 cells of wire
XLRW VSS RWLRW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CLRW RWLRW VSS 4.4f
* far-end buffers (two inverters): square edges for the interlock logic, and a little extra
* delay, so that WWLR/RWLR never fall before the real far-end wordline. WWLR's first pMOS is
* the minimum 0.42 against a 0.63 elsewhere, so WWLRB rises a little slower and WWLR falls
* after the slowest real WWL under mismatch: DRNI, which WWLR holds, falls after the wordline
* has closed [R12]. No longer gate: the self-timed write (plan change C6) ends with WWLR's fall,
* DRNI's fall and the LRBL precharge, which must fit the restore half at ss_cold
XBW1P WWLRB WWLRL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBW1N WWLRB WWLRL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBW2P WWLR WWLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBW2N WWLR WWLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBR1P RWLRB RWLRW VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XBR1N RWLRB RWLRW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBR2P RWLR RWLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBR2N RWLR RWLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_wldrv

* ---- gates private to tobline_wldrv ----
* AND2 (NAND2 + INV), minimum: a predecoder A line drives 8 row-NAND inputs (~10 fF)
.subckt tobline_wldrv_and2 A B Y VDD VSS
XP1 N A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 N B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 N A M   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XIP Y N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XIN Y N VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends tobline_wldrv_and2

* AND3 (NAND3 + INV): a strobe-gated predecoder B line drives 4 row-NAND inputs (~5 fF)
.subckt tobline_wldrv_and3 A B C Y VDD VSS
XP1 N A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 N B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the strobe input C closes the line: its pMOS is 0.84, so that the strobe-gated lines fall
* (and the wordlines close) about as fast as they open at ss_cold
XP3 N C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 N A M1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP Y N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XIN Y N VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends tobline_wldrv_and3

* Write-wordline row driver: NAND2 + inverter for ~60 fF in about 0.3 ns at tt
.subckt tobline_wldrv_wwl A B WL VDD VSS
XP1 N A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the strobe-gated input B (PBW) closes the row: 0.84 um, so that at ss_cold the row closes
* within the self-timed write (plan change C6) about as fast as it opens
XP2 N B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 N A M   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* driver: pMOS 2.5 um rises 60 fF in ~0.3 ns; nMOS 1 um closes the row quickly enough
XIP WL N VDD VDD sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 ad=0.7250 as=0.7250 pd=5.58 ps=5.58
XIN WL N VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
.ends tobline_wldrv_wwl

* Read-wordline row driver: ~35 fF
.subckt tobline_wldrv_rwl A B WL VDD VSS
XP1 N A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 N B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 N A M   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XIP WL N VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XIN WL N VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends tobline_wldrv_rwl

* Quarter-size write-wordline driver for the replica row: the row NAND2, then an inverter with a
* quarter of the row driver's pMOS (the nMOS at the kit's minimum, 0.42)
.subckt tobline_wldrv_wwlq A B WL VDD VSS
XP1 N A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the strobe input closes the replica row as the real row closes (0.84 um, as tobline_wldrv_wwl)
XP2 N B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 N A M   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP WL N VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XIN WL N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_wldrv_wwlq

* Quarter-size read-wordline driver for the replica row
.subckt tobline_wldrv_rwlq A B WL VDD VSS
XP1 N A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 N B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 N A M   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP WL N VDD VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.1450 as=0.1450 pd=1.58 ps=1.58
XIN WL N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_wldrv_rwlq
