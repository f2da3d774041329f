sens: whole harvester at -15 dBm available, 4 uA load: VOUT as the zero of the net rail current over held rails
* The rail is held by the bench's source VHOLD (a fixture, outside the IP); the RF source is the balanced 50 ohm
* source with the typ-tuned L-match (benches/rfsource.sp). Each run starts from the operating point with the rail
* held and the power-good detector's state reached by .nodeset (benches/pgstate.sp, review R3), so the pump
* and storage capacitors start at their operating point. 150 RF cycles settle the match and pumps; the figures
* are averages over the next 300 cycles. Rails 0.70 and 0.80 V are always run; while the net current is still
* positive, 0.90, 1.00, ... 1.20 V follow, so that the zero is bracketed. Printed, for each held rail (_70, _80, ...):
*   inet_uaNN   net current into the holding source (the rectifier's output less load and IP), uA
*   pgr0_NN     PG / VOUT at the start (the post script gives no figure unless it is high, >= 0.8)
*   p_pins_uwNN power reaching the IP's pins, uW;  refl_pctNN share of the available power not taken
* scripts/post.tcl sens then prints vout_v = the zero of the net current, on the straight line between the two held
* rails around it; where the limiter's exponential current sets that zero, the line reads it low (conservative).
.include benches/harness.sp
.param vhold=0.70 pav=31.623e-6 fr=915e6
XS RFP RFN ENV fk_rfsource pav={pav} freq={fr}
VENV ENV 0 1
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL VOUT PG 0 fk_sensor iload=4e-6 sw=0
VHOLD VOUT 0 {vhold}
.control
let per = 1/915e6
let pav = 31.623e-6
let tset = 150*per
let tend = 450*per
let dt = per/50
save v(vout) v(pg) i(vhold) v(rfp) v(rfn) i(v.xs.vip) i(v.xs.vin) v(xs.ap) v(xs.an) i(l.xs.lmp) i(l.xs.lmn)
* rails 0.70 and 0.80 V always; above, 0.10 V more at a time while the net current stays positive
let more = 1
foreach vh 70 80 90 100 110 120
  if more > 0
    let vv = $vh/100
    alterparam vhold = $&vv
    reset
    tran $&dt $&tend 0 $&dt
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
    if vv > 0.75
      if inet < 0
        let more = 0
      end
    end
  end
end
.endc
.end
