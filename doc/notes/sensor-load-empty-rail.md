# Bench: the sensor load drew current from an empty rail

## What failed

The first run of the start bench (`signoff sim signoff/fukar.toml start --corner typ`, schematic) had not
finished after 12 minutes of CPU for 3 us of simulated time; sens had taken 22 s for 900 RF cycles. Its initial
operating point put VOUT at -0.59 V and fk_pgood's divider nodes down to -0.49 V, with no RF applied.

## Cause

The bench's load benches/sensor.sp (a B-source) switched the 4 uA on by PG through
0.5 (1 + tanh((PG - VOUT/2) / 20 mV)). With PG = VOUT = 0 that gives one half, so the load drew 2 uA out of an empty
rail. The only thing that could supply it was the forward junctions, so the rail went negative, and the solver
crawled through the junctions' exponentials.

## Fix

A real sensor draws nothing from an empty rail. The load now also fades in with the rail, through
tanh(max(VOUT, 0) / 20 mV): it is zero at 0 V and full above ~60 mV. An empty rail is then a solution of the
operating point (every node at 0 V). The start benches take the same factor into their printed load share.
After the fix, 4 us of start at 0 dBm runs in about 6 minutes of one core (doc/ci-time.md).
