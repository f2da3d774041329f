# -----------------------------------------------------------------------------
# crossings.tcl  short benches at the range crossings
# -----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] postlib.tcl]

set crossings {
    ss_bcs_cold {process ss temp 0 vdd 0.75 res bcs cap bcs hbt bcs}
    ff_wcs_hot  {process ff temp 70 vdd 0.75 res wcs cap wcs hbt wcs}
}
# bench: its deck, the post command (run in the project's root, with SIGNOFF_DIR the run folder) and the figures
# shown, each with its row's bound where the configuration has one
set benches {
    bank    {deck benches/bank.sp post {} show {leak_na ceff_pf}}
    lim     {deck benches/lim.sp post {} show {leak075_na leak080_na i115_ua vclamp500u_v toff_ns varr_max_v istart_pct}}
    lim_loop {deck benches/lim_loop.sp post {} show {pm_deg}}
    pgstart {deck benches/pgstart.sp post {tclsh scripts/pgmeas.tcl pgstart} show {rise_200n_v rise_1u_v rise_10u_v rise_1m_v rise_v}}
    rect5   {deck benches/rect5.sp post {} show {irect_ua115}}
    sens    {deck benches/sens.sp post {tclsh scripts/post.tcl sens} show {inet_ua70 p_pins_uw70 vout_v}}
    ovp     {deck benches/ovp.sp post {tclsh scripts/pairscan.tcl} show {vmax_a vmax_b vout_max_v vpair_max_v}}
}
# inline TEXT: the deck with its project .include lines replaced by the files' text (found as ngspice's
# sourcepath finds them: the project's root, cells/, benches/), so that the run folder holds the whole netlist
# for the terminal-pair scan, as a sign-off run folder does.
proc inline {text {depth 0}} {
    if {$depth > 5} { error "includes nested too deep" }
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name] && [file pathtype $name] eq "relative"} {
            set found ""
            foreach dir [list $fk::root $fk::root/cells $fk::root/benches] {
                if {[file exists $dir/$name]} { set found $dir/$name; break }
            }
            if {$found eq ""} { error "the include $name is not in the project" }
            set f [open $found]; set body [read $f]; close $f
            lappend out "* ($name)" [inline $body [expr {$depth + 1}]]
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}
set only [lrange $argv 0 end]
set cells [fk::cells "" 0]
# every run's deck in its folder, then the runs four at a time (one ngspice thread each), then the figures
set runs {}
set jobs {}
foreach {xname corner} $crossings {
    set header [fk::header_of ihp-sg13g2 $xname $corner]
    foreach {bench spec} $benches {
        if {[llength $only] && $bench ni $only} continue
        set f [open $fk::root/[dict get $spec deck]]; set deck [read $f]; close $f
        # the deck's title line first, then the kit and the cells, then the rest of the deck
        set title [lindex [split $deck \n] 0]
        set body [join [lrange [split $deck \n] 1 end] \n]
        set folder $fk::root/build/crossings/$xname/$bench
        file delete -force $folder
        fk::spiceinit $folder
        set f [open $folder/run.sp w]; puts $f [inline "$title\n$header$cells$body"]; close $f
        lappend jobs $folder {ngspice -b run.sp}
        lappend runs $xname $bench $folder
    }
}
fk::pool $jobs 4
set rows {}
foreach {xname bench folder} $runs {
    set spec [dict get $benches $bench]
    set out [fk::ngspice_wait $folder]
    set v [fk::values $out]
    if {[dict get $spec post] ne ""} {
        set env(SIGNOFF_DIR) $folder
        set post [exec {*}[dict get $spec post] 2>@1]
        set v [dict merge $v [fk::values $post]]
    }
    set shown {}
    foreach name [dict get $spec show] { lappend shown "$name = [format %.4g [fk::need $v $name]]" }
    puts "$xname $bench: [join $shown {, }]"
    lappend rows "| $xname | $bench | [join $shown {; }] |"
}
if {[llength $only]} { exit 0 }
set f [open $fk::root/doc/crossings.md w]
puts $f "# The blocks' shortest benches at the crossings

Written by `make crossings` (scripts/crossings.tcl) on [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1],
extracted [join $fk::drawn {, }] (capacitance only) with the other cells' schematics; not edited by hand.
ss_bcs_cold: slow process at 0 C with the bcs resistors, capacitors and bipolars; ff_wcs_hot: fast process at
70 C with the wcs ones. Each deck ran as in the sign-off, nominal devices (no mismatch). The rows' bounds are
those of signoff/fukar.toml; the judgement is in doc/design_review.rst. The runs ran four at a time, one
ngspice thread each.

| crossing | bench | figures |
|---|---|---|
[join $rows \n]"
close $f
puts "wrote doc/crossings.md"
