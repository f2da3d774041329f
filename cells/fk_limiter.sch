v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fk_limiter: shunt overvoltage limiter of the rail VOUT} -40 -560 0 0 0.35 0.35 {}
T {A DC path (diode pair, mirror, rhigh string) and a threshold-difference comparator both drive the gate NG of the shunt MS.
The comparator's tail rests at a fixed share of the DC path's current and follows the rail's slope, so the comparator holds
the clamp at 0.96-1.03 V over the corners and lifts NG within tens of ns of an arrival, also when the rail rests near the
clamp. Taps (open by default): TAPA to VOUT lowers the clamp, TAPB to VOUT raises it, both together sit between; a strap to
GND, or TAPA to TAPB, is the default. doc/notes/limiter-comparator.md gives the runs.
Drawn in layout/fk_limiter.tcl: the wire and plate loads come from the extraction, so the schematic carries none.
Junction areas: the kit's sg13_lv and sg13_hv models compute them (as = 0).} -40 -520 0 0 0.2 0.2 {}
C {iopin.sym} -20 -300 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -20 -270 0 0 {name=p2 lab=GND}
C {iopin.sym} -20 -240 0 0 {name=p3 lab=TAPA}
C {iopin.sym} -20 -210 0 0 {name=p4 lab=TAPB}
T {DC path (the specification's family): D1 over D2, diode-connected lv PMOS (bulks at their sources), carry a current
that rises steeply with VOUT; MM1 and MM2, two units of D1, copy it into the rhigh string R1A+R1+RT+R2 (~11 MOhm typ) on NG.
D1, D2, MM1, MM2: 0.15 um / 6 um: the mirror gate M carries small gates, so M is no 1 us pole in the clamp loop.
MA (0.15 um / 7 um, source TAPA): TAPA to VOUT adds it to the copy. MT (1 um / 0.5 um, gate TAPB) shorts RT (500 of 4000 um)
with TAPB at VOUT. PT (0.3 um / 1 um, gate at GND) holds an open TAPB low. PA (0.3 um / 1 um) has its gate on NG: with
the shunt on, MA conducts backwards from NG into an open TAPA, and PA holds it low; at 0.75 V it is off. PK (16 um / 1 um, gate at GND)
sinks NG with its off-state current; CK1, CK2 (1.5 pF, cmim 22.35 um squares) kick its source SK below GND when the rail
falls, so the shunt lets go within ~35 ns; RK (rhigh 200 um) returns SK. PK is 16 um, not 32: at ss and 70 C the wider PK's
off-state current held NG low on a resting rail, and an arrival there peaked 11 mV higher. Two CK units, not four: the kick's
coupling of the rail into NG lowered the loop's phase margin at fast_hot to 46 deg with four.} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 192 0 0 {name=D1 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 162 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 80 192 0 0 {name=l2 lab=M}
C {lab_pin.sym} 120 222 0 1 {name=l3 lab=M}
C {lab_pin.sym} 120 192 0 1 {name=l4 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 192 0 0 {name=D2 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 162 0 1 {name=l5 lab=M}
C {lab_pin.sym} 240 192 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 280 222 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 280 192 0 1 {name=l8 lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 192 0 0 {name=MM1 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 162 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 400 192 0 0 {name=l10 lab=M}
C {lab_pin.sym} 440 222 0 1 {name=l11 lab=NG}
C {lab_pin.sym} 440 192 0 1 {name=l12 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 192 0 0 {name=MM2 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 162 0 1 {name=l13 lab=VOUT}
C {lab_pin.sym} 560 192 0 0 {name=l14 lab=M}
C {lab_pin.sym} 600 222 0 1 {name=l15 lab=NG}
C {lab_pin.sym} 600 192 0 1 {name=l16 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 192 0 0 {name=MA l=7u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 162 0 1 {name=l17 lab=TAPA}
C {lab_pin.sym} 720 192 0 0 {name=l18 lab=M}
C {lab_pin.sym} 760 222 0 1 {name=l19 lab=NG}
C {lab_pin.sym} 760 192 0 1 {name=l20 lab=VOUT}
C {sg13g2_pr/rhigh.sym} 900 192 0 0 {name=R1A w=0.5e-6 l=100e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 162 0 1 {name=l21 lab=NG}
C {lab_pin.sym} 900 222 0 1 {name=l22 lab=RS1}
C {sg13g2_pr/rhigh.sym} 1060 192 0 0 {name=R1 w=0.5e-6 l=2400e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 162 0 1 {name=l23 lab=RS1}
C {lab_pin.sym} 1060 222 0 1 {name=l24 lab=SB}
C {sg13g2_pr/rhigh.sym} 1220 192 0 0 {name=RT w=0.5e-6 l=500e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 162 0 1 {name=l25 lab=SB}
C {lab_pin.sym} 1220 222 0 1 {name=l26 lab=ST}
C {sg13g2_pr/rhigh.sym} 1380 192 0 0 {name=R2 w=0.5e-6 l=1000e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 162 0 1 {name=l27 lab=ST}
C {lab_pin.sym} 1380 222 0 1 {name=l28 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 332 0 0 {name=MT l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 302 0 1 {name=l29 lab=SB}
C {lab_pin.sym} 80 332 0 0 {name=l30 lab=TAPB}
C {lab_pin.sym} 120 362 0 1 {name=l31 lab=ST}
C {lab_pin.sym} 120 332 0 1 {name=l32 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 332 0 0 {name=PT l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 302 0 1 {name=l33 lab=TAPB}
C {lab_pin.sym} 240 332 0 0 {name=l34 lab=GND}
C {lab_pin.sym} 280 362 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 280 332 0 1 {name=l36 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 332 0 0 {name=PA l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 302 0 1 {name=l37 lab=TAPA}
C {lab_pin.sym} 400 332 0 0 {name=l38 lab=NG}
C {lab_pin.sym} 440 362 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 440 332 0 1 {name=l40 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 332 0 0 {name=PK l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 302 0 1 {name=l41 lab=NG}
C {lab_pin.sym} 560 332 0 0 {name=l42 lab=GND}
C {lab_pin.sym} 600 362 0 1 {name=l43 lab=SK}
C {lab_pin.sym} 600 332 0 1 {name=l44 lab=GND}
C {sg13g2_pr/rhigh.sym} 740 332 0 0 {name=RK w=0.5e-6 l=200e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 302 0 1 {name=l45 lab=SK}
C {lab_pin.sym} 740 362 0 1 {name=l46 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 900 332 0 0 {name=CK1 model=cap_cmim w=22.35e-6 l=22.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 302 0 1 {name=l47 lab=SK}
C {lab_pin.sym} 900 362 0 1 {name=l48 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1060 332 0 0 {name=CK2 model=cap_cmim w=22.35e-6 l=22.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 302 0 1 {name=l49 lab=SK}
C {lab_pin.sym} 1060 362 0 1 {name=l50 lab=VOUT}
T {Shunt: MS, lv NMOS 40 um / 0.13 um in 10 fingers (the halo gives the shortest channel the highest threshold: least
leak at 0.75 V, > 1 mA at 1.15 V slow_cold). RS, rppd 3 um x 1 um: source degeneration for the loop at high current.
CF, CF2, two cmim of 17 um square (~0.86 pF), VOUT to NG: a feed-forward that takes the clamp loop's return ratio through
its crossover with less than ~40 deg of lag; with one unit the comparator's resting tail left 42-44 deg of margin.} 0 492 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 628 0 0 {name=MS l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 598 0 1 {name=l51 lab=VOUT}
C {lab_pin.sym} 80 628 0 0 {name=l52 lab=NG}
C {lab_pin.sym} 120 658 0 1 {name=l53 lab=SS}
C {lab_pin.sym} 120 628 0 1 {name=l54 lab=GND}
C {sg13g2_pr/rppd.sym} 260 628 0 0 {name=RS w=3e-6 l=1e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 598 0 1 {name=l55 lab=SS}
C {lab_pin.sym} 260 658 0 1 {name=l56 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 420 628 0 0 {name=CF model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 598 0 1 {name=l57 lab=VOUT}
C {lab_pin.sym} 420 658 0 1 {name=l58 lab=NG}
T {Fast path, threshold-difference comparator: it compares VOUT (1 - k) with dV = Vgs(hv NMOS) - Vgs(lv NMOS), k = 3/5,
so its balance (MH and ML at equal currents) is 0.92-0.96 V over the corners (dV tracks over process and temperature).
V1..V5: lv PMOS diodes 8 um / 0.3 um, each bulk at its own source (own n-well): TQ = 3/5 VOUT with no body effect,
~3 nA at 0.75 V typ, ~0.16 nA at slow_cold (with 4 um the extracted cell's DC sweep at slow_cold jumped once to a
second solution of TQ, 24 mV low). CT1..CT3 (VOUT to TQ) and CB1, CB2 (TQ to GND): five equal cmim units of
8.2 um (~0.1 pF each), so TQ divides by capacitance as by current and follows a 2.5 V/us rail (the diodes alone lag by
hundreds of mV on a ramp, which made the pair trip near 0.75 V on a cold start).} 0 788 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 952 0 0 {name=V1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 922 0 1 {name=l59 lab=V1}
C {lab_pin.sym} 80 952 0 0 {name=l60 lab=GND}
C {lab_pin.sym} 120 982 0 1 {name=l61 lab=GND}
C {lab_pin.sym} 120 952 0 1 {name=l62 lab=V1}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 952 0 0 {name=V2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 922 0 1 {name=l63 lab=V2}
C {lab_pin.sym} 240 952 0 0 {name=l64 lab=V1}
C {lab_pin.sym} 280 982 0 1 {name=l65 lab=V1}
C {lab_pin.sym} 280 952 0 1 {name=l66 lab=V2}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 952 0 0 {name=V3 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 922 0 1 {name=l67 lab=TQ}
C {lab_pin.sym} 400 952 0 0 {name=l68 lab=V2}
C {lab_pin.sym} 440 982 0 1 {name=l69 lab=V2}
C {lab_pin.sym} 440 952 0 1 {name=l70 lab=TQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 952 0 0 {name=V4 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 922 0 1 {name=l71 lab=V4}
C {lab_pin.sym} 560 952 0 0 {name=l72 lab=TQ}
C {lab_pin.sym} 600 982 0 1 {name=l73 lab=TQ}
C {lab_pin.sym} 600 952 0 1 {name=l74 lab=V4}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 952 0 0 {name=V5 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 922 0 1 {name=l75 lab=VOUT}
C {lab_pin.sym} 720 952 0 0 {name=l76 lab=V4}
C {lab_pin.sym} 760 982 0 1 {name=l77 lab=V4}
C {lab_pin.sym} 760 952 0 1 {name=l78 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 900 952 0 0 {name=CT1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 922 0 1 {name=l79 lab=VOUT}
C {lab_pin.sym} 900 982 0 1 {name=l80 lab=TQ}
C {sg13g2_pr/cap_cmim.sym} 1060 952 0 0 {name=CT2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 922 0 1 {name=l81 lab=VOUT}
C {lab_pin.sym} 1060 982 0 1 {name=l82 lab=TQ}
C {sg13g2_pr/cap_cmim.sym} 1220 952 0 0 {name=CT3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 922 0 1 {name=l83 lab=VOUT}
C {lab_pin.sym} 1220 982 0 1 {name=l84 lab=TQ}
C {sg13g2_pr/cap_cmim.sym} 1380 952 0 0 {name=CB1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 922 0 1 {name=l85 lab=TQ}
C {lab_pin.sym} 1380 982 0 1 {name=l86 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 100 1092 0 0 {name=CB2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1062 0 1 {name=l87 lab=TQ}
C {lab_pin.sym} 100 1122 0 1 {name=l88 lab=GND}
T {MH1..MH3: hv NMOS 4 um / 0.5 um, gates at VOUT; ML1, ML2: lv NMOS 2 um / 0.5 um, gates at TQ; common source S.
MH three times as wide as ML sets dV for the balance with k = 3/5; 0.5 um: dV flat over the corners.
Tap units: MHT1..MHT4 (hv 2.25 um / 0.5 um, interleaved with MH) join MH through SA when TAPA is at VOUT (clamp ~50-65 mV
lower with MA); MLT (lv 2 um / 0.5 um) joins ML through SB when TAPB is at VOUT (~25-35 mV higher). SA, SB: lv NMOS
1 um / 0.13 um switches in the drains; with the pin open (held low by PA, PT) the unit's drain floats and it carries nothing.} 0 1252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1402 0 0 {name=MH1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1372 0 1 {name=l89 lab=X}
C {lab_pin.sym} 80 1402 0 0 {name=l90 lab=VOUT}
C {lab_pin.sym} 120 1432 0 1 {name=l91 lab=S}
C {lab_pin.sym} 120 1402 0 1 {name=l92 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1402 0 0 {name=MH2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1372 0 1 {name=l93 lab=X}
C {lab_pin.sym} 240 1402 0 0 {name=l94 lab=VOUT}
C {lab_pin.sym} 280 1432 0 1 {name=l95 lab=S}
C {lab_pin.sym} 280 1402 0 1 {name=l96 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1402 0 0 {name=MHT1 l=0.5u w=2.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1372 0 1 {name=l97 lab=XT}
C {lab_pin.sym} 400 1402 0 0 {name=l98 lab=VOUT}
C {lab_pin.sym} 440 1432 0 1 {name=l99 lab=S}
C {lab_pin.sym} 440 1402 0 1 {name=l100 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1402 0 0 {name=SA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1372 0 1 {name=l101 lab=X}
C {lab_pin.sym} 560 1402 0 0 {name=l102 lab=TAPA}
C {lab_pin.sym} 600 1432 0 1 {name=l103 lab=XT}
C {lab_pin.sym} 600 1402 0 1 {name=l104 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1402 0 0 {name=ML1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1372 0 1 {name=l105 lab=Y}
C {lab_pin.sym} 720 1402 0 0 {name=l106 lab=TQ}
C {lab_pin.sym} 760 1432 0 1 {name=l107 lab=S}
C {lab_pin.sym} 760 1402 0 1 {name=l108 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1402 0 0 {name=ML2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1372 0 1 {name=l109 lab=Y}
C {lab_pin.sym} 880 1402 0 0 {name=l110 lab=TQ}
C {lab_pin.sym} 920 1432 0 1 {name=l111 lab=S}
C {lab_pin.sym} 920 1402 0 1 {name=l112 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1402 0 0 {name=MLT l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1372 0 1 {name=l113 lab=YT}
C {lab_pin.sym} 1040 1402 0 0 {name=l114 lab=TQ}
C {lab_pin.sym} 1080 1432 0 1 {name=l115 lab=S}
C {lab_pin.sym} 1080 1402 0 1 {name=l116 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1402 0 0 {name=SB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1372 0 1 {name=l117 lab=Y}
C {lab_pin.sym} 1200 1402 0 0 {name=l118 lab=TAPB}
C {lab_pin.sym} 1240 1432 0 1 {name=l119 lab=YT}
C {lab_pin.sym} 1240 1402 0 1 {name=l120 lab=GND}
T {Tail: MB (lv NMOS 8 um / 0.5 um, 4 fingers) mirrors MBD (1 um / 0.5 um) 8:1. CB (cmim 11.3 um, ~0.2 pF, VOUT to B)
feeds MBD with the rail's slope: an arrival at 2.5 V/us gives the pair a tail of ~4 uA. QA, QB, QC (lv PMOS 0.15 um / 13 um
in series, gates on M, each bulk at its own source) copy 0.17 of D1's current into B at every corner, so the tail rests at
~2.4 x D1's current: tens of nA near the clamp, where B then sits within ~0.15 V of the slope's working level and MB answers
an arrival from a resting rail or a gap at once. MBD 1 um (not 0.5): the tail's spread under mismatch.} 0 1562 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1698 0 0 {name=QA l=13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1668 0 1 {name=l121 lab=VOUT}
C {lab_pin.sym} 80 1698 0 0 {name=l122 lab=M}
C {lab_pin.sym} 120 1728 0 1 {name=l123 lab=QA}
C {lab_pin.sym} 120 1698 0 1 {name=l124 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1698 0 0 {name=QB l=13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1668 0 1 {name=l125 lab=QA}
C {lab_pin.sym} 240 1698 0 0 {name=l126 lab=M}
C {lab_pin.sym} 280 1728 0 1 {name=l127 lab=QB}
C {lab_pin.sym} 280 1698 0 1 {name=l128 lab=QA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1698 0 0 {name=QC l=13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1668 0 1 {name=l129 lab=QB}
C {lab_pin.sym} 400 1698 0 0 {name=l130 lab=M}
C {lab_pin.sym} 440 1728 0 1 {name=l131 lab=B}
C {lab_pin.sym} 440 1698 0 1 {name=l132 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1698 0 0 {name=MBD l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1668 0 1 {name=l133 lab=B}
C {lab_pin.sym} 560 1698 0 0 {name=l134 lab=B}
C {lab_pin.sym} 600 1728 0 1 {name=l135 lab=GND}
C {lab_pin.sym} 600 1698 0 1 {name=l136 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1698 0 0 {name=MB l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1668 0 1 {name=l137 lab=S}
C {lab_pin.sym} 720 1698 0 0 {name=l138 lab=B}
C {lab_pin.sym} 760 1728 0 1 {name=l139 lab=GND}
C {lab_pin.sym} 760 1698 0 1 {name=l140 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 900 1698 0 0 {name=CB model=cap_cmim w=11.3e-6 l=11.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1668 0 1 {name=l141 lab=VOUT}
C {lab_pin.sym} 900 1728 0 1 {name=l142 lab=B}
T {Output: NG gets 4 x I(MH) (PX diode, PN 8 um in 4 fingers of PX's 2 um / 0.5 um) and loses 4 x I(ML) (PY, PYC copy into
the NW diode, NWC 4 um in 4 fingers of NW's 1 um / 0.5 um): below the trip the pair sinks NG, above it lifts NG, so the
trip does not depend on the tail's current. Small gates (0.5 um): X and W follow within ~10 ns at a uA.} 0 1858 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1980 0 0 {name=PX l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1950 0 1 {name=l143 lab=VOUT}
C {lab_pin.sym} 80 1980 0 0 {name=l144 lab=X}
C {lab_pin.sym} 120 2010 0 1 {name=l145 lab=X}
C {lab_pin.sym} 120 1980 0 1 {name=l146 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1980 0 0 {name=PN l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1950 0 1 {name=l147 lab=VOUT}
C {lab_pin.sym} 240 1980 0 0 {name=l148 lab=X}
C {lab_pin.sym} 280 2010 0 1 {name=l149 lab=NG}
C {lab_pin.sym} 280 1980 0 1 {name=l150 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1980 0 0 {name=PY l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1950 0 1 {name=l151 lab=VOUT}
C {lab_pin.sym} 400 1980 0 0 {name=l152 lab=Y}
C {lab_pin.sym} 440 2010 0 1 {name=l153 lab=Y}
C {lab_pin.sym} 440 1980 0 1 {name=l154 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1980 0 0 {name=PYC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1950 0 1 {name=l155 lab=VOUT}
C {lab_pin.sym} 560 1980 0 0 {name=l156 lab=Y}
C {lab_pin.sym} 600 2010 0 1 {name=l157 lab=W}
C {lab_pin.sym} 600 1980 0 1 {name=l158 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1980 0 0 {name=NW l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1950 0 1 {name=l159 lab=W}
C {lab_pin.sym} 720 1980 0 0 {name=l160 lab=W}
C {lab_pin.sym} 760 2010 0 1 {name=l161 lab=GND}
C {lab_pin.sym} 760 1980 0 1 {name=l162 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1980 0 0 {name=NWC l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1950 0 1 {name=l163 lab=NG}
C {lab_pin.sym} 880 1980 0 0 {name=l164 lab=W}
C {lab_pin.sym} 920 2010 0 1 {name=l165 lab=GND}
C {lab_pin.sym} 920 1980 0 1 {name=l166 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1402 0 0 {name=MHT2 l=0.5u w=2.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1372 0 1 {name=l167 lab=XT}
C {lab_pin.sym} 1360 1402 0 0 {name=l168 lab=VOUT}
C {lab_pin.sym} 1400 1432 0 1 {name=l169 lab=S}
C {lab_pin.sym} 1400 1402 0 1 {name=l170 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1402 0 0 {name=MHT3 l=0.5u w=2.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1372 0 1 {name=l171 lab=XT}
C {lab_pin.sym} 1520 1402 0 0 {name=l172 lab=VOUT}
C {lab_pin.sym} 1560 1432 0 1 {name=l173 lab=S}
C {lab_pin.sym} 1560 1402 0 1 {name=l174 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1402 0 0 {name=MHT4 l=0.5u w=2.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1372 0 1 {name=l175 lab=XT}
C {lab_pin.sym} 1680 1402 0 0 {name=l176 lab=VOUT}
C {lab_pin.sym} 1720 1432 0 1 {name=l177 lab=S}
C {lab_pin.sym} 1720 1402 0 1 {name=l178 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 1402 0 0 {name=MH3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1372 0 1 {name=l179 lab=X}
C {lab_pin.sym} 1840 1402 0 0 {name=l180 lab=VOUT}
C {lab_pin.sym} 1880 1432 0 1 {name=l181 lab=S}
C {lab_pin.sym} 1880 1402 0 1 {name=l182 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 580 628 0 0 {name=CF2 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 598 0 1 {name=l183 lab=VOUT}
C {lab_pin.sym} 580 658 0 1 {name=l184 lab=NG}
