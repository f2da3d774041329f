# Storage bank: thin-oxide gate leaks, thick-oxide gate with cmim above

## What failed

A bank of lv MOS gate cannot meet the bank's 20 nA budget at typ. Each candidate below is 15,000 um2
(about 100 pF of 2.2 nm oxide), in inversion at a 0.75 V rail, from `signoff sim signoff/fukar.toml
bank_choice --corner C` (benches/bank_choice.sp, schematic):

| corner | lv PMOS | lv NMOS | hv NMOS |
|---|---|---|---|
| typ | 174 nA | 445 nA | 0 (the hv model has no gate current) |
| slow_cold | 52 nA | 91 nA | 0 |
| fast_hot | 617 nA | 2410 nA | 0 |

A 200 pF bank needs about twice these areas, so lv PMOS would draw about 350 nA at typ: more than the whole IP's
300 nA quiescent limit.

## Cause

Direct tunnelling through the 2.2 nm lv gate oxide. The kit's models carry it, with holes (PMOS) well below
electrons (NMOS) but still far over budget (review R9).

## Fix

fk_bank is 44,000 um2 of sg13_hv_nmos gate (6.9 nm, no tunnelling in the model), with 43,200 um2 of cap_cmim
stacked on the same footprint. The bank deck (benches/bank.sp) measures it:
- leakage: about 6e-15 A at 0.75 V, the solver's floor, at all three corners;
- effective capacitance between 0.69 and 0.75 V: 228 pF typ, 220 pF slow_cold, 234 pF fast_hot, against the
  200 pF that C = I t / dV asks.

It uses two instances with m= (44 and 12). Their sum is checked by the printed capacitance.

Three other options were weighed, none of them simulated here:
- The thick-oxide varactor sg13_hv_svaricap gives at most ~0.7 pF an instance. That would take hundreds of
  instances, and every RF bench would pay for them in simulation time.
- A MOS gate's channel charges through its length, so the hv gate (L = 5 um) follows the slow gap but not the
  915 MHz ripple.
- The cmim part (58-71 pF over the passives' corners) carries the RF ripple.
