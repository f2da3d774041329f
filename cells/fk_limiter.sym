v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VOUT dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=GND dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=TAPA dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=TAPB dir=inout}
T {VOUT} -12 -45 0 0 0.2 0.2 {}
T {GND} -10 30 0 0 0.2 0.2 {}
T {TAPA} 55 -27 0 1 0.2 0.2 {}
T {TAPB} 55 13 0 1 0.2 0.2 {}
T {@symname} -40 -15 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
