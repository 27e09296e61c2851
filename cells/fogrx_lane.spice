* fogrx_lane: the whole receiver slice, pad to 10-bit word (top level; included by the lane deck, not listed).
* Data: term -> ffe -> la -> 4 samplers -> alex (early/late, retiming) -> 4 x 1:5 demux -> d[9:0], e[9:0].
* Power compare (inside fogrx_rxfe): one squarer time-shared between the ffe output (pc_sel = 0) and the la output
* (pc_sel = 1 or pc_cal = 1), held on hold A / hold B, compared at pcmp_ck -> pcmp_q, offset trimmed by trim4..trim0.
* Clocks: vco -> 5 x ckbuf: ck0 ck90 ck180 ck270 (sampler phases, equal loads) and ckw (div5, demuxes).
* Bit order (fogrx cell interfaces): d[0] oldest; d[2k] from the d0 demux's q[k], d[2k+1] from the d1 demux's q[k];
* e[i] is the edge after d[i]: e[2k] from the e0 demux, e[2k+1] from the e1 demux.
* Wire loads until drawn (architecture): 10 fF on each net between cells, 20 fF on the ffe output,
* 40 fF on each clock phase.
.subckt fogrx_lane padp padn iref b2 b1 b0 band3 band2 band1 band0
+ icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 pd_en pc_sel pc_cal trim4 trim3 trim2 trim1 trim0
+ pcmp_ck pcmp_q wclk
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 vdd vss

* front end: bias, termination, equaliser, limiter with its bottom detector, the power comparison
xfe padp padn iref b2 b1 b0 pc_sel pc_cal trim4 trim3 trim2 trim1 trim0 pcmp_ck pcmp_q
+ fop fon lop lon ib_vco vdd vss fogrx_rxfe
cw_fop fop vss 20f $ wire load (ffe output)
cw_fon fon vss 20f $ wire load (ffe output)
cw_lop lop vss 10f $ wire load
cw_lon lon vss 10f $ wire load
cw_ib6 ib_vco vss 10f $ wire load

cw_pq pcmp_q vss 10f $ wire load

* clock: ring and five buffers; o1/o3 carry dummy buffers so every ring stage sees the same load
xvco band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn ib_vco
+ o0 o1 o2 o3 ob0 ob1 ob2 ob3 vdd vss fogrx_vco
cw_up up vss 10f $ wire load
cw_dn dn vss 10f $ wire load
xck0 o0 ob0 ck0 vdd vss fogrx_ckbuf
xck90 o2 ob2 ck90 vdd vss fogrx_ckbuf
xck180 ob0 o0 ck180 vdd vss fogrx_ckbuf
xck270 ob2 o2 ck270 vdd vss fogrx_ckbuf
xckw o0 ob0 ckw vdd vss fogrx_ckbuf
xdum1 o1 ob1 ckd1 vdd vss fogrx_ckbuf
xdum3 o3 ob3 ckd3 vdd vss fogrx_ckbuf
xdum1b ob1 o1 ckd1b vdd vss fogrx_ckbuf
xdum3b ob3 o3 ckd3b vdd vss fogrx_ckbuf
xdum0b ob0 o0 ckd0b vdd vss fogrx_ckbuf
xdum2b ob2 o2 ckd2b vdd vss fogrx_ckbuf
cw_ck0 ck0 vss 40f $ wire load (clock phase)
cw_ck90 ck90 vss 40f $ wire load (clock phase)
cw_ck180 ck180 vss 40f $ wire load (clock phase)
cw_ck270 ck270 vss 40f $ wire load (clock phase)
cw_ckw ckw vss 40f $ wire load (clock phase)

* samplers: d0 at ck0, e0 at ck90, d1 at ck180, e1 at ck270
xsd0 lop lon ck0 sd0 sd0b vdd vss fogrx_sa
xse0 lop lon ck90 se0 se0b vdd vss fogrx_sa
xsd1 lop lon ck180 sd1 sd1b vdd vss fogrx_sa
xse1 lop lon ck270 se1 se1b vdd vss fogrx_sa
cw_sd0 sd0 vss 10f $ wire load
cw_se0 se0 vss 10f $ wire load
cw_sd1 sd1 vss 10f $ wire load
cw_se1 se1 vss 10f $ wire load

* phase detector and retiming
xalex sd0 se0 sd1 se1 ck0 ck90 ck180 ck270 pd_en up dn rd0 re0 rd1 re1 vdd vss fogrx_alex
cw_rd0 rd0 vss 10f $ wire load
cw_re0 re0 vss 10f $ wire load
cw_rd1 rd1 vss 10f $ wire load
cw_re1 re1 vss 10f $ wire load

* word clock and the four 1:5 demultiplexers
xdiv ckw wclk load vdd vss fogrx_div5
cw_wclk wclk vss 10f $ wire load
cw_load load vss 10f $ wire load
xdmd0 rd0 ckw load d0 d2 d4 d6 d8 vdd vss fogrx_demux
xdmd1 rd1 ckw load d1 d3 d5 d7 d9 vdd vss fogrx_demux
xdme0 re0 ckw load e0 e2 e4 e6 e8 vdd vss fogrx_demux
xdme1 re1 ckw load e1 e3 e5 e7 e9 vdd vss fogrx_demux
cw_d0 d0 vss 10f $ wire load
cw_d1 d1 vss 10f $ wire load
cw_d2 d2 vss 10f $ wire load
cw_d3 d3 vss 10f $ wire load
cw_d4 d4 vss 10f $ wire load
cw_d5 d5 vss 10f $ wire load
cw_d6 d6 vss 10f $ wire load
cw_d7 d7 vss 10f $ wire load
cw_d8 d8 vss 10f $ wire load
cw_d9 d9 vss 10f $ wire load
cw_e0 e0 vss 10f $ wire load
cw_e1 e1 vss 10f $ wire load
cw_e2 e2 vss 10f $ wire load
cw_e3 e3 vss 10f $ wire load
cw_e4 e4 vss 10f $ wire load
cw_e5 e5 vss 10f $ wire load
cw_e6 e6 vss 10f $ wire load
cw_e7 e7 vss 10f $ wire load
cw_e8 e8 vss 10f $ wire load
cw_e9 e9 vss 10f $ wire load
.ends fogrx_lane
