* fogrx_bdet: bottom detector of the equaliser output
.subckt fogrx_bdet inp inn vsw ib vdd vss
* The chain from the divider to the held peak is repeated device for device in fogrx_la, which compares its own
* output against vsw through it: a change here must be made there too.

* bias
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 50 uA diode, Vgs 0.75 V
XMB1 pk ib vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1.7 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ release 7.6 uA (long L): 7.4 mV/ns on Ch, 1.66x with the preamp's gain, so the droop referred to the input is unchanged

* input divider 0.765 at 8 kohm Thevenin
XRS1 inp xp vss sky130_fd_pr__res_high_po_0p35 l=9.547 $ Rs 10.46 kohm
XRS2 inn xn vss sky130_fd_pr__res_high_po_0p35 l=9.547 $ = XRS1
XRSH xp xn vss sky130_fd_pr__res_high_po_0p35 l=67.47 $ Rsh 68.1 kohm across the pair: no DC load on the ffe, 89 kohm differential

* input coupling onto vg, so the preamp runs at the same DC point as the la's copy whatever the ffe's CM
XCI1 xp gp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 0.41 pF: 5 % loss into the preamp's gates
XCI2 xn gn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ = XCI1
XRG1 gp vg vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ 500 kohm: 0.75 MHz high-pass, far below a 7-bit run
XRG2 gn vg vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ = XRG1

* preamp: lifts the level clear of the followers' soft region; its output pole (220 MHz at tt) drops the overshoot.
* Its gain is also the chain's slope against the la's loop offset (about 1.7 mV at ff, 125 C, 1.71 V).
XMA1 yn gp sa1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm 0.31 mS at 19 uA; short L, small load on the ffe
XMA2 yp gn sa2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ = XMA1
XRD sa1 sa2 vss sky130_fd_pr__res_high_po_0p35 l=3.5 $ 4.45 kohm degeneration: gain 6.0 (5.3 hot at 1.71 V) against 3.6 at 12 kohm; 17 % under linear at 0.2 V in, still rising at 0.4 V
XMA3 sa1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail half, 19 uA
XMA4 sa2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ = XMA3
XRA1 vdd yp vss sky130_fd_pr__res_high_po_0p35 l=39.236 $ 40 kohm load: CM 1.06 V at tt
XRA2 vdd yn vss sky130_fd_pr__res_high_po_0p35 l=39.236 $ = XRA1

* output coupling onto vb: neither CM nor the preamp's offset reaches vsw
XCC1 yp ap sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 0.41 pF: 4 % loss into the follower's gate
XCC2 yn an sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ = XCC1
XRB1 ap vb vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ 500 kohm: 0.75 MHz high-pass
XRB2 an vb vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ = XRB1

* references vg = vdd 65/90, vb = vdd 50/90, the same ratios as in the la
XRV1 vdd vg vss sky130_fd_pr__res_high_po_0p35 l=24.16 $ 25 kohm
XRV3 vg vb vss sky130_fd_pr__res_high_po_0p35 l=14.107 $ 15 kohm
XCG vg vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XRV2 vb vss vss sky130_fd_pr__res_high_po_0p35 l=49.288 $ 50 kohm: 20 uA down the chain at tt
XCV vb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF: 7 MHz against vb's 22 kohm

* max follower holding on Ch, then the RC that sets attack and release; the RC passes the mean of pk unchanged,
* so the la's copy, which has none, still compares like with like
XMF1 vdd ap pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 16, weak inversion: pk = vb - 0.69 V at tt
XMF2 vdd an pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ = XMF1: the higher of ap, an charges Ch
XCH pk vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ Ch 1 pF, as in the la's copy
XRF pk vsw vss sky130_fd_pr__res_high_po_0p35 l=49.288 $ 50 kohm: 15 ns with XCF
XCF vsw vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 0.31 pF: also keeps vsw quiet for the la's error amplifier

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
