# Limiter layout (fk_limiter)

The limiter is drawn by `layout/fk_limiter.tcl`, a Magic Tcl script that places the kit's devices with Magic's
IHP generators and wires them by painting. `make layout` writes `build/layout/fk_limiter.gds` and `.mag`, and
`scripts/res_marks.py` then adds the resistor marks that Magic leaves out (section 6). This note describes the
cell drawn for the comparator schematic (a threshold-difference comparator driving the shunt's gate beside the
DC path). The figures below come from `signoff run signoff/fk_limiter.toml`, `signoff extract
signoff/fk_limiter.toml fk_limiter` and `signoff sim` on the layout of commit 87fada8 (the commits after it
change only comments and this note), unless a line says otherwise. Section 11 gives the redraw for the
comparator's resting tail (doc/notes/limiter-comparator.md, section 7), which the cell now carries; where it
changes a figure of sections 1-8, section 11 gives the cell's present one.

## 1. Floor plan

The cell is 122.7 um x 153.0 um (18768 um2, fk_limiter.area_um2). It has three bands, from the bottom:

- the device row, inside a substrate tap ring at GND (114.8 um x 19.5 um): the divider V1-V5, the loads PX,
  PN, PY and PYC, the hv pair row with SA, the lv pair row with SB, MB with MBD, NWC with NW, MS with RS, PK,
  and the tap devices MT, PT and PA;
- a channel of sixteen Metal3 lanes, 1.4 um apart, which carries every net between the groups. From the bottom
  the lanes are VOUT, GND, TAPA, TAPB, X, S, Y, W, B, TQ, L1, L2, NG, SB, ST and SK. L1 and L2 are shared by
  nets that stay inside one group, each over its own span: L1 holds QA, V1, V4 and XT, and L2 holds QB, V2 and
  YT. Each lane spans only its drops. The ports VOUT, GND, TAPA and TAPB are labelled at the left ends of
  their lanes;
- above the channel, from the left: the rhigh array inside its own substrate tap ring, the cmims in one
  column with the verticals of their plates on its left, and the long PMOS (the DC mirror, D2 and the
  pre-bias diodes QA-QC) inside a third substrate tap ring.

Every terminal reaches its lane by a vertical Metal2 drop with a Via2, from below for the device row and from
above for the rhigh taps and the long PMOS. The script lists every drop and stops if two nets' drops come
within 0.65 um of each other over a common height, or if two nets' spans overlap on a shared lane. The
capacitor plates reach their lanes by Metal4 with a Via3.

The first floor plan put the cmims in one row right of the array, as in the old cell. It passed DRC and LVS
at 189.9 um x 149.8 um (28437 um2), with about 140 um x 90 um empty above the cmims. The cmims were then
stacked in one column and the long PMOS moved above the channel, which shortened the device row by 41 um.
The column holds, from the bottom, CB, CF, the CT strip, the CB1-CB2 strip and CK1-CK2 (section 7 gives the
reason for this order). The area right of the cmim column and above the long PMOS (about 27 um x 78 um) is
still empty.

## 2. Devices and matching

The table lists how each group of the schematic is drawn. Every device is drawn with the schematic's finger
count, because the kit's models carry a strong narrow-width effect and the sign-off's LVS compares total
widths only.

| schematic | drawn |
|---|---|
| D1, MM1, MM2, MA (lv PMOS 0.15 um x 6 um, MA 7 um) | one column of single-finger rows, 1.3 um apart, in one n-well at VOUT: dummy, MA, MM2, D1, MM1, dummy |
| D2 | one row of the same size in its own n-well at M, below the column |
| QA, QB, QC (lv PMOS 0.15 um x 20 um) | three rows below D2, 4.1 um apart, each in an n-well at its own source |
| V1-V5 (lv PMOS 4 um x 0.3 um) | one row at a 4.3 um pitch, each unit in an n-well at its own source |
| MH1, MHT, MH2 (hv NMOS 4, 3.5 and 4 um x 0.5 um) | one row of single-finger units 1.8 um apart: dummy, MH1, MHT, MH2, dummy |
| ML1, MLT, ML2 (lv NMOS 2 um x 0.5 um) | one row of the same pattern: dummy, ML1, MLT, ML2, dummy |
| SA, SB (lv NMOS 1 um x 0.13 um) | one finger each, beside its pair row |
| MB (8 um, ng 4), MBD (0.5 um) | four fingers of 2 um, MBD beside them |
| NWC (4 um, ng 4), NW (1 um) | four fingers of 1 um, NW beside them |
| PX, PN (8 um, ng 4), PY, PYC (lv PMOS, 0.5 um long) | one n-well at VOUT: PX beside PN, PY beside PYC, each mirror's gate bars joined in Metal1 |
| MS (40 um, ng 10), RS | ten fingers of 4 um, sources on one Metal2 line to RS's upper head |
| PK (32 um, ng 2) | two fingers of 16 um, sources on one Metal2 line |
| MT, PT, PA | one finger each; PT's gate bar joined to its source, PA's gate bar dropped to NG (section 7) |
| R1A, R1, RT, R2, RK (rhigh 0.5 um) | one array of 44 units of 100 um (42 and two dummies), 0.98 um apart, joined in series by Metal1 at alternate ends |
| CK1, CK2 | two 22.35 um cmim units, one above the other, bottom plates abutted, top plates joined in TopMetal1 |
| CF | one 17 um cmim |
| CT1-CT3, CB1-CB2 | 8.2 um cmim units in two strips, CT (three units) under CB1-CB2 (two units), each strip with abutted bottom plates and joined top plates |
| CB | one 8 um cmim |

MM1 and MM2 sit on either side of D1, so their centroid is D1's. MA, the tap unit, sits next to MM2, as in the
old cell. In both pair rows the tap unit (MHT, MLT) is the middle unit with one matched unit on each side, so
the pair's centroid is the tap unit's. MHT is 0.5 um narrower and is raised by 0.5 um, so that the three gate
bars line up and join in one Metal1 band. The sources of each row share one Metal2 line, and each drain
leaves from its own strip. The mirror column's dummies have every terminal at VOUT. The pair rows' dummies
have source, drain and gate on the substrate ring, and their bulk is the substrate (GND). The sign-off's LVS
drops all six.

Each PMOS of the divider and of the pre-bias chain has its bulk on its own source, so each sits in an n-well
of its own, whose tap ring is joined to the source in Metal1. V5 and QA have their wells at VOUT.

## 3. rhigh units and capacitors

Units 1 to 40 of the array form the string from GND: R2 (units 1-10), RT (11-15), R1 (16-39) and R1A (40). RK
is units 41-42, and units 0 and 43 are dummies with both ends at GND. The unit of 100 um is the longest length
that divides every resistor (100, 2400, 500, 1000 and 200 um). Every unit has the same width, length,
orientation and pitch, and every unit of the string and of RK has a unit on each side, so the taps divide
the string in ratios of whole units. The string's GND end, ST, NG and SK fall on the bottom ends, next to the
channel. RT has five units, so SB falls on the top joint of units 15 and 16. Metal1 rises from that joint to a
Via1 inside the ring, and a Metal2 wire runs left above the top heads, crosses the ring and drops outside it
to the SB lane, so it passes over no resistor body. RS1 is the top joint of units 39 and 40 and needs no tap.
The schematic keeps one instance for each resistor, because the sign-off's LVS merges series resistors
before it compares sizes.

Both plates of every cmim leave on the left of the column. A top plate leaves through a TopMetal1 tab, TopVia1
onto a Metal5 island 0.4 um clear of the bottom plate and Via4 2.2 um from the MIM, as in the rectifier stage.
A bottom plate leaves through a Metal5 tab near its upper left corner, with its Via4 2.2 um from the MIM. Each
of the ten plates has a Metal4 run to a vertical of its own, 1 um wide at a 1.6 um pitch, which goes down to
the plate's lane. The verticals stand in order of their runs' height, the highest furthest left, so no run
crosses a vertical. The sign-off's LVS takes a MIM's top plate first, so each cmim keeps the schematic's
orientation: the bottom plates are VOUT (CK), NG (CF), TQ (CT), GND (CB1-CB2) and B (CB).

## 4. Extracted loads

The schematic carries no estimated wire loads. The table gives the extracted capacitance of each internal net
(the sum over all its coupling terms, from `signoff extract`). The cell's wiring totals 842.1 fF
(fk_limiter.wiring_fF), of which 486 fF lies on the resistor bodies (section 5).

| net | fF | net | fF |
|---|---|---|---|
| NG | 46.7 | ST | 16.2 |
| TQ | 42.0 | X | 15.8 |
| SK | 35.8 | S | 15.3 |
| SB | 27.0 | W | 14.4 |
| B | 26.2 | TAPB | 14.2 |
| TAPA | 21.0 | M | 10.6 |
| Y | 18.1 | YT, XT | 10.1, 9.0 |
| QA, QB | 17.6, 17.6 | V1, V2, V4 | 8.5, 8.8, 8.5 |

NG carries 18.3 fF to GND and 11.4 fF to VOUT. Its lane runs 80 um, from PN's drains to the mirror's strap,
past the string's tap, NWC, MS, PK and the vertical of CF's bottom plate. TQ carries 20.0 fF to GND and
8.2 fF to VOUT. B carries 8.4 fF to GND, 5.3 fF to QB (QC's source and well) and 5.2 fF to VOUT.
The comparator's two outputs differ by 2.3 fF (X 15.8 fF, Y 18.1 fF), and the tap nodes by 1.1 fF.

## 5. Extracted device counts

Every extracted device is evaluated at every RF time step. The table gives the extracted limiter's contents
(`signoff extract`, the netlist that the benches simulate) against those of the old cell.

| count | old cell | this cell |
|---|---|---|
| MOS instances | 57 | 59 |
| rhigh instances (dummies included) | 48 | 44 |
| rppd instances | 1 | 1 |
| cmim instances | 6 | 9 |
| parasitic capacitors | 395 | 446 |
| resistor bodies as nets of their own (RS's included) | 49 | 45 |
| netlist lines | 559 | 607 |

The 59 MOS are the schematic's 53 fingers (its ng counts) and the six dummies: 32 lv NMOS, 22 lv PMOS and 5
hv NMOS. MS keeps its ten fingers of 4 um, and netgen merged them. The extraction gives the body of every
resistor unit (and RS's) a net of its own, tied to ground through 1e15 ohm, with about 8.3 fF to GND. The two
dummy units are simulated too, with both ends at GND. The simulated cost of the new cell was not measured.

## 6. Resistor marks

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0). Magic's own GDS reader, which
the sign-off's extraction uses, and the kit's rules both need these marks. The layout script lists each
resistor's region in `build/layout/fk_limiter.res`. `scripts/res_marks.py` (KLayout's Python module, run by
`make layout`) copies the SalBlock over each resistor body to EXTBlock and the pSD over each rhigh region to
nSD. It fails if a resistor body lies in no listed region.

## 7. Failures met

The first table gives the probes of the old cell that still shape this drawing (Magic runs of the
generators).

| failure | cause | fix |
|---|---|---|
| probe: a snake rhigh (4 turns) extracts with both ends on one node and w = -7.7 um | the generator's snake geometry is broken on this kit | equal straight units joined by Metal1 (section 3) |
| probe: rhigh and rppd drawn with `guard 0` extract as no device | with no well or tap under them Magic finds no substrate for the device | the array sits inside a substrate tap ring, RS inside the device row's; resistors extract with their third terminal at GND |
| probe: the cap_cmim generator refuses 44.7 um ("Capacitor width must be <= 30.0") | the generator's limit | CK drawn as two 22.35 um units, as CK1 and CK2 of the schematic |

The second table gives each failure of this drawing in the order in which it was met, as reported by
`signoff run signoff/fk_limiter.toml --only drc,lvs` or by the script's own drop check.

| failure | cause | fix |
|---|---|---|
| LVS: 17 lv PMOS groups against 16, an unmatched net on PN's second drain, and X with three PMOS gates against two; M2.c1 and M2.d at the same place | PN's drain line of Metal2 ended short of its second drain's Via1, so the two fingers on that drain extracted as a device of their own | the line reaches over both drains |
| M1.b: Metal1 space 0.12 um (5 errors, V1-V5) | the Via1 pad on each unit's ring stood 0.12 um from the ring's inner edge | each source drops from its Metal1 to the ring, clear of the ring |
| M2.b: Metal2 notch 0.185 um (2 errors, the mirror's M strap) | 0.4 um via pads 0.185 um apart on a 0.3 um strap | the straps are 0.4 um wide |
| M1.b: Metal1 notch 0.025 um (1 error, D2) | the Via1 pad joining D2's drain to its gate bar stood 0.025 um below the bar | one Metal1 rectangle from the pad to the bar |
| drop check: VOUT against ST, then VOUT against SK, then QB against ST | the drops of the long PMOS, moved above the channel, fell on the device row's drops to the upper lanes | the long PMOS's ring moved to x 92.8 with its GND drop at its right end, PK's sources leave at its left strip, and the tap devices moved right to x 100.8 |
| lim_arrival at slow_cold 1.1753 V on the extracted cell, against 1.1441 V on the schematic (`signoff sim signoff/fukar.toml lim --corner slow_cold --samples 0`) | the wiring of B, the tail's bias, which CB kicks on an arrival. CB sat at the top of the column, so B's Metal4 vertical ran about 100 um down to the channel, and B carried 40.4 fF (14.4 fF to GND). With B's extracted terms removed the bound was 1.1463 V | CB and CF moved to the foot of the column, the divider and the loads exchanged in the device row so that X, Y and NG run shorter, and QC's diode node dropped nearer the tail: 1.1673 V, B 26.2 fF |

After these fixes DRC has zero errors in the kit's KLayout deck, and LVS matches 49 devices and 4 ports. The
whole sign-off, `signoff run signoff/fk_limiter.toml`, ends in SIGNOFF PASS on commit 87fada8, as it did on
commits d11fa2b (the first floor plan) and 0b319ab.

The arrival bound still stands 23 mV above the schematic's at slow_cold. The table gives the bound with the
capacitors of some nets removed from the extraction, which shows where the rest lies. These runs used copies
of the extraction under build/, simulated through copies of signoff/fukar.toml whose fk_limiter entry names the
copy (`netlist`), on the layout before QC's diode node moved (1.1670 V). They are not part of the project.

| capacitors removed | lim.varr_max_v at slow_cold |
|---|---|
| none | 1.1670 V |
| B's | 1.1460 V |
| those of X, Y, XT, YT and S | 1.1593 V |
| NG's | 1.1629 V |
| those of W, QA, QB and M | 1.1636 V |
| TQ's | 1.1691 V |
| every one | 1.1404 V |
| (schematic) | 1.1441 V |

With every capacitor removed the bound falls 3.7 mV below the schematic's, so the rise comes from the wiring's
capacitance. B is the most sensitive node, at about 0.8 mV per fF of its load (21 mV for 26.6 fF). Its wiring is
its lane (43 um from CB's vertical to QC), three Metal2 drops (MB, MBD and QC), CB's vertical and QC's gate bar,
and the share of each was not separated. Drawing MB, MBD, QC and CB together would shorten it, and was not tried.

### PA's gate on NG

The schematic moved PA's gate from GND to NG after this drawing (doc/notes/limiter-comparator.md, section 3: an
open TAPA floated up through MA when the shunt was on). PA's gate bar takes a via1 pad at its right end and a
Metal2 drop to the NG lane. The first cut kept PA's source strip up to the gate bar's height, where PT's joins
its bar, and the kit's DRC found a 0.08 um Metal1 notch (M1.b) between the strip and the bar; the strip now
stops at the diffusion's top, 0.21 um below the bar. `signoff run signoff/fk_limiter.toml` then gave SIGNOFF
PASS (DRC clean, LVS matched, lim_ng_tap caught). The figures of sections 4, 5 and 8 were taken before this
change; on the schematic it moved the limiter's DC figures by at most 0.5 mV (lim and lim_taps at three
corners), and the sign-off's runs of the harvester simulate the extraction with it.

## 8. Figures

The row lim_cell_trip (benches/limcell.sp: the rail at which the limiter alone sinks 0.5 mA, at least 0.9 V and
at most 1.1 V) is judged at every corner on the extracted cell. The table gives the figures from `signoff run
signoff/fk_limiter.toml` (extracted, the same as `signoff sim signoff/fk_limiter.toml limcell --corner C`) and
from `signoff sim signoff/fk_limiter.toml limcell --corner C --schematic`.

| figure | netlist | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| limcell.vclamp500u_v | schematic | 1.0089 V | 1.0622 V | 1.0244 V |
| limcell.leak075_na | schematic | 24.87 nA | 1.809 nA | 303.2 nA |
| limcell.vclamp500u_v | extracted | 1.0088 V | 1.0621 V | 1.0244 V |
| limcell.leak075_na | extracted | 24.87 nA | 1.808 nA | 303.2 nA |

The DC figures move by at most 0.1 mV, so the drawing leaves the clamp level where the schematic puts it.

signoff/fukar.toml gives fk_limiter its layout key, so the harvester's benches simulate this extraction. The
table gives the lim bench (the limiter alone on 200 pF) from `signoff sim signoff/fukar.toml lim --corner C
--samples 0`, on the extracted cell and with `--schematic`. The bench's other rows at these corners (leak,
sink) move by less than 0.4 %.

| figure | corner | schematic | extracted |
|---|---|---|---|
| lim.varr_max_v (lim_arrival, at most 1.2 V) | typ | 1.0903 V | 1.0981 V |
| | slow_cold | 1.1441 V | 1.1673 V |
| | fast_hot | 1.0551 V | 1.0495 V |
| lim.toff_ns | typ | 9.43 ns | 10.42 ns |
| | slow_cold | 10.01 ns | 10.01 ns |
| lim.istart_pct (lim_start, at most 5 %) | typ | 3.10 % | 3.46 % |
| | slow_cold | 3.45 % | 3.80 % |
| | fast_hot | 3.05 % | 3.46 % |

The mismatch rows at slow_cold were run with `signoff sim signoff/fukar.toml lim --corner slow_cold` (30
samples), on the extracted cell and on the schematic. lim_arrival_mc is met on both: 1.1567-1.1826 V
extracted against 1.1300-1.1588 V on the schematic, so the drawn cell keeps 17 mV of the row's 1.2 V. lim_trip_mc
gives 1.0469-1.0775 V against 1.0512-1.0739 V, and lim_leak_typ_mc 1.54-2.16 nA against 1.59-2.04 nA. The
extraction holds six more devices (the dummies) in another order, and whether its samples draw the
schematic's values was not checked, so the two spreads compare only as spreads. istart_pct over the same
samples reaches 5.26 % extracted and 4.43 % on the schematic. The lim_start row (at most 5 %) is judged without
mismatch and is met at every corner. In the runs of section 7, removing B's capacitors brought istart_pct at
slow_cold from 3.80 % to 3.58 %, and removing every one to 3.44 %.

## 9. Planted fault

lim_ng_tap (tests/faults/lim_ng_tap.patch) draws the NG tap on rhigh unit 39 in place of unit 40. NG then lands
on the joint of R1's last two units, and R1's last unit and R1A hang from NG with one end open. The limiter's
LVS fails (5 rhigh groups against 4, 24 nets against 23). The fault is listed in signoff/fk_limiter.toml, and
the run reports it caught by LVS.

## 10. Image

doc/fk_limiter.png is written by `make layout-png` (scripts/layout_png.py) from build/layout/fk_limiter.gds.

## 11. The redraw for the comparator's resting tail

The schematic of doc/notes/limiter-comparator.md, section 7, changed ten devices. The table gives how each is
drawn now. `signoff run signoff/fk_limiter.toml` gives SIGNOFF PASS on the redrawn cell: DRC with zero errors,
LVS matched, lim_cell_trip met at the three corners and the planted fault lim_ng_tap caught.

| schematic | drawn |
|---|---|
| QA, QB, QC (0.15 um x 13 um, gates on M) | the same three rows, shorter; M runs down from D2's ring on the Metal2 strap of the mirror column with a Via1 on each gate bar; each drain leaves its right pad on Metal1 to a Via1 and a drop of its own |
| MH1-MH3 (4 um), MHT1-MHT4 (2.25 um) | one hv row of nine single-finger units 1.8 um apart: dummy, MHT, MH, MHT, MH, MHT, MH, MHT, dummy; the MHT units are raised 1.75 um so that the gate bars line up |
| MBD (1 um x 0.5 um) | one finger beside MB |
| V1-V5 (8 um x 0.3 um) | the same row, each unit 8 um tall in its own n-well |
| PK (16 um, ng 2) | two fingers of 8 um |
| RS (rppd 3 um x 1 um) | as before, 1 um shorter |
| CB (11.3 um) | at the foot of the column, as before |
| CF2 (17 um) | right of the column, above the long PMOS, its two verticals (Metal4) going straight down to the NG and VOUT lanes |

The nine-unit hv row is 7.2 um longer than the five-unit one, so the device row right of it and the long PMOS
above the channel start 7.2 um further right; the long PMOS moves with the device row, so that their drops keep
clear of each other in the channel (the script's drop check stopped on NG against ST until it did). The cell is
129.9 um x 156.3 um (20298 um2, fk_limiter.area_um2), against 122.7 um x 153.0 um before.

Two failures were met on the way. The script's drop check stopped on NG's drop from the mirror column against
ST's from MT, once only the device row had moved right; the long PMOS moved with it. LVS then found QA, QB and B
on one net: the Metal1 that takes each Q row's drain out to the right crossed its own n-well's tap ring (QB's
ring is QA's node, QC's is QB's). The wells now reach 4.4 um past the devices, beyond the drains' vias.

The extraction holds 63 MOS (9 hv NMOS with the row's two dummies, 32 lv NMOS, 22 lv PMOS), 44 rhigh units, one
rppd, 10 cmim and 453 parasitic capacitors (618 netlist lines), against 59 MOS, 9 cmim and 446 capacitors
before. On the limiter alone the extracted cell's figures are in doc/datasheet.md, section 4; on the lim bench
at slow_cold the extracted start share (lim_start) reads 4.5 % against 3.1 % on the schematic, the largest
move of the extraction, and was not traced further.

