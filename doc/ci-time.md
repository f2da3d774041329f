# CI time table (review R10)

Written by `tclsh scripts/citime.tcl` from the run folders of `signoff run signoff/fukar.toml` in .ci/run
(the drawn stage and limiter extracted, the other cells schematic); not edited by hand. Seconds are wall seconds of one ngspice run, read off its files' times, while
signoff ran several runs at once on the machine's 8 cores, so they are upper bounds of a run alone.
RF cycles are at 915 MHz with the time step at most T/50.

| bench | RF cycles a run | s at typ | s per RF cycle at typ | other corners (s) |
|---|---|---|---|---|
| bank | no RF | 0 | - | fast_hot 1; slow_cold 0 |
| cin | 900 | 336 | 0.373 | fast_hot 322; slow_cold 306 |
| eff | 450 | 116 | 0.258 | fast_hot 118; slow_cold 119 |
| gap | 2288 | 367 | 0.16 | fast_hot 419; slow_cold 361 |
| gap_strong | 4575 | 888 | 0.194 | fast_hot 921; slow_cold 906 |
| iq | no RF | 2 | - |  |
| lim | no RF | 48 | - | fast_hot 44; slow_cold 46; 60 mismatch samples, 2919 in all |
| lim_loop | no RF | 72 | - | fast_hot 69; slow_cold 71 |
| lim_taps | no RF | 124 | - |  |
| model | 24 held runs of 220 in three decks and 6 to 8 of 450, four at a time | 954 | - | fast_hot 773; slow_cold 849 |
| ovp | 5033 | 1958 | 0.389 | fast_hot 2001; slow_cold 1963 |
| ovp_arr | 2745 | - | - | 8 mismatch samples, 5521 in all |
| pg | no RF | 4 | - | fast_hot 2; slow_cold 3; 30 mismatch samples, 87 in all |
| pgref | no RF | 1 | - | fast_hot 2; slow_cold 1 |
| pgstart | no RF | 8 | - | fast_hot 6; slow_cold 7 |
| psens | 2250 | 539 | 0.24 | fast_hot 444; slow_cold 466 |
| rect5 | 900 | 88 | 0.098 | fast_hot 98; slow_cold 88 |
| sens | 1800 | 453 | 0.252 | fast_hot 459; slow_cold 443; 8 mismatch samples, 2368 in all |
| start | 3660 | 1197 | 0.327 | fast_hot 1301; slow_cold 1264 |
| start_weak | 10980 | 2735 | 0.249 |  |

Sum of all runs' seconds: 34658 s. Wall time of the whole `.ci/run` (build, own tests, sign-off with faults) on
8 cores: 5846 s. That run of .ci/run (commit 5d66ae4) shared the machine for its first 34 minutes with make sweeps (nice 5, load averages up to 16); alone afterwards. The clean-clone run of b23b7cc (the same benches but for the model's rail capacitance) took 5804 s, sharing the machine throughout with make sweeps and hand runs. The model bench now runs three held-rail decks of eight powers beside its transistor search.

MOS devices in the whole-harvester netlist, as the ovp bench's terminal-pair scan flattened it (the sensor's
sg13g2_inv_1 of the bench included): 101 sg13_lv_pmos, 62 sg13_lv_nmos, 2 sg13_hv_nmos, 15 sg13_hv_pmos.
