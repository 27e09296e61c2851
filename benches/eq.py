"""eq bench: fogrx_term + fogrx_ffe at each of the 8 boost codes, loaded as in the lane; and the model's ffe fitted.

    CORNER=tt python3 benches/eq.py        (signoff: `signoff sim signoff/fogrx.toml eq --corner tt`)
    eq.model_params(wd) -> {'ffe.a_flat.0': ..., 'ffe.tau_hp': ...}   (model/characterise.py imports it)

One front end whose code bits b2 b1 b0 come from sources, the eight codes run one after another in one ngspice
session (the models and netlist read once; eight copies in one matrix ran 2.7 times slower than eight runs). The
front end is driven differentially
through 50 ohm a side with 200 fF at each pad (as the channel's far end in the lane), term at the pads, the ffe
on its own supply source (so its idd is the ffe's alone), and its output loaded as in the lane: fogrx_la,
fogrx_bdet and fogrx_sqr when those cells are in the netlist (else their estimated input capacitance: 15, 10
and 10 fF a side), plus 20 fF of wire. The time-shared squarer (ports ap an bp bn pc_sel pc_cal pwr rlo ...) sits
with its a inputs on the ffe output, selected (pc_sel = pc_cal = 0), its b inputs on the la output, rlo at 0.1 V.
ib comes from fogrx_bias when it is in the netlist, else an ideal 50 uA.

Analyses, for each code in turn:
  op   idd of each ffe, output common mode of each ffe: the first point (t = 0) of the 625 MHz transient below
  ac   at 625 MHz, and a sweep of 20 points a decade from 1 MHz to 10 GHz whose first point is the 1 MHz one
       (DC: the cells couple nothing in AC):
       boost = |H(625 MHz)| / |H(1 MHz)|, H from the source's open-circuit EMF to the ffe output
       dcgain = |v(outp, outn) / v(padp, padn)| at 1 MHz (the ffe's own flat gain, pad to output)
       the model's fit reads v(out) / v(pad) of the sweep from 10 MHz
  tran a 625 MHz sine whose EMF is set from the 625 MHz ac point so the pads carry 800 mVppd (design review L6:
       where the boost branch carries the signal); 6 periods at a 20 ps step, the last 4 measured:
       compression = 20 log10( |H_ac(625 MHz)| / |Y1 / X1| ), X1 and Y1 the fundamentals of the pad and output
       differential voltages (the run stops when the pads are more than 2 % off 800 mVppd)
  tran a 200 kHz sine whose falling half sweeps the pads over +-0.5 V differential at a 20 ns step (the flat
       branch alone; a DC sweep needed gmin stepping at every point under signoff's ngbehavior=hsa):
       compression_lf at 800 mVppd = 20 log10( slope at 0 * 0.8 V / (vout(+0.4 V) - vout(-0.4 V)) )
Fit (fit() below; model/params.md's form at the model's step): ffe.* per code, printed as ffe_a_flat_K,
ffe_v_flat_K, ffe_a_hp_K, ffe_v_hp_K, ffe_tau_hp, ffe_tau_out; fit_err_codeK_pct and fit_err_max_pct (the largest
|model - simulation| on the 625 MHz waveform over its measured periods, as a share of the output's peak),
fit_err_lf_max_pct (the same on the 200 kHz sweep), fit_ac_err_pct (rms relative ac error up to 1.25 GHz, worst code).
Figures: boost_min_db boost_max_db boost_step_min_db idd_spread_pct vocm_spread_mv compression_max_db
compression_lf_max_db and per code boost_codeK_db dcgain_codeK_db idd_codeK_ma vocm_codeK_v compression_codeK_db
compression_lf_codeK_db vpad_hf_codeK_mvppd vout_hf_codeK_mvppd vout_offset_codeK_mv (op, outp - outn: device
mismatch with MISMATCH_SEED); vout_offset_max_mv; idd_ma and vocm_v (means), dcgain_min_db,
cin_ffe_ff and cin_pad_ff (capacitance the ffe, and term + ffe, present at each pad at 625 MHz, code 7; the 200 fF
pad capacitance excluded); the fit's figures; cpu_s (this process and its ngspice runs).
Exit non-zero when a run fails or a figure cannot be measured.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

CODES = range(8)
F_DC = 1e6
F_NYQ = 625e6
R_SRC = 50.0
C_PAD = "200f"
C_WIRE = "{wire_ffe_out}"
EST_LOAD = {"fogrx_la": "15f", "fogrx_bdet": "10f", "fogrx_sqr": "10f"}
F_LS = 200e3         # large-signal sine: low enough that the high-pass branch adds < 0.3 % (corner ~0.6 GHz)
A_LS = 1.0           # source EMF amplitude: pads see about +-0.5 V differential
VPAD_LS = 0.4         # +-0.4 V at the pads = 800 mVppd
T_HF = 1 / F_NYQ     # the 625 MHz large-signal sine: the pads at 800 mVppd, where the boost branch carries it
N_HF = 6             # periods run; the last N_FOLD are measured (the high-pass RC and output poles settle in < 2:
                     # 6 against 8 periods, 20 ps steps: compression within 0.001 dB at every code, tt)
N_FOLD = 4
TSTEP_HF = "20p"     # 80 points a period: compression within 0.001 dB of 10 ps (every code, tt), at 40 % of its cost
TSTEP_LS = "20n"     # 250 points over the measured half period: compression_lf within 0.001 dB of 10 ns (tt)
S = "c"              # the deck's node suffix (one front end; the codes run in turn)
AC_PER_DEC, AC_F0, AC_F1 = 20, 1e7, 1e10   # the ac sweep that the model's linear part is fitted to (from AC_F0)


def has_cell(net_text, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{name}\b", net_text) is not None


def ports(net_text, name):
    """The port names of subcircuit `name` in the netlist text (continuation lines joined)."""
    m = re.search(rf"(?im)^\s*\.subckt\s+{name}\b(.*(?:\n\+.*)*)", net_text)
    if not m:
        return []
    words = m.group(1).replace("\n+", " ").split()
    return [w for w in words if "=" not in w]


def cell_kinds(text, names):
    """Which of the front end's cells the netlist holds; the squarer as 'shared' when it has the time-shared
    port list (ap an bp bn pc_sel pc_cal pwr rlo ib vdd vss), True when it is the one-input squarer."""
    cells = {c: has_cell(text, c) for c in names}
    if cells.get("fogrx_sqr") and len(ports(text, "fogrx_sqr")) == 11:
        cells["fogrx_sqr"] = "shared"
    return cells


def front_end(k, cells, tag=None):
    """One copy of the lane's front end at code k; nodes end in k. With a tag, the nodes end in the tag instead and
    the code bits b2 b1 b0 are the nodes cb2 cb1 cb0 (sources that the deck sets code by code)."""
    if tag is None:
        b = [(k >> i) & 1 for i in range(3)]
        lvl = {1: "vdda", 0: "0"}
    else:
        b, lvl = [0, 1, 2], {2: "cb2", 1: "cb1", 0: "cb0"}
        k = tag
    s = [f"* ---- code {k}",
         f"vddf{k} vddf{k} 0 {{vdd}}",
         f"ep{k} sp{k} mid{k} dm{k} 0 0.5",
         f"en{k} sn{k} mid{k} dm{k} 0 -0.5",
         f"rsp{k} sp{k} padp{k} {R_SRC}",
         f"rsn{k} sn{k} padn{k} {R_SRC}",
         f"cpp{k} padp{k} 0 {C_PAD}",
         f"cpn{k} padn{k} 0 {C_PAD}",
         f"vtp{k} padp{k} tp{k} 0",
         f"vtn{k} padn{k} tn{k} 0",
         f"xterm{k} tp{k} tn{k} vdda 0 fogrx_term",
         f"vip{k} padp{k} ip{k} 0",
         f"vin{k} padn{k} in{k} 0",
         f"xffe{k} ip{k} in{k} op{k} on{k} {lvl[b[2]]} {lvl[b[1]]} {lvl[b[0]]} ib{k} vddf{k} 0 fogrx_ffe",
         f"cwp{k} op{k} 0 {C_WIRE}",
         f"cwn{k} on{k} 0 {C_WIRE}"]
    if cells["fogrx_bias"]:
        s += [f"iref{k} vdda iref{k} 100u",
              f"xbias{k} iref{k} ib{k} ibla{k} ibbd{k} ibsq{k} ibsqx{k} ibvco{k} vdda 0 fogrx_bias",
              f"rsqx{k} ibsqx{k} 0 10k", f"rvco{k} ibvco{k} 0 10k"]
    else:
        s += [f"iib{k} vdda ib{k} 50u", f"iibla{k} vdda ibla{k} 50u", f"iibbd{k} vdda ibbd{k} 50u",
              f"iibsq{k} vdda ibsq{k} 50u"]
    if cells["fogrx_la"]:
        s += [f"xla{k} op{k} on{k} lop{k} lon{k} vsw{k} ibla{k} vdda 0 fogrx_la",
              f"clp{k} lop{k} 0 60f", f"cln{k} lon{k} 0 60f"]
    else:
        s += [f"clap{k} op{k} 0 {EST_LOAD['fogrx_la']}", f"clan{k} on{k} 0 {EST_LOAD['fogrx_la']}",
              f"rla{k} ibla{k} 0 10k"]
    if cells["fogrx_bdet"]:
        s += [f"xbdet{k} op{k} on{k} vsw{k} ibbd{k} vdda 0 fogrx_bdet", f"cvsw{k} vsw{k} 0 {{wire_net}}"]
    else:
        s += [f"cbdp{k} op{k} 0 {EST_LOAD['fogrx_bdet']}", f"cbdn{k} on{k} 0 {EST_LOAD['fogrx_bdet']}",
              f"rbd{k} ibbd{k} 0 10k"]
        if cells["fogrx_la"]:
            s += [f"vvsw{k} vsw{k} 0 0.9"]
    if cells["fogrx_sqr"] == "shared":
        # the one time-shared squarer (fogrx cell interfaces, "The power comparison"): a = the ffe output,
        # b = the la's (or 15 fF a side without it), selected on a (pc_sel = pc_cal = 0) as in the boost windows'
        # first half; rlo held at 0.1 V as fogrx_pcmp holds it
        bp, bn = (f"lop{k}", f"lon{k}") if cells["fogrx_la"] else (f"sqbp{k}", f"sqbn{k}")
        s += [f"xsqr{k} op{k} on{k} {bp} {bn} 0 0 pwr{k} rlo{k} ibsq{k} vdda 0 fogrx_sqr",
              f"cpw{k} pwr{k} 0 {{wire_net}}", f"vrlo{k} rlo{k} 0 0.1"]
        if not cells["fogrx_la"]:
            s += [f"vsqb{k} sqbp{k} 0 1.45", f"vsqbn{k} sqbn{k} 0 1.45"]
    elif cells["fogrx_sqr"]:
        s += [f"xsqr{k} op{k} on{k} pwr{k} ibsq{k} vdda 0 fogrx_sqr", f"cpw{k} pwr{k} 0 {{wire_net}}"]
    else:
        s += [f"csqp{k} op{k} 0 {EST_LOAD['fogrx_sqr']}", f"csqn{k} on{k} 0 {EST_LOAD['fogrx_sqr']}",
              f"rsq{k} ibsq{k} 0 10k"]
    return "\n".join(s)


def deck(hdr, net, cells):
    """One front end, its code bits from sources: the codes run one after another in one ngspice session (the models
    and the netlist read once; eight copies in one matrix ran 2.7 times slower than eight runs, tt). The operating
    point is the 625 MHz transient's first point (its sine is 0 at t = 0): no analysis of its own."""
    t_hf = N_HF * T_HF
    vdd = spice.vdd()
    vec = f"op{S} on{S} ip{S} in{S}"
    L = ["* fogrx eq bench: term + ffe at codes 0 to 7 in turn, loaded as in the lane", f".include {hdr}",
         f".include {net}", spice.wires(), "vdda vdda 0 {vdd}", f"vdm{S} dm{S} 0 dc 0 ac 1 sin(0 {A_LS} {F_LS:g})",
         "vcb2 cb2 0 0", "vcb1 cb1 0 0", "vcb0 cb0 0 0", front_end(0, cells, S),
         ".control", "set num_threads=1", "set filetype=binary"]
    for k in CODES:
        L += [f"* -- code {k}"] + [f"alter vcb{i} = {vdd * ((k >> i) & 1):g}" for i in (2, 1, 0)]
        L += [f"ac lin 1 {F_NYQ:g} {F_NYQ:g}", f"write eq{k}_acnyq.raw {vec} i(vip{S}) i(vtp{S})",
              # the 625 MHz sine's EMF for VPAD_LS of pad differential amplitude (800 mVppd), from this ac point
              "let sinpar = vector(3)", f"let sinpar[1] = {VPAD_LS} / mag(v(ip{S}) - v(in{S}))",
              f"let sinpar[2] = {F_NYQ:g}", f"alter @vdm{S}[sin] = sinpar",
              # the sweep from F_DC: its first point is the 1 MHz one (the grid from AC_F0 up is unchanged)
              f"ac dec {AC_PER_DEC} {F_DC:g} {AC_F1:g}", f"write eq{k}_acs.raw {vec}",
              f"tran {TSTEP_HF} {t_hf:.4e} 0 {TSTEP_HF}", f"write eq{k}_hf.raw {vec} i(vddf{S})",
              f"alter @vdm{S}[sin] = [ 0 {A_LS} {F_LS:g} ]",
              f"tran {TSTEP_LS} {0.75 / F_LS:.4e} {0.25 / F_LS:.4e} {TSTEP_LS}", f"write eq{k}_ls.raw {vec}",
              "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def op_point(wd, k):
    """Code k's operating point: the first point of its 625 MHz transient (t = 0, the sine at 0)."""
    hf = spice.read_raw(Path(wd) / f"eq{k}_hf.raw")
    if float(np.real(hf["time"][0])) != 0.0:
        raise RuntimeError(f"code {k}: the 625 MHz transient does not start at t = 0")
    return {n: v[:1] for n, v in hf.items()}


def ac_dc(wd, k):
    """The 1 MHz point of code k's ac sweep (its first), as a one-point raw."""
    acs = spice.read_raw(Path(wd) / f"eq{k}_acs.raw")
    f0 = float(np.real(get(acs, "frequency")[0]))
    if abs(f0 - F_DC) > 1e-6 * F_DC:
        raise RuntimeError(f"code {k}: the ac sweep starts at {f0:g} Hz, not {F_DC:g}")
    return {n: v[:1] for n, v in acs.items()}


def get(raw, name):
    for key in (name, name.lower(), f"v({name})", f"v({name.lower()})"):
        if key in raw:
            return raw[key]
    raise KeyError(f"vector {name} missing from the run")


def fundamental(t, v, f, n_periods):
    """Complex amplitude at f over the last n_periods of (t, v), resampled on a uniform grid."""
    t1 = t[-1]
    tu = np.linspace(t1 - n_periods / f, t1, n_periods * 256, endpoint=False)
    vu = np.interp(tu, t, v)
    return 2 * np.mean(vu * np.exp(-2j * np.pi * f * tu))


def measure(wd):
    fig = {}
    boost, idd, vocm, comp, gdc, comp_lf, offs = [], [], [], [], [], [], []
    for k in CODES:
        op = op_point(wd, k)
        acd = ac_dc(wd, k)
        acn = spice.read_raw(wd / f"eq{k}_acnyq.raw")
        ls = spice.read_raw(wd / f"eq{k}_ls.raw")
        i_dd = -float(np.real(get(op, f"i(vddf{S})")[0]))
        cm = 0.5 * float(np.real(get(op, f"op{S}")[0] + get(op, f"on{S}")[0]))
        vos = float(np.real(get(op, f"op{S}")[0] - get(op, f"on{S}")[0]))
        fig[f"vout_offset_code{k}_mv"] = vos * 1e3
        offs.append(abs(vos))
        hd = complex(get(acd, f"op{S}")[0] - get(acd, f"on{S}")[0])
        hn = complex(get(acn, f"op{S}")[0] - get(acn, f"on{S}")[0])
        pd = complex(get(acd, f"ip{S}")[0] - get(acd, f"in{S}")[0])
        b_db = 20 * np.log10(abs(hn) / abs(hd))
        g_db = 20 * np.log10(abs(hd) / abs(pd))
        # large signal: output against the pad differential voltage over the sine's falling half (crest to trough)
        x = np.real(get(ls, f"ip{S}") - get(ls, f"in{S}"))[::-1]
        y = np.real(get(ls, f"op{S}") - get(ls, f"on{S}"))[::-1]
        keep = np.concatenate([[True], np.diff(x) > 0])
        x, y = x[keep], y[keep]
        if x.min() > -VPAD_LS or x.max() < VPAD_LS or not np.all(np.diff(x) > 0):
            raise RuntimeError(f"code {k}: the large-signal sine does not sweep +-{VPAD_LS} V at the pads")
        slope0 = (np.interp(0.01, x, y) - np.interp(-0.01, x, y)) / 0.02
        swing = np.interp(VPAD_LS, x, y) - np.interp(-VPAD_LS, x, y)
        if not (slope0 > 0 and swing > 0):
            raise RuntimeError(f"code {k}: no positive transfer (slope {slope0:.3g}, swing {swing:.3g})")
        c_lf_db = 20 * np.log10(slope0 * 2 * VPAD_LS / swing)
        # 625 MHz: output over pad at the fundamental, against the ac's ratio at the same frequency
        hf = spice.read_raw(wd / f"eq{k}_hf.raw")
        th = np.real(hf["time"])
        xh = fundamental(th, np.real(get(hf, f"ip{S}") - get(hf, f"in{S}")), F_NYQ, N_FOLD)
        yh = fundamental(th, np.real(get(hf, f"op{S}") - get(hf, f"on{S}")), F_NYQ, N_FOLD)
        pn = complex(get(acn, f"ip{S}")[0] - get(acn, f"in{S}")[0])
        if abs(abs(xh) - VPAD_LS) > 0.02 * VPAD_LS:
            raise RuntimeError(f"code {k}: the 625 MHz sine is {2 * abs(xh):.3f} Vppd at the pads, not {2 * VPAD_LS}")
        c_db = 20 * np.log10(abs(hn / pn) / abs(yh / xh))
        fig[f"compression_lf_code{k}_db"] = c_lf_db
        fig[f"vpad_hf_code{k}_mvppd"] = 2 * abs(xh) * 1e3
        fig[f"vout_hf_code{k}_mvppd"] = 2 * abs(yh) * 1e3
        comp_lf.append(c_lf_db)
        fig[f"boost_code{k}_db"] = b_db
        fig[f"dcgain_code{k}_db"] = g_db
        fig[f"idd_code{k}_ma"] = i_dd * 1e3
        fig[f"vocm_code{k}_v"] = cm
        fig[f"compression_code{k}_db"] = c_db
        boost.append(b_db), idd.append(i_dd), vocm.append(cm), comp.append(c_db), gdc.append(g_db)
    # capacitance at each pad at 625 MHz (code 7): Im(Y) / w of the current into the ffe pin, and into ffe + term
    acn = spice.read_raw(wd / "eq7_acnyq.raw")
    vp = complex(get(acn, f"ip{S}")[0])
    i_ffe = complex(get(acn, f"i(vip{S})")[0])
    i_term = complex(get(acn, f"i(vtp{S})")[0])
    cin_ffe = (i_ffe / vp).imag / (2 * np.pi * F_NYQ)
    cin_pad = ((i_ffe + i_term) / vp).imag / (2 * np.pi * F_NYQ)
    fig["boost_min_db"] = min(boost)
    fig["boost_max_db"] = max(boost)
    fig["boost_step_min_db"] = min(np.diff(boost))
    fig["idd_ma"] = float(np.mean(idd)) * 1e3
    fig["idd_spread_pct"] = (max(idd) - min(idd)) / float(np.mean(idd)) * 100
    fig["vocm_v"] = float(np.mean(vocm))
    fig["vocm_spread_mv"] = (max(vocm) - min(vocm)) * 1e3
    fig["compression_max_db"] = max(comp)
    fig["compression_lf_max_db"] = max(comp_lf)
    fig["vout_offset_max_mv"] = max(offs) * 1e3
    fig["dcgain_min_db"] = min(gdc)
    fig["cin_ffe_ff"] = cin_ffe * 1e15
    fig["cin_pad_ff"] = cin_pad * 1e15
    for name, v in fig.items():
        if not np.isfinite(v):
            raise RuntimeError(f"{name} is not finite")
    return fig


# ---------------------------------------------------------------------------------------------------------------
# The model's ffe (model/params.md), fitted per code at the model's own step dt = UI/32, in its own update form
# (model/fogrx_model_ffe.sv): at each tick n, with x = v_pad,
#     h[n]  = x[n] - lp[n-1],                        lp[n]   = lp[n-1] + k_hp (x[n] - lp[n-1])
#     y[n]  = a_flat tanh(x[n] / v_flat) + a_hp tanh(h[n] / v_hp)
#     out[n] = out[n-1] + k_out (y[n] - out[n-1]),   k = 1 - exp(-dt / tau)
# Small signal (g_flat = a_flat / v_flat, g_hp = a_hp / v_hp), with z = exp(j w dt):
#     H(z) = O(z) [g_flat + g_hp (1 - z^-1 LP(z))],  LP(z) = k_hp / (1 - (1 - k_hp) z^-1),  O likewise with k_out.
# 1. g_flat.K = the ac's pad-to-output ratio at 1 MHz; tau_hp, tau_out (shared by the codes) and g_hp.K by least
#    squares on the ac sweep up to FIT_F_MAX, relative error (g_hp.K is linear given the two taus: a grid on them).
# 2. v_flat.K from the 200 kHz sweep: y = g_flat v_flat tanh(x / v_flat) (the boost branch carries nothing there).
# 3. v_hp.K from the 625 MHz run: the model run on the simulated pad waveform against the simulated output, least
#    squares over the measured periods; a_hp = g_hp v_hp (at code 0 the fitted g_hp is the input network's own
#    high-frequency lift, not a branch with current).
# fit_err_pct: the largest |model - simulation| over the measured periods, as a share of the simulation's peak.
DT = 800e-12 / 32
FIT_F_MAX = 1.25e9    # the NRZ spectrum's main lobe (to the bit rate): above it the form's two poles cannot follow
V_SCALE_MAX = 20.0    # an input scale this large is a linear branch: the fit stops there


def _kpole(tau):
    return 1.0 - np.exp(-DT / tau) if tau > 0 else 1.0


def model_response(f, g_flat, g_hp, tau_hp, tau_out):
    z1 = np.exp(-2j * np.pi * np.asarray(f) * DT)
    kh, ko = _kpole(tau_hp), _kpole(tau_out)
    lp = kh / (1 - (1 - kh) * z1)
    out = ko / (1 - (1 - ko) * z1)
    return out * (g_flat + g_hp * (1 - z1 * lp))


def _pole(x, k):
    """y[n] = y[n-1] + k (x[n] - y[n-1]) from rest, as its impulse response k (1 - k)^n convolved with x (numpy alone:
    importing scipy.signal cost 3.5 CPU-s a process)."""
    n = len(x)
    return np.convolve(x, k * (1 - k) ** np.arange(n))[:n]


def model_run(x, p, k):
    """The model's ffe at code k on pad samples x (one a tick from rest); returns its output samples."""
    kh, ko = _kpole(p["ffe.tau_hp"]), _kpole(p["ffe.tau_out"])
    lp = _pole(x, kh)
    h = x - np.concatenate([[0.0], lp[:-1]])
    y = p[f"ffe.a_flat.{k}"] * np.tanh(x / p[f"ffe.v_flat.{k}"]) + p[f"ffe.a_hp.{k}"] * np.tanh(h / p[f"ffe.v_hp.{k}"])
    return _pole(y, ko)


def _golden(fun, lo, hi, n=40):
    """Minimum of fun over log-spaced [lo, hi]: a coarse grid, then golden-section steps (bounded counts)."""
    grid = np.geomspace(lo, hi, 25)
    vals = [fun(v) for v in grid]
    i = int(np.argmin(vals))
    a, b = np.log(grid[max(i - 1, 0)]), np.log(grid[min(i + 1, len(grid) - 1)])
    r = (np.sqrt(5) - 1) / 2
    c, d = b - r * (b - a), a + r * (b - a)
    fc, fd = fun(np.exp(c)), fun(np.exp(d))
    for _ in range(n):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - r * (b - a)
            fc = fun(np.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + r * (b - a)
            fd = fun(np.exp(d))
    best = np.exp(c) if fc < fd else np.exp(d)
    return best if min(fc, fd) <= min(vals) else grid[i]


def fit(wd, codes=CODES):
    """Fit the model's ffe to this folder's runs; returns (params, figures)."""
    wd = Path(wd)
    F, H, gf = {}, {}, {}
    for k in codes:
        acs = spice.read_raw(wd / f"eq{k}_acs.raw")
        acd = ac_dc(wd, k)
        f = np.real(get(acs, "frequency"))
        h = (get(acs, f"op{S}") - get(acs, f"on{S}")) / (get(acs, f"ip{S}") - get(acs, f"in{S}"))
        keep = (f >= AC_F0 * (1 - 1e-9)) & (f <= FIT_F_MAX)
        F[k], H[k] = f[keep], h[keep]
        gf[k] = float(np.real((get(acd, f"op{S}")[0] - get(acd, f"on{S}")[0]) /
                              (get(acd, f"ip{S}")[0] - get(acd, f"in{S}")[0])))

    def hp_gains(th, to):
        gh, err = {}, 0.0
        for k in codes:
            z1 = np.exp(-2j * np.pi * F[k] * DT)
            kh, ko = _kpole(th), _kpole(to)
            o = ko / (1 - (1 - ko) * z1)
            b = o * (1 - z1 * kh / (1 - (1 - kh) * z1))
            w = 1 / np.abs(H[k])
            r = (H[k] - o * gf[k]) * w
            bw = b * w
            gh[k] = float(np.real(np.vdot(bw, r)) / np.real(np.vdot(bw, bw)))
            err = max(err, float(np.sqrt(np.mean(np.abs(r - gh[k] * bw) ** 2))))
        return gh, err

    best = None
    th_lo, th_hi, to_lo, to_hi = 30e-12, 2e-9, 5e-12, 500e-12
    for _ in range(4):   # a grid on (tau_hp, tau_out), narrowed around its best four times
        for th in np.geomspace(th_lo, th_hi, 15):
            for to in np.geomspace(to_lo, to_hi, 15):
                e = hp_gains(th, to)[1]
                if best is None or e < best[0]:
                    best = (e, th, to)
        _, th, to = best
        th_lo, th_hi = th / (th_hi / th_lo) ** (1 / 7), th * (th_hi / th_lo) ** (1 / 7)
        to_lo, to_hi = to / (to_hi / to_lo) ** (1 / 7), to * (to_hi / to_lo) ** (1 / 7)
    ac_err, tau_hp, tau_out = best
    gh, _ = hp_gains(tau_hp, tau_out)
    P = {"ffe.tau_hp": tau_hp, "ffe.tau_out": tau_out}
    fig = {"fit_ac_err_pct": ac_err * 100}
    errs, errs_lf = [], []
    for k in codes:
        # flat branch from the 200 kHz sweep (quasi-static)
        ls = spice.read_raw(wd / f"eq{k}_ls.raw")
        x = np.real(get(ls, f"ip{S}") - get(ls, f"in{S}"))
        y = np.real(get(ls, f"op{S}") - get(ls, f"on{S}"))
        sel = np.abs(x) <= VPAD_LS * 1.1
        vf = _golden(lambda v: float(np.mean((y[sel] - gf[k] * v * np.tanh(x[sel] / v)) ** 2)), 0.05, V_SCALE_MAX)
        P[f"ffe.a_flat.{k}"], P[f"ffe.v_flat.{k}"] = gf[k] * vf, vf
        errs_lf.append(np.abs(y[sel] - gf[k] * vf * np.tanh(x[sel] / vf)).max() / np.abs(y[sel]).max())
        # boost branch from the 625 MHz run, the model on the simulated pad samples
        hf = spice.read_raw(wd / f"eq{k}_hf.raw")
        t = np.real(hf["time"])
        tm = np.arange(0.0, t[-1], DT)
        xm = np.interp(tm, t, np.real(get(hf, f"ip{S}") - get(hf, f"in{S}")))
        ym = np.interp(tm, t, np.real(get(hf, f"op{S}") - get(hf, f"on{S}")))
        win = tm >= t[-1] - N_FOLD * T_HF

        def cost(v, k=k):
            P[f"ffe.a_hp.{k}"], P[f"ffe.v_hp.{k}"] = gh[k] * v, v
            return float(np.mean((model_run(xm, P, k)[win] - ym[win]) ** 2))
        vh = _golden(cost, 0.02, V_SCALE_MAX)
        cost(vh)
        errs.append(np.abs(model_run(xm, P, k)[win] - ym[win]).max() / np.abs(ym[win]).max())
        fig[f"fit_err_code{k}_pct"] = errs[-1] * 100
    fig["fit_err_max_pct"] = max(errs) * 100
    fig["fit_err_lf_max_pct"] = max(errs_lf) * 100
    return P, fig


def cells_and_netlist(wd):
    """The header, netlist and front-end cells of this corner (signoff's or cells/)."""
    import os
    hdr = spice.header(wd)
    names = ["fogrx_bias", "fogrx_term", "fogrx_ffe", "fogrx_la", "fogrx_bdet", "fogrx_sqr"]
    if "SIGNOFF_NETLIST" in os.environ:
        net = spice.netlist(wd)
    else:
        # the front end's cells from cells/, in a file of this bench's own (a caller's cells.spice is left alone)
        net = Path(wd) / "eq_cells.spice"
        net.write_text(f"* cells read from cells/ by benches/eq.py ({spice.corner()})\n" + "\n".join(
            (spice.ROOT / "cells" / f"{c}.spice").read_text() for c in names
            if (spice.ROOT / "cells" / f"{c}.spice").exists()) + "\n")
    cells = cell_kinds(Path(net).read_text(), names)
    for c in ("fogrx_term", "fogrx_ffe"):
        if not cells[c]:
            raise RuntimeError(f"{c} is not in the netlist")
    return hdr, net, cells


def run_decks(wd, hdr, net, cells):
    spice.run(deck(hdr, net, cells), wd, "eq")


def model_params(wd, figures=None):
    """The model's ffe parameters at this corner (model/params.md names: 'ffe.a_flat.3', 'ffe.tau_hp', ...),
    from this bench's own decks run afresh in wd (under signoff through $SIGNOFF_HEADER / $SIGNOFF_NETLIST); the
    bench's figures of the same runs go into `figures` when a dict is given."""
    wd = Path(wd).resolve()     # the decks run with wd as ngspice's working folder: absolute include paths
    wd.mkdir(parents=True, exist_ok=True)
    hdr, net, cells = cells_and_netlist(wd)
    run_decks(wd, hdr, net, cells)
    if figures is not None:
        figures.update(measure(wd))
    return fit(wd)[0]


def main():
    import resource
    wd = spice.workdir("eq")
    hdr, net, cells = cells_and_netlist(wd)
    run_decks(wd, hdr, net, cells)
    fig = measure(Path(wd))
    P, ffig = fit(wd)
    fig.update(ffig)
    for name, v in P.items():
        fig[name.replace(".", "_")] = v
    loads = [c for c in ("fogrx_la", "fogrx_bdet", "fogrx_sqr") if cells[c]]
    est = [c for c in ("fogrx_la", "fogrx_bdet", "fogrx_sqr") if not cells[c]]
    print(f"# eq ({spice.corner()}): output load {' + '.join(c[6:] for c in loads) or 'no cell'}"
          f"{' + estimated capacitance of ' + ', '.join(c[6:] for c in est) if est else ''} + 20 fF wire;"
          f" ib from {'fogrx_bias' if cells['fogrx_bias'] else 'an ideal 50 uA source'}")
    for name in sorted(fig):
        if not np.isfinite(fig[name]):
            raise RuntimeError(f"{name} is not finite")
        print(f"{name} = {fig[name]:.4g}")
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(r.ru_utime + r.ru_stime for r in ru):.1f}")


def plot(folder, png):
    """docs/plots/eq_CORNER.png from a finished run folder: boost and compression per code, and the 625 MHz
    waveform at code 7 with the fitted model on the same pad samples."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(folder)
    fig_, P = measure(folder), fit(folder)[0]
    f, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    a1.plot(list(CODES), [fig_[f"boost_code{k}_db"] for k in CODES], "o-", label="boost at 625 MHz (dB)")
    a1.plot(list(CODES), [10 * fig_[f"compression_code{k}_db"] for k in CODES], "s-",
            label="compression at 800 mVppd, 625 MHz (0.1 dB)")
    a1.axhline(10, color="gray", lw=0.6, ls=":", label="compression limit, 1 dB")
    a1.set_xlabel("boost code"), a1.legend(fontsize=7), a1.grid(alpha=0.3)
    k = max(CODES)
    hf = spice.read_raw(folder / f"eq{k}_hf.raw")
    t = np.real(hf["time"])
    tm = np.arange(0.0, t[-1], DT)
    xm = np.interp(tm, t, np.real(get(hf, f"ip{S}") - get(hf, f"in{S}")))
    ym = np.interp(tm, t, np.real(get(hf, f"op{S}") - get(hf, f"on{S}")))
    win = tm >= t[-1] - 2 * T_HF
    tw = (tm[win] - tm[win][0]) * 1e9
    a2.plot(tw, xm[win] * 1e3, color="gray", lw=0.8, label="pad")
    a2.plot(tw, ym[win] * 1e3, lw=1.2, label=f"ffe output, code {k}")
    a2.plot(tw, model_run(xm, P, k)[win] * 1e3, "--", lw=1.2, label="model fit")
    a2.set_xlabel("ns"), a2.set_ylabel("mV differential"), a2.legend(fontsize=7), a2.grid(alpha=0.3)
    f.suptitle(f"fogrx_ffe, eq bench at {spice.corner()}", fontsize=9)
    f.tight_layout()
    f.savefig(png)
    print(f"eq plot written: {png}")


if __name__ == "__main__":
    try:
        if "--plot" in sys.argv:    # python3 benches/eq.py --plot build/eq/tt  (a finished run at CORNER)
            plot(sys.argv[sys.argv.index("--plot") + 1], spice.ROOT / "docs" / "plots" / f"eq_{spice.corner()}.png")
        else:
            main()
    except Exception as e:  # a failed run or an unparsed figure: no figure printed, exit non-zero
        print(f"eq: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
