# Limiter: a threshold-difference comparator on the shunt's gate

Schematic figures (ngspice, kit models), limiter alone unless stated. Sizing runs: hand-written copies of the
cell under build/, with the decks lim.sp, lim_loop.sp and lim_taps.sp and small DC decks, at typ, slow_cold,
fast_hot and the two crossings (ss with bcs passives at 0 C, ff with wcs passives at 70 C), and for section 7 at
ss with wcs passives at 70 C too. Sections 2-6 describe the comparator as first built, with its figures in
section 6; section 7 gives the changes that made it answer an arrival from a resting rail, and the cell's
figures since (cells/fk_limiter.sch).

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
fast_hot's middle gap falls to 12 and 6 mV, so the 2 um unit stayed. Section 7's cell, whose comparator carries
the clamp at every corner, closed both gaps (23.2 and 26.2 mV at slow_cold).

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
so the window's top at ss with bcs passives and the sensitivity at typ could not both be held by the ratio.
Section 7's cell, whose comparator carries the clamp, sinks 0.5 mA at 1.02 V there (schematic).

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

## 7. Arrivals on a resting rail and returns after a gap

### 7.1 What failed

The ovp bench's runs c, d and e start the +5 dBm field from the limiter's DC state near the clamp: c and d stop
the field for 2 and 3 us on the settled clamp and let it return, e raises it with a 10 ns edge on a rail resting
at 0.95 V under -15 dBm. On the cell of section 6 (stage and limiter extracted) the highest rail was:

| run | slow_cold | typ | fast_hot | ss_wcs_hot | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| a (arrival from -15 dBm at 0.75 V) | 1.1201 | 1.0579 | 1.0283 | 1.0965 | 1.1299 | 1.0260 |
| c (2 us gap) | 1.2028 | 1.1458 | 1.0857 | 1.2307 | 1.2528 | 1.0767 |
| d (3 us gap) | 1.2125 | 1.1520 | 1.0744 | 1.2368 | 1.2550 | 1.0683 |
| e (rail at 0.95 V) | 1.2288 | 1.1152 | 1.1019 | 1.2203 | 1.2584 | 1.0859 |

The clamp row missed at slow_cold and the crossing's at ss with bcs and with wcs passives. The limiter alone on
the bank, from its DC state at 0.95 V, under an ideal 0.5 mA step peaked at 1.248 V at slow_cold (1.154 V from
0.75 V).

### 7.2 Cause

The tail's bias QA-QC (four subthreshold diodes with MBD) passed pA at the slow corners, so B rested at
0.06-0.09 V and the tail at 0.4-1 nA near the clamp. A rising rail lifts B through CB at 0.82 of its own rise,
and the tail reached the ~1 uA that lifts NG only when B had risen ~0.2 V: the rail had climbed ~0.25 V by then,
wherever it started. From 0.75 V that climb passes the trip anyway; from 0.95 V, or from a gap's droop, it ends
above 1.2 V. A slow fall during a gap also pulls B down through CB (to ~0 V at slow_cold), so the return starts
further behind. The QA-QC bias spread ~200x over the corners (0.04 nA into B at slow_cold, 7.6 nA at fast_hot,
at 1.0 V).

At ss and 70 C two more things held the clamp back: the pair balanced highest there (1.01 V against 0.96-0.98 V
at the other corners), and PK's off-state current, with 32 um, held NG near GND on a resting rail.

### 7.3 Readiness against the loop's margin

A tail ready to answer is a tail that conducts at rest, and the pair's resting gain then joins the clamp loop:
with a constant current into B at slow_cold (schematic) the loop's margin fell from 74 deg to 51.8, 45.5 and
39.6 deg for 0.5, 1 and 4 nA, while the arrival from 0.95 V fell from 1.228 V to 1.149, 1.136 and 1.109 V
(limiter alone, ideal 0.5 mA). The feed-forward CF buys the margin back, roughly with its square, and slows the
comparator's lift of NG in proportion to NG's capacitance. The cell of section 7.5 spends both: a resting tail
of ~2.4 x D1's current and two CF units.

### 7.4 Attempts

Each attempt was run on the schematic (limiter alone under an ideal 0.5 mA, lim and lim_loop) at the six corners
unless a line names fewer; "arrival" is the peak from a resting 0.95 V.

| attempt | seen | kept |
|---|---|---|
| a copy of D1 (0.15 um / 6 um, gate M) into B beside QA-QC | arrival 1.094 V at slow_cold, leak 292 nA at 0.75 V typ, margin 38-40 deg | no |
| the same copy at 0.15 um / 24 um | arrival 1.123 V at slow_cold, leak 98.6 nA typ, margin 38.7 deg at slow_cold | no |
| the copy alone (QA-QC removed), 0.15 um / 48 um | arrival 1.138-1.173 V over the slow corners, margin 38.5-43.6 deg | no |
| the same with CF doubled | margin 47.6-52.3 deg, arrival 1.199 V at ss with wcs passives | no |
| a copy that a replica of the shunt (gate NG) steals once the shunt conducts | arrival 1.14-1.17 V, but the gap returns 1.22-1.38 V (the shunt conducts through a gap) and lim_loop found a second operating point at typ | no |
| the copy with CF doubled, MH three units and the taps resized | arrival 1.160 V at ss with wcs passives, margin 50.3-57.6 deg | yes, with the items below |
| PK at 8 um | arrival 24 mV lower at ss with wcs passives, margin 45.5 deg at ff with wcs passives | 16 um instead |
| MBD 1 um / 1 um, against the tail's mismatch | arrival 1.17-1.21 V at the slow corners (the longer MBD shifts the copy) | 1 um / 0.5 um instead |
| the copy through MBD 0.5 um | leak at 0.75 V typ 42-88 nA over 30 samples, two above 80 | MBD 1 um / 0.5 um with CB 11.3 um |

### 7.5 The cell

- QA, QB, QC keep their places and become a copy of D1: gates on M, 0.15 um / 13 um each in series, each bulk
  at its own source. They pass 0.17 of D1's current into B at every corner; with MB:MBD at 8:1 the tail rests at
  ~2.4 x D1's current (88 nA typ, 30 nA slow_cold, 218 nA fast_hot at 1.0 V), and B rests within ~0.15 V of the
  level at which the slope's tail answers. D1's current spreads ~6x over the corners, not ~200x.
- MBD 1 um / 0.5 um (8:1) with CB 11.3 um (~0.2 pF): the same slope tail as before, with less of B's
  capacitance outside CB, and a smaller spread of the tail under mismatch.
- CF2, a second 17 um cmim beside CF, for the loop's margin with the resting tail.
- MH three units of 4 um, so that the pair balances at 0.92-0.96 V. With its resting tail the comparator now
  carries the clamp at every corner: 0.5 mA at 0.96-1.03 V.
- The taps act in the comparator: MHT is four units of 2.25 um interleaved with MH (TAPA: -64.5 mV typ, -46.5 mV
  slow_cold), MLT stays 2 um (TAPB: +32.8 and +26.2 mV), both together -33.2 and -23.4 mV.
- PK 16 um (two fingers of 8 um): at ss and 70 C the wider PK held NG low on a resting rail; with 32 um the
  arrival there peaked 11 mV higher, with 8 um the margin at ff with wcs passives fell to 45.5 deg.
- RS 3 um x 1 um: with 2 um the arrival at ss and 70 C peaked 7 mV higher and the turn-off took up to 60 ns.
- The divider V1-V5 at 8 um (3.2 nA at 0.75 V typ, 0.16 nA at slow_cold). With 4 um the extracted cell's DC
  sweep in lim_taps at slow_cold jumped at one point (0.966 V) to a second solution, with TQ 24 mV low, the
  open TAPB at 0.21 V and every copy sinking 0.7-1.6 mA; the first crossing of 0.5 mA then read 0.965 V and the
  taps' steps collapsed (gap_mid 0.3 mV). TQ's own current was then comparable to the pA that the pair's gates
  and the floating tap nodes exchange with it. With 8 um (the extraction of the redrawn cell) no copy's current
  falls anywhere along that sweep at slow_cold; the 4 um cell's sweep had not jumped at ss with bcs or wcs
  passives, typ or fast_hot. On the schematic the change moves the clamp and the taps by at most 0.5 mV and the
  arrivals by less than 0.1 mV, and adds 1.5 nA of leak at 0.75 V typ and 32 nA at fast_hot.

### 7.6 Figures

Limiter alone, schematic, ideal 0.5 mA on the bank (the peak of the arrival from a resting 0.95 V, and of the
return after a 2 us stop from the 0.5 mA level), lim and lim_loop:

| figure | slow_cold | typ | fast_hot | ss_wcs_hot | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| arrival from 0.95 V (V), before | 1.228 | 1.129 | 1.113 | 1.225 | 1.247 | - |
| arrival from 0.95 V (V) | 1.128 | 1.064 | 1.012 | 1.160 | 1.143 | 0.991 |
| return after a 2 us stop (V), before | 1.243 | - | - | 1.269 | 1.289 | - |
| return after a 2 us stop (V) | 1.074 | 1.057 | 1.025 | 1.130 | 1.093 | 1.021 |
| rail at 0.5 mA (V) | 1.000 | 0.977 | 0.965 | 1.030 | 1.019 | 0.958 |
| leak at 0.75 V (nA) | 4.8 | 52.6 | 435 | 28.7 | 4.8 | 436 |
| phase margin (deg) | 61.0 | 53.8 | 52.8 | 57.7 | 52.2 | 52.0 |

Under mismatch (30 samples, schematic): leak at 0.75 V typ 42.9-70.9 nA; at slow_cold the rail at 0.5 mA
0.966-1.045 V and the ideal arrival from 0.75 V 1.071-1.115 V. The loop's margin at slow_cold under mismatch
(`signoff sim signoff/fukar.toml lim_loop --corner slow_cold --samples 30 --schematic`) is 53.4-65.2 deg over the
30 samples. With the 4 um divider, sample 16 had given no figure: its 100 uA point solved at 100 kohm on a second
operating point (374 uA at the sweep's 0.983 V, the open TAPB at 0.118 V instead of 0.9 mV), and the bench's
10 % point check voided it.

The whole harvester (stage and limiter extracted, bank and detector schematic; `signoff sim` of the ovp bench
on this cell with the divider still at 4 um; the sign-off's figures of the cell as drawn now are in
doc/datasheet.md, section 4), highest rail of runs a / b / c / d / e:

| corner | a | b | c | d | e |
|---|---|---|---|---|---|
| slow_cold | 1.0572 | 0.9503 | 1.0715 | 1.0783 | 1.1182 |
| typ | 1.0227 | 0.9521 | 1.0424 | 1.0448 | 1.0485 |
| fast_hot | 0.9926 | 0.9504 | 1.0151 | 1.0175 | 0.9933 |
| ss_wcs_hot | 1.0649 | 0.9855 | 1.1143 | 1.1191 | 1.1468 |
| ss_bcs_cold | 1.0599 | 0.9376 | 1.1074 | 1.1148 | 1.1385 |
| ff_wcs_hot | 0.9901 | 0.9452 | 1.0098 | 1.0112 | 0.9612 |

The clamp now settles lower (run a's vend_v 0.960-0.986 V at the sign-off's corners, 1.005-1.017 V before), because the comparator
carries it. At 0.90 V the limiter alone draws 0.30 uA typ (0.47 uA before) and 2.2 uA fast_hot (0.68 uA).
The quiescent current at typ rose from 220.2 to 230.3 nA.

A 2 us gap at 4 uA that begins 3 us after +5 dBm reaches an empty rail (slow_cold, 10 ns edges; a recorded run,
not a bench; stage and limiter extracted) still ends at 0.671 V (0.666 V before): the fast start leaves NG at
~0.62 V and the shunt drains the bank through the gap.
