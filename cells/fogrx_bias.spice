* fogrx_bias: bias generator of the fogrx receiver slice.
* Takes 100 uA from the chip reference into iref (an NMOS diode), mirrors 50 uA into a PMOS self-biased
* cascode reference, and sources 50 uA from each of six PMOS cascode outputs (ib_ffe .. ib_vco), which the
* blocks sink into their own NMOS diodes (pin voltage 0.4 to 1.0 V; compliance 0.3 V to vdd - 0.5 V).
* Supply: 100 uA (iref) + 50 uA (PMOS reference) + 6 x 50 uA = 450 uA, inside the 0.5 mA budget.
* Outputs: 48.8 to 50.7 uA at tt, ss, ff and the four crossings (ss_cold, ff_hot_lv, ss_rclow, ff_rchigh) over pin
* 0.3 to 1.2 V (scratch deck, design notes). XMN0's drain sits 0.23 V below its gate (XR0) so its Vds is near XMN1's
* (na, 0.2 to 0.4 V): with the diode at full Vgs the copy read 46.4 uA at ss -40 C.
* Self-biased cascode: the reference current drops I*R = 50 uA * 4.4 kOhm ~ 0.22 V (with heads) across XR1, which holds
* the mirror devices' Vsd at about Vdsat + 0.1 V, so the outputs keep their cascode down to Vsd ~ 0.45 V
* (pin 1.26 V at ss, vdd 1.71 V) and copy the reference's Vsd exactly (no systematic Vds error).
.subckt fogrx_bias iref ib_ffe ib_la ib_bdet ib_sqr0 ib_sqr1 ib_vco vdd vss
* NMOS reference diode and its 1:2 copy
XMN0 d0 iref vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86   ; 100 uA at Vdsat ~0.13 V (0.18 with w=80); gate at iref, drain 0.23 V lower (XR0)
XR0 iref d0 vss sky130_fd_pr__res_high_po_0p35 l=2.4            ; ~2.3 kOhm: Vds(XMN0) = Vgs - 0.23 V ~ 0.3..0.5 V, near XMN1's (na): the 1:2 copy no longer loses 2..7 % to its lower Vds
XMN1 na iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22    ; half of XMN0 (same 5 um finger): 50 uA into the PMOS reference; Vdsat 0.10 V at ss -40 C, where na falls to ~0.2 V
* PMOS self-biased cascode reference (current flows vdd -> XMP0 -> XMPC0 -> nc -> XR1 -> na -> XMN1)
XMP0 nx0 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; mirror device, Vdsat ~0.13 V at 50 uA (low, for compliance); L=1 for matching
XMPC0 nc na nx0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    ; cascode: gate 0.26 V below nc keeps XMP0 saturated
XR1 nc na vss sky130_fd_pr__res_high_po_0p35 l=4.6             ; ~4.4 kOhm: I*R ~ 0.22 V (0.25 V at res high) holds XMP0 saturated and leaves na >= 0.2 V for XMN1 at ss -40 C
* six outputs, each a copy of the reference pair (50 uA sourced into the pin)
XMP1 nx1 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0: 50 uA
XMPC1 ib_ffe na nx1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; = XMPC0: output resistance for the ffe tail
XMP2 nx2 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0: 50 uA
XMPC2 ib_la na nx2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  ; = XMPC0
XMP3 nx3 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0: 50 uA
XMPC3 ib_bdet na nx3 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; = XMPC0
XMP4 nx4 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0: 50 uA
XMPC4 ib_sqr0 na nx4 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; = XMPC0
XMP5 nx5 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0: 50 uA
XMPC5 ib_sqr1 na nx5 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; = XMPC0
XMP6 nx6 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0: 50 uA
XMPC6 ib_vco na nx6 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; = XMPC0
* wire loads
C_na na vss 2f      ; wire load
C_d0 d0 vss 2f      ; wire load
C_nc nc vss 2f      ; wire load
C_nx0 nx0 vss 2f    ; wire load
C_nx1 nx1 vss 2f    ; wire load
C_nx2 nx2 vss 2f    ; wire load
C_nx3 nx3 vss 2f    ; wire load
C_nx4 nx4 vss 2f    ; wire load
C_nx5 nx5 vss 2f    ; wire load
C_nx6 nx6 vss 2f    ; wire load
.ends fogrx_bias
