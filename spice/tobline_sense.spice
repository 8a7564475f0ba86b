* tobline_sense: global-bitline sense stage of one 4-column group.
*   GRBL precharged by a pMOS while RDE is low; a weak keeper holds it high while DOUT = 0;
*   a skewed (high-trip) inverter gives DOUT = 1 as soon as GRBL dips.
* Device rule: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt tobline_sense GRBL RDE DOUT VDD VSS
* precharge: 0.84 um restores ~15 fF of GRBL in the restore half
XPC GRBL RDE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* keeper: long and narrow, so that one pull-down stack (0.84 + 0.84 in series) wins easily,
* but strong enough to hold GRBL against 8 stacks' leakage at ff_hot
XKP GRBL DOUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* skewed inverter: pMOS 4x the nMOS puts the trip point high; drives DOUT's 10 fF
XSP DOUT GRBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSN DOUT GRBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tobline_sense
