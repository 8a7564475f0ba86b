* tobline_bitcell: 8T cell. Cross-coupled latch (nfet_01v8/pfet_01v8), two write-access nMOS
* on WWL, and a two-device read stack (RWL, Q) that pulls LRBL low when Q = 1.
* DIN = 1 writes Q = 1 (WBL high, WBLB low).
* Write corner: in this kit's models the write-limiting process is fs (slow nfet, fast pfet):
* at 1.14 V, 0 C the access below gives 31 uA and the pull-up 2.9 uA (ratio 10.6; 65 at sf,
* about 24 at tt, ss, ff), against the plan's 2.2 [R6]. Write margin, mean - 3 sigma over 40
* mismatch samples at 1.14 V, 0 C, is about 255 mV at fs (benches/write_margin.sp).
* Junctions: ad = as = W * 0.29 um, pd = ps = 2 * (W + 0.29) um (a 0.29 um diffusion
* extension beyond the gate, no shared diffusion assumed until the cell is drawn).
.subckt tobline_bitcell WBL WBLB LRBL WWL RWL VDDA VSS
* Latch pull-ups, 0.42/0.50: the long gate keeps the off pMOS, which dominates at L = 0.15
* [R7] (1.0 nA at ff, 2.1 nA at fs, 1.32 V, 70 C), at 0.2 pA, and keeps the pull-up weak
* against the access device for write margin; sigma(Vt) about 13 mV.
XPU1 Q  QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 QB Q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Latch pull-downs, 0.65/0.15: about twice the access device's current, so the low node stays
* low with both write bitlines high and WWL open; wider than minimum to cut the trip-point
* mismatch (sigma(Vt) about 31 mV, against 55 mV at 0.42); stronger pull-downs lower the trip
* point and with it the write margin, so no wider.
XPD1 Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPD2 QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* Write access, 0.42/0.30: the long gate gives the mismatch of a 0.84/0.15 device (sigma(Vt)
* about 24 mV against 26 mV) [R6] with the same gate area on WWL, but half the drain junction
* on the write bitline (0.34 against 0.66 fF a cell, at tt), which every write charges; it
* still beats the pull-up tenfold at fs, 1.14 V, 0 C, and being weaker it drags a
* half-selected cell's high node less towards the VDD - Vtn bitline.
XAC1 WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAC2 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Read stack, 0.42/0.15 each, RWL device at LRBL so that the bitline does not couple into Q:
* minimum devices discharge an 8-cell LRBL (8 fF) to half VDD in 0.4 ns at ss, 1.14 V, 0 C,
* well inside the 5 ns read [R3]; a read is a full-swing discharge, so their mismatch does not
* matter, and their off current at ff, 1.32 V, 70 C is a few pA.
XRA LRBL RWL RN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD RN   Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_bitcell
