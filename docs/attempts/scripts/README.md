# Scratch scripts and changes of the recorded attempts (the recorded attempts of issue 9, part 5)

Not product code: the study scripts and the scratch changes behind docs/attempts/*.md, kept so each figure there can
be re-made. Layout they expect (build/ is not committed):
- `build/attempts/src_head`: `git archive 07f5c41 | tar -x` (the snapshot every attempt started from);
- `build/attempts/src_<name>`: a copy of it with `src_<name>.patch` applied (cells or model, as the patch says);
- the scripts run from `build/attempts/cdr` (dither, lane_delay, decompose, plot_dither), `build/attempts/ffe`
  (offset, offset_trim, os_detect, eye_vs_offset) and `build/attempts` (la_scale); the lane run folders are
  `build/attempts/lane_ff`, `build/attempts/lane_ff_kp18` and `build/attempts/lane_ff_kp12`; acq.py runs from
  `build/attempts/cdr`.
Commands and corners are in each attempt's record.

`pdet_decompose.py` (pdet_agrees, attempt 4) runs from anywhere on the tree as it is, on pdet bench folders of a
finished run (pdet.raw is kept in each).
