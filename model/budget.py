"""fogrx channel budget: the backplane channel as RLGC lines and connectors in scikit-rf, its loss, the boost it
needs, a peak-distortion eye estimate, the pulse-peak delay, and the channel's generated SPICE ladder.

The channel (one side; the differential channel is two identical uncoupled 50 ohm lines, 100 ohm differential, so
Sdd21 = S21 of one side):

    line card trace (LC_LEN) - connector - backplane trace (BP_LEN) - connector - line card trace (LC_LEN)

Trace: symmetric stripline, FR-4 class laminate, per unit length
    R(f) = Rdc + Rs*sqrt(f)                 Rdc = rho/(w*t),  Rs = K_rough*sqrt(pi*mu0*rho)*(1/(2w) + 1/(2(w+2b)))
    Z(f) = Rdc + Rs*sqrt(f)*(1 + j) + j*w*L  (the skin term's equal internal reactance keeps it causal)
    Y(f) = G + j*w*C(f),  G = w*C*tan(delta): C(f) = C0*eps(f)/eps_r, eps(f) the wideband Debye
           (Djordjevic-Sarkar) law, eps(f) = eps_inf + d_eps/(m2-m1)*log10((w2 + j*w)/(w1 + j*w)),
           so that tan(delta) is flat over the band and the line is causal; eps_r, tan(delta) given at F_REF.
    C0 = sqrt(eps_r)/(c*Z0),  L = Z0^2*C0 less the skin term's internal inductance (|Z0| = 50 ohm at F_REF)
Connector: launch-via shunt C, a short pin-field section of higher impedance (lossless), launch-via shunt C.

Receiver side of the budget (pads excluded from channel_loss_db, included in the pulse and the eye):
    TX: 50 ohm source per side, 1.6 V open-circuit differential step = 800 mVppd into a matched load,
        150 ps 20-80 % edges (linear ramps of 250 ps 0-100 %).
    200 fF pad capacitance on each pad at each end, 50 ohm termination per side at the RX.
Eye estimate: the pulse p(t) (symbols a_k = +-1) through an ideal one-zero one-pole boost of exactly
boost_needed_db (DC gain 1); peak distortion: one(t) = p(t) - sum_{k!=0} |p(t + k*UI)|, height = 2*max one(t),
width = the contiguous span of phases around the best where one(t) > 0.

    python3 model/budget.py            figures (make budget)
    python3 model/budget.py --bench    the signoff bench `budget` (same figures, non-zero exit on failure)
    python3 model/budget.py --write    regenerate model/channel.spice (the vector fit: what the lane includes)
    python3 model/budget.py --write-ladder   regenerate model/channel_ladder.spice (the RLGC ladder: reference)
    python3 model/budget.py --plot     regenerate docs/plots/channel_loss.png

With FOGRX_CHANNEL=FILE (`make budget|train|lane CHANNEL=FILE`) a Touchstone file takes the stripline's place in
everything that reads the channel here; its fitted SPICE model is written into the run's folder (channel_spice).
"""
import argparse
import hashlib
import math
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import nnls
import skrf

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "model" / "channel.spice"
LADDER = ROOT / "model" / "channel_ladder.spice"
PLOT = ROOT / "docs" / "plots" / "channel_loss.png"

C_LIGHT = 299792458.0
MU0 = 4e-7 * math.pi

# ---- stripline: FR-4 class laminate, 1/2 oz copper, 4 mil trace -------------------------------------------------
Z0 = 50.0            # ohm, single-ended (100 ohm differential, uncoupled pair)
EPS_R = 4.0          # FR-4 class laminate, relative permittivity at F_REF
TAN_D = 0.025        # standard FR-4 loss tangent at F_REF
F_REF = 1e9          # Hz, where EPS_R and TAN_D are given
DS_M1, DS_M2 = 4.0, 12.0   # log10 of the Djordjevic-Sarkar band edges in rad/s (1.6 kHz .. 160 GHz)
RHO_CU = 1.72e-8     # ohm*m, copper
W_TR = 0.100e-3      # m, trace width (4 mil)
T_TR = 17.5e-6       # m, 1/2 oz copper
B_PL = 0.271e-3      # m, plane-to-plane spacing that gives 50 ohm for this trace (IPC-2141 stripline formula)
K_ROUGH = 1.4        # standard (untreated-profile) foil roughness factor on the skin resistance near 1 GHz

LC_LEN = 0.200       # m, trace on each line card (TX card and RX card)
BP_LEN = 1.320       # m, backplane trace between the two connectors: sets channel_loss_db near 14.25 dB

# ---- connector: press-fit via + pin field + press-fit via, per side ---------------------------------------------
CONN_VIA_C = 0.30e-12   # F, each press-fit via barrel and pad
CONN_Z = 62.0           # ohm, pin-field section (pins in air/LCP, higher impedance than the trace)
CONN_LEN = 12e-3        # m, pin-field length
CONN_EPS = 3.0          # effective permittivity of the pin field

# ---- transmitter and pads (bench sense) --------------------------------------------------------------------------
UI = 800e-12
R_TX = 50.0             # ohm per side
R_TERM = 50.0           # ohm per side
C_PAD = 200e-15         # F, pad + ESD on each pad at each end
V_OC_PP = 1.6           # V, open-circuit differential peak-to-peak (800 mVppd matched)
T_EDGE = 150e-12 / 0.6  # s, linear ramp 0-100 % for 150 ps 20-80 %
F_NYQ = 625e6
F_LOW = 1e6             # Hz, the "DC" loss is read here
F_CTLE_POLE = 1.25e9    # Hz, the ideal boost's pole; its zero is placed to give exactly boost_needed_db

# ---- SPICE model of the channel: segmentation and fit band -------------------------------------------------------
SEG_LEN = 10e-3         # m, T-line segment between loss cells: Bragg frequency v/(2*SEG_LEN) = 7.5 GHz, > 5 GHz
FIT_F = np.logspace(6, 9.7, 120)         # Hz, 1 MHz .. 5 GHz: the band the branches are fitted over
# Branch corners, placed once by place_corners() (least squares over FIT_F around the NNLS fits below): six of
# each keep R within 1 % and G within 2 % of the target over the band, better than nine evenly spaced ones.
SKIN_CORNERS = 10 ** np.array([5.64, 6.68, 7.46, 8.19, 8.90, 9.66])   # Hz, R||L branch corners
DIEL_CORNERS = 10 ** np.array([5.89, 6.74, 7.49, 8.23, 8.98, 9.81])   # Hz, R-C branch corners


def _ds_constants():
    """eps_inf and d_eps of the Djordjevic-Sarkar law that give EPS_R and TAN_D at F_REF."""
    w1, w2, wr = 10 ** DS_M1, 10 ** DS_M2, 2 * math.pi * F_REF
    span = DS_M2 - DS_M1
    im_per = (math.atan(wr / w2) - math.atan(wr / w1)) / (span * math.log(10))      # Im eps per unit d_eps
    d_eps = -TAN_D * EPS_R / im_per
    re_per = math.log10(abs(complex(w2, wr) / complex(w1, wr))) / span
    return EPS_R - d_eps * re_per, d_eps


EPS_INF, D_EPS = _ds_constants()
RDC = RHO_CU / (W_TR * T_TR)                                                            # ohm/m
RS = K_ROUGH * math.sqrt(math.pi * MU0 * RHO_CU) * (1 / (2 * W_TR) + 1 / (2 * (W_TR + 2 * B_PL)))  # ohm/m/sqrt(Hz)
C0 = math.sqrt(EPS_R) / (C_LIGHT * Z0)                                                 # F/m at F_REF
L_EXT = Z0 ** 2 * C0 - RS * math.sqrt(F_REF) / (2 * math.pi * F_REF)                  # H/m: |Z0(F_REF)| = 50 ohm


def eps(f):
    """Complex relative permittivity (Djordjevic-Sarkar), eps' - j*eps''."""
    w = 2 * np.pi * np.asarray(f, float)
    return EPS_INF + D_EPS / (DS_M2 - DS_M1) * np.log10((10 ** DS_M2 + 1j * w) / (10 ** DS_M1 + 1j * w))


def z_series(f):
    """Series impedance per metre: Rdc + Rs*sqrt(f)*(1+j) + j*w*L."""
    f = np.asarray(f, float)
    return RDC + RS * np.sqrt(f) * (1 + 1j) + 2j * np.pi * f * L_EXT


def y_shunt(f):
    """Shunt admittance per metre: j*w*C0*eps(f)/eps_r = G + j*w*C with G = w*C*tan(delta)."""
    f = np.asarray(f, float)
    return 2j * np.pi * f * C0 * eps(f) / EPS_R


def _freq(f):
    f = np.atleast_1d(np.asarray(f, float))
    return skrf.Frequency.from_f(np.maximum(f, 1e3), unit="Hz")   # DC read at 1 kHz (phase there < 1e-4 rad)


def channel_network(f, length_scale=1.0):
    """One side of the channel, TX card trace to RX card trace, as a scikit-rf 2-port referred to 50 ohm.
    length_scale multiplies the three trace lengths (line cards and backplane; the connectors stay): 1 is the
    specification's channel, other values serve make sweeps' shorter and longer channels."""
    user = user_channel()
    if user is not None:
        if length_scale != 1.0:
            raise ValueError("length_scale scales the stripline only, not a user's channel")
        return user.network(f)
    fr = _freq(f)
    zc, gam = np.sqrt(z_series(fr.f) / y_shunt(fr.f)), np.sqrt(z_series(fr.f) * y_shunt(fr.f))
    trace = skrf.media.DefinedGammaZ0(fr, z0_port=Z0, z0=zc, gamma=gam)
    pin = skrf.media.DefinedGammaZ0(fr, z0_port=Z0, z0=CONN_Z,
                                    gamma=2j * np.pi * fr.f * math.sqrt(CONN_EPS) / C_LIGHT)
    conn = trace.shunt_capacitor(CONN_VIA_C) ** pin.line(CONN_LEN, "m") ** trace.shunt_capacitor(CONN_VIA_C)
    lc, bp = LC_LEN * length_scale, BP_LEN * length_scale
    return trace.line(lc, "m") ** conn ** trace.line(bp, "m") ** conn ** trace.line(lc, "m")



def differential_network(f, length_scale=1.0):
    """The stripline as the differential 2-port a user hands in, 100 ohm: the pair is uncoupled, so its SDD at 100 ohm
    differential is one side's S at 50 ohm (channel_network's), given with a 100 ohm reference."""
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=channel_network(f, length_scale).s,
                        z0=2 * Z0)


def write_touchstone(net, path, comment):
    """net written as the project writes its Touchstone files: GHz, magnitude and angle, six digits, comment first."""
    net.comments = comment
    net.frequency.unit = "GHz"
    net.write_touchstone(str(path), skrf_comment=False, form="ma", format_spec_A="{:.6g}", format_spec_B="{:.3f}",
                         format_spec_freq="{:.6g}")
    return Path(path)

def s21(f, length_scale=1.0):
    """Differential S21 of the channel (pads excluded), 100 ohm differential reference; complex, shape of f."""
    f = np.asarray(f, float)
    return channel_network(f, length_scale).s[:, 1, 0].reshape(f.shape)


def loss_db(f, length_scale=1.0):
    """Insertion loss of the channel (pads excluded) in dB."""
    return -20 * np.log10(np.abs(s21(f, length_scale)))


def h_bench(f, pads=True, abcd=None, length_scale=1.0):
    """V(rx pads, differential) / V(tx open circuit, differential): TX 50 ohm, 200 fF pads at each end, channel,
    50 ohm termination:  H = R_T / (A*R_T + B + R_TX*(C*R_T + D)) for the cascade pad . channel . pad."""
    f = np.asarray(f, float)
    a = channel_network(f, length_scale).a if abcd is None else abcd(f)
    if pads:
        p = np.zeros_like(a)
        p[:, 0, 0] = p[:, 1, 1] = 1
        p[:, 1, 0] = 2j * np.pi * np.maximum(f.ravel(), 1e3) * C_PAD
        a = p @ a @ p
    A, B, C, D = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
    h = R_TERM / (A * R_TERM + B + R_TX * (C * R_TERM + D))
    h = np.where(f.ravel() == 0, h.real, h)
    return h.reshape(f.shape)


def tx_pulse(t, ui=UI, center=0.0):
    """One 1-UI TX pulse (open-circuit differential, amplitude V_OC_PP/2 for symbols +-1), 250 ps linear ramps."""
    def ramp(x):
        return np.clip(x / T_EDGE + 0.5, 0.0, 1.0)
    return V_OC_PP / 2 * (ramp(t - center + ui / 2) - ramp(t - center - ui / 2))


def response(dt, h_of_f, x_of_t, t_pre=5e-9, t_len=204.8e-9):
    """y = IFFT(FFT(x) * H(f)) on a record of t_len: time axis t (t = 0 at t_pre into the record), input, output."""
    n = int(round(t_len / dt))
    n += n % 2
    t = np.arange(n) * dt - t_pre
    x = x_of_t(t)
    f = np.fft.rfftfreq(n, dt)
    y = np.fft.irfft(np.fft.rfft(x) * h_of_f(f), n)
    return t, x, y


def pulse_response(dt=UI / 64, ui=UI, h_extra=None, t_len=204.8e-9):
    """Received differential pulse p(t) at the RX pads for a 1-UI TX pulse centred at t = 0 (symbols +-1, so a bit
    stream gives v(t) = sum_k a_k p(t - k*ui)); TX 50 ohm, 200 fF pads at each end, 50 ohm termination.
    h_extra(f) optionally multiplies (an equaliser). Returns (t, p)."""
    def h(f):
        return h_bench(f) * (h_extra(f) if h_extra else 1)
    t, _, p = response(dt, h, lambda tt: tx_pulse(tt, ui), t_len=t_len)
    return t, p


def _peak(t, p):
    """Time and value of the maximum of p, refined by the parabola through the three samples around it."""
    k = int(np.argmax(p))
    a, b, c = p[k - 1], p[k], p[k + 1]
    d = 0.5 * (a - c) / (a - 2 * b + c)
    return t[k] + d * (t[1] - t[0]), b - 0.25 * (a - c) * d


def pulse_peak_delay():
    """Seconds from the TX pulse's centre to the peak of the received pulse (pads, TX source, termination)."""
    t, p = pulse_response(dt=5e-12, t_len=102.4e-9)     # the parabola through the peak resolves < 1 ps
    return _peak(t, p)[0]


def ctle(boost_db, fp=F_CTLE_POLE):
    """One-zero one-pole boost, DC gain 1: H = (1 + j f/fz)/(1 + j f/fp), |H(625 MHz)| = boost_db."""
    g = 10 ** (boost_db / 20)
    x2 = g ** 2 * (1 + (F_NYQ / fp) ** 2) - 1        # (F_NYQ/fz)^2
    if x2 <= 0:
        raise ValueError("boost not reachable with this pole")
    fz = F_NYQ / math.sqrt(x2)
    return (lambda f: (1 + 1j * np.asarray(f) / fz) / (1 + 1j * np.asarray(f) / fp)), fz


def peak_distortion(t, p, ui=UI):
    """Peak-distortion eye of pulse p (symbols +-1) on grid t: (height V, width UI, best phase time).
    one(t) = p(t) - sum_{k!=0} |p(t + k*ui)|; height = 2*max one; width = contiguous phases with one > 0."""
    dt = t[1] - t[0]
    m = int(round(ui / dt))
    k0 = int(np.argmax(p))
    ph = np.arange(k0 - m, k0 + m)          # two UIs of phases around the pulse peak
    one = np.empty(len(ph))
    for i, k in enumerate(ph):
        idx = np.arange(k % m, len(p), m)
        one[i] = p[k] - (np.sum(np.abs(p[idx])) - abs(p[k]))
    b = int(np.argmax(one))
    height = 2 * one[b]
    if height <= 0:
        return height, 0.0, t[ph[b]]
    lo = b
    while lo > 0 and one[lo - 1] > 0:
        lo -= 1
    hi = b
    while hi < len(one) - 1 and one[hi + 1] > 0:
        hi += 1
    return height, min((hi - lo + 1) / m, 1.0), t[ph[b]]


def figures():
    """The budget's figures, by name."""
    out = {}
    l625 = float(loss_db(F_NYQ))
    ldc = float(loss_db(F_LOW))
    out["channel_loss_db"] = l625
    out["channel_loss_dc_db"] = ldc
    out["boost_needed_db"] = l625 - ldc
    h_eq, fz = ctle(l625 - ldc)
    out["ctle_zero_mhz"] = fz / 1e6
    out["ctle_pole_mhz"] = F_CTLE_POLE / 1e6
    t, p = pulse_response(UI / 64)
    h0, w0, _ = peak_distortion(t, p)
    out["eye_height_noeq_mv"] = h0 * 1e3
    out["eye_width_noeq_ui"] = w0
    t, p = pulse_response(UI / 64, h_extra=h_eq)
    h1, w1, _ = peak_distortion(t, p)
    out["eye_height_est_mv"] = h1 * 1e3
    out["eye_width_est_ui"] = w1
    out["pulse_peak_delay_ps"] = pulse_peak_delay() * 1e12
    user = user_channel()
    if user is None:
        out["channel_length_m"] = 2 * LC_LEN + BP_LEN
    else:
        out["channel_fit_delay_ns"] = user.fit[0] * 1e9
        out["channel_fit_poles"] = len(user.fit[1])
        out["channel_fit_err"] = user.fit_err
        out["channel_dc_s21"] = user.dc
    return out


# ---- SPICE ladder -----------------------------------------------------------------------------------------------
# Each trace is cut into segments of about SEG_LEN: a lossless T line carries L and C_inf (the delay, exact, no
# lumping dispersion), and between the T lines a loss cell carries the rest of the per-segment RLGC: in series
# Rdc and the skin-effect R||L branches, in shunt the dielectric R-C branches. SEG_LEN keeps the loss cells' small
# periodic reflections' Bragg frequency v/(2*SEG_LEN) above 5 GHz.
def _segments(length):
    n = max(1, math.ceil(length / SEG_LEN))
    return n, length / n


def fit_skin():
    """Rs*sqrt(f)*(1+j) per metre ~ j*w*La + sum_k Rk || Lk (corner fk = Rk/(2 pi Lk)): (La, [(Rk, Lk)])."""
    f = FIT_F
    s = 2j * np.pi * f
    target = RS * np.sqrt(f) * (1 + 1j)
    w = 1 / np.abs(target + RDC)                     # error relative to the whole series resistance
    cols = [s] + [(s / (2 * np.pi * fk)) / (1 + s / (2 * np.pi * fk)) for fk in SKIN_CORNERS]
    M = np.array(cols).T * w[:, None]
    x, _ = nnls(np.vstack([M.real, M.imag]), np.concatenate([(target * w).real, (target * w).imag]))
    br = [(r, r / (2 * np.pi * fk)) for r, fk in zip(x[1:], SKIN_CORNERS) if r > 0]
    return x[0], br


def fit_diel():
    """j*w*C0*eps(f)/eps_r per metre ~ j*w*Cinf + sum_k (Ck in series with Rk), corner fk = 1/(2 pi Rk Ck)."""
    f = FIT_F
    s = 2j * np.pi * f
    target = y_shunt(f)
    cols = [s] + [s / (1 + s / (2 * np.pi * fk)) for fk in DIEL_CORNERS]
    M = np.array(cols).T / np.abs(target)[:, None]
    x, _ = nnls(np.vstack([M.real, M.imag]), np.concatenate([(target / np.abs(target)).real,
                                                             (target / np.abs(target)).imag]))
    br = [(1 / (2 * np.pi * fk * c), c) for c, fk in zip(x[1:], DIEL_CORNERS) if c > 0]
    return x[0], br


def place_corners(n=6):
    """log10 of the skin and dielectric branch corners that minimise the relative fit error over FIT_F (the NNLS
    of fit_skin/fit_diel inside scipy's least_squares), from n evenly spaced starting corners. Run once; the result
    is written into SKIN_CORNERS and DIEL_CORNERS."""
    from scipy.optimize import least_squares
    f = FIT_F
    s = 2j * np.pi * f

    def resid(lc, target, w, col):
        cols = [s] + [col(s, 2 * np.pi * 10 ** x) for x in lc]
        M = np.array(cols).T * w[:, None]
        A = np.vstack([M.real, M.imag])
        y = np.concatenate([(target * w).real, (target * w).imag])
        x, _ = nnls(A, y)
        return A @ x - y
    zt = RS * np.sqrt(f) * (1 + 1j)
    yt = y_shunt(f)
    x0 = np.linspace(6.2, 10.2, n)
    sk = least_squares(resid, x0, args=(zt, 1 / np.abs(zt + RDC), lambda s_, wk: (s_ / wk) / (1 + s_ / wk))).x
    di = least_squares(resid, x0, args=(yt, 1 / np.abs(yt), lambda s_, wk: s_ / (1 + s_ / wk))).x
    return np.round(sk, 2), np.round(di, 2)


def ladder_zy(f):
    """Per-metre Z and Y that the SPICE loss cells and T lines realise together (for checking the fits)."""
    s = 2j * np.pi * np.asarray(f, float)
    la, sk = fit_skin()
    cinf, di = fit_diel()
    z = RDC + s * (L_EXT + la) + sum(r * s * l / (r + s * l) for r, l in sk)
    y = s * cinf + sum(s * c / (1 + s * r * c) for r, c in di)
    return z, y


def ladder_elements():
    """One side of the generated channel as a list of elements, TX end first:
    ('T', z0, td) lossless line, ('Z', d) trace loss cell series part for length d, ('Y', d) its shunt part,
    ('C', c) shunt capacitor."""
    la, _ = fit_skin()
    cinf, _ = fit_diel()
    zt, vt = math.sqrt((L_EXT + la) / cinf), 1 / math.sqrt((L_EXT + la) * cinf)
    v_pin = C_LIGHT / math.sqrt(CONN_EPS)
    el = []

    def trace(length):
        n, d = _segments(length)
        el.append(("T", zt, d / 2 / vt))
        for i in range(n):
            el.extend([("Z", d), ("Y", d), ("T", zt, (d if i < n - 1 else d / 2) / vt)])

    def connector():
        el.extend([("C", CONN_VIA_C), ("T", CONN_Z, CONN_LEN / v_pin), ("C", CONN_VIA_C)])

    trace(LC_LEN)
    connector()
    trace(BP_LEN)
    connector()
    trace(LC_LEN)
    return el


def ladder_abcd(f):
    """ABCD matrices (n, 2, 2) of one side of the generated channel, evaluated exactly in numpy."""
    f = np.maximum(np.asarray(f, float), 1e3)
    s = 2j * np.pi * f
    la, sk = fit_skin()
    cinf, di = fit_diel()
    zl = RDC + sum(r * s * l / (r + s * l) for r, l in sk)
    yl = sum(s * c / (1 + s * r * c) for r, c in di)
    m = np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))
    for e in ladder_elements():
        a = np.zeros_like(m)
        if e[0] == "T":
            th = s * e[2]
            a[:, 0, 0] = a[:, 1, 1] = np.cosh(th)
            a[:, 0, 1] = e[1] * np.sinh(th)
            a[:, 1, 0] = np.sinh(th) / e[1]
        elif e[0] == "Z":
            a[:, 0, 0] = a[:, 1, 1] = 1
            a[:, 0, 1] = zl * e[1]
        elif e[0] == "Y":
            a[:, 0, 0] = a[:, 1, 1] = 1
            a[:, 1, 0] = yl * e[1]
        else:
            a[:, 0, 0] = a[:, 1, 1] = 1
            a[:, 1, 0] = s * e[1]
        m = m @ a
    return m


def ladder_s21(f):
    """S21 of the generated channel (50 ohm reference), from its ABCD."""
    a = ladder_abcd(f)
    A, B, C, D = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
    return 2 / (A + B / Z0 + C * Z0 + D)


def write_ladder(path=LADDER):
    la, sk = fit_skin()
    cinf, di = fit_diel()
    els = ladder_elements()
    n_cells = sum(1 for e in els if e[0] == "Z")
    if not sk or not di:
        raise RuntimeError("write_ladder: a branch fit came out empty")

    def g(x):
        return f"{x:.6g}"

    L = ["* GENERATED by `python3 model/budget.py --write-ladder`: do not edit; change model/budget.py and "
         "regenerate.",
         "* Reference RLGC ladder of the channel (about 8300 equations, slow); the lane uses model/channel.spice.",
         "* fogrx_channel: the backplane channel, pads excluded. inp/inn at the TX end, outp/outn at the RX end;",
         "* each side a single-ended 50 ohm stripline to the ground return (node 0), the pair uncoupled (100 ohm diff).",
         f"* Path: {LC_LEN*1e3:.0f} mm card trace, connector, {BP_LEN*1e3:.0f} mm backplane trace, connector, "
         f"{LC_LEN*1e3:.0f} mm card trace ({2*LC_LEN+BP_LEN:.3f} m).",
         f"* Stripline: FR-4 class, eps_r {EPS_R} and tan(delta) {TAN_D} at {F_REF/1e9:g} GHz (Djordjevic-Sarkar),",
         f"* {W_TR*1e3:g} mm x {T_TR*1e6:g} um copper, Rdc {RDC:.3f} ohm/m, Rs {RS*1e3:.4f} mohm/m/sqrt(Hz).",
         f"* Each trace: segments of <= {SEG_LEN*1e3:g} mm; lossless T lines (L + skin inductance, C_inf) carry the",
         f"* delay, {n_cells} loss cells between them carry Rdc, {len(sk)} skin-effect R||L branches (series) and",
         f"* {len(di)} dielectric R-C branches (shunt), fitted by NNLS to Rs*sqrt(f)*(1+j) and j*w*(C(f)-C_inf)",
         "* from 1 MHz to 5 GHz. Connector: press-fit via C, pin-field T line, press-fit via C (lossless).",
         "",
         ".subckt fogrx_channel inp inn outp outn",
         "Xp inp outp fogrx_channel_se",
         "Xn inn outn fogrx_channel_se",
         ".ends fogrx_channel",
         ""]
    segs = {}
    for e in els:
        if e[0] == "Z":
            segs.setdefault(round(e[1], 9), len(segs))
    for d, k in segs.items():
        L.append(f"* loss cell of a {d*1e3:.3f} mm trace segment: series a-b, shunt at b (ground return node 0)")
        L.append(f".subckt fogrx_chloss{k} a b")
        node = "a"
        L.append(f"R0 {node} m0 {g(RDC*d)}")
        node = "m0"
        for j, (r, l) in enumerate(sk):
            nxt = "b" if j == len(sk) - 1 else f"m{j+1}"
            L.append(f"Rs{j} {node} {nxt} {g(r*d)}")
            L.append(f"Ls{j} {node} {nxt} {g(l*d)}")
            node = nxt
        for j, (r, c) in enumerate(di):
            L.append(f"Rd{j} b d{j} {g(r/d)}")
            L.append(f"Cd{j} d{j} 0 {g(c*d)}")
        L.append(f".ends fogrx_chloss{k}")
        L.append("")
    L.append("* one side, TX end a to RX end b; T lines with rel=10 (kit notes)")
    L.append(".subckt fogrx_channel_se a b")
    node, i = "a", 0
    for j, e in enumerate(els):
        if e[0] == "Y":
            continue
        last = j == len(els) - 1
        i += 1
        nxt = "b" if last else f"n{i}"
        if e[0] == "T":
            L.append(f"T{i} {node} 0 {nxt} 0 z0={g(e[1])} td={g(e[2])} rel=10")
        elif e[0] == "Z":
            L.append(f"X{i} {node} {nxt} fogrx_chloss{segs[round(e[1], 9)]}")
        else:
            L.append(f"C{i} {node} 0 {g(e[1])}")
            nxt = node
            i -= 1
        node = nxt
    L.append(".ends fogrx_channel_se")
    Path(path).write_text("\n".join(L) + "\n")
    return path


# ---- SPICE vector fit (model/channel.spice) -----------------------------------------------------------------------
# One side of the channel as a matched two-port: S21(s) = H(s)*exp(-s*VF_DELAY), with the delay-removed H fitted by
# vector fitting (Gustavsen and Semlyen) as a strictly proper sum of VF_PAIRS stable pole pairs,
#     H(s) = sum_k r_k/(s - p_k)  (+ conjugates),
# realised with R, C and VCCS in real modal form, each state normalised to unity DC gain so node voltages stay of
# the order of the signal (ngspice's tolerances are absolute at the low end). The input port is 50 ohm to ground,
# so V(inp) is the incident wave a1 when driven from 50 ohm; the output is a 50 ohm Thevenin source of 2*H*a1
# behind a lossless 50 ohm T line of VF_DELAY, so b2 = S21*a1 into a 50 ohm load. S11 = S22 = 0 by construction:
# the connectors' and the trace's small reflections are left out (sized by reflections()).
VF_DELAY = 11.10e-9     # s, delay taken out: the largest that keeps H smooth enough for a 1e-5 fit (11.25 ns: 4e-4)
VF_PAIRS = 12           # starting complex pole pairs, log-spaced 1 MHz .. 20 GHz; 10 give 4e-5, 14 give 1.5e-5
VF_ITER = 30            # pole relocation passes (fixed count)
VF_F = np.concatenate([[1e3], np.logspace(5, math.log10(20e9), 400)])   # Hz, fit grid: DC (1 kHz) .. 20 GHz
VF_G = 1e-3             # S, the state nodes' scale conductance (C = VF_G/|p|); also 1/VF_G the summing resistor


def _vf_basis(s, poles):
    """Real-coefficient basis: 1/(s-p) for a real pole; for a pair p, p*: 1/(s-p) + 1/(s-p*), j/(s-p) - j/(s-p*)."""
    cols = []
    for p in poles:
        if p.imag == 0:
            cols.append(1 / (s - p))
        else:
            cols.append(1 / (s - p) + 1 / (s - p.conjugate()))
            cols.append(1j / (s - p) - 1j / (s - p.conjugate()))
    return np.array(cols).T


def _lstsq_ri(A, y):
    return np.linalg.lstsq(np.vstack([A.real, A.imag]), np.concatenate([y.real, y.imag]), rcond=None)[0]


def vector_fit(s, h, poles, n_iter=VF_ITER):
    """Vector fit of h(s) ~ sum r/(s-p), strictly proper. poles: starting poles (pairs as the one with Im > 0).
    Each pass fits sigma(s)*h ~ fit with sigma = 1 + sum c/(s-p), moves the poles to sigma's zeros (eigenvalues of
    A - b c^T) and flips any unstable one into the left half-plane. Returns (poles, real coefficients)."""
    for _ in range(n_iter):
        P = _vf_basis(s, poles)
        n = P.shape[1]
        c = _lstsq_ri(np.hstack([P, -h[:, None] * P]), h)[n:]
        A, b, i = np.zeros((n, n)), np.zeros(n), 0
        for p in poles:
            if p.imag == 0:
                A[i, i], b[i] = p.real, 1
                i += 1
            else:
                A[i:i + 2, i:i + 2] = [[p.real, p.imag], [-p.imag, p.real]]
                b[i] = 2
                i += 2
        z = np.linalg.eigvals(A - np.outer(b, c))
        z = np.where(z.real > 0, -z.real + 1j * z.imag, z)
        z = [complex(q.real, 0) if abs(q.imag) < 1e-9 * abs(q) else q for q in z if q.imag >= 0 or
             abs(q.imag) < 1e-9 * abs(q)]
        poles = np.array(sorted(z, key=lambda q: (abs(q), q.imag)))
    return poles, _lstsq_ri(_vf_basis(s, poles), h)


_FIT = {}


def channel_fit():
    """The channel's vector fit (cached): (delay s, poles, coefficients on _vf_basis)."""
    user = user_channel()
    if user is not None:
        return user.fit
    if not _FIT:
        s = 2j * np.pi * VF_F
        h = s21(VF_F) * np.exp(s * VF_DELAY)
        p0 = -2 * np.pi * np.logspace(6, math.log10(20e9), VF_PAIRS) * (0.01 - 1j)
        _FIT["fit"] = (VF_DELAY,) + vector_fit(s, h, p0)
    return _FIT["fit"]


def fit_s21(f):
    """S21 of the fitted model (what model/channel.spice realises), complex, shape of f."""
    f = np.asarray(f, float)
    delay, poles, x = channel_fit()
    s = 2j * np.pi * np.maximum(f.ravel(), 1e3)
    return (_vf_basis(s, poles) @ x * np.exp(-s * delay)).reshape(f.shape)


def fit_abcd(f):
    """ABCD (n, 2, 2) of the fitted model as a matched two-port: S11 = S22 = 0, S21 = fit_s21, and S12 = S21
    (the model itself is one-way, which is the same thing between matched ends)."""
    t = fit_s21(np.atleast_1d(f))
    a = np.zeros((len(t), 2, 2), complex)
    a[:, 0, 0] = a[:, 1, 1] = (1 + t * t) / (2 * t)
    a[:, 0, 1] = Z0 * (1 - t * t) / (2 * t)
    a[:, 1, 0] = (1 - t * t) / (2 * t) / Z0
    return a


def reflections(f=np.linspace(1e6, 2.5e9, 500)):
    """What the matched model leaves out: |S11| and |S22| of the full channel in dB, at 625 MHz and their maximum
    over f: (s11_625, s22_625, s11_max, s22_max)."""
    d0 = 20 * np.log10(np.abs(channel_network(F_NYQ).s[0]))
    db = 20 * np.log10(np.abs(channel_network(f).s))
    return d0[0, 0], d0[1, 1], db[:, 0, 0].max(), db[:, 1, 1].max()


def _spice_subckt(delay, poles, x):
    """The lines of fogrx_channel for a fit (delay, poles, coefficients): one side as a matched two-port."""
    def g(v):
        return f"{v:.6g}"

    L = [".subckt fogrx_channel inp inn outp outn",
         "Xp inp outp fogrx_channel_se",
         "Xn inn outn fogrx_channel_se",
         ".ends fogrx_channel",
         "",
         "* one side, TX end a to RX end b",
         ".subckt fogrx_channel_se a b",
         f"Rin a 0 {g(Z0)}",
         f"* states: node C = {g(VF_G)}/|p|, conductance {g(VF_G)}*(-Re p)/|p|, driven by {g(VF_G)}*V(a) (unity DC gain"
         " for a real pole)",
         f"* summing node h: {g(1/VF_G)} ohm, each state's VCCS = {g(VF_G)} * its output weight: V(h) = H*V(a)",
         f"Rh h 0 {g(1/VF_G)}"]
    i, k = 0, 0
    for p in poles:
        m = abs(p)
        c, gl = VF_G / m, VF_G * -p.real / m
        if p.imag == 0:
            y = f"y{k}"
            L += [f"* real pole {g(p.real/(2*np.pi))} Hz",
                  f"C{k} {y} 0 {g(c)}", f"R{k} {y} 0 {g(1/gl)}", f"Gu{k} 0 {y} a 0 {g(VF_G)}",
                  f"Go{k} 0 h {y} 0 {g(VF_G * x[i] / m)}"]
            i, k = i + 1, k + 1
        else:
            y1, y2 = f"y{k}", f"y{k+1}"
            gb = VF_G * p.imag / m
            L += [f"* pole pair {g(p.real/(2*np.pi))} +- j{g(p.imag/(2*np.pi))} Hz",
                  f"C{k} {y1} 0 {g(c)}", f"R{k} {y1} 0 {g(1/gl)}", f"Gu{k} 0 {y1} a 0 {g(VF_G)}",
                  f"Gx{k} {y1} 0 {y2} 0 {g(gb)}",
                  f"C{k+1} {y2} 0 {g(c)}", f"R{k+1} {y2} 0 {g(1/gl)}", f"Gx{k+1} 0 {y2} {y1} 0 {g(gb)}",
                  f"Go{k} 0 h {y1} 0 {g(2 * VF_G * x[i] / m)}", f"Go{k+1} 0 h {y2} 0 {g(-2 * VF_G * x[i+1] / m)}"]
            i, k = i + 2, k + 2
    L += [f"Eth th 0 h 0 2", f"Rout th t {g(Z0)}",
          f"T1 t 0 b 0 z0={g(Z0)} td={g(delay)} rel=10",
          ".ends fogrx_channel_se"]
    return L


def write_spice(path=SPICE):
    delay, poles, x = channel_fit()
    if np.any(poles.real >= 0):
        raise RuntimeError("write_spice: an unstable pole")
    fg = np.concatenate([[0.0], np.logspace(3, 11, 800)])
    if np.max(np.abs(fit_s21(fg))) >= 1:
        raise RuntimeError("write_spice: the fit has gain >= 1 somewhere: not passive")
    err = np.max(np.abs(fit_s21(VF_F) - s21(VF_F)))
    s11, s22, s11m, s22m = reflections()
    n_st = sum(1 if p.imag == 0 else 2 for p in poles)
    L = ["* GENERATED by `python3 model/budget.py --write`: do not edit; change model/budget.py and regenerate.",
         "* fogrx_channel: the backplane channel, pads excluded. inp/inn at the TX end, outp/outn at the RX end;",
         "* each side a single-ended 50 ohm line to the ground return (node 0), the pair uncoupled (100 ohm diff).",
         f"* Path: {LC_LEN*1e3:.0f} mm card trace, connector, {BP_LEN*1e3:.0f} mm backplane trace, connector, "
         f"{LC_LEN*1e3:.0f} mm card trace ({2*LC_LEN+BP_LEN:.3f} m), FR-4 stripline (model/budget.py).",
         f"* Model of one side: S21(s) = H(s)*exp(-s*{delay*1e9:g} ns); H a vector fit of {len(poles)} stable poles "
         f"({n_st} states),",
         f"* max |fit - S21| = {err:.1e} from DC to {VF_F[-1]/1e9:g} GHz, max |S21 fit| = "
         f"{np.max(np.abs(fit_s21(fg))):.4f} (at DC): passive.",
         "* In: 50 ohm to ground, so V(in) is the incident wave from a 50 ohm source. Out: a 50 ohm Thevenin source",
         "* of 2*H*V(in) behind a lossless 50 ohm T line (rel=10) of the removed delay: V(out) = S21*V(in) into 50 ohm.",
         f"* Left out: reflections (S11 = S22 = 0 here). Full channel |S11|, |S22| at 625 MHz {s11:.1f}, {s22:.1f} dB;",
         f"* largest up to 2.5 GHz {s11m:.1f}, {s22m:.1f} dB (connector vias and pin field).",
         ""] + _spice_subckt(delay, poles, x)
    Path(path).write_text("\n".join(L) + "\n")
    return path


# ---- a user's channel: a Touchstone file in place of the stripline (make budget|train|lane CHANNEL=FILE) --------
# FOGRX_CHANNEL names the file. While it is set, channel_network() is the file's differential two-port where it has
# data and its fit above, channel_fit() is the file's fit, and channel_spice(wd) writes that fit into the run's folder
# once its pulse is checked in ngspice. S21 is read with its delay removed, its magnitude and unwrapped phase
# interpolated (PCHIP) from a DC point extrapolated linearly from the two lowest points. Below the first point the
# data is a guess, so the first point must be low. On the stripline (0.5x to 1.3x) written from 20 MHz, the PRBS7 eye
# behind the budget's ideal boost moved by at most 0.15 %, from 50 MHz by 1.3 %. The budget's peak-distortion eye,
# which adds up the whole tail, reads 5 to 10 % high from 20 MHz and 4 to 8 % from 10 MHz.
CHANNEL_ENV = "FOGRX_CHANNEL"
USER_F_LOW = 20e6           # Hz, the first point at or below this
USER_F_TOP = 5e9            # Hz, the last point at or above this: four times the bit rate
USER_TURNS = 0.25           # the largest phase step of S21 between two points, delay included, in turns
USER_DELAY_MAX = 80e-9      # s, pulse_peak_delay()'s record is 102.4 ns: the pulse and its tail must fit in it
USER_FIT_POINTS = 400       # log-spaced points over the file's band, from its interpolation
USER_GAP_POINTS = 20        # points between DC and the first point: they hold the fit from swinging there
USER_PAIRS = (12, 16, 8)    # starting pole pairs, each tried with each delay below
USER_BACK = (0.0, 0.1e-9, 0.2e-9, 0.4e-9)   # s, delays tried below the impulse's onset
USER_ONSET = 0.01           # the onset: the impulse's last point below this fraction of its peak before the peak
USER_PEAK_TOL = 0.03        # the pulse check's limits, the stripline's own too (tests/test_budget.py)
USER_TIME_TOL = 20e-12      # s
USER_PULSE_TOL = 0.05       # the whole pulse, fraction of its peak
CHECK_TC = 2e-9             # s, the check's TX pulse centre
CHECK_DT = 5e-12            # s, the check's step and comparison grid
CHECK_TAIL_UI = 16          # the check runs this far past the pulse's peak

_USER = {}


def _stop(path, why):
    raise SystemExit(f"channel {path}: {why}")


def read_touchstone(path):
    """The file's channel as one side of an uncoupled pair: a 2-port at 50 ohm on the file's frequencies (its
    mixed-mode SDD block at 100 ohm differential), and a few words on how it was read."""
    p = Path(path)
    if not p.is_file():
        _stop(path, "no such file")
    if not re.fullmatch(r"\.(s\d+p|ts)", p.suffix.lower()):
        _stop(path, "not a Touchstone file name: .s2p, .s4p or .ts")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            net = skrf.Network(str(p))
        n = net.nports
    except Exception as e:  # noqa: BLE001  (whatever skrf raises on a garbled file, said in one line)
        why = (str(e).strip().splitlines() or [""])[0][:120]
        _stop(path, f"not a readable Touchstone file ({type(e).__name__}{': ' + why if why else ''})")
    if n not in (2, 4):
        _stop(path, f"{n} ports: a channel is a 4-port (ports 1 and 3 in, 2 and 4 out) or a differential 2-port")
    f = net.f
    if len(f) < 20:
        _stop(path, f"{len(f)} frequency points: at least 20 are needed")
    if not np.all(np.isfinite(net.s)) or not np.all(np.isfinite(f)):
        _stop(path, "values that are not numbers")
    if np.any(np.diff(f) <= 0):
        _stop(path, "frequencies that do not rise from point to point")
    if f[0] > USER_F_LOW:
        _stop(path, f"starts at {f[0]/1e6:g} MHz: the fit needs a first point at or below {USER_F_LOW/1e6:g} MHz to "
                    "extrapolate DC from")
    if f[-1] < USER_F_TOP:
        _stop(path, f"ends at {f[-1]/1e9:g} GHz: the fit needs data up to {USER_F_TOP/1e9:g} GHz at least")
    if n == 4:
        how = "4-port, SDD of ports 1 and 3 in, 2 and 4 out"
        if not np.allclose(net.z0, Z0):
            how += f", renormalised from {np.real(net.z0[0, 0]):g} to {Z0:g} ohm a port"
            net.renormalize(Z0)
        order = [0, 2, 1, 3]                 # in p, in n, out p, out n: se2gmm pairs (0, 1) and (2, 3)
        mm = skrf.Network(frequency=net.frequency, s=net.s[:, order][:, :, order], z0=Z0)
        mm.se2gmm(p=2)
        sdd = mm.s[:, :2, :2]
    else:
        how = "differential 2-port"
        if not np.allclose(net.z0, 2 * Z0):
            how += f", renormalised from {np.real(net.z0[0, 0]):g} to {2 * Z0:g} ohm differential"
            net.renormalize(2 * Z0)
        sdd = net.s
    mag = np.abs(sdd[:, 1, 0])
    if mag.max() > 1.01:
        _stop(path, f"|SDD21| reaches {mag.max():.3f} at {f[np.argmax(mag)]/1e9:g} GHz: not a passive channel")
    if mag[0] < 0.1:
        _stop(path, f"|SDD21| is {20 * np.log10(max(mag[0], 1e-12)):.1f} dB at {f[0]/1e6:g} MHz: not a through "
                    "channel (a 4-port's ports 1 and 3 in, 2 and 4 out)")
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=sdd, z0=Z0), how


def _polar(f, s, tau, dc):
    """s(f) * exp(j 2 pi f tau) through a DC value dc: magnitude and unwrapped phase by PCHIP (callables)."""
    h = s * np.exp(2j * np.pi * f * tau)
    ph = np.unwrap(np.angle(h))
    ph -= 2 * np.pi * np.round(ph[0] / (2 * np.pi))
    fx = np.concatenate([[0.0], f])
    mag = PchipInterpolator(fx, np.concatenate([[abs(dc)], np.abs(h)]))
    phase = PchipInterpolator(fx, np.concatenate([[0.0 if dc >= 0 else np.pi], ph]))
    return lambda x: mag(x) * np.exp(1j * phase(x))


def _cart(f, s):
    """s(f) through its DC value Re s(f0): real and imaginary parts by PCHIP (a callable)."""
    fx = np.concatenate([[0.0], f])
    re = PchipInterpolator(fx, np.concatenate([[s[0].real], s.real]))
    im = PchipInterpolator(fx, np.concatenate([[0.0], s.imag]))
    return lambda x: re(x) + 1j * im(x)


class UserChannel:
    """A user's channel read from a Touchstone file, its data interpolated and its S21 fitted."""

    def __init__(self, path):
        self.path = Path(path).resolve()
        self.net, self.how = read_touchstone(path)
        self.sha = hashlib.sha256(self.path.read_bytes()).hexdigest()[:16]
        f = self.f = self.net.f
        s = self.net.s
        s21 = s[:, 1, 0]

        # estimate the mean group delay and refuse a step too coarse to follow the phase (a coarse step aliases the
        # phase, which makes the estimate low: the delay is at least this)
        self.tau_g = max(-np.polyfit(2 * np.pi * f, np.unwrap(np.angle(s21)), 1)[0], 0.0)
        if self.tau_g > USER_DELAY_MAX:
            _stop(path, f"a delay of {self.tau_g*1e9:.1f} ns: the budget's pulse records hold "
                        f"{USER_DELAY_MAX*1e9:g} ns at most")
        step = np.max(np.diff(f))
        if step * self.tau_g > USER_TURNS:
            _stop(path, f"a step of {step/1e6:g} MHz is too coarse for a delay of at least {self.tau_g*1e9:.2f} ns: "
                        f"at most {USER_TURNS/self.tau_g/1e6:.3g} MHz")

        # extrapolate DC linearly from the two lowest points' magnitudes, with the lowest point's sign
        h = s21 * np.exp(2j * np.pi * f * self.tau_g)
        m0 = abs(h[0]) - (abs(h[1]) - abs(h[0])) * f[0] / (f[1] - f[0])
        self.dc = float(np.clip(m0, 0.0, 1.0)) * (1.0 if np.cos(np.angle(h[0])) >= 0 else -1.0)
        self.h21 = _polar(f, s21, self.tau_g, self.dc)
        self.h12 = _polar(f, s[:, 0, 1], self.tau_g, self.dc)
        self.r11, self.r22 = _cart(f, s[:, 0, 0]), _cart(f, s[:, 1, 1])
        self.fit = self._fit()
        self.spice = None

    def s21_data(self, f):
        """The file's S21: interpolated within its band, DC extrapolated, zero above its last point."""
        f = np.abs(np.asarray(f, float))
        inb = f <= self.f[-1]
        out = np.zeros(f.shape, complex)
        out[inb] = self.h21(f[inb]) * np.exp(-2j * np.pi * f[inb] * self.tau_g)
        return out

    def network(self, f):
        """The differential two-port at f: the file's data within its band, the matched fit above it."""
        f = np.maximum(np.atleast_1d(np.asarray(f, float)), 1e3)
        s = np.zeros((len(f), 2, 2), complex)
        inb = f <= self.f[-1]
        rot = np.exp(-2j * np.pi * f[inb] * self.tau_g)
        s[inb, 1, 0], s[inb, 0, 1] = self.h21(f[inb]) * rot, self.h12(f[inb]) * rot
        s[inb, 0, 0], s[inb, 1, 1] = self.r11(f[inb]), self.r22(f[inb])
        s[~inb, 1, 0] = s[~inb, 0, 1] = self.fit_s21(f[~inb])
        return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z0)

    def fit_s21(self, f):
        """S21 of this channel's fit (what its SPICE model realises)."""
        delay, poles, x = self.fit
        f = np.maximum(np.abs(np.asarray(f, float)), 1e3)
        return _vf_basis(2j * np.pi * f.ravel(), poles) @ x * np.exp(-2j * np.pi * f.ravel() * delay)

    def reference(self):
        """The pulse check's reference, cached: the TX pulse (centred at CHECK_TC) through the FFT of the file's S21
        between 50 ohm ends, on a CHECK_DT grid to CHECK_TAIL_UI past its peak: (grid, pulse)."""
        if getattr(self, "_ref", None) is None:
            t_len = 102.4e-9
            while True:
                t, _, p = response(CHECK_DT, lambda f: self.s21_data(f) / 2, lambda x: tx_pulse(x, center=CHECK_TC),
                                   t_pre=0.0, t_len=t_len)
                t_stop = t[int(np.argmax(p))] + CHECK_TAIL_UI * UI
                if t_stop < t_len / 2:
                    break
                t_len *= 2
            self._ref = t[t < t_stop], p[t < t_stop], t_len
        return self._ref[:2]

    def fit_pulse(self, h_of_f):
        """The same pulse through h_of_f (a fit's S21) on the reference's grid."""
        tg, _ = self.reference()
        t, _, p = response(CHECK_DT, lambda f: h_of_f(f) / 2, lambda x: tx_pulse(x, center=CHECK_TC), t_pre=0.0,
                           t_len=self._ref[2])
        return p[:len(tg)]

    def onset(self):
        """Seconds to the start of the impulse response: the last point below USER_ONSET of its peak before the
        peak, the spectrum to the file's last point under a Hann taper (conservative: the taper spreads it early)."""
        n = 1 << 15
        fu = np.linspace(0.0, self.f[-1], n + 1)
        hu = self.h21(fu) * np.cos(np.pi * fu / (2 * self.f[-1])) ** 2
        imp = np.fft.fftshift(np.fft.irfft(hu, 2 * n))
        t = (np.arange(2 * n) - n) / (2 * self.f[-1])
        k = int(np.argmax(imp))
        below = np.nonzero(imp[:k] < USER_ONSET * imp[k])[0]
        return self.tau_g + (t[below[-1]] if len(below) else t[0])

    def _fit(self):
        """The project's vector fit of S21 with a delay taken out, over the file's band and the gap below its first
        point (both from the interpolation): of USER_PAIRS x USER_BACK, the one whose pulse comes closest to the
        reference's (the pulse check's own figure) among the fits stable, passive and nowhere higher than the data."""
        f = self.f
        band = np.geomspace(f[0], f[-1], USER_FIT_POINTS)
        fg = np.concatenate([[1e3], np.geomspace(f[0] / 1e3, f[0], USER_GAP_POINTS, endpoint=False), band])
        inb = fg >= f[0]
        _, p_ref = self.reference()
        peak_ref = np.max(p_ref)
        s = 2j * np.pi * fg
        h_g = self.h21(fg)
        top = max(np.max(np.abs(h_g)), abs(self.dc))
        fd = np.concatenate([[0.0], np.logspace(3, 11, 2000)])
        t_on = self.onset()
        best = None
        for pairs in USER_PAIRS:
            p0 = -2 * np.pi * np.logspace(math.log10(f[0] / 10), math.log10(f[-1]), pairs) * (0.01 - 1j)
            for back in USER_BACK:
                tau = max(t_on - back, 0.0)
                h = h_g * np.exp(s * (tau - self.tau_g))
                poles, x = vector_fit(s, h, p0)
                if np.any(poles.real >= 0):
                    continue
                peak = np.max(np.abs(_vf_basis(2j * np.pi * np.maximum(fd, 1e3), poles) @ x))
                if peak >= 1 or peak > top + 0.01:
                    continue

                def h_fit(ff, poles=poles, x=x, tau=tau):
                    ff = np.maximum(np.abs(np.asarray(ff, float)), 1e3)
                    return _vf_basis(2j * np.pi * ff, poles) @ x * np.exp(-2j * np.pi * ff * tau)
                miss = np.max(np.abs(self.fit_pulse(h_fit) - p_ref)) / peak_ref
                if best is None or miss < best[0]:
                    err = np.max(np.abs(_vf_basis(s[inb], poles) @ x - h[inb]))
                    best = (miss, err, tau, poles, x, pairs)
        if best is None:
            _stop(self.path, f"no fit of {', '.join(map(str, USER_PAIRS))} pole pairs came out stable and passive")
        self.fit_miss, self.fit_err, tau, poles, x, self.fit_pairs = best
        return tau, poles, x

    def header(self, check=None):
        """The generated file's comment lines."""
        delay, poles, x = self.fit
        n_st = sum(1 if p.imag == 0 else 2 for p in poles)
        top = np.max(np.abs(self.fit_s21(np.concatenate([[0.0], np.logspace(3, 11, 2000)]))))
        d0 = 20 * np.log10(np.abs(self.network(F_NYQ).s[0]))
        L = [f"* GENERATED by model/budget.py (FOGRX_CHANNEL, make CHANNEL=FILE) from {self.path} (sha256 "
             f"{self.sha}...): a fit of its S21; do not edit.",
             "* fogrx_channel: a user's channel, pads excluded. inp/inn at the TX end, outp/outn at the RX end;",
             "* each side a 50 ohm line to the ground return (node 0), 100 ohm differential.",
             f"* File: {self.how}; {len(self.f)} points, {self.f[0]/1e6:g} MHz to {self.f[-1]/1e9:g} GHz; "
             f"|SDD21| at 625 MHz {20*np.log10(abs(self.s21_data(F_NYQ))):.2f} dB; DC extrapolated, "
             f"S21(0) = {self.dc:.4f}.",
             f"* Model of one side: S21(s) = H(s)*exp(-s*{delay*1e9:.4g} ns); H a vector fit (model/budget.py) of "
             f"{len(poles)} stable poles ({n_st} states) from {self.fit_pairs} starting pairs,",
             f"* max |fit - S21| = {self.fit_err:.1e} over the file's band, max |S21 fit| = {top:.4f}: passive.",
             "* In: 50 ohm to ground (V(in) is the incident wave from a 50 ohm source). Out: a 50 ohm Thevenin source",
             "* of 2*H*V(in) behind a lossless 50 ohm T line (rel=10) of the removed delay, so V(out) = S21*V(in).",
             f"* Left out: reflections (S11 = S22 = 0 here). The file's |SDD11|, |SDD22| at 625 MHz {d0[0, 0]:.1f}, "
             f"{d0[1, 1]:.1f} dB."]
        if check:
            L.append(f"* Pulse check (ngspice, 50 ohm ends, no pads) against the FFT of the file's S21: peak "
                     f"{check['peak_pct']:+.2f} %, peak time {check['time_ps']:+.1f} ps, whole pulse within "
                     f"{check['pulse_pct']:.2f} % of the peak (limits {USER_PEAK_TOL*100:g} %, "
                     f"{USER_TIME_TOL*1e12:g} ps, {USER_PULSE_TOL*100:g} %).")
        return L

    def text(self, check=None):
        return "\n".join(self.header(check) + [""] + _spice_subckt(*self.fit)) + "\n"


def user_channel():
    """The user's channel named by FOGRX_CHANNEL (read and fitted once a process), or None for the stripline."""
    path = os.environ.get(CHANNEL_ENV)
    if not path:
        return None
    if path not in _USER:
        if os.environ.get("SIGNOFF_DIR"):
            raise SystemExit(f"channel {path}: {CHANNEL_ENV} is set under signoff, which runs the specification's "
                             "channel only")
        try:
            _USER[path] = UserChannel(path)
        except (ArithmeticError, ValueError, np.linalg.LinAlgError) as e:
            why = (str(e).strip().splitlines() or [""])[0][:120]
            _stop(path, f"could not be interpolated and fitted ({type(e).__name__}{': ' + why if why else ''})")
    return _USER[path]


def pulse_check(spice_path, wd, user):
    """The SPICE channel's pulse (ngspice, 50 ohm source and load a side, no pads) against the FFT of the file's S21
    (zero above its last point): peak and its time, and the whole pulse's largest difference over its peak."""
    sys.path.insert(0, str(ROOT / "benches"))
    import spice
    tg, p_ff = user.reference()
    t_stop = tg[-1] + CHECK_DT
    t1, t2, e = CHECK_TC - UI / 2, CHECK_TC + UI / 2, T_EDGE / 2
    a = V_OC_PP / 4

    def pwl(v):
        return f"pwl(0 0 {t1-e:.6g} 0 {t1+e:.6g} {v:.6g} {t2-e:.6g} {v:.6g} {t2+e:.6g} 0)"
    deck = "\n".join([
        "* fogrx user channel: pulse check, 50 ohm source and load a side, differential drive",
        f".include {spice_path}",
        f"Vp sp 0 {pwl(a)}", f"Vn sn 0 {pwl(-a)}", "Rsp sp inp 50", "Rsn sn inn 50",
        "X1 inp inn outp outn fogrx_channel", "Rlp outp 0 50", "Rln outn 0 50",
        ".control", "set num_threads=1",
        f"tran {CHECK_DT:.3g} {t_stop:.6g} 0 {CHECK_DT:.3g}", "write channel_check.raw v(outp) v(outn)",
        ".endc", ".end"]) + "\n"
    spice.run(deck, wd, "channel_check")
    raw = spice.read_raw(Path(wd) / "channel_check.raw")
    p_sp = np.interp(tg, raw["time"], raw["v(outp)"] - raw["v(outn)"])
    tp_s, vp_s = _peak(tg, p_sp)
    tp_r, vp_r = _peak(tg, p_ff)
    return {"peak_pct": (vp_s / vp_r - 1) * 100, "time_ps": (tp_s - tp_r) * 1e12,
            "pulse_pct": np.max(np.abs(p_sp - p_ff)) / vp_r * 100}


def channel_spice(wd):
    """The SPICE channel a deck includes: model/channel.spice, or with FOGRX_CHANNEL the user's fit written into
    wd (channel_fit.spice), its pulse checked in ngspice the first time in a process."""
    user = user_channel()
    if user is None:
        return SPICE
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    path = wd / "channel_fit.spice"
    if user.spice is None:
        path.write_text(user.text())
        c = pulse_check(path, wd, user)
        if abs(c["peak_pct"]) > USER_PEAK_TOL * 100 or abs(c["time_ps"]) > USER_TIME_TOL * 1e12 \
                or c["pulse_pct"] > USER_PULSE_TOL * 100:
            _stop(user.path, f"the fitted model's pulse misses the FFT of the file's S21: peak {c['peak_pct']:+.2f} %, "
                             f"{c['time_ps']:+.1f} ps, whole pulse {c['pulse_pct']:.2f} % of the peak (limits "
                             f"{USER_PEAK_TOL*100:g} %, {USER_TIME_TOL*1e12:g} ps, {USER_PULSE_TOL*100:g} %)")
        user.check = c
        user.spice = user.text(c)
        print(f"# channel: {user.path.name} ({user.how}), {len(user.fit[1])} poles, delay {user.fit[0]*1e9:.4g} ns, "
              f"max |fit - S21| {user.fit_err:.1e}; pulse check: peak {c['peak_pct']:+.2f} %, {c['time_ps']:+.1f} ps, "
              f"whole pulse {c['pulse_pct']:.2f} % of the peak", file=sys.stderr, flush=True)
    path.write_text(user.spice)
    return path


def plot(path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(1e6, 3e9, 600)
    db = 20 * np.log10(np.abs(s21(f)))
    l625 = float(loss_db(F_NYQ))
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(f / 1e9, db, lw=1.5, label="|S21|, channel (pads excluded)")
    ax.plot(f / 1e9, 20 * np.log10(2 * np.abs(h_bench(f))), lw=1, ls="--",
            label="with 200 fF pads at each end")
    ax.plot([F_NYQ / 1e9], [-l625], "o", color="C3")
    ax.annotate(f"625 MHz: -{l625:.2f} dB", (F_NYQ / 1e9, -l625), xytext=(0.9, -8),
                arrowprops=dict(arrowstyle="->"))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("insertion gain (dB)")
    ax.set_title(f"fogrx channel: {2*LC_LEN+BP_LEN:.2f} m FR-4 stripline, 2 connectors")
    ax.grid(True, alpha=0.4)
    ax.set_xlim(0, 3)
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--bench", action="store_true", help="the signoff bench: figures, non-zero exit on failure")
    ap.add_argument("--write", action="store_true", help="regenerate model/channel.spice (vector fit)")
    ap.add_argument("--write-ladder", action="store_true", help="regenerate model/channel_ladder.spice (RLGC ladder)")
    ap.add_argument("--plot", action="store_true", help="regenerate docs/plots/channel_loss.png")
    a = ap.parse_args(argv)
    if os.environ.get(CHANNEL_ENV) and (a.write or a.write_ladder or a.plot):
        raise SystemExit(f"channel {os.environ[CHANNEL_ENV]}: --write, --write-ladder and --plot regenerate the "
                         f"stripline's committed files: unset {CHANNEL_ENV}")
    if user_channel() is not None:
        path = channel_spice(ROOT / "build" / "budget")
        print(f"# channel model: {path}")
        for k, v in user_channel().check.items():
            print(f"channel_check_{k} = {v:.4g}")
    if a.write:
        print(f"wrote {write_spice()}")
    if a.write_ladder:
        print(f"wrote {write_ladder()}")
    if a.plot:
        print(f"wrote {plot()}")
    if (a.write or a.write_ladder or a.plot) and not a.bench:
        return 0
    figs = figures()
    for k, v in figs.items():
        if not np.isfinite(v):
            print(f"budget: {k} is not finite", file=sys.stderr)
            return 1
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
