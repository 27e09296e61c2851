* fogrx_clkgen: the ring and its clock buffers (a level of the top, included by the benches, not listed)
.subckt fogrx_clkgen band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn ib
+ o0 o1 o2 o3 ob0 ob1 ob2 ob3 ck0 ck90 ck180 ck270 ckw vring vck0 vckw vdd vss
xvco band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn ib
+ o0 o1 o2 o3 ob0 ob1 ob2 ob3 vring vss fogrx_vco

* ring nets to the buffers
cw_o0 o0 vss {wire_net}
cw_o1 o1 vss {wire_net}
cw_o2 o2 vss {wire_net}
cw_o3 o3 vss {wire_net}
cw_ob0 ob0 vss {wire_net}
cw_ob1 ob1 vss {wire_net}
cw_ob2 ob2 vss {wire_net}
cw_ob3 ob3 vss {wire_net}

* sampler phases and the word clock; ck0 and ckw have supplies of their own so a bench can read each alone
xck0 o0 ob0 ck0 vck0 vss fogrx_ckbuf
xck90 o2 ob2 ck90 vdd vss fogrx_ckbuf
xck180 ob0 o0 ck180 vdd vss fogrx_ckbuf
xck270 ob2 o2 ck270 vdd vss fogrx_ckbuf
xckw o0 ob0 ckw vckw vss fogrx_ckbuf

* dummy buffers: every ring net drives four buffer inputs, two as in and two as inb
xdum_ob0 ob0 o0 ckd_ob0 vdd vss fogrx_ckbuf
xdum_o1a o1 ob1 ckd_o1a vdd vss fogrx_ckbuf
xdum_o1b o1 ob1 ckd_o1b vdd vss fogrx_ckbuf
xdum_ob1a ob1 o1 ckd_ob1a vdd vss fogrx_ckbuf
xdum_ob1b ob1 o1 ckd_ob1b vdd vss fogrx_ckbuf
xdum_o2 o2 ob2 ckd_o2 vdd vss fogrx_ckbuf
xdum_ob2 ob2 o2 ckd_ob2 vdd vss fogrx_ckbuf
xdum_o3a o3 ob3 ckd_o3a vdd vss fogrx_ckbuf
xdum_o3b o3 ob3 ckd_o3b vdd vss fogrx_ckbuf
xdum_ob3a ob3 o3 ckd_ob3a vdd vss fogrx_ckbuf
xdum_ob3b ob3 o3 ckd_ob3b vdd vss fogrx_ckbuf
.ends fogrx_clkgen
