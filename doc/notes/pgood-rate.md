# fk_pgood: thresholds that moved with the ramp rate at slow_cold, and the settled threshold (reviews R7, R2)

Schematic figures (ngspice, kit models). Runs: `signoff sim signoff/fukar.toml pg|pgstart|iq|pgref --corner C
--samples 0` (nominal) and `signoff sim signoff/fukar.toml pg --corner C --samples 30 -j 2` (mismatch); the
analysis used hand-written copies of the pg deck under build/ (rail 0.4 -> 0.7 -> 0.4 V at 1, 0.1 and
0.01 mV/us, internal nodes saved), an AC run at a held rail with PG high, and about forty cell variants.

## 1. What failed

Review R7 asks the thresholds at 1 and 0.1 mV/us to agree within 5 mV. The cell before this change gave
pg.rate_mv 6.1-10.3 mV over the 28 completed samples at slow_cold (typ 1.3-2.5 mV, fast_hot 1.6-4.0 mV), and
7.36 mV nominal at slow_cold.

## 2. Cause

The falling edge at 1 mV/us is late. Nominal slow_cold, against a 0.01 mV/us ramp (the quasi-static reference):

| edge | 1 mV/us | 0.1 mV/us | 0.01 mV/us |
|---|---|---|---|
| rise | 601.4 mV (+4.0) | 597.5 mV (+0.1) | 597.4 mV |
| fall | 540.6 mV (-8.9) | 548.3 mV (-1.2) | 549.5 mV |

- Divider. TAP is within 0.3 mV of VOUT/3 at every crossing, and M within 0.3 mV of VOUT/2, so the divider's
  error is below 0.5 mV at the input.
- Boost. The slope boost acts on rising rails only. Removing it moves the 1 mV/us rise by 1.2 mV and leaves
  the falls unchanged to 0.01 mV.
- Comparator delay. With PG high the mirror gives X only 2/3 of ML's current, and at a 0.55 V rail at
  slow_cold the tail carries about 4 nA (MH 1.7 nA). The gain from VOUT to X rises from 4 at 0.560 V to 29 at
  0.550 V while its pole falls from 123 kHz to 14 kHz (gain-bandwidth about 0.45 MHz, X loaded by 10.4 fF).
  Passing this fold at 1 mV/us, X lags by 1.5 mV of rail at X = 0.10 V and by 8.5 mV by the time it reaches
  the inverter. The output inverter's sizes and MSW's width move the lag by less than 1 mV.

The lag falls with the pair's current at the falling threshold and with the capacitance of X. The tail's
current grows about sixfold from 0.55 to 0.75 V (gate at VOUT/2), so it cannot be raised much without the
quiescent budget; a wider MT alone saturates, because S (TAP - Vgs(ML), about 40 mV) drops and MT leaves
saturation.

## 3. Fix (cell as built)

| device | before | after | reason |
|---|---|---|---|
| MQ1, MQ2 | 0.3 um / 1 um | 0.15 um / 4 um | they took 55 nA at 0.75 V typ (236 nA fast_hot) for a gate bias |
| MT | 0.15 um / 12 um | 0.45 um / 12 um | the tail current at the falling threshold, paid from MQ's saving |
| ML | 4 um / 0.5 um | 5 um / 0.5 um | less Vgs, so S stays high and MT saturated; the threshold rises 17-20 mV |
| CXV | 2.3 fF, VOUT to X | removed | C of X 10.4 -> 8.1 fF; pgstart shows no false high without it |

## 4. Attempts

Only one attempt was recorded with the benches. The variants tried on the copy of the pg deck (slow_cold,
nominal, larger difference of the two rates) guided it:

| variant | rate | rise at 0.1 mV/us | cell at 0.75 V typ |
|---|---|---|---|
| as before | 7.73 mV | 597.5 mV | 127 nA |
| MQ weaker | 7.65 mV | 598.1 mV | 79 nA |
| MQ weaker, MT 0.3 um | 6.18 mV | 596.7 mV | 121 nA |
| MQ weaker, MT 0.45 um, no CXV | 4.59 mV | 595.9 mV | 161 nA |
| the same, MT 0.6 um, ML 5 um | 3.26 mV | 614.6 mV | 210 nA |
| the same, MT 0.45 um, ML 5 um (built) | 3.19 mV | 615.1 mV | 170 nA |
| the same, ML 6 um | 2.68 mV | 631.4 mV | 176 nA |
| the same, ML 6 um, MH 8 um | 4.27 mV | 605.8 mV | 176 nA |
| tail gate at VOUT/3 (three MQ diodes) | 69-89 mV | - | 18 nA |

ML at 6 um gave the best rate but raised pgstart's 0.2 us ramp to 0.684 V at fast_hot against 0.70 V; a wider
MH brings the threshold back but loads X. With its gate at VOUT/3 the tail's gate lags the rail and the falls
at 1 mV/us came 70-90 mV late.

## 5. Results (cell as built)

The pg, pgstart and iq benches gave the figures below (nominal, schematic).

| figure | slow_cold | typ | fast_hot |
|---|---|---|---|
| pg.rise_v (1 / 0.1 mV/us) | 0.6167 / 0.6148 V | 0.6231 / 0.6226 V | 0.6298 / 0.6300 V |
| pg.fall_v (1 / 0.1 mV/us) | 0.5630 / 0.5667 V | 0.5693 / 0.5700 V | 0.5709 / 0.5734 V |
| pg.hyst_mv | 48.1 mV | 52.6 mV | 56.6 mV |
| pg.rate_mv | 3.77 mV (7.36 before) | 0.71 mV | 2.50 mV |
| pgstart.rise_v (worst of seven ramps) | 0.6516 V (1 us) | 0.6666 V (0.2 us) | 0.6643 V (0.2 us) |
| iq.iq_na | 83.8 nA (52.8 before) | 251.2 nA (208.3 before) | 1088 nA (1155 before) |

With 30 mismatch samples: at typ all 30 complete, rise 0.606-0.642 V, hysteresis 47.2-62.2 mV, rate
0.47-1.72 mV. At slow_cold 26 complete, rise 0.597-0.634 V, hysteresis 43.8-58.8 mV, rate 2.74-4.90 mV;
samples 8, 18, 25 and 29 stop with the solver's "timestep too small" at node xdut.n1 (doc/notes/pgood-stall.md;
before this change samples 8 and 26 stopped). Samples at fast_hot were not run. The quiescent row is set at
typ; at fast_hot the harvester was already over 300 nA before this change, and this change lowers it.

## 6. Settled threshold (review R2)

Review R2 asks for the rail at which the reference is within 2 mV of its final value. The detector has no
reference node: its threshold is where the pair balances, VOUT (1 - k) = Vgs(MH) - Vgs(ML) with TAP = k VOUT.
The figure pgref.ref_settle_v (benches/pgref.sp, scripts/pgmeas.tcl pgref) stands for it: on a rail ramped from
0 V at 0.1 mV/us, it is the lowest rail from which, up to PG's rise, both hold at every point:

- the tap referred to the input, |TAP - kf VOUT| / (1 - k) with kf the ratio read at the top of the ramp,
  is within 2 mV;
- the comparator holds its decision, X > 0.9 VOUT (scanned from below X's own edge, which must lie within
  50 mV below the rise).

| corner | ref_settle_v | TAP/VOUT at the top | rise on this ramp |
|---|---|---|---|
| slow_cold | 0.090 V | 0.33335 | 0.615 V |
| typ | 0.015 V | 0.33333 | 0.623 V |
| fast_hot | 0.001 V | 0.33333 | 0.630 V |

The compensated divider holds its ratio from the lowest rails (at most 0.7 mV at the input over the whole ramp
at slow_cold), and X is held at the rail from 0.09 V at slow_cold. The figure does not show the tail's bias:
the tail's current grows with the rail by design, so it has no settled value. The pair's current at the
threshold is shown by the rate row.
