* fogrx_sa: StrongARM sampler with an SR latch
.subckt fogrx_sa inp inn clk q qb vdd vss

* clocked tail: one switch for both sides, on only while clk is high
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch: 4 um pulls sp/sn down ~40 ps after clk at ss; 6 um gained 8 ps for +3 fF of clock load

* input pair: its mismatch is the offset; gm during the integration phase sets the regeneration's starting split
XM1 sp inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ inp side: 6/0.15 resolves 10 mV in 274 ps at ss, 4/0.25 took 310 ps; one finger: the kit's nf=2 bin fails its -40 C check
XM2 sn inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ inn side, matched to XM1

* regeneration: cross-coupled NMOS (on sp/sn) and PMOS (to vdd)
XM3 om op sp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch nfet: its mismatch reaches the input at ~0.5x (the short integration phase): 4 um takes its share from 9.6 to 4.9 mV sigma and regenerates faster than 2 um (268 vs 284 ps at ss)
XM4 op om sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch nfet, matched to XM3
XM5 om op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch pfet: 2 um returns the losing side to vdd fast, so the q-side pfet it gates turns off again
XM6 op om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch pfet, matched to XM5

* precharge: outputs to vdd (SR latch inputs idle high), internal nodes to vdd (no memory between decisions)
XM7 om clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output precharge: restores om in < 200 ps at ss within the 800 ps low phase
XM8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output precharge, matched to XM7
XM9 sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ internal precharge, min size: only clears the previous decision's imbalance
XM10 sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ internal precharge, matched to XM9

* SR latch: q set from om through a pfet, reset through r = !op; om and op see loads that do not follow the
* latch's state, and two weak inverters keep q and qb through the precharge
XMs1 s om vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ s = !om: pfet 3x the nfet puts the threshold near 1 V, so s rises early on om's fall (saves ~10 ps at ss)
XMs2 s om vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ s = !om, pull-down half, min size
XMr1 r op vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ r = !op, mirror of XMs1 (equal load on op)
XMr2 r op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ r = !op, mirror of XMs2
XMq1 q om vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ q set: 1.26 um lifts alex's gate + 10 fF in ~60 ps at ss and overrides the keeper ~4x
XMq2 q r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ q reset: 0.84 um nfet ~ the 1.26 um pfet's drive; 2 um was faster but lost the 1 mV decisions
XMb1 qb op vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ qb set, mirror of XMq1 (equal load on op)
XMb2 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ qb reset, mirror of XMq2
XMk1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper pfet: L = 0.3 makes it ~4x weaker than the set device; longer adds gate load for nothing
XMk2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper nfet, as XMk1
XMk3 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper pfet on qb, mirror of XMk1
XMk4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper nfet on qb, mirror of XMk2

Cw1 tail vss 2f $ wire load
Cw2 sp vss 2f $ wire load
Cw3 sn vss 2f $ wire load
Cw4 om vss 2f $ wire load
Cw5 op vss 2f $ wire load
Cw6 s vss 2f $ wire load
Cw7 r vss 2f $ wire load
.ends fogrx_sa
