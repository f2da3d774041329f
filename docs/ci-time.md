# CI time table (review R10)

Written by `tclsh scripts/citime.tcl` from the run folders of `signoff run signoff/fukar.toml` in .ci/run
(schematic); not edited by hand. Seconds are wall seconds of one ngspice run, read off its files' times, while
signoff ran several runs at once on the machine's 8 cores, so they are upper bounds of a run alone.
RF cycles are at 915 MHz with the time step at most T/50.

| bench | RF cycles a run | s at typ | s per RF cycle at typ | other corners (s) |
|---|---|---|---|---|
| bank | no RF | 0 | - | fast_hot 0; slow_cold 1 |
| cin | 900 | 29 | 0.032 | fast_hot 27; slow_cold 29 |
| eff | 450 | 15 | 0.033 | fast_hot 13; slow_cold 14 |
| gap | 2288 | 46 | 0.02 | fast_hot 47; slow_cold 48 |
| gap_strong | 4575 | 122 | 0.027 | fast_hot 120; slow_cold 118 |
| iq | no RF | 0 | - |  |
| lim | no RF | 5 | - | fast_hot 5; slow_cold 4 |
| ovp | 5033 | 203 | 0.04 | fast_hot 193; slow_cold 201 |
| pg | no RF | - | - | 30 mismatch samples, 42 in all |
| pgstart | no RF | 2 | - | fast_hot 1; slow_cold 2 |
| sens | 1800 | 53 | 0.029 | fast_hot 56; slow_cold 57 |
| start | 3660 | 351 | 0.096 | fast_hot 357; slow_cold 347 |
| start_weak | 10980 | 284 | 0.026 |  |

Sum of all runs' seconds: 2792 s. Wall time of the whole `.ci/run` (build, own tests, sign-off with faults) on
8 cores: 480 s.

MOS devices in the whole-harvester netlist, as the ovp bench's terminal-pair scan flattened it (the sensor's
sg13g2_inv_1 of the bench included): 11 sg13_lv_nmos, 20 sg13_lv_pmos, 2 sg13_hv_nmos, 2 sg13_hv_pmos.
