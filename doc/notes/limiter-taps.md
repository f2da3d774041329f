# Limiter taps: straps that removed the clamp, redefined as stated steps

Schematic figures (ngspice, kit models), limiter alone. Run: `signoff sim signoff/fukar.toml lim_taps --corner typ`
(benches/lim_taps.sp, six copies of the limiter, one for each strap).

## 1. What failed

In the first cut, TAPA was the midpoint of the sense diodes and TAPB a point on the rhigh string (review L2, typ).
TAPA to GND took 4 uA at 0.454 V, so a loaded harvester never reached power-good. TAPB to TAPA took 0.5 mA at
0.681 V. TAPB to GND lifted the 0.5 mA point to 1.009 V. TAPA to VOUT turned the DC path off, which removed the
clamp.

## 2. Cause

Both pins were nodes of the sense path itself. A strap to a rail forces a node that the clamp level depends on
exponentially, so any strap either removes the clamp or moves it by hundreds of millivolts.

## 3. Fix

The pins now drive two small parts beside the sense path:

- TAPA is the source of MA, a mirror unit 0.2 um wide (D1 is 0.5 um) with its gate on the sense midpoint M and
  its n-well at VOUT. With TAPA at VOUT, MA adds its copy to MM's, so the clamp is lower. With TAPA open or at GND, MA has
  no supply and is off.
- TAPB is the gate of MT, which shorts RT (500 um of the 4000 um string). With TAPB at VOUT the string is 12.5 %
  shorter, so the clamp is higher. PT and PA, NMOS devices with their gates at GND, hold TAPB and TAPA low when they are open.

No strap reaches NG, the shunt's gate or the sense diodes directly, so none can remove the clamp or pull the rail
down.

## 4. Result (typ, limiter alone)

Clamp level is the rail at which the copy sinks 0.5 mA. Arrival is the lim bound (an ideal 0.5 mA step on
200 pF at 0.75 V).

| strap | clamp level | step | leak at 0.75 V | arrival |
|---|---|---|---|---|
| open (default) | 1.006 V | 0 | 73.9 nA | 1.114 V |
| TAPA to GND | 1.006 V | +0.02 mV | 73.9 nA | 1.114 V |
| TAPA to VOUT | 0.971 V | -35.1 mV | 78.0 nA | 1.110 V |
| TAPB to GND | 1.006 V | 0 | 73.9 nA | 1.114 V |
| TAPB to VOUT | 1.026 V | +19.8 mV | 73.8 nA | 1.114 V |
| TAPA to TAPB | 1.006 V | +0.02 mV | 73.9 nA | 1.114 V |

Only the two straps to VOUT step the clamp by a useful amount. The straps to GND, and TAPA to TAPB, leave it
within 0.1 mV. Each strap has rows at typ in signoff/fukar.toml (lim_tap_*). The strap TAPA to VOUT leaves 2 nA of
the 80 nA leak budget, because the default already takes 73.9 nA (review L3).

## 5. Not run

The straps on the whole harvester (ovp, gap_strong, sens) and at corners other than typ.

## 6. A strap that forward-biased a junction

In the first try MA's n-well was at TAPA too. TAPA to GND then put MA's drain junction (at NG, ~0.45 V) forward
on the grounded well, which pulled NG down. The clamp rose by 35.9 mV with TAPA at GND and by 19.6 mV with TAPA
to TAPB (the well's current lifted TAPB and so MT's gate). With the n-well at VOUT every junction of MA stays
reverse-biased, and both straps move the clamp by 0.02 mV.

## 7. A floating tap pin

With TAPA open and no pull-down, TAPA floated to 0.42 V at ff with wcs passives, 70 C, with the rail at 0.86 V.
MA still carried nothing measurable, but the pin's open state was not defined. PA (lv NMOS 0.3 um / 1 um, gate at
GND) now holds it at GND. The lim, lim_loop and lim_taps figures at typ, slow_cold and fast_hot moved by less
than 0.5 degrees and 0.1 nA with it.
