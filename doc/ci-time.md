# CI time table (review R10)

Written by `tclsh scripts/citime.tcl` from the run folders of `signoff run signoff/fukar.toml` in .ci/run
(the drawn stage and limiter extracted, the other cells schematic); not edited by hand. Seconds are wall seconds of one ngspice run, read off its files' times, while
signoff ran several runs at once on the machine's 8 cores, so they are upper bounds of a run alone.
RF cycles are at 915 MHz with the time step at most T/50.

| bench | RF cycles a run | s at typ | s per RF cycle at typ | other corners (s) |
|---|---|---|---|---|
| bank | no RF | 0 | - | fast_hot 0; slow_cold 1 |
| cin | 900 | 289 | 0.321 | fast_hot 282; slow_cold 306 |
| eff | 450 | 103 | 0.229 | fast_hot 101; slow_cold 101 |
| gap | 2288 | 356 | 0.156 | fast_hot 340; slow_cold 361 |
| gap_strong | 4575 | 1261 | 0.276 | fast_hot 1299; slow_cold 1252 |
| iq | no RF | 2 | - |  |
| lim | no RF | 43 | - | fast_hot 49; slow_cold 44; 60 mismatch samples, 3826 in all |
| lim_loop | no RF | 53 | - | fast_hot 39; slow_cold 45 |
| lim_taps | no RF | 196 | - |  |
| model | 12 held runs of 220 and 6 to 8 of 450, three at a time | 722 | - | fast_hot 730; slow_cold 738 |
| ovp | 5033 | 1425 | 0.283 | fast_hot 1524; slow_cold 1457 |
| ovp_arr | 2745 | - | - | 8 mismatch samples, 8471 in all |
| pg | no RF | 5 | - | fast_hot 5; slow_cold 5; 30 mismatch samples, 89 in all |
| pgref | no RF | 2 | - | fast_hot 2; slow_cold 2 |
| pgstart | no RF | 4 | - | fast_hot 4; slow_cold 4 |
| psens | 2250 | 503 | 0.224 | fast_hot 402; slow_cold 430 |
| rect5 | 900 | 101 | 0.112 | fast_hot 110; slow_cold 101 |
| sens | 1800 | 422 | 0.234 | fast_hot 439; slow_cold 425; 8 mismatch samples, 2505 in all |
| start | 3660 | 803 | 0.219 | fast_hot 899; slow_cold 766 |
| start_weak | 10980 | 2248 | 0.205 |  |

Sum of all runs' seconds: 35692 s. Wall time of the whole `.ci/run` (build, own tests, sign-off with faults) on
8 cores: 6209 s. That run of .ci/run (commit 9b88f1c) shared the machine with make sweeps, at nice 19 for its first 45 minutes and at normal priority after, with load averages of 12 to 17, so its times are high. The clean-clone run of 5c11483 alone on the machine took 5352 s; it still ran the nominal ovp_arr corners (now taken from the ovp bench) and the model bench's held rails one after the other (now side by side).

MOS devices in the whole-harvester netlist, as the ovp bench's terminal-pair scan flattened it (the sensor's
sg13g2_inv_1 of the bench included): 101 sg13_lv_pmos, 62 sg13_lv_nmos, 2 sg13_hv_nmos, 15 sg13_hv_pmos.
