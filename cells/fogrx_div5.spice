* fogrx_div5: divide-by-5 of ckw (625 MHz) into the 125 MHz word clock wclk (60 % duty) and the load strobe.
* State: a 3-bit shift register a <= b <= c <= f(a, b, c), with f = !(b & (a | !c)).
* Cycle (abc after successive ck rising edges): 001 -> 011 -> 111 -> 110 -> 100 -> 001 (c runs 0 0 1 1 1).
* Self-starting, no reset pin, no lock-up state: the three states off the cycle enter it in one clock:
*   000 -> 001, 010 -> 100, 101 -> 011.
* Any power-up content of the masters becomes one of these eight states at the first clock, so the divider is on its
* cycle after at most two ck edges; the load flop is a function of the state and is right one edge later.
* load <= !a & b (true only in state 011): load is high for exactly one ck period in five, set just after the edge
* that enters 111 and cleared just after the next edge, the edge at which the demuxes take the word (load = 1).
* wclk = c (driven from the c flop's slave node by its own inverter): it rises on the edge that enters 001, two ck
* periods after that word edge, so the words are stable across the wclk rising edge by ~2 ck periods either side.
* Four static transmission-gate master-slave flops; ck drives one inverter (ckn), a second makes ckp.
* Ports: ck (ckw), wclk (logic clock tree ~20 fF + 10 fF wire), load (four demuxes + 10 fF), vdd, vss.
.subckt fogrx_div5 ck wclk load vdd vss

* local clock rails: ckn = !ck, ckp = ck; each drives the 16 gates of four flops (~12 fF)
XMcknn ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock input inverter, the only ck load of this cell: ~60 ps edges into the ~20 fF rail (pull-down)
XMcknp ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ clock input inverter, the only ck load of this cell: ~60 ps edges into the ~20 fF rail (pull-up, 2x: pfet mobility)
XMckpn ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ true clock rail driver, same rail load as ckn (pull-down)
XMckpp ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ true clock rail driver, same rail load as ckn (pull-up, 2x: pfet mobility)

* next state f = !(b & (a | cb)), cb = !c; load next state ldd = !(a | bb) = !a & b, bb = !b
XMcbin cb c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cb = !c, min size: 1.6 ns budget (pull-down)
XMcbip cb c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cb = !c, min size: 1.6 ns budget (pull-up, 2x: pfet mobility)
XMbbin bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bb = !b, min size (pull-down)
XMbbip bb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ bb = !b, min size (pull-up, 2x: pfet mobility)
XMfnb f b fx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ OAI21 pull-down, b in series: 2x width for the two-high stack
XMfna fx a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ OAI21 pull-down, a branch of (a | cb): stack partner of b
XMfnc fx cb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ OAI21 pull-down, cb branch of (a | cb)
XMfpb f b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ OAI21 pull-up, b alone: single pfet
XMfpa fy a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ OAI21 pull-up, a in series with cb: 2x for the stack
XMfpc f cb fy vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ OAI21 pull-up, cb in series with a
XMlna ldd a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR2 pull-down a, min size
XMlnb ldd bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR2 pull-down bb, min size
XMlpa ly a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR2 pull-up a, series pair: 2x of min
XMlpb ldd bb ly vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR2 pull-up bb, series with a

* state register
* flop fc: c <= f (newest state bit; wclk)
XMfct1n f ckn fc_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMfct1p f ckp fc_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMfci1n fc_mb fc_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master inverter, 2x: its slave node also carries the wclk driver's ~6 fF gate (pull-down)
XMfci1p fc_mb fc_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ master inverter, 2x: its slave node also carries the wclk driver's ~6 fF gate (pull-up, 2x: pfet mobility)
XMfck1n fc_fm fc_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMfck1p fc_fm fc_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMfcf1n fc_fm ckp fc_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMfcf1p fc_fm ckn fc_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMfct2n fc_mb ckp fc_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave input gate, open while ck high (nfet half)
XMfct2p fc_mb ckn fc_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave input gate, open while ck high (pfet half)
XMfci2n c fc_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave output inverter, min size: drives the next stage, the next-state gates and the keeper (~6 fF) (pull-down)
XMfci2p c fc_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, min size: drives the next stage, the next-state gates and the keeper (~6 fF) (pull-up, 2x: pfet mobility)
XMfck2n fc_fs c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMfck2p fc_fs c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMfcf2n fc_fs ckn fc_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMfcf2p fc_fs ckp fc_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* flop fb: b <= c
XMfbt1n c ckn fb_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMfbt1p c ckp fb_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMfbi1n fb_mb fb_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-down)
XMfbi1p fb_mb fb_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-up, 2x: pfet mobility)
XMfbk1n fb_fm fb_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMfbk1p fb_fm fb_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMfbf1n fb_fm ckp fb_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMfbf1p fb_fm ckn fb_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMfbt2n fb_mb ckp fb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (nfet half)
XMfbt2p fb_mb ckn fb_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (pfet half)
XMfbi2n b fb_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave output inverter, min size: drives the next stage, the next-state gates and the keeper (~6 fF) (pull-down)
XMfbi2p b fb_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, min size: drives the next stage, the next-state gates and the keeper (~6 fF) (pull-up, 2x: pfet mobility)
XMfbk2n fb_fs b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMfbk2p fb_fs b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMfbf2n fb_fs ckn fb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMfbf2p fb_fs ckp fb_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* flop fa: a <= b (oldest state bit)
XMfat1n b ckn fa_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMfat1p b ckp fa_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMfai1n fa_mb fa_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-down)
XMfai1p fa_mb fa_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master inverter, min size: drives the slave gate and node (~6 fF) (pull-up, 2x: pfet mobility)
XMfak1n fa_fm fa_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMfak1p fa_fm fa_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMfaf1n fa_fm ckp fa_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMfaf1p fa_fm ckn fa_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMfat2n fa_mb ckp fa_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (nfet half)
XMfat2p fa_mb ckn fa_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input gate, open while ck high (pfet half)
XMfai2n a fa_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave output inverter, min size: drives the next stage, the next-state gates and the keeper (~6 fF) (pull-down)
XMfai2p a fa_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, min size: drives the next stage, the next-state gates and the keeper (~6 fF) (pull-up, 2x: pfet mobility)
XMfak2n fa_fs a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMfak2p fa_fs a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMfaf2n fa_fs ckn fa_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMfaf2p fa_fs ckp fa_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)
* wclk output: from the c slave node, so wclk is c with one inverter of delay and no extra stage
XMwckn wclk fc_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ wclk driver: 30 fF in ~60 ps (pull-down)
XMwckp wclk fc_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wclk driver: 30 fF in ~60 ps (pull-up, 2x: pfet mobility)

* load register: load <= ldd
* flop fl: load <= !a & b (output)
XMflt1n ldd ckn fl_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (nfet half)
XMflt1p ldd ckp fl_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input gate, open while ck low; min size: loads only the master node (pfet half)
XMfli1n fl_mb fl_m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-down)
XMfli1p fl_mb fl_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ master inverter, 1.5x: drives the wider slave gate and the 2x output inverter (pull-up, 2x: pfet mobility)
XMflk1n fl_fm fl_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-down)
XMflk1p fl_fm fl_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter; min size, only restores the node while closed (pull-up, equal: weak keeper)
XMflf1n fl_fm ckp fl_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (nfet half)
XMflf1p fl_fm ckn fl_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper gate, closed loop while ck high; min size (pfet half)
XMflt2n fl_mb ckp fl_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (nfet half)
XMflt2p fl_mb ckn fl_s vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input gate, open while ck high (pfet half)
XMfli2n load fl_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave output inverter, 2x: four demux load inputs (~8 fF) + 10 fF wire in ~80 ps (pull-down)
XMfli2p load fl_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ slave output inverter, 2x: four demux load inputs (~8 fF) + 10 fF wire in ~80 ps (pull-up, 2x: pfet mobility)
XMflk2n fl_fs load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-down)
XMflk2p fl_fs load vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper inverter; min size (pull-up, equal: weak keeper)
XMflf2n fl_fs ckn fl_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (nfet half)
XMflf2p fl_fs ckp fl_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper gate, closed loop while ck low; min size (pfet half)

* wire loads: 2 fF on each internal net
Cw_ckn ckn vss 2f $ wire load
Cw_ckp ckp vss 2f $ wire load
Cw_cb cb vss 2f $ wire load
Cw_bb bb vss 2f $ wire load
Cw_f f vss 2f $ wire load
Cw_fx fx vss 2f $ wire load
Cw_fy fy vss 2f $ wire load
Cw_ldd ldd vss 2f $ wire load
Cw_ly ly vss 2f $ wire load
Cw_fc_m fc_m vss 2f $ wire load
Cw_fc_mb fc_mb vss 2f $ wire load
Cw_fc_fm fc_fm vss 2f $ wire load
Cw_fc_s fc_s vss 2f $ wire load
Cw_fc_fs fc_fs vss 2f $ wire load
Cw_c c vss 2f $ wire load
Cw_fb_m fb_m vss 2f $ wire load
Cw_fb_mb fb_mb vss 2f $ wire load
Cw_fb_fm fb_fm vss 2f $ wire load
Cw_fb_s fb_s vss 2f $ wire load
Cw_fb_fs fb_fs vss 2f $ wire load
Cw_b b vss 2f $ wire load
Cw_fa_m fa_m vss 2f $ wire load
Cw_fa_mb fa_mb vss 2f $ wire load
Cw_fa_fm fa_fm vss 2f $ wire load
Cw_fa_s fa_s vss 2f $ wire load
Cw_fa_fs fa_fs vss 2f $ wire load
Cw_a a vss 2f $ wire load
Cw_fl_m fl_m vss 2f $ wire load
Cw_fl_mb fl_mb vss 2f $ wire load
Cw_fl_fm fl_fm vss 2f $ wire load
Cw_fl_s fl_s vss 2f $ wire load
Cw_fl_fs fl_fs vss 2f $ wire load
.ends fogrx_div5
