# Rectifier stage layout (fk_rect_stage)

The stage is drawn by `layout/fk_rect_stage.tcl`, a Magic Tcl script that places the kit's devices with
Magic's IHP generators and wires them by painting. `make layout` writes `build/layout/fk_rect_stage.gds` and
`.mag`. The figures below come from `signoff run signoff/fk_rect_stage.toml` and `signoff extract` on that
GDS (extracted layout), unless a line says otherwise.

## 1. Floor plan

The cell is 62.4 um x 26.16 um (1632.4 um2, fk_rect_stage.area_um2). The vertical centre line is the P/PB
axis. The pump capacitors C1 (left) and C2 (right) are 22 um x 22 um cap_cmim. Their Metal5 bottom plates
are the pins RFP and RFN, so the plates' substrate load sits on the pin side. The core between them is 10.4 um
wide and holds two rows, one above the other:

- the NMOS row (MN1 and MN2, 4 fingers of 8 um, one sg13_lv_nmos generator device with `guard 1`), inside
  the isolated p-well at VL, centred on y = 0;
- the PMOS row (MP1 and MP2, 8 fingers of 8 um, one sg13_lv_pmos device with its n-tap guard ring) at VH,
  centred 12.3 um above it.

A substrate tap ring at GND (`sg13g2::subconn_guard_draw`) surrounds both rows. The pumps are centred on the
core's middle (y = 5.3 um), so the cell's height is set by the core.

## 2. Fingers

The fingers are 8 um wide, so each NMOS has 2 fingers and each PMOS 4. Magic extracts every finger as one
PSP instance, and every harvester bench simulates two stages' extraction at every RF time step. The stage
now extracts as 12 MOS and 2 cmim, where the 2 um fingers of the first drawing gave 48 MOS. 8 um was chosen
over 4 um because it halves that count again, while the core's height (two rows of 8 um fingers with the
nBuLay margins) stays close to the pumps' 23.2 um.

The gate's RC stays far below the 1.09 ns RF period. The figures come from the kit, as listed below.

| quantity | value | source |
|---|---|---|
| GatPoly sheet resistance | 7.0 ohm/sq | libs.tech/parasitics/itf/sg13g2_typ.itf |
| gate resistance of one finger, end to end (8 um / 0.13 um = 61.5 squares) | 431 ohm | from the line above |
| Cgg of one finger, NMOS / PMOS, gate at 0 to 1.2 V | 8.1-11.8 fF / 6.0-8.2 fF | sg13_lv models at typ, AC at 1 GHz, outside the sign-off |
| RC, NMOS / PMOS (431 ohm x the largest Cgg) | 5.1 ps / 3.5 ps | 0.47% / 0.32% of the period |

Each finger is contacted at one end only (Section 3), and the distributed gate's effective resistance is a
third of the end-to-end figure, so the table's RC is an upper bound. The extraction is capacitance only, so
the benches carry no gate resistance either way.

The kit's NMOS model carries a strong narrow-width effect, which the finger width now changes. At typ, a
16 um NMOS with VGS 0.4 V and VDS 0.375 V passes 11.30 uA as 8 fingers of 2 um and 20.49 uA as 2 fingers of
8 um. A 32 um PMOS passes 18.08 uA and 18.09 uA at the mirrored bias (ngspice, outside the sign-off). The
schematic therefore gives each device its drawn finger count (`ng=2` for MN1 and MN2, `ng=4` for MP1 and
MP2). LVS compares total widths only.

## 3. Interdigitation and symmetry

In each row the even diffusions are sources and the odd ones are drains. The drains alternate P, PB, P, and
so on. Each drain is shared by the two fingers beside it, so the fingers run A A B B (A: drain P, gate PB; B:
drain PB, gate P). Read from the right, the row is the same row with P and PB exchanged. The row is
therefore mirrored about the P/PB axis. The edge diffusions are sources, so P and PB have equal numbers of
shared drains of equal area (one each in the NMOS row, two each in the PMOS row).

Three Metal3 buses run across each row: P over the fingers' lower ends, the source rail in the middle and PB
over their upper ends. Each finger keeps its gate contact only at the end under its gate's bus (PB at the
top, P at the bottom), so each bus also collects the gate contacts on its own side. The generator runs Metal2
over the whole length of every diffusion, and Via2 takes each drain up to its bus and each source to the
rail. Metal4 straps of equal length (13.4 um) join the rows' P buses on the left (x -4.5 to -3.5 um) and PB
buses on the right. From each strap, a 2 um Metal4 run, a Metal5 island and a TopMetal1 tab lead to the
pump's top plate. These leads are mirror images.

The buses themselves are not mirror images, because P lies below PB in both rows. The table gives the
extracted loads of the two nodes (fF, from `signoff extract signoff/fukar.toml fk_rect_stage` on this
layout, and on the 2 um-finger layout of commit 584aaa5 for comparison).

| to | P | PB | P, 2 um fingers | PB, 2 um fingers |
|---|---|---|---|---|
| VH | 11.66 | 11.66 | 17.30 | 17.22 |
| VL | 5.93 | 5.80 | 8.79 | 8.68 |
| GND | 4.65 | 4.76 | 5.06 | 5.25 |
| own pin (RFP, RFN) | 2.015 | 2.014 | 1.957 | 1.957 |
| other pin | 0.016 | 0.016 | 0.010 | 0.011 |
| each other | 1.92 | 1.92 | 4.94 | 4.94 |

The cell's wiring capacitance falls from 87.1 fF to 66.3 fF (fk_rect_stage.wiring_fF). Most of the drop
is in the loads of P and PB to VH and VL.

## 4. Isolated p-well

The NMOS generator's p-tap guard ring is the p-well's tap. `sg13g2::deep_nwell_draw` over the p-well's Activ
grown by 1.4 um paints nBuLay (6.2 um x 12.3 um), an nwell ring and its n-taps. Four nwell strips widen the
ring to 0.70 um inside the nBuLay (nmosi.d wants 0.62 um). Metal1 straps tie the ring to the PMOS well tap at
VH. An NMOS drawn over nBuLay extracts as sg13_lv_nmos with its bulk on the p-well's net (VL).

## 5. Isolation against the schematic

LVS in signoff 1.6c refuses a schematic that holds the kit's isolbox ("Magic can't extract the isolbox"). It
matches a schematic with the NMOS alone, bulk on VL. The extraction keeps the two isolation junctions only as
capacitance (p-well to ring, ring to substrate). For that reason, the isolbox D1 was removed from
`cells/fk_rect_stage.sch`, and the schematic's text says that the isolation is drawn. The estimated loads C3
to C6 were removed as well, because the extraction supplies the real ones. The isolation junctions are then
checked by no sign-off item, so this is a pending item whose reason starts with 'tool:'.

As a stand-in, the ovp bench (whole harvester, +5 dBm, run a from a held -15 dBm rail, run b from empty)
prints the lowest and the highest VH - VL and VH - GND of each stage on the extracted core. Rows iso_junction
(lowest at least 0 V) and iso_junction_stress (highest at most 1.32 V) in signoff/fukar.toml judge them.
Stage 1 has VL = GND. The table gives the figures (V) on the 2 um-finger layout with its retuned match,
from `signoff sim signoff/fukar.toml ovp --corner C`. The ovp bench (about 2,000 s a corner) was not rerun
on the 8 um-finger layout; the CI run gives its figures.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| stage 1 VH - VL, lowest (run a / run b) | 0.370 / -0.0024 | 0.375 / 0.0021 | 0.365 / -0.0039 |
| stage 2 VH - VL, lowest (run a / run b) | 0.324 / -0.107 | 0.335 / -0.055 | 0.332 / -0.131 |
| stage 2 VH - GND, lowest (run a / run b) | 0.750 / 0.00005 | 0.750 / 0.0046 | 0.750 / 0.0000014 |
| highest of all (vj_hi_v) | 1.022 | 1.173 | 0.968 |

In run b, stage 2's p-well (VL = M1) rises above its ring (VH = VOUT) during the
10 ns RF edge, because M1 carries only the stages' own capacitance while VOUT carries the bank. At typ the
lowest value, -0.107 V, occurs 3.5 ns into the run, and VH - VL stays positive after 15.7 ns. The kit's isolbox
model (diodes.lib, l = 12.3u, w = 6.3u, the box of the 2 um-finger layout; the box is now 12.3 um x 6.2 um)
gives 0.60 pA at 0.10 V forward at 27 C and 0.69 pA at
70 C, from a DC sweep outside the sign-off. That is far below any current the stage carries. The model is
fitted for reverse bias only, so this figure is an estimate. The same sweep gives 17 pA at 0.25 V, 84 pA at
0.30 V and 0.43 nA at 0.35 V forward at 70 C. The row iso_junction therefore bounds the forward bias at 0.3 V,
where the junction passes under 0.1 nA, against the stage's microamps; the lowest figure, -0.131 V at fast_hot,
meets it.

## 6. DRC and LVS failures met

Every failure below was reported by `signoff run signoff/fk_rect_stage.toml --only drc,lvs`, in the order in
which it was met. The first table covers the first drawing, in 2 um fingers.

| failure | cause | fix |
|---|---|---|
| nmosi.b: nBuLay encloses the p-well's Activ by less than 1.24 um (1 error at x 5.57) | the rows were placed from a wrong centre (0.255 + 0.255 nf in place of 0.51 + 0.255 nf), so the NMOS row sat 0.255 um right of the nBuLay's centre and its guard ring came 1.155 um from the nBuLay edge | row centre corrected. The NMOS Activ then spanned x -4.74 to 4.74 in the nBuLay's -6.15 to 6.15 |
| M1.b: Metal1 space 0.18 um (94 errors at the gate contacts) | with `conn_gates 0` the generator leaves 0.08 um between the gate pads' Metal1 of adjacent fingers | each finger pair keeps its pads only on the side of its gate's bus (PB at the top, P at the bottom), joined by one Metal1 bar. On the other side the pads are erased, leaving a 0.18 um poly endcap |
| M2.d: Metal2 area below 0.144 um2 (48 pads) | a single gate pad's Metal2 is 0.2 um x 0.29 um | one Metal2 bar over each kept pair (0.21 um2) |
| M3.e: Metal3 space 0.24 um beside a wide line over 1 um of run | buses 0.21 um apart | source rail narrowed to 0.30 um, leaving 0.24 um on each side |
| LVS: 55 nets against 7, gates unconnected | after the gate pads were trimmed, the trimming and the vias were offset by half a pitch from the fingers (the same wrong centre), and in the next try the kept and erased pad sides were exchanged | row centre corrected, pad sides as above |

The probe's two known failures did not appear. nmosi.d (ring over nBuLay at least 0.62 um) was avoided by
four nwell strips that widen the ring to 0.70 um inside the nBuLay. M2.d on the gate pads is covered in the
table. That layout had zero DRC errors in the kit's KLayout deck, and LVS matched 6 devices and 5 ports
(16 NMOS and 32 PMOS fingers merged into 2 and 2, plus the two cmim).

The redraw in 8 um fingers kept the wiring scheme. One failure was met, given in the table below.

| failure | cause | fix |
|---|---|---|
| NW.b: NWell space 0.62 um (1 error at y 6.76) | `sg13g2::deep_nwell_draw` paints its nwell ring 0.4 um beyond the nBuLay box, so with the PMOS row centred 12.0 um above the NMOS row its nwell came 0.40 um from the ring | PMOS row raised to 12.3 um, leaving 0.65 um |

The layout now has zero DRC errors, and LVS matches 6 devices and 5 ports (4 NMOS and 8 PMOS fingers merged
into 2 and 2, plus the two cmim).

## 7. Effect on the harvester

signoff/fukar.toml gives the stage its layout key, so every whole-harvester bench simulates the extracted
stage. `make tune` tunes the match on the same extraction (fk::cells reads
`build/extracted/fk_rect_stage.spice`, which `make extract` writes). The table gives the match that `make
tune` wrote at typ on the 2 um-finger layout and on this one, both with the extracted limiter.

| figure | 2 um fingers | 8 um fingers |
|---|---|---|
| threshold V_to | 0.5540 V | 0.5312 V |
| Rp of the pins | 37 539 ohm | 36 485 ohm |
| Cp of the pins | 130.4 fF | 119.7 fF |
| lm, rlm | 153.12 nH, 29.34 ohm | 151.85 nH, 29.10 ohm |
| shunt cmim | 6.64 um square (67.1 fF) | 7.22 um square (79.4 fF) |

The lower node loads of Section 3 lower Cp. V_to falls by 23 mV, from the lower loads and the stronger NMOS of
Section 2 together. The two shares were not separated.

The stage alone gains more, as the next table shows (stage.istage_ua in uA, from `signoff run
signoff/fk_rect_stage.toml`, extracted layout; the bench does not use the match).

| corner | 2 um fingers | 8 um fingers |
|---|---|---|
| typ | 25.57 | 37.09 |
| slow_cold | 8.82 | 14.29 |
| fast_hot | 48.15 | 62.37 |

Two causes share the gain. On the schematic, which carries no wire loads, the stage passes 35.61 uA at typ
with `ng=8` and `ng=16` and 40.41 uA with `ng=2` and `ng=4` (`signoff sim signoff/fk_rect_stage.toml stage
--corner typ --schematic`), so the finger width alone gives 13%. The extraction cost 28% of the schematic's
current in 2 um fingers and costs 8% in 8 um fingers, with 87.1 fF and 66.3 fF of wiring. The share of the
drain areas, which the extraction gives in place of the model's own, was not separated.

The harvester's figures hardly move, as the next table shows. Each column has its own retuned match
(`signoff sim signoff/fukar.toml sens --corner C --samples 0`, extracted stage and limiter).

| figure | typ, 2 um | typ, 8 um | slow_cold, 2 um | slow_cold, 8 um | fast_hot, 2 um | fast_hot, 8 um |
|---|---|---|---|---|---|---|
| sens.vout_v | 0.9002 V | 0.9002 V | 0.9088 V | 0.9089 V | 0.9058 V | 0.9046 V |
| net current at 0.80 V | 14.24 uA | 14.65 uA | 10.87 uA | 11.12 uA | 12.65 uA | 12.29 uA |

sens.vout_v stays within 1.2 mV, because the limiter sets the zero of the net current near 0.90 V. The net
current at 0.80 V rises at typ and slow_cold. At fast_hot it falls by 0.36 uA while the pins take the same
power (19.78 uW against 19.75 uW). That cause was not traced. The NMOS's lower threshold in 8 um fingers,
which raises its reverse leakage at the hot corner, is a likely one but was not checked.

The cost of an RF cycle falls, as the last table shows. It gives the wall time of the rfcost bench (60 RF
cycles of the whole harvester at typ, `/usr/bin/time -f %e signoff sim signoff/fukar.toml rfcost --corner
typ`), three runs of each layout taken in turn on the same shared 8-core machine (load average 2.4 to 2.7).

| layout | extracted MOS a stage | rfcost wall time | median |
|---|---|---|---|
| 2 um fingers | 48 | 7.79 s, 8.60 s, 9.11 s | 8.60 s |
| 8 um fingers | 12 | 6.18 s, 5.81 s, 6.10 s | 6.10 s |

## 8. Planted faults

stage_pump_net (tests/faults/stage_pump_net.patch) widens C2's Metal5 island into C2's bottom plate, so the
plate lands on PB in place of RFN. The stage's DRC still passes, and its LVS fails (one cmim in place of two,
RFN joined to PB). This fault is listed in signoff/fk_rect_stage.toml, and `signoff run
signoff/fk_rect_stage.toml` reports it caught by lvs:fk_rect_stage on this layout.

rect_uncrossed (tests/faults/rect_uncrossed.patch, row sensitivity) patches the layout script, because the
harvester simulates the extracted stage. In the PMOS row, MP1's finger pairs take their gate contacts from
the P bus, so MP1's gate is tied to its own drain. On a patched copy of this layout with the retuned match,
`signoff sim signoff/fukar.toml sens --corner fast_hot --samples 0` gave 0.688 V (extrapolated below the
0.70 V point), which misses the 0.75 V row. On the 2 um-finger layout the fault gave 0.698 V there, 0.838 V
at typ and 0.903 V at slow_cold, so it was caught at fast_hot only. On the patched copy the stage's DRC reports M1.b
at the kept pads and its LVS fails. The patched copy was not run at typ or slow_cold, and the fault runs of
signoff/fukar.toml (rect_uncrossed on row sensitivity, rect_uncrossed_model on row model_vout) were not made
here.

## 9. Image

doc/fk_rect_stage.png is written by `make layout-png` (scripts/layout_png.py, KLayout's Python module with
the kit's layer colours) from build/layout/fk_rect_stage.gds.
