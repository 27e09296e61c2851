"""Scratch (the recorded attempts, row cdr_dither): ck0's phase spread about its lock in the real-number model, with Kp and the
loop delay (alex.t_updn) as parameters. The committed model files of SRC (a snapshot of HEAD) are built unchanged;
only a copy of the parameter file changes. The logic trains from reset (fogrx_train_tb at +ppm), then the eye
dump from T0 to T1 (after lock) gives every d sample's time ('s' lines: ck0 and ck180 edges in turn), the TX bits
and the limiter output; the phase is measured as benches/lane.py measures it: ck0 against the bit centre, half a
UI from the limiter output's mean crossing, and its peak-to-peak over each window of 127 UI.
    python3 dither.py SRC PARAMS TAG [name=value ...]   (names: kp = both Kp, kp_up, kp_dn, t_updn, ppm, rj, t0, t1, chan = a chan_fir.txt)
"""
import sys
from pathlib import Path
import numpy as np
src = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(src / "model"))
import train  # noqa
UI = 800e-12
params, tag = Path(sys.argv[2]).resolve(), sys.argv[3]
kw = dict(a.split("=") for a in sys.argv[4:])
wd = Path(__file__).resolve().parent / ("model_runs" + ("" if src.name == "src_head" else "_" + src.name) + ("_" + Path(kw["chan"]).stem if "chan" in kw else ""))
wd.mkdir(exist_ok=True)
exe = train.build(wd, "fogrx_train_tb")
lines = params.read_text().splitlines()
over = {}
if "kp" in kw:
    over["vco.kp_up"] = over["vco.kp_dn"] = float(kw["kp"])
for k, n in (("kp_up", "vco.kp_up"), ("kp_dn", "vco.kp_dn"), ("t_updn", "alex.t_updn")):
    if k in kw:
        over[n] = float(kw[k])
out = []
for l in lines:
    f = l.split()
    if f and f[0] in over:
        l = f"{f[0]} {over[f[0]]:.6e}"
    out.append(l)
p = wd / f"params_{tag}.txt"
p.write_text("* scratch copy of %s, changed: %s\n" % (params, over) + "\n".join(out) + "\n")
# chan_fir.txt / vco_table.txt beside the original file, when it is not self-contained
for side in ("chan_fir.txt", "vco_table.txt"):
    if (params.parent / side).exists() and not (wd / side).exists():
        if side == "chan_fir.txt" and "chan" in kw:
            (wd / side).symlink_to(Path(kw["chan"]).resolve())
        else:
            (wd / side).symlink_to(params.parent / side)
ppm = float(kw.get("ppm", 0))
t0, t1 = float(kw.get("t0", 16e-6)), float(kw.get("t1", 26e-6))
eye = wd / f"eye_{tag}.txt"
args = [f"+params={p}", f"+ppm={ppm:g}", f"+t_stop={t1:g}", f"+eye_file={eye}", f"+eye_t0={t0:g}",
        f"+eye_t1={t1:g}", f"+word_file={wd / ('words_' + tag + '.txt')}"]
if "rj" in kw:
    args.append(f"+rj={float(kw['rj']):g}")
o, cpu = train._run(exe, args, wd, f"run_{tag}.log")
fig = train._figures(o)
t, v, s, b = [], [], [], []
for line in open(eye):
    if line.startswith("v "):
        f = line.split(); t.append(float(f[1])); v.append(float(f[3]))
    elif line.startswith("s "):
        s.append(float(line.split()[1]))
    elif line.startswith("b "):
        f = line.split(); b.append(float(f[2]))
t, v, s, b = map(np.array, (t, v, s, b))
eye.unlink()
ui = UI / (1 + ppm * 1e-6)
tb0 = b[0]
i = np.nonzero(np.sign(v[1:]) != np.sign(v[:-1]))[0]
tc = t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i])
ang = 2 * np.pi * (((tc - tb0) / ui) % 1.0)
c = (np.angle(np.mean(np.exp(1j * ang))) / (2 * np.pi)) % 1.0
cj = ((((tc - tb0) / ui - c) + 0.5) % 1.0) - 0.5          # each crossing against the mean crossing (UI)
ph = ((((s - tb0) / ui - (c + 0.5)) + 0.5) % 1.0) - 0.5     # each sample against the bit centre (UI)
ck0 = ph[0::2]                                              # one of the two phases (they alternate)
ts0 = s[0::2]
w = []
a = ts0[0]
while a + 127 * ui <= ts0[-1]:
    k = (ts0 >= a) & (ts0 < a + 127 * ui)
    w.append(np.ptp(ck0[k]))
    a += 127 * ui
w = np.array(w)
print(f"{tag}: lock {int(fig.get('lock', -1))} at {fig.get('lock_time_s', -1) * 1e6:.2f} us, band {int(fig['band'])} "
      f"boost {int(fig['boost'])} icode {int(fig['icode'])}; params {over}")
print(f"  ck0 phase: mean {np.mean(ck0):+.4f} UI, rms {np.std(ck0):.4f} UI, pp over all {np.ptp(ck0):.3f} UI; "
      f"pp per 127 UI window: median {np.median(w):.3f}, mean {w.mean():.3f}, max {w.max():.3f}, min {w.min():.3f} "
      f"({len(w)} windows)")
print(f"  limiter crossings against their mean: rms {np.std(cj):.4f} UI, pp {np.ptp(cj):.3f} UI "
      f"(1-99 % {np.percentile(cj, 99) - np.percentile(cj, 1):.3f}) over {len(cj)} crossings; cpu {cpu:.1f} s")
np.save(wd / f"ph_{tag}.npy", np.vstack([ts0, ck0]))
