"""Running ngspice for fogrx benches and block checks.

Under `signoff` the corner comes from $SIGNOFF_HEADER (models, temperature, .param vdd) and the cells from
$SIGNOFF_NETLIST. Outside it (block checks, `make lane`), the same header is written here for the corner asked
for, and the cells are read from cells/. One thread a run (`set num_threads=1`); a run that fails raises.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
CELLS = ["fogrx_bias", "fogrx_term", "fogrx_ffe", "fogrx_la", "fogrx_bdet", "fogrx_sqr", "fogrx_pcmp",
         "fogrx_sa", "fogrx_alex", "fogrx_vco", "fogrx_ckbuf", "fogrx_demux", "fogrx_div5"]

# The corners of the locked limits: process, vdd, temperature, resistor and capacitor corner.
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom", "nom"),
    "ss": ("ss", 1.71, 125, "high", "high"),
    "ff": ("ff", 1.89, -40, "low", "low"),
}
# The crossings that the specification's ranges allow (run outside CI, one bench at a time; the locked corners
# above stay as they are): slow and cold, fast and hot at low supply, and passives against transistors.
CROSSED = {
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot_lv": ("ff", 1.71, 125, "low", "low"),
    "ss_rclow": ("ss", 1.71, 125, "low", "low"),
    "ff_rchigh": ("ff", 1.89, -40, "high", "high"),
}
CORNERS.update(CROSSED)


# The lane's simulator settings, shared by every deck that characterises a block for the lane or the model
# (design review L8: the ring's table is taken at the lane's loads and settings): Gear integration, the KLU
# solver and a 20 ps maximum step.
LANE_OPTIONS = ".options method=gear klu"
LANE_TSTEP = "20p"


# The levels above the leaf cells (never listed: included after the netlist) and the wire loads they and every
# deck take until a block is drawn.
LEVELS = ["fogrx_rxfe", "fogrx_clkgen", "fogrx_lane"]


def wires():
    """The include line of cells/fogrx_wires.spice, the wire loads' one place."""
    return f".include {ROOT / 'cells' / 'fogrx_wires.spice'}"


def levels(*names):
    """Include lines for the wire loads and the named levels (all of them when none is named)."""
    return [wires()] + [f".include {ROOT / 'cells' / (n + '.spice')}" for n in (names or LEVELS)]


def check_corner(name):
    """Stop with one line naming what is allowed when the corner is unknown."""
    if name not in CORNERS:
        raise SystemExit(f"unknown corner '{name}': allowed are {', '.join(CORNERS)}")
    return name


def corner():
    c = os.environ.get("SIGNOFF_CORNER")
    return c if c else check_corner(os.environ.get("CORNER", "tt"))


def vdd():
    v = os.environ.get("SIGNOFF_VDD")
    return float(v) if v else CORNERS[corner()][1]


def temp():
    t = os.environ.get("SIGNOFF_TEMP")
    return float(t) if t else CORNERS[corner()][2]


def workdir(name):
    """The run folder: $SIGNOFF_DIR under signoff, else build/<name>/<corner>."""
    d = os.environ.get("SIGNOFF_DIR")
    p = Path(d) if d else ROOT / "build" / name / corner()
    p.mkdir(parents=True, exist_ok=True)
    return p


def header(wd):
    """Path of the corner's header: signoff's own, or one written in the same form."""
    h = os.environ.get("SIGNOFF_HEADER")
    if h:
        return Path(h)
    proc, v, t, res, cap = CORNERS[corner()]
    c = PDK / "libs.tech" / "combined"
    rc = f"res_{res}__cap_{cap}".replace("nom", "typical")
    # MISMATCH_SEED=N turns the kit's device mismatch on with a fixed seed (outside signoff; under signoff its
    # `samples` do the same through $SIGNOFF_HEADER)
    seed = os.environ.get("MISMATCH_SEED")
    lines = [f"* {corner()} (written by benches/spice.py in signoff's form)",
             f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {c}/continuous/parameters_fet_{proc}.spice",
             f".include {c}/continuous/parameters_res_{res}.spice",
             f".include {c}/continuous/parameters_cap_{cap}.spice"]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {c}/continuous/models_{m}.spice")
    lines += [f".include {c}/corners/{proc}.spice",
              f".include {c}/corners/{proc}/specialized_cells.spice",
              f".include {c}/rescap/{rc}.spice",
              f".include {c}/rescap/{rc}__lin.spice",
              f".option seed={int(seed) if seed else 1}", f".temp {t}", f".param vdd={v}"]
    p = Path(wd) / "header.spice"
    p.write_text("\n".join(lines) + "\n")
    return p


def header_mismatch(wd, on, seed=None):
    """Path of this corner's header (`header(wd)`: signoff's own or one written here) with the kit's mismatch
    switch set on (on=True) or off, and `.option seed` set to `seed` when one is given (else the header's own
    seed is kept). Written to wd as header_mm<0|1>[_s<seed>].spice; the one place the benches rewrite the
    switch (vco start-up seeds, check_sa --mc, check_sqr's mismatch instances, pdet_mc's nominal reference)."""
    text = Path(header(wd)).read_text()
    sw = 1 if on else 0
    text, n1 = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+", f".param MC_MM_SWITCH={sw}", text)
    if not n1:
        text = f".param MC_MM_SWITCH={sw}\n" + text
    if seed is not None:
        text, n2 = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+", f".option seed={int(seed)}", text)
        if not n2:
            text += f"\n.option seed={int(seed)}\n"
    name = f"header_mm{sw}" + (f"_s{int(seed)}" if seed is not None else "") + ".spice"
    p = Path(wd) / name
    p.write_text(f"* generated by benches/spice.py header_mismatch(): the corner's header, mismatch {'on' if on else 'off'}"
                 + (f", seed {int(seed)}" if seed is not None else "") + "\n" + text)
    return p


def netlist(wd, cells=None):
    """Path of the cells: signoff's $SIGNOFF_NETLIST, or cells/ concatenated."""
    n = os.environ.get("SIGNOFF_NETLIST")
    if n:
        return Path(n)
    cells = cells or CELLS
    text = [f"* cells read from cells/ by benches/spice.py ({corner()})"]
    for c in cells:
        text.append((ROOT / "cells" / f"{c}.spice").read_text())
    p = Path(wd) / "cells.spice"
    p.write_text("\n".join(text) + "\n")
    return p


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def progress(text):
    """One line of progress on stderr as a long run goes (stdout keeps the figures only)."""
    print(f"# {text}", file=sys.stderr, flush=True)


def run(deck_text, wd, name="deck", timeout=3600):
    """Run one ngspice deck in batch mode in wd; return its stdout. Raise on any failure."""
    wd = Path(wd)
    deck = wd / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(ROOT / "benches" / "ngspice"))
    progress(f"ngspice {deck} ...")
    c0 = os.times()
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=wd, capture_output=True, text=True, timeout=timeout,
                       env=env)
    c1 = os.times()
    progress(f"ngspice {deck.name}: done, {c1.children_user - c0.children_user:.0f} CPU-s")
    (wd / f"{name}.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    bad = [l for l in (r.stdout + r.stderr).splitlines()
           if re.search(r"(?i)\berror\b|could not find a valid modelname|singular matrix|timestep too small"
                        r"|no such vector|simulation\(s\) aborted", l)]
    if r.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {deck} (rc={r.returncode}): " + "; ".join(bad[:5]))
    return r.stdout


def figures(text):
    """The `name = number` lines of a run's output, as a dict."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def read_raw(path):
    """Read an ngspice ASCII or binary raw file: returns dict name -> numpy array (real, or complex for ac)."""
    import numpy as np
    data = Path(path).read_bytes()
    head_end = data.find(b"Binary:\n")
    binary = head_end >= 0
    if not binary:
        head_end = data.find(b"Values:\n")
    head = data[:head_end].decode()
    nvars = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    cplx = "complex" in re.search(r"Flags:\s*(.*)", head).group(1)
    names = []
    vs = head.split("Variables:")[-1].strip().splitlines()
    for l in vs[:nvars]:
        names.append(l.split()[1])
    body = data[head_end + 8:]
    if binary:
        dt = np.complex128 if cplx else np.float64
        arr = np.frombuffer(body, dtype=dt, count=nvars * npts).reshape(npts, nvars)
    else:
        toks = body.decode().split()
        vals = []
        i = 0
        while i < len(toks) and len(vals) < npts * nvars:
            t = toks[i]
            if len(vals) % nvars == 0:
                i += 1  # point index
                t = toks[i]
            if cplx:
                a, b = t.split(",")
                vals.append(complex(float(a), float(b)))
            else:
                vals.append(float(t))
            i += 1
        arr = np.array(vals).reshape(npts, nvars)
    return {n: arr[:, k] for k, n in enumerate(names)}
