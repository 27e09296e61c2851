* fogrx_ffe: digitally controlled feed-forward equaliser, 8 boost codes b2 b1 b0
.subckt fogrx_ffe inp inn outp outn b2 b1 b0 ib vdd vss
* ---- input network: compensated attenuating tap for the flat pair, high-pass copy for the boost branch ----
XRAP inp tp vss sky130_fd_pr__res_high_po_0p35 l=8.59     ; 9.51 kohm pad -> tap (heads included): with XRBP sets a = 0.20
XRBP tp cmi vss sky130_fd_pr__res_high_po_0p35 l=1.43     ; 2.39 kohm tap -> centre; ladder 23.8 kohm across the pads (0.4 % off 100 ohm)
XRBN cmi tn vss sky130_fd_pr__res_high_po_0p35 l=1.43     ; = XRBP
XRAN tn inn vss sky130_fd_pr__res_high_po_0p35 l=8.59     ; = XRAP
XCAP inp tp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4       ; 13 fF across XRAP: a compensated tap (C_A R_A ~ C_B R_B, C_B the flat pair's ~50 fF of gate and wire), flat to 1.25 GHz
XCAN inn tn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4       ; = XCAP
XCHP inp hp sky130_fd_pr__cap_mim_m3_1 w=10 l=10         ; 206 fF: ~8x the boost sub-pairs' (degenerated) gates, so the high-pass passes ~0.9 of the edge
XCHN inn hn sky130_fd_pr__cap_mim_m3_1 w=10 l=10         ; = XCHP
XRHP hp cmi vss sky130_fd_pr__res_high_po_1p41 l=3.5     ; 1.08 kohm to the ladder centre (the input CM): corner 1/(2 pi R (C + Cg)) ~ 0.6 GHz
XRHN hn cmi vss sky130_fd_pr__res_high_po_1p41 l=3.5     ; = XRHP
* ---- the two pairs and the shared load ----
XM1 outn tp tf vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16   ; two 5 um fingers, one a diffusion, A B B A with XM2 (layout/fogrx_ffe.tcl); flat: W/L 33 for Vov ~0.15 V at its 150 uA minimum (code 7), against +-80 mV from the tap; lvt for tail headroom at 0.85 mA (code 0); 3 um^2: its Vt mismatch, gained 5x against the tapped signal, sets the output offset
XM2 outp tn tf vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16   ; = XM1
* boost branch: three binary-weighted sub-pairs, each degenerated and fed by one DAC bit (unit = 100 uA, 5 um a side,
* 902 ohm a side): each clips at ~I x (Rs + 1/gm) ~ 0.5 V differential whatever the code
XM30 outn hp s30p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; unit: 10 uA/um, Vov ~0.15 V; lvt for the tail's headroom under 1.37 V of gate CM at ss
XM40 outp hn s30n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; = XM30
XR30P s30p th0 vss sky130_fd_pr__res_high_po_0p69 l=0.8               ; 902 ohm: 45 mV of DC drop at 50 uA; against 1/gm ~1.5 kohm it widens the input range ~1.6x
XR30N s30n th0 vss sky130_fd_pr__res_high_po_0p69 l=0.8               ; = XR30P
XM31 outn hp s31p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; 2 units (bit 1, 200 uA): same density as XM30
XM41 outp hn s31n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; = XM31
XR31PA s31p th1 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; 2 unit resistors in parallel: 451 ohm
XR31PB s31p th1 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; unit
XR31NA s31n th1 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; unit
XR31NB s31n th1 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; unit
XM32 outn hp s32p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  ; 4 units (bit 2, 400 uA)
XM42 outp hn s32n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  ; = XM32
XR32PA s32p th2 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; 4 unit resistors in parallel: 226 ohm
XR32PB s32p th2 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; unit
XR32PC s32p th2 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; unit
XR32PD s32p th2 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; unit
XR32NA s32n th2 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; unit
XR32NB s32n th2 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; unit
XR32NC s32n th2 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; unit
XR32ND s32n th2 vss sky130_fd_pr__res_high_po_0p69 l=0.8              ; unit
XRLP vdd outp vss sky130_fd_pr__res_high_po_2p85 l=6.6   ; 895 ohm: 0.38 V drop at 425 uA (0.42 V at ss, res +14 %) keeps CM at 1.27 V at ss; 2.85 um wide for matching (output offset)
XRLN vdd outn vss sky130_fd_pr__res_high_po_2p85 l=6.6   ; = XRLP
* ---- bias: reference diode, cascode level, fixed flat tail ----
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=11.6 pd=42.32 ps=84.64           ; 50 uA reference: W/L = 20 for Vdsat ~0.14 V; L = 2 for ro and matching (5 um fingers as in the units)
XRC vdd vcas vss sky130_fd_pr__res_high_po_0p35 l=18              ; 18.9 kohm: ~42 uA into XMC
XMC vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; vcas ~1.0 V = Vt + ~0.45 V: the on switches' gate, holding the unit drains at ~0.25 V (> Vdsat 0.14 V)
XMF uf ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=24 ad=17.4 as=34.8 pd=126.96 ps=253.92         ; fixed flat tail 150 uA (3 x XMB): the DC gain at code 7, and the flat pair biased there
XCF tf vcas uf vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   ; its cascode, sized as the 200 uA switches, so uf sits with the unit drains
* ---- DAC bit 0: 100 uA ----
XMU0 u0 ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=11.6 as=23.2 pd=84.64 ps=169.28         ; 100 uA (2 x XMB)
XSH0 th0 b0p u0 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; to boost sub-pair 0's tail when b0 = 1; wide lvt: low Vgs and Vdsat, so it cascodes within the tail headroom
XSF0 tf b0q u0 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; to the flat tail when b0 = 0; = XSH0
XIN0 b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; input inverter (vdd rail): the pin's only load, two minimum gates
XIP0 b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; ~2.4 x the NMOS for a mid-rail threshold
XBN0 b0p b0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; b0p = b0 at the vcas level
XBP0 b0p b0n vcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; from vcas: the on switch's gate is vcas
XQN0 b0q b0p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; b0q = not b0 at the vcas level
XQP0 b0q b0p vcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; from vcas
* ---- DAC bit 1: 200 uA ----
XMU1 u1 ib vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=32 ad=23.2 as=46.4 pd=169.28 ps=338.56        ; 200 uA (2 x XMU0)
XSH1 th1 b1p u1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   ; 2 x XSH0: same current density; to sub-pair 1
XSF1 tf b1q u1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   ; 2 x XSF0
XIN1 b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; as bit 0
XIP1 b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; as bit 0
XBN1 b1p b1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; as bit 0
XBP1 b1p b1n vcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; as bit 0
XQN1 b1q b1p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; as bit 0
XQP1 b1q b1p vcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; as bit 0
* ---- DAC bit 2: 400 uA ----
XMU2 u2 ib vss vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=64 ad=46.4 as=92.8 pd=338.56 ps=677.12        ; 400 uA (4 x XMU0)
XSH2 th2 b2p u2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   ; 4 x XSH0; to sub-pair 2
XSF2 tf b2q u2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   ; 4 x XSF0
XIN2 b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; as bit 0
XIP2 b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; as bit 0
XBN2 b2p b2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; as bit 0
XBP2 b2p b2n vcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; as bit 0
XQN2 b2q b2p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; as bit 0
XQP2 b2q b2p vcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; as bit 0
.ends fogrx_ffe
