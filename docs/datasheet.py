#!/usr/bin/env python3
"""make datasheet: docs/datasheet.md from the last signoff run's tables, or from the committed snapshot of them.

When every configuration's build/signoff/NAME/spec/values.csv exists, the snapshot
docs/signoff-values/ is refreshed from that run first: {fogrx,fogrx_ffe,fogrx_crossings}.csv are signoff's values.csv as written,
and run.csv holds what else the datasheet quotes from the same run (verdicts, each row's pass/fail, report.json's
figures and input hashes, a few bench figures from the benches' command.log). The datasheet is then always written
from the snapshot, so a clean clone (empty build/) writes the same page. Limits, units, corners and descriptions
come from signoff/*.toml, ports from cells/fogrx_lane.spice and rtl/fogrx_logic.sv, the open items from
signoff/pending. No figure is typed here. Standard library only.
"""
import csv, io, json, re, subprocess, sys, tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SNAP = ROOT / "docs" / "signoff-values"
OUT = ROOT / "docs" / "datasheet.md"
CONFIGS = ("fogrx", "fogrx_ffe", "fogrx_crossings")
# what the rows are made from, compared with the run's commit
SOURCES = ["cells", "benches", "model", "rtl", "tb", "layout", "flow", "signoff", "tests"]
ME = "docs/datasheet.py"
# bench figures quoted besides the rows (name as printed in the bench's command.log)
LOG_FIGURES = {"lane": ["energy_pj_per_bit", "idd_ma"], "logic": ["synth_area_um2", "synth_cells"],
               "flow": ["area_um2", "cell_count"]}

# one word a port group (read from the cell's comments and docs/interfaces.md); a port without one is reported
LANE_PINS = {
    "padp": ("in", "data from the channel, positive side; terminated on chip by fogrx_term"),
    "padn": ("in", "data from the channel, negative side"),
    "iref": ("in", "reference current into fogrx_bias, from the chip's reference (counted in the energy)"),
    "b": ("in", "equaliser boost code (fogrx_ffe), from the logic's boost"),
    "band": ("in", "the ring's coarse band, from the logic"),
    "icode": ("in", "the ring's integral code, from the logic's fogrx_cdr"),
    "pd_en": ("in", "alex's proportional path on; low while the sequencer counts frequency"),
    "pc_sel": ("in", "power comparison phase: 0 = equaliser output on hold A, 1 = limiter output on hold B"),
    "pc_cal": ("in", "power comparison trim search: the limiter output in both phases"),
    "trim": ("in", "offset trim of the hold-and-compare path, binary, highest index the MSB"),
    "pcmp_ck": ("in", "the power comparator decides on its rising edge"),
    "pcmp_q": ("out", "the power comparison's decision: 1 = equaliser power wins"),
    "wclk": ("out", "word clock from fogrx_div5"),
    "d": ("out", "data word, d0 the oldest bit"),
    "e": ("out", "edge samples, e[i] between d[i] and d[i+1]"),
    "vdd": ("supply", "the one supply"), "vss": ("supply", "ground"),
}
LOGIC_PINS = {
    "refclk": "local reference clock of the sequencer and registers", "rst_n": "asynchronous reset, active low",
    "wclk": "the lane's word clock", "d": "the lane's data word", "e": "the lane's edge samples",
    "pcmp_q": "the lane's power comparison decision", "boost": "to the lane's b pins",
    "band": "to the lane's band pins", "icode": "to the lane's icode pins (wclk domain)",
    "pd_en": "to the lane's pd_en", "pc_sel": "to the lane's pc_sel", "pc_cal": "to the lane's pc_cal",
    "trim": "to the lane's trim pins", "pcmp_ck": "to the lane's pcmp_ck",
    "vco_start": "the ring's start request, high during and just after reset (no ring pin uses it)",
    "reg_addr": "register port address (refclk)", "reg_wdata": "register write data", "reg_we": "register write enable",
    "reg_rdata": "register read data", "lock": "the lane is locked and checks clean",
    "band_fail": "no band holds the data rate", "boost_unmet": "the top boost code was reached unmet",
    "flags": "time-out and fault flags", "state": "the sequencer's state", "counting": "the sequencer counts frequency",
    "err_count": "PRBS checker's error count",
}
PLOTS = {
    "channel_loss": ("the channel's insertion loss against frequency", "python3 model/budget.py --plot"),
    "eq_tt": ("the equaliser's boost and compression over the codes, and its large-signal fit", "python3 benches/eq.py --plot build/eq/tt"),
    "eye_tt": ("the eye at the equaliser output over the checked bits, transistor lane", "python3 benches/lane.py --plot RUN_FOLDER"),
    "layout_ffe": ("the drawn equaliser (fogrx_ffe) from build/layout/fogrx_ffe.gds", "$PYTHON_EXE layout/plot_layout.py"),
    "pdet_tt": ("the power comparison's holds A and B over the trim search and the boost search, transistors",
                "python3 benches/pdet.py --plot build/pdet/tt"),
    "training_tt": ("the training trace on the model at +200 and -200 ppm: band, boost, icode, trim, lock",
                    "make train"),
    "vco_bands": ("the ring's bands: frequency against the integral code", "python3 benches/vco.py --plot"),
}


def stop(msg):
    print(f"datasheet: {msg}")
    sys.exit(1)


def num(v, digits=6):
    """A figure as the run wrote it, without a trailing .0."""
    try:
        return format(float(v), f".{digits}g")
    except ValueError:
        return v


def git(root, *args):
    r = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else None


# ---- the snapshot ----
def refresh():
    """Copy the last run's tables into docs/signoff-values/ (build/signoff/{fogrx,fogrx_ffe,fogrx_crossings})."""
    run = []
    for name in CONFIGS:
        d = ROOT / "build" / "signoff" / name
        rep = json.loads((d / "report.json").read_text())
        # the clone the run was made in: the folder its benches were started from (their *.cmd files)
        cmds = sorted(d.glob("spec/*/*/*.cmd")) + sorted(d.glob("spec/*/*.cmd"))
        m = re.match(r"cd (\S+) &&", cmds[0].read_text()) if cmds else None
        where = Path(m.group(1).split("/build/signoff/")[0]) if m else ROOT
        where = where if where.is_dir() else ROOT
        commit = git(where, "rev-parse", "HEAD") or "unknown"
        # the page and its snapshot, which this script writes, are not the run's inputs
        if git(where, "status", "--porcelain", "--untracked-files=no", "--", ".", ":!docs/signoff-values",
               ":!docs/datasheet.md"):
            commit += " (working tree modified)"
        head = (f"# generated by {ME}: copied from signoff's build/signoff/{name}/spec/values.csv, the run of "
                f"`signoff run signoff/{name}.toml` at commit {commit} (a clone of that commit)\n")
        (SNAP / f"{name}.csv").write_text(head + (d / "spec" / "values.csv").read_text())
        run.append([name, "verdict", "", "", rep["verdict"]])
        run.append([name, "run", "", "", f"commit {commit}, `signoff run signoff/{name}.toml` in a clone of that commit"])
        for it in rep["checks"].get("spec", {}).get("items", []):
            run.append([name, "status", it["name"], "", it["status"]])
        for fig, v in rep["figures"].items():
            if not fig.startswith("spec."):
                run.append([name, "figure", fig, "", v])
        for path, sha in rep.get("inputs", {}).items():
            run.append([name, "input", path, "", sha])
        for bench, figs in LOG_FIGURES.items():
            for log in sorted(d.glob(f"spec/{bench}/*/command.log")) + sorted(d.glob(f"spec/{bench}/command.log")):
                corner = log.parent.name if log.parent.name != bench else ""
                for f in figs:
                    m = re.search(rf"^{f} = (\S+)", log.read_text(), re.M)
                    if m:
                        run.append([name, "log", f"{bench}.{f}", corner, m.group(1)])
    buf = io.StringIO()
    buf.write(f"# generated by {ME}: the same run's report.json verdicts, row status, figures and input hashes, "
              f"and figures from its benches' command.log\n")
    csv.writer(buf, lineterminator="\n").writerows([["config", "kind", "name", "where", "value"]] + run)
    (SNAP / "run.csv").write_text(buf.getvalue())


def read_csv(path):
    return list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))


# ---- the configurations ----
def rows_of(name):
    """[[spec]] rows in signoff's order: the included files (the locked limits, the common part) first, then the
    configuration's own."""
    cfg = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    inc = cfg.get("include", [])
    out, corners = [], cfg.get("corner", [])
    for f in [inc] if isinstance(inc, str) else inc:
        lim = tomllib.loads((ROOT / f).read_text())
        locked = f.endswith(".limits.toml")
        out += [dict(r, source="specification (locked)" if locked else "project") for r in lim.get("spec", [])]
        if not locked:     # the common part's benches and drawn cells belong to the configuration too
            for key in ("bench", "cell"):
                cfg[key] = lim.get(key, []) + cfg.get(key, [])
        corners = corners or lim.get("corner", [])
    out += [dict(r, source="project") for r in cfg.get("spec", [])]
    return cfg, out, corners


def view(name, cfg, row, netlists, used):
    """The view the row's figure is met on (the specification's marks)."""
    bench = row["figure"].split(".")[0]
    if name == "fogrx_ffe":
        return "extracted" if "layout" in netlists else "schematic"
    if bench == "budget":
        return "model (channel)"
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    b = next((b for b in cfg.get("bench", []) if b["name"] == bench), None)
    drawn = {c["name"] for c in cfg.get("cell", []) if c.get("extracted") in used}
    return "extracted" if b and drawn & set(b.get("cell", [])) else "schematic"


def limit(r):
    s = [f"≥ {num(r['min'])}"] if "min" in r else []
    return " and ".join(s + ([f"≤ {num(r['max'])}"] if "max" in r else []))


def status(r, vals):
    if not vals:
        return "not measured"
    ok = all(("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"]) for v in vals)
    return ("stretch " if r.get("stretch") else "") + ("met" if ok else "unmet")


# ---- ports ----
def lane_ports():
    text = (ROOT / "cells" / "fogrx_lane.spice").read_text()
    m = re.search(r"^\.subckt fogrx_lane (.*?)\n(?!\+)", text, re.M | re.S)
    return " ".join(m.group(1).replace("\n+", " ").split()).split()


def groups(ports):
    """Ports with a trailing index grouped by prefix in order: b2 b1 b0 -> ('b', 'b2..b0')."""
    out = []
    for p in ports:
        pre = re.sub(r"\d+$", "", p) if re.search(r"[a-z]\d+$", p) else p
        if out and out[-1][0] == pre and pre != p:
            out[-1][2].append(p)
        else:
            out.append((pre, p, [p]))
    return [(pre, ps[0] if len(ps) == 1 else f"{ps[0]}..{ps[-1]}") for pre, _, ps in out]


def logic_ports():
    text = (ROOT / "rtl" / "fogrx_logic.sv").read_text()
    head = text[text.index("module fogrx_logic"):text.index(");")]
    return re.findall(r"(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", head)


# ---- the page ----
def main():
    live = [(ROOT / "build" / "signoff" / n / "spec" / "values.csv").exists() for n in CONFIGS]
    if all(live):
        SNAP.mkdir(exist_ok=True)
        refresh()
        source = "build/signoff/{fogrx,fogrx_ffe,fogrx_crossings} (the last signoff run; snapshot docs/signoff-values/ refreshed)"
    elif any(live):
        stop("build/signoff holds some of fogrx, fogrx_ffe, fogrx_crossings only: run every configuration or clear build/signoff")
    elif all((SNAP / f"{n}.csv").exists() for n in CONFIGS + ("run",)):
        source = "the committed snapshot docs/signoff-values/ (no signoff run in build/signoff)"
    else:
        stop("no signoff run in build/signoff and no snapshot in docs/signoff-values/")

    run = read_csv(SNAP / "run.csv")
    get = lambda cfg, kind: [r for r in run if r["config"] == cfg and r["kind"] == kind]
    one = lambda cfg, kind, name, where="": next((r["value"] for r in get(cfg, kind)
                                                 if r["name"] == name and r["where"] == where), None)
    cfg0, _, corners = rows_of("fogrx")
    cn = [c["name"] for c in corners]
    L = [f"Generated by `{ME}` (`make datasheet`) from docs/signoff-values/ and signoff/: do not edit by hand.", "",
         "# fogrx datasheet", ""]
    title = (ROOT / "README.md").read_text().splitlines()[0].lstrip("# ")
    loss = next((r["value"] for r in read_csv(SNAP / "fogrx.csv") if r["row"] == "channel_loss"), "?")
    vdds, temps = [c["vdd"] for c in corners], [c["temp"] for c in corners]
    nbits = sum(1 for p in lane_ports() if re.fullmatch(r"d\d+", p))
    L += [f"**{title}.** The receive half of a backplane port: it takes the pads of a stripline channel with two "
          f"connectors ({num(loss)} dB insertion loss at 625 MHz, signoff's channel_loss) to a {nbits}-bit word on the "
          "word clock, with no elastic buffer. Termination, a digitally controlled feed-forward equaliser whose "
          "boost is trained by comparing the equaliser's power with a limiter's, a half-rate Alexander phase "
          "detector on four StrongARM samplers, a four-stage ring VCO and 1:5 demultiplexers are hand-written SPICE "
          "on the SKY130 devices; the training sequencer, the CDR's integral path, the PRBS checker and the "
          "registers are SystemVerilog (rtl/). The equaliser is drawn (layout/fogrx_ffe.tcl).", ""]
    L += ["## Conditions", "", f"Supply {num(min(vdds))} to {num(max(vdds))} V, junction {num(min(temps))} to "
          f"{num(max(temps))} °C, at the corners of signoff/fogrx.limits.toml:", "",
          "| corner | process | vdd (V) | temp (°C) | res, cap |", "|---|---|---|---|---|"]
    L += [f"| {c['name']} | {c['process']} | {num(c['vdd'])} | {num(c['temp'])} | "
          f"{c.get('res', 'nominal')}, {c.get('cap', 'nominal')} |" for c in corners]

    L += ["", "## Rows", ""]
    for name in CONFIGS:
        cfg, rows, ccorners = rows_of(name)
        cn = [c["name"] for c in ccorners]
        vals = read_csv(SNAP / f"{name}.csv")
        head = (SNAP / f"{name}.csv").read_text().splitlines()[0]
        used = {r["name"] for r in get(name, "input")}
        st = {r["name"]: r["value"] for r in get(name, "status")}
        L += [f"### {name} (verdict {one(name, 'verdict', '')})", "",
              f"Run: {one(name, 'run', '')} (snapshot docs/signoff-values/{name}.csv). "
              "Figures at each corner as signoff recorded them; '-' where the row is not judged at that corner.", ""]
        if name == "fogrx":
            L += ["View: **extracted** = the bench simulates the drawn equaliser's extraction (every bench holding "
                  "fogrx_ffe) and the other blocks' schematics; **schematic** = no drawn block in the bench; "
                  "**model** = the real-number model with rtl/ closed around it; **RTL** = the logic's bench.", ""]
        L += ["| row | about | limit | unit | " + " | ".join(cn) + " | status | view | source |",
              "|---|---|---|---|" + "---|" * len(cn) + "---|---|---|"]
        for r in rows:
            mine = [v for v in vals if v["row"] == r["name"]]
            fv = [float(v["value"]) for v in mine]
            s = status(r, fv)
            if st.get(r["name"]) == "error":      # a corner's bench gave no value: signoff judges the row unmet
                s = "no value at a corner"
            elif r["name"] in st and (st[r["name"]] == "pass") != (s in ("met", "stretch met")):
                stop(f"{name}:{r['name']} is {st[r['name']]} in signoff's report but {s} against its limit here")
            cells = []
            for c in cn:
                at = [v for v in mine if v["where"].split()[0] == c]
                if len(at) > 1:
                    w = max(at, key=lambda v: -float(v["value"]) if "min" in r else float(v["value"]))
                    cells.append(f"{num(w['value'])} (worst of {len(at)} samples)")
                else:
                    cells.append(num(at[0]["value"]) if at else "-")
            b = next((b for b in cfg.get("bench", []) if b["name"] == r["figure"].split(".")[0]), {})
            about = r["about"] + "".join(f" ({t})" for t in (r.get("reason"), b.get("no_corners")) if t)
            L.append(f"| {r['name']} | {about.replace('|', chr(92) + '|')} | {limit(r)} | {r['unit']} | " + " | ".join(cells)
                     + f" | {s} | {view(name, cfg, r, {v['netlist'] for v in mine}, used)} | {r['source']} |")
        L.append("")

    L += ["## Pins", "", "The slice, `fogrx_lane` (cells/fogrx_lane.spice), in port order:", "",
          "| pin | dir | function |", "|---|---|---|"]
    for pre, label in groups(lane_ports()):
        d, w = LANE_PINS.get(pre, ("?", None))
        if w is None:
            print(f"datasheet: no word for lane pin {label}")
        L.append(f"| {label} | {d} | {w or ''} |")
    L += ["", "The logic, `fogrx_logic` (rtl/fogrx_logic.sv):", "", "| port | dir | width | function |",
          "|---|---|---|---|"]
    for d, width, p in logic_ports():
        if p not in LOGIC_PINS:
            print(f"datasheet: no word for logic port {p}")
        L.append(f"| {p} | {'in' if d == 'input' else 'out'} | {width or '1'} | {LOGIC_PINS.get(p, '')} |")

    L += ["", "## Supply current and energy", "",
          "The lane bench's mean vdd current over the checked bits (the reference current included) and the energy "
          "a bit from it; power = current × vdd of the corner (derived here). The energy row is judged at "
          + ", ".join(next(r for r in rows_of("fogrx")[1] if r["name"] == "energy").get("corners", cn)) + " only.",
          "", "| corner | vdd (V) | idd (mA) | power (mW, derived) | energy (pJ/bit) |", "|---|---|---|---|---|"]
    for c in corners:
        i, e = one("fogrx", "log", "lane.idd_ma", c["name"]), one("fogrx", "log", "lane.energy_pj_per_bit", c["name"])
        p = num(float(i) * c["vdd"], 4) if i else "-"
        L.append(f"| {c['name']} | {num(c['vdd'])} | {num(i) if i else '-'} | {p} | {num(e) if e else '-'} |")
    L += ["", "The architecture's per-block current budgets are plans, not measurements, and are not repeated here; "
          "no block's own current is measured in the lane."]

    area = one("fogrx_ffe", "figure", "fogrx_ffe.area_um2")
    wire = one("fogrx_ffe", "figure", "fogrx_ffe.wiring_fF")
    fa = [r for r in get("fogrx", "log") if r["name"] in ("flow.area_um2", "flow.cell_count")]
    sa, sc = one("fogrx", "log", "logic.synth_area_um2", "tt"), one("fogrx", "log", "logic.synth_cells", "tt")
    L += ["", "## Area", "", "| block | area (µm²) | note |", "|---|---|---|",
          f"| fogrx_ffe, drawn | {num(area) if area else 'not measured'} | signoff's fogrx_ffe.area_um2 (fogrx_ffe run); "
          f"{num(wire) if wire else '?'} fF of extracted wiring |"]
    if fa:
        a = next((r["value"] for r in fa if r["name"] == "flow.area_um2"), "?")
        n = next((r["value"] for r in fa if r["name"] == "flow.cell_count"), "?")
        L.append(f"| fogrx_logic, routed | {num(a)} | OpenROAD flow on sky130hd, {num(n)} cells |")
    else:
        L.append("| fogrx_logic, routed | not yet measured | the OpenROAD flow has not run in this snapshot |")
    if sa:
        L.append(f"| fogrx_logic, synthesised | {num(sa)} | Yosys on sky130_fd_sc_hd before placement, {num(sc)} "
                 "cells (logic bench); not a layout area |")
    L += ["| the other blocks | not drawn | schematics only |"]

    L += ["", "## Plots", ""]
    for png in sorted((ROOT / "docs" / "plots").glob("*.png")):
        what, made = PLOTS.get(png.stem, (png.stem, "?"))
        L.append(f"- `docs/plots/{png.name}`: {what} (written by `{made}`).")

    L += ["", "## The run against these sources", ""]
    for sha in sorted({m.group(1) for n in CONFIGS if (m := re.match(r"commit ([0-9a-f]{40})", one(n, "run", "")))}):
        diff = git(ROOT, "diff", "--name-only", sha, "HEAD", "--", *SOURCES)
        if diff is None:
            L.append(f"- Commit {sha[:7]} is not in this repository's history: its sources are not compared.")
        else:
            L.append(f"- Files of {', '.join(SOURCES)} changed since the run's commit {sha[:7]} (`git diff {sha[:7]} "
                     f"HEAD` where this page was written): {', '.join(diff.split()) or 'none'}.")
    for name in CONFIGS:
        drawn = sorted(r["name"] for r in get(name, "input") if r["name"].startswith("build/"))
        L.append(f"- Build outputs the {name} run read (built in its clone, not committed): {', '.join(drawn) or 'none'}.")

    L += ["", "## Not met", "", "signoff/pending as it stands (each key, then its reason):", ""]
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, why = line.partition(" ")
            L.append(f"- `{key}` {why.strip()}")
    OUT.write_text("\n".join(L) + "\n")
    print(f"datasheet: wrote {OUT.relative_to(ROOT)} from {source}")


if __name__ == "__main__":
    main()
