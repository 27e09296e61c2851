* fogrx_div5: divide-by-5 word clock and load strobe
.subckt fogrx_div5 ck wclk load vdd vss

* clock complement: ckb drives eight clock gates (~8 fF with its wire)
XMckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ ckb driver: ~40 ps edges into ~8 fF (pull-down)
XMckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ckb driver (pull-up, 2x: pfet mobility)

* next state f = !(b & (a | cs)), cs = !c
XMfnb f b fx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21 pull-down, b in series: 2x width for the two-high stack
XMfna fx a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21 pull-down, a branch of (a | cs): stack partner of b
XMfnc fx cs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21 pull-down, cs branch of (a | cs)
XMfpb f b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21 pull-up, b alone: single pfet
XMfpa fy a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ OAI21 pull-up, a in series with cs: 2x for the stack
XMfpc f cs fy vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ OAI21 pull-up, cs in series with a

* state register: masters (ck low) then slaves (ck high); nfets 0.42, pfets 0.84 (two in series): each node drives
* at most four gates and 2 fF in < 200 ps against a 800 ps half-period
* flop c: f -> mc (= !f) -> c; and mcn = !mc -> cs = !c (second slave, falls on ck)
XMmcpd mc_p f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master data pfet: two-high pull-up stack
XMmcpc mc ck mc_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMmcnc mc ckb mc_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMmcnd mc_n f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master data nfet
XMscpd sc_p mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMscpc c ckb sc_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMscnc c ck sc_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output
XMscnd sc_n mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet
XMmcin mcn mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mcn = !mc, min size: one slave's data gates (pull-down)
XMmcip mcn mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mcn = !mc (pull-up, 2x: pfet mobility)
XMscspd scs_p mcn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ second slave data pfet, 1.68: cs's rise (wclk's fall) sets wclk's duty
XMscspc cs ckb scs_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ second slave clock pfet (on while ck high), at the output, 1.68
XMscsnc cs ck scs_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second slave clock nfet (on while ck high), at the output, 0.84: cs falls on ck into the wclk driver and the OAI (~8 fF)
XMscsnd scs_n mcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second slave data nfet, 0.84
* flop b: c -> mb -> b
XMmbpd mb_p c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master data pfet: two-high pull-up stack
XMmbpc mb ck mb_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMmbnc mb ckb mb_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMmbnd mb_n c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master data nfet
XMsbpd sb_p mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMsbpc b ckb sb_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMsbnc b ck sb_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output
XMsbnd sb_n mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet
* flop a: b -> ma -> a; and man = !ma -> as = !a (second slave, falls on ck)
XMmapd ma_p b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master data pfet: two-high pull-up stack
XMmapc ma ck ma_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master clock pfet (on while ck low), at the output
XMmanc ma ckb ma_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master clock nfet (on while ck low), at the output
XMmand ma_n b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master data nfet
XMsapd sa_p ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave data pfet: two-high pull-up stack
XMsapc a ckb sa_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave clock pfet (on while ck high), at the output
XMsanc a ck sa_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave clock nfet (on while ck high), at the output
XMsand sa_n ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave data nfet
XMmain man ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ man = !ma, min size (pull-down)
XMmaip man ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ man = !ma (pull-up, 2x: pfet mobility)
XMsaspd sas_p man vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second slave data pfet, two-high pull-up stack
XMsaspc as ckb sas_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second slave clock pfet (on while ck high), at the output
XMsasnc as ck sas_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second slave clock nfet (on while ck high), at the output, 0.84: as falls on ck into the load gate (~5 fF)
XMsasnd sas_n man vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second slave data nfet, 0.84

* load = !(as | bcn), bcn = !(b & c): bcn is steady at the edge that sets load (b = c = 1 before and after), so load
* rises one gate after as falls; it falls two gates after c falls
XMbcn1 bcn b bc_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-down, two-high stack: 2x of min
XMbcn2 bc_x c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-down
XMbcp1 bcn b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND2 pull-up, parallel, 1.26: bcn rises (load falls) soon after c falls
XMbcp2 bcn c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND2 pull-up, parallel, 1.26: bcn rises (load falls) soon after c falls
XMldn1 load as vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load NOR2 pull-down: four demux load inverters (~4 fF) + 10 fF wire in ~60 ps
XMldn2 load bcn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ load NOR2 pull-down from bcn, 1.68: the falling edge, so load's width stays near one period
XMldp1 ld_y bcn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ load NOR2 pull-up, two-high stack: 2.52 um each, ~14 fF in ~80 ps
XMldp2 load as ld_y vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ load NOR2 pull-up, as at the output (the switching input)

* wclk driver from cs: wclk = c
XMwcn wclk cs vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wclk driver: 30 fF in ~50 ps (pull-down)
XMwcp wclk cs vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ wclk driver (pull-up, 2x: pfet mobility)

* wire loads: 2 fF on each internal net
Cw_ckb ckb vss 2f $ wire load
Cw_f f vss 2f $ wire load
Cw_fx fx vss 2f $ wire load
Cw_fy fy vss 2f $ wire load
Cw_mc mc vss 2f $ wire load
Cw_mc_p mc_p vss 2f $ wire load
Cw_mc_n mc_n vss 2f $ wire load
Cw_c c vss 2f $ wire load
Cw_sc_p sc_p vss 2f $ wire load
Cw_sc_n sc_n vss 2f $ wire load
Cw_mcn mcn vss 2f $ wire load
Cw_cs cs vss 2f $ wire load
Cw_scs_p scs_p vss 2f $ wire load
Cw_scs_n scs_n vss 2f $ wire load
Cw_mb mb vss 2f $ wire load
Cw_mb_p mb_p vss 2f $ wire load
Cw_mb_n mb_n vss 2f $ wire load
Cw_b b vss 2f $ wire load
Cw_sb_p sb_p vss 2f $ wire load
Cw_sb_n sb_n vss 2f $ wire load
Cw_ma ma vss 2f $ wire load
Cw_ma_p ma_p vss 2f $ wire load
Cw_ma_n ma_n vss 2f $ wire load
Cw_a a vss 2f $ wire load
Cw_sa_p sa_p vss 2f $ wire load
Cw_sa_n sa_n vss 2f $ wire load
Cw_man man vss 2f $ wire load
Cw_as as vss 2f $ wire load
Cw_sas_p sas_p vss 2f $ wire load
Cw_sas_n sas_n vss 2f $ wire load
Cw_bcn bcn vss 2f $ wire load
Cw_bc_x bc_x vss 2f $ wire load
Cw_ld_y ld_y vss 2f $ wire load
.ends fogrx_div5
