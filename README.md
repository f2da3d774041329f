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
**schematic**: nothing is drawn or extracted yet, and the model does not exist yet.

## Block diagram

```
            balanced 50 ohm source (bench)       IP: fk_harvester
 Vs/2 -25R--Ls/2-Rs/2--+-- RFP --+--------------------------+
                       Cm (cmim) |  fk_rectifier            |          +-- fk_bank (220 pF)
-Vs/2 -25R--Ls/2-Rs/2--+-- RFN --+  2 x fk_rect_stage ---VOUT----------+-- fk_limiter (TAPA, TAPB)
                                 |  (cross-coupled, cmim pumps)        +-- fk_pgood --> PG
                                 +--------------------------- GND      +-- sensor load (bench): 4 uA, inverter on PG
```

| cell | view | ports | what it is |
|---|---|---|---|
| fk_rect_stage | xschem | RFP RFN VL VH GND | NMOS and PMOS pairs, cross-coupled; their gates are driven differentially by the two 22 um cmim pumps. The NMOS sits in an isolated p-well at VL (the kit's isolbox), and the PMOS wells are at VH. |
| fk_rectifier | SPICE | RFP RFN VOUT GND | two stages in series |
| fk_bank | xschem | VOUT GND | 44,000 um2 of thick-oxide NMOS gate, with 43,200 um2 of cmim stacked above it |
| fk_limiter | xschem | VOUT GND TAPA TAPB | two diode-connected lv PMOS whose current is mirrored into an rhigh string; this drives the gate of a wide NMOS shunt. It has a fast turn-off kick and a VOUT-to-gate cmim. |
| fk_pgood | xschem | VOUT GND PG | six-PMOS-diode rail divider, an hv/lv NMOS gate-source difference comparator and an output inverter. Hysteresis comes from switching the divider's ratio from PG. |
| fk_harvester | SPICE | RFP RFN VOUT PG TAPA TAPB GND | the IP's top level |

## Results

RESULTS-TABLE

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
- `make om` runs the rectifier's sizing sweep (`docs/om.md`).

## Where things are

`cells/` holds the schematics and SPICE, `benches/` the ngspice decks (one per bench, `name = number`
figures), and `scripts/` the Tcl: match tuning, the sizing sweep, and the project's own measurements
(`postlib.tcl`, `pairscan.tcl`, `pgmeas.tcl`). `signoff/` holds the configuration, the locked copies and the
pending list. `tests/` holds the own tests, their cases and the planted faults. `docs/` holds the review table
(`review.md`), the CI time table (`ci-time.md`), the sizing table (`om.md`) and the design notes (`notes/`).
