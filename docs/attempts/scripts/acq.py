"""Scratch (the recorded attempts, cdr_dither): the CDR's acquisition in the model at a given Kp. The logic trains from reset;
pd_en rises at the phase-lock state (~11.95 us); the TX starts +tx_t0 later in each run, so ck0 meets the data at
a different phase. From the eye dump (11.9 to 13 us): ck0's phase against the bit centre (the limiter's mean
crossing over the last 300 UI), its value at pd_en's rise, and the time until it first comes within 0.1 UI.
    python3 acq.py SRC PARAMS TAG KP T0_LIST_NS"""
import sys
from pathlib import Path
import numpy as np
src = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(src / "model"))
import train  # noqa
UI = 800e-12
params, tag, kp = Path(sys.argv[2]).resolve(), sys.argv[3], float(sys.argv[4])
wd = Path(__file__).resolve().parent / "acq_runs"
wd.mkdir(exist_ok=True)
exe = train.build(wd, "fogrx_train_tb")
out = [(f"{l.split()[0]} {kp:.6e}" if l.split() and l.split()[0] in ("vco.kp_up", "vco.kp_dn") else l)
       for l in params.read_text().splitlines()]
p = wd / f"params_{tag}.txt"
p.write_text(f"* scratch copy of {params}: Kp {kp}\n" + "\n".join(out) + "\n")
for side in ("chan_fir.txt", "vco_table.txt"):
    if (params.parent / side).exists() and not (wd / side).exists():
        (wd / side).symlink_to(params.parent / side)
rows = []
for t0ns in map(float, sys.argv[5].split(",")):
    eye, trace = wd / f"eye_{tag}.txt", wd / f"trace_{tag}.txt"
    o, cpu = train._run(exe, [f"+params={p}", "+ppm=0", "+t_stop=13e-6", f"+tx_t0={t0ns * 1e-9:g}",
                              f"+eye_file={eye}", "+eye_t0=11.9e-6", "+eye_t1=13e-6", f"+trace_file={trace}"],
                        wd, f"run_{tag}.log")
    tr = [l.split() for l in open(trace) if not l.startswith("#")]
    t_pd = next(float(x[0]) for x in tr if x[8] == "1")
    t, v, s, b = [], [], [], []
    for line in open(eye):
        if line.startswith("v "):
            f = line.split(); t.append(float(f[1])); v.append(float(f[3]))
        elif line.startswith("s "):
            s.append(float(line.split()[1]))
        elif line.startswith("b "):
            b.append(float(line.split()[2]))
    t, v, s, b = map(np.array, (t, v, s, b))
    eye.unlink()
    tb0 = b[0]
    i = np.nonzero((np.sign(v[1:]) != np.sign(v[:-1])) & (t[:-1] > t[-1] - 300 * UI))[0]
    tc = t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i])
    c = (np.angle(np.mean(np.exp(2j * np.pi * (((tc - tb0) / UI) % 1.0)))) / (2 * np.pi)) % 1.0
    ph = ((((s - tb0) / UI - (c + 0.5)) + 0.5) % 1.0) - 0.5
    k0 = np.searchsorted(s, t_pd)
    phi0 = ph[k0]
    inside = np.nonzero(np.abs(ph[k0:]) < 0.1)[0]
    t_acq = (s[k0 + inside[0]] - t_pd) / UI if len(inside) else float("nan")
    rows.append((t0ns, phi0, t_acq))
    print(f"{tag} Kp {kp * 100:.2f} %, tx_t0 {t0ns:.2f} ns: phase at pd_en {phi0:+.3f} UI, within 0.1 UI after "
          f"{t_acq:.1f} UI (formula from |phase| - 0.1 at rho 0.754: "
          f"{(abs(phi0) - 0.1) / (0.754 * kp):.1f} UI + delay)", flush=True)
