"""Checks of model/budget.py and of its generated model/channel.spice (vector fit, what the lane includes) and
model/channel_ladder.spice (RLGC ladder, the slow reference).

- channel_loss_db at 625 MHz lies in 14.0..14.5 dB; the bench prints the same figure.
- model/channel.spice and model/channel_ladder.spice are what `python3 model/budget.py --write` and
  `--write-ladder` make now (generated and committed together).
- The vector fit is stable, passive (|S21| < 1 from DC to 100 GHz) and within 1e-4 of S21 from DC to 20 GHz.
- The pulse check: ngspice (one thread) runs model/channel.spice between a 50 ohm source and a 50 ohm load
  (per side, differential drive); its ac |S21| (and the ladder's) and its 1-UI pulse response must agree with the
  scikit-rf S21:
  |S21| within 0.2 dB at 625 MHz (and 1 dB up to 2.5 GHz), pulse peak within 3 % and peak time within 20 ps of the
  response computed by FFT from S21; with 200 fF pads at each end its peak delay matches pulse_peak_delay()
  within 20 ps.

Run: python3 -m pytest -q tests/test_budget.py
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import budget  # noqa: E402
import spice  # noqa: E402

T_C = 2e-9          # s, centre of the TX pulse in the transient
T_STOP = 20e-9      # s, after the peak (about 11.8 ns) and most of its tail
DT = 5e-12          # s, transient step and comparison grid


def deck(analysis, pads=False, model=budget.SPICE):
    t1, t2 = T_C - budget.UI / 2, T_C + budget.UI / 2
    e = budget.T_EDGE / 2

    def pwl(a):         # per side: half the differential open-circuit pulse amplitude, 250 ps ramps
        return f"pwl(0 0 {t1-e:.6g} 0 {t1+e:.6g} {a:.6g} {t2-e:.6g} {a:.6g} {t2+e:.6g} 0)"
    a = budget.V_OC_PP / 2 / 2
    pad_caps = "\n".join(f"Cpad{n} {n} 0 {budget.C_PAD:.6g}" for n in ("inp", "inn", "outp", "outn"))
    return f"""* fogrx channel check: 50 ohm source and load per side, differential drive
.include {model}
Vp sp 0 dc 0 ac 1 {pwl(a)}
Vn sn 0 dc 0 ac -1 {pwl(-a)}
Rsp sp inp 50
Rsn sn inn 50
X1 inp inn outp outn fogrx_channel
Rlp outp 0 50
Rln outn 0 50
{pad_caps if pads else "* no pads"}
.control
set num_threads=1
{analysis}
.endc
.end
"""


@pytest.fixture(scope="module")
def wd(tmp_path_factory):
    return tmp_path_factory.mktemp("budget")


def test_channel_loss_in_range():
    loss = float(budget.loss_db(625e6))
    assert 14.0 <= loss <= 14.5


def test_bench_prints_the_same_loss():
    r = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), "--bench"], capture_output=True,
                       text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    figs = spice.figures(r.stdout)
    assert figs["channel_loss_db"] == pytest.approx(float(budget.loss_db(625e6)), abs=1e-3)
    for k in ("boost_needed_db", "eye_height_est_mv", "eye_width_est_ui", "pulse_peak_delay_ps"):
        assert k in figs


def test_generated_spice_is_current(tmp_path):
    p = budget.write_spice(tmp_path / "channel.spice")
    assert p.read_text() == budget.SPICE.read_text(), "model/channel.spice is stale: python3 model/budget.py --write"
    first = budget.SPICE.read_text().splitlines()[0]
    assert first.startswith("*") and "GENERATED" in first and "`python3 model/budget.py --write`" in first


def test_generated_ladder_is_current(tmp_path):
    p = budget.write_ladder(tmp_path / "channel_ladder.spice")
    assert p.read_text() == budget.LADDER.read_text(), \
        "model/channel_ladder.spice is stale: python3 model/budget.py --write-ladder"
    first = budget.LADDER.read_text().splitlines()[0]
    assert first.startswith("*") and "GENERATED" in first and "budget.py --write-ladder" in first


def test_fit_stable_passive_and_close():
    _, poles, _ = budget.channel_fit()
    assert np.all(poles.real < 0)
    fg = np.concatenate([[0.0], np.logspace(3, 11, 2000)])
    assert np.max(np.abs(budget.fit_s21(fg))) < 1.0
    assert np.max(np.abs(budget.fit_s21(budget.VF_F) - budget.s21(budget.VF_F))) < 1e-4


def test_ladder_matches_s21_in_numpy():
    f = np.array([1e6, 100e6, 625e6, 1.25e9, 2.5e9])
    err = 20 * np.log10(np.abs(budget.ladder_s21(f) / budget.s21(f)))
    assert np.all(np.abs(err[:3]) < 0.2) and np.all(np.abs(err) < 1.0), err


@pytest.mark.parametrize("model", [budget.SPICE, budget.LADDER], ids=["fit", "ladder"])
def test_spice_ac_matches_s21(wd, model):
    f = np.array([1e6, 100e6, 625e6, 1.25e9, 2.5e9])
    out = spice.run(deck("\n".join(
        f"ac lin 1 {x:.6g} {x:.6g}\nprint vdb(outp,outn)" for x in f), model=model), wd, "ac_" + model.stem)
    got = [float(l.split("=")[1]) for l in out.splitlines() if l.strip().startswith("vdb(outp,outn)")]
    assert len(got) == len(f)
    ref = 20 * np.log10(np.abs(budget.s21(f)))       # 2 V diff open circuit, matched: V(out, diff) = S21
    print(f"{model.name}: ac |S21| - scikit-rf at {', '.join(f'{x/1e6:g}' for x in f)} MHz: "
          f"{', '.join(f'{d:+.3f}' for d in np.array(got) - ref)} dB")
    assert abs(got[2] - ref[2]) <= 0.2, (got, ref)
    assert np.all(np.abs(np.array(got) - ref) <= 1.0), (got, ref)


def test_spice_pulse_matches_fft_of_s21(wd):
    spice.run(deck(f"tran {DT:.3g} {T_STOP:.3g} 0 {DT:.3g}\nwrite tr.raw v(outp) v(outn)"), wd, "tr")
    raw = spice.read_raw(wd / "tr.raw")
    t_s = raw["time"]
    v_s = raw["v(outp)"] - raw["v(outn)"]
    tg = np.arange(0, T_STOP, DT)
    p_spice = np.interp(tg, t_s, v_s)

    def h(ff):
        return budget.h_bench(ff, pads=False)
    t_r, _, p_ref = budget.response(DT, h, lambda tt: budget.tx_pulse(tt, center=T_C), t_pre=0.0, t_len=102.4e-9)
    p_ref = np.interp(tg, t_r, p_ref)
    tp_s, vp_s = budget._peak(tg, p_spice)
    tp_r, vp_r = budget._peak(tg, p_ref)
    print(f"pulse peak: spice {vp_s*1e3:.2f} mV at {tp_s*1e12:.1f} ps, FFT of S21 {vp_r*1e3:.2f} mV at "
          f"{tp_r*1e12:.1f} ps")
    print(f"whole pulse: max |spice - FFT| = {np.max(np.abs(p_spice - p_ref))/vp_r*100:.2f} % of the peak")
    # the pulse check's limits, one place for the stripline and a user's channel (budget.USER_*_TOL)
    assert abs(vp_s / vp_r - 1) <= budget.USER_PEAK_TOL
    assert abs(tp_s - tp_r) <= budget.USER_TIME_TOL
    assert np.max(np.abs(p_spice - p_ref)) <= budget.USER_PULSE_TOL * vp_r     # the whole pulse, not only its peak


def test_spice_pulse_peak_delay_with_pads(wd):
    """The lane's delay figure: pulse_peak_delay() (TX pulse centre to received peak, 200 fF on each pad at both
    ends) against the generated channel in ngspice with the same pads."""
    spice.run(deck(f"tran {DT:.3g} {T_STOP:.3g} 0 {DT:.3g}\nwrite trp.raw v(outp) v(outn)", pads=True), wd, "trp")
    raw = spice.read_raw(wd / "trp.raw")
    tg = np.arange(0, T_STOP, DT)
    p = np.interp(tg, raw["time"], raw["v(outp)"] - raw["v(outn)"])
    tp, vp = budget._peak(tg, p)
    d = budget.pulse_peak_delay()
    print(f"pulse peak with pads: spice {tp - T_C:.4e} s after the TX centre, budget {d:.4e} s")
    assert abs((tp - T_C) - d) <= 20e-12
