pg: fk_pgood alone with the storage bank and the sensor's inverter, rail 0.2 -> 0.8 -> 0.2 V through 10 kohm
* ---------------------------------------------------------------------------
* pg.sp  power-good thresholds at 1 and 0.1 mV/us, mismatch
* ---------------------------------------------------------------------------
* The rail source VS ramps 0.2 -> 0.8 -> 0.2 V at 1 mV/us, then again at 0.1 mV/us, through RS = 10 kohm
* into the bank (fk_bank) that the detector watches; PG drives one sg13g2_inv_1, the sensor's input.
* Each run writes its waveform (time, v(vout), v(pg)) to the run folder: pg_1.dat (1 mV/us) and pg_01.dat
* (0.1 mV/us). The post script scripts/pgmeas.tcl reads them: rise = lowest rail above 0.2 V with PG > VOUT/2
* on the way up, fall = highest rail above 0.2 V with PG < VOUT/2 on the way down, both read at v(vout) (the
* cell's own rail, after RS); hysteresis = rise - fall.
* maxstep: the rail moves 0.5 mV a step at most at either rate (0.5 us at 1 mV/us, 5 us at 0.1 mV/us); the
* crossing is interpolated between steps, and the solver shortens the step where PG switches.
XDUT vout 0 pg fk_pgood
XB vout 0 fk_bank
XI pgb pg vout 0 sg13g2_inv_1
CPGB pgb 0 2f
VS vs 0 PWL(0 0.2 20u 0.2 620u 0.8 640u 0.8 1240u 0.2 1260u 0.2)
RS vs vout 10k
.save v(vout) v(pg)
.control
set wr_vecnames
set wr_singlescale

* ---------------------------------------------------------------- 1 mV/us, short steps at the crossings
* A full 0.5 us step across PG's hysteresis fold can throw the kit's compiled PSP model into NaN and stop the
* run with "timestep too small" (doc/notes/pgood-stall.md). So the ramp gets a corner every 0.5 us where the
* source may cross a threshold: 0.51-0.71 V up and 0.68-0.41 V down, the windows that the rise (0.52-0.70 V)
* and the fall (the rise less 30-100 mV) may take, with 10 mV for RS's lag. The corners lie on the ramp, so
* the rail is the same; each is a breakpoint, after which ngspice restarts at a tenth of the step, so steps
* there stay below about 0.27 us.
let slope = 1e3
let hold = 20u
let gap = 0.5u
let top = hold + 0.6 / slope
let up = hold + (0.51 - 0.2) / slope + gap * vector(floor((0.71 - 0.51) / slope / gap) + 1)
let down = top + hold + (0.8 - 0.68) / slope + gap * vector(floor((0.68 - 0.41) / slope / gap) + 1)
let pwl = 0 * vector(2 * (length(up) + length(down)) + 12)

* flat at 0.2 V, up through the window, flat at the top
let pwl[1] = 0.2
let pwl[2] = hold
let pwl[3] = 0.2
let k = 4
let i = 0
while i lt length(up)
  let pwl[k] = up[i]
  let pwl[k + 1] = 0.2 + slope * (up[i] - hold)
  let k = k + 2
  let i = i + 1
end
let pwl[k] = top
let pwl[k + 1] = 0.8
let pwl[k + 2] = top + hold
let pwl[k + 3] = 0.8
let k = k + 4

* down through the window, flat at 0.2 V
let i = 0
while i lt length(down)
  let pwl[k] = down[i]
  let pwl[k + 1] = 0.8 - slope * (down[i] - top - hold)
  let k = k + 2
  let i = i + 1
end
let pwl[k] = 2 * top
let pwl[k + 1] = 0.2
let pwl[k + 2] = 2 * top + hold
let pwl[k + 3] = 0.2

alter @VS[pwl] = pwl
tran 0.5u 1260u 0 0.5u
wrdata pg_1.dat v(vout) v(pg)

* ---------------------------------------------------------------- 0.1 mV/us, short steps at the fall
* Corners every 5 us in the falling window alone: without them the planted fault pg_no_hyst stopped at fast_hot
* sample 24 on its way down. The rising window keeps none, since there they moved one fast_hot rise by 2 mV
* (toward the figure of shorter steps) and other samples' stops (doc/notes/pgood-stall.md).
let slope = 100
let hold = 200u
let gap = 5u
let top = hold + 0.6 / slope
let down = top + hold + (0.8 - 0.68) / slope + gap * vector(floor((0.68 - 0.41) / slope / gap) + 1)
let pwl = 0 * vector(2 * length(down) + 12)
let pwl[1] = 0.2
let pwl[2] = hold
let pwl[3] = 0.2
let pwl[4] = top
let pwl[5] = 0.8
let pwl[6] = top + hold
let pwl[7] = 0.8
let k = 8
let i = 0
while i lt length(down)
  let pwl[k] = down[i]
  let pwl[k + 1] = 0.8 - slope * (down[i] - top - hold)
  let k = k + 2
  let i = i + 1
end
let pwl[k] = 2 * top
let pwl[k + 1] = 0.2
let pwl[k + 2] = 2 * top + hold
let pwl[k + 3] = 0.2
alter @VS[pwl] = pwl
tran 5u 12.6m 0 5u
wrdata pg_01.dat v(vout) v(pg)
.endc
.end
