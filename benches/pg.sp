pg: fk_pgood alone with the storage bank and the sensor's inverter, rail 0.2 -> 0.8 -> 0.2 V through 10 kohm
* ---------------------------------------------------------------------------
* pg.sp  power-good thresholds at 1 and 0.1 mV/us, mismatch
* ---------------------------------------------------------------------------
* The rail source VS ramps 0.2 -> 0.8 -> 0.2 V at 1 mV/us, then again at 0.1 mV/us, through RS = 10 kohm
* into the bank (fk_bank) that the detector watches; PG drives one sg13g2_inv_1, the sensor's input.
* Each run writes its waveform (time, v(vout), v(pg)) to the run folder: pg_1.dat (1 mV/us) and pg_01.dat
* (0.1 mV/us). The post script scripts/pgmeas.tcl reads them: rise = lowest rail above 0.2 V with
* PG > VOUT/2 on the way up, fall = highest rail above 0.2 V with PG < VOUT/2 on the way down, both read at
* v(vout) (the cell's own rail, after RS); hysteresis = rise - fall.
* maxstep: the rail moves 0.5 mV a step at most at either rate (0.5 us at 1 mV/us, 5 us at 0.1 mV/us); the
* crossing is interpolated between steps, and the solver shortens the step where PG switches.
XDUT vout 0 pg fk_pgood
XB vout 0 fk_bank
XI pgb pg vout 0 sg13g2_inv_1
CPGB pgb 0 2f
VS vs 0 PWL(0 0.2 20u 0.2 620u 0.8 640u 0.8 1240u 0.2 1260u 0.2)
RS vs vout 10k
.save v(vout) v(pg)
.control
set wr_vecnames
set wr_singlescale
tran 0.5u 1260u 0 0.5u
wrdata pg_1.dat v(vout) v(pg)
alter @VS[pwl] = [ 0 0.2 200u 0.2 6.2m 0.8 6.4m 0.8 12.4m 0.2 12.6m 0.2 ]
tran 5u 12.6m 0 5u
wrdata pg_01.dat v(vout) v(pg)
.endc
.end
