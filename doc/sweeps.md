# Long sweeps on the model, checked by transistors

Written by `make sweeps` (scripts/sweeps.tcl) on 2026-12-24 02:02 UTC; not edited by hand. Corner typ, nominal devices.
The model is model/fk_harvester.sv in Icarus, its tables characterised in the same run on the netlist that the
sign-off simulates: the drawn cells (fk_rect_stage, fk_limiter) extracted with capacitance only, the other cells on
their schematics. The tables hold 14 drives from 0.30 to 2.50 V and the
rails 0.50, 0.70, 0.85 V; characterising them took 3800 s. Each model point settles
for 300 us of model time. The transistor points search the zero of the surplus current with the rail held
(scripts/model.tcl sens, the sens bench's netlist), to 6 mV.

## 1. VOUT against available power

The model's VOUT at 915 MHz is listed every 2.5 dB below (the curve, every 0.5 dB, is doc/vout_power.png).

| dBm | 0 uA (V) | 4 uA (V) | 15 uA (V) |
|---|---|---|---|
| -20.0 | 0.8752 | 0.6489 | 0.0000 |
| -17.5 | 0.8925 | 0.8828 | 0.3707 |
| -15.0 | 0.9035 | 0.8996 | 0.8755 |
| -12.5 | 0.9110 | 0.9084 | 0.8990 |
| -10.0 | 0.9186 | 0.9168 | 0.9113 |
| -7.5 | 0.9257 | 0.9244 | 0.9203 |
| -5.0 | 0.9352 | 0.9341 | 0.9311 |
| -2.5 | 0.9448 | 0.9439 | 0.9414 |
| 0.0 | 0.9564 | 0.9556 | 0.9535 |
| 2.5 | 0.9694 | 0.9687 | 0.9669 |
| 5.0 | 0.9856 | 0.9850 | 0.9834 |

## 2. Efficiency against available power

The model's efficiency with the rail held at 0.8 V (the surplus current into the holding source times 0.8 V,
over the available power) is listed below. The stretch row eff_model asks at least 20 % from -18 to -8 dBm.

| dBm | efficiency (%) |
|---|---|
| -20.0 | 23.7 |
| -17.5 | 42.1 |
| -15.0 | 44.6 |
| -12.5 | 42.1 |
| -10.0 | 37.5 |
| -7.5 | 29.6 |
| -5.0 | 24.7 |
| -2.5 | 20.1 |
| 0.0 | 15.9 |
| 2.5 | 12.3 |
| 5.0 | 9.6 |

## 3. VOUT against frequency

The model's VOUT at -15 dBm and 4 uA with the match tuned at 915 MHz is listed below (868 and 915 MHz
included).

| MHz | VOUT (V) |
|---|---|
| 860 | 0.8882 |
| 865 | 0.8910 |
| 870 | 0.8932 |
| 880 | 0.8964 |
| 890 | 0.8984 |
| 900 | 0.8996 |
| 910 | 0.8998 |
| 915 | 0.8996 |
| 920 | 0.8991 |
| 930 | 0.8975 |
| 940 | 0.8952 |
| 950 | 0.8915 |
| 960 | 0.8861 |

## 4. The model against the transistors

Each check below gives the model's figure, the transistors' figure, the error (model minus transistors) and,
for the power points, the wall seconds of each side.

| check | model | transistors | error (mV or us) | model (s) | ngspice (s) |
|---|---|---|---|---|---|
| VOUT at 4 uA, -20 dBm, 915 MHz | 0.6489 V | 0.7466 | -97.6 | 52.1 | 999 |
| VOUT at 4 uA, -15 dBm, 915 MHz | 0.8996 V | 0.9008 | -1.2 | 44.1 | 845 |
| VOUT at 4 uA, -10 dBm, 915 MHz | 0.9168 V | 0.9191 | -2.3 | 52.1 | 843 |
| VOUT at 4 uA, -5 dBm, 915 MHz | 0.9341 V | 0.9366 | -2.5 | 38.1 | 885 |
| VOUT at 4 uA, 5 dBm, 915 MHz | 0.9850 V | 0.9895 | -4.5 | 28.0 | 1091 |
| VOUT at 4 uA, -15 dBm, 868 MHz | 0.8923 V | 0.8965 | -4.2 | 34.0 | 811 |
| VOUT at 4 uA, -15 dBm, 960 MHz | 0.8861 V | 0.8853 | 0.8 | 38.0 | 841 |
| cold start at -15 dBm: time at which PG rises | 5.36 us | 4.30 us | +1.06 us | - | - |
| cold start at -15 dBm: VOUT at 8 us | 0.7775 V | 0.8608 V | -83.3 | - | - |
| 2 us gap from 0.750 V: lowest VOUT | 0.7142 V | 0.7131 V | 1.1 | - | - |

## 5. Speed

On the five power points of section 4 the model took 214.4 s and ngspice 4662 s, a
ratio of 22. Each side's seconds are the wall time of its own runs: the model's seven check
points ran side by side, then the searches ran in a pool of eight runs at a time with the detector, the limiter
and the model's sweep points, the cold start and the gap beside them. The five searches made
26 held-rail runs of 450 RF cycles between them; a model point is one Icarus
run of 300 us of model time, its start included. The machine's load average (1 minute) was 5.14
when the sweeps started and 6.49 when the transistor runs ended, other work included. Characterising the
tables is not counted on either side.
