# fogrx: a 1.25 Gb/s NRZ receiver slice on SKY130 1.8 V

fogrx is the receive half of a 1000BASE-KX style backplane port for a low-latency Ethernet switch or retimer: it
takes the pads of a 14 dB backplane channel to a 10-bit word at 125 MHz, with no elastic buffer. It is product IP
on SKY130 (1.71 to 1.89 V, -40 to 125 °C): every leaf block is a hand-written SPICE subcircuit on the kit's devices.
Its technique is a digitally controlled feed-forward equaliser (flat pair plus high-passed pair, an 8-code bias
DAC steering the tails at constant total current), after "3 Gb/s CMOS Adaptive Equalizer for Backplane Serial
Links" (Lee and Choi): the boost is trained by comparing the equaliser's power with a limiter's power.

```
 TX (bench) ── channel: 1.72 m stripline, 2 connectors ──┬─ padp/padn (200 fF each end, in the bench)
                                                         │
   term ─ ffe(boost[2:0]) ─┬─ la(vsw) ─┬─ sa x4 (ck0, ck90, ck180, ck270) ─ alex(pd_en) ─┬─ up/dn ─> vco
                           │     ^      │                                                 └─ d0 e0 d1 e1 ─ demux x4 ─ d[9:0] e[9:0]
                           ├─ bdet ┘    │                                                                  ^
                           └──────────── sqr (pc_sel: ffe | la, time-shared) ─ pcmp (holds A/B, trim[4:0], pcmp_ck) ─ pcmp_q
   vco(band[3:0], icode[7:0], up/dn) ─ ckbuf x5 ─ ck0 ck90 ck180 ck270 + ckw ─ div5 ─ wclk, load
   bias: 100 µA reference in, 50 µA to each analog block
   logic (rtl/, 125 MHz): fogrx_seq (refclk) · fogrx_fcount · fogrx_cdr, fogrx_prbs (wclk) · fogrx_regs
```

## Results

Figures on the schematic (every cell on the kit's transistors with the architecture's wire loads; nothing is drawn
yet) and on the model. Run **C**: the signoff run inside `bash .ci/run` on a clean clone of commit c1370d7 (the cells,
benches and configuration of this README; only docs and the pending list changed after it): `signoff run
signoff/fogrx.toml`, three corners side by side on 8 cores: the spec part 34 minutes wall, with the four faults 54
minutes (its verdict was FAIL only on three pending rows that no longer failed; they are removed). The codes in the lane
are the ones the logic found on the model at that corner (`lane.codes_trained` = 1 at every corner); the row
'energy' is judged at tt only, as the specification states it. **Bold**: missed, on `signoff/pending`.

| row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| channel loss at 625 MHz, pads excluded | 14.0 to 14.5 dB | 14.24 | | | passive (no corner) |
| errors, pad to word (bits checked) | 0 (≥ 127) | 0 (140) | **18** (140) | 0 (140) | transistors |
| eye at the ffe output, height | ≥ 60 mVppd | 140.7 | 165.9 | **13.2** | transistors |
| eye at the ffe output, width | ≥ 0.5 UI | 0.906 | 0.891 | **0.281** | transistors |
| latency, pad to the word's first bit at the demux | ≤ 24 UI (stretch 16) | 14.57 | 15.09 | 14.68 | transistors |
| energy, whole lane with VCO and reference | ≤ 45 pJ/bit at tt | 8.80 | 8.14 | 9.44 | transistors |
| model eye height against the transistors' | ≤ 20 % | 0.75 | 1.38 | 4.10 | model / transistors |
| model eye width against the transistors' | ≤ 20 % | 1.72 | 1.75 | 0.00 | model / transistors |
| lock, reset to lock, worse of ±200 ppm | ≤ 20 µs | 14.32 | 14.32 | 14.32 | model + rtl |
| model errors after lock (bits) | 0 (≥ 1000 a side) | 0 (29200) | 0 | 0 | model + rtl |
| trained band / boost / icode / trim (+200 ppm) | | 5 / 3 / 135 / 15 | 3 / 3 / 108 / 15 | 7 / **0** / 90 / **7** | model + rtl |
| pdet: codes where the transistors' decision differs from the model's | 0 | 0 | **3** | **1** | transistors |
| pdet residual after the trim over the step near the trained code, 8 seeds | ≤ 0.333 (project) | 0.018 to 0.054 | | | transistors, mismatch |
| logic bench: failures / checks | 0 / ≥ 12 | 0 / 28 | | | rtl around the model |
| jitter tolerance at 1 MHz (stretch) | ≥ 0.3 UIpp | 6.4 | 4.8 | **0** | model |
| boost at 625 MHz over DC, code 0 / code 7 | ≤ 4 / ≥ 14 dB | −0.48 / 18.58 | −0.37 / 19.57 | −0.48 / 17.17 | transistors |
| smallest boost step | ≥ 0.3 dB | 2.25 | 2.26 | 2.16 | transistors |
| ffe supply spread / output CM spread over codes | ≤ 3 % / ≤ 20 mV | 0.13 / 0.50 | 0.26 / 1.21 | 0.16 / 0.51 | transistors |
| ffe compression at 625 MHz and 800 mVppd, worst code | ≤ 1 dB (project) | 0.50 | 0.49 | 0.49 | transistors |
| VCO lowest / highest frequency | ≤ 562.5 / ≥ 687.5 MHz | 429 / 974 | 480 / 1077 | 410 / 899 | transistors |
| smallest adjacent-band overlap | ≥ 1 % | 7.02 | 8.14 | 6.94 | transistors |
| ring start-up from a supply ramp, no `.ic`, 5 runs | ≤ 200 ns (project) | 39.9 | 37.5 | 134.1 | transistors |
| Kp up / down | 1.8 to 2.4 % (project) | 2.16 / 2.13 | 2.11 / 2.04 | 2.35 / 2.31 | transistors |
| edge samples paired wrongly / replayed vote-sign errors / replayed checker errors | 0 (project) | 0 / 0 / 0 | **7 / 7 / 150** | 0 / 0 / 0 | transistors + rtl |
| start phase / ring's residual on the model's codes | ≤ 0.25 UI / ±0.1 % (project) | 0.027 / **0.192** | 0.031 / **0.216** | 0.003 / −0.036 | transistors |
| OpenROAD flow of the logic | spec | not built | | | pending |

The ss lane's 18 errors come with an open eye (166 mVppd): the cause was not found in this issue (suspects on the
pending list). At ff the training holds boost 0, because the model's trim search lands at 7 instead of about 16.
CPU seconds a bench in run C (each bench prints `cpu_s`): lane 1301 / 1215 / 1347 (tt / ss / ff), pdet 1369 / 1447
/ 1134, model 537 / 476 / 359, vco 310 / 300 / 998, eq 42 to 46, logic 277, pdet_mc 159 to 262 a seed. Plots:
eye `docs/plots/eye_tt.png`, training trace `docs/plots/training_tt.png`, the boost decision's holds
`docs/plots/pdet_tt.png`, channel loss `docs/plots/channel_loss.png`, VCO bands `docs/plots/vco_bands.png`,
equaliser `docs/plots/eq_tt.png`. What is not met is listed, with its reason, in `signoff/pending` (CI prints it).

## Using it

Set-up on a fresh machine (Debian with ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff`), two commands:

```
python3 -m pip install -r requirements.txt && make lane     # the main job: PRBS7 pad to word at tt
bash .ci/run                                                # installs what it uses, then passes the tests (make test)
```

| target | does |
|---|---|
| `make budget` | channel loss at 625 MHz, the boost it needs and an eye estimate (`model/budget.py`) |
| `make lane [CORNER=ss]` | characterises the blocks, trains the logic on the model at that corner, then 2^7-1 PRBS through TX, channel and pads into the transistor lane on the codes the logic found: bits checked, errors, eye at the equaliser output, latency, energy, start phase, the model's eye against the transistors', the words replayed through fogrx_cdr and fogrx_prbs, CPU seconds (tt by default) |
| `make train [CORNER=ss]` | characterises every block at the corner (`model/characterise.py`), closes `rtl/` around the real-number model (`model/`, Verilator) at +200 and −200 ppm: band, boost, icode, trim, lock time, flags, PRBS errors; writes `docs/plots/training_<corner>.png` |
| `make lane-behav` | the lane deck on behavioural stand-ins (`benches/behav/`, never part of the product) |
| `make eq`, `make vco`, `make model`, `make pdet` | the equaliser, VCO, model and power-comparison benches at `CORNER` |
| `make pdet-mc SEED=N` | the power comparison's residual after its trim search, kit mismatch on with seed N (tt) |
| `make logic` | the logic bench: `rtl/` closed around the model (Verilator, 28 judged checks), the Icarus reset test, checker known answers, word replay, Yosys synthesis for sky130hd |
| `make checks` | each block's own short check at `CORNER` |
| `make test` | known-answer tests (pytest), then `signoff run signoff/fogrx.toml`, then the pending list |

A corner outside tt, ss, ff and the crossed corners (ss_cold, ff_hot_lv, ss_rclow, ff_rchigh) stops with one line
naming the allowed ones.

`signoff` is a tool this project needs and does not contain: it judges the specification's rows on the
simulated netlists. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing row is on
the pending list `signoff/pending`, which CI prints.

## Files

`cells/` leaf cells (one block a file), the front-end level `fogrx_rxfe.spice` and the top `fogrx_lane.spice` ·
`benches/` bench scripts, block checks and the measurement module · `model/` the real-number model (one block a
file), its characterisation and training, the channel budget and its generated SPICE · `rtl/` the logic ·
`tb/` the logic's benches and the word replay · `tests/` known-answer tests, `tests/cases/` inputs the project
wrote, `tests/faults/` deliberate test bugs for signoff's faults · `signoff/` configuration, locked limits, pending
list · `docs/` interfaces, design notes, review table, plots.
