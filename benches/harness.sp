* harness: what every whole-harvester bench includes: the IP's top (and the SPICE levels under it), the balanced
* 50 ohm source with its L-match, the sensor load and the power-good detector's steady state for precharged runs.
* Benches instantiate the harvester as XH, the source as XS (node ENV scales its amplitude) and the load as XL.
.include cells/fk_harvester.spice
.include benches/rfsource.sp
.include benches/sensor.sp
.include benches/pgstate.sp
.include benches/rectstate.sp
