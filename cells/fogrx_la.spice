* fogrx_la: three-stage limiting amplifier with its swing loop
.subckt fogrx_la inp inn outp outn vsw ib vdd vss

* ---- bias: ib (50 uA from fogrx_bias) into a diode; 5 um fingers on the diode and tails, so their ratios hold
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 50 uA diode, Vgs ~0.75 V, inside the 0.3..1.4 V compliance
XMT1 s1 ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ stage-1 tail 0.59 mA (x12): gm of the pair for 13.9 dB into 1.57 kohm
XMT2 s2 ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ stage-2 tail 0.58 mA (x12), same as stage 1
XMT3 st ib vss vss sky130_fd_pr__nfet_01v8 w=260 l=0.5 nf=52 ad=37.7 as=39.15 pd=275.08 ps=285.66 $ stage-3 total I0 = 1.2 mA (x26 at its lower Vds): I0 x R3 / 2 = 0.35 V sets CM 1.45 V
XMK s3 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 19 uA keep-alive in the stage-3 pair: s3 never floats (22 mVppd floor), constant, so CM unchanged
XMB1 pk ib vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1.7 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ release current 7.6 uA (long L): 7.4 mV/ns on Ch, as in the bottom detector
XMB2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8.4 uA for the error amplifier's PMOS bias

* ---- stage 1: input from the ffe (CM 1.27 to 1.58 V); non-inverting (inp's drain is o1n)
XM11 o1n inp s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.17 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ gm 3.8 mS at 0.29 mA; L 0.17 not 0.15: the 0.15 bin's ro (3 kohm at ff) cost 2 dB a stage hot at ff
XM12 o1p inn s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.17 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to XM11
XR11 vdd o1p vss sky130_fd_pr__res_high_po_1p41 l=5.6 $ 1.57 kohm: 13.9 dB at tt and ss; CM 1.34 V (1.17 V at ss); 1.48 GHz at ss with stage 2's input
XR12 vdd o1n vss sky130_fd_pr__res_high_po_1p41 l=5.6 $ 1.57 kohm, matched to XR11

* ---- stage 2: same as stage 1 (input CM 1.17 to 1.50 V)
XM21 o2n o1p s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.17 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same pair as stage 1; s2 0.31 V at ss keeps its tail saturated
XM22 o2p o1n s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.17 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to XM21
XR21 vdd o2p vss sky130_fd_pr__res_high_po_1p41 l=5.6 $ 1.57 kohm: 13.9 dB at tt; its limited swing (0.9 V) fully switches stage 3
XR22 vdd o2n vss sky130_fd_pr__res_high_po_1p41 l=5.6 $ 1.57 kohm, matched to XR21

* ---- stage 3: switching pair on the steered current It; CM sinks carry I0 - It, half on each output
XM31 outn o2p s3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ wide: -1.0 dB at the small It (0.23 mA) of a 270 mVppd output; switches fully on stage 2's swing
XM32 outp o2n s3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to XM31
XMC1 s3 vctl st vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ steering: It to the pair as vctl rises toward vb; lvt, so st (0.18 to 0.34 V) leaves the tail saturated
XMC2 outp vb st vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ CM sink: half of XMC1, so It + Ic = I0 and the CM stays put
XMC3 outn vb st vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ CM sink, matched to XMC2 (equal current into both outputs)
XR31 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.324 $ R3 583 ohm: CM = vdd - 0.35 V; stage 3 5.4 GHz at tt
XR32 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.324 $ R3, matched to XR31

* ---- copy of the bottom detector on the output: the same chain, device for device, but Rs and Rsh
* (divider 0.8466 at the bottom detector's 8 kohm Thevenin): a change there must be made here too
XRS1 outp dxp vss sky130_fd_pr__res_high_po_0p35 l=8.529 $ Rs 9.45 kohm = 8k/0.8466: divider 0.8466 (alpha 0.765/0.8466 = 0.904) at 8 kohm Thevenin
XRS2 outn dxn vss sky130_fd_pr__res_high_po_0p35 l=8.529 $ Rs 9.45 kohm, matched to XRS1
XRSH dxp dxn vss sky130_fd_pr__res_high_po_0p35 l=103.90 $ Rsh 104.3 kohm = 16k/(1-0.8466) across: 52.2k/(52.2k+9.45k) = 0.8466, no CM current
XCI1 dxp dgp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 0.41 pF input AC coupling, same as the bottom detector's
XCI2 dxn dgn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 0.41 pF, matched to XCI1
XRG1 dgp vg vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ 500 kohm to Vg, same as the bottom detector's
XRG2 dgn vg vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ 500 kohm, matched to XRG1
XMA1 dyn dgp dsa1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ preamp pair, same as the bottom detector's
XMA2 dyp dgn dsa2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMA1
XRD dsa1 dsa2 vss sky130_fd_pr__res_high_po_0p35 l=3.5 $ 4.45 kohm degeneration, same as the bottom detector's (gain 6.0)
XMA3 dsa1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 19 uA tail half, same as the bottom detector's
XMA4 dsa2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 19 uA tail half
XRA1 vdd dyp vss sky130_fd_pr__res_high_po_0p35 l=39.236 $ 40 kohm load, same as the bottom detector's
XRA2 vdd dyn vss sky130_fd_pr__res_high_po_0p35 l=39.236 $ 40 kohm load
XCC1 dyp dap sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 0.41 pF AC coupling, same as the bottom detector's
XCC2 dyn dan sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 0.41 pF, matched to XCC1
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

* ---- error amplifier: PMOS lvt pair, mirror, NMOS common-source stage; a Miller integrator. pk above vsw pulls
* vctl down (less It, less swing). A follower clamps vctl just below the steering threshold, so with no data
* the loop waits there and starts in its linear range.
XMP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS bias diode at 8.4 uA; L=2 (as all the error amplifier's sources) for low CLM, so the copies match
XMP1 ota pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail half 8.4 uA: slew 8.4 uA / Cm = 4.2 mV/ns
XMP5 otb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail half 8.4 uA, matched to XMP1
XRDG ota otb vss sky130_fd_pr__res_high_po_0p35 l=1.042 $ 2 kohm degeneration: Gm 70 uS at tt, linear over about +-60 mV; larger errors slew
XMP2 om pk ota ota sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own-detector input (diode side); lvt and W/L 8 so it stays saturated with inputs at 0.3 to 0.7 V
XMP3 o1 vsw otb otb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vsw input, matched to XMP2
XMN1 om om vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror load at 8.4 uA: Vgs 0.7 V leaves the input pair saturated; L=2 for gain and low CLM
XMN2 o1 om vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XMN1
XMN3 vctl o1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ second stage: 2x XMN1 at 2x its current (17 uA), no systematic offset
XMP4 vctl pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second-stage load, 2x the tail half: vctl up to 1.5 V
XCM vctl oz sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ Cm 2 pF Miller
XRZ oz o1 vss sky130_fd_pr__res_high_po_0p35 l=9.083 $ Rz 10 kohm: LHP zero at 1/(Cm (Rz - 1/gm3)), 14 MHz at tt, against the held peak's pole
XMCL vdd vg vctl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamp: vctl >= vg - Vgs, below where XMC1 starts to take current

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
