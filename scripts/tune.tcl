# -----------------------------------------------------------------------------
# tune.tcl  tunes the benches' L-match at typ
# -----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source $here/fklib.tcl
source $here/match.tcl

# Bisection on the drive for the threshold V_to (rail held at 0.75 V, 4 uA, PG high), the pins' Rp and Cp
# there, then the L-match with a Q = 30 inductor into benches/match.inc.
set corner [expr {[llength $argv] ? [lindex $argv 0] : "typ"}]
set header [fk::header ihp-sg13g2 $corner]
# FK_NETLISTS may name another folder of leaf netlists (default build/netlists).
set cells [fk::cells [expr {[info exists env(FK_NETLISTS)] ? $env(FK_NETLISTS) : ""}]]
set work $fk::root/build/tune/$corner
set freq 915e6
set period [expr {1.0 / $freq}]

# One held-rail run at amplitude A: net rail current (A into the holding source), G and B of the pins.
proc held_run {a} {
    global header cells work freq period
    set settle [expr {120 * $period}]
    set stop [expr {$settle + 100 * $period}]
    set deck [fk::held_deck "tune: held rail, ideal drive A = $a V" $header $cells $a $freq $settle $stop]
    set v [fk::values [fk::ngspice $work held "$deck"]]
    if {[fk::need $v pgmin] < 0.6} { error "PG was not high in the held-rail run at A = $a V (lowest [fk::need $v pgmin] V)" }
    return [list [fk::need $v inet] [fk::need $v g] [fk::need $v b]]
}

# Bisection for the zero of the net current (it grows with A).
set lo 0.3; set hi 1.2
lassign [held_run $lo] ilo
lassign [held_run $hi] ihi
if {$ilo >= 0} { error "even A = $lo V carries the load: widen the search" }
if {$ihi <= 0} { error "A = $hi V does not carry the load at $corner: the rectifier falls short" }
for {set k 0} {$k < 9} {incr k} {
    set mid [expr {($lo + $hi) / 2}]
    lassign [held_run $mid] i g b
    puts [format "A = %.4f V: net rail current %+.3f uA" $mid [expr {$i * 1e6}]]
    if {$i < 0} { set lo $mid } else { set hi $mid }
}
set vto [expr {($lo + $hi) / 2}]
lassign [held_run $vto] i g b
set w [expr {2 * acos(-1) * $freq}]
set rp [expr {1.0 / $g}]
set cp [expr {$b / $w}]
set m [fk::lmatch $rp $cp $freq 30 50]
set side [fk::cmim_size [dict get $m cm]]
set text [format {* Written by `make tune` (scripts/tune.tcl) at %s for -15 dBm on the extracted %s (other leaves
* schematic); not edited by hand.
* Threshold V_to = %.4f V differential peak (rail held at 0.75 V, 4 uA load, PG high); there the pins
* present Rp = %.0f ohm and Cp = %.1f fF (differential). L-match from 50 ohm with a Q = 30 inductor:
* q = %.2f, total tuning capacitance %.1f fF, of which the cmim %.1f fF (%.2f um square);
* %.0f%% of the available power reaches Rp (the rest heats the inductor).
.param lm=%.5g rlm=%.5g cm_w=%.4gu cm_l=%.4gu} \
    $corner [join $fk::drawn { and }] $vto $rp [expr {$cp*1e15}] [dict get $m q] [expr {[dict get $m ct]*1e15}] [expr {[dict get $m cm]*1e15}] \
    $side [expr {100*[dict get $m share]}] [dict get $m l] [dict get $m rl] $side $side]
set f [open $fk::root/benches/match.inc w]; puts $f $text; close $f
puts $text
