* fogrx_vco: four-stage pseudo-differential current-starved ring VCO, 625 MHz at mid band.
* Each of the eight ring nodes is driven by a CMOS inverter whose pull-up and pull-down are starved by mirror
* copies of one control current, and held complementary to its partner by a weak starved latch inverter;
* outputs swing rail to rail. f is set by the control current I_sum that the two DACs sum into one diode:
*   I_sum = (ib / 12) * (10 + band + icode / 80)      (ib = 50 uA: 41.7 uA base, 4.17 uA a band, 52 nA an LSB)
* f rises as about I_sum^0.73, so the linear band steps are ~4.7% of 625 MHz at the bottom and ~4% at the top, and
* the integral span (3.2 band steps) is 13 to 16% of 625 MHz at tt. vco bench, tt: bands 412..908 MHz, adjacent
* overlap >= 9.2%, LSB 0.058% at the band nearest 625 MHz (band 6), MSB carry +1.07 LSB.
* The core current is 2 x I_sum in every starving device. The proportional path acts in the ring itself: the
* pull-up sources of stages 1 and 3 (o1, ob1, o3, ob3) each have two small switched units, one switched in by
* up and one switched out by dn, so f moves by ~+/-2% within one stage delay of the up/dn edge (no filter, no
* bias node in between). The rising (pull-up) edges set most of the period, and the step is mostly the charge
* the switched unit's node adds to sp_x each edge, so Kp tracks the ring across corners (1.8 to 2.3%).
* Stages 0 and 2 carry none: each quarter period (o0->o2, o2->ob0) spans one stage of each kind, so the phase
* spacing stays equal whatever up/dn do. The step is complete one half period after the up/dn edge.
* Supply: 0.41 mA at 625 MHz, tt (budget 3 mA). Frequency at fixed codes drifts -27/+24% over -40..125 C and
* 1.71..1.89 V (tt process): more than the integral range; see the fogrx design notes, VCO section.
* Phases: o1, o2, o3 lag o0 by 45, 90, 135 deg; ob* are the complements. o_k is driven from ob_(k-1), and o0
* from o3 (the crossing that closes the loop).
* Start-up: .ic v(o0)=vdd v(ob0)=0 v(o1)=0 v(ob1)=vdd v(o2)=0 v(ob2)=vdd v(o3)=0 v(ob3)=vdd is a snapshot of
* the running ring just after o0 rises (one edge in flight, at o1); it starts in phase 0 at once, and the period
* is within 0.1% of its final value after 1.55 ns at tt (3.2 ns at ss, 1.5 ns at ff); the bias lines start at
* their operating point.
.subckt fogrx_vco band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn
+ ib o0 o1 o2 o3 ob0 ob1 ob2 ob3 vdd vss

* ---- band DAC: binary NMOS mirror legs of ib, summed into the PMOS diode ps ----
XNB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=12      ; ib diode: 12 units of 1/1 at 4.17 uA, Vgs ~0.7 V inside the bias compliance
XNBB ps ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=10      ; base current 10 units = 41.7 uA: band 0 at icode 0 ~ 412 MHz (tt)
XNB_0 db0 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1      ; band bit 0: 1 unit = 4.17 uA, ~5% of 625 MHz
XNB_1 db1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2      ; band bit 1: 2 units
XNB_2 db2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4      ; band bit 2: 4 units
XNB_3 db3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8      ; band bit 3: 8 units
XSB_0 ps band0 db0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      ; band switch: width ~ bit current, equal drop on every leg
XSB_1 ps band1 db1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ; band switch: width ~ bit current, equal drop on every leg
XSB_2 ps band2 db2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15      ; band switch: width ~ bit current, equal drop on every leg
XSB_3 ps band3 db3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15      ; band switch: width ~ bit current, equal drop on every leg

* ---- integral DAC: ib/12 mirrored into an 80-unit diode, so one unit (the LSB) is 52 nA ----
XNI0 pir ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1       ; 1 unit of ib: 4.17 uA reference for the integral DAC
XPI0 pir pir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1      ; PMOS diode turning the reference round
XPI1 nir pir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1      ; 1:1 copy into the integral diode
XNID nir nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=80    ; 80 units of 0.5/2: 52 nA each (full scale 3.2 band units); long L for matching
XNI_0 di0 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2   ; icode bit 0: 1 unit = LSB ~0.055% of 625 MHz
XNI_1 di1 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=2     ; bit 1: 2 units
XNI_2 di2 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4     ; bit 2: 4 units
XNI_3 di3 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=8     ; bit 3: 8 units
XNI_4 di4 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=16    ; bit 4: 16 units
XNI_5 di5 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=32   ; bit 5: 32 units
XNI_6 di6 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64   ; bit 6: 64 units
XNI_7 di7 nir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=128  ; bit 7: 128 units (full scale 255 units ~14% of 625 MHz)
XSI_0 ps icode0 di0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; icode switch: width ~ bit current (<= 1 uA/um), equal small drop on every leg
XSI_1 ps icode1 di1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; icode switch: width ~ bit current (<= 1 uA/um), equal small drop on every leg
XSI_2 ps icode2 di2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; icode switch: width ~ bit current (<= 1 uA/um), equal small drop on every leg
XSI_3 ps icode3 di3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; icode switch: width ~ bit current (<= 1 uA/um), equal small drop on every leg
XSI_4 ps icode4 di4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ; icode switch: width ~ bit current (<= 1 uA/um), equal small drop on every leg
XSI_5 ps icode5 di5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15  ; icode switch: width ~ bit current (<= 1 uA/um), equal small drop on every leg
XSI_6 ps icode6 di6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15  ; icode switch: width ~ bit current (<= 1 uA/um), equal small drop on every leg
XSI_7 ps icode7 di7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15  ; icode switch: width ~ bit current (<= 1 uA/um), equal small drop on every leg

* ---- control current to the ring's bias lines ----
XPS ps ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2       ; I_sum diode; ps gates every pull-up starving source (x2) and Kp unit; short L: fast node
XPN ns ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2       ; 1:1 copy of I_sum into the NMOS diode
XNS ns ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2  ; I_sum diode; ns is the gate of every pull-down starving sink (x2)
* No decoupling on ps/ns: their own gate load (~0.35 pF) settles in < 2 ring periods after a code change,
* and the ripple the ring couples onto them is periodic (no added jitter in the lane's deterministic run).

* ---- up/dn drivers (CMOS levels, once per 1600 ps) ----
XPU1 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15       ; up inverter: upb (low = up) drives the four PMOS up switches, ~20 ps edges
XNU1 upb up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15       ; up inverter
XPD1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15     ; dn buffer, first inverter (small: drives XPD2 only)
XND1 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     ; dn buffer, first inverter
XPD2 dni dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15       ; dn buffer: dni (high = dn) drives the four PMOS dn switches, ~20 ps edges
XND2 dni dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15       ; dn buffer
C_upb upb vss 2f   ; wire load
C_dnb dnb vss 2f   ; wire load
C_dni dni vss 2f   ; wire load
C_ps ps vss 2f     ; wire load
C_ns ns vss 2f     ; wire load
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

* ---- the ring: eight starved nodes ----
* node o0: driven by the inverter on o3, held by the latch inverter on ob0
XPM_o0 sp_o0 ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4   ; pull-up starving source: 2 x XPS, sets the rise current
XPI_o0 o0 o3 sp_o0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2   ; switch of the main inverter: far stronger than its starving source
XNI_o0 o0 o3 sn_o0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ; switch of the main inverter: far stronger than its starving sink
XNM_o0 sn_o0 ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4  ; pull-down starving sink: 2 x XNS; 16 um so a 0.64 um unit is ~2.6% of it
XPL_o0 sl_o0 ps vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 m=2  ; latch starving source: 1/3 of XPM_o0, so the latch scales with f
XPLI_o0 o0 ob0 sl_o0 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15   ; latch inverter: keeps o0 and ob0 complementary
XNLI_o0 o0 ob0 tl_o0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15   ; latch inverter
XNL_o0 tl_o0 ns vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 m=2  ; latch starving sink: 1/3 of XNM_o0
C_sp_o0 sp_o0 vss 2f   ; wire load
C_sn_o0 sn_o0 vss 2f   ; wire load
C_sl_o0 sl_o0 vss 2f   ; wire load
C_tl_o0 tl_o0 vss 2f   ; wire load
C_o0 o0 vss 2f   ; wire load
* node ob0: driven by the inverter on ob3, held by the latch inverter on o0
XPM_ob0 sp_ob0 ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4   ; pull-up starving source: 2 x XPS, sets the rise current
XPI_ob0 ob0 ob3 sp_ob0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2   ; switch of the main inverter: far stronger than its starving source
XNI_ob0 ob0 ob3 sn_ob0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ; switch of the main inverter: far stronger than its starving sink
XNM_ob0 sn_ob0 ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4  ; pull-down starving sink: 2 x XNS, sets the fall current
XPL_ob0 sl_ob0 ps vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 m=2  ; latch starving source: 1/3 of XPM_ob0, so the latch scales with f
XPLI_ob0 ob0 o0 sl_ob0 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15   ; latch inverter: keeps ob0 and o0 complementary
XNLI_ob0 ob0 o0 tl_ob0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15   ; latch inverter
XNL_ob0 tl_ob0 ns vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 m=2  ; latch starving sink: 1/3 of XNM_ob0
C_sp_ob0 sp_ob0 vss 2f   ; wire load
C_sn_ob0 sn_ob0 vss 2f   ; wire load
C_sl_ob0 sl_ob0 vss 2f   ; wire load
C_tl_ob0 tl_ob0 vss 2f   ; wire load
C_ob0 ob0 vss 2f   ; wire load
* node o1: driven by the inverter on ob0, held by the latch inverter on ob1
XPM_o1 sp_o1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4   ; pull-up starving source: 2 x XPS, sets the rise current
XPI_o1 o1 ob0 sp_o1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2   ; switch of the main inverter: far stronger than its starving source
XPKD_o1 pkd_o1 ps pjd_o1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; dn unit (pull-up side), on unless dn; stages 1 and 3 only: two minimum devices in series, a small fraction of XPM_o1's current
XPJD_o1 pjd_o1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; upper half of the unit stack
C_pjd_o1 pjd_o1 vss 2f   ; wire load
XQKD_o1 sp_o1 dni pkd_o1 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15   ; dn switch, opens when dn = 1: its drain capacitance on sp_x sets most of the step, so sized for Kp
XPKU_o1 pku_o1 ps pju_o1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; up unit (pull-up side), equal to the dn unit: two minimum devices in series, a small fraction of XPM_o1's current
XPJU_o1 pju_o1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; upper half of the unit stack
C_pju_o1 pju_o1 vss 2f   ; wire load
XQKU_o1 sp_o1 upb pku_o1 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15   ; up switch, closes when up = 1: equal to the dn switch
C_pkd_o1 pkd_o1 vss 2f   ; wire load
C_pku_o1 pku_o1 vss 2f   ; wire load
XNI_o1 o1 ob0 sn_o1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ; switch of the main inverter: far stronger than its starving sink
XNM_o1 sn_o1 ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4  ; pull-down starving sink: 2 x XNS, sets the fall current
XPL_o1 sl_o1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 m=2  ; latch starving source: 1/3 of XPM_o1, so the latch scales with f
XPLI_o1 o1 ob1 sl_o1 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15   ; latch inverter: keeps o1 and ob1 complementary
XNLI_o1 o1 ob1 tl_o1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15   ; latch inverter
XNL_o1 tl_o1 ns vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 m=2  ; latch starving sink: 1/3 of XNM_o1
C_sp_o1 sp_o1 vss 2f   ; wire load
C_sn_o1 sn_o1 vss 2f   ; wire load
C_sl_o1 sl_o1 vss 2f   ; wire load
C_tl_o1 tl_o1 vss 2f   ; wire load
C_o1 o1 vss 2f   ; wire load
* node ob1: driven by the inverter on o0, held by the latch inverter on o1
XPM_ob1 sp_ob1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4   ; pull-up starving source: 2 x XPS, sets the rise current
XPI_ob1 ob1 o0 sp_ob1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2   ; switch of the main inverter: far stronger than its starving source
XPKD_ob1 pkd_ob1 ps pjd_ob1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; dn unit (pull-up side), on unless dn; stages 1 and 3 only: two minimum devices in series, a small fraction of XPM_ob1's current
XPJD_ob1 pjd_ob1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; upper half of the unit stack
C_pjd_ob1 pjd_ob1 vss 2f   ; wire load
XQKD_ob1 sp_ob1 dni pkd_ob1 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15   ; dn switch, opens when dn = 1: its drain capacitance on sp_x sets most of the step, so sized for Kp
XPKU_ob1 pku_ob1 ps pju_ob1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; up unit (pull-up side), equal to the dn unit: two minimum devices in series, a small fraction of XPM_ob1's current
XPJU_ob1 pju_ob1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; upper half of the unit stack
C_pju_ob1 pju_ob1 vss 2f   ; wire load
XQKU_ob1 sp_ob1 upb pku_ob1 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15   ; up switch, closes when up = 1: equal to the dn switch
C_pkd_ob1 pkd_ob1 vss 2f   ; wire load
C_pku_ob1 pku_ob1 vss 2f   ; wire load
XNI_ob1 ob1 o0 sn_ob1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ; switch of the main inverter: far stronger than its starving sink
XNM_ob1 sn_ob1 ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4  ; pull-down starving sink: 2 x XNS, sets the fall current
XPL_ob1 sl_ob1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 m=2  ; latch starving source: 1/3 of XPM_ob1, so the latch scales with f
XPLI_ob1 ob1 o1 sl_ob1 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15   ; latch inverter: keeps ob1 and o1 complementary
XNLI_ob1 ob1 o1 tl_ob1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15   ; latch inverter
XNL_ob1 tl_ob1 ns vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 m=2  ; latch starving sink: 1/3 of XNM_ob1
C_sp_ob1 sp_ob1 vss 2f   ; wire load
C_sn_ob1 sn_ob1 vss 2f   ; wire load
C_sl_ob1 sl_ob1 vss 2f   ; wire load
C_tl_ob1 tl_ob1 vss 2f   ; wire load
C_ob1 ob1 vss 2f   ; wire load
* node o2: driven by the inverter on ob1, held by the latch inverter on ob2
XPM_o2 sp_o2 ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4   ; pull-up starving source: 2 x XPS, sets the rise current
XPI_o2 o2 ob1 sp_o2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2   ; switch of the main inverter: far stronger than its starving source
XNI_o2 o2 ob1 sn_o2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ; switch of the main inverter: far stronger than its starving sink
XNM_o2 sn_o2 ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4  ; pull-down starving sink: 2 x XNS, sets the fall current
XPL_o2 sl_o2 ps vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 m=2  ; latch starving source: 1/3 of XPM_o2, so the latch scales with f
XPLI_o2 o2 ob2 sl_o2 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15   ; latch inverter: keeps o2 and ob2 complementary
XNLI_o2 o2 ob2 tl_o2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15   ; latch inverter
XNL_o2 tl_o2 ns vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 m=2  ; latch starving sink: 1/3 of XNM_o2
C_sp_o2 sp_o2 vss 2f   ; wire load
C_sn_o2 sn_o2 vss 2f   ; wire load
C_sl_o2 sl_o2 vss 2f   ; wire load
C_tl_o2 tl_o2 vss 2f   ; wire load
C_o2 o2 vss 2f   ; wire load
* node ob2: driven by the inverter on o1, held by the latch inverter on o2
XPM_ob2 sp_ob2 ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4   ; pull-up starving source: 2 x XPS, sets the rise current
XPI_ob2 ob2 o1 sp_ob2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2   ; switch of the main inverter: far stronger than its starving source
XNI_ob2 ob2 o1 sn_ob2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ; switch of the main inverter: far stronger than its starving sink
XNM_ob2 sn_ob2 ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4  ; pull-down starving sink: 2 x XNS, sets the fall current
XPL_ob2 sl_ob2 ps vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 m=2  ; latch starving source: 1/3 of XPM_ob2, so the latch scales with f
XPLI_ob2 ob2 o2 sl_ob2 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15   ; latch inverter: keeps ob2 and o2 complementary
XNLI_ob2 ob2 o2 tl_ob2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15   ; latch inverter
XNL_ob2 tl_ob2 ns vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 m=2  ; latch starving sink: 1/3 of XNM_ob2
C_sp_ob2 sp_ob2 vss 2f   ; wire load
C_sn_ob2 sn_ob2 vss 2f   ; wire load
C_sl_ob2 sl_ob2 vss 2f   ; wire load
C_tl_ob2 tl_ob2 vss 2f   ; wire load
C_ob2 ob2 vss 2f   ; wire load
* node o3: driven by the inverter on ob2, held by the latch inverter on ob3
XPM_o3 sp_o3 ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4   ; pull-up starving source: 2 x XPS, sets the rise current
XPI_o3 o3 ob2 sp_o3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2   ; switch of the main inverter: far stronger than its starving source
XPKD_o3 pkd_o3 ps pjd_o3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; dn unit (pull-up side), on unless dn; stages 1 and 3 only: two minimum devices in series, a small fraction of XPM_o3's current
XPJD_o3 pjd_o3 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; upper half of the unit stack
C_pjd_o3 pjd_o3 vss 2f   ; wire load
XQKD_o3 sp_o3 dni pkd_o3 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15   ; dn switch, opens when dn = 1: its drain capacitance on sp_x sets most of the step, so sized for Kp
XPKU_o3 pku_o3 ps pju_o3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; up unit (pull-up side), equal to the dn unit: two minimum devices in series, a small fraction of XPM_o3's current
XPJU_o3 pju_o3 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; upper half of the unit stack
C_pju_o3 pju_o3 vss 2f   ; wire load
XQKU_o3 sp_o3 upb pku_o3 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15   ; up switch, closes when up = 1: equal to the dn switch
C_pkd_o3 pkd_o3 vss 2f   ; wire load
C_pku_o3 pku_o3 vss 2f   ; wire load
XNI_o3 o3 ob2 sn_o3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ; switch of the main inverter: far stronger than its starving sink
XNM_o3 sn_o3 ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4  ; pull-down starving sink: 2 x XNS, sets the fall current
XPL_o3 sl_o3 ps vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 m=2  ; latch starving source: 1/3 of XPM_o3, so the latch scales with f
XPLI_o3 o3 ob3 sl_o3 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15   ; latch inverter: keeps o3 and ob3 complementary
XNLI_o3 o3 ob3 tl_o3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15   ; latch inverter
XNL_o3 tl_o3 ns vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 m=2  ; latch starving sink: 1/3 of XNM_o3
C_sp_o3 sp_o3 vss 2f   ; wire load
C_sn_o3 sn_o3 vss 2f   ; wire load
C_sl_o3 sl_o3 vss 2f   ; wire load
C_tl_o3 tl_o3 vss 2f   ; wire load
C_o3 o3 vss 2f   ; wire load
* node ob3: driven by the inverter on o2, held by the latch inverter on o3
XPM_ob3 sp_ob3 ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4   ; pull-up starving source: 2 x XPS, sets the rise current
XPI_ob3 ob3 o2 sp_ob3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2   ; switch of the main inverter: far stronger than its starving source
XPKD_ob3 pkd_ob3 ps pjd_ob3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; dn unit (pull-up side), on unless dn; stages 1 and 3 only: two minimum devices in series, a small fraction of XPM_ob3's current
XPJD_ob3 pjd_ob3 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; upper half of the unit stack
C_pjd_ob3 pjd_ob3 vss 2f   ; wire load
XQKD_ob3 sp_ob3 dni pkd_ob3 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15   ; dn switch, opens when dn = 1: its drain capacitance on sp_x sets most of the step, so sized for Kp
XPKU_ob3 pku_ob3 ps pju_ob3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; up unit (pull-up side), equal to the dn unit: two minimum devices in series, a small fraction of XPM_ob3's current
XPJU_ob3 pju_ob3 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; upper half of the unit stack
C_pju_ob3 pju_ob3 vss 2f   ; wire load
XQKU_ob3 sp_ob3 upb pku_ob3 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15   ; up switch, closes when up = 1: equal to the dn switch
C_pkd_ob3 pkd_ob3 vss 2f   ; wire load
C_pku_ob3 pku_ob3 vss 2f   ; wire load
XNI_ob3 ob3 o2 sn_ob3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ; switch of the main inverter: far stronger than its starving sink
XNM_ob3 sn_ob3 ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4  ; pull-down starving sink: 2 x XNS, sets the fall current
XPL_ob3 sl_ob3 ps vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 m=2  ; latch starving source: 1/3 of XPM_ob3, so the latch scales with f
XPLI_ob3 ob3 o3 sl_ob3 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15   ; latch inverter: keeps ob3 and o3 complementary
XNLI_ob3 ob3 o3 tl_ob3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15   ; latch inverter
XNL_ob3 tl_ob3 ns vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 m=2  ; latch starving sink: 1/3 of XNM_ob3
C_sp_ob3 sp_ob3 vss 2f   ; wire load
C_sn_ob3 sn_ob3 vss 2f   ; wire load
C_sl_ob3 sl_ob3 vss 2f   ; wire load
C_tl_ob3 tl_ob3 vss 2f   ; wire load
C_ob3 ob3 vss 2f   ; wire load
.ends fogrx_vco
