ovp: +5 dBm available, no load: the highest rail and the largest voltage between two terminals of any MOS device
* ---------------------------------------------------------------------------
* ovp.sp  +5 dBm clamp and terminal-pair stress, two runs
* ---------------------------------------------------------------------------
* Two runs, both judged over their whole length (review R6):
*  a) arrival: the rail held at 0.75 V by the bench's switch until 50 ns (detector state by .nodeset), -15 dBm
*     until 0.5 us, then the amplitude ramps linearly to +5 dBm over 1 us and stays to 3 us;
*  b) from an empty rail: every capacitor at 0 V, +5 dBm arriving with a 10 ns edge, 1.5 us.
* Lengths: run a needs 3 us for vend_v, 1.2-1.5 us after the ramp (the limiter's gate relaxes behind its string
* over microseconds). In run b about 0.5 mA charges the rail's 235 pF at 2 V/us, so the rail reaches the clamp and
* peaks within 0.7 us, and then only falls (slow_cold, extracted limiter: 1.177 V at 0.63 us, 1.162 V at 1.0 us,
* 1.154 V at 1.5 us, 1.141 V at 2.5 us); every terminal pair follows the rail, so 1.5 us judge it (2.5 us until the
* CI time was cut; the maximum was the same).
* Printed: vmax_a, vmax_b and vout_max_v (the higher), vend_a_v (rail at the end of a), vend_v (run a's rail
* averaged over 2.7-3 us, 1.2 us after the ramp ends: the settled clamp level). Each run writes the MOS
* devices' nets to ovp_a.raw / ovp_b.raw; scripts/pairscan.tcl then flattens the netlist to its MOS devices and
* prints vpair_max_v, the largest |v(x) - v(y)| over every terminal pair of every device and both runs.
* The sensor's inverter sits on PG with no load current.
* Isolation junctions: the extraction keeps each stage's p-well (VL) to n-ring (VH) and n-ring to substrate
* (GND) junctions only as capacitance, so the run prints the span of VH - VL and VH - GND of every stage over
* both runs (jhl1, jhl2, jhg2 lo/hi; stage 1 has VL = GND, so its VH - GND is jhl1): a negative value would
* be a junction forward-biased. vj_lo_v is the lowest of the six lows, vj_hi_v the highest of the highs.
.include benches/harness.sp
.param mode=1
XS RFP RFN ENV fk_rfsource pav=3.1623e-3 freq=915e6
BENV ENV 0 V = {mode} > 0.5 ? pwl(time, 0, 0.1, 0.5u, 0.1, 1.5u, 1, 10, 1) : pwl(time, 0, 0, 10n, 1, 10, 1)
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL VOUT PG 0 fk_sensor iload=0 sw=0
VHOLD VH 0 0.75
SH VOUT VH SC 0 swhold
BSC SC 0 V = {mode} > 0.5 ? pwl(time, 0, 1, 50n, 1, 51n, 0, 10, 0) : 0
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* the nets of every MOS terminal, and no other: the extracted limiter's rhigh units alone add some 180 nets
* (their joints and thermal nodes) that no MOS touches. The pair scan stops with an error on a device net
* that the raw files lack, so a net added to a cell must be added here.
.save v(vout) v(pg) v(tapa) v(tapb) v(xl.pgb)
.save v(xh.xr.m1) v(xh.xr.x1.p) v(xh.xr.x1.pb) v(xh.xr.x2.p) v(xh.xr.x2.pb)
.save v(xh.xl.m) v(xh.xl.ng) v(xh.xl.sb) v(xh.xl.sk) v(xh.xl.ss) v(xh.xl.st) v(xh.xl.b) v(xh.xl.qa) v(xh.xl.qb)
.save v(xh.xl.s) v(xh.xl.tq) v(xh.xl.v1) v(xh.xl.v2) v(xh.xl.v4) v(xh.xl.w) v(xh.xl.x) v(xh.xl.xt) v(xh.xl.y) v(xh.xl.yt)
.save v(xh.xp.b) v(xh.xp.m) v(xh.xp.n1) v(xh.xp.n3) v(xh.xp.n4) v(xh.xp.n5) v(xh.xp.s) v(xh.xp.tap)
.save v(xh.xp.x) v(xh.xp.y) v(xh.xp.z)

.control
let per = 1/915e6
let dt = per/50
tran $&dt 3u 0 $&dt
meas tran vmax_a max v(vout)
meas tran vend_a_v find v(vout) at=3u
meas tran vend_v avg v(vout) from=2.7u to=3u
* keep run a's maximum past the next analysis (a new plot)
set vmaxa = "$&vmax_a"
write ovp_a.raw
* isolation junctions, run a
let jhl1 = v(xh.xr.m1)
let jhl2 = v(vout) - v(xh.xr.m1)
let jhg2 = v(vout)
let jhl1_lo_a = vecmin(jhl1)
let jhl2_lo_a = vecmin(jhl2)
let jhg2_lo_a = vecmin(jhg2)
let jhl1_hi_a = vecmax(jhl1)
let jhl2_hi_a = vecmax(jhl2)
let jhg2_hi_a = vecmax(jhg2)
echo "jhl1_lo_a = $&jhl1_lo_a"
echo "jhl2_lo_a = $&jhl2_lo_a"
echo "jhg2_lo_a = $&jhg2_lo_a"
echo "jhl1_hi_a = $&jhl1_hi_a"
echo "jhl2_hi_a = $&jhl2_hi_a"
echo "jhg2_hi_a = $&jhg2_hi_a"
let jlo_a = min(min(jhl1_lo_a, jhl2_lo_a), jhg2_lo_a)
let jhi_a = max(max(jhl1_hi_a, jhl2_hi_a), jhg2_hi_a)
set jloa = "$&jlo_a"
set jhia = "$&jhi_a"
alterparam mode = 0
reset
tran $&dt 1.5u 0 $&dt
meas tran vmax_b max v(vout)
write ovp_b.raw
* isolation junctions, run b
let jhl1 = v(xh.xr.m1)
let jhl2 = v(vout) - v(xh.xr.m1)
let jhg2 = v(vout)
let jhl1_lo_b = vecmin(jhl1)
let jhl2_lo_b = vecmin(jhl2)
let jhg2_lo_b = vecmin(jhg2)
let jhl1_hi_b = vecmax(jhl1)
let jhl2_hi_b = vecmax(jhl2)
let jhg2_hi_b = vecmax(jhg2)
echo "jhl1_lo_b = $&jhl1_lo_b"
echo "jhl2_lo_b = $&jhl2_lo_b"
echo "jhg2_lo_b = $&jhg2_lo_b"
echo "jhl1_hi_b = $&jhl1_hi_b"
echo "jhl2_hi_b = $&jhl2_hi_b"
echo "jhg2_hi_b = $&jhg2_hi_b"
let vj_lo_v = min(min(min(jhl1_lo_b, jhl2_lo_b), jhg2_lo_b), $jloa)
let vj_hi_v = max(max(max(jhl1_hi_b, jhl2_hi_b), jhg2_hi_b), $jhia)
echo "vj_lo_v = $&vj_lo_v"
echo "vj_hi_v = $&vj_hi_v"
let vout_max_v = $vmaxa
if vmax_b > vout_max_v
  let vout_max_v = vmax_b
end
echo "vout_max_v = $&vout_max_v"
.endc
.end
