# Limiter: a threshold-difference comparator on the shunt's gate

Schematic figures (ngspice, kit models), limiter alone unless stated. Sizing runs: hand-written copies of the
cell under build/, with the decks lim.sp, lim_loop.sp and lim_taps.sp and small DC decks, at typ, slow_cold,
fast_hot and the two crossings (ss with bcs passives at 0 C, ff with wcs passives at 70 C). The cell that came
out of them is cells/fk_limiter.sch; its figures in section 6 are `signoff sim` runs of the benches.

## 1. What failed in the cell before

The fast path was woken by an hv PMOS sensor whose threshold spreads 237 mV over the corners, and reached the
shunt's gate NG through a coupling capacitor CY. On an ideal 0.5 mA arrival on 200 pF the rail peaked at 1.234 V
at slow_cold and 1.291 V at ss with bcs passives (row 1 of the table in section 6); after an arrival CY held NG
below its DC level for ~5 us (clamp_settled 1.138 V at slow_cold); 12 units of D3 leaked ~48 nA at 0.75 V typ.

## 2. The comparator

The fast path is now a comparator of VOUT (1 - k) against dV = Vgs(hv NMOS) - Vgs(lv NMOS): MH (hv, gate at
VOUT) and ML (lv, gate at TQ = k VOUT) share a tail. The balance point was measured with ideal tails of 10 nA,
100 nA and 1 uA and equal current densities: k = 1/2 balances at 0.855-0.861 V and k = 3/5 at 1.134-1.142 V over
the five corners and the three tails, so dV tracks within ~4 mV over process and temperature. With k = 3/5 and
MH twice as wide as ML the balance is 0.984-0.993 V. A divider of nine diodes (k = 5/9) with equal pairs would
have done the same, but its 83 mV a diode at 0.75 V passes ~0.1 pA at slow_cold, below the junctions' leakage,
and the DC sweep found a second solution; five diodes pass ~40 pA there.

Its output is the difference of the two drain currents (mirrors X -> NG and Y -> W -> NG, 4:1 each), so the
trip does not depend on the tail's current and NG is pulled down below the trip. A one-sided output (MH's current
alone into NG) tripped wherever a few percent of the tail passed MH: at 0.75-0.84 V.

## 3. Failures met on the way, with cause and fix

| case | seen | cause | fix |
|---|---|---|---|
| one-sided output | clamp 0.75-0.84 V, leak 0.2 mA at 0.75 V typ | the pair's subthreshold share, x the mirror, x 11 MOhm, turns the shunt on far below the balance | difference output (section 2) |
| tail gate on TQ (hv 8 um / 1 um) | cold start at typ held at 0.72 V with 195 uA in the shunt | the gate's ~40 fF on TQ made the tap lag the rail (k 0.39 instead of 0.56 on the ramp) and the pair tripped early | tail off the accurate divider; TQ held by five equal cmims in the ratio of the diodes |
| DC tail of ~0.2 uA (typ) | leak 152 nA at 0.75 V typ | the tail scaled only 2.7x from 0.75 to 1.0 V (moderate inversion) | slope-fed tail (CB, MBD, MB 16:1) with a pA-nA DC pre-bias |
| slope-fed tail, B unbiased | arrival 1.184-1.208 V at slow_cold | B must charge to MBD's threshold before the tail answers | QA-QC pre-bias B (arrival 1.14 V) |
| no feed-forward on NG | phase margin 11-24 deg at slow_cold, 22-36 at typ (100 kohm) | the pair integrates on NG (11 MOhm, ~0.3 pF), so NG lags the rail by ~90 deg at the crossover | CF, 0.43 pF from VOUT to NG: NG follows the rail in ratio above the integrator's corner |
| DC mirror 0.5 um / 20 um | phase margin 43 deg at fast_hot with CF | the mirror gate M (0.4 pF) is a 1 us pole in the DC path | DC mirror 0.15 um / 6 um (same W/L, 11x less gate) |
| kick CK of 3 pF | phase margin 46 deg at fast_hot, 30 uA, 100 kohm | CK couples the rail into PK's source, another lagging path into NG | two CK units (1.5 pF): 51 deg; the shunt still lets go in 10 ns (toff), the bank falls 216 mV in 1 us after the field stops at slow_cold, against 187 mV before |
| CB 0.2 pF | cold start share 5.5 % at ff with wcs passives, 70 C | the slope-fed tail (and its copy in PYC) draws from the rail during a cold start | CB 8 um square (~0.1 pF): 3.4 % |
| PA's gate at GND | lim_loop's operating point at 1 mA typ: 1.19 mA or 0.89 mA at the rail where the DC sweep gives 1.00 mA; TAPA at 0.40 V in the sweep and 0.87 V in the op | with the shunt on, NG sits ~0.25 V above the mirror gate M, so MA (source TAPA, drain NG) conducts backwards from NG into an open TAPA; PA's off-state current could not hold it, and TAPA switched MHT in through SA: a second DC state at high shunt currents | PA's gate on NG: off at 0.75 V (NG near GND), on whenever the shunt is; the clamp levels and the taps moved at most 0.5 mV |
| lim_loop at slow_cold under mismatch, schematic | sample 26 of 30 gave no margin: its 30 uA point sank 13 uA | ngspice's 100 Newton iterations ran out, gmin and source stepping failed, and its transient op ramped the rail, whose slope charged the tail's node B through CB (0.174 V against 0.086 V from the DC sweep) | `.option itl1=1000` in benches/lim_loop.sp: every point of the 30 samples and the five corners converges directly; points that converged before moved by no more than the fifth digit |
| lim_loop at slow_cold under mismatch, extracted (CI run of 5080cf5) | sample 10 gave no margin: its 100 uA point sank 96.5 uA, and the bench's 3 % check voided it | B, the divider's nodes and an open TAPB carry pA at slow_cold, so the extracted cell's operating point sits a few % off the DC sweep | the check allows 10 %: the false solutions seen were 19-57 % off their point |

## 4. Taps

The pins are a two-bit trim: a pin at VOUT is a 1, a pin open (held low by PA, PT), at GND or strapped to the
other pin a 0. TAPA adds MHT to MH (trip lower) and MA to the DC copy; TAPB adds MLT to ML (trip higher) and shorts
RT. At typ the four levels are 0.950, 0.974, 1.009 and 1.036 V, 24, 35 and 27 mV apart. At slow_cold the DC path
carries more of the clamp (the pair's DC tail is ~2 nA there), the steps shrink, and the gaps are 17, 28 and 19 mV:
two of three below the 20 mV aimed at. MLT at 2.4 and 2.8 um was run: slow_cold's low gap stays at 17 mV and
fast_hot's middle gap falls to 12 and 6 mV, so the 2 um unit stays. The slow_cold gap rows are open items.

## 5. The trip at ss with bcs passives

At ss with bcs passives, 0 C, the limiter alone sinks 0.5 mA at 1.124 V, against 1.062 V at slow_cold and the
limiter's own 0.9-1.1 V window (row crossing_lim_trip of signoff/crossings.toml). At the slow corners the pair's
DC tail is ~2 nA, so the DC path sets the 0.5 mA level, and its copy current flows in the rhigh string, whose bcs
sheet resistance is the lowest. The harvester's clamp there is 1.110 V (crossing_clamp, met).

| attempt | ss_bcs_cold | slow_cold | typ | fast_hot | cost |
|---|---|---|---|---|---|
| the cell (MM1, MM2: a 1:2 copy) | 1.124 V | 1.062 V | 1.009 V | 1.024 V | - |
| MM3, a third unit of the copy (1:3) | 1.071 V | 1.015 V | 0.957 V | 0.999 V | sens at typ 0.840 V against 0.903 V: the limiter draws 21 uA at 0.90 V |

The copy ratio moves the trip at every corner alike, and the sensitivity bench's rail at typ sits near 0.90 V,
so the window's top at ss with bcs passives and the sensitivity at typ cannot both be held by the ratio. The row
stays open with its figure (signoff/pending).

## 6. Figures

`signoff sim` on the schematic (`--schematic`, nominal devices unless a line names samples); the figures of the
extracted cell are in doc/datasheet.md, section 4. The lim rows and the samples of lim were run before PA's gate
moved to NG (section 3), which moved lim's figures at the three corners by at most 0.5 mV; lim_loop and ovp were
run after it.

| figure | before (hv PMOS sensor, CY) | typ | slow_cold | fast_hot | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| lim: leak at 0.75 V (nA) | 73.9 typ | 24.9 | 1.8 | 303 | 1.8 | 306 |
| lim: rail at 0.5 mA (V) | 1.006 typ, 1.056 slow_cold | 1.009 | 1.062 | 1.024 | 1.124 | 1.012 |
| lim: ideal 0.5 mA arrival on 200 pF (V) | 1.234 slow_cold, 1.291 ss_bcs_cold | 1.090 | 1.144 | 1.055 | 1.148 | 1.054 |
| lim: cold-start share (%) | 0.83 typ | 3.10 | 3.45 | 3.05 | 3.06 | 3.44 |
| lim_loop: phase margin (deg) | 46.7 typ | 74.4 | 74.1 | 48.8 | 65.6 | 50.2 |
| ovp: clamp (V) | 1.192 slow_cold, 1.262 ss_bcs_cold | 1.058 | 1.103 | 1.036 | 1.110 | 1.033 |
| ovp: settled clamp (V) | 1.138 slow_cold | 1.008 | 1.023 | 1.017 | 1.038 | 0.997 |

Under mismatch (30 samples unless stated): leak at typ 23.1-27.3 nA; rail at 0.5 mA at slow_cold 1.051-1.074 V;
ideal arrival at slow_cold 1.130-1.159 V; phase margin at slow_cold 73.0-74.9 deg; the harvester's arrival at
slow_cold (ovp_arr, 8 samples) 1.092-1.118 V.

The loop's phase margin under mismatch is a recorded run, not a row (`signoff sim signoff/fukar.toml lim_loop
--corner slow_cold --samples 30`; it was a row, stability_mc, in the CI run of 5080cf5, which took 4,520 s). On
the extracted cell, in that run, 29 of 30 samples gave 75.95-78.33 deg; sample 10 gave no figure under the
bench's 3 % point check (section 3), and the lowest margin over its points was 77.88 deg. At the corners the
extracted cell gives 74.6, 77.1 and 50.7 deg (typ, slow_cold, fast_hot; CI), so fast_hot meets the 50 deg aimed
at there, where the schematic gives 48.8 deg.

On the schematic, fast_hot's phase margin, 48.8 deg at 100 kohm and 100 uA, misses the 50 deg aimed at (the locked
row holds 45 deg; the extracted cell gives 50.7 deg).
The margin falls with the rail's resistance: NG's feed-forward CF and the kick CK both couple the rail into NG,
and at fast_hot the pair's tail is largest. Not mended here.
