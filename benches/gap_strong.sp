gap_strong: a 2 us RF gap at 4 uA from a rail clamped by a +5 dBm field, then the field's return
* ---------------------------------------------------------------------------
* gap_strong.sp  RF gap from the +5 dBm clamp, then the return
* ---------------------------------------------------------------------------
.include benches/harness.sp

* ---------------------------------------------------------------- source, harvester, load
* +5 dBm drives the rail to the clamp until t0 = 2 us, stops for 2 us (10 ns edges), then returns.
* Lengths: the +5 dBm current (about 0.5 mA on the rail's 235 pF, 2 V/us) lifts the rail from 0.75 V to the clamp
* in about 0.2 us, and the limiter's gate settles behind its string over microseconds (the row clamp_settled
* judges it at 1.2-1.5 us after an arrival), so the gap starts 2 us in, from a clamp as settled as the ovp bench
* judges it; a shorter lead would start the gap higher and flatter the droop. The gap is the specification's
* 2 us. The return is judged over 1 us, 0.2 us for the rail to reach the clamp and the rest for the limiter's
* overshoot.
XS    RFP RFN ENV               fk_rfsource pav=3.1623e-3 freq=915e6
VENV  ENV 0                     PWL(0 1 2u 1 2.01u 0 4u 0 4.01u 1)
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL    VOUT PG 0                 fk_sensor iload=4e-6 sw=0

* rail held at 0.75 V until 50 ns, then free
VHOLD VH 0 0.75
SH    VOUT VH SC 0 swhold
VSC   SC 0 PWL(0 1 50n 1 51n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
let per = 1/915e6
let dt = per/50
save v(vout) v(pg)
tran $&dt 5u 0 $&dt
let pgr = v(pg)/v(vout)

* the clamp before the gap, the gap, the 1 us after the return
meas tran vclamp_v avg v(vout) from=1.7u to=2u
meas tran vout_min_v min v(vout) from=2u to=4.01u
meas tran pg_min_ratio min pgr from=2u to=4.01u
meas tran vret_max_v max v(vout) from=4u to=5u
.endc
.end
