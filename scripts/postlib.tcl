# -----------------------------------------------------------------------------
# postlib.tcl  measurements on the harvester benches' output
# -----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] fklib.tcl]

# fk::num NAME VALUE: VALUE as a double, or an error naming NAME.
proc fk::num {name value} {
    if {![string is double -strict $value]} { error "$name is not a number: '$value'" }
    return [expr {double($value)}]
}

# fk::pairs POINTS WHAT FORM: POINTS as {X I} pairs of doubles, or an error naming WHAT (the abscissa) and FORM.
proc fk::pairs {points what form} {
    set clean {}
    foreach p $points {
        if {[llength $p] != 2} { error "a $what point must be {$form}, not '$p'" }
        lappend clean [list [fk::num $what [lindex $p 0]] [fk::num "net current" [lindex $p 1]]]
    }
    return $clean
}

# fk::rail_zero POINTS: the rail voltage at which the net rail current is zero. POINTS is a list of {V I} pairs,
# the rails held in rising order with the surplus current into the holding source (positive: the rectifier
# carries more than the load and the IP). The zero is taken on the straight line through the first two
# neighbours whose currents change sign (falling through zero); with no such pair, on the line through the
# two points nearest the side the zero lies on, flagged as extrapolated. Returns {vout V extrapolated 0|1}.
proc fk::rail_zero {points} {
    if {[llength $points] < 2} { error "the net current needs at least two held rails, not [llength $points]" }
    set clean [fk::pairs $points "held rail" "V I"]
    for {set k 1} {$k < [llength $clean]} {incr k} {
        if {[lindex $clean $k 0] <= [lindex $clean [expr {$k-1}] 0]} { error "the held rails must rise: [lindex $points [expr {$k-1}] 0] then [lindex $points $k 0] V" }
    }
    set pair ""; set extrapolated 1
    for {set k 1} {$k < [llength $clean]} {incr k} {
        if {[lindex $clean [expr {$k-1}] 1] < 0 && [lindex $clean $k 1] >= 0} {
            error "the net current rises with the rail through zero between [lindex $clean [expr {$k-1}] 0] and [lindex $clean $k 0] V: a sign is swapped or the record is garbled"
        }
    }
    for {set k 1} {$k < [llength $clean]} {incr k} {
        if {[lindex $clean [expr {$k-1}] 1] >= 0 && [lindex $clean $k 1] < 0} {
            set pair [lrange $clean [expr {$k-1}] $k]; set extrapolated 0; break
        }
    }
    if {$pair eq ""} {
        # no falling crossing: all above zero (the zero lies above the last rail) or all below (under the first)
        set pair [expr {[lindex $clean 0 1] >= 0 ? [lrange $clean end-1 end] : [lrange $clean 0 1]}]
    }
    lassign $pair a b
    lassign $a v1 i1; lassign $b v2 i2
    if {$i1 == $i2} { error "the net current is the same at $v1 and $v2 V ($i1): it has no zero" }
    return [list vout [expr {$v1 + ($v2 - $v1) * $i1 / ($i1 - $i2)}] extrapolated $extrapolated]
}

# fk::power_zero POINTS: the available power (dBm) at which the net rail current is zero, the rail held. POINTS is
# a list of {P I} pairs, powers in falling order as the bench ran them, with the surplus current into the holding
# source. The zero is taken on the straight line between the first two neighbours whose currents change sign
# (falling through zero as the power falls). With no such pair it is a bound on the conservative side: the lowest
# power run when every current is positive (the zero lies lower), the highest when none is (it lies higher).
# Returns {p_dbm P bound 0|1}.
proc fk::power_zero {points} {
    if {[llength $points] < 1} { error "the net current needs at least one power" }
    set clean [fk::pairs $points "available power" "P I"]
    for {set k 1} {$k < [llength $clean]} {incr k} {
        lassign [lindex $clean [expr {$k-1}]] p1 i1
        lassign [lindex $clean $k] p2 i2
        if {$p2 >= $p1} { error "the powers must fall: $p1 then $p2 dBm" }
        if {$i1 < 0 && $i2 >= 0} {
            error "the net current rises as the power falls through zero between $p1 and $p2 dBm: a sign is swapped or the record is garbled"
        }
        if {$i1 >= 0 && $i2 < 0} {
            return [list p_dbm [expr {$p1 + ($p2 - $p1) * $i1 / ($i1 - $i2)}] bound 0]
        }
    }
    if {[lindex $clean 0 1] < 0} { return [list p_dbm [lindex $clean 0 0] bound 1] }
    return [list p_dbm [lindex $clean end 0] bound 1]
}

# fk::pg_high RATIO: PG / VOUT at least 0.8 (the row gap_pg's meaning of high).
proc fk::pg_high {ratio} { expr {[fk::num "PG/VOUT" $ratio] >= 0.8} }

# fk::held VEND PGRATIO LOADON: the main rows' "held": VOUT at the end of the run if power-good is high and the
# load is on (share of the 4 uA drawn, at least 0.9), else 0.
proc fk::held {vend pgratio loadon} {
    set vend [fk::num "VOUT at the end" $vend]
    set loadon [fk::num "load share" $loadon]
    if {[fk::pg_high $pgratio] && $loadon >= 0.9} { return $vend }
    return 0.0
}

# fk::gap_figures START VMIN PGMIN PGR0 ?TARGET? ?TOL?: the gap's figures, given only when PG was high at the start
# of the run (PGR0 = PG/VOUT at t = 0, review R3) and the gap started within TOL of TARGET (0.75 V +- 2 mV, review
# R8): {vout_min_v VMIN pg_min_ratio PGMIN droop_mv (START-VMIN)*1000}.
proc fk::gap_figures {start vmin pgmin pgr0 {target 0.75} {tol 0.002}} {
    set start [fk::num "rail at the start" $start]
    set vmin [fk::num "lowest rail" $vmin]
    set pgmin [fk::num "lowest PG/VOUT" $pgmin]
    if {![fk::pg_high $pgr0]} {
        error [format "PG/VOUT was %.3f at the start of the run, not high: no figure" $pgr0]
    }
    if {abs($start - $target) > $tol} {
        error [format "the gap started at %.4f V, not within %.1f mV of %.3f V: no figure" $start [expr {$tol*1e3}] $target]
    }
    if {$vmin > $start} { error "the lowest rail ($vmin V) is above the start ($start V): the record is garbled" }
    return [list vout_min_v $vmin pg_min_ratio $pgmin droop_mv [expr {($start - $vmin) * 1e3}]]
}

# fk::admittance VC VS IC IS FREQ: G (S) and C (F) of a port from the cosine and sine averages of its voltage
# (VC = <v cos wt>, VS = <v sin wt>) and of the current into it (IC, IS) over whole cycles. A fundamental
# A cos(wt + phi) has the phasor A e^(j phi) = 2 (<. cos wt> - j <. sin wt>); Y = I / V, C = Im(Y) / w.
proc fk::admittance {vc vs ic is freq} {
    foreach n {vc vs ic is freq} { set $n [fk::num $n [set $n]] }
    if {$freq <= 0} { error "the frequency must be positive, not $freq" }
    set vr [expr {2*$vc}]; set vi [expr {-2*$vs}]
    set ir [expr {2*$ic}]; set ii [expr {-2*$is}]
    set m [expr {$vr*$vr + $vi*$vi}]
    if {$m == 0} { error "the port voltage has no fundamental" }
    set g [expr {($ir*$vr + $ii*$vi) / $m}]
    set b [expr {($ii*$vr - $ir*$vi) / $m}]
    return [list g $g c [expr {$b / (2*acos(-1)*$freq)}]]
}

# fk::read_log PATH: the "name = number" values of a run's log.
proc fk::read_log {path} {
    if {![file readable $path]} { error "the run's log $path is missing" }
    set f [open $path]; set text [read $f]; close $f
    return [fk::values $text]
}
