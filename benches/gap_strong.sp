gap_strong: a 2 us RF gap at 4 uA from a rail clamped by a +5 dBm field, then the field's return
* The rail starts at 0.75 V (held by the bench's switch until 50 ns, detector state by .nodeset), +5 dBm
* available drives it up to the limiter's clamp and settles there until t0 = 2 us; the RF then falls with a 10 ns
* edge for 2 us and returns with a 10 ns edge at 4 us. The shunt's gate must let go fast when the field stops, or
* it drains the bank. Printed: vclamp_v (average rail over 1.7-2 us), vout_min_v and pg_min_ratio (lowest rail
* and PG/VOUT from t0 to 4.01 us), vret_max_v (highest rail after the return, 4-5 us).
.include benches/harness.sp
XS RFP RFN ENV fk_rfsource pav=3.1623e-3 freq=915e6
VENV ENV 0 PWL(0 1 2u 1 2.01u 0 4u 0 4.01u 1)
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL VOUT PG 0 fk_sensor iload=4e-6 sw=0
VHOLD VH 0 0.75
SH VOUT VH SC 0 swhold
VSC SC 0 PWL(0 1 50n 1 51n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
.control
let per = 1/915e6
let dt = per/50
save v(vout) v(pg)
tran $&dt 5u 0 $&dt
let pgr = v(pg)/v(vout)
meas tran vclamp_v avg v(vout) from=1.7u to=2u
meas tran vout_min_v min v(vout) from=2u to=4.01u
meas tran pg_min_ratio min pgr from=2u to=4.01u
meas tran vret_max_v max v(vout) from=4u to=5u
.endc
.end
