# The crossings of the specification's ranges

The sign-off's corners pair the slow process with the wcs passives at 0 C (slow_cold) and the fast process with
the bcs passives at 70 C (fast_hot). The specification's ranges also hold their crossings, which
signoff/crossings.corners.toml names:

| crossing | process | temperature | resistors, capacitors, HBTs | what it stresses |
|---|---|---|---|---|
| ss_bcs_cold | ss | 0 C | bcs | the highest MOS thresholds with the lowest rhigh sheet resistance: the limiter's DC path, whose copy current flows in the string, sets the clamp there |
| ff_wcs_hot | ff | 70 C | wcs | the lowest thresholds with the highest rhigh: leakage, the cold start's share, the loop's phase margin |

signoff/crossings.toml (kind models, in CI) runs each block's shortest bench and the harvester's overvoltage
bench at both crossings, with the drawn stage and limiter extracted and the bank and the detector on their
schematics, nominal devices, and holds them to the rows that the
sign-off's corners hold them to:

- the harvester: crossing_clamp and crossing_stress (bench ovp, the specification's clamp and stress rows) and
  crossing_sensitivity (bench sens);
- the limiter alone: crossing_stability (lim_loop), crossing_lim_leak075, crossing_lim_leak080,
  crossing_lim_sink, crossing_lim_trip, crossing_lim_toff, crossing_lim_start and crossing_lim_arrival (lim);
- the rectifier alone at +5 dBm: crossing_lim_vs_rect5 (rect5); the bank: crossing_bank_ceff (bank);
  power-good: crossing_pg_start (pgstart).

Every figure is in doc/datasheet.md, section 4 (rows crossing_*, written by `tclsh scripts/results.tcl` from
the CI run), with the run that made it. A row not met is on signoff/pending with its figure and reason.
