"""Block check of fogrx_la (limiting amplifier) with fogrx_bdet (bottom detector).

Run: CORNER=tt python3 benches/check_la.py     (tt, ss or ff; one ngspice run at a time)

Three decks, each loaded as in the lane (la outputs: 4 x 5 fF sampler + 10 fF squarer + wire_net a side;
ffe output: wire_ffe_out + 10 fF squarer a side; vsw: wire_net; wire loads from cells/fogrx_wires.spice):
  1. tran: an ideal ffe output (CM 1.3 V, 150 ps edges, 8 ones / 8 zeros at 1.25 Gb/s) whose long-run level steps
     100 -> 300 -> 100 -> 200 -> 700 mVppd, into la + bdet with the loop closed. Per level: la output swing (flat
     level, Vppd), its ratio to the input level (alpha), output CM; bdet attack (100 -> 300) and release (300 -> 100)
     as the time vsw takes to cover 90 % of its change; la swing settling after each step; supply currents.
  1b. tran: PRBS7 at a long-run level of 300 mVppd, first plain, then with an equaliser-like overshoot (each
     transition adds a 400 ps decaying high-pass term: about 1.6x the level just after a full edge). The la swing under PRBS7 and the
     ratio of the two swings (overshoot / plain: 1.0 means the bottom detector ignores the overshoot).
  2. dc: la alone with vsw fixed, swept finely to find the vsw that puts vctl where the loop held it at 300 mVppd.
  3. ac at that operating point: total and per-stage gain and -3 dB bandwidth; input capacitance of la and bdet.
  4. op: fogrx_bias (which feeds ib_la and ib_bdet in the lane; 100 uA ideal into iref), its six outputs held at 0.3,
     0.75 and 1.2 V: the smallest and largest output current (bias_ib_min_ua, bias_ib_max_ua).
Prints `name = number`; exits non-zero when a run fails or a figure cannot be measured.
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

UI = 800e-12
EDGE = 150e-12
CM_IN = 1.3
# (level in Vppd, duration): the la is judged at the end of each segment
SEGMENTS = [(0.100, 700e-9), (0.300, 500e-9), (0.100, 500e-9), (0.200, 500e-9), (0.700, 500e-9)]
LOADS = f"""
{spice.wires()}
CLP outp 0 30f $ 4 x fogrx_sa (5 fF) + fogrx_sqr (10 fF)
CLN outn 0 30f
CWLP outp 0 {{wire_net}}
CWLN outn 0 {{wire_net}}
CFP inp 0 10f $ fogrx_sqr
CFN inn 0 10f
CWFP inp 0 {{wire_ffe_out}}
CWFN inn 0 {{wire_ffe_out}}
"""


def fail(msg):
    print(f"check_la: {msg}", file=sys.stderr)
    sys.exit(1)


def pwl_sources():
    pts = [(0.0, 0.0)]
    t, bit = 0.0, 0
    for level, dur in SEGMENTS:
        for _ in range(int(round(dur / UI))):
            v = level / 2 * (1 if (bit // 8) % 2 == 0 else -1)
            pts.append((t + EDGE, v))
            t += UI
            pts.append((t, v))
            bit += 1
    out = []
    for name, node, sign in (("VINP", "inp", 1), ("VINN", "inn", -1)):
        toks = [f"{a * 1e12:.1f}p {CM_IN + sign * v / 2:.5f}" for a, v in pts]
        lines = [f"{name} {node} 0 PWL("] + ["+ " + " ".join(toks[i:i + 8]) for i in range(0, len(toks), 8)]
        out.append("\n".join(lines) + "\n+ )")
    return "\n".join(out), t


def tran_deck(wd):
    src, tstop = pwl_sources()
    deck = f"""* check_la tran: la + bdet, loop closed, level steps
.include {spice.header(wd)}
.include {spice.netlist(wd, ["fogrx_la", "fogrx_bdet"])}
VDDLA vdla 0 {{vdd}}
VDDBD vdbd 0 {{vdd}}
IBLA vdla ibla 50u
IBBD vdbd ibbd 50u
{src}
xla inp inn outp outn vsw ibla vdla 0 fogrx_la
xbd inp inn vsw ibbd vdbd 0 fogrx_bdet
CWV vsw 0 {{wire_net}}
{LOADS}
.option method=gear
.control
set num_threads=1
tran 10p {tstop * 1e9:.1f}n 0 25p
write tran.raw v(inp) v(inn) v(outp) v(outn) v(vsw) v(xla.pk) v(xla.vctl) i(VDDLA) i(VDDBD)
.endc
.end
"""
    return deck, tstop


def flat_swing(t, vd, t0, t1):
    """Flat level of a square wave in [t0, t1]: mean of the upper half minus mean of the lower half (Vppd)."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 50:
        fail("too few points for a swing window")
    v = vd[m]
    hi, lo = v[v > 0.5 * v.max()], v[v < 0.5 * v.min()]
    if len(hi) < 10 or len(lo) < 10:
        fail("no square wave at the la output")
    return float(np.mean(hi) - np.mean(lo))


def resample(d, dt=10e-12):
    t = d["time"]
    tu = np.arange(t[0], t[-1], dt)
    return tu, {k: np.interp(tu, t, v) for k, v in d.items() if k != "time"}


def time_to_90(t, y, t_step, t_end):
    """Time after t_step for y to cover 90 % of its change to its value at t_end."""
    y0 = np.interp(t_step, t, y)
    y1 = np.interp(t_end, t, y)
    if abs(y1 - y0) < 1e-4:
        fail("no change to time")
    m = t >= t_step
    frac = (y[m] - y0) / (y1 - y0)
    idx = np.nonzero(frac >= 0.9)[0]
    if len(idx) == 0:
        fail("never reached 90 %")
    return float(t[m][idx[0]] - t_step)


def swing_settle(t, vd, t_step, t_end):
    """Time after a level step until the la swing (per 16-UI period) stays within 10 % of its final value."""
    per = 16 * UI
    starts = np.arange(t_step, t_end - per + 1e-15, per)
    sw = np.array([flat_swing(t, vd, a + 2 * UI, a + per) for a in starts])
    final = sw[-1]
    bad = np.nonzero(np.abs(sw - final) > 0.1 * final)[0]
    if len(bad) == 0:
        return per
    if bad[-1] >= len(sw) - 2:
        fail("la swing not settled at the end of a segment")
    return float(starts[bad[-1] + 1] + per - t_step)


PRBS_LEVEL = 0.300
PRBS_SEG = 800e-9
OVERSHOOT_K = 0.4      # high-pass weight: with the 150 ps edge, about 1.6x the level just after a full transition
OVERSHOOT_TAU = 400e-12


def prbs7(n, seed=0x7F):
    """The PRBS7 of the measurement module, as a list."""
    return [int(b) for b in measure.prbs7(n, seed)]


def prbs_sources():
    """PRBS7 at PRBS_LEVEL: a plain segment, then one with a first-order high-pass overshoot added (50 ps grid)."""
    dt = 50e-12
    nbit = int(round(PRBS_SEG / UI))
    bits = prbs7(2 * nbit)
    tt = np.arange(0, 2 * PRBS_SEG + dt / 2, dt)
    edges_t = np.arange(len(bits)) * UI
    levels = np.array([1.0 if b else -1.0 for b in bits])
    # bit waveform with linear 150 ps edges
    b = np.empty_like(tt)
    for i, t in enumerate(tt):
        n = min(int(t // UI), len(bits) - 1)
        prev = levels[n - 1] if n > 0 else levels[0]
        x = (t - edges_t[n]) / EDGE
        b[i] = levels[n] if x >= 1 else prev + (levels[n] - prev) * x
    lp = np.empty_like(b)
    a = np.exp(-dt / OVERSHOOT_TAU)
    lp[0] = b[0]
    for i in range(1, len(b)):
        lp[i] = a * lp[i - 1] + (1 - a) * b[i]
    k = np.where(tt >= PRBS_SEG, OVERSHOOT_K, 0.0)
    v = PRBS_LEVEL / 2 * (b + k * (b - lp))
    out = []
    for name, node, sign in (("VINP", "inp", 1), ("VINN", "inn", -1)):
        toks = [f"{t * 1e12:.1f}p {CM_IN + sign * x / 2:.5f}" for t, x in zip(tt, v)]
        lines = [f"{name} {node} 0 PWL("] + ["+ " + " ".join(toks[i:i + 8]) for i in range(0, len(toks), 8)]
        out.append("\n".join(lines) + "\n+ )")
    return "\n".join(out), float(tt[-1]), float(np.max(np.abs(v[tt >= PRBS_SEG]))) * 2


def run_prbs(wd):
    src, tstop, peak = prbs_sources()
    deck = f"""* check_la prbs: la + bdet on PRBS7, plain then with overshoot
.include {spice.header(wd)}
.include {spice.netlist(wd, ["fogrx_la", "fogrx_bdet"])}
VDDLA vdla 0 {{vdd}}
VDDBD vdbd 0 {{vdd}}
IBLA vdla ibla 50u
IBBD vdbd ibbd 50u
{src}
xla inp inn outp outn vsw ibla vdla 0 fogrx_la
xbd inp inn vsw ibbd vdbd 0 fogrx_bdet
CWV vsw 0 {{wire_net}}
{LOADS}
.option method=gear
.control
set num_threads=1
tran 10p {tstop * 1e9:.1f}n 0 25p
write prbs.raw v(outp) v(outn) v(vsw)
.endc
.end
"""
    spice.run(deck, wd, "prbs")
    t, d = resample(spice.read_raw(wd / "prbs.raw"))
    vd = d["v(outp)"] - d["v(outn)"]
    win = 127 * UI
    plain = flat_swing(t, vd, PRBS_SEG - win, PRBS_SEG)
    over = flat_swing(t, vd, 2 * PRBS_SEG - win, 2 * PRBS_SEG - 2 * UI)
    return {"la_alpha_prbs7_300": plain / PRBS_LEVEL,
            "la_alpha_prbs7_300_overshoot": over / PRBS_LEVEL,
            "input_peak_overshoot_mvppd": peak * 1e3,
            "bdet_overshoot_ratio": over / plain}


def run_tran(wd):
    deck, _ = tran_deck(wd)
    spice.run(deck, wd, "tran")
    t, d = resample(spice.read_raw(wd / "tran.raw"))
    vd = d["v(outp)"] - d["v(outn)"]
    cm = (d["v(outp)"] + d["v(outn)"]) / 2
    fig = {}
    edges = np.cumsum([0] + [s[1] for s in SEGMENTS])
    win = 64 * UI
    seen = {}
    for k, (level, _) in enumerate(SEGMENTS):
        t1 = edges[k + 1]
        tag = f"{int(round(level * 1e3))}"
        if tag in seen:
            tag += "b"
        seen[tag] = True
        sw = flat_swing(t, vd, t1 - win, t1)
        fig[f"la_swing_mvppd_at_{tag}"] = sw * 1e3
        fig[f"la_alpha_at_{tag}"] = sw / level
        m = (t >= t1 - win) & (t <= t1)
        fig[f"la_cm_v_at_{tag}"] = float(cm[m].mean())
        fig[f"vsw_v_at_{tag}"] = float(d["v(vsw)"][m].mean())
        if k > 0:
            fig[f"la_settle_ns_to_{tag}"] = swing_settle(t, vd, edges[k], t1) * 1e9
    cms = [v for k, v in fig.items() if k.startswith("la_cm_v_at_")]
    fig["la_cm_spread_mv"] = (max(cms) - min(cms)) * 1e3
    fig["bdet_attack_ns"] = time_to_90(t, d["v(vsw)"], edges[1], edges[2]) * 1e9
    fig["bdet_release_ns"] = time_to_90(t, d["v(vsw)"], edges[2], edges[3]) * 1e9
    m = (t >= edges[2] - win) & (t <= edges[2])
    fig["la_idd_ma"] = float(-d["i(vddla)"][m].mean()) * 1e3
    fig["bdet_idd_ma"] = float(-d["i(vddbd)"][m].mean()) * 1e3
    m = (t >= edges[2] - win) & (t <= edges[2])
    vctl300 = float(d["v(xla.vctl)"][m].mean())
    return fig, vctl300


def op_decks(wd, vsw):
    head = f""".include {spice.header(wd)}
.include {spice.netlist(wd, ["fogrx_la", "fogrx_bdet"])}
VDDLA vdla 0 {{vdd}}
VDDBD vdbd 0 {{vdd}}
IBLA vdla ibla 50u
IBBD vdbd ibbd 50u
VSW vsw 0 {vsw:.7f}
xla inp inn outp outn vsw ibla vdla 0 fogrx_la
xbd bp bn vswb ibbd vdbd 0 fogrx_bdet
CWV vswb 0 {{wire_net}}
{LOADS}
CBP bp 0 10f
CBN bn 0 10f
CWBP bp 0 {{wire_ffe_out}}
CWBN bn 0 {{wire_ffe_out}}
"""
    return head


def run_dc(wd, vctl_target):
    """Sweep the fixed vsw around the quiescent detector level; return the vsw giving vctl_target."""
    base = f"""* check_la dc: quiescent detector level
{op_decks(wd, 0.3)}
VINP inp 0 {CM_IN}
VINN inn 0 {CM_IN}
VBP bp 0 {CM_IN}
VBN bn 0 {CM_IN}
.control
set num_threads=1
op
echo "pk0 = $&v(xla.pk)"
.endc
.end
"""
    f = spice.figures(spice.run(base, wd, "op"))
    if "pk0" not in f:
        fail("no quiescent detector level")
    pk0 = f["pk0"]
    lo, hi = pk0 - 0.01, pk0 + 0.01
    for it in range(3):
        step = (hi - lo) / 400
        deck = f"""* check_la dc sweep {it}
{op_decks(wd, pk0)}
VINP inp 0 {CM_IN}
VINN inn 0 {CM_IN}
VBP bp 0 {CM_IN}
VBN bn 0 {CM_IN}
.control
set num_threads=1
dc VSW {lo:.7f} {hi:.7f} {step:.9f}
write dc{it}.raw v(xla.vctl)
.endc
.end
"""
        spice.run(deck, wd, f"dc{it}")
        r = spice.read_raw(wd / f"dc{it}.raw")
        x = np.real(r["v(vsw)"] if "v(vsw)" in r else r[list(r)[0]])
        y = np.real(r["v(xla.vctl)"])
        k = np.nonzero(np.diff(np.sign(y - vctl_target)))[0]
        if len(k) == 0:
            fail(f"vctl never crosses {vctl_target:.3f} V in the vsw sweep")
        i = k[0]
        lo, hi = x[max(i - 2, 0)], x[min(i + 3, len(x) - 1)]
    return float(np.interp(vctl_target, [y[i], y[i + 1]], [x[i], x[i + 1]]) if y[i + 1] != y[i] else x[i])


def run_ac(wd, vsw):
    deck = f"""* check_la ac at the loop's 300 mVppd operating point
{op_decks(wd, vsw)}
VINP inp 0 dc {CM_IN} ac 0.5
VINN inn 0 dc {CM_IN} ac 0.5 180
VBP bp 0 dc {CM_IN} ac 0.5
VBN bn 0 dc {CM_IN} ac 0.5 180
.control
set num_threads=1
op
echo "vctl_ac_op = $&v(xla.vctl)"
ac dec 40 1meg 40g
write ac.raw v(inp) v(inn) v(xla.o1p) v(xla.o1n) v(xla.o2p) v(xla.o2n) v(outp) v(outn) i(VINP) i(VBP)
.endc
.end
"""
    out = spice.run(deck, wd, "ac")
    r = spice.read_raw(wd / "ac.raw")
    f = np.real(r["frequency"])
    vin = r["v(inp)"] - r["v(inn)"]
    v1 = r["v(xla.o1p)"] - r["v(xla.o1n)"]
    v2 = r["v(xla.o2p)"] - r["v(xla.o2n)"]
    v3 = r["v(outp)"] - r["v(outn)"]
    fig = {}

    def gain_bw(h, name):
        g = np.abs(h)
        g0 = g[0]
        below = np.nonzero(g < g0 / np.sqrt(2))[0]
        if len(below) == 0:
            fail(f"{name}: no -3 dB point below 40 GHz")
        j = below[0]
        fbw = np.exp(np.interp(np.log(g0 / np.sqrt(2)), np.log([g[j], g[j - 1]]), np.log([f[j], f[j - 1]])))
        fig[f"{name}_gain_db"] = 20 * np.log10(g0)
        fig[f"{name}_bw_ghz"] = fbw / 1e9

    gain_bw(v3 / vin, "la")
    gain_bw(v1 / vin, "stage1")
    gain_bw(v2 / v1, "stage2")
    gain_bw(v3 / v2, "stage3")
    k = np.argmin(np.abs(f - 625e6))
    w = 2 * np.pi * f[k]
    # per-side input capacitance under differential drive (0.5 V a side): C = Im(I) / (w V)
    fig["la_cin_ff"] = float(np.imag(-r["i(vinp)"][k]) / (w * 0.5)) * 1e15
    fig["bdet_cin_ff"] = float(np.imag(-r["i(vbp)"][k]) / (w * 0.5)) * 1e15
    fig["la_vctl_ac_op_v"] = spice.figures(out).get("vctl_ac_op", float("nan"))
    return fig


def run_bias(wd):
    outs = ["ib_ffe", "ib_la", "ib_bdet", "ib_sqr0", "ib_sqr1", "ib_vco"]
    L = [f"* check_la bias: fogrx_bias outputs ({spice.corner()})", f".include {spice.header(wd)}",
         f".include {spice.netlist(wd, ['fogrx_bias'])}", "vdd vdd 0 {vdd}", "iref vdd iref 100u",
         "xb iref " + " ".join(outs) + " vdd 0 fogrx_bias"] + [f"v{o} {o} 0 0.75" for o in outs]
    L += [".control", "set num_threads=1"]
    for pin in (0.3, 0.75, 1.2):
        L += [f"alter v{o} dc = {pin}" for o in outs] + ["op"]
        L += [f'echo "ib_{o}_{int(pin * 100)} = $&i(v{o})"' for o in outs]
    L += [".endc", ".end"]
    f = spice.figures(spice.run("\n".join(L) + "\n", wd, "bias"))
    ii = [v for k, v in f.items() if k.startswith("ib_")]
    if len(ii) != 18:
        fail("bias: not every output current was measured")
    return {"bias_ib_min_ua": min(ii) * 1e6, "bias_ib_max_ua": max(ii) * 1e6}


def main():
    wd = spice.workdir("check_la")
    fig, vctl300 = run_tran(wd)
    fig.update(run_prbs(wd))
    vsw = run_dc(wd, vctl300)
    fig["la_vctl_300_v"] = vctl300
    fig.update(run_ac(wd, vsw))
    fig.update(run_bias(wd))
    for k, v in fig.items():
        if not np.isfinite(v):
            fail(f"{k} not measured")
        print(f"{k} = {v:.4g}")
    print(f"cpu_s = {cpu_s():.1f}")


def cpu_s():
    """CPU seconds of this process and its ngspice children."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


if __name__ == "__main__":
    main()
