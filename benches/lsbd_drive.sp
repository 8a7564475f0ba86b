Tobline LSBD drive: one extracted slice writing a selected pair loaded by 16 extracted bitcells
* One tobline_lsbd drives WBL/WBLB, which carry 16 extracted tobline_bitcell (8 above and 8
* below the slice in the core; here all on the same two lines), their wordlines closed.
* The pair starts equalized (CLEI high, then low); SEL high, DIN low: the slice writes 0, so
* WBL falls (nMOS pull-down) and WBLB rises (nMOS follower, then the selected column's pMOS).
* DRNB falls at 1 ns; tlow_ns is DRNB's 50 % to WBL at 10 % of VDD, thigh_ns DRNB's 50 % to
* WBLB at 90 % of VDD; drive_ns is the later of the two. Judged by the row drive_time in
* signoff/tobline_lsbd.toml.

Xd WBL WBLB LD DIN SEL CLEI DRNB VDD 0 tobline_lsbd
Xc0 WBL WBLB LR0 0 0 VDDA 0 tobline_bitcell
Xc1 WBL WBLB LR1 0 0 VDDA 0 tobline_bitcell
Xc2 WBL WBLB LR2 0 0 VDDA 0 tobline_bitcell
Xc3 WBL WBLB LR3 0 0 VDDA 0 tobline_bitcell
Xc4 WBL WBLB LR4 0 0 VDDA 0 tobline_bitcell
Xc5 WBL WBLB LR5 0 0 VDDA 0 tobline_bitcell
Xc6 WBL WBLB LR6 0 0 VDDA 0 tobline_bitcell
Xc7 WBL WBLB LR7 0 0 VDDA 0 tobline_bitcell
Xc8 WBL WBLB LR8 0 0 VDDA 0 tobline_bitcell
Xc9 WBL WBLB LR9 0 0 VDDA 0 tobline_bitcell
Xc10 WBL WBLB LR10 0 0 VDDA 0 tobline_bitcell
Xc11 WBL WBLB LR11 0 0 VDDA 0 tobline_bitcell
Xc12 WBL WBLB LR12 0 0 VDDA 0 tobline_bitcell
Xc13 WBL WBLB LR13 0 0 VDDA 0 tobline_bitcell
Xc14 WBL WBLB LR14 0 0 VDDA 0 tobline_bitcell
Xc15 WBL WBLB LR15 0 0 VDDA 0 tobline_bitcell
* the local read bitlines held precharged
VL0 LR0 0 {vdd}
VL1 LR1 0 {vdd}
VL2 LR2 0 {vdd}
VL3 LR3 0 {vdd}
VL4 LR4 0 {vdd}
VL5 LR5 0 {vdd}
VL6 LR6 0 {vdd}
VL7 LR7 0 {vdd}
VL8 LR8 0 {vdd}
VL9 LR9 0 {vdd}
VL10 LR10 0 {vdd}
VL11 LR11 0 {vdd}
VL12 LR12 0 {vdd}
VL13 LR13 0 {vdd}
VL14 LR14 0 {vdd}
VL15 LR15 0 {vdd}

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}
VSEL SEL 0 {vdd}
VDIN DIN 0 0
VLD LD 0 0
VCLEI CLEI 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
VDRNB DRNB 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

.ic v(WBL)={vdd/2} v(WBLB)={vdd/2}
+ v(Xc0.Q)=0 v(Xc0.QB)={vdd} v(Xc1.Q)={vdd} v(Xc1.QB)=0 v(Xc2.Q)=0 v(Xc2.QB)={vdd}
+ v(Xc3.Q)={vdd} v(Xc3.QB)=0 v(Xc4.Q)=0 v(Xc4.QB)={vdd} v(Xc5.Q)={vdd} v(Xc5.QB)=0
+ v(Xc6.Q)=0 v(Xc6.QB)={vdd} v(Xc7.Q)={vdd} v(Xc7.QB)=0 v(Xc8.Q)=0 v(Xc8.QB)={vdd}
+ v(Xc9.Q)={vdd} v(Xc9.QB)=0 v(Xc10.Q)=0 v(Xc10.QB)={vdd} v(Xc11.Q)={vdd} v(Xc11.QB)=0
+ v(Xc12.Q)=0 v(Xc12.QB)={vdd} v(Xc13.Q)={vdd} v(Xc13.QB)=0 v(Xc14.Q)=0 v(Xc14.QB)={vdd}
+ v(Xc15.Q)={vdd} v(Xc15.QB)=0

.csparam vh = {vdd/2}
.csparam vlo = {0.1*vdd}
.csparam vhi = {0.9*vdd}

.save v(WBL) v(WBLB) v(DRNB)
.tran 2p 6n

.control
run
meas tran tl trig v(DRNB) val=$&vh fall=1 targ v(WBL) val=$&vlo fall=1
meas tran th trig v(DRNB) val=$&vh fall=1 targ v(WBLB) val=$&vhi rise=1
let tlow = tl*1e9
let thigh = th*1e9
let drive = tlow*(tlow ge thigh) + thigh*(tlow lt thigh)
echo "tlow_ns = $&tlow"
echo "thigh_ns = $&thigh"
echo "drive_ns = $&drive"
.endc
.end
