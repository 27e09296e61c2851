# Channel budget and measurement code: design notes

Files: `model/budget.py` (generator of `model/channel.spice`, plot `docs/plots/channel_loss.png`),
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

## The generated SPICE (`model/channel.spice`)

Each trace is cut into segments of at most 10 mm; a lossless T line (rel=10) per segment carries L and C_inf (the
delay, exactly, with no lumping dispersion), and a loss cell between segments carries Rdc, six skin-effect R||L
branches in series and six dielectric R-C branches in shunt, fitted by NNLS to Rs*sqrt(f)*(1+j) and
j*w*(C(f) - C_inf) from 1 MHz to 5 GHz (R within 1 %, G within 2 %). The loss cells' Bragg frequency, v/(2*10 mm),
is 7.5 GHz. The connectors are their own shunt C's and a T line. Plain R, L, C and T only.

Checks (`python3 -m pytest -q tests/test_budget.py`, ngspice one thread, 50 ohm source and load per side,
differential drive, no pads):

| check | limit | result |
|---|---|---|
| ngspice ac \|S21\| at 625 MHz against scikit-rf | 0.2 dB | -14.216 against -14.238 dB (+0.022 dB) |
| ngspice ac \|S21\| at 1 MHz, 100 MHz, 1.25 GHz, 2.5 GHz | 1 dB | -0.013, +0.024, -0.047, +0.403 dB |
| 1-UI pulse peak, ngspice against IFFT(FFT(pulse) * S21) | 3 %, 20 ps | 148.88 mV against 148.60 mV (+0.2 %), 13789.5 ps against 13787.8 ps (1.7 ps) |
| whole pulse | 5 % of the peak | passes |
| pulse-peak delay with 200 fF pads at each end, ngspice against `pulse_peak_delay()` | 20 ps | 11799 ps against 11798 ps |

Cost for users of the channel (the lane): about 1.5 s of CPU per ns of transient at a 5 ps step (the loss cells are
about 6000 of the 8300 equations; the T lines are cheap). Use it as
`.include model/channel.spice` and `Xch txp txn padp padn fogrx_channel`, with the 200 fF pads in the bench.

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
