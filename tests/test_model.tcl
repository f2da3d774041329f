# -----------------------------------------------------------------------------
# test_model.tcl  tests of the model and its tables
# -----------------------------------------------------------------------------
source $root/scripts/modellib.tcl

# model_run TABLES ARGS ?MODEL?: compile the model (or a stand-in) with its testbench and run it
proc model_run {tables args} {
    global root tmpdir
    set model $root/model/fk_harvester.sv
    if {[llength $args] && [string match *.sv [lindex $args 0]]} { set model [lindex $args 0]; set args [lrange $args 1 end] }
    set vvp $tmpdir/model[clock clicks].vvp
    exec iverilog -g2012 -o $vvp -Ptb_fk_harvester.TABLES=\"$tables\" $model $root/model/tb_fk_harvester.sv 2>@1
    set code [catch {exec vvp -n $vvp {*}$args 2>@1} out]
    return [list [expr {$code || [regexp -line {^(FATAL|ERROR)} $out]}] $out]
}

# the closed form of tests/cases/model_closed.txt: constant G, Rout and pins, no IP current
proc model_closed_vout {dbm iload} {
    set w [expr {2 * acos(-1) * 915e6}]
    set vs [expr {sqrt(8 * 50 * 1e-3 * 10 ** ($dbm / 10.0))}]
    set rs [expr {50 + $w * 155e-9 / 30}]
    set xs [expr {$w * 155e-9}]
    set g 25e-6
    set b [expr {$w * (65e-15 + 130e-15)}]
    set a [expr {$vs / hypot(1 + $rs*$g - $xs*$b, $rs*$b + $xs*$g)}]
    return [expr {2.0 * $a - 50e3 * $iload}]
}

case interp_known {
    set p {{0.0 1.0} {1.0 3.0} {2.0 4.0}}
    expect {[near [fk::interp $p 0.5] 2.0 1e-12]} "interp at 0.5"
    expect {[near [fk::interp $p 1.5] 3.5 1e-12]} "interp at 1.5"
    expect {[near [fk::interp $p -1] 1.0 1e-12] && [near [fk::interp $p 9] 4.0 1e-12]} "held flat beyond the ends"
    fails {fk::interp {{1.0 1} {0.5 2}} 0.7} "*must rise*"
}

case rect_fit_known_in_both_orders {
    # I = (2 x 0.5 - V) / 50 kohm
    foreach rails {{0.8 1.0} {1.0 0.8}} {
        set currents {}
        foreach v $rails { lappend currents [expr {(1.0 - $v) / 50e3}] }
        set fit [fk::rect_fit $rails $currents 0.5]
        expect {[near [dict get $fit gain] 2.0 1e-9]} "gain [dict get $fit gain], not 2 (rails $rails)"
        expect {[near [dict get $fit rout] 50e3 1e-3]} "rout [dict get $fit rout], not 50 kohm (rails $rails)"
    }
}

case rect_fit_refuses_bad_input {
    fails {fk::rect_fit {0.8 1.0} {1e-6 2e-6} 0.5} "*does not fall*"
    fails {fk::rect_fit {0.8} {1e-6} 0.5} "*two or more rails*"
    fails {fk::rect_fit {0.8 1.0} {1e-6 abc} 0.5} "*not a number*"
    fails {fk::rect_fit {0.8 0.8} {1e-6 0} 0.5} "*all the same*"
}

set model_fixed {pg_rise_v 0.6 pg_fall_v 0.55 match_l_h 155e-9 match_q 30 match_c_f 65e-15 source_ohm 50}
set model_ip {{0.0 0.0} {1.5 1e-6}}
set model_bank {{0.0 100e-12} {0.8 200e-12}}
set model_w [expr {2 * acos(-1) * 915e6}]

case line_known {
    set p {{0.0 1.0} {1.0 3.0} {2.0 4.0}}
    expect {[near [fk::line $p 0.5] 2.0 1e-12] && [near [fk::line $p 1.5] 3.5 1e-12]} "line inside"
    expect {[near [fk::line $p 3.0] 5.0 1e-12]} "last segment carried on: [fk::line $p 3.0], not 5"
    expect {[near [fk::line $p -1.0] -1.0 1e-12]} "first segment carried back: [fk::line $p -1.0], not -1"
    fails {fk::line {{1.0 1} {0.5 2}} 0.7} "*must rise*"
    fails {fk::line {{1.0 1}} 0.7} "*at least two points*"
}

# held-rail runs through the source, {P V A IRECT G B}, whose current is (2 A - V) / 50 kohm and whose
# conductance is 1e-4 A: each rail 0.2 V higher reaches amplitudes 0.05 V higher (0.6 V: 0.40, 0.50, 0.60;
# 0.8 V: 0.50, 0.60, 0.70; 1.0 V: 0.55, 0.65, 0.75), and the 0.6 V rail carries 1 uA more than the line
proc source_runs {} {
    set runs {}
    foreach v {0.6 0.8 1.0} as {{0.40 0.50 0.60} {0.50 0.60 0.70} {0.55 0.65 0.75}} {
        foreach p {-18 -15 -12} a $as {
            set i [expr {(2 * $a - $v) / 50e3 + ($v == 0.6 ? 1e-6 : 0.0)}]
            lappend runs [list $p $v $a $i [expr {1e-4 * $a}] 7e-4]
        }
    }
    return $runs
}

case held_parse_known {
    # v = A cos(wt + phi) across the pins and i = G v + C dv/dt into them, as their cosine and sine averages
    source $root/scripts/model.tcl
    set gk 2e-4; set ck 140e-15; set a 0.6; set phi 0.9; set w [expr {2 * acos(-1) * 915e6}]
    set vc [expr {$a * cos($phi) / 2}]; set vs [expr {-$a * sin($phi) / 2}]
    set ic [expr {$gk * $a * cos($phi) / 2 - $ck * $a * $w * sin($phi) / 2}]
    set is [expr {-$gk * $a * sin($phi) / 2 - $ck * $a * $w * cos($phi) / 2}]
    set runs [model::held_parse "noise\nheld -15 0.80 5e-6 $vc $vs $ic $is\n"]
    expect {[llength $runs] == 1} "runs: $runs"
    lassign [lindex $runs 0] p v ga irect g b
    expect {$p == -15 && $v == 0.80 && $irect == 5e-6} "labels: $runs"
    expect {[near $ga $a 1e-12]} "amplitude $ga, not $a"
    expect {[near $g $gk 1e-12] && [near $b [expr {$w * $ck}] 1e-12]} "admittance $g $b, not $gk [expr {$w * $ck}]"
    fails {model::held_parse "held -15 0.80 5e-6 $vc x $ic $is\n"} "*not a number*"
    fails {model::held_parse "held -15 0.80 5e-6 0 0 $ic $is\n"} "*no fundamental*"
}

case source_cells_known_in_both_orders {
    foreach runs [list [source_runs] [lreverse [source_runs]]] {
        set cells [fk::source_cells $runs]
        foreach c $cells { set cell([lindex $c 0],[lindex $c 1]) [lrange $c 2 end] }
        # the grid: the runs' amplitudes from 0.50 V (the second lowest of 0.40, 0.50, 0.55) to 0.70 V (the second
        # highest of 0.60, 0.70, 0.75)
        set grid [lsort -real -unique [lmap c $cells {lindex $c 0}]]
        expect {$grid eq {0.50 0.55 0.60 0.65 0.70} && [llength $cells] == 15} "grid $grid from [llength $cells] cells"
        # 0.65 and 0.70 V are beyond the 0.6 V rail's runs: it takes the line of the 0.8 and 1.0 V rails, not its
        # own 1 uA higher line carried on
        expect {[near [lindex $cell(0.70,0.6) 0] [expr {(1.4 - 0.6) / 50e3}] 1e-12]} "filled current $cell(0.70,0.6)"
        # 0.50 V is below the 1.0 V rail's runs: the line of the 0.6 and 0.8 V rails, 1 uA over the plane at 0.6 V
        # and none at 0.8 V, carried on to 1.0 V gives 1 uA under the plane
        expect {[near [lindex $cell(0.50,1.0) 0] [expr {(1.0 - 1.0) / 50e3 - 1e-6}] 1e-12]} "filled current $cell(0.50,1.0)"
        expect {[near [lindex $cell(0.60,0.8) 0] [expr {(1.2 - 0.8) / 50e3}] 1e-12]} "run's current $cell(0.60,0.8)"
        # G is held flat beyond a rail's runs
        expect {[near [lindex $cell(0.70,0.6) 1] 0.6e-4 1e-12] && [near [lindex $cell(0.65,1.0) 1] 0.65e-4 1e-12]} \
            "conductances $cell(0.70,0.6) $cell(0.65,1.0)"
        set text [fk::model_tables $cells $model_ip $model_bank $model_fixed $model_w]
        expect {[regexp -line {^gain (\S+ ){4}(\S+)$} $text -> - g5] && [near $g5 2.0 1e-6]} "gain line: $text"
        expect {[regexp -line {^rout (\S+ ){4}(\S+)$} $text -> - r5] && [near $r5 50e3 0.1]} "rout line: $text"
    }
}

case source_cells_refuse_bad_runs {
    set runs [source_runs]
    fails {fk::source_cells [lrange $runs 0 2]} "*two rails at least*"
    fails {fk::source_cells [lreplace $runs 1 1 {-15 0.6 0.40 1e-6 1e-5 7e-4}]} "*reach the same amplitude*"
    fails {fk::source_cells [lreplace $runs 1 1 {-15 0.6 0.50 1e-6 x 7e-4}]} "*not a number*"
    fails {fk::source_cells [lreplace $runs 1 1 {-15 0.6 0.50 1e-6}]} "*must be {P V A IRECT G B}*"
    # ranges that meet nowhere
    fails {fk::source_cells {{-18 0.6 0.1 0 0 0} {-15 0.6 0.2 0 0 0} {-18 0.8 0.3 0 0 0} {-15 0.8 0.4 0 0 0}}} "*do not overlap*"
}


case model_tables_known {
    # rectifier current (1 - V) / 50 kohm at A = 0.5 and (2 - V) / 40 kohm at A = 1.0
    set runs {}
    foreach a {0.5 1.0} vnl {1.0 2.0} r {50e3 40e3} {
        foreach v {0.8 1.0} {
            set inet [expr {($vnl - $v) / $r}]
            lappend runs [list $a $v $inet 2e-5 [expr {$model_w * 1.3e-13}]]
        }
    }
    set text [fk::model_tables $runs $model_ip $model_bank $model_fixed $model_w]
    expect {[regexp -line {^gain (\S+) (\S+)$} $text -> g1 g2] && [near $g1 2.0 1e-6] && [near $g2 2.0 1e-6]} "gain line: $text"
    expect {[regexp -line {^rout (\S+) (\S+)$} $text -> r1 r2] && [near $r1 50e3 0.1] && [near $r2 40e3 0.1]} "rout line: $text"
    expect {[regexp -line {^c_in (\S+)} $text -> c] && [near $c 1.3e-13 1e-18]} "c_in line: $text"
    expect {[regexp -line {^bank 2 0.0 100e-12 0.8 200e-12$} $text]} "bank line: $text"
}

case model_tables_refuse_missing_or_garbled_runs {
    set runs {{0.5 0.8 1e-6 2e-5 1e-3} {0.5 1.0 0 2e-5 1e-3} {1.0 0.8 3e-6 2e-5 1e-3}}
    fails {fk::model_tables $runs $model_ip $model_bank $model_fixed $model_w} "*no held-rail run at A = 1.0*"
    lappend runs {1.0 1.0 x 2e-5 1e-3}
    fails {fk::model_tables $runs $model_ip $model_bank $model_fixed $model_w} "*not a number*"
    fails {fk::model_tables {{0.5 0.8 1e-6}} $model_ip $model_bank $model_fixed $model_w} "*must be {A V IRECT G B}*"
    fails {fk::model_tables {{0.5 0.8 1e-6 2e-5 1e-3} {0.5 1.0 0 2e-5 1e-3} {1.0 0.8 3e-6 2e-5 1e-3} {1.0 1.0 1e-6 2e-5 1e-3}} \
               $model_ip $model_bank [dict remove $model_fixed pg_rise_v] $model_w} "*no pg_rise_v*"
    set good {{0.5 0.8 1e-6 2e-5 1e-3} {0.5 1.0 0 2e-5 1e-3} {1.0 0.8 3e-6 2e-5 1e-3} {1.0 1.0 1e-6 2e-5 1e-3}}
    fails {fk::model_tables $good $model_ip {{0.0 100e-12}} $model_fixed $model_w} "*two rails at least*"
    fails {fk::model_tables $good $model_ip {{0.0 100e-12} {0.8 -2e-12}} $model_fixed $model_w} "*must be positive*"
    fails {fk::model_tables $good $model_ip {{0.0 100e-12} {0.8 pF}} $model_fixed $model_w} "*not a number*"
}

case model_closed_form_vout {
    set want [model_closed_vout -15 4e-6]
    lassign [model_run $root/tests/cases/model_closed.txt +dbm=-15 +iload=4e-6 +run_us=120] code out
    expect {!$code} "the model failed: $out"
    set got [fk::need [fk::values $out] vout_v]
    # tau = 200 pF x 50 kohm = 10 us: 12 tau settle to well under 1 mV
    expect {[near $got $want 0.001]} "model VOUT $got V, closed form $want V"
    expect {[fk::need [fk::values $out] pg] == 1} "pg is not high at $got V"
}

case model_closed_form_charge_on_a_rising_capacitance {
    # C(V) = 100 pF (1 + V / 1.5 V) charged from 0 V by the closed form's Thevenin source (VNL, 50 kohm), no
    # load: t(V) = R C0 ((1 + VNL / 1.5) ln(VNL / (VNL - V)) - V / 1.5); the rail at 5 us
    set f [open $root/tests/cases/model_closed.txt]; set text [read $f]; close $f
    set tables [tmpfile model_rising_bank.txt [string map {"bank 2 0.0 200e-12 1.5 200e-12" "bank 2 0.0 100e-12 1.5 200e-12"} $text]]
    set vnl [model_closed_vout -15 0]
    set lo 0.0; set hi $vnl
    for {set n 0} {$n < 60} {incr n} {
        set v [expr {($lo + $hi) / 2}]
        set t [expr {50e3 * 100e-12 * ((1 + $vnl / 1.5) * log($vnl / ($vnl - $v)) - $v / 1.5)}]
        if {$t > 5e-6} { set hi $v } else { set lo $v }
    }
    lassign [model_run $tables +dbm=-15 +iload=0 +run_us=5] code out
    expect {!$code} "the model failed: $out"
    set got [fk::need [fk::values $out] vout_v]
    # a constant 100 pF would give 23 % more (1.273 V), a constant 200 pF 23 % less (0.793 V)
    expect {[near $got $v [expr {0.005 * $v}]]} "model VOUT $got V at 5 us, closed form $v V"
}

case model_closed_form_held_current {
    lassign [model_run $root/tests/cases/model_closed.txt +held_v=0.8 +held_from_dbm=-15 +held_to_dbm=-15 +iload=0] code out
    expect {!$code} "the model failed: $out"
    set want [expr {([model_closed_vout -15 0] - 0.8) / 50e3}]
    expect {[regexp {held -15.00 dBm 0.8000 V: (\S+) A} $out -> got] && [near $got $want [expr {1e-3 * $want}]]} \
        "held current '$out', closed form $want A"
}

case model_refuses_missing_or_garbled_tables {
    lassign [model_run $tmpdir/no_such_tables.txt +run_us=1] code out
    expect {$code && [string match "*cannot be opened*" $out]} "a missing table: $out"
    set f [open $root/tests/cases/model_closed.txt]; set text [read $f]; close $f
    set bad [tmpfile model_garbled.txt [string map {"rout 50e3 50e3" "rout 50e3 fifty"} $text]]
    lassign [model_run $bad +run_us=1] code out
    expect {$code && [string match "*no number for rout*" $out]} "a garbled table: $out"
    set bad [tmpfile model_cut.txt [string range $text 0 [string first "c_in" $text]]]
    lassign [model_run $bad +run_us=1] code out
    expect {$code} "a cut table: $out"
    set bad [tmpfile model_no_bank.txt [string map {"bank 2 0.0 200e-12 1.5 200e-12\n" ""} $text]]
    lassign [model_run $bad +run_us=1] code out
    expect {$code && [string match "*expected bank*" $out]} "a table without the bank: $out"
    set bad [tmpfile model_bad_bank.txt [string map {"bank 2 0.0 200e-12 1.5 200e-12" "bank 2 0.0 200e-12 1.5 -2e-12"} $text]]
    lassign [model_run $bad +run_us=1] code out
    expect {$code && [string match "*capacitance must be positive*" $out]} "a negative bank: $out"
}

case model_testbench_refuses_x {
    lassign [model_run $root/tests/cases/model_closed.txt $root/tests/cases/model_stub_x.sv +run_us=1] code out
    expect {$code && [string match "*pg is x*" $out]} "an X on pg passed: $out"
}

case model_lints_clean {
    set code [catch {exec verilator --lint-only -Wall $root/model/fk_harvester.sv 2>@1} out]
    expect {!$code && ![regexp {%Warning|%Error} $out]} "verilator: $out"
}

case rect_fit_no_current_under_threshold {
    set fit [fk::rect_fit {0.7 0.85} {-1e-9 -2e-6} 0.4]
    expect {[dict get $fit gain] == 0} "a drive that carries nothing got gain [dict get $fit gain]"
}
