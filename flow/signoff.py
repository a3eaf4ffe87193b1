#!/usr/bin/env python3
"""Sign-off drivers for orslice: Magic DRC, KLayout DRC, Magic extraction, netgen LVS.

stdlib only.  Every tool run has stdin=/dev/null (Magic waits on stdin after a Tcl error, see RECIPES s2) and
runs under its hang guard (flow/guards.py) in its own process group, because magic/klayout/netgen are shell
wrappers: killing only the wrapper would leave the real tool running.  A guard that fires fails the run.

CLI:
  python3 flow/signoff.py drc FILE.gds CELL...              exit 0 clean, 1 violations, 2 tool error
  python3 flow/signoff.py extract FILE.gds CELL...          writes CELL.lvs.spice / CELL.pex.spice
  python3 flow/signoff.py lvs FILE.gds CELL SCHEMATIC [--sch-cell NAME]
                                                            exit 0 match, 1 mismatch, 2 tool error
  common option: --workdir DIR (default build/signoff/<gds stem>/), -j N (parallel jobs)
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor

import guards
import kit
from atomic import write_atomic

FLOW = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(FLOW)
SENTINEL = "MAGIC_SCRIPT_ERROR"


class SignoffError(Exception):
    """A tool could not produce a trustworthy result (not: the design has violations)."""


class SignoffHang(SignoffError, guards.HangGuardError):
    """A tool was killed by its hang guard (flow/guards.py): the run fails."""


def _pdk(rel):
    try:
        p = kit.kit_path("libs.tech", rel)
    except kit.KitError as e:
        raise SignoffError(str(e)) from None
    if not os.path.isfile(p):
        raise SignoffError(f"PDK file missing: {p}")
    return p


def _tool(name):
    p = shutil.which(name)
    if not p:
        raise SignoffError(f"tool '{name}' not found on PATH")
    return p


def _run(cmd, cwd, kind, env=None, log=None, what=None):
    """Run cmd under the hang guard of KIND (flow/guards.py: magic, klayout, netgen, openroad); return (rc,
    combined output).  A guard that fires kills the whole process group and raises SignoffHang."""
    os.makedirs(cwd, exist_ok=True)
    full_env = dict(os.environ, **(env or {}))
    what = what or os.path.basename(cmd[0])
    try:
        r = guards.capture(cmd, kind, what, cwd=cwd, env=full_env, stderr=subprocess.STDOUT, errors="replace")
    except guards.HangGuardError as e:
        raise SignoffHang(f"{e} (log {log})" if log else str(e)) from None
    if log:
        with open(log, "w") as f:
            f.write(r.stdout)
    return r.returncode, r.stdout


def _magic(script, env, cwd, log):
    """Run a flow/*.tcl Magic script; raise on sentinel or missing tool."""
    cmd = [_tool("magic"), "-dnull", "-noconsole", "-rcfile",
           _pdk(f"magic/{kit.NAME}.magicrc"), os.path.join(FLOW, script)]
    rc, out = _run(cmd, cwd, "magic", env=env, log=log, what=f"magic {script}")
    for line in out.splitlines():
        if line.startswith(SENTINEL):
            raise SignoffError(f"magic {script}: {line[len(SENTINEL) + 2:]} (log {log})")
    if rc != 0:
        raise SignoffError(f"magic {script} exited {rc} (log {log})")
    return out


def _workdir(gds, workdir=None):
    if not os.path.isfile(gds):   # fail before spawning any tool
        raise SignoffError(f"GDS not found: {gds}")
    if workdir:
        return os.path.abspath(workdir)
    stem = os.path.splitext(os.path.basename(gds))[0]
    return os.path.join(REPO, "build", "signoff", stem)


def magic_drc(gds, cells, workdir=None):
    """Full-style Magic DRC of several top cells in one Magic run.
    Returns {cell: [(rule, (x0, y0, x1, y1) in um), ...]}."""
    gds = os.path.abspath(gds)
    wd = _workdir(gds, workdir)
    tag = cells[0] if len(cells) == 1 else f"{len(cells)}cells"
    out = _magic("magic_drc.tcl", {"GDS": gds, "CELLS": " ".join(cells)}, wd,
                 os.path.join(wd, f"magic_drc.{tag}.log"))
    res, counts, cur, rule = {}, {}, None, None
    for line in out.splitlines():
        if line.startswith("CELL "):
            cur = line[5:].strip()
            res[cur] = []
        elif line.startswith("RULE: "):
            rule = line[6:].strip()
        elif line.startswith("  BOX ") and cur is not None:
            res[cur].append((rule, tuple(float(v) for v in line.split()[1:5])))
        elif line.startswith("DRC_BOXES "):
            _, c, n = line.split()
            counts[c] = int(n)
    # A cell without its DRC_BOXES line, or a count that disagrees with the boxes parsed,
    # means the output was truncated or misparsed: never report that as "clean".
    for c in cells:
        if c not in counts or counts[c] != len(res.get(c, [])):
            raise SignoffError(f"magic DRC output incomplete for {c} (log in {wd})")
    return res


def klayout_drc(gds, cell, workdir=None, threads=1):
    """KLayout sky130A_mr.drc (feol+beol+offgrid) on ONE top cell (the deck's source()
    takes a single top cell; a GDS with several tops and no top_cell is an error).
    Returns [(category, value), ...], one entry per lyrdb item."""
    gds = os.path.abspath(gds)
    wd = _workdir(gds, workdir)
    os.makedirs(wd, exist_ok=True)
    # report= must be absolute, else the deck writes it next to the input GDS (RECIPES s3).
    report = os.path.join(wd, f"{cell}.lyrdb")
    if os.path.exists(report):
        os.remove(report)   # a failed run must not leave a stale (clean) report behind
    cmd = [_tool("klayout"), "-b", "-r", _pdk(f"klayout/drc/{kit.NAME}_mr.drc"),
           "-rd", f"input={gds}", "-rd", f"top_cell={cell}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"]
    log = os.path.join(wd, f"klayout_drc.{cell}.log")
    rc, out = _run(cmd, wd, "klayout", log=log, what=f"klayout DRC {cell}")
    if rc != 0 or not os.path.isfile(report):
        err = next((l for l in out.splitlines() if l.startswith("ERROR")), f"rc={rc}")
        raise SignoffError(f"klayout DRC {cell}: {err} (log {log})")
    return parse_lyrdb(report, cell)


def klayout_drc_set(views, workdir, threads=1, tag="set"):
    """The kit's KLayout deck on many views in one run (flow/drc_set.py): VIEWS [(gds, cell)] placed apart under
    one top cell; returns {(gds, cell): [(category, value), ...]}, each report item given to the view it lies in."""
    import drc_set   # KLayout's Python module, needed here only
    wd = os.path.abspath(workdir)
    os.makedirs(wd, exist_ok=True)
    gds = os.path.join(wd, f"drc_{tag}.gds")
    top = f"drc_{tag}"
    try:
        regions = drc_set.compose([(os.path.abspath(g), c) for g, c in views], gds, top)
        klayout_drc(gds, top, wd, threads)
        got = drc_set.attribute(parse_lyrdb(os.path.join(wd, f"{top}.lyrdb"), top, with_cell=True), regions, top)
    except drc_set.SetError as e:
        raise SignoffError(f"klayout DRC set {tag}: {e}") from None
    return {(g, c): got[os.path.abspath(g), c] for g, c in views}


def parse_lyrdb(path, cell=None, with_cell=False):
    """[(category, values)] of a KLayout report database, or with WITH_CELL [(category, values, cell reported in)]."""
    root = ET.parse(path).getroot()
    top = root.findtext("top-cell")
    if cell is not None and top != cell:
        raise SignoffError(f"{path}: top-cell is {top!r}, expected {cell!r}")
    items = []
    for it in root.iter("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        vals = [v.text or "" for v in it.iter("value")]
        items.append((cat, " ; ".join(vals)) + (((it.findtext("cell") or top).strip(),) if with_cell else ()))
    return items


def extract(gds, cell, outdir):
    """Magic extraction -> (outdir/cell.lvs.spice, outdir/cell.pex.spice)."""
    gds, outdir = os.path.abspath(gds), os.path.abspath(outdir)
    _workdir(gds)   # existence check only
    outs = (os.path.join(outdir, f"{cell}.lvs.spice"), os.path.join(outdir, f"{cell}.pex.spice"))
    for f in outs:  # a failed run must not leave the previous netlist to be LVS'd
        if os.path.exists(f):
            os.remove(f)
    _magic("magic_extract.tcl", {"GDS": gds, "CELL": cell, "OUT_DIR": outdir}, outdir,
           os.path.join(outdir, f"magic_extract.{cell}.log"))
    # Magic writes devices and parasitics in a run-dependent order: every simulation of the netlist, and its hash,
    # must not depend on the run that extracted it
    if os.path.isfile(outs[1]):
        canonical_netlist(outs[1])
    return outs


def canonical_netlist(path):
    """Rewrites a Magic-extracted netlist in a canonical order (in place): Magic writes the same devices and
    parasitic capacitors in a run-dependent order, which would change the netlist hash and the
    simulator's summation order. Devices (X...) and capacitors (C...) inside the .subckt are sorted by
    their connections and values (a capacitor's two nodes in name order) and renumbered; nothing else
    changes. extract() applies it to every netlist it writes. Returns True when the file changed."""
    with open(path) as f:
        lines = []
        for ln in f.read().split("\n"):
            if ln.startswith("+") and lines:      # continuation: one logical line
                lines[-1] += " " + ln[1:].strip()
            else:
                lines.append(ln)
    out, devs, caps, inside = [], [], [], False

    def flush():
        devs.sort()
        caps.sort(key=lambda x: (x[0], x[1], x[2]))
        return ([f"X{k} {d}" for k, d in enumerate(devs)]
                + [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(caps)])

    for ln in lines:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            inside = True
        elif tok and tok[0].lower() == ".ends" and inside:
            out += flush()
            devs, caps, inside = [], [], False
        elif inside and tok and tok[0][:1] in "Xx":
            devs.append(ln.split(None, 1)[1])
            continue
        elif inside and len(tok) == 4 and tok[0][:1] in "Cc":
            a, b = sorted(tok[1:3])
            caps.append((a, b, tok[3]))
            continue
        out.append(ln)
    text = "\n".join(out)
    with open(path) as f:
        if f.read() == text:
            return False
    write_atomic(path, text)     # called from threads: each writes its own temporary file
    return True


def lvs(layout_spice, layout_cell, schematic, schematic_cell, outdir=None):
    """netgen LVS. Returns (ok, one-line summary). netgen exits 0 whatever happens,
    so the verdict comes from the report text only (RECIPES s4)."""
    for f in (layout_spice, schematic):
        if not os.path.isfile(f):
            raise SignoffError(f"LVS input missing: {f}")
    # netgen decides the format by extension; a .cdl must start with '*' or it is rejected.
    if schematic.lower().endswith(".cdl"):
        with open(schematic) as f:
            if not f.readline().startswith("*"):
                raise SignoffError(f"{schematic}: a .cdl must start with a '*' comment line")
    outdir = os.path.abspath(outdir or os.path.dirname(os.path.abspath(layout_spice)))
    rpt = os.path.join(outdir, f"{layout_cell}.lvs.out")
    if os.path.exists(rpt):
        os.remove(rpt)
    cmd = [_tool("netgen"), "-batch", "lvs",
           f"{os.path.abspath(layout_spice)} {layout_cell}",
           f"{os.path.abspath(schematic)} {schematic_cell}",
           _pdk(f"netgen/{kit.NAME}_setup.tcl"), rpt]
    _run(cmd, outdir, "netgen", log=os.path.join(outdir, f"{layout_cell}.netgen.log"),
         what=f"netgen LVS {layout_cell}")
    if not os.path.isfile(rpt):
        raise SignoffError(f"netgen wrote no report {rpt} (log in {outdir})")
    text = open(rpt, errors="replace").read()
    final = re.findall(r"^Final result: (.*)$", text, re.M)
    prop = "Property errors were found." in text
    if not final:
        raise SignoffError(f"netgen report has no 'Final result' line: {rpt}")
    ok = final[-1].strip() == "Circuits match uniquely." and not prop
    summary = final[-1].strip() + (" + Property errors were found." if prop else "") + f" ({rpt})"
    return ok, summary


_print_lock = threading.Lock()


def run_parallel(jobs, n=None):
    """jobs: [(label, fn, args_tuple)].  Runs them on n threads (the work is in child
    processes, so threads are enough).  Prints '[  3.2s] label done' as each finishes.
    Returns {label: result or the exception raised}."""
    t0 = time.monotonic()
    n = max(1, min(n or os.cpu_count() or 1, len(jobs) or 1))

    def one(job):
        label, fn, args = job
        try:
            r = fn(*args)
            msg = "done"
        except Exception as e:  # reported, not raised: other jobs keep running
            r, msg = e, f"FAILED: {e}"
        with _print_lock:
            print(f"[{time.monotonic() - t0:6.1f}s] {label} {msg}", flush=True)
        return label, r

    with ThreadPoolExecutor(max_workers=n) as ex:
        return dict(ex.map(one, jobs))


def _cli_drc(a):
    wd = _workdir(a.gds, a.workdir)
    jobs = [("magic-drc", magic_drc, (a.gds, a.cells, wd))]
    # klayout runs one top cell per process; split the cores between the parallel runs.
    thr = max(1, (os.cpu_count() or 1) // max(1, len(a.cells)))
    jobs += [(f"{c} klayout-drc", klayout_drc, (a.gds, c, wd, thr)) for c in a.cells]
    res = run_parallel(jobs, a.j)
    errors = [(k, v) for k, v in res.items() if isinstance(v, Exception)]
    dirty = False
    mg = res["magic-drc"]
    for c in a.cells:
        m = "ERR" if isinstance(mg, Exception) else len(mg[c])
        k = res[f"{c} klayout-drc"]
        k = "ERR" if isinstance(k, Exception) else len(k)
        print(f"{c}: magic {m} klayout {k}")
        if not isinstance(mg, Exception):
            for rule, box in mg[c]:
                if a.verbose:
                    print(f"    magic   {rule} @ {box}")
        if not isinstance(res[f"{c} klayout-drc"], Exception) and a.verbose:
            for cat, v in res[f"{c} klayout-drc"]:
                print(f"    klayout {cat} @ {v}")
        dirty |= m not in (0, "ERR") or k not in (0, "ERR")
    for k, e in errors:
        print(f"ERROR {k}: {e}", file=sys.stderr)
    return 2 if errors else (1 if dirty else 0)


def _cli_extract(a):
    wd = _workdir(a.gds, a.workdir)
    res = run_parallel([(f"{c} extract", extract, (a.gds, c, wd)) for c in a.cells], a.j)
    bad = False
    for c in a.cells:
        r = res[f"{c} extract"]
        bad |= isinstance(r, Exception)
        print(f"{c}: " + (f"ERROR {r}" if isinstance(r, Exception) else " ".join(r)))
    return 2 if bad else 0


def _cli_lvs(a):
    wd = _workdir(a.gds, a.workdir)
    t0 = time.monotonic()
    lay, _ = extract(a.gds, a.cell, wd)
    print(f"[{time.monotonic() - t0:6.1f}s] {a.cell} extract done", flush=True)
    ok, summ = lvs(lay, a.cell, a.schematic, a.sch_cell or a.cell, wd)
    print(f"[{time.monotonic() - t0:6.1f}s] {a.cell} lvs done", flush=True)
    print(f"{a.cell}: LVS {'MATCH' if ok else 'MISMATCH'}: {summ}")
    return 0 if ok else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--workdir", help="work dir (default build/signoff/<gds stem>)")
    ap.add_argument("-j", type=int, default=os.cpu_count(), help="parallel jobs")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("drc")
    p.add_argument("gds")
    p.add_argument("cells", nargs="+")
    p.add_argument("-v", "--verbose", action="store_true", help="print every violation")
    p.set_defaults(fn=_cli_drc)
    p = sub.add_parser("extract")
    p.add_argument("gds")
    p.add_argument("cells", nargs="+")
    p.set_defaults(fn=_cli_extract)
    p = sub.add_parser("lvs")
    p.add_argument("gds")
    p.add_argument("cell")
    p.add_argument("schematic")
    p.add_argument("--sch-cell", help="subckt name in the schematic (default: CELL)")
    p.set_defaults(fn=_cli_lvs)
    a = ap.parse_args(argv)
    try:
        kit.kit_dir()   # a wrong kit is one error line before any job starts, not one per job
        return a.fn(a)
    except (SignoffError, kit.KitError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
