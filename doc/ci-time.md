# CI time (review R10, V3)

Written by `tclsh scripts/citime.tcl` from the run folders of `signoff run signoff/fukar.toml` in .ci/run
(the drawn stage and limiter extracted, the other cells schematic), from two outputs of `tclsh scripts/rfcost.tcl`
and from the results table of an earlier README; not edited by hand. The causes of the moves marked below are
given in doc/notes/ci-time.md.

## 1. Wall time

The whole `.ci/run` (build, own tests, the three sign-off configurations with their faults) took 1925 s on
8 cores. That run (a clean clone of commit afe9404, with a read-only copy of the shared folder beside it and an empty HOME) had the machine to itself; .ci/run exited 0.

## 2. Seconds of each bench

Seconds are wall seconds of one ngspice run, read off its files' times, while signoff ran several runs at once
on the machine's 8 cores, so they are upper bounds of a run alone. RF cycles are at 915 MHz with the time step at
most T/50.

| bench | RF cycles a run | s at typ | s per RF cycle at typ | other corners (s) |
|---|---|---|---|---|
| bank | no RF | 0 | - | fast_hot 0; slow_cold 0 |
| cin | 500 | 33 | 0.066 | fast_hot 33; slow_cold 32 |
| eff | 450 | 39 | 0.087 | fast_hot 36; slow_cold 35 |
| gap | 2288 | 109 | 0.048 | fast_hot 110; slow_cold 108 |
| gap_strong | 4575 | 325 | 0.071 | fast_hot 351; slow_cold 321 |
| iq | no RF | 1 | - |  |
| lim | no RF | 21 | - | fast_hot 21; slow_cold 20; 60 mismatch samples, 1488 in all |
| lim_loop | no RF | 19 | - | fast_hot 20; slow_cold 19 |
| lim_taps | no RF | 55 | - |  |
| model | 24 held runs of 150 in one deck, then 4 or 5 runs of 450, one at a time | 378 | - | fast_hot 387; slow_cold 390 |
| ovp | 5033 (arrival 2745, from empty 2288) | 338 | - | fast_hot 337; slow_cold 324 |
| ovp_arr | 1830 | - | - | 8 mismatch samples, 1059 in all |
| pg | no RF | 2 | - | fast_hot 2; slow_cold 3; 90 mismatch samples, 235 in all |
| pgref | no RF | 0 | - | fast_hot 1; slow_cold 1 |
| pgstart | no RF | 3 | - | fast_hot 3; slow_cold 3 |
| psens | 1350 | 87 | 0.064 | fast_hot 60; slow_cold 58 |
| rect5 | 900 | 15 | 0.017 | fast_hot 16; slow_cold 15 |
| sens | 1350 | 106 | 0.079 | fast_hot 105; slow_cold 102; 8 mismatch samples, 582 in all |
| start | 3660 | 258 | 0.07 | fast_hot 259; slow_cold 247 |
| start_weak | 10980 | 578 | 0.053 |  |

Sum of all runs' seconds: 9150 s.

## 3. Cost of an RF cycle

The table gives the solver's transient seconds for 60 RF cycles of the whole harvester at typ (benches/rfcost.sp,
rail held at 0.75 V), one run at a time on an otherwise idle machine, before and after the drawn cells were
redrawn with fewer devices.

| netlist | before (s) | after (s) | after / before |
|---|---|---|---|
| stage and limiter extracted (as the sign-off runs) | 5.93 | 3.98 | 0.67 |
| stage extracted, limiter schematic | 4.49 | 2.26 | 0.50 |
| limiter extracted, stage schematic | 4.06 | 3.55 | 0.87 |
| every cell schematic | 2.20 | 2.13 | 0.97 |

The drawn cells' extractions hold the devices below (capacitors are the extracted wire and junction loads).

| cell | kind | before | after |
|---|---|---|---|
| fk_rect_stage | cap_cmim | 2 | 2 |
| fk_rect_stage | capacitor | 18 | 19 |
| fk_rect_stage | sg13_lv_nmos | 16 | 4 |
| fk_rect_stage | sg13_lv_pmos | 32 | 8 |
| fk_limiter | cap_cmim | 6 | 6 |
| fk_limiter | capacitor | 695 | 395 |
| fk_limiter | rhigh | 93 | 48 |
| fk_limiter | rppd | 1 | 1 |
| fk_limiter | sg13_hv_pmos | 15 | 15 |
| fk_limiter | sg13_lv_nmos | 24 | 24 |
| fk_limiter | sg13_lv_pmos | 18 | 18 |

## 4. Row figures before and after

Each row of signoff/fukar.toml at each corner: the figure of the earlier run (the README's results table, four
digits) and of this run, and the move (the larger shift of the lowest and the highest value where a row has
samples). 17 moves exceed 5 mV (or 0.5 dB, 1 deg, 1% of the figure) and are marked.

| row | corner | before | after | move |
|---|---|---|---|---|
| sensitivity | typ | 0.9002 | 0.9002 | +1.585e-05 V |
| sensitivity | slow_cold | 0.9088 | 0.9089 | +0.0001144 V |
| sensitivity | fast_hot | 0.9058 | 0.9047 | -0.001123 V |
| efficiency | typ | 37.77 | 37.99 | +0.224 % |
| efficiency | slow_cold | 34.2 | 34.25 | +0.048 % |
| efficiency | fast_hot | 38.04 | 37.67 | -0.3712 % |
| clamp | typ | 1.05 | 1.055 | +0.00479 V |
| clamp | slow_cold | 1.191 | 1.192 | +0.00051 V |
| clamp | fast_hot | 0.9894 | 0.9892 | -0.000233 V |
| stress | typ | 1.05 | 1.055 | +0.00479 V |
| stress | slow_cold | 1.191 | 1.192 | +0.00051 V |
| stress | fast_hot | 0.9894 | 0.9892 | -0.000233 V |
| pg_rise | typ | 0.6055 .. 0.6417 | 0.6055 .. 0.6417 | -2.7e-05 V |
| pg_rise | slow_cold | - | 0.5974 .. 0.6342 | not in both runs |
| pg_rise | fast_hot | - | 0.6136 .. 0.6489 | not in both runs |
| pg_hyst | typ | 47.24 .. 62.23 | 47.79 .. 62.11 | +0.5542 mV |
| pg_hyst | slow_cold | - | 43.73 .. 58.86 | not in both runs |
| pg_hyst | fast_hot | - | 49.98 .. 67.59 | not in both runs |
| gap_vout | typ | 0.7131 | 0.713 | -5.48e-05 V |
| gap_vout | slow_cold | 0.7138 | 0.7138 | +4.96e-05 V |
| gap_vout | fast_hot | 0.707 | 0.707 | -1.65e-05 V |
| gap_pg | typ | 0.9999 | 0.9999 | +1.4e-05 |
| gap_pg | slow_cold | 1 | 0.9999 | -5.22e-05 |
| gap_pg | fast_hot | 0.9971 | 0.997 | -5.26e-05 |
| quiescent | typ | 251.5 | 251.6 | +0.142 nA |
| main_typ | typ | 0.9128 | 0.9112 | -0.001639 V |
| main | typ | 0.9692 | 0.9681 | -0.001066 V |
| main | slow_cold | 1.104 | 1.102 | -0.001658 V |
| main | fast_hot | 0.8974 | 0.8964 | -0.000962 V |
| pg_start | typ | 0.6666 | 0.6666 | +3.9e-05 V |
| pg_start | slow_cold | 0.6516 | 0.6516 | +3.5e-05 V |
| pg_start | fast_hot | 0.6643 | 0.6643 | +1e-05 V |
| stability | typ | 46.71 | 46.7 | -0.0087 deg |
| stability | slow_cold | 46.65 | 46.79 | +0.1448 deg |
| stability | fast_hot | 62.32 | 62.24 | -0.0817 deg |
| model_agree | typ | 0.2191 | 0.056 | -0.1631 mV |
| model_agree | slow_cold | 0.8063 | 1.213 | +0.4067 mV |
| model_agree | fast_hot | 0.8153 | 0.9876 | +0.1723 mV |
| eff_model | typ | 33.66 | 33.92 | +0.2627 % |
| eff_model | slow_cold | 27.5 | 28.35 | +0.8463 (see the note) % |
| eff_model | fast_hot | 27.52 | 25.63 | -1.886 (see the note) % |
| cin_var | typ | 5.995 | 7.127 | +1.132 (see the note) % |
| cin_var | slow_cold | 4.618 | 5.548 | +0.9296 (see the note) % |
| cin_var | fast_hot | 8.004 | 9.547 | +1.543 (see the note) % |
| bank_leak | typ | 0 | 0 | -0 nA |
| bank_ceff | typ | 228.4 | 228.4 | +0.02088 pF |
| bank_ceff | slow_cold | 220.2 | 220.2 | +0.04081 pF |
| bank_ceff | fast_hot | 233.7 | 233.7 | +0.004885 pF |
| psens_dbm | typ | -20.03 | -20.24 | -0.2122 dBm |
| psens_dbm | slow_cold | -18.64 | -18.75 | -0.1139 dBm |
| psens_dbm | fast_hot | -19.29 | -19.23 | +0.05871 dBm |
| sens_mismatch | typ | 0.8902 .. 0.9006 | 0.8808 .. 0.9004 | -0.009409 (see the note) V |
| lim_leak_typ | typ | 73.94 | 73.94 | -0.00482 nA |
| lim_leak075 | typ | 73.94 | 73.94 | -0.00482 nA |
| lim_leak075 | slow_cold | 6.415 | 6.415 | -0.000134 nA |
| lim_leak075 | fast_hot | 544.8 | 544.8 | -0.0476 nA |
| lim_leak080 | typ | 153.2 | 153.2 | +0.0039 nA |
| lim_leak080 | slow_cold | 13.82 | 13.82 | +0.00175 nA |
| lim_leak080 | fast_hot | 911 | 910.9 | -0.1297 nA |
| lim_sink | typ | 1095 | 1095 | +0.11 uA |
| lim_sink | slow_cold | 928.8 | 928.6 | -0.1723 uA |
| lim_sink | fast_hot | 1039 | 1038 | -0.855 uA |
| lim_toff | typ | 16.08 | 15.88 | -0.2022 (see the note) ns |
| lim_toff | slow_cold | 24.95 | 24.84 | -0.111 ns |
| lim_toff | fast_hot | 10.31 | 10.28 | -0.03378 ns |
| lim_start | typ | 0.8525 | 0.8278 | -0.02471 (see the note) % |
| lim_start | slow_cold | 0.5439 | 0.5396 | -0.004334 % |
| lim_start | fast_hot | 2.319 | 2.314 | -0.005306 % |
| lim_arrival | typ | 1.119 | 1.12 | +0.000634 V |
| lim_arrival | slow_cold | 1.255 | 1.257 | +0.001716 V |
| lim_arrival | fast_hot | 1.035 | 1.035 | -0.000215 V |
| lim_vs_rect5 | typ | 377.4 | 372.8 | -4.601 (see the note) uA |
| lim_vs_rect5 | slow_cold | 367.6 | 364.4 | -3.239 uA |
| lim_vs_rect5 | fast_hot | 376.9 | 369 | -7.917 (see the note) uA |
| gap_strong_vout | typ | 0.8387 | 0.8389 | +0.0002279 V |
| gap_strong_vout | slow_cold | 0.9596 | 0.9601 | +0.0005061 V |
| gap_strong_vout | fast_hot | 0.8204 | 0.7961 | -0.02432 (see the note) V |
| gap_strong_pg | typ | 0.9992 | 0.9992 | -1.5e-06 |
| gap_strong_pg | slow_cold | 0.9994 | 0.9994 | +1.73e-05 |
| gap_strong_pg | fast_hot | 0.9957 | 0.9957 | -2.6e-06 |
| gap_strong_clamp | typ | 1.081 | 1.08 | -0.000525 V |
| gap_strong_clamp | slow_cold | 1.191 | 1.19 | -0.000708 V |
| gap_strong_clamp | fast_hot | 1.022 | 1.014 | -0.008074 (see the note) V |
| iso_junction | typ | -0.1065 | -0.0191 | +0.0874 (see the note) V |
| iso_junction | slow_cold | -0.05511 | -0.05413 | +0.0009757 V |
| iso_junction | fast_hot | -0.1314 | -0.05911 | +0.07229 (see the note) V |
| iso_junction_stress | typ | 1.05 | 1.055 | +0.00479 V |
| iso_junction_stress | slow_cold | 1.191 | 1.192 | +0.00051 V |
| iso_junction_stress | fast_hot | 0.9894 | 0.9892 | -0.000233 V |
| lim_leak_typ_mc | typ | 67.57 .. 85.14 | 66.47 .. 86.27 | +1.134 (see the note) nA |
| lim_trip_mc | slow_cold | 1.051 .. 1.059 | 1.052 .. 1.06 | +0.000897 V |
| lim_arrival_mc | slow_cold | 1.236 .. 1.285 | 1.236 .. 1.287 | +0.002209 V |
| clamp_arrival_mc | slow_cold | 1.178 .. 1.213 | 1.166 .. 1.219 | -0.0119 (see the note) V |
| clamp_settled | typ | 1.009 | 1.008 | -0.001215 V |
| clamp_settled | slow_cold | 1.14 | 1.138 | -0.001708 V |
| clamp_settled | fast_hot | 0.9595 | 0.9582 | -0.001301 V |
| lim_tap_agnd_step | typ | 0 | 0 | +0 mV |
| lim_tap_agnd_clamp | typ | 1.006 | 1.006 | -0.000159 V |
| lim_tap_agnd_leak | typ | 73.94 | 73.94 | -0.00481 nA |
| lim_tap_agnd_arrival | typ | 1.117 | 1.118 | +0.000789 V |
| lim_tap_avout_step | typ | -35.14 | -35.16 | -0.0166 mV |
| lim_tap_avout_clamp | typ | 0.9705 | 0.9707 | +0.0001844 V |
| lim_tap_avout_leak | typ | 78.08 | 78.07 | -0.00927 nA |
| lim_tap_avout_arrival | typ | 1.118 | 1.118 | -0.000326 V |
| lim_tap_bgnd_step | typ | 0 | 0 | +0 mV |
| lim_tap_bgnd_clamp | typ | 1.006 | 1.006 | -0.000159 V |
| lim_tap_bgnd_leak | typ | 73.94 | 73.94 | -0.00483 nA |
| lim_tap_bgnd_arrival | typ | 1.119 | 1.12 | +0.000632 V |
| lim_tap_bvout_step | typ | 19.79 | 19.8 | +0.014 mV |
| lim_tap_bvout_clamp | typ | 1.025 | 1.026 | +0.000645 V |
| lim_tap_bvout_leak | typ | 73.83 | 73.83 | +0.00073 nA |
| lim_tap_bvout_arrival | typ | 1.12 | 1.12 | +0.000267 V |
| lim_tap_ab_step | typ | 0 | 0 | +0 mV |
| lim_tap_ab_clamp | typ | 1.006 | 1.006 | -0.000159 V |
| lim_tap_ab_leak | typ | 73.94 | 73.94 | -0.00482 nA |
| lim_tap_ab_arrival | typ | 1.118 | 1.119 | +0.001079 V |
| pg_rate | typ | 1.078 | 1.222 | +0.1442 mV |
| pg_rate | slow_cold | 3.764 | 3.307 | -0.4567 mV |
| pg_rate | fast_hot | 3.484 | 2.85 | -0.6339 mV |
| pg_ref_settle | typ | 0.01526 | 0.01526 | +2e-07 V |
| pg_ref_settle | slow_cold | 0.09018 | 0.09018 | +4.9e-06 V |
| pg_ref_settle | fast_hot | 0.0008038 | 0.0008038 | -1.8e-08 V |
| model_vout | typ | 0.901 | 0.9011 | +0.000112 V |
| model_vout | slow_cold | 0.9647 | 0.965 | +0.000339 V |
| model_vout | fast_hot | 0.9406 | 0.9347 | -0.005935 (see the note) V |
