limcell: the drawn limiter alone, rail current against VOUT
* ---------------------------------------------------------------------------
* limcell.sp  limiter alone: rail at 0.5 mA, leak at 0.75 V
* ---------------------------------------------------------------------------

* limiter on a held rail, TAPA and TAPB open
XDUT vout 0 tapa tapb fk_limiter
VS vout 0 dc 0.75
.save v(vout) i(VS)

* rising sweep: the rail where the limiter sinks 0.5 mA, and its current at 0.75 V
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
