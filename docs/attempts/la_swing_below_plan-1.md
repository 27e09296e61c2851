# la_swing_below_plan, attempt 1: more equaliser level, loads raised to the output CM floor

**Tried, and why.** The limiter's output is alpha (0.904) times the equaliser's long-run level, so with alpha held
by the power comparison, more swing must come from more ffe level at the trained code. The ffe's gain at a fixed
boost is bounded by its load drop (the output CM) and its linearity; the load is the one knob that is not also the
boost. Raised until the output CM at ss reaches the interface's 1.2 V floor.

**Run.** A copy of the 07f5c41 snapshot (build/attempts/src_la1) whose fogrx_ffe has its loads XRLP / XRLN at
res_high_po_2p85 l = 7.47 instead of 6.6 (about 994 against 895 ohm). The eq bench on it and on the unchanged
snapshot, one corner at a time:
`SIGNOFF_DIR=/work/main/build/attempts/la/eq_la1_<c> CORNER=<c> python3 benches/eq.py` in src_la1
(baseline: the same in src_head, folders eq_base_<c>), c = tt, ss, ff.

**Figures** (eq bench; DC gain pad to ffe output at the code run F trained: tt 4, ss 3, ff 4):

| figure | tt base / attempt | ss base / attempt | ff base / attempt |
|---|---|---|---|
| DC gain at the trained code (dB) | −10.81 / −10.07 | −10.31 / −9.58 | −10.68 / −9.93 |
| output CM (V) | 1.431 / 1.390 | 1.265 / 1.215 | 1.582 / 1.548 |
| boost at the trained code (dB) | 10.33 / 10.17 | 9.03 / 8.79 | 8.86 / 8.74 |
| boost at code 7 (dB) | 18.67 / 18.51 | 19.62 / 19.42 | 17.26 / 17.14 |
| compression at 625 MHz, 800 mVppd, worst code (dB) | 0.51 / 0.46 | 0.49 / 0.47 | 0.49 / 0.44 |
| cpu_s | 22.7 / 25.2 | 22.7 / 17.7 | 25.5 / 24.5 |

Limiter output projected from run F's `fe_settled_la_vppd` (0.171 / 0.190 / 0.146 Vppd) by the DC gain's rise
(+0.74 / +0.73 / +0.75 dB): 0.187 / 0.206 / 0.160 Vppd.

**Outcome.** Not met: +0.75 dB of level where the window needs +4.9 dB at tt, +4.0 dB at ss and +6.2 dB at ff
(300 mVppd over run F's swing). The ffe's rows hold (boost, compression, CM at 1.215 V just above its floor), so
this is the most the load gives; the level is bounded by the CM floor, not by compression, but the remaining
0.5 dB of compression headroom buys at most about 1 to 2 dB more boost-branch gain. Best figure: 0.160 Vppd at ff
(projected). Not offered for the product (it moves the ss CM to 15 mV from its floor for 9 % of swing).
