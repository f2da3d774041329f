gap: a 2 us RF gap at 4 uA, starting from the rail at 0.75 V with RF on and PG high
* ---------------------------------------------------------------------------
* gap.sp  2 us RF gap at 4 uA from 0.75 V
* ---------------------------------------------------------------------------
.include benches/harness.sp

* ---------------------------------------------------------------- source, harvester, load
* -15 dBm; the RF falls at t0 = 200 ns with a 10 ns edge and returns 2 us later
XS    RFP RFN ENV               fk_rfsource pav=31.623e-6 freq=915e6
VENV  ENV 0                     PWL(0 1 200n 1 210n 0 2.2u 0 2.21u 1)
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL    VOUT PG 0                 fk_sensor iload=4e-6 sw=0

* rail held at 0.75 V until t0, so that the pumps settle with RF on; the switch then opens
VHOLD VH 0 0.75
SH    VOUT VH SC 0 swhold
VSC   SC 0 PWL(0 1 200n 1 201n 0)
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
* scripts/post.tcl gap gives the figures only if PG was high at t = 0 and the start is within 2 mV of 0.75 V
.endc
.end
