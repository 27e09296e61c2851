# fogrx: a 1.25 Gb/s NRZ receiver slice on SKY130 1.8 V

fogrx is the receive half of a 1000BASE-KX style backplane port for a low-latency Ethernet switch or retimer: it
takes the pads of a 14 dB backplane channel to a 10-bit word at 125 MHz, with no elastic buffer. It is product IP
on SKY130 (1.71 to 1.89 V, -40 to 125 °C): every leaf block is a hand-written SPICE subcircuit on the kit's devices,
and the equaliser is drawn in Magic (68.6 × 111.0 µm).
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

Run **H**: `bash .ci/run` on a clean clone of commit 1dd7002 (`make test`: pytest, the layout built, `signoff run
signoff/fogrx_ffe.toml`, then `signoff run signoff/fogrx.toml`, three corners side by side on 8 cores, the logic's
flow started first in the background). The whole of CI took **47 minutes wall** (2817 s), over its 30 minutes: the
logic's flow ran niced and became the tail, and a second signoff run (the release run) shared the machine for its last
20 minutes. `signoff/fogrx_ffe.toml`: SIGNOFF PASS. `signoff/fogrx.toml`: **SIGNOFF FAIL**, on the three model rows
below and two faults: `logic_prbs_sync`'s patch no longer applied to the pipelined fogrx_prbs (rewritten in cda9ac6;
on a clean clone the logic bench then fails 2 of 33 checks), and `vco_band_leg_model` could catch nothing while
lock_time failed without it. These fixes were not rerun through CI. In run H the model bench's rows (lock, model
errors, jitter tolerance) were **not measured**: the bench took a characterisation shared with the lane and pdet
benches, and signoff refuses figures from a bench that never read its own netlist; cc31c80 gives the model bench its
own characterisation again. The figures beside them are the same bench's own output in run H
(its command.log), which signoff did not take.

The equaliser is **drawn** (`layout/fogrx_ffe.tcl`): every bench that holds it (eq, lane, model, pdet, pdet_mc)
simulates its extraction (Magic, capacitance only, parallel fingers merged); every other block is its schematic,
with the architecture's wire loads. The logic is **routed** by the kit's stock OpenROAD flow (`flow/`). View:
**extracted** = the lane or bench on the extracted equaliser and the other blocks' schematics; **schematic** = no
drawn block in that bench; **model** = the real-number model around `rtl/`; **routed** = the logic's routed
design at the flow's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty with a 5 % derate. The lane runs on the
codes the logic found on the model at that corner (`lane.codes_trained` = 1 at every corner). Rows judged at one
corner (channel, energy, logic, flow) show one figure. **Bold**: missed, on `signoff/pending`.

Every row of the specification:

| row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| channel loss at 625 MHz, pads excluded | 14.0 to 14.5 dB | 14.24 |  |  | model (channel) |
| errors, pad to word (bits checked) | 0 (≥ 127) | 0 (140) | 0 (140) | 0 (140) | extracted |
| eye at the ffe output, height | ≥ 60 mVppd | 149.4 | 159.4 | 124.6 | extracted |
| eye at the ffe output, width | ≥ 0.5 UI | 0.891 | 0.891 | 0.922 | extracted |
| latency, pad to the word's first bit at the demux | ≤ 24 UI (stretch ≤ 16, met) | 14.57 | 14.79 | 14.42 | extracted |
| energy, whole lane with VCO and reference | ≤ 45 pJ/bit at tt | 8.82 |  |  | extracted |
| model eye height / width against the transistors' | ≤ 20 % | 0.50 / 0.00 | 0.93 / 0.00 | 0.05 / 0.00 | model / extracted |
| boost at 625 MHz over DC, code 0 / code 7 | ≤ 4 / ≥ 14 dB | -0.85 / 18.35 | -0.80 / 19.10 | -0.75 / 17.15 | extracted |
| smallest boost step (monotonic) | ≥ 0.3 dB | 2.26 | 2.26 | 2.18 | extracted |
| ffe supply spread / output CM spread over the codes | ≤ 3 % / ≤ 20 mV | 0.13 / 0.51 | 0.28 / 1.30 | 0.16 / 0.52 | extracted |
| VCO lowest / highest frequency | ≤ 562.5 / ≥ 687.5 MHz | 429 / 974 | 480 / 1077 | 410 / 900 | schematic |
| smallest adjacent-band overlap | ≥ 1 % | 7.01 | 8.14 | 6.97 | schematic |
| lock, reset to lock, worse of ±200 ppm | ≤ 20 µs | **not measured in run H** (see above); 14.588 | 14.588 | 14.588 | model + rtl |
| model errors after lock | 0 | **not measured in run H**; 0 | 0 | 0 | model + rtl |
| jitter tolerance at 1 MHz (stretch; 0.015 UI rms random jitter, 1 mV rms noise assumed) | ≥ 0.3 UIpp | **not measured in run H**; 4.8 | 6.4 | 6.4 | model |
| pdet: codes where the transistors' decision differs from the model's | 0 | 0 | 0 | 0 | extracted |
| logic bench: failures / checks | 0 / ≥ 12 | 0 / 33 |  |  | rtl around the model |
| flow: setup / hold slack (worse of slow and fast) | ≥ 0 / ≥ 0 ns | 0.299 / 0.136 |  |  | routed (sky130hd) |
| flow: DRC errors / electrical violations | 0 / 0 | 0 / 0 |  |  | routed (sky130hd) |

The project's own rows (design reviews and the architecture's budgets):

| row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| ffe compression at 625 MHz and 800 mVppd, worst code | ≤ 1 dB | 0.51 | 0.49 | 0.50 | extracted |
| boost of the block alone, code 0 / code 7 (`signoff/fogrx_ffe.toml`) | ≤ 4 / ≥ 14 dB | 0.29 / 19.30 | 0.68 / 20.37 | 0.08 / 17.83 | extracted |
| fogrx_ffe: DRC (Magic full rules, KLayout deck), LVS, area, wiring | clean | 0 / 0 errors, 66 devices matched, 65.3 × 111.0 µm = 7249 µm², 799.4 fF | | | drawn |
| ring start-up from a supply ramp, no `.ic`, 5 runs / leaves the first cut's stuck state | ≤ 200 ns / yes | 148.7 / yes | 158.4 / yes | 134.3 / yes | schematic |
| Kp up / down | 1.8 to 2.4 % | 2.19 / 2.08 | 2.11 / 2.05 | 2.40 / 2.34 | schematic |
| edge samples paired wrongly / replayed vote-sign errors / replayed checker errors | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | extracted + rtl |
| start phase / ring's residual on the model's codes | ≤ 0.25 UI / ±0.1 % | 0.029 / 0.015 | 0.047 / 0.084 | 0.082 / −0.048 | extracted |
| lane runs on the logic's trained codes | yes | yes | yes | yes | extracted + model |
| pdet residual after the trim over the step near the trained code, 8 seeds | ≤ 0.333 | 0.020 to 0.060 | | | extracted, mismatch |
| ck0's phase spread in lock (architecture's CDR budget) | ≤ 0.15 UIpp | **0.204** | **0.195** | **0.209** | extracted (pending `cdr_dither`, out of reach) |
| limiter output swing (architecture's interface) | 300 to 450 mVppd | **171** | **190** | **146** | extracted (pending `la_swing_below_plan`) |

**Drawn against schematic** (the equaliser; design notes, "fogrx_ffe layout"). The drawing adds 799.4 fF of wiring
(signoff's `fogrx_ffe.wiring_fF`) and costs 0.1 to 0.5 dB of boost at code 7: eq bench 18.35 / 19.10 / 17.15 dB
extracted against 18.67 / 19.62 / 17.26 dB on the schematic (`signoff sim signoff/fogrx.toml eq --corner X`, with
and without `--schematic`). The eye at ss: 159.4 mVppd / 0.891 UI on the extraction (run F) against
168.3 mVppd / 0.906 UI on the schematic (`CORNER=ss python3 benches/lane.py` on commit 66fe4fe).

**The logic, routed** (`python3 flow/flow.py`, design notes "The logic's flow"): setup slack +0.299 ns (slow corner;
fast +2.542), hold +0.136 ns (fast; slow +0.306), DRC 0 (router 0, KLayout sky130A_mr.drc 0), electrical violations 0;
**4,055 cells, 40,911 µm² of cells in a 300.3 µm square die** (90,207 µm²); 896 s wall and 3,231 CPU-s on 8 cores
(`python3 flow/flow.py --cores 8`, run H's figures equal). Slow and fast Liberty ss_100C_1v60 and ff_n40C_1v95 bracket
the lane's ss and ff (the kit has none at 1.71 V, 125 °C or 1.89 V, −40 °C). The words' input delays come from the
lane's measured word timing (4.71 / 5.01 ns after wclk at the pin, review R7); pcmp_q is a two-cycle path. The flow's
own `make lvs` fails on sky130hd as installed (its KLayout deck cannot read a resistor of the cells' CDL), so the
logic has no LVS here; it would stand after the finish stage, Magic extracting 6_final.gds and Netgen comparing it
with 6_final.v. Routed block: `docs/plots/flow_logic.png`.

![the routed logic](docs/plots/flow_logic.png)

**Sweeps** (`make sweeps`, outside CI; `docs/sweeps.md` lists every point): the transistor lane at tt from 8 start
phases: 0 errors at every phase, locked within the 40 UI settling from six, after it from the two that start at the
bit edge (64.9 and 57.1 UI, inside the architecture's 65 UI from 0.5 UI; commit 4c33956, before the logic's
pipelining); the model: lock 14.59 µs at every offset from −300 to +300 ppm with 0 errors; a 0.7x channel (9.97 dB)
passes, a 1.3x channel (18.5 dB) passes at +200 ppm and **fails at −200 ppm** (boost 3, no lock); jitter tolerance
76.8+ / 51.2 / 12.8 / 6.4 / 2.4 / 1.2 / 0.6 UIpp at 0.1 / 0.2 / 0.5 / 1 / 2 / 5 / 10 MHz (abdec9a); bathtub at tt: the
transistor eye opens over 0.875 UI, above 60 mV over 0.688 UI; the model's dual-Dirac bathtub is open over 0.692 UI at
1e-12.

**Drift** (design review L4): after lock fogrx_cdr steps the band and moves icode back by the band step when icode
sits at a rail; on the model the lane holds lock with 0 errors from 27 °C to 125 °C and to −40 °C at 5 °C/µs and
through ±30 mV steps, at the tt, ss and ff characterisations and at the worst measured drift (design notes, the
logic, "Band tracking"; `python3 model/train.py --params FILE --drift`). A hop on transistors is not simulated.

CPU seconds a bench in run H (each bench prints `cpu_s`; the machine at load 9 to 13): lane 946 / 891 / 1094 (tt / ss / ff), pdet 561 / 555 / 597, vco_start 843 / 513 / 580, vco 169 / 182 / 195, eq 29 to 30, logic 82 to 85, pdet_mc 181 to 234 a seed, the flow 2,646 (3 cores, in the background).

Datasheet: `docs/datasheet.md` (`make datasheet`): every row with its limit and figure at each corner, the pin
list, supply current and energy, areas. Plots: eye `docs/plots/eye_tt.png`, training trace
`docs/plots/training_tt.png`, the boost decision's holds `docs/plots/pdet_tt.png`, channel loss
`docs/plots/channel_loss.png`, VCO bands `docs/plots/vco_bands.png`, equaliser `docs/plots/eq_tt.png`, band
tracking `docs/plots/band_tracking_tt.png`, layout `docs/plots/layout_ffe.png`, routed logic
`docs/plots/flow_logic.png`, sweeps `docs/plots/sweep_*.png`. What is not met is listed, with its best figure and
its recorded attempts, in `signoff/pending` (CI prints it; `docs/attempts/` holds the attempts' records).

## Using it

Set-up on a fresh machine (Debian with ngspice, Verilator, Yosys, OpenROAD-flow-scripts, Magic, Netgen, KLayout, the
SKY130 kit under `$PDK_ROOT` and `signoff`), two commands:

```
python3 -m pip install -r requirements.txt && make lane     # the main job: PRBS7 pad to word on transistors at tt
bash .ci/run                                                # installs what it uses, then passes the tests (make test)
```

The five commands a user types, each with what it printed here. Long runs print a `#` line on stderr as each
simulation starts and ends; the figures are the `name = value` lines on stdout.

**`make budget`**: the channel's loss at 625 MHz, the boost it needs and an eye estimate (4 s).

```
channel_loss_db = 14.2382
channel_loss_dc_db = 1.63231
boost_needed_db = 12.6059
ctle_zero_mhz = 133.93
ctle_pole_mhz = 1250
eye_height_noeq_mv = -89.6988
eye_width_noeq_ui = 0
eye_height_est_mv = 404.674
eye_width_est_ui = 0.859375
pulse_peak_delay_ps = 11797.8
channel_length_m = 1.72
```

**`make lane CORNER=ss`**: characterises the blocks at the corner, trains `rtl/` on the model, then runs 2^7-1 PRBS
from the transmitter through the channel and pads into the transistor lane on the codes the logic found
(run H's lane bench at ss, the same command under signoff on the extracted equaliser, selected lines; `make lane` outside signoff runs the schematics, and each ngspice run prints a `#` line on stderr):

```
train_lock_time_us = 14.588
boost_code = 3
band = 3
icode = 108
trim = 16
f_residual_pct = 0.084
start_phase_ui = 0.047
bits_checked = 140
errors = 0
eye_height_mv = 159.39
eye_width_ui = 0.891
latency_ui = 14.792
energy_pj_per_bit = 8.179
idd_ma = 5.979
model_eye_height_err_pct = 0.93
replay_prbs_errors = 0
cpu_s = 890.5
```

**`make train`**: characterises every block at the corner, closes `rtl/` around the real-number model at +200 and
−200 ppm, and plots the trace (`docs/plots/training_tt.png`) (`make train` at tt on 85252cc, about 4 minutes; the parameters file now goes to build/, as shown):

```
band_p200 = 5
boost_p200 = 4
icode_p200 = 134
trim_p200 = 16
lock_time_us_p200 = 14.59
errors_p200 = 0
eye_height_mv_p200 = 149.2
eye_width_ui_p200 = 0.875
... (the same for -200 ppm: band 5, boost 4, icode 134, trim 16, lock 14.59 us, 0 errors)
# +200 ppm: band 5, boost 4, icode 134, trim 16, lock at 14.59 us, flags 0x0000, 0 PRBS errors in 14270 bits after lock; boost decisions 0:0 1:0 2:0 3:0 4:1
# -200 ppm: band 5, boost 4, icode 134, trim 16, lock at 14.59 us, flags 0x0000, 0 PRBS errors in 14260 bits after lock; boost decisions 0:0 1:0 2:0 3:0 4:1
# self-contained parameters: <clone>/build/model/train/model_params_tt.txt
# trace: <clone>/docs/plots/training_tt.png
```

**`make layout`**: draws fogrx_ffe in Magic from the kit's device generators, Magic's full DRC and the kit's KLayout
deck, netgen LVS, the extraction, then the eq bench and the lane on it (`CORNER=ss make layout` on a clean clone of
1f0e8af, 709 s wall; the equaliser's files are unchanged since):

```
drawn: build/layout/fogrx_ffe.gds
Magic DRC (full rules): 0 errors
KLayout DRC (sky130A_mr.drc): 0 errors
LVS (netgen against cells/fogrx_ffe.spice): circuits match uniquely
extracted: build/extracted/fogrx_ffe.spice, wiring capacitance 799.4 fF
merged: build/extracted/fogrx_ffe_merged.spice, 213 MOS fingers as 39 devices
signoff accepts build/extracted/fogrx_ffe_merged.spice as the extraction of fogrx_ffe
eq bench on the extraction, ss:
row boost_code0, met on the schematic: -0.7985 dB (at most 4) at ss
row boost_code7, met on the schematic: 19.1 dB (at least 14) at ss
...
lane bench on the extraction, ss:
row lane_errors, met on the schematic: 0 bits (at most 0) at ss
row eye_height, met on the schematic: 159.39 mVppd (at least 60) at ss
row eye_width, met on the schematic: 0.891 UI (at least 0.5) at ss
row latency, met on the schematic: 14.792 UI (at most 24) at ss
...
```

(`signoff sim` says "on the schematic" for any command bench; these benches ran on the extraction it accepted.)

**`make datasheet`**: writes `docs/datasheet.md` from the last signoff run's tables, or from the committed snapshot
`docs/signoff-values/` on a clean clone:

```
datasheet: wrote docs/datasheet.md from build/signoff/{fogrx,fogrx_ffe} (the last signoff run; snapshot docs/signoff-values/ refreshed)
```

**`make sweeps`** (outside CI, `JOBS=8` workers, `SWEEP=phases|model|bathtub` for one): the lane from 8 start
phases on transistors, the model's lock over ±300 ppm and over a shorter and a longer channel, jitter tolerance
from 100 kHz to 10 MHz and the bathtub; every point, failures too, in `docs/sweeps.md`. `make sweeps SWEEP=model
JOBS=4` at abdec9a printed (it exits 1 when a point failed, after writing the page):

```
[16:27:48] sweeps ppm, channel, jtol: 27 points, 4 at a time, corner tt, commit abdec9a750
[16:27:48] start char: CORNER=tt python3 benches/sweeps.py --point char --wd build/sweeps/model/char
...
[16:32:34] end   jtol_0.1mhz: rc 0, 91.2 CPU-s, 93 s wall (27/27 ended, 0 running)
[16:32:37] written docs/sweeps.md; 1 point(s) of this run failed (recorded)
```

`make sweeps SWEEP=phases` runs the eight transistor lanes (about 900 CPU-s each).

A wrong argument stops at once with one line naming what is allowed, e.g. `make lane CORNER=xx`:

```
Makefile:9: *** CORNER=xx is not a corner: allowed are tt ss ff ss_cold ff_hot_lv ss_rclow ff_rchigh.  Stop.
```

Other targets (`make help` lists them):

| target | does |
|---|---|
| `make lane-behav` | the lane deck on behavioural stand-ins (`benches/behav/`, never part of the product) |
| `make eq`, `make vco`, `make vco-start`, `make model`, `make pdet` | the equaliser, VCO bands, VCO start-up, model and power-comparison benches at `CORNER` (outside signoff on the schematics; `signoff sim signoff/fogrx.toml BENCH --corner X` runs one on the extraction) |
| `make ffe-stress` | the drawn equaliser's offset from the kit's stress (LOD) parameters at `CORNER`: every drawn finger with its sa and sb (`benches/ffe_stress.sp`), after `make layout` |
| `make pdet-mc SEED=N` | the power comparison's residual after its trim search, kit mismatch on with seed N (tt) |
| `make logic` | the logic bench: `rtl/` closed around the model (Verilator, 33 judged checks), the Icarus reset test, checker known answers, word replay, Yosys synthesis for sky130hd |
| `make flow` | the logic through the kit's stock OpenROAD flow (sky130hd, slow and fast Liberty, 5 % derate): setup and hold slack, DRC (router and KLayout), electrical violations, area, cells |
| `make checks` | each block's own short check at `CORNER`, the crossed corners too (ss_cold, ff_hot_lv, ss_rclow, ff_rchigh): the crossings are judged by these checks, outside CI |
| `make test` | known-answer tests (pytest), the layout built (`LAYOUT=check`), `signoff run` on `signoff/fogrx_ffe.toml` (the drawn block: DRC, LVS, extraction, its boost rows, its layout fault), then on `signoff/fogrx.toml` (every row at tt, ss and ff, the extracted equaliser in the lane, the faults) with `signoff/fogrx_crossings.toml` beside it (the same corner-dependent rows at ss_cold and ff_hot_lv; both include `signoff/fogrx_common.toml`), then the pending list |

`signoff` is a tool this project needs and does not contain: it judges the specification's rows on the
simulated netlists. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing row is on
the pending list `signoff/pending`, which CI prints.

## Files

`cells/` leaf cells (one block a file), the front-end level `fogrx_rxfe.spice` and the top `fogrx_lane.spice` ·
`layout/` the equaliser's Magic script, its build (DRC, LVS, extraction), the finger merge and the layout plot · `benches/` bench scripts (`ffe_boost.sp`: the drawn block's own deck), block checks and the measurement module · `model/` the real-number model (one block a
file), its characterisation and training, the channel budget and its generated SPICE · `rtl/` the logic · `flow/` the logic's OpenROAD flow (config, SDC, the bench script) ·
`tb/` the logic's benches and the word replay · `tests/` known-answer tests, `tests/cases/` inputs the project
wrote, `tests/faults/` deliberate test bugs for signoff's faults · `signoff/` configuration, locked limits, pending
list · `docs/` interfaces, design notes, review table, datasheet and its generator (`datasheet.py`, the snapshot `signoff-values/`), sweeps, recorded attempts (`attempts/`), plots.
