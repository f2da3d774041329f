v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fk_rect_stage: self-driven cross-coupled differential-drive rectifier cell (one multiplier stage)} -40 -520 0 0 0.35 0.35 {}
T {RFP and RFN couple through the pump capacitors C1 and C2 into P and PB. MN1/MP1 switch P, MN2/MP2 switch PB;
each gate is driven by the opposite node, so a device sees the full differential swing as gate drive
(no threshold lost as in a diode stack). VL is the stage's input rail, VH its output rail.} -40 -480 0 0 0.22 0.22 {}
T {NMOS bulks sit in an isolated p-well tied to VL, its n-isolation (nwell ring over nBuLay) at VH over the
substrate at GND, so no terminal pair of an upper stage reaches the substrate. PMOS wells at VH.
The isolation is drawn (layout/fk_rect_stage.tcl), not a device here: the sign-off's extraction keeps its two
junctions only as capacitance and its LVS refuses the kit's isolbox, so the schematic holds the NMOS alone with
bulk on VL (doc/notes/stage-layout.md). The drawn stage's extraction gives the plate and wire loads.
Sizes: first cut, chosen by make om (doc/om.md). Junction areas: the kit's model computes them (as = 0).} -40 -410 0 0 0.22 0.22 {}
C {iopin.sym} -20 -300 0 0 {name=p1 lab=RFP}
C {iopin.sym} -20 -270 0 0 {name=p2 lab=RFN}
C {iopin.sym} -20 -240 0 0 {name=p3 lab=VL}
C {iopin.sym} -20 -210 0 0 {name=p4 lab=VH}
C {iopin.sym} -20 -180 0 0 {name=p5 lab=GND}
T {C1, C2: pump capacitors, 22 um x 22 um cmim (~0.73 pF): about 10x the node's device and wire load, so
~90% of the pin swing reaches P/PB; ripple at 4 uA is 4.4 fC / 0.73 pF = 6 mV a cycle.
Bottom plate (MINUS) on the pin side: its substrate load detunes the match a little instead of cutting the swing.} 300 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 -180 0 0 {name=C1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -210 0 1 {name=l1 lab=P}
C {lab_pin.sym} 340 -150 0 1 {name=l2 lab=RFP}
C {sg13g2_pr/cap_cmim.sym} 540 -180 0 0 {name=C2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -210 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 540 -150 0 1 {name=l4 lab=RFN}
T {MN1, MN2: 16 um / 0.13 um, 2 fingers of 8 um as drawn: minimum L for the least gate charge at 915 MHz. The threshold
V_to barely moves with W (0.538 / 0.528 / 0.554 V at 1x / 3x / 6x of 4 um in 2 um fingers, tune runs at typ), since the devices
work near threshold; W is set so that the stage's own capacitance is most of the match's tuning capacitance (R4).} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MN1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l5 lab=P}
C {lab_pin.sym} 80 40 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 120 70 0 1 {name=l7 lab=VL}
C {lab_pin.sym} 120 40 0 1 {name=l8 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MN2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 280 40 0 0 {name=l10 lab=P}
C {lab_pin.sym} 320 70 0 1 {name=l11 lab=VL}
C {lab_pin.sym} 320 40 0 1 {name=l12 lab=VL}
T {MP1, MP2: 32 um / 0.13 um, 4 fingers of 8 um as drawn: twice the NMOS width for the lower hole mobility, so both
halves of the cycle pass about equal charge.} 0 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 240 0 0 {name=MP1 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l13 lab=P}
C {lab_pin.sym} 80 240 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 120 210 0 1 {name=l15 lab=VH}
C {lab_pin.sym} 120 240 0 1 {name=l16 lab=VH}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=MP2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 lab=PB}
C {lab_pin.sym} 280 240 0 0 {name=l18 lab=P}
C {lab_pin.sym} 320 210 0 1 {name=l19 lab=VH}
C {lab_pin.sym} 320 240 0 1 {name=l20 lab=VH}
