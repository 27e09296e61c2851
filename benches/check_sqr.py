#!/usr/bin/env python3
"""Short check of fogrx_sqr (the time-shared squarer + its low-pass) and fogrx_bias at one corner ($CORNER, tt).

Each instance is loaded as in fogrx_rxfe while a hold tracks: its load return rlo on fogrx_pcmp's resistor (the
kit's res_high_po_0p35 l=9.3, no trim current) and 0.6 pF (a hold capacitor) + wire_net on pwr. The input
under test is on path a (pc_sel = 0: the equaliser side, CM 1.25 V) or path b (pc_sel = 1: the limiter side, CM
1.45 V); the other path's inputs sit at their CM.
Decks (run one after another):
  bias  fogrx_bias: the six ib outputs swept together over pin voltage 0.3 to 1.2 V; supply current.
  sin   instances driven by a 625 MHz differential sine: amplitude sweep on path a and on path b, CM sweep 1.2 to
        1.5 V at 300 mVppd (path b), a 300 mVppd burst from 100 ns (settling), and a -100 mV CM step (1 ns edge)
        and ramp (20 ns) at 300 mVppd: the transient CM term AC coupling leaves (R2).
  prbs  the same amplitude sweep with a PRBS7 square wave at 1.25 Gb/s (80 ps edges), both paths.
  path  one instance with the same 300 mVppd sine on both paths, pc_sel 0 then 1 (450 ns each): the paths' relative
        gain difference (the model's sqr.path_mismatch) and pc_cal = 1 selecting path b.
  ac    input capacitance a side at 625 MHz of the selected and of the deselected path (the load the ffe and la see
        change between phases), the supply current, and the AC coupling's corner.
  mc    random mismatch: 12 instances with the kit's mismatch switch on (fixed seed), each through the path deck's
        sequence: sigma of the path mismatch (what one squarer leaves to the comparison), and of pwr at zero input.
The squarers' ib is an ideal 50 uA source here (the bias deck checks the real one).
Mean-square of the input: vd = A/2 * sin -> A^2/8; NRZ square of A Vppd -> A^2/4 (edges counted from the wave).
"""
import math
import sys

import numpy as np

import measure  # noqa: E402
import spice

AMPS = [0.0, 0.05, 0.1, 0.2, 0.3, 0.45]        # Vppd
CMS = [1.2, 1.3, 1.4, 1.5]                       # V, CM sweep at A_CM
A_CM = 0.3                                       # Vppd of the CM sweep, the settling burst and the CM step
F_SIN = 625e6
UI = 800e-12
T_END = 900e-9                                   # > 10 tau of the 80 ns low-pass
T_AVG = 100e-9                                   # pwr averaged over the last 100 ns (ripple of PRBS7 averages out)
T_BURST = 100e-9
T_STEP = 100e-9
N_MC = 12                                        # mismatch samples (one deck, fixed seed)
T_PH = 450e-9                                    # path deck: pc_sel = 0 for T_PH, then 1 for T_PH (> 8 tau each)
T_MC = 2 * T_PH
CM_A, CM_B = 1.25, 1.45                          # the equaliser's and the limiter's output common mode (tt)


def prbs7(n, seed=0x7F):
    """The PRBS7 of the measurement module, as a list."""
    return [int(b) for b in measure.prbs7(n, seed)]


def prbs_pwl(cm, half, t_end, edge=80e-12):
    """PWL for one side: cm +- half, NRZ PRBS7 at 1.25 Gb/s with linear edges."""
    bits = prbs7(int(t_end / UI) + 2)
    pts = [(0.0, cm + (half if bits[0] else -half))]
    for i in range(1, len(bits)):
        v0 = cm + (half if bits[i - 1] else -half)
        v1 = cm + (half if bits[i] else -half)
        if v1 != v0:
            t = i * UI
            pts.append((t - edge / 2, v0))
            pts.append((t + edge / 2, v1))
    pts.append((t_end + UI, pts[-1][1]))
    return "pwl(" + " ".join(f"{t:.4e} {v:.6f}" for t, v in pts) + ")"


def prbs_ms(a):
    """Mean square of the differential PRBS wave of a Vppd over the averaging window (edges included)."""
    bits = prbs7(int(T_END / UI) + 2)
    t = np.arange(T_END - T_AVG, T_END, 1e-12)
    i = (t // UI).astype(int)
    frac = t - i * UI
    lv = np.array([1.0 if b else -1.0 for b in bits])
    cur, prev = lv[i], lv[np.maximum(i - 1, 0)]
    edge = 80e-12
    w = np.clip((frac + edge / 2) / edge, 0, 1)
    v = np.where(frac < edge / 2, prev + (cur - prev) * w, cur) * a / 2
    return float(np.mean(v ** 2))


def header_lines(wd):
    return [f".include {spice.header(wd)}", f".include {spice.netlist(wd, ['fogrx_bias', 'fogrx_sqr'])}",
            spice.wires(), "Vdd vdd 0 {vdd}"]


def sqr_inst(name, vp, vn, path="b", sel=None, cal="0"):
    """One squarer with the input under test on path a or b (sources vp, vn), the other path at its CM, loaded as
    in the front end while a hold tracks; ib from an ideal 50 uA source (vdd). sel: a source for pc_sel (default:
    static, selecting the path under test)."""
    cm_other = CM_B if path == "a" else CM_A
    if path == "a":
        inp = f"ip_{name} in_{name} bp_{name} bn_{name}"
    else:
        inp = f"ap_{name} an_{name} ip_{name} in_{name}"
    other = ("bp", "bn") if path == "a" else ("ap", "an")
    sel = sel or ("0" if path == "a" else "{vdd}")
    return [f"Vp_{name} ip_{name} 0 {vp}", f"Vn_{name} in_{name} 0 {vn}",
            f"Vo1_{name} {other[0]}_{name} 0 {cm_other}", f"Vo2_{name} {other[1]}_{name} 0 {cm_other}",
            f"Vsel_{name} sel_{name} 0 {sel}", f"Vcal_{name} cal_{name} 0 {cal}",
            f"Ib_{name} vdd ib_{name} 50u",
            f"Vs_{name} vdd vdd_{name} 0",
            f"X{name} {inp} sel_{name} cal_{name} pwr_{name} rlo_{name} ib_{name} vdd_{name} 0 fogrx_sqr",
            f"XRLO_{name} rlo_{name} 0 0 sky130_fd_pr__res_high_po_0p35 l=9.3",
            f"CH_{name} pwr_{name} 0 0.61p", f"Cw_{name} pwr_{name} 0 {{wire_net}}"]


def fail(msg):
    print(f"check_sqr: {msg}", file=sys.stderr)
    sys.exit(1)


def avg_last(t, v):
    m = t >= T_END - T_AVG
    if m.sum() < 10:
        fail("too few points in the averaging window")
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def run_tran(wd, name, lines, nodes):
    raw = wd / f"{name}.raw"
    deck = "\n".join([f"* check_sqr {name}"] + header_lines(wd) + lines + [
        ".control", "set num_threads=1", "set filetype=binary",
        f"tran 20p {T_END} 0 50p",
        f"write {raw.name} " + " ".join(f"v({n})" for n in nodes),
        ".endc", ".end"])
    spice.run(deck, wd, name)
    d = spice.read_raw(raw)
    t = d["time"]
    return t, {n: d[f"v({n})"] for n in nodes}


def main():
    wd = spice.workdir("check_sqr")
    figs = {}

    # ---- bias: six outputs swept together over pin voltage ------------------------------------------------
    bias = "\n".join(["* check_sqr bias"] + header_lines(wd) + [
        "Iref vdd iref 100u", "Vpin pin 0 0.7",
        "Va1 pin p1 0", "Va2 pin p2 0", "Va3 pin p3 0", "Va4 pin p4 0", "Va5 pin p5 0", "Va6 pin p6 0",
        "XB iref p1 p2 p3 p4 p5 p6 vdd 0 fogrx_bias",
        ".control", "set num_threads=1", "op", "print -i(vdd)",
        "dc vpin 0.3 1.2 0.05"]
        + [f"print vecmin(i(va{k})) vecmax(i(va{k}))" for k in range(1, 7)]
        + [".endc", ".end"])
    out = spice.run(bias, wd, "bias")
    vals = []
    idd = None
    for line in out.splitlines():
        ls = line.strip()
        if ls.startswith("-i(vdd)"):
            idd = abs(float(ls.split("=")[1]))
        if ls.startswith("vecmin(i(va") or ls.startswith("vecmax(i(va"):
            vals.append(abs(float(ls.split("=")[1])))
    if idd is None or len(vals) != 12:
        fail("bias currents not measured")
    # supply: the 100 uA reference is counted (it comes from vdd), the 300 uA sunk by the pins too
    figs["bias_idd_ua"] = idd * 1e6
    figs["ib_min_ua"] = min(vals) * 1e6
    figs["ib_max_ua"] = max(vals) * 1e6
    figs["ib_err_max_pct"] = max(abs(v - 50e-6) for v in vals) / 50e-6 * 100

    # ---- sine deck --------------------------------------------------------------------------------------
    lines, nodes = [], []
    for cm, tag, path in ((CM_A, "f", "a"), (CM_B, "l", "b")):
        for a in AMPS:
            n = f"s{tag}{int(round(a * 1000)):03d}"
            lines += sqr_inst(n, f"sin({cm} {a / 4} {F_SIN})", f"sin({cm} {-a / 4} {F_SIN})", path)
            nodes.append(f"pwr_{n}")
    for cm in CMS:
        n = f"c{int(round(cm * 100))}"
        lines += sqr_inst(n, f"sin({cm} {A_CM / 4} {F_SIN})", f"sin({cm} {-A_CM / 4} {F_SIN})")
        nodes.append(f"pwr_{n}")
    lines += sqr_inst("burst", f"sin(1.45 {A_CM / 4} {F_SIN} {T_BURST})", f"sin(1.45 {-A_CM / 4} {F_SIN} {T_BURST})")
    nodes.append("pwr_burst")
    # CM step of -100 mV at T_STEP on both sides with the 300 mVppd sine running: 1 ns edge (worst case) and a
    # 20 ns ramp (the limiter's CM follows its swing, which the bottom detector moves no faster than ~20 UI)
    for n, edge in (("cmstep", 1e-9), ("cmramp", 20e-9)):
        lines += sqr_inst(n, f"sin(1.45 {A_CM / 4} {F_SIN})", f"sin(1.45 {-A_CM / 4} {F_SIN})")
        lines += [f"Vcs_{n} ip_{n}_s 0 pwl(0 0 {T_STEP} 0 {T_STEP + edge} -0.1)"]
        lines = [l.replace(f"Vp_{n} ip_{n} 0", f"Vp_{n} ip_{n} ip_{n}_s")
                 .replace(f"Vn_{n} in_{n} 0", f"Vn_{n} in_{n} ip_{n}_s") for l in lines]
        nodes.append(f"pwr_{n}")
    t, v = run_tran(wd, "sin", lines, nodes)

    def pw(n):
        return avg_last(t, v[f"pwr_{n}"])

    pwr0 = pw("sf000")
    figs["pwr0_mv"] = pwr0 * 1e3
    ms_sin = np.array([a * a / 8 for a in AMPS])
    dp_f = np.array([pw(f"sf{int(round(a * 1000)):03d}") for a in AMPS]) - pwr0
    dp_l = np.array([pw(f"sl{int(round(a * 1000)):03d}") for a in AMPS]) - pw("sl000")
    for a, d in zip(AMPS, dp_f):
        figs[f"dpwr_sin_{int(round(a * 1000)):03d}mvppd_mv"] = d * 1e3
    # gain: least squares through the origin, pwr step against mean square, up to 450 mVppd
    g = float(np.dot(ms_sin, dp_f) / np.dot(ms_sin, ms_sin))
    figs["gain_sin_v_per_v2"] = g
    figs["gain_sin_mv_per_mv2"] = g * 1e-3
    nz = ms_sin > 0
    figs["sqlaw_err_max_pct"] = float(np.max(np.abs(dp_f[nz] / (g * ms_sin[nz]) - 1)) * 100)
    # path b (CM 1.45 V) against path a (CM 1.25 V) at the same amplitude, each in its own instance (no mismatch):
    # the paths' systematic difference against the power term
    diff = np.array([pw(f"sl{int(round(a * 1000)):03d}") - pw(f"sf{int(round(a * 1000)):03d}") for a in AMPS])
    figs["path_diff_max_mv"] = float(np.max(np.abs(diff))) * 1e3
    k300 = AMPS.index(0.3)
    figs["path_diff_300mvppd_pct_power"] = float(diff[k300] / dp_f[k300] * 100)
    # CM sweep at A_CM (steady state): slope per 100 mV, and as an amplitude change
    pc = np.array([pw(f"c{int(round(cm * 100))}") for cm in CMS])
    slope = float(np.polyfit(CMS, pc, 1)[0])                  # V per V
    figs["cm_sens_dc_mv_per_100mv"] = slope * 0.1 * 1e3
    dpda = 2 * g * A_CM / 8                                   # d(pwr)/d(A) at A_CM for a sine
    figs["cm_sens_dc_equiv_mvppd_per_100mv"] = slope * 0.1 / dpda * 1e3
    figs["cm_sens_dc_pct_power_per_100mv"] = slope * 0.1 / (g * A_CM ** 2 / 8) * 100
    # CM step transient: pwr against the reference instance at the same amplitude and CM (no step)
    ref = v["pwr_sl300"]
    after = t >= T_STEP
    t500 = (t >= T_STEP + 490e-9) & (t <= T_STEP + 510e-9)
    if t500.sum() < 2:
        fail("CM step: no points 500 ns after the step")
    for n in ("cmstep", "cmramp"):
        dev = v[f"pwr_{n}"] - ref
        k_pk = int(np.argmax(np.abs(dev[after])))
        figs[f"{n}_peak_mv_per_100mv"] = float(dev[after][k_pk]) * 1e3
        figs[f"{n}_peak_pct_power"] = float(dev[after][k_pk] / (g * A_CM ** 2 / 8) * 100)
        figs[f"{n}_at_500ns_mv_per_100mv"] = float(np.mean(dev[t500])) * 1e3
    # settling: burst of A_CM from T_BURST; final = mean over the last window
    pb = v["pwr_burst"]
    p_init = float(np.mean(pb[(t > T_BURST - 20e-9) & (t < T_BURST)]))
    p_fin = avg_last(t, pb)
    step = p_fin - p_init
    if step <= 0:
        fail("burst gives no pwr step")
    # smooth the ripple over one sine period before the crossing search
    tt = np.arange(T_BURST, T_END, 10e-12)
    pbi = np.interp(tt, t, pb)
    nwin = int(round(1 / F_SIN / 10e-12))
    sm = np.convolve(pbi, np.ones(nwin) / nwin, mode="valid")
    tt = tt[nwin // 2: nwin // 2 + len(sm)]
    rel = (sm - p_init) / step
    i63 = np.argmax(rel >= 1 - math.exp(-1))
    out_1pct = np.where(np.abs(rel - 1) > 0.01)[0]
    if rel[i63] < 1 - math.exp(-1) or len(out_1pct) == 0 or out_1pct[-1] >= len(tt) - 1:
        fail("settling not measured")
    figs["tau_ns"] = (tt[i63] - T_BURST) * 1e9
    figs["settle_1pct_ns"] = (tt[out_1pct[-1]] - T_BURST) * 1e9

    # ---- PRBS deck --------------------------------------------------------------------------------------
    lines, nodes = [], []
    for cm, tag, path in ((CM_A, "f", "a"), (CM_B, "l", "b")):
        for a in AMPS:
            n = f"p{tag}{int(round(a * 1000)):03d}"
            lines += sqr_inst(n, prbs_pwl(cm, a / 4, T_END), prbs_pwl(cm, -a / 4, T_END), path)
            nodes.append(f"pwr_{n}")
    t, v = run_tran(wd, "prbs", lines, nodes)
    p0 = avg_last(t, v["pwr_pf000"])
    ms_p = np.array([prbs_ms(a) for a in AMPS])
    dpp = np.array([avg_last(t, v[f"pwr_pf{int(round(a * 1000)):03d}"]) for a in AMPS]) - p0
    for a, d in zip(AMPS, dpp):
        figs[f"dpwr_prbs_{int(round(a * 1000)):03d}mvppd_mv"] = d * 1e3
    gp = float(np.dot(ms_p, dpp) / np.dot(ms_p, ms_p))
    figs["gain_prbs_v_per_v2"] = gp
    figs["gain_prbs_over_sin"] = gp / g
    diffp = np.array([avg_last(t, v[f"pwr_pl{int(round(a * 1000)):03d}"]) - avg_last(t, v[f"pwr_pf{int(round(a * 1000)):03d}"])
                      for a in AMPS])
    figs["path_diff_prbs_max_mv"] = float(np.max(np.abs(diffp))) * 1e3
    m = t >= T_END - T_AVG
    w = v["pwr_pl450"][m]
    figs["ripple_prbs_450mvppd_mvpp"] = float(w.max() - w.min()) * 1e3
    figs["pwr_max_prbs_450mvppd_mv"] = float(w.max()) * 1e3

    # ---- path deck: the same sine on both paths, pc_sel 0 then 1; then pc_cal = 1 with pc_sel 0 -------------
    def path_lines(name):
        sel = f"pwl(0 0 {T_PH} 0 {T_PH + 0.1e-9} {{vdd}})"
        return [f"Vap_{name} ap_{name} 0 sin({CM_A} {A_CM / 4} {F_SIN})",
                f"Van_{name} an_{name} 0 sin({CM_A} {-A_CM / 4} {F_SIN})",
                f"Vbp_{name} bp_{name} 0 sin({CM_B} {A_CM / 4} {F_SIN})",
                f"Vbn_{name} bn_{name} 0 sin({CM_B} {-A_CM / 4} {F_SIN})",
                f"Vsel_{name} sel_{name} 0 {sel}", f"Ib_{name} vdd ib_{name} 50u",
                f"X{name} ap_{name} an_{name} bp_{name} bn_{name} sel_{name} cal_{name} pwr_{name} rlo_{name} "
                f"ib_{name} vdd 0 fogrx_sqr",
                f"XRLO_{name} rlo_{name} 0 0 sky130_fd_pr__res_high_po_0p35 l=9.3",
                f"CH_{name} pwr_{name} 0 0.61p", f"Cw_{name} pwr_{name} 0 {{wire_net}}"]

    def phases(t, v, name):
        a = t >= T_PH - 50e-9
        a &= t < T_PH
        b = t >= 2 * T_PH - 50e-9
        if a.sum() < 10 or b.sum() < 10:
            fail("path: too few points in a phase's averaging window")
        w = v[f"pwr_{name}"]
        return (float(np.trapezoid(w[a], t[a]) / (t[a][-1] - t[a][0])),
                float(np.trapezoid(w[b], t[b]) / (t[b][-1] - t[b][0])), float(w[0]))

    lines = path_lines("p0") + ["Vcal_p0 cal_p0 0 0"] + path_lines("p1") + ["Vcal_p1 cal_p1 0 {vdd}"]
    raw = wd / "path.raw"
    deck = "\n".join(["* check_sqr path"] + header_lines(wd) + lines + [
        ".control", "set num_threads=1", "set filetype=binary",
        f"tran 20p {T_MC} 0 50p", f"write {raw.name} v(pwr_p0) v(pwr_p1)", ".endc", ".end"])
    spice.run(deck, wd, "path")
    d = spice.read_raw(raw)
    t = d["time"]
    v = {"pwr_p0": d["v(pwr_p0)"], "pwr_p1": d["v(pwr_p1)"]}
    pa, pb, p0 = phases(t, v, "p0")
    figs["path_a_power_mv"] = (pa - p0) * 1e3
    figs["path_b_power_mv"] = (pb - p0) * 1e3
    figs["path_mismatch_pct"] = ((pa - p0) / (pb - p0) - 1) * 100
    ca, cb, c0 = phases(t, v, "p1")
    figs["cal_phase_diff_mv"] = (ca - cb) * 1e3         # pc_cal = 1: path b in both phases

    # ---- input capacitance (selected and deselected path) and supply of one instance ---------------------
    ac = "\n".join(["* check_sqr ac"] + header_lines(wd) + [
        f"Vp ip 0 dc {CM_B} ac 0.5", f"Vn in 0 dc {CM_B} ac -0.5", f"Vq iq 0 dc {CM_A} ac 0.5",
        f"Vr ir 0 dc {CM_A} ac -0.5", "Vsel sel 0 {vdd}", "Vcal cal 0 0", "Ib vdd ib 50u", "Vs vdd vdds 0",
        "X1 iq ir ip in sel cal pwr rlo ib vdds 0 fogrx_sqr",
        "XRLO rlo 0 0 sky130_fd_pr__res_high_po_0p35 l=9.3", "CH pwr 0 0.61p",
        ".control", "set num_threads=1", "op", "print i(vs)",
        f"ac lin 1 {F_SIN} {F_SIN}",
        f"print imag(-i(vp))/(2*pi*{F_SIN}*0.5)",
        f"print imag(-i(vq))/(2*pi*{F_SIN}*0.5)",
        "ac dec 50 10k 100meg",
        "let hg = mag(v(x1.gp) - v(x1.gn))",
        "meas ac hmax max hg",
        "let hc = hg / hmax",
        "meas ac fc when hc=0.7071 cross=1",
        "print hmax fc",
        ".endc", ".end"])
    out = spice.run(ac, wd, "ac")
    got = {}
    caps = []
    for l in out.splitlines():
        ls = l.strip()
        if ls.startswith("imag(") and "=" in ls:
            caps.append(float(ls.split("=")[1].split()[0].replace(",", "")))
        for key in ("i(vs)", "hmax", "fc"):
            if ls.startswith(key) and "=" in ls and key not in got:
                got[key] = float(ls.split("=")[1].split()[0].replace(",", ""))
    if len(got) != 3 or len(caps) != 2:
        fail(f"ac figures not measured: {sorted(got)}, {len(caps)} capacitances")
    figs["sqr_idd_ua"] = abs(got["i(vs)"]) * 1e6 + 50.0       # + its ib (50 uA from the bias cell)
    figs["cin_selected_ff"] = caps[0] * 1e15
    figs["cin_deselected_ff"] = caps[1] * 1e15
    figs["coupling_corner_khz"] = got["fc"] * 1e-3
    figs["coupling_gain_at_100mhz"] = got["hmax"]

    # ---- random mismatch (the kit's MC mismatch switch on, fixed seed): N_MC instances through the path deck ----
    hmc = spice.header_mismatch(wd, True)                    # the header's own seed (fixed)
    lines, nodes = [f".include {hmc}", f".include {spice.netlist(wd, ['fogrx_bias', 'fogrx_sqr'])}",
                    spice.wires(), "Vdd vdd 0 {vdd}"], []
    for i in range(N_MC):
        lines += path_lines(f"m{i}") + [f"Vcal_m{i} cal_m{i} 0 0"]
        nodes.append(f"pwr_m{i}")
    raw = wd / "mc.raw"
    deck = "\n".join(["* check_sqr mc"] + lines + [
        ".control", "set num_threads=1", "set filetype=binary",
        f"tran 20p {T_MC} 0 50p", f"write {raw.name} " + " ".join(f"v({n})" for n in nodes),
        ".endc", ".end"])
    spice.run(deck, wd, "mc")
    d = spice.read_raw(raw)
    t = d["time"]
    v = {n: d[f"v({n})"] for n in nodes}
    res = np.array([phases(t, v, f"m{i}") for i in range(N_MC)])
    pm = (res[:, 0] - res[:, 2]) / (res[:, 1] - res[:, 2]) - 1
    figs["mc_samples"] = N_MC
    figs["mc_pwr0_sigma_mv"] = float(np.std(res[:, 2], ddof=1)) * 1e3
    figs["mc_path_mismatch_sigma_pct"] = float(np.std(pm, ddof=1)) * 100
    figs["mc_path_mismatch_mean_pct"] = float(np.mean(pm)) * 100

    for k, val in figs.items():
        if not math.isfinite(val):
            fail(f"{k} not measured")
        print(f"{k} = {val:.6g}")


if __name__ == "__main__":
    main()
