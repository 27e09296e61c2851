* fogrx_demux: 1:5 demultiplexer of one retimed sample stream (d0, d1, e0 or e1) into five bits of the word.
* A 5-bit shift register on ck rising (d enters at s4; after five clocks s0 holds the oldest bit, s4 the newest)
* and a 5-bit parallel register q0..q4 that takes s0..s4 on the ck rising edge where load = 1 (mux-feedback
* enable: q[k] <= load ? s[k] : q[k]), so q changes only once a word, just after that edge (fogrx cell interfaces).
* Ten static transmission-gate master-slave flops (static: the parallel register holds a word for 8 ns at 125 C).
* Clock: ck drives one inverter (ckn); a second (ckp) makes the true phase; both rails go to all ten flops.
* The rails' skew (one inverter: 50 ps at ff, 65 ps at tt, 80 ps at ss, 50 % to 50 %) leaves master and slave
* partly open together at each edge; no flop input can change that soon: d changes mid-period, a shift stage's input
* follows its neighbour's clock-to-q (~200 ps), load changes after div5's clock-to-q (~200 ps) plus this cell's two
* load inverters and the mux gate.
* load is buffered the same way (ldn, ldp): one small inverter is all that load sees of this cell.
* Ports: d (CMOS, changes ~0.35 ns after ck falls), ck (ckw, 625 MHz), load (from fogrx_div5),
* q0..q4 (q0 oldest; each drives a sky130hd flop D, ~2 fF, and 10 fF of wire), vdd, vss.
.subckt fogrx_demux d ck load q0 q1 q2 q3 q4 vdd vss

* local clock rails: ckn = !ck, ckp = ck; each drives 40 gates of the ten flops (~30 fF)
XMcknn ckn ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ clock input inverter, the only ck load of this cell: ~80 ps edges into the ~45 fF rail (pull-down)
XMcknp ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ clock input inverter, the only ck load of this cell: ~80 ps edges into the ~45 fF rail (pull-up, 2x: pfet mobility)
XMckpn ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ true clock rail driver: 4/3 of ckn's, so ckp trails ckn by one fast inverter only (pull-down)
XMckpp ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ true clock rail driver: 4/3 of ckn's, so ckp trails ckn by one fast inverter only (pull-up, 2x: pfet mobility)

* load buffer: ldn = !load, ldp = load; each drives the five mux gates' halves (~5 fF)
XMldnn ldn load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ load input inverter, min size: ~2 fF on the shared load net (pull-down)
XMldnp ldn load vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ load input inverter, min size: ~2 fF on the shared load net (pull-up, 2x: pfet mobility)
XMldpn ldp ldn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ true load rail driver, min size: 1.6 ns to settle (pull-down)
XMldpp ldp ldn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ true load rail driver, min size: 1.6 ns to settle (pull-up, 2x: pfet mobility)

* shift register: s4 <= d, s3 <= s4, ..., s0 <= s1
* flop sh4: shift stage 4: d -> s4
XMsh4t1n d ckn sh4_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMsh4t1p d ckp sh4_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMsh4i1n sh4_mb sh4_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-down)
XMsh4i1p sh4_mb sh4_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-up, 2x: pfet mobility)
XMsh4k1n sh4_fm sh4_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMsh4k1p sh4_fm sh4_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMsh4f1n sh4_fm ckp sh4_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMsh4f1p sh4_fm ckn sh4_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMsh4t2n sh4_mb ckp sh4_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (nfet half)
XMsh4t2p sh4_mb ckn sh4_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (pfet half)
XMsh4i2n s4 sh4_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave output inverter, min size: drives the next stage's input gate, a mux gate and the keeper (~5 fF) (pull-down)
XMsh4i2p s4 sh4_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, min size: drives the next stage's input gate, a mux gate and the keeper (~5 fF) (pull-up, 2x: pfet mobility)
XMsh4k2n sh4_fs s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMsh4k2p sh4_fs s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMsh4f2n sh4_fs ckn sh4_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMsh4f2p sh4_fs ckp sh4_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* flop sh3: shift stage 3: s4 -> s3
XMsh3t1n s4 ckn sh3_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMsh3t1p s4 ckp sh3_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMsh3i1n sh3_mb sh3_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-down)
XMsh3i1p sh3_mb sh3_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-up, 2x: pfet mobility)
XMsh3k1n sh3_fm sh3_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMsh3k1p sh3_fm sh3_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMsh3f1n sh3_fm ckp sh3_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMsh3f1p sh3_fm ckn sh3_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMsh3t2n sh3_mb ckp sh3_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (nfet half)
XMsh3t2p sh3_mb ckn sh3_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (pfet half)
XMsh3i2n s3 sh3_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave output inverter, min size: drives the next stage's input gate, a mux gate and the keeper (~5 fF) (pull-down)
XMsh3i2p s3 sh3_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, min size: drives the next stage's input gate, a mux gate and the keeper (~5 fF) (pull-up, 2x: pfet mobility)
XMsh3k2n sh3_fs s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMsh3k2p sh3_fs s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMsh3f2n sh3_fs ckn sh3_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMsh3f2p sh3_fs ckp sh3_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* flop sh2: shift stage 2: s3 -> s2
XMsh2t1n s3 ckn sh2_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMsh2t1p s3 ckp sh2_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMsh2i1n sh2_mb sh2_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-down)
XMsh2i1p sh2_mb sh2_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-up, 2x: pfet mobility)
XMsh2k1n sh2_fm sh2_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMsh2k1p sh2_fm sh2_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMsh2f1n sh2_fm ckp sh2_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMsh2f1p sh2_fm ckn sh2_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMsh2t2n sh2_mb ckp sh2_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (nfet half)
XMsh2t2p sh2_mb ckn sh2_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (pfet half)
XMsh2i2n s2 sh2_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave output inverter, min size: drives the next stage's input gate, a mux gate and the keeper (~5 fF) (pull-down)
XMsh2i2p s2 sh2_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, min size: drives the next stage's input gate, a mux gate and the keeper (~5 fF) (pull-up, 2x: pfet mobility)
XMsh2k2n sh2_fs s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMsh2k2p sh2_fs s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMsh2f2n sh2_fs ckn sh2_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMsh2f2p sh2_fs ckp sh2_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* flop sh1: shift stage 1: s2 -> s1
XMsh1t1n s2 ckn sh1_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMsh1t1p s2 ckp sh1_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMsh1i1n sh1_mb sh1_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-down)
XMsh1i1p sh1_mb sh1_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-up, 2x: pfet mobility)
XMsh1k1n sh1_fm sh1_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMsh1k1p sh1_fm sh1_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMsh1f1n sh1_fm ckp sh1_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMsh1f1p sh1_fm ckn sh1_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMsh1t2n sh1_mb ckp sh1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (nfet half)
XMsh1t2p sh1_mb ckn sh1_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (pfet half)
XMsh1i2n s1 sh1_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave output inverter, min size: drives the next stage's input gate, a mux gate and the keeper (~5 fF) (pull-down)
XMsh1i2p s1 sh1_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, min size: drives the next stage's input gate, a mux gate and the keeper (~5 fF) (pull-up, 2x: pfet mobility)
XMsh1k2n sh1_fs s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMsh1k2p sh1_fs s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMsh1f2n sh1_fs ckn sh1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMsh1f2p sh1_fs ckp sh1_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* flop sh0: shift stage 0: s1 -> s0
XMsh0t1n s1 ckn sh0_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMsh0t1p s1 ckp sh0_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMsh0i1n sh0_mb sh0_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-down)
XMsh0i1p sh0_mb sh0_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-up, 2x: pfet mobility)
XMsh0k1n sh0_fm sh0_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMsh0k1p sh0_fm sh0_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMsh0f1n sh0_fm ckp sh0_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMsh0f1p sh0_fm ckn sh0_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMsh0t2n sh0_mb ckp sh0_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (nfet half)
XMsh0t2p sh0_mb ckn sh0_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (pfet half)
XMsh0i2n s0 sh0_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave output inverter, min size: drives a mux gate and the keeper (~4 fF) (pull-down)
XMsh0i2p s0 sh0_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, min size: drives a mux gate and the keeper (~4 fF) (pull-up, 2x: pfet mobility)
XMsh0k2n sh0_fs s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMsh0k2p sh0_fs s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMsh0f2n sh0_fs ckn sh0_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMsh0f2p sh0_fs ckp sh0_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)

* parallel register with mux-feedback enable: x[k] = load ? s[k] : q[k]; q[k] <= x[k]
* mux 0: x0 = load ? s0 : q0
XMmx0an s0 ldp x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from s0, open while load = 1; min size, drives the flop input gate only (nfet half)
XMmx0ap s0 ldn x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from s0, open while load = 1; min size, drives the flop input gate only (pfet half)
XMmx0bn q0 ldn x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from q0 (hold), open while load = 0; min size (nfet half)
XMmx0bp q0 ldp x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from q0 (hold), open while load = 0; min size (pfet half)
* flop pr0: parallel stage 0: x0 -> q0 (output)
XMpr0t1n x0 ckn pr0_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMpr0t1p x0 ckp pr0_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMpr0i1n pr0_mb pr0_m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-down)
XMpr0i1p pr0_mb pr0_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-up, 2x: pfet mobility)
XMpr0k1n pr0_fm pr0_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMpr0k1p pr0_fm pr0_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMpr0f1n pr0_fm ckp pr0_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMpr0f1p pr0_fm ckn pr0_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMpr0t2n pr0_mb ckp pr0_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (nfet half)
XMpr0t2p pr0_mb ckn pr0_s vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (pfet half)
XMpr0i2n q0 pr0_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, 2x: q's 12 fF + keeper + mux in ~80 ps (pull-down)
XMpr0i2p q0 pr0_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ slave output inverter, 2x: q's 12 fF + keeper + mux in ~80 ps (pull-up, 2x: pfet mobility)
XMpr0k2n pr0_fs q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMpr0k2p pr0_fs q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMpr0f2n pr0_fs ckn pr0_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMpr0f2p pr0_fs ckp pr0_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* mux 1: x1 = load ? s1 : q1
XMmx1an s1 ldp x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from s1, open while load = 1; min size, drives the flop input gate only (nfet half)
XMmx1ap s1 ldn x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from s1, open while load = 1; min size, drives the flop input gate only (pfet half)
XMmx1bn q1 ldn x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from q1 (hold), open while load = 0; min size (nfet half)
XMmx1bp q1 ldp x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from q1 (hold), open while load = 0; min size (pfet half)
* flop pr1: parallel stage 1: x1 -> q1 (output)
XMpr1t1n x1 ckn pr1_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMpr1t1p x1 ckp pr1_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMpr1i1n pr1_mb pr1_m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-down)
XMpr1i1p pr1_mb pr1_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-up, 2x: pfet mobility)
XMpr1k1n pr1_fm pr1_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMpr1k1p pr1_fm pr1_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMpr1f1n pr1_fm ckp pr1_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMpr1f1p pr1_fm ckn pr1_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMpr1t2n pr1_mb ckp pr1_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (nfet half)
XMpr1t2p pr1_mb ckn pr1_s vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (pfet half)
XMpr1i2n q1 pr1_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, 2x: q's 12 fF + keeper + mux in ~80 ps (pull-down)
XMpr1i2p q1 pr1_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ slave output inverter, 2x: q's 12 fF + keeper + mux in ~80 ps (pull-up, 2x: pfet mobility)
XMpr1k2n pr1_fs q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMpr1k2p pr1_fs q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMpr1f2n pr1_fs ckn pr1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMpr1f2p pr1_fs ckp pr1_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* mux 2: x2 = load ? s2 : q2
XMmx2an s2 ldp x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from s2, open while load = 1; min size, drives the flop input gate only (nfet half)
XMmx2ap s2 ldn x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from s2, open while load = 1; min size, drives the flop input gate only (pfet half)
XMmx2bn q2 ldn x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from q2 (hold), open while load = 0; min size (nfet half)
XMmx2bp q2 ldp x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from q2 (hold), open while load = 0; min size (pfet half)
* flop pr2: parallel stage 2: x2 -> q2 (output)
XMpr2t1n x2 ckn pr2_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMpr2t1p x2 ckp pr2_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMpr2i1n pr2_mb pr2_m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-down)
XMpr2i1p pr2_mb pr2_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-up, 2x: pfet mobility)
XMpr2k1n pr2_fm pr2_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMpr2k1p pr2_fm pr2_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMpr2f1n pr2_fm ckp pr2_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMpr2f1p pr2_fm ckn pr2_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMpr2t2n pr2_mb ckp pr2_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (nfet half)
XMpr2t2p pr2_mb ckn pr2_s vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (pfet half)
XMpr2i2n q2 pr2_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, 2x: q's 12 fF + keeper + mux in ~80 ps (pull-down)
XMpr2i2p q2 pr2_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ slave output inverter, 2x: q's 12 fF + keeper + mux in ~80 ps (pull-up, 2x: pfet mobility)
XMpr2k2n pr2_fs q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMpr2k2p pr2_fs q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMpr2f2n pr2_fs ckn pr2_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMpr2f2p pr2_fs ckp pr2_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* mux 3: x3 = load ? s3 : q3
XMmx3an s3 ldp x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from s3, open while load = 1; min size, drives the flop input gate only (nfet half)
XMmx3ap s3 ldn x3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from s3, open while load = 1; min size, drives the flop input gate only (pfet half)
XMmx3bn q3 ldn x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from q3 (hold), open while load = 0; min size (nfet half)
XMmx3bp q3 ldp x3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from q3 (hold), open while load = 0; min size (pfet half)
* flop pr3: parallel stage 3: x3 -> q3 (output)
XMpr3t1n x3 ckn pr3_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMpr3t1p x3 ckp pr3_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMpr3i1n pr3_mb pr3_m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-down)
XMpr3i1p pr3_mb pr3_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-up, 2x: pfet mobility)
XMpr3k1n pr3_fm pr3_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMpr3k1p pr3_fm pr3_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMpr3f1n pr3_fm ckp pr3_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMpr3f1p pr3_fm ckn pr3_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMpr3t2n pr3_mb ckp pr3_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (nfet half)
XMpr3t2p pr3_mb ckn pr3_s vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (pfet half)
XMpr3i2n q3 pr3_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, 2x: q's 12 fF + keeper + mux in ~80 ps (pull-down)
XMpr3i2p q3 pr3_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ slave output inverter, 2x: q's 12 fF + keeper + mux in ~80 ps (pull-up, 2x: pfet mobility)
XMpr3k2n pr3_fs q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMpr3k2p pr3_fs q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMpr3f2n pr3_fs ckn pr3_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMpr3f2p pr3_fs ckp pr3_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* mux 4: x4 = load ? s4 : q4
XMmx4an s4 ldp x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from s4, open while load = 1; min size, drives the flop input gate only (nfet half)
XMmx4ap s4 ldn x4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from s4, open while load = 1; min size, drives the flop input gate only (pfet half)
XMmx4bn q4 ldn x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from q4 (hold), open while load = 0; min size (nfet half)
XMmx4bp q4 ldp x4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mux gate from q4 (hold), open while load = 0; min size (pfet half)
* flop pr4: parallel stage 4: x4 -> q4 (output)
XMpr4t1n x4 ckn pr4_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMpr4t1p x4 ckp pr4_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMpr4i1n pr4_mb pr4_m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-down)
XMpr4i1p pr4_mb pr4_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-up, 2x: pfet mobility)
XMpr4k1n pr4_fm pr4_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMpr4k1p pr4_fm pr4_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMpr4f1n pr4_fm ckp pr4_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMpr4f1p pr4_fm ckn pr4_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMpr4t2n pr4_mb ckp pr4_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (nfet half)
XMpr4t2p pr4_mb ckn pr4_s vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (pfet half)
XMpr4i2n q4 pr4_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, 2x: q's 12 fF + keeper + mux in ~80 ps (pull-down)
XMpr4i2p q4 pr4_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ slave output inverter, 2x: q's 12 fF + keeper + mux in ~80 ps (pull-up, 2x: pfet mobility)
XMpr4k2n pr4_fs q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMpr4k2p pr4_fs q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMpr4f2n pr4_fs ckn pr4_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMpr4f2p pr4_fs ckp pr4_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)

* wire loads: 2 fF on each internal net
Cw_ckn ckn vss 2f $ wire load
Cw_ckp ckp vss 2f $ wire load
Cw_ldn ldn vss 2f $ wire load
Cw_ldp ldp vss 2f $ wire load
Cw_sh4_m sh4_m vss 2f $ wire load
Cw_sh4_mb sh4_mb vss 2f $ wire load
Cw_sh4_fm sh4_fm vss 2f $ wire load
Cw_sh4_s sh4_s vss 2f $ wire load
Cw_sh4_fs sh4_fs vss 2f $ wire load
Cw_s4 s4 vss 2f $ wire load
Cw_sh3_m sh3_m vss 2f $ wire load
Cw_sh3_mb sh3_mb vss 2f $ wire load
Cw_sh3_fm sh3_fm vss 2f $ wire load
Cw_sh3_s sh3_s vss 2f $ wire load
Cw_sh3_fs sh3_fs vss 2f $ wire load
Cw_s3 s3 vss 2f $ wire load
Cw_sh2_m sh2_m vss 2f $ wire load
Cw_sh2_mb sh2_mb vss 2f $ wire load
Cw_sh2_fm sh2_fm vss 2f $ wire load
Cw_sh2_s sh2_s vss 2f $ wire load
Cw_sh2_fs sh2_fs vss 2f $ wire load
Cw_s2 s2 vss 2f $ wire load
Cw_sh1_m sh1_m vss 2f $ wire load
Cw_sh1_mb sh1_mb vss 2f $ wire load
Cw_sh1_fm sh1_fm vss 2f $ wire load
Cw_sh1_s sh1_s vss 2f $ wire load
Cw_sh1_fs sh1_fs vss 2f $ wire load
Cw_s1 s1 vss 2f $ wire load
Cw_sh0_m sh0_m vss 2f $ wire load
Cw_sh0_mb sh0_mb vss 2f $ wire load
Cw_sh0_fm sh0_fm vss 2f $ wire load
Cw_sh0_s sh0_s vss 2f $ wire load
Cw_sh0_fs sh0_fs vss 2f $ wire load
Cw_s0 s0 vss 2f $ wire load
Cw_pr0_m pr0_m vss 2f $ wire load
Cw_pr0_mb pr0_mb vss 2f $ wire load
Cw_pr0_fm pr0_fm vss 2f $ wire load
Cw_pr0_s pr0_s vss 2f $ wire load
Cw_pr0_fs pr0_fs vss 2f $ wire load
Cw_x0 x0 vss 2f $ wire load
Cw_pr1_m pr1_m vss 2f $ wire load
Cw_pr1_mb pr1_mb vss 2f $ wire load
Cw_pr1_fm pr1_fm vss 2f $ wire load
Cw_pr1_s pr1_s vss 2f $ wire load
Cw_pr1_fs pr1_fs vss 2f $ wire load
Cw_x1 x1 vss 2f $ wire load
Cw_pr2_m pr2_m vss 2f $ wire load
Cw_pr2_mb pr2_mb vss 2f $ wire load
Cw_pr2_fm pr2_fm vss 2f $ wire load
Cw_pr2_s pr2_s vss 2f $ wire load
Cw_pr2_fs pr2_fs vss 2f $ wire load
Cw_x2 x2 vss 2f $ wire load
Cw_pr3_m pr3_m vss 2f $ wire load
Cw_pr3_mb pr3_mb vss 2f $ wire load
Cw_pr3_fm pr3_fm vss 2f $ wire load
Cw_pr3_s pr3_s vss 2f $ wire load
Cw_pr3_fs pr3_fs vss 2f $ wire load
Cw_x3 x3 vss 2f $ wire load
Cw_pr4_m pr4_m vss 2f $ wire load
Cw_pr4_mb pr4_mb vss 2f $ wire load
Cw_pr4_fm pr4_fm vss 2f $ wire load
Cw_pr4_s pr4_s vss 2f $ wire load
Cw_pr4_fs pr4_fs vss 2f $ wire load
Cw_x4 x4 vss 2f $ wire load
.ends fogrx_demux
