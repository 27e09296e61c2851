# la_swing_below_plan, attempt 3: the limiter's copy divider set for alpha ≈ 2 (transistors)

**Tried, and why.** Attempt 2 showed in the model that a limiter swing of about 2·Lrun, with the comparison's
limiter input and the copy detector behind a divider of 1/2.2, trains as now and puts the swing inside the window.
In fogrx_la the copy detector's input divider sets alpha (alpha = 0.765 / divider; fogrx_la header). This attempt
sets that divider for alpha ≈ 2 and checks on transistors that the loop holds it, with its gain, bandwidth and CM.

**Run.** A copy of the 07f5c41 snapshot (build/attempts/src_la3) whose fogrx_la has XRS1 / XRS2 at
res_high_po_0p35 l = 19.95 (20.81 kohm = 8k / 0.3844) and XRSH at l = 25.16 (25.99 kohm = 16k / (1 − 0.3844)):
divider 0.3844 at the same 8 kohm Thevenin, alpha = 0.765 / 0.3844 = 1.99. In src_la3:
`SIGNOFF_DIR=/work/main/build/attempts/la/check_la3_<c> CORNER=<c> python3 benches/check_la.py`, c = tt, ss, ff;
cpu_s 187.8 / 231.9 / 223.4. The crossed corners were not run. The comparison's divider on the squarer's limiter input (0.904 / 1.99 = 0.454) was not built.

**Figures** (tt; the committed cell's from the la notes, "alpha chosen by the model's eye sweep", same bench;
ss and ff below):

| figure | committed (divider 0.8466) | attempt (divider 0.3844) |
|---|---|---|
| alpha at 100 / 300 / 100 (after 300) / 200 / 700 mVppd (8/8) | 0.896 / 0.901 / 0.898 / 0.901 / 0.901 | 1.958 / 1.985 / 1.971 / 1.981 / 1.979 |
| output swing for 100 .. 700 mVppd in (mVppd) | 89.6 .. 630.8 | 195.8 .. 1385 |
| alpha on PRBS7 at 300 mVppd; with the 1.6x overshoot | 0.909; not re-read | 2.000; 2.096 |
| gain at the loop's 300 mVppd point (dB); stage 3 (dB) | 26.85; −1.0 | 32.56; +4.69 |
| bandwidth total / stage 1 / 2 / 3 (GHz) | 1.14 total | 1.11 / 1.88 / 1.99 / 6.17 |
| output CM (V), spread over the levels (mV) | 1.445, 4.8 | 1.446 .. 1.432, 13.9 (4 mV up to 600 mVppd out) |
| swing settling after the steps (ns) | not re-read | 102 to 192 |
| la / bdet supply (mA); bdet attack / release (ns) | 2.54 / —; 51.8 / 63.8 | 2.55 / 0.112; 52.2 / 63.9 |

ss and ff (attempt; the committed cell's ss / ff figures before the alpha change are in the la notes' table):

| figure | ss | ff |
|---|---|---|
| alpha at 100 (from no data) / 300 / 100 (after 300) / 200 / 700 mVppd | 1.673 / 1.976 / 2.001 / 1.962 / 1.932 | 1.989 / 1.987 / 1.989 / 1.989 / 1.842 |
| alpha on PRBS7 at 300 mVppd; with the 1.6x overshoot | 2.006; 2.074 | 1.981; 2.110 |
| gain (dB), total bandwidth (GHz), stage 3 (dB) | 31.28, 0.94, +3.40 | 32.32, 1.37, +6.28 |
| output CM at 300 mVppd (V), spread (mV) | 1.301, 25.9 | 1.585, 24.8 |
| swing settling after the steps (ns) | 154 to 307 | 77 to 128 |
| la supply (mA); bdet attack / release (ns) | 2.52; 72.0 / 83.1 | 2.55; 38.5 / 49.4 |

At ss the first 100 mVppd segment (from the clamp with no data) reads 1.67: not settled in its 700 ns (the
committed cell read 0.808 there, 0.86 later: the same start); at 700 mVppd in (1.35 to 1.39 Vppd out) ff falls to
1.84 and the CM spread doubles to 25 mV, both beyond the lane's levels (160 to 210 mVppd in, 0.32 to 0.42 Vppd out).

**Outcome.** The cell holds alpha at 1.96 to 2.00 over the settled 100 to 300 mVppd segments (the lane's long-run
levels are 160 to 210 mVppd) at tt, ss and ff,
with its supply and detector unchanged and more stage-3 gain; on run F's long-run levels (0.190 / 0.210 / 0.162 Vppd at tt / ss / ff) that is
0.37 / 0.42 / 0.32 Vppd, inside the 300 to 450 mVppd window at all three corners (projected: no lane was run on
it). Not met as a product change yet: (1) the power comparison must take the limiter's output through a
divider of 0.454 (the squarer's inputs are AC-coupled, so a capacitive divider into the coupling capacitors would
do; its ratio error enters the comparison's error budget at twice its value in power); without it the boost search
would compare the equaliser with 4.8 times the limiter's power and run to code 7 unmet; (2) the crossed corners, the
samplers at 0.4 Vppd and a lane were not run; (3) at ss the swing settles in up to 307 ns (the 300 to 100 mVppd step), most of
the boost search's 500 ns window, as before. Best figure: alpha 1.96 to 2.00 (check_la, tt / ss / ff), projected
0.32 Vppd at ff.
