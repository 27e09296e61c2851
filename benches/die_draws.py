#!/usr/bin/env python3
"""die_draws: do a die's ring decks meet the lane's own mismatch draws?

    MISMATCH_SEED=N [CORNER=tt] python3 benches/die_draws.py

ngspice draws the kit's mismatch an instance, in netlist order, from one `.option seed`; a die's decks put fogrx_rxfe
first as cells/fogrx_lane.spice does (vco.front_end_lines), so that the ring and its bias meet the lane's values.
Two operating points at the same seed and codes (boost 3, trim 16, band 6, icode 128): (A) the lane bench's own deck
(benches/lane.py Lane.deck), (B) the front end and fogrx_clkgen as a die's ring decks write them (vco.deck_head with
front_end=True). Printed: the integral DAC's nodes nir and pir and the front end's vsw in both; exits 1 when any of
them differs by more than 1 uV, 2 when a run or a reading fails. Each deck runs in build/die_draws/<corner>_s<N>
(about 50 CPU-s at tt, most of it the lane's operating point)."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice    # noqa: E402

NODES = ["xclk.xvco.nir", "xclk.xvco.pir", "xfe.vsw"]
BAND, ICODE, BOOST, TRIM = 6, 128, 3, 16


def values(text, prefix):
    out = {}
    for n in NODES:
        m = re.search(rf"^v\({re.escape(prefix + n)}\)\s*=\s*(\S+)", text, re.M | re.I)
        if not m:
            raise RuntimeError(f"no v({prefix}{n}) in the operating point's output")
        out[n] = float(m.group(1))
    return out


def main():
    if not os.environ.get("MISMATCH_SEED"):
        raise SystemExit("die_draws: set MISMATCH_SEED=N (a die's seed)")
    seed = int(os.environ["MISMATCH_SEED"])
    os.environ.setdefault("SIGNOFF_DIR", str(spice.ROOT / "build" / "die_draws" / f"{spice.corner()}_s{seed}"))
    import lane
    import measure
    import vco
    L = lane.Lane()
    L.boost_code, L.band, L.icode, L.trim, L.t_pd_on, L.ic = BOOST, BAND, ICODE, TRIM, 1e-9, {}

    def op(prefix):
        return [".control", "op"] + [f"print v({prefix}{n})" for n in NODES] + [".endc", ".end"]
    a = L.deck(measure.prbs7(20), 1e-9, 2e-9, "lane").split("\n")
    a = a[:a.index(".control")] + op("xlane.")
    (L.wd / "die_ring").mkdir(exist_ok=True)
    b, _ = vco.deck_head(L.wd / "die_ring", BAND, ICODE, False, ic=None, front_end=True)
    b += op("")
    try:
        va = values(spice.run("\n".join(a) + "\n", L.wd, "op_lane"), "xlane.")
        vb = values(spice.run("\n".join(b) + "\n", L.wd / "die_ring", "op_ring"), "")
    except Exception as e:     # noqa: BLE001  (a run that cannot be read is a failure, never a pass)
        print(f"die_draws: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    worst = 0.0
    for n in NODES:
        d = abs(va[n] - vb[n])
        worst = max(worst, d)
        print(f"{n}: lane {va[n]:.7f} V, die ring deck {vb[n]:.7f} V, difference {d * 1e6:.3f} uV")
    print(f"draws_max_diff_uv = {worst * 1e6:.3f}")
    return 0 if worst <= 1e-6 else 1


if __name__ == "__main__":
    sys.exit(main())
