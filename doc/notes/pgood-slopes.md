# fk_pgood: rise moved with the rail's slope (first cut), and the cell that replaced it

Schematic figures (ngspice, kit models). Runs: `signoff sim signoff/fukar.toml pgstart --corner C` for the cell
as built; hand-written copies of the pgstart deck (same corner header, the rail driven through 10 ohm, ramps
0 -> 0.75 V) under build/ for the first cut and the variants, about 60 short runs.

## What failed

The first cut (doc/notes/pgood-first-cut.md) rose at a rail that depended on the rail's slope. Driven so that
v(vout) itself ramps (10 ohm into the bank), its rise was:

| ramp 0 -> 0.75 V | 0.1 us | 0.3 us | 1 us | 3 us | 10 us | 100 us | 1 ms |
|---|---|---|---|---|---|---|---|
| typ | 0.750 | 0.719 | 0.612 | 0.531 | 0.569 | 0.614 | 0.612 |
| slow_cold | 0.750 | 0.735 | 0.681 | 0.637 | 0.586 | 0.471 | 0.605 |
| fast_hot | 0.682 | 0.564 | 0.659 | 0.642 | 0.626 | 0.615 | 0.612 |

0.750 means PG rose only when the ramp ended. The whole harvester's -15 dBm cold start (review L5) sat in the
low part of this table.

## Cause

Two effects, both confirmed on the 3 us ramp at typ (the first cut, VOUT = 0.600 V):

1. Capacitive division of the diode divider. TAP read 0.161 V against 0.240 V (2/5 of the rail) on the 1 ms
   ramp. The diodes carry about 1 nA at typ and tens of pA at slow_cold, so on a fast ramp the taps follow the
   ratio of the capacitances, not of the currents, and ML's and MT's gates load TAP. A low TAP weakens ML, so
   PG rises early. At slow_cold the divider is capacitive even at 0.1 mV/us.
2. The comparator is starved on a fast ramp. X sat at 0.19 V (the capacitive split between its loads), not at
   the rail, because ML's current is far below C dV/dt of X and Y. Where MH wakes first, PG rises early (typ,
   3 us); where it wakes late, PG rises when the ramp ends (slow_cold, 0.1-0.3 us).

## Fix (cell as built)

- A compensated divider: a 0.6 pF cmim across each diode, so that the capacitive and the current ratio are
  the same, and CX (12 fF, VOUT to TAP) to balance the ground load left on TAP. The tail's gate moved to a
  divider of its own (MQ1, MQ2), so that only ML loads the accurate one. TAP stays within 0.4% of VOUT/3 from
  0.2 us to 1 ms ramps at all three corners. Smaller cmims (0.2 pF) left 2-6% of error that moved with the
  corner, since at slow_cold the ratio is capacitive at both test rates.
- A slope boost: CB (97 fF) from VOUT into a diode MBD, mirrored 8x into the tail (MB). The tail then carries
  CB dV/dt x 8 on a ramp and nothing at DC, so the pair's current grows with the slope it has to follow.
- A wider pair (4 um) and small mirror and inverter gates, so that X and Y keep up with a 2 V/us rail; CXV
  (2.3 fF) holds X at the rail and CPG (14 fF) holds PG at GND before the devices wake.
- Hysteresis by the mirror's ratio, switched from PG (MSW), in place of a switch across a diode: a switch
  across a compensated diode must carry the divider's capacitive current (~0.3 uA at 2 V/us) and could not.

## Result (`signoff sim signoff/fukar.toml pgstart --corner C`, schematic, nominal)

| ramp 0 -> 0.75 V | 0.2 us | 0.5 us | 1 us | 3 us | 10 us | 100 us | 1 ms |
|---|---|---|---|---|---|---|---|
| typ | 0.658 | 0.639 | 0.629 | 0.620 | 0.616 | 0.611 | 0.605 |
| slow_cold | 0.671 | 0.640 | 0.637 | 0.638 | 0.621 | 0.608 | 0.601 |
| fast_hot | 0.645 | 0.633 | 0.629 | 0.625 | 0.620 | 0.611 | 0.610 |

The fastest ramp still reads up to 70 mV above the slow ones (slow_cold): the pair's current at a low rail
sets that lag. The 0.2 us ramp (3.8 V/us) is faster than the +5 dBm cold start (2.7 V/us at typ, measured
on the whole harvester from 0.3 to 0.6 V); the 0 dBm start climbs 1.4 V/us (a 0.5 us ramp). The cell alone
takes 126 nA at 0.75 V typ, 32 nA slow_cold, 573 nA fast_hot (rail held, PG high; hand-written deck).
