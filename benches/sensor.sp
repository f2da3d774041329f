* ---------------------------------------------------------------------------
* sensor.sp  the sensor load: current and one inverter on PG
* ---------------------------------------------------------------------------
* Bench parts, not the IP. SW = 1 switches the load on by PG (above VOUT/2, smoothed over 20 mV so that the
* solver sees no step); SW = 0 keeps it on. The current fades in over the rail's first ~50 mV, as a real
* circuit draws nothing from an empty rail, so an empty rail is a solution of the operating point.
.subckt fk_sensor VOUT PG GND params: iload=4e-6 sw=0
BL   VOUT GND I = {iload} * tanh(max(v(VOUT), 0)/0.02) * ({sw} > 0.5 ? 0.5*(1 + tanh((v(PG) - 0.5*v(VOUT))/0.02)) : 1)
XI   PGB PG VOUT GND sg13g2_inv_1
CPGB PGB GND 2f
.ends fk_sensor
