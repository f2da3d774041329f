psens: harvester sensitivity in dBm, rail held at 0.75 V under 4 uA
* ---------------------------------------------------------------------------
* psens.sp  lowest available power for 0.75 V at 4 uA
* ---------------------------------------------------------------------------
* The rail is held at 0.75 V by the bench's source VHOLD and the net current into it is averaged over 300 RF
* cycles after 150 cycles of settling, as in sens. The available power steps down from -15 dBm by 1.5 dB while
* the net current stays positive (at most to -24 dBm). Each run starts from the operating point with the
* detector's state reached by .nodeset (pgstate.sp). Printed for each power (NNN = tenths of a dB below 0 dBm):
*   inet_uaNNN   net current into the holding source, uA
*   pgr0_NNN     PG / VOUT at the start (no figure from a run that starts with PG low)
*   p_pins_uwNNN power reaching the IP's pins, uW
* scripts/post.tcl psens prints p_dbm, the zero of the net current on the straight line between the two powers
* around it.
.include benches/harness.sp
.param pav=31.623e-6
XS RFP RFN ENV fk_rfsource pav={pav} freq=915e6
VENV ENV 0 1
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL VOUT PG 0 fk_sensor iload=4e-6 sw=0
VHOLD VOUT 0 0.75
.control
let per = 1/915e6
let tset = 150*per
let tend = 450*per
let dt = per/50
save v(vout) v(pg) i(vhold) v(rfp) v(rfn) i(v.xs.vip) i(v.xs.vin)

* step down while the rectifier still carries the load
let more = 1
foreach nnn 150 165 180 195 210 225 240
  if more > 0
    let pw = 1e-3*10^(-$nnn/100)
    alterparam pav = $&pw
    reset
    tran $&dt $&tend 0 $&dt
    let ppins = v(rfp)*i(v.xs.vip) + v(rfn)*i(v.xs.vin)
    meas tran inet avg i(vhold) from=$&tset to=$&tend
    meas tran pp avg ppins from=$&tset to=$&tend
    let inet_ua = inet*1e6
    let pgr0 = v(pg)[0]/v(vout)[0]
    let p_pins_uw = pp*1e6
    echo "inet_ua$nnn = $&inet_ua"
    echo "pgr0_$nnn = $&pgr0"
    echo "p_pins_uw$nnn = $&p_pins_uw"
    if inet < 0
      let more = 0
    end
  end
end
.endc
.end
