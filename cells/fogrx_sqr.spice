* fogrx_sqr: AC-coupled squaring circuit with an RC low-pass, for the boost power comparison.
* pwr = R_L * (I0 + k * <vd^2> / 2) / 2 rises with the mean square of vd = v(inp) - v(inn).
* Input: each side through a MIM cap onto gp/gn, biased from the ib diode (vb) through R_b, and joined to the
* replica gate gcm through R_m (diff corner 1/(2 pi (R_b||R_m) C_c) ~ 0.6 MHz), so the input CM never reaches
* the cell's DC levels, and gcm follows the gates' common mode during a CM transient.
* Squarer: XM1/XM2 (sources to vss) pass 2k(Vov+c)^2 + k vd^2/2 into the PMOS diode, together with I0 from XM5;
* XMP2 returns half of it to pwr, where the replica XM3 (gate gcm, half the pair) sinks k(Vov+c)^2: the pedestal
* and its CM term c cancel, leaving (I0 + k vd^2/2)/2 into R_L || C_L (tau ~ 80 ns).
* Both instances are this one cell fed from equal ib: the same pwr at the same power by construction.
.subckt fogrx_sqr inp inn pwr ib vdd vss
* bias: ib (50 uA sourced into the pin) into an NMOS diode; its Vgs is the gate bias vb of the squarer
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2        ; 50 uA at Vov ~0.2 V; the unit the pair copies
* AC coupling
XCCP inp gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22                  ; ~1 pF: >80x the gate (12 fF), <1.5% loss
XCCN inn gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22                  ; = XCCP
XRBP gp ib vss sky130_fd_pr__res_high_po_0p35 l=540               ; ~500 kOhm: DC bias of gp from vb
XRBN gn ib vss sky130_fd_pr__res_high_po_0p35 l=540               ; = XRBP
XRMP gp gcm vss sky130_fd_pr__res_high_po_0p35 l=540              ; ~500 kOhm: gcm = mean of gp, gn (no DC current)
XRMN gn gcm vss sky130_fd_pr__res_high_po_0p35 l=540              ; = XRMP
* squaring pair, pedestal current I0 and PMOS mirror
XM1 dsig gp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2        ; = XMB: 50 uA; d2I/dV2 ~ 1.2 mA/V^2 (Id ~ Vov^1.6)
XM2 dsig gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2        ; = XM1
XM5 dsig ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2        ; = XMB: I0 = 50 uA, sets pwr at zero input
XMP1 dsig dsig vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12   ; diode for 150 uA + signal; low Vdsat
XMP2 pwr dsig vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6     ; half of XMP1: headroom to pwr ~1.5 V
* replica: the pair's pedestal and CM term, at half scale
XM3 pwr gcm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2        ; = XM1: sinks half the pair's pedestal
* load and low-pass
XRL pwr vss vss sky130_fd_pr__res_high_po_0p35 l=56               ; ~52 kOhm with ro: 25 uA -> pwr 1.12 V at zero input (1.0 at ff)
XCL pwr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                  ; ~1.8 pF: tau = R_L C_L ~ 80 ns
* wire loads
C_gp gp vss 2f      ; wire load
C_gn gn vss 2f      ; wire load
C_gcm gcm vss 2f    ; wire load
C_dsig dsig vss 2f  ; wire load
.ends fogrx_sqr
