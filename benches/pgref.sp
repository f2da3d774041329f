pgref: fk_pgood alone with the storage bank and the sensor's inverter, rail 0 -> 0.8 V at 0.1 mV/us
* ---------------------------------------------------------------------------
* pgref.sp  power-good threshold elements settled on a slow ramp
* ---------------------------------------------------------------------------
* The detector has no reference node: its threshold is the pair's balance, VOUT (1 - k) = Vgs(MH) - Vgs(ML)
* with TAP = k VOUT. Its elements are the divider and the biased comparator. The rail ramps from 0 V at
* 0.1 mV/us through RS = 10 kohm into the bank and is held at 0.8 V; the deck writes time, v(vout), v(pg),
* v(xdut.tap) and v(xdut.x) to pgref.dat. scripts/pgmeas.tcl pgref prints ref_settle_v, the lowest rail
* from which, up to PG's rise, the tap referred to the input is within 2 mV of its ratio at the top and
* the comparator holds X above 0.9 VOUT.
* maxstep: 5 us, 0.5 mV of rail a step.
XDUT vout 0 pg fk_pgood
XB vout 0 fk_bank
XI pgb pg vout 0 sg13g2_inv_1
CPGB pgb 0 2f
VS vs 0 PWL(0 0 8m 0.8 8.4m 0.8)
RS vs vout 10k
.save v(vout) v(pg) v(xdut.tap) v(xdut.x)
.control
set wr_vecnames
set wr_singlescale
tran 5u 8.4m 0 5u
wrdata pgref.dat v(vout) v(pg) v(xdut.tap) v(xdut.x)
.endc
.end
