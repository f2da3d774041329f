# Terminal-pair scan: ngspice's warnings split the listing

## What failed

The scan was moved from a netlist parser of its own to ngspice's `listing expand`. Its first run on the ovp
bench's typ folder (`signoff sim signoff/fukar.toml ovp --corner typ`, schematic) found 33 MOS devices, while
the parser it replaced had found 35. The figure was the same (vpair_max_v 1.0218 V, VOUT to GND across the
bank's gate), but two devices were missing: the limiter's MF and the detector's MP1.

## Cause

The listing was read from ngspice's terminal output, where standard error is merged with standard output.
Model warnings printed while the circuit was set up landed in the middle of two device lines
(`n.xh.xlWarning: ...`). The reader skipped lines whose name it did not know, so those two devices were
dropped without any error.

## Fix

The deck now writes the listing to a file of its own (`listing expand > listing.txt`), so warnings cannot reach
it. Every numbered line after the title must also have a plain hierarchical name, or the scan stops with an
error. The case is kept in tests/test_pairscan.tcl (pairscan_reads_a_listing). The rerun of the same folder
found 35 devices and 48 pairs, as the parser had, with the same maximum.
