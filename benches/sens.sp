sens: whole harvester at -15 dBm available, 4 uA load: VOUT as the zero of the net rail current
* ---------------------------------------------------------------------------
* sens.sp  harvester VOUT at -15 dBm, 4 uA
* ---------------------------------------------------------------------------
.include benches/harness.sp
.param vhold=0.70 pav=31.623e-6 fr=915e6

* ---------------------------------------------------------------- source, harvester, load
XS    RFP RFN ENV               fk_rfsource pav={pav} freq={fr}
VENV  ENV 0                     1
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL    VOUT PG 0                 fk_sensor iload=4e-6 sw=0

* held rail: the current into VHOLD is the rectifier's surplus over the load and the IP
VHOLD VOUT 0 {vhold}

.control
let per = 1/915e6
let pav = 31.623e-6
let tset = 150*per
let tend = 450*per
let dt = per/50
save v(vout) v(pg) i(vhold) v(rfp) v(rfn) i(v.xs.vip) i(v.xs.vin) v(xs.ap) v(xs.an) i(l.xs.lmp) i(l.xs.lmn)

* rails from 0.80 V up by 0.10 V while the surplus lasts, so that its zero is bracketed; 0.70 V only when 0.80 V
* carries no surplus
let up = 1
let down = 0
foreach vh 80 70 90 100 110 120
  let vv = $vh/100
  let want = up
  if vv < 0.75
    let want = down
  end
  if want > 0
    alterparam vhold = $&vv
    reset
    tran $&dt $&tend 0 $&dt

    * averages over 300 RF cycles after 150 of settling
    let ppins = v(rfp)*i(v.xs.vip) + v(rfn)*i(v.xs.vin)
    let pnet = v(xs.ap)*i(l.xs.lmp) + v(xs.an)*i(l.xs.lmn)
    meas tran inet avg i(vhold) from=$&tset to=$&tend
    meas tran pp avg ppins from=$&tset to=$&tend
    meas tran pn avg pnet from=$&tset to=$&tend
    let inet_ua = inet*1e6
    let pgr0 = v(pg)[0]/v(vout)[0]
    let p_pins_uw = pp*1e6
    let refl_pct = 100*(1 - pn/pav)
    echo "inet_ua$vh = $&inet_ua"
    echo "pgr0_$vh = $&pgr0"
    echo "p_pins_uw$vh = $&p_pins_uw"
    echo "refl_pct$vh = $&refl_pct"

    if inet < 0
      let up = 0
      if vv > 0.75
        if vv < 0.85
          let down = 1
        end
      end
    end
  end
end
* scripts/post.tcl sens reads the zero on the straight line between the two rails around it, and gives no
* figure from a run that starts with PG low; where the limiter's steep current sets the zero, it reads low.
.endc
.end
