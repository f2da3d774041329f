# Fukar

Fukar is an open 915 MHz RF energy-harvesting front end for battery-free sensor chips, on IHP SG13G2
(`ihp-sg13g2`, sg13_lv devices). Two RF pins in; out come one rail, VOUT, and a power-good flag, PG. Its main
figure is sensitivity: it holds a 0.75 V rail under a 4 uA sensor load from -15 dBm of available power. It
is built from four blocks:

- a cross-coupled differential-drive rectifier, the self-driven synchronous cell in two charge-pump stages
  on cap_cmim pumps;
- a storage bank;
- a shunt overvoltage limiter;
- a self-biased power-good detector with hysteresis.

Every block is at transistor level. The leaves are xschem schematics (`cells/*.sch`), with the rectifier and
the top level (`fk_harvester`) as hand-written SPICE above them. All figures on this page are from the
**schematic**: nothing is drawn or extracted yet, and the model does not exist yet. A figure in the text
below comes from the row named beside it in the results table, that is from the CI run the table names.

## Block diagram

```
            balanced 50 ohm source (bench)       IP: fk_harvester
 Vs/2 -25R--Ls/2-Rs/2--+-- RFP --+--------------------------+
                       Cm (cmim) |  fk_rectifier            |          +-- fk_bank (>= 200 pF)
-Vs/2 -25R--Ls/2-Rs/2--+-- RFN --+  2 x fk_rect_stage ---VOUT----------+-- fk_limiter (TAPA, TAPB)
                                 |  (cross-coupled, cmim pumps)        +-- fk_pgood --> PG
                                 +--------------------------- GND      +-- sensor load (bench): 4 uA, inverter on PG
```

| cell | view | ports | what it is |
|---|---|---|---|
| fk_rect_stage | xschem | RFP RFN VL VH GND | NMOS and PMOS pairs, cross-coupled; their gates are driven differentially by the two 22 um cmim pumps. The NMOS sits in an isolated p-well at VL (the kit's isolbox), and the PMOS wells are at VH. |
| fk_rectifier | SPICE | RFP RFN VOUT GND | two stages in series |
| fk_bank | xschem | VOUT GND | 44,000 um2 of thick-oxide NMOS gate, with 43,200 um2 of cmim stacked above it |
| fk_limiter | xschem | VOUT GND TAPA TAPB | Two diode-connected lv PMOS set the DC trip near 1 V (0.5 mA at 0.97-1.05 V, lim bench in the CI run): their current is mirrored into an rhigh string on the gate of a wide NMOS shunt. An off-state pull-down tracks the corners, and a kick capacitor turns the shunt off within 10-22 ns when the rail falls (row lim_toff). An AC-coupled hv PMOS path lifts the gate on a fast arrival (doc/notes/limiter-*.md). |
| fk_pgood | xschem | VOUT GND PG | six-PMOS-diode rail divider, an hv/lv NMOS gate-source difference comparator and an output inverter. Hysteresis comes from switching the divider's ratio from PG. |
| fk_harvester | SPICE | RFP RFN VOUT PG TAPA TAPB GND | the IP's top level |

## Results

<!-- results: written by `tclsh scripts/results.tcl` from the figures of `signoff run signoff/fukar.toml` (.ci/run) of 2026-12-23 05:57 UTC; not edited by hand -->
Every figure is from that run, on the **schematic** (kit models, estimated wire loads; nothing is extracted yet).
Rows above the line "bank_leak" are the specification's (locked); the rest are the project's own design targets.
A row the run did not measure, or measured only in part, is on the pending list (signoff/pending) with its reason.

| row | figure | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| sensitivity | sens.vout_v | >= 0.75 V | 0.9005 | 0.9054 | 0.918 | met |
| efficiency | eff.eff_pct | >= 12 % | 37.39 | 33.39 | 37.82 | met |
| clamp | ovp.vout_max_v | >= 0 and <= 1.2 V | 1.022 | 1.172 | 0.9675 | met |
| stress | ovp.vpair_max_v | >= 0 and <= 1.32 V | 1.022 | 1.172 | 0.9675 | met |
| pg_rise | pg.rise_v | >= 0.52 and <= 0.70 V | - | - | - | not measured |
| pg_hyst | pg.hyst_mv | >= 30 and <= 100 mV | - | - | - | not measured |
| gap_vout | gap.vout_min_v | >= 0.69 V | 0.7141 | 0.7143 | 0.7078 | met |
| gap_pg | gap.pg_min_ratio | >= 0.8 | 0.9999 | 1 | 0.9957 | met |
| quiescent | iq.iq_na | >= 0 and <= 300 nA | 120.7 | - | - | met |
| main_typ | start_weak.held_v | >= 0.75 V | 0.9169 | - | - | met |
| main | start.held_v | >= 0.75 V | 0.9524 | 1.089 | 0.8829 | met |
| pg_start | pgstart.rise_v | >= 0.52 and <= 0.70 V | 0.5784 | 0.5823 | 0.6239 | met |
| model_agree | model.vout_err_mv | >= 0 and <= 40 mV | - | - | - | not measured |
| eff_model | model.eff_min_pct | >= 20 % | - | - | - | not measured (stretch) |
| cin_var | cin.cp_var_pct | <= 25 % | 7.445 | 5.755 | 9.57 | met (stretch) |
| bank_leak | bank.leak_na | >= 0 and <= 20 nA | 6.439e-06 | - | - | met |
| bank_ceff | bank.ceff_pf | >= 200 pF | 228.4 | 220.2 | 233.7 | met |
| lim_leak_typ | lim.leak075_na | >= 0 and <= 80 nA | 72.44 | - | - | met |
| lim_leak075 | lim.leak075_na | >= 0 and <= 1000 nA | 72.44 | 6.38 | 532.7 | met |
| lim_leak080 | lim.leak080_na | >= 0 and <= 2000 nA | 146.1 | 13.71 | 889.9 | met |
| lim_sink | lim.i115_ua | >= 500 uA | 1.192e+04 | 9982 | 6809 | met |
| lim_toff | lim.toff_ns | >= 0 and <= 100 ns | 16.7 | 21.75 | 10.19 | met |
| lim_start | lim.istart_pct | >= 0 and <= 5 % | 0.8875 | 0.5652 | 2.274 | met |
| lim_arrival | lim.varr_max_v | >= 0 and <= 1.2 V | 1.086 | 1.214 | 1.006 | missed |
| lim_vs_rect5 | rect5.irect_ua115 | >= 0 and <= 500 uA | 367.3 | 357.3 | 366.1 | met |
| gap_strong_vout | gap_strong.vout_min_v | >= 0.69 V | 0.8477 | 0.9843 | 0.8027 | met |
| gap_strong_pg | gap_strong.pg_min_ratio | >= 0.8 | 0.9996 | 0.9998 | 0.9944 | met |
| gap_strong_clamp | gap_strong.vret_max_v | >= 0 and <= 1.2 V | 1.05 | 1.163 | 0.9966 | met |
<!-- results: end -->

## Use

Tools it needs: the `signoff` command (the project's sign-off; only its last line `SIGNOFF PASS` is signed off,
and `SIGNOFF OPEN` means every failure is on the pending list), ngspice, xschem, Tcl 8.6, make, patch, and the
IHP SG13G2 kit under `$PDK_ROOT`.

- Main command: the sensitivity bench at the typical corner, which prints VOUT at -15 dBm and 4 uA:

      make netlists && signoff sim signoff/fukar.toml sens --corner typ

- Test command (CI): `.ci/run`. It builds the netlists, runs the project's own tests (`make test`, which ends
  with `N passed, N failed`), runs `signoff run` on each configuration in `signoff/`, and prints
  `signoff/pending`.
- `make tune` retunes the benches' L-match at typ for -15 dBm and writes `benches/match.inc`.
- `make om` runs the rectifier's sizing sweep (`doc/om.md`).
- `make crossings` runs each block's shortest bench, and the overvoltage bench, once at the crossings of the
  specification's ranges (ss with bcs passives at 0 C, ff with wcs passives at 70 C), outside CI
  (`doc/crossings.md`).

## Where things are

`cells/` holds the schematics and SPICE, `benches/` the ngspice decks (one per bench, `name = number`
figures), and `scripts/` the Tcl: match tuning, the sizing sweep, and the project's own measurements
(`postlib.tcl`, `pairscan.tcl`, `pgmeas.tcl`). `signoff/` holds the configuration, the locked copies and the
pending list. `tests/` holds the own tests, their cases and the planted faults. `doc/` holds the review table
(`review.md`), the CI time table (`ci-time.md`), the sizing table (`om.md`) and the design notes (`notes/`).
