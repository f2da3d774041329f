# Rectifier: a stage found latched at the operating point under mismatch

## What failed

The row sens_mismatch (`signoff sim signoff/fukar.toml sens --corner typ --samples 8`, schematic) is met, with
VOUT from 0.779 to 0.863 V over the 8 samples against 0.901 V on nominal devices. Sample 7 sets the low end. Its
run with the rail held at 0.70 V is normal (15.4 uA of surplus, 19.4 uW at the pins). With the rail held at
0.80 V it gives -4.19 uA, and only 8.7 uW reach the pins, with 65% of the available power reflected.

The waveforms of that held-rail run were saved in a copy of its deck (build/explore/latch, not committed).
Stage 1 sits with P at 0.02 V and PB at 0.70 V from the operating point to the end of the run. The node
between the stages is at 0.70 V, so stage 2 holds only 0.10 V. The RF at -15 dBm moves P by 0.13 V peak to
peak and never flips the pair.

## Cause

The four-transistor cell is a latch between VL and VH, like a memory cell. With RF off, the symmetric state
(P = PB) is an equilibrium only. On nominal devices the operating point finds it by symmetry, but with mismatch
the solver finds the latched state instead. In that state MN1 and MP2 are fully on. The pump capacitors then
pass the RF current straight into the rails, so the pins present a low impedance and reflect most of the power.
At -15 dBm the pump swing is smaller than the latch's hold. With 0.70 V across the stage, the on devices hold P
and PB firmly.

## Consequence and what stands

On the chip, only a long RF outage, with the rail held up by the bank and a light load, gives the latch time to
form. Near the symmetric point the pair is in weak inversion (tens of nS), so with about 0.8 pF on P and PB its
time constant is tens of microseconds. A 2 us gap does not latch it, and the gap bench recovers. A latched stage
lets go once the rail has fallen far enough that the RF swing overcomes it. The run with the rail held at 0.70 V
shows this: there the same sample rectifies normally.

The sensitivity figure stays conservative, because the latched run only lowers the zero of the net current.
These cases have not been run yet: a long outage followed by a -15 dBm return, under mismatch, and an
equaliser between P and PB, such as a high-value rhigh whose RF loss stays under about 0.1 uW a stage. The item
is on the pending list as rect_dc_latch.
