# Limiter: the clamp level after an arrival, and the gate drives tried for it (open)

Schematic figures (ngspice, kit models). Whole-harvester runs: `signoff sim signoff/fukar.toml B --corner C`.
Limiter-alone sizing runs: hand-written copies of the cell under build/, run with the benches lim.sp and
lim_loop.sp and a DC deck, at typ, slow_cold, fast_hot and the two crossings (ss with bcs passives at 0 C,
ff with wcs passives at 70 C).

## 1. What fails

After a +5 dBm field arrives, the rail settles well above the limiter's DC clamp level for microseconds.

| run, slow_cold | rail | limiter's DC level at the rectifier's ~0.36 mA |
|---|---|---|
| ovp, arrival run, at 3 us (vend_a_v) | 1.135 V | ~1.03 V |
| gap_strong, average over 1.7-2 us (vclamp_v) | 1.139 V | ~1.03 V |

The cell as it was (before RS, limiter-loop.md) showed the same effect: 1.12 V at 2 us and 1.08 V at 5.4 us in
the ovp arrival run. The row clamp_settled (ovp.vend_v, at most 1.10 V; ovp_arr.vend_v before the ovp bench printed it) records it.

## 2. Cause

The fast path reaches NG through CY. After the arrival's peak the rail falls back, Y falls with it (Y is near the
rail at the clamp), and CY pulls NG below its DC level. NG returns only through the 11 MOhm string, with
CY and the shunt's gate on it: a time constant of ~5 us. Until then the shunt needs a higher rail to sink the
rectifier's current. The fast path's coupling is level-blind, so the clamp level depends on the path the rail took.

## 3. What was tried

Every alternative was a gate drive with a low-impedance NG and a DC-coupled loop, so that no coupling
capacitor holds charge. Each was run with lim, lim_loop and the DC deck at the five corners.

1. The sense current mirrored straight into an NMOS diode at NG, which the shunt mirrors (NG at 1/gm above the
   knee). At the 1 mA point NG settles in ~1 ns, but the clamp follows the sense current linearly (~150 mV a
   decade): 10 uA at 0.98 V and 100 uA at 1.17 V at typ with 33 nA of leak. The window cannot hold.
2. Two stages: the sense current into a small rhigh node X (1.5-3 MOhm, ~5 fF), a degenerated common-source
   NMOS, a PMOS mirror and an NMOS diode at NG. The phase margin was 44-69 degrees and the clamp sharp (10 uA to
   0.36 mA in ~120 mV at typ). However, X cannot carry PK's off-state compensation, because the width that would be needed
   (~100 um) puts ~100 fF on X. The trip then spreads with the corners: 10 uA at 0.62 V at fast_hot and 1.04 V
   at ss with bcs passives, and the leak is 190 uA at 0.75 V at fast_hot.
3. The same two stages behind the present DC path (11 MOhm and PK on X). The trip spread was good (0.85-1.06 V at
   10 uA over the five corners), but X's pole at ~0.5 MHz gave a phase margin of about 0 degrees.
4. Case 3 with the fast path coupled into X (CY 0.15 pF) and the kick on PK's source. The phase margin was
   50-55 degrees and toff 24-40 ns. The arrival was weaker: the lim bound reached 1.31 V at slow_cold, and ovp
   at slow_cold peaked at 1.245 V with the rail at 1.13 V at 3 us. The chain starts at nA, so it wakes slowly.
5. The sense diodes as lv NMOS, to raise the stack's threshold by body effect. The lv NMOS threshold is too low,
   and the stack conducts ~0.3 mA at 0.75 V.

The present DC path plus fast path was therefore kept, with RS for the phase margin (limiter-loop.md).

## 4. The trip and rhigh's sheet resistance

The DC trip is set where the mirror's copy times the string reaches the shunt's threshold. Part of it rests on
PK's off-state current, which does not depend on the string. At the slow corners PK carries little, so the trip
rests on the string. It moves with rhigh's sheet resistance (1020 ohm/sq bcs against 1700 wcs) by the sense
stack's voltage per e-fold of current times ln(1.67). The stack is in moderate inversion (0.5 um / 20 um at
20-60 nA, ~140 mV an e-fold), so the step is ~70 mV. Measured, at 0.5 mA (lim, the drawn cell extracted): 1.056 V at slow_cold (CI)
against 1.131 V at ss with bcs passives (make crossings, since replaced by signoff/crossings.toml, on the cells of that time), a step of 75 mV. There the ovp
bench's rail peaks at 1.262 V (arrival 1.247 V, from empty 1.262 V), against 1.243 V for the cell before RS. The trip therefore still depends on the sheet
resistance. Weak inversion would halve the step, but two lv PMOS diodes near 0.47 V each are in moderate
inversion whatever their W/L (section 3, case 5, and the sweeps of limiter-window.md).

## 5. Open

- A gate drive that settles within ~0.5 us after an arrival and keeps the window at every corner.
- A trip independent of rhigh's sheet resistance.
- The single D3 that MF copies 12:1 (review L1). D3 in two units with MF in 24 raised the typ leak to 100 nA, and
  D3 in two units with MF in 14 gave 1.226 V on the ovp arrival at slow_cold.
