start: the whole harvester from an empty rail at 0 dBm available, 4 uA load switched on by PG
* ---------------------------------------------------------------------------
* start.sp  cold start at 0 dBm, load switched by PG
* ---------------------------------------------------------------------------
.include benches/harness.sp

* ---------------------------------------------------------------- source, harvester, load
* every capacitor empty (the operating point with no RF); the RF arrives with a 10 ns edge
XS    RFP RFN ENV               fk_rfsource pav=1e-3 freq=915e6
VENV  ENV 0                     PWL(0 0 10n 1)
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL    VOUT PG 0                 fk_sensor iload=4e-6 sw=1

.control
let per = 1/915e6
* Length: PG rises 0.44 us after the 10 ns edge and the rail reaches the clamp by 1 us; then it falls about
* 10 mV/us as the limiter's gate lets go behind its string (typ, extracted stage and limiter: 1.007 V at 1 us,
* 0.984 V at 2.5 us, 0.969 V at 4 us). The run goes on to 4 us, since a shorter one would read higher.
let tend = 4e-6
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
* scripts/post.tcl start gives held_v = vend_v if PG is high and the load on, else 0
.endc
.end
