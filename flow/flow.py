#!/usr/bin/env python3
"""flow bench: fogrx_logic (rtl/) through the kit's stock OpenROAD-flow-scripts on sky130hd, and its figures.

    python3 flow/flow.py [--wd DIR] [--cores N] [--no-klayout] [--png]     (`make flow`; a command bench, no corners)

Runs $FLOW_HOME/Makefile with flow/config.mk in the run folder ($SIGNOFF_DIR, else build/flow/run; its
logs/ objects/ reports/ results/ are emptied first): synth, floorplan, place, cts (flow/post_cts.tcl repairs
timing after the tree), route, finish. Then, on the routed design (6_final.odb with the flow's 6_final.spef):

  timing      one OpenROAD session a corner, one corner's Liberty loaded (slow: ss_100C_1v60, fast: ff_n40C_1v95),
              the committed SDC read with the tree built (clocks propagated, pcmp_ck as a generated clock, whose
              latency would mix the corners in one session): worst setup and hold slack, and the max slew,
              capacitance and fanout violations of report_check_types (a fanout row whose excess is antenna
              diodes set aside, as signoff does; fanout_rows_with_diodes counts every row)
  drc         the detailed router's count (its own report, 5_route_drc.rpt) and KLayout's sky130A_mr.drc (feol,
              beol, offgrid) on 6_final.gds with the pins copied from datatype 16 to 20 (the flow writes them on 16)
  size        cells and their area from the routed database, fill, decap and tap cells left out (antenna
              diodes counted); the die's area
  --png       also writes docs/plots/flow_logic.png (the routed block, KLayout, the platform's layer colours)

Prints `# ` progress lines, then `name = number`: setup_slack_ns and hold_slack_ns (the worse corner),
drc_errors (the router's plus KLayout's), electrical_violations (slew + capacitance + fanout at both corners),
area_um2, cell_count, die_um2, cpu_s (this process and every child). Exits non-zero, with one line saying what,
when a stage fails or a report is missing or unread; a figure is never guessed.
Under signoff (SIGNOFF_CORNER set), the bench's three corner runs share one routed design: once_per_signoff_run;
`make signoff` starts that design first, in the background (--prebuild FOLDER), and the bench takes it.
"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PLATFORM = FLOW_HOME / "platforms" / "sky130hd"
LIBDIR = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": LIBDIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
           "fast": LIBDIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DRC_DECK = PDK_ROOT / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
PNG = ROOT / "docs" / "plots" / "flow_logic.png"


class FlowError(Exception):
    pass


def say(msg):
    print(f"# {msg}", flush=True)


def run(cmd, cwd, log, env):
    with open(log, "w") as f:
        r = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env)
    return r.returncode


# ---- timing on the routed design, one corner a session
STA_TCL = r"""
read_lef {tlef}
read_lef {sclef}
read_liberty {lib}
read_db {odb}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
set ws [sta::worst_slack_cmd max]
set wh [sta::worst_slack_cmd min]
puts "fogrx setup_ws $ws"
puts "fogrx hold_ws $wh"
puts "fogrx setup_viol [sta::endpoint_violation_count max]"
puts "fogrx hold_viol [sta::endpoint_violation_count min]"
# counted from report_check_types's own lists (sta::max_fanout_violation_count crashes here with a fanout limit)
report_check_types -max_slew -violators > {rpt}_max_slew.rpt
report_check_types -max_capacitance -violators > {rpt}_max_cap.rpt
report_check_types -max_fanout -violators > {rpt}_max_fanout.rpt
# A fanout row whose excess is antenna diodes (the route stage's repair adds them after the last repair_design) is
# not a load: set aside, as signoff's electrical check does, and listed.
set f [open {rpt}_max_fanout.rpt]; set txt [read $f]; close $f
set nv 0
foreach {{all pin limit fo}} [regexp -all -inline -line {{^(\S+)\s+(\d+)\s+(\d+)\s.*\(VIOLATED\)}} $txt] {{
  set d 0
  if {{[catch {{set net [get_nets -of_objects [get_pins $pin]]}}]}} {{
    set net [get_nets -of_objects [get_ports $pin]]
  }}
  foreach p [get_pins -of_objects $net] {{
    if {{[string match *__diode_* [get_property [get_cells -of_objects $p] ref_name]]}} {{ incr d }}
  }}
  puts "fogrx fanout_row $pin $fo limit $limit diodes $d"
  if {{$fo - $d > $limit}} {{ incr nv }}
}}
puts "fogrx max_fanout $nv"
puts "fogrx checks written"
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay max -fields {{fanout slew}} -digits 3
"""

SIZE_TCL = r"""
read_lef {tlef}
read_lef {sclef}
read_db {odb}
set block [ord::get_db_block]
set n 0; set a 0.0; set nd 0; set nf 0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  set name [$m getName]
  set t [$m getType]
  if {{[regexp {{fill|decap|tap}} $name] || $t eq "CORE_SPACER" || $t eq "CORE_WELLTAP"}} {{ incr nf; continue }}
  if {{$t eq "CORE_ANTENNACELL"}} {{ incr nd }}
  incr n
  set a [expr {{$a + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}}]
}}
set die [$block getDieArea]
set core [$block getCoreArea]
puts "fogrx cells $n"
puts "fogrx diodes $nd"
puts "fogrx physical $nf"
puts "fogrx cell_area $a"
puts "fogrx die [expr {{double([$die dx]) * [$die dy] / $dbu / $dbu}}]"
puts "fogrx die_w [expr {{double([$die dx]) / $dbu}}] die_h [expr {{double([$die dy]) / $dbu}}]"
puts "fogrx core [expr {{double([$core dx]) * [$core dy] / $dbu / $dbu}}]"
"""

PINS_PY = r"""
import pya
# src, dst: given by -rd
ly = pya.Layout(); ly.read(src)
for li in list(ly.layer_indexes()):
    info = ly.get_info(li)
    if info.datatype != 16:
        continue
    to = ly.layer(info.layer, 20)
    for c in ly.each_cell():
        c.shapes(to).insert(c.shapes(li))
ly.write(dst)
"""

PNG_PY = r"""
import pya
# gds, out: given by -rd. Cell outlines (li1) faint, then met1 to met5 in their own colours.
view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for src, colour, pattern in (("67/20", 0xd0d0d0, 1), ("68/20", 0x3050ff, 5), ("69/20", 0xe03030, 5),
                             ("70/20", 0x20a040, 5), ("71/20", 0xc060c0, 9), ("72/20", 0xe0a000, 9)):
    lp = pya.LayerPropertiesNode()
    lp.source = src
    lp.fill_color = lp.frame_color = colour
    lp.dither_pattern = pattern
    view.insert_layer(view.end_layers(), lp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(out, 640, 640, 0, 0, 0, pya.DBox(), False)
"""


def parse(pattern, text, what):
    m = re.search(pattern, text, re.M)
    if not m:
        raise FlowError(f"flow: {what} not found")
    return m.group(1)


def sta_corner(corner, lib, results, wd, env):
    tcl = wd / f"sta_{corner}.tcl"
    tcl.write_text(STA_TCL.format(tlef=PLATFORM / "lef/sky130_fd_sc_hd.tlef",
                                  sclef=PLATFORM / "lef/sky130_fd_sc_hd_merged.lef", lib=lib,
                                  odb=results / "6_final.odb", sdc=FLOW / "fogrx_logic.sdc",
                                  spef=results / "6_final.spef", rpt=wd / f"sta_{corner}"))
    log = wd / f"sta_{corner}.log"
    rc = run(["openroad", "-no_init", "-no_splash", "-exit", tcl], wd, log, env)
    text = log.read_text()
    if rc != 0 or re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError(f"flow: timing at the {corner} corner failed ({log})")
    if re.search(r"\[WARNING STA-\d+\] .*(not found|no clocks|no pins)", text):
        raise FlowError(f"flow: the SDC names something the routed design lacks at {corner} ({log})")
    out = {}
    for key in ("setup_ws", "hold_ws", "setup_viol", "hold_viol"):
        out[key] = float(parse(rf"^fogrx {key} (\S+)$", text, f"{key} at the {corner} corner ({log})"))
    out["setup_ws"] *= 1e9  # OpenSTA's commands give seconds
    out["hold_ws"] *= 1e9
    parse(r"^(fogrx checks written)$", text, f"the electrical checks at the {corner} corner ({log})")
    for key in ("max_slew", "max_cap", "max_fanout"):
        rpt = wd / f"sta_{corner}_{key}.rpt"
        if not rpt.exists():
            raise FlowError(f"flow: {rpt} missing")
        out[key] = len(re.findall(r"\(VIOLATED\)", rpt.read_text()))
    rows = re.findall(r"^fogrx fanout_row (\S+) (\d+) limit (\d+) diodes (\d+)$", text, re.M)
    if len(rows) != out["max_fanout"]:
        raise FlowError(f"flow: the fanout rows at the {corner} corner were not all read ({log})")
    out["fanout_with_diodes"] = out["max_fanout"]
    out["max_fanout"] = int(parse(r"^fogrx max_fanout (\d+)$", text, f"fanout count at the {corner} corner"))
    for pin, fo, lim, d in rows:
        say(f"{corner}: fanout {fo} (limit {lim}) at {pin}, {d} of them antenna diodes")
    return out


def router_drc(reports, logs):
    rpt = reports / "5_route_drc.rpt"
    if not rpt.exists():
        raise FlowError(f"flow: the detailed router's DRC report is missing ({rpt})")
    n = len(re.findall(r"^\s*violation type:", rpt.read_text(), re.M))
    metrics = logs / "5_2_route.json"
    if metrics.exists():
        m = json.loads(metrics.read_text())
        k = m.get("detailedroute__route__drc_errors")
        if k is not None and int(k) != n:
            raise FlowError(f"flow: router DRC report ({n}) and metrics ({k}) disagree")
    return n


def klayout_drc(results, wd, env):
    gds = results / "6_final.gds"
    if not gds.exists():
        raise FlowError(f"flow: {gds} missing")
    pins = wd / "pins_to_20.py"
    pins.write_text(PINS_PY)
    fixed = wd / "fogrx_logic_drc.gds"
    if run(["klayout", "-zz", "-r", pins, "-rd", f"src={gds}", "-rd", f"dst={fixed}"], wd,
           wd / "klayout_pins.log", env) != 0 or not fixed.exists():
        raise FlowError(f"flow: copying the pins to datatype 20 failed ({wd / 'klayout_pins.log'})")
    rdb = wd / "klayout_drc.lyrdb"
    log = wd / "klayout_drc.log"
    rc = run(["klayout", "-b", "-r", DRC_DECK, "-rd", f"input={fixed}", "-rd", "top_cell=fogrx_logic",
              "-rd", "thr=2", "-rd", f"report={rdb}", "-rd", "feol=true", "-rd", "beol=true",
              "-rd", "offgrid=true"], wd, log, env)
    if rc != 0 or not rdb.exists():
        raise FlowError(f"flow: KLayout DRC did not run ({log})")
    text = rdb.read_text()
    items = len(re.findall(r"<item>", text))
    cats = {}
    for m in re.finditer(r"<item>\s*<tags>.*?</tags>\s*<category>'?([^<']+)'?</category>", text, re.S):
        cats[m.group(1)] = cats.get(m.group(1), 0) + 1
    return items, cats


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--wd", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow" / "run"))
    ap.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", os.cpu_count() or 2)),
                    help="NUM_CORES (default: FLOW_CORES, else every core)")
    ap.add_argument("--no-klayout", action="store_true", help="skip KLayout's DRC (drc_errors is then not printed)")
    ap.add_argument("--png", action="store_true", help="write docs/plots/flow_logic.png")
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                    help="a make variable over config.mk's, for trials (figures quoted in docs come without it)")
    ap.add_argument("--reports-only", action="store_true",
                    help="read the run folder's finished flow again (no stage is run; flow_wall_s is not printed)")
    args = ap.parse_args()
    t0 = time.time()
    wd = Path(args.wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    for sub in ("home",) if args.reports_only else ("logs", "objects", "reports", "results", "home"):
        shutil.rmtree(wd / sub, ignore_errors=True)
    (wd / "home").mkdir()
    env = dict(os.environ)
    env.update(HOME=str(wd / "home"), TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK_ROOT))
    env.pop("SDC_FILE", None)
    make = ["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={wd}",
            f"NUM_CORES={args.cores}"] + args.set
    sub = Path("sky130hd") / "fogrx_logic" / "base"
    results, reports, logs = wd / "results" / sub, wd / "reports" / sub, wd / "logs" / sub

    say(f"run folder {wd}, NUM_CORES = {args.cores}" + "".join(f", {v}" for v in args.set))
    for stage in [] if args.reports_only else STAGES:
        ts = time.time()
        say(f"stage {stage} ...")
        log = wd / f"make_{stage}.log"
        if run(make + [stage], wd, log, env) != 0:
            raise FlowError(f"flow: stage {stage} failed ({log})")
        say(f"stage {stage} done, {time.time() - ts:.0f} s wall")
    wall_flow = time.time() - t0

    say("timing on the routed design, one corner a session")
    sta = {c: sta_corner(c, lib, results, wd, env) for c, lib in CORNERS.items()}
    for c, s in sta.items():
        say(f"{c}: setup {s['setup_ws']:.3f} ns ({s['setup_viol']:.0f} endpoints violated), "
            f"hold {s['hold_ws']:.3f} ns ({s['hold_viol']:.0f}), slew/cap/fanout "
            f"{s['max_slew']:.0f}/{s['max_cap']:.0f}/{s['max_fanout']:.0f} ({wd / f'sta_{c}.log'})")

    say("size from the routed database")
    size_tcl = wd / "size.tcl"
    size_tcl.write_text(SIZE_TCL.format(tlef=PLATFORM / "lef/sky130_fd_sc_hd.tlef",
                                        sclef=PLATFORM / "lef/sky130_fd_sc_hd_merged.lef",
                                        odb=results / "6_final.odb"))
    if run(["openroad", "-no_init", "-no_splash", "-exit", size_tcl], wd, wd / "size.log", env) != 0:
        raise FlowError(f"flow: reading the routed database failed ({wd / 'size.log'})")
    st = (wd / "size.log").read_text()
    size = {k: float(parse(rf"^fogrx {k} (\S+)", st, f"{k} (size.log)"))
            for k in ("cells", "diodes", "physical", "cell_area", "die", "core")}
    die_w, die_h = parse(r"^fogrx die_w (\S+)", st, "die width"), parse(r"die_h (\S+)", st, "die height")
    say(f"die {die_w} x {die_h} um, "
        f"core {size['core']:.0f} um^2, {size['physical']:.0f} fill/decap/tap cells left out, "
        f"{size['diodes']:.0f} antenna diodes counted")

    say("DRC: the detailed router's report")
    n_router = router_drc(reports, logs)
    n_klayout = None
    if not args.no_klayout:
        say("DRC: KLayout sky130A_mr.drc on 6_final.gds (pins copied to datatype 20)")
        n_klayout, cats = klayout_drc(results, wd, env)
        for k, v in sorted(cats.items()):
            say(f"  KLayout {k}: {v}")

    if args.png:
        script = wd / "png.py"
        script.write_text(PNG_PY)
        PNG.parent.mkdir(parents=True, exist_ok=True)
        rc = run(["klayout", "-zz", "-r", script, "-rd", f"gds={results / '6_final.gds'}",
                  "-rd", f"out={PNG}"], wd, wd / "png.log", env)
        if rc != 0 or not PNG.exists():
            raise FlowError(f"flow: the PNG was not written ({wd / 'png.log'})")
        say(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")

    setup = min(s["setup_ws"] for s in sta.values())
    hold = min(s["hold_ws"] for s in sta.values())
    elec = sum(s[k] for s in sta.values() for k in ("max_slew", "max_cap", "max_fanout"))
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(r.ru_utime + r.ru_stime for r in ru)
    say(f"whole bench wall {time.time() - t0:.0f} s")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for c, s in sta.items():
        print(f"setup_slack_{c}_ns = {s['setup_ws']:.4f}")
        print(f"hold_slack_{c}_ns = {s['hold_ws']:.4f}")
    print(f"drc_router_errors = {n_router}")
    if n_klayout is not None:
        print(f"drc_klayout_errors = {n_klayout}")
        print(f"drc_errors = {n_router + n_klayout}")
    print(f"electrical_violations = {elec:.0f}")
    print(f"fanout_rows_with_diodes = {sum(s['fanout_with_diodes'] for s in sta.values()):.0f}")
    print(f"area_um2 = {size['cell_area']:.1f}")
    print(f"cell_count = {size['cells']:.0f}")
    print(f"die_um2 = {size['die']:.1f}")
    if not args.reports_only:
        print(f"flow_wall_s = {wall_flow:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


def inputs_hash():
    """A hash of what the routed design follows from: rtl/*.sv and the flow's own files."""
    import hashlib
    h = hashlib.sha256()
    for f in sorted((ROOT / "rtl").glob("*.sv")) + sorted(FLOW.glob("*")):
        if f.is_file():
            h.update(f.name.encode() + b"\0" + f.read_bytes())
    return h.hexdigest()


def build_into(folder, argv):
    """Run this bench with --wd FOLDER/run (and argv), print its output, and keep output.txt and status in FOLDER
    for the runs that take it. Returns the exit status."""
    r = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--wd", str(folder / "run")] + argv,
                       text=True, stdout=subprocess.PIPE, stderr=sys.stderr)
    print(r.stdout, end="", flush=True)
    (folder / "output.txt").write_text(r.stdout)
    (folder / "status").write_text(str(r.returncode))
    return r.returncode


def prebuild(folder, argv):
    """`make signoff` starts the flow at once in the background (--prebuild FOLDER), so that it runs beside the
    other benches from the start rather than when signoff reaches the flow's rows; the bench then takes its output
    (once_per_signoff_run, FOGRX_FLOW_PREBUILT). The folder is emptied first, and its stamp is the inputs' hash,
    which the bench checks."""
    import fcntl
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stamp = inputs_hash()
        rc = build_into(folder, argv)
        (folder / "stamp").write_text(stamp)
        return rc


def take_prebuilt():
    """The output of `make signoff`'s background flow, once it has finished, if it was built from the inputs as they
    are now; else None (the bench then builds the design itself)."""
    import fcntl
    folder = os.environ.get("FOGRX_FLOW_PREBUILT")
    if not folder or not (Path(folder) / "lock").exists():
        return None
    folder = Path(folder)
    with open(folder / "lock") as lock:
        fcntl.flock(lock, fcntl.LOCK_SH)                   # waits while the background flow runs
        if not (folder / "stamp").exists() or (folder / "stamp").read_text() != inputs_hash():
            say(f"the background flow in {folder} is missing or was built from other inputs: not taken")
            return None
        return (folder / "output.txt").read_text(), int((folder / "status").read_text())


def once_per_signoff_run():
    """signoff runs a command bench once a corner even with no_corners, three at a time; the flow has no corner, so
    the first of them builds the routed design and the others wait for it and print the same figures. The shared
    folder lies beside the corners' run folders (build/signoff/NAME/spec/flow/shared), which signoff empties at the
    start of every run, so nothing is taken from an earlier run. Returns the exit status."""
    import fcntl
    shared = Path(os.environ["SIGNOFF_DIR"]).resolve().parent / "shared"
    shared.mkdir(parents=True, exist_ok=True)
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)                   # held until this process has the result
        done = shared / "output.txt"
        if not done.exists():
            pre = take_prebuilt()
            if pre is not None:
                say(f"corner {os.environ.get('SIGNOFF_CORNER')}: the routed design built by `make signoff` in the "
                    f"background from these inputs ({os.environ['FOGRX_FLOW_PREBUILT']}); its figures")
                (shared / "status").write_text(str(pre[1]))
                done.write_text(pre[0])
                print(pre[0], end="", flush=True)
                return pre[1]
        if done.exists():
            say(f"corner {os.environ.get('SIGNOFF_CORNER')}: the routed design was built by this signoff run's "
                f"bench at another corner ({shared}); its figures, printed again")
            print(done.read_text(), end="", flush=True)
            return int((shared / "status").read_text())
        say(f"corner {os.environ.get('SIGNOFF_CORNER')}: building the routed design once for this signoff run "
            f"in {shared / 'run'}")
        return build_into(shared, sys.argv[1:])


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2 and sys.argv[1] == "--prebuild":
            sys.exit(prebuild(sys.argv[2], sys.argv[3:]))
        if os.environ.get("SIGNOFF_CORNER") and os.environ.get("SIGNOFF_DIR") and "--wd" not in sys.argv:
            sys.exit(once_per_signoff_run())
        sys.exit(main())
    except FlowError as e:
        print(str(e), flush=True)
        sys.exit(1)
