# -----------------------------------------------------------------------------
# fk_limiter.tcl  shunt limiter layout, Magic's IHP generators
# -----------------------------------------------------------------------------

# um throughout. Three bands, bottom to top: the device row inside a substrate tap ring (GND), a channel of
# ten Metal3 tracks, and the rhigh array beside the six cmims. Metal2 runs vertically from each terminal to
# its track, Metal4 from each capacitor plate.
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
# track i is Metal3 from y(i) to y(i) + 0.6. TH and Y, the fast path's nodes, lie between quiet nets (TH
# between TAPA and GND, Y between GND and NG), because their coupling to VOUT and to each other slows the
# limiter's arrival. Each track spans only its drops.
set tracks {VOUT SK TAPA TH GND Y NG SB ST TAPB}
proc ty {net} {
    global tracks
    return [expr {20.0 + 1.4 * [lsearch $tracks $net]}]
}
# span NET X: widen the track of NET to reach x
proc span {net x} {
    global span_lo span_hi
    if {![info exists span_lo($net)] || $x < $span_lo($net)} { set span_lo($net) $x }
    if {![info exists span_hi($net)] || $x > $span_hi($net)} { set span_hi($net) $x }
}

# Metal2 drop at x (0.3 um wide) from y to the track of NET, with via2 on the track
proc drop {net x y} {
    set t [ty $net]
    span $net [expr {$x - 0.3}]
    span $net [expr {$x + 0.3}]
    rect m2 [expr {$x - 0.15}] [expr {min($y, $t)}] [expr {$x + 0.15}] [expr {max($y, $t + 0.6)}]
    rect m2 [expr {$x - 0.2}] [expr {$t + 0.1}] [expr {$x + 0.2}] [expr {$t + 0.5}]
    cut via2 $x [expr {$t + 0.3}]
}

# Metal4 drop (1 um wide) from y to the track of NET, with via3 on the track
proc drop4 {net x1 y} {
    set t [ty $net]
    span $net $x1
    span $net [expr {$x1 + 1.0}]
    rect m4 $x1 [expr {min($y, $t)}] [expr {$x1 + 1.0}] [expr {max($y, $t + 0.6)}]
    rect via3 [expr {$x1 + 0.3}] [expr {$t + 0.1}] [expr {$x1 + 0.7}] [expr {$t + 0.5}]
}

# ----------------------------------------------------------------- devices
load fk_limiter_parts
set nv {viasrc 0 viadrn 0 viagate 0 guard 0 doports 0}

# mirror array, rows of 0.5 um x 20 um lv PMOS (MA 0.2 um) at y = 6.3 + 1.6 r, common centroid about D1:
# MM1 and MM2 on either side of D1, MA beside MM2, a dummy at each end
set mir_y0 6.3
set mir_rows {DUM MA MM2 D1 MM1 DUM}
set r 0
foreach dev $mir_rows {
    set y [expr {$mir_y0 + 1.6 * $r}]
    if {$dev eq "MA"} {
        place sg13g2::sg13_lv_pmos mir$r 0 $y w 0.2 l 20 nf 1 topc 1 botc 0 {*}$nv
    } else {
        place sg13g2::sg13_lv_pmos mir$r 0 $y w 0.5 l 20 nf 1 topc 1 botc 0 {*}$nv
    }
    incr r
}
# D2 in its own n-well at M, below the array
set d2_y 1.2
place sg13g2::sg13_lv_pmos d2 0 $d2_y w 0.5 l 20 nf 1 topc 1 botc 0 {*}$nv

# D3 and MF1-MF12: hv PMOS 1 um x 0.45 um units at a 1.8 um pitch, D3 in the middle, a dummy at each end
set hv_x0 30.0
set hv_y0 8.0
set hv_units {DUM MF MF MF MF MF MF D3 MF MF MF MF MF MF DUM}
set i 0
foreach dev $hv_units {
    place sg13g2::sg13_hv_pmos hv$i [expr {$hv_x0 + 1.8 * $i}] $hv_y0 w 1 l 0.45 nf 1 topc 1 botc 0 {*}$nv
    incr i
}

# D4 in its own n-well at TH
set d4_x 62.5
set d4_y 8.0
place sg13g2::sg13_lv_pmos d4 $d4_x $d4_y w 0.3 l 2 nf 1 topc 1 botc 0 {*}$nv

# wide devices: fingers share diffusions (even ones are sources), gates joined by the generator
set pb_x 71.0
set pb_y 2.0
place sg13g2::sg13_lv_pmos pb $pb_x $pb_y w 10 l 0.13 nf 10 topc 1 botc 1 conn_gates 1 {*}$nv
set ms_x 81.0
set ms_y 1.0
place sg13g2::sg13_lv_nmos ms $ms_x $ms_y w 4 l 0.13 nf 10 topc 1 botc 1 conn_gates 1 {*}$nv
set rs_x 88.0
set rs_y 1.0
place sg13g2::rppd rs $rs_x $rs_y w 3 l 4 bar 0 vias 0 guard 0 doports 0
set py_x 94.0
set py_y 1.0
place sg13g2::sg13_lv_nmos py $py_x $py_y w 10 l 0.5 nf 9 topc 1 botc 1 conn_gates 1 {*}$nv
set pk_x 105.0
set pk_y 1.0
place sg13g2::sg13_lv_nmos pk $pk_x $pk_y w 16 l 1 nf 2 topc 1 botc 1 conn_gates 1 {*}$nv

# tap devices
set mt_x 112.0
set pt_x 115.5
set pa_x 119.5
set tap_y 1.0
place sg13g2::sg13_lv_nmos mt $mt_x $tap_y w 1 l 0.5 nf 1 topc 1 botc 0 {*}$nv
place sg13g2::sg13_lv_nmos pt $pt_x $tap_y w 0.3 l 1 nf 1 topc 1 botc 0 {*}$nv
place sg13g2::sg13_lv_nmos pa $pa_x $tap_y w 0.3 l 1 nf 1 topc 1 botc 0 {*}$nv

# rhigh array: 48 units of 0.5 um x 100 um (the lengths' common divisor) at a 0.98 um pitch. Unit 0, 41 and
# 47 are dummies; 1-40 are the string (R2 1-10, RT 11-15, R1 16-39, R1A 40), 42-44 RY, 45-46 RK. The
# generator's snake geometry extracts with both ends on one node, and a 2400 um straight device does not fit,
# so each resistor is drawn as equal units in series, joined by Metal1 at alternate ends (the sign-off merges
# series resistors). Every extracted unit is a device at every RF time step: the units are as long as the
# lengths allow.
set res_x 0.0
set res_y 36.5
set res_l 100.0
set res_n 48
set res_p 0.98
place sg13g2::rhigh rh $res_x $res_y w 0.5 l $res_l nx $res_n bar 0 vias 0 guard 0 doports 0
set res_x2 [expr {$res_x + $res_p * ($res_n - 1) + 2.04}]

# capacitors: CK as four 22.35 um units (the generator draws at most 30 um), CY, CT, right of the array
set ck_x [expr {$res_x2 + 3.8}]
set ck_y 36.5
set ck_p 23.55
foreach {cx cy} {0 0 1 0 0 1 1 1} {
    place sg13g2::cap_cmim ck$cx$cy [expr {$ck_x + $ck_p * $cx}] [expr {$ck_y + $ck_p * $cy}] w 22.35 l 22.35 doports 0
}
set cy_x [expr {$ck_x + 53.0}]
set cy_y 36.5
place sg13g2::cap_cmim cy $cy_x $cy_y w 15 l 15 doports 0
set ct_x $cy_x
set ct_y 58.0
place sg13g2::cap_cmim ct $ct_x $ct_y w 9 l 9 doports 0

flatten fk_limiter
load fk_limiter

# ----------------------------------------------------------------- wells and taps
# substrate tap rings (GND) around the device row and around the rhigh array
box values -5.0 -1.0 124.0 18.5
sg13g2::subconn_guard_draw
box values -1.5 [expr {$res_y - 2.4}] $res_x2 [expr {$res_y + $res_l + 2.4}]
sg13g2::subconn_guard_draw

# n-wells with their tap rings: the mirror array (VOUT), D2 (M), the hv units (VOUT), D4 (TH), PB (VOUT)
box values -3.0 5.5 25.0 16.2
sg13g2::nwell_draw
rect nwell 0 $mir_y0 21.3 [expr {$mir_y0 + 1.6 * 5 + 1.12}]
box values -1.0 0.5 22.3 2.7
sg13g2::nwell_draw
box values [expr {$hv_x0 - 0.7}] [expr {$hv_y0 - 0.8}] [expr {$hv_x0 + 1.8 * 14 + 3.07}] [expr {$hv_y0 + 3.0}]
sg13g2::hvnwell_draw
box values [expr {$d4_x - 0.8}] [expr {$d4_y - 0.7}] [expr {$d4_x + 4.1}] [expr {$d4_y + 1.7}]
sg13g2::nwell_draw
box values [expr {$pb_x - 0.7}] [expr {$pb_y - 0.6}] [expr {$pb_x + 6.7}] [expr {$pb_y + 11.4}]
sg13g2::nwell_draw

# ----------------------------------------------------------------- mirror array wiring
# Per row (unit frame): left pad x 0.33-0.59, gate bar from x 0.67 (0.70 for MA), right pad from x 20.71
# (20.77 for MA). Left straps (Metal2): VOUT at x -0.8, TAPA at -1.8. Right straps: M at 21.8, NG at 22.8,
# VOUT at 23.8. The gate leaves by a Metal1 riser at x 19.9-20.3 and a band at y 1.11-1.45.
set strap_vout -0.8
set strap_tapa -1.8
set strap_m 21.8
set strap_ng 22.8
set strap_v2 23.8
set r 0
foreach dev $mir_rows {
    set y [expr {$mir_y0 + 1.6 * $r}]
    if {$dev eq "MA"} {
        set pad_lo 0.20; set pad_hi 0.54; set bar_lo 0.70; set rpad 20.77
    } else {
        set pad_lo 0.38; set pad_hi 0.74; set bar_lo 0.95; set rpad 20.71
    }
    set vy [expr {$y + ($pad_lo + $pad_hi) / 2.0}]
    # source (left)
    set sx [expr {$dev eq "MA" ? $strap_tapa : $strap_vout}]
    rect m1 [expr {$sx - 0.2}] [expr {$y + $pad_lo}] 0.59 [expr {$y + $pad_hi}]
    via1 $sx $vy
    # drain (right)
    switch $dev {
        D1      { set dx $strap_m }
        DUM     { set dx $strap_v2 }
        default { set dx $strap_ng }
    }
    rect m1 $rpad [expr {$y + $pad_lo}] [expr {$dx + 0.2}] [expr {$y + $pad_hi}]
    via1 $dx $vy
    # gate
    set gx [expr {$dev eq "DUM" ? $strap_v2 : $strap_m}]
    rect m1 19.9 [expr {$y + $bar_lo}] 20.3 [expr {$y + 1.45}]
    rect m1 19.9 [expr {$y + 1.11}] [expr {$gx + 0.2}] [expr {$y + 1.45}]
    via1 $gx [expr {$y + 1.3}]
    incr r
}
set mir_top [expr {$mir_y0 + 1.6 * 5 + 1.45}]
rect m2 [expr {$strap_v2 - 0.2}] [expr {$mir_y0 + 0.4}] [expr {$strap_v2 + 0.2}] 16.2
via1 $strap_v2 16.2
rect m2 [expr {$strap_m - 0.15}] 2.7 [expr {$strap_m + 0.15}] $mir_top
via1 $strap_m 2.7
drop VOUT $strap_vout [expr {$mir_y0 + 0.4}]
via1 $strap_vout 16.2
drop TAPA $strap_tapa [expr {$mir_y0 + 1.6 + 0.37}]
drop NG $strap_ng [expr {$mir_y0 + 1.6 + 0.37}]

# D2: source (left) to its ring (M); drain and gate to the substrate ring (GND) below
rect m1 -1.0 [expr {$d2_y + 0.38}] 0.59 [expr {$d2_y + 0.74}]
rect m1 20.71 [expr {$d2_y + 0.38}] 20.97 [expr {$d2_y + 1.11}]
rect m1 20.63 [expr {$d2_y + 0.95}] 20.97 [expr {$d2_y + 1.11}]
via1 20.84 [expr {$d2_y + 0.56}]
rect m2 20.69 -1.0 20.99 [expr {$d2_y + 0.56}]
via1 20.84 -1.0

# ----------------------------------------------------------------- hv array wiring
# Per unit (frame): source strip x 0.64-0.90, drain strip 1.47-1.73 (y 0.69-1.55), gate bar 0.98-1.39
# (y 1.76-1.92). Metal2 lines: VOUT y 0.69-0.99, Y 1.25-1.55, TH 1.80-2.10.
set hv_n [llength $hv_units]
set hv_x1 [expr {$hv_x0 - 1.4}]
set hv_x2 [expr {$hv_x0 + 1.8 * ($hv_n - 1) + 2.9}]
rect m2 $hv_x1 [expr {$hv_y0 + 0.69}] [expr {$hv_x0 + 1.8 * ($hv_n - 1) + 1.73}] [expr {$hv_y0 + 0.99}]
rect m2 [expr {$hv_x0 + 1.8 + 1.47}] [expr {$hv_y0 + 1.25}] $hv_x2 [expr {$hv_y0 + 1.55}]
rect m2 [expr {$hv_x0 + 1.8 + 1.0}] [expr {$hv_y0 + 1.80}] [expr {$hv_x0 + 1.8 * ($hv_n - 2) + 1.37}] [expr {$hv_y0 + 2.10}]
set i 0
foreach dev $hv_units {
    set x [expr {$hv_x0 + 1.8 * $i}]
    cut via1 [expr {$x + 0.77}] [expr {$hv_y0 + 0.84}]
    switch $dev {
        DUM {
            cut via1 [expr {$x + 1.60}] [expr {$hv_y0 + 0.84}]
            rect m1 [expr {$x + 0.64}] [expr {$hv_y0 + 1.55}] [expr {$x + 0.90}] [expr {$hv_y0 + 1.92}]
            rect m1 [expr {$x + 0.64}] [expr {$hv_y0 + 1.76}] [expr {$x + 0.98}] [expr {$hv_y0 + 1.92}]
        }
        MF {
            cut via1 [expr {$x + 1.60}] [expr {$hv_y0 + 1.40}]
            rect m1 [expr {$x + 1.0}] [expr {$hv_y0 + 1.76}] [expr {$x + 1.37}] [expr {$hv_y0 + 2.15}]
            cut via1 [expr {$x + 1.185}] [expr {$hv_y0 + 1.95}]
        }
        D3 {
            rect m1 [expr {$x + 1.47}] [expr {$hv_y0 + 1.55}] [expr {$x + 1.73}] [expr {$hv_y0 + 1.92}]
            rect m1 [expr {$x + 1.39}] [expr {$hv_y0 + 1.76}] [expr {$x + 1.73}] [expr {$hv_y0 + 1.92}]
            rect m1 [expr {$x + 1.0}] [expr {$hv_y0 + 1.76}] [expr {$x + 1.37}] [expr {$hv_y0 + 2.15}]
            cut via1 [expr {$x + 1.185}] [expr {$hv_y0 + 1.95}]
        }
    }
    incr i
}
# VOUT line ties the ring (left side) and drops on the left; Y drops on the right; TH from D3
set hv_ring_x [expr {$hv_x0 - 0.7}]
rect m1 [expr {$hv_ring_x - 0.15}] [expr {$hv_y0 + 0.64}] [expr {$hv_ring_x + 0.15}] [expr {$hv_y0 + 1.04}]
cut via1 $hv_ring_x [expr {$hv_y0 + 0.84}]
drop VOUT [expr {$hv_x1 + 0.15}] [expr {$hv_y0 + 0.69}]
drop Y [expr {$hv_x2 - 0.15}] [expr {$hv_y0 + 1.25}]
drop TH [expr {$hv_x0 + 1.8 * 7 + 1.185}] [expr {$hv_y0 + 1.95}]

# D4: source (left) to its ring (TH); gate and drain to the substrate ring (GND); ring to the TH track
rect m1 [expr {$d4_x - 0.8}] [expr {$d4_y + 0.38}] [expr {$d4_x + 0.59}] [expr {$d4_y + 0.54}]
rect m1 [expr {$d4_x + 2.71}] [expr {$d4_y - 0.05}] [expr {$d4_x + 2.97}] [expr {$d4_y + 0.91}]
rect m1 [expr {$d4_x + 2.63}] [expr {$d4_y + 0.75}] [expr {$d4_x + 2.97}] [expr {$d4_y + 0.91}]
rect m1 [expr {$d4_x + 2.64}] [expr {$d4_y - 0.05}] [expr {$d4_x + 3.04}] [expr {$d4_y + 0.35}]
cut via1 [expr {$d4_x + 2.84}] [expr {$d4_y + 0.15}]
rect m2 [expr {$d4_x + 2.69}] -1.2 [expr {$d4_x + 2.99}] [expr {$d4_y + 0.35}]
via1 [expr {$d4_x + 2.84}] -1.0
via1 [expr {$d4_x + 1.0}] [expr {$d4_y + 1.7}]
drop TH [expr {$d4_x + 1.0}] [expr {$d4_y + 1.7}]

# ----------------------------------------------------------------- PB
# strips at x 0.33 + 0.51 k (0.26 wide, y 0.44-10.30), gate bars y 0.07-0.23 and 10.51-10.67.
# Sources and gates are VOUT: even strips join the lower gate bar, which joins the ring. Drains (TH) on a
# Metal2 line at y 8.0-8.4.
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$pb_x + 0.33 + 0.51 * $k}]
    if {$k % 2 == 0} {
        rect m1 $x [expr {$pb_y + 0.07}] [expr {$x + 0.26}] [expr {$pb_y + 0.44}]
    } else {
        cut via1 [expr {$x + 0.13}] [expr {$pb_y + 8.2}]
    }
}
rect m2 [expr {$pb_x + 0.84}] [expr {$pb_y + 8.0}] [expr {$pb_x + 5.18}] [expr {$pb_y + 8.4}]
rect m1 [expr {$pb_x + 2.0}] [expr {$pb_y - 0.6}] [expr {$pb_x + 3.0}] [expr {$pb_y + 0.23}]
drop TH [expr {$pb_x + 3.0}] [expr {$pb_y + 8.0}]
via1 [expr {$pb_x - 0.7}] [expr {$pb_y + 11.4}]
drop VOUT [expr {$pb_x - 0.7}] [expr {$pb_y + 11.4}]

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
rect m1 [expr {$rs_x + 0.1}] [expr {$rs_y + 4.63}] [expr {$rs_x + 0.5}] [expr {$rs_y + 5.3}]
via1 [expr {$rs_x + 0.3}] [expr {$rs_y + 5.1}]
rect m2 [expr {$rs_x + 0.15}] [expr {$rs_y + 0.9}] [expr {$rs_x + 0.45}] [expr {$rs_y + 5.1}]
rect m1 [expr {$rs_x + 0.5}] -1.0 [expr {$rs_x + 2.5}] [expr {$rs_y + 0.23}]

# ----------------------------------------------------------------- PY
# strips at x 0.02 + 0.88 k (y 0.44-10.30): sources (even) and gates GND, drains (odd) on the Y line
for {set k 0} {$k <= 9} {incr k} {
    set x [expr {$py_x + 0.02 + 0.88 * $k}]
    if {$k % 2 == 0} {
        rect m1 $x [expr {$py_y + 0.07}] [expr {$x + 0.26}] [expr {$py_y + 0.44}]
    } else {
        cut via1 [expr {$x + 0.13}] [expr {$py_y + 9.2}]
    }
}
rect m2 [expr {$py_x + 0.85}] [expr {$py_y + 9.0}] [expr {$py_x + 8.25}] [expr {$py_y + 9.4}]
rect m1 [expr {$py_x + 2.0}] -1.0 [expr {$py_x + 6.0}] [expr {$py_y + 0.23}]
drop Y [expr {$py_x + 4.5}] [expr {$py_y + 9.0}]

# ----------------------------------------------------------------- PK
# strips at x 0.02, 1.40, 2.78 (y 0.44-16.30): sources SK on a line at y 3.0-3.4, drain NG from its top
cut via1 [expr {$pk_x + 0.15}] [expr {$pk_y + 3.2}]
cut via1 [expr {$pk_x + 2.91}] [expr {$pk_y + 3.2}]
rect m2 [expr {$pk_x - 0.05}] [expr {$pk_y + 3.0}] [expr {$pk_x + 3.9}] [expr {$pk_y + 3.4}]
drop SK [expr {$pk_x + 3.75}] [expr {$pk_y + 3.0}]
cut via1 [expr {$pk_x + 1.53}] [expr {$pk_y + 16.0}]
drop NG [expr {$pk_x + 1.53}] [expr {$pk_y + 15.8}]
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

# PT and PA: source pad and gate bar to the ring (GND), drain pad out right to its pin's track
foreach {x net} [list $pt_x TAPB $pa_x TAPA] {
    rect m1 [expr {$x + 0.02}] -1.0 [expr {$x + 0.28}] [expr {$tap_y + 0.78}]
    rect m1 [expr {$x + 0.02}] [expr {$tap_y + 0.62}] [expr {$x + 0.50}] [expr {$tap_y + 0.78}]
    rect m1 [expr {$x + 1.40}] [expr {$tap_y + 0.25}] [expr {$x + 2.3}] [expr {$tap_y + 0.41}]
    via1 [expr {$x + 2.1}] [expr {$tap_y + 0.33}]
    drop $net [expr {$x + 2.1}] [expr {$tap_y + 0.33}]
}

# substrate ring to the GND track
via1 -4.0 18.5
drop GND -4.0 18.5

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
series 42 44
series 45 46
# heads to the ring (GND): Metal1 down (bottom) or up (top)
proc to_ring_bottom {u} {
    global rb
    rect m1 [expr {[ux $u] + 0.02}] [expr {$rb - 2.4}] [expr {[ux $u] + 0.48}] [expr {$rb + 0.23}]
}
proc to_ring_top {u} {
    global rt
    rect m1 [expr {[ux $u] + 0.02}] [expr {$rt - 0.23}] [expr {[ux $u] + 0.48}] [expr {$rt + 1.54}]
}
foreach u {0 41 47} {
    to_ring_bottom $u
    to_ring_top $u
}
foreach u {1 46} {
    to_ring_bottom $u
}
to_ring_top 44
# taps: Metal1 down from the head, via1 at rb - 0.9, Metal2 drop to the track
proc tap {u net} {
    global rb
    set xc [expr {[ux $u] + 0.25}]
    rect m1 [expr {[ux $u] + 0.02}] [expr {$rb - 1.1}] [expr {[ux $u] + 0.48}] [expr {$rb + 0.23}]
    rect m2 [expr {$xc - 0.2}] [expr {$rb - 1.1}] [expr {$xc + 0.2}] [expr {$rb - 0.7}]
    cut via1 $xc [expr {$rb - 0.9}]
    drop $net $xc [expr {$rb - 0.9}]
}
# RT has an odd number of units, so SB is on the top joint of units 15 and 16: Metal1 up from that joint to a
# via1, Metal2 leftwards above the heads and across the ring, then down outside the ring to the SB track. It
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
tap 42 Y
tap 45 SK
# ring to the GND track
via1 2.5 [expr {$rb - 2.4}]
drop GND 2.5 [expr {$rb - 2.4}]

# ----------------------------------------------------------------- capacitor plates
# Top plate out on the left (as in the rectifier stage): a TopMetal1 tab, TopVia1 onto a Metal5 island 0.4 um
# clear of the bottom plate, Via4 2.2 um from the MIM, and Metal4 down to the track. Bottom plate: a Metal5
# tab below the plate with Via4 2.2 um from the MIM, Metal4 down to the track.
proc top_plate {x0 yb net x4} {
    rect m4   [expr {$x0 - 2.4}] $yb [expr {$x0 - 1.4}] [expr {$yb + 2.0}]
    rect m4   $x4 $yb [expr {$x0 - 1.4}] [expr {$yb + 1.0}]
    rect m5   [expr {$x0 - 2.4}] $yb [expr {$x0 - 0.4}] [expr {$yb + 2.0}]
    rect via4 [expr {$x0 - 2.2}] [expr {$yb + 0.4}] [expr {$x0 - 1.6}] [expr {$yb + 1.6}]
    rect via5 [expr {$x0 - 1.2}] [expr {$yb + 0.35}] [expr {$x0 - 0.5}] [expr {$yb + 1.65}]
    rect m6   [expr {$x0 - 1.55}] $yb [expr {$x0 + 0.8}] [expr {$yb + 2.0}]
    drop4 $net $x4 $yb
}
proc bottom_plate {xb y0 net} {
    rect m5   $xb [expr {$y0 - 2.6}] [expr {$xb + 2.0}] [expr {$y0 + 0.3}]
    rect via4 [expr {$xb + 0.4}] [expr {$y0 - 2.4}] [expr {$xb + 1.6}] [expr {$y0 - 1.6}]
    rect m4   $xb [expr {$y0 - 2.6}] [expr {$xb + 2.0}] [expr {$y0 - 1.4}]
    drop4 $net [expr {$xb + 0.5}] [expr {$y0 - 2.6}]
}
# CK: the four top plates joined in TopMetal1 over the gaps, bottom plates abut
rect m6 [expr {$ck_x + 0.8}] [expr {$ck_y + 0.8}] [expr {$ck_x + 2 * $ck_p - 0.8}] [expr {$ck_y + 2 * $ck_p - 0.8}]
top_plate $ck_x [expr {$ck_y + 2.0}] SK [expr {$ck_x - 2.4}]
bottom_plate [expr {$ck_x + 5.0}] $ck_y VOUT
# CY: top plate NG, bottom plate Y
top_plate $cy_x [expr {$cy_y + 2.0}] NG [expr {$cy_x - 2.4}]
bottom_plate [expr {$cy_x + 5.0}] $cy_y Y
# CT: top plate TH (Metal4 down left of CY's); bottom plate GND by a Metal5 tab on the left above it, with
# Via4 2.2 um from the MIM and Metal4 down at x - 5.5, so no wire of CT runs under CY
top_plate $ct_x [expr {$ct_y + 2.0}] TH [expr {$ct_x - 4.0}]
set ctb [expr {$ct_y + 6.0}]
rect m5   [expr {$ct_x - 2.6}] $ctb [expr {$ct_x + 0.3}] [expr {$ctb + 2.0}]
rect via4 [expr {$ct_x - 2.4}] [expr {$ctb + 0.4}] [expr {$ct_x - 1.6}] [expr {$ctb + 1.6}]
rect m4   [expr {$ct_x - 5.5}] $ctb [expr {$ct_x - 1.4}] [expr {$ctb + 2.0}]
drop4 GND [expr {$ct_x - 5.5}] $ctb

# ----------------------------------------------------------------- channel tracks and ports
# the ports are labelled at the left end of their tracks
foreach net $tracks {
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
puts $f "rppd [expr {$rs_x - 0.3}] [expr {$rs_y - 0.3}] [expr {$rs_x + 3.3}] [expr {$rs_y + 5.2}]"
close $f

# ----------------------------------------------------------------- output (make layout runs this in build/layout)
save fk_limiter
gds write fk_limiter
quit -noprompt
