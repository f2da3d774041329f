# CI time table (review R10)

Written by `tclsh scripts/citime.tcl` from the run folders of `signoff run signoff/fukar.toml` in .ci/run
(schematic); not edited by hand. Seconds are wall seconds of one ngspice run, read off its files' times, while
signoff ran several runs at once on the machine's 8 cores, so they are upper bounds of a run alone.
RF cycles are at 915 MHz with the time step at most T/50.

| bench | RF cycles a run | s at typ | s per RF cycle at typ | other corners (s) |
|---|---|---|---|---|
| bank | no RF | 0 | - | fast_hot 0; slow_cold 0 |
| cin | 900 | 23 | 0.026 | fast_hot 24; slow_cold 23 |
| eff | 450 | 12 | 0.027 | fast_hot 12; slow_cold 12 |
| gap | 2288 | 41 | 0.018 | fast_hot 39; slow_cold 41 |
| gap_strong | 4575 | 134 | 0.029 | fast_hot 131; slow_cold 132 |
| iq | no RF | 0 | - |  |
| lim | no RF | 4 | - | fast_hot 4; slow_cold 3 |
| ovp | 5033 | 169 | 0.034 | fast_hot 163; slow_cold 163 |
| pg | no RF | - | - | 30 mismatch samples, 35 in all |
| pgstart | no RF | 1 | - | fast_hot 1; slow_cold 1 |
| rect5 | 900 | 9 | 0.01 | fast_hot 10; slow_cold 8 |
| sens | 1800 | 45 | 0.025 | fast_hot 46; slow_cold 45 |
| start | 3660 | 112 | 0.031 | fast_hot 113; slow_cold 114 |
| start_weak | 10980 | 278 | 0.025 |  |

Sum of all runs' seconds: 1948 s. Wall time of the whole `.ci/run` (build, own tests, sign-off with faults) on
8 cores: 369 s.

MOS devices in the whole-harvester netlist, as the ovp bench's terminal-pair scan flattened it (the sensor's
sg13g2_inv_1 of the bench included): 11 sg13_lv_nmos, 20 sg13_lv_pmos, 2 sg13_hv_nmos, 2 sg13_hv_pmos.
