* ---------------------------------------------------------------------------
* harness.sp  what every whole-harvester bench includes
* ---------------------------------------------------------------------------
* The IP's top, the balanced 50 ohm source with its L-match, the sensor load, and the start state of the
* detector and the pumps for warm benches. Benches name the harvester XH, the source XS and the load XL.
.include cells/fk_harvester.spice
.include benches/rfsource.sp
.include benches/sensor.sp
.include benches/pgstate.sp
.include benches/rectstate.sp
