rect5: the rectifier alone at +5 dBm, its output held at 1.15 V and 1.2 V: the current the limiter must sink
* ---------------------------------------------------------------------------
* rect5.sp  rectifier output current at +5 dBm, held rail
* ---------------------------------------------------------------------------
.include cells/fk_rectifier.spice
.include benches/rfsource.sp
.param vhold=1.15

* ---------------------------------------------------------------- source, rectifier, held output
XS    RFP RFN ENV       fk_rfsource pav=3.1623e-3 freq=915e6
VENV  ENV 0             1
XR    RFP RFN VOUT 0    fk_rectifier
VHOLD VOUT 0            {vhold}

.control
let per = 1/915e6
let tset = 150*per
let tend = 450*per
let dt = per/50
save i(vhold) v(rfp) v(rfn) i(v.xs.vip) i(v.xs.vin)
foreach vh 115 120
  let vv = $vh/100
  alterparam vhold = $&vv
  reset
  tran $&dt $&tend 0 $&dt

  * averages over 300 RF cycles after 150 of settling
  let ppins = v(rfp)*i(v.xs.vip) + v(rfn)*i(v.xs.vin)
  meas tran irect avg i(vhold) from=$&tset to=$&tend
  meas tran pp avg ppins from=$&tset to=$&tend
  let irect_ua = irect*1e6
  let p_pins_uw = pp*1e6
  echo "irect_ua$vh = $&irect_ua"
  echo "p_pins_uw$vh = $&p_pins_uw"
end
.endc
.end
