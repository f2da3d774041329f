# -----------------------------------------------------------------------------
# test_om.tcl  tests of the figure-of-merit sweep
# -----------------------------------------------------------------------------
source $root/scripts/om.tcl

# a rectifier-like net current: exponential below, zero at A = 0.45 V
proc om_test_current {a} { dict create inet [expr {1e-6 * (exp(($a - 0.45) / 0.03) - 1)}] g [expr {$a * 1e-5}] b 0 }
proc om_test_linear {a} { dict create inet [expr {1e-4 * ($a - 0.5316)}] }
proc om_test_falling {a} { dict create inet [expr {0.45 - $a}] }
proc om_test_never {a} { dict create inet -1e-6 }
proc om_test_garbled {a} { dict create inet abc }

case om_find_zero_known {
    # bracket above the zero (widened down) and below it (widened up)
    foreach {lo hi most} {0.50 0.56 8 0.20 0.25 12 0.43 0.47 6} {
        set z [om::find_zero om_test_current $lo $hi 0.004 14]
        expect {[near [dict get $z vto] 0.45 0.001]} "from \[$lo, $hi\]: V_to [dict get $z vto], not 0.45"
        expect {[dict get [dict get $z lo] inet] < 0 && [dict get [dict get $z hi] inet] > 0} "the bracket does not hold the zero"
        expect {[dict get [dict get $z hi] a] - [dict get [dict get $z lo] a] <= 0.004} "the bracket is wider than 4 mV"
        expect {[dict get $z runs] <= $most} "[dict get $z runs] runs from \[$lo, $hi\], more than $most"
    }
}
case om_find_zero_near_linear {
    # the held-rail runs' net current is near linear in A around the threshold: few runs
    set z [om::find_zero om_test_linear 0.50 0.56 0.004 14]
    expect {[near [dict get $z vto] 0.5316 1e-6] && [dict get $z runs] <= 5} "V_to [dict get $z vto] in [dict get $z runs] runs"
}
case om_find_zero_refuses {
    fails {om::find_zero om_test_falling 0.3 0.6 0.004 14} "*falls with A*"
    fails {om::find_zero om_test_never 0.3 0.6 0.004 8} "*no threshold found in 8 runs*"
    fails {om::find_zero om_test_garbled 0.3 0.6 0.004 8} "*not a number*"
    fails {om::find_zero om_test_current 0.6 0.3 0.004 8} "*0 < lo < hi*"
}
case om_interp_known {
    set v [om::interp {a 0.4 g 1.0} {a 0.5 g 3.0} 0.475 g]
    expect {[near $v 2.5 1e-12]} "interp gave $v, not 2.5"
}

case om_scale_stage_known {
    set f [open $root/tests/cases/om_stage_x4.spice]; set text [read $f]; close $f
    set x1 [om::scale_stage $text 1]
    expect {[regexp {XMN1 P PB VL VL sg13_lv_nmos w=4u l=0.13u ng=2 m=1} $x1]} "x1 NMOS: $x1"
    expect {[regexp {XMP2 PB P VH VH sg13_lv_pmos w=8u l=0.13u ng=4 m=1} $x1]} "x1 PMOS: $x1"
    expect {[regexp {isolbox l=12u w=4.075u} $x1]} "x1 isolbox (inner p-well 1.975 um x 9.9 um): $x1"
    expect {[regexp {XC1 P RFP cap_cmim w=22e-6 l=22e-6} $x1]} "the pump cmim must stay as drawn"
    set x6 [om::scale_stage $text 6]
    expect {[regexp {sg13_lv_nmos w=24u l=0.13u ng=12 } $x6] && [regexp {sg13_lv_pmos w=48u l=0.13u ng=24 } $x6]} "x6: $x6"
    expect {[regexp {isolbox l=12u w=13.95u} $x6]} "x6 isolbox: $x6"
    expect {[om::scale_stage $text 4] eq $text} "x4 must give the stage back unchanged"
}
case om_scale_stage_refuses {
    set f [open $root/tests/cases/om_stage_x4.spice]; set text [read $f]; close $f
    fails {om::scale_stage [string map {w=16u w=8u} $text] 2} "*no longer fits*"
    fails {om::scale_stage [regsub -line {^XMP2 .*$} $text ""] 2} "*expects 2, 2 and 1*"
    fails {om::scale_stage $text 0.3} "*not a whole number*"
    fails {om::scale_stage $text zero} "*positive number*"
    fails {om::scale_stage [string map {ng=8 ""} $text] 2} "*no w, l and ng*"
}

case om_rectifier_text {
    set t [om::rectifier 3]
    expect {[regexp {X1 RFP RFN GND M1 GND fk_rect_stage} $t]} "first stage: $t"
    expect {[regexp {X2 RFP RFN M1 M2 GND fk_rect_stage} $t]} "second stage: $t"
    expect {[regexp {X3 RFP RFN M2 VOUT GND fk_rect_stage} $t]} "last stage: $t"
    expect {[regexp -all {cparasitic} $t] == 2 && ![regexp {X4 } $t]} "3 stages, 2 wire loads: $t"
    expect {[regexp {X1 RFP RFN GND VOUT GND fk_rect_stage} [om::rectifier 1]]} "one stage goes GND to VOUT"
    fails {om::rectifier 0} "*positive integer*"
    fails {om::rectifier two} "*positive integer*"
}
case om_harvester_text {
    set f [open $root/cells/fk_harvester.spice]; set h [read $f]; close $f
    set t [om::harvester $h [om::rectifier 4]]
    expect {![regexp {\.include fk_rectifier} $t] && [regexp {X4 RFP RFN M3 VOUT GND fk_rect_stage} $t]} "rectifier not put in"
    expect {[regexp {XL VOUT GND TAPA TAPB fk_limiter} $t] && [regexp {XP VOUT GND PG fk_pgood} $t]} "the harvester's other blocks are gone"
    fails {om::harvester "* no include\n.subckt fk_harvester A\n.ends" [om::rectifier 2]} "*not one*"
}

case om_pth_known {
    # 0.5 V across 25 kohm: 0.25 / 50000 = 5 uW, -23.01 dBm; |Gamma| = 0.5 takes 1/0.75 more
    expect {[near [om::pth 0.5 25000 0.0] 5e-6 1e-12]} "P_th [om::pth 0.5 25000 0.0]"
    expect {[near [om::pth 0.5 25000 0.5] [expr {5e-6 / 0.75}] 1e-12]} "P_th with Gamma [om::pth 0.5 25000 0.5]"
    expect {[near [om::dbm 5e-6] -23.0103 1e-4]} "dBm [om::dbm 5e-6]"
    fails {om::pth 0.5 0 0} "*Rp > 0*"
    fails {om::pth 0.5 25000 1.0} "*Gamma*"
    fails {om::pth x 25000 0} "*not a number*"
    fails {om::dbm 0} "*not a positive power*"
}
case om_gamma_known {
    # no reactance: Z = Rp, Gamma = (150 - 50) / (150 + 50) = 0.5
    set m [dict create cm 1e-30 l 0 rl 0]
    expect {[near [om::gamma 150 0 $m 915e6 50] 0.5 1e-9]} "Gamma [om::gamma 150 0 $m 915e6 50]"
    # the tuned L-match: Gamma near zero; 20 % more input capacitance detunes it
    set m [fk::lmatch 36000 123e-15 915e6 30 50]
    expect {[om::gamma 36000 123e-15 $m 915e6 50] < 1e-4} "tuned match has Gamma [om::gamma 36000 123e-15 $m 915e6 50]"
    expect {[om::gamma 36000 150e-15 $m 915e6 50] > 0.3} "detuned match has Gamma [om::gamma 36000 150e-15 $m 915e6 50]"
}

case om_tuning_c_known {
    # Rp = 36.4 kohm from 50 ohm with a Q = 30 inductor: 199.3 fF in all (benches/match.inc of that Rp)
    set ct [om::tuning_c 36403 915e6]
    expect {[near $ct 199.3e-15 0.5e-15]} "tuning capacitance [expr {$ct*1e15}] fF, not 199.3"
}
case om_margins_known {
    set m [om::margins 2e-6 18.0]
    expect {[near [dict get $m sens] 0.5 1e-12] && [near [dict get $m eff] 0.5 1e-12]} "margins $m"
    # the worse of the two, in both orders
    set m [om::margins 1e-6 24.0]
    expect {[near [dict get $m worst] 0.25 1e-12]} "worst of sens 0.25, eff 1.0: $m"
    set m [om::margins 8e-6 6.0]
    expect {[near [dict get $m worst] -0.5 1e-12]} "worst of sens 2.0, eff -0.5: $m"
    set m [om::margins -2e-6 24.0]
    expect {[near [dict get $m worst] -0.5 1e-12]} "a negative net current is a negative margin: $m"
    expect {[dict get [om::margins "" 24.0] worst] eq ""} "no sensitivity figure must give no margin"
    expect {[dict get [om::margins 1e-6 ""] worst] eq ""} "no efficiency figure must give no margin"
    fails {om::margins abc 24.0} "*not a number*"
    fails {om::margins 1e-6 high} "*not a number*"
}
case om_best_known {
    expect {[om::best {{margin 0.1} {margin 0.5} {margin ""}}] == 1} "best of 0.1, 0.5, none"
    expect {[om::best {{margin 0.5} {margin 0.1}}] == 0} "best of 0.5, 0.1"
    expect {[om::best {{margin -0.2} {margin -0.1}}] == 1} "best of -0.2, -0.1"
    expect {[om::best {{margin ""} {margin ""}}] == -1} "no margins must give no best"
}

case om_refuses_unknown_kit_and_corner {
    fails {om::main {--kit nokit --points 2x4}} "*unknown kit 'nokit'*"
    fails {om::main {--slow nosuchcorner --points 2x4}} "*no corner 'nosuchcorner'*"
    fails {om::main {--points 2by4}} "*--points takes*"
    set code [catch {exec tclsh $::root/scripts/om.tcl --fast nosuchcorner 2>@1} out]
    expect {$code != 0 && [string match "*no corner 'nosuchcorner'*" $out]} "om.tcl ran on a corner that does not exist: $out"
}
