# la_swing_below_plan, attempt 2: alpha raised at the output, the comparison kept (model)

**Tried, and why.** The comparison needs alpha·Lrun at its limiter input, not at the samplers. If the limiter's
swing is k times larger and both the comparison's limiter input and the la's own copy detector see it through a
divider of 1/k, training sees exactly what it sees now, and the samplers get k times the swing, still following
the level (review R2). Tried in the model first, to see that the training and the eyes do not move.

**Run.** A scratch copy of the model (build/attempts/src_la2, from the 07f5c41 snapshot) whose fogrx_model_top
passes `v_la × cmp_scale` (plusarg) to fogrx_model_pcmp and to the la's copy detector (kappa per volt of the
divided swing); `la.alpha` raised in a copy of the parameter file, cmp_scale = alpha_old / alpha_new. Scratch
script `la_scale.py` ([scripts/la_scale.py](scripts/la_scale.py)): train from reset at 0 ppm to 26 µs, words and
eyes over the last 200 UI. ff parameters from build/attempts/lane_ff/model (the baseline lane of cdr_dither-2),
tt from tests/cases/model_params_tt.txt. `python3 la_scale.py src_la2 PARAMS TAG ALPHA CMP_SCALE` in
build/attempts. About 3 CPU-s a run.

**Figures** (la swing: 95th percentile of |v_la| × 2 over the last 20 ns, as the lane's `fe_settled_la_vppd`):

| corner, alpha (cmp_scale) | lock, flags | band / boost / icode / trim | errors / bits | ffe eye (mV / UI) | la eye (mV / UI) | la swing (Vppd) |
|---|---|---|---|---|---|---|
| ff, 0.903 (1) | 1 at 14.32 µs, 0 | 7 / 4 / 90 / 16 | 0 / 14590 | 123.0 / 0.922 | 115.1 / 0.891 | 0.118 |
| ff, 2.0 (0.451) | 1 at 14.32 µs, 0 | 7 / 4 / 90 / 16 | 0 / 14590 | 123.0 / 0.922 | 255.0 / 0.891 | 0.262 |
| ff, 2.4 (0.376) | 1 at 14.32 µs, 0 | 7 / 4 / 90 / 16 | 0 / 14590 | 123.0 / 0.922 | 306.0 / 0.891 | 0.314 |
| tt, 0.900 (1) | 1 at 14.32 µs, 0 | 5 / 4 / 135 / 16 | 0 / 14600 | 148.9 / 0.875 | 146.4 / 0.891 | 0.147 |
| tt, 2.0 (0.450) | 1 at 14.32 µs, 0 | 5 / 4 / 135 / 16 | 0 / 14600 | 148.9 / 0.875 | 325.3 / 0.891 | 0.327 |

A first version that divided only the comparison's input, not the copy detector's, trained boost 2 at ff
(eye 67.6 mV / 0.734 UI): the model's detector is not linear in level, so the copy must read the same amplitude as
before, as the cell's copy divider would make it.

**Outcome.** In the model the training, codes, errors and the ffe eye are unchanged and the limiter's swing and
eye scale with alpha (2.2x at alpha 2.0). The model reads the swing 14 to 19 % below the transistors (0.118
against 0.146 Vppd at ff, 0.147 against 0.171 at tt); on run F's transistor figures alpha ≈ 2.0 gives 0.38 /
0.42 / 0.32 Vppd at tt / ss / ff, inside 300 to 450. Best figure: 0.314 Vppd at ff in the model (alpha 2.4).
The cells' side is attempt 3.
