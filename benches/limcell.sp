limcell: the drawn limiter alone, rail current against VOUT
* ---------------------------------------------------------------------------
* limcell.sp  limiter alone: rail at 0.5 mA, leak at 0.75 V
* ---------------------------------------------------------------------------
* Figures (DC, rising sweep, TAPA and TAPB open):
*  vclamp500u_v   VOUT where the limiter sinks 0.5 mA
*  leak075_na     I(VOUT) at 0.75 V
XDUT vout 0 tapa tapb fk_limiter
VS vout 0 dc 0.75
.save v(vout) i(VS)
.control
dc VS 0.6 1.4 0.002
let ilim = -i(VS)
meas dc i075 find ilim when v(vout)=0.75
meas dc v500u find v(vout) when ilim=500e-6
let leak075_na = i075*1e9
let vclamp500u_v = v500u
print vclamp500u_v leak075_na
.endc
.end
