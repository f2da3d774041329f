v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fk_limiter: shunt overvoltage limiter of the rail VOUT} -40 -720 0 0 0.35 0.35 {}
T {Two paths drive the shunt gate NG (doc/notes/limiter-window.md, limiter-dynamics.md).
DC path: D1 over D2 (diode-connected lv PMOS, each bulk at its own source) carry a current that rises exponentially with
VOUT; MM copies D1's current into the rhigh string R1A+R1+R2, so NG = I x R grows exponentially with VOUT (gain >> 1)
instead of being taken off the diodes' voltage as in a plain series stack. PK, gate at GND, sinks NG with its off-state
current, which tracks the diodes' corner: it holds the trip near 1 V from slow_cold to fast_hot. CK kicks PK's source
below GND when the rail falls, so PK empties NG within ~10 ns when a strong field stops; RK returns it to GND.
Fast path (arrival of a field): D3 (hv PMOS) over D4 (lv PMOS) is a steeper, faster sensor (~4 nA at 0.75 V typ,
~30x that at 1.05 V); MF copies D3's current into RY, so Y is 0.03 V at 0.75 V, 0.16 V at 0.85 V and VOUT at 1.05 V
(typ, DC), and CY couples that swing onto NG. CY blocks DC: the trip stays the DC path's. Below ~0.85 V (typ) Y
hardly moves, so a rail rising at any rate does not lift NG (no slew clamp, unlike a cmim from VOUT to NG). PB and PY (lv off-state
currents, gate at source) weaken the fast path at fast_hot, where the hv sensor is ~20x stronger: PB lifts TH, PY pulls Y.
CT balances TH's capacitive divider (MF's and D3's gate caps to VOUT against D4's and CT to GND) so TH follows VOUT/2 on fast edges.
TAPA = D1/D2 midpoint, TAPB = a point on the rhigh string; the default is both open. TAPA strapped to VOUT turns
the DC path off and TAPB strapped to GND lowers its trip; neither reaches the fast path.} -40 -680 0 0 0.22 0.22 {}
C {iopin.sym} -20 -300 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -20 -270 0 0 {name=p2 lab=GND}
C {iopin.sym} -20 -240 0 0 {name=p3 lab=TAPA}
C {iopin.sym} -20 -210 0 0 {name=p4 lab=TAPB}
T {D1, D2: lv PMOS 0.5 um / 20 um, MM: 1 um / 20 um (mirror ratio 2): long for the least threshold spread and
mirror matching; the stack carries ~5 nA at 0.75 V typ, MM ~10 nA, and MM's copy at the trip (~0.1 uA into 12 MOhm)
sets NG near 1 V. D2 in its own n-well at TAPA. Half-width diodes save 5 nA of the 80 nA budget; they only set DC.} 0 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=D1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=TAPA}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=TAPA}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=D2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=TAPA}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=TAPA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=MM l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 280 40 0 0 {name=l10 lab=TAPA}
C {lab_pin.sym} 320 70 0 1 {name=l11 lab=NG}
C {lab_pin.sym} 320 40 0 1 {name=l12 lab=VOUT}
T {R1A + R1 + R2: rhigh 0.5 um wide, 100 + 2900 + 1000 um (~12 MOhm typ): with MM's copy, NG reaches the shunt's
threshold at ~40 nA. R1A is the first 100 um of the meander drawn as its own instance, so the kit's model (which
lumps each instance's plate capacitance at its ends) puts ~5 fF, not ~140 fF, of the string's capacitance on NG.} 440 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 40 0 0 {name=R1A w=0.5e-6 l=100e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 10 0 1 {name=l13 lab=NG}
C {lab_pin.sym} 500 70 0 1 {name=l14 lab=RS1}
C {sg13g2_pr/rhigh.sym} 600 40 0 0 {name=R1 w=0.5e-6 l=2900e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 10 0 1 {name=l15 lab=RS1}
C {lab_pin.sym} 600 70 0 1 {name=l16 lab=TAPB}
C {sg13g2_pr/rhigh.sym} 700 40 0 0 {name=R2 w=0.5e-6 l=1000e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 10 0 1 {name=l17 lab=TAPB}
C {lab_pin.sym} 700 70 0 1 {name=l18 lab=GND}
T {PK: lv NMOS 32 um / 1 um (2 fingers), gate at GND: its off-state current
sets the fast_hot trip (~1.05 V); 1 um for the lowest threshold spread.
RK: rhigh 0.5 um x 200 um (~0.6 MOhm) returns SK to GND.
CK: 3 pF cmim (44.7 um square), the kick: it must take NG's
charge while SK stays below GND.} 800 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 40 0 0 {name=PK l=1u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 10 0 1 {name=l19 lab=NG}
C {lab_pin.sym} 820 40 0 0 {name=l20 lab=GND}
C {lab_pin.sym} 860 70 0 1 {name=l21 lab=SK}
C {lab_pin.sym} 860 40 0 1 {name=l22 lab=GND}
C {sg13g2_pr/rhigh.sym} 960 40 0 0 {name=RK w=0.5e-6 l=200e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 10 0 1 {name=l23 lab=SK}
C {lab_pin.sym} 960 70 0 1 {name=l24 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1060 40 0 0 {name=CK model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l25 lab=SK}
C {lab_pin.sym} 1060 70 0 1 {name=l26 lab=VOUT}
T {MS: shunt, lv NMOS 40 um / 0.13 um, 10 fingers of 4 um: the halo of the shortest channel gives the
highest threshold, so the least off-state leak for > 3 mA at 1.15 V slow_cold.} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MS l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l27 lab=VOUT}
C {lab_pin.sym} 80 440 0 0 {name=l28 lab=NG}
C {lab_pin.sym} 120 470 0 1 {name=l29 lab=GND}
C {lab_pin.sym} 120 440 0 1 {name=l30 lab=GND}
T {D3: hv PMOS 1 um / 0.45 um over D4: lv PMOS 0.3 um / 2 um (own n-well at TH): the hv device's higher threshold keeps
the pair in weak inversion up to ~1.1 V (~4 nA at 0.75 V typ, ~30x that at 1.05 V); short hv channel: little gate charge on TH.
MF: hv PMOS 12 um / 0.45 um (12 fingers of D3's size): 12 x D3 into RY, ~50 nA at 0.75 V typ, ~1 uA at 1.05 V.} 0 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 700 0 0 {name=D3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l31 lab=VOUT}
C {lab_pin.sym} 80 700 0 0 {name=l32 lab=TH}
C {lab_pin.sym} 120 730 0 1 {name=l33 lab=TH}
C {lab_pin.sym} 120 700 0 1 {name=l34 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 860 0 0 {name=D4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l35 lab=TH}
C {lab_pin.sym} 80 860 0 0 {name=l36 lab=GND}
C {lab_pin.sym} 120 890 0 1 {name=l37 lab=GND}
C {lab_pin.sym} 120 860 0 1 {name=l38 lab=TH}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MF l=0.45u w=12u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l39 lab=VOUT}
C {lab_pin.sym} 280 700 0 0 {name=l40 lab=TH}
C {lab_pin.sym} 320 730 0 1 {name=l41 lab=Y}
C {lab_pin.sym} 320 700 0 1 {name=l42 lab=VOUT}
T {RY: rhigh 0.5 um x 300 um (~0.8 MOhm): Y = MF's current x RY, ~0.03 V at 0.75 V and ~0.8 V at 1.0 V typ (DC).
CY: 0.34 pF cmim (15 um square, bottom plate on Y): couples Y's swing onto NG (NG ~0.2 pF with the shunt gate).
CT: 0.12 pF cmim (9 um square) from TH to GND: TH's divider follows VOUT/2 on a fast edge, so MF sees the step.} 440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 700 0 0 {name=RY w=0.5e-6 l=300e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 670 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 500 730 0 1 {name=l44 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CY model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l45 lab=NG}
C {lab_pin.sym} 600 730 0 1 {name=l46 lab=Y}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=CT model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l47 lab=TH}
C {lab_pin.sym} 700 730 0 1 {name=l48 lab=GND}
T {PB: lv PMOS 100 um / 0.13 um (10 fingers), gate and source at VOUT, drain TH: ~2 nA of off-state current
at typ but ~0.09 uA at fast_hot, which lifts TH there and cuts MF's current (fast_hot leak 0.67 -> 0.45 uA in a sizing run).
PY: lv NMOS 90 um / 0.5 um (9 fingers), gate at GND: ~15 nA off-state at typ, 0.3-1.2 uA at fast_hot, where it holds Y
down below ~0.85 V, so a cold start at fast_hot is not slowed (lim vstart15_v). 0.5 um: most off-current per um.} 800 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 700 0 0 {name=PB l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l49 lab=VOUT}
C {lab_pin.sym} 820 700 0 0 {name=l50 lab=VOUT}
C {lab_pin.sym} 860 730 0 1 {name=l51 lab=TH}
C {lab_pin.sym} 860 700 0 1 {name=l52 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 700 0 0 {name=PY l=0.5u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l53 lab=Y}
C {lab_pin.sym} 1020 700 0 0 {name=l54 lab=GND}
C {lab_pin.sym} 1060 730 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 1060 700 0 1 {name=l56 lab=GND}
T {Estimated wire and plate loads (the kit's cparasitic), removed once the limiter is drawn: C1 5 fF on NG,
C2 3 fF on TAPA, C3 3 fF on SK, C5 3 fF on TH; C6 13 fF on Y (wire + CY's bottom plate, ~3%);
C4: CK's bottom plate on VOUT, ~3% of 3 pF (90 fF). Junction areas: the kit's model computes them (as = 0).} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 440 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l57 lab=NG}
C {lab_pin.sym} 340 470 0 1 {name=l58 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 440 440 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l59 lab=TAPA}
C {lab_pin.sym} 440 470 0 1 {name=l60 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 540 440 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l61 lab=SK}
C {lab_pin.sym} 540 470 0 1 {name=l62 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 640 440 0 0 {name=C4 model=cparasitic C=90f spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l63 lab=VOUT}
C {lab_pin.sym} 640 470 0 1 {name=l64 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 740 440 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l65 lab=TH}
C {lab_pin.sym} 740 470 0 1 {name=l66 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 840 440 0 0 {name=C6 model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} 840 410 0 1 {name=l67 lab=Y}
C {lab_pin.sym} 840 470 0 1 {name=l68 lab=GND}
