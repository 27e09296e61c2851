"""Scratch (the recorded attempts, pdet_agrees): where the model's margin at each boost code departs from the
transistors' hold difference in a finished pdet run. The model's own equations are evaluated on the transistors'
waveforms, one part at a time:
  cmp   - the comparison alone (fogrx_model_pcmp: squarer gain and pole, path mismatch, holds, offset, trim) on the
          transistors' ffe and limiter outputs: what the comparison's equations add;
  la    - the same, with the limiter output replaced by fogrx_model_bdet + fogrx_model_la run on the transistors'
          ffe output (the model's equations as written, ported line for line): what the limiter's equations add.
The model's full margins (its own channel and ffe) are the bench's model_margin_codeK_mv.
    python3 pdet_decompose.py RUN_FOLDER [RUN_FOLDER ...]    (a pdet bench folder: pdet.raw, pdet_seq.txt,
                                                              command.log or pdet.out, model/model_params.txt)"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
from characterise import la_run  # noqa: E402  (the model's detectors and swing loop)

UI = 800e-12
DT = UI / 32                      # the model's step (fogrx_model_pkg)
T_WIN, T_REF = 512e-9, 8e-9


def kp(tau):
    return 1.0 - np.exp(-DT / tau) if tau > 0 else 1.0


def params(path):
    p = {}
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        k, v = line.split()[:2]
        p[k] = float(v)
    return p


def figures(folder):
    for name in ("command.log", "pdet.out"):
        f = folder / name
        if f.exists():
            return {k.strip(): float(v) for k, v in (ln.split("=", 1) for ln in f.read_text().splitlines()
                                             if "=" in ln and not ln.startswith("#"))
                    if k.strip().replace("_", "").isalnum() and _num(v)}
    raise SystemExit(f"{folder}: no command.log or pdet.out with the bench's figures")


def _num(v):
    try:
        float(v)
        return True
    except ValueError:
        return False


def model_la(P, vffe):
    """fogrx_model_bdet (the bottom detector and the la's copy) and fogrx_model_la as written, on a waveform of the
    ffe output (V diff): model/characterise.py's la_run, the same equations line for line."""
    return la_run(vffe, P)[0]


def comparison(P, t, sel, vffe, vla):
    """fogrx_model_pcmp's hold A - hold B on the given waveforms (V of pwr), at every step."""
    k = kp(P["sqr.tau"])
    g = np.where(sel, P["sqr.gain"], P["sqr.gain"] * (1.0 + P["sqr.path_mismatch"]))
    x = np.where(sel, vla, vffe)
    a = b = y = 0.0
    d = np.empty(len(t))
    for i, p in enumerate(g * x * x):
        y += k * (p - y)
        if sel[i]:
            b = y
        else:
            a = y
        d[i] = a - b
    return d


def main(folder):
    folder = Path(folder)
    P = params(folder / "model" / "model_params.txt")
    f = figures(folder)
    t0, _ntrim, codes, _nlead = (folder / "pdet_seq.txt").read_text().splitlines()[1].split()
    n_cal = int(_ntrim) + int(_nlead)
    codes = [int(c) for c in codes.split(",")]
    r = {k.lower(): v for k, v in spice.read_raw(folder / "pdet.raw").items()}
    t = np.arange(0.0, r["time"][-1], DT)
    vf = np.interp(t, r["time"], r["v(fop)"] - r["v(fon)"])
    vl = np.interp(t, r["time"], r["v(lop)"] - r["v(lon)"])
    sel = np.interp(t, r["time"], r["v(pc_sel)"]) > 0.5 * np.max(r["v(pc_sel)"])
    off = P["pcmp.offset"] - f["trim"] * P["pcmp.trim_lsb"]
    d_cmp = comparison(P, t, sel, vf, vl) + off
    d_la = comparison(P, t, sel, vf, model_la(P, vf)) + off
    print(f"{folder}: mV at each code's decision (transistors' hold A - hold B | model comparison on the "
          f"transistors' waveforms | the same with the model's limiter | the model's full margin)")
    for i, k in enumerate(codes):
        td = float(t0) + (n_cal + i) * T_WIN + (64 - 1) * T_REF + 200e-12 - 100e-12
        print(f"  code {k}: {f[f'diff_code{k}_mv']:+7.2f} | {np.interp(td, t, d_cmp) * 1e3:+7.2f} | "
              f"{np.interp(td, t, d_la) * 1e3:+7.2f} | {f.get(f'model_margin_code{k}_mv', float('nan')):+7.2f}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    for a in sys.argv[1:]:
        main(a)
