* fogrx known-answer deck: a multi-finger device (w = total, nf = N) against N one-finger devices (m = N).
* The kit's bins are per-finger widths; every pair here has its total W in another bin than W/nf, so the two
* currents agree only where ngspice bins on W/nf (ngbehavior=hsa, as signoff and benches/ngspice set it).
* Included by tests/test_nf_binning.py after the corner header (tt).
vg g 0 0.9
vp vp 0 1.8
vd1 d1 0 0.9
XA1 d1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4   ; the ffe boost pair's form
vd2 d2 0 0.9
XB1 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4
vd3 d3 0 0.9
XA2 d3 g 0 0 sky130_fd_pr__nfet_01v8 w=80 l=4 nf=16        ; the bias mirrors' form
vd4 d4 0 0.9
XB2 d4 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 m=16
vd5 d5 0 0.9
XA3 d5 g vp vp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4     ; the squarer loads' form
vd6 d6 0 0.9
XB3 d6 g vp vp sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=4
.control
op
echo "i_nf_n = $&i(vd1)"
echo "i_m_n = $&i(vd2)"
echo "i_nf_nl = $&i(vd3)"
echo "i_m_nl = $&i(vd4)"
echo "i_nf_p = $&i(vd5)"
echo "i_m_p = $&i(vd6)"
.endc
.end
