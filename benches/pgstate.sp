* ---------------------------------------------------------------------------
* pgstate.sp  power-good detector's PG-high state at a 0.75 V rail
* ---------------------------------------------------------------------------
* .nodeset values for the detector's inner nodes, so that a precharged bench starts from the detector's real
* steady state (review R3); never .ic inside fk_pgood. Benches name the harvester XH. The PG net itself is a
* port of the harvester: the bench that includes this file sets its own PG node near VOUT.
* Values: fk_pgood alone with the bank and the sensor's inverter, typ, schematic, rail ramped 0 -> 0.75 V over
* 1 ms through 10 kohm and held 2 ms (rail 0.748 V, PG 0.748 V): the divider at k/6 of the rail, M at half of
* it, X low, Z at the rail (MSW off), B at GND (no slope).
.nodeset v(xh.xp.n1)=0.125 v(xh.xp.tap)=0.250 v(xh.xp.n3)=0.374 v(xh.xp.n4)=0.499 v(xh.xp.n5)=0.624
.nodeset v(xh.xp.x)=0.096 v(xh.xp.y)=0.431 v(xh.xp.s)=0.094 v(xh.xp.z)=0.748 v(xh.xp.b)=0 v(xh.xp.m)=0.374
