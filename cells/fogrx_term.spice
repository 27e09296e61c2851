* fogrx_term: 50 ohm input termination
.subckt fogrx_term padp padn vdd vss
* padp leg: four in parallel, 50.8 ohm with their heads (101.5 ohm differential at tt, 120.0 at ss, 85.6 at ff)
XRP1 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; 203 ohm, 73 of it the heads: the widest, for the smallest head share
XRP2 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
XRP3 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
XRP4 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
* padn leg
XRN1 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
XRN2 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
XRN3 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
XRN4 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
* common mode 0.80 vdd, the ffe's input pairs' operating point (82 uA at tt)
XRT vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=3.4     ; 4.35 kohm
XRB vcm vss vss sky130_fd_pr__res_high_po_0p35 l=16.6    ; 17.5 kohm: same width as XRT, so the ratio holds over res corners
* decoupling: 1.6 pF against the divider's 3.5 kohm, a 28 MHz corner
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20         ; 0.81 pF
XC2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20         ; = XC1
cw_vcm vcm vss 2f                                        ; wire load
.ends fogrx_term
