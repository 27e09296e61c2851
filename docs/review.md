# fogrx review table

Each finding of the design review of the plan (R1 to R10), and each case of the second review of the plan, with
the test or run that answers it here and its status, or the later work that will. Status words: **answered** (the
run named shows it), **in part** (what is shown and what is not), **open** (on `signoff/pending`), **not built yet**
(the part it needs does not exist; on `signoff/pending`).

## Design review of the architecture

| id | finding | answered by | status |
|---|---|---|---|
| R1 | CDR acquisition within the lane's 40 UI | lane bench: the ring started by `.ic`, icode corrected from the ring's period in the lane (`f_residual_pct`), the loops of bdet and la started from a front-end settling run, the launch aimed from the characterised delays: `start_phase_ui` 0.096 / 0.044 / 0.118 at tt / ss / ff (`bash .ci/run`, signoff run, lane); vco bench: f(icode) at 9 points a band, Kp 2.13 / 1.99 % at tt (`bash .ci/run`, signoff run, vco) | in part: acquisition from any phase (model lock_time, `make sweeps`) is not built yet |
| R2 | power comparison decided by common mode; bottom detector's meaning | fogrx_sqr AC-coupled (626 kHz at tt) onto a bias made alike in both instances, steady-state CM sensitivity nil, transient -7 mV per 100 mV CM step (`python3 benches/check_sqr.py`, tt); bdet on the long-run level, release 65 ns (`python3 benches/check_la.py`, tt); la stage 3 at α = 0.84 to 0.86 of that level at tt, ss, ff | in part: the pdet bench is not built; found here: squarer mismatch (24 to 47 % of the limiter's power per σ) and the comparator's 10 mV offset σ are far above the error budget (pending) |
| R3 | equaliser large-signal | eq bench: compression at 800 mVppd ≤ 0.61 / 0.43 / 0.85 dB (tt / ss / ff, worst code 7), loaded as in the lane; boost rows met at every corner (`bash .ci/run`, signoff run, eq) | in part: the model fitted to the sweep is not built |
| R4 | band search and integral range | vco bench: integral span ≥ 13.0 / 12.9 / 11.2 % (tt / ss / ff), LSB 0.058 / 0.069 / 0.046 %; the rules of the band retry and redundant search are written into the logic's description | open: span below 12 % at ff and LSB above 0.06 % at ss (pending); logic not built |
| R5 | proportional path on while counting | fogrx_alex gates up/dn with `pd_en` in its last gate: `python3 benches/check_alex.py` (411 checks, tt / ss / ff, pd_en low forces both low) | in part: the sequencer's check is not built |
| R6 | PRBS checker passes a dead lane | measurement module: alignment to the transmitted sequence counting only compared bits, with known-answer cases all zeros, all ones, deleted and repeated bit, inverted data, one flipped bit (`python3 -m pytest tests/test_measure.py`) | in part: the logic's checker is not built |
| R7 | demux-to-logic word hand-off | div5 `load` two ck periods before `wclk` (3.48 ns at tt, `python3 benches/check_demux.py`); lane: latency measured at the demux outputs and the words' margin about the wclk edge, `word_setup_ps` ≥ 3101 and `word_hold_ps` ≥ 4698 at tt, ss, ff (`bash .ci/run`, signoff run, lane) | in part: the flow's input constraints are not built |
| R8 | ck0 carrying every clock load | fifth buffer `ckw` for div5 and demuxes; vco bench phase spacing at the lane's real loads 0.0083 / 0.0104 / 0.0056 UI (tt / ss / ff) | answered |
| R9 | budget arithmetic | lane: energy 9.36 pJ/bit at tt (8.66 ss, 10.08 ff) and latency 14.34 / 14.50 / 14.18 UI (`bash .ci/run`, signoff run, lane); the blocks draw 6.5 mA at tt against the plan's 18.4 | answered |
| R10 | verification cost | the lane bench costs far more than planned (design notes, the lane, item 3); corners run side by side in `signoff run`: CI took 29 min 51 s wall and 84 CPU-minutes; pdet not built | in part |

## Second review of the plan (cases found by reading the plan)

| case | finding (in brief) | answered by | status |
|---|---|---|---|
| 1 | the limiter's swing range can hold the boost search at code 0; pdet tests only two codes | fogrx_la follows α·level from about 50 mVppd to 1.1 Vppd (α 0.84 to 0.86; 0.82 at ss at 1.3 Vppd; `python3 benches/check_la.py`); the ffe's DC gain falls only from -7.2 to -12.7 dB over the codes (1.9 times, `signoff run`, eq, tt), so α·level at code 0 is about 0.25 Vppd, inside that range; the pdet rule (the whole search from code 0, every wrong decision counted) is written into the bench descriptions | la: already handled; pdet: not built yet (listed) |
| 2 | bit order and edge pairing between demux and logic undefined | the word's time order is defined (fogrx cell interfaces: sampling, bit order and the word); the lane bench reads the e words and counts `edge_pairing_errors` (an edge sample that differs from two equal neighbours) and the votes: 0 pairing errors at tt, ss and ff (`bash .ci/run`, signoff run, lane; a row of the project's configuration, `edge_pairing`), 33 up and 40 down at tt; it writes the words for the logic's replay | fixed (order and pairing); the replay through fogrx_cdr and fogrx_prbs: not built yet (listed) |
| 3 | the band retry cannot see the upper rail of the integral search | rule written into the logic's description | not built yet (listed) |
| 4 | an early count error in the integral search is never recovered | rule written into the logic's description | not built yet (listed) |
| 5 | a locked lane may have no VCO range left for drift | vco bench: `drift_pct` 51.3 (-27 % / +24 % over -40 to 125 °C and 1.71 to 1.89 V at tt process, fixed codes) against an integral range of -6 % / +9 % about 625 MHz: `drift_covered = 0` (`bash .ci/run`, signoff run, vco, tt); the band nearest mid icode is chosen | still open (listed) |

## Review of the first lane (L1 to L8)

| id | finding | answered by | status |
|---|---|---|---|
| L1 | the ring has a stable state in which it does not oscillate | (filled in as the parts land) | open |
| L2 | the power comparison cannot resolve adjacent codes | | open |
| L3 | Kp falls to 1.2 % at slow transistors, cold and low supply | | open |
| L4 | drift and supply sensitivity exceed the integral range | | open |
| L5 | the lane costs six times its budget | | open |
| L6 | the equaliser's compression is measured where the boost branch is off | | open |
| L7 | an integral-code carry kicks the DAC's gate line | | open |
| L8 | the lane starts locked by the bench's own corrections | | open |
