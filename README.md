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

Run **L**: `bash .ci/run` on a clean clone of commit ff44943 (`make test`: pytest, the layout built, `signoff run
signoff/fogrx_ffe.toml`, then `signoff run signoff/fogrx.toml` at tt, ss and ff with `signoff run
signoff/fogrx_crossings.toml` at ss_cold and ff_hot_lv beside it, the logic's flow started first in the background).
The whole of CI took **52 minutes wall** (3102 s), over its 30 minutes (pending `ci_wall`). Verdicts:
`signoff/fogrx_ffe.toml` **SIGNOFF PASS**; `signoff/fogrx.toml` **SIGNOFF OPEN**, 38 of 39 spec items and 4 of 4
faults passed, the open item `pdet_agrees` at tt and ff; `signoff/fogrx_crossings.toml` **SIGNOFF OPEN**, 26 of 29
items passed (pdet_agrees at ss_cold, kp_up and kp_dn), every failure listed in `signoff/pending` with its figure and
cause.

Every schematic device carries its junction areas, and every net between cells its wire load from
`cells/fogrx_wires.spice` (the ring's eight nets inside `cells/fogrx_clkgen.spice`). The equaliser is **drawn**
(`layout/fogrx_ffe.tcl`): every bench that holds it simulates its extraction (Magic, capacitance only, parallel
fingers merged); every other block is its schematic. The logic is **routed** by the kit's stock OpenROAD flow
(`flow/`). The lane runs on the codes the logic found on the model at that corner. **Bold**: missed, on
`signoff/pending`. Rows judged at one corner (channel, energy, logic, flow, the mismatch residual) show one
figure.

Every row of the three configurations (locked rows first, then the project's own), figures as signoff recorded
them in run L:

| row | limit | tt | ss | ff | ss_cold | ff_hot_lv |
| --- | --- | --- | --- | --- | --- | --- |
| channel_loss | ≥ 14 and ≤ 14.5 dB | 14.24 |  |  |  |  |
| boost_code0 | ≤ 4 dB | -0.9269 | -0.9006 | -0.8105 | -1.043 | -0.7284 |
| boost_code7 | ≥ 14 dB | 18.29 | 19.02 | 17.11 | 18 | 18.26 |
| boost_monotonic | ≥ 0.3 dB | 2.263 | 2.258 | 2.184 | 2.224 | 2.258 |
| boost_constant_supply | ≤ 3 % | 0.1321 | 0.2837 | 0.1582 | 0.1097 | 0.3674 |
| boost_constant_cm | ≤ 20 mV | 0.5124 | 1.301 | 0.5202 | 0.4448 | 1.162 |
| vco_low | ≤ 562.5 MHz | 414.8 | 466.6 | 392.1 | 333 | 507.8 |
| vco_high | ≥ 687.5 MHz | 907.6 | 944.4 | 844.8 | 733.4 | 1069 |
| vco_overlap | ≥ 1 % | 6.516 | 7.572 | 6.497 | 3.576 | 10.74 |
| lane_bits | ≥ 127 bits | 140 | 140 | 140 | 140 | 140 |
| lane_errors | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 |
| lane_errors_tt | ≤ 0 bits | 0 |  |  |  |  |
| eye_height | ≥ 60 mVppd | 149.5 | 165.9 | 124.4 | 197.9 | 106.8 |
| eye_width | ≥ 0.5 UI | 0.891 | 0.828 | 0.906 | 0.875 | 0.906 |
| latency | ≤ 24 UI | 14.58 | 14.82 | 14.43 | 14.78 | 14.57 |
| latency_16ui | ≤ 16 UI | 14.58 | 14.82 | 14.43 | 14.78 | 14.57 |
| energy | ≤ 45 pJ/bit | 9.608 |  |  |  |  |
| model_eye_height | ≤ 20 % | 0.59 | 0.29 | 0.18 | 0.3 | 0.26 |
| model_eye_width | ≤ 20 % | 0 | 0 | 1.72 | 1.79 | 1.72 |
| pdet_agrees | ≤ 0 codes | **1** | 0 | **1** | **1** | 0 |
| lock_time | ≤ 20 us | 14.59 | 14.59 | 14.59 | 14.59 | 14.59 |
| model_errors | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 |
| jtol | ≥ 0.3 UIpp | 4.8 | 4.8 | 4.8 | 4.8 | 6.4 |
| logic_failures | ≤ 0 checks | 0 |  |  |  |  |
| logic_checks | ≥ 12 checks | 33 |  |  |  |  |
| flow_setup | ≥ 0 ns | 0.2989 |  |  |  |  |
| flow_hold | ≥ 0 ns | 0.1364 |  |  |  |  |
| flow_drc | ≤ 0 errors | 0 |  |  |  |  |
| flow_electrical | ≤ 0 violations | 0 |  |  |  |  |
| edge_pairing | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 |
| ffe_compression | ≤ 1 dB | 0.5119 | 0.4975 | 0.5012 | 0.6065 | 0.4086 |
| vco_startup | ≤ 200 ns | 143.3 | 147.9 | 128.5 | 168.4 | 128.9 |
| vco_leaves_stuck_state | ≥ 1 1 = yes | 1 | 1 | 1 | 1 | 1 |
| kp_up | ≥ 1.8 and ≤ 2.4 % | 2.074 | 1.953 | 2.084 | **1.623** | **2.414** |
| kp_dn | ≥ 1.8 and ≤ 2.4 % | 2.016 | 1.902 | 2.019 | **1.652** | 2.329 |
| replay_vote_sign | ≤ 0 words | 0 | 0 | 0 | 0 | 0 |
| replay_prbs | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 |
| lane_codes_trained | ≥ 1 1 = yes | 1 | 1 | 1 | 1 | 1 |
| start_phase | ≤ 0.25 UI | 0.021 | 0.021 | 0.012 | 0.049 | 0.027 |
| f_residual | ≥ -0.1 and ≤ 0.1 % | 0.013 | 0.029 | 0.004 | 0.002 | 0.037 |
| pdet_resid | ≤ 0.333 of a step | 0.0325 |  |  |  |  |


**Drawn against schematic** (the equaliser; design notes, "fogrx_ffe layout"). Every matched half is drawn with
identical surroundings (one finger or one DAC unit a diffusion, design review B3): the offset that the kit's stress
parameters give the drawn pairs at the trained codes 3 / 4 fell from -14.0 / -12.6 mV to 0.000 mV at tt, ss and ff
(`make ffe-stress`, `CORNER=X python3 benches/ffe_stress.py` on the drawings before and after commit 645093e). The
drawing, 68.6 × 111.0 µm, adds 819.0 fF of wiring and costs 0.1 to 0.5 dB of boost at code 7: 18.30 / 19.02 / 17.12 dB
extracted (run I) against 18.57 / 19.47 / 17.20 dB on the schematic (`CORNER=X python3 benches/eq.py` on the cells
of d604ce1).

**Junction areas and wire loads** (design review B1, B2; design notes, "fogrx_vco and fogrx_ckbuf", third cut). With
the plan's 10 fF on each ring net and junction areas on every device, the old ring ran 264 to 600 MHz at tt, so
625 MHz was out of reach (`SIGNOFF_DIR=<run> CORNER=tt python3 benches/vco.py` on commit d88a92f); before them it
ran 429 to 974 / 480 to 1077 / 410 to 900 MHz at tt / ss / ff (run H: `bash .ci/run` on a clean clone of 1dd7002, before
this work). The re-centred ring (twice the node current a
unit of the control current, equal loads on every ring net) runs 415 to 907 / 466 to 944 / 392 to 845 MHz, and 333 to
733 / 508 to 1069 MHz at ss_cold / ff_hot_lv (run I). The lane against run H at tt / ss / ff: 0 / 0 / 0 errors in 140
bits both; eye 149.5 / 157.8 / 124.5 mVppd against 149.4 / 159.4 / 124.6, 0.891 / 0.891 / 0.906 UI against 0.891 /
0.891 / 0.922; latency 14.59 / 14.79 / 14.44 UI against 14.57 / 14.79 / 14.42; energy 9.62 against 8.82 pJ/bit at tt
(the ring's doubled current); trained boost 4 / 3 / 4 in both.

**The logic, routed** (`python3 flow/flow.py`, design notes "The logic's flow"): setup slack +0.299 ns (slow corner;
fast +2.542), hold +0.136 ns (fast; slow +0.306), DRC 0 (router 0, KLayout sky130A_mr.drc 0), electrical violations 0;
**4,055 cells, 40,911 µm² of cells in a 300.3 µm square die** (90,207 µm²); 896 s wall and 3,231 CPU-s on 8 cores
(`python3 flow/flow.py --cores 8`; run I's figures equal). Slow and fast Liberty ss_100C_1v60 and ff_n40C_1v95 bracket
the lane's ss and ff (the kit has none at 1.71 V, 125 °C or 1.89 V, −40 °C). The words' input delays come from the
lane's measured word timing (4.71 / 5.01 ns after wclk at the pin, review R7); pcmp_q is a two-cycle path. The flow's
own `make lvs` fails on sky130hd as installed (its KLayout deck cannot read a resistor of the cells' CDL), so the
logic has no LVS here; it would stand after the finish stage, Magic extracting 6_final.gds and Netgen comparing it
with 6_final.v. Routed block: `docs/plots/flow_logic.png`.

![the routed logic](docs/plots/flow_logic.png)

**Sweeps** (`make sweeps`, outside CI; `docs/sweeps.md` lists every point): the transistor lane at tt from 8 start
phases: 0 errors at every phase, locked within the 40 UI settling from six, after it from the two that start at the
bit edge (64.9 and 57.1 UI, inside the architecture's 65 UI from 0.5 UI; commit 4c33956, before the logic's
pipelining); the model: lock 14.59 µs at every offset from −300 to +300 ppm with 0 errors; jitter tolerance
76.8+ / 51.2 / 12.8 / 6.4 / 2.4 / 1.2 / 0.6 UIpp at 0.1 / 0.2 / 0.5 / 1 / 2 / 5 / 10 MHz (abdec9a); bathtub at tt: the
transistor eye opens over 0.875 UI, above 60 mV over 0.688 UI; the model's dual-Dirac bathtub is open over 0.692 UI at
1e-12. The channel from 0.5x to 1.3x of the specification's trace lengths at five corners (2b9e656): the model trains
codes 1 to 5 rising with the loss and locks at 33 of 40 points, every point at 1.0x and shorter; at 1.3x it **fails at
tt, ss, ff (−200 ppm) and ff_hot_lv** (codes 0 to 3 held, no lock); the transistor lane at tt on the 0.5x and 1.3x
channels as Touchstone files: 0 errors, 212.9 / 113.8 mVppd (282a57d). The lane at ss_rclow and ff_rchigh: 0 errors, 101.7 / 206.1 mVppd. Six dies with the kit's
mismatch (tt and ss, seeds 11 to 13, each trained on its own draws; 19b10a1): 0 errors on every die, 91.5 to
140.5 mVppd, 0.625 to 0.906 UI, the boost decision spreading from code 2 to none held.

**Drift** (design review L4): after lock fogrx_cdr steps the band and moves icode back by the band step when icode
sits at a rail; on the model the lane holds lock with 0 errors from 27 °C to 125 °C and to −40 °C at 5 °C/µs and
through ±30 mV steps, at the tt, ss and ff characterisations and at the worst measured drift (design notes, the
logic, "Band tracking"; `python3 model/train.py --params FILE --drift`). A hop on transistors is not simulated.

CPU seconds a bench in run L (each bench prints `cpu_s`; tt / ss / ff, then ss_cold / ff_hot_lv): lane 998 / 1040 / 1239, 963 / 1000; pdet 718 / 753 / 690, 782 / 690; vco_start 530 / 411 / 613, 698 / 556; vco 198 / 209 / 312, 171 / 186; model 252 / 235 / 322, 279 / 268; eq 34 / 36 / 35, 40 / 28; pdet_mc 183 to 219 a seed; logic 71 to 85; the flow 2353 (3 cores, in the background).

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
(run I's lane bench at ss, the same command under signoff on the extracted equaliser, selected lines; `make lane` outside signoff runs the schematics, and each ngspice run prints a `#` line on stderr):

```
train_lock_time_us = 14.588
boost_code = 3
band = 4
icode = 86
trim = 16
f_residual_pct = 0.088
start_phase_ui = 0.033
bits_checked = 140
errors = 0
eye_height_mv = 157.79
eye_width_ui = 0.891
latency_ui = 14.786
energy_pj_per_bit = 8.876
idd_ma = 6.488
model_eye_height_err_pct = 0.91
replay_prbs_errors = 0
cpu_s = 972.6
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
deck, netgen LVS, the extraction, then the eq bench and the lane on it. `make layout LAYOUT=check` (the same
build without the benches, as CI runs it) printed on e4d03cb:

```
drawn: build/layout/fogrx_ffe.gds
Magic DRC (full rules): 0 errors
KLayout DRC (sky130A_mr.drc): 0 errors
LVS (netgen against cells/fogrx_ffe.spice): circuits match uniquely
extracted: build/extracted/fogrx_ffe.spice, wiring capacitance 819.0 fF
merged: build/extracted/fogrx_ffe_merged.spice, 213 MOS fingers as 39 devices
signoff accepts build/extracted/fogrx_ffe_merged.spice as the extraction of fogrx_ffe
```

The whole `make layout` then prints each bench's rows as `signoff sim` gives them (`row boost_code7, met on the
schematic: ...`); it was not rerun on the redrawn equaliser, whose eq and lane rows are run L's (Results).

(`signoff sim` says "on the schematic" for any command bench; these benches ran on the extraction it accepted.)

**`make datasheet`**: writes `docs/datasheet.md` from the last signoff run's tables, or from the committed snapshot
`docs/signoff-values/` on a clean clone:

```
datasheet: wrote docs/datasheet.md from build/signoff/{fogrx,fogrx_ffe} (the last signoff run; snapshot docs/signoff-values/ refreshed)
```

**`make sweeps`** (outside CI, `JOBS=8` workers, `SWEEP=phases|ppm|channel|jtol|bathtub|corners|dies|model` for one): the lane from 8 start
phases on transistors, the model's lock over ±300 ppm and over a shorter and a longer channel, jitter tolerance
from 100 kHz to 10 MHz, the bathtub, the lane at the two unlocked crossings and on six dies with the kit's mismatch; every point, failures too, in `docs/sweeps.md`. `make sweeps SWEEP=model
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
