"""Scratch (the recorded attempts, ffe_output_offset-3): can the logic see the ffe's output offset in the data? The model lane
(src_os: +ffe_os adds a DC offset at the la's input) trains from reset; from the words after lock (d[0] oldest,
e[i] the edge sample after d[i]), at every transition the edge sample is counted as 'after the crossing' when it
equals the new bit. With an offset, rising and falling crossings move apart and the CDR locks between them, so
P(after | rising) - P(after | falling) measures the offset with no idle pattern.
    python3 os_detect.py PARAMS TAG OFFSETS_MV..."""
import sys
from pathlib import Path
import numpy as np
src = Path("/work/main/build/attempts/src_os")
sys.path.insert(0, str(src / "model"))
import train  # noqa
params, tag = Path(sys.argv[1]).resolve(), sys.argv[2]
wd = Path(__file__).resolve().parent / "os_runs" / tag
wd.mkdir(parents=True, exist_ok=True)
exe = train.build(wd, "fogrx_train_tb")
for side in ("chan_fir.txt", "vco_table.txt"):
    if (params.parent / side).exists() and not (wd / side).exists():
        (wd / side).symlink_to(params.parent / side)
for mv in map(float, sys.argv[3:]):
    words = wd / f"words_{mv:+g}.txt"
    o, cpu = train._run(exe, [f"+params={params}", "+ppm=0", "+t_stop=26e-6", f"+word_file={words}",
                              f"+ffe_os={mv * 1e-3:g}"], wd, f"run_{mv:+g}.log")
    f = train._figures(o)
    t0 = f["lock_time_s"] + 1e-6
    d, e = [], []
    for l in open(words):
        x = l.split()
        if len(x) < 3 or float(x[0]) < t0:
            continue
        dw, ew = int(x[1], 16), int(x[2], 16)
        d += [(dw >> i) & 1 for i in range(10)]
        e += [(ew >> i) & 1 for i in range(10)]
    d, e = np.array(d), np.array(e)
    tr = np.nonzero(d[:-1] != d[1:])[0]
    after = e[tr] == d[tr + 1]
    rise = d[tr + 1] == 1
    pr, pf = after[rise].mean(), after[~rise].mean()
    n = min(rise.sum(), (~rise).sum())
    bits, err = train.prbs_errors(words, t0)
    print(f"{tag} offset {mv:+5.1f} mV: lock {int(f['lock'])}, errors {err} in {bits}; P(after|rise) {pr:.3f}, "
          f"P(after|fall) {pf:.3f}, detector {pr - pf:+.3f} (+-{2 / np.sqrt(n):.3f} at 2 sigma over {n} edges each)",
          flush=True)
