# Benches: the extracted limiter made the sign-off outrun CI's two hours

## What failed

Once fukar.toml simulated the extracted limiter in place of its schematic, `.ci/run` on a clean clone did not
finish within CI's 7,200 s; the run before it, with the limiter's schematic, took 2,194 s. Read off the run
folders of that unfinished run, the whole-harvester benches each took about three times as long as before: ovp
36-38 minutes a corner, start 22-24, psens 15-19, sens 9-10, gap 8-9, and the model bench at fast_hot over 22
minutes; start_weak did not finish in its 30 minutes.

## Cause

Neither the extraction's size nor its resistors were the cause. A held-rail deck of the whole harvester (-15
dBm, 60 RF cycles, typ), run with ngspice's `rusage`, took 22 CPU seconds with the extracted limiter, of which
15 went to factoring the matrix, against 7.3 s with the limiter's schematic. The decks named no matrix solver,
so ngspice 45 as installed here used Sparse 1.3 ("Using SPARSE 1.3 as Direct Linear Solver"). The extracted
limiter's many small coupling capacitors to its long channel tracks fill the matrix in a way that makes Sparse's
factoring slow. The same deck with `.options klu` took 11.65 CPU s, 0.95 s of it factoring.

## Fix

Every configuration's `[spice] options`, and the header that the project's own scripts write (scripts/fklib.tcl,
fk::header), now name `klu`. The sens bench at typ with KLU printed vout_v = 0.900 V, as before. No bench runs
`.noise`, which KLU does not serve in ngspice 45. start_weak was given 60 minutes and gap_strong 40, the time
limits being counts of a run's own minutes and not a target.

The power-good bench's mismatch stops (doc/notes/pgood-stall.md) were all found with Sparse 1.3, the solver
then in use; its row "option sparse" named the same solver as its reference.

With KLU the bank bench's DC leakage at typ reads -0.0 nA (bank_leak), where Sparse 1.3 read 6.4e-6 nA: both
are below what the solver resolves, as doc/notes/bank-choice.md says of the bank's leakage.

## Result

With KLU the clean-clone `.ci/run` of 5c11483 took 5352 s, alone on the machine's 8 cores; each whole-harvester
run took about two thirds of its time under Sparse (ovp at typ 1407 s against 36-38 minutes). The figures are
in doc/ci-time.md.
