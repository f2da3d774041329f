eff: whole harvester at -10 dBm available, rail held at 0.8 V by the bench's load: efficiency
* ---------------------------------------------------------------------------
* eff.sp  harvester efficiency at -10 dBm, rail held at 0.8 V
* ---------------------------------------------------------------------------
.include benches/harness.sp
.param pav=100e-6

* ---------------------------------------------------------------- source, harvester, load
XS    RFP RFN ENV               fk_rfsource pav={pav} freq=915e6
VENV  ENV 0                     1
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL    VOUT PG 0                 fk_sensor iload=0 sw=0

* the load: VHOLD takes what is left after the IP's own current (limiter, detector, bank, reverse leakage)
VHOLD VOUT 0 0.8

.control
let per = 1/915e6
let pav = 100e-6
let tset = 150*per
let tend = 450*per
let dt = per/50
save v(vout) v(pg) i(vhold) v(rfp) v(rfn) i(v.xs.vip) i(v.xs.vin) v(xs.ap) v(xs.an) i(l.xs.lmp) i(l.xs.lmn)
tran $&dt $&tend 0 $&dt

* averages over 300 RF cycles after 150 of settling
let ppins = v(rfp)*i(v.xs.vip) + v(rfn)*i(v.xs.vin)
let pnet = v(xs.ap)*i(l.xs.lmp) + v(xs.an)*i(l.xs.lmn)
meas tran iout avg i(vhold) from=$&tset to=$&tend
meas tran pp avg ppins from=$&tset to=$&tend
meas tran pn avg pnet from=$&tset to=$&tend
let pgr0 = v(pg)[0]/v(vout)[0]
let iout_ua = iout*1e6
let p_pins_uw = pp*1e6
let refl_pct = 100*(1 - pn/pav)
echo "pgr0 = $&pgr0"
echo "iout_ua = $&iout_ua"
echo "p_pins_uw = $&p_pins_uw"
echo "refl_pct = $&refl_pct"

* the efficiency counts only with PG high at the start
if pgr0 >= 0.8
  let eff_pct = 100*0.8*iout/pav
  echo "eff_pct = $&eff_pct"
else
  echo "no efficiency: PG was not high at the start"
end
.endc
.end
