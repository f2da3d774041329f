# CI time table (review R10)

Written by `tclsh scripts/citime.tcl` from the run folders of `signoff run signoff/fukar.toml` in .ci/run
(schematic); not edited by hand. Seconds are wall seconds of one ngspice run, read off its files' times, while
signoff ran several runs at once on the machine's 8 cores, so they are upper bounds of a run alone.
RF cycles are at 915 MHz with the time step at most T/50.

| bench | RF cycles a run | s at typ | s per RF cycle at typ | other corners (s) |
|---|---|---|---|---|
| bank | no RF | 0 | - | fast_hot 0; slow_cold 0 |
| cin | 900 | 87 | 0.097 | fast_hot 104; slow_cold 101 |
| eff | 450 | 44 | 0.098 | fast_hot 44; slow_cold 44 |
| gap | 2288 | 154 | 0.067 | fast_hot 169; slow_cold 155 |
| gap_strong | 4575 | 467 | 0.102 | fast_hot 482; slow_cold 470 |
| iq | no RF | 1 | - |  |
| lim | no RF | 9 | - | fast_hot 11; slow_cold 10; 60 mismatch samples, 631 in all |
| lim_loop | no RF | 15 | - | fast_hot 15; slow_cold 14 |
| lim_taps | no RF | 17 | - |  |
| ovp | 5033 | 635 | 0.126 | fast_hot 655; slow_cold 633 |
| ovp_arr | 2745 | 294 | 0.107 | fast_hot 303; slow_cold 299; 8 mismatch samples, 2375 in all |
| pg | no RF | - | - | 30 mismatch samples, 53 in all |
| pgstart | no RF | 4 | - | fast_hot 4; slow_cold 3 |
| psens | 2250 | 231 | 0.103 | fast_hot 180; slow_cold 178 |
| rect5 | 900 | 77 | 0.086 | fast_hot 83; slow_cold 75 |
| sens | 1800 | 173 | 0.096 | fast_hot 176; slow_cold 172; 8 mismatch samples, 1374 in all |
| start | 3660 | 401 | 0.11 | fast_hot 434; slow_cold 409 |
| start_weak | 10980 | 1105 | 0.101 |  |

Sum of all runs' seconds: 13370 s. Wall time of the whole `.ci/run` (build, own tests, sign-off with faults) on
8 cores: 1930 s.

MOS devices in the whole-harvester netlist, as the ovp bench's terminal-pair scan flattened it (the sensor's
sg13g2_inv_1 of the bench included): 90 sg13_lv_pmos, 44 sg13_lv_nmos, 2 sg13_hv_nmos, 13 sg13_hv_pmos.
