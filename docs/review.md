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
| R4 | band search and integral range | vco bench: integral span ≥ 13.0 / 12.9 / 11.2 % (tt / ss / ff), LSB 0.058 / 0.069 / 0.046 %; the rules of the band retry and redundant search are written into the logic's description | in part: the logic bench's `rail_hi`, `rail_lo`, `rail_bound` (one band step at either rail, then lock; two steps, then band_fail) and `band_fail`; LSB 0.054 / 0.059 / 0.052 % (tt / ss / ff, vco bench) now within 0.045 to 0.06; integral span 11.98 / 13.87 / 11.38 % still below 12 % at tt and ff (pending `vco_integral_span`) |
| R5 | proportional path on while counting | fogrx_alex gates up/dn with `pd_en` in its last gate: `python3 benches/check_alex.py` (411 checks, tt / ss / ff, pd_en low forces both low) | answered: the logic bench's check `pd_en_low_counting` (pd_en low while any count runs, in every run; `python3 benches/logic.py`) |
| R6 | PRBS checker passes a dead lane | measurement module: alignment to the transmitted sequence counting only compared bits, with known-answer cases all zeros, all ones, deleted and repeated bit, inverted data, one flipped bit (`python3 -m pytest tests/test_measure.py`) | answered: fogrx_prbs drops sync on more than 7 equal bits; the logic bench's `dead_lane` (all-zero words never lock) and `prbs_known_answers` (zeros, ones, inverted, 1010 never in sync) (`python3 benches/logic.py`) |
| R7 | demux-to-logic word hand-off | div5 `load` two ck periods before `wclk` (3.48 ns at tt, `python3 benches/check_demux.py`); lane: latency measured at the demux outputs and the words' margin about the wclk edge, `word_setup_ps` ≥ 3101 and `word_hold_ps` ≥ 4698 at tt, ss, ff (`bash .ci/run`, signoff run, lane) | in part: the flow's input constraints are not built |
| R8 | ck0 carrying every clock load | fifth buffer `ckw` for div5 and demuxes; vco bench phase spacing at the lane's real loads 0.0083 / 0.0104 / 0.0056 UI (tt / ss / ff) | answered |
| R9 | budget arithmetic | lane: energy 9.36 pJ/bit at tt (8.66 ss, 10.08 ff) and latency 14.34 / 14.50 / 14.18 UI (`bash .ci/run`, signoff run, lane); the blocks draw 6.5 mA at tt against the plan's 18.4 | answered |
| R10 | verification cost | the lane bench costs far more than planned (design notes, the lane, item 3); corners run side by side in `signoff run`: CI took 29 min 51 s wall and 84 CPU-minutes; pdet not built | in part |

## Second review of the plan (cases found by reading the plan)

| case | finding (in brief) | answered by | status |
|---|---|---|---|
| 1 | the limiter's swing range can hold the boost search at code 0; pdet tests only two codes | fogrx_la follows α·level from about 50 mVppd to 1.1 Vppd (α 0.84 to 0.86; 0.82 at ss at 1.3 Vppd; `python3 benches/check_la.py`); the ffe's DC gain falls only from -7.2 to -12.7 dB over the codes (1.9 times, `signoff run`, eq, tt), so α·level at code 0 is about 0.25 Vppd, inside that range; the pdet rule (the whole search from code 0, every wrong decision counted) is written into the bench descriptions | la: already handled; pdet: not built yet (listed) |
| 2 | bit order and edge pairing between demux and logic undefined | the word's time order is defined (fogrx cell interfaces: sampling, bit order and the word); the lane bench reads the e words and counts `edge_pairing_errors` (an edge sample that differs from two equal neighbours) and the votes: 0 pairing errors at tt, ss and ff (`bash .ci/run`, signoff run, lane; a row of the project's configuration, `edge_pairing`), 33 up and 40 down at tt; it writes the words for the logic's replay | fixed (order and pairing); the lane's words now go through fogrx_cdr and fogrx_prbs (`tb/replay.py`, called by the lane bench: rows `replay_vote_sign`, `replay_prbs`); 0 / 0 at tt on trained codes, failing at ss where training did not lock (pending) |
| 3 | the band retry cannot see the upper rail of the integral search | fogrx_seq retries the band when the integral result's top four bits are all ones or all zeros; logic bench `rail_hi`, `rail_lo`, `rail_bound` (`python3 benches/logic.py`) | answered |
| 4 | an early count error in the integral search is never recovered | fogrx_seq's trials move icode either way by the count error, closed by a 256-cycle check; logic bench `count_phase_sweep` (reference 0 to 7 ns late, ring +0 to 0.49 %: final-check counts −1 to +1) | answered |
| 5 | a locked lane may have no VCO range left for drift | vco bench: `drift_pct` 51.3 (-27 % / +24 % over -40 to 125 °C and 1.71 to 1.89 V at tt process, fixed codes) against an integral range of -6 % / +9 % about 625 MHz: `drift_covered = 0` (`bash .ci/run`, signoff run, vco, tt); the band nearest mid icode is chosen | still open (listed) |

## Review of the first lane (L1 to L8)

Runs named here: `CORNER=X python3 benches/<bench>.py` outside signoff, each at one corner, on the commits of the
second cut (design notes, each block's section); the signoff run of this issue is named in the README.

| id | finding | answered by | status |
|---|---|---|---|
| L1 | the ring has a stable state in which it does not oscillate | fogrx_vco second cut: each node pair held apart by cross-coupled NMOS pulling low through the node's own sink, so no pair can rest both high; vco bench starts the ring from a 100 ns supply ramp with no `.ic` (nominal and mismatch seeds 1 to 4, band 8 and the band nearest 625 MHz): `startup_ns` 39.9 / 38.0 / 134.1 (tt / ss / ff), 176.5 at ss_cold; the first cut's stuck state forced by `.ic` is left at all seven corners (`stuck_state_left` = 1); rows `vco_startup` (≤ 200 ns) and `vco_leaves_stuck_state` | answered; the lane still starts from the running ring by `.ic`, which this run justifies |
| L2 | the power comparison cannot resolve adjacent codes | one squarer time-shared within each window (fogrx_sqr), two holds, a 5-bit trim and a StrongARM (fogrx_pcmp): the squarer's pedestal and gain cancel (path mismatch −0.02 % at tt, σ 0.05 %); residual after the trim over the step near the trained code 0.018 to 0.054 for 8 seeds at tt (row `pdet_resid`, met); α chosen by the model's eye sweep, 0.904 (fogrx_la); the pdet bench runs the trim search and the whole boost search from code 0: 0 disagreements at tt (both hold code 3) (signoff run C, README) | **open** at ss (transistors hold 0, model 3) and ff (model's trim search lands at 7, training holds 0): rows `pdet_agrees`, `eye_height`, `eye_width` at ff pending; near codes 0 to 2 the powers differ by less than the trim's one-sided residual and the swing loop's pattern ripple |
| L3 | Kp falls to 1.2 % at slow transistors, cold and low supply | Kp as a switched fraction (1/59) of a copy of the control current, runs sized from a measured period (vco bench): 2.16 / 2.13, 2.11 / 2.04, 2.35 / 2.31 % up / dn at tt / ss / ff; rows `kp_up`, `kp_dn` | in part: 1.31 / 1.25 % at ss_cold and 3.35 / 3.21 % at ff_hot_lv (pending `vco_kp_crossed`): the ring's f goes as I_sum^0.75 to I_sum^1.9 over the crossings |
| L4 | drift and supply sensitivity exceed the integral range | the model holds lock through +20 °C at 1 °C/µs and +10 / −30 mV supply steps, and loses it after about +31 °C (`make train` drift runs, model section of the design notes) | open (pending `review_case5_vco_drift`): no regulated ring supply, compensated current or band tracking yet |
| L5 | the lane costs six times its budget | one lane transient a corner (no ring start run), KLU and the lane's step (`spice.LANE_OPTIONS`); digital cells in clocked CMOS, 1066 → 712 transistors (digital-only deck 198 → 130 CPU-s, `python3 benches/check_demux.py --cost`); each bench prints `cpu_s` | open: lane 1215 to 1347 CPU-s a corner, pdet 1134 to 1447, vco up to 998 (run C); CI over 30 minutes (pending `lane_cost`, `ci_wall_time`) |
| L6 | the equaliser's compression is measured where the boost branch is off | eq bench: compression per code from a 625 MHz sine at 800 mVppd at the pads, loaded as in the lane; the boost branch redrawn as three degenerated sub-pairs, each on its own DAC bit: `compression_max_db` 0.50 / 0.49 / 0.49 (tt / ss / ff), ≤ 0.60 at the crossings; the model's ffe fitted per code to the ac and large-signal runs (fit error 2.1 to 2.8 %); row `ffe_compression` | answered |
| L7 | an integral-code carry kicks the DAC's gate line | current-steering integral legs (each leg's current always flows, into the summing node or a dump); the vco bench steps icode 127 → 128 → 127 → 191 in one transient: the carry settles within 2.85 ns | in part: a one-period kick of 0.7 to 2.3 % remains from the switches' charge (pending `vco_carry_kick`) |
| L8 | the lane starts locked by the bench's own corrections | the lane takes the logic's codes from the model at its corner unchanged (`codes_trained` = 1 at every corner), no icode correction; the VCO table for the model is taken at the lane's loads and settings (`spice.LANE_OPTIONS`); `f_residual_pct` printed and held to ±0.1 % by the row `f_residual`; model eye against the transistors' within 4.1 % at every corner (run C) | open: +0.192 / +0.216 / −0.036 % at tt / ss / ff (run C), pending `f_residual` |
