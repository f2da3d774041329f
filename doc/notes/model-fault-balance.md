# Model: the planted fault rect_uncrossed did not move the model's VOUT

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

The model's tables came from held-rail runs whose pins were driven by an ideal balanced sine (scripts/model.tcl,
model::held_deck), and the model's match step assumed the pins load the source as one differential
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

## 3. Fix

The held-rail runs that give the model's tables now drive the pins through the sens bench's own source and
L-match (benches/rfsource.sp: 25 ohm, half the inductor and half its loss in each leg, the cmim across the pins),
at eight available powers from -22 to -8 dBm and at the rails 0.65, 0.80 and 0.95 V (scripts/model.tcl,
model::held_deck). Each run gives the pins' differential amplitude and the admittance of the differential
current, (iP - iN)/2, against the differential voltage. The source's legs are equal, so its differential mode
is the model's match step exactly, and whatever common mode the stage draws acts on the tables as it acts on
the transistors.

Driven through the source, a rail reaches its own range of amplitudes (the lower rail loads the pins more), so
fk::source_cells (scripts/modellib.tcl) puts the runs on one grid of amplitudes: G and Rout at each node come
from the rails whose runs reach it. The 0.65 V rail was added because with the fault at fast_hot the
transistors settle at 0.70 V, below the old rails, where the model had no forward current at all.

A first grid rule failed and was replaced. It took the highest rail's amplitudes as the grid and carried
the other rails' straight end segments to them. At fast_hot the 0.65 V rail reaches only 0.46-0.67 V of
amplitude, against 0.65-0.78 V at 0.95 V, so its currents were carried 0.11 V past its last run, and the
nominal model read 0.457 V against the transistors' 0.940 V (hand run on the same netlists as below).
Fitting each node only on the rails whose runs reach it (fk::source_cells, tested in tests/test_model.tcl)
gives 0.9406 V. The match
step now solves its equation by secant steps; the damped fixed-point iteration did not settle on the new tables'
steeper conductance and fell back to bisection at every step (300 us of model time took about 300 s in Icarus
against 18 s now).

Hand runs of the new bench's procedures on the header and netlists that the clean-clone CI run of 9b88f1c
simulated (the stage and the limiter extracted, the other cells schematic) (its run folders build/signoff/fukar/spec/model and .../faults/rect_uncrossed_model/run/spec/model;
the transistors' figures are those of that run):

| corner | model, fault (V) | transistors, fault (V) | model, nominal (V) | transistors, nominal (V) |
|---|---|---|---|---|
| typ | 0.8424 | 0.8610 | 0.9010 | 0.9008 |
| slow_cold | 0.9553 | 0.9541 | 0.9647 | 0.9639 |
| fast_hot | 0.6841 | 0.6957 | 0.9406 | 0.9398 |

With the fault the model reads 0.684 V at fast_hot, below model_vout's 0.75 V, within 19 mV of the transistors
at every corner; nominal, within 0.8 mV. `signoff sim signoff/fukar.toml model --corner typ` on the new bench gave
0.90101 V against 0.90079 V (0.22 mV) in 440 s.

In the clean-clone CI runs of b23b7cc and of 5d66ae4 (the rail's capacitance against the rail added) the faults
check passed 3 of 3, with the same figures: with the fault the model bench gave
0.6841 V at fast_hot (transistors 0.6957 V), 0.8424 V at typ (0.8610 V) and 0.9553 V at slow_cold (0.9541 V),
so model_vout fails at fast_hot; nominal, model_agree gave 0.22, 0.81 and 0.82 mV (typ, slow_cold, fast_hot).
