bank: fk_bank alone on an ideal rail: leakage at 0.75 and 0.8 V, effective capacitance between 0.69 and 0.75 V
* ---------------------------------------------------------------------------
* bank.sp  storage bank leakage and effective capacitance
* ---------------------------------------------------------------------------
xdut  vout 0 fk_bank
vrail vout 0 DC 0.75 PWL(0 0 1u 0.69 2u 0.69 3u 0.75 4u 0.75 5u 0.69 6u 0.69)
.save i(vrail)

.control
* leakage: DC points (two terminals and no state, so the DC solution is the settled one)
dc vrail 0.75 0.8 0.05
let ileak = -i(vrail)
let leak_na = ileak[0]*1e9
let leak080_na = ileak[1]*1e9
print leak_na leak080_na

* charge per volt: the up ramp takes C dV + I t and the down ramp gives back C dV - I t, so their difference
* over 2 x 60 mV cancels the leakage
tran 2n 6u
linearize i(vrail)
let qs = integ(i(vrail))
* indices on the 2 ns grid: 1.9 us = 950, 3.5 us = 1750, 3.9 us = 1950, 5.5 us = 2750
let q_up = qs[1750] - qs[950]
let q_dn = qs[2750] - qs[1950]
let ceff_pf = (q_dn - q_up)/(2*0.06)*1e12
print ceff_pf
.endc
.end
