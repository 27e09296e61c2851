# ffe_output_offset, attempt 2: the boost sub-pairs and their degeneration at 4x area as well

**Tried, and why.** Attempt 1 left about 7 mV rms at code 7 that neither the flat pair nor the loads carry: the
boost sub-pairs (unit 5 / 0.15 µm, 0.75 µm² a side) and their degeneration resistors (res_high_po_0p69,
l = 0.8 µm) are the smallest devices in the signal path and carry 700 µA at code 7. Here they go to 4x area at the
same current density and resistance, with the high-pass network scaled so it still passes the edge to the larger
gates; the question is what the boost, the pad's capacitance and the fit pay for it.

**Run.** src_ffe2: attempt 1's cell plus XM30/40 w = 10 l = 0.3 nf = 2, XM31/41 w = 20 l = 0.3 nf = 4, XM32/42
w = 40 l = 0.3 nf = 8 (W/nf 5 µm as before, L doubled), every degeneration unit res_high_po_1p41 l = 2.86 (about
902 ohm, 4.4x area), XCHP/XCHN 14.1 x 14.1 µm (2x: 412 fF against gates 4x larger), XRHP/XRHN two 1.08 kohm in
parallel (540 ohm: the high-pass corner within 10 %). `CORNER=tt python3 offset.py ../src_ffe2 ffe2 - 4 8`, and
`SIGNOFF_DIR=... CORNER=tt python3 benches/eq.py` in src_ffe2. tt only.

**Figures** (tt):

| figure | committed | attempt 1 | attempt 2 |
|---|---|---|---|
| output offset, code 0 / code 7 (mV rms, 32 devices) | 9.19 / 8.79 | 4.73 / 7.72 | 4.51 / 4.36 |
| boost code 0 / 7 (dB), smallest step | −0.43 / 18.67, 2.25 | 1.39 / 18.84, 2.11 | 1.35 / 17.92, 2.00 |
| DC gain code 0 / 4 / 7 (dB) | −7.95 / −10.81 / −16.43 | −7.42 / −10.62 / −16.45 | −7.42 / −10.01 / −15.42 |
| compression at 625 MHz, worst code (dB) | 0.51 | 0.49 | 0.53 |
| capacitance at each pad, term + ffe, code 7 (fF) | 134 | 154 | 275 |
| model fit error, worst code (%) | 2.2 | 4.9 | 2.5 |
| eq cpu_s | 22.7 | 23.8 | 26.3 |

**Outcome.** Not met: 4.5 / 4.4 mV rms (3σ 13.5 / 13.1 mV) against 1.7 mV rms. The boost holds (code 7 17.9 dB at
tt, which at ff would be about 16.5 dB against the 16 dB design figure; not run), but the pad now carries 275 fF
of receiver beside the 200 fF of pad and ESD, twice the committed load, and the MIM area of the input network is
twice as large. Taking the offset to 1.7 mV rms by area alone would need about (4.4 / 1.7)² ≈ 7 times this area
again on every device of the signal path: some 1.9 pF of receiver at each pad (a pole near 3 GHz with the 25 ohm the pad sees, and the channel's
loss model has 200 fF there) and a high-pass capacitor of ~3 pF a side; the drawn layout is frozen for this issue. Best
figure: 4.36 mV rms at code 7, 4.51 at code 0.
