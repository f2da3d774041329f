coldstart: the whole harvester from an empty rail at -15 dBm available, 4 uA load switched on by PG
* ---------------------------------------------------------------------------
* coldstart.sp  power-good rise in the harvester on a -15 dBm cold start
* ---------------------------------------------------------------------------
* Every capacitor starts empty (the operating point with no RF is 0 V everywhere); the RF arrives with a 10 ns
* edge at t = 0 and stays. The sensor's 4 uA is drawn only while PG is high (benches/sensor.sp, sw = 1).
* The run writes coldstart.dat (time, v(vout), v(pg)); scripts/coldstart.tcl reads PG's rise from it.
* Run outside CI (make coldstart): 8 us is 7,320 RF cycles at 50 steps a cycle.
.include benches/harness.sp
XS RFP RFN ENV fk_rfsource pav=31.623e-6 freq=915e6
VENV ENV 0 PWL(0 0 10n 1)
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL VOUT PG 0 fk_sensor iload=4e-6 sw=1
.control
set wr_vecnames
set wr_singlescale
let per = 1/915e6
let tend = 8e-6
let dt = per/50
save v(vout) v(pg)
tran $&dt $&tend 0 $&dt
wrdata coldstart.dat v(vout) v(pg)
meas tran vend_v avg v(vout) from=7.5u to=8u
.endc
.end
