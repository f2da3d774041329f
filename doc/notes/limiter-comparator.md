# Limiter: a threshold-difference comparator on the shunt's gate

Schematic figures (ngspice, kit models), limiter alone unless stated. Sizing runs: hand-written copies of the
cell under build/, with the decks lim.sp, lim_loop.sp and lim_taps.sp and small DC decks, at typ, slow_cold,
fast_hot and the two crossings (ss with bcs passives at 0 C, ff with wcs passives at 70 C). The cell that came
out of them is cells/fk_limiter.sch; its figures in section 6 are `signoff sim` runs of the benches.

## 1. What failed in the cell before

The fast path was woken by an hv PMOS sensor whose threshold spreads 237 mV over the corners, and reached the
shunt's gate NG through a coupling capacitor CY. On an ideal 0.5 mA arrival on 200 pF the rail peaked at 1.234 V
at slow_cold and 1.291 V at ss with bcs passives (row 1 of the table in section 6); after an arrival CY held NG
below its DC level for ~5 us (clamp_settled 1.138 V at slow_cold); 12 units of D3 leaked ~48 nA at 0.75 V typ.

## 2. The comparator

The fast path is now a comparator of VOUT (1 - k) against dV = Vgs(hv NMOS) - Vgs(lv NMOS): MH (hv, gate at
VOUT) and ML (lv, gate at TQ = k VOUT) share a tail. The balance point was measured with ideal tails of 10 nA,
100 nA and 1 uA and equal current densities: k = 1/2 balances at 0.855-0.861 V and k = 3/5 at 1.134-1.142 V over
the five corners and the three tails, so dV tracks within ~4 mV over process and temperature. With k = 3/5 and
MH twice as wide as ML the balance is 0.984-0.993 V. A divider of nine diodes (k = 5/9) with equal pairs would
have done the same, but its 83 mV a diode at 0.75 V passes ~0.1 pA at slow_cold, below the junctions' leakage,
and the DC sweep found a second solution; five diodes pass ~40 pA there.

Its output is the difference of the two drain currents (mirrors X -> NG and Y -> W -> NG, 4:1 each), so the
trip does not depend on the tail's current and NG is pulled down below the trip. A one-sided output (MH's current
alone into NG) tripped wherever a few percent of the tail passed MH: at 0.75-0.84 V.

## 3. Failures met on the way, with cause and fix

| case | seen | cause | fix |
|---|---|---|---|
| one-sided output | clamp 0.75-0.84 V, leak 0.2 mA at 0.75 V typ | the pair's subthreshold share, x the mirror, x 11 MOhm, turns the shunt on far below the balance | difference output (section 2) |
| tail gate on TQ (hv 8 um / 1 um) | cold start at typ held at 0.72 V with 195 uA in the shunt | the gate's ~40 fF on TQ made the tap lag the rail (k 0.39 instead of 0.56 on the ramp) and the pair tripped early | tail off the accurate divider; TQ held by five equal cmims in the ratio of the diodes |
| DC tail of ~0.2 uA (typ) | leak 152 nA at 0.75 V typ | the tail scaled only 2.7x from 0.75 to 1.0 V (moderate inversion) | slope-fed tail (CB, MBD, MB 16:1) with a pA-nA DC pre-bias |
| slope-fed tail, B unbiased | arrival 1.184-1.208 V at slow_cold | B must charge to MBD's threshold before the tail answers | QA-QC pre-bias B (arrival 1.14 V) |
| no feed-forward on NG | phase margin 11-24 deg at slow_cold, 22-36 at typ (100 kohm) | the pair integrates on NG (11 MOhm, ~0.3 pF), so NG lags the rail by ~90 deg at the crossover | CF, 0.43 pF from VOUT to NG: NG follows the rail in ratio above the integrator's corner |
| DC mirror 0.5 um / 20 um | phase margin 43 deg at fast_hot with CF | the mirror gate M (0.4 pF) is a 1 us pole in the DC path | DC mirror 0.15 um / 6 um (same W/L, 11x less gate) |
| kick CK of 3 pF | phase margin 46 deg at fast_hot, 30 uA, 100 kohm | CK couples the rail into PK's source, another lagging path into NG | two CK units (1.5 pF): 51 deg; the shunt still lets go in 10 ns (toff), the bank falls 216 mV in 1 us after the field stops at slow_cold, against 187 mV before |
| CB 0.2 pF | cold start share 5.5 % at ff with wcs passives, 70 C | the slope-fed tail (and its copy in PYC) draws from the rail during a cold start | CB 8 um square (~0.1 pF): 3.4 % |

## 4. Taps

The pins are a two-bit trim: a pin at VOUT is a 1, a pin open (held low by PA, PT), at GND or strapped to the
other pin a 0. TAPA adds MHT to MH (trip lower) and MA to the DC copy; TAPB adds MLT to ML (trip higher) and shorts
RT. At typ the four levels are 0.951, 0.974, 1.009 and 1.036 V, 24, 34 and 27 mV apart. At slow_cold the DC path
carries more of the clamp (the pair's DC tail is ~2 nA there), the steps shrink, and the gaps are 17, 27 and 19 mV:
two of three below the 20 mV aimed at. MLT at 2.4 and 2.8 um was run: slow_cold's low gap stays at 17 mV and
fast_hot's middle gap falls to 12 and 6 mV, so the 2 um unit stays. The slow_cold gap rows are open items.

## 5. Not run here

The extracted cell (section 6 is the schematic), and mismatch of the loop's phase margin.
