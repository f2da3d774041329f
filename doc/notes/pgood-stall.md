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
- The waveform up to the stop is smooth: slow_cold sample 11 (with the 10x shorter step) stops half-way through
  PG's fall at 0.1 mV/us, PG at 0.23 V and falling steadily, after twelve accepted steps of 0.08-0.5 us.
- PG's edge is regenerative and finishes while the rail hardly moves: at 0.1 mV/us and slow_cold (the slowest
  case) PG goes from 10% to 90% of VOUT in 0.45-1.5 us when it rises and 2-8 us when it falls (under 1 mV of
  rail), against tens of mV of rail that the comparator alone would take; at typ in 50-280 ns (rise) and
  0.13-1.4 us (fall).
- On the first non-converged iteration every node is already NaN (`set ngdebug` prints `node xdut.n1 is nan`);
  a metastable circuit has finite node voltages.
- The stop is moved, not removed, by every solver setting tried (table below), and lands on other seeds: the
  trajectory decides it, not the circuit.

## 2. What the runs show about the cause

- The NaN is made inside the kit's compiled PSP model, from a Newton iterate that has already left every
  physical range. With floating-point traps on invalid operations (a two-line preloaded library calling
  `feenableexcept(FE_INVALID)`, ngspice under gdb, a breakpoint on the model's `eval_0` that keeps the
  instance and the simulator data it is called with), the first invalid operation of a stopped run is in
  `eval_0` of psp103.osdi. At that moment (typ seed 49, the first attempt at a full 0.5 us step from the last
  accepted point, t = 0.42275 ms) the iterate holds node voltages from -1.6e5 V to +9e6 V. A sample that
  completes (typ seed 1) makes no invalid operation at all. The instance, found by the W and L in its data, was
  MQ2 (lv PMOS 0.3 um / 1 um) in seed 49 and the PMOS of the sensor's sg13g2_inv_1 in seeds 81 and 99: whichever
  device first meets the wild voltages.
- So one linear solve of the Newton iteration throws the iterate out by 1e5 V. That happens where the
  transient Jacobian is near singular: at the hysteresis fold the DC Jacobian is singular, and the capacitive
  companions (C/dt) of a long step are too small to lift it. Built-in SPICE devices limit their junction and
  gate steps against this; the compiled PSP model does not, and returns NaN. ngspice then starts every
  shorter retry from the NaN iterate, down to 6e-19 s. `itl4` = 4 or 6 leave the stop at the same instant,
  since the first solve already diverges.
- The regenerative loop is needed: the same cell with its feedback inverted (the planted fault) never stopped
  in 90 samples, and the first cut without its hysteresis never stopped in 300.
- A shorter step helps but does not remove it: a 10x shorter step let all eight stopped samples through, yet
  typ seed 52 (with trapezoidal integration) stops half-way through PG's fall after 50 ns steps.

## 3. Settings and circuit variants tried

Seeds 1-300 at typ and 1-30 at slow_cold and fast_hot are the same samples in every row; each setting was
added to the pg bench's own deck, one at a time, and run on the cell as built. Stopped samples are listed by
seed; the shift is the largest change of any of the four thresholds (rise and fall at both rates) over the
samples that completed with and without the setting. Every run of this section used ngspice's default solver as installed,
Sparse 1.3; the benches have named KLU since (doc/notes/solver-ci-time.md).

| setting or variant | typ | slow_cold | fast_hot | largest shift |
|---|---|---|---|---|
| none (gear, step 0.5 us / 5 us): the reference | 6 of 300 (49, 81, 99, 141, 168, 199) | 2 of 30 (8, 26) | 0 of 30 | - |
| `trtol=1` | 3 of 300 (91, 179, 232) | 1 of 30 (20) | 0 of 30 | 0.9 mV typ, 4.4 mV fast_hot |
| `maxord=1` (backward Euler) | 5 of 300 (85, 147, 197, 209, 272) | 0 of 30 | 0 of 30 | 0.8 mV typ, 4.0 mV fast_hot |
| step 10x shorter (50 ns / 0.5 us) | the 8 stopped samples pass | 1 of 30 (11) | 0 of 11 | 0.7 mV slow_cold, 1.7 mV fast_hot |
| step 10x shorter and `method=trap` | 2 of the first 60 (25, 52) | - | - | - |
| `method=trap` | 1 of the first 86 (51) | - | - | 0.8 mV |
| `cshunt=1e-15` | 4 of the first 91 (36, 72, 75, 90) | - | - | 0.9 mV |
| `rshunt=1e12` | the 8 stopped samples pass | - | - | slow_cold rise 16-19 mV lower (1 pS a node against tens of pA in the divider) |
| `rshunt=1e16` (60 aA a node at 0.6 V) | not run | 1 of 30 (30) | 4 of 30 (4 and three more) | - |
| `option sparse` (Sparse 1.3, the solver that the reference already used: no change) | stops at the same instants as the reference | - | - | - |
| `itl4=4`, `itl4=6` | stops at the same instants as the reference | - | - | - |
| circuit: MSW on the source side of MP2C..E | 6 of the first 150 | - | - | - |
| circuit: no slope boost (CB, MBD, MB removed) | 8 of the first 150 | - | - | - |
| the planted fault pg_no_hyst (no regeneration) | 0 of 30 | 0 of 30 | 0 of 30 | - |

A dash is a run not made. The rshunt=1e16 row comes from `signoff sim signoff/fukar.toml pg --corner C --samples 30`
with the option in the bench; hand-written copies of slow_cold seeds 8 and 26 with rshunt=1e14 and 1e16 had
finished (rise 0.601 and 0.596 V, hysteresis 46.6-56.5 mV), so the whole corners were run, and the stops moved
to other seeds. Every setting moves the stop to other seeds at a rate of about 1 to 2%; none removes
it. Two more facts came out. First, at fast_hot the rise at 0.1 mV/us itself moves by up to 4.4 mV with the
solver setting (a 5 us step at 0.1 mV/us is 0.5 mV of rail, and PG creeps before it regenerates there), so
no setting can both refine that figure and keep it within 1 mV of the reference. Second, the planted fault,
the same cell with its feedback inverted, never stops: the regenerative loop is needed for the stop.

## 4. Status

The sign-off (`signoff run signoff/fukar.toml`) takes the rows pg_rise and pg_hyst with 30 samples at typ
only. In the CI run all 30 completed (rise 0.588-0.625 V, hysteresis 47.4-62.4 mV), and the planted fault
pg_no_hyst was caught. The stops below concern the 30 samples at slow_cold that the design asks beyond the
sign-off, run with `signoff sim`.


Open, as a limit of the tool: the kit's compiled PSP model has no step limiting and returns NaN on a diverged
iterate (section 2); no circuit without a hysteresis fold would be a power-good detector. The bench deck keeps its own step and integration, because no setting tried removes the stop and each
one costs accuracy or time. With it, the 30 samples that the rows take at each corner stop at slow_cold seeds 8
and 26, so pg_rise and pg_hyst are measured on 88 of the 90 samples. The stopped samples complete with a 10x shorter step (all eight
of the reference), and their thresholds lie inside the others' spread; that re-run is the own check that stands
in.

Since the benches name the KLU solver (doc/notes/solver-ci-time.md), `signoff sim signoff/fukar.toml pg --corner C
--samples 30` stops 2 of the 30 slow_cold samples (seeds 9 and 21) and none at typ or fast_hot. The two complete
with a 10x shorter step (copies of their run folders, steps 0.05 us and 0.5 us): rise 0.600 and 0.607 V, hysteresis
44.8 and 57.1 mV, inside the other 28 samples' 0.597-0.634 V and 43.3-58.5 mV. A next step is a Newton step limit for the compiled models in the simulator (the kit's models as
they are, the limit in ngspice's OSDI loader), tried on typ seed 49 (1 mV/us, 0.42 ms, about 1 s of simulation).
