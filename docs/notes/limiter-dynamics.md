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

## Open: the physical field stop and the arrival

- Field stop (bank 200 pF fed 0.5 mA, the source stops in 10 ns): the bank falls 126-175 mV in the 1 us
  after the stop (vstop_drop_mv; 144 mV typ), to 0.83 V typ, 0.85 V slow_cold, 0.93 V fast_hot. A slow fall
  kicks SK only ~70 mV, so NG follows the rail down through CC and its 12 MOhm, not through PK.
- Arrival (bank at 0.75 V, 0.5 mA ideal source from 20 ns, 2.5 V/us): the rail peaks at 1.30 V typ,
  1.39 V slow_cold, 1.22 V fast_hot, 1.43 V ss + bcs, 1.20 V ff + wcs (varr_max_v) against the 1.2 V clamp
  row. Cause: NG must rise ~0.5 V while the rail rises ~0.3 V, more than any coupling cap gives, and MM
  (1u/20u) sources < 1 uA. Tried: CC 0.2-1 pF (1.27-1.56 V); a 1-3 pF cmim holding TAPA (1.23-1.39 V); that cmim
  with an hv PMOS booster (gate TAPA) into NG (0.97-1.24 V, but the held TAPA keeps the shunt on for
  microseconds after the field stops: the bank fell to 0.65 V at fast_hot); mirror ratio 3 with R / 3
  (1.17-1.43 V, fast_hot leak x 1.7). The whole-harvester ovp
  run, with the rectifier's own source impedance, is the judge; the bench figure is an ideal-source bound.
