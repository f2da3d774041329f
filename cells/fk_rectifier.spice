* fk_rectifier: the Fukar rectifier, N = 2 cross-coupled differential-drive stages in series
* (a charge-pump multiplier): VL(1) = GND, VH(k) = VL(k+1), VH(N) = VOUT.
* N = 2, stage widths x4 (NMOS 16 um, PMOS 32 um): the best worst-corner margin of the sizing sweep `make om`
* (doc/om.md, schematic): V_to 0.533 V, Rp 36.7 kohm, Cp 123 fF, P_th -24.1 dBm at typ; with the typ-tuned match
* held, +10.8 uA of surplus at 0.75 V at slow_cold (-15 dBm) and 38% efficiency at fast_hot (-10 dBm). More
* stages lower V_to only to ~0.46 V (the devices work near threshold whatever N) while Rp falls about as 1/N, so
* the threshold power rises; x4 and x6 differ by less than the sweep resolves, and x4's own capacitance is most of
* the match's tuning capacitance (review R4).
* M1 is the node between the stages; its wire load is an estimate (the kit's cparasitic), removed once drawn.
.subckt fk_rectifier RFP RFN VOUT GND
X1 RFP RFN GND M1 GND fk_rect_stage
X2 RFP RFN M1 VOUT GND fk_rect_stage
XCW1 M1 GND cparasitic c=5f
.ends fk_rectifier
