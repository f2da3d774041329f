Fukar design review
===================

The review of the plan (R1 to R10), the second review's cases (C1 to C3), the review of the first working
harvester (L1 to L10), the findings of later building work (D1 to D8) and the review of the drawn core, the
model and the datasheet (V1 to V9) are kept in the table below. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Severity is *high* where a row of the specification fails or cannot be judged, *medium* where a design target or
margin is missed, and *low* where a bench or a measurement could mislead. "sim B" means
``signoff sim signoff/fukar.toml B --corner C``; "CI" means ``signoff run`` on the configurations, as ``.ci/run``
calls it. Figures are from the schematic, with the drawn rectifier stage extracted in the whole-harvester
benches, unless a row says otherwise; since the limiter was drawn, CI simulates it extracted too. Rows still open are on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - The plain stack of two diodes over the shunt leaks microamps at fast_hot if sized for the slow_cold clamp,
       or clamps near 1.3 V if sized for the leak.
     - high
     - The stack fell about 100x short (7.8 uA at 0.75 V typ, doc/notes/limiter-window.md). The diodes' current
       is mirrored into the rhigh string, a pull-down tracks the corners, an AC-coupled fast path handles
       arrivals. Limiter alone at typ: 73.9 nA at 0.75 V, 0.5 mA at 1.006 V.
     - sim lim at three corners; rows lim_leak_typ, lim_leak075, lim_leak080, lim_sink; signoff/crossings.toml
   * - R2
     - A bipolar reference needs a 0.78 V rail at slow_cold, so PG rises late.
     - high
     - All-MOS detector: a compensated rail divider against the gate-source difference of an hv and an lv NMOS.
       It has no reference node, so the pgref bench prints the rail from which the threshold's elements have
       settled on a 0.1 mV/us ramp (the tap within 2 mV referred to the input, the comparator holding its
       decision): 0.090 V at slow_cold, 0.015 V typ, 0.001 V fast_hot (doc/notes/pgood-rate.md).
     - rows pg_start, pg_rise, pg_ref_settle (sim pgref at three corners)
   * - R3
     - Precharged benches leave the detector in its zero-current state.
     - high
     - Operating point with the rail held and the detector's state by .nodeset (benches/pgstate.sp, rewritten
       for the rebuilt cell); each warm bench prints PG at the start and gives no figure without it.
     - tests post_sens_gives_no_figure_without_pg, post_gap_gives_no_figure_without_pg; the eff and iq decks
   * - R4
     - The match tuned once at typ drifts at the corners and after extraction.
     - high
     - Series L with the rectifier's own capacitance as most of the tuning C; retuned at typ on the extracted
       stage and limiter by ``make tune`` (V_to 0.531 V, Rp 36.5 kohm, Cp 119.7 fF, since the stage is drawn in 8 um
       fingers). Benches print the power at
       the pins and the reflected share.
     - make tune; rows sensitivity and efficiency at three corners (CI)
   * - R5
     - The model leaves out the IP's own rail current.
     - high
     - The model adds the bank's, limiter's and detector's current against VOUT, read apart from the
       rectifier's by an ammeter in a probe copy of the top level (scripts/model.tcl).
     - row model_agree (bench model at three corners); tests/test_model.tcl
   * - R6
     - +5 dBm stress at the top stage, and the arrival's overshoot.
     - high
     - NMOS in an isolated p-well at VL, now drawn; ovp runs the arrival and the start from empty and scans every
       terminal pair of every MOS device from ngspice's own flattened listing (scripts/pairscan.tcl).
     - rows clamp, stress, iso_junction_stress; tests/test_pairscan.tcl
   * - R7
     - The power-good benches can pass a broken detector.
     - medium
     - Rise is the lowest rail above 0.2 V with PG above VOUT/2; pgstart at seven slopes; both rates of pg. The
       falling edge at 1 mV/us lagged at slow_cold (comparator delay, 1.7 nA in the pair): a wider tail and ML,
       a weaker tail divider and no capacitor on X give 3.77 / 0.71 / 2.50 mV at slow_cold / typ / fast_hot,
       and 2.74-4.90 mV over the 26 of 30 slow_cold samples that complete (doc/notes/pgood-rate.md).
     - tests/test_pgmeas.tcl (false-high and delayed waveforms); row pg_rate (sim pg at three corners)
   * - R8
     - The gap starts wherever RF left the rail.
     - medium
     - The rail is held at 0.75 V until the gap; no figure unless the start is within 2 mV.
     - test gap_figures_refuse_an_off_start; row gap_vout
   * - R9
     - An lv MOS-capacitor bank tunnels microamps.
     - high
     - Thick-oxide NMOS gate with cmim above, chosen on a bank-alone deck: 6 fA at 0.75 V, 220 pF at worst.
     - sim bank, bank_choice; rows bank_leak, bank_ceff
   * - R10
     - No CI time budget.
     - medium
     - Time table of every bench (doc/ci-time.md), rewritten from each CI run; long records are make targets.
       With the stage and the limiter extracted, .ci/run took 5352 s alone on 8 cores (commit 5c11483), and
       5846 s for commit 5d66ae4 (its first 34 minutes beside make sweeps), against an aim of 30 minutes and
       CI's limit of 7,200 s; an ovp run at typ took 1407 s there, against 635 s with the
       limiter's schematic (ci-time.md of the earlier runs). After the changes of V3 the clean-clone run of
       afe9404 took 1925 s, alone on the machine.
     - scripts/citime.tcl, scripts/rfcost.tcl
   * - C1
     - The limiter stays on after a strong field and drains the bank.
     - high
     - A kick on the pull-down's source lets the shunt go within 10-25 ns.
     - rows lim_toff, gap_strong_vout, gap_strong_pg, gap_strong_clamp
   * - C2
     - The model has no storage.
     - medium
     - The net current is integrated onto the rail's capacitance, measured at the corner against the rail, by
       a backward-Euler step; PG has two thresholds, measured on the detector at 1 mV/us, and a stored state.
       Against transistors at typ (make sweeps, doc/sweeps.md): the lowest rail of a 2 us gap within 0.7 mV;
       in a -15 dBm cold start the model's PG rises 0.32 us early and its rail is 19 mV high at 8 us (1.06 us
       late and 83 mV low with one capacitance, doc/notes/model-sweeps.md).
     - tests/test_model.tcl (closed form); make sweeps (doc/sweeps.md)
   * - C3
     - The model's tables omit the input capacitance.
     - medium
     - The tables hold the pins' conductance and capacitance against amplitude and rail, used in the match step.
       Against transistors at typ and 4 uA (make sweeps): -0.1 mV at -10 dBm, +0.5 mV at 868 MHz, +5.2 mV at
       960 MHz; -85.7 mV at -20 dBm, where the transistors' net current changes by only 7.5 uA per volt about
       its zero and the tables' Thevenin line misses the rectifier's current by 0.8 uA (doc/notes/model-sweeps.md).
     - stretch row cin_var; make sweeps (doc/sweeps.md)
   * - L1
     - At slow_cold the clamp crosses 1.2 V near 1.4 sigma of the fast path's mismatch (MF copies one D3 at
       12:1).
     - high
     - Mirrors are unit arrays of separate instances. D3 is still one device: two units with 24 or 14 MF units
       cost the typ leak (100 nA) or the arrival (1.226 V). Open: 8 samples at slow_cold give 1.161-1.226 V.
     - row clamp_arrival_mc (ovp_arr, 8 samples); lim_arrival_mc (30 samples); both pending
   * - L2
     - The tap pins give no usable clamp level, and TAPA to VOUT removes the clamp.
     - high
     - The pins drive two small parts beside the sense path: TAPA to VOUT adds a 0.2 um mirror unit (-35.2 mV),
       TAPB to VOUT shorts an eighth of the string (+19.8 mV); the other straps leave the clamp within 0.1 mV. No
       strap reaches the shunt's gate.
     - sim lim_taps at typ; 20 rows lim_tap_* (doc/notes/limiter-taps.md)
   * - L3
     - The limiter's leak budget fails under mismatch (2 of 30 over 80 nA).
     - medium
     - Open: 6 of 30 samples over 80 nA (64.2-85.6 nA); the fast path carries about 48 nA of the 74 nA.
     - row lim_leak_typ_mc (30 samples), pending
   * - L4
     - After an arrival the rail sits 70-100 mV above the DC clamp for microseconds.
     - high
     - Open: the fast path's coupling capacitor holds the shunt's gate low for about 5 us. Five DC-coupled gate
       drives were tried (doc/notes/limiter-settling.md); each failed on corner spread, margin or arrival.
     - row clamp_settled (1.137 V at slow_cold against 1.10 V), pending
   * - L5
     - PG rises at 0.50 V on a real cold start: the divider divides capacitively on a fast ramp.
     - high
     - A cmim across each divider diode, a slope boost into the tail and a wider pair. Rise 0.601-0.671 V from a
       0.2 us to a 1 ms ramp at three corners; 0.616 V with a 2.1 mV edge in a -15 dBm cold start.
     - row pg_start (sim pgstart, seven slopes); make coldstart (doc/coldstart.md)
   * - L6
     - One mismatch sample stalls the solver at the PG edge.
     - high
     - The pg bench's 1 mV/us ramp has a corner every 0.5 us in the windows where a threshold can fall, so the
       solver's steps there stay below about 0.27 us; all 30 samples complete at typ, slow_cold and fast_hot, and
       no completed sample moved by more than 0.83 mV. Over 300 samples at typ 9 still stop: the kit's compiled
       PSP model returns NaN on a diverged Newton iterate at the hysteresis fold (doc/notes/pgood-stall.md,
       section 5).
     - rows pg_rise, pg_hyst (30 samples at each corner); fault pg_no_hyst
   * - L7
     - The gap figures do not refuse a low PG at the start.
     - medium
     - fk::gap_figures takes PG/VOUT at t = 0 and refuses below 0.8.
     - tests gap_figures_refuse_a_low_pg_at_the_start, post_gap_gives_no_figure_without_pg
   * - L8
     - .ci/run skips configurations named signoff/dev_*.
     - medium
     - Every configuration in signoff/ is run.
     - .ci/run
   * - L9
     - The clamp loop's stability is not shown (36.4 degrees at typ once measured).
     - high
     - A source resistor in the shunt lowers its transconductance at high current. Phase margin 46.7 / 46.7 /
       62.3 degrees at typ / slow_cold / fast_hot with the limiter extracted (CI), 50.1 and 52.7 at the
       crossings (make crossings on the cells of that time). The comparator limiter (V1) gives 74.6 / 77.1 /
       50.7 degrees extracted, 69.8 and 52.7 at the crossings (CI run of 5080cf5), and 75.95-78.33 degrees over
       29 of 30 mismatch samples at slow_cold (doc/notes/limiter-comparator.md, section 6).
     - row stability (sim lim_loop); tests/test_lim_loop.tcl
   * - L10
     - The sensitivity is not stated in dBm.
     - low
     - psens holds the rail at 0.75 V under 4 uA and steps the power down from -15 dBm: -20.25 dBm at typ.
     - row psens_dbm (at most -18 dBm); tests power_zero_*
   * - D1
     - With no RF the cross-coupled stage is a latch; an operating point solved without a guess found it
       latched in 7 of 8 mismatch samples at typ, and -15 dBm did not flip it.
     - medium
     - The warm benches start the pumps at their switching state (benches/rectstate.sp). A 30 us RF outage
       latches both stages in all 8 samples, and -15 dBm flips them back: 0.907-0.914 V under 4 uA after the
       return (doc/notes/rectifier-dc-latch.md).
     - row sens_mismatch (8 samples); recorded run sim outage with 8 samples
   * - D2
     - The rail's first 16 ns from empty at +5 dBm lift stage 2's p-well 0.131 V above its n-ring; the
       sign-off cannot check the isolation.
     - low
     - The junction passes under 0.1 nA at 0.3 V forward (kit's model, an estimate); the ovp bench prints every
       stage's VH - VL and VH - GND as the stand-in.
     - rows iso_junction, iso_junction_stress; pending fk_rect_stage_isolbox (tool)
   * - D3
     - At ss with bcs passives the clamp peaks at 1.262 V (final cells, limiter extracted): the trip rests on
       rhigh's sheet resistance.
     - high
     - The comparator limiter (V1) holds the clamp there at 1.130 V (crossing_clamp, CI run of 5080cf5, extracted).
       Until D8 the limiter alone sank 0.5 mA at 1.124 V there, above its own 0.9-1.1 V window: at the slow
       corners its DC path set the trip, and a 1:3 copy that brings it to 1.071 V costs 63 mV of sensitivity at
       typ (doc/notes/limiter-comparator.md, section 5).
     - signoff/crossings.toml (doc/crossings.md); row crossing_lim_trip
   * - D4
     - The first drawn limiter's long Metal3 channel put about 60 fF on TH and 50 fF on Y against estimates of 3
       and 13 fF; the ovp arrival at slow_cold reached 1.212 V against the clamp row's 1.2 V.
     - high
     - TH and Y moved between quiet tracks and every track cut to the span of its drops: 1.191 V on the ovp
       arrival at slow_cold (recorded in the layout note of that cell, since rewritten for the comparator cell).
       The comparator cell (V1) was drawn anew: its most sensitive node is the tail's bias B, at about 0.8 mV of
       the ideal arrival per fF, and CB and CF were drawn at the foot of the capacitor column to shorten it
       (doc/notes/limiter-layout.md, section 7). The limiter alone passes DRC, LVS and its trip row at every
       corner.
     - CI: rows clamp and lim_arrival on the extracted limiter; signoff run signoff/fk_limiter.toml (row
       lim_cell_trip, fault lim_ng_tap)
   * - D5
     - With the limiter simulated from its extraction, the sign-off on a clean clone outran CI's 7,200 s: each
       whole-harvester bench took about three times as long, and start_weak did not finish in 30 minutes.
     - high
     - ngspice's default solver here, Sparse 1.3, spent two thirds of a run factoring the extracted netlist;
       every configuration and the project's own header now name KLU (doc/notes/solver-ci-time.md).
     - CI wall time (doc/ci-time.md)
   * - D6
     - The planted fault rect_uncrossed (MP1 uncrossed) fails the row sensitivity at fast_hot (0.697 V) but
       leaves the model's VOUT above 0.75 V at every corner (0.848 V at fast_hot), so model_vout does not fail.
     - medium
     - The tables were taken with an ideal balanced drive at the pins, which the faulted stage unbalances. They
       are now taken through the bench's own source and L-match at eight powers and three rails, and the match
       step solves by secant steps (doc/notes/model-fault-balance.md). In CI the fault reads 0.684 V at fast_hot
       against the transistors' 0.696 V, and model_vout fails; nominal, model_agree is 0.2-0.8 mV.
     - CI: fault rect_uncrossed_model (row model_vout)
   * - D7
     - Drawn in 8 um fingers, the stage's NMOS pass far more current than the schematic's 2 um fingers described:
       at typ, 16 um at VGS 0.4 V and VDS 0.375 V pass 11.3 uA as 8 x 2 um and 20.5 uA as 2 x 8 um in the kit's
       model (the PMOS 18.1 uA either way). LVS compares total widths only, so it does not see this.
     - medium
     - The schematic gives the finger counts as drawn (ng 2 and 4). stage_current rose 45% at typ, the match was
       retuned (V_to 0.531 V), sens.vout_v moved at most 1.2 mV (doc/notes/stage-layout.md).
     - signoff run signoff/fk_rect_stage.toml (row stage_current); make tune
   * - D8
     - +5 dBm rising on a settled limiter (after a 2-3 us gap, or onto 0.95 V) peaked 1.229 V at slow_cold.
     - high
     - Tail biased by a copy of D1, a second CF, taps in the comparator: 1.118 V.
     - ovp runs c-e; crossings
   * - V1
     - The limiter holds the clamp by 9 mV at slow_cold and misses it under mismatch and at the ss, bcs-passives
       crossing; the rail settles 40 mV above the clamp_settled target; 5 of 30 typ samples leak over 80 nA; the
       loop's phase margin is 46.7 deg against a 50 deg design target.
     - high
     - The limiter was rebuilt: a comparator of the rail, on a five-diode divider, against the gate-source
       difference of an hv and an lv NMOS, with a tail fed by the rail's slope and a difference output, drives the
       shunt's gate beside the DC path, whose mirror is now short; a feed-forward cmim from the rail to the gate
       replaces the coupling capacitor, so nothing is left to discharge through the string; PA's gate moved to
       NG, since MA fed an open TAPA from NG (doc/notes/limiter-comparator.md). Extracted, in the CI run of 5080cf5:
       clamp 1.120 V at slow_cold and 1.130 V at ss with bcs passives; lim_arrival 1.168 V; lim_arrival_mc
       1.157-1.183 V; lim_leak_typ_mc 23.2-27.8 nA; clamp_arrival_mc 1.110-1.138 V over 30 samples;
       clamp_settled 1.017 V; phase margin at least 50.7 deg at the corners and 52.7 deg at the crossings. The
       limiter's own trip at ss with bcs passives, 1.124 V, stayed above its 0.9-1.1 V window until D8 (D3).
     - rows lim_arrival, lim_arrival_mc, lim_leak_typ_mc, clamp_arrival_mc (8 samples in CI), clamp_settled,
       stability; signoff/crossings.toml; recorded run lim_loop with 30 samples at slow_cold
   * - V2
     - The lock sampled power-good's mismatch at typ alone; at every corner 2 of the 30 slow_cold samples (seeds 9
       and 21) stop at PG's edge with "timestep too small".
     - high
     - The lock now samples pg_rise and pg_hyst at the three corners. Of three remedies (the 10x shorter step over
       the whole bench, capacitance at the loop's nodes, short steps only where a threshold can fall) the third
       completes all 90 samples with no completed sample moved over 0.83 mV; with short steps in the slow run's
       falling window too, the planted fault pg_no_hyst completes its 90 as well (1.7 times the bench's time); the
       first moved one fast_hot rise by 2.1 mV (the old 5 us step's error) at 7.5 times, the second moved the stop
       to other seeds or pushed pg_rate over 5 mV (doc/notes/pgood-stall.md, section 5).
     - rows pg_rise, pg_hyst, pg_rate; fault pg_no_hyst
   * - V3
     - CI took 5,846 s on a clean clone; the extracted stage held 48 PSP instances a stage and the limiter 93 rhigh
       units (each with its thermal node) and 695 wire capacitors, so 60 RF cycles of the harvester cost 2.7 times
       the all-schematic run; ovp wrote every net at T/50 for its pair scan; the model bench ran four ngspice at
       once.
     - high
     - Stage in 8 um fingers (12 MOS a stage; gate RC 5 ps against the 1.09 ns period), the string in 45 units of
       100 um (395 wire capacitors), ovp saving only the 29 nets of MOS terminals, each long run's length argued
       in its deck (ovp's run from empty, ovp_arr, start_weak, cin and the model's held runs shortened; start,
       gap and gap_strong kept), sens and psens bracketing their zero in fewer runs, the model bench one ngspice
       at a time, the drawn cells' configurations beside the harvester's (doc/notes/ci-time.md).
     - CI wall time, 1925 s on a clean clone of afe9404 (aim 1800 s, budget 2700 s), and every row's shift
       (doc/ci-time.md, doc/notes/ci-time.md); tclsh scripts/rfcost.tcl. Open again: with the comparator
       limiter and the crossings' configuration, a clean clone of f4335b3 took 3,288 s on a machine where the
       cells of afe9404 run 1.41 times slower (doc/notes/ci-time.md, section 6); with ovp's five runs, 0f05144
       took 3,154 s (section 7).
   * - V4
     - The datasheet said that the corners use typical passives; slow_cold takes the wcs and fast_hot the bcs
       corners of the resistors, capacitors and HBTs.
     - low
     - Section 3 of the datasheet says so.
     - signoff/corners.toml
   * - V5
     - The detector draws 169.5 nA of the IP's 244 nA at 0.75 V typ, against its 150 nA budget.
     - medium
     - Open: the detector is to be brought within 150 nA at typ, with the iq bench printing each block's share.
     - row quiescent (CI); pending with the detector's rework
   * - V6
     - Three of the five tap straps move the clamp by less than 0.1 mV at typ; at slow_cold TAPA to TAPB moves it
       +12.0 mV.
     - medium
     - The taps are a two-bit trim of the rebuilt limiter: TAPA adds a unit to the comparator's hv half and to the
       DC copy, TAPB a unit to its lv half and shorts part of the string. Schematic: four levels 23.5, 34.9 and
       27.3 mV apart at typ; at slow_cold 16.6, 28.0 and 19.0 mV, two gaps short of 20 mV until D8; every strap
       keeps its clamp, leak and arrival rows at typ and slow_cold.
     - rows lim_tap_* at typ and slow_cold
   * - V7
     - A 300 us point of the model takes 27 s in Icarus, 7 times faster than ngspice; at -20 dBm its VOUT is 86 mV
       off the transistors.
     - medium
     - Open: event-driven operating points with the rail integrated in closed form between them; rows at -20 and
       -10 dBm.
     - make sweeps (doc/sweeps.md)
   * - V8
     - scripts/ outweigh the cells, benches and layout scripts together, with duplicated helpers.
     - low
     - Open: one ngspice launcher, one held-rail deck writer, one power-good reader.
     - make test
   * - V9
     - The README's results and the datasheet's characteristics gave the limiter before D8.
     - low
     - Both rewritten by scripts/results.tcl from the clean-clone CI run of 0f05144.
     - CI; tclsh scripts/results.tcl
