v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fk_limiter: shunt overvoltage limiter of the rail VOUT} -40 -520 0 0 0.35 0.35 {}
T {D1 and D2 (diode-connected) over the rhigh string R1+R2 set the shunt gate NG: the stack current
rises exponentially with VOUT, and NG = I x R follows VOUT with a gain of about 0.85 once it
is above a few thermal voltages. MS sinks the rail current. TAPA = diode midpoint, TAPB = a point
on the rhigh string: strapping them gives other clamp levels; the default is both open.} -40 -480 0 0 0.22 0.22 {}
C {iopin.sym} -20 -300 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -20 -270 0 0 {name=p2 lab=GND}
C {iopin.sym} -20 -240 0 0 {name=p3 lab=TAPA}
C {iopin.sym} -20 -210 0 0 {name=p4 lab=TAPB}
T {D1, D2: 1 um / 2 um: long channel for the least short-channel threshold spread; bulks at GND
(p-substrate). Junction areas: the kit's model computes them (as = 0).} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=D1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=VOUT}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=TAPA}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=D2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l5 lab=TAPA}
C {lab_pin.sym} 280 40 0 0 {name=l6 lab=TAPA}
C {lab_pin.sym} 320 70 0 1 {name=l7 lab=NG}
C {lab_pin.sym} 320 40 0 1 {name=l8 lab=GND}
T {R1 + R2: rhigh 0.5 um wide, 2.7 + 1.35 MOhm (1360 ohm/sq): ~0.1 uA of stack
current at the clamp, so the stack leaks little at 0.75 V.} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 40 0 0 {name=R1 w=0.5e-6 l=2000e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 10 0 1 {name=l9 lab=NG}
C {lab_pin.sym} 500 70 0 1 {name=l10 lab=TAPB}
C {sg13g2_pr/rhigh.sym} 600 40 0 0 {name=R2 w=0.5e-6 l=1000e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 10 0 1 {name=l11 lab=TAPB}
C {lab_pin.sym} 600 70 0 1 {name=l12 lab=GND}
T {MS: shunt, 200 um / 0.5 um, 20 fingers: sinks 0.5 mA near threshold.} 700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MS l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l13 lab=VOUT}
C {lab_pin.sym} 680 40 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 720 70 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 720 40 0 1 {name=l16 lab=GND}
T {CC: 10 um x 10 um cmim from VOUT to NG for fast arrivals; bottom plate on VOUT.} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 40 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 10 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 940 70 0 1 {name=l18 lab=VOUT}
