"""Scratch (the recorded attempts, ffe_output_offset-3): offsets with the scratch ffe's 5-bit trim (src_ffe3, .global trm4..0):
for each seed, COPIES front ends (benches/eq.py's), op at every trim code 0..31 at boost code 0 and 7; per device
the trim code with the smallest |offset| is kept (an ideal search), and its residual counted.
    python3 offset_trim.py SRC COPIES SEEDS"""
import os, sys
from pathlib import Path
import numpy as np
src = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(src / "benches"))
import spice, eq  # noqa
copies, nseed = int(sys.argv[2]), int(sys.argv[3])
root = Path(__file__).resolve().parent / f"run_trim_{spice.corner()}"
root.mkdir(parents=True, exist_ok=True)
names = ["fogrx_bias", "fogrx_term", "fogrx_ffe", "fogrx_la", "fogrx_bdet", "fogrx_sqr"]
net = root / "cells.spice"
net.write_text(f"* scratch netlist: cells of {src}\n" + "\n".join((src / "cells" / f"{c}.spice").read_text() for c in names) + "\n")
cells = eq.cell_kinds(net.read_text(), names)
vdd = spice.vdd()
raw0, res, steps = {0: [], 7: []}, {0: [], 7: []}, []
for s in range(1, nseed + 1):
    wd = root / f"s{s}"; wd.mkdir(exist_ok=True)
    os.environ["MISMATCH_SEED"] = str(s)
    hdr = spice.header(wd)
    tags = [f"c{j}" for j in range(copies)]
    L = [f"* scratch trim deck, seed {s}", f".include {hdr}", f".include {net}", "vdda vdda 0 {vdd}",
         "vcb2 cb2 0 0", "vcb1 cb1 0 0", "vcb0 cb0 0 0"] + [f"vtr{k} trm{k} 0 0" for k in range(5)]
    for t in tags:
        L += [f"vdm{t} dm{t} 0 0", eq.front_end(0, cells, t)]
    L += [".control", "set num_threads=1"]
    for code in (0, 7):
        L += [f"alter vcb{i} = {vdd * ((code >> i) & 1):g}" for i in (2, 1, 0)]
        for tc in range(32):
            L += [f"alter vtr{k} = {vdd * ((tc >> k) & 1):g}" for k in range(5)]
            L += ["op", "print " + " ".join(f"v(op{t})-v(on{t})" for t in tags)]
    L += [".endc", ".end"]
    out = spice.run("\n".join(L) + "\n", wd, "trim")
    vals = [float(l.split("=")[1]) for l in out.splitlines() if l.strip().startswith("v(op")]
    a = np.array(vals).reshape(2, 32, copies)
    for i, code in enumerate((0, 7)):
        best = np.argmin(np.abs(a[i]), axis=0)
        res[code] += list(a[i][best, np.arange(copies)])
        raw0[code] += list(a[i][15, :]) + list(a[i][16, :])
        steps += list(np.median(np.diff(a[i], axis=0), axis=0))
        print(f"seed {s} code {code}: trim {list(best)}, residual mV " + " ".join(f"{v * 1e3:+.2f}" for v in a[i][best, np.arange(copies)])
              + f"; trim range {a[i][0].min() * 1e3:+.1f} .. {a[i][31].max() * 1e3:+.1f} mV", flush=True)
for code in (0, 7):
    r = np.array(res[code]) * 1e3
    print(f"trim_residual_rms_code{code}_mv = {np.sqrt(np.mean(r ** 2)):.2f}  (max |r| {np.abs(r).max():.2f}, {len(r)} devices)")
print(f"trim_step_mv = {np.median(steps) * 1e3:.2f}")
