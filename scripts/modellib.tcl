# -----------------------------------------------------------------------------
# modellib.tcl  the model's tables from block runs
# -----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] postlib.tcl]

# fk::interp POINTS X: straight-line interpolation in a list of {X Y} with rising X, held flat beyond its ends.
proc fk::interp {points x} {
    if {[llength $points] < 2} { error "interpolation needs at least two points, not [llength $points]" }
    for {set k 1} {$k < [llength $points]} {incr k} {
        if {[lindex $points $k 0] <= [lindex $points $k-1 0]} {
            error "the points must rise: [lindex $points $k-1 0] then [lindex $points $k 0]"
        }
    }
    lassign [lindex $points 0] x0 y0
    if {$x <= $x0} { return $y0 }
    foreach p [lrange $points 1 end] {
        lassign $p x1 y1
        if {$x <= $x1} { return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] }
        set x0 $x1; set y0 $y1
    }
    return $y0
}

# fk::line POINTS X: as fk::interp, but beyond the ends the end segments go on straight
proc fk::line {points x} {
    if {[llength $points] < 2} { error "a line needs at least two points, not [llength $points]" }
    set k 1
    while {$k < [llength $points] - 1 && [lindex $points $k 0] < $x} { incr k }
    lassign [lindex $points $k-1] x0 y0
    lassign [lindex $points $k] x1 y1
    if {$x1 <= $x0} { error "the points must rise: $x0 then $x1" }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# fk::source_cells RUNS: the held-rail runs through the source, a list of {P V A IRECT G B} (available power,
# held rail, the pins' amplitude, the rectifier's current, the pins' admittance), put on one grid of amplitudes
# as fk::model_tables takes them: {A V IRECT G B}. Through the source, the lower a rail is held the more it loads
# the pins, so each rail reaches its own range of amplitudes; the rectifier's current is a function of the
# amplitude and the rail. The grid is every run's amplitude from the second lowest of the rails' lowest
# amplitudes to the second highest of their highest ones. At a node, the rails whose runs reach it (the two
# nearest where fewer do, their end segments carried on) give the current on straight lines through their own
# runs; a rail that does not reach the node takes the least-squares line of those that do, so that it does not
# move fk::rect_fit's G and Rout there. G and B are read on each rail's own runs, held flat beyond them.
proc fk::source_cells {runs} {
    set rails {}
    foreach r $runs {
        if {[llength $r] != 6} { error "a held-rail run must be {P V A IRECT G B}, not '$r'" }
        foreach name {power rail drive "rectifier current" conductance susceptance} x $r { fk::num $name $x }
        set v [lindex $r 1]
        if {$v ni $rails} { lappend rails $v }
        lappend at($v) $r
    }
    set rails [lsort -real $rails]
    if {[llength $rails] < 2} { error "the tables need two rails at least" }
    set lows {}; set highs {}; set all {}
    foreach v $rails {
        set at($v) [lsort -real -index 2 $at($v)]
        if {[llength $at($v)] < 2} { error "the rail $v V has [llength $at($v)] run, not two or more" }
        for {set k 1} {$k < [llength $at($v)]} {incr k} {
            if {[lindex $at($v) $k 2] - [lindex $at($v) $k-1 2] < 1e-6} {
                error "two runs at $v V reach the same amplitude, [lindex $at($v) $k 2] V"
            }
        }
        foreach col {3 4 5} {
            set line($v,$col) {}
            foreach r $at($v) { lappend line($v,$col) [list [lindex $r 2] [lindex $r $col]] }
        }
        set low($v) [lindex $at($v) 0 2]; set high($v) [lindex $at($v) end 2]
        lappend lows $low($v); lappend highs $high($v)
        foreach r $at($v) { lappend all [lindex $r 2] }
    }
    set lo [lindex [lsort -real $lows] 1]
    set hi [lindex [lsort -real -decreasing $highs] 1]
    if {$hi <= $lo} { error "the rails' amplitudes do not overlap (from $lo to $hi V)" }
    set grid {}
    foreach a [lsort -real -unique $all] { if {$a >= $lo && $a <= $hi} { lappend grid $a } }
    if {[llength $grid] < 2} { error "two runs' amplitudes at least must lie from $lo to $hi V" }

    set cells {}
    foreach a $grid {
        # the rails that reach A, or the two nearest
        set near {}
        foreach v $rails {
            set d [expr {$a < $low($v) ? $low($v) - $a : ($a > $high($v) ? $a - $high($v) : 0.0)}]
            lappend near [list $d $v]
        }
        set near [lsort -real -index 0 $near]
        set use {}
        foreach n $near { if {[lindex $n 0] == 0 || [llength $use] < 2} { lappend use [lindex $n 1] } }
        set vs {}; set is {}
        foreach v $use { lappend vs $v; lappend is [fk::line $line($v,3) $a] }
        set fit [fk::rect_fit $vs $is $a]
        foreach v $rails {
            set k [lsearch -exact $use $v]
            if {$k >= 0} {
                set i [lindex $is $k]
            } else {
                set i [expr {([dict get $fit gain] * $a - $v) / [dict get $fit rout]}]
            }
            lappend cells [list $a $v $i [fk::interp $line($v,4) $a] [fk::interp $line($v,5) $a]]
        }
    }
    return $cells
}

# fk::rect_fit RAILS CURRENTS A: G and Rout of the rectifier at drive A from its DC current at the held rails,
# I = (G A - V) / Rout, fitted by least squares. Returns {gain G rout R}.
proc fk::rect_fit {rails currents a} {
    if {[llength $rails] < 2 || [llength $rails] != [llength $currents]} {
        error "the fit needs two or more rails with a current each, not [llength $rails] and [llength $currents]"
    }
    set n [llength $rails]
    set sv 0.0; set si 0.0; set svv 0.0; set svi 0.0
    foreach v $rails i $currents {
        set v [fk::num "held rail" $v]; set i [fk::num "rectifier current" $i]
        set sv [expr {$sv + $v}]; set si [expr {$si + $i}]
        set svv [expr {$svv + $v*$v}]; set svi [expr {$svi + $v*$i}]
    }
    set den [expr {$n*$svv - $sv*$sv}]
    if {$den == 0} { error "the held rails are all the same" }
    set slope [expr {($n*$svi - $sv*$si) / $den}]
    set icpt [expr {($si - $slope*$sv) / $n}]
    if {$a <= 0} { error "the drive must be positive, not $a V" }
    # a drive under the rectifier's threshold carries no forward current at any held rail: G = 0, none in the model
    if {[tcl::mathfunc::max {*}$currents] <= 0} { return [list gain 0.0 rout 1e9] }
    if {$slope >= 0} { error "at A = $a V the rectifier's current does not fall as the rail rises (slope $slope A/V)" }
    set rout [expr {-1.0 / $slope}]
    return [list gain [expr {$icpt * $rout / $a}] rout $rout]
}

# fk::model_tables RUNS IP BANK FIXED W: the text of the model's table file. RUNS is a list of {A V IRECT G B}, the
# held-rail runs (IRECT the rectifier's DC output current, G and B the pins' fundamental admittance at W). IP is a
# list of {V I}, the other blocks' rail current; BANK a list of {V C}, the capacitance on the rail against it.
# FIXED is a dict of pg_rise_v pg_fall_v match_l_h match_q match_c_f source_ohm.
proc fk::model_tables {runs ip bank fixed w} {
    set amps {}; set rails {}
    foreach r $runs {
        if {[llength $r] != 5} { error "a held-rail run must be {A V IRECT G B}, not '$r'" }
        lassign $r a v irect g b
        foreach {name x} [list drive $a rail $v "rectifier current" $irect conductance $g susceptance $b] { fk::num $name $x }
        if {$a ni $amps} { lappend amps $a }
        if {$v ni $rails} { lappend rails $v }
        set cell($a,$v) [list $irect $g $b]
    }
    set amps [lsort -real $amps]; set rails [lsort -real $rails]
    if {[llength $amps] < 2 || [llength $rails] < 2} { error "the tables need two drives and two rails at least" }
    foreach a $amps { foreach v $rails {
        if {![info exists cell($a,$v)]} { error "no held-rail run at A = $a V and $v V" }
    } }
    set text "fukar_model_tables\n"
    foreach key {pg_rise_v pg_fall_v match_l_h match_q match_c_f source_ohm} {
        if {![dict exists $fixed $key]} { error "no $key for the tables" }
        append text "$key [fk::num $key [dict get $fixed $key]]\n"
    }
    append text "amp [llength $amps] $amps\nrail [llength $rails] $rails\n"
    set gains {}; set routs {}; set gins {}; set cins {}
    foreach a $amps {
        set irect {}
        foreach v $rails {
            lassign $cell($a,$v) i g b
            lappend irect $i
            lappend gins $g
            lappend cins [expr {$b / $w}]
        }
        set fit [fk::rect_fit $rails $irect $a]
        lappend gains [dict get $fit gain]; lappend routs [dict get $fit rout]
    }
    append text "gain $gains\nrout $routs\ng_in $gins\nc_in $cins\n"
    append text "ip [llength $ip]"
    foreach p $ip { append text " [lindex $p 0] [lindex $p 1]" }
    if {[llength $bank] < 2} { error "the bank's capacitance needs two rails at least, not [llength $bank]" }
    append text "\nbank [llength $bank]"
    foreach p $bank {
        if {[llength $p] != 2} { error "a bank point must be {V C}, not '$p'" }
        lassign $p v c
        if {[fk::num "bank rail" $v] < 0 || [fk::num "bank capacitance" $c] <= 0} {
            error "the bank's capacitance must be positive on a rail at or above 0 V, not $c F at $v V"
        }
        append text " $v $c"
    }
    append text "\nend\n"
    return $text
}
