# Model: errors at -20 dBm and in the cold start

The long sweeps (`make sweeps`, scripts/sweeps.tcl, record doc/sweeps.md, typ, nominal devices, the stage and the
limiter extracted) check the real-number model against transistor runs. Two checks were far off in the sweeps
run of 2026-12-24 02:02 UTC, whose tables came from an ideal balanced drive at the rails 0.50, 0.70 and
0.85 V: VOUT at -20 dBm and 4 uA read 97.6 mV low, and in a -15 dBm cold start PG rose 1.06 us late with the
rail 83 mV low at 8 us. Neither is a row of the specification (model_agree is judged at -15 dBm). The cold start
is mended; the -20 dBm point is not.

## 1. Cold start at -15 dBm

### What failed

PG rose at 5.36 us against the transistors' 4.30 us, and VOUT at 8 us was 0.778 V against 0.861 V.

### Cause (each part checked by a run)

- The model integrated onto one capacitance, 235 pF, read at 0.75 V. An AC run by hand on the typ netlist of the clean-clone CI run of 9b88f1c (stage and limiter extracted), the rail
  held at 0.1 to 1.0 V (100 kHz, RF off) gives the rail's capacitance as 127 pF at 0.1 V, 123 pF at 0.3 V,
  148 pF at 0.5 V, 201 pF at 0.6 V and 239 pF at 0.8 V: the bank's thick-oxide NMOS gates deplete below their
  threshold. Above 0.85 V the limiter's loop adds its own reactance to the AC current (31 pF at 0.9 V,
  1.5 nF at 1.0 V), so that is not the bank's.
- Held-rail runs at 0.20 and 0.40 V through the source (by hand on the same netlist, and in the sweeps) show that the rectifier's current hardly depends on the
  rail there: about 17 uA at -16 dBm at both. The transistors' cold start rises at 0.168 V/us over its first
  2 us, which is 21 uA on about 125 pF. The Thevenin line from rails at 0.50 V and above, carried down to 0 V,
  gave the model about twice that current. Early in the start the two errors cancelled (too much charge on too
  much capacitance), which is why the two curves agreed up to 1 us.

### Fix

The table file gives the rail's capacitance against the rail (scripts/model.tcl, model::dc_runs: 0 to 0.80 V
in 0.05 V steps, held flat above), and the model takes C(VOUT) in its backward-Euler step. The sweeps'
tables take the rails 0.20, 0.40, 0.55, 0.70 and 0.85 V, so that G and Rout at the low amplitudes of a start
come from the low rails that reach them (fk::source_cells). The sign-off's bench keeps the rails 0.65, 0.80
and 0.95 V, which are what model_agree needs.

### Result

The sweeps run of 2026-12-24 06:51 UTC (doc/sweeps.md, doc/coldstart.png): PG at 3.98 us against 4.30 us
(-0.32 us), VOUT at 8 us 0.880 V against 0.861 V (+18.9 mV).

## 2. VOUT at -20 dBm and 4 uA: 85.7 mV low

The model gives 0.661 V against the transistors' 0.747 V (sweeps run of 06:51 UTC). The transistors' net rail
current changes by only about 7.5 uA per volt there (the sweeps run of 02:02: +0.71 uA at 0.65 V, +0.40 uA at
0.70 V, -0.03 uA at 0.75 V), so an error of under 1 uA moves VOUT by about 0.1 V. From -15 dBm up the
limiter's steep current sets the zero and the same error moves VOUT by under 1 mV.

### Cause (traced on the tables of the run of 06:51)

fk::rect_fit gives each amplitude one Thevenin line, G and Rout, by least squares over the rails whose runs
reach that amplitude. The rectifier's current against the rail at a fixed amplitude is curved, and the line
misses it at each rail. Read at the amplitudes of the -20 dBm runs:

| rail (V) | amplitude (V) | run's current (uA) | the tables' line (uA) | line minus run (uA) |
|---|---|---|---|---|
| 0.20 | 0.503 | 6.18 | 6.79 | +0.60 |
| 0.40 | 0.517 | 5.68 | 5.80 | +0.12 |
| 0.55 | 0.529 | 5.22 | 4.84 | -0.38 |
| 0.70 | 0.546 | 4.57 | 3.74 | -0.82 |
| 0.85 | 0.581 | 3.02 | 4.32 | +1.31 |

At 0.70 V, next to the transistors' zero, the model's current is 0.82 uA short, which accounts for the
error. The sign-off's three rails are nearer the -15 dBm operating point, where the fit's misses are smaller
and the limiter sets the zero (model_agree 0.2 to 0.8 mV at the three corners).

### Not mended

G and Rout for each interval between two neighbouring rails, in place of one line an amplitude, would follow
the curve; it changes the table file's format and the model's rectifier step, and has not been built or
run.

## 3. Speed

The model is slower on the sweeps' tables (75 amplitudes at five rails, against 14 at three before): a point
took 86 to 114 s against about 31 s (214 s for the seven checks), with the machine's load at 8.6 to 16.6 (two CI runs beside it). The
ratio to ngspice on the five power points fell from 22 to 7. The model's table lookups search their grid in
order; a bisection search would cut that part, and has not been tried.
