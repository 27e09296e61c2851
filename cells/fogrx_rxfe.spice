* fogrx_rxfe: the receiver's analog front end (a level of the top, included by the benches, not listed):
* bias, termination, equaliser, bottom detector, limiter and the power comparison.
* Its ports' wire loads are in the level above (fogrx_lane.spice); its inner nets carry their own, 10 fF each.
* PROVISIONAL INSIDE (ports final, fogrx cell interfaces, "The power comparison"): the two squarers and a bare
* fogrx_sa still stand for the time-shared squarer and fogrx_pcmp; pc_sel, pc_cal and trim4..trim0 are not yet used.
.subckt fogrx_rxfe padp padn iref b2 b1 b0 pc_sel pc_cal trim4 trim3 trim2 trim1 trim0 pcmp_ck pcmp_q
+ fop fon lop lon ib_vco vdd vss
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

* power comparison (provisional): two squarers and a bare comparator
xsqr0 fop fon pwr_eq ib_sqr0 vdd vss fogrx_sqr
xsqr1 lop lon pwr_la ib_sqr1 vdd vss fogrx_sqr
cw_pw0 pwr_eq vss 10f $ wire load
cw_pw1 pwr_la vss 10f $ wire load
xpcmp pwr_eq pwr_la pcmp_ck pcmp_q pcmp_qb vdd vss fogrx_sa
.ends fogrx_rxfe
