# Model against transistors: a reference that read low, and the tables' rails

The real-number model (model/fk_harvester.sv) is compared with the transistors at -15 dBm and 4 uA by the bench
`model` (scripts/model.tcl). Runs: `signoff sim signoff/fukar.toml model --corner C --samples 0`, with the
stage extracted and the other cells on their schematics (before the limiter was drawn).

## 1. What failed

The first version of the bench compared the model with the sens bench's figure. At slow_cold the model read
0.961-0.964 V against 0.909 V, 52-55 mV apart, against the 40 mV of the row model_agree. At typ the two were
2.3 mV apart. A first table build also stopped on a negative pins' conductance (-6.4 uS at 0.40 V drive and
0.80 V rail) and, at fast_hot, on a rectifier current that rose with the rail at 0.40 V drive.

## 2. Cause

- The sens bench holds the rail at 0.70, 0.80, ... V and reads the zero of the surplus current on the straight
  line between the two rails around it. At slow_cold the surplus is +10.3 uA at 0.90 V and -104.8 uA at
  1.00 V, where the limiter conducts. The line puts the zero at 0.909 V, but the limiter's current is
  exponential, so the true zero lies near 0.96 V. The reference itself read low; the bench's comment says so.
- The first tables took the rectifier's current as the net surplus plus the other blocks' DC current, with the
  rails at 0.70 and 0.85 V. At a low drive the rectifier carries less than the limiter's and detector's
  currents, so the sum was a difference of near-equal terms and its slope could come out positive. With the
  rail held above the rectifier's open-circuit voltage, the cross-coupled stage returns a little power to the
  pins, so a small negative conductance is real.

## 3. Fix

- The bench searches the transistors' zero itself: the sens bench's netlist, one held rail a run, a 0.1 V
  bracket from 0.90 V, then four halvings to 6 mV.
- The rectifier's current is read by an ammeter in its output, in a probe copy of the top level written from
  cells/fk_harvester.spice, so the other blocks' current is measured apart. G and Rout come from the rails 0.80
  and 0.95 V, which bracket the operating points of the three corners. A drive that carries no forward current
  at any rail gets G = 0. The pins' conductance may be negative.

## 4. Result

The table gives the bench's figures before the limiter was drawn, nominal devices.

| corner | model (V) | transistors (V) | error (mV) |
|---|---|---|---|
| typ | 0.8999 | 0.9009 | 1.05 |
| slow_cold | 0.9639 | 0.9641 | 0.22 |
| fast_hot | 0.9378 | 0.9386 | 0.84 |

The typ run was made with the final drive grid (six drives); slow_cold and fast_hot with eight drives. The
figures on the extracted limiter are in the README's results table.

The tables are now taken through the benches' source and L-match at the rails 0.65, 0.80 and 0.95 V
(doc/notes/model-fault-balance.md, section 3).
