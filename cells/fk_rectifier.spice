* fk_rectifier: the Fukar rectifier, N = 2 cross-coupled differential-drive stages in series
* (a charge-pump multiplier): VL(1) = GND, VH(k) = VL(k+1), VH(N) = VOUT.
* N = 2: per stage the gate drive is the whole differential pin amplitude A, and a stage lifts its rail
* by about A less its drops; two stages reach 0.75 V at 4.5 uA with A ~ 0.53 V at typ (held-rail block
* run), where the sg13_lv devices (threshold ~0.45-0.5 V) conduct well. Three or more stages lower A below
* threshold, where the conduction falls ~10x per 85 mV; one stage puts ~1.2 V of gate drive on a device at
* +5 dBm. The sweep behind this choice is `make om` (docs/om.md).
* M1 is the node between the stages; its wire load is an estimate (the kit's cparasitic), removed once drawn.
.subckt fk_rectifier RFP RFN VOUT GND
X1 RFP RFN GND M1 GND fk_rect_stage
X2 RFP RFN M1 VOUT GND fk_rect_stage
XCW1 M1 GND cparasitic c=5f
.ends fk_rectifier
