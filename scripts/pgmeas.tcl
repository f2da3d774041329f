# pgmeas.tcl: the power-good detector's thresholds, read from the waveforms that the pg and pgstart benches
# write into their run folder ($SIGNOFF_DIR). Run after the deck from the project's root:
#     tclsh scripts/pgmeas.tcl pg        reads pg_1.dat (1 mV/us) and pg_01.dat (0.1 mV/us): rail up and down
#     tclsh scripts/pgmeas.tcl pgstart   reads pgstart_TAG.dat for every ramp of pgmeas::ramps: rail from 0 V
#     tclsh scripts/pgmeas.tcl coldstart reads coldstart.dat (make coldstart): PG's rise in the harvester
#     tclsh scripts/pgmeas.tcl pgref     reads pgref.dat (benches/pgref.sp): the rail at which the threshold's
#                                        elements have settled, on a slow ramp from 0 V
# Each file is ngspice's wrdata with wr_vecnames and wr_singlescale: a header "time v(vout) v(pg)", then
# one row of three numbers a time point (pgref.dat: five, with v(xdut.tap) and v(xdut.x)). Prints "name = number" lines; any missing, short or garbled file,
# or a PG that never switches, is an error (message on stderr, exit 1), never a quiet value.
#
# Definitions (the rail is v(vout), the detector's own supply; "high" is PG > VOUT/2):
#   rise = the lowest rail above 0.2 V with PG high, on the way up (before the rail's top). A PG that is
#          high while the detector should still be off (following the rail at 0.2-0.45 V) reads low, so
#          the row fails; a late PG reads at the rail it was late to.
#   fall = the highest rail above 0.2 V with PG low, on the way down (after the rail's top).
#   Both interpolate linearly between the two time points around a change of PG.
#   hysteresis = rise - fall.
#   coldstart: the rise, and the rails at which the edge that makes it passes 10% and 90% of VOUT;
#   span = rail at 90% - rail at 10%, the rail the edge takes.
#   ref_settle (pgref): the detector has no reference node; its threshold is where the pair balances, at
#          VOUT (1 - k) = Vgs(MH) - Vgs(ML) with TAP = k VOUT. Its settled rail is the lowest rail on the
#          rising ramp from which, up to PG's rise, both hold at every point: the tap, referred to the input
#          (|TAP - kf VOUT| / (1 - k), kf the TAP/VOUT read at the top of the ramp), is within 2 mV, and the
#          comparator holds its decision (X > 0.9 VOUT: the mirror keeps X at the rail below the threshold).
#          X leaves the rail as the pair balances, so the scan starts below that edge, which must lie within
#          50 mV of rail below the rise.
# Where two rates or several ramps give several values, the figure judged is the worst: the one farthest from the
# middle of the specification's window (0.61 V for the rise, of 0.52-0.70 V; 65 mV for the hysteresis, of
# 30-100 mV).
package require Tcl 8.6

namespace eval pgmeas {
    variable vmin 0.2          ;# the rail below which PG is not judged (V)
    variable rise_mid 0.61     ;# middle of the rise window, 0.52-0.70 V
    variable hyst_mid 65.0     ;# middle of the hysteresis window, 30-100 mV
    # the pgstart ramps 0 -> 0.75 V, by duration (benches/pgstart.sp writes one file for each)
    variable ramps {200n 500n 1u 3u 10u 100u 1m}
    variable k [expr {1.0 / 3.0}]   ;# the divider's ratio TAP / VOUT, as designed
    variable ref_tol 2e-3      ;# settled: the tap within 2 mV, referred to the input (V)
    variable hold_frac 0.9     ;# the comparator holds its decision: X above this share of VOUT
    variable edge_max 0.05     ;# X's edge before PG's rise spans at most this much rail (V)
}

# pgmeas::read PATH ?HEADER?: one list a column ({times rails pgs} for the default header) from a wrdata
# file; an error for anything else.
proc pgmeas::read {path {header {time v(vout) v(pg)}}} {
    if {![file exists $path]} { error "pgmeas: the waveform $path is missing (did the deck's wrdata run?)" }
    set f [open $path]; set text [::read $f]; close $f
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] == 0} { error "pgmeas: $path is empty" }
    set head [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {$head ne $header} {
        error "pgmeas: $path: the header is '[string trim [lindex $lines 0]]', not '$header'"
    }
    set width [llength $header]
    for {set j 0} {$j < $width} {incr j} { set col($j) {} }
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set cols [regexp -all -inline {\S+} $line]
        if {[llength $cols] != $width} { error "pgmeas: $path line $n: [llength $cols] columns, not $width: '$line'" }
        foreach c $cols {
            if {![string is double -strict $c] || [string match -nocase *nan* $c] || [string match -nocase *inf* $c]} {
                error "pgmeas: $path line $n: '$c' is not a number"
            }
        }
        set t [lindex $cols 0]
        if {[llength $col(0)] && $t < [lindex $col(0) end]} { error "pgmeas: $path line $n: time goes back ($t)" }
        for {set j 0} {$j < $width} {incr j} { lappend col($j) [lindex $cols $j] }
    }
    if {[llength $col(0)] < 10} { error "pgmeas: $path holds [llength $col(0)] time points; a ramp needs more" }
    set columns {}
    for {set j 0} {$j < $width} {incr j} { lappend columns $col($j) }
    return $columns
}

# pgmeas::top RAILS: the index that splits the rising part from the falling part: the last point at which
# the rail is within 0.5 mV of its highest value (so a flat top counts as rising).
proc pgmeas::top {vs} {
    set vmax [tcl::mathfunc::max {*}$vs]
    set last 0
    for {set i 0} {$i < [llength $vs]} {incr i} {
        if {[lindex $vs $i] >= $vmax - 0.5e-3} { set last $i }
    }
    return $last
}

# pgmeas::edge RAILS PGS FROM TO WANT ?FRAC?: the rails at which PG is in state WANT (1 high, 0 low) over the
# points FROM..TO with the rail above vmin, and those at which it enters WANT, interpolated between two points.
# High is PG > FRAC x VOUT (1/2 unless given).
proc pgmeas::edge {vs ps from to want {frac 0.5}} {
    variable vmin
    set found {}
    for {set i $from} {$i <= $to} {incr i} {
        set v [lindex $vs $i]
        set d [expr {[lindex $ps $i] - $frac*$v}]
        set state [expr {$d > 0}]
        if {$state != $want} continue
        if {$v > $vmin} { lappend found $v }
        if {$i > $from} {
            set v0 [lindex $vs [expr {$i - 1}]]
            set d0 [expr {[lindex $ps [expr {$i - 1}]] - $frac*$v0}]
            if {($d0 > 0) != $want && $d != $d0} {
                set vx [expr {$v0 + ($v - $v0) * (0 - $d0) / ($d - $d0)}]
                if {$vx > $vmin} { lappend found $vx }
            }
        }
    }
    return $found
}

# pgmeas::rise WAVE ?FRAC?: the rise threshold (V) on the rising part of a waveform {times rails pgs}: the
# lowest rail above vmin with PG > FRAC x VOUT (1/2 unless given).
proc pgmeas::rise {wave {frac 0.5}} {
    lassign $wave ts vs ps
    set found [edge $vs $ps 0 [top $vs] 1 $frac]
    if {![llength $found]} {
        error "pgmeas: PG never rose above [expr {$frac == 0.5 ? "VOUT/2" : "$frac x VOUT"}] with the rail above $pgmeas::vmin V\
               (the rail reached [format %.4f [tcl::mathfunc::max {*}$vs]] V)"
    }
    return [tcl::mathfunc::min {*}$found]
}

# pgmeas::fall WAVE: the fall threshold (V) on the falling part (after the rail's top).
proc pgmeas::fall {wave} {
    lassign $wave ts vs ps
    set from [top $vs]
    set found [edge $vs $ps $from [expr {[llength $vs] - 1}] 0]
    if {![llength $found]} { error "pgmeas: PG never fell below VOUT/2 on the falling rail above $pgmeas::vmin V" }
    return [tcl::mathfunc::max {*}$found]
}

# pgmeas::worst VALUES MID: the value farther from MID (the first one on a tie).
proc pgmeas::worst {values mid} {
    if {![llength $values]} { error "pgmeas: no values to pick the worst of" }
    set best [lindex $values 0]
    foreach v [lrange $values 1 end] {
        if {abs($v - $mid) > abs($best - $mid)} { set best $v }
    }
    return $best
}

# pgmeas::pg DIR: the pg bench's figures, as a list of name value pairs.
proc pgmeas::pg {dir} {
    variable rise_mid; variable hyst_mid
    set out {}
    foreach {tag file} {1 pg_1.dat 01 pg_01.dat} {
        set wave [read [file join $dir $file]]
        set r($tag) [rise $wave]
        set f($tag) [fall $wave]
        set h($tag) [expr {1000.0 * ($r($tag) - $f($tag))}]
        lappend out rise_${tag}_v $r($tag) fall_${tag}_v $f($tag) hyst_${tag}_mv $h($tag)
    }
    lappend out rise_v [worst [list $r(1) $r(01)] $rise_mid]
    lappend out fall_v [tcl::mathfunc::max $f(1) $f(01)]
    lappend out hyst_mv [worst [list $h(1) $h(01)] $hyst_mid]
    lappend out rate_mv [expr {1000.0 * max(abs($r(1) - $r(01)), abs($f(1) - $f(01)))}]
    return $out
}

# pgmeas::pgstart DIR: the pgstart bench's figures: the rise of every ramp, then the worst of them.
proc pgmeas::pgstart {dir} {
    variable rise_mid; variable ramps
    set out {}
    set all {}
    foreach tag $ramps {
        set r [rise [read [file join $dir pgstart_$tag.dat]]]
        lappend out rise_${tag}_v $r
        lappend all $r
    }
    lappend out rise_v [worst $all $rise_mid]
    return $out
}

# pgmeas::coldstart DIR: PG's rise in the harvester's cold start (coldstart.dat): the rail at which PG passes
# VOUT/2, the rails at which its edge passes 10% and 90% of VOUT, and the span between them (mV). The edge is
# the one that makes the rise: its 10% point is the last time PG came up through 10% of VOUT before the rise (so
# that PG's capacitive share of a low rail does not count), its 90% point the first time PG reached 90% after it.
proc pgmeas::coldstart {dir} {
    variable vmin
    set wave [read [file join $dir coldstart.dat]]
    lassign $wave ts vs ps
    set r [rise $wave]
    set n [llength $vs]
    # the first point above vmin with PG > VOUT/2
    set k -1
    for {set i 0} {$i < $n} {incr i} {
        set v [lindex $vs $i]
        if {$v > $vmin && [lindex $ps $i] > 0.5 * $v} { set k $i; break }
    }
    # back to the last point below 10%, forward to the first above 90%, each crossing interpolated
    set r10 ""
    for {set i $k} {$i > 0} {incr i -1} {
        set v0 [lindex $vs [expr {$i - 1}]]; set d0 [expr {[lindex $ps [expr {$i - 1}]] - 0.1 * $v0}]
        set v1 [lindex $vs $i];              set d1 [expr {[lindex $ps $i] - 0.1 * $v1}]
        if {$d0 <= 0 && $d1 > 0} { set r10 [expr {$v0 + ($v1 - $v0) * (0 - $d0) / ($d1 - $d0)}]; break }
    }
    set r90 ""
    for {set i $k} {$i < $n} {incr i} {
        set v1 [lindex $vs $i]; set d1 [expr {[lindex $ps $i] - 0.9 * $v1}]
        if {$d1 > 0} {
            if {$i == 0} { set r90 $v1; break }
            set v0 [lindex $vs [expr {$i - 1}]]; set d0 [expr {[lindex $ps [expr {$i - 1}]] - 0.9 * $v0}]
            set r90 [expr {$d0 <= 0 ? $v0 + ($v1 - $v0) * (0 - $d0) / ($d1 - $d0) : $v1}]
            break
        }
    }
    if {$r10 eq ""} { error "pgmeas: PG was above 10% of VOUT from the start; its edge has no 10% point" }
    if {$r90 eq ""} { error "pgmeas: PG never rose above 0.9 x VOUT after its rise" }
    return [list rise_v $r rise10_v $r10 rise90_v $r90 span_mv [expr {1000.0 * ($r90 - $r10)}]]
}

# pgmeas::pgref DIR: the rail at which the threshold's elements have settled (pgref.dat, a rising ramp from
# 0 V that ends held at its top): ref_settle_v (see the definitions above), ref_ratio (kf, TAP / VOUT at the
# top) and ref_rise_v (PG's rise on this ramp).
proc pgmeas::pgref {dir} {
    variable k; variable ref_tol; variable hold_frac; variable vmin; variable edge_max
    lassign [read [file join $dir pgref.dat] {time v(vout) v(pg) v(xdut.tap) v(xdut.x)}] ts vs ps taps xs
    set n [llength $vs]
    set vtop [lindex $vs end]
    if {$vtop < 0.7} { error "pgmeas: pgref.dat ends at a rail of [format %.4f $vtop] V, not held at the ramp's top" }
    set kf [expr {[lindex $taps end] / $vtop}]
    # the first point above vmin with PG high: the rise
    set irise -1
    for {set i 0} {$i < $n} {incr i} {
        set v [lindex $vs $i]
        if {$v > $vmin && [lindex $ps $i] > 0.5 * $v} { set irise $i; break }
    }
    if {$irise < 1} { error "pgmeas: PG never rose above VOUT/2 on the pgref ramp" }
    # back over X's edge (the pair deciding), then back while both conditions hold
    set vrise [lindex $vs $irise]
    set i [expr {$irise - 1}]
    while {$i >= 0 && [lindex $xs $i] <= $hold_frac * [lindex $vs $i]} { incr i -1 }
    if {$i < 0 || $vrise - [lindex $vs $i] > $edge_max} {
        error "pgmeas: the comparator did not hold X above $hold_frac x VOUT within [expr {1000 * $edge_max}] mV below the rise ($vrise V)"
    }
    set settle -1
    for {} {$i >= 0} {incr i -1} {
        set v [lindex $vs $i]
        set err [expr {abs([lindex $taps $i] - $kf * $v) / (1.0 - $k)}]
        if {$err > $ref_tol || [lindex $xs $i] <= $hold_frac * $v} break
        set settle $i
    }
    if {$settle < 0} {
        error "pgmeas: the pgref ramp never settled below the rise (tap or comparator off at [format %.4f [lindex $vs [expr {$irise - 1}]]] V)"
    }
    return [list ref_settle_v [lindex $vs $settle] ref_ratio $kf ref_rise_v [rise [list $ts $vs $ps]]]
}

# pgmeas::main ARGV: the command line; prints the figures or raises an error.
proc pgmeas::main {argv} {
    global env
    if {[llength $argv] != 1 || [lindex $argv 0] ni {pg pgstart coldstart pgref}} {
        error "usage: tclsh scripts/pgmeas.tcl pg|pgstart|coldstart|pgref (reads the run folder \$SIGNOFF_DIR)"
    }
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} { error "pgmeas: SIGNOFF_DIR is not set" }
    if {![file isdirectory $env(SIGNOFF_DIR)]} { error "pgmeas: the run folder $env(SIGNOFF_DIR) does not exist" }
    set figures [[lindex $argv 0] $env(SIGNOFF_DIR)]
    foreach {name value} $figures { puts [format "%s = %.6g" $name $value] }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pgmeas::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
