* Written by `make tune` (scripts/tune.tcl) at typ for -15 dBm on the schematic; not edited by hand.
* Threshold V_to = 0.5329 V differential peak (rail held at 0.75 V, 4 uA load, PG high); there the pins
* present Rp = 36403 ohm and Cp = 123.4 fF (differential). L-match from 50 ohm with a Q = 30 inductor:
* q = 41.70, total tuning capacitance 199.3 fF, of which the cmim 75.9 fF (7.06 um square);
* 42% of the available power reaches Rp (the rest heats the inductor).
.param lm=1.5175e-07 rlm=29.08 cm_w=7.06u cm_l=7.06u
