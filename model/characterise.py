#!/usr/bin/env python3
"""Characterisation of the fogrx blocks for the real-number model: writes model_params.txt, chan_fir.txt and
vco_table.txt (model/params.md is the contract: every name, its unit and meaning).

    python3 model/characterise.py          (in $SIGNOFF_DIR under signoff, else build/model/<corner>/)
    characterise(wd) -> Path of model_params.txt   (the model, lane and pdet benches call this)

Short block decks, one after another, at the corner of benches/spice.py (under signoff: $SIGNOFF_HEADER and
$SIGNOFF_NETLIST), each with the lane's simulator settings (spice.LANE_OPTIONS, one thread; spice.LANE_TSTEP
unless a deck names its own step):

  chan   TX (one +1 bit: +-0.4 V a side open circuit, 50 ohm, 250 ps linear edges), 200 fF, the channel, the
         board's AC coupling, 200 fF pads, fogrx_term and fogrx_ffe's input (as benches/lane.py drives them).
         chan_fir.txt: the pad's differential voltage at dt = UI/32 from the bit's start (the middle of its
         rising edge), to 160 UI after the pulse's peak.
  ffe    benches/eq.py's `model_params(wd)` when it exists; until then a fit of an ac sweep of term + ffe at each
         code: H_K = (G_f,K + G_h,K s tau_hp / (1 + s tau_hp)) / (1 + s tau_out), the branches linear (marked).
  la     (a) tran: la + bdet on an 8-on/8-off square wave at the ffe's output CM, long-run level 300 -> 150 ->
         300 mVppd: alpha (flat la swing / input level); (b) la alone with vctl held where the loop held it at
         300 mVppd: ac per stage (gain, tau = 1 / (2 pi f_-3dB)) and a slow ramp of the input (quasi-static: the dc
         transfer), each stage fitted as a * tanh(x / v); (c) bdet alone: ac of its preamp (tau_pre), 8/8 square
         waves of 50 to 300 mVppd then none: the hold's release (s_rel), the RC to vsw (tau_rc), and g, n of the
         hold's law, fitted with the model's equations on the deck's input to vsw above its no-input level;
         (d) k_sw, the swing loop's integrator, fitted with the model's la and detectors on (a)'s input to the la
         swing's envelope (16-UI periods) over both steps.
  pcmp   fogrx_sqr with fogrx_pcmp over a window (phase A: the ffe input, phase B: the la input, 200 ns each),
         a 625 MHz sine of 250 mVppd: sqr.gain (hold step per mean square), sqr.tau (one-pole fit of hold A's rise),
         sqr.path_mismatch (phase A's step over phase B's, less 1, same sine on both inputs); with pc_cal = 1 at
         trim codes 8 and 24: pcmp.trim_lsb and pcmp.offset (hold A - hold B at trim 0); trim 8 with fogrx_pcmp's
         pc_cal = 0: pcmp.centre (its half unit, taken off outside calibration). pcmp.resid is the pdet
         bench's mismatch run, not a block deck: written 0 and marked.
  sa     fogrx_sa at the limiter's output CM, ideal clock (625 MHz, 50 ps edges), q loaded as in the lane:
         clock-to-q at 100 mV (t_clkq) and 10 mV; a slow staircase up and down (0.25 mV steps) for the trip points
         after a 0 and after a 1: hyst = up-trip - down-trip, offset = their mean.
  alex   four fogrx_sa and fogrx_alex on ideal clocks, 40 bits of 200 mVppd PRBS7 at the limiter's CM, the data
         late by 0.15 UI for half the run (dn votes) then early (up votes): t_updn from the ck0 rising edge that samples
         the last data bit a vote uses to the up/dn change (sampler included), each change checked against the
         Alexander rule.
  demux  fogrx_div5 and one fogrx_demux on an ideal ckw (625 MHz, 100 ps edges): ckw edge to wclk rise, load edge
         to the last q change.
  vco    benches/vco.py's `model_table(wd)` when it exists; until then vco.characterise (16 bands x 9 icodes at
         lane loads), Kp from the 625 MHz point with up and with dn, drift from that point at +10 C and +30 mV,
         t_code from a band step in one transient (marked as the fallback).

Prints every parameter as `name = number` and `cpu_s` (this process and its ngspice children). Exits non-zero when a
simulation fails or a parameter cannot be measured.
"""
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import spice    # noqa: E402
import measure  # noqa: E402

UI = 800e-12
DT = UI / 32                      # the model's step
TSTEP = spice.LANE_TSTEP          # 20 ps maximum step, as the lane
OPTS = spice.LANE_OPTIONS         # Gear, KLU
TX_SWING = 0.4                    # V a side, open circuit (800 mVppd matched)
TX_EDGE = 250e-12                 # 0-100 % linear edge (150 ps 20-80 %), as benches/lane.py
C_PAD = "200f"
FIR_TAIL_UI = 160                 # chan_fir.txt runs to this many UI after the pulse's peak
LA_LEVELS = [(0.300, 400e-9), (0.150, 300e-9), (0.300, 300e-9)]   # la + bdet tran: level (Vppd), duration
LA_STEP = "80p"   # the 8/8 wave is flat for 6.4 ns between edges: the maximum step sets the cost, the edges are refined
                  # (80 against 40 ps: alpha +0.03 %, the stage taus within 0.1 %, the bdet and loop fits unchanged; tt)
LA_RAMP = "0 -0.4 600n -0.02 1000n 0.02 1600n 0.4"   # the la stages' transfer: a slow ramp (see la(), part b)
LA_LOADS = ("CLP outp 0 30f $ 4 x fogrx_sa + fogrx_sqr (as check_la)\nCLN outn 0 30f\n"
            "CWP outp 0 {wire_net}\nCWN outn 0 {wire_net}\n"
            "CFP inp 0 10f $ fogrx_sqr\nCFN inn 0 10f\nCWFP inp 0 {wire_ffe_out}\nCWFN inn 0 {wire_ffe_out}\n")
CLK_PER = 2 * UI
CLK_TR = 50e-12


class Fail(Exception):
    pass


def cpu_s():
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def cells_for(names):
    """The netlist to include: signoff's, or these cells from cells/."""
    return spice.netlist(WD[0], names)


WD = [None]


def head(wd, title, cells):
    return [f"* characterise: {title} ({spice.corner()})", f".include {spice.header(wd)}",
            f".include {cells_for(cells)}", spice.wires(), OPTS]


def control(lines, raw, vecs, tstop, tstep=TSTEP):
    return lines + [".control", "set num_threads=1", "set filetype=binary",
                    f"tran {tstep} {tstop:.5e} 0 {tstep}", f"write {raw} " + " ".join(vecs), ".endc", ".end"]


def run(wd, name, lines):
    spice.run("\n".join(lines) + "\n", wd, name)
    return {k.lower(): np.real(v) for k, v in spice.read_raw(Path(wd) / f"{name}.raw").items()}


def cross(t, v, level, rising):
    """All crossings of level (linear interpolation), rising or falling."""
    a, b = v[:-1] - level, v[1:] - level
    k = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])


def fit_tanh(x, y):
    """y = a tanh(x / v): v on a log grid, refined three times; a by least squares at each v."""
    best = None
    lo, hi = 1e-3, 20.0
    for _ in range(4):
        for v in np.geomspace(lo, hi, 80):
            t = np.tanh(x / v)
            a = float(np.dot(t, y) / np.dot(t, t))
            e = float(np.sum((y - a * t) ** 2))
            if best is None or e < best[0]:
                best = (e, a, v)
        lo, hi = best[2] / 1.2, best[2] * 1.2
    rms = math.sqrt(best[0] / len(x))
    return best[1], best[2], rms


def fit_pole(t, y, t0, t1, min_step=1e-4):
    """Time constant of a one-pole step response of y from t0, settling at its mean over the last 10 % of
    [t0, t1]: least squares of the normalised response against 1 - exp(-(t - t0) / tau)."""
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m] - t0, y[m]
    y0 = yy[0]
    y1 = float(np.mean(yy[tt > 0.9 * (t1 - t0)]))
    if abs(y1 - y0) < min_step:
        raise Fail("no step to fit a pole to")
    z = (yy - y0) / (y1 - y0)
    best = None
    for tau in np.geomspace(1e-10, (t1 - t0), 400):
        e = float(np.sum((z - (1 - np.exp(-tt / tau))) ** 2))
        if best is None or e < best[0]:
            best = (e, tau)
    return best[1]


def pwl(pts, cm, sign):
    return "pwl(" + " ".join(f"{t:.5e} {cm + sign * v:.6f}" for t, v in pts) + ")"


def clock(name, node, delay, vdd):
    return f"V{name} {node} 0 PULSE(0 {vdd} {delay:.5e} {CLK_TR} {CLK_TR} {UI - CLK_TR:.5e} {CLK_PER:.5e})"


# ---------------------------------------------------------------- channel
def chan(wd, P, C):
    vdd = spice.vdd()
    t0 = 1e-9                                   # the bit's start (middle of its rising edge)
    import budget
    t_pk = budget.pulse_peak_delay()            # from the TX bit's centre to the pulse peak (for the window)
    t_end = t0 + UI / 2 + t_pk + FIR_TAIL_UI * UI
    pts = [(0.0, 0.0), (t0 - TX_EDGE / 2, 0.0), (t0 + TX_EDGE / 2, TX_SWING),
           (t0 + UI - TX_EDGE / 2, TX_SWING), (t0 + UI + TX_EDGE / 2, 0.0)]
    L = head(wd, "channel pulse", spice.CELLS) + [
        f".include {budget.channel_spice(wd)}",
        "vvdd vdd 0 {vdd}", "iib vdd ib 50u $ the ffe's ib (its input load does not depend on it)",
        f"vtxp txp 0 {pwl(pts, 0.9, 1)}", f"vtxn txn 0 {pwl(pts, 0.9, -1)}",
        "rtxp txp tx1p 50", "rtxn txn tx1n 50", f"ctxp tx1p 0 {C_PAD}", f"ctxn tx1n 0 {C_PAD}",
        "xch tx1p tx1n rx1p rx1n fogrx_channel", "cacp rx1p padp 100n", "cacn rx1n padn 100n",
        f"cpadp padp 0 {C_PAD}", f"cpadn padn 0 {C_PAD}",
        "xterm padp padn vdd 0 fogrx_term",
        "xffe padp padn fop fon 0 0 0 ib vdd 0 fogrx_ffe",
        "cfop fop 0 130f $ la + bdet + sqr (estimate)", "cfon fon 0 130f",
        "cwfop fop 0 {wire_ffe_out}", "cwfon fon 0 {wire_ffe_out}"]
    r = run(wd, "chan", control(L, "chan.raw", ["v(padp)", "v(padn)"], t_end))
    t, v = r["time"], r["v(padp)"] - r["v(padn)"]
    # the pad's quiescent offset (before the pulse arrives) is not signal
    v = v - float(np.mean(v[t < t0]))
    ts = t0 + np.arange(int((t_end - t0) / DT)) * DT
    fir = np.interp(ts, t, v)
    k = int(np.argmax(fir))
    P["chan.n"] = len(fir)
    C["chan.n"] = (f"taps at dt = UI/32 from the bit's start; peak {fir[k] * 1e3:.2f} mV at {k * DT * 1e9:.3f} ns; "
                   f"sum over the taps / 32 = {fir.sum() / 32 * 1e3:.2f} mV (the long-run level of a run of ones, "
                   "a side of the eye)")
    with open(Path(wd) / "chan_fir.txt", "w") as fh:
        fh.write(f"# generated by model/characterise.py ({spice.corner()}): pad differential voltage (V) for one "
                 f"transmitted +1 bit, at t = n * {DT:.4g} s from the bit's start; columns: t, v\n")
        for n, x in enumerate(fir):
            fh.write(f"{n * DT:.5e} {x:.6e}\n")
    INFO["chan_peak_mv"] = fir[k] * 1e3
    INFO["chan_peak_ns"] = k * DT * 1e9
    INFO["chan_tail_mv"] = float(np.max(np.abs(fir[-32:]))) * 1e3


# ---------------------------------------------------------------- ffe
def ffe(wd, P, C):
    import eq
    if hasattr(eq, "model_params"):
        figs = {}
        got = eq.model_params(wd, figs)
        INFO["ffe_cm_v"] = float(figs["vocm_v"])      # the squarer's equaliser input sits there
        for k, v in got.items():
            if k.startswith("ffe."):
                P[k] = float(v)
        need = [f"ffe.{n}.{c}" for n in ("a_flat", "v_flat", "a_hp", "v_hp") for c in range(8)] + \
            ["ffe.tau_hp", "ffe.tau_out"]
        miss = [n for n in need if n not in P]
        if miss:
            raise Fail("eq.model_params lacks " + ", ".join(miss))
        C["ffe.tau_hp"] = "from benches/eq.py model_params"
        return
    # fallback: ac fit, branches linear
    L = head(wd, "ffe ac (fallback until eq.model_params)", spice.CELLS) + [
        "vvdd vdd 0 {vdd}", "vhi vhi 0 {vdd}", "vlo vlo 0 0", "vdm dm 0 dc 0 ac 1"]
    vec = []
    for k in range(8):
        b = ["vhi" if (k >> i) & 1 else "vlo" for i in (2, 1, 0)]
        L += [f"ep{k} sp{k} 0 dm 0 0.5", f"en{k} sn{k} 0 dm 0 -0.5",
              f"rsp{k} sp{k} pp{k} 50", f"rsn{k} sn{k} pn{k} 50", f"cpp{k} pp{k} 0 {C_PAD}", f"cpn{k} pn{k} 0 {C_PAD}",
              f"ccp{k} pp{k} qp{k} 100n", f"ccn{k} pn{k} qn{k} 100n",
              f"xterm{k} qp{k} qn{k} vdd 0 fogrx_term", f"iib{k} vdd ib{k} 50u",
              f"xffe{k} qp{k} qn{k} op{k} on{k} {' '.join(b)} ib{k} vdd 0 fogrx_ffe",
              f"cop{k} op{k} 0 130f $ la + bdet + sqr (estimate)", f"con{k} on{k} 0 130f",
              f"cwop{k} op{k} 0 {{wire_ffe_out}}", f"cwon{k} on{k} 0 {{wire_ffe_out}}"]
        vec += [f"v(qp{k})", f"v(qn{k})", f"v(op{k})", f"v(on{k})"]
    L += [".control", "set num_threads=1", "set filetype=binary", "ac dec 20 1meg 4g",
          "write ffe_ac.raw " + " ".join(vec), ".endc", ".end"]
    spice.run("\n".join(L) + "\n", wd, "ffe_ac")
    r = {k.lower(): v for k, v in spice.read_raw(Path(wd) / "ffe_ac.raw").items()}
    f = np.real(r["frequency"])
    s = 2j * np.pi * f
    H = [(r[f"v(op{k})"] - r[f"v(on{k})"]) / (r[f"v(qp{k})"] - r[f"v(qn{k})"]) for k in range(8)]
    best = None
    for th in np.geomspace(30e-12, 1e-9, 40):
        for to in np.geomspace(10e-12, 300e-12, 40):
            bf = 1 / (1 + s * to)
            bh = s * th / (1 + s * th) / (1 + s * to)
            A = np.vstack([np.concatenate([bf.real, bf.imag]), np.concatenate([bh.real, bh.imag])]).T
            err, gs = 0.0, []
            for h in H:
                y = np.concatenate([h.real, h.imag])
                g, *_ = np.linalg.lstsq(A, y, rcond=None)
                err += float(np.sum((A @ g - y) ** 2))
                gs.append(g)
            if best is None or err < best[0]:
                best = (err, th, to, gs)
    _, th, to, gs = best
    V = 10.0   # linear branches (fallback): tanh(0.4 / 10) is 0.05 % short of linear at the full pad swing
    for k, (gf, gh) in enumerate(gs):
        P[f"ffe.a_flat.{k}"] = gf * V
        P[f"ffe.v_flat.{k}"] = V
        P[f"ffe.a_hp.{k}"] = gh * V
        P[f"ffe.v_hp.{k}"] = V
    P["ffe.tau_hp"] = th
    P["ffe.tau_out"] = to
    resid = max(float(np.max(np.abs(((gf + gh * s * th / (1 + s * th)) / (1 + s * to)) - h) / np.abs(h[0])))
                for (gf, gh), h in zip(gs, H))
    C["ffe.a_flat.0"] = ("FALLBACK until benches/eq.py provides model_params(wd): ac fit of term + ffe (150 fF "
                         f"load estimate), branches linear (v = {V:g} V); worst fit error {resid * 100:.1f} % of "
                         "DC gain")
    INFO["ffe_fit_err_pct"] = resid * 100
    INFO["ffe_fallback"] = 1


# ---------------------------------------------------------------- the model's detectors and swing loop
# The equations of model/fogrx_model_bdet.sv and fogrx_model_la.sv, run here on a block deck's own input to fit
# bdet.g, bdet.n and la.k_sw.
def kpole(tau):
    return 1.0 - math.exp(-DT / tau) if tau > 0 else 1.0


def hold_step(hold, c, n, h):
    """The follower's hold one step on: implicit Euler of dH/dt = S (c exp(-H / n) - 1), h = S dt, by Newton."""
    y = max(hold - h, n * math.log(c))
    for _ in range(5):
        e = h * c * math.exp(-y / n)
        y -= (y - hold - e + h) / (1.0 + e / n)
    return y


def det_run(v, P, gain=1.0):
    """fogrx_model_bdet on a waveform v (V differential at dt): the held peak H and vsw."""
    g, n, h = P["bdet.g"], P["bdet.n"], P["bdet.s_rel"] * DT
    k_pre, k_rc = kpole(P["bdet.tau_pre"]), kpole(P["bdet.tau_rc"])
    x = hold = vsw = 0.0
    hs, vs = np.empty(len(v)), np.empty(len(v))
    for i, vi in enumerate(v):
        x += k_pre * (gain * vi - x)
        hold = hold_step(hold, math.cosh(min(abs(g * x / n), 50.0)), n, h)
        vsw += k_rc * (hold - vsw)
        hs[i], vs[i] = hold, vsw
    return hs, vs


def la_run(v, P):
    """fogrx_model_la with its bottom detector (fogrx_model_bdet) on the equaliser's waveform v: vla, swing."""
    g, n, h = P["bdet.g"], P["bdet.n"], P["bdet.s_rel"] * DT
    k_pre, k_rc = kpole(P["bdet.tau_pre"]), kpole(P["bdet.tau_rc"])
    k1, k2, k3 = kpole(P["la.tau1"]), kpole(P["la.tau2"]), kpole(P["la.tau3"])
    a1, v1, a2, v2, v3 = P["la.a1"], P["la.v1"], P["la.a2"], P["la.v2"], P["la.v3"]
    gain_copy, k_sw = 1.0 / P["la.alpha"], P["la.k_sw"] * DT
    xb = hb = vsw = xc = hc = 0.0
    s1 = s2 = sw = vla = 0.0
    out, sws = np.empty(len(v)), np.empty(len(v))
    for i, vi in enumerate(v):
        n1 = s1 + k1 * (a1 * math.tanh(vi / v1) - s1)
        n2 = s2 + k2 * (a2 * math.tanh(s1 / v2) - s2)
        nsw = max(sw + k_sw * (vsw - hc), 0.0)
        nla = vla + k3 * (sw * math.tanh(s2 / v3) - vla)
        xb += k_pre * (vi - xb)
        hb = hold_step(hb, math.cosh(min(abs(g * xb / n), 50.0)), n, h)
        vsw += k_rc * (hb - vsw)
        xc += k_pre * (gain_copy * vla - xc)
        hc = hold_step(hc, math.cosh(min(abs(g * xc / n), 50.0)), n, h)
        s1, s2, sw, vla = n1, n2, nsw, nla
        out[i], sws[i] = vla, sw
    return out, sws


# ---------------------------------------------------------------- bdet alone: the detector's law
def square8(segments):
    """An 8-on/8-off square wave through [(level Vppd, duration s), ...], the bits continuing across segments: its
    PWL points (t, V differential peak; 150 ps edges) and its end time."""
    pts, t, bit = [(0.0, 0.0)], 0.0, 0
    for level, dur in segments:
        for _ in range(int(round(dur / UI))):
            v = level / 2 * (1 if (bit // 8) % 2 == 0 else -1)
            pts += [(t + 150e-12, v), (t + UI, v)]
            t += UI
            bit += 1
    return pts, t


BDET_LEVELS = [0.0, 0.05, 0.08, 0.11, 0.14, 0.17, 0.20, 0.25, 0.30, 0.0]   # Vppd, 8/8 square wave
BDET_SEG = 300e-9


def bdet(wd, P, C, cm):
    """fogrx_bdet alone at the ffe's output CM: ac of its preamp into the followers' gates (tau_pre); 8/8 square
    waves of rising level, then none (s_rel from the hold's release, tau_rc from vsw against the hold, g and n from
    vsw above its no-input level at each level, with the model's equations on this input)."""
    pts, tstop = square8([(level, BDET_SEG) for level in BDET_LEVELS])
    L = head(wd, "bdet alone, levels", ["fogrx_bdet"]) + [
        "vdbd vdbd 0 {vdd}", "ibbd vdbd ibbd 50u",
        f"vinp inp 0 dc {cm:.5f} ac 0.5 {pwl([(a, b / 2) for a, b in pts], cm, 1)}",
        f"vinn inn 0 dc {cm:.5f} ac -0.5 {pwl([(a, b / 2) for a, b in pts], cm, -1)}",
        "xbd inp inn vsw ibbd vdbd 0 fogrx_bdet", "cwv vsw 0 {wire_net}",
        "CFP inp 0 10f $ fogrx_sqr", "CFN inn 0 10f",
        ".control", "set num_threads=1", "set filetype=binary", "ac dec 40 1meg 20g",
        "write bdet_ac.raw v(xbd.ap) v(xbd.an)",
        f"tran {LA_STEP} {tstop:.5e} 0 {LA_STEP}", "write bdet_tran.raw v(vsw) v(xbd.pk)", ".endc", ".end"]
    spice.run("\n".join(L) + "\n", wd, "bdet")
    ac = {k.lower(): v for k, v in spice.read_raw(Path(wd) / "bdet_ac.raw").items()}
    f = np.real(ac["frequency"])
    gac = np.abs(ac["v(xbd.ap)"] - ac["v(xbd.an)"])
    j = int(np.argmax(gac))                  # the band between the input coupling and the preamp's pole
    k = j + int(np.nonzero(gac[j:] < gac[j] / math.sqrt(2))[0][0])
    f3 = float(np.exp(np.interp(math.log(gac[j] / math.sqrt(2)), np.log([gac[k], gac[k - 1]]),
                                np.log([f[k], f[k - 1]]))))
    P["bdet.tau_pre"] = 1 / (2 * math.pi * f3)
    C["bdet.tau_pre"] = (f"the preamp into the followers' gates, one pole: -3 dB at {f3 / 1e6:.0f} MHz from "
                         f"{gac[j]:.2f} V/V at {f[j] / 1e6:.0f} MHz (ac)")
    r = {k: np.real(v) for k, v in spice.read_raw(Path(wd) / "bdet_tran.raw").items()}
    t, vsw, pk = r["time"], r["v(vsw)"], r["v(xbd.pk)"]
    edges = np.arange(len(BDET_LEVELS) + 1) * BDET_SEG

    def mean(y, a, b):
        m = (t >= a) & (t <= b)
        return float(np.mean(y[m]))
    zero = mean(vsw, edges[1] - 100e-9, edges[1])
    # release: the hold's slope once the last level is gone and the preamp's pole has passed
    te = edges[-2] + 3e-9
    m = (t >= te) & (t <= te + 10e-9)
    P["bdet.s_rel"] = -float(np.polyfit(t[m], pk[m], 1)[0])
    C["bdet.s_rel"] = "the hold's slope over 10 ns from 3 ns after the 300 mVppd level stops"
    # the RC from the hold to vsw: one pole, k of vsw[i] - vsw[i-1] = k (pk[i-1] - vsw[i-1]) by least squares
    tg = np.arange(100e-9, tstop, 50e-12)
    pkg, vswg = np.interp(tg, t, pk), np.interp(tg, t, vsw)
    dv, e = np.diff(vswg), (pkg - vswg)[:-1]
    k = float(np.dot(dv, e) / np.dot(e, e))
    P["bdet.tau_rc"] = -50e-12 / math.log(1 - k)
    C["bdet.tau_rc"] = "vsw against the hold, one pole fitted over the run"
    # g, n: the model's vsw above zero at each level against the cell's, Gauss-Newton from the large-signal slope
    # and intercept (vsw ~ g A - n ln 2 for A >> n / g)
    lv = BDET_LEVELS[1:-1]
    meas = np.array([mean(vsw, edges[i + 1] + 0.6 * BDET_SEG, edges[i + 2]) - zero for i in range(len(lv))])
    v_in = np.interp(np.arange(0.0, edges[-2], DT), [a for a, _ in pts], [b for _, b in pts])
    tm = np.arange(len(v_in)) * DT

    def model(q):
        vs = det_run(v_in, dict(P, **{"bdet.g": q[0], "bdet.n": q[1]}))[1]
        return np.array([float(np.mean(vs[(tm >= edges[i + 1] + 0.6 * BDET_SEG) & (tm <= edges[i + 2])]))
                         for i in range(len(lv))])
    g0 = (meas[-1] - meas[-2]) / ((lv[-1] - lv[-2]) / 2)
    q = np.array([g0, max((g0 * lv[-1] / 2 - meas[-1]) / math.log(2), 5e-3)])
    for _ in range(6):
        y0 = model(q)
        J = np.column_stack([(model(q + dq) - y0) / dq[i] for i, dq in enumerate(np.diag(q * 1e-3))])
        step = np.linalg.lstsq(J, meas - y0, rcond=None)[0]
        q = q + step
        if np.all(np.abs(step) < 1e-4 * np.abs(q)):
            break
    P["bdet.g"], P["bdet.n"] = float(q[0]), float(q[1])
    rms = float(np.sqrt(np.mean((model(q) - meas) ** 2)))
    C["bdet.g"] = ("the hold's law dH/dt = s_rel (cosh(g x / n) exp(-H / n) - 1), x the preamp's LPF of the input "
                   "(V differential), H above the no-input level: g and n fitted to vsw above its no-input level "
                   f"({zero * 1e3:.1f} mV) on 8/8 square waves of " + ", ".join(f"{a * 1e3:.0f}" for a in lv)
                   + " mVppd: " + ", ".join(f"{a * 1e3:.1f}" for a in meas) + f" mV; rms misfit {rms * 1e3:.2f} mV")
    INFO["bdet_zero_mv"] = zero * 1e3


# ---------------------------------------------------------------- la + bdet
def la(wd, P, C):
    vdd = spice.vdd()
    cm = INFO["ffe_cm_v"]                   # the ffe's output CM, measured in its step
    pts, tstop = square8(LA_LEVELS)
    L = head(wd, "la + bdet, level steps", ["fogrx_la", "fogrx_bdet"]) + [
        "vdla vdla 0 {vdd}", "vdbd vdbd 0 {vdd}", "ibla vdla ibla 50u", "ibbd vdbd ibbd 50u",
        f"vinp inp 0 {pwl([(a, b / 2) for a, b in pts], cm, 1)}",
        f"vinn inn 0 {pwl([(a, b / 2) for a, b in pts], cm, -1)}",
        "xla inp inn outp outn vsw ibla vdla 0 fogrx_la", "xbd inp inn vsw ibbd vdbd 0 fogrx_bdet",
        "cwv vsw 0 {wire_net}", LA_LOADS]
    r = run(wd, "la_tran", control(L, "la_tran.raw", ["v(outp)", "v(outn)", "v(vsw)", "v(xla.vctl)"], tstop, LA_STEP))
    t = r["time"]
    vd = r["v(outp)"] - r["v(outn)"]
    per = 16 * UI
    edges = np.cumsum([0.0] + [d for _, d in LA_LEVELS])

    def swing(a, b, tw=None, vw=None):
        # on a uniform 5 ps grid: the mean of the flat parts weighs time, not the solver's points (dense at edges)
        v = np.interp(np.arange(a, b, 5e-12), t if tw is None else tw, vd if vw is None else vw)
        hi, lo = v[v > 0.5 * v.max()], v[v < 0.5 * v.min()]
        if len(hi) < 5 or len(lo) < 5:
            raise Fail("la: no square wave at the output")
        return float(np.mean(hi) - np.mean(lo))
    alphas = []
    for k, (level, _) in enumerate(LA_LEVELS):
        sw = swing(edges[k + 1] - 4 * per, edges[k + 1])
        alphas.append(sw / level)
        INFO[f"la_alpha_seg{k}"] = sw / level
    P["la.alpha"] = float(np.mean(alphas))
    C["la.alpha"] = ("mean of the flat la swing over the long-run input level at 300, 150 and 300 mVppd (8/8 "
                     "square wave): " + ", ".join(f"{a:.4f}" for a in alphas))
    vsw = r["v(vsw)"]
    m = (t >= edges[1] - 4 * per) & (t <= edges[1])
    vctl = float(np.mean(r["v(xla.vctl)"][m]))
    vsw300 = float(np.mean(vsw[m]))
    INFO["la_vctl_300_v"] = vctl
    # (b) la alone, vctl held at the loop's 300 mVppd point: ac per stage and dc transfer per stage. The dc transfer
    # is a slow ramp in a transient (a dc sweep needs gmin stepping at every point under signoff's ngbehavior=hsa:
    # 4.3 of the deck's 5.5 CPU-s at tt): -0.4 -> -20 mV in 600 ns, -20 -> +20 mV in 400 ns (stages 2 and 3 switch
    # there), +20 mV -> 0.4 V in 600 ns, 4 ns steps; the stages' lag (< 0.2 ns) moves x by < 0.2 mV outside and
    # 0.02 mV inside. The samples are read at the old sweep's 201 points (4 mV apart) for the fits.
    L = head(wd, "la stages at the 300 mVppd point", ["fogrx_la"]) + [
        "vdla vdla 0 {vdd}", "ibla vdla ibla 50u", f"vsw vsw 0 {vsw300:.5f}", f"vctl xla.vctl 0 {vctl:.5f}",
        f"vcm icm 0 {cm:.5f}", f"vd vd 0 dc 0 ac 1 pwl({LA_RAMP})", "ep inp icm vd 0 0.5", "en inn icm vd 0 -0.5",
        "xla inp inn outp outn vsw ibla vdla 0 fogrx_la", LA_LOADS,
        ".control", "set num_threads=1", "set filetype=binary", "op",
        "echo \"la_cm_out = $&v(outp)\"", "echo \"la_cm_outn = $&v(outn)\"",
        "ac dec 40 1meg 40g",
        "write la_ac.raw v(xla.o1p) v(xla.o1n) v(xla.o2p) v(xla.o2n) v(outp) v(outn)",
        "tran 4n 1.6u 0 4n",
        "write la_dc.raw v(vd) v(xla.o1p) v(xla.o1n) v(xla.o2p) v(xla.o2n) v(outp) v(outn)", ".endc", ".end"]
    out = spice.run("\n".join(L) + "\n", wd, "la_stage")
    fo = spice.figures(out)
    if "la_cm_out" not in fo:
        raise Fail("la: no output CM at the operating point")
    INFO["la_cm_v"] = 0.5 * (fo["la_cm_out"] + fo["la_cm_outn"])
    ac = {k.lower(): v for k, v in spice.read_raw(Path(wd) / "la_ac.raw").items()}
    f = np.real(ac["frequency"])
    h1 = ac["v(xla.o1p)"] - ac["v(xla.o1n)"]
    h2 = ac["v(xla.o2p)"] - ac["v(xla.o2n)"]
    h3 = ac["v(outp)"] - ac["v(outn)"]

    def bw(h):
        g = np.abs(h)
        j = np.nonzero(g < g[0] / math.sqrt(2))[0]
        if not len(j):
            raise Fail("la: a stage has no -3 dB point below 40 GHz")
        j = j[0]
        return float(np.exp(np.interp(math.log(g[0] / math.sqrt(2)), np.log([g[j], g[j - 1]]),
                                      np.log([f[j], f[j - 1]]))))
    gains = [abs(h1[0]), abs(h2[0] / h1[0]), abs(h3[0] / h2[0])]
    for i, h in enumerate((h1, h2 / h1, h3 / h2), 1):
        P[f"la.tau{i}"] = 1 / (2 * math.pi * bw(h))
    dc = {k.lower(): np.real(v) for k, v in spice.read_raw(Path(wd) / "la_dc.raw").items()}
    x = dc["v(vd)"]                     # the ramp
    if len(x) < 300 or abs(x[0] + 0.4) > 1e-6 or abs(x[-1] - 0.4) > 1e-6 or np.any(np.diff(x) < 0):
        raise Fail("la: the ramp is not the input sweep")
    xs = np.linspace(-0.4, 0.4, 201)
    dc = {k: np.interp(xs, x, v) for k, v in dc.items()}
    x = xs
    y1 = dc["v(xla.o1p)"] - dc["v(xla.o1n)"]
    y2 = dc["v(xla.o2p)"] - dc["v(xla.o2n)"]
    y3 = dc["v(outp)"] - dc["v(outn)"]
    # offsets of the dc curves (the cell is symmetric: a few uV) are taken out before the fits
    a1, v1, e1 = fit_tanh(x, y1 - np.interp(0, x, y1))
    a2, v2, e2 = fit_tanh(y1, y2 - np.interp(0, y1, y2))
    a3, v3, e3 = fit_tanh(y2, y3 - np.interp(0, y2, y3))
    P["la.a1"], P["la.v1"] = a1, v1
    P["la.a2"], P["la.v2"] = a2, v2
    P["la.v3"] = v3
    C["la.a1"] = (f"stage k: out = a_k tanh(in / v_k) (differential peak volts), fitted to the dc transfer (slow ramp) with vctl at "
                  f"the loop's 300 mVppd point ({vctl:.3f} V); small-signal gains {gains[0]:.2f}, {gains[1]:.2f}, "
                  f"{gains[2]:.3f}; fit rms {e1 * 1e3:.1f}, {e2 * 1e3:.1f}, {e3 * 1e3:.1f} mV; stage 3's own a there "
                  f"{a3 * 1e3:.1f} mV (the model takes alpha x level / 2)")
    C["la.tau1"] = "tau_k = 1 / (2 pi f_-3dB) of stage k alone (ac at the same point, la-loaded outputs)"
    INFO["la_gain_db"] = 20 * math.log10(gains[0] * gains[1] * gains[2])
    # (c) the detector's law, from bdet alone; (d) the swing loop's gain, from (a)'s steps
    bdet(wd, P, C, cm)
    v_in = np.interp(np.arange(0.0, tstop, DT), [a for a, _ in pts], [b for _, b in pts])
    starts = np.arange(edges[1], edges[3] - per + 1e-15, per)
    env = np.array([swing(a + 2 * UI, a + per) for a in starts])
    td = np.arange(len(v_in)) * DT

    def misfit(k_sw):
        vm = la_run(v_in, dict(P, **{"la.k_sw": k_sw}))[0]
        try:
            e = [swing(a + 2 * UI, a + per, td, vm) for a in starts]
        except Fail:             # a loop this slow (or fast) leaves the model's la without a square wave: no fit
            return math.inf
        return float(np.sum((np.array(e) - env) ** 2))
    grid = np.geomspace(1e6, 1e9, 19)
    errs = [misfit(k) for k in grid]
    if not np.isfinite(min(errs)):
        raise Fail("la: the model's swing loop gives no square wave at any k_sw from 1e6 to 1e9 /s")
    j = int(np.argmin(errs))
    lo, hi = grid[max(j - 1, 0)], grid[min(j + 1, len(grid) - 1)]
    for _ in range(8):                       # golden section on log k between the grid's neighbours
        a, b = math.log(lo), math.log(hi)
        c1, c2 = b - 0.618 * (b - a), a + 0.618 * (b - a)
        if misfit(math.exp(c1)) < misfit(math.exp(c2)):
            hi = math.exp(c2)
        else:
            lo = math.exp(c1)
    P["la.k_sw"] = math.sqrt(lo * hi)
    C["la.k_sw"] = ("the swing loop's integrator (swing V/s per V of detector error), fitted with the model's la and "
                    "detectors on this deck's input to the la swing's envelope (16-UI periods) over both steps; rms "
                    f"misfit {math.sqrt(misfit(P['la.k_sw']) / len(env)) * 1e3:.1f} mVppd")


# ---------------------------------------------------------------- squarer and the power comparison
def subckt_ports(name):
    import re
    txt = Path(cells_for(spice.CELLS)).read_text()
    m = re.search(rf"(?im)^\s*\.subckt\s+{name}\s+(.*)$", txt)
    if not m:
        return None
    return m.group(1).split()


PH = 200e-9          # each measured phase (the logic's: 248 ns): 3.6 tau at tt; 150 ns phases fitted a 13 % shorter tau
PH_WARM = 400e-9     # hold B's first, input-free phase: from its floating operating point (~0.3 V off) to < 1 mV
A_SQR = 0.25          # Vppd of the 625 MHz sine on the squarer's inputs (the la's output level at the trained codes)
SQR_STEP = "100p"     # the squarer's output is low-passed: 16 points a sine period (against 80 ps: gain -0.2 %, the
                      # same as 80 ps's own error against 40 ps, +0.2 %; tau unchanged; tt)


def sqr_pcmp(wd, P, C):
    """fogrx_sqr time-shared between two inputs, with fogrx_pcmp's holds and trim (phase A on the ffe input a, phase B
    on the la input b, PH each). Hold A starts at its pedestal (the operating point has pc_sel = 0); hold B floats
    there, so a first, input-free phase B of PH_WARM settles it to its own pedestal; then the measured window.
      deck 1, the same sine on a and b from 10 ns into the measured window: gain (hold step per mean square against
         each hold's pedestal), tau (one-pole fit of hold A's rise), path mismatch (step A / step B - 1: the
         equaliser path's gain over the limiter path's, less 1);
      deck 2, no input, pc_cal = 1, trim codes 8 and 24: hold A (held) - hold B (tracking, as at the decision) =
         offset + (15 - trim) lsb."""
    ports = subckt_ports("fogrx_sqr")
    want = ["ap", "an", "bp", "bn", "pc_sel", "pc_cal", "pwr", "rlo", "ib", "vdd", "vss"]
    if ports != want or subckt_ports("fogrx_pcmp") is None:
        raise Fail(f"fogrx_sqr ports {ports} or no fogrx_pcmp: characterise.py knows the time-shared comparison "
                   "(fogrx_sqr " + " ".join(want) + " and fogrx_pcmp)")
    vdd = spice.vdd()
    # each path at its own block's output common mode: the squarer's inputs are AC-coupled, and the coupling
    # caps recharge by the two paths' CM difference at each switch between them
    cma, cmb = INFO["ffe_cm_v"], INFO["la_cm_v"]
    t0 = PH_WARM                      # the measured window starts here
    t_on = t0 + 10e-9

    def deck(inst, amp):
        L = head(wd, "power comparison, one window", ["fogrx_sqr", "fogrx_pcmp", "fogrx_sa"]) + [
            "vdd vdd 0 {vdd}", "vlo vlo 0 0", "vhi vhi 0 {vdd}", "vck ck 0 0",
            f"vsel sel 0 pwl(0 0 100p {vdd} {t0:.4e} {vdd} {t0 + 100e-12:.4e} 0 {t0 + PH:.4e} 0 "
            f"{t0 + PH + 100e-12:.4e} {vdd})"]
        for side, cm in (("a", cma), ("b", cmb)):
            if amp:
                L += [f"v{side}p {side}p 0 sin({cm:.4f} {amp / 4:.5f} 625meg {t_on:.3e} 0 0)",
                      f"v{side}n {side}n 0 sin({cm:.4f} {-amp / 4:.5f} 625meg {t_on:.3e} 0 0)"]
            else:
                L += [f"v{side}p {side}p 0 {cm:.4f}", f"v{side}n {side}n 0 {cm:.4f}"]
        for n, (cal, pcal, trim) in inst.items():
            tb = " ".join("vhi" if (trim >> k) & 1 else "vlo" for k in (4, 3, 2, 1, 0))
            L += [f"ibs{n} vdd ibs{n} 50u", f"ibp{n} vdd ibp{n} 50u",
                  f"xs{n} ap an bp bn sel {cal} pwr{n} rlo{n} ibs{n} vdd 0 fogrx_sqr",
                  f"cwp{n} pwr{n} 0 {{wire_net}}", f"cwr{n} rlo{n} 0 {{wire_net}}",
                  f"xp{n} pwr{n} rlo{n} sel {pcal} {tb} ck q{n} ibp{n} vdd 0 fogrx_pcmp", f"cq{n} q{n} 0 10f"]
        return L, [f"v(xp{n}.ha)" for n in inst] + [f"v(xp{n}.hb)" for n in inst]
    L, vec = deck({"s": ("vlo", "vlo", 15)}, A_SQR)
    r = run(wd, "sqr", control(L, "sqr.raw", vec, t0 + 2 * PH, SQR_STEP))
    t = r["time"]
    ha, hb = r["v(xps.ha)"], r["v(xps.hb)"]
    tg = np.arange(t0, t0 + PH - 1.6e-9, 1.6e-9)            # ripple averaged over each 1.6 ns
    ya = np.array([np.mean(np.interp(np.linspace(x, x + 1.6e-9, 33)[:-1], t, ha)) for x in tg])
    tau = fit_pole(tg, ya, t_on, tg[-1], min_step=1e-3)
    # each hold is read while it tracks (a hold jumps ~2 mV when its switch opens: charge injection, which is
    # part of the comparison's offset below, not of either path's gain)
    ped_a = float(np.interp(t_on, t, ha))            # hold A tracking path a before the sine: its pedestal
    ped_b = float(np.interp(t0 - 1e-9, t, hb))       # hold B tracking path b at the end of the warm-up
    step_a = (float(np.interp(t0 + PH - 1e-9, t, ha)) - ped_a) / (1 - math.exp(-(t0 + PH - 1e-9 - t_on) / tau))
    # hold B joins pwr (left at A's level) at t0 + PH and shares charge with it, then settles with the same tau:
    # its final value from its value 2 ns after the switch
    tb0 = t0 + PH + 2e-9
    e = math.exp(-(t0 + 2 * PH - tb0) / tau)
    step_b = (float(np.interp(t0 + 2 * PH, t, hb)) - e * float(np.interp(tb0, t, hb))) / (1 - e) - ped_b
    ms = A_SQR ** 2 / 8
    P["sqr.gain"] = step_b / ms                      # the limiter path (params.md: the equaliser's is x (1 + mismatch))
    P["sqr.tau"] = tau
    P["sqr.path_mismatch"] = step_a / step_b - 1     # equaliser path gain / limiter path gain - 1 (params.md)
    C["sqr.gain"] = (f"fogrx_sqr + fogrx_pcmp (holds connected), a 625 MHz sine of {A_SQR} Vppd on a in phase A and b "
                     f"in phase B ({PH * 1e9:.0f} ns each): steps {step_a * 1e3:.1f} / {step_b * 1e3:.1f} mV over the "
                     f"pedestal ({ped_a:.3f} / {ped_b:.3f} V); tau fitted to hold A's rise")
    # c8: the comparator's side outside calibration (pc_cal = 0 at fogrx_pcmp, the squarer still on one path so that
    # both phases see the same input), trim 8: its difference from t8 is the half unit that centres the residual
    L, vec = deck({"t8": ("vhi", "vhi", 8), "t24": ("vhi", "vhi", 24), "c8": ("vhi", "vlo", 8)}, 0.0)
    r = run(wd, "trim", control(L, "trim.raw", vec, t0 + 2 * PH, "2n"))   # input-free: 2 against 1 ns, 0.002 %
    t = r["time"]
    # as the comparator sees them at the window's end: hold A held (after its switch opened), hold B tracking
    d8 = float(np.interp(t0 + PH + 5e-9, t, r["v(xpt8.ha)"]) - np.interp(t0 + 2 * PH, t, r["v(xpt8.hb)"]))
    d24 = float(np.interp(t0 + PH + 5e-9, t, r["v(xpt24.ha)"]) - np.interp(t0 + 2 * PH, t, r["v(xpt24.hb)"]))
    dc8 = float(np.interp(t0 + PH + 5e-9, t, r["v(xpc8.ha)"]) - np.interp(t0 + 2 * PH, t, r["v(xpc8.hb)"]))
    lsb = (d8 - d24) / 16
    P["pcmp.trim_lsb"] = lsb
    P["pcmp.offset"] = d8 + 8 * lsb
    P["pcmp.centre"] = d8 - dc8
    C["pcmp.centre"] = (f"hold A - hold B at trim 8 with pc_cal = 1 less the same with pc_cal = 0 at fogrx_pcmp: "
                        f"{(d8 - dc8) * 1e3:.3f} mV ({(d8 - dc8) / lsb:.3f} LSB), taken off the comparison outside "
                        "calibration")
    C["pcmp.trim_lsb"] = (f"pc_cal = 1, no input: hold A - hold B = {d8 * 1e3:.2f} mV at trim 8, {d24 * 1e3:.2f} mV at "
                          "trim 24, linear in the code: the model's A - B + offset - trim x trim_lsb, so offset is "
                          "hold "
                          f"A - hold B at trim 0 (at the DAC's centre, trim 15: {(d8 - 7 * lsb) * 1e3:.2f} mV); the "
                          "comparator's own offset (0 nominal) is not in it")
    P["pcmp.resid"] = 0.0
    C["pcmp.resid"] = ("MARKED: the residual after the trim search is the pdet bench's fixed-seed mismatch run, not a "
                       "block deck here: written as 0 until the lane and model benches take it from there")
    INFO["pcmp_resid_placeholder"] = 1


# ---------------------------------------------------------------- sampler
def sa(wd, P, C):
    vdd = spice.vdd()
    cm = INFO["la_cm_v"]
    ncyc = 24
    step, vmax = 0.25e-3, 4e-3
    stair = list(np.arange(-vmax, vmax + step / 2, step))
    stair = stair + stair[::-1]
    nst = len(stair)
    L = head(wd, "sampler", ["fogrx_sa"]) + ["vdd vdd 0 {vdd}", clock("ck", "clk", 0.4e-9, vdd)]

    def src(vals):
        pts = [(0.0, vals[0] / 2)]
        for k in range(1, len(vals)):
            tsw = 0.4e-9 + (k - 1) * CLK_PER + UI + 0.2e-9         # in the middle of the precharge phase
            pts += [(tsw, vals[k - 1] / 2), (tsw + 50e-12, vals[k] / 2)]
        return pts
    cases = {"a100": [0.1 * (1 if k % 2 == 0 else -1) for k in range(ncyc)],
             "a10": [0.01 * (1 if k % 2 == 0 else -1) for k in range(ncyc)],
             "st": stair}
    for n, vals in cases.items():
        L += [f"vp{n} p{n} 0 {pwl(src(vals), cm, 1)}", f"vn{n} n{n} 0 {pwl(src(vals), cm, -1)}",
              f"x{n} p{n} n{n} clk q{n} qb{n} vdd 0 fogrx_sa", f"cq{n} q{n} 0 10f", f"cqb{n} qb{n} 0 10f",
              f"xln{n} ql{n} q{n} 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ alex's input inverter",
              f"xlp{n} ql{n} q{n} vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15"]
    tstop = 0.4e-9 + nst * CLK_PER
    r = run(wd, "sa", control(L, "sa.raw", ["v(clk)"] + [f"v(q{n})" for n in cases], tstop))
    t = r["time"]
    ck = cross(t, r["v(clk)"], vdd / 2, True)

    def clkq(n):
        q = r[f"v(q{n})"]
        ds = []
        for k in range(1, ncyc - 1):
            want = cases[n][k] > 0
            i_end = np.searchsorted(t, ck[k] + CLK_PER - 0.05e-9)
            if (q[i_end] > vdd / 2) != want:
                raise Fail(f"sa: wrong decision at {cases[n][k] * 1e3:+.1f} mV")
            tq = cross(t[(t > ck[k]) & (t < ck[k] + CLK_PER)], q[(t > ck[k]) & (t < ck[k] + CLK_PER)],
                       vdd / 2, want)
            if not len(tq):
                raise Fail(f"sa: q did not change at {cases[n][k] * 1e3:+.1f} mV")
            ds.append(tq[0] - ck[k])
        return float(np.mean(ds)), float(np.max(ds))
    P["sa.t_clkq"], worst100 = clkq("a100")
    t10, worst10 = clkq("a10")
    INFO["sa_t_clkq_10mv_ps"] = worst10 * 1e12
    q = r["v(qst)"]
    dec = [q[np.searchsorted(t, ck[k] + CLK_PER - 0.05e-9)] > vdd / 2 for k in range(nst - 1)]
    half = nst // 2
    up = next((stair[k] for k in range(1, half) if dec[k] and all(dec[k:half])), None)
    dn = next((stair[k] for k in range(half + 1, nst - 1) if not dec[k] and not any(dec[k:nst - 1])), None)
    if up is None or dn is None or dec[1] or not dec[half]:
        raise Fail("sa: the staircase did not trip both ways inside +-4 mV")
    P["sa.hyst"] = float(up - dn)
    P["sa.offset"] = float((up + dn) / 2)
    C["sa.t_clkq"] = (f"mean clk 50 % to q 50 % at +-100 mV, input CM {cm:.3f} V (the la's), ideal clock with 50 ps "
                      f"edges, q loaded as in the lane; worst {worst100 * 1e12:.0f} ps; at 10 mV mean "
                      f"{t10 * 1e12:.0f}, worst {worst10 * 1e12:.0f} ps")
    C["sa.hyst"] = (f"trip points of a 0.25 mV staircase: up (after 0s) {up * 1e3:+.2f} mV, down (after 1s) "
                    f"{dn * 1e3:+.2f} mV; hyst = up - down, offset = their mean (nominal: no mismatch)")


# ---------------------------------------------------------------- alex
def alex(wd, P, C):
    vdd = spice.vdd()
    cm = INFO["la_cm_v"]
    nb = 40
    bits = [int(b) for b in measure.prbs7(nb + 4)]
    t_first = 1.0e-9
    # data bit n is centred on the ck0/ck180 edge n; transitions 0.15 UI late for the first half (the edge sample
    # sees the old bit: the clock is early, dn votes), 0.15 UI early after (up votes)
    delta = [0.15 * UI if n < nb // 2 else -0.15 * UI for n in range(nb + 4)]
    pts = [(0.0, 0.1 if bits[0] else -0.1)]
    for n in range(1, nb + 4):
        if bits[n] != bits[n - 1]:
            tc = t_first + (n - 0.5) * UI + delta[n]
            pts += [(tc - 60e-12, 0.1 if bits[n - 1] else -0.1), (tc + 60e-12, 0.1 if bits[n] else -0.1)]
    L = head(wd, "alex with samplers", ["fogrx_sa", "fogrx_alex"]) + ["vdd vdd 0 {vdd}", "vpd pd_en 0 {vdd}"]
    L += [f"vlp lp 0 {pwl([(a, b / 2) for a, b in pts], cm, 1)}",
          f"vln ln 0 {pwl([(a, b / 2) for a, b in pts], cm, -1)}"]
    for ph, k in (("ck0", 0), ("ck90", 1), ("ck180", 2), ("ck270", 3)):
        L.append(clock(ph, ph, t_first + k * UI / 2 - CLK_TR / 2, vdd))
    for s, ph in (("sd0", "ck0"), ("se0", "ck90"), ("sd1", "ck180"), ("se1", "ck270")):
        L += [f"x{s} lp ln {ph} {s} {s}b vdd 0 fogrx_sa", f"cw_{s} {s} 0 {{wire_net}}"]
    L += ["xalex sd0 se0 sd1 se1 ck0 ck90 ck180 ck270 pd_en up dn rd0 re0 rd1 re1 vdd 0 fogrx_alex",
          "cup up 0 5f $ the vco's up input (estimate)", "cdn dn 0 5f", "cwup up 0 {wire_net}", "cwdn dn 0 {wire_net}",
          "crd0 rd0 0 22f", "cre0 re0 0 22f", "crd1 rd1 0 22f", "cre1 re1 0 22f"]
    tstop = t_first + (nb + 2) * UI
    r = run(wd, "alex", control(L, "alex.raw", ["v(ck0)", "v(up)", "v(dn)"], tstop))
    t = r["time"]
    ck0 = cross(t, r["v(ck0)"], vdd / 2, True)
    # vote of clock period k (bits 2k, 2k+1, 2k+2; edges between): late at a transition in the first half
    nper = nb // 2

    def votes(k):
        up = dn = 0
        for n in (2 * k, 2 * k + 1):
            if bits[n] != bits[n + 1]:
                if delta[n + 1] < 0:
                    up = 1
                else:
                    dn = 1
        return up, dn
    ds = []
    for name, idx in (("up", 0), ("dn", 1)):
        w = r[f"v({name})"]
        # level sampled just before ck0 edge m, for every pipeline shift s: w(m) = vote(m - s)
        shift = None
        for s in range(1, 5):
            ok = all((np.interp(ck0[m] - 10e-12, t, w) > vdd / 2) == bool(votes(m - s)[idx])
                     for m in range(s + 2, min(len(ck0), nper)))
            if ok:
                shift = s
                break
        if shift is None:
            # name the periods that miss at the depth with the fewest misses: a vote still moving at the ck0 edge
            # shows as a few misses where it changes, a wrong rule as misses everywhere
            miss = {s: [m for m in range(s + 2, min(len(ck0), nper))
                        if (np.interp(ck0[m] - 10e-12, t, w) > vdd / 2) != bool(votes(m - s)[idx])]
                    for s in range(1, 5)}
            best = min(miss, key=lambda s: len(miss[s]))
            raise Fail(f"alex: {name} does not follow the Alexander rule at any pipeline depth (at depth {best}, "
                       f"wrong 10 ps before the ck0 edges of periods {', '.join(map(str, miss[best]))})")
        for m in range(shift + 2, min(len(ck0), nper)):
            a, b = votes(m - shift)[idx], votes(m - shift - 1)[idx]
            if a != b:
                seg = (t > ck0[m - 1]) & (t < ck0[m])
                tc = cross(t[seg], w[seg], vdd / 2, bool(a))
                if not len(tc):
                    raise Fail(f"alex: {name} change not found")
                k = m - shift            # the vote's period; its last data bit (2k+2) is sampled at ck0[k+1]
                ds.append(tc[0] - ck0[k + 1])
        INFO[f"alex_{name}_shift"] = shift
    if len(ds) < 4:
        raise Fail("alex: too few up/dn changes")
    P["alex.t_updn"] = float(np.mean(ds))
    C["alex.t_updn"] = (f"from the ck0 rising edge that samples the last data bit of a vote (d0 of the next period) "
                        f"to the up/dn 50 % change, samplers included (200 mVppd at the la's CM); "
                        f"{min(ds) * 1e12:.0f} to {max(ds) * 1e12:.0f} ps over {len(ds)} changes")


# ---------------------------------------------------------------- demux and div5
def demux(wd, P, C):
    vdd = spice.vdd()
    tr = 100e-12
    t0 = 1.0e-9
    n = 22
    bits = [int(b) for b in measure.prbs7(n + 2)]
    pts = [(0.0, vdd * bits[0])]
    for k in range(1, n):
        ts = t0 + (k - 1) * CLK_PER + UI + 0.35e-9        # 0.35 ns after the ck falling edge, as alex retimes
        pts += [(ts, vdd * bits[k - 1]), (ts + 60e-12, vdd * bits[k])]
    L = head(wd, "div5 + demux", ["fogrx_demux", "fogrx_div5"]) + [
        "vdd vdd 0 {vdd}", f"vck ck 0 PULSE(0 {vdd} {t0 - tr / 2:.4e} {tr} {tr} {UI - tr:.4e} {CLK_PER:.4e})",
        "vd d 0 pwl(" + " ".join(f"{a:.5e} {b:.4f}" for a, b in pts) + ")",
        "xdiv ck wclk load vdd 0 fogrx_div5", "xdm d ck load q0 q1 q2 q3 q4 vdd 0 fogrx_demux",
        "cwclk wclk 0 20f $ the logic's clock tree", "cwwclk wclk 0 {wire_net}", "cload load 0 {wire_net}"] + \
        [f"cq{i} q{i} 0 12f" for i in range(5)]
    tstop = t0 + n * CLK_PER
    r = run(wd, "demux", control(L, "demux.raw", ["v(ck)", "v(wclk)", "v(load)"] + [f"v(q{i})" for i in range(5)],
                                 tstop))
    t = r["time"]
    ck = cross(t, r["v(ck)"], vdd / 2, True)
    wr = cross(t, r["v(wclk)"], vdd / 2, True)
    wr = wr[wr > ck[5]]
    if len(wr) < 3:
        raise Fail("demux: fewer than 3 wclk rising edges")
    tw = [w - ck[ck < w][-1] for w in wr]
    P["div5.t_wclk"] = float(np.mean(tw))
    loads = [c for c in ck[5:] if np.interp(c - 50e-12, t, r["v(load)"]) > vdd / 2]
    if len(loads) < 3:
        raise Fail("demux: fewer than 3 load edges")
    chg = np.sort(np.concatenate([np.concatenate([cross(t, r[f"v(q{i})"], vdd / 2, True),
                                                  cross(t, r[f"v(q{i})"], vdd / 2, False)]) for i in range(5)]))
    tq = []
    for le in loads:
        c = chg[(chg > le) & (chg < le + CLK_PER)]
        if len(c):
            tq.append(c.max() - le)
    if not tq:
        raise Fail("demux: no q change after a load edge")
    P["demux.t_clkq"] = float(np.max(tq))
    C["div5.t_wclk"] = "ckw 50 % (ideal, 100 ps edges) to wclk 50 % rising, mean over the run"
    C["demux.t_clkq"] = "ckw rising edge with load = 1 to the last q change of the word (worst over the run)"


# ---------------------------------------------------------------- vco
def vco(wd, P, C):
    import vco as V
    if hasattr(V, "model_table"):
        # benches/vco.py's own characterisation: a dict with the vco.* names and the table (a dict (band, icode) -> f
        # under "table", or vco_table.txt written in wd), or a tuple (table, names)
        got = V.model_table(wd)
        table, params = None, {}
        if isinstance(got, tuple) and len(got) == 2:
            table, params = got
        elif isinstance(got, dict):
            table = got.get("table")
            params = got.get("params", got)
        for k, v in params.items():
            if isinstance(k, str) and k.startswith("vco."):
                P[k] = float(v)
        if isinstance(table, dict) and table:
            write_vco_table(wd, table)
        if not (Path(wd) / "vco_table.txt").exists():
            raise Fail("vco.model_table wrote no vco_table.txt")
        miss = [n for n in ("vco.kp_up", "vco.kp_dn", "vco.drift_per_c", "vco.drift_per_v", "vco.t_code")
                if n not in P]
        if miss:
            raise Fail("vco.model_table lacks " + ", ".join(miss))
        C["vco.kp_up"] = "from benches/vco.py model_table"
        return
    # fallback
    table = V.characterise(wd)
    band, icode = V.nearest_625(table)
    write_vco_table(wd, table)
    T0, V0 = spice.temp(), spice.vdd()
    pts = [(band, icode, 0, 0), (band, icode, 1, 0), (band, icode, 0, 1)]
    fs, _ = V.run_restart(wd, pts, "kp")
    P["vco.kp_up"] = fs[1] / fs[0] - 1
    P["vco.kp_dn"] = 1 - fs[2] / fs[0]
    conds = [(T0, V0), (T0 + 10, V0), (T0, V0 + 0.03)]
    cal = V.CAL["scale"]
    V.CAL["scale"] = cal * 0.9
    fd, _ = V.run_restart(wd, [(band, icode, 0, 0)] * 3, "drift", conds=conds)
    V.CAL["scale"] = cal
    P["vco.drift_per_c"] = (fd[1] / fd[0] - 1) / 10
    P["vco.drift_per_v"] = (fd[2] / fd[0] - 1) / 0.03
    P["vco.t_code"] = vco_tcode(wd, V, band, icode)
    C["vco.kp_up"] = (f"FALLBACK until benches/vco.py provides model_table(wd): at band {band}, icode {icode} "
                      f"({fs[0] / 1e6:.2f} MHz); drift from +10 C and +30 mV at that point; t_code: one-pole fit "
                      "of the period after a band step")


def vco_tcode(wd, V, band, icode):
    """A band step (band -> band + 1) in one transient: time constant of the period's approach to its end."""
    vdd = spice.vdd()
    L, _ = V.deck_head(wd, band, icode, False)
    b1 = band + 1 if band < 15 else band - 1
    t_step, tstop = 10e-9, 50e-9
    src = []
    for j in range(4):
        a, b = (band >> j) & 1, (b1 >> j) & 1
        if a != b:
            src.append(f"alter @vband{j}[pwl] = [ 0 {vdd * a} {t_step:.3e} {vdd * a} {t_step + 50e-12:.3e} {vdd * b} ]")
    L = [x for x in L if not any(x.startswith(f"Vband{j} ") for j in range(4))]
    for j in range(4):
        a, b = (band >> j) & 1, (b1 >> j) & 1
        L.append(f"Vband{j} band{j} 0 pwl(0 {vdd * a} {t_step:.3e} {vdd * a} {t_step + 50e-12:.3e} {vdd * b})")
    L += [".save v(o0) v(ob0)", ".options trtol=1", ".control", "set num_threads=1", "set wr_singlescale",
          "set wr_vecnames", f"tran {V.TSTEP} {tstop:.3e}", "wrdata tcode.txt v(o0) v(ob0)", "quit", ".endc", ".end"]
    spice.run("\n".join(L) + "\n", wd, "tcode")
    d = np.loadtxt(Path(wd) / "tcode.txt", skiprows=1)
    t, y = d[:, 0], d[:, 1] - d[:, 2]
    c = cross(t, y, 0.0, True)
    per = np.diff(c)
    tm = c[1:]
    keep = tm > 3e-9
    tau = fit_pole(tm[keep], per[keep], t_step, tstop, min_step=1e-13)
    return tau


def write_vco_table(wd, table):
    with open(Path(wd) / "vco_table.txt", "w") as fh:
        fh.write(f"# generated by model/characterise.py ({spice.corner()}): band icode f (Hz), the ring at lane "
                 "loads (benches/vco.py)\n")
        for (b, i), f in sorted(table.items()):
            fh.write(f"{b} {i} {f:.6e}\n")


# ---------------------------------------------------------------- driver
INFO = {}
LAST = {}     # the parameters of the last characterise() call, by name
STEPS = [("chan", chan), ("ffe", ffe), ("la", la), ("sa", sa), ("pcmp", sqr_pcmp), ("alex", alex),
         ("demux", demux), ("vco", vco)]
ORDER = ["chan.n"] + [f"ffe.{n}.{c}" for n in ("a_flat", "v_flat", "a_hp", "v_hp") for c in range(8)] + \
    ["ffe.tau_hp", "ffe.tau_out", "la.a1", "la.v1", "la.tau1", "la.a2", "la.v2", "la.tau2", "la.v3", "la.tau3",
     "la.alpha", "la.k_sw", "bdet.g", "bdet.n", "bdet.s_rel", "bdet.tau_pre", "bdet.tau_rc", "sqr.gain", "sqr.tau",
     "sqr.path_mismatch", "pcmp.trim_lsb", "pcmp.offset", "pcmp.centre", "pcmp.resid", "sa.offset", "sa.hyst",
     "sa.t_clkq", "alex.t_updn", "vco.kp_up", "vco.kp_dn", "vco.drift_per_c", "vco.drift_per_v", "vco.t_code",
     "div5.t_wclk", "demux.t_clkq"]


# The blocks the power comparison's model (fogrx_model_pdet) reads: the boost decision's benches characterise these
# alone, since the ring's table is most of a whole characterisation's cost.
FRONT_END = ("chan", "ffe", "la", "pcmp")


def characterise(wd, steps=None):
    """Run the block decks at this corner in wd (every block, or the named steps); write model_params.txt,
    chan_fir.txt and vco_table.txt there."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    WD[0] = wd
    P, C = {}, {}
    c0 = cpu_s()
    cost = {}
    for name, fn in STEPS:
        if steps is not None and name not in steps:
            continue
        a = cpu_s()
        fn(wd, P, C)
        cost[name] = cpu_s() - a
    order = ORDER if steps is None else [n for n in ORDER if n in P]
    miss = [n for n in order if n not in P or not np.isfinite(P[n])]
    if miss:
        raise Fail("not measured: " + ", ".join(miss))
    out = wd / "model_params.txt"
    with open(out, "w") as fh:
        fh.write(f"# generated by model/characterise.py at {spice.corner()} (vdd {spice.vdd()} V, {spice.temp()} C): "
                 "the fogrx model's parameters (model/params.md), SI units\n")
        for n in order + sorted(k for k in P if k not in ORDER):
            if n in C:
                fh.write(f"# {n}: {C[n]}\n")
            fh.write(f"{n} {P[n]:.6e}\n")
    INFO["cpu_steps"] = cost
    INFO["cpu_total"] = cpu_s() - c0
    LAST.clear()
    LAST.update(P)
    return out


def main():
    wd = spice.workdir("model")
    try:
        path = characterise(wd)
        P = LAST
    except (Fail, RuntimeError, KeyError, IndexError, ValueError) as e:
        print(f"characterise: {e}", file=sys.stderr)
        sys.exit(1)
    for n in ORDER:
        print(f"{n} = {P[n]:.6g}")
    for k, v in INFO.items():
        if k == "cpu_steps":
            for s, c in v.items():
                print(f"cpu_s_{s} = {c:.1f}")
        elif k != "cpu_total":
            print(f"{k} = {v:.6g}")
    print(f"# written: {path}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
