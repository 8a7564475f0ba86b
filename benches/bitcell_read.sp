Tobline bitcell read current: one extracted tobline_bitcell, read stack on, LRBL at VDD/2
* The cell holds Q = 1 (set by .ic, WWL closed), RWL at VDD; a source holds LRBL at VDD/2, the
* lower end of the swing that the local read needs, where the stack's current is at its least
* over that swing. iread_ua is the current the stack sinks from LRBL there; the write
* bitlines sit at VDD/2, as when equalized. Judged by the row read_current in
* signoff/tobline_bitcell.toml against the current that an 8-cell LRBL needs to fall half VDD
* in 0.5 ns.

Xc WBL WBLB LRBL WWL RWL VDDA 0 tobline_bitcell

VDDA VDDA 0 {vdd}
VLRBL LRBL 0 {vdd/2}
VRWL RWL 0 pwl(0 0 1n 0 1.1n {vdd})
VWWL WWL 0 0
VWBL WBL 0 {vdd/2}
VWBLB WBLB 0 {vdd/2}

.ic v(Xc.Q)={vdd} v(Xc.QB)=0

.save v(Xc.Q) v(Xc.QB) i(VLRBL)
.tran 10p 3n

.control
run
meas tran ilr avg i(VLRBL) from=2.5n to=3n
meas tran q find v(Xc.Q) at=3n
meas tran qb find v(Xc.QB) at=3n
let iread = -1e6*ilr
let qdiff = q - qb
echo "iread_ua = $&iread"
echo "q_minus_qb_v = $&qdiff"
.endc
.end
