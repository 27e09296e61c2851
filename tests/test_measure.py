"""Known-answer tests of benches/measure.py: PRBS7, word order, alignment, eye, latency, boost, energy.

Run: python3 -m pytest -q tests/test_measure.py
"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as m  # noqa: E402

UI = 800e-12
CASES = Path(__file__).resolve().parent / "cases"


# ---- PRBS7 ------------------------------------------------------------------------------------------------------
def test_prbs7_recurrence_period_and_balance():
    b = m.prbs7(254 + 7)
    # b[k] = b[k-6] xor b[k-7] with b[-7..-1] = 1 (seed 0x7F)
    ext = np.concatenate([np.ones(7, dtype=np.uint8), b])
    assert all(ext[k] == ext[k - 6] ^ ext[k - 7] for k in range(7, len(ext)))
    assert np.array_equal(b[:127], b[127:254])                   # period 127
    assert int(b[:127].sum()) == 64                              # m-sequence: 64 ones, 63 zeros
    assert all(not np.array_equal(b[:127], np.roll(b[:127], s)) for s in range(1, 127))


def test_prbs7_first_bits_from_seed():
    # worked by hand from the register: s = 1111111 -> b = s6^s5 = 0 six times, then 1 ...
    assert m.prbs7(14).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    with pytest.raises(ValueError):
        m.prbs7(5, seed=0)


def test_prbs7_matches_saved_case():
    ref = np.load(CASES / "prbs7_127.npy")
    assert np.array_equal(m.prbs7(127), ref)


# ---- word order -------------------------------------------------------------------------------------------------
def test_word_bits_order():
    # d[0] oldest: the int 0b0000000011 has d[0] = d[1] = 1, so the stream starts 1, 1, 0 ...
    assert m.word_bits([0b0000000011]).tolist() == [1, 1] + [0] * 8
    assert m.word_bits([0b1000000000, 1]).tolist() == [0] * 9 + [1] + [1] + [0] * 9
    assert m.word_bits([[1, 0, 0, 0, 0, 0, 0, 0, 0, 1]]).tolist() == [1] + [0] * 8 + [1]
    bits = m.prbs7(40)
    words = [sum(int(bits[10 * w + i]) << i for i in range(10)) for w in range(4)]
    assert np.array_equal(m.word_bits(words), bits)
    with pytest.raises(ValueError):
        m.word_bits([1024])


# ---- alignment --------------------------------------------------------------------------------------------------
TX = m.prbs7(127 + 40 + 60)


def test_align_clean():
    rx = TX[23:23 + 127]
    assert m.align(rx, TX, 40) == (23, 127, 0)


def test_align_all_zeros_counts_the_ones():
    a = m.align(np.zeros(127, dtype=int), TX, 40)
    assert a.compared == 127
    assert a.errors == int(TX[a.shift:a.shift + 127].sum()) == 64


def test_align_all_ones_counts_the_zeros():
    a = m.align(np.ones(127, dtype=int), TX, 40)
    assert a.errors == 127 - int(TX[a.shift:a.shift + 127].sum()) == 63


def test_align_deleted_bit_gives_a_burst():
    rx = np.concatenate([TX[10:70], TX[71:71 + 67]])            # bit 70 lost: the rest arrives one bit early
    a = m.align(rx, TX, 40)
    assert a.shift in (10, 11)
    assert a.errors >= 20                                       # about half of the bits on the wrong side
    assert a.errors == int(np.sum(rx != TX[a.shift:a.shift + 127]))


def test_align_repeated_bit_gives_a_burst():
    rx = np.concatenate([TX[10:70], TX[69:69 + 67]])            # bit 69 twice
    a = m.align(rx, TX, 40)
    assert a.errors >= 20


def test_align_inverted_data_every_bit_wrong():
    rx = 1 - TX[17:17 + 127]
    a = m.align(rx, TX, 40)
    assert a.shift == 17
    assert a.errors == a.compared == 127


def test_align_one_flipped_bit():
    rx = TX[5:5 + 127].copy()
    rx[50] ^= 1
    assert m.align(rx, TX, 40) == (5, 127, 1)


def test_align_wide_search_with_errors_ignores_short_tails():
    tx = m.prbs7(127 * 3)
    rx = tx[67:67 + 150].copy()                         # tx[321:381] is the same 60 bits as rx[:60] (period 127)
    rx[[70, 80, 81, 100, 140]] ^= 1                     # five errors, all after bit 60
    a = m.align(rx, tx, len(tx) - 1)                    # shifts up to the end of tx, as the lane searches
    # a 60-bit tail window at shift 321 is error-free, but it may not hide the errors of the full window
    assert a.shift % 127 == 67 and a.compared == 150 and a.errors == 5


def test_align_counts_only_compared_bits():
    rx = TX[30:30 + 127]
    a = m.align(rx, TX[:140], 40)          # tx too short to compare all of rx at shift 30
    assert a == (30, 110, 0)


# ---- eye --------------------------------------------------------------------------------------------------------
def nrz(bits, amp, isi, t_rise, t0=2e-9, dt=UI / 200, ui=UI):
    """Differential NRZ: level of bit k = amp*a_k + isi*a_(k-1) (a = +-1), linear transitions of t_rise (0-100 %)
    centred on the bit boundaries. Known eye: height 2*(amp - isi) in the flat part; ones stay above 0 from
    t_rise*isi/(2*amp) after the slot start to its end, so width = 1 - (t_rise/ui)*isi/(2*amp) UI."""
    a = 2 * np.asarray(bits, float) - 1
    lev = amp * a + isi * np.concatenate([[-1.0], a[:-1]])
    t = np.arange(0, t0 + (len(bits) + 2) * ui, dt)
    tb = [t0 - ui]
    vb = [-amp - isi]                                   # a run of zeros before bit 0
    for k in range(len(bits)):
        tb += [t0 + k * ui - t_rise / 2, t0 + k * ui + t_rise / 2]
        vb += [vb[-1], lev[k]]
    tb += [t0 + len(bits) * ui + ui]
    vb += [lev[-1]]
    return t, np.interp(t, tb, vb)


def test_eye_known_height_and_width():
    bits = m.prbs7(127)
    amp, isi, tr = 0.2, 0.08, 0.8 * UI
    t, v = nrz(bits, amp, isi, tr)
    e = m.eye(t, v, 2e-9, UI, bits, phases=64)
    assert e.height == pytest.approx(2 * (amp - isi), abs=1e-6)            # 240 mV
    assert e.width == pytest.approx(1 - (tr / UI) * isi / (2 * amp), abs=1.5 / 64)  # 0.84 UI, grid 1/64
    assert abs(e.phase - UI / 2) <= UI / 64                                 # flat top: its middle


def test_eye_clean_is_full_width():
    bits = m.prbs7(127)
    t, v = nrz(bits, 0.3, 0.0, 0.2 * UI)
    e = m.eye(t, v, 2e-9, UI, bits)
    assert e.height == pytest.approx(0.6, abs=1e-6)
    assert e.width >= 1 - 1.5 / 64


def test_eye_closed_is_negative_and_zero_width():
    bits = m.prbs7(127)
    # labels opposite to the data: at every phase the lowest "one" is a settled zero (-amp) and the highest
    # "zero" a settled one (+amp), so the opening is -2*amp at every phase.
    t, v = nrz(bits, 0.2, 0.0, 0.3 * UI)
    e = m.eye(t, v, 2e-9, UI, 1 - bits)
    assert e.height == pytest.approx(-0.4, abs=1e-6)
    assert e.width == 0.0
    # ISI larger than the main cursor: the level of a one after a zero is amp - isi < 0; closed at every phase
    t, v = nrz(bits, 0.1, 0.15, 0.5 * UI)
    e = m.eye(t, v, 2e-9, UI, bits)
    assert e.height < 0 and e.width == 0.0


def test_eye_search_finds_the_delay():
    bits = m.prbs7(127)
    t, v = nrz(bits, 0.2, 0.05, 0.4 * UI, t0=3.7e-9)
    delays = np.arange(0, 6e-9, UI / 4)
    e = m.eye_search(t, v, 0.5e-9, UI, bits, delays)
    assert e.height == pytest.approx(0.3, abs=1e-6)
    assert abs((e.t0 + e.phase) - (3.7e-9 + UI / 2)) < UI / 2   # the fold lands on the right bits


def test_eye_needs_both_labels():
    t, v = nrz(np.ones(20, dtype=int), 0.2, 0.0, 0.2 * UI)
    with pytest.raises(ValueError):
        m.eye(t, v, 2e-9, UI, np.ones(20, dtype=int))


# ---- latency ----------------------------------------------------------------------------------------------------
def test_latency_of_a_delayed_step():
    vdd, td, tr = 1.8, 9.3e-9, 60e-12
    t = np.arange(0, 20e-9, 3.7e-12)
    v = vdd * np.clip((t - td) / tr + 0.5, 0, 1)      # crosses vdd/2 at td exactly
    t_c = 1.25e-9
    assert m.latency(t, v, t_c, vdd / 2) == pytest.approx(td - t_c, abs=1e-13)
    assert m.latency(t, v, t_c, vdd / 2, ui=UI) == pytest.approx((td - t_c) / UI, abs=1e-3)


def test_latency_takes_the_last_output_and_ignores_quiet_ones():
    vdd = 1.8
    t = np.arange(0, 20e-9, 5e-12)
    q0 = vdd * np.clip((t - 9.0e-9) / 50e-12 + 0.5, 0, 1)
    q1 = vdd * (1 - np.clip((t - 9.2e-9) / 50e-12 + 0.5, 0, 1))    # falls later
    q2 = np.full_like(t, vdd)                                           # unchanged bit: already valid
    assert m.latency(t, [q0, q1, q2], 1e-9, vdd / 2) == pytest.approx(8.2e-9, abs=1e-13)
    assert m.latency(t, [q0, q1], 1e-9, vdd / 2, t_from=9.1e-9) == pytest.approx(8.2e-9, abs=1e-13)
    with pytest.raises(ValueError):
        m.latency(t, [q2], 1e-9, vdd / 2)


# ---- boost ------------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("fz,fp", [(130e6, 1.25e9), (400e6, 2e9), (50e6, 900e6)])
def test_boost_of_one_zero_one_pole(fz, fp):
    f = np.logspace(3, 10, 351)                   # 625 MHz falls between points
    h = 0.7 * (1 + 1j * f / fz) / (1 + 1j * f / fp)
    f0 = 625e6
    known = 10 * np.log10((1 + (f0 / fz) ** 2) / (1 + (f0 / fp) ** 2))
    assert m.boost_db(f, h) == pytest.approx(known, abs=0.02)


def test_boost_flat_is_zero_and_rejects_short_sweep():
    f = np.logspace(6, 9, 31)
    assert m.boost_db(f, np.full(31, 0.5)) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        m.boost_db(np.logspace(6, 8, 21), np.ones(21))


# ---- energy -----------------------------------------------------------------------------------------------------
def test_energy_constant_current():
    t = np.linspace(0, 200e-9, 4001)
    i = np.full_like(t, 18.4e-3)
    assert m.energy_pj_per_bit(t, i, 1.8, 50e-9, 150e-9) == pytest.approx(18.4e-3 * 1.8 / 1.25e9 * 1e12, rel=1e-9)


def test_energy_uneven_steps():
    # 10 mA, plus 20 mA for 1 ns (linear 0.1 ns edges, sampled at the corners) on an uneven time axis.
    t = np.sort(np.concatenate([np.linspace(0, 8e-9, 17), [2e-9, 2.1e-9, 3.0e-9, 3.1e-9],
                                np.linspace(2.2e-9, 2.9e-9, 3)]))
    t = np.unique(t)
    i = 10e-3 + np.interp(t, [0, 2e-9, 2.1e-9, 3.0e-9, 3.1e-9, 8e-9], [0, 0, 20e-3, 20e-3, 0, 0])
    charge = 10e-3 * 8e-9 + 20e-3 * 1e-9                # trapezoid: (0.9 ns + 1.1 ns) / 2 x 20 mA
    mean = charge / 8e-9
    assert m.energy_pj_per_bit(t, i, 1.8, 0, 8e-9) == pytest.approx(mean * 1.8 / 1.25e9 * 1e12, rel=1e-9)
    with pytest.raises(ValueError):
        m.energy_pj_per_bit(t, -i, 1.8, 0, 8e-9)
