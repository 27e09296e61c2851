"""Short check of fogrx_sa: resolution time, polarity, clock load, current, kickback.

One ngspice run at the corner of $CORNER (or signoff's): five samplers, each with its own clock and supply source
so their charges can be told apart. Clock: rail-to-rail pulse, 625 MHz, 50% duty, 50 ps edges. Inputs change in
the middle of the precharge phase; the sign pattern alternates (q changes every cycle: one resolution time a
cycle) with two repeats (q must hold). q loaded as in the lane: one inverter (alex's input) + wire_net.
  res1, res10, res100: 1, 10, 100 mV differential at the la output's CM at this corner (LA_CM: an operating
        point of fogrx_la, run first; 1.45 V at tt, ~1.31 V at ss, where vdd and the load resistors move it),
        ideal sources
  pcm: 10 mV at CM 1.0 V (the power comparator's lowest input CM)
  kick: 10 mV at LA_CM through 500 ohm + wire_net a side (a CML stage's output): kickback on the inputs
  hyst: +/- 0.5, 1, 2, 4 mV (six cycles a level, + + - - + -): the smallest input resolved after either
        previous decision, which the latch's hysteresis (either sign) and any systematic offset set
Figures: t_res_<n>mv_ps (worst clk 50% to q 50% over the cycles where q changes; t_res_1mv_ps only where 1 mV is
resolved, res_1mv_errors says how many 1 mV cycles came out wrong), q_errors (res10, res100, pcm, kick),
min_input_mv, clk_cap_ff (charge the
clock source delivers on a rising edge / vdd), idd_ua (mean supply current at 625 MHz, alternating data),
kick_diff_mv / kick_cm_mv (largest differential / common-mode disturbance of the inputs).
`--mc N`: instead, a Monte Carlo of the input offset (the kit's mismatch switched on in a copy of the corner's
header, seed 7): N samplers on one staircase input, -60 to +60 mV in 3 mV steps (one step a cycle); a sampler's
offset is the step from which q stays 1 (approached from below, so it carries the hysteresis too). Figures:
offset_sigma_mv, offset_mean_mv, mc_samples.
Exits non-zero when the run fails or a figure cannot be measured.
"""
import resource
import sys
import numpy as np
import spice

PER = 1.6e-9
TR = 50e-12
TD = 0.4e-9           # first clk rising edge starts here
SIGNS = [1, -1, 1, -1, 1, 1, -1, -1, 1, -1, 1, -1, 1, -1, -1, 1, 1, -1, -1, 1, -1, 1, 1, -1]
NCYC = len(SIGNS)
# ladder for the smallest input the sampler resolves whatever its previous decision (hysteresis either way and
# systematic offset): each level for six cycles (+ + - - + -: repeats and changes), rising levels; length of SIGNS
LADDER = [0.5e-3, 1e-3, 2e-3, 4e-3]
TSTOP = TD + NCYC * PER + 0.2e-9


def clk_source(name, node):
    pw = PER / 2 - TR
    return f"V{name} {node} 0 PULSE(0 {{vdd}} {TD} {TR} {TR} {pw} {PER})"


def ladder_diff():
    """The ladder's differential input per cycle: each level + + - - + -, levels rising."""
    return [sgn * lv for lv in LADDER for sgn in (1, 1, -1, -1, 1, -1)]


def in_pwl(cm, vd, sign_half, diffs=None):
    """PWL of one input: cm + sign*vd/2 (or cm + diffs[k]/2), switching 200 ps after each clk falling edge."""
    dd = diffs if diffs is not None else [sg * vd for sg in SIGNS]
    pts = [(0.0, cm + sign_half * dd[0] / 2)]
    for k in range(1, NCYC):
        t = TD + (k - 1) * PER + PER / 2 + TR / 2 + 0.2e-9
        prev = cm + sign_half * dd[k - 1] / 2
        new = cm + sign_half * dd[k] / 2
        pts += [(t, prev), (t + 50e-12, new)]
    return "PWL(" + " ".join(f"{t:.4e} {v:.5f}" for t, v in pts) + ")"


LA_CM = "la_cm"   # replaced by the la output's CM at this corner (la_cm()) before the deck is written
CASES = [  # name, cm, vd, source resistance
    ("res1", LA_CM, 1e-3, None),
    ("res10", LA_CM, 10e-3, None),
    ("res100", LA_CM, 100e-3, None),
    ("pcm", 1.0, 10e-3, None),
    ("kick", LA_CM, 10e-3, 500.0),
    ("hyst", LA_CM, None, None),     # LADDER instead of SIGNS
]


def la_cm(wd):
    """The la output's CM at this corner: an operating point of fogrx_la (ib 50 uA, inputs at the ffe's output CM
    vdd - 0.38 V, vsw at its 300 mVppd level); its CM does not move with the swing (check_la: < 15 mV)."""
    deck = "\n".join([f"* check_sa: la output CM ({spice.corner()})", f".include {spice.header(wd)}",
                      f".include {spice.netlist(wd, ['fogrx_la'])}", "vdd vdd 0 {vdd}", "iib vdd ib 50u",
                      "vi inp 0 {vdd - 0.38}", "vj inn 0 {vdd - 0.38}", "vsw vsw 0 0.32",
                      "xla inp inn outp outn vsw ib vdd 0 fogrx_la", ".control", "set num_threads=1", "op",
                      "echo \"la_cm = $&v(outp)\"", ".endc", ".end"]) + "\n"
    f = spice.figures(spice.run(deck, wd, "la_cm"))
    if "la_cm" not in f:
        sys.exit("no la output CM")
    return f["la_cm"]


def diffs_of(name, vd):
    return ladder_diff() if name == "hyst" else [sg * vd for sg in SIGNS]


def deck(wd):
    lines = ["* check_sa: fogrx_sa resolution, polarity, clock load, current, kickback",
             f".include {spice.header(wd)}", f".include {spice.netlist(wd, ['fogrx_sa'])}", spice.wires()]
    for name, cm, vd, rs in CASES:
        lines.append(f"* case {name}")
        lines.append(f"Vdd_{name} vdd_{name} 0 {{vdd}}")
        lines.append(clk_source(f"ck_{name}", f"clk_{name}"))
        dd = diffs_of(name, vd)
        if rs is None:
            lines.append(f"Vp_{name} inp_{name} 0 {in_pwl(cm, vd, 1, dd)}")
            lines.append(f"Vn_{name} inn_{name} 0 {in_pwl(cm, vd, -1, dd)}")
        else:
            lines.append(f"Vp_{name} srcp_{name} 0 {in_pwl(cm, vd, 1, dd)}")
            lines.append(f"Vn_{name} srcn_{name} 0 {in_pwl(cm, vd, -1, dd)}")
            lines.append(f"Rp_{name} srcp_{name} inp_{name} {rs}")
            lines.append(f"Rn_{name} srcn_{name} inn_{name} {rs}")
            lines.append(f"Cp_{name} inp_{name} 0 {{wire_net}}")
            lines.append(f"Cn_{name} inn_{name} 0 {{wire_net}}")
        lines.append(f"X{name} inp_{name} inn_{name} clk_{name} q_{name} qb_{name} vdd_{name} 0 fogrx_sa")
        # q load: alex's input inverter (kit devices, bench element) + the wire
        lines.append(f"XLn_{name} ql_{name} q_{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15")
        lines.append(f"XLp_{name} ql_{name} q_{name} vdd_{name} vdd_{name} sky130_fd_pr__pfet_01v8 w=1.68 l=0.15")
        lines.append(f"Cq_{name} q_{name} 0 {{wire_net}}")
        lines.append(f"Cqb_{name} qb_{name} 0 {{wire_net}}")
    vecs = []
    for name, *_ in CASES:
        vecs += [f"v(clk_{name})", f"v(q_{name})", f"v(inp_{name})", f"v(inn_{name})",
                 f"i(Vdd_{name})", f"i(Vck_{name})"]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"tran 1p {TSTOP:.4e} 0 2p",
              "write sa.raw " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cross(t, v, level, t0, t1, rising):
    """First crossing of level in [t0, t1] in the given direction (linear interpolation), or None."""
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m]
    if rising:
        idx = np.where((vv[:-1] < level) & (vv[1:] >= level))[0]
    else:
        idx = np.where((vv[:-1] > level) & (vv[1:] <= level))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return tt[i] + (level - vv[i]) * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i])


def integ(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    return np.trapezoid(y[m], t[m])


def main():
    wd = spice.workdir("check_sa")
    cm = la_cm(wd)
    for i, c in enumerate(CASES):
        if c[1] == LA_CM:
            CASES[i] = (c[0], cm, c[2], c[3])
    spice.run(deck(wd), wd, "check_sa")
    r = spice.read_raw(wd / "sa.raw")
    t = r["time"]
    vdd = spice.vdd()
    half = vdd / 2
    figs = {}
    errors = 0
    checks = 0
    for name, cm, vd, rs in CASES:
        clk = r[f"v(clk_{name})"]
        q = r[f"v(q_{name})"]
        dd = diffs_of(name, vd)
        worst = None
        case_err = []
        for k in range(1, NCYC):          # cycle 0: the SR latch starts from an unknown state
            t_edge = TD + k * PER
            tc = cross(t, clk, half, t_edge - 0.1e-9, t_edge + 0.2e-9, True)
            if tc is None:
                sys.exit(f"{name}: no clk edge in cycle {k}")
            want = dd[k] > 0
            # level at the end of the cycle (just before the next rising clk edge)
            i_end = np.searchsorted(t, t_edge + PER - 0.05e-9)
            got = q[i_end] > half
            if got != want:
                case_err.append(k)
                print(f"# {name} cycle {k} ({dd[k] * 1e3:+.1f} mV): q = {int(got)}, expected {int(want)}")
                continue
            i_prev = np.searchsorted(t, t_edge - 0.05e-9)
            if (q[i_prev] > half) != want:
                tq = cross(t, q, half, tc, t_edge + PER - 0.05e-9, want)
                if tq is None:
                    sys.exit(f"{name}: q did not cross in cycle {k}")
                d = tq - tc
                worst = d if worst is None else max(worst, d)
        if name == "hyst":
            # smallest ladder level from which every cycle (this level and all above) came out right
            bad = [abs(dd[k]) for k in case_err]
            ok = [lv for lv in LADDER if all(b < lv - 1e-9 for b in bad)]
            if not ok:
                sys.exit("hyst: even the top ladder level was not resolved")
            figs["min_input_mv"] = min(ok) * 1e3
            continue
        if name == "res1":
            # 1 mV is below the hysteresis at some corners: say so rather than print a time
            figs["res_1mv_errors"] = len(case_err)
        else:
            checks += NCYC - 1
            errors += len(case_err)
        if worst is None:
            if name == "res1":
                continue
            sys.exit(f"{name}: no resolution time measured")
        if name.startswith("res"):
            figs[f"t_res_{name[3:]}mv_ps"] = worst * 1e12
        elif name == "pcm":
            figs["t_res_cm1v0_10mv_ps"] = worst * 1e12
        if name == "res10":
            # supply current over whole cycles 1..NCYC-1
            t0, t1 = TD + PER, TD + NCYC * PER
            figs["idd_ua"] = -integ(t, r[f"i(vdd_{name})"], t0, t1) / (t1 - t0) * 1e6
            # clock load: charge delivered by the clock source on each rising edge
            qs = [-integ(t, r[f"i(vck_{name})"], TD + k * PER - 0.05e-9, TD + k * PER + 0.35e-9)
                  for k in range(1, NCYC)]
            figs["clk_cap_ff"] = float(np.mean(qs)) / vdd * 1e15
        if name == "kick":
            vp, vn = r[f"v(inp_{name})"], r[f"v(inn_{name})"]
            dd, cmv = [], []
            for k in range(1, NCYC):
                t_edge = TD + k * PER
                m = (t >= t_edge - 0.05e-9) & (t <= t_edge + PER / 2)   # evaluation, before inputs move
                d0 = np.interp(t_edge - 0.05e-9, t, vp - vn)
                c0 = np.interp(t_edge - 0.05e-9, t, (vp + vn) / 2)
                dd.append(np.max(np.abs((vp - vn)[m] - d0)))
                cmv.append(np.max(np.abs(((vp + vn) / 2)[m] - c0)))
            figs["kick_diff_mv"] = max(dd) * 1e3
            figs["kick_cm_mv"] = max(cmv) * 1e3
    figs["q_checks"] = checks
    figs["q_errors"] = errors
    print(f"# check_sa at {spice.corner()} (vdd {vdd} V, {spice.temp()} C)")
    figs["la_cm_v"] = cm
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    for k in ("t_res_10mv_ps", "t_res_100mv_ps", "idd_ua", "clk_cap_ff", "min_input_mv"):
        if k not in figs or not np.isfinite(figs[k]):
            sys.exit(f"figure {k} not measured")
    print(f"cpu_s = {cpu_s():.1f}")


def monte_carlo(n):
    wd = spice.workdir("check_sa_mc")
    hmc = spice.header_mismatch(wd, True, seed=7)
    v0, dv, nc = -60e-3, 3e-3, 41
    pts = [(0.0, v0)]
    for k in range(1, nc):
        t = TD + (k - 1) * PER + PER / 2 + TR / 2 + 0.2e-9
        pts += [(t, v0 + (k - 1) * dv), (t + 50e-12, v0 + k * dv)]

    def pw(sgn):
        return "PWL(" + " ".join(f"{t:.4e} {1.45 + sgn * v / 2:.5f}" for t, v in pts) + ")"
    lines = ["* check_sa --mc: input offset of fogrx_sa by Monte Carlo", f".include {hmc}",
             f".include {spice.netlist(wd, ['fogrx_sa'])}", spice.wires(), "Vdd vdd 0 {vdd}", clk_source("ck", "clk"),
             f"Vp inp 0 {pw(1)}", f"Vn inn 0 {pw(-1)}"]
    for i in range(n):
        lines += [f"X{i} inp inn clk q{i} qb{i} vdd 0 fogrx_sa", f"Cq{i} q{i} 0 {{wire_net}}"]
    lines += [".control", "set num_threads=1", "set filetype=binary", f"tran 5p {TD + nc * PER:.4e} 0 10p",
              "write mc.raw " + " ".join(f"v(q{i})" for i in range(n)), ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", wd, "check_sa_mc")
    r = spice.read_raw(wd / "mc.raw")
    t = r["time"]
    half = spice.vdd() / 2
    offs = []
    for i in range(n):
        q = r[f"v(q{i})"]
        lv = [q[np.searchsorted(t, TD + k * PER + PER - 0.05e-9)] > half for k in range(nc)]
        k1 = next((k for k in range(nc) if all(lv[k:])), None)
        if k1 is None or k1 == 0:
            sys.exit(f"sample {i}: offset outside the +/-60 mV staircase")
        offs.append((v0 + k1 * dv) * 1e3)
    print(f"# check_sa --mc at {spice.corner()}: offsets (mV) " + " ".join(f"{o:.0f}" for o in offs))
    print(f"mc_samples = {n}")
    print(f"offset_sigma_mv = {np.std(offs, ddof=1):.4g}")
    print(f"offset_mean_mv = {np.mean(offs):.4g}")
    print(f"cpu_s = {cpu_s():.1f}")


def cpu_s():
    """CPU seconds of this process and its ngspice children."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--mc":
        monte_carlo(int(sys.argv[2]))
    else:
        main()
