# -----------------------------------------------------------------------------
# sweeps.tcl  long sweeps on the model, checked by transistor points
# -----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source $here/model.tcl
source $here/pgmeas.tcl

set corner typ
set work $fk::root/build/sweeps
file delete -force $work
file mkdir $work

# the corner's header and the netlist the rows simulate (drawn cells extracted), as files for the decks
proc write_file {path text} { set f [open $path w]; puts -nonewline $f $text; close $f; return $path }
set header [write_file $work/header.spice [fk::header ihp-sg13g2 $corner]]
set cells [fk::cells {} 0]
regsub -all -line {^\.include .*sg13g2_stdcell\.spice$} $cells {} cells
set netlist [write_file $work/cells.spice $cells]

# seconds that SCRIPT takes
proc timed {script} {
    set t0 [clock milliseconds]
    uplevel 1 $script
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}

# ------------------------------------------------------------- transistor runs
# Each run has a folder of its own: the cold start and the gap beside the tables' three held-rail decks, then the
# model's points and the transistor runs in one pool, eight at a time; the seconds of a run are its own wall
# time, with the others running beside it.
set jobs {}
proc deck_of {bench map} {
    global header netlist
    set f [open $fk::root/benches/$bench.sp]; set lines [split [string map $map [read $f]] \n]; close $f
    return "[lindex $lines 0]\n[model::includes $header $netlist 0][join [lrange $lines 1 end] \n]"
}
# job NAME DECK: an ngspice run of DECK in build/sweeps/NAME, for the pool
proc job {name deck} {
    global work jobs
    fk::spiceinit $work/$name
    set f [open $work/$name/run.sp w]; puts $f $deck; close $f
    lappend jobs $work/$name {ngspice -b run.sp}
}
# sens_job NAME DBM FREQ START: a transistor point of benches/sens.sp, searched by scripts/model.tcl from START
proc sens_job {name dbm freq start} {
    global work jobs header netlist
    file mkdir $work/$name
    lappend jobs $work/$name [list tclsh $fk::root/scripts/model.tcl sens $work/$name $header $netlist $dbm $freq $start]
}

# the machine's load (1-minute average) at the start, given in the record
set load_start [lindex [exec cat /proc/loadavg] 0]

# the two long runs start first, beside the tables
fk::ngspice_spawn $work/coldstart [deck_of coldstart {}]
fk::ngspice_spawn $work/gap [deck_of gap {}]

# ------------------------------------------------------------- tables over the whole power range
set tpowers {-26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -5 -2 1 4 7}
set rails {0.20 0.40 0.55 0.70 0.85}
set tcharacterise [timed { set tables [model::characterise $work $header $netlist $tpowers $rails 1] }]
puts "tables: $tables ([format %.0f $tcharacterise] s)"

# model_job TAG DBM ILOAD FREQ: one steady point of the model (300 us of model time) in build/sweeps/m/TAG, for the
# pool; model_read TAG: its VOUT, or an error where the model failed
proc model_job {tag dbm iload freq} {
    global work jobs
    lappend jobs $work/m/$tag [list vvp -n $work/tb.vvp +dbm=$dbm +iload=$iload +freq=$freq +run_us=300 +trace_ns=1000]
}
proc model_read {tag} {
    global work
    set f [open $work/m/$tag/run.log]; set out [read $f]; close $f
    if {[regexp -line {^(FATAL|ERROR)} $out]} { error "the model failed in $work/m/$tag" }
    return [fk::need [fk::values $out] vout_v]
}

# ------------------------------------------------------------- the model's efficiency (held rail: no time steps)
set out [model::icarus $work $tables +held_v=0.8 +held_from_dbm=-20 +held_to_dbm=5 +held_step_db=0.5 +iload=0]
set f [open $work/eff_power.dat w]
puts $f "# dBm efficiency_pct at 0.8 V (model, $corner)"
foreach line [split $out \n] {
    if {[regexp {^held (\S+) dBm .* efficiency (\S+) %} $line -> p e]} { puts $f "$p $e" }
}
close $f

# ------------------------------------------------------------- transistor points
# The searches start at the model's VOUT, rounded to 10 mV; those seven model points run first, side by side.
set checkpoints {p-20 -20 915e6 p-15 -15 915e6 p-10 -10 915e6 p-5 -5 915e6 p5 5 915e6 f868 -15 868e6 f960 -15 960e6}
foreach {tag dbm freq} $checkpoints { model_job check_$tag $dbm 4e-6 $freq }
set mseconds [fk::pool $jobs 8]
set jobs {}
foreach {tag dbm freq} $checkpoints { set check_vm($tag) [model_read check_$tag] }
foreach p {-20 -15 -10 -5 5} { sens_job sens_p$p $p 915e6 [format %.2f $check_vm(p$p)] }
foreach mhz {868 960} { sens_job sens_f$mhz -15 ${mhz}e6 [format %.2f $check_vm(f$mhz)] }

# the detector alone on a 1 mV/us ramp up and down, at each corner
foreach c {typ slow_cold fast_hot} {
    job pg_$c "power-good on a 1 mV/us ramp, $c
[model::includes [write_file $work/header_$c.spice [fk::header ihp-sg13g2 $c]] $netlist 0]
VR VOUT 0 pwl(0 0 10u 0.45 310u 0.75 320u 0.75 620u 0.45)
XP VOUT 0 PG fk_pgood
.control
set wr_singlescale
tran 0.2u 620u
wrdata pg.dat v(vout) v(pg)
.endc
.end"
}

# the limiter alone, its rail swept, open and at each strap
set straps {open {} tapa_vout {VSA TAPA VOUT 0} tapb_vout {VSB TAPB VOUT 0} tapa_gnd {VSA TAPA 0 0}
            tapb_gnd {VSB TAPB 0 0} tapa_tapb {VSA TAPA TAPB 0}}
foreach {name strap} $straps {
    job lim_$name "limiter I-V, strap $name
[model::includes $header $netlist 0]
VR VOUT 0 0
XL VOUT 0 TAPA TAPB fk_limiter
$strap
.control
set wr_singlescale
dc VR 0.6 1.25 0.005
let ilim = -i(vr)
wrdata lim.dat ilim
.endc
.end"
}
# the model's sweeps, after the transistor runs in the same pool
set powers {}
for {set p -200} {$p <= 50} {incr p 5} { lappend powers [expr {$p / 10.0}] }
foreach p $powers {
    foreach {name iload} {0 0 4 4e-6 15 15e-6} { model_job vp_${p}_$name $p $iload 915e6 }
}
for {set mhz 860} {$mhz <= 960} {incr mhz 5} { model_job vf_$mhz -15 4e-6 [expr {$mhz * 1e6}] }
set seconds [fk::pool $jobs 8]
foreach {dir command} $jobs {
    if {[lindex $command 0] ne "vvp"} { fk::ngspice_check [fk::wait $dir] $dir/run.log } else { fk::wait $dir }
}
set f [open $work/vout_power.dat w]
puts $f "# dBm vout_0uA vout_4uA vout_15uA (model, $corner)"
foreach p $powers {
    puts $f [format "%.1f %.4f %.4f %.4f" $p [model_read vp_${p}_0] [model_read vp_${p}_4] [model_read vp_${p}_15]]
}
close $f
set f [open $work/vout_freq.dat w]
puts $f "# MHz vout_4uA at -15 dBm (model, $corner)"
for {set mhz 860} {$mhz <= 960} {incr mhz 5} { puts $f [format "%d %.4f" $mhz [model_read vf_$mhz]] }
close $f
foreach name {coldstart gap} { fk::ngspice_wait $work/$name }
set load_end [lindex [exec cat /proc/loadavg] 0]

# VOUT where the net rail current is zero, as scripts/model.tcl sens printed it
proc sens_vout {name} {
    global work
    set f [open $work/$name/run.log]; set v [fk::values [read $f]]; close $f
    return [list [fk::need $v vout_v] ""]
}

set checks {}
set tmodel 0.0
set tspice 0.0
foreach p {-20 -15 -10 -5 5} {
    lassign [sens_vout sens_p$p] vt note
    set vm $check_vm(p$p); set tm [dict get $mseconds $work/m/check_p$p]
    set tspice [expr {$tspice + [dict get $seconds $work/sens_p$p]}]; set tmodel [expr {$tmodel + $tm}]
    lappend checks [list "$p dBm, 915 MHz" $vm $vt $note $tm [dict get $seconds $work/sens_p$p]]
}
set f [open $work/checks_power.dat w]
puts $f "# dBm vout_4uA (transistors, $corner)"
foreach c $checks { if {[lindex $c 2] ne ""} { puts $f "[lindex [lindex $c 0] 0] [lindex $c 2]" } }
close $f
set f [open $work/checks_freq.dat w]
puts $f "# MHz vout_4uA at -15 dBm (transistors, $corner)"
foreach c [lrange $checks 1 1] { puts $f "915 [lindex $c 2]" }
foreach mhz {868 960} {
    lassign [sens_vout sens_f$mhz] vt note
    if {$vt ne ""} { puts $f "$mhz $vt" }
    set vm $check_vm(f$mhz); set tm [dict get $mseconds $work/m/check_f$mhz]
    lappend checks [list "-15 dBm, $mhz MHz" $vm $vt $note $tm [dict get $seconds $work/sens_f$mhz]]
}
close $f

# cold start at -15 dBm, 4 uA switched on by PG (benches/coldstart.sp), 8 us
lassign [pgmeas::read $work/coldstart/coldstart.dat] ts vs ps
set f [open $work/coldstart_tr.dat w]
puts $f "# t_us vout_v pg_v (transistors, $corner)"
set k 0
foreach t $ts v $vs p $ps { if {[incr k] % 20 == 0} { puts $f [format "%.4f %.5f %.5f" [expr {$t * 1e6}] $v $p] } }
close $f
set tr_rise ""
foreach t $ts v $vs p $ps { if {$v > 0.2 && $p > 0.5 * $v} { set tr_rise [expr {$t * 1e6}]; break } }
if {$tr_rise eq ""} { error "PG never rose in the transistors' cold start" }
set tr_end [lindex $vs end]
model::icarus $work $tables +dbm=-15 +iload=4e-6 +load_on_pg=1 +run_us=8 +trace_ns=20 +trace=$work/coldstart_model.dat
set m_rise ""
set f [open $work/coldstart_model.dat]
foreach line [split [read $f] \n] {
    if {[llength $line] == 3 && [lindex $line 2] == 1 && $m_rise eq ""} { set m_rise [lindex $line 0] }
    if {[llength $line] == 3} { set m_end [lindex $line 1] }
}
close $f
if {$m_rise eq ""} { error "PG never rose in the model's cold start" }

# a 2 us gap at 4 uA from 0.75 V (benches/gap.sp)
set f [open $work/gap/run.log]; set gv [fk::values [read $f]]; close $f
set gap_tr [fk::need $gv vmin_v]
set out [model::icarus $work $tables +dbm=-15 +iload=4e-6 +run_us=43 +gap_at_us=40 +gap_us=2 +v_gap=[fk::need $gv vstart_v] +trace_ns=10]
set gap_model [fk::need [fk::values $out] vmin_v]

# ------------------------------------------------------------- the record
set lines {}
foreach c $checks {
    lassign $c what vm vt note tm ts
    set err [expr {$vt eq "" ? "-" : [format %.1f [expr {1000 * ($vm - $vt)}]]}]
    set vts [expr {$vt eq "" ? "no figure" : [format %.4f $vt]}]
    if {$note ne "" && $vt ne ""} { append vts " ($note)" }
    lappend lines [format "| VOUT at 4 uA, %s | %.4f V | %s | %s | %.1f | %.0f |" $what $vm $vts $err $tm $ts]
}
lappend lines [format "| cold start at -15 dBm: time at which PG rises | %s us | %s us | %s | - | - |" \
    [format %.2f $m_rise] [format %.2f $tr_rise] [format "%+.2f us" [expr {$m_rise - $tr_rise}]]]
lappend lines [format "| cold start at -15 dBm: VOUT at 8 us | %.4f V | %.4f V | %.1f | - | - |" $m_end $tr_end \
    [expr {1000 * ($m_end - $tr_end)}]]
lappend lines [format "| 2 us gap from %.3f V: lowest VOUT | %.4f V | %.4f V | %.1f | - | - |" [fk::need $gv vstart_v] \
    $gap_model $gap_tr [expr {1000 * ($gap_model - $gap_tr)}]]

lassign [list $tmodel $tspice] tm ts
set ratio [expr {$ts / $tm}]

# ------------------------------------------------------------- doc/sweeps.md
proc table_of {path cols} {
    set f [open $path]; set rows {}
    foreach line [split [read $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows $line
    }
    close $f
    return $rows
}
set vp {}
foreach line [table_of $work/vout_power.dat 4] {
    lassign $line p v0 v4 v15
    if {abs(fmod($p, 2.5)) < 1e-9} { lappend vp "| $p | $v0 | $v4 | $v15 |" }
}
set ep {}
foreach line [table_of $work/eff_power.dat 2] {
    lassign $line p e
    if {abs(fmod($p, 2.5)) < 1e-9} { lappend ep [format "| %.1f | %.1f |" $p $e] }
}
set vf {}
foreach line [table_of $work/vout_freq.dat 2] {
    lassign $line mhz v
    if {$mhz % 10 == 0 || $mhz == 915 || $mhz == 865} { lappend vf "| $mhz | $v |" }
}
set stamp [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
set f [open $fk::root/doc/sweeps.md w]
puts $f "# Long sweeps on the model, checked by transistors

Written by `make sweeps` (scripts/sweeps.tcl) on $stamp; not edited by hand. Corner $corner, nominal devices.
The model is model/fk_harvester.sv in Icarus, its tables characterised in the same run on the netlist that the
sign-off simulates: the drawn cells ([join $fk::drawn {, }]) extracted with capacitance only, the other cells on
their schematics. The tables come from held-rail runs driven through the sens bench's source and L-match at
[llength $tpowers] available powers from [lindex $tpowers 0] to [lindex $tpowers end] dBm, at the rails [join $rails {, }] V;
characterising them took [format %.0f $tcharacterise] s. Each model point settles
for 300 us of model time. The transistor points search the zero of the surplus current with the rail held
(scripts/model.tcl sens, the sens bench's netlist), to 6 mV.

## 1. VOUT against available power

The model's VOUT at 915 MHz is listed every 2.5 dB below (the curve, every 0.5 dB, is doc/vout_power.png).

| dBm | 0 uA (V) | 4 uA (V) | 15 uA (V) |
|---|---|---|---|
[join $vp \n]

## 2. Efficiency against available power

The model's efficiency with the rail held at 0.8 V (the surplus current into the holding source times 0.8 V,
over the available power) is listed below. The stretch row eff_model asks at least 20 % from -18 to -8 dBm.

| dBm | efficiency (%) |
|---|---|
[join $ep \n]

## 3. VOUT against frequency

The model's VOUT at -15 dBm and 4 uA with the match tuned at 915 MHz is listed below (868 and 915 MHz
included).

| MHz | VOUT (V) |
|---|---|
[join $vf \n]

## 4. The model against the transistors

Each check below gives the model's figure, the transistors' figure, the error (model minus transistors) and,
for the power points, the wall seconds of each side.

| check | model | transistors | error (mV or us) | model (s) | ngspice (s) |
|---|---|---|---|---|---|
[join $lines \n]

## 5. Speed

On the five power points of section 4 the model took [format %.1f $tm] s and ngspice [format %.0f $ts] s, a
ratio of [format %.0f $ratio]. Each side's seconds are the wall time of its own runs: the model's seven check
points ran side by side, then the searches ran in a pool of eight runs at a time with the detector, the limiter
and the model's sweep points, the cold start and the gap beside them. The five searches made
[llength [glob $work/sens_p*/held_*.log]] held-rail runs of 450 RF cycles between them; a model point is one Icarus
run of 300 us of model time, its start included. The machine's load average (1 minute) was $load_start
when the sweeps started and $load_end when the transistor runs ended, other work included. Characterising the
tables is not counted on either side."
close $f
puts "wrote doc/sweeps.md"

# the detector's and the limiter's curves, for the plots
foreach c {typ slow_cold fast_hot} { file copy -force $work/pg_$c/pg.dat $work/pg_$c.dat }
foreach {name strap} $straps { file copy -force $work/lim_$name/lim.dat $work/lim_$name.dat }
