# cdr_dither: ck0's phase spread about its lock, analysis and best figure

Row: `cdr_dither` (signoff/pending), the architecture's CDR budget "dither ≈ 2·Kp·(delay + 1) ≤ 0.15 UIpp",
measured by the lane bench as `lock_phase_pp_ui`: ck0's phase against the bit centre, peak-to-peak over the
127 checked bits. Run F (`bash .ci/run` on a clean clone of d12f314): 0.164 / 0.195 / 0.209 UIpp at tt / ss / ff,
Kp up 2.185 / 2.112 / 2.398 % (vco bench). Attempts: [1](cdr_dither-1.md) model, Kp and loop delay swept;
[2](cdr_dither-2.md) transistor lanes at ff, Kp 2.37 % and 1.86 %; [3](cdr_dither-3.md) model, each edge's vote
for half a period. Plot: [cdr_dither.png](cdr_dither.png).

## The loop delay, from the lane's waveforms

From the baseline ff lane (attempt 2; build/attempts/lane_ff/lane.raw, schematic ffe, commit 07f5c41):

- alex → up/dn: `up` and `dn` change 1172 / 1147 ps (median; 982 to 1406 ps) after the ck0 rising edge before
  them, 0.72 of the 1602 ps ring period. The model's characterised `alex.t_updn`, from the ck0 edge that samples a
  vote's last bit, is 1191 ps: the same edge.
- up/dn → ring: the ring's period regressed on the vote sampled mid-period gives a correlation of −0.93 in the same
  period and −0.53 in the next, nothing after: the control node settles inside the period, so the vote, which
  arrives 0.72 period in, shortens the rest of that period and the start of the next. The period step for a vote
  held a whole period is 2.24 % at Kp 2.37 % (1.71 % at 1.86 %).
- In ring periods: a vote's edge samples are taken at ck90 and ck270 of period k (mean at ck180, half a period
  before the ck0 edge that samples its last bit); the ring's step begins 0.72 period after that edge and lasts one
  period. Delay from the phase a vote sees to the step: about 1.2 ring periods; in whole update periods, one.
  Sweeping `t_updn` from one UI to two UI in the model (attempt 1) moved the spread by less than the
  window-to-window scatter: the delay cannot be cut by a whole period without a faster alex than one UI, and is not
  where the spread comes from.

## What the spread is

One vote moves ck0 by Kp·T_ring = 2·Kp UI (0.047 UI at ff). A deterministic bang-bang limit cycle with a delay of
D periods has a peak-to-peak of (D + 1) such steps: 2·Kp·(D + 1) UI, which is the architecture's formula with D
in ring periods; with D = 1 to 1.2 it gives 0.094 to 0.104 UIpp at ff. The lanes and the model read about twice
that, 3.8 to 4.4 steps (0.182 and 0.209 at ff, 0.164 at tt, the model's median 0.202 at ff and 0.175 at tt):
the loop is not in a limit cycle. PRBS7 votes on only 75 % of the periods (either edge must carry a transition),
a period whose two edges disagree gives no step, and runs of like votes follow the pattern, so the phase is a
bounded random walk, and a 127-UI window catches 4 steps of it.

The data's own jitter at the samplers (the limiter output's crossings against their mean, checked bits): ff
0.091 UIpp (rms 0.017 UI) on transistors, 0.085 UIpp in the model; tt 0.101 UIpp in the model. Its share of the
spread, from the model with the channel's ISI removed (attempt 1): 0.022 UI of 0.202 at ff. At tt the wider ISI
band holds the spread at 0.175 UIpp from Kp 2.16 % down to 1.8 %. On transistors a further ~0.04 UIpp is not
explained by the votes (period noise of 3.2 to 3.5 ps rms: the ring's own and the 20 ps maximum step's, not
separated); the votes explain 97 to 98 % of the period variance (attempt 2). So the spread is dither driven by
the votes' statistics, widened a little by ISI and by period noise.

## Is 0.15 UIpp reachable?

The spread follows the mean correction rate ρ·Kp (attempts 1 and 3: about 0.085 UI per % of Kp at ff in the
model). Within the Kp window of 1.8 to 2.4 %, the best figures are 0.176 UIpp on transistors at ff with Kp
1.87 / 1.85 % (attempt 2) and 0.138 UIpp as the model's median at ff with Kp 1.8 % (window maximum 0.158; tt
0.176). For every 127-UI window under 0.15 at tt and ff, with the ~0.035 UIpp the transistor lane adds to the
model, Kp must be about 1.2 to 1.3 % (model 0.093 to 0.097 median, 0.117 maximum). **Out of reach within the
Kp window**: its floor of 1.8 % gives 0.176 UIpp on transistors, and a lower Kp breaks the `kp_up` / `kp_dn` rows.

The window's floor is the architecture's acquisition budget, t = Δφ / (ρ·Kp − |Δf|) + delay with ρ ≈ 0.5. This
detector's ρ for PRBS7 is 0.754 (a period votes when either of its two edges has a transition,
1 − 0.496²). With it, Kp = 1.2 % acquires from 0.25 UI in 0.25 / (0.754 × 0.012 − 0.001) + 2.4 = 33 UI (≤ 34)
and from 0.5 UI in 64.5 UI (≤ 65); 1.1 % would take 37 UI. So both budgets hold in a Kp window of about 1.2 to
1.35 %, a ratio of 1.13 across corners: about the ring's own spread at tt / ss / ff (2.11 to 2.40 %, 1.14),
so marginal there, and far from the crossings' (1.25 to 3.35 %, `vco_kp_crossed`). For the lead: either that window (a new
Kp leg ratio: 117 fingers gave 1.284 / 1.285 % at ff against 2.398 / 2.341 % at 59, Kp ∝ m^−0.9, so about 110
fingers for roughly 1.25 / 1.21 / 1.37 % (Kp up) at tt / ss / ff; and the rows `kp_up` / `kp_dn` moved, which changes
design review R1's acquisition figures), or the budget stated as what the loop gives, about 0.21 UIpp, which the lane
carries with 0 errors and a 0.92 UI eye at the ffe output. Neither was decided here.

## A check outside the window (transistors and model)

- Lane at ff with the Kp diode at 117 fingers (scratch build/attempts/src_kp12; `SIGNOFF_DIR=/work/main/build/
  attempts/lane_ff_kp12 CORNER=ff python3 benches/lane.py`; Kp as characterised 1.284 / 1.285 %):
  `lock_phase_pp_ui` **0.115**, lock −0.041 UI, 0 errors in 140 bits, eye 123.12 mVppd / 0.922 UI,
  `f_residual_pct` 0.008, `start_phase_ui` 0.055, replay 0 PRBS and 0 vote-sign errors, 9.483 pJ/bit; the votes'
  part 0.124 UIpp and the rest 0.034 UIpp (period noise 2.83 ps rms); up/dn 1263 / 1140 ps after ck0;
  cpu_s 1168.0 (codes 221.1, front end 100.8, ring 5.0, lane 827.4). The model's range at 1.2 % is 0.079 to
  0.117 (median 0.093); the lane lands at its top (at 1.86 % it landed above it). This breaks `kp_up` / `kp_dn` (1.8 to 2.4 %):
  it checks the analysis, it is not offered as it stands.
- Acquisition in the model at Kp 1.28 % (scratch acq.py, [scripts/acq.py](scripts/acq.py): ff parameters, the
  TX started 0 to 0.7 ns later so ck0 meets the data at eight phases when pd_en rises): from −0.358 / +0.343 /
  −0.233 / +0.218 UI the phase came within 0.1 UI in 26.6 / 20.9 / 17.5 / 12.1 UI, against (|φ| − 0.1) / (0.754 ×
  Kp) = 26.7 / 25.2 / 13.8 / 12.3 UI plus about 2 UI of delay; at Kp 2.37 %, from −0.293 / +0.261 UI, 13.6 / 9.9
  UI. So ρ ≈ 0.75 holds, and Kp 1.28 % acquires from 0.25 UI well inside the 40 UI of settling.

**Best figure: 0.176 UIpp** within the Kp window (transistor lane, ff, Kp 1.87 / 1.85 %, attempt 2); the model's
best within the window 0.138 UIpp median at ff (Kp 1.8 %). Outside it, 0.115 UIpp on transistors at ff with Kp
1.28 % (the check above).
