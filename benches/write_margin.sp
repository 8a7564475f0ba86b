Tobline write margin: one bitcell, high-side WBL at VDD, low-side WBL lowered slowly
* Write margin of tobline_bitcell (architecture, Benches; design review R6).
* One cell; WWL at VDD, RWL low, LRBL at VDD. The high-side write bitline sits at VDD, as the
* selected column's CMOS driver gives it from DIN; the low-side bitline falls slowly from VDD
* to 0. A direction's margin is the low-side bitline level at the instant the cell flips
* (Q crosses QB); margin_mv is the smaller of the two directions.
*   phase 1: write 1 over 0 (Q starts at 0): WBL at VDD, WBLB ramps down
*   phase 2: write 0 over 1 (Q is 1 from phase 1): WBLB at VDD, WBL ramps down
* Between the phases WWL closes while WBLB returns to VDD, as in the macro.
* Ramp: VDD over tr = 8 us, 0.14 mV/ns at 1.14 V. Near its flip point the cell regenerates
* slowly, so the bitline moves on before Q crosses QB and the reading comes out low, never high.
* Measured at fs, 1.14 V, 0 C, no mismatch: tr = 1, 2, 4, 8, 16 us read 323.5, 326.7, 328.6,
* 329.8, 330.5 mV; at 8 us the reading is about 2 mV low (under 1 % of the margin), at 0.8 s a
* run. The measures start with each ramp, so a cell that flips with both bitlines high (before
* the ramp) voids the run rather than reading a false high margin.

.param tr = 8u
* phase 1 ramp from t1 to t1 + tr; WWL closed from tc to to; phase 2 ramp from t2 to t2 + tr
.param t1 = 50n
.param tc = {t1 + tr + 50n}
.param to = {tc + 100n}
.param t2 = {to + 50n}
.param tend = {t2 + tr + 50n}
.csparam t1 = {t1}
.csparam tc = {tc}
.csparam t2 = {t2}
.csparam tend = {tend}

Xc WBL WBLB LRBL WWL RWL VDDA 0 tobline_bitcell

VDDA VDDA 0 {vdd}
VLRBL LRBL 0 {vdd}
VRWL RWL 0 0
VWWL WWL 0 pwl(0 {vdd} {tc} {vdd} {tc + 1n} 0 {to - 1n} 0 {to} {vdd})
VWBLB WBLB 0 pwl(0 {vdd} {t1} {vdd} {t1 + tr} 0 {tc + 10n} 0 {tc + 20n} {vdd})
VWBL WBL 0 pwl(0 {vdd} {t2} {vdd} {t2 + tr} 0)

.ic v(Xc.Q)=0 v(Xc.QB)={vdd}

.save v(WBL) v(WBLB) v(Xc.Q) v(Xc.QB)
.tran 1n {tend}

.control
run
meas tran m1 find v(WBLB) when v(Xc.Q)=v(Xc.QB) cross=1 from=$&t1 to=$&tc
meas tran m0 find v(WBL) when v(Xc.Q)=v(Xc.QB) cross=1 from=$&t2 to=$&tend
let margin1 = 1000*m1
let margin0 = 1000*m0
let margin = margin1*(margin1 le margin0) + margin0*(margin1 gt margin0)
echo "margin1_mv = $&margin1"
echo "margin0_mv = $&margin0"
echo "margin_mv = $&margin"
.endc
.end
