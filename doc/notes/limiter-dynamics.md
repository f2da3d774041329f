# Limiter dynamics: turn-off when a field stops, and the arrival of a field

Schematic figures from benches/lim.sp (limiter alone), run as in limiter-window.md.

## Turn-off: what failed, cause, fix

Without a kick (an earlier sizing: 9 MOhm, pull-down source at GND, 1 pF cmims from VOUT to NG and from
TAPA to GND), the review's case (rail held where the shunt sinks 0.5 mA, stepped to 0.75 V in 10 ns) left
31 uA flowing 100 ns after the step and 15 uA after 1 us at typ, still > 5 uA at 2 us: NG is a ~10 MOhm node
with ~1.3 pF on it (tau > 10 us), and at typ the step is only ~0.2 V (clamp at 0.92-0.97 V), so coupling
alone cannot take NG down the shunt's two decades. The old bench also read the source current
through the edge, where displacement current cancels the shunt's, and altered a PWL that the source did not
have; it now judges |I(VOUT)| and takes the last instant it is >= 5 uA.
Fix: PK's source (SK) is kicked below GND through CK (3 pF) when the rail falls, RK (0.6 MOhm) returns it;
PK then empties NG in a few ns. toff is 10.0-12.1 ns and |I| 100 ns after the step 0.10-0.43 uA at all
five corners (the edge itself lasts 10 ns).

## The physical field stop and the arrival

- Field stop (bank 200 pF fed 0.5 mA, the source stops in 10 ns): with the cell of limiter-arrival.md the bank
  falls 94 mV typ, 157 mV slow_cold, 96 mV fast_hot in the 1 us after the stop (vstop_drop_mv); it was
  126-175 mV with CC (a slow fall kicks SK only ~70 mV, so NG then followed the rail down through CC and its
  12 MOhm, not through PK).
- Arrival (bank at 0.75 V, 0.5 mA ideal source from 20 ns, 2.5 V/us): with CC the rail peaked at 1.30 V typ,
  1.39 V slow_cold, 1.22 V fast_hot, 1.43 V ss + bcs, 1.20 V ff + wcs (varr_max_v), and CC made the limiter
  a slew-rate clamp that held a cold start near 0.6 V. Tried then: CC 0.2-1 pF (1.27-1.56 V); a 1-3 pF cmim
  holding TAPA (1.23-1.39 V); that cmim with an hv PMOS booster (gate TAPA) into NG (0.97-1.24 V, but the
  held TAPA kept the shunt on for microseconds after the field stopped: the bank fell to 0.65 V at
  fast_hot); mirror ratio 3 with R / 3 (1.17-1.43 V, fast_hot leak x 1.7). The fix, an AC-coupled fast path
  in place of CC, is in limiter-arrival.md: 1.086 V typ, 1.214 V slow_cold, 1.006 V fast_hot, no slew clamp.
  The whole-harvester ovp run, with the rectifier's own source impedance, is the judge; the bench figure is
  an ideal-source bound.
- Turn-off with the new cell: toff 16.7 ns typ, 21.8 ns slow_cold, 10.2 ns fast_hot (CY's charge leaves NG
  through PK too); |I| 100 ns after the step 0.39 / 0.84 / 0.35 uA.
