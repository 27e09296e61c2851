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

## fogrx_alex

1. **PD logic too slow; up/dn changed up to 800 ps after ck180.** `CORNER=tt python3 benches/check_alex.py`:
   five gate levels (inverters, XOR as AOI22, vote AOI22, NOR with pd_en) from min-size flop outputs. Fix: each
   vote as one AOI33 on true/complement literals, pd_en folded into the output AOI21.
2. **Slave node slow through a min-size slave gate.** Same command, tt: do/eo moved 400 ps after ck180 (contract
   400 ps), the slave node rising in ~250 ps through a 0.42 um transmission gate from a min master inverter into
   the bank's big output inverter. Fix: 0.64 um slave gate, 0.64/1.26 master inverter, the bank's output node
   relieved of the logic (one tap inverter, literals from there), a three-stage local clock buffer. do/eo then
   move ~300 ps after ck180 at tt.
3. **Bench: pd_en check instant off by one period** (the bench's own error, same command): pd_en is sampled 1.2 ns
   after it switches, so the expected gating is that of period k + 1 at the check of period k.
