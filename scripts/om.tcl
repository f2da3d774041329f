# -----------------------------------------------------------------------------
# om.tcl  rectifier figure of merit over stages and width
# -----------------------------------------------------------------------------
set om_here [file dirname [file normalize [info script]]]
source $om_here/fklib.tcl
source $om_here/match.tcl

namespace eval om {
    variable freq 915e6
    variable base_k 4          ;# the committed stage cells/fk_rect_stage.sch is the x4 point
    variable base_nw 16e-6     ;# ... with NMOS w = 16 um, PMOS w = 32 um
    variable base_pw 32e-6
    variable ring 2.1e-6       ;# isolbox: inner p-well = (w - 2.1 um) (l - 2.1 um) in the kit's model
    variable work /tmp/om
    variable settle_cycles 150
    variable avg_cycles 150
    variable i_load 4e-6
    variable eff_row 12.0
}

# om::si TEXT: a SPICE number with an optional u or n suffix (only those the stage netlist uses) in SI units.
proc om::si {text} {
    if {[regexp {^([-+0-9.eE]+)(u|n)?$} $text -> num suf] && [string is double -strict $num]} {
        return [expr {$num * ($suf eq "u" ? 1e-6 : $suf eq "n" ? 1e-9 : 1.0)}]
    }
    error "'$text' is not a SPICE number this script reads"
}

# om::um X: X (m) as a SPICE length in um, short.
proc om::um {x} { return [format %.6gu [expr {$x * 1e6}]] }

# om::scale_stage TEXT K: the stage's leaf netlist at W = xK: each MOS's w and ng times K/base_k (l kept),
# the isolbox's inner width scaled the same; the rest as drawn. The netlist must be the base point.
proc om::scale_stage {text k} {
    variable base_k; variable base_nw; variable base_pw; variable ring
    if {![string is double -strict $k] || $k <= 0} { error "the width factor must be a positive number, not '$k'" }
    set f [expr {double($k) / $base_k}]
    set out {}; set nmos 0; set pmos 0; set iso 0
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s.*\s(sg13_lv_nmos|sg13_lv_pmos)\s} $line -> model]} {
            if {![regexp {\sw=(\S+)} $line -> w] || ![regexp {\sng=(\S+)} $line -> ng] || ![regexp {\sl=\S+} $line]} {
                error "stage netlist: no w, l and ng in '$line'"
            }
            set w [om::si $w]
            set want [expr {$model eq "sg13_lv_nmos" ? $base_nw : $base_pw}]
            if {abs($w - $want) > 1e-3 * $want} {
                error "the stage's $model is w = [om::um $w], not the x$base_k point ([om::um $want]): om.tcl's base no longer fits the cell"
            }
            set ng2 [expr {$ng * $f}]
            if {abs($ng2 - round($ng2)) > 1e-9 || round($ng2) < 1} { error "x$k gives $ng2 fingers of $model, not a whole number" }
            regsub {\sw=\S+} $line " w=[om::um [expr {$w * $f}]]" line
            regsub {\sng=\S+} $line " ng=[expr {int(round($ng2))}]" line
            if {$model eq "sg13_lv_nmos"} { incr nmos } else { incr pmos }
        } elseif {[regexp {^X\S+\s.*\sisolbox\s} $line]} {
            if {![regexp {\sw=(\S+)} $line -> w]} { error "stage netlist: no w in '$line'" }
            set w [om::si $w]
            regsub {\sw=\S+} $line " w=[om::um [expr {$ring + ($w - $ring) * $f}]]" line
            incr iso
        }
        lappend out $line
    }
    if {$nmos != 2 || $pmos != 2 || $iso != 1} {
        error "the stage netlist has $nmos lv NMOS, $pmos lv PMOS and $iso isolbox; this script expects 2, 2 and 1"
    }
    return [join $out \n]
}

# om::rectifier N: fk_rectifier with N stages in series (VL(1) = GND, VH(k) = VL(k+1), VH(N) = VOUT), each
# node between stages with the committed cell's 5 fF wire estimate.
proc om::rectifier {n} {
    if {![string is integer -strict $n] || $n < 1} { error "the stage count must be a positive integer, not '$n'" }
    set lines [list "* fk_rectifier, N = $n (written by scripts/om.tcl)" ".subckt fk_rectifier RFP RFN VOUT GND"]
    set vl GND
    for {set k 1} {$k <= $n} {incr k} {
        set vh [expr {$k == $n ? "VOUT" : "M$k"}]
        lappend lines "X$k RFP RFN $vl $vh GND fk_rect_stage"
        if {$k < $n} { lappend lines "XCW$k M$k GND cparasitic c=5f" }
        set vl $vh
    }
    lappend lines ".ends fk_rectifier"
    return [join $lines \n]\n
}

# om::harvester HTEXT RTEXT: the committed harvester's text with its rectifier include replaced by RTEXT.
proc om::harvester {htext rtext} {
    set n [regsub -all -line {^\.include\s+fk_rectifier\.spice\s*$} $htext [string map {\\ \\\\ & \\&} $rtext] out]
    if {$n != 1} { error "the harvester text has $n lines '.include fk_rectifier.spice', not one" }
    return $out
}

# om::find_zero CMD LO HI TOL MAXRUNS: the A where {*}CMD A (a current that rises with A) crosses zero.
# First brackets the zero starting from [LO, HI] (widened outward by doubling steps), then narrows the
# bracket by false position (Illinois) until it is under TOL wide. Each call of CMD returns a dict with at
# least inet. Returns a dict: vto (false-position estimate in the final bracket), lo, hi (the bracket's
# two result dicts with their a), runs.
proc om::find_zero {cmd lo hi tol maxruns} {
    foreach {name v} [list lo $lo hi $hi tol $tol] {
        if {![string is double -strict $v]} { error "find_zero: $name is '$v', not a number" }
    }
    if {$lo >= $hi || $lo <= 0} { error "find_zero: need 0 < lo < hi" }
    set runs 0
    set call {{a} {
        upvar 1 cmd cmd runs runs maxruns maxruns
        if {[incr runs] > $maxruns} { error "no threshold found in $maxruns runs" }
        set r [{*}$cmd $a]
        set i [dict get $r inet]
        if {![string is double -strict $i]} { error "the run at A = $a V gave inet '$i', not a number" }
        dict set r a $a
        return $r
    }}
    set rl [apply $call $lo]
    set rh [apply $call $hi]
    if {[dict get $rl inet] >= 0 && [dict get $rh inet] <= 0} { error "the net current falls with A ($lo V: [dict get $rl inet], $hi V: [dict get $rh inet])" }
    # widen until the zero is inside, by steps that double (downwards never below half of lo)
    set step [expr {$hi - $lo}]
    while {[dict get $rl inet] >= 0} {
        set rh $rl
        set rl [apply $call [expr {max([dict get $rl a] - $step, [dict get $rl a] / 2)}]]
        set step [expr {2 * $step}]
    }
    while {[dict get $rh inet] <= 0} {
        set rl $rh
        set rh [apply $call [expr {[dict get $rh a] + $step}]]
        set step [expr {2 * $step}]
    }
    set side 0
    set il [dict get $rl inet]; set ih [dict get $rh inet]
    while {[set span [expr {[dict get $rh a] - [dict get $rl a]}]] > $tol} {
        set al [dict get $rl a]; set ah [dict get $rh a]
        set a [expr {$al - $il * ($ah - $al) / ($ih - $il)}]
        # keep a step away from the ends, so that the bracket narrows
        set edge [expr {0.05 * $span}]
        if {$a < $al + $edge} { set a [expr {$al + $edge}] }
        if {$a > $ah - $edge} { set a [expr {$ah - $edge}] }
        set r [apply $call $a]
        set i [dict get $r inet]
        if {$i < 0} {
            set rl $r; set il $i
            if {$side == -1} { set ih [expr {$ih / 2}] }
            set side -1
        } else {
            set rh $r; set ih $i
            if {$side == 1} { set il [expr {$il / 2}] }
            set side 1
        }
    }
    set al [dict get $rl a]; set ah [dict get $rh a]
    set il [dict get $rl inet]; set ih [dict get $rh inet]
    set vto [expr {$il == $ih ? ($al + $ah) / 2 : $al - $il * ($ah - $al) / ($ih - $il)}]
    return [dict create vto $vto lo $rl hi $rh runs $runs]
}

# om::interp RL RH A KEY: KEY of the two result dicts (each with its a), linear in a at A.
proc om::interp {rl rh a key} {
    set al [dict get $rl a]; set ah [dict get $rh a]
    set yl [dict get $rl $key]; set yh [dict get $rh $key]
    if {$ah == $al} { return $yl }
    return [expr {$yl + ($yh - $yl) * ($a - $al) / ($ah - $al)}]
}

# om::tuning_c RP F: the total tuning capacitance the benches' L-match needs at Rp (what fk::lmatch finds,
# with no capacitance of the IP's own).
proc om::tuning_c {rp f} {
    set m [fk::lmatch $rp 0.0 $f 30 50]
    return [dict get $m ct]
}

# om::gamma RP CP MATCH F RS: |Gamma| seen by the source Rs looking into the series L (with its loss) and
# the pins' Rp || (Cp + Cm), at F.
proc om::gamma {rp cp m f rs} {
    set w [expr {2 * acos(-1) * $f}]
    set ct [expr {$cp + [dict get $m cm]}]
    # Rp || Ct = 1 / (1/Rp + j w Ct) = (Rp - j w Ct Rp^2) / (1 + (w Ct Rp)^2)
    set q [expr {$w * $ct * $rp}]
    set re [expr {$rp / (1 + $q * $q) + [dict get $m rl]}]
    set im [expr {-$rp * $q / (1 + $q * $q) + $w * [dict get $m l]}]
    # Gamma = (Z - Rs) / (Z + Rs)
    set num [expr {hypot($re - $rs, $im)}]
    set den [expr {hypot($re + $rs, $im)}]
    return [expr {$num / $den}]
}

# om::pth VTO RP GAMMA: the power-up threshold (W), V_to^2 / (2 Rp (1 - |Gamma|^2)).
proc om::pth {vto rp gamma} {
    foreach {name v} [list V_to $vto Rp $rp Gamma $gamma] {
        if {![string is double -strict $v]} { error "pth: $name is '$v', not a number" }
    }
    if {$rp <= 0 || $gamma < 0 || $gamma >= 1} { error "pth: needs Rp > 0 and 0 <= |Gamma| < 1" }
    return [expr {$vto * $vto / (2.0 * $rp * (1 - $gamma * $gamma))}]
}

# om::dbm P: P (W) in dBm.
proc om::dbm {p} {
    if {![string is double -strict $p] || $p <= 0} { error "dbm: '$p' is not a positive power" }
    return [expr {10 * log10($p / 1e-3)}]
}

# om::margins INET EFF: the two margins as shares of the row's current and the worse of them. INET (A) is the
# net rail current at 0.75 V, slow_cold, -15 dBm, 4 uA; EFF (%) the efficiency at fast_hot, -10 dBm, 0.8 V.
# Either may be "" (no figure: that corner did not work), and then the point has no margin ("").
proc om::margins {inet eff} {
    variable i_load; variable eff_row
    set ms ""; set me ""
    if {$inet ne ""} {
        if {![string is double -strict $inet]} { error "margins: inet is '$inet', not a number" }
        set ms [expr {$inet / $i_load}]
    }
    if {$eff ne ""} {
        if {![string is double -strict $eff]} { error "margins: eff is '$eff', not a number" }
        set me [expr {$eff / $eff_row - 1}]
    }
    set worst [expr {$ms eq "" || $me eq "" ? "" : min($ms, $me)}]
    return [dict create sens $ms eff $me worst $worst]
}

# om::best ROWS: the index in ROWS (dicts with key margin, "" for none) of the largest margin, or -1.
proc om::best {rows} {
    set best -1; set bm ""
    set k 0
    foreach r $rows {
        set m [dict get $r margin]
        if {$m ne "" && ($bm eq "" || $m > $bm)} { set best $k; set bm $m }
        incr k
    }
    return $best
}

# ------------------------------------------------------------------------------------------------ the runs

# om::cells K: the leaf netlists with the stage at W = xK (written under the work folder), as fk::cells gives
# them, without the committed harvester (the sweep writes its own N-stage levels).
proc om::cells {k} {
    variable work
    set src $fk::root/build/netlists
    set dir $work/netlists/x$k
    file mkdir $dir
    foreach leaf {fk_bank fk_limiter fk_pgood} {
        if {![file readable $src/$leaf.spice]} { error "$src/$leaf.spice is missing: run make netlists first" }
        file copy -force $src/$leaf.spice $dir/$leaf.spice
    }
    if {![file readable $src/fk_rect_stage.spice]} { error "$src/fk_rect_stage.spice is missing: run make netlists first" }
    set f [open $src/fk_rect_stage.spice]; set text [read $f]; close $f
    set f [open $dir/fk_rect_stage.spice w]; puts -nonewline $f [om::scale_stage $text $k]; close $f
    return [fk::cells $dir 0]
}

# om::harvester_text N: the harvester with an N-stage rectifier.
proc om::harvester_text {n} {
    set f [open $fk::root/cells/fk_harvester.spice]; set htext [read $f]; close $f
    return [om::harvester $htext [om::rectifier $n]]
}

# om::source_text MATCH: the benches' 50 ohm source (benches/rfsource.sp) with this match's values in place of
# its include of the committed match.
proc om::source_text {m} {
    set f [open $fk::root/benches/rfsource.sp]; set text [read $f]; close $f
    set side [fk::cmim_size [dict get $m cm]]
    set p [format ".param lm=%.5g rlm=%.5g cm_w=%.4gu cm_l=%.4gu" [dict get $m l] [dict get $m rl] $side $side]
    set n [regsub -all -line {^\.include match\.inc\s*$} $text $p text]
    if {$n != 1} { error "benches/rfsource.sp has $n lines '.include match.inc', not one" }
    return $text
}

# om::held_run TAG HEADER CELLS A: one typ block run at ideal drive A (rail held at 0.75 V, 4 uA, PG high):
# dict inet (A into the holding source), g, b (S, the pins' fundamental admittance), pgmin.
proc om::held_run {tag header cells a} {
    variable freq; variable work; variable settle_cycles; variable avg_cycles
    set period [expr {1.0 / $freq}]
    set settle [expr {$settle_cycles * $period}]
    set stop [expr {($settle_cycles + $avg_cycles) * $period}]
    set deck [fk::held_deck "om: held rail, ideal drive A = $a V ($tag)" $header $cells $a $freq $settle $stop]
    set v [fk::values [fk::ngspice $work/runs/$tag held "$deck"]]
    set pgmin [fk::need $v pgmin]
    if {$pgmin < 0.6} { error "PG was not high in the held-rail run at A = $a V (lowest $pgmin V)" }
    set r [dict create inet [fk::need $v inet] g [fk::need $v g] b [fk::need $v b] pgmin $pgmin]
    puts [format "  %s A = %.4f V: net rail current %+.3f uA" $tag $a [expr {[dict get $r inet] * 1e6}]]
    return $r
}

# om::corner_run TAG HEADER CELLS SOURCE KIND: the bench's source with the held match. KIND sens: -15 dBm,
# 4 uA, rail held at 0.75 V; KIND eff: -10 dBm, no load, rail held at 0.8 V. Returns a dict: inet (A),
# pgr0 (PG/VOUT at the start), p_pins_uw, refl_pct, and for eff eff_pct ("" if PG was not high at the start).
proc om::corner_run {tag header cells source kind} {
    variable freq; variable work; variable settle_cycles; variable avg_cycles
    switch -- $kind {
        sens { set pav 31.623e-6; set vh 0.75; set il 4e-6 }
        eff  { set pav 100e-6; set vh 0.8; set il 0 }
        default { error "corner_run: unknown kind '$kind'" }
    }
    set period [expr {1.0 / $freq}]
    set settle [expr {$settle_cycles * $period}]
    set stop [expr {($settle_cycles + $avg_cycles) * $period}]
    set deck "* om: $kind with the held match ($tag)\n$header$cells
.include $fk::root/benches/sensor.sp
.include $fk::root/benches/pgstate.sp
$source
XS RFP RFN ENV fk_rfsource pav=$pav freq=$freq
VENV ENV 0 1
XH RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL VOUT PG 0 fk_sensor iload=$il sw=0
VHOLD VOUT 0 $vh
.save v(vout) v(pg) i(vhold) v(rfp) v(rfn) i(v.xs.vip) i(v.xs.vin) v(xs.ap) v(xs.an) i(l.xs.lmp) i(l.xs.lmn)
.control
tran [expr {$period/50}] $stop 0 [expr {$period/50}]
let ppins = v(rfp)*i(v.xs.vip) + v(rfn)*i(v.xs.vin)
let pnet = v(xs.ap)*i(l.xs.lmp) + v(xs.an)*i(l.xs.lmn)
meas tran inet avg i(vhold) from=$settle to=$stop
meas tran pp avg ppins from=$settle to=$stop
meas tran pn avg pnet from=$settle to=$stop
let pgr0 = v(pg)\[0\]/v(vout)\[0\]
let p_pins_uw = pp*1e6
let refl_pct = 100*(1 - pn/$pav)
echo \"inet = \$&inet\"
echo \"pgr0 = \$&pgr0\"
echo \"p_pins_uw = \$&p_pins_uw\"
echo \"refl_pct = \$&refl_pct\"
.endc
.end"
    set v [fk::values [fk::ngspice $work/runs/$tag $kind "$deck"]]
    set r [dict create]
    foreach name {inet pgr0 p_pins_uw refl_pct} { dict set r $name [fk::need $v $name] }
    # as the benches: a figure counts only with PG high at the start
    set ok [expr {[dict get $r pgr0] >= 0.8}]
    dict set r eff_pct [expr {$kind eq "eff" && $ok ? 100.0 * $vh * [dict get $r inet] / $pav : ""}]
    if {!$ok} { dict set r inet "" }
    return $r
}

# om::point N K HEADERS: every figure of one point (a dict).
proc om::point {n k headers} {
    variable freq
    set tag n${n}x$k
    puts "N = $n, W = x$k"
    set t0 [clock seconds]
    set cells "[om::cells $k][om::harvester_text $n]"
    set row [dict create n $n k $k]
    # a first bracket near the expected threshold (0.53 V at N = 2 falling towards 0.46 V at N = 6 in the
    # first sweep: the devices work near their threshold whatever N); the search widens it when needed
    set guess [expr {0.44 + 0.18 / $n}]
    set z [om::find_zero [list om::held_run $tag [dict get $headers typ] $cells] \
               [expr {$guess - 0.03}] [expr {$guess + 0.03}] 0.004 14]
    set vto [dict get $z vto]
    set g [om::interp [dict get $z lo] [dict get $z hi] $vto g]
    set b [om::interp [dict get $z lo] [dict get $z hi] $vto b]
    if {$g <= 0 || $b <= 0} { error "$tag: the pins' admittance at V_to is G = $g S, B = $b S; a rectifier's must be positive" }
    set w [expr {2 * acos(-1) * $freq}]
    set rp [expr {1.0 / $g}]; set cp [expr {$b / $w}]
    dict set row vto $vto; dict set row rp $rp; dict set row cp $cp; dict set row typ_runs [dict get $z runs]
    dict set row om [expr {$vto * sqrt($cp * 1e12)}]
    dict set row note ""
    if {[catch {fk::lmatch $rp $cp $freq 30 50} m]} {
        if {![string match "*input capacitance*is more than*" $m]} { error $m }
        # the bench's match form (series L, shunt cmim) can't serve this point: P_th for a lossless match
        # (|Gamma| = 0), no corner figures and so no margin
        dict set row pth_dbm [om::dbm [om::pth $vto $rp 0.0]]
        foreach key {pthl_dbm gamma cm_ff sc_inet_ua sc_ppins fh_eff fh_ppins margin m_sens m_eff} { dict set row $key "" }
        set ct [expr {[om::tuning_c $rp $freq] * 1e15}]
        dict set row note [format "no L-match of the benches' form: Cp %.0f fF is more than the %.0f fF of tuning capacitance the match needs at this Rp" [expr {$cp*1e15}] $ct]
        dict set row seconds [expr {[clock seconds] - $t0}]
        puts [format "  V_to %.4f V, Rp %.0f ohm, Cp %.1f fF, P_th %.2f dBm, OM %.4f; %s" \
                  $vto $rp [expr {$cp*1e15}] [dict get $row pth_dbm] [dict get $row om] [dict get $row note]]
        return $row
    }
    set gam [om::gamma $rp $cp $m $freq 50]
    set pth [om::pth $vto $rp $gam]
    dict set row gamma $gam
    dict set row cm_ff [expr {[dict get $m cm] * 1e15}]
    dict set row pth_dbm [om::dbm $pth]
    dict set row pthl_dbm [om::dbm [expr {$pth / [dict get $m share]}]]
    set source [om::source_text $m]
    set s [om::corner_run $tag [dict get $headers slow] $cells $source sens]
    set e [om::corner_run $tag [dict get $headers fast] $cells $source eff]
    dict set row sc_inet_ua [expr {[dict get $s inet] eq "" ? "" : [dict get $s inet] * 1e6}]
    dict set row sc_ppins [dict get $s p_pins_uw]
    dict set row fh_eff [dict get $e eff_pct]
    dict set row fh_ppins [dict get $e p_pins_uw]
    set notes {}
    if {[dict get $s inet] eq ""} { lappend notes "slow_cold: PG not high at the start" }
    if {[dict get $e eff_pct] eq ""} { lappend notes "fast_hot: PG not high at the start" }
    dict set row note [join $notes "; "]
    set mg [om::margins [dict get $s inet] [dict get $e eff_pct]]
    dict set row m_sens [dict get $mg sens]; dict set row m_eff [dict get $mg eff]; dict set row margin [dict get $mg worst]
    dict set row seconds [expr {[clock seconds] - $t0}]
    puts [format "  V_to %.4f V, Rp %.0f ohm, Cp %.1f fF, P_th %.2f dBm, OM %.4f; slow_cold %s uA, fast_hot %s %%" \
              $vto $rp [expr {$cp*1e15}] [dict get $row pth_dbm] [dict get $row om] \
              [om::fmt [dict get $row sc_inet_ua] %+.2f] [om::fmt [dict get $row fh_eff] %.1f]]
    return $row
}

# om::fmt V FORMAT: V formatted, or "-" for no figure.
proc om::fmt {v fmt} {
    if {$v eq ""} { return - }
    return [format $fmt $v]
}

# om::table ROWS: the markdown table of the points.
proc om::table {rows} {
    set best [om::best $rows]
    set lines [list \
        "| N | W | V_to (V) | Rp (kohm) | Cp (fF) | OM (V pF^0.5) | P_th (dBm) | P_th, Q = 30 L (dBm) | cmim (fF) | slow_cold -15 dBm: net rail current at 0.75 V (uA) | at the pins (uW) | fast_hot -10 dBm: efficiency at 0.8 V (%) | at the pins (uW) | margin: sens / eff / worst (%) | note |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    set k 0
    foreach r $rows {
        set mark [expr {$k == $best ? " **best**" : ""}]
        if {[dict exists $r failed]} {
            lappend lines "| [dict get $r n] | x[dict get $r k] | - | - | - | - | - | - | - | - | - | - | - | - | run failed: [dict get $r failed] |"
        } else {
            lappend lines [format "| %d | x%s | %.4f | %.1f | %.1f | %.4f | %.2f | %s | %s | %s | %s | %s | %s | %s / %s / %s%s | %s |" \
                [dict get $r n] [dict get $r k] [dict get $r vto] [expr {[dict get $r rp]/1e3}] [expr {[dict get $r cp]*1e15}] \
                [dict get $r om] [dict get $r pth_dbm] [om::fmt [dict get $r pthl_dbm] %.2f] [om::fmt [dict get $r cm_ff] %.1f] \
                [om::fmt [dict get $r sc_inet_ua] %+.2f] [om::fmt [dict get $r sc_ppins] %.1f] \
                [om::fmt [dict get $r fh_eff] %.1f] [om::fmt [dict get $r fh_ppins] %.1f] \
                [om::pct [dict get $r m_sens]] [om::pct [dict get $r m_eff]] [om::pct [dict get $r margin]] $mark \
                [dict get $r note]]
        }
        incr k
    }
    return [join $lines \n]
}
# om::pct V: a share as a signed whole percentage, or "-" for none.
proc om::pct {v} {
    if {$v eq ""} { return - }
    return [format %+.0f [expr {100 * $v}]]
}

# om::by_point A B: order of rows by N, then W.
proc om::by_point {a b} {
    set d [expr {[dict get $a n] - [dict get $b n]}]
    if {$d == 0} { set d [expr {[dict get $a k] - [dict get $b k]}] }
    return [expr {$d < 0 ? -1 : $d > 0 ? 1 : 0}]
}

# om::main ARGV: --points NxK,... --out FILE --kit KIT --typ C --slow C --fast C (default: the whole grid into doc/om.md)
proc om::main {argv} {
    variable work
    # the committed width over N and the widths at N = 2 first, then the rest of the grid
    set points {}
    foreach n {2 3 4 5 6} { lappend points [list $n 4] }
    foreach k {1 2 6} { lappend points [list 2 $k] }
    foreach n {3 4 5 6} { foreach k {1 2 6} { lappend points [list $n $k] } }
    set out ""; set kit ihp-sg13g2
    set corners [dict create typ typ slow slow_cold fast fast_hot]
    foreach {opt val} $argv {
        switch -- $opt {
            --points {
                set points {}
                foreach p [split $val ,] {
                    if {![regexp {^(\d+)x(\d+)$} $p -> n k]} { error "--points takes NxK,... (e.g. 2x4,3x4), not '$p'" }
                    lappend points [list $n $k]
                }
            }
            --out { set out $val }
            --kit { set kit $val }
            --typ { dict set corners typ $val }
            --slow { dict set corners slow $val }
            --fast { dict set corners fast $val }
            default { error "unknown option '$opt' (--points --out --kit --typ --slow --fast)" }
        }
    }
    if {[llength $argv] % 2} { error "option '[lindex $argv end]' has no value" }
    if {$out eq ""} { set out [expr {[llength $points] == 20 ? "$fk::root/doc/om.md" : "$work/om.md"}] }
    # every corner and the kit are checked before any run
    set headers [dict create]
    dict for {role name} $corners { dict set headers $role [fk::header $kit $name] }
    file mkdir $work
    set start [clock seconds]
    set rows {}; set failures 0
    set log [open $work/rows.txt w]
    foreach p $points {
        lassign $p n k
        if {[catch {om::point $n $k $headers} row]} {
            puts "  N = $n, W = x$k failed: $row"
            set row [dict create n $n k $k failed [string map {| / \n " "} $row] margin ""]
            incr failures
        }
        lappend rows $row
        puts $log $row; flush $log
    }
    close $log
    set rows [lsort -command om::by_point $rows]
    set wall [expr {[clock seconds] - $start}]
    om::write $out $rows $argv $wall $corners
    puts "wrote $out ([format %.1f [expr {$wall/60.0}]] min)"
    if {$failures} { error "$failures point(s) failed; see the table" }
}

# om::write PATH ROWS ARGV WALL CORNERS: doc/om.md.
proc om::write {path rows argv wall corners} {
    variable settle_cycles; variable avg_cycles
    set best [om::best $rows]
    set sums {}
    foreach leaf {fk_rect_stage fk_bank fk_limiter fk_pgood} {
        set f [open $fk::root/build/netlists/$leaf.spice]; set t [read $f]; close $f
        lappend sums "$leaf [string range [om::md5 $t] 0 11]"
    }
    set committed ""
    foreach r $rows {
        if {![dict exists $r failed] && [dict get $r n] == 2 && [dict get $r k] == 4} { set committed $r }
    }
    set cmd [string trim "make om[expr {[llength $argv] ? " (tclsh scripts/om.tcl $argv)" : ""}]"]
    set text "# Rectifier sizing: figure of merit and power-up threshold over N and W

Written by `$cmd` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC; the schematic (xschem
leaf netlists, estimated wire loads), not an extracted layout. Everything above the heading Reading is the
script's and is not edited by hand; the Reading is kept from run to run and names the run it reads. Wall time
[format %.1f [expr {$wall/60.0}]] min, one ngspice run at a time. Leaf netlists used (md5, first 12 digits):
[join $sums {, }].

Method (Low-Power CMOS Rectifier Design for RFID Applications, Sections II.D, III.E and VI.A): V_to is the
differential input amplitude at which the whole harvester, its rail held at 0.75 V with the 4 uA load and PG high,
carries its load and its own current (net rail current zero), found by a bracketed search on ideal balanced drive
at [dict get $corners typ] to 4 mV ($settle_cycles RF cycles to settle and $avg_cycles averaged a run). Rp and Cp are the pins'
large-signal fundamental input at V_to (differential). OM = V_to sqrt(Cp). P_th = V_to^2 / (2 Rp (1 - |Gamma|^2))
with |Gamma| of the typ-tuned L-match (zero to rounding, the match is tuned at this point); the next column adds
the Q = 30 inductor's loss (P_th / the share of the available power that reaches Rp). Then, with that match
held, the benches' 50 ohm source at [dict get $corners slow], -15 dBm, the rail held at 0.75 V with 4 uA (net rail
current; positive means VOUT would rise above 0.75 V), and at [dict get $corners fast], -10 dBm, the rail held at 0.8 V
(efficiency). Margins are shares of the row's current: sensitivity = net current / 4 uA, efficiency = eff / 12 % - 1;
a point's margin is the worse of the two (review R4).

Variants: the committed stage is the x4 point (NMOS 16 um / 0.13 um, 8 fingers; PMOS 32 um, 16 fingers); W = xK
scales w and the finger count together by K/4 (finger width 2 um and l kept), and the isolbox's inner p-well with
the NMOS width. The pump cmims (22 um square) and the wire estimates stay as drawn: at x6 they are still about
5x the node's device load, and keeping them fixed lets W alone move the figures. The N-stage rectifier is the
committed one's pattern (5 fF wire estimate between stages) written by the script; the bank, limiter and power-good
cells are the real ones.

[om::table $rows]
"
    if {$best >= 0} {
        set r [lindex $rows $best]
        set limit [expr {[dict get $r m_sens] <= [dict get $r m_eff] ? "sensitivity at slow_cold" : "efficiency at fast_hot"}]
        append text "\nBest worst-corner margin: N = [dict get $r n], W = x[dict get $r k] ([om::pct [dict get $r margin]] %, set by $limit).\n"
        set rest [lreplace $rows $best $best]
        set next [om::best $rest]
        if {$next >= 0} {
            set q [lindex $rest $next]
            append text [format "Next: N = %d, W = x%s (%s %%), %.0f points below.\n" [dict get $q n] [dict get $q k] \
                             [om::pct [dict get $q margin]] [expr {100 * ([dict get $r margin] - [dict get $q margin])}]]
        }
    } else {
        append text "\nNo point has a margin at both corners.\n"
    }
    if {$committed ne ""} {
        append text "The committed rectifier (N = 2, W = x4): margin [om::pct [dict get $committed margin]] %, OM [format %.4f [dict get $committed om]], P_th [format %.2f [dict get $committed pth_dbm]] dBm.\n"
    }
    # a reading written beside the table is kept, under its own heading, for the next run to replace or keep
    set heading "## Reading"
    if {[file readable $path]} {
        set f [open $path]; set old [read $f]; close $f
        set at [string first "\n$heading" $old]
        if {$at >= 0} { append text [string range $old $at end] }
    }
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# om::md5 TEXT: an md5 of TEXT from the system's md5sum (only to name the netlists used).
proc om::md5 {text} {
    set path [file join $om::work md5.tmp]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return [lindex [exec md5sum $path] 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {om::main $argv} message]} {
        puts stderr "om: $message"
        exit 1
    }
}
