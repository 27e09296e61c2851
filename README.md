# fogrx: a 1.25 Gb/s NRZ receiver slice on SKY130 1.8 V

fogrx is the receive half of a 1000BASE-KX style backplane port for a low-latency Ethernet switch or retimer: it
takes the pads of a 14 dB backplane channel to a 10-bit word at 125 MHz, with no elastic buffer. It is product IP
on SKY130 (1.71 to 1.89 V, -40 to 125 °C): every leaf block is a hand-written SPICE subcircuit on the kit's devices,
and the equaliser is drawn in Magic (65.3 × 111.0 µm).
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

Run **D**: the signoff runs inside `bash .ci/run` on a clean clone of commit 1ed823e (`signoff run
signoff/fogrx_ffe.toml`, then `signoff run signoff/fogrx.toml`, three corners side by side on 8 cores). Run **E**,
the same on commit 1f0e8af (the ring's five start-up sessions side by side, nothing else changed in cells or
benches), gave every figure of the table equal to run D's and took 27 minutes wall for the whole of CI (1628 s: the
spec part 1290 s, the four faults 274 s; `signoff/fogrx_ffe.toml` SIGNOFF PASS, `signoff/fogrx.toml` SIGNOFF OPEN on
the four flow rows only). The equaliser
is **drawn** (`layout/fogrx_ffe.tcl`): every bench that holds it (eq, lane, model, pdet, pdet_mc) simulates its
extraction (Magic, capacitance only, parallel fingers merged); every other block is its schematic, with the
architecture's wire loads. View: **extracted** = the lane or bench on the extracted equaliser and schematic other
blocks; **schematic** = no drawn block in that bench; **model** = the real-number model and `rtl/`. The codes in the
lane are the ones the logic found on the model at that corner (`lane.codes_trained` = 1 at every corner); the row
'energy' is judged at tt only, as the specification states it. **Bold**: missed, on `signoff/pending`.

| row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| channel loss at 625 MHz, pads excluded | 14.0 to 14.5 dB | 14.24 | | | passive (no corner) |
| errors, pad to word (bits checked) | 0 (≥ 127) | 0 (140) | 0 (140) | 0 (140) | extracted |
| eye at the ffe output, height | ≥ 60 mVppd | 149.4 | 159.4 | 124.6 | extracted |
| eye at the ffe output, width | ≥ 0.5 UI | 0.891 | 0.891 | 0.922 | extracted |
| latency, pad to the word's first bit at the demux | ≤ 24 UI (stretch 16) | 14.57 | 14.79 | 14.42 | extracted |
| energy, whole lane with VCO and reference | ≤ 45 pJ/bit at tt | 8.83 | 8.18 | 9.50 | extracted |
| model eye height / width against the transistors' | ≤ 20 % | 0.50 / 0.00 | 0.93 / 0.00 | 0.05 / 0.00 | model / extracted |
| lock, reset to lock, worse of ±200 ppm | ≤ 20 µs | 14.32 | 14.32 | 14.32 | model + rtl |
| model errors after lock (bits) | 0 (≥ 1000 a side) | 0 | 0 | 0 | model + rtl |
| trained band / boost / icode / trim (lane bench, 0 ppm) | | 5 / 4 / 135 / 16 | 3 / 3 / 108 / 16 | 7 / 4 / 89 / 16 | model + rtl |
| pdet: codes where the transistors' decision differs from the model's | 0 | 0 | 0 | 0 | extracted |
| pdet residual after the trim over the step near the trained code, 8 seeds | ≤ 0.333 (project) | 0.020 to 0.060 | | | extracted, mismatch |
| logic bench: failures / checks | 0 / ≥ 12 | 0 / 28 | | | rtl around the model |
| jitter tolerance at 1 MHz (stretch; 0.015 UI rms random jitter, 1 mV rms noise assumed) | ≥ 0.3 UIpp | 4.8 | 4.8 | 6.4 | model |
| boost at 625 MHz over DC, code 0 / code 7 | ≤ 4 / ≥ 14 dB | −0.85 / 18.35 | −0.80 / 19.10 | −0.75 / 17.15 | extracted |
| boost of the block alone, code 0 / code 7 (`signoff/fogrx_ffe.toml`) | ≤ 4 / ≥ 14 dB | 0.29 / 19.30 | 0.68 / 20.37 | 0.08 / 17.83 | extracted |
| smallest boost step | ≥ 0.3 dB | 2.26 | 2.26 | 2.18 | extracted |
| ffe supply spread / output CM spread over codes | ≤ 3 % / ≤ 20 mV | 0.13 / 0.51 | 0.28 / 1.30 | 0.16 / 0.52 | extracted |
| ffe compression at 625 MHz and 800 mVppd, worst code | ≤ 1 dB (project) | 0.51 | 0.49 | 0.50 | extracted |
| fogrx_ffe: DRC (Magic full rules, KLayout deck), LVS, area, wiring | clean | 0 / 0 errors, 66 devices matched, 65.3 × 111.0 µm = 7249 µm², 799.4 fF | | | drawn |
| VCO lowest / highest frequency | ≤ 562.5 / ≥ 687.5 MHz | 429 / 974 | 480 / 1077 | 410 / 900 | schematic |
| smallest adjacent-band overlap | ≥ 1 % | 7.01 | 8.14 | 6.97 | schematic |
| ring start-up from a supply ramp, no `.ic`, 5 runs | ≤ 200 ns (project) | 148.7 | 158.4 | 134.3 | schematic |
| Kp up / down | 1.8 to 2.4 % (project) | 2.19 / 2.08 | 2.11 / 2.05 | 2.40 / 2.34 | schematic |
| edge samples paired wrongly / replayed vote-sign errors / replayed checker errors | 0 (project) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | extracted + rtl |
| start phase / ring's residual on the model's codes | ≤ 0.25 UI / ±0.1 % (project) | 0.028 / 0.072 | 0.047 / 0.084 | 0.082 / −0.048 | extracted |
| OpenROAD flow of the logic | spec | **not built** | | | pending |

**Drawn against schematic** (the equaliser; design notes, "fogrx_ffe layout"). The drawing adds 799.4 fF of wiring
(signoff's `fogrx_ffe.wiring_fF`; hp / hn 21.4 / 22.0 fF, outp / outn 21.6 / 21.8 fF) and costs 0.1 to 0.5 dB of
boost at code 7: eq bench 18.35 / 19.10 / 17.15 dB extracted against 18.67 / 19.62 / 17.26 dB on the schematic
(`signoff sim signoff/fogrx.toml eq --corner X`, with and without `--schematic`). The eye at ss: 159.4 mVppd /
0.891 UI on the extraction (run D) against 168.3 mVppd / 0.906 UI on the schematic (`CORNER=ss python3
benches/lane.py` on commit 66fe4fe, whose cells differ from run D's only in the equaliser's view).

CPU seconds a bench in run D (each bench prints `cpu_s`): lane 902 / 839 / 1065 (tt / ss / ff), pdet 598 / 558 /
655, vco_start 672 / 564 / 908 (748 / 666 / 896 in run E, its sessions side by side), model 181 / 165 / 183, vco 146 / 158 / 160, eq 28 to 30, logic 58 to 68, pdet_mc
178 to 234 a seed; fogrx_ffe's configuration 28 CPU-s in all. Plots: layout `docs/plots/layout_ffe.png`, eye
`docs/plots/eye_tt.png`, training trace `docs/plots/training_tt.png`, the boost decision's holds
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
| `make eq`, `make vco`, `make vco-start`, `make model`, `make pdet` | the equaliser, VCO bands, VCO start-up, model and power-comparison benches at `CORNER` (outside signoff on the schematics; `signoff sim signoff/fogrx.toml BENCH --corner X` runs one on the extraction) |
| `make pdet-mc SEED=N` | the power comparison's residual after its trim search, kit mismatch on with seed N (tt) |
| `make logic` | the logic bench: `rtl/` closed around the model (Verilator, 28 judged checks), the Icarus reset test, checker known answers, word replay, Yosys synthesis for sky130hd |
| `make checks` | each block's own short check at `CORNER` |
| `make layout [CORNER=ss]` | draws fogrx_ffe in Magic from the kit's device generators (`layout/fogrx_ffe.tcl`), Magic's full DRC and the kit's KLayout deck, netgen LVS against `cells/fogrx_ffe.spice`, the capacitance extraction (its fingers merged: `layout/merge_fingers.py`), then the eq bench and the lane on the extraction at `CORNER`, printing their figures; `LAYOUT=check` stops after the extraction (about 20 s); the build goes to `build/layout/`, never committed (`CORNER=ss make layout` on a clean clone of 1f0e8af: DRC 0 / 0, LVS matched, 799.4 fF, eq boost −0.80 to 19.10 dB, lane 0 errors, eye 159.4 mVppd / 0.891 UI, 709 s wall) |
| `make test` | known-answer tests (pytest), the layout built (`LAYOUT=check`), `signoff run` on `signoff/fogrx_ffe.toml` (the drawn block: DRC, LVS, extraction, its boost rows, its layout fault) and on `signoff/fogrx.toml` (every row, the extracted equaliser in the lane), then the pending list |

A corner outside tt, ss, ff and the crossed corners (ss_cold, ff_hot_lv, ss_rclow, ff_rchigh) stops with one line
naming the allowed ones.

`signoff` is a tool this project needs and does not contain: it judges the specification's rows on the
simulated netlists. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing row is on
the pending list `signoff/pending`, which CI prints.

## Files

`cells/` leaf cells (one block a file), the front-end level `fogrx_rxfe.spice` and the top `fogrx_lane.spice` ·
`layout/` the equaliser's Magic script, its build (DRC, LVS, extraction), the finger merge and the layout plot · `benches/` bench scripts (`ffe_boost.sp`: the drawn block's own deck), block checks and the measurement module · `model/` the real-number model (one block a
file), its characterisation and training, the channel budget and its generated SPICE · `rtl/` the logic ·
`tb/` the logic's benches and the word replay · `tests/` known-answer tests, `tests/cases/` inputs the project
wrote, `tests/faults/` deliberate test bugs for signoff's faults · `signoff/` configuration, locked limits, pending
list · `docs/` interfaces, design notes, review table, plots.
