"""Short check of fogrx_div5 and fogrx_demux as they sit in the lane: one div5 and four demuxes on an ideal ckw.

Ideal clock: 625 MHz pulse, 50 ps edges. Four seeded PRBS7 streams (the d0, e0, d1, e1 retimed samples) change
0.30 to 0.40 ns after each ck falling edge, as alex's retiming does. Loads as in the lane: q 2 fF (a sky130hd flop D)
+ 10 fF wire, wclk 20 fF (the logic's clock tree) + 10 fF wire, load 10 fF wire beside the four demux inputs.
Eight more div5 instances start from each of the eight states of their state register (.ic), on their own supply.

Checks: every word equals the expected five bits (q0 oldest) at its load edge and across the wclk rising edge;
q changes only just after a load edge; load period 5 ck periods, width 1 period, set just after a ck edge; wclk
rising two ck periods after the load edge, duty 40 or 60 %; q margins around the wclk rising edge; each start state
reaches the cycle; currents within budget. Prints figures as `name = number`, then `checks` and `failures`.
Usage: CORNER=tt python3 benches/check_demux.py
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

T = 1.6e-9           # ck period (625 MHz)
TR = 50e-12          # ck and data edges (0 to 100 %)
TD = 1.0e-9          # first ck rising edge starts here
NEDGE = 47           # ck rising edges simulated in the lane deck (nine words)
NEDGE_START = 14     # and in the start deck
DATA_OFF = (0.30e-9, 0.35e-9, 0.40e-9, 0.35e-9)  # data change after ck falls, per stream (d0, e0, d1, e1)
STREAMS = ("d0", "e0", "d1", "e1")
BUDGET_DEMUX_MA, BUDGET_DIV5_MA = 0.25, 0.2
WIN_OFF = [x * 1e-12 for x in [200, 150] + list(range(120, -121, -10)) + [-150, -200]]  # d before the ck edge
WIN_K0 = 3                                              # first swept edge
MARGIN_MIN = T        # q must be settled at least one ck period before and after the wclk rising edge


def prbs7(n, seed=0x7F):
    """The PRBS7 of the measurement module, as a list."""
    return [int(b) for b in measure.prbs7(n, seed)]


def t_edge(k):
    """50 % point of the k-th ck rising edge."""
    return TD + TR / 2 + k * T


def pwl(bits, off, v):
    """Bit k is on the line at ck rising edge k; it is set `off` after the ck falling edge before it."""
    pts, lvl = [(0.0, bits[0] * v)], bits[0]
    for k in range(1, len(bits)):
        if bits[k] != lvl:
            t0 = t_edge(k) - T / 2 + off
            pts += [(t0, lvl * v), (t0 + TR, bits[k] * v)]
            lvl = bits[k]
    return "PWL(" + " ".join(f"{t:.4e} {x:.4f}" for t, x in pts) + ")"


def crossings(t, y, lvl, rising=None):
    """Times where y crosses lvl (linear interpolation); rising True/False/None for the direction."""
    a, b = y[:-1] - lvl, y[1:] - lvl
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0) if rising is False
                     else (a * b < 0) | ((a != 0) & (b == 0)))[0]
    return np.array([t[i] + (t[i + 1] - t[i]) * (lvl - y[i]) / (y[i + 1] - y[i]) for i in idx])


def value_at(t, y, when):
    return float(np.interp(when, t, y))


def start_deck(wd, hdr, net, ck, vdd):
    """Eight div5 instances, each started by .ic from one state abc of its state register (load flop alternating)."""
    lines = [f"* check_demux_start ({spice.corner()}): fogrx_div5 started from each of its eight states",
             f".include {hdr}", f".include {net}", "Vst vdd_st 0 {vdd}", f"Vcks cks 0 {ck}"]
    ics = []
    for n in range(8):
        a, b, c = (n >> 2) & 1, (n >> 1) & 1, n & 1
        lines += [f"xst{n} cks wclk{n} load{n} vdd_st 0 fogrx_div5",
                  f"Cwclk{n} wclk{n} 0 30f $ logic clock tree 20 fF + wire 10 fF",
                  f"Cload{n} load{n} 0 18f $ four demux load inputs + wire 10 fF"]
        for node, flop, val in (("a", "fa", a), ("b", "fb", b), ("c", "fc", c)):
            ics += [f"v(xst{n}.{node})={val * vdd}", f"v(xst{n}.{flop}_s)={(1 - val) * vdd}"]
        ld = n & 1
        ics += [f"v(load{n})={ld * vdd}", f"v(xst{n}.fl_s)={(1 - ld) * vdd}"]
    lines += [".ic " + " ".join(ics[i:i + 6]) for i in range(0, len(ics), 6)]
    saves = [f"wclk{n}" for n in range(8)] + [f"load{n}" for n in range(8)]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"save {' '.join('v(' + x + ')' for x in saves)}",
              f"tran 2p {t_edge(NEDGE_START - 1) + T / 2:.4e} 0 20p", "write check_demux_start.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", wd, "check_demux_start")
    return spice.read_raw(wd / "check_demux_start.raw")


def window_deck(wd, hdr, net, ck, vdd):
    """One demux whose d toggles once a period, crossing 50 % WIN_OFF[k] before ck rising edge WIN_K0 + k."""
    pts, lvl = [(0.0, 0.0)], 0
    for k, o in enumerate(WIN_OFF):
        tc = t_edge(WIN_K0 + k) - o
        pts += [(tc - TR / 2, lvl * vdd), (tc + TR / 2, (1 - lvl) * vdd)]
        lvl = 1 - lvl
    d = "PWL(" + " ".join(f"{t:.5e} {x:.4f}" for t, x in pts) + ")"
    lines = [f"* check_demux_window ({spice.corner()}): the d sampling aperture of fogrx_demux",
             f".include {hdr}", f".include {net}", "Vdd vdd 0 {vdd}", f"Vck ck 0 {ck}", f"Vd d 0 {d}",
             "Vld load 0 0", "xdm d ck load q0 q1 q2 q3 q4 vdd 0 fogrx_demux"]
    lines += [f"Cq{k} q{k} 0 12f $ sky130hd D input 2 fF + wire 10 fF" for k in range(5)]
    nedge = WIN_K0 + len(WIN_OFF) + 1
    lines += [".control", "set num_threads=1", "set filetype=binary", "save v(d) v(xdm.s4) v(xdm.s3)",
              f"tran 1p {t_edge(nedge - 1) + T / 2:.4e} 0 20p", "write check_demux_window.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", wd, "check_demux_window")
    return spice.read_raw(wd / "check_demux_window.raw")


def main():
    corner = spice.corner()
    vdd = spice.vdd()
    wd = spice.workdir("check_demux")
    hdr = spice.header(wd)
    net = spice.netlist(wd, ["fogrx_demux", "fogrx_div5"])
    nbits = NEDGE + 2
    bits = {s: prbs7(nbits, seed) for s, seed in zip(STREAMS, (0x7F, 0x35, 0x4B, 0x1C))}
    ck = f"PULSE(0 {vdd} {TD:.4e} {TR:.4e} {TR:.4e} {T / 2 - TR:.4e} {T:.4e})"
    tstop = t_edge(NEDGE - 1) + T / 2
    lines = [f"* check_demux ({corner}): div5 + four demuxes as in the lane",
             f".include {hdr}", f".include {net}",
             "Vdiv vdd_div 0 {vdd}", "Vdm vdd_dm 0 {vdd}",
             f"Vckd ckd 0 {ck}", f"Vckm ckm 0 {ck}",
             "xdiv ckd wclk load vdd_div 0 fogrx_div5",
             "Cwclk wclk 0 30f $ logic clock tree 20 fF + wire 10 fF",
             "Cload load 0 10f $ wire"]
    for j, s in enumerate(STREAMS):
        lines.append(f"Vd_{s} {s} 0 {pwl(bits[s], DATA_OFF[j], vdd)}")
        lines.append(f"xdm_{s} {s} ckm load {s}_q0 {s}_q1 {s}_q2 {s}_q3 {s}_q4 vdd_dm 0 fogrx_demux")
        for k in range(5):
            lines.append(f"C_{s}_q{k} {s}_q{k} 0 12f $ sky130hd D input 2 fF + wire 10 fF")
    saves = ["ckd", "wclk", "load"] + [f"{s}_q{k}" for s in STREAMS for k in range(5)]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"save {' '.join('v(' + x + ')' for x in saves)} i(Vdiv) i(Vdm) i(Vckd) i(Vckm)",
              f"tran 2p {tstop:.4e} 0 20p", "write check_demux.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", wd, "check_demux")
    r = spice.read_raw(wd / "check_demux.raw")
    rs = start_deck(wd, hdr, net, ck, vdd)
    rw = window_deck(wd, hdr, net, ck, vdd)
    t = r["time"]
    v = lambda n: r[f"v({n})"] if f"v({n})" in r else r[n]  # noqa: E731
    half = vdd / 2
    fig, checks, fails = {}, [0], []

    def check(name, ok):
        checks[0] += 1
        if not ok:
            fails.append(name)

    # --- load: period, width, delay after the ck edge; which edges take the word
    ld = v("load")
    ld_r, ld_f = crossings(t, ld, half, True), crossings(t, ld, half, False)
    if len(ld_r) < 8 or len(ld_f) < 8:
        raise SystemExit("load does not toggle: cannot measure")
    per = np.diff(ld_r[2:])
    fig["load_period_ns"] = per.mean() * 1e9
    fig["load_period_spread_ps"] = (per.max() - per.min()) * 1e12
    wid = np.array([min((f - r_ for f in ld_f if f > r_), default=np.nan) for r_ in ld_r[2:-1]])
    fig["load_width_ns"] = wid.mean() * 1e9
    dly = np.array([r_ - t_edge(int(round((r_ - t_edge(0)) // T))) for r_ in ld_r])
    fig["load_delay_ps"] = dly.max() * 1e12
    check("load_period", abs(per - 5 * T).max() < 0.02 * T)
    check("load_width", abs(wid - T).max() < 0.15 * T)
    check("load_just_after_edge", (dly > 0).all() and (dly < 0.3 * T).all())
    # the word edges: ck rising edges at which load is sampled high (just before the edge's 50 % point)
    word_edges = [k for k in range(NEDGE) if value_at(t, ld, t_edge(k) - 0.02e-9) > half]

    # --- wclk: rises two ck periods after the word edge; duty
    wc = v("wclk")
    wc_r, wc_f = crossings(t, wc, half, True), crossings(t, wc, half, False)
    dwc = [min((x - t_edge(K) for x in wc_r if x > t_edge(K)), default=np.nan) for K in word_edges if K >= 4]
    dwc = np.array(dwc[:-1])
    fig["wclk_after_word_edge_ns"] = np.nanmean(dwc) * 1e9
    fig["wclk_delay_after_ck_ps"] = (np.nanmax(dwc) - 2 * T) * 1e12
    check("wclk_two_periods_after_word_edge", np.isfinite(dwc).all() and (dwc > 2 * T).all()
          and (dwc < 2 * T + 0.3 * T).all())
    hi = np.array([min((f - x for f in wc_f if f > x), default=np.nan) for x in wc_r[:-1]])
    fig["wclk_duty_pct"] = np.nanmean(hi) / (5 * T) * 100
    check("wclk_duty", abs(fig["wclk_duty_pct"] - 60) < 3 or abs(fig["wclk_duty_pct"] - 40) < 3)

    # --- words: expected bits at each word edge K: q[k] = bit sampled at edge K - 5 + k
    nwords, bad_words, c2q, stray = 0, 0, [], 0
    for K in word_edges:
        if K < 6 or K + 5 >= NEDGE:
            continue
        for s in STREAMS:
            exp = [bits[s][K - 5 + k] for k in range(5)]
            got = [int(value_at(t, v(f"{s}_q{k}"), t_edge(K) + T / 2) > half) for k in range(5)]
            nwords += 1
            ok = got == exp
            # q changes only just after the word edge (within half a period), never elsewhere in the word
            for k in range(5):
                q = v(f"{s}_q{k}")
                xs = crossings(t, q, half)
                xs = xs[(xs > t_edge(K) - T / 2) & (xs < t_edge(K + 5) - T / 2)]
                if (xs > t_edge(K) + T / 2).any() or len(xs) > 1:
                    stray += 1
                    ok = False
                c2q += list(xs - t_edge(K))
            check(f"word_{s}_{K}", ok)
            bad_words += not ok
    fig["words_checked"] = nwords
    fig["word_errors"] = bad_words
    fig["q_stray_changes"] = stray
    if not c2q:
        raise SystemExit("no q transition after a word edge: cannot measure clock-to-q")
    fig["demux_clk_to_q_ps_max"] = max(c2q) * 1e12
    fig["demux_clk_to_q_ps_min"] = min(c2q) * 1e12

    # --- margin of q around the wclk rising edge: q settled (outside 10..90 %) to wclk 50 %, and wclk to next q move
    qs = [v(f"{s}_q{k}") for s in STREAMS for k in range(5)]
    mid = [((q > 0.1 * vdd) & (q < 0.9 * vdd)) for q in qs]
    setup, hold, word_at_wclk_bad = [], [], 0
    for x in wc_r:
        Ks = [K for K in word_edges if t_edge(K) < x]
        if not Ks or Ks[-1] < 6 or x > t[-1] - 2 * T:
            continue
        K = Ks[-1]
        for m in mid:
            before = t[(t < x) & m]
            after = t[(t > x) & m]
            if len(before):
                setup.append(x - before[-1])
            if len(after):
                hold.append(after[0] - x)
        for s in STREAMS:
            exp = [bits[s][K - 5 + k] for k in range(5)]
            got = [int(value_at(t, v(f"{s}_q{k}"), x) > half) for k in range(5)]
            word_at_wclk_bad += got != exp
    if not setup or not hold:
        raise SystemExit("no q transition around wclk: cannot measure the margins")
    fig["q_setup_to_wclk_ns"] = min(setup) * 1e9
    fig["q_hold_after_wclk_ns"] = min(hold) * 1e9
    fig["words_wrong_at_wclk"] = word_at_wclk_bad
    check("q_setup_margin", min(setup) >= MARGIN_MIN)
    check("q_hold_margin", min(hold) >= MARGIN_MIN)
    check("words_at_wclk", word_at_wclk_bad == 0)

    # --- start from every state of the divider: after 3 edges, load 1 in 5, wclk 3 in 5, wclk 2 periods after
    start_bad = 0
    for n in range(8):
        ts, lo, wk = rs["time"], rs[f"v(load{n})"], rs[f"v(wclk{n})"]
        ls = [int(value_at(ts, lo, t_edge(k) - 0.02e-9) > half) for k in range(4, NEDGE_START)]
        ws = [int(value_at(ts, wk, t_edge(k) - 0.02e-9) > half) for k in range(4, NEDGE_START)]
        ok = all(sum(ls[i:i + 5]) == 1 and sum(ws[i:i + 5]) == 3 for i in range(len(ls) - 5))
        # load sampled high at edge K -> wclk sampled high first at edge K + 3 (it rose just after edge K + 2)
        for i in range(len(ls) - 3):
            if ls[i]:
                ok &= ws[i + 3] == 1 and ws[i + 2] == 0
        check(f"start_state_{n}", ok)
        start_bad += not ok
    fig["start_states_failed"] = start_bad

    # --- d sampling aperture: the first shift stage (s4) against d crossing `o` before the ck edge.
    # Right: s4 half a period after the edge equals d at the edge's 50 % point. Setup time: the smallest o > 0 from
    # which on s4 is right with one clean move and its clock-to-q within 10 % of that far from the edge (d toggles every
    # period, so s4 moves once after every edge); hold time: the smallest -o (o <= 0) from which on the same holds. Margins against the lane's d,
    # which changes 0.30 to 0.40 ns after ck falls: 0.40 ns before the edge at the latest, 1.10 ns after it at the
    # earliest.
    tw_, d_, s4 = rw["time"], rw["v(d)"], rw["v(xdm.s4)"]
    c2q_ref, rows = {}, []
    for k, o in enumerate(WIN_OFF):
        te = t_edge(WIN_K0 + k)
        want = int(value_at(tw_, d_, te) > half)
        got = int(value_at(tw_, s4, te + T / 2) > half)
        m = (tw_ > te) & (tw_ < te + T / 2)
        xs = crossings(tw_[m], s4[m], half)
        c2q_k = xs[-1] - te if len(xs) else None
        if k < 2:  # references: s4 rising (first toggle) and falling (second), d far from the edge
            if c2q_k is None:
                raise SystemExit("the window deck's first shift stage does not switch: cannot measure")
            c2q_ref[want] = c2q_k
        ok_setup = got == want and c2q_k is not None and c2q_k <= 1.1 * c2q_ref[want] and len(xs) == 1
        ok_hold = ok_setup
        rows.append((o, ok_setup, ok_hold))
    su = [o for o, ok, _ in rows if o > 0]
    su_ok = [o for o in su if all(ok for o2, ok, _ in rows if o2 > 0 and o2 >= o)]
    ho_ok = [-o for o, _, ok in rows if o <= 0 and all(ok2 for o2, _, ok2 in rows if o2 <= 0 and o2 <= o)]
    if not su_ok or not ho_ok:
        raise SystemExit("the d window sweep found no passing offset: cannot measure setup or hold")
    fig["d_setup_ps"] = min(su_ok) * 1e12
    fig["d_hold_ps"] = min(ho_ok) * 1e12
    fig["shift_clk_to_q_ps"] = min(c2q_ref.values()) * 1e12
    fig["d_setup_margin_ps"] = (T / 2 - max(DATA_OFF)) * 1e12 - fig["d_setup_ps"]
    fig["d_hold_margin_ps"] = (T / 2 + min(DATA_OFF)) * 1e12 - fig["d_hold_ps"]
    fig["shift_hold_margin_ps"] = fig["shift_clk_to_q_ps"] - fig["d_hold_ps"]
    check("d_setup_margin", fig["d_setup_margin_ps"] >= 200)
    check("d_hold_margin", fig["d_hold_margin_ps"] >= 200)
    check("shift_hold_margin", fig["shift_hold_margin_ps"] >= 50)

    # --- currents over whole words in steady state, and the ck input charge per rising edge
    k0 = 6
    k1 = k0 + 5 * ((NEDGE - 2 - k0) // 5)
    w = (t >= t_edge(k0)) & (t <= t_edge(k1))
    tw = t[w]

    def mean(y):
        return np.trapezoid(y[w], tw) / (tw[-1] - tw[0])
    fig["idd_demux_ma"] = -mean(r["i(vdm)"]) / 4 * 1e3
    fig["idd_div5_ma"] = -mean(r["i(vdiv)"]) * 1e3
    check("idd_demux", fig["idd_demux_ma"] <= BUDGET_DEMUX_MA)
    check("idd_div5", fig["idd_div5_ma"] <= BUDGET_DIV5_MA)
    for name, src, n in (("ck_cap_demux_ff", "i(vckm)", 4), ("ck_cap_div5_ff", "i(vckd)", 1)):
        qs_ = []
        for k in range(k0, k1):
            m = (t >= t_edge(k) - TR) & (t <= t_edge(k) + 0.35e-9)
            qs_.append(-np.trapezoid(r[src][m], t[m]))
        fig[name] = np.mean(qs_) / vdd / n * 1e15
    fig["energy_demux_fj_per_bit"] = fig["idd_demux_ma"] * 1e-3 * vdd * T * 1e15  # one bit a ck period
    for k_, x in fig.items():
        print(f"{k_} = {x:.4g}")
    print(f"checks = {checks[0]}")
    print(f"failures = {len(fails)}")
    if fails:
        print("failed: " + ", ".join(fails[:20]), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
