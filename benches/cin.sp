cin: the rectifier's input capacitance at -20 and -10 dBm available
* ---------------------------------------------------------------------------
* cin.sp  rectifier input capacitance at -20 and -10 dBm
* ---------------------------------------------------------------------------
.include benches/harness.sp
.param pav=10e-6

* ---------------------------------------------------------------- source, harvester, load
XS    RFP RFN ENV               fk_rfsource pav={pav} freq=915e6
VENV  ENV 0                     1
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL    VOUT PG 0                 fk_sensor iload=4e-6 sw=0

* the working rail
VHOLD VOUT 0 0.75

.control
let per = 1/915e6
let w = 2*pi*915e6
* The pins' envelope settles with the L-match's time constant, at most 2q/w = 14.8 ns (13.5 RF cycles, q = 42.6
* in match.inc), and the rail is held, so 150 cycles (11 time constants) settle it. The quadrature averages of a
* settled periodic waveform do not depend on how many whole cycles they span: 100 are averaged (300 until the
* CI time was cut; doc/notes/ci-time.md gives the shift).
let tset = 150*per
let tend = 250*per
let dt = per/50
save v(rfp) v(rfn) i(v.xs.vip) v(vout) v(pg)
foreach dbm 20 10
  let pw = 1e-3*10^(-$dbm/10)
  alterparam pav = $&pw
  reset
  tran $&dt $&tend 0 $&dt

  * fundamentals of the differential pin voltage and of the current into RFP, as cosine and sine averages
  let vd = v(rfp) - v(rfn)
  let vdc = vd*cos(w*time)
  let vds = vd*sin(w*time)
  let idc = i(v.xs.vip)*cos(w*time)
  let ids = i(v.xs.vip)*sin(w*time)
  meas tran vc avg vdc from=$&tset to=$&tend
  meas tran vs avg vds from=$&tset to=$&tend
  meas tran ic avg idc from=$&tset to=$&tend
  meas tran is avg ids from=$&tset to=$&tend
  echo "vc$dbm = $&vc"
  echo "vs$dbm = $&vs"
  echo "ic$dbm = $&ic"
  echo "is$dbm = $&is"
end
* scripts/post.tcl cin turns them into G and C of the pins and prints cp_var_pct
.endc
.end
