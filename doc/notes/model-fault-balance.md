# Model: the planted fault rect_uncrossed does not move the model's VOUT

The fault rect_uncrossed_model applies tests/faults/rect_uncrossed.patch (MP1's gate tied to its own drain P in
the drawn stage) and expects the row model_vout (model.vout_v >= 0.75 V) to fail. It did not. Runs: the faults
check of `signoff run signoff/fukar.toml` in the clean-clone CI run of 5c11483 (build/signoff/fukar/faults/), and
two hand-made copies of held-rail decks from its run folders, described in section 2.

## 1. What failed

The table lists the model bench's figures with the fault (the model from tables of the faulted cells, and the
transistors' zero of the net current searched by the same bench), and the nominal ones of the same CI run.

| corner | model, fault (V) | transistors, fault (V) | model, nominal (V) | transistors, nominal (V) |
|---|---|---|---|---|
| typ | 0.8998 | 0.8610 | 0.8997 | 0.9008 |
| slow_cold | 0.9697 | 0.9541 | 0.9592 | 0.9639 |
| fast_hot | 0.8479 | 0.6957 | 0.9385 | 0.9398 |

The fault's sens bench (fault rect_uncrossed) gave 0.822 V at typ, 0.904 V at slow_cold and 0.697 V at
fast_hot, so the row sensitivity fails at fast_hot and that fault is caught. The model stays above 0.75 V at
every corner, so model_vout does not fail. Nominal, the model is within 1.1-4.7 mV of the transistors.

## 2. Cause

The model's tables come from held-rail runs whose pins are driven by an ideal balanced sine (scripts/model.tcl,
model::held_deck), and the model's match step assumes the pins load the source as one differential
admittance. The fault makes the stage's two halves unequal. Two copies of the model bench's held-rail decks
at typ (the sens bench's source and match, -15 dBm, 4 uA, 450 RF cycles, `.save v(rfp) v(rfn)` added),
measured over the last 38 RF cycles, show what the balanced drive hides:

| deck | rail held (V) | RFP (V peak to peak) | RFN (V peak to peak) | common mode (V peak to peak) | differential (V peak to peak) |
|---|---|---|---|---|---|
| fault | 0.8625 | 0.722 | 0.602 | 0.096 | 1.303 |
| nominal | 0.9000 | 0.659 | 0.659 | 0.020 | 1.318 |

With the fault the real source sees a common-mode current and unequal pins, which the ideal drive forces to
zero. The faulted tables give a lower pins' conductance (at 0.90 V drive and 0.80 V rail, 38.6 uS against
713 uS nominal), so the model's match step finds a higher pin amplitude than the transistors reach, and the
higher amplitude makes up for the faulted stage's lower gain and higher output resistance.

## 3. Status

Not mended. The test stays in and is listed on signoff/pending (fukar:faults:rect_uncrossed_model). A model
whose tables are taken with the real source and match at the pins, or with each pin's current read apart,
would see an unbalanced stage; neither has been built or run. The model's scheme is good for the balanced
stage it is drawn for, as the nominal agreement shows.
