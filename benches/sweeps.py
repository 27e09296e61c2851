"""make sweeps: the runs outside CI (issue 9), each point recorded, failures too, in docs/sweeps.md with its plot.

    python3 benches/sweeps.py [--only all|model|phases|corners|ppm|channel|jtol|bathtub|dies] [--jobs 8] [--reuse]
                              [--chan-corners tt,ss,...] [--no-lane]
    make sweeps [SWEEP=all|model|phases|corners|ppm|channel|jtol|bathtub|dies] [JOBS=8]

Every point is its own process (one ngspice thread, or one Verilator model run), at most --jobs at a time; a line
is printed as each starts and as each ends. Each point keeps its run folder under build/sweeps/ and its record
(command, corner, commit, exit status, CPU seconds, figures) in build/sweeps/results/<sweep>.json; docs/sweeps.md
and docs/plots/sweep_*.png are written from those records, so a sweep rerun alone replaces only its own section
(a section whose record is not in build/sweeps/results is kept from the page as it was). A point that fails
(non-zero exit, a figure that cannot be measured, a limit missed) is recorded as failed with its reason; none is
dropped. --reuse takes a point's finished run folder (its record and output) instead of running it again; the
point keeps the commit it ran on. --chan-corners narrows the channel sweep's corners and --no-lane leaves out every
transistor lane; the page then names what was left out. The points run with FOGRX_CHANNEL and MISMATCH_SEED
cleared, so a user's channel or a die's mismatch in the caller's environment never reaches them (the dies sweep
sets MISMATCH_SEED itself, to each point's own seed). Exits 1 when a
point of the sweeps asked for failed (after writing the page).

Sweeps (corner tt unless named):
  phases   The transistor lane from 8 start phases: `CORNER=tt START_PHASE_UI=k/8 SIGNOFF_DIR=build/sweeps/
           phase_k python3 benches/lane.py`, k = 0..7 (ck0 that far after the bit centre when the data arrives).
           Per run: the lane's own figures (errors, bits_checked, start_phase_ui, lock_phase_ui, eye, ...) and the
           time to lock, measured here on the run's lane.raw:
             phase error of ck0 edge n: phi_n = (t_n - t_launch)/UI - (c + 1/2), wrapped to [-1/2, 1/2), c the
             limiter output's mean crossing phase over the checked bits (benches/lane.py's start and lock phase);
             lock value phi_L = the circular mean of phi_n over the run's last 64 UI (32 edges, the run ends
             30 UI after the checked bits; lane.py's lock_phase_ui is the mean over the checked bits, biased when
             the loop is still moving in their first part);
             phi_w(n) = the circular mean of phi_n - phi_L over the word around edge n (edges n-2 .. n+2, 10 UI);
             t_lock = the first ck0 edge after the first data at the pad (the first bit's pulse peak) from which
             |phi_w| <= 0.1 UI to the end of the run, in UI from that first data (0 when the lane starts within
             the band). The word mean is taken because the locked loop's pattern-driven wander alone reaches
             +-0.12 UI at single edges (the lane, tt, lock_phase_pp_ui 0.206).
           A point passes with 0 errors in >= 127 checked bits and t_lock <= 40 UI (the lane's settling).
  ppm      The model (model/train.py's train(), the logic in rtl/ closed around the real-number model) from reset
           at TX offsets -300 .. +300 ppm in 50 ppm steps, on parameters characterised afresh at tt in
           build/sweeps/model/char (model/characterise.py): lock time, errors after lock, codes, flags, eye.
           Passes: locked, lock_time_us <= 20, no error.
  channel  The same training at +200 and -200 ppm on channels of 0.5x, 0.7x, 1.0x and 1.3x the specification's
           trace lengths (model/budget.py's length_scale; the connectors stay) at tt, ss, ff, ss_cold and
           ff_hot_lv, on parameters characterised afresh at each corner in its own folder (build/sweeps/model/char
           at tt, char_<corner> at the others): the characterised pulse (chan_fir.txt, which holds the pads,
           termination and the ffe's input) refiltered by H_s(f) / H_1(f), the bench transfer (budget.h_bench) of
           the scaled channel over the specification's. Figures: channel loss at 625 MHz, the boost it needs, lock
           time, trained boost code, boost_unmet, flags, errors, eye. Passes as ppm, and no boost_unmet.
           The scaled stripline as a Touchstone file (budget.channel_network(f, length_scale) on a 10 MHz to 10 GHz
           grid in 10 MHz steps, a differential 2-port at 100 ohm, as tests/cases/write_channels.py writes the
           stripline), read back as a user's channel (FOGRX_CHANNEL) through budget.py's fit and its ngspice pulse
           check: at 0.5x, 1.0x and 1.3x (`--point touchstone`). Passes with the pulse check within budget.py's
           limits, |S21| at 625 MHz within 0.01 dB of the stripline's and the fit within 2e-3 of the stripline's
           S21 from 20 MHz to 10 GHz; at 1.0x also the fit's ngspice pulse within 1 % of the peak of
           model/channel.spice's (the limits of tests/test_channel.py).
           The transistor lane at tt on the 0.5x and 1.3x files (`--point lane`: the file written into the point's
           folder, then benches/lane.py's Lane with FOGRX_CHANNEL on it and its run folder set to the point's,
           since budget.py refuses FOGRX_CHANNEL where SIGNOFF_DIR is set); each needs its file's check to pass.
           Figures and pass as in corners.
  jtol     train.jtol() at +200 ppm for f_sj = 0.1, 0.2, 0.5, 1, 2, 5, 10 MHz (its BER 1e-12 criterion with its
           stated random jitter and noise), amplitudes train.JTOL_AMPS then up to 76.8 UIpp; plotted against the
           0.3 UIpp stretch limit at 1 MHz (no mask drawn). The 1 MHz point passes at >= 0.3 UIpp; the others
           have no limit.
  bathtub  (a) transistors: the inner eye height of the equaliser output against the sampling phase across the
           UI, from phase_0's lane.raw (its 127 checked bits, folded on the transmit clock as benches/measure.py's
           eye does, every UI/64), with the model's equaliser output at the same codes beside it (the ppm sweep's
           0 ppm run's eye dump); (b) the model's BER bathtub, dual-Dirac: BER(x) = rho/2 [Q((x - x_L)/sigma)
           + Q((x_R - x)/sigma)], x_L, x_R the eye's edges inside the DJ of the limiter output's crossings (their
           peak-to-peak phase spread, an upper bound of the dual-Dirac DJ), sigma^2 = (train.JTOL_RJ_UI UI)^2 +
           (train.JTOL_NOISE_V / crossing slope)^2 as train.jtol assumes, rho = 64/127 (PRBS7's transition
           density). No pass or fail: figures only.
  corners  The transistor lane at the two crossings that are not locked (benches/spice.py CORNERS): ss_rclow
           (ss, 1.71 V, 125 C, resistors and capacitors low) and ff_rchigh (ff, 1.89 V, -40 C, passives high),
           `CORNER=<c> SIGNOFF_DIR=build/sweeps/corner_<c> python3 benches/lane.py`, its own characterisation and
           training. Figures: the lane's own (errors, bits_checked, eye_height_mv, eye_width_ui, the trained codes,
           latency_ui, f_residual_pct, cpu_s, ...). The lane's rows of signoff/fogrx.limits.toml that hold at
           every corner are judged on them; a point passes on exit 0 and the rows lane_bits (>= 127 bits) and
           lane_errors (0 errors); the others (eye_height, eye_width, latency, the model's eye errors, the stretch
           latency) are recorded met or missed beside the verdict.
  dies     The transistor lane on dies with the kit's mismatch: at tt and ss, seeds 11, 12 and 13 each,
           `CORNER=<c> MISMATCH_SEED=<s> SIGNOFF_DIR=build/sweeps/die_<c>_s<s> python3 benches/lane.py`. The lane
           finds the die's codes on the die's own draws (lane.py's die_codes: benches/pdet.py's trim and boost
           searches on its transistors, the band search on its ring biased by its front end; the model nominal),
           then runs. Figures: the lane's own, the nominal codes beside the die's, the die's ring at the nominal
           codes against 625 MHz, the die's decision at each boost code. Pass and rows as in corners.
"""
import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

BUILD = ROOT / "build" / "sweeps"
RESULTS = BUILD / "results"
DOC = ROOT / "docs" / "sweeps.md"
PLOTS = ROOT / "docs" / "plots"
CORNER = "tt"
UI = 800e-12
PY = sys.executable
LAUNCH = ["python3 benches/sweeps.py"]   # this call's command line, kept in each point's record

PHASES = [k / 8 for k in range(8)]
SETTLE_UI = 40                  # benches/lane.py's settling before the checked bits
LOCK_BAND_UI = 0.1              # t_lock's band about the lock value
LOCK_WORD_EDGES = 5             # ck0 edges in a word (10 UI): the running mean of t_lock
LOCK_TAIL_UI = 64               # the lock value: the circular mean over the run's last 64 UI (32 ck0 edges)
PPMS = [-300 + 50 * k for k in range(13)]
CHAN_SCALES = [0.5, 0.7, 1.0, 1.3]
CHAN_PPMS = [200.0, -200.0]
CHAN_CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot_lv"]
CHAN_TS_SCALES = [0.5, 1.0, 1.3]     # Touchstone files written and checked; 1.0 against model/channel.spice
CHAN_LANE_SCALES = [0.5, 1.3]        # the transistor lane at tt on those files
TS_GRID = np.arange(1, 1001) * 10e6  # Hz, 10 MHz to 10 GHz in 10 MHz steps, tests/cases/write_channels.py's grid
TS_BAND = (20e6, 10e9)               # Hz, where the file's fit is held against the stripline's S21
TS_LOSS_TOL = 0.01                   # dB; with the two below, the limits of tests/test_channel.py
TS_FIT_TOL = 2e-3
TS_PULSE_TOL = 0.01                  # of the peak: the 1.0x fit's ngspice pulse against model/channel.spice's
CROSS_CORNERS = ["ss_rclow", "ff_rchigh"]
DIE_CORNERS = ["tt", "ss"]
DIE_SEEDS = [11, 12, 13]             # the design review's seeds (B7), fixed
LIMITS = ROOT / "signoff" / "fogrx.limits.toml"
GATE_ROWS = ("lane_bits", "lane_errors")   # a lane point's verdict; its other rows are recorded beside it
LANE_FIGS = ("bits_checked", "errors", "eye_height_mv", "eye_width_ui", "boost_code", "band", "icode", "trim",
             "codes_trained", "train_lock_time_us", "train_flags", "train_errors", "boost_needed_db", "latency_ui",
             "f_residual_pct", "start_phase_ui", "lock_phase_ui", "energy_pj_per_bit", "model_eye_height_err_pct",
             "model_eye_width_err_pct", "replay_prbs_errors", "cpu_s", "die_seed", "nominal_boost", "nominal_band",
             "nominal_icode", "nominal_trim", "die_f_at_nominal_codes_pct", "die_f_char_mhz", "die_boost_unmet") \
    + tuple(f"die_decision_code{k}" for k in range(8))
JTOL_FS = [0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 5e6, 10e6]
JTOL_PPM = 200.0
JTOL_MORE = (12.8, 19.2, 25.6, 38.4, 51.2, 76.8)   # UIpp after train.JTOL_AMPS: the low frequencies track more
JTOL_LIMIT = (1e6, 0.3)         # the stretch row: >= 0.3 UIpp at 1 MHz
RHO_PRBS7 = 64 / 127

SWEEPS = ["phases", "ppm", "channel", "jtol", "bathtub", "corners", "dies"]
GROUPS = {"all": SWEEPS, "model": ["ppm", "channel", "jtol"]}
SIGNOFF_VARS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                "SIGNOFF_SEED")
CLEARED = SIGNOFF_VARS + ("START_PHASE_UI", "FOGRX_CHANNEL", "MISMATCH_SEED")


def rel(p):
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def now():
    return time.strftime("%H:%M:%S", time.gmtime())


def say(msg):
    print(f"[{now()}] {msg}", flush=True)


def commit():
    """HEAD of this tree, and the tracked files outside docs/ that differ from it (the run's sources are HEAD's only
    when none; docs/ holds this script's own page and plots, which no run reads)."""
    def git(*a):
        r = subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
        return r.stdout if r.returncode == 0 else ""
    head = git("rev-parse", "--short=10", "HEAD").strip() or "unknown"
    dirty = [l[3:] for l in git("status", "--porcelain", "--untracked-files=no").splitlines()
             if l.strip() and not l[3:].startswith("docs/")]
    return {"commit": head, "dirty": dirty}


def figures(text):
    import spice
    return spice.figures(text)


# ---- the jobs ---------------------------------------------------------------------------------------------------
class Job:
    """One point: a command run in its own folder wd (stdout.txt, stderr.txt, record.json there)."""

    def __init__(self, name, cmd, wd, env=None, deps=(), shown=None, corner=CORNER, lane=False):
        self.name, self.cmd, self.wd, self.env, self.deps = name, cmd, Path(wd), dict(env or {}), list(deps)
        self.corner, self.lane = corner, lane
        self.shown = shown or " ".join(f"{k}={v}" for k, v in self.env.items()) + " " + " ".join(
            "python3" if c == PY else rel(c) if str(c).startswith(str(ROOT)) else str(c) for c in cmd)
        self.record = None

    def reusable(self):
        p = self.wd / "record.json"
        if not p.exists():
            return None
        r = json.loads(p.read_text())
        return r if r.get("command") == self.shown.strip() else None

    def run(self):
        self.wd.mkdir(parents=True, exist_ok=True)
        env = {k: v for k, v in os.environ.items() if k not in CLEARED}
        env.update(self.env)
        env["PYTHONUNBUFFERED"] = "1"
        env["OPENBLAS_NUM_THREADS"] = "1"
        t0 = time.time()
        with open(self.wd / "stdout.txt", "w") as out, open(self.wd / "stderr.txt", "w") as err:
            p = subprocess.Popen([str(c) for c in self.cmd], cwd=ROOT, env=env, stdout=out, stderr=err)
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
        rec = dict(name=self.name, command=self.shown.strip(), launched_by=LAUNCH[0], corner=self.corner,
                   wd=rel(self.wd), **commit(), rc=p.returncode,
                   cpu_s=round(ru.ru_utime + ru.ru_stime, 1), wall_s=round(time.time() - t0, 1),
                   started=time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime(t0)))
        (self.wd / "record.json").write_text(json.dumps(rec, indent=1) + "\n")
        return rec


def run_jobs(jobs, n_workers, reuse=False):
    """Run the jobs, at most n_workers at a time, each once its deps have ended; print a line as each starts and
    ends. A job whose dependency failed is not run (recorded as such). Returns name -> record."""
    done, failed, running = {}, set(), {}
    todo = list(jobs)
    lock = threading.Condition()
    total = len(todo)

    def work(job):
        try:
            rec = job.run()
        except Exception as e:  # noqa: BLE001  (the runner's own failure is that point's record)
            rec = dict(name=job.name, command=job.shown.strip(), corner=job.corner, **commit(), rc=-1, cpu_s=0.0,
                       wall_s=0.0, error=f"runner: {e}")
        with lock:
            done[job.name] = rec
            running.pop(job.name, None)
            if rec["rc"] != 0:
                failed.add(job.name)
            say(f"end   {job.name}: rc {rec['rc']}, {rec['cpu_s']:.1f} CPU-s, {rec['wall_s']:.0f} s wall "
                f"({len(done)}/{total} ended, {len(running)} running)")
            lock.notify_all()

    with lock:
        while todo or running:
            started = False
            for job in list(todo):
                if len(running) >= n_workers:
                    break
                if any(d in failed for d in job.deps):
                    todo.remove(job)
                    done[job.name] = dict(name=job.name, command=job.shown.strip(), corner=job.corner,
                                          **commit(), rc=-1, cpu_s=0.0, wall_s=0.0,
                                          error="not run: " + ", ".join(d for d in job.deps if d in failed)
                                          + " failed")
                    failed.add(job.name)
                    say(f"skip  {job.name}: {done[job.name]['error']}")
                    started = True
                    continue
                if not all(d in done for d in job.deps):
                    continue
                todo.remove(job)
                rec = job.reusable() if reuse else None
                if rec is not None:
                    done[job.name] = rec
                    if rec["rc"] != 0:
                        failed.add(job.name)
                    say(f"reuse {job.name}: rc {rec['rc']}, ran on {rec['commit']} at {rec['started']}")
                    started = True
                    continue
                running[job.name] = job
                say(f"start {job.name}: {job.shown.strip()}")
                threading.Thread(target=work, args=(job,), daemon=True).start()
                started = True
            if not started:
                lock.wait()
    return done


def lane_job(k):
    off = PHASES[k]
    wd = BUILD / f"phase_{k}"
    # SIGNOFF_DIR absolute: lane.py's decks include files by the folder's path and ngspice runs inside it
    return Job(f"phase_{k}", [PY, ROOT / "benches" / "lane.py"], wd,
               env={"CORNER": CORNER, "START_PHASE_UI": f"{off:g}", "SIGNOFF_DIR": str(wd.resolve())},
               shown=f"CORNER={CORNER} START_PHASE_UI={off:g} SIGNOFF_DIR={rel(wd)} python3 benches/lane.py",
               lane=True)


def corner_job(c):
    wd = BUILD / f"corner_{c}"
    return Job(f"corner_{c}", [PY, ROOT / "benches" / "lane.py"], wd,
               env={"CORNER": c, "SIGNOFF_DIR": str(wd.resolve())},
               shown=f"CORNER={c} SIGNOFF_DIR={rel(wd)} python3 benches/lane.py", corner=c, lane=True)


def die_job(c, seed):
    wd = BUILD / f"die_{c}_s{seed}"
    return Job(f"die_{c}_s{seed}", [PY, ROOT / "benches" / "lane.py"], wd,
               env={"CORNER": c, "MISMATCH_SEED": str(seed), "SIGNOFF_DIR": str(wd.resolve())},
               shown=f"CORNER={c} MISMATCH_SEED={seed} SIGNOFF_DIR={rel(wd)} python3 benches/lane.py", corner=c,
               lane=True)


def point_job(name, kind, wd, deps=(), corner=CORNER, lane=False, **args):
    cmd = [PY, ROOT / "benches" / "sweeps.py", "--point", kind, "--wd", rel(wd)]
    for k, v in args.items():
        cmd += [f"--{k}", str(v)]
    return Job(name, cmd, wd, env={"CORNER": corner}, deps=deps, corner=corner, lane=lane)


MODEL = BUILD / "model"
CHAR = MODEL / "char"
CHANNEL = BUILD / "channel"


def char_dir(c):
    return CHAR if c == CORNER else MODEL / f"char_{c}"


def char_name(c):
    return "char" if c == CORNER else f"char_{c}"


def chan_name(c, s, p):
    return f"chan_{c}_{s:g}x_{p:+g}"


def model_jobs(which, corners):
    """The characterisations (tt first) and the model's points, each after its corner's characterisation."""
    chars = ([CORNER] if any(w in which for w in ("ppm", "jtol", "bathtub")) else []) \
        + (corners if "channel" in which else [])
    chars = [c for c in CHAN_CORNERS if c in chars]
    jobs = [point_job(char_name(c), "char", char_dir(c), corner=c) for c in chars]
    if "ppm" in which or "bathtub" in which:
        ppms = PPMS if "ppm" in which else [0]
        jobs += [point_job(f"ppm_{p:+d}", "train", MODEL / f"ppm_{p:+d}", deps=["char"], ppm=p) for p in ppms]
    if "channel" in which:
        for c in corners:
            # the char folder passed only away from tt, so tt's commands read as the ppm sweep's
            more = {} if c == CORNER else {"char": rel(char_dir(c))}
            jobs += [point_job(chan_name(c, s, p), "train", MODEL / chan_name(c, s, p), deps=[char_name(c)],
                               corner=c, ppm=p, scale=s, **more) for s in CHAN_SCALES for p in CHAN_PPMS]
    if "jtol" in which:
        jobs += [point_job(f"jtol_{f / 1e6:g}mhz", "jtol", MODEL / f"jtol_{f / 1e6:g}mhz", deps=["char"], fsj=f)
                 for f in JTOL_FS]
    return jobs


def channel_jobs(lanes=True):
    """The Touchstone files' checks and the transistor lanes on them (tt), each lane after its file's check."""
    jobs = [point_job(f"chan_ts_{s:g}x", "touchstone", CHANNEL / f"ts_{s:g}x", scale=s) for s in CHAN_TS_SCALES]
    if lanes:
        jobs += [point_job(f"chan_lane_{s:g}x", "lane", CHANNEL / f"lane_{s:g}x", deps=[f"chan_ts_{s:g}x"],
                           lane=True, scale=s) for s in CHAN_LANE_SCALES]
    return jobs


# ---- the points (run as their own process: `--point KIND`) --------------------------------------------------------
def scaled_params(wd, scale, char=CHAR):
    """The characterised parameters with the channel's pulse refiltered to a scaled length (see channel above):
    writes wd/params/{model_params,chan_fir,vco_table}.txt; returns (params path, channel loss at 625 MHz in dB,
    the boost it needs in dB, the scaled pulse's peak and the characterised one's in V)."""
    import budget
    src = char / "model_params.txt"
    d = Path(wd) / "params"
    d.mkdir(parents=True, exist_ok=True)
    rows = [l.split() for l in (char / "chan_fir.txt").read_text().splitlines() if l.strip() and l[0] != "#"]
    fir = np.array([float(r[-1]) for r in rows])
    dt = UI / 32
    # a longer channel delays the pulse by its extra trace's flight time: the record grows by that, its tail kept
    length = 2 * budget.LC_LEN + budget.BP_LEN
    n_out = len(fir) + max(int(math.ceil((scale - 1) * length * math.sqrt(budget.EPS_R) / budget.C_LIGHT / dt)), 0)
    n_fft = 1 << int(math.ceil(math.log2(2 * max(len(fir), n_out))))
    f = np.fft.rfftfreq(n_fft, dt)
    ratio = budget.h_bench(f, length_scale=scale) / budget.h_bench(f)
    fir_s = np.fft.irfft(np.fft.rfft(fir, n_fft) * ratio, n_fft)[:n_out]
    with open(d / "chan_fir.txt", "w") as fh:
        fh.write(f"# generated by benches/sweeps.py (scaled_params): {char.name}/chan_fir.txt refiltered by "
                 f"h_bench(length_scale={scale:g}) / h_bench(1) (model/budget.py); columns: t, v\n")
        for n, x in enumerate(fir_s):
            fh.write(f"{n * dt:.5e} {x:.6e}\n")
    text = src.read_text().splitlines()
    out = [f"# generated by benches/sweeps.py (scaled_params): {src.name} of {char.name} with chan.n of the "
           f"{scale:g}x channel's pulse"]
    out += [f"chan.n {len(fir_s):.6e}" if l.split()[:1] == ["chan.n"] else l for l in text]
    (d / "model_params.txt").write_text("\n".join(out) + "\n")
    shutil.copy(char / "vco_table.txt", d / "vco_table.txt")
    loss = float(budget.loss_db(budget.F_NYQ, length_scale=scale))
    need = loss - float(budget.loss_db(budget.F_LOW, length_scale=scale))
    return d / "model_params.txt", loss, need, float(fir_s.max()), float(fir.max())


def prebuilt(wd, char=CHAR):
    """The logic-around-model binary built once in the char folder, copied (times kept, so train.build keeps it)."""
    src = char / "obj_fogrx_train_tb"
    dst = Path(wd) / "obj_fogrx_train_tb"
    if src.exists() and not dst.exists():
        shutil.copytree(src, dst, copy_function=shutil.copy2, symlinks=True)


def ts_name(scale):
    return f"channel_{scale:g}x.s2p"


def write_touchstone(path, scale):
    """The stripline at length_scale as a differential 2-port on TS_GRID (budget.differential_network)."""
    import budget
    if os.environ.get(budget.CHANNEL_ENV):
        raise RuntimeError(f"{budget.CHANNEL_ENV} is set: the file must be written from the stripline")
    return budget.write_touchstone(budget.differential_network(TS_GRID, scale), path,
                                   f"GENERATED by benches/sweeps.py from model/budget.py's stripline at length_scale "
                                   f"{scale:g} (traces scaled, connectors kept): the differential channel, 100 ohm; "
                                   "do not edit")


def touchstone_point(wd, scale):
    """Write the scaled stripline's file into wd, read it back as a user's channel (budget.py's fit into wd and its
    ngspice pulse check), and hold the fit against the stripline it came from. Returns the figures and the
    reasons it fails (empty when it passes)."""
    import budget
    path = write_touchstone(wd / ts_name(scale), scale)

    # the stripline's own figures first, while no user channel is set
    fb = np.geomspace(TS_BAND[0], TS_BAND[1], 400)
    s_strip = budget.s21(fb, length_scale=scale)
    loss_strip = float(budget.loss_db(budget.F_NYQ, length_scale=scale))
    delay_strip = budget.pulse_peak_delay() if scale == 1.0 else None

    # the file as a user's channel: budget.py stops (SystemExit) on a pulse check out of its limits
    os.environ[budget.CHANNEL_ENV] = str(path)
    budget.channel_spice(wd)
    user = budget.user_channel()
    c = user.check
    out = dict(scale=scale, file=rel(path), sha256=user.sha, how=user.how, points=len(user.f),
               loss_db=float(-20 * np.log10(abs(user.s21_data(budget.F_NYQ)))), loss_strip_db=loss_strip,
               fit_poles=len(user.fit[1]), fit_pairs=user.fit_pairs, fit_delay_ns=user.fit[0] * 1e9,
               fit_err=float(user.fit_err), fit_miss_pct=float(user.fit_miss * 100),
               check_peak_pct=float(c["peak_pct"]), check_time_ps=float(c["time_ps"]),
               check_pulse_pct=float(c["pulse_pct"]),
               fit_vs_strip=float(np.max(np.abs(user.fit_s21(fb) - s_strip))))
    reasons = []
    if abs(out["loss_db"] - loss_strip) > TS_LOSS_TOL:
        reasons.append(f"|S21| at 625 MHz {out['loss_db']:.4f} dB against the stripline's {loss_strip:.4f}")
    if out["fit_vs_strip"] > TS_FIT_TOL:
        reasons.append(f"fit {out['fit_vs_strip']:.1e} from the stripline's S21 (limit {TS_FIT_TOL:g})")

    # 1.0x: the fit's ngspice pulse against model/channel.spice's, both on the file's check grid
    if scale == 1.0:
        import spice
        sub = wd / "stripline"
        sub.mkdir(exist_ok=True)
        cs = budget.pulse_check(budget.SPICE, sub, user)
        tg, _ = user.reference()
        pulses = []
        for d in (wd, sub):
            raw = spice.read_raw(d / "channel_check.raw")
            pulses.append(np.interp(tg, raw["time"], raw["v(outp)"] - raw["v(outn)"]))
        peak = float(np.max(pulses[1]))
        out.update(stripline_check_peak_pct=float(cs["peak_pct"]), stripline_check_time_ps=float(cs["time_ps"]),
                   stripline_check_pulse_pct=float(cs["pulse_pct"]), stripline_peak_mv=peak * 1e3,
                   fit_vs_stripline_pulse_pct=float(np.max(np.abs(pulses[0] - pulses[1])) / peak * 100),
                   pulse_peak_delay_ps=budget.pulse_peak_delay() * 1e12, pulse_peak_delay_strip_ps=delay_strip * 1e12)
        if out["fit_vs_stripline_pulse_pct"] > TS_PULSE_TOL * 100:
            reasons.append(f"pulse {out['fit_vs_stripline_pulse_pct']:.3f} % of the peak from model/channel.spice's "
                           f"(limit {TS_PULSE_TOL * 100:g} %)")
    return out, reasons


def lane_point(wd, scale):
    """The transistor lane on the scaled stripline's file, written into wd: benches/lane.py's Lane run here with
    FOGRX_CHANNEL on the file. budget.py refuses FOGRX_CHANNEL where SIGNOFF_DIR is set (signoff's guard), so the
    lane's run folder is given by pointing spice.workdir at wd instead."""
    import budget
    import spice
    path = write_touchstone(wd / ts_name(scale), scale)
    print(f"# channel: {rel(path)}, the stripline at {scale:g}x written by benches/sweeps.py", flush=True)
    os.environ[budget.CHANNEL_ENV] = str(path)
    spice.workdir = lambda name: wd
    import lane
    lane.Lane().run()
    return 0


def point(kind, wd, a):
    """Run one point in this process and write wd/result.json (figures, or the failure)."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    if kind == "lane":
        return lane_point(wd, a.scale)
    import train
    char = ROOT / a.char if a.char else CHAR
    res = {"kind": kind}
    try:
        if kind == "char":
            import characterise
            p = characterise.characterise(wd)
            res["params"] = rel(p)
            train.build(wd, "fogrx_train_tb")
        elif kind == "train":
            prebuilt(wd, char)
            params = char / "model_params.txt"
            if a.scale is not None:
                params, loss, need, pk, pk1 = scaled_params(wd, a.scale, char)
                res.update(scale=a.scale, loss_db=loss, boost_needed_db=need, pulse_peak_mv=pk * 1e3,
                           pulse_peak_1x_mv=pk1 * 1e3)
            r = train.train(wd, params, a.ppm, with_powers=False)
            keep = ("band", "boost", "icode", "trim", "lock", "lock_time_us", "unlocked_after", "flags", "band_fail",
                    "boost_unmet", "err_count", "bits", "errors", "eye_height_mv", "eye_width_ui", "eye_phase_ps",
                    "t_end_us", "failed_at_us", "cpu_s")
            res.update({k: r[k] for k in keep if k in r})
            tr = r["trace"]                              # the sequencer's state at each trace row
            st = np.asarray(tr["state"]).astype(int)
            ch = [0] + list(np.nonzero(np.diff(st))[0] + 1)
            res["states_us"] = [[int(st[i]), round(float(tr["t"][i]) * 1e6, 3)] for i in ch]
            res.update(ppm=a.ppm, params=rel(params), eye_file=rel(wd / f"eye_{'p' if a.ppm >= 0 else 'm'}"
                                                                     f"{abs(a.ppm):g}.txt"))
        elif kind == "jtol":
            prebuilt(wd, char)
            amps = tuple(train.JTOL_AMPS) + JTOL_MORE
            j = train.jtol(wd, char / "model_params.txt", JTOL_PPM, amps=amps, f_sj=a.fsj)
            res.update(f_sj=a.fsj, ppm=JTOL_PPM, jtol_uipp=j["jtol_uipp"], bound=j["bound"], rows=j["rows"],
                       rj_ui=j["rj_ui"], noise_mv=j["noise_mv"], amps_tried=list(amps), cpu_s=j["cpu_s"])
        elif kind == "touchstone":
            figs, reasons = touchstone_point(wd, a.scale)
            res.update(figs)
            if reasons:
                raise RuntimeError("; ".join(reasons))
        else:
            raise SystemExit(f"unknown point kind {kind}")
        res["ok"] = True
    # recorded: a failed point is a result (budget.py stops on a channel it cannot use with SystemExit)
    except (Exception, SystemExit) as e:  # noqa: BLE001
        res.update(ok=False, error=f"{type(e).__name__}: {str(e)[-600:]}")
    for k, v in list(res.items()):
        if isinstance(v, float) and not math.isfinite(v):
            res[k] = str(v)
    (wd / "result.json").write_text(json.dumps(res, indent=1, default=float) + "\n")
    print(json.dumps({k: v for k, v in res.items() if k != "rows"}, default=float))
    return 0 if res["ok"] else 1


# ---- phases: the lanes' analysis --------------------------------------------------------------------------------
def lane_trace(folder):
    """ck0's phase error trace of a finished lane run (see the docstring): dict of arrays and t_lock."""
    import lane
    import spice
    import budget
    folder = Path(folder)
    deck = (folder / "lane.sp").read_text()
    pts = [float(x) for x in re.search(r"vtxp txp 0 pwl\(([^)]*)\)", deck).group(1).split()]
    t_launch = next(t for t, v in zip(pts[::2], pts[1::2]) if abs(v - lane.TX_CM) > 1e-6) - lane.TX_EDGE / 2
    r = {k.lower(): v for k, v in spice.read_raw(folder / "lane.raw").items()}
    t = r["time"]
    vla = r["v(xlane.lop)"] - r["v(xlane.lon)"]
    t_chan = budget.pulse_peak_delay()
    t_pad0 = t_launch + UI / 2 + t_chan
    t_chk = t_pad0 + SETTLE_UI * UI
    t_end = t_chk + lane.CHECK_BITS * UI
    vdd = spice.CORNERS[CORNER][1]                   # the deck's supply is the header's {vdd}: the corner's
    ck0 = lane.Lane.rising(t, r["v(xlane.ck0)"], vdd / 2)
    c, _ = lane.Lane.crossing_phase(t, vla, t_launch, t_chk, t_end)
    ph = (((ck0 - t_launch) / UI - (c + 0.5)) + 0.5) % 1.0 - 0.5
    during = (ck0 > t_chk) & (ck0 < t_end)
    last = ck0 > t[-1] - LOCK_TAIL_UI * UI             # the run's last 64 UI: where the loop has settled
    lock = float(np.angle(np.mean(np.exp(2j * np.pi * ph[last]))) / (2 * np.pi))
    d = (ph - lock + 0.5) % 1.0 - 0.5
    h = LOCK_WORD_EDGES // 2
    z = np.exp(2j * np.pi * d)
    w = np.full(len(d), np.nan)
    for n in range(h, len(d) - h):
        w[n] = np.angle(np.mean(z[n - h:n + h + 1])) / (2 * np.pi)
    x = (ck0 - t_pad0) / UI
    sel = (ck0 > t_pad0) & np.isfinite(w)
    idx = np.nonzero(sel)[0]
    t_lock = None
    if len(idx):
        out = idx[np.abs(w[idx]) > LOCK_BAND_UI]
        if not len(out):
            t_lock = 0.0
        elif out[-1] < idx[-1]:
            t_lock = float(max(x[out[-1] + 1], 0.0))
    first = (ck0 > t_pad0) & (ck0 < t_pad0 + 4 * UI)
    return dict(x=x, ph=ph, dev=d, word=w, lock=lock, t_lock=t_lock,
                start_ph=float(ph[first][0]) if first.any() else float("nan"),
                pp_locked=float(np.ptp(d[during])), t=t, r=r, t_launch=t_launch, t_chan=t_chan)


def phases_results(recs):
    pts = []
    for k in range(len(PHASES)):
        name = f"phase_{k}"
        rec = recs.get(name)
        if rec is None:
            continue
        wd = BUILD / name
        out = (wd / "stdout.txt").read_text() if (wd / "stdout.txt").exists() else ""
        err = (wd / "stderr.txt").read_text() if (wd / "stderr.txt").exists() else ""
        f = figures(out)
        p = dict(rec, offset_ui=PHASES[k], figures={n: f[n] for n in (
            "bits_checked", "errors", "start_phase_ui", "lock_phase_ui", "lock_phase_pp_ui", "eye_height_mv",
            "eye_width_ui", "latency_ui", "energy_pj_per_bit", "votes_up", "votes_dn", "boost_code", "band",
            "icode", "replay_prbs_errors", "cpu_s") if n in f})
        reasons = []
        if rec["rc"] != 0:
            tail = [l for l in err.strip().splitlines() if l.strip()][-1:] or [rec.get("error", "")]
            reasons.append(f"exit {rec['rc']}: {tail[0][:200]}")
        try:
            tr = lane_trace(wd)
            p["t_lock_ui"] = tr["t_lock"]
            p["start_ph_ui"] = tr["start_ph"]
            p["pp_locked_ui"] = tr["pp_locked"]
            p["trace"] = dict(x=[round(v, 3) for v in tr["x"]], dev=[round(v, 4) for v in tr["dev"]],
                              word=[None if not np.isfinite(v) else round(v, 4) for v in tr["word"]])
            if tr["t_lock"] is None:
                reasons.append("not locked by the end of the checked bits")
            elif tr["t_lock"] > SETTLE_UI:
                reasons.append(f"locked after the {SETTLE_UI} UI settling")
        except Exception as e:  # noqa: BLE001
            p["t_lock_ui"] = None
            reasons.append(f"no phase trace: {type(e).__name__}: {e}"[:200])
        if f.get("errors", 1) != 0:
            reasons.append(f"{int(f['errors'])} errors" if "errors" in f else "errors not measured")
        if f.get("bits_checked", 0) < 127:
            reasons.append("fewer than 127 bits checked")
        p["pass"] = not reasons
        p["reason"] = "; ".join(reasons)
        pts.append(p)
    return pts


# ---- model results ----------------------------------------------------------------------------------------------
def read_result(name):
    p = MODEL / name / "result.json" if name != "char" else CHAR / "result.json"
    return json.loads(p.read_text()) if p.exists() else None


def train_point(rec, name):
    # a point not run (rec's error) may find an older run's result in its folder: not its own
    r = {} if rec.get("error") else (read_result(name) or {})
    p = dict(rec, result={k: v for k, v in r.items() if k not in ("rows",)})
    reasons = []
    if rec["rc"] != 0 or not r.get("ok"):
        reasons.append(r.get("error") or rec.get("error") or f"exit {rec['rc']}")
    else:
        lt = r["lock_time_us"]
        lt = float(lt) if not isinstance(lt, str) else float("inf")
        if not r["lock"] or r.get("unlocked_after"):
            reasons.append("not locked at the end" if not r["lock"] else "lock fell after it rose")
        if lt > 20:
            reasons.append("lock later than 20 us" if math.isfinite(lt) else "never locked")
        if r["errors"]:
            reasons.append(f"{r['errors']} errors")
        if r.get("boost_unmet"):
            reasons.append("boost_unmet")
        if r.get("band_fail"):
            reasons.append("band_fail")
    p["pass"] = not reasons
    p["reason"] = "; ".join(reasons)
    return p


def model_results(sweep, recs):
    pts = []
    for name, rec in recs.items():
        if name == "char":
            continue
        if sweep == "ppm" and name.startswith("ppm_"):
            pts.append(train_point(rec, name))
        elif sweep == "jtol" and name.startswith("jtol_"):
            r = read_result(name) or {}
            p = dict(rec, result=r)
            reasons = []
            if rec["rc"] != 0 or not r.get("ok"):
                reasons.append(r.get("error") or rec.get("error") or f"exit {rec['rc']}")
            elif abs(r["f_sj"] - JTOL_LIMIT[0]) < 1 and r["jtol_uipp"] < JTOL_LIMIT[1]:
                reasons.append(f"below the {JTOL_LIMIT[1]} UIpp stretch limit")
            p["pass"] = not reasons
            p["reason"] = "; ".join(reasons)
            pts.append(p)
    return pts


# ---- lanes at a corner or on a channel, and the channel sweep ---------------------------------------------------
def limit_rows():
    """The lane's rows of the locked limits that hold at every corner (those with no corner list)."""
    import tomllib
    spec = tomllib.loads(LIMITS.read_text()).get("spec", [])
    return [r for r in spec if r["figure"].startswith("lane.") and "corners" not in r]


def limit_text(row):
    return " and ".join(f"{'>=' if k == 'min' else '<='} {row[k]:g}" for k in ("min", "max") if k in row) \
        + f" {row.get('unit', '')}".rstrip()


def lane_result(rec, wd):
    """A transistor lane point: its figures, the limits' lane rows judged on them, and its verdict (exit 0 and the
    GATE_ROWS met)."""
    # a point not run (rec's error) may find an older run's output in its folder: not its own
    ran = not rec.get("error")
    out = (wd / "stdout.txt").read_text() if ran and (wd / "stdout.txt").exists() else ""
    err = (wd / "stderr.txt").read_text() if ran and (wd / "stderr.txt").exists() else ""
    f = figures(out)
    p = dict(rec, kind="lane", figures={n: f[n] for n in LANE_FIGS if n in f})
    rows, reasons = [], []
    if rec["rc"] != 0:
        # the last line that is not progress: the exception or lane.py's "not measured"
        tail = [l for l in err.strip().splitlines() if l.strip() and not l.startswith("#")][-1:] \
            or [rec.get("error", "")]
        reasons.append(f"exit {rec['rc']}: {tail[0][:200]}")
    for r in limit_rows():
        v = f.get(r["figure"].split(".", 1)[1])
        met = None if v is None else ("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"])
        rows.append(dict(name=r["name"], figure=r["figure"], limit=limit_text(r), value=v, met=met,
                         stretch=bool(r.get("stretch")), gate=r["name"] in GATE_ROWS))
        if r["name"] in GATE_ROWS and met is not True:
            reasons.append(f"{r['name']}: {r['figure']} not measured" if met is None else
                           f"{r['name']}: {v:g} against {limit_text(r)}")
    p["rows"] = rows
    p["pass"] = not reasons
    p["reason"] = "; ".join(reasons)
    return p


def not_run(name, why, **more):
    """A point this call did not run: listed, neither passed nor failed."""
    return {"name": name, "pass": None, "reason": why, **more}


def corners_results(recs, no_lane):
    pts = []
    for c in CROSS_CORNERS:
        rec = recs.get(f"corner_{c}")
        if rec is None:
            pts.append(not_run(f"corner_{c}", "left out by --no-lane" if no_lane else "not run by this call",
                               corner=c, kind="lane"))
        else:
            pts.append(lane_result(rec, BUILD / f"corner_{c}"))
    return pts


def dies_results(recs, no_lane):
    pts = []
    for c in DIE_CORNERS:
        for seed in DIE_SEEDS:
            name = f"die_{c}_s{seed}"
            rec = recs.get(name)
            if rec is None:
                pts.append(not_run(name, "left out by --no-lane" if no_lane else "not run by this call", corner=c,
                                   seed=seed, kind="lane"))
            else:
                pts.append(dict(lane_result(rec, BUILD / name), seed=seed))
    return pts


def chars_of(corners):
    """Each corner's characterisation: its parameters or its failure, and its record."""
    out = {}
    for c in corners:
        p, r = char_dir(c) / "result.json", char_dir(c) / "record.json"
        res = json.loads(p.read_text()) if p.exists() else {}
        rec = json.loads(r.read_text()) if r.exists() else {}
        out[c] = dict(folder=rel(char_dir(c)), ok=bool(res.get("ok")), params=res.get("params"),
                      error=res.get("error"), cpu_s=rec.get("cpu_s"), commit=rec.get("commit"),
                      dirty=rec.get("dirty"), started=rec.get("started"), command=rec.get("command"))
    return out


def channel_results(recs, corners, no_lane):
    """The channel sweep's points: the model's (kind train), the files' checks (touchstone) and the lanes."""
    pts = []
    for c in corners:
        for sc in CHAN_SCALES:
            for ppm in CHAN_PPMS:
                name = chan_name(c, sc, ppm)
                if name in recs:
                    pts.append(dict(train_point(recs[name], name), kind="train"))
    for sc in CHAN_TS_SCALES:
        name = f"chan_ts_{sc:g}x"
        if name in recs:
            p = CHANNEL / f"ts_{sc:g}x" / "result.json"
            rec = recs[name]
            r = json.loads(p.read_text()) if p.exists() and not rec.get("error") else {}
            q = dict(rec, kind="touchstone", scale=sc, result=r)
            q["pass"] = bool(rec["rc"] == 0 and r.get("ok"))
            q["reason"] = "" if q["pass"] else (r.get("error") or rec.get("error") or f"exit {rec['rc']}")
            pts.append(q)
    for sc in CHAN_LANE_SCALES:
        name = f"chan_lane_{sc:g}x"
        if name in recs:
            p = lane_result(recs[name], CHANNEL / f"lane_{sc:g}x")
            f = CHANNEL / f"lane_{sc:g}x" / ts_name(sc)
            p["scale"] = sc
            if f.exists():
                p["sha256"] = hashlib.sha256(f.read_bytes()).hexdigest()[:16]
            pts.append(p)
        else:
            pts.append(not_run(name, "left out by --no-lane" if no_lane else "not run by this call", corner=CORNER,
                               kind="lane", scale=sc))
    return pts


# ---- bathtub ----------------------------------------------------------------------------------------------------
def opening_scan(t, v, t0, ui, labels, phases=64):
    """Inner eye height at each sampling phase: for x_j = j ui/phases, min over ones minus max over zeros of
    v(t0 + k ui + x_j) (benches/measure.py's eye before its maximum is taken). Returns (x in UI, opening in V)."""
    k = np.arange(len(labels))
    starts = t0 + k * ui
    use = (starts - ui >= t[0]) & (starts + 2 * ui <= t[-1])
    lab = np.asarray(labels)[use]
    x = np.arange(phases) * ui / phases
    s = np.interp(starts[use][:, None] + x[None, :], t, v)
    return x / ui, s[lab == 1].min(axis=0) - s[lab == 0].max(axis=0)


def record_of(folder):
    """A run folder's record (the runner's record.json), or a stand-in saying there is none."""
    p = Path(folder) / "record.json"
    return json.loads(p.read_text()) if p.exists() else {"command": "(no record: run by hand)", "commit": "?"}


def q_func(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def bathtub_results():
    """(a) the transistor lane's equaliser-output opening against phase (phase_0), the model's beside it;
    (b) the model's dual-Dirac BER bathtub. Returns the section's figures (arrays for the plot included)."""
    import measure
    import lane
    import train
    out = {}
    # (a) transistors, phase_0
    wd = BUILD / "phase_0"
    rec = json.loads((wd / "record.json").read_text()) if (wd / "record.json").exists() else None
    if rec is None or not (wd / "lane.raw").exists():
        out["lane_error"] = "phase_0 has no finished run (lane.raw)"
    else:
        tr = lane_trace(wd)
        t, r = tr["t"], tr["r"]
        veq = r["v(xlane.fop)"] - r["v(xlane.fon)"]
        tx = measure.prbs7(127 * 4)
        k_lo, k_hi = SETTLE_UI, SETTLE_UI + lane.CHECK_BITS
        delays = np.arange(tr["t_chan"] - 2 * UI, tr["t_chan"] + 4 * UI, UI / 64)
        e = measure.eye_search(t, veq, tr["t_launch"] + k_lo * UI, UI, tx[k_lo:k_hi], delays)
        # centre the scan on the best phase: fold from half a UI before it
        x, op = opening_scan(t, veq, e.t0 + e.phase - UI / 2, UI, tx[k_lo:k_hi])
        out["lane"] = dict(run=rec, x=list(x - 0.5), opening_mv=list(op * 1e3), height_mv=e.height * 1e3,
                           width_ui=e.width, open_ui=float(np.mean(op > 0)),
                           over_60mv_ui=float(np.mean(op > 0.060)))
    # the model: the 0 ppm training run's eye dump (equaliser and limiter outputs, d samples)
    name = "ppm_+0"
    res = read_result(name)
    if res is None or not res.get("ok") or not (ROOT / res["eye_file"]).exists():
        out["model_error"] = f"{name} has no finished run with an eye dump"
        return out
    eye_path = ROOT / res["eye_file"]
    t, vffe, vla, _, bits = train.read_eye_dump(eye_path)
    ts = np.array([b[1] for b in bits])
    lab = np.array([b[2] for b in bits])
    d0 = train.peak_delay(CHAR / "model_params.txt") - UI / 2
    best = None
    for dd in d0 + np.arange(-32, 33) * UI / 32:
        x, op = opening_scan(t, vffe, ts[0] + dd, UI, lab)
        if best is None or op.max() > best[2].max():
            best = (dd, x, op)
    dd, x, op = best
    j = int(np.argmax(op))
    x, op = opening_scan(t, vffe, ts[0] + dd + x[j] * UI - UI / 2, UI, lab)
    out["model_eye"] = dict(run=record_of(MODEL / name), x=list(x - 0.5), opening_mv=list(op * 1e3),
                            height_mv=float(op.max() * 1e3), open_ui=float(np.mean(op > 0)))
    # (b) dual-Dirac from the limiter output's crossings against the transmit clock
    i = np.nonzero(np.sign(vla[1:]) != np.sign(vla[:-1]))[0]
    tc = t[i] + (0 - vla[i]) * (t[i + 1] - t[i]) / (vla[i + 1] - vla[i])
    slope = float(np.median(np.abs(vla[i + 1] - vla[i]) / (t[i + 1] - t[i])))
    phc = ((tc - ts[0]) / UI) % 1.0
    cm = float(np.angle(np.mean(np.exp(2j * np.pi * phc))) / (2 * np.pi))
    dev = (phc - cm + 0.5) % 1.0 - 0.5
    dj = float(np.ptp(dev))
    sigma = math.hypot(train.JTOL_RJ_UI, train.JTOL_NOISE_V / slope / UI)
    xs = np.linspace(0, 1, 201)                 # sampling phase from the mean crossing, UI
    xl, xr = dev.max(), 1 + dev.min()          # the eye's edges inside the crossings' spread
    ber = np.array([RHO_PRBS7 / 2 * (q_func((xx - xl) / sigma) + q_func((xr - xx) / sigma)) for xx in xs])
    open12 = float(np.mean(ber <= 1e-12))
    # the d samplers' phase after lock (where the CDR sits) against the same mean crossing
    _, _, samp = train.read_margin_dump(eye_path)
    sph = ((samp - ts[0]) / UI - cm) % 1.0
    samp_ph = float(np.angle(np.mean(np.exp(2j * np.pi * sph))) / (2 * np.pi)) % 1.0
    ber_at = RHO_PRBS7 / 2 * (q_func((samp_ph - xl) / sigma) + q_func((xr - samp_ph) / sigma))
    out["model_bathtub"] = dict(run=record_of(MODEL / name), x=list(xs), ber=[float(b) for b in ber],
                                dj_ui=dj, sigma_ui=sigma, rj_ui=train.JTOL_RJ_UI, noise_mv=train.JTOL_NOISE_V * 1e3,
                                slope_v_per_ui=slope * UI, crossings=int(len(tc)), open_1e12_ui=open12,
                                sampler_phase_ui=samp_ph, ber_at_sampler=float(ber_at), xl=float(xl), xr=float(xr))
    return out


# ---- plots ------------------------------------------------------------------------------------------------------
def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "lines.linewidth": 0.9})
    return plt


def _save(fig, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    fig.clf()
    return rel(path)


def plot_phases(pts, tag):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    cmap = plt.get_cmap("viridis")
    for p in pts:
        tr = p.get("trace")
        if not tr:
            continue
        x = np.array(tr["x"])
        w = np.array([np.nan if v is None else v for v in tr["word"]])
        k = x > -2
        c = cmap(p["offset_ui"])
        lab = f"{p['offset_ui'] * 8:.0f}/8 UI: " + (f"lock {p['t_lock_ui']:.0f} UI" if p.get("t_lock_ui") is not None
                                                     else "no lock") + f", {p['figures'].get('errors', '?'):g} err" \
            if isinstance(p["figures"].get("errors"), (int, float)) else f"{p['offset_ui'] * 8:.0f}/8 UI"
        dv = np.array(tr["dev"])
        dv[1:][np.abs(np.diff(dv)) > 0.5] = np.nan     # no line across the +-1/2 UI wrap
        ax.plot(x[k], dv[k], color=c, lw=0.4, alpha=0.45)
        ax.plot(x[k], w[k], color=c, lw=1.1, label=lab)
    ax.axhspan(-LOCK_BAND_UI, LOCK_BAND_UI, color="0.85", zorder=0)
    ax.axvline(SETTLE_UI, color="k", ls="--", lw=0.7)
    ax.text(SETTLE_UI + 1, -0.47, "checked bits from here", fontsize=6)
    ax.set_xlabel("UI from the first data at the pad")
    ax.set_ylabel("ck0 phase error from lock (UI)")
    ax.set_ylim(-0.5, 0.5)
    ax.legend(fontsize=5.5, ncol=2, loc="lower right")
    ax.set_title(f"transistor lane, tt, 8 start phases: ck0 phase error (thin: each edge; thick: word mean) [{tag}]")
    return _save(fig, "sweep_phases.png")


def plot_ppm(pts, tag):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.6, 3.0))
    for p in pts:
        r = p["result"]
        lt = r.get("lock_time_us")
        ok = isinstance(lt, (int, float)) and math.isfinite(lt)
        y = lt if ok else 26.0
        ax.plot(r.get("ppm", float(p["name"].split("_")[1])), y, "o" if p["pass"] else "x",
                color="tab:blue" if p["pass"] else "tab:red", ms=5)
    ax.axhline(20, color="k", ls="--", lw=0.7)
    ax.text(-300, 20.3, "limit 20 us", fontsize=6)
    ax.set_xlabel("TX frequency offset (ppm)")
    ax.set_ylabel("reset to lock (us)")
    ax.set_ylim(0, 27)
    ax.set_title(f"model, tt: lock time over frequency offset (x: failed point, plotted at 26 us) [{tag}]")
    return _save(fig, "sweep_ppm.png")


def plot_channel(pts, tag):
    plt = _plt()
    fig, axs = plt.subplots(1, 2, figsize=(7.0, 3.0))
    colours = dict(zip(CHAN_CORNERS, ("tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown")))
    for k, c in enumerate(CHAN_CORNERS):
        # codes are whole numbers: each corner's drawn a little apart so that equal codes stay visible
        lift = {"boost": (k - (len(CHAN_CORNERS) - 1) / 2) * 0.07, "eye_height_mv": 0.0}
        for ppm, ls in zip(CHAN_PPMS, ("-", "--")):
            mine = sorted((p for p in pts if p.get("kind") == "train" and p.get("corner") == c
                           and p["result"].get("ppm") == ppm and "scale" in p["result"]),
                          key=lambda q: q["result"]["scale"])
            if not mine:
                continue
            x = [p["result"]["scale"] for p in mine]
            for ax, key in zip(axs, ("boost", "eye_height_mv")):
                y = [p["result"].get(key, np.nan) for p in mine]
                y = [v + lift[key] if isinstance(v, (int, float)) else np.nan for v in y]
                ax.plot(x, y, ls, color=colours[c], lw=0.9, label=f"{c}, {ppm:+g} ppm" if ax is axs[0] else None)
                for xx, yy, p in zip(x, y, mine):
                    ax.plot(xx, yy, "o" if p["pass"] else "x", color=colours[c], ms=4 if p["pass"] else 6,
                            mfc=colours[c] if ppm > 0 else "none")
    lanes = [p for p in pts if p.get("kind") == "lane" and p.get("figures")]
    for ax, key in zip(axs, ("boost_code", "eye_height_mv")):
        xs = [p["scale"] for p in lanes if key in p["figures"]]
        ys = [p["figures"][key] for p in lanes if key in p["figures"]]
        if xs:
            ax.plot(xs, ys, "*", color="k", ms=9, label="transistor lane, tt" if ax is axs[0] else None)
    axs[1].set_ylim(bottom=0)
    axs[1].axhline(60, color="k", ls=":", lw=0.7)
    axs[1].text(0.5, 62, "eye_height limit 60 mVppd (transistors)", fontsize=5.5)
    axs[0].set_ylim(-0.3, 7.3)
    axs[0].set_ylabel("trained boost code (corners drawn 0.07 apart)")
    axs[1].set_ylabel("eye height at the ffe output (mV)")
    for ax in axs:
        ax.set_xlabel("trace length / specification's")
        ax.set_xticks(CHAN_SCALES)
        ax.axvline(1.0, color="0.8", lw=0.6, zorder=0)
    axs[0].legend(fontsize=5, ncol=2, loc="upper left")
    fig.suptitle(f"channel length: the model (line: +200 ppm, dashed: -200 ppm; x: failed), "
                 f"transistor lane at tt (star) [{tag}]", fontsize=7)
    return _save(fig, "sweep_channel.png")


def plot_jtol(pts, tag):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.0, 3.2))
    fs, js, bd = [], [], []
    for p in pts:
        r = p["result"]
        if not r.get("ok"):
            continue
        fs.append(r["f_sj"])
        js.append(r["jtol_uipp"])
        bd.append(r["bound"])
    o = np.argsort(fs)
    fs, js, bd = np.array(fs)[o], np.array(js)[o], np.array(bd)[o]
    if len(fs):
        ax.loglog(fs, np.maximum(js, 1e-2), "-o", color="tab:blue", ms=4, label="model, largest amplitude passed")
        if bd.any():
            ax.plot(fs[bd], js[bd], "^", color="tab:orange", ms=6, label="every amplitude passed (lower bound)")
    ax.plot([JTOL_LIMIT[0]], [JTOL_LIMIT[1]], "*", color="k", ms=9, label="stretch limit 0.3 UIpp at 1 MHz")
    ax.set_xlabel("sinusoidal jitter frequency (Hz)")
    ax.set_ylabel("tolerated SJ (UIpp), BER 1e-12")
    ax.grid(which="both", alpha=0.3)
    ax.legend(fontsize=6)
    rj = next((p["result"]["rj_ui"] for p in pts if p["result"].get("ok")), None)
    nz = next((p["result"]["noise_mv"] for p in pts if p["result"].get("ok")), None)
    ax.set_title(f"model, tt, +{JTOL_PPM:g} ppm; RJ {rj} UI rms, noise {nz} mV rms assumed [{tag}]")
    return _save(fig, "sweep_jtol.png")


def plot_bathtub(b, tag):
    plt = _plt()
    fig, axs = plt.subplots(1, 2, figsize=(7.0, 2.9))
    if "lane" in b:
        axs[0].plot(b["lane"]["x"], b["lane"]["opening_mv"], color="tab:blue", label="transistors (phase_0 lane)")
    if "model_eye" in b:
        axs[0].plot(b["model_eye"]["x"], b["model_eye"]["opening_mv"], color="tab:green", ls="--",
                    label="model (0 ppm training run)")
    axs[0].axhline(60, color="k", ls=":", lw=0.7)
    axs[0].axhline(0, color="k", lw=0.5)
    axs[0].set_xlabel("sampling phase from the best (UI)")
    axs[0].set_ylabel("inner eye height (mV)")
    axs[0].set_title("(a) equaliser output: eye height against phase", fontsize=7)
    axs[0].legend(fontsize=6)
    if "model_bathtub" in b:
        m = b["model_bathtub"]
        axs[1].semilogy(m["x"], np.maximum(m["ber"], 1e-30), color="tab:green")
        axs[1].axhline(1e-12, color="k", ls=":", lw=0.7)
        axs[1].axvline(m["sampler_phase_ui"], color="tab:purple", lw=0.7, label="samplers after lock")
        axs[1].set_ylim(1e-18, 1)
        axs[1].legend(fontsize=6)
        axs[1].set_title(f"(b) model, dual-Dirac: DJ {m['dj_ui']:.3f} UI, sigma {m['sigma_ui']:.4f} UI", fontsize=7)
    axs[1].set_xlabel("sampling phase from the mean crossing (UI)")
    axs[1].set_ylabel("BER")
    fig.suptitle(f"tt bathtub and margin scan [{tag}]", fontsize=7)
    return _save(fig, "sweep_bathtub.png")


# ---- the record and the page ------------------------------------------------------------------------------------
def commits_of(pts):
    cs = sorted({p["commit"] + (" (modified: " + ", ".join(p["dirty"]) + ")" if p.get("dirty") else "")
                 for p in pts if p.get("commit")})
    return "; ".join(cs) if cs else "none"


def tag_of(pts):
    """The commits a plot's points ran on, for its title."""
    cs = sorted({p["commit"][:7] + ("+mod" if p.get("dirty") else "") for p in pts if p.get("commit")})
    return "commit " + ", ".join(cs) if cs else "no point"


def launched(pts):
    """Which call ran the points and when (a point reused by --reuse keeps its first call's)."""
    by = sorted({p["launched_by"] for p in pts if p.get("launched_by")})
    return (f"run by `{'`, `'.join(by)}` and " if by else "") + span_of(pts)


def span_of(pts):
    """When the points ran: the first and last start time of their records."""
    st = sorted(p["started"] for p in pts if p.get("started"))
    return f"started {st[0]} to {st[-1]}" if st else "never started"


def fmt(v, f="{:.3f}"):
    if v is None:
        return "-"
    if isinstance(v, str):
        return v
    if isinstance(v, bool):
        return str(int(v))
    if isinstance(v, float) and math.isnan(v):
        return "n/a"
    if isinstance(v, float) and not math.isfinite(v):
        return "inf"
    if isinstance(v, float) and v.is_integer() and f == "{:g}":
        return f"{int(v)}"
    return f.format(v)


def verdict(p):
    if p["pass"] is None:
        return "not run: " + p["reason"]
    return "pass" if p["pass"] else "**FAIL**: " + p["reason"].replace("|", "/").replace("\n", " ")[:300]


def section_phases(res):
    pts = res["points"]
    L = ["## 1. Transistor lane from 8 start phases (tt)", "",
         f"Written by `{res['command']}` ({res['ran']}) from points {launched(pts)}, corner tt, commit "
         f"{commits_of(pts)}. Each point: "
         "`CORNER=tt START_PHASE_UI=<offset> SIGNOFF_DIR=build/sweeps/phase_<k> python3 benches/lane.py` "
         "(the cells from cells/, the equaliser's schematic; codes from the model's training in the same run).",
         "",
         f"Time to lock: the first ck0 edge after the first data at the pad (the first bit's pulse peak) from which "
         f"the word mean ({LOCK_WORD_EDGES} ck0 edges, 10 UI) of ck0's phase error stays within "
         f"+-{LOCK_BAND_UI} UI of its lock value (the circular mean over the run's last {LOCK_TAIL_UI} UI) to the "
         f"end of the run, in UI from that first data. Pass: 0 errors in >= 127 checked bits and locked within "
         f"the {SETTLE_UI} UI settling (the lane's; the architecture's CDR budget is <= 34 UI from 0.25 UI and "
         "<= 65 UI from 0.5 UI).", "",
         "Columns: the offset asked for; the first ck0 edge's phase error after the first data (signed, against "
         "the bit centre: half a UI from the limiter output's mean crossing, as lane.py) and lane.py's "
         "start_phase_ui (the largest magnitude over the first 4 UI); the time "
         "to lock; lane.py's lock_phase_ui (over the checked bits) and the phase error's peak-to-peak over the "
         "checked bits; the "
         "lane's bits checked, errors and equaliser eye; the run's CPU seconds (lane.py's own cpu_s).", "",
         "| offset (UI) | start phase (UI) | start_phase_ui | time to lock (UI) | lock phase (UI) | locked pp (UI) | "
         "bits checked | errors | eye (mV / UI) | CPU-s | verdict |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in pts:
        f = p["figures"]
        L.append(f"| {p['offset_ui']:.3f} | {fmt(p.get('start_ph_ui'), '{:+.3f}')} | {fmt(f.get('start_phase_ui'))} | "
                 f"{fmt(p.get('t_lock_ui'), '{:.1f}')} | "
                 f"{fmt(f.get('lock_phase_ui'))} | {fmt(p.get('pp_locked_ui'))} | {fmt(f.get('bits_checked'), '{:g}')}"
                 f" | {fmt(f.get('errors'), '{:g}')} | {fmt(f.get('eye_height_mv'), '{:.1f}')} / "
                 f"{fmt(f.get('eye_width_ui'))} | {fmt(f.get('cpu_s', p.get('cpu_s')), '{:.0f}')} | {verdict(p)} |")
    L += ["", f"![phase error traces]({res['plot']})", ""]
    return L


def section_ppm(res):
    pts = res["points"]
    L = ["## 2a. Model: lock time over frequency offset (tt)", "",
         f"Written by `{res['command']}` ({res['ran']}) from points {launched(pts)}, corner tt, commit "
         f"{commits_of(pts)}. "
         "Parameters: characterised "
         f"afresh in this run (model/characterise.py at tt into build/sweeps/model/char, {res.get('char', '')}). "
         "Each point: train.train(wd, params, ppm) from reset (`python3 benches/sweeps.py --point train --ppm X`). "
         "Pass: locked and held, lock within 20 us, no error after lock.", "",
         "| ppm | lock (us) | errors / bits | band | boost | icode | trim | flags | eye (mV / UI) | CPU-s | verdict |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in sorted(pts, key=lambda q: q["result"].get("ppm", 0)):
        r = p["result"]
        L.append(f"| {fmt(r.get('ppm'), '{:+g}')} | {fmt(r.get('lock_time_us'), '{:.2f}')} | "
                 f"{fmt(r.get('errors'), '{:g}')} / {fmt(r.get('bits'), '{:g}')} | {fmt(r.get('band'), '{:g}')} | "
                 f"{fmt(r.get('boost'), '{:g}')} | {fmt(r.get('icode'), '{:g}')} | {fmt(r.get('trim'), '{:g}')} | "
                 f"{fmt(r.get('flags'), '{:g}')} | {fmt(r.get('eye_height_mv'), '{:.1f}')} / "
                 f"{fmt(r.get('eye_width_ui'))} | {fmt(p.get('cpu_s'), '{:.0f}')} | {verdict(p)} |")
    seqs = {json.dumps(p["result"].get("states_us")) for p in pts if p["result"].get("states_us")}
    if len(seqs) == 1:
        sq = json.loads(seqs.pop())
        L += ["", "The sequencer entered its states at the same times at every point (state code at us from reset: "
              + ", ".join(f"{a} at {b:g}" for a, b in sq) + "; fogrx_seq's S_START .. S_LOCK): each state ends "
              "on its own fixed window, so the reset-to-lock time does not move with the offset while the lane "
              "locks; the offset shows in the trained icode."]
    L += ["", f"![lock time over ppm]({res['plot']})", ""]
    return L


def lane_rows_text(p):
    """The non-gating rows a lane point missed (or could not show), for its table."""
    out = []
    for r in p.get("rows", []):
        # a run that stopped leaves most figures unmeasured: its verdict says why, once
        if r["gate"] or r["met"] is True or (r["value"] is None and p.get("rc") != 0):
            continue
        v = "not measured" if r["value"] is None else f"{r['value']:g}"
        out.append(f"{r['name']}{' (stretch)' if r['stretch'] else ''} {v} against {r['limit']}")
    return "; ".join(out) if out else ("none" if p.get("rows") else "-")


def lane_table(pts, first, head):
    """Rows of a lane table: first(p) gives the leading cell."""
    L = [f"| {head} | bits checked | errors | eye (mV / UI) | boost / band / icode / trim | model lock (us) | "
         "latency (UI) | f_residual (%) | CPU-s | other rows missed (recorded) | verdict |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in pts:
        f = p.get("figures", {})
        codes = " / ".join(fmt(f.get(k), "{:g}") for k in ("boost_code", "band", "icode", "trim"))
        if f.get("codes_trained") == 0:
            codes += " (stand-in)"
        L.append(f"| {first(p)} | {fmt(f.get('bits_checked'), '{:g}')} | {fmt(f.get('errors'), '{:g}')} | "
                 f"{fmt(f.get('eye_height_mv'), '{:.1f}')} / {fmt(f.get('eye_width_ui'))} | {codes} | "
                 f"{fmt(f.get('train_lock_time_us'), '{:.2f}')} | {fmt(f.get('latency_ui'), '{:.2f}')} | "
                 f"{fmt(f.get('f_residual_pct'), '{:+.3f}')} | {fmt(f.get('cpu_s', p.get('cpu_s')), '{:.0f}')} | "
                 f"{lane_rows_text(p)} | {verdict(p)} |")
    return L


def rows_applied():
    rows = limit_rows()
    gate = ", ".join(f"{r['name']} ({r['figure']} {limit_text(r)})" for r in rows if r["name"] in GATE_ROWS)
    other = ", ".join(f"{r['name']} ({r['figure']} {limit_text(r)}{', stretch' if r.get('stretch') else ''})"
                      for r in rows if r["name"] not in GATE_ROWS)
    return gate, other


def section_channel(res):
    pts = res["points"]
    ran = [p for p in pts if p["pass"] is not None]
    corners = res.get("corners", CHAN_CORNERS)
    left = [c for c in CHAN_CORNERS if c not in corners]
    L = ["## 2b. Channel length: the model at five corners, the transistor lane at the ends (tt)", "",
         f"Written by `{res['command']}` ({res['ran']}) from points {launched(ran)}, corners "
         f"{', '.join(corners)}, commit {commits_of(ran)}."]
    gaps = ([f"the model at {', '.join(left)}"] if left else []) \
        + [f"{p['name']} ({p['reason']})" for p in pts if p["pass"] is None]
    if gaps:
        L += ["", "**Incomplete**: not run by this call: " + "; ".join(gaps) + "."]

    # the characterisations
    L += ["", "Parameters: characterised afresh at each corner in its own folder (`CORNER=<corner> python3 "
          "benches/sweeps.py --point char --wd <folder>`, model/characterise.py on the stripline, then the "
          "logic-around-model binary built there).", "",
          "| corner | folder | CPU-s | result |", "|---|---|---|---|"]
    for c, ch in res.get("chars", {}).items():
        why = str(ch.get("error") or "no result").replace("|", "/")[:300]
        L.append(f"| {c} | {ch['folder']} | {fmt(ch.get('cpu_s'), '{:.0f}')} | "
                 + (f"params {ch['params']}" if ch["ok"] else f"**FAIL**: {why}") + " |")

    # the model's training over length
    L += ["", "The model: the characterised pulse (chan_fir.txt) refiltered by model/budget.py's "
          "h_bench(length_scale=s) / h_bench(1), the three traces scaled, the connectors, pads, termination and the "
          "ffe's input load kept. The ratio is the budget's, with its ideal 50 ohm termination, so the receiver's own "
          "input enters once, through the characterised pulse (an approximation that holds while that input stays "
          "near 50 ohm). Each point: `CORNER=<corner> python3 benches/sweeps.py --point train --ppm X --scale s` "
          "(with `--char <folder>` away from tt). Pass as 2a, and no boost_unmet.", "",
          "| corner | length | loss at 625 MHz (dB) | boost needed (dB) | ppm | lock (us) | boost code | boost_unmet | "
          "flags | errors / bits | eye (mV / UI) | CPU-s | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    order = {c: k for k, c in enumerate(CHAN_CORNERS)}
    for p in sorted((q for q in pts if q.get("kind") == "train"),
                    key=lambda q: (order.get(q.get("corner"), 9), q["result"].get("scale", 0),
                                   -q["result"].get("ppm", 0))):
        r = p["result"]
        flags = f"0x{r['flags']:04x}" if isinstance(r.get("flags"), int) else fmt(r.get("flags"), "{:g}")
        L.append(f"| {p.get('corner', '?')} | {fmt(r.get('scale'), '{:g}')}x | {fmt(r.get('loss_db'), '{:.2f}')} | "
                 f"{fmt(r.get('boost_needed_db'), '{:.2f}')} | {fmt(r.get('ppm'), '{:+g}')} | "
                 f"{fmt(r.get('lock_time_us'), '{:.2f}')} | {fmt(r.get('boost'), '{:g}')} | "
                 f"{fmt(r.get('boost_unmet'), '{:g}')} | {flags} | "
                 f"{fmt(r.get('errors'), '{:g}')} / {fmt(r.get('bits'), '{:g}')}"
                 f" | {fmt(r.get('eye_height_mv'), '{:.1f}')} / {fmt(r.get('eye_width_ui'))} | "
                 f"{fmt(p.get('cpu_s'), '{:.0f}')} | {verdict(p)} |")

    # the Touchstone files
    L += ["", "The scaled stripline as a Touchstone file: model/budget.py's channel_network(f, length_scale) on "
          "10 MHz to 10 GHz in 10 MHz steps, written with scikit-rf as a differential 2-port at 100 ohm (one side's "
          "S, the pair being uncoupled), then read back as a user's channel (FOGRX_CHANNEL): budget.py's fit into "
          "the point's folder and its ngspice pulse check against the FFT of the file's S21 (limits 3 % on the "
          "peak, 20 ps on its time, 5 % of the peak over the whole pulse). Each point: `CORNER=tt python3 "
          f"benches/sweeps.py --point touchstone --scale s`. Pass: the pulse check, |S21| at 625 MHz within "
          f"{TS_LOSS_TOL:g} dB of the stripline's, the fit within {TS_FIT_TOL:g} of the stripline's S21 from "
          f"{TS_BAND[0] / 1e6:g} MHz to {TS_BAND[1] / 1e9:g} GHz, and at 1.0x the fit's ngspice pulse within "
          f"{TS_PULSE_TOL * 100:g} % of the peak of model/channel.spice's (the limits of tests/test_channel.py).", "",
          "| length | file (sha256) | loss at 625 MHz, file / stripline (dB) | fit: poles, delay (ns) | "
          "max abs(fit - file) | max abs(fit - stripline) | pulse check: peak, time, whole pulse | CPU-s | verdict |",
          "|---|---|---|---|---|---|---|---|---|"]
    ts = sorted((q for q in pts if q.get("kind") == "touchstone"), key=lambda q: q["scale"])
    for p in ts:
        r = p["result"]
        L.append(f"| {p['scale']:g}x | {r.get('file', '-')} ({r.get('sha256', '-')}) | "
                 f"{fmt(r.get('loss_db'), '{:.4f}')} / {fmt(r.get('loss_strip_db'), '{:.4f}')} | "
                 f"{fmt(r.get('fit_poles'), '{:g}')}, {fmt(r.get('fit_delay_ns'), '{:.3f}')} | "
                 f"{fmt(r.get('fit_err'), '{:.1e}')} | {fmt(r.get('fit_vs_strip'), '{:.1e}')} | "
                 f"{fmt(r.get('check_peak_pct'), '{:+.2f}')} %, {fmt(r.get('check_time_ps'), '{:+.1f}')} ps, "
                 f"{fmt(r.get('check_pulse_pct'), '{:.2f}')} % | {fmt(p.get('cpu_s'), '{:.0f}')} | {verdict(p)} |")
    one = next((p["result"] for p in ts if p["scale"] == 1.0 and "fit_vs_stripline_pulse_pct" in p["result"]), None)
    if one:
        L += ["", f"At 1.0x the file reproduces the stripline's own fit: in ngspice the pulse of its fit lies within "
              f"**{one['fit_vs_stripline_pulse_pct']:.3f} %** of the peak ({one['stripline_peak_mv']:.2f} mV) of "
              f"model/channel.spice's, to 16 UI past the peak; model/channel.spice itself against the FFT of the "
              f"file's S21 reads {one['stripline_check_peak_pct']:+.2f} % on the peak, "
              f"{one['stripline_check_time_ps']:+.1f} ps, {one['stripline_check_pulse_pct']:.2f} % over the pulse; "
              f"budget.py's pulse-peak delay (pads, TX and termination included) is "
              f"{one['pulse_peak_delay_ps']:.2f} ps on the file, "
              f"{one['pulse_peak_delay_ps'] - one['pulse_peak_delay_strip_ps']:+.3f} ps from the stripline's."]

    # the transistor lanes on the files
    gate, other = rows_applied()
    L += ["", "The transistor lane at tt on the 0.5x and 1.3x files: `CORNER=tt python3 benches/sweeps.py --point "
          "lane --scale s --wd build/sweeps/channel/lane_<s>x` writes the file into that folder and runs "
          "benches/lane.py's Lane there with FOGRX_CHANNEL on it, as `make lane CHANNEL=<file>` does (its own "
          "characterisation and training on the file's fit, then the lane). Each needs its file's check above to "
          f"pass. Pass: exit 0 and {gate}; recorded beside the verdict, from signoff/fogrx.limits.toml: {other}.", ""]
    L += lane_table([q for q in pts if q.get("kind") == "lane"],
                    lambda q: f"{q['scale']:g}x" + (f" ({q['sha256']})" if q.get("sha256") else ""),
                    "length (file sha256)")
    L += ["", f"![channel sweep]({res['plot']})", ""]
    return L


def section_corners(res):
    import spice
    pts = res["points"]
    ran = [p for p in pts if p["pass"] is not None]
    gate, other = rows_applied()

    def what(c):
        proc, v, t, r, cap = spice.CORNERS[c]
        return f"{c} ({proc}, {v:g} V, {t:g} C, resistors {r}, capacitors {cap})"
    L = ["## 4. Transistor lane at the crossings that are not locked", "",
         f"Written by `{res['command']}` ({res['ran']}) from points {launched(ran)}, commit {commits_of(ran)}. "
         f"Corners (benches/spice.py CORNERS): {', '.join(what(c) for c in CROSS_CORNERS)}. Each point: "
         "`CORNER=<corner> SIGNOFF_DIR=build/sweeps/corner_<corner> python3 benches/lane.py` (its own "
         "characterisation and training at that corner, then the lane on the codes found). "
         f"Pass: exit 0 and {gate}; recorded beside the verdict, from signoff/fogrx.limits.toml: {other}.", ""]
    L += lane_table(pts, lambda q: q.get("corner", "?"), "corner")
    L.append("")
    return L


def section_jtol(res):
    pts = res["points"]
    ok = [p for p in pts if p["result"].get("ok")]
    rj = ok[0]["result"]["rj_ui"] if ok else "?"
    nz = ok[0]["result"]["noise_mv"] if ok else "?"
    L = ["## 2c. Model: jitter tolerance curve (tt)", "",
         f"Written by `{res['command']}` ({res['ran']}) from points {launched(pts)}, corner tt, commit "
         f"{commits_of(pts)}. "
         "Each point: train.jtol(wd, "
         f"params, +{JTOL_PPM:g} ppm, f_sj) (`python3 benches/sweeps.py --point jtol --fsj F`): the logic trains "
         "with no jitter, then the TX's sinusoidal jitter steps up through the amplitudes (train.JTOL_AMPS, then "
         + ", ".join(f"{a:g}" for a in JTOL_MORE) + " UIpp); an amplitude passes with lock held, no PRBS error "
         f"and every d sample's timing margin >= 7.03 sigma (BER 1e-12), sigma from the assumed random jitter "
         f"**{rj} UI rms** and noise **{nz} mV rms** at the samplers' input (train.JTOL_RJ_UI, JTOL_NOISE_V). "
         "Tolerance = the largest amplitude passed before the first that fails. Limit: the 0.3 UIpp stretch row at "
         "1 MHz only; no mask is drawn (the 1000BASE-KX mask is not quoted here from memory).", "",
         "| f_sj (MHz) | tolerated (UIpp) | first failing amplitude (UIpp): why | CPU-s | verdict |",
         "|---|---|---|---|---|"]
    for p in sorted(pts, key=lambda q: q["result"].get("f_sj", 0)):
        r = p["result"]
        why = "-"
        if r.get("ok"):
            bad = [w for w in r["rows"] if not w["ok"]]
            if bad:
                w = bad[0]
                m = w["margin_min_ui"]
                if isinstance(m, float) and math.isnan(m):
                    why = f"{w['amp_uipp']:g}: lock lost before the end of its step (no margin measured)"
                else:
                    why = (f"{w['amp_uipp']:g}: margin {fmt(m)} UI against 7.03 x {fmt(w['sigma_ui'], '{:.4f}')} "
                           f"UI, {w['errors']} errors" + ("" if w.get("lock_held", True) else ", lock lost"))
            else:
                why = "none failed: a lower bound"
        L.append(f"| {fmt(r.get('f_sj', 0) / 1e6, '{:g}')} | {fmt(r.get('jtol_uipp'), '{:g}')}"
                 f"{'+' if r.get('bound') else ''} | {why} | {fmt(p.get('cpu_s'), '{:.0f}')} | {verdict(p)} |")
    L += ["", f"![jitter tolerance]({res['plot']})", ""]
    return L


def section_bathtub(res):
    b = res["figures"]
    L = ["## 3. Bathtub and margin scan (tt)", "",
         f"Written by `{res['command']}` ({res['ran']}), corner tt, from the runs named below. Figures only "
         "(no limit is judged here).", ""]
    if "lane" in b:
        a = b["lane"]
        L += [f"(a) **Transistors**: the equaliser output (xlane.fop - xlane.fon) of phase_0 "
              f"(`{a['run']['command']}`, commit {commits_of([a['run']])}, started "
              f"{a['run'].get('started', '?')}), its 127 checked bits folded on the "
              f"transmit clock, inner height (lowest one - highest zero) every UI/64 across the UI: best "
              f"{a['height_mv']:.1f} mV, width at 0 V {a['width_ui']:.3f} UI (lane.py's eye), open (> 0) over "
              f"{a['open_ui']:.3f} UI and above 60 mV over {a['over_60mv_ui']:.3f} UI."]
    else:
        L += [f"(a) transistors: **not measured**: {b.get('lane_error')}"]
    if "model_eye" in b:
        m = b["model_eye"]
        L += ["", f"The **model**'s equaliser output beside it (the 0 ppm training run's last 200 UI, "
              f"`{m['run']['command']}`, commit {commits_of([m['run']])}, started "
              f"{m['run'].get('started', '?')}): best {m['height_mv']:.1f} mV, open over "
              f"{m['open_ui']:.3f} UI."]
    if "model_bathtub" in b:
        m = b["model_bathtub"]
        L += ["", f"(b) **Model BER bathtub, dual-Dirac** (same run): the limiter output's {m['crossings']} "
              f"crossings against the transmit clock spread over DJ = {m['dj_ui']:.4f} UI peak to peak (taken as "
              f"the dual-Dirac DJ, an upper bound); sigma = {m['sigma_ui']:.4f} UI from the assumed "
              f"{m['rj_ui']} UI rms random jitter and {m['noise_mv']:g} mV rms noise over the crossing slope "
              f"{m['slope_v_per_ui'] * 1e3:.1f} mV/UI; transition density 64/127. Eye open at BER <= 1e-12 over "
              f"{m['open_1e12_ui']:.3f} UI; the d samplers sit at {m['sampler_phase_ui']:.3f} UI after the mean "
              f"crossing, where the estimate is "
              + (f"{m['ber_at_sampler']:.1e}." if m["ber_at_sampler"] >= 1e-30 else "below 1e-30.")]
    elif "model_error" in b:
        L += ["", f"(b) model bathtub: **not measured**: {b['model_error']}"]
    L += ["", f"![bathtub]({res['plot']})", ""]
    return L


def section_dies(res):
    pts = res["points"]
    ran = [p for p in pts if p["pass"] is not None]
    gate, other = rows_applied()
    L = ["## 5. Transistor lane on dies with the kit's mismatch (tt and ss, three seeds each)", "",
         f"Written by `{res['command']}` ({res['ran']}) from points {launched(ran)}, commit {commits_of(ran)}. "
         "Each point: `CORNER=<corner> MISMATCH_SEED=<seed> SIGNOFF_DIR=build/sweeps/die_<corner>_s<seed> python3 "
         "benches/lane.py`: the kit's mismatch on at that seed in every deck of the die, each deck with the front end "
         "first as the lane orders it, so every search meets the lane's own draws; boost and trim from benches/"
         "pdet.py's searches on the die's transistors (the first code deciding 1 is held), band and icode from the "
         "band bisection and icode interpolation on the die's ring; the model characterised and trained nominal "
         f"(its codes beside the die's). Pass: exit 0 and {gate}; recorded beside the verdict: {other}.", ""]
    L += ["| corner, seed | die's ring at the nominal codes (% from 625 MHz) | nominal boost / band / icode / trim | "
          "die's decisions, codes 0 to 7 |", "|---|---|---|---|"]
    for p in pts:
        f = p.get("figures", {})
        dec = "".join(fmt(f.get(f"die_decision_code{k}"), "{:g}") for k in range(8))
        if f.get("die_boost_unmet") == 1:
            dec += " (none holds: the search ends at 7, boost_unmet)"
        nom = " / ".join(fmt(f.get(f"nominal_{k}"), "{:g}") for k in ("boost", "band", "icode", "trim"))
        L.append(f"| {p.get('corner', '?')}, {p.get('seed', '?')} | {fmt(f.get('die_f_at_nominal_codes_pct'), '{:+.2f}')}"
                 f" | {nom} | {dec} |")
    L.append("")
    L += lane_table(pts, lambda q: f"{q.get('corner', '?')}, seed {q.get('seed', '?')}", "corner, seed")
    L.append("")
    return L


SECTIONS = {"phases": section_phases, "ppm": section_ppm, "channel": section_channel, "jtol": section_jtol,
            "bathtub": section_bathtub, "corners": section_corners, "dies": section_dies}
HEADINGS = {"phases": "## 1.", "ppm": "## 2a.", "channel": "## 2b.", "jtol": "## 2c.", "bathtub": "## 3.",
            "corners": "## 4.", "dies": "## 5."}


def old_sections():
    """The page's sections as last written, by sweep: a sweep whose record is not in this build folder keeps its."""
    out, cur = {}, None
    if not DOC.exists():
        return out
    for line in DOC.read_text().splitlines():
        if line.startswith("## "):
            cur = next((w for w, h in HEADINGS.items() if line.startswith(h + " ")), None)
            if cur:
                out[cur] = []
        if cur:
            out[cur].append(line)
    return out


def write_doc():
    L = ["<!-- generated by benches/sweeps.py (make sweeps) from build/sweeps/results/*.json: do not edit by hand -->",
         "# fogrx sweeps", "",
         "The runs outside CI (issue 9). Every point of every sweep is listed, failed ones too, with the command, "
         "corner and commit it ran on; a sweep rerun alone (`make sweeps SWEEP=...`) replaces its own section only. "
         "Definitions and criteria: benches/sweeps.py's docstring, repeated in each section.", ""]
    n_fail = {}
    old = old_sections()
    for s in SWEEPS:
        p = RESULTS / f"{s}.json"
        if not p.exists():
            if s in old:
                L += old[s]
            else:
                L += [f"## {s}", "", f"Not run yet (`make sweeps SWEEP={s}`).", ""]
            continue
        res = json.loads(p.read_text())
        L += SECTIONS[s](res)
        n_fail[s] = sum(1 for q in res.get("points", []) if q["pass"] is False)
    DOC.write_text("\n".join(L) + "\n")
    return n_fail


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", default="all", help="all, model, or a comma list of " + ", ".join(SWEEPS))
    ap.add_argument("--jobs", type=int, default=8, help="points run at once (default 8)")
    ap.add_argument("--reuse", action="store_true", help="take finished run folders instead of running them again")
    ap.add_argument("--chan-corners", default=",".join(CHAN_CORNERS),
                    help="the channel sweep's corners, a comma list (default " + ",".join(CHAN_CORNERS) + ")")
    ap.add_argument("--no-lane", action="store_true", help="leave out every transistor lane")
    ap.add_argument("--char", help=argparse.SUPPRESS)
    ap.add_argument("--point", help=argparse.SUPPRESS)
    ap.add_argument("--wd", help=argparse.SUPPRESS)
    ap.add_argument("--ppm", type=float, default=0.0, help=argparse.SUPPRESS)
    ap.add_argument("--scale", type=float, default=None, help=argparse.SUPPRESS)
    ap.add_argument("--fsj", type=float, default=1e6, help=argparse.SUPPRESS)
    a = ap.parse_args()
    if a.point:
        return point(a.point, ROOT / a.wd, a)
    which = []
    for w in a.only.split(","):
        w = w.strip()
        if w in GROUPS:
            which += GROUPS[w]
        elif w in SWEEPS:
            which.append(w)
        else:
            raise SystemExit(f"--only {w}: allowed are all, model, {', '.join(SWEEPS)}")
    which = [s for s in SWEEPS if s in which]
    corners = [c.strip() for c in a.chan_corners.split(",") if c.strip()]
    bad = [c for c in corners if c not in CHAN_CORNERS]
    if bad or not corners:
        raise SystemExit(f"--chan-corners {a.chan_corners}: allowed are {', '.join(CHAN_CORNERS)}")
    corners = [c for c in CHAN_CORNERS if c in corners]
    cmd = "python3 benches/sweeps.py " + " ".join(
        x for x in (f"--only {a.only}", f"--jobs {a.jobs}", "--reuse" if a.reuse else "",
                    f"--chan-corners {','.join(corners)}" if "channel" in which and corners != CHAN_CORNERS else "",
                    "--no-lane" if a.no_lane else "") if x)
    ran = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    LAUNCH[0] = cmd.replace(" --reuse", "")
    jobs = []
    if "phases" in which:
        jobs += [lane_job(k) for k in range(len(PHASES))]
    elif "bathtub" in which:
        jobs.append(lane_job(0))
    if "corners" in which:
        jobs += [corner_job(c) for c in CROSS_CORNERS]
    if "dies" in which:
        jobs += [die_job(c, seed) for c in DIE_CORNERS for seed in DIE_SEEDS]
    if "channel" in which:
        jobs = channel_jobs() + jobs
    if any(s in which for s in ("ppm", "channel", "jtol", "bathtub")):
        # the characterisations first, then the model's points (short) ahead of the lanes in the queue, so they take
        # the first workers the characterisations free
        jobs = model_jobs(which, corners) + jobs
    if a.no_lane:
        jobs = [j for j in jobs if not j.lane]
    say(f"sweeps {', '.join(which)}: {len(jobs)} points, {a.jobs} at a time, corners "
        f"{', '.join(dict.fromkeys(j.corner for j in jobs))}, commit {commit()['commit']}")
    recs = run_jobs(jobs, max(1, a.jobs), reuse=a.reuse)
    RESULTS.mkdir(parents=True, exist_ok=True)
    for s in which:
        res = dict(sweep=s, command=cmd, ran=ran)
        if s == "phases":
            res["points"] = phases_results(recs)
            res["plot"] = plot_phases(res["points"], tag_of(res["points"])).replace("docs/", "", 1)
            for p in res["points"]:
                p.pop("trace", None)
        elif s == "channel":
            res["points"] = channel_results(recs, corners, a.no_lane)
            res.update(corners=corners, chars=chars_of(corners))
            res["plot"] = plot_channel(res["points"], tag_of(res["points"])).replace("docs/", "", 1)
        elif s == "corners":
            res["points"] = corners_results(recs, a.no_lane)
        elif s == "dies":
            res["points"] = dies_results(recs, a.no_lane)
        elif s in ("ppm", "jtol"):
            res["points"] = model_results(s, recs)
            c = read_result("char") or {}
            res["char"] = ("params " + c["params"]) if c.get("ok") else ("characterisation failed: "
                                                                          + str(c.get("error")))
            res["plot"] = {"ppm": plot_ppm, "jtol": plot_jtol}[s](res["points"], tag_of(res["points"]))
            res["plot"] = res["plot"].replace("docs/", "", 1)
        else:
            b = bathtub_results()
            tag = ", ".join(f"{n} {b[k]['run'].get('commit', '?')[:7]}" for k, n in (("lane", "lane"),
                                                                                  ("model_eye", "model")) if k in b)
            res["plot"] = plot_bathtub(b, tag).replace("docs/", "", 1)
            for k in ("lane", "model_eye", "model_bathtub"):
                if k in b:
                    b[k] = {n: v for n, v in b[k].items() if not isinstance(v, list)}
            res["figures"] = b
            res["points"] = []
        (RESULTS / f"{s}.json").write_text(json.dumps(res, indent=1, default=float) + "\n")
    fails = write_doc()
    n_fail = sum(fails.get(s, 0) for s in which)        # this call's sweeps only
    say(f"written {rel(DOC)}; {n_fail} point(s) of this run failed (recorded)")
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main())
