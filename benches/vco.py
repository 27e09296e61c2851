#!/usr/bin/env python3
"""vco bench: fogrx_clkgen (the ring, its five clock buffers and their dummies) at lane loads, at one corner.

Prints (name = number): fmin_mhz, fmax_mhz, overlap_min_pct, kp_up_pct, kp_dn_pct, lsb_pct, icode_span_min_pct,
phase_err_max_ui, idd_ma, band_625, icode_625, f_625_mhz, carry_kick_pct,
carry_settle_ns, and beside them the band step, the LSB range over the bands, the interpolation check, the ckbuf
current and delay, the duty of ck0/ckw, the model's figures (kp_up, kp_dn, drift_per_c, drift_per_v, t_code) and
cpu_s. Writes f(band, icode), 16 bands x 9 icodes, to vco_table.txt (`band icode f_hz`) and vco_table.csv in its
run folder. `--start` is the vco_start bench: the start-up runs and the stuck state alone (startup_ns,
stuck_state_left, stuck_leave_ns), after a band search (band_search) that gives their bands. A run that stops
on a failure prints the figures it measured before it, then exits non-zero. `--plot [PATTERN]` draws
docs/plots/vco_bands.png from the tables of the corners run so far (run folders PATTERN, default
build/vco/{corner}).

Every run uses the lane's simulator settings (spice.LANE_OPTIONS, spice.LANE_TSTEP), so the table is the ring the
lane simulates (design review L8).

Method.
- One ngspice session (`Session`: ngspice in pipe mode, fed a command at a time) runs the ring's figures: each
  transient halts at a set time and resumes, so it runs only until what it measures has settled, and codes are
  set by `alter` (the code pins from two index sources, Vbsel and Visel, through B sources).
- Frequency points (`point`): each a fresh transient from its own operating point, the ring started from the
  lane's `.ic` snapshot (IC). f is the mean of the last four whole periods (rising crossings of o0 - ob0, cubic
  interpolation), after >= 1.5 periods; the last two periods against the two before give the settling check
  (<= 0.05 %, else one period more, at most six). Runs are sized from the corner's f measured so far.
- The 144-point table (`ring_figures`): band and icode act only through the one current I_sum in the summing
  diode, so I_sum of every point comes from dc sweeps of the code indices, and f(I_sum) from transients at
  FIT_POINTS (a natural cubic spline in log-log). The 625 MHz point is a transient of its own and band_625's row
  is scaled to hold it; the bench re-runs band_625's row (ROW) as transients: interp_err_pct is the largest
  difference, and they replace the row. `model_table(wd)` is the same session without the bench's checks.
- Kp and drift: transients at the 625 MHz point with up, dn, both; at +30 mV and at +10 C.
- Code steps, in a running ring: t_code is the 1/e time of a 64-LSB icode step from the 625 MHz point;
  the carry (L7) steps icode 127 -> 128 -> 127 at band_625 (12 ns each): carry_kick_pct is how far the per-period
  f goes beyond the span of the step (relative to 625 MHz), carry_settle_ns the time from each carry to f within
  1 LSB (the table's slope at band_625) of the level after it.
- Start-up (L1): a supply ramp 0 -> vdd in 100 ns (supplies, bias reference and the code levels together), no `.ic`,
  at icode 128: band 8 (the reset band) nominal and with mismatch seeds 1..4 (spice.header_mismatch; under signoff,
  its seed offset by 1..4), and band_625 nominal. startup_ns is the worst time from vdd at 90 % to the first o0 - ob0
  period after which the ring swings > 80 % of vdd and every period is within 1 % of the run's last period. Each run
  goes on until that start has held for 8 ns with the period no longer moving (<= 0.1 % between the last four periods
  and the four before), or 230 ns after 90 % supply. A further run starts from the first cut's stuck state (o_k =
  ob_k, high for even k) forced by `.ic`: stuck_state_left = 1 when the ring runs from it.
- The clock run at the 625 MHz point uses the real clock loads (fogrx_sa, fogrx_alex, fogrx_demux, fogrx_div5) when
  they are in the netlist: phase spacing, currents, duty, buffer delay, and the ring's f against the capacitors
  that stand for those loads elsewhere (CAP_SAMPLER, CAP_CKW: `--loads` measures them).
"""
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BANDS = list(range(16))
ICODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
ROW = [0, 64, 128, 192, 255]   # band_625 icodes re-run as transients (check of the interpolated table)
RING = ["o0", "o1", "o2", "o3", "ob0", "ob1", "ob2", "ob3"]
# The start-up state the lane uses (a snapshot just after o0 rises): 1 = vdd, 0 = vss.
IC = {"o0": 1, "ob0": 0, "o1": 0, "ob1": 1, "o2": 0, "ob2": 1, "o3": 0, "ob3": 1}
# The first cut's stable non-oscillating state (design review L1): each pair equal, high on even stages.
STUCK = {"o0": 1, "ob0": 1, "o1": 0, "ob1": 0, "o2": 1, "ob2": 1, "o3": 0, "ob3": 0}
F_TARGET = 625e6
UI = 800e-12
# The lane's real clock loads, as capacitors at the buffers' outputs (the 40 fF wire loads are separate): the charge
# each load takes from an ideal rail-to-rail clock (625 MHz, 50 ps edges) while it is high, over vdd
# (`CORNER=<c> python3 benches/vco.py --loads`, tt / ss / ff: sampler + alex per phase 19.4 / 19.3 / 19.6 fF,
# ckw's div5 + four demuxes 87.7 / 87.5 / 88.4 fF, the mean over 8 cycles; ckw's cycles 83 to 92 fF).
CAP_SAMPLER = "19.4f"  # fogrx_sa clock input + its share of fogrx_alex (measured, --loads)
CAP_CKW = "88f"        # fogrx_div5 + 4 fogrx_demux clock inputs (measured, --loads)
TSTEP = spice.LANE_TSTEP
OPTIONS = spice.LANE_OPTIONS
CELLS = ["fogrx_bias", "fogrx_vco", "fogrx_ckbuf", "fogrx_sa", "fogrx_alex", "fogrx_demux", "fogrx_div5"]
SEEDS = [1, 2, 3, 4]
RAMP = 100e-9          # supply ramp 0 -> vdd
T90 = 0.9 * RAMP       # supply at 90 %


def code_sources(band, icode, up=0, dn=0):
    v = spice.vdd()
    s = [f"Vband{k} band{k} 0 {v * ((band >> k) & 1):g}" for k in range(4)]
    s += [f"Vicode{k} icode{k} 0 {v * ((icode >> k) & 1):g}" for k in range(8)]
    s += [f"Vup up 0 {v * up:g}", f"Vdn dn 0 {v * dn:g}"]
    return s


def front_end_lines(v):
    """A die's decks (MISMATCH_SEED): the whole fogrx_rxfe, static and without data (boost 3, trim 16, the pads at
    the termination's level), as the lane's first instance, giving ib_vco. ngspice draws the kit's mismatch an
    instance in netlist order, so whatever follows it (the ring, its buffers) takes the lane's values on that seed;
    the front end itself takes them too, being first in both."""
    L = ["* the front end as the lane's first instance (a die's draws in the lane's order)"]
    L += [f"Vfb{k} fb{k} 0 {v * ((3 >> k) & 1):g}" for k in range(3)]
    L += [f"Vft{k} ft{k} 0 {v * ((16 >> k) & 1):g}" for k in range(5)]
    L += ["Vfsel fsel 0 0", "Vfcal fcal 0 0", "Vfck fck 0 0",
          "xfe fpadp fpadn iref fb2 fb1 fb0 fsel fcal ft4 ft3 ft2 ft1 ft0 fck fq fop fon flop flon ib_vco vdd 0 "
          "fogrx_rxfe",
          "cf_pp fpadp 0 200f", "cf_pn fpadn 0 200f", "cf_op fop 0 {wire_ffe_out}", "cf_on fon 0 {wire_ffe_out}",
          "cf_lp flop 0 {wire_net}", "cf_ln flon 0 {wire_net}", "cf_q fq 0 {wire_net}"]
    return L


def in_netlist(netlist_path, cell):
    return f".subckt {cell} " in Path(netlist_path).read_text()


def deck_head(wd, band, icode, real_loads, ic=IC, ramp=False, header=None, codes="v", front_end=False):
    """Supplies, bias, codes, the ring, the eleven buffers of the lane and their loads, the lane's options, and
    the start-up .ic (ic=None: none). ramp=True: every supply and code level ramps 0 -> its value in RAMP.
    header: a corner header to use instead of the run's own (the start-up runs' mismatch seeds).
    codes="b": the code pins are driven by B sources from two index sources, Vbsel (band) and Visel (icode), each
    bit at V(vdd) when set, so one `alter` sets a whole code and a dc sweep of the indices gives I_sum of a grid.
    front_end=True (a die, MISMATCH_SEED): the bias comes from a whole fogrx_rxfe, static and without data, put
    before the ring as cells/fogrx_lane.spice puts it; ngspice draws the kit's mismatch an instance in netlist
    order, so the ring, its buffers and the bias then take the values the lane's deck gives them on that seed."""
    h = header or spice.header(wd)
    have = [c for c in (spice.CELLS if front_end else CELLS) if (spice.ROOT / "cells" / f"{c}.spice").exists()]
    n = spice.netlist(wd, have)
    v = spice.vdd()
    sup = f"PWL(0 0 {RAMP:.3e} {v:g})" if ramp else "{vdd}"
    L = [f"* vco bench deck ({spice.corner()})", f".include {h}", f".include {n}",
         *spice.levels(*(["fogrx_rxfe"] if front_end else []), "fogrx_clkgen"),
         OPTIONS,
         f"Vdd vdd 0 {sup}", f"Vddv vddv 0 {sup}   $ the VCO alone (idd_ma)",
         f"Vddk vddk 0 {sup}   $ buffer ck0 alone (ckbuf_idd_ma)", f"Vddw vddw 0 {sup}   $ buffer ckw alone"]
    if front_end:
        if ramp or codes != "v":
            raise ValueError("deck_head: front_end=True takes neither ramp nor codes='b'")
        L += ["Iref vdd iref 100u"] + front_end_lines(v)
    elif in_netlist(n, "fogrx_bias"):
        iref = f"PWL(0 0 {RAMP:.3e} 100u)" if ramp else "100u"
        L += [f"Iref vdd iref {iref}",
              "xbias iref ib_ffe ib_la ib_bdet ib_sqr0 ib_sqr1 ib_vco vdd 0 fogrx_bias",
              "* the other outputs into diode-like 0.7 V sinks, as their blocks would take them"]
        L += [f"Vsink_{x} {x} 0 0.7" for x in ("ib_ffe", "ib_la", "ib_bdet", "ib_sqr0", "ib_sqr1")]
    else:
        L += ["Iib vdd ib_vco 50u   $ ideal 50 uA sourced into ib (no fogrx_bias in the netlist)"]
    L += ["cw_ib6 ib_vco 0 {wire_net}"]
    if codes == "b":
        L += [f"Vbsel bsel 0 {band}   $ band index", f"Visel isel 0 {icode}   $ icode index"]
        for k, (n, sel) in enumerate([(f"band{j}", ("bsel", j)) for j in range(4)]
                                     + [(f"icode{j}", ("isel", j)) for j in range(8)]):
            node, j = sel
            L.append(f"B{n} {n} 0 V = V(vdd) * (floor(V({node}) / {2 ** j} + 1e-3) "
                     f"- 2 * floor(V({node}) / {2 ** (j + 1)} + 5e-4))")
        L += [f"Vup up 0 0", f"Vdn dn 0 0"]
    for s in (code_sources(band, icode) if codes == "v" else []):
        name, node, gnd, val = s.split()
        if ramp and (float(val) > 0 or name.startswith("Vband")):   # bands: PWL, so alter can re-set them
            s = f"{name} {node} {gnd} PWL(0 0 {RAMP:.3e} {val})"
        L.append(s)
    L += ["cw_up up 0 {wire_net}", "cw_dn dn 0 {wire_net}",
          "* the ring and its buffers as cells/fogrx_lane.spice instantiates them, on their own supplies",
          "xclk band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn ib_vco",
          "+ o0 o1 o2 o3 ob0 ob1 ob2 ob3 ck0 ck90 ck180 ck270 ckw vddv vddk vddw vdd 0 fogrx_clkgen"]
    for ck in ("ck0", "ck90", "ck180", "ck270", "ckw"):
        L.append(f"cw_{ck} {ck} 0 {{wire_clock}}")
    if real_loads:
        L += ["* real clock loads: four samplers (inputs at 1.45 V CM, +-25 mV so each resolves at once),",
              "* alex with static data and pd_en low, div5 and four demuxes running on ckw",
              "Vlop lop 0 1.475", "Vlon lon 0 1.425",
              "xsd0 lop lon ck0 sd0 sd0b vdd 0 fogrx_sa", "xse0 lon lop ck90 se0 se0b vdd 0 fogrx_sa",
              "xsd1 lop lon ck180 sd1 sd1b vdd 0 fogrx_sa", "xse1 lon lop ck270 se1 se1b vdd 0 fogrx_sa",
              "Vpd pd_en 0 0",
              "xalex sd0 se0 sd1 se1 ck0 ck90 ck180 ck270 pd_en aup adn do0 eo0 do1 eo1 vdd 0 fogrx_alex",
              "xdiv ckw wclk load vdd 0 fogrx_div5"]
        for d in ("do0", "eo0", "do1", "eo1"):
            L.append(f"xdm_{d} {d} ckw load q0_{d} q1_{d} q2_{d} q3_{d} q4_{d} vdd 0 fogrx_demux")
    else:
        L += [f"cl_{ck} {ck} 0 {CAP_SAMPLER} $ sampler + alex clock input (measured, --loads)"
              for ck in ("ck0", "ck90", "ck180", "ck270")]
        L += [f"cl_ckw ckw 0 {CAP_CKW} $ div5 + 4 demux clock inputs (measured, --loads)"]
    if ic is not None:
        L.append(".ic " + " ".join(f"v({x})={v * ic[x]:g}" for x in RING))
    return L, n


def crossings(t, y, level=0.0):
    """Times of the rising crossings of y through level: inverse cubic interpolation through the two points
    each side of a crossing where they rise monotonically (else linear between the two points around it)."""
    y = np.asarray(y) - level
    i = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    out = t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
    for n, k in enumerate(i):
        if k < 1 or k + 2 >= len(y):
            continue
        ys, ts = y[k - 1:k + 3], t[k - 1:k + 3]
        if not np.all(np.diff(ys) > 0):
            continue
        out[n] = sum(ts[a] * np.prod([-ys[b] / (ys[a] - ys[b]) for b in range(4) if b != a]) for a in range(4))
    return out


def falling(t, y, level=0.0):
    i = np.where((y[:-1] >= level) & (y[1:] < level))[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


CAL = {"scale": 0.8}   # f_pred's factor: a low guess until the first run measures this corner


def f_pred(band, icode):
    """A guess of f, only to size a transient (a too-short run is re-run from its measured period)."""
    return CAL["scale"] * 430e6 * ((12 + 1.0 * band + 2.55 * icode / 255) / 12) ** 0.95


N_AVG = 4        # periods averaged for f
N_BEFORE = 1.5   # periods before the measured ones (settling: from the .ic, the ring's second period is steady)


def measure(t, y):
    """(f, settling error in %, periods available) from o0 - ob0: f from the mean of the last N_AVG periods;
    the settling error compares the mean of the last two periods with the two before them."""
    c = crossings(t, y)
    if len(c) < N_AVG + 3:
        return None, None, len(c)
    per = np.diff(c)
    p = per[-N_AVG:].mean()
    if c[-N_AVG - 1] < N_BEFORE * p:
        return None, None, len(c)
    err = abs(per[-2:].mean() / per[-4:-2].mean() - 1) * 100
    return 1 / p, err, len(c)


def _restart_deck(wd, points, name, tstops, conds, front_end=False):
    v = spice.vdd()
    L, _ = deck_head(wd, points[0][0], points[0][1], False, front_end=front_end)
    L += [".save v(o0) v(ob0)", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    prev = (points[0][0], points[0][1], 0, 0)
    pc = (None, v)
    for k, p in enumerate(points):
        if conds is not None:                     # (temperature, supply) of this point
            temp, vv = conds[k]
            if temp != pc[0]:
                L.append(f"option temp={temp:g}")
            if vv != pc[1]:
                L += [f"alter {s} dc = {vv:g}" for s in ("vdd", "vddv", "vddk", "vddw")]
                for j in range(4):
                    if (p[0] >> j) & 1:
                        L.append(f"alter vband{j} dc = {vv:g}")
                for j in range(8):
                    if (p[1] >> j) & 1:
                        L.append(f"alter vicode{j} dc = {vv:g}")
            pc = (temp, vv)
            v = vv
        for src, old, new in ([(f"vband{j}", (prev[0] >> j) & 1, (p[0] >> j) & 1) for j in range(4)]
                              + [(f"vicode{j}", (prev[1] >> j) & 1, (p[1] >> j) & 1) for j in range(8)]
                              + [("vup", prev[2], p[2]), ("vdn", prev[3], p[3])]):
            if old != new:
                L.append(f"alter {src} dc = {v * new:g}")
        prev = p
        L += [f"tran {TSTEP} {tstops[k] * 1e9:.3f}n", f"wrdata {name}_{k}.txt v(o0) v(ob0)", "destroy all"]
    L += ["quit", ".endc", ".end"]
    spice.run("\n".join(L) + "\n", wd, name)


def run_restart(wd, points, name, periods=None, conds=None, front_end=False):
    """One ngspice run over a list of (band, icode, up, dn): for each, `alter` the code sources and run a fresh
    transient from the .ic (its own operating point, so every bias node starts exact). A point that ran too
    few periods is run again (at most twice), sized from the period it measured. Returns (f in Hz per point,
    worst settling error in %). conds: a (temperature, supply) for each point."""
    need = N_AVG + N_BEFORE + 1.5
    tst = [need / f_pred(p[0], p[1]) for p in points]
    fs = [None] * len(points)
    errs = [None] * len(points)
    todo = list(range(len(points)))
    for attempt in range(3):
        sub = [points[k] for k in todo]
        _restart_deck(wd, sub, f"{name}{'_r%d' % attempt if attempt else ''}", [tst[k] for k in todo],
                      None if conds is None else [conds[k] for k in todo], front_end=front_end)
        again = []
        for j, k in enumerate(todo):
            d = np.loadtxt(Path(wd) / f"{name}{'_r%d' % attempt if attempt else ''}_{j}.txt", skiprows=1)
            f, e, nc = measure(d[:, 0], d[:, 1] - d[:, 2])
            if f is None:
                if nc >= 3:              # it runs: size the next run from the period it showed
                    c = crossings(d[:, 0], d[:, 1] - d[:, 2])
                    tst[k] = (need + 1) * (c[-1] - c[-2]) * 1.1
                else:
                    tst[k] *= 2.5
                again.append(k)
            else:
                fs[k], errs[k] = f, e
        todo = again
        if not todo:
            break
    if todo:
        raise RuntimeError(f"{name}: points {[points[k] for k in todo]}: too few periods after two re-runs")
    if conds is None:                             # next runs sized on what this corner measured
        CAL["scale"] = 0.97 * min(f / (f_pred(p[0], p[1]) / CAL["scale"]) for f, p in zip(fs, points))
    err = max(errs)
    if err > 0.05:
        raise RuntimeError(f"{name}: not settled ({err:.3f} % between successive period pairs)")
    return fs, err


INFO = {}


def characterise(wd, bands=BANDS, icodes=ICODES, front_end=False):
    """f(band, icode) in Hz at the run's corner, the ring at lane loads and the lane's settings:
    {(band, icode): f}. Up to 24 points (the lane's stand-in search, a die's band search) every point is its own
    transient (run_restart, front_end as deck_head takes it); a larger table is ring_figures()'s (I_sum from dc
    sweeps, f(I_sum) from transients)."""
    wd = Path(wd)
    pts = [(b, i) for b in bands for i in icodes]
    if len(pts) <= 24:
        fs, INFO["settle_err_pct"] = run_restart(wd, [(b, i, 0, 0) for b, i in pts], "char", front_end=front_end)
        return dict(zip(pts, fs))
    if front_end:
        raise ValueError("vco.characterise: front_end=True is for up to 24 points")
    table = ring_figures(wd)["table"]
    return {p: table[p] for p in pts}


def nearest_625(table):
    """The band whose mid-icode f is nearest 625 MHz, and the icode (interpolated in the table) giving 625 MHz."""
    bands = sorted({b for b, _ in table})
    icodes = sorted({i for _, i in table})
    mid = min(icodes, key=lambda i: abs(i - 128))
    band = min(bands, key=lambda b: abs(table[(b, mid)] - F_TARGET))
    f = np.array([table[(band, i)] for i in icodes])
    if not np.all(np.diff(f) > 0):
        raise RuntimeError(f"band {band}: f(icode) not monotonic in the table")
    ic = float(np.interp(F_TARGET, f, icodes))
    return band, int(round(min(max(ic, 0), 255)))


def write_table(wd, table):
    with open(Path(wd) / "vco_table.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "icode", "f_mhz"])
        for (b, i), f in sorted(table.items()):
            w.writerow([b, i, f"{f / 1e6:.4f}"])
    with open(Path(wd) / "vco_table.txt", "w") as fh:
        fh.write(f"# generated by benches/vco.py ({spice.corner()}): band icode f_hz, the ring at lane loads and "
                 "the lane's simulator settings\n")
        for (b, i), f in sorted(table.items()):
            fh.write(f"{b} {i} {f:.6e}\n")


FULL_PERIODS = 6.3   # the clock run: ~2 periods for the buffers and loads to settle from the .ic, 3 measured


def full_run(wd, band, icode, real_loads, f_guess=None):
    """At the 625 MHz point: clocks, currents; returns the measured figures. The run is sized from f_guess (the
    ring's measured f at this point) when given."""
    tstop = FULL_PERIODS / f_guess if f_guess else 7.5 / f_pred(band, icode)
    L, _ = deck_head(wd, band, icode, real_loads)
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          f"tran {TSTEP} {tstop * 1e9:.3f}n",
          "wrdata full.txt v(o0) v(ob0) v(ck0) v(ck90) v(ck180) v(ck270) v(ckw) i(Vddv) i(Vddk) i(Vddw)",
          "quit", ".endc", ".end"]
    spice.run("\n".join(L) + "\n", wd, "full_real" if real_loads else "full_cap")
    d = np.loadtxt(Path(wd) / "full.txt", skiprows=1)
    t = d[:, 0]
    o0, ob0, ck0, ck90, ck180, ck270, ckw = (d[:, k] for k in range(1, 8))
    ivco, ick0, ickw = -d[:, 8], -d[:, 9], -d[:, 10]
    v = spice.vdd()
    tc = crossings(t, o0 - ob0)
    if len(tc) < 5:
        raise RuntimeError(f"full run: {len(tc)} rising crossings of o0 - ob0 (the ring did not run long enough)")
    t_a, t_b = tc[-4], tc[-1]                       # three whole periods at the end
    T = (t_b - t_a) / 3
    sel = (t >= t_a) & (t <= t_b)

    def mean(i):
        return np.trapezoid(i[sel], t[sel]) / (t_b - t_a)
    r = {"f": 1 / T, "idd_ma": mean(ivco) * 1e3, "ckbuf_idd_ma": mean(ick0) * 1e3,
         "ckw_idd_ma": mean(ickw) * 1e3}
    edges = {}
    for name, y in (("ck0", ck0), ("ck90", ck90), ("ck180", ck180), ("ck270", ck270), ("ckw", ckw)):
        e = crossings(t, y, v / 2)
        edges[name] = e[e > t_a - T]
        if len(edges[name]) < 3:
            raise RuntimeError(f"full run: {name} has too few edges")
    order = ["ck0", "ck90", "ck180", "ck270"]
    errs = []
    ref = edges["ck0"][-3]                           # one ck0 edge, then the next phase edges after it
    seq = [ref]
    for name in order[1:] + ["ck0"]:
        nxt = edges[name][edges[name] > seq[-1]]
        if not len(nxt):
            raise RuntimeError("full run: phase edges out of order")
        seq.append(nxt[0])
    for a, b in zip(seq[:-1], seq[1:]):
        errs.append((b - a) - T / 4)
    r["phase_err_max_ui"] = max(abs(e) for e in errs) / (T / 2)
    r["spacing_ps"] = [(b - a) * 1e12 for a, b in zip(seq[:-1], seq[1:])]
    c = tc[tc > t_a - T][0]
    r["delay_ck0_ps"] = (edges["ck0"][edges["ck0"] > c][0] - c) * 1e12
    for name, y in (("ck0", ck0), ("ckw", ckw)):
        ru = crossings(t, y, v / 2)
        fa = falling(t, y, v / 2)
        ru = ru[ru > t_a - T]
        fa1 = fa[fa > ru[0]][0]
        r[f"duty_{name}_pct"] = (fa1 - ru[0]) / T * 100
    return r


# ---------------------------------------------------------------- a transient that runs in steps
BAD = re.compile(r"(?i)\berror\b|could not find a valid modelname|singular matrix|timestep too small"
                 r"|no such vector|simulation\(s\) aborted")
T_END = "5u"     # a session's transient end: never reached, every run halts at its `stop` and resumes or restarts


class Session:
    """One ngspice in pipe mode (`ngspice -p`) on one deck, fed a command at a time: a transient halts at a set
    time (`stop when time > t`) and resumes (`resume`), so a run goes on only until what it measures has settled,
    and a new code is set by `alter` between runs (a fresh `tran`: its own operating point and the deck's .ic) or
    between the steps of one run. The whole exchange is kept in <name>.log; an error line stops the bench."""

    def __init__(self, wd, lines, name, tstep=None):
        self.wd, self.name, self.tstep = Path(wd), name, tstep or TSTEP
        (self.wd / f"{name}.sp").write_text("\n".join(lines) + "\n.end\n")
        spice.progress(f"ngspice session {self.wd / name}.sp ...")
        env = dict(os.environ)
        env.setdefault("SPICE_USERINIT_DIR", str(spice.ROOT / "benches" / "ngspice"))
        self.p = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.wd, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        self.log = open(self.wd / f"{name}.log", "w")
        self.k, self.t, self.ran = 0, 0.0, 0
        self.cmd("set num_threads=1\nset wr_singlescale\nset wr_vecnames")

    def cmd(self, text):
        self.k += 1
        tag = f"@@{self.k}"
        self.p.stdin.write(f"{text}\necho {tag}\n")
        self.p.stdin.flush()
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                self.log.write("".join(out))
                raise RuntimeError(f"{self.name}: ngspice ended ({''.join(out[-3:]).strip()})")
            if line.strip() == tag:
                break
            out.append(line)
        text_out = "".join(out)
        self.log.write(text_out)
        bad = [x for x in text_out.splitlines() if BAD.search(x)]
        if bad:
            self.log.flush()
            raise RuntimeError(f"ngspice failed in {self.wd / self.name}.sp: " + "; ".join(bad[:3]))
        return text_out

    def _halt(self, t, go):
        """Set a stop at t, run (`go`), and delete that stop once it has fired (by its number: `delete all` would
        also drop the deck's .save list)."""
        out = self.cmd(f"stop when time > {t:.6e}\n{go}")
        n = re.findall(r"(\d+)\s*:\s*condition met", out)
        if not n:
            raise RuntimeError(f"{self.name}: the run did not halt at {t * 1e9:.2f} ns")
        self.cmd(f"delete {n[-1]}")
        self.t = t

    def tran(self, t):
        """A fresh transient (its own operating point and the deck's .ic), halted at t."""
        self.cmd("destroy all\nsetplot new")
        self._halt(t, f"tran {self.tstep} {T_END}")
        self.ran += 1

    def run_to(self, t):
        if t > self.t:
            self._halt(t, "resume")

    def wave(self, vecs="v(o0) v(ob0)"):
        self.cmd(f"wrdata {self.name}_w.txt {vecs}")
        return np.loadtxt(self.wd / f"{self.name}_w.txt", skiprows=1, ndmin=2)

    def close(self):
        self.p.stdin.write("quit\n")
        self.p.stdin.flush()
        self.p.wait()
        self.log.close()


TOL = 0.05         # % between the last two periods and the two before: settled (the bench's settling limit)
MORE = 6           # further periods, one at a time, before a point that has not settled stops the bench


def settle_f(s, t0, f_guess, skip, lead=1.0):
    """Run s on from t0 (a fresh start at 0, or a code change at t0) until f has settled, and return (f, err):
    f is the mean of the last N_AVG whole periods of o0 - ob0, which start >= `skip` periods after t0; err (%)
    compares the last two periods with the two before. The run is sized from f_guess (`lead`: periods from t0 to
    the first crossing, at most), then from the periods it shows, one period at a time once it has enough."""
    p = 1 / f_guess
    s.run_to(t0 + (skip + N_AVG + lead) * p)
    extra = 0
    while True:
        d = s.wave("v(o0)-v(ob0)")
        sel = d[:, 0] >= t0
        c = crossings(d[sel, 0], d[sel, 1])
        if len(c) >= 2:
            p = np.diff(c)[-1]
        # a stopped ring fails at once: four periods (the last one measured, or the guess) with no crossing
        if (len(c) >= 2 and s.t - c[-1] > 4 * p) or (not len(c) and s.t - t0 > (skip + N_AVG + lead + 4) * p):
            since = c[-1] if len(c) else t0
            raise RuntimeError(f"{s.name}: the ring stopped: no crossing of o0 - ob0 from {since * 1e9:.2f} ns to "
                               f"{s.t * 1e9:.2f} ns (period {p * 1e12:.0f} ps)")
        ok = c[c >= t0 + skip * p]
        if len(ok) >= N_AVG + 1:
            per = np.diff(c)
            f = 1 / per[-N_AVG:].mean()
            err = abs(per[-2:].mean() / per[-4:-2].mean() - 1) * 100
            if err <= TOL:
                return f, err
            if extra >= MORE:
                raise RuntimeError(f"{s.name}: not settled ({err:.3f} % between successive period pairs)")
            extra += 1
            s.run_to(max(c[-1] + 1.05 * p, s.t + 0.05 * p))
        else:
            last = c[-1] if len(c) else t0 + (skip - 1) * p
            s.run_to(max(last + (N_AVG + 1 - len(ok) + 0.05) * p, s.t + 0.05 * p))
        if s.t - t0 > 400 * p:
            raise RuntimeError(f"{s.name}: no settled period after {(s.t - t0) * 1e9:.0f} ns")


def set_code(s, band=None, icode=None, up=None, dn=None):
    """alter the session's code sources (deck_head codes="b"); the supply of the code levels is V(vdd)."""
    v = spice.vdd()
    c = []
    if band is not None:
        c.append(f"alter vbsel dc = {band}")
    if icode is not None:
        c.append(f"alter visel dc = {icode}")
    if up is not None:
        c.append(f"alter vup dc = {v * up:g}")
    if dn is not None:
        c.append(f"alter vdn dc = {v * dn:g}")
    s.cmd("\n".join(c))


def point(s, band, icode, up=0, dn=0, guess=None):
    """f at one code from a fresh transient (its own operating point, the ring from the .ic)."""
    set_code(s, band, icode, up, dn)
    f0 = guess or f_pred(band, icode)
    s.tran((N_BEFORE + N_AVG + 0.6) / f0)       # the ring's first rising crossing comes ~1 period after the .ic
    return settle_f(s, 0.0, f0, N_BEFORE, lead=0.6)


def isum_grid(s, pts):
    """I_sum (the current in the summing diode XPS) at each (band, icode): dc sweeps of the code indices, each
    point solved from the one before (icodes of the table a sweep per icode step, the rest one op each)."""
    pts = sorted(set(pts))
    out = {}
    grid = [i for i in range(0, 256, 32)]
    if all(i in grid or i == 255 for _, i in pts):
        s.cmd("dc visel 0 224 32 vbsel 0 15 1")
        d = s.wave("@m.xclk.xvco.xps.msky130_fd_pr__pfet_01v8[id] v(bsel)")
        for (ic, id_, b) in d:
            out[(int(round(b)), int(round(ic)))] = abs(id_)
        s.cmd("dc visel 255 255 1 vbsel 0 15 1")
        d = s.wave("@m.xclk.xvco.xps.msky130_fd_pr__pfet_01v8[id] v(bsel)")
        for (ic, id_, b) in d:
            out[(int(round(b)), 255)] = abs(id_)
    for p in pts:
        if p not in out:          # one point a sweep (its last point is its only one)
            s.cmd(f"dc visel {p[1]} {p[1]} 1 vbsel {p[0]} {p[0]} 1")
            d = s.wave("@m.xclk.xvco.xps.msky130_fd_pr__pfet_01v8[id]")
            out[p] = abs(d[-1, 1])
    s.cmd("destroy all")
    miss = [p for p in pts if p not in out]
    if miss:
        raise RuntimeError(f"dc: no I_sum for {miss[:3]}")
    return out


def spline(xs, ys):
    """The natural cubic spline through (xs, ys), xs increasing: a callable."""
    n = len(xs)
    h = np.diff(xs)
    A = np.zeros((n, n))
    r = np.zeros(n)
    A[0, 0] = A[-1, -1] = 1.0
    for i in range(1, n - 1):
        A[i, i - 1], A[i, i], A[i, i + 1] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        r[i] = 3 * ((ys[i + 1] - ys[i]) / h[i] - (ys[i] - ys[i - 1]) / h[i - 1])
    c = np.linalg.solve(A, r)

    def f(x):
        i = int(np.clip(np.searchsorted(xs, x) - 1, 0, n - 2))
        dx = x - xs[i]
        b = (ys[i + 1] - ys[i]) / h[i] - h[i] * (2 * c[i] + c[i + 1]) / 3
        return ys[i] + b * dx + c[i] * dx ** 2 + (c[i + 1] - c[i]) / (3 * h[i]) * dx ** 3
    return f


# f(I_sum) samples: the bottom and top of I_sum's range and every fourth band between (a natural cubic spline in
# log-log through them: within ~0.05 % of transients over the table, tt)
FIT_POINTS = [(0, 0), (4, 0), (8, 0), (12, 0), (15, 0), (15, 255)]


def ring_figures(wd, bench=False, out=None):
    """The ring at lane loads and the lane's settings, in one ngspice session (the table, the model's figures and,
    with bench=True, the vco bench's row check, kp_both and the carry steps). Returns a dict, `out` when given,
    filled as the figures are measured (so a caller keeps what was measured before a failure).

    Table: band and icode act only through the one current I_sum they add into the summing diode, so I_sum of
    every point comes from dc sweeps of the codes, and f(I_sum) from transients at FIT_POINTS; each point's f is
    read off a natural cubic spline through the samples in log f against log I_sum. The 625 MHz point (band_625,
    icode_625: the model's lock point and Kp's reference) is a transient of its own, and band_625's row is scaled
    so that the table holds it exactly.
    Every frequency is a fresh transient from its own operating point (`point`): a code changed in a running ring
    leaves slow tails, ~0.07 % of f for tens of ns after a band step at icode 0 and ~0.15 % after a 64-LSB icode
    step (tt; the integral gate line nir follows I_sum through XPIP), which a settling check over a few periods
    does not see. Only the code-step figures (t_code, the carry) are taken in a running ring, as they are meant."""
    wd = Path(wd)
    T0, V0 = spice.temp(), spice.vdd()
    L, _ = deck_head(wd, 0, 0, False, codes="b")
    L += [".save v(o0) v(ob0) v(bsel) @m.xclk.xvco.xps.msky130_fd_pr__pfet_01v8[id]"]
    s = Session(wd, L, "ring")
    r = {} if out is None else out
    CAL["scale"] = 1.0
    try:
        pts = [(b, i) for b in BANDS for i in ICODES]
        cur = isum_grid(s, pts)
        # f(I_sum): FIT_POINTS, each its own transient, sized from the corner's f measured so far
        samp, errs = {}, []
        r["errs"] = errs
        for p in FIT_POINTS:
            samp[p], e = point(s, p[0], p[1], guess=1.02 * f_pred(*p))
            errs.append(e)
            CAL["scale"] *= samp[p] / f_pred(*p)
        xs = np.log([cur[p] for p in samp])
        ys = np.log([samp[p] for p in samp])
        o = np.argsort(xs)
        xs, ys = xs[o], ys[o]
        keep = np.concatenate([[True], np.diff(xs) > 2e-3])   # equal I_sum (a band DAC fault): one sample
        grp = np.cumsum(keep) - 1
        xs = np.array([xs[grp == g].mean() for g in range(grp[-1] + 1)])
        ys = np.array([ys[grp == g].mean() for g in range(grp[-1] + 1)])
        if not np.all(np.diff(ys) > 0):
            raise RuntimeError("f(I_sum) is not monotonic over the samples")
        fit = spline(xs, ys)

        def interp(i_sum):
            x = np.log(i_sum)
            if x < xs[0] - 1e-9 or x > xs[-1] + 1e-9:
                raise RuntimeError(f"I_sum {i_sum * 1e6:.2f} uA outside the sampled range")
            return float(np.exp(fit(x)))
        table = {p: interp(cur[p]) for p in pts}
        band, icode = nearest_625(table)
        r.update(table=dict(table), samples=samp, isum=cur, band=band, icode=icode)
        # the 625 MHz point: its own transient; band_625's row scaled to hold it
        c625 = isum_grid(s, [(band, icode)])[(band, icode)]
        f0, e = point(s, band, icode, guess=625e6)
        errs.append(e)
        r["t_code"] = step_64(s, icode)
        scale = f0 / interp(c625)
        for i in ICODES:
            table[(band, i)] *= scale
        r.update(table=table, samples=samp, isum=cur, band=band, icode=icode, f0=f0, row_scale_pct=(scale - 1) * 100)
        # Kp (proportional legs), drift (+30 mV, +10 C) at the 625 MHz point, each its own transient
        fu, e1 = point(s, band, icode, 1, 0, guess=f0)
        fd, e2 = point(s, band, icode, 0, 1, guess=f0)
        errs += [e1, e2]
        r.update(kp_up=fu / f0 - 1, kp_dn=1 - fd / f0)
        if bench:
            fb, e = point(s, band, icode, 1, 1, guess=f0)
            errs.append(e)
            r["kp_both"] = fb / f0 - 1
        s.cmd("\n".join(f"alter {x} dc = {V0 + 0.03:g}" for x in ("vdd", "vddv", "vddk", "vddw")))
        fv, e = point(s, band, icode, guess=f0)
        s.cmd("\n".join(f"alter {x} dc = {V0:g}" for x in ("vdd", "vddv", "vddk", "vddw")))
        s.cmd(f"option temp={T0 + 10:g}")
        ft, e3 = point(s, band, icode, guess=f0)
        s.cmd(f"option temp={T0:g}")
        errs += [e, e3]
        r.update(drift_per_c=(ft / f0 - 1) / 10, drift_per_v=(fv / f0 - 1) / 0.03)
        if bench:      # the MSB carry at band_625 (one running transient from its own operating point)
            r.update(carry_steps(s, band, (table[(band, 160)] - table[(band, 96)]) / 64))
        if bench:
            # band_625's row as transients: the table's check (they then replace it)
            row = {}
            for i in ROW:
                row[i], e = point(s, band, i, guess=table[(band, i)])
                errs.append(e)
            r["row"] = row
        r["settle_err_pct"] = max(errs)
        r["transients"] = s.ran
    finally:
        s.close()
    if f"TEMP = {T0 + 10:.6f}" not in (wd / "ring.log").read_text():
        raise RuntimeError(f"drift: no run at {T0 + 10} C")
    return r


# ---------------------------------------------------------------- carry (L7) and code settling
STEP_WIN = 12e-9     # after each code step: settling (~3 ns), then the level: the mean of the periods in its last 6 ns
LEVEL_WIN = 6e-9


def per_period(s):
    d = s.wave("v(o0)-v(ob0)")
    c = crossings(d[:, 0], d[:, 1])
    return c[1:], 1 / np.diff(c)


def level(tm, f, a, b):
    sel = (tm > a) & (tm <= b)
    if sel.sum() < 3:
        raise RuntimeError("code steps: too few periods in a window")
    return f[sel].mean()


def step_64(s, icode):
    """t_code: in the running transient of the 625 MHz point (settled at icode), a 64-LSB step of icode (up, or
    down above 191) set by `alter`; the time from the step to the last period whose f is more than 1/e of the
    step away from the level after it (the mean of the periods in the window's last 6 ns)."""
    ta = s.t
    set_code(s, icode=icode + 64 if icode <= 191 else icode - 64)
    s.run_to(ta + STEP_WIN)
    tm, f = per_period(s)
    fa, fb = level(tm, f, ta - LEVEL_WIN, ta), level(tm, f, s.t - LEVEL_WIN, s.t)
    sel = tm > ta
    e = np.abs(f[sel] - fb) / abs(fb - fa)
    idx = np.where(e > np.exp(-1))[0]
    return (tm[sel][idx[-1]] - ta) if len(idx) else 1 / f[sel][0]


def carry_steps(s, band, lsb):
    """The MSB carry at band: from a fresh transient at icode 127 (settled), 127 -> 128 -> 127 set by `alter` in
    the running ring, STEP_WIN each. lsb: f's step for one icode LSB here (Hz, from the table). Returns the carry
    kick (% of 625 MHz beyond the step's span, per-period f), the carry settling time (ns, worst of the two
    carries, to within 1 LSB of the level after it) and the carry step in LSB."""
    point(s, band, 127, guess=625e6)
    seq = [s.t]
    for code in (128, 127):
        t0 = s.t
        set_code(s, icode=code)
        s.run_to(t0 + STEP_WIN)
        seq.append(t0)
    tm, f = per_period(s)
    t1, t2, tend = seq[1], seq[2], s.t
    f127a, f128, f127b = (level(tm, f, e - LEVEL_WIN, e) for e in (t1, t2, tend))
    kick, settle = 0.0, 0.0
    for ta, tb, fa, fb in ((t1, t2, f127a, f128), (t2, tend, f128, f127b)):
        sel = (tm > ta) & (tm <= tb)
        lo, hi = min(fa, fb), max(fa, fb)
        ex = np.maximum(f[sel] - hi, lo - f[sel])
        kick = max(kick, max(ex.max(), 0.0) / F_TARGET * 100)
        idx = np.where(np.abs(f[sel] - fb) > abs(lsb))[0]
        settle = max(settle, (tm[sel][idx[-1]] - ta) if len(idx) else 0.0)
    return {"carry_kick_pct": kick, "carry_settle_ns": settle * 1e9, "carry_step_lsb": (f128 - f127a) / abs(lsb),
            "carry_back_lsb": (f128 - f127b) / abs(lsb)}


# ---------------------------------------------------------------- the table for the model
def model_table(wd):
    """What model/characterise.py takes for the real-number model at this corner (model/params.md): the table
    f(band, icode) (16 bands x 9 icodes, Hz) at the lane's loads and settings, also written to vco_table.txt in
    wd, and Kp, drift and code settling at the band and icode nearest 625 MHz. Keys both plain (kp_up ...) and
    as the model's names (vco.kp_up ...)."""
    wd = Path(wd)
    r = ring_figures(wd, bench=False)
    write_table(wd, r["table"])
    out = {"table": r["table"]}
    for n in ("kp_up", "kp_dn", "drift_per_c", "drift_per_v", "t_code"):
        out[n] = float(r[n])
        out[f"vco.{n}"] = out[n]
    return out


# ---------------------------------------------------------------- start-up (L1)
def startup_time(t, o0, ob0, v, t0):
    """Time from t0 to the first rising crossing of o0 - ob0 after which every period is within 1 % of the
    run's last period and the swing of o0 over each period is > 80 % of vdd. None when that never happens
    (with at least three periods left to judge)."""
    c = crossings(t, o0 - ob0)
    if len(c) < 6:
        return None
    per = np.diff(c)
    p_end = per[-2:].mean()
    ok = []
    for k in range(len(per)):
        s = (t >= c[k]) & (t <= c[k + 1])
        swing = o0[s].max() - o0[s].min() if s.any() else 0.0
        ok.append(abs(per[k] / p_end - 1) <= 0.01 and swing >= 0.8 * v)
    bad = [k for k, g in enumerate(ok) if not g]
    first = bad[-1] + 1 if bad else 0
    if first > len(per) - 3:
        return None
    return max(c[first] - t0, 0.0)


START_TSTEP = "200p"  # the start-up runs' largest step: the edges are set by the truncation-error control (~18 ps
                      # steps while the ring runs); 50 ps gave the same start-up times within a period (ff)
START_MAX = 230e-9   # the longest a start-up run goes on after 90 % supply (the sequencer waits 256 ns)
START_JOBS = 4        # start-up sessions run side by side (nominal and the four seeds), one ngspice thread each
HOLD = 8e-9          # a run ends this long after the start it finds, once the ring runs in its own mode (its f
MODE_TOL = 2.0       # within 2 % of the f it runs at from the running-state .ic: the ff ring first runs ~6 % slow
HOLD_DRIFT = 0.1     # for ~70 ns) and its period no longer moves (% between the last four periods and the four before)


def start_done(t, o0, ob0, v, f_ref):
    """The start-up time of a run so far, once the run has shown it: the ring has met startup_time's test for
    HOLD, runs within MODE_TOL of f_ref and its period no longer moves (so the run's last period, the test's
    reference, is the final one)."""
    g = startup_time(t, o0, ob0, v, T90)
    if g is None:
        return None
    c = crossings(t, o0 - ob0)
    per = np.diff(c)
    if c[-1] - (T90 + g) < HOLD or len(per) < 8:
        return None
    if abs(1 / per[-4:].mean() / f_ref - 1) * 100 > MODE_TOL:
        return None
    if abs(per[-4:].mean() / per[-8:-4].mean() - 1) * 100 > HOLD_DRIFT:
        return None
    return g


def start_refs(sub, bands, icode, hdr, guess):
    """The f each band runs at with this header (a mismatch seed moves it by up to ~25 % at ff): a transient from
    the running-state .ic at the lane's settings, each band its own (`point`)."""
    L, _ = deck_head(sub, bands[0], icode, False, header=hdr, codes="b")
    L += [".save v(o0) v(ob0)"]
    s = Session(sub, L, "ref")
    try:
        return {b: point(s, b, icode, guess=guess[b])[0] for b in bands}
    finally:
        s.close()


def _startup_session(wd, bands, icode, f_ref, seed=None):
    """Start-up runs, one per band, in one ngspice session on this corner's header (mismatch on at `seed` when
    given): a supply ramp with no .ic, each run going on until start_done() or START_MAX after 90 % supply.
    f_ref: {band: f at icode} from the table (nominal); with a seed, measured under that seed (start_refs).
    Returns [start-up time or None] per band."""
    sub = Path(wd) / (f"seed{seed}" if seed is not None else "nom")
    sub.mkdir(exist_ok=True)
    hdr = spice.header_mismatch(sub, True, seed) if seed is not None else None
    v = spice.vdd()
    L, _ = deck_head(sub, bands[0], icode, False, ic=None, ramp=True, header=hdr)
    L += [".save v(o0) v(ob0)"]
    if seed is not None:
        f_ref = start_refs(sub, bands, icode, hdr, f_ref)
    s = Session(sub, L, "start", tstep=START_TSTEP)
    got = []
    try:
        for k, band in enumerate(bands):
            if k:
                s.cmd("\n".join(f"alter @vband{j}[pwl] = [ 0 0 {RAMP:.4e} {v * ((band >> j) & 1):g} ]"
                                for j in range(4)))
            s.tran(T90 + 20e-9)
            g = None
            while True:
                d = s.wave()
                g = start_done(d[:, 0], d[:, 1], d[:, 2], v, f_ref[band])
                if g is not None or s.t >= T90 + START_MAX:
                    break
                s.run_to(min(s.t + 5e-9, T90 + START_MAX))
            if g is None:     # judged as the old fixed-length runs were: on the whole run
                g = startup_time(d[:, 0], d[:, 1], d[:, 2], v, T90)
            np.savetxt(sub / f"start_b{band}.txt", d[:, :3], header="time v(o0) v(ob0)", comments="")
            got.append(g)
    finally:
        s.close()
    return got


def startup(wd, band_625, seed_base, fref):
    """Worst start-up time at icode 128: band 8 (the reset band) nominal and with each seed, band_625 nominal;
    the stuck-state check. fref: {band: f at icode 128} (nominal). Under signoff, mismatch comes from a copy of its
    header with the seed set (seeds offset from its own). Returns the worst time, the runs [(seed, band, time or
    None)], whether the ring left the stuck state and when."""
    v = spice.vdd()
    worst = 0.0
    runs = []
    seeds = [None] + [seed_base + s for s in SEEDS]
    bands = {sd: sorted({8, band_625}) if sd is None else [8] for sd in seeds}
    # the five sessions (nominal and four seeds) are independent ngspice runs in their own folders, one thread each:
    # run side by side (START_JOBS at a time); the nominal session's two runs set the wall time
    with ThreadPoolExecutor(max_workers=START_JOBS) as pool:
        gots = list(pool.map(lambda sd: _startup_session(wd, bands[sd], 128, {b: fref[b] for b in bands[sd]}, sd),
                             seeds))
    for seed, got in zip(seeds, gots):
        for band, g in zip(bands[seed], got):
            runs.append((seed, band, g))
            worst = max(worst, g if g is not None else 0.0)
    # the first cut's stuck state forced at full supply
    (t, a, b), = _startup_deck(wd, [band_625], 128, "stuck", 30e-9, ic=STUCK, ramp=False)
    left = startup_time(t, a, b, v, 0.0)
    return worst, runs, (1 if left is not None else 0), left


def _startup_deck(wd, bands, icode, name, tstop, ic=None, ramp=True, seed=None):
    """Start-up transients of fixed length, one per band, in one ngspice run (the stuck-state run); the header is
    this corner's, with mismatch on at `seed` when given. Returns [(t, o0, ob0)] per band."""
    sub = Path(wd) / (f"seed{seed}" if seed is not None else "nom")
    sub.mkdir(exist_ok=True)
    hdr = spice.header_mismatch(sub, True, seed) if seed is not None else None
    v = spice.vdd()
    L, _ = deck_head(sub, bands[0], icode, False, ic=ic, ramp=ramp, header=hdr)
    L += [".save v(o0) v(ob0)", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k, band in enumerate(bands):
        if k:
            for j in range(4):
                lev = v * ((band >> j) & 1)
                L.append(f"alter @vband{j}[pwl] = [ 0 0 {RAMP:.4e} {lev:g} ]" if ramp else
                         f"alter vband{j} dc = {lev:g}")
        L += [f"tran 50p {tstop * 1e9:.2f}n", f"wrdata {name}_b{band}.txt v(o0) v(ob0)", "destroy all"]
    L += ["quit", ".endc", ".end"]
    spice.run("\n".join(L) + "\n", sub, name)
    out = []
    for band in bands:
        d = np.loadtxt(sub / f"{name}_b{band}.txt", skiprows=1)
        out.append((d[:, 0], d[:, 1], d[:, 2]))
    return out


def seed_base():
    """0 outside signoff (seeds 1..4); under signoff its own seed, so the four runs differ from its samples."""
    s = os.environ.get("SIGNOFF_SEED")
    return int(s) * 10 if s and s.isdigit() else 0


FIG = {}     # the run's figures as they are measured: printed when the bench stops on a failure too
BAND_LINES = []


def print_figures():
    fig = dict(FIG)
    fig["cpu_s"] = os.times().children_user + os.times().children_system + time.process_time()
    for key, val in fig.items():
        print(f"{key} = {val:.6g}" if isinstance(val, float) else f"{key} = {val}")
    for line in BAND_LINES:
        print(line)
    sys.stdout.flush()


def ring_rows(wd, r, fig):
    """The figures of what ring_figures has measured so far (r), into fig."""
    if "table" not in r:
        return
    table = dict(r["table"])
    band, icode = r["band"], r["icode"]
    if "row" in r:      # band_625's row as transients: they check the table, then replace its row
        fig["interp_err_pct"] = max(abs(r["row"][i] / table[(band, i)] - 1) * 100 for i in ROW)
        for i in ROW:
            table[(band, i)] = r["row"][i]
    f = {k: v / 1e6 for k, v in table.items()}
    write_table(wd, table)
    if r.get("errs"):
        fig["settle_err_pct"] = max(r["errs"])
    fig["fmin_mhz"] = min(f[(b, 0)] for b in BANDS)
    fig["fmax_mhz"] = max(f[(b, 255)] for b in BANDS)
    fig["overlap_min_pct"] = min(f[(b, 255)] - f[(b + 1, 0)] for b in BANDS[:-1]) / 625 * 100
    fig["band_step_max_pct"] = max(f[(b + 1, 128)] - f[(b, 128)] for b in BANDS[:-1]) / 625 * 100
    fig["icode_span_min_pct"] = min(f[(b, 255)] - f[(b, 0)] for b in BANDS) / 625 * 100
    fig["icode_span_max_pct"] = max(f[(b, 255)] - f[(b, 0)] for b in BANDS) / 625 * 100
    fig["nonmonotonic_steps"] = sum(1 for b in BANDS for a, c in zip(ICODES[:-1], ICODES[1:])
                                    if f[(b, c)] <= f[(b, a)])
    fig["band_nonmonotonic"] = sum(1 for b in BANDS[:-1] if f[(b + 1, 128)] <= f[(b, 128)])
    fig["band_625"] = band
    fig["icode_625"] = icode
    fig["lsb_pct"] = (table[(band, 255)] - table[(band, 0)]) / 255 / F_TARGET * 100
    fig["lsb_min_pct"] = min(f[(b, 255)] - f[(b, 0)] for b in BANDS) / 255 / 625 * 100
    fig["lsb_max_pct"] = max(f[(b, 255)] - f[(b, 0)] for b in BANDS) / 255 / 625 * 100
    BAND_LINES[:] = [f"# band {b:2d}: {f[(b, 0)]:7.2f} .. {f[(b, 255)]:7.2f} MHz" for b in BANDS]
    # Kp at the 625 MHz point, the carry, and the model's figures under model/params.md's names
    if "f0" in r:
        fig["f_625_mhz"] = r["f0"] / 1e6
    for key in ("kp_up", "kp_dn", "kp_both"):
        if key in r:
            fig[f"{key}_pct"] = r[key] * 100
    for key in ("carry_kick_pct", "carry_settle_ns", "carry_step_lsb", "kp_up", "kp_dn", "drift_per_c",
                "drift_per_v", "t_code"):
        if key in r:
            fig[key] = r[key]


def main():
    wd = spice.workdir("vco")
    r = {}
    try:
        ring_figures(wd, bench=True, out=r)
    finally:
        ring_rows(wd, r, FIG)
    # clocks at lane loads: the real cells when all are in the netlist
    n = spice.netlist(wd, [c for c in CELLS if (spice.ROOT / "cells" / f"{c}.spice").exists()])
    real_ok = all(in_netlist(n, c) for c in ("fogrx_sa", "fogrx_alex", "fogrx_demux", "fogrx_div5"))
    fr = full_run(wd, r["band"], r["icode"], real_ok, f_guess=r["f0"])
    FIG["real_loads"] = 1 if real_ok else 0
    FIG["f_realload_err_pct"] = (fr["f"] / r["f0"] - 1) * 100
    FIG["phase_err_max_ui"] = fr["phase_err_max_ui"]
    for name, sp in zip(("ck0_ck90", "ck90_ck180", "ck180_ck270", "ck270_ck0"), fr["spacing_ps"]):
        FIG[f"spacing_{name}_ps"] = sp
    for name in ("idd_ma", "ckbuf_idd_ma", "ckw_idd_ma", "delay_ck0_ps", "duty_ck0_pct", "duty_ckw_pct"):
        FIG[name] = fr[name]
    print_figures()


def band_search(wd):
    """band_625 (the band whose f at icode 128 is nearest 625 MHz) and f at icode 128 of the bands measured on the
    way, band 8 (the reset band) and band_625 among them, as the sequencer's search would find them: I_sum of
    every band from one dc sweep, then transients (`point`) from band 8 to the band that log f, linear in
    log I_sum through the measured bands, points to, until two adjacent bands bracket 625 MHz."""
    L, _ = deck_head(wd, 8, 128, False, codes="b")
    L += [".save v(o0) v(ob0) v(bsel) @m.xclk.xvco.xps.msky130_fd_pr__pfet_01v8[id]"]
    s = Session(wd, L, "bands")
    CAL["scale"] = 1.0
    f = {}
    try:
        s.cmd("dc vbsel 0 15 1")
        cur = {int(round(b)): abs(i) for _, i, b in s.wave("@m.xclk.xvco.xps.msky130_fd_pr__pfet_01v8[id] v(bsel)")}
        s.cmd("destroy all")
        band, guess = 8, None
        while band is not None:
            f[band] = point(s, band, 128, guess=guess)[0]
            near = sorted(f, key=lambda x: abs(np.log(f[x] / F_TARGET)))
            ref = near[0]
            if any(abs(x - ref) == 1 and (f[x] - F_TARGET) * (f[ref] - F_TARGET) <= 0 for x in f):
                break
            e = 0.9
            if len(near) > 1 and cur[near[0]] != cur[near[1]]:
                e = np.log(f[near[0]] / f[near[1]]) / np.log(cur[near[0]] / cur[near[1]])
                e = e if e > 0.2 else 0.9
            target = cur[ref] * (F_TARGET / f[ref]) ** (1 / e)
            side = [x for x in BANDS if x not in f and (x > ref) == (f[ref] < F_TARGET)]
            band = min(side, key=lambda x: abs(np.log(cur[x] / target))) if side else None
            if band is not None:
                guess = f[ref] * (cur[band] / cur[ref]) ** e
    finally:
        s.close()
    return min(f, key=lambda x: abs(f[x] - F_TARGET)), f


def main_start():
    """The vco_start bench (`--start`): the ring's start-up, apart from the bands so that a fault judged on the bands
    (vco_overlap) does not pay for the start-up runs. band_search gives band_625 and the reference f at icode 128
    of band 8 and band_625; then startup() as described above. Prints band_625, startup_ns, stuck_state_left,
    stuck_leave_ns and cpu_s (the figures measured so far also when a run fails)."""
    wd = spice.workdir("vco_start")
    band, fref = band_search(wd)
    FIG["band_625"] = band
    worst, runs, left, t_left = startup(wd, band, seed_base(), fref)
    FIG["startup_ns"] = worst * 1e9
    FIG["stuck_state_left"] = left
    FIG["stuck_leave_ns"] = t_left * 1e9 if t_left is not None else float("nan")
    failed = [(seed, b) for seed, b, g in runs if g is None]
    FIG["startup_runs"] = len(runs)
    FIG["startup_runs_failed"] = len(failed)
    BAND_LINES[:] = [f"# start-up: band {b:2d}, {'nominal' if seed is None else 'seed %d' % seed}: "
                     + (f"{g * 1e9:.1f} ns" if g is not None else "no steady full-swing start") for seed, b, g in runs]
    if failed:
        raise RuntimeError(f"start-up: {len(failed)} run(s) did not reach the steady period with full swing within "
                           f"{START_MAX * 1e9:.0f} ns of 90 % supply: " + ", ".join(
                               f"band {b} {'nominal' if sd is None else 'seed %d' % sd}" for sd, b in failed))
    print_figures()


def load_caps():
    """`--loads`: the clock-input charge of the lane's real clock loads (four fogrx_sa, fogrx_alex, fogrx_div5 and
    four fogrx_demux, wired as in the bench's real-load run) driven by ideal rail-to-rail clocks (625 MHz, 50 ps
    edges, the four phases and ckw with ck0): for each clock, the charge its source delivers while high, over
    vdd, mean over cycles 3 to 10 (CAP_SAMPLER, CAP_CKW)."""
    wd = spice.workdir("vco_loads")
    T, TR, N = 1 / F_TARGET, 50e-12, 10
    v = spice.vdd()
    ph = (("ck0", 0.0), ("ck90", T / 4), ("ck180", T / 2), ("ck270", 3 * T / 4), ("ckw", 0.0))
    n = spice.netlist(wd, ["fogrx_sa", "fogrx_alex", "fogrx_demux", "fogrx_div5"])
    L = ["* vco bench --loads: the real clock loads on ideal clocks", f".include {spice.header(wd)}",
         f".include {n}", OPTIONS, "Vdd vdd 0 {vdd}"]
    L += [f"V{c} {c} 0 PULSE(0 {v:g} {dl:.4e} {TR:.1e} {TR:.1e} {T / 2 - TR:.4e} {T:.4e})" for c, dl in ph]
    L += ["Vlop lop 0 1.475", "Vlon lon 0 1.425",
          "xsd0 lop lon ck0 sd0 sd0b vdd 0 fogrx_sa", "xse0 lon lop ck90 se0 se0b vdd 0 fogrx_sa",
          "xsd1 lop lon ck180 sd1 sd1b vdd 0 fogrx_sa", "xse1 lon lop ck270 se1 se1b vdd 0 fogrx_sa",
          "Vpd pd_en 0 0",
          "xalex sd0 se0 sd1 se1 ck0 ck90 ck180 ck270 pd_en aup adn do0 eo0 do1 eo1 vdd 0 fogrx_alex",
          "xdiv ckw wclk load vdd 0 fogrx_div5"]
    L += [f"xdm_{d} {d} ckw load q0_{d} q1_{d} q2_{d} q3_{d} q4_{d} vdd 0 fogrx_demux"
          for d in ("do0", "eo0", "do1", "eo1")]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"tran {TSTEP} {N * T * 1e9:.3f}n",
          "wrdata loads.txt " + " ".join(f"i(V{c})" for c, _ in ph), "quit", ".endc", ".end"]
    spice.run("\n".join(L) + "\n", wd, "loads")
    d = np.loadtxt(wd / "loads.txt", skiprows=1)
    t = d[:, 0]
    for k, (c, dl) in enumerate(ph):
        q = []
        for m in range(2, N):
            sel = (t >= m * T + dl - 5e-12) & (t <= m * T + dl + T / 2 - 5e-12)
            q.append(np.trapezoid(-d[sel, k + 1], t[sel]) / v)
        print(f"cload_{c}_ff = {np.mean(q) * 1e15:.2f}")
        print(f"# {c}: cycles {min(q) * 1e15:.1f} .. {max(q) * 1e15:.1f} fF")
    print(f"cpu_s = {os.times().children_user + os.times().children_system + time.process_time():.1f}")


def plot(pattern="build/vco/{corner}", run="", out=spice.ROOT / "docs" / "plots" / "vco_bands.png"):
    """docs/plots/vco_bands.png from the vco_table.csv of the corners run so far (run folders `pattern`, relative
    to the project root, {corner} replaced by each of the five corners); `run` names the run in the title."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, colour in (("ss", "tab:red"), ("tt", "tab:green"), ("ff", "tab:blue"), ("ss_cold", "tab:purple"),
                           ("ff_hot_lv", "tab:orange")):
        p = spice.ROOT / pattern.format(corner=corner) / "vco_table.csv"
        if not p.exists():
            continue
        rows = list(csv.DictReader(open(p)))
        for b in BANDS:
            pts = sorted((int(r["icode"]), float(r["f_mhz"])) for r in rows if int(r["band"]) == b)
            ax.plot([x for x, _ in pts], [y for _, y in pts], color=colour, lw=0.8,
                    label=corner if b == 0 else None)
    ax.axhspan(562.5, 687.5, color="0.9", zorder=0, label="625 MHz +-10%")
    ax.set_xlabel("icode")
    ax.set_ylabel("f (MHz)")
    ax.set_title("fogrx_vco: 16 bands, f(icode) at lane loads (vco bench" + (f", {run}" if run else "") + ")",
                 fontsize=8)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if "--loads" in sys.argv:
        load_caps()
        sys.exit(0)
    if "--plot" in sys.argv:
        i = sys.argv.index("--plot")
        plot(*sys.argv[i + 1:i + 3])
        sys.exit(0)
    try:
        main_start() if "--start" in sys.argv else main()
    except Exception as e:  # a failed simulation or an unmeasurable figure: the figures measured so far, non-zero exit
        if FIG:
            print_figures()
        print(f"vco bench failed: {e}", file=sys.stderr)
        sys.exit(1)
