* fogrx_sqr: AC-coupled squaring circuit with an RC low-pass, for the boost power comparison.
* pwr rises with the mean square of vd = v(inp) - v(inn): pwr = R_L * (I_fix + (I_pair - I_rep) / 2), low-passed
* by R_L || C_L (tau ~ 80 ns). At zero input pwr ~ 1.13 V (tt); gain ~ 6 to 7 V/V^2 of <vd^2>.
* Input: each side through a 2.9 pF MIM cap onto gp/gn, biased from vb through R_b and joined to the replica gate
* gcm through R_m (diff corner 1/(2 pi (R_b||R_m) C_c) ~ 0.65 MHz). The input CM never reaches a DC level; in a
* CM transient gcm follows the gates' common mode with a lag of (R_m/2) C(gcm) ~ 4 ns.
* Squarer: the pair XM1/XM2 (gp, gn) and the replica XM3 (gcm, two units = the pair) share one source vs and one
* 75 uA tail. With a = v(gate CM) - vs - Vt: I_pair = 2k a^2 + k vd^2/2 and I_rep = 2k a^2, so
* I_pair - I_rep = k vd^2/2 whatever a is: neither the gates' CM (it moves vs only) nor the tail current (its
* finite ro) reaches pwr. The difference is formed by unit-device mirrors (exact ratios): the pair's load XPL
* (2 units) -> XPO (1 unit) sources I_pair/2 into pwr; the replica's load XPD (2 units) -> XPQ (1 unit) ->
* XNR/XNS sinks I_rep/2 from pwr; XPF adds the fixed I_fix (a copy of ib) that sets pwr at zero input.
* Both instances are this one cell fed from equal ib: the same pwr at the same power by construction.
* Random mismatch is NOT budgeted here: sigma(pwr0) ~ 60 mV, gain sigma 2 to 13% (check_sqr mc, tt/ss/ff);
* the two-squarer comparison needs offset/gain cancellation at system level (fogrx design notes, squarer section).
.subckt fogrx_sqr inp inn pwr ib vdd vss
* --- reference: ib (50 uA sourced into the pin) into a long-L NMOS diode (pin ~0.75 V)
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8            ; 50 uA, the unit of the tail and the reference branch
XMNR pref ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4         ; 25 uA into the PMOS reference diode
XPR pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4    ; PMOS reference for vb and I_fix (lvt: headroom)
XPB vb pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4      ; = XPR: 25 uA into the vb stack
* --- gate bias vb = Vgs(pair device at its pedestal) + 25 uA * R_s: puts the common source vs at ~0.35 V
XD1 vb vb vrs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1           ; = XM1 (at 25 uA): replica of a pair device's Vgs
XRS vrs vss vss sky130_fd_pr__res_high_po_0p35 l=15                ; ~14 kOhm: 0.35 V of tail headroom (Vdsat 0.18 + margin)
XCB vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                    ; 0.2 pF: holds vb against CM charge from R_b
* --- AC coupling
XCCP inp gp sky130_fd_pr__cap_mim_m3_1 w=38 l=38                   ; ~2.9 pF: lets R_m be small (fast gcm); <1% loss
XCCN inn gn sky130_fd_pr__cap_mim_m3_1 w=38 l=38                   ; = XCCP
XRBP gp vb vss sky130_fd_pr__res_high_po_0p35 l=640                ; ~600 kOhm: DC bias of gp from vb
XRBN gn vb vss sky130_fd_pr__res_high_po_0p35 l=640                ; = XRBP
XRMP gp gcm vss sky130_fd_pr__res_high_po_0p35 l=100               ; ~95 kOhm: gcm = mean of gp, gn; sets the diff corner
XRMN gn gcm vss sky130_fd_pr__res_high_po_0p35 l=100               ; = XRMP
* --- squaring pair, replica and tail
XM1 dsig gp vs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1          ; ~19 uA at Vov ~0.17 V; small gate: fast gcm, low Cin
XM2 dsig gn vs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1          ; = XM1
XM3a drep gcm vs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1          ; 2 units = XM1+XM2: takes half the tail; small gcm load
XM3b drep gcm vs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1          ; unit of XM3 (= XM1: units keep the ratio exact)
XMT vs ib vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=12           ; 1.5x XMB: 75 uA tail; its ro cancels in I_pair - I_rep
* --- PMOS loads (lvt: the drains sit at ~1.2 V, above the gates' peak less Vt; units of w=20 l=1 nf=4)
XPLa dsig dsig vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4   ; pair load diode, 2 units: 37.5 uA + signal; lvt: dsig ~1.2 V
XPLb dsig dsig vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4   ; unit of XPL
XPDa drep drep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4   ; replica load, 2 units = XPL: drep at dsig's Vds
XPDb drep drep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4   ; unit of XPD
XPO pwr dsig vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4   ; 1 unit = XPL/2: I_pair/2 into pwr; L=1 for ro at pwr
* --- pedestal subtraction, load and low-pass
XPQ nrep drep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4  ; 1 unit = XPD/2: I_rep/2, the pedestal to cancel
XNR nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2         ; NMOS diode for I_rep/2; L=4 for ro at pwr
XNS pwr nrep vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2          ; = XNR: sinks I_rep/2 from pwr (I_pair - I_rep: no a^2 left)
XPF pwr pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 nf=2      ; 0.45 XPR: I_fix ~ 11 uA sets pwr ~1.13 V at zero input
XRL pwr vss vss sky130_fd_pr__res_high_po_0p35 l=108               ; ~100 kOhm (|| ro): gain ~6.5 V/V^2, the most headroom allows
XCL pwr vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23                   ; ~1.1 pF: tau = (R_L || ro) C_L ~ 80 ns
* wire loads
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
.ends fogrx_sqr
