# fogrx review table

Each finding of the design review of the plan (R1 to R10), and each case of the second review of the plan, with
the test or run that answers it here and its status, or the later work that will. Status words: **answered** (the
run named shows it), **in part** (what is shown and what is not), **open** (on `signoff/pending`), **not built yet**
(the part it needs does not exist; on `signoff/pending`).

## Design review of the architecture

| id | finding | answered by | status |
|---|---|---|---|
| R1 | CDR acquisition within the lane's 40 UI | lane bench: the ring started by `.ic` (the vco_start bench shows it starts from a supply ramp, L1), the lane on the logic's codes with no correction (L8), `pd_en` rising when the data reaches the pad, the launch aimed from the characterised delays: `start_phase_ui` 0.028 / 0.047 / 0.082 at tt / ss / ff, `f_residual_pct` 0.072 / 0.084 / −0.048 (run D: `bash .ci/run` on a clean clone of 1ed823e, signoff run, lane) | in part: acquisition from any phase (`make sweeps`, 8 start phases) is not built yet |
| R2 | power comparison decided by common mode; bottom detector's meaning | fogrx_sqr AC-coupled (626 kHz at tt) onto a bias made alike in both instances, steady-state CM sensitivity nil, transient -7 mV per 100 mV CM step (`python3 benches/check_sqr.py`, tt); bdet on the long-run level, release 65 ns (`python3 benches/check_la.py`, tt); la stage 3 at α = 0.84 to 0.86 of that level at tt, ss, ff | in part: the pdet bench is not built; found here: squarer mismatch (24 to 47 % of the limiter's power per σ) and the comparator's 10 mV offset σ are far above the error budget (pending) |
| R3 | equaliser large-signal | eq bench on the drawn equaliser's extraction: compression at 625 MHz and 800 mVppd ≤ 0.51 / 0.49 / 0.50 dB (tt / ss / ff, worst code), loaded as in the lane; the model's ffe fitted per code to the ac and large-signal runs (run D, signoff run, eq) | answered |
| R4 | band search and integral range | vco bench: integral span ≥ 13.0 / 12.9 / 11.2 % (tt / ss / ff), LSB 0.058 / 0.069 / 0.046 %; the rules of the band retry and redundant search are written into the logic's description | in part: the logic bench's `rail_hi`, `rail_lo`, `rail_bound` (one band step at either rail, then lock; two steps, then band_fail) and `band_fail`; LSB 0.054 / 0.059 / 0.052 % (tt / ss / ff, vco bench) now within 0.045 to 0.06; integral span 11.98 / 13.87 / 11.38 % still below 12 % at tt and ff, out of reach with one DAC scale after three recorded attempts (pending `vco_integral_span`); the ring's drift, which the range was to cover, is now tracked by band steps (case 5, L4) |
| R5 | proportional path on while counting | fogrx_alex gates up/dn with `pd_en` in its last gate: `python3 benches/check_alex.py` (411 checks, tt / ss / ff, pd_en low forces both low) | answered: the logic bench's check `pd_en_low_counting` (pd_en low while any count runs, in every run; `python3 benches/logic.py`) |
| R6 | PRBS checker passes a dead lane | measurement module: alignment to the transmitted sequence counting only compared bits, with known-answer cases all zeros, all ones, deleted and repeated bit, inverted data, one flipped bit (`python3 -m pytest tests/test_measure.py`) | answered: fogrx_prbs drops sync on more than 7 equal bits; the logic bench's `dead_lane` (all-zero words never lock) and `prbs_known_answers` (zeros, ones, inverted, 1010 never in sync) (`python3 benches/logic.py`) |
| R7 | demux-to-logic word hand-off | div5 `load` two ck periods before `wclk` (3.48 ns at tt, `python3 benches/check_demux.py`); lane: latency measured at the demux outputs and the words' margin about the wclk edge, `word_setup_ps` ≥ 2994.7 and `word_hold_ps` ≥ 4713.1 at tt, ss, ff (run F, signoff run, lane); the flow's SDC (flow/fogrx_logic.sdc) takes the words' input delays from them, 4.71 / 5.01 ns min / max after wclk at the pin, and the routed logic meets setup +0.299 ns and hold +0.136 ns at the slow and fast corners (run H, flow bench) | answered |
| R8 | ck0 carrying every clock load | fifth buffer `ckw` for div5 and demuxes; vco bench phase spacing at the lane's real loads 0.0083 / 0.0104 / 0.0056 UI (tt / ss / ff) | answered |
| R9 | budget arithmetic | lane: energy 9.36 pJ/bit at tt (8.66 ss, 10.08 ff) and latency 14.34 / 14.50 / 14.18 UI (`bash .ci/run`, signoff run, lane); the blocks draw 6.5 mA at tt against the plan's 18.4 | answered |
| R10 | verification cost | each bench prints `cpu_s`; corners side by side in `signoff run`; run E: the whole of CI 27 minutes wall (spec part 1290 s, faults 274 s); lane 822 to 1007 CPU-s a corner, vco_start 666 to 896 | in part: CI within its time without the flow (run E, 27 minutes); 47 minutes in run H with the flow (pending `ci_wall`); the lane's own cost pending (`lane_cost`) |

## Second review of the plan (cases found by reading the plan)

| case | finding (in brief) | answered by | status |
|---|---|---|---|
| 1 | the limiter's swing range can hold the boost search at code 0; pdet tests only two codes | fogrx_la follows α·level from about 50 mVppd to 1.1 Vppd (α 0.84 to 0.86; 0.82 at ss at 1.3 Vppd; `python3 benches/check_la.py`); the ffe's DC gain falls only from -7.2 to -12.7 dB over the codes (1.9 times, `signoff run`, eq, tt), so α·level at code 0 is about 0.25 Vppd, inside that range; the pdet rule (the whole search from code 0, every wrong decision counted) is written into the bench descriptions | answered: la as shown; the pdet bench runs the whole boost search from code 0 on transistors, every decision against the model's (rows `pdet_agrees`, 0 disagreements at tt, ss and ff) |
| 2 | bit order and edge pairing between demux and logic undefined | the word's time order is defined (fogrx cell interfaces: sampling, bit order and the word); the lane bench counts `edge_pairing_errors` and replays the words through fogrx_cdr and fogrx_prbs (`tb/replay.py`): 0 pairing errors, 0 vote-sign errors, 0 checker errors at tt, ss and ff (run D, signoff run, lane; rows `edge_pairing`, `replay_vote_sign`, `replay_prbs`); the ss failure of the previous run was the demux's word register, mended (design notes, demux third cut) | answered |
| 3 | the band retry cannot see the upper rail of the integral search | fogrx_seq retries the band when the integral result's top four bits are all ones or all zeros; logic bench `rail_hi`, `rail_lo`, `rail_bound` (`python3 benches/logic.py`) | answered |
| 4 | an early count error in the integral search is never recovered | fogrx_seq's trials move icode either way by the count error, closed by a 256-cycle check; logic bench `count_phase_sweep` (reference 0 to 7 ns late, ring +0 to 0.49 %: final-check counts −1 to +1) | answered |
| 5 | a locked lane may have no VCO range left for drift | band tracking in fogrx_cdr (design notes, the logic, 'Band tracking (design review L4)'): after lock, icode at ≥ 240 (≤ 15) for 16 words steps the band toward that rail and moves icode back by the band step, tabulated from the ring's current ratios (within −3.9 / +2.7 codes of the vco bench's tables), in one word; the model holds lock with 0 errors from 27 °C to 125 °C and to −40 °C at 5 °C/µs, then ±30 mV, with tt, ss and ff characterisations and with the worst measured drift (0.26 %/°C, 0.32 /V): 1 to 3 hops each way, the ring's code frequency stepping at most 0.23 % at a hop (`python3 model/train.py --params FILE --drift`); logic bench checks `drift_hot`, `drift_cold`, the read-back after hops and no hop in the other runs | answered on the model; a hop on transistors is not simulated (the band leg switches while the integral legs steer) |

## Review of the first lane (L1 to L8)

Runs named here: run D is the signoff run inside `bash .ci/run` on a clean clone of commit 1ed823e (the drawn
equaliser's extraction in every bench that holds it; README, Results), run E the same on 1f0e8af (the same figures); others are `CORNER=X python3
benches/<bench>.py` outside signoff, each at one corner, named in the design notes of each block.

| id | finding | answered by | status |
|---|---|---|---|
| L1 | the ring has a stable state in which it does not oscillate | fogrx_vco second cut: each node pair held apart by cross-coupled NMOS; the vco_start bench starts the ring from a 100 ns supply ramp with no `.ic` (nominal and mismatch seeds 1 to 4, band 8 and the band nearest 625 MHz), each run going on until the ring is in its own mode (the ring first runs ~6 % slow for ~70 ns, which the first measurement took for the start): `startup_ns` 148.7 / 158.4 / 134.3 (tt / ss / ff, run D); the first cut's stuck state is left (`stuck_state_left` = 1); rows `vco_startup` (≤ 200 ns) and `vco_leaves_stuck_state` | answered; the lane still starts from the running ring by `.ic`, which this run justifies |
| L2 | the power comparison cannot resolve adjacent codes | one squarer time-shared within each window (fogrx_sqr), two holds, a 5-bit trim and a StrongARM (fogrx_pcmp); the window now 64 refclk cycles with hold A taken 380 UI (three PRBS7 periods less one UI) before the comparator fires, so the pattern's ripple cancels in calibration, and a settling window before the trim search (design notes, the time-shared comparison); the pdet bench runs the trim search and the whole boost search from code 0 on the extracted equaliser: 0 disagreements at tt, ss and ff, trim 16 at every corner; residual after the trim 0.020 to 0.060 of a step over 8 seeds at tt (rows `pdet_agrees`, `pdet_resid`; run D); training at ff now holds boost 4 (eye 124.6 mVppd) | answered; the boost decision's margin still moves 1 to 5 mV with the pattern's phase (at tt code 3 the model's margin is +0.22 mV; the schematic equaliser gave one disagreement there, `CORNER=tt python3 benches/pdet.py`); the trim stays one-sided, 0 to +1 LSB, inside the residual row (design notes, the time-shared comparison, item 21) |
| L3 | Kp falls to 1.2 % at slow transistors, cold and low supply | Kp as a switched fraction (1/59) of a copy of the control current, runs sized from a measured period (vco bench): 2.16 / 2.13, 2.11 / 2.04, 2.35 / 2.31 % up / dn at tt / ss / ff; rows `kp_up`, `kp_dn` | in part: 1.31 / 1.25 % at ss_cold and 3.35 / 3.21 % at ff_hot_lv, out of reach with this ring after four recorded attempts (pending `vco_kp_crossed`): the ring's f goes as I_sum^0.75 to I_sum^1.9 over the crossings |
| L4 | drift and supply sensitivity exceed the integral range | band tracking in fogrx_cdr (design notes, the logic, 'Band tracking (design review L4)'): after lock, icode at ≥ 240 (≤ 15) for 16 words steps the band toward that rail and moves icode back by the band step, tabulated from the ring's current ratios (within −3.9 / +2.7 codes of the vco bench's tables), in one word; the model holds lock with 0 errors from 27 °C to 125 °C and to −40 °C at 5 °C/µs, then ±30 mV, with tt, ss and ff characterisations and with the worst measured drift (0.26 %/°C, 0.32 /V): 1 to 3 hops each way, the ring's code frequency stepping at most 0.23 % at a hop (`python3 model/train.py --params FILE --drift`); logic bench checks `drift_hot`, `drift_cold`, the read-back after hops and no hop in the other runs | answered on the model; a hop on transistors is not simulated |
| L5 | the lane costs six times its budget | one lane transient a corner, KLU, the front end's settling run on the samplers' input capacitance; the model's characterisation 45 % cheaper, the channel model 3.5x cheaper, the logic bench 293 → 58 to 68 CPU-s, the VCO table 131 → 56 CPU-s at tt, the extracted equaliser's fingers merged (eq bench 64 → 23 CPU-s), the ring's start-up its own bench with its five sessions side by side, so that a band fault reruns only the bands; each bench prints `cpu_s`; run E (`bash .ci/run` on a clean clone of 1f0e8af): the whole of CI, both configurations, every corner and fault, the layout built, 27 minutes wall (1628 s) on 8 cores | in part: CI took 47 minutes in run H with the logic's flow in it (pending `ci_wall`); 27 minutes in run E without it; the lane itself costs 745 to 999 CPU-s a corner (run F), its transient 2.3 to 3.8 CPU-s a UI against the architecture's one, out of reach after three recorded attempts (pending `lane_cost`) |
| L6 | the equaliser's compression is measured where the boost branch is off | eq bench: compression per code from a 625 MHz sine at 800 mVppd at the pads, loaded as in the lane; the boost branch as three degenerated sub-pairs: `compression_max_db` 0.51 / 0.49 / 0.50 on the extracted equaliser (tt / ss / ff, run D); the model's ffe fitted per code to the ac and large-signal runs; row `ffe_compression` | answered |
| L7 | an integral-code carry kicks the DAC's gate line | current-steering integral legs behind cascodes, minimum steering switches and a dump diode at ps's level; the vco bench steps icode 127 → 128 → 127 in one transient: the gate line nir does not move, the carry settles within 2.2 to 2.8 ns, and what is left is one ring period 0.78 / 0.78 / 1.33 % fast (tt / ss / ff, run F) from the switches' channel charge on the summing node, about 0.016 UI of phase, less than one proportional step (2 Kp UI = 0.04 UI) | answered: the gate line no longer kicks; the one-period kick on the summing node is recorded (design notes, fogrx_vco, failure 5) |
| L8 | the lane starts locked by the bench's own corrections | the lane takes the logic's codes from the model at its corner unchanged (`codes_trained` = 1 at every corner), no icode correction; the VCO table at the lane's measured clock loads; `pd_en` held low until the data reaches the pad (before it the samplers' votes on a near-zero input pulled the ring); `f_residual_pct` 0.072 / 0.084 / −0.048 % (tt / ss / ff, run D), row `f_residual` (±0.1 %); model eye against the transistors' within 0.93 % | answered; at the lane's 20 ps step the ring reads 0.1 to 0.3 % off its frequency at a 2 to 5 ps step, which the table shares (design notes, the lane) |

## Review of the built specification (B1 to B16)

Runs named here: the ring's are `SIGNOFF_DIR=<run> CORNER=<c> python3 benches/vco.py [--start]` on the cells of
commit 1dfafe3, one run a corner; the equaliser's stress runs `CORNER=<c> python3 benches/ffe_stress.py` (`make
ffe-stress`) on the drawings before and after commit 645093e; run I is `bash .ci/run` on a clean clone (README,
Results). Findings B4 to B15 belong to the training and the logic and documents issues that follow this one.

| id | severity | finding | fix, and the test or run that covers it | status |
|---|---|---|---|---|
| B1 | blocks rows | 8 of 13 leaf cells carry no junction areas | ad, as, pd, ps on every MOS of every schematic cell from its width and fingers (0.29 um strips; commit b056c4b), the equaliser's as drawn; its extraction carries Magic's own; the ring re-centred (B2); run I: every row of fogrx met at tt, ss and ff but pdet_agrees at ss and ff (1 disagreement each: the model reads the equaliser's power up to 3.5 mV above the transistors', which now sit within 0.1 mV of their threshold at the trained code; design notes, the boost decision on the extracted equaliser) | in part: pdet_agrees out of reach on this design and listed (`fogrx:spec:pdet_agrees`; docs/attempts/pdet_agrees.md, five attempts): run L (`bash .ci/run` on a clean clone of ff44943) 1 / 0 / 1 disagreements at tt / ss / ff, the transistors −0.73 / −0.54 mV from their threshold at tt / ff code 4 where the model reads +0.47 / +0.07 mV |
| B2 | blocks a row | the ring's eight nets carry none of the plan's wire load | the wire loads in one file (cells/fogrx_wires.spice) that the top and every deck take; the ring and its buffers one level (cells/fogrx_clkgen.spice) with 10 fF on each ring net, used by the lane, vco, vco_start benches and the characterisation; with the loads the old ring ran 264 to 600 MHz at tt (625 out of reach); re-centred (node current 2x a unit of I_sum): bands 415-907 / 466-944 / 392-845 / 333-733 / 508-1069 MHz at tt / ss / ff / ss_cold / ff_hot_lv, start-up 144 / 151 / 136 / 181 / 129 ns (vco and vco_start benches, the ring's runs; the same rows in run I) | answered on the loaded schematic; extracted wiring when the clock generator is drawn |
| B3 | costs margin | the drawn flat pair has unequal surroundings | one finger (flat pair) or one DAC unit a diffusion, the boost row's ends shared by XM32 and XM42; stress offset at codes 3 / 4 from -14.0 / -12.6 mV to 0.000 at tt, ss and ff, the DAC's worst unit from -2.1 % to -0.04 % (`make ffe-stress`); DRC, LVS clean, 68.6 x 111.0 um | answered; no dummy fingers at the row ends (Magic's junction on a shorted dummy stops the finger merge; design notes, fogrx_ffe layout, failure 12) |
| B4 | blocks rows | training holds boost code 0 at two crossed corners | the trim search's residual leaned 0 to 1 LSB toward 'hold'; fogrx_pcmp's half unit on phase B outside calibration centres it, the model's `pcmp.centre` characterised (6e0ac9b); the transistors' own search still held code 0 at ff_hot_lv: the swing loop's error amplifier sits 1.56 mV off near its clamp there and, on the chains' low slope, held the limiter 10 % low; both detector chains' preamp gain 3.6 → 6.0 with the release raised alike (f73106b): the transistors' search at ff_hot_lv holds code 3 with the model (`signoff sim signoff/fogrx_crossings.toml pdet --corner ff_hot_lv`, 0 disagreements), the lane there on the model's code 4 0 errors, 106.79 mVppd by 0.906 UI (`signoff sim ... lane --corner ff_hot_lv`); the model's detectors on the cells' equations (12bde24) | in part: at the 1.3x channel the search still holds codes 0 to 3 at four corners (`signoff/pending` boost_decision_channel_range); pdet_agrees at ss_cold pending (the DAC's make-before-break) |
| B5 | blocks rows | training holds boost code 0 on a longer channel | the trim residual centred (6e0ac9b); the model's training over 0.5x to 1.3x at five corners and +-200 ppm (`python3 benches/sweeps.py --only channel --reuse --jobs 4` on 2b9e656, docs/sweeps.md 2b): 33 of 40 points lock with 0 errors, every point at 1.0x and shorter (codes 1 to 5 rising with the loss; 36 of 40 on 282a57d with the old model); the transistor lane at tt on the 0.5x and 1.3x channels as Touchstone files, 0 errors, 212.9 / 113.8 mVppd; `make lane CHANNEL=tests/cases/channel_stripline.s4p` at tt 0 errors, 148.2 mVppd by 0.875 UI | in part: at 1.3x the search holds codes 0 to 3 at tt, ss, ff (−200 ppm) and ff_hot_lv, no lock: at small levels the detectors read nearer the signals' powers than their levels and the reading sags under ISI (`signoff/pending` boost_decision_channel_range); the held-out 16 dB channel is outside the project and not run |
| B6 | blocks rows | the lane bench stops at slow and cold | the votes were right but late (dn up to 831 ps after ck180 against its 790 ps read); fogrx_alex's drivers 1.5x and vote pfets sized by literal (a81b246), check_alex's hand-over check; the alex step passes at all five corners, and on a copy of 6e0ac9b the lane at ss_cold makes 0 errors in 140 bits, 199.4 mVppd by 0.875 UI | answered: run K (`bash .ci/run` on a clean clone of 5180b33, fogrx_crossings) the lane at ss_cold 0 errors in 140 bits, 197.95 mVppd by 0.875 UI, the model locked at 14.588 us |
| B7 | blocks rows | on a die with mismatch the ring runs 30 % off | the cause was the netlist: fogrx_vco's multi-finger devices carried `m` without `mult`, so the kit's mismatch saw one finger's area; `mult` = `m` and the Kp legs 0.5/2 (af9333a): sigma of f over 16 seeds at tt 12.2 % → 3.8 %; a die's decks now meet the lane's draws (every deck puts fogrx_rxfe first, `benches/die_draws.py`: operating points equal to every digit), and the lane on a die searches its own codes (pdet's trim and boost searches on its transistors, the band search on its ring); `make sweeps SWEEP=dies` (19b10a1, docs/sweeps.md 5): six dies at tt and ss, 0 errors in 140 bits on each, 91.5 to 140.5 mVppd, 0.625 to 0.906 UI, rings −1.9 to +6.9 % at the nominal codes | answered for the ring and the lane; the dies' boost decisions spread from code 2 to none held, alpha moving −6 to +28 % with the detector chains' mismatch (`signoff/pending` boost_decision_mismatch; design notes, the lane on a die) |
| B8 to B11 | misleads, costs margin | lock without a word clock, stale restart code, the word clock's timing, VERIFY's nudge | the fastest band 15 is now 1069 MHz (ff_hot_lv), the SDC's period to be set from it | open: the logic issue |
| B12 | breaks a rule | benches share a characterisation and a prebuilt flow | `characterise_once` deleted (each bench characterises in its own run folder); the flow's prebuilt build remains | in part: the flow, the logic issue |
| B13 to B15 | misleads | the comparison's residual, measurement tests, documents | | open: the logic issue |
| B16 | misleads | cell comments contradict their devices | every cell opens with its title line and `.subckt` line, the design accounts moved to the design notes, the reasons beside the devices read again against them: fogrx_bdet's alpha and RC, fogrx_vco's Kp fraction, fogrx_term's resistance over corners, fogrx_clkgen's loads (now equal: four buffer inputs on every ring net, phase error at most 0.0021 UI) | answered |
