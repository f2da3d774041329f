# -----------------------------------------------------------------------------
# test_lim_loop.tcl  tests of the clamp loop's phase margin
# -----------------------------------------------------------------------------

# stand-in limiter I = I0 exp(v(n1)/VS), n1 the rail through a first-order filter; the margin in closed form
set ll_vs 0.05
set ll_i0 [expr {1e-3 * exp(-1.0 / $ll_vs)}]
set ll_cbank [expr {200e-12 + 20e-15}]

# ll_deck LIMITER: the bench's netlist and control block on the stand-ins, with LIMITER as fk_limiter's body.
proc ll_deck {limiter} {
    global root ll_cbank
    set f [open $root/benches/lim_loop.sp]; set text [read $f]; close $f
    set body [join [lrange [split $text \n] 1 end] \n]
    return "lim_loop stand-ins
.subckt fk_limiter vout gnd tapa tapb
$limiter
.ends
.subckt fk_bank vout gnd
C1 vout gnd 200p
.ends
.subckt fk_pgood vout gnd pg
R1 vout pg 1e9
R2 pg gnd 1e9
.ends
.subckt cparasitic a b c=1f
C1 a b {c}
.ends
$body"
}

# ll_run LIMITER: run the deck; return its output.
proc ll_run {name limiter} {
    global tmpdir
    set dir $tmpdir/lim_loop_$name
    file mkdir $dir
    set f [open $dir/.spiceinit w]; puts $f "set num_threads=1"; close $f
    set f [open $dir/run.sp w]; puts $f [ll_deck $limiter]; close $f
    catch {exec env SPICE_USERINIT_DIR=$dir sh -c {cd "$1" && ngspice -b run.sp} sh $dir 2>@1} out
    return $out
}

# ll_pm_deg OUT: the printed pm_deg, or "" when the deck printed none.
proc ll_pm_deg {out} {
    if {[regexp -line {^pm_deg = ([-+0-9.eE]+)\s*$} $out -> v]} { return $v }
    return ""
}

# complex helpers: {re im}
proc c_mul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc c_div {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}] }
proc c_abs {a} { lassign $a r i; expr {hypot($r, $i)} }

# ll_expect YFUNC: the lowest margin over the ten points that have a crossover, with YFUNC {i w} giving Ylim at DC current i, and the
# index (0..9, 4 kohm first) of the point that gives it.
proc ll_expect {yfunc} {
    global ll_cbank
    set best 1e9; set at -1; set n 0
    foreach rr {4e3 100e3} {
        foreach i {10e-6 30e-6 100e-6 300e-6 1000e-6} {
            # Zrest = 1 / (j w C + 1/R + 1/2e9)
            set tf [list apply {{yfunc i rr c w} {
                set y [{*}$yfunc $i $w]
                set z [c_div {1 0} [list [expr {1.0/$rr + 5e-10}] [expr {$w*$c}]]]
                return [c_mul $y $z]
            }} $yfunc $i $rr $ll_cbank]
            # |T| falls through 1 once between 1 kHz and 10 GHz (bisect on log w), or never reaches 1: no margin
            set lo [expr {log(2*acos(-1)*1e3)}]; set hi [expr {log(2*acos(-1)*1e10)}]
            if {[c_abs [{*}$tf [expr {exp($lo)}]]] < 1} { incr n; continue }
            for {set k 0} {$k < 80} {incr k} {
                set mid [expr {($lo + $hi)/2}]
                if {[c_abs [{*}$tf [expr {exp($mid)}]]] >= 1} { set lo $mid } else { set hi $mid }
            }
            lassign [{*}$tf [expr {exp($lo)}]] tr ti
            set pm [expr {180 + atan2($ti, $tr)*180/acos(-1)}]
            if {$pm < $best} { set best $pm; set at $n }
            incr n
        }
    }
    return [list $best $at]
}

# stand-in 1: a fixed pole at 1e8 rad/s; the margin falls as the current rises (worst at 1 mA)
set ll_lim_fixed "R1 vout n1 10k
C1 n1 gnd 1p
B1 vout gnd I = $ll_i0*exp(v(n1)/$ll_vs)"
proc y_fixed {i w} {
    global ll_vs
    return [c_div [list [expr {$i/$ll_vs}] 0] [list 1 [expr {$w*1e4*1e-12}]]]
}

# stand-in 2: the filter's conductance grows with the current squared, so its pole rises faster than the
# crossover and the margin is worst at the lowest currents that have a crossover (10-30 uA at 100 kohm)
set ll_g1 [expr {1e-4 / (1e-3 * 1e-3)}]
set ll_lim_rising "B2 vout n1 I = (v(vout)-v(n1))*$ll_g1*($ll_i0*exp(v(vout)/$ll_vs))**2
C1 n1 gnd 1p
B1 vout gnd I = $ll_i0*exp(v(n1)/$ll_vs)"
proc y_rising {i w} {
    global ll_vs ll_g1
    set g1 [expr {$ll_g1 * $i * $i}]
    # Y = (g + j w C1) / (1 + j w C1 / G1)
    return [c_div [list [expr {$i/$ll_vs}] [expr {$w*1e-12}]] [list 1 [expr {$w*1e-12/$g1}]]]
}

# ll_known NAME STANDIN YPROC WORST WHERE: the bench's margin on a stand-in against the margin computed from YPROC,
# and the worst point at one of the indices WORST (WHERE says which points those are)
proc ll_known {name standin yproc worst where} {
    set out [ll_run $name $standin]
    set got [ll_pm_deg $out]
    expect {$got ne ""} "no pm_deg printed: [lindex [split $out \n] end]"
    lassign [ll_expect $yproc] want at
    expect {$at in $worst} "the stand-in's worst point should be $where, is $at"
    expect {[near $got $want 0.5]} "pm_deg $got, expected $want"
}

case lim_loop_known_margin_worst_at_high_current {
    ll_known fixed $ll_lim_fixed y_fixed {4 9} "a 1 mA point"
}

case lim_loop_known_margin_worst_at_low_current {
    ll_known rising $ll_lim_rising y_rising {5 6} "at 100 kohm and 10 or 30 uA (the first points with a crossover)"
}

case lim_loop_no_margin_when_a_point_is_missing {
    # this stand-in sinks at most ~0.5 mA below 1.4 V, so the 1 mA point cannot be found
    set weak [string map [list $ll_i0 [expr {$ll_i0 * 1e-8}]] $ll_lim_fixed]
    set out [ll_run weak $weak]
    expect {[ll_pm_deg $out] eq ""} "pm_deg printed although the 1 mA point does not exist"
}
