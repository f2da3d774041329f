start_weak: the whole harvester from an empty rail at -10 dBm available, 4 uA load switched on by PG
* ---------------------------------------------------------------------------
* start_weak.sp  cold start at -10 dBm, load switched by PG
* ---------------------------------------------------------------------------
.include benches/harness.sp

* ---------------------------------------------------------------- source, harvester, load
* every capacitor empty (the operating point with no RF); the RF arrives with a 10 ns edge
XS    RFP RFN ENV               fk_rfsource pav=100e-6 freq=915e6
VENV  ENV 0                     PWL(0 0 10n 1)
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL    VOUT PG 0                 fk_sensor iload=4e-6 sw=1

.control
let per = 1/915e6
* Length: the rail rises at about 0.2 V/us (PG at 0.64 V, 1.8 us), overshoots to 0.95 V at 4 us and settles
* with the limiter's gate, as its string lets go, within 1 mV of its final level by 9 us (typ, extracted stage and
* limiter: 0.9119 V at 9 us, 0.9117 V at 10 us, 0.9128 V at 12 us), so 10 us (12 us until the CI time was cut)
let tend = 10e-6
let tfrom = tend - 50*per
let dt = per/50
save v(vout) v(pg)
tran $&dt $&tend 0 $&dt

* the last 50 RF cycles
let pgr = v(pg)/v(vout)
let share = tanh(v(vout)/0.02)*0.5*(1 + tanh((v(pg) - 0.5*v(vout))/0.02))
meas tran vend_v avg v(vout) from=$&tfrom to=$&tend
meas tran pgend_ratio min pgr from=$&tfrom to=$&tend
meas tran load_share avg share from=$&tfrom to=$&tend
* scripts/post.tcl start_weak gives held_v = vend_v if PG is high and the load on, else 0
.endc
.end
