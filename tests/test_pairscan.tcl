# -----------------------------------------------------------------------------
# test_pairscan.tcl  tests of the terminal-pair scan
# -----------------------------------------------------------------------------
source $root/scripts/pairscan.tcl

set ps_cases $root/tests/cases
# the known netlist with the kit's model lines after its title, so that ngspice can flatten it
proc ps_with_models {path name} {
    global env
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set libs [list ".lib $models/cornerMOSlv.lib mos_tt" ".lib $models/cornerCAP.lib cap_typ" ".lib $models/cornerRES.lib res_typ"]
    return [tmpfile $name [join [concat [lrange $lines 0 0] $libs [lrange $lines 1 end]] \n]]
}
set ps_net [ps_with_models $ps_cases/pairscan_tiny.sp pairscan_tiny.sp]
set ps_raws $tmpdir/pairscan_raws
# maxima of each pair in the two raw files, as tabled in tests/cases/pairscan_src.sp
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
    set head "title\n.lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
    append head ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n"
    append head ".subckt leaf d g s b\nXM1 d g s b sg13_lv_nmos w=1u l=0.13u\n.ends leaf\n"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] $tmpdir/no_such.sp} "*netlist file*no_such.sp is missing*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g4.sp "${head}XT a b a b leef\n"]} "*ngspice*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g5.sp "${head}XT a b a leaf\n"]} "*ngspice*"
    fails {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_g8.sp "${head}R1 a 0 1k\nXC a 0 cap_cmim w=1u l=1u\n"]} "*no MOS device found*"
}
case pairscan_unknown_compiled_device {
    # a compiled device that is neither MOS nor a known resistor must stop the scan, not be passed over
    set head "title\n.lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
    append head ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n"
    set deck "${head}XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\nXR1 a b 0 rhigh w=0.5e-6 l=10e-6\n"
    set r [ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_r1.sp $deck]]
    expect {[dict get $r devices] eq {sg13_lv_nmos 1}} "the rhigh was taken for a MOS device: [dict get $r devices]"
    set saved $pairscan::other_models
    set pairscan::other_models {}
    set code [catch {ps_scan [list $ps_raws/pairscan_v1.raw] [tmpfile ps_r2.sp $deck]} message]
    set pairscan::other_models $saved
    expect {$code != 0 && [string match "*does not know as MOS or not*" $message]} "an unknown compiled model was passed over: $message"
}
case pairscan_listing_drops_the_analyses {
    set deck [pairscan::listing_deck [tmpfile ps_l1.sp "title\n.include cells.spice\nR1 a 0 1k\n.control\ntran 1n 1u\n.endc\n.end\n"]]
    expect {![string match "*tran 1n*" $deck]} "the deck's analysis is still in the listing deck: $deck"
    expect {[regexp -line "^\\.include $tmpdir/cells.spice\$" $deck]} "the relative include was not made absolute: $deck"
    expect {[string match "*listing expand*" $deck]} "no listing command: $deck"
}
case pairscan_reads_a_listing {
    set good "     1 : title\n   217 : n.xh.xr.x1.xmn1.nsg13_lv_nmos xh.xr.x1.p xh.xr.x1.pb 0 0 xh.xr.x1.xmn1:sg13g2_lv_nmos_psp w= 1e-06\n   693 : n.xh.xr1.nr1 a 0 b xh.xr1.dt xh.xr1:rmod_rhigh l= 1e-05\n  1031 : v1 n1 0 1\n"
    set d [pairscan::read_listing $good]
    expect {[llength $d] == 1} "one MOS device expected, got [llength $d]: $d"
    set dev [lindex $d 0]
    expect {[dict get $dev path] eq "xh.xr.x1.xmn1" && [dict get $dev model] eq "sg13_lv_nmos"} "named [dict get $dev path] ([dict get $dev model])"
    expect {[dict get $dev terminals] eq {d xh.xr.x1.p g xh.xr.x1.pb s 0 b 0}} "terminals [dict get $dev terminals]"
    # a warning printed into a device line must stop the scan, not drop the device
    fails {pairscan::read_listing "     1 : title\n   217 : n.xh.xrWarning: something\n"} "*can't read the listing line*"
    fails {pairscan::read_listing "     1 : title\n   217 : n.xm1.nsg13_lv_nmos a b 0 xm1:sg13g2_lv_nmos_psp w= 1e-06\n"} "*3 nodes, not 4*"
    fails {pairscan::read_listing ""} "*holds no line*"
}
case pairscan_command_line {
    set dir $tmpdir/pairscan_run
    file mkdir $dir
    file copy -force $ps_net $dir/run.sp
    # the bench's five runs: the worst pair in run b
    foreach run {a c d e} { file copy -force $ps_raws/pairscan_v2.raw $dir/ovp_$run.raw }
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
