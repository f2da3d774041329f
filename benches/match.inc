* Written by `make tune` (scripts/tune.tcl) at typ for -15 dBm on the extracted fk_rect_stage and fk_limiter (other leaves
* schematic); not edited by hand.
* Threshold V_to = 0.5312 V differential peak (rail held at 0.75 V, 4 uA load, PG high); there the pins
* present Rp = 36485 ohm and Cp = 119.7 fF (differential). L-match from 50 ohm with a Q = 30 inductor:
* q = 41.77, total tuning capacitance 199.1 fF, of which the cmim 79.4 fF (7.22 um square);
* 42% of the available power reaches Rp (the rest heats the inductor).
.param lm=1.5185e-07 rlm=29.1 cm_w=7.225u cm_l=7.225u
