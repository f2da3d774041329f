# ---------------------------------------------------------------------------
# pgref_known.tcl  writes the test waveforms of pgref_known and pgref_hold
# ---------------------------------------------------------------------------
# Run from the project's root: tclsh tests/cases/pgref_known.tcl. Each file is a rail ramp 0 -> 0.8 V in
# 1 mV steps, 10 us apart, then ten points held at 0.8 V, in the format of ngspice's wrdata with the columns
# time, v(vout), v(pg), v(xdut.tap), v(xdut.x). PG sits at 2 uV up to 0.619 V, then follows the rail.
#   pgref_known: TAP = VOUT/3 + 3 mV below 0.300 V (4.5 mV at the input), + 1.6 mV from 0.300 to 0.449 V
#                (2.4 mV at the input, inside 2 mV only if not referred), VOUT/3 above; X = VOUT/2 below
#                0.200 V, VOUT up to 0.599 V, 50 mV from 0.600 V (the pair's edge). Settled at 0.450 V.
#   pgref_hold:  TAP = VOUT/3 throughout; X = VOUT/2 below 0.500 V, then as in pgref_known. Settled at 0.500 V.

proc write {name tapfun xfun} {
    set dir [file join [file dirname [info script]] $name]
    file mkdir $dir
    set f [open [file join $dir pgref.dat] w]
    puts $f " time              v(vout)           v(pg)             v(xdut.tap)       v(xdut.x)"
    for {set i 0} {$i <= 810} {incr i} {
        set v [expr {0.001 * min($i, 800)}]
        set pg [expr {$v >= 0.620 - 1e-9 ? $v : 2e-6}]
        puts $f [format " %e %e %e %e %e" [expr {10e-6 * $i}] $v $pg [$tapfun $v] [$xfun $v]]
    }
    close $f
}

proc tap_known {v} {
    if {$v < 0.300 - 1e-9} { return [expr {$v / 3.0 + 0.003}] }
    if {$v < 0.450 - 1e-9} { return [expr {$v / 3.0 + 0.0016}] }
    return [expr {$v / 3.0}]
}
proc tap_exact {v} { expr {$v / 3.0} }
proc x_known {v} {
    if {$v >= 0.600 - 1e-9} { return 0.050 }
    expr {$v < 0.200 - 1e-9 ? 0.5 * $v : $v}
}
proc x_hold {v} {
    if {$v >= 0.600 - 1e-9} { return 0.050 }
    expr {$v < 0.500 - 1e-9 ? 0.5 * $v : $v}
}

write pgref_known tap_known x_known
write pgref_hold tap_exact x_hold
