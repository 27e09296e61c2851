# cdr_dither, attempt 3: each edge's vote for half a period (model)

**Tried, and why.** fogrx_alex raises `up` for a whole ring period (2 UI) when either of the period's two edges
votes late, so one vote moves the phase as much as two agreeing ones: Kp·2 UI. Driving the ring with each edge's
own vote for half a period (the first edge's while ck0 is low after the bank loads, the second's while ck0 is high)
makes a lone vote a step of Kp·UI and keeps two agreeing votes at Kp·2 UI. In the cell it would be a two-input
multiplexer on ck0 ahead of each output gate; it was tried in the model first, to see whether the spread falls
more than the mean correction rate does (which would beat simply lowering Kp).

**Run.** A scratch copy of the model (build/attempts/src_cdr3, from the 07f5c41 snapshot) whose
fogrx_model_alex.sv computes the two edges' votes apart and sets `up = ck0 ? up_2 : up_1`,
`dn = ck0 ? dn_2 : dn_1` ahead of the same delay line; the rest unchanged. Same script and measurement as
attempt 1 (`python3 dither.py ../src_cdr3 ../lane_ff/model/model_params.txt ff_split [kp=...]`), ff parameters
of the baseline lane, 0 ppm, 98 windows of 127 UI after lock. About 4 CPU-s a run.

**Figures** (ff; ck0 phase pp per 127-UI window):

| scheme | Kp (%) | median | min .. max | mean correction rate at a fixed phase error (PRBS7, p = 0.504 a transition) |
|---|---|---|---|---|
| whole period (as built) | 2.398 / 2.341 | 0.202 | 0.165 .. 0.228 | 0.754 Kp |
| half period per edge | 2.398 / 2.341 | 0.147 | 0.125 .. 0.172 | 0.504 Kp |
| half period per edge | 3.0 | 0.178 | 0.145 .. 0.208 | 0.504 Kp |
| half period per edge | 3.6 | 0.218 | 0.185 .. 0.258 | 0.504 Kp |
| whole period (attempt 1) | 1.8 | 0.138 | 0.125 .. 0.158 | 0.754 Kp |

**Outcome.** Not a gain: at equal correction rate (split at 3.6 % against whole at 2.4 %, both 1.81 % of phase
per UI) the split gives 0.218 against 0.202 UIpp, and at equal Kp it behaves like whole-period votes at a Kp two
thirds as large (0.147 against 0.138 at 1.8 %). Splitting the vote only rescales Kp; the spread follows the
mean correction rate, not how the vote is delivered. Every run locked (14.32 µs). Not offered for the
product. Best figure: 0.147 UIpp median (max 0.172) at Kp 2.4 %, ff.
