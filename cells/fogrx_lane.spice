* fogrx_lane: the receiver slice, pad to 10-bit word (top level, included by the lane deck, not listed)
.subckt fogrx_lane padp padn iref b2 b1 b0 band3 band2 band1 band0
+ icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 pd_en pc_sel pc_cal trim4 trim3 trim2 trim1 trim0
+ pcmp_ck pcmp_q wclk
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 vdd vss

* front end: bias, termination, equaliser, limiter with its bottom detector, the power comparison
xfe padp padn iref b2 b1 b0 pc_sel pc_cal trim4 trim3 trim2 trim1 trim0 pcmp_ck pcmp_q
+ fop fon lop lon ib_vco vdd vss fogrx_rxfe
cw_fop fop vss {wire_ffe_out}
cw_fon fon vss {wire_ffe_out}
cw_lop lop vss {wire_net}
cw_lon lon vss {wire_net}
cw_ib6 ib_vco vss {wire_net}

cw_pq pcmp_q vss {wire_net}

* clock: ring and five buffers, the ring's nets loaded inside fogrx_clkgen
xclk band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn ib_vco
+ o0 o1 o2 o3 ob0 ob1 ob2 ob3 ck0 ck90 ck180 ck270 ckw vdd vdd vdd vdd vss fogrx_clkgen
cw_up up vss {wire_net}
cw_dn dn vss {wire_net}
cw_ck0 ck0 vss {wire_clock}
cw_ck90 ck90 vss {wire_clock}
cw_ck180 ck180 vss {wire_clock}
cw_ck270 ck270 vss {wire_clock}
cw_ckw ckw vss {wire_clock}

* samplers: d0 at ck0, e0 at ck90, d1 at ck180, e1 at ck270
xsd0 lop lon ck0 sd0 sd0b vdd vss fogrx_sa
xse0 lop lon ck90 se0 se0b vdd vss fogrx_sa
xsd1 lop lon ck180 sd1 sd1b vdd vss fogrx_sa
xse1 lop lon ck270 se1 se1b vdd vss fogrx_sa
cw_sd0 sd0 vss {wire_net}
cw_se0 se0 vss {wire_net}
cw_sd1 sd1 vss {wire_net}
cw_se1 se1 vss {wire_net}

* phase detector and retiming
xalex sd0 se0 sd1 se1 ck0 ck90 ck180 ck270 pd_en up dn rd0 re0 rd1 re1 vdd vss fogrx_alex
cw_rd0 rd0 vss {wire_net}
cw_re0 re0 vss {wire_net}
cw_rd1 rd1 vss {wire_net}
cw_re1 re1 vss {wire_net}

* word clock and the four 1:5 demultiplexers: d[2k] from the d0 demux's q[k], d[2k+1] from d1's, e[i] the
* edge after d[i] (d[0] oldest)
xdiv ckw wclk load vdd vss fogrx_div5
cw_wclk wclk vss {wire_net}
cw_load load vss {wire_net}
xdmd0 rd0 ckw load d0 d2 d4 d6 d8 vdd vss fogrx_demux
xdmd1 rd1 ckw load d1 d3 d5 d7 d9 vdd vss fogrx_demux
xdme0 re0 ckw load e0 e2 e4 e6 e8 vdd vss fogrx_demux
xdme1 re1 ckw load e1 e3 e5 e7 e9 vdd vss fogrx_demux
cw_d0 d0 vss {wire_net}
cw_d1 d1 vss {wire_net}
cw_d2 d2 vss {wire_net}
cw_d3 d3 vss {wire_net}
cw_d4 d4 vss {wire_net}
cw_d5 d5 vss {wire_net}
cw_d6 d6 vss {wire_net}
cw_d7 d7 vss {wire_net}
cw_d8 d8 vss {wire_net}
cw_d9 d9 vss {wire_net}
cw_e0 e0 vss {wire_net}
cw_e1 e1 vss {wire_net}
cw_e2 e2 vss {wire_net}
cw_e3 e3 vss {wire_net}
cw_e4 e4 vss {wire_net}
cw_e5 e5 vss {wire_net}
cw_e6 e6 vss {wire_net}
cw_e7 e7 vss {wire_net}
cw_e8 e8 vss {wire_net}
cw_e9 e9 vss {wire_net}
.ends fogrx_lane
