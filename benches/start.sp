start: the whole harvester from an empty rail at 0 dBm available, 4 uA load switched on by PG
* Every capacitor starts empty (the operating point with no RF is 0 V everywhere). The RF arrives with a 10 ns
* edge at t = 0 and stays. The sensor's 4 uA is drawn only while PG is high (benches/sensor.sp, sw = 1).
* At the end (the last 50 RF cycles of 4 us) the deck prints vend_v (average VOUT), pgend_ratio (lowest
* PG/VOUT) and load_share (average share of the 4 uA drawn); scripts/post.tcl start gives
* held_v = vend_v if PG is high and the load on, else 0.
.include benches/harness.sp
XS RFP RFN ENV fk_rfsource pav=1e-3 freq=915e6
VENV ENV 0 PWL(0 0 10n 1)
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL VOUT PG 0 fk_sensor iload=4e-6 sw=1
.control
let per = 1/915e6
let tend = 4e-6
let tfrom = tend - 50*per
let dt = per/50
save v(vout) v(pg)
tran $&dt $&tend 0 $&dt
let pgr = v(pg)/v(vout)
let share = tanh(v(vout)/0.02)*0.5*(1 + tanh((v(pg) - 0.5*v(vout))/0.02))
meas tran vend_v avg v(vout) from=$&tfrom to=$&tend
meas tran pgend_ratio min pgr from=$&tfrom to=$&tend
meas tran load_share avg share from=$&tfrom to=$&tend
.endc
.end
