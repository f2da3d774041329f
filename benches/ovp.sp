ovp: +5 dBm available, no load: the highest rail and the largest voltage between two terminals of any MOS device
* ---------------------------------------------------------------------------
* ovp.sp  +5 dBm clamp and terminal-pair stress, five runs
* ---------------------------------------------------------------------------
* Five runs, each judged over its whole length (review R6). In a, c, d and e the bench's switch holds the rail
* from the operating point until the case begins, so the limiter starts from its DC state (detector state by
* .nodeset); no load in any run.
*  a) arrival: rail held at 0.75 V until 50 ns, -15 dBm until 0.5 us, then the amplitude ramps linearly to
*     +5 dBm over 1 us and stays to 3 us;
*  b) from an empty rail: every capacitor at 0 V, +5 dBm arriving with a 10 ns edge, 1.5 us;
*  c) gap on a settled clamp: +5 dBm with the rail held at run a's settled level (vend_v) until 0.2 us; the
*     field stops at 0.25 us for 2 us and returns (10 ns edges); to 0.6 us after the return;
*  d) the same with a 3 us gap;
*  e) arrival on a resting rail: -15 dBm with the rail held at 0.95 V (its level under 4 uA) until 0.2 us, then
*     +5 dBm with a 10 ns edge; to 0.7 us after the edge.
* Lengths: run a needs 3 us for vend_v, 1.2-1.5 us after the ramp (the limiter's gate relaxes behind its string
* over microseconds). In run b about 0.5 mA charges the rail's 235 pF at 2 V/us, so the rail reaches the clamp and
* peaks within 0.7 us, and then only falls. In c, d and e the rail climbs from near the clamp and peaks within
* 0.25 us of the field's return or arrival, then falls to the clamp.
* Printed: vmax_a .. vmax_e and vout_max_v (the highest), vend_a_v (rail at the end of a), vend_v (run a's rail
* averaged over 2.7-3 us, 1.2 us after the ramp ends: the settled clamp level). Each run writes the MOS devices'
* nets to ovp_a.raw .. ovp_e.raw; scripts/pairscan.tcl then flattens the netlist to its MOS devices and prints
* vpair_max_v, the largest |v(x) - v(y)| over every terminal pair of every device and every run.
* The sensor's inverter sits on PG with no load current.
* Isolation junctions: the extraction keeps each stage's p-well (VL) to n-ring (VH) and n-ring to substrate
* (GND) junctions only as capacitance, so each run prints the span of VH - VL and VH - GND of every stage
* (jhl1, jhl2, jhg2 lo/hi; stage 1 has VL = GND, so its VH - GND is jhl1): a negative value would be a junction
* forward-biased. vj_lo_v is the lowest of the lows over every run, vj_hi_v the highest of the highs.
.include benches/harness.sp
.param mode=1 vhold=0.75
XS RFP RFN ENV fk_rfsource pav=3.1623e-3 freq=915e6
BENV ENV 0 V = {mode} < 1.5 ? pwl(time, 0, 0.1, 0.5u, 0.1, 1.5u, 1, 10, 1)
+            : {mode} < 2.5 ? pwl(time, 0, 0, 10n, 1, 10, 1)
+            : {mode} < 3.5 ? pwl(time, 0, 1, 0.25u, 1, 0.26u, 0, 2.25u, 0, 2.26u, 1, 10, 1)
+            : {mode} < 4.5 ? pwl(time, 0, 1, 0.25u, 1, 0.26u, 0, 3.25u, 0, 3.26u, 1, 10, 1)
+            : pwl(time, 0, 0.1, 0.2u, 0.1, 0.21u, 1, 10, 1)
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL VOUT PG 0 fk_sensor iload=0 sw=0
VHOLD VH 0 {vhold}
SH VOUT VH SC 0 swhold
BSC SC 0 V = {mode} < 1.5 ? pwl(time, 0, 1, 50n, 1, 51n, 0, 10, 0)
+          : {mode} < 2.5 ? 0
+          : pwl(time, 0, 1, 0.2u, 1, 0.201u, 0, 10, 0)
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
* the running extremes live in shell variables, since each run's vectors stay in its own plot
set vmaxall = 0
set jlo = 10
set jhi = -10
foreach mode 1 2 3 4 5
  if $mode = 1
    set run = a
    set tstop = 3u
    alterparam vhold = 0.75
  end
  if $mode = 2
    set run = b
    set tstop = 1.5u
  end
  if $mode = 3
    set run = c
    set tstop = 2.85u
    alterparam vhold = $vset
  end
  if $mode = 4
    set run = d
    set tstop = 3.85u
  end
  if $mode = 5
    set run = e
    set tstop = 0.9u
    alterparam vhold = 0.95
  end
  alterparam mode = $mode
  reset
  tran $&dt $tstop 0 $&dt
  meas tran vmax_$run max v(vout)
  if $mode = 1
    meas tran vend_a_v find v(vout) at=3u
    meas tran vend_v avg v(vout) from=2.7u to=3u
    set vset = "$&vend_v"
  end
  write ovp_{$run}.raw
* isolation junctions
  let jhl1 = v(xh.xr.m1)
  let jhl2 = v(vout) - v(xh.xr.m1)
  let jhg2 = v(vout)
  let jhl1_lo = vecmin(jhl1)
  let jhl2_lo = vecmin(jhl2)
  let jhg2_lo = vecmin(jhg2)
  let jhl1_hi = vecmax(jhl1)
  let jhl2_hi = vecmax(jhl2)
  let jhg2_hi = vecmax(jhg2)
  echo "jhl1_lo_$run = $&jhl1_lo"
  echo "jhl2_lo_$run = $&jhl2_lo"
  echo "jhg2_lo_$run = $&jhg2_lo"
  echo "jhl1_hi_$run = $&jhl1_hi"
  echo "jhl2_hi_$run = $&jhl2_hi"
  echo "jhg2_hi_$run = $&jhg2_hi"
  let lo = min(min(min(jhl1_lo, jhl2_lo), jhg2_lo), $jlo)
  let hi = max(max(max(jhl1_hi, jhl2_hi), jhg2_hi), $jhi)
  let top = max(vmax_$run, $vmaxall)
  set jlo = "$&lo"
  set jhi = "$&hi"
  set vmaxall = "$&top"
end
echo "vj_lo_v = $jlo"
echo "vj_hi_v = $jhi"
echo "vout_max_v = $vmaxall"
.endc
.end
