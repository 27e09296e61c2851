# Design notes: fogrx_sa and fogrx_alex

Failures met while designing, each with its cause, its fix and the run that showed it.

## fogrx_sa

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

## fogrx_alex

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
