pgstart: fk_pgood alone with the storage bank and the sensor's inverter, rail ramped from 0 V to 0.75 V
* Start-up of the detector on a rising rail, by sensing alone (no capacitive kick): VS ramps 0 -> 0.75 V over
* 10 us, then (a second run) over 1 ms, through RS = 10 kohm into the bank, and holds. PG drives one
* sg13g2_inv_1 (the sensor's input). Each run writes time, v(vout), v(pg) to the run folder (pgstart_10u.dat,
* pgstart_1m.dat); scripts/pgmeas.tcl reads the rise of each (lowest rail above 0.2 V with PG > VOUT/2, so a
* PG that follows the rail before the detector decides reads low) and prints rise_v, the worse of the two.
* maxstep: 20 ns on the 10 us ramp, 1 us on the 1 ms ramp (under 2 mV of rail a step).
XDUT vout 0 pg fk_pgood
XB vout 0 fk_bank
XI pgb pg vout 0 sg13g2_inv_1
CPGB pgb 0 2f
VS vs 0 PWL(0 0 10u 0.75 60u 0.75)
RS vs vout 10k
.save v(vout) v(pg)
.control
set wr_vecnames
set wr_singlescale
tran 20n 60u 0 20n
wrdata pgstart_10u.dat v(vout) v(pg)
alter @VS[pwl] = [ 0 0 1m 0.75 1.05m 0.75 ]
tran 1u 1.05m 0 1u
wrdata pgstart_1m.dat v(vout) v(pg)
.endc
.end
