* fogrx_pcmp: holds, offset trim and comparator of the power comparison
.subckt fogrx_pcmp pwr rlo pc_sel pc_cal trim4 trim3 trim2 trim1 trim0 ck q ib vdd vss
* --- phase buffers: pc_sel drives one inverter; ps/psb drive the holds and the steering logic
XPI1 psb pc_sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; 2x nfet: balanced edges
XNI1 psb pc_sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; min size: pc_sel is static for 248 ns
XPI2 ps psb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94         ; drives 6 NOR2 inputs and two switch gates: 2x the first
XNI2 ps psb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         ; = XPI2 / 2
* --- holds: PMOS lvt switches (pwr at 1.0 to 1.5 V: Vsg ~1.2 V on, 0 V off), MIM hold caps
XSHA pwr ps ha vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; on while ps = 0 (phase A): 7.4 kohm at tt, small against R_L; L=0.35 for low leakage held
XSHB pwr psb hb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; on while psb = 0 (phase B); = XSHA
XCHA ha vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17                  ; 0.59 pF: with C_L and R_L || ro, the hold's time constant
XCHB hb vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17                  ; = XCHA: equal tau in both phases
* --- comparator, its clock buffered (pcmp_ck drives two gates here)
XPC1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         ; clock buffer, first stage
XNC1 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; clock buffer, first stage
XPC2 cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62        ; second stage: drives the tail and four precharge gates
XNC2 cki ckb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        ; second stage
XCT ctail cki vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; tail switch: on while pcmp_ck is high
XC1 csp ha ctail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16       ; input pair, ha side: 3 um^2 a device (Pelgrom: 1.9 mV a device, 2.7 mV a pair); 3 um fingers
XC2 csn hb ctail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16       ; input pair, hb side, = XC1
XC3 com cop csp vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; latch nfet: 1.5 um^2; its offset reaches the input at about half
XC4 cop com csn vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; = XC3
XC5 com cop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; latch pfet: pulls the losing side back to vdd
XC6 cop com vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; = XC5
XC7 com cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         ; output precharge while pcmp_ck is low
XC8 cop cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         ; = XC7
XC9 csp cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; internal precharge: clears the last decision
XC10 csn cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; = XC9
* com falls when ha > hb. Inverters with a low threshold (weak pfet) so only the side that falls all the way sets:
XIS1 cs com vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; cs = !com; pfet 0.42 against nfet 1: threshold ~0.6 V
XIS2 cs com vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; cs = !com
XIR1 cr cop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; cr = !cop, = XIS1: equal loads on com and cop
XIR2 cr cop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; = XIS2
* NOR SR latch: cs = 1 sets q, cr = 1 resets it; both 0 (precharge) holds
XLQ1 lq1 cr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94         ; q = NOR(cr, qb): series pfets 4x the nfets
XLQ2 q qb lq1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94           ; q = NOR(cr, qb)
XLQ3 q cr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; q = NOR(cr, qb)
XLQ4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; q = NOR(cr, qb)
XLB1 lb1 cs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94         ; qb = NOR(cs, q), = the q side
XLB2 qb q lb1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94           ; qb = NOR(cs, q)
XLB3 qb cs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          ; qb = NOR(cs, q)
XLB4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; qb = NOR(cs, q)
* --- trim DAC bias: 50 uA -> 1/8 -> PMOS unit diode (16 fingers, 0.39 uA each)
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9           ; 50 uA diode, 5 um fingers (as in fogrx_sqr)
XMN pd ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58            ; one finger of XMB: 6.25 uA into the PMOS diode
XPD pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22          ; 16 unit fingers (1/4 um): u = 0.39 uA; L=4 for matching
* --- the DAC: bit k is 2^k unit fingers; rlo when its gate g_k = NOR(trim_k, ps) is high (phase A and trim_k = 0)
XP0 n0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; bit 0: 1 unit
XP1 n1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16            ; bit 1: 2 units
XP2 n2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74            ; bit 2: 4 units
XP3 n3 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9            ; bit 3: 8 units
XP4 n4 pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22          ; bit 4: 16 units
XPB nb pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22          ; phase B's fixed 16 units (the trim's centre)
XPHa nh1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; half unit: two unit fingers in series (L 8) carry half a unit
XPHb nh pd nh1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; = XPHa: phase B gains half an LSB outside calibration, so the
*                                                                   search's residual (0 to 1 LSB after a search that keeps a bit on q = 1) is centred
* steering switches: NMOS (n_k ~0.1 V), min size: R_on ~ 1 kOhm carries at most 6 uA
XR0 n0 g0 rlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; bit 0 into rlo
XD0 n0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          ; bit 0 dumped
XR1 n1 g1 rlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; bit 1 into rlo
XD1 n1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          ; bit 1 dumped
XR2 n2 g2 rlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; bit 2 into rlo
XD2 n2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          ; bit 2 dumped
XR3 n3 g3 rlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; bit 3 into rlo
XD3 n3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          ; bit 3 dumped
XR4 n4 g4 rlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; bit 4 into rlo
XD4 n4 gb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          ; bit 4 dumped
XRB nb ps rlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; phase B's 16 units into rlo while ps = 1
XDB nb psb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          ; dumped in phase A
XRH nh gh rlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; half unit into rlo in phase B while pc_cal = 0
XDH nh ghb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          ; dumped otherwise
* gh = NOR(psb, pc_cal): phase B and not calibrating; ghb = !gh
XGPHa xgh pc_cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; NOR2 series pull-up, as the bits' (static inputs: min sizes)
XGPHb gh psb xgh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        ; NOR2 series pull-up
XGNHa gh pc_cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; NOR2 pull-down
XGNHb gh psb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; NOR2 pull-down
XGIHp ghb gh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; ghb = !gh
XGIHn ghb gh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; ghb = !gh
* steering logic: g_k = NOR(trim_k, ps), gb_k = !g_k; trim_k drives two gates
XGP0a xg0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; NOR2 series pull-up (static inputs: min sizes)
XGP0b g0 ps xg0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         ; NOR2 series pull-up
XGN0a g0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; NOR2 pull-down
XGN0b g0 ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; NOR2 pull-down
XGI0p gb0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        ; gb0 = !g0
XGI0n gb0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; gb0 = !g0
XGP1a xg1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; as bit 0
XGP1b g1 ps xg1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         ; as bit 0
XGN1a g1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; as bit 0
XGN1b g1 ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; as bit 0
XGI1p gb1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        ; as bit 0
XGI1n gb1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; as bit 0
XGP2a xg2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; as bit 0
XGP2b g2 ps xg2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         ; as bit 0
XGN2a g2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; as bit 0
XGN2b g2 ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; as bit 0
XGI2p gb2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        ; as bit 0
XGI2n gb2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; as bit 0
XGP3a xg3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; as bit 0
XGP3b g3 ps xg3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         ; as bit 0
XGN3a g3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; as bit 0
XGN3b g3 ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; as bit 0
XGI3p gb3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        ; as bit 0
XGI3n gb3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; as bit 0
XGP4a xg4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; as bit 0
XGP4b g4 ps xg4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         ; as bit 0
XGN4a g4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; as bit 0
XGN4b g4 ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; as bit 0
XGI4p gb4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        ; as bit 0
XGI4n gb4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; as bit 0
* --- rlo: the squarer's load return, the trim's resistor
XRLO rlo vss vss sky130_fd_pr__res_high_po_0p35 l=4.65            ; 5.6 kohm: 2.2 mV a unit at rlo, 1.35 mV at pwr (R_L against ro); rlo 0.09 V at tt
* wire loads
C_ps ps vss 2f      ; wire load
C_psb psb vss 2f    ; wire load
C_ha ha vss 2f      ; wire load
C_hb hb vss 2f      ; wire load
C_ckb ckb vss 2f    ; wire load
C_cki cki vss 2f    ; wire load
C_qb qb vss 2f      ; wire load
C_ctail ctail vss 2f ; wire load
C_csp csp vss 2f    ; wire load
C_csn csn vss 2f    ; wire load
C_com com vss 2f    ; wire load
C_cop cop vss 2f    ; wire load
C_cs cs vss 2f      ; wire load
C_cr cr vss 2f      ; wire load
C_lq1 lq1 vss 2f    ; wire load
C_lb1 lb1 vss 2f    ; wire load
C_pd pd vss 2f      ; wire load
C_rlo rlo vss 2f    ; wire load
C_n0 n0 vss 2f      ; wire load
C_n1 n1 vss 2f      ; wire load
C_n2 n2 vss 2f      ; wire load
C_n3 n3 vss 2f      ; wire load
C_n4 n4 vss 2f      ; wire load
C_nb nb vss 2f      ; wire load
C_g0 g0 vss 2f      ; wire load
C_g1 g1 vss 2f      ; wire load
C_g2 g2 vss 2f      ; wire load
C_g3 g3 vss 2f      ; wire load
C_g4 g4 vss 2f      ; wire load
C_gb0 gb0 vss 2f    ; wire load
C_gb1 gb1 vss 2f    ; wire load
C_gb2 gb2 vss 2f    ; wire load
C_gb3 gb3 vss 2f    ; wire load
C_gb4 gb4 vss 2f    ; wire load
C_xg0 xg0 vss 2f    ; wire load
C_xg1 xg1 vss 2f    ; wire load
C_xg2 xg2 vss 2f    ; wire load
C_xg3 xg3 vss 2f    ; wire load
C_xg4 xg4 vss 2f    ; wire load
.ends fogrx_pcmp
