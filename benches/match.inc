* Written by `make tune` (scripts/tune.tcl) at typ for -15 dBm on the extracted fk_rect_stage and fk_limiter (other leaves
* schematic); not edited by hand.
* Threshold V_to = 0.5540 V differential peak (rail held at 0.75 V, 4 uA load, PG high); there the pins
* present Rp = 37539 ohm and Cp = 130.4 fF (differential). L-match from 50 ohm with a Q = 30 inductor:
* q = 42.62, total tuning capacitance 197.5 fF, of which the cmim 67.1 fF (6.64 um square);
* 41% of the available power reaches Rp (the rest heats the inductor).
.param lm=1.5312e-07 rlm=29.344 cm_w=6.636u cm_l=6.636u
