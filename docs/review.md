# Design review table

This table covers the review findings R1 to R10 and the cases C1 to C3 of the second review. Each row names
the run that shows the finding and what that run showed. All figures come from the **schematic**, with the
kit's models in ngspice, unless the row says otherwise. "CI run" means `signoff run signoff/fukar.toml`, as
`.ci/run` calls it; its figures are in `build/signoff/fukar/report.json`. "sim" means
`signoff sim signoff/fukar.toml BENCH --corner C`.

| finding | run | what it showed |
|---|---|---|
REVIEW-ROWS

## R1: the limiter's window, per corner

WINDOW-TABLE

## Cases of the second review

SECOND-REVIEW
