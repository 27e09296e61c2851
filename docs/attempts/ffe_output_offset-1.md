# ffe_output_offset, attempt 1: what sets the offset, and the flat pair and loads at 4x area

**Tried, and why.** The ffe's output offset under the kit's mismatch is 8.5 / 7.2 mV rms at codes 0 / 7 (tt,
8 seeds; ffe notes, item 15), against the sampler row's ≤ 5 mV (3σ), i.e. 1.7 mV rms. Item 15 named the flat pair
(its Vt mismatch gained 5x against the tapped signal) and the loads. First the contributions were separated by
scaling one group's area at a time on the same mismatch draws; then the flat pair and the loads were both taken
to 4x area at the same W/L and resistance, with the tap's compensating MIM scaled to the larger gate, and the eq
bench rerun for what it costs.

**Run.** Scratch deck `offset.py` ([scripts/offset.py](scripts/offset.py)): for each seed 1..8
(`MISMATCH_SEED`, spice.header as item 15 ran it), four copies of benches/eq.py's front end (term, ffe, bias, la,
bdet, sqr, 20 fF a side), each its own draw; op at boost code 0, then code 7 (the code sources altered):
32 devices a code. `CORNER=tt python3 offset.py ../src_head base - 4 8` in build/attempts/ffe (about 65 CPU-s).
The first copy of each seed reproduces item 15's figures (8.56 / 7.18 mV rms over 8 against 8.5 / 7.2).
Variants (scratch cell files): `pair16`: XM1/XM2 w = 40 l = 1.2 nf = 8 (16x area); `load4`: XRLP/XRLN
res_high_po_5p73 l = 13.3 (4x area; 7 % lower R, CM +29 mV); both together. The attempt proper, src_ffe1: XM1/XM2
w = 20 l = 0.6 nf = 4 (12 µm², 4x), XCAP/XCAN 4.4 x 4.4 µm (for the ~3.5x larger gate), XRLP/XRLN
res_high_po_5p73 l = 14.5 (895 ohm, 4x area). eq bench: `SIGNOFF_DIR=... CORNER=tt python3 benches/eq.py`
in src_ffe1 and in src_head (baseline).

**Figures** (tt, output offset rms over 32 devices, same seeds):

| variant | code 0 (mV rms) | code 7 (mV rms) |
|---|---|---|
| as committed | 9.19 | 8.79 |
| flat pair 16x area | 4.69 | 8.63 |
| loads 4x area | 7.72 | 7.41 |
| flat pair 16x, loads 4x | 2.75 | 7.28 |
| **attempt: flat pair 4x, loads 4x, tap MIM scaled** | **4.73** | **7.72** |

So at code 0 the flat pair gives about 8 mV, the loads about 4, the rest about 2; at code 7, where the flat pair
runs at 150 µA and the boost sub-pairs carry 700 µA, about 7 mV comes from elsewhere: the boost sub-pairs
(5 µm x 0.15 µm units, 0.75 to 3 µm² a side) and their 0.69 x 0.8 µm degeneration resistors (attempt 2).

eq bench, tt (committed / attempt): boost code 0 −0.43 / +1.39 dB, code 7 18.67 / 18.84 dB, smallest step 2.25 /
2.11 dB, compression at 625 MHz 0.51 / 0.49 dB, DC gain code 0 −7.95 / −7.42 dB, fit error 2.2 / 4.9 %,
capacitance at the pad 134 / 154 fF, idd 0.867 / 0.867 mA, CM 1.431 / 1.431 V; cpu_s 22.7 / 23.8.

**Outcome.** Not met: 4.7 / 7.7 mV rms (3σ 14 / 23 mV) against 1.7 mV rms. Code 0 halves, code 7 hardly moves.
The larger MIM overcompensates the tap (code 0 boost +1.4 dB, fit error 4.9 %): a finer MIM would bring code 0
back, not the offset. Best figure: 4.73 mV rms at code 0, 7.72 at code 7.
