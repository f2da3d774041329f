# The ovp bench's terminal-pair scan (scripts/pairscan.tcl): a known two-level netlist
# (tests/cases/pairscan_tiny.sp) against raw files that ngspice writes from voltage sources on the same nodes
# (tests/cases/pairscan_src.sp), whose maxima are worked out by hand in that deck's table:
#   pair            v1     v2        pair              v1     v2
#   a|xt.int        0.70   0.10      0|xt.x1.n         0.53   0.53
#   a|b             0.65   0.65      b|xt.int          0.30   0.55
#   a|xt.x1.n       0.63   0.63      xt.int|xt.x1.n    0.28   0.53
#   0|a             0.60   0.60      0|xt.int          0.25   0.55
# a|xt.int peaks on its positive side in v1 (+0.70 against -0.35), a|b on its negative side (-0.65 against +0.50).
source $root/scripts/pairscan.tcl

set ps_cases $root/tests/cases
set ps_net $ps_cases/pairscan_tiny.sp
set ps_raws $tmpdir/pairscan_raws
set ps_expect {
    v1 {a|xt.int 0.70 a|b 0.65 a|xt.x1.n 0.63 0|a 0.60 0|xt.x1.n 0.53 b|xt.int 0.30 xt.int|xt.x1.n 0.28 0|xt.int 0.25}
    v2 {a|xt.int 0.10 a|b 0.65 a|xt.x1.n 0.63 0|a 0.60 0|xt.x1.n 0.53 b|xt.int 0.55 xt.int|xt.x1.n 0.53 0|xt.int 0.55}
}
set ps_work 0

# ps_scan RAWS ?NETLIST?: the scan in a fresh work folder.
proc ps_scan {raws {netlist ""}} {
    global ps_net tmpdir ps_work
    if {$netlist eq ""} { set netlist $ps_net }
    return [pairscan::scan $netlist $raws $tmpdir/pairscan_work[incr ps_work]]
}

case pairscan_make_raws {
    file mkdir $ps_raws
    set f [open $ps_raws/.spiceinit w]; puts $f "set num_threads=1"; close $f
    set code [catch {exec env SPICE_USERINIT_DIR=$ps_raws sh -c {cd "$1" && ngspice -b "$2"} sh $ps_raws $ps_cases/pairscan_src.sp 2>@1} out]
    expect {$code == 0} "ngspice failed on pairscan_src.sp: [lindex [split $out \n] end]"
    foreach name {v1 v2 part} { expect {[file exists $ps_raws/pairscan_$name.raw]} "no pairscan_$name.raw written" }
}

case pairscan_naming_and_known_values {
    set r [ps_scan [list $ps_raws/pairscan_v1.raw $ps_raws/pairscan_v2.raw]]
    expect {[dict get $r npairs] == 8} "8 distinct pairs expected, got [dict get $r npairs]"
    expect {[dict get $r devices] eq {sg13_lv_nmos 1 sg13_lv_pmos 1}} "devices found: [dict get $r devices]"
    foreach {run k} {v1 0 v2 1} {
        foreach {pair want} [dict get $ps_expect $run] {
            expect {[dict exists $r each $pair]} "no pair $pair (found: [dict keys [dict get $r each]])"
            set got [lindex [dict get $r each $pair] $k]
            expect {[near $got $want 1e-3]} "$run: pair $pair reads $got V, expected $want V"
        }
    }
    expect {[near [dict get $r vmax] 0.70 1e-3]} "vpair_max reads [dict get $r vmax], expected 0.70"
}

case pairscan_worst_pair_a_then_b {
    set r [ps_scan [list $ps_raws/pairscan_v1.raw]]
    set w [dict get $r worst]
    expect {[dict get $w a] eq "a" && [dict get $w b] eq "xt.int"} "v1: worst pair [dict get $w a]|[dict get $w b], expected a|xt.int"
    expect {[dict get $w device] eq "xt.x1.xm1" && [dict get $w terms] eq "d-g"} "v1: worst device [dict get $w device] [dict get $w terms]"
    expect {[near [dict get $r vmax] 0.70 1e-3]} "v1: vpair_max reads [dict get $r vmax], expected 0.70"
    set r [ps_scan [list $ps_raws/pairscan_v2.raw]]
    set w [dict get $r worst]
    expect {[dict get $w a] eq "a" && [dict get $w b] eq "b"} "v2: worst pair [dict get $w a]|[dict get $w b], expected a|b"
    expect {[dict get $w device] eq "xt.xm2" && [dict get $w terms] eq "g-s"} "v2: worst device [dict get $w device] [dict get $w terms]"
    expect {[near [dict get $r vmax] 0.65 1e-3]} "v2: vpair_max reads [dict get $r vmax], expected 0.65"
}

case pairscan_worst_run_either_order {
    foreach order {{v1 v2} {v2 v1}} {
        set r [ps_scan [lmap n $order {string cat $ps_raws/pairscan_$n.raw}]]
        set w [dict get $r worst]
        expect {[file tail [dict get $w raw]] eq "pairscan_v1.raw"} "order $order: worst in [dict get $w raw], expected v1"
        expect {[near [dict get $r vmax] 0.70 1e-3]} "order $order: vpair_max reads [dict get $r vmax], expected 0.70"
    }
}

case pairscan_missing_raw {
    fails {ps_scan [list $ps_raws/pairscan_v1.raw $ps_raws/no_such.raw]} "*raw file*no_such.raw is missing*"
    fails {ps_scan [list [tmpfile pairscan_text.raw "not a raw file\n"]]} "*is not a raw file*"
}

case pairscan_missing_node {
    fails {ps_scan [list $ps_raws/pairscan_part.raw]} "*lacks 1 node vector*xt.x1.n*"
}

case pairscan_garbled_netlist {
    set head "title\n.subckt leaf d g s b\nXM1 d g s b sg13_lv_nmos w=1u l=0.13u\n.ends leaf\n"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] $tmpdir/no_such.sp} "*netlist file*no_such.sp is missing*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g1.sp "${head}XT\n"]} "*can't parse 'XT'*no subcircuit*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g2.sp "${head}?? a b\n"]} "*ps_g2.sp:5: can't parse*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g3.sp "title\n.subckt leaf d g s b\nXM1 d g s b sg13_lv_nmos\nXT a b a b leaf\n"]} "*has no .ends*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g4.sp "${head}XT a b a b leef\n"]} "*'leef', defined neither*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g5.sp "${head}XT a b a leaf\n"]} "*calls leaf with 3 nodes*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g6.sp "${head}.frob 1\nXT a b a b leaf\n"]} "*unknown command .frob*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g7.sp "title\n+ w=1u\nR1 a 0 1k\n"]} "*continuation line with no line before*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g8.sp "title\nR1 a 0 1k\nXC a 0 cap_cmim w=1u l=1u\n"]} "*no MOS device found*"
}

case pairscan_command_line {
    set dir $tmpdir/pairscan_run
    file mkdir $dir
    file copy -force $ps_net $dir/run.sp
    file copy -force $ps_raws/pairscan_v2.raw $dir/ovp_a.raw
    file copy -force $ps_raws/pairscan_v1.raw $dir/ovp_b.raw
    set code [catch {exec env SIGNOFF_DIR=$dir tclsh $root/scripts/pairscan.tcl 2>@1} out]
    expect {$code == 0} "the script failed: $out"
    expect {[regexp -line {^vpair_max_v = (\S+)$} $out -> v] && [near $v 0.70 1e-3]} "no 'vpair_max_v = 0.7' line in: $out"
    expect {[regexp -line {^\* worst pair: a to xt.int, 0.7000 V, in ovp_b.raw; device xt.x1.xm1 \(sg13_lv_nmos\), terminals d-g$} $out]} "worst-pair comment: $out"
    expect {![regexp -line {^\*.*=} $out]} "a comment line holds '=', which could be read as a figure: $out"
    file delete $dir/ovp_b.raw
    set code [catch {exec env SIGNOFF_DIR=$dir tclsh $root/scripts/pairscan.tcl 2>@1} out]
    expect {$code != 0} "the script passed with ovp_b.raw missing: $out"
    expect {[string match "*ovp_b.raw is missing*" $out]} "no clear message for the missing raw file: $out"
}
