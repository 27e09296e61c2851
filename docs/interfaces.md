# fogrx cell interfaces

The electrical contract between the leaf cells (`cells/NAME.spice`, one subcircuit a file, port order as below).
The architecture gives each block's job and budget; this page fixes what one block may assume of another.
UI = 800 ps; the clock is half rate, 625 MHz (1600 ps = 2 UI).

## Supplies, bias and digital inputs

- `vdd`, `vss`: the one 1.8 V supply (1.71 V at ss, 1.89 V at ff) and ground. Cells use only the kit's 1.8 V devices
  (`sky130_fd_pr__nfet_01v8`, `__pfet_01v8`, `__nfet_01v8_lvt`, `__pfet_01v8_lvt`), `sky130_fd_pr__res_high_po_*`
  and `sky130_fd_pr__cap_mim_m3_1`. No behavioural element (B, E, G, XSPICE) in a cell; wire loads are plain
  capacitors marked `wire load`: 2 fF on each internal net.
- `ib` (ffe, la, bdet, sqr, vco): 50 µA sourced into the pin by `fogrx_bias` (a PMOS mirror output, compliance
  0.3 V to vdd - 0.4 V). The block sinks it, normally into an NMOS diode to `vss`, and scales it internally.
- `fogrx_bias iref ib_ffe ib_la ib_bdet ib_sqr0 ib_sqr1 ib_vco vdd vss`: 100 µA flows into `iref` from the
  chip's reference (an ideal source from vdd in the benches, counted in the energy).
- Digital control inputs (`b2 b1 b0`, `band3..band0`, `icode7..icode0`, `pd_en`): 1.8 V CMOS, static during a lane
  run; a `1` is vdd. Each drives at most two gates inside the cell.

## Data path (CML nets)

| net | from → to | level |
|---|---|---|
| `padp/padn` | channel → term, ffe inputs | term sets the input common mode (its own divider with MIM decoupling, suiting the ffe's input pair); the channel is AC-coupled in the bench; at most ±0.4 V per side |
| ffe `outp/outn` | ffe → la, bdet, sqr0 | CM ≥ 1.2 V, differential eye ≥ 120 mVppd at ss (design); load: la + bdet + sqr + 20 fF |
| la `outp/outn` | la → 4 samplers, sqr1 | 300 to 450 mVppd, CM ≈ 1.45 V; load: 4 × fogrx_sa input + sqr + 10 fF |
| `vsw` | bdet → la | private to the pair la/bdet: a voltage that sets the la's last-stage swing to α × the ffe output's long-run level (α ≈ 0.85) |
| `pwr` | sqr → power comparator (a fogrx_sa) | rises with the input's mean-square differential voltage; both instances share one output CM by construction (1.0 to 1.5 V) so only power decides; comparator `inp` = equaliser power, `inn` = limiter power |

## Clocks

- `fogrx_vco band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn ib o0 o1 o2 o3 ob0 ob1 ob2 ob3 vdd vss`:
  four differential stages; `o2` lags `o0` by 90°, `ob0` is `o0`'s complement. `up` = 1 raises f by Kp
  (1.8 to 2.4 %), `dn` = 1 lowers it by Kp; both 1 or both 0: no change.
- `fogrx_ckbuf in inb out vdd vss`: one ring phase to a rail-to-rail clock. Five instances: `ck0` (o0/ob0),
  `ck90` (o2/ob2), `ck180` (ob0/o0), `ck270` (ob2/o2), and `ckw` (o0/ob0 again) for div5 and the demuxes. The four
  sampler phases carry equal loads (one fogrx_sa clock input and equal alex clock inputs each, 40 fF of wire);
  o1/o3 carry dummy loads equal to o0/o2's so the ring stages match.

## Sampling, bit order and the word

- `fogrx_sa inp inn clk q qb vdd vss`: evaluates on the rising edge of `clk`; `q` = 1 when inp > inn; the SR latch
  holds `q` through the precharge phase. Samplers: `d0` on `ck0`, `e0` on `ck90`, `d1` on `ck180`, `e1` on `ck270`.
- In each 2-UI clock period the time order is `d0, e0, d1, e1`: `e0` is the edge between `d0` and `d1`, `e1` the
  edge between `d1` and the next period's `d0`.
- `fogrx_alex d0 e0 d1 e1 ck0 ck90 ck180 ck270 pd_en up dn do0 eo0 do1 eo1 vdd vss`: the Alexander rule on each
  edge, e(n) = d(n+1) ≠ d(n) → the clock is late → `up`; e(n) = d(n) ≠ d(n+1) → early → `dn`; `up`/`dn` are CMOS
  levels held for one clock period, both low while `pd_en` is low. The retimed samples `do0 eo0 do1 eo1` of one
  period change together within 400 ps after a `ck180` rising edge, so they are stable around the `ckw` (= ck0)
  rising edge where the demuxes take them. Each of ck0..ck270 sees the same load inside alex.
- `fogrx_demux d ck load q0 q1 q2 q3 q4 vdd vss`: a 5-bit shift register on `ck` rising; `q0` is the oldest bit, `q4`
  the newest. The parallel register takes the shift register on the `ck` rising edge where `load` = 1; `q` changes
  only then.
- `fogrx_div5 ck wclk load vdd vss`: divides `ckw` by five, self-starting from any state. `load` is high for one
  `ck` period in five (changing just after a `ck` rising edge); `wclk` (125 MHz) rises two `ck` periods after the
  rising edge that takes the word, so the words are stable across the word-clock edge.
- The word: `d[9:0]` with `d[0]` the oldest bit received and `d[9]` the newest; `d[2k]` from the `d0` demux's
  `q[k]`, `d[2k+1]` from the `d1` demux's `q[k]`. `e[i]` is the edge sample after `d[i]` (between `d[i]` and
  `d[i+1]`; `e[9]` is between `d[9]` and the next word's `d[0]`): `e[2k]` from the `e0` demux, `e[2k+1]` from `e1`.

## The power comparison (one squarer time-shared within each window)

The boost decision cancels the squarer's pedestal and gain by using one squarer for both powers, and the hold and
compare path's offset by a trim found with the same signal in both phases (architecture, fogrx_sqr row, way (a)).

- `pc_sel` (CMOS, from the logic): 0 = the squarer sees the equaliser output and its result is tracked on hold A;
  1 = it sees the limiter output, tracked on hold B. Each hold keeps its value while the other phase runs.
- `pc_cal` (CMOS): 1 = the squarer sees the limiter output in both phases (the trim search).
- `trim4..trim0` (CMOS, binary, trim4 the MSB): the hold-and-compare path's offset trim. A higher code makes
  `pcmp_q = 1` less likely (it lowers hold A against hold B).
- `pcmp_ck` (CMOS): the comparator decides on its rising edge; `pcmp_q` = 1 when hold A > hold B (equaliser power
  wins), held until the next decision.
- The window (the logic's, on refclk at 125 MHz): W = 64 cycles (512 ns) and two decision cycles (64, 65). The
  boost code changes at the start of cycle 0; `pc_sel` = 0 in cycles 0 to 24 and 1 in cycles 25 to 65; `pcmp_ck` is
  high during cycle 63; the logic takes `pcmp_q` into a flop at the end of cycle 64 (the second refclk edge after the
  strobe's: the comparator's latch holds q until the next strobe) and decides from that flop at the end of cycle 65,
  the edge that starts the next window's cycle 0. `pcmp_q`'s path is one flop's input, a two-cycle path from
  `pcmp_ck` (rtl/README.md, pipelining).
- Why 25 and 38 cycles: hold A is taken at the start of cycle 25 and the comparator fires at the start of cycle 63,
  38 cycles (380 UI) later, within one UI of three periods of the training pattern (PRBS7, 381 UI). Each hold is a
  low-pass of the squarer's output (tau about 50 ns), which carries the pattern's ripple (the limiter's swing loop
  follows the bottom detector's droop between long runs); taken at the same phase of the pattern, that ripple is the
  same on both holds and cancels in the calibration windows. Phase A (200 ns) is about four time constants. The
  alignment holds for PRBS7 at the data rate of the reference (±200 ppm moves it by 0.1 ps a window); other
  training data leaves the ripple in, as before.
- Trim search (`pc_cal` = 1, boost code 0, beside the band search): first one settling window (trim 16, both
  phases, `pcmp_ck` held low: the front end's loops start with the data; at ss the limiter's power takes ~800 ns
  to come within 0.5 %), then 5 windows, MSB first: set the bit, run a window, keep the bit when `pcmp_q` = 1,
  clear it when 0.

## The logic (`rtl/`, SystemVerilog) and the model (`model/`, SystemVerilog real numbers)

The logic's top `fogrx_logic` and the model's top `fogrx_model_top` meet on the lane's own nets, so the same logic
closes around the model (`make train`, the logic bench) and around the transistor lane (words replayed):

| net | from → to | meaning |
|---|---|---|
| `refclk` | bench → logic | 125 MHz reference (the local one; the data may be ±200 ppm off it) |
| `rst_n` | bench → logic | asynchronous reset, active low |
| `wclk` | lane → logic | the word clock from fogrx_div5 (ring / 5) |
| `d[9:0]`, `e[9:0]` | lane → logic | the words, valid at the `wclk` rising edge; d[0] oldest (fogrx cell interfaces: the word) |
| `pcmp_q` | lane → logic | the power comparison's decision |
| `boost[2:0]` | logic → lane | `b2 b1 b0` of fogrx_ffe |
| `band[3:0]`, `icode[7:0]` | logic → lane | the ring's codes; `icode` from fogrx_cdr (wclk domain); `band` from the sequencer (refclk), and after lock from fogrx_cdr's band tracking (wclk) from its first hop, so a hop changes both on one wclk edge |
| `pd_en` | logic → lane | alex's proportional path on (low while the sequencer counts frequency) |
| `pc_sel`, `pc_cal`, `trim[4:0]`, `pcmp_ck` | logic → lane | the power comparison, above |
| `vco_start` | logic → lane | high during reset and for 16 refclk cycles after; drives the ring's start pin if the ring has one |

Model parameters: one text file a corner, `model_params.txt`, a line each `name value` (name in `[a-z0-9_.]`, value
a real in SI units; `#` starts a comment line), written by `model/characterise.py` from block simulations at that
corner through `$SIGNOFF_HEADER` / `$SIGNOFF_NETLIST`, with `chan_fir.txt` (the pad's differential response) and
`vco_table.txt` (f per band and icode at the lane's loads) beside it. `model/params.md` lists every name, its
meaning and the run that measures it. The model reads the file at time 0 (`+params=PATH`).
