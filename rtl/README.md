# fogrx logic: what is to be built here, and the rules it must keep

The logic (SystemVerilog, sky130hd, 125 MHz) is not built yet; the architecture gives its modules (fogrx_seq,
fogrx_fcount, fogrx_cdr, fogrx_prbs, fogrx_regs). Besides the architecture, these rules come from the second review
of the plan, each with the check that must come with it (each stands on `signoff/pending` until built).

- **Word order** (fogrx cell interfaces): d[0] is the oldest bit of a word and d[9] the newest; e[i] is the edge
  sample between d[i] and d[i+1], e[9] the one between d[9] and the next word's d[0]. fogrx_cdr's votes: at
  d[i] != d[i+1], e[i] = d[i+1] is late (up), e[i] = d[i] early (down). Check: replay the words the transistor lane
  captured (`build/lane/CORNER/words.csv`, written by `benches/lane.py`) through fogrx_cdr and fogrx_prbs; the vote
  sign must drive icode toward lock and the checker must count the lane's errors (0 at tt).
- **Band retry at either rail:** the integral search resolves only its top bits; retry the band when that result is
  all ones or all zeros, whatever the lower bits are preset to, stepping the band toward the rail (twice at most,
  then `band_fail`). Check: one logic case at each end.
- **Redundant integral search:** later trials may move icode either way by more than an earlier count's error (one
  count in 64 is 1.6 %), and the final frequency is verified over 256 cycles before phase lock. Check: the logic
  bench sweeps the count phase against the reference.
- **Band for drift:** of the bands that hold 625 MHz, take the one that puts icode nearest mid-range, so the
  locked lane keeps integral range for temperature and supply drift (the vco bench prints `drift_pct`).
