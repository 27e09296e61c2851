* fogrx behavioural stand-ins: the twelve leaf cells as ideal models with the same ports (fogrx cell interfaces).
* Bench use only (`make lane-behav`): they check the lane deck, TX, channel, start-up and measurement code.
* They are never listed in signoff and never stand in a cell of cells/.

.subckt fogrx_bias iref ib_ffe ib_la ib_bdet ib_sqr0 ib_sqr1 ib_vco vdd vss
rref iref vss 5k
rib_ffe ib_ffe vss 10k
rib_la ib_la vss 10k
rib_bdet ib_bdet vss 10k
rib_sqr0 ib_sqr0 vss 10k
rib_sqr1 ib_sqr1 vss 10k
rib_vco ib_vco vss 10k
.ends fogrx_bias

* 50 ohm from each pad to a stiff common mode at 0.55 vdd
.subckt fogrx_term padp padn vdd vss
rtp padp vcm 50
rtn padn vcm 50
ecm vcm vss vdd vss 0.55
.ends fogrx_term

* flat + high-pass (zero near 200 MHz, pole at 2 GHz) weighted by the code; out = 1.3 V +- half the sum
.subckt fogrx_ffe inp inn outp outn b2 b1 b0 ib vdd vss
ein x vss inp inn 1
chp x h 1p
rhp h vss 800
bk k vss v = (v(b2,vss) > 0.9 ? 4 : 0) + (v(b1,vss) > 0.9 ? 2 : 0) + (v(b0,vss) > 0.9 ? 1 : 0)
bsum s vss v = (1 - 0.11*v(k)) * v(x) + 0.35*v(k) * v(h)
rp s sp 100
cp sp vss 0.8p
bop outp vss v = 1.3 + 0.5*v(sp)
bon outn vss v = 1.3 - 0.5*v(sp)
.ends fogrx_ffe

.subckt fogrx_bdet inp inn vsw ib vdd vss
evs vsw vss vdd vss 0.5
.ends fogrx_bdet

* three-stage limiter as one tanh with a 2 GHz pole; 400 mVppd at CM 1.45 V
.subckt fogrx_la inp inn outp outn vsw ib vdd vss
bl l vss v = 0.2*tanh(v(inp,inn)/0.05)
rl l lp 100
cl lp vss 0.8p
bop outp vss v = 1.45 + 0.5*v(lp)
bon outn vss v = 1.45 - 0.5*v(lp)
.ends fogrx_la

* one squarer time-shared: the limiter output (b) when pc_sel or pc_cal is high, else the equaliser output (a);
* rlo is held at 0.1 V (fogrx_pcmp's trim node)
.subckt fogrx_sqr ap an bp bn pc_sel pc_cal pwr rlo ib vdd vss
bp pw vss v = 1.2 + ((v(pc_sel) > 0.9 || v(pc_cal) > 0.9) ? v(bp,bn)*v(bp,bn) : v(ap,an)*v(ap,an))
rp pw pwr 1k
cp pwr vss 55p
vrlo rlo vss 0.1
.ends fogrx_sqr

* hold A tracks pwr while pc_sel = 0, hold B while pc_sel = 1; q = (hold A > hold B + (trim - 15) x 2.4 mV, + 1.2 mV
* outside calibration: the half unit that centres the trim's residual) taken at the rising edge of ck
.subckt fogrx_pcmp pwr rlo pc_sel pc_cal trim4 trim3 trim2 trim1 trim0 ck q ib vdd vss
bga vss ha i = (v(pc_sel) < 0.9 ? 1e-3*(v(pwr) - v(ha)) : 0)
cha ha vss 1p
rla ha pwr 1g
bgb vss hb i = (v(pc_sel) > 0.9 ? 1e-3*(v(pwr) - v(hb)) : 0)
chb hb vss 1p
rlb hb pwr 1g
btr tr vss v = 2.4e-3*((v(trim4)>0.9?16:0)+(v(trim3)>0.9?8:0)+(v(trim2)>0.9?4:0)+(v(trim1)>0.9?2:0)
+ +(v(trim0)>0.9?1:0) - 15) + (v(pc_cal) < 0.9 ? 1.2e-3 : 0)
bx x vss v = v(ha) - v(hb) - v(tr)
ad [x] [xd] abr
ac [ck] [ckd] cbr
ar xd ckd NULL NULL qd qbd dff
ao [qd] [q] dbr
.model abr adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model cbr adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=50p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dbr dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends fogrx_pcmp

* ideal sampler: q takes sign(inp - inn) 60 ps after clk rises
.subckt fogrx_sa inp inn clk q qb vdd vss
ed x vss inp inn 1
ad [x] [xd] abr
ac [clk] [ckd] cbr
ar xd ckd NULL NULL qd qbd dff
ao [qd qbd] [q qb] dbr
.model abr adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model cbr adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=50p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dbr dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends fogrx_sa

* Alexander detector and retiming: at ck0 the period's d0 e0 d1 e1 are taken, at ck180 they are put out
* with up/dn from the taken set and the next period's d0
.subckt fogrx_alex d0 e0 d1 e1 ck0 ck90 ck180 ck270 pd_en up dn do0 eo0 do1 eo1 vdd vss
ai [d0 e0 d1 e1 ck0 ck180 pd_en] [dd0 de0 dd1 de1 dck0 dck180 dpd] abr
aa0 dd0 dck0 NULL NULL ad0 nad0 dff
aa1 de0 dck0 NULL NULL ae0 nae0 dff
aa2 dd1 dck0 NULL NULL ad1 nad1 dff
aa3 de1 dck0 NULL NULL ae1 nae1 dff
ab0 ad0 dck180 NULL NULL od0 nod0 dff
ab1 ae0 dck180 NULL NULL oe0 noe0 dff
ab2 ad1 dck180 NULL NULL od1 nod1 dff
ab3 ae1 dck180 NULL NULL oe1 noe1 dff
* edge 0 between d0 and d1, edge 1 between d1 and the next d0 (dd0, sampled 1 UI before ck180)
ax0 [ad0 ad1] t0 dxor
ax1 [ad1 dd0] t1 dxor
ax2 [ae0 ad1] m0 dxnor
ax3 [ae1 dd0] m1 dxnor
au0 [t0 m0] u0 dand
au1 [t1 m1] u1 dand
an0 [t0 k0] n0 dand
an1 [t1 k1] n1 dand
auo [u0 u1] uu dor
ado [n0 n1] nn dor
aup uu dck180 NULL NULL uq nuq dff
adn nn dck180 NULL NULL nq nnq dff
aug [uq dpd] upg dand
adg [nq dpd] dng dand
ao [od0 oe0 od1 oe1 upg dng] [do0 eo0 do1 eo1 up dn] dbr
.model abr adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=50p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dxor d_xor(rise_delay=1p fall_delay=1p)
.model dxnor d_xnor(rise_delay=1p fall_delay=1p)
.model dand d_and(rise_delay=1p fall_delay=1p)
.model dor d_or(rise_delay=1p fall_delay=1p)
.model dbr dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
* dn where e differs from the next bit
ax4 [ae0 ad1] k0 dxor
ax5 [ae1 dd0] k1 dxor
.ends fogrx_alex

* ideal ring: phase integrates f = 625 MHz * (1 + 0.0005*(icode - 128) + 0.02*(up - dn)); o_k = cos(2 pi (ph - k/8))
.subckt fogrx_vco band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn ib
+ o0 o1 o2 o3 ob0 ob1 ob2 ob3 vdd vss
bic ic vss v = (v(icode7)>0.9?128:0)+(v(icode6)>0.9?64:0)+(v(icode5)>0.9?32:0)+(v(icode4)>0.9?16:0)
+ +(v(icode3)>0.9?8:0)+(v(icode2)>0.9?4:0)+(v(icode1)>0.9?2:0)+(v(icode0)>0.9?1:0)
bf vss ph i = 0.625*(1 + 0.0005*(v(ic) - 128) + 0.02*((v(up) > 0.9 ? 1 : 0) - (v(dn) > 0.9 ? 1 : 0)))
cph ph vss 1n
bo0 o0 vss v = 0.9 + 0.4*cos(6.283185*v(ph))
bo1 o1 vss v = 0.9 + 0.4*cos(6.283185*(v(ph) - 0.125))
bo2 o2 vss v = 0.9 + 0.4*cos(6.283185*(v(ph) - 0.25))
bo3 o3 vss v = 0.9 + 0.4*cos(6.283185*(v(ph) - 0.375))
bb0 ob0 vss v = 0.9 - 0.4*cos(6.283185*v(ph))
bb1 ob1 vss v = 0.9 - 0.4*cos(6.283185*(v(ph) - 0.125))
bb2 ob2 vss v = 0.9 - 0.4*cos(6.283185*(v(ph) - 0.25))
bb3 ob3 vss v = 0.9 - 0.4*cos(6.283185*(v(ph) - 0.375))
.ends fogrx_vco

.subckt fogrx_ckbuf in inb out vdd vss
bo out vss v = 0.9*(1 + tanh(40*v(in,inb)))
.ends fogrx_ckbuf

* 1:5 shift register on ck rising; parallel register takes it where load = 1 (q0 oldest)
.subckt fogrx_demux d ck load q0 q1 q2 q3 q4 vdd vss
ai [d ck load] [dd dck dl] abr
as4 dd dck NULL NULL s4 ns4 dff
as3 s4 dck NULL NULL s3 ns3 dff
as2 s3 dck NULL NULL s2 ns2 dff
as1 s2 dck NULL NULL s1 ns1 dff
as0 s1 dck NULL NULL s0 ns0 dff
ainv dl nl dinv
aa0 [s0 dl] x0 dand
ab0 [p0 nl] y0 dand
am0 [x0 y0] n0 dor
aa1 [s1 dl] x1 dand
ab1 [p1 nl] y1 dand
am1 [x1 y1] n1 dor
aa2 [s2 dl] x2 dand
ab2 [p2 nl] y2 dand
am2 [x2 y2] n2 dor
aa3 [s3 dl] x3 dand
ab3 [p3 nl] y3 dand
am3 [x3 y3] n3 dor
aa4 [s4 dl] x4 dand
ab4 [p4 nl] y4 dand
am4 [x4 y4] n4 dor
ap0 n0 dck NULL NULL p0 np0 dff
ap1 n1 dck NULL NULL p1 np1 dff
ap2 n2 dck NULL NULL p2 np2 dff
ap3 n3 dck NULL NULL p3 np3 dff
ap4 n4 dck NULL NULL p4 np4 dff
ao [p0 p1 p2 p3 p4] [q0 q1 q2 q3 q4] dbr
.model dinv d_inverter(rise_delay=1p fall_delay=1p)
.model dand d_and(rise_delay=1p fall_delay=1p)
.model dor d_or(rise_delay=1p fall_delay=1p)
.model abr adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=80p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dbr dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends fogrx_demux

* divide by five: a 5-state one-hot-free counter (3 flops) made of a load strobe and a word clock
.subckt fogrx_div5 ck wclk load vdd vss
ai [ck] [dck] abr
afl dck wcd fdl
afw dck wd fdw
ao [wd wcd] [wclk load] dbr
.model fdl d_fdiv(div_factor=5 high_cycles=1 i_count=0 rise_delay=30p fall_delay=30p)
.model fdw d_fdiv(div_factor=5 high_cycles=2 i_count=2 rise_delay=30p fall_delay=30p)
.model abr adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dbr dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends fogrx_div5
