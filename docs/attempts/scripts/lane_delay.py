"""Scratch (the recorded attempts, row cdr_dither): the loop delay and the phase spread from a lane run folder (lane.raw, lane.sp).
    python3 lane_delay.py RUN_FOLDER [SRC]
ck0 phase as benches/lane.py measures it; alex's up/dn change times against ck0's rising edges; the ring's period
regressed on up and dn at each lag (in ring periods) to find when a vote reaches the ring's frequency; the limiter
output's crossings against the transmit clock (the data's own jitter at the samplers' input)."""
import re, sys
from pathlib import Path
import numpy as np
run = Path(sys.argv[1]).resolve()
src = Path(sys.argv[2] if len(sys.argv) > 2 else "/work/main/build/attempts/src_head").resolve()
sys.path.insert(0, str(src / "benches")); sys.path.insert(0, str(src / "model"))
import spice, budget  # noqa
UI = 800e-12
r = {k.lower(): v for k, v in spice.read_raw(run / "lane.raw").items()}
t = r["time"]; vdd = float(re.search(r"vdd=([\d.]+)", (run / "header.spice").read_text()).group(1))
deck = (run / "lane.sp").read_text()
out = (run.parent / (run.name + ".out")).read_text() if (run.parent / (run.name + ".out")).exists() else ""
# the transmit launch: the bench prints nothing of it; take it from the TX PWL's first point after 0
m = re.search(r"(?im)^v\w*\s+\S+\s+\S+\s+pwl\s*\(\s*([^\n]*)", deck)
def rising(v, thr):
    a, b = v[:-1] - thr, v[1:] - thr
    k = np.nonzero((a < 0) & (b >= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])
def changes(v, thr):
    a, b = v[:-1] - thr, v[1:] - thr
    k = np.nonzero(np.sign(a) != np.sign(b))[0]
    return t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k]), np.sign(b[k])
ck0 = rising(r["v(xlane.ck0)"], vdd / 2)
vla = r["v(xlane.lop)"] - r["v(xlane.lon)"]
# t_launch from the PWL of the TX (first breakpoint of the p side's sequence is at t_launch - edge/2)
t_chan = budget.pulse_peak_delay()
fig = dict(re.findall(r"^(\w+) = ([-\d.eE+]+)$", out, re.M))
# recover t_launch: lane.py sets t_pd_on = t_launch + t_chan - UI; pd_en's source in the deck gives t_pd_on
mm = re.search(r"(?im)^v\w*\s+pd_en\s+0\s+pwl\s*\(\s*0\s+0\s+([\d.eE+-]+)", deck)
t_pd = float(mm.group(1)) if mm else None
if t_pd is None:
    raise SystemExit("pd_en source not found in lane.sp")
t_launch = t_pd - t_chan + UI
t_pad0 = t_launch + UI / 2 + t_chan
t_chk = t_pad0 + 40 * UI
a, b = vla[:-1], vla[1:]
k = np.nonzero((np.sign(a) != np.sign(b)) & (t[:-1] > t_chk) & (t[:-1] < t_chk + 127 * UI))[0]
tc = t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])
ang = 2 * np.pi * (((tc - t_launch) / UI) % 1.0)
c = (np.angle(np.mean(np.exp(1j * ang))) / (2 * np.pi)) % 1.0
cj = ((((tc - t_launch) / UI - c) + 0.5) % 1.0) - 0.5
ph = ((((ck0 - t_launch) / UI - (c + 0.5)) + 0.5) % 1.0) - 0.5
during = (ck0 > t_chk) & (ck0 < t_chk + 127 * UI)
print(f"{run.name}: t_launch {t_launch * 1e9:.4f} ns; lock phase pp {np.ptp(ph[during]):.3f} UI (bench "
      f"{fig.get('lock_phase_pp_ui')}), rms {np.std(ph[during]):.4f} UI over {during.sum()} ck0 edges")
print(f"  limiter crossings against their mean (checked bits): rms {np.std(cj):.4f} UI, pp {np.ptp(cj):.3f} UI, "
      f"{len(cj)} crossings")
# up/dn changes against the ck0 edge before them
for n in ("up", "dn"):
    tu, s = changes(r[f"v(xlane.{n})"], vdd / 2)
    tu = tu[tu > t_pad0]
    j = np.searchsorted(ck0, tu) - 1
    d = tu - ck0[j]
    print(f"  {n}: {len(tu)} changes after the data arrives, {np.median(d) * 1e12:.0f} ps after the ck0 rising edge "
          f"before them (range {d.min() * 1e12:.0f} to {d.max() * 1e12:.0f} ps)")
# the ring's period against up - dn at lags 0..4 periods (up and dn sampled at the middle of each ck0 period)
per = np.diff(ck0)
mid = ck0[:-1] + per / 2
sel = mid > t_pad0 + 2 * UI
u = (np.interp(mid, t, r["v(xlane.up)"]) > vdd / 2).astype(float) - (np.interp(mid, t, r["v(xlane.dn)"]) > vdd / 2)
T0 = np.median(per[sel])
print(f"  ring period {T0 * 1e12:.2f} ps; relative period change regressed on (up - dn) at the middle of period n-lag:")
for lag in range(0, 4):
    y = (per[lag:] / T0 - 1)[sel[lag:]]
    x = u[:len(u) - lag][sel[lag:]]
    A = np.vstack([x, np.ones_like(x)]).T
    coef, res, *_ = np.linalg.lstsq(A, y, rcond=None)
    rr = np.corrcoef(x, y)[0, 1]
    print(f"    lag {lag}: slope {coef[0] * 100:+.3f} % of the period per vote, correlation {rr:+.2f}")
np.save(run / "ck0_phase.npy", np.vstack([ck0, ph]))
