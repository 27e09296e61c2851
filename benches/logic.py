#!/usr/bin/env python3
"""logic bench: fogrx_logic (rtl/) judged closed around the real-number lane, plus its Icarus and Yosys checks.

    python3 benches/logic.py [--lane PATH] [--jobs 1|2]      (`make logic`; a command bench, no corners)

The lane is the model (model/fogrx_model_top) on the project's tt case, tests/cases/model_params_tt.txt (a
self-contained parameter file: model/characterise.py at tt with the channel response and the ring's table folded
in as names), or --lane: such a file, or a folder with model_params.txt, chan_fir.txt and vco_table.txt. It is
unfolded into the run folder (lane_base/); cases that need another channel or ring use copies of it, changed here
(below). Steps:

  1. One Verilator build of tb/fogrx_logic_tb.sv (fogrx_logic around fogrx_model_top; model/train.py's
     verilate); one run a case, two at a time (--jobs), each bounded by the bench's watchdog (+max_cycles, a count
     of reference cycles).
  2. Icarus: the reset test (tb/fogrx_reset_tb.sv), the checker's known answers (tb/fogrx_prbs_tb.sv), band
     tracking's known answers on fogrx_cdr alone (tb/fogrx_cdr_tb.sv), the word
     replay on tests/cases/replay_words.csv (tb/replay.py).
  3. Yosys (read_slang, synth, mapped to sky130_fd_sc_hd tt): cells, latches, cells left unmapped.

Cases (each a Verilator run):
  train_p200   +200 ppm: training to lock, then 500 cycles held, then the register test (reads, a boost
               override, the checker's loopback, a register restart and the re-lock)
  train_m200   -200 ppm
  track_p3000, track_m3000   +-3000 ppm, 400 cycles held: the integral path's sign (icode moves with the data
               rate), and a frequency error between data and the verified ring that phase lock takes without a
               restart (VERIFY's residuals over the phase sweep are up to 0.34 %; its worst case, about 0.45 %, is
               beyond what this shows)
  boost_unmet  beyond code 7: the equaliser's power reaches the comparison x 0.1 (sqr.path_mismatch -0.9)
  band_fail    a ring that cannot reach 625 MHz: every table frequency scaled to 600 MHz at most (channel pulse
               cut after 24 UI, as for rail_bound, dead_lane and dead_ring: see N_SHORT_UI)
  rail_hi, rail_lo   a ring whose chosen band stops short of 625 MHz above (below) mid-range: one band step
  rail_bound   a ring whose bands are 20 % apart with 625 MHz between two: two band steps, then band_fail
  dead_lane    all-zero words (samplers stuck low, design review R6)
  dead_ring    no word clock: the state time-outs
  phase_0..7   the reference started 0..7 ns late and the ring moved by 0.07 % a step: the count phase and the
               counts' boundaries against the search (design review R4)
  drift_hot, drift_cold   band tracking after lock (design review L4): the ring's drift at fixed codes set to the
               worst measured (vco.drift_per_c 0.26 %/C, drift_per_v 0.32 /V); from 15 us (after lock) its
               temperature ramps +55 C (-50 C) at 5 C/us, at least 1000 times faster than a die warms, then its
               supply steps -30 mV (+30 mV): two band hops or more, lock held with no PRBS error, the read-back of
               band, hops and icode after them

Prints each check as `check NAME = 1|0` with what it judged, the figures as `name = number`, then `checks`,
`failures` and `cpu_s` (this process and every child). Exits non-zero when a build or run fails or a figure
can't be read; a check that can't run counts as a failure, never a pass.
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
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import replay  # noqa: E402
import measure  # noqa: E402
import train  # noqa: E402  (model/train.py: the Verilator build)

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
YOSYS = os.environ.get("YOSYS", "yosys")
LANE = ROOT / "tests" / "cases" / "model_params_tt.txt"
LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/" \
    "sky130_fd_sc_hd__tt_025C_1v80.lib"
LOCK_LIMIT_US = 20.0     # specification: reset to lock with +-200 ppm
F_VERIFY_PCT = 0.8       # VERIFY passes at |count - 256| <= 1: the ring within 2/256 of 625 MHz
T_REF = 8e-9
DRIFT_PER_C = 0.0026     # 1/C, the worst of the vco bench's drift over its seven corners (ss_cold)
DRIFT_PER_V = 0.32       # 1/V, the worst of its supply drift (ss_cold 0.32, ff_rchigh 0.29)
HOP_ERR_PCT = 0.35       # a hop's frequency error: a third of what the proportional path holds (rho Kp ~ 1 %)


def rtl_sources():
    src = sorted((ROOT / "rtl").glob("fogrx_*.sv"))
    if not src:
        raise RuntimeError("logic: rtl/ has no fogrx_*.sv")
    return src


def run(cmd, cwd, what, env=None):
    r = subprocess.run([str(c) for c in cmd], cwd=cwd, capture_output=True, text=True, env=env)
    if r.returncode != 0:
        raise RuntimeError(f"logic: {what} failed ({r.returncode}):\n" + (r.stdout + r.stderr)[-4000:])
    return r.stdout


def figures(text):
    out = {}
    for line in text.splitlines():
        m = re.match(r"^([a-z0-9_]+) = (\S+)$", line.strip())
        if m:
            out[m.group(1)] = m.group(2)
    return out


# ---------------------------------------------------------------- the lanes of the cases
def read_table(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            b, ic, f = line.split()[:3]
            rows.append((int(b), int(ic), float(f)))
    return rows


def write_lane(dst, base, note, table=None, fir=None, params=None):
    """A copy of the base lane in dst, with a replaced vco table (rows), channel response (values) or parameters."""
    dst.mkdir(parents=True, exist_ok=True)
    text = (base / "model_params.txt").read_text()
    for name, value in (params or {}).items():
        text, n = re.subn(rf"^{re.escape(name)} \S+$", f"{name} {value:.6e}", text, flags=re.M)
        if n != 1:
            raise RuntimeError(f"logic: {base / 'model_params.txt'} has {n} lines of {name}")
    (dst / "model_params.txt").write_text(f"# logic bench lane copy ({note}), from {base}\n" + text)
    if table is None:
        shutil.copy(base / "vco_table.txt", dst / "vco_table.txt")
    else:
        (dst / "vco_table.txt").write_text(f"# logic bench ring ({note})\n"
                                           + "".join(f"{b} {ic} {f:.6e}\n" for b, ic, f in table))
    if fir is None:
        shutil.copy(base / "chan_fir.txt", dst / "chan_fir.txt")
    else:
        (dst / "chan_fir.txt").write_text(f"# logic bench channel ({note})\n" + "".join(f"{v:.6e}\n" for v in fir))
    return dst / "model_params.txt"


def synth_table(f_mid, lsb, overrides=None):
    """A ring: band b at icode ic runs f_mid(b) * (1 + lsb (ic - 128)); overrides[b] = f(ic) replaces a band."""
    rows = []
    for b in range(16):
        for ic in list(range(0, 256, 32)) + [255]:
            f = overrides[b](ic) if overrides and b in overrides else f_mid(b) * (1 + lsb * (ic - 128))
            rows.append((b, ic, f))
    return rows


def unfold(src, dst):
    """The lane as three files in dst: a folder is copied, a self-contained file (chan.fir.N and vco.f.B.IC names,
    model/fogrx_model_channel.sv and _vco.sv) is split back into model_params.txt, chan_fir.txt, vco_table.txt."""
    dst.mkdir(parents=True, exist_ok=True)
    if src.is_dir():
        for f in ("model_params.txt", "chan_fir.txt", "vco_table.txt"):
            if not (src / f).exists():
                raise RuntimeError(f"logic: the lane {src} has no {f}")
            shutil.copy(src / f, dst / f)
        return dst
    fir, tab, rest = {}, [], [f"# unfolded by benches/logic.py from {src}"]
    for line in src.read_text().splitlines():
        f = line.split()
        if not f or line.startswith("#"):
            rest.append(line)
        elif f[0].startswith("chan.fir."):
            fir[int(f[0].split(".")[2])] = float(f[1])
        elif f[0].startswith("vco.f."):
            _, _, b, ic = f[0].split(".")
            tab.append((int(b), int(ic), float(f[1])))
        else:
            rest.append(line)
    if not fir or not tab or sorted(fir) != list(range(len(fir))):
        raise RuntimeError(f"logic: {src} is not a self-contained lane (chan.fir.N, vco.f.B.IC)")
    (dst / "model_params.txt").write_text("\n".join(rest) + "\n")
    (dst / "chan_fir.txt").write_text(f"# unfolded by benches/logic.py from {src}\n"
                                      + "".join(f"{fir[i]:.9e}\n" for i in range(len(fir))))
    (dst / "vco_table.txt").write_text(f"# unfolded by benches/logic.py from {src}\n"
                                       + "".join(f"{b} {ic} {v:.9e}\n" for b, ic, v in sorted(tab)))
    return dst


# Cases that must never lock and whose words never reach a phase lock (dead_ring: no word clock; dead_lane: words
# forced to zero; band_fail, rail_bound: FAIL in the band or integral search, before PLOCK) use the lane's data path
# only through the power comparison, whose decisions those checks do not read. They run on the lane with its
# channel pulse cut after N_SHORT_UI: the model's channel sums every bit still within its pulse at each 25 ps step,
# 188 bits on the tt lane's 175 UI pulse, which is most of a run's cost; 24 UI keep the pulse's peak (at 15 UI on
# the tt lane) and its first 9 UI of tail, 30 bits. A shorter pulse has less ISI, so it never makes "never locks"
# easier to meet.
N_SHORT_UI = 24


def short_channel(base, note):
    """(fir, params) for write_lane: the base lane's channel pulse cut after N_SHORT_UI."""
    fir = [float(x.split()[-1]) for x in (base / "chan_fir.txt").read_text().splitlines()
           if x.strip() and not x.startswith("#")]
    fir = fir[:N_SHORT_UI * 32]
    has_n = re.search(r"^chan\.n \S+$", (base / "model_params.txt").read_text(), re.M)
    return dict(fir=fir, params={"chan.n": len(fir)} if has_n else {}), f"{note}; channel pulse cut after " \
        f"{N_SHORT_UI} UI (no word of this case reaches a checked phase lock)"


def make_lanes(wd, base):
    lanes = {"base": base / "model_params.txt"}
    tab = read_table(base / "vco_table.txt")
    fmax = max(f for _, _, f in tab)
    k = 600e6 / fmax
    kw, note = short_channel(base, "the lane")
    lanes["base_short"] = write_lane(wd / "lane_base_short", base, note, **kw)
    kw, note = short_channel(base, f"every ring frequency x {k:.4f}: 600 MHz at most")
    lanes["slow"] = write_lane(wd / "lane_slow", base, note, table=[(b, ic, f * k) for b, ic, f in tab], **kw)
    # Beyond code 7: on the tt model a lossier channel alone does not get there (three more 1 ns poles still hold
    # at code 1, docs/design-notes.md, logic, 10), so the equaliser's power reaches the comparison x 0.1
    # (sqr.path_mismatch = -0.9): at no code does it beat the limiter's, as for a channel beyond code 7.
    lanes["weak_eq"] = write_lane(wd / "lane_weak_eq", base, "equaliser power x 0.1 at the comparison: beyond code 7",
                                  params={"sqr.path_mismatch": -0.9})
    step, lsb = 1.05, 0.00055
    lanes["rail_hi"] = write_lane(
        wd / "lane_rail_hi", base, "band 6 runs 610 to 614 MHz: short of 625 MHz at its top",
        table=synth_table(lambda b: 625e6 * step ** (b - 6), lsb, {6: lambda ic: 610e6 + 4e6 * ic / 255}))
    lanes["rail_lo"] = write_lane(
        wd / "lane_rail_lo", base, "band 6 runs 636 to 640 MHz: above 625 MHz at its bottom",
        table=synth_table(lambda b: 625e6 * step ** (b - 6), lsb, {6: lambda ic: 636e6 + 4e6 * ic / 255}))
    kw, note = short_channel(base, "bands 20 % apart, 625 MHz half-way between bands 6 and 7")
    lanes["rail_bound"] = write_lane(wd / "lane_rail_bound", base, note,
                                     table=synth_table(lambda b: 625e6 * 1.2 ** (b - 6.5), lsb), **kw)
    # band tracking: the worst drift measured on the ring (vco bench: 0.26 %/C at ss_cold, 0.32 /V at ff_rchigh)
    lanes["drift"] = write_lane(wd / "lane_drift", base, "ring drift 0.26 %/C and 0.32 /V (the worst measured)",
                                params={"vco.drift_per_c": DRIFT_PER_C, "vco.drift_per_v": DRIFT_PER_V})
    # the count phase: each phase run also moves the whole ring by 0.07 % (about 1.2 LSB), so over the eight runs
    # the counts' +-1 boundaries fall at every place in the search's windows
    for k in range(8):
        lanes[f"phase_{k}"] = write_lane(wd / f"lane_phase_{k}", base, f"ring x (1 + {0.0007 * k:.4f})",
                                         table=[(b, ic, f * (1 + 0.0007 * k)) for b, ic, f in tab])
    return lanes, fmax


# ---------------------------------------------------------------- builds
def build_verilator(wd):
    """The one Verilator build of the run (model/train.py's verilate: its compiler settings and their cost)."""
    src = [ROOT / "model" / f"{m}.sv" for m in train.MODEL] + rtl_sources() + [ROOT / "tb" / "fogrx_logic_tb.sv"]
    return train.verilate(wd / "obj_tb", "fogrx_logic_tb", src, "tb", "logic")


def run_cases(exe, wd, cases, jobs=2):
    """cases: {name: [plusargs]} -> {name: figures}; two runs at a time."""
    pending = list(cases.items())
    active, out = [], {}
    while pending or active:
        while pending and len(active) < jobs:
            name, args = pending.pop(0)
            log = open(wd / f"case_{name}.log", "w")
            p = subprocess.Popen([str(exe)] + args, cwd=wd, stdout=log, stderr=subprocess.STDOUT)
            active.append((name, p, log))
        name, p, log = active.pop(0)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        text = (wd / f"case_{name}.log").read_text()
        if p.returncode != 0 or "case_end" not in text:
            raise RuntimeError(f"logic: case {name} failed ({p.returncode}):\n" + text[-3000:])
        out[name] = figures(text)
        out[name]["cpu_s"] = f"{ru.ru_utime + ru.ru_stime:.1f}"
    return out


def synth(wd):
    if not LIB.exists():
        raise RuntimeError(f"logic: no sky130_fd_sc_hd liberty at {LIB}")
    script = (f"read_slang {' '.join(str(s) for s in rtl_sources())} --top fogrx_logic; "
              f"synth -top fogrx_logic -flatten; "
              f"select -assert-none t:$dlatch t:$_DLATCH_*; "
              f"tee -o {wd / 'synth_generic.txt'} stat; "
              f"dfflibmap -liberty {LIB}; abc -liberty {LIB}; opt_clean; "
              f"tee -o {wd / 'synth_stat.txt'} stat -liberty {LIB}")
    log = run([YOSYS, "-q", "-p", script], wd, "Yosys synthesis", env=dict(os.environ, TMPDIR="/tmp"))
    gen = (wd / "synth_generic.txt").read_text()
    st = (wd / "synth_stat.txt").read_text()
    latches = sum(int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+\$_?DLATCH\w*", gen, re.M))
    cells = re.findall(r"^\s+(\d+)\s+(?:[\d.Ee+-]+\s+)?(\S+)$", st, re.M)
    lib_cells = sum(int(n) for n, c in cells if c.startswith("sky130_fd_sc_hd__"))
    unmapped = sum(int(n) for n, c in cells if c.startswith("$"))
    m = re.search(r"Chip area for (?:top )?module.*?:\s*([\d.]+)", st)
    if lib_cells == 0 or m is None:
        raise RuntimeError("logic: Yosys statistics unreadable:\n" + st[-2000:] + log[-1000:])
    return {"synth_cells": lib_cells, "synth_latches": latches, "synth_unmapped": unmapped,
            "synth_area_um2": float(m.group(1))}


# ---------------------------------------------------------------- the bench
def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lane", default=str(LANE),
                    help="a self-contained parameter file, or a folder with model_params.txt, chan_fir.txt, vco_table.txt")
    ap.add_argument("--wd", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic" / "run"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("LOGIC_JOBS", "2")), choices=(1, 2),
                    help="Verilator runs at a time (default 2, or $LOGIC_JOBS); the CPU seconds are the same")
    a = ap.parse_args()
    wd = Path(a.wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    base = unfold(Path(a.lane).resolve(), wd / "lane_base")

    lanes, _ = make_lanes(wd, base)
    cost = {}

    def cpu():
        t = os.times()
        return t.user + t.system + t.children_user + t.children_system

    c0 = cpu()
    exe = build_verilator(wd)
    cost["verilator_build"] = cpu() - c0

    def p(lane, *extra):
        return [f"+params={lanes[lane]}"] + list(extra)

    cases = {
        "train_p200": p("base", "+ppm=200", "+regs_test=1"),
        "train_m200": p("base", "+ppm=-200", f"+pwr_file={wd / 'pwr_train_m200.txt'}"),
        # 400 cycles held (4000 bits): the integral path has settled by lock; icode at +3000 / -3000 ppm after
        # 50, 200, 400 and 1000 cycles held: 140 / 129, 140 / 130, 140 / 129, 140 / 129 (design notes, logic, 14)
        "track_p3000": p("base", "+ppm=3000", "+hold_cycles=400"),
        "track_m3000": p("base", "+ppm=-3000", "+hold_cycles=400"),
        "boost_unmet": p("weak_eq", "+ppm=200", "+hold_cycles=100"),
        "band_fail": p("slow", "+ppm=200"),
        "rail_hi": p("rail_hi", "+ppm=200", "+hold_cycles=100"),
        "rail_lo": p("rail_lo", "+ppm=200", "+hold_cycles=100"),
        "rail_bound": p("rail_bound", "+ppm=200", "+max_cycles=5000"),
        "dead_lane": p("base_short", "+ppm=200", "+dead_lane=1", "+max_cycles=12000"),
        "dead_ring": p("base_short", "+ppm=200", "+dead_ring=1", "+max_cycles=12000"),
    }
    for k in range(8):
        cases[f"phase_{k}"] = p(f"phase_{k}", "+ppm=0", f"+ref_delay_ps={1000 * k}", "+hold_cycles=50")
    # band tracking: lock at 14.3 us, the ramp from 15 us for 11 (10) us, the supply step 0.5 us after its end, the
    # hold to 27.3 us (1620 cycles after lock)
    cases["drift_hot"] = p("drift", "+ppm=200", "+drift_t0=15e-6", "+dtemp_rate=5e6", "+dtemp_span=55",
                           "+dvdd_step=-0.03", "+dvdd_t0=26.5e-6", "+hold_cycles=1620", "+max_cycles=4500",
                           "+regs_read=1")
    cases["drift_cold"] = p("drift", "+ppm=-200", "+drift_t0=15e-6", "+dtemp_rate=-5e6", "+dtemp_span=50",
                            "+dvdd_step=0.03", "+dvdd_t0=25.5e-6", "+hold_cycles=1500", "+max_cycles=4500",
                            "+regs_read=1")
    c0 = cpu()
    res = run_cases(exe, wd, cases, jobs=a.jobs)
    cost["verilator_runs"] = cpu() - c0

    def g(case, name):
        v = res[case].get(name)
        if v is None:
            raise RuntimeError(f"logic: case {case} printed no {name}")
        return float(v)

    checks = []

    def check(name, ok, what):
        checks.append((name, bool(ok)))
        print(f"check {name} = {int(bool(ok))}   # {what}")

    # normal training at +-200 ppm
    for c in ("train_p200", "train_m200"):
        lt = g(c, "lock_time_us")
        check(f"{c}_lock", g(c, "lock") == 1 and 0 < lt <= LOCK_LIMIT_US and g(c, "watchdog") == 0,
              f"locks within {LOCK_LIMIT_US} us of reset (lock_time_us = {lt:.3f})")
        check(f"{c}_clean", g(c, "err_count") == 0 and g(c, "unlocks") == 0 and g(c, "flags") == 0
              and g(c, "lock_out_of_sync") == 0,
              f"after lock: no PRBS error, lock held, no flag (err_count = {g(c, 'err_count'):.0f}, "
              f"flags = {g(c, 'flags'):.0f})")
        check(f"{c}_verified_f", abs(g(c, "f_verify_err_pct")) <= F_VERIFY_PCT,
              f"the ring within {F_VERIFY_PCT} % of 625 MHz when VERIFY passes (model's f: "
              f"{g(c, 'f_verify_err_pct'):+.3f} %)")
    # the comparison's searches (train_m200, the model's record of each decision: t boost pc_cal trim A B q)
    rows = [ln.split() for ln in (wd / "pwr_train_m200.txt").read_text().splitlines() if not ln.startswith("#")]
    cal = [r for r in rows if r[2] == "1"]
    brow = [r for r in rows if r[2] == "0"]
    t, ok = 16, len(cal) == 5
    for k, r in enumerate(cal[:5]):
        ok = ok and int(r[3]) == t and r[1] == "0"
        if r[6] == "0":
            t -= 16 >> k
        if k < 4:
            t += 8 >> k
    pars = {ln.split()[0]: float(ln.split()[1]) for ln in (base / "model_params.txt").read_text().splitlines()
            if ln.strip() and not ln.startswith("#")}
    t_ideal = pars["pcmp.offset"] / pars["pcmp.trim_lsb"] if pars["pcmp.trim_lsb"] > 0 else float("nan")
    check("trim_search", ok and g("train_m200", "trim") == t and abs(t - t_ideal) <= 2,
          f"5 windows with pc_cal = 1 at boost 0, MSB first, a bit kept at pcmp_q = 1: trim {t} (offset / LSB of "
          f"the lane: {t_ideal:.1f})")
    ok = len(brow) >= 1 and all(int(r[1]) == k and r[6] == "0" for k, r in enumerate(brow[:-1])) \
        and int(brow[-1][1]) == len(brow) - 1 and (brow[-1][6] == "1" or len(brow) == 8) \
        and all(int(r[3]) == t for r in brow) and g("train_m200", "boost") == int(brow[-1][1])
    check("boost_search", ok and g("train_m200", "boost_unmet") == 0,
          f"codes 0, 1, ... one a window, held at the first decision pcmp_q = 1 with the trim found (boost "
          f"{g('train_m200', 'boost'):.0f} after {len(brow)} windows)")
    # registers (train_p200)
    c = "train_p200"
    check("registers", g(c, "reg_id") == 0xF5 and g(c, "reg_codes_ok") == 1 and g(c, "reg_status_ok") == 1
          and g(c, "reg_icode_diff") <= 1 and g(c, "reg_err") == 0 and g(c, "boost_ovr_ok") == 1,
          "read-back of id, codes, status, live icode, error count; a boost override reaches the lane")
    check("loopback", g(c, "lpbk_ok") == 1, "the checker on its own generator: in sync, no error, lock held")
    check("register_restart", g(c, "restart_seen") == 1 and 0 < g(c, "relock_us") <= LOCK_LIMIT_US,
          f"a register restart drops lock and trains again (relock_us = {g(c, 'relock_us'):.3f})")
    # the integral path centres the ring on the data rate (the proportional path then dithers about zero)
    fl = [g(c, "f_lock_err_ppm") for c in ("train_p200", "train_m200")]
    check("integral_centres", max(abs(x) for x in fl) <= 1000,
          f"in lock the ring's code frequency within 0.1 % of the data rate (+200 ppm: {fl[0]:+.0f} ppm, "
          f"-200 ppm: {fl[1]:+.0f} ppm; alex up / dn periods {g('train_p200', 'alex_up_frac'):.3f} / "
          f"{g('train_p200', 'alex_dn_frac'):.3f})")
    # integral path sign
    di = g("track_p3000", "icode") - g("track_m3000", "icode")
    check("cdr_integral_tracks", g("track_p3000", "lock") == 1 and g("track_m3000", "lock") == 1
          and g("track_p3000", "unlocks") == 0 and g("track_m3000", "unlocks") == 0 and di >= 4,
          f"icode follows the data rate: +3000 ppm minus -3000 ppm = {di:+.0f} codes (0.6 % / LSB ~ +11)")
    # pull-in beyond VERIFY's residual
    pl = ["track_p3000", "track_m3000"]
    check("pullin_3000ppm", all(g(c, "lock") == 1 and g(c, "restarts") == 0 and g(c, "err_count") == 0
                                and g(c, "lock_time_us") <= LOCK_LIMIT_US for c in pl),
          "+-3000 ppm between data and a verified ring: locks without a restart (lock "
          + ", ".join(f"{g(c, 'lock_time_us'):.2f}" for c in pl) + " us)")
    # boost
    check("boost_unmet", g("boost_unmet", "boost_unmet") == 1 and g("boost_unmet", "boost") == 7
          and g("boost_unmet", "watchdog") == 0,
          f"no code meets the comparison: boost_unmet, code 7 held (boost = {g('boost_unmet', 'boost'):.0f}, "
          f"lock = {g('boost_unmet', 'lock'):.0f})")
    # bands
    check("band_fail", g("band_fail", "band_fail") == 1 and g("band_fail", "state") == 8
          and g("band_fail", "lock_time_us") < 0 and res["band_fail"]["case_end"] == "fail"
          and g("band_fail", "restarts") == 0,
          "a ring that can't reach 625 MHz: band_fail, FAIL without a restart, never locked")
    for c, bd, side in (("rail_hi", 7, "top"), ("rail_lo", 5, "bottom")):
        check(c, g(c, "rails") == 1 and g(c, "band") == bd and g(c, "lock") == 1
              and g(c, "lock_time_us") <= LOCK_LIMIT_US,
              f"integral result at the {side} rail steps the band and locks within {LOCK_LIMIT_US} us (band "
              f"{g(c, 'band'):.0f}, icode {g(c, 'icode'):.0f}, lock {g(c, 'lock_time_us'):.2f} us)")
    check("rail_bound", g("rail_bound", "rails") == 2 and g("rail_bound", "band_fail") == 1
          and res["rail_bound"]["case_end"] == "fail" and g("rail_bound", "lock_time_us") < 0,
          "no band holds 625 MHz: two band steps, then band_fail and FAIL (no livelock)")
    # count phase (R4)
    ph = [f"phase_{k}" for k in range(8)]
    ferr = [g(c, "f_verify_err_pct") for c in ph]
    lts = [g(c, "lock_time_us") for c in ph]
    check("count_phase_sweep", all(g(c, "lock") == 1 for c in ph) and max(abs(x) for x in ferr) <= F_VERIFY_PCT
          and max(lts) <= LOCK_LIMIT_US,
          f"reference 0..7 ns late, ring +0..0.49 %: all lock, verified f within {F_VERIFY_PCT} % (worst "
          f"{max(ferr, key=abs):+.3f} %; icodes " + " ".join(f"{g(c, 'icode'):.0f}" for c in ph)
          + f"; verify counts " + " ".join(f"{g(c, 'verify_delta'):+.0f}" for c in ph)
          + f"), lock {min(lts):.2f} to {max(lts):.2f} us")
    # R5: pd_en low while counting, every run
    pdv = sum(g(c, "pd_en_count_violations") + g(c, "pd_en_state_violations") for c in res)
    cnt = sum(g(c, "counting_cycles") for c in res)
    check("pd_en_low_counting", pdv == 0 and cnt > 0,
          f"pd_en low in every counting state and count, all {len(res)} runs ({cnt:.0f} counting cycles seen)")
    # R6 and time-outs
    c = "dead_lane"
    check("dead_lane", g(c, "lock_time_us") < 0 and res[c]["case_end"] == "fail"
          and (int(g(c, "flags")) >> 11) & 1 and (int(g(c, "flags")) >> 5) & 1,
          "all-zero words never lock: PRBS time-out, restarts used up, FAIL (flags = "
          f"{g(c, 'flags'):.0f})")
    c = "dead_ring"
    fl = int(g(c, "flags"))
    check("timeouts", g(c, "lock_time_us") < 0 and res[c]["case_end"] == "fail" and (fl >> 15) & 1
          and ((fl >> 7) & 1 or (fl >> 8) & 1) and (fl >> 5) & 1,
          f"no word clock: no_wclk, a search state's time-out, restarts used up, FAIL (flags = {fl})")
    check("no_watchdog", all(res[c]["watchdog"] == "0" for c in res),
          "every run ended by lock and hold or by FAIL, none by the bench's watchdog")
    # band tracking (L4)
    for c, d, n in (("drift_hot", "hops_dn", "hops_up"), ("drift_cold", "hops_up", "hops_dn")):
        hops = g(c, d)
        b0 = g("train_p200", "band")          # the band trained at 27 C on this lane
        bend = b0 - hops if d == "hops_dn" else b0 + hops
        check(c, g(c, "lock") == 1 and g(c, "unlocks") == 0 and g(c, "err_count") == 0 and g(c, "flags") == 0
              and g(c, "lock_out_of_sync") == 0 and hops >= 2 and g(c, n) == 0 and g(c, "band") == bend
              and g(c, "band_min_lock") >= min(b0, bend) and g(c, "band_max_lock") <= max(b0, bend)
              and 0 < g(c, "icode_min_lock") and g(c, "icode_max_lock") < 255
              and g(c, "hop_err_pct_max") <= HOP_ERR_PCT,
              f"ramp {g(c, 'dtemp_end'):+.0f} C at 5 C/us and {g(c, 'dvdd_end') * 1e3:+.0f} mV after lock, drift "
              f"{DRIFT_PER_C * 100:.2f} %/C: {hops:.0f} hops {'down' if d == 'hops_dn' else 'up'} (band "
              f"{b0:.0f} -> {g(c, 'band'):.0f}), icode {g(c, 'icode_min_lock'):.0f}..{g(c, 'icode_max_lock'):.0f} "
              f"in lock, largest frequency step at a hop {g(c, 'hop_err_pct_max'):.3f} % (limit {HOP_ERR_PCT}), "
              f"lock held, err_count {g(c, 'err_count'):.0f}, flags {g(c, 'flags'):.0f}")
    ok = all(g(c, "reg_band") == g(c, "band") and g(c, "reg_band_own") == 1
             and g(c, "reg_hops") == (g(c, "hops_up") + g(c, "hops_dn")) % 256 and g(c, "reg_icode_diff") <= 1
             for c in ("drift_hot", "drift_cold"))
    check("tracking_readback", ok, "after the hops the register port reads the tracking's band (CODES, owned bit "
          "set), the hop count (HOPS) and the live icode within a code (ICODE): "
          + ", ".join(f"{c} band {g(c, 'reg_band'):.0f} hops {g(c, 'reg_hops'):.0f}" for c in ("drift_hot", "drift_cold")))
    still = [c for c in res if not c.startswith("drift_")]
    check("no_hop_without_drift", all(g(c, "hops_up") + g(c, "hops_dn") == 0 for c in still),
          f"no band hop in the {len(still)} runs without drift (+-200 and +-3000 ppm, rails, phases, faults)")

    # Icarus: reset, checker known answers, replay
    c0 = cpu()
    ivl = wd / "ivl"
    ivl.mkdir(exist_ok=True)
    run([IVERILOG, "-g2012", "-o", ivl / "reset.vvp"] + rtl_sources() + [ROOT / "tb" / "fogrx_reset_tb.sv"], wd,
        "iverilog of tb/fogrx_reset_tb.sv")
    fr = figures(run([VVP, "-n", ivl / "reset.vvp"], wd, "the Icarus reset test"))
    check("reset_known", int(fr["reset_unknown"]) == 0 and int(fr["reset_samples"]) > 1000,
          f"no x or z on any output from reset on ({fr['reset_samples']} samples)")
    run([IVERILOG, "-g2012", "-o", ivl / "prbs.vvp", ROOT / "rtl" / "fogrx_prbs.sv", ROOT / "tb" / "fogrx_prbs_tb.sv"],
        wd, "iverilog of tb/fogrx_prbs_tb.sv")
    fp = {k: int(v) for k, v in figures(run([VVP, "-n", ivl / "prbs.vvp"], wd, "the checker test")).items()}
    ok = (fp["prbs_clean_synced"] == 1 and fp["prbs_clean_errors"] == 0 and fp["prbs_one_error_synced"] == 1
          and fp["prbs_one_error_errors"] == 3 and fp["prbs_slip_synced"] == 1 and fp["prbs_slip_errors"] > 0
          and all(fp[f"prbs_{c}_synced"] == 0 and fp[f"prbs_{c}_errors"] > 0
                  for c in ("zeros", "ones", "inverted", "alternating")))
    check("prbs_known_answers", ok, "clean 0 errors; one line error 3; slipped bit counted and re-synced; "
          "all zeros, all ones, inverted, 1010 never in sync and counted")
    # band tracking's known answers on fogrx_cdr alone (tb/fogrx_cdr_tb.sv: synthetic late / early words)
    run([IVERILOG, "-g2012", "-o", ivl / "cdr.vvp", ROOT / "rtl" / "fogrx_cdr.sv", ROOT / "tb" / "fogrx_cdr_tb.sv"],
        wd, "iverilog of tb/fogrx_cdr_tb.sv")
    fc = {k: int(v) for k, v in figures(run([VVP, "-n", ivl / "cdr.vvp"], wd, "the tracking test")).items()}
    ok = (fc["cdr_up_hop_words"] == 16 and (fc["cdr_up_band_before"], fc["cdr_up_band_after"]) == (5, 6)
          and fc["cdr_up_icode_step"] in (86, 87) and fc["cdr_up_own"] == 1
          and fc["cdr_dn_hop_words"] == 16 and (fc["cdr_dn_band_before"], fc["cdr_dn_band_after"]) == (6, 5)
          and fc["cdr_dn_icode_step"] in (91, 92)
          and fc["cdr_hold_hops"] == 0 and fc["cdr_hold_icode_moved"] == 0 and fc["cdr_hold_own"] == 1
          and fc["cdr_hold_band"] == 5 and fc["cdr_readback_equal"] == 1 and fc["cdr_hops_readback"] == 2
          and fc["cdr_trk_off_own"] == 0 and fc["cdr_top_hops"] == 0 and fc["cdr_gray_multi"] == 0
          and fc["cdr_band_gray_multi"] == 0)
    check("tracking_known_answers", ok,
          f"fogrx_cdr alone: 16 words at 240 then one hop, band 5 -> 6, icode -{fc['cdr_up_icode_step']} "
          f"(step_up(5) 87 less the word's 5/8); 16 at 15, band 6 -> 5, +{fc['cdr_dn_icode_step']} (step_dn(6) 92); "
          "no hop with the integral path off (band kept) or past band 15; trk low gives the band back; the "
          f"read-back Gray copies one bit a word over {fc['cdr_words']} words")
    fw = replay.replay(ROOT / "tests" / "cases" / "replay_words.csv", wd / "replay")
    # known answers of tests/cases/replay_words.csv (tb/replay.py --make-case): words 0..19 late, 20..39 early;
    # word 0's own votes are not counted (its edge before d[0] is unrecorded), word 39's period 4 needs word 40
    bits = [int(b) for b in measure.prbs7(401)]
    tr = [bits[i] != bits[i + 1] for i in range(400)]
    up_known = sum(tr[9:200])
    dn_known = sum(tr[200:399])
    per = [(k, j) for k in range(40) for j in range(5) if (k, j) >= (0, 4) and (k, j) != (39, 4)]
    pu_known = sum(1 for k, j in per if k < 20 and (tr[10 * k + 2 * j] or tr[10 * k + 2 * j + 1]))
    pd_known = sum(1 for k, j in per if k >= 20 and (tr[10 * k + 2 * j] or tr[10 * k + 2 * j + 1]))
    check("replay_known_answers", fw["replay_votes_up"] == up_known and fw["replay_votes_dn"] == dn_known
          and fw["replay_period_up"] == pu_known and fw["replay_period_dn"] == pd_known
          and fw["replay_vote_mismatch_words"] == 0 and fw["replay_prbs_synced"] == 1
          and fw["replay_prbs_errors"] == 0,
          f"late then early edge samples: RTL edge votes {fw['replay_votes_up']} / {fw['replay_votes_dn']} "
          f"against {up_known} / {dn_known}, period votes {fw['replay_period_up']} / {fw['replay_period_dn']} "
          f"against {pu_known} / {pd_known}; checker in sync, 0 errors")

    cost["icarus_and_replay"] = cpu() - c0
    c0 = cpu()
    fs = synth(wd)
    cost["yosys"] = cpu() - c0
    check("synth_clean", fs["synth_latches"] == 0 and fs["synth_unmapped"] == 0,
          f"Yosys on sky130_fd_sc_hd: no latch, no unmapped cell ({fs['synth_cells']} cells)")

    # figures
    print(f"lock_time_p200_us = {g('train_p200', 'lock_time_us'):.3f}")
    print(f"lock_time_m200_us = {g('train_m200', 'lock_time_us'):.3f}")
    print(f"lock_time_max_us = {max([g('train_p200', 'lock_time_us'), g('train_m200', 'lock_time_us')] + lts):.3f}")
    print(f"lock_time_rail_retry_us = {max(g('rail_hi', 'lock_time_us'), g('rail_lo', 'lock_time_us')):.3f}")
    print(f"band = {g('train_p200', 'band'):.0f}")
    print(f"icode = {g('train_p200', 'icode'):.0f}")
    print(f"boost = {g('train_p200', 'boost'):.0f}")
    print(f"trim = {g('train_p200', 'trim'):.0f}")
    print(f"f_verify_err_pct_max = {max(abs(x) for x in ferr + [g('train_p200', 'f_verify_err_pct'), g('train_m200', 'f_verify_err_pct')]):.3f}")
    print(f"f_lock_err_ppm_p200 = {g('train_p200', 'f_lock_err_ppm'):.0f}")
    for k, v in fw.items():
        print(f"{k} = {v}")
    for k, v in fs.items():
        print(f"{k} = {v}")
    # where the CPU seconds went (comments): each step, and each case with its length in reference cycles
    print("# cpu_s by step: " + ", ".join(f"{k} {v:.1f}" for k, v in cost.items()))
    print("# cpu_s by case (cycles): " + ", ".join(f"{c} {res[c]['cpu_s']} ({res[c]['cycles']})" for c in res))
    fails = sum(1 for _, ok in checks if not ok)
    print(f"checks = {len(checks)}")
    print(f"failures = {fails}")
    t = os.times()
    print(f"cpu_s = {t.user + t.system + t.children_user + t.children_system:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, ValueError, OSError) as exc:
        print(f"logic: {exc}", file=sys.stderr)
        sys.exit(1)
