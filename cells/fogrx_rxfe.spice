* fogrx_rxfe: the analog front end (a level of the top, included by the benches, not listed)
.subckt fogrx_rxfe padp padn iref b2 b1 b0 pc_sel pc_cal trim4 trim3 trim2 trim1 trim0 pcmp_ck pcmp_q
+ fop fon lop lon ib_vco vdd vss
* bias: 100 uA in at iref, 50 uA out to each block's ib
xbias iref ib_ffe ib_la ib_bdet ib_sqr ib_pcmp ib_vco vdd vss fogrx_bias
cw_ib1 ib_ffe vss {wire_net}
cw_ib2 ib_la vss {wire_net}
cw_ib3 ib_bdet vss {wire_net}
cw_ib4 ib_sqr vss {wire_net}
cw_ib5 ib_pcmp vss {wire_net}

* front end: termination, equaliser, limiter with its bottom detector
xterm padp padn vdd vss fogrx_term
xffe padp padn fop fon b2 b1 b0 ib_ffe vdd vss fogrx_ffe
xbdet fop fon vsw ib_bdet vdd vss fogrx_bdet
cw_vsw vsw vss {wire_net}
xla fop fon lop lon vsw ib_la vdd vss fogrx_la

* power comparison: one squarer time-shared between the ffe output (pc_sel = 0) and the la output (pc_sel = 1 or
* pc_cal = 1), fogrx_pcmp's holds, trim and comparator (pcmp_q = 1 when the equaliser's power wins)
xsqr fop fon lop lon pc_sel pc_cal pwr rlo ib_sqr vdd vss fogrx_sqr
cw_pwr pwr vss {wire_net}
cw_rlo rlo vss {wire_net}
xpcmp pwr rlo pc_sel pc_cal trim4 trim3 trim2 trim1 trim0 pcmp_ck pcmp_q ib_pcmp vdd vss fogrx_pcmp
.ends fogrx_rxfe
