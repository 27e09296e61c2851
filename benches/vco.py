#!/usr/bin/env python3
"""vco bench: fogrx_vco with its five fogrx_ckbuf at lane loads, at one corner.

Prints (name = number): fmin_mhz, fmax_mhz, overlap_min_pct, kp_up_pct, kp_dn_pct, lsb_pct, icode_span_min_pct,
phase_err_max_ui, idd_ma, band_625, icode_625, f_625_mhz, and beside them the band step, the LSB range over the
bands, the MSB carry step, the interpolation check, the ckbuf current and delay, the duty of ck0/ckw, the start-up
time and (tt only) drift_pct over -40..125 C and 1.71..1.89 V with the integral range left around 625 MHz.
Writes f(band, icode), 16 bands x 9 icodes, to vco_table.csv in its run folder. `--plot` draws
docs/plots/vco_bands.png from the tables of the corners run so far.

Method. The ring starts from the same .ic the lane uses (cells/fogrx_vco.spice header). Every frequency is one
whole period from the last three crossings (rising and falling) of o0 - ob0 after >= 2.5 periods, each point a
fresh transient from its own operating point; the half period before gives the settling check (< 0.02 %).
The ring carries the lane's loads: the five clock buffers and six dummy buffers of cells/fogrx_lane.spice, each
clock loaded by a capacitor (sampler phase 15 fF + 40 fF wire, ckw 60 fF + 40 fF) for the table, because the
buffers isolate the ring from what they drive; the clock run at the 625 MHz point uses the real cells
(fogrx_sa at 1.45 V CM, fogrx_alex with static data, four fogrx_demux and fogrx_div5 running) when they are in
the netlist and prints how far f moved (f_realload_err_pct).
The 144-point table is built in two steps to keep to a few CPU-minutes: band and icode act only through the one
current I_sum they add into the summing diode, so I_sum of every point comes from an operating point, and f(I_sum)
from transients at 11 points spanning the whole range (SAMPLES); each point reads f off that curve (log-log
linear). band_625's row is then re-run point by point as transients and interp_err_pct prints the largest
difference. The lane bench imports `characterise(wd, bands, icodes)`: up to 24 points it runs each as a transient.
"""
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BANDS = list(range(16))
ICODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
ROW = [0, 64, 128, 192, 255]   # band_625 icodes re-run as transients (check of the interpolated table)
RING = ["o0", "o1", "o2", "o3", "ob0", "ob1", "ob2", "ob3"]
# The start-up state of the ring (a snapshot just after o0 rises): 1 = vdd, 0 = vss.
IC = {"o0": 1, "ob0": 0, "o1": 0, "ob1": 1, "o2": 0, "ob2": 1, "o3": 0, "ob3": 1}
F_TARGET = 625e6
UI = 800e-12
CAP_SAMPLER = "55f"   # fogrx_sa clock input 15 fF + 40 fF wire (estimate)
CAP_CKW = "100f"      # fogrx_div5 + 4 fogrx_demux clock inputs 60 fF + 40 fF wire (estimate)
TSTEP = "20p"         # maximum time step, with trtol=1: the period agrees with a 2 ps run to 0.01 %
CELLS = ["fogrx_bias", "fogrx_vco", "fogrx_ckbuf", "fogrx_sa", "fogrx_alex", "fogrx_demux", "fogrx_div5"]


def code_sources(band, icode, up=0, dn=0):
    v = spice.vdd()
    s = [f"Vband{k} band{k} 0 {v * ((band >> k) & 1):g}" for k in range(4)]
    s += [f"Vicode{k} icode{k} 0 {v * ((icode >> k) & 1):g}" for k in range(8)]
    s += [f"Vup up 0 {v * up:g}", f"Vdn dn 0 {v * dn:g}"]
    return s


def in_netlist(netlist_path, cell):
    return f".subckt {cell} " in Path(netlist_path).read_text()


def deck_head(wd, band, icode, real_loads):
    """Supplies, bias, codes, the ring, the eleven buffers of the lane and their loads, and the start-up .ic."""
    h = spice.header(wd)
    have = [c for c in CELLS if (spice.ROOT / "cells" / f"{c}.spice").exists()]
    n = spice.netlist(wd, have)
    L = [f"* vco bench deck ({spice.corner()})", f".include {h}", f".include {n}",
         "Vdd vdd 0 {vdd}", "Vddv vddv 0 {vdd}   $ the VCO alone (idd_ma)",
         "Vddk vddk 0 {vdd}   $ buffer ck0 alone (ckbuf_idd_ma)", "Vddw vddw 0 {vdd}   $ buffer ckw alone"]
    if in_netlist(n, "fogrx_bias"):
        L += ["Iref vdd iref 100u",
              "xbias iref ib_ffe ib_la ib_bdet ib_sqr0 ib_sqr1 ib_vco vdd 0 fogrx_bias",
              "* the other outputs into diode-like 0.7 V sinks, as their blocks would take them"]
        L += [f"Vsink_{x} {x} 0 0.7" for x in ("ib_ffe", "ib_la", "ib_bdet", "ib_sqr0", "ib_sqr1")]
    else:
        L += ["Iib vdd ib_vco 50u   $ ideal 50 uA sourced into ib (no fogrx_bias in the netlist)"]
    L += ["cw_ib6 ib_vco 0 10f $ wire load (lane)"]
    L += code_sources(band, icode)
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
    v = spice.vdd()
    L.append(".ic " + " ".join(f"v({x})={v * IC[x]:g}" for x in RING))
    return L, n


def crossings(t, y, level=0.0):
    """Times of the rising crossings of y through level, linearly interpolated."""
    i = np.where((y[:-1] < level) & (y[1:] >= level))[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def falling(t, y, level=0.0):
    i = np.where((y[:-1] >= level) & (y[1:] < level))[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


CAL = {"scale": 0.8}   # f_pred's factor: 0.8 (a low guess at any corner) until the first run measures this corner


def f_pred(band, icode):
    """A low guess of f, only to size each transient: I_sum^0.73 from 440 MHz at band 0 (tt), times CAL."""
    return CAL["scale"] * 440e6 * ((10 + band + icode / 80) / 10) ** 0.73


def run_restart(wd, points, name, periods=4.0, conds=None):
    """One ngspice run over a list of (band, icode, up, dn): for each, `alter` the code sources and run a fresh
    transient from the .ic (its own operating point, so every bias node starts exact). f is one whole period
    from the last three crossings of o0 - ob0 (rising and falling), after >= 2.5 periods; the half-period
    before it gives the settling check. Returns (f in Hz per point, worst settling error in %)."""
    v = spice.vdd()
    L, _ = deck_head(wd, points[0][0], points[0][1], False)
    L += [".save v(o0) v(ob0)", ".options trtol=1", ".control", "set num_threads=1", "set wr_singlescale",
          "set wr_vecnames"]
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
        L += [f"tran {TSTEP} {periods / f_pred(p[0], p[1]) * 1e9:.3f}n", f"wrdata {name}_{k}.txt v(o0) v(ob0)",
              "destroy all"]
    L += ["quit", ".endc", ".end"]
    spice.run("\n".join(L) + "\n", wd, name)
    fs, errs = [], []
    for k, p in enumerate(points):
        d = np.loadtxt(Path(wd) / f"{name}_{k}.txt", skiprows=1)
        t, y = d[:, 0], d[:, 1] - d[:, 2]
        c = np.sort(np.concatenate([crossings(t, y), falling(t, y)]))
        if len(c) < 5:
            raise RuntimeError(f"{name}: point {p}: {len(c)} crossings, the ring did not run")
        per = c[-1] - c[-3]
        if c[-3] < 2.5 * per:
            raise RuntimeError(f"{name}: point {p}: less than 2.5 periods before the measured one")
        fs.append(1 / per)
        errs.append(abs((c[-2] - c[-4]) / per - 1))
    err = max(errs) * 100
    if conds is None:                             # next runs sized on what this corner measured
        CAL["scale"] = 0.95 * min(f / (f_pred(p[0], p[1]) / CAL["scale"]) for f, p in zip(fs, points))
    if err > 0.02:
        raise RuntimeError(f"{name}: not settled ({err:.3f} % between successive periods)")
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
    """f(band, icode) in Hz at the run's corner, the ring at lane loads: {(band, icode): f}.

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


def full_run(wd, band, icode, real_loads):
    """At the 625 MHz point: clocks, currents, start-up; returns the measured figures."""
    tstop = 6.5 / f_pred(band, icode)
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
    per = np.diff(tc)
    p_end = per[-1]
    settled = np.where(np.abs(per / p_end - 1) > 0.001)[0]
    startup = tc[settled[-1] + 1] if len(settled) else tc[0]
    t_a, t_b = tc[-4], tc[-1]                       # three whole periods at the end
    T = (t_b - t_a) / 3
    sel = (t >= t_a) & (t <= t_b)

    def mean(i):
        return np.trapezoid(i[sel], t[sel]) / (t_b - t_a)
    r = {"f": 1 / T, "idd_ma": mean(ivco) * 1e3, "ckbuf_idd_ma": mean(ick0) * 1e3,
         "ckw_idd_ma": mean(ickw) * 1e3, "startup_ns": startup * 1e9}
    # clock edges in the last three periods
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
    # delay from the o0 crossing to ck0 rising (the nearest ck0 edge after the crossing)
    c = tc[tc > t_a - T][0]
    r["delay_ck0_ps"] = (edges["ck0"][edges["ck0"] > c][0] - c) * 1e12
    # duty of ck0 and ckw
    for name, y in (("ck0", ck0), ("ckw", ckw)):
        ru = crossings(t, y, v / 2)
        fa = falling(t, y, v / 2)
        ru = ru[ru > t_a - T]
        fa1 = fa[fa > ru[0]][0]
        r[f"duty_{name}_pct"] = (fa1 - ru[0]) / T * 100
    return r


def drift(wd, band, icode):
    """f at fixed codes over temperature (-40 .. 125 C) and vdd (1.71 .. 1.89 V), this corner's process:
    nominal, then the four corners of the box (f is monotonic in each)."""
    cases = [(spice.temp(), spice.vdd()), (-40, 1.71), (-40, 1.89), (125, 1.71), (125, 1.89)]
    cal = CAL["scale"]
    CAL["scale"] = cal * 0.6                      # room for the slowest case (cold, low supply: -30 %)
    fs, _ = run_restart(wd, [(band, icode, 0, 0)] * len(cases), "drift", conds=cases)
    CAL["scale"] = cal
    log = (Path(wd) / "drift.log").read_text()
    for temp, _ in cases:
        if f"TEMP = {temp:.6f}" not in log:
            raise RuntimeError(f"drift: no run at {temp} C")
    return cases, fs


def main():
    wd = spice.workdir("vco")
    table = characterise(wd)
    write_table(wd, table)
    fig = {}
    f = {k: v / 1e6 for k, v in table.items()}
    fig["fmin_mhz"] = min(f[(b, 0)] for b in BANDS)
    fig["fmax_mhz"] = max(f[(b, 255)] for b in BANDS)
    fig["overlap_min_pct"] = min(f[(b, 255)] - f[(b + 1, 0)] for b in BANDS[:-1]) / 625 * 100
    fig["band_step_max_pct"] = max(f[(b + 1, 128)] - f[(b, 128)] for b in BANDS[:-1]) / 625 * 100
    fig["icode_span_min_pct"] = min(f[(b, 255)] - f[(b, 0)] for b in BANDS) / 625 * 100
    fig["icode_span_max_pct"] = max(f[(b, 255)] - f[(b, 0)] for b in BANDS) / 625 * 100
    nonmono = sum(1 for b in BANDS for a, c in zip(ICODES[:-1], ICODES[1:]) if f[(b, c)] <= f[(b, a)])
    fig["nonmonotonic_steps"] = nonmono
    band, icode = nearest_625(table)
    fig["band_625"] = band
    fig["icode_625"] = icode
    # band_625 at its 9 icodes as transients (they replace the interpolated row), the 625 MHz point with up,
    # dn and both, and the integral DAC's major carry 127 -> 128, in one run
    row = [(band, i, 0, 0) for i in ROW]
    pts = row + [(band, icode, 0, 0), (band, icode, 1, 0), (band, icode, 0, 1), (band, icode, 1, 1),
                 (band, 127, 0, 0), (band, 128, 0, 0)]
    fp, fig["settle_err_pct"] = run_restart(wd, pts, "kp")
    fig["interp_err_pct"] = max(abs(fp[k] / table[(band, i)] - 1) * 100 for k, i in enumerate(ROW))
    for k, i in enumerate(ROW):
        table[(band, i)] = fp[k]
        f[(band, i)] = fp[k] / 1e6
    write_table(wd, table)
    fig["interp_err_pct"] = max(fig["interp_err_pct"], INFO.get("interp_err_pct", 0.0))
    f0, fup, fdn, fboth, f127, f128 = fp[len(row):]
    fig["f_625_mhz"] = f0 / 1e6
    fig["kp_up_pct"] = (fup / f0 - 1) * 100
    fig["kp_dn_pct"] = (1 - fdn / f0) * 100
    fig["kp_both_pct"] = (fboth / f0 - 1) * 100
    span = (table[(band, 255)] - table[(band, 0)]) / 255
    fig["lsb_pct"] = span / F_TARGET * 100
    fig["lsb_min_pct"] = min(f[(b, 255)] - f[(b, 0)] for b in BANDS) / 255 / 625 * 100
    fig["lsb_max_pct"] = max(f[(b, 255)] - f[(b, 0)] for b in BANDS) / 255 / 625 * 100
    fig["carry_step_lsb"] = (f128 - f127) / span     # the MSB carry, in average LSBs of the band (1 = ideal)
    fig["row_monotonic"] = int(all(b > a for a, b in zip(fp[:len(row)], fp[1:len(row)])))
    # clocks at lane loads: capacitor estimates always; the real cells when all are in the netlist
    n = spice.netlist(wd, [c for c in CELLS if (spice.ROOT / "cells" / f"{c}.spice").exists()])
    real_ok = all(in_netlist(n, c) for c in ("fogrx_sa", "fogrx_alex", "fogrx_demux", "fogrx_div5"))
    r = full_run(wd, band, icode, real_ok)
    fig["real_loads"] = 1 if real_ok else 0
    # the table's capacitor loads against the real cells, same codes
    fig["f_realload_err_pct"] = (r["f"] / f0 - 1) * 100
    fig["phase_err_max_ui"] = r["phase_err_max_ui"]
    for k, s in zip(("ck0_ck90", "ck90_ck180", "ck180_ck270", "ck270_ck0"), r["spacing_ps"]):
        fig[f"spacing_{k}_ps"] = s
    for k in ("idd_ma", "ckbuf_idd_ma", "ckw_idd_ma", "delay_ck0_ps", "duty_ck0_pct", "duty_ckw_pct",
              "startup_ns"):
        fig[k] = r[k]
    fig["f_clockrun_mhz"] = r["f"] / 1e6
    if spice.corner() == "tt":
        cases, fs = drift(wd, band, icode)
        fn = fs[0]
        fig["drift_up_pct"] = (max(fs) / fn - 1) * 100
        fig["drift_dn_pct"] = (1 - min(fs) / fn) * 100
        fig["drift_pct"] = (max(fs) - min(fs)) / fn * 100
        room_up = (table[(band, 255)] - F_TARGET) / F_TARGET * 100
        room_dn = (F_TARGET - table[(band, 0)]) / F_TARGET * 100
        fig["icode_room_up_pct"] = room_up
        fig["icode_room_dn_pct"] = room_dn
        # the locked lane holds f: a rise of the free-running f is taken out by lowering icode, and so on
        fig["drift_covered"] = 1 if (fig["drift_up_pct"] <= room_dn and fig["drift_dn_pct"] <= room_up) else 0
        with open(wd / "vco_drift.csv", "w") as fh:
            fh.write("temp_c,vdd_v,f_mhz\n")
            for (tc_, v), fq in zip(cases, fs):
                fh.write(f"{tc_},{v},{fq / 1e6:.4f}\n")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    for b in BANDS:
        print(f"# band {b:2d}: {f[(b, 0)]:7.2f} .. {f[(b, 255)]:7.2f} MHz")


def plot(out=spice.ROOT / "docs" / "plots" / "vco_bands.png"):
    """docs/plots/vco_bands.png from the vco_table.csv of the corners run so far (build/vco/<corner>/)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, colour in (("ss", "tab:red"), ("tt", "tab:green"), ("ff", "tab:blue")):
        p = spice.ROOT / "build" / "vco" / corner / "vco_table.csv"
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
        plot()
        sys.exit(0)
    try:
        main()
    except Exception as e:  # a failed simulation or an unmeasurable figure: no figures, non-zero exit
        print(f"vco bench failed: {e}", file=sys.stderr)
        sys.exit(1)
