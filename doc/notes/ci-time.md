# CI time: fewer extracted devices, argued run lengths

CI is `.ci/run` on a clean clone: the build, the project's tests and the sign-off of signoff/fukar.toml with its
faults, and of the two drawn cells' own configurations. Its clean-clone run took 5,846 s before this work
(commit 5d66ae4), against an aim of 30 minutes and a budget of 45, and 1,925 s after it (commit afe9404, alone
on the machine). The time table of each run is doc/ci-time.md
(written by scripts/citime.tcl); this note gives the causes and the changes.

## 1. What a run costs

Every extracted device is evaluated at every RF time step (T/50, 21.9 ps), so the cost of a whole-harvester run
grows with the devices of the drawn cells, not with their function. The table gives the solver's transient time
for 60 RF cycles at typ (benches/rfcost.sp, `tclsh scripts/rfcost.tcl`, one run at a time, the median of three)
on the cells as they were, at commit 584aaa5; doc/ci-time.md, section 3, sets them beside the redrawn cells'.

| netlist | s |
|---|---|
| stage and limiter extracted (as the sign-off runs) | 5.93 |
| stage extracted, limiter schematic | 4.49 |
| limiter extracted, stage schematic | 4.06 |
| every cell schematic | 2.20 |

The two extracted stages held 96 of the harvester's 180 MOS (48 PSP instances a stage in 2 um fingers). The
extracted limiter held 93 rhigh units, each a compact model with a thermal node of its own, so the string alone
added about 180 nets to a matrix of about 350, and 695 wire capacitors (doc/notes/limiter-layout.md splits its
cost).

## 2. Changes

- The stage is drawn in 8 um fingers: 12 MOS a stage. One finger's gate RC is about 5 ps (431 ohm of poly,
  at most 11.8 fF), under 0.5% of the RF period (doc/notes/stage-layout.md).
- The limiter's string is drawn in 45 units of 100 um with three dummies, from 93 of 50 um: 48 rhigh units and
  395 wire capacitors (doc/notes/limiter-layout.md).
- The ovp bench saves only the 29 nets of MOS terminals that its pair scan reads (of about 350). The scan stops
  with an error on any device net that the raw files lack, so a cell that gains a net can't pass unscanned. Its
  raw files now hold 30 vectors in place of about 350 (69 MB at slow_cold), and its figures did not move
  (slow_cold, same cells: 1.191 V in the CI run that saved every net, 1.1911 V with the 30).
- Each long run's length is argued from its time constants in its deck. Shortened: ovp's run from an empty rail
  (2.5 to 1.5 us: the rail peaks by 0.7 us and then only falls), ovp_arr (3 to 2 us: the peak comes during the
  ramp, which ends at 1.5 us), start_weak (12 to 10 us: settled within 1 mV from 9 us), cin's averages (300 to
  100 whole cycles after 150 of settling, 11 envelope time constants) and the model's held-rail runs (220 to
  150 cycles). Kept, with their reasons in the deck: ovp's arrival run (3 us, for the settled clamp), start
  (4 us: the rail still falls 10 mV/us, so a shorter run would read higher), gap (the specification's 2 us gap)
  and gap_strong (2 us of clamp before the gap, so that the gap starts from a settled clamp).
- sens starts at 0.80 V and psens at -18 dBm, going up or down until the zero is bracketed. The two runs that
  bracket the zero are the same as before, so the figures are the same; the runs that never bracketed it are
  left out (at typ 3 rails of 4 and 3 powers of 5).
- The model bench runs one ngspice at a time (four at once before), its transistor search started at the
  model's own figure with 0.05 V steps and two halvings.
- .ci/run runs the drawn cells' short configurations beside the harvester's, and signoff/fukar.toml lists its
  longest own rows (8 arrival samples, 8 sensitivity samples) first, since the sign-off starts the runs in
  the order of the rows.

## 3. Failures met

- Finger counts. With the stage in 8 um fingers, the schematic's 2 um fingers no longer described the drawn
  devices: the kit's NMOS model passes 11.3 uA through 16 um as 8 x 2 um and 20.5 uA as 2 x 8 um (typ, VGS
  0.4 V, VDS 0.375 V). LVS compares total widths only. Fix: the schematic gives the finger counts as drawn;
  stage_current rose 45% at typ, and the match was retuned (review D7).
- The start bench could not be shortened: 1.5 us after PG the rail still falls about 10 mV/us as the limiter's
  gate lets go behind its string, and a run ended at 2.5 us read 15 mV higher than at 4 us.

## 4. The rows' moves

doc/ci-time.md, section 4, compares every row with the README's results of the clean-clone run of 5d66ae4. The
moves it marks (over 5 mV, 0.5 dB, 1 deg or 1% of the figure) have the causes below. Runs named "old cells" were
made on commit 584aaa5 (stage in 2 um fingers, string in 50 um units) and "new cells" on the CI's commit.

| row | move | cause |
|---|---|---|
| cin_var | +1.1, +0.9, +1.5 points (typ, slow_cold, fast_hot) | the stage's redraw: its input capacitance changes less with the drive in 8 um fingers. At typ, cin averaged over 300 cycles on the new cells reads 7.118%, against 7.127% over 100, so the shorter average moved it 0.01 points. |
| eff_model | +0.85 points at slow_cold, -1.89 points at fast_hot | the model's tables come from the redrawn stage; its held runs shortened to 150 cycles moved its typ figure by +0.04 points (same cells, both lengths run). The transistors' efficiency row moved -0.37 points at fast_hot. |
| model_vout | -5.9 mV at fast_hot | the same tables; the transistors' sensitivity at fast_hot moved -1.1 mV. |
| sens_mismatch | lowest of 8 samples -9.4 mV (0.8808 V) | the stage's 12 extracted devices draw their mismatch as 12 instances in place of 48, so the 8 seeds give other samples; the nominal figure moved 0.02 mV. |
| clamp_arrival_mc | lowest -11.9 mV, highest +5.5 mV | the same: other mismatch draws of the stage, with the string's 48 units in place of 93. |
| lim_leak_typ_mc | highest +1.1 nA (1.3%) | the string's mismatch drawn over 48 units in place of 93; the nominal leak moved 0.005 nA. |
| lim_toff, lim_start | -0.20 ns (1.3%) and -2.9% at typ | the limiter's redraw: its tracks TH and NG are shorter, since the capacitors moved with the string; 3.6 fF of TH's load to GND, put back on a copy of the extraction, returned lim_start to within 0.5% (doc/notes/limiter-layout.md). |
| lim_vs_rect5 | -4.6 uA (typ), -7.9 uA (fast_hot) | the rectifier alone at +5 dBm: the redrawn stage. |
| gap_strong_clamp | -8.1 mV at fast_hot | the return's peak after the gap, which starts 24 mV lower (next row). |
| gap_strong_vout | -24.3 mV at fast_hot (0.7961 V against 0.69 V) | the clamp before the gap is 0.9573 V on the new cells and 0.9587 V on the old (sim gap_strong, fast_hot), so the rail falls 161 mV in the gap in place of 138 mV. With the new limiter on the old stage the gap reads 0.8202 V (0.8204 V on the old cells), so the larger droop comes with the redrawn stage. Its NMOS are stronger in 8 um fingers (review D7); more reverse conduction from a 0.96 V rail at fast_hot once the field stops is the likely path, not separated by a run. The row keeps 106 mV of margin. |
| iso_junction | +87 mV (typ), +72 mV (fast_hot): less forward bias | the lowest VH - VL of a stage comes in the first nanoseconds of the run from an empty rail, set by the stage's junction and wiring capacitances, which the redraw changed. On the old cells the run gives -0.1065 V at typ again (sim ovp typ on commit 584aaa5); on both the lowest comes 3 ns into the run from empty (stage 2's VH - VL), and from 50 ns on every junction is reverse-biased. |

## 5. Where the time goes now

In the run of afe9404 the sign-off's rows took 1,178 s and its faults 739 s. The runs summed to 9,150 s over
8 cores. The fault phase is the tail: in that run each fault's corners ran two at a time (the run folders' times
show the model bench of rect_uncrossed_model at typ and slow_cold side by side, and at fast_hot only once typ had
ended), so the model bench, about 380 s a corner, ran twice in a row there, and the 30-minute aim is missed by
about two minutes. The longest single run is start_weak (578 s).

## 6. The comparator limiter and the crossings in CI

The limiter was rebuilt (doc/notes/limiter-comparator.md) and drawn anew (doc/notes/limiter-layout.md: 59
extracted MOS with six dummies, 44 rhigh units, 9 cmim, 446 wire capacitors, against 57, 48, 6 and 395), and the
crossings became a configuration of their own in CI. doc/ci-time.md now compares with the README of 67941c8
(the clean-clone run of afe9404), and its rfcost columns were both measured on the machine of the new run: the
cells of 67941c8 ("before") and of f4335b3 ("after").

### Wall time

| run | commit | wall | sign-off rows | faults | run-seconds |
|---|---|---|---|---|---|
| clean clone, doc/ci-time.md before | afe9404 | 1,925 s | 1,178 s | 739 s | 9,150 |
| clean clone, 30 arrival samples, stability_mc, crossings with the other blocks' benches, beside the harvester | 5080cf5 | 4,520 s | 3,191 s | 1,315 s | 26,481 |
| clean clone, 8 arrival samples, crossings after the harvester's rows | f4335b3 | 3,288 s | 1,987 s | 1,290 s | 15,555 |

The budget is 2,700 s, so CI misses it on this machine by 588 s. The machine is slower than the one that ran
afe9404: 60 RF cycles of the unchanged cells of 67941c8, one run alone, take 5.60 s here against 3.98 s then
(doc/ci-time.md, section 3, and the previous version of that table), 1.41 times as long; afe9404's 1,925 s would be
about 2,700 s at that ratio. The new limiter itself costs 5 % more a cycle extracted (5.88 s against 5.60 s), and
its schematic 16 % more than the old schematic. Measured on 5080cf5 and left out of CI for it: 22 arrival samples
(6,835 run-seconds for 30), the loop's margin under mismatch (30 lim_loop runs, now a recorded run), and the other
blocks' benches at the crossings (763 run-seconds, now recorded runs in doc/crossings.md). The crossings now start
when the harvester's rows have ended (.ci/run), so that their 535 s run beside the faults, which ran two model
benches at a time for most of their 1,290 s; the run of 5080cf5 ran them beside the rows.

### The rows' moves (doc/ci-time.md, section 4)

Every move marked there comes with the new limiter, except model_agree's and the model rows', which follow the
transistor runs that the model is compared with:

- the limiter alone (lim_leak*, lim_sink, lim_toff, lim_start, lim_arrival*, lim_trip_mc, lim_tap_*): the new
  cell's figures, section 6 of doc/notes/limiter-comparator.md (leak at 0.75 V typ 74 to 25 nA, sink at 1.15 V
  1.6 to 2.2 times, the ideal arrival at slow_cold 1.257 to 1.168 V, the cold-start share 0.8 to 3.5 % at typ);
- clamp, stress, iso_junction_stress, clamp_arrival_mc, clamp_settled: the rail's peak at +5 dBm, 1.192 to 1.120 V
  at slow_cold and 0.989 to 1.028 V at fast_hot, with the new limiter's trip at 1.009, 1.062 and 1.024 V at
  0.5 mA (typ, slow_cold, fast_hot; schematic);
- quiescent (252 to 220 nA), sensitivity at slow_cold (+71.5 mV), sens_mismatch, main_typ and main, efficiency
  at fast_hot (+0.42 points), model_vout, eff_model: the lower leak below the trip at typ and slow_cold, and the
  higher trip at fast_hot; sensitivity, efficiency, gap_vout and psens_dbm lose nothing at any corner
  (largest loss 0.5 mV of sensitivity at fast_hot);
- stability: 74.6, 77.1 and 50.7 deg against 46.7, 46.8 and 62.2: the comparator's feed-forward cmim on NG lifts
  typ and slow_cold, and fast_hot is lowest, where the pair's tail is largest;
- gap_strong_vout (slow_cold 0.960 to 0.747 V, typ 0.839 to 0.789 V) and gap_strong_clamp: the gap starts from a
  lower clamp at slow_cold (1.099 V against 1.19 V), and the shunt lets go of a falling rail more slowly (the
  limiter's rail falls 216 mV in the first microsecond after the field stops at slow_cold, against 187 mV); the
  row keeps 57 mV to its 0.69 V.

## 7. The ovp bench's five runs and the limiter's resting tail

The ovp bench gained three runs (c and d, the field returning after 2 and 3 us gaps on a settled clamp; e, the
field arriving on a rail resting at 0.95 V), the crossings a third corner (ss with wcs passives at 70 C), and the
limiter was rebuilt and redrawn (doc/notes/limiter-comparator.md, section 7: 63 extracted MOS, 10 cmim, 453 wire
capacitors, against 59, 9 and 446). doc/ci-time.md now compares with the README of 63c4a3f (the clean-clone run
of f4335b3), and its rfcost columns were both measured on the machine of the new run: the cells of 63c4a3f
("before") and of 0f05144 ("after").

### Wall time

| run | commit | wall | sign-off rows | faults | crossings | run-seconds |
|---|---|---|---|---|---|---|
| clean clone, doc/ci-time.md before | f4335b3 | 3,288 s | 1,987 s | 1,290 s | 535 s | 15,555 |
| clean clone, ovp in five runs, crossings at three corners | 0f05144 | 3,154 s | 1,994 s | 1,149 s | 1,103 s | 15,417 |

The budget is 2,700 s, so CI misses it by 454 s. This machine is faster than the one that ran f4335b3: 60 RF
cycles of the same cells take 4.66 s here against 5.88 s then (doc/ci-time.md, section 3, and the previous
version of that table), so this run would take about 3,980 s at that ratio. The redrawn limiter costs 23 % more
a cycle extracted (5.72 s against 4.66 s) and its schematic 21 % more. ovp simulates 11,073 RF cycles a corner
instead of 4,118 (the previous table gave 5,033, counting run b as 2,288 cycles, 2.5 us; it runs 1.5 us,
1,373 cycles), and took 1,060-1,118 s a corner against 511-566 s. The crossings now take 1,103 s, as ovp runs
five times at three corners; they start once the harvester's rows have ended and run beside the faults.

### The rows' moves (doc/ci-time.md, section 4)

Every marked move comes with the rebuilt limiter (doc/notes/limiter-comparator.md, section 7.5). The causes
below are read off the rows and that note's figures; none was traced by a run of its own except where named.

- the limiter alone (lim_leak*, lim_tap_*_leak, lim_leak_typ_mc): the comparator's tail now rests at ~2.4 times
  D1's current, and the divider is 8 um (leak at 0.75 V typ 24.9 to 52.6 nA);
- lim_sink, lim_trip_mc, lim_tap_*_clamp*: the pair balances at 0.92-0.96 V with MH in three units, so the
  comparator carries the clamp (0.5 mA at 1.000 V at slow_cold against 1.062 V, and 0.977 V at typ against
  1.009 V), and 1.15 V lies further above it (sink 1.2-1.4 mA more);
- lim_arrival, lim_arrival_mc, lim_tap_*_arrival, clamp_arrival_mc, gap_strong_clamp: the resting tail answers a
  rising rail without first climbing ~0.2 V (section 7.2 of that note), which was the repair's aim;
- lim_tap_*_step, lim_tap_gap_*: the taps act in the comparator (TAPA -64.5 mV, TAPB +32.8 mV at typ);
- stability: 55.2, 62.5 and 55.3 deg against 74.6, 77.1 and 50.7: the resting pair's gain joins the clamp loop,
  and the second CF buys part of the margin back (section 7.3 of that note);
- lim_toff: 20-24 ns against 10 ns; NG carries the second CF and falls through the same pull-down, RS 3 um;
- lim_start: 4.53 % at slow_cold and 4.10 % at fast_hot against 3.80 and 3.46 %, under the 5 % bound; not traced;
- clamp, stress, iso_junction_stress at typ and fast_hot (-9 mV), clamp_settled (-31 to -56 mV), main_typ and
  main (-26 to -55 mV): the rail settles on the lower clamp; main at fast_hot moves with clamp_settled there;
- sensitivity at slow_cold (0.980 to 0.902 V), sens_mismatch (lowest sample 0.901 to 0.846 V), model_vout:
  the limiter's knee lies lower, so the rail at -15 dBm and 4 uA settles where its current rises; the three
  corners now sit at 0.900-0.902 V (the limiter alone draws 2.2 uA at 0.90 V fast_hot, 0.68 uA before);
- eff_model at fast_hot (-0.96 points): the limiter's draw at 0.8 V there rose by 191 nA (lim_leak080), 0.15 uW
  of the 15.8 uW available at -18 dBm, the model's lowest point;
- gap_strong_vout (-15 to -53 mV): the gap starts from the lower settled clamp;
- quiescent (220.2 to 231.0 nA): +10.8 nA, where the limiter alone at 0.75 V rose by 27.7 nA in lim's DC
  figure; iq reads the rail current 10-15 us after a 5 us ramp, and the difference was not traced.
