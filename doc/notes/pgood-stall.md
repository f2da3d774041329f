# fk_pgood: the "timestep too small" stall at the PG edge

What failed: a few mismatch samples of the pg bench stop with `doAnalyses: TRAN: Timestep too small ...
trouble with node "xdut.n1"` while PG switches, so pg_rise and pg_hyst have no value. It happened with the
first cut (7 of 300 samples at typ) and again with the cell as built (doc/notes/pgood-slopes.md). All figures
below are for the cell as built, schematic, from the pg bench's own run folders (`signoff sim
signoff/fukar.toml pg --corner C --samples N`), re-run with one solver setting changed at a time.

## 1. Why it is numerical and not a metastable circuit

- The same sample passes the same instant with a shorter step and reads thresholds in line with the others
  (typ sample 49: rise 0.5990 V, hysteresis 57.5 mV with a 10x shorter step; the 294 completed samples of that
  run span 0.575-0.636 V and 42-70 mV).
- The waveform up to the stop is smooth: slow_cold sample 11 stops half-way through PG's fall at 0.1 mV/us,
  PG at 0.23 V and falling steadily, after twelve accepted steps of 0.08-0.5 us.
- PG's edge is regenerative and finishes while the rail hardly moves: at 0.1 mV/us and slow_cold (the slowest
  case) PG goes from 10% to 90% of VOUT in 0.45-1.5 us when it rises and 2-8 us when it falls (under 1 mV of
  rail), against tens of mV of rail that the comparator alone would take.
- On the first non-converged iteration every node is already NaN (`set ngdebug` prints `node xdut.n1 is nan`);
  a metastable circuit has finite node voltages.
- The stop is moved, not removed, by every solver setting tried (table below), and lands on other seeds: the
  trajectory decides it, not the circuit.

## 2. Mechanism (found by the runs above; the last step is inferred)

The hysteresis is a fold of the DC solution, where the DC Jacobian is singular. With a long step the
capacitive companions (C/dt) are too small to keep the transient Jacobian away from singular where a step
lands on the fold. `itl4` = 4 or 6 leaves the stop at exactly the same instant, so the NaN appears in the first
Newton iterate of that step: the linear solve throws the iterate far outside the devices' range, and the
compiled PSP model returns NaN there (built-in SPICE devices limit their junction steps; the kit's compiled
models are not seen to). ngspice then restarts every shorter step from the NaN iterate, down to 6e-19 s.
The same cell without the hysteresis feedback never stopped (first cut, 0 of 300).

## 3. Settings tried (seeds 1-300 at typ, 1-30 at slow_cold and fast_hot, the same samples each time)

| setting in the bench deck | typ | slow_cold | fast_hot | note |
|---|---|---|---|---|
| none (gear, step 0.5 us / 5 us) | 6 of 300 (49, 81, 99, 141, 168, 199) | 2 of 30 (8, 26) | 0 of 30 | the reference |
| `trtol=1` | 3 of 300 (91, 179, 232) | - | - | other seeds stop |
| `maxord=1` (backward Euler) | 5 of 300 (85, 147, 197, 209, 272) | 0 of 30 | - | other seeds stop |
| `method=trap` | 1 in the first 86 (51) | - | - | run stopped there |
| `cshunt=1e-15` | 4 in the first 91 (36, 72, 75, 90) | - | - | run stopped there |
| `rshunt=1e12` | the 8 stopped samples pass | - | - | moves slow_cold rises by 16-19 mV (1 pS per node against tens of pA in the divider): rejected |
| step 10x shorter (50 ns / 0.5 us) | the 8 stopped samples pass | 1 of 30 (11) | 0 of 11 | slow_cold 11 passes with trap added |
| step 10x shorter and `method=trap` | FINAL_TYP | FINAL_SC | FINAL_FH | in benches/pg.sp |

A dash is a run not made. Threshold shifts against the reference, over the samples that completed in both:
FINAL_SHIFT.

## 4. Remedy

The bench deck (benches/pg.sp) takes a 10x shorter maximum step (the rail moves 0.05 mV a step) and
trapezoidal integration (2C/dt companions, against 1.5C/dt for gear-2). Both raise the capacitive share of the
Jacobian where a step meets the fold; nothing in the IP changes. No circuit change removed the stop: the five
variants of the first cut (its note) and this cell all stop at the same rate, because every detector with
hysteresis has the fold. Slowing the feedback path (a delay in MSW's gate drive) would widen the fold's time
constant and was not tried. The cost is about 13 s a sample in place of 2 s (single thread, typ).
