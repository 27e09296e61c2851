# la_swing_below_plan: the limiter's output swing, analysis and best figure

Row: `la_swing_below_plan` (signoff/pending). The limiter's output follows alpha (0.904) times the equaliser's
long-run level: 0.171 / 0.190 / 0.146 Vppd at tt / ss / ff (lane bench `fe_settled_la_vppd`, run F, trained boost
codes 4 / 3 / 4), below the 300 to 450 mVppd of the la's output port (docs/interfaces.md, architecture ports).
Attempts: [1](la_swing_below_plan-1.md) ffe loads to the CM floor (eq bench, tt/ss/ff); [2](la_swing_below_plan-2.md)
alpha raised at the output with the comparison divided (model, tt/ff); [3](la_swing_below_plan-3.md) the la's copy
divider set for alpha ≈ 2 (check_la, tt / ss / ff).

## Is the window reachable with alpha set by the comparison?

No. The swing is alpha·Lrun with alpha = 0.904 chosen from the power comparison (the model's eye sweep, la notes)
and Lrun = the pad's long-run level × the ffe's DC gain at the trained code. The ff channel's long-run level is
0.604 Vppd at the pads (model characterisation, `chan.n` comment: 301.9 mV a side), and the ffe's DC gain at the
trained code is −10.8 to −10.3 dB (eq bench, attempt 1), so Lrun ≈ 0.16 to 0.21 Vppd (run F: 0.162 / 0.190 / 0.210 at ff / tt / ss). 300 mVppd needs Lrun ≥ 0.33
Vppd, +4.0 to +6.2 dB of DC gain at the same boost. The ffe's gain at a fixed boost is bounded by its load drop:
with a degenerated boost branch (Gm·R_L ≈ R_L / (Rs + 1/gm), Rs set by the ±0.25 V input range each sub-pair needs
for ≤ 1 dB at 800 mVppd) and a flat pair whose gm follows its current, trading current against load leaves the
gain set by I·R_L = 2·(vdd − CM). The CM floor of 1.2 V at ss allows 0.51 V against 0.45 V now: +1.1 dB at most,
+0.75 dB measured (attempt 1, CM 1.215 V at ss). The compression margin left (0.46 to 0.51 dB of 1 dB) is worth
1 to 2 dB of boost-branch gain by less degeneration. Together about +2.5 dB against the +6.2 dB ff needs. Raising
alpha alone moves the comparison's threshold: the boost search holds a higher code than the eye wants (la notes,
alpha sweep), and at alpha ≈ 2 none (the equaliser's power would have to reach 4.8 times its present share).

## Reachable with alpha decoupled from the comparison

The comparison needs alpha·Lrun at its limiter input, not at the samplers. A limiter swing of k·alpha·Lrun with the
comparison's limiter input behind a divider of 1/k keeps every training decision: the model trains the same codes
with 0 errors and the same ffe eye at alpha 2.0 and 2.4 (attempt 2), and fogrx_la holds alpha 1.96 to 2.00 at tt,
ss and ff with its copy divider at 0.3844 (attempt 3, no other change: supply and detector as before, stage-3
gain +5.7 dB at tt; the CM spread over 100 to 700 mVppd in grows to 25 mV at ss and ff). On run F's levels alpha ≈ 1.99 gives 0.37 / 0.42 / 0.32 Vppd at tt / ss / ff, inside the window with
7 % to spare at ff and ss. It still follows the level (review R2). Not done: the divider on the squarer's limiter
input (0.454; a capacitive divider into its AC coupling), crossed-corner checks of the la, a lane.

## What the samplers need

They resolve 10 mV in ≤ 300 ps at ss (274 ps; sampler notes) and their input-referred offset is 9.8 mV σ
(check_sa --mc). At 146 mVppd the flat level is ±73 mV at the sampling instant, 7 times the 10 mV the timing is
specified at, so the window is not needed for speed. What a larger swing buys is offset margin: 3σ = 29 mV of
sampler offset leaves 44 mV of the ±73 mV at ff now, 131 mV at 320 mVppd. The lane meets its errors and eye on
the present swing (run F: 0 errors at every corner). So the window is a plan figure the samplers do not require;
the interface table could carry the measured range (the architecture's CML-nets line already says 0.17 to 0.24 Vppd
measured), or attempt 3 with the comparison's divider could meet it. The lead decides; nothing was changed here.

**Best figure**: on transistors within the present architecture 0.160 Vppd at ff (attempt 1, projected from the
eq bench's gain); with alpha decoupled, alpha 1.96 to 2.00 at tt / ss / ff (attempt 3), projected 0.32 Vppd at ff; in the model
0.314 Vppd at ff (attempt 2).
