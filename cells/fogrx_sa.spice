* fogrx_sa: StrongARM sampler with an SR latch, untrimmed: the four data/edge samplers and the power comparator.
* clk low: precharge (om, op, sp, sn pulled to vdd; the SR latch holds q/qb). clk rising: the tail turns on, the
* NMOS pair discharges sp/sn at rates set by inp/inn, the cross-coupled NMOS/PMOS pairs regenerate om/op to the
* rails; om falls when inp > inn, which sets q = 1 through the NAND latch (qb = !q, CMOS levels).
* Inputs: la output (CM ~1.45 V, 300 to 450 mVppd) or the squarers' pwr (CM 1.0 to 1.5 V).
* q drives one gate in fogrx_alex + 10 fF of wire; qb is spare (same NAND drive, left for a second reader).
* Offset by size (Pelgrom, kit sw_mm_vth0 = 3.36 mV*um nfet, 5.86 mV*um pfet): input pair
* sqrt(2)*3.36/sqrt(2*0.25*... see docs/notes/sa.md for the sum; the pair dominates.
.subckt fogrx_sa inp inn clk q qb vdd vss

* clocked tail: one switch for both sides, on only while clk is high
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch: 2 um discharges sp/sn in ~40 ps at ss; wider adds clock load for little speed

* input pair: its mismatch is the offset; gm during the integration phase sets the regeneration's starting split
XM1 sp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87 $ inp side; W*L = 1 um2 gives ~4.7 mV pair sigma; nf=2 halves the drain area on sp
XM2 sn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87 $ inn side; matched to XM1

* regeneration: cross-coupled NMOS (on sp/sn) and PMOS (to vdd)
XM3 om op sp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch nfet: 1.5 um keeps the regeneration time constant ~15 ps against 2 fF wire + latch loads
XM4 op om sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch nfet, matched to XM3
XM5 om op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch pfet: restores the winning side to vdd; 1 um, ~2/3 of the nfet so om/op fall fast at first
XM6 op om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch pfet, matched to XM5

* precharge: outputs to vdd (SR latch inputs idle high), internal nodes to vdd (no memory between decisions)
XM7 om clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output precharge: restores om in < 200 ps at ss within the 800 ps low phase
XM8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output precharge, matched to XM7
XM9 sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ internal precharge, min size: only clears the previous decision's imbalance
XM10 sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ internal precharge, matched to XM9

* SR latch (Nikolic style) on two light internal nodes x (= !q) and y (= !qb), then output inverters.
* om/op each drive one pfet and one inverter: loads that do not follow the latch's state (a NAND latch on om/op
* showed hysteresis, its stacked nfet's gate cap following q). x is pulled up directly by op low (inp < inn) and
* pulled down by s = !om; y is the mirror; two weak inverters hold x/y while om = op = 1 (precharge).
* The 10 fF + gate on q hangs on the output inverter, not on the latch, so the latch stays fast and symmetric.
XMs1 s om vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ s = !om: 0.84/0.84, low threshold (~0.75 V) so the loser's dip to ~1.1 V never trips it
XMs2 s om vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ s = !om, pull-down half
XMr1 r op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ r = !op, mirror of XMs1 (equal load on op)
XMr2 r op vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ r = !op, mirror of XMs2
XMx1 x op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ x up when op falls (q = 0): 0.84 um charges x (~6 fF) in ~25 ps
XMx2 x s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ x down when om falls (q = 1); outdrives the keeper ~5x
XMy1 y om vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ y up when om falls, mirror of XMx1 (equal load on om)
XMy2 y r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ y down when op falls, mirror of XMx2
XMk1 x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper pfet: L = 0.3 keeps it ~4x weaker than the set/reset devices
XMk2 x y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper nfet, as XMk1
XMk3 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper pfet on y, mirror of XMk1
XMk4 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper nfet on y, mirror of XMk2
XMo1 q x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q driver: 2 um pfet, ~30 ps into alex's gate + 10 fF at tt
XMo2 q x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q driver pull-down, half the pfet for equal edges
XMo3 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ qb driver, same as q so x and y see equal loads
XMo4 qb y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ qb driver pull-down

Cw1 tail vss 2f $ wire load
Cw2 sp vss 2f $ wire load
Cw3 sn vss 2f $ wire load
Cw4 om vss 2f $ wire load
Cw5 op vss 2f $ wire load
Cw6 s vss 2f $ wire load
Cw7 r vss 2f $ wire load
Cw8 x vss 2f $ wire load
Cw9 y vss 2f $ wire load
.ends fogrx_sa
