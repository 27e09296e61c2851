# fogrx_ffe layout: the feed-forward equaliser of cells/fogrx_ffe.spice, drawn with the kit's device generators
# (sky130A.tcl) and hand-written wires.  Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/
# sky130A.magicrc layout/fogrx_ffe.tcl ; it writes build/layout/fogrx_ffe.gds (env FFE_GDS overrides the path).
#
# Floorplan (x to the right, y up, um; the signal path is mirror-symmetric about x = 0):
#   y   0 .. 45   bias DAC: 72 units (two 5/2 um fingers, each unit its own diffusion) of XMB, XMF, XMU0..2 in one
#                 common-centroid array of 6 rows
#   y  45 .. 55   tail switches XSH*, XSF* and the flat tail's cascode XCF, one row; XMC (vcas diode) at its right
#   y  55 .. 60   channel: the switch gates b*p, b*q and vcas, m2 tracks
#   y  60 .. 66   degeneration resistors, 7 units a side, each group under its sub-pair's source riser
#   y  66 .. 82   the boost sub-pairs (14 fingers, common centroid), the flat pair over them (A B B A), one finger
#                 a diffusion in both rows
#   y  85 .. 111  input network (ladder, high-pass R, tap caps) and the loads; the high-pass caps on top
#   x -32 .. -21  the three bit inverter chains (b -> bn -> bp -> bq) beside the signal rows
# Routing: m1 in the devices, m2 horizontal tracks (over the devices), m3 vertical, m4 for the MIM top plates.

set gds [expr {[info exists env(FFE_GDS)] ? $env(FFE_GDS) : "build/layout/fogrx_ffe.gds"}]
drc off
load fogrx_ffe
snap internal

# ---- primitives (um) ----
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc H {layer y x1 x2 {w 0.3}} { R $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc V {layer x y1 y2 {w 0.4}} { R $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc pad {layer x y wx wy} { R $layer [expr {$x - $wx/2}] [expr {$y - $wy/2}] [expr {$x + $wx/2}] [expr {$y + $wy/2}] }
# via1: m1 enclosure 0.055 (+0.03 along y), m2 0.055 (+0.03 along x)
proc V1 {x y} { pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.32 0.26; pad via1 $x $y 0.26 0.26 }
proc V2 {x y} { pad m2 $x $y 0.4 0.4; pad m3 $x $y 0.4 0.4; pad via2 $x $y 0.28 0.28 }
proc V3 {x y} { pad m3 $x $y 0.5 0.5; pad m4 $x $y 0.5 0.5; pad via3 $x $y 0.32 0.32 }
# via1 on a gate contact between strip ends: the m1 enclosure's extra along x, to keep 0.14 um from the strips
proc V1x {x y} { pad m1 $x $y 0.32 0.26; pad m2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26 }
proc V12 {x y} { V1 $x $y; V2 $x $y }
proc V123 {x y} { V1 $x $y; V2 $x $y; V3 $x $y }
# substrate tap strip (p+ diffusion, licon, li, mcon, m1), tied to vss
proc T {x1 x2 y} {
    R psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    R psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    R li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    R mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    H m1 $y $x1 $x2 0.3
}
proc L {name layer x y} { box [q $x]um [q $y]um [q $x]um [q $y]um; label $name c $layer }

# ---- devices: one generated cell per size, placed by its origin (the generator centres the device on it) ----
proc mk {gen cell params} {
    set p [dict merge [sky130::${gen}_defaults] $params]
    catch {set p [sky130::${gen}_check $p]}
    cellname create $cell
    pushstack $cell
    sky130::${gen}_draw $p
    popstack
}
proc place {cell inst x y {orient 0}} {
    box position [q $x]um [q $y]um
    getcell $cell $orient child 0 0
    identify $inst
}
# S/D strip k (0..nf) of a device centred at x0: pitch l + 0.29, or 0.48 where the generator interleaves the
# gate contacts of short fingers (l < 0.26, nf > 1)
proc sx {x0 nf l k} {
    set p [expr {($nf > 1 && $l < 0.26) ? 0.48 : $l + 0.29}]
    return [expr {$x0 + ($k - $nf / 2.0) * $p}]
}

# Cells (w per finger).  guard 0: taps are drawn as strips between rows.
mk sky130_fd_pr__nfet_01v8 dac_unit {w 5 l 2 nf 2 guard 0}           ;# one DAC unit: two fingers on one drain strip
mk sky130_fd_pr__nfet_01v8_lvt sw_2 {w 8 l 0.15 nf 2 guard 0}         ;# XSH0/XSF0 (16 um)
mk sky130_fd_pr__nfet_01v8_lvt sw_4 {w 8 l 0.15 nf 4 guard 0}         ;# XSH1/XSF1/XCF (32 um)
mk sky130_fd_pr__nfet_01v8_lvt sw_8 {w 8 l 0.15 nf 8 guard 0}         ;# XSH2/XSF2 (64 um)
mk sky130_fd_pr__nfet_01v8_lvt bp_t {w 5 l 0.15 nf 1 guard 0 botc 0}  ;# boost finger, P side: gate contact on top
mk sky130_fd_pr__nfet_01v8_lvt bp_b {w 5 l 0.15 nf 1 guard 0 topc 0}  ;# boost finger, N side: gate contact at the bottom
mk sky130_fd_pr__nfet_01v8_lvt fp_1 {w 5 l 0.3 nf 1 guard 0}          ;# one finger of XM1 or XM2, both gate heads
mk sky130_fd_pr__nfet_01v8 mc_1 {w 2 l 1 nf 1 guard 0 botc 0}         ;# XMC (gate contact on top only)
mk sky130_fd_pr__nfet_01v8 inv_n {w 0.42 l 0.15 nf 1 guard 0 botc 0}  ;# logic NMOS, gate contact on top
mk sky130_fd_pr__pfet_01v8 inv_p {w 1 l 0.15 nf 1 guard 1 topc 0 viagt 100 viagb 0 viagl 0 viagr 0} ;# logic PMOS in its n-tap ring, m1 on the ring's top
mk sky130_fd_pr__res_high_po_0p69 rs_7 {l 0.8 guard 0 nx 7}           ;# 7 degeneration units a side, one row
mk sky130_fd_pr__res_high_po_0p35 r_a {l 8.59 guard 0}                ;# XRAP/XRAN
mk sky130_fd_pr__res_high_po_0p35 r_b {l 1.43 guard 0}                ;# XRBP/XRBN
mk sky130_fd_pr__res_high_po_1p41 r_h {l 3.5 guard 0}                 ;# XRHP/XRHN
mk sky130_fd_pr__res_high_po_2p85 r_l {l 6.6 guard 0}                 ;# XRLP/XRLN
mk sky130_fd_pr__res_high_po_0p35 r_c {l 18 guard 0}                  ;# XRC
mk sky130_fd_pr__cap_mim_m3_1 c_a {w 2.4 l 2.4}                       ;# XCAP/XCAN
mk sky130_fd_pr__cap_mim_m3_1 c_h {w 10 l 10}                         ;# XCHP/XCHN

load fogrx_ffe
box values 0 0 0 0

# =====================================================================================================
# Bias DAC: 6 rows of 12 units (w 5, l 2, two fingers on one drain strip, sources at the ends), each unit its own
# diffusion: every finger then sits 0.29 um from one end of its diffusion and 2.58 um from the other, so the kit's
# stress (LOD) parameters move all units alike (with each row in one diffusion, XMU1 and XMU2 held the end fingers
# and drew 1.3 to 2.1 % less than their ratio to XMB).
# Each row's units are assigned by the pattern below: every row is a palindrome and rows r and 5-r are equal, so
# XMB, XMF, XMU0, XMU1 and XMU2 (4, 12, 8, 16, 32 units) share one centroid at the array's centre and see the same
# gradients; the unit currents then ratio 1 : 2 : 4 : 3 : 1/2 as drawn.
# =====================================================================================================
set dac_pat {
    {u2 u1 uf u2 u0 u2 u2 u0 u2 uf u1 u2}
    {u2 uf u1 u2 ib u2 u2 ib u2 u1 uf u2}
    {u1 u2 u0 u2 uf u1 u1 uf u2 u0 u2 u1}
    {u1 u2 u0 u2 uf u1 u1 uf u2 u0 u2 u1}
    {u2 uf u1 u2 ib u2 u2 ib u2 u1 uf u2}
    {u2 u1 uf u2 u0 u2 u2 u0 u2 uf u1 u2}
}
# m2 tracks over each row (offset from the row's centre): sources, the four unit drains, the diode's drain and gate
set dac_trk {vss -2.0 uf -1.2 u0 -0.4 u1 0.4 u2 1.2 ib 2.0}
set dac_p 5.17                                ;# unit pitch: the 4.87 um diffusion and 0.3 um to the next
set dac_xe [expr {5.5 * $dac_p + 2.435}]      ;# the row's diffusion ends
set dac_xr [expr {$dac_xe + 0.76}]            ;# m1 vss rail right of the array
# m3 spines right of the array carry the unit drains up to the switch row, and ib to its pin
set spine {}
foreach {net k} {ib 0 uf 1 u0 2 u1 3 u2 4} { lappend spine $net [expr {$dac_xr + 1.0 + 0.8 * $k}] }
set dac_y0 4.0 ;# centre of row 0
set dac_dy 7.4 ;# row pitch: the finger (5.9 um with its gate contacts) and a substrate tap strip between rows
for {set r 0} {$r < 6} {incr r} {
    set y [expr {$dac_y0 + $r * $dac_dy}]
    for {set c 0} {$c < 12} {incr c} {
        set x [expr {($c - 5.5) * $dac_p}]
        place dac_unit XDAC${r}_$c $x $y          ;# rows on one pitch, centred on x = 0 like the signal path
        V1 [expr {$x - 2.29}] [expr {$y - 2.0}]
        V1 [expr {$x + 2.29}] [expr {$y - 2.0}]
        V1 $x [expr {$y + [dict get $dac_trk [lindex $dac_pat $r $c]]}]
    }
    # the units' gate contacts (ib) on one m1 bar over their top heads, down to the ib track at both ends
    set xg0 [expr {-5.5 * $dac_p - 1.145}]
    H m1 [expr {$y + 2.775}] [expr {$xg0 - 0.98}] [expr {-$xg0 + 0.98}] 0.23
    foreach x [list $xg0 [expr {-$xg0}]] {
        V1x $x [expr {$y + 2.775}]
        V m2 $x [expr {$y + 2.0}] [expr {$y + 2.775}] 0.26
    }
    foreach {net dy} $dac_trk {
        set x1 [expr {$net eq "vss" ? -$dac_xe - 0.02 : $xg0 - 0.13}]
        set x2 [expr {$net eq "vss" ? $dac_xr + 0.2 : [dict get $spine $net] + 0.2}]
        H m2 [expr {$y + $dy}] $x1 $x2 0.3
        if {$net ne "vss"} { V2 [dict get $spine $net] [expr {$y + $dy}] }
    }
    V1 $dac_xr [expr {$y - 2.0}]
}
# substrate taps between the rows and at both ends, joined by an m1 vss rail at the right
set dac_xt [expr {$dac_xe + 0.96}]
for {set r 0} {$r <= 6} {incr r} { T -$dac_xt $dac_xt [expr {$dac_y0 - 3.7 + $r * $dac_dy}] }
set y_tap_top [expr {$dac_y0 - 3.7 + 6 * $dac_dy}]
V m1 $dac_xr [expr {$dac_y0 - 3.85}] [expr {$y_tap_top + 0.15}] 0.4
foreach {net x} $spine {
    V m3 $x [expr {$dac_y0 + [dict get $dac_trk $net] - 0.2}] \
        [expr {$net eq "ib" ? $dac_y0 + 5 * $dac_dy + [dict get $dac_trk ib] + 0.2 : 49.7 + [dict get {u2 -2.8 u1 -2.0 u0 -1.2 uf -0.4} $net] + 0.2}]
}

# =====================================================================================================
# Tail switches, one row (w 8 per finger, l 0.15): sources on the unit drains, drains on the boost tails th0..2
# or the flat tail tf.  XSH* and XSF* of one bit sit mirrored about XCF so tf's and th's taps are balanced.
# =====================================================================================================
set ys 49.7
set sw_trk {u2 -2.8 u1 -2.0 u0 -1.2 uf -0.4 tf 0.4 th0 1.2 th1 2.0 th2 2.8}
set ch_trk {b2p 0 b1p 1 b0p 2 vcas 3 b0q 4 b1q 5 b2q 6}  ;# gate channel above the row, index -> y
proc chy {net} { global ys ch_trk; return [expr {$ys + 5.2 + 0.8 * [dict get $ch_trk $net]}] }
set sw_dev {
    XSH2 sw_8 8 u2 th2 b2p
    XSH1 sw_4 4 u1 th1 b1p
    XSH0 sw_2 2 u0 th0 b0p
    XCF  sw_4 4 uf tf  vcas
    XSF0 sw_2 2 u0 tf  b0q
    XSF1 sw_4 4 u1 tf  b1q
    XSF2 sw_8 8 u2 tf  b2q
}
set cur -14.0
foreach {inst cell nf src drn gate} $sw_dev {
    set hw [expr {$nf * 0.24 + 0.145}]
    set x0 [expr {$cur + $hw}]
    place $cell $inst $x0 $ys                 ;# left to right in the table's order, 1.6 um between diffusions
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $src : $drn}]
        V1 [sx $x0 $nf 0.15 $k] [expr {$ys + [dict get $sw_trk $net]}]
    }
    # interleaved gate contacts: even fingers at the bottom, odd at the top; two bars and a joiner at the left
    set xg [expr {[sx $x0 $nf 0.15 0] - 0.45}]
    H m1 [expr {$ys + 4.275}] $xg [expr {[sx $x0 $nf 0.15 $nf] - 0.335}] 0.23
    H m1 [expr {$ys - 4.275}] $xg [expr {[sx $x0 $nf 0.15 $nf] - 0.335}] 0.23
    V m1 $xg [expr {$ys - 4.39}] [chy $gate] 0.23
    V1 $xg [chy $gate]
    lappend ch_x($gate) $xg
    set cur [expr {$cur + 2 * $hw + 1.6}]
}
foreach {net dy} $sw_trk {
    set x2 [expr {[string index $net 0] eq "u" ? [dict get $spine $net] + 0.2 : 13.2}]
    H m2 [expr {$ys + $dy}] -14.2 $x2 0.3
    if {[string index $net 0] eq "u"} { V2 [dict get $spine $net] [expr {$ys + $dy}] }
}

# XMC: vcas diode (gate contact on top; the generator then centres its diffusion 0.155 um low)
set xmc 24.0 ; set ymc 52.0
place mc_1 XMC $xmc $ymc                      ;# right of the switch row, under XRC: vcas stays one m3 riser
R m1 [expr {$xmc + 0.4}] [expr {$ymc + 0.6}] [expr {$xmc + 0.76}] [expr {$ymc + 1.235}]  ;# gate to drain
V12 $xmc [expr {$ymc + 1.12}]
V m1 [expr {$xmc - 0.645}] $y_tap_top [expr {$ymc + 0.5}] 0.23                            ;# source to the tap
lappend ch_x(vcas) $xmc
V2 $xmc [chy vcas]

# =====================================================================================================
# Degeneration resistors: the 14 units in two rows of 7 (pitch 1.17) mirrored about x = 0, each group under its
# sub-pair's source riser: 32P x4 | 31P x2 | 30P  (gap for tf)  30N | 31N x2 | 32N x4.  Top heads: the sub-pairs'
# sources (s3*), bottom heads: the tails th0..2.
# =====================================================================================================
set yrs [expr {$ys + 13.2}]
place rs_7 XRSP -6.11 $yrs                    ;# P units under the s32p..s30p risers
place rs_7 XRSN 6.11 $yrs                     ;# N units under the s30n..s32n risers, the mirror
set rs_s {s32p s32p s32p s32p s31p s31p s30p s30n s31n s31n s32n s32n s32n s32n}
set rs_t {th2 th2 th2 th2 th1 th1 th0 th0 th1 th1 th2 th2 th2 th2}
set rs_trk {th2 -2.05 th1 -1.4 th0 -0.75}
set th_x {th0 11.0 th1 11.8 th2 12.6}
for {set i 0} {$i < 14} {incr i} {
    set x [expr {$i < 7 ? -6.11 + ($i - 3) * 1.17 : 6.11 + ($i - 10) * 1.17}]
    V1 $x [expr {$yrs + 1.4}]
    V1 $x [expr {$yrs + [dict get $rs_trk [lindex $rs_t $i]]}]
    lappend rsx([lindex $rs_s $i]) $x
    lappend rsx([lindex $rs_t $i]) $x
}
foreach net {s32p s31p s30p s30n s31n s32n} {
    H m2 [expr {$yrs + 1.4}] [expr {[lindex $rsx($net) 0] - 0.295}] [expr {[lindex $rsx($net) end] + 0.295}] 0.3
}
foreach {net dy} $rs_trk {
    set xt [dict get $th_x $net]
    H m2 [expr {$yrs + $dy}] [expr {[lindex $rsx($net) 0] - 0.16}] [expr {$xt + 0.2}] 0.3
    V2 $xt [expr {$yrs + $dy}]
    V2 $xt [expr {$ys + [dict get $sw_trk $net]}]
    V m3 $xt [expr {$ys + [dict get $sw_trk $net]}] [expr {$yrs + $dy}]
}

# =====================================================================================================
# The boost sub-pairs, one row of 14 single fingers (w 5, l 0.15), each its own diffusion, on one pitch and in one
# orientation (source left), common centroid: XM32 and XM42 (4 fingers each) sit at mirrored slots (0 3 11 12 and
# 13 10 2 1), so each owns one end of the row and their centroids and spreads about x = 0 are equal; XM31 and XM41
# (2 each) sit mirror-symmetric in the next slots in, and XM30|XM40, one finger each, share the two centre slots.
# P fingers (gate hp) carry their gate contact on top, N fingers (gate hn) at the bottom, so one m1 bar each runs
# the whole row.  Tracks over the row, one a net.
# =====================================================================================================
set yp [expr {$yrs + 9.2}]
set bp_pat {XM32 XM42 XM42 XM32 XM31 XM41 XM30 XM40 XM41 XM31 XM42 XM32 XM32 XM42}
set bp_net {XM32 {outn s32p} XM31 {outn s31p} XM30 {outn s30p} XM42 {outp s32n} XM41 {outp s31n} XM40 {outp s30n}}
set bp_trk {outn 2.1 outp 1.5 s32p 0.9 s32n 0.3 s31p -0.3 s31n -0.9 s30p -1.5 s30n -2.1}
# each source's m3 riser down to its degeneration group (x), and the outputs' to the loads
set bp_rise {s32p -7.0 s31p -4.4 s30p -2.5 s30n 2.5 s31n 4.4 s32n 7.0 outn -15.5 outp 15.5}
set i 0
foreach inst $bp_pat {
    set x [expr {($i - 6.5) * 1.05}]
    set n [expr {[string index $inst 2] eq "3" ? "P" : "N"}]
    # one-sided gate contact: the generator shifts the finger 0.155 um off its origin; the origin undoes it
    if {$n eq "P"} { place bp_t ${inst}_$i $x [expr {$yp + 0.155}] } else { place bp_b ${inst}_$i $x [expr {$yp - 0.155}] }
    lassign [dict get $bp_net $inst] dn sn
    V1 [expr {$x - 0.22}] [expr {$yp + [dict get $bp_trk $sn]}] ; lappend bpx($sn) [expr {$x - 0.22}]
    V1 [expr {$x + 0.22}] [expr {$yp + [dict get $bp_trk $dn]}] ; lappend bpx($dn) [expr {$x + 0.22}]
    incr i
}
foreach {net dy} $bp_trk {
    set xs [lsort -real [concat $bpx($net) [dict get $bp_rise $net]]]
    H m2 [expr {$yp + $dy}] [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.26
}
foreach net {s32p s31p s30p s30n s31n s32n} {
    set x [dict get $bp_rise $net]
    V2 $x [expr {$yp + [dict get $bp_trk $net]}] ; V2 $x [expr {$yrs + 1.4}]
    V m3 $x [expr {$yrs + 1.4}] [expr {$yp + [dict get $bp_trk $net]}]
}
# gate bars: hp over the P fingers' top contacts, out to its riser on the left; hn under the N fingers', to the right
H m1 [expr {$yp + 2.775}] -8.41 [expr {6.5 * 1.05 + 0.145}] 0.23
H m1 [expr {$yp - 2.775}] [expr {-6.5 * 1.05 - 0.145}] 8.41 0.23
V12 -8.41 [expr {$yp + 2.775}]
V12 8.41 [expr {$yp - 2.775}]

# =====================================================================================================
# The flat pair, its own row over the boost row: four single fingers (w 5, l 0.3), each its own diffusion, common
# centroid A B B A (A = XM1, gate tp, drain outn; B = XM2, gate tn, drain outp), in one orientation (source left).
# Every finger sits 0.29 um from both ends of its own diffusion: drawn in one diffusion, A's end fingers needed
# 8.6 to 8.8 mV more Vgs than B's inner ones under the kit's stress (LOD) parameters, -14 mV at the output
# (code 3).  Its offset, gained 5x against the tapped signal, sets the output's.  Tracks: outn +1.6, outp +1.0,
# tf -1.6; tp and tn leave upward to the ladder at +-1.2.
# =====================================================================================================
set yf [expr {$yp + 6.6}]
set fp_p 1.2                                  ;# finger pitch: 0.88 um of diffusion and 0.32 um to the next
foreach i {0 1 2 3} dev {XM1 XM2 XM2 XM1} {
    set x [expr {($i - 1.5) * $fp_p}]
    place fp_1 ${dev}_$i $x $yf
    V1 [expr {$x - 0.295}] [expr {$yf - 1.6}]                                       ;# source: tf
    V1 [expr {$x + 0.295}] [expr {$yf + ($dev eq "XM1" ? 1.6 : 1.0)}]               ;# drain: outn or outp
}
H m2 [expr {$yf - 1.6}] [expr {-1.5 * $fp_p - 0.455}] [expr {1.5 * $fp_p - 0.135}] 0.3   ;# tf
set xb [expr {0.5 * $fp_p}] ; set xa [expr {1.5 * $fp_p}]
H m1 [expr {$yf + 2.775}] [expr {-$xb - 0.145}] [expr {$xb + 0.145}] 0.23   ;# B's gate contacts (tn), joined on m1 ...
H m1 [expr {$yf - 2.775}] [expr {-$xb - 0.145}] [expr {$xb + 0.145}] 0.23
V m1 0 [expr {$yf + 2.775}] [expr {$yf + 3.4}] 0.23         ;# ... and up to m2, then right to the tn riser
V1 0 [expr {$yf + 3.4}]
H m2 [expr {$yf + 3.4}] 0 1.2 0.26
foreach x [list -$xa $xa] {
    V1x $x [expr {$yf + 2.775}]                            ;# A's gate contacts (tp), joined on m2 over B's
    pad m1 $x [expr {$yf - 2.775}] 0.36 0.26               ;# unused lower contact: m1 to min area
}
H m2 [expr {$yf + 2.775}] -$xa $xa 0.26
V m2 -$xa [expr {$yf + 2.775}] [expr {$yf + 3.4}] 0.26
H m2 [expr {$yf + 3.4}] -$xa -1.2 0.26
foreach x {-1.2 1.2} { V2 $x [expr {$yf + 3.4}] }
H m2 [expr {$yf + 1.6}] -15.7 [expr {$xa + 0.455}] 0.3    ;# outn
H m2 [expr {$yf + 1.0}] [expr {-$xb + 0.135}] 15.7 0.3    ;# outp
V2 -15.5 [expr {$yf + 1.6}] ; V2 15.5 [expr {$yf + 1.0}]
# tf down to the switch row at the centre, between the boost row's centre fingers
V2 0 [expr {$yf - 1.6}] ; V2 0 [expr {$ys + 0.4}]
V m3 0 [expr {$ys + 0.4}] [expr {$yf - 1.6}]

# substrate taps beside the pair rows (latch-up: every n-diffusion within 15 um of a p-tap): left on the logic's
# bit-1 and bit-2 tap strips, right on an m3 vss riser from the DAC's top tap strip
T -21.2 -10.0 69.5
T 10.0 20.5 69.5
T -21.2 -10.0 77.0
T 10.0 20.5 77.0
V12 20.0 $y_tap_top ; V12 20.0 69.5 ; V12 20.0 77.0
V m3 20.0 $y_tap_top 77.0

# =====================================================================================================
# Input network, mirrored about x = 0 (P side shown; N side at -x, caps flipped): ladder XRBP|XRBN at the centre
# on cmi, XRHP next to it, XRAP outside, the tap cap XCAP and the load XRLN outside, the high-pass cap XCHP on top
# over its own riser hp.  All resistors stand on one bottom line (yb) so cmi is one straight track.
# =====================================================================================================
set yb [expr {$yf + 7.0}]
foreach s {-1 1} sfx {P N} osfx {N P} o {0 h} {
    place r_b XRB$sfx [expr {$s * 1.2}] [expr {$yb + 2.995}]    ;# the ladder's centre pair side by side on cmi
    place r_h XRH$sfx [expr {$s * 3.4}] [expr {$yb + 4.03}]     ;# next to cmi, its top head on the hp riser's branch
    place r_a XRA$sfx [expr {$s * 5.6}] [expr {$yb + 6.575}]    ;# under the high-pass cap: inp straight up on m4
    place c_a XCA$sfx [expr {$s * 12.5}] [expr {$yb + 4.0}] $o   ;# N side mirrored: plates and contacts symmetric
    place r_l XRL$osfx [expr {$s * 15.5}] [expr {$yb + 5.58}]   ;# loads at the row's ends, over their output tracks
    place c_h XCH$sfx [expr {$s * 8.0}] [expr {$yb + 20.0}] $o  ;# over its hp riser: the high-pass node short
    # cmi: bottom heads of the ladder's inner resistors and the high-pass resistors
    V1 [expr {$s * 1.2}] [expr {$yb + 1.0}]
    V1 [expr {$s * 3.4}] [expr {$yb + 1.0}]
    # tap node (tp/tn): the flat pair's riser, XRBP's top head, XRAP's bottom head, XCAP's bottom plate (entered
    # beside its MIM, which keeps unrelated m3 1.34 um away)
    V m3 [expr {$s * 1.2}] [expr {$yf + 3.4}] [expr {$yb + 3.8}]
    V12 [expr {$s * 1.2}] [expr {$yb + 3.8}]
    V2 [expr {$s * 1.2}] [expr {$yb + 1.8}]
    V1 [expr {$s * 5.6}] [expr {$yb + 1.8}]
    H m2 [expr {$yb + 1.8}] [expr {$s * 10.96}] [expr {$s * 1.0}] 0.3
    V2 [expr {$s * 10.8}] [expr {$yb + 1.8}]
    V m3 [expr {$s * 10.8}] [expr {$yb + 1.8}] [expr {$yb + 3.0}]
    # high-pass node (hp/hn): the gate bars' joiner up to XCHP's bottom plate, XRHP's top head on the way
    V m3 [expr {$s * 8.41}] [expr {$yp - $s * 2.775}] [expr {$yb + 15.2}]
    V12 [expr {$s * 3.4}] [expr {$yb + 5.9}]
    H m3 [expr {$yb + 5.9}] [expr {$s * 3.4}] [expr {$s * 8.41}] 0.4
    # input (inp/inn): XRAP's top head and XCAP's top plate up to XCHP's top plate, on m4
    V123 [expr {$s * 5.6}] [expr {$yb + 11.9}]
    V m4 [expr {$s * 5.6}] [expr {$yb + 11.9}] [expr {$yb + 15.6}] 0.6
    V m4 [expr {$s * 13.23}] [expr {$yb + 4.0}] [expr {$yb + 15.6}] 1.0   ;# over XCAP's top plate (the generator puts it 0.73 um off centre, outward here)
    # output: the pair row's drain track out to the load's bottom head
    set yo [expr {$s < 0 ? $yp + 2.1 : $yp + 1.5}]
    V2 [expr {$s * 15.5}] $yo
    V m3 [expr {$s * 15.5}] $yo [expr {$yb + 1.2}]
    V12 [expr {$s * 15.5}] [expr {$yb + 1.2}]
    # vdd: the load's top head
    V1 [expr {$s * 15.5}] [expr {$yb + 9.9}]
}
H m2 [expr {$yb + 1.0}] -3.56 3.56 0.3        ;# cmi
H m2 [expr {$yb + 9.9}] -31.4 24.2 0.6        ;# vdd rail

# XRC: vcas bias resistor, top head on the vdd rail, bottom head on the vcas spine (x = 24)
place r_c XRC $xmc [expr {$yb + 9.9 - 10.0}]  ;# top head on the vdd rail, bottom head over XMC
V1 $xmc [expr {$yb + 9.9}]
V12 $xmc [expr {$yb - 10.1}]
V m3 $xmc [expr {$ymc + 1.12}] [expr {$yb - 10.1}]   ;# vcas: XMC up to XRC's bottom head

# =====================================================================================================
# Bit logic: per bit i a row of three inverters I (b -> bn), B (bn -> bp, from vcas), Q (bp -> bq, from vcas);
# NMOS over a tap strip, PMOS in its own n-tap ring above, vdd rail on top.  bp and bq drop on m3 to the channel.
# =====================================================================================================
set xI -29.5 ; set xB -26.0 ; set xQ -22.5
foreach i {0 1 2} {
    set yl [expr {62.0 + 7.5 * $i}]
    set yn [expr {$yl + 1.355}]    ;# NMOS cell origin: diffusion centre at yl + 1.2
    set yq [expr {$yl + 4.32}]     ;# PMOS cell origin: diffusion centre at yl + 4.5
    T -32.4 -21.2 $yl
    H m1 [expr {$yl + 6.75}] -31.4 -21.2 0.3
    foreach c {I B Q} x [list $xI $xB $xQ] {
        place inv_n X${c}N$i $x $yn             ;# NMOS on the tap strip
        place inv_p X${c}P$i $x $yq             ;# PMOS above it, gates joined on one m1 line
        V m1 [expr {$x - 0.22}] $yl [expr {$yn - 0.1}] 0.23                    ;# NMOS source to the tap
        V m1 $x [expr {$yn + 0.33}] [expr {$yq - 0.64}] 0.29                   ;# gates joined
        V m1 [expr {$x + 0.6}] [expr {$yq + 1.04}] [expr {$yl + 6.75}] 0.3      ;# n-tap ring to vdd
        V1 [expr {$x + 0.22}] [expr {$yl + 1.2}]                                ;# drains joined on m2
        V1 [expr {$x + 0.22}] [expr {$yl + 4.2}]
        V m2 [expr {$x + 0.22}] [expr {$yl + 1.2}] [expr {$yl + 4.2}] 0.26
    }
    V m1 [expr {$xI - 0.22}] [expr {$yq + 0.5}] [expr {$yl + 6.75}] 0.23       ;# XIP's source to vdd
    foreach x [list $xB $xQ] { V1 [expr {$x - 0.22}] [expr {$yl + 4.8}] }       ;# XBP, XQP sources on vcas
    H m2 [expr {$yl + 4.8}] -28.0 [expr {$xQ - 0.09}] 0.26
    V2 -27.8 [expr {$yl + 4.8}]
    # bn: I's drains to B's gate; bp: B's drains to Q's gate; gate vias on a stub left of the gate line
    foreach {xd xg y} [list $xI $xB 2.4 $xB $xQ 3.2] {
        R m1 [expr {$xg - 0.63}] [expr {$yl + $y - 0.16}] $xg [expr {$yl + $y + 0.16}]
        V1 [expr {$xg - 0.5}] [expr {$yl + $y}]
        H m2 [expr {$yl + $y}] [expr {$xd + 0.22}] [expr {$xg - 0.5}] 0.26
    }
    set xbp [expr {$xB + 1.0 + 0.8 * $i}]
    set xbq [expr {$xQ + 1.0 + 0.8 * $i}]
    V2 $xbp [expr {$yl + 3.2}]
    H m2 [expr {$yl + 2.0}] [expr {$xQ + 0.22}] [expr {$xbq + 0.2}] 0.26
    V2 $xbq [expr {$yl + 2.0}]
    V m3 $xbp [chy b${i}p] [expr {$yl + 3.2}]
    V m3 $xbq [chy b${i}q] [expr {$yl + 2.0}]
    V2 $xbp [chy b${i}p] ; lappend ch_x(b${i}p) $xbp
    V2 $xbq [chy b${i}q] ; lappend ch_x(b${i}q) $xbq
    V12 -31.2 [expr {$yl + 6.75}]
    V12 -32.2 $yl
    L b$i m1 $xI [expr {$yl + 2.6}]
}
lappend ch_x(vcas) -27.8
V2 -27.8 [chy vcas]
V m3 -27.8 [chy vcas] [expr {62.0 + 15.0 + 4.8}]
V m3 -31.2 [expr {62.0 + 6.75}] [expr {$yb + 9.9}]
V2 -31.2 [expr {$yb + 9.9}]
H m1 $y_tap_top -32.4 -$dac_xt 0.3     ;# the logic's vss riser onto the DAC's top tap strip, in metal
V12 -32.2 $y_tap_top
V m3 -32.2 $y_tap_top [expr {62.0 + 15.0}]
# the channel's tracks, each from its leftmost to its rightmost via
foreach {net idx} $ch_trk {
    set xs [lsort -real $ch_x($net)]
    H m2 [chy $net] [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.3
}

# =====================================================================================================
# Ports, labelled on metal
# =====================================================================================================
L inp m4 -13.23 [expr {$yb + 10.0}]
L inn m4 13.23 [expr {$yb + 10.0}]
L outn m3 -15.5 [expr {$yp + 4.0}]
L outp m3 15.5 [expr {$yp + 4.0}]
L ib m3 [dict get $spine ib] [expr {$dac_y0 + 2 * $dac_dy}]
L vdd m2 0.0 [expr {$yb + 9.9}]
L vss m1 $dac_xr [expr {$dac_y0 + 2 * $dac_dy + 3.7}]

select top cell
puts "FFE_BBOX [box values]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
