* tobline_lread: local read of one column. Two 8-cell local read bitlines (top, bottom) end here.
*   precharge pMOS per half (PCHBT / PCHBB low = precharge on)
*   NT = not LRBLT, NB = not LRBLB (high-trip inverters: a falling LRBL is seen early)
*   GRBL pull-down stacks (NT, RDEC) and (NB, RDEC): read data onto the group's global bitline
*   LD = NAND(LRBLT, LRBLB) = Q of the cell read (the other half stays precharged)
* Device rule: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt tobline_lread LRBLT LRBLB PCHBT PCHBB RDEC GRBL LD VDD VSS
* precharge: a minimum pMOS restores ~9 fF of LRBL in about 1 ns at ss_cold, well inside the
* restore half, and keeps the PCHB lines (16 gates each, swung every access) light
XPT LRBLT PCHBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB LRBLB PCHBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* local inverters, pMOS-heavy for a high trip point
XITP NT LRBLT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XITN NT LRBLT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBP NB LRBLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIBN NB LRBLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* GRBL pull-down stacks: 0.84 um pulls ~15 fF of GRBL through the sense trip in under 1 ns
XGT1 GRBL RDEC GT  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGT2 GT   NT   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGB1 GRBL RDEC GB  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGB2 GB   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* LD = NAND2(LRBLT, LRBLB); drives the LSBD's AOI22 input (~1 fF), minimum, with a strong
* pull-up (either LRBL falling raises LD)
XLP1 LD LRBLT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP2 LD LRBLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN1 LD LRBLT LM  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2 LM LRBLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_lread
