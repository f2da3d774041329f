# Limiter arrival and cold start: a slew clamp, then an AC-coupled fast path

Schematic figures (ngspice, kit models), limiter alone, from benches/lim.sp. Runs:
`signoff sim signoff/fukar.toml lim --corner C` at typ,
slow_cold and fast_hot; the crossings once, in a copy of the same deck with the kit's .lib lines written for
mos_ss + res/cap_bcs at 0 C and mos_ff + res/cap_wcs at 70 C. Sizes were chosen in hand-written copies of the
cell (about 60 short runs, typ first, then the three corners and the crossings).

## What failed

1. The cell of limiter-dynamics.md (CC = 1 pF cmim from VOUT to NG over the 12 MOhm string) is a slew-rate
   clamp: NG = R x CC x dV/dt, so any rail rising faster than ~0.35 V / (R CC) (30 mV/us) turns the shunt on
   whatever the rail's level. The new lim case D (220 pF from 0 V fed by an ideal 200 uA, ~0.9 V/us) shows it:
   the rail is at 0.604 V typ, 0.670 V slow_cold, 0.530 V fast_hot 1.5 us into the start (1.36 V if the
   limiter took nothing), and the limiter takes 95-97% of the 200 uA before the rail reaches 0.85 V.
   On the whole harvester at 0 dBm the start crawled from 0.55 V at ~33 mV/us.
2. Without CC the DC path is too slow for an arrival (varr_max_v 1.6-1.8 V).
3. One faster DC path instead of the lv stack (hv PMOS pair, mirror ratio 6-12, string 0.5-3 MOhm, no CC):
   varr_max_v 1.12-1.19 V typ and no slew clamp, but the trip (V at 0.5 mA) moved 0.80 V (fast_hot) to
   1.21 V (slow_cold): leak075 32 uA at fast_hot and i115 0.4 uA at slow_cold.
4. The same with an hv/lv pair and a wide PK (64 um): trip 0.81-1.11 V. PK's off-state current is
   ~4 nA/um at fast_hot; holding NG down against a mirror that gives uA would take several hundred um of PK,
   whose drain would load NG.

5. The same slew clamp spoiled the quiescent bench. iq ramps the rail from 0 to 0.75 V over 5 us. With
   CC = 1 pF on the 12 MOhm string, NG was still lifted 10 us after the ramp, and iq read 2641 nA at typ
   (`signoff sim signoff/fukar.toml iq --corner typ`, schematic). With the cut described below it reads
   121 nA in the CI run.

## Cause

The two needs conflict in one path. An arrival (2.5 V/us) must lift NG ~0.5 V in ~0.1 us, so the path must
give uA near 1.0-1.1 V; the leak budget (80 nA at 0.75 V typ) then asks for a current ratio of ~100 in
0.3 V, which only a pair in weak inversion gives (lv pair 1u/20u: 8x from 0.75 to 1.05 V, moderate
inversion; hv/lv pair: ~30x; hv pair: ~45x). A pair that steep spreads as steeply with the corners
(hv: x25 fast_hot, /25 slow_cold at a fixed rail), so its DC trip spreads ±0.2 V. A coupling capacitor is
level-blind: it cannot tell a start at 1 V/us from an arrival at 2.5 V/us.

Measured spread of the hv pair: current at 0.75 V slow_cold : typ : fast_hot = 0.04 : 1 : 27, and the trip
0.999 V (typ, 0 C), 0.963 V (typ, 27 C), 0.906 V (typ, 70 C), 0.833 V (ff, 27 C): process is most of it.

## Fix

Keep the robust DC path (lv pair, mirror, 12 MOhm, PK and its kick) for the trip; add a fast path that only
carries AC onto NG. D3 (hv PMOS 1u/0.45u) over D4 (lv PMOS 0.3u/2u) is the sensor; MF (12 x D3) copies its
current into RY (~0.8 MOhm), so Y is 0.03 V at 0.75 V, 0.16 V at 0.85 V, 0.53 V at 0.95 V and VOUT at 1.05 V
(typ, DC). CY (0.34 pF) couples that swing onto NG. CY blocks DC, so the trip and the window stay the DC path's;
and Y hardly moves below ~0.85 V, so a start at any rate is not clamped (Y is a level detector with gain, not a
differentiator of VOUT). Details that mattered (each seen in a run of lim at typ):
- CC removed. The string's first 100 um drawn as its own rhigh (R1A): the kit lumps an instance's plate
  capacitance at its ends, so the 3000 um R1 put ~140 fF on NG; split, ~5 fF (varr 1.185 -> 1.158 V).
- CT (0.12 pF) from TH to GND balances TH's divider against MF's gate capacitance to VOUT, so MF sees a
  fast edge instead of TH following VOUT (1.158 -> 1.128 V; larger CT starts to anticipate: 0.1 pF more
  gave 1.093 V but 8% of the start current).
- fast_hot: the hv pair is ~20x stronger there, so Y already swings at 0.7-0.85 V and the start crawled at
  ~25 mV/us near 0.83 V (vstart15_v 0.78 V). PB (lv PMOS off-state source into TH, ~0.09 uA at fast_hot,
  ~2 nA at typ) lifts TH and halves MF's current there; PY (lv NMOS off-state sink on Y, 90 um) holds Y down
  below ~0.85 V at fast_hot. PY costs typ/slow_cold arrival (its drain is on Y): 90 um is the compromise.
- D1/D2 halved (0.5u/20u, mirror ratio 2) to give 5 nA of the budget to the fast path; the DC trip is unchanged.
- Tried and dropped: an hv/hv sensor (steeper but wider spread: more fast_hot leak for the same typ
  arrival), a separate second shunt with its own discharge resistor (typ arrival 1.16-1.34 V), diode clamps
  on Y (one lv NMOS diode: typ arrival 1.42 V), a smaller shunt (less gate charge but more swing: worse).

## Result (schematic, benches/lim.sp)

| corner | leak075 nA | leak080 nA | i115 uA | V at 0.5 mA | toff ns | varr_max_v | vstart15_v | istart_pct |
|---|---|---|---|---|---|---|---|---|
| typ | 72.4 | 146 | 11 923 | 0.970 | 16.7 | 1.086 | 0.979 | 0.89 |
| slow_cold | 6.4 | 13.7 | 9 982 | 1.017 | 21.8 | 1.214 | 1.122 | 0.57 |
| fast_hot | 533 | 890 | 6 809 | 1.053 | 10.2 | 1.006 | 0.896 | 2.27 |
| ss + bcs, 0 C | 6.4 | 13.7 | 3 397 | 1.093 | 15.4 | 1.272 | 1.185 | 0.70 |
| ff + wcs, 70 C | 557 | 948 | 13 470 | 0.956 | 12.8 | 0.976 | 0.866 | 2.67 |

Before (cell of limiter-dynamics.md, same bench): varr_max_v 1.305 / 1.393 / 1.223 V, vstart15_v 0.604 /
0.670 / 0.530 V and istart_pct 96 / 97 / 95% at typ / slow_cold / fast_hot.
istart_pct counts the limiter's own capacitances charging too. No hysteresis (vhyst_mv within 5 uV).
The start criterion is met at every corner by the share (<= 5%); at fast_hot and ff + wcs the rail is 0.87-0.90 V
at 1.5 us: at fast_hot it passes 0.85 V at ~0.95 us, peaks at 0.925 V at 1.1 us, then sits at 0.89-0.90 V for
microseconds (Y has swung to ~0.45 V and CY's charge holds NG at ~0.37 V until it leaks off through the 12 MOhm
string): a level-triggered hold near 0.9 V there, not a slew clamp.

Whole harvester, cold start from an empty rail (benches/start.sp cut to 3.2 us, v(vout) read at 1.5 and 3 us; a
plain ngspice run at typ of a hand-written deck with build/netlists): 0 dBm: 0.976 V at 1.5 us, 0.961 V at 3 us, peak 1.000 V at
0.93 us (it was 0.656 V at 3 us with CC); +5 dBm: 0.987 V at 1.5 us, 0.972 V at 3 us, peak 1.021 V at 0.50 us
(it was 0.55 V at 2.5 us).

## Open

Since this note, RS (shunt source degeneration, limiter-loop.md) moved the slow_cold bound to 1.243 V and the
ovp arrival at slow_cold to 1.187 V; MF is twelve unit instances. The settled clamp after an arrival is in
limiter-settling.md.

- slow_cold arrival 1.214 V and ss + bcs 1.272 V on the ideal 0.5 mA step (the fast path is 25x weaker
  there); the typ leak is 72 of the 80 nA budget, and fast_hot 533 nA of 1 uA: a stronger MF buys slow_cold
  arrival with both.
- Not run: the whole-harvester ovp and gap_strong benches with this cell, mismatch (D3/MF and D1/MM),
  slow-hot and fast-cold.
