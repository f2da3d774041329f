# Limiter layout (fk_limiter)

The limiter is drawn by `layout/fk_limiter.tcl`, a Magic Tcl script that places the kit's devices with Magic's
IHP generators and wires them by painting. `make layout` writes `build/layout/fk_limiter.gds` and `.mag`, and
`scripts/res_marks.py` then adds the resistor marks that Magic leaves out (section 5). The figures below come
from `signoff run signoff/fk_limiter.toml`, `signoff extract signoff/fk_limiter.toml fk_limiter` and
`signoff sim` on the extracted cell, unless a line says otherwise. The rhigh array was first drawn in units of
50 um and is now drawn in units of 100 um (sections 2 and 4). Where a figure belongs to the first array, its line says
so.

## 1. Floor plan

The cell is 129.4 um x 140.3 um (18147 um2, fk_limiter.area_um2). It has three bands, from the bottom:

- the device row, inside a substrate tap ring at GND: the mirror array with D2 below it, the hv array (D3,
  MF1-MF12) with D4 beside it, PB, MS with RS, PY, PK, and the tap devices MT, PT and PA;
- a channel of ten Metal3 tracks (VOUT, SK, TAPA, TH, GND, Y, NG, SB, ST, TAPB from the bottom), 1.4 um apart,
  which carries every net between the blocks. Each track spans only its drops. The ports VOUT, GND, TAPA and
  TAPB are labelled at the left ends of their tracks;
- the rhigh array inside its own substrate tap ring at the left, and the capacitors to its right: CK as four
  22.35 um cmim units in a square, CY and CT stacked to its right.

The array of 100 um units is 104.8 um tall and 49.6 um wide with its ring. With the first array of 50 um units
the cell was 170.4 um x 90.3 um (15382 um2). The new cell is 50.0 um taller and 41.0 um narrower, because the
capacitors moved 44.1 um to the left with the array's right edge. The width is now set by the device row's
ring, and the area above the capacitors (about 75 um x 55 um) is empty.

Every terminal reaches its track by a vertical Metal2 drop with a Via2. The capacitor plates reach theirs by
Metal4 with a Via3. A top plate leaves its cap through a TopMetal1 tab, TopVia1 onto a Metal5 island and Via4,
as in the rectifier stage. A bottom plate leaves through a Metal5 tab with its Via4 2.2 um from the MIM.

## 2. Devices and matching

The table lists how each group of the schematic is drawn.

| schematic | drawn |
|---|---|
| D1, MM1, MM2, MA (lv PMOS 20 um long) | one column of single-finger units, 1.6 um apart, in one n-well at VOUT: dummy, MA, MM2, D1, MM1, dummy |
| D2 | one unit of the same size in its own n-well at M, below the column |
| D3, MF1-MF12 (hv PMOS 1 um / 0.45 um) | one row of 15 single-finger units, 1.8 um apart, in one n-well at VOUT: dummy, MF x 6, D3, MF x 6, dummy |
| D4 | own n-well at TH |
| R1A, R1, RT, R2, RY, RK (rhigh 0.5 um) | one array of 48 units of 100 um (45 and three dummies), 0.98 um apart, joined in series by Metal1 at alternate ends |
| CK | four 22.35 um cmim units, bottom plates abutted, top plates joined in TopMetal1 |
| CY, CT | one cmim each |
| MS, PB, PY, PK | one generator device each, with the schematic's fingers; sources on even diffusions |
| RS | one rppd |

MM1 and MM2 sit on either side of D1, so their centroid is D1's. MA, the tap unit, sits next to MM2. In the hv
row D3 is the middle unit with six MF units on each side. The dummies of both arrays have every terminal at
VOUT, so the sign-off's LVS drops them.

The rhigh array holds a dummy unit (both ends at GND) at each end and one between the string and RY. Units 1 to
40 form the string from GND: R2 (units 1-10), RT (11-15), R1 (16-39) and R1A (40). RY is units 42-44 and RK is
units 45-46. The unit of 100 um is the longest length that divides every resistor (100, 2400, 500, 1000, 300 and
200 um). Every unit has the same width, length, orientation and pitch, and every unit of the string and of RY
and RK has a unit on each side, so the taps divide the string in ratios of whole units. The string's GND end,
ST, NG, Y, SK and RK's GND end fall on the bottom ends, next to the channel. RT has five units, so SB falls on the top joint of
units 15 and 16. Metal1 rises from that joint to a Via1 inside the ring. A Metal2 wire then runs left above the
top heads, crosses the ring, and drops outside it to the SB track, so it passes over no resistor body. RY's
three units end at the top, where its GND end joins the ring. The schematic keeps one instance for each
resistor, because the sign-off's LVS merges series resistors before it compares sizes. The lim figures in
section 7 show that neither unit length moves the clamp level.

## 3. Extracted loads

The schematic's estimated loads (C1-C9, the kit's cparasitic) were removed, because the extraction supplies the
real ones. The table compares the extracted capacitance of each net (the sum over all its coupling terms, from
`signoff extract`) with the estimate that it replaces, for the first cut (full-width tracks in the order GND,
VOUT, TAPA, TAPB, ST, SB, SK, TH, Y, NG), the cell with the tracks reordered and cut (50 um units) and the
present cell (100 um units). The extracted wiring totals 819 fF in the first cut, 764 fF with 50 um units and
776 fF with 100 um units (fk_limiter.wiring_fF). SB and ST had no estimate, and their first-cut figures were
not recorded.

| net | estimate (fF) | first cut (fF) | 50 um units (fF) | 100 um units (fF) |
|---|---|---|---|---|
| NG | 5 | 37.4 | 32.4 | 29.0 |
| M | 3 | 25.9 | 25.9 | 25.9 |
| SK | 3 | 43.9 | 27.0 | 32.2 |
| VOUT | 90 (CK's bottom plate) | 113.8 | 99.8 | 98.7 |
| TH | 3 | 60.4 | 50.6 | 46.6 |
| Y | 13 | 50.2 | 40.8 | 37.9 |
| SS | 5 | 8.5 | 8.5 | 8.5 |
| TAPA, TAPB | 3, 3 | 24.6, 25.5 | 15.3, 7.3 | 15.9, 6.9 |
| SB | none | not recorded | 14.5 | 26.8 |
| ST | none | not recorded | 13.3 | 14.9 |

The internal nets carry 3 to 17 times their estimates. With 50 um units TH couples 20.5 fF to VOUT and 18.8 fF
to GND, and Y 21.5 fF to GND. TH's coupling to VOUT stays after the track change, so it lies in the hv array and
around PB rather than in the channel; it was not traced further. With 100 um units the capacitors sit 44.1 um
further left, so the tracks of TH, NG and Y end earlier: TH has 15.2 fF to GND, NG 10.8 fF (from 12.7 fF), and
NG couples 5.3 fF to Y (from 6.5 fF). SB gains 10.3 fF to GND on its wire around the array, and SK gains
5.1 fF.

## 4. Simulation cost

Every extracted device is evaluated at every RF time step, so the string's units were made as long as the
resistors' lengths allow. The table gives the extracted limiter's contents (`signoff extract`, the netlist
that the benches simulate) for both arrays.

| count | 50 um units | 100 um units |
|---|---|---|
| rhigh instances (dummies included) | 93 | 48 |
| MOS instances | 57 | 57 |
| parasitic capacitors | 695 | 395 |
| resistor bodies as nets of their own (RS's included) | 94 | 49 |
| netlist lines | 949 | 559 |

The extraction gives the body of every resistor unit (and RS's) a net of its own, tied to ground through
1e15 ohm. A 100 um body has 8.3 fF to GND and 2.5 fF to each neighbouring body, and 0.02 fF to its own
terminals. The kit's rhigh model carries the body's capacitance to its bulk itself, so these nets add nodes
and no load to the string. The three dummies are simulated too, with both ends at GND.

The cost was measured on benches/rfcost.sp (the harvester with its rail held at 0.75 V, 60 RF cycles at typ).
The machine was shared with other work (load average 3 to 6), and single runs of the same deck spread by up to
1.4 s, so the table gives means of interleaved runs. The decks were written by `signoff sim` with copies of the
configuration under build/ whose fk_limiter key `netlist` named either extraction (or a copy of the first one
with its capacitors or units removed), and then run again by ngspice alone for its user CPU time
(`/usr/bin/time`).

| netlist of the harvester | ngspice user CPU (mean) | runs |
|---|---|---|
| all schematic | 2.35 s | 9 |
| limiter extracted, 50 um units, the rest schematic | 4.40 s | 15 |
| limiter extracted, 100 um units, the rest schematic | 3.93 s | 15 |
| as the 50 um row, with no parasitic capacitors | 4.10 s | 10 |
| as the 50 um row, with no parasitic capacitors and one rhigh per resistor | 3.47 s | 10 |
| stage and limiter extracted, 50 um units | 7.49 s | 5 |
| stage and limiter extracted, 100 um units | 6.84 s | 5 |

The extracted limiter costs 2.05 s over its schematic with 50 um units and 1.58 s with 100 um units. Run for run,
the 100 um units saved 0.47 s (standard deviation 0.32 s over 15 pairs) with the rest schematic, and 0.66 s
(0.53 s over 5 pairs) with the stage extracted too. Of the first array's cost, the 93 rhigh units take about
0.6 s (each is a compact model with a thermal node of its own), the parasitic capacitors about 0.3 s, and the
rest (the MOS fingers in place of the schematic's multi-finger devices, CK in four units) the other 1.1 s. `/usr/bin/time -f %e signoff sim
signoff/fukar.toml rfcost --corner typ` took 8.9-9.1 s on the first array (three runs, load average 1) and
7.8-9.6 s on the present one (three runs, load average 5.7). Wall times of single runs on the shared machine do
not resolve a change of this size.

## 5. Resistor marks

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0). Magic's own GDS reader, which
the sign-off's extraction uses, and the kit's rules both need these marks. The layout script lists each
resistor's region in `build/layout/fk_limiter.res`. `scripts/res_marks.py` (KLayout's Python module, run by
`make layout`) copies the SalBlock over each resistor body to EXTBlock and the pSD over each rhigh region to
nSD. It fails if a resistor body lies in no listed region.

## 6. Failures met

The table gives each failure of the first drawing in the order in which it was met. The probes were Magic runs
of the generators under build/, and the rest were reported by `signoff run signoff/fk_limiter.toml --only
drc,lvs`.

| failure | cause | fix |
|---|---|---|
| probe: a snake rhigh (4 turns) extracts with both ends on one node and w = -7.7 um | the generator's snake geometry is broken on this kit | equal straight units joined by Metal1 (section 2) |
| probe: rhigh and rppd drawn with `guard 0` extract as no device | with no well or tap under them Magic finds no substrate for the device | the array sits inside a substrate tap ring; resistors extract with their third terminal at GND |
| probe: the cap_cmim generator refuses 44.7 um ("Capacitor width must be <= 30.0") | the generator's limit | CK drawn as four 22.35 um units, the schematic's CK as CK1-CK4 of the same size (the same 1998 um2) |
| LVS: the schematic holds ideal elements (XC1 to XC9) | the estimated loads, the kit's cparasitic | removed from the schematic |
| M1.a: Metal1 width 0.16 um (6 errors, PB and PY) | the Metal1 joining an edge strip to the lower gate bar started inside the bar, leaving a 0.153 um neck at the corner | the join is drawn over the whole height of the bar |
| M1.b: Metal1 space 0.18 um (5 errors, mirror column) | the gate's Metal1 band started 0.04 um above the generator's gate bar | the band starts on the bar's top edge |
| M2.b: Metal2 notch 0.21 um (2 errors, VOUT strap of the dummies) | two 0.4 um via pads 0.2 um apart on a 0.3 um strap | the strap is 0.4 um wide |
| arrival bound 1.282 V at slow_cold on the extracted cell, against 1.243 V on the schematic (exploratory deck, below) | the long channel tracks put 60 fF on TH (20.6 fF of it to VOUT, 13.3 fF to Y) and 50 fF on Y. TH's coupling to VOUT and Y cuts the step that MF sees, and Y's load slows the fast path | TH placed between TAPA and GND, Y between GND and NG, every track cut to the span of its drops: 1.255 V |

After these fixes DRC has zero errors in the kit's KLayout deck, and LVS matches 27 device groups and 12 nets.

The array of 100 um units passed DRC and LVS at its first build (`signoff run signoff/fk_limiter.toml`: LVS
reports 39 devices and 4 ports matched), and straight units of 100 um fit the generator and the kit's rules. A
horizontal array (100 um wide, 47 um tall), which would have kept the cell's height, was not tried, because its
taps would leave along its ends rather than next to the channel.

The arrival figures of the last row come from a hand-written deck under build/ (the lim bench's arrival copy
alone: 200 pF at 0.75 V, an ideal 0.5 mA from 20 ns) at ss, 0 C, wcs passives, run by ngspice on the netlist
of `signoff extract`. With the extraction's capacitances removed it gave 1.199 V. Removing only the terms of TH
gave 1.229 V, of Y 1.241 V, of NG 1.267 V and of M 1.282 V. The schematic with its estimates gave 1.243 V.

## 7. Figures

The row lim_cell_trip (benches/limcell.sp: the rail at which the limiter alone sinks 0.5 mA, at least 0.9 V and
at most 1.1 V, the window of lim_trip_mc) is judged at every corner on the extracted cell. The table gives the
figures from `signoff run signoff/fk_limiter.toml` (extracted) and from the same bench on the schematic before
the cell was drawn (estimated loads, CK in one instance; `signoff sim` with a copy of the configuration whose
layout key is empty, on a clone of the project before this work).

| figure | netlist | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| limcell.vclamp500u_v | schematic | 1.0060 V | 1.0566 V | 1.0711 V |
| limcell.leak075_na | schematic | 73.91 nA | 6.41 nA | 544.7 nA |
| limcell.vclamp500u_v | extracted | 1.0057 V | 1.0564 V | 1.0706 V |
| limcell.leak075_na | extracted | 73.94 nA | 6.41 nA | 544.8 nA |

signoff/fukar.toml now gives fk_limiter its layout key, so the harvester benches simulate the extracted
limiter. The table gives the figures of three of them for the first cut and for the final cell. The schematic
figures come from the same commands on a clone of the project before the cell was drawn. In the final lim run
8 of the 30 mismatch samples were ended from outside (exit code -15) while the machine was shared, so its three
mismatch rows were not measured.

| command | figure | schematic | first cut | final |
|---|---|---|---|---|
| `signoff sim signoff/fukar.toml lim --corner typ` | vclamp500u_v | 1.0057 V | 1.0057 V | 1.0057 V |
| | leak075_na | 73.91 nA | 73.94 nA | 73.94 nA |
| | i115_ua | 1094.9 uA | 1095.3 uA | 1095.3 uA |
| | toff_ns | 14.55 ns | 16.38 ns | 16.08 ns |
| | istart_pct | 0.891 % | 0.819 % | 0.853 % |
| | varr_max_v | 1.1136 V | 1.1407 V | 1.1191 V |
| | leak075_na, 30 samples | 62.9-85.7 nA (3 over 80) | 67.6-85.1 nA (5 over 80) | not measured |
| | varr_max_v, 30 samples | 1.102-1.130 V | 1.125-1.164 V | not measured |
| `signoff sim signoff/fukar.toml lim_loop --corner typ` | pm_deg | 48.92 deg | 49.30 deg | 46.72 deg |
| `signoff sim signoff/fukar.toml ovp --corner slow_cold` | vmax_a (arrival from a held -15 dBm rail) | 1.1877 V | 1.2119 V | 1.1907 V |
| | vend_a_v | 1.136 V | 1.1364 V | 1.1377 V |
| | vmax_b (from empty) | 1.1698 V | not finished | not run to the end |

The ovp figures of the extracted cells are read from the run's ngspice log (run a). On the first cut run b had
not finished after 30 minutes, the bench's limit then, so the bench now has 60 minutes. On the final cell the
run was stopped after run a. The first cut missed the clamp row (1.2 V) on the arrival at slow_cold, and the
final cell meets it with 9 mV to spare, against 12 mV on the schematic.

The DC figures do not move, so the unit split of the string and CK's four units leave the clamp level where it
was. The arrival bound at typ rises by 27 mV in the first cut and by 5.5 mV in the final cell, and the shunt's
turn-off takes 1.5 ns longer. Both follow from the extracted loads on NG, TH and Y (section 3). The loop's
margin at typ falls to 46.7 degrees, still above the 45 degree row. The slow_cold figures of lim and lim_loop
were not run on the final cell.

The table gives the figures before and after the string was redrawn in 100 um units. The lim figures come from
`signoff sim ... lim --corner C --samples 0` (its mismatch rows left out), with signoff/fukar.toml for 100 um
units and, for 50 um units, a copy of it under build/ whose fk_limiter key `netlist` names the extraction of the
50 um array. lim_loop was run the same way. The limcell figures for 50 um units are those of the table above.

| figure | corner | 50 um units | 100 um units | change |
|---|---|---|---|---|
| lim.leak075_na | typ | 73.937 nA | 73.935 nA | 0.00 % |
| lim.leak080_na | typ | 153.24 nA | 153.20 nA | -0.03 % |
| lim.i115_ua | typ | 1095.3 uA | 1095.1 uA | -0.02 % |
| lim.vclamp500u_v | typ | 1.0057 V | 1.0058 V | +0.1 mV |
| lim.varr_max_v | typ | 1.1191 V | 1.1196 V | +0.5 mV |
| lim.toff_ns | typ | 16.084 ns | 15.878 ns | -1.3 % |
| lim.istart_pct | typ | 0.8525 % | 0.8278 % | -2.9 % |
| lim.varr_max_v | slow_cold | 1.2550 V | 1.2567 V | +1.7 mV |
| lim_loop.pm_deg | typ | 46.707 deg | 46.701 deg | -0.01 deg |
| limcell.vclamp500u_v | typ | 1.0057 V | 1.0058 V | +0.1 mV |
| limcell.vclamp500u_v | slow_cold | 1.0564 V | 1.0565 V | +0.1 mV |
| limcell.vclamp500u_v | fast_hot | 1.0706 V | 1.0709 V | +0.3 mV |

The other lim figures at slow_cold moved by less than 1 % (toff_ns 24.95 to 24.84 ns, istart_pct 0.544 to
0.540 %). The DC figures hold within 0.3 mV, so the 100 um units leave the clamp level where it was. Only toff_ns
and istart_pct at typ move by more than 1 %, and both follow mostly from the shorter tracks of TH, NG and Y (section 3)
rather than from the string itself. istart_pct is read at the end of its window (0.85 V on the cold-start ramp),
where the limiter's take rises steeply with the rail. TH has 3.6 fF less to GND against its 20.5 fF to VOUT, so
on the ramp TH follows VOUT more closely and the sensors MF see a smaller source-gate step. A copy of the new
extraction with 3.62 fF added from TH to GND gave istart_pct 0.8472 % (39 of the 49 nA back) and varr_max_v
1.1175 V at typ. With the old terms of NG to GND, NG to Y and TH to TAPA added as well, toff_ns was 16.00 ns
(after the field stops NG is discharged through the string, and it now carries 3.4 fF less). The rest of the
differences come from the string's own parasitics, SB's longer wire among them. These copies were run with a
copy of the lim bench (one line added to write its waveforms) through a configuration copy under build/, and
are not part of the project.

## 8. Planted fault

lim_ng_tap (tests/faults/lim_ng_tap.patch) draws the NG tap on rhigh unit 39 in place of unit 40. NG then lands on
the joint of R1's last two units, and R1's last unit and R1A hang from NG with one end open. The limiter's LVS
fails (6 rhigh groups against 5, 13 nets against 12). DRC fails as well (M1.d), because the open unit's bare
head is below the Metal1 area rule. The fault is listed in signoff/fk_limiter.toml, and the run reports it
caught by LVS.

## 9. Image

doc/fk_limiter.png is written by `make layout-png` (scripts/layout_png.py) from build/layout/fk_limiter.gds.
