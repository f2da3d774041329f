# Rectifier: a stage found latched at the operating point under mismatch

## What failed

The first run of the row sens_mismatch (`signoff sim signoff/fukar.toml sens --corner typ --samples 8`,
schematic) met the row, but 7 of the 8 samples read 0.779 V against 0.901 V on nominal devices (sample 4 read
0.863 V). Sample 7's run with the rail held at 0.70 V is normal (15.4 uA of surplus, 19.4 uW at the pins). With
the rail held at 0.80 V it gives -4.19 uA, and only 8.7 uW reach the pins, with 65% of the available power
reflected.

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

## Fix of the benches

The warm benches start from an operating point with the rail held. The state they stand for is the rectifier
switching under RF, where P and PB of each stage swing about the middle of the stage's span. benches/rectstate.sp,
which benches/harness.sp includes, gives that state to the solver as .nodeset values (P and PB at a quarter and
three quarters of the rail, the node between the stages at half). Sample 7's run held at 0.80 V then gives
14.42 uA of surplus and 19.28 uW at the pins (14.41 uA on nominal devices), and P swings 0.53 V peak to peak. The
rerun of sens_mismatch gives 0.9003 to 0.9006 V over the 8 samples. The nominal figures are unchanged: sens
0.9005 V and start 0.9524 V at typ (`signoff sim signoff/fukar.toml start --corner typ`).

## The latch in operation

A long RF outage gives the latch time to form on the chip too. benches/outage.sp holds the rail at 0.80 V with
-15 dBm on until 200 ns, stops the RF from 2 to 32 us with no load, then lets -15 dBm return with the 4 uA load
on. It is a recorded run with no row (`signoff sim signoff/fukar.toml outage --corner typ --samples 8`,
schematic). In all 8 samples both stages latch during the outage: |P - PB| at its end is 447-511 mV in stage 1
and 314-382 mV in stage 2, with the rail at 0.824-0.830 V. All 8 recover when the field returns. Over the last
0.5 us of the run the rail is 0.907-0.914 V under 4 uA, and PG/VOUT is at least 0.907. A first copy of the deck
ran sample 7 alone with a 100 us outage (rail 0.766 V at its end) and recovered the same way.

So a stage latched with about 0.4-0.5 V across it is flipped back by -15 dBm. The latched operating point of the
held-rail benches (0.70 V across stage 1) is deeper than anything an outage produced. Not run: a return at a
weaker field than -15 dBm, and the other corners.
