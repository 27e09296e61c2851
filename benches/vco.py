#!/usr/bin/env python3
"""vco bench: fogrx_vco with its five fogrx_ckbuf at lane loads, at one corner.

Prints (name = number): fmin_mhz, fmax_mhz, overlap_min_pct, kp_up_pct, kp_dn_pct, lsb_pct, icode_span_min_pct,
phase_err_max_ui, idd_ma, band_625, icode_625, f_625_mhz, startup_ns, stuck_state_left, carry_kick_pct,
carry_settle_ns, and beside them the band step, the LSB range over the bands, the interpolation check, the ckbuf
current and delay, the duty of ck0/ckw, the model's figures (kp_up, kp_dn, drift_per_c, drift_per_v, t_code) and
cpu_s. Writes f(band, icode), 16 bands x 9 icodes, to vco_table.txt (`band icode f_hz`) and vco_table.csv in its
run folder. `--plot [PATTERN]` draws docs/plots/vco_bands.png from the tables of the corners run so far (run
folders PATTERN, default build/vco/{corner}).

Every run uses the lane's simulator settings (spice.LANE_OPTIONS, spice.LANE_TSTEP), so the table is the ring the
lane simulates (design review L8).

Method.
- Frequency points (run_restart): each point a fresh transient from its own operating point, the ring started
  from the lane's `.ic` snapshot (IC). f is the mean of the last four whole periods (rising crossings of o0 - ob0),
  after >= 2.5 periods; the two periods before give the settling check. Each run is sized from a guess of f and
  re-run, longer, from the period it measured when it was too short (at most two re-runs: L3).
- The 144-point table: band and icode act only through the one current I_sum in the summing diode, so I_sum of
  every point comes from an operating point, and f(I_sum) from transients at SAMPLES (log-log interpolation).
  band_625's row is re-run point by point as transients and interp_err_pct prints the largest difference.
- Start-up (L1): a supply ramp 0 -> vdd in 100 ns (supplies, bias reference and the code levels together), no
  `.ic`, band 8 and band_625 at icode 128, nominal and with mismatch seeds 1..4 (MISMATCH_SEED, or signoff's seed
  offset by 1..4 under signoff). startup_ns is the worst time from vdd at 90 % to the first o0 - ob0 period after
  which the ring swings > 80 % of vdd and every period is within 1 % of the run's last period. A further run starts
  from the first cut's stuck state (o_k = ob_k, high for even k) forced by `.ic`: stuck_state_left = 1 when the ring
  runs from it.
- Carry (L7): one transient stepping icode 127 -> 128 -> 127 -> 191 at band_625; carry_kick_pct is how far the
  per-period f goes beyond the span of the step (relative to 625 MHz), carry_settle_ns the time from each carry
  to f within 1 LSB of its final value; t_code is the 1/e time of the 64-LSB step.
- The clock run at the 625 MHz point uses the real clock loads (fogrx_sa, fogrx_alex, fogrx_demux, fogrx_div5) when
  they are in the netlist: phase spacing, currents, duty, buffer delay.
"""
import csv
import os
import sys
import time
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
CAP_SAMPLER = "55f"   # fogrx_sa clock input 15 fF + 40 fF wire (estimate)
CAP_CKW = "100f"      # fogrx_div5 + 4 fogrx_demux clock inputs 60 fF + 40 fF wire (estimate)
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


def in_netlist(netlist_path, cell):
    return f".subckt {cell} " in Path(netlist_path).read_text()


def deck_head(wd, band, icode, real_loads, ic=IC, ramp=False, header=None):
    """Supplies, bias, codes, the ring, the eleven buffers of the lane and their loads, the lane's options, and
    the start-up .ic (ic=None: none). ramp=True: every supply and code level ramps 0 -> its value in RAMP.
    header: a corner header to use instead of the run's own (the start-up runs' mismatch seeds)."""
    h = header or spice.header(wd)
    have = [c for c in CELLS if (spice.ROOT / "cells" / f"{c}.spice").exists()]
    n = spice.netlist(wd, have)
    v = spice.vdd()
    sup = f"PWL(0 0 {RAMP:.3e} {v:g})" if ramp else "{vdd}"
    L = [f"* vco bench deck ({spice.corner()})", f".include {h}", f".include {n}", OPTIONS,
         f"Vdd vdd 0 {sup}", f"Vddv vddv 0 {sup}   $ the VCO alone (idd_ma)",
         f"Vddk vddk 0 {sup}   $ buffer ck0 alone (ckbuf_idd_ma)", f"Vddw vddw 0 {sup}   $ buffer ckw alone"]
    if in_netlist(n, "fogrx_bias"):
        iref = f"PWL(0 0 {RAMP:.3e} 100u)" if ramp else "100u"
        L += [f"Iref vdd iref {iref}",
              "xbias iref ib_ffe ib_la ib_bdet ib_sqr0 ib_sqr1 ib_vco vdd 0 fogrx_bias",
              "* the other outputs into diode-like 0.7 V sinks, as their blocks would take them"]
        L += [f"Vsink_{x} {x} 0 0.7" for x in ("ib_ffe", "ib_la", "ib_bdet", "ib_sqr0", "ib_sqr1")]
    else:
        L += ["Iib vdd ib_vco 50u   $ ideal 50 uA sourced into ib (no fogrx_bias in the netlist)"]
    L += ["cw_ib6 ib_vco 0 10f $ wire load (lane)"]
    for s in code_sources(band, icode):
        name, node, gnd, val = s.split()
        if ramp and (float(val) > 0 or name.startswith("Vband")):   # bands: PWL, so alter can re-set them
            s = f"{name} {node} {gnd} PWL(0 0 {RAMP:.3e} {val})"
        L.append(s)
    L += ["cw_up up 0 10f $ wire load (lane)", "cw_dn dn 0 10f $ wire load (lane)",
          "xvco band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn ib_vco",
          "+ o0 o1 o2 o3 ob0 ob1 ob2 ob3 vddv 0 fogrx_vco",
          "* the buffers exactly as in cells/fogrx_lane.spice",
          "xck0 o0 ob0 ck0 vddk 0 fogrx_ckbuf", "xck90 o2 ob2 ck90 vdd 0 fogrx_ckbuf",
          "xck180 ob0 o0 ck180 vdd 0 fogrx_ckbuf", "xck270 ob2 o2 ck270 vdd 0 fogrx_ckbuf",
          "xckw o0 ob0 ckw vddw 0 fogrx_ckbuf",
          "xdum1 o1 ob1 ckd1 vdd 0 fogrx_ckbuf", "xdum3 o3 ob3 ckd3 vdd 0 fogrx_ckbuf",
          "xdum1b ob1 o1 ckd1b vdd 0 fogrx_ckbuf", "xdum3b ob3 o3 ckd3b vdd 0 fogrx_ckbuf",
          "xdum0b ob0 o0 ckd0b vdd 0 fogrx_ckbuf", "xdum2b ob2 o2 ckd2b vdd 0 fogrx_ckbuf"]
    for ck in ("ck0", "ck90", "ck180", "ck270", "ckw"):
        L.append(f"cw_{ck} {ck} 0 40f $ wire load (clock phase, lane)")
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
        L += [f"cl_{ck} {ck} 0 {CAP_SAMPLER} $ sampler + alex clock input (estimate)"
              for ck in ("ck0", "ck90", "ck180", "ck270")]
        L += [f"cl_ckw ckw 0 {CAP_CKW} $ div5 + 4 demux clock inputs (estimate)"]
    if ic is not None:
        L.append(".ic " + " ".join(f"v({x})={v * ic[x]:g}" for x in RING))
    return L, n


def crossings(t, y, level=0.0):
    """Times of the rising crossings of y through level, linearly interpolated."""
    i = np.where((y[:-1] < level) & (y[1:] >= level))[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def falling(t, y, level=0.0):
    i = np.where((y[:-1] >= level) & (y[1:] < level))[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


CAL = {"scale": 0.8}   # f_pred's factor: a low guess until the first run measures this corner


def f_pred(band, icode):
    """A guess of f, only to size a transient (a too-short run is re-run from its measured period)."""
    return CAL["scale"] * 430e6 * ((12 + 1.0 * band + 2.55 * icode / 255) / 12) ** 0.95


N_AVG = 4        # periods averaged for f
N_BEFORE = 2.5   # periods before the measured ones (settling)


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


def _restart_deck(wd, points, name, tstops, conds):
    v = spice.vdd()
    L, _ = deck_head(wd, points[0][0], points[0][1], False)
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


def run_restart(wd, points, name, periods=None, conds=None):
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
                      None if conds is None else [conds[k] for k in todo])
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


def dac_currents(wd, points):
    """I_sum (the current in the VCO's summing diode XPS) at each (band, icode), by an operating point each."""
    v = spice.vdd()
    L, _ = deck_head(wd, points[0][0], points[0][1], False)
    L += [".control", "set num_threads=1"]
    prev = points[0]
    for k, p in enumerate(points):
        for src, old, new in ([(f"vband{j}", (prev[0] >> j) & 1, (p[0] >> j) & 1) for j in range(4)]
                              + [(f"vicode{j}", (prev[1] >> j) & 1, (p[1] >> j) & 1) for j in range(8)]):
            if old != new:
                L.append(f"alter {src} dc = {v * new:g}")
        prev = p
        L += ["op", f"let isum_{k} = -@m.xvco.xps.msky130_fd_pr__pfet_01v8[id]", f"print isum_{k}"]
    L += ["quit", ".endc", ".end"]
    fig = spice.figures(spice.run("\n".join(L) + "\n", wd, "dac"))
    out = []
    for k in range(len(points)):
        if f"isum_{k}" not in fig:
            raise RuntimeError(f"dac: no I_sum for {points[k]}")
        out.append(abs(fig[f"isum_{k}"]))
    return out


SAMPLES = [(b, 0) for b in range(0, 16, 2)] + [(15, 0), (15, 128), (15, 255)]
INFO = {}


def characterise(wd, bands=BANDS, icodes=ICODES, direct=None):
    """f(band, icode) in Hz at the run's corner, the ring at lane loads and the lane's settings:
    {(band, icode): f}.

    Up to 24 points (the lane's smaller table) every point is its own transient. A larger table is built in two
    steps, because band and icode act only through the one current I_sum they add into the summing diode: I_sum
    of every point from an operating point (exact, cheap), and f(I_sum) from transients at SAMPLES, which span
    the whole current range; each point's f is then read off f(I_sum) (log-log linear between neighbouring
    samples). `direct` lists further points to simulate as transients; they replace the interpolated values
    and their difference from the interpolation is kept in INFO["interp_err_pct"]."""
    wd = Path(wd)
    pts = [(b, i) for b in bands for i in icodes]
    if len(pts) <= 24:
        fs, INFO["settle_err_pct"] = run_restart(wd, [(b, i, 0, 0) for b, i in pts], "char")
        INFO["direct"] = set(pts)
        return dict(zip(pts, fs))
    extra = [p for p in (direct or []) if p not in SAMPLES]
    sim = SAMPLES + extra
    fs, INFO["settle_err_pct"] = run_restart(wd, [(b, i, 0, 0) for b, i in sim], "char")
    fsim = dict(zip(sim, fs))
    allp = sorted(set(pts) | set(sim))
    cur = dict(zip(allp, dac_currents(wd, allp)))
    xs = np.log([cur[p] for p in SAMPLES])
    ys = np.log([fsim[p] for p in SAMPLES])
    o = np.argsort(xs)
    xs, ys = xs[o], ys[o]
    # samples at the same I_sum (a band DAC fault can make two bands equal) are one point: their mean
    keep = np.concatenate([[True], np.diff(xs) > 2e-3])
    grp = np.cumsum(keep) - 1
    xs = np.array([xs[grp == g].mean() for g in range(grp[-1] + 1)])
    ys = np.array([ys[grp == g].mean() for g in range(grp[-1] + 1)])
    if not np.all(np.diff(ys) > 0):
        raise RuntimeError("f(I_sum) is not monotonic over the samples")

    def interp(p):
        x = np.log(cur[p])
        if x < xs[0] - 1e-9 or x > xs[-1] + 1e-9:
            raise RuntimeError(f"{p}: I_sum outside the sampled range")
        return float(np.exp(np.interp(x, xs, ys)))
    table = {p: interp(p) for p in pts}
    errs = [abs(fsim[p] / interp(p) - 1) * 100 for p in extra]
    INFO["interp_err_pct"] = max(errs) if errs else float("nan")
    INFO["direct"] = set(sim)
    INFO["isum"] = cur
    for p in sim:
        if p in table:
            table[p] = fsim[p]
    return table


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


def full_run(wd, band, icode, real_loads):
    """At the 625 MHz point: clocks, currents; returns the measured figures."""
    tstop = 7.5 / f_pred(band, icode)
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


def seeded_header(sub, seed):
    """This corner's header with the kit's mismatch on at a fixed seed: benches/spice.py's own (MISMATCH_SEED),
    or, under signoff, a copy of $SIGNOFF_HEADER with the mismatch switch on and the seed set."""
    import re
    h = os.environ.get("SIGNOFF_HEADER")
    if not h:
        old = os.environ.get("MISMATCH_SEED")
        os.environ["MISMATCH_SEED"] = str(seed)
        try:
            return spice.header(sub)
        finally:
            if old is None:
                os.environ.pop("MISMATCH_SEED", None)
            else:
                os.environ["MISMATCH_SEED"] = old
    text = Path(h).read_text()
    text, n1 = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    text, n2 = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", text)
    if not n1:
        text = ".param MC_MM_SWITCH=1\n" + text
    if not n2:
        text += f"\n.option seed={seed}\n"
    p = Path(sub) / "header_seed.spice"
    p.write_text(text)
    return p


def _startup_deck(wd, bands, icode, name, tstop, ic=None, ramp=True, seed=None):
    """Start-up transients, one per band, in one ngspice run (the codes' ramps re-set by `alter` between them);
    the header is this corner's, with mismatch on at `seed` when given. Returns [(t, o0, ob0)] per band."""
    sub = Path(wd) / (f"seed{seed}" if seed is not None else "nom")
    sub.mkdir(exist_ok=True)
    hdr = seeded_header(sub, seed) if seed is not None else None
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


def startup(wd, band_625, seed_base):
    """Worst start-up time over band 8 and band_625 at icode 128, nominal and seeds; the stuck-state check.
    Under signoff, mismatch comes from a copy of its header with the seed set (seeds offset from its own)."""
    v = spice.vdd()
    worst = 0.0
    runs = []
    bands = sorted({8, band_625})
    for seed in [None] + [seed_base + s for s in SEEDS]:
        tstop = T90 + 45e-9
        got = [None] * len(bands)
        for attempt in range(2):           # one longer re-run when a ring was still starting
            res = _startup_deck(wd, bands, 128, f"start_{attempt}", tstop, seed=seed)
            got = [startup_time(t, a, b, v, T90) for t, a, b in res]
            if all(g is not None for g in got):
                break
            tstop = T90 + 230e-9
        for band, g in zip(bands, got):
            if g is None:
                raise RuntimeError(f"start-up: band {band}, seed {seed}: the ring did not reach its steady "
                                   f"period with full swing within {(tstop - T90) * 1e9:.0f} ns of 90 % supply")
            runs.append((seed, band, g))
            worst = max(worst, g)
    # the first cut's stuck state forced at full supply
    (t, a, b), = _startup_deck(wd, [band_625], 128, "stuck", 30e-9, ic=STUCK, ramp=False)
    left = startup_time(t, a, b, v, 0.0)
    return worst, runs, (1 if left is not None else 0), left


# ---------------------------------------------------------------- carry (L7) and code settling
def code_steps(wd, band):
    """icode 127 -> 128 (t1) -> 127 (t2) -> 191 (t3) in one transient at band: per-period f. Returns the
    carry kick (% of 625 MHz beyond the step's span), the carry settling time (ns, worst of the two carries) and
    t_code (s, 1/e time of the 64-LSB step)."""
    v = spice.vdd()
    t1, t2, t3 = 15e-9, 40e-9, 60e-9
    tstop = t3 + 25e-9
    seq = [(0.0, 127), (t1, 128), (t2, 127), (t3, 191)]
    L, _ = deck_head(wd, band, 127, False)
    L = [x for x in L if not x.startswith("Vicode")]
    for j in range(8):
        pts = []
        for k, (ts, code) in enumerate(seq):
            lev = v * ((code >> j) & 1)
            if k == 0:
                pts.append(f"0 {lev:g}")
            else:
                prev = v * ((seq[k - 1][1] >> j) & 1)
                pts.append(f"{ts:.4e} {prev:g} {ts + 50e-12:.4e} {lev:g}")
        L.append(f"Vicode{j} icode{j} 0 PWL({' '.join(pts)})")
    L += [".save v(o0) v(ob0)", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          f"tran {TSTEP} {tstop * 1e9:.2f}n", "wrdata steps.txt v(o0) v(ob0)", "quit", ".endc", ".end"]
    spice.run("\n".join(L) + "\n", wd, "steps")
    d = np.loadtxt(Path(wd) / "steps.txt", skiprows=1)
    c = crossings(d[:, 0], d[:, 1] - d[:, 2])
    per = np.diff(c)
    tm = c[1:]
    f = 1 / per

    def level(a, b):
        s = (tm > a) & (tm <= b)
        if s.sum() < 3:
            raise RuntimeError("code steps: too few periods in a window")
        return f[s].mean()
    f127a = level(t1 - 6e-9, t1)
    f128 = level(t2 - 8e-9, t2)
    f127b = level(t3 - 8e-9, t3)
    f191 = level(tstop - 8e-9, tstop)
    lsb = abs(f191 - f127b) / 64
    kick, settle = 0.0, 0.0
    for ta, tb, fa, fb in ((t1, t2, f127a, f128), (t2, t3, f128, f127b)):
        s = (tm > ta) & (tm <= tb)
        lo, hi = min(fa, fb), max(fa, fb)
        ex = np.maximum(f[s] - hi, lo - f[s])
        kick = max(kick, max(ex.max(), 0.0) / F_TARGET * 100)
        off = np.abs(f[s] - fb) > lsb
        idx = np.where(off)[0]
        settle = max(settle, (tm[s][idx[-1]] - ta) if len(idx) else 0.0)
    s = tm > t3
    e = np.abs(f[s] - f191) / abs(f191 - f127b)
    idx = np.where(e > np.exp(-1))[0]
    t_code = (tm[s][idx[-1]] - t3) if len(idx) else per[s][0]
    return kick, settle * 1e9, t_code, {"f127": f127a, "f128": f128, "lsb_hz": lsb}


# ---------------------------------------------------------------- the model's figures
def kp_drift(wd, band, icode):
    """Kp up/dn at (band, icode) and the drift per degree and per volt (+10 C, +30 mV) at fixed codes."""
    T0, V0 = spice.temp(), spice.vdd()
    pts = [(band, icode, 0, 0), (band, icode, 1, 0), (band, icode, 0, 1), (band, icode, 1, 1)]
    fs, err = run_restart(wd, pts, "kp")
    cal = CAL["scale"]
    CAL["scale"] = cal * 0.9
    fd, _ = run_restart(wd, [(band, icode, 0, 0)] * 3, "drift", conds=[(T0, V0), (T0 + 10, V0), (T0, V0 + 0.03)])
    CAL["scale"] = cal
    log = (Path(wd) / "drift.log").read_text()
    if f"TEMP = {T0 + 10:.6f}" not in log:
        raise RuntimeError(f"drift: no run at {T0 + 10} C")
    return {"f0": fs[0], "kp_up": fs[1] / fs[0] - 1, "kp_dn": 1 - fs[2] / fs[0], "kp_both": fs[3] / fs[0] - 1,
            "drift_per_c": (fd[1] / fd[0] - 1) / 10, "drift_per_v": (fd[2] / fd[0] - 1) / 0.03,
            "settle_err_pct": err}


def model_table(wd):
    """What model/characterise.py takes for the real-number model at this corner (model/params.md): the table
    f(band, icode) (16 bands x 9 icodes, Hz) at the lane's loads and settings, also written to vco_table.txt in
    wd, and Kp, drift and code settling at the band and icode nearest 625 MHz. Keys both plain (kp_up ...) and
    as the model's names (vco.kp_up ...)."""
    wd = Path(wd)
    table = characterise(wd)
    band, icode = nearest_625(table)
    write_table(wd, table)
    k = kp_drift(wd, band, icode)
    _, _, t_code, _ = code_steps(wd, band)
    out = {"table": table, "kp_up": float(k["kp_up"]), "kp_dn": float(k["kp_dn"]),
           "drift_per_c": float(k["drift_per_c"]), "drift_per_v": float(k["drift_per_v"]), "t_code": float(t_code)}
    for n in ("kp_up", "kp_dn", "drift_per_c", "drift_per_v", "t_code"):
        out[f"vco.{n}"] = out[n]
    return out


def seed_base():
    """0 outside signoff (seeds 1..4); under signoff its own seed, so the four runs differ from its samples."""
    s = os.environ.get("SIGNOFF_SEED")
    return int(s) * 10 if s and s.isdigit() else 0


def main():
    wd = spice.workdir("vco")
    fig = {}
    table = characterise(wd)
    f = {k: v / 1e6 for k, v in table.items()}
    band, icode = nearest_625(table)
    # band_625's row as transients (they replace the interpolated row)
    fp, fig["settle_err_pct"] = run_restart(wd, [(band, i, 0, 0) for i in ROW], "row")
    fig["interp_err_pct"] = max(max(abs(fp[k] / table[(band, i)] - 1) * 100 for k, i in enumerate(ROW)),
                                INFO.get("interp_err_pct", 0.0))
    for k, i in enumerate(ROW):
        table[(band, i)] = fp[k]
        f[(band, i)] = fp[k] / 1e6
    write_table(wd, table)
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
    span = (table[(band, 255)] - table[(band, 0)]) / 255
    fig["lsb_pct"] = span / F_TARGET * 100
    fig["lsb_min_pct"] = min(f[(b, 255)] - f[(b, 0)] for b in BANDS) / 255 / 625 * 100
    fig["lsb_max_pct"] = max(f[(b, 255)] - f[(b, 0)] for b in BANDS) / 255 / 625 * 100
    # Kp and drift at the 625 MHz point (the model's figures)
    k = kp_drift(wd, band, icode)
    fig["f_625_mhz"] = k["f0"] / 1e6
    fig["kp_up_pct"] = k["kp_up"] * 100
    fig["kp_dn_pct"] = k["kp_dn"] * 100
    fig["kp_both_pct"] = k["kp_both"] * 100
    fig["settle_err_pct"] = max(fig["settle_err_pct"], k["settle_err_pct"])
    # the MSB carry in one transient, and the code settling
    kick, settle, t_code, st = code_steps(wd, band)
    fig["carry_kick_pct"] = kick
    fig["carry_settle_ns"] = settle
    fig["carry_step_lsb"] = (st["f128"] - st["f127"]) / st["lsb_hz"]
    # clocks at lane loads: the real cells when all are in the netlist
    n = spice.netlist(wd, [c for c in CELLS if (spice.ROOT / "cells" / f"{c}.spice").exists()])
    real_ok = all(in_netlist(n, c) for c in ("fogrx_sa", "fogrx_alex", "fogrx_demux", "fogrx_div5"))
    r = full_run(wd, band, icode, real_ok)
    fig["real_loads"] = 1 if real_ok else 0
    fig["f_realload_err_pct"] = (r["f"] / k["f0"] - 1) * 100
    fig["phase_err_max_ui"] = r["phase_err_max_ui"]
    for name, s in zip(("ck0_ck90", "ck90_ck180", "ck180_ck270", "ck270_ck0"), r["spacing_ps"]):
        fig[f"spacing_{name}_ps"] = s
    for name in ("idd_ma", "ckbuf_idd_ma", "ckw_idd_ma", "delay_ck0_ps", "duty_ck0_pct", "duty_ckw_pct"):
        fig[name] = r[name]
    # start-up from a supply ramp, nominal and with mismatch; the old stuck state
    worst, runs, left, t_left = startup(wd, band, seed_base())
    fig["startup_ns"] = worst * 1e9
    fig["stuck_state_left"] = left
    fig["stuck_leave_ns"] = t_left * 1e9 if t_left is not None else float("nan")
    # the model's figures under model/params.md's names
    fig["kp_up"] = k["kp_up"]
    fig["kp_dn"] = k["kp_dn"]
    fig["drift_per_c"] = k["drift_per_c"]
    fig["drift_per_v"] = k["drift_per_v"]
    fig["t_code"] = t_code
    fig["cpu_s"] = os.times().children_user + os.times().children_system + time.process_time()
    for key, val in fig.items():
        print(f"{key} = {val:.6g}" if isinstance(val, float) else f"{key} = {val}")
    for seed, b, t in runs:
        print(f"# start-up: band {b:2d}, {'nominal' if seed is None else 'seed %d' % seed}: {t * 1e9:.1f} ns")
    for b in BANDS:
        print(f"# band {b:2d}: {f[(b, 0)]:7.2f} .. {f[(b, 255)]:7.2f} MHz")


def plot(pattern="build/vco/{corner}", out=spice.ROOT / "docs" / "plots" / "vco_bands.png"):
    """docs/plots/vco_bands.png from the vco_table.csv of the corners run so far (run folders `pattern`, relative
    to the project root, {corner} replaced by tt, ss, ff)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, colour in (("ss", "tab:red"), ("tt", "tab:green"), ("ff", "tab:blue")):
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
    ax.set_title("fogrx_vco: 16 bands, f(icode) at lane loads (vco bench)")
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if "--plot" in sys.argv:
        i = sys.argv.index("--plot")
        plot(*sys.argv[i + 1:i + 2])
        sys.exit(0)
    try:
        main()
    except Exception as e:  # a failed simulation or an unmeasurable figure: no figures, non-zero exit
        print(f"vco bench failed: {e}", file=sys.stderr)
        sys.exit(1)
