#!/usr/bin/env python3
"""The limiter's amplitude against the equaliser's peak on each die's boost search (design notes, the lane on a die).

    python3 docs/attempts/scripts/die_alpha.py [PDET_FOLDER ...]

Reads build/sweeps/die_<corner>_s<seed>/die_pdet/pdet.raw (make sweeps SWEEP=dies) and any further pdet run folders
named (a nominal reference: a pdet bench folder with pdet.raw and pdet_seq.txt). For codes 0, 3 and 4, over each
code's window from 200 ns after the code change to its decision: the equaliser's and the limiter's mean (offset),
the equaliser's 99th-percentile |x - mean| (its peak) and the limiter's 90th-percentile (its amplitude), and their
ratio. Figures only: no limit."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))
import spice   # noqa: E402
import pdet    # noqa: E402


def folders():
    out = [(d.name, d / "die_pdet") for d in sorted((ROOT / "build" / "sweeps").glob("die_*"))]
    return out + [(Path(a).name, Path(a)) for a in sys.argv[1:]]


def main():
    for name, d in folders():
        r = {k.lower(): v for k, v in spice.read_raw(d / "pdet.raw").items()}
        seq_file = d / "pdet_seq.txt"
        codes = ([int(x) for x in seq_file.read_text().splitlines()[1].split()[2].split(",")]
                 if seq_file.exists() else list(range(8)))      # a die's search runs codes 0 to 7
        seq = pdet.Sequence(pdet.T_LEAD, pdet.N_TRIM, codes, pdet.N_LEAD)
        t, f, la = r["time"], r["v(fop)"] - r["v(fon)"], r["v(lop)"] - r["v(lon)"]
        out = []
        for k in (0, 3, 4):
            if k not in codes:
                continue
            n = seq.n_cal + codes.index(k)
            m = (t >= seq.start(n) + 200e-9) & (t < seq.t_decide(n))
            fo, lo = np.mean(f[m]), np.mean(la[m])
            fp, la_amp = np.percentile(np.abs(f[m] - fo), 99), np.percentile(np.abs(la[m] - lo), 90)
            out.append(f"code {k}: ffe offset {fo * 1e3:+.1f} mV, la offset {lo * 1e3:+.1f} mV, ffe peak "
                       f"{fp * 1e3:.1f} mV, la amplitude {la_amp * 1e3:.1f} mV, ratio {la_amp / fp:.3f}")
        print(f"{name}: " + "; ".join(out))


if __name__ == "__main__":
    main()
