v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fk_pgood: power-good detector with hysteresis, supplied from the rail it watches (VOUT)} -40 -620 0 0 0.35 0.35 {}
T {PG rises when VOUT (1 - k) equals the reference dV = Vgs(hv NMOS) - Vgs(lv NMOS) at equal current density:
MH (thick oxide, gate at VOUT) and ML (thin oxide, gate at TAP = k VOUT) form one pair with a common source.
Each Vgs is CTAT and both shift alike over process; their difference (about 0.365 V here) holds within a few mV
from ss 0 C to ff 70 C in subthreshold. No bipolar (a Vbe needs ~0.78 V of rail at slow_cold).
k = 2/5 while PG is low (MS shorts MD6), k = 2/6 once PG is high: rise ~ dV / 0.6, fall ~ dV / 0.667.} -40 -580 0 0 0.2 0.2 {}
T {Start-up: no self-biased loop and so no zero-current state. Every branch is biased from VOUT through the
divider: the divider senses the rail and sets the pair's gates and tail at every rail level, on any ramp.
Below the threshold ML carries more than MH, X sits at VOUT and PG at GND (no false high at 0.2-0.45 V).
Junction areas: the kit's sg13_lv and sg13_hv models compute them (as = 0).} -40 -470 0 0 0.2 0.2 {}
C {iopin.sym} -20 -340 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -20 -310 0 0 {name=p2 lab=GND}
C {iopin.sym} -20 -280 0 0 {name=p3 lab=PG}
T {MD1..MD6: rail divider, six equal lv PMOS diodes, 6 um / 0.3 um, each bulk at its own source
(own n-well): equal Vgs, so TAP = 2/6 or 2/5 of VOUT with no body effect; short L for current per
gate capacitance (settles at 0.1 mV/us and 1 mV/us alike); ~1-2 nA at 0.75 V typ.} 200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MD1 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -230 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 220 -200 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 260 -170 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 260 -200 0 1 {name=l4 lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=MD2 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l5 lab=TAP}
C {lab_pin.sym} 360 -200 0 0 {name=l6 lab=N1}
C {lab_pin.sym} 400 -170 0 1 {name=l7 lab=N1}
C {lab_pin.sym} 400 -200 0 1 {name=l8 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MD3 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l9 lab=N3}
C {lab_pin.sym} 500 -200 0 0 {name=l10 lab=TAP}
C {lab_pin.sym} 540 -170 0 1 {name=l11 lab=TAP}
C {lab_pin.sym} 540 -200 0 1 {name=l12 lab=N3}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -200 0 0 {name=MD4 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -230 0 1 {name=l13 lab=N4}
C {lab_pin.sym} 640 -200 0 0 {name=l14 lab=N3}
C {lab_pin.sym} 680 -170 0 1 {name=l15 lab=N3}
C {lab_pin.sym} 680 -200 0 1 {name=l16 lab=N4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MD5 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l17 lab=N5}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=N4}
C {lab_pin.sym} 820 -170 0 1 {name=l19 lab=N4}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=N5}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -200 0 0 {name=MD6 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -230 0 1 {name=l21 lab=VOUT}
C {lab_pin.sym} 920 -200 0 0 {name=l22 lab=N5}
C {lab_pin.sym} 960 -170 0 1 {name=l23 lab=N5}
C {lab_pin.sym} 960 -200 0 1 {name=l24 lab=VOUT}
T {MS: 0.5 um / 0.5 um lv PMOS across MD6, gate at PG: on while PG is low (k = 2/5), off once PG is high (k = 2/6).
Its leak when off is pA against the divider's nA.} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -200 0 0 {name=MS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -230 0 1 {name=l25 lab=VOUT}
C {lab_pin.sym} 1120 -200 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 1160 -170 0 1 {name=l27 lab=N5}
C {lab_pin.sym} 1160 -200 0 1 {name=l28 lab=VOUT}
T {MH: hv NMOS 2 um / 0.5 um, gate at VOUT; ML: lv NMOS 2 um / 0.5 um, gate at TAP. Equal W/L and the
short L hold dV flat over the corners (a 1-4 um L spreads it by 60-110 mV); 1 um2 each for a few mV of
mismatch. MT: tail, 0.3 um / 6 um lv NMOS at TAP: sets ~10 nA a side at 0.75 V typ, deep subthreshold.} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 120 0 0 {name=MH l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 90 0 1 {name=l29 lab=X}
C {lab_pin.sym} 220 120 0 0 {name=l30 lab=VOUT}
C {lab_pin.sym} 260 150 0 1 {name=l31 lab=S}
C {lab_pin.sym} 260 120 0 1 {name=l32 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 120 0 0 {name=ML l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 420 120 0 0 {name=l34 lab=TAP}
C {lab_pin.sym} 460 150 0 1 {name=l35 lab=S}
C {lab_pin.sym} 460 120 0 1 {name=l36 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=MT l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=l37 lab=S}
C {lab_pin.sym} 620 120 0 0 {name=l38 lab=TAP}
C {lab_pin.sym} 660 150 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 660 120 0 1 {name=l40 lab=GND}
T {MP1 (diode, on ML's side), MP2: lv PMOS mirror 1 um / 2 um (long for matching).
Above the threshold MH out-draws the mirrored ML current and pulls X low.} 200 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 320 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=l41 lab=VOUT}
C {lab_pin.sym} 220 320 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 260 350 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 260 320 0 1 {name=l44 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 320 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l45 lab=VOUT}
C {lab_pin.sym} 420 320 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 460 350 0 1 {name=l47 lab=X}
C {lab_pin.sym} 460 320 0 1 {name=l48 lab=VOUT}
T {MNO, MPO: output inverter, X to PG: full swing (PG at VOUT when high, at GND when low);
drives the sensor's sg13g2_inv_1 and MS. 0.5/0.5 and 1/0.5 um: PG moves in ns once X has moved.} 700 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 320 0 0 {name=MNO l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 290 0 1 {name=l49 lab=PG}
C {lab_pin.sym} 720 320 0 0 {name=l50 lab=X}
C {lab_pin.sym} 760 350 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 760 320 0 1 {name=l52 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=MPO l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 290 0 1 {name=l53 lab=VOUT}
C {lab_pin.sym} 920 320 0 0 {name=l54 lab=X}
C {lab_pin.sym} 960 350 0 1 {name=l55 lab=PG}
C {lab_pin.sym} 960 320 0 1 {name=l56 lab=VOUT}
T {Estimated wire loads (the kit's cparasitic): 3 fF on TAP, 2 fF on X and 2 fF on PG, 1 fF on each other inner node
(divider taps N1 N3 N4 N5, tail S, mirror Y).} 200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 500 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 240 470 0 1 {name=l57 lab=TAP}
C {lab_pin.sym} 240 530 0 1 {name=l58 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 340 500 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l59 lab=X}
C {lab_pin.sym} 340 530 0 1 {name=l60 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 440 500 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 470 0 1 {name=l61 lab=PG}
C {lab_pin.sym} 440 530 0 1 {name=l62 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 540 500 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l63 lab=N1}
C {lab_pin.sym} 540 530 0 1 {name=l64 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 640 500 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l65 lab=N3}
C {lab_pin.sym} 640 530 0 1 {name=l66 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 740 500 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l67 lab=N4}
C {lab_pin.sym} 740 530 0 1 {name=l68 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 840 500 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 470 0 1 {name=l69 lab=N5}
C {lab_pin.sym} 840 530 0 1 {name=l70 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 940 500 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l71 lab=S}
C {lab_pin.sym} 940 530 0 1 {name=l72 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1040 500 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 470 0 1 {name=l73 lab=Y}
C {lab_pin.sym} 1040 530 0 1 {name=l74 lab=GND}
