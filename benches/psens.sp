psens: harvester sensitivity in dBm, rail held at 0.75 V under 4 uA
* ---------------------------------------------------------------------------
* psens.sp  lowest available power for 0.75 V at 4 uA
* ---------------------------------------------------------------------------
.include benches/harness.sp
.param pav=31.623e-6

* ---------------------------------------------------------------- source, harvester, load
XS    RFP RFN ENV               fk_rfsource pav={pav} freq=915e6
VENV  ENV 0                     1
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL    VOUT PG 0                 fk_sensor iload=4e-6 sw=0

* held rail: the current into VHOLD is the rectifier's surplus over the load and the IP
VHOLD VOUT 0 0.75

.control
let per = 1/915e6
let tset = 150*per
let tend = 450*per
let dt = per/50
save v(vout) v(pg) i(vhold) v(rfp) v(rfn) i(v.xs.vip) i(v.xs.vin)

* from -18 dBm down by 1.5 dB while the surplus lasts, or up by 1.5 dB until there is one (NNN: tenths of a dB
* below 0 dBm), so that its zero is bracketed
let down = 1
let up = 0
foreach nnn 180 165 150 195 210 225 240
  let k = $nnn
  let want = down
  if k < 175
    let want = up
  end
  if want > 0
    let pw = 1e-3*10^(-k/100)
    alterparam pav = $&pw
    reset
    tran $&dt $&tend 0 $&dt

    * averages over 300 RF cycles after 150 of settling
    let ppins = v(rfp)*i(v.xs.vip) + v(rfn)*i(v.xs.vin)
    meas tran inet avg i(vhold) from=$&tset to=$&tend
    meas tran pp avg ppins from=$&tset to=$&tend
    let inet_ua = inet*1e6
    let pgr0 = v(pg)[0]/v(vout)[0]
    let p_pins_uw = pp*1e6
    echo "inet_ua$nnn = $&inet_ua"
    echo "pgr0_$nnn = $&pgr0"
    echo "p_pins_uw$nnn = $&p_pins_uw"

    if k > 185
      if inet < 0
        let down = 0
      end
    end
    if k < 175
      if inet >= 0
        let up = 0
      end
    end
    if k > 175
      if k < 185
        if inet < 0
          let down = 0
          let up = 1
        end
      end
    end
  end
end
* scripts/post.tcl psens reads the zero on the straight line between the two powers around it, and gives no
* figure from a run that starts with PG low.
.endc
.end
