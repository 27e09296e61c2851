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
                           ├─ bdet ┘    └─ sqr ─┐                                                 ^
                           └─ sqr ─────────────┴─ sa (pcmp_ck) ─ pcmp_q                  ckw ─ div5 ─ wclk, load
   vco(band[3:0], icode[7:0], up/dn) ─ ckbuf x5 ─ ck0 ck90 ck180 ck270 + ckw
   bias: 100 µA reference in, 50 µA to each analog block
```

## Results

Schematic figures (every cell on the kit's transistors with the architecture's wire loads; nothing is drawn
yet). Run **S**: `bash .ci/run` on a clean clone, which runs `make test` and so `signoff run signoff/fogrx.toml`
(the budget, eq, vco and lane benches, three corners side by side; 29 min 51 s wall, 84 CPU-minutes); the row
'energy' is judged at tt only, as the specification states it.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| channel loss at 625 MHz, pads excluded | 14.0 to 14.5 dB | 14.24 | | | S (no corner) |
| errors, pad to word (bits checked) | 0 (≥ 127) | 0 (150) | 0 (150) | 0 (150) | S |
| edge samples paired wrongly with the data (second review, case 2) | 0 | 0 | 0 | 0 | S |
| eye at the ffe output, height | ≥ 60 mVppd | 181 | 208 | 144 | S |
| eye at the ffe output, width | ≥ 0.5 UI | 0.78 | 0.77 | 0.86 | S |
| latency, pad to the word's first bit at the demux | ≤ 24 UI (stretch 16) | 14.34 | 14.50 | 14.18 | S |
| energy, whole lane with VCO and reference | ≤ 45 pJ/bit at tt | 9.36 | 8.66 | 10.08 | S |
| start phase error (design review R1) | ≤ 0.25 UI (architecture) | 0.096 | 0.044 | 0.118 | S |
| boost at 625 MHz over DC, code 0 | ≤ 4 dB | -0.51 | -0.74 | -0.35 | S |
| boost, code 7 | ≥ 14 dB | 17.78 | 18.64 | 16.40 | S |
| smallest boost step | ≥ 0.3 dB | 1.71 | 1.73 | 1.71 | S |
| ffe supply spread over codes | ≤ 3 % | 0.18 | 0.58 | 0.17 | S |
| ffe output CM spread over codes | ≤ 20 mV | 0.67 | 2.52 | 0.57 | S |
| ffe compression at 800 mVppd, worst code | ≤ 1 dB (architecture) | 0.61 | 0.43 | 0.85 | S |
| VCO lowest / highest frequency | ≤ 562.5 / ≥ 687.5 MHz | 412 / 909 | 467 / 1001 | 399 / 809 | S |
| smallest adjacent-band overlap | ≥ 1 % | 9.19 | 9.21 | 7.89 | S |
| Kp up / down | 1.8 to 2.4 % (architecture) | 2.13 / 1.99 | 1.81 / 1.82 | 2.37 / 2.09 | S |
| clock phase spacing error at lane loads | ≤ 0.03 UI (architecture) | 0.008 | 0.010 | 0.006 | S |
| lock, ±200 ppm; model errors; model eye agreement; pdet; logic; flow | spec | not built | | | pending |

What is not met yet is listed, with its reason, in `signoff/pending` (CI prints it). The trained codes in the lane
are a stand-in for training until the logic and the model exist: the boost code is the one whose boost (the lane's
own eq characterisation) is nearest the channel's need, and band and icode those nearest 625 MHz in its own vco
characterisation, icode then corrected from the ring's period in the lane itself. Eye at tt:
`docs/plots/eye_tt.png`; channel loss: `docs/plots/channel_loss.png`; VCO bands: `docs/plots/vco_bands.png`.

## Using it

Set-up on a fresh machine (Debian with ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff`), two commands:

```
python3 -m pip install -r requirements.txt && make lane     # the main job: PRBS7 pad to word at tt
bash .ci/run                                                # installs what it uses, then passes the tests (make test)
```

| target | does |
|---|---|
| `make budget` | channel loss at 625 MHz, the boost it needs and an eye estimate (`model/budget.py`) |
| `make lane [CORNER=ss]` | 2^7-1 PRBS through TX, channel and pads into the transistor lane: bits checked, errors, eye at the equaliser output, latency, energy, start phase (tt by default) |
| `make lane-behav` | the same deck on behavioural stand-ins (`benches/behav/`, never part of the product) |
| `make eq`, `make vco` | the equaliser and VCO benches at `CORNER` |
| `make checks` | each block's own short check at `CORNER` |
| `make test` | known-answer tests (pytest), then `signoff run signoff/fogrx.toml`, then the pending list |

Cost: `make lane` at tt on a clean clone took 1328 CPU-seconds (22 minutes, one thread), `CORNER=ss` 1435 and
`CORNER=ff` 1816; about 6 CPU-seconds a simulated UI, most of it in the digital blocks' transistors and in ngspice's
per-instance expansion of the kit's models.

`signoff` is a tool this project needs and does not contain: it judges the specification's rows on the
simulated netlists. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing row is on
the pending list `signoff/pending`, which CI prints.

## Files

`cells/` leaf cells (one block a file), the front-end level `fogrx_rxfe.spice` and the top `fogrx_lane.spice` · `benches/` bench scripts, block checks and
the measurement module · `model/` channel budget and its generated SPICE · `tests/` known-answer tests ·
`signoff/` configuration, locked limits, pending list · `docs/` interfaces, design notes, review table, plots.
