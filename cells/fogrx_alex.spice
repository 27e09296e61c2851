* fogrx_alex: half-rate Alexander phase detector with retiming
.subckt fogrx_alex d0 e0 d1 e1 ck0 ck90 ck180 ck270 pd_en up dn do0 eo0 do1 eo1 vdd vss

* dummy clock loads (an nfet with source and drain at vss, a pfet at vdd): ck0 made up to ck180's charge a rising
* edge, ck90 and ck270, which clock nothing here, loaded as ck0
XMd0n vss ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ dummy: ck0's balance to ck180 (nfet half)
XMd0p vdd ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ dummy: ck0's balance to ck180 (pfet half)
XMd90n vss ck90 vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=0.15 ad=1.3195 as=1.3195 pd=9.68 ps=9.68 $ dummy: ck90's load (nfet half)
XMd90p vdd ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=4.55 l=0.15 ad=1.3195 as=1.3195 pd=9.68 ps=9.68 $ dummy: ck90's load (pfet half)
XMd270n vss ck270 vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=0.15 ad=1.3195 as=1.3195 pd=9.68 ps=9.68 $ dummy: ck270's load, equal to ck90's (nfet half)
XMd270p vdd ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=4.55 l=0.15 ad=1.3195 as=1.3195 pd=9.68 ps=9.68 $ dummy: ck270's load, equal to ck90's (pfet half)

* input inverters on d0 and e1 (their paths have an even number of latches); e0 and d1 go straight into a latch
XMid0n d0n d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ d0 input inverter, min size: the sampler's q sees one min inverter, like e0 and d1 see one min latch (pull-down)
XMid0p d0n d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ d0 input inverter (pull-up, 2x: pfet mobility)
XMie1n e1n e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ e1 input inverter, min size (pull-down)
XMie1p e1n e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ e1 input inverter (pull-up, 2x: pfet mobility)

* first latches (clock 0.84 n and p, data 0.42 n / 1.26 p): each drives one latch's data gates + 2 fF; with
* 0.42 um clock devices the slow sampler instance missed d0 at ss
* a1m = d0 (on ck0: takes d0(k) when ck0 falls at 0.8 ns)
XMa1mpd a1m_p d0n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ data pfet, 1.26: the sample may settle only 0.35 ns before the latch shuts
XMa1mpc a1m ck180 a1m_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet, 0.84: the two-high pull-up swings in < 200 ps at ss
XMa1mnc a1m ck0 a1m_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet, 0.84: equal to the clock pfet (ck0 and ck180 loads balance)
XMa1mnd a1m_n d0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data nfet, min
* bm = !e0 (on ck180: takes e0(k) when ck180 falls at 1.6 ns)
XMbmpd bm_p e0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ data pfet, 1.26: the sample may settle only 0.35 ns before the latch shuts
XMbmpc bm ck0 bm_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet, 0.84: the two-high pull-up swings in < 200 ps at ss
XMbmnc bm ck180 bm_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet, 0.84: equal to the clock pfet (ck0 and ck180 loads balance)
XMbmnd bm_n e0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data nfet, min
* cm = !d1 (on ck180: takes d1(k) when ck180 falls at 1.6 ns)
XMcmpd cm_p d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ data pfet, 1.26: the sample may settle only 0.35 ns before the latch shuts
XMcmpc cm ck0 cm_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet, 0.84: the two-high pull-up swings in < 200 ps at ss
XMcmnc cm ck180 cm_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet, 0.84: equal to the clock pfet (ck0 and ck180 loads balance)
XMcmnd cm_n d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data nfet, min
* dm = e1 (on ck0: takes e1(k) when ck0 falls at 2.4 ns)
XMdmpd dm_p e1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ data pfet, 1.26: the sample may settle only 0.35 ns before the latch shuts
XMdmpc dm ck180 dm_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet, 0.84: the two-high pull-up swings in < 200 ps at ss
XMdmnc dm ck0 dm_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet, 0.84: equal to the clock pfet (ck0 and ck180 loads balance)
XMdmnd dm_n e1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data nfet, min

* middle latches (clock 0.84 n and p, data 0.42 n / 0.84 p)
* a1s = !d0 (on ck180): d0(k) from 0.8 ns, d0(k+1) from 2.4 ns = !N for edge 1's rule; loaded: 0.84 um
XMa1spd a1s_p a1m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ data pfet, 2x of the clock pfet: two-high pull-up stack
XMa1spc a1s ck0 a1s_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet (on while ck0 low): 0.84, as an output latch (a1s is a literal: a2m, nn, two votes, ~8 fF)
XMa1snc a1s ck180 a1s_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet (on while ck180 high): 0.84, equal to the clock pfet
XMa1snd a1s_n a1m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data nfet, 0.84
* a2m = d0 (on ck0): holds d0(k) from 2.4 ns for ra
XMa2mpd a2m_p a1s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data pfet, 0.84
XMa2mpc a2m ck180 a2m_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet, 0.84: the two-high pull-up swings in < 200 ps at ss
XMa2mnc a2m ck0 a2m_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet, 0.84: equal to the clock pfet (ck0 and ck180 loads balance)
XMa2mnd a2m_n a1s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data nfet, min
* bx = e0 (on ck0): holds e0(k) from 2.4 ns for rb
XMbxpd bx_p bm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data pfet, 0.84
XMbxpc bx ck180 bx_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet, 0.84: the two-high pull-up swings in < 200 ps at ss
XMbxnc bx ck0 bx_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet, 0.84: equal to the clock pfet (ck0 and ck180 loads balance)
XMbxnd bx_n bm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data nfet, min
* cx = d1 (on ck0): holds d1(k) from 2.4 ns for rc
XMcxpd cx_p cm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data pfet, 0.84
XMcxpc cx ck180 cx_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet, 0.84: the two-high pull-up swings in < 200 ps at ss
XMcxnc cx ck0 cx_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet, 0.84: equal to the clock pfet (ck0 and ck180 loads balance)
XMcxnd cx_n cm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data nfet, min

* output latches, all on ck180 (open at 2.4 ns): each node is a literal (two votes, its driver: ~10 fF), so
* 0.84 um clock and data nfets and a 1.68 um data pfet; rc carries four votes and a larger driver: 1.26 / 2.52
* ra = !A
XMrapd ra_p a2m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ data pfet, 2x of the clock pfet: two-high pull-up stack
XMrapc ra ck0 ra_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet (on while ck0 low): ~10 fF, 50 % ~170 ps after ck180 at ss
XMranc ra ck180 ra_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet (on while ck180 high), equal to the clock pfet
XMrand ra_n a2m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data nfet, 0.84
* rb = !B
XMrbpd rb_p bx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ data pfet, 2x of the clock pfet
XMrbpc rb ck0 rb_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet, 0.84
XMrbnc rb ck180 rb_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet, 0.84
XMrbnd rb_n bx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data nfet, 0.84
* rc = !C (four votes and the larger do1 driver: ~17 fF)
XMrcpd rc_p cx vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ data pfet, 2x of the clock pfet
XMrcpc rc ck0 rc_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock pfet, 1.26: ~16 fF in ~120 ps at ss
XMrcnc rc ck180 rc_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock nfet, 1.26, equal to the clock pfet
XMrcnd rc_n cx vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ data nfet, 1.26
* rd = !D
XMrdpd rd_p dm vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ data pfet, 2x of the clock pfet
XMrdpc rd ck0 rd_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock pfet, 0.84
XMrdnc rd ck180 rd_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock nfet, 0.84
XMrdnd rd_n dm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data nfet, 0.84

* output drivers (true literals): each into a demux input + 10 fF and its votes' gates
XModo0n do0 ra vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ do0 = A: demux input + 10 fF + two votes (~17 fF); 1.26: its fall ends a vote, up/dn's slowest path (pull-down)
XModo0p do0 ra vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ do0 driver (pull-up, 2x: pfet mobility; an early rise starts a vote before the other half's ends)
XMoeo0n eo0 rb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ eo0 = B: as do0 (pull-down)
XMoeo0p eo0 rb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ eo0 driver (pull-up, 2x: pfet mobility)
XModo1n do1 rc vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ do1 = C: demux input + 10 fF + four votes (~24 fF), 1.33x of do0's (pull-down)
XModo1p do1 rc vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ do1 driver (pull-up, 2x: pfet mobility)
XMoeo1n eo1 rd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ eo1 = D: as do0 (pull-down)
XMoeo1p eo1 rd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ eo1 driver (pull-up, 2x: pfet mobility)
XMnnn nn a1s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ N = !a1s: two votes only (~6 fF), min (pull-down)
XMnnp nn a1s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ N driver (pull-up, 2x: pfet mobility)

* votes: each !(x1 x2 x3 | y1 y2 y3): two three-high nfet stacks (0.84 ~ one 0.28 nfet) in parallel, pfets as two
* groups of three in parallel, the groups in series, into the output gate (~6 fF). A vote ends when one pfet of the
* group that was off turns on, so its end follows the first literal to fall and its start the last to rise. The
* pfets on true literals (driver outputs and nn) are 1.26 and end a vote within the period at ss_cold; those on the
* latch nodes, which fall first, are 0.74: a faster end there lets up/dn dip where one half's vote hands over to the
* other's.
* u0b = !(B C !A | !B !C A)   (up0 = !u0b)
XMu0na1 u0b eo0 u0_a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack B C !A
XMu0na2 u0_a1 do1 u0_a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack B C !A
XMu0na3 u0_a2 ra vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack B C !A
XMu0nb1 u0b rb u0_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !B !C A
XMu0nb2 u0_b1 rc u0_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !B !C A
XMu0nb3 u0_b2 do0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !B !C A
XMu0pa1 u0_z eo0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (B|C|!A)' to vdd; true literal, falls last: 1.26
XMu0pa2 u0_z do1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (B|C|!A)'; true literal, falls last: 1.26
XMu0pa3 u0_z ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (B|C|!A)'; latch node, falls first: 0.74
XMu0pb1 u0b rb u0_z vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (!B|!C|A)' to the output; latch node, falls first: 0.74
XMu0pb2 u0b rc u0_z vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (!B|!C|A)'; latch node, falls first: 0.74
XMu0pb3 u0b do0 u0_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (!B|!C|A)'; true literal, falls last: 1.26
* d0b = !(A B !C | !A !B C)   (dn0 = !d0b)
XMe0na1 d0b do0 e0_a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack A B !C
XMe0na2 e0_a1 eo0 e0_a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack A B !C
XMe0na3 e0_a2 rc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack A B !C
XMe0nb1 d0b ra e0_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !A !B C
XMe0nb2 e0_b1 rb e0_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !A !B C
XMe0nb3 e0_b2 do1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !A !B C
XMe0pa1 e0_z do0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (A|B|!C)' to vdd; true literal, falls last: 1.26
XMe0pa2 e0_z eo0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (A|B|!C)'; true literal, falls last: 1.26
XMe0pa3 e0_z rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (A|B|!C)'; latch node, falls first: 0.74
XMe0pb1 d0b ra e0_z vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (!A|!B|C)' to the output; latch node, falls first: 0.74
XMe0pb2 d0b rb e0_z vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (!A|!B|C)'; latch node, falls first: 0.74
XMe0pb3 d0b do1 e0_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (!A|!B|C)'; true literal, falls last: 1.26
* u1b = !(D N !C | !D !N C)   (up1 = !u1b)
XMu1na1 u1b eo1 u1_a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack D N !C
XMu1na2 u1_a1 nn u1_a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack D N !C
XMu1na3 u1_a2 rc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack D N !C
XMu1nb1 u1b rd u1_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !D !N C
XMu1nb2 u1_b1 a1s u1_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !D !N C
XMu1nb3 u1_b2 do1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !D !N C
XMu1pa1 u1_z eo1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (D|N|!C)' to vdd; true literal, falls last: 1.26
XMu1pa2 u1_z nn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (D|N|!C)'; true literal, falls last: 1.26
XMu1pa3 u1_z rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (D|N|!C)'; latch node, falls first: 0.74
XMu1pb1 u1b rd u1_z vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (!D|!N|C)' to the output; latch node, falls first: 0.74
XMu1pb2 u1b a1s u1_z vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (!D|!N|C)'; latch node, falls first: 0.74
XMu1pb3 u1b do1 u1_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (!D|!N|C)'; true literal, falls last: 1.26
* d1b = !(C D !N | !C !D N)   (dn1 = !d1b)
XMe1na1 d1b do1 e1_a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack C D !N
XMe1na2 e1_a1 eo1 e1_a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack C D !N
XMe1na3 e1_a2 a1s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack C D !N
XMe1nb1 d1b rc e1_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !C !D N
XMe1nb2 e1_b1 rd e1_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !C !D N
XMe1nb3 e1_b2 nn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack !C !D N
XMe1pa1 e1_z do1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (C|D|!N)' to vdd; true literal, falls last: 1.26
XMe1pa2 e1_z eo1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (C|D|!N)'; true literal, falls last: 1.26
XMe1pa3 e1_z a1s vdd vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (C|D|!N)'; latch node, falls first: 0.74
XMe1pb1 d1b rc e1_z vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (!C|!D|N)' to the output; latch node, falls first: 0.74
XMe1pb2 d1b rd e1_z vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ group (!C|!D|N)'; latch node, falls first: 0.74
XMe1pb3 d1b nn e1_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ group (!C|!D|N)'; true literal, falls last: 1.26

* outputs, pd_en in the last stage: up = !(u0b&u1b | !pd_en) = pd_en & (up0 | up1); dn likewise
XMpen pdenb pd_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd_en input inverter, min size: pd_en is static (pull-down)
XMpep pdenb pd_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pd_en input inverter (pull-up, 2x: pfet mobility)
XMoun1 up u0b ou_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up driver: VCO fine input + 10 fF in ~50 ps: a-b pull-down stack
XMoun2 ou_x u1b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up driver: a-b pull-down stack
XMoun3 up pdenb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ up driver: pd_en pull-down (single device, half width)
XMoup1 ou_z u0b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ up driver: a|b pull-up pair
XMoup2 ou_z u1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ up driver: a|b pull-up pair
XMoup3 up pdenb ou_z vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ up driver: pd_en pull-up in series
XModn1 dn d0b od_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dn driver: same as up so the VCO sees matched steps: a-b pull-down stack
XModn2 od_x d1b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dn driver: a-b pull-down stack
XModn3 dn pdenb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dn driver: pd_en pull-down (single device, half width)
XModp1 od_z d0b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ dn driver: a|b pull-up pair
XModp2 od_z d1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ dn driver: a|b pull-up pair
XModp3 dn pdenb od_z vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ dn driver: pd_en pull-up in series

* wire loads: 2 fF on each internal net
Cw_d0n d0n vss 2f $ wire load
Cw_e1n e1n vss 2f $ wire load
Cw_a1m a1m vss 2f $ wire load
Cw_a1m_p a1m_p vss 2f $ wire load
Cw_a1m_n a1m_n vss 2f $ wire load
Cw_bm bm vss 2f $ wire load
Cw_bm_p bm_p vss 2f $ wire load
Cw_bm_n bm_n vss 2f $ wire load
Cw_cm cm vss 2f $ wire load
Cw_cm_p cm_p vss 2f $ wire load
Cw_cm_n cm_n vss 2f $ wire load
Cw_dm dm vss 2f $ wire load
Cw_dm_p dm_p vss 2f $ wire load
Cw_dm_n dm_n vss 2f $ wire load
Cw_a1s a1s vss 2f $ wire load
Cw_a1s_p a1s_p vss 2f $ wire load
Cw_a1s_n a1s_n vss 2f $ wire load
Cw_a2m a2m vss 2f $ wire load
Cw_a2m_p a2m_p vss 2f $ wire load
Cw_a2m_n a2m_n vss 2f $ wire load
Cw_bx bx vss 2f $ wire load
Cw_bx_p bx_p vss 2f $ wire load
Cw_bx_n bx_n vss 2f $ wire load
Cw_cx cx vss 2f $ wire load
Cw_cx_p cx_p vss 2f $ wire load
Cw_cx_n cx_n vss 2f $ wire load
Cw_ra ra vss 2f $ wire load
Cw_ra_p ra_p vss 2f $ wire load
Cw_ra_n ra_n vss 2f $ wire load
Cw_rb rb vss 2f $ wire load
Cw_rb_p rb_p vss 2f $ wire load
Cw_rb_n rb_n vss 2f $ wire load
Cw_rc rc vss 2f $ wire load
Cw_rc_p rc_p vss 2f $ wire load
Cw_rc_n rc_n vss 2f $ wire load
Cw_rd rd vss 2f $ wire load
Cw_rd_p rd_p vss 2f $ wire load
Cw_rd_n rd_n vss 2f $ wire load
Cw_nn nn vss 2f $ wire load
Cw_u0_a1 u0_a1 vss 2f $ wire load
Cw_u0_a2 u0_a2 vss 2f $ wire load
Cw_u0_b1 u0_b1 vss 2f $ wire load
Cw_u0_b2 u0_b2 vss 2f $ wire load
Cw_u0_z u0_z vss 2f $ wire load
Cw_u0b u0b vss 2f $ wire load
Cw_e0_a1 e0_a1 vss 2f $ wire load
Cw_e0_a2 e0_a2 vss 2f $ wire load
Cw_e0_b1 e0_b1 vss 2f $ wire load
Cw_e0_b2 e0_b2 vss 2f $ wire load
Cw_e0_z e0_z vss 2f $ wire load
Cw_d0b d0b vss 2f $ wire load
Cw_u1_a1 u1_a1 vss 2f $ wire load
Cw_u1_a2 u1_a2 vss 2f $ wire load
Cw_u1_b1 u1_b1 vss 2f $ wire load
Cw_u1_b2 u1_b2 vss 2f $ wire load
Cw_u1_z u1_z vss 2f $ wire load
Cw_u1b u1b vss 2f $ wire load
Cw_e1_a1 e1_a1 vss 2f $ wire load
Cw_e1_a2 e1_a2 vss 2f $ wire load
Cw_e1_b1 e1_b1 vss 2f $ wire load
Cw_e1_b2 e1_b2 vss 2f $ wire load
Cw_e1_z e1_z vss 2f $ wire load
Cw_d1b d1b vss 2f $ wire load
Cw_pdenb pdenb vss 2f $ wire load
Cw_ou_x ou_x vss 2f $ wire load
Cw_ou_z ou_z vss 2f $ wire load
Cw_od_x od_x vss 2f $ wire load
Cw_od_z od_z vss 2f $ wire load
.ends fogrx_alex
