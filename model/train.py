"""fogrx training on the real-number model: fogrx_logic (rtl/) closed around fogrx_model_top (model/).

    python3 model/train.py                     characterise at $CORNER (model/characterise.py), train at +200 and
                                               -200 ppm, print the codes, lock time, flags and errors, and plot the
                                               training trace to docs/plots/training_<corner>.png   (`make train`)
    python3 model/train.py --params DIR/model_params.txt [--ppm X]   train on a given parameter file
    python3 model/train.py --estimates DIR     write the development estimates (not characterised) into DIR

Importable: train(wd, params_path, ppm) -> dict and model_eye(wd, params_path, ...) -> dict (the lane and pdet
benches call them). Every run builds with Verilator in its own run folder; nothing is shared between benches.
A figure that cannot be measured raises; it is never returned as a default.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402  (the lane's own eye and PRBS alignment)

UI = 800e-12
DT = UI / 32
MODEL = ["fogrx_model_pkg", "fogrx_model_tx", "fogrx_model_channel", "fogrx_model_ffe", "fogrx_model_bdet",
         "fogrx_model_la", "fogrx_model_pcmp", "fogrx_model_sa", "fogrx_model_vco", "fogrx_model_alex",
         "fogrx_model_demux", "fogrx_model_div5", "fogrx_model_top"]
T_TRAIN = 26e-6          # s of lane time a training run simulates: the 20 us lock limit and >= 1000 bits after it
N_EYE = 127              # bits of the model's eye, as the lane checks
VERILATOR = os.environ.get("VERILATOR", "verilator")


def _sources(top):
    src = [ROOT / "model" / f"{m}.sv" for m in MODEL]
    if top == "fogrx_model_lane":
        src.append(ROOT / "model" / "fogrx_model_lane.sv")
    elif top == "fogrx_train_tb":
        rtl = sorted((ROOT / "rtl").glob("*.sv"))
        if not rtl:
            raise RuntimeError("train: rtl/ has no SystemVerilog (fogrx_logic) to close around the model")
        src += rtl + [ROOT / "tb" / "fogrx_train_tb.sv"]
    else:
        raise ValueError(top)
    return src


def build(wd, top):
    """Verilator --binary --timing of `top` in wd/obj_<top>; rebuilt when a source is newer. Returns the binary."""
    wd = Path(wd).resolve()
    obj = wd / f"obj_{top}"
    exe = obj / top
    src = _sources(top)
    if exe.exists() and all(exe.stat().st_mtime > s.stat().st_mtime for s in src):
        return exe
    if obj.exists():
        shutil.rmtree(obj)
    cmd = [VERILATOR, "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
           "--top-module", top, "-Mdir", str(obj), "-o", top, "-j", "1"] + [str(s) for s in src]
    env = dict(os.environ, TMPDIR="/tmp")
    r = subprocess.run(cmd, cwd=wd, capture_output=True, text=True, env=env)
    if r.returncode != 0 or not exe.exists():
        (wd / f"build_{top}.log").write_text(r.stdout + r.stderr)
        raise RuntimeError(f"train: Verilator build of {top} failed:\n" + (r.stdout + r.stderr)[-3000:])
    return exe


def _run(exe, args, wd, log):
    t0 = time.process_time()
    c0 = os.times()
    r = subprocess.run([str(exe)] + args, cwd=wd, capture_output=True, text=True)
    c1 = os.times()
    (Path(wd) / log).write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"train: {exe.name} failed ({r.returncode}):\n" + (r.stdout + r.stderr)[-3000:])
    return r.stdout, (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)


# ---- development estimates ----------------------------------------------------------------------------------
def write_estimates(d):
    """Hand estimates of every model parameter (model/params.md) at tt, from the blocks' design notes, for developing
    the model before model/characterise.py writes measured ones. Never used by a bench: the first line says so."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT / "model"))
    import budget
    t, p = budget.pulse_response(dt=DT)            # pulse centred at 0: the bit starts at -UI/2
    t_len = 40e-9
    tt = -UI / 2 + np.arange(int(t_len / DT)) * DT
    fir = np.interp(tt, t, p)
    (d / "chan_fir.txt").write_text("# ESTIMATE (model/train.py --estimates, budget.py pulse, no term/ffe load): "
                                    "pad V per +1 bit, every 25 ps from its start\n"
                                    + "".join(f"{v:.6e}\n" for v in fir))
    lines = ["# ESTIMATES by hand (model/train.py --estimates), tt, not characterised: for model development only",
             f"chan.n {len(fir)}"]
    for k in range(8):
        gf = 0.9 * (1 - 0.5 * k / 7)                  # DC gain falls ~2x over the codes (fogrx_ffe notes)
        gh = gf * (0.3 + 5.0 * k / 7)                # high-pass branch weight
        lines += [f"ffe.a_flat.{k} {gf * 0.45:.5g}", f"ffe.v_flat.{k} 0.45",
                  f"ffe.a_hp.{k} {gh * 0.3:.5g}", f"ffe.v_hp.{k} 0.3"]
    lines += ["ffe.tau_hp 5.3e-10", "ffe.tau_out 8e-11",
              "la.a1 0.35", "la.v1 0.1", "la.tau1 5.8e-11", "la.a2 0.35", "la.v2 0.1", "la.tau2 5.3e-11",
              "la.v3 0.1", "la.tau3 2.5e-11", "la.alpha 0.85", "la.tau_sw 3e-8",
              "bdet.t_attack 2.4e-8", "bdet.t_release 3e-8",
              "sqr.gain 5.8", "sqr.tau 7.9e-8", "sqr.path_mismatch 0.02",
              "pcmp.trim_lsb 0.002", "pcmp.offset 0.012", "pcmp.resid 0.0005",
              "sa.offset 0", "sa.hyst 0.002", "sa.t_clkq 2.5e-10", "alex.t_updn 6.67e-10",
              "vco.kp_up 0.0213", "vco.kp_dn 0.0199", "vco.drift_per_c 0.0013", "vco.drift_per_v 0.3",
              "vco.t_code 2e-9", "div5.t_wclk 3e-10", "demux.t_clkq 2.5e-10"]
    (d / "model_params.txt").write_text("\n".join(lines) + "\n")
    rows = ["# ESTIMATE (model/train.py --estimates): band icode f_Hz; tt figures of the vco notes, not characterised"]
    lsb, step = 0.000575, 1.0474
    f6 = 625e6 / (1 + lsb * (101 - 128))
    for b in range(16):
        for ic in range(0, 256, 32):
            rows.append(f"{b} {ic} {f6 * step ** (b - 6) * (1 + lsb * (ic - 128)):.6e}")
        rows.append(f"{b} 255 {f6 * step ** (b - 6) * (1 + lsb * 127):.6e}")
    (d / "vco_table.txt").write_text("\n".join(rows) + "\n")
    return d / "model_params.txt"
