* fogrx_rxfe: the receiver's analog front end (a level of the top, included by the benches, not listed):
* bias, termination, equaliser, bottom detector, limiter and the two squarers of the power comparison.
* Its ports' wire loads are in the level above (fogrx_lane.spice); its inner nets carry their own, 10 fF each.
.subckt fogrx_rxfe padp padn iref b2 b1 b0 fop fon lop lon pwr_eq pwr_la ib_vco vdd vss
* bias: 100 uA in at iref, 50 uA out to each block's ib
xbias iref ib_ffe ib_la ib_bdet ib_sqr0 ib_sqr1 ib_vco vdd vss fogrx_bias
cw_ib1 ib_ffe vss 10f $ wire load
cw_ib2 ib_la vss 10f $ wire load
cw_ib3 ib_bdet vss 10f $ wire load
cw_ib4 ib_sqr0 vss 10f $ wire load
cw_ib5 ib_sqr1 vss 10f $ wire load

* front end: termination, equaliser, limiter with its bottom detector
xterm padp padn vdd vss fogrx_term
xffe padp padn fop fon b2 b1 b0 ib_ffe vdd vss fogrx_ffe
xbdet fop fon vsw ib_bdet vdd vss fogrx_bdet
cw_vsw vsw vss 10f $ wire load
xla fop fon lop lon vsw ib_la vdd vss fogrx_la

* power comparison: both squarers AC-coupled inside onto one bias (the comparator is in the level above)
xsqr0 fop fon pwr_eq ib_sqr0 vdd vss fogrx_sqr
xsqr1 lop lon pwr_la ib_sqr1 vdd vss fogrx_sqr
.ends fogrx_rxfe
