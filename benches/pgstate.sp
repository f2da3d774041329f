* pgstate: the power-good detector's state with its rail held (review R3): .nodeset values for its inner
* nodes in the PG-high state at a 0.75 V rail, so that a precharged bench starts from the detector's real
* steady state; never .ic inside fk_pgood. Benches name the harvester XH.
* Values: fk_pgood alone on a rail ramped to 0.75 V through 10 kohm and held, typ, schematic (the divider
* sits at k/6 of the rail, X low, PG at the rail). The PG net itself is a port of the harvester: the
* bench that includes this file sets its own PG node near VOUT.
.nodeset v(xh.xp.n1)=0.125 v(xh.xp.tap)=0.250 v(xh.xp.n3)=0.375 v(xh.xp.n4)=0.500 v(xh.xp.n5)=0.625
.nodeset v(xh.xp.x)=0.100 v(xh.xp.y)=0.438 v(xh.xp.s)=0.099
