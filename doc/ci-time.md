# CI time (review R10, V3)

Written by `tclsh scripts/citime.tcl` from the run folders of `signoff run signoff/fukar.toml` in .ci/run
(the drawn stage and limiter extracted, the other cells schematic), from two outputs of `tclsh scripts/rfcost.tcl`
and from the results table of an earlier README; not edited by hand. The causes of the moves marked below are
given in doc/notes/ci-time.md.

## 1. Wall time

The whole `.ci/run` (build, own tests, every sign-off configuration with its faults) took 3154 s on
8 cores. That run (a clean clone of commit 0f05144, with nothing beside it and an empty HOME) had the machine to itself but for edits of documents; .ci/run exited 0.

## 2. Seconds of each bench

Seconds are wall seconds of one ngspice run, read off its files' times, while signoff ran several runs at once
on the machine's 8 cores, so they are upper bounds of a run alone. RF cycles are at 915 MHz with the time step at
most T/50.

| bench | RF cycles a run | s at typ | s per RF cycle at typ | other corners (s) |
|---|---|---|---|---|
| bank | no RF | 0 | - | fast_hot 0; slow_cold 1 |
| cin | 500 | 52 | 0.104 | fast_hot 52; slow_cold 55 |
| eff | 450 | 52 | 0.116 | fast_hot 51; slow_cold 51 |
| gap | 2288 | 155 | 0.068 | fast_hot 158; slow_cold 154 |
| gap_strong | 4575 | 442 | 0.097 | fast_hot 465; slow_cold 432 |
| iq | no RF | 2 | - |  |
| lim | no RF | 31 | - | fast_hot 35; slow_cold 32; 60 mismatch samples, 2067 in all |
| lim_loop | no RF | 33 | - | fast_hot 39; slow_cold 46 |
| lim_taps | no RF | 98 | - | slow_cold 98 |
| model | 24 held runs of 150 in one deck, then 4 or 5 runs of 450, one at a time | 593 | - | fast_hot 590; slow_cold 596 |
| ovp | 11073 (a 2745, b 1373, c 2608, d 3523, e 824) | 1074 | - | fast_hot 1118; slow_cold 1060 |
| ovp_arr | 1830 | - | - | 8 mismatch samples, 1589 in all |
| pg | no RF | 4 | - | fast_hot 3; slow_cold 4; 90 mismatch samples, 294 in all |
| pgref | no RF | 1 | - | fast_hot 1; slow_cold 1 |
| pgstart | no RF | 3 | - | fast_hot 5; slow_cold 4 |
| psens | 1350 | 142 | 0.105 | fast_hot 85; slow_cold 85 |
| rect5 | 900 | 28 | 0.031 | fast_hot 26; slow_cold 22 |
| sens | 1350 | 138 | 0.102 | fast_hot 137; slow_cold 135; 8 mismatch samples, 1027 in all |
| start | 3660 | 387 | 0.106 | fast_hot 408; slow_cold 388 |
| start_weak | 10980 | 868 | 0.079 |  |

Sum of all runs' seconds: 15417 s.

## 3. Cost of an RF cycle

The table gives the solver's transient seconds for 60 RF cycles of the whole harvester at typ (benches/rfcost.sp,
rail held at 0.75 V), one run at a time on an otherwise idle machine, on the drawn cells before and after the
change that doc/notes/ci-time.md names, both measured on the machine of this run.

| netlist | before (s) | after (s) | after / before |
|---|---|---|---|
| stage and limiter extracted (as the sign-off runs) | 4.66 | 5.72 | 1.23 |
| stage extracted, limiter schematic | 3.45 | 4.18 | 1.21 |
| limiter extracted, stage schematic | 4.54 | 4.93 | 1.08 |
| every cell schematic | 2.77 | 3.34 | 1.21 |

The drawn cells' extractions hold the devices below (capacitors are the extracted wire and junction loads).

| cell | kind | before | after |
|---|---|---|---|
| fk_rect_stage | cap_cmim | 2 | 2 |
| fk_rect_stage | capacitor | 19 | 19 |
| fk_rect_stage | sg13_lv_nmos | 4 | 4 |
| fk_rect_stage | sg13_lv_pmos | 8 | 8 |
| fk_limiter | cap_cmim | 9 | 10 |
| fk_limiter | capacitor | 446 | 453 |
| fk_limiter | rhigh | 44 | 44 |
| fk_limiter | rppd | 1 | 1 |
| fk_limiter | sg13_hv_nmos | 5 | 9 |
| fk_limiter | sg13_lv_nmos | 32 | 32 |
| fk_limiter | sg13_lv_pmos | 22 | 22 |

## 4. Row figures before and after

Each row of signoff/fukar.toml at each corner: the figure of the earlier run (the README's results table, four
digits) and of this run, and the move (the larger shift of the lowest and the highest value where a row has
samples). 94 moves exceed 5 mV (or 0.5 dB, 1 deg, 1% of the figure) and are marked.

| row | corner | before | after | move |
|---|---|---|---|---|
| sensitivity | typ | 0.9032 | 0.901 | -0.002242 V |
| sensitivity | slow_cold | 0.9804 | 0.9022 | -0.07822 (see the note) V |
| sensitivity | fast_hot | 0.9042 | 0.9003 | -0.003897 V |
| efficiency | typ | 38.09 | 38.05 | -0.0444 % |
| efficiency | slow_cold | 34.26 | 34.25 | -0.0098 % |
| efficiency | fast_hot | 38.09 | 37.94 | -0.1515 % |
| clamp | typ | 1.058 | 1.049 | -0.00948 (see the note) V |
| clamp | slow_cold | 1.12 | 1.118 | -0.00177 V |
| clamp | fast_hot | 1.028 | 1.019 | -0.0093 (see the note) V |
| stress | typ | 1.058 | 1.049 | -0.00948 (see the note) V |
| stress | slow_cold | 1.12 | 1.118 | -0.00177 V |
| stress | fast_hot | 1.028 | 1.019 | -0.0093 (see the note) V |
| pg_rise | typ | 0.6055 .. 0.6417 | 0.6055 .. 0.6417 | -2.7e-05 V |
| pg_rise | slow_cold | 0.5974 .. 0.6342 | 0.5974 .. 0.6342 | -3.2e-05 V |
| pg_rise | fast_hot | 0.6136 .. 0.6489 | 0.6136 .. 0.6489 | +4.2e-05 V |
| pg_hyst | typ | 47.79 .. 62.11 | 47.79 .. 62.11 | +0.0042 mV |
| pg_hyst | slow_cold | 43.73 .. 58.86 | 43.73 .. 58.86 | +0.0041 mV |
| pg_hyst | fast_hot | 49.98 .. 67.59 | 49.98 .. 67.59 | +0.0012 mV |
| gap_vout | typ | 0.7133 | 0.7132 | -6.8e-05 V |
| gap_vout | slow_cold | 0.7139 | 0.7139 | -9.3e-06 V |
| gap_vout | fast_hot | 0.7085 | 0.7077 | -0.0007729 V |
| gap_pg | typ | 0.9999 | 0.9999 | +1.44e-05 |
| gap_pg | slow_cold | 0.9999 | 0.9999 | +4.79e-05 |
| gap_pg | fast_hot | 0.9971 | 0.9971 | -4.87e-05 |
| quiescent | typ | 220.2 | 231 | +10.81 (see the note) nA |
| main_typ | typ | 0.9701 | 0.9438 | -0.02629 (see the note) V |
| main | typ | 0.9696 | 0.9411 | -0.02853 (see the note) V |
| main | slow_cold | 0.9519 | 0.9255 | -0.02636 (see the note) V |
| main | fast_hot | 1.003 | 0.9481 | -0.0549 (see the note) V |
| pg_start | typ | 0.6666 | 0.6666 | +3.9e-05 V |
| pg_start | slow_cold | 0.6516 | 0.6516 | +3.5e-05 V |
| pg_start | fast_hot | 0.6643 | 0.6643 | +1e-05 V |
| stability | typ | 74.62 | 55.16 | -19.46 (see the note) deg |
| stability | slow_cold | 77.13 | 62.54 | -14.59 (see the note) deg |
| stability | fast_hot | 50.75 | 55.34 | +4.592 (see the note) deg |
| model_agree | typ | 1.999 | 1.135 | -0.8644 mV |
| model_agree | slow_cold | 0.2988 | 0.1726 | -0.1262 mV |
| model_agree | fast_hot | 0.9161 | 0.3828 | -0.5333 mV |
| eff_model | typ | 33.98 | 33.96 | -0.0247 % |
| eff_model | slow_cold | 28.4 | 28.35 | -0.0467 % |
| eff_model | fast_hot | 28.3 | 27.34 | -0.9644 (see the note) % |
| cin_var | typ | 7.127 | 7.127 | +3.885e-05 % |
| cin_var | slow_cold | 5.548 | 5.548 | -0.000358 % |
| cin_var | fast_hot | 9.547 | 9.547 | -0.0003442 % |
| clamp_arrival_mc | slow_cold | 1.112 .. 1.138 | 1.044 .. 1.068 | -0.07033 (see the note) V |
| sens_mismatch | typ | 0.9012 .. 0.9149 | 0.846 .. 0.9019 | -0.05522 (see the note) V |
| bank_leak | typ | 0 | 0 | -0 nA |
| bank_ceff | typ | 228.4 | 228.4 | +0.02088 pF |
| bank_ceff | slow_cold | 220.2 | 220.2 | +0.04081 pF |
| bank_ceff | fast_hot | 233.7 | 233.7 | +0.004885 pF |
| psens_dbm | typ | -20.27 | -20.25 | +0.01678 dBm |
| psens_dbm | slow_cold | -18.76 | -18.75 | +0.005351 dBm |
| psens_dbm | fast_hot | -19.32 | -19.27 | +0.04922 dBm |
| lim_leak_typ | typ | 24.87 | 52.58 | +27.71 (see the note) nA |
| lim_leak075 | typ | 24.87 | 52.58 | +27.71 (see the note) nA |
| lim_leak075 | slow_cold | 1.805 | 4.774 | +2.969 (see the note) nA |
| lim_leak075 | fast_hot | 303.2 | 434.5 | +131.3 (see the note) nA |
| lim_leak080 | typ | 39.49 | 88.75 | +49.26 (see the note) nA |
| lim_leak080 | slow_cold | 3.838 | 11.04 | +7.207 (see the note) nA |
| lim_leak080 | fast_hot | 383 | 573.8 | +190.8 (see the note) nA |
| lim_sink | typ | 1888 | 3178 | +1290 (see the note) uA |
| lim_sink | slow_cold | 1493 | 2693 | +1200 (see the note) uA |
| lim_sink | fast_hot | 2327 | 3755 | +1428 (see the note) uA |
| lim_toff | typ | 10.5 | 24.49 | +13.99 (see the note) ns |
| lim_toff | slow_cold | 10.01 | 19.69 | +9.679 (see the note) ns |
| lim_toff | fast_hot | 10.01 | 21.99 | +11.98 (see the note) ns |
| lim_start | typ | 3.464 | 3.323 | -0.1409 (see the note) % |
| lim_start | slow_cold | 3.803 | 4.525 | +0.7217 (see the note) % |
| lim_start | fast_hot | 3.461 | 4.096 | +0.6349 (see the note) % |
| lim_arrival | typ | 1.098 | 1.054 | -0.04444 (see the note) V |
| lim_arrival | slow_cold | 1.168 | 1.095 | -0.07344 (see the note) V |
| lim_arrival | fast_hot | 1.05 | 1.017 | -0.03335 (see the note) V |
| lim_vs_rect5 | typ | 372.8 | 372.8 | -0.001 uA |
| lim_vs_rect5 | slow_cold | 364.4 | 364.4 | -0.039 uA |
| lim_vs_rect5 | fast_hot | 369 | 369 | -0.017 uA |
| gap_strong_vout | typ | 0.7894 | 0.7369 | -0.05254 (see the note) V |
| gap_strong_vout | slow_cold | 0.7473 | 0.7328 | -0.0145 (see the note) V |
| gap_strong_vout | fast_hot | 0.8033 | 0.7603 | -0.04297 (see the note) V |
| gap_strong_pg | typ | 0.9991 | 0.9989 | -0.0002137 |
| gap_strong_pg | slow_cold | 0.9989 | 0.9988 | -6.34e-05 |
| gap_strong_pg | fast_hot | 0.9951 | 0.9957 | +0.0006201 |
| gap_strong_clamp | typ | 1.114 | 1.031 | -0.08303 (see the note) V |
| gap_strong_clamp | slow_cold | 1.099 | 1.025 | -0.07385 (see the note) V |
| gap_strong_clamp | fast_hot | 1.08 | 1.013 | -0.0668 (see the note) V |
| iso_junction | typ | -0.0191 | -0.0191 | -3.4e-06 V |
| iso_junction | slow_cold | -0.05475 | -0.05478 | -3.1e-05 V |
| iso_junction | fast_hot | -0.05911 | -0.05911 | -3.6e-06 V |
| iso_junction_stress | typ | 1.058 | 1.049 | -0.00948 (see the note) V |
| iso_junction_stress | slow_cold | 1.12 | 1.118 | -0.00177 V |
| iso_junction_stress | fast_hot | 1.028 | 1.019 | -0.0093 (see the note) V |
| lim_leak_typ_mc | typ | 23.17 .. 27.78 | 41.86 .. 65.89 | +38.11 (see the note) nA |
| lim_trip_mc | slow_cold | 1.047 .. 1.078 | 0.9641 .. 1.032 | -0.08293 (see the note) V |
| lim_arrival_mc | slow_cold | 1.157 .. 1.183 | 1.073 .. 1.11 | -0.084 (see the note) V |
| clamp_settled | typ | 1.005 | 0.9696 | -0.03542 (see the note) V |
| clamp_settled | slow_cold | 1.017 | 0.9864 | -0.03056 (see the note) V |
| clamp_settled | fast_hot | 1.016 | 0.96 | -0.05598 (see the note) V |
| lim_tap_agnd_step | typ | 0 | 0.0001 | +0.0001 mV |
| lim_tap_agnd_step | slow_cold | 0 | 0 | +0 mV |
| lim_tap_agnd_clamp | typ | 1.009 | 0.9773 | -0.03173 (see the note) V |
| lim_tap_agnd_clamp_sc | slow_cold | 1.062 | 1 | -0.06162 (see the note) V |
| lim_tap_agnd_leak | typ | 24.87 | 52.58 | +27.71 (see the note) nA |
| lim_tap_agnd_leak | slow_cold | 1.804 | 4.773 | +2.969 (see the note) nA |
| lim_tap_agnd_arrival | typ | 1.099 | 1.054 | -0.04539 (see the note) V |
| lim_tap_agnd_arrival | slow_cold | 1.168 | 1.095 | -0.07339 (see the note) V |
| lim_tap_avout_step | typ | -58.48 | -64.51 | -6.033 (see the note) mV |
| lim_tap_avout_step | slow_cold | -44.57 | -46.5 | -1.926 mV |
| lim_tap_avout_clamp | typ | 0.9503 | 0.9128 | -0.03754 (see the note) V |
| lim_tap_avout_clamp_sc | slow_cold | 1.018 | 0.9539 | -0.06412 (see the note) V |
| lim_tap_avout_leak | typ | 30.92 | 62.35 | +31.43 (see the note) nA |
| lim_tap_avout_leak | slow_cold | 2.254 | 5.586 | +3.332 (see the note) nA |
| lim_tap_avout_arrival | typ | 1.085 | 1.027 | -0.05752 (see the note) V |
| lim_tap_avout_arrival | slow_cold | 1.162 | 1.079 | -0.0835 (see the note) V |
| lim_tap_bgnd_step | typ | 0 | 0.0001 | +0.0001 mV |
| lim_tap_bgnd_step | slow_cold | 0 | 0 | +0 mV |
| lim_tap_bgnd_clamp | typ | 1.009 | 0.9773 | -0.03173 (see the note) V |
| lim_tap_bgnd_clamp_sc | slow_cold | 1.062 | 1 | -0.06162 (see the note) V |
| lim_tap_bgnd_leak | typ | 24.87 | 52.58 | +27.71 (see the note) nA |
| lim_tap_bgnd_leak | slow_cold | 1.804 | 4.773 | +2.969 (see the note) nA |
| lim_tap_bgnd_arrival | typ | 1.099 | 1.054 | -0.04535 (see the note) V |
| lim_tap_bgnd_arrival | slow_cold | 1.168 | 1.095 | -0.07337 (see the note) V |
| lim_tap_bvout_step | typ | 27.32 | 32.82 | +5.501 (see the note) mV |
| lim_tap_bvout_step | slow_cold | 18.95 | 26.1 | +7.154 (see the note) mV |
| lim_tap_bvout_clamp | typ | 1.036 | 1.01 | -0.02591 (see the note) V |
| lim_tap_bvout_clamp_sc | slow_cold | 1.081 | 1.026 | -0.05451 (see the note) V |
| lim_tap_bvout_leak | typ | 24.75 | 51.34 | +26.59 (see the note) nA |
| lim_tap_bvout_leak | slow_cold | 1.807 | 4.681 | +2.874 (see the note) nA |
| lim_tap_bvout_arrival | typ | 1.112 | 1.073 | -0.03947 (see the note) V |
| lim_tap_bvout_arrival | slow_cold | 1.17 | 1.105 | -0.06519 (see the note) V |
| lim_tap_ab_step | typ | 0 | 0 | +0 mV |
| lim_tap_ab_step | slow_cold | 0 | 0 | +0 mV |
| lim_tap_ab_clamp | typ | 1.009 | 0.9773 | -0.03173 (see the note) V |
| lim_tap_ab_clamp_sc | slow_cold | 1.062 | 1 | -0.06162 (see the note) V |
| lim_tap_ab_leak | typ | 24.87 | 52.58 | +27.71 (see the note) nA |
| lim_tap_ab_leak | slow_cold | 1.804 | 4.773 | +2.969 (see the note) nA |
| lim_tap_ab_arrival | typ | 1.099 | 1.054 | -0.04537 (see the note) V |
| lim_tap_ab_arrival | slow_cold | 1.168 | 1.095 | -0.07339 (see the note) V |
| lim_tap_both_step | typ | -34.95 | -33.18 | +1.775 mV |
| lim_tap_both_step | slow_cold | -28.01 | -23.36 | +4.645 mV |
| lim_tap_both_clamp | typ | 0.9739 | 0.9441 | -0.02981 (see the note) V |
| lim_tap_both_clamp_sc | slow_cold | 1.034 | 0.977 | -0.05698 (see the note) V |
| lim_tap_both_leak | typ | 30.54 | 59.84 | +29.3 (see the note) nA |
| lim_tap_both_leak | slow_cold | 2.255 | 5.416 | +3.161 (see the note) nA |
| lim_tap_both_arrival | typ | 1.094 | 1.039 | -0.05475 (see the note) V |
| lim_tap_both_arrival | slow_cold | 1.163 | 1.084 | -0.07894 (see the note) V |
| lim_tap_gap_lo | typ | 23.53 | 31.34 | +7.807 (see the note) mV |
| lim_tap_gap_lo | slow_cold | 16.56 | 23.13 | +6.572 (see the note) mV |
| lim_tap_gap_mid | typ | 34.95 | 33.18 | -1.775 mV |
| lim_tap_gap_mid | slow_cold | 28.01 | 23.36 | -4.645 mV |
| lim_tap_gap_hi | typ | 27.32 | 32.82 | +5.501 (see the note) mV |
| lim_tap_gap_hi | slow_cold | 18.95 | 26.1 | +7.154 (see the note) mV |
| pg_rate | typ | 1.222 | 1.222 | +0.00022 mV |
| pg_rate | slow_cold | 3.307 | 3.307 | +0.00025 mV |
| pg_rate | fast_hot | 2.85 | 2.85 | +7e-05 mV |
| pg_ref_settle | typ | 0.01526 | 0.01526 | +2e-07 V |
| pg_ref_settle | slow_cold | 0.09018 | 0.09018 | +4.9e-06 V |
| pg_ref_settle | fast_hot | 0.0008038 | 0.0008038 | -1.8e-08 V |
| model_vout | typ | 0.9418 | 0.9393 | -0.002482 V |
| model_vout | slow_cold | 0.9972 | 0.9683 | -0.02886 (see the note) V |
| model_vout | fast_hot | 0.9531 | 0.9126 | -0.04051 (see the note) V |
