"""Known-answer test of the simulator settings: a device drawn as w = W, nf = N must simulate as N fingers of W/N.

The kit's model bins are per-finger widths. ngspice picks a bin from the whole W unless told to use W/nf
(ngbehavior=hsa, which signoff sets and benches/ngspice/.spiceinit repeats for runs outside signoff), and the
schematics of fogrx_bias, la, pcmp, sqr, bdet, sa and ffe hold 63 devices whose W and W/nf lie in different bins.
With the setting, each pair's currents agree to 1e-4; without it (a bare start-up file) the first pair differs by
about 9 % (tt, 0.9 V on gate and drain).

Run: python3 -m pytest -q tests/test_nf_binning.py
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402


def run(tmp_path, init_dir, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("CORNER", "tt")
    hdr = spice.header(tmp_path)
    deck = tmp_path / "nf.sp"
    deck.write_text(f"* nf binning\n.include {hdr}\n" + (ROOT / "tests/cases/nf_binning.sp").read_text())
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init_dir))
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, env=env,
                       timeout=120)
    assert r.returncode == 0, r.stderr
    fig = {k: abs(v) for k, v in spice.figures(r.stdout).items()}
    assert len(fig) == 6, r.stdout
    return fig


def test_bench_settings_bin_on_finger_width(tmp_path, monkeypatch):
    f = run(tmp_path, ROOT / "benches" / "ngspice", monkeypatch)
    for a, b in (("i_nf_n", "i_m_n"), ("i_nf_nl", "i_m_nl"), ("i_nf_p", "i_m_p")):
        assert f[a] == pytest.approx(f[b], rel=1e-4), (a, f[a], f[b])


def test_bare_start_up_bins_on_total_width(tmp_path, monkeypatch):
    # the known wrong answer, so that the deck shows the effect it guards against
    bare = tmp_path / "bare"
    bare.mkdir()
    (bare / ".spiceinit").write_text("set num_threads=1\n")
    f = run(tmp_path, bare, monkeypatch)
    assert abs(f["i_nf_n"] / f["i_m_n"] - 1) > 0.03
