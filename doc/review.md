# Design review table

This table covers the review findings R1 to R10 and the cases C1 to C3 of the second review. Each row names
the run that shows the finding and what that run showed. All figures come from the **schematic**, with the
kit's models in ngspice, unless the row says otherwise. "CI run" means `signoff run signoff/fukar.toml`, as
`.ci/run` calls it; its figures are in `build/signoff/fukar/report.json`. "sim" means
`signoff sim signoff/fukar.toml BENCH --corner C`.

| finding | run | what it showed |
|---|---|---|
| R1 limiter window | lim (limiter alone) at three corners and both crossings; rect5; then sens and eff at fast_hot, gap at fast_hot, ovp at slow_cold and iq, all in the CI run | The specified series stack fell short. Its best sizing leaked 7.8 uA at 0.75 V typ (about 100x over the 80 nA budget) and at least 0.59 mA at fast_hot. With the review's pull-down it leaked 7.3 uA. The shortfall was measured first (doc/notes/limiter-window.md). Cause: in a series stack the gate gain is below 1. Fix: the diodes' current is mirrored into the rhigh string, a pull-down (PK) tracks the corners, and an AC-coupled fast path handles arrivals (doc/notes/limiter-arrival.md). The window per corner is below. Whole harvester: sens 0.900 / 0.905 / 0.918 V, eff 37.4 / 33.4 / 37.8 %, gap 0.714 / 0.714 / 0.708 V, ovp clamp 1.022 / 1.172 / 0.968 V (typ / slow_cold / fast_hot), iq 121 nA at typ. |
| R2 reference headroom | pgstart and pg at the three corners (CI run); the pg rows with 30 mismatch samples | No bipolar device. The reference is the gate-source voltage difference of an hv and an lv NMOS at equal current density, all MOS. pgstart rises at 0.578 / 0.582 / 0.624 V (typ / slow_cold / fast_hot, the worse of the 10 us and 1 ms ramps), inside 0.52-0.70 V. The review asks for the rail at which the reference settles within 2 mV. That is not printed, because this detector has no separate reference node (its threshold is a ratio of the rail). What stands in: no false high from a 0.2 V rail in any pg run, and the rises above. The pg rows are on the pending list: one of 30 mismatch samples at typ stops in the solver. |
| R3 precharged state | sens, eff, gap, gap_strong and cin start from an operating point with the rail held and the detector's state by .nodeset (benches/pgstate.sp; no .ic inside fk_pgood); iq ramps its rail | PG/VOUT at the start is printed. sens: 0.99995 typ, 0.999999 slow_cold, 0.9958 fast_hot; eff and gap the same to four digits. The figure is refused when PG is not high: the sens post script (test post_sens_gives_no_figure_without_pg), the eff deck (no eff_pct), the gap post script (no figure unless PG high and a 2 mV start), and the iq deck (no iq_na unless PG is high; iq ramps 0 to 0.75 V over 5 us and reads the current at 15-20 us, PG/VOUT 0.99995). |
| R4 match drift | make tune (typ, -15 dBm, schematic: Rp 36.4 kohm, Cp 123 fF, cmim 76 fF of the 199 fF tuning C); make om (doc/om.md) scores each N and W with the typ-tuned match held at slow_cold (-15 dBm) and fast_hot (-10 dBm) | The committed N = 2, W x4 has the best worst-corner margin (+219 %, set by efficiency at fast_hot). The CI run gives the power at the pins and the reflected share. sens at slow_cold: 16.4 uW at the pins, 18.6 % reflected. eff at fast_hot: 51.6 uW at the pins, 38.9 % reflected, 37.8 % efficiency against the 12 % row. The retune on the extracted core waits for the drawn stage. |
| R5 model's own current | waits for the model (third step of the flow of work) | Not built. The row model_agree is on the pending list. |
| R6 stress and arrival | ovp at the three corners: arrival from -15 dBm over 1 us, and from an empty rail; each is judged over its whole run, and the terminal pairs of every MOS device are taken from the netlist (scripts/pairscan.tcl, 48 pairs of 35 devices) | Each stage's NMOS sits in an isolated p-well at VL (isolbox), so no pair spans stages. The highest rail is 1.022 / 1.172 / 0.968 V (typ / slow_cold / fast_hot; at slow_cold it is the arrival's overshoot). The largest terminal pair is VOUT to GND (the bank's gate) at every corner, equal to the highest rail: 1.172 V against 1.32 V. The limiter alone against an ideal 0.5 mA step peaks at 1.214 V at slow_cold (pending as lim_arrival). The real rectifier at +5 dBm gives 360 uA at 1.15 V (rect5), which is gentler than that step. |
| R7 power-good measures | pg (1 and 0.1 mV/us, 30 mismatch samples), pgstart (10 us and 1 ms); the measure's tests tests/test_pgmeas.tcl | rise is the lowest rail above 0.2 V with PG > VOUT/2. The tests cover a false-high waveform (read as low, so the row fails), a delayed waveform, known answers and garbled input. The two rates agree within 3.1 mV at typ and 2.4 mV at slow_cold. At fast_hot one sample differs by 6.0 mV (signoff sim with 30 samples a corner, doc/notes/pgood-first-cut.md). pgstart: 0.578 V (10 us) against 0.612 V (1 ms) at typ. On the fast ramp the divider's taps lag the rail. Both are inside the row. |
| R8 gap start | gap at the three corners: the rail is held at 0.75 V by the bench's switch with RF on until the gap starts; the post script gives no figure unless the start is within 2 mV | The start is 0.75003 / 0.75001 / 0.75004 V. The lowest rail over the gap is 0.714 / 0.714 / 0.708 V (fast_hot is the worst, a 42.6 mV droop), against 0.69 V. PG/VOUT stays at 0.9957 or above. |
| R9 bank leakage | bank (bank alone) and bank_choice at the three corners | Per 15,000 um2, lv PMOS leaks 174 nA typ and 617 nA fast_hot, and lv NMOS 445 nA typ. The bank is therefore hv NMOS gate (no tunnelling in the model) with cmim above: about 6 fA of leakage, and 220 pF at worst (slow_cold) between 0.69 and 0.75 V. Its m= is checked by the printed capacitance (doc/notes/bank-choice.md). |
| R10 CI time | doc/ci-time.md, from the CI run's folders | The per-bench RF cycles and seconds per cycle are tabled there (0.02-0.04 s a cycle for RF benches). The devices in the harvester are counted, and so is the wall time of .ci/run on 8 cores. start_weak simulates 10,980 cycles. The model's characterisation is not built. |

## R1: the limiter's window, per corner

From the lim bench (limiter alone, DC sweep of the rail current, schematic) in the CI run. The window is
log10(I(1.15 V) / I(0.75 V)). The +5 dBm rail current is the rectifier alone at +5 dBm with its output held at
1.15 V (rect5).

| corner | leak at 0.75 V | leak at 0.80 V | I at 1.15 V | window (decades) | rail at 0.5 mA | +5 dBm current at 1.15 V (rect5) |
|---|---|---|---|---|---|---|
| typ | 72.4 nA (budget 80) | 146 nA | 11.9 mA | 5.22 | 0.970 V | 367 uA |
| slow_cold | 6.4 nA | 13.7 nA | 9.98 mA | 6.19 | 1.017 V | 357 uA |
| fast_hot | 533 nA (limit 1 uA) | 890 nA (limit 2 uA) | 6.81 mA | 4.11 | 1.052 V | 366 uA |

At the crossings the limiter was run once by hand: ss with bcs passives, and ff with wcs passives
(doc/notes/limiter-arrival.md). At ff with wcs passives it leaks 557 nA at 0.75 V and 948 nA at 0.80 V. At ss
with bcs passives it sinks 3.4 mA at 1.15 V. In the harvester, the rail's ripple at 915 MHz reaches the shunt's gate
through the fast path, so at +5 dBm the rail settles below the DC curve's level at that current: 0.977 / 1.112 /
0.928 V (gap_strong, before its gap).


## The crossings

`make crossings` (doc/crossings.md) ran each block's shortest bench, and ovp, once at ss with bcs passives
at 0 C and at ff with wcs passives at 70 C. Everything holds its row there except two at ss with bcs passives.
The limiter's own arrival row reads 1.272 V (it is pending at slow_cold already), and the clamp row fails:
ovp peaks at 1.243 V against 1.2 V. The limiter's trip moves up there, and the kit's rhigh sheet is
1020 ohm/sq with bcs against 1700 with wcs. This case is on the pending list (crossing_ss_bcs_clamp) and is to be
mended with the corners.

## Cases of the second review

These cases were found by reading the plan; they are answered by runs here.

- **C1. The limiter stays on after a strong field and drains the bank.** This held for the plan's limiter: an
  earlier cut, without a fast turn-off, still carried 31 uA 100 ns after the rail stepped down from its clamp
  (doc/notes/limiter-dynamics.md). Fix: when the rail falls, a kick capacitor pulls the source of the gate's
  pull-down below ground. The shunt then lets go within 10-22 ns (the row lim_toff). The new bench gap_strong
  starts settled at +5 dBm with 4 uA of load, gives 2 us of no RF, then lets the field return. Its lowest rail is
  0.848 / 0.984 / 0.803 V and PG/VOUT stays at 0.994 or above. After the return the highest rail is 1.050 / 1.163 /
  0.997 V. These are the project's rows gap_strong_vout, gap_strong_pg and gap_strong_clamp, met at every corner.
  The terminal pairs on the field's return are not scanned (the ovp bench scans the arrivals).
- **C2. The model has no storage.** It waits for the model. The rule is on the pending list as model_storage:
  integrate the net rail current onto the bank, give PG two thresholds and a stored state, and compare one gap
  and one start with the transistor runs.
- **C3. The model's tables omit input capacitance.** It waits for the model (pending as model_cin_tables). The
  transistor side is measured already: the cin bench gives the rectifier's input capacitance varying by 7.4 % typ,
  5.8 % slow_cold and 9.6 % fast_hot between -20 and -10 dBm (the stretch row cin_var). That is less than the 25 %
  the case supposed, but enough that the model's match step should carry it.

