v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fk_limiter: shunt overvoltage limiter of the rail VOUT} -40 -620 0 0 0.35 0.35 {}
T {D1 over D2 (diode-connected lv PMOS, each bulk at its own source) carry a current that rises exponentially with VOUT.
MM, D1's mirror, copies it into the rhigh string R1+R2, so NG = I x R grows exponentially with VOUT (gain >> 1 above
a few thermal voltages) and is not taken off the diodes' own voltage as in a plain series stack, whose gate gain stays
below 1 (docs/notes/limiter-window.md). MS sinks the rail current. PK, gate at GND, pulls NG down with its off-state
current, which tracks exp(-Vth/nVt) like the diodes' current: it holds NG low at fast_hot, where the stack conducts
most, and is negligible at slow_cold (R1 of the review). CK kicks PK's source below GND when the rail falls, so PK
empties NG within ~10 ns when a strong field stops; RK returns the source to GND. CC couples a rising rail onto NG.
TAPA = diode midpoint, TAPB = a point on the rhigh string; the default is both open. TAPA strapped to VOUT turns
the mirror off and disables the clamp.} -40 -580 0 0 0.22 0.22 {}
C {iopin.sym} -20 -300 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -20 -270 0 0 {name=p2 lab=GND}
C {iopin.sym} -20 -240 0 0 {name=p3 lab=TAPA}
C {iopin.sym} -20 -210 0 0 {name=p4 lab=TAPB}
T {D1, D2, MM: 1 um / 20 um lv PMOS: long for the least threshold spread and mirror matching; W/L = 1/20 so the stack
carries ~20 nA at 0.75 V typ and the trip current (~0.1 uA into 12 MOhm) near 1 V. D2 in its own n-well at TAPA.} 0 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=D1 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=TAPA}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=TAPA}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=D2 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=TAPA}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=TAPA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=MM l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 280 40 0 0 {name=l10 lab=TAPA}
C {lab_pin.sym} 320 70 0 1 {name=l11 lab=NG}
C {lab_pin.sym} 320 40 0 1 {name=l12 lab=VOUT}
T {R1 + R2: rhigh 0.5 um wide, 3000 + 1000 um (~12 MOhm typ): with MM's copy, NG reaches the shunt's
threshold at ~40 nA; larger R lowers the leak at 0.75 V (leak x R is fixed by the trip level).} 440 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 40 0 0 {name=R1 w=0.5e-6 l=3000e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 10 0 1 {name=l13 lab=NG}
C {lab_pin.sym} 500 70 0 1 {name=l14 lab=TAPB}
C {sg13g2_pr/rhigh.sym} 600 40 0 0 {name=R2 w=0.5e-6 l=1000e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 10 0 1 {name=l15 lab=TAPB}
C {lab_pin.sym} 600 70 0 1 {name=l16 lab=GND}
T {PK: lv NMOS 32 um / 1 um (2 fingers), gate at GND: its off-state current
sets the fast_hot trip (~1.05 V); 1 um for the lowest threshold spread.
RK: rhigh 0.5 um x 200 um (~0.6 MOhm) returns SK to GND (PK's DC
current degenerates it a little). CK: 3 pF cmim (44.7 um square), the
kick: it must take NG's charge (~1.2 pF) while SK stays below GND.} 700 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 40 0 0 {name=PK l=1u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 10 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 720 40 0 0 {name=l18 lab=GND}
C {lab_pin.sym} 760 70 0 1 {name=l19 lab=SK}
C {lab_pin.sym} 760 40 0 1 {name=l20 lab=GND}
C {sg13g2_pr/rhigh.sym} 860 40 0 0 {name=RK w=0.5e-6 l=200e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 10 0 1 {name=l21 lab=SK}
C {lab_pin.sym} 860 70 0 1 {name=l22 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 960 40 0 0 {name=CK model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 10 0 1 {name=l23 lab=SK}
C {lab_pin.sym} 960 70 0 1 {name=l24 lab=VOUT}
T {MS: shunt, lv NMOS 40 um / 0.13 um, 10 fingers of 4 um: the halo of the shortest channel gives the
highest threshold, so the least off-state leak (~70 nA at 0.8 V fast_hot) for > 3 mA at 1.15 V slow_cold.} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MS l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l25 lab=VOUT}
C {lab_pin.sym} 80 440 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 120 470 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 120 440 0 1 {name=l28 lab=GND}
T {CC: 1 pF cmim from VOUT to NG (bottom plate on VOUT): a rising rail lifts NG by ~0.75 of its step.} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 440 0 0 {name=CC model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l29 lab=NG}
C {lab_pin.sym} 340 470 0 1 {name=l30 lab=VOUT}
T {Estimated wire and plate loads (the kit's cparasitic), removed once the limiter is drawn: C1 5 fF on NG,
C2 3 fF on TAPA, C3 3 fF on SK; C4: the two cmims' bottom plates on VOUT, ~3% of 4 pF (120 fF).
Junction areas: the kit's model computes them (as = 0).} 500 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 540 440 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l31 lab=NG}
C {lab_pin.sym} 540 470 0 1 {name=l32 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 640 440 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l33 lab=TAPA}
C {lab_pin.sym} 640 470 0 1 {name=l34 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 740 440 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l35 lab=SK}
C {lab_pin.sym} 740 470 0 1 {name=l36 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 840 440 0 0 {name=C4 model=cparasitic C=120f spiceprefix=X}
C {lab_pin.sym} 840 410 0 1 {name=l37 lab=VOUT}
C {lab_pin.sym} 840 470 0 1 {name=l38 lab=GND}
