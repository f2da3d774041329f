# Fukar: 915 MHz RF energy harvester, IHP SG13G2

## 1. Description

Fukar is an RF energy-harvesting front end for battery-free sensor chips on IHP SG13G2 with sg13_lv devices. It
holds a 0.75 V rail under a 4 uA sensor load from -15 dBm of available power at 915 MHz, over 0 to 70 C and
the slow and fast process corners. Two balanced RF pins drive a two-stage cross-coupled differential-drive
rectifier. The rail carries a storage bank of at least 200 pF, a shunt limiter with two tap pins, and a
self-biased power-good detector with hysteresis. The IP has no logic and no ideal element: every block is
transistor level on the kit's devices, resistors and capacitors.

```
            balanced 50 ohm source (bench)       IP: fk_harvester
 Vs/2 -25R--Ls/2-Rs/2--+-- RFP --+--------------------------+
                       Cm (cmim) |  fk_rectifier            |          +-- fk_bank (>= 200 pF)
-Vs/2 -25R--Ls/2-Rs/2--+-- RFN --+  2 x fk_rect_stage ---VOUT----------+-- fk_limiter (TAPA, TAPB)
                                 |  (cross-coupled, cmim pumps)        +-- fk_pgood --> PG
                                 +--------------------------- GND      +-- sensor load (bench): 4 uA, inverter on PG
```

The L-match (a series inductor of Q = 30, split in the two legs, and a shunt cap_cmim across the pins) belongs
to the application, not to the IP. Its values are tuned at typ for -15 dBm on the extracted core
(`make tune`, benches/match.inc).

## 2. Pins

The IP's pins are listed below.

| pin | direction | description |
|---|---|---|
| RFP, RFN | in | balanced RF input from the matching network; DC-blocked inside by the pump capacitors |
| VOUT | out | the rail; the storage bank is inside the IP |
| PG | out | power-good, full swing between GND and VOUT; high once VOUT has risen through its upper threshold, low below the lower one |
| TAPA, TAPB | in | limiter taps; open by default (section 6) |
| GND | - | ground and substrate |

## 3. Operating conditions

The IP is specified over the conditions below. The sign-off's corners are typ (tt, 27 C), slow_cold (ss,
0 C) and fast_hot (ff, 70 C), with the kit's typical passives; mismatch runs use fixed seeds.

| parameter | range |
|---|---|
| available RF power | -20 to +5 dBm, 915 MHz (868 MHz checked, section 5) |
| load current on VOUT | 0 to 15 uA |
| temperature | 0 to 70 C |
| process | slow and fast corners of the kit |

## 4. Electrical characteristics

The table lists every row of the sign-off with its limit and its figure at each corner, over the samples
where a row has them. "extracted" means that every cell of the bench is drawn and simulated from its extraction
(capacitance only). "schematic" is the sign-off's label for a bench whose cells are not all drawn: in the
whole-harvester benches the stage and the limiter are extracted and the bank and the detector are schematics.
"model" marks the real-number model's figures, whose tables come from the same corner's cells. The rows up to
cin_var are the specification's; the rest are the project's own design targets.

<!-- characteristics: begin -->
Not written yet: the table is written by `tclsh scripts/results.tcl` from a completed .ci/run on the final
cells, and none has completed yet. The README's results table gives the last completed run.
<!-- characteristics: end -->

## 5. Typical curves

The typical curves (VOUT and efficiency against power, VOUT against frequency, the cold start, PG over the
corners and the limiter's I-V at each strap) are written by `make sweeps` (scripts/sweeps.tcl, the model at typ
with transistor points) and drawn by `make plots` (scripts/plots.tcl, gnuplot). Neither has yet been run to
its end on the final cells, so no curve is given here. The item is on the pending list (model_sweeps).

## 6. Limiter tap modes

The tap pins are open by default, and every row of section 4 judges that default. A strap moves the clamp
level by the step below, measured on the limiter alone at typ (`signoff sim signoff/fukar.toml lim_taps
--corner typ`); each strap has rows of its own (lim_tap_*).

| strap | step of the clamp level at 0.5 mA |
|---|---|
| none (default) | 0 |
| TAPA to VOUT | -35.2 mV |
| TAPB to VOUT | +19.8 mV |
| TAPA to GND, TAPB to GND, TAPA to TAPB | within 0.1 mV |

## 7. Layout

The rectifier stage and the limiter are drawn with Magic's IHP generators by layout/fk_rect_stage.tcl and
layout/fk_limiter.tcl (`make layout`). Each passes the kit's DRC with zero errors and matches its schematic in
LVS (`signoff run signoff/fk_rect_stage.toml`, `signoff run signoff/fk_limiter.toml`). The bank and the
detector are not drawn.

| cell | size | notes |
|---|---|---|
| fk_rect_stage | 72.4 um x 23.2 um | NMOS in an isolated p-well over nBuLay; fingers interdigitated and mirrored about the P/PB axis (doc/notes/stage-layout.md) |
| fk_limiter | 170.4 um x 90.3 um | mirror arrays with dummies (MM1 and MM2 about D1, the MF units about D3), the rhigh string as one array of 50 um units, CK as four cmim units (doc/notes/limiter-layout.md) |

![rectifier stage](fk_rect_stage.png)

![limiter](fk_limiter.png)

## 8. The model

model/fk_harvester.sv is a real-number SystemVerilog model for a chip's mixed-signal runs. Its ports are
`real p_avail_dbm`, `real freq_hz` and `real i_load` (A) in, and `real vout` and `logic pg` out. It follows the
iterative power-extraction scheme of Low-Power CMOS Rectifier Design for RFID Applications, Section V:

- the source's open-circuit amplitude is sqrt(8 Rs P);
- the pins' amplitude Vin solves Vin |1 + Zs Yp(Vin, VOUT)| = Vs, where Zs is the source with the series
  inductor and its loss, and Yp the shunt cmim with the pins' conductance and capacitance at (Vin, VOUT), by a
  damped fixed-point iteration from the last solution;
- the rectifier delivers (G(Vin) Vin - VOUT) / Rout(Vin), never negative;
- the other blocks' own current against VOUT is added to the load;
- the net current is integrated onto the rail's capacitance by a backward-Euler step, so gaps and cold starts
  behave as a transistor run does;
- PG rises at its upper threshold and falls at its lower one, with a stored state.

The tables (G, Rout, the pins' admittance, the other blocks' current, the rail's capacitance and PG's thresholds)
are written by scripts/model.tcl from block runs at one corner. The sign-off's bench `model` characterises them
at each corner, runs the model in Icarus and compares it with the transistors at -15 dBm and 4 uA (row
model_agree, at most 40 mV). A chip includes model/fk_harvester.sv, points its parameter TABLES at a table file
and sets STEP_NS (default 10 ns); tb_fk_harvester.sv shows the use. The model's errors against the transistors
over power, frequency, a gap and a cold start are to be recorded by `make sweeps` (pending model_sweeps).

## 9. Open items

The pending list (signoff/pending) holds what is not met yet. In words:

- The limiter misses five of its own design targets: the arrival bound on an ideal 0.5 mA step at slow_cold,
  the same under mismatch, the leak under mismatch at typ, the harvester's arrival under mismatch at slow_cold,
  and the settled clamp after an arrival at slow_cold. Each was worked on in several recorded attempts
  (doc/notes/limiter-*.md). The specification's own clamp row is met at every corner.
- At ss with bcs passives and 0 C, outside the sign-off's corners, the clamp peaks above 1.2 V
  (doc/crossings.md).
- The sign-off's LVS cannot hold the stage's isolation device (isolbox). The ovp bench's junction figures stand in.
- The power-good rows with 30 mismatch samples are judged by the sign-off at typ. At slow_cold a few samples
  stop in the simulator at the PG edge; the ones that finish meet the rows.
