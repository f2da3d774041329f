# -----------------------------------------------------------------------------
# model.tcl  model bench: block tables, Icarus run, transistor check
# -----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source $here/fklib.tcl
source $here/modellib.tcl

namespace eval model {
    variable freq 915e6
}

# model::includes HEADER NETLIST ?HARNESS?: the deck lines that load the corner and the cells, and (HARNESS 1)
# the bench parts that whole-harvester benches share
proc model::includes {header netlist {harness 1}} {
    global env
    set std $env(PDK_ROOT)/$fk::kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set text ".include $header\n.include $netlist\n.include $std\n"
    if {$harness} { append text ".include $fk::root/benches/harness.sp\n" }
    return $text
}

# model::probe: the IP's top level as cells/fk_harvester.spice has it, renamed fk_probe, with an ammeter VM in
# the rectifier's output, so that a deck reads the rectifier's current apart from the other blocks'
proc model::probe {} {
    set f [open $fk::root/cells/fk_harvester.spice]; set text [read $f]; close $f
    if {![regexp -lineanchor {^\.subckt fk_harvester .*?^\.ends fk_harvester$} $text top]} {
        error "cells/fk_harvester.spice has no fk_harvester subcircuit"
    }
    set n [regsub -line {^XR (\S+) (\S+) VOUT (\S+) fk_rectifier$} $top "XR \\1 \\2 VR \\3 fk_rectifier\nVM VR VOUT 0" top]
    if {$n != 1} { error "the IP's top level has no rectifier XR on VOUT" }
    return [string map {fk_harvester fk_probe} $top]\n
}

# ------------------------------------------------------------- held-rail runs
# the whole harvester, its rail held, no load, driven through the benches' balanced 50 ohm source and L-match
# (benches/rfsource.sp) at each available power of POWERS (dBm). Each run gives the rectifier's DC current and
# the cosine and sine averages of the pins' differential voltage and current, (iP - iN)/2: from them the pins'
# amplitude A (the fundamental's peak) and their fundamental admittance G + jB (fk::admittance). A stage whose
# halves differ draws a common-mode current, which the source's legs turn into a common-mode voltage at the
# pins; driving the pins through the source keeps that in the tables. With APART 1 each rail runs in a deck of
# its own, the decks side by side (one ngspice thread each).
proc model::held_runs {work incl powers rails {apart 0}} {
    if {$apart} {
        foreach v $rails {
            set dir $work/held_$v
            fk::ngspice_spawn $dir [model::held_deck $incl $powers [list $v]]
        }
        set out ""
        foreach v $rails { append out [fk::ngspice_wait $work/held_$v] \n }
    } else {
        set out [fk::ngspice $work held [model::held_deck $incl $powers $rails]]
    }
    set runs [model::held_parse $out]
    if {[llength $runs] != [llength $powers] * [llength $rails]} {
        error "the held-rail decks printed [llength $runs] of [expr {[llength $powers] * [llength $rails]}] runs ($work)"
    }
    return $runs
}

# model::held_parse OUT: the runs {P V A IRECT G B} of the held-rail decks' output
proc model::held_parse {out} {
    variable freq
    set runs {}
    foreach line [split $out \n] {
        if {[regexp {^held\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> p v irect vc vs ic is]} {
            set y [fk::admittance $vc $vs $ic $is $freq]
            set a [expr {2 * hypot([fk::num "pins' cosine average" $vc], [fk::num "pins' sine average" $vs])}]
            lappend runs [list $p $v $a $irect [dict get $y g] [expr {2 * acos(-1) * $freq * [dict get $y c]}]]
        }
    }
    return $runs
}

# model::held_deck INCL POWERS RAILS: the deck of the held-rail runs, every power at every rail
proc model::held_deck {incl powers rails} {
    variable freq
    set per [expr {1.0 / $freq}]
    # the pins' envelope settles with the L-match's time constant, at most 2q/w (13.5 RF cycles at q = 42): 100
    # cycles are 7 of them, and the averages of the settled waveform need only whole cycles, here 50 (120 and
    # 100 until the CI time was cut: at typ the model's VOUT moved 0.002 mV and its lowest efficiency +0.04%)
    set settle [expr {100 * $per}]
    set stop [expr {$settle + 50 * $per}]
    set dt [expr {$per / 50}]
    set pavs {}
    foreach p $powers { lappend pavs [format %.6g [expr {1e-3 * 10 ** ($p / 10.0)}]] }
    return "model tables: held rails, driven through the bench's 50 ohm source and L-match
$incl[model::probe].param pav=31.6e-6 vhold=0.8
XS    RFP RFN ENV fk_rfsource pav={pav} freq=$freq
VENV  ENV 0 1
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_probe
VHOLD VOUT 0 {vhold}
.control
save i(v.xh.vm) v(rfp) v(rfn) i(v.xs.vip) i(v.xs.vin) v(pg)
foreach v [join $rails { }]
  foreach p [join $pavs { }]
    alterparam vhold = \$v
    alterparam pav = \$p
    reset
    tran $dt $stop 0 $dt
    let w = 2*pi*$freq
    let vd = v(rfp) - v(rfn)
    let id = (i(v.xs.vip) - i(v.xs.vin))/2
    let vds = vd*sin(w*time)
    let vdc = vd*cos(w*time)
    let ids = id*sin(w*time)
    let idc = id*cos(w*time)
    meas tran irect avg i(v.xh.vm) from=$settle to=$stop
    meas tran vc avg vdc from=$settle to=$stop
    meas tran vs avg vds from=$settle to=$stop
    meas tran ic avg idc from=$settle to=$stop
    meas tran is avg ids from=$settle to=$stop
    let dbm = 10*log10(\$p/1e-3)
    echo \"held \$&dbm \$v \$&irect \$&vc \$&vs \$&ic \$&is\"
  end
end
.endc
.end"
}

# ------------------------------------------------------------- no RF: the IP's own current, the bank, the cmim
# The rail's capacitance at 100 kHz against the rail from 0 to 0.80 V: the bank's MOS capacitors deplete below
# their threshold (about 125 pF at 0.3 V against 235 pF at 0.75 V at typ). Above 0.80 V the limiter's loop adds
# its own reactance to the AC current, so the model holds the capacitance at 0.80 V flat beyond it.
proc model::dc_runs {work incl} {
    set bankrails {}
    for {set k 0} {$k <= 16} {incr k} { lappend bankrails [format %.2f [expr {0.05 * $k}]] }
    set deck "model tables: the other blocks' rail current with no RF, the rail's capacitance, the match's cmim
$incl[model::probe].param vhold=0.75
VP    RFP  0 0
VN    RFN  0 0
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_probe
VHOLD VOUT 0 dc {vhold} ac 1
VCM   CT   0 dc 0 ac 1
XCMT  CT   0 cap_cmim w={cm_w} l={cm_l}
.control
dc VHOLD 0 1.3 0.005
let iip = i(v.xh.vm) - i(vhold)
let k = 0
while k < length(iip)
  let vk = v(vout)\[k\]
  let ik = iip\[k\]
  echo \"ip \$&vk \$&ik\"
  let k = k + 1
end
let ileak = i(v.xh.vm)\[150\]
echo \"rect_leak_075 = \$&ileak\"
ac lin 1 100k 100k
let ccm = abs(imag(i(vcm)))/(2*pi*100e3)
echo \"ccm = \$&ccm\"
foreach v [join $bankrails { }]
  alterparam vhold = \$v
  reset
  ac lin 1 100k 100k
  let cbank = abs(imag(i(vhold)))/(2*pi*100e3)
  echo \"bank \$v \$&cbank\"
end
.endc
.end"
    set out [fk::ngspice $work dc $deck]
    set ip {}
    foreach line [split $out \n] {
        if {[regexp {^ip\s+(\S+)\s+(\S+)\s*$} $line -> v i]} { lappend ip [list $v $i] }
    }
    if {[llength $ip] < 260} { error "the DC sweep printed [llength $ip] rails ($work/dc.log)" }
    set bank {}
    foreach line [split $out \n] {
        if {[regexp {^bank\s+(\S+)\s+(\S+)\s*$} $line -> v c]} { lappend bank [list $v $c] }
    }
    if {[llength $bank] != [llength $bankrails]} {
        error "the AC runs printed the bank's capacitance at [llength $bank] of [llength $bankrails] rails ($work/dc.log)"
    }
    set values [fk::values $out]
    return [list $ip $bank [fk::need $values ccm]]
}

# ------------------------------------------------------------- power-good thresholds
# the detector alone on a rail ramped 0.45 -> 0.75 -> 0.45 V at 1 mV/us
proc model::pg_runs {work incl} {
    set deck "model tables: power-good thresholds at 1 mV/us
$incl
VR    VOUT 0 pwl(0 0 10u 0.45 310u 0.75 320u 0.75 620u 0.45)
XP    VOUT 0 PG fk_pgood
BD    D    0 V = v(pg) - 0.5*v(vout)
.control
tran 0.2u 620u
meas tran trise when v(d)=0 rise=1 from=10u
meas tran tfall when v(d)=0 fall=1 from=320u
meas tran vrise find v(vout) at=trise
meas tran vfall find v(vout) at=tfall
echo \"pgrise = \$&vrise\"
echo \"pgfall = \$&vfall\"
.endc
.end"
    set values [fk::values [fk::ngspice $work pg $deck]]
    return [list [fk::need $values pgrise] [fk::need $values pgfall]]
}

# ------------------------------------------------------------- the transistors at a power and a frequency, 4 uA
# The netlist of benches/sens.sp (50 ohm source, L-match, 4 uA load, rail held), one held rail a run. The rail
# steps by STEP (0.1 V) from START (0.90 V) to bracket the zero of the surplus, which HALVINGS (four) narrow to
# 6 mV; the sweeps start at the model's figure with 0.05 V steps and three halvings, also 6 mV. (The sens
# bench reads its zero on the 0.1 V bracket, which reads low where the limiter's steep current sets it.)
proc model::held_surplus {work netlist per v} {
    set deck "$netlist
.control
alterparam vhold = $v
reset
save i(vhold) v(vout) v(pg)
tran [expr {$per / 50}] [expr {450 * $per}] 0 [expr {$per / 50}]
meas tran inet avg i(vhold) from=[expr {150 * $per}] to=[expr {450 * $per}]
let pgr0 = v(pg)\[0\]/v(vout)\[0\]
echo \"inet = \$&inet\"
echo \"pgr0 = \$&pgr0\"
.endc
.end"
    set values [fk::values [fk::ngspice $work held_[format %.4f $v] $deck]]
    # at 0.70 V and above (the highest rise the specification allows) PG must be high; below, either state
    if {$v >= 0.70 && ![fk::pg_high [fk::need $values pgr0]]} { error "PG was not high at the start of the run held at $v V" }
    return [fk::need $values inet]
}

proc model::sens_search {work incl dbm freq {start 0.90} {step 0.1} {halvings 4}} {
    set f [open $fk::root/benches/sens.sp]; set text [read $f]; close $f
    set pav [format %.6g [expr {1e-3 * 10 ** ($dbm / 10.0)}]]
    # the bench's own power and frequency parameters, each set once on its .param line
    foreach {name value} [list pav $pav fr $freq] {
        if {[regsub -line "^(\\.param .*\\m$name=)\\S+" $text "\\1$value" text] != 1} {
            error "benches/sens.sp has no .param line setting $name"
        }
    }
    set lines [split $text \n]
    set stop [lsearch -exact $lines .control]
    if {$stop < 0} { error "benches/sens.sp has no .control" }
    set netlist "[lindex $lines 0]\n$incl[join [lrange $lines 1 $stop-1] \n]"
    set per [expr {1.0 / $freq}]

    # bracket: lo carries a surplus, hi does not
    set v $start
    set i [model::held_surplus $work $netlist $per $v]
    set points [list [list $v $i]]
    set step [expr {$i >= 0 ? $step : -$step}]
    while {1} {
        set v [expr {$v + $step}]
        if {$v < 0.15 || $v > 1.45} { error "no zero of the surplus between 0.2 and 1.4 V at $dbm dBm" }
        set i [model::held_surplus $work $netlist $per $v]
        lappend points [list $v $i]
        if {($step > 0) == ($i < 0)} break
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points end-1] lo ilo
    lassign [lindex $points end] hi ihi
    if {$step < 0} { lassign [lindex $points 0] lo ilo; lassign [lindex $points 1] hi ihi }

    # halvings
    for {set n 0} {$n < $halvings} {incr n} {
        set mid [expr {($lo + $hi) / 2}]
        set i [model::held_surplus $work $netlist $per $mid]
        lappend points [list $mid $i]
        if {$i >= 0} { set lo $mid; set ilo $i } else { set hi $mid; set ihi $i }
    }
    set z [fk::rail_zero [list [list $lo $ilo] [list $hi $ihi]]]
    return [dict get $z vout]
}

# ------------------------------------------------------------- the model in Icarus
proc model::icarus {work tables args} {
    set vvp $work/tb.vvp
    if {![file exists $vvp]} {
        exec iverilog -g2012 -o $vvp -Ptb_fk_harvester.TABLES=\"$tables\" \
            $fk::root/model/fk_harvester.sv $fk::root/model/tb_fk_harvester.sv 2>@1
    }
    set code [catch {exec vvp -n $vvp {*}$args 2>@1} out]
    if {$code || [regexp -line {^(FATAL|ERROR)} $out]} { error "the model failed: [lindex [split $out \n] 0]" }
    return $out
}

# model::characterise WORK HEADER NETLIST POWERS RAILS ?APART?: the table file in WORK, from block runs at the
# corner, the held rails driven through the source at each of POWERS (dBm) (APART: the held rails side by side,
# as model::held_runs)
proc model::characterise {work header netlist powers rails {apart 0}} {
    variable freq
    set incl [model::includes $header $netlist]
    set runs [fk::source_cells [model::held_runs $work $incl $powers $rails $apart]]
    lassign [model::dc_runs $work $incl] ip bank ccm
    lassign [model::pg_runs $work [model::includes $header $netlist 0]] rise fall
    set f [open $fk::root/benches/match.inc]; set match [read $f]; close $f
    if {![regexp -line {^\.param .*\mlm=(\S+)} $match -> lm]} { error "benches/match.inc gives no lm" }
    set fixed [dict create pg_rise_v $rise pg_fall_v $fall match_l_h $lm match_q 30 match_c_f $ccm source_ohm 50]
    set text [fk::model_tables $runs $ip $bank $fixed [expr {2 * acos(-1) * $freq}]]
    set path $work/tables.txt
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# model::figures WORK TABLES: the model's VOUT at -15 dBm and 4 uA, and its lowest efficiency at 0.8 V
proc model::figures {work tables} {
    set out [model::icarus $work $tables +dbm=-15 +iload=4e-6 +run_us=300 +trace_ns=1000]
    set vout [fk::need [fk::values $out] vout_v]
    set out [model::icarus $work $tables +held_v=0.8 +held_from_dbm=-18 +held_to_dbm=-8 +iload=0]
    set effs {}
    foreach line [split $out \n] {
        if {[regexp {^held .* efficiency (\S+) %} $line -> e]} { lappend effs [fk::num efficiency $e] }
    }
    if {[llength $effs] != 11} { error "the model printed [llength $effs] of 11 efficiencies" }
    return [list $vout [tcl::mathfunc::min {*}$effs]]
}

# ------------------------------------------------------------- the command bench
# One ngspice run at a time: the block runs, the model in Icarus, then the transistors' search, started at the
# model's figure with 0.05 V steps and two halvings (a 12.5 mV bracket, read on its straight line), as the
# sweeps start theirs. The bracket is checked by the sign of the surplus, so the start sets only the cost.
proc model::bench {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} { error "$name is not set: the model bench runs under signoff" }
    }
    set work $env(SIGNOFF_DIR)
    set tables [model::characterise $work $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
                    {-22 -20 -18 -16 -14 -12 -10 -8} {0.65 0.80 0.95}]
    lassign [model::figures $work $tables] vout eff
    set start [format %.3f [expr {min(max($vout, 0.30), 1.30)}]]
    set incl [model::includes $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) 0]
    set vtr [model::sens_search $work/sens $incl -15 915e6 $start 0.05 2]
    puts "vout_v = $vout"
    puts "vout_tr_v = $vtr"
    puts "vout_err_mv = [expr {1000 * abs($vout - $vtr)}]"
    puts "eff_min_pct = $eff"
}

# tclsh scripts/model.tcl: the command bench; tclsh scripts/model.tcl sens WORK HEADER NETLIST DBM FREQ ?START?:
# one transistor point of the sweeps, its search started at START
if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[lindex $argv 0] eq "sens"} {
        lassign [lrange $argv 1 end] work header netlist dbm freq start
        set search [expr {$start eq "" ? {} : [list $start 0.05 3]}]
        if {[catch {puts "vout_v = [model::sens_search $work [model::includes $header $netlist 0] $dbm $freq {*}$search]"} message]} {
            puts stderr "model.tcl sens: $message"; exit 1
        }
        exit 0
    }
    if {[catch model::bench message]} { puts stderr "model.tcl: $message"; exit 1 }
}
