#!/usr/bin/env python3
"""pdet bench: the boost search's power comparison on transistors, over the channel, against the model.

    python3 benches/pdet.py            (CORNER=tt by default; under signoff: $SIGNOFF_HEADER / $SIGNOFF_NETLIST)
    python3 benches/pdet.py --plot build/pdet/tt    (the holds and decisions of a finished run, docs/plots/pdet_<corner>.png)

One transient (spice.LANE_OPTIONS, one thread): TX PRBS7 (benches/lane.py's transmitter, channel and pads) into
fogrx_rxfe (bias, term, ffe, bdet, la, and the power comparison: fogrx_sqr, fogrx_pcmp); no VCO, samplers or demux
(the limiter output carries the four samplers' input capacitance instead). The logic's timing comes from sources
(fogrx cell interfaces, "The power comparison"): windows of W = 62 refclk cycles (8 ns), the boost code changing at
cycle 0, pc_sel = 0 in cycles 0 to 30 and 1 in 31 to 61, pcmp_ck high in cycle 61, pcmp_q read at the window's end.
  1. a lead-in of T_LEAD (the logic's reset: pc_sel = 0, pc_cal = 1, code 0, trim 0) while the front end's loops
     start on the data;
  2. the trim search: 5 windows, pc_cal = 1, code 0, MSB first: the bit set at the window's start, kept when pcmp_q
     = 1 at its end (the bench's sample-and-hold closes this loop on the transistors' own decisions);
  3. the boost search: pc_cal = 0, code 0, 1, ... one code a window, each after the window of the code before it,
     up to one code past the model's trained code (to code 7 while the model is missing).
Before the transient, two operating points give the comparison's zero-input levels (phase A at trim 0, phase B),
from which the held powers are read: pwr_a = hold A - its zero-input level at the trim found, pwr_b likewise.

The model: model/characterise.py's characterise(wd) and model/train.py's train(wd, params, 0) give the trained boost
code at this corner (and the model's power per code where it reports one). A disagreement is a code where the
transistors decide otherwise than the model: step up (pcmp_q = 0) below the trained code, hold (pcmp_q = 1) at it
(and at the code past it, where the model's powers say hold there). Without the model the bench prints the
transistors' decisions and fails, saying so: pdet cannot judge alone.

Figures: disagreements, trained_code (the model's), trim, tr_trained_code (the first code the transistors hold at),
decision_codeK, pwr_a_codeK_mv, pwr_b_codeK_mv, diff_codeK_mv (hold A - hold B at the decision), pwr_step_min_mv
(the smallest change of hold A - hold B between adjacent codes next to the trained code), trim_lsb_mv, cpu_s.
"""
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice      # noqa: E402
import measure    # noqa: E402
import lane       # noqa: E402  (the transmitter, channel and pads of the lane bench)

ROOT = spice.ROOT
T_REF = 8e-9            # refclk period (125 MHz)
W = 62                  # cycles a window
PH_B = 31               # first cycle of phase B
T_WIN = W * T_REF       # 496 ns
T_LEAD = 300e-9         # reset before the trim search: the limiter's swing loop settles in 100 to 280 ns
T_CQ = 200e-12          # the logic's clock-to-output on its control nets
T_EDGE = 100e-12        # rise/fall of the control nets
N_TRIM = 5
# The lane's settings, with a 19 ps maximum step: at the lane's 20 ps (and at 10 ps) the step collapsed ('timestep
# too small', 2.5e-23 s) on landing at a TX edge, even in a deck of the comparison alone with the PRBS source left
# unconnected: a step-arithmetic coincidence of 20 ps steps with the TX's 25 ps grid of edges (19, 15 and 25 ps ran;
# design notes, squarer section)
OPTIONS = spice.LANE_OPTIONS
T_MAX = "19p"
C_LA_LOAD = "30f"       # four fogrx_sa inputs (~5 fF each) + 10 fF of wire on each limiter output
PCMP = "xfe.xpcmp"      # the comparator level inside fogrx_rxfe


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime + c.ru_utime + c.ru_stime


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def level_pwl(changes, v_hi, t_end):
    """PWL of a CMOS net from [(t, 0/1), ...] (first at t = 0), edges of T_EDGE starting at each t."""
    pts = [(0.0, v_hi * changes[0][1])]
    cur = changes[0][1]
    for t, b in changes[1:]:
        if b == cur:
            continue
        pts += [(t, v_hi * cur), (t + T_EDGE, v_hi * b)]
        cur = b
    pts.append((t_end, v_hi * cur))
    return pwl(pts)


class Sequence:
    """The logic's window timing for n_trim trim windows and then one boost code a window.
    Window n starts at t0 + n * T_WIN (the refclk edge of its cycle 0); nets change T_CQ after an edge."""

    def __init__(self, t0, n_trim, codes):
        self.t0, self.n_trim, self.codes = t0, n_trim, list(codes)
        self.n = n_trim + len(self.codes)
        self.t_end = self.start(self.n) + 2e-9

    def start(self, n):
        return self.t0 + n * T_WIN

    def t_decide(self, n):
        """pcmp_ck's rising edge in window n."""
        return self.start(n) + (W - 1) * T_REF + T_CQ

    def t_read(self, n):
        """The logic reads pcmp_q at the end of window n (the next window's cycle-0 edge)."""
        return self.start(n + 1)

    def code(self, n):
        return 0 if n < self.n_trim else self.codes[n - self.n_trim]

    def lines(self, vdd, sw_model="swq"):
        """Sources: pc_sel (a PWL in series with vpsdc, a DC 0 the operating points alter), pc_cal, pcmp_ck, the
        boost bits, and the trim bits through the bench's sample-and-hold of pcmp_q (the trim search)."""
        te = self.t_end
        sel = [(0.0, 0)]
        ck = [(0.0, 0)]
        for n in range(self.n):
            s = self.start(n)
            sel += [(s + PH_B * T_REF + T_CQ, 1), (s + W * T_REF + T_CQ, 0)]
            ck += [(self.t_decide(n), 1), (s + W * T_REF + T_CQ, 0)]
        cal = [(0.0, 1), (self.start(self.n_trim) + T_CQ, 0)]
        L = [f"vpssel psp 0 {level_pwl(sel, vdd, te)}", "vpsdc pc_sel psp dc 0",
             f"vpccal pc_cal 0 {level_pwl(cal, vdd, te)}",
             f"vpcck pcmp_ck 0 {level_pwl(ck, vdd, te)}"]
        for k, name in ((2, "b2"), (1, "b1"), (0, "b0")):
            ch = [(0.0, 0)] + [(self.start(n) + T_CQ, (self.code(n) >> k) & 1) for n in range(self.n)]
            L.append(f"v{name} {name} 0 {level_pwl(ch, vdd, te)}")
        # trim: bit b is set in trim window w = 4 - b and takes pcmp_q at that window's end
        L += [f".model {sw_model} sw vt=0.5 vh=0.1 ron=100 roff=1e12",
              "bqbuf qbuf 0 v = v(pcmp_q)                  $ the logic's input: no load on the comparator's latch"]
        for b in range(5):
            w = 4 - b
            if w >= self.n_trim:
                L.append(f"vtrim{b} trim{b} 0 0")
                continue
            ts, tr = self.start(w) + T_CQ, self.t_read(w)
            L += [f"vset{b} set{b} 0 {level_pwl([(0.0, 0), (ts, 1), (tr + T_CQ, 0)], 1.0, te)}",
                  f"vkeep{b} keep{b} 0 {level_pwl([(0.0, 0), (tr + T_CQ, 1)], 1.0, te)}",
                  f"vsmp{b} smp{b} 0 {level_pwl([(0.0, 0), (tr - 2e-9, 1), (tr - 1e-9, 0)], 1.0, te)}",
                  f"ssmp{b} qs{b} qbuf smp{b} 0 {sw_model}",
                  f"cqs{b} qs{b} 0 0.1p", f"rqs{b} qs{b} 0 1g",
                  f"btrim{b} trim{b} 0 v = {vdd} * (v(set{b}) + v(keep{b}) * (0.5 + 0.5 * tanh(20 * (v(qs{b}) - {vdd / 2}))))"]
        return L


def read_window(r, seq, n, vdd):
    """Decision, hold A and hold B of window n (holds just before pcmp_ck rises), and the trim bits after it."""
    t = r["time"]
    td = seq.t_decide(n)
    q = float(np.interp(seq.t_read(n) - 0.5e-9, t, r["v(pcmp_q)"]))
    ha = float(np.interp(td - 0.1e-9, t, r[f"v({PCMP}.ha)"]))
    hb = float(np.interp(td - 0.1e-9, t, r[f"v({PCMP}.hb)"]))
    return int(q > vdd / 2), ha, hb


def trim_code(r, seq, vdd):
    t = r["time"]
    tt = seq.start(seq.n_trim) + 1e-9
    return sum((1 << b) for b in range(5) if np.interp(tt, t, r[f"v(trim{b})"]) > vdd / 2)


def op_levels(out):
    """The two operating points' pwr (printed as 'pwr_op = value' by the deck's control block)."""
    vals = [float(l.split("=")[1]) for l in out.splitlines() if l.strip().startswith("pwr_op")]
    if len(vals) != 2:
        raise RuntimeError(f"pdet: expected two operating-point levels, got {len(vals)}")
    return vals[0], vals[1]          # phase A at trim 0, phase B


def model_reference(wd):
    """The model's trained boost code at this corner and, where reported, its power per code (a list of 8).
    Returns (code or None, powers or None, why-not)."""
    try:
        import characterise   # noqa: F401  (model/characterise.py)
        import train          # noqa: F401  (model/train.py)
    except ImportError as e:
        return None, None, f"the model is missing ({e}): model/characterise.py and model/train.py are needed"
    if not hasattr(characterise, "characterise") or not hasattr(train, "train"):
        return None, None, "model/characterise.py has no characterise(wd) or model/train.py no train(wd, params, ppm)"
    sub = Path(wd) / "model"
    sub.mkdir(exist_ok=True)
    try:
        params = characterise.characterise(sub)
        res = train.train(sub, params, 0)
    except Exception as e:    # the model's own failure: reported, and pdet cannot judge
        return None, None, f"the model failed: {type(e).__name__}: {str(e)[:300]}"
    code = res.get("boost")
    if code is None:
        return None, None, "model/train.py's train() returned no 'boost'"
    if res.get("boost_unmet"):
        code = 8        # the model steps up at every code: no hold expected
    powers = None
    for key in ("power_per_code", "pwr_per_code", "powers", "power"):
        if key in res:
            powers = res[key]
            break
    return int(code), powers, ""


def deck(wd, seq, bits):
    hdr = spice.header(wd)
    cells = spice.netlist(wd, ["fogrx_bias", "fogrx_term", "fogrx_ffe", "fogrx_la", "fogrx_bdet", "fogrx_sqr",
                               "fogrx_pcmp"])
    vdd = spice.vdd()
    L = [f"* pdet bench, {spice.corner()}", f".include {hdr}", f".include {cells}",
         f".include {ROOT / 'cells' / 'fogrx_rxfe.spice'}", f".include {ROOT / 'model' / 'channel.spice'}",
         "vvdd vdd 0 {vdd}", "iref vdd iref 100u", OPTIONS]
    L += lane.Lane.tx_lines(None, bits, 0.0)
    L += seq.lines(vdd)
    trims = " ".join(f"trim{b}" for b in (4, 3, 2, 1, 0))
    L += [f"xfe padp padn iref b2 b1 b0 pc_sel pc_cal {trims} pcmp_ck pcmp_q fop fon lop lon ib_vco vdd 0 fogrx_rxfe",
          "cw_fop fop 0 20f", "cw_fon fon 0 20f",
          f"cl_lop lop 0 {C_LA_LOAD}", f"cl_lon lon 0 {C_LA_LOAD}", "cw_pq pcmp_q 0 10f",
          "rib ib_vco 0 15k   $ bench load in place of the vco's ib diode"]
    saves = ["v(pcmp_q)", f"v({PCMP}.ha)", f"v({PCMP}.hb)", "v(xfe.pwr)", "v(xfe.rlo)", "v(pc_sel)",
             "v(fop)", "v(fon)", "v(lop)", "v(lon)"] + [f"v(trim{b})" for b in range(5)]
    L += [".control", "set num_threads=1",
          "op", "let pwr_op = v(xfe.pwr)", "print pwr_op",
          "alter vpsdc dc=" + f"{vdd}", "op", "let pwr_op = v(xfe.pwr)", "print pwr_op",
          "alter vpsdc dc=0",
          "save " + " ".join(saves),
          f"tran {T_MAX} {seq.t_end:.6e} 0 {T_MAX}", "write pdet.raw", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_search(wd, codes, name="pdet"):
    """Simulate the trim search and the boost search over codes; return (seq, waveforms, op levels)."""
    seq = Sequence(T_LEAD, N_TRIM, codes)
    n_bits = int(seq.t_end / lane.UI) + 8
    bits = measure.prbs7(n_bits)
    out = spice.run(deck(wd, seq, bits), wd, name, timeout=3 * 3600)
    r = {k.lower(): v for k, v in spice.read_raw(Path(wd) / "pdet.raw").items()}
    return seq, r, op_levels(out)


def main():
    t_cpu0 = cpu_s()
    wd = spice.workdir("pdet")
    vdd = spice.vdd()
    trained, powers, why = model_reference(wd)
    codes = list(range(0, min(trained + 2, 8))) if trained is not None else list(range(8))
    seq, r, (ped_a0, ped_b) = run_search(wd, codes)
    (Path(wd) / "pdet_seq.txt").write_text(f"# written by benches/pdet.py: t0 n_trim codes\n{seq.t0} {seq.n_trim} "
                                          + ",".join(map(str, codes)) + "\n")
    lsb = (ped_a0 - ped_b) / 15.0
    trim = trim_code(r, seq, vdd)
    print(f"trim = {trim}")
    print(f"trim_lsb_mv = {lsb * 1e3:.3f}")
    for w in range(N_TRIM):
        q, ha, hb = read_window(r, seq, w, vdd)
        print(f"cal_window{w}_q = {q}")
        print(f"cal_window{w}_diff_mv = {(ha - hb) * 1e3:.3f}")
    ped_a = ped_b + (15 - trim) * lsb
    dec, diff = {}, {}
    for i, k in enumerate(codes):
        q, ha, hb = read_window(r, seq, N_TRIM + i, vdd)
        dec[k], diff[k] = q, ha - hb
        print(f"decision_code{k} = {q}")
        print(f"pwr_a_code{k}_mv = {(ha - ped_a) * 1e3:.3f}")
        print(f"pwr_b_code{k}_mv = {(hb - ped_b) * 1e3:.3f}")
        print(f"diff_code{k}_mv = {(ha - hb) * 1e3:.3f}")
    held = [k for k in codes if dec[k] == 1]
    tr = held[0] if held else 7
    print(f"tr_trained_code = {tr}")
    print(f"tr_unmet = {0 if held else 1}")
    # the smallest change of (hold A - hold B) between adjacent codes next to the trained code
    ref = min(trained if trained is not None else tr, codes[-1])
    steps = [abs(diff[k + 1] - diff[k]) for k in (ref - 1, ref) if k in diff and k + 1 in diff]
    if not steps:
        raise SystemExit("pdet: no adjacent codes around the trained code to measure the power step")
    print(f"pwr_step_min_mv = {min(steps) * 1e3:.3f}")
    print(f"cpu_s = {cpu_s() - t_cpu0:.1f}")
    if trained is None:
        print(f"pdet: cannot judge the transistors' decisions: {why}", file=sys.stderr)
        sys.exit(2)
    # the model's decision per code: step up below the trained code, hold at it; past it, hold where the model's
    # powers say so (equaliser power over limiter power), else not judged
    expect = {k: (1 if k == trained else 0) for k in codes if k <= trained}    # trained = 8: unmet, all 0
    if trained + 1 in codes and powers is not None:
        p = powers[trained + 1]
        expect[trained + 1] = int(p[0] > p[1]) if isinstance(p, (list, tuple)) else 1
    dis = sum(1 for k, e in expect.items() if dec[k] != e)
    print(f"trained_code = {trained}")
    print(f"disagreements = {dis}")


def plot(folder, png):
    """Hold A and hold B through the trim search and the boost search of a finished run, each decision marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(folder)
    t0, n_trim, codes = (folder / "pdet_seq.txt").read_text().splitlines()[1].split()
    seq = Sequence(float(t0), int(n_trim), [int(c) for c in codes.split(",")])
    r = {k.lower(): v for k, v in spice.read_raw(folder / "pdet.raw").items()}
    t = r["time"]
    vdd = float(np.max(r["v(pc_sel)"]))
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(t * 1e6, r[f"v({PCMP}.ha)"] * 1e3, lw=0.7, label="hold A (equaliser)")
    ax.plot(t * 1e6, r[f"v({PCMP}.hb)"] * 1e3, lw=0.7, label="hold B (limiter)")
    for n in range(seq.n):
        q, ha, hb = read_window(r, seq, n, vdd)
        x = seq.t_decide(n) * 1e6
        tag = "cal" if n < seq.n_trim else f"{seq.code(n)}"
        ax.annotate(f"{tag}:{q}", (x, max(ha, hb) * 1e3), fontsize=6, ha="right", va="bottom")
        ax.axvline(seq.start(n) * 1e6, color="0.85", lw=0.5)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("mV")
    ax.set_title(f"pdet {folder.name}: trim search (cal:q), then boost code:q (q = 1: hold)", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    print(f"pdet plot written: {png}")


if __name__ == "__main__":
    if "--plot" in sys.argv:
        d = Path(sys.argv[sys.argv.index("--plot") + 1])
        plot(d, ROOT / "docs" / "plots" / f"pdet_{d.name}.png")
    else:
        main()
