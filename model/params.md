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
| `la.tau_sw` | s | the swing loop's time constant | la + bdet step |
| `bdet.t_attack`, `bdet.t_release` | s | bottom detector attack and release | bdet step |
| `sqr.gain` | V/V² | pwr change per mean-square differential input | sqr run |
| `sqr.tau` | s | the squarer's low-pass | sqr step |
| `sqr.path_mismatch` | - | relative gain difference of the squarer's two input paths | sqr run |
| `pcmp.trim_lsb` | V | hold A against hold B per trim code | pcmp run |
| `pcmp.offset` | V | untrimmed offset of the hold-and-compare path (nominal) | pcmp run |
| `pcmp.resid` | V | residual error after the trim search, the worst of the fixed-seed mismatch run | pdet mismatch run |
| `sa.offset`, `sa.hyst` | V | sampler offset (0 nominal) and hysteresis | sampler run |
| `sa.t_clkq` | s | sampler clock to q | sampler run |
| `alex.t_updn` | s | sampling clock edge to the up/dn change at the ring | alex run |
| `vco.kp_up`, `vco.kp_dn` | - | relative frequency step for up, dn | vco bench |
| `vco.drift_per_c`, `vco.drift_per_v` | 1/°C, 1/V | relative frequency drift at fixed codes | vco bench |
| `vco.t_code` | s | settling of a band or icode step | vco bench |
| `vco_table.txt` | Hz | `band icode f` lines, at the lane's loads and simulator settings (`spice.LANE_OPTIONS`) | vco bench |
| `div5.t_wclk`, `demux.t_clkq` | s | ckw edge to wclk rise; load edge to the word at the demux outputs | demux/div5 run |
