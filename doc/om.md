# Rectifier sizing: figure of merit and power-up threshold over N and W

Written by `make om` on 2026-12-23 05:13 UTC; the schematic (xschem
leaf netlists, estimated wire loads), not an extracted layout. Everything above the heading Reading is the
script's and is not edited by hand; the Reading is kept from run to run and names the run it reads. Wall time
19.2 min, one ngspice run at a time. Leaf netlists used (md5, first 12 digits):
fk_rect_stage 373b37fab92f, fk_bank 1786749d3bfa, fk_limiter 1d2302602264, fk_pgood c4788bdfcebd.

Method (Low-Power CMOS Rectifier Design for RFID Applications, Sections II.D, III.E and VI.A): V_to is the
differential input amplitude at which the whole harvester, its rail held at 0.75 V with the 4 uA load and PG high,
carries its load and its own current (net rail current zero), found by a bracketed search on ideal balanced drive
at typ to 4 mV (150 RF cycles to settle and 150 averaged a run). Rp and Cp are the pins'
large-signal fundamental input at V_to (differential). OM = V_to sqrt(Cp). P_th = V_to^2 / (2 Rp (1 - |Gamma|^2))
with |Gamma| of the typ-tuned L-match (zero to rounding, the match is tuned at this point); the next column adds
the Q = 30 inductor's loss (P_th / the share of the available power that reaches Rp). Then, with that match
held, the benches' 50 ohm source at slow_cold, -15 dBm, the rail held at 0.75 V with 4 uA (net rail
current; positive means VOUT would rise above 0.75 V), and at fast_hot, -10 dBm, the rail held at 0.8 V
(efficiency). Margins are shares of the row's current: sensitivity = net current / 4 uA, efficiency = eff / 12 % - 1;
a point's margin is the worse of the two (review R4).

Variants: the committed stage is the x4 point (NMOS 16 um / 0.13 um, 8 fingers; PMOS 32 um, 16 fingers); W = xK
scales w and the finger count together by K/4 (finger width 2 um and l kept), and the isolbox's inner p-well with
the NMOS width. The pump cmims (22 um square) and the wire estimates stay as drawn: at x6 they are still about
5x the node's device load, and keeping them fixed lets W alone move the figures. The N-stage rectifier is the
committed one's pattern (5 fF wire estimate between stages) written by the script; the bank, limiter and power-good
cells are the real ones.

| N | W | V_to (V) | Rp (kohm) | Cp (fF) | OM (V pF^0.5) | P_th (dBm) | P_th, Q = 30 L (dBm) | cmim (fF) | slow_cold -15 dBm: net rail current at 0.75 V (uA) | at the pins (uW) | fast_hot -10 dBm: efficiency at 0.8 V (%) | at the pins (uW) | margin: sens / eff / worst (%) | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | x1 | 0.5374 | 35.2 | 55.5 | 0.1266 | -23.87 | -20.14 | 145.8 | +5.65 | 11.6 | 35.1 | 53.7 | +141 / +193 / +141 |  |
| 2 | x2 | 0.5242 | 34.9 | 79.7 | 0.1480 | -24.04 | -20.34 | 122.1 | +8.07 | 13.9 | 37.3 | 52.7 | +202 / +210 / +202 |  |
| 2 | x4 | 0.5326 | 36.7 | 123.4 | 0.1870 | -24.13 | -20.33 | 75.4 | +10.75 | 16.4 | 38.3 | 51.5 | +269 / +219 / +219 **best** |  |
| 2 | x6 | 0.5530 | 39.0 | 161.7 | 0.2224 | -24.07 | -20.16 | 33.6 | +12.32 | 17.7 | 37.5 | 50.6 | +308 / +213 / +213 |  |
| 3 | x1 | 0.5074 | 22.9 | 83.0 | 0.1462 | -22.50 | -19.46 | 147.5 | +3.87 | 13.3 | 27.0 | 55.4 | +97 / +125 / +97 |  |
| 3 | x2 | 0.4908 | 22.6 | 119.3 | 0.1695 | -22.73 | -19.71 | 112.3 | +5.72 | 15.9 | 29.0 | 53.9 | +143 / +142 / +142 |  |
| 3 | x4 | 0.4916 | 24.0 | 184.5 | 0.2112 | -22.98 | -19.88 | 42.4 | +7.77 | 18.6 | 31.0 | 52.0 | +194 / +159 / +159 |  |
| 3 | x6 | 0.5053 | 25.6 | 241.8 | 0.2485 | -23.02 | - | - | - | - | - | - | - / - / - | no L-match of the benches' form: Cp 242 fF is more than the 222 fF of tuning capacitance the match needs at this Rp |
| 4 | x1 | 0.4948 | 17.4 | 110.7 | 0.1646 | -21.54 | -18.88 | 142.1 | +2.66 | 14.5 | 22.1 | 57.2 | +67 / +84 / +67 |  |
| 4 | x2 | 0.4774 | 17.3 | 158.9 | 0.1903 | -21.80 | -19.16 | 94.8 | +4.26 | 17.3 | 23.7 | 55.4 | +107 / +97 / +97 |  |
| 4 | x4 | 0.4768 | 18.4 | 246.0 | 0.2365 | -22.08 | -19.35 | 2.4 | +5.90 | 20.0 | 25.3 | 53.1 | +147 / +111 / +111 |  |
| 4 | x6 | 0.4893 | 19.5 | 322.4 | 0.2778 | -22.12 | - | - | - | - | - | - | - / - / - | no L-match of the benches' form: Cp 322 fF is more than the 243 fF of tuning capacitance the match needs at this Rp |
| 5 | x1 | 0.4882 | 14.0 | 138.3 | 0.1816 | -20.71 | -18.32 | 134.9 | +1.74 | 15.3 | 19.0 | 59.1 | +44 / +58 / +44 |  |
| 5 | x2 | 0.4701 | 14.0 | 198.7 | 0.2095 | -21.01 | -18.63 | 75.1 | +3.19 | 18.3 | 20.2 | 57.0 | +80 / +68 / +68 |  |
| 5 | x4 | 0.4686 | 14.9 | 307.4 | 0.2598 | -21.33 | - | - | - | - | - | - | - / - / - | no L-match of the benches' form: Cp 307 fF is more than the 267 fF of tuning capacitance the match needs at this Rp |
| 5 | x6 | 0.4803 | 15.9 | 403.0 | 0.3049 | -21.39 | - | - | - | - | - | - | - / - / - | no L-match of the benches' form: Cp 403 fF is more than the 261 fF of tuning capacitance the match needs at this Rp |
| 6 | x1 | 0.4843 | 11.7 | 166.0 | 0.1973 | -19.98 | -17.80 | 126.4 | +0.98 | 15.8 | 16.8 | 60.9 | +24 / +40 / +24 |  |
| 6 | x2 | 0.4659 | 11.6 | 238.4 | 0.2275 | -20.31 | -18.12 | 54.3 | +2.31 | 19.1 | 17.8 | 58.6 | +58 / +48 / +48 |  |
| 6 | x4 | 0.4638 | 12.5 | 369.0 | 0.2817 | -20.64 | - | - | - | - | - | - | - / - / - | no L-match of the benches' form: Cp 369 fF is more than the 285 fF of tuning capacitance the match needs at this Rp |
| 6 | x6 | 0.4750 | 13.3 | 483.7 | 0.3304 | -20.72 | - | - | - | - | - | - | - / - / - | no L-match of the benches' form: Cp 484 fF is more than the 278 fF of tuning capacitance the match needs at this Rp |

Best worst-corner margin: N = 2, W = x4 (+219 %, set by efficiency at fast_hot).
Next: N = 2, W = x6 (+213 %), 6 points below.
The committed rectifier (N = 2, W = x4): margin +219 %, OM 0.1870, P_th -24.13 dBm.

## Reading

Of the run of 2026-12-23 05:13 UTC above (schematic, typ-tuned match held at the corners).

- N = 2 is best at every width. Past two stages V_to falls only from 0.53 V to 0.46 V (the devices work near their
  threshold whatever N), while Rp falls about as 1/N (every stage's pump loads the pins), so P_th rises by 0.7 to
  1.2 dB a stage and both corner margins shrink.
- At N = 2 the threshold is flat in W (-23.9 to -24.1 dBm) while Cp triples from x1 to x6. At this load Rp is set by
  the power delivered (V_to^2 / 2 Rp = 3.9 uW at the pins against 3 uW into the 4 uA load at 0.75 V, plus the IP's
  own current), not by parasitic loss, so the constant Q_L0 on which OM rests (Section III.E of the reference) does
  not hold here: OM ranks x1 first while P_th is the same and the corner margins rank x1 last. The choice follows
  the worst-corner margin, as the architecture asks.
- The slow_cold margin grows with W (+141 % at x1 to +308 % at x6): at the high thresholds the wider devices keep
  their on-resistance down. The fast_hot efficiency is flat from x2 up (37-38 %), so from x4 on efficiency sets the
  margin. x4 leads x6 by 6 points (0.8 % of efficiency); an earlier run of the same grid (another path of the
  threshold search, an earlier limiter netlist) put them 2 points apart, so their order is within what this sweep
  resolves (150-cycle averages, V_to to 4 mV, no repeats). The committed x4 stands; x6 would add gate charge and
  area for no margin.
- Six points (N = 3 and 4 at x6, N = 5 and 6 at x4 and x6) bring more input capacitance than the benches' L-match
  (series inductor, shunt cmim) needs at their Rp, so they can't be matched in that form and have no corner
  figures. Their P_th (lossless match) is already 1.1 to 3.5 dB above the N = 2, x4 point.
- Not run here: the crossings, mismatch, VOUT as the zero between two held rails (one held rail at 0.75 V
  instead), the pump cmim size as a sweep axis, a -15 dBm figure at typ, and the plot for the datasheet.
