* fogrx_alex: half-rate Alexander (bang-bang) phase detector with retiming, static CMOS on kit 1.8 V devices.
* Inputs: the four sampler outputs d0 (ck0), e0 (ck90), d1 (ck180), e1 (ck270), each valid ~0.3 ns after its
* clock's rising edge and held for one period. In each 2-UI period the time order is d0, e0, d1, e1.
* Retiming (all flops rising-edge, static TG master-slave; each sample first taken ~0.8 to 1.2 ns after its own
* clock edge, in the middle of its valid window):
*   d0 -> flop on ck180 (a0) -> flop on ck180 (do0)      a0 also gives the next period's d0 for e1's rule
*   e0 -> flop on ck0   (b0) -> flop on ck180 (eo0)
*   d1 -> flop on ck0   (c0) -> flop on ck180 (do1)
*   e1 ---------------------> flop on ck180 (eo1)
* so do0 eo0 do1 eo1 of period k change together just after the ck180 edge that ends period k+1's first UI
* (3 UI after period k's ck0 edge), stable across the next ck0 edge where the demuxes take them.
* Phase detector on the ck180 register bank (A = d0(k), B = e0(k), C = d1(k), D = e1(k), N = d0(k+1) from a0),
* the cell interfaces' rule on both edges of the period, each vote one complex gate from the bank's two polarities:
*   up0 = B = C != A (edge 0 late)    dn0 = A = B != C (edge 0 early)
*   up1 = D = N != C (edge 1 late)    dn1 = C = D != N (edge 1 early)
*   up = pd_en & (up0 | up1),  dn = pd_en & (dn0 | dn1)   (up & dn both 1 cancel in the VCO)
* up/dn change with the bank (just after ck180) and hold one period; pd_en enters the last gate (AOI21).
* Clocks: each phase is the true clock rail of its flops (no buffer delay in the data path) and drives one local
* inverter for the complement rail; phases that clock fewer flops carry dummy gates, so each of the four phases
* sees the same load: five flops' clock gates + one inverter.
* Data inputs: each d/e input drives one inverter (the sampled data is stored inverted inside; the PD is
* polarity-free and the output drivers invert back).
.subckt fogrx_alex d0 e0 d1 e1 ck0 ck90 ck180 ck270 pd_en up dn do0 eo0 do1 eo1 vdd vss

* ck0: true rail = ck0; ck0b = !ck0; five flops' clock gates on each (real + dummy)
XMck0i1n ck0b ck0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ck0b rail driver, identical on all four phases: ~45 ps edges into five flops' clock gates (~12 fF) (pull-down)
XMck0i1p ck0b ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ ck0b rail driver, identical on all four phases: ~45 ps edges into five flops' clock gates (~12 fF) (pull-up, ~2x for the pfet's lower mobility)
* dummy clock gates: 3 flops' worth on each rail, so ck0 sees the same load as ck180
XMck0dbn vss ck0b vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ dummy: 3 flops' nfet clock gates on ck0b
XMck0dbp vdd ck0b vdd vdd sky130_fd_pr__pfet_01v8 w=2.83 l=0.15 ad=0.8207 as=0.8207 pd=6.24 ps=6.24 $ dummy: 3 flops' pfet clock gates on ck0b
XMck0dpn vss ck0 vss vss sky130_fd_pr__nfet_01v8 w=2.83 l=0.15 ad=0.8207 as=0.8207 pd=6.24 ps=6.24 $ dummy: 3 flops' nfet clock gates on ck0
XMck0dpp vdd ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ dummy: 3 flops' pfet clock gates on ck0

* ck90: true rail = ck90; ck90b = !ck90; five flops' clock gates on each (real + dummy)
XMck90i1n ck90b ck90 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ck90b rail driver, identical on all four phases: ~45 ps edges into five flops' clock gates (~12 fF) (pull-down)
XMck90i1p ck90b ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ ck90b rail driver, identical on all four phases: ~45 ps edges into five flops' clock gates (~12 fF) (pull-up, ~2x for the pfet's lower mobility)
* dummy clock gates: 5 flops' worth on each rail, so ck90 sees the same load as ck180
XMck90dbn vss ck90b vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ dummy: 5 flops' nfet clock gates on ck90b
XMck90dbp vdd ck90b vdd vdd sky130_fd_pr__pfet_01v8 w=4.72 l=0.15 ad=1.3688 as=1.3688 pd=10.02 ps=10.02 $ dummy: 5 flops' pfet clock gates on ck90b
XMck90dpn vss ck90 vss vss sky130_fd_pr__nfet_01v8 w=4.72 l=0.15 ad=1.3688 as=1.3688 pd=10.02 ps=10.02 $ dummy: 5 flops' nfet clock gates on ck90
XMck90dpp vdd ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ dummy: 5 flops' pfet clock gates on ck90

* ck180: true rail = ck180; ck180b = !ck180; five flops' clock gates on each (real + dummy)
XMck180i1n ck180b ck180 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ck180b rail driver, identical on all four phases: ~45 ps edges into five flops' clock gates (~12 fF) (pull-down)
XMck180i1p ck180b ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ ck180b rail driver, identical on all four phases: ~45 ps edges into five flops' clock gates (~12 fF) (pull-up, ~2x for the pfet's lower mobility)

* ck270: true rail = ck270; ck270b = !ck270; five flops' clock gates on each (real + dummy)
XMck270i1n ck270b ck270 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ck270b rail driver, identical on all four phases: ~45 ps edges into five flops' clock gates (~12 fF) (pull-down)
XMck270i1p ck270b ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ ck270b rail driver, identical on all four phases: ~45 ps edges into five flops' clock gates (~12 fF) (pull-up, ~2x for the pfet's lower mobility)
* dummy clock gates: 5 flops' worth on each rail, so ck270 sees the same load as ck180
XMck270dbn vss ck270b vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ dummy: 5 flops' nfet clock gates on ck270b
XMck270dbp vdd ck270b vdd vdd sky130_fd_pr__pfet_01v8 w=4.72 l=0.15 ad=1.3688 as=1.3688 pd=10.02 ps=10.02 $ dummy: 5 flops' pfet clock gates on ck270b
XMck270dpn vss ck270 vss vss sky130_fd_pr__nfet_01v8 w=4.72 l=0.15 ad=1.3688 as=1.3688 pd=10.02 ps=10.02 $ dummy: 5 flops' nfet clock gates on ck270
XMck270dpp vdd ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ dummy: 5 flops' pfet clock gates on ck270

* data input inverters: one gate on each sampler output (~2 fF)
XMid0n d0n d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ d0 input inverter, min size: the only load on the sampler's q (pull-down)
XMid0p d0n d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ d0 input inverter, min size: the only load on the sampler's q (pull-up, ~2x for the pfet's lower mobility)
XMie0n e0n e0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ e0 input inverter, min size: the only load on the sampler's q (pull-down)
XMie0p e0n e0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ e0 input inverter, min size: the only load on the sampler's q (pull-up, ~2x for the pfet's lower mobility)
XMid1n d1n d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ d1 input inverter, min size: the only load on the sampler's q (pull-down)
XMid1p d1n d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ d1 input inverter, min size: the only load on the sampler's q (pull-up, ~2x for the pfet's lower mobility)
XMie1n e1n e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ e1 input inverter, min size: the only load on the sampler's q (pull-down)
XMie1p e1n e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ e1 input inverter, min size: the only load on the sampler's q (pull-up, ~2x for the pfet's lower mobility)

* first rank: each sample taken in the middle of its valid window
* flop a0: d0 on ck180 (0.8 ns after d0's ck0 edge); holds !d0(k) until the next ck180
XMa0t1n d0n ck180b a0_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node
XMa0t1p d0n ck180 a0_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, pfet half; min size
XMa0min a0_mb a0_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-down)
XMa0mip a0_mb a0_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-up, ~2x for the pfet's lower mobility)
XMa0mfp1 a0_mp a0_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (clocked inverter, on while ck high), min size
XMa0mfp2 a0_m ck180b a0_mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMa0mfn2 a0_m ck180 a0_mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMa0mfn1 a0_mn a0_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, min size
XMa0t2n a0_mb ck180 a0_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, open while ck high; 0.84 um: a min gate took 250 ps to move the slave node and its taps
XMa0t2p a0_mb ck180b a0_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, pfet half (passes the high level)
XMa0sin a0_q a0_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter: drives ra's input and the N literal inverter (~6 fF) (pull-down)
XMa0sip a0_q a0_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ output inverter: drives ra's input and the N literal inverter (~6 fF) (pull-up, ~2x for the pfet's lower mobility)
XMa0sfp1 a0_sp a0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (clocked inverter, on while ck low), min size
XMa0sfp2 a0_s ck180 a0_sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMa0sfn2 a0_s ck180b a0_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMa0sfn1 a0_sn a0_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, min size
XMa0tpn cN a0_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic tap on the slave node: complement literal one stage after the clock, two logic gates (~6 fF) (pull-down)
XMa0tpp cN a0_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ logic tap on the slave node: complement literal one stage after the clock, two logic gates (~6 fF) (pull-up, ~2x for the pfet's lower mobility)
* flop b0: e0 on ck0 (1.2 ns after e0's ck90 edge)
XMb0t1n e0n ck0b b0_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node
XMb0t1p e0n ck0 b0_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, pfet half; min size
XMb0min b0_mb b0_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-down)
XMb0mip b0_mb b0_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-up, ~2x for the pfet's lower mobility)
XMb0mfp1 b0_mp b0_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (clocked inverter, on while ck high), min size
XMb0mfp2 b0_m ck0b b0_mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMb0mfn2 b0_m ck0 b0_mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMb0mfn1 b0_mn b0_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, min size
XMb0t2n b0_mb ck0 b0_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, open while ck high; 0.84 um: a min gate took 250 ps to move the slave node and its taps
XMb0t2p b0_mb ck0b b0_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, pfet half (passes the high level)
XMb0sin b0_q b0_s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave output inverter: q drives the next flop's input gate in ~40 ps (pull-down)
XMb0sip b0_q b0_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ slave output inverter: q drives the next flop's input gate in ~40 ps (pull-up, ~2x for the pfet's lower mobility)
XMb0sfp1 b0_sp b0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (clocked inverter, on while ck low), min size
XMb0sfp2 b0_s ck0 b0_sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMb0sfn2 b0_s ck0b b0_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMb0sfn1 b0_sn b0_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, min size
* flop c0: d1 on ck0 (0.8 ns after d1's ck180 edge)
XMc0t1n d1n ck0b c0_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node
XMc0t1p d1n ck0 c0_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, pfet half; min size
XMc0min c0_mb c0_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-down)
XMc0mip c0_mb c0_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-up, ~2x for the pfet's lower mobility)
XMc0mfp1 c0_mp c0_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (clocked inverter, on while ck high), min size
XMc0mfp2 c0_m ck0b c0_mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMc0mfn2 c0_m ck0 c0_mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMc0mfn1 c0_mn c0_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, min size
XMc0t2n c0_mb ck0 c0_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, open while ck high; 0.84 um: a min gate took 250 ps to move the slave node and its taps
XMc0t2p c0_mb ck0b c0_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, pfet half (passes the high level)
XMc0sin c0_q c0_s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave output inverter: q drives the next flop's input gate in ~40 ps (pull-down)
XMc0sip c0_q c0_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ slave output inverter: q drives the next flop's input gate in ~40 ps (pull-up, ~2x for the pfet's lower mobility)
XMc0sfp1 c0_sp c0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (clocked inverter, on while ck low), min size
XMc0sfp2 c0_s ck0 c0_sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMc0sfn2 c0_s ck0b c0_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMc0sfn1 c0_sn c0_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, min size

* output bank on ck180: the four samples of one period, and (a0) the next period's d0
* flop ra: do0 <- a0 (shift on the same rails: hold is a0's clock-to-q)
XMrat1n a0_q ck180b ra_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node
XMrat1p a0_q ck180 ra_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, pfet half; min size
XMramin ra_mb ra_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-down)
XMramip ra_mb ra_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-up, ~2x for the pfet's lower mobility)
XMramfp1 ra_mp ra_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (clocked inverter, on while ck high), min size
XMramfp2 ra_m ck180b ra_mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMramfn2 ra_m ck180 ra_mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMramfn1 ra_mn ra_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, min size
XMrat2n ra_mb ck180 ra_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, open while ck high; 0.84 um: a min gate took 250 ps to move the slave node and its taps
XMrat2p ra_mb ck180b ra_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, pfet half (passes the high level)
XMrasin ra_q ra_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bank output inverter: drives only the pin driver, one logic tap and its keeper (~10 fF) in ~45 ps (pull-down)
XMrasip ra_q ra_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bank output inverter: drives only the pin driver, one logic tap and its keeper (~10 fF) in ~45 ps (pull-up, ~2x for the pfet's lower mobility)
XMrasfp1 ra_sp ra_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (clocked inverter, on while ck low), min size
XMrasfp2 ra_s ck180 ra_sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMrasfn2 ra_s ck180b ra_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMrasfn1 ra_sn ra_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, min size
XMratpn cA ra_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic tap on the slave node: complement literal one stage after the clock, two logic gates (~6 fF) (pull-down)
XMratpp cA ra_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ logic tap on the slave node: complement literal one stage after the clock, two logic gates (~6 fF) (pull-up, ~2x for the pfet's lower mobility)
* flop rb: eo0 <- b0 (0.8 ns after b0 changes)
XMrbt1n b0_q ck180b rb_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node
XMrbt1p b0_q ck180 rb_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, pfet half; min size
XMrbmin rb_mb rb_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-down)
XMrbmip rb_mb rb_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-up, ~2x for the pfet's lower mobility)
XMrbmfp1 rb_mp rb_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (clocked inverter, on while ck high), min size
XMrbmfp2 rb_m ck180b rb_mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMrbmfn2 rb_m ck180 rb_mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMrbmfn1 rb_mn rb_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, min size
XMrbt2n rb_mb ck180 rb_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, open while ck high; 0.84 um: a min gate took 250 ps to move the slave node and its taps
XMrbt2p rb_mb ck180b rb_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, pfet half (passes the high level)
XMrbsin rb_q rb_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bank output inverter: drives only the pin driver, one logic tap and its keeper (~10 fF) in ~45 ps (pull-down)
XMrbsip rb_q rb_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bank output inverter: drives only the pin driver, one logic tap and its keeper (~10 fF) in ~45 ps (pull-up, ~2x for the pfet's lower mobility)
XMrbsfp1 rb_sp rb_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (clocked inverter, on while ck low), min size
XMrbsfp2 rb_s ck180 rb_sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMrbsfn2 rb_s ck180b rb_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMrbsfn1 rb_sn rb_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, min size
XMrbtpn cB rb_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic tap on the slave node: complement literal one stage after the clock, two logic gates (~6 fF) (pull-down)
XMrbtpp cB rb_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ logic tap on the slave node: complement literal one stage after the clock, two logic gates (~6 fF) (pull-up, ~2x for the pfet's lower mobility)
* flop rc: do1 <- c0 (0.8 ns after c0 changes)
XMrct1n c0_q ck180b rc_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node
XMrct1p c0_q ck180 rc_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, pfet half; min size
XMrcmin rc_mb rc_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-down)
XMrcmip rc_mb rc_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-up, ~2x for the pfet's lower mobility)
XMrcmfp1 rc_mp rc_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (clocked inverter, on while ck high), min size
XMrcmfp2 rc_m ck180b rc_mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMrcmfn2 rc_m ck180 rc_mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMrcmfn1 rc_mn rc_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, min size
XMrct2n rc_mb ck180 rc_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, open while ck high; 0.84 um: a min gate took 250 ps to move the slave node and its taps
XMrct2p rc_mb ck180b rc_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, pfet half (passes the high level)
XMrcsin rc_q rc_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bank output inverter: drives only the pin driver, one logic tap and its keeper (~10 fF) in ~45 ps (pull-down)
XMrcsip rc_q rc_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bank output inverter: drives only the pin driver, one logic tap and its keeper (~10 fF) in ~45 ps (pull-up, ~2x for the pfet's lower mobility)
XMrcsfp1 rc_sp rc_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (clocked inverter, on while ck low), min size
XMrcsfp2 rc_s ck180 rc_sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMrcsfn2 rc_s ck180b rc_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMrcsfn1 rc_sn rc_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, min size
XMrctpn cC rc_s vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic tap on the slave node: complement literal one stage after the clock, four logic gates (~12 fF) (pull-down)
XMrctpp cC rc_s vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ logic tap on the slave node: complement literal one stage after the clock, four logic gates (~12 fF) (pull-up, ~2x for the pfet's lower mobility)
* flop rd: eo1 <- e1 directly (1.2 ns after e1's ck270 edge)
XMrdt1n e1n ck180b rd_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node
XMrdt1p e1n ck180 rd_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, pfet half; min size
XMrdmin rd_mb rd_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-down)
XMrdmip rd_mb rd_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ master inverter: charges the slave node (~10 fF with its taps) through the slave gate in ~50 ps (pull-up, ~2x for the pfet's lower mobility)
XMrdmfp1 rd_mp rd_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (clocked inverter, on while ck high), min size
XMrdmfp2 rd_m ck180b rd_mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMrdmfn2 rd_m ck180 rd_mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock switch, min size
XMrdmfn1 rd_mn rd_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, min size
XMrdt2n rd_mb ck180 rd_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, open while ck high; 0.84 um: a min gate took 250 ps to move the slave node and its taps
XMrdt2p rd_mb ck180b rd_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, pfet half (passes the high level)
XMrdsin rd_q rd_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bank output inverter: drives only the pin driver, one logic tap and its keeper (~10 fF) in ~45 ps (pull-down)
XMrdsip rd_q rd_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bank output inverter: drives only the pin driver, one logic tap and its keeper (~10 fF) in ~45 ps (pull-up, ~2x for the pfet's lower mobility)
XMrdsfp1 rd_sp rd_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (clocked inverter, on while ck low), min size
XMrdsfp2 rd_s ck180 rd_sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMrdsfn2 rd_s ck180b rd_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock switch, min size
XMrdsfn1 rd_sn rd_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, min size
XMrdtpn cD rd_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic tap on the slave node: complement literal one stage after the clock, two logic gates (~6 fF) (pull-down)
XMrdtpp cD rd_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ logic tap on the slave node: complement literal one stage after the clock, two logic gates (~6 fF) (pull-up, ~2x for the pfet's lower mobility)

* logic literals: each flop's slave node s holds the true sample (ra_s = A, rb_s = B, rc_s = C, rd_s = D,
* a0_s = N) and q its complement; the complement literal cX is the tap inverter on s (above, one stage after
* the clock), the true literal pX an inverter on q, so q carries only its keeper, the pin driver and one gate
XMtAn pA ra_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ A true literal: 2 logic gates (~6 fF) (pull-down)
XMtAp pA ra_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ A true literal: 2 logic gates (~6 fF) (pull-up, ~2x for the pfet's lower mobility)
XMtBn pB rb_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ B true literal: 2 logic gates (~6 fF) (pull-down)
XMtBp pB rb_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ B true literal: 2 logic gates (~6 fF) (pull-up, ~2x for the pfet's lower mobility)
XMtCn pC rc_q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ C true literal: 4 logic gates (~12 fF) (pull-down)
XMtCp pC rc_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ C true literal: 4 logic gates (~12 fF) (pull-up, ~2x for the pfet's lower mobility)
XMtDn pD rd_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ D true literal: 2 logic gates (~6 fF) (pull-down)
XMtDp pD rd_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ D true literal: 2 logic gates (~6 fF) (pull-up, ~2x for the pfet's lower mobility)
XMtNn pN a0_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ N true literal: 2 logic gates (~6 fF) (pull-down)
XMtNp pN a0_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ N true literal: 2 logic gates (~6 fF) (pull-up, ~2x for the pfet's lower mobility)

* edge votes, one complex gate each (active low): edge 0 between A and C with sample B, edge 1 between C and N
* late (up):  the edge sample equals the next bit and differs from the previous: B = C != A;  D = N != C
* early (dn): the edge sample equals the previous bit and differs from the next: A = B != C;  C = D != N
XMu0na0 u0b pB u0_a1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu0na1 u0_a1 pC u0_a2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu0na2 u0_a2 cA vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu0nb0 u0b cB u0_b1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu0nb1 u0_b1 cC u0_b2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu0nb2 u0_b2 pA vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu0pa0 u0_z pB vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): parallel pfets, two in series to the output
XMu0pa1 u0_z pC vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): parallel pfets, two in series to the output
XMu0pa2 u0_z cA vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): parallel pfets, two in series to the output
XMu0pb0 u0b cB u0_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): parallel pfets, second group
XMu0pb1 u0b cC u0_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): parallel pfets, second group
XMu0pb2 u0b pA u0_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u0b = !(B&C&!A | !B&!C&A): parallel pfets, second group
XMd0vna0 d0b pA d0v_a1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd0vna1 d0v_a1 pB d0v_a2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd0vna2 d0v_a2 cC vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd0vnb0 d0b cA d0v_b1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd0vnb1 d0v_b1 cB d0v_b2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd0vnb2 d0v_b2 pC vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd0vpa0 d0v_z pA vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): parallel pfets, two in series to the output
XMd0vpa1 d0v_z pB vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): parallel pfets, two in series to the output
XMd0vpa2 d0v_z cC vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): parallel pfets, two in series to the output
XMd0vpb0 d0b cA d0v_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): parallel pfets, second group
XMd0vpb1 d0b cB d0v_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): parallel pfets, second group
XMd0vpb2 d0b pC d0v_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d0b = !(A&B&!C | !A&!B&C): parallel pfets, second group
XMu1na0 u1b pD u1_a1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu1na1 u1_a1 pN u1_a2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu1na2 u1_a2 cC vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu1nb0 u1b cD u1_b1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu1nb1 u1_b1 cN u1_b2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu1nb2 u1_b2 pC vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): three-nfet stack, 1.26 um each ~ one 0.42 um
XMu1pa0 u1_z pD vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): parallel pfets, two in series to the output
XMu1pa1 u1_z pN vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): parallel pfets, two in series to the output
XMu1pa2 u1_z cC vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): parallel pfets, two in series to the output
XMu1pb0 u1b cD u1_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): parallel pfets, second group
XMu1pb1 u1b cN u1_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): parallel pfets, second group
XMu1pb2 u1b pC u1_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ u1b = !(D&N&!C | !D&!N&C): parallel pfets, second group
XMd1vna0 d1b pC d1v_a1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd1vna1 d1v_a1 pD d1v_a2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd1vna2 d1v_a2 cN vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd1vnb0 d1b cC d1v_b1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd1vnb1 d1v_b1 cD d1v_b2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd1vnb2 d1v_b2 pN vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): three-nfet stack, 1.26 um each ~ one 0.42 um
XMd1vpa0 d1v_z pC vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): parallel pfets, two in series to the output
XMd1vpa1 d1v_z pD vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): parallel pfets, two in series to the output
XMd1vpa2 d1v_z cN vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): parallel pfets, two in series to the output
XMd1vpb0 d1b cC d1v_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): parallel pfets, second group
XMd1vpb1 d1b cD d1v_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): parallel pfets, second group
XMd1vpb2 d1b pN d1v_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ d1b = !(C&D&!N | !C&!D&N): parallel pfets, second group

* outputs, pd_en in the last stage: up = !(u0b&u1b | !pd_en) = pd_en & (up0 | up1); dn likewise
XMpen pdenb pd_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd_en input inverter, min size: pd_en is static (pull-down)
XMpep pdenb pd_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pd_en input inverter, min size: pd_en is static (pull-up, ~2x for the pfet's lower mobility)
XMoun1 up u0b ou_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up driver: VCO fine input + 10 fF in ~50 ps: a-b pull-down stack
XMoun2 ou_x u1b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up driver: VCO fine input + 10 fF in ~50 ps: a-b pull-down stack
XMoun3 up pdenb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ up driver: VCO fine input + 10 fF in ~50 ps: c pull-down (single device, half width)
XMoup1 ou_z u0b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ up driver: VCO fine input + 10 fF in ~50 ps: a|b pull-up pair
XMoup2 ou_z u1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ up driver: VCO fine input + 10 fF in ~50 ps: a|b pull-up pair
XMoup3 up pdenb ou_z vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ up driver: VCO fine input + 10 fF in ~50 ps: c pull-up in series
XModn1 dn d0b od_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dn driver: same as up so the VCO sees matched steps: a-b pull-down stack
XModn2 od_x d1b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dn driver: same as up so the VCO sees matched steps: a-b pull-down stack
XModn3 dn pdenb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dn driver: same as up so the VCO sees matched steps: c pull-down (single device, half width)
XModp1 od_z d0b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ dn driver: same as up so the VCO sees matched steps: a|b pull-up pair
XModp2 od_z d1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ dn driver: same as up so the VCO sees matched steps: a|b pull-up pair
XModp3 dn pdenb od_z vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ dn driver: same as up so the VCO sees matched steps: c pull-up in series

* output drivers: do/eo = !(bank q), each into a demux input + 10 fF
XModo0n do0 ra_q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ do0 driver: demux input + 10 fF in ~40 ps (pull-down)
XModo0p do0 ra_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ do0 driver: demux input + 10 fF in ~40 ps (pull-up, ~2x for the pfet's lower mobility)
XMoeo0n eo0 rb_q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ eo0 driver: demux input + 10 fF in ~40 ps (pull-down)
XMoeo0p eo0 rb_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ eo0 driver: demux input + 10 fF in ~40 ps (pull-up, ~2x for the pfet's lower mobility)
XModo1n do1 rc_q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ do1 driver: demux input + 10 fF in ~40 ps (pull-down)
XModo1p do1 rc_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ do1 driver: demux input + 10 fF in ~40 ps (pull-up, ~2x for the pfet's lower mobility)
XMoeo1n eo1 rd_q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ eo1 driver: demux input + 10 fF in ~40 ps (pull-down)
XMoeo1p eo1 rd_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ eo1 driver: demux input + 10 fF in ~40 ps (pull-up, ~2x for the pfet's lower mobility)

* wire loads: 2 fF on each internal net
Cw1 ck0b vss 2f $ wire load
Cw2 ck90b vss 2f $ wire load
Cw3 ck180b vss 2f $ wire load
Cw4 ck270b vss 2f $ wire load
Cw5 d0n vss 2f $ wire load
Cw6 e0n vss 2f $ wire load
Cw7 d1n vss 2f $ wire load
Cw8 e1n vss 2f $ wire load
Cw9 cN vss 2f $ wire load
Cw10 a0_m vss 2f $ wire load
Cw11 a0_mb vss 2f $ wire load
Cw12 a0_s vss 2f $ wire load
Cw13 a0_q vss 2f $ wire load
Cw14 a0_mp vss 2f $ wire load
Cw15 a0_mn vss 2f $ wire load
Cw16 a0_sp vss 2f $ wire load
Cw17 a0_sn vss 2f $ wire load
Cw18 b0_m vss 2f $ wire load
Cw19 b0_mb vss 2f $ wire load
Cw20 b0_s vss 2f $ wire load
Cw21 b0_q vss 2f $ wire load
Cw22 b0_mp vss 2f $ wire load
Cw23 b0_mn vss 2f $ wire load
Cw24 b0_sp vss 2f $ wire load
Cw25 b0_sn vss 2f $ wire load
Cw26 c0_m vss 2f $ wire load
Cw27 c0_mb vss 2f $ wire load
Cw28 c0_s vss 2f $ wire load
Cw29 c0_q vss 2f $ wire load
Cw30 c0_mp vss 2f $ wire load
Cw31 c0_mn vss 2f $ wire load
Cw32 c0_sp vss 2f $ wire load
Cw33 c0_sn vss 2f $ wire load
Cw34 cA vss 2f $ wire load
Cw35 ra_m vss 2f $ wire load
Cw36 ra_mb vss 2f $ wire load
Cw37 ra_s vss 2f $ wire load
Cw38 ra_q vss 2f $ wire load
Cw39 ra_mp vss 2f $ wire load
Cw40 ra_mn vss 2f $ wire load
Cw41 ra_sp vss 2f $ wire load
Cw42 ra_sn vss 2f $ wire load
Cw43 cB vss 2f $ wire load
Cw44 rb_m vss 2f $ wire load
Cw45 rb_mb vss 2f $ wire load
Cw46 rb_s vss 2f $ wire load
Cw47 rb_q vss 2f $ wire load
Cw48 rb_mp vss 2f $ wire load
Cw49 rb_mn vss 2f $ wire load
Cw50 rb_sp vss 2f $ wire load
Cw51 rb_sn vss 2f $ wire load
Cw52 cC vss 2f $ wire load
Cw53 rc_m vss 2f $ wire load
Cw54 rc_mb vss 2f $ wire load
Cw55 rc_s vss 2f $ wire load
Cw56 rc_q vss 2f $ wire load
Cw57 rc_mp vss 2f $ wire load
Cw58 rc_mn vss 2f $ wire load
Cw59 rc_sp vss 2f $ wire load
Cw60 rc_sn vss 2f $ wire load
Cw61 cD vss 2f $ wire load
Cw62 rd_m vss 2f $ wire load
Cw63 rd_mb vss 2f $ wire load
Cw64 rd_s vss 2f $ wire load
Cw65 rd_q vss 2f $ wire load
Cw66 rd_mp vss 2f $ wire load
Cw67 rd_mn vss 2f $ wire load
Cw68 rd_sp vss 2f $ wire load
Cw69 rd_sn vss 2f $ wire load
Cw70 pA vss 2f $ wire load
Cw71 pB vss 2f $ wire load
Cw72 pC vss 2f $ wire load
Cw73 pD vss 2f $ wire load
Cw74 pN vss 2f $ wire load
Cw75 u0_a1 vss 2f $ wire load
Cw76 u0_a2 vss 2f $ wire load
Cw77 u0_b1 vss 2f $ wire load
Cw78 u0_b2 vss 2f $ wire load
Cw79 u0_z vss 2f $ wire load
Cw80 u0b vss 2f $ wire load
Cw81 d0v_a1 vss 2f $ wire load
Cw82 d0v_a2 vss 2f $ wire load
Cw83 d0v_b1 vss 2f $ wire load
Cw84 d0v_b2 vss 2f $ wire load
Cw85 d0v_z vss 2f $ wire load
Cw86 d0b vss 2f $ wire load
Cw87 u1_a1 vss 2f $ wire load
Cw88 u1_a2 vss 2f $ wire load
Cw89 u1_b1 vss 2f $ wire load
Cw90 u1_b2 vss 2f $ wire load
Cw91 u1_z vss 2f $ wire load
Cw92 u1b vss 2f $ wire load
Cw93 d1v_a1 vss 2f $ wire load
Cw94 d1v_a2 vss 2f $ wire load
Cw95 d1v_b1 vss 2f $ wire load
Cw96 d1v_b2 vss 2f $ wire load
Cw97 d1v_z vss 2f $ wire load
Cw98 d1b vss 2f $ wire load
Cw99 pdenb vss 2f $ wire load
Cw100 ou_x vss 2f $ wire load
Cw101 ou_z vss 2f $ wire load
Cw102 od_x vss 2f $ wire load
Cw103 od_z vss 2f $ wire load
.ends fogrx_alex
