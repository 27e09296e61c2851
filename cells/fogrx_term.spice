* fogrx_term: 50 ohm input termination of the fogrx receiver slice, one leg from each pad to an on-chip
* common-mode node.
* Each leg is four res_high_po_5p73 in parallel (l = 2.3 um: 203 ohm each, of which ~59 ohm is the poly heads,
* counted here): 50.8 ohm a side, 101.5 ohm differential; with the ffe's 23.8 kohm input ladder across the pads the
* pads see 101.1 ohm. The body and heads move +-14 % / +-12.5 % at the res corners.
* Common mode vcm = 0.80 x vdd (1.44 V at tt, 1.37 V at ss, 1.51 V at ff): a res_high_po divider (82 uA at tt,
* inside the 0.1 mA budget) decoupled by 1.6 pF of MIM, chosen so the ffe's lvt input pairs keep their tails
* above the cascoded DAC's compliance at code 0 while their drains (ffe output CM ~1.42 V) stay out of triode.
* The channel is AC-coupled in the lane, so the pads sit at vcm.
.subckt fogrx_term padp padn vdd vss
* padp leg: 4 x 203 ohm in parallel = 50.8 ohm (heads included)
XRP1 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; 5.73 um wide: head 59 ohm + body 144 ohm; wide for low head share
XRP2 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1 (parallel)
XRP3 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1 (parallel)
XRP4 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1 (parallel)
* padn leg, the same
XRN1 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
XRN2 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
XRN3 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
XRN4 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.3   ; = XRP1
* common-mode divider: vcm = 17.5k / (4.35k + 17.5k) x vdd = 0.80 x vdd, 21.9 kohm from vdd (82 uA at 1.8 V)
XRT vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=3.4     ; 4.35 kohm (heads ~0.72 kohm + body)
XRB vcm vss vss sky130_fd_pr__res_high_po_0p35 l=16.6    ; 17.5 kohm: same width as XRT, so the ratio holds over res corners
* decoupling: 1.65 pF against 3.5 kohm (divider Thevenin) -> 28 MHz, far below the data spectrum; the pads'
* common mode sees 25 ohm to a 1.6 pF node
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20         ; 0.82 pF, the largest square of the two
XC2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20         ; = XC1
cw_vcm vcm vss 2f                                        ; wire load
.ends fogrx_term
