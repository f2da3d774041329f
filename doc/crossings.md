# The crossings of the specification's ranges

## 1. Corners

The sign-off's corners pair the slow process with the wcs passives at 0 C (slow_cold) and the fast process with
the bcs passives at 70 C (fast_hot). The specification's ranges also hold their crossings, which
signoff/crossings.corners.toml names with the slow process at the hot end:

| crossing | process | temperature | resistors, capacitors, HBTs | what it stresses |
|---|---|---|---|---|
| ss_bcs_cold | ss | 0 C | bcs | the highest MOS thresholds with the lowest rhigh sheet resistance: the limiter's DC path, whose copy current flows in the string, sets the clamp there |
| ff_wcs_hot | ff | 70 C | wcs | the lowest thresholds with the highest rhigh: leakage, the cold start's share, the loop's phase margin |
| ss_wcs_hot | ss | 70 C | wcs | the slow process hot: the limiter's comparator balances highest there (0.96 V), and the clamp answers an arrival on a resting rail latest |

## 2. Rows

signoff/crossings.toml (kind models, in CI) runs the limiter's short benches and the harvester's overvoltage
bench at the three crossings, with the drawn stage and limiter extracted and the bank and the detector on their
schematics, nominal devices, and holds them to the rows that the sign-off's corners hold them to:

- the harvester: crossing_clamp and crossing_stress (bench ovp, the specification's clamp and stress rows);
- the limiter alone: crossing_stability (lim_loop), crossing_lim_leak075, crossing_lim_leak080,
  crossing_lim_sink, crossing_lim_trip, crossing_lim_toff, crossing_lim_start and crossing_lim_arrival (lim).

Every figure is in doc/datasheet.md, section 4 (rows crossing_*, written by `tclsh scripts/results.tcl` from
the CI run), with the run that made it. A row not met is on signoff/pending with its figure and reason.

## 3. The other blocks (recorded runs)

The other blocks' shortest benches are benches of the same configuration with no rows, so CI does not run them:
`signoff sim signoff/crossings.toml sens rect5 bank pgstart --corner ss_bcs_cold,ff_wcs_hot`. They were rows in
the clean-clone CI run of commit 5080cf5, whose figures are below (stage and limiter extracted), each against the
bound that the corners' row holds it to. They were not run at ss_wcs_hot. The limiter has changed since
(doc/notes/limiter-comparator.md, section 7). They cost about 760 s of that run's run-seconds, and CI took
4,520 s against its 2,700 s budget, so they left CI.

| figure | bound (row at the corners) | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|
| sens.vout_v: VOUT at 4 uA with -15 dBm available | >= 0.75 V (sensitivity) | 1.0046 V | 0.8899 V |
| rect5.irect_ua115: rectifier alone at +5 dBm into 1.15 V | <= 500 uA (lim_vs_rect5) | 397.1 uA | 331.2 uA |
| bank.ceff_pf: the bank's charge per volt, 0.69 to 0.75 V | >= 200 pF (bank_ceff) | 207.3 pF | 246.7 pF |
| pgstart.rise_v: power-good's rise on a ramped rail | 0.52 to 0.70 V (pg_start) | 0.6520 V | 0.6651 V |
