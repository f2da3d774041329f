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

## 4. Status before the rows were sampled at every corner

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

## 5. Remedies on the 30 samples at each corner (KLU)

The rows pg_rise and pg_hyst now take 30 samples at each of typ, slow_cold and fast_hot. Every run of this
section is `signoff sim signoff/fukar.toml pg --corner C --samples 30 -j 2 --out build/signoff/NAME` on the
schematic, with the configuration's solver settings (KLU, gear, reltol 1e-4). The four thresholds of every
sample (rise and fall at 1 and 0.1 mV/us) were read at full precision from the run folders' pg_1.dat and
pg_01.dat through scripts/pgmeas.tcl. A shift is the largest change of any of the four over the samples, and the
nominal run, that completed both in the reference and with the remedy. Seconds are the wall time of each
sample's ngspice run, read off the times of its run folder's files and summed over the 30 samples of a corner;
two samples ran at a time on a shared machine.

### 5.1 Reference

The bench as it stood (one tran a rate, maximum step 0.5 us and 5 us) gave the figures below. Rise, hysteresis
and rate are the worst of the two rates, as pgmeas prints them.

| corner | stopped | rise (V) | hysteresis (mV) | rate (mV) | seconds |
|---|---|---|---|---|---|
| typ | none | 0.6055-0.6417 | 47.24-62.23 | 0.45-1.60 | 43.1 |
| slow_cold | 9 (1 mV/us, PG rising, 424 us), 21 (1 mV/us, PG falling, 896 us) | 0.5974-0.6342 | 43.30-58.53 | 2.97-4.91 | 41.0 |
| fast_hot | none | 0.6136-0.6490 | 49.77-67.12 | 1.68-4.18 | 40.2 |

### 5.2 (a) The 10x shorter step over the whole bench

With the maximum step 0.05 us at 1 mV/us and 0.5 us at 0.1 mV/us all 90 samples complete, and slow_cold
samples 9 and 21 give rise 0.6028 and 0.6083 V at 1 mV/us. The largest shifts are 0.84 mV at typ (sample 9, fall
at 1 mV/us), 0.61 mV at slow_cold (sample 24, fall at 0.1 mV/us) and 2.10 mV at fast_hot (sample 22, rise at
0.1 mV/us). The samples took 316.9, 306.9 and 305.5 s, 929 s against the reference's 124 s (7.5 times). In CI
the bench runs its 90 samples for the rows and 90 more under the fault pg_no_hyst, so (a) would add about
1,600 s of run time. Not adopted, because fast_hot sample 22 moves by more than 1 mV.

That shift is the reference's error. In the reference run of fast_hot sample 22 at 0.1 mV/us, PG creeps to
0.12 V at a rail of 0.6490 V, then stays between 0.19 and 0.31 V for about 40 us while the rail sags by 2.3 mV,
and passes VOUT/2 only at 0.6470 V. With 0.5 us steps PG switches at once at 0.6491 V; a hand-run copy of that
sample with 0.05 us steps at 0.1 mV/us reads 0.6489 V. So its rise at 0.1 mV/us in the
reference is 2 mV low, set by the 5 us step. The sample's figure for the row, the worse of its two rises, moves
only from 0.6490 to 0.6491 V.

Over 300 samples at typ, the reference stops 11 (76, 78 and 151 at 1 mV/us; 64, 110, 184, 201, 202, 217, 228
and 256 at 0.1 mV/us) and (a) stops 3 (256 at 1 mV/us; 143 and 280 at 0.1 mV/us), with the largest shift 0.84
mV over the 289 samples that completed in both (`--samples 300`, 421 s against 2,977 s of runs).

### 5.3 (b) Capacitance at the regenerative nodes

The regenerative loop runs from X (the comparator's output) through the output inverter to PG, and from PG
through MSW's gate back to X, with Z (MSW's source) switched onto X. Each node got a cmim to GND of its own:

- PG, the output. A product detector filters glitches at its output, so that a disturbance shorter than the
  filter's time cannot toggle PG: 54 fF (6 um x 6 um, four times CPG) and 150 fF (10 um x 10 um).
- Z, the node that the devices hold least at the fold: while MSW turns on or off it is held by the three
  saturated mirror outputs alone. 37 fF (5 um x 5 um), 100 fF (8 um x 8 um), 200 fF (11.5 um x 11.5 um).
- X, the comparator's high-impedance output and the usual place of a glitch filter. 14 fF (3 um x 3 um) was
  tried only on hand-run copies of slow_cold samples 1, 3, 9 and 21: all four complete, with rates of 5.2-7.4
  mV, so it fails pg_rate (doc/notes/pgood-rate.md removed CXV from X for the same reason).

The runs over the 90 samples gave the results below. The rate column is the range of pg.rate_mv over the
samples; the row pg_rate (at most 5 mV) judges the nominal run of each corner.

| variant | stopped typ | stopped slow_cold | stopped fast_hot | largest shift (typ / slow_cold / fast_hot) | rate (mV) |
|---|---|---|---|---|---|
| CZ 37 fF | none | 23 (1 mV/us, falling) | the nominal run (867 us), so pg_rate is unmeasured | 0.85 / 1.07 / 2.03 mV | 0.61-1.56 / 2.56-4.82 / 1.68-4.57 |
| CZ 100 fF | not run | none | not run | - / 3.87 mV / - | 3.20-7.48 at slow_cold, 5.75 nominal |
| CZ 200 fF | not run | 10, 24 (0.1 mV/us) | not run | - / 7.65 mV / - | 7.04-10.52 at slow_cold |
| 54 fF on PG | 10 (1 mV/us), 22 (0.1 mV/us) | none | none | 1.11 / 1.26 / 6.31 mV | 0.64-2.10 / 3.27-5.84 / 2.19-5.92 |
| 150 fF on PG | 17 (0.1 mV/us) | none | none | 1.40 / 2.11 / 6.30 mV | 1.47-2.31 / 3.71-5.94 / 1.80-6.63 |
| CZ 37 fF and 54 fF on PG | 6 (0.1 mV/us) | none | none | 1.02 / 1.16 / 5.98 mV | 0.63-1.77 / 2.87-5.54 / 1.64-6.38 |

The table below gives the cost at typ of the two smallest variants (`signoff sim signoff/fukar.toml pg pgstart
pgref --corner typ --samples 0`, nominal). The current is the cell alone with the rail held at 0.75 V and PG
high, averaged over 250-300 us in a hand-written deck at the typ corner; a cmim draws no DC current in the kit's
model, and none of the variants changed it.

| figure | as built | CZ 37 fF | 54 fF on PG |
|---|---|---|---|
| pg.rise_v | 0.6231 V | 0.6227 V | 0.6232 V |
| pg.hyst_mv | 52.87 mV | 52.39 mV | 52.52 mV |
| pg.rate_mv | 1.08 mV | 0.65 mV | 0.71 mV |
| cell current at 0.75 V | 169.7 nA | 169.7 nA | 169.7 nA |
| pgstart.rise_v (worst of seven ramps) | 0.6666 V (0.2 us) | 0.6541 V (0.5 us; 0.6213 V at 0.2 us) | 0.6798 V (0.2 us) |
| pgref.ref_settle_v | 0.015 V | 0.037 V | 0.015 V |

None was adopted. Every size either moves the stop to other samples or costs the rate at slow_cold and fast_hot
(pg_rate, 3.76 mV nominal at slow_cold as built), and capacitance on PG moves the fast_hot rise at 0.1 mV/us by
up to 6 mV, because PG creeps there before it regenerates. None is a product improvement in its own right. A
cell change also moves every whole-harvester bench slightly, since the detector is in each of them; those
benches were not rerun, as no variant was kept.

### 5.4 (c) Short steps only in windows around the crossings

A tran in ngspice has one maximum step, so a deck cannot lower it for a part of the ramp. Instead the
source's PWL gets extra corners on its own line, every G, in the windows where the rail may cross a threshold:
0.51-0.71 V on the way up and 0.68-0.41 V on the way down. These are the windows of the rise (0.52-0.70 V) and of
the fall (the rise less 30-100 mV), with 10 mV for the rail's lag behind the source through RS. The source's
waveform is the same (within 5 nV, written out and compared with the ramp); each corner is a breakpoint, on which
the solver lands and after which it restarts at a tenth of its step. With G = 0.5 us the steps in the windows
stay below about 0.27 us (typ sample 1), against 0.5 us outside; with G = 0.25 us below 0.13 us, and with
G = 0.125 us below 0.07 us, close to the 10x shorter step.

The variants gave the results below.

| variant | stopped (typ / slow_cold / fast_hot) | largest shift (typ / slow_cold / fast_hot) | seconds (typ / slow_cold / fast_hot) |
|---|---|---|---|
| corners at both rates, G 0.5 us and 5 us | none / 7, 27 (0.1 mV/us) / none | 0.83 / 0.61 / 2.08 mV (fast_hot 22, rise at 0.1 mV/us) | 83.8 / 84.1 / 87.2 |
| corners at 1 mV/us, G 0.5 us | none / none / none | 0.83 (typ 9, fall at 1 mV/us) / 0.08 / 0.81 mV | 64.1 / 63.8 / 65.0 |
| corners at 1 mV/us, G 0.25 us | none / none / none | 0.84 / 0.09 / 0.88 mV | 88.5 / 84.6 / 77.4 |
| corners at 1 mV/us, G 0.125 us | none / none / none | 0.84 / 0.09 / 0.89 mV | 140.8 / 131.7 / 148.2 |

Corners at 0.1 mV/us move that run's stops to other samples and take fast_hot sample 22's rise to its accurate
value, 2 mV from the reference. Over 300 samples at typ, corners at 1 mV/us every 0.5 us stop 9 (93 at 1 mV/us
and the reference's eight at 0.1 mV/us, which this variant leaves as they were; 622.6 s of runs), and every 0.25
us stop 10 (190 and 267 at 1 mV/us, and the same eight; 901.6 s). The largest shift over the samples completed
in both is 0.85 mV in each.

### 5.5 Adopted

The pg bench now places the corners every 0.5 us in the windows of its 1 mV/us run and leaves its 0.1 mV/us run
as it was: the first remedy that completes all 90 samples with no completed sample moved by more than 1 mV, and
the cheapest of the variants of (c) that do. The committed deck gave exactly the figures of that variant:

| corner | stopped | rise (V) | hysteresis (mV) | rate (mV) | largest shift | seconds |
|---|---|---|---|---|---|---|
| typ | none | 0.6055-0.6417 | 47.24-62.23 | 1.08-1.91 | 0.83 mV (sample 9, fall at 1 mV/us) | 64.0 |
| slow_cold | none | 0.5974-0.6342 | 43.30-58.53 | 2.99-4.99 | 0.08 mV (sample 17, fall at 1 mV/us) | 66.4 |
| fast_hot | none | 0.6136-0.6489 | 49.77-67.59 | 2.32-4.21 | 0.81 mV (sample 15, fall at 1 mV/us) | 64.8 |

The samples took 195 s against 124 s (1.6 times), so the bench adds about 140 s of run time to CI with its fault.
Slow_cold samples 9 and 21 give rise 0.5999 and 0.6068 V and hysteresis 43.6 and 56.6 mV, inside the other 28
samples' spread. The nominal runs give pg_rate 1.09, 3.83 and 3.36 mV at typ, slow_cold and fast_hot (1.08,
3.76 and 3.48 mV before). The rate of a sample compares a 1 mV/us run with shorter steps against a 0.1 mV/us run
without them; its largest value at slow_cold, 4.99 mV (sample 17), is 0.08 mV above the reference's.

This completes the locked samples; it does not remove the stop. Over 300 samples at typ, 9 still stop (section
5.4), most at 0.1 mV/us, and with every remedy of this section 1 to 3% of the samples at typ still stop, on
other seeds than before. Any change of the locked seeds, the corners or the cell must therefore be rerun over
all its samples.

### 5.6 The planted fault under the adopted bench

The CI run of commit 9d7f268 judged the fault pg_no_hyst (the hysteresis feedback taken from the wrong
inverter) with the adopted bench at the three corners for the first time. Its fast_hot sample 24 stopped at
8.016 ms, in the 0.1 mV/us run on the way down (rail about 0.638 V, "trouble with node xdut.n1"), so pg_hyst had
no value there and the fault counted as not caught. Until the rows were sampled at every corner it had been
judged at typ alone.

Remedy: the 0.1 mV/us run gets corners every 5 us (its maximum step) in its falling window alone, 0.68-0.41 V
of the source; its rising window keeps none, for the reasons of section 5.4. Every run below is `signoff sim
... pg --corner C --samples 30 -j 8` on the schematic; shifts are against the reference of section 5.1, over the
four thresholds of every sample that completed in both.

| cell | stopped | rise (V) typ / slow_cold / fast_hot | hysteresis (mV) typ / slow_cold / fast_hot | largest shift |
|---|---|---|---|---|
| as built | none of 90 | 0.6055-0.6417 / 0.5974-0.6342 / 0.6136-0.6489 | 47.79-62.11 / 43.73-58.86 / 49.98-67.59 | 0.83 mV (typ sample 9, fall at 1 mV/us) |
| with the fault pg_no_hyst | none of 90 | - | 0.05-0.13 / 0.81-2.99 / 0.16-0.36 (every sample misses the row) | - |

The nominal runs give pg_rate 1.22, 3.31 and 2.85 mV at typ, slow_cold and fast_hot. The 93 runs of the three
corners took 246 s of run time against the reference's 143 s (1.7 times, eight at a time).

## 6. Status

With the adopted bench and the falling window of section 5.6, `signoff sim signoff/fukar.toml pg --corner C
--samples 30` completes all 30 samples at typ, slow_cold and fast_hot, with and without the planted fault, and
the rows pg_rise, pg_hyst and pg_rate are met at each. The stop of
the kit's compiled PSP model at the hysteresis fold (section 2) remains a limit of the tool on other seeds.
