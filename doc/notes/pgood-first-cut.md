# fk_pgood: first cut checked on the pg and pgstart benches (schematic)

Circuit kept: six-PMOS-diode divider (TAP = 2/5 of VOUT while PG is low, 2/6 once MS opens), the hv/lv NMOS
Vgs-difference pair as the comparator, one output inverter. Changed: 1 fF estimated wire loads (cparasitic) on
the divider taps N1 N3 N4 N5, the tail S and the mirror node Y.

## Figures (schematic, `signoff sim signoff/fukar.toml pg|pgstart --corner C`, 30 mismatch samples for pg)

| corner | rise V mean / sd / min..max | fall V mean | hyst mV mean / min..max | rate mV max | pgstart 10 us / 1 ms |
|---|---|---|---|---|---|
| typ | 0.610 / 16 mV / 0.565..0.636 | 0.541 | 71.2 / 67.9..73.8 | 3.1 | 0.578 / 0.612 |
| slow_cold | 0.603 / 16 mV / 0.558..0.629 | 0.534 | 70.8 / 67.5..73.5 | 2.4 | 0.582 / 0.604 |
| fast_hot | 0.611 / 16 mV / 0.566..0.638 | 0.547 | 64.5 / 58.5..69.4 | 6.0 | 0.624 / 0.613 |

pg: 29 of 30 samples at typ, 30 at slow_cold, 28 at fast_hot (see the stall below); pgstart: nominal only.
Quiescent of the cell alone at 0.75 V, PG high (DC): 45 nA typ, 6.8 nA slow_cold, 342 nA fast_hot.

## Open: the solver stalls in a few mismatch samples (1-3 of 30 a corner)

What failed: `doAnalyses: TRAN: Timestep too small ... trouble with node "xdut.n1"`, always N1 (the lowest
divider tap), always while PG switches (either edge, either rate). The waveform up to the stall is smooth.
Tried, each over the 90 runs (30 samples x 3 corners), none removed it: the wire loads above; divider L
0.3 -> 0.5 um; MS 0.15/1 um; MD1's well at TAP; a cmim (3 x 3 um) across each diode (a compensated
divider); `.options abstol=1e-13`, `1e-14`, `rshunt=1e12` in the deck (rshunt also moved slow_cold's
hysteresis by 8 mV: the divider runs on sub-nA there); hv PMOS diodes (broke the hysteresis). Also tried on
one failing sample: itl4=30, gmin, maxord=2, the Sparse solver (same failure); trap integration and
abstol=1e-11 passed that sample, which only shows the stall is numerical and trajectory-dependent.
Cause: not found. Next: find which device's charge or current the Newton loop chatters on (N1's tolerance,
reltol x 0.09 V, is the tightest of the divider), then mend the circuit, not the tolerances.

## Noted, not yet acted on

- On the 10 us ramp the rise reads 20-30 mV low at typ and slow_cold (0.578 against 0.612): the divider's
  taps lag the rail (nA into fF). A compensated divider (equal cmims across the diodes) would remove it;
  tried above for the stall only, its rise figures were not compared.
- Hysteresis is 71 mV at typ, 1 mV above the 50-70 mV target; 7 diodes (k = 2/6 -> 2/7) would lower it.

## Replaced

This cut rose between 0.47 and 0.75 V depending on the rail's slope; the cell was replaced
(doc/notes/pgood-slopes.md). Its stall is followed in doc/notes/pgood-stall.md.
