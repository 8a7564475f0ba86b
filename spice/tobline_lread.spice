* tobline_lread: local read of one column. Two 8-cell local read bitlines (top, bottom) end here.
*   precharge pMOS per half (PCHBT / PCHBB low = precharge on)
*   LD = NAND(LRBLT, LRBLB) = Q of the cell read (the other half stays precharged)
*   one GRBL pull-down stack (RDEC, LD): the read datum onto the group's global bitline
* LD is both the LSBD's read-before-write datum and the read path's: no local inverters swing
* in a write (doc/plan-changes.md, C3).
* Device rule: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt tobline_lread LRBLT LRBLB PCHBT PCHBB RDEC GRBL LD VDD VSS
* precharge: a minimum pMOS restores ~9 fF of LRBL in about 1 ns at ss_cold, well inside the
* restore half, and keeps the PCHB lines (16 gates each, swung every access) light
XPT LRBLT PCHBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB LRBLB PCHBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LD = NAND2(LRBLT, LRBLB): pMOS 0.84 against two 0.42 nMOS in series puts the trip high (about
* 0.62 V at tt), so a falling LRBL raises LD early; LD drives the stack gate (0.84), the LSBD's
* data select and 6 um of wire
XLP1 LD LRBLT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP2 LD LRBLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN1 LD LRBLT LM  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2 LM LRBLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* GRBL pull-down stack: 0.84 um pulls ~15 fF of GRBL through the sense trip in under 1 ns; RDEC
* at the GRBL end, so that in a write (RDEC low) LD's swings reach only the inner node
XG1 GRBL RDEC GM  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2 GM   LD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tobline_lread
