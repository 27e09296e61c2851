"""fogrx training on the real-number model: fogrx_logic (rtl/) closed around fogrx_model_top (model/).

    python3 model/train.py                     characterise at $CORNER (model/characterise.py), train at +200 and
                                               -200 ppm, print the codes, lock time, flags and errors, and plot the
                                               training trace to docs/plots/training_<corner>.png   (`make train`)
    python3 model/train.py --params DIR/model_params.txt [--ppm X]   train on a given parameter file
    python3 model/train.py --estimates DIR     write the development estimates (not characterised) into DIR
    python3 model/train.py --params FILE --drift [--drift-per-c X] [--drift-per-v Y] [--rate C_PER_US]
                                               lock held through drift after lock (band tracking, design review
                                               L4): 27 to 125 C, 27 to -40 C, supply steps (drift_runs)

`make train` also writes build/model/train/model_params_<corner>.txt: the characterised parameters with the
channel's pulse and the ring's table folded in (write_case); with --write-case at tt it writes them over
tests/cases/model_params_tt.txt, the committed input of the benches that close the logic around the model without
characterising (the logic bench).

`make train CHANNEL=FILE` (FOGRX_CHANNEL) characterises over a Touchstone channel's fit (model/budget.py) instead of
the stripline, and keeps that case and the trace plot in the run's folder, build/model/train/<corner>/.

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
FRONT_END = ["fogrx_model_pkg", "fogrx_model_tx", "fogrx_model_channel", "fogrx_model_ffe", "fogrx_model_bdet",
             "fogrx_model_la", "fogrx_model_pcmp", "fogrx_model_fe"]
MODEL = FRONT_END + ["fogrx_model_sa", "fogrx_model_vco", "fogrx_model_alex", "fogrx_model_demux", "fogrx_model_div5",
                     "fogrx_model_top"]
T_TRAIN = 26e-6          # s of lane time a training run simulates: the 20 us lock limit and >= 1000 bits after it
N_EYE = 127              # bits of the model's eye, as the lane checks
VERILATOR = os.environ.get("VERILATOR", "verilator")


def _sources(top):
    src = [ROOT / "model" / f"{m}.sv" for m in (FRONT_END if top == "fogrx_model_pdet" else MODEL)]
    if top in ("fogrx_model_lane", "fogrx_model_pdet"):
        src.append(ROOT / "model" / f"{top}.sv")
    elif top == "fogrx_train_tb":
        rtl = sorted((ROOT / "rtl").glob("*.sv"))
        if not rtl:
            raise RuntimeError("train: rtl/ has no SystemVerilog (fogrx_logic) to close around the model")
        src += rtl + [ROOT / "tb" / "fogrx_train_tb.sv"]
    else:
        raise ValueError(top)
    return src


# The C++ Verilator writes is compiled as two translation units: its fast-path classes at -O1 with small functions
# inlined, its other classes (initialisation: Verilator's "non-fast-path, compile with low/medium optimization" in
# V<top>_classes.mk) at -O0, and the runtime library at -O1. Verilator's default for a design this size is one unit
# at -Os. A model run is about 85 % the channel's FIR loop (fogrx_model_channel: a queue read twice a bit a step),
# whose queue accessors -Os leaves as calls. Measured on the logic bench's phase_0 case (14.7 us of lane time,
# fogrx_logic_tb, CPU-s; docs/design-notes.md, model, 9): one unit at -Os, build 42, run 8.9; one unit at -O1
# -finline-small-functions, build 30, run 4.9; -O2, build 41, run 4.5; the runtime library at -O0 saves 2 s of
# build and costs 1.4 s a run; the two units save 4 s of build against one at -O1.
OPT_FAST = "-O1 -finline-small-functions"
OPT_SLOW = "-O0"
OPT_GLOBAL = "-O1"


def _class_lists(mk):
    """The generated classes' lists (VM_CLASSES_FAST, VM_SUPPORT_SLOW, ...) of Verilator's V<top>_classes.mk."""
    out, cur = {}, None
    for line in Path(mk).read_text().splitlines():
        m = re.match(r"^(VM_\w+) \+?= *\\?$", line.strip())
        if m:
            cur = m.group(1)
            out.setdefault(cur, [])
        elif cur and line.startswith((" ", "\t")) and line.strip().rstrip("\\").strip():
            out[cur].append(line.strip().rstrip("\\").strip())
        else:
            cur = None
    return out


def verilate(obj, top, src, exe_name, what):
    """Verilator (--cc --exe --main --timing) of `top` from src into the folder obj, then the C++ compiled and
    linked by Verilator's makefile as set above; returns the binary obj/exe_name. One build serves every run of a
    bench; nothing is shared between benches."""
    obj = Path(obj).resolve()
    if obj.exists():
        shutil.rmtree(obj)
    env = dict(os.environ, TMPDIR="/tmp")
    cmd = [VERILATOR, "--cc", "--exe", "--main", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "-Wno-ZERODLY", "-j", "1", "--top-module", top, "-Mdir", str(obj), "-o", exe_name, f"-I{ROOT / 'tb'}"]
    cmd += [str(s) for s in src]
    logs = []

    def step(c):
        r = subprocess.run(c, cwd=obj if obj.exists() else obj.parent, capture_output=True, text=True, env=env)
        logs.append(r.stdout + r.stderr)
        if r.returncode != 0:
            (obj.parent / f"build_{top}.log").write_text("\n".join(logs))
            raise RuntimeError(f"{what}: Verilator build of {top} failed:\n" + logs[-1][-3000:])

    step(cmd)
    # the runtime library (verilated*.o, 13 CPU-s) depends only on the kit and the settings below: a build of
    # another top earlier in the same run folder (the lane and pdet benches build two) lends its objects
    key = "\n".join([f"OPT_GLOBAL={OPT_GLOBAL}"]
                    + [x for x in (obj / f"V{top}.mk").read_text().splitlines() if x.startswith("VERILATOR_ROOT")]
                    + [x for x in (obj / f"V{top}_classes.mk").read_text().splitlines()
                       if re.match(r"^VM_\w+ = \S*$", x)]) + "\n"
    for other in sorted(obj.parent.glob("obj_*/fogrx_runtime.key")):
        lib = sorted(other.parent.glob("verilated*.o"))
        if other.read_text() == key and lib:
            for o in lib:
                for f in (o, o.with_suffix(".d")):
                    if f.exists():
                        shutil.copy(f, obj / f.name)        # copied now: newer than V<top>.mk, so make keeps it
            break
    cls = _class_lists(obj / f"V{top}_classes.mk")
    fast = cls.get("VM_CLASSES_FAST", []) + cls.get("VM_SUPPORT_FAST", [])
    slow = cls.get("VM_CLASSES_SLOW", []) + cls.get("VM_SUPPORT_SLOW", [])
    if not fast or not all((obj / f"{c}.cpp").exists() for c in fast + slow):
        raise RuntimeError(f"{what}: V{top}_classes.mk lists no fast classes, or classes that are not there")
    for name, classes in (("fogrx_fast", fast), ("fogrx_slow", slow)):
        (obj / f"{name}.cpp").write_text(f"// generated by model/train.py (verilate): {name[6:]}-path classes\n"
                                         + "".join(f'#include "{c}.cpp"\n' for c in classes))
    mk = ["make", "-s", "-f", f"V{top}.mk"]
    step(mk + ["fogrx_fast.o", f"OPT_FAST={OPT_FAST}"])
    step(mk + ["fogrx_slow.o", f"OPT_FAST={OPT_SLOW}"])
    step(mk + ["VK_OBJS=fogrx_fast.o fogrx_slow.o", f"OPT_GLOBAL={OPT_GLOBAL}"])
    exe = obj / exe_name
    if not exe.exists():
        raise RuntimeError(f"{what}: Verilator build of {top} wrote no {exe}")
    (obj / "fogrx_runtime.key").write_text(key)
    return exe


def build(wd, top):
    """The binary of `top` in wd/obj_<top> (verilate); rebuilt when a source is newer. Returns the binary."""
    wd = Path(wd).resolve()
    obj = wd / f"obj_{top}"
    exe = obj / top
    src = _sources(top)
    if exe.exists() and all(exe.stat().st_mtime > s.stat().st_mtime for s in src + sorted((ROOT / "tb").glob("*.svh"))):
        return exe
    return verilate(obj, top, src, top, "train")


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
              "la.v3 0.1", "la.tau3 2.5e-11", "la.alpha 0.85", "la.k_sw 4e7",
              "bdet.tau_pre 8e-10", "bdet.g 0.98", "bdet.n 0.040", "bdet.s_rel 3.7e6", "bdet.tau_rc 1.6e-8",
              "sqr.gain 5.8", "sqr.tau 7.9e-8", "sqr.path_mismatch 0.02",
              "pcmp.trim_lsb 0.002", "pcmp.offset 0.012", "pcmp.centre 0.001", "pcmp.resid 0.0005",
              "sa.offset 0", "sa.hyst 0.002", "sa.t_clkq 2.5e-10", "alex.t_updn 1.47e-9",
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



def write_case(params_path, out):
    """One self-contained parameter file (tests/cases/model_params_<corner>.txt): model_params.txt with chan_fir.txt
    as chan.fir.<k> and vco_table.txt as vco.f.<band>.<icode> (the model reads either form; model/params.md)."""
    params_path = Path(params_path)
    src = params_path.read_text().splitlines()
    first = src[0].lstrip("# ") if src and src[0].startswith("#") else "model_params.txt"
    lines = [f"# generated by model/train.py (write_case) from {params_path.name} ({first}) with its chan_fir.txt "
             "and vco_table.txt folded in"]
    lines += [x for x in src if x.strip() and not x.startswith("#")]
    fir = [x.split()[-1] for x in (params_path.parent / "chan_fir.txt").read_text().splitlines()
           if x.strip() and not x.startswith("#")]
    lines += [f"chan.fir.{k} {v}" for k, v in enumerate(fir)]
    for x in (params_path.parent / "vco_table.txt").read_text().splitlines():
        if x.strip() and not x.startswith("#"):
            b, ic, f = x.split()[:3]
            lines.append(f"vco.f.{int(b)}.{int(ic)} {f}")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


# ---- reading the model's dumps --------------------------------------------------------------------------------
def read_eye_dump(path):
    """The eye dump of fogrx_model_top: (t, vffe, vla, level) arrays and the TX bits (k, t_k, b) in the window."""
    v, b = [], []
    with open(path) as fh:
        for line in fh:
            if line.startswith("v "):
                v.append([float(x) for x in line.split()[1:]])
            elif line.startswith("b "):
                f = line.split()
                b.append((int(f[1]), float(f[2]), int(f[3])))
    if len(v) < 64 or len(b) < N_EYE + 20:
        raise ValueError(f"train: eye dump {path} holds {len(v)} samples and {len(b)} bits")
    v = np.array(v)
    return v[:, 0], v[:, 1], v[:, 2], v[:, 3], b


def peak_delay(params_path):
    """Seconds from a bit's start at the TX to the peak of its pulse at the pads (chan_fir.txt's maximum, or the
    chan.fir.<k> names of a self-contained file)."""
    emb = {}
    for line in open(params_path):
        if line.startswith("chan.fir."):
            k, v = line.split()[:2]
            emb[int(k.split(".")[2])] = float(v)
    if emb:
        p = [emb[k] for k in sorted(emb)]
    else:
        p = [float(x.split()[-1]) for x in open(Path(params_path).parent / "chan_fir.txt")
             if x.strip() and not x.startswith("#")]
    return float(np.argmax(p)) * DT


def eye_of(eye_path, params_path, ppm, n_bits=N_EYE, node="ffe"):
    """The model's eye at the equaliser output (node 'ffe') or the limiter's ('la') over n_bits TX bits of the
    dump, folded on the transmit clock (UI / (1 + ppm)) by benches/measure.py's eye_search, as the lane measures its
    own: the fold origin searched over +-1 UI in UI/16 around the pulse peak's delay. Returns measure.Eye."""
    t, vffe, vla, _, bits = read_eye_dump(eye_path)
    v = vffe if node == "ffe" else vla
    ui = UI / (1 + ppm * 1e-6)
    d0 = peak_delay(params_path) - ui / 2
    use = [x for x in bits if x[1] + d0 - 2 * ui >= t[0]]
    if len(use) < n_bits + 3:
        raise ValueError(f"train: only {len(use)} bits fold inside the eye dump")
    use = use[:n_bits]
    labels = np.array([x[2] for x in use])
    delays = d0 + np.arange(-16, 17) * ui / 16
    return measure.eye_search(t, v, use[0][1], ui, labels, delays)


def read_words(path):
    """Words at wclk: (t, d, e) arrays."""
    rows = [line.split() for line in open(path) if line.strip() and not line.startswith("#")]
    if not rows:
        raise ValueError(f"train: no words in {path}")
    t = np.array([float(r[0]) for r in rows])
    return t, [int(r[1], 16) for r in rows], [int(r[2], 16) for r in rows]


def prbs_errors(word_path, t_from, min_bits=1000, t_to=float("inf")):
    """PRBS7 errors in the received words from t_from on (to t_to), aligned to the transmitted sequence by
    measure.align (the lane's own measurement: only compared bits count). Returns (bits compared, errors)."""
    t, d, _ = read_words(word_path)
    w = [x for tt, x in zip(t, d) if t_from <= tt <= t_to]
    rx = measure.word_bits(w)
    if len(rx) < min_bits:
        raise ValueError(f"train: {len(rx)} bits after {t_from * 1e6:.2f} us, fewer than {min_bits}")
    tx = measure.prbs7(len(rx) + 130)
    a = measure.align(rx, tx, 127)
    return a.compared, a.errors


def read_trace(path):
    rows = [line.split() for line in open(path) if line.strip() and not line.startswith("#")]
    cols = ["t", "band", "boost", "icode", "trim", "lock", "state", "flags", "pd_en", "pc_cal"]
    a = np.array([[float(x) for x in r] for r in rows])
    return {c: a[:, i] for i, c in enumerate(cols)}


def read_pwr(path):
    """The comparison at each decision: list of dicts t, boost, pc_cal, trim, hold_a, hold_b, q."""
    out = []
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        f = line.split()
        out.append(dict(t=float(f[0]), boost=int(f[1]), pc_cal=int(f[2]), trim=int(f[3]), hold_a=float(f[4]),
                        hold_b=float(f[5]), q=int(f[6])))
    return out


def read_params(path):
    """model_params.txt as a dict name -> value."""
    out = {}
    for line in open(path):
        f = line.split()
        if len(f) >= 2 and not line.startswith("#"):
            out[f[0]] = float(f[1])
    return out


def _figures(text):
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([a-z_]\w*(?: \d+)?) = ([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1).replace(" ", "_")] = float(m.group(2))
    return out


# ---- training ---------------------------------------------------------------------------------------------------
def train(wd, params_path, ppm, t_stop=T_TRAIN, extra=(), with_powers=True):
    """Train the logic on the model at a TX offset of ppm (1e-6): build (Verilator) and run fogrx_train_tb in wd.
    Returns a dict: band, boost, icode, trim, lock (1/0 at the end), lock_time_us (reset to lock; inf when the lane
    did not lock), unlocked_after (1 when lock fell after it rose), flags, band_fail, boost_unmet, state,
    err_count (the logic's checker), bits / errors (measure.align on the words from lock on, or on the last
    1270 bits when unlocked), eye_height_mv / eye_width_ui (the model's eye at the equaliser output over 127 bits
    at the run's end, after lock), eye_phase_ps, t_end_us (when the run ended: t_stop, or 200 UI after the
    sequencer entered FAIL, which it never leaves in this bench, so the lane cannot lock after it), failed_at_us
    (when it entered FAIL; only when it did), power (the comparison at each decision of the training, read_pwr),
    trace (the training trace, read_trace), cpu_s; with with_powers also power_search (model_power: the whole
    search, codes 0..7) and power_per_code (8 pairs (equaliser side, limiter side) of the comparison, offset,
    trim and residual on the equaliser side, so the model decides q = [p[0] > p[1]]). `extra`: more plusargs."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    exe = build(wd, "fogrx_train_tb")
    tag = f"{'p' if ppm >= 0 else 'm'}{abs(ppm):g}"
    files = {k: wd / f"{k}_{tag}.txt" for k in ("trace", "words", "pwr", "eye")}
    args = [f"+params={Path(params_path).resolve()}", f"+ppm={ppm:g}", f"+t_stop={t_stop:g}",
            f"+trace_file={files['trace']}", f"+word_file={files['words']}", f"+pwr_file={files['pwr']}",
            f"+eye_file={files['eye']}", f"+eye_t0={t_stop - 200 * UI:g}", f"+eye_t1={t_stop:g}",
            "+stop_on_fail=1"] + list(extra)
    out, cpu = _run(exe, args, wd, f"train_{tag}.log")
    f = _figures(out)
    need = ["band", "boost", "icode", "trim", "lock", "lock_time_s", "unlock_time_s", "flags", "band_fail",
            "boost_unmet", "state", "err_count", "t_end_s"]
    miss = [n for n in need if n not in f]
    if miss:
        raise RuntimeError("train: the bench printed no " + ", ".join(miss))
    r = {n: int(f[n]) for n in need if not n.endswith("_s")}
    locked_at = f["lock_time_s"]
    r["lock_time_us"] = locked_at * 1e6 if locked_at >= 0 else float("inf")
    r["unlocked_after"] = int(f["unlock_time_s"] >= 0)
    t_end = f["t_end_s"]
    r["t_stop"] = t_end
    r["t_end_us"] = t_end * 1e6
    if f.get("fail_time_s", -1.0) >= 0:
        r["failed_at_us"] = f["fail_time_s"] * 1e6
    t_from = locked_at if locked_at >= 0 else t_end - 1270 * UI
    r["bits"], r["errors"] = prbs_errors(files["words"], t_from)
    e = eye_of(files["eye"], params_path, ppm)
    r["eye_height_mv"], r["eye_width_ui"], r["eye_phase_ps"] = e.height * 1e3, e.width, e.phase * 1e12
    r["power"] = read_pwr(files["pwr"])
    r["trace"] = read_trace(files["trace"])
    for n in TRACK_FIGS:                          # band tracking (design review L4), when the bench prints them
        if n in f:
            r[n] = f[n]
    if with_powers:
        # the whole boost search at this corner, codes 0..7 (the pdet bench judges the decision past the trained
        # code by it): per code (equaliser side, limiter side) of the comparison, so that q = [p[0] > p[1]]
        mp = model_power(wd, params_path, ppm)
        par = read_params(params_path)
        r["power_search"] = mp
        r["power_per_code"] = power_pairs(mp, par)
        cpu += mp["cpu_s"]
    r["ppm"] = ppm
    r["cpu_s"] = cpu
    return r


def model_eye(wd, params_path, boost, ppm=0.0, chan_scale=1.0, t_settle=1.5e-6, n_bits=N_EYE, node="ffe"):
    """The model's eye at the equaliser output (node 'ffe') or the limiter's ('la') at a fixed boost code, measured
    as the lane measures its own (eye_of): the model lane (fogrx_model_lane) runs t_settle for the bottom
    detector and swing loop to settle, then n_bits + 60 bits are folded. The ring is not involved in this eye.
    Returns dict height_mv, width_ui, phase_ps, t0_s, cpu_s."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    exe = build(wd, "fogrx_model_lane")
    t_stop = t_settle + (n_bits + 60) * UI
    path = wd / f"eye_b{boost}.txt"
    args = [f"+params={Path(params_path).resolve()}", f"+boost={boost}", f"+ppm={ppm:g}",
            f"+chan_scale={chan_scale:g}", f"+t_stop={t_stop:g}", f"+eye_file={path}",
            f"+eye_t0={t_settle:g}", f"+eye_t1={t_stop:g}"]
    _, cpu = _run(exe, args, wd, f"eye_b{boost}.log")
    e = eye_of(path, params_path, ppm, n_bits, node)
    return dict(height_mv=e.height * 1e3, width_ui=e.width, phase_ps=e.phase * 1e12, t0_s=e.t0, cpu_s=cpu)




def power_pairs(mp, par):
    """Per boost code of model_power's search `mp`: (equaliser side, limiter side) of the comparison, the equaliser
    side with the comparator's offset, the trim found and its residual (params `par`), so that q = [p[0] > p[1]]."""
    return [(w["hold_a"] + par["pcmp.offset"] - mp["trim"] * par["pcmp.trim_lsb"] + par["pcmp.resid"]
             - par["pcmp.centre"], w["hold_b"])
            for w in mp["windows"] if w["pc_cal"] == 0]


def model_power(wd, params_path, ppm=0.0, t_settle=1e-6, tx_t0=0.0):
    """The model's power comparison over the whole boost search (fogrx_model_pdet, the window of docs/interfaces.md):
    the trim search, then one window per code 0..7. Returns dict trim, decisions (q per code 0..7), windows (each
    decision as read_pwr gives it: t, boost, pc_cal, trim, hold_a, hold_b, q; hold A = equaliser power, hold B =
    limiter power, V of pwr), trained (the first code with q = 1, 8 when none), cpu_s. The first window starts at the
    first refclk edge (8 ns grid) after t_settle; tx_t0 is when the TX's bit 0 leaves (PRBS7 seed 0x7F, as
    benches/measure.py's prbs7), so a bench can put the pattern and the windows in its own deck's phase."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    exe = build(wd, "fogrx_model_pdet")
    pwr = wd / "pdet_pwr.txt"
    out, cpu = _run(exe, [f"+params={Path(params_path).resolve()}", f"+ppm={ppm:g}", f"+t_settle={t_settle:g}",
                          f"+tx_t0={tx_t0:g}",
                          f"+pwr_file={pwr}"], wd, "pdet.log")
    f = _figures(out)
    dec = [int(f[f"decision_{k}"]) if f"decision_{k}" in f else None for k in range(8)]
    if None in dec or "trim" not in f:
        raise RuntimeError("train: fogrx_model_pdet printed no decision for every code")
    win = read_pwr(pwr)
    return dict(trim=int(f["trim"]), decisions=dec, windows=win,
                trained=next((k for k, q in enumerate(dec) if q), 8), cpu_s=cpu)


# ---- drift after lock: band tracking (design review L4) ----------------------------------------------------------
TRACK_FIGS = ["hops_up", "hops_dn", "hop_err_pct_max", "icode_min_lock", "icode_max_lock", "band_min_lock",
              "band_max_lock", "dtemp_end", "dvdd_end"]
DRIFT_RATE = 5e6             # degC/s of the simulated ramp: 5 C/us, at least a thousand times faster than a die
                             # warms (a package's thermal time constants are milliseconds to seconds); the integral
                             # path's lag behind it is part of the test
T_TRAIN_C = 27.0             # the training temperature
T_HOT, T_COLD = 125.0, -40.0
T_DRIFT = 16e-6              # when the drift starts: after lock (14.3 us at +-200 ppm)


def char_temp(params_path):
    """The temperature (degC) the parameter file was characterised at, from its first lines ('..., 27 C)')."""
    for line in open(params_path):
        if not line.startswith("#"):
            break
        m = re.search(r"\(vdd [\d.]+ V, (-?[\d.]+) C\)", line)
        if m:
            return float(m.group(1))
    raise ValueError(f"train: {params_path} does not say the temperature it was characterised at")


def drift_params(params_path, out, drift_per_c=None, drift_per_v=None):
    """A copy of a self-contained parameter file (write_case's) with vco.drift_per_c / _per_v replaced."""
    text = Path(params_path).read_text()
    if not re.search(r"^vco\.f\.", text, re.M):
        raise ValueError(f"train: {params_path} is not self-contained (write_case): a copy would lose its table")
    for name, v in (("vco.drift_per_c", drift_per_c), ("vco.drift_per_v", drift_per_v)):
        if v is not None:
            text, n = re.subn(rf"^{re.escape(name)} \S+$", f"{name} {v:.6e}", text, flags=re.M)
            if n != 1:
                raise ValueError(f"train: {params_path} has {n} lines of {name}")
    Path(out).write_text(text)
    return Path(out)


def drift(wd, params_path, to_c=T_HOT, ppm=200.0, rate=DRIFT_RATE, dvdd_step=0.0, t_step_after=1e-6,
          t_hold=2e-6, from_c=T_TRAIN_C):
    """Lock held through drift after training: the logic trains at from_c (dtemp relative to the file's own
    temperature), then from T_DRIFT the ring's temperature ramps at `rate` to to_c and holds there; dvdd_step (V)
    steps its supply t_step_after after the ramp's end (at T_DRIFT when to_c == from_c). Runs train() with the
    model's drift plusargs. Returns train()'s dict with the tracking figures (hops_up, hops_dn, hop_err_pct_max,
    icode_min_lock / _max_lock, band_min_lock / _max_lock, dtemp_end, dvdd_end), errors over every bit from lock to
    the end, and the run's settings (from_c, to_c, rate, dvdd_step, t_ramp_us)."""
    t0 = char_temp(params_path)
    span = abs(to_c - from_c)
    t_ramp = span / rate
    t_v = T_DRIFT + t_ramp + (t_step_after if span > 0 else 0.0)
    t_stop = t_v + t_hold if dvdd_step else T_DRIFT + t_ramp + t_hold
    extra = [f"+dtemp={from_c - t0:g}", f"+drift_t0={T_DRIFT:g}", f"+dtemp_span={span:g}",
             f"+dtemp_rate={rate if to_c >= from_c else -rate:g}", f"+dvdd_step={dvdd_step:g}",
             f"+dvdd_t0={t_v:g}"]
    r = train(wd, params_path, ppm, t_stop=t_stop, extra=extra, with_powers=False)
    r.update(from_c=from_c, to_c=to_c, rate=rate, dvdd_step=dvdd_step, t_ramp_us=t_ramp * 1e6)
    return r


def drift_runs(wd, params_path, ppm=200.0, rate=DRIFT_RATE, dv=0.03):
    """The drift set on one parameter file: 27 C to 125 C then a supply step of -dv, 27 C to -40 C then +dv, and
    +-dv at 27 C. Returns a list of (name, drift() dict)."""
    runs = [("hot", dict(to_c=T_HOT, dvdd_step=-dv)), ("cold", dict(to_c=T_COLD, dvdd_step=+dv)),
            ("vdd_up", dict(to_c=T_TRAIN_C, dvdd_step=+dv)), ("vdd_dn", dict(to_c=T_TRAIN_C, dvdd_step=-dv))]
    return [(n, drift(wd, params_path, ppm=ppm, rate=rate, **kw)) for n, kw in runs]


def plot_drift(runs, title, path):
    """Temperature, band, icode and lock against time for drift runs (a list of (name, drift() dict))."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(4, 1, figsize=(7.0, 6.4), sharex=True)
    for name, r in runs:
        tr = r["trace"]
        t = np.append(tr["t"], r["t_stop"])
        sign = 1.0 if r["to_c"] >= r["from_c"] else -1.0
        span = abs(r["to_c"] - r["from_c"])
        tt = np.linspace(0.0, r["t_stop"], 400)
        temp = r["from_c"] + sign * np.clip((tt - T_DRIFT) * r["rate"], 0.0, span)
        lbl = f"{name}: {r['from_c']:g} -> {r['to_c']:g} C, {r['dvdd_step'] * 1e3:+.0f} mV"
        ax[0].plot(tt * 1e6, temp, label=lbl)
        for a, n in zip(ax[1:], ("band", "icode", "lock")):
            a.step(t * 1e6, np.append(tr[n], tr[n][-1]), where="post")
    for a, n, top in zip(ax, ("temperature (C)", "band", "icode", "lock"), (None, 15, 255, 1)):
        a.set_ylabel(n)
        a.grid(alpha=0.3)
        if top:
            a.set_ylim(-0.05 * top, 1.05 * top)
    ax[0].legend(loc="lower left", fontsize=7)
    ax[-1].set_xlabel("time from reset (us)")
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


# ---- jitter tolerance (stretch row) -----------------------------------------------------------------------------
JTOL_F = 1e6                 # Hz, the row's sinusoidal jitter frequency
JTOL_RJ_UI = 0.015           # UI rms of random jitter assumed at the sampler: TX RJ and the ring's own jitter
                             # accumulated inside the CDR's bandwidth (stated beside the figure)
JTOL_NOISE_V = 1.0e-3        # V rms of noise at the samplers' input (la output), converted to time by the
                             # limiter output's crossing slope
Q_1E12 = 7.034               # Q(7.034) = 1e-12
JTOL_AMPS = (0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.2, 1.6, 2.4, 3.2, 4.8, 6.4, 9.6)   # UIpp tried, in order


def read_margin_dump(eye_path):
    """From an eye dump: the limiter output's (t, v) each step and the d samplers' sampling times ts (arrays)."""
    t, v, ts = [], [], []
    with open(eye_path) as fh:
        for line in fh:
            if line.startswith("v "):
                f = line.split()
                t.append(float(f[1]))
                v.append(float(f[3]))
            elif line.startswith("s "):
                ts.append(float(line.split()[1]))
    return np.array(t), np.array(v), np.array(ts)


def sample_margins(eye_path, t0=None, t1=None, dump=None):
    """Timing margin of every d sample in an eye dump (or in its window [t0, t1]): the time from the sample to the
    nearest zero crossing of the limiter output before and after it, min(t_s - t_a, t_b - t_s) (s), and the median
    crossing slope (V/s). dump: read_margin_dump's arrays, read once for several windows."""
    t, v, ts = dump if dump is not None else read_margin_dump(eye_path)
    if t0 is not None:
        k, j = (t >= t0) & (t <= t1), (ts >= t0) & (ts <= t1)
        t, v, ts = t[k], v[k], ts[j]
    i = np.nonzero((np.sign(v[1:]) != np.sign(v[:-1])) & (t[1:] > t[:-1]))[0]   # a repeated time stamp is no crossing
    if len(i) < 100 or len(ts) < 100:
        raise ValueError(f"train: {eye_path} has {len(i)} crossings and {len(ts)} samples")
    tc = t[i] + (0 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    slope = float(np.median(np.abs(v[i + 1] - v[i]) / (t[i + 1] - t[i])))
    ts = ts[(ts > tc[0]) & (ts < tc[-1])]
    j = np.searchsorted(tc, ts)
    return np.minimum(ts - tc[j - 1], tc[j] - ts), slope


def jtol(wd, params_path, ppm, t_sj=21e-6, t_meas=2e-6, amps=JTOL_AMPS, f_sj=JTOL_F):
    """Sinusoidal jitter tolerance at f_sj, estimated at a BER of 1e-12, in one run: the logic trains on the model
    with no jitter, and from t_sj (after the 20 us lock limit) the TX's jitter steps through amps in order, each
    held for one period of f_sj to settle (1 us at 1 MHz) and then t_meas (rounded up to whole periods, so every
    step starts at the jitter's zero phase), over which every d sample's timing margin to the limiter output's
    crossings is measured. An amplitude passes when the lane locked before its step and has not lost lock by the
    end of it, with no PRBS error in its window and a smallest margin of at least Q(1e-12) = 7.03 sigma,
    sigma^2 = (JTOL_RJ_UI UI)^2 + (JTOL_NOISE_V / crossing slope)^2. The run ends at the last step or when lock
    falls. The result is the largest amplitude that passes before the first that fails. Returns dict jtol_uipp
    (0 when the first fails), bound (True when every amplitude passed: jtol_uipp is then a lower bound),
    per-amplitude rows, rj_ui, noise_mv, cpu_s.
    (Until this issue each amplitude was its own run that trained again from reset: 13 runs of 24 us at tt against
    one of 60 us, with the same result on tests/cases/model_params_tt.txt; docs/design-notes.md, model, 9.)"""
    wd = Path(wd).resolve()
    exe = build(wd, "fogrx_train_tb")
    per = 1.0 / f_sj
    step = per * (1 + int(np.ceil(t_meas / per - 1e-9)))
    steps = [(t_sj + k * step, a) for k, a in enumerate(amps)]
    win = [(tk + per, tk + step) for tk, _ in steps]
    t_stop = steps[-1][0] + step
    sj, eye, words = wd / "jtol_steps.txt", wd / "jtol_eye.txt", wd / "jtol_words.txt"
    sj.write_text("".join(f"{tk:.9e} {a / 2:.9e} {w0:.9e} {w1:.9e}\n" for (tk, a), (w0, w1) in zip(steps, win)))
    args = [f"+params={Path(params_path).resolve()}", f"+ppm={ppm:g}", f"+t_stop={t_stop:g}",
            f"+sj_freq={f_sj:g}", f"+sj_t0={t_sj:g}", f"+sj_file={sj}", f"+word_file={words}",
            f"+eye_file={eye}", f"+eye_t0={win[0][0]:g}", f"+eye_t1={win[0][1]:g}", "+stop_on_unlock=1",
            "+stop_on_fail=1"]
    out, cpu = _run(exe, args, wd, "jtol.log")
    f = _figures(out)
    t_lock, t_unlock = f.get("lock_time_s", -1.0), f.get("unlock_time_s", -1.0)
    dump = read_margin_dump(eye)
    best, rows = 0.0, []
    for (tk, a), (t0, t1) in zip(steps, win):
        held = 0 <= t_lock < tk and (t_unlock < 0 or t_unlock > t1) and f.get("t_end_s", 0.0) >= t1 * (1 - 1e-9)
        try:
            m, slope = sample_margins(eye, t0, t1, dump)
            sigma = float(np.hypot(JTOL_RJ_UI * UI, JTOL_NOISE_V / slope))
            bits, err = prbs_errors(words, t0, t_to=t1)
            ok = bool(held and err == 0 and m.min() >= Q_1E12 * sigma)
            row = dict(amp_uipp=a, margin_min_ui=float(m.min() / UI), sigma_ui=sigma / UI, errors=err, ok=ok)
        except ValueError:
            if held:
                raise
            row = dict(amp_uipp=a, margin_min_ui=float("nan"), sigma_ui=float("nan"), errors=-1, ok=False)
        row["lock_held"] = held
        rows.append(row)
        if not row["ok"]:
            break
        best = a
    eye.unlink()
    return dict(jtol_uipp=best, bound=bool(rows and rows[-1]["ok"]), rows=rows, rj_ui=JTOL_RJ_UI,
                noise_mv=JTOL_NOISE_V * 1e3, cpu_s=cpu)


# ---- make train -------------------------------------------------------------------------------------------------
PPMS = (200.0, -200.0)
FIGS = ["band", "boost", "icode", "trim", "lock", "lock_time_us", "flags", "band_fail", "boost_unmet", "bits",
        "errors", "err_count", "eye_height_mv", "eye_width_ui", "cpu_s"]


def plot_trace(runs, corner, path):
    """band, boost, icode, trim and lock against time for each run (a dict ppm -> train() result)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = ["band", "boost", "icode", "trim", "lock"]
    fig, ax = plt.subplots(len(names), 1, figsize=(7.0, 7.0), sharex=True)
    for ppm, r in runs.items():
        tr = r["trace"]
        t = np.append(tr["t"], r.get("t_stop", T_TRAIN)) * 1e6
        for a, n in zip(ax, names):
            a.step(t, np.append(tr[n], tr[n][-1]), where="post", label=f"{ppm:+g} ppm")
    top = {"band": 15, "boost": 7, "icode": 255, "trim": 31, "lock": 1}
    for a, n in zip(ax, names):
        a.set_ylabel(n)
        a.set_ylim(-0.05 * top[n], 1.05 * top[n])
        a.grid(alpha=0.3)
    ax[0].legend(loc="lower right", fontsize=8)
    ax[-1].set_xlabel("time from reset (us)")
    lt = ", ".join(f"{p:+g} ppm: lock {r['lock_time_us']:.2f} us" for p, r in runs.items())
    ax[0].set_title(f"fogrx training on the model, {corner} ({lt})", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", help="train on this model_params.txt (no characterisation)")
    ap.add_argument("--estimates", metavar="DIR", help="write the development estimates into DIR and stop")
    ap.add_argument("--ppm", type=float, action="append", help="TX offset(s); default +200 and -200")
    ap.add_argument("--no-plot", action="store_true")
    ap.add_argument("--write-case", action="store_true",
                    help="at tt: write the self-contained parameters over tests/cases/model_params_tt.txt (the "
                         "logic bench's committed input); by default they go to build/model/train/")
    ap.add_argument("--plot", action="store_true", help="with --params: write the trace plot all the same (with "
                    "--drift: docs/plots/band_tracking_<corner>.png)")
    ap.add_argument("--drift", action="store_true",
                    help="with --params (self-contained): the drift runs after lock (band tracking, design review "
                         "L4) instead of make train's two offsets")
    ap.add_argument("--drift-per-c", type=float, help="with --drift: the ring's drift_per_c (1/C) in place of the file's")
    ap.add_argument("--drift-per-v", type=float, help="with --drift: the ring's drift_per_v (1/V) in place of the file's")
    ap.add_argument("--rate", type=float, default=DRIFT_RATE / 1e6, help="with --drift: the ramp, C/us (default 5)")
    ap.add_argument("--wd", help="with --drift: the run folder (default build/model/drift/<corner>)")
    a = ap.parse_args()
    if a.drift:
        if not a.params:
            ap.error("--drift needs --params")
        import spice
        wd = Path(a.wd or spice.workdir("model/drift")).resolve()
        wd.mkdir(parents=True, exist_ok=True)
        params = Path(a.params)
        if a.drift_per_c is not None or a.drift_per_v is not None:
            params = drift_params(params, wd / "drift_params.txt", a.drift_per_c, a.drift_per_v)
        pv = read_params(params)
        print(f"# drift runs on {a.params} (characterised at {char_temp(params):g} C), drift_per_c "
              f"{pv['vco.drift_per_c']:.4g} /C, drift_per_v {pv['vco.drift_per_v']:.4g} /V, ramp {a.rate:g} C/us, "
              f"+{(a.ppm or [200.0])[0]:g} ppm")
        ok = True
        runs = drift_runs(wd, params, ppm=(a.ppm or [200.0])[0], rate=a.rate * 1e6)
        for name, r in runs:
            good = bool(r["lock"] and r["unlocked_after"] == 0 and r["errors"] == 0 and r["flags"] == 0)
            ok = ok and good
            print(f"{name}: {r['from_c']:g} -> {r['to_c']:g} C ({r['t_ramp_us']:.1f} us), supply step "
                  f"{r['dvdd_step'] * 1e3:+.0f} mV: lock {'held' if good else 'LOST'} (lock at {r['lock_time_us']:.2f} "
                  f"us, unlocked_after {r['unlocked_after']}, flags {r['flags']}), hops up {r['hops_up']:.0f} down "
                  f"{r['hops_dn']:.0f}, hop error max {r['hop_err_pct_max']:.3f} %, band {r['band_min_lock']:.0f}.."
                  f"{r['band_max_lock']:.0f}, icode {r['icode_min_lock']:.0f}..{r['icode_max_lock']:.0f} in lock, "
                  f"{r['errors']} errors in {r['bits']} bits, cpu_s {r['cpu_s']:.1f}")
        if a.plot:
            path = ROOT / "docs" / "plots" / f"band_tracking_{spice.corner()}.png"
            plot_drift([x for x in runs if x[0] in ("hot", "cold")],
                       f"band tracking on the model, {spice.corner()}: drift {pv['vco.drift_per_c'] * 100:.3g} %/C, "
                       f"{a.rate:g} C/us (far faster than a die warms)", path)
            print(f"# plot: {path}")
        return 0 if ok else 1
    if a.estimates:
        print(write_estimates(a.estimates))
        return 0
    import spice
    corner = spice.corner()
    wd = spice.workdir("model/train").resolve()
    # a user's channel (CHANNEL=FILE): read and fitted before any deck; what it trains stays in the run's folder
    sys.path.insert(0, str(ROOT / "model"))
    import budget
    user = budget.user_channel()
    if user is not None and a.write_case:
        ap.error("--write-case writes the stripline's committed case, not a user's channel")
    if a.params:
        params = Path(a.params)
    else:
        sys.path.insert(0, str(ROOT / "model"))
        import characterise
        try:
            params = characterise.characterise(wd)
        except Exception as e:  # noqa: BLE001  (any failure of the characterisation stops the run, named)
            print(f"train: characterisation at {corner} failed: {e}", file=sys.stderr)
            return 1
    print(f"# training on {params} ({corner})")
    runs = {}
    for ppm in (a.ppm or PPMS):
        r = train(wd, params, ppm, with_powers=False)
        runs[ppm] = r
        tag = f"{'p' if ppm >= 0 else 'm'}{abs(ppm):g}"
        for n in FIGS:
            v = r[n]
            print(f"{n}_{tag} = {v:.4g}" if isinstance(v, float) else f"{n}_{tag} = {v}")
        trims = [p for p in r["power"] if p["pc_cal"] == 0]
        print(f"# {ppm:+g} ppm: band {r['band']}, boost {r['boost']}, icode {r['icode']}, trim {r['trim']}, "
              f"lock {'at %.2f us' % r['lock_time_us'] if r['lock'] else 'NOT reached'}, flags 0x{r['flags']:04x}, "
              f"{r['errors']} PRBS errors in {r['bits']} bits after lock; boost decisions "
              + " ".join(f"{p['boost']}:{p['q']}" for p in trims))
    if not a.params:
        # the committed case (tests/cases/model_params_tt.txt, the logic bench's input) changes only when asked
        out = (ROOT / "tests" / "cases" / "model_params_tt.txt" if a.write_case and corner == "tt"
               else (wd if user else ROOT / "build" / "model" / "train") / f"model_params_{corner}.txt")
        out.parent.mkdir(parents=True, exist_ok=True)
        case = write_case(params, out)
        print(f"# self-contained parameters: {case}")
    if not a.no_plot and (not a.params or a.plot):
        path = (wd if user else ROOT / "docs" / "plots") / f"training_{corner}.png"
        plot_trace(runs, corner, path)
        print(f"# trace: {path}")
    ok = all(r["lock"] and r["lock_time_us"] <= 20 and r["errors"] == 0 for r in runs.values())
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
