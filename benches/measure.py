"""fogrx measurements: PRBS7 and its alignment, the eye, latency, boost and energy per bit (numpy only).

Every figure a lane, eq or budget bench prints is computed here, from waveforms or arrays the bench hands over, and
each function states its equation. A function that cannot measure raises ValueError; it never returns a default.
Known-answer tests: tests/test_measure.py.

Conventions: times in seconds, voltages in volts, bits as 0/1 integer arrays in time order (oldest first).
"""
from typing import NamedTuple

import numpy as np

UI = 800e-12
WORD = 10


# ---- PRBS -------------------------------------------------------------------------------------------------------
def prbs7(n, seed=0x7F):
    """x^7 + x^6 + 1 PRBS (period 127): b[k] = b[k-6] xor b[k-7], the seed holding b[-7..-1] (bit 6 = b[-7]).
    As a shift register s (7 bits): b = s[6] xor s[5]; s = (s << 1 | b) & 0x7F; output b."""
    s = int(seed) & 0x7F
    if s == 0:
        raise ValueError("prbs7: the all-zero seed locks the register")
    out = np.empty(int(n), dtype=np.uint8)
    for k in range(int(n)):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out[k] = b
    return out


def word_bits(words):
    """Bit stream of a list of 10-bit words, in time order. A word is either an int whose bit i is d[i], or a
    sequence of 10 bits d[0..9]; d[0] is the oldest bit received, d[9] the newest (fogrx cell interfaces). So the
    stream is d[0], d[1], ..., d[9] of the first word, then of the next."""
    out = []
    for w in words:
        if isinstance(w, (int, np.integer)):
            if not 0 <= int(w) < 1 << WORD:
                raise ValueError(f"word_bits: {w} is not a 10-bit word")
            out.extend((int(w) >> i) & 1 for i in range(WORD))
        else:
            d = [int(x) for x in w]
            if len(d) != WORD or any(x not in (0, 1) for x in d):
                raise ValueError(f"word_bits: {w!r} is not 10 bits d[0..9]")
            out.extend(d)
    return np.array(out, dtype=np.uint8)


class Alignment(NamedTuple):
    shift: int       # rx[i] is compared with tx[i + shift]
    compared: int    # bits compared
    errors: int      # rx[i] != tx[i + shift] over the compared bits


def align(rx_bits, tx_bits, max_shift):
    """Align the received bits to the transmitted sequence and count errors over the compared bits only.

    rx[i] is compared with tx[i + s] for s = 0..max_shift, over i < n(s) = min(len(rx), len(tx) - s) (give tx at
    least len(rx) + max_shift bits so every shift compares all of rx); shifts with n(s) < min(len(rx), len(tx))/2
    are not tried, so a short tail of tx cannot match by chance. The shift is the one whose transitions agree best,
    s* = argmin_s sum_i [ (rx[i] xor rx[i+1]) != (tx[i+s] xor tx[i+s+1]) ], smallest s on a tie: transitions do not
    depend on polarity, so the search covers shifts only, never inversion, and inverted data is aligned where it
    belongs and counts every compared bit as an error. errors = sum_i [rx[i] != tx[i + s*]]. A stuck lane (all
    zeros or all ones) counts the ones or zeros of the compared window; a slipped bit counts the burst after it."""
    rx = np.asarray(rx_bits, dtype=np.int64).ravel()
    tx = np.asarray(tx_bits, dtype=np.int64).ravel()
    if np.any((rx != 0) & (rx != 1)) or np.any((tx != 0) & (tx != 1)):
        raise ValueError("align: bits must be 0 or 1")
    if len(rx) < 2 or max_shift < 0:
        raise ValueError("align: need at least 2 received bits and max_shift >= 0")
    best = None
    n_min = max(2, (min(len(rx), len(tx)) + 1) // 2)     # a shift must compare at least half of what it could
    for s in range(int(max_shift) + 1):
        n = min(len(rx), len(tx) - s)
        if n < n_min:
            break
        r, x = rx[:n], tx[s:s + n]
        mism = int(np.sum((r[1:] ^ r[:-1]) != (x[1:] ^ x[:-1])))
        key = (mism / (n - 1), -n, s)
        if best is None or key < best[0]:
            best = (key, s, n)
    if best is None:
        raise ValueError("align: transmitted sequence too short for any shift")
    # ranking: mismatch rate, then more bits compared, then the smaller shift
    _, s, n = best
    return Alignment(s, n, int(np.sum(rx[:n] != tx[s:s + n])))


# ---- eye --------------------------------------------------------------------------------------------------------
class Eye(NamedTuple):
    height: float    # V: max over phases of (lowest one - highest zero); negative if closed
    width: float     # UI: contiguous phases around the best with lowest one > 0 > highest zero
    phase: float     # s: best phase, from the start of the bit slot (t0 + k*ui)
    t0: float        # s: the fold origin used


def _fold(t, v, starts, offsets):
    """v at starts[k] + offsets[j]: array (bits, phases), linear interpolation."""
    tt = starts[:, None] + offsets[None, :]
    return np.interp(tt, t, v)


def eye(t, v, t0, ui, labels, phases=64):
    """Fold v(t) on the transmit clock: bit k occupies [t0 + k*ui, t0 + (k+1)*ui) and carries labels[k] (0/1).
    For phase x_j = j*ui/phases (j = 0..phases-1):  one_min(x) = min over ones of v(t0 + k*ui + x),
    zero_max(x) = max over zeros;  height = max_x (one_min - zero_max), at the best phase x*.
    The width refolds over one UI centred on x*: y_j = x* + (j - phases/2)*ui/phases, and counts the contiguous run
    of y_j around j = phases/2 where one_min > 0 > zero_max (0 V threshold, differential signal): width = run/phases
    UI (0 when the centre itself fails). Bits whose fold window leaves [t[0], t[-1]] are not used."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    lab = np.asarray(labels).astype(int).ravel()
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("eye: t and v must be equal 1-D arrays")
    k = np.arange(len(lab))
    starts = t0 + k * ui
    use = (starts - ui >= t[0]) & (starts + 2 * ui <= t[-1])
    if not use.any():
        raise ValueError("eye: no bit lies inside the waveform")
    starts, lab = starts[use], lab[use]
    ones, zeros = lab == 1, lab == 0
    if not ones.any() or not zeros.any():
        raise ValueError("eye: needs both ones and zeros among the folded bits")
    x = np.arange(phases) * ui / phases
    s = _fold(t, v, starts, x)
    opening = s[ones].min(axis=0) - s[zeros].max(axis=0)
    top = np.nonzero(opening >= opening.max() - 1e-9)[0]    # phases tied at the top (a flat eye)
    brk = np.nonzero(np.diff(top) > 1)[0]
    run = top[:brk[0] + 1] if len(brk) else top              # the first contiguous run of them
    jb = int(run[len(run) // 2])                             # and its middle phase
    xb = x[jb]
    y = xb + (np.arange(phases) - phases // 2) * ui / phases
    s2 = _fold(t, v, starts, y)
    ok = (s2[ones].min(axis=0) > 0) & (s2[zeros].max(axis=0) < 0)
    c = phases // 2
    if not ok[c]:
        width = 0.0
    else:
        lo = c
        while lo > 0 and ok[lo - 1]:
            lo -= 1
        hi = c
        while hi < phases - 1 and ok[hi + 1]:
            hi += 1
        width = (hi - lo + 1) / phases
    return Eye(float(opening[jb]), float(width), float(xb), float(t0))


def eye_search(t, v, t_launch, ui, labels, delays, phases=64):
    """The eye folded at t0 = t_launch + d for each d in delays; returns the Eye of greatest height (earliest d on a
    tie). t_launch is when bit 0 leaves the transmitter; d covers the channel and circuit delay."""
    best = None
    for d in delays:
        e = eye(t, v, t_launch + d, ui, labels, phases)
        if best is None or e.height > best.height:
            best = e
    if best is None:
        raise ValueError("eye_search: no delay given")
    return best


# ---- latency ----------------------------------------------------------------------------------------------------
def crossing(t, v, level, t_from=None, edge="any"):
    """First time at or after t_from where v crosses level (edge 'rise', 'fall' or 'any'), linearly interpolated
    between samples: t_c = t[i] + (level - v[i]) * (t[i+1] - t[i]) / (v[i+1] - v[i]). None if it never crosses."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    i0 = 0 if t_from is None else int(np.searchsorted(t, t_from))
    a, b = v[i0:-1], v[i0 + 1:]
    if edge == "rise":
        hit = (a < 0) & (b >= 0)
    elif edge == "fall":
        hit = (a > 0) & (b <= 0)
    else:
        hit = ((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0))
    idx = np.nonzero(hit)[0]
    if len(idx) == 0:
        return None
    i = i0 + int(idx[0])
    return float(t[i] + (0 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def latency(t, outputs, t_bit_center, level, t_from=None, ui=None):
    """Latency from the first bit's centre at the pad to when its word is valid:
        latency = max over the word's outputs that change of (first crossing of level after t_from) - t_bit_center
    t_bit_center = transmit time of the bit's centre + the channel's pulse-peak delay (model/budget.py);
    level = vdd/2 for CMOS outputs; t_from (default t_bit_center) opens the search, e.g. at the load edge.
    outputs: one waveform or a list of them on the time axis t. Seconds, or UI when ui is given. Raises if no
    output crosses."""
    outs = [outputs] if np.ndim(outputs) == 1 else list(outputs)
    start = t_bit_center if t_from is None else t_from
    tc = [crossing(t, o, level, start) for o in outs]
    tc = [x for x in tc if x is not None]
    if not tc:
        raise ValueError("latency: no output crosses the level after t_from")
    lat = max(tc) - t_bit_center
    return lat / ui if ui else lat


# ---- boost ------------------------------------------------------------------------------------------------------
def boost_db(f, H, f0=625e6):
    """Boost = 20*log10(|H(f0)| / |H(f->0)|): |H(f0)| interpolated linearly in log f between the neighbouring
    points, |H(f->0)| the value at the lowest frequency given (the ac sweep should start well below the zero)."""
    f = np.asarray(f, float).ravel()
    mag = np.abs(np.asarray(H)).ravel()
    if f.shape != mag.shape or len(f) < 2:
        raise ValueError("boost_db: f and H must be equal 1-D arrays")
    o = np.argsort(f)
    f, mag = f[o], mag[o]
    if not f[0] < f0 <= f[-1] or f[0] <= 0:
        raise ValueError("boost_db: f0 outside the sweep")
    if np.any(mag <= 0):
        raise ValueError("boost_db: |H| must be positive")
    h0 = np.interp(np.log(f0), np.log(f), np.log(mag))
    return float(20 * (h0 - np.log(mag[0])) / np.log(10))


# ---- energy -----------------------------------------------------------------------------------------------------
def energy_pj_per_bit(t, i_vdd, vdd, t_start, t_stop, rate=1.25e9):
    """E = mean(i_vdd over [t_start, t_stop]) * vdd / rate, in pJ/bit. i_vdd is the current drawn from the supply
    (positive; pass -i(Vdd) from ngspice), iref included; the mean is the trapezoidal integral over the window
    (both ends interpolated, so uneven time steps weigh right) divided by its length."""
    t = np.asarray(t, float)
    i = np.asarray(i_vdd, float)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError("energy_pj_per_bit: window outside the waveform")
    inner = (t > t_start) & (t < t_stop)
    tt = np.concatenate([[t_start], t[inner], [t_stop]])
    ii = np.concatenate([[np.interp(t_start, t, i)], i[inner], [np.interp(t_stop, t, i)]])
    mean = float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2 / (t_stop - t_start))
    if mean <= 0:
        raise ValueError("energy_pj_per_bit: mean supply current not positive (sign of i(Vdd)?)")
    return mean * vdd / rate * 1e12
