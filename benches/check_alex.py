"""Short check of fogrx_alex: retiming, Alexander votes, pd_en gating, clock loads, current.

One ngspice run at the corner of $CORNER (or signoff's). Ideal clocks: 625 MHz pulses, 50 ps edges, ck90/ck180/ck270
0.4/0.8/1.2 ns after ck0. Ideal sampler outputs (PWL, 60 ps edges) from a seeded random pattern: data bits b[n]
and edge samples e[n] (early: e[n] = b[n], late: e[n] = b[n+1] at a transition; e[n] = b[n] without one), each
changing TSA after its clock's rising edge (d0 on ck0, e0 on ck90, d1 on ck180, e1 on ck270). Three instances
with TSA = 300 ps (nominal, own clock and supply sources for the clock-load and current figures), 120 ps (hold
side) and 450 ps (setup side) on one pattern; a fourth (hand, 300 ps) on a pattern that holds every kind of
hand-over where up/dn can glitch (see handovers()). pd_en is low for periods PD_OFF.
Checks, for each period k after warm-up and each instance:
  do0 eo0 do1 eo1 = b[2k] e[2k] b[2k+1] e[2k+1] at the ck0 rising edge 3.2 ns after period k's ck0 edge (where the
  demuxes take them); up = pd_en & (late(2k) | late(2k+1)), dn = pd_en & (early(2k) | early(2k+1)) there too;
  every transition of do/eo within 400 ps after a ck180 rising edge, of up/dn (other than pd_en's own) within
  800 ps (before the next ck0 edge), so each decision holds one period; up/dn cross vdd/2 at most once between two
  ck180 edges (no glitch where one half's vote hands over to the other's).
Figures: checks, failures, retime_delay_max_ps (ck180 50% to the last do/eo 50% crossing), pd_delay_max_ps (the
same for up/dn), pd_dip_max_mv (the largest excursion of up/dn from its rail between two ck180 edges where it
holds), lat_d0_ps ..
lat_e1_ps (each sampler's clock edge to its retimed output's change), clk_cap_<phase>_ff (charge per rising edge
/ vdd), clk_cap_spread_pct, idd_ua (mean supply current, nominal instance, random data), latch_hold_excursion_mv
(the output latches' dynamic nodes while they hold: a check, <= vdd / 10), cpu_s.
Exits non-zero when the run fails or a figure cannot be measured.
"""
import resource
import sys
import numpy as np
import spice

PER = 1.6e-9
T0 = 0.4e-9                     # first ck0 rising edge (start of its 50 ps ramp)
TR = 50e-12
NPER = 20
WARM = 3                        # periods before the checks start
PD_OFF = range(12, 15)          # periods with pd_en low (it switches 0.4 ns into the period before)
TSTOP = T0 + (NPER + 2) * PER
PDE_SW = np.array([T0 + 0.4e-9 + k * PER for k in (PD_OFF.start, PD_OFF.stop)])  # pd_en edges
OFFS = {"ck0": 0.0, "ck90": 0.4e-9, "ck180": 0.8e-9, "ck270": 1.2e-9}
SEED = 11
SEED_HANDOVER = 88              # its pattern holds each of handovers()'s four kinds (seed 11's holds none)
INST = [("nom", 300e-12, SEED), ("fast", 120e-12, SEED), ("slow", 450e-12, SEED), ("hand", 300e-12, SEED_HANDOVER)]
HOLD_NODES = ("ra", "rb", "rc", "rd", "a1s")   # the output latches' dynamic nodes (the literals of the votes)


def pattern(seed):
    rng = np.random.default_rng(seed)
    nb = 2 * NPER + 4
    b = rng.integers(0, 2, nb)
    e = b.copy()
    kind = np.zeros(nb, int)    # 0 no transition, +1 late (up), -1 early (dn)
    for n in range(nb - 1):
        if b[n] != b[n + 1]:
            late = rng.integers(0, 2)
            e[n] = b[n + 1] if late else b[n]
            kind[n] = 1 if late else -1
    return b, e, kind


def handovers(b, e, kind):
    """Count the bank changes (checked periods, pd_en high) where up or dn passes from one edge's vote gate to the
    other's (edge 1 of period k - 1 to edge 0 of period k: "10", edge 0 to edge 1: "01") while a variable rises in
    both terms: the old term then ends through a latch node's pfet, which falls first, and the new one starts only
    after a driver output rises, so the vote can dip between them."""
    count = {f"{d}_{o}": 0 for d in ("up", "dn") for o in ("10", "01")}
    for k in range(WARM + 1, NPER - 1):
        if {k - 1, k, k + 1} & set(PD_OFF):
            continue
        old = {"A": b[2 * k - 2], "B": e[2 * k - 2], "C": b[2 * k - 1], "D": e[2 * k - 1], "N": b[2 * k]}
        new = {"A": b[2 * k], "B": e[2 * k], "C": b[2 * k + 1], "D": e[2 * k + 1], "N": b[2 * k + 2]}
        rises = {v for v in old if old[v] == 0 and new[v] == 1}
        for d, sign in (("up", 1), ("dn", -1)):
            o0, o1, n0, n1 = (kind[n] == sign for n in (2 * k - 2, 2 * k - 1, 2 * k, 2 * k + 1))
            if o1 and n0 and not (o0 or n1) and rises & {"C", "D", "N"} and rises & {"A", "B", "C"}:
                count[f"{d}_10"] += 1
            if o0 and n1 and not (o1 or n0) and rises & {"A", "B", "C"} and rises & {"C", "D", "N"}:
                count[f"{d}_01"] += 1
    return count


def deck(wd, pats):
    vdd = spice.vdd()
    lines = ["* check_alex: fogrx_alex retiming and phase detector", f".include {spice.header(wd)}",
             f".include {spice.netlist(wd, ['fogrx_alex'])}", spice.wires()]

    def logic_pwl(name, node, vals, t_first):
        pts = [(0.0, vals[0] * vdd)]
        for k in range(1, len(vals)):
            t = t_first + k * PER
            pts += [(t, vals[k - 1] * vdd), (t + 60e-12, vals[k] * vdd)]
        lines.append(f"V{name} {node} 0 PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in pts) + ")")

    pw = PER / 2 - TR
    for grp in ("m", "s"):      # m: nominal instance's own clocks; s: shared by the others
        for ph, off in OFFS.items():
            lines.append(f"Vck_{grp}_{ph} {ph}_{grp} 0 PULSE(0 {{vdd}} {T0 + off:.4e} {TR} {TR} {pw:.4e} {PER})")
    # pd_en: low during PD_OFF (switching mid-period, well away from the check instants)
    pde = [0 if k in PD_OFF else 1 for k in range(NPER + 2)]
    logic_pwl("pden", "pd_en", pde, T0 + 0.4e-9)
    for name, tsa, _ in INST:
        b, e, _ = pats[name]
        grp = "m" if name == "nom" else "s"
        lines.append(f"* instance {name}: sampler outputs {tsa * 1e12:.0f} ps after their clocks")
        lines.append(f"Vdd_{name} vdd_{name} 0 {{vdd}}")
        logic_pwl(f"d0_{name}", f"d0_{name}", b[0::2][:NPER + 2], T0 + tsa)
        logic_pwl(f"e0_{name}", f"e0_{name}", e[0::2][:NPER + 2], T0 + 0.4e-9 + tsa)
        logic_pwl(f"d1_{name}", f"d1_{name}", b[1::2][:NPER + 2], T0 + 0.8e-9 + tsa)
        logic_pwl(f"e1_{name}", f"e1_{name}", e[1::2][:NPER + 2], T0 + 1.2e-9 + tsa)
        for s in ("d0", "e0", "d1", "e1"):
            lines.append(f"C{s}_{name} {s}_{name} 0 {{wire_net}}")
        lines.append(f"X{name} d0_{name} e0_{name} d1_{name} e1_{name} ck0_{grp} ck90_{grp} ck180_{grp} ck270_{grp}"
                     f" pd_en up_{name} dn_{name} do0_{name} eo0_{name} do1_{name} eo1_{name}"
                     f" vdd_{name} 0 fogrx_alex")
        # loads: one inverter (demux input / vco fine-input gate, kit devices) + the wire on each output
        for o in ("up", "dn", "do0", "eo0", "do1", "eo1"):
            lines.append(f"XL{o}n_{name} l{o}_{name} {o}_{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15")
            lines.append(f"XL{o}p_{name} l{o}_{name} {o}_{name} vdd_{name} vdd_{name} "
                         f"sky130_fd_pr__pfet_01v8 w=1.68 l=0.15")
            lines.append(f"C{o}_{name} {o}_{name} 0 {{wire_net}}")
    vecs = (["v(pd_en)"] + [f"v({ph}_m)" for ph in OFFS] + [f"i(Vck_m_{ph})" for ph in OFFS] + ["i(Vdd_nom)"]
            + [f"v(xnom.{n})" for n in HOLD_NODES])
    for name, _, _ in INST:
        vecs += [f"v({o}_{name})" for o in ("up", "dn", "do0", "eo0", "do1", "eo1")]
    lines += [".control", "set num_threads=1", "set filetype=binary", f"tran 5p {TSTOP:.4e} 0 10p",
              "write alex.raw " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level):
    s = v > level
    idx = np.where(s[1:] != s[:-1])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def main():
    pats = {name: pattern(seed) for name, _, seed in INST}
    hand = handovers(*pats["hand"])
    wd = spice.workdir("check_alex")
    spice.run(deck(wd, pats), wd, "check_alex")
    r = spice.read_raw(wd / "alex.raw")
    t = r["time"]
    vdd = spice.vdd()
    half = vdd / 2
    ck180 = crossings(t, r["v(ck180_m)"], half)
    ck180 = ck180[::2]          # rising edges (the pulse starts low)
    checks = fails = 0
    worst_delay = worst_pd = 0.0
    src_off = {"do0": 0.0, "eo0": 0.4e-9, "do1": 0.8e-9, "eo1": 1.2e-9}
    scen = {"up_only": 0, "dn_only": 0, "both": 0, "none": 0, "pd_off": 0}
    for name, _, _ in INST:
        b, e, kind = pats[name]
        for k in range(WARM, NPER - 1):
            t_chk = T0 + TR / 2 + (k + 2) * PER          # ck0 50% crossing 3.2 ns after period k's ck0 edge
            i = np.searchsorted(t, t_chk)
            want = {"do0": b[2 * k], "eo0": e[2 * k], "do1": b[2 * k + 1], "eo1": e[2 * k + 1]}
            pd = (k + 1) not in PD_OFF     # pd_en at the check instant (it switches 1.2 ns before)
            late = kind[2 * k] == 1 or kind[2 * k + 1] == 1
            early = kind[2 * k] == -1 or kind[2 * k + 1] == -1
            want["up"] = int(pd and late)
            want["dn"] = int(pd and early)
            if name == "nom":
                key = "pd_off" if not pd else ("both" if late and early else
                                               "up_only" if late else "dn_only" if early else "none")
                scen[key] += 1
            for o, w in want.items():
                got = int(r[f"v({o}_{name})"][i] > half)
                checks += 1
                if got != w:
                    fails += 1
                    print(f"# {name} period {k}: {o} = {got}, expected {w}")
        # timing of every output transition against the last ck180 rising edge
        for o in ("up", "dn", "do0", "eo0", "do1", "eo1"):
            for tc in crossings(t, r[f"v({o}_{name})"], half):
                if tc < T0 + (WARM + 1) * PER:
                    continue
                if o in ("up", "dn") and np.any(np.abs(tc - PDE_SW - 0.2e-9) < 0.2e-9):
                    continue        # follows pd_en (checked at the check instants), not the bank
                j = np.searchsorted(ck180, tc) - 1
                if j < 0:
                    continue
                d = tc - ck180[j]
                lim = 800e-12 if o in ("up", "dn") else 400e-12
                if o in ("up", "dn"):
                    worst_pd = max(worst_pd, d)
                else:
                    worst_delay = max(worst_delay, d)
                checks += 1
                if d > lim:
                    fails += 1
                    print(f"# {name}: {o} changes {d * 1e12:.0f} ps after ck180 at {tc * 1e9:.3f} ns")
    # glitches: between two ck180 edges (pd_en's own edges left out) up and dn cross vdd/2 at most once; where they
    # hold, the largest excursion from their rail
    dip = 0.0
    for name, _, _ in INST:
        for o in ("up", "dn"):
            v = r[f"v({o}_{name})"]
            for j in range(len(ck180) - 1):
                ta, tb = ck180[j], ck180[j + 1]
                if ta < T0 + (WARM + 1) * PER or np.any((PDE_SW > ta - 0.4e-9) & (PDE_SW < tb)):
                    continue
                m = (t >= ta) & (t < tb)
                n = len(crossings(t[m], v[m], half))
                checks += 1
                if n > 1:
                    fails += 1
                    print(f"# {name}: {o} crosses vdd/2 {n} times after the ck180 edge at {ta * 1e9:.3f} ns")
                elif n == 0:
                    dip = max(dip, vdd - v[m].min() if v[m][0] > half else v[m].max())
    figs = {"checks": checks, "failures": fails, "retime_delay_max_ps": worst_delay * 1e12,
            "pd_delay_max_ps": worst_pd * 1e12, "pd_dip_max_mv": dip * 1e3}
    # latency: the ck180 edge that moves period k's bank is 2.4 ns after period k's ck0 edge, so a sample taken
    # on a clock `off` into the period reaches its output 2.4 ns - off + (ck180 50% to output 50%) later
    for o, name in (("do0", "d0"), ("eo0", "e0"), ("do1", "d1"), ("eo1", "e1")):
        dmax = None
        for tc in crossings(t, r[f"v({o}_nom)"], half):
            if tc < T0 + (WARM + 1) * PER:
                continue
            j = np.searchsorted(ck180, tc) - 1
            dmax = tc - ck180[j] if dmax is None else max(dmax, tc - ck180[j])
        if dmax is None:
            sys.exit(f"no transition of {o} to measure its latency")
        figs[f"lat_{name}_ps"] = (2.4e-9 - src_off[o] + dmax) * 1e12
    caps = {}
    for ph, off in OFFS.items():
        qs = []
        for k in range(WARM, NPER):
            ta = T0 + off + k * PER - 20e-12
            m = (t >= ta) & (t <= ta + 0.4e-9)
            qs.append(-np.trapezoid(r[f"i(vck_m_{ph})"][m], t[m]))
        caps[ph] = float(np.mean(qs)) / vdd * 1e15
        figs[f"clk_cap_{ph}_ff"] = caps[ph]
    # dynamic hold: the output latch nodes float while ck180 is low (0.75 ns between its falling and rising edges);
    # the largest distance from the level held at the start, clock coupling and leakage included, <= vdd / 10
    exc = []
    for k in range(WARM, NPER):
        ta, tb = T0 + 1.65e-9 + 0.05e-9 + k * PER, T0 + 2.4e-9 + k * PER
        m = (t >= ta) & (t <= tb)
        for n in HOLD_NODES:
            y = r[f"v(xnom.{n})"]
            exc.append(np.max(np.abs(y[m] - np.interp(ta, t, y))))
    figs["latch_hold_excursion_mv"] = max(exc) * 1e3
    checks += 1
    if max(exc) > 0.1 * vdd:
        fails += 1
        print(f"# a dynamic latch node moved {max(exc) * 1e3:.0f} mV while held")
    figs["failures"] = fails
    figs["checks"] = checks
    cv = list(caps.values())
    figs["clk_cap_spread_pct"] = (max(cv) - min(cv)) / np.mean(cv) * 100
    t0, t1 = T0 + WARM * PER, T0 + NPER * PER
    m = (t >= t0) & (t <= t1)
    figs["idd_ua"] = -np.trapezoid(r["i(vdd_nom)"][m], t[m]) / (t1 - t0) * 1e6
    print(f"# check_alex at {spice.corner()} (vdd {vdd} V, {spice.temp()} C); nominal instance's periods: "
          + ", ".join(f"{k} {v}" for k, v in scen.items()) + "; hand-overs of the hand instance: "
          + ", ".join(f"{k} {v}" for k, v in hand.items()))
    for k, v in figs.items():
        if v is None or not np.isfinite(v):
            sys.exit(f"figure {k} not measured")
        print(f"{k} = {v:.4g}")
    a, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {a.ru_utime + a.ru_stime + c.ru_utime + c.ru_stime:.1f}")
    if min(scen.values()) == 0:
        sys.exit("pattern lacks a case (up only, dn only, both, none, pd_en low): change SEED")
    if min(hand.values()) == 0:
        sys.exit("hand-over pattern lacks a kind: change SEED_HANDOVER")


if __name__ == "__main__":
    main()
