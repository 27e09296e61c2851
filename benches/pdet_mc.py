#!/usr/bin/env python3
"""pdet mismatch run: the power comparison's residual error after its trim search, with the kit's mismatch on.

    MISMATCH_SEED=3 CORNER=tt python3 benches/pdet_mc.py      (one sample a run, fixed seed)
    under signoff: a `samples = 8` row sets the seed in $SIGNOFF_HEADER

A short deck: fogrx_bias, fogrx_sqr and fogrx_pcmp (its own comparator) driven by ideal sources (no channel, no
equaliser or limiter). One 125 MHz sine d(t) feeds both paths: the limiter path (b) at A_B Vppd on the limiter's
common mode, the equaliser path (a) at A_B * sqrt(1 + delta) on the equaliser's; A_B has the mean square of a
350 mVppd NRZ wave (the limiter's output at the trained code), so pwr sits where it sits in the lane.
Why this shows the same error as the channel at a fraction of its cost: the residual after the trim is what differs
between the two phases other than the input power: the two paths' coupling and switches, the holds, the comparator
and the trim's step. These are static and linear in the (small) difference; the squarer's own pedestal, gain and
law are common to both phases (one squarer) and cancel whatever the waveform. The PRBS pattern's own ripple on the
holds is not mismatch: the pdet bench (channel, PRBS7) carries it. The sine has no pattern ripple, so what this deck
finds is the comparison's own error. 125 MHz, not 625: the paths' only frequency-dependent part is the switches'
~25 ps pole (1 % of power at 625 MHz, equal on both paths), and the squarer's ripple at 2f (250 MHz, ~1 % of pwr
through its ~55 ns low-pass) is sampled at the same phase at both hold instants (hold A opens 25 refclk cycles after
the window's start, the comparator fires 38 cycles after that: whole periods of 8 ns), so it cancels like the
offsets; the step grows to 197 ps. Seed 1 at tt gave the same trim (15) and the same residual (0.25 %) with a 625 MHz
sine at a 50 ps step (377 CPU-s). The same windows as pdet (fogrx cell interfaces):
  1. lead-in T_LEAD (pc_sel = 0, pc_cal = 1), then the trim search: 5 windows, pc_cal = 1, MSB first, bit kept when
     pcmp_q = 1 (as the sequencer does; its settling window is left out: ideal sources, no loops to settle);
  2. a search of the power ratio at the found trim: 5 windows, pc_cal = 0, delta = -8 % + 8, 4, 2, 1, 0.5 % bits,
     MSB first, a bit kept when pcmp_q = 0 (the equaliser's power still loses). The comparison trips at
     delta_trip = delta found + 0.25 % (half its last step); a perfect comparison trips at 0.
resid_pct = |delta_trip| x 100 (the residual error, % of the limiter's power), resid_mv (the same in mV of pwr,
from hold B less its zero-input level), and resid_ratio = resid / the smallest adjacent-code power step near the
trained code, both relative to the limiter's power. That step is the model's (model/characterise.py and the
model's search, model/train.py's model_power, as the pdet bench takes it: benches/pdet.py model_reference);
without the model this run prints the residual and fails, saying so.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice      # noqa: E402
import pdet       # noqa: E402

ROOT = spice.ROOT
A_B = 0.35 * 2 ** 0.5  # Vppd of the sine on the limiter path: the mean square of 350 mVppd NRZ (the limiter's output
                       # at the trained code, 300 to 450 mVppd)
F_SIN = 125e6           # refclk: the holds sample it at the same phase (whole 8 ns periods apart)
T_MAX = "197p"          # 40 steps a sine period; no PWL data edges here. Seed 1 at tt, transistor part: the same
                        # decisions in all ten windows and hold differences within 0.03 mV of a 100 ps run, 58
                        # against 86 CPU-s (design notes, the time-shared comparison)
CM_B = 1.45           # the limiter's output common mode (tt)
CM_A = 1.25           # the equaliser's output common mode
T_LEAD = 150e-9       # the squarer's bias settles in ~50 ns; the holds start from their operating point
N_RATIO = 5
D0 = -0.08            # delta search: -8 % + bits of 8, 4, 2, 1, 0.5 %
D_BITS = [0.08, 0.04, 0.02, 0.01, 0.005]


def ratio_lines(seq, vdd, sw_model="swq"):
    """The delta search's bits: bit j (weight D_BITS[j]) set at the start of ratio window j, kept when pcmp_q = 0."""
    te = seq.t_end
    terms = []
    L = []
    for j in range(N_RATIO):
        w = seq.n_cal + j
        ts, tr = seq.start(w) + pdet.T_CQ, seq.t_read(w)
        L += [f"vdset{j} dset{j} 0 {pdet.level_pwl([(0.0, 0), (ts, 1), (tr + pdet.T_CQ, 0)], 1.0, te)}",
              f"vdkeep{j} dkeep{j} 0 {pdet.level_pwl([(0.0, 0), (tr + pdet.T_CQ, 1)], 1.0, te)}",
              f"vdsmp{j} dsmp{j} 0 {pdet.level_pwl([(0.0, 0), (tr - 2e-9, 1), (tr - 1e-9, 0)], 1.0, te)}",
              f"sdsmp{j} dqs{j} qbuf dsmp{j} 0 {sw_model}", f"cdqs{j} dqs{j} 0 0.1p", f"rdqs{j} dqs{j} 0 1g"]
        terms.append(f"{D_BITS[j]} * (v(dset{j}) + v(dkeep{j}) * (0.5 - 0.5 * tanh(20 * (v(dqs{j}) - {vdd / 2}))))")
    L.append(f"bdelta delta 0 v = {D0} + " + " + ".join(terms))
    return L


def deck(wd, seq):
    vdd = spice.vdd()
    L = [f"* pdet_mc, {spice.corner()}", f".include {spice.header(wd)}",
         f".include {spice.netlist(wd, ['fogrx_bias', 'fogrx_sqr', 'fogrx_pcmp'])}", spice.wires(),
         "vvdd vdd 0 {vdd}", "iref vdd iref 100u", pdet.OPTIONS,
         "xbias iref ib1 ib2 ib3 ib_sqr ib_pcmp ib6 vdd 0 fogrx_bias"]
    L += [f"vsink{k} ib{k} 0 0.7   $ the other blocks' ib diodes" for k in (1, 2, 3, 6)]
    L += [f"vd d 0 sin(0 0.5 {F_SIN:g})   $ unit sine, +-0.5"]
    L += seq.lines(vdd) + ratio_lines(seq, vdd)
    L += [f"bbp bp 0 v = {CM_B} + {A_B / 2} * v(d)", f"bbn bn 0 v = {CM_B} - {A_B / 2} * v(d)",
          f"bap ap 0 v = {CM_A} + {A_B / 2} * sqrt(1 + v(delta)) * v(d)",
          f"ban an 0 v = {CM_A} - {A_B / 2} * sqrt(1 + v(delta)) * v(d)",
          "rb2 b2 0 1meg", "rb1 b1 0 1meg", "rb0 b0 0 1meg",   # the sequence's boost bits: unused here
          "xsqr ap an bp bn pc_sel pc_cal pwr rlo ib_sqr vdd 0 fogrx_sqr",
          "cw_pwr pwr 0 {wire_net}", "cw_rlo rlo 0 {wire_net}",
          "xpcmp pwr rlo pc_sel pc_cal trim4 trim3 trim2 trim1 trim0 pcmp_ck pcmp_q ib_pcmp vdd 0 fogrx_pcmp",
          "cw_pq pcmp_q 0 {wire_net}"]
    saves = ["v(pcmp_q)", "v(xpcmp.ha)", "v(xpcmp.hb)", "v(pwr)", "v(delta)"] + [f"v(trim{b})" for b in range(5)]
    L += [".control", "set num_threads=1",
          "op", "let pwr_op = v(pwr)", "print pwr_op",
          f"alter vpsdc dc={vdd}", "op", "let pwr_op = v(pwr)", "print pwr_op", "alter vpsdc dc=0",
          "save " + " ".join(saves),
          f"tran {T_MAX} {seq.t_end:.6e} 0 {T_MAX}", "write pdet_mc.raw", ".endc", ".end"]
    return "\n".join(L) + "\n"


def model_step(wd):
    """The smallest adjacent-code power step next to the model's trained code, over the limiter's power."""
    saved = os.environ.get("SIGNOFF_HEADER")
    # the nominal design's header (mismatch off) for the model's reference
    os.environ["SIGNOFF_HEADER"] = str(Path(spice.header_mismatch(wd, False)).resolve())
    seed = os.environ.pop("MISMATCH_SEED", None)
    try:
        ref, why = pdet.model_reference(wd)
    finally:
        if saved is None:
            os.environ.pop("SIGNOFF_HEADER", None)
        else:
            os.environ["SIGNOFF_HEADER"] = saved
        if seed is not None:
            os.environ["MISMATCH_SEED"] = seed
    if ref is None:
        return None, why
    trained, powers = ref["trained"], ref["powers"]
    # the decision's step: the change of (equaliser side - limiter side) between adjacent codes, over the limiter's
    # power at the trained code (pdet.model_reference: pairs, q = [p[0] > p[1]])
    d = [p[0] - p[1] for p in powers]
    pb = powers[min(trained, len(powers) - 1)][1]
    steps = [abs(d[k + 1] - d[k]) / pb for k in (trained - 1, trained) if 0 <= k and k + 1 < len(d)]
    return (min(steps), "") if steps else (None, "no adjacent codes around the model's trained code")


def residual(wd):
    """Run the short deck in wd and print its figures; return (|delta_trip|, hold B's power in V)."""
    vdd = spice.vdd()
    seq = pdet.Sequence(T_LEAD, pdet.N_TRIM, [0] * N_RATIO)
    pdet.PCMP = "xpcmp"
    out = spice.run(deck(wd, seq), wd, "pdet_mc", timeout=3600)
    ped_a0, ped_b = pdet.op_levels(out)
    r = {k.lower(): v for k, v in spice.read_raw(Path(wd) / "pdet_mc.raw").items()}
    t = r["time"]
    trim = pdet.trim_code(r, seq, vdd)
    lsb = (ped_a0 - ped_b) / 15.0
    print(f"trim = {trim}")
    print(f"trim_lsb_mv = {lsb * 1e3:.3f}")
    for w in range(seq.n):
        q, ha, hb = pdet.read_window(r, seq, w, vdd)
        print(f"window{w}_q = {q}")
        print(f"window{w}_diff_mv = {(ha - hb) * 1e3:.3f}")
    d_found = float(np.interp(seq.start(seq.n) + 1e-9, t, r["v(delta)"]))
    d_trip = d_found + D_BITS[-1] / 2
    _, ha, hb = pdet.read_window(r, seq, seq.n - 1, vdd)
    p_b = hb - ped_b
    if p_b <= 0:
        raise SystemExit("pdet_mc: hold B is not above its zero-input level: no limiter power measured")
    print(f"delta_trip_pct = {d_trip * 100:.3f}")
    print(f"pwr_b_mv = {p_b * 1e3:.3f}")
    print(f"resid_pct = {abs(d_trip) * 100:.3f}")
    print(f"resid_mv = {abs(d_trip) * p_b * 1e3:.3f}")
    return abs(d_trip), p_b


def main():
    t0 = pdet.cpu_s()
    wd = spice.workdir("pdet_mc" + (f"_s{os.environ['MISMATCH_SEED']}" if os.environ.get("MISMATCH_SEED") else ""))
    resid, _ = residual(wd)
    print(f"cpu_s_transistors = {pdet.cpu_s() - t0:.1f}")
    step, why = model_step(wd)
    print(f"cpu_s = {pdet.cpu_s() - t0:.1f}")
    if step is None:
        print(f"pdet_mc: cannot give resid_ratio: {why}", file=sys.stderr)
        sys.exit(2)
    print(f"step_pct = {step * 100:.3f}")
    print(f"resid_ratio = {resid / step:.4f}")


if __name__ == "__main__":
    main()
