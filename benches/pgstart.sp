pgstart: fk_pgood alone with the storage bank and the sensor's inverter, rail ramped from 0 V to 0.75 V
* ---------------------------------------------------------------------------
* pgstart.sp  power-good start-up at the slopes of real cold starts
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- detector, bank, sensor input
XDUT vout 0 pg fk_pgood
XB vout 0 fk_bank
XI pgb pg vout 0 sg13g2_inv_1
CPGB pgb 0 2f

* ---------------------------------------------------------------- rail
* RS is small (RS x 220 pF = 2.2 ns), so that v(vout), the cell's own rail, ramps at the source's slope.
* Ramps 0 -> 0.75 V: 0.2 us (3.8 V/us, beyond a +5 dBm cold start, 2.7 V/us at typ), 0.5 us (0 dBm,
* 1.4 V/us), 1, 3 and 10 us (-10 to -20 dBm), 100 us and 1 ms (a slow supply). Each run writes time, v(vout),
* v(pg) to pgstart_TAG.dat; scripts/pgmeas.tcl prints rise_TAG_v for each and rise_v, the worst.
* maxstep: ramp / 400 (under 2 mV of rail a step), 1 us at most.
VS vs 0 PWL(0 0 0.2u 0.75 2.3u 0.75)
RS vs vout 10
.save v(vout) v(pg)
.control
set wr_vecnames
set wr_singlescale

* 0.2 us
tran 0.5n 2.3u 0 0.5n
wrdata pgstart_200n.dat v(vout) v(pg)

* 0.5 us
alter @VS[pwl] = [ 0 0 0.5u 0.75 2.7u 0.75 ]
tran 1.25n 2.7u 0 1.25n
wrdata pgstart_500n.dat v(vout) v(pg)

* 1 us
alter @VS[pwl] = [ 0 0 1u 0.75 3.3u 0.75 ]
tran 2.5n 3.3u 0 2.5n
wrdata pgstart_1u.dat v(vout) v(pg)

* 3 us
alter @VS[pwl] = [ 0 0 3u 0.75 6u 0.75 ]
tran 7.5n 6u 0 7.5n
wrdata pgstart_3u.dat v(vout) v(pg)

* 10 us
alter @VS[pwl] = [ 0 0 10u 0.75 15u 0.75 ]
tran 25n 15u 0 25n
wrdata pgstart_10u.dat v(vout) v(pg)

* 100 us
alter @VS[pwl] = [ 0 0 100u 0.75 132u 0.75 ]
tran 0.25u 132u 0 0.25u
wrdata pgstart_100u.dat v(vout) v(pg)

* 1 ms
alter @VS[pwl] = [ 0 0 1m 0.75 1.302m 0.75 ]
tran 1u 1.302m 0 1u
wrdata pgstart_1m.dat v(vout) v(pg)
.endc
.end
