* fogrx_sqr: squarer of the power comparison, time-shared between the equaliser and limiter outputs
.subckt fogrx_sqr ap an bp bn pc_sel pc_cal pwr rlo ib vdd vss
* --- select: sel_a = !(pc_sel | pc_cal), sel_b = !sel_a
XPN1 xnor pc_sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; NOR2 series pull-up, 2x nfet: stack of two
XPN2 sela pc_cal xnor vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; NOR2 series pull-up
XNN1 sela pc_sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; NOR2 pull-down, min size (static select)
XNN2 sela pc_cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; NOR2 pull-down
XPI selb sela vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; sel_b inverter, 2x nfet
XNI selb sela vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; sel_b inverter
* --- reference: ib (50 uA sourced into the pin) into a long-L NMOS diode (pin 0.74 V)
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9            ; 50 uA, the unit of the tail and the reference branch
XMNR pref ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74         ; 25 uA into the PMOS reference diode
XPR pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    ; PMOS reference for vb and I_fix (lvt: headroom)
XPB vb pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74      ; = XPR: 25 uA into the vb stack
* --- gate bias vb = Vgs of a pair device + 25 uA R_s: the common source vs at 0.37 to 0.47 V
XD1 vb vb vrs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; = XM1: replica of a pair device's Vgs
XRS vrs vss vss sky130_fd_pr__res_high_po_0p35 l=15                ; 15.9 kohm: 0.39 V at tt, the tail's headroom (its Vdsat 0.18 V)
XCB vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                    ; 0.21 pF: holds vb against CM charge through R_b
* --- AC coupling, one pair of caps a path, all four gate nodes on vb through equal R_b
XCAP ap gap sky130_fd_pr__cap_mim_m3_1 w=38 l=38                   ; 2.9 pF: lets R_m be small (fast gcm); <1 % loss
XCAN an gan sky130_fd_pr__cap_mim_m3_1 w=38 l=38                   ; = XCAP
XCBP bp gbp sky130_fd_pr__cap_mim_m3_1 w=38 l=38                   ; = XCAP: the two paths' gains match to the caps
XCBN bn gbn sky130_fd_pr__cap_mim_m3_1 w=38 l=38                   ; = XCAP
XRAP gap vb vss sky130_fd_pr__res_high_po_0p35 l=640               ; 640 kohm: DC bias of gap from vb
XRAN gan vb vss sky130_fd_pr__res_high_po_0p35 l=640               ; = XRAP
XRBP gbp vb vss sky130_fd_pr__res_high_po_0p35 l=640               ; = XRAP
XRBN gbn vb vss sky130_fd_pr__res_high_po_0p35 l=640               ; = XRAP
* --- input mux after the coupling: PMOS lvt at vb 1.3 V, gate at vss when on, at vdd when off
XSAP gp selb gap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; path a on while sel_b = 0: 1.5 kohm at tt (lvt min L 0.35)
XSAN gn selb gan vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; = XSAP
XSBP gp sela gbp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; path b on while sel_a = 0; = XSAP: the same pole on both paths
XSBN gn sela gbn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; = XSAP
XRMP gp gcm vss sky130_fd_pr__res_high_po_0p35 l=100               ; 100 kohm: gcm = mean of gp, gn for the replica
XRMN gn gcm vss sky130_fd_pr__res_high_po_0p35 l=100               ; = XRMP
* --- squaring pair, replica and tail: I_pair - I_rep = k vd^2 / 2 whatever the gates' CM
XM1 dsig gp vs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; 19 uA at Vdsat 0.17 V; small gate: fast gcm, low Cin
XM2 dsig gn vs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; = XM1
XM3a drep gcm vs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; replica, 2 units = XM1 + XM2: half the tail
XM3b drep gcm vs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; unit of the replica (= XM1: units keep the ratio exact)
XMT vs ib vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06           ; 1.5x XMB: 75 uA tail; its ro cancels in I_pair - I_rep
* --- PMOS loads (lvt: the drains sit at 1.15 to 1.24 V); units of w=20 l=1 nf=4
XPLa dsig dsig vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; pair load diode, 2 units: 37 uA + signal
XPLb dsig dsig vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; unit of the pair load
XPDa drep drep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; replica load, 2 units: drep at dsig's Vds
XPDb drep drep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; unit of the replica load
XPO pwr dsig vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74     ; 1 unit: I_pair / 2 into pwr; L=1 for ro at pwr
* --- pedestal subtraction, load and low-pass
XPQ nrep drep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    ; 1 unit: I_rep / 2, the pedestal to cancel
XNR nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16         ; NMOS diode for I_rep / 2; L=4 for ro at pwr
XNS pwr nrep vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16          ; = XNR: sinks I_rep / 2 from pwr
XPF pwr pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16      ; 0.45 XPR: I_fix 11.5 uA puts pwr at 1.20 V at zero input (tt)
XRL pwr rlo vss sky130_fd_pr__res_high_po_0p35 l=108               ; R_L 108 kohm (|| ro): the most gain that headroom allows
XCL pwr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                   ; 0.21 pF: the pole while no hold is on; a hold adds 0.59 pF
* wire loads
C_gap gap vss 2f    ; wire load
C_gan gan vss 2f    ; wire load
C_gbp gbp vss 2f    ; wire load
C_gbn gbn vss 2f    ; wire load
C_gp gp vss 2f      ; wire load
C_gn gn vss 2f      ; wire load
C_gcm gcm vss 2f    ; wire load
C_vb vb vss 2f      ; wire load
C_vrs vrs vss 2f    ; wire load
C_pref pref vss 2f  ; wire load
C_vs vs vss 2f      ; wire load
C_dsig dsig vss 2f  ; wire load
C_drep drep vss 2f  ; wire load
C_nrep nrep vss 2f  ; wire load
C_sela sela vss 2f  ; wire load
C_selb selb vss 2f  ; wire load
C_xnor xnor vss 2f  ; wire load
.ends fogrx_sqr
