lim_taps: fk_limiter alone with each strap of its tap pins: clamp level, leak, arrival and the trim's four levels
* ---------------------------------------------------------------------------
* lim_taps.sp  clamp level, leak and arrival for every tap strap
* ---------------------------------------------------------------------------
* Seven copies of the limiter on one rail VOUT, driven from VS; each copy's current is read by its own 0 V
* source. Straps: open (the default), TAPA to GND, TAPA to VOUT, TAPB to GND, TAPB to VOUT, TAPA to TAPB, and
* both pins to VOUT. The pins are a two-bit trim: a pin at VOUT is a 1, a pin open or at GND a 0 (its pull-down
* holds it low), so TAPA to TAPB is the default too. The four levels, lowest first: TAPA (avout), both, the
* default (open), TAPB (bvout).
* Seven more copies take the arrival of lim case C (200 pF held at 0.75 V, then an ideal 0.5 mA from 20 ns).
* Printed for each strap S (open agnd avout bgnd bvout ab both):
*  leak075_S_na   rail current at 0.75 V, DC
*  vclamp_S_v     rail where the copy sinks 0.5 mA, rising DC sweep
*  step_S_mv      vclamp_S_v minus vclamp_open_v
*  varr_S_v       highest rail on the arrival (a bound: an ideal source at 2.5 V/us)
* and the spacing of the four levels: gap_lo_mv = both - avout, gap_mid_mv = open - both, gap_hi_mv = bvout - open.
* rshunt: the comparator's nodes are high-impedance; without it one DC sweep at ss with bcs passives settled on a
* false solution of the floating arrival copies' nodes and read 0.5 mA at 0.79 V (1e12 ohm a node adds pA)
.option rshunt=1e12

* ---------------------------------------------------------------- DC copies
VS vout 0 dc 0.75
VM0 vout v0 0
XL0 v0 0 na0 nb0 fk_limiter
VM1 vout v1 0
XL1 v1 0 0 nb1 fk_limiter
VM2 vout v2 0
XL2 v2 0 v2 nb2 fk_limiter
VM3 vout v3 0
XL3 v3 0 na3 0 fk_limiter
VM4 vout v4 0
XL4 v4 0 na4 v4 fk_limiter
VM5 vout v5 0
XL5 v5 0 nab5 nab5 fk_limiter
VM6 vout v6 0
XL6 v6 0 v6 v6 fk_limiter

* ---------------------------------------------------------------- arrival copies
XC0 c0 0 ca0 cb0 fk_limiter
CC0 c0 0 200p
IC0 0 c0 dc 0 pwl(0 0 20n 0 30n 0.5m 10u 0.5m)
XC1 c1 0 0 cb1 fk_limiter
CC1 c1 0 200p
IC1 0 c1 dc 0 pwl(0 0 20n 0 30n 0.5m 10u 0.5m)
XC2 c2 0 c2 cb2 fk_limiter
CC2 c2 0 200p
IC2 0 c2 dc 0 pwl(0 0 20n 0 30n 0.5m 10u 0.5m)
XC3 c3 0 ca3 0 fk_limiter
CC3 c3 0 200p
IC3 0 c3 dc 0 pwl(0 0 20n 0 30n 0.5m 10u 0.5m)
XC4 c4 0 ca4 c4 fk_limiter
CC4 c4 0 200p
IC4 0 c4 dc 0 pwl(0 0 20n 0 30n 0.5m 10u 0.5m)
XC5 c5 0 cab5 cab5 fk_limiter
CC5 c5 0 200p
IC5 0 c5 dc 0 pwl(0 0 20n 0 30n 0.5m 10u 0.5m)
XC6 c6 0 c6 c6 fk_limiter
CC6 c6 0 200p
IC6 0 c6 dc 0 pwl(0 0 20n 0 30n 0.5m 10u 0.5m)
.ic v(c0)=0.75 v(c1)=0.75 v(c2)=0.75 v(c3)=0.75 v(c4)=0.75 v(c5)=0.75 v(c6)=0.75
.save v(vout) i(VM0) i(VM1) i(VM2) i(VM3) i(VM4) i(VM5) i(VM6) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)

.control
dc VS 0.6 1.4 0.002
let il0 = i(VM0)
meas dc i0 find il0 when v(vout)=0.75
meas dc vclamp_open_v find v(vout) when il0=500e-6
let leak075_open_na = i0*1e9
let il1 = i(VM1)
meas dc i1 find il1 when v(vout)=0.75
meas dc vclamp_agnd_v find v(vout) when il1=500e-6
let leak075_agnd_na = i1*1e9
let il2 = i(VM2)
meas dc i2 find il2 when v(vout)=0.75
meas dc vclamp_avout_v find v(vout) when il2=500e-6
let leak075_avout_na = i2*1e9
let il3 = i(VM3)
meas dc i3 find il3 when v(vout)=0.75
meas dc vclamp_bgnd_v find v(vout) when il3=500e-6
let leak075_bgnd_na = i3*1e9
let il4 = i(VM4)
meas dc i4 find il4 when v(vout)=0.75
meas dc vclamp_bvout_v find v(vout) when il4=500e-6
let leak075_bvout_na = i4*1e9
let il5 = i(VM5)
meas dc i5 find il5 when v(vout)=0.75
meas dc vclamp_ab_v find v(vout) when il5=500e-6
let leak075_ab_na = i5*1e9
let il6 = i(VM6)
meas dc i6 find il6 when v(vout)=0.75
meas dc vclamp_both_v find v(vout) when il6=500e-6
let leak075_both_na = i6*1e9
let step_open_mv = (vclamp_open_v - vclamp_open_v)*1e3
let step_agnd_mv = (vclamp_agnd_v - vclamp_open_v)*1e3
let step_avout_mv = (vclamp_avout_v - vclamp_open_v)*1e3
let step_bgnd_mv = (vclamp_bgnd_v - vclamp_open_v)*1e3
let step_bvout_mv = (vclamp_bvout_v - vclamp_open_v)*1e3
let step_ab_mv = (vclamp_ab_v - vclamp_open_v)*1e3
let step_both_mv = (vclamp_both_v - vclamp_open_v)*1e3
let gap_lo_mv = (vclamp_both_v - vclamp_avout_v)*1e3
let gap_mid_mv = (vclamp_open_v - vclamp_both_v)*1e3
let gap_hi_mv = (vclamp_bvout_v - vclamp_open_v)*1e3
print leak075_open_na leak075_agnd_na leak075_avout_na leak075_bgnd_na leak075_bvout_na leak075_ab_na leak075_both_na
print step_open_mv step_agnd_mv step_avout_mv step_bgnd_mv step_bvout_mv step_ab_mv step_both_mv
print gap_lo_mv gap_mid_mv gap_hi_mv
tran 0.2n 1u
meas tran varr_open_v max v(c0)
meas tran varr_agnd_v max v(c1)
meas tran varr_avout_v max v(c2)
meas tran varr_bgnd_v max v(c3)
meas tran varr_bvout_v max v(c4)
meas tran varr_ab_v max v(c5)
meas tran varr_both_v max v(c6)
.endc
.end
