# pdet_agrees: the boost decision, model against transistors, analysis and best figure

Row: `fogrx:spec:pdet_agrees` (signoff/pending; the locked row of the specification's pdet bench: disagreements
≤ 0). Best figure: 0 / 1 / 1 disagreements at tt / ss / ff (run I: `bash .ci/run` on a clean clone of e4d03cb, the
pdet bench's folders). Attempts 1 to 3 are in the design notes, 'The boost decision on the extracted equaliser after
the junction areas': 1) the squarer's and limiter's input common mode from the equaliser's measured one, 2) the
squarer's bandwidth and the pads' loading measured, 3) the equaliser's first drawing and its schematic in place of
the redrawn one. Attempt 4 below splits the model's error into its parts.

## Attempt 4: the model's equations on the transistors' own waveforms

**Run.** `python3 docs/attempts/scripts/pdet_decompose.py <run I>/build/signoff/fogrx/spec/pdet/{tt,ss,ff}` (13
CPU-s; reads each folder's pdet.raw, pdet_seq.txt, the bench's figures and the characterised model parameters). It
evaluates fogrx_model_pcmp's equations (squarer gain and pole, path mismatch, holds, offset, trim) on the
transistors' equaliser and limiter outputs, then again with the limiter output replaced by fogrx_model_bdet and
fogrx_model_la run on the transistors' equaliser output (the model's equations ported line for line).

**Figures** (mV at each decision: transistors' hold A − hold B | model comparison on the transistors' waveforms |
the same with the model's limiter | the model's full margin; the model's trained code in bold):

| corner | code 2 | code 3 | code 4 | code 5 |
|---|---|---|---|---|
| tt | −5.97 / −6.18 / −6.77 / −6.20 | −3.15 / −2.43 / −0.91 / −0.48 | **+0.67 / +0.72 / +4.01 / +4.66** | +4.46 / +4.33 / +8.87 / +9.24 |
| ss | −1.95 / −2.31 / −3.61 / −3.26 | **−0.09 / +0.04 / +0.42 / +0.64** | +2.28 / +2.31 / +4.40 / +4.70 | — |
| ff | −6.15 / −6.63 / −6.89 / −6.15 | −3.66 / −2.51 / −1.57 / −1.16 | **+0.04 / +0.21 / +2.39 / +2.91** | +3.02 / +3.23 / +6.13 / +6.54 |

**What it shows.**
1. The comparison's equations are close: on the transistors' waveforms they land within 0.05 to 0.5 mV of the
   transistors' holds at every code but code 3 at tt and ff (0.7 and 1.1 mV).
2. The limiter's equations carry the error: 2 to 4.5 mV at the codes above 2, growing with the code. The model's
   swing loop follows the two detectors' readings with a 9.5 ns pole, and on PRBS7 those readings ripple with the
   pattern (the equaliser's detector 14 to 26 mV peak to peak at ff), so the model's swing swings by up to 39 mV
   peak to peak within a window at code 0. The transistors' limiter holds its amplitude through the pattern, with
   an overshoot at each transition, and its power rises 0.5 mV a code where the model's falls 0.8 mV.
3. The model's channel and equaliser add 0.3 to 0.6 mV (its limiter on its own equaliser output against the
   transistors').

Two changes to the limiter's equations were tried in the same script and kept neither: the limiter's own detector
copy read at its hold (the cell compares the copy's held peak, without the RC, against vsw), and the detectors as
weak-inversion max followers (the reading nVt ln cosh(G x / nVt), charge rate exponential in the excess, G and
nVt from vsw against a square wave's amplitude at ff: 0.91 and 38 mV). Both moved the errors' shape, not their
size (2.0 / 2.4 mV at the worst codes).

## Why the row is out of reach at ss and ff on this design

At the model's trained code the transistors' own comparison sits at −0.09 mV (ss, code 3) and +0.04 mV (ff, code 4,
where their comparator still decides 0). The model's comparison equations on those same waveforms read +0.04 and
+0.21 mV: with the limiter and the equaliser modelled exactly, the model would still hold one code lower than the
transistors at both. The pdet bench's own hold difference moves by 0.35 mV between its 97 ps step and 19 ps (the
bench's header, tt, code 3). A decision 0.1 mV from its threshold is decided by neither the model nor the bench's
numerics. The power steps between adjacent codes are 2.4 to 3.8 mV on transistors, so a model whose margin errs by
e mV disagrees at about e / 3 of the corners; the comparison's own 0.2 mV makes that about 7 %, and the limiter's
2 to 4 mV makes it most. What is left is the limiter's equations (point 2), which matter beyond this row: the
training issue's boost decision at ff_hot_lv rests on the same swing.

## After the comparison's centring (the training issue, 6e0ac9b; run K: `bash .ci/run` on a clean clone of 5180b33)

The half unit that centres the trim search's residual moves every decision half an LSB (0.63 mV at tt) toward
'step up'. Run K: 1 / 1 / 1 disagreements at tt / ss / ff. The transistors' hold difference at the model's trained
code is +0.05 mV at tt (code 4, their comparator deciding 0), −0.58 mV at ss (code 3) and −0.56 mV at ff (code 4);
the model's margins there are +3.96, +0.04 and +2.26 mV. At tt and ss the transistors again sit within the model's
comparison error of their threshold; at ff the model's limiter error (above) decides it.
