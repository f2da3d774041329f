gap: a 2 us RF gap at 4 uA, starting from the rail at 0.75 V with RF on and PG high (review R8)
* -15 dBm available. The rail is held at 0.75 V by the bench's source VHOLD through the bench's switch SH from the
* operating point (detector state by .nodeset, review R3) until t0 = 200 ns, so that the pumps settle with RF on;
* at t0 the switch opens and the RF falls with a 10 ns edge; it returns with a 10 ns edge 2 us later.
* Printed: vstart_v (rail at t0), vmin_v and pgmin_ratio (lowest rail, lowest PG/VOUT from t0 to t0 + 2.01 us),
* pgr0 (PG/VOUT at t = 0); scripts/post.tcl gap gives the figures only if the start is within 2 mV of 0.75 V.
.include benches/harness.sp
XS RFP RFN ENV fk_rfsource pav=31.623e-6 freq=915e6
VENV ENV 0 PWL(0 1 200n 1 210n 0 2.2u 0 2.21u 1)
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL VOUT PG 0 fk_sensor iload=4e-6 sw=0
VHOLD VH 0 0.75
SH VOUT VH SC 0 swhold
VSC SC 0 PWL(0 1 200n 1 201n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
.control
let per = 1/915e6
let dt = per/50
save v(vout) v(pg)
tran $&dt 2.5u 0 $&dt
let pgr = v(pg)/v(vout)
let pgr0 = pgr[0]
echo "pgr0 = $&pgr0"
meas tran vstart_v find v(vout) at=200n
meas tran vmin_v min v(vout) from=200n to=2.21u
meas tran pgmin_ratio min pgr from=200n to=2.21u
meas tran vend_v find v(vout) at=2.5u
.endc
.end
