#!/usr/bin/env python3
"""pdet bench: the boost search's power comparison on transistors, over the channel, against the model.

    python3 benches/pdet.py            (CORNER=tt by default; under signoff: $SIGNOFF_HEADER / $SIGNOFF_NETLIST)
    python3 benches/pdet.py --plot build/pdet/tt    (the holds and decisions of a finished run, docs/plots/pdet_<corner>.png)

One transient (spice.LANE_OPTIONS, one thread): TX PRBS7 (benches/lane.py's transmitter, channel and pads) into
fogrx_rxfe (bias, term, ffe, bdet, la, and the power comparison: fogrx_sqr, fogrx_pcmp); no VCO, samplers or demux
(the limiter output carries the four samplers' input capacitance instead). The logic's timing comes from sources
(fogrx cell interfaces, "The power comparison"): windows of W = 64 refclk cycles (8 ns), the boost code changing at
cycle 0, pc_sel = 0 in cycles 0 to 24 and 1 in 25 to 63, pcmp_ck high in cycle 63, pcmp_q read at the window's end
(hold A is taken 380 UI before the comparator fires: within one UI of three PRBS7 periods).
  1. a lead-in of T_LEAD (the logic's START and RING: pc_sel = 0, pc_cal = 1, code 0, trim 0), then the trim
     search's settling window (pc_cal = 1, trim 16, both phases, no decision) while the front end's loops start on
     the data;
  2. the trim search: 5 windows, pc_cal = 1, code 0, MSB first: the bit set at the window's start, kept when pcmp_q
     = 1 at its end (the bench's sample-and-hold closes this loop on the transistors' own decisions);
  3. the boost search: pc_cal = 0, code 0, 1, ... one code a window, each after the window of the code before it,
     up to one code past the model's trained code (to code 7 while the model is missing).
Before the transient, two operating points give the comparison's zero-input levels (phase A at trim 0, phase B),
from which the held powers are read: pwr_a = hold A - its zero-input level at the trim found, pwr_b likewise.

The model: model/characterise.py's characterise(wd), then model/train.py's model_power (fogrx_model_pdet: the same
trim search and boost search in the same windows, the TX pattern put at the same phase against the first window as
in this deck) gives the model's trim, its decision at every code and its trained code (the first code it holds at).
A disagreement is a code run here where the transistors decide otherwise than the model. Without the model the bench
prints the transistors' decisions and fails, saying so: pdet cannot judge alone.

Figures: disagreements, trained_code (the model's), model_trim, trim, tr_trained_code (the first code the transistors
hold at), model_decision_codeK, model_margin_codeK_mv (the model's equaliser side - limiter side), cpu_s_model (its
characterisation and search),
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
W = 64                  # cycles a window (rtl/fogrx_seq.sv WIN_CYC)
PH_B = 25               # first cycle of phase B (PB_CYC): hold A is taken 38 cycles before the comparator fires
P_PRBS = 127 * lane.UI  # the training pattern's period (101.6 ns)
T_WIN = W * T_REF       # 512 ns
T_LEAD = 48 * T_REF     # the logic's START and RING states (16 + 32 refclk cycles) from reset to the trim search
N_LEAD = 1              # the trim search's settling window (pc_cal = 1, no decision): at ss the limiter's swing
                        # loop takes ~800 ns from power-up to 0.5 % of its power
T_CQ = 200e-12          # the logic's clock-to-output on its control nets
T_EDGE = 100e-12        # rise/fall of the control nets
N_TRIM = 5
# The lane's settings with a 97 ps maximum step: the comparison reads powers low-passed at ~50 ns, and the
# truncation-error control still refines every edge (about 62 ps a step on average). Against 19 ps, on the same
# deck at tt (lead-in, a trim window, a boost window at code 3): the same decisions, hold A - hold B within 0.02 mV
# in calibration and 0.35 mV (1.8 %) at code 3, 2.7 times cheaper (design notes, the time-shared comparison). Not a
# multiple of the TX's 25 ps grid of edges: 20 ps collapsed the step on landing at a TX edge (squarer notes, 10).
OPTIONS = spice.LANE_OPTIONS
T_MAX = "97p"
C_LA_LOAD = "20f"       # four fogrx_sa inputs (~5 fF each) on each limiter output, beside its wire load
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
    """The logic's window timing: n_lead settling windows (pc_cal = 1, trim 16, no pcmp_ck), n_trim trim windows,
    then one boost code a window. Window n starts at t0 + n * T_WIN (the refclk edge of its cycle 0); nets change
    T_CQ after an edge. Window indices count the settling windows: the first trim window is n_lead."""

    def __init__(self, t0, n_trim, codes, n_lead=0):
        self.t0, self.n_trim, self.codes, self.n_lead = t0, n_trim, list(codes), n_lead
        self.n_cal = n_lead + n_trim            # windows with pc_cal = 1
        self.n = self.n_cal + len(self.codes)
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
        return 0 if n < self.n_cal else self.codes[n - self.n_cal]

    def lines(self, vdd, sw_model="swq"):
        """Sources: pc_sel (a PWL in series with vpsdc, a DC 0 the operating points alter), pc_cal, pcmp_ck, the
        boost bits, and the trim bits through the bench's sample-and-hold of pcmp_q (the trim search)."""
        te = self.t_end
        sel = [(0.0, 0)]
        ck = [(0.0, 0)]
        for n in range(self.n):
            s = self.start(n)
            sel += [(s + PH_B * T_REF + T_CQ, 1), (s + W * T_REF + T_CQ, 0)]
            if n >= self.n_lead:
                ck += [(self.t_decide(n), 1), (s + W * T_REF + T_CQ, 0)]
        cal = [(0.0, 1), (self.start(self.n_cal) + T_CQ, 0)]
        L = [f"vpssel psp 0 {level_pwl(sel, vdd, te)}", "vpsdc pc_sel psp dc 0",
             f"vpccal pc_cal 0 {level_pwl(cal, vdd, te)}",
             f"vpcck pcmp_ck 0 {level_pwl(ck, vdd, te)}"]
        for k, name in ((2, "b2"), (1, "b1"), (0, "b0")):
            ch = [(0.0, 0)] + [(self.start(n) + T_CQ, (self.code(n) >> k) & 1) for n in range(self.n)]
            L.append(f"v{name} {name} 0 {level_pwl(ch, vdd, te)}")
        # trim: bit b is set in trim window w = n_lead + 4 - b (bit 4 from the first settling window on) and takes
        # pcmp_q at that window's end
        L += [f".model {sw_model} sw vt=0.5 vh=0.1 ron=100 roff=1e12",
              "bqbuf qbuf 0 v = v(pcmp_q)                  $ the logic's input: no load on the comparator's latch"]
        for b in range(5):
            w = self.n_lead + 4 - b
            if w >= self.n_cal:
                L.append(f"vtrim{b} trim{b} 0 0")
                continue
            ts, tr = self.start(0 if b == 4 else w) + T_CQ, self.t_read(w)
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
    tt = seq.start(seq.n_cal) + 1e-9
    return sum((1 << b) for b in range(5) if np.interp(tt, t, r[f"v(trim{b})"]) > vdd / 2)


def op_levels(out):
    """The two operating points' pwr (printed as 'pwr_op = value' by the deck's control block)."""
    vals = [float(l.split("=")[1]) for l in out.splitlines() if l.strip().startswith("pwr_op")]
    if len(vals) != 2:
        raise RuntimeError(f"pdet: expected two operating-point levels, got {len(vals)}")
    return vals[0], vals[1]          # phase A at trim 0, phase B


T_SETTLE_MODEL = T_LEAD  # the model's lead-in before its first window (fogrx_model_pdet's t_settle), as the deck's


def model_window0(t_settle=T_SETTLE_MODEL):
    """fogrx_model_pdet's first window: the first refclk rising edge (4 ns + 8 ns k) after t_settle."""
    return 4e-9 + T_REF * np.ceil((t_settle - 4e-9) / T_REF - 1e-9)


def model_reference(wd, t_w0=T_LEAD):
    """The model's search at this corner: characterise, then the trim and boost searches of fogrx_model_pdet over
    codes 0..7, the TX pattern at the phase it has against this deck's first window (t_w0, TX bit 0 at 0 s).
    Returns (dict trained, decisions, trim, powers or None, why-not). powers: per code (equaliser side, limiter
    side) of the comparison, offset, trim and residual on the equaliser side, so that q = [p[0] > p[1]]."""
    try:
        import characterise   # noqa: F401  (model/characterise.py)
        import train          # noqa: F401  (model/train.py)
    except ImportError as e:
        return None, f"the model is missing ({e}): model/characterise.py and model/train.py are needed"
    if not hasattr(characterise, "characterise") or not hasattr(train, "model_power"):
        return None, "model/characterise.py has no characterise(wd) or model/train.py no model_power(wd, params)"
    sub = Path(wd) / "model"
    sub.mkdir(exist_ok=True)
    try:
        params = characterise.characterise(sub, characterise.FRONT_END)
        tx_t0 = float((model_window0() - t_w0) % P_PRBS)
        mp = train.model_power(sub, params, 0.0, t_settle=T_SETTLE_MODEL, tx_t0=tx_t0)
        par = train.read_params(params)
    except Exception as e:    # the model's own failure: reported, and pdet cannot judge
        return None, f"the model failed: {type(e).__name__}: {str(e)[:300]}"
    return dict(trained=int(mp["trained"]), decisions=[int(q) for q in mp["decisions"]], trim=int(mp["trim"]),
                powers=train.power_pairs(mp, par), cpu_s=mp["cpu_s"]), ""


def deck(wd, seq, bits):
    hdr = spice.header(wd)
    cells = spice.netlist(wd, ["fogrx_bias", "fogrx_term", "fogrx_ffe", "fogrx_la", "fogrx_bdet", "fogrx_sqr",
                               "fogrx_pcmp"])
    vdd = spice.vdd()
    L = [f"* pdet bench, {spice.corner()}", f".include {hdr}", f".include {cells}",
         *spice.levels("fogrx_rxfe"), f".include {lane.budget.channel_spice(wd)}",
         "vvdd vdd 0 {vdd}", "iref vdd iref 100u", OPTIONS]
    L += lane.Lane.tx_lines(None, bits, 0.0)
    L += seq.lines(vdd)
    trims = " ".join(f"trim{b}" for b in (4, 3, 2, 1, 0))
    L += [f"xfe padp padn iref b2 b1 b0 pc_sel pc_cal {trims} pcmp_ck pcmp_q fop fon lop lon ib_vco vdd 0 fogrx_rxfe",
          "cw_fop fop 0 {wire_ffe_out}", "cw_fon fon 0 {wire_ffe_out}",
          f"cl_lop lop 0 {C_LA_LOAD}", f"cl_lon lon 0 {C_LA_LOAD}", "cw_lop lop 0 {wire_net}", "cw_lon lon 0 {wire_net}",
          "cw_pq pcmp_q 0 {wire_net}",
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
    seq = Sequence(T_LEAD, N_TRIM, codes, N_LEAD)
    n_bits = int(seq.t_end / lane.UI) + 8
    bits = measure.prbs7(n_bits)
    out = spice.run(deck(wd, seq, bits), wd, name, timeout=3 * 3600)
    r = {k.lower(): v for k, v in spice.read_raw(Path(wd) / "pdet.raw").items()}
    return seq, r, op_levels(out)


def main():
    t_cpu0 = cpu_s()
    wd = spice.workdir("pdet")
    vdd = spice.vdd()
    ref, why = model_reference(wd)
    cpu_model = cpu_s() - t_cpu0
    trained = ref["trained"] if ref else None
    codes = list(range(0, min(trained + 2, 8))) if ref else list(range(8))
    seq, r, (ped_a0, ped_b) = run_search(wd, codes)
    (Path(wd) / "pdet_seq.txt").write_text(f"# written by benches/pdet.py: t0 n_trim codes n_lead\n{seq.t0} "
                                          f"{seq.n_trim} " + ",".join(map(str, codes)) + f" {seq.n_lead}\n")
    lsb = (ped_a0 - ped_b) / 15.0
    trim = trim_code(r, seq, vdd)
    print(f"trim = {trim}")
    print(f"trim_lsb_mv = {lsb * 1e3:.3f}")
    for w in range(N_TRIM):
        q, ha, hb = read_window(r, seq, N_LEAD + w, vdd)
        print(f"cal_window{w}_q = {q}")
        print(f"cal_window{w}_diff_mv = {(ha - hb) * 1e3:.3f}")
    ped_a = ped_b + (15 - trim) * lsb
    dec, diff = {}, {}
    for i, k in enumerate(codes):
        q, ha, hb = read_window(r, seq, seq.n_cal + i, vdd)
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
    ref_code = min(trained if trained is not None else tr, codes[-1])
    steps = [abs(diff[k + 1] - diff[k]) for k in (ref_code - 1, ref_code) if k in diff and k + 1 in diff]
    if not steps:
        raise SystemExit("pdet: no adjacent codes around the trained code to measure the power step")
    print(f"pwr_step_min_mv = {min(steps) * 1e3:.3f}")
    if ref is None:
        print(f"cpu_s = {cpu_s() - t_cpu0:.1f}")
        print(f"pdet: cannot judge the transistors' decisions: {why}", file=sys.stderr)
        sys.exit(2)
    for k in codes:
        p = ref["powers"][k]
        print(f"model_decision_code{k} = {ref['decisions'][k]}")
        print(f"model_margin_code{k}_mv = {(p[0] - p[1]) * 1e3:.3f}")
    print(f"model_trim = {ref['trim']}")
    print(f"trained_code = {trained}")
    print(f"disagreements = {sum(1 for k in codes if dec[k] != ref['decisions'][k])}")
    print(f"cpu_s_model = {cpu_model:.1f}")
    print(f"cpu_s = {cpu_s() - t_cpu0:.1f}")


def plot(folder, png):
    """Hold A and hold B through the trim search and the boost search of a finished run, each decision marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(folder)
    t0, n_trim, codes, n_lead = (folder / "pdet_seq.txt").read_text().splitlines()[1].split()
    seq = Sequence(float(t0), int(n_trim), [int(c) for c in codes.split(",")], int(n_lead))
    r = {k.lower(): v for k, v in spice.read_raw(folder / "pdet.raw").items()}
    t = r["time"]
    vdd = float(np.max(r["v(pc_sel)"]))
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(t * 1e6, r[f"v({PCMP}.ha)"] * 1e3, lw=0.7, label="hold A (equaliser)")
    ax.plot(t * 1e6, r[f"v({PCMP}.hb)"] * 1e3, lw=0.7, label="hold B (limiter)")
    for n in range(seq.n_lead, seq.n):
        q, ha, hb = read_window(r, seq, n, vdd)
        x = seq.t_decide(n) * 1e6
        tag = "cal" if n < seq.n_cal else f"{seq.code(n)}"
        ax.annotate(f"{tag}:{q}", (x, max(ha, hb) * 1e3), fontsize=6, ha="right", va="bottom")
        ax.axvline(seq.start(n) * 1e6, color="0.85", lw=0.5)
    k = t >= seq.start(seq.n_lead)          # hold B floats at its operating point until the settling window
    lo = min(np.min(r[f"v({PCMP}.ha)"][k]), np.min(r[f"v({PCMP}.hb)"][k])) * 1e3
    hi = max(np.max(r[f"v({PCMP}.ha)"][k]), np.max(r[f"v({PCMP}.hb)"][k])) * 1e3
    ax.set_ylim(lo - 2, hi + 4)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("mV")
    ax.set_title(f"pdet {folder.name}: settling window, trim search (cal:q), then boost code:q (q = 1: hold)",
                 fontsize=8)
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
