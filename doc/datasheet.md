# Fukar: 915 MHz RF energy harvester, IHP SG13G2

## 1. Description

Fukar is an RF energy-harvesting front end for battery-free sensor chips on IHP SG13G2 with sg13_lv devices. It
holds a 0.75 V rail under a 4 uA sensor load from -15 dBm of available power at 915 MHz, over 0 to 70 C and
the slow and fast process corners. Two balanced RF pins drive a two-stage cross-coupled differential-drive
rectifier. The rail carries a storage bank of at least 200 pF, a shunt limiter with two tap pins, and a
self-biased power-good detector with hysteresis. The IP has no logic and no ideal element: every block is
transistor level on the kit's devices, resistors and capacitors.

```
            balanced 50 ohm source (bench)       IP: fk_harvester
 Vs/2 -25R--Ls/2-Rs/2--+-- RFP --+--------------------------+
                       Cm (cmim) |  fk_rectifier            |          +-- fk_bank (>= 200 pF)
-Vs/2 -25R--Ls/2-Rs/2--+-- RFN --+  2 x fk_rect_stage ---VOUT----------+-- fk_limiter (TAPA, TAPB)
                                 |  (cross-coupled, cmim pumps)        +-- fk_pgood --> PG
                                 +--------------------------- GND      +-- sensor load (bench): 4 uA, inverter on PG
```

The L-match (a series inductor of Q = 30, split in the two legs, and a shunt cap_cmim across the pins) belongs
to the application, not to the IP. Its values are tuned at typ for -15 dBm on the extracted core
(`make tune`, benches/match.inc).

## 2. Pins

The IP's pins are listed below.

| pin | direction | description |
|---|---|---|
| RFP, RFN | in | balanced RF input from the matching network; DC-blocked inside by the pump capacitors |
| VOUT | out | the rail; the storage bank is inside the IP |
| PG | out | power-good, full swing between GND and VOUT; high once VOUT has risen through its upper threshold, low below the lower one |
| TAPA, TAPB | in | limiter taps; open by default (section 6) |
| GND | - | ground and substrate |

## 3. Operating conditions

The IP is specified over the conditions below. The sign-off's corners are typ (tt, 27 C, typical passives),
slow_cold (ss, 0 C, the resistor, capacitor and HBT models at their wcs corners) and fast_hot (ff, 70 C, the
passives at their bcs corners), as signoff/corners.toml sets them. The crossings of the ranges, ss with the bcs
passives at 0 C, ff with the wcs passives at 70 C and ss with the wcs passives at 70 C, are judged by
signoff/crossings.toml (doc/crossings.md).
Mismatch runs use fixed seeds.

| parameter | range |
|---|---|
| available RF power | -20 to +5 dBm, 915 MHz (868 MHz checked, section 5) |
| load current on VOUT | 0 to 15 uA |
| temperature | 0 to 70 C |
| process | slow and fast corners of the kit |

## 4. Electrical characteristics

The table lists every row of the sign-off with its limit and its figure at each corner, over the samples
where a row has them. "extracted" means that every cell of the bench is drawn and simulated from its extraction
(capacitance only). "schematic" is the sign-off's label for a bench whose cells are not all drawn: in the
whole-harvester benches the stage and the limiter are extracted and the bank and the detector are schematics.
"model" marks the real-number model's figures, whose tables come from the same corner's cells. The rows up to
cin_var are the specification's; the rest are the project's own design targets. The rows crossing_* come from
signoff/crossings.toml, at the three crossings of section 3, so their typ column is "-".

<!-- characteristics: begin -->
Written by `tclsh scripts/results.tcl` from the sign-off runs of .ci/run of 2026-12-25 22:05 UTC (signoff run on
signoff/fukar.toml, on each drawn cell's configuration and on signoff/crossings.toml); not edited by hand.

| row | condition | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| sensitivity | VOUT at 4 uA load with -15 dBm available | 0.9003 | 0.901 | 0.9022 | V | >= 0.75 | schematic | fukar, bench sens |
| efficiency | DC output over available power at -10 dBm, VOUT held at 0.8 V | 34.25 | 38.05 | 38.05 | % | >= 12 | schematic | fukar, bench eff |
| clamp | highest VOUT at +5 dBm, no load | 1.019 | 1.049 | 1.118 | V | >= 0 and <= 1.2 | schematic | fukar, bench ovp |
| stress | largest voltage between any two terminals of any MOS device, +5 dBm, no load | 1.019 | 1.049 | 1.118 | V | >= 0 and <= 1.32 | schematic | fukar, bench ovp |
| pg_rise | rail at which power-good rises, untrimmed, schematic, mismatch at every corner | 0.5974 | 0.6055 .. 0.6417 | 0.6489 | V | >= 0.52 and <= 0.70 | schematic | fukar, bench pg |
| pg_hyst | power-good hysteresis, untrimmed, schematic, mismatch at every corner | 43.73 | 47.79 .. 62.11 | 67.59 | mV | >= 30 and <= 100 | schematic | fukar, bench pg |
| gap_vout | lowest VOUT over a 2 us RF gap at 4 uA, from 0.75 V | 0.7077 | 0.7132 | 0.7139 | V | >= 0.69 | schematic | fukar, bench gap |
| gap_pg | lowest power-good level over the gap, as a share of VOUT (high means at least 0.8) | 0.9971 | 0.9999 | 0.9999 |  | >= 0.8 | schematic | fukar, bench gap |
| quiescent | rail current with no RF and no load, rail at 0.75 V | 231 | 231 | 231 | nA | >= 0 and <= 300 | schematic | fukar, bench iq |
| main_typ | cold start at -10 dBm: rail held under 4 uA with power-good high | 0.9438 | 0.9438 | 0.9438 | V | >= 0.75 | schematic | fukar, bench start_weak |
| main | cold start at 0 dBm: rail held under 4 uA with power-good high | 0.9255 | 0.9411 | 0.9481 | V | >= 0.75 | schematic | fukar, bench start |
| pg_start | power-good rise on a rail ramped from 0 V, over 10 us and over 1 ms (both judged) | 0.6516 | 0.6666 | 0.6666 | V | >= 0.52 and <= 0.70 | schematic | fukar, bench pgstart |
| stability | phase margin of the limiter's clamp loop on the rail, with the bank and the rectifier's output, lowest over shunt currents from 10 uA to 1 mA | 55.16 | 55.16 | 62.54 | deg | >= 45 | schematic | fukar, bench lim_loop |
| model_agree | |VOUT of the model - VOUT of the transistors| at -15 dBm and 4 uA | 0.1726 | 1.135 | 1.135 | mV | >= 0 and <= 40 | model | fukar, bench model |
| eff_model | lowest efficiency from -18 to -8 dBm, VOUT held at 0.8 V, on the model | 27.34 | 33.96 | 33.96 | % | >= 20 | model | fukar, bench model |
| cin_var | variation of the rectifier's input capacitance between -20 and -10 dBm | 5.548 | 7.127 | 9.547 | % | <= 25 | schematic | fukar, bench cin |
| clamp_arrival_mc | whole harvester: highest VOUT on the +5 dBm arrival from -15 dBm, 8 mismatch samples | 1.044 | - | 1.068 | V | >= 0 and <= 1.2 | schematic | fukar, bench ovp_arr |
| sens_mismatch | VOUT at 4 uA with -15 dBm available, 8 mismatch samples | 0.846 | 0.846 .. 0.9019 | 0.9019 | V | >= 0.75 | schematic | fukar, bench sens |
| bank_leak | storage bank alone: leakage at 0.75 V | -0 | 0 | -0 | nA | >= 0 and <= 20 | schematic | fukar, bench bank |
| bank_ceff | storage bank alone: charge per volt between 0.69 and 0.75 V (C = I t / dV for 4.5 uA, 2 us, 45 mV) | 220.2 | 228.4 | 233.7 | pF | >= 200 | schematic | fukar, bench bank |
| psens_dbm | lowest available power with zero net rail current, rail held at 0.75 V under 4 uA | -20.25 | -20.25 | -18.75 | dBm | <= -18 | schematic | fukar, bench psens |
| lim_leak_typ | limiter alone: rail current at 0.75 V | 52.58 | 52.58 | 52.58 | nA | >= 0 and <= 80 | extracted | fukar, bench lim |
| lim_leak075 | limiter alone: rail current at 0.75 V, every corner (review R1) | 4.774 | 52.58 | 434.5 | nA | >= 0 and <= 1000 | extracted | fukar, bench lim |
| lim_leak080 | limiter alone: rail current at 0.80 V, every corner (review R1) | 11.04 | 88.75 | 573.8 | nA | >= 0 and <= 2000 | extracted | fukar, bench lim |
| lim_sink | limiter alone: rail current at 1.15 V, at least the +5 dBm rail current | 2693 | 3178 | 3755 | uA | >= 500 | extracted | fukar, bench lim |
| lim_toff | limiter alone: rail stepped from its 0.5 mA level to 0.75 V in 10 ns; last instant the rail current is 5 uA or more | 19.69 | 24.49 | 24.49 | ns | >= 0 and <= 100 | extracted | fukar, bench lim |
| lim_start | limiter alone: cold start, 220 pF from 0 V fed 200 uA: most the limiter takes (own caps included) while the rail is below 0.85 V | 3.323 | 3.323 | 4.525 | % | >= 0 and <= 5 | extracted | fukar, bench lim |
| lim_arrival | limiter alone: highest rail when an ideal 0.5 mA arrives on 200 pF at 0.75 V (a bound; the ovp bench is the judge) | 1.017 | 1.054 | 1.095 | V | >= 0 and <= 1.2 | extracted | fukar, bench lim |
| lim_vs_rect5 | rectifier alone at +5 dBm, output held at 1.15 V: the current the limiter must sink there (lim_sink holds the limiter to 500 uA at 1.15 V) | 364.4 | 372.8 | 372.8 | uA | >= 0 and <= 500 | extracted | fukar, bench rect5 |
| gap_strong_vout | lowest VOUT over a 2 us RF gap at 4 uA, 2 us after +5 dBm arrived on a rail at 0.75 V | 0.7328 | 0.7369 | 0.7603 | V | >= 0.69 | schematic | fukar, bench gap_strong |
| gap_strong_pg | lowest PG/VOUT over a 2 us RF gap at 4 uA, 2 us after +5 dBm arrived on a rail at 0.75 V | 0.9957 | 0.9989 | 0.9989 |  | >= 0.8 | schematic | fukar, bench gap_strong |
| gap_strong_clamp | highest VOUT in the 1 us after +5 dBm returns from that gap (2 us at 4 uA, 2 us after +5 dBm arrived on a rail at 0.75 V) | 1.013 | 1.031 | 1.031 | V | >= 0 and <= 1.2 | schematic | fukar, bench gap_strong |
| iso_junction | lowest VH - VL and VH - GND of every rectifier stage over the five ovp runs (+5 dBm arrivals, gaps and a start from empty); negative is forward bias | -0.05911 | -0.0191 | -0.0191 | V | >= -0.3 | schematic | fukar, bench ovp |
| iso_junction_stress | highest VH - VL and VH - GND of every rectifier stage over the five ovp runs | 1.019 | 1.049 | 1.118 | V | >= 0 and <= 1.32 | schematic | fukar, bench ovp |
| lim_leak_typ_mc | limiter alone: rail current at 0.75 V, 30 mismatch samples | 41.86 | 41.86 .. 65.89 | 65.89 | nA | >= 0 and <= 80 | extracted | fukar, bench lim |
| lim_trip_mc | limiter alone: rail at which it sinks 0.5 mA, 30 mismatch samples | 0.9641 | - | 1.032 | V | >= 0.9 and <= 1.1 | extracted | fukar, bench lim |
| lim_arrival_mc | limiter alone: highest rail when an ideal 0.5 mA arrives on 200 pF at 0.75 V, 30 mismatch samples (a bound) | 1.073 | - | 1.11 | V | >= 0 and <= 1.2 | extracted | fukar, bench lim |
| clamp_settled | whole harvester: VOUT averaged 1.2-1.5 us after the +5 dBm arrival has ended (review L4: a settled clamp, not one held up by the fast path's coupling) | 0.96 | 0.9696 | 0.9864 | V | >= 0 and <= 1.1 | schematic | fukar, bench ovp |
| lim_tap_agnd_step | limiter alone, TAPA to GND: clamp level at 0.5 mA minus the default's | 0 | 0.0001 | 0.0001 | mV | >= -5 and <= 5 | extracted | fukar, bench lim_taps |
| lim_tap_agnd_clamp | limiter alone, TAPA to GND: rail where it sinks 0.5 mA | 0.9773 | 0.9773 | 0.9773 | V | >= 0.9 and <= 1.05 | extracted | fukar, bench lim_taps |
| lim_tap_agnd_clamp_sc | limiter alone, TAPA to GND: rail where it sinks 0.5 mA | 1 | - | 1 | V | >= 0.9 and <= 1.1 | extracted | fukar, bench lim_taps |
| lim_tap_agnd_leak | limiter alone, TAPA to GND: rail current at 0.75 V | 4.773 | 52.58 | 52.58 | nA | >= 0 and <= 80 | extracted | fukar, bench lim_taps |
| lim_tap_agnd_arrival | limiter alone, TAPA to GND: highest rail when an ideal 0.5 mA arrives on 200 pF at 0.75 V | 1.054 | 1.054 | 1.095 | V | >= 0 and <= 1.2 | extracted | fukar, bench lim_taps |
| lim_tap_avout_step | limiter alone, TAPA to VOUT: clamp level at 0.5 mA minus the default's | -64.51 | -64.51 | -46.5 | mV | >= -70 and <= -40 | extracted | fukar, bench lim_taps |
| lim_tap_avout_clamp | limiter alone, TAPA to VOUT: rail where it sinks 0.5 mA | 0.9128 | 0.9128 | 0.9128 | V | >= 0.9 and <= 1.05 | extracted | fukar, bench lim_taps |
| lim_tap_avout_clamp_sc | limiter alone, TAPA to VOUT: rail where it sinks 0.5 mA | 0.9539 | - | 0.9539 | V | >= 0.9 and <= 1.1 | extracted | fukar, bench lim_taps |
| lim_tap_avout_leak | limiter alone, TAPA to VOUT: rail current at 0.75 V | 5.586 | 62.35 | 62.35 | nA | >= 0 and <= 80 | extracted | fukar, bench lim_taps |
| lim_tap_avout_arrival | limiter alone, TAPA to VOUT: highest rail when an ideal 0.5 mA arrives on 200 pF at 0.75 V | 1.027 | 1.027 | 1.079 | V | >= 0 and <= 1.2 | extracted | fukar, bench lim_taps |
| lim_tap_bgnd_step | limiter alone, TAPB to GND: clamp level at 0.5 mA minus the default's | 0 | 0.0001 | 0.0001 | mV | >= -5 and <= 5 | extracted | fukar, bench lim_taps |
| lim_tap_bgnd_clamp | limiter alone, TAPB to GND: rail where it sinks 0.5 mA | 0.9773 | 0.9773 | 0.9773 | V | >= 0.9 and <= 1.05 | extracted | fukar, bench lim_taps |
| lim_tap_bgnd_clamp_sc | limiter alone, TAPB to GND: rail where it sinks 0.5 mA | 1 | - | 1 | V | >= 0.9 and <= 1.1 | extracted | fukar, bench lim_taps |
| lim_tap_bgnd_leak | limiter alone, TAPB to GND: rail current at 0.75 V | 4.773 | 52.58 | 52.58 | nA | >= 0 and <= 80 | extracted | fukar, bench lim_taps |
| lim_tap_bgnd_arrival | limiter alone, TAPB to GND: highest rail when an ideal 0.5 mA arrives on 200 pF at 0.75 V | 1.054 | 1.054 | 1.095 | V | >= 0 and <= 1.2 | extracted | fukar, bench lim_taps |
| lim_tap_bvout_step | limiter alone, TAPB to VOUT: clamp level at 0.5 mA minus the default's | 26.1 | 32.82 | 32.82 | mV | >= 10 and <= 40 | extracted | fukar, bench lim_taps |
| lim_tap_bvout_clamp | limiter alone, TAPB to VOUT: rail where it sinks 0.5 mA | 1.01 | 1.01 | 1.01 | V | >= 0.9 and <= 1.05 | extracted | fukar, bench lim_taps |
| lim_tap_bvout_clamp_sc | limiter alone, TAPB to VOUT: rail where it sinks 0.5 mA | 1.026 | - | 1.026 | V | >= 0.9 and <= 1.1 | extracted | fukar, bench lim_taps |
| lim_tap_bvout_leak | limiter alone, TAPB to VOUT: rail current at 0.75 V | 4.681 | 51.34 | 51.34 | nA | >= 0 and <= 80 | extracted | fukar, bench lim_taps |
| lim_tap_bvout_arrival | limiter alone, TAPB to VOUT: highest rail when an ideal 0.5 mA arrives on 200 pF at 0.75 V | 1.073 | 1.073 | 1.105 | V | >= 0 and <= 1.2 | extracted | fukar, bench lim_taps |
| lim_tap_ab_step | limiter alone, TAPA to TAPB: clamp level at 0.5 mA minus the default's | 0 | 0 | 0 | mV | >= -5 and <= 5 | extracted | fukar, bench lim_taps |
| lim_tap_ab_clamp | limiter alone, TAPA to TAPB: rail where it sinks 0.5 mA | 0.9773 | 0.9773 | 0.9773 | V | >= 0.9 and <= 1.05 | extracted | fukar, bench lim_taps |
| lim_tap_ab_clamp_sc | limiter alone, TAPA to TAPB: rail where it sinks 0.5 mA | 1 | - | 1 | V | >= 0.9 and <= 1.1 | extracted | fukar, bench lim_taps |
| lim_tap_ab_leak | limiter alone, TAPA to TAPB: rail current at 0.75 V | 4.773 | 52.58 | 52.58 | nA | >= 0 and <= 80 | extracted | fukar, bench lim_taps |
| lim_tap_ab_arrival | limiter alone, TAPA to TAPB: highest rail when an ideal 0.5 mA arrives on 200 pF at 0.75 V | 1.054 | 1.054 | 1.095 | V | >= 0 and <= 1.2 | extracted | fukar, bench lim_taps |
| lim_tap_both_step | limiter alone, TAPA and TAPB to VOUT: clamp level at 0.5 mA minus the default's | -33.18 | -33.18 | -23.36 | mV | >= -45 and <= -15 | extracted | fukar, bench lim_taps |
| lim_tap_both_clamp | limiter alone, TAPA and TAPB to VOUT: rail where it sinks 0.5 mA | 0.9441 | 0.9441 | 0.9441 | V | >= 0.9 and <= 1.05 | extracted | fukar, bench lim_taps |
| lim_tap_both_clamp_sc | limiter alone, TAPA and TAPB to VOUT: rail where it sinks 0.5 mA | 0.977 | - | 0.977 | V | >= 0.9 and <= 1.1 | extracted | fukar, bench lim_taps |
| lim_tap_both_leak | limiter alone, TAPA and TAPB to VOUT: rail current at 0.75 V | 5.416 | 59.84 | 59.84 | nA | >= 0 and <= 80 | extracted | fukar, bench lim_taps |
| lim_tap_both_arrival | limiter alone, TAPA and TAPB to VOUT: highest rail when an ideal 0.5 mA arrives on 200 pF at 0.75 V | 1.039 | 1.039 | 1.084 | V | >= 0 and <= 1.2 | extracted | fukar, bench lim_taps |
| lim_tap_gap_lo | limiter alone: spacing of the clamp levels of TAPA to VOUT and both pins to VOUT | 23.13 | 31.34 | 31.34 | mV | >= 20 and <= 40 | extracted | fukar, bench lim_taps |
| lim_tap_gap_mid | limiter alone: spacing of the clamp levels of both pins to VOUT and the default | 23.36 | 33.18 | 33.18 | mV | >= 20 and <= 40 | extracted | fukar, bench lim_taps |
| lim_tap_gap_hi | limiter alone: spacing of the clamp levels of the default and TAPB to VOUT | 26.1 | 32.82 | 32.82 | mV | >= 20 and <= 40 | extracted | fukar, bench lim_taps |
| pg_rate | power-good thresholds at 1 and 0.1 mV/us: larger difference of the rises or of the falls (review R7) | 1.222 | 1.222 | 3.307 | mV | >= 0 and <= 5 | schematic | fukar, bench pg |
| pg_ref_settle | rail from which the threshold's elements have settled on a 0.1 mV/us ramp from 0 V: tap within 2 mV referred to the input, comparator holding X at the rail (review R2) | 0.0008038 | 0.01526 | 0.09018 | V | >= 0 and <= 0.45 | schematic | fukar, bench pgref |
| model_vout | VOUT of the real-number model at 4 uA with -15 dBm available, its tables from this corner's cells | 0.9126 | 0.9393 | 0.9683 | V | >= 0.75 | model | fukar, bench model |
| stage_current | stage alone, 0.65 V differential peak at 915 MHz through 50 ohm, VH held 0.375 V above VL: current into VH | 14.29 | 37.09 | 62.37 | uA | >= 4.3 | layout | fk_rect_stage, bench stage |
| lim_cell_trip | limiter alone: rail at which it sinks 0.5 mA, TAPA and TAPB open | 0.9649 | 0.9773 | 1.001 | V | >= 0.9 and <= 1.1 | layout | fk_limiter, bench limcell |
| crossing_clamp | highest VOUT at +5 dBm, no load (the specification's clamp row) | 1.012 | - | 1.147 | V | >= 0 and <= 1.2 | schematic | crossings, bench ovp |
| crossing_stress | largest voltage between any two terminals of any MOS device, +5 dBm, no load (the specification's stress row) | 1.012 | - | 1.147 | V | >= 0 and <= 1.32 | schematic | crossings, bench ovp |
| crossing_stability | phase margin of the limiter's clamp loop on the rail, lowest over shunt currents from 10 uA to 1 mA | 53.72 | - | 59.26 | deg | >= 45 | schematic | crossings, bench lim_loop |
| crossing_lim_leak075 | limiter alone: rail current at 0.75 V | 4.773 | - | 435.9 | nA | >= 0 and <= 1000 | extracted | crossings, bench lim |
| crossing_lim_leak080 | limiter alone: rail current at 0.80 V | 11.04 | - | 576.8 | nA | >= 0 and <= 2000 | extracted | crossings, bench lim |
| crossing_lim_sink | limiter alone: rail current at 1.15 V | 2689 | - | 3370 | uA | >= 500 | extracted | crossings, bench lim |
| crossing_lim_trip | limiter alone: rail at which it sinks 0.5 mA | 0.9583 | - | 1.03 | V | >= 0.9 and <= 1.1 | extracted | crossings, bench lim |
| crossing_lim_toff | limiter alone: rail stepped from its 0.5 mA level to 0.75 V in 10 ns; last instant the rail current is 5 uA or more | 10.01 | - | 38.77 | ns | >= 0 and <= 100 | extracted | crossings, bench lim |
| crossing_lim_start | limiter alone: cold start, 220 pF from 0 V fed 200 uA: most the limiter takes while the rail is below 0.85 V | 2.892 | - | 4.571 | % | >= 0 and <= 5 | extracted | crossings, bench lim |
| crossing_lim_arrival | limiter alone: highest rail when an ideal 0.5 mA arrives on 200 pF at 0.75 V | 1.017 | - | 1.101 | V | >= 0 and <= 1.2 | extracted | crossings, bench lim |
<!-- characteristics: end -->

The gap_strong rows start the gap 2 us after +5 dBm arrived on a rail held at 0.75 V. A 2 us gap at 4 uA that begins
3 us after +5 dBm reaches an empty rail takes VOUT to 0.671 V at slow_cold, below 0.69 V (failing; a recorded
run with the stage and the limiter extracted, doc/notes/limiter-comparator.md, section 7.6).

## 5. Typical curves

The curves below were written by `make sweeps` (scripts/sweeps.tcl, record doc/sweeps.md, run of 2026-12-24
06:51 UTC) and drawn by `make plots` (scripts/plots.tcl, gnuplot), all at typ with nominal devices. Each plot's
title names its source: the model (its tables characterised in the same run on the extracted stage and
limiter, at five rails from 0.20 V), transistor runs of the whole harvester with the stage and the limiter
extracted, or a block alone. The model is within 5.2 mV of the transistor points from -15 to +5 dBm and at 868
and 960 MHz, and reads 86 mV low at -20 dBm (doc/notes/model-sweeps.md). That run shared the machine with two
runs of .ci/run (load averages 8.6 to 16.6), so its seconds (the tables' 2611 s among them) are longer than the
runs alone would take, and the model's and ngspice's seconds of its speed ratio were both taken under that load.
That run simulated the stage in 2 um fingers and the limiter's string in 50 um units, as drawn before the CI time
was cut; the curves were not drawn again on the redrawn cells (8 um fingers, 100 um units), whose rows at the
sign-off's corners are in section 4.

![VOUT against available power](vout_power.png)

![efficiency against available power](eff_power.png)

![VOUT against frequency](vout_freq.png)

The cold start compares the transistors with the model: the model's PG rises 0.32 us before the transistors',
and its rail is 19 mV higher at 8 us (doc/notes/model-sweeps.md).

![cold start at -15 dBm](coldstart.png)

![power-good over the corners](pg_corners.png)

The limiter's curves below are of the earlier limiter (an hv PMOS sensor on a coupling capacitor, before the
comparator of section 6), from the same `make sweeps` run; they were not drawn again for the present cell, whose
tap levels are in section 6 and whose rows are in section 4.

![limiter current at each strap](limiter_taps.png)

## 6. Limiter tap modes

The tap pins are a two-bit trim of the limiter's trip, open by default, and every row of section 4 judges that
default. A pin at VOUT is a 1; a pin open (held low inside), at GND or strapped to the other pin is a 0. TAPA adds
four units to the hv half of the limiter's comparator and one to its DC copy (clamp lower); TAPB adds a unit to
the lv half and shorts part of the string (clamp higher). The levels below are the limiter alone, schematic
(`signoff sim signoff/fukar.toml lim_taps --corner typ,slow_cold,fast_hot --schematic`); each strap has rows of
its own at typ and slow_cold (lim_tap_*, section 4, on the extracted cell).

| strap | rail at 0.5 mA, typ | step, typ | rail at 0.5 mA, slow_cold | step, slow_cold |
|---|---|---|---|---|
| TAPA to VOUT | 0.913 V | -64.5 mV | 0.953 V | -46.5 mV |
| TAPA and TAPB to VOUT | 0.944 V | -33.2 mV | 0.977 V | -23.4 mV |
| none (default); TAPA to GND; TAPB to GND; TAPA to TAPB | 0.977 V | 0 | 1.000 V | 0 |
| TAPB to VOUT | 1.010 V | +32.8 mV | 1.026 V | +26.2 mV |

The four levels are 31.3, 33.2 and 32.8 mV apart at typ, and 23.2, 23.4 and 26.2 mV apart at slow_cold. At
fast_hot they are 37.2, 38.0 and 38.1 mV apart (not a row), with TAPA to VOUT at 0.890 V.

## 7. Layout

The rectifier stage and the limiter are drawn with Magic's IHP generators by layout/fk_rect_stage.tcl and
layout/fk_limiter.tcl (`make layout`). Each passes the kit's DRC with zero errors and matches its schematic in
LVS (`signoff run signoff/fk_rect_stage.toml`, `signoff run signoff/fk_limiter.toml`). The bank and the
detector are not drawn.

| cell | size | notes |
|---|---|---|
| fk_rect_stage | 62.4 um x 26.16 um | 8 um fingers (NMOS 2 a device, PMOS 4 a device: 12 extracted MOS); NMOS in an isolated p-well over nBuLay; fingers interdigitated and mirrored about the P/PB axis (doc/notes/stage-layout.md) |
| fk_limiter | 129.9 um x 156.3 um | the DC mirror (MM1 and MM2 about D1, MA beside them), the hv and lv pair rows with their tap units and dummies, the divider in one row, the shunt in ten 4 um fingers, the rhigh string as one array of 100 um units (42 and two dummies), the cmims in one column and CF2 beside it; 63 extracted MOS (doc/notes/limiter-layout.md) |

![rectifier stage](fk_rect_stage.png)

![limiter](fk_limiter.png)

## 8. The model

model/fk_harvester.sv is a real-number SystemVerilog model for a chip's mixed-signal runs. Its ports are
`real p_avail_dbm`, `real freq_hz` and `real i_load` (A) in, and `real vout` and `logic pg` out. It follows the
iterative power-extraction scheme of Low-Power CMOS Rectifier Design for RFID Applications, Section V:

- the source's open-circuit amplitude is sqrt(8 Rs P);
- the pins' amplitude Vin solves Vin |1 + Zs Yp(Vin, VOUT)| = Vs, where Zs is the source with the series
  inductor and its loss, and Yp the shunt cmim with the pins' conductance and capacitance at (Vin, VOUT), by
  secant steps from the last solution;
- the rectifier delivers (G(Vin) Vin - VOUT) / Rout(Vin), never negative;
- the other blocks' own current against VOUT is added to the load;
- the net current is integrated onto the rail's capacitance, tabulated against the rail (the bank's MOS
  capacitors deplete below their threshold), by a backward-Euler step, so gaps and cold starts behave as a
  transistor run does;
- PG rises at its upper threshold and falls at its lower one, with a stored state.

The tables (G, Rout, the pins' admittance, the other blocks' current, the rail's capacitance against the rail
and PG's thresholds)
are written by scripts/model.tcl from block runs at one corner. G, Rout and the pins' admittance come from
runs with the rail held at 0.65, 0.80 and 0.95 V and the pins driven through the benches' own 50 ohm source and
L-match at eight powers from -22 to -8 dBm, so that a common-mode current that the stage may draw acts on them as
on the transistors. The sign-off's bench `model` characterises them
at each corner, runs the model in Icarus and compares it with the transistors at -15 dBm and 4 uA (row
model_agree, at most 40 mV). A chip includes model/fk_harvester.sv, points its parameter TABLES at a table file
and sets STEP_NS (default 10 ns); tb_fk_harvester.sv shows the use. The planted fault that uncrosses one of the stage's PMOS moves
the model's VOUT as it moves the transistors' (doc/notes/model-fault-balance.md). The model's errors against the transistors
over power, frequency, a gap and a cold start are recorded in doc/sweeps.md (section 4), from `make sweeps` at
typ: +0.8 mV at -15 dBm, -0.1 mV at -10 dBm, +0.5 mV at 868 MHz, +5.2 mV at 960 MHz, +0.7 mV over a 2 us gap,
-85.7 mV at -20 dBm, and in a -15 dBm cold start PG 0.32 us early. On the five power points the model ran 7
times faster than ngspice, both measured side by side in that run. A chip's own runs that start from an empty
rail should take tables with rails down to 0.20 V, as `make sweeps` characterises them; the sign-off's tables
(0.65 to 0.95 V) are made for the steady rail.

## 9. Open items

The pending list (signoff/pending) holds what is not met yet. In words:

- The sign-off's LVS cannot hold the stage's isolation device (isolbox). The ovp bench's junction figures stand in.
- The model reads 86 mV low at -20 dBm and 4 uA, where the net rail current changes by only 7.5 uA per volt and
  the tables' one Thevenin line an amplitude misses the rectifier's curved current by 0.8 uA; it is not a row,
  and it is not mended (doc/notes/model-sweeps.md).
