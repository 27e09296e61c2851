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

* dummy buffers (o0 and ob0 drive four buffer inputs, o2 and ob2 three, o1, ob1, o3 and ob3 two)
xdum1 o1 ob1 ckd1 vdd vss fogrx_ckbuf
xdum3 o3 ob3 ckd3 vdd vss fogrx_ckbuf
xdum1b ob1 o1 ckd1b vdd vss fogrx_ckbuf
xdum3b ob3 o3 ckd3b vdd vss fogrx_ckbuf
xdum0b ob0 o0 ckd0b vdd vss fogrx_ckbuf
xdum2b ob2 o2 ckd2b vdd vss fogrx_ckbuf
.ends fogrx_clkgen
