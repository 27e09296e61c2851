# fogrx design notes

Each design failure met, with its cause and its fix, and the run that showed it (command and corner). The lane
and its bench come first; each block's own notes follow (docs/notes/BLOCK.md, one file a block, written beside
the block's design).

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
