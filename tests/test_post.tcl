# -----------------------------------------------------------------------------
# test_post.tcl  tests of the harvester benches' measurements
# -----------------------------------------------------------------------------
source $root/scripts/postlib.tcl

case rail_zero_known {
    set z [fk::rail_zero {{0.70 3.0} {0.80 -1.0}}]
    expect {[near [dict get $z vout] 0.775 1e-9]} "zero at [dict get $z vout], not 0.775"
    expect {[dict get $z extrapolated] == 0} "flagged as extrapolated"
}
case rail_zero_bracket_found_among_many {
    set z [fk::rail_zero {{0.70 15} {0.80 14} {0.90 12} {1.00 -6} {1.10 -20}}]
    expect {[near [dict get $z vout] [expr {0.9 + 0.1*12/18.0}] 1e-9]} "zero at [dict get $z vout]"
}
case rail_zero_above_all_rails_is_extrapolated {
    set z [fk::rail_zero {{0.70 15} {0.80 14}}]
    expect {[near [dict get $z vout] 2.2 1e-9] && [dict get $z extrapolated] == 1} "got $z"
}
case rail_zero_below_all_rails_is_extrapolated {
    set z [fk::rail_zero {{0.70 -1} {0.80 -3}}]
    expect {[near [dict get $z vout] 0.65 1e-9] && [dict get $z extrapolated] == 1} "got $z"
}
case rail_zero_rejects_rising_current {
    fails {fk::rail_zero {{0.70 -10} {0.80 10}}} "*rises with the rail*"
}
case rail_zero_rejects_bad_input {
    fails {fk::rail_zero {{0.70 abc} {0.80 -1}}} "*not a number*"
    fails {fk::rail_zero {{0.70 1}}} "*at least two*"
    fails {fk::rail_zero {{0.80 1} {0.70 -1}}} "*must rise*"
    fails {fk::rail_zero {{0.70 2} {0.80 2}}} "*no zero*"
    fails {fk::rail_zero {{0.70} {0.80 2}}} "*must be {V I}*"
}
case power_zero_known {
    set z [fk::power_zero {{-15.0 6.0} {-16.5 3.0} {-18.0 1.0} {-19.5 -3.0}}]
    expect {[near [dict get $z p_dbm] -18.375 1e-9]} "zero at [dict get $z p_dbm], not -18.375"
    expect {[dict get $z bound] == 0} "flagged as a bound"
}
case power_zero_bounds_are_conservative {
    # every current positive: the zero lies below the lowest power run, so that power is given
    set z [fk::power_zero {{-15.0 6.0} {-16.5 3.0} {-24.0 0.5}}]
    expect {[dict get $z p_dbm] == -24.0 && [dict get $z bound] == 1} "got $z"
    # none positive: the zero lies above the highest power run, so that one is given (the row then fails)
    set z [fk::power_zero {{-15.0 -1.0}}]
    expect {[dict get $z p_dbm] == -15.0 && [dict get $z bound] == 1} "got $z"
}
case power_zero_rejects_bad_input {
    fails {fk::power_zero {{-15.0 -2.0} {-16.5 1.0}}} "*rises as the power falls*"
    fails {fk::power_zero {{-16.5 3.0} {-15.0 1.0}}} "*must fall*"
    fails {fk::power_zero {{-15.0 x}}} "*not a number*"
    fails {fk::power_zero {}} "*at least one*"
    fails {fk::power_zero {{-15.0}}} "*must be {P I}*"
}
case held_known {
    expect {[fk::held 0.93 0.99 0.98] == 0.93} "held with PG high and load on"
    expect {[fk::held 0.93 0.50 0.98] == 0.0} "PG low must give 0"
    expect {[fk::held 0.93 0.99 0.20] == 0.0} "load off must give 0"
    fails {fk::held 0.93 high 1} "*not a number*"
}
case gap_figures_known {
    set g [fk::gap_figures 0.7505 0.705 0.99 0.995]
    expect {[near [dict get $g droop_mv] 45.5 1e-6]} "droop [dict get $g droop_mv]"
    expect {[dict get $g vout_min_v] == 0.705 && [dict get $g pg_min_ratio] == 0.99} "got $g"
}
case gap_figures_refuse_an_off_start {
    fails {fk::gap_figures 0.7471 0.70 0.99 0.995} "*not within 2.0 mV*"
    fails {fk::gap_figures 0.7529 0.70 0.99 0.995} "*not within 2.0 mV*"
    fails {fk::gap_figures 0.75 0.76 0.99 0.995} "*garbled*"
    fails {fk::gap_figures 0.75 {} 0.99 0.995} "*not a number*"
}
case gap_figures_refuse_a_low_pg_at_the_start {
    # review L7: PG low at t = 0 gives no figure, even with a good rail over the gap
    fails {fk::gap_figures 0.7500 0.72 0.99 0.05} "*not high: no figure*"
    fails {fk::gap_figures 0.7500 0.72 0.99 0.79} "*not high: no figure*"
    fails {fk::gap_figures 0.7500 0.72 0.99 {}} "*not a number*"
    set g [fk::gap_figures 0.7500 0.72 0.99 0.80]
    expect {[dict get $g vout_min_v] == 0.72} "PG/VOUT of exactly 0.8 is high: got $g"
}
case admittance_known {
    # i = G v + C dv/dt with v = A cos(wt + phi): the averages in closed form
    set gk [expr {1/36e3}]; set ck 120e-15; set a 0.5; set phi 0.7; set w [expr {2*acos(-1)*915e6}]
    set vc [expr {$a*cos($phi)/2}]; set vs [expr {-$a*sin($phi)/2}]
    set ic [expr {$gk*$a*cos($phi)/2 - $ck*$a*$w*sin($phi)/2}]
    set is [expr {-$gk*$a*sin($phi)/2 - $ck*$a*$w*cos($phi)/2}]
    set y [fk::admittance $vc $vs $ic $is 915e6]
    expect {[near [dict get $y c] $ck 1e-18]} "C = [dict get $y c], not $ck"
    expect {[near [dict get $y g] $gk 1e-9]} "G = [dict get $y g], not $gk"
    # an inductive current (sign swapped) must read as a negative C
    set y [fk::admittance $vc $vs $ic [expr {-$gk*$a*sin($phi)/2 + $ck*$a*$w*cos($phi)/2}] 915e6]
    expect {[dict get $y c] < 0} "a swapped quadrature sign went unnoticed"
    fails {fk::admittance 0 0 1e-6 1e-6 915e6} "*no fundamental*"
}

# post.tcl as signoff runs it, on logs written here
proc run_post {bench text} {
    set log [tmpfile $bench.log $text]
    set code [catch {exec tclsh $::root/scripts/post.tcl $bench $log 2>@1} out]
    return [list $code $out]
}
case post_sens_prints_the_zero {
    lassign [run_post sens "inet_ua70 = 8.0\npgr0_70 = 0.99\ninet_ua80 = -2.0\npgr0_80 = 0.99\n"] code out
    expect {$code == 0} "post failed: $out"
    set v [fk::values $out]
    expect {[near [dict get $v vout_v] 0.78 1e-9]} "vout_v: $out"
}
case post_sens_from_080_up {
    lassign [run_post sens "inet_ua80 = 5.0\npgr0_80 = 0.99\ninet_ua90 = 1.0\npgr0_90 = 0.99\ninet_ua100 = -3.0\npgr0_100 = 0.99\n"] code out
    expect {$code == 0} "post failed: $out"
    expect {[near [dict get [fk::values $out] vout_v] 0.925 1e-9]} "vout_v: $out"
}
case post_sens_refuses_a_missing_rail_between {
    lassign [run_post sens "inet_ua80 = 5.0\npgr0_80 = 0.99\ninet_ua100 = -3.0\npgr0_100 = 0.99\n"] code out
    expect {$code != 0 && [string match "*not neighbours*" $out]} "a rail missing between two was not caught: $out"
}
case post_sens_gives_no_figure_without_pg {
    lassign [run_post sens "inet_ua70 = 8.0\npgr0_70 = 0.30\ninet_ua80 = -2.0\npgr0_80 = 0.99\n"] code out
    expect {$code != 0 && [string match "*PG was not high*" $out]} "no error: $out"
    expect {![string match "*vout_v*" $out]} "a figure was printed: $out"
}
case post_gap_gives_no_figure_without_pg {
    lassign [run_post gap "pgr0 = 0.0213\nvstart_v = 0.75002\nvmin_v = 0.7141\npgmin_ratio = 0.0210\n"] code out
    expect {$code != 0 && [string match "*not high*" $out]} "a figure with PG low at the start: $out"
    expect {![string match "*vout_min_v*" $out]} "a figure was printed: $out"
    lassign [run_post gap "pgr0 = 0.9999\nvstart_v = 0.75002\nvmin_v = 0.7141\npgmin_ratio = 0.9999\n"] code out
    expect {$code == 0 && [string match "*vout_min_v = 0.7141*" $out]} "no figure with PG high: $out"
}
case post_psens_prints_the_zero {
    lassign [run_post psens "inet_ua150 = 8.0\npgr0_150 = 0.99\ninet_ua165 = 4.0\npgr0_165 = 0.99\ninet_ua180 = -4.0\npgr0_180 = 0.99\n"] code out
    expect {$code == 0} "post failed: $out"
    set v [fk::values $out]
    expect {[near [dict get $v p_dbm] -17.25 1e-9] && [dict get $v bound] == 0} "got $out"
    lassign [run_post psens "inet_ua150 = 8.0\npgr0_150 = 0.30\ninet_ua165 = -4.0\npgr0_165 = 0.99\n"] code out
    expect {$code != 0 && [string match "*PG was not high*" $out]} "no refusal with PG low: $out"
}
case post_psens_from_180_either_way {
    lassign [run_post psens "inet_ua180 = 2.0\npgr0_180 = 0.99\ninet_ua195 = -2.0\npgr0_195 = 0.99\n"] code out
    expect {$code == 0 && [near [dict get [fk::values $out] p_dbm] -18.75 1e-9]} "got $out"
    lassign [run_post psens "inet_ua150 = 3.0\npgr0_150 = 0.99\ninet_ua165 = -1.0\npgr0_165 = 0.99\ninet_ua180 = -4.0\npgr0_180 = 0.99\n"] code out
    expect {$code == 0 && [near [dict get [fk::values $out] p_dbm] -16.125 1e-9]} "got $out"
    lassign [run_post psens "inet_ua165 = 3.0\npgr0_165 = 0.99\ninet_ua195 = -4.0\npgr0_195 = 0.99\n"] code out
    expect {$code != 0 && [string match "*not neighbours*" $out]} "a power missing between two was not caught: $out"
}
case post_fails_on_missing_or_garbled_input {
    lassign [run_post start "vend_v = 0.9\npgend_ratio = 0.99\n"] code out
    expect {$code != 0 && [string match "*printed no 'load_share'*" $out]} "missing value not caught: $out"
    lassign [run_post sens "garbage line\n"] code out
    expect {$code != 0} "garbled log not caught: $out"
    set code [catch {exec tclsh $::root/scripts/post.tcl sens /nonexistent/run.log 2>@1} out]
    expect {$code != 0 && [string match "*missing*" $out]} "missing log not caught: $out"
    lassign [run_post nosuchbench "x = 1\n"] code out
    expect {$code != 0 && [string match "*no measurement*" $out]} "unknown bench not caught: $out"
}
case post_cin_known {
    set a 0.3; set w [expr {2*acos(-1)*915e6}]
    set text ""
    foreach {dbm ck} {20 100e-15 10 120e-15} {
        append text "vc$dbm = [expr {$a/2}]\nvs$dbm = 0\nic$dbm = [expr {$a/2/30e3}]\nis$dbm = [expr {-$ck*$a*$w/2}]\n"
    }
    lassign [run_post cin $text] code out
    expect {$code == 0} "post failed: $out"
    set v [fk::values $out]
    expect {[near [dict get $v cp_ff20] 100 1e-6] && [near [dict get $v cp_var_pct] 20 1e-6]} "got $out"
}

# corners and kits
case unknown_kit_is_refused {
    fails {fk::header nokit typ} "*unknown kit 'nokit'*"
    set path [tmpfile corners_nokit.toml "kit = \"nokit\"\n\[\[corner\]\]\nname = \"typ\"\nprocess = \"tt\"\n"]
    fails {fk::corners $path} "*names the kit 'nokit'*"
}
case unknown_corner_is_refused {
    fails {fk::corner nosuchcorner} "*no corner 'nosuchcorner'*"
    set code [catch {exec tclsh $::root/scripts/tune.tcl nosuchcorner 2>@1} out]
    expect {$code != 0 && [string match "*no corner 'nosuchcorner'*" $out]} "tune.tcl ran on a corner that does not exist: $out"
}
case header_has_the_corner {
    set h [fk::header ihp-sg13g2 slow_cold]
    expect {[string match "*cornerMOSlv.lib mos_ss*" $h] && [string match "*res_wcs*" $h] && [string match "*.temp 0*" $h]} "header: $h"
}
