outage: a long RF outage with no load, then -15 dBm returns with the 4 uA load
* ---------------------------------------------------------------------------
* outage.sp  rectifier latch over an RF outage, and recovery
* ---------------------------------------------------------------------------
* With no RF each cross-coupled stage is a latch, which mismatch tips one way. The outage lasts long enough for
* it to latch (under a microsecond in a mismatch sample), and the run shows whether -15 dBm flips it back.
.include benches/harness.sp

* ---------------------------------------------------------------- source, harvester, load
* -15 dBm until 2 us, off for 30 us (10 ns edges), back from 32 us
XS    RFP RFN ENV               fk_rfsource pav=31.623e-6 freq=915e6
VENV  ENV 0                     PWL(0 1 2u 1 2.01u 0 32u 0 32.01u 1)
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL    VOUT PG 0                 fk_sensor iload=0 sw=0

* the sensor sleeps through the outage and wakes with the field (bench load)
ILD   VOUT 0 PWL(0 0 32u 0 32.01u 4u)

* rail held at 0.80 V until 200 ns, then free
VHOLD VH 0 0.80
SH    VOUT VH SC 0 swhold
VSC   SC 0 PWL(0 1 200n 1 201n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
let per = 1/915e6
save v(vout) v(pg) v(xh.xr.x1.p) v(xh.xr.x1.pb) v(xh.xr.x2.p) v(xh.xr.x2.pb)

* the time step follows the RF where there is RF, and grows to 1 ns in the outage
tran 5n 38u 0 1n
let d1 = abs(v(xh.xr.x1.p) - v(xh.xr.x1.pb))
let d2 = abs(v(xh.xr.x2.p) - v(xh.xr.x2.pb))

* how far each stage has latched at the end of the outage, the rail then and at the end
meas tran dlatch1 avg d1 from=31.5u to=32u
meas tran dlatch2 avg d2 from=31.5u to=32u
meas tran vret_v avg v(vout) from=31.5u to=32u
meas tran vend_v avg v(vout) from=37.5u to=38u
meas tran pgend_ratio min v(pg) from=37.5u to=38u
let latch1_mv = dlatch1*1e3
let latch2_mv = dlatch2*1e3
let pgend_ratio = pgend_ratio/vend_v
echo "latch1_mv = $&latch1_mv"
echo "latch2_mv = $&latch2_mv"
echo "pgend_ratio = $&pgend_ratio"
.endc
.end
