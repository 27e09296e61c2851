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

## Attempt 5: the model's detectors and swing loop as the cells' equations (the training issue)

**Finding.** The transistors' limiter swing is not flat across the codes; the model's was. Settled level on runs of
3 UI or more, codes 0 to 5 (`pdet_decompose.py` on run K's folders): tt 65.5 → 78.6 mV on transistors against 72.6
→ 75.8 in the model, ss 64.3 → 91.3 against 70.8 → 91.0, ff 62.6 → 61.0 against 68.7 → 60.6. Both detector chains
run their followers in weak inversion: a bdet-alone deck at tt fits a hold that settles at n ln cosh(g A / n) above
its no-input level (g 0.98, n 40 mV, 0.08 mV rms misfit over 50 to 300 mVppd), square-law below about 0.1 Vppd. On
the equaliser's PRBS7 vsw sits 24.7 to 28.0 mV above its 306.8 mV no-input level, as an 8/8 square wave of about 0.7
of the long-run level reads, and the limiter's copy reads its own PRBS the same way; the error amplifier integrates
the two readings' difference, so the swing follows the equaliser's mean-square content. The old model held a linear
peak behind a 1.6 ns low-pass (the cell's preamp pole is 0.80 ns at tt) and set the swing to alpha L / kappa, a
balance that holds for a linear detector only. A replay of run K's recorded equaliser output at tt into bias, bdet,
la, sqr and pcmp with the internal nodes saved (384 CPU-s, an XSPICE filesource: a 100k-point PWL stalled ngspice)
reproduced run K's hold difference within 0.2 mV at codes 0 to 3 (0.44 at 4, 0.78 at 5) and showed vctl flat
through the pattern but for a kick at each transition.

**Change.** fogrx_model_bdet is the cell's chain: x = LPF(gain v, tau_pre); dH/dt = s_rel (cosh(g x / n) e^(−H/n)
− 1), stepped implicitly; vsw = LPF(H, tau_rc). The la's copy is the same chain through 1 / la.alpha, read at its
hold, and the swing integrates the readings' difference (la.k_sw). Every parameter comes from a block deck in
model/characterise.py: a bdet-alone deck (ac for tau_pre; 8/8 square waves of 50 to 300 mVppd, then none, for
s_rel, tau_rc, g and n, fitted with the model's own equations) and la.k_sw fitted with the model's la and detectors
on the la step's existing deck; la.tau_sw, bdet.t_attack and bdet.t_release are gone (model/params.md). The la step
costs 55 to 70 CPU-s against about 20. Characterised at tt / ss / ff / ss_cold / ff_hot_lv: g 0.98 / 0.92 / 0.99 /
1.02 / 0.90, n 40.2 / 47.7 / 34.8 / 35.0 / 49.0 mV, s_rel 3.7 / 2.8 / 4.5 / 3.6 / 3.4 mV/ns, tau_pre 0.80 / 1.02 /
0.62 / 0.95 / 0.67 ns, tau_rc 15.9 / 21.0 / 12.0 / 19.2 / 13.1 ns, k_sw 3.9e7 / 2.5e7 / 5.4e7 / 4.8e7 / 2.3e7 /s.

**Runs** (the pdet bench on run K's netlist and header, a copy of 282a57d with the change, one run a corner:
`SIGNOFF_DIR=<folder> SIGNOFF_NETLIST=<run K folder>/cells.spice SIGNOFF_HEADER=<run K folder>/header.spice
SIGNOFF_CORNER=<c> SIGNOFF_VDD=<v> SIGNOFF_TEMP=<t> python3 benches/pdet.py`). mV: transistors' hold difference /
the new model's margin / run K's model margin:

| code | tt | ss | ff |
|---|---|---|---|
| 2 | −6.60 / −7.30 / −6.87 | −2.45 / −3.98 / −3.84 | −6.75 / −8.49 / −6.79 |
| 3 | −3.78 / −2.73 / −1.17 | −0.58 / −1.13 / +0.04 | −4.25 / −3.38 / −1.80 |
| 4 | +0.05 / +0.84 / +3.96 | +1.79 / +1.51 / +4.08 | −0.56 / −0.14 / +2.26 |
| 5 | +3.84 / +3.83 / +8.53 | +4.26 / +3.48 / — | +2.42 / +2.67 / +5.89 |
| disagreements | 1 (code 4) | 0 | 0 |

ss_cold: 0 disagreements (was 1); ff_hot_lv: 1 (was 3), the model now holding code 0 as the transistors do, by
+0.006 mV. The model bench at tt (`CORNER=tt python3 benches/model.py` on the copy): locked, boost 4, 0 errors in
28540 bits, lock 14.588 us, eye 149.18 mV, jtol 4.8 UIpp; at ff_hot_lv boost 4, 0 errors, eye 104.78 mV.

**What is left.** At tt, code 4 the transistors read +0.05 mV and their comparator decides 0; the model reads +0.84:
the comparison's own equations +0.60 mV, the model's channel and equaliser +0.44, the limiter −0.24. The limiter's
part is now −0.24 to −2.1 mV (always a little too much limiter power, largest at code 2) where it was +2 to +4.5; the
comparison's own equations err +1.29 and +1.70 mV at code 3 at tt and ff. The transistors' swing jumps after each
transition (+16 mV at 0.2 ns, then about +10 mV over 0.8 ns at tt, code 4), which the model lacks, and their loop
balances 0.2 to 0.6 mV off; the la.k_sw fit leaves 5.3 to 7.7 mVppd of misfit on the step's envelope (the cell's
error amplifier slews). Adopted in the model (the training issue); the tt decision sits 0.05 mV from the
transistors' threshold, inside the bench's own numerics (0.35 mV between its 97 ps and a 19 ps step).

**With the detector chains' new gain (f73106b) and the k_sw fit's guard (2b9e656)** (`signoff sim
signoff/fogrx.toml pdet --corner <c>` and `signoff sim signoff/fogrx_crossings.toml pdet --corner <c>` on clean
clones, the extracted equaliser; f73106b at ss, ff and ff_hot_lv, 2b9e656 at tt and ss_cold): 1 / 0 / 1
disagreements at tt / ss / ff, 1 at ss_cold, 0 at ff_hot_lv. Transistors' hold difference / model margin at the
deciding codes, mV: tt code 4 −0.73 / +0.47; ss codes 3, 4 −1.59 / −1.33, +0.44 / +1.31; ff code 4 −0.54 / +0.07;
ff_hot_lv codes 2, 3 −0.34 / −0.65, +0.53 / +0.84; ss_cold code 4 −46.9 / +0.97 (the DAC's gap at 3 → 4, design
notes, the boost decision at the crossings, item 8). The model still reads 0.6 to 1.2 mV above the transistors at
tt and ff code 4: the row stays out of reach on this design, best figure 1 / 0 / 0 (attempt 5 on run K's cells).
