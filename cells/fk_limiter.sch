v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fk_limiter: shunt overvoltage limiter of the rail VOUT} -40 -760 0 0 0.35 0.35 {}
T {The DC path sets the clamp level; a fast path lifts the shunt gate NG on the arrival of a field (doc/notes/limiter-*.md).
DC path: D1 over D2 (diode-connected lv PMOS, bulks at their sources) carry a current that rises steeply with VOUT. MM1 and MM2,
two units of D1, copy it into the rhigh string R1A+R1+RT+R2 on NG, so NG = I x R grows exponentially with VOUT. PK (gate at GND)
sinks NG with its off-state current, which tracks the diodes over the corners; CK kicks its source below GND when the rail falls,
so NG empties within ~20 ns when a field stops (RK returns SK to GND).
Fast path: D3 (hv PMOS) over D4 is a steeper sensor; MF1-MF12, twelve units of D3, copy its current into RY, and CY couples the
swing of Y onto NG. CY blocks DC, so the clamp level is the DC path's. PB and PY weaken the fast path at fast_hot.
Shunt: MS with RS in its source. RS limits the loop's transconductance at high shunt currents, so the clamp loop on the
200 pF bank keeps >= 45 degrees of phase margin (benches/lim_loop.sp); it lifts the 0.5 mA clamp level by ~40 mV (slow_cold).
Taps (both open by default): TAPA is the source of MA, a weaker mirror unit (0.2 um wide): TAPA to VOUT adds it (clamp 35 mV lower at typ).
TAPB is the gate of MT, which shorts RT (500 um of the 4000 um string): TAPB to VOUT lifts the clamp 20 mV. PT and PA hold TAPB and TAPA low when
they are open. A strap to GND, or TAPA to TAPB, leaves MA and MT off: the clamp moves by less than 0.1 mV (benches/lim_taps.sp).} -40 -720 0 0 0.2 0.2 {}
C {iopin.sym} -20 -300 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -20 -270 0 0 {name=p2 lab=GND}
C {iopin.sym} -20 -240 0 0 {name=p3 lab=TAPA}
C {iopin.sym} -20 -210 0 0 {name=p4 lab=TAPB}
T {D1, D2: lv PMOS 0.5 um / 20 um: long for the least threshold spread; ~6 nA at 0.75 V typ.
MM1, MM2: two units of D1 (mirror ratio 2, each its own instance so each has its own mismatch draw).
MA: tap unit, 0.2 um / 20 um, source at TAPA, n-well at VOUT (so that no strap forward-biases its junctions):
it carries nothing while TAPA is open or at GND. PA, like PT, holds TAPA at GND when it is open (left
floating, TAPA rose to 0.42 V at ff with wcs passives, 70 C).} 0 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=D1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=M}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=M}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=D2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=M}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 40 0 0 {name=MM1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 10 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 220 40 0 0 {name=l10 lab=M}
C {lab_pin.sym} 260 70 0 1 {name=l11 lab=NG}
C {lab_pin.sym} 260 40 0 1 {name=l12 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MM2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l13 lab=VOUT}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=M}
C {lab_pin.sym} 260 230 0 1 {name=l15 lab=NG}
C {lab_pin.sym} 260 200 0 1 {name=l16 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 40 0 0 {name=MA l=20u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 10 0 1 {name=l17 lab=TAPA}
C {lab_pin.sym} 360 40 0 0 {name=l18 lab=M}
C {lab_pin.sym} 400 70 0 1 {name=l19 lab=NG}
C {lab_pin.sym} 400 40 0 1 {name=l20 lab=VOUT}
T {R1A + R1 + RT + R2: rhigh 0.5 um wide, 100 + 2400 + 500 + 1000 um (~11 MOhm typ): with the mirror's
copy, NG reaches the shunt's threshold at ~40 nA. R1A is the first 100 um drawn as its own instance, so the
kit's model puts ~5 fF, not ~140 fF, of the string's plate capacitance on NG.
MT: lv NMOS 1 um / 0.5 um, shorts RT when TAPB is at VOUT. PT: lv NMOS 0.3 um / 1 um, gate at GND: its
off-state current (pA) holds TAPB, and so MT's gate, at GND when TAPB is open.} 480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 40 0 0 {name=R1A w=0.5e-6 l=100e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 10 0 1 {name=l21 lab=NG}
C {lab_pin.sym} 520 70 0 1 {name=l22 lab=RS1}
C {sg13g2_pr/rhigh.sym} 600 40 0 0 {name=R1 w=0.5e-6 l=2400e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 10 0 1 {name=l23 lab=RS1}
C {lab_pin.sym} 600 70 0 1 {name=l24 lab=SB}
C {sg13g2_pr/rhigh.sym} 680 40 0 0 {name=RT w=0.5e-6 l=500e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 10 0 1 {name=l25 lab=SB}
C {lab_pin.sym} 680 70 0 1 {name=l26 lab=ST}
C {sg13g2_pr/rhigh.sym} 760 40 0 0 {name=R2 w=0.5e-6 l=1000e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 10 0 1 {name=l27 lab=ST}
C {lab_pin.sym} 760 70 0 1 {name=l28 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MT l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l29 lab=SB}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=TAPB}
C {lab_pin.sym} 580 230 0 1 {name=l31 lab=ST}
C {lab_pin.sym} 580 200 0 1 {name=l32 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=PT l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l33 lab=TAPB}
C {lab_pin.sym} 680 200 0 0 {name=l34 lab=GND}
C {lab_pin.sym} 720 230 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 720 200 0 1 {name=l36 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=PA l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l37 lab=TAPA}
C {lab_pin.sym} 360 200 0 0 {name=l38 lab=GND}
C {lab_pin.sym} 400 230 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 400 200 0 1 {name=l40 lab=GND}
T {PK: lv NMOS 32 um / 1 um (2 fingers), gate at GND: its off-state current
sets the fast_hot trip (~1.05 V); 1 um for the lowest threshold spread.
RK: rhigh 0.5 um x 200 um (~0.6 MOhm) returns SK to GND.
CK1-CK4: 3 pF in four 22.35 um cmim units (Magic's generator draws
at most 30 um), the kick: it must take NG's charge while SK stays below GND.} 880 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 40 0 0 {name=PK l=1u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 10 0 1 {name=l41 lab=NG}
C {lab_pin.sym} 900 40 0 0 {name=l42 lab=GND}
C {lab_pin.sym} 940 70 0 1 {name=l43 lab=SK}
C {lab_pin.sym} 940 40 0 1 {name=l44 lab=GND}
C {sg13g2_pr/rhigh.sym} 1040 40 0 0 {name=RK w=0.5e-6 l=200e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 10 0 1 {name=l45 lab=SK}
C {lab_pin.sym} 1040 70 0 1 {name=l46 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1140 40 0 0 {name=CK1 model=cap_cmim w=22.35e-6 l=22.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 10 0 1 {name=l300 lab=SK}
C {lab_pin.sym} 1140 70 0 1 {name=l301 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1200 40 0 0 {name=CK2 model=cap_cmim w=22.35e-6 l=22.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 10 0 1 {name=l302 lab=SK}
C {lab_pin.sym} 1200 70 0 1 {name=l303 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1260 40 0 0 {name=CK3 model=cap_cmim w=22.35e-6 l=22.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 10 0 1 {name=l304 lab=SK}
C {lab_pin.sym} 1260 70 0 1 {name=l305 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1320 40 0 0 {name=CK4 model=cap_cmim w=22.35e-6 l=22.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l306 lab=SK}
C {lab_pin.sym} 1320 70 0 1 {name=l307 lab=VOUT}
T {MS: shunt, lv NMOS 40 um / 0.13 um, 10 fingers of 4 um: the halo of the shortest channel gives the
highest threshold, so the least off-state leak for > 1 mA at 1.15 V slow_cold.
RS: rppd 3 um x 4 um: source degeneration for the loop's phase margin (3 um wide for 1 mA); 4 um long: the least that holds 45 degrees at slow_cold.} 0 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MS l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l49 lab=VOUT}
C {lab_pin.sym} 80 440 0 0 {name=l50 lab=NG}
C {lab_pin.sym} 120 470 0 1 {name=l51 lab=SS}
C {lab_pin.sym} 120 440 0 1 {name=l52 lab=GND}
C {sg13g2_pr/rppd.sym} 220 440 0 0 {name=RS w=3e-6 l=4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 410 0 1 {name=l53 lab=SS}
C {lab_pin.sym} 220 470 0 1 {name=l54 lab=GND}
T {Drawn in layout/fk_limiter.tcl: the wire and plate loads come from the extraction, so the schematic carries none.
Junction areas: the kit's model computes them here (as = 0); the extraction gives the drawn ones.} 400 330 0 0 0.2 0.2 {}
T {D3: hv PMOS 1 um / 0.45 um over D4: lv PMOS 0.3 um / 2 um (own n-well at TH): the hv device's higher threshold keeps
the pair in weak inversion up to ~1.1 V (~4 nA at 0.75 V typ, ~30x that at 1.05 V); short hv channel: little gate charge on TH.
MF1-MF12: twelve units of D3, each its own instance: 12 x D3 into RY, ~48 nA at 0.75 V typ, ~1 uA at 1.05 V.} 0 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 700 0 0 {name=D3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l73 lab=VOUT}
C {lab_pin.sym} 80 700 0 0 {name=l74 lab=TH}
C {lab_pin.sym} 120 730 0 1 {name=l75 lab=TH}
C {lab_pin.sym} 120 700 0 1 {name=l76 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 860 0 0 {name=D4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l77 lab=TH}
C {lab_pin.sym} 80 860 0 0 {name=l78 lab=GND}
C {lab_pin.sym} 120 890 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 120 860 0 1 {name=l80 lab=TH}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1020 0 0 {name=MF1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 990 0 1 {name=l81 lab=VOUT}
C {lab_pin.sym} 80 1020 0 0 {name=l82 lab=TH}
C {lab_pin.sym} 120 1050 0 1 {name=l83 lab=Y}
C {lab_pin.sym} 120 1020 0 1 {name=l84 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 210 1020 0 0 {name=MF2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 990 0 1 {name=l85 lab=VOUT}
C {lab_pin.sym} 190 1020 0 0 {name=l86 lab=TH}
C {lab_pin.sym} 230 1050 0 1 {name=l87 lab=Y}
C {lab_pin.sym} 230 1020 0 1 {name=l88 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1020 0 0 {name=MF3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 1 {name=l89 lab=VOUT}
C {lab_pin.sym} 300 1020 0 0 {name=l90 lab=TH}
C {lab_pin.sym} 340 1050 0 1 {name=l91 lab=Y}
C {lab_pin.sym} 340 1020 0 1 {name=l92 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 1020 0 0 {name=MF4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 450 990 0 1 {name=l93 lab=VOUT}
C {lab_pin.sym} 410 1020 0 0 {name=l94 lab=TH}
C {lab_pin.sym} 450 1050 0 1 {name=l95 lab=Y}
C {lab_pin.sym} 450 1020 0 1 {name=l96 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1020 0 0 {name=MF5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 990 0 1 {name=l97 lab=VOUT}
C {lab_pin.sym} 520 1020 0 0 {name=l98 lab=TH}
C {lab_pin.sym} 560 1050 0 1 {name=l99 lab=Y}
C {lab_pin.sym} 560 1020 0 1 {name=l100 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 1020 0 0 {name=MF6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 990 0 1 {name=l101 lab=VOUT}
C {lab_pin.sym} 630 1020 0 0 {name=l102 lab=TH}
C {lab_pin.sym} 670 1050 0 1 {name=l103 lab=Y}
C {lab_pin.sym} 670 1020 0 1 {name=l104 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1020 0 0 {name=MF7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 990 0 1 {name=l105 lab=VOUT}
C {lab_pin.sym} 740 1020 0 0 {name=l106 lab=TH}
C {lab_pin.sym} 780 1050 0 1 {name=l107 lab=Y}
C {lab_pin.sym} 780 1020 0 1 {name=l108 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1180 0 0 {name=MF8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1150 0 1 {name=l109 lab=VOUT}
C {lab_pin.sym} 80 1180 0 0 {name=l110 lab=TH}
C {lab_pin.sym} 120 1210 0 1 {name=l111 lab=Y}
C {lab_pin.sym} 120 1180 0 1 {name=l112 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 210 1180 0 0 {name=MF9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1150 0 1 {name=l113 lab=VOUT}
C {lab_pin.sym} 190 1180 0 0 {name=l114 lab=TH}
C {lab_pin.sym} 230 1210 0 1 {name=l115 lab=Y}
C {lab_pin.sym} 230 1180 0 1 {name=l116 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1180 0 0 {name=MF10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1150 0 1 {name=l117 lab=VOUT}
C {lab_pin.sym} 300 1180 0 0 {name=l118 lab=TH}
C {lab_pin.sym} 340 1210 0 1 {name=l119 lab=Y}
C {lab_pin.sym} 340 1180 0 1 {name=l120 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 1180 0 0 {name=MF11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 450 1150 0 1 {name=l121 lab=VOUT}
C {lab_pin.sym} 410 1180 0 0 {name=l122 lab=TH}
C {lab_pin.sym} 450 1210 0 1 {name=l123 lab=Y}
C {lab_pin.sym} 450 1180 0 1 {name=l124 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1180 0 0 {name=MF12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1150 0 1 {name=l125 lab=VOUT}
C {lab_pin.sym} 520 1180 0 0 {name=l126 lab=TH}
C {lab_pin.sym} 560 1210 0 1 {name=l127 lab=Y}
C {lab_pin.sym} 560 1180 0 1 {name=l128 lab=VOUT}
T {RY: rhigh 0.5 um x 300 um (~0.8 MOhm): Y = MF's current x RY, ~0.03 V at 0.75 V and ~0.8 V at 1.0 V typ (DC).
CY: 0.34 pF cmim (15 um square, bottom plate on Y): couples Y's swing onto NG.
CT: 0.12 pF cmim (9 um square) from TH to GND: TH's divider follows VOUT/2 on a fast edge, so MF sees the step.} 900 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 940 700 0 0 {name=RY w=0.5e-6 l=300e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 670 0 1 {name=l129 lab=Y}
C {lab_pin.sym} 940 730 0 1 {name=l130 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1040 700 0 0 {name=CY model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 670 0 1 {name=l131 lab=NG}
C {lab_pin.sym} 1040 730 0 1 {name=l132 lab=Y}
C {sg13g2_pr/cap_cmim.sym} 1140 700 0 0 {name=CT model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 670 0 1 {name=l133 lab=TH}
C {lab_pin.sym} 1140 730 0 1 {name=l134 lab=GND}
T {PB: lv PMOS 100 um / 0.13 um (10 fingers), gate and source at VOUT, drain TH: ~2 nA off-state at typ,
~0.09 uA at fast_hot, where it lifts TH and cuts MF's current.
PY: lv NMOS 90 um / 0.5 um (9 fingers), gate at GND: ~15 nA off-state at typ, 0.3-1.2 uA at fast_hot, where it holds Y
down below ~0.85 V, so a cold start at fast_hot is not slowed (lim vstart15_v). 0.5 um: most off-current per um.} 900 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 960 0 0 {name=PB l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l135 lab=VOUT}
C {lab_pin.sym} 920 960 0 0 {name=l136 lab=VOUT}
C {lab_pin.sym} 960 990 0 1 {name=l137 lab=TH}
C {lab_pin.sym} 960 960 0 1 {name=l138 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=PY l=0.5u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l139 lab=Y}
C {lab_pin.sym} 1060 960 0 0 {name=l140 lab=GND}
C {lab_pin.sym} 1100 990 0 1 {name=l141 lab=GND}
C {lab_pin.sym} 1100 960 0 1 {name=l142 lab=GND}
