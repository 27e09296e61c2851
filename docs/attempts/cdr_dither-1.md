# cdr_dither, attempt 1: Kp and loop delay swept in the model

**Tried, and why.** ck0's phase spread about its lock (`lock_phase_pp_ui`) is 0.164 / 0.195 / 0.209 UIpp in run F
(tt / ss / ff) against the CDR budget of 0.15 UIpp. The budget's formula, dither ≈ 2·Kp·(delay + 1), has two
knobs: Kp and the loop delay. Before spending transistor lanes, the real-number model (committed files, built
unchanged) was run with both as parameters, to see how the spread follows each and whether the model reproduces
the lane's figure.

**Run.** Parameters: the ff characterisation written by this task's baseline lane run
(`build/attempts/lane_ff/model/model_params.txt`: `vco.kp_up` 2.398 %, `vco.kp_dn` 2.341 %, `alex.t_updn`
1.191 ns); for tt, `tests/cases/model_params_tt.txt` (2.157 / 2.128 %, 1.292 ns). A scratch script
(`build/attempts/cdr/dither.py`, kept in [scripts/dither.py](scripts/dither.py)) copies the parameter file,
changes `vco.kp_up`, `vco.kp_dn` or `alex.t_updn`, builds `fogrx_train_tb` from a snapshot of commit 07f5c41
(`git archive`, build/attempts/src_head), trains from reset at 0 ppm to 26 µs and dumps the model from 16 to
26 µs (after lock at 14.32 µs). ck0's phase is measured as benches/lane.py measures it (each ck0 sample against
the bit centre, half a UI from the limiter output's mean crossing), and its peak-to-peak is taken over each of the
98 windows of 127 UI (the lane reads one such window). Command, e.g.
`python3 dither.py ../src_head ../lane_ff/model/model_params.txt ff_kp18 kp=0.018` in build/attempts/cdr.
A flat channel (`chan=chan_flat_ff.txt`: one UI at the ff channel's long-run level, 0.302 V, centred on its pulse
peak) removes the data's own jitter. 3 to 4 CPU-s a run (Verilator build 35 CPU-s once).

**Figures** (ck0 phase pp per 127-UI window: median, min to max over 98 windows; every run locked at 14.32 µs):

| corner | Kp up / dn (%) | t_updn (ns) | channel | median | min .. max |
|---|---|---|---|---|---|
| ff | 2.398 / 2.341 (as characterised) | 1.191 | real | 0.202 | 0.165 .. 0.228 |
| ff | 2.0 | 1.191 | real | 0.154 | 0.149 .. 0.194 |
| ff | 1.872 / 1.852 (attempt 2's ring) | 1.191 | real | 0.140 | 0.111 .. 0.168 |
| ff | 1.8 | 1.191 | real | 0.138 | 0.125 .. 0.158 |
| ff | 1.5 | 1.191 | real | 0.115 | 0.091 .. 0.132 |
| ff | 1.2 | 1.191 | real | 0.093 | 0.079 .. 0.117 |
| ff | 2.398 / 2.341 | 0.81 (the model's least: one UI) | real | 0.193 | 0.187 .. 0.198 |
| ff | 2.398 / 2.341 | 1.6 | real | 0.194 | 0.169 .. 0.219 |
| ff | 1.8 | 0.81 | real | 0.144 | 0.111 .. 0.147 |
| ff | 2.398 / 2.341 | 1.191 | flat (no ISI) | 0.180 | 0.146 .. 0.216 |
| ff | 1.8 | 1.191 | flat (no ISI) | 0.135 | 0.126 .. 0.163 |
| tt | 2.157 / 2.128 (as characterised) | 1.292 | real | 0.175 | 0.164 .. 0.246 |
| tt | 1.8 | 1.292 | real | 0.176 | 0.146 .. 0.219 |
| tt | 1.5 | 1.292 | real | 0.141 | 0.115 .. 0.152 |
| tt | 1.2 | 1.292 | real | 0.097 | 0.088 .. 0.116 |

The limiter output's crossings against their mean (the data's own jitter at the samplers): ff rms 0.019 UI,
0.085 UIpp; tt rms 0.032 UI, 0.101 UIpp (the flat channel: 0.000).

**Outcome.** The model reproduces the lane: ff 0.202 median against 0.182 (this task's lane) and 0.209 (run F),
tt 0.175 against 0.164, both lane figures inside the model's window-to-window range. The spread follows Kp
(about 0.085 UI per % of Kp at ff) and hardly follows the loop delay: between one UI and two UI of `t_updn` the
median moves by less than the window-to-window spread, because a vote reaches the ring within the ring period
after the one it sampled at every delay tried (see the analysis). Taking the data's ISI out lowers the spread by
0.022 UI only (0.202 to 0.180): it is dither, not the data's jitter. At tt the ISI band is wider (0.101 UIpp) and
holds the spread near 0.175 down to Kp 1.8 %. The budget is met, as a median over windows, at Kp 1.8 % at ff but
not at tt; with every window under 0.15 UIpp it needs Kp ≤ 1.5 % at ff and about 1.4 % at tt, below the Kp
window (1.8 to 2.4 %). Best figure: 0.138 UIpp median (max 0.158) at ff, Kp 1.8 %.
