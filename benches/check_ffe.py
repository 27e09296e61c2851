"""check_ffe: the equaliser over the channel, at each boost code (a block check, not a signoff bench).

    CORNER=ss python3 benches/check_ffe.py [codes, e.g. 3,4,5,6]

PRBS7 from a bench transmitter (50 ohm a side, 1.6 V open circuit = 800 mVppd matched, 150 ps 20-80 % edges),
200 fF at the far end, model/channel.spice, AC coupling (100 nF), 200 fF at each pad, fogrx_term + fogrx_ffe at
the code, loaded as in eq.py (la, bdet, sqr cells when present, else their estimated capacitance; wire_ffe_out).
One deck per code (about a CPU-minute each). The eye at the ffe output is folded on the transmit clock over the last 127 bits; height =
best phase's (lowest one - highest zero), width = span of phases where ones and zeros are separated at 0 V.
Prints eye_height_codeK_mv, eye_width_codeK_ui, long-run level and peak of the output.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
import eq     # noqa: E402

UI = 800e-12
EDGE = 250e-12        # 0-100 % of a linear edge with 150 ps 20-80 %
SWING = 0.4           # per side open circuit
NBITS = 127 * 2 + 20  # settle, then 127+ bits folded
STEPS = 64            # phases a UI


def prbs7(n, seed=0x7F):
    """The PRBS7 of the measurement module, as a list."""
    return [int(b) for b in measure.prbs7(n, seed)]


def pwl(bits, t0, sign):
    pts, lvl = [(0.0, 0.0)], 0.0
    for k, b in enumerate(bits):
        new = SWING if b else -SWING
        if new != lvl:
            t = t0 + k * UI
            pts += [(t - EDGE / 2, lvl), (t + EDGE / 2, new)]
            lvl = new
    return " ".join(f"{t:.5e} {0.9 + sign * v:.4f}" for t, v in pts)


def deck(hdr, net, chan, cells, k, bits, t0, tstop):
    """The channel with term + ffe (code k) at its far end."""
    fe = eq.front_end(k, cells)
    # replace the eq drive (E sources from dm) by the channel's far end
    fe = "\n".join(l for l in fe.splitlines() if not l.startswith((f"ep{k} ", f"en{k} ", f"rsp{k} ", f"rsn{k} ",
                                                                    f"cpp{k} ", f"cpn{k} ")))
    return f"""* check_ffe: TX PRBS7 - channel - term + ffe (code {k})
.include {hdr}
.include {net}
.include {chan}
{spice.wires()}
vdda vdda 0 {{vdd}}
vtxp txp 0 pwl({pwl(bits, t0, 1)})
vtxn txn 0 pwl({pwl(bits, t0, -1)})
rtxp txp tp 50
rtxn txn tn 50
ctp tp 0 200f
ctn tn 0 200f
xch tp tn rp rn fogrx_channel
cacp rp padp{k} 100n
cacn rn padn{k} 100n
cpp padp{k} 0 200f
cpn padn{k} 0 200f
{fe}
.control
set num_threads=1
set filetype=binary
tran 10p {tstop:.4e} 0 10p
write chk{k}.raw padp{k} padn{k} op{k} on{k}
.endc
.end
"""


def eye(t, v, t0, bits, first):
    """Best-phase height and width at 0 V over bits[first:], scanning the channel delay in UI/STEPS."""
    best = (-1e9, 0.0)
    heights = []
    n = len(bits)
    for d in np.arange(0, 30 * UI, UI / STEPS):
        idx = np.arange(first, first + 127)
        ts = t0 + d + (idx + 0.5) * UI - UI / 2
        ok = ts < t[-1]
        if ok.sum() < 127:
            heights.append(-1e9)
            continue
        vs = np.interp(ts[ok], t, v)
        b = np.array(bits)[idx[ok]]
        h = vs[b == 1].min() - vs[b == 0].max()
        heights.append(h)
    heights = np.array(heights)
    i = int(np.argmax(heights))
    j0 = i
    while j0 > 0 and heights[j0 - 1] > 0:
        j0 -= 1
    j1 = i
    while j1 < len(heights) - 1 and heights[j1 + 1] > 0:
        j1 += 1
    width = (j1 - j0 + 1) / STEPS if heights[i] > 0 else 0.0
    return heights[i], width


def main():
    codes = [int(c) for c in sys.argv[1].split(",")] if len(sys.argv) > 1 else list(range(8))
    wd = spice.workdir("check_ffe")
    hdr = spice.header(wd)
    names = ["fogrx_bias", "fogrx_term", "fogrx_ffe", "fogrx_la", "fogrx_bdet", "fogrx_sqr"]
    net = spice.netlist(wd, [c for c in names if (spice.ROOT / "cells" / f"{c}.spice").exists()])
    text = Path(net).read_text()
    cells = eq.cell_kinds(text, names)
    chan = spice.ROOT / "model" / "channel.spice"
    bits = prbs7(NBITS)
    t0 = 1e-9
    tstop = t0 + NBITS * UI + 5e-9
    for k in codes:
        spice.run(deck(hdr, net, chan, cells, k, bits, t0, tstop), wd, f"chk{k}")
        r = spice.read_raw(wd / f"chk{k}.raw")
        t = np.real(r["time"])
        if k == codes[0]:
            vpad = np.real(eq.get(r, f"padp{k}") - eq.get(r, f"padn{k}"))
            h, w = eye(t, vpad, t0, bits, first=NBITS - 160)
            print(f"eye_height_pad_mv = {h * 1e3:.1f}")
            print(f"eye_width_pad_ui = {w:.3f}")
            print(f"peak_pad_mv = {np.abs(vpad[t > t[-1] - 127 * UI]).max() * 1e3:.1f}")
        v = np.real(eq.get(r, f"op{k}") - eq.get(r, f"on{k}"))
        h, w = eye(t, v, t0, bits, first=NBITS - 160)
        late = t > t[-1] - 127 * UI
        print(f"eye_height_code{k}_mv = {h * 1e3:.1f}")
        print(f"eye_width_code{k}_ui = {w:.3f}")
        print(f"peak_code{k}_mv = {np.abs(v[late]).max() * 1e3:.1f}")


if __name__ == "__main__":
    main()
