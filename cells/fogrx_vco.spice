* fogrx_vco: current-starved four-stage ring oscillator
.subckt fogrx_vco band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn
+ ib o0 o1 o2 o3 ob0 ob1 ob2 ob3 vdd vss
* Every device of m fingers also carries mult = m. The kit draws one mismatch sample an instance, with sigma over
* sqrt(w l mult), so m alone gives all m fingers one finger's offset (m = 64: eight times the drawn sigma).

* band DAC: binary NMOS mirror legs of ib, sinking from the summing diode ps
XNB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=15 mult=15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; ib diode: 15 units of 1/1, 3.33 uA a unit (the band LSB), Vgs 0.69 to 0.81 V over the corners, inside the bias compliance
XNBB ps ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; base current 12 units = 40 uA: band 0 at icode 0 well below 562.5 MHz at the fastest corner
XNB_0 db0 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; band bit 0: 1 unit (one unit ~ 28 MHz, 4.5 % of 625 MHz at tt)
XNB_1 db1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; band bit 1: 2 units (one unit ~ 28 MHz, 4.5 % of 625 MHz at tt)
XNB_2 db2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; band bit 2: 4 units (one unit ~ 28 MHz, 4.5 % of 625 MHz at tt)
XNB_3 db3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; band bit 3: 8 units (one unit ~ 28 MHz, 4.5 % of 625 MHz at tt)
XSB_0 ps band0 db0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; band switch: width ~ bit current, equal drop on every leg
XSB_1 ps band1 db1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; band switch: width ~ bit current, equal drop on every leg
XSB_2 ps band2 db2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; band switch: width ~ bit current, equal drop on every leg
XSB_3 ps band3 db3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; band switch: width ~ bit current, equal drop on every leg

* integral DAC: current-steering legs behind cascodes, into ps (bit 1) or the dump diode pd (bit 0)
XNI0 pir ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; 1 unit of ib: 3.33 uA reference for the integral DAC
XPI0 pir pir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; PMOS diode turning the reference round
XPI1 nir pir vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; 0.75 copy (2.5 uA) into the integral diode: the fixed part of the LSB
XPIP nir ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; one XPS finger: ~I_sum/13 into the integral diode, ~2/3 of the LSB near 625 MHz grows with I_sum (evens the LSB over corners)
* nir holds ~2 pF of long gates and charges from ~8 uA: after power-up the legs conduct ~100 ns after the ring runs (tt)
XNID nir nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=183 mult=183 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; 183 units of 0.5/2: ~40 nA each at 625 MHz, the LSB (0.051 % of 625 MHz at tt); long L for matching
XNI_0 di0 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; icode bit 0: 1 unit of the LSB
XNC_0 dc0 ib di0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; cascode, gate on ib (~0.7 V): holds di0 whichever way the leg is steered; 1 finger, ~160 nA each, so every leg's drain sits at the same ~0.25 V (equal DIBL: no carry error)
XSI_0 ps ict0 dc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers the leg into ps when icode0 = 1: minimum size, little charge on ps
XSJ_0 pd icb0 dc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers it into the dump diode pd when icode0 = 0: same switch, so dc0 barely moves
XVP_0 icb0 icode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; icode0 inverter (the only two gates on icode0)
XVN_0 icb0 icode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; icode0 inverter
XWP_0 ict0 icb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; second inverter: ict0 = icode0
XWN_0 ict0 icb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; second inverter
C_icb0 icb0 vss 2f   ; wire load
C_ict0 ict0 vss 2f   ; wire load
XNI_1 di1 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; icode bit 1: 2 units of the LSB
XNC_1 dc1 ib di1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; cascode, gate on ib (~0.7 V): holds di1 whichever way the leg is steered; 1 finger, ~160 nA each, so every leg's drain sits at the same ~0.25 V (equal DIBL: no carry error)
XSI_1 ps ict1 dc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers the leg into ps when icode1 = 1: minimum size, little charge on ps
XSJ_1 pd icb1 dc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers it into the dump diode pd when icode1 = 0: same switch, so dc1 barely moves
XVP_1 icb1 icode1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; icode1 inverter (the only two gates on icode1)
XVN_1 icb1 icode1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; icode1 inverter
XWP_1 ict1 icb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; second inverter: ict1 = icode1
XWN_1 ict1 icb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; second inverter
C_icb1 icb1 vss 2f   ; wire load
C_ict1 ict1 vss 2f   ; wire load
XNI_2 di2 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; icode bit 2: 4 units of the LSB
XNC_2 dc2 ib di2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; cascode, gate on ib (~0.7 V): holds di2 whichever way the leg is steered; 1 finger, ~160 nA each, so every leg's drain sits at the same ~0.25 V (equal DIBL: no carry error)
XSI_2 ps ict2 dc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers the leg into ps when icode2 = 1: minimum size, little charge on ps
XSJ_2 pd icb2 dc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers it into the dump diode pd when icode2 = 0: same switch, so dc2 barely moves
XVP_2 icb2 icode2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; icode2 inverter (the only two gates on icode2)
XVN_2 icb2 icode2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; icode2 inverter
XWP_2 ict2 icb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; second inverter: ict2 = icode2
XWN_2 ict2 icb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; second inverter
C_icb2 icb2 vss 2f   ; wire load
C_ict2 ict2 vss 2f   ; wire load
XNI_3 di3 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; icode bit 3: 8 units of the LSB
XNC_3 dc3 ib di3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; cascode, gate on ib (~0.7 V): holds di3 whichever way the leg is steered; 2 fingers, ~160 nA each, so every leg's drain sits at the same ~0.25 V (equal DIBL: no carry error)
XSI_3 ps ict3 dc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers the leg into ps when icode3 = 1: minimum size, little charge on ps
XSJ_3 pd icb3 dc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers it into the dump diode pd when icode3 = 0: same switch, so dc3 barely moves
XVP_3 icb3 icode3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; icode3 inverter (the only two gates on icode3)
XVN_3 icb3 icode3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; icode3 inverter
XWP_3 ict3 icb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; second inverter: ict3 = icode3
XWN_3 ict3 icb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; second inverter
C_icb3 icb3 vss 2f   ; wire load
C_ict3 ict3 vss 2f   ; wire load
XNI_4 di4 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; icode bit 4: 16 units of the LSB
XNC_4 dc4 ib di4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; cascode, gate on ib (~0.7 V): holds di4 whichever way the leg is steered; 4 fingers, ~160 nA each, so every leg's drain sits at the same ~0.25 V (equal DIBL: no carry error)
XSI_4 ps ict4 dc4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers the leg into ps when icode4 = 1: minimum size, little charge on ps
XSJ_4 pd icb4 dc4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers it into the dump diode pd when icode4 = 0: same switch, so dc4 barely moves
XVP_4 icb4 icode4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; icode4 inverter (the only two gates on icode4)
XVN_4 icb4 icode4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; icode4 inverter
XWP_4 ict4 icb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; second inverter: ict4 = icode4
XWN_4 ict4 icb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; second inverter
C_icb4 icb4 vss 2f   ; wire load
C_ict4 ict4 vss 2f   ; wire load
XNI_5 di5 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; icode bit 5: 32 units of the LSB
XNC_5 dc5 ib di5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; cascode, gate on ib (~0.7 V): holds di5 whichever way the leg is steered; 8 fingers, ~160 nA each, so every leg's drain sits at the same ~0.25 V (equal DIBL: no carry error)
XSI_5 ps ict5 dc5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers the leg into ps when icode5 = 1: minimum size, little charge on ps
XSJ_5 pd icb5 dc5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers it into the dump diode pd when icode5 = 0: same switch, so dc5 barely moves
XVP_5 icb5 icode5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; icode5 inverter (the only two gates on icode5)
XVN_5 icb5 icode5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; icode5 inverter
XWP_5 ict5 icb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; second inverter: ict5 = icode5
XWN_5 ict5 icb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; second inverter
C_icb5 icb5 vss 2f   ; wire load
C_ict5 ict5 vss 2f   ; wire load
XNI_6 di6 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; icode bit 6: 64 units of the LSB
XNC_6 dc6 ib di6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; cascode, gate on ib (~0.7 V): holds di6 whichever way the leg is steered; 16 fingers, ~160 nA each, so every leg's drain sits at the same ~0.25 V (equal DIBL: no carry error)
XSI_6 ps ict6 dc6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers the leg into ps when icode6 = 1: minimum size, little charge on ps
XSJ_6 pd icb6 dc6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers it into the dump diode pd when icode6 = 0: same switch, so dc6 barely moves
XVP_6 icb6 icode6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; icode6 inverter (the only two gates on icode6)
XVN_6 icb6 icode6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; icode6 inverter
XWP_6 ict6 icb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; second inverter: ict6 = icode6
XWN_6 ict6 icb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; second inverter
C_icb6 icb6 vss 2f   ; wire load
C_ict6 ict6 vss 2f   ; wire load
XNI_7 di7 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=128 mult=128 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; icode bit 7: 128 units of the LSB
XNC_7 dc7 ib di7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; cascode, gate on ib (~0.7 V): holds di7 whichever way the leg is steered; 32 fingers, ~160 nA each, so every leg's drain sits at the same ~0.25 V (equal DIBL: no carry error)
XSI_7 ps ict7 dc7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers the leg into ps when icode7 = 1: minimum size, little charge on ps
XSJ_7 pd icb7 dc7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; steers it into the dump diode pd when icode7 = 0: same switch, so dc7 barely moves
XVP_7 icb7 icode7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; icode7 inverter (the only two gates on icode7)
XVN_7 icb7 icode7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; icode7 inverter
XWP_7 ict7 icb7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; second inverter: ict7 = icode7
XWN_7 ict7 icb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; second inverter
C_icb7 icb7 vss 2f   ; wire load
C_ict7 ict7 vss 2f   ; wire load
XPD pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; dump diode, same finger as XPS: at the steered-off current (0..11 uA) its finger density is near XPS's, so pd ~ ps and a code edge moves the switches' common node dc_k by ~0.1 V
C_pd pd vss 2f   ; wire load

* control current: the summing diode ps gates the pull-up sources, ns the pull-down sinks
XPS ps ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; I_sum diode: 16 fingers, the finger of every pull-up source
XPN ns ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=24 mult=24 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; 24 XPS fingers: 1.5 x I_sum into the NMOS diode
XNS ns ns vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 m=16 mult=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; ns diode: 16 fingers, the finger of every pull-down sink
* No decoupling on ps and ns: a 64-LSB code step settles to 1/e in 1.3 to 1.5 ns (t_code), and the ring's ripple on them is periodic.

* proportional path: two legs sinking from ps, up on when up, dn on unless dn; each 1/46 of XPK's copy of I_sum
* The legs and their reference diode are cascoded alike (self-biased, gate nk), so a leg does not follow V(ps), which
* moves 0.4 V over the corners. The spread left over the corners is XPK's, whose drain sits at nk, not at ps.
* A leg is one finger, so its own area sets its mismatch: at 0.5/0.15 a leg's offset (44 mV sigma in the kit) moved
* kp_dn to 0.7 % on one die; at 0.5/2 it is 5 mV.
XPK nk ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; copy of I_sum for the legs' gate line (same finger as XPS)
XNKC nk nk nkc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=46 mult=46 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; reference cascode: l 0.5, stronger than XNKD, holds nkc at 0.09 to 0.15 V so XNKD sits near saturation
XNKD nkc nk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=46 mult=46 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; reference: 46 fingers of 0.5/2, each leg one of them; l 2 for the legs' matching
XKCU ps nk kcu vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; up leg cascode: one finger of XNKC
XKU kcu nk ku vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; up leg: one finger of XNKD
XSKU ku upi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; up leg switch (source side): on when up, ~1 mV across it
XKCD ps nk kcd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; dn leg cascode
XKD kcd nk kd vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; dn leg
XSKD kd dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; dn leg switch (source side): off when dn
XPU1 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; up buffer, first inverter (up drives two gates)
XNU1 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; up buffer
XPU2 upi upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; up buffer, second inverter: upi high = up
XNU2 upi upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; up buffer
XPD1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; dn inverter: dnb low = dn
XND1 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; dn inverter
C_upb upb vss 2f   ; wire load
C_upi upi vss 2f   ; wire load
C_dnb dnb vss 2f   ; wire load
C_ku ku vss 2f   ; wire load
C_kd kd vss 2f   ; wire load
C_nk nk vss 2f   ; wire load
C_ps ps vss 2f   ; wire load
C_ns ns vss 2f   ; wire load
C_pir pir vss 2f   ; wire load
C_nir nir vss 2f   ; wire load
C_db0 db0 vss 2f   ; wire load
C_db1 db1 vss 2f   ; wire load
C_db2 db2 vss 2f   ; wire load
C_db3 db3 vss 2f   ; wire load
C_di0 di0 vss 2f   ; wire load
C_di1 di1 vss 2f   ; wire load
C_di2 di2 vss 2f   ; wire load
C_di3 di3 vss 2f   ; wire load
C_di4 di4 vss 2f   ; wire load
C_di5 di5 vss 2f   ; wire load
C_di6 di6 vss 2f   ; wire load
C_di7 di7 vss 2f   ; wire load
C_dc0 dc0 vss 2f   ; wire load
C_dc1 dc1 vss 2f   ; wire load
C_dc2 dc2 vss 2f   ; wire load
C_dc3 dc3 vss 2f   ; wire load
C_dc4 dc4 vss 2f   ; wire load
C_dc5 dc5 vss 2f   ; wire load
C_dc6 dc6 vss 2f   ; wire load
C_dc7 dc7 vss 2f   ; wire load
C_kcu kcu vss 2f   ; wire load
C_kcd kcd vss 2f   ; wire load
C_nkc nkc vss 2f   ; wire load

* ring: eight starved nodes; o1, o2, o3 lag o0 by 45, 90, 135 degrees, ob_k is the complement of o_k
* node o0: driven by the inverter on o3; pulled low by the latch device on ob0
XPM_o0 sp_o0 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; pull-up starving source: 64 XPS fingers, 4 x I_sum
XPI_o0 o0 o3 sp_o0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; main switch: 3 fingers; a wider one loads the node before it more than it speeds this one
XNI_o0 o0 o3 sn_o0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; main switch: one 3 um finger (two of 1.5 um ran 2 % slower at ss_cold)
XNL_o0 o0 ob0 sn_o0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; latch device: pulls o0 low while ob0 is high, through the node's own sink
XNM_o0 sn_o0 ns vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 m=64 mult=64 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; pull-down sink, shared by XNI and XNL: 64 XNS fingers, 6 x I_sum, 1.5 x the pull-up, so a node pair can't rest both high
C_sp_o0 sp_o0 vss 2f   ; wire load
C_sn_o0 sn_o0 vss 2f   ; wire load
C_o0 o0 vss 2f   ; wire load
* node ob0: driven by the inverter on ob3; pulled low by the latch device on o0
XPM_ob0 sp_ob0 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; = XPM_o0
XPI_ob0 ob0 ob3 sp_ob0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; = XPI_o0
XNI_ob0 ob0 ob3 sn_ob0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; = XNI_o0
XNL_ob0 ob0 o0 sn_ob0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; = XNL_o0
XNM_ob0 sn_ob0 ns vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 m=64 mult=64 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; = XNM_o0
C_sp_ob0 sp_ob0 vss 2f   ; wire load
C_sn_ob0 sn_ob0 vss 2f   ; wire load
C_ob0 ob0 vss 2f   ; wire load
* node o1: driven by the inverter on ob0; pulled low by the latch device on ob1
XPM_o1 sp_o1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; = XPM_o0
XPI_o1 o1 ob0 sp_o1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; = XPI_o0
XNI_o1 o1 ob0 sn_o1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; = XNI_o0
XNL_o1 o1 ob1 sn_o1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; = XNL_o0
XNM_o1 sn_o1 ns vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 m=64 mult=64 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; = XNM_o0
C_sp_o1 sp_o1 vss 2f   ; wire load
C_sn_o1 sn_o1 vss 2f   ; wire load
C_o1 o1 vss 2f   ; wire load
* node ob1: driven by the inverter on o0; pulled low by the latch device on o1
XPM_ob1 sp_ob1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; = XPM_o0
XPI_ob1 ob1 o0 sp_ob1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; = XPI_o0
XNI_ob1 ob1 o0 sn_ob1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; = XNI_o0
XNL_ob1 ob1 o1 sn_ob1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; = XNL_o0
XNM_ob1 sn_ob1 ns vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 m=64 mult=64 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; = XNM_o0
C_sp_ob1 sp_ob1 vss 2f   ; wire load
C_sn_ob1 sn_ob1 vss 2f   ; wire load
C_ob1 ob1 vss 2f   ; wire load
* node o2: driven by the inverter on ob1; pulled low by the latch device on ob2
XPM_o2 sp_o2 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; = XPM_o0
XPI_o2 o2 ob1 sp_o2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; = XPI_o0
XNI_o2 o2 ob1 sn_o2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; = XNI_o0
XNL_o2 o2 ob2 sn_o2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; = XNL_o0
XNM_o2 sn_o2 ns vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 m=64 mult=64 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; = XNM_o0
C_sp_o2 sp_o2 vss 2f   ; wire load
C_sn_o2 sn_o2 vss 2f   ; wire load
C_o2 o2 vss 2f   ; wire load
* node ob2: driven by the inverter on o1; pulled low by the latch device on o2
XPM_ob2 sp_ob2 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; = XPM_o0
XPI_ob2 ob2 o1 sp_ob2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; = XPI_o0
XNI_ob2 ob2 o1 sn_ob2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; = XNI_o0
XNL_ob2 ob2 o2 sn_ob2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; = XNL_o0
XNM_ob2 sn_ob2 ns vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 m=64 mult=64 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; = XNM_o0
C_sp_ob2 sp_ob2 vss 2f   ; wire load
C_sn_ob2 sn_ob2 vss 2f   ; wire load
C_ob2 ob2 vss 2f   ; wire load
* node o3: driven by the inverter on ob2; pulled low by the latch device on ob3
XPM_o3 sp_o3 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; = XPM_o0
XPI_o3 o3 ob2 sp_o3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; = XPI_o0
XNI_o3 o3 ob2 sn_o3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; = XNI_o0
XNL_o3 o3 ob3 sn_o3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; = XNL_o0
XNM_o3 sn_o3 ns vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 m=64 mult=64 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; = XNM_o0
C_sp_o3 sp_o3 vss 2f   ; wire load
C_sn_o3 sn_o3 vss 2f   ; wire load
C_o3 o3 vss 2f   ; wire load
* node ob3: driven by the inverter on o2; pulled low by the latch device on o3
XPM_ob3 sp_ob3 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; = XPM_o0
XPI_ob3 ob3 o2 sp_ob3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; = XPI_o0
XNI_ob3 ob3 o2 sn_ob3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; = XNI_o0
XNL_ob3 ob3 o3 sn_ob3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; = XNL_o0
XNM_ob3 sn_ob3 ns vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 m=64 mult=64 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; = XNM_o0
C_sp_ob3 sp_ob3 vss 2f   ; wire load
C_sn_ob3 sn_ob3 vss 2f   ; wire load
C_ob3 ob3 vss 2f   ; wire load
.ends fogrx_vco
