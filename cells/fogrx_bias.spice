* fogrx_bias: bias currents of the front end
.subckt fogrx_bias iref ib_ffe ib_la ib_bdet ib_sqr0 ib_sqr1 ib_vco vdd vss
* NMOS reference diode and its 1:2 copy
XMN0 d0 iref vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86   ; 100 uA at Vdsat 0.14 V; drain held below its gate by XR0
XR0 iref d0 vss sky130_fd_pr__res_high_po_0p35 l=2.4            ; 3.35 kohm: Vds(XMN0) 0.27 to 0.41 V, near XMN1's 0.39 to 0.44 V, so the 1:2 copy holds
XMN1 na iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22    ; half of XMN0 (same 5 um finger): 50 uA into the PMOS reference; na 0.19 V at ss_cold, Vdsat 0.11 V
* PMOS self-biased cascode reference: vdd -> XMP0 -> XMPC0 -> nc -> XR1 -> na -> XMN1
XMP0 nx0 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; mirror device, Vdsat 0.12 to 0.17 V at 50 uA (low, for compliance); L=1 for matching
XMPC0 nc na nx0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    ; cascode: its gate XR1's drop below nc, so XMP0 sits at Vdsat + 0.03 to 0.09 V
XR1 nc na vss sky130_fd_pr__res_high_po_0p35 l=4.6             ; 5.54 kohm: 0.28 V at tt (0.33 at ss); na >= 0.19 V for XMN1 at ss_cold
* six outputs, each a copy of the reference pair: 50 uA sourced into the pin
XMP1 nx1 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0
XMPC1 ib_ffe na nx1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; = XMPC0, and the same Vsd on XMP1
XMP2 nx2 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0
XMPC2 ib_la na nx2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  ; = XMPC0
XMP3 nx3 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0
XMPC3 ib_bdet na nx3 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; = XMPC0
XMP4 nx4 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0
XMPC4 ib_sqr0 na nx4 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; = XMPC0
XMP5 nx5 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0
XMPC5 ib_sqr1 na nx5 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; = XMPC0
XMP6 nx6 nc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     ; = XMP0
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
