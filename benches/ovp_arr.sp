ovp_arr: the +5 dBm arrival from -15 dBm alone, for mismatch runs: highest rail
* ---------------------------------------------------------------------------
* ovp_arr.sp  +5 dBm arrival over 1 us, rail maximum, for mismatch
* ---------------------------------------------------------------------------
* Run a of the ovp bench alone (ovp takes both runs and scans every terminal pair; its largest pair is the
* rail, VOUT to GND, at every corner): the rail held at 0.75 V by the bench's switch until 50 ns (detector
* state by .nodeset), -15 dBm until 0.5 us, then the amplitude ramps linearly to +5 dBm over 1 us and stays
* to 2 us. No load. The rail peaks during the ramp and only falls once the ramp has ended (slow_cold, extracted
* limiter: 1.191 V at 1.27 us, 1.161 V at 1.6 us, 1.150 V at 2 us), so the run ends 0.5 us after the ramp (the ovp
* bench's run a goes on to 3 us for the settled clamp).
* Printed: vout_max_v (the highest rail over the run). The settled clamp level of the same run is the ovp
* bench's vend_v.
.include benches/harness.sp
XS RFP RFN ENV fk_rfsource pav=3.1623e-3 freq=915e6
BENV ENV 0 V = pwl(time, 0, 0.1, 0.5u, 0.1, 1.5u, 1, 10, 1)
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL VOUT PG 0 fk_sensor iload=0 sw=0
VHOLD VH 0 0.75
SH VOUT VH SC 0 swhold
VSC SC 0 PWL(0 1 50n 1 51n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
.save v(vout)
.control
let per = 1/915e6
let dt = per/50
tran $&dt 2u 0 $&dt
meas tran vout_max_v max v(vout)
.endc
.end
