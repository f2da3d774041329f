# -----------------------------------------------------------------------------
# fk_rect_stage.tcl  rectifier stage layout, Magic's IHP generators
# -----------------------------------------------------------------------------

# um throughout. The centre line x = 0 is the P/PB axis: C1, RFP and the P strap lie left of it, their
# mirror images C2, RFN and the PB strap right of it.
units microns
snap internal
drc off

# paint LAYER over the rectangle x1 y1 x2 y2, offset by the frame ox oy
proc rect {layer x1 y1 x2 y2 {ox 0} {oy 0}} {
    set xa [expr {min($x1, $x2) + $ox}]
    set xb [expr {max($x1, $x2) + $ox}]
    box values $xa [expr {min($y1, $y2) + $oy}] $xb [expr {max($y1, $y2) + $oy}]
    paint $layer
}

# place a generator cell with its own origin at x y
proc place {gencell name x y args} {
    box values $x $y $x $y
    magic::gencell $gencell $name {*}$args
}

# ----------------------------------------------------------------- frames
# Each MOS row is one generator device of 8 um fingers. Its diffusion k (k = 0 .. nf) is centred at
# x = 0.51 + 0.51 k in the row's own frame, finger j lies between diffusions j and j+1 over y 0.59 .. 8.59,
# and the row's centre is at (0.51 + 0.255 nf, 4.59). Even diffusions are sources. Odd diffusions are
# drains that alternate P, PB, P, ...: each drain is shared by its two fingers, so the fingers run
# A A B B ... (A: drain P, gate PB; B: drain PB, gate P), and the row read from the right is the same row
# with P and PB exchanged.
set w     8
set nf_n  4
set nf_p  8
set xn    [expr {-(0.51 + 0.255 * $nf_n)}]
set xp    [expr {-(0.51 + 0.255 * $nf_p)}]
# NMOS row centred on y = 0, PMOS row on y = 12.3: its nwell 0.65 um clear of the isolation's nwell ring,
# which deep_nwell_draw paints 0.4 um beyond the nBuLay (NW.b 0.62), and its Activ 1.41 um clear of the
# nBuLay (1.0)
set on_y  [expr {-(0.59 + $w / 2.0)}]
set op_y  [expr {12.3 - (0.59 + $w / 2.0)}]
# P strap at x -4.5 .. -3.5, PB strap at 3.5 .. 4.5; pumps centred on y = 5.3, the core's middle
set strap 3.5
set cap_c 5.3

# ----------------------------------------------------------------- devices
load fk_rect_stage_parts

# 8 um fingers: 12 extracted MOS in place of 48. Gate RC of one finger, from the kit's figures: GatPoly
# 7.0 ohm/sq (sg13g2_typ.itf) over 8 / 0.13 = 61.5 squares is 431 ohm end to end, contacted at one end;
# Cgg at most 11.8 fF (NMOS) and 8.2 fF (PMOS) up to 1.2 V (sg13_lv models, typ). 431 ohm x 11.8 fF =
# 5.1 ps, under 0.5% of the 1.09 ns RF period (a third of that with the gate's distributed RC).

# MN1/MN2: 2 + 2 fingers; the p-tap guard ring is the isolated p-well's tap (VL)
place sg13g2::sg13_lv_nmos xn $xn $on_y w $w l 0.13 nf $nf_n conn_gates 0 guard 1 doports 0

# MP1/MP2: 4 + 4 fingers; the n-tap guard ring is the well's tap (VH)
place sg13g2::sg13_lv_pmos xp $xp $op_y w $w l 0.13 nf $nf_p conn_gates 0 guard 1 doports 0

# C1/C2: pumps, 22 um x 22 um; Metal5 bottom plates (23.2 um square, origin at their lower left corner)
# are the pins, 3.0 um outside the substrate ring's box
set cap_y [expr {$cap_c - 11.6}]
place sg13g2::cap_cmim c1 -31.2 $cap_y w 22 l 22 doports 0
place sg13g2::cap_cmim c2   8.0 $cap_y w 22 l 22 doports 0

flatten fk_rect_stage
load fk_rect_stage

# ----------------------------------------------------------------- isolated p-well
# nBuLay box: the p-well's Activ (guard ring, 3.36 um x 9.48 um) grown by 1.4 um (nmosi.b wants 1.24).
# deep_nwell_draw paints nBuLay over the box and an nwell ring with its taps at the box edge. Its ring
# reaches only 0.365 um inside the nBuLay, so four nwell strips widen that to 0.70 um (nmosi.d wants 0.62).
set iso 3.10
set isoy 6.15
box values -$iso -$isoy $iso $isoy
sg13g2::deep_nwell_draw
rect nwell -$iso -$isoy [expr {-$iso + 0.70}] $isoy
rect nwell [expr {$iso - 0.70}] -$isoy $iso $isoy
rect nwell -$iso -$isoy $iso [expr {-$isoy + 0.70}]
rect nwell -$iso [expr {$isoy - 0.70}] $iso $isoy

# substrate tap ring around both rows (GND)
box values -5.0 -7.6 5.0 18.2
sg13g2::subconn_guard_draw

# ----------------------------------------------------------------- row wiring
# Metal3 buses across each row, in the row's frame (t = 0.59 + w, the fingers' top end): P (y 0.10-1.20)
# over the P drains' lower ends and the bottom gate contacts, the source rail (4.44-4.74) in the middle, PB
# (t-0.61 .. t+0.49) over the PB drains' upper ends and the top gate contacts. With conn_gates 0 the
# generator leaves 0.08 um between the gate pads' Metal1 (M1.b), so each finger pair keeps the pads on the
# side of its gate net only (PB top, P bottom), joined by one Metal1 and Metal2 bar (M2.d, the pads'
# minimum area); the other side keeps a 0.18 um poly endcap. The buses reach x = -reach (P) and +reach
# (PB) in the cell, where the straps join them.
proc row_wiring {nf ox oy w reach} {
    set p 0.51
    set xc [expr {0.51 + 0.255 * $nf}]
    set t [expr {0.59 + $w}]
    set ym [expr {0.59 + $w / 2.0}]
    for {set j 0} {$j < $nf} {incr j 2} {
        set x1 [expr {0.55 + $p * $j}]
        set x2 [expr {0.98 + $p * ($j + 1)}]
        if {($j / 2) % 2 == 0} {
            # drain P, gates PB: top pads kept, bottom ones dropped
            set keep [list [expr {$t + 0.075}] [expr {$t + 0.365}] [expr {$t + 0.115}] [expr {$t + 0.325}] \
                          [expr {$t + 0.12}] [expr {$t + 0.32}]]
            set drop {0.10 0.59}
            set stub {0.41 0.59}
        } else {
            set keep {0.225 0.515 0.265 0.475 0.27 0.47}
            set drop [list $t [expr {$t + 0.49}]]
            set stub [list $t [expr {$t + 0.18}]]
        }
        lassign $keep m2lo m2hi m1lo m1hi vlo vhi
        lassign $drop dlo dhi
        box values [expr {$x1 + $ox}] [expr {$dlo + $oy}] [expr {$x2 + $ox}] [expr {$dhi + $oy}]
        erase pc,m1,via1,m2,poly
        foreach g [list $j [expr {$j + 1}]] {
            set xg [expr {0.70 + $p * $g}]
            rect poly $xg [lindex $stub 0] [expr {$xg + 0.13}] [lindex $stub 1] $ox $oy
        }
        rect m1 $x1 $m1lo $x2 $m1hi $ox $oy
        rect m2 [expr {$x1 + 0.115}] $m2lo [expr {$x2 - 0.115}] $m2hi $ox $oy
        foreach g [list $j [expr {$j + 1}]] {
            set xg [expr {0.665 + $p * $g}]
            rect via2 $xg $vlo [expr {$xg + 0.2}] $vhi $ox $oy
        }
    }
    # drains and sources: the generator runs Metal2 over each diffusion's whole length
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {0.41 + $p * $k}]
        if {$k % 2 == 0} {
            rect via2 $xs [expr {$ym - 0.10}] [expr {$xs + 0.2}] [expr {$ym + 0.10}] $ox $oy
        } elseif {(($k - 1) / 2) % 2 == 0} {
            rect via2 $xs 0.80 [expr {$xs + 0.2}] 1.00 $ox $oy
        } else {
            rect via2 $xs [expr {$t - 0.41}] [expr {$xs + 0.2}] [expr {$t - 0.21}] $ox $oy
        }
    }
    # buses: P reaches out left and PB right to the straps
    rect m3 [expr {-$reach - $ox}] 0.10 [expr {2 * $xc + 0.1}] 1.20 $ox $oy
    rect m3 -0.1 [expr {$t - 0.61}] [expr {$reach - $ox}] [expr {$t + 0.49}] $ox $oy
    rect m3 -0.45 [expr {$ym - 0.15}] [expr {2 * $xc + 0.45}] [expr {$ym + 0.15}] $ox $oy
    # source rail out to the guard ring at both ends (mirror images)
    foreach {xa xv} [list -0.40 -0.36 [expr {2 * $xc - 0.08}] [expr {2 * $xc + 0.16}]] {
        rect m1 $xa [expr {$ym - 0.24}] [expr {$xa + 0.48}] [expr {$ym + 0.24}] $ox $oy
        rect m2 $xa [expr {$ym - 0.15}] [expr {$xa + 0.48}] [expr {$ym + 0.15}] $ox $oy
        rect via1 $xv [expr {$ym - 0.10}] [expr {$xv + 0.2}] [expr {$ym + 0.10}] $ox $oy
        rect via2 $xv [expr {$ym - 0.10}] [expr {$xv + 0.2}] [expr {$ym + 0.10}] $ox $oy
    }
}
row_wiring $nf_n $xn $on_y $w [expr {$strap + 1.0}]
row_wiring $nf_p $xp $op_y $w [expr {$strap + 1.0}]

# ----------------------------------------------------------------- P and PB
# Metal4 straps of equal length join the rows' P buses (left, x -4.5 .. -3.5) and PB buses (right,
# 3.5 .. 4.5)
set sa $strap
set sb [expr {$strap + 1.0}]
set pn_lo [expr {$on_y + 0.10}]
set pp_hi [expr {$op_y + 1.20}]
set bn_lo [expr {$on_y + 0.59 + $w - 0.61}]
set bp_hi [expr {$op_y + 0.59 + $w + 0.49}]
rect m4 -$sb $pn_lo -$sa $pp_hi
rect via3 [expr {-$sb + 0.1}] [expr {$pn_lo + 0.1}] [expr {-$sa - 0.1}] [expr {$pn_lo + 1.0}]
rect via3 [expr {-$sb + 0.1}] [expr {$pp_hi - 1.0}] [expr {-$sa - 0.1}] [expr {$pp_hi - 0.1}]
rect m4 $sa $bn_lo $sb $bp_hi
rect via3 [expr {$sa + 0.1}] [expr {$bn_lo + 0.1}] [expr {$sb - 0.1}] [expr {$bn_lo + 1.0}]
rect via3 [expr {$sa + 0.1}] [expr {$bp_hi - 1.0}] [expr {$sb - 0.1}] [expr {$bp_hi - 0.1}]

# out to the pumps' top plates: Metal4, a Metal5 island, a TopMetal1 tab (mirror images). The island stays
# 0.4 um clear of the bottom plate (x 8.0), Via4 2.2 um from the MIM (MIM.i), TopVia1 1.3 um from the MIM
# contact.
foreach s {-1 1} {
    rect m4   [expr {$sa * $s}]  [expr {$cap_c - 1.0}]  [expr {6.6 * $s}] [expr {$cap_c + 1.0}]
    rect m5   [expr {5.6 * $s}]  [expr {$cap_c - 1.0}]  [expr {7.6 * $s}] [expr {$cap_c + 1.0}]
    rect via4 [expr {5.8 * $s}]  [expr {$cap_c - 0.6}]  [expr {6.4 * $s}] [expr {$cap_c + 0.6}]
    rect via5 [expr {6.8 * $s}]  [expr {$cap_c - 0.65}] [expr {7.5 * $s}] [expr {$cap_c + 0.65}]
    rect m6   [expr {6.45 * $s}] [expr {$cap_c - 1.0}]  [expr {8.8 * $s}] [expr {$cap_c + 1.0}]
}

# isolation ring to the PMOS well tap (both VH)
rect m1 -3.0 [expr {$isoy - 0.05}] -2.0 [expr {$op_y + 0.08}]
rect m1 2.0 [expr {$isoy - 0.05}] 3.0 [expr {$op_y + 0.08}]

# ----------------------------------------------------------------- ports
# each label on a spot of its metal clear of vias (a label on a via moves to the via)
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}
pin RFP metal5 -25.0 $cap_c
pin RFN metal5  25.0 $cap_c
pin VL  metal3 [expr {$xn + 0.19}] [expr {$on_y + 0.59 + $w / 2.0}]
pin VH  metal3 [expr {$xp + 0.19}] [expr {$op_y + 0.59 + $w / 2.0}]
pin GND metal1 -5.0 18.2

# ----------------------------------------------------------------- output (make layout runs this in build/layout)
save fk_rect_stage
gds write fk_rect_stage
quit -noprompt
