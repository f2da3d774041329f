* fk_harvester: the Fukar IP's top level.
* RFP RFN: the balanced RF input from the antenna's match. VOUT: the rail. PG: power-good (full swing, at VOUT
* when high). TAPA TAPB: the limiter's taps (open by default; strapping them gives other clamp levels).
* Blocks: the rectifier, the storage bank, the shunt limiter and the power-good detector, all on VOUT.
* XCW1: estimated wiring of the VOUT rail between the four blocks (the kit's cparasitic), removed once drawn.
.include fk_rectifier.spice
.subckt fk_harvester RFP RFN VOUT PG TAPA TAPB GND
XR RFP RFN VOUT GND fk_rectifier
XB VOUT GND fk_bank
XL VOUT GND TAPA TAPB fk_limiter
XP VOUT GND PG fk_pgood
XCW1 VOUT GND cparasitic c=20f
.ends fk_harvester
