# -----------------------------------------------------------------------------
# fk_limiter.tcl  shunt limiter layout, Magic's IHP generators
# -----------------------------------------------------------------------------

# um throughout. Three bands, bottom to top: the device row inside a substrate tap ring (GND), a channel of
# sixteen Metal3 lanes, and the rhigh array, the cmim column and the long PMOS. Metal2 runs vertically from
# each terminal to its lane, Metal4 from each capacitor plate.
units microns
snap internal
drc off

# paint LAYER over the rectangle x1 y1 x2 y2
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a cut of LAYER, 0.2 um square, centred on x y (the metals around it are painted by the caller)
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via1 with 0.4 um pads of Metal1 and Metal2 (M2.d wants 0.144 um2 of Metal2)
proc via1 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via1 $x $y
}

# place a generator cell with its own origin at x y
proc place {gencell name x y args} {
    box values $x $y $x $y
    magic::gencell $gencell $name {*}$args
}

# ----------------------------------------------------------------- channel
# lane i is Metal3 from y(i) to y(i) + 0.6. Nets that stay inside one group share the lanes L1 and L2, each
# over its own span (the spans are checked below). The nets of the upper band (NG, SB, ST, SK) lie on top.
set lanes {VOUT GND TAPA TAPB X S Y W B TQ L1 L2 NG SB ST SK}
array set lane_of {QA L1 V1 L1 V4 L1 XT L1 QB L2 V2 L2 YT L2}
proc ty {net} {
    global lanes lane_of
    set lane [expr {[info exists lane_of($net)] ? $lane_of($net) : $net}]
    set i [lsearch $lanes $lane]
    if {$i < 0} { error "no lane for $net" }
    return [expr {20.0 + 1.4 * $i}]
}
# span NET X: widen the lane of NET to reach x
proc span {net x} {
    global span_lo span_hi
    if {![info exists span_lo($net)] || $x < $span_lo($net)} { set span_lo($net) $x }
    if {![info exists span_hi($net)] || $x > $span_hi($net)} { set span_hi($net) $x }
}

# Metal2 drop at x (0.3 um wide) from y to the lane of NET, with via2 on the lane. Every drop is listed, so
# that two nets' drops that would touch stop the script.
set drops {}
proc drop {net x y} {
    global drops
    set t [ty $net]
    span $net [expr {$x - 0.3}]
    span $net [expr {$x + 0.3}]
    set y1 [expr {min($y, $t)}]
    set y2 [expr {max($y, $t + 0.6)}]
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect m2 [expr {$x - 0.2}] [expr {$t + 0.1}] [expr {$x + 0.2}] [expr {$t + 0.5}]
    cut via2 $x [expr {$t + 0.3}]
    lappend drops [list $net $x $y1 $y2]
}
# a via1 cut on a 0.26 um Metal1 strip at x y, and the drop from it (Metal2 covers the cut by 0.15 below)
proc drop_from {net x y} {
    cut via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] $y
    drop $net $x $y
}
# a via1 cut on a strip at x y, a Metal2 jog (0.3 um) to xd and the drop there
proc jog {net x y xd} {
    cut via1 $x $y
    rect m2 [expr {min($x, $xd) - 0.2}] [expr {$y - 0.15}] [expr {max($x, $xd) + 0.2}] [expr {$y + 0.15}]
    drop $net $xd $y
}

# Metal4 drop (1 um wide) from y to the lane of NET, with via3 on the lane
proc drop4 {net x1 y} {
    set t [ty $net]
    span $net $x1
    span $net [expr {$x1 + 1.0}]
    rect m4 $x1 [expr {min($y, $t)}] [expr {$x1 + 1.0}] [expr {max($y, $t + 0.6)}]
    rect via3 [expr {$x1 + 0.3}] [expr {$t + 0.1}] [expr {$x1 + 0.7}] [expr {$t + 0.5}]
}

# ----------------------------------------------------------------- device placement
load fk_limiter_parts
set nv {viasrc 0 viadrn 0 viagate 0 guard 0 doports 0}

# the device row right of the hv pair row, and the long PMOS above the channel, start dx further right, past
# the nine-unit hv row
set dx 7.2

# The long PMOS (the DC mirror and the tail's bias copy) sit above the channel, right of the cmims, in a
# substrate tap ring of their own (bx0 .. bx0 + 26.4, y 43.6 .. 73.8): QA, QB, QC at the bottom, D2 above
# them and the mirror column on top. Their drops run down to the channel.
set bx0 [expr {92.8 + $dx}]
set by0 43.6
set bx1 [expr {$bx0 + 26.4}]
set by1 73.8

# mirror column: rows of 0.15 um x 6 um lv PMOS (MA 7 um) at y = mir_y0 + 1.3 r, common centroid about D1:
# MM1 and MM2 on either side of D1, MA beside MM2, a dummy at each end
set mx [expr {$bx0 + 4.5}]
set mir_y0 63.6
set mir_p 1.3
set mir_rows {DUM MA MM2 D1 MM1 DUM}
set r 0
foreach dev $mir_rows {
    set l [expr {$dev eq "MA" ? 7 : 6}]
    place sg13g2::sg13_lv_pmos mir$r $mx [expr {$mir_y0 + $mir_p * $r}] w 0.15 l $l nf 1 topc 1 botc 0 {*}$nv
    incr r
}
# D2 in its own n-well at M, below the column
set d2_y 58.5
place sg13g2::sg13_lv_pmos d2 $mx $d2_y w 0.15 l 6 nf 1 topc 1 botc 0 {*}$nv

# QA, QB, QC (0.15 um x 13 um, gates on M), stacked, each in an n-well at its own source
set qx [expr {$bx0 + 2.5}]
set ql 13.0
set q_rows {QA 46.0 QB 50.1 QC 54.2}
foreach {dev y} $q_rows {
    place sg13g2::sg13_lv_pmos q$dev $qx $y w 0.15 l $ql nf 1 topc 1 botc 0 {*}$nv
}

# loads in one n-well at VOUT: PX beside its mirror PN, PY beside PYC
set lx 23.0
set ld_y 1.5
place sg13g2::sg13_lv_pmos px $lx $ld_y w 2 l 0.5 nf 1 topc 1 botc 0 {*}$nv
place sg13g2::sg13_lv_pmos pn [expr {$lx + 2.5}] $ld_y w 2 l 0.5 nf 4 topc 1 botc 0 conn_gates 1 {*}$nv
place sg13g2::sg13_lv_pmos py [expr {$lx + 7.5}] $ld_y w 2 l 0.5 nf 1 topc 1 botc 0 {*}$nv
place sg13g2::sg13_lv_pmos pyc [expr {$lx + 10.0}] $ld_y w 2 l 0.5 nf 1 topc 1 botc 0 {*}$nv

# divider V1-V5 (8 um x 0.3 um), one row, each in an n-well at its own source
set vx0 0.6
set v_p 4.3
set v_y 1.5
for {set k 0} {$k < 5} {incr k} {
    place sg13g2::sg13_lv_pmos v$k [expr {$vx0 + $v_p * $k}] $v_y w 8 l 0.3 nf 1 topc 1 botc 0 {*}$nv
}

# threshold pairs: one hv row (dummy, MHT1, MH1, MHT2, MH2, MHT3, MH3, MHT4, dummy) and one lv row (dummy, ML1,
# MLT, ML2, dummy) of single-finger units 1.8 um apart, each group centred on the row's middle. The MHT units
# (2.25 um) are raised 1.75 um so that their gate bars line up with the others'.
set mh_x0 38.0
set mh_y 1.0
set mh_units {DUM MHT MH MHT MH MHT MH MHT DUM}
set ml_x0 [expr {51.0 + $dx}]
set ml_y 1.0
set ml_units {DUM ML1 MLT ML2 DUM}
set pair_p 1.8
set i 0
foreach dev $mh_units {
    set w [expr {$dev eq "MHT" ? 2.25 : 4}]
    set dy [expr {$dev eq "MHT" ? 1.75 : 0.0}]
    place sg13g2::sg13_hv_nmos mh$i [expr {$mh_x0 + $pair_p * $i}] [expr {$mh_y + $dy}] w $w l 0.5 nf 1 topc 1 botc 0 {*}$nv
    incr i
}
set i 0
foreach dev $ml_units {
    place sg13g2::sg13_lv_nmos ml$i [expr {$ml_x0 + $pair_p * $i}] $ml_y w 2 l 0.5 nf 1 topc 1 botc 0 {*}$nv
    incr i
}
# tap switches beside their rows
set sa_x [expr {$mh_x0 + $pair_p * [llength $mh_units] + 0.6}]
set sb_x [expr {$ml_x0 + $pair_p * [llength $ml_units] + 0.6}]
set sw_y 1.0
place sg13g2::sg13_lv_nmos sa $sa_x $sw_y w 1 l 0.13 nf 1 topc 1 botc 0 {*}$nv
place sg13g2::sg13_lv_nmos sb $sb_x $sw_y w 1 l 0.13 nf 1 topc 1 botc 0 {*}$nv

# tail MB (4 fingers of 2 um) with MBD beside it; NWC (4 fingers of 1 um) with NW beside it
set mb_x [expr {64.0 + $dx}]
set mbd_x [expr {$mb_x + 4.6}]
set nwc_x [expr {71.5 + $dx}]
set nw_x [expr {$nwc_x + 4.6}]
set nb_y 1.0
place sg13g2::sg13_lv_nmos mb $mb_x $nb_y w 2 l 0.5 nf 4 topc 1 botc 0 conn_gates 1 {*}$nv
place sg13g2::sg13_lv_nmos mbd $mbd_x $nb_y w 1 l 0.5 nf 1 topc 1 botc 0 {*}$nv
place sg13g2::sg13_lv_nmos nwc $nwc_x $nb_y w 1 l 0.5 nf 4 topc 1 botc 0 conn_gates 1 {*}$nv
place sg13g2::sg13_lv_nmos nw $nw_x $nb_y w 1 l 0.5 nf 1 topc 1 botc 0 {*}$nv

# shunt MS (10 fingers of 4 um, the schematic's) with RS; PK (2 fingers of 8 um)
set ms_x [expr {80.5 + $dx}]
set ms_y 1.0
place sg13g2::sg13_lv_nmos ms $ms_x $ms_y w 4 l 0.13 nf 10 topc 1 botc 1 conn_gates 1 {*}$nv
set rs_x [expr {87.5 + $dx}]
set rs_y 1.0
place sg13g2::rppd rs $rs_x $rs_y w 3 l 1 bar 0 vias 0 guard 0 doports 0
set pk_x [expr {93.0 + $dx}]
set pk_y 1.0
place sg13g2::sg13_lv_nmos pk $pk_x $pk_y w 8 l 1 nf 2 topc 1 botc 1 conn_gates 1 {*}$nv

# tap devices
set mt_x [expr {100.8 + $dx}]
set pt_x [expr {104.3 + $dx}]
set pa_x [expr {108.3 + $dx}]
set tap_y 1.0
place sg13g2::sg13_lv_nmos mt $mt_x $tap_y w 1 l 0.5 nf 1 topc 1 botc 0 {*}$nv
place sg13g2::sg13_lv_nmos pt $pt_x $tap_y w 0.3 l 1 nf 1 topc 1 botc 0 {*}$nv
place sg13g2::sg13_lv_nmos pa $pa_x $tap_y w 0.3 l 1 nf 1 topc 1 botc 0 {*}$nv

# rhigh array: 44 units of 0.5 um x 100 um at a 0.98 um pitch. Units 0 and 43 are dummies; 1-40 are the
# string (R2 1-10, RT 11-15, R1 16-39, R1A 40), 41-42 RK. The generator's snake geometry extracts with both
# ends on one node, so each resistor is drawn as equal units in series, joined by Metal1 at alternate ends
# (the sign-off merges series resistors). Every extracted unit is a device at every RF time step: 100 um is
# the longest length that divides every resistor.
set res_x 0.0
set res_y 46.0
set res_l 100.0
set res_n 44
set res_p 0.98
place sg13g2::rhigh rh $res_x $res_y w 0.5 l $res_l nx $res_n bar 0 vias 0 guard 0 doports 0
set res_x2 [expr {$res_x + $res_p * ($res_n - 1) + 2.04}]

# capacitors in one column right of the array, left-aligned at cx0, from the bottom: CB (11.3 um), CF (17 um),
# CT1-CT3 and CB1-CB2 (8.2 um units, each group in one abutted strip), CK1 under CK2 (22.35 um). Each cell is
# its cap plus 1.2 um of bottom plate, 3 um apart. CB and CF come first, because their bottom plates are the
# tail's bias B and the shunt's gate NG. B's wiring load weakens the kick through CB: with CB at the top of
# the column it raised the limiter's arrival bound at slow_cold by 29 mV. CF2 (17 um) stands right of the
# column, above the long PMOS, so that its NG plate drops straight to the channel.
set cx0 64.0
set ck_p 23.55
set u_p 9.4
set cb_y  46.5
set cf_y  [expr {$cb_y + 12.5 + 3.0}]
set ct_y  [expr {$cf_y + 18.2 + 3.0}]
set cbs_y [expr {$ct_y + $u_p + 3.0}]
set cap_y [expr {$cbs_y + $u_p + 3.0}]
for {set c 0} {$c < 2} {incr c} {
    place sg13g2::cap_cmim ck$c $cx0 [expr {$cap_y + $ck_p * $c}] w 22.35 l 22.35 doports 0
}
place sg13g2::cap_cmim cf $cx0 $cf_y w 17 l 17 doports 0
for {set c 0} {$c < 3} {incr c} {
    place sg13g2::cap_cmim ct$c [expr {$cx0 + $u_p * $c}] $ct_y w 8.2 l 8.2 doports 0
}
for {set c 0} {$c < 2} {incr c} {
    place sg13g2::cap_cmim cbs$c [expr {$cx0 + $u_p * $c}] $cbs_y w 8.2 l 8.2 doports 0
}
place sg13g2::cap_cmim cb $cx0 $cb_y w 11.3 l 11.3 doports 0
set cf2_x 99.0
set cf2_y 78.0
place sg13g2::cap_cmim cf2 $cf2_x $cf2_y w 17 l 17 doports 0

flatten fk_limiter
load fk_limiter

# ----------------------------------------------------------------- wells and taps
# substrate tap rings (GND) around the device row, the long PMOS and the rhigh array
set ring_x2 [expr {112.8 + $dx}]
box values -2.0 -1.0 $ring_x2 18.5
sg13g2::subconn_guard_draw
box values $bx0 $by0 $bx1 $by1
sg13g2::subconn_guard_draw
box values -1.5 [expr {$res_y - 2.4}] $res_x2 [expr {$res_y + $res_l + 2.4}]
sg13g2::subconn_guard_draw

# n-wells with their tap rings: the mirror column (VOUT), D2 (M), QA (VOUT), QB (QA), QC (QB), the loads
# (VOUT), V1-V5 (each at its source)
set mir_box [expr {$mir_y0 + $mir_p * 5 + 2.2}]
box values [expr {$mx - 3.0}] [expr {$mir_y0 - 1.0}] [expr {$mx + 12.0}] $mir_box
sg13g2::nwell_draw
rect nwell $mx $mir_y0 [expr {$mx + 8.36}] [expr {$mir_y0 + $mir_p * 5 + 0.92}]
box values [expr {$mx - 1.0}] [expr {$d2_y - 0.9}] [expr {$mx + 9.6}] [expr {$d2_y + 1.3}]
sg13g2::nwell_draw
foreach {dev y} $q_rows {
    box values [expr {$qx - 1.0}] [expr {$y - 0.9}] [expr {$qx + $ql + 4.4}] [expr {$y + 1.6}]
    sg13g2::nwell_draw
}
box values [expr {$lx - 0.7}] [expr {$ld_y - 0.7}] [expr {$lx + 12.2}] [expr {$ld_y + 3.5}]
sg13g2::nwell_draw
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$vx0 + $v_p * $k}]
    box values [expr {$x - 0.6}] [expr {$v_y - 0.7}] [expr {$x + 2.2}] [expr {$v_y + 9.4}]
    sg13g2::nwell_draw
}

# Metal2 wire of NET at x (0.3 um wide) from y1 to y2, listed with the drops
proc wire2 {net x y1 y2} {
    global drops
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
    lappend drops [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# ----------------------------------------------------------------- mirror column
# Per row (unit frame): left pad x 0.33-0.59, gate bar x 0.70 to l + 0.66 (y 0.685-0.845), right pad from
# x l + 0.77 (y 0.38-0.54). Left straps (Metal2, column frame): VOUT at x -0.8, TAPA at -1.8. Right straps:
# M at 9.0, NG at 10.0, VOUT at 11.0. The gate leaves by a Metal1 riser at x 5.9-6.3 and a band at
# y 0.845-1.245. VOUT, TAPA and NG drop from their straps down through D2 and the Q rows.
set strap_vout [expr {$mx - 0.8}]
set strap_tapa [expr {$mx - 1.8}]
set strap_m [expr {$mx + 9.0}]
set strap_ng [expr {$mx + 10.0}]
set strap_v2 [expr {$mx + 11.0}]
set r 0
foreach dev $mir_rows {
    set y [expr {$mir_y0 + $mir_p * $r}]
    set rpad [expr {$mx + ($dev eq "MA" ? 7.77 : 6.77)}]
    # source (left)
    set sx [expr {$dev eq "MA" ? $strap_tapa : $strap_vout}]
    rect m1 [expr {$sx - 0.2}] [expr {$y + 0.38}] [expr {$mx + 0.59}] [expr {$y + 0.54}]
    via1 $sx [expr {$y + 0.46}]
    # drain (right)
    switch $dev {
        D1      { set dx $strap_m }
        DUM     { set dx $strap_v2 }
        default { set dx $strap_ng }
    }
    rect m1 $rpad [expr {$y + 0.38}] [expr {$dx + 0.2}] [expr {$y + 0.54}]
    via1 $dx [expr {$y + 0.46}]
    # gate
    set gx [expr {$dev eq "DUM" ? $strap_v2 : $strap_m}]
    rect m1 [expr {$mx + 5.9}] [expr {$y + 0.685}] [expr {$mx + 6.3}] [expr {$y + 1.245}]
    rect m1 [expr {$mx + 5.9}] [expr {$y + 0.845}] [expr {$gx + 0.2}] [expr {$y + 1.245}]
    via1 $gx [expr {$y + 1.045}]
    incr r
}
set mir_top [expr {$mir_y0 + $mir_p * 5 + 1.245}]
rect m2 [expr {$strap_v2 - 0.2}] [expr {$mir_y0 + 0.26}] [expr {$strap_v2 + 0.2}] $mir_box
via1 $strap_v2 $mir_box
rect m2 [expr {$strap_vout - 0.2}] [expr {$mir_y0 + 0.26}] [expr {$strap_vout + 0.2}] $mir_box
via1 $strap_vout $mir_box
rect m2 [expr {$strap_m - 0.2}] [expr {$d2_y + 1.3}] [expr {$strap_m + 0.2}] $mir_top
via1 $strap_m [expr {$d2_y + 1.3}]
rect m2 [expr {$strap_ng - 0.2}] [expr {$mir_y0 + $mir_p}] [expr {$strap_ng + 0.2}] [expr {$mir_y0 + $mir_p * 4 + 0.66}]
rect m2 [expr {$strap_tapa - 0.15}] [expr {$mir_y0 + $mir_p}] [expr {$strap_tapa + 0.15}] [expr {$mir_y0 + $mir_p + 0.66}]
drop VOUT $strap_vout [expr {$mir_y0 + 0.66}]
drop TAPA $strap_tapa [expr {$mir_y0 + $mir_p + 0.66}]
drop NG $strap_ng [expr {$mir_y0 + $mir_p + 0.66}]

# D2: source (left) to its ring (M); drain and gate down to the block's substrate ring (GND)
rect m1 [expr {$mx - 1.0}] [expr {$d2_y + 0.38}] [expr {$mx + 0.59}] [expr {$d2_y + 0.54}]
rect m1 [expr {$mx + 6.70}] [expr {$d2_y + 0.26}] [expr {$mx + 7.10}] [expr {$d2_y + 0.845}]
rect m1 [expr {$mx + 6.50}] [expr {$d2_y + 0.685}] [expr {$mx + 7.03}] [expr {$d2_y + 0.845}]
via1 [expr {$mx + 6.90}] [expr {$d2_y + 0.46}]
wire2 GND [expr {$mx + 6.90}] $by0 [expr {$d2_y + 0.46}]
via1 [expr {$mx + 6.90}] $by0

# ----------------------------------------------------------------- QA, QB, QC
# Per row (frame): left pad x 0.33-0.59 (source) to the ring's left side; gate bar 0.70 to l + 0.66 on M;
# right pad (drain) from x l + 0.77 out to the right on Metal1, a via1 and the drop of its node, each row's at
# its own x. M comes down from D2's ring on the Metal2 strap at strap_m, with a via1 on each gate bar. Each
# ring leaves from a via1 on its lower side.
foreach {dev y} $q_rows dn {QA QB B} ring {VOUT QA QB} xd {1.6 2.3 3.0} xr {1.0 2.5 4.0} {
    rect m1 [expr {$qx - 1.0}] [expr {$y + 0.38}] [expr {$qx + 0.59}] [expr {$y + 0.54}]
    rect m1 [expr {$qx + $ql + 0.77}] [expr {$y + 0.38}] [expr {$qx + $ql + $xd + 0.2}] [expr {$y + 0.54}]
    via1 [expr {$qx + $ql + $xd}] [expr {$y + 0.46}]
    drop $dn [expr {$qx + $ql + $xd}] [expr {$y + 0.46}]
    via1 $strap_m [expr {$y + 0.765}]
    via1 [expr {$qx + $xr}] [expr {$y - 0.9}]
    drop $ring [expr {$qx + $xr}] [expr {$y - 0.9}]
}
rect m2 [expr {$strap_m - 0.2}] [expr {[lindex $q_rows 1] + 0.565}] [expr {$strap_m + 0.2}] [expr {$d2_y + 1.3}]
# the block's substrate ring to the GND lane
via1 [expr {$bx1 - 0.5}] $by0
drop GND [expr {$bx1 - 0.5}] $by0

# ----------------------------------------------------------------- PX, PN, PY, PYC
# strips at x 0.33 + 0.88 k (y 0.38-2.24), gate bar y 2.45-2.61 (frame). Sources (even strips) run down to
# the ring (VOUT). Each diode's drain joins its gate bar, which joins its mirror's bar.
set yb [expr {$ld_y - 0.7}]
foreach {x n} [list $lx 1 [expr {$lx + 2.5}] 4 [expr {$lx + 7.5}] 1 [expr {$lx + 10.0}] 1] {
    for {set k 0} {$k <= $n} {incr k 2} {
        set xs [expr {$x + 0.33 + 0.88 * $k}]
        rect m1 $xs $yb [expr {$xs + 0.26}] [expr {$ld_y + 0.38}]
    }
}
foreach {x reach} [list $lx 2.96 [expr {$lx + 7.5}] 3.17] {
    rect m1 [expr {$x + 1.13}] [expr {$ld_y + 2.24}] [expr {$x + 1.47}] [expr {$ld_y + 2.61}]
    rect m1 [expr {$x + 1.13}] [expr {$ld_y + 2.45}] [expr {$x + $reach}] [expr {$ld_y + 2.61}]
}
via1 [expr {$lx + 0.9}] [expr {$ld_y + 2.75}]
drop X [expr {$lx + 0.9}] [expr {$ld_y + 2.75}]
via1 [expr {$lx + 8.4}] [expr {$ld_y + 2.75}]
drop Y [expr {$lx + 8.4}] [expr {$ld_y + 2.75}]
# PN drains (strips 1, 3) to NG, PYC's drain to W
foreach k {1 3} {
    cut via1 [expr {$lx + 2.5 + 0.46 + 0.88 * $k}] [expr {$ld_y + 1.0}]
}
rect m2 [expr {$lx + 2.5 + 1.14}] [expr {$ld_y + 0.8}] [expr {$lx + 2.5 + 3.30}] [expr {$ld_y + 1.2}]
drop NG [expr {$lx + 2.5 + 2.22}] [expr {$ld_y + 1.0}]
drop_from W [expr {$lx + 10.0 + 1.34}] [expr {$ld_y + 1.0}]
via1 [expr {$lx + 6.3}] [expr {$ld_y + 3.5}]
drop VOUT [expr {$lx + 6.3}] [expr {$ld_y + 3.5}]

# ----------------------------------------------------------------- V1-V5
# frame: source strip x 0.33-0.59, drain strip 1.01-1.27 (y 0.38-8.24), gate bar 0.67-0.93 (y 8.45-8.61).
# Each source runs left to its ring; each drain joins its gate bar. Drains leave from the strip, sources from
# the Metal1 to the ring.
set v_src {V1 V2 TQ V4 VOUT}
set v_drn {GND V1 V2 TQ V4}
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$vx0 + $v_p * $k}]
    rect m1 [expr {$x - 0.6}] [expr {$v_y + 2.0}] [expr {$x + 0.59}] [expr {$v_y + 2.4}]
    rect m1 [expr {$x + 0.93}] [expr {$v_y + 8.24}] [expr {$x + 1.27}] [expr {$v_y + 8.61}]
    drop_from [lindex $v_drn $k] [expr {$x + 1.14}] [expr {$v_y + 3.0}]
    via1 [expr {$x - 0.15}] [expr {$v_y + 2.2}]
    drop [lindex $v_src $k] [expr {$x - 0.15}] [expr {$v_y + 2.2}]
}

# ----------------------------------------------------------------- pair rows
# Unit frame (nf 1, l 0.5): source strip x 0.02-0.28, drain strip 0.90-1.16 (y 0.25 to w + 0.11), gate
# bar 0.36-0.82 (y w + 0.32 to w + 0.48). Sources on a Metal2 line at ys, drains leave from yd, gates join
# in a Metal1 band with a via1 over the middle unit's source strip. Dummies tie every terminal to the
# substrate ring (GND).
proc pair_row {x0 y0 w units drains gnet ys yd} {
    global pair_p
    set i 0
    foreach dev $units {
        set x [expr {$x0 + $pair_p * $i}]
        if {$dev eq "DUM"} {
            rect m1 [expr {$x + 0.02}] -1.0 [expr {$x + 0.28}] [expr {$y0 + $w + 0.48}]
            rect m1 [expr {$x + 0.02}] [expr {$y0 + $w + 0.32}] [expr {$x + 0.36}] [expr {$y0 + $w + 0.48}]
            rect m1 [expr {$x + 0.90}] -1.0 [expr {$x + 1.16}] [expr {$y0 + 0.25}]
        } else {
            cut via1 [expr {$x + 0.15}] [expr {$y0 + $ys}]
            drop_from [lindex $drains $i] [expr {$x + 1.03}] [expr {$y0 + $yd}]
        }
        incr i
    }
    set n [llength $units]
    set xa [expr {$x0 + $pair_p + 0.36}]
    set xb [expr {$x0 + $pair_p * ($n - 2) + 0.82}]
    rect m1 $xa [expr {$y0 + $w + 0.32}] $xb [expr {$y0 + $w + 0.48}]
    set xg [expr {$x0 + $pair_p * 2 + 0.13}]
    via1 $xg [expr {$y0 + $w + 0.55}]
    drop $gnet $xg [expr {$y0 + $w + 0.55}]
    # source line, out on the left of the first active unit
    set xs [expr {$x0 + $pair_p - 0.45}]
    rect m2 [expr {$xs - 0.2}] [expr {$y0 + $ys - 0.2}] [expr {$x0 + $pair_p * ($n - 2) + 0.35}] [expr {$y0 + $ys + 0.2}]
    drop S $xs [expr {$y0 + $ys}]
}
pair_row $mh_x0 $mh_y 4 $mh_units {- XT X XT X XT X XT -} VOUT 2.4 3.2
pair_row $ml_x0 $ml_y 2 $ml_units {- Y YT Y -} TQ 0.7 1.6

# switches: source strip x 0.02-0.28, drain strip 0.53-0.79 (y 0.25-1.11), gate bar 0.275-0.535 (y 1.32-1.48)
foreach {x d g s} [list $sa_x X TAPA XT $sb_x Y TAPB YT] {
    jog $s [expr {$x + 0.15}] [expr {$sw_y + 0.42}] [expr {$x - 0.45}]
    jog $d [expr {$x + 0.66}] [expr {$sw_y + 0.96}] [expr {$x + 1.26}]
    via1 [expr {$x + 0.405}] [expr {$sw_y + 1.55}]
    drop $g [expr {$x + 0.405}] [expr {$sw_y + 1.55}]
}

# ----------------------------------------------------------------- MB, MBD, NWC, NW
# nf 4 frame: strips at x 0.02 + 0.88 k (y 0.25 to w + 0.11), gate bar y w + 0.32 to w + 0.48. Sources
# (even strips) run down to the substrate ring; drains (odd) on a Metal2 line. The diodes (nf 1) join drain
# and gate bar, with a via1 over the bar.
proc four {x y w dnet gnet} {
    for {set k 0} {$k <= 4} {incr k 2} {
        set xs [expr {$x + 0.02 + 0.88 * $k}]
        rect m1 $xs -1.0 [expr {$xs + 0.26}] [expr {$y + 0.25}]
    }
    set yd [expr {$y + 0.25 + $w / 2.0}]
    foreach k {1 3} {
        cut via1 [expr {$x + 0.15 + 0.88 * $k}] $yd
    }
    rect m2 [expr {$x + 0.83}] [expr {$yd - 0.2}] [expr {$x + 2.99}] [expr {$yd + 0.2}]
    drop $dnet [expr {$x + 1.91}] $yd
    via1 [expr {$x + 0.6}] [expr {$y + $w + 0.55}]
    drop $gnet [expr {$x + 0.6}] [expr {$y + $w + 0.55}]
}
proc diode {x y w net} {
    rect m1 [expr {$x + 0.02}] -1.0 [expr {$x + 0.28}] [expr {$y + 0.25}]
    rect m1 [expr {$x + 0.82}] [expr {$y + $w + 0.11}] [expr {$x + 1.16}] [expr {$y + $w + 0.48}]
    via1 [expr {$x + 0.59}] [expr {$y + $w + 0.65}]
    drop $net [expr {$x + 0.59}] [expr {$y + $w + 0.65}]
}
four $mb_x $nb_y 2 S B
diode $mbd_x $nb_y 1 B
four $nwc_x $nb_y 1 NG W
diode $nw_x $nb_y 1 W

# ----------------------------------------------------------------- MS and RS
# MS strips at x 0.02 + 0.51 k (y 0.44-4.30), gate bars y 0.07-0.23 and 4.51-4.67: sources (even) on the SS
# line (y 0.9-1.3), drains (odd) on the VOUT line (y 3.2-3.6), NG on the upper gate bar
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$ms_x + 0.15 + 0.51 * $k}]
    if {$k % 2 == 0} {
        cut via1 $x [expr {$ms_y + 1.1}]
    } else {
        cut via1 $x [expr {$ms_y + 3.4}]
    }
}
rect m2 [expr {$ms_x - 0.1}] [expr {$ms_y + 0.9}] [expr {$rs_x + 0.55}] [expr {$ms_y + 1.3}]
rect m2 [expr {$ms_x - 1.3}] [expr {$ms_y + 3.2}] [expr {$ms_x + 5.0}] [expr {$ms_y + 3.6}]
drop VOUT [expr {$ms_x - 1.15}] [expr {$ms_y + 3.2}]
rect m1 [expr {$ms_x + 2.5}] [expr {$ms_y + 4.51}] [expr {$ms_x + 2.9}] [expr {$ms_y + 5.0}]
cut via1 [expr {$ms_x + 2.7}] [expr {$ms_y + 4.75}]
drop NG [expr {$ms_x + 2.7}] [expr {$ms_y + 4.6}]
# RS: top head SS (Metal2 down to the SS line), bottom head GND (Metal1 to the ring)
rect m1 [expr {$rs_x + 0.1}] [expr {$rs_y + 1.63}] [expr {$rs_x + 0.5}] [expr {$rs_y + 2.3}]
via1 [expr {$rs_x + 0.3}] [expr {$rs_y + 2.1}]
rect m2 [expr {$rs_x + 0.15}] [expr {$rs_y + 0.9}] [expr {$rs_x + 0.45}] [expr {$rs_y + 2.1}]
rect m1 [expr {$rs_x + 0.5}] -1.0 [expr {$rs_x + 2.5}] [expr {$rs_y + 0.23}]

# ----------------------------------------------------------------- PK
# strips at x 0.02, 1.40, 2.78 (y 0.44-8.30): sources SK on a line at y 3.0-3.4 (out at the left strip),
# drain NG from its top
cut via1 [expr {$pk_x + 0.15}] [expr {$pk_y + 3.2}]
cut via1 [expr {$pk_x + 2.91}] [expr {$pk_y + 3.2}]
rect m2 [expr {$pk_x - 0.05}] [expr {$pk_y + 3.0}] [expr {$pk_x + 3.11}] [expr {$pk_y + 3.4}]
drop SK [expr {$pk_x + 0.15}] [expr {$pk_y + 3.0}]
cut via1 [expr {$pk_x + 1.53}] [expr {$pk_y + 8.0}]
drop NG [expr {$pk_x + 1.53}] [expr {$pk_y + 7.8}]
rect m1 [expr {$pk_x + 0.5}] -1.0 [expr {$pk_x + 2.5}] [expr {$pk_y + 0.23}]

# ----------------------------------------------------------------- MT, PT, PA
# MT: source strip x 0.02-0.28 (ST, out left), drain strip 0.90-1.16 (SB, out right), gate bar 0.36-0.82
rect m1 [expr {$mt_x - 0.8}] [expr {$tap_y + 0.25}] [expr {$mt_x + 0.28}] [expr {$tap_y + 0.65}]
via1 [expr {$mt_x - 0.6}] [expr {$tap_y + 0.45}]
drop ST [expr {$mt_x - 0.6}] [expr {$tap_y + 0.45}]
rect m1 [expr {$mt_x + 0.90}] [expr {$tap_y + 0.25}] [expr {$mt_x + 1.96}] [expr {$tap_y + 0.65}]
via1 [expr {$mt_x + 1.76}] [expr {$tap_y + 0.45}]
drop SB [expr {$mt_x + 1.76}] [expr {$tap_y + 0.45}]
rect m1 [expr {$mt_x + 0.39}] [expr {$tap_y + 1.32}] [expr {$mt_x + 0.79}] [expr {$tap_y + 1.9}]
via1 [expr {$mt_x + 0.59}] [expr {$tap_y + 1.7}]
drop TAPB [expr {$mt_x + 0.59}] [expr {$tap_y + 1.7}]

# PT and PA: source pad to the ring (GND), drain pad out right to its pin's lane. PT's gate bar joins its
# source (gate at GND); PA's gate bar (y 0.62-0.78) takes a via1 pad at its right end and drops to NG.
foreach {x net} [list $pt_x TAPB $pa_x TAPA] {
    if {$net eq "TAPB"} {
        rect m1 [expr {$x + 0.02}] -1.0 [expr {$x + 0.28}] [expr {$tap_y + 0.78}]
        rect m1 [expr {$x + 0.02}] [expr {$tap_y + 0.62}] [expr {$x + 0.50}] [expr {$tap_y + 0.78}]
    } else {
        # the source strip stops at the diffusion's top (y 0.41), 0.21 um below the gate bar
        rect m1 [expr {$x + 0.02}] -1.0 [expr {$x + 0.28}] [expr {$tap_y + 0.41}]
        rect m1 [expr {$x + 0.70}] [expr {$tap_y + 0.62}] [expr {$x + 1.10}] [expr {$tap_y + 1.10}]
        via1 [expr {$x + 0.90}] [expr {$tap_y + 0.90}]
        drop NG [expr {$x + 0.90}] [expr {$tap_y + 0.90}]
    }
    rect m1 [expr {$x + 1.40}] [expr {$tap_y + 0.25}] [expr {$x + 2.3}] [expr {$tap_y + 0.41}]
    via1 [expr {$x + 2.1}] [expr {$tap_y + 0.33}]
    drop $net [expr {$x + 2.1}] [expr {$tap_y + 0.33}]
}

# substrate ring to the GND lane
via1 -1.0 18.5
drop GND -1.0 18.5

# ----------------------------------------------------------------- rhigh array wiring
# unit u: x = 0.98 u .. + 0.5; Metal1 heads y 0.07-0.23 (bottom) and l + 0.63 to l + 0.79 (top) in the
# array's frame.
proc ux {u} { global res_x res_p; return [expr {$res_x + $res_p * $u}] }
set rb [expr {$res_y}]
set rt [expr {$res_y + $res_l + 0.86}]
# join units s..e in series, alternately at the top and the bottom, starting at the top
proc series {s e} {
    global rb rt
    for {set j $s} {$j < $e} {incr j} {
        set x1 [expr {[ux $j] + 0.02}]
        set x2 [expr {[ux [expr {$j + 1}]] + 0.48}]
        if {($j - $s) % 2 == 0} {
            rect m1 $x1 [expr {$rt - 0.27}] $x2 [expr {$rt - 0.03}]
        } else {
            rect m1 $x1 [expr {$rb + 0.03}] $x2 [expr {$rb + 0.27}]
        }
    }
}
series 1 40
series 41 42
# heads to the ring (GND): Metal1 down (bottom) or up (top)
proc to_ring_bottom {u} {
    global rb
    rect m1 [expr {[ux $u] + 0.02}] [expr {$rb - 2.4}] [expr {[ux $u] + 0.48}] [expr {$rb + 0.23}]
}
proc to_ring_top {u} {
    global rt
    rect m1 [expr {[ux $u] + 0.02}] [expr {$rt - 0.23}] [expr {[ux $u] + 0.48}] [expr {$rt + 1.54}]
}
foreach u {0 43} {
    to_ring_bottom $u
    to_ring_top $u
}
foreach u {1 42} {
    to_ring_bottom $u
}
# taps: Metal1 down from the head, via1 at rb - 0.9, Metal2 drop to the lane
proc tap {u net} {
    global rb
    set xc [expr {[ux $u] + 0.25}]
    rect m1 [expr {[ux $u] + 0.02}] [expr {$rb - 1.1}] [expr {[ux $u] + 0.48}] [expr {$rb + 0.23}]
    rect m2 [expr {$xc - 0.2}] [expr {$rb - 1.1}] [expr {$xc + 0.2}] [expr {$rb - 0.7}]
    cut via1 $xc [expr {$rb - 0.9}]
    drop $net $xc [expr {$rb - 0.9}]
}
# RT has an odd number of units, so SB is on the top joint of units 15 and 16: Metal1 up from that joint to a
# via1, Metal2 leftwards above the heads and across the ring, then down outside the ring to the SB lane. It
# passes over no resistor body.
proc tap_top {u net x} {
    global rt
    set xc [expr {[ux $u] + 0.25}]
    rect m1 [expr {[ux $u] + 0.02}] [expr {$rt - 0.23}] [expr {[ux $u] + 0.48}] [expr {$rt + 1.1}]
    rect m2 [expr {$xc - 0.2}] [expr {$rt + 0.7}] [expr {$xc + 0.2}] [expr {$rt + 1.1}]
    cut via1 $xc [expr {$rt + 0.9}]
    rect m2 [expr {$x - 0.15}] [expr {$rt + 0.75}] $xc [expr {$rt + 1.05}]
    drop $net $x [expr {$rt + 1.05}]
}
tap 10 ST
tap_top 15 SB -3.0
tap 40 NG
tap 41 SK
# ring to the GND lane
via1 2.5 [expr {$rb - 2.4}]
drop GND 2.5 [expr {$rb - 2.4}]

# ----------------------------------------------------------------- capacitor plates
# Both plates leave on the left side of the column. Top plate: a TopMetal1 tab near the cap's lower left
# corner, TopVia1 onto a Metal5 island 0.4 um clear of the bottom plate, Via4 2.2 um from the MIM. Bottom
# plate: a Metal5 tab near its upper left corner, Via4 2.2 um from the MIM. From each Via4 a Metal4 run goes
# left to a vertical of its own and down to the lane. The verticals stand in order of their runs' height,
# the highest furthest left, so no run crosses a vertical.
proc top_plate {x0 yb x4 net} {
    rect m4   [expr {$x0 - 2.4}] $yb [expr {$x0 - 1.4}] [expr {$yb + 2.0}]
    rect m4   $x4 $yb [expr {$x0 - 1.4}] [expr {$yb + 1.0}]
    rect m5   [expr {$x0 - 2.4}] $yb [expr {$x0 - 0.4}] [expr {$yb + 2.0}]
    rect via4 [expr {$x0 - 2.2}] [expr {$yb + 0.4}] [expr {$x0 - 1.6}] [expr {$yb + 1.6}]
    rect via5 [expr {$x0 - 1.2}] [expr {$yb + 0.35}] [expr {$x0 - 0.5}] [expr {$yb + 1.65}]
    rect m6   [expr {$x0 - 1.55}] $yb [expr {$x0 + 0.8}] [expr {$yb + 2.0}]
    drop4 $net $x4 $yb
}
proc bottom_plate {x0 yt x4 net} {
    rect m5   [expr {$x0 - 2.4}] $yt [expr {$x0 + 0.3}] [expr {$yt + 2.0}]
    rect via4 [expr {$x0 - 2.2}] [expr {$yt + 0.4}] [expr {$x0 - 1.6}] [expr {$yt + 1.6}]
    rect m4   [expr {$x0 - 2.4}] $yt [expr {$x0 - 1.4}] [expr {$yt + 2.0}]
    rect m4   $x4 $yt [expr {$x0 - 1.4}] [expr {$yt + 1.0}]
    drop4 $net $x4 $yt
}
# top plates of the groups joined in TopMetal1 over the gaps (the bottom plates abut)
rect m6 [expr {$cx0 + 0.8}] [expr {$cap_y + 0.8}] [expr {$cx0 + $ck_p - 0.8}] [expr {$cap_y + 2 * $ck_p - 0.8}]
rect m6 [expr {$cx0 + 0.8}] [expr {$ct_y + 0.8}] [expr {$cx0 + 3 * $u_p - 0.8}] [expr {$ct_y + $u_p - 0.8}]
rect m6 [expr {$cx0 + 0.8}] [expr {$cbs_y + 0.8}] [expr {$cx0 + 2 * $u_p - 0.8}] [expr {$cbs_y + $u_p - 0.8}]
# plate, run height, net: CB (VOUT over B), CF (VOUT over NG), CT (VOUT over TQ), CB1-CB2 (TQ over GND),
# CK (SK over VOUT)
set plates [list \
    top    [expr {$cb_y + 2.0}]                VOUT \
    bottom [expr {$cb_y + 12.5 - 3.0}]         B    \
    top    [expr {$cf_y + 2.0}]                VOUT \
    bottom [expr {$cf_y + 18.2 - 3.0}]         NG   \
    top    [expr {$ct_y + 2.0}]                VOUT \
    bottom [expr {$ct_y + $u_p - 3.0}]         TQ   \
    top    [expr {$cbs_y + 2.0}]               TQ   \
    bottom [expr {$cbs_y + $u_p - 3.0}]        GND  \
    top    [expr {$cap_y + 2.0}]               SK   \
    bottom [expr {$cap_y + 2 * $ck_p - 3.0}]   VOUT]
set k 0
foreach {side y net} $plates {
    ${side}_plate $cx0 $y [expr {$cx0 - 4.0 - 1.6 * $k}] $net
    incr k
}
# CF2 (VOUT over NG): its verticals stand left of it, NG's (the higher run) further left
top_plate $cf2_x [expr {$cf2_y + 2.0}] [expr {$cf2_x - 4.0}] VOUT
bottom_plate $cf2_x [expr {$cf2_y + 18.2 - 3.0}] [expr {$cf2_x - 5.6}] NG

# ----------------------------------------------------------------- checks of the drawing
# no two nets' drops within 0.65 um of each other over a common height, no two nets' spans on one lane
foreach a $drops {
    foreach b $drops {
        lassign $a na xa ya1 ya2
        lassign $b nb xb yb1 yb2
        if {$na ne $nb && abs($xa - $xb) < 0.65 && $ya1 < $yb2 && $yb1 < $ya2} {
            error "drops of $na and $nb touch at x $xa, $xb"
        }
    }
}
foreach a [array names span_lo] {
    foreach b [array names span_lo] {
        if {$a ne $b && [ty $a] == [ty $b] && $span_lo($a) < $span_hi($b) + 0.4 && $span_lo($b) < $span_hi($a) + 0.4} {
            error "spans of $a and $b overlap on one lane"
        }
    }
}

# ----------------------------------------------------------------- channel lanes and ports
# the ports are labelled at the left end of their lanes
foreach net [array names span_lo] {
    rect m3 $span_lo($net) [ty $net] $span_hi($net) [expr {[ty $net] + 0.6}]
}
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}
foreach net {VOUT GND TAPA TAPB} {
    pin $net metal3 [expr {$span_lo($net) + 0.1}] [expr {[ty $net] + 0.3}]
}

# ----------------------------------------------------------------- resistor regions
# Magic writes no EXTBlock and no nSD for these; scripts/res_marks.py adds them from this list
set f [open fk_limiter.res w]
puts $f "rhigh [expr {$res_x - 0.3}] [expr {$res_y - 0.3}] [expr {[ux [expr {$res_n - 1}]] + 0.8}] [expr {$res_y + $res_l + 1.2}]"
puts $f "rppd [expr {$rs_x - 0.3}] [expr {$rs_y - 0.3}] [expr {$rs_x + 3.3}] [expr {$rs_y + 2.2}]"
close $f

# ----------------------------------------------------------------- output (make layout runs this in build/layout)
save fk_limiter
gds write fk_limiter
quit -noprompt
