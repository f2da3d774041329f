# Tests of scripts/pgmeas.tcl, the power-good thresholds of the pg and pgstart benches.
# Waveforms in tests/cases/pg_* and pgstart_*: rail steps of 2 mV, 2 us apart (1 mV/us); PG at the rail when
# high, 2 uV when low. pg_known: PG high from 0.610 V up and down to 0.552 V at one rate (pg_1.dat), from
# 0.600 V and down to 0.556 V at the other (pg_01.dat). pg_falsehigh: PG also follows the rail from 0.2 to
# 0.45 V. pg_delayed: PG rises 20 us (20 mV of rail) after the rail passes 0.610 V at one rate.
# pgstart_known (written by tests/cases/pgstart_known.tcl): rail 0 -> 0.75 V in 2 mV steps, one file a ramp; PG
# rises at 0.660 (200n), 0.640 (500n), 0.630 (1u), 0.600 (3u), 0.580 (10u), 0.590 (100u), 0.620 V (1m).
# pg_coldstart (same script): PG at 15% of VOUT below 0.3 V, then low, then growing from 0 at 0.600 V to VOUT
# at 0.640 V: the edge passes 10% at 0.604, 1/2 at 0.620, 90% at 0.636 V, so a span of 32 mV.
# pgref_known, pgref_hold (written by tests/cases/pgref_known.tcl): a ramp to 0.8 V whose tap is off by 4.5 mV
# (referred to the input) below 0.300 V and by 2.4 mV up to 0.449 V, or whose X is not held below 0.500 V.
source [file join $root scripts pgmeas.tcl]
set pgcases [file join $root tests cases]

# pgrun DIR MODE: run the script as signoff does; returns {exit-code output}.
proc pgrun {dir mode} {
    global env root
    set old [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) $dir
    set code [catch {exec tclsh [file join $root scripts pgmeas.tcl] $mode 2>@1} out]
    set env(SIGNOFF_DIR) $old
    return [list $code $out]
}

# figures TEXT: the "name = number" lines as a dict.
# figures TEXT: the script's "name = number" lines, read as every project script reads them
source [file join $root scripts fklib.tcl]
proc figures {text} { fk::values $text }

# copyto NAME FILES: a fresh folder in the test tmpdir holding FILES as {source target ...}.
proc copyto {name files} {
    global tmpdir
    set dir [file join $tmpdir $name]
    file mkdir $dir
    foreach {src dst} $files { file copy -force $src [file join $dir $dst] }
    return $dir
}

# both_orders DIR MODE A B: the figures of the waveforms in DIR, then of a copy with the files A and B swapped
proc both_orders {dir mode a b} {
    set swapped [copyto [file tail $dir]_swapped [list $dir/$a $b $dir/$b $a]]
    return [list [figures [lindex [pgrun $dir $mode] 1]] [figures [lindex [pgrun $swapped $mode] 1]]]
}

case pgmeas_known_answer {
    lassign [pgrun [file join $pgcases pg_known] pg] code out
    expect {$code == 0} "the script failed: $out"
    set f [figures $out]
    # the edge lies between two points 2 mV apart: read to 1.5 mV
    expect {[near [dict get $f rise_1_v] 0.609 0.0015]} "rise_1_v [dict get $f rise_1_v], not 0.609"
    expect {[near [dict get $f fall_1_v] 0.551 0.0015]} "fall_1_v [dict get $f fall_1_v], not 0.551"
    expect {[near [dict get $f hyst_1_mv] 58 1.5]} "hyst_1_mv [dict get $f hyst_1_mv], not 58"
    expect {[near [dict get $f rise_01_v] 0.599 0.0015]} "rise_01_v [dict get $f rise_01_v], not 0.599"
    expect {[near [dict get $f hyst_01_mv] 44 1.5]} "hyst_01_mv [dict get $f hyst_01_mv], not 44"
    expect {[near [dict get $f rate_mv] 10 1.5]} "rate_mv [dict get $f rate_mv], not 10"
}

case pgmeas_worst_in_both_orders {
    lassign [both_orders [file join $pgcases pg_known] pg pg_1.dat pg_01.dat] a b
    foreach f [list $a $b] {
        # rise 0.609 and 0.599: 0.599 is farther from 0.61; hysteresis 58 and 44 mV: 44 is farther from 65
        expect {[near [dict get $f rise_v] 0.599 0.0015]} "rise_v [dict get $f rise_v], not the worse 0.599"
        expect {[near [dict get $f hyst_mv] 44 1.5]} "hyst_mv [dict get $f hyst_mv], not the worse 44"
        expect {[near [dict get $f fall_v] 0.555 0.0015]} "fall_v [dict get $f fall_v], not the higher 0.555"
    }
    expect {[pgmeas::worst {0.65 0.60} 0.61] == 0.65} "worst of 0.65, 0.60"
    expect {[pgmeas::worst {0.60 0.65} 0.61] == 0.65} "worst of 0.60, 0.65"
}

case pgmeas_false_high_reads_low {
    set f [figures [lindex [pgrun [file join $pgcases pg_falsehigh] pg] 1]]
    expect {[dict exists $f rise_v]} "no rise_v printed"
    expect {[dict get $f rise_v] < 0.25} "a PG following the rail at 0.2-0.45 V read [dict get $f rise_v] V, not low"
}

case pgmeas_delayed_edge {
    set f [figures [lindex [pgrun [file join $pgcases pg_delayed] pg] 1]]
    expect {[near [dict get $f rise_1_v] 0.629 0.0015]} "a PG 20 mV late read [dict get $f rise_1_v] V, not 0.629"
    expect {[near [dict get $f rise_v] 0.629 0.0015]} "rise_v [dict get $f rise_v] is not the late one"
    expect {[near [dict get $f rate_mv] 20 1.5]} "rate_mv [dict get $f rate_mv], not 20"
}

case pgmeas_pgstart_known_answer {
    lassign [pgrun [file join $pgcases pgstart_known] pgstart] code out
    expect {$code == 0} "the script failed: $out"
    set f [figures $out]
    # the edge lies between two points 2 mV apart: read to 1.5 mV
    foreach {tag rise} {200n 0.659 500n 0.639 1u 0.629 3u 0.599 10u 0.579 100u 0.589 1m 0.619} {
        expect {[dict exists $f rise_${tag}_v]} "no rise_${tag}_v printed: $out"
        expect {[near [dict get $f rise_${tag}_v] $rise 0.0015]} "rise_${tag}_v [dict get $f rise_${tag}_v], not $rise"
    }
    # 0.659 is 49 mV above 0.61, 0.579 31 mV below: the worst is the high one
    expect {[near [dict get $f rise_v] 0.659 0.0015]} "rise_v [dict get $f rise_v], not the worst 0.659"
}

case pgmeas_pgstart_worst_in_both_orders {
    # the worst (0.659, 200n) and the lowest (0.579, 10u) swap files: the figures follow the files, the worst stays
    set k [file join $pgcases pgstart_known]
    set files {}
    foreach tag $pgmeas::ramps {
        set target [string map {200n 10u 10u 200n} $tag]
        lappend files $k/pgstart_$tag.dat pgstart_$target.dat
    }
    set a [figures [lindex [pgrun $k pgstart] 1]]
    set b [figures [lindex [pgrun [copyto pgstart_swapped $files] pgstart] 1]]
    expect {[near [dict get $a rise_200n_v] 0.659 0.0015]} "rise_200n_v [dict get $a rise_200n_v], not 0.659"
    expect {[near [dict get $b rise_200n_v] 0.579 0.0015]} "swapped: rise_200n_v [dict get $b rise_200n_v], not 0.579"
    expect {[near [dict get $b rise_10u_v] 0.659 0.0015]} "swapped: rise_10u_v [dict get $b rise_10u_v], not 0.659"
    foreach f [list $a $b] {
        expect {[near [dict get $f rise_v] 0.659 0.0015]} "rise_v [dict get $f rise_v], not the worst 0.659"
    }
    # a low worst, first and last among seven
    set values {0.55 0.60 0.62 0.64 0.61 0.66 0.63}
    expect {[pgmeas::worst $values 0.61] == 0.55} "worst of $values"
    expect {[pgmeas::worst [lreverse $values] 0.61] == 0.55} "worst of [lreverse $values]"
}

case pgmeas_pgstart_missing_ramp_fails {
    set k [file join $pgcases pgstart_known]
    set dir [file join $tmpdir pgstart_no3u]
    file mkdir $dir
    foreach tag {200n 500n 1u 10u 100u 1m} { file copy -force $k/pgstart_$tag.dat $dir }
    lassign [pgrun $dir pgstart] code out
    expect {$code != 0} "a run folder without the 3 us ramp gave exit 0: $out"
    expect {[string match "*pgstart_3u.dat is missing*" $out]} "unclear message: $out"
    # a garbled ramp fails too
    set fh [open $k/pgstart_3u.dat]; set lines [split [string trim [read $fh]] \n]; close $fh
    set fh [open $dir/pgstart_3u.dat w]
    puts $fh [join [concat [lrange $lines 0 100] {{ 1.0e-6 0.2 nan}} [lrange $lines 102 end]] \n]
    close $fh
    lassign [pgrun $dir pgstart] code out
    expect {$code != 0 && [string match "*pgstart_3u.dat line*is not a number*" $out]} "a garbled ramp: $code $out"
}

case pgmeas_coldstart_known_answer {
    lassign [pgrun [file join $pgcases pg_coldstart] coldstart] code out
    expect {$code == 0} "the script failed: $out"
    set f [figures $out]
    # points 2 mV apart, PG linear in the rail between them: read to 0.5 mV
    expect {[near [dict get $f rise_v] 0.620 0.0005]} "rise_v [dict get $f rise_v], not 0.620"
    expect {[near [dict get $f rise10_v] 0.604 0.0005]} "rise10_v [dict get $f rise10_v], not 0.604"
    expect {[near [dict get $f rise90_v] 0.636 0.0005]} "rise90_v [dict get $f rise90_v], not 0.636"
    expect {[near [dict get $f span_mv] 32 1]} "span_mv [dict get $f span_mv], not 32"
}

case pgmeas_coldstart_missing_or_garbled_fails {
    set dir [file join $tmpdir coldstart_none]
    file mkdir $dir
    lassign [pgrun $dir coldstart] code out
    expect {$code != 0 && [string match "*coldstart.dat is missing*" $out]} "no waveform: $code $out"
    set fh [open [file join $pgcases pg_coldstart coldstart.dat]]; set lines [split [string trim [read $fh]] \n]; close $fh
    set fh [open $dir/coldstart.dat w]
    puts $fh [join [concat [lrange $lines 0 200] {{ 4.0e-4 0.4 0.1 0.2}} [lrange $lines 202 end]] \n]
    close $fh
    lassign [pgrun $dir coldstart] code out
    expect {$code != 0 && [string match "*columns, not 3*" $out]} "a garbled waveform: $code $out"
    # PG that never passes 90% of VOUT: an error, not a span
    set w [pgmeas::read [file join $pgcases pg_coldstart coldstart.dat]]
    lassign $w ts vs ps
    set low {}
    foreach v $vs p $ps { lappend low [expr {min($p, 0.8 * $v)}] }
    fails {pgmeas::rise [list $ts $vs $low] 0.9} "*PG never rose above 0.9 x VOUT*"
    set f [open $dir/coldstart.dat w]
    puts $f " time              v(vout)           v(pg)"
    foreach t $ts v $vs p $low { puts $f " $t $v $p" }
    close $f
    lassign [pgrun $dir coldstart] code out
    expect {$code != 0 && [string match "*never rose above 0.9 x VOUT after its rise*" $out]} "PG short of 90%: $code $out"
}

case pgmeas_missing_input_fails {
    set empty [file join $tmpdir pg_empty]
    file mkdir $empty
    lassign [pgrun $empty pg] code out
    expect {$code != 0} "a folder with no waveform gave exit 0: $out"
    expect {[string match "*pg_1.dat is missing*" $out]} "unclear message: $out"
    lassign [pgrun [file join $tmpdir no_such_folder] pg] code out
    expect {$code != 0 && [string match "*does not exist*" $out]} "a missing folder: $code $out"
    lassign [pgrun [file join $pgcases pg_known] nokind] code out
    expect {$code != 0 && [string match "usage:*" $out]} "an unknown mode: $code $out"
}

case pgmeas_garbled_input_fails {
    set k [file join $pgcases pg_known]
    set good [split [string trim [read [set fh [open $k/pg_1.dat]]]] \n]; close $fh
    set bad [file join $tmpdir pg_bad]
    file mkdir $bad
    file copy -force $k/pg_01.dat $bad/pg_01.dat
    set cases [list \
        "*not 'time v(vout) v(pg)'*" [join [concat {{ time v(vout) v(pgb)}} [lrange $good 1 end]] \n] \
        "*is not a number*"          [join [concat [lrange $good 0 50] {{ 1.0e-4 0.3 abc}} [lrange $good 52 end]] \n] \
        "*columns, not 3*"           [join [concat [lrange $good 0 50] {{ 1.0e-4 0.3}} [lrange $good 52 end]] \n] \
        "*holds 3 time points*"      [join [lrange $good 0 3] \n] \
        "*is empty*"                 "" ]
    foreach {pattern text} $cases {
        set fh [open $bad/pg_1.dat w]; puts -nonewline $fh $text; close $fh
        lassign [pgrun $bad pg] code out
        expect {$code != 0} "garbled input ($pattern) gave exit 0: $out"
        expect {[string match $pattern $out]} "garbled input: '$out' does not match $pattern"
    }
}

case pgmeas_never_switching_fails {
    # PG stuck low: no rise, an error; never a number
    set w [pgmeas::read [file join $pgcases pg_known pg_1.dat]]
    lassign $w ts vs ps
    set low [lrepeat [llength $ps] 0.0]
    fails {pgmeas::rise [list $ts $vs $low]} "*PG never rose*"
    # PG stuck high after its rise: no fall
    set high $vs
    fails {pgmeas::fall [list $ts $vs $high]} "*PG never fell*"
}

case pgmeas_pgref_known_answer {
    lassign [pgrun [file join $pgcases pgref_known] pgref] code out
    expect {$code == 0} "the script failed: $out"
    set f [figures $out]
    # the tap's 1.6 mV from 0.300 to 0.449 V is 2.4 mV at the input: settled at 0.450 V, not at 0.300 V
    expect {[near [dict get $f ref_settle_v] 0.450 0.0015]} "ref_settle_v [dict get $f ref_settle_v], not 0.450"
    expect {[near [dict get $f ref_ratio] 0.33333 0.0001]} "ref_ratio [dict get $f ref_ratio], not 1/3"
    expect {[near [dict get $f ref_rise_v] 0.6195 0.0015]} "ref_rise_v [dict get $f ref_rise_v], not 0.6195"
    lassign [pgrun [file join $pgcases pgref_hold] pgref] code out
    expect {$code == 0} "the script failed: $out"
    set f [figures $out]
    # X at VOUT/2 below 0.500 V: the comparator holds its decision only from there
    expect {[near [dict get $f ref_settle_v] 0.500 0.0015]} "pgref_hold: ref_settle_v [dict get $f ref_settle_v], not 0.500"
}

case pgmeas_pgref_missing_or_garbled_fails {
    set dir [file join $tmpdir pgref_none]
    file mkdir $dir
    lassign [pgrun $dir pgref] code out
    expect {$code != 0 && [string match "*pgref.dat is missing*" $out]} "no waveform: $code $out"
    set fh [open [file join $pgcases pgref_known pgref.dat]]; set lines [split [string trim [read $fh]] \n]; close $fh
    # a number garbled
    set fh [open $dir/pgref.dat w]
    puts $fh [join [concat [lrange $lines 0 300] {{ 3.0e-3 0.3 2e-6 0.1 nan}} [lrange $lines 302 end]] \n]
    close $fh
    lassign [pgrun $dir pgref] code out
    expect {$code != 0 && [string match "*pgref.dat line*is not a number*" $out]} "a garbled point: $code $out"
    # the tap and X columns missing (a pg bench's waveform under the pgref name)
    file copy -force [file join $pgcases pg_known pg_1.dat] $dir/pgref.dat
    lassign [pgrun $dir pgref] code out
    expect {$code != 0 && [string match "*header*" $out]} "three columns: $code $out"
    # a comparator that never holds X: no figure
    set fh [open $dir/pgref.dat w]
    puts $fh [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line t v pg tap x
        puts $fh [format " %e %e %e %e %e" $t $v $pg $tap [expr {0.5 * $v}]]
    }
    close $fh
    lassign [pgrun $dir pgref] code out
    expect {$code != 0 && [string match "*did not hold X*" $out]} "X never held: $code $out"
}
