"""Scratch (the recorded attempts, row ffe_output_offset): the ffe output's DC offset under the kit's mismatch.
One deck per seed: COPIES front ends of benches/eq.py (term, ffe, bias, la, bdet, sqr, 20 fF wire, as the eq bench
loads it), each its own mismatch draw; op at code 0, then at code 7 (alter of the shared code sources), as item 15
ran it (the op of the eq deck with MISMATCH_SEED=1..8).
    python3 offset.py SRC_ROOT TAG [FFE_FILE] [COPIES] [SEEDS]     (CORNER from the environment)
"""
import os, sys
from pathlib import Path
import numpy as np
src = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(src / "benches"))
import spice, eq  # noqa
tag = sys.argv[2]
ffe = Path(sys.argv[3]).resolve() if len(sys.argv) > 3 and sys.argv[3] != "-" else src / "cells" / "fogrx_ffe.spice"
copies = int(sys.argv[4]) if len(sys.argv) > 4 else 4
seeds = range(1, 1 + (int(sys.argv[5]) if len(sys.argv) > 5 else 8))
codes = [int(c) for c in os.environ.get("CODES", "0,7").split(",")]
root = Path(__file__).resolve().parent / f"run_{tag}_{spice.corner()}"
root.mkdir(parents=True, exist_ok=True)
names = ["fogrx_bias", "fogrx_term", "fogrx_ffe", "fogrx_la", "fogrx_bdet", "fogrx_sqr"]
net = root / "cells.spice"
net.write_text("* scratch netlist: cells of %s, fogrx_ffe from %s\n" % (src, ffe) + "\n".join(
    (ffe if c == "fogrx_ffe" else src / "cells" / f"{c}.spice").read_text() for c in names) + "\n")
cells = eq.cell_kinds(net.read_text(), names)
off = {k: [] for k in codes}
cm = {k: [] for k in codes}
vdd = spice.vdd()
for s in list(seeds) + [0]:
    wd = root / f"s{s}"
    wd.mkdir(exist_ok=True)
    if s:
        os.environ["MISMATCH_SEED"] = str(s)
    else:
        os.environ.pop("MISMATCH_SEED", None)
    hdr = spice.header(wd)
    L = [f"* scratch offset deck, seed {s}", f".include {hdr}", f".include {net}", "vdda vdda 0 {vdd}",
         "vcb2 cb2 0 0", "vcb1 cb1 0 0", "vcb0 cb0 0 0"]
    tags = [f"c{j}" for j in range(copies)]
    for t in tags:
        L += [f"vdm{t} dm{t} 0 0", eq.front_end(0, cells, t)]
    L += [".control", "set num_threads=1"]
    for k in codes:
        L += [f"alter vcb{i} = {vdd * ((k >> i) & 1):g}" for i in (2, 1, 0)]
        L += ["op", "print " + " ".join(f"v(op{t})-v(on{t}) (v(op{t})+v(on{t}))/2" for t in tags)]
    L += [".endc", ".end"]
    out = spice.run("\n".join(L) + "\n", wd, "off")
    vals = [float(l.split("=")[1]) for l in out.splitlines() if "=" in l and l.strip().startswith(("v(op", "(v(op"))]
    n = 2 * copies
    if len(vals) != n * len(codes):
        raise SystemExit(f"seed {s}: {len(vals)} values read, {n * len(codes)} expected")
    for i, k in enumerate(codes):
        row = vals[i * n:(i + 1) * n]
        if s:
            off[k] += row[0::2]
            cm[k] += row[1::2]
        print(f"seed {s} code {k}: offsets mV " + " ".join(f"{v * 1e3:+.2f}" for v in row[0::2]), flush=True)
for k in codes:
    a = np.array(off[k]) * 1e3
    first = a[0::copies]
    print(f"offset_rms_code{k}_mv = {np.sqrt(np.mean(a ** 2)):.2f}   ({len(a)} devices; first copy of each seed: "
          f"{np.sqrt(np.mean(first ** 2)):.2f} over {len(first)}; mean {a.mean():+.2f}, cm {np.mean(cm[k]):.3f} V)")
