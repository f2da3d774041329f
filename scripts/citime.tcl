# -----------------------------------------------------------------------------
# citime.tcl  CI time table from a sign-off run
# -----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] postlib.tcl]

set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$fk::root/build/signoff/fukar"}]
set wall [expr {[llength $argv] > 1 ? [lindex $argv 1] : "-"}]
# NOTE: what else ran on the machine during the run, printed after the wall time
set note [expr {[llength $argv] > 2 ? " [lindex $argv 2]" : ""}]
if {![file isdirectory $run/spec]} { error "no signoff run in $run (run `signoff run signoff/fukar.toml` first)" }

# RF cycles a run simulates, at 915 MHz (0: no RF; the bench's time is then its own)
set cycles {
    sens {450 a held rail (150 to settle, 300 averaged)} eff 450 cin 900 gap 2288 gap_strong 4575 ovp 5033
    start 3660 start_weak 10980 rect5 900 iq 0 lim 0 bank 0 pg 0 pgstart 0 bank_choice 0
    psens {450 a power (150 to settle, 300 averaged)} ovp_arr 2745 lim_loop 0 lim_taps 0 outage 34770 pgref 0
    model {24 held runs of 220 in three decks and 6 to 8 of 450, four at a time}
}
proc seconds {dir} {
    # a command bench leaves its command line and its log
    if {![file exists $dir/run.sp] && [file exists $dir/command.log]} {
        return [expr {[file mtime $dir/command.log] - [file mtime $dir/command.log.cmd]}]
    }
    set start [file mtime $dir/run.sp]
    set end [file mtime $dir/run.log]
    if {[file exists $dir/post.log]} { set end [expr {max($end, [file mtime $dir/post.log])}] }
    return [expr {$end - $start}]
}
set rows {}
set total 0
foreach bdir [lsort [glob -nocomplain -type d $run/spec/*]] {
    set bench [file tail $bdir]
    if {![dict exists $cycles $bench]} { error "bench $bench has no cycle count in scripts/citime.tcl" }
    set corners {}; set samples 0; set ssum 0
    foreach cdir [lsort [glob -nocomplain -type d $bdir/*]] {
        set c [file tail $cdir]
        if {!([file exists $cdir/run.sp] && [file exists $cdir/run.log]) && ![file exists $cdir/command.log]} {
            error "run folder $cdir is incomplete"
        }
        set s [seconds $cdir]
        incr total $s
        if {[regexp {_sample_} $c]} { incr samples; incr ssum $s; continue }
        dict set corners $c $s
    }
    set n [dict get $cycles $bench]
    if {$bench in {sens psens}} {
        if {![dict exists $corners typ]} { error "$bench has no typ run" }
        set runs [llength [dict keys [fk::read_log $bdir/typ/run.log] inet_ua*]]
        set n [expr {450 * $runs}]
    }
    set typ [expr {[dict exists $corners typ] ? [dict get $corners typ] : "-"}]
    set per [expr {[string is integer -strict $n] && $n > 0 && $typ ne "-" ? [format %.3f [expr {double($typ) / $n}]] : "-"}]
    set others {}
    dict for {c s} $corners { if {$c ne "typ"} { lappend others "$c $s" } }
    if {$samples} { lappend others "$samples mismatch samples, $ssum in all" }
    lappend rows "| $bench | [expr {![string is integer -strict $n] || $n ? $n : {no RF}}] | $typ | $per | [join $others {; }] |"
}
set devices "-"
if {[file exists $run/spec/ovp/typ/post.log]} {
    set f [open $run/spec/ovp/typ/post.log]; set text [read $f]; close $f
    regexp {pairs of ([^,]+(?:, [^,]+)*), over} $text -> devices
}
set out [open $fk::root/doc/ci-time.md w]
puts $out "# CI time table (review R10)

Written by `tclsh scripts/citime.tcl` from the run folders of `signoff run signoff/fukar.toml` in .ci/run
(the drawn stage and limiter extracted, the other cells schematic); not edited by hand. Seconds are wall seconds of one ngspice run, read off its files' times, while
signoff ran several runs at once on the machine's 8 cores, so they are upper bounds of a run alone.
RF cycles are at 915 MHz with the time step at most T/50.

| bench | RF cycles a run | s at typ | s per RF cycle at typ | other corners (s) |
|---|---|---|---|---|
[join $rows \n]

Sum of all runs' seconds: $total s. Wall time of the whole `.ci/run` (build, own tests, sign-off with faults) on
8 cores: $wall s.$note

MOS devices in the whole-harvester netlist, as the ovp bench's terminal-pair scan flattened it (the sensor's
sg13g2_inv_1 of the bench included): $devices."
close $out
puts "wrote doc/ci-time.md"
