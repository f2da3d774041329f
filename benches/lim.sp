lim: fk_limiter alone: rail current against VOUT, shunt turn-off when a field stops, the arrival of a field, a cold start
* Four copies of the limiter, each on its own rail; every analysis solves all four (they share nothing).
* A (XDUT): rail VOUT driven from VS through RS = 0.1 ohm; figures are read at v(vout), so RS's drop does
*   not shift them. Positive currents flow into VOUT. TAPA and TAPB open (the default clamp level).
* B (XB): the field stops: rail VB on a 200 pF bench capacitor (the bank), fed by IB = 0.5 mA (the rectifier
*   at +5 dBm) until 20 ns, then IB falls to 0 in 10 ns; the limiter alone discharges the bank.
* C (XC): the field arrives: rail VC on 200 pF, held at 0.75 V in the operating point (.ic), then IC = 0.5 mA
*   (2.5 V/us) from 20 ns.
* D (XD): a cold start: rail VD on a 220 pF bench capacitor (the bank with its wiring), from 0 V (.ic), fed by
*   ID = 200 uA (the rectifier at 0 dBm near 0.75 V) from t = 0; VDM (0 V) reads the limiter's share.
*
* Figures:
*  leak075_na, leak080_na   I(VOUT) at 0.75 / 0.80 V, DC, rising sweep
*  i115_ua, i120_ua         I(VOUT) at 1.15 / 1.20 V
*  window_dec               log10(I(1.15 V) / I(0.75 V))
*  vclamp100u_v, vclamp500u_v  VOUT where I(VOUT) = 0.1 / 0.5 mA
*  vhyst_mv                 VOUT at 0.5 mA on the falling sweep minus on the rising one (0 = no hysteresis)
*  toff_ns                  A: the rail held where the shunt sinks 0.5 mA, stepped down to 0.75 V in 10 ns at
*                           t = 20 ns: time from the step's start to the last instant at which |I(VOUT)| is at
*                           least 5 uA. |I| counts the displacement currents of the edge too, so toff >= the edge.
*  i_off100_ua, i_off1u_ua  A: |I(VOUT)| 100 ns and 1 us after the step's start
*  vstop_drop_mv            B: how far the bank falls in the 1 us after the field stops (from its clamped level)
*  varr_max_v               C: the highest rail on the arrival (bench-limited: an ideal 0.5 mA source, 2.5 V/us)
*  vstart15_v               D: the rail 1.5 us into the cold start (1.36 V if the limiter took nothing)
*  istart_pct               D: the most the limiter takes (its own caps' charging current included), in % of ID,
*                           while the rail is below 0.85 V
XDUT vout 0 tapa tapb fk_limiter
VS vs 0 dc 0.75 pwl(0 0.75 1 0.75)
RS vs vout 0.1
XB vb 0 tapab tapbb fk_limiter
CB vb 0 200p
IB 0 vb dc 0.5m pwl(0 0.5m 20n 0.5m 30n 0 10u 0)
XC vc 0 tapac tapbc fk_limiter
CC vc 0 200p
IC 0 vc dc 0 pwl(0 0 20n 0 30n 0.5m 10u 0.5m)
XD vdl 0 tapad tapbd fk_limiter
VDM vd vdl 0
CD vd 0 220p
ID 0 vd dc 0 pwl(0 0 1n 200u 10u 200u)
* rshunt: the comparator's nodes are high-impedance; without it the DC sweep at ss with bcs passives settled on a
* false solution of the floating copies' nodes (B, C, D have no DC path in the sweep) and read 0.1 mA at 0.79 V;
* 1e12 ohm a node adds pA
.option rshunt=1e12
.ic v(vc)=0.75 v(vd)=0 v(vdl)=0
.save v(vout) i(VS) v(vb) v(vc) v(vd) i(VDM)
.control
* --- DC: I(VOUT) from 0.6 to 1.3 V and back
dc VS 0.6 1.4 0.002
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
set v500s = "$&v500u"
dc VS 1.4 0.6 -0.002
let ildn = -i(VS)
meas dc v500dn find v(vout) when ildn=500e-6
let vhyst_mv = (v500dn - $v500s)*1e3
print vhyst_mv
setplot dc1
print leak075_na leak080_na i115_ua i120_ua vclamp100u_v vclamp500u_v window_dec
* --- Transient: A stepped down from its 0.5 mA level, B's field stops, C's field arrives
let vhi = v500u + 0.1*500e-6
alter @VS[pwl] = [ 0 $&vhi 20e-9 $&vhi 30e-9 0.75 1.2e-6 0.75 ]
tran 0.2n 1.6u
let ish = -i(VS)
let ishabs = abs(ish)
meas tran toff when ishabs=5e-6 fall=LAST
meas tran ioff100 find ishabs at=120e-9
meas tran ioff1u find ishabs at=1.02e-6
meas tran vbstop find v(vb) at=20e-9
meas tran vb1u find v(vb) at=1.02e-6
meas tran vcmax max v(vc)
let toff_ns = (toff - 20e-9)*1e9
let i_off100_ua = ioff100*1e6
let i_off1u_ua = ioff1u*1e6
let vstop_drop_mv = (vbstop - vb1u)*1e3
let varr_max_v = vcmax
meas tran vd15 find v(vd) at=1.5e-6
let below = v(vd) lt 0.85
let ildv = i(VDM)*below
let idmax = vecmax(ildv)
let vstart15_v = vd15
let istart_pct = idmax/200e-6*100
print toff_ns i_off100_ua i_off1u_ua vstop_drop_mv varr_max_v vstart15_v istart_pct
.endc
.end
