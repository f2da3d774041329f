fk_bank alone on an ideal rail: leakage at 0.75 and 0.8 V, effective capacitance between 0.69 and 0.75 V
* Prints bank.leak_na, bank.leak080_na (current into VOUT, nA) and bank.ceff_pf (pF).
* Leakage: DC points of the rail at 0.75 and 0.8 V. The bank is two-terminal and holds no state,
* so its DC solution is its settled state (the sweep converges; no latch to leave metastable).
* C_eff: the rail ramps 0.69 -> 0.75 V in 1 us, holds, and ramps back. On a uniform 2 ns grid the
* source current is integrated over each ramp (with 0.1 us of hold either side, so the edges are in):
* the up ramp takes C dV + I_leak t, the down ramp gives back C dV - I_leak t, so
* (Q_down - Q_up) / (2 x 60 mV) is the charge per volt with the leakage cancelled.
xdut vout 0 fk_bank
vrail vout 0 DC 0.75 PWL(0 0 1u 0.69 2u 0.69 3u 0.75 4u 0.75 5u 0.69 6u 0.69)
.save i(vrail)
.control
dc vrail 0.75 0.8 0.05
let ileak = -i(vrail)
let leak_na = ileak[0]*1e9
let leak080_na = ileak[1]*1e9
print leak_na leak080_na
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
