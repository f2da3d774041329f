# ---------------------------------------------------------------------------
# pgstart_known.tcl  writes the test waveforms of pgstart_known and pg_coldstart
# ---------------------------------------------------------------------------
# Run from the project's root: tclsh tests/cases/pgstart_known.tcl. Each file is a rail ramp 0 -> 0.75 V in
# 2 mV steps (375 steps over the ramp's duration) in the format of ngspice's wrdata; PG sits at 2 uV until
# the rail reaches the file's rise, then follows the rail.

# ramp tag, duration (s), rail at which PG is first high (V)
set ramps {
    200n 0.2e-6 0.660
    500n 0.5e-6 0.640
    1u   1e-6   0.630
    3u   3e-6   0.600
    10u  10e-6  0.580
    100u 100e-6 0.590
    1m   1e-3   0.620
}
set dir [file join [file dirname [info script]] pgstart_known]
file mkdir $dir
foreach {tag duration rise} $ramps {
    set f [open [file join $dir pgstart_$tag.dat] w]
    puts $f " time              v(vout)           v(pg)"
    for {set i 0} {$i <= 375} {incr i} {
        set v [expr {0.002 * $i}]
        set pg [expr {$v >= $rise - 1e-9 ? $v : 2e-6}]
        puts $f [format " %e %e %e" [expr {$duration * $i / 375.0}] $v $pg]
    }
    close $f
}

# pg_coldstart/coldstart.dat: rail 0 -> 0.75 V in 2 mV steps (2 us apart); PG at 15% of VOUT up to 0.300 V (a
# capacitive share of a low rail), at 2 uV up to 0.600 V, then PG = VOUT (VOUT - 0.600) / 0.040 up to 0.640 V,
# then PG = VOUT: the edge passes 10% at 0.604, 1/2 at 0.620, 90% at 0.636 V.
set dir [file join [file dirname [info script]] pg_coldstart]
file mkdir $dir
set f [open [file join $dir coldstart.dat] w]
puts $f " time              v(vout)           v(pg)"
for {set i 0} {$i <= 375} {incr i} {
    set v [expr {0.002 * $i}]
    set share [expr {min(1.0, max(0.0, ($v - 0.600) / 0.040))}]
    set pg [expr {$share > 0 ? $v * $share : ($v <= 0.300 ? 0.15 * $v : 2e-6)}]
    puts $f [format " %e %e %e" [expr {2e-6 * $i}] $v $pg]
}
close $f
