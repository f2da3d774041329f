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

# fk::model_tables RUNS IP FIXED W: the text of the model's table file. RUNS is a list of {A V IRECT G B}, the
# held-rail runs (IRECT the rectifier's DC output current, G and B the pins' fundamental admittance at W). IP is a
# list of {V I}, the other blocks' rail current. FIXED is a dict of bank_f pg_rise_v pg_fall_v match_l_h match_q
# match_c_f source_ohm.
proc fk::model_tables {runs ip fixed w} {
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
    foreach key {bank_f pg_rise_v pg_fall_v match_l_h match_q match_c_f source_ohm} {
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
    append text "\nend\n"
    return $text
}
