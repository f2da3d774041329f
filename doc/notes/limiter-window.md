# Limiter window (review R1): the specified series stack falls short; a mirror gives the gain

All figures from the schematic (ngspice, kit models), limiter alone on an ideal rail.

## What failed

Targets: leak <= 80 nA at 0.75 V typ; <= 1 uA at 0.75 V and <= 2 uA at 0.8 V at fast_hot; >= 0.5 mA at
1.15 V at slow_cold (and at every corner).

1. First cut (two lv NMOS diodes 1u/2u over 4 MOhm rhigh, shunt 150u/0.13u): 19.5 uA at 0.75 V typ, 1.04 mA
   at fast_hot, 528 uA at 1.15 V slow_cold (DC sweep 0.6-1.3 V, one deck a corner).
2. The plain stack, re-sized: lv NMOS (bulk at GND) and lv PMOS (bulk at source) diodes, L = 1 and 4 um,
   rhigh 0.3-5.9 MOhm, the shunt's width set for exactly 0.5 mA at 1.15 V slow_cold. Best: 7.8 uA at 0.75 V
   typ and >= 0.59 mA at fast_hot. Shortfall about 100x at typ and 600x at fast_hot.
3. The review's fix added: a pull-down NMOS (gate at GND) on the rhigh node, whose off-state current tracks
   exp(-Vth/nVt) like the diodes' current; NMOS diodes also in isolated p-wells (bulk at source); 120 sizes
   at typ, slow_cold and fast_hot. Best: 7.3 uA at 0.75 V typ (fast_hot 3.1 uA, clamp 1.25 V there).
   Still about 90x short.

## Cause

In a series stack VOUT = Vgs(D1) + Vgs(D2) + V(NG): every volt NG gains is taken off the diodes, so
dV(NG)/dVOUT < 1 and the shunt's current rises at best one subthreshold slope (~80 mV/dec) per volt of rail,
~150-180 mV/dec in practice (moderate inversion at 0.5 mA, gain ~0.6-0.85). 80 nA at 0.75 V to 0.5 mA at
~1.0 V is 3.8 decades in 0.25 V, i.e. < 70 mV/dec: out of reach of any gate gain below 1, before any drift.
The pull-down fixes the drift (clamp level at 0.5 mA within 0.1 V over the corners) but not the slope.
With the pull-down alone, compensation is also bounded: it needs I(pull-down) x R >> V(NG) at every corner,
while its current spans ~1000x from slow_cold to fast_hot.

## Fix

D1 over D2 (lv PMOS 1u/20u, bulks at their sources) straight to GND; MM, a PMOS mirroring D1, copies their
current into the rhigh string (R1 + R2, 12 MOhm typ). NG = I x R is no longer subtracted from the diodes'
voltage, so it grows exponentially with VOUT (gain >> 1 once NG exceeds a few nVt). PK (lv NMOS 32u/1u, gate
at GND) is the review's pull-down: it sets the fast_hot trip. Shunt 40u/0.13u: the halo of the shortest
channel gives the highest threshold, hence the least off-state leak. Chosen among 40-120 sizes a sweep at
typ, slow_cold, fast_hot and both crossings.

Since then (limiter-arrival.md) D1/D2 are 0.5 um wide (mirror ratio 2), R1 is drawn as R1A + R1, CC is gone and
an AC-coupled fast path (D3, D4, MF, RY, CY, CT, PB, PY) adds ~50 nA typ (~0.4 uA fast_hot) to the rail current
at 0.75 V; the trip is unchanged.
New figures (same bench, `signoff sim signoff/fukar.toml lim --corner C`; crossings in copies of the deck):

| corner | leak 0.75 V | leak 0.80 V | I 1.15 V | V at 0.5 mA |
|---|---|---|---|---|
| typ | 72.4 nA | 146 nA | 11.9 mA | 0.970 V |
| slow_cold | 6.4 nA | 13.7 nA | 9.98 mA | 1.017 V |
| fast_hot | 533 nA | 890 nA | 6.81 mA | 1.053 V |
| ss + bcs, 0 C | 6.4 nA | 13.7 nA | 3.40 mA | 1.093 V |
| ff + wcs, 70 C | 557 nA | 948 nA | 13.5 mA | 0.956 V |

With RS in the shunt's source, MM and MF as unit instances and the taps (limiter-loop.md, limiter-taps.md), the
same bench (`signoff sim signoff/fukar.toml lim --corner C`; the crossings from `make crossings`, since replaced by signoff/crossings.toml,) gives:

| corner | leak 0.75 V | leak 0.80 V | I 1.15 V | V at 0.5 mA | varr_max_v |
|---|---|---|---|---|---|
| typ | 73.9 nA | 153 nA | 1.10 mA | 1.006 V | 1.114 V |
| slow_cold | 6.4 nA | 13.8 nA | 0.93 mA | 1.057 V | 1.243 V |
| fast_hot | 545 nA | 911 nA | 1.05 mA | 1.071 V | 1.034 V |
| ss + bcs, 0 C | 6.4 nA | 13.8 nA | 0.65 mA | 1.132 V | 1.298 V |
| ff + wcs, 70 C | 579 nA | 1010 nA | 1.12 mA | 0.973 V | 1.006 V |

Under mismatch (30 samples, `--samples 30`) the leak at 0.75 V at typ spans 64.2-85.6 nA (sigma 5.1 nA), so 6 of
30 samples exceed 80 nA (review L3 is not mended). At slow_cold, V at 0.5 mA spans 1.053-1.059 V.

The table below is the first mirror cell's, kept as the record of that run.

Run: `signoff sim signoff/fukar.toml lim --corner C`;
crossings in copies of the same deck with the kit's .lib lines written for mos_ss + res/cap_bcs at 0 C and
mos_ff + res/cap_wcs at 70 C.

| corner | leak 0.75 V | leak 0.80 V | I 1.15 V | I 1.20 V | V at 0.5 mA | window (dec) |
|---|---|---|---|---|---|---|
| typ | 24.3 nA | 44.2 nA | 11.9 mA | 14.2 mA | 0.970 V | 5.69 |
| slow_cold | 4.1 nA | 8.5 nA | 9.98 mA | 12.1 mA | 1.017 V | 6.38 |
| fast_hot | 140 nA | 186 nA | 6.81 mA | 11.6 mA | 1.053 V | 4.69 |
| ss + bcs, 0 C | 4.1 nA | 8.4 nA | 3.40 mA | 8.64 mA | 1.093 V | 5.92 |
| ff + wcs, 70 C | 165 nA | 245 nA | 13.5 mA | 15.9 mA | 0.956 V | 4.91 |

No hysteresis: the falling sweep meets 0.5 mA within 5 uV of the rising one at every corner.
Not run: mismatch (D1/MM matching moves the trip by nVt ln(ratio)); slow-hot and fast-cold.
The cell departs from the specification's words (diodes over the rhigh): that text is the owner's to change.
