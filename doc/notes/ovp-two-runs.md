# Bench: the ovp deck lost its first run's maximum

## What failed

The first full run of benches/ovp.sp (`signoff sim signoff/fukar.toml ovp --corner typ`) gave no figure. The
log showed `Error: RHS "vmax_a" invalid` and `&vout_max_v: no such variable`, and the rows clamp and stress
were not measured.

## Cause

A `meas` result is a vector of the plot that is current when it runs. The second `tran` (the empty-rail run)
makes a new plot, so vmax_a, measured on the arrival run, was gone when the deck took the higher of the two.
If the deck had computed the maximum after both runs from the last plot alone, it would have judged only the
empty-rail run. While building the pair scan, a trial deck that did this printed 6.6 mV for a run that had reached
0.58 V.

## Fix

The deck keeps the arrival run's maximum in a shell variable (`set vmaxa = "$&vmax_a"`) before the second
analysis, and compares against it after. Each run also writes its own raw file (ovp_a.raw, ovp_b.raw), and the
pair scan (scripts/pairscan.tcl) takes its maximum over both files.
