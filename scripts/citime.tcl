# -----------------------------------------------------------------------------
# citime.tcl  CI time table and row figures from a sign-off run
# -----------------------------------------------------------------------------
# tclsh scripts/citime.tcl RUN WALL NOTE BEFORE_README RFCOST_BEFORE RFCOST_AFTER
#   RUN            the sign-off's folder of signoff/fukar.toml (build/signoff/fukar)
#   WALL           wall seconds of the whole .ci/run
#   NOTE           what else ran on the machine meanwhile
#   BEFORE_README  a README.md whose results table holds the figures to compare with
#   RFCOST_*       scripts/rfcost.tcl's output on the cells before and after
source [file join [file dirname [file normalize [info script]]] postlib.tcl]

namespace eval citime {}

# citime::readme_figures TEXT: the figures of README's results table, a dict ROW -> {CORNER {VALUE ...}}, with
# UNIT under the key "unit" of each row. A cell is "-", one number or "LO .. HI (N samples)".
proc citime::readme_figures {text} {
    set rows [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[string match "| row | figure | limit | typ | slow_cold | fast_hot |*" $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[string match "|---*" $line]} continue
        if {![string match "|*" $line]} break
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {[llength $cells] != 8} { error "results table: can't read the line '$line'" }
        lassign $cells row figure limit typ slow fast
        regexp {\s(\S+)$} $limit -> unit
        if {![info exists unit] || [string is double -strict $unit]} { set unit "" }
        set entry [dict create unit $unit]
        foreach corner {typ slow_cold fast_hot} cell [list $typ $slow $fast] {
            if {$cell eq "-"} continue
            if {[regexp {^(\S+) \.\. (\S+) \(\d+ samples\)$} $cell -> lo hi]} {
                set values [list $lo $hi]
            } else {
                set values [list $cell]
            }
            foreach v $values { fk::num "$row at $corner" $v }
            dict set entry $corner $values
        }
        dict set rows $row $entry
        unset -nocomplain unit
    }
    if {!$inside} { error "no results table (its header line) in the text" }
    if {![dict size $rows]} { error "the results table holds no row" }
    return $rows
}

# citime::run_figures CSV: the figures of a sign-off run's spec/values.csv in the same shape, every sample's
# value listed (no unit)
proc citime::run_figures {csv} {
    if {![file readable $csv]} { error "no figures at $csv" }
    set f [open $csv]; set lines [split [string trim [read $f]] \n]; close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$csv: unexpected header '[lindex $lines 0]'" }
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        set corner [regsub {[ _]sample[ _]\d+$} $where ""]
        fk::num "$row at $where" $value
        set old [expr {[dict exists $rows $row $corner] ? [dict get $rows $row $corner] : {}}]
        dict set rows $row $corner [concat $old [list $value]]
    }
    return $rows
}

# citime::move BEFORE AFTER: the larger shift of the lowest and of the highest value, AFTER less BEFORE, its sign
# kept (a single value is its own lowest and highest)
proc citime::move {before after} {
    foreach list [list $before $after] { if {![llength $list]} { error "a side of the comparison has no value" } }
    set dlo [expr {[tcl::mathfunc::min {*}$after] - [tcl::mathfunc::min {*}$before]}]
    set dhi [expr {[tcl::mathfunc::max {*}$after] - [tcl::mathfunc::max {*}$before]}]
    return [expr {abs($dlo) >= abs($dhi) ? $dlo : $dhi}]
}

# citime::notable UNIT MOVE REFERENCE: 1 where a move needs its cause given: over 5 mV, 0.5 dB, 1 deg, or 1% of
# the reference figure for any other unit
proc citime::notable {unit move reference} {
    fk::num move $move
    switch -- $unit {
        V       { return [expr {abs($move) > 0.005}] }
        mV      { return [expr {abs($move) > 5}] }
        dB - dBm { return [expr {abs($move) > 0.5}] }
        deg     { return [expr {abs($move) > 1}] }
        default { return [expr {abs($move) > 0.01 * abs([fk::num reference $reference])}] }
    }
}

# citime::rfcost PATH: scripts/rfcost.tcl's output, a dict VARIANT -> seconds and devices -> CELL -> KIND -> N
proc citime::rfcost {path} {
    if {![file readable $path]} { error "no rfcost figures at $path (tclsh scripts/rfcost.tcl)" }
    set f [open $path]; set text [read $f]; close $f
    set out [dict create devices {}]
    foreach line [split [string trim $text] \n] {
        if {[regexp {^(both|stage|limiter|schematic) (\S+)$} $line -> variant s]} {
            dict set out $variant [fk::num "$variant seconds" $s]
        } elseif {[regexp {^devices (\S+) (\S+) (\d+)$} $line -> cell kind n]} {
            dict set out devices $cell $kind $n
        } else {
            error "$path: can't read the line '$line'"
        }
    }
    foreach variant {both stage limiter schematic} {
        if {![dict exists $out $variant]} { error "$path gives no time for $variant" }
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "citime.tcl"} {
    if {[llength $argv] != 6} { error "usage: tclsh scripts/citime.tcl RUN WALL NOTE BEFORE_README RFCOST_BEFORE RFCOST_AFTER" }
    lassign $argv run wall note readme costpath0 costpath1
    if {![file isdirectory $run/spec]} { error "no signoff run in $run (run `signoff run signoff/fukar.toml` first)" }

    # ---------------------------------------------------------- seconds of each bench's runs
    # RF cycles a run simulates, at 915 MHz (0: no RF)
    set cycles {
        sens {450 a held rail (150 to settle, 300 averaged)} eff 450 cin 500 gap 2288 gap_strong 4575
        ovp {11073 (a 2745, b 1373, c 2608, d 3523, e 824)} start 3660 start_weak 10980 rect5 900 iq 0 lim 0 bank 0 pg 0
        pgstart 0 bank_choice 0 psens {450 a power (150 to settle, 300 averaged)} ovp_arr 1830 lim_loop 0
        lim_taps 0 pgref 0
        model {24 held runs of 150 in one deck, then 4 or 5 runs of 450, one at a time}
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

    # ---------------------------------------------------------- 60 RF cycles before and after
    set c0 [citime::rfcost $costpath0]
    set c1 [citime::rfcost $costpath1]
    set costrows {}
    foreach {variant words} {both "stage and limiter extracted (as the sign-off runs)" stage "stage extracted, limiter schematic"
                              limiter "limiter extracted, stage schematic" schematic "every cell schematic"} {
        set a [dict get $c0 $variant]; set b [dict get $c1 $variant]
        lappend costrows [format "| %s | %.2f | %.2f | %.2f |" $words $a $b [expr {$b / $a}]]
    }
    set devrows {}
    foreach cell {fk_rect_stage fk_limiter} {
        set d0 [expr {[dict exists [dict get $c0 devices] $cell] ? [dict get $c0 devices $cell] : {}}]
        set d1 [expr {[dict exists [dict get $c1 devices] $cell] ? [dict get $c1 devices $cell] : {}}]
        foreach kind [lsort -unique [concat [dict keys $d0] [dict keys $d1]]] {
            set n0 [expr {[dict exists $d0 $kind] ? [dict get $d0 $kind] : 0}]
            set n1 [expr {[dict exists $d1 $kind] ? [dict get $d1 $kind] : 0}]
            lappend devrows "| $cell | $kind | $n0 | $n1 |"
        }
    }

    # ---------------------------------------------------------- every row's figure before and after
    set f [open $readme]; set before [citime::readme_figures [read $f]]; close $f
    set after [citime::run_figures $run/spec/values.csv]
    set figrows {}
    set flagged 0
    dict for {row entry} $before {
        foreach corner {typ slow_cold fast_hot} {
            set has0 [dict exists $entry $corner]
            set has1 [dict exists $after $row $corner]
            if {!$has0 && !$has1} continue
            set v0 [expr {$has0 ? [dict get $entry $corner] : {}}]
            set v1 [expr {$has1 ? [dict get $after $row $corner] : {}}]
            set show0 [expr {$has0 ? [join [lmap v [lsort -real -unique $v0] {format %.4g $v}] { .. }] : "-"}]
            set show1 [expr {$has1 ? ([llength $v1] > 2 ? "[format %.4g [tcl::mathfunc::min {*}$v1]] .. [format %.4g [tcl::mathfunc::max {*}$v1]]" : [join [lmap v $v1 {format %.4g $v}] { .. }]) : "-"}]
            if {$has0 && $has1} {
                set m [citime::move $v0 $v1]
                set mark [expr {[citime::notable [dict get $entry unit] $m [lindex $v0 0]] ? " (see the note)" : ""}]
                if {$mark ne ""} { incr flagged }
                set shown [format %+.4g $m]$mark
            } else {
                set shown "not in both runs"
            }
            if {$has0 && $has1} { append shown " [dict get $entry unit]" }
            lappend figrows "| $row | $corner | $show0 | $show1 | [string trim $shown] |"
        }
    }

    set out [open $fk::root/doc/ci-time.md w]
    puts $out "# CI time (review R10, V3)

Written by `tclsh scripts/citime.tcl` from the run folders of `signoff run signoff/fukar.toml` in .ci/run
(the drawn stage and limiter extracted, the other cells schematic), from two outputs of `tclsh scripts/rfcost.tcl`
and from the results table of an earlier README; not edited by hand. The causes of the moves marked below are
given in doc/notes/ci-time.md.

## 1. Wall time

The whole `.ci/run` (build, own tests, every sign-off configuration with its faults) took $wall s on
8 cores.$note

## 2. Seconds of each bench

Seconds are wall seconds of one ngspice run, read off its files' times, while signoff ran several runs at once
on the machine's 8 cores, so they are upper bounds of a run alone. RF cycles are at 915 MHz with the time step at
most T/50.

| bench | RF cycles a run | s at typ | s per RF cycle at typ | other corners (s) |
|---|---|---|---|---|
[join $rows \n]

Sum of all runs' seconds: $total s.

## 3. Cost of an RF cycle

The table gives the solver's transient seconds for 60 RF cycles of the whole harvester at typ (benches/rfcost.sp,
rail held at 0.75 V), one run at a time on an otherwise idle machine, on the drawn cells before and after the
change that doc/notes/ci-time.md names, both measured on the machine of this run.

| netlist | before (s) | after (s) | after / before |
|---|---|---|---|
[join $costrows \n]

The drawn cells' extractions hold the devices below (capacitors are the extracted wire and junction loads).

| cell | kind | before | after |
|---|---|---|---|
[join $devrows \n]

## 4. Row figures before and after

Each row of signoff/fukar.toml at each corner: the figure of the earlier run (the README's results table, four
digits) and of this run, and the move (the larger shift of the lowest and the highest value where a row has
samples). $flagged moves exceed 5 mV (or 0.5 dB, 1 deg, 1% of the figure) and are marked.

| row | corner | before | after | move |
|---|---|---|---|---|
[join $figrows \n]"
    close $out
    puts "wrote doc/ci-time.md"
}
