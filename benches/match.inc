* Written by `make tune` (scripts/tune.tcl) at typ for -15 dBm on the extracted stage (other leaves
* schematic); not edited by hand.
* Threshold V_to = 0.5522 V differential peak (rail held at 0.75 V, 4 uA load, PG high); there the pins
* present Rp = 39082 ohm and Cp = 130.3 fF (differential). L-match from 50 ohm with a Q = 30 inductor:
* q = 43.85, total tuning capacitance 195.2 fF, of which the cmim 64.8 fF (6.52 um square);
* 41% of the available power reaches Rp (the rest heats the inductor).
.param lm=1.5493e-07 rlm=29.69 cm_w=6.522u cm_l=6.522u
