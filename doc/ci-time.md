# CI time (review R10, V3)

Written by `tclsh scripts/citime.tcl` from the run folders of `signoff run signoff/fukar.toml` in .ci/run
(the drawn stage and limiter extracted, the other cells schematic), from two outputs of `tclsh scripts/rfcost.tcl`
and from the results table of an earlier README; not edited by hand. The causes of the moves marked below are
given in doc/notes/ci-time.md.

## 1. Wall time

The whole `.ci/run` (build, own tests, every sign-off configuration with its faults) took 3288 s on
8 cores. That run (a clean clone of commit f4335b3, with nothing beside it and an empty HOME) had the machine to itself but for edits of documents; .ci/run exited 0.

## 2. Seconds of each bench

Seconds are wall seconds of one ngspice run, read off its files' times, while signoff ran several runs at once
on the machine's 8 cores, so they are upper bounds of a run alone. RF cycles are at 915 MHz with the time step at
most T/50.

| bench | RF cycles a run | s at typ | s per RF cycle at typ | other corners (s) |
|---|---|---|---|---|
| bank | no RF | 0 | - | fast_hot 0; slow_cold 0 |
| cin | 500 | 69 | 0.138 | fast_hot 60; slow_cold 69 |
| eff | 450 | 46 | 0.102 | fast_hot 46; slow_cold 46 |
| gap | 2288 | 181 | 0.079 | fast_hot 174; slow_cold 193 |
| gap_strong | 4575 | 517 | 0.113 | fast_hot 545; slow_cold 497 |
| iq | no RF | 1 | - |  |
| lim | no RF | 33 | - | fast_hot 33; slow_cold 33; 60 mismatch samples, 2168 in all |
| lim_loop | no RF | 36 | - | fast_hot 37; slow_cold 35 |
| lim_taps | no RF | 102 | - | slow_cold 101 |
| model | 24 held runs of 150 in one deck, then 4 or 5 runs of 450, one at a time | 705 | - | fast_hot 722; slow_cold 740 |
| ovp | 5033 (arrival 2745, from empty 2288) | 518 | - | fast_hot 566; slow_cold 511 |
| ovp_arr | 1830 | - | - | 8 mismatch samples, 1994 in all |
| pg | no RF | 4 | - | fast_hot 3; slow_cold 4; 90 mismatch samples, 336 in all |
| pgref | no RF | 1 | - | fast_hot 1; slow_cold 1 |
| pgstart | no RF | 4 | - | fast_hot 4; slow_cold 4 |
| psens | 1350 | 143 | 0.106 | fast_hot 95; slow_cold 95 |
| rect5 | 900 | 24 | 0.027 | fast_hot 26; slow_cold 25 |
| sens | 1350 | 134 | 0.099 | fast_hot 136; slow_cold 133; 8 mismatch samples, 1176 in all |
| start | 3660 | 442 | 0.121 | fast_hot 484; slow_cold 452 |
| start_weak | 10980 | 1050 | 0.096 |  |

Sum of all runs' seconds: 15555 s.

## 3. Cost of an RF cycle

The table gives the solver's transient seconds for 60 RF cycles of the whole harvester at typ (benches/rfcost.sp,
rail held at 0.75 V), one run at a time on an otherwise idle machine, on the drawn cells before and after the
change that doc/notes/ci-time.md names, both measured on the machine of this run.

| netlist | before (s) | after (s) | after / before |
|---|---|---|---|
| stage and limiter extracted (as the sign-off runs) | 5.60 | 5.88 | 1.05 |
| stage extracted, limiter schematic | 3.60 | 4.25 | 1.18 |
| limiter extracted, stage schematic | 5.07 | 5.26 | 1.04 |
| every cell schematic | 2.99 | 3.46 | 1.16 |

The drawn cells' extractions hold the devices below (capacitors are the extracted wire and junction loads).

| cell | kind | before | after |
|---|---|---|---|
| fk_rect_stage | cap_cmim | 2 | 2 |
| fk_rect_stage | capacitor | 19 | 19 |
| fk_rect_stage | sg13_lv_nmos | 4 | 4 |
| fk_rect_stage | sg13_lv_pmos | 8 | 8 |
| fk_limiter | cap_cmim | 6 | 9 |
| fk_limiter | capacitor | 395 | 446 |
| fk_limiter | rhigh | 48 | 44 |
| fk_limiter | rppd | 1 | 1 |
| fk_limiter | sg13_hv_nmos | 0 | 5 |
| fk_limiter | sg13_hv_pmos | 15 | 0 |
| fk_limiter | sg13_lv_nmos | 24 | 32 |
| fk_limiter | sg13_lv_pmos | 18 | 22 |

## 4. Row figures before and after

Each row of signoff/fukar.toml at each corner: the figure of the earlier run (the README's results table, four
digits) and of this run, and the move (the larger shift of the lowest and the highest value where a row has
samples). 65 moves exceed 5 mV (or 0.5 dB, 1 deg, 1% of the figure) and are marked.

| row | corner | before | after | move |
|---|---|---|---|---|
| sensitivity | typ | 0.9002 | 0.9032 | +0.003003 V |
| sensitivity | slow_cold | 0.9089 | 0.9804 | +0.07153 (see the note) V |
| sensitivity | fast_hot | 0.9047 | 0.9042 | -0.000498 V |
| efficiency | typ | 37.99 | 38.09 | +0.095 % |
| efficiency | slow_cold | 34.25 | 34.26 | +0.0059 % |
| efficiency | fast_hot | 37.67 | 38.09 | +0.4211 (see the note) % |
| clamp | typ | 1.055 | 1.058 | +0.0029 V |
| clamp | slow_cold | 1.192 | 1.12 | -0.07186 (see the note) V |
| clamp | fast_hot | 0.9892 | 1.028 | +0.0391 (see the note) V |
| stress | typ | 1.055 | 1.058 | +0.0029 V |
| stress | slow_cold | 1.192 | 1.12 | -0.07186 (see the note) V |
| stress | fast_hot | 0.9892 | 1.028 | +0.0391 (see the note) V |
| pg_rise | typ | 0.6055 .. 0.6417 | 0.6055 .. 0.6417 | -2.7e-05 V |
| pg_rise | slow_cold | 0.5974 .. 0.6342 | 0.5974 .. 0.6342 | -3.2e-05 V |
| pg_rise | fast_hot | 0.6136 .. 0.6489 | 0.6136 .. 0.6489 | +4.2e-05 V |
| pg_hyst | typ | 47.79 .. 62.11 | 47.79 .. 62.11 | +0.0042 mV |
| pg_hyst | slow_cold | 43.73 .. 58.86 | 43.73 .. 58.86 | +0.0041 mV |
| pg_hyst | fast_hot | 49.98 .. 67.59 | 49.98 .. 67.59 | +0.0012 mV |
| gap_vout | typ | 0.713 | 0.7133 | +0.0003481 V |
| gap_vout | slow_cold | 0.7138 | 0.7139 | +9.21e-05 V |
| gap_vout | fast_hot | 0.707 | 0.7085 | +0.001493 V |
| gap_pg | typ | 0.9999 | 0.9999 | +1.43e-05 |
| gap_pg | slow_cold | 0.9999 | 0.9999 | +4.79e-05 |
| gap_pg | fast_hot | 0.997 | 0.9971 | +5.5e-05 |
| quiescent | typ | 251.6 | 220.2 | -31.44 (see the note) nA |
| main_typ | typ | 0.9112 | 0.9701 | +0.05892 (see the note) V |
| main | typ | 0.9681 | 0.9696 | +0.001465 V |
| main | slow_cold | 1.102 | 0.9519 | -0.1501 (see the note) V |
| main | fast_hot | 0.8964 | 1.003 | +0.1063 (see the note) V |
| pg_start | typ | 0.6666 | 0.6666 | +3.9e-05 V |
| pg_start | slow_cold | 0.6516 | 0.6516 | +3.5e-05 V |
| pg_start | fast_hot | 0.6643 | 0.6643 | +1e-05 V |
| stability | typ | 46.7 | 74.62 | +27.92 (see the note) deg |
| stability | slow_cold | 46.79 | 77.13 | +30.34 (see the note) deg |
| stability | fast_hot | 62.24 | 50.75 | -11.49 (see the note) deg |
| model_agree | typ | 0.056 | 1.999 | +1.943 mV |
| model_agree | slow_cold | 1.213 | 0.2988 | -0.9142 mV |
| model_agree | fast_hot | 0.9876 | 0.9161 | -0.07152 mV |
| eff_model | typ | 33.92 | 33.98 | +0.0601 % |
| eff_model | slow_cold | 28.35 | 28.4 | +0.0472 % |
| eff_model | fast_hot | 25.63 | 28.3 | +2.669 (see the note) % |
| cin_var | typ | 7.127 | 7.127 | +3.872e-05 % |
| cin_var | slow_cold | 5.548 | 5.548 | -0.000358 % |
| cin_var | fast_hot | 9.547 | 9.547 | -0.0003442 % |
| clamp_arrival_mc | slow_cold | 1.166 .. 1.219 | 1.112 .. 1.138 | -0.08107 (see the note) V |
| sens_mismatch | typ | 0.8808 .. 0.9004 | 0.9012 .. 0.9149 | +0.02036 (see the note) V |
| bank_leak | typ | 0 | 0 | -0 nA |
| bank_ceff | typ | 228.4 | 228.4 | +0.02088 pF |
| bank_ceff | slow_cold | 220.2 | 220.2 | +0.04081 pF |
| bank_ceff | fast_hot | 233.7 | 233.7 | +0.004885 pF |
| psens_dbm | typ | -20.24 | -20.27 | -0.02748 dBm |
| psens_dbm | slow_cold | -18.75 | -18.76 | -0.006002 dBm |
| psens_dbm | fast_hot | -19.23 | -19.32 | -0.08781 dBm |
| lim_leak_typ | typ | 73.94 | 24.87 | -49.07 (see the note) nA |
| lim_leak075 | typ | 73.94 | 24.87 | -49.07 (see the note) nA |
| lim_leak075 | slow_cold | 6.415 | 1.805 | -4.61 (see the note) nA |
| lim_leak075 | fast_hot | 544.8 | 303.2 | -241.6 (see the note) nA |
| lim_leak080 | typ | 153.2 | 39.49 | -113.7 (see the note) nA |
| lim_leak080 | slow_cold | 13.82 | 3.838 | -9.982 (see the note) nA |
| lim_leak080 | fast_hot | 910.9 | 383 | -527.9 (see the note) nA |
| lim_sink | typ | 1095 | 1888 | +792.6 (see the note) uA |
| lim_sink | slow_cold | 928.6 | 1493 | +564 (see the note) uA |
| lim_sink | fast_hot | 1038 | 2327 | +1289 (see the note) uA |
| lim_toff | typ | 15.88 | 10.5 | -5.382 (see the note) ns |
| lim_toff | slow_cold | 24.84 | 10.01 | -14.83 (see the note) ns |
| lim_toff | fast_hot | 10.28 | 10.01 | -0.2676 (see the note) ns |
| lim_start | typ | 0.8278 | 3.464 | +2.637 (see the note) % |
| lim_start | slow_cold | 0.5396 | 3.803 | +3.263 (see the note) % |
| lim_start | fast_hot | 2.314 | 3.461 | +1.147 (see the note) % |
| lim_arrival | typ | 1.12 | 1.098 | -0.02153 (see the note) V |
| lim_arrival | slow_cold | 1.257 | 1.168 | -0.08943 (see the note) V |
| lim_arrival | fast_hot | 1.035 | 1.05 | +0.01498 (see the note) V |
| lim_vs_rect5 | typ | 372.8 | 372.8 | -0.001 uA |
| lim_vs_rect5 | slow_cold | 364.4 | 364.4 | -0.039 uA |
| lim_vs_rect5 | fast_hot | 369 | 369 | -0.017 uA |
| gap_strong_vout | typ | 0.8389 | 0.7894 | -0.04949 (see the note) V |
| gap_strong_vout | slow_cold | 0.9601 | 0.7473 | -0.2128 (see the note) V |
| gap_strong_vout | fast_hot | 0.7961 | 0.8033 | +0.007246 (see the note) V |
| gap_strong_pg | typ | 0.9992 | 0.9991 | -0.0001249 |
| gap_strong_pg | slow_cold | 0.9994 | 0.9989 | -0.0004944 |
| gap_strong_pg | fast_hot | 0.9957 | 0.9951 | -0.0005684 |
| gap_strong_clamp | typ | 1.08 | 1.114 | +0.03437 (see the note) V |
| gap_strong_clamp | slow_cold | 1.19 | 1.099 | -0.09065 (see the note) V |
| gap_strong_clamp | fast_hot | 1.014 | 1.08 | +0.06647 (see the note) V |
| iso_junction | typ | -0.0191 | -0.0191 | -3.2e-06 V |
| iso_junction | slow_cold | -0.05413 | -0.05475 | -0.0006185 V |
| iso_junction | fast_hot | -0.05911 | -0.05911 | -3.5e-06 V |
| iso_junction_stress | typ | 1.055 | 1.058 | +0.0029 V |
| iso_junction_stress | slow_cold | 1.192 | 1.12 | -0.07186 (see the note) V |
| iso_junction_stress | fast_hot | 0.9892 | 1.028 | +0.0391 (see the note) V |
| lim_leak_typ_mc | typ | 66.47 .. 86.27 | 23.17 .. 27.78 | -58.49 (see the note) nA |
| lim_trip_mc | slow_cold | 1.052 .. 1.06 | 1.047 .. 1.078 | +0.01754 (see the note) V |
| lim_arrival_mc | slow_cold | 1.236 .. 1.287 | 1.157 .. 1.183 | -0.1041 (see the note) V |
| clamp_settled | typ | 1.008 | 1.005 | -0.00277 V |
| clamp_settled | slow_cold | 1.138 | 1.017 | -0.1207 (see the note) V |
| clamp_settled | fast_hot | 0.9582 | 1.016 | +0.05818 (see the note) V |
| lim_tap_agnd_step | typ | 0 | 0 | +0 mV |
| lim_tap_agnd_step | slow_cold | - | 0 | not in both runs |
| lim_tap_agnd_clamp | typ | 1.006 | 1.009 | +0.002811 V |
| lim_tap_agnd_leak | typ | 73.94 | 24.87 | -49.07 (see the note) nA |
| lim_tap_agnd_leak | slow_cold | - | 1.804 | not in both runs |
| lim_tap_agnd_arrival | typ | 1.118 | 1.099 | -0.01946 (see the note) V |
| lim_tap_agnd_arrival | slow_cold | - | 1.168 | not in both runs |
| lim_tap_avout_step | typ | -35.16 | -58.48 | -23.32 (see the note) mV |
| lim_tap_avout_step | slow_cold | - | -44.57 | not in both runs |
| lim_tap_avout_clamp | typ | 0.9707 | 0.9503 | -0.02037 (see the note) V |
| lim_tap_avout_leak | typ | 78.07 | 30.92 | -47.15 (see the note) nA |
| lim_tap_avout_leak | slow_cold | - | 2.254 | not in both runs |
| lim_tap_avout_arrival | typ | 1.118 | 1.085 | -0.03297 (see the note) V |
| lim_tap_avout_arrival | slow_cold | - | 1.162 | not in both runs |
| lim_tap_bgnd_step | typ | 0 | 0 | +0 mV |
| lim_tap_bgnd_step | slow_cold | - | 0 | not in both runs |
| lim_tap_bgnd_clamp | typ | 1.006 | 1.009 | +0.002811 V |
| lim_tap_bgnd_leak | typ | 73.94 | 24.87 | -49.07 (see the note) nA |
| lim_tap_bgnd_leak | slow_cold | - | 1.804 | not in both runs |
| lim_tap_bgnd_arrival | typ | 1.12 | 1.099 | -0.02139 (see the note) V |
| lim_tap_bgnd_arrival | slow_cold | - | 1.168 | not in both runs |
| lim_tap_bvout_step | typ | 19.8 | 27.32 | +7.522 (see the note) mV |
| lim_tap_bvout_step | slow_cold | - | 18.95 | not in both runs |
| lim_tap_bvout_clamp | typ | 1.026 | 1.036 | +0.01013 (see the note) V |
| lim_tap_bvout_leak | typ | 73.83 | 24.75 | -49.08 (see the note) nA |
| lim_tap_bvout_leak | slow_cold | - | 1.807 | not in both runs |
| lim_tap_bvout_arrival | typ | 1.12 | 1.112 | -0.008378 (see the note) V |
| lim_tap_bvout_arrival | slow_cold | - | 1.17 | not in both runs |
| lim_tap_ab_step | typ | 0 | 0 | +0 mV |
| lim_tap_ab_step | slow_cold | - | 0 | not in both runs |
| lim_tap_ab_clamp | typ | 1.006 | 1.009 | +0.002811 V |
| lim_tap_ab_leak | typ | 73.94 | 24.87 | -49.07 (see the note) nA |
| lim_tap_ab_leak | slow_cold | - | 1.804 | not in both runs |
| lim_tap_ab_arrival | typ | 1.119 | 1.099 | -0.02042 (see the note) V |
| lim_tap_ab_arrival | slow_cold | - | 1.168 | not in both runs |
| pg_rate | typ | 1.222 | 1.222 | +0.00022 mV |
| pg_rate | slow_cold | 3.307 | 3.307 | +0.00025 mV |
| pg_rate | fast_hot | 2.85 | 2.85 | +7e-05 mV |
| pg_ref_settle | typ | 0.01526 | 0.01526 | +2e-07 V |
| pg_ref_settle | slow_cold | 0.09018 | 0.09018 | +4.9e-06 V |
| pg_ref_settle | fast_hot | 0.0008038 | 0.0008038 | -1.8e-08 V |
| model_vout | typ | 0.9011 | 0.9418 | +0.04066 (see the note) V |
| model_vout | slow_cold | 0.965 | 0.9972 | +0.03218 (see the note) V |
| model_vout | fast_hot | 0.9347 | 0.9531 | +0.01842 (see the note) V |
