* fogrx_ckbuf: ring phase to CMOS clock
.subckt fogrx_ckbuf in inb out vdd vss
XP1 a inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; input inverter on inb: minimum n, 2x p for a mid-rail threshold
XN1 a inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; input inverter on inb
XP1D ad in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; dummy input inverter on in: equal to XP1, so in and inb load the ring equally
XN1D ad in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; dummy input inverter on in
XP2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; second stage: fan-out 2.4 from the input stage
XN2 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; second stage
XP3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         ; output inverter, fan-out 3: p 2x n, ck0 duty 55 % at tt (vco bench)
XN3 out b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         ; output inverter
C_a a vss 2f      ; wire load
C_ad ad vss 2f    ; wire load
C_b b vss 2f      ; wire load
.ends fogrx_ckbuf
