# cdr_dither, attempt 2: a transistor lane at ff with Kp at the window's floor

**Tried, and why.** Attempt 1 put the model's spread at 0.138 UIpp (median) at ff with Kp at 1.8 %. Kp is
highest at ff (2.398 / 2.341 % up / dn, vco bench), and ff has the largest spread in run F (0.209 UIpp); a ring
with Kp at the window's floor at ff shows whether the transistor lane follows the model.

**Run.** Two whole transistor lanes at ff, on a snapshot of commit 07f5c41 (`git archive HEAD`, build/attempts/
src_head; the ffe as its schematic from cells/, not run F's extraction):
- baseline: `SIGNOFF_DIR=/work/main/build/attempts/lane_ff CORNER=ff python3 benches/lane.py` in src_head;
- scratch ring: the same in a copy (build/attempts/src_kp18) whose fogrx_vco has its Kp diode `XNKD` at m = 78
  fingers instead of 59 (each Kp leg I_sum/78 instead of I_sum/59); folder build/attempts/lane_ff_kp18. The lane
  bench characterises and trains afresh: Kp as characterised there 1.872 / 1.852 %.
Loop delay and decomposition from each run's lane.raw (scratch `lane_delay.py`, `decompose.py`, kept in
[scripts/](scripts/)): up/dn change times against ck0's rising edge before them; each ring period regressed on the
votes (up − dn at eight points of the period and of the one before); the phase rebuilt from the votes' part and
from the residual.

**Figures** (ff):

| figure | baseline (Kp 2.398 / 2.341 %) | scratch ring (Kp 1.872 / 1.852 %) |
|---|---|---|
| lock_phase_pp_ui / lock_phase_ui | 0.182 / −0.031 | 0.176 / −0.054 |
| ck0 phase rms over the window (UI) | 0.0435 | 0.0418 |
| errors / bits_checked; eye (mVppd / UI) | 0 / 140; 123.11 / 0.922 | 0 / 140; 123.10 / 0.922 |
| f_residual_pct, start_phase_ui | 0.016, 0.086 | 0.001, 0.005 |
| replay PRBS errors, vote-sign errors | 0, 0 | 0, 0 |
| up / dn change after the ck0 edge (median; range) | 1172 / 1147 ps (982 to 1406) | 1226 / 1151 ps (986 to 1403) |
| period step for a vote held a whole period | 2.24 % | 1.71 % |
| period variance the votes explain; residual period rms | 97.8 %; 3.53 ps | 97.3 %; 3.22 ps |
| phase pp over the last 63 periods: all / votes' part / residual | 0.176 / 0.184 / 0.044 UI | 0.168 / 0.161 / 0.038 UI |
| limiter crossings against their mean (rms, pp) | 0.0174, 0.091 UI | 0.0170, 0.082 UI |
| energy (pJ/bit), latency (UI) | 9.488, 14.43 | 9.492, 14.41 |
| cpu_s (codes, front end, ring, lane) | 1138.7 (221.6, 84.0, 5.9, 814.2) | 1029.6 (193.0, 69.8, 4.1, 749.7) |

**Outcome.** Not met: 0.176 UIpp against 0.15. Kp fell 22 % and the spread 3 % (one 127-UI window each; the
votes' part fell 12 %). The model's range at this Kp is 0.111 to 0.168 (median 0.140): the transistor lane sits
above it by about the residual the model does not carry, 0.04 UIpp of phase from 3.2 to 3.5 ps rms of period
noise that the votes do not explain (the ring's own and the 20 ps maximum step's; not separated here). The ring
does not keep Kp at 1.8 % elsewhere: this leg ratio would put tt at about 2.185 × 59/78 = 1.65 % and ss at
2.112 × 59/78 = 1.60 % (run F's vco bench, Kp up), under the Kp window, so the change breaks the `kp_up` / `kp_dn` rows at tt and ss and is not
offered for the product. Best transistor figure: 0.176 UIpp at ff.
