"""Scratch (the recorded attempts, cdr_dither): ck0's phase in a lane run split into the part the votes explain and the rest.
Each ring period's length is regressed on the votes (up - dn, sampled every UI/4 across the period and the one
before: the vote reaches the ring ~0.72 period after ck0); the phase is rebuilt from the fitted periods (votes only)
and from the residual periods (everything else: the ring's own period noise, the simulator's step, supply and
kickback), each peak-to-peak over the checked window.   python3 decompose.py RUN_FOLDER"""
import re, sys
from pathlib import Path
import numpy as np
sys.path.insert(0, "/work/main/build/attempts/src_head/benches")
import spice  # noqa
run = Path(sys.argv[1]).resolve()
r = {k.lower(): v for k, v in spice.read_raw(run / "lane.raw").items()}
ck0, ph = np.load(run / "ck0_phase.npy")
t = r["time"]; vdd = float(re.search(r"vdd=([\d.]+)", (run / "header.spice").read_text()).group(1))
out = (run.parent / (run.name + ".out")).read_text()
deck = (run / "lane.sp").read_text()
t_pd = float(re.search(r"(?im)^v\w*\s+pd_en\s+0\s+pwl\s*\(\s*0\s+0\s+([\d.eE+-]+)", deck).group(1))
UI = 800e-12
per = np.diff(ck0)
v = (np.interp(t, t, r["v(xlane.up)"]) > vdd / 2).astype(float) - (r["v(xlane.dn)"] > vdd / 2)
# the vote's mean over 8 sub-intervals of period n and of period n-1
X = []
for a, b in zip(ck0[:-1], ck0[1:]):
    X.append([np.interp(a + (b - a) * (k + 0.5) / 8, t, v) for k in range(8)])
X = np.array(X)
X2 = np.hstack([X[1:], X[:-1]])
y = per[1:]
sel = ck0[1:-1] > t_pd + 4 * UI
A = np.hstack([X2, np.ones((len(y), 1))])
coef, *_ = np.linalg.lstsq(A[sel], y[sel], rcond=None)
fit = A @ coef
res = y - fit
T0 = coef[-1]
print(f"{run.name}: free-running period {T0 * 1e12:.2f} ps; votes explain {1 - np.var(res[sel]) / np.var(y[sel]):.3f} "
      f"of the period variance after the data; residual period rms {np.std(res[sel]) * 1e12:.2f} ps; period step "
      f"for a vote held over the period {-(coef[:8].sum() + coef[8:16].sum()) / T0 * 100:.2f} % of the period")
# rebuild the phase over the checked window (the last 64 ck0 edges with phase data) from each part
fig = dict(re.findall(r"^(\w+) = ([-\d.eE+]+)$", out, re.M))
k_end = len(ck0) - 1
n = 63
idx = np.arange(len(y))[-n:]
p_all = np.cumsum(y[idx] - 2 * UI) / UI
p_vote = np.cumsum(fit[idx] - T0 + (T0 - 2 * UI)) / UI
p_res = np.cumsum(res[idx]) / UI
def detr(p):  # remove the mean frequency error (a straight line), as the lock phase does over its window
    x = np.arange(len(p)); return p - np.polyval(np.polyfit(x, p, 1), x)
print(f"  over the last {n} periods: phase pp {np.ptp(detr(p_all)):.3f} UI; the votes' part {np.ptp(detr(p_vote)):.3f} UI, "
      f"the rest {np.ptp(detr(p_res)):.3f} UI (rms {np.std(detr(p_vote)):.4f} / {np.std(detr(p_res)):.4f} UI)")
