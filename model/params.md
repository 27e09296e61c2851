# fogrx model parameters

The real-number model (`model/*.sv`) reads one file a corner, `model_params.txt`, written by
`model/characterise.py` from block simulations at that corner (through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`
under signoff, `benches/spice.py`'s header outside it). A line each: `name value`, SI units, `#` starts a comment
line. Beside it: `chan_fir.txt` and `vco_table.txt`. This page is the contract between the characterisation and the
model: every name, its meaning and the block run that measures it. K is a boost code 0..7.

Model time step: dt = UI/32 = 25 ps. All voltages differential unless marked.

| name | unit | meaning | measured by |
|---|---|---|---|
| `chan.n`, then `chan_fir.txt` | - | pad differential voltage for one transmitted bit of +1 (the TX at ±0.4 V a side open circuit, 50 Ω, 150 ps edges), sampled at dt from the bit's start; term, pads and the ffe's input load included | TX + channel + fogrx_term + fogrx_ffe input, transient of one pulse |
| `ffe.a_flat.K` | V | flat branch: output = a_flat · tanh(v_pad / v_flat) | eq bench, ac and large signal at code K |
| `ffe.v_flat.K` | V | flat branch input scale | eq bench |
| `ffe.a_hp.K` | V | high-pass branch: output = a_hp · tanh(h / v_hp), h = v_pad − LPF(v_pad, tau_hp) | eq bench |
| `ffe.v_hp.K` | V | high-pass branch input scale | eq bench |
| `ffe.tau_hp` | s | the high-pass branch's RC | eq bench (ac) |
| `ffe.tau_out` | s | the summed output's pole | eq bench (ac) |
| `la.a1`, `la.v1`, `la.tau1` | V, V, s | limiter stage 1: a1 · tanh(x / v1), one pole | la stage runs |
| `la.a2`, `la.v2`, `la.tau2` | V, V, s | stage 2 | la stage runs |
| `la.v3`, `la.tau3` | V, s | stage 3: its amplitude is alpha · bdet level | la stage runs |
| `la.alpha` | - | limiter output amplitude / equaliser long-run level | la + bdet run |
| `la.k_sw` | 1/s | the swing loop's integrator: swing change per second per volt between the two detectors' readings | la + bdet step, the model's loop fitted to the la swing's envelope |
| `bdet.tau_pre` | s | the detector's preamp, one pole (input to the followers' gates) | bdet ac |
| `bdet.g`, `bdet.n` | -, V | the hold's law: on a square wave of amplitude A it settles n ln cosh(g A / n) above its no-input level | bdet on 8/8 square waves of 50 to 300 mVppd |
| `bdet.s_rel` | V/s | the hold's release (Irel / Ch) | bdet, the level removed |
| `bdet.tau_rc` | s | the RC from the hold to vsw | bdet run |
| `sqr.gain` | V/V² | pwr change per mean-square differential input | sqr run |
| `sqr.tau` | s | the squarer's low-pass | sqr step |
| `sqr.path_mismatch` | - | relative gain difference of the squarer's two input paths | sqr run |
| `pcmp.trim_lsb` | V | hold A against hold B per trim code | pcmp run |
| `pcmp.offset` | V | untrimmed offset of the hold-and-compare path (nominal) | pcmp run |
| `pcmp.centre` | V | the half unit fogrx_pcmp adds to phase B outside calibration (centres the trim's residual) | pcmp run |
| `pcmp.resid` | V | residual error after the trim search, the worst of the fixed-seed mismatch run | pdet mismatch run |
| `sa.offset`, `sa.hyst` | V | sampler offset (0 nominal) and hysteresis | sampler run |
| `sa.t_clkq` | s | sampler clock to q | sampler run |
| `alex.t_updn` | s | sampling clock edge to the up/dn change at the ring | alex run |
| `vco.kp_up`, `vco.kp_dn` | - | relative frequency step for up, dn | vco bench |
| `vco.drift_per_c`, `vco.drift_per_v` | 1/°C, 1/V | relative frequency drift at fixed codes | vco bench |
| `vco.t_code` | s | settling of a band or icode step | vco bench |
| `vco_table.txt` | Hz | `band icode f` lines, at the lane's loads and simulator settings (`spice.LANE_OPTIONS`) | vco bench |
| `div5.t_wclk`, `demux.t_clkq` | s | ckw edge to wclk rise; load edge to the word at the demux outputs | demux/div5 run |

## How the model uses each name (model/*.sv, one block a file)

Volts are differential; an amplitude `a` in `a · tanh(x / v)` is the peak (half the Vppd). One step is dt = 25 ps;
`LPF(x, tau)` is the one-pole low-pass `y += (1 − exp(−dt/tau)) (x − y)`.

| block | equation | names |
|---|---|---|
| fogrx_model_tx | bit k leaves at k · UI / (1 + ppm) + sinusoidal and random jitter (bench plusargs) | none |
| fogrx_model_channel | v_pad(t) = Σ_k s_k p(t − t_k), s_k = ±1, p from chan_fir.txt (the last field of each line that is not a comment), linear between samples | `chan.n` (checked against the file), `chan_fir.txt` |
| fogrx_model_ffe | v_ffe = LPF(a_flat.K tanh(v_pad / v_flat.K) + a_hp.K tanh((v_pad − LPF(v_pad, tau_hp)) / v_hp.K), tau_out) | `ffe.*` |
| fogrx_model_bdet | x = LPF(gain · v, tau_pre); dH/dt = s_rel (cosh(g x / n) exp(−H / n) − 1), H the hold above its no-input level (the two followers' currents in weak inversion against the release current); level = LPF(H, tau_rc) (vsw). gain = 1 on the equaliser output; the la's copy (COPY = 1) takes gain = 1 / la.alpha (the dividers' ratio) and is read at H | `bdet.*`, `la.alpha` |
| fogrx_model_la | s1 = LPF(a1 tanh(v_ffe / v1), tau1); s2 = LPF(a2 tanh(s1 / v2), tau2); v_la = LPF(A tanh(s2 / v3), tau3); dA/dt = k_sw (level − level_la), A ≥ 0, level_la the copy on v_la: the cell's error amplifier integrates the two readings' difference, so A settles where they agree (alpha · the input's level on an 8/8 pattern) | `la.*` (alpha = la Vppd / ffe long-run Vppd on an 8/8 pattern) |
| fogrx_model_pcmp | x = v_la when pc_sel or pc_cal, else v_ffe; pwr = LPF(g x², sqr.tau), g = sqr.gain (1 + path_mismatch) on the equaliser path, sqr.gain on the limiter's; hold A = pwr while pc_sel = 0, hold B while 1; at pcmp_ck rising q = [A − B + offset − trim · trim_lsb + e > 0], e = resid − centre outside calibration, 0 with pc_cal = 1 | `sqr.gain`, `sqr.tau`, `sqr.path_mismatch` (equaliser path gain / limiter path gain − 1), `pcmp.*` (a positive offset favours q = 1) |
| fogrx_model_sa | at the clock's exact time (interpolated within the step) q = [v_la > offset ∓ hyst / 2] (− after a 1, + after a 0) | `sa.offset`, `sa.hyst` |
| fogrx_model_alex | registers as cells/fogrx_alex; up/dn reach the ring `alex.t_updn` after the ck0 edge that samples the last bit a vote uses (d0 of the next period), i.e. t_updn − UI after the ck180 edge that loads the bank; t_updn < UI stops the model | `alex.t_updn` |
| fogrx_model_vco | f = LPF(f(band, icode) (1 + drift_per_c · Δθ + drift_per_v · Δvdd), t_code) · (1 + kp_up · up − kp_dn · dn), up and dn together: no step; phase += f dt; f(band, icode) linear between the table's icodes of the band (every band needs at least two). Δθ and Δvdd are from the file's own corner; fogrx_model_top sets them from bench plusargs: Δθ = `+dtemp` + `+dtemp_rate` · (t − `+drift_t0`) after drift_t0, held after `+dtemp_span` degrees; Δvdd = `+dvdd` + `+dvdd_step` after `+dvdd_t0` (default drift_t0): the drift runs of band tracking (model/train.py `drift`) | `vco.*`, `vco_table.txt` |
| fogrx_model_demux, fogrx_model_div5 | ideal registers on ckw = ck0 (the word is read at wclk, far from its edges) | `sa.t_clkq`, `demux.t_clkq`, `div5.t_wclk` are not used by the model; the lane bench reads them for its launch and latency |

A self-contained file (`tests/cases/model_params_tt.txt`, written by `make train` at tt through
`model/train.py`'s `write_case`) carries the two tables as names: `chan.fir.<k>` (k = 0 .. chan.n − 1) and
`vco.f.<band>.<icode>`; the model takes those when they are there, the files beside it otherwise.

A name the model reads and the file lacks stops the run (`$fatal`): the model never runs on a default.
The development estimates (`python3 model/train.py --estimates DIR`) say so in their first line and are never used
by a bench.
