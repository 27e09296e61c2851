"""ffe_stress bench: the offsets that the kit's stress (LOD) parameters give fogrx_ffe's drawn pairs."""
import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

PORTS = ["inp", "inn", "outp", "outn", "b2", "b1", "b0", "ib", "vdd", "vss"]
TAIL = {3: 550e-6, 4: 450e-6}  # flat tail at codes 3 and 4: 150 + (7 - n) x 100 uA
DIFF, POLY = (65, 20), (66, 20)

MAGIC_SCRIPT = """drc off
gds read {gds}
load fogrx_ffe
select top cell
flatten ffe_flat
load ffe_flat
select top cell
puts "UNIT [cif scale out]"
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh infinite
ext2spice -o ffe_flat.spice
quit -noprompt
"""


def extract(gds, wd):
    """Flatten and extract the GDS with Magic in wd; return the length unit (um) of the .ext file."""
    (wd / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=gds))
    rc = Path(spice.PDK) / "libs.tech" / "magic" / "sky130A.magicrc"
    spice.progress(f"magic: flattening and extracting {gds}")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=wd,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (wd / "extract.log").write_text(r.stdout + r.stderr)
    unit = re.search(r"^UNIT ([0-9.eE+-]+)", r.stdout, re.M)
    if r.returncode or not unit or not (wd / "ffe_flat.spice").exists():
        raise SystemExit(f"magic extraction failed ({wd / 'extract.log'})")
    return round(float(unit.group(1)), 6)


def ext_devices(path, unit):
    """MOS devices of Magic's .ext: (model, w, l, gate, {terminals}, bulk, x, y), x y a corner of the gate (um)."""
    out = []
    for line in open(path):
        if not line.startswith("device msubckt"):
            continue
        w = re.findall(r'"[^"]*"|\S+', line)
        model, x, y = w[2], int(w[3]) * unit, int(w[4]) * unit
        par = dict(p.split("=") for p in w[7:] if "=" in p and not p.startswith('"'))
        names = [t.strip('"') for t in w if t.startswith('"')]
        bulk, gate, t1, t2 = names[0], names[1], names[2], names[3]
        out.append((model, round(int(par["w"]) * unit, 3), round(int(par["l"]) * unit, 3), gate,
                    frozenset((t1, t2)), bulk, x, y))
    return out


def lod(gds, points):
    """sa and sb (um) of the gate that holds each point: gate edge to the end of its own diffusion, both sides."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("fogrx_ffe")
    dbu = ly.dbu
    diff = db.Region(top.begin_shapes_rec(ly.layer(*DIFF))).merged()
    gates = (diff & db.Region(top.begin_shapes_rec(ly.layer(*POLY)))).merged()
    islands = list(diff.each())
    gate_list = list(gates.each())
    out = []
    for x, y in points:
        p = db.Point(round(x / dbu) + 2, round(y / dbu) + 2)
        gate = [g for g in gate_list if g.inside(p)]
        if len(gate) != 1:
            raise SystemExit(f"no single gate at ({x:.3f}, {y:.3f}) um")
        gb = gate[0].bbox()
        c = gb.center()
        isl = [d for d in islands if d.inside(c)]
        band = db.Region(isl[0]) & db.Region(db.Box(isl[0].bbox().left, c.y - 1, isl[0].bbox().right, c.y + 1))
        seg = [b.bbox() for b in band.each() if b.bbox().left <= c.x <= b.bbox().right][0]
        out.append((round((gb.left - seg.left) * dbu, 3), round((seg.right - gb.right) * dbu, 3),
                    round(gb.width() * dbu, 3), round(gb.height() * dbu, 3), round(c.x * dbu, 3)))
    return out


def mos_line(line):
    w = line.split()
    if len(w) > 5 and w[0][0] in "Xx" and re.match(r"sky130_fd_pr__[np]fet_", w[5]):
        return w[0], w[1:5], w[5], dict(p.split("=") for p in w[6:])
    return None


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", default=str(spice.ROOT / "build/layout/fogrx_ffe.gds"))
    ap.add_argument("--wd", default=None)
    args = ap.parse_args()
    wd = Path(args.wd).resolve() if args.wd else spice.workdir("ffe_stress")
    wd.mkdir(parents=True, exist_ok=True)
    gds = Path(args.gds).resolve()
    spice.header(wd)

    # Extract the flattened drawing, then give each finger its sa and sb from the GDS. Magic does not write them,
    # and the kit's models apply the stress effect only where they are given, so no extracted bench sees it.
    unit = extract(gds, wd)
    devs = ext_devices(wd / "ffe_flat.ext", unit)
    geo = lod(gds, [(d[6], d[7]) for d in devs])
    by_key = defaultdict(list)
    for d, g in zip(devs, geo):
        if abs(g[2] - d[2]) > 1e-3 or abs(g[3] - d[1]) > 1e-3:
            raise SystemExit(f"gate at ({d[6]:.3f}, {d[7]:.3f}): drawn {g[2]} x {g[3]} um, extracted l {d[2]} w {d[1]}")
        by_key[d[0], d[1], d[2], d[3], d[4], d[5]].append(g)
    for k in by_key:
        by_key[k].sort(key=lambda g: g[4])

    # match Magic's netlist lines to the .ext devices (parallel fingers of one key are interchangeable)
    lines = [l for l in (wd / "ffe_flat.spice").read_text().splitlines() if l and l[0] in "Xx"]
    mos, other = [], []
    for line in lines:
        found = mos_line(line)
        if not found:
            other.append(line)
            continue
        name, (d, g, s, b), model, p = found
        key = (model, round(float(p["w"]), 3), round(float(p["l"]), 3), g, frozenset((d, s)), b)
        if not by_key.get(key):
            raise SystemExit(f"{name}: no drawn gate for {key}")
        sa, sb, _, _, x = by_key[key].pop(0)
        mos.append(dict(name=name, d=d, g=g, s=s, b=b, model=model, p=p, sa=sa, sb=sb, x=x))
    if any(by_key.values()):
        raise SystemExit("drawn gates left without a netlist device")

    # name the internal nets by topology (the drawing labels only the ports)
    def active(m):
        return {m["d"], m["g"], m["s"], m["b"]} != {"vss"}

    def other_net(m, net):
        return m["s"] if m["d"] == net else m["d"]

    lvt = [m for m in mos if m["model"].endswith("nfet_01v8_lvt") and active(m)]
    flat = [m for m in lvt if abs(float(m["p"]["l"]) - 0.3) < 1e-6]
    boost = [m for m in lvt if abs(float(m["p"]["l"]) - 0.15) < 1e-6 and {"outp", "outn"} & {m["d"], m["s"]}]
    dac = [m for m in mos if m["model"].endswith("nfet_01v8") and m["g"] == "ib" and active(m)]
    rename = {}
    half = {"a": [m for m in flat if "outn" in (m["d"], m["s"])],
            "b": [m for m in flat if "outp" in (m["d"], m["s"])]}
    rename[other_net(half["a"][0], "outn")] = "tf"
    for side, out, sfx in (("a", "outn", "p"), ("b", "outp", "n")):
        rename[half[side][0]["g"]] = "t" + sfx
        sub = defaultdict(list)
        for m in boost:
            if out in (m["d"], m["s"]):
                sub[other_net(m, out)].append(m)
                rename[m["g"]] = "h" + sfx
        for net, ms in sub.items():
            rename[net] = f"s3{ {1: 0, 2: 1, 4: 2}[len(ms)] }{sfx}"
    units = defaultdict(list)
    for m in dac:
        units[other_net(m, "vss")].append(m)
    for net, ms in units.items():
        rename[net] = {8: "ib", 24: "uf", 16: "u0", 32: "u1", 64: "u2"}[len(ms)]
    if sorted(rename.values()) != sorted(["tf", "tp", "tn", "hp", "hn", "s30p", "s31p", "s32p", "s30n", "s31n",
                                          "s32n", "ib", "uf", "u0", "u1", "u2"]):
        raise SystemExit(f"the drawn groups are not the schematic's: {sorted(rename.values())}")
    for m in mos:
        for t in "dgsb":
            m[t] = rename.get(m[t], m[t])

    def line(m, stress, nets=None):
        d, g, s, b = nets or (m["d"], m["g"], m["s"], m["b"])
        text = " ".join(f"{k}={v}" for k, v in m["p"].items())
        return f"{m['name']} {d} {g} {s} {b} {m['model']} {text}" + (f" sa={m['sa']} sb={m['sb']}" if stress else "")

    def ren(l):
        w = l.split()
        return " ".join([w[0]] + [rename.get(x, x) for x in w[1:]])

    def fixture(name, fingers, drain, stress=True):
        body = [f".subckt {name} d g s b"]
        for m in sorted(fingers, key=lambda m: m["x"]):
            p = dict(m["p"])
            if m["d"] != drain:  # written source first: its drain junction is on the fixture's source
                p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]
            body.append(line(dict(m, p=p), stress, ("d", "g", "s", "b")))
        return body + [".ends"]

    present = {n for m in mos for n in (m["d"], m["g"], m["s"], m["b"])} | {n for l in other for n in l.split()[1:3]}
    if set(PORTS) - present:
        raise SystemExit(f"ports missing from the extraction: {sorted(set(PORTS) - present)}")
    text = [f"* written by benches/ffe_stress.py from {gds}: Magic's flattened extraction, internal nets named by "
            "topology, every finger with the sa and sb of its drawing (ffe_lod) and without (ffe_nolod)"]
    for name, stress in (("ffe_lod", True), ("ffe_nolod", False)):
        text += [f".subckt {name} {' '.join(PORTS)}", *(line(m, stress) for m in mos), *map(ren, other), ".ends"]
    text += fixture("flat_a", half["a"], "outn") + fixture("flat_b", half["b"], "outp")
    fingers = sorted(flat, key=lambda m: m["x"])
    for k, m in enumerate(fingers):
        text += fixture(f"flat_f{k}", [m], "outn" if "outn" in (m["d"], m["s"]) else "outp")
    for k in range(3):
        for side, out, sfx in (("a", "outn", "p"), ("b", "outp", "n")):
            text += fixture(f"boost{k}_{side}", [m for m in boost if f"s3{k}{sfx}" in (m["d"], m["s"])], out)
    switches = [m for m in lvt if abs(float(m["p"]["w"]) - 8) < 1e-6]
    for k in range(3):
        head = [m for m in switches if f"u{k}" in (m["d"], m["s"]) and "tf" not in (m["d"], m["s"])]
        flatsw = [m for m in switches if f"u{k}" in (m["d"], m["s"]) and "tf" in (m["d"], m["s"])]
        text += fixture(f"sw{k}_a", head, other_net(head[0], f"u{k}")) + fixture(f"sw{k}_b", flatsw, "tf")
    for net in ("ib", "uf", "u0", "u1", "u2"):
        ms = [m for m in dac if net in (m["d"], m["s"])]
        text += fixture(f"dac_{net}", ms, net) + fixture(f"dac_{net}_nolod", ms, net, stress=False)
    (wd / "ffe_lod.spice").write_text("\n".join(text) + "\n")
    (wd / "params.spice").write_text(f"* fogrx_ffe stress bench, {spice.corner()}\n"
                                     f".param i_flat3={TAIL[3] / 2:.6g} i_flat4={TAIL[4] / 2:.6g}\n")

    # report the matched groups' fingers as drawn
    groups = [("XM1", half["a"]), ("XM2", half["b"])]
    for k in range(3):
        groups += [(f"XM3{k}", [m for m in boost if m["s"] == f"s3{k}p" or m["d"] == f"s3{k}p"]),
                   (f"XM4{k}", [m for m in boost if m["s"] == f"s3{k}n" or m["d"] == f"s3{k}n"])]
    for dev, ms in groups:
        spice.progress(f"{dev}: " + ", ".join(f"x {m['x']:.2f} sa {m['sa']:.2f} sb {m['sb']:.2f}"
                                               for m in sorted(ms, key=lambda m: m["x"])))
    for net in ("ib", "uf", "u0", "u1", "u2"):
        ms = [m for m in dac if net in (m["d"], m["s"])]
        inv = sum(1 / (m["sa"] + float(m["p"]["l"]) / 2) + 1 / (m["sb"] + float(m["p"]["l"]) / 2) for m in ms) / len(ms)
        spice.progress(f"DAC {net}: {len(ms)} fingers, mean 1/(sa + L/2) + 1/(sb + L/2) = {inv:.4f} /um")

    deck = (spice.ROOT / "benches" / "ffe_stress.sp").read_text()
    out = spice.run(deck, wd, name="ffe_stress")
    figs = spice.figures(out)
    if len(figs) < 24:
        raise SystemExit(f"ffe_stress: {len(figs)} figures printed ({wd / 'ffe_stress.log'})")
    low = min(figs[f"vgs_finger{k}_mv"] for k in range(len(fingers)))
    for k in range(len(fingers)):
        figs[f"vgs_finger{k}_mv"] -= low  # each flat finger's Vgs above the lowest one's
    figs["vgs_finger_spread_mv"] = max(figs[f"vgs_finger{k}_mv"] for k in range(len(fingers)))
    for name, v in figs.items():
        print(f"{name} = {v:.4g}")


if __name__ == "__main__":
    main()
