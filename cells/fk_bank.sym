v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VOUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=GND dir=inout}
T {VOUT} 5 -37 0 0 0.2 0.2 {}
T {GND} 5 23 0 0 0.2 0.2 {}
T {@symname} -35 -10 0 0 0.2 0.2 {}
T {@name} 45 -50 0 0 0.2 0.2 {}
