# -----------------------------------------------------------------------------
# test_citime.tcl  tests of the CI time table's row comparison
# -----------------------------------------------------------------------------
source $root/scripts/citime.tcl

set citime_table {Some words before.

| row | figure | limit | typ | slow_cold | fast_hot | from | status |
|---|---|---|---|---|---|---|---|
| sensitivity | sens.vout_v | >= 0.75 V | 0.9002 | 0.9088 | 0.9058 | schematic | met |
| pg_rise | pg.rise_v | >= 0.52 and <= 0.70 V | 0.6055 .. 0.6417 (30 samples) | - | - | schematic | met |
| gap_pg | gap.pg_min_ratio | >= 0.8 | 0.9999 | 1 | 0.9971 | schematic | met |
| quiescent | iq.iq_na | >= 0 and <= 300 nA | 251.5 | - | - | schematic | met |

Words after.
}

case citime_readme_known {
    set r [citime::readme_figures $citime_table]
    expect {[dict size $r] == 4} "read [dict size $r] rows, not 4"
    expect {[dict get $r sensitivity slow_cold] == 0.9088} "sensitivity at slow_cold: [dict get $r sensitivity slow_cold]"
    expect {[dict get $r sensitivity unit] eq "V"} "unit [dict get $r sensitivity unit]"
    expect {[dict get $r pg_rise typ] eq {0.6055 0.6417}} "pg_rise range [dict get $r pg_rise typ]"
    expect {![dict exists $r pg_rise slow_cold]} "a dash read as a figure"
    expect {[dict get $r gap_pg unit] eq ""} "a unitless row got the unit '[dict get $r gap_pg unit]'"
    expect {[dict get $r quiescent unit] eq "nA"} "unit [dict get $r quiescent unit]"
}
case citime_readme_refuses_bad_tables {
    fails {citime::readme_figures "no table here"} "*no results table*"
    fails {citime::readme_figures [string map {0.9088 0.90x8} $citime_table]} "*not a number*"
    fails {citime::readme_figures [string map {"| met |\n| pg_rise" "|\n| pg_rise"} $citime_table]} "*can't read the line*"
}
case citime_move_known {
    expect {[near [citime::move {0.9002} {0.9052}] 0.005 1e-12]} "single value: [citime::move {0.9002} {0.9052}]"
    expect {[near [citime::move {0.9052} {0.9002}] -0.005 1e-12]} "a fall keeps its sign"
}
case citime_move_takes_the_larger_end_in_both_orders {
    # lowest moves by +0.5, highest by +0.1: the lowest's shift is the move, whichever side is given first
    expect {[near [citime::move {1 2} {1.5 1.8 2.1}] 0.5 1e-12]} "got [citime::move {1 2} {1.5 1.8 2.1}]"
    expect {[near [citime::move {1.5 1.8 2.1} {1 2}] -0.5 1e-12]} "got [citime::move {1.5 1.8 2.1} {1 2}]"
    # highest moves more than lowest
    expect {[near [citime::move {2 1} {1.1 2.6}] 0.6 1e-12]} "got [citime::move {2 1} {1.1 2.6}]"
    fails {citime::move {} {1}} "*no value*"
}
case citime_notable_known {
    expect {[citime::notable V 0.006 0.9] == 1} "6 mV not marked"
    expect {[citime::notable V -0.006 0.9] == 1} "a fall of 6 mV not marked"
    expect {[citime::notable V 0.004 0.9] == 0} "4 mV marked"
    expect {[citime::notable mV 6 50] == 1 && [citime::notable mV 4 50] == 0} "mV threshold"
    expect {[citime::notable deg 1.5 46] == 1 && [citime::notable deg 0.5 46] == 0} "deg threshold"
    expect {[citime::notable nA 3 251.5] == 1 && [citime::notable nA 2 251.5] == 0} "1% of 251.5 nA"
    fails {citime::notable V abc 0.9} "*not a number*"
}
case citime_rfcost_read {
    set path [tmpfile rfcost.txt "both 7.5\nstage 5.1\nlimiter 4.9\nschematic 2.6\ndevices fk_rect_stage sg13_lv_pmos 32\n"]
    set c [citime::rfcost $path]
    expect {[dict get $c stage] == 5.1} "stage [dict get $c stage]"
    expect {[dict get $c devices fk_rect_stage sg13_lv_pmos] == 32} "devices [dict get $c devices]"
    fails {citime::rfcost [tmpfile rfcost2.txt "both 7.5\nstage 5.1\nlimiter 4.9\n"]} "*no time for schematic*"
    fails {citime::rfcost [tmpfile rfcost3.txt "both 7.5\nstage five\n"]} "*not a number*"
    fails {citime::rfcost [tmpfile rfcost4.txt "both 7.5\nfaster 2\n"]} "*can't read the line*"
    fails {citime::rfcost /nonexistent/rfcost.txt} "*no rfcost figures*"
}
