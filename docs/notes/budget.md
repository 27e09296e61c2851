# Channel budget and measurement code: design notes

Files: `model/budget.py` (generator of `model/channel.spice` and `model/channel_ladder.spice`, plot
`docs/plots/channel_loss.png`),
`benches/measure.py`, `tests/test_budget.py`, `tests/test_measure.py`, `tests/cases/prbs7_127.npy`.

## The channel

One side (the pair is two identical uncoupled 50 ohm lines, 100 ohm differential, so Sdd21 = S21):
200 mm line-card trace, connector, 1320 mm backplane trace, connector, 200 mm line-card trace (1.72 m of trace).

| part | model |
|---|---|
| trace | symmetric stripline, 0.10 mm (4 mil) x 17.5 um (1/2 oz) copper, 0.271 mm between planes (50 ohm by IPC-2141) |
| conductor | R = Rdc + Rs*sqrt(f): Rdc = 9.83 ohm/m, Rs = 2.11 mohm/m/sqrt(Hz) (both faces of the strip plus the planes' return, foil roughness x1.4); the skin term carries its equal internal reactance, Rs*sqrt(f)*(1+j) |
| dielectric | standard FR-4, eps_r 4.0 and tan(delta) 0.025 at 1 GHz; G = w*C*tan(delta) with C(f) from the Djordjevic-Sarkar wideband Debye law (band 1.6 kHz to 160 GHz), so the line is causal |
| connector | press-fit via 0.30 pF, 12 mm pin field at 62 ohm (eps_eff 3.0, lossless), press-fit via 0.30 pF |

`python3 model/budget.py` (no corner; the channel is passive):

| figure | value |
|---|---|
| channel_loss_db (625 MHz, pads excluded) | 14.238 |
| channel_loss_dc_db (1 MHz) | 1.632 |
| boost_needed_db | 12.606 |
| eye with no boost (peak distortion, pads included) | -89.7 mV, closed |
| eye_height_est_mv / eye_width_est_ui (ideal one-zero one-pole boost, zero 133.9 MHz, pole 1.25 GHz, DC gain 1) | 404.7 mV / 0.859 UI |
| pulse_peak_delay_ps (TX pulse centre to received peak; 50 ohm TX, 200 fF pads at each end, 50 ohm termination) | 11797.8 |

The eye estimate is at the pads after an ideal linear boost of exactly boost_needed_db with DC gain 1: the TX
swing is 800 mVppd matched, so after the 1.6 dB DC loss the long-run level is about 0.66 Vppd; the estimate has no
noise, jitter, nonlinearity or the ffe's own poles. The pulse for symbols +-1 is `pulse_response()`: a bit stream is
v(t) = sum_k a_k p(t - k*UI).

## The generated SPICE

Two forms of the same channel, each with its first line naming the command that writes it:

| file | command | form | cost |
|---|---|---|---|
| `model/channel.spice` (what the lane and check_ffe include) | `python3 model/budget.py --write` | vector fit of S21 with the delay in a T line, 2 x 24 states | 0.89 s CPU for 200 ns |
| `model/channel_ladder.spice` (reference only) | `python3 model/budget.py --write-ladder` | RLGC ladder, 172 loss cells and T lines a side, 8300 equations | 194.5 s CPU for 200 ns |

**Vector fit** (`channel_fit()`, `write_spice()`): S21(s) = H(s) exp(-s*11.10 ns). H, the delay-removed S21, is
fitted from DC (1 kHz) to 20 GHz on 401 log-spaced points by vector fitting (own numpy code, 12 starting pole
pairs, 30 relocation passes, unstable poles flipped), strictly proper: 18 poles (6 pairs, 12 real, |p| from 3 kHz to
3.7 GHz), 24 states a side; max |fit - S21| = 3.2e-5 over the band, |S21 fit| < 1 from DC to 100 GHz (largest
0.855 at DC), so stable and passive. Each side: 50 ohm to ground at the TX end (V(in) is the incident wave from
a 50 ohm source); the states in real modal form with R, C and VCCS, each scaled to unity DC gain (node C =
1 mS/|p|) so that node voltages stay at signal level; a 1 kohm summing node gives V(h) = H*V(in); a 50 ohm
Thevenin source 2*V(h) behind a lossless 50 ohm T line (rel=10) of 11.10 ns drives the RX end. Into 50 ohm,
V(out) = S21*V(in). The delay, 11.10 ns, is the largest that leaves H smooth (see failures).

**What the fit leaves out: reflections.** S11 = S22 = 0 by construction. The full channel's |S11| = |S22| is
-41.5 dB at 625 MHz and at most -14.1 dB up to 2.5 GHz (connector vias and pin field). S21 carries the channel's
internal multiple reflections; what is lost is their interaction with the ends. With 200 fF pads at each end
(the lane's case), the pulse of the matched fit differs from the full ABCD cascade by 0.02 % of its peak (numpy,
`h_bench(f, abcd=fit_abcd)` against `h_bench(f)`).

**Ladder** (`write_ladder()`): each trace is cut into segments of at most 10 mm; a lossless T line (rel=10) per
segment carries L and C_inf, and a loss cell between segments carries Rdc, six skin-effect R||L branches in series
and six dielectric R-C branches in shunt, fitted by NNLS to Rs*sqrt(f)*(1+j) and j*w*(C(f) - C_inf) from 1 MHz to
5 GHz (R within 1 %, G within 2 %). Bragg frequency of the loss cells v/(2*10 mm) = 7.5 GHz.

Checks (`python3 -m pytest -q -s tests/test_budget.py`, ngspice one thread, 50 ohm source and load per side,
differential drive, no pads unless said; 10 passed in 9.8 s):

| check | limit | channel.spice (fit) | channel_ladder.spice |
|---|---|---|---|
| ac \|S21\| at 625 MHz against scikit-rf | 0.2 dB | +0.000 dB | +0.022 dB |
| ac \|S21\| at 1 MHz, 100 MHz, 1.25 GHz, 2.5 GHz | 1 dB | +0.000, -0.000, +0.001, +0.007 dB | -0.013, +0.024, -0.047, +0.403 dB |
| 1-UI pulse peak against IFFT(FFT(pulse) * S21) | 3 %, 20 ps | 148.49 against 148.60 mV (-0.07 %), 13787.9 against 13787.8 ps | (was 148.88 mV, 13789.5 ps) |
| whole pulse | 5 % of the peak | 0.08 % | passes |
| pulse-peak delay with 200 fF pads at each end against `pulse_peak_delay()` | 20 ps | 11798 against 11798 ps | (was 11799 ps) |

Cost (one run each, `ngspice -b` with `set num_threads=1`, the channel alone: 50 ohm source and load per side,
PRBS7 PWL at 800 ps UI with 250 ps ramps, `tran 10p 200n 0 10p`; decks in /tmp/vf/cost, not committed; machine
load 6): fit 0.89 s CPU (0.888 s analysis), ladder 194.5 s (192.4 s user). The two outputs over 15..200 ns differ
by at most 2.5 mV (rms 0.93 mV) on a 614 mVpp differential signal, the ladder's own error against S21.

Use it as `.include model/channel.spice` and `Xch txp txn padp padn fogrx_channel`, with the 200 fF pads in the
bench.

## Measurement module (`benches/measure.py`)

Alignment picks the shift whose bit transitions agree best with the transmitted sequence (transitions do not
depend on polarity) and then counts raw bit errors at that shift, so inverted data is aligned where it belongs and
counts every bit, a stuck lane counts the ones (or zeros) of the window, and a slipped bit leaves a burst. The eye's
best phase is the middle of the top when the top is flat, so that the one-UI refold for the width is centred on the
eye.

## Failures met, their cause and fix

- **Lumped LC ladder far too slow.** First `channel.spice`: 578 LC sections of 3 mm a side, each with 10 skin and
  10 dielectric branches (25 000 equations). A 40 ns pulse transient (`ngspice -b build/budget/tr.sp`, no corner)
  took 352 s of CPU (38 s for 4 ns), which would have tripled the lane's cost. Fix: lossless T lines for the delay
  with loss cells between them: 7.5 mm cells with 8 + 9 branches, 14 400 equations, 9.4 s for 4 ns; 10 mm cells,
  9700 equations, 5.5 s; then six least-squares-placed branches of each kind (8300 equations) with R and G closer
  to the target than the evenly spaced ones (timings on a shared machine, load 5 to 7).
- **15 mm segments ruin the response above 3 GHz.** With a loss cell every 15 mm the cells' small reflections add up
  at their Bragg frequency (5 GHz): |S21| off by 3.4 dB at 4 GHz and 13 dB at 5 GHz (numpy ABCD of the ladder
  against scikit-rf). Fix: 10 mm segments (Bragg 7.5 GHz); 4 GHz within 0.5 dB.
- **Alignment by raw errors cannot show inverted data.** A shift search on raw bit errors finds, for inverted
  PRBS7, another shift where 63 of 127 bits agree, so inverted data read as half wrong rather than all wrong. Fix:
  align on transitions, count errors on bits (`test_align_inverted_data_every_bit_wrong`).
- **A short tail of tx hid errors.** With a search over every shift of tx (as `benches/lane.py` calls it,
  max_shift = len(tx) - 1) a shift near the end of tx compares only a few bits; ranking by mismatch rate let a
  60-bit error-free tail window (shift 321, 0 errors) beat the full 150-bit window with 5 errors. Fix: a shift must
  compare at least half of what it could (`test_align_wide_search_with_errors_ignores_short_tails`; the old rule
  returned (321, 60, 0) on that case).
- **Eye width clipped on a flat-topped eye.** The first phase of a flat top was taken as best, and the one-UI refold
  centred there cut the open region short (0.74 instead of 0.84 UI on the synthetic eye). Fix: the middle of the
  flat top (`test_eye_known_height_and_width`).
- **A wrong known answer.** For ISI larger than the main cursor the greatest opening is at the bit boundary (about
  0 V), not 2*(amp - isi) in the flat part; the exact closed-eye case is now an eye read with opposite labels
  (opening -2*amp at every phase).
- **Too much delay taken out leaves a non-causal residue that no stable fit follows.** Scanning the removed delay
  for the vector fit (12 and 14 pole pairs, DC to 20 GHz): 11.40 ns gives max |fit - S21| = 1.8e-2, 11.30 ns
  2.1e-3, 11.25 ns 3.9e-4, 11.20 ns 3.4e-5, 11.10 ns 1.5e-5 (numpy, /tmp/vf/proto.py, no corner). The channel's
  first arrival travels at the high-frequency (eps_inf) velocity, earlier than the 1 GHz phase delay, so H =
  S21*exp(s*T) with T above about 11.2 ns needs a response before t = 0. Fix: 11.10 ns, with 0.1 ns of margin.
