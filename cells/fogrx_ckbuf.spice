* fogrx_ckbuf: one differential ring phase (in, inb) to a rail-to-rail CMOS clock `out` that rises with in.
* The ring swings rail to rail with slow (~0.3 ns) ramps, so each input sees one small inverter; a weak
* cross-coupled pair between the two first-stage outputs makes them switch at the in/inb crossing, not at each
* inverter's own threshold, so ck180 (in=ob0) is spaced from ck0 (in=o0) by the crossing times, whatever the
* ring's rise/fall asymmetry. Then a fan-out-of-~3 taper to the clock load (sampler + alex + 40 fF, or the
* ckw load of div5 + 4 demux + 40 fF, ~100 fF). Both inputs load the ring equally (one 0.42/0.84 inverter each).
* Delay in -> out ~3 inverter delays (the vco bench prints it); ~0.2 mA at 625 MHz into 100 fF.
.subckt fogrx_ckbuf in inb out vdd vss
XP1 x1b in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      ; input inverter on in: minimum n, 2x p for a mid-rail threshold; ~2 fF on the ring
XN1 x1b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ; input inverter on in
XP1B x1 inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15     ; input inverter on inb: equal to XP1 so in and inb load the ring equally
XN1B x1 inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     ; input inverter on inb
XPL1 x1 x1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3      ; weak cross-coupled pair: ~1/3 of the input inverters, aligns x1/x1b
XNL1 x1 x1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3      ; weak cross-coupled pair
XPL2 x1b x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3      ; weak cross-coupled pair
XNL2 x1b x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3      ; weak cross-coupled pair
XP2 x2b x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15         ; second stage on x1: fan-out ~3 from the input stage
XN2 x2b x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15         ; second stage
XP2D x2d x1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15       ; dummy of the second stage on x1b: keeps x1 and x1b equally loaded
XN2D x2d x1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15       ; dummy of the second stage
XP3 out x2b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15        ; output inverter: ~50 ps edges into 100 fF; p 2x n for ~50% duty
XN3 out x2b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15        ; output inverter
C_x1 x1 vss 2f     ; wire load
C_x1b x1b vss 2f   ; wire load
C_x2b x2b vss 2f   ; wire load
C_x2d x2d vss 2f   ; wire load
.ends fogrx_ckbuf
