"""Short check of fogrx_div5 and fogrx_demux as they sit in the lane: one div5 and four demuxes on an ideal ckw.

Ideal clock: 625 MHz pulse, 50 ps edges. Four seeded PRBS7 streams (the d0, e0, d1, e1 retimed samples) change
0.30 to 0.40 ns after each ck falling edge, as alex's retiming does. Loads as in the lane: q 2 fF (a sky130hd flop D)
+ wire_net, wclk 20 fF (the logic's clock tree) + wire_net, load wire_net beside the four demux inputs (wire loads
from cells/fogrx_wires.spice).
Eight more div5 instances start from each of the eight states of their state register (.ic), on their own supply.

Checks: every word equals the expected five bits (q0 oldest) at its load edge and across the wclk rising edge;
q changes only just after a load edge; load period 5 ck periods, width 1 period, set just after a ck edge; wclk
rising two ck periods after the load edge, duty 40 or 60 %; q margins around the wclk rising edge; each start state
reaches the cycle; currents within budget. Prints figures as `name = number`, then `checks` and `failures`.
Dynamic nodes: the parallel register's y nodes hold the word's bits (each floats while ck is low and is rewritten
while ck is high); over each word their droop and excursion must stay below vdd/10.
Prints `cpu_s`.
Usage: CORNER=tt python3 benches/check_demux.py
       CORNER=tt python3 benches/check_demux.py --cost [REV]   (cost of the digital blocks alone, cells from git REV
       or from cells/; see cost())
"""
import resource
import subprocess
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
    """Eight div5 instances, each started by .ic from one state abc of its state register."""
    lines = [f"* check_demux_start ({spice.corner()}): fogrx_div5 started from each of its eight states",
             f".include {hdr}", f".include {net}", spice.wires(), "Vst vdd_st 0 {vdd}", f"Vcks cks 0 {ck}"]
    ics = []
    for n in range(8):
        a, b, c = (n >> 2) & 1, (n >> 1) & 1, n & 1
        lines += [f"xst{n} cks wclk{n} load{n} vdd_st 0 fogrx_div5",
                  f"Cwclk{n} wclk{n} 0 20f $ logic clock tree", f"Cwwclk{n} wclk{n} 0 {{wire_net}}",
                  f"Cload{n} load{n} 0 8f $ four demux load inputs", f"Cwload{n} load{n} 0 {{wire_net}}"]
        # the state is held on the slave nodes a, b, c and their complements as, cs (ck starts low: the masters
        # follow them, load is decoded)
        ics += [f"v(xst{n}.{node})={val * vdd}" for node, val in (("a", a), ("b", b), ("c", c),
                                                                  ("as", 1 - a), ("cs", 1 - c))]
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
             f".include {hdr}", f".include {net}", spice.wires(), "Vdd vdd 0 {vdd}", f"Vck ck 0 {ck}", f"Vd d 0 {d}",
             "Vld load 0 0", "xdm d ck load q0 q1 q2 q3 q4 vdd 0 fogrx_demux"]
    lines += [f"Cq{k} q{k} 0 2f $ sky130hd D input" for k in range(5)]
    lines += [f"Cwq{k} q{k} 0 {{wire_net}}" for k in range(5)]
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
             f".include {hdr}", f".include {net}", spice.wires(),
             "Vdiv vdd_div 0 {vdd}", "Vdm vdd_dm 0 {vdd}",
             f"Vckd ckd 0 {ck}", f"Vckm ckm 0 {ck}",
             "xdiv ckd wclk load vdd_div 0 fogrx_div5",
             "Cwclk wclk 0 20f $ logic clock tree", "Cwwclk wclk 0 {wire_net}",
             "Cload load 0 {wire_net}"]
    for j, s in enumerate(STREAMS):
        lines.append(f"Vd_{s} {s} 0 {pwl(bits[s], DATA_OFF[j], vdd)}")
        lines.append(f"xdm_{s} {s} ckm load {s}_q0 {s}_q1 {s}_q2 {s}_q3 {s}_q4 vdd_dm 0 fogrx_demux")
        for k in range(5):
            lines += [f"C_{s}_q{k} {s}_q{k} 0 2f $ sky130hd D input", f"Cw_{s}_q{k} {s}_q{k} 0 {{wire_net}}"]
    saves = (["ckd", "wclk", "load"] + [f"{s}_q{k}" for s in STREAMS for k in range(5)]
             + [f"xdm_{s}.y{k}" for s in STREAMS for k in range(5)])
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

    # --- dynamic hold: each parallel-register node y[k] (= !q[k]) takes its bit just after a word edge and keeps it
    # for 8 ns, floating in every ck low half-period (0.8 ns) and rewritten in every ck high one. Droop: y at the
    # end of the word against y at its start, both 0.2 ns before a ck rising edge (same clock phase, so the
    # clock's coupling cancels). Excursion: the largest distance from the held level anywhere in the word, clock
    # coupling and charge sharing included. Both must stay below a tenth of vdd (the q driver switches at ~vdd/2).
    droop, excursion = [], []
    for K in word_edges:
        if K < 6 or K + 5 >= NEDGE:
            continue
        t_a, t_b = t_edge(K) + T / 2 + 0.15e-9, t_edge(K + 5) - 0.02e-9
        hold_w = (t >= t_a) & (t <= t_b)
        for s in STREAMS:
            for k in range(5):
                y = v(f"xdm_{s}.y{k}")
                y0 = value_at(t, y, t_edge(K + 1) - 0.2e-9)
                droop.append(abs(value_at(t, y, t_edge(K + 5) - 0.2e-9) - y0))
                excursion.append(np.max(np.abs(y[hold_w] - y0)))
    if not droop:
        raise SystemExit("no complete word hold to measure the dynamic nodes")
    fig["y_droop_mv_max"] = max(droop) * 1e3
    fig["y_excursion_mv_max"] = max(excursion) * 1e3
    check("y_droop", max(droop) <= 0.1 * vdd)
    check("y_excursion", max(excursion) <= 0.1 * vdd)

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
    # References: the last two toggles (d 150 and 200 ps after the edge, one each way), where d is quiet through the
    # whole clock-to-q. (The first two, 200 and 150 ps before the edge, were the references while the first latch
    # was a static flop with a 20 to 50 ps setup; they lie inside a clocked-CMOS master's ~120 ps aperture.)
    tw_, d_, s4 = rw["time"], rw["v(d)"], rw["v(xdm.s4)"]
    c2q_ref, meas = {}, []
    for k, o in enumerate(WIN_OFF):
        te = t_edge(WIN_K0 + k)
        want = int(value_at(tw_, d_, te) > half)
        got = int(value_at(tw_, s4, te + T / 2) > half)
        m = (tw_ > te) & (tw_ < te + T / 2)
        xs = crossings(tw_[m], s4[m], half)
        c2q_k = xs[-1] - te if len(xs) else None
        if k >= len(WIN_OFF) - 2:
            if c2q_k is None or got != want:
                raise SystemExit("the window deck's first shift stage does not switch: cannot measure")
            c2q_ref[want] = c2q_k
        meas.append((o, want, got, c2q_k, len(xs)))
    if len(c2q_ref) != 2:
        raise SystemExit("the window deck's references are not one rising and one falling move: cannot measure")
    rows = []
    for o, want, got, c2q_k, nx in meas:
        ok_setup = got == want and c2q_k is not None and c2q_k <= 1.1 * c2q_ref[want] and nx == 1
        rows.append((o, ok_setup, ok_setup))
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
    print(f"cpu_s = {cpu_s():.1f}")
    if fails:
        print("failed: " + ", ".join(fails[:20]), file=sys.stderr)
    return 0


def cpu_s():
    """CPU seconds of this script and its ngspice runs (user + system, children included)."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


COST_CELLS = ["fogrx_alex", "fogrx_div5", "fogrx_demux"]
COST_TSTOP = 100e-9


def cost(rev=None):
    """Simulation cost of the digital blocks alone: alex, div5 and four demuxes wired as in cells/fogrx_lane.spice,
    on ideal clocks (ck0..ck270 and ckw, 50 ps edges) and four seeded PRBS7 sampler outputs (changing 0.3 ns after
    their clocks), pd_en high, the lane's wire loads; the lane's simulator settings (spice.LANE_OPTIONS, maximum
    step spice.LANE_TSTEP), 100 ns, one thread. The cells are read from git at `rev` (the committed cells before a
    change) or from cells/ when rev is None. Prints the cells' transistor count, ngspice's CPU seconds for the
    run (expansion, operating point and transient) and the transient's time points."""
    corner = spice.corner()
    vdd = spice.vdd()
    tag = rev[:7] if rev else "work"
    wd = spice.workdir(f"check_demux_cost/{tag}")
    hdr = spice.header(wd)
    if rev:
        texts = [subprocess.run(["git", "show", f"{rev}:cells/{c}.spice"], cwd=spice.ROOT, check=True,
                                capture_output=True, text=True).stdout for c in COST_CELLS]
    else:
        texts = [(spice.ROOT / "cells" / f"{c}.spice").read_text() for c in COST_CELLS]
    ntr = sum(1 for t_ in texts for l in t_.splitlines() if l[:1] in "Xx" and "sky130_fd_pr__" in l)
    net = wd / "cells.spice"
    net.write_text(f"* cells {COST_CELLS} from {'git ' + rev if rev else 'cells/'} ({corner})\n" + "\n".join(texts))
    per, tr, tsa = T, TR, 0.3e-9
    offs = {"ck0": 0.0, "ck90": per / 4, "ck180": per / 2, "ck270": 3 * per / 4}
    lines = [f"* check_demux --cost ({corner}): alex, div5 and four demuxes on ideal clocks and data",
             f".include {hdr}", f".include {net}", spice.wires(), spice.LANE_OPTIONS, "Vdd vdd 0 {vdd}",
             f"Vpd pd_en 0 {vdd}"]
    for ph, off in offs.items():
        lines.append(f"V{ph} {ph} 0 PULSE(0 {vdd} {TD + off:.4e} {tr:.4e} {tr:.4e} {per / 2 - tr:.4e} {per:.4e})")
    lines.append(f"Vckw ckw 0 PULSE(0 {vdd} {TD:.4e} {tr:.4e} {tr:.4e} {per / 2 - tr:.4e} {per:.4e})")
    nb = int(COST_TSTOP / per) + 3
    for (name, ph), seed in zip((("sd0", "ck0"), ("se0", "ck90"), ("sd1", "ck180"), ("se1", "ck270")),
                                (0x7F, 0x35, 0x4B, 0x1C)):
        bits = prbs7(nb, seed)
        pts, lvl = [(0.0, bits[0] * vdd)], bits[0]
        for k in range(1, nb):
            if bits[k] != lvl:
                t0 = TD + offs[ph] + (k - 1) * per + tsa
                pts += [(t0, lvl * vdd), (t0 + 60e-12, bits[k] * vdd)]
                lvl = bits[k]
        lines.append(f"V{name} {name} 0 PWL(" + " ".join(f"{a:.4e} {b:.4f}" for a, b in pts) + ")")
    lines += ["xalex sd0 se0 sd1 se1 ck0 ck90 ck180 ck270 pd_en up dn rd0 re0 rd1 re1 vdd 0 fogrx_alex",
              "xdiv ckw wclk load vdd 0 fogrx_div5",
              "xdmd0 rd0 ckw load d0 d2 d4 d6 d8 vdd 0 fogrx_demux",
              "xdmd1 rd1 ckw load d1 d3 d5 d7 d9 vdd 0 fogrx_demux",
              "xdme0 re0 ckw load e0 e2 e4 e6 e8 vdd 0 fogrx_demux",
              "xdme1 re1 ckw load e1 e3 e5 e7 e9 vdd 0 fogrx_demux"]
    for n in ["up", "dn", "rd0", "re0", "rd1", "re1", "wclk", "load"] + [f"{x}{i}" for x in "de" for i in range(10)]:
        lines.append(f"Cw_{n} {n} 0 {{wire_net}}")
    lines += [".control", "set num_threads=1", "set filetype=binary", "save v(wclk) v(d0) v(up)",
              f"tran {spice.LANE_TSTEP} {COST_TSTOP:.4e} 0 {spice.LANE_TSTEP}",
              "let npts = length(time)", "print npts", "write cost.raw", ".endc", ".end"]
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = spice.run("\n".join(lines) + "\n", wd, "cost")
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    f = spice.figures(out)
    if "npts" not in f:
        raise SystemExit("the cost run printed no time-point count")
    r = spice.read_raw(wd / "cost.raw")
    if np.ptp(r["v(wclk)"]) < 0.5 * vdd or np.ptp(r["v(d0)"]) < 0.5 * vdd:
        raise SystemExit("the cost run's word clock or word does not toggle: not a valid run")
    print(f"# cells from {'git ' + rev if rev else 'cells/'}: {', '.join(COST_CELLS)} (alex, div5, 4 demuxes)")
    print(f"cost_transistors = {ntr + 3 * sum(1 for l in texts[2].splitlines() if l[:1] in 'Xx' and 'sky130_fd_pr__' in l)}")
    print(f"cost_cpu_s = {ru1.ru_utime + ru1.ru_stime - ru0.ru_utime - ru0.ru_stime:.1f}")
    print(f"cost_timepoints = {int(f['npts'])}")
    print(f"cpu_s = {cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--cost":
        sys.exit(cost(sys.argv[2] if len(sys.argv) > 2 else None))
    sys.exit(main())
