lim: fk_limiter alone, rail current I(VOUT) against VOUT, and shunt turn-off after a field stops
* VOUT is driven from VS through RS = 10 ohm; the figures are read at v(vout), so the drop on RS
* does not shift them. TAPA and TAPB are open (the default clamp level).
* Positive currents flow into VOUT.
XDUT vout 0 tapa tapb fk_limiter
VS vs 0 dc 0.75
RS vs vout 10
.save v(vout) i(VS)
.control
* --- DC: I(VOUT) from 0.6 to 1.3 V
dc VS 0.6 1.3 0.002
let ilim = -i(VS)
meas dc i075 find ilim when v(vout)=0.75
meas dc i080 find ilim when v(vout)=0.80
meas dc i115 find ilim when v(vout)=1.15
meas dc i120 find ilim when v(vout)=1.20
meas dc v100u find v(vout) when ilim=100e-6
meas dc v500u find v(vout) when ilim=500e-6
let leak075_na = i075*1e9
let leak080_na = i080*1e9
let i115_ua = i115*1e6
let i120_ua = i120*1e6
let vclamp100u_v = v100u
let vclamp500u_v = v500u
let window_dec = log10(i115/i075)
print leak075_na leak080_na i115_ua i120_ua vclamp100u_v vclamp500u_v window_dec
* --- Transient: the rail held at the level where the shunt sinks 0.5 mA, then stepped
* --- down to 0.75 V in 10 ns at t = 20 ns (the field stops, the bank holds the rail)
let vhi = v500u
alter @VS[pwl] = [ 0 $&vhi 20e-9 $&vhi 30e-9 0.75 400e-9 0.75 ]
tran 0.5n 400n
let ish = -i(VS)
meas tran ioff100 find ish at=120e-9
meas tran ioff200 find ish at=220e-9
meas tran toff when ish=5e-6 fall=1
let i_off100_ua = ioff100*1e6
let i_off200_ua = ioff200*1e6
let toff_ns = (toff - 20e-9)*1e9
print i_off100_ua i_off200_ua toff_ns
.endc
.end
