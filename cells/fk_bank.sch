v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fk_bank: storage bank on the rail VOUT, >= 200 pF between 0.69 and 0.75 V, no modelled gate tunnelling} -40 -420 0 0 0.35 0.35 {}
T {Thick-oxide (hv) NMOS gate in inversion with cap_cmim stacked above it on the same footprint.
Chosen on the bank deck over lv PMOS in inversion (2.2 nm oxide: ~200 nA at 200 pF, typ) and over
hundreds of sg13_hv_svaricap (same leakage, ~130x the simulation time of a 915 MHz bench): doc/notes/bank-choice.md.
Nothing at VOUT but a gate and a cmim top plate; source, drain and bulk (substrate) all at GND, so no junction
is biased. Junction areas: the kit's model computes them (as = 0); they sit at 0 V and carry no current.} -40 -380 0 0 0.22 0.22 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=GND}
T {M1: hv NMOS, gate = VOUT, 200 um / 5 um, 20 fingers of 10 um, m=44: 44,000 um2 of 6.9 nm gate.
3.38 fF/um2 between 0.69 and 0.75 V at slow_cold (threshold highest), 3.7 typ, 3.96 fast_hot: 149 pF worst.
L = 5 um keeps the channel's charging delay far below the 2 us gap. m=44 shares one mismatch draw
(fine for a bank); checked on the deck: 44 x 3.383 pF + 12 x 5.949 pF = 220.24 pF, as printed.} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=5u w=200u ng=20 m=44 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=GND}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VOUT}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=GND}
T {C1: cap_cmim 60 um x 60 um, m=12: 43,200 um2 above M1, 1.35-1.65 fF/um2 (bcs..wcs): 58-71 pF, flat in voltage,
and the part of the bank that follows 915 MHz ripple. Bottom plate (MINUS) on GND, so its plate-to-substrate
load is shorted and needs no estimated cparasitic.} 400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l5 lab=VOUT}
C {lab_pin.sym} 460 30 0 1 {name=l6 lab=GND}
