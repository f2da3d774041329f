# Model: errors at -20 dBm and in the cold start

The long sweeps (`make sweeps`, scripts/sweeps.tcl, record doc/sweeps.md, typ, nominal devices, the stage and the
limiter extracted) check the real-number model against transistor runs. From -15 to +5 dBm and at 868 and
960 MHz the model is within 4.5 mV of the transistors at 4 uA, and over a 2 us gap within 1.1 mV. Two checks
are much further off. Neither is a row of the specification (model_agree is judged at -15 dBm), and neither
has been mended.

## 1. VOUT at -20 dBm and 4 uA: 97.6 mV low

The model gives 0.649 V against the transistors' 0.747 V. The transistors' search (build/sweeps/sens_p-20)
shows why a small error matters there: the net rail current is +0.71 uA at 0.65 V, +0.40 uA at 0.70 V and
-0.03 uA at 0.75 V, about 7.5 uA per volt. An error of 0.7 uA in the model's current, 17% of the 4 uA load,
moves VOUT by 0.1 V. From -15 dBm up the limiter sets the zero, where the net current changes by tens of uA
per 10 mV (-15 dBm: +0.84 uA at 0.900 V, -5.8 uA at 0.906 V), so the same error moves VOUT by under 1 mV. Which
table entry carries the model's current error at -20 dBm was not traced.

## 2. Cold start at -15 dBm: PG 1.06 us late, the rail 83 mV low at 8 us

The two rails agree up to about 1 us (0.15 V); after that the model charges more slowly (doc/coldstart.png).
The model integrates onto one capacitance, the bank's effective value between 0.69 and 0.75 V. The bank is
mostly thick-oxide NMOS gate (doc/notes/bank-choice.md), whose capacitance is lower below its threshold, so a
constant value makes the model's early rail slow. This cause is a reading of the curves and of the bank's
build; it has not been checked by a run of the bank's capacitance against voltage. A table of the rail's
capacitance against VOUT would be the fix.
