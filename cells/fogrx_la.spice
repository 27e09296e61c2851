* fogrx_la: three-stage CML limiting amplifier between the ffe and the samplers. Stages 1 and 2 are fixed
* resistor-loaded NMOS pairs (about 14 dB each at tt, >= 11.8 dB at every corner and crossing); stage 3 is a pair
* whose tail current is steered, at constant total current, between the switching pair and two equal current
* sinks on its own outputs: its differential
* swing (2 x It x R3) changes while its output CM (vdd - I0 x R3 / 2, about 1.45 V) does not. A loop sets the
* steering so that a detector on the la's own output, a copy of the bottom detector's, equals vsw.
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
*   The la drives the same chain on its own output, divider 0.8466, to vsw: D(0.8466 A) = D(0.765 Lrun), so its
*   output swing A = (0.765/0.8466) Lrun = 0.904 Lrun whatever the shape of D, and neither cell's CM enters.
*   alpha = 0.904 (was 0.85 with a 0.90 divider) is chosen by the model's eye sweep over boost codes (design
*   review L2; docs/design-notes.md, "alpha chosen by the model's eye sweep"): the boost search then holds at
*   code 3 at tt and ss and code 4 at ff, each corner's widest eye or within 2 % of it.
*   vsw rises with the level: ~0.31 V with no data, 0.33 V at 100 mVppd, 0.41 V at 300, 0.58 V at 700 (tt).
*
* The loop is referenced to the output's own CM: the copy detector is AC-coupled, so neither the la's CM (1.45 V)
* nor the ffe's (1.2 to 1.4 V) enters the comparison. A two-stage error amplifier integrates pk - vsw on its
* Miller capacitor into vctl; the steering pair moves It from 20 uA (keep-alive) to ~I0: the output follows
* alpha x Lrun from ~50 mVppd (clamp) to ~1.1 Vppd. Figures measured with the 0.90 divider (alpha 0.85), not
* re-measured at 0.8466 except where docs/design-notes.md says so: alpha 0.84..0.86 for 85 to 600 mVppd out at
* tt/ss/ff, >= 0.82 at 0.9 to 1.1 Vppd out (ss).
* Current at tt: 0.6 + 0.6 + 1.2 mA stages, 50 uA ib diode, 40 uA preamp, 40 uA error amp, 30 uA references:
* 2.54 mA (budget 4.5 mA).
.subckt fogrx_la inp inn outp outn vsw ib vdd vss

* ---- bias: ib (50 uA from fogrx_bias) into a diode; 5 um fingers everywhere so the ratios hold
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 50 uA diode, Vgs ~0.75 V, inside the 0.3..1.4 V compliance
XMT1 s1 ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ stage-1 tail 0.6 mA (x12): gm of the pair for ~14 dB into 1.57 kohm
XMT2 s2 ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ stage-2 tail 0.6 mA (x12), same as stage 1
XMT3 st ib vss vss sky130_fd_pr__nfet_01v8 w=260 l=0.5 nf=52 ad=37.7 as=39.15 pd=275.08 ps=285.66 $ stage-3 total I0 = 1.2 mA (x26 at its lower Vds): I0 x R3 / 2 = 0.35 V sets CM 1.45 V
XMK s3 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA keep-alive in the stage-3 pair: s3 never floats (23 mVppd floor), constant, so CM unchanged
XMB1 pk ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Irel = 4 uA (long L): release slew Irel/Ch = 4 mV/ns, attack tau nVt/slew ~10 ns
XMB2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA for the error amplifier's PMOS bias

* ---- stage 1: input from the ffe (CM 1.2 to 1.4 V); non-inverting (inp's drain is o1n)
XM11 o1n inp s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.17 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ gm ~3 mS at 0.3 mA, Cgg ~17 fF (the ffe's load); L 0.17 not 0.15: the 0.15 bin's ro (3 kohm at ff) cost 2 dB a stage hot at ff
XM12 o1p inn s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.17 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to XM11
XR11 vdd o1p vss sky130_fd_pr__res_high_po_1p41 l=5.6 $ 1.57 kohm: gain ~5 (13.9 dB) at tt, >= 11.8 dB at the hot low-R crossings; CM 1.34 V (1.17 V at ss); pole >= 1.6 GHz at ss with stage 2's input
XR12 vdd o1n vss sky130_fd_pr__res_high_po_1p41 l=5.6 $ 1.57 kohm, matched to XR11

* ---- stage 2: same as stage 1 (input CM 1.38 V)
XM21 o2n o1p s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.17 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same pair as stage 1: gain ~5, loads stage 1 with ~28 fF; s2 >= 0.3 V at ss keeps its tail saturated
XM22 o2p o1n s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.17 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to XM21
XR21 vdd o2p vss sky130_fd_pr__res_high_po_1p41 l=5.6 $ 1.57 kohm: gain ~5; 0.94 V limited swing fully switches stage 3
XR22 vdd o2n vss sky130_fd_pr__res_high_po_1p41 l=5.6 $ 1.57 kohm, matched to XR21

* ---- stage 3: switching pair on the steered current It; CM sinks carry I0 - It, half on each output
XM31 outn o2p s3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ wide: its gain at the small It of a 300 mVppd output (~0.25 mA) is ~0 dB; switches fully on 0.94 V
XM32 outp o2n s3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to XM31
XMC1 s3 vctl st vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ lvt keeps st ~0.3 V above the tail with vb = 1 V; steering: It to the pair as vctl rises above vb (gm ~8 mS, 0.2 V steers all)
XMC2 outp vb st vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ CM sink: half of XMC1, so It + Ic = I0 and the CM stays put
XMC3 outn vb st vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ CM sink, matched to XMC2 (equal current into both outputs)
XR31 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.324 $ R3 583 ohm: CM = vdd - 0.35 V; pole with 50 fF load ~5.5 GHz
XR32 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.324 $ R3, matched to XR31

* ---- copy of the bottom detector on the output: the same chain, device for device, but Rs, Rsh (divider 0.8466,
* same 8 kohm Thevenin as the bottom detector's 0.765). R = 994.9 ohm/um x l + 963 ohm (0p35, from this kit's
* lengths used in both cells); divider r = (Rsh/2)/(Rsh/2 + Rs), Thevenin Rs r = 8 kohm, so Rs = 8k/r, Rsh = 16k/(1-r)
XRS1 outp dxp vss sky130_fd_pr__res_high_po_0p35 l=8.529 $ Rs 9.45 kohm = 8k/0.8466: divider 0.8466 (alpha 0.765/0.8466 = 0.904, k = 1.13 on the limiter's power: code 3 tt/ss, 4 ff) at 8 kohm Thevenin
XRS2 outn dxn vss sky130_fd_pr__res_high_po_0p35 l=8.529 $ Rs 9.45 kohm, matched to XRS1
XRSH dxp dxn vss sky130_fd_pr__res_high_po_0p35 l=103.90 $ Rsh 104.3 kohm = 16k/(1-0.8466) across: 52.2k/(52.2k+9.45k) = 0.8466, no CM current
XCI1 dxp dgp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 400 fF input AC coupling, same as the bottom detector's
XCI2 dxn dgn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 400 fF, matched to XCI1
XRG1 dgp vg vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ 500 kohm to Vg, same as the bottom detector's
XRG2 dgn vg vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ 500 kohm, matched to XRG1
XMA1 dyn dgp dsa1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ preamp pair, same as the bottom detector's
XMA2 dyp dgn dsa2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMA1
XRD dsa1 dsa2 vss sky130_fd_pr__res_high_po_0p35 l=11.09 $ 12 kohm degeneration, same as the bottom detector's
XMA3 dsa1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail half, same as the bottom detector's
XMA4 dsa2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail half
XRA1 vdd dyp vss sky130_fd_pr__res_high_po_0p35 l=39.236 $ 40 kohm load, same as the bottom detector's
XRA2 vdd dyn vss sky130_fd_pr__res_high_po_0p35 l=39.236 $ 40 kohm load
XCC1 dyp dap sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 400 fF AC coupling, same as the bottom detector's
XCC2 dyn dan sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 400 fF, matched to XCC1
XRB1 dap vb vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ Rb 500 kohm: HP corner 0.75 MHz, same as the bottom detector's
XRB2 dan vb vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ Rb 500 kohm, matched to XRB1
XRV1 vdd vc vss sky130_fd_pr__res_high_po_0p35 l=14.107 $ 15 kohm: vc ~1.5 V for the clamp
XRV4 vc vg vss sky130_fd_pr__res_high_po_0p35 l=9.083 $ 10 kohm: Vg = vdd x 65/90 as in the bottom detector (15k + 10k = its 25k)
XRV3 vg vb vss sky130_fd_pr__res_high_po_0p35 l=14.107 $ 15 kohm: Vb = vdd x 50/90 as in the bottom detector
XCG vg vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF decoupling of Vg
XRV2 vb vss vss sky130_fd_pr__res_high_po_0p35 l=49.288 $ 50 kohm bottom
XCV vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF: holds Vb (also the steering reference) against the CM sinks' gate kick
XMF1 vdd dap pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ peak follower, same as the bottom detector's
XMF2 vdd dan pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMF1
XCH pk vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ Ch 1 pF, same as the bottom detector's (same droop on the same data)

* ---- error amplifier: degenerated PMOS-lvt pair (Gm ~60 uS, linear over +-0.25 V, so a large error slews at
* 10 uA/Cm), mirror, NMOS common-source second stage; Miller-compensated integrator. pk above vsw pulls vctl
* down (less It, less swing). A follower clamps vctl just below the steering threshold, so with no data the
* loop waits there instead of at the rail and starts in its linear range.
XMP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS bias diode at 10 uA; L=2 (as all the error amplifier's sources) for low CLM, so the copies match
XMP1 ota pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail half 10 uA: slew 10 uA / Cm = 5 mV/ns
XMP5 otb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail half 10 uA, matched to XMP1
XRDG ota otb vss sky130_fd_pr__res_high_po_0p35 l=1.042 $ 2 kohm degeneration: Gm = 2/(2k + 2/gm) ~0.2 mS; linear over +-60 mV, larger errors slew at 10 uA / Cm
XMP2 om pk ota ota sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own-detector input (diode side); lvt and W/L 8 so it stays saturated with inputs at ~0.3..0.7 V
XMP3 o1 vsw otb otb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vsw input, matched to XMP2
XMN1 om om vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror load at 10 uA: Vgs ~0.7 V leaves the input pair saturated; L=2 for gain and low CLM
XMN2 o1 om vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XMN1
XMN3 vctl o1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ second stage: 2x XMN1 at 2x its current (20 uA), no systematic offset
XMP4 vctl pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second-stage load 20 uA (2x the tail half): vctl up to ~1.5 V
XCM vctl oz sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ Cm 2 pF Miller: Gm/Cm with the loop's gain puts unity gain at ~5..15 MHz over corners and levels
XRZ oz o1 vss sky130_fd_pr__res_high_po_0p35 l=9.083 $ Rz 10 kohm: LHP zero at 1/(Cm (Rz - 1/gm3)) ~12 MHz, cancels the held peak's pole
XMCL vdd vg vctl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamp: vctl >= vg - Vgs ~0.5..0.6 V, below where XMC1 starts to take current at every corner (0.65..0.8 V)

* ---- wire loads
CW01 o1p vss 2f $ wire load
CW02 o1n vss 2f $ wire load
CW03 o2p vss 2f $ wire load
CW04 o2n vss 2f $ wire load
CW05 s1 vss 2f $ wire load
CW06 s2 vss 2f $ wire load
CW07 s3 vss 2f $ wire load
CW08 st vss 2f $ wire load
CW09 dxp vss 2f $ wire load
CW10 dxn vss 2f $ wire load
CW11 dap vss 2f $ wire load
CW12 dan vss 2f $ wire load
CW13 vb vss 2f $ wire load
CW14 pk vss 2f $ wire load
CW15 pb vss 2f $ wire load
CW16 ota vss 2f $ wire load
CW24 otb vss 2f $ wire load
CW25 vc vss 2f $ wire load
CW26 dgp vss 2f $ wire load
CW27 dgn vss 2f $ wire load
CW28 vg vss 2f $ wire load
CW29 oz vss 2f $ wire load
CW17 om vss 2f $ wire load
CW19 o1 vss 2f $ wire load
CW20 dyp vss 2f $ wire load
CW21 dyn vss 2f $ wire load
CW22 dsa1 vss 2f $ wire load
CW23 dsa2 vss 2f $ wire load
CW18 vctl vss 2f $ wire load
.ends fogrx_la
