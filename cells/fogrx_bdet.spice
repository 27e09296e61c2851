* fogrx_bdet: bottom detector on the ffe output. It reports the long-run (low-frequency) level of
* |v(inp) - v(inn)|, not the equaliser's overshoot, as one voltage vsw for the limiter's stage-3 swing loop.
*
* vsw (private between fogrx_bdet and fogrx_la; the same text heads both files):
*   vsw = Vb - Vgs_f + D(r x Lrun), where
*     Lrun  = the ffe output's long-run differential level in Vppd (the flat level after a run of equal bits);
*     r     = 0.765, the bottom detector's input divider (resistor ratio);
*     D(x)  = the held peak, per side, of one detector chain: 1-2 UI low-pass, AC coupling onto Vg, preamp of gain
*             ~3 at that fixed DC point, AC coupling onto Vb, max follower holding on 1 pF; monotonic, compressing
*             above ~0.5 Vppd of x; the chain is the same, device for device, in both cells;
*     Vb    = vdd x 50/90 (1.00 V at 1.8 V), Vg = vdd x 65/90, from resistor chains of the same ratios in both cells;
*     Vgs_f = gate-source voltage of the max followers at Irel = 4 uA (same devices and current in both cells).
*   The la drives the same chain on its own output, divider 0.90, to vsw: D(0.90 A) = D(0.765 Lrun), so its
*   output swing A = (0.765/0.90) Lrun = 0.85 Lrun whatever the shape of D, and neither cell's CM enters.
*   vsw rises with the level: ~0.31 V with no data, 0.33 V at 100 mVppd, 0.41 V at 300, 0.58 V at 700 (tt).
*
* How it sees the long-run level and not the overshoot:
*   1. Rs/Rsh divide the differential signal by 0.765 (Rsh across the pair carries no common-mode current, so the
*      ffe sees ~89 kohm differential and no DC load); with the preamp's output pole (~1.6 ns) the chain low-passes
*      at 1-2 UI: a short overshoot is averaged away, a run of >= 4 equal bits reaches its level.
*   2. Input AC coupling onto Vg (corner 0.75 MHz) puts the preamp at the same DC point as the la's copy, so both
*      compress alike; output AC coupling onto Vb makes the reference a resistor ratio of vdd.
*   3. Two followers with a common source hold max(ap, an) on Ch: the held peak is the level of the long runs,
*      not the average over short ones. Release by Irel/Ch = 4 mV/ns, then a 15 ns RC to vsw sets attack and
*      release (about 55 and 65 ns for 100 <-> 300 mVppd, inside 20 UI..100 ns); the RC passes the mean unchanged,
*      so the la's copy, which has none, still compares like with like.
* Current at tt: 50 uA ib diode + 40 uA preamp + 20 uA references + 4 uA hold = 0.11 mA (budget 0.2 mA).
.subckt fogrx_bdet inp inn vsw ib vdd vss

* bias: ib (50 uA from fogrx_bias) into a diode; copies for the preamp tails and the hold-cap release
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 50 uA diode, Vgs ~0.75 V, inside the 0.3..1.4 V compliance
XMB1 pk ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Irel = 4 uA (long L): release slew Irel/Ch = 4 mV/ns, attack tau nVt/slew ~10 ns

* input divider (identical to the la's copy except Rs, Rsh: same 8 kohm Thevenin)
XRS1 inp xp vss sky130_fd_pr__res_high_po_0p35 l=9.547 $ Rs 10.46 kohm: with Rsh gives 0.765 and 8 kohm Thevenin
XRS2 inn xn vss sky130_fd_pr__res_high_po_0p35 l=9.547 $ Rs 10.46 kohm, matched to XRS1
XRSH xp xn vss sky130_fd_pr__res_high_po_0p35 l=67.47 $ Rsh 68.1 kohm across: 34k/(34k+10.46k) = 0.765; no CM current, no DC load

* input AC coupling onto Vg: the preamp works at the same DC point here and in the la's copy, whatever the
* ffe's CM (1.2..1.4 V) or the la's (1.45 V), so both compress alike at large levels
XCI1 xp gp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 400 fF: >> ~25 fF preamp input, loss ~6 %, same in the la
XCI2 xn gn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 400 fF, matched to XCI1
XRG1 gp vg vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ 500 kohm to Vg: HP corner 0.75 MHz
XRG2 gn vg vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ 500 kohm, matched to XRG1

* preamp: degenerated NMOS pair, gain ~3, linear to +-0.34 V in; lifts the level clear of the followers'
* soft region (n Vt ln2 ~25 mV, where both followers share the current)
XMA1 yn gp sa1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm ~0.35 mS at 20 uA (weak inversion); short L keeps the ffe's load small
XMA2 yp gn sa2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMA1
XRD sa1 sa2 vss sky130_fd_pr__res_high_po_0p35 l=11.09 $ 12 kohm degeneration: gain 25k/(6k+1/gm), full switch at ~0.34 V
XMA3 sa1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail half (W 4/10 of the diode)
XMA4 sa2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail half, matched to XMA3
XRA1 vdd yp vss sky130_fd_pr__res_high_po_0p35 l=39.236 $ 40 kohm load: gain ~3.5, CM 1.0 V; its pole (40k x ~40 fF = 1.6 ns) is the ~2 UI low-pass
XRA2 vdd yn vss sky130_fd_pr__res_high_po_0p35 l=39.236 $ 40 kohm load, matched to XRA1

* AC coupling onto Vb (so neither CM nor preamp offset enters vsw)
XCC1 yp ap sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 400 fF: >> 30 fF at ap (follower gate + Rb), loss ~7 %, same in the la
XCC2 yn an sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 400 fF, matched to XCC1
XRB1 ap vb vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ Rb 500 kohm: HP corner 1/(2pi 500k 0.43p) = 0.75 MHz, far below a 7-bit run
XRB2 an vb vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ Rb 500 kohm, matched to XRB1

* references: Vg = vdd x 65/90 (1.30 V), Vb = vdd x 50/90 (1.00 V), 20 uA; decoupled (the Rg and Rb currents
* of the two sides are antiphase, so they barely move); the la's chain has the same ratios
XRV1 vdd vg vss sky130_fd_pr__res_high_po_0p35 l=24.16 $ 25 kohm top: Vg = 1.30 V at 1.8 V
XRV3 vg vb vss sky130_fd_pr__res_high_po_0p35 l=14.107 $ 15 kohm: Vb = 1.00 V at 1.8 V
XCG vg vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF decoupling of Vg
XRV2 vb vss vss sky130_fd_pr__res_high_po_0p35 l=49.288 $ 50 kohm bottom
XCV vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF decoupling: Vb impedance 40k||50k = 22k, corner 7 MHz

* peak (max) follower and hold on pk, then a 30 ns RC to vsw (sets attack/release; the mean of pk passes unchanged,
* so the la's copy, which has no RC, still compares like with like)
XMF1 vdd ap pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak-inversion follower (W/L 16): soft region only n Vt ln2; pk ~ Vb - 0.69 V, inside the la error amp's input range
XMF2 vdd an pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMF1; the higher of ap/an charges Ch
XCH pk vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ Ch 1 pF: with 4 uA, 4 mV/ns release, same as the la's copy
XRF pk vsw vss sky130_fd_pr__res_high_po_0p35 l=49.288 $ 50 kohm: with CF, tau 15 ns: release ~60 ns, inside 20 UI..100 ns
XCF vsw vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 300 fF: also makes vsw a quiet reference for the la's error amplifier

* wire loads
CW1 xp vss 2f $ wire load
CW2 xn vss 2f $ wire load
CW3 ap vss 2f $ wire load
CW4 an vss 2f $ wire load
CW5 vb vss 2f $ wire load
CW6 yp vss 2f $ wire load
CW7 yn vss 2f $ wire load
CW8 sa1 vss 2f $ wire load
CW9 sa2 vss 2f $ wire load
CW10 pk vss 2f $ wire load
CW11 gp vss 2f $ wire load
CW12 gn vss 2f $ wire load
CW13 vg vss 2f $ wire load
.ends fogrx_bdet
