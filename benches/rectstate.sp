* ---------------------------------------------------------------------------
* rectstate.sp  rectifier pumps at their switching operating point
* ---------------------------------------------------------------------------
* .nodeset values for the two stages' pump nodes with the rail near 0.75 V: P and PB of each stage at the
* middle of its own span (the average level they swing about under RF), the node between the stages at half
* the rail. With no RF the cross-coupled cell is a latch, and an operating point solved from no guess can land in
* its latched state under mismatch, while a rail that the RF brought up starts from the switching state
* (doc/notes/rectifier-dc-latch.md).
* Benches name the harvester XH; a bench that starts from an empty rail solves the same operating point, where
* no latched state exists.
.nodeset v(xh.xr.x1.p)=0.19 v(xh.xr.x1.pb)=0.19 v(xh.xr.m1)=0.375
.nodeset v(xh.xr.x2.p)=0.56 v(xh.xr.x2.pb)=0.56
