# Build: fk_pgood did not netlist

## What failed

`make netlists` stopped at fk_pgood. xschem exited with code 10, even though it had written a netlist; the
other three leaves built.

## Cause

The symbol cells/fk_pgood.sym declared the pin PG as `dir=out`, while the schematic's port for PG is an
iopin (inout). xschem reported the mismatch only through its exit code.

## Fix

PG is `dir=inout` in the symbol, like every other port of the project's leaves. The Makefile still treats any
non-zero exit from xschem as a failed build, and it checks that the netlist has its `.subckt` line.
