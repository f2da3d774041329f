# Rectifier stage layout (fk_rect_stage)

The stage is drawn by `layout/fk_rect_stage.tcl`, a Magic Tcl script that places the kit's devices with
Magic's IHP generators and wires them by painting. `make layout` writes `build/layout/fk_rect_stage.gds` and
`.mag`. The figures below come from `signoff run signoff/fk_rect_stage.toml` and `signoff extract` on that
GDS (extracted layout), unless a line says otherwise.

## 1. Floor plan

The cell is 72.4 um x 23.2 um (1679.7 um2, fk_rect_stage.area_um2). The vertical centre line is the P/PB
axis. The pump capacitors C1 (left) and C2 (right) are 22 um x 22 um cap_cmim. Their Metal5 bottom plates
are the pins RFP and RFN, so the plates' substrate load sits on the pin side. The core between them holds
two rows:

- the NMOS row (MN1 and MN2, 16 fingers of 2 um, one sg13_lv_nmos generator device with `guard 1`), inside
  the isolated p-well at VL;
- the PMOS row (MP1 and MP2, 32 fingers of 2 um, one sg13_lv_pmos device with its n-tap guard ring) at VH,
  6.5 um above it.

A substrate tap ring at GND (`sg13g2::subconn_guard_draw`) surrounds both rows.

## 2. Interdigitation and symmetry

In each row the even diffusions are sources and the odd ones are drains. The drains alternate P, PB, P, and
so on. Each drain is shared by the two fingers beside it, so the fingers run A A B B A A B B (A: drain P, gate
PB; B: drain PB, gate P). Read from the right, the row is the same row with P and PB exchanged. The row is
therefore mirrored about the P/PB axis. The edge diffusions are sources, so P and PB have equal numbers of shared
drains of equal area (four each in the NMOS row, eight each in the PMOS row).

Three Metal3 buses run across each row: P over the lower half, the source rail in the middle and PB over the
upper half. Each bus also collects the gate contacts on its own side. Metal4 straps of equal length join the
rows' P buses on the left and PB buses on the right. From each strap, a 2 um Metal4 run, a Metal5 island and
a TopMetal1 tab lead to the pump's top plate. These leads are mirror images.

The buses themselves are not mirror images, because P lies below PB in both rows. The table gives the
extracted loads of the two nodes (fF, from `signoff extract signoff/fk_rect_stage.toml fk_rect_stage`).

| to | P | PB |
|---|---|---|
| VH | 19.58 | 19.56 |
| VL | 9.89 | 9.83 |
| GND | 5.18 | 5.29 |
| own pin (RFP, RFN) | 1.955 | 1.955 |
| other pin | 0.009 | 0.010 |
| each other | 19.03 | 19.03 |

## 3. Isolated p-well

The NMOS generator's p-tap guard ring is the p-well's tap. `sg13g2::deep_nwell_draw` over the p-well's Activ
grown by 1.4 um paints nBuLay, an nwell ring and its n-taps. Metal1 straps tie the ring to the PMOS well tap at
VH. An NMOS drawn over nBuLay extracts as sg13_lv_nmos with its bulk on the p-well's net (VL).

## 4. Isolation against the schematic

LVS in signoff 1.6c refuses a schematic that holds the kit's isolbox ("Magic can't extract the isolbox"). It
matches a schematic with the NMOS alone, bulk on VL. The extraction keeps the two isolation junctions only as
capacitance (p-well to ring, ring to substrate). For that reason, the isolbox D1 was removed from
`cells/fk_rect_stage.sch`, and the schematic's text says that the isolation is drawn. The estimated loads C3
to C6 were removed as well, because the extraction supplies the real ones. The isolation junctions are then
checked by no sign-off item, so this is a pending item whose reason starts with 'tool:'.

As a stand-in, the ovp bench (whole harvester, +5 dBm, run a from a held -15 dBm rail, run b from empty)
prints the lowest and the highest VH - VL and VH - GND of each stage on the extracted core. Rows iso_junction
(lowest at least 0 V) and iso_junction_stress (highest at most 1.32 V) in signoff/fukar.toml judge them.
Stage 1 has VL = GND. The table gives the figures (V) with the retuned match, from
`signoff sim signoff/fukar.toml ovp --corner C`.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| stage 1 VH - VL, lowest (run a / run b) | 0.370 / -0.0024 | 0.375 / 0.0021 | 0.365 / -0.0039 |
| stage 2 VH - VL, lowest (run a / run b) | 0.324 / -0.107 | 0.335 / -0.055 | 0.332 / -0.131 |
| stage 2 VH - GND, lowest (run a / run b) | 0.750 / 0.00005 | 0.750 / 0.0046 | 0.750 / 0.0000014 |
| highest of all (vj_hi_v) | 1.022 | 1.173 | 0.968 |

In run b, stage 2's p-well (VL = M1) rises above its ring (VH = VOUT) during the
10 ns RF edge, because M1 carries only the stages' own capacitance while VOUT carries the bank. At typ the
lowest value, -0.107 V, occurs 3.5 ns into the run, and VH - VL stays positive after 15.7 ns. The kit's isolbox
model (diodes.lib, l = 12.3u, w = 6.3u, the drawn box) gives 0.60 pA at 0.10 V forward at 27 C and 0.69 pA at
70 C, from a DC sweep outside the sign-off. That is far below any current the stage carries. The model is
fitted for reverse bias only, so this figure is an estimate. The same sweep gives 17 pA at 0.25 V, 84 pA at
0.30 V and 0.43 nA at 0.35 V forward at 70 C. The row iso_junction therefore bounds the forward bias at 0.3 V,
where the junction passes under 0.1 nA, against the stage's microamps; the lowest figure, -0.131 V at fast_hot,
meets it.

## 5. DRC and LVS failures met

Every failure below was reported by `signoff run signoff/fk_rect_stage.toml --only drc,lvs`, in the order in
which it was met.

| failure | cause | fix |
|---|---|---|
| nmosi.b: nBuLay encloses the p-well's Activ by less than 1.24 um (1 error at x 5.57) | the rows were placed from a wrong centre (0.255 + 0.255 nf in place of 0.51 + 0.255 nf), so the NMOS row sat 0.255 um right of the nBuLay's centre and its guard ring came 1.155 um from the nBuLay edge | row centre corrected. The NMOS Activ now spans x -4.74 to 4.74 in the nBuLay's -6.15 to 6.15 |
| M1.b: Metal1 space 0.18 um (94 errors at the gate contacts) | with `conn_gates 0` the generator leaves 0.08 um between the gate pads' Metal1 of adjacent fingers | each finger pair keeps its pads only on the side of its gate's bus (PB at the top, P at the bottom), joined by one Metal1 bar. On the other side the pads are erased, leaving a 0.18 um poly endcap |
| M2.d: Metal2 area below 0.144 um2 (48 pads) | a single gate pad's Metal2 is 0.2 um x 0.29 um | one Metal2 bar over each kept pair (0.21 um2) |
| M3.e: Metal3 space 0.24 um beside a wide line over 1 um of run | buses 0.21 um apart | source rail narrowed to 0.30 um, leaving 0.24 um on each side |
| LVS: 55 nets against 7, gates unconnected | after the gate pads were trimmed, the trimming and the vias were offset by half a pitch from the fingers (the same wrong centre), and in the next try the kept and erased pad sides were exchanged | row centre corrected, pad sides as above |

The probe's two known failures did not appear. nmosi.d (ring over nBuLay at least 0.62 um) was avoided by
four nwell strips that widen the ring to 0.70 um inside the nBuLay. M2.d on the gate pads is covered in the
table. The final layout has zero DRC errors in the kit's KLayout deck, and LVS matches 6 devices and 5 ports
(16 NMOS and 32 PMOS fingers merged into 2 and 2, plus the two cmim).

## 6. Effect on the harvester

signoff/fukar.toml gives the stage its layout key, so every whole-harvester bench simulates the extracted
stage. The table gives the figures at typ from `signoff sim signoff/fukar.toml sens|eff --corner typ`.

| netlist | match | sens.vout_v | net current at 0.80 V | eff.eff_pct |
|---|---|---|---|---|
| schematic (isolbox, estimated loads) | schematic-tuned | 0.9005 V | 14.41 uA | 37.39 % |
| extracted stage | schematic-tuned | 0.9004 V | 12.68 uA | 36.36 % |
| extracted stage | retuned (make tune) | 0.9005 V | 14.33 uA | 37.60 % |

sens.vout_v hardly moves, because the limiter sets the zero of the net current near 0.90 V. The extracted
plate and wire loads raise the threshold V_to from 0.533 V to 0.552 V and the pins' Cp from 123.4 fF to
130.3 fF. `make tune` now simulates the extracted stage (fk::cells reads `build/extracted/fk_rect_stage.spice`,
which `make extract` writes). The new match is lm = 154.93 nH, rlm = 29.69 ohm and a 6.52 um square shunt cmim
(from 151.75 nH, 29.08 ohm and 7.06 um).

The other corners with the retuned match, on the extracted stage, are given in the table below
(`signoff sim signoff/fukar.toml sens|eff --corner C`). The schematic's figures are from the CI run in the
README.

| figure | slow_cold, extracted | slow_cold, schematic | fast_hot, extracted | fast_hot, schematic |
|---|---|---|---|---|
| sens.vout_v | 0.9057 V | 0.9054 V | 0.9176 V | 0.918 V |
| eff.eff_pct | 34.05 % | 33.39 % | 37.85 % | 37.82 % |

## 7. Planted faults

stage_pump_net (tests/faults/stage_pump_net.patch) widens C2's Metal5 island into C2's bottom plate, so the
plate lands on PB in place of RFN. The stage's DRC still passes, and its LVS fails (one cmim in place of two,
RFN joined to PB). This fault is listed in signoff/fk_rect_stage.toml, and the run reports it caught by
lvs:fk_rect_stage.

rect_uncrossed (one PMOS gate tied to its own drain, row sensitivity) patched the schematic. The harvester now
simulates the extracted stage, so that patch would no longer reach any bench. It now patches the layout
script instead. In the PMOS row, MP1's finger pairs take their gate contacts from the P bus. On a patched copy,
`signoff sim signoff/fukar.toml sens` gave 0.838 V at typ, 0.903 V at slow_cold and 0.698 V at fast_hot. The
fast_hot figure misses the 0.75 V row, so the fault is caught at fast_hot only. The full fault run of
signoff/fukar.toml was not made here.

## 8. Image

doc/fk_rect_stage.png is written by `make layout-png` (scripts/layout_png.py, KLayout's Python module with
the kit's layer colours) from build/layout/fk_rect_stage.gds.
