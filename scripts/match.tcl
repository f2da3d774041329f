# -----------------------------------------------------------------------------
# match.tcl  lumped L-match from the pins' input
# -----------------------------------------------------------------------------

# L-match: source Rs, series L with loss w L / QL, then Rp || Ct at the pins (Ct = Cp + Cm, q = w Ct Rp).
# Matched when w L = Rp q / (1 + q^2) and Rp (1 + q / QL) / (1 + q^2) = Rs.

# fk::lmatch RP CP F QL RS: dict with l (H), rl (ohm), ct and cm (F), q, and share (power reaching Rp
# as a share of the available power: the inductor's loss).
proc fk::lmatch {rp cp f ql rs} {
    foreach {name v} [list Rp $rp Cp $cp f $f QL $ql Rs $rs] {
        if {![string is double -strict $v]} { error "lmatch: $name is '$v', not a number" }
    }
    if {$rp <= $rs} { error "lmatch: Rp = $rp ohm is not above Rs = $rs ohm, so a shunt-C L-match can't raise it" }
    if {$cp < 0 || $f <= 0 || $ql <= 0} { error "lmatch: Cp, f and QL must be positive" }
    set w [expr {2 * acos(-1) * $f}]
    # g(q) = Rp (1 + q/QL) / (1 + q^2) - Rs falls from Rp - Rs > 0 through zero once for q > 0.
    set lo 0.0; set hi 1e4
    for {set i 0} {$i < 200} {incr i} {
        set q [expr {($lo + $hi) / 2}]
        set g [expr {$rp * (1 + $q / $ql) / (1 + $q * $q) - $rs}]
        if {$g > 0} { set lo $q } else { set hi $q }
    }
    set q [expr {($lo + $hi) / 2}]
    set l [expr {$rp * $q / (1 + $q * $q) / $w}]
    set ct [expr {$q / ($w * $rp)}]
    set cm [expr {$ct - $cp}]
    if {$cm <= 0} { error "lmatch: the IP's own input capacitance [format %.3g $cp] F is more than the [format %.3g $ct] F the match needs" }
    set rl [expr {$w * $l / $ql}]
    set share [expr {($rs - $rl) / $rs}]
    return [dict create l $l rl $rl ct $ct cm $cm q $q share $share]
}
