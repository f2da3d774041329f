# Fukar

Fukar is an open 915 MHz RF energy-harvesting front end for battery-free sensor chips, on IHP SG13G2
(`ihp-sg13g2`, sg13_lv devices). Its main figure is sensitivity: it holds a 0.75 V rail under a 4 uA sensor load
from -15 dBm of available power, at 0 to 70 C, with input from -20 to +5 dBm and loads from 0 to 15 uA.

## 1. Design

Two balanced RF pins feed a cross-coupled differential-drive rectifier: two self-driven synchronous stages in a
charge-pump series, each an NMOS pair and a PMOS pair whose gates are driven from the opposite pump node
through cap_cmim pump capacitors. The rail VOUT carries a 200 pF storage bank, a shunt overvoltage limiter with
two tap pins and a self-biased power-good detector with hysteresis, whose output PG is full swing.

Every block is at transistor level, on the kit under `$PDK_ROOT`. The leaves are xschem schematics
(`cells/*.sch`); the rectifier and the top level (`fk_harvester`) are hand-written SPICE above them. The
rectifier stage and the limiter are drawn in Magic Tcl (`layout/fk_rect_stage.tcl`, `layout/fk_limiter.tcl`),
and every whole-harvester bench simulates their extracted netlists. The IP has no logic, so it has no digital
flow. A real-number SystemVerilog model (`model/fk_harvester.sv`) stands in for the transistors in a chip's
mixed-signal runs; its tables come from block runs at each corner. The datasheet is `doc/datasheet.md`.

```
            balanced 50 ohm source (bench)       IP: fk_harvester
 Vs/2 -25R--Ls/2-Rs/2--+-- RFP --+--------------------------+
                       Cm (cmim) |  fk_rectifier            |          +-- fk_bank (>= 200 pF)
-Vs/2 -25R--Ls/2-Rs/2--+-- RFN --+  2 x fk_rect_stage ---VOUT----------+-- fk_limiter (TAPA, TAPB)
                                 |  (cross-coupled, cmim pumps)        +-- fk_pgood --> PG
                                 +--------------------------- GND      +-- sensor load (bench): 4 uA, inverter on PG
```

## 2. Cells

The cells of the IP are listed below with their views and ports.

| cell | view | ports | description |
|---|---|---|---|
| fk_rect_stage | xschem, drawn | RFP RFN VL VH GND | NMOS pair (16 um) and PMOS pair (32 um), cross-coupled, gates driven by two 22 um cmim pumps whose bottom plates are the pins. The NMOS sit in an isolated p-well at VL over nBuLay, with the n-ring at VH; the PMOS wells are at VH. Drawn as 62.4 um x 26.16 um in 8 um fingers (NMOS 2 + 2, PMOS 4 + 4: 12 extracted MOS), interdigitated and mirrored about the P/PB axis (doc/fk_rect_stage.png). |
| fk_rectifier | SPICE | RFP RFN VOUT GND | two stages in series |
| fk_bank | xschem | VOUT GND | 44,000 um2 of thick-oxide NMOS gate with cmim stacked above it |
| fk_limiter | xschem, drawn | VOUT GND TAPA TAPB | a wide NMOS shunt with a source resistor, its gate NG driven by two paths: two diode-connected lv PMOS whose current is mirrored into an rhigh string, and a comparator of the rail against the gate-source difference of an hv and an lv NMOS on a five-diode divider, with a difference output into NG. The comparator's tail rests at a copy of the diodes' current and follows the rail's slope, so the comparator holds the clamp and answers an arrival, also on a rail resting near the clamp. Two feed-forward cmims from the rail to NG for the loop's phase margin, an off-state pull-down and a kick that turns the shunt off when the rail falls. TAPA and TAPB add units to the comparator's pair: four clamp levels. Drawn as 129.9 um x 156.3 um: mirror and pair rows in common-centroid unit arrays with dummies, the shunt in ten 4 um fingers, the string as one array of 44 rhigh units of 100 um with two dummies, the cmims in one column and one beside it (63 extracted MOS; doc/fk_limiter.png, doc/notes/limiter-layout.md). |
| fk_pgood | xschem | VOUT GND PG | compensated six-diode rail divider against the gate-source difference of an hv and an lv NMOS, a slope boost into the comparator's tail, hysteresis by a mirror ratio switched from PG, an output inverter |
| fk_harvester | SPICE | RFP RFN VOUT PG TAPA TAPB GND | the IP's top level |

The tap pins are open by default, and the rows of the specification judge that default. A pin at VOUT is a 1;
open (held low inside), at GND or strapped to the other pin, a 0. The straps below were measured on the limiter
alone (`signoff sim signoff/fukar.toml lim_taps --corner typ,slow_cold --schematic`).

| strap | clamp level at 0.5 mA, typ | step, typ | clamp level, slow_cold | step, slow_cold |
|---|---|---|---|---|
| TAPA to VOUT | 0.913 V | -64.5 mV | 0.953 V | -46.5 mV |
| TAPA and TAPB to VOUT | 0.944 V | -33.2 mV | 0.977 V | -23.4 mV |
| none (default); TAPA to GND, TAPB to GND, TAPA to TAPB | 0.977 V | 0 | 1.000 V | 0 |
| TAPB to VOUT | 1.010 V | +32.8 mV | 1.026 V | +26.2 mV |

The levels are 31.3, 33.2 and 32.8 mV apart at typ and 23.2, 23.4 and 26.2 mV apart at slow_cold.

## 3. Results

<!-- results: written by `tclsh scripts/results.tcl` from the figures of `signoff run signoff/fukar.toml` (.ci/run) of 2026-12-25 22:05 UTC; not edited by hand -->
Every figure is from that run. Whole-harvester benches simulate the drawn rectifier stage and limiter from their
extraction (capacitance only) with the bank and the detector on their schematics, which the sign-off labels
"schematic"; the column "from" says "extracted" where every cell of the bench was drawn (the limiter
alone), and "model" for the real-number model's figures (bench model). The drawn cells' own rows are in
doc/datasheet.md, section 4.
The specification's rows (locked) come first, up to cin_var; the rest are the project's own design targets.
A row the run did not measure, or measured only in part, is on the pending list (signoff/pending) with its reason.

| row | figure | limit | typ | slow_cold | fast_hot | from | status |
|---|---|---|---|---|---|---|---|
| sensitivity | sens.vout_v | >= 0.75 V | 0.901 | 0.9022 | 0.9003 | schematic | met |
| efficiency | eff.eff_pct | >= 12 % | 38.05 | 34.25 | 37.94 | schematic | met |
| clamp | ovp.vout_max_v | >= 0 and <= 1.2 V | 1.049 | 1.118 | 1.019 | schematic | met |
| stress | ovp.vpair_max_v | >= 0 and <= 1.32 V | 1.049 | 1.118 | 1.019 | schematic | met |
| pg_rise | pg.rise_v | >= 0.52 and <= 0.70 V | 0.6055 .. 0.6417 (30 samples) | 0.5974 .. 0.6342 (30 samples) | 0.6136 .. 0.6489 (30 samples) | schematic | met |
| pg_hyst | pg.hyst_mv | >= 30 and <= 100 mV | 47.79 .. 62.11 (30 samples) | 43.73 .. 58.86 (30 samples) | 49.98 .. 67.59 (30 samples) | schematic | met |
| gap_vout | gap.vout_min_v | >= 0.69 V | 0.7132 | 0.7139 | 0.7077 | schematic | met |
| gap_pg | gap.pg_min_ratio | >= 0.8 | 0.9999 | 0.9999 | 0.9971 | schematic | met |
| quiescent | iq.iq_na | >= 0 and <= 300 nA | 231 | - | - | schematic | met |
| main_typ | start_weak.held_v | >= 0.75 V | 0.9438 | - | - | schematic | met |
| main | start.held_v | >= 0.75 V | 0.9411 | 0.9255 | 0.9481 | schematic | met |
| pg_start | pgstart.rise_v | >= 0.52 and <= 0.70 V | 0.6666 | 0.6516 | 0.6643 | schematic | met |
| stability | lim_loop.pm_deg | >= 45 deg | 55.16 | 62.54 | 55.34 | schematic | met |
| model_agree | model.vout_err_mv | >= 0 and <= 40 mV | 1.135 | 0.1726 | 0.3828 | model | met |
| eff_model | model.eff_min_pct | >= 20 % | 33.96 | 28.35 | 27.34 | model | met (stretch) |
| cin_var | cin.cp_var_pct | <= 25 % | 7.127 | 5.548 | 9.547 | schematic | met (stretch) |
| clamp_arrival_mc | ovp_arr.vout_max_v | >= 0 and <= 1.2 V | - | 1.044 .. 1.068 (8 samples) | - | schematic | met |
| sens_mismatch | sens.vout_v | >= 0.75 V | 0.846 .. 0.9019 (8 samples) | - | - | schematic | met |
| bank_leak | bank.leak_na | >= 0 and <= 20 nA | -0 | - | - | schematic | met |
| bank_ceff | bank.ceff_pf | >= 200 pF | 228.4 | 220.2 | 233.7 | schematic | met |
| psens_dbm | psens.p_dbm | <= -18 dBm | -20.25 | -18.75 | -19.27 | schematic | met |
| lim_leak_typ | lim.leak075_na | >= 0 and <= 80 nA | 52.58 | - | - | extracted | met |
| lim_leak075 | lim.leak075_na | >= 0 and <= 1000 nA | 52.58 | 4.774 | 434.5 | extracted | met |
| lim_leak080 | lim.leak080_na | >= 0 and <= 2000 nA | 88.75 | 11.04 | 573.8 | extracted | met |
| lim_sink | lim.i115_ua | >= 500 uA | 3178 | 2693 | 3755 | extracted | met |
| lim_toff | lim.toff_ns | >= 0 and <= 100 ns | 24.49 | 19.69 | 21.99 | extracted | met |
| lim_start | lim.istart_pct | >= 0 and <= 5 % | 3.323 | 4.525 | 4.096 | extracted | met |
| lim_arrival | lim.varr_max_v | >= 0 and <= 1.2 V | 1.054 | 1.095 | 1.017 | extracted | met |
| lim_vs_rect5 | rect5.irect_ua115 | >= 0 and <= 500 uA | 372.8 | 364.4 | 369 | extracted | met |
| gap_strong_vout | gap_strong.vout_min_v | >= 0.69 V | 0.7369 | 0.7328 | 0.7603 | schematic | met |
| gap_strong_pg | gap_strong.pg_min_ratio | >= 0.8 | 0.9989 | 0.9988 | 0.9957 | schematic | met |
| gap_strong_clamp | gap_strong.vret_max_v | >= 0 and <= 1.2 V | 1.031 | 1.025 | 1.013 | schematic | met |
| iso_junction | ovp.vj_lo_v | >= -0.3 V | -0.0191 | -0.05478 | -0.05911 | schematic | met |
| iso_junction_stress | ovp.vj_hi_v | >= 0 and <= 1.32 V | 1.049 | 1.118 | 1.019 | schematic | met |
| lim_leak_typ_mc | lim.leak075_na | >= 0 and <= 80 nA | 41.86 .. 65.89 (30 samples) | - | - | extracted | met |
| lim_trip_mc | lim.vclamp500u_v | >= 0.9 and <= 1.1 V | - | 0.9641 .. 1.032 (30 samples) | - | extracted | met |
| lim_arrival_mc | lim.varr_max_v | >= 0 and <= 1.2 V | - | 1.073 .. 1.11 (30 samples) | - | extracted | met |
| clamp_settled | ovp.vend_v | >= 0 and <= 1.1 V | 0.9696 | 0.9864 | 0.96 | schematic | met |
| lim_tap_agnd_step | lim_taps.step_agnd_mv | >= -5 and <= 5 mV | 0.0001 | 0 | - | extracted | met |
| lim_tap_agnd_clamp | lim_taps.vclamp_agnd_v | >= 0.9 and <= 1.05 V | 0.9773 | - | - | extracted | met |
| lim_tap_agnd_clamp_sc | lim_taps.vclamp_agnd_v | >= 0.9 and <= 1.1 V | - | 1 | - | extracted | met |
| lim_tap_agnd_leak | lim_taps.leak075_agnd_na | >= 0 and <= 80 nA | 52.58 | 4.773 | - | extracted | met |
| lim_tap_agnd_arrival | lim_taps.varr_agnd_v | >= 0 and <= 1.2 V | 1.054 | 1.095 | - | extracted | met |
| lim_tap_avout_step | lim_taps.step_avout_mv | >= -70 and <= -40 mV | -64.51 | -46.5 | - | extracted | met |
| lim_tap_avout_clamp | lim_taps.vclamp_avout_v | >= 0.9 and <= 1.05 V | 0.9128 | - | - | extracted | met |
| lim_tap_avout_clamp_sc | lim_taps.vclamp_avout_v | >= 0.9 and <= 1.1 V | - | 0.9539 | - | extracted | met |
| lim_tap_avout_leak | lim_taps.leak075_avout_na | >= 0 and <= 80 nA | 62.35 | 5.586 | - | extracted | met |
| lim_tap_avout_arrival | lim_taps.varr_avout_v | >= 0 and <= 1.2 V | 1.027 | 1.079 | - | extracted | met |
| lim_tap_bgnd_step | lim_taps.step_bgnd_mv | >= -5 and <= 5 mV | 0.0001 | 0 | - | extracted | met |
| lim_tap_bgnd_clamp | lim_taps.vclamp_bgnd_v | >= 0.9 and <= 1.05 V | 0.9773 | - | - | extracted | met |
| lim_tap_bgnd_clamp_sc | lim_taps.vclamp_bgnd_v | >= 0.9 and <= 1.1 V | - | 1 | - | extracted | met |
| lim_tap_bgnd_leak | lim_taps.leak075_bgnd_na | >= 0 and <= 80 nA | 52.58 | 4.773 | - | extracted | met |
| lim_tap_bgnd_arrival | lim_taps.varr_bgnd_v | >= 0 and <= 1.2 V | 1.054 | 1.095 | - | extracted | met |
| lim_tap_bvout_step | lim_taps.step_bvout_mv | >= 10 and <= 40 mV | 32.82 | 26.1 | - | extracted | met |
| lim_tap_bvout_clamp | lim_taps.vclamp_bvout_v | >= 0.9 and <= 1.05 V | 1.01 | - | - | extracted | met |
| lim_tap_bvout_clamp_sc | lim_taps.vclamp_bvout_v | >= 0.9 and <= 1.1 V | - | 1.026 | - | extracted | met |
| lim_tap_bvout_leak | lim_taps.leak075_bvout_na | >= 0 and <= 80 nA | 51.34 | 4.681 | - | extracted | met |
| lim_tap_bvout_arrival | lim_taps.varr_bvout_v | >= 0 and <= 1.2 V | 1.073 | 1.105 | - | extracted | met |
| lim_tap_ab_step | lim_taps.step_ab_mv | >= -5 and <= 5 mV | 0 | 0 | - | extracted | met |
| lim_tap_ab_clamp | lim_taps.vclamp_ab_v | >= 0.9 and <= 1.05 V | 0.9773 | - | - | extracted | met |
| lim_tap_ab_clamp_sc | lim_taps.vclamp_ab_v | >= 0.9 and <= 1.1 V | - | 1 | - | extracted | met |
| lim_tap_ab_leak | lim_taps.leak075_ab_na | >= 0 and <= 80 nA | 52.58 | 4.773 | - | extracted | met |
| lim_tap_ab_arrival | lim_taps.varr_ab_v | >= 0 and <= 1.2 V | 1.054 | 1.095 | - | extracted | met |
| lim_tap_both_step | lim_taps.step_both_mv | >= -45 and <= -15 mV | -33.18 | -23.36 | - | extracted | met |
| lim_tap_both_clamp | lim_taps.vclamp_both_v | >= 0.9 and <= 1.05 V | 0.9441 | - | - | extracted | met |
| lim_tap_both_clamp_sc | lim_taps.vclamp_both_v | >= 0.9 and <= 1.1 V | - | 0.977 | - | extracted | met |
| lim_tap_both_leak | lim_taps.leak075_both_na | >= 0 and <= 80 nA | 59.84 | 5.416 | - | extracted | met |
| lim_tap_both_arrival | lim_taps.varr_both_v | >= 0 and <= 1.2 V | 1.039 | 1.084 | - | extracted | met |
| lim_tap_gap_lo | lim_taps.gap_lo_mv | >= 20 and <= 40 mV | 31.34 | 23.13 | - | extracted | met |
| lim_tap_gap_mid | lim_taps.gap_mid_mv | >= 20 and <= 40 mV | 33.18 | 23.36 | - | extracted | met |
| lim_tap_gap_hi | lim_taps.gap_hi_mv | >= 20 and <= 40 mV | 32.82 | 26.1 | - | extracted | met |
| pg_rate | pg.rate_mv | >= 0 and <= 5 mV | 1.222 | 3.307 | 2.85 | schematic | met |
| pg_ref_settle | pgref.ref_settle_v | >= 0 and <= 0.45 V | 0.01526 | 0.09018 | 0.0008038 | schematic | met |
| model_vout | model.vout_v | >= 0.75 V | 0.9393 | 0.9683 | 0.9126 | model | met |
<!-- results: end -->

## 4. Use

The project needs the `signoff` command, the project's sign-off. Only its last line `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that every failure is on the pending list. It also needs ngspice, xschem, Magic, Tcl 8.6,
make, patch, Icarus Verilog, Verilator, KLayout's Python module (as `$PYTHON_EXE`) and the IHP SG13G2 kit under
`$PDK_ROOT`.

- Main command: the sensitivity bench at the typical corner, which prints VOUT at -15 dBm and 4 uA:

      make netlists layout && signoff sim signoff/fukar.toml sens --corner typ

- Test command (CI): `.ci/run`. It builds the netlists and the drawn cells, runs the project's own tests
  (`make test`, which ends with `N passed, N failed`), runs `signoff run` on each configuration in `signoff/`, and
  prints `signoff/pending`. The drawn cells' configurations run beside the harvester's, and the crossings' once
  the harvester's rows have ended. The last clean-clone run took 3,154 s on 8 cores, against a budget of 2,700 s
  that it misses on this machine (`doc/ci-time.md`, `doc/notes/ci-time.md`, section 7).
- `make tune` retunes the benches' L-match at typ for -15 dBm on the extracted cells and writes
  `benches/match.inc`.
- `make om` runs the rectifier's sizing sweep (`doc/om.md`).
- `signoff run signoff/crossings.toml` (in CI) judges the limiter's short benches, the harvester's clamp and
  stress at the crossings of the specification's ranges (ss with bcs passives at 0 C, ff with wcs passives at
  70 C) and at ss with wcs passives at 70 C; each other block's shortest bench at the first two is a recorded
  run (`doc/crossings.md`).
- `make coldstart` runs a -15 dBm cold start of the whole harvester at typ and records PG's rise
  (`doc/coldstart.md`).
- `make layout-png` draws `doc/fk_rect_stage.png` and `doc/fk_limiter.png` from the cells' GDS.
- `tclsh scripts/rfcost.tcl` times 60 RF cycles of the harvester at typ with the drawn cells extracted or not,
  and `tclsh scripts/citime.tcl` writes `doc/ci-time.md` from a CI run's folders.
- `make sweeps` runs the model's long sweeps at typ with their transistor checks (`doc/sweeps.md`), and
  `make plots` draws the datasheet's curves from them with gnuplot.

## 5. Repository

`cells/` holds the schematics and SPICE, `layout/` the Magic Tcl of the drawn cells, `model/` the real-number
model and its testbench, `benches/` the ngspice decks
(one a bench, `name = number` figures), and `scripts/` the Tcl: match tuning, the sizing sweep, the records and
the project's own measurements (`postlib.tcl`, `pairscan.tcl`, `pgmeas.tcl`, `modellib.tcl`). `signoff/` holds the
configurations, the locked copies and the pending list. `tests/` holds the own tests, their cases and the
planted faults. `doc/` holds the datasheet (`datasheet.md`), the review table (`design_review.rst`), the CI time table
(`ci-time.md`), the records of the make targets and the design notes (`notes/`).
