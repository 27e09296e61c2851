# ffe_output_offset: the equaliser's output offset under mismatch, analysis and best figure

Row: `ffe_output_offset` (signoff/pending). Output offset of fogrx_ffe under the kit's mismatch, 8.5 / 7.2 mV rms
at codes 0 / 7 (tt, 8 seeds; ffe notes, item 15), against the sampler budget of ≤ 5 mV (3σ) referred to the ffe
output (architecture, Budgets, "sampler"). Attempts: [1](ffe_output_offset-1.md) contributions, flat pair and
loads at 4x area; [2](ffe_output_offset-2.md) the boost sub-pairs at 4x as well; [3](ffe_output_offset-3.md) an
output trim and a detector for it in the data. All at tt, with the layout unchanged (scratch cells only).

## What sets it

Item 15's method (op of the eq bench's front end, `MISMATCH_SEED` 1..8) on 32 devices a code (four copies a seed):
9.19 / 8.79 mV rms at codes 0 / 7 (the first copy of each seed: 8.56 / 7.18, item 15's figures). Scaling one group
at a time on the same draws (attempt 1): at code 0 the flat pair about 8 mV (its Vt mismatch gained against a
signal tapped to 0.2), the loads about 4 mV, the rest about 2 mV; at code 7 about 7 mV from the boost sub-pairs
and their degeneration (0.75 to 3 µm² devices and 0.69 x 0.8 µm resistors carrying 700 µA). The boost sub-pairs'
gates hang on the high-pass network from the pads, so their area is paid for in pad capacitance.

## Is ≤ 5 mV (3σ) the right budget for the ffe?

No: that row is the sampler's. It refers the sampler's own offset (9.8 mV σ at its input, check_sa --mc) through
the limiter's gain (26.9 dB at the loop's point, tt) to the ffe output: about 0.44 mV σ, 1.3 mV 3σ, which the
sampler meets. The ffe's own offset has no row in the architecture. What the lane tolerates follows from its eye:
an offset Vos at the ffe output moves the decision threshold within the eye (the la and samplers pass it on), so
the vertical margin left is H/2 − |Vos| and the eye width at the threshold shrinks. On the model's eye at the
ffe output (scratch eye_vs_offset.py on the dumps of la_swing_below_plan-2's baseline runs, 127 bits):

| Vos (mV) | 0 | 9 | 27.6 (3 x 9.2) | 45 |
|---|---|---|---|---|
| ff, eye 123 mV: width at the threshold (UI) / vertical margin (mV) | 0.922 / 61.5 | 0.844 / 52.5 | 0.656 / 33.9 | 0.453 / 16.5 |
| tt, eye 149 mV: width (UI) / margin (mV) | 0.875 / 74.4 | 0.844 / 65.4 | 0.703 / 46.8 | 0.547 / 29.4 |

The architecture designs for ≥ 0.6 UI at the ffe output (limit 0.5 UI): that holds up to |Vos| ≈ 32 mV at ff and
≈ 39 mV at tt. So the eye allows about 30 mV at 3σ for the whole threshold error (ffe, la input, sampler / la
gain), about 10 mV rms. The committed ffe alone uses 27.6 mV of it (3 x 9.2 mV rms), leaving nothing for the
la's input pair (not measured here). A budget of about 5 mV rms (15 mV 3σ) for the ffe would leave the la half;
the sampler row's 5 mV at 3σ is far tighter than the eye needs, and is the wrong budget for this block.

## Reachable?

- By area, at the committed topology: 4.5 / 4.4 mV rms (attempt 2) with the flat pair, loads, boost sub-pairs and
  degeneration at 4x area, boost and compression held; the pad capacitance doubles (134 to 275 fF). That meets the
  ~5 mV rms budget argued above, not the sampler row's 1.7 mV rms: that would need about 7 times more area again
  (~1.9 pF of receiver at each pad, ~3 pF of high-pass capacitor a side). Out of reach by area.
- By trim (attempt 3): 0.47 / 0.40 mV rms after an ideal search with a 5-bit, 1.6 mV-step differential current
  trim on the outputs, the eq rows unchanged; and the words already carry a detector (edge samples at rising
  against falling transitions) that resolves 2 mV in 10 µs in the model. Reachable, as a product change the lead
  would have to take: five trim bits on fogrx_ffe (and in its drawn layout), a search in the logic after phase
  lock, and a sixth bit or larger units for 4σ of range. Not built here beyond the cell's scratch copy and the
  model's detector.

**Best figure**: untrimmed 4.36 / 4.51 mV rms at codes 7 / 0 (attempt 2, 4x area, 275 fF at the pad); trimmed
0.40 / 0.47 mV rms (attempt 3, ideal search).
