# Limiter clamp loop: phase margin below 45 degrees, mended by shunt source degeneration

Schematic figures (ngspice, kit models). Runs: `signoff sim signoff/fukar.toml lim_loop --corner C` for typ,
slow_cold and fast_hot; the crossings as hand-written copies of the same deck with the kit's .lib lines for
mos_ss + res/cap_bcs at 0 C and mos_ff + res/cap_wcs at 70 C (a copy of the cell under build/).

## 1. The measurement

The limiter is a one-port on the rail, so its clamp loop closes through the rest of the rail. benches/lim_loop.sp
forms the return ratio at a DC point as T(f) = Ylim(f) x Zrest(f):

- Ylim is the limiter's small-signal admittance. The limiter alone has its rail held by a source at the DC point
  with an AC amplitude of 1 V.
- Zrest is the impedance of the bank (fk_bank), the power-good detector (fk_pgood), 20 fF of rail wiring and the
  rectifier's output, all at the same DC level, driven by an AC current of 1 A.
- The rectifier is its output resistance to an AC ground. rect5 (+5 dBm, output held at 1.15 and 1.20 V) gives
  4.5 kohm at fast_hot, 9.4 kohm at typ and 18.5 kohm at slow_cold. The loop is run at 4 kohm and at 100 kohm,
  which brackets these and the 60-100 kohm of weaker fields. 100 kohm gives the lower margin.

The DC points are the rails where the limiter sinks 10, 30, 100, 300 and 1000 uA, each found by a rising DC sweep.
pm_deg is the lowest value of 180 degrees plus the phase of T at every frequency where |T| crosses 1, taken over
both resistances and all five points. It is computed in the deck, so no script is involved.

## 2. What failed

The cell of limiter-arrival.md gave 36.4 degrees at typ, 37.0 at slow_cold and 62.7 at fast_hot against the
45 degree row (a copy of the cell, the same deck), and 40.0 and 62.0 degrees at the two crossings. The lowest
margin was at 1 mA, with the crossover near 7 MHz at typ and 4 MHz at slow_cold. Margins at typ, in degrees:

| corner | 10 uA | 30 uA | 100 uA | 300 uA | 1 mA |
|---|---|---|---|---|---|
| typ, 4 kohm | 90.2 | 64.6 | 51.2 | 45.3 | 37.7 |
| typ, 100 kohm | 68.5 | 55.9 | 47.1 | 43.0 | 36.4 |

## 3. Cause

At 1 mA the loop's DC transconductance is 37 mS, which crosses the 220 pF of the rail near 27 MHz. NG sits on
the 11 MOhm string, so the DC path rolls off above ~60 kHz. The fast path (MF, RY, CY) carries the loop above
that, with 40-65 degrees of phase lag between 1 and 30 MHz. The crossover therefore falls where Ylim lags by
more than 50 degrees.

## 4. Fix

RS, an rppd resistor in the shunt's source, limits the shunt's transconductance at high currents. The crossover
moves down to where Ylim lags less. The resistor's length was stepped at slow_cold, the corner with the least
margin. The cell uses RS = 3 um x 4 um, the shortest of these that holds 45 degrees there. The ovp figures
are the clamp row (whole harvester); the none row is the CI run of the earlier cell.

| RS (rppd) | typ | slow_cold | ovp clamp, slow_cold | lim varr_max_v, slow_cold |
|---|---|---|---|---|
| none | 36.4 | 37.0 | 1.172 V | 1.214 V |
| 2 um x 1 um | 47.3 | 43.2 | 1.181 V | 1.228 V |
| 3 um x 3 um | 47.3 | 44.5 | - | 1.236 V |
| 3 um x 4 um | 48.8 | 45.9 | 1.187 V | 1.243 V |

The cost is clamp level at high current. At slow_cold the rail at 0.5 mA moves from 1.017 V to 1.057 V, and the
ovp arrival peak moves from 1.172 V to 1.187 V. The margin against the clamp row (1.2 V) is therefore 13 mV.

## 5. A false operating point

In the first version of the deck, two of the ten points at slow_cold reported a shunt current of 0.34 uA and
2.4 uA instead of 10 uA and 100 uA. ngspice had solved the operating point from the previous point's solution and
settled on a false solution of the limiter's high-impedance nodes. The limiter alone, solved from scratch, gives
the right current at the same rail. The deck now reaches each point with a DC sweep after a reset. It also sets
`.option rshunt=1e12`, which removed the false solutions, and it checks the shunt current against the target.
A point that is off by more than 3 % is reported, and pm_deg is then not printed, so the row fails.

## 6. Result (RS = 3 um x 4 um)

`signoff sim signoff/fukar.toml lim_loop --corner typ,slow_cold,fast_hot`; the crossings from `make crossings`, since replaced by signoff/crossings.toml,
(doc/crossings.md).

| corner | pm_deg |
|---|---|
| typ | 48.9 |
| slow_cold | 46.1 |
| fast_hot | 59.4 |
| ss + bcs, 0 C | 52.0 |
| ff + wcs, 70 C | 56.7 |

The margin at slow_cold is 1.1 degrees. The crossings were run before PA was added to the tap pin (it does
not change the limiter's DC or AC figures at the corners). The loop has not been run with mismatch.
