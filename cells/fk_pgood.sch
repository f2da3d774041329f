v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fk_pgood: power-good detector with hysteresis, supplied from the rail it watches (VOUT)} -40 -760 0 0 0.35 0.35 {}
T {PG rises when VOUT (1 - k) reaches dV = Vgs(hv NMOS) - Vgs(lv NMOS): MH (thick oxide, gate at VOUT) and
ML (thin oxide, gate at TAP = k VOUT, k = 1/3) share the source S, and the PMOS mirror compares their currents.
Both Vgs are CTAT and shift alike over process, so dV (about 0.40 V) holds within a few mV over the corners.
Hysteresis is switched from PG in the mirror: while PG is low, MSW adds 3 units to the 2 that pull X up, so MH
must carry 5/3 of ML's current to pull X down; once PG is high only 2/3 remain (about 55 mV at 27 C).} -40 -720 0 0 0.2 0.2 {}
T {Every slope of a cold start: the divider is compensated (a cmim across each diode, so the taps divide by
capacitance in the same ratio as by current), CX balances ML's gate load on TAP, and CB with MBD and MB adds a
tail current proportional to the rail's slope, so the pair keeps pace with a fast ramp and draws nothing at DC.
No zero-current state: every branch is biased from VOUT through the dividers at any rail level. Below the
threshold the mirror holds X at the rail, and CPG holds PG at GND (no false high at 0.2-0.45 V).
Junction areas: the kit's sg13_lv and sg13_hv models compute them (as = 0).} -40 -610 0 0 0.2 0.2 {}
C {iopin.sym} -20 -460 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -20 -430 0 0 {name=p2 lab=GND}
C {iopin.sym} -20 -400 0 0 {name=p3 lab=PG}
T {MD1..MD6: rail divider, six equal lv PMOS diodes 6 um / 0.3 um, each bulk at its own source (own n-well):
equal Vgs, so TAP = 2/6 of VOUT with no body effect; 1-2 nA at 0.75 V typ, tens of pA at slow_cold.} 200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -380 0 0 {name=MD1 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -410 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 220 -380 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 260 -350 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 260 -380 0 1 {name=l4 lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -380 0 0 {name=MD2 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -410 0 1 {name=l5 lab=TAP}
C {lab_pin.sym} 360 -380 0 0 {name=l6 lab=N1}
C {lab_pin.sym} 400 -350 0 1 {name=l7 lab=N1}
C {lab_pin.sym} 400 -380 0 1 {name=l8 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -380 0 0 {name=MD3 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -410 0 1 {name=l9 lab=N3}
C {lab_pin.sym} 500 -380 0 0 {name=l10 lab=TAP}
C {lab_pin.sym} 540 -350 0 1 {name=l11 lab=TAP}
C {lab_pin.sym} 540 -380 0 1 {name=l12 lab=N3}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -380 0 0 {name=MD4 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -410 0 1 {name=l13 lab=N4}
C {lab_pin.sym} 640 -380 0 0 {name=l14 lab=N3}
C {lab_pin.sym} 680 -350 0 1 {name=l15 lab=N3}
C {lab_pin.sym} 680 -380 0 1 {name=l16 lab=N4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 0 {name=MD5 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l17 lab=N5}
C {lab_pin.sym} 780 -380 0 0 {name=l18 lab=N4}
C {lab_pin.sym} 820 -350 0 1 {name=l19 lab=N4}
C {lab_pin.sym} 820 -380 0 1 {name=l20 lab=N5}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -380 0 0 {name=MD6 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -410 0 1 {name=l21 lab=VOUT}
C {lab_pin.sym} 920 -380 0 0 {name=l22 lab=N5}
C {lab_pin.sym} 960 -350 0 1 {name=l23 lab=N5}
C {lab_pin.sym} 960 -380 0 1 {name=l24 lab=VOUT}
T {CC1..CC6: cmim 20 um x 20 um (0.6 pF) across each diode, bottom plate on the lower node: at slow_cold the
divider is capacitive even at 0.1 mV/us, so the capacitors set its ratio; 0.6 pF keeps ML's gate (~10 fF) a small load.} 200 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -230 0 0 {name=CC1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -260 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 260 -200 0 1 {name=l26 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 -230 0 0 {name=CC2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -260 0 1 {name=l27 lab=TAP}
C {lab_pin.sym} 400 -200 0 1 {name=l28 lab=N1}
C {sg13g2_pr/cap_cmim.sym} 540 -230 0 0 {name=CC3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -260 0 1 {name=l29 lab=N3}
C {lab_pin.sym} 540 -200 0 1 {name=l30 lab=TAP}
C {sg13g2_pr/cap_cmim.sym} 680 -230 0 0 {name=CC4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -260 0 1 {name=l31 lab=N4}
C {lab_pin.sym} 680 -200 0 1 {name=l32 lab=N3}
C {sg13g2_pr/cap_cmim.sym} 820 -230 0 0 {name=CC5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -260 0 1 {name=l33 lab=N5}
C {lab_pin.sym} 820 -200 0 1 {name=l34 lab=N4}
C {sg13g2_pr/cap_cmim.sym} 960 -230 0 0 {name=CC6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -260 0 1 {name=l35 lab=VOUT}
C {lab_pin.sym} 960 -200 0 1 {name=l36 lab=N5}
T {CX: cmim 2.8 um x 2.8 um (12 fF), VOUT to TAP: balances the
ground load on TAP (ML's gate, CC3's bottom plate), so TAP stays
within 0.4% of VOUT / 3 from 0.2 us to 1 ms ramps at every corner.} 1100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 -230 0 0 {name=CX model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -260 0 1 {name=l37 lab=VOUT}
C {lab_pin.sym} 1140 -200 0 1 {name=l38 lab=TAP}
T {MH: hv NMOS 4 um / 0.5 um, gate at VOUT; ML: lv NMOS 5 um / 0.5 um, gate at TAP. Short L: dV flat over the corners.
4 um: at S near GND (fast ramp) the pair's own gate drive sets the current that slews X and Y. ML 5 um: less Vgs,
so S stays high enough to keep MT saturated (rise 17 mV higher than with 4 um, the falling edge faster).} 200 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -40 0 0 {name=MH l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=l39 lab=X}
C {lab_pin.sym} 220 -40 0 0 {name=l40 lab=VOUT}
C {lab_pin.sym} 260 -10 0 1 {name=l41 lab=S}
C {lab_pin.sym} 260 -40 0 1 {name=l42 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -40 0 0 {name=ML l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -70 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 400 -40 0 0 {name=l44 lab=TAP}
C {lab_pin.sym} 440 -10 0 1 {name=l45 lab=S}
C {lab_pin.sym} 440 -40 0 1 {name=l46 lab=GND}
T {MT: tail, lv NMOS 0.45 um / 12 um, gate at M = VOUT / 2
(MQ1, MQ2: 0.15 um / 4 um diodes, off the accurate divider, so
that its gate does not load TAP; a few nA). 0.45 um: at
slow_cold the falling edge at 1 mV/us needs ~7 nA in the pair
(doc/notes/pgood-rate.md).} 560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -40 0 0 {name=MT l=12u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -70 0 1 {name=l47 lab=S}
C {lab_pin.sym} 620 -40 0 0 {name=l48 lab=M}
C {lab_pin.sym} 660 -10 0 1 {name=l49 lab=GND}
C {lab_pin.sym} 660 -40 0 1 {name=l50 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -40 0 0 {name=MQ1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -70 0 1 {name=l51 lab=M}
C {lab_pin.sym} 760 -40 0 0 {name=l52 lab=GND}
C {lab_pin.sym} 800 -10 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 800 -40 0 1 {name=l54 lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=MQ2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l55 lab=VOUT}
C {lab_pin.sym} 880 -40 0 0 {name=l56 lab=M}
C {lab_pin.sym} 920 -10 0 1 {name=l57 lab=M}
C {lab_pin.sym} 920 -40 0 1 {name=l58 lab=VOUT}
T {CB (cmim 8 um x 8 um, 97 fF), MBD (1 um / 1 um), MB (8 um / 1 um):
slope boost. A ramp of dV/dt drives CB dV/dt into MBD and 8x that
into the tail (up to 1.5 uA at 2 V/us); at DC B sits at GND, MB is off.} 1040 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -40 0 0 {name=CB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -70 0 1 {name=l59 lab=VOUT}
C {lab_pin.sym} 1080 -10 0 1 {name=l60 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -40 0 0 {name=MBD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l61 lab=B}
C {lab_pin.sym} 1180 -40 0 0 {name=l62 lab=B}
C {lab_pin.sym} 1220 -10 0 1 {name=l63 lab=GND}
C {lab_pin.sym} 1220 -40 0 1 {name=l64 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -40 0 0 {name=MB l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -70 0 1 {name=l65 lab=S}
C {lab_pin.sym} 1320 -40 0 0 {name=l66 lab=B}
C {lab_pin.sym} 1360 -10 0 1 {name=l67 lab=GND}
C {lab_pin.sym} 1360 -40 0 1 {name=l68 lab=GND}
T {MP1A..C (diode, ML's side), MP2A..E: lv PMOS mirror of 0.5 um / 0.5 um units (small gates, so Y keeps up
with a 2 V/us rail). MP2A, B always pull X up (2/3 of ML's current); MP2C..E add 3/3 through MSW
(lv PMOS 0.5 um / 0.15 um, gate at PG) while PG is low.} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 180 0 0 {name=MP1A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 150 0 1 {name=l69 lab=VOUT}
C {lab_pin.sym} 220 180 0 0 {name=l70 lab=Y}
C {lab_pin.sym} 260 210 0 1 {name=l71 lab=Y}
C {lab_pin.sym} 260 180 0 1 {name=l72 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 180 0 0 {name=MP1B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l73 lab=VOUT}
C {lab_pin.sym} 340 180 0 0 {name=l74 lab=Y}
C {lab_pin.sym} 380 210 0 1 {name=l75 lab=Y}
C {lab_pin.sym} 380 180 0 1 {name=l76 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 180 0 0 {name=MP1C l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 150 0 1 {name=l77 lab=VOUT}
C {lab_pin.sym} 460 180 0 0 {name=l78 lab=Y}
C {lab_pin.sym} 500 210 0 1 {name=l79 lab=Y}
C {lab_pin.sym} 500 180 0 1 {name=l80 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 180 0 0 {name=MP2A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l81 lab=VOUT}
C {lab_pin.sym} 580 180 0 0 {name=l82 lab=Y}
C {lab_pin.sym} 620 210 0 1 {name=l83 lab=X}
C {lab_pin.sym} 620 180 0 1 {name=l84 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 180 0 0 {name=MP2B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l85 lab=VOUT}
C {lab_pin.sym} 700 180 0 0 {name=l86 lab=Y}
C {lab_pin.sym} 740 210 0 1 {name=l87 lab=X}
C {lab_pin.sym} 740 180 0 1 {name=l88 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 180 0 0 {name=MP2C l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 150 0 1 {name=l89 lab=VOUT}
C {lab_pin.sym} 820 180 0 0 {name=l90 lab=Y}
C {lab_pin.sym} 860 210 0 1 {name=l91 lab=Z}
C {lab_pin.sym} 860 180 0 1 {name=l92 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 180 0 0 {name=MP2D l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=l93 lab=VOUT}
C {lab_pin.sym} 940 180 0 0 {name=l94 lab=Y}
C {lab_pin.sym} 980 210 0 1 {name=l95 lab=Z}
C {lab_pin.sym} 980 180 0 1 {name=l96 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 180 0 0 {name=MP2E l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 150 0 1 {name=l97 lab=VOUT}
C {lab_pin.sym} 1060 180 0 0 {name=l98 lab=Y}
C {lab_pin.sym} 1100 210 0 1 {name=l99 lab=Z}
C {lab_pin.sym} 1100 180 0 1 {name=l100 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 180 0 0 {name=MSW l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 150 0 1 {name=l101 lab=Z}
C {lab_pin.sym} 1220 180 0 0 {name=l102 lab=PG}
C {lab_pin.sym} 1260 210 0 1 {name=l103 lab=X}
C {lab_pin.sym} 1260 180 0 1 {name=l104 lab=VOUT}
T {MNO 0.3 um / 0.3 um, MPO 0.6 um / 0.3 um: output inverter, X to PG, full swing; small gates keep X light.
CPG (cmim 3 um x 3 um, 14 fF) holds PG at GND while a fast ramp outruns the devices at a low rail. X has no
capacitor to VOUT: every fF on X slows the falling edge at 1 mV/us (doc/notes/pgood-rate.md).} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 380 0 0 {name=MNO l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 350 0 1 {name=l105 lab=PG}
C {lab_pin.sym} 220 380 0 0 {name=l106 lab=X}
C {lab_pin.sym} 260 410 0 1 {name=l107 lab=GND}
C {lab_pin.sym} 260 380 0 1 {name=l108 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 380 0 0 {name=MPO l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 1 {name=l109 lab=VOUT}
C {lab_pin.sym} 380 380 0 0 {name=l110 lab=X}
C {lab_pin.sym} 420 410 0 1 {name=l111 lab=PG}
C {lab_pin.sym} 420 380 0 1 {name=l112 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 640 380 0 0 {name=CPG model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 350 0 1 {name=l115 lab=PG}
C {lab_pin.sym} 640 410 0 1 {name=l116 lab=GND}
T {Estimated wire and bottom-plate loads (the kit's cparasitic): 5 fF on each divider tap N1 N3 N4 N5 (a cmim bottom
plate, ~4 fF, and wire), 6 fF on TAP, 2 fF on X and PG, 1 fF on S, Y, Z, B and M.} 200 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 560 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 240 530 0 1 {name=l117 lab=TAP}
C {lab_pin.sym} 240 590 0 1 {name=l118 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 340 560 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=l119 lab=X}
C {lab_pin.sym} 340 590 0 1 {name=l120 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 440 560 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 530 0 1 {name=l121 lab=PG}
C {lab_pin.sym} 440 590 0 1 {name=l122 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 540 560 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 540 530 0 1 {name=l123 lab=N1}
C {lab_pin.sym} 540 590 0 1 {name=l124 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 640 560 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 530 0 1 {name=l125 lab=N3}
C {lab_pin.sym} 640 590 0 1 {name=l126 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 740 560 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 740 530 0 1 {name=l127 lab=N4}
C {lab_pin.sym} 740 590 0 1 {name=l128 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 840 560 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 530 0 1 {name=l129 lab=N5}
C {lab_pin.sym} 840 590 0 1 {name=l130 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 940 560 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 940 530 0 1 {name=l131 lab=S}
C {lab_pin.sym} 940 590 0 1 {name=l132 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1040 560 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 530 0 1 {name=l133 lab=Y}
C {lab_pin.sym} 1040 590 0 1 {name=l134 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1140 560 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1140 530 0 1 {name=l135 lab=Z}
C {lab_pin.sym} 1140 590 0 1 {name=l136 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1240 560 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1240 530 0 1 {name=l137 lab=B}
C {lab_pin.sym} 1240 590 0 1 {name=l138 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1340 560 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1340 530 0 1 {name=l139 lab=M}
C {lab_pin.sym} 1340 590 0 1 {name=l140 lab=GND}
