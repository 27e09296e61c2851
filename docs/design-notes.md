# fogrx design notes

Each design failure met, with its cause and its fix, and the run that showed it (command and corner). The lane
and its bench come first; each block's own notes follow, written beside the block's design (block checks:
`make checks`, `CORNER=tt|ss|ff`).

## The lane and its bench

1. **Behavioural sampler clocked at 0 V** (`make lane-behav`, tt, an ideal 10 ohm channel): 19 errors in 80
   bits at every launch phase, with the CDR on and off. Cause: the stand-in sampler's clock went through the same
   ADC bridge as its data, whose threshold is 0 V, so it clocked on noise around the clock's low level. Fix: the
   clock has its own bridge at vdd/2; 0 errors at four launch phases, and a 0.8 % frequency offset (icode + 16)
   gave 7 errors with `pd_en` low and 0 with it high, which also showed the up/dn sense is right.
2. **The ladder channel made the lane too slow** (`make lane-behav`, tt: 9 min 49 s, of which about 7 minutes in
   the channel's 8313 equations). Fix: the channel is now a vector fit of S21 with the delay in a T line
   (model/channel.spice, 0.9 CPU-s for 200 ns against 194 s); the ladder is kept as a reference.
3. **A transistor lane run costs far more than a CPU second a bit** (`python3 benches/lane.py`, tt, first run:
   about 25 minutes for the start run and the lane). Causes: ngspice expands every kit transistor's subcircuit and
   model cards per instance (84 s of 'Subckt and Param expansion' and 24 s of parsing for the lane's ~1500
   transistors, on every run), and a 10 ps maximum step gave ~100 time points a ns. Fix so far: 20 ps maximum step
   (346 against 824 time points on an 8 ns sample, with the truncation-error control still acting on the edges),
   and a 10 ns ring-only start run in place of a 42 ns one. The digital blocks (4 demuxes, alex, div5: 1066 of the
   1517 transistors) are where the rest goes.
4. **Start phase 0.43 UI, then 0.34 UI** (`python3 benches/lane.py`, tt, runs 1 and 2; 0 errors both times).
   Causes: (a) the launch was aimed at an early ck0 edge while the ring in the lane ran 0.8 % fast against its
   characterisation (its real clock loads and bias), so the phase had drifted by data arrival; (b) the target was
   the limiter eye's tallest point, while the Alexander loop locks half a UI from the mean crossing; with the
   limiter's swing loop still starting (100 to 180 ns), the early eye is small and skewed. Fixes: icode is
   corrected from the ring's period measured in the lane itself (residual -0.011 % in run 2); a front-end settling
   run (TX, channel, fogrx_rxfe and four samplers, 450 UI) gives the loops' trained state, which the lane takes as
   `.ic` on the hold and loop capacitors, and the limiter output's mean crossing, which the launch is aimed at.

5. **The ss lane stopped on 'timestep too small' at 126 ns, and the ff lane ran past signoff's 30-minute bench
   limit** (`signoff run signoff/fogrx.toml`, lane at ss and ff; tt gave 0 errors in 150 bits). Causes: the
   trapezoidal rule's step collapsed on an edge at ss (ngspice named the static `pcmp_ck` source's branch); the ff
   lane alone costs about 30 CPU-minutes, and the twelve runs of a signoff run share eight cores. Fix: Gear
   integration in the lane's decks (`make lane CORNER=ss`: 0 errors, 150 bits, eye 208 mVppd / 0.77 UI;
   `make lane CORNER=ff`: 0 errors, eye 144 mVppd / 0.86 UI), and the lane bench's limit raised to 75 minutes.
6. **Local runs and signoff's differed** (found on the eq bench: boost at code 7 17.78 dB under signoff, 18.23 dB
   locally, tt). Cause: signoff starts ngspice with `ngbehavior=hsa`; the benches run outside it did not. Fix:
   benches started outside signoff take the same start-up settings (`benches/ngspice/.spiceinit`).
7. **The lane cost 1328 / 1435 / 1816 CPU-s at tt / ss / ff** (review L5). Causes: three ngspice runs a corner
   (front-end settling, a whole-lane start run for the ring, the lane), the default sparse solver, and the
   whole lane's time points. Fix (commit 5b42dda): one whole-lane transient a corner. The start run is gone: the
   ring starts from its running state by `.ic` (the vco bench's start-up run shows it runs from a supply ramp,
   L1), and the launch is set from characterised delays: ck0's rising edges from a 10 ns run of the ring and its
   eleven buffers alone at lane loads and the lane's settings (`ring`, 5 CPU-s), and the limiter output's mean
   crossing from the front-end settling run. Every deck takes `spice.LANE_OPTIONS` (Gear, KLU) and
   `spice.LANE_TSTEP`; the lane runs 197 UI from the first bit's centre at the pad (40 settling, up to 9 to the
   first whole word, 13 words, the last word's latency at its 24 UI limit and the word-clock edge after it)
   instead of 211. Run 1 (`CORNER=tt python3 benches/lane.py` on a snapshot of commit 790f0f2's cells, stand-in
   codes, machine load 10 on 8 cores): 0 errors in 130 bits, eye 181 mVppd / 0.78 UI, start_phase_ui 0.044,
   `cpu_s = 846.6` (codes 66, front end 203, ring 5, lane 572), against 1328.
   What is left, and why: the lane transient is 9763 time points in 170 ns, almost all at the 20 ps maximum step,
   at ~59 ms a point. ngspice's `rusage all` on the same deck stopped at 2 ns: expansion 6.6 s, parsing 2.6 s,
   analysis 19.2 s of which matrix load (the kit's BSIM4 evaluations) 15.8 s and factor + solve 2.0 s. KLU has
   done what a solver can; the rest scales with the transistor count (the digital cells, being made cheaper by
   their worker) and the simulated time, which the settling, checking and latency rows fix. Not yet within the
   10 CPU-minute target for the whole bench; see the figures below for each corner.
8. **A front-end settling run without its samplers stopped on "timestep too small"** (the run 1 `fe.sp` with the
   four fogrx_sa and their ideal clocks replaced by 5 fF a side, tt, `ngspice -b`): at 101 ns, on
   `xfe.xffe.xm3`'s body node (an lvt device). It was tried because the samplers cost most of that run (203 CPU-s
   with them; without them 14 CPU-s for the first 101 ns). Cause not found within the time; the samplers stay
   (they also give the limiter's output its real kickback, which its own peak detector sees). The run cannot be
   shortened either: at 450 UI the limiter's `vctl` still moved 10 mV and its `pk` 9 mV between the last two
   PRBS periods (run 1's `fe.raw`), so the bench now prints that drift as `fe_loop_drift_mv`.
9. **The ring in the lane runs off the stand-in's characterisation** (run 1, tt): `f_residual_pct = 0.216`
   (626.35 MHz before the data arrives, with the stand-in's band 6 / icode 100 from the vco bench's table at its
   own settings, 624.94 MHz there). This is review L8's error, now printed and not corrected in the lane: the
   fix is the model's table taken at the lane's loads and settings (model/characterise.py), whose codes the
   lane takes unchanged once training exists.
10. **The limiter's swing loop was still slewing when the front-end run ended** (run 3, `CORNER=tt python3
    benches/lane.py` on commit 9dda76d, stand-in codes): `vctl` 0.784, 0.846, 0.879 V over the run's last three
    PRBS periods, the limiter's output 0.05 Vppd for the first 100 ns and 0.145 Vppd at the end,
    `fe_loop_drift_mv = 32.2` (run 1, on the 03:32 cells: 10 mV). Cause: the swing loop starts from its no-data
    clamp and slews (~0.5 mV/ns on `vctl`), so 450 UI no longer reach its trained state; the lane then started
    from loops that were still moving. Fix in the bench (commit 97105e4): while any hold or loop node moves more
    than 5 mV between the last two PRBS periods, one more run of 300 UI continues from their state (at most one:
    about 0.5 CPU-s a UI); `fe_runs` and the drift are printed. The loop's own settling time is the limiter's
    (told to the lead).
11. **First lane on trained codes** (`CORNER=tt python3 benches/lane.py` on commit 9dda76d with the model
    worker's model/characterise.py of 05:00, committed since as 435fe6c/22bff7c; before the change of item 10):
    training locked in 14.3 us (flags 0) at band 5, icode 148, boost 3, trim 15; the lane took them unchanged:
    0 errors in 140 bits, eye 123.8 mVppd / 0.906 UI, model eye 125.8 mVppd / 0.906 UI
    (`model_eye_height_err_pct = 1.62`, `model_eye_width_err_pct = 0.00`), `f_residual_pct = -0.187`,
    `start_phase_ui = 0.008`, latency 14.63 UI, 8.65 pJ/bit; replay through fogrx_cdr and fogrx_prbs: 0 PRBS
    errors, 0 vote-sign errors, 14 of 14 words with the RTL's period votes equal to the transistor alex's;
    `cpu_s = 1434.4` (characterisation and training 495, front end 315, lane 585) at a machine load of 13 to 15
    on 8 cores. Over the 10 CPU-minute target: see item 7 for where the lane's time goes; the characterisation
    and training, run afresh in this bench as the architecture asks, now cost as much as the lane.
12. **On commit d725223 the training does not lock, and the lane's eye on its codes is below the row**
    (`CORNER=tt python3 benches/lane.py` on a snapshot of d725223, this bench at 97105e4): `train_lock = 0`,
    `train_flags = 8` (the sequencer's PRBS-check failure), 317 model errors, boost code 1 (item 11's run held
    at 3), icode 135. The lane took the codes unchanged: 0 errors in 140 bits, but eye 44.2 mVppd / 0.609 UI
    against 60 mVppd, and `f_residual_pct = 0.578` (the ring 628.6 MHz before the data); the model agrees with
    it (43.3 mVppd / 0.609 UI: errors 2.10 % and 0.00 %); `fe_runs = 2`, `fe_loop_drift_mv = 2.19`;
    `start_phase_ui = 0.059`; replay 0 PRBS errors, 0 vote-sign errors, 14 of 14 words equal; 8.76 pJ/bit,
    latency 14.70 UI; `cpu_s = 1310.5` (characterisation and training 422, front end with its continuing run
    333, lane 523). Cause: upstream of the lane, in the characterisation or training of that commit (the boost
    search holds too early); the same at ss (boost 0, 324 model errors). Not fixed here: the lane must not
    correct the trained codes (review L8); the lead has it in the report.
    At ss (`CORNER=ss`, same snapshot): boost 0, band 3, icode 107, trim 15 (training unlocked, flags 8);
    59 errors in 140 bits, eye 7.6 mVppd / 0.234 UI, model eye 4.5 mVppd / 0.203 UI (errors 40.2 % and
    13.3 %: both eyes nearly closed), 7 edge-pairing errors, the replay's checker never synchronised (the bench
    exits non-zero), 3 vote-sign errors in 14 words; `f_residual_pct = -0.239`, `start_phase_ui = 0.008`,
    `fe_runs = 2`, `fe_loop_drift_mv = 4.85`, 8.08 pJ/bit; `cpu_s = 1064.9`. The ss and ff lanes on
    stand-in codes (same bench before item 10, commit f48322a's cells) had 0 errors: ss boost 4, eye
    120.1 mVppd / 0.781 UI, `f_residual_pct = -0.173`, `start_phase_ui = 0.014`, `cpu_s = 1168.5`; ff boost 5,
    eye 86.7 mVppd / 0.891 UI, `f_residual_pct = 0.240`, `start_phase_ui = 0.102`, `cpu_s = 1523.4`; replay 0
    errors, 0 vote-sign errors at both.

13. **Training held the boost at code 0 at ss and ff** (second cut, first whole signoff run of this issue on a clean
   clone: model bench boost 0 at ss and ff, lane eye 13 mVppd at ff and 59 errors at ss on those codes; pdet at tt:
   held powers A / B 32.5 / 30.6 mV at code 0). Cause, across blocks: the limiter's output carries only about 58 %
   of a square wave's mean square, so at the plan's α = 0.85 its power equals the equaliser's already at code 0
   (the architecture's budget assumed a limited square wave, power α² × level²), and the decisions at codes 0 to 2
   sit inside the trim's one-sided residual and the pattern ripple of the swing loop. Fix, in part: α chosen by the
   model's eye sweep over codes, 0.904 (fogrx_la, la/bdet notes): the model trains code 3 at tt and ss; ff still
   holds code 0, where the trim search lands at 7 instead of about 16 (held-power ripple of up to 14 mV in the
   calibration windows). Open on the pending list (review L2).
14. **The lane voided every figure of a corner when the replayed checker never synchronised** (signoff run, ss:
   every lane row "gave no value"). Cause: the bench exited non-zero for a figure it could state. Fix: a checker
   that never synchronised counts every replayed bit as an error (`replay_prbs_errors`), and the run's other
   figures stand.

15. **ss: 18 errors in 140 bits with an open eye, 7 edge-pairing errors, the replay's checker never synchronised**
    (run C; again `CORNER=ss python3 benches/lane.py` on commit d9283f5, kept in build/D/ss_run1: 18 errors, eye
    165.9 mVppd / 0.891 UI, `f_residual_pct = 0.216`, 7 vote-sign errors, `cpu_s = 1235.0`). Where the wrong bits
    came from (the same lane deck re-run saving the sampler, alex and demux nodes): the limiter output's sign at
    the ck0 / ck180 edges was right at every decision, the data samplers agreed with it, alex's retimed outputs
    with the samplers and the demuxes' shift registers with alex; every wrong bit was a 1 of the shift register
    taken as 0 by the demux's word register. Not the CDR (lock phase -0.08 UI, 0.19 UI pp) and not the ring's
    residual. Cause: in fogrx_demux two latches had to settle in one ck low half-period, which the lane's ckw at
    ss (59 % duty, 297 / 235 ps edges on ~130 fF) leaves ~450 ps fully low (demux notes, item 15). Fix in
    fogrx_demux (commit c489cdc). Same bench, cells of c489cdc (build/D/ss_run2_dir): 0 errors in 140 bits, 0
    edge-pairing errors, eye 168.3 mVppd / 0.906 UI, replay 0 PRBS errors, 0 vote-sign errors, 14 of 14 words with
    equal vote counts, `cpu_s = 1077.1`.
16. **The front end's settling run cost 315 to 355 CPU-s, half of it in the four transistor samplers** (run C, and
    build/D/ss_run1). Tried: the samplers replaced by their input capacitance (32 fF a side) and their ideal
    clocks removed: ngspice stopped on 'timestep too small' at 101.475 ns (ss, build/D/fe_nosa/fe.sp; item 8's
    stop). With the ideal clocks kept on 10 fF dummies the same deck ran (ss, 372 ns, 94.8 CPU-s, 25115 time
    points against 27196) and gave the loops' state within 0.1 mV of the run with samplers (`xla.vctl` 0.7675 /
    0.7674 V, `xla.pk`, `xbdet.pk`, `vsw`, `xla.oz` equal to 0.1 mV in every PRBS period), the limiter's crossing
    phase 0.9372 against 0.9364 UI and its swing 162.1 against 162.5 mVppd (build/D/fe_nosa/feD.sp against
    build/D/ss_run1/fe.sp). The stop's cause is still not found; the clocks' breakpoints avoid it. Fix in the
    bench (commit e4cf00a): the settling runs without the transistor samplers, re-run with them should a run stop
    (`fe_samplers`). `cpu_fe_s` 103.3 (tt), 111.2 (ss), 57.2 (ff, one run) against 315 to 355.
17. **At ff the ring in the lane ran 2.3 % fast before the data: `f_residual_pct = 1.933`, `start_phase_ui =
    0.360`** (`CORNER=ff python3 benches/lane.py` on commit e4cf00a, build/D/ff_run1_dir; 0 errors, replay clean,
    `cpu_s = 978.6`). Cause, in the bench: pd_en was high from t = 0, and before the data the limiter's output is
    within ±2 mV of zero, where the noiseless samplers' decisions are fixed by their own offsets: at ff they held
    `up` high for 75 % of the time and `dn` low, so the ring ran at its Kp (2.35 % at ff) while the ring-start run
    that aims the launch has up = dn = 0. At tt and ss they held `up` and `dn` high together (71 to 73 % of the
    time), which the VCO cancels only to Kp_up - Kp_dn (0.03 % tt, 0.07 % ss): part of the `f_residual_pct` that
    run C and review L8 read as the ring's. Fix in the bench (commit 66fe4fe): pd_en rises one UI before the first
    bit's pulse peak at the pad, the end of the window `f_lane_mhz` is taken over. Same command on that bench
    (ring-start loads still 15 / 60 fF in these two runs): ff `f_residual_pct = 0.015`, `start_phase_ui = 0.075`,
    0 errors, replay clean (build/D/ff_run2_dir); ss `f_residual_pct = 0.087`, `start_phase_ui = 0.028`, 0 errors,
    0 edge-pairing errors, replay clean (build/D/ss_run4_dir). On the ss deck cut at 12 ns (build/D/lane_pre) the
    ring ran 625.55 MHz with pd_en low and 626.31 MHz with it high: the votes on no data were +0.12 % of it.
18. **The ring's residual (review L8, `f_residual_pct` +0.19 / +0.22 % at tt / ss in run C): mostly item 17's
    votes; what is left is the integration step, not the table's loads or its interpolation.** With pd_en low
    before the data: tt +0.006 % (`CORNER=tt python3 benches/lane.py` on commit 66fe4fe, build/D/tt_run2_dir:
    f_lane 625.036 MHz, the ring-start run 625.035 MHz), ss +0.087 %, ff +0.015 % (item 17), all within ±0.1 %.
    The ring and its eleven buffers alone (benches/vco.py's deck, copied and run under build/D/probe: `CORNER=tt
    python3 build/D/probe_ring.py TAG 5 135 CAP_SAMPLER CAP_CKW STEP`), f over whole periods after start:
    | deck (tt, band 5, icode 135) | f (MHz) |
    |---|---|
    | vco.py's loads (55 fF + 40 fF wire a sampler phase, 100 + 40 fF on ckw), 20 ps | 625.30 |
    | lane.py's loads (15 + 40 fF, 60 + 40 fF), 20 ps | 625.23 |
    | the real clock loads running (four samplers, alex, div5, four demuxes), 20 ps | 625.35 |
    | vco.py's loads, 10 / 5 / 2 ps maximum step | 626.80 / 627.25 / 627.44 |
    | 20 ps with trtol = 1 / reltol = 1e-4 / maxord = 3 / trapezoidal | 626.04 / 626.19 / 625.30 / 626.65 |
    At ss (band 3, icode 108) the ring alone ran 625.07 / 625.53 / 625.81 MHz at 20 / 10 / 5 ps, and the lane's
    ring before the data, pd_en low (the ss lane deck cut at 12 ns, build/D/lane_pre), 625.55 / 626.01 MHz at 20 /
    5 ps. So: vco.py's loads (at d9283f5 its CAP_SAMPLER and CAP_CKW each included the 40 fF of wire that its
    deck_head adds again as cw_*; measured loads since, commit 10d7cb0) move f by 0.01 %; the table's
    interpolation by at most its `interp_err_pct` (0.013 to 0.081 %, vco notes); the lane's surroundings (bias,
    clock loads) by +0.03 % at a 5 ps step; and the 20 ps step by -0.34 % (tt) and -0.12 % (ss) for the ring
    alone, which runs at the step maximum almost everywhere, but only -0.07 % (ss) for the lane's ring, on whose
    edges the other blocks force extra time points. The residual left at ss, +0.087 %, is that difference (0.05 %)
    and the surroundings' 0.03 %; at tt the lane's free ring and the ring alone agreed to 0.001 %. The margin is
    thin because the ring alone is 0.12 to 0.34 % off its converged frequency at 20 ps: a table and a lane that
    agree by construction at every corner need the ring converged in both: spice.LANE_TSTEP at 5 ps for the vco
    bench's table and the lane (about 3x the lane's time points: the 12 ns cut ran 646 points and 90.9 CPU-s at 20
    ps, 2438 and 132.6 CPU-s at 5 ps, ~50 s of it start-up), which the cost row cannot carry. Not changed here:
    spice.py and vco.py are not this task's files.
19. **Cost after items 15 to 17** (`CORNER=<c> python3 benches/lane.py`, one run a corner, machine shared with
    other runs; the characterisation was being cut at the same time):
    | corner (run folder) | cpu_s | codes | front end | ring | lane | fe_runs |
    |---|---|---|---|---|---|---|
    | tt (build/D/tt_run2_dir, commit 66fe4fe) | 849.8 | 130.7 | 143.5 | 4.8 | 547.5 | 2 |
    | ss (build/D/ss_run4_dir) | 708.6 | 109.7 | 130.4 | 4.2 | 462.4 | 2 |
    | ff (build/D/ff_run2_dir) | 886.4 | 130.5 | 69.7 | 5.6 | 678.7 | 1 |
    Run C: 1215 to 1347. The front end is now 70 to 144 CPU-s; what is left over ~800 at ff is the lane's one
    transient (item 7: 170 ns at the 20 ps step, ~57 ms a time point at ~1200 transistors; ff's faster edges give
    it more points). Met at ss (708.6); not at tt (849.8) or ff (886.4), both by the lane transient.

### The ring's frequency in the lane after the re-centred ring (issue 14)

**f_residual read the ring's start transient** (`signoff sim signoff/fogrx.toml lane --corner ss` on the tree of
1dfafe3: f_lane 626.476 MHz, f_residual +0.236 % against +-0.1 %, every other row met; ring_start_period 1599.08 ps,
625.36 MHz). Cause: f_lane was read from the ck0 edges between 1.5 ns and the data's arrival, and the first period
after the .ic snapshot runs short while the summing node settles from the operating point: the lane's ring deck
alone at ss (band 4, icode 86), 40 ns at a 20 ps and a 5 ps maximum step, gave a first period of 1587.2 / 1587.0 ps,
then 1597.7, 1598.7, 1599.2 ps; 626.40 MHz over 1.5 to 11 ns, 625.24 MHz over 20 to 40 ns (625.57 at 5 ps). The
doubled node current of the third cut made that first period's error larger. Fix: the frequency is read from the
edges after 4 ns (RING_FREE_FROM), past the first two periods. The same lanes' saved waveforms read then -0.016 /
+0.082 / 0.000 % at tt / ss / ff and -0.023 % at ff_hot_lv (1.5 ns: +0.100 / +0.262 / +0.069 / +0.168 %). The row's
limit is unchanged; what it reads is the ring's own frequency on the model's codes.

### The lane on a die (design review B7; the training issue, part 3)

**A die's decks must meet the lane's draws.** The kit draws its mismatch in each device's model card, one sample an
instance, in the order ngspice expands the netlist, from the one `.option seed`. A block deck with the same seed as
the lane therefore meets other values than the lane's instance of that block: the review's die runs characterised
the ring alone and ran the lane with another ring. The lane's top level expands fogrx_rxfe first (its bias cell
first inside it), then fogrx_clkgen, the samplers, alex, div5 and the demuxes. Every deck of a die puts fogrx_rxfe
first in the same way: the pdet bench and the lane's front-end run already do; the ring's decks of a die (the band
search and the ring-start run) now instantiate the whole front end, static and without data, in place of the bias
cell alone (`vco.front_end_lines`), so the ring, its buffers and the bias that feeds it take the lane's values.
Checked with an operating point of the lane's own deck against the ring's die deck at tt (`MISMATCH_SEED=11
python3 benches/die_draws.py`, and a scratch copy of it at seed 12): the integral DAC's nodes nir / pir and the front
end's vsw agree to every printed digit (0.5472423 / 0.6023264 / 0.3104686 V at seed 11; 0.5566850 / 0.6200735 /
0.3091599 V at 12). The ring deck as the vco bench writes it (the bias cell alone ahead of the ring) gives nir / pir
0.5426917 / 0.6120163 V at seed 11: another ring.

**The codes of a die** (`MISMATCH_SEED=N python3 benches/lane.py`, lane.py's die_codes): boost and trim from the pdet
bench's trim search and boost search run on the die's transistors (codes 0 to 7; the first code whose window decides
1 is held, as the logic holds it); band and icode from the lane's band bisection at icode 128 and the icode
interpolation over nine points, on the die's ring; the model characterised and trained nominal (the mismatch off) for
the nominal codes printed beside the die's and the model eye at the die's boost code. The samplers' and alex's
offsets are not searched: the logic has no search for them, and the lane meets them as drawn. Cost at tt, seed 11:
the band search 265 CPU-s (band 6, icode 118 against the nominal 6 / 130).

**Six dies** (`python3 benches/sweeps.py --only dies --jobs 6` on 19b10a1, docs/sweeps.md section 5; 1678 to 1867
CPU-s a die, the pdet search about 700 of it): every lane makes 0 errors in 140 bits, 91.5 to 140.5 mVppd by 0.625 to
0.906 UI, f_residual within ±0.091 %, latency 14.44 to 14.90 UI. The rings at the nominal codes run −1.9 to +6.9 %
from 625 MHz (seed 12: +6.9 % at tt, +5.2 % at ss), and the band search moves them back (seed 12 at tt: band 5,
icode 92). The boost decisions spread far more than the ring: the transistors hold codes 5 / 3 / none at tt and
6 / 2 / none at ss for seeds 11 / 12 / 13, where the nominal model holds 4 and 3; the two dies that hold no code run
at 7 and open the narrowest eyes (0.625 UI).

**Cause of the spread** (the dies' own pdet runs, `python3 docs/attempts/scripts/die_alpha.py` reading fop, fon, lop, lon over each
code's window from 200 ns after the code change to the decision): at tt, code 4, the limiter's amplitude is 94.7 /
83.4 / 113.2 mV for seeds 11 / 12 / 13 against the nominal 88.7 mV at the same equaliser peak (109.5 to 110.4 mV):
alpha moves −6 to +28 %, so hold B moves −12 to +63 %. Alpha is the ratio of two detector chains' readings, the
bottom detector on the equaliser and the limiter's copy on its own output, and their preamps' mismatch sets it on a
die; the equaliser's output offset (−4 to −10 mV at code 4 on these dies, moving with the code as the DAC's units
switch) enters the bottom detector through its max of the two sides. The trim search (pc_cal = 1, the limiter's output
in both phases) takes out the squarer's and the comparator's offsets, not alpha. The architecture's error budget for
the comparison names only those two and the ripple. Not built: a calibration of alpha on the die (listed in
`signoff/pending` as boost_decision_mismatch); the lanes meet their rows on every die without it.

## Channel budget and measurement code: design notes

Files: `model/budget.py` (generator of `model/channel.spice` and `model/channel_ladder.spice`, plot
`docs/plots/channel_loss.png`),
`benches/measure.py`, `tests/test_budget.py`, `tests/test_measure.py`, `tests/cases/prbs7_127.npy`.

### The channel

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

### The generated SPICE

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

### Measurement module (`benches/measure.py`)

Alignment picks the shift whose bit transitions agree best with the transmitted sequence (transitions do not
depend on polarity) and then counts raw bit errors at that shift, so inverted data is aligned where it belongs and
counts every bit, a stuck lane counts the ones (or zeros) of the window, and a slipped bit leaves a burst. The eye's
best phase is the middle of the top when the top is flat, so that the one-UI refold for the width is centred on the
eye.

### Failures met, their cause and fix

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

## fogrx_term / fogrx_ffe design notes

Design failures met on the way, each with its cause, its fix and the run that showed it. "Exploration" runs are
the eq deck (benches/eq.py's deck and measurement) on parametric drafts of the cells, with the lane's output load
as capacitors (la 15 fF, bdet 10 fF, sqr 10 fF, wire 20 fF a side) and an ideal 50 uA ib.

1. **Supply current moved 1.6 to 3.9 % over the codes** (draft with plain L = 1 to 4 um current sources steered
   by vdd-level switches; exploration at tt). Cause: the tail nodes move by ~0.25 V between code 0 (all current in
   the flat pair, its tail lowest) and code 7, and the unit sources' drains followed them: channel-length
   modulation, and at code 0 sources near triode. L = 2 and then 4 um only halved it. Fix: the switches' on-level
   is a cascode level vcas instead of vdd, so the on switch cascodes its unit and every unit drain sits at
   ~0.25 V whatever the tail does: 0.19 % at tt (`CORNER=tt python3 benches/eq.py`).
2. **Cascode switches with their gate at the ib diode voltage starved the units** (exploration at tt: unit drains
   at 0.04 V, idd fell from 1.1 to 0.5 mA, spread 9 %). Cause: the lvt switch at L = 0.15 um has about the same
   threshold as the standard NMOS source at L = 2 um (~0.5 V), so the ib diode's 0.69 V leaves no Vds for the
   source. Fix: a separate on-level, vcas ~1.0 V from a res_high_po and an NMOS diode (w = 2, l = 1), ~42 uA.
3. **Compression 1.35 to 1.4 dB at code 7** (flat pair W = 10 um, 150 uA minimum flat current; exploration, tt).
   Cause: at the top code the flat pair runs at low current density, near weak inversion, and compresses well
   before +-0.4 V x a. Fix: a fixed 250 uA flat tail and a narrow lvt flat pair. With a 4 um pair on a 0.35 tap
   ff still read 0.94 dB (`CORNER=ff python3 benches/eq.py`, cold: the pair nearer weak inversion); final 5 um pair
   on a 0.29 tap: 0.61 / 0.43 / 0.86 dB at tt / ss / ff.
4. **Flat tail out of headroom at code 0 at ss** (tail 0.24 to 0.30 V; idd spread 2.5 to 6.2 % at ss in
   exploration, 1.4 % with the real loads; `CORNER=ss python3 benches/eq.py`). Cause: the narrow flat pair carries
   all 0.95 mA at code 0, Vgs ~1.05 V at ss, with the input CM at 0.77 x vdd; the flat switch then leaves
   saturation and its unit follows the tail. Fix: input CM 0.80 x vdd (term divider), lvt pairs, switches twice as
   wide, flat pair 5 um (with more attenuation for item 3): 0.59 % at ss.
5. **Output CM 1.21 V at ss** (exploration, 700 ohm loads at 1.125 mA). Cause: I x R with the res-high corner at
   1.71 V. Fix: tails 0.95 mA (100 uA DAC units), loads 800 ohm: CM 1.29 V at ss, 1.44 V at tt, 1.58 V at ff.
6. **check_ffe read a closed eye (-258 mV) and took 12 min a code** (`CORNER=tt python3 benches/check_ffe.py 5`,
   first version). Cause: the bench's bug, not the ffe: the run stopped 5 ns after the last bit, so every delay
   near the channel's ~14 UI had fewer than 127 folded bits and was skipped; and a 5 ps step. Fix: fold 127 bits
   that end 30 UI before the run's end; 10 ps step (about a minute a code). A version replaying recorded pad
   voltages as a 22k-point PWL into all eight codes at once ran 11 min at 2.3 GB without finishing (a breakpoint
   at every point) and was dropped for one channel run per code.
7. **The eq bench hung under signoff** (`signoff sim signoff/fogrx.toml eq --corner tt`: 15 CPU-minutes in the
   DC sweep, killed; locally 35 s). Cause: signoff runs ngspice with `ngbehavior=hsa` (its .spiceinit); in that
   mode the DC sweep of the loaded front end (with fogrx_bias, fogrx_la, fogrx_bdet, fogrx_sqr; the bare term +
   ffe converge) needed dynamic gmin stepping at every one of the 241 points, eight copies in one deck or one.
   Fix: one deck per code, and the large-signal sweep as a 200 kHz sine in a transient (its falling half sweeps
   the pads over +-0.5 V): 15 s a corner under hsa, compression within 0.002 dB of the DC sweep's (tt). Note that
   hsa also moves the figures a little (boost at code 7, tt: 18.23 dB locally, 17.78 dB under signoff), so the
   figures of record are signoff's.

8. **Compression 2.1 to 3.1 dB at 625 MHz** (design review L6; the eq bench with a 625 MHz sine at 800 mVppd at the
   pads, `CORNER=tt python3 benches/eq.py` at commit 596bb44's bench on the cell before it: worst at code 3, 0.0 dB
   at code 0; the 200 kHz figure of the same cell was 0.61 dB). Cause: the boost pair was one 30 um lvt pair whose
   tail the DAC set from 100 to 700 uA. At low codes it runs near weak inversion, linear over about +-60 mV, while
   the high-pass hands it ~0.34 V peak; at code 7 its linear output (1.45 Vppd) also exceeds what the load can
   swing (I x R_L = 2 (vdd - CM), ~0.76 V peak). Fix: the boost branch as three binary-weighted sub-pairs (1, 2, 4
   units of 100 uA, 5 um and 902 ohm a side per unit), each source-degenerated and fed only by its own DAC bit's
   leg, so every sub-pair that is on has the same density and an input range of ~0.5 V differential at every
   code; the gain at 625 MHz is then bounded (~1.2 at code 7), so the flat gain comes down with it to keep the boost.
9. **The first degenerated cut: boost 4.9 dB at code 7, not monotonic (code 4 below code 3), idd spread 3.9 %**
   (scratch copy of the eq deck on a parametric cell, tt). Cause: `mult=4` on the kit's res_high_po subcircuit
   left the resistor at about its unit value, so the 400 uA sub-pair had ~2.6 kohm a side: its tail sat at 0.15 V
   and its DAC unit's source starved. Fix: explicit unit resistors in parallel (2 and 4 a side), as drawn.
10. **Boost 10.2 dB, then 14.7 dB at code 7** (scratch, tt: ~2 kohm, then ~1.45 kohm 0.35 um resistors, 2 and
    4 um units; compression 0.13 and 0.28 dB). Cause: more degeneration than the 0.5 V range needs, and the 0.35 um
    resistor's heads (~0.95 kohm) set a floor. Fix: 0.69 um unit resistors of 902 ohm, 5 um units, flat tap 0.16:
    18.35 / 19.46 / 16.89 dB at code 7 and compression 0.71 / 0.61 / 0.63 dB (tt / ss / ff, scratch).
11. **The eye at the ffe output fell ~4.5 dB with it** (`CORNER=tt|ff|ss_rclow python3 benches/check_ffe.py 5`:
    103.5, 87.2 and 74.1 mV at code 5; DC gain -12.3 dB at code 0, -17.1 at code 7, tt, against -7.2 and -12.7
    before). Cause: the output swing and the sub-pairs' range bound the gain at 625 MHz; at a fixed boost the DC gain
    follows. Fix (2 dB back): fixed flat tail 250 -> 150 uA so the boost branch has 700 of the 850 uA at code 7,
    loads 800 -> 894 ohm at the same CM (vdd - 0.38 V), flat tap 0.20: DC gain -9.7 / -16.7 dB (code 0 / 7, tt),
    compression 0.58 dB. Eye at the ffe output over the channel: 126.7 mV at code 5 (tt), 152.2 at code 4 (ss),
    105.4 at code 5 (ff), 92.1 at code 5 (ff_hot_lv) (`CORNER=... python3 benches/check_ffe.py 4,5` or `5,6`).
12. **The eq bench failed once fogrx_sqr took the time-shared port list** (`Too few parameters for subcircuit type
    "fogrx_sqr"`, any corner). Cause: the deck instanced the one-input squarer. Fix: the bench reads the squarer's
    ports and instances the time-shared one on the ffe output, selected, as in the window's first half.
13. **The fit's waveform error reached 8.1 % (tt) with the ac fitted up to 2.5 GHz, 17 % up to 4 GHz** (fit() on
    the tt runs). Cause: the form has two poles; above the NRZ main lobe the cell's response falls slower than they
    do, and a fit that follows it there misses the phase at 625 MHz. Fix: ac fitted up to the bit rate, 1.25 GHz
    (the NRZ main lobe): 5.3 / 6.8 / 4.4 % at tt / ss / ff, 8.4 % at ss_cold (the phase at 625 MHz a few degrees
    off at code 7).
14. **model_params(wd) failed from a relative folder** (`Could not find include file build/eq/mp_tt/header.spice`).
    Cause: ngspice runs with the folder as its working directory. Fix: the folder is made absolute first; the bench
    also writes its netlist as `eq_cells.spice`, so a caller's `cells.spice` in the same folder is not replaced.

15. **Output offset of ~15 mV rms under mismatch** (op of the eq deck with `MISMATCH_SEED=1..8`, tt, codes 0 and
    7: 16.7 / 12.3 mV rms; the eye at this output is ~100 to 150 mV). Cause: the flat pair sits on a 0.2 tap, so
    its own Vt mismatch (5 x 0.15 um) is gained about 5 times more than the signal it passes, and the 1.41 um loads
    add theirs. Fix (part): flat pair 10 / 0.3 um (same W/L, 4x area) and 2.85 um wide loads of the same 895 ohm:
    8.5 / 7.2 mV rms on the final cell (8 seeds: the rms moves by a third between draws). Not fixed: the tap's
    gain on the pair's offset; a degenerated, segmented flat branch with no tap would cut it about 5x.
16. **The fit's waveform error rose to 13.7 % (tt), 17.7 % (ss) with that flat pair** (`CORNER=tt|ss python3
    benches/eq.py`). Cause: its ~50 fF of gate against the tap's 1.9 kohm made a pole near 1.6 GHz in the flat branch
    alone, which the model's form (one output pole for both branches) cannot hold. Fix: 13 fF of MIM across the
    tap's upper resistor, a compensated divider (C_A R_A ~ C_B R_B): fit error 2.1 to 2.8 % at every corner, ac
    error <= 1.6 %, and compression fell to <= 0.60 dB (2.0 x 2.0 um gave 4.0 %, 2.8 x 2.8 um 2.2 % at tt with code
    0 at 0.0 dB; 2.4 x 2.4 um chosen).

Figures of the final cell, `CORNER=<corner> python3 benches/eq.py` at commit 2615c56 of the cell; tt also under `signoff sim
signoff/fogrx.toml eq --corner tt`: the same figures, cpu_s 41.5 there:

| figure | tt | ss | ff | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|---|
| boost code 0 (dB; row <= 4, design <= 2 at ss) | -0.48 | -0.37 | -0.48 | -0.51 | -0.38 | -0.39 | -0.42 |
| boost code 7 (dB; row >= 14, design >= 16 at ff) | 18.58 | 19.57 | 17.17 | 18.38 | 18.48 | 18.56 | 18.21 |
| smallest step (dB; row >= 0.3) | 2.25 | 2.26 | 2.16 | 2.21 | 2.26 | 2.26 | 2.18 |
| idd spread (%; row <= 3) | 0.13 | 0.27 | 0.16 | 0.11 | 0.36 | 0.31 | 0.16 |
| output CM spread (mV; row <= 20) | 0.50 | 1.21 | 0.51 | 0.43 | 1.12 | 1.09 | 0.68 |
| compression at 625 MHz, 800 mVppd, worst code (dB; <= 1) | 0.50 | 0.49 | 0.49 | 0.60 | 0.40 | 0.44 | 0.50 |
| compression at 200 kHz, worst code (dB) | 0.56 | 0.36 | 0.83 | 0.77 | 0.40 | 0.38 | 0.80 |
| DC gain pad to output, code 0 / 5 / 7 (dB) | -8.0 / -12.0 / -16.4 | -8.7 / -12.3 / -16.5 | -7.7 / -11.9 / -16.6 | -6.1 / -10.1 / -14.6 | -10.3 / -14.2 / -18.7 | -10.9 / -14.4 / -18.6 | -5.5 / -9.8 / -14.5 |
| output CM (V), ffe supply (mA) | 1.43, 0.87 | 1.26, 0.87 | 1.58, 0.88 | 1.32, 0.82 | 1.37, 0.89 | 1.38, 0.87 | 1.48, 0.86 |
| model fit error on the 625 MHz waveform, worst code (%) | 2.6 | 2.1 | 2.8 | 2.7 | 2.6 | 2.2 | 2.3 |
| cpu_s | 66 | 65 | 59 | 63 | 58 | 55 | 51 |

Eye at this output over the channel, `CORNER=... python3 benches/check_ffe.py 5,6` (ss: `4,5`), height / width:
tt 137.9 mV / 0.86 UI at code 5, ss 166.2 / 0.84 at code 4 (154.7 / 0.78 at 5), ff 117.3 / 0.92 at code 5,
ff_hot_lv 97.4 / 0.89 at code 5 (the lowest: that crossing's 770 ohm loads give 2 dB less gain).

No row misses at the crossings, so the cell was not changed for them. The closest to a limit: compression 0.60 dB
at ss_cold (code 7), the boost at code 7 at ff (17.17 dB against the 16 dB design budget), the 200 kHz
compression at ff (0.83 dB: the flat pair at its 150 uA minimum, cold), and the eye at ff_hot_lv.
The fault `tests/faults/ffe_dac_leg.patch` (bit 1's switches on bit 0's gate lines) gives boost_step_min_db
-8.51 / -9.38 / -8.37 dB at tt / ss / ff (a patched copy of benches/ and cells/ under build/eq/fault).

### fogrx_ffe: how it works (moved from the cell's header, design review B16)

```
Two branches share one resistor load:
  flat pair XM1/XM2 on an attenuating tap (a = 0.20) of the input, compensated by a small MIM across its upper
  resistor so it stays flat past 1.25 GHz: linear at the full 800 mVppd pad swing, and its low gain sets the DC
  level under the boost;
  boost branch on a cap_mim_m3_1 / res_high_po high-pass copy of the input (corner ~0.6 GHz at tt, +-27 % over
  corners), which adds the boost at 625 MHz and nothing at DC. It is three binary-weighted, source-degenerated
  sub-pairs (1, 2, 4 units), each with its own tail fed by one DAC bit (design review L6): every sub-pair that
  is on runs at the same current density and degeneration, so its input range, about 0.5 V differential, does
  not shrink at the low codes, and the boost branch stays within 1 dB of linear with the full 800 mVppd at the
  pads at 625 MHz, where the high-pass passes ~0.9 of it.
Bias DAC: ib (50 uA sourced into the pin) -> NMOS diode XMB -> a fixed 150 uA flat tail plus three
binary-weighted units (100, 200, 400 uA). Each unit is steered by a cascode switch pair either to its own boost
sub-pair's tail (bit = 1) or to the flat tail (bit = 0): code n puts n x 100 uA in the boost sub-pairs and
150 + (7 - n) x 100 uA in the flat pair, so the total (0.85 mA) and with it the supply current and the output
common mode do not move with the code. The boost branch's gm rises in proportion to n.
The switches' on-level is vcas (~1.0 V), not vdd, so the on switch is the unit's cascode: every unit source
sees the same Vds whatever the tail voltage, and the supply current stays within 0.6 % over the codes.
Output: 895 ohm res_high_po loads, CM = vdd - 0.38 V (1.43 V at tt, 1.26 V at ss, 1.58 V at ff).
Supply: 0.85 mA of tails + ~42 uA for vcas, 0.87 mA measured at tt (ib comes from fogrx_bias, not this vdd).
Linearity is bought with gain: the output's swing is bounded by its CM (I x R_L = 2 (vdd - CM)) and each boost
sub-pair's gain by its input range (Gm <= I / 0.5 V), so 1 dB at 625 MHz and code 7 allows about 1.2 of gain
there, and the DC gain at code 7 is that over the boost: -16.4 dB (-8.0 dB at code 0, tt). The small fixed flat tail
gives the boost branch 700 of the 850 uA at code 7, so the most of that swing.
Digital inputs: each of b2 b1 b0 drives one inverter (two gates).
eq bench (`CORNER=tt|ss|ff python3 benches/eq.py`; tt the same under signoff): boost -0.5..18.6 / -0.4..19.6 /
-0.5..17.2 dB, steps >= 2.16 dB, compression at 625 MHz and 800 mVppd <= 0.50 / 0.49 / 0.49 dB, DC gain pad to
output -8.0..-16.4 / -8.7..-16.5 / -7.7..-16.6 dB (code 0..7), idd spread 0.13 / 0.27 / 0.16 %, CM spread
0.5 / 1.2 / 0.5 mV; at the crossed corners compression <= 0.60 dB (ss_cold). Eye at this output over the channel
(benches/check_ffe.py): 138 / 166 / 117 mV at codes 5 / 4 / 5 (tt / ss / ff), 97 mV at ff_hot_lv.
Output offset under mismatch (8 seeds, tt): ~8 to 13 mV rms, the flat pair's, gained by the tap's 1/0.2.
```

## fogrx_la and fogrx_bdet: design notes

### What was built

- `cells/fogrx_la.spice`: two fixed CML stages (NMOS pair, 1.4 kohm res_high_po loads, 0.6 mA each) and a third
  stage whose 1.2 mA tail is steered by a pair: `It` into the switching pair, `I0 - It` into two equal sinks on the
  outputs, so the output CM (`vdd - I0 R3 / 2`) does not move with the swing (`2 It R3`). A copy of the bottom
  detector's chain on the la output, a two-stage error amplifier and a clamp close the loop on `vsw`.
- `cells/fogrx_bdet.spice`: divider 0.765 (differential shunt, no DC load on the ffe), input AC coupling onto a fixed
  `Vg`, a degenerated preamp (gain ~3), output AC coupling onto `Vb`, a max follower holding on 1 pF (4 uA release),
  then a 15 ns RC to `vsw`.
- `vsw` is defined at the top of both files. In short: `vsw = Vb - Vgs_f + D(0.765 Lrun)`, `D` the held peak of the
  chain, the same in both cells; the la forces `D(0.90 A) = vsw`, so `A = 0.85 Lrun` by resistor ratios, whatever
  the shape of `D` (it compresses at large levels and is soft at small ones).

### Output range (second review of the plan, case 1)

The loop follows `alpha x Lrun` from about 50 mVppd (where the clamp holds `vctl` with no data; 23 mVppd
keep-alive below that) to about 1.1 Vppd (`2 I0 R3` = 1.4 Vppd less the steering pair's residue). Checked: 85, 170,
254 and 593 mVppd out for 100, 200, 300 and 700 mVppd in, alpha 0.84 to 0.86 at tt, ss and ff (check_la); 929 and
1096 mVppd out for 1.1 and 1.3 Vppd in at tt (alpha 0.845, 0.843), 907 and 1066 at ss (0.825, 0.820), 934 and 1094
at ff (scratch cold-start runs, 8/8 pattern, 400 ns). So the asked 100 to 600 mVppd of `alpha x Lrun` is covered,
and the ~1 Vppd of case 1 of the second review of the plan too, with alpha 3 % low at ss there. The output is below the
interface's 300 to 450 mVppd window whenever `alpha x Lrun` is; that is on purpose (R2 wants the swing to follow the
level), and the samplers must resolve down to 85 mVppd (they are specified for 10 mV).

### Failures met, and their fixes

1. **Timestep too small at a PWL breakpoint** (`trouble with node vinn#branch`, the first tran of the scratch deck,
   tt). Cause: `tran 10p T 0 20p` with PWL points on a 50 ps grid; it fails even with a bare NMOS pair on the
   source, so it is the step control, not the cell. Fix: `.option method=gear` and a 25 ps maximum step in the
   bench.
2. **Detector blind at small levels**: with the first chain (divider 0.68, no preamp, W/L 2 followers) `vsw` rose
   1 mV for 100 mVppd, because two followers sharing a current hide `n Vt ln2` (weak inversion) or far more (strong
   inversion, which W=1 L=0.5 at 1 uA was). Fix: a preamp of gain ~3 in both chains and W/L 16 followers: 19 mV at
   100 mVppd.
3. **Loop never reached its range in 500 ns**: the error amplifier sat at its lower rail (0.09 V) with no data and
   integrated a few mV of error at 1 mV/ns toward the steering threshold (~0.85 V). Fix: the error amplifier
   became a degenerated pair (large error slews at 5 mV/ns, small-signal gain unchanged) and a follower from `vc`
   clamps `vctl` just below the steering threshold.
4. **Loop ringing at 300 mVppd** (swing bouncing 0.17 to 0.41 Vppd): the unity-gain frequency (~60 MHz) was
   above the held peak's own pole (`Irel / (n Vt Ch)`, ~18 MHz). Fix: Gm/Cm lowered (Cm 2 pF, degeneration) and
   `Irel/Ch` raised to 4 mV/ns in both chains; the bottom detector's attack and release now come from its 15 ns RC
   after the hold, which leaves the mean, and so the comparison, unchanged.
5. **alpha 1.01 at 700 mVppd**: the preamps compressed differently because their input CMs differ (la 1.45 V,
   ffe 1.2 to 1.4 V). Fix: AC-couple the preamp inputs onto one resistor-ratio `Vg` in both cells: alpha 0.848.
6. **alpha falling to 0.73 at 100 mVppd**: 7 mV systematic offset in the error amplifier: its PMOS input pair ran
   at 0.17 V Vsd (L=4 mirror with 0.92 V Vgs), in triode. Fix: W/L 3 mirror at L=2 (0.7 V) and W/L 8 inputs;
   offset ~1 mV: alpha 0.855 at 100 mVppd.
7. **Gain 15.9 dB (< 20)**: stage 3 at the `It` of a 300 mVppd output has ~-2.5 dB. Fix: 1.4 kohm loads on stages 1
   and 2 (11.4 dB each) and a W=30 stage-3 pair: 20.5 dB, stage bandwidths 2.7, 3.0, 6.5 GHz.

8. **alpha 1.01 to 1.06 at 100 mVppd at ss** (`CORNER=ss python3 benches/check_la.py`, first cut): the clamp on
   `vctl` (from `vc`, ~1.5 V x vdd/1.8) sat at 0.75 V at 125 C, where the steering pair already passes ~40 uA: a
   ~100 mVppd floor. Forced-`vctl` op sweeps (scratch, tt/ss/ff) put the steering threshold at 0.6 (ss) to 0.85 V
   (ff). Fix: clamp from `Vg` instead (~0.55 to 0.65 V): alpha 0.856 at ss.
9. **Ringing at ff** after the 200 -> 700 mVppd step (swing 719, 513, 635 ... mVppd, `CORNER=ff`), once the error
   amplifier's Gm was raised for ss: phase margin ~35 deg against the held peak's pole. Fix: Rz = 10 kohm in
   series with the Miller capacitor (LHP zero ~12 MHz): monotonic settling at ff, and Gm could be raised further
   (2 kohm degeneration) for the slow corner.

The runs: `CORNER=tt|ss|ff python3 benches/check_la.py` (figures in the report); scratch decks under build/ for
1 to 4 and for the threshold sweeps.

Crossed corners (issue 5), `CORNER=<crossing> python3 benches/check_la.py`, cells as they stood above:

10. **Gain 15.6 dB at ff, 125 C, 1.71 V, res low** (`ff_hot_lv`; 19.7 dB at `ss_rclow`, against >= 20 dB): stages 1
    and 2 9.4 dB each, stage 3 -3.1 dB; every stage still >= 1.5 GHz (3.4 GHz). Causes, from an operating point of
    stage 1 at each corner (scratch deck, build/laexp): the L = 0.15 pair's output resistance is 3.0 to 3.6 kohm at
    ff (8.7 kohm at ss), in parallel with a load that is 1.2 kohm at the low res corner, and hot its gm/Id falls
    from 13 to 11 /V. Fix: pairs at L = 0.17 (the 0.15 bin's ro was the loss) and 1.57 kohm loads (was 1.4):
    20.4 dB at ff_hot_lv, 21.3 dB at ss_rclow, 26.4 at tt; the price is bandwidth, stage 1 now 1.55 GHz at ss and
    1.56 at ss_cold (was 2.1), 1.83 at tt (was 2.74). Tried on the way (same scratch decks, op + ac, all seven
    corners): L = 0.18 (stage 1 1.45 GHz at ff_rchigh); wider pairs, w = 24 to 30 (1.3 GHz at ss); 1.75 kohm loads
    at L = 0.15 (+1 dB only: ro again); a constant-gm bias for the stage 1/2 tails (a beta multiplier on
    res_high_po at L = 0.15 moved its current only 17 % between ss and ff_hot_lv: 8.3 against 10.8 dB a stage).
11. **alpha 0.79 at 100 mVppd at ff_hot_lv, 0.82 at ss_rclow** (the first segment, from no data; same runs). The
    later 100 mVppd segment (after 300 mVppd) reads 0.83 / 0.83, so most of it is the loop not yet settled 700 ns
    after a start from the clamp; what remains (0.83 against 0.85 at 100 and 200 mVppd, hot and res low) is the
    error amplifier's ~1.5 mV offset (held peak against vsw over the last 64 UI) against a detector slope of only
    0.34 mV per mVppd at 100 mVppd. Not fixed: at the trained codes (200 to 300 mVppd into the la) alpha is 0.83 to
    0.85 at every corner and crossing.

### Figures (final cells, `CORNER=... python3 benches/check_la.py`)

| figure | tt | ss | ff |
|---|---|---|---|
| gain (dB), at the loop's 300 mVppd point | 20.5 | 22.0 | 23.2 |
| -3 dB bandwidth total / stage 1 / 2 / 3 (GHz) | 1.52 / 2.74 / 3.01 / 6.49 | 1.19 / 2.13 / 2.38 / 5.01 | 1.85 / 3.12 / 3.74 / 8.64 |
| out swing (mVppd) at 100 / 200 / 300 / 700 mVppd in | 84 / 169 / 254 / 594 | 86 / 168 / 254 / 589 | 85 / 170 / 255 / 593 |
| alpha over those (8/8 pattern) | 0.84 to 0.85 | 0.84 to 0.86 | 0.85 |
| alpha on PRBS7, 300 mVppd | 0.854 | 0.859 | 0.843 |
| swing with a 1.6x overshoot added / without | 1.048 | 1.033 | 1.072 |
| out CM (V), spread with swing (mV) | 1.446, 4.5 | 1.313, 13 | 1.584, 2.8 |
| swing settling after a level step (ns) | 64 to 166 | 115 to 282 | 51 to 115 |
| bdet attack 100 -> 300 / release 300 -> 100 (ns) | 52 / 65 | 72 / 83 | 39 / 50 |
| la / bdet supply (mA, ib's 50 uA each not included) | 2.54 / 0.11 | 2.48 / 0.11 | 2.56 / 0.11 |
| input capacitance a side, differential drive, 625 MHz (fF): la / bdet | 71 / 38 | 71 / 37 | 76 / 37 |

Input CM 1.2 and 1.4 V (scratch copies of the bench, tt; 1.2 V also at ss): alpha and vsw unchanged to 0.1 %.

### Figures after the crossed-corner mend (L = 0.17 pairs, 1.57 kohm loads; `CORNER=<c> python3 benches/check_la.py`)

| figure | tt | ss | ff | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|---|
| gain (dB), at the loop's 300 mVppd point | 26.4 | 24.9 | 26.4 | 30.9 | 20.4 | 21.3 | 29.3 |
| -3 dB bandwidth total / stage 1 / 2 / 3 (GHz) | 1.14 / 1.83 / 2.35 / 6.1 | 0.95 / 1.54 / 1.97 / 5.1 | 1.42 / 2.34 / 2.86 / 7.3 | 0.98 / 1.56 / 2.07 / 5.3 | 1.35 / 2.25 / 2.68 / 7.1 | 1.29 / 2.22 / 2.53 / 6.4 | 1.07 / 1.66 / 2.31 / 5.9 |
| stage gains 1 / 2 / 3 (dB) | 13.9 / 13.9 / -1.5 | 13.9 / 13.9 / -3.0 | 13.1 / 13.0 / 0.3 | 15.6 / 15.6 / -0.3 | 11.8 / 11.8 / -3.3 | 11.9 / 11.9 / -2.5 | 14.9 / 14.8 / -0.4 |
| alpha at 100 (from no data) / 100 / 200 / 300 / 700 mVppd | 0.844 / 0.845 / 0.848 / 0.849 / 0.848 | 0.808 / 0.859 / 0.843 / 0.846 / 0.841 | 0.851 / 0.851 / 0.850 / 0.849 / 0.847 | 0.857 / 0.858 / 0.852 / 0.851 / 0.848 | 0.791 / 0.827 / 0.828 / 0.839 / 0.846 | 0.819 / 0.834 / 0.842 / 0.846 / 0.847 | 0.850 / 0.852 / 0.850 / 0.849 / 0.847 |
| alpha on PRBS7, 300 mVppd; overshoot ratio | 0.857; 1.051 | 0.863; 1.035 | 0.847; 1.067 | 0.872; 1.033 | 0.832; 1.069 | 0.844; 1.072 | 0.873; 1.027 |
| out CM at 300 mVppd (V), spread (mV) | 1.445, 4 | 1.309, 13 | 1.587, 3 | 1.336, 10 | 1.389, 5 | 1.403, 12 | 1.492, 3 |
| bdet attack / release, 90 % (ns) | 52 / 64 | 72 / 83 | 38 / 49 | 59 / 72 | 49 / 59 | 47 / 57 | 60 / 74 |
| swing settling after the steps (ns) | 64 to 166 | 128 to 282 | 51 to 115 | 77 to 154 | 77 to 282 | 64 to 230 | 77 to 154 |
| la supply (mA) | 2.54 | 2.49 | 2.54 | 2.46 | 2.55 | 2.52 | 2.53 |
| bench cpu_s | 264 | 209 | 295 | 236 | 170 | 228 | 302 |

The table above this one is the first cut's. Budgets: gain >= 20 dB and each stage >= 1.5 GHz hold at all seven;
bdet release (90 %) 49 to 83 ns, inside 20 UI .. 100 ns. The total bandwidth is now 0.95 to 1.42 GHz (was 1.19 to
1.85): the price of the gain at the hot, res-low crossings.

### Open points

- From no data, the loop starts from the clamp (50 to 90 mVppd out) and reaches 90 % of its swing in 100 to
  180 ns (tt and ss, 300 and 600 mVppd, PRBS-free 8/8 pattern). A lane that checks bits 32 ns after its start sees
  the la still rising; the lane bench could start `vctl` and the hold capacitors from their characterised values, as
  it starts the ring by `.ic`.
- Output CM follows vdd: 1.31 V at ss (1.71 V), 1.58 V at ff; constant with the swing at each corner.
- The detector chains match by construction in the schematic; device mismatch (followers, preamp pairs, error
  amplifier) is not simulated here and would move alpha most at the low end (the detector's slope is smallest there).
- Loop speed at the low end (100 mVppd, ss) is set by the steering pair in weak inversion and the detector's soft
  region; 280 ns there, well inside 500 ns, but most of the window.

### alpha chosen by the model's eye sweep (design review L2, attempt 3)

Seen: with the 0.90 copy-detector divider (alpha 0.85) the boost search held at code 0 at ss and ff. The model
agrees (`model_power` on each corner's characterisation, scratch `build/alpha/sweep.py`, `CORNER=tt|ss|ff`, 06:05
to 06:18): trained code 3 at tt, 0 at ss and 0 at ff. Cause: at codes 0 to 2 the equaliser's power over the
limiter's is flat (0.97 to 1.07), so a threshold at 1.00 sits inside that flat run; which code wins there is set
by the comparator's residual offset after trim (+1.5, +1.6, +0.25 mV at tt, ss, ff), not by the eye.

The sweep, per corner: the model's eye at the ffe output at each fixed code (`train.model_eye`, 127 bits) and the
comparison per code (`train.model_power`; equaliser side = hold A + pcmp.offset - trim x trim_lsb + resid, as
train.py's power_per_code; limiter side = hold B), at alpha as characterised (0.8475 / 0.8491 / 0.8462):

| code | tt eye mV / UI | tt A / B mV (ratio) | ss eye mV / UI | ss A / B mV (ratio) | ff eye mV / UI | ff A / B mV (ratio) |
|---|---|---|---|---|---|---|
| 0 | 13.7 / 0.297 | 26.2 / 26.7 (0.981) | 15.9 / 0.328 | 14.7 / 14.6 (1.007) | 12.7 / 0.281 | 32.4 / 31.9 (1.016) |
| 1 | 54.6 / 0.625 | 29.8 / 30.7 (0.971) | 72.6 / 0.719 | 18.4 / 18.1 (1.015) | 38.2 / 0.531 | 34.3 / 32.8 (1.048) |
| 2 | 98.4 / 0.828 | 32.7 / 33.2 (0.984) | 128.7 / 0.922 | 22.3 / 20.7 (1.074) | 66.7 / 0.734 | 33.9 / 33.8 (1.002) |
| 3 | 139.7 / 0.922 | 38.9 / 34.2 (1.138) | 163.6 / 0.906 | 28.7 / 22.8 (1.256) | 96.2 / 0.859 | 37.6 / 34.6 (1.085) |
| 4 | 148.9 / 0.875 | 44.1 / 33.8 (1.305) | 167.0 / 0.828 | 34.6 / 24.8 (1.395) | 122.7 / 0.922 | 39.4 / 33.9 (1.164) |
| 5 | 138.6 / 0.766 | 50.2 / 33.1 (1.515) | 155.6 / 0.766 | 41.8 / 26.8 (1.560) | 117.4 / 0.812 | 41.0 / 30.3 (1.351) |
| 6 | 121.3 / 0.688 | 59.3 / 34.2 (1.735) | 135.6 / 0.703 | 51.6 / 29.4 (1.758) | 102.5 / 0.703 | 45.4 / 27.0 (1.683) |
| 7 | 92.6 / 0.625 | 65.4 / 34.7 (1.884) | 107.1 / 0.641 | 58.6 / 32.1 (1.827) | 78.4 / 0.641 | 48.3 / 24.8 (1.949) |

Widest eye: code 3 at tt (0.922 UI), 2 at ss (0.922 UI; code 3 0.906 UI with 27 % more height), 4 at ff (0.922 UI,
also the tallest). The factor k on the limiter's power that puts the threshold between (best - 1) and best is, from
the ratios: tt 0.984 to 1.138, ss 1.015 to 1.074, ff 1.085 to 1.164. ss's window and ff's do not overlap, so no
single alpha gives every corner its widest code. The model's hold B does not scale as alpha squared: scaling
la.alpha by sqrt(k) in a copy of the parameters (scratch `build/alpha/kscan.py`, model_power only) moved hold B by
k^0.85 (the squarer and the limiter's shape), so in k of alpha squared the windows are tt up to 1.162 (code 4
above), ss 1.088 to 1.307 for code 3, ff 1.100 to 1.194 for code 4. Chosen: the k that holds code 3 at tt and ss and
code 4 at ff (each corner's widest eye or, at ss, within 2 % of it in width and taller), at the geometric middle
of the common window 1.100 to 1.162: k = 1.13, alpha_new = 0.85 x sqrt(1.13) = 0.904, copy-detector divider
0.765 / 0.904 = 0.8466 (margin about 2.7 % of k either side). The scan confirmed: k = 1.09, 1.11, 1.13, 1.15 (ff),
1.0 to 1.13 (tt: code 3; 1.20: code 4), 1.09 to 1.20 (ss: code 3); ff code 3 at 1.09, code 4 from 1.11.

Fix: XRS1/XRS2 8.89 -> 9.45 kohm (l 7.968 -> 8.529), XRSH 160 -> 104.3 kohm (l 159.85 -> 103.90): divider 0.8466,
Thevenin still 8 kohm (Rs = 8k / r, Rsh = 16k / (1 - r); R = 994.9 ohm/um x l + 963 ohm from the lengths already in
both cells).

Checks on the changed cell (runs folders under build/alpha, SIGNOFF_DIR set only for the folder):
`CORNER=tt python3 benches/check_la.py` (06:26 to 06:30): alpha 0.896 / 0.901 / 0.898 / 0.901 / 0.901 at 100 /
300 / 100 (after 300) / 200 / 700 mVppd (8/8 pattern), 0.909 on PRBS7 at 300 mVppd; output 89.6 to 630.8 mVppd for
100 to 700 mVppd in; gain 26.85 dB at the loop's 300 mVppd point (vctl 0.944 V), stage 3 -1.0 dB, bandwidth 1.14 GHz
total; CM 1.445 V, spread 4.8 mV; la 2.54 mA; bdet attack / release 51.8 / 63.8 ns. These are the header's re-measured
figures at tt; ss and ff and the crossed corners were not re-run with check_la.

`CORNER=X python3 benches/model.py` on the changed cell:

| figure | tt (06:26 to 06:35) | ss (06:31 to 06:40) | ff (06:36 to 06:44) |
|---|---|---|---|
| locked; lock_time_us (larger of ±200 ppm) | 1; 14.32 | 1; 14.32 | 1; 14.32 |
| errors / bits_checked | 0 / 29200 | 0 / 29190 | 0 / 29190 |
| trained band, boost, icode (+200 / -200), trim | 5, 3, 135 / 134, 15 | 3, 3, 108 / 108, 15 | 7, **0**, 90 / 89, **7** |
| model eye at the ffe output after lock | 139.6 mV / 0.922 UI | 163.7 mV / 0.906 UI | 12.6 mV / 0.281 UI (code 0: closed) |
| jtol_1mhz_uipp | 6.4 (was 4.8) | 4.8 | 0 (0.1 UIpp: margin 0.008 UI) |

Before (0.90 divider, this section's runs above and the model notes): locks with 0 errors and an open eye at tt
only (ss no lock; ff locked at code 0 with an 8.6 mV / 0.27 UI eye). Now tt and ss lock with 0 errors at code 3,
each on its widest or near-widest eye: kept (commit b03124a).

Still failing, ff: training holds boost 0 because the trim search lands at 7, not at the 16 that model_power finds
on the same parameters. Seen in build/alpha/model_ff/pwr_p200.txt (and m200): in the five calibration windows
(pc_cal = 1, both phases on the la output) hold B exceeds hold A by 3.2, 11.9, 13.7, 6.7 mV and then falls 2.4 mV
below it, so the search keeps trim 7, leaving +11.4 mV on the equaliser side (about
1/3 of the power): code 0 wins whatever alpha is. Cause: the held powers of one calibration window differ by
up to 14 mV even though both phases see the same la output, and not only while the lane starts: model_power on
the same parameters (scratch, `build/alpha/ffts`) shows A / B of 44.9 / 44.2, 38.5 / 47.9, 35.3 / 49.6,
35.9 / 45.5 mV with 1 us of settling, yet lands at trim 16 (t_settle 1 us) and 15 (0.45 us) and trains code 4.
So the search reads the held power's pattern-dependent ripple (PRBS7 repeats every 102 ns against sqr.tau 48 ns
at ff) as offset, and where it lands depends on the pattern's phase against the windows. The pre-change ff run
(build/model/bench/ff, 05:16, earlier cells) shows the same spread at half the power level (2 to 7 mV) and landed
at 15. Not in this block: the fix belongs to the comparison and its search (ripple under 1 trim LSB in the cal
windows, or an average over more windows), for their owners; alpha 0.904 gives ff its widest code (4) once the
trim is right (model_power on the model bench's ff parameters, and scratch kscan at k = 1.13).

Re-run at the crossings with alpha 0.904 (issue 9; `SIGNOFF_DIR=build/lead/la/<c> CORNER=<c> python3
benches/check_la.py` on the cells of d12f314, run F's, unchanged since):

| alpha at 100 (from no data) / 100 / 200 / 300 / 700 mVppd; PRBS7 at 300 | ff_hot_lv | ss_rclow |
|---|---|---|
| | 0.833 / 0.874 / 0.879 / 0.892 / 0.899; 0.882 | 0.869 / 0.885 / 0.894 / 0.899 / 0.901; 0.896 |
| bench cpu_s | 203 | 255 |

As at 0.85, the low end reads low at the hot, res-low crossings: 0.833 from no data at 100 mVppd (8 % under
0.904, the loop not yet settled after 700 ns from the clamp, as item 11), 0.874 once settled; at the 200 to
300 mVppd the lane trains at, 0.879 to 0.899. The lane's rows are judged at tt, ss and ff, where the power
comparison holds the model's code (pdet 0 disagreements); no crossed-corner lane is run.

## The front end after the parasitics (design review B1, B16)

Commit b056c4b put junction areas (ad, as, pd, ps) on every MOS of fogrx_ffe, la, bdet, sqr, pcmp and bias. The
front end's benches were run on the cells before it (b056c4b^) and after it, on the same benches and wire loads, to
see what the junctions did. Every locked and project row of the front end holds at tt, ss and ff after it, and at
ss_cold and ff_hot_lv for the equaliser. What moved is the limiter's bandwidth: stage 1 now reaches 1.48 GHz at ss,
under the plan's 1.5 GHz a stage. A fix for it was found and withdrawn, because it flipped the model's boost
decision at tt (below).

### How the runs were made

Each run is one bench at one corner in its own folder, one ngspice thread, three runs at most at once:

    cd TREE && SIGNOFF_DIR=/tmp/fx/fe/runs/<tag>_<bench>_<corner> CORNER=<corner> python3 benches/<bench>.py

- `before`: a copy of the working tree (benches and wire loads as on d88a92f) with fogrx_ffe, la, bdet, sqr, pcmp
  and bias taken from b056c4b^ (`git show b056c4b^:cells/...`), which differ from b056c4b only in ad, as, pd, ps.
- `after`: the same tree with b056c4b's cells. The pdet runs of both took the model of 1c8379a (see failure 2).
- `final`: the working tree of 0c08f0d (the lead's fogrx_ffe with its matched halves redrawn, 5a8cb07) with this
  round's cells: fogrx_la's elements are b056c4b's, and every other change to these cells is in comments.

Run folders are /tmp/fx/fe/runs/<tag>_<bench>_<corner>: `before`, `after`, `final_la0` (the final cells) and
`final` (the final tree with the withdrawn stage-2 change of failure 4); the scratch decks named below are in
/tmp/fx/fe/scratch. The block checks' CPU seconds are the whole bench's (`/usr/bin/time`, user + sys); eq and pdet
also print their own.

### Rows of the equaliser (`benches/eq.py`)

Before -> after at each corner (one value where they agree to four digits). Rows: boost at code 0 <= 4 dB, code 7
>= 14 dB, smallest step >= 0.3 dB, idd spread <= 3 %, CM spread <= 20 mV, compression <= 1 dB.

| figure | tt | ss | ff | ss_cold | ff_hot_lv |
|---|---|---|---|---|---|
| boost_min_db | -0.4316 → -0.5341 | -0.3081 → -0.4156 | -0.4367 → -0.5 | -0.4506 → -0.5814 | -0.3462 → -0.4029 |
| boost_max_db | 18.67 → 18.58 | 19.62 → 19.48 | 17.26 → 17.21 | 18.52 → 18.41 | 18.48 → 18.41 |
| boost_step_min_db | 2.252 → 2.256 | 2.263 → 2.251 | 2.165 → 2.168 | 2.216 → 2.22 | 2.249 → 2.251 |
| idd_spread_pct | 0.1321 | 0.2838 | 0.1578 | 0.1094 | 0.3663 |
| vocm_spread_mv | 0.5124 | 1.302 | 0.5183 | 0.4446 | 1.156 |
| compression_max_db | 0.5073 → 0.5023 | 0.4917 → 0.4953 | 0.492 → 0.4866 | 0.6047 → 0.5967 | 0.3996 → 0.3989 |
| compression_lf_max_db | 0.5563 | 0.3671 → 0.3672 | 0.8212 | 0.758 | 0.4125 |
| cpu_run_s | 19 → 21 | 24 → 23 | 24 → 18 | 25 → 27 | 20 → 21 |

The junctions lower the boost by about 0.1 dB at every code and change nothing else: the rows hold at all five
corners with the margins they had. On the final tree (the redrawn ffe) the same rows are met with the same margins:

| figure | tt | ss | ff | ss_cold | ff_hot_lv |
|---|---|---|---|---|---|
| boost_min_db | -0.549 | -0.4387 | -0.5091 | -0.6014 | -0.4137 |
| boost_max_db | 18.57 | 19.47 | 17.2 | 18.39 | 18.4 |
| boost_step_min_db | 2.256 | 2.252 | 2.168 | 2.221 | 2.252 |
| idd_spread_pct | 0.1321 | 0.2838 | 0.1578 | 0.1094 | 0.3663 |
| vocm_spread_mv | 0.5124 | 1.302 | 0.5183 | 0.4446 | 1.156 |
| compression_max_db | 0.503 | 0.4962 | 0.487 | 0.598 | 0.3992 |
| cpu_run_s | 22 | 26 | 25 | 24 | 32 |

### The boost decision (`benches/pdet.py`)

| figure | tt | ss | ff |
|---|---|---|---|
| disagreements | 1 → 0 | 0 | 0 |
| trained_code | 3 → 4 | 3 | 4 |
| tr_trained_code | 4 | 3 | 4 |
| model_trim | 16 | 16 | 16 |
| trim | 16 | 16 | 16 |
| trim_lsb_mv | 1.346 | 1.118 | 1.25 |
| pwr_step_min_mv | 3.396 → 3.963 | 2.352 → 2.255 | 2.898 → 2.926 |
| diff_code2_mv | -4.901 → -5.602 | -1.05 → -1.667 | -5.47 → -5.919 |
| diff_code3_mv | -1.505 → -2.331 | 1.301 → 0.587 | -2.73 → -3.184 |
| diff_code4_mv | 2.575 → 1.796 | 4.105 → 3.365 | 0.925 → 0.543 |
| diff_code5_mv | - → 5.759 | - | 3.823 → 3.47 |
| model_margin_code2_mv | -5.899 → -5.925 | -2.876 → -2.886 | -6.136 → -6.078 |
| model_margin_code3_mv | 0.083 → -0.063 | 1.389 → 1.277 | -1.008 → -1.064 |
| model_margin_code4_mv | 5.476 → 5.21 | 5.803 → 5.586 | 3.072 → 2.97 |
| cpu_s_model | 63.8 → 59.5 | 65.7 → 62 | 69.7 → 57.9 |
| cpu_s | 383.1 → 391.9 | 398.3 → 376.7 | 417.2 → 384.5 |

The transistors' decisions did not change with the junctions: trim 16 at every corner, trained code 4 at tt, 3 at
ss, 4 at ff. The model (characterised on the same cells) decided code 3 at tt before (one disagreement) and code 4
after. Its margin at code 3 at tt is 0.08 mV either side of the threshold, where the transistors' hold difference is
-1.5 to -2.4 mV: see "The model's knife edge at tt" below.

On the final tree (the redrawn ffe, b056c4b's limiter), and with the withdrawn stage-2 change of the limiter
(failure 4), each cell final -> with the change:

| figure | tt | ss | ff |
|---|---|---|---|
| disagreements | 0 → 1 | 0 | 0 |
| trained_code | 4 → 3 | 3 | 4 |
| tr_trained_code | 4 | 3 | 4 |
| trim | 16 | 16 | 16 |
| diff_code3_mv | -2.367 → -2.372 | 0.563 → 0.523 | -3.193 → -3.074 |
| diff_code4_mv | 1.755 → 1.683 | 3.322 → 3.237 | 0.527 → 0.52 |
| model_margin_code3_mv | -0.08 → 0.084 | 1.244 → 1.241 | -1.073 → -1.014 |
| model_margin_code4_mv | 5.184 → 5.147 | 5.535 → 5.531 | 2.959 → 3.011 |
| cpu_s | 480.2 → 472.9 | 468.2 → 478.8 | 481.6 → 482 |

### The limiter and bottom detector (`benches/check_la.py`)

| figure | tt | ss | ff |
|---|---|---|---|
| la_gain_db | 26.85 → 26.87 | 25.34 → 25.35 | 26.82 |
| la_bw_ghz | 1.142 → 1.094 | 0.9555 → 0.9055 | 1.426 → 1.377 |
| stage1_gain_db | 13.94 | 13.94 | 13.07 |
| stage1_bw_ghz | 1.834 → 1.771 | 1.547 → 1.482 | 2.34 → 2.273 |
| stage2_bw_ghz | 2.322 → 2.214 | 1.95 → 1.838 | 2.823 → 2.721 |
| stage3_gain_db | -1.026 → -1.007 | -2.537 → -2.529 | 0.773 → 0.7729 |
| stage3_bw_ghz | 6.104 → 5.449 | 5.048 → 4.39 | 7.378 → 6.753 |
| la_alpha_at_100 | 0.8962 → 0.8973 | 0.8536 → 0.8527 | 0.9041 → 0.905 |
| la_alpha_at_300 | 0.9012 → 0.9015 | 0.8985 → 0.8998 | 0.9026 → 0.9027 |
| la_alpha_at_700 | 0.9011 → 0.9013 | 0.8923 → 0.8937 | 0.9009 → 0.9007 |
| la_alpha_prbs7_300 | 0.9092 → 0.9118 | 0.9143 → 0.918 | 0.8998 → 0.9006 |
| bdet_overshoot_ratio | 1.051 → 1.049 | 1.035 → 1.033 | 1.068 → 1.066 |
| la_cm_v_at_300 | 1.445 | 1.309 | 1.587 |
| la_cm_spread_mv | 4.771 → 4.763 | 14.03 → 14.04 | 3.263 → 3.269 |
| bdet_attack_ns | 51.77 → 51.83 | 71.77 → 71.98 | 37.99 |
| bdet_release_ns | 63.81 → 63.75 | 83.02 → 82.98 | 49.32 → 49.34 |
| la_idd_ma | 2.54 | 2.494 | 2.545 |
| bdet_idd_ma | 0.1118 | 0.1081 | 0.1164 |
| la_cin_ff | 77.82 → 77.65 | 75.76 → 75.51 | 77.91 → 77.82 |
| bdet_cin_ff | 37.61 → 37.66 | 37.42 → 37.47 | 37.46 → 37.49 |
| bias_ib_min_ua | 50.1 | 50.55 | 50.05 |
| bias_ib_max_ua | 50.24 | 50.72 | 50.2 |
| cpu_run_s | 207 → 219 | 197 → 214 | 208 → 212 |

Gain, alpha, swing, common mode, attack and release and supply do not move. Every node's junctions cost bandwidth:
stage 1 -2.9 to -4.2 %, stage 2 -3.6 to -5.7 %, stage 3 -8.5 to -13 %, the whole limiter -3.4 to -5.2 %. Stage 1 at
ss (1.48 GHz) is now under the plan's 1.5 GHz a stage.

At the crossings, on the final tree (`CORNER=ss_cold|ff_hot_lv python3 benches/check_la.py`), final -> with the
withdrawn stage-2 change: stage 1 holds 1.5 GHz at ss_cold by 6 MHz, and the gain at ff_hot_lv is 20.8 dB against
the plan's 20 (20.4 dB in the design notes' crossed-corner table).

| figure | ss_cold | ff_hot_lv |
|---|---|---|
| la_gain_db | 31.36 → 31 | 20.82 → 20.71 |
| la_bw_ghz | 0.9407 → 0.9775 | 1.304 → 1.346 |
| stage1_gain_db | 15.59 | 11.83 |
| stage1_bw_ghz | 1.506 → 1.685 | 2.178 → 2.405 |
| stage2_gain_db | 15.6 → 15.36 | 11.83 → 11.81 |
| stage2_bw_ghz | 1.944 → 1.902 | 2.546 → 2.499 |
| stage3_bw_ghz | 4.713 → 4.715 | 6.385 → 6.386 |
| la_alpha_at_100 | 0.9108 → 0.9112 | 0.8325 → 0.8316 |
| la_alpha_at_100b | 0.9115 → 0.9118 | 0.8756 → 0.8753 |
| la_alpha_at_300 | 0.9045 → 0.9047 | 0.8911 → 0.8919 |
| la_alpha_prbs7_300 | 0.9283 → 0.9289 | 0.8833 → 0.8834 |
| la_cm_v_at_300 | 1.336 | 1.389 |
| bdet_attack_ns | 58.64 | 48.86 → 48.88 |
| bdet_release_ns | 71.56 | 59.18 → 59.23 |
| cpu_run_s | 178 → 237 | 180 → 168 |

### The squarer and bias (`benches/check_sqr.py`)

| figure | tt | ss | ff |
|---|---|---|---|
| gain_sin_v_per_v2 | 6.938 → 6.9 | 3.391 → 3.366 | 10.17 → 10.12 |
| gain_prbs_v_per_v2 | 6.036 → 6.012 | 2.89 → 2.875 | 9.198 → 9.166 |
| sqlaw_err_max_pct | 6.254 → 6.309 | 14.85 | 3.549 → 3.599 |
| tau_ns | 60.73 → 61.03 | 51.94 → 52.28 | 54.63 → 54.86 |
| settle_1pct_ns | 267.4 → 268.7 | 221.4 → 222.9 | 243 → 244 |
| path_mismatch_pct | -0.02245 → 0.05998 | 0.5756 → 0.2964 | -0.02938 → 0.06582 |
| cal_phase_diff_mv | -0.01206 → 0.05359 | 0.2457 → 0.131 | -0.03718 → 0.07364 |
| ripple_prbs_450mvppd_mvpp | 2.187 → 2.159 | 3.967 → 3.851 | 3.021 → 3.179 |
| cin_selected_ff | 37.78 → 40.88 | 41.06 → 44.66 | 34.75 → 37.43 |
| cin_deselected_ff | 13.85 → 14.94 | 16.5 → 17.8 | 11.36 → 12.3 |
| mc_path_mismatch_sigma_pct | 0.04918 → 0.05304 | 0.05378 → 0.06173 | 0.0421 → 0.04514 |
| sqr_idd_ua | 223.1 | 221.4 | 224.6 |
| ib_min_ua | 50.1 | 50.55 | 50.05 |
| ib_max_ua | 50.24 | 50.72 | 50.2 |
| cpu_run_s | 776 → 756 | 900 → 798 | 932 → 925 |

The squarer's gain falls 0.5 to 0.7 %, its input capacitance rises 8 % (the mux switches' and pair's junctions),
and the hold's time constant rises 0.3 to 0.7 %. The paths stay matched to 0.3 % (0.06 % sigma with the kit's
mismatch). fogrx_bias's outputs do not move (50.05 to 50.72 uA over pin 0.3 to 1.2 V).

### The sampler (`benches/check_sa.py`)

| figure | tt | ss | ff |
|---|---|---|---|
| t_res_10mv_ps | 218.9 | 274.1 | 174.2 |
| t_res_100mv_ps | 177 | 222.7 | 144.3 |
| t_res_cm1v0_10mv_ps | 268.2 | 326.1 | 205.1 |
| min_input_mv | 2 | 2 | 4 |
| q_errors | 0 | 0 | 0 |
| clk_cap_ff | 8.406 | 8.312 | 8.603 |
| idd_ua | 82.12 | 80.03 | 85.49 |
| kick_diff_mv | 2.023 | 2.195 | 1.851 |
| la_cm_v | 1.431 | 1.288 | 1.588 |
| cpu_run_s | 54 → 53 | 47 → 53 | 47 → 42 |

fogrx_sa carried its junction areas before b056c4b; only the limiter's output CM, which the bench takes from an
operating point of fogrx_la, could move, and it did not. 10 mV resolves in 274 ps at ss (budget 300 ps). The bench's
`pcm` case (10 mV at 1.0 V CM, 326 ps at ss) is for the power comparator that fogrx_sa no longer is.

### Phase detector, demux and divider (`benches/check_alex.py`, `benches/check_demux.py`)

fogrx_alex, fogrx_demux and fogrx_div5 carried their junction areas before b056c4b and do not read the front end's
cells, so one run a corner stands for both states. fogrx_alex:

| figure | tt | ss | ff |
|---|---|---|---|
| checks | 412 | 412 | 412 |
| failures | 0 | 0 | 0 |
| retime_delay_max_ps | 247 | 307.7 | 200.6 |
| pd_delay_max_ps | 567 | 719.6 | 452.4 |
| lat_d0_ps | 2647 | 2708 | 2601 |
| clk_cap_ck0_ff | 10.66 | 10.55 | 10.85 |
| clk_cap_ck180_ff | 10.67 | 10.6 | 10.84 |
| clk_cap_spread_pct | 0.3381 | 1.317 | 1.232 |
| latch_hold_excursion_mv | 22.62 | 24.92 | 21.7 |
| idd_ua | 95.74 | 94.52 | 98.77 |
| cpu_run_s | 66 | 75 | 75 |

fogrx_demux and fogrx_div5:

| figure | tt | ss | ff |
|---|---|---|---|
| checks | 51 | 51 | 51 |
| failures | 0 | 0 | 0 |
| word_errors | 0 | 0 | 0 |
| start_states_failed | 0 | 0 | 0 |
| load_width_ns | 1.7 | 1.772 | 1.668 |
| wclk_duty_pct | 61.03 | 61.22 | 60.84 |
| demux_clk_to_q_ps_max | 274.9 | 347.6 | 219.8 |
| d_setup_margin_ps | 320 | 280 | 340 |
| shift_hold_margin_ps | 133.8 | 188.6 | 82.03 |
| y_droop_mv_max | 19.18 | 21.26 | 19.51 |
| y_excursion_mv_max | 118.4 | 120.9 | 120.9 |
| idd_demux_ma | 0.07369 | 0.07199 | 0.07623 |
| idd_div5_ma | 0.05178 | 0.05054 | 0.05354 |
| cpu_run_s | 149 | 137 | 141 |

### Failures met, cause and fix

1. **The model stage of pdet failed: `No module named 'scipy'`.** `CORNER=tt python3 benches/pdet.py` (before and
   after trees, 20:36): the transistor part ran (codes 0 to 7, 590 CPU-s each) and the bench exited 2, unable to
   judge. Cause: this machine's Python lacked scipy, which requirements.txt pins and model/budget.py imports (CI
   installs it with pip). Fix: `python3 -m pip install scipy==1.17.1`. The transistor figures of those runs are kept
   (`runs/*_pdetnomodel_tt`) and agree with the later runs.
2. **The model stage of pdet failed: `model_params.txt has no vco.kp_up`.** Same command at ss and ff on d88a92f's
   tree: the front end alone was characterised, but fogrx_model_pdet was built on the whole model. Fixed by the lead
   in 1c8379a (fogrx_model_fe); the runs were made again on it.
3. **check_ffe would stop on an undefined parameter.** Since d88a92f, eq.front_end writes `{wire_ffe_out}` and
   `{wire_net}`, and check_ffe's deck did not include cells/fogrx_wires.spice. Fix: the deck includes
   spice.wires(). `CORNER=tt python3 benches/check_ffe.py 3` (final tree): eye at code 3 140.5 mV by 0.922 UI, 49
   CPU-s.
4. **fogrx_la stage 1 at 1.48 GHz at ss** (`CORNER=ss python3 benches/check_la.py`, after): under the plan's 1.5 GHz
   a stage (1.55 GHz before b056c4b). Cause: stage 1's output carries stage 2's input and its own drain junctions;
   the junctions alone took 4.2 % (a copy of the cell without ad/as/pd/ps gave 1.547 GHz in the same decks). Tried
   on check_la's own dc and ac decks (scratch, `labw2.py`, vctl at each corner's 300 mVppd point): stage 1's load
   1.52 kohm (l 5.4): 1.52 GHz for -0.21 dB; stage 2's pair 18/0.17: 1.66 GHz for -0.40 dB of stage 2; stage 2's pair
   18/0.17 with its load l 5.9 (1.64 kohm): stage 1 1.64 / 1.97 / 2.53 / 1.69 / 2.41 GHz at ss / tt / ff / ss_cold /
   ff_hot_lv, stage 2 1.80 GHz at ss, gain -0.1 to -0.36 dB. The last was built and measured (`final` check_la: 1.972
   / 1.639 / 2.525 GHz stage 1, 1.137 / 0.937 / 1.426 GHz whole, alpha unchanged to 0.1 %), then withdrawn:
   `CORNER=tt python3 benches/pdet.py` on it gave 1 disagreement (model code 3, transistors 4). Not fixed; the cell
   keeps b056c4b's sizes. The change is ready (stage 2 pair 18/0.17, loads l = 5.9) once the model's decision at tt
   has margin.
5. **The model's knife edge at tt.** In every pdet run at tt the model's equaliser-minus-limiter margin at code 3 is
   within 0.09 mV of zero: +0.083 (before), -0.063 (after), +0.084 (final with the stage-2 change), -0.080 (final
   tree with b056c4b's limiter); its decision follows any change of a tenth of a millivolt.
   The transistors step past code 3 in every state, with -1.5 mV before and -2.3 to -2.4 mV after. Over the three
   corners the model reads 0.7 to 3.5 mV more equaliser power than the transistors at the trained code and the one
   below it (tt +2.5 and +3.5, ss +0.7 and +2.3, ff +2.1 and +2.5 mV at codes 3 and 4), and the transistors
   themselves hold at ss code 3 and ff code 4 by only 0.5 mV. A common shift of both sides (alpha) cannot open that:
   on the final cells the shifts at which all six decisions agree run from -0.53 to +0.08 mV, and the cells sit at
   0, 0.08 mV from the edge. This is the comparison's residual that the model leaves
   out (review B13), not a cell fault; until the model carries it, pdet_agrees at tt rests on 0.08 mV.
6. **Cell comments against their devices (B16).** The cells were read against operating points at tt, ss, ff,
   ss_cold and ff_hot_lv (scratch deck of fogrx_rxfe with no data), the kit's resistor and MIM values at each corner,
   and the bench figures above. Corrected: see "Cell text" below.

### Block checks' wire loads

The block checks now take every wire load from cells/fogrx_wires.spice (each deck includes spice.wires()):
`{wire_net}` on the limiter's outputs, vsw, pwr, the samplers' q and qb and kickback inputs, alex's inputs and
outputs, the demux's q, wclk and load, and the cost deck's nets; `{wire_ffe_out}` on the equaliser output. A
capacitor that stands for a next stage's input stays literal and is written apart from its wire: 30 fF of samplers
and squarer on the limiter's outputs, 10 fF of squarer on the ffe output, 0.61 pF of hold on pwr, 20 fF of the
logic's clock tree on wclk, 8 fF of demux load inputs, 2 fF of a sky130hd D input on each q. The values are those of
before (10, 20 fF), so no figure moves.

### Cell text (B16)

Each cell now opens with its title line and its `.subckt` line; the headers' accounts are below, corrected. What
the comments said against what the devices are (tt unless named):

| cell | comment said | device, measured |
|---|---|---|
| fogrx_bdet | the la's divider 0.90, alpha 0.85 | 0.8466, alpha 0.904 (0.90 at the check's levels) |
| fogrx_bdet | a 30 ns RC after the hold | 50 kohm x 0.31 pF = 15 ns |
| fogrx_bdet | preamp gain ~3 (header), ~3.5 and 25k/(6k + 1/gm) (devices) | 3.4 at tt, 3.3 ss, 3.4 ff |
| fogrx_bdet, la | preamp pole 40k x 40 fF = 1.6 ns, a 1-2 UI low-pass | 220 MHz at tt (0.7 ns), 180 ss, 280 ff |
| fogrx_bdet, la | release current 4 uA, 4 mV/ns | 4.75 uA, 4.7 mV/ns |
| fogrx_bdet, la | coupling losses 6 % and 7 % | 4.6 % and 4.3 % |
| fogrx_la | error amplifier 10 uA a side, slew 5 mV/ns, second stage 20 uA | 8.4 uA, 4.2 mV/ns, 16.4 to 17.4 uA |
| fogrx_la | error amplifier Gm ~60 uS linear over +-0.25 V (group), ~0.2 mS (device) | 70 uS, linear over about +-60 mV |
| fogrx_la | Rz zero ~12 MHz | 14 MHz |
| fogrx_la | stage-1 pair gm ~3 mS | 3.8 mS |
| fogrx_la | stage 3 pole with 50 fF ~5.5 GHz | 5.4 GHz at tt (4.4 ss) |
| fogrx_la | steering node st ~0.3 V | 0.18 (ss) to 0.34 V (ff) |
| fogrx_la | ffe CM 1.2 to 1.4 V; stage 2 input CM 1.38 V | 1.27 to 1.58 V; 1.17 to 1.50 V |
| fogrx_la | 5 um fingers everywhere | on the diode and the tails only |
| fogrx_la | alpha 0.84..0.86, currents 0.6 + 0.6 + 1.2 mA, 40 uA error amplifier | 0.85 to 0.92 over levels and corners; 0.59 + 0.58 + 1.20 mA; 42 uA |
| fogrx_term | head 59 ohm + body 144 ohm of each 203 ohm | heads 73 ohm, body 130 ohm |
| fogrx_term | body and heads +-14 % / +-12.5 % (87 to 116 ohm) | 101.5 / 120.0 / 85.6 ohm at tt / ss / ff, 112.6 ss_cold, 91.1 ff_hot_lv |
| fogrx_term | divider 82 uA, inside 0.1 mA | 82 / 67 / 101 uA at tt / ss / ff |
| fogrx_bias | XR0 ~2.3 kohm, drain 0.23 V below the gate | 3.35 kohm, 0.29 to 0.39 V |
| fogrx_bias | XR1 ~4.4 kohm, 0.22 V, XMP0 at Vdsat + 0.1 V | 5.54 kohm, 0.28 V (0.33 ss), Vdsat + 0.03 to 0.09 V |
| fogrx_pcmp | rlo resistor ~4.3 kohm, 1.7 mV a unit at rlo, 1.2 mV at pwr | 5.6 kohm, 2.2 mV, 1.35 mV (pdet's trim_lsb_mv; 1.12 ss, 1.25 ff) |
| fogrx_pcmp | trim range +-19 mV | +-21 mV |
| fogrx_pcmp | hold switch ~3 kohm | 7.4 kohm (8.3 ss, 7.0 ff) |
| fogrx_sqr | R_s ~14 kohm, vs ~0.35 V | 15.9 kohm, vs 0.37 to 0.47 V |
| fogrx_sqr | R_b ~600 kohm, R_m ~95 kohm, R_L ~100 kohm | 638, 100, 108 kohm |
| fogrx_sqr | mux switch ~2 kohm | 1.5 kohm (1.8 ss, 1.2 ff) |
| fogrx_sqr | pwr ~1.15 V at zero input | 1.20 V (1.30 ss, 1.10 ff) |
| fogrx_sa | the samplers and the power comparator; inputs 300 to 450 mVppd or pwr | the four samplers only; the limiter's 0.17 to 0.24 Vppd |
| fogrx_sa | input pair sigma 5.0 mV (device) and 7.6 mV (header) | 7.6 mV with the kit's short-channel factor; the cell 9.8 mV (Monte Carlo) |
| fogrx_demux | ckb drives 20 clock gates | 19 |
| fogrx_div5 | load one period + 160 ps wide | one period + 100 ps at tt (1.70 ns) |

References from comments to the design notes, the review and issues were taken out.

### The boost decision on the extracted equaliser after the junction areas (lead's runs)

**pdet disagrees at ss and ff** (`signoff sim signoff/fogrx.toml pdet --corner X` on 4106842's tree, the extracted
equaliser): 0 / 1 / 1 disagreements at tt / ss / ff, and 1 at each crossing. The model's margin (equaliser power
over the limiter's, after the trim) against the transistors' hold difference, mV, at ff: code 2 -6.15 / -6.15, code 3
-1.16 / -3.66, code 4 +2.91 / +0.04, code 5 +6.54 / +3.02; at ss: code 3 +0.64 / -0.09, code 4 +4.70 / +2.28. The
model reads the equaliser's power up to 3.5 mV high, more at higher codes, and at the model's trained code the
transistors sit within 0.1 mV of their threshold, where their comparator steps on. What was ruled out:

1. The squarer's common mode. The characterisation put the squarer's equaliser path (and the limiter's input) at
   vdd - 0.38 V, 65 to 70 mV off the equaliser's measured output CM at ss and ff. Both now take the eq bench's
   measured CM (commit 4106842). The model's margins moved by 0.01 mV.
2. The squarer's bandwidth. Its deck at ff with 156.25, 625 and 1250 MHz sines (the characterisation's sqr deck,
   25 ps step): limiter-path step 78.9 / 78.3 / 76.2 mV, equaliser-path step 78.2 / 77.3 / 75.4 mV. 1 % at 625 MHz
   and 3.5 % at 1.25 GHz: too little for 7 to 9 % of power.
3. The pads' loading by the boost code. The channel's pulse at the pads with the equaliser at codes 0, 5 and 7 (the
   characterisation's chan deck, ff): peaks 136.12 / 136.14 / 136.14 mV, at most 0.02 mV apart.
4. The redrawing (B3). The first drawing's extraction (layout of 1c8379a, everything else as 1dfafe3 with the CM
   change) gave the same disagreement at ff (+0.06 mV at code 4). The equaliser's schematic agrees at ff (+0.53 mV
   at code 4, `signoff sim ... pdet --corner ff --schematic`).

Where the difference lies (run I, the pdet bench at ff: the transistors' holds over their pedestals against the
model's holds, fogrx_model_fe's pwr file in the bench's model folder): from code 2 to code 5 the equaliser's power
rises 10.6 mV on transistors (33.5 to 44.1) and 11.1 mV in the model (30.1 to 41.2), but the limiter's power rises
1.5 mV on transistors (38.4 to 39.8) and falls 1.6 mV in the model (36.5 to 34.9). The model's limiter swing follows
the bottom detector's long-run level down as the equaliser's DC gain falls with the code; the transistors' limiter
power does not. The limiter's swing loop and the bottom detector on boosted data are where the model is to be mended.

**The error split into its parts** (attempt 4, docs/attempts/pdet_agrees.md; `python3
docs/attempts/scripts/pdet_decompose.py` on run I's pdet folders). The model's comparison equations evaluated on
the transistors' own equaliser and limiter outputs land within 0.05 to 0.5 mV of the transistors' holds (1.1 mV at
one code); the model's limiter equations, run on the transistors' equaliser output, add 2 to 4.5 mV at codes 3 to 5;
the model's channel and equaliser 0.3 to 0.6 mV. The model's swing loop passes the detectors' ripple with the PRBS7
pattern (a 9.5 ns pole behind readings that ripple 14 to 26 mV peak to peak at ff), so its swing moves up to 39 mV
within a window at code 0, while the transistors' limiter holds its amplitude and overshoots at each transition.
Reading the limiter's own copy at its hold, and modelling both detectors as weak-inversion max followers (reading
nVt ln cosh(G x / nVt), G 0.91 and nVt 38 mV at ff from vsw against a square wave's amplitude), reshaped the errors
and did not reduce them.

Open (signoff/pending, `fogrx:spec:pdet_agrees`), out of reach at ss and ff on this design: at the model's trained
code the transistors sit at −0.09 mV (ss) and +0.04 mV (ff, their comparator deciding 0), and the comparison's
equations on those very waveforms read +0.04 and +0.21 mV; the bench's own hold difference moves 0.35 mV with its
step. The limiter's swing equations are left to the training issue, whose boost decision at ff_hot_lv rests on the
same swing.

## The cells' design accounts (moved from the cell headers)

Each cell file now opens with its title line and its `.subckt` line, and the reasons for sizes stay beside the
devices. The longer accounts that headed the cells follow here, corrected where they no longer matched the devices
(corrections are listed under "Cell text" above).

### fogrx_la and fogrx_bdet

The limiter has two fixed resistor-loaded NMOS stages (13.9 dB each at tt) and a third stage whose 1.2 mA tail is
steered, at constant total current, between its switching pair and two equal current sinks on its own outputs. Its
differential swing (2 It R3) changes while its output common mode (vdd - I0 R3 / 2, 1.45 V at tt) does not. A loop
sets the steering so that a detector on the limiter's own output, a copy of the bottom detector's chain, equals
`vsw`.

`vsw` is private between the two cells:

    vsw = Vb - Vgs_f + D(r Lrun)

`Lrun` is the equaliser output's long-run differential level (the flat level after a run of equal bits) and `r` =
0.765 is the bottom detector's input divider. `D(x)` is the held peak, per side, of one detector chain: the divider
with the preamp's output pole (220 MHz at tt) as a low-pass of about one UI, AC coupling onto `Vg`, a preamp of gain
6.0 (4.45 kohm degeneration; 3.4 at 12 kohm before f73106b) at that fixed DC point, AC coupling onto `Vb`, and a max follower holding on 1 pF. `D` is monotonic and
compresses at large levels. `Vb` = vdd 50/90 (1.00 V at 1.8 V) and `Vg` = vdd 65/90 come from resistor chains of the
same ratios in both cells, and `Vgs_f` is the followers' gate-source voltage at the 7.6 uA release current (same
devices and current in both; 4.8 uA before f73106b). The limiter drives the same chain on its own output through a divider of 0.8466, so
`D(0.8466 A) = D(0.765 Lrun)` and its output swing is `A = 0.904 Lrun` whatever the shape of `D`; neither cell's
common mode enters. `vsw` rises with the level: about 0.31 V with no data, 0.33 V at 100 mVppd, 0.41 V at 300 and
0.58 V at 700 (tt).

alpha = 0.904 (it was 0.85 with a 0.90 divider) was chosen by the model's eye sweep over the boost codes (design
notes, "alpha chosen by the model's eye sweep"). The divider keeps an 8 kohm Thevenin resistance in both cells:
`Rs = 8k / r`, `Rsh = 16k / (1 - r)`, with R = 994.9 ohm/um l + 963 ohm for res_high_po_0p35 at tt.

The bottom detector sees the long-run level and not the equaliser's overshoot in three ways. The divider carries no
common-mode current (the shunt is across the pair), so the ffe sees 89 kohm differential and no DC load, and with
the preamp's output pole the chain low-passes at about one UI: a short overshoot is averaged away while a run of
four or more equal bits reaches its level. The input coupling onto `Vg` (0.75 MHz corner) puts the preamp at the
same DC point as the limiter's copy, so both compress alike; the output coupling onto `Vb` makes the reference a
resistor ratio of vdd. Two followers with a common source hold `max(ap, an)` on 1 pF, so the held peak is the level
of the long runs and not the average over short ones. Release is 7.4 mV/ns (7.6 uA on 1.02 pF, raised with the preamp's gain so that the droop referred to the chain's
input stays where it was); a 15 ns RC then
sets attack and release toward `vsw`. The RC passes the mean unchanged, so the limiter's copy, which has none,
still compares like with like.

The limiter's loop is referenced to its output's own common mode (the copy detector is AC-coupled), so neither the
limiter's CM (1.45 V) nor the ffe's (1.27 to 1.58 V over the corners) enters the comparison. A two-stage error
amplifier (a PMOS lvt pair with light degeneration, Gm 70 uS at tt and linear to about +-60 mV; larger errors slew
at 8.4 uA / 2 pF = 4.2 mV/ns) integrates `pk - vsw` on its Miller capacitor into `vctl`. The steering pair moves It
from the 19 uA keep-alive (a 22 mVppd floor) to about I0, so the output follows alpha Lrun from about 50 mVppd
(where the clamp holds `vctl` with no data) to about 1.1 Vppd. A follower from `Vg` clamps `vctl` below the
steering threshold, so with no data the loop waits there instead of at the rail and starts in its linear range.

Supply at tt: 0.59 + 0.58 + 1.20 mA of stages with 19 uA of keep-alive, the 50 uA ib diode, 37 uA of preamp, 42 uA
of error amplifier, 20 uA of references and 8 uA of release: 2.54 mA (budget 4.5 mA). The bottom detector draws 0.115
mA: the 50 uA diode, 37 uA of preamp, 20 uA of references and 7.6 uA of release (budget 0.2 mA).

### fogrx_sqr

One squaring circuit is time-shared between the equaliser output (path a) and the limiter output (path b) within each
500 ns window. `pwr = V(rlo) + R_L (I_fix + (I_pair - I_rep) / 2)` rises with the mean square of the selected
input's differential voltage `vd`. The low-pass is `R_L || ro` with `C_L` here and the hold capacitor that
fogrx_pcmp joins to `pwr` in each phase. `rlo` is the load's return, which fogrx_pcmp holds at its trim level (a
low-impedance node at about 0.09 V). The squarer sees path b when `pc_sel = 1` or `pc_cal = 1`, else path a.

Each of the four inputs goes through its own 2.9 pF MIM capacitor onto its own gate node, every one biased from the
same `vb` through an equal 640 kohm, so both paths sit at `vb` with no differential DC: the mux after the coupling
never steps the squarer's common mode, and the deselected source keeps its own DC. The mux is PMOS lvt switches at
`vb` (1.26 to 1.38 V over the corners), where an NMOS switch would have only about 0.5 V of gate drive less its
body-raised threshold; each is 1.5 kohm at tt against about 16 fF of gate and junction, the same pole on both paths.

The pair XM1/XM2 and the replica XM3 (its gate at the mean of gp and gn through 100 kohm, two units equal to the
pair) share one source `vs` and one 75 uA tail. With `a = V(gate CM) - vs - Vt`, `I_pair = 2k a^2 + k vd^2 / 2` and
`I_rep = 2k a^2`, so `I_pair - I_rep = k vd^2 / 2` whatever `a` is. Unit-device mirrors form the difference: the
pair's load (2 units) into XPO (1 unit) sources `I_pair / 2` into `pwr`; the replica's load (2 units) into XPQ (1
unit) and the NMOS mirror XNR/XNS sink `I_rep / 2`; XPF adds `I_fix` (11.5 uA at tt, `pwr` at 1.20 V with no input).
One squarer for both powers: its pedestal, its gain and its pair's offset (which adds `Vos^2` to both) cancel in the
comparison. What differs between the paths is only the coupling capacitors' ratio to the gate load (below 1 %,
matched MIM) and the switches' resistance.

### fogrx_pcmp

Hold A (`ha`) joins `pwr` while `pc_sel = 0`, hold B (`hb`) while `pc_sel = 1`; each keeps its value through the
other phase. Each hold capacitor is the squarer's low-pass capacitor while it tracks, and it starts each phase from
its own phase's value of the window before (adjacent codes differ by a few mV), so a 248 ns phase settles to about
1 % of that small change rather than of the step between the two powers.

The comparator is a StrongARM of its own on the two holds, clocked by `pcmp_ck` through two inverters; `q = 1` when
`ha > hb` (the equaliser's power wins), held by a NOR SR latch behind two low-threshold inverters until the next
decision. It is not fogrx_sa: that cell's 6/0.15 pair (9.8 mV offset sigma) would need a 2.4 mV trim step for its
range, and its SR latch loads its outputs by state (1 to 3 mV of hysteresis); with fogrx_sa the trimmed comparison
kept 0.5 to 3.5 mV of residual. Here a 6/0.5 pair (Pelgrom estimate 2.7 mV sigma) and 3/0.5 latch nfets (about
1.9 mV at the input), with inverters between the regenerating nodes and the latch so their loads do not depend on
the state. It has 8 ns to decide, so speed was not sized for.

The trim is a current DAC into `rlo` (5.6 kohm to vss under the squarer's load), so it moves `pwr` by about 0.6 of
`rlo`'s step (R_L against the mirrors' ro at `pwr`) in the phase it flows in. Phase A steers `31 - trim` units into
`rlo` (bit k's 2^k units when `trim_k = 0`), phase B a fixed 16. Hold A - hold B = signal + offsets +
`(15 - trim) u R`: one LSB is 1.35 mV at `pwr` at tt (u = 0.39 uA), the range -16 to +15 LSB (about +-21 mV). A
higher code lowers hold A against hold B. Every fixed asymmetry of the hold-and-compare path (comparator offset,
switch charge, the DAC's centre) is inside what the trim search (`pc_cal = 1`: the same signal in both phases)
cancels. Each source always flows, into `rlo` or into vss, so the mirror's gate line never kicks.

Bias: `ib` is fogrx_bias's `ib_sqr1` (the second squarer's output, no longer needed there): 50 uA, then 6.25 uA into
the PMOS unit mirror, u = 0.39 uA a finger. Supply: 50 + 6.25 + 47 u = 75 uA.

### fogrx_bias

The cell takes 100 uA from the chip reference into `iref` (an NMOS diode), mirrors 50 uA into a PMOS self-biased
cascode reference, and sources 50 uA from each of six PMOS cascode outputs, which the blocks sink into their own
NMOS diodes (pin 0.73 to 0.76 V at tt, ss and ff). Supply: 100 uA (iref) + 50 uA (the PMOS reference) + 6 x 50 uA =
450 uA, inside the 0.5 mA budget.

XMN0's drain sits below its gate by the drop on XR0 (0.29 to 0.39 V), so its Vds (0.27 to 0.41 V) is near XMN1's
(`na`, 0.39 to 0.44 V at tt, ss and ff; 0.19 V at ss_cold): with the diode at full Vgs the copy read 46.4 uA at ss
and -40 C. In the self-biased cascode the reference current drops 0.28 V (tt) across XR1, which holds the mirror
devices' Vsd at Vdsat + 0.03 to 0.09 V over the five corners, so the outputs keep their cascode down to a small Vsd
and copy the reference's Vsd exactly.

### fogrx_term

Each leg is four res_high_po_5p73 in parallel (l = 2.3 um: 203 ohm each at tt, 73 ohm of it the poly heads): 50.8
ohm a side. Measured with the resistor's temperature coefficient (a scratch deck: one operating point and a 1 MHz ac
point a corner): 101.5 ohm differential at tt, 120.0 at ss (125 C, res high), 85.6 at ff (-40 C, res low), 112.6 at
ss_cold and 91.1 at ff_hot_lv. The common mode is 0.80 vdd (1.44 V at tt, 1.37 at ss, 1.51 at ff) from a res_high_po
divider decoupled by 1.6 pF of MIM (a 28 MHz corner), chosen so the ffe's input pairs keep their tails above the
DAC's compliance at code 0 while their drains stay out of triode. The divider draws 82 uA at tt, 67 at ss and 101 at
ff (budget 0.1 mA). The channel is AC-coupled in the lane, so the pads sit at the common mode.

### fogrx_sa

A StrongARM latch and an SR latch, untrimmed: the four data and edge samplers on the limiter output (the power
comparison has its own comparator in fogrx_pcmp). While clk is low, om, op, sp and sn are precharged to vdd and the
SR latch holds q and qb. When clk rises the tail turns on, the input pair discharges sp and sn at rates set by inp
and inn, and the cross-coupled NMOS and PMOS pairs regenerate om and op to the rails; om falls when inp > inn, which
sets q = 1 (qb = !q, CMOS levels). The input is the limiter output at its common mode (1.29 V at ss to 1.59 V at ff)
and its swing (0.17 to 0.24 Vppd at the trained codes). q drives one gate in fogrx_alex and its wire; qb is a spare
with the same drive, left open in the lane.

The SR latch sets q directly from om through a pfet and resets it through r = !op and an nfet; qb is the mirror.
om and op each drive one pfet and one inverter, loads that do not follow the latch's state (a NAND latch on om and
op showed hysteresis: its stacked nfet's gate capacitance follows q). Two weak inverters keep q and qb while om =
op = 1. One stage from om to q (rising) and two from op to q (falling): a latch on internal nodes with output
inverters was about 85 ps slower at ss. The cost: while om and op dip together (to about 0.9 V at ff) both set pfets
conduct and the latch state loads om and op unequally, a hysteresis toward the previous decision of about 0.5 to 1
mV at ss, 1 to 2 mV at tt and 2 to 3 mV at ff.

Offset: the kit's sw_mm_vth0 (3.36 mV um for the nfet) with the model's short-channel factors (1.5 for 6/0.15, 1.6
for 4/0.15) gives 7.6 mV for the input pair; the latch nfets (9.7 mV) reach the input at about half (a 10 mV gate
shift moved the trip point 5 mV), 4.9 mV; the latch pfets and the SR latch moved it less than 1 mV. Measured: 9.8 mV
sigma at tt (`CORNER=tt python3 benches/check_sa.py --mc 30`, design notes of the sampler).

### fogrx_alex

A half-rate Alexander (bang-bang) phase detector with retiming, CMOS on the kit's 1.8 V devices. Its inputs are the
four sampler outputs d0 (ck0), e0 (ck90), d1 (ck180) and e1 (ck270), each valid about 0.3 ns after its clock's
rising edge and held for one period; in each 2-UI period the time order is d0, e0, d1, e1.

The latches are clocked CMOS (C2MOS), each a clocked inverter with its clock devices next to the output, clocked by
the pair ck0 and ck180 (each the other's complement, so no clock inverters). A latch "on ck0" is transparent while
ck0 is high (nfet gate ck0, pfet gate ck180), one "on ck180" while ck180 is high. Between latches on opposite phases
C2MOS needs no clock non-overlap: in an overlap only pull-ups (both low) or only pull-downs (both high) conduct, and
a change through one inverting latch needs the other kind. For period k, with ck0 rising at 0 ns:

    d0 -> inv -> a1m (on ck0, shut at 0.8) -> a1s (on ck180) -> a2m (on ck0, shut at 2.4) -> ra (on ck180)
    e0 -> bm (on ck180, shut at 1.6) -> bx (on ck0) -> rb (on ck180)
    d1 -> cm (on ck180, shut at 1.6) -> cx (on ck0) -> rc (on ck180)
    e1 -> inv -> dm (on ck0, shut at 2.4) -> rd (on ck180)

Each sample is taken in the middle of its valid window (d0 at 0.8 ns, e0 and d1 at 1.6, e1 at 2.4: at least 0.35 ns
after it settles and 0.5 ns before it changes, for sampler outputs 0.12 to 0.45 ns after their clocks). The output
latches ra, rb, rc and rd open together at the ck180 edge at 2.4 ns, so do0, eo0, do1 and eo1 change together just
after it and hold until 4.0 ns, stable across the ckw (= ck0) edge at 3.2 ns where the demuxes take them. a1s takes
d0(k+1) at the same edge, the next period's first sample for edge 1's rule. Every latch node is dynamic and
rewritten each 0.8 ns half-period.

The phase detector works on the output latches (A = d0(k), B = e0(k), C = d1(k), D = e1(k), N = d0(k+1)):

    up0 = (B = C != A)   edge 0 late        dn0 = (A = B != C)   edge 0 early
    up1 = (D = N != C)   edge 1 late        dn1 = (C = D != N)   edge 1 early
    up = pd_en (up0 | up1),  dn = pd_en (dn0 | dn1)   (up and dn both high cancel in the VCO)

Each output latch holds the complement (ra = !A, rb = !B, rc = !C, rd = !D, a1s = !N) and its driver the true value
(do0 = A, eo0 = B, do1 = C, eo1 = D, nn = N), so each vote is one complex gate on both literals. Every latch puts
the same clock width on its nfet phase and its pfet phase, so ck0 and ck180 carry equal clock gate by construction
(10.5 um each). With the charge each draws through its switching drains, ck180 carried 7.7 fF a rising edge against
6.2 on ck0 before the dummies (check_alex, tt); ck0 now has 1.56 um of dummy gate, and ck90 and ck270, which clock
nothing here, 9.1 um each (check_alex prints clk_cap_*).

### fogrx_demux

A 1:5 demultiplexer of one retimed sample stream (d0, d1, e0 or e1) into five bits of the word: a 5-bit shift
register on the ck rising edge (d enters at stage 4; after five clocks stage 0 holds the oldest bit) and a 5-bit
parallel register q0..q4 that takes the shift register's content on the ck rising edge where load = 1 (q[k] <= load ?
s[k] : q[k]), so q changes only once a word, just after that edge.

The flops are clocked-CMOS master-slave flops (132 transistors against the 188 of static transmission-gate flops
with keepers; 138 since the word register is fed from the slaves). Each latch is a clocked inverter with its clock
devices next to the output, so a shut latch's output sees no data-gate switching: the master is transparent while ck
is low (pfet gate ck, nfet gate ckb), the slave while ck is high. The shift register's masters are m[k] = !s[k+1]
(m4 = !d) and its slaves s[k]. Each bit of the parallel register is a recirculating flop whose master is a clocked
mux-inverter, pm[k] = !(load ? a[k] : y[k]) while ck is low, with a[k] = sb[k] = !s[k] from a static inverter on the
shift slave; its slave is y[k] = !pm[k] while ck is high, and q[k] = !y[k]. s[k] settles just after the ck rising
edge before the word edge, so a[k] is valid through the whole low half-period and pm has that half-period to settle
alone. (With a[k] = m[k-1], a shift master that only follows s[k] once ck falls, two latches had to settle in one
low half-period, and at ss in the lane, on ckw's 59 % duty and 300 ps edges, pm missed rising ones.) When a[k]
changes after the word edge the master is shut, and it opens again only after load has fallen; every input is a
gate, so no pass device shares a held node with another (a transmission-gate mux from the slaves shared the shifted
bit into y when load fell).

Every latch node is rewritten each ck period and floats for one half-period (0.8 ns) at most; check_demux measures
the word's nodes y against leakage and clock coupling. ck itself is the true rail and one shared inverter makes ckb;
the first master has its own, so its nfet shuts about 15 ps after ck. Pull-ups are pfets of 0.84 um (0.42 um pfets
took about 0.4 ns to swing a master at tt). The first master, which takes d about 0.45 ns before the edge, is a
transmission gate and an inverter (setup at ss_cold). The shift slaves' nfets are L = 0.4 um, so a slave falls at
least 50 ps after the next master's hold (ff).

Ports: d (CMOS, changes about 0.35 ns after ck falls), ck (ckw, 625 MHz), load (from fogrx_div5, high for the ck
period before the word edge), q0..q4 (q0 oldest; each drives a sky130hd flop D input, about 2 fF, and its wire).

### fogrx_div5

A divide-by-5 of ckw (625 MHz) into the 125 MHz word clock wclk (60 % duty) and the load strobe. The state is a
3-bit shift register a <= b <= c <= f(a, b, c) with f = !(b (a | !c)); its cycle, as abc after successive ck rising
edges, is 001 -> 011 -> 111 -> 110 -> 100 -> 001 (c runs 0 0 1 1 1). It starts by itself with no reset pin and has
no lock-up state: the three states off the cycle enter it in one clock (000 -> 001, 010 -> 100, 101 -> 011), and
any power-up content of the latches becomes one of the eight states at the first clock, so the divider is on its
cycle after at most two ck edges.

load = a b c (state 111 only) is high for one ck period in five, set just after the edge that enters 111 and cleared
just after the next edge, the edge at which the demuxes take the word. It is decoded, not registered, as load = !(!a
| !(b c)): on the cycle no edge moves two of its inputs in opposite directions while the third is high (100 -> 001
moves a and c, but b = 0 holds it), so it cannot glitch; it is one period and 100 ps wide at tt (1.70 ns). wclk = c
rises on the edge that enters 001, two ck periods after the word edge, so the words are stable across the wclk
rising edge by about two ck periods either side.

The flops are clocked-CMOS master-slave flops (54 transistors against 84), every node rewritten each ck
half-period. A C2MOS slave's node rises only after ckb falls (its pull-up is gated by ckb) but falls on ck itself,
so the two outputs that must follow the ck edge fast (wclk rising as c rises, load rising as a rises) are taken from
second slaves that hold the complements, cs = !c and as = !a, and fall on ck. A first cut with wclk and load from the
true slaves moved them 449 and 379 ps after ck at tt. ck is the true clock rail and one inverter makes ckb.

## fogrx_sqr and fogrx_bias: design notes

Runs: `CORNER=tt python3 benches/check_sqr.py` (and ss, ff); scratch studies named below were one-off decks on the
same header and cells.

### fogrx_bias

- First cut (NMOS mirror L = 2 um, PMOS mirror w=40 l=1): outputs 48.0 uA at tt (-3.9%). Cause: the PMOS
  threshold is ~1.0 V here, so the PMOS reference's gate sat at 0.62 V and the NMOS copy XMN1 at Vds 0.30 V against
  its diode's 0.75 V, near the edge of saturation. Fix: PMOS mirror widened to w=80 (Vdsat 0.13 V, gate 0.68 V),
  NMOS mirror at L = 4 um for output resistance: 49.0 uA at tt, 48.8 at ss, 49.1 at ff, flat to 0.1% over pin
  0.3 to 1.2 V (check_sqr, bias deck, all three corners).
- **Outputs 46.4 uA (-7 %) at ss, -40 C, 1.71 V** (crossed corners, issue 5; scratch deck `build/crossed/bc/bc.py
  ss_cold`: the six outputs into 0.3, 0.75 and 1.2 V, iref 100 uA ideal; 48.9 to 49.5 uA at the other three
  crossings). Cause: cold and slow, the PMOS reference's gate fell to 0.48 V, XR1's 0.32 V drop left na at 0.16 V,
  and XMN1 (Vdsat 0.145 V) sat at the edge of saturation 0.6 V below its diode's Vds. Fix: NMOS mirror at twice the
  width (Vdsat 0.10 V there), XR1 5.2 -> 4.4 kOhm, and the diode's drain put 0.23 V below its gate by XR0 (2.3 kOhm)
  so XMN0 and XMN1 see similar Vds: 48.8 to 50.7 uA over pin 0.3 to 1.2 V at tt, ss, ff and the four crossings
  (same deck; the deck is now check_la's fourth, `bias_ib_min_ua` / `bias_ib_max_ua`: tt 50.10 / 50.24, ss 50.55 /
  50.72, ff 50.05 / 50.20, ss_cold 48.83 / 48.92, ff_hot_lv 50.43 / 50.74, ss_rclow 50.01 / 50.49, ff_rchigh
  50.19 / 50.26). A 4 kOhm XR0 was tried first: it drove XMN0 into triode at ss (71.6 uA).
- fogrx_ckbuf (the VCO worker's cell, measured only, same scratch deck: ring-like 0-to-vdd trapezoids with 250 ps
  edges at 625 MHz, 95 fF load for a sampler phase, 140 fF for ckw): delay in-crossing to out 50 % / duty of a
  sampler phase 268 ps / 48.4 % (tt), 352 / 46.4 (ss_cold), 240 / 49.7 (ff_hot_lv), 311 / 50.2 (ss_rclow), 228 /
  47.8 (ff_rchigh); ckw 307 / 47.8 (tt) to 406 / 44.9 (ss_cold). The four phases are equal buffers, so the delay
  spread moves all phases alike; the duty at ss_cold is 3.6 points from 50 %.

### fogrx_sqr

1. Grounded-source pair (XM1/XM2 to vss) + half-size replica on the gate mean + fixed I0 (first commit).
   Gain 5.8 V/V^2 and steady-state CM sensitivity 0 (AC coupling), but a -100 mV CM step moved pwr by +94 mV
   (144% of the 300 mVppd power term) and still 69 mV 500 ns later (check_sqr, tt). Cause: the pedestal
   (100 uA) moves ~55% with 100 mV at the gates and was cancelled only through mirrors at different Vds; and the
   CM path of the coupling network (R_b/2 x 2 C_c) was 500 ns. Fix: pair and replica share one tail, so the
   gate CM only moves their common source.
2. Shared tail with a fixed pedestal subtraction (I_pair - I_sub): static CM sensitivity ~6 mV per 100 mV
   (DC study: caps shorted, gates driven, tt). Cause: the tail's ro (V_S follows the gate CM); L = 8 or 16 um and
   a cascode with an ideal gate (V_S only ~0.4 V) did not help enough. Fix: output I_pair - I_rep (the replica is
   the same devices on the gate mean), in which the tail current itself cancels.
3. Same, replica drawn as one multi-finger device (w=12 nf=6) against pair devices w=2 nf=1: residual
   3.4 mV per 100 mV. Cause: the kit model's threshold terms use the total width (delvto has 1/w terms), so a
   "3x" device is not three pair devices. Fix: every ratioed device pair is built from identical unit
   instances (pair/replica units, PMOS load units): residual 0.2 mV per 100 mV at zero input (DC study, tt).
4. Bin failure: nfet w=4 l=1 nf=2 (2 um fingers at L = 1) aborts with "Dsub = -0.197 is negative" (BSIM4
   parameter check), w=4 l=0.9 nf=2 too. Use 3 um or wider fingers at L = 1, or L = 0.5.
5. Fast CM step still gave a -186 mV, then -31 mV peak (1 ns edge, 100 mV; a 20 ns ramp gave nearly the same).
   Cause: the replica gate gcm lags the gates by (R_m/2) C(gcm); the split then moves. Fixes, each run at tt:
   gate units L = 1 -> 0.5 um (gate area /4), R_m 500 -> 95 kOhm with C_c 1 -> 2.9 pF (same diff corner),
   replica 6 -> 2 units (I_pair - I_rep needs no more): -7 mV per 100 mV step, 8% of the power term.
6. tau came out 50 ns with C_L 0.67 pF: the mirrors' ro is in parallel with R_L (R_eff ~ 70 kOhm). C_L raised
   to 1.1 pF: tau 79 ns at tt.
7. Not fixed: random mismatch. check_sqr's mc deck (12 instances, kit mismatch switch on, fixed seed) gives
   sigma(pwr0) ~ 65 mV at tt and a gain sigma of ~4%: two instances differ by ~34% of the la power term
   (375 mVppd) per sigma, against a design-review budget of 1/3 of an adjacent-code step (a few % of power).
   Cause: the output is a small difference of two 18.75 uA pedestals (plus I_fix) into ~100 kOhm; the
   signal/pedestal ratio of a square-law pair is vd^2 / (4 Vov^2) ~ 0.3 at the la level, so any device mismatch
   of sigma_rel shows as ~sigma_rel / 0.3 of power. Four times the pair/replica area only took the DC-study
   sigma from 88 to 69 mV (the mirrors and I_fix carry the rest). Area cannot close a 10x gap; the comparison
   needs offset and gain cancellation (see the report: chopping the two squarers, or a trim of I_fix set by
   the sequencer with both squarers on the same signal).

### The time-shared comparison (fogrx_sqr second cut, fogrx_pcmp)

Architecture way (a): one squarer, its input switched between the ffe output (phase A) and the la output (phase B)
after the AC coupling (each input keeps its own 2.9 pF caps and its own R_b to the one vb, so switching never steps
the squarer's common mode); fogrx_pcmp holds each phase's pwr on a 0.6 pF capacitor that is also the low-pass
capacitor while it tracks (so each hold starts a phase from its own value one window earlier, a few mV away, not
from the other phase's), a 5-bit current DAC into the squarer's load return rlo (phase A: 31 - trim units, phase B:
16; a higher code lowers hold A) and fogrx_sa on the two holds. fogrx_bias's spare output (ib_sqr1) biases the DAC.

8. **NMOS mux switches nearly off.** Operating point of sqr + pcmp + bias (scratch deck, tt): vb = 1.31 V, not the
   ~0.95 V the first cut's comment implied (Vgs of the 2/0.5 replica ~0.96 V over 0.35 V of R_s). An NMOS lvt
   switch there has 0.5 V of gate drive less a body-raised Vt. Fix: PMOS lvt switches (gate at vss when on, Vsg
   ~1.3 V). The first PMOS try at l=0.15 stopped with 'could not find a valid modelname': the kit's pfet_01v8_lvt
   starts at L = 0.35 um (w=4 l=0.35: ~2 kOhm, a ~25 ps pole on both paths alike).
9. **Trim step smaller than sized.** Same deck: 16 units moved rlo by 47 mV but pwr by 29 mV (0.62): the mirrors'
   ro at pwr form a divider with R_L. Fix: R_rlo 6.4 -> 8.6 kOhm for ~2.4 mV a code at pwr (range about -38 to
   +36 mV against fogrx_sa's 9.8 mV offset sigma).
10. **'Timestep too small' on a TX edge** (pdet deck at tt, 101.475 ns; at 10 ps maximum step at 551 ns). Bisected
   (scratch decks, tt): it stays with the channel replaced by 1 ohm, with the ffe alone, and even in a deck of bias +
   fogrx_pcmp with the PRBS source left unconnected (it only adds breakpoints), with gear or trap, KLU or not, and
   with trtol, chgtol, gmin, itl4, minbreak changed; it goes with a 15, 19 or 25 ps maximum step. Cause: landing on
   a breakpoint of the TX's 25 ps grid of edge times with 20 ps steps (a step-arithmetic coincidence, not the
   circuit). Fix: pdet and pdet_mc run at a 19 ps maximum step. The lane's 20 ps may meet the same (the ss stop of
   the lane notes, item 5, named a static source's branch too).
11. **Others' cells mid-edit.** The first pdet deck stopped on 'Undefined parameter [rsl]' from the working tree's
   fogrx_ffe.spice while its owner edited it. While designing, the benches ran on a netlist of the others' committed
   cells and this block's working cells (`SIGNOFF_NETLIST=build/pdet/net/cells.spice`); the figures below name it.
12. **The transistors hold at code 0 at tt: the limiter's power is no larger than the equaliser's.**
   `CORNER=tt SIGNOFF_NETLIST=build/pdet/net/cells.spice python3 benches/pdet.py` (2785 CPU-s, codes 0 to 7 as the
   model failed): every decision is 'hold'; pwr_a / pwr_b = 32.5 / 30.6 mV at code 0 rising to 119.9 / 78.9 mV at
   code 7. The comparison reads what it is given: the held ratio follows the mean squares of the saved ffe and la
   outputs over each phase (1.01 to 1.12 at code 0, 1.52 at code 7; scratch read of the run's waveforms). What
   differs from the architecture's plan is the powers themselves: the la output is ~170 mVppd (alpha times the ffe
   output's long-run level) but its mean square is ~58 % of a square wave's of that swing (4.2 mV^2), and the ffe's at
   code 0 is ~0.47 L^2, not 0.20: the two meet at code 0, not between codes 4 and 5. Both powers rise with the code
   (the la follows the ffe's long-run level), so the decision's step between codes 0 and 1 is 0.54 mV, 6 to 11 mV
   between codes 4 and 6. Not fixed here (the la's swing and shape, or alpha, set the threshold): reported.
13. **Residual after the trim, fixed-seed mismatch** (`MISMATCH_SEED=N CORNER=tt python3 benches/pdet_mc.py`, its
   transistor part, dev netlist): trim and residual, seeds 1..6: 15 / 0.55 mV, 15 / 0.56, 25 / 1.54, 17 / 3.50,
   15 / 0.53, 25 / 0.49 (residual = |delta_trip| x hold B's power of ~200 mV, 0.25 to 1.75 % of it; the search's own
   resolution is 0.5 %). LSB 2.29 to 2.49 mV. Against the step near code 0 (0.54 mV) every seed fails the 1/3 rule;
   against 6.4 mV (codes 4 to 5) seeds 3 and 4 fail it. Cause: the trim's 2.4 mV step (a 5-bit range sized for
   fogrx_sa's 9.8 mV offset sigma) plus ~1 to 2 mV that moves the comparator's trip from window to window (seed 4:
   cal windows trip between -3.3 and -1.6 mV of hold difference, the ratio windows between -4.7 and -3.9 mV).
   Next step (not done in this session): a comparator of its own with a larger input pair (offset sigma ~2 to 3 mV)
   so the same 5 bits span +-12 mV at ~0.8 mV a code, and a reset of its latch before each decision (hysteresis).
14. **Second comparator (fix of item 13).** fogrx_pcmp now has a StrongARM of its own: a 6/0.5 input pair (3 um
   fingers), 3/0.5 latch nfets, and its regenerating nodes buffered by two inverters (state-independent loads) before
   a NOR SR latch; R_rlo 8.6 -> 4.3 kOhm for a trim step of 1.1 to 1.4 mV. Same command (transistor part of
   pdet_mc, dev netlist `build/pdet/net/cells2.spice`), seeds 1..8 at tt: trim 15, 27, 10, 17, 11, 13, 28, 22;
   |delta_trip| 0.25, 0.25, 0.75, 0.75, 0.25, 0.25, 0.25, 0.25 % of hold B's ~210 mV: residual 0.54, 0.43, 1.66,
   1.59, 0.52, 0.48, 0.37, 0.50 mV (74 to 105 CPU-s a seed). The trip now agrees between the trim windows and the
   ratio windows to within a trim step (seed 5: between 5.4 and 6.4 mV of hold difference in both). Open: the offsets
   spread wider than the pair alone explains (code 28 of 31 at seed 7: ~3 codes of margin left); the pdet channel run
   of item 12 was made with the first comparator (the held powers and decisions come from the squarer and holds,
   which did not change).

15. **The model's trim search at ff read the pattern's ripple as offset (review L2, the trim landing at 7).**
   The model's search (`train.model_power` through `fogrx_model_pdet`, scratch `build/pdetC/mstudy.py` on a
   characterisation of this morning's cells, ff, first window 1000 to 1300 ns after the start in five steps, i.e.
   five phases of the PRBS7 pattern against the window): with W = 62 and phase B from cycle 31, hold A - hold B in
   the five calibration windows (same signal in both phases) moved between -14.3 and +11.6 mV and the trim landed
   at 16, 16, 22, 7, 7 (offset / LSB 16.2), the trained code at 4, 3, 6, 0, 0. Cause: hold A is taken at the start
   of cycle 31 and the comparator fires 30 cycles later, 2.36 pattern periods apart; each hold is a ~50 ns low-pass
   of the squarer's output, which carries the limiter's swing ripple over the 101.6 ns pattern, so the two holds
   sample it at different phases. Fix: hold A taken 38 cycles (380 UI) before the comparator fires, within one UI of
   three pattern periods (381 UI): W = 64, phase A cycles 0 to 24 (200 ns, about four time constants), phase B 25 to
   63 (rtl/fogrx_seq.sv WIN_CYC / PB_CYC, docs/interfaces.md, the model and the pdet bench together). Same study:
   calibration differences within ±0.6 mV at ff and ±0.05 mV at ss, trim 16 at every phase, trained code 4 (ff) and
   3 (ss) at every phase. Tried: W = 51 with 25 cycles apart (4 UI from two periods): ±2 mV, trim 15 to 17, trained
   3 to 5; W = 77 with 38 apart: as W = 64 at 20 % more time.
16. **Cost: the maximum step.** Scratch `build/pdetC/tstep.py` (the pdet deck, lead-in, a calibration window and a
   boost window at code 3, tt): 19 ps 277 CPU-s, 97 ps 103 CPU-s (the truncation-error control still takes ~62 ps
   a step on average); hold A - hold B -1.627 / +18.975 mV at 19 ps against -1.645 / +19.326 mV at 97 ps (0.02 mV
   in calibration, 0.35 mV or 1.8 % at code 3: the equaliser's power reads 1.6 % high). 47 ps: 133 CPU-s on the
   calibration part, within 0.01 mV. 147 ps (10:58, same deck on the final snapshot): 78 CPU-s, but -0.878 /
   +20.035 mV, 0.75 and 1.06 mV off the 19 ps figures. Kept 97 ps (not a multiple of the TX's 25 ps grid, item 10).
   A shorter phase A (W = 58, phase B from cycle 19, 9 % less time) left ±0.6 mV in the model's calibration windows
   at ff and trim 15 at two of five pattern phases (scratch mstudy): not taken.
17. **ss: the transistors held code 0 because the first calibration window was not settled.** First run of the new
   window (`CORNER=ss python3 benches/pdet.py`, run folder build/pdetC/ss/run1; the model failed there on a
   concurrent edit of benches/vco.py, so the bench ran codes 0 to 7): trim 15, decisions 1 0 1 1 1 1 1 1. The
   MSB window decided q = 0 at hold A - hold B = -1.53 mV where the later windows put the same comparison at about
   +0.65 mV (+1.77 mV at trim 15 less one LSB of 1.12 mV). Cause: the limiter's mean square at ss rises from 0.63
   to 3.85 mV^2 over the first ~900 ns after power-up (the swing loop through the bottom detector; scratch
   `build/pdetC/look.py` on that run), so hold B (taken 300 ns after hold A) read 9 % more power than hold A. At
   codes 0 to 2 the two powers differ by under 1 mV at ss, so a trim one code off decides code 0. Fix: the logic
   runs one settling window (pc_cal = 1, trim 16, both phases, no pcmp_ck) before the trim search's MSB window
   (rtl/fogrx_seq.sv `tlead`; the model and the bench do the same), and the bench's lead-in is the logic's START
   and RING (48 cycles, 384 ns) instead of 300 ns: the first decision is taken 1.1 us after power-up.
18. **Model against transistors, decision by decision.** The bench now takes the model's decisions from
   `train.model_power` on the same windows with the TX pattern at the same phase against the first window as in the
   deck (`tx_t0`), not from a training run at another phase: the boost decision's margin still moves with the
   pattern's phase (model at ff: code 3 -0.1 to -5.3 mV, code 4 +1.3 to +3.7 mV over five phases; transistors at
   ff code 3: +0.7 mV in run1's phase against -2.7 mV in run2's, referred to trim 16), because hold A carries the
   equaliser's ripple and hold B the limiter's, which differ. The calibration is phase-free (item 15); the boost
   decision is not. Open: integrate each phase over whole pattern periods (a switched integrator onto the hold)
   rather than sample a low-pass.
19. **Results** (`CORNER=ss|ff SIGNOFF_DIR=build/pdetC/<c>/run2 python3 benches/pdet.py`, on a snapshot of commit
   9f85c69 with this change, 09:54 to 10:09): ss trim 16 (model 16), transistors hold at code 3 (model 3),
   decisions 0 0 0 1 1 at codes 0 to 4 on both, 0 disagreements, 660 CPU-s; ff trim 16 (model 16), hold at code 4
   (model 4), decisions 0 0 0 0 1 1 at codes 0 to 5 on both, 0 disagreements, 754 CPU-s (both with the
   characterisation at its present ~300 CPU-s). Margins at the trained code and the one below (transistors hold A -
   hold B at trim 16 / model's side difference): ss +1.39 / +1.50 mV and -0.93 / -2.75 mV; ff +0.92 / +3.12 mV and
   -2.72 / -1.08 mV. `python3 benches/logic.py` (same snapshot): 28 checks, 0 failures, trim 16, boost 3, lock
   14.32 us, 301 CPU-s.

20. **tt: one disagreement, at the threshold code** (`CORNER=tt SIGNOFF_DIR=build/pdetC/tt/run2 python3
   benches/pdet.py`, same snapshot, 10:11 to 10:22): trim 16 (model 16); the model holds at code 3 with +0.22 mV
   of margin, the transistors step up there (hold A - hold B 1.74 mV below the calibration window's at the same
   trim) and hold at 4 (+2.31 mV): decisions 0 0 0 0 1 against 0 0 0 1 1, disagreements 1, 629 CPU-s (model 285).
   Both put the two powers equal within 0.2 mV (model) and 1.7 mV (transistors) at code 3, i.e. inside the boost
   decision's pattern-phase spread of item 18 (the model's code-3 margin at tt moves from -1.7 to +1.2 mV over six
   phases, scratch mstudy): which of 3 and 4 is held at tt is a coin toss that both sides toss with different
   ripples. Not fixed: the cure is the same as item 18's (a phase-free boost decision).
21. **The trim's residual is still one-sided** (0 to +1 LSB towards the equaliser; a known property in the
   datasheet, inside the residual row pdet_resid, which is met): not
   changed here. A half-LSB is possible without a new pin or a new DAC bit: in the boost windows the logic could
   apply trim + 1 for the last 4 cycles of phase A, which reaches hold A as 1 - exp(-32 ns / tau) = 0.44 to 0.49
   LSB over the corners (tau 48 to 56 ns); the model would need the trim inside hold A's low-pass rather than at the
   comparator. Not done for lack of time; both sides would follow it, so it does not change the agreement.
22. **make train at ff** (on the snapshot, `CORNER=ff make train`, 10:11 to 10:20): trim 16, boost 4 at +200 and
   -200 ppm (decisions 0 0 0 0 1), band 7, icode 91 / 90, lock 14.32 us, 0 errors in 14600 / 14590 bits, the
   model's eye at the equaliser output 123 mV / 0.922 UI (before: trim 7, boost 0, 13 mV / 0.281 UI).
23. **pdet_mc at 197 ps** (`MISMATCH_SEED=1 CORNER=tt`, the transistor part alone, scratch `build/pdetC/mcres.py`):
   100 ps 86 CPU-s, 197 ps 58 CPU-s (40 steps a sine period), trim 15 and resid 0.250 % at both, the ten windows'
   hold differences within 0.03 mV. The whole bench at 100 ps, seed 1: resid_ratio 0.0167 (step 14.9 % of the
   limiter's power between codes 3 and 4), 364 CPU-s of which the transistors 101 and the model's reference
   (characterisation at ~250 and the model's search) the rest: at most ~120 CPU-s a seed is not met while each
   seed characterises the nominal blocks again (benches share no results); the transistor part is 58 CPU-s.

24. **pdet_mc, seeds 1 to 8 at tt** (`MISMATCH_SEED=N CORNER=tt python3 benches/pdet_mc.py`, 197 ps, on the
   snapshot of items 19 to 22, 10:31 to 10:54): trim 15, 27, 10, 17, 11, 13, 28, 21; resid 0.25, 0.25, 0.75, 0.75,
   0.25, 0.25, 0.25, 0.25 % (0.54, 0.43, 1.66, 1.59, 0.52, 0.48, 0.37, 0.50 mV); the model's step between codes 3
   and 4 14.9 % of the limiter's power; resid_ratio 0.0167 (seeds 1, 2, 5 to 8) and 0.0502 (seeds 3, 4) against
   0.333. 303 to 339 CPU-s a seed, of which the transistors 39 to 60 and the nominal characterisation and model
   search the rest.

### Figures of the time-shared comparison (dev netlist `build/pdet/net/cells2.spice`: others' committed cells)

| figure | value | run |
|---|---|---|
| gain (sine / PRBS7), V/V^2 | 6.94 / 6.04 | `CORNER=tt python3 benches/check_sqr.py` |
| path mismatch a against b, nominal / mismatch sigma (12 instances) | -0.02 % / 0.05 % | same |
| CM: steady state / 100 mV step peak / 500 ns after | 0 / -9.0 mV / 0.3 mV | same |
| low-pass tau / 1 % settling from zero signal | 60.7 ns / 267 ns | same |
| PRBS7 ripple at 450 mVppd | 2.2 mVpp | same |
| input load a side, selected / deselected path, 625 MHz | 37.8 / 13.8 fF | same |
| squarer supply (ib included) | 223 uA | same |
| trim step / residual after trim, seeds 1..8 | 1.14 to 1.41 mV / 0.37 to 1.66 mV | `MISMATCH_SEED=N CORNER=tt` pdet_mc (transistor part) |
| crossed corners, nominal: trim, residual | ss_cold 15, 1.83 mV; ff_hot_lv 18, 0.33 mV; ss_rclow 16, 0.96 mV; ff_rchigh 17, 0.72 mV | `CORNER=...` pdet_mc (transistor part) |
| pdet at tt (first comparator): decisions codes 0..7 / step 0->1 / cost | all hold / 0.54 mV / 2785 CPU-s | `CORNER=tt python3 benches/pdet.py` |
| pdet, W = 64 / 25, 97 ps (items 19, 20): disagreements; trim transistors (model); held code transistors / model; CPU-s (model part) | tt 1; 16 (16); 4 / 3; 629 (285) . ss 0; 16 (16); 3 / 3; 660 . ff 0; 16 (16); 4 / 4; 754 | `CORNER=tt|ss|ff python3 benches/pdet.py` (snapshot of 9f85c69 with this change) |
| pdet_mc seeds 1..8, tt, 197 ps (item 24): resid_ratio; CPU-s a seed (transistors) | 0.0167 to 0.0502; 303 to 339 (39 to 60) | `MISMATCH_SEED=N CORNER=tt python3 benches/pdet_mc.py` |
| make train at ff (item 22): trim, boost, eye | 16, 4, 123 mV / 0.922 UI (±200 ppm alike) | `CORNER=ff make train` |
| logic bench with the 64-cycle window and the settling window | 28 checks, 0 failures, trim 16, boost 3, 301 CPU-s | `python3 benches/logic.py` |
| check_sqr at ss / ff: gain (sine), V/V^2 | 3.39 / 10.17 | `CORNER=ss|ff python3 benches/check_sqr.py` |
| ss / ff: path mismatch nominal, mismatch sigma | 0.58 %, 0.05 % / -0.03 %, 0.04 % | same |
| ss / ff: CM step peak, tau, 1 % settling, PRBS ripple | -8.4 mV, 51.9 ns, 221 ns, 4.0 mVpp / -9.3 mV, 54.6 ns, 243 ns, 3.0 mVpp | same |
| ss / ff: input load selected / deselected; squarer supply | 41.1 / 16.5 fF, 221 uA / 34.8 / 11.4 fF, 225 uA | same |

The gain halves at ss (125 C): the held powers, and the steps between codes, halve with it against a trim step
that does not (1.1 to 1.4 mV): the ratio the 1/3 rule reads is worst at ss.

Open: the input load steps by 24 fF a side between phases (the ffe output is loaded more in phase A than in data
operation when pc_sel rests at 1, and the la output in phase B): a dummy gate on the deselected path would hold it.
The 1 % settling from zero (267 ns) is longer than a phase; in the windows each hold starts from its own previous
value, so only the change between codes settles (the trim windows' first decision starts from the operating point).

## Design notes: fogrx_sa and fogrx_alex

Failures met while designing, each with its cause, its fix and the run that showed it.

### fogrx_sa

1. **NAND SR latch on the StrongARM outputs: hysteresis.** `CORNER=tt python3 benches/check_sa.py`: at 10 mV the
   sampler never left q = 0. The NAND latch's stacked nfet (gate om/op) sits in inversion or not depending on the
   latch state, so om and op carried different gate capacitance and the previous decision won. Fix: a
   Nikolić-style latch whose om/op loads (one pfet gate, one inverter) do not depend on the state.
2. **Latch driving q directly: systematic offset and slow q.** Same command, tt: with q pulled up directly by om
   (and q carrying alex's gate + 10 fF, qb only 10 fF) every 1 mV decision came out q = 1, and 100 mV took 190 ps,
   of which ~100 ps was q's edge fighting the keeper while the losing side (om or op, dipped to ~1.1 V) held its
   pull-up half on. Fix: the latch works on two light internal nodes x/y with equal loads; q and qb come from
   output inverters. 1 mV then resolves correctly in both directions.
3. **Keepers lengthened to L = 0.6/1 um: slower, not faster** (same command, tt: 10 mV 306 -> 327 ps): their gate
   capacitance on x/y costs more than the fight they remove. Back to L = 0.3 um.

4. **Too slow at ss.** `CORNER=ss python3 benches/check_sa.py`: 10 mV took 398 ps (target 300) with the
   internal-node latch (om -> s -> x -> q: three stages after om, ~65 ps each at ss). Fix: set q directly from om
   (one stage) and reset it through r = !op (two), 6/0.15 input pair and 4 um tail: 269 ps. A 4/0.25 pair (less
   offset) stayed at 310 ps.
5. **ff, -40 C: "u0 at current temperature is not positive".** `CORNER=ff python3 benches/check_sa.py` aborted in
   BSIM parameter checking: the kit's bin for a 6 um nfet with nf=2 (also nf=3, 4, and 7 um nf=2) is not valid at
   -40 C. Fix: one finger (6 um nf=1 passes at all corners).
6. **Hysteresis.** Same bench, ladder instance (+/- 0.5 to 4 mV, repeats and changes): while om and op dip together
   (to ~0.9 V at ff) both set pfets conduct, the side whose output was low rises and its pfet's gate-drain
   capacitance lifts its own om/op: the previous decision is favoured. Smallest input resolved after either
   previous decision: 2 mV tt, 4 mV ss, 2 mV ff (final sizes). The internal-node latch had ~2 mV at ff too, and is
   85 ps slower. Tried and dropped: gate-capacitor compensation (a pfet, gate om, source/drain q): 2 um nulled it at
   ff but 0.84 um already reversed it by > 2 mV at ss (the capacitor's inversion depends on the dip depth, i.e. on
   the corner); stronger keepers, a stronger pfet latch, low-threshold s/r inverters: no change.
7. **Offset above the Pelgrom estimate.** `CORNER=tt python3 benches/check_sa.py --mc 30`: 13.6 mV sigma with 2 um
   latch nfets, where sw_mm_vth0 / sqrt(WL) of the input pair gave 5 mV. Causes: the kit scales the mismatch of
   short devices (x1.5 for 6/0.15, x1.8 for 2/0.15), and the latch nfets reach the input at 0.6x (a 10 mV gate
   shift moved the trip point 6 mV: the integration phase is short). Fix: 4 um latch nfets (0.5x, less mismatch),
   which also regenerate faster: 9.8 mV sigma (same command), 10 mV in 275 ps at ss.
8. **10 mV in 300.1 ps at ss, -40 C** (crossed corners, issue 5: `CORNER=ss_cold python3 benches/check_sa.py`;
   223.6 ps at 100 mV). Cause: the bench, not the cell: it drove every sampler at 1.45 V CM, while the la's output CM
   follows vdd and its load resistors (1.29 V at ss, 1.31 V at ss_cold, 1.45 V at tt). Fix: check_sa takes the CM
   from an operating point of fogrx_la at the corner: 290.9 ps at ss_cold, 274.1 ps at ss; the other crossings, from
   the first runs at 1.45 V: 214.4 ps (ff_hot_lv), 274.6 (ss_rclow), 174.4 (ff_rchigh). No change to the cell.
   Hysteresis and offset as the model takes them (model/characterise.py, tt, nominal): trip points +1.5 mV after
   zeros, -1.5 mV after ones (0.25 mV staircase): 3 mV wide, offset 0.

### fogrx_alex

1. **PD logic too slow; up/dn changed up to 800 ps after ck180.** `CORNER=tt python3 benches/check_alex.py`:
   five gate levels (inverters, XOR as AOI22, vote AOI22, NOR with pd_en) from min-size flop outputs. Fix: each
   vote as one AOI33 on true/complement literals, pd_en folded into the output AOI21.
2. **Slave node slow through a min-size slave gate.** Same command, tt: do/eo moved 400 ps after ck180 (contract
   400 ps), the slave node rising in ~250 ps through a 0.42 um transmission gate from a min master inverter into
   the bank's big output inverter. Fix: 0.64 um slave gate, 0.64/1.26 master inverter, the bank's output node
   relieved of the logic (one tap inverter, literals from there), a three-stage local clock buffer. do/eo then
   move ~300 ps after ck180 at tt.
3. **ss: do/eo at the 400 ps limit, up/dn after the check instant.** `CORNER=ss python3 benches/check_alex.py`:
   do/eo moved 391 ps after ck180 and up/dn 820 to 940 ps after (the bench wants them settled by the next ck0, 800
   ps), through a three-stage local clock buffer, a flop and four logic levels. Fix: each phase is the flops' true
   clock rail itself (one inverter makes the complement rail), the complement literals are tapped off the slave
   node one stage after the clock, larger vote gates: 334 ps and 667 ps at ss.
4. **Unequal phase loads with dummy gates of the flops' width.** Same command, ss: 13.2 fF on ck180 (five real
   flops), 16.1 fF on ck90/ck270 (dummies only): a dummy gate with source and drain on its rail is inverted over
   the whole swing, a transmission gate's only over part of it. Fix: dummies at 0.75 of the width; spread < 1.4 %
   at all corners.
5. **Bench: pd_en check instant off by one period** (the bench's own error, same command): pd_en is sampled 1.2 ns
   after it switches, so the expected gating is that of period k + 1 at the check of period k.

### fogrx_alex, second cut (clocked CMOS, for simulation cost; 130 transistors against 230)

Design review L5: the digital blocks held 1066 of the lane's ~1500 transistors. The flops became clocked-CMOS
(C2MOS) latches clocked by ck0 and ck180 as each other's complement (no clock inverters, no keepers); ck90 and ck270
carry dummies only. The retiming keeps the first cut's sampling instants and output edge (ck180).

6. **Clock loads unequal: ck180 7.73 fF, ck0 6.20, ck90/ck270 6.54** (`CORNER=tt python3 benches/check_alex.py`,
   every latch with equal clock nfet and pfet widths, so each phase had the same gate width). Cause: the output
   latches, which all switch just after ck180 rises, draw charge through their clock nfets' drains on that edge.
   Fix: a 0.78 um dummy pair on ck0 and 4.55 um pairs on ck90 and ck270 (spread 0.34 % at tt, same command).
7. **ss, slow sampler instance: do0 and the votes that use it wrong in 4 periods (6 failures)**
   (`CORNER=ss python3 benches/check_alex.py`, clock devices 0.42 um). Cause: d0 settles 0.35 ns before its first
   latch shuts (sampler output 450 ps after ck0), and a pull-up through a 0.42 um clock pfet and a 0.84 um data pfet
   did not swing the latch node in that time at ss. Fix: clock devices 0.84 um in every latch, first-latch data
   pfets 1.26 um: 0 failures at ss (same command).

Figures of the final cell (commit 16564eb), `CORNER=<c> python3 benches/check_alex.py`, one run a corner (412
checks each: the retimed samples and votes at every check instant for three sampler delays, 120 / 300 / 450 ps;
do/eo within 400 ps and up/dn within 800 ps of ck180; latch hold <= vdd/10). Tightest: pd_delay_max_ps at
ss_cold, 775.5 ps against 800 (the votes' three-high stacks, slow and cold); first cut at ss: 667 ps.

| figure | tt | ss | ff | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|---|
| failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| retime_delay_max_ps | 247 | 307.7 | 200.6 | 332.7 | 225.4 | 307.7 | 200.6 |
| pd_delay_max_ps | 567 | 719.6 | 452.4 | 775.5 | 515.1 | 719.6 | 452.4 |
| clk_cap_ck0_ff | 10.66 | 10.55 | 10.85 | 10.21 | 11.11 | 10.55 | 10.85 |
| clk_cap_ck90_ff | 10.64 | 10.69 | 10.72 | 9.941 | 11.25 | 10.69 | 10.72 |
| clk_cap_ck180_ff | 10.67 | 10.6 | 10.84 | 10.21 | 11.09 | 10.6 | 10.84 |
| clk_cap_ck270_ff | 10.64 | 10.69 | 10.72 | 9.946 | 11.25 | 10.69 | 10.72 |
| clk_cap_spread_pct | 0.3381 | 1.317 | 1.232 | 2.714 | 1.503 | 1.317 | 1.232 |
| latch_hold_excursion_mv | 22.62 | 24.92 | 21.7 | 20.74 | 22.45 | 24.92 | 21.7 |
| idd_ua | 95.74 | 94.52 | 98.77 | 85.34 | 99.41 | 94.52 | 98.77 |
| cpu_s | 93.1 | 88 | 95 | 94.3 | 96 | 94.8 | 97.8 |

### fogrx_alex, third sizing: the votes at slow and cold (design review B6; the training issue)

8. **ss_cold: up/dn change after the characterisation reads them; a hidden hand-over dip.** The lane's
   characterisation stopped at ss, 1.71 V, −40 °C: "alex: dn does not follow the Alexander rule at any pipeline
   depth". The votes were right but late: dn fell up to 831 ps after ck180, against its read 790 ps after ck180 (22 fF
   on each retimed output; 792 ps with 15 fF); check_alex's lighter loads gave 775.5 ps. Cause: a vote ends when one
   pfet of the group that was off turns on; when a driver output falls last, that one 0.84 um pfet charges the output
   and the node between the two series groups. Widening every vote pfet mends the timing but opens a gap where one
   edge's vote hands over to the other's (the end through a latch node, which falls first, runs ahead of the start
   through a driver output): the dip, already up to 608 mV at ff_hot_lv, became a full glitch (1.33 V at ss_cold).
   Fix: output drivers 1.5x (n 1.26, p 2.52 um; do1 1.68 / 3.36), vote pfets on the true literals 1.26 um and on the
   latch nodes 0.74 um. The latest vote change at ss_cold is 669 ps (check_alex) and 710 ps (the characterisation's
   deck), the dip at most 428 mV at every corner; check_alex gained a fourth instance whose pattern (seed 88) holds
   every kind of hand-over and a check that up and dn cross vdd/2 at most once between ck180 edges. The alex step
   passes at all five corners, up and dn at pipeline depth 2 (alex.t_updn 1269.8 / 1406.1 / 1172.4 / 1421.1 /
   1239.8 ps at tt / ss / ff / ss_cold / ff_hot_lv, 18 to 29 ps shorter than before); current +3 %.

| figure (`CORNER=<c> python3 benches/check_alex.py`, 674 checks, 0 failures each) | tt | ss | ff | ss_cold | ff_hot_lv |
|---|---|---|---|---|---|
| retime_delay_max_ps, before → after | 247 → 241.8 | 307.7 → 297.9 | 200.6 → 198.5 | 332.7 → 330.0 | 225.4 → 220.7 |
| pd_delay_max_ps | 567 → 496 | 719.6 → 624.8 | 452.4 → 401.6 | 775.5 → 668.9 | 515.1 → 457.9 |
| pd_dip_max_mv | 445 → 243 | 510 → 337 | 479 → 223 | 169 → 74 | 608 → 428 |
| idd_ua | 95.7 → 98.9 | 94.5 → 97.7 | 98.8 → 101.9 | 85.3 → 88.2 | 99.4 → 102.8 |

Left: the characterisation loads each retimed output with 22 fF against the lane's estimated 17 fF (pessimistic);
the model takes one t_updn for a vote's start and end, whose delays still differ a little.

## fogrx_vco and fogrx_ckbuf: design notes

Runs are `CORNER=<c> python3 benches/vco.py` unless said otherwise; early trials used a scratch deck of the ring
alone with 10 fF on each node (`build/vco_try/tt`, not kept).

### Third cut: re-centred on the parasitics (design review B1, B2, B16; commit 1dfafe3)

#### Mismatch moved the ring by up to 12 % and latched it (design review B7; the training issue, part 3)

With the kit's mismatch on, the vco bench's table moved −6.5 to −12.3 % at tt under seed 11, and under seed 12 the
ring latched at band 0, icode 0 with o_k = ob_k (`MISMATCH_SEED=<n> SIGNOFF_DIR=build/h_ring/<tag> CORNER=<c>
python3 benches/vco.py`). The cause was the netlist, not the ring: the kit draws one mismatch sample an instance,
with sigma over sqrt(w l mult), and the cell wrote its multi-finger devices with `m` alone, so every finger of XPM,
XNM, XPS, XPN, XNS and the DACs shared one finger's offset, 21 to 27 mV in place of the drawn 2.7 to 6.9 mV
(a 16-finger PMOS written with m=16 spread 13.9 to 28.0 uA over 8 seeds, with m=16 mult=16 19.5 to 24.9 uA). Fix:
`mult` = `m` on all 53 such devices, as the kit's xschem symbols write it (netgen's setup drops `mult`; with the
mismatch off nothing moves). Over 16 seeds (21 to 36) at tt, band 6, icode 128, the sigma of f fell from 12.2 %
(−20.8 to +22.6 %) to 3.8 % (−6.0 to +8.4 %), what the drawn areas allow, inside a band step's reach. The Kp legs
were single 0.5/0.15 fingers, 44 mV sigma, a real weakness (kp_dn 0.71 % at seed 11 once the areas were right): they
and their reference are now 0.5/2 with 46 reference fingers, Kp 1.79 to 2.37 % over the 16 seeds. The three review
seeds now move the table −2.6 to +0.4 % (11, tt), −2.7 to +0.6 % (12, tt) and −0.9 to +0.7 % (13, ss). Nominal rows
are unchanged at tt / ss / ff (bands 414.8–907.6 / 466.6–944.4 / 392.1–844.8 MHz, overlap 6.52 / 7.57 / 6.50 %, Kp
up/dn 2.07/2.02, 1.95/1.90, 2.08/2.02 %), start-up 143.3 / 147.9 / 128.5 ns; ss_cold Kp 1.62/1.65, ff_hot_lv
2.41/2.33 %. Left: the integral LSB at seed 11 (0.0422 %, below the 0.045 % floor: XPIP is one 0.5/0.15 finger);
the 127 to 128 carry 1.0 to 1.7 LSB at seeds 11 and 13; the vco bench steps 400 periods through a stopped ring
before it fails (benches/vco.py's settle_f should stop at once).

### How the clock generator works

The ring is four pseudo-differential current-starved stages, eight nodes in one loop: o_k is driven by an inverter
on ob_(k-1), and o0 by one on o3 (the crossing that closes the loop). o1, o2 and o3 lag o0 by 45, 90 and 135
degrees and each ob_k is the complement of o_k. Each node's inverter has its pull-up starved by a copy of the
control current I_sum (gate ps) and its pull-down by a sink (gate ns) 1.5 times as strong. Two cross-coupled NMOS
latch devices keep each pair complementary, each pulling its node low through the node's own sink.

Start-up (design review L1). The eight main inverters are one loop of eight inversions, which has a latched state
with o_k = ob_k. Here a pair cannot rest both high: the latch devices then both conduct and each node's sink
(6 x I_sum) out-pulls its starved pull-up (4 x I_sum), so the pair falls to mid-rail, where the cross-coupled pair
resolves it into a differential state. A pair both low drives the next pair both high. The only stable pattern is
differential, and with one inversion round the differential loop the ring runs. A flip is not held up by the
latch: the falling node has no pull-up against it, and the rising node is released as its partner falls. The
lane and the benches may still start the ring from the snapshot `.ic v(o0)=vdd v(ob0)=0 v(o1)=0 v(ob1)=vdd
v(o2)=0 v(ob2)=vdd v(o3)=0 v(ob3)=vdd` to save time.

The frequency is set by I_sum, the current the DACs sum into the diode ps (u = ib / 15 = 3.33 uA):

    I_sum = u (12 + band) + I_int,   I_int = icode * LSB,   LSB = a u + c I_sum

As drawn a = 0.75 / 183 = 1/244 and c = 1 / (13 * 183) = 1/2379; fitted to the vco bench's tables (run D) the
fixed part is larger and the I_sum part smaller, a = 1/188.4 and c = 1/3268, which rtl/fogrx_cdr.sv's band-step
table uses. The band DAC and the integral DAC are unchanged by this cut, so the law stands. The integral legs steer
current (each leg's current always flows, into ps or into the dump diode pd) behind a cascode, so a carry moves
neither the legs nor their gate line nir (review L7). Two thirds of the LSB near 625 MHz grows with I_sum (XPIP,
one XPS finger), so the LSB at the band nearest 625 MHz is about even over the corners.

Proportional path (review L3). Two legs sink from ps: the dn leg is on unless dn, the up leg on when up. Each is one
finger of a 48-finger reference fed by XPK, a copy of I_sum, so the step is a fraction of the starving current, not
a switch's charge. In this cut the legs and their reference are cascoded alike (below).

fogrx_ckbuf turns one ring phase into a rail-to-rail clock. The ring swings rail to rail, so the clock is taken
single-ended from the falling edge of inb through three inverters (fan-out 2.4, then 3, to the phase's load: 40 fF of
wire and 19.4 fF of sampler and alex inputs, or 88 fF of div5 and demux inputs on ckw). `in` drives an identical
input inverter whose output is left light, so in and inb load the ring equally. Every sampler phase is made from the
same ring edge type, a falling pull-down-driven edge (ck0 from ob0, ck90 from ob2, ck180 from o0, ck270 from o2), so
the four phases match by construction and the ring's rise/fall asymmetry moves only the duty.

fogrx_clkgen holds the ring, its five buffers and eleven dummy buffers, with the plan's 10 fF (`wire_net`) on each
of the eight ring nets. Every ring net drives four buffer inputs, twice as `in` and twice as `inb` (design review
B16: before, o0/ob0 drove four, o2/ob2 three and o1/ob1/o3/ob3 two).

#### This cut: what changed (design review B1, B2, B16)

| device | before | after | why |
|---|---|---|---|
| XPM_x (pull-up source) | 32 fingers of 0.5/0.15, 2 x I_sum | 64 fingers, 4 x I_sum | more node current per I_sum: the bands re-centred |
| XPI_x (PMOS switch) | 2 fingers of 2 um | 3 fingers of 2 um | stays stronger than the doubled source |
| XNI_x (NMOS switch) | one 2 um finger | one 3 um finger | same |
| XNL_x (latch) | 1 um | 1.5 um | keeps half the NMOS switch |
| XNM_x (sink) | 32 fingers of 0.75, 3 x I_sum | 64 fingers of 0.75, 6 x I_sum | 1.5 x the pull-up (start-up) |
| XPN, XNS | 16 fingers, 16 of 0.5 um | 24 fingers (1.5 x I_sum), 16 of 0.75 um | XNS now has the sinks' finger |
| Kp reference | XNKD 59 fingers, legs uncascoded | XNKD 48 fingers + XNKC cascode (l 0.5), legs cascoded alike | legs no longer follow V(ps) |
| clkgen dummies | 6 | 11 | four buffer inputs on every ring net |

Supply: the VCO draws 0.71 to 0.86 mA at the 625 MHz point over the five corners (0.43 to 0.53 mA before the
parasitics), inside its 3 mA.

#### Failures met, cause and fix

Quick runs were f at a few codes on a copy of the tree (`/tmp/fx/ring/t_<variant>`, `bin/explore.py`: the
bench's `characterise` with up to 24 points), Kp probes (`bin/kp.py`: bands at icode 128, then up and dn at the
band nearest 625 MHz) and operating points (`bin/op.py`); the bench runs are named where used.

1. **Band 15 at icode 255 short of 687.5 MHz at every corner after the parasitics** (review B2). The lead's tt run
   on the loaded schematic (`/tmp/fx/vco_tt`: `SIGNOFF_DIR=/tmp/fx/vco_tt CORNER=tt python3 benches/vco.py`)
   gave bands 263.6 .. 599.8 MHz, band_625 = 15 at icode 255 (f_625 599.7 MHz: 625 out of reach). My probe of
   the same cells at the crossings: ss_cold 205.9 .. 487.7 MHz, ff_hot_lv 324.1 .. 702.2 MHz. The 10 fF wire and
   the junctions slowed the ring to 0.62 of its speed at tt (974 to 600 MHz at the top). Fix: twice the
   node current per I_sum (sources 4 x, sinks 6 x I_sum), the switches 1.5 x. Tried (ss_cold / ff_hot_lv, band 0
   icode 0 and band 15 icode 255, equal loads): sources and switches 1.5 x: 241..568 / 375..812 MHz; 2 x: 274..641 /
   432..941; 3 x: 320..745 / 504..1088; sources 2 x with switches 1.5 x (kept): 319..740 / 507..1042. Sources 2 x
   with the old switches ran fastest (378..819 / 613..1110) but then the switch, not the source, sets the edge
   (ff_hot_lv's band 0 above 562.5 MHz, and f no longer follows I_sum). Sources 2.25 x (72 fingers): ff_hot_lv
   band 0 at 564.9 MHz, over the limit.
2. **Equal loads cost 6 %** (review B16, item 2). Raising o1/ob1/o3/ob3 from two buffer inputs to four and
   o2/ob2 from three took ss_cold's top from 487.7 to 459.7 MHz and ff_hot_lv's from 702.2 to 656.3 MHz (old
   ring). Part of the re-centring above.
3. **Wider switches ran slower.** With sources 2 x, switches 2 x (PMOS 8 um, NMOS 4 um) gave ss_cold's top
   640.5 MHz against 740.0 with 1.5 x: each switch's gate loads the node before it more than its strength speeds
   its own node. Kept 1.5 x.
4. **The NMOS switch as two 1.5 um fingers ran 2.4 % slower at ss_cold** than one 3 um finger (715.5 against
   732.9 MHz at band 15, icode 255; ff_hot_lv band 0 499.3 against 508.0), the narrow finger's own model bin.
   Kept one 3 um finger; the latch is one 1.5 um finger.
5. **Kp at the crossings came from the legs' mirrors, not the ring.** Operating points at band 8, icode 128
   (sources 2 x, old legs): a leg carried I_sum/76 at ss_cold, /46 at tt and /31 at ff_hot_lv, against the drawn
   1/59. V(ps) is 0.64 / 0.91 / 1.07 V there, and both copies see a drain voltage unlike their reference's:
   XPK (drain at nk, 0.6 to 0.8 V) carried 0.93 / 1.11 / 1.29 of XPS, and the legs (drain at ps) 0.84 / 1.15 /
   1.46 of a reference finger (drain at nk), channel-length modulation at l = 0.15. The ring's own exponent in
   I_sum, from the band steps, was 0.92 to 0.99 at all three. Fix: the legs and their reference cascoded alike,
   self-biased (cascode gate nk, l 0.5, so each bottom device sits at 0.05 to 0.07 V), 48 fingers. A first try
   with the cascodes gated by ib left the bottom devices at 10 to 30 mV, where 2 mV between a leg's bottom drain
   and the reference's (8 against 10 mV) moved the leg by 24 % (ss_cold). Now a leg is I_sum/55.2 / 45.8 / 39.7 (ss_cold / tt / ff_hot_lv; ss /46.9, ff /43.0): the
   spread left is XPK's (0.90 to 1.22). At tt a leg's share is where it was (I_sum/46.2 before, /45.8 now).
6. **The start-up's "slow first mode" is the integral DAC's gate line, not a ring mode.** From a supply ramp
   (tt, band 6, icode 128, `bin/diag.py`: the start-up deck with every ring node, ps, ns, nir, pir and pd saved)
   the ring runs at 586 MHz from 113 ns to ~207 ns, then moves to 622 MHz. The phases are the same in both (o1,
   o2, o3 at 45, 90, 135 degrees, every pair complementary); only ps moves (0.935 to 0.927 V). nir, the gate
   line of the integral legs, rises at ~4 mV/ns (~2 pF of 0.5/2 gates from ~8 uA: XPI1 and XPIP), so the legs,
   and icode 128's share of I_sum, arrive ~100 ns after the ring runs; pd falls from 1.35 to 1.0 V as they do.
   With an ideal ib in place of fogrx_bias the same happens (ring from 74 ns, the step at ~150 ns), so it is not
   the bias. A kick for nir was tried (t_kick: a sense device on nir against a copy of pir, an NMOS follower from
   vdd into nir): at tt nir reached its level ~20 ns after pir, but at its level the sense device (64 fingers
   of 0.5/0.5) out-pulled its 3.33 uA load by only ~0.6 uA, so the kick's gate fell for 30 ns and would leak
   into the LSB wherever the margin is smaller; a sense device that copies XNID exactly gives margin only with a
   load so small that the kick's gate takes ~50 ns to rise. Not kept; the cell carries a comment on nir. What
   would mend it: a start pin from reset that precharges nir, or a reference several times larger on fewer,
   shorter integral gates (changes the LSB's matching and carry, to be checked).
7. **Two start-up benches at once ran eight ngspice processes** (each runs four sessions side by side), against
   this task's limit of four; the second was stopped by its process ids and run after the first.

#### Bench changes (benches/vco.py)

- The vco_start bench (`--start`) no longer builds the whole table (model_table: dc grid, six fit transients, the
  625 MHz point, Kp, drift and a code step) to find band_625. `band_search` takes I_sum of the 16 bands at icode
  128 from one dc sweep and runs transients from band 8 (the reset band) to the band that log f, linear in log
  I_sum through the bands measured, points to, until two adjacent bands bracket 625 MHz: 2 to 4 transients. The
  nominal reference f of band 8 and band_625 come from the same transients.
- Start-up runs: band 8 at icode 128 (the reset codes) nominal and with each of the four mismatch seeds, and
  band_625 nominal: six runs, was ten (band_625 under each seed repeated the same wait for nir, failure 6).
  START_JOBS is 4: the nominal session's two runs set the wall time either way.
- A bench that stops prints the figures it measured before the failure, then exits non-zero: `ring_figures`
  fills the caller's dict as it goes, `ring_rows` turns whatever is there into figures (table rows after the
  table, Kp after Kp, ...), and the main handler prints them before the error. The start-up bench runs every
  session to the end and prints startup_ns over the runs that started, `startup_runs` and `startup_runs_failed`
  before it fails. Checked with stubs (`bin/failtest.py`, `bin/failtest2.py`: a ring session that fails after
  the table, a seed that does not start): both print their figures and exit 1.
- The review's ss_cold stop ("less than 2.5 periods before the measured one" at band 0, icode 0) does not occur
  with the present bench: every point (`point`, `settle_f`) and every run_restart re-run is sized from the period
  it measured; the final ss_cold run passed at band 0, icode 0 (332.8 MHz).

For the lead: the vco_startup row's text should now read "worst time from vdd at 90 % to the ring running at full
swing and steady period, from a supply ramp with no .ic: band 8 at icode 128 nominal and with mismatch seeds 1 to
4, band_625 nominal".

#### Figures

Runs on the final cells (in the working tree of /work/main, uncommitted), the machine shared with other
helpers' runs (load 5 to 8 on 8 cores):
`SIGNOFF_DIR=/tmp/fx/ring/final_vco_<c> CORNER=<c> python3 benches/vco.py` and
`SIGNOFF_DIR=/tmp/fx/ring/final_start_<c> CORNER=<c> python3 benches/vco.py --start`, c = tt, ss, ff, ss_cold,
ff_hot_lv. Every locked vco row holds at all five corners.

| vco bench | tt | ss | ff | ss_cold | ff_hot_lv |
|---|---|---|---|---|---|
| fmin_mhz | 414.7 | 466.4 | 391.9 | 332.8 | 508.0 |
| fmax_mhz | 907.1 | 944.4 | 844.5 | 733.1 | 1069.2 |
| overlap_min_pct | 6.52 | 7.58 | 6.50 | 3.57 | 10.75 |
| band_step_max_pct | 4.75 | 5.53 | 4.29 | 4.07 | 5.68 |
| icode_span_min_pct | 11.11 | 10.60 | 10.68 | 7.54 | 16.25 |
| lsb_pct | 0.0511 | 0.0523 | 0.0490 | 0.0357 | 0.0665 |
| band_625 | 6 | 4 | 8 | 11 | 2 |
| icode_625 | 130 | 85 | 117 | 160 | 122 |
| kp_up_pct | 2.05 | 1.94 | 2.04 | 1.56 | 2.46 |
| kp_dn_pct | 2.00 | 1.89 | 1.98 | 1.61 | 2.38 |
| carry_step_lsb | 0.72 | 0.89 | 0.72 | 0.57 | 0.87 |
| carry_kick_pct | 0.79 | 0.47 | 0.82 | 1.28 | 0.61 |
| carry_settle_ns | 3.80 | 3.58 | 2.87 | 4.11 | 3.09 |
| t_code | 1.33e-09 | 1.5e-09 | 1.33e-09 | 1.36e-09 | 1.5e-09 |
| drift_per_c | 0.00196 | 0.00139 | 0.00232 | 0.00261 | 0.00138 |
| drift_per_v | 0.136 | 0.034 | 0.339 | 0.508 | -0.015 |
| phase_err_max_ui | 0.0010 | 0.0014 | 0.0009 | 0.0021 | 0.0008 |
| spacing_ck0_ck90_ps | 399.2 | 399.9 | 399.4 | 398.3 | 399.3 |
| spacing_ck90_ck180_ps | 399.5 | 398.9 | 399.5 | 400.3 | 399.3 |
| spacing_ck180_ck270_ps | 400.7 | 401.1 | 400.5 | 400.6 | 400.3 |
| spacing_ck270_ck0_ps | 400.7 | 400.3 | 400.8 | 400.5 | 400.5 |
| idd_ma | 0.785 | 0.717 | 0.864 | 0.711 | 0.807 |
| ckbuf_idd_ma | 0.105 | 0.101 | 0.110 | 0.097 | 0.106 |
| ckw_idd_ma | 0.187 | 0.180 | 0.195 | 0.170 | 0.187 |
| delay_ck0_ps | 218 | 272 | 173 | 305 | 196 |
| duty_ck0_pct | 55.9 | 57.1 | 55.4 | 53.6 | 56.1 |
| duty_ckw_pct | 54.7 | 56.4 | 54.2 | 51.0 | 55.5 |
| interp_err_pct | 0.035 | 0.025 | 0.050 | 0.051 | 0.034 |
| settle_err_pct | 0.036 | 0.031 | 0.023 | 0.033 | 0.046 |
| cpu_s | 213 | 199 | 243 | 193 | 176 |

| vco_start bench | tt | ss | ff | ss_cold | ff_hot_lv |
|---|---|---|---|---|---|
| band_625 | 6 | 4 | 8 | 11 | 2 |
| startup_ns | 144.3 | 151.0 | 135.8 | 181.2 | 128.8 |
| stuck_state_left | 1 | 1 | 1 | 1 | 1 |
| stuck_leave_ns | 6.08 | 7.85 | 7.54 | 8.75 | 8.04 |
| startup_runs | 6 | 6 | 5 | 6 | 6 |
| startup_runs_failed | 0 | 0 | 0 | 0 | 0 |
| cpu_s | 705 | 550 | 607 | 539 | 368 |
tt: band  6, nominal: 141.7 ns; band  8, nominal: 135.2 ns; band  8, seed 1: 123.4 ns; band  8, seed 2: 142.8 ns; band  8, seed 3: 139.7 ns; band  8, seed 4: 144.3 ns
ss: band  4, nominal: 151.0 ns; band  8, nominal: 133.8 ns; band  8, seed 1: 121.9 ns; band  8, seed 2: 137.4 ns; band  8, seed 3: 140.8 ns; band  8, seed 4: 141.7 ns
ff: band  8, nominal: 127.3 ns; band  8, seed 1: 115.6 ns; band  8, seed 2: 135.2 ns; band  8, seed 3: 133.1 ns; band  8, seed 4: 135.8 ns
ss_cold: band  8, nominal: 166.5 ns; band 11, nominal: 156.2 ns; band  8, seed 1: 147.3 ns; band  8, seed 2: 181.2 ns; band  8, seed 3: 176.4 ns; band  8, seed 4: 179.9 ns
ff_hot_lv: band  2, nominal: 128.8 ns; band  8, nominal: 108.8 ns; band  8, seed 1: 100.6 ns; band  8, seed 2: 113.2 ns; band  8, seed 3: 112.5 ns; band  8, seed 4: 113.8 ns


Before and after, the rows that judge the block (before the parasitics: the second cut's table above, on
schematics without junction areas or ring wire load; after the parasitics, before re-centring: at tt the lead's
run `/tmp/fx/vco_tt`, at the crossings my probe of the old cells, `bin/explore.py`, band 0 icode 0 and band 15
icode 255 only):

| figure | tt | ss | ff | ss_cold | ff_hot_lv | limit |
|---|---|---|---|---|---|---|
| fmin_mhz, no parasitics | 429.2 | 480.1 | 409.7 | 352.8 | 505.6 | <= 562.5 |
| fmin_mhz, parasitics, old ring | 263.6 | - | - | 205.9 | 324.1 | |
| fmin_mhz, now | 414.7 | 466.4 | 391.9 | 332.8 | 508.0 | |
| fmax_mhz, no parasitics | 974.3 | 1077.2 | 899.3 | 828.1 | 1103.2 | >= 687.5 |
| fmax_mhz, parasitics, old ring | 599.8 | - | - | 487.7 | 702.2 | |
| fmax_mhz, now | 907.1 | 944.4 | 844.5 | 733.1 | 1069.2 | |
| overlap_min_pct, no parasitics / old ring / now | 7.02 / 4.33 / 6.52 | 8.14 / - / 7.58 | 6.94 / - / 6.50 | 3.97 / - / 3.57 | 10.72 / - / 10.75 | >= 1 |
| kp_up_pct, no parasitics / old ring / now | 2.16 / 1.89 / 2.05 | 2.11 / - / 1.94 | 2.35 / - / 2.04 | 1.31 / - / 1.56 | 3.35 / - / 2.46 | 1.8..2.4 |
| kp_dn_pct, no parasitics / old ring / now | 2.13 / 1.83 / 2.00 | 2.04 / - / 1.89 | 2.31 / - / 1.98 | 1.25 / - / 1.61 | 3.21 / - / 2.38 | 1.8..2.4 |
| band_625 / icode_625, old ring / now | 15 / 255 (599.7 MHz) / 6 / 130 | - / 4 / 85 | - / 8 / 117 | - / 11 / 160 | - / 2 / 122 | |
| icode_span_min_pct, no parasitics / now | 11.98 / 11.11 | 13.87 / 10.60 | 11.38 / 10.68 | 8.38 / 7.54 | 16.16 / 16.25 | >= 12 (plan) |
| lsb_pct at band_625, no parasitics / now | 0.0539 / 0.0511 | 0.0589 / 0.0523 | 0.0517 / 0.0490 | 0.0421 / 0.0357 | 0.0663 / 0.0665 | 0.045..0.06 (plan) |
| phase_err_max_ui, no parasitics / old ring / now | 0.0030 / 0.0027 / 0.0010 | 0.0021 / - / 0.0014 | 0.0018 / - / 0.0009 | 0.0033 / - / 0.0021 | 0.0031 / - / 0.0008 | <= 0.03 |
| idd_ma (VCO), no parasitics / old ring / now | 0.475 / 0.712 / 0.785 | 0.437 / - / 0.717 | 0.527 / - / 0.864 | 0.432 / - / 0.711 | 0.496 / - / 0.807 | <= 3 |
| startup_ns, before (second cut's cells and bench) | 148.7 | 158.4 | 134.3 | 176.5 | 36.2 (first window) | <= 200 |
| startup_ns, now | 144.3 | 151.0 | 135.8 | 181.2 | 128.8 | |
| stuck_state_left | 1 | 1 | 1 | 1 | 1 | 1 |
| cpu_s, vco bench: old ring / now | 122 / 213 | - / 199 | - / 243 | - / 193 | - / 176 | |
| cpu_s, vco_start: old bench on the new cells / now | 919 / 705 | - / 550 | - / 607 | - / 539 | - / 368 | |

The equal loads give phase spacings of 398.3 to 401.1 ps at every corner (a quarter period, 400 ps at 625 MHz),
phase_err_max_ui 0.0008 to 0.0021 UI against the architecture's 0.03 (0.0027 at tt before, with 4, 3 and 2 buffer
inputs on the nodes).

The vco bench costs more than before (213 against 122 CPU-s at tt): eleven dummy buffers where there were six, and
the ring's currents doubled, so each transient takes more time points. Its cost is the ring session (~140 CPU-s:
the dc grid, 18 transients) and the real-load clock run (~55 to 75 CPU-s); I found no cut there that keeps its
figures. The vco_start bench costs 705 CPU-s at tt against 919 for the old bench on the same cells (`SIGNOFF_DIR=
/tmp/fx/ring/s0_tt CORNER=tt python3 benches/vco.py --start` on a copy of the tree with the old vco.py): six start-up
runs against ten and a band search of 2 to 4 transients against the whole table. Most of what is left is each run
waiting ~100 to 150 ns for nir (failure 6); mending nir would cut it by about two thirds.

Fault `tests/faults/vco_band_leg.patch` (hunk rewritten for this cell, its header unchanged and still true: the
band DAC is as before): on a copy of the tree with the patch applied (`cp -r /work/main /tmp/fx/ring/faultcopy`,
`patch -p1 < tests/faults/vco_band_leg.patch`, `SIGNOFF_DIR=/tmp/fx/ring/fault2_vco_tt CORNER=tt python3
benches/vco.py`): overlap_min_pct = -26.98 (< 1: caught), band_nonmonotonic 1, band_step_max_pct 39.99 (band 3 -> 4 jumps from 500-576 to 745-831 MHz, band 8 = band 0 at 414.7 MHz), band_625 3 at icode 255, 166 CPU-s, exit 0.

#### Not met, and open

- **Kp at the crossings**: 1.56 / 1.61 % at ss_cold and 2.46 / 2.38 % at ff_hot_lv (was 1.31 / 1.25 and 3.35 /
  3.21), against 1.8 to 2.4 %. ff_hot_lv's dn is inside, its up 0.06 over; ss_cold 0.2 under. The cause was the
  legs' mirrors (failure 5), not the ring's exponent in I_sum as the second cut's notes had it; what is left is
  XPK's copy of I_sum (0.90 of XPS at ss_cold, 1.22 at ff_hot_lv: its drain at nk, 0.7 to 0.9 V, against ps at
  0.64 to 1.07 V). A fraction other than 1/48 moves both crossings the same way (the spread, 1.58 times, is wider
  than the window's 1.33), and tt, ss and ff sit at 1.89 to 2.05 %. Next: a copy of I_sum whose drain sits at V(ps).
  A PMOS cascode biased from a stack of two PMOS diodes has no headroom at ss_cold (Vsg 1.07 V at 1.71 V), so it
  takes a small amplifier holding XPK's drain at ps, or the legs moved to the DAC side.
- **vco_integral_span**: the smallest span over the bands is 11.11 / 10.60 / 10.68 % at tt / ss / ff (was 11.98 /
  13.87 / 11.38), 7.54 % at ss_cold. The LSB law is unchanged (rtl/fogrx_cdr.sv's table), so the span's share of
  band 0's f follows the ring's exponent in I_sum there: span / f(band 0, icode 0) is 0.0268 / 0.0227 / 0.0272 at
  tt / ss / ff against 0.0279 / 0.0289 / 0.0278 before, and band 0 runs a little lower (414.7 against 429.2 MHz
  at tt). The plan's span needs either a larger LSB (the RTL's law) or a ring whose f follows I_sum more closely
  at its low bands. The LSB at band_625 is inside 0.045 to 0.06 % at tt, ss and ff (0.0490 to 0.0523 %).
- **Start-up waits for nir** (failure 6): 181.2 ns at ss_cold (seed 2) against the 200 ns row, 19 ns to spare;
  under signoff the seeds differ (its seed times 10 plus 1 to 4), so ss_cold's worst may land closer.

### Second cut (design review L1, L3, L7, L8): what changed

- **Start-up (L1).** The main inverters still form one loop of eight inversions, but the pair latch is now two
  cross-coupled NMOS devices that pull their node low through the node's own sink, and the sink (3 x I_sum) is
  1.5 times the starved pull-up (2 x I_sum). A pair resting both high is pulled down to mid-rail, where the
  cross-coupled pair resolves it; a pair both low makes the next pair both high. So the first cut's state
  (o_k = ob_k) cannot rest, and the ring starts from a supply ramp with no `.ic`. The PMOS half of the old latch
  is gone (with a PMOS pull-up latch as strong as the NMOS one, a flip would be blocked on both edges).
- **Kp (L3).** Two legs, each one finger of a 59-finger copy of I_sum, sink from the summing diode ps (dn leg on
  unless dn, up leg on when up): the step is a fixed fraction of the control current, not a switch's charge.
- **Integral DAC (L7).** Each leg's current always flows, steered by two equal NMOS switches into ps or into a
  dump diode pd that sits near ps, behind a cascode gated by ib: a carry moves neither a leg's drain nor the gate
  line nir. Two thirds of the LSB current near 625 MHz is a copy of I_sum (XPIP), so the LSB at the band
  nearest 625 MHz is about even over the corners (that band's I_sum differs by corner).
- **Bench (L3, L8).** Every run at the lane's settings (`spice.LANE_OPTIONS`, `spice.LANE_TSTEP`); f is the mean
  of four periods; a run that shows too few periods is re-run from the period it measured (at most twice). New
  figures: startup_ns, stuck_state_left, carry_kick_pct, carry_settle_ns, and the model's kp_up, kp_dn,
  drift_per_c, drift_per_v, t_code; `model_table(wd)` for model/characterise.py.

### Second cut: failures met, cause and fix

Scratch runs are in `build/vco_try` (not kept): a harness that puts a candidate cell into the vco bench's deck.

1. **Kp 0.77 % for a 3 % current step, tt** (first try: per-node Kp fingers beside each starving source, their
   sources on switched rails; 0.89 % at ff). The ring's edges are mostly charge sharing: each pull-up starving
   source's drain node sp_x (~17 fF: a 16 um device and the switch's source) sits near vdd between edges and
   dumps into the output (~20 fF) when the switch closes; a unit that adds only current barely moves f (adding
   fingers to XPM, which adds both current and sp_x charge, moved f 0.92 % per 1 % at tt). Fix: the Kp legs
   act on ps itself, as a band or icode step does.
2. **Kp through ps does not track the corners.** With a 1/40 leg: 1.78 % (ss_cold), 2.35 % (ss), 2.63 % (tt),
   3.1 % (ff): f's exponent in I_sum runs 0.71 to 1.24 over the corners. Tried, each at ss_cold and ff
   (`build/vco_try`, one band, icode 128): (a) the legs on ns only: 0.03 % (the pull-down barely sets f);
   (b) the starving device at the output and the switch at the rail: 180 / 267 MHz at band 6 and Kp 1.1 / 1.75 %
   (slower, and no better: the rising node now waits for the latch to release); (c) starving devices 2 and 4
   times smaller to cut the charge sharing: the rising edge jumps less, the latch pulls it back, and o0 - ob0
   crosses zero more than twice a period. Kept: the ps legs, at 1/59, centred on the locked corners. Open: Kp at
   ss_cold (figures below). A ring whose edges are set by the starved current alone (a latch that does not
   fight the rising edge, or output-side starving with a weaker latch) is the next step.
3. **Integral span against LSB over the corners.** With a fixed LSB current (from ib) the span at the band
   nearest 625 MHz is ~16 % at ss (band 2, hot: fast) and ~11 % at ff (band 8, cold: slow), a ratio of 1.44
   against the 1.28 that the window (span >= 12 % in every band, LSB <= 0.06 %) allows. A part proportional to
   I_sum raises the LSB where I_sum is large (ff's band), and evens the two: one XPS finger (XPIP, ~I_sum/13) gave
   ss band 3 20.8 %, ff band 8 19.1 % at D = 137 (ratio 1.09), but ff band 0 then had the smallest span (16.0 %):
   the worst ratio over bands and corners was 1.30. A weaker copy (w 0.42, L 1) gave 30 nA, no proportional part
   at all (the long PMOS is below threshold at ps's Vsg): span 8.7 % at tt band 6. Kept XPIP at one finger and
   D = 183 (figures below).
4. **Settling check failed on numerical noise** ("not settled (0.027 % between successive periods)", tt, scratch
   harness): single periods scatter by +-0.2 ps at a 20 ps step. Fix: f is the mean of four periods and the
   check compares the mean of the last two periods with the two before (limit 0.05 %).
5. **A code step kicked f by -30 % for a period, then took 20 ns to settle** (tt, band 6, icode 127 -> 128 in one
   transient): the steering switches were sized m = 2^k (54 um for the MSB), and their common node dc_k swung
   1.3 V between ps's level and vdd (the first dump), so each edge moved ~100 fC into ps. Fix: minimum switches,
   a dump diode pd at ps's level reached through an NMOS switch like the ps one (icode inverted twice in the
   cell, so icode still drives two gates): kick -0.9 % for one period. **Then the carry was -3.8 LSB**: the MSB
   cascode (4 fingers at 5 uA) held its leg's drain lower than the small bits' (DIBL in the L = 2 legs). Fix:
   cascode fingers in proportion to the bit current from bit 2 up (equal drain voltage): carry +1.2 LSB, kick
   +0.5 % / -1.4 % for one period (tt, band 5). The rest of the kick is the switches' channel charge on ps.
6. **Another run wrote into `build/vco/tt` while the vco bench ran there** (a model characterisation importing
   vco.py at the same time): my runs now use `SIGNOFF_DIR=build/vco_try/run_<corner>`.

### Second cut figures

Runs: `SIGNOFF_DIR=build/vco_try/run_<c> CORNER=<c> python3 benches/vco.py` on the cell of commit 77a85d1 (the
same devices as 1e69c27); tt and ss ran the bench of 1e69c27 (start-up: one ngspice run per band and seed),
ff and the crossed corners the bench of 0a26f41 (one run per seed). cpu_s is on a machine at load 14 to 15 on 8
cores; ff and ss_cold include the longer start-up re-runs (below).

| figure | tt | ss | ff | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh | target |
|---|---|---|---|---|---|---|---|---|
| fmin_mhz (band 0, icode 0) | 429.2 | 480.1 | 409.7 | 352.8 | 505.6 | 477.2 | 410.3 | <= 562.5 |
| fmax_mhz (band 15, icode 255) | 974.3 | 1077.2 | 899.3 | 828.1 | 1103.2 | 1071.9 | 900.3 | >= 687.5 |
| overlap_min_pct | 7.02 | 8.14 | 6.94 | 3.97 | 10.72 | 8.10 | 6.95 | >= 1 (locked), 2 (plan) |
| band_step_max_pct | 5.11 | 5.94 | 4.56 | 4.54 | 5.62 | 5.90 | 4.57 | <= 6 |
| icode_span_min_pct | 11.98 | 13.87 | 11.38 | 8.38 | 16.16 | 13.80 | 11.39 | >= 12 |
| lsb_pct at band_625 | 0.0539 | 0.0589 | 0.0517 | 0.0421 | 0.0663 | 0.0586 | 0.0517 | 0.045..0.06 |
| band_625 / icode_625 | 5 / 134 | 3 / 108 | 7 / 89 | 9 / 111 | 2 / 130 | 3 / 118 | 7 / 86 |  |
| kp_up_pct | 2.16 | 2.11 | 2.35 | 1.31 | 3.35 | 2.12 | 2.35 | 1.8..2.4 |
| kp_dn_pct | 2.13 | 2.04 | 2.31 | 1.25 | 3.21 | 2.05 | 2.30 | 1.8..2.4 |
| MSB carry step (LSB) | 1.19 | 0.89 | 0.92 | 0.47 | 0.86 | 0.89 | 0.75 | > 0 |
| carry_kick_pct (one period) | 1.28 | 0.68 | 1.08 | 2.25 | 0.66 | 0.70 | 0.96 |  |
| carry_settle_ns (to 1 LSB) | 2.55 | 2.59 | 2.29 | 2.82 | 2.52 | 2.85 | 2.23 |  |
| t_code (ns, 1/e of a 64-LSB step) | 0.93 | 1.55 | 1.12 | 1.88 | 0.80 | 0.36 | 1.03 |  |
| startup_ns (worst of 10 runs) | 39.9 | 38.0 | 134.1 | 176.5 | 36.2 | 38.0 | 134.1 | <= 200 |
| stuck_state_left | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| phase_err_max_ui (real loads) | 0.0030 | 0.0021 | 0.0018 | 0.0033 | 0.0031 | 0.0020 | 0.0029 | <= 0.03 |
| idd_ma (vco) | 0.475 | 0.437 | 0.527 | 0.432 | 0.496 | 0.436 | 0.526 | <= 3 |
| ck0 duty (%) | 57.6 | 59.8 | 56.9 | 57.3 | 56.2 | 59.8 | 56.9 | ~50 |
| drift_per_c (%/C, +10 C) | 0.168 | 0.117 | 0.202 | 0.260 | 0.097 | 0.107 | 0.203 |  |
| drift_per_v (%/V, +30 mV) | 4.30 | -12.40 | 28.88 | 32.05 | -4.31 | -12.78 | 29.29 |  |
| interp_err_pct | 0.013 | 0.021 | 0.081 | 0.038 | 0.018 | 0.032 | 0.026 |  |
| cpu_s | 561 | 566 | 1218 | 1062 | 264 | 262 | 873 | ~360 |

What the crossed corners showed, and what was done:
- **Kp at the crossed corners: 1.31 / 1.25 % at ss_cold (ss, -40 C, 1.71 V) and 3.35 / 3.21 % at ff_hot_lv
  (ff, 125 C, 1.71 V)**, against 1.8 to 2.4 % (ss_rclow 2.12 / 2.05 %, ff_rchigh 2.35 / 2.30 %). The legs are a fixed fraction (1/59) of
  I_sum, but f's exponent in I_sum runs from ~0.75 (ss_cold) to ~1.9 (ff_hot_lv): the rising edges are mostly
  charge sharing from the starving sources' drain nodes (failure 2 above), whose share of the edge depends on
  the devices' overdrive. Not mended: no fixed ratio of the control current tracks a ring whose f is not
  proportional to it. With one fraction, 1/59 holds tt, ss, ff and ss_rclow (2.04 to 2.35 %); the spread over
  the seven corners (2.7 x) is wider than the window (1.33 x) at any fraction.
- **ss_cold, ff and ff_rchigh: start-up 177 / 134 / 134 ns**, after the first 45 ns window showed the ring still changing its
  period, so the bench re-ran those seeds to 320 ns (its one bounded re-run). Cause: in a run without mismatch
  (and with some seeds) the ring waits at the common-mode point (o_k = ob_k ~ 0.75 V at ss_cold) until ~115 ns
  (the symmetric state is a saddle: the pair resolves only as fast as its small asymmetry grows), then runs
  1 to 10 % slow for tens of ns before it settles to the final period. Within the 200 ns the sequencer waits
  (256 ns after reset), with 23 ns to spare at ss_cold. Open: a start pin driven by `vco_start` that forces one
  pair apart during reset would take the wait out.
- **Integral span short of 12 % in the lowest band: 11.98 % (tt), 11.38 % (ff, ff_rchigh 11.39 %), 8.38 %
  (ss_cold)**; LSB at
  band_625 inside 0.045 to 0.06 % at tt, ss, ff (0.052 to 0.059 %). Three scalings were run (failure 3): fixed
  LSB (ss/ff span ratio 1.44), I_sum-proportional LSB (worst ratio 1.30), and the mix kept (ss band_625 15.0 %,
  ff band 0 11.38 %: ratio 1.32). The window allows 1.28: with span >= 12 % everywhere the LSB at ss would be
  0.062 %. Cause: the ring's f per uA at the band nearest 625 MHz differs by corner (hot ss is fast, cold ff
  slow), the same cause as the drift (L4). Mended only by a control current that tracks temperature (part 7,
  not started).
- **MSB carry and kick at ss_cold: +0.47 LSB, 2.25 % for one period**: monotonic, the kick is the steering
  switches' channel charge on ps (failure 5), larger where ps's overdrive is smallest.
- **ck0 duty 57 to 60 %** (first cut 52 to 53 %): the new ring's falls are faster than its rises (the sink is
  1.5 x the pull-up), and the buffers take their edges from the falling inb. Every sampler phase still comes from
  the same edge type, so the phase spacing holds (<= 0.0033 UI); only the duty moved.
- **Drift (L4), not worked on (part 7 was conditional on 1 to 6 by 05:45 UTC)**: +0.12 to +0.26 %/C at fixed codes
  (about +20 to +40 % over -40..125 C), and +4 to +32 %/V of supply (ss: -12 %/V), from the kp_drift runs
  (+10 C, +30 mV at the 625 MHz point).
- **Bench cost: 262 to 1218 CPU-s a corner** against about 360: 262 at ff_hot_lv and ss_rclow (one ngspice run
  per seed, no re-run), 561 / 566 at tt / ss (one run per band and seed), 1062 / 1218 at ss_cold / ff (with the
  320 ns start-up re-runs; ff_rchigh 873). The start-up transients (L1) are half of it. Not mended.
- **Fault `tests/faults/vco_band_leg.patch`** (band MSB switch on band2): checked at tt with the bench's table
  (`characterise`, the patched cell in a copy; build/vco_try/fault_tt): the patch applies; bands 4..7 equal
  bands 12..15 and bands 8..11 equal 0..3, so overlap_min_pct falls from 7.02 to -29.6 % (locked row
  vco_overlap), band_step_max_pct rises from 5.11 to 43.9 %, band_nonmonotonic from 0 to 1, and no band covers
  604..788 MHz: nearest_625 gives band 3 at icode 255 (603 MHz), so the model's training cannot reach 625 MHz.
  The first try stopped the bench ("f(I_sum) is not monotonic over the samples": bands 0 and 8 gave equal
  samples); samples of equal I_sum are now merged, so the bench prints the moved figures instead.

### Bench cost (issue 8: CI within 30 minutes)

What changed (benches/vco.py, commit d33f05a; benches/spice.py `header_mismatch`, commit 2e48778):
- The ring's figures run in one ngspice session in pipe mode (`Session`: `ngspice -p`, a command at a time).
  A transient halts at a set time (`stop when time > t`, then `delete` of that stop by its number) and resumes,
  so each run goes on only until its figure has settled, instead of fixed lengths sized from a low guess with
  re-runs from t = 0. The code pins are driven by B sources from two index sources (Vbsel, Visel): one `alter`
  sets a code, and dc sweeps of the indices give I_sum of all 144 points (6 CPU-s against 21 for 150 ops).
- The table: f(I_sum) from six transients (FIT_POINTS: bands 0, 4, 8, 12, 15 at icode 0 and band 15 at 255)
  through a natural cubic spline in log-log, against eleven with linear interpolation; the 625 MHz point (the
  model's lock point, Kp's reference) is a transient of its own and band_625's row is scaled to hold it exactly.
- A point's settling: f from the last four periods after >= 1.5 periods from the .ic (was 2.5: from the .ic the
  ring's second period is already within 0.01 % of its steady one, tt), one period more at a time while the last
  two periods differ from the two before by > 0.05 % (the old limit), at most six.
- t_code from a 64-LSB step out of the 625 MHz point's own transient; the carry (bench only) from
  127 -> 128 -> 127 in 12 ns windows (was 25 / 20 ns), its LSB from the table's slope at band_625.
- The clock run at real loads is sized from the measured f (6.3 periods, was 7.5 of a low guess).
- Lane loads: CAP_SAMPLER 55 fF and CAP_CKW 100 fF were estimates that counted the 40 fF wire twice (the deck
  has its own 40 fF on each phase). Measured (`CORNER=<c> python3 benches/vco.py --loads`: the charge the real
  loads take from an ideal 625 MHz clock while it is high, over vdd): sampler + alex per phase 19.4 / 19.3 /
  19.6 fF, ckw (div5 + 4 demux) 87.7 / 87.5 / 88.4 fF at tt / ss / ff; now 19.4 and 88 fF. The ring barely sees
  them (f at real loads against these: f_realload_err_pct +0.014 %, tt).
- Start-up: every run goes on until the start it shows is final (below), with a 200 ps largest step (was 50 ps:
  while the ring runs the truncation-error control keeps steps at ~18 ps; the slow ramp costs 4x less).

Failures met, cause and fix:
1. **Codes changed in a running ring read f low for tens of ns** (tt, scratch session `build/E_tail`): after a
   64-LSB icode step at band 5, f was 0.18 % low 5 ns after the step, 0.10 % at 15 ns, 0.03 % at 45 ns (the
   integral gate line nir follows I_sum through XPIP, ~18 ns); after band steps at icode 0 the table's samples
   came out 0.06 to 0.08 % below transients from their own operating point. A settling check over a few periods
   does not see a tail that slow. Fix: every frequency a fresh transient from its own operating point (as the
   first cut found, failure 3); only t_code and the carry are taken in a running ring, as they are meant.
2. **A period is not known to 0.2 ps**: at the lane's 20 ps step single periods scatter by up to 0.1 % above
   ~650 MHz (787.4 to 788.4 MHz over six periods at band 12, tt), a beat of the step pattern with the period;
   cubic crossings only help at low f. So the settling tolerance stays at the old 0.05 %, and the four-period
   f carries ~0.03 %: Kp (a difference of two f) moves by up to 0.05 points between runs (tt: 2.157 / 2.128 %
   old, 2.162 / 2.138 % and 2.185 / 2.084 % in two new runs).
3. **`delete all` in the pipe session dropped the deck's `.save` list**: the dc sweep's device vector then held
   only its last value and the table came out flat. Fix: a stop that has fired is deleted by its number.
4. **The start-up row was judged on the ring's first, slow mode** (`CORNER=tt python3 benches/vco.py`, old bench:
   startup_ns 39.9 at tt). From the supply ramp the ring first runs ~6 % slow, steady within 0.1 % for ~70 ns
   (582 against 622 MHz, tt, band 5, nominal), then moves to its own mode at ~210 ns (a 280 ns run at the old
   50 ps step, build/E_st3: start 142.8 ns; 141.3 ns at 200 ps). The old 45 ns window ended inside the slow mode
   and took it for the final period; at ff the re-run to 320 ns saw the change (134 ns). Mismatch seeds do the
   same (tt seed 1: 726 then 779 MHz). A run now ends only when the start it shows has held 8 ns, its period no
   longer moves (0.1 % between the last four periods and the four before) and its f is within 2 % of the f the
   ring runs at from the running-state .ic under the same header (the table's value nominal; for a seed, a
   transient of its own: seeds move f by -17 to +26 % at ff, band 7). At 230 ns after 90 % supply without that,
   the run is judged whole, as before. **Start-up is 148.7 / 158.4 / 134.3 ns at tt / ss / ff** (tt nominal
   141.3, seeds 120.1 to 148.7; ss worst seed 4 at band 3): the row (200 ns) holds with 42 ns to spare at ss, not
   the 162 the old figure (38.0) showed. For the cell's owner: the open start pin (`vco_start`
   forcing one pair apart during reset) would take out the slow mode's wait, not just the saddle's.

Figures, before and after (`CORNER=<c> python3 benches/vco.py` with SIGNOFF_DIR set to a scratch folder; before:
the bench of commit d9283f5 on the same cells, run at tt here on a machine at load ~4; ss and ff before are CI's):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fmin_mhz / fmax_mhz | 429.2 / 974.3 | 429.2 / 974.0 | 480.1 / 1077.2 | 480.1 / 1077.2 | 409.7 / 899.3 | 409.6 / 900.2 |
| overlap_min_pct | 7.02 | 7.01 | 8.14 | 8.14 | 6.94 | 6.97 |
| icode_span_min_pct | 11.98 | 11.95 | 13.87 | 13.87 | 11.38 | 11.43 |
| lsb_pct (band_625 / icode_625) | 0.0539 (5 / 134) | 0.0538 (5 / 134) | 0.0589 (3 / 108) | 0.0589 (3 / 108) | 0.0517 (7 / 89) | 0.0521 (7 / 90) |
| interp_err_pct | 0.013 | 0.022 | 0.021 | 0.002 | 0.081 | 0.031 |
| kp_up_pct / kp_dn_pct | 2.157 / 2.128 | 2.185 / 2.084 | 2.11 / 2.04 | 2.112 / 2.046 | 2.35 / 2.31 | 2.398 / 2.341 |
| carry_step_lsb / kick_pct / settle_ns | 1.19 / 1.28 / 2.55 | 0.93 / 0.78 / 2.23 | 0.89 / 0.68 / 2.59 | 0.89 / 0.78 / 2.77 | 0.92 / 1.08 / 2.29 | 1.04 / 1.33 / 2.68 |
| t_code (ns) | 0.93 | 1.32 | 1.55 | 1.30 | 1.12 | 1.31 |
| drift_per_c (%/C) / drift_per_v (%/V) | 0.168 / 4.30 | 0.170 / 4.95 | 0.117 / -12.40 | 0.117 / -12.22 | 0.202 / 28.88 | 0.205 / 27.46 |
| phase_err_max_ui / f_realload_err_pct | 0.0030 / -0.0001 | 0.0031 / +0.014 | 0.0021 / - | 0.0020 / +0.001 | 0.0018 / - | 0.0018 / +0.001 |
| startup_ns (worst of 10) | 39.9 (slow mode) | 148.7 | 38.0 | 158.4 | 134.1 | 134.3 |
| stuck_state_left | 1 | 1 | 1 | 1 | 1 | 1 |
| cpu_s, vco bench | 359 (CI 310) | 634 | (CI 300) | 585 | (CI 998) | 884 |
| cpu_s, model_table | 131 | 56 | 136 | 41 | 184 | 73 |

tt before: `SIGNOFF_DIR=build/E/old/tt CORNER=tt python3 build/E/old/run_old.py` (a driver around a copy of commit
d9283f5's benches/vco.py, timing each step: table 74 CPU-s of which 21 the I_sum ops, row 24, Kp and drift 34,
code steps 24, clock run at real loads 58, start-up 144). ss and ff before: the second cut's table above (same
devices, an older bench) and CI's cpu_s. After: `SIGNOFF_DIR=build/E/new/run_<c> CORNER=<c> python3
benches/vco.py` on commit d33f05a, the machine at load 4 to 7 on 8 cores. model_table: `CORNER=<c> python3 -c
'import sys; sys.path.insert(0, "benches"); import vco, spice; vco.model_table(spice.workdir("E_mt"))'` (after),
and the same on a copy of d9283f5's vco.py (before, build/E/old/run_old_mt.py); ff after overlapped a few seconds
of another of my runs and the machine was at load 7.

The model's table against the old one (model_table's vco_table.txt, all 144 points): largest difference 0.064 %
(tt), 0.049 % (ss), 0.132 % (ff, band 7 icode 255; the new row at band 7 is within 0.031 % of transients at
icodes 0, 64, 128, 192, 255 (interp_err_pct), the old one was within 0.081 %); mean +0.00 / +0.01 / +0.02 %.
At the 625 MHz point the new table is exact (its own transient); the old one was read off linear interpolation.

Not met, and why:
- **vco bench cost: 634 / 585 / 884 CPU-s at tt / ss / ff against 300.** The ten start-up runs are ~80 % of it:
  each must run until the ring leaves its slow first mode (failure 4), 230 to 265 ns of simulated time of which
  ~130 ns oscillating at ~57 time points a ns (the truncation-error control, not the largest step), ~7.7 ms a
  point. The old bench cost less at tt and ss only because its 45 ns window stopped inside the slow mode. What
  would cut it: fewer start-up runs (the row names nominal and seeds 1 to 4, not the two bands: band_625 beside
  the reset band 8 doubles the runs; not done, the row's meaning is the lead's), or the cell's start pin.
- **model_table at ff: 73 CPU-s against 60** (tt 56, ss 41). Eleven transients of ~6 periods each at the lane's
  20 ps step, one dc grid: what is left is simulated periods; fewer fit points lose accuracy (five points: 0.07 %).
- **Kp at ff is 2.398 % against the 2.4 % limit** (old 2.35). Not the measurement: a scratch session at ff, band 7,
  icode 90 (build/E_kp) gave kp_up 2.398 / 2.398 / 2.399 % with 1.5 or 2.5 periods from the .ic and four or eight
  periods averaged; with the old load estimates (55 / 100 fF) 2.385 % (build/E_kp2). So the measured loads add
  ~0.013 points and the old 2.35 sat low in the ~0.05-point scatter of one four-period run (failure 2). The row
  holds by 0.002 points at ff: the Kp leg's fraction (1/59) is the cell owner's to revisit.
- t_code and the carry figures are quantised to a period (~1.6 ns) and carry ~1 LSB of period noise: t_code
  0.93 -> 1.32 ns (tt) is that, and the step now from the 625 MHz point rather than from icode 127.

Fault `tests/faults/vco_band_leg.patch`: still applies to cells/fogrx_vco.spice (`patch -p1 --dry-run`); on a
patched copy the new ring session runs through (`ring_figures(wd, bench=True)`, tt, build/E/fault): overlap_min
-29.7 % (was -29.6 %), so vco_overlap still fails; band_625 comes out as band 11 at icode 255, the same current as
band 3 under the fault (the old bench named band 3). The whole bench under the fault, and the model bench's fault
(vco_band_leg_model), were not run.

The start-up split off (after the above): the ten start-up runs and the stuck state are now their own
bench, `vco_start` (`python3 benches/vco.py --start`: the table from `model_table`, then `startup()`), so that the
fault vco_band_leg, judged on vco_overlap, reruns only the bands. The rows vco_startup and vco_leaves_stuck_state
read vco_start's figures; nothing else moved. The bands alone cost 124.9 CPU-s at tt (`CORNER=tt
SIGNOFF_DIR=build/lead/vco_tt python3 benches/vco.py`: fmin 429.2, fmax 974.0 MHz, overlap 7.01 %, Kp 2.185 /
2.084 %).
The five start-up sessions (nominal and seeds 1 to 4) are independent ngspice runs in their own folders, so the
vco_start bench runs them side by side (START_JOBS = 5, one thread each): in run D (`bash .ci/run` on a clean clone
of 1ed823e) vco_start took 913 s wall at ff and was the spec part's last job (started at 725 s, signoff schedules
the benches in the order of the rows that name them). Same figures after (`CORNER=tt SIGNOFF_DIR=build/lead/vcos_tt
python3 benches/vco.py --start`: startup_ns 148.7, the ten runs 120.1 to 148.7 ns, as in run D), 611 CPU-s in about
3.5 minutes wall.

- **Bench cost, issue 9:** run F (`bash .ci/run` on a clean clone of d12f314) took 112 / 144 / 123 CPU-s for the
  bands (vco) and 630 / 533 / 945 CPU-s for the five start-up sessions (vco_start) at tt / ss / ff. The ~360 CPU-s
  a corner of the table above was this block's own aim, not a figure of the specification or the architecture
  (whose cost figures are CI within 30 minutes, met, and the lane's CPU second a UI, listed as `lane_cost`), so it
  is no longer on the pending list.

### First cut: failures met, cause and fix

1. **`Fatal: Dsub = -1.61 is negative` (BSIM4 parameter check), tt, scratch deck.** `XNB_2 w=4 l=1 nf=4`: with
   `nf` the kit's model is binned on the total width but evaluated per finger (1 um), outside its bin. Fix: unit
   devices replicated with `m=` (a 1/1 unit with m=4 gives 4.0x the unit's current), `nf` dropped everywhere.
2. **Frequency not set by the control current, tt, scratch deck.** The first ring (3x starving mirrors, 0.45 pF
   MIM on each bias line) settled over ~5 periods: the ring's kick through Cgd shifts ps by ~3.5 mV while it runs,
   and the MIM made that node slow (tau ~2 periods), so a frequency needed ~8 periods to settle to 0.01 %. Fix:
   starving devices at L = 0.15 and no decoupling: ps/ns settle in < 2 periods; the ripple they carry is
   periodic and adds no jitter in the lane's deterministic run.
3. **A ~25 ns tail after every icode step, tt, bench with the codes stepped by PWL in one transient.** The integral
   DAC's gate line `nir` carries ~3 pF of long weak-inversion legs from a 0.12 mS diode; each leg's drain jump
   kicks it. The bench now gives every point its own operating point (alter + a fresh transient from the .ic).
   Open for the product: a CDR that steps icode in the lane would see this glitch at each carry; a current-steering
   leg (the leg's current switched between ps and a dump node, so its drain never jumps) removes it.
4. **Bench cost, tt: 144 transient points took ~20 CPU-minutes** (0.6 s per ns of ring with its eleven
   buffers). Fix: the table in two steps (operating points for I_sum at all 144 codes, f(I_sum) from transients
   at 11 codes across the range, log-log interpolation), band_625's row re-run as transients as a check
   (`interp_err_pct` 0.002 to 0.03 %); the buffer lost its cross-coupled pair (14 to 8 devices). Now ~3.5 min at
   tt (with the drift runs), ~3 min at ss, ~4.5 min at ff on the shared machine: still over the 3 CPU-minute aim.
5. **Kp 4.5 % with NMOS 0.42/0.2 units, tt.** In this kit a 0.42 um NMOS at L = 0.2 carries more than one at L =
   0.15 (bin edge); at equal L the narrow unit's share is not its width ratio. **Then Kp 1.45 % at ff against
   2.0 % at tt with NMOS-only units**: the period is set mostly by the pull-up (rising) edges, more so when cold.
   Fix: the units moved to the pull-up sources of stages 1 and 3. The step then comes mostly from the charge the
   switched unit's node adds to sp_x on each edge, not from the unit's DC current (a two-device stack barely
   changed it; the switch width did): switches 0.7 um give Kp 2.1/2.0 % at tt.
6. **MSB carry f(128) - f(127) = -0.94 LSB, tt.** The integral legs are in weak inversion at L = 2, where DIBL is
   ~1 % per 20 mV of drain voltage; the 6.7 uA MSB through a minimum switch had ~20 mV more drop than the small
   bits. Fix: switch width in proportion to the bit current (<= 1 uA/um): the carry is +1.05 LSB (tt).
7. **Clock run with only 5 crossings, tt**: 5.5 periods of the low estimate was too short once the estimate was
   calibrated to the corner. Fix: 6.5 periods.
8. **Drift run too short at -40 C and 1.71 V, tt**: that case is 28 % slow. Fix: the drift transients are sized
   for -40 %.

### First cut: what did not meet its target, and why

- **Drift (tt process): f at fixed codes moves -27 % / +24 % over -40..125 C and 1.71..1.89 V**, against an
  integral range of -6 / +9 % around 625 MHz: not covered (`drift_covered = 0`). The starved stage switches when
  its input ramp reaches the next stage's threshold, so f ~ I / (C Vt): the threshold's temperature coefficient
  and the headroom at 1.71 V set f at fixed current (cold and low supply are slow). Band selection absorbs it at
  training (every corner covers 562.5..687.5 MHz with > 7 % overlap), but a lane trained cold and heated would
  need a band step. Fix for the next round: a control current that tracks the threshold (a Vgs/R base current,
  or the summing diode degenerated by a resistor so the starving copies grow as mobility rises when cold).
  Probe (scratch copy of the cell, tt process, one code near 625 MHz, not committed): the ring's temperature
  term alone is -20 / +21 % at -40 / 125 C and the supply term -5 / +5 % at 1.71 / 1.89 V; a 2 kOhm
  res_high_po under the summing diodes (diodes widened 2x) halves the temperature term to -12 / +14 %, and
  4 kOhm gives -11 / +12 %: degeneration alone is not enough, and it raises f per uA, so the band plan and Kp
  would have to be redone with it.
- The same cause spreads the integral gain over corners: the LSB at band_625 is 0.047 % (ff) to 0.069 % (ss), and
  the smallest integral span is 11.3 % at ff (top band) against 12 %. With one DAC scale, the window 0.045 to
  0.06 % (a ratio of 1.33) cannot hold a spread of 1.48; the scale was left where tt and ff keep the LSB window
  and tt, ss keep the 12 % span.

### First cut figures (vco bench on commit 65db038: `CORNER=tt|ss|ff python3 benches/vco.py`)

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| fmin_mhz (band 0, icode 0) | 411.8 | 466.7 | 399.2 | <= 562.5 |
| fmax_mhz (band 15, icode 255) | 907.8 | 999.8 | 808.8 | >= 687.5 |
| overlap_min_pct | 9.18 | 9.19 | 7.88 | >= 1 |
| band_step_max_pct (of 625 MHz) | 4.74 | 5.42 | 3.78 | <= 6 |
| icode_span_min_pct | 13.03 | 12.92 | **11.22** | >= 12 |
| lsb_pct at band_625 (min..max over bands) | 0.0575 (0.051..0.063) | **0.0688** (0.051..0.074) | 0.0463 (0.044..0.050) | 0.045..0.06 |
| band_625 / icode_625 / f_625_mhz | 6 / 101 / 624.87 | 3 / 124 / 625.02 | 8 / 135 / 624.89 | |
| kp_up_pct / kp_dn_pct | 2.13 / 1.99 | 1.81 / 1.82 | 2.37 / 2.08 | 1.8..2.4 |
| MSB carry step (LSB) | 1.05 | 1.39 | 1.02 | > 0 |
| phase_err_max_ui (real lane loads) | 0.0082 | 0.0104 | 0.0055 | <= 0.03 |
| idd_ma (vco) / ckbuf mA | 0.41 / 0.10 | 0.38 / 0.10 | 0.45 / 0.11 | 3 / 0.6 |
| o0 crossing to ck0 rising (ps) | 231 | 283 | 182 | |
| ck0 duty (%) | 52.1 | 52.9 | 52.7 | ~50 |
| start-up to 0.1 % (ns) | 1.55 | 3.16 | 1.54 | |
| real loads against capacitor estimates, f | -0.025 % | -0.092 % | +0.021 % | |
| interpolated table against transients | 0.005 % | 0.016 % | 0.017 % | |

The phase spacing alternates (394 / 406 ps at tt): in cells/fogrx_lane.spice the ring nodes carry unequal
numbers of buffer inputs (o0/ob0 4, o2/ob2 3, o1/ob1 and o3/ob3 2 each), so the quarter o0->o2 (stages 1, 2:
5 inputs) is shorter than o2->ob0 (stages 3, 0: 6 inputs). Four buffer inputs on every ring node (one more dummy
on o2/ob2, two more on o1/ob1 and on o3/ob3) would remove it; it is inside the 0.03 UI limit as it stands.

Kp at ss (1.81 %) sits at the lower limit and kp_up at ff (2.37 %) near the upper one: the window holds, with no
margin for mismatch. Bench time on the shared machine: tt 3.9 min (with the drift runs), ss 3.5, ff 4.7 (user CPU).

The lane deck (benches/lane.py) runs `tran 20p` at the default trtol: on this ring that reads f about 0.3 % low
against the converged value the vco bench reports (`.options trtol=1`, checked against 2 ps steps), which is
more than the 0.1 % residual the lane allows unless it corrects for it from its own run (it appears to).

## fogrx_demux and fogrx_div5: design notes

Failures met while designing, with cause, fix and the run that showed them.

1. Slow clock rails and output (first cut). `CORNER=tt python3 benches/check_demux.py`, tt: load 344 ps and demux q
   321 to 333 ps after the ck edge; ckp lagged ck by 180 ps (150 ps 10-90 %) in div5, whose rail drivers were minimum
   size into ~20 fF. Not a failure at tt, but the skew between ckn and ckp is the window in which master and slave are
   both open. Fix: div5 rail drivers 0.84/1.68, demux 1.26/2.52 (ckn) and 1.68/3.36 (ckp), slave gates and master
   inverters of the output flops up one step. Now load 240 ps, q 242 to 254 ps after the edge at tt.
2. Bench: the wclk-after-word-edge check failed on the first word edge, taken while the divider (started from the
   operating point, no .ic) was still entering its cycle. Fix: judge the word clock from the fourth edge on; the
   start from every state is judged separately (deck check_demux_start, .ic on each of the eight states).
3. Bench run time: 8 min 43 s with the eight start instances in the lane deck and a 10 ps step limit. Fix: a
   separate 14-edge start deck and a 20 ps limit: 2 min 10 s at tt.
4. Bench: the first d-window sweep gave a 100 ps setup time at tt because one clock-to-q reference (s4 rising, 231 ps)
   judged both directions, and s4 falls in 252 ps. Fix: one reference per direction; setup 20 ps, hold 50 ps at tt
   (`CORNER=tt python3 benches/check_demux.py`). The 50 ps hold is the ckn/ckp skew: the master's input pfet stays
   on until ckp rises. It leaves 180 ps against the fastest shift-stage clock-to-q at tt.

Not a failure, for the record: the lane's ckw comes from fogrx_ckbuf with slower edges than the bench's 50 ps. A copy
of the bench with 150 ps clock and data edges (run once from /tmp, not kept) passed every check at ff (the corner of
the shortest race paths: d hold 50 ps, shift-stage hold margin 150 ps) and at ss (d setup 50 ps, hold 70 ps; demux
q 335 to 358 ps after the word edge).

### Second cut: clocked CMOS for simulation cost (demux 130 transistors against 188, div5 54 against 84)

Design review L5: the four demuxes, alex and div5 held 1066 of the lane's ~1500 transistors. Every flop became a
clocked-CMOS (C2MOS) master-slave pair (clocked inverters, clock devices next to the output, ck as the true rail and
one shared inverter for ckb; no keepers). Failures met on the way, each from `CORNER=<c> python3
benches/check_demux.py`:

5. **The first master did not switch in the window sweep** (tt: "the window deck's first shift stage does not
   switch"). Cause: a pull-up of two 0.42 um pfets in series took ~0.4 ns to swing a master node (m4 0.29 to 1.78 V
   in 500 ps), so d arriving 200 ps before the edge was missed. Fix: 0.84 um pfets (1.26 in the first master).
6. **y droop 329 mV with an enable-gated dynamic parallel latch** (tt). The first parallel register held each bit
   on a dynamic node y for the whole word, written through a stack clock, enable, data while ck & en. Cause: at the
   ck falling edge the shift master on the data gate changed at once while en fell one gate later, so the stack's
   inner node was discharged, and it shared into y at the next ck high (1.97 to 1.57 V). Any enable-gated dynamic
   latch has such an inner node. Fix: recirculating flops (q <= load ? s : q), every node rewritten each period.
7. **y droop 319 mV with a transmission-gate mux from the slaves** (tt). Cause: load stays high ~0.25 to 0.4 ns
   after the word edge, so the mux kept the already shifted slave on its output, then shared that node into y when
   it switched back. Fix: the mux inside the master's stack (a clocked mux-inverter: inputs are gates only), fed by
   the shift masters m[k-1] (plus one extra master on s0), which hold the word's bits across the edge: y droop
   20 mV, excursion 116 mV at tt.
8. **div5's wclk and load 449 and 379 ps after ck** (tt; 594 and 523 ps with 0.42 um pfets). Cause: a C2MOS
   slave's node rises only after ckb falls (its pull-up is gated by ckb); wclk and load were taken from rising
   slaves. Fix: second slaves holding !c and !a, which fall on ck itself; wclk = !cs, load = !(as | !(b & c)):
   165 and 150 ps at tt. The widths then set wclk's duty (the slow edge of cs: 1.68 um pfets) and load's width (its
   falling edge two gates after c: a 1.68 um NOR pull-down).
9. **shift_hold_margin 26 ps against 50 at ff** (ff). Cause: a shift slave's falling edge comes on ck itself
   through two 0.42 um nfets, 36 ps after the edge at ff, against a master hold of 10 ps. (C2MOS cannot race between
   its own stages at a single clock overlap, but the check's margin is the right guard for the pin d and a slow
   clock edge.) Fix: the shift slaves' two nfets at L = 0.35 um: 68 ps and 58 ps of margin at ff.
10. **ss_cold: the window sweep's reference toggles missed** (ss_cold, "the window deck's first shift stage does not
   switch"; ss at 125 C had passed with 150 ps setup). Cause: at -40 C and 1.71 V the first master's pull-up, two
   1.26 um pfets in series, brought m4 only to 0.83 V when d fell 150 ps before the edge, and the latch held it
   there. Fix: 2.52 um pfets in the first master (the others have a whole half-period).
11. **ss: the same toggles missed after that fix** (ss). Cause: the 2.52 um pfets' drains loaded m4, and its
   pull-down, two 0.42 um nfets, brought it only to 1.03 V when d rose 200 ps before the edge (hot slows the
   nfets as cold slows the pfets). Fix: 0.84 um nfets in the first master too: setup 120 ps at ss.
12. **ff: "the d window sweep found no passing offset"** (ff, after 11). Cause: with 0.84 um nfets the first master
   still pulled m4 down for the ~40 ps that the shared ckb (21 gates) lags ck when d rose just after the edge,
   which slowed s4's fall from 58 to 67 ps, past the sweep's 10 % clock-to-q tolerance, at every hold offset. Fix:
   a private min inverter makes the first master's ckb (one gate), so its pull-down shuts ~15 ps after ck. Not the
   cause: the same failure remained (13).
13. **Bench: the sweep's clock-to-q references came from inside the new master's aperture** (ff, same failure
   after 12). s4, a floating slave node, sits above vdd by the clock's feedthrough, by an amount that depends on
   what m4 did in the half-period before: 2.01 V when d fell 150 ps before the edge (a reference toggle), 2.09 V with
   d quiet, so s4 fell in 59 ps on the reference and 67 to 68 ps at every other offset, past the 10 % tolerance
   (59 x 1.1 = 65 ps). The references (d 200 and 150 ps before the edge) were far from the static flop's 20 to 50
   ps setup but lie inside this master's ~120 ps aperture. Fix (bench): the references are the two toggles 150 and
   200 ps after the edge, where d is quiet through the whole clock-to-q; the 10 % tolerance and the setup, hold and
   shift-hold margins are unchanged.
14. **ss_cold: setup 200 ps, the setup margin exactly at its 200 ps limit** (ss_cold, with 2 to 13 in). Cause: the
   first master's falling-d pull-up, two 2.52 um pfets in series into m4 and its own drains, cold. Fix: the first
   master is a transmission gate (1.26 um pfet, 0.84 um nfet on the private ckb) into x4, which carries only an
   inverter's gate, and a static inverter to m4: setup 120 ps at ss_cold, 60 ps at ff
   (`CORNER=ss_cold|ff python3 benches/check_demux.py`, build/digital/try). m4 then drove the slave harder and
   s4 fell in 62 ps at ff, leaving 52 ps of shift hold margin; the shift slaves' nfets went from L = 0.35 to 0.4 um.

Figures of the final cells (commit 70930ca), `CORNER=<c> python3 benches/check_demux.py`, one run a corner
(51 checks each; limits in the bench: load width 1.6 +/- 0.24 ns and within 0.48 ns of the edge, wclk 2T..2.3T
after the word edge and 60 +/- 3 % duty, q settled >= 1.6 ns either side of wclk, y droop and excursion <= vdd/10,
d setup and hold margins >= 200 ps, shift hold margin >= 50 ps, currents 0.25 / 0.2 mA). cpu_s on a machine
shared with other runs (load 12 to 15 on 8 cores). Tightest: shift_hold_margin_ps at ff, 63.6 ps against >= 50;
d_setup_margin_ps is 280 ps at ss_cold (200 before note 14).

| figure | tt | ss | ff | ss_cold | ff_hot_lv | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|---|
| failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| word_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| q_stray_changes | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| load_delay_ps | 152.7 | 192.5 | 122.8 | 200.9 | 144.9 | 192.5 | 122.8 |
| load_width_ns | 1.7 | 1.771 | 1.668 | 1.719 | 1.698 | 1.771 | 1.668 |
| wclk_delay_after_ck_ps | 173.5 | 232.2 | 135.5 | 213.9 | 173.3 | 232.2 | 135.5 |
| wclk_duty_pct | 61.03 | 61.22 | 60.84 | 61.42 | 60.88 | 61.22 | 60.84 |
| demux_clk_to_q_ps_max | 275.7 | 350.1 | 220.4 | 369.2 | 253.2 | 350.1 | 220.4 |
| q_setup_to_wclk_ns | 3.059 | 3.017 | 3.08 | 2.999 | 3.078 | 3.017 | 3.08 |
| q_hold_after_wclk_ns | 4.761 | 4.763 | 4.76 | 4.761 | 4.742 | 4.763 | 4.76 |
| y_droop_mv_max | 19.99 | 21.9 | 20.15 | 15.96 | 25.03 | 21.9 | 20.15 |
| y_excursion_mv_max | 116.1 | 117.5 | 119.1 | 88.33 | 122.1 | 117.5 | 119.1 |
| d_setup_ps | 80 | 120 | 60 | 120 | 80 | 120 | 60 |
| d_setup_margin_ps | 320 | 280 | 340 | 280 | 320 | 280 | 340 |
| d_hold_ps | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| shift_hold_margin_ps | 109.8 | 165.9 | 63.6 | 103.4 | 118.5 | 165.9 | 63.6 |
| idd_demux_ma | 0.0699 | 0.0681 | 0.07235 | 0.06228 | 0.07134 | 0.0681 | 0.07235 |
| idd_div5_ma | 0.05178 | 0.05054 | 0.05354 | 0.04667 | 0.05227 | 0.05054 | 0.05354 |
| ck_cap_demux_ff | 20.71 | 20.56 | 20.94 | 19.65 | 21.65 | 20.56 | 20.94 |
| ck_cap_div5_ff | 7.37 | 7.343 | 7.475 | 7.05 | 7.687 | 7.343 | 7.475 |
| cpu_s | 133.2 | 133.7 | 126.3 | 119 | 122.1 | 139 | 97.9 |

Simulation cost of the digital blocks alone (design review L5): `CORNER=tt python3 benches/check_demux.py --cost
a7c220d` (the committed cells before this cut) and `... --cost` (cells/): alex, div5 and four demuxes wired as in
the lane on ideal clocks and sampler data, spice.LANE_OPTIONS, 20 ps maximum step, 100 ns, one thread, ngspice's
CPU seconds (expansion, operating point, transient). Three pairs on a shared machine:

| run | transistors | CPU-s before | CPU-s after | saving | time points before / after |
|---|---|---|---|---|---|
| one after the other (load ~14), cells of 16564eb..d725223 | 1066 / 712 | 296.2 | 198.9 | 33 % | 7465 / 7246 |
| side by side (load ~13), cells of d725223 | 1066 / 712 | 236.2 | 146.8 | 38 % | 7465 / 7246 |
| side by side (load ~6), final cells (70930ca) | 1066 / 712 | 198.2 | 129.8 | 35 % | 7465 / 7246 |

The CPU time falls with the device count (both the expansion and each time point's device evaluations scale with
it). The time points hardly move (-3 %): the lane's 20 ps maximum step alone sets 5000 of the 7246 in 100 ns, and
the clock edges the rest. The block checks' own cpu_s at tt: check_demux 225 before (lightly loaded machine),
98 to 180 after depending on the machine's load; check_alex 157 before, 69 to 93 after.

### Third cut: the word register fed from the shift slaves (lane errors at ss)

15. **The word register lost 1s at ss in the lane: 18 errors in 140 bits, 7 edge-pairing errors, the replay's
   checker never synchronised** (`CORNER=ss python3 benches/lane.py` on commit d9283f5, kept in build/D/ss_run1;
   a copy of its lane deck saving the sampler, alex and demux nodes, build/D/ss_lane2). Where the wrong bits came
   from: the limiter output's sign at the ck0/ck180 edges was right in 177 of 177 decisions, the data samplers
   agreed with it in 197 of 197, alex's retimed outputs at the ckw edges with the samplers in 4 x 97, and every
   demux's shift register with alex in 4 x 99; the parallel register took a 1 of the shift register as 0 in 9 to 13
   of 20 words per demux, never a 0 as 1. Cause: pm[k] = !(load ? m[k-1] : y[k]) is a master open while ck is low,
   and m[k-1], its data, is itself a master that follows s[k] only once ck falls: two latches in series in one
   low half-period. The lane's ckw at ss has 59 % duty (the second-cut ring's edges, vco notes) and 297 / 235 ps
   rise / fall (10-90 %, ~130 fF), so the low half-period is ~650 ps at mid-rail and ~450 ps fully low; pm's rise
   through three series 0.84 um pfets did not finish (y0 reached only 1.37 V instead of 0). check_demux had not
   seen it: its ideal ckw has 50 % duty and 50 ps edges. Fix: a[k] = sb[k] = !s[k] from a min static inverter on
   each shift slave, valid from just after the rising edge before the word edge, so pm has the whole low
   half-period alone; the extra master mx on s0 goes (138 transistors against 132). The hold side is the shift
   register's own race (s[k] changes on the next edge while pm's clock devices shut) plus the inverter.
   Figures: `CORNER=ss|ff python3 benches/check_demux.py`: 51 checks, 0 failures at both; shift_hold_margin 188.6 /
   82.0 ps at ss / ff (was 165.9 / 63.6: s[k] carries the inverter), y droop 21.3 / 19.5 mV. A copy of check_demux
   with a lane-like ckw (370 ps 0-100 % edges, 59 % duty; build/D/check_demux_lanelike.py, not kept in git, ss): the committed cut
   24 failures (22 word errors, y droop 105.7 mV), this cut 0 (y droop 19.9 mV). Lane at ss on this cut:
   0 errors in 140 bits, 0 edge-pairing errors, replay clean (The lane and its bench, item 15). `CORNER=tt python3
   benches/check_demux.py`: 0 failures, shift_hold_margin 133.8 ps, y droop 19.2 mV. Not run: the crossed corners.

## The boost decision at the crossings (design review B4, B5; the training issue, part 1)

**The failing case.** At ff_hot_lv (ff, 1.71 V, 125 °C, passives low) the search held boost code 0 on the model and
on transistors (run I's crossings; the review found the same on ef35d24): the lane on code 0 opened 8.40 mVppd and
made an error in 140 bits, and the model's PRBS check failed.

1. **The trim's residual leaned toward 'hold'.** The trim search keeps a bit when pcmp_q = 1, so it ends on the
   largest trim whose margin is still positive: the residual it leaves is 0 to 1 LSB (1.23 mV), always on the
   equaliser's side. At tt, ss and ff the comparison moves 3 to 5 mV a code and half an LSB is small; at ff_hot_lv
   the squarer's gain is half of ff's (4.79 against 10.1 per V², hot and at the low supply) and the limiter's swing
   two thirds, so the powers are a quarter of ff's and adjacent codes differ by about 1 mV. The model's margin at
   code 0 was −0.79 mV before the residual and +0.45 mV after it (run I's pdet folder at ff_hot_lv). **Fix**
   (6e0ac9b): fogrx_pcmp adds half a unit (two unit fingers in series) to phase B whenever pc_cal = 0, so the
   residual is centred, −½ to +½ LSB; the model takes it as `pcmp.centre`, measured by the characterisation's trim
   deck at trim 8 with fogrx_pcmp's pc_cal low (0.606 mV at ff_hot_lv, 0.634 mV at tt: 0.49 and 0.48 LSB).
   pdet_mc at tt (eight seeds, `signoff sim signoff/fogrx.toml pdet_mc --corner tt` on a copy of 6e0ac9b): residual
   0.0205 of a step against 0.333.
2. **Result, on a copy of 6e0ac9b with the Alexander detector mended (B6)** (`SIGNOFF_DIR=<run> CORNER=<c> python3
   benches/lane.py | model.py`, one run each): the model trains boost 4 at ff_hot_lv (4 / 4 at +200 / −200 ppm),
   locks at 14.588 us with 0 errors in 28530 bits and a model eye of 104.8 mV; the transistor lane on those codes
   makes 0 errors in 140 bits with 104.7 mVppd by 0.875 UI, f_residual +0.015 %, latency 14.51 UI. At ss_cold the
   model trains 4 / 3, locks with 0 errors, eye 182.0 mV; the lane 0 errors in 140 bits, 199.4 mVppd by 0.875 UI,
   f_residual +0.051 %, latency 14.73 UI.
3. **What is still open: the transistors' own comparison at ff_hot_lv.** The pdet bench there (same copy) holds
   code 0 on transistors, their hold difference +0.41 / +0.37 / +0.70 / +1.75 mV at codes 0 to 3, where the model
   steps up to code 3 in its own search (the pdet bench's search starts from the trim search alone): the
   transistors' limiter power sits below the equaliser's at every code. The detectors' reading is close to
   square-law below about 0.2 Vppd of square wave at the chain's input (vsw above its zero-input level: 14.6 mV at
   0.1 Vppd, 48.1 at 0.2, 87.8 at 0.3 at ff_hot_lv; the followers' nVt ln cosh), and the equaliser's long-run level
   at the trained codes is only 0.1 to 0.2 Vppd, so on PRBS7 the two chains compare something nearer the signals'
   powers than their levels and the limiter's swing falls with the equaliser's ISI. The model, whose detector is a
   linear peak hold, does not see it. A level-reading detector (more preamp gain ahead of the followers, both chains
   alike) is the fix under way; pdet_agrees at ss_cold (transistors hold at 5, the model at 4; hold A drops at the
   phase change at codes 3 and 4 there) is listed with it.
4. **A level-reading detector tried, not applied** (a study on copies of the cells, build/h_det; not committed).
   A two-stage preamp of gain 9 (a tailed first stage, so the equaliser's CM steps at a code change do not reach
   the followers; a pseudo-differential second stage on a resistor-fed replica, so it swings 0.5 to 0.6 V a side at
   1.71 V) made both chains straight to 2.5 to 4.4 % of a line from 0.06 to 0.4 Vppd at all five corners (10 to 19 %
   before), check_la's alpha 0.894 to 0.913. But on run I's recorded equaliser output at ff the limiter's long-run
   level per code barely moved (123.5 to 109.1 mVppd from code 0 to 5, against 123.2 to 116.9 before and the 162 to
   115 that 0.904 x the equaliser's level asks): the bottom detector reads the equaliser's PRBS at about 0.70 of its
   long-run level, the copy reads the limiter's at about 0.91. The square-law region was not the main cause; the
   two detectors read their two different PRBS waveforms differently (dividing the bottom detector's release by 4
   moved its ratio 0.84 to 1.11). Left for the next part: detectors that read the long-run level on PRBS, or a
   comparison whose two waveforms look alike; the study's cells also keep an overload memory (+40 mV at 100 ns after
   a 1.2 to 0.3 Vppd step) and cost +0.28 mA.
5. **A longer channel (B5).** With the centring, the model's training over 0.5x to 1.3x of the specification's
   trace lengths at tt holds codes 2 / 3 / 4 / 5 (0.5x / 0.7x / 1.0x / 1.3x; the 1.3x point at −200 ppm, which did not
   lock on abdec9a, now locks at 14.59 us): `python3 benches/sweeps.py --only channel --chan-corners tt --no-lane`,
   docs/sweeps.md. The other corners and the transistor ends are the sweep's full run, not yet made.
6. **The channel sweep at five corners** (`python3 benches/sweeps.py --only corners,channel --jobs 6` on 282a57d,
   docs/sweeps.md 2b): 36 of 40 points lock with 0 errors; at 1.3x the model's search holds code 0 at ff_hot_lv
   (both offsets) and at ss on its first try (hold A 9.670 mV against hold B 9.237 mV at code 0; the restart's search
   reads 9.343 against 9.704 and steps up to code 3, too late to lock within 26 us). At code 0 under the 1.3x
   channel's ISI the bottom detector's held peak sags between the long runs, the limiter's swing with it, and its
   power falls to the equaliser's (hold B 9.2 to 9.7 mV at code 0, 12.5 at code 1, 14.7 at code 2 at ss). The
   transistor lanes at tt on the 0.5x and 1.3x files make 0 errors (212.9 / 113.8 mVppd on codes 2 / 5).
7. **The detector's release slowed, on the model only** (the sweep's characterised parameters with bdet.t_release
   set to t_attack + k (t_release − t_attack), k = 4, 8, 16, which slows the model's hold release k times; then
   `CORNER=<c> python3 benches/sweeps.py --point train --ppm 200 --scale <s> --char <folder>`, scratch folders on
   282a57d): k = 4 mends ss at 1.3x (code 5, 123.5 mV, locked) and moves ff_hot_lv at 1.3x from code 0 to 3, not
   enough (46.8 mV, no lock); k = 8 mends both (ss 5, ff_hot_lv 5 at 81.9 mV) and keeps tt, ss and ff_hot_lv at 0.5x
   and 1.0x, but breaks ss_cold at 1.0x (code 1, 75.7 mV against code 4 and 201 mV) and at 0.5x, and ff at 0.5x
   (code 0, 123.6 mV against code 2 and 189 mV); k = 16 is worse at ff 1.3x (code 3, 43.0 mV). A slower release
   reads the long runs' level under heavy ISI, but once the boost overshoots it holds the overshoot too, so where
   the signal is large the limiter's swing rises with the code and the search stops low. Not applied: one release
   cannot serve both ends of the channel range at every corner.
8. **Hold A at ss_cold, codes 2 and 4: the DAC's gap at a code change** (run K's crossings pdet folder at ss_cold,
   its saved fop, fon, pwr and hold A read over each code's window). Hold A at code 4 reads 56.4 mV of power against
   81.8 at code 3 and 111.2 at code 5, so the transistors step past code 4 where the model holds. The equaliser's
   output common mode over the first 100 ns of each window: 1402.1 mV at code 4 and 1335.3 at code 2 against 1322 to
   1327 at the others (ss_cold); at tt, ss, ff and ff_hot_lv the same step moves it −5.1, −5.3, −4.6 and −1.3 mV.
   Cause: each DAC bit steers its current to the boost sub-pair (b_kp) or the flat tail (b_kq = not b_kp, one
   inverter later, both from vcas through 1 um PMOS). A bit turning on makes before it breaks; a bit turning off
   breaks first, both switches are off for an inverter's delay, the unit's drain collapses and the loads lose that
   current. 3 → 4 turns 300 uA off (bits 0 and 1), 1 → 2 turns 100 uA off; at ss_cold the switch gates (up to 64 um
   of lvt on bit 2) charge slowly enough for an 80 mV common-mode step, which the squarer's input coupling passes
   into phase A's first 100 ns. Fix, not built: a driver that makes before it breaks in both directions (b_kq held
   on until b_kp is up, and the reverse), which redraws the equaliser; or phase B first in the window, so that
   phase A starts 200 ns after the code change (the logic, the model's window and the bench's sequence).
9. **The transistors' decision at ff_hot_lv: the limiter held low by its loop's offset (B4; f73106b).** At ff,
   125 °C, 1.71 V the signal at the followers' gates is one or two nVt a side (nVt about 44 mV hot), so the chains
   average rather than hold peaks and their reading barely depends on the release, Ch or the RC: on run K's recorded
   waveforms the copy's held peak moved only about 17 mV per unit of limiter swing, and cutting XMB1 from 4.7 to
   0.5 uA moved the predicted swing by less than 1 %; 10 fF more across the preamp's outputs made it worse. What
   sets the limiter low is the swing loop's error amplifier: closed on run K's equaliser output it holds the copy's
   peak 1.55 to 1.88 mV below vsw, and a DC check of the amplifier (fogrx_la with pk brought out, vsw 0.345 V) reads
   +5.1 / −1.56 / −2.94 / −3.40 mV of input offset at vctl 0.70 / 0.79 / 0.90 / 1.00 V at ff_hot_lv (−0.21 mV at tt,
   0.79 V): the loop runs at vctl ≈ 0.79 V there, 0.12 V above the clamp's level (0.674 V), probably with the clamp
   XMCL (lvt, hot) still conducting. On the chain's slope that offset sets the swing about 10 % low and hold B about
   20 % low: the +0.4 to +1.7 mV that held code 0. **Fix:** both chains' preamp degeneration 12 → 4.45 kohm (gain
   3.6 → 6.0 at tt, 5.3 hot), so the offset costs half the swing, and XMB1 4.6 → 7.6 uA in both, so the droop
   referred to the chain's input stays where it was (gain alone moved the old model's ff search to code 5, 0.844
   against 0.922 UI). Runs (the pdet bench on run K's netlists with the two cells replaced, run K's headers; a helper
   study, build/h_rel): ff_hot_lv holds code 3 on transistors (hold difference −0.30 / −0.51 / −0.34 / +0.53 / +1.65
   mV at codes 0 to 4) and in the model (0 disagreements); tt holds 5 against the model's 4 as in run K (−0.73 mV
   at code 4); a cheaper replay of run K's equaliser output through the new chains gives ss, ff and ss_cold the
   codes they held (ss's code 4 at about +0.4 mV against +1.79). check_la: alpha at 100 / 300 mVppd 0.872 / 0.897
   at ff_hot_lv (0.833 / 0.891 before), 0.903 / 0.901 at tt; attack / release 41.6 / 51.2 ns at ff_hot_lv (48.9 /
   59.2); the overload memory after a 1.2 → 0.3 Vppd step 59.6 / 2.0 mV of vsw at 50 / 100 ns (139.7 / 20.2 before);
   +2.8 uA a chain. Left: the amplifier's offset near its clamp (a clamp that stays off above about 0.75 V hot); the
   chains' reading on PRBS is still close to the signals' powers at small levels.
10. **The channel sweep again, on 2b9e656** (the model's detectors on the cells' equations, the chains' new gain;
   `python3 benches/sweeps.py --only channel --reuse --jobs 4`, the two transistor lanes reused from 282a57d): 33 of
   40 points pass, every point at 1.0x and shorter and ss_cold at 1.3x (code 5, 140.8 mV); at 1.3x the search holds
   code 3 at tt (72.7 mV by 0.797 UI, no lock within 26 us), 3 / 0 at ss, 3 at ff at −200 ppm (5 at +200 passes),
   3 / 0 at ff_hot_lv. The model that now follows the transistors' limiter shows the weakness the old one hid at
   tt: at small levels the chains read nearer the signals' powers than their levels, and the 1.3x channel's ISI
   at the low codes pulls the limiter's power down to the equaliser's (listed: boost_decision_channel_range).

## The real-number model and training: design notes

The model (`model/fogrx_model_*.sv`, Verilator `--binary --timing`, dt = 25 ps) and training (`tb/fogrx_train_tb.sv`,
`model/train.py`, `make train`, `benches/model.py`). Development runs used the hand estimates of
`python3 model/train.py --estimates build/model/est` (tt figures from the block notes above; not characterised) until
model/characterise.py wrote real parameters. Speed: 26 us of lane time with the logic in ~6 CPU-s; the Verilator
build ~35 CPU-s a run folder.

1. **Verilator build: "Can't write file .../Syms__Slow.cpp"** (`train.build('build/model/dev', ...)`). Cause: a
   relative `-Mdir` with Verilator started in the run folder. Fix: every path given to the build and the runs is
   resolved first.
2. **Training held boost code 0 whatever the code's eye** (estimates, tt, `fogrx_model_lane` at codes 0, 4, 7: limiter
   rms 75 to 83 mV against equaliser rms 139 to 210 mV). Cause: the first bdet model was an envelope of |v_ffe| with
   the measured attack and release as plain time constants; with attack ≈ release it sits near the mean of |v|, and
   E[v²] ≥ (E|v|)², so the equaliser's power beat α² L² at every code. The cell is not that: a 1.6 ns pole, a max
   follower on a hold that falls at a fixed slew, then an RC (cells/fogrx_bdet.spice header). Fix: fogrx_model_bdet
   follows the cell (low-pass, held peak, slew release from the fitted release, RC = the fitted attack): level 148 mV
   at code 0 against 91 mV before. On the estimates the first window still decides at code 0 (equaliser rms 139 mV
   against limiter rms 122 mV): that depends on the ffe's code-0 response, so it is judged on characterised
   parameters, not on estimates.
3. **alex.t_updn read from the wrong edge.** The model first counted t_updn from the ck180 edge that loads the
   bank; model/characterise.py measures it from the ck0 edge that samples the vote's last bit (d0 of the next
   period), half a period earlier. Fix: the model delays up/dn by t_updn − UI from the bank's edge and stops
   (`$fatal`) when t_updn < UI, so a parameter on the other reading cannot pass silently.
4. Not a failure, for the record: +200 and −200 ppm trained to the same band and icode on the estimates (band 6,
   icode 104, lock 14.91 us at both): 400 ppm is 0.7 of an icode LSB (0.0575 %), and the sequencer's timing does
   not depend on the offset. The eyes differ (94.3 / 94.6 mV), so the offset is applied.
5. **The limiter's swing set against the detector's reading, not against what the cell compares** (estimates, tt,
   `train.model_power('build/model/dev', 'build/model/est/model_params.txt')`: q = 1 at every code 0..7, hold A
   109 mV against hold B 87 mV at code 0). Cause: the model set the swing to alpha × L, L the detector's reading of
   the equaliser output, which on PRBS reads low (the 1.6 ns pole and the held peak's droop between long runs:
   148 mV against a 226 mV peak); the cell's loop drives the same chain from its own output and makes the two
   readings agree, so the droop cancels. Fix: a second fogrx_model_bdet on the limiter output at unit amplitude
   (kappa) and the swing alpha × L / kappa: code 0 now holds (A 111 mV, B 111.5 mV), code 1 wins, and training
   holds boost 1 on the estimates at both offsets.
   **Then, on the first characterised parameters** (`make train` at tt: hold A 11.6 mV against hold B 6.3 mV at
   code 0, the limiter at ~50 mVppd): the unit-amplitude copy hid the hold's fixed slew (4.7 mV/ns of level from
   t_release − t_attack), which droops a small signal far more than a 1 V one. Fix: the copy runs on the limiter's
   actual output and kappa is its reading per volt of swing: hold B 11.5 mV at code 0.
6. A ring whose table cannot reach 625 MHz (the estimates' table × 0.6, top 620 MHz;
   `python3 model/train.py --params build/model/est_slow/model_params.txt --ppm 200`) ends in `band_fail`
   (flags 0x0001, state FAIL, icode 255 at band 15) after 8.3 us, and the model bench prints lock_time_us as the
   run's length (a lower bound) with locked = 0: a failing figure, not a crash.
7. **ss: training holds boost 0 and the lane never locks** (`CORNER=ss python3 benches/model.py`, 04:35: locked = 0,
   lock_time_us = 26 (the run's length), flags 0x0008 (PRBS check failed, restart), 1204 errors in 2620 bits, the
   model's eye 6.2 mV / 0.23 UI). Not a model error: the comparison the model was characterised from decides code 0
   on a closed eye. `train.model_power` on those parameters (hold A − hold B, equaliser minus limiter power, before
   the offset): +0.66, +0.43, +1.48, +4.9 mV at codes 0 to 3, the pwr levels only ~8 mV at code 0 (sqr.gain 3.1
   V/V² at ss against 6.8 at tt), path mismatch +7.7 % (~0.6 mV of it), and the trim's LSB 1.86 mV leaves up to
   one LSB: +1.4 mV toward the equaliser at the trim found (14). The eyes of the same model by code
   (`train.model_eye`): 6.2, 58, 113, 149, 151, 144, 127, 101 mV at codes 0 to 7. So at ss the adjacent-code step
   at the bottom (−0.2 mV from code 0 to 1) is far below the trim's resolution, the case of review L2. Cause and fix
   belong to the comparison (fogrx_sqr, fogrx_pcmp, the bdet/la level at small signals), not to the model; the
   model keeps them as characterised and reports the failure.
   Rerun on the later cells (05:02 to 05:20, `CORNER=ss|ff python3 benches/model.py`): ss again holds boost 0 and
   does not lock (704 errors in 2490 bits, eye 4.5 mV / 0.20 UI); ff locks in 14.32 us with 0 errors but holds
   boost 0 too (eye 8.6 mV / 0.27 UI, jtol 0). At ff (`train.model_power` on those parameters) hold A − hold B is
   +1.6, +1.6, +0.3, +2.5 mV at codes 0 to 3 against a trim LSB of 2.2 mV, while the eyes by code are 8.6, 31.5,
   57.9, 86, 108, 105, 94, 75 mV. The model shows a second cause beside the LSB: at small levels the bottom
   detector's hold droops between PRBS7's long runs (its slew, from t_release − t_attack, is absolute), the swing
   loop (tau_sw 9 to 30 ns) follows that droop, and the limiter's rms over 20 ns moves 36 to 58 mV at code 0 over
   the 102 ns pattern; sqr.tau (24 to 55 ns) passes it, so hold A and hold B, taken 248 ns (2.44 patterns) apart,
   see different parts of the pattern: in calibration they differ by −7 to +1.6 mV from one window to the next.
   A comparison that averages each phase over whole pattern periods, or a slower swing loop, would remove it; the
   pdet bench on transistors decides whether the cells do what the model predicts here.
8. **Model against the pdet bench's transistors at tt** (their item 12: every decision 'hold', pwr_a / pwr_b =
   32.5 / 30.6 mV at code 0, la mean square ~58 % of a square wave's at ~170 mVppd). The model at make train's
   05:20 tt parameters (`train.model_eye` dumps, code 0): la ~160 mVppd, mean square 0.54 of its amplitude squared,
   la / ffe mean-square ratio 0.95 (the transistors' 32.5 / 30.6 gives 0.94): the powers agree. The decision at
   code 0 does not: `train.model_power` (settle 1 us) holds at code 0 like the transistors (A − B −0.5 mV, +1.6 mV
   of offset left by trim 15), while the training run stepped past codes 0 to 2 and held 3. Cause: in the model the
   hold difference moves −5.8 to +4.7 mV from one calibration window to the next with the PRBS7 phase at which each
   hold is taken (item 7), more than the code-0 margin, so a decision near code 0 follows the pattern's phase
   against the window, not the code. A pdet comparison decision by decision needs the model's TX pattern and the
   windows in the same phase as the transistor deck's (`model_power(..., t_settle=)` sets the first window's
   start); the product needs a comparison that averages whole patterns (item 7).
   Shown with `train.model_power` on the same parameters: decisions at codes 0..7 are 1 0 0 1 1 1 1 1 with the
   TX's bit 0 at 0 ns, 0 0 0 1 1 1 1 1 with it at 20 ns or 50 ns (`tx_t0=`, added for this).

9. **The bench's time outside characterisation: 265 CPU-s at tt, 190 of them the jitter tolerance** (issue 8; the
   model bench's training part on HEAD d9283f5's model/train.py, run on tests/cases/model_params_tt.txt in place of
   a fresh characterisation: Verilator build 42.5, training 16.8 + 16.7, jitter tolerance 188.6, total 264.6).
   Causes: (a) a model run is about 85 % the channel's FIR loop (perf on the logic bench's binary:
   fogrx_model_channel sums 188 bits of its 175 UI pulse every 25 ps step, reading its pulse from a queue whose
   accessors Verilator's default -Os leaves as calls); (b) jtol() trained again from reset for every amplitude:
   13 runs of 24 us of lane time, 21 of them the same training each time. Fixes: (a) model/train.py's verilate
   compiles Verilator's C++ at -O1 -finline-small-functions and the runtime library at -O1 (logic bench's
   phase_0 case, CPU-s: -Os build 42, run 8.9; -O1 -finline-small-functions 30 / 4.9; -O2 41 / 4.5; the runtime
   library at -O0 saves 2 s of build and costs 1.4 s a run); (b) jtol() is one run: training, then from 21 us the
   amplitudes as a staircase of 3 us steps (1 us to settle, 2 us measured; steps start at the jitter's zero phase),
   the run ending at the first loss of lock. A training run whose sequencer enters FAIL (left only on reset or a
   register restart, neither given) now ends 200 UI later instead of at 26 us, with the model's eye dump moved
   there; passing runs keep their 26 us.
   After (same command on commit 78b251c's files): build 32.2, training 9.7 + 9.4, jitter tolerance 24.9, total
   76.1 CPU-s. Codes and figures the same at both offsets: band 5, boost 3, icode 135 / 134, trim 15, lock
   14.324 us, 0 errors in 14600 bits each, eye 139.6 / 139.6 mV, 0.922 UI. jtol_1mhz_uipp 6.4 both ways (9.6
   fails: before, 1183 errors and a margin of 0.0001 UI; now lock lost in its step). The first step's margin is the
   same (0.375 UI); later steps differ (4.8 UIpp: 0.244 against 0.208 UI; 6.4 UIpp: 0.128 against 0.206 UI)
   because each step starts from the lock of the step before, not from a fresh training; no amplitude changes
   between pass and fail.
   The whole bench, `CORNER=tt python3 benches/model.py` on a copy of 78b251c (10:09 to 10:15, cells of that
   commit): characterisation 258.6, training and jitter tolerance 77.2, cpu_s 335.8 (the last CI: 359 to 537 a
   corner); band 5, boost 3, icode 135 / 135, trim 15, lock_time_us 14.324, errors 0 in 29200 bits, eye 140.73 mV /
   0.922 UI, jtol_1mhz_uipp 6.4. Since then (bf991ce, ad248c6) the build compiles the initialisation classes at -O0
   (26 CPU-s against 30, runs unchanged), and a second top built in the same run folder takes the first's runtime
   library objects (the lane and pdet benches build fogrx_train_tb and fogrx_model_lane or _pdet: 10 CPU-s against
   24 for the second).
   The fault tests/faults/vco_band_leg.patch on a copy of 78b251c, `CORNER=tt python3 benches/model.py`: both
   offsets enter FAIL at 16.38 us (band_fail, flags 1, band 11, icode 255) and end at 16.54 us; lock_time_us = 26
   (the lower bound), locked 0, 1172 errors in 2440 bits; characterisation 247.8, training 36.1 CPU-s.
   Rerun on a copy of 5242dda (after ae83c11's comparison window in fogrx_seq, c489cdc's demux and 7c08e32's
   characterisation), `CORNER=tt python3 benches/model.py`, 10:26 to 10:31: characterisation 199.0, training and
   jitter tolerance 68.1, cpu_s 267.1; band 5, boost 4, icode 135 / 135, trim 16, lock_time_us 14.324, errors 0 in
   29200 bits, eye 149.2 mV / 0.875 UI, jtol_1mhz_uipp 6.4 (9.6 loses lock). The fault on a copy of 5242dda at tt,
   10:31 to 10:35: FAIL at 16.38 us at both offsets, lock_time_us = 26, locked 0, band_fail 1; characterisation
   205.8, training 27.7 CPU-s. The same copy at ss (10:37 to 10:41) and ff (10:41 to 10:46),
   `CORNER=ss|ff python3 benches/model.py`: ss: characterisation 167.9, training and jitter tolerance 66.0,
   cpu_s 233.9; band 3, boost 3, icode 108 / 108, trim 16, lock_time_us 14.324, errors 0 in 29190 bits, eye
   165.9 mV / 0.891 UI, jtol_1mhz_uipp 4.8 (6.4: margin 0.054 UI against 7.03 x 0.015). ff: characterisation
   247.7, training and jitter tolerance 61.3, cpu_s 309.0; band 7, boost 4, icode 91 / 90, trim 16, lock_time_us
   14.324, errors 0 in 29190 bits, eye 123.1 mV / 0.922 UI, jtol_1mhz_uipp 6.4. The faults at ss and ff were not
   run by this task.
   Open, for the model's owner (not this task's file): the channel loop is still about 80 % of a run. Its pulse
   held in a fixed array instead of a queue ran phase_0 in 3.7 CPU-s against 4.9 (a copy under build/, not
   committed); the loop's per-bit division and floor are most of the rest.
10. **The channel's sum made cheap, same equation** (issue 8; model/fogrx_model_channel.sv, 2155be3, after the
    loop version ec5b223). The model steps by exactly DT, so a bit that left at t_k sits at (n − n_k) + f_k steps at
    step n, with the integer n_k and the fraction f_k fixed when it arrives: the division and floor are taken once a
    bit, not once a bit a step. Every term s_k (p[i] + f_k (p[i+1] − p[i])) of a bit is then known on arrival, so
    the bit adds them into a ring of the pad's samples ahead (overlap-add; pulse and slope in fixed arrays, ring
    indexed by a mask) and a step reads one sample: up to 5606 multiply-adds a bit with no carried sum, against 176
    a step on one accumulator (the loop version, ec5b223: division and floor gone, still latency-bound at ~38 %
    of a logic run by perf). The two versions give the same pad voltage to the bit.
    Pad voltage against the old model (c74a7b8's file), a bench of fogrx_model_tx and the channel alone under
    build/G2/vp (not committed; train.verilate's flags) on tests/cases/model_params_tt.txt: +200 ppm, RJ 0.015 UI
    rms, SJ 2 UIpk at 1 MHz from 2 us, 30 us (1.2 M steps): max |Δv_pad| 1.53e-12 V on a 0.29 V peak; −3000 ppm,
    SJ 0.5 UIpk, 20 us: 1.46e-12 V (the rounding of t − t_k, no longer taken a step at a time). That bench's CPU
    for the 30 us: 7.95 s old, 1.34 s loop, 0.9 s overlap-add.
    `python3 benches/logic.py --jobs 1` on a copy of c74a7b8 before and with this file (10:47 to 10:50, 11:04 to 11:05): output
    identical line for line but the cost comments (28 checks, 0 failures; every lock time, code, flag and count);
    cpu_s 129.1 → 61.4, the 19 runs 94.3 → 26.6 (36.8 with the loop version): train_p200 11.8 → 2.3, track
    7.3 / 5.0 → 1.1 / 1.8, phase_0..7 3.7–5.2 → 0.7–1.3, dead_lane 4.0 → 3.2 and dead_ring 5.2 → 3.0 (their
    24 UI channel was cheap already); build 25.2 / 25.5, Yosys 8.5 / 7.8.
    `CORNER=tt python3 benches/model.py` on the same two copies (10:51 to 10:55, 11:05 to 11:08): output identical but the cost:
    band 5, boost 4, icode 135 / 134, trim 16, lock_time_us 14.324, errors 0 in 29200 bits, eye 149.20 mV /
    0.8750 UI, jtol_1mhz_uipp 6.4 with every step's margin the same (0.340 to 0.140 UI; 9.6 loses lock).
    Training and jitter tolerance (build included) 70.8 → 37.9 CPU-s (43.8 loop version); characterisation,
    untouched, 109.5 / 116.7 (the shared machine's spread); cpu_s 180.4 → 154.6. Not run: ss and ff, the lane and
    pdet benches (they run the same module; no figure of theirs was compared).
    What is left (perf, train_p200's binary after): the channel's adds ~30 % of a run, the rest Verilator's
    scheduling and the ffe's and la's exp and tanh. GCC -O1 (train.py's OPT_FAST) does not vectorise; that is
    train.py's choice, not tried here.

### Figures (model bench and make train; cells and characterisation of the working tree at the time of each run)

| figure | tt | ss | ff |
|---|---|---|---|
| band / boost / icode / trim, +200 ppm | 5 / 3 / 135 / 15 | 3 / 0 / 107 / 15 | 7 / 0 / 90 / 15 |
| lock_time_us (larger of ±200 ppm) | 14.32 | 26 (the run's length: no lock, flags 0x0008) | 14.32 |
| errors (both offsets) / bits checked | 0 / 29200 | 704 / 2490 | 0 / 29190 |
| model eye at the ffe output after lock | 128.1 mV / 0.906 UI | 4.5 mV / 0.203 UI | 8.6 mV / 0.266 UI |
| jtol_1mhz_uipp (RJ 0.015 UI rms, 1 mV rms noise) | 4.8 (6.4 fails: margin 0.095 UI) | left out (no lock) | 0 (0.1 UIpp: margin 0.029 UI) |
| cpu_s (characterisation included) | 523 | 413 | 489 |

Runs: `CORNER=tt python3 benches/model.py` (05:20 to 05:36), `CORNER=ss` and `CORNER=ff` (05:02 to 05:20).
`make train` at tt (05:20 to 05:33): band 5, boost 3 (decisions 0:0 1:0 2:0 3:1), icode 135 / 134, trim 15, lock
14.32 us at both offsets, 0 errors in 14600 bits each, eye 128.1 mV / 0.906 UI; docs/plots/training_tt.png and
tests/cases/model_params_tt.txt from that run. An earlier ff run (04:36) stopped in the characterisation ("char:
not settled (0.054 % between successive period pairs)", benches/vco.py's ring table). A training run costs 13 to
18 CPU-s (26 us of lane time; the 5607-tap channel pulse dominates), the Verilator build ~35 CPU-s once a run folder.

Drift (review L4), the model at make train's tt parameters, +200 ppm, drift from 16 us (after lock), through
`train.train(..., extra=[...])`: a temperature ramp of 1 °C/us for 20 us (+20 °C; vco.drift_per_c 0.26 %/°C) holds
lock with 0 errors in 27100 bits, icode 148 → 67; supply steps of +10 mV and −30 mV (drift_per_v 0.55 /V) hold
lock, icode 138 and 176. A ramp of 3 °C/us for 20 us (+60 °C) runs icode to 0, loses lock (flags 0x0010) and the
retraining does not finish in the run: the integral range left above the trained icode covers about +31 °C, so a
lane trained at 27 °C loses lock before 60 °C without band tracking (the logic's and the ring's open point, L4).
With band tracking (the logic's notes, "Band tracking (design review L4)"): the model (fogrx_model_top) takes
`+dtemp_span` (the ramp held after so many degrees) and `+dvdd_t0` (the supply step's own time), and
`python3 model/train.py --params FILE --drift` runs 27 → 125 °C, 27 → −40 °C at 5 °C/µs with a 30 mV step after
each, and ±30 mV at 27 °C (train.drift, drift_runs): at tt, ss and ff and at the worst measured drift (0.26 %/°C,
0.32 /V) every run holds lock with 0 errors, 1 to 3 hops each way, the step at a hop ≤ 0.23 %.

### The detectors and the swing loop on the cells' equations (the training issue; pdet_agrees attempt 5)

Until 12bde24 fogrx_model_bdet held a linear peak behind a 1.6 ns low-pass with a slewed release, and the limiter's
swing was alpha × L / kappa (kappa the copy's reading per volt of swing), a balance that holds for a linear detector
only. The cells' followers run in weak inversion, so each hold settles at n ln cosh(g A / n) above its no-input
level, square-law below about 0.1 Vppd, and the error amplifier integrates the difference of the two readings: the
swing follows the equaliser's mean-square content, and the transistors' limiter level rose 65.5 → 78.6 mV over codes
0 to 5 at tt where the model's rose 72.6 → 75.8 (run K's pdet folders). The model now runs the cell's chain:
x = LPF(gain v, tau_pre); dH/dt = s_rel (cosh(g x / n) e^(−H/n) − 1), stepped implicitly; vsw = LPF(H, tau_rc); the
copy is the same chain on the limiter's output through 1 / alpha, read at its hold; dA/dt = k_sw (vsw − copy).
bdet.tau_pre, g, n, s_rel, tau_rc come from a bdet-alone deck and la.k_sw from the la step's deck, each fitted with
the model's own equations (model/params.md). The figures before this (la.tau_sw, bdet.t_attack / t_release) in the
sections below are those runs' records. Runs and what is left: docs/attempts/pdet_agrees.md, attempt 5.

## Model characterisation (`model/characterise.py`): design notes

Runs: `CORNER=tt python3 model/characterise.py` (its run folder build/model/tt/), one step at a time while it was
built. Figures named here come from those runs.

1. **alex: "up does not follow the Alexander rule at any pipeline depth"** (first run, tt). Cause: the deck's data
   came late against the edge clock in the first half (the edge sample sees the old bit: the clock is early, a dn
   vote), and the vote table called that up. Fix: late data counts as dn; up and dn each then match the rule at a
   pipeline depth of two periods, and t_updn (from the ck0 edge that samples the vote's last bit) is 1.13 to 1.29 ns
   at tt.
2. **Squarer gain 11.5 V/V^2 against the cell's ~6.8** (tt, the window deck). Cause: the sine sources started at
   90 degrees, a step of half the amplitude a side at switch-on; through the 2.9 pF / 600 kOhm input coupling that
   step stays on the gates as a differential DC for microseconds and is squared with the signal. Fix: the sines
   start at 0 degrees: 6.99 V/V^2, tau 56 ns.
3. **Path mismatch -14 % with a 8 mV pedestal difference between the holds** (tt, same deck). Cause: hold B's
   operating point floats (pc_sel = 0 at t = 0) at 1.56 V; one 200 ns phase (3.6 tau) left it 8 mV high, which read
   as pedestal. Fix: the operating point with pc_sel = 0 (hold A exact), then an input-free phase B of 400 ns
   before the measured window.
4. **Path mismatch +3.1 % at tt, +8.0 % at ss** (`CORNER=tt|ss python3 model/characterise.py`, after 3). Cause: a
   hold jumps by ~1.7 mV (tt) to ~1.9 mV (ss) when its switch opens (charge injection), and hold B's pedestal was
   read held while its step was read tracking; against steps of 54 mV (tt) and 25 mV (ss) that was the whole
   "mismatch" (a probe of the squarer's gates at ss: 0.239 and 0.240 Vpp in the two phases). Fix: both paths read
   while tracking: -0.15 % (tt), +0.16 % (ss). The injection belongs to the comparison's offset (hold A held against
   hold B tracking at the decision), which the trim deck now reads that way: offset at trim 0 36.5 mV (tt), 29.3 mV
   (ss), i.e. +1.5 mV at the DAC's centre at tt. The squarer's gain is 7.0 V/V^2 at tt but 3.3 at ss (reported to
   the power-comparison worker).
5. **The window deck alone cost 290 CPU-s** (four squarer + pcmp instances over a whole 496 ns window with the
   sine on every input, 20 ps steps, tt). Fix: one instance carries the sine (both paths), the trim and offset come
   from a second, input-free deck at a 1 ns step (the trim is a DC shift), and the sine deck runs at a 50 ps step
   (32 points a period; the output is low-passed at 56 ns), four phases of 200 ns in place of six.

### Figures (`CORNER=tt|ss|ff python3 model/characterise.py`, commit 22bff7c's characterise on the cells of
that time, benches/vco.py's model_table from the VCO worker's working copy; a loaded machine, load 13 to 17 on 8
cores)

| parameter | tt | ss | ff |
|---|---|---|---|
| chan pulse peak (mV) at (ns) | 148.6 at 12.20 | 160.7 at 12.20 | 136.1 at 12.20 |
| la.a1 / la.v1 (V); la.tau1 (ps) | 0.966 / 0.183; 86 | 1.120 / 0.218; 103 | 0.812 / 0.168; 66 |
| la.tau2 / la.tau3 (ps) | 68 / 26 | 81 / 31 | 56 / 22 |
| la.alpha; la.tau_sw (ns) | 0.8475; 14.2 | 0.8491; 30.2 | 0.8462; 9.1 |
| bdet.t_attack / t_release (ns) | 25.9 / 33.7 | 35.8 / 43.7 | 19.2 / 25.9 |
| sqr.gain (V/V^2); sqr.tau (ns); path_mismatch (%) | 7.00; 55.8; -0.15 | 3.32; 51.7; +0.16 | 10.36; 48.9; -0.08 |
| pcmp.trim_lsb (mV); pcmp.offset at trim 0 (mV) | 2.33; 36.5 | 1.86; 29.3 | 2.21; 34.8 |
| sa.t_clkq at 100 mV (ps); 10 mV worst (ps); sa.hyst (mV) | 167; 214; 3.0 | 217; 266; 3.0 | 130; 169; 4.0 |
| alex.t_updn (ns) | 1.292 | 1.435 | 1.191 |
| div5.t_wclk / demux.t_clkq (ps) | 184 / 288 | 242 / 359 | 146 / 229 |
| vco.kp_up / kp_dn (%) | 2.16 / 2.13 | 2.11 / 2.04 | 2.35 / 2.31 |
| cpu_s: total (chan, ffe, la, sa, pcmp, alex, demux, vco) | 360 (6, 59, 22, 10, 26, 19, 13, 206) | 322 (6, 76, 22, 6, 15, 13, 10, 174) | 410 (6, 53, 24, 12, 26, 21, 11, 254) |

The whole characterisation costs 322 to 410 CPU-s a corner against 300: the ring's table (benches/vco.py
model_table, 174 to 254 CPU-s) and the ffe's (benches/eq.py model_params, 53 to 76) are 70 to 80 % of it; the block
decks of this file take 92 to 101 CPU-s. sa.hyst is the trip points' distance on a 0.25 mV staircase (nominal, no
mismatch); pcmp.resid is written 0 and marked in the file (the pdet bench's mismatch run measures it).

Open: the tt case regenerated from this characterisation (model/train.py's write_case on build/model/tt) fails 13
of the logic bench's 28 checks (`python3 benches/logic.py --lane <case>`); the case on the tree passes all 28.
Swapping in only this file's block figures (la, bdet, sqr, pcmp, sa, alex, demux, div5) gives the same 13: the
trim search ends at 15 with offset / LSB = 15.7, so +1.5 mV is left favouring the equaliser, and the boost search
then holds at code 0 after one window (boost 3 with the old case, whose offset sat at 14.95 LSB: -0.1 mV left).
Two causes, both outside this file: the search keeps a bit on pcmp_q = 1, so its residual is always 0 to +1 LSB
(2.3 mV) towards the equaliser, never centred; and in the model the two powers at code 0 are within ~1.5 mV of
each other. The case was not replaced (reported to the lead).


### Cost cut (issue 8: CI within 30 minutes)

The block decks of this file and benches/eq.py's model_params, before (commit d9283f5) and after (commit 7c08e32),
each run on the same netlist (the cells of d9283f5, schematic, concatenated into one file) under signoff's
ngspice start-up (`set ngbehavior=hsa`, `ng_nomodcheck`, `numdgt=10`, as /opt/signoff writes it), with a scratch
driver that runs characterise.py's steps except the ring's: `CORNER=<c> SPICE_USERINIT_DIR=<that folder>
SIGNOFF_NETLIST=<that file>`, one corner at a time, a lightly loaded machine (load 1 to 3 on 8 cores).
The eq bench (`CORNER=tt python3 benches/eq.py`) reproduces signoff's eq figures to 4 digits in this setting.

What changed, and why each is still the same measurement:
- eq (bench and model_params): one front end whose code bits come from sources, the eight codes in turn in one
  ngspice session (models and netlist read once); the 625 MHz run 6 periods at 20 ps (was 8 at 10 ps; the last
  4 measured, as before); the 200 kHz run at 20 ns (was 10 ns); the 1 MHz ac point is the first point of the
  sweep, which now starts at 1 MHz (the fit still reads it from 10 MHz, the same grid); the operating point is the
  625 MHz run's first point (its sine is 0 at t = 0), no op of its own; the model's one-pole filters in numpy
  (importing scipy.signal cost 3.5 CPU-s a process). The boost, DC gain, idd, output CM and cin figures are
  unchanged to 4 digits; compression moved by at most 0.001 dB.
- la: the tran at 80 ps (was 40 ps), alpha read as a time-weighted mean (see 6 below); the stages' dc transfer as
  a slow ramp in a transient in place of the dc sweep (see 7).
- pcmp: the sine deck at 100 ps (was 80 ps), the input-free trim deck at 2 ns (was 1 ns).
- chan, sa, alex, demux: unchanged (see 9, 10).

| parameter: before -> after | tt | ss | ff |
|---|---|---|---|
| la.a1 / la.v1 (V) | 0.9658 / 0.1835 -> 0.9658 / 0.1835 | 1.1203 / 0.2183 -> 1.1203 / 0.2183 | 0.8121 / 0.1676 -> 0.8121 / 0.1676 |
| la.v2 / la.v3 (V) | 0.1739 / 0.2114 -> 0.1739 / 0.2119 | 0.2075 / 0.2401 -> 0.2075 / 0.2407 | 0.1603 / 0.1763 -> 0.1607 / 0.1767 |
| la.tau1 / tau2 / tau3 (ps) | 85.6 / 68.6 / 26.1 -> 85.6 / 68.5 / 26.0 | 102.4 / 81.6 / 31.5 -> 102.4 / 81.5 / 31.5 | 66.1 / 56.4 / 21.6 -> 66.1 / 56.3 / 21.6 |
| la.alpha | 0.9000 -> 0.9018 | 0.9014 -> 0.9030 | 0.8990 -> 0.9027 |
| la.tau_sw (ns) | 14.83 -> 14.83 | 30.24 -> 30.24 | 9.50 -> 9.50 |
| bdet.t_attack / t_release (ns) | 25.94 / 33.67 -> 25.94 / 33.67 | 35.76 / 43.70 -> 36.48 / 43.70 | 19.20 / 25.94 -> 19.59 / 25.94 |
| sqr.gain (V/V^2) | 7.035 -> 7.020 | 3.702 -> 3.694 | 10.173 -> 10.154 |
| sqr.tau (ns) | 55.8 -> 55.8 | 55.8 -> 55.8 | 48.0 -> 48.0 |
| sqr.path_mismatch (%) | -0.300 -> -0.284 | -0.457 -> -0.515 | -0.176 -> -0.186 |
| pcmp.trim_lsb / offset (mV) | 1.326 / 21.398 -> 1.326 / 21.398 | 1.153 / 18.887 -> 1.153 / 18.887 | 1.235 / 20.016 -> 1.235 / 20.017 |
| ffe.tau_hp / tau_out (ps) | 308.8 / 89.0 -> 308.8 / 89.0 | 424.2 / 99.0 -> 424.2 / 99.0 | 217.9 / 85.1 -> 217.9 / 85.1 |
| ffe.a_hp.7 / v_hp.7 (V) | 1.0765 / 0.6922 -> 1.0750 / 0.6912 | 1.3171 / 0.8350 -> 1.3128 / 0.8323 | 0.8479 / 0.5592 -> 0.8480 / 0.5592 |
| ffe.a_flat.7 / v_flat.7 (V) | 0.1415 / 0.9346 -> 0.1416 / 0.9355 | 0.1813 / 1.2120 -> 0.1817 / 1.2147 | 0.1104 / 0.7431 -> 0.1105 / 0.7436 |
| ffe.v_flat.2 (V, near-linear branch) | 5.920 -> 5.840 | 20.000 -> 20.000 | 2.603 -> 2.609 |

chan.n, chan_fir.txt, sa.*, alex.t_updn, div5.t_wclk and demux.t_clkq: unchanged (largest relative change 3e-5).
Every ffe.* parameter moves by < 0.3 % except where the fit is ill-conditioned and the model's output does not
see it: v_flat of a near-linear flat branch (code 2, 5.92 -> 5.84 V at tt: at 0.4 V the tanh differs from its
line by 0.15 % either way, 0.007 % between them) and code 0's boost branch (a_hp.0 = 4.6 mV, the input network's
own lift: a_hp.0 and v_hp.0 -3.7 %, g_hp.0 unchanged). bdet.t_attack at ss and ff moved by one step of fit_pole's
grid (1.9 %).

6. **alpha -0.5 % with the la tran at 80 ps** (tt). Cause: the flat swing was the mean of the solver's points
   above half the peak; the points are dense at the square wave's edges, so a larger maximum step weighs the edges
   more. The 40 ps value was itself 0.17 % low for the same reason (0.9000 against 0.9015 time-weighted). Fix:
   the swing is read on a uniform 5 ps grid: 0.9015 at 40 ps, 0.9018 at 80 ps, 0.9010 at 160 ps (tt); alpha is
   0.2 to 0.4 % above the old figures at every corner because of it (160 ps also cost a grid step of
   t_release and saved little: the edges' refinement sets the cost there).
7. **The la stages' dc sweep was 4.3 of its deck's 5.5 CPU-s** (tt, hsa: gmin stepping at every point, as the eq
   bench's note 7). A uniform 1 us ramp in a transient moved v1 by -0.5 % and v3 by +1.4 to +3.5 %. Cause: the
   fits weigh every point alike, and the solver's points were sparse where stages 2 and 3 switch (within +-8 mV of
   the input's zero). Fix: the ramp slow within +-20 mV (400 ns) and fast outside (600 ns each side), 4 ns steps,
   read at the old sweep's 201 points: every stage figure within 0.25 % (v3 +0.23 %, one step of fit_tanh's
   grid); 0.8 to 1.1 CPU-s.
8. **Eight codes in one eq deck ran 2.7 times slower** (133 against 49 CPU-s, tt; KLU: 71 s of analysis).
   Cause: ngspice's device load time grew 23 times for 8 times the devices. Fix: one front end, codes in turn.
9. **alex and demux at 40 ps saved nothing** (tt: 12.2 against 11.9 CPU-s; demux.t_clkq -1.1 %): their steps are
    set by the clock edges' truncation error, not the maximum step. Kept at 20 ps. The sampler at 40 ps read the
    hysteresis 2 staircase steps low (2.5 against 3.0 mV): kept.
10. **chan at 40 ps: the pulse's peak -0.24 %, a tap 0.66 mV off**: kept at 20 ps.
11. **The squarer deck with two instances from their own operating points** (no warm-up, 210 ns: half the cost)
    gave path_mismatch exactly 0 and sqr.tau +3 % (tt). Cause: the two paths are the same circuit; the old -0.3 %
    comes from the scheme (phase A's pedestal read 10 ns after pwr leaves B's level, with a 56 ns settling), and its
    tau includes the holds' charge sharing at the phase switch, as in the lane. Not adopted: a change of meaning.
    At 40 ps the old scheme reads gain +0.2 % and mismatch -0.77 % (against -0.30 % at 80 ps): mismatch's own
    accuracy is about half a percentage point.
12. **A deck failed with "Vsat at current temperature is not positive" in pcmp's pshort bin** (scratch runs):
    the start-up folder was given as a relative path, so ngspice ran without signoff's `ng_nomodcheck` and hsa and
    the model check stopped the run. A trap of the setup, not the cells.

CPU-s a corner (the driver's cpu_s per part; the machine's load moves a part by up to 30 %, see alex and demux,
whose decks did not change):

| | tt | ss | ff |
|---|---|---|---|
| cpu_s: total (chan, ffe, la, sa, pcmp, alex, demux), before -> after | 127 (6, 51, 21, 8, 18, 14, 10) -> 68 (5, 19, 9, 6, 11, 11, 8) | 124 (6, 48, 21, 9, 18, 13, 9) -> 68 (4, 17, 9, 6, 13, 12, 7) | 127 (6, 49, 21, 7, 19, 16, 9) -> 79 (6, 18, 9, 6, 14, 16, 9) |

The block decks and the ffe together: 124 to 127 CPU-s -> 68 to 79 (target 60, measured on a loaded machine where the
same work read about 150). Not met: alex (11 to 16), demux (7 to 9) and sa (6) are set by their clock edges and were
left as they are; the ffe's eight codes still cost 17 to 19. The eq bench itself (`CORNER=<c> python3 benches/eq.py`,
same setup): 48.7 -> 24.3 CPU-s at tt (before: under `signoff sim`), 46.4 -> 20.9 at ss, 40.5 -> 21.5 at ff; boost,
DC gain, idd, CM and cin unchanged to 4 digits, compression at 625 MHz within 0.001 dB and at 200 kHz within 0.0015
dB, the fit's waveform error 2.56 -> 2.52 % (tt). Under signoff the ffe is now its extraction (commit 4cf3e44's
layout key), which makes every eq run about 2.5 times dearer: the eq bench at tt on signoff's netlist of this day
(build/signoff/fogrx.sim.eq/spec/eq/tt/cells.spice, hsa) cost 123.5 CPU-s before and 63.1 after, with every figure
unchanged to 4 digits but compression (+0.001 dB); `signoff sim signoff/fogrx.toml eq --corner tt` on
commit 7c08e32 (the extraction of 11:15 UTC): 64.4 CPU-s, all six rows met.

Model eye check (not the lane bench, which was not run): model/train.py's model_eye on
tests/cases/model_params_tt.txt with this file's block figures before and after substituted, each corner's figures,
codes 3 and 5 (build/charB/eyecmp.py, a scratch script): at the equaliser output, the node the lane compares with its
transistor eye, the height moves by at most 0.01 mV and the width not at all, at every corner and code; so the
model's eye error against the transistor lane (<= 4.1 %) is not moved by this work (the lane itself not run). At the
limiter output the height rises 0.2 to 0.6 % (alpha) and at ff the width falls by one phase step of the fold (1/32
UI) at both codes.
The ring's table (benches/vco.py model_table, the ring's bench) was not run here.


## The logic (rtl/): design notes

The logic bench is `python3 benches/logic.py` (`make logic`): fogrx_logic around fogrx_model_top on the project's tt
case `tests/cases/model_params_tt.txt` (from commit 2f2a376 on; before it, a copy of an earlier tt characterisation,
"first tt lane" below), one Verilator run a case. "est lane" is `model/train.py`'s hand estimates
(`write_estimates('build/logic/est')`), used before any characterisation existed.

1. **Verilator: "syntax error, unexpected before"** (`verilator --lint-only rtl/fogrx_cdr.sv`). Cause: `before` and
   `after` are SystemVerilog keywords. Fix: `b_old`, `b_new`.
2. **Yosys: "asynchronous load value missing for variable nb / dk / bk / ni"** (`yosys -p "read_slang rtl/*.sv
   --top fogrx_logic; synth"`). Cause: block-local variables inside the sequencer's asynchronous-reset always_ff.
   Fix: the SAR band, the band pick and the icode step computed in an always_comb from registers.
3. **Checker test: a clean PRBS7 stream out of sync with 7 errors** (`vvp build/logic/ivl/prbs.vvp`). Cause: the
   bench read the checker after it stopped the stream, so the last word repeated. Fix: the bench reads at word 40
   while the stream still runs.
4. **Band pick: band 5 with icode 185 where band 6 needs icode 100** (est lane, +200 ppm, `tb +trials=1`). Cause: the
   pick compared band 5 (−3.0 %) and band 6 (+1.6 %) on 128-cycle counts; ±1 count (0.8 %) made them a tie, kept as
   the lower band. Fix: the pick counts 256 cycles (0.4 %): band 6, icode 100. Costs 2 µs of BAND; normal lock
   14.9 µs.
5. **Bench: the rail_hi ring (band 6 at 620 to 622 MHz) locked in band 6 at icode 177** (est lane). Cause: 622 MHz is
   −0.5 %, inside VERIFY's ±1 count, and the proportional path pulled the rest: not a rail. Fix (bench): the rail
   rings stop 1.8 % short (610 to 614 MHz; 636 to 640 MHz for rail_lo).
6. **rail_bound ended by the watchdog, not band_fail** (est lane, flags 4 = verify_fail, restarts 2). Cause: the rail
   test ran only after INT's last trial; VERIFY's corrections walked toward a rail, failed three counts and
   restarted the whole training. Fix: a VERIFY correction into a rail is a rail (task `rail_step`): band step, or
   band_fail after two.
7. **Register test: the loopback dropped lock** (est lane, train_p200). Cause: switching the checker's input from the
   lane's words to its generator breaks the sequence, so it loses sync, and a loss of sync after lock restarts
   training (by design). Fix (bench): the test holds lock with `skip_prbs` while it switches, then judges that the
   error count stops growing in loopback.
8. **In lock the ring's code frequency sat 0.19 % above the data rate** (est lane, ±200 ppm, 3000-cycle hold:
   f_lock_err_ppm +1550 / +1950; fogrx_alex up-only periods 0.25, dn-only 0.36, the logic's edge votes 3782 / 3779).
   Cause: fogrx_alex acts once a half-rate period, up when either edge is late, nothing when both edges disagree; the
   integral path balanced per-edge votes, which is not the same equilibrium, so the proportional path pushed down
   all the time (less range for jitter, and a trained icode 0.19 % off for the transistor lane). Fix: fogrx_cdr
   counts period votes as fogrx_alex does (edge votes kept for the replay). tt lane: −254 / −252 ppm (the residual is
   Kp_up − Kp_dn = 0.14 % times the dither's 0.31 activity), up / dn periods 0.315 / 0.313.
9. **+3000 ppm failed the PRBS check three times and never locked** (tt lane, FRAC 6, `tb +ppm=3000 +word_file=...`).
   Cause: the ring slipped a UI every ~200 ns for 2 µs after phase lock (3 checker flags every 25 words) until the
   integral path, at 5/64 code a word, caught up; the proportional path alone did not hold 0.3 %. VERIFY leaves up to
   0.8 %. Tries: FRAC 4: +5000 ppm needed a restart; FRAC 2: +8000 ppm locked, but icode can move more than a code a
   word, which its Gray read-back assumes it cannot. Fix: FRAC 3; a failed PRBS check goes back to PLOCK (three
   checks, then prbs_fail and a restart); VERIFY moves icode 7 codes when its count is one off (worst residual about
   0.45 %). tt lane: ±3000 and ±5000 ppm lock at 14.9 µs with no restart, +8000 too; −8000 ppm locks only after two
   restarts (47.6 µs): the margin beyond VERIFY's residual is on the + side.
10. **No lossier channel gave boost_unmet** (`tb +pwr_file=...`). On the first tt lane the first boost window
    decided pcmp_q = 1 at code 0 (hold A 0.0355 against hold B 0.0211; pcmp trim, offset and residual written as 0,
    marked), and chan_fir low-passed by two more 0.5 ns poles, three 1 ns poles or four 3 ns poles held at code 0
    or 1. On tests/cases/model_params_tt.txt the channel holds at code 3 (trim 15), but the same channel with two
    more 0.5 ns poles, or three 1 ns poles, holds at code 1: in the model more loss asks for less boost (the
    limiter's level follows the bottom detector, which PRBS7's short runs pull down as the channel slows).
    Reported to the model's owner; not the logic's. The bench's boost_unmet case scales the equaliser's power into
    the comparison by 0.1 (`sqr.path_mismatch = -0.9`) instead.

11. **One band retry took the lock to 21.5 µs** (tt lane, rail_hi: band 6 flat at 610 to 614 MHz). Cause: the
    search walked icode up to 233 without reaching the rail in INT, VERIFY's correction then hit it, and the retry
    searched band 7 from scratch (128, 128, 256 and the 256 verify). Fix: the band pick has already counted the
    neighbour over 256 cycles at icode 128; a rail step into that band starts from that count and goes to the
    256-cycle trial: 19.2 µs (rail_hi and rail_lo).
12. **Bench: Yosys cell count read as 1216** (on the same design, 2569 cells). Cause: the bench's pattern for
    `stat -liberty` lines took the area column as plain decimals; rows printed as 1.1E+04 were skipped. Fix: the
    pattern takes exponents too.

13. **+4000 and +5000 ppm failed the PRBS check three times** (tests/cases/model_params_tt.txt; the first tt lane
    locked at +5000 ppm; `tb +ppm=4000 +trials=1 +word_file=...`). Seen: in PLOCK the integral path takes icode
    149 → 154 and the checker is in sync, but a bit error every ~250 bits stays (3 flags every 25 words for 6 µs).
    Tried: a second and third PLOCK from the verified icode ± 6 codes: no change (the CDR returns to 154 in
    either), so not kept. Cause not found; +3000 and −5000 ppm are clean. The bench's pull-in check is at ±3000
    ppm, below VERIFY's worst residual (about 0.45 %; 0.34 % the worst met in the phase sweep): open.

14. **Bench: the ±3000 ppm cases held 1000 cycles where 400 show the same** (issue 8). icode at +3000 / −3000 ppm
    after 50, 200, 400 and 1000 cycles held (`obj_tb/tb +ppm=±3000 +hold_cycles=N` on the tt lane): 140 / 129,
    140 / 130, 140 / 129, 140 / 129: the integral path has settled by lock (PLOCK and PRBS come first). Fix: 400
    cycles (4000 bits after lock, against the 1000 of the model's error count); cdr_integral_tracks still reads
    +11 codes.
15. **The bench cost 293 CPU-s, 241 of them in the 19 Verilator runs** (issue 8; HEAD d9283f5's bench driven case
    by case, one at a time, by a profiling script: Verilator build 42.3, runs 241.4, Icarus and the replay 0.3,
    Yosys 9.2). The Icarus reset test and the replay cost nothing; Yosys is 6 s of its own passes (abc twice 2 s;
    `synth -noabc` saves 0.4 s and changes the cell count, so not taken). Causes: (a) each run is about 85 % the
    model channel's FIR loop (perf: fogrx_model_channel sums 188 bits of its 175 UI pulse every 25 ps step, its
    queue accessors left as calls at Verilator's default -Os); (b) dead_lane and dead_ring run 6515 and 7788
    cycles (three trainings to the time-outs) on that channel, where no word of theirs ever reaches the checker in
    phase lock; (c) the build compiled 500 kB of initialisation code at the same -Os as the model's loop. Fixes:
    (a, c) model/train.py's verilate (model notes, 9): the fast path at -O1 -finline-small-functions, the
    initialisation at -O0, the runtime library at -O1: build 26 CPU-s, runs 1.8× faster; (b) dead_lane,
    dead_ring, band_fail and rail_bound run on the lane with its channel pulse cut after 24 UI (N_SHORT_UI in
    benches/logic.py: those cases feed the data path only to the power comparison, whose decisions their checks
    do not read, and a shorter pulse has less ISI, so it never makes "never locks" easier); (14) the ±3000 ppm
    holds. Every case keeps its cycle count but the two tracks (same lock times, codes, flags and counts).
    The bench prints its CPU by step and by case as comments.
    Not reached: the ~90 CPU-s asked. 15 of the 19 runs are trainings on the full channel (1576 to 4016 cycles,
    2.3 to 2.9 ms of CPU a cycle), 85 CPU-s together; below that needs a cheaper channel loop in
    model/fogrx_model_channel.sv (not this task's file): its pulse in a fixed array instead of a queue ran phase_0
    in 3.7 CPU-s against 4.9 (a copy under build/, not committed), and the loop's per-bit division and floor are
    most of the rest.

### Figures (issue 8: the bench's cost; lane tests/cases/model_params_tt.txt)

`python3 benches/logic.py --jobs 1` on a copy of bf991ce's tree (10:18; fogrx_seq as ae83c11 left it): 28 checks,
0 failures, cpu_s 128.2: Verilator build 26.1, the 19 runs 92.4, Icarus and the replay 0.3, Yosys 8.2. By case,
CPU-s (cycles): train_p200 11.6 (4016), train_m200 6.5 (2290), track_p3000 / track_m3000 6.1 / 6.1 (2190 each),
boost_unmet 5.3 (1890), band_fail 0.6 (1022), rail_hi 5.2 (2160), rail_lo 5.3 (2430), rail_bound 1.5 (2113),
dead_lane 4.6 (6515), dead_ring 5.2 (7788), phase_0..7 3.4 to 5.4 (1576 to 1841). Lock 14.32 µs at ±200 ppm,
18.64 µs with a rail step, band 5, icode 135, trim 16, boost 3 at +200 ppm and 4 at −200 ppm (after 5 windows),
f_verify_err_pct_max 0.314, f_lock_err_ppm_p200 +145, dead_lane flags 2080, dead_ring flags 33056, Yosys 2562
cells, 24417 µm², no latch.
Before (HEAD d9283f5, 09:10, the same cases one at a time, one -Os build): build 42.3, runs 241.4: train_p200
17.3, train_m200 8.4, track 11.9 / 12.4 (2790 cycles each), boost_unmet 9.0, band_fail 4.1, rail_hi 11.1, rail_lo
12.9, rail_bound 12.1, dead_lane 34.4, dead_ring 39.7, phase_0..7 7.0 to 9.6; with Icarus and Yosys 293. The
figures did not move with the cost work: on the same fogrx_seq (a copy of d9283f5 with this work's bench, 09:58,
cpu_s 141.6) lock 14.32 µs, 16.48 / 18.64 µs with a rail step, band 5, icode 135, boost 3, trim 15,
f_verify_err_pct_max 0.314, dead_lane flags 2080, dead_ring flags 33056, the same cycle counts case by case but the
two tracks (icodes 140 / 129 as with 1000 cycles held) and dead_lane on the cut channel (6514 against 6515).
The fault tests/faults/logic_prbs_sync.patch on a copy of 78b251c (`patch -p1`, then the bench): failures = 2 of
28 (dead_lane: flags 0, the lane locked on all-zero words; prbs_known_answers), cpu_s 136.5; again on a copy of
5242dda (after ae83c11's change to fogrx_seq): failures = 2, the same two, cpu_s 117.0 (build 25.0, runs 84.8, Yosys
6.2).

### Figures (`python3 benches/logic.py`, on commit 2f2a376, lane tests/cases/model_params_tt.txt)

28 checks, 0 failures, cpu_s 325 (19 Verilator runs two at a time, ~45 s of Verilator build, Icarus, Yosys).
Lock 14.32 µs at +200 and −200 ppm (limit 20), 16.48 / 18.64 µs with one rail step (rail_hi / rail_lo); band 5,
icode ~147, trim 15 (the lane's offset / LSB 14.9), boost 3 after 4 windows; verified ring +0.056 % from 625 MHz;
locked ring −226 / −232 ppm from the data rate. Count-phase sweep: VERIFY's counts −1 to +1, worst verified ring
−0.28 %. Yosys on sky130_fd_sc_hd tt: 2620 cells, 24579 µm², no latch, none unmapped. The fault
`tests/faults/logic_prbs_sync.patch` on a copy of 568acb4: failures = 2 of 28 (dead_lane, prbs_known_answers).

### Figures (`python3 benches/logic.py`, first tt lane, on commit 4f88554)

26 checks, 0 failures, cpu_s 360 (21 Verilator runs two at a time, ~45 s of Verilator build, Icarus, Yosys).
Lock 14.32 µs at +200 and −200 ppm (limit 20), 16.48 / 18.64 µs with one rail step (rail_hi / rail_lo); band 6,
icode 100, boost 0 (see 10), verified ring −0.006 % from 625 MHz; locked ring −263 / −266 ppm from the data rate.
The binary search decides band bits 3 to 1 and the 256-cycle pick bit 0 with the neighbour (the search's fourth
64-cycle count was superseded by the pick's anyway: −0.6 µs). Count-phase sweep (reference 0 to 7 ns late, ring +0
to 0.49 %): VERIFY's counts −1 to +1, worst verified ring −0.34 %. Yosys on sky130_fd_sc_hd tt: 2620 cells,
24579 µm², no latch, none unmapped. Time against the plan's lock budget (band 2.5, integral 4.5, phase lock 2, PRBS
1): BAND 6.0 µs (the 256-cycle pick is 4.3 of it), INT 3.1, VERIFY 2.1, PLOCK 1.3, PRBS 1.1, START and RING 0.4.
The fault `tests/faults/logic_prbs_sync.patch` on a copy of 4f88554: failures = 2 (dead_lane,
prbs_known_answers). Replay of the transistor lane's words of an earlier tt run
(`build/lane/src/build/lane/tt/words.csv`, 21 words): RTL votes equal the bench's (43 / 46 edge, 32 / 24 period),
checker in sync at word 9, 0 errors after.

### Band tracking (design review L4)

What was built (commits ee71ff6 and the one after it). After lock, fogrx_cdr tracks the ring's drift by band steps:
when icode sits at ≥ 240 (≤ 15) for 16 words in a row, with the sequencer in LOCK (`trk`: no band override) and the
integral path on (not `hold`, not `ovr_icode`), it steps the band one toward that rail and moves the accumulator the
other way by the band step in codes, fraction kept, on the same wclk edge. From its first hop fogrx_cdr owns the band
(`band_own`); fogrx_logic's band is `band_own && trk ? band_trk : band_seq`, so a restart, FAIL or a band override
returns the band to the sequencer at once, with or without a word clock. `hold` and `ovr_icode` stop the hops and
keep the tracked band (a return to the trained band at a tracked icode would jump the ring by one band step or
more). A rail at band 0 or 15 does not hop; lock then falls as before (restart, bounded).

Choices and why:
- **In fogrx_cdr, not the sequencer.** The band and icode must change on the same edge: the sequencer (refclk)
  reaches icode only through the preset handshake, two to three words after its own band edge, and one band step
  (~5 %) held that long slips the phase by more than a UI.
- **The band step computed from the ring's current ratios, not measured at training.** In the ring
  (cells/fogrx_vco.spice) I_sum = u (12 + band) + icode · LSB with LSB = a u + c I_sum, u = ib / 15; f depends on
  I_sum alone, so the code that keeps I_sum one band over is icode ∓ D, D = 1 / (a + c S), S = I_sum / u =
  (12 + band + a icode) / (1 − c icode): a ratio of mirror currents, so it holds at every corner and temperature.
  As drawn (a = 0.75 / 183, c = 1 / (13 · 183)) D is 8 to 10 codes smaller than the vco bench's tables at tt and
  ss (item 16); a = 1 / 188.4, c = 1 / 3268, fitted to the run-D tables at tt, ss and ff over both hop directions
  and every band, leaves the tables within −3.9 / +2.7 codes (≤ 0.22 % of f). D is tabulated per band and direction
  at the hop's threshold code (fogrx_cdr `step_up`, `step_dn`: 103 to 69 up, 107 to 73 down). A measurement at
  training would be worse and dearer: a 256-cycle count resolves 0.4 % (7 codes), a step from two of them about
  14 codes, the whole of what the proportional path holds (ρ·Kp ≈ 1 %); 2 codes would need 2048-cycle counts
  (16 µs) a band pair, beyond the 20 µs lock budget. The residual is the integral path's within a few words.
- **Thresholds 240 / 15 and 16 words.** 15 codes (0.8 %) short of each rail, far past the 2-code dither; 16 words
  (128 ns) ignores dither and bursts and lets the code move < 4 codes at the fastest ramp simulated (0.19 code a
  word). After a hop icode is ~140 to 150 (up) or ~105 to 120 (down), 90 codes from the other threshold: no
  ping-pong.
- **The crossings.** The icode read-back copy follows icode by one code a word at most, so its Gray code changes one
  bit a word across a hop (~90 codes) or a preset: exact while tracking, after a jump it walks to the new value in
  < 1 µs (before, a preset could give one torn read). The band (one Gray bit a hop), the owned bit and the hop count
  (HOPS, 0xD, mod 256) cross as Gray copies through two flops; CODES (0x5) reads the tracked band, bit 7 set, while
  the tracking owns it in LOCK. The sequencer's band reaches fogrx_cdr unsynchronised: it is static from VERIFY on,
  ≥ 1.3 µs before `trk` rises (a max-delay path, as the preset data; flow/fogrx_logic.sdc's refclk↔wclk bound).
- Cost: Yosys 2562 → 2959 cells, 24417 → 28127 µm² (the tables, counters, the slewing copy, the Gray copies).

Runs (the drift runs 14:16 to 14:18 on commit 9f5d542 (this work's final RTL), folders build/T/drift_*; each run
1.8 to 4.6 CPU-s after one Verilator build of ~26 CPU-s a folder; the same figures as the first runs on ee71ff6). The ramp, 5 °C/µs, is at least a thousand times faster than a die warms (a
package's thermal time constants are milliseconds to seconds); its lag is part of the test: to move icode 0.19 code
a word the period votes must lean one way in ~30 % of periods, so the code frequency sits ~0.5 % off the data rate
while it ramps (logic bench drift_hot at 0.26 %/°C: f_lock_err_ppm +4951 over its hold), half of ρ·Kp; at a real
rate it is nil. The drift runs train at +200 ppm at 27 °C (dtemp relative to the file's own temperature), ramp from
16 µs and hold 2 µs at the end; the supply step comes 1 µs after the ramp's end. Errors are over every bit from
lock to the end (measure.align on the words).

`CORNER=<c> python3 model/train.py --params FILE --drift [--drift-per-c X --drift-per-v Y] --wd build/T/drift_<c>`:

| params (drift_per_c, drift_per_v) | run | hops | band | icode in lock | step at a hop | errors / bits |
|---|---|---|---|---|---|---|
| tt: tests/cases/model_params_tt.txt (0.168 %/°C, 0.043 /V) | 27 → 125 °C, then −30 mV | 2 down | 5 → 3 | 13..135 | 0.075 % | 0 / 30360 |
|  | 27 → −40 °C, then +30 mV | 2 up | 5 → 7 | 135..242 | 0.162 % | 0 / 22600 |
|  | +30 mV / −30 mV at 27 °C | 0 | 5 | 132..135 / 135..138 | — | 0 / 4600 each |
| tt, worst measured (0.26 %/°C, 0.32 /V: `--drift-per-c 0.0026 --drift-per-v 0.32`) | 27 → 125 °C, then −30 mV | 3 down | 5 → 2 | 12..135 | 0.074 % | 0 / 30360 |
|  | 27 → −40 °C, then +30 mV | 3 up | 5 → 8 | 135..243 | 0.157 % | 0 / 22600 |
|  | +30 mV / −30 mV at 27 °C | 0 | 5 | 117..135 / 135..153 | — | 0 / 4600 each |
| ss: run D's characterisation (build/D/ss_run4_dir, folded by train.write_case into build/T/params_ss.txt; 0.117 %/°C, −0.122 /V; at 125 °C, so training at dtemp −98) | 27 → 125 °C, then −30 mV | 2 down | 5 → 3 | 14..133 | 0.086 % | 0 / 30350 |
|  | 27 → −40 °C, then +30 mV | 1 up | 5 → 6 | 132..241 | 0.112 % | 0 / 22600 |
|  | +30 mV / −30 mV at 27 °C | 0 | 5 | 132..141 / 125..133 | — | 0 / 4590 each |
| ff: run D's (build/D/ff_run2_dir → build/T/params_ff.txt; 0.205 %/°C, 0.275 /V; at −40 °C, dtemp +67) | 27 → 125 °C, then −30 mV | 3 down | 4 → 1 | 14..118 | 0.230 % | 0 / 30360 |
|  | 27 → −40 °C, then +30 mV | 2 up | 4 → 6 | 105..242 | 0.165 % | 0 / 22610 |
|  | +30 mV / −30 mV at 27 °C | 0 | 4 | 93..106 / 105..119 | — | 0 / 4600 each |

Every run held lock from 14.32 µs to its end (no unlock, flags 0). The step at a hop is |f_code 3 ns after the hop's
edge / f_code 4 ns before − 1|; the largest, 0.23 % at ff, is the fit's −3.9 codes there. docs/plots/
band_tracking_tt.png is the worst-measured tt pair (hot and cold). At ss and ff the other blocks stay at their
corner's characterisation (only the ring is moved to 27 °C): the runs judge the tracking, not a lane at 27 °C.

Logic bench, `python3 benches/logic.py --jobs 1` (14:12 to 14:13, this work's final RTL): 32 checks (28 before), 0 failures,
cpu_s 75.4 (before 61.4): build 29.0, the 21 runs 35.1 (drift_hot 2.7, drift_cold 1.9), Icarus 0.3, Yosys 10.2. New
checks: drift_hot (+55 °C at 5 °C/µs then −30 mV, 0.26 %/°C and 0.32 /V on the tt case, +200 ppm: 2 hops down,
band 5 → 3, icode 12..135, step 0.102 %), drift_cold (−50 °C then +30 mV, −200 ppm: 2 up, band 5 → 7, icode
134..243, 0.105 %), both lock held, err_count 0, flags 0, step ≤ 0.35 % (a third of ρ·Kp); tracking_readback (CODES
band 3 / 7 with its owned bit, HOPS 2 / 2, ICODE within a code); no_hop_without_drift (the 19 other runs, ±200 ppm
included). Every earlier figure unchanged (lock 14.32 µs, 18.64 µs with a rail step, band 5, icode 135, boost 3,
trim 16, f_verify_err_pct_max 0.314). The fault tests/faults/logic_prbs_sync.patch on a copy of the tree
(build/T/fault): failures = 2 of 32, the same two (dead_lane, prbs_known_answers), cpu_s 79.3.
Then a 33rd check, tracking_known_answers (tb/fogrx_cdr_tb.sv, Icarus, fogrx_cdr alone on synthetic all-late and
all-early words: 16 words at 240 then one hop, band 5 → 6, icode −86 (step_up(5) = 87 less the word's own 5/8); 16
at 15, band 6 → 5, +91; no hop with the integral path off (the tracked band kept) or past band 15; trk low gives the
band back; no read-back Gray copy changed more than one bit in a word over 739 words): `python3 benches/logic.py`
(14:19 to 14:20, two runs at a time on a loaded machine): 33 checks, 0 failures, cpu_s 85.5 (build 28.8, runs 44.8,
Icarus 0.4, Yosys 10.8).
Model bench, `SIGNOFF_DIR=build/T/model_tt CORNER=tt python3 benches/model.py` (ended 14:12, this work's RTL): as before the
tracking (item 10's figures): band 5, boost 4, icode 135 / 134, trim 16, lock_time_us 14.324, errors 0 in 29200
bits, eye 149.20 mV / 0.875 UI, jtol_1mhz_uipp 6.4 with the same margins step by step (0.340 to 0.140 UI; 9.6 loses
lock); cpu_s 181.9 (characterisation 136.4, training and jitter tolerance 45.6). Not run: the model bench at ss and
ff, the lane bench (the transistor lane runs 127 bits from the trained codes, no hop). In their place, make train's
two offsets on run D's ss and ff parameters (build/T/params_ss.txt, params_ff.txt; `train.train(wd, params, ±200)`,
build/T/lock_corners.py, 14:23): ss band 3, boost 3, icode 108 / 108, ff band 7, boost 4, icode 90 / 89, trim 16,
lock 14.324 µs at all four, 0 errors in 14590 to 14600 bits each, no hop (icode 107..109 and 89..90 in lock), eye
165.9 / 166.0 and 123.1 mV.

Failures and findings, cause and fix:
16. **The band step from the drawn ratios is 8 to 10 codes short** (build/T/step.py, not committed: the run-D vco
    tables inverted band by band at icode 240 and 15). Cause: the cell's LSB has a larger fixed part and a smaller
    I_sum part than drawn (a = 1/188 against 1/244, c = 1/3268 against 1/2379: the one-finger XPIP copy gives less
    than I_sum / 13). Fix: a and c fitted to the three corners' tables (−3.9 / +2.7 codes), S still from the drawn
    band and base ratios. A hop with the drawn constants would have left 0.5 % to the proportional path at tt.
17. **First cut: the band mux on band_own (wclk) alone** (own review, before a run). A ring that stops after a hop
    would have held the tracked band forever, even through a register restart. Fix: the mux also takes `trk`
    (refclk), and CODES reads the tracked band only in LOCK.
18. The first model bench run stopped at once ("module 'spice' has no attribute 'progress'"): benches/spice.py was
    being changed at the same time (ca885e4); rerun after it was committed.

Open: the hop on transistors (the band leg switches while the integral legs steer: a one-period kick as the MSB
carry's, 1.3 % at tt, is not in the model); a learned correction of D from the integral path's residual after each
hop (cheap, but needs the ramp's slope removed); a rail at band 0 or 15 while tracking has no flag of its own.

### Timing closure at the slow corner (issue 9, flow_setup)

The flow's routed run of c64ac72 missed setup at ss_100C_1v60 by 4.18 ns on 126 endpoints (the flow section,
failure 6): single-cycle arithmetic, where a sky130hd gate takes 0.1 to 1.2 ns and ABC's adders ripple at 0.7 to
0.9 ns a bit, so an 8 ns cycle holds one adder and a little logic. No constraint was touched. What was staged
(rtl/README.md, "Pipelining", has the table):

- **fogrx_cdr.** The vote stage also registers the word's vote difference `dlt` = n_up − n_dn (−5..+5). The band
  steps of the band in force are looked up a word ahead (`off_up`, `off_dn`, registered from `band_next`, so they
  are always band_trk's). The accumulator forms acc + dlt, acc + dlt + off_up and acc + dlt + off_dn side by side;
  the hop tests and the rails choose at the end (rail + offset from registers, the same value as clamp-then-hop in
  every case). The loop delay stays two words: no change to the integral path's latency or gain. The read-back
  copy `rb` steps toward the registered `icode` instead of `icode_next`: icode_gray is one word later.
- **fogrx_prbs.** Stage 1 registers the flags' popcount and the long-run test; stage 2 decides sync and adds to the
  16-bit count. The run length is computed side by side (bit i equals bit i−1; seven equal pairs ending at bit 7,
  8 or 9, or a prefix of equal pairs with the carried-in run), not as ten chained saturating counts. Sync, count and
  err_any are one word later.
- **fogrx_seq.** A trial's arithmetic is five registered cycles: count − c0 (TP_COUNT), the count error (TP_DIFF),
  the clamped products, |error| and the sign and pass tests (TP_CALC), the pick and the codes' differences
  (TP_CALC2), the codes held to 0..255 (TP_CALC3); TP_DONE decides from registers only. The gain is written as two
  constant products, not a product by a chosen gain. A trial is four cycles (32 ns) longer: normal lock 14.58 µs
  (was 14.32 to 14.38). `lock` is a flop after the state (one cycle). The comparator's decision is taken into a
  flop `pq` at the second refclk edge after the strobe's and read a cycle later: each window gains two decision
  cycles (64 + 2), keeping its 25-cycle phase A and the 38 cycles from hold A to the strobe.

Failures met, cause and fix:

1. **The fast loop did not predict the flow.** A plain Yosys script (`synth; dfflibmap; abc -D 8000`, a flat 10 fF a
   net) gave −19.8 ns, lpflow isolation cells and unbuffered 200-load resets. Cause: not the flow's synthesis
   (its ABC script, dont_use list, floorplan repair). Fix: the flow's own `make synth floorplan` in a run folder
   (1 min) and OpenSTA on 2_floorplan.odb with the slow Liberty and the committed SDC (pre-tree branch):
   c64ac72's RTL gave −3.81 ns / 105 endpoints there against −4.18 / 126 routed, close enough to steer by.
2. **The sequencer's icode step still 8.5 ns after one stage** (ni_rail −0.73 ns, ni −0.43). Cause: the clamp, the
   product by a chosen gain, the subtraction, the clamp and the rail test in one cycle. Fix: TP_CALC / TP_CALC2 /
   TP_CALC3 above, the count error split from the count difference (TP_DIFF); the pick's |delta| < |d_a| compares
   registered magnitudes.
3. **pcmp_q could not meet its budget with logic behind it.** The routed run of c64ac72 (build/flow/final) had the
   trim and boost flops at −1.47 ns: pcmp_ck at the pin 2.62 ns after refclk (1.12 ns of it the tree), 6.0 ns for the
   comparator (SDC), then the input buffer and five gates, against the capture flop's 1.12 ns of tree. Even a bare
   flop behind the pin missed it: the first cut (`pq` at the first edge after the strobe, 19aeac7) was −0.55 ns
   after CTS in the flow's own repair (build/T2/flow, 4_1_cts.log), the only failing endpoint, because the SDC
   leaves the logic 2.0 ns for pcmp_ck's flop, its output, pcmp_q's input and a setup. Fix (175c0f3): `pq` takes
   pcmp_q at the second edge after the strobe (the comparator's SR latch holds q to the next strobe), a two-cycle
   path in the logic; the flow's SDC still times it as one cycle (flow/ is the lead's: see Open).
4. **Logic bench: register_restart and train_p200_clean failed** once `lock` became a flop (restart_seen 0,
   relock_us 0, err_count 8). Cause: the testbench looked for lock low two cycles after the restart write, so it
   saw the old lock, skipped the relock wait and printed the count of the loopback switch before the restart
   cleared it. Fix (tb/fogrx_logic_tb.sv): three cycles.
5. **Yosys/slang: "reference to non-constant variable 'i'"** on `&eq[i:0]` in a loop (the run-length rewrite). Fix:
   the prefix AND accumulated in the loop.
6. **Boost 4 at +200 ppm where it was 3.** Cause: four more cycles a trial start the boost windows later, against
   a decision that was already marginal (3 at +200 ppm and 4 at −200 ppm before: Figures, above). Not a fault: the
   logic bench's hold and the model bench count 0 errors at boost 4 at both offsets.

### Figures of the timing closure (175c0f3 unless said)

| figure | value | run |
|---|---|---|
| pre-layout slack, reg to reg, refclk / wclk / crossings | +0.98 / +0.98 / +4.08 ns | flow's synth + floorplan, OpenSTA on 2_floorplan.odb, ss_100C_1v60, SDC pre-tree, no wires (build/T2/flow2) |
| pre-layout slack, ports: pcmp_q → pq / register port | +0.60 / +0.72 ns | same |
| routed, slow corner: setup / hold; endpoints failing | −0.031 / +0.277 ns; 1 (u_seq.pq, pcmp_q's input: Open) | `python3 flow/flow.py --wd build/T2/flow2 --cores 2` |
| routed, fast corner: setup / hold | +1.248 / +0.097 ns | same |
| routed, slow corner with pcmp_q as a two-cycle path (what-if, SDC not edited) | setup +0.287 ns, 0 failing; hold +0.277 | build/T2/whatif.sh flow2: the committed SDC, then `set_multicycle_path 2 -setup` and `1 -hold` `-from [get_ports pcmp_q]` |
| routed: drc_errors (router 0 + KLayout 0) / electrical_violations | 0 / 3 (slow: slew 2, capacitance 1, one net: Open) | same flow run |
| routed: cell_count / area_um2 / die | 3,997 (Yosys and repairs; was 4,572) / 40,170 / 300.3 µm square | same |
| flow wall / cpu_s (NUM_CORES 2; the route stage 1,085 s) | 1,255 s / 2,340 s | same |
| logic bench: checks / failures, cpu_s | 33 / 0, 51.8 | `python3 benches/logic.py --wd build/T2/logic --jobs 1` |
| logic bench: lock (±200 ppm), max over cases, rail retry | 14.584, 14.599, 18.968 µs | same |
| model bench at tt: lock_time_us, errors / bits, cpu_s | 14.588 µs (before: 14.324), 0 / 28530, 136.6 | `CORNER=tt python3 benches/model.py` (SIGNOFF_DIR=build/T2/model_tt) |
| model bench at tt: band / boost / icode / trim (+200 and −200 ppm); eye; jtol at 1 MHz | 5 / 4 / 134 / 16 at both; 149.2 mV, 0.875 UI; 4.8 UIpp | same |
| drift runs, tt file (0.168 %/°C, 0.043 /V): hot, cold | 2 hops down (5 → 3), 2 up (5 → 7); step at a hop ≤ 0.109 %; 0 errors in 30020 / 22270 bits; ±30 mV: 0 hops, 0 errors | `CORNER=tt python3 model/train.py --params tests/cases/model_params_tt.txt --drift --wd build/T2/drift2_tt` |
| drift runs, tt worst measured (0.26 %/°C, 0.32 /V) | 3 down (5 → 2), 3 up (5 → 8); ≤ 0.109 %; 0 errors; ±30 mV: 0 hops, 0 errors | same with `--drift-per-c 0.0026 --drift-per-v 0.32` |
| drift runs, ss and ff (build/T/params_ss.txt, params_ff.txt) | ss 2 down, 1 up, ≤ 0.113 %; ff 3 down, 2 up, ≤ 0.178 %; 0 errors, lock held, flags 0 | `CORNER=ss` (`ff`) with `--params build/T/params_ss.txt` (`_ff`) `--drift` |

Every drift run held lock from its lock time (14.59 µs; ss 12.44 µs) to the end. The same figures as before the
pipelining (the tables of Band tracking, above) within a hop's step (cold at tt: 0.109 % against 0.162 %).

### Open

- **flow_setup, for the SDC's owner (flow/fogrx_logic.sdc, not edited here).** The one failing endpoint after
  routing is u_seq.pq, a flop with pcmp_q at its input and nothing else: −0.031 ns at ss_100C_1v60 (−0.57 ns before
  the route's repair). After the tree the SDC gives the logic 2.0 ns for pcmp_ck's flop, its output buffer, pcmp_q's
  input buffer and a setup (8 ns less the comparator's 6.0 ns), and those alone take about that. The RTL now samples
  pcmp_q at the second edge after the strobe (175c0f3): `set_multicycle_path 2 -setup -from [get_ports pcmp_q]` and
  `set_multicycle_path 1 -hold -from [get_ports pcmp_q]` in the built branch would say so; on flow2's routed design
  that gives +0.287 ns setup with the hold unchanged (what-if above). Before the tree the refclk budget (7.0 ns)
  would take the same two lines. No budget is eased by them: the comparator keeps its 6.0 ns and gains a cycle.
- **Electrical rows (flow).** The routed run of 175c0f3 has one net over its limits at the slow corner: an
  o311ai_0 in the sequencer's band logic (_5686_) driving 16 fF of detailed-route wire to one pin, slew 1.57 ns
  against 1.47. The route stage's repair_design sees the global route's estimate only; SLEW_MARGIN and
  CAP_MARGIN (ORFS, flow/config.mk) would leave room for the detailed route. A trial with both at 20
  (`python3 flow/flow.py --wd build/T2/flow3 --cores 4 --no-klayout --set SLEW_MARGIN=20 --set CAP_MARGIN=20`) was
  stopped unfinished at the deadline (its finish stage started the route again): not shown to help.
- Drift after lock (L4): built (Band tracking, above); what is left of it is in that subsection's Open line.
- The trim search runs by the contract, but on the present model (pcmp.trim_lsb = 0, marked) its result is noise:
  trim 1 or 16 in two runs.

## fogrx_ffe layout

The equaliser drawn in Magic from the kit's device generators, `layout/fogrx_ffe.tcl`; `make layout` (layout/build.sh)
draws it into build/layout/, runs Magic's full DRC, the kit's KLayout deck (sky130A_mr.drc), netgen LVS against
cells/fogrx_ffe.spice and the capacitance extraction (`signoff extract signoff/fogrx_ffe.toml fogrx_ffe`), then the
eq bench and the lane on the extraction; `make layout LAYOUT=check` stops after the extraction (20 s wall).
`signoff run signoff/fogrx_ffe.toml` (commit 051b301): drc, lvs (66 devices, 10 ports), pex, the two boost rows at
tt, ss, ff and the layout fault all pass.

**Floorplan** (commit 051b301; the DAC, the flat pair and the boost row redrawn in 645093e, below, 68.6 x 111.0 um). 65.3 x 111.0 um, 7249 um^2 (signoff's fogrx_ffe.area_um2), plot
docs/plots/layout_ffe.png. Bottom to top: the bias DAC (144 unit fingers, 5/2 um, of XMB, XMF, XMU0..2 in six rows
of one diffusion each; drain strips assigned by a pattern whose rows are palindromes and whose rows r and 5 - r are
equal, so every device's centroid is the array's centre), the tail switch row, a gate channel (b*p, b*q, vcas), the
degeneration resistors (7 a side, each group under its sub-pair's riser), the boost sub-pairs as one row of 14 single
fingers in one orientation (XM32/XM42 and XM31/XM41 each mirror-symmetric about the centre, so each device's
centroid is the row's; XM30|XM40, one finger each, share the two centre slots; hp's gate contacts on top, hn's at
the bottom, one bar each), the flat pair XM1/XM2 in its own row in one diffusion, A B B A, then the input network
(ladder XRBP|XRBN at the centre on cmi, XRHP, XRAP, the tap caps and the loads, mirrored; the N side's caps flipped
so plates and contacts mirror) and the high-pass caps on top over their own risers. The bit inverters sit left of
the signal rows. XM1 and XM2 are now written nf=2 in the schematic (two 5 um fingers each, as drawn for the A B B A
centroid; W and L unchanged).

**Extraction** (signoff run signoff/fogrx_ffe.toml, pex, 051b301): wiring 799.4 fF in all (fogrx_ffe.wiring_fF),
most on bias and tail nodes where the DAC's m2 tracks run over the whole array: vss 398, ib 342, u2 138, u1 117, uf
101, u0 100, tf 39.6 fF (a capacitor counts on both its nets). The signal nets stay balanced: hp / hn 21.4 / 22.0,
outp / outn 21.6 / 21.8, tp / tn 6.6 / 6.4, inp / inn 13.4 / 13.4 fF, against the 2 fF a net of the schematic's
former wire loads (removed: the extraction gives them). The outputs carried 12.1 / 13.0 fF in the mirrored drawing
(472c63b); the common-centroid boost row runs both output tracks along all 14 fingers and the flat pair's row adds
its own, which costs about 0.2 dB of boost at ss (below).

**Extracted against schematic** (eq bench, `signoff sim signoff/fogrx.toml eq --corner X --out ...` and the same
with `--schematic`, 10:27 to 10:33 UTC, all six on benches/eq.py of commit 7c08e32; the schematic has no wire loads):

| corner | boost code 0 .. 7, extracted (dB) | schematic (dB) | min step ext / sch | compression ext / sch | cpu_s ext / sch |
|---|---|---|---|---|---|
| tt | -0.85 .. 18.35 | -0.43 .. 18.67 | 2.26 / 2.25 | 0.51 / 0.51 | 51.6 / 22.3 |
| ss | -0.80 .. 19.10 | -0.31 .. 19.62 | 2.26 / 2.26 | 0.49 / 0.49 | 53.2 / 22.7 |
| ff | -0.75 .. 17.15 | -0.44 .. 17.26 | 2.18 / 2.17 | 0.50 / 0.49 | 55.4 / 21.2 |

The drawing costs 0.1 to 0.5 dB of boost at code 7 (most at ss): the high-pass node carries ~22 fF of wiring and MIM
bottom plate against the sub-pairs' ~25 fF of gate behind 206 fF of coupling, and the outputs ~22 fF. The specification's
boost rows (code 7 >= 14 dB, code 0 <= 4 dB) hold with 3.1 dB and 4.8 dB to spare. The mirrored drawing of 472c63b
gave 18.51 / 19.31 / 17.27 dB at code 7 (same commands, an earlier eq.py of the working tree). The block alone
(`signoff run signoff/fogrx_ffe.toml`, boost bench, and `signoff sim signoff/fogrx_ffe.toml boost --corner X
--schematic`): code 7 19.30 / 20.37 / 17.83 dB extracted against 19.52 / 20.77 / 17.87 schematic, code 0 0.29 /
0.68 / 0.08 against 0.59 / 1.06 / 0.30 dB (tt / ss / ff).

**The lane on the extraction** (`signoff sim signoff/fogrx.toml lane --corner ss`, 09:49 to 10:17 UTC, the working
tree's benches/lane.py then, on the mirrored drawing of 472c63b, not the common-centroid one): 0 errors in 140 bits,
eye at the limiter input 163.2 mVppd and 0.906 UI (model 161.8 mVppd / 0.891 UI), trained boost code 3, band 3,
latency 14.8 UI, 8.19 pJ/bit; f_residual -0.11 % against +-0.1 % (the ring's, not the equaliser's). 1632.6 CPU-s
(codes 379, front-end settling 656, lane 570). The lane was run once, at ss only: not at tt or ff, and not on 051b301.

Failures met while drawing, each with its cause and fix:

1. **A DAC row missing from the GDS** (first draw; the instance count in the GDS read 5 dac_row). Cause: the first
   `getcell` after `load fogrx_ffe` still had its box in the last generated cell ("The box is in cell c_h, not in
   the edit cell"), so the instance went nowhere. Fix: `box values 0 0 0 0` after the load; layout/build.sh stops on
   that message.
2. **met1.6, m1 minimum area** (Magic DRC, 6 places): the flat pair's unused lower gate contacts, a 0.29 x 0.23 um
   m1 pad each. Fix: m1 pads of 0.36 x 0.26 um over them.
3. **capm.11, MIM cap to unrelated metal3 < 1.34 um** (Magic DRC, 10 places, XCAN only). Cause: the generator puts
   the MIM 0.73 um off the cell's centre, so the tap node's m3 stub that entered XCAP's bottom plate beside its MIM
   entered XCAN's under it. Fix: the N side's caps placed flipped; both stubs now enter beside the MIM.
4. **LU.2, n-diffusion more than 15 um from a p-tap** (Magic DRC, 22 places: the pair row). Fix: tap strips beside
   the pair rows, the left ones on the logic's tap strips, the right ones on an m3 vss riser from the DAC's top tap.
5. **met1.2, m1 spacing 0.115 um** (Magic DRC, 32 places, after the flat pair went A B B A). Cause: via1 pads on the
   A fingers' gate contacts, 0.32 um tall, came within 0.115 um of the S/D strips' ends. Fix: those pads take their
   extra m1 enclosure along x (V1x).
6. **The block-alone bench gave no value** (`signoff run signoff/fogrx_ffe.toml`: "indexing a scalar"). Cause:
   ngspice's `ac lin 2 1meg 625meg` gave one row, not two. Fix: two single-point ac runs.
7. **The extracted eq bench costs ~2.4x the schematic's CPU** (51.6 against 22.3 s at tt, table). Cause: Magic's
   netlist has one device a finger (240 against 66; the DAC alone is 144 fingers, one instance a device in the
   schematic) and ~290 capacitors. Fix (eb05d4b): the parallel fingers merged, `extracted =` in both stanzas
   (below, "Merged fingers"): 22.8 CPU-s at tt.

LVS matched at every extraction (66 devices, 10 ports), so no LVS mismatch was met. The first drawing's shared
diffusions gave its end fingers other stress than the inner ones; the redrawing below answers it. The fault `tests/faults/ffe_layout_outp_label.patch` (outp's label on the
outn riser) is caught by lvs: "the ports outp and outn are shorted" (signoff run signoff/fogrx_ffe.toml).

**Merged fingers** (issue 8, commit eb05d4b). Every configuration now simulates build/extracted/fogrx_ffe_merged.spice
(`extracted =` in the fogrx_ffe stanzas of signoff/fogrx.toml and signoff/fogrx_ffe.toml), which
`layout/merge_fingers.py` writes from Magic's extraction: the 213 MOS fingers as 39 devices (fingers with the same
model, W, L, gate, bulk and drain/source pair in either order become one finger's W with m = mult = N, drain and
source areas and perimeters summed and shared over the N copies), the 23 resistors, 4 MIMs and 293 wiring
capacitors as Magic wrote them, ports and net names unchanged: 66 devices, as the schematic. layout/build.sh merges
after the extraction in `check` and `all` and then has signoff test the file (`signoff extract
signoff/fogrx_ffe.toml fogrx_ffe --to build/layout/merged`: the schematic's circuit, Magic's 799.4 fF); `draw` (the
faults' build) extracts and merges too, so a fault's copy simulates its own patched drawing, and where the drawing no
longer matches the schematic (a layout fault for lvs) it leaves no merged netlist and still ends 0. Magic's own
extraction is read through a copy of signoff/fogrx_ffe.toml without its `extracted` key
(build/layout/fogrx_ffe_magic.toml), since the key would otherwise name the merge's own output.

Merged against Magic's netlist, eq bench (`signoff sim signoff/fogrx.toml eq --corner X -j 1 --out
build/A2_merge/eq_{magic,merged}_X`, 10:39 to 10:47 UTC, benches/eq.py of 7c08e32, the same drawing of 051b301;
Magic's three runs before the `extracted` key, the merged three after):

| corner | boost code 0 / 7 (dB) | min step (dB) | DC gain min (dB) | compression max (dB) | idd (mA) | out CM (V) | cpu_s Magic / merged |
|---|---|---|---|---|---|---|---|
| tt | -0.85 / 18.35 | 2.257 | -16.43 | 0.5063 | 0.8673 | 1.431 | 63.6 / 22.8 |
| ss | -0.7985 / 19.10 | 2.26 | -16.47 | 0.4908 | 0.8651 | 1.265 | 79.5 / 20.8 |
| ff | -0.7518 / 17.15 | 2.18 | -16.60 | 0.5003 | 0.8778 | 1.581 | 57.6 / 20.1 |

Of the bench's 131 printed figures, every boost code, DC gain, idd, CM and HF swing per code, tau_hp, tau_out and
a_flat/a_hp/v_flat agree to the digits printed at every corner. The rest differ in the last digit printed only:
compression code 5 at tt 0.5042 / 0.5041 dB and code 0 at ss -0.002075 / -0.002074 dB, v_hp code 1 at tt 0.391 /
0.3911, the model's fit error per code by at most 0.0013 % (0.9732 / 0.9745 % at tt), and the output offsets, which
are numerical zero (below 1e-8 mV) on both. The bench's own CPU count falls 2.8x, 3.8x and 2.9x, to the
schematic's ~22 s (the extracted-against-schematic table). The block alone (`signoff run
signoff/fogrx_ffe.toml -j 1`, 10:48 UTC, 28 CPU-s in all): drc, lvs (66 devices, 10 ports), pex (799.4 fF, the
netlist "extracted by the project"), boost code 7 19.30 / 20.37 / 17.83 dB and code 0 0.29 / 0.68 / 0.08 dB (tt /
ss / ff, as on Magic's netlist above) and the fault ffe_layout_outp_label (caught by lvs, "the ports outp and outn
are shorted") all pass. The fault ffe_dac_leg on a copy (`git archive` of eb05d4b into /tmp, `patch -p1 <
tests/faults/ffe_dac_leg.patch`, `sh layout/build.sh draw`, then `check`, the same merged file from both; `signoff
sim signoff/fogrx.toml eq --corner tt`): boost codes 0 and 2 both -0.85 dB, boost_step_min_db -8.578 (< 0.3: caught),
20.9 CPU-s. The model bench at tt (`signoff sim signoff/fogrx.toml model --corner tt -j 1`, 10:50 UTC, against the
same on a scratch copy of signoff/fogrx.toml without the `extracted` key, 10:54 UTC): all 25 figures the same (lock
14.324 us, 0 errors in 29200 bits, model eye 150.19 mV / 0.8906 UI, trims 16, boost 4, band 5), the model's ffe
parameters within 4e-5 relative; 186.7 against 245.4 CPU-s (characterisation 118.9 against 179.4). Not run on the
merged netlist: the lane, pdet and pdet_mc benches (they take the same file; their cost cut is not measured here),
the model bench at ss and ff, and the fault under signoff's own `faults` check of signoff/fogrx.toml (the lead's run).
Where a bench runs the equaliser with the kit's mismatch on, the merged block draws one random sample a device
instead of one a finger: a fixed seed gives another sample than on Magic's netlist, of the same spread (failure 8),
and may move the draws of the instances after it (not checked; pdet_mc's transistor deck and the vco bench have no
equaliser).

Failures met while merging, each with its cause and fix:

8. **The kit's nf form is not the drawn fingers** (first merge: w summed, nf = N). Four 5 um lvt fingers at L 0.15
   drew 1.001 mA at Vgs 0.8 V, Vds 0.9 V (tt); one device w=20 nf=4 drew 1.133 mA (+13 %). Cause: ngspice-45 picks
   the kit's continuous-model bin on the total W (its bins here start at 5 and 7 um); on W/NF only under `.options
   wnflag=1` (then 1.001 mA, exact), a global option that would move every other block's nf devices as well. Fix:
   one finger's W with m = N, exact to 7 digits in DC and at 1 GHz AC, and mult = N, which gives the kit's mismatch
   sigma (over sqrt(l w mult)) of N fingers: 30 seeds, 2.27 % of the current against 2.21 % for four separate
   fingers; m alone gives 4.3 %. signoff's LVS multiplies by m only, so W x m matches the schematic.
9. **m on a kit resistor is not exact** (four parallel res_high_po_0p69 units against one with m=4 mult=4: 4x the
   current). Cause: ngspice does not carry the instance's m through the kit's two-level resistor subcircuit. Fix:
   resistors are kept as Magic wrote them (23 lines; the gain was 8 devices).
10. **The extraction would read its own output.** Cause: with `extracted =` set, `signoff extract` copies the named
   netlist instead of running Magic's. Fix: build.sh extracts through a copy of the configuration without that key.

The same binning holds for the schematics: a schematic device with nf > 1 whose finger W lies in another bin than
its total W is simulated on the bin of its total W, not as its fingers. Here XM1/XM2, XM31/XM32 and their twins,
XMB, XMF and the DAC units (5 um fingers, totals of 10 um and more); the switches' 8 um fingers share their total's
bin. Part of the extracted-against-schematic boost difference (0.1 to 0.5 dB at code 7, that table) may be this, not
wiring; not separated here. The other blocks' nf devices (fogrx_bias, la, pcmp, sqr, bdet, sa) were not checked.

### Matched halves with identical surroundings (design review B3, commit 645093e)

Every matched group in the drawing now has the same diffusion around each of its fingers. The kit's MOS models
apply the stress (LOD) effect only when sa and sb are given, and Magic's extraction does not write them. Because
of this, no extracted bench saw the offset that the first drawing carried. The changes in `layout/fogrx_ffe.tcl`
are listed below. The schematic is unchanged.

- **Flat pair XM1/XM2.** It was four fingers in one diffusion, A B B A, with A on both end fingers (sa 0.29 and
  sb 2.06 um, against 0.88 and 1.47 for B's). It is now four single fingers, each in its own diffusion, at a 1.2
  um pitch. The order is still A B B A, and every finger has its source on the left. Every finger now has sa = sb =
  0.29 um. The outputs now carry equal drain junctions (2.9 um² each, against 2.9 on outn and 1.45 on outp before),
  and tf carries four source strips instead of two.
- **Bias DAC.** It was six rows of 24 fingers, each row one diffusion, with the drain strips assigned by the
  common-centroid pattern. XMU2 and XMU1 held all 12 end fingers of the array. The DAC is now 72 units, each unit
  two fingers on one drain strip with its sources at the ends and in its own diffusion, at a 5.17 um pitch. The
  pattern and the centroid are unchanged. Every DAC finger now has sa 0.29 and sb 2.58 um. The units' gates are
  joined by one m1 bar over their top heads, taken to the ib track at both ends of each row. The m2 tracks are
  reordered so that ib is on top.
- **Boost sub-pairs.** Every finger was already in its own diffusion, but XM32 held both ends of the row and
  XM42 held neither. The pattern is now XM32 XM42 XM42 XM32 XM31 XM41 XM30 XM40 XM41 XM31 XM42 XM32 XM32 XM42. In
  it, XM32 and XM42 sit at mirrored slots (0 3 11 12 and 13 10 2 1), so each owns one end of the row. Their
  centroids and their spreads about the centre are equal, so a quadratic gradient cancels between them, which it
  did not before. XM31 and XM41 moved to the next slots in (4 9 and 5 8). XM30 and XM40 are unchanged.
- **Tail switches and degeneration resistors.** They were already mirror images of each other about the block's
  centre: XSHk and XSFk are the same cell, and XR3kP and XR3kN are mirrored. They are unchanged.

The block is 68.6 x 111.0 um, 7608 um² of bounding box, against 65.3 x 111.0 um and 7249 um² before (+4.9 %,
all of it in the DAC's width). The plot is docs/plots/layout_ffe.png, with the size in its title.

**The stress bench** is `CORNER=X python3 benches/ffe_stress.py [--gds G] [--wd DIR]`, which runs the deck
`benches/ffe_stress.sp`. It flattens and extracts the GDS with Magic and reads each finger's sa and sb from the
GDS: the distances from its gate to the ends of its own diffusion, along the channel. It then runs, in one
operating point, the extraction with those values (ffe_lod) and without them (ffe_nolod), at codes 3 and 4 with
no differential input. Each matched group is also split into its halves as drawn, and each half runs at its share
of the tail current under a gate servo, with its drain and source at the stress-free block's own levels. Each run
costs 32 CPU-s of ngspice and about 3 s of Magic. The runs used `--gds` on the drawing of HEAD (before) and on the
new drawing (after), with `--wd /tmp/fx/ffelay/stress_{before,after}_X`:

| figure | before tt / ss / ff | after tt / ss / ff |
|---|---|---|
| output offset from stress, code 3 (mV) | -14.04 / -13.77 / -14.07 | 0.000 / 0.000 / 0.000 |
| output offset from stress, code 4 (mV) | -12.59 / -12.45 / -12.54 | 0.000 / 0.000 / 0.000 |
| flat pair Vgs(XM1) - Vgs(XM2) at the code 3 / code 4 tail (mV) | 8.66 / 8.79 / 8.57, 8.61 / 8.73 / 8.53 | 0 |
| flat fingers' Vgs spread at equal current (mV) | 8.66 / 8.79 / 8.57 (the two end fingers) | 0 |
| boost sub-pairs, tail switch pairs: Vgs difference (mV) | 0 | 0 |
| DAC current against the stress-free ratio to XMB, uf / u0 / u1 / u2 (%) | tt -0.49 / -0.18 / -1.80 / -1.60; ss -0.40 / -0.14 / -1.47 / -1.31; ff -0.57 / -0.21 / -2.11 / -1.88 | -0.038 / -0.033 / -0.045 (tt / ss / ff), the same for every device |
| output CM shift from stress, code 3 (mV) | +4.3 / +4.0 / +4.3 | -0.19 / -0.30 / -0.11 |
| flat tail tf shift from stress, code 3 (mV) | -5.9 / -6.0 / -5.9 | -23.3 / -23.3 / -23.3 |

The stress-free offsets are numerical zeros (below 1e-4 mV) in both drawings. The same netlists were also run
at codes 0 and 7, as one op of ffe_lod and ffe_nolod (/tmp/fx/ffelay/hr.sp, run with ngspice in each stress run
folder). Before the fix, the stress gave -17.9 / -17.1 / -18.2 mV at code 0 and -6.5 / -6.6 / -6.3 mV at code 7
(tt / ss / ff). After the fix the offset is zero, and the output CM stays within 0.35 mV of the stress-free block
at both codes and all three corners. The lower tail (23 mV, with sa = sb = 0.29 on every flat finger) therefore
costs no tail current, including at code 0 at ss, where tf sits at 0.40 V.

**Build** (`sh layout/build.sh check`): Magic full DRC 0, KLayout sky130A_mr.drc 0, and netgen LVS matches
uniquely. Magic's extraction has 819.0 fF of wiring (799.4 before), and signoff accepts the merged netlist (213
fingers as 39 devices). The wiring moved on vss (+16), u2 (+16), u0..u1 and uf (+7 each) and tf (+2.8). It fell on
ib (-17), because the two gate bars of each row became one. It moved by 1 fF or less on the signal nets: outp /
outn 22.7 / 22.3 (21.6 / 21.8 before), hp / hn 21.4 / 22.0, tp / tn 6.7 / 6.6.

**Eq bench and boost on the extraction** (`signoff sim signoff/fogrx.toml eq --corner X -j 1 --out
/tmp/fx/ffelay/sim/{before,after}_eq_X` and the same with `signoff/fogrx_ffe.toml boost`). Both drawings ran on
the same working tree, within one hour:

| corner | boost code 0 / 7 (dB) | min step (dB) | compression max (dB) | idd spread (%) | CM spread (mV) | block boost code 7 / 0 (dB) |
|---|---|---|---|---|---|---|
| tt before | -0.897 / 18.31 | 2.259 | 0.5095 | 0.132 | 0.512 | 19.30 / 0.294 |
| tt after | -0.916 / 18.30 | 2.262 | 0.5109 | 0.132 | 0.512 | 19.29 / 0.279 |
| ss before | -0.866 / 19.04 | 2.261 | 0.4956 | 0.284 | 1.301 | 20.37 / 0.676 |
| ss after | -0.894 / 19.02 | 2.258 | 0.4966 | 0.284 | 1.301 | 20.35 / 0.654 |
| ff before | -0.783 / 17.13 | 2.181 | 0.5014 | 0.158 | 0.520 | 17.83 / 0.083 |
| ff after | -0.796 / 17.12 | 2.184 | 0.5014 | 0.158 | 0.520 | 17.82 / 0.073 |

The design notes' own figures for this bench (-0.85 / 18.35 dB at tt) come from an older eq.py and older
neighbouring cells, so the table compares both drawings on today's tree. DC gain, idd and output CM are the same
to the digits printed (-16.43 dB, 0.8673 mA and 1.431 V at tt).

**Faults.** Both were checked on copies of the tree (`cp -r /work/main /tmp/fx/ffelay/copy`, and `copy2`).
ffe_dac_leg: `patch -p1 < tests/faults/ffe_dac_leg.patch` and `sh layout/build.sh draw`, then `signoff sim
signoff/fogrx.toml eq --corner tt`. Codes 0 and 2 both give -0.916 dB, boost_step_min_db is -8.583 (< 0.3), and
boost_monotonic is missed, so the fault is caught. ffe_layout_outp_label: patch and `sh layout/build.sh draw`
leave no merged netlist. `sh layout/build.sh check` stops with "LVS/extraction: FAIL fogrx_ffe: the layout does
not match the schematic: the ports outp and outn are shorted", so the fault is caught.

Failures met, each with its cause and fix:

11. **The stress offset itself** (`CORNER=tt|ss|ff python3 benches/ffe_stress.py --gds` on HEAD's drawing): -14.0
    mV at code 3 and -12.6 mV at code 4. Cause: XM1's two fingers were the ends of the shared diffusion (sa 0.29
    um), so each needed 8.6 to 8.8 mV more Vgs than XM2's inner fingers. The same run showed the DAC's XMU1 and
    XMU2 drawing 1.3 to 2.1 % below their ratio, since they held every end finger of the array. Fix: one finger
    (flat pair) or one unit (DAC) a diffusion. The same runs after the fix give 0.000 mV and a common -0.04 %.
12. **Dummy fingers could not be merged** (`sh layout/build.sh check`, a first draw with dummy fingers at both
    ends of the flat row, the boost row and every DAC row, all on vss). Magic DRC, KLayout DRC and LVS passed,
    because signoff drops shorted dummies. The merge then stopped: `merge_fingers.py: ValueError: could not convert
    string to float: '2.0064k'`. Cause: a dummy's source and drain are one net, so Magic gives that terminal no
    area of its own. ext2spice then writes the whole vss node's junction (as=274.28 ps=2.0064k) on the first dummy
    it visits, with an SI suffix that layout/merge_fingers.py does not read. Fix: no MOS dummies. The review allows
    one finger per diffusion, and the boost row's ends are balanced by its pattern instead. The dummy drawing is
    kept at /tmp/fx/ffelay/fogrx_ffe_dummies.tcl. It could come back once merge_fingers.py reads SI suffixes.
13. **A dangling gate stub in the DAC** (docs/plots/layout_ffe.png, and a zoom of the DAC's left end, after
    `sh layout/build.sh check` passed). Each row's m1 gate bar drops to the ib track through an m2 stub at both
    ends, but the unit tracks began at the first drain strip, so the left stub reached no track. LVS passed
    because the right stub carried ib. Fix: the tracks start at the left stub.
14. **Both fault patches no longer applied** (`patch -p1 --dry-run < tests/faults/X.patch` on the new drawing).
    ffe_dac_leg's schematic hunk already failed on HEAD: its context lines are the schematic before b056c4b
    added ad, as, pd and ps. The outp-label hunk's context named the old ib and vss label positions. Fix: both
    hunks were written again against the new files, with the same slips (XSH1/XSF1 gates on b0p/b0q in the
    schematic and in the drawing; the outp label at x = -15.5).

15. **signoff's LVS: a device reaches its net only through the substrate** (`signoff run signoff/fogrx_ffe.toml`,
    lvs: "the device at (-29.5, 63.2) reaches the rest of its net only through the well or substrate: join them
    with metal"; netgen alone had matched, the substrate joining the nets). Cause: the wider DAC moved its top tap
    strip's end to x = -31.83 um, and the m1 stub that joined the logic's vss riser at x = -32.2 to it had been
    dropped, so the bit inverters' NMOS sources and tap strips reached vss through the substrate only. Fix: an m1
    line from the riser onto the strip (layout/fogrx_ffe.tcl); `signoff run signoff/fogrx_ffe.toml`: SIGNOFF PASS,
    the extraction's wiring unchanged at 819.0 fF.

Not drawn: dummy fingers at the row ends (failure 12). The flat pair's A fingers therefore still hold both ends of
their row. They have the same diffusion as B's fingers but an open side where B's fingers have a neighbour 0.32
um away. The kit's models see no difference, but poly proximity on the wafer could. Dummies there are the next
step once the merge reads them.

## Simulator settings: model bins of multi-finger devices

- **Open point of issue 8, closed: are nf > 1 devices simulated on the right bin?** The kit's model bins are
  per-finger widths, and 63 of the 71 schematic devices with nf > 1 (fogrx_bias, ffe, la, pcmp, sqr; `nf=` in
  cells/) have their total W in another bin than W/nf. Measured (`python3 -m pytest -q tests/test_nf_binning.py`,
  tt, 0.9 V on gate and drain): with ngspice's `ngbehavior=hsa`, which signoff's `.spiceinit` sets and
  benches/ngspice/.spiceinit repeats for runs outside signoff, w=20 nf=4 and w=5 m=4 give equal currents (to 1e-4)
  for nfet_01v8_lvt l=0.15, nfet_01v8 l=4 (w=80 nf=16) and pfet_01v8_lvt l=1; with a bare start-up file the first
  differs by +8.8 %. So every run of the project (signoff's and the benches' own) bins on W/nf; the +13 % noted in
  issue 8 was from a deck run without the project's start-up file. The test keeps the setting guarded.

## The datasheet (make datasheet)

- **The run's commit from the wrong clone.** The first cut took the run's clone from a command bench's
  `command.log.cmd` (`cd CLONE && ...`); fogrx_ffe has only a deck bench, with no such file, so it fell back to this
  working tree and recorded its HEAD (0d8d5bb, "working tree modified") for a run made on d12f314 in /work/ci5.
  Fix: the clone is read from any `*.cmd` under the run's `spec/`, cut at `/build/signoff/` (a deck bench's `cd`
  names its run folder), and only then falls back to this tree.
- **Input hashes against another build.** Comparing report.json's input hashes with this tree flagged
  `build/layout/fogrx_ffe.gds` as changed: build/ here holds other runs' builds, not the run's, and the hashes
  cover the cells and decks but none of the command benches' scripts. Fix: the page lists the files of cells,
  benches, model, rtl, tb, layout, flow, signoff and tests that `git diff RUN_COMMIT HEAD` names, and lists the build
  outputs the run read without comparing them.
- **No signoff/fogrx_ffe.limits.toml.** The brief names one; the configuration has none (its report says "its limits
  are its own"). The rows are read as signoff reads them: each `include`d limits file first (marked locked), then the
  configuration's own `[[spec]]` rows (marked project).
- Status is recomputed from each figure and its limit (a stretch row says so) and checked against the run's
  pass/fail for that row: a disagreement stops the generator rather than print either.

## Sweeps (benches/sweeps.py)

1. **Lock judged on single edges never came on a locked lane** (`CORNER=tt python3 benches/lane.py`'s lane.raw
   at tt, run D's and phase_0's, analysed by sweeps.py's lane_trace): with "every ck0 edge within +-0.1 UI of the
   lock value", a lane that starts 0.01 UI from the centre counted as locked only at 116 UI, inside the checked
   bits. Cause: the locked bang-bang loop's pattern-driven wander alone reaches -0.119 UI at single edges
   (lock_phase_pp_ui 0.206). Fix: the band is judged on the circular mean over one word (5 ck0 edges, 10 UI);
   phase_0 then reads 0 UI and phase_1 (0.105 UI start) 10.1 UI.
2. **Relative run folder** (found before the first lane ran): `SIGNOFF_DIR=build/sweeps/phase_k` as given makes
   lane.py's decks include `build/sweeps/phase_k/header.spice` while ngspice runs inside that folder. Fix: the job
   passes the absolute path; the record shows the relative one.
3. **The shared working tree is not a commit** (`python3 benches/sweeps.py --only model --jobs 1 --reuse`, tt,
   14:07 UTC): the characterisation point failed (`module 'spice' has no attribute 'progress'`): other
   edits in progress, not yet committed, were in the tree. The runner recorded the failure and skipped the 26
   points that need it, as meant. Fix: the recorded runs are made in a clone of a commit under build/sweeps/
   (build/sweeps/tree), and each point's record lists the tracked files that differ from its commit. The
   record's first cut also lost the first changed file's initial letter (git's porcelain line stripped before
   it was cut); fixed before any recorded run.
4. **The model's lock time does not move with the offset or the channel** (sweeps 2a and 2b at tt): 14.324 us at
   every point from -300 to +300 ppm and on 0.7x to 1.3x channels. Not a fault of the bench: fogrx_seq leaves each
   state on its own fixed window (the state entry times are identical at every point and are printed in
   docs/sweeps.md), so the figure bounds lock but says nothing of the phase acquisition inside PLOCK; the
   transistor sweep 1 is the acquisition figure.
5. **A lock value biased by the acquisition** (sweep 1, phase_4, tt: 0.485 UI start): with the lock value taken
   as lane.py's lock_phase_ui (the mean over the checked bits, from 40 UI), phase_4 read -0.099 UI where the loop
   settles at about -0.06 UI, since it was still moving for the first 30 UI of the checked bits; its settled
   wander then crossed the 0.1 UI band and the time to lock read 105 UI. Fix: the lock value is the circular mean
   over the run's last 64 UI (the lane runs 30 UI past the checked bits); phase_4 then reads 64.9 UI. Phases 0 to 3
   are unchanged by it.

6. **A short channel leaves the lane's ring window too narrow** (the channel sweep's `--point lane --scale 0.5`
   on the behavioural stand-ins, build/h_sweep/behav): lane.py reads f_residual from the ck0 edges between 4 ns and
   the data's arrival; on the 0.5x stripline the data reaches the pad at 6.05 ns, so the window holds at most two
   edges and the measurement stopped after the whole transient. Fix: lane.py launches whole UIs later until the
   window holds three edges (the sampling instants keep their place against the bit centres); at the
   specification's channel nothing moves.
7. **The channel sweep at five corners and its two transistor ends** (issue 15, part 4): one characterisation a
   corner in its own folder, the characterised pulse refiltered per length as before; the transistor lanes at 0.5x
   and 1.3x run on the scaled stripline written as a Touchstone 2-port and read as a user's channel (below). At
   1.0x that file's fit reproduces model/channel.spice's pulse within 0.054 % of its peak.

## A user's channel (CHANNEL=FILE; issue 15, part 5)

A user's channel is read with scikit-rf as the SDD block of a 4-port (ports 1 and 3 in, 2 and 4 out) or as a
differential 2-port, its S21 fitted with the project's own vector fit after the delay is taken out, and the fit
written into the run's folder (`channel_fit.spice`, its first line naming the file and its sha256); its pulse is
checked in ngspice against an FFT of the file's S21 (peak within 3 %, time within 20 ps, the whole pulse within 5 %
of the peak). On the stripline written to Touchstone the fit's pulse lies within 0.04 % of that FFT and within 0.054 %
of model/channel.spice's; scikit-rf's vector fitting did no better on the same data (0.030 % against 0.029 %), so one
fit serves both. The file must start at or below 20 MHz (DC is extrapolated linearly from its two lowest points: the
PRBS7 eye moves by at most 0.15 %, the budget's peak-distortion eye reads 5 to 10 % high) and reach 5 GHz; a 4-port
in another port order, a garbled or 3-port file, or a too-narrow range stops in one line (tests/test_channel.py, on
files tests/cases/write_channels.py writes). `make train CHANNEL=tests/cases/channel_stripline.s4p`: boost 4, band 6,
lock at 14.59 us, 0 errors, model eye 149.2 mV and 0.875 UI at both offsets, as on the stripline.

1. **The fit swung between the file's lowest points.** Fitting the file's own linear grid let the fit swing by
   1.2e-2 between the 10 MHz points near DC. Cause: a linear grid with nothing constraining the fit between its
   lowest points, and a DC bridge linear in magnitude, which a rational fit cannot follow. Fix: the fit runs on a
   log-spaced interpolation of the band plus 20 points in the gap below the first point, and the candidate fits
   (three pole counts, four delays) are chosen by the pulse check's own figure.

## Recorded attempts on the design budgets

Three design budgets that the lane misses, each with three recorded attempts on scratch copies (cells, benches
and model of commit 07f5c41; the committed files unchanged): records in docs/attempts/ (one file an attempt, one
analysis a row), scratch scripts and the exact scratch changes in docs/attempts/scripts/. Runs at the corner named
in each record; two transistor lanes in all (ff).

### cdr_dither (docs/attempts/cdr_dither.md)

- **Kp at the window's floor did not bring the spread under 0.15 UIpp on transistors** (lane at ff, ring with its
  Kp diode at 78 fingers: Kp 1.87 / 1.85 %, `lock_phase_pp_ui` 0.176 against 0.182 at 2.37 %). Cause: the spread
  is a random walk of about four vote steps (PRBS7 votes on 75 % of the periods), not the (delay + 1)-step limit
  cycle the budget's formula assumes; the loop delay is ~1.2 ring periods (up/dn 1.15 to 1.17 ns after ck0, the
  ring answering within the period) and moving it by a UI does not change the spread (model); the data's ISI adds
  0.02 UI and period noise 0.04 UIpp. In the model the spread follows ρ·Kp (0.085 UI per % at ff), and the budget
  needs Kp ≈ 1.2 to 1.3 %, under the Kp window. Not fixed: with this detector's ρ = 0.754 the acquisition budget
  holds down to Kp 1.2 %, so a window of ~1.2 to 1.35 % would meet both (checked: a lane at ff with Kp 1.28 %
  read 0.115 UIpp with 0 errors; the model acquires from 0.36 UI in 27 UI at that Kp); that moves the `kp_up` /
  `kp_dn` rows and review R1's figures, for the lead. Splitting each edge's vote over half a period (model) only rescales Kp.

### ffe_output_offset (docs/attempts/ffe_output_offset.md)

- **Area did not reach the sampler row's 1.7 mV rms** (offset deck on 32 devices a code, tt: 9.19 / 8.79 mV rms at
  codes 0 / 7 committed; flat pair and loads at 4x 4.73 / 7.72; boost sub-pairs and degeneration at 4x too 4.51 /
  4.36, with the pad capacitance 134 to 275 fF). Cause: at code 7 the boost sub-pairs dominate, and their gates
  hang on the pad's high-pass network; 1.7 mV rms by area needs ~1.9 pF of receiver at each pad. The 5 mV (3σ) row
  is the sampler's; the eye at the ffe output (≥ 0.6 UI at the threshold) allows about 30 mV 3σ of total threshold
  error, of which the committed ffe takes 27.6. Fix found, not taken (a cell, layout and logic change for the
  lead): a 5-bit differential output trim (0.47 / 0.40 mV rms after an ideal search, eq rows unchanged) with a
  detector in the words (rising against falling edge samples; 2 mV resolved in 10 µs in the model).

### la_swing_below_plan (docs/attempts/la_swing_below_plan.md)

- **More ffe level did not reach 300 mVppd** (ffe loads raised to put the ss output CM at 1.215 V: +0.75 dB of DC
  gain at the trained codes, tt / ss / ff eq bench, limiter projected 0.160 Vppd at ff). Cause: at a fixed boost
  the ffe's level is set by its load drop, bounded by the 1.2 V CM floor (+1.1 dB at most), against the +4.0 to
  +6.2 dB the window needs with alpha held at 0.904 by the power comparison. Not fixed within that architecture.
  Reachable by decoupling: the la's copy divider at 0.3844 gives alpha 1.96 to 2.00 on transistors (check_la, tt / ss / ff),
  0.37 / 0.42 / 0.32 Vppd on run F's levels, and the model trains the same codes when the comparison's limiter
  input takes the la output through a divider of 0.454 (not built). The samplers do not need the window (10 mV in
  ≤ 300 ps); a larger swing buys offset margin. For the lead: the interface figure, or the la and comparison change.
6. **Acquisition from half a UI is longer than the lane's 40 UI settling** (`python3 benches/sweeps.py --only
   phases --jobs 2`, tt, commit 4c33956; docs/sweeps.md section 1): started 0.485 UI and -0.395 UI from the bit
   centre, the lane locks at 64.9 and 57.1 UI from the first data (0.375 UI: 26.1 UI; 0.75 UI: 22.9 UI), with 0
   errors in its 130 checked bits all the same (the equaliser's eye is open over 0.875 UI, so the samplers still
   decide right while the phase moves). Cause: at the bit edge the Alexander votes balance, and the loop stays
   within 0.07 UI of the edge for about 30 UI before it leaves; it then slews at about 0.011 UI a UI (rho Kp with
   rho about 0.5 on PRBS7). Within the architecture's CDR budget (<= 65 UI from 0.5 UI), outside the lane bench's
   40 UI. Not fixed here (the CDR and the lane bench are not this task's files): recorded as failed points.

## The logic's flow (flow/)

`python3 flow/flow.py` (`make flow`; a command bench, no corners) runs the kit's stock OpenROAD-flow-scripts
($FLOW_HOME) on `fogrx_logic` (rtl/, read by Yosys's slang front end) with `flow/config.mk`: synth, floorplan,
place, cts, route, finish, in `$SIGNOFF_DIR` or `build/flow/run`. Its figures come from the routed design:
one OpenROAD session a corner on 6_final.odb with the flow's 6_final.spef and the committed SDC read with the tree
built, the detailed router's own DRC report, KLayout's sky130A_mr.drc on 6_final.gds, and the routed database.

- **Corners.** CORNERS = slow fast, SLOW_LIB_FILES = sky130_fd_sc_hd__ss_100C_1v60.lib, FAST_LIB_FILES =
  sky130_fd_sc_hd__ff_n40C_1v95.lib. The kit has no Liberty at the lane's ss (1.71 V, 125 C) or ff (1.89 V,
  -40 C); the pair taken brackets them (0.11 V lower at ss, worth more than the 25 C; 0.06 V higher at ff).
  HOLD_SLACK_MARGIN 0.1 ns. A 5 % derate, early and late, at both corners (in the SDC). OR_SEED = 7.
- **Repair after the tree.** SKIP_CTS_REPAIR_TIMING = 1; `flow/post_cts.tcl` sets ::clock_tree_built, sources
  the SDC (by FOGRX_SDC: the flow unsets SDC_FILE by then), repair_timing_helper, detailed_placement.
- **Cells.** Yosys maps rtl/ of c64ac72 (with band tracking) to 3,540 cells (2,794 on the first run's RTL with the
  platform's adder map); the repairs bring the routed block to 4,572.
- **Constraints (`flow/fogrx_logic.sdc`).** refclk and wclk at 8 ns. The words d, e: input delay 4.71 / 5.01 ns
  (min / max) against wclk at the pin, from the lane's measured word_hold_ps (ff) and word_setup_ps (ss) (run F,
  `bash .ci/run` on a clean clone of d12f314, lane bench; design review R7). pcmp_q: after the tree pcmp_ck is a
  clock generated from refclk through its flop, and pcmp_q has 6.0 ns after that strobe at the pin (the comparator
  was sized for 8 ns and its decision time is not measured), min 0; before the tree an equivalent refclk budget.
  Controls to the analog (icode, band, boost, trim, pc_sel, pc_cal, pd_en, vco_start, pcmp_ck): at the pin 6 ns
  after their clock's edge, i.e. 2 ns kept for the DAC's settling (twice vco.t_code = 0.93 ns at tt); band
  against both clocks, since band tracking (ee71ff6) drives it from wclk after lock. Register port and status:
  4 ns each way to a host on refclk. Crossings: set_max_delay 8 -ignore_clock_latency each way plus
  set_false_path -hold, rather than set_clock_groups, which would drop the bound that the held preset and band
  data and the Gray copies need. rst_n: bounded by 8 ns, no removal check (released through fogrx_rsync).
  Drivers buf_2 (clocks clkbuf_4), loads 20 fF, max fanout 10.

Failures met, cause and fix:

1. **Adders as ripple chains.** Synthesis with the platform's ADDER_MAP_FILE (full and half adders) gave a slow
   corner setup slack of -7.8 ns before any repair (fogrx_prbs's error count: a popcount and a 16-bit sum, 15.3 ns
   through fa_1/ha_1 cells at 1.17 ns a sum). Fix: ADDER_MAP_FILE empty, so ABC maps the adders: -4.4 ns before
   repair. SYNTH_ARGS = -noabc (the machine notes' advice) was worse again, -16.7 ns; SWAP_ARITH_OPERATORS with
   OPENROAD_HIERARCHICAL gave -5.3 ns after the floorplan's repair against -3.5 ns without. Neither taken.
   (Each: `make synth` or `make floorplan` in build/flow/dev, slack from OpenSTA on 1_synth.odb at ss_100C_1v60.)
2. **Clock-tree leaves over the fanout limit.** The first routed run had 22 fanout violations at each corner,
   all but one the CTS leaf buffers with 11 to 17 sinks against the SDC's 10. Fix: CTS_CLUSTER_SIZE = 10.
3. **OpenROAD crashed in sta::max_fanout_violation_count** (signal 11 in CheckFanouts::check, once a fanout limit
   is set), and `with_output_to_variable` caught nothing from report_check_types. Fix: the three electrical
   checks are written by `report_check_types -violators > FILE` and their (VIOLATED) rows counted.
4. **First figures read -0.0000 ns.** sta::worst_slack_cmd gives seconds. Fix: scaled to ns in flow.py.
5. **Routing density.** At PLACE_DENSITY 0.60 the cells filled about two thirds of the core and the router's
   first pass counted 1,929 violations (met1 shorts mostly; 0 after 8 passes, 835 s of detailed_route at 2
   threads on the loaded machine). At 0.45 (taken) the first pass counted 1,828: the density is not the cause;
   the kit's met1 pin access is (pin_access alone took 230 s at 2 threads, twice: in global and detailed route).
6. **Setup not met at the slow corner (open, the RTL's).** Single-cycle arithmetic at ss 1.60 V, 100 C, where a
   sky130hd gate takes 0.1 to 1.2 ns. Worst endpoints after the flow's repair (final run below): fogrx_cdr
   icode_gray -4.18 ns, rb -3.99, icode -3.91 (the accumulator and votes, its clamp, the preset mux and the Gray
   copy in one word), fogrx_prbs cnt -3.02 (ten flags' popcount, the 16-bit sum and its saturation in one word),
   fogrx_seq icode_seq -2.80, preset -2.70, band_r -2.55, twin -2.41, stmr -2.36, state -2.34 (the count
   difference, the icode step's product and the rail tests in one refclk cycle): 126 endpoints. The fast corner
   meets setup by 0.75 ns. The lane's real ss (1.71 V, 125 C) is some 10 % faster than this Liberty, not 50 %.
   Fix, for the logic's owner: a pipeline stage in each (the Gray copy from the registered icode one word later;
   the popcount registered before the error sum; the count error and the step registered before the icode
   update and the rail tests). No constraint was eased: the period, the budgets and the derate stand.
   Fixed in the RTL at 8b21ef8, 19aeac7 and 175c0f3 (the logic's section, "Timing closure at the slow corner"),
   but for pcmp_q's path, which the SDC times as one cycle (see there).
7. **A fanout row from an antenna diode.** The final run's place1834/X drives 11 pins against the limit of 10 at
   both corners; the eleventh is the diode that the route stage's antenna repair adds after the last
   repair_design. Fix (flow.py, counting): a row whose excess is antenna diodes is set aside, as signoff's own
   electrical check does, and printed (`# slow: fanout 11 (limit 10) at place1834/X, 1 of them antenna diodes`);
   `fanout_rows_with_diodes` counts every row. The capacitance check, which sees the diode, passes.
8. **Run time.** The final run took 34 min wall (63 min CPU) at NUM_CORES = 2 on the shared machine with 6 to 7
   of 8 cores busy: the route stage 28 min (pin access 4 min twice, the repair after global routing 4 min, the
   detailed router's passes from 1,828 violations to 0), the rest 6 min. The repair's time grows with the failing
   endpoints; the router's does not. flow.py uses every core unless --cores or FLOW_CORES is given: at the CI's
   30 minutes it needs its own cores.
9. **signoff runs the flow bench once a corner** (no_corners notwithstanding: run F's budget and logic benches ran
   at tt, ss and ff, each a whole run), so CI would have built the routed design three times at once. Fix
   (flow.py, `once_per_signoff_run`): under signoff the three runs share one routed design in
   build/signoff/fogrx/spec/flow/shared, which signoff empties at each run's start; the first builds it under a
   file lock, the others wait and print its figures again, with a `#` line saying so. A failure is shared the
   same way (same output, same exit status). Checked on a copy of the final run's folder with `--reports-only`:
   three concurrent runs, one reading the design, two printing its figures.

### Figures (`python3 flow/flow.py --wd build/flow/final --cores 2 --png` on rtl/ of c64ac72, then
`python3 flow/flow.py --wd build/flow/final --reports-only` on the same routed design for the fanout counting of 7)

| figure | value | limit |
|---|---|---|
| setup_slack_ns (worse corner: slow; fast 0.746) | -4.179 | >= 0, not met |
| hold_slack_ns (worse corner: fast; slow 0.425) | 0.141 | >= 0 |
| drc_errors (router 0 + KLayout sky130A_mr.drc feol, beol, offgrid 0) | 0 | <= 0 |
| electrical_violations (slew 0 + capacitance 0 + fanout 0, both corners; 2 rows with a diode set aside) | 0 | <= 0 |
| cell_count (no fill, decap or tap cells; 2 antenna diodes counted; Yosys gave 3,540) | 4,572 | |
| area_um2 (those cells) / die_um2 (282.9 um square) | 43,283 / 80,038 | |
| flow wall / bench CPU (NUM_CORES 2, loaded machine) | 2,047 s / 3,788 s | |

The routed block: docs/plots/flow_logic.png (met1 blue, met2 red, met3 green, met4 violet, met5 amber).

10. **CI over its 30 minutes with the flow in it** (`bash .ci/run` on a clean clone of 8b7f993, stopped at 26
   minutes: the lane at ff, pdet_mc and the faults still to run, about 40 minutes in all). Causes: signoff reaches
   the flow's rows last of the locked rows, so the flow began 11 minutes in and then shared the machine with the
   ring's start-up sessions (five a corner side by side) and pdet_mc: load 13 on 8 cores, the lane at ff still
   running after 25 minutes (1,000 CPU-s in run F); and the lane, model and pdet benches each characterised the
   blocks at each corner (about 150 CPU-s each, nine times). Fix: `make signoff` starts the flow first, in the
   background, niced, on 3 cores (`flow.py --prebuild`), and the bench takes its routed design when it was built
   from the same inputs (a stamp of rtl/ and flow/; else it builds its own); the three benches at a corner share
   one characterisation under signoff (model/characterise.py `characterise_once`).

11. **Run H (`bash .ci/run` on a clean clone of 1dd7002): SIGNOFF FAIL, 47 minutes.** (a) The model bench's rows
   were not measured: "the command of bench model never read $SIGNOFF_NETLIST". Taking the shared characterisation,
   it ran no deck of its own on signoff's netlist. Fix (cc31c80): the model bench characterises in its own folder
   again; only the lane and pdet benches, which run their own decks, share one, keyed by header and netlist.
   `signoff sim signoff/fogrx.toml model --corner tt` after it: lock 14.588 µs, 0 errors, jtol 4.8 UIpp, rows met.
   (b) The fault `logic_prbs_sync` no longer applied (the pipelining moved its line). Fix (cda9ac6): the patch
   rewritten on the pipelined fogrx_prbs; on a clean clone the logic bench fails 2 of 33 checks with it. (c) Niced,
   the background flow got little CPU while the lanes and pdet ran and finished last (spec part 1990 s). Fix
   (cc31c80): not niced. Neither fix was rerun through CI.

### Figures on the pipelined logic (`python3 flow/flow.py --wd build/lead/flow_final --cores 8`, rtl/ and flow/ of
85252cc: the logic's timing closure, pcmp_q as a two-cycle path, 20 % slew and capacitance margins)

| figure | value | limit |
|---|---|---|
| setup_slack_ns (worse corner: slow; fast 2.542) | 0.299 | >= 0 |
| hold_slack_ns (worse corner: fast; slow 0.306) | 0.136 | >= 0 |
| drc_errors (router 0 + KLayout 0) | 0 | <= 0 |
| electrical_violations (slew, capacitance, fanout at both corners; no diode rows) | 0 | <= 0 |
| cell_count / area_um2 / die | 4,055 / 40,911 / 300.3 um square | |
| flow wall / bench CPU (8 cores; make train ran beside it for its first minutes) | 896 s / 3,231 s | |

Stages (wall): synth 35 s, floorplan 28 s, place 209 s (global placement 142 s), cts 22 s, route 563 s (the
detailed router 474 s), finish 40 s. The bench's CPU grows with the router's threads (2,340 CPU-s at 2 cores on
the run with one failing endpoint, 3,231 at 8), so signoff runs it on 4 cores beside the other benches.

Not built: LVS of the logic. The flow's `make lvs` fails on sky130hd as installed (its KLayout deck cannot read a
resistor of the cells' CDL). LVS would stand after the finish stage, on 6_final.gds: Magic extracting the GDS
with the kit's cells as black-boxed standard cells, Netgen comparing that against 6_final.v with the cells' CDL
(sky130_fd_sc_hd.spice); it is not run. The word clock is timed at 125 MHz; during the band search the ring runs up
to ~975 MHz at tt (band 15, icode 255: vco table), a 195 MHz word clock, at which fogrx_fcount must still count:
its paths (a 10-bit increment and its Gray code) are not timed at that rate here.
