* tobline_colsel: column decoder, per-position read enable, strobe buffers, LRBL precharge
* control and the write interlocks [R1, R2].
*   SELj  = (CA1:CA0 == j)                          static, drives 4 LSBD slices
*   RDEj  = RDE and SELj                            4 columns' GRBL pull-down gates
*   RDES  = RDE, buffered                           the sense stages' GRBL precharge
*   W     = SR latch: set by DRN and WWLS and not A, reset by DONE (the write, self-timed)
*   A     = SR latch: set by DONE, reset while DRN and RWLS are both low (this write is done)
*           (RWLS as it reaches RWLSI's gate, two inverters on)
*   DONE  = WWLR, buffered                           the write row is open to its far end
*   DRNI  = (W and LDR) or WWLR                     write enable, needs valid LD (replica)
*   DRNB  = not DRNI, driven across the strip       the LSBD slices' enable (active low)
*   WWLSI = W and DRNI and not DONE, a few gates later: the LSBD drives before WWL opens
*           (DRNI through two inverters: the row opens later, not closes later)
*   RWLSI = (RWLS or W) and not A and not DONE and not WWLSI, a few gates later: the row address settles first,
*           and the read ends as the write wordline opens
*   CLEI  = CLE and not DRNI and not W              equalize only with driver off, write over
*   POFF  = RWLS or RWLR or WWLR or DRNI            precharge held off while any is high
*   CLR   = the clear (high): holds W and A low, and so WWLSI, every write wordline, DRNI and
*           the replica write row low, and holds CLEI low until it is released (design review
*           R21, R30). The read wordlines and the replica read row then follow RWLS, which the
*           sequencer holds low in its reset
*   PCHBT = POFF and not RA3, PCHBB = POFF and RA3  (high = precharge of that half off)
*   PCHBR = POFF                                    replica LRBL's precharge
* Order in a write: LD valid (LDR), LSBD drives, WWL opens; WWL closes (WWLR), LSBD stops,
* then equalize and precharge. Device rule: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt tobline_colsel CA0 CA1 RA3 CLE DRN RDE RWLS WWLS CLR WWLR RWLR LDR
+ SEL0 SEL1 SEL2 SEL3 RDE0 RDE1 RDE2 RDE3 RDES CLEI DRNI DRNB WWLSI RWLSI PCHBT PCHBB PCHBR VDD VSS

* --- column address complements and read-enable buffer (minimum: pin load under 10 fF) ---
XC0B C0B CA0 VDD VSS tobline_colsel_inv
XC1B C1B CA1 VDD VSS tobline_colsel_inv
XR3B R3B RA3 VDD VSS tobline_colsel_inv
XRDB RDB RDE VDD VSS tobline_colsel_inv
XRDT RDT RDB VDD VSS tobline_colsel_inv
* RDES: read enable for the four sense stages' GRBL precharge, 88 um of wire (~20 fF)
XRDS RDES RDB VDD VSS tobline_colsel_buf

* --- column select: SELj drives 4 slices x (AOI22 + NAND3 + INV) ~ 12 fF plus 88 um of wire ---
XS0N S0N C0B C1B VDD VSS tobline_colsel_nand2
XS0  SEL0 S0N VDD VSS tobline_colsel_buf
XS1N S1N CA0 C1B VDD VSS tobline_colsel_nand2
XS1  SEL1 S1N VDD VSS tobline_colsel_buf
XS2N S2N C0B CA1 VDD VSS tobline_colsel_nand2
XS2  SEL2 S2N VDD VSS tobline_colsel_buf
XS3N S3N CA0 CA1 VDD VSS tobline_colsel_nand2
XS3  SEL3 S3N VDD VSS tobline_colsel_buf

* --- per-position read enable: RDEj = RDE and SELj (NAND3 + driver) ---
XE0N E0N RDT C0B C1B VDD VSS tobline_colsel_nand3
XE0  RDE0 E0N VDD VSS tobline_colsel_buf
XE1N E1N RDT CA0 C1B VDD VSS tobline_colsel_nand3
XE1  RDE1 E1N VDD VSS tobline_colsel_buf
XE2N E2N RDT C0B CA1 VDD VSS tobline_colsel_nand3
XE2  RDE2 E2N VDD VSS tobline_colsel_buf
XE3N E3N RDT CA0 CA1 VDD VSS tobline_colsel_nand3
XE3  RDE3 E3N VDD VSS tobline_colsel_buf

* --- DRNI = (DRN and LDR) or WWLR: AOI21 and an inverter for the interlock logic here; DRNB,
*     its complement, is driven across the strip to 16 slices x 2 NOR2 inputs and 88 um of
*     wire (~60 fF). Active low, so that a slice's enable is one NOR2 stage, not NAND2 + INV ---
XDP1 DX  WWLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP2 DRB W    DX  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP3 DRB LDR  DX  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN1 DRB W    DY  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XDN2 DY  LDR  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XDN3 DRB WWLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DRNI drives about 10 fF of interlock gates and the DRNB driver; its fall ends the
* self-timed write (C6), so a line driver
XDRI DRNI DRB VDD VSS tobline_colsel_drv
XDRV DRNB DRNI VDD VSS tobline_colsel_drv

* --- WWLSI = W and DRNI and not DONE: NAND3 and one buffer inverter (WWLSI also closes the
*     read wordline, C2, and carries 25 um of wire). With the decoder behind it (AND3, row
*     NAND2 + driver), WWL opens about seven gate delays after DRNI, while the LSBD drives
*     after two: at tt a few hundred ps of drive, where 0.25 ns already holds a half-selected
*     high node above 94 % VDD. No slow stages: at ss_cold the write's wordline pulse is the
*     decoder's delay there and back, and the restore half must follow it (doc/failures.md,
*     F6, F9) ---
* DONEB also closes WWLSI directly, one latch delay ahead of W's reset: at ss_cold every
* 0.1 ns of wordline pulse beyond the cells' flip deepens the half-selected cells' dip.
* DRNI reaches the NAND3 through two minimum inverters, which delay the row's opening (not
* its close) by about 0.3 ns at ss_cold: there DRNB's fall and the slices' G nodes take some
* 2 ns, the nMOS pull-ups lift a half-selected line from an equalized level near 0.1 V
* (after an idle stretch) at about 0.1 V/ns, and a half-selected high node dips into a line
* that is still low (design review R22: dip_3sigma). The same 40 samples at ss_cold with and
* without the delay (the same devices, so the same draw): dip_3sigma 72.8 against 69.1 %,
* write_end 18.92 against 18.65 ns (doc/failures.md, F25)
XWD0 WD0 DRNI VDD VSS tobline_colsel_inv
XWD1 WD1 WD0  VDD VSS tobline_colsel_inv
XWN  WN W WD1 DONEB VDD VSS tobline_colsel_nand3
XWDO WWLSI WN VDD VSS tobline_colsel_buf

* --- RWLSI = RWLS and not WWLSI: RWLS after three minimum inverters and a NOR2, three gate
*     delays more than the row address takes to its predecoder inverter, so that a strobe
*     moved onto the address edge does not glitch a wrong read wordline (which would
*     discharge a wrong LRBL and so a wrong LD). WWLSI closes the read wordline as the write
*     wordline opens: the selected cells' flips are not read again (doc/plan-changes.md, C2),
*     while a late real LD still has the LSBD's drive time to turn (design review P1); LD
*     holds, since the precharge stays off while RWLS, RWLR, WWLR or DRNI is high. The NOR2
*     is a strong one: RWLSI drives five NAND3 inputs and 25 um of wire ---
XRD1 RD1 RWLS VDD VSS tobline_colsel_inv
XRD2 RD2 RD1  VDD VSS tobline_colsel_inv
* RD3 = not((RD2 or W) and not A and not DONE): in a write the read wordline stays open past
* the RWLS pin's fall until WWLSI rises, and once the write is done it does not open again
* (plan change C6). DONEB is here as well as A: DONEB reaches RD3 in one stage, before WWLSI
* falls (DONEB, the NAND3, its buffer), while A takes two more (design review P12)
XRD3P1 RD3 RD2 R3M  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRD3P2 R3M W   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRD3P3 RD3 AN  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD3P4 RD3 DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD3N1 RD3 RD2 R3N  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRD3N2 RD3 W   R3N  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRD3N3 R3N AN  R3K  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRD3N4 R3K DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRDO RWLSI RD3 WWLSI VDD VSS tobline_colsel_nor2b

* --- CLEI = NOR3(not (CLE and not CLR), DRNI, W), then a driver for 16 equalizer gates and 88 um.
*     The clear holds CLEI low (R30): a clear that lands in mid-write drops W and then DRNI
*     while the wordline is still closing, and CLE is high in reset, so without it the pairs
*     would be equalized under the open row. A NAND2 in place of CLE's inverter: one more
*     series nMOS on CLE's edge, which is on no critical path (CLEI waits for DRNI) ---
XCLB CLB CLE CLRB VDD VSS tobline_colsel_nand2
XQP1 QX  CLB  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XQP2 QY  DRNI QX  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XQP3 CQ  W    QY  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XQN1 CQ  CLB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN2 CQ  DRNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN3 CQ  W    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCQB CQB CQ VDD VSS tobline_colsel_inv
XCLD CLEI CQB VDD VSS tobline_colsel_drv

* --- the self-timed write (plan change C6): the pins start a write, the macro ends it ---
* DONE = WWLR, buffered: the replica write row's far end has risen, so every cell of the real
* row has its wordline open. No delay line: the path back from DONE through W, WWLSI and the
* decoder to WWL's fall already holds WWL0 open past each selected cell's written point (row
* write_done_margin, half_select, every sample at every corner); a four-stage line of
* cell-sized inverters pushed the write's end into the next cycle at ss_cold (doc/failures.md,
* F11)
XDNN DONEB WWLR VDD VSS tobline_colsel_inv
XDNI DONE DONEB VDD VSS tobline_colsel_inv
* The clear's complement: a minimum inverter for six gate terminals (CLR is a pin: under 10 fF)
XCRB CLRB CLR VDD VSS tobline_colsel_inv
* W: WQB = not((DRN and WWLS and AN) or W) and DONEB), W = not WQB; reset dominant (DONE opens
* the pull-up and cuts the pull-down whatever the set inputs are). Minimum devices and a
* minimum inverter for W's 8 fF of local gates: W's edges are on no critical path (DONEB closes
* WWLSI and RWLSI itself; W falls some 2 ns before WWLR, which holds DRNI), and W and its
* complement swing on every write (about 20 fJ a write between them at tt)
XWP1 WQB  DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XWP2 WPM W     VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XWP3 WQB  DRN   WPM VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XWP4 WQB  WWLS  WPM VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XWP5 WQB  AN    WPM VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XWN1 WQB  DONEB WNM VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XWN2 WNM W     WNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN3 WNM DRN   WS1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XWN4 WS1 WWLS  WS2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XWN5 WS2 AN    WNC VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* the clear (R21): CLRB cuts both pull-down paths of WQB and pulls WQB up, so W is low
* whatever the other inputs, and the loop has one state. The series nMOS is 1.00 um, wider
* than the stack above it; W's set still slows by some 15 to 20 % (on no critical path: DRNI
* waits for LDR); the pull-up is minimum: it wins once CLRB is low, whatever W held
XWN6 WNC CLRB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XWP6 WQB CLRB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWI  W   WQB    VDD VSS tobline_colsel_inv
* A: AN = not((DRN or RD2) and (DONE or A)), A = not AN; reset dominant (both strobes low
* open a pull-up path and cut the pull-down). RD2 is RWLS two inverters on, the very node
* that feeds RWLSI's gate: A clears only once that input has fallen, so RWLSI cannot pulse
* at the strobes' fall (design review P12); DRN is the node that feeds W's set
XAP1 AQ1 DRN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XAP2 AN  RD2   AQ1 VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XAP3 AQ2 DONE  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP4 AN  A     AQ2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN1 AN  DRN   AM  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN2 AN  RD2   AM  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN3 AM  DONE  AC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN4 AM  A     AC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the clear (R21): A low whatever the strobes, as W; 0.84 um in series, twice the stack's
XAN5 AC  CLRB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAP5 AN  CLRB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAI  A   AN    VDD VSS tobline_colsel_inv

* --- POFF = (RWLS or RWLR) or (WWLR or DRNI) ---
XPO1 PO1 RWLS RWLR VDD VSS tobline_colsel_nor2
XPO2 PO2 WWLR DRNI VDD VSS tobline_colsel_nor2
XPO  POFF PO1 PO2 VDD VSS tobline_colsel_nand2
* per-half precharge lines (16 pMOS gates of 0.84 um and 88 um of wire each, ~35 fF)
XPTN PTN POFF R3B VDD VSS tobline_colsel_nand2
XPT  PCHBT PTN VDD VSS tobline_colsel_drv
XPBN PBN POFF RA3 VDD VSS tobline_colsel_nand2
XPB  PCHBB PBN VDD VSS tobline_colsel_drv
* replica precharge: one pMOS gate
XPRB PRB POFF VDD VSS tobline_colsel_inv
XPR  PCHBR PRB VDD VSS tobline_colsel_inv
.ends tobline_colsel

* ---- gates private to tobline_colsel ----
* minimum inverter: local logic loads of a few fF
.subckt tobline_colsel_inv Y A VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_colsel_inv
* buffer inverter for a line across a 4-group row (~20 fF)
.subckt tobline_colsel_buf Y A VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends tobline_colsel_buf
* driver inverter for a line across all 16 columns (~40 fF)
.subckt tobline_colsel_drv Y A VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
.ends tobline_colsel_drv
.subckt tobline_colsel_nand2 Y A B VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XN1 Y A M   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends tobline_colsel_nand2
.subckt tobline_colsel_nand3 Y A B C VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XN1 Y A M1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tobline_colsel_nand3
.subckt tobline_colsel_nor2 Y A B VDD VSS
XP1 X A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XP2 Y B X   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_colsel_nor2
* strong NOR2 for RWLSI (five NAND3 inputs and 25 um, ~14 fF): series pMOS 2.52 um, which
* at ss_cold rises the line as fast as a 1.26 um inverter would
.subckt tobline_colsel_nor2b Y A B VDD VSS
XP1 X A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XP2 Y B X   VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends tobline_colsel_nor2b
