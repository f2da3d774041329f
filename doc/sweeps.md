# Long sweeps on the model, checked by transistors

Written by `make sweeps` (scripts/sweeps.tcl) on 2026-12-24 06:51 UTC; not edited by hand. Corner typ, nominal devices.
The model is model/fk_harvester.sv in Icarus, its tables characterised in the same run on the netlist that the
sign-off simulates: the drawn cells (fk_rect_stage, fk_limiter) extracted with capacitance only, the other cells on
their schematics. The tables come from held-rail runs driven through the sens bench's source and L-match at
15 available powers from -26 to 7 dBm, at the rails 0.20, 0.40, 0.55, 0.70, 0.85 V;
characterising them took 2611 s. Each model point settles
for 300 us of model time. The transistor points search the zero of the surplus current with the rail held
(scripts/model.tcl sens, the sens bench's netlist), to 6 mV.

## 1. VOUT against available power

The model's VOUT at 915 MHz is listed every 2.5 dB below (the curve, every 0.5 dB, is doc/vout_power.png).

| dBm | 0 uA (V) | 4 uA (V) | 15 uA (V) |
|---|---|---|---|
| -20.0 | 0.8816 | 0.6608 | 0.0000 |
| -17.5 | 0.8959 | 0.8884 | 0.1053 |
| -15.0 | 0.9053 | 0.9016 | 0.8825 |
| -12.5 | 0.9131 | 0.9109 | 0.9027 |
| -10.0 | 0.9207 | 0.9191 | 0.9139 |
| -7.5 | 0.9286 | 0.9273 | 0.9236 |
| -5.0 | 0.9373 | 0.9363 | 0.9334 |
| -2.5 | 0.9471 | 0.9463 | 0.9439 |
| 0.0 | 0.9587 | 0.9580 | 0.9559 |
| 2.5 | 0.9727 | 0.9721 | 0.9703 |
| 5.0 | 0.9894 | 0.9888 | 0.9872 |

## 2. Efficiency against available power

The model's efficiency with the rail held at 0.8 V (the surplus current into the holding source times 0.8 V,
over the available power) is listed below. The stretch row eff_model asks at least 20 % from -18 to -8 dBm.

| dBm | efficiency (%) |
|---|---|
| -20.0 | 31.0 |
| -17.5 | 46.0 |
| -15.0 | 48.6 |
| -12.5 | 45.2 |
| -10.0 | 39.1 |
| -7.5 | 32.6 |
| -5.0 | 26.5 |
| -2.5 | 21.1 |
| 0.0 | 16.7 |
| 2.5 | 13.1 |
| 5.0 | 10.2 |

## 3. VOUT against frequency

The model's VOUT at -15 dBm and 4 uA with the match tuned at 915 MHz is listed below (868 and 915 MHz
included).

| MHz | VOUT (V) |
|---|---|
| 860 | 0.8934 |
| 865 | 0.8957 |
| 870 | 0.8973 |
| 880 | 0.9000 |
| 890 | 0.9013 |
| 900 | 0.9018 |
| 910 | 0.9018 |
| 915 | 0.9016 |
| 920 | 0.9012 |
| 930 | 0.9001 |
| 940 | 0.8978 |
| 950 | 0.8950 |
| 960 | 0.8905 |

## 4. The model against the transistors

Each check below gives the model's figure, the transistors' figure, the error (model minus transistors) and,
for the power points, the wall seconds of each side.

| check | model | transistors | error (mV or us) | model (s) | ngspice (s) |
|---|---|---|---|---|---|
| VOUT at 4 uA, -20 dBm, 915 MHz | 0.6608 V | 0.7466 | -85.7 | 86.2 | 729 |
| VOUT at 4 uA, -15 dBm, 915 MHz | 0.9016 V | 0.9008 | 0.8 | 102.2 | 619 |
| VOUT at 4 uA, -10 dBm, 915 MHz | 0.9191 V | 0.9191 | -0.1 | 104.2 | 659 |
| VOUT at 4 uA, -5 dBm, 915 MHz | 0.9363 V | 0.9365 | -0.2 | 108.2 | 649 |
| VOUT at 4 uA, 5 dBm, 915 MHz | 0.9888 V | 0.9895 | -0.7 | 114.2 | 769 |
| VOUT at 4 uA, -15 dBm, 868 MHz | 0.8967 V | 0.8962 | 0.5 | 100.2 | 641 |
| VOUT at 4 uA, -15 dBm, 960 MHz | 0.8905 V | 0.8853 | 5.2 | 100.2 | 665 |
| cold start at -15 dBm: time at which PG rises | 3.98 us | 4.30 us | -0.32 us | - | - |
| cold start at -15 dBm: VOUT at 8 us | 0.8797 V | 0.8608 V | 18.9 | - | - |
| 2 us gap from 0.750 V: lowest VOUT | 0.7138 V | 0.7131 V | 0.7 | - | - |

## 5. Speed

On the five power points of section 4 the model took 514.9 s and ngspice 3426 s, a
ratio of 7. Each side's seconds are the wall time of its own runs: the model's seven check
points ran side by side, then the searches ran in a pool of eight runs at a time with the detector, the limiter
and the model's sweep points, the cold start and the gap beside them. The five searches made
26 held-rail runs of 450 RF cycles between them; a model point is one Icarus
run of 300 us of model time, its start included. The machine's load average (1 minute) was 8.59
when the sweeps started and 16.55 when the transistor runs ended, other work included. Characterising the
tables is not counted on either side.
