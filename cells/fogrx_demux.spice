* fogrx_demux: 1:5 demultiplexer of one sample stream
.subckt fogrx_demux d ck load q0 q1 q2 q3 q4 vdd vss

* clock complement: one inverter for the whole cell; ckb drives 19 clock gates (~15 fF with its wire)
XMckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ckb driver: ~40 ps edges, so the ck/ckb overlap stays short of a gate delay (pull-down)
XMckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ ckb driver (pull-up, 2x: pfet mobility)

* the first master's own ckb: its clock nfet shuts ~15 ps after ck rises, where the shared ckb (21 gates) took
* ~40 ps, during which d rising after the edge still pulled m4 down and slowed the slave
XMck4n ckb4 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ private ckb for the first master, min size: one 0.84 um gate (pull-down)
XMck4p ckb4 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ private ckb (pull-up, 2x: pfet mobility)

* load buffer: ldn = !load, ldp = load; each drives five mux gates (~4 fF); load sees one min inverter. load
* changes only while ck is high (~0.25 ns after it rises), when every master is shut.
XMldnn ldn load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load input inverter, min size (pull-down)
XMldnp ldn load vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load input inverter (pull-up, 2x: pfet mobility)
XMldpn ldp ldn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ true load rail, min size (pull-down)
XMldpp ldp ldn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ true load rail (pull-up, 2x: pfet mobility)

* shift register: stage k = master m[k] (ck low) + slave s[k] (ck high); stage 4 takes d, stage k takes s[k+1].
* nfets min size, pfets 0.84: each node drives two to four gates and 2 fF of wire in < 200 ps against a 800 ps
* half-period.
* stage 4: d -> m4 -> s4. The first master is a transmission gate into x4 (dynamic, the inverter's gate only) and a
* static inverter to m4 = !d: a pfet alone charges x4, where the clocked-CMOS master's two 2.52 um pfets in series
* charged m4 with its drains (setup 200 ps at ss_cold). Open while ck is low: pfet gate ck (shuts as
* ck rises), nfet gate ckb4 (the private ckb: shuts ~15 ps later).
XMm4tn d ckb4 x4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first master gate, nfet half (passes d low): 0.84, into x4 (~5 fF) in ~40 ps at ss
XMm4tp d ck x4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ first master gate, pfet half (passes d high): 1.26, cold pfets are the slow side
XMm4in m4 x4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first master inverter: m4 = !x4, drives the slave's data gates + 2 fF in ~40 ps (pull-down)
XMm4ip m4 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ first master inverter (pull-up, 2x: pfet mobility)
XMs4pd s4_p m4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMs4pc s4 ckb s4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMs4nc s4 ck s4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output; L = 0.4: the falling edge (on ck itself) must come >= 50 ps after the next master's hold (36 ps at ff with L = 0.15)
XMs4nd s4_n m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet, L = 0.4 (as the clock nfet)
* stage 3: s4 -> m3 -> s3
XMm3pd m3_p s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master data pfet: two-high pull-up stack
XMm3pc m3 ck m3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMm3nc m3 ckb m3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMm3nd m3_n s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master data nfet, min size
XMs3pd s3_p m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMs3pc s3 ckb s3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMs3nc s3 ck s3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output; L = 0.4: the falling edge (on ck itself) must come >= 50 ps after the next master's hold (36 ps at ff with L = 0.15)
XMs3nd s3_n m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet, L = 0.4 (as the clock nfet)
* stage 2: s3 -> m2 -> s2
XMm2pd m2_p s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master data pfet: two-high pull-up stack
XMm2pc m2 ck m2_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMm2nc m2 ckb m2_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMm2nd m2_n s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master data nfet, min size
XMs2pd s2_p m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMs2pc s2 ckb s2_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMs2nc s2 ck s2_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output; L = 0.4: the falling edge (on ck itself) must come >= 50 ps after the next master's hold (36 ps at ff with L = 0.15)
XMs2nd s2_n m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet, L = 0.4 (as the clock nfet)
* stage 1: s2 -> m1 -> s1
XMm1pd m1_p s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master data pfet: two-high pull-up stack
XMm1pc m1 ck m1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMm1nc m1 ckb m1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMm1nd m1_n s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master data nfet, min size
XMs1pd s1_p m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMs1pc s1 ckb s1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMs1nc s1 ck s1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output; L = 0.4: the falling edge (on ck itself) must come >= 50 ps after the next master's hold (36 ps at ff with L = 0.15)
XMs1nd s1_n m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet, L = 0.4 (as the clock nfet)
* stage 0: s1 -> m0 -> s0
XMm0pd m0_p s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master data pfet: two-high pull-up stack
XMm0pc m0 ck m0_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMm0nc m0 ckb m0_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMm0nd m0_n s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master data nfet, min size
XMs0pd s0_p m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMs0pc s0 ckb s0_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMs0nc s0 ck s0_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output; L = 0.4: the falling edge (on ck itself) must come >= 50 ps after the next master's hold (36 ps at ff with L = 0.15)
XMs0nd s0_n m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet, L = 0.4 (as the clock nfet)

* the word's bits for the parallel register: sb[k] = !s[k], static, valid from just after the ck rising edge before
* the word edge through the whole low half-period (min inverters: each drives two gates of the mux + 2 fF)
XMsb4n sb4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sb4 = !s4, min size: two mux gates + 2 fF in ~40 ps (pull-down)
XMsb4p sb4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sb4 = !s4 (pull-up, 2x: pfet mobility)
XMsb3n sb3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sb3 = !s3, min size: two mux gates + 2 fF in ~40 ps (pull-down)
XMsb3p sb3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sb3 = !s3 (pull-up, 2x: pfet mobility)
XMsb2n sb2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sb2 = !s2, min size: two mux gates + 2 fF in ~40 ps (pull-down)
XMsb2p sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sb2 = !s2 (pull-up, 2x: pfet mobility)
XMsb1n sb1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sb1 = !s1, min size: two mux gates + 2 fF in ~40 ps (pull-down)
XMsb1p sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sb1 = !s1 (pull-up, 2x: pfet mobility)
XMsb0n sb0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sb0 = !s0, min size: two mux gates + 2 fF in ~40 ps (pull-down)
XMsb0p sb0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sb0 = !s0 (pull-up, 2x: pfet mobility)

* parallel register, bit k: pm[k] = !(load ? a[k] : y[k]) while ck low (three-high stacks, 0.42 n / 0.84 p: settles
* in < 300 ps at ss, the half-period is 800 ps); y[k] = !pm[k] while ck high; q[k] = !y[k] (drives 12 fF)
* bit 4: a = sb4 = !s4
XMp4nc pm4 ckb p4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMp4nl p4_n ldp p4_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'load': select nfet
XMp4na p4_a sb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'load': data nfet (a gate only: no pass path)
XMp4nh p4_n ldn p4_h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'hold': select nfet
XMp4ny p4_h y4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'hold': data nfet from the own slave
XMp4pc pm4 ck p4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMp4pl p4_p ldn p4_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'load': select pfet, 0.84 (three-high stack)
XMp4pa p4_b sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'load': data pfet
XMp4ph p4_p ldp p4_g vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'hold': select pfet
XMp4py p4_g y4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'hold': data pfet
XMy4pd y4_p pm4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMy4pc y4 ckb y4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMy4nc y4 ck y4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output
XMy4nd y4_n pm4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet, min size
XMq4n q4 y4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ q driver: 12 fF in ~80 ps (pull-down)
XMq4p q4 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ q driver (pull-up, 2x: pfet mobility)
* bit 3: a = sb3 = !s3
XMp3nc pm3 ckb p3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMp3nl p3_n ldp p3_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'load': select nfet
XMp3na p3_a sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'load': data nfet (a gate only: no pass path)
XMp3nh p3_n ldn p3_h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'hold': select nfet
XMp3ny p3_h y3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'hold': data nfet from the own slave
XMp3pc pm3 ck p3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMp3pl p3_p ldn p3_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'load': select pfet, 0.84 (three-high stack)
XMp3pa p3_b sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'load': data pfet
XMp3ph p3_p ldp p3_g vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'hold': select pfet
XMp3py p3_g y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'hold': data pfet
XMy3pd y3_p pm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMy3pc y3 ckb y3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMy3nc y3 ck y3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output
XMy3nd y3_n pm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet, min size
XMq3n q3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ q driver: 12 fF in ~80 ps (pull-down)
XMq3p q3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ q driver (pull-up, 2x: pfet mobility)
* bit 2: a = sb2 = !s2
XMp2nc pm2 ckb p2_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMp2nl p2_n ldp p2_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'load': select nfet
XMp2na p2_a sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'load': data nfet (a gate only: no pass path)
XMp2nh p2_n ldn p2_h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'hold': select nfet
XMp2ny p2_h y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'hold': data nfet from the own slave
XMp2pc pm2 ck p2_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMp2pl p2_p ldn p2_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'load': select pfet, 0.84 (three-high stack)
XMp2pa p2_b sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'load': data pfet
XMp2ph p2_p ldp p2_g vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'hold': select pfet
XMp2py p2_g y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'hold': data pfet
XMy2pd y2_p pm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMy2pc y2 ckb y2_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMy2nc y2 ck y2_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output
XMy2nd y2_n pm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet, min size
XMq2n q2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ q driver: 12 fF in ~80 ps (pull-down)
XMq2p q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ q driver (pull-up, 2x: pfet mobility)
* bit 1: a = sb1 = !s1
XMp1nc pm1 ckb p1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMp1nl p1_n ldp p1_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'load': select nfet
XMp1na p1_a sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'load': data nfet (a gate only: no pass path)
XMp1nh p1_n ldn p1_h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'hold': select nfet
XMp1ny p1_h y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'hold': data nfet from the own slave
XMp1pc pm1 ck p1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMp1pl p1_p ldn p1_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'load': select pfet, 0.84 (three-high stack)
XMp1pa p1_b sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'load': data pfet
XMp1ph p1_p ldp p1_g vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'hold': select pfet
XMp1py p1_g y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'hold': data pfet
XMy1pd y1_p pm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMy1pc y1 ckb y1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMy1nc y1 ck y1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output
XMy1nd y1_n pm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet, min size
XMq1n q1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ q driver: 12 fF in ~80 ps (pull-down)
XMq1p q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ q driver (pull-up, 2x: pfet mobility)
* bit 0: a = sb0 = !s0
XMp0nc pm0 ckb p0_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMp0nl p0_n ldp p0_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'load': select nfet
XMp0na p0_a sb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'load': data nfet (a gate only: no pass path)
XMp0nh p0_n ldn p0_h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'hold': select nfet
XMp0ny p0_h y0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mux branch 'hold': data nfet from the own slave
XMp0pc pm0 ck p0_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMp0pl p0_p ldn p0_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'load': select pfet, 0.84 (three-high stack)
XMp0pa p0_b sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'load': data pfet
XMp0ph p0_p ldp p0_g vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'hold': select pfet
XMp0py p0_g y0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mux branch 'hold': data pfet
XMy0pd y0_p pm0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMy0pc y0 ckb y0_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMy0nc y0 ck y0_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output
XMy0nd y0_n pm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet, min size
XMq0n q0 y0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ q driver: 12 fF in ~80 ps (pull-down)
XMq0p q0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ q driver (pull-up, 2x: pfet mobility)

* wire loads: 2 fF on each internal net
Cw_ckb ckb vss 2f $ wire load
Cw_ckb4 ckb4 vss 2f $ wire load
Cw_ldn ldn vss 2f $ wire load
Cw_ldp ldp vss 2f $ wire load
Cw_m4 m4 vss 2f $ wire load
Cw_x4 x4 vss 2f $ wire load
Cw_s4 s4 vss 2f $ wire load
Cw_s4_p s4_p vss 2f $ wire load
Cw_s4_n s4_n vss 2f $ wire load
Cw_m3 m3 vss 2f $ wire load
Cw_m3_p m3_p vss 2f $ wire load
Cw_m3_n m3_n vss 2f $ wire load
Cw_s3 s3 vss 2f $ wire load
Cw_s3_p s3_p vss 2f $ wire load
Cw_s3_n s3_n vss 2f $ wire load
Cw_m2 m2 vss 2f $ wire load
Cw_m2_p m2_p vss 2f $ wire load
Cw_m2_n m2_n vss 2f $ wire load
Cw_s2 s2 vss 2f $ wire load
Cw_s2_p s2_p vss 2f $ wire load
Cw_s2_n s2_n vss 2f $ wire load
Cw_m1 m1 vss 2f $ wire load
Cw_m1_p m1_p vss 2f $ wire load
Cw_m1_n m1_n vss 2f $ wire load
Cw_s1 s1 vss 2f $ wire load
Cw_s1_p s1_p vss 2f $ wire load
Cw_s1_n s1_n vss 2f $ wire load
Cw_m0 m0 vss 2f $ wire load
Cw_m0_p m0_p vss 2f $ wire load
Cw_m0_n m0_n vss 2f $ wire load
Cw_s0 s0 vss 2f $ wire load
Cw_s0_p s0_p vss 2f $ wire load
Cw_s0_n s0_n vss 2f $ wire load
Cw_sb0 sb0 vss 2f $ wire load
Cw_sb1 sb1 vss 2f $ wire load
Cw_sb2 sb2 vss 2f $ wire load
Cw_sb3 sb3 vss 2f $ wire load
Cw_sb4 sb4 vss 2f $ wire load
Cw_pm4 pm4 vss 2f $ wire load
Cw_p4_n p4_n vss 2f $ wire load
Cw_p4_a p4_a vss 2f $ wire load
Cw_p4_h p4_h vss 2f $ wire load
Cw_p4_p p4_p vss 2f $ wire load
Cw_p4_b p4_b vss 2f $ wire load
Cw_p4_g p4_g vss 2f $ wire load
Cw_y4 y4 vss 2f $ wire load
Cw_y4_p y4_p vss 2f $ wire load
Cw_y4_n y4_n vss 2f $ wire load
Cw_pm3 pm3 vss 2f $ wire load
Cw_p3_n p3_n vss 2f $ wire load
Cw_p3_a p3_a vss 2f $ wire load
Cw_p3_h p3_h vss 2f $ wire load
Cw_p3_p p3_p vss 2f $ wire load
Cw_p3_b p3_b vss 2f $ wire load
Cw_p3_g p3_g vss 2f $ wire load
Cw_y3 y3 vss 2f $ wire load
Cw_y3_p y3_p vss 2f $ wire load
Cw_y3_n y3_n vss 2f $ wire load
Cw_pm2 pm2 vss 2f $ wire load
Cw_p2_n p2_n vss 2f $ wire load
Cw_p2_a p2_a vss 2f $ wire load
Cw_p2_h p2_h vss 2f $ wire load
Cw_p2_p p2_p vss 2f $ wire load
Cw_p2_b p2_b vss 2f $ wire load
Cw_p2_g p2_g vss 2f $ wire load
Cw_y2 y2 vss 2f $ wire load
Cw_y2_p y2_p vss 2f $ wire load
Cw_y2_n y2_n vss 2f $ wire load
Cw_pm1 pm1 vss 2f $ wire load
Cw_p1_n p1_n vss 2f $ wire load
Cw_p1_a p1_a vss 2f $ wire load
Cw_p1_h p1_h vss 2f $ wire load
Cw_p1_p p1_p vss 2f $ wire load
Cw_p1_b p1_b vss 2f $ wire load
Cw_p1_g p1_g vss 2f $ wire load
Cw_y1 y1 vss 2f $ wire load
Cw_y1_p y1_p vss 2f $ wire load
Cw_y1_n y1_n vss 2f $ wire load
Cw_pm0 pm0 vss 2f $ wire load
Cw_p0_n p0_n vss 2f $ wire load
Cw_p0_a p0_a vss 2f $ wire load
Cw_p0_h p0_h vss 2f $ wire load
Cw_p0_p p0_p vss 2f $ wire load
Cw_p0_b p0_b vss 2f $ wire load
Cw_p0_g p0_g vss 2f $ wire load
Cw_y0 y0 vss 2f $ wire load
Cw_y0_p y0_p vss 2f $ wire load
Cw_y0_n y0_n vss 2f $ wire load
.ends fogrx_demux
