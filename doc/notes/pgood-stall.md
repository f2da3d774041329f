# fk_pgood: the "timestep too small" stall while PG switches (still open)

What failed: 1-4 of the 90 mismatch runs of the pg bench (30 samples x typ, slow_cold, fast_hot) stop with
`doAnalyses: TRAN: Timestep too small ... trouble with node "xdut.n1"`, at either PG edge and either rate.
The rows pg_rise and pg_hyst then have no value. The schematic is not changed yet. This note says what was
found. All runs are plain ngspice decks built from the pg bench's own run.sp, so the corner, seed and options
match signoff's. Rates are failed runs out of 300 typ samples (seeds 1-300), unless a corner is named.

## Found

- **N1 is not the cause.** ngspice names the first node in its node list that fails the convergence test,
  and N1 is listed first. With MH moved to the top of the netlist, the same failures name `xdut.x`
  (4 of 90, same rate).
- **The solution turns to NaN.** After the stop, `show all` gives NaN for every device's currents, voltages
  and capacitances. Up to the last accepted point the waveform is smooth. A re-run of typ sample 3 with a
  2 ns maximum step passes the same instant: PG falls at 0.25 V/us, X crawls at a few mV/us. So one Newton
  iterate reaches a point where a device evaluates to NaN, and every shorter retry starts from that
  poisoned iterate. This explains why no tolerance helped.
- **The regenerative loop is needed for the stall.** The same cell without its hysteresis feedback
  (comparator and inverter only) stalls 0 of 300. With feedback, every form tried stalls. None of these is
  involved: the storage bank (an ideal 1 nF in its place: 10 of 300), the sensor's sg13g2_inv_1 (a 3 fF load
  in its place: 5 of 300), or PSP's induced gate-noise branch (swign = 0 in a model copy: 7 of 300).
- DC and fast transients of single lv/hv devices at up to +-1e4 V gave no NaN. The device and bias that
  give the NaN were not found.

## Tried (circuit), none removed it

| variant | stalls |
|---|---|
| first cut (divider switched by MS) | 7/300 (4/90 over 3 corners) |
| fixed k = 2/5 (5 diodes); hysteresis by the mirror ratio: MP2 1 of 3 units always, 2 units switched in by PG (PMOS in series, drain side) | 7/300; 4/90 |
| same, 10 fF on X and PG (slower loop) | 12/300 |
| same, comparator polarity swapped and two inverters, switch driven by the inner inverter | 17/300 |
| Allen-Holberg cross-coupled load (beta 1.6) plus a single-ended output stage and inverter | 1/30 |

The mirror-ratio variant has no switched divider, and its thresholds hold. At typ sample 3: rise 0.632 V,
hysteresis 68/67 mV at 1/0.1 mV/us. At slow_cold, all 30 samples ran: rise 0.586-0.634 V, hysteresis
58-74 mV. It does not stall less, so it was not put into the schematic.

## Next

Find the device that first returns NaN: save every iterate around the stall of typ sample 20 (mirror
variant, 8.839 ms). A build of ngspice that stops on the first non-finite matrix entry would show it. If it
is a model fault outside the circuit, the item goes to `signoff/pending` with a `tool:` reason.
