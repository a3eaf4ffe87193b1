#!/usr/bin/env python3
"""`make corners` (issue 10): every library cell at the extra corners. PASS/FAIL lines and `N passed, N failed`.

The cells are sim/cells.json "library" (the list the views use; a cell joins the views and this run together),
their layouts and Magic-extracted netlists the views stage's (flow/views.py ensure_cell: built/extracted
when missing or stale). The corners are sim/bench.py's (CORNER_LIST, default below), each written as the kit
names its Liberty files (sim/bench.py corner_name):
  * Liberty per corner (build/corners/liberty/orslice__<corner>.lib, or CORNERS_OUT): sim/characterize.py on
    the extracted netlists, the same decks and writer as tt/ss with the corner's models, VPWR and .temp.
    Build-only, not committed (reports/corners.md says why: what regenerating them costs).
  * the extracted-simulation functional check tests/run_cells.py runs at tt/ss, at each corner: flip-flops
    sim/run_func.py (40 random cycles, seed 3, against the Verilog model; --glitch for the cells run_cells
    checks that way; a sleep/active enable tied awake), combinational cells sim/run_comb.py (every input state).
Everything runs in pools of JOBS ngspice processes: the functional checks first, then the characterization
one corner after the other (longest jobs first), each corner's Liberty file and the report written when it is
done; OpenSTA then reads each corner's file and times shift4 of a flip-flop in it and, when the file holds them,
the views stage's register path through every combinational cell (tests/cases/views_paths.v). CORNER_LIST / CORNER_CELLS narrow the run, CORNERS_LIBERTY=0 runs the functional checks only (=ff,sf: Liberty at those corners only); CORNERS_REUSE=results.json(.partial) takes finished jobs of an
earlier run of the same netlists instead of running them again. Prints progress, the checks, wall and CPU time (this process and its children), and writes
reports/corners.md (REPORT=0: not). A cell whose characterization fails at a corner is left out of that
corner's Liberty file (and FAILs); the finished jobs are kept in build/corners/results.json(.partial).
"""
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from checks import REPO, finish, record, run_tool, step
from atomic import write_atomic  # flow/atomic.py (checks puts flow/ on the path)

sys.path.insert(0, os.path.join(REPO, "sim"))
import bench  # noqa: E402
import characterize as ch  # noqa: E402
import liberty  # noqa: E402
import run_cells  # noqa: E402
import run_views  # noqa: E402
import views  # noqa: E402

PY = sys.executable
WD = os.path.join(REPO, "build", "corners")
# ff as the kit's ff_n40C_1v95; sf/fs at the nominal 1.80 V 25 C; the tt models at -40 C and 125 C (sim/bench.py)
DEFAULT_CORNERS = "ff,sf,fs,tt_n40C,tt_125C"
JOBS = int(os.environ.get("JOBS", 0) or os.cpu_count() or 2)


def kit_names(corners):
    """Every corner of sim/bench.py the kit has a sky130_fd_sc_hd Liberty file for is named as that file; the rest
    follow its pattern (<models>_<n>NNC_<V>vNN) and are not among the kit's files under another name."""
    kit_dir = bench.kit_file("libs.ref", "sky130_fd_sc_hd", "lib")
    try:
        kit = {f[len("sky130_fd_sc_hd__"):-4] for f in os.listdir(kit_dir) if f.endswith(".lib")}
    except OSError as e:
        record(False, "the kit's Liberty names", str(e))
        return
    bad, have = [], []
    for cn, cc in bench.CORNERS.items():
        name = bench.corner_name(cn)
        if not re.fullmatch(r"(tt|ss|ff|sf|fs)_(n\d\d|\d{3})C_\dv\d\d", name):
            bad.append(f"{cn} -> {name}: not the kit's pattern")
        # the kit's file for these models, temperature and voltage, whatever it is called
        same = [k for k in kit if k.startswith(cc["lib"] + "_") and k.split("_")[1:3] == name.split("_")[1:3]]
        if same and name not in kit:
            bad.append(f"{cn} -> {name}, but the kit calls it {same[0]}")
        if name in kit:
            have.append(f"{cn}={name}")
    record(not bad and {"tt", "ss"} <= {h.split("=")[0] for h in have},
           "corner names: the kit's own name for every corner it has a Liberty file for",
           "; ".join(bad) or f"kit-named: {', '.join(have)}; ours in its pattern: "
           + ", ".join(bench.corner_name(cn) for cn in bench.CORNERS if f"{cn}={bench.corner_name(cn)}" not in have))


def func_cmd(c, corner, wd):
    """The functional bench of tests/run_cells.py for cell spec c at one corner: [argv]."""
    stem = views.stem(c)
    if stem not in run_cells.CELLS:
        raise RuntimeError(f"{c['name']}: no entry in tests/run_cells.py CELLS (its model and kind)")
    _, kind, model = run_cells.CELLS[stem]
    model = os.path.join(REPO, model)
    net, sub = c["netlist_abs"], c["subckt"]
    if kind == "comb":
        return [os.path.join(REPO, "sim", "run_comb.py"), net, sub, "--corner", corner, "--model", model,
                "--module", stem, "--workdir", wd]
    if kind == "chgdet":
        # run_cells' random run: the extracted detector clocking the CPSFF schematic vs the Verilog models (its
        # phase sweep, a glitch check of ~8 long transients, is not repeated here)
        pex = run_cells.pex_path(stem)
        return [os.path.join(REPO, "sim", "run_chgdet.py"), "random", "--det", pex, "--det-subckt", f"orslice_{stem}",
                "--corner", corner, "--tsu", "250", "--th", "500", "--cycles", "48", "--seed", "7", "--workdir", wd]
    tie, module = (), stem
    if kind == "sh":
        # run_cells' bench: 8 extracted bits on the extracted pulsegen, bit 0 against the model
        net = run_cells.extracted_slice(stem, os.path.join(wd, f"slice_{stem}.spice"))
        sub, module = f"slice_{stem}", stem.removesuffix("_sh")
    elif kind == "mt":
        tie, module = ("--ports", "S=VPWR", "--verilog-tie", "S=1"), "mt_cpsff"
    elif kind == "svl":
        tie = ("--ports", "ACT=VPWR", "--verilog-tie", "ACT=1")
    elif kind not in ("flop", "sh"):
        raise RuntimeError(f"{c['name']}: run_cells kind {kind!r} has no single-cell functional bench here")
    if kind != "sh":
        net = run_cells.pex_path(stem)
    glitch = ("--glitch",) if stem in run_cells.GLITCH else ()
    return [os.path.join(REPO, "sim", "run_func.py"), net, sub, "--corner", corner, "--cycles", "40", "--seed", "3",
            *glitch, *tie, "--model", model, "--module", module, "--workdir", wd]


def run_func(c, corner):
    wd = os.path.join(WD, "func", c["name"], corner)
    os.makedirs(wd, exist_ok=True)
    t0 = time.monotonic()
    try:
        argv = func_cmd(c, corner, wd)
    except RuntimeError as e:
        return 2, str(e), 0.0
    # one ngspice process per job: the pool is the parallelism
    r = run_tool([PY, *argv], "script", cwd=REPO, env=dict(os.environ, JOBS="1"))
    return r.returncode, (r.stdout + r.stderr).strip(), time.monotonic() - t0


def main():
    t_start = time.monotonic()
    cpu_self0 = time.process_time()
    corners = [x.strip() for x in os.environ.get("CORNER_LIST", DEFAULT_CORNERS).split(",") if x.strip()]
    out_dir = os.path.abspath(os.environ.get("CORNERS_OUT", os.path.join(WD, "liberty")))
    for cn in corners:
        if cn not in bench.CORNERS:
            raise SystemExit(f"run_corners: unknown corner {cn} in CORNER_LIST (sim/bench.py has "
                             f"{', '.join(bench.CORNERS)})")
    kit_names(corners)
    cfg = ch.load_cells()
    names = [n for n in os.environ.get("CORNER_CELLS", "").split(",") if n] or cfg["library"]
    os.makedirs(WD, exist_ok=True)
    step(f"corners {', '.join(f'{cn} ({bench.corner_name(cn)})' for cn in corners)}; cells {', '.join(names)}; "
         f"JOBS={JOBS}")
    step("layouts and Magic extraction (the views stage's, build/<cell>/)")
    specs = {}
    for n in names:
        c0 = dict(cfg["cells"][n], name=n)
        c0["netlist_abs"] = os.path.join(REPO, c0["netlist"])
        specs[n] = c0
    # the pulse generator first: the chain-less flip-flops' wrappers hold its extracted netlist
    for group in ([n for n in names if specs[n].get("kind") == "gen"], [n for n in names if specs[n].get("kind") != "gen"]):
        if not group:
            continue
        with ThreadPoolExecutor(min(JOBS, len(group))) as ex:
            for n, r in zip(group, ex.map(lambda n: views.attempt(views.ensure_cell, specs[n]), group)):
                if isinstance(r, Exception):
                    record(False, f"{n}: layout and extraction", str(r)[:300])
                else:
                    step(f"  {n}: {r}")
    # the characterization runs on copies of the netlists (build/corners/nl/), so a cells or views stage rebuilding
    # build/<cell>/ meanwhile cannot change them under the simulator (as flow/regen_views.py does)
    nl = os.path.join(WD, "nl")
    os.makedirs(nl, exist_ok=True)
    cells = []
    for n in names:
        try:
            c = ch.cell_spec(cfg, n)          # canonical order; a wrapped bit's wrapper written (again at the copy)
            dst = os.path.join(nl, os.path.basename(c["netlist_abs"]))
            with open(c["netlist_abs"]) as f:
                write_atomic(dst, f.read())
            cfg["cells"][n] = dict(cfg["cells"][n], netlist=os.path.relpath(dst, REPO))
            cells.append(ch.cell_spec(cfg, n))
        except (ch.CharError, OSError) as e:
            record(False, f"{n}: cells.json describes the extracted cell", str(e)[:300])

    # ---- functional checks: one job per (cell, corner)
    step(f"functional checks on the extracted netlists: {len(cells)} cells x {len(corners)} corners")
    # run_cells simulates the pulse generator only inside the chain-less flip-flops' slices (kind 'gen')
    alone = [c for c in cells if run_cells.CELLS.get(views.stem(c), (0, None))[1] != "gen"]
    for c in cells:
        if c not in alone:
            step(f"  {c['name']}: no functional check of its own (tests/run_cells.py simulates it in the _sh slices)")
    todo = [(c, cn) for c in alone for cn in corners]
    func = {}
    done = [0]

    def one(item):
        c, cn = item
        r = run_func(c, cn)
        done[0] += 1
        step(f"  func {c['name']} {cn}: rc {r[0]} [{r[2]:.1f} s] ({done[0]}/{len(todo)})")
        return item, r

    with ThreadPoolExecutor(JOBS) as ex:
        for (c, cn), r in ex.map(one, todo):
            func[(c["name"], cn)] = r
    info = {}
    for c in alone:
        for cn in corners:
            rc, out, dt = func[(c["name"], cn)]
            line = next((l for l in out.splitlines() if re.match(rf"(PASS|FAIL) {re.escape(cn)}\b", l)),
                        "no result line: " + out[-300:])
            info[(c["name"], cn)] = line
            record(rc == 0 and line.startswith("PASS"),
                   f"{c['name']} extracted (with C) vs Verilog at {cn} ({bench.corner_name(cn)})", line)

    # ---- Liberty per corner, one corner after the other (each file and the report are written as soon as its
    # corner is done, the raw results kept for CORNERS_REUSE)
    res_path = os.path.join(WD, "results.json")
    reuse = {}
    for fr in filter(None, os.environ.get("CORNERS_REUSE", "").split(",")):
        r_, u_ = ch.load_results(fr)
        ok = {c["name"] for c in cells if u_.get(c["name"], [None, None])[1] == ch.netlist_hash(c["netlist_abs"])}
        n0 = len(reuse)
        reuse.update({k: v for k, v in r_.items() if k[0] in ok and k[1] in corners})
        step(f"  reusing {len(reuse) - n0} job results of {fr} (cells with the same netlist: {', '.join(sorted(ok))})")
    raw, errs, libs = dict(reuse), [], {}
    want = os.environ.get("CORNERS_LIBERTY", "1")
    lib_corners = [] if want == "0" else corners if want == "1" else [cn for cn in corners if cn in want.split(",")]
    if not lib_corners:
        step("CORNERS_LIBERTY=0: no Liberty files, the functional checks only")
    for cn in lib_corners:
        step(f"characterizing {len(cells)} cells at {cn} ({bench.corner_name(cn)}), {JOBS} ngspice jobs")
        nplan = sum(1 for c in cells for k in ch.subset_plan(c, None) if (c["name"], cn, *k) not in reuse)
        cnt = [0]

        def log(s, nplan=nplan):
            cnt[0] += 1
            step(f"  {s.strip()} ({cnt[0]}/{nplan})")

        try:
            r_, _, _ = ch.characterize(cells, [cn], None, JOBS, os.path.join(WD, "char"), log=log, reuse=reuse)
            raw.update(r_)
        except ch.CharError as e:
            raw.update(getattr(e, "partial", {}) or {})
            errs += split_errors(str(e))
        ch.dump_results(res_path + (".partial" if errs else ""), cells, raw)
        good = []
        for c in cells:
            plan = ch.subset_plan(c, None)
            missing = [k for k in plan if (c["name"], cn, *k) not in raw]
            why = [e for e in errs if e.startswith(f"{c['name']}/{cn}/")]
            record(not missing, f"{c['name']}: Liberty at {cn} ({bench.corner_name(cn)}), every job finished",
                   f"{len(missing)} of {len(plan)} jobs failed: {' | '.join(why)[:600]}" if missing
                   else f"{len(plan)} ngspice jobs")
            if not missing:
                good.append(c)
        if good:
            ch.write_outputs(good, [cn], raw, out_dir)
            path = os.path.join(out_dir, ch.LIB_NAMES[cn] + ".lib")
            libs[cn] = path
            step(f"  wrote {os.path.relpath(path, REPO)} ({len(good)} of {len(cells)} cells)")
            # shift4 of the views stage's flip-flop, or (CORNER_CELLS without it) of the first plain flip-flop
            # written here: a cell missing from this file would be a black box.
            names = [c["name"] for c in good]
            flop = run_views.FLOP if run_views.FLOP in names else next(
                (c["name"] for c in good if c["kind"] == "flop" and not c.get("wrap")), None)
            if flop is None:
                step(f"  NOTE: no plain flip-flop among the cells written at {cn} (CORNER_CELLS): no OpenSTA check")
            else:
                run_views.sta_checks(path, flop)
            # every combinational cell's arcs at this corner: the views stage's register path through all of them
            # (tests/cases/views_paths.v), when the file holds its cells (a full run does)
            comb = [n for n in cfg["library"] if cfg["cells"][n]["kind"] == "comb"]
            if run_views.FLOP in names and all(n in names for n in comb):
                run_views.sta_paths(path, good)
        if os.environ.get("REPORT", "1") != "0":
            write_report(cells, corners, info, libs, errs, *used(t_start, cpu_self0), final=False)

    wall, cpu = used(t_start, cpu_self0)
    step(f"bench: make corners: {wall:.0f} s wall, {cpu:.0f} s CPU (this process and its children), JOBS={JOBS}, "
         f"load average {os.getloadavg()[0]:.1f}")
    if os.environ.get("REPORT", "1") != "0":
        write_report(cells, corners, info, libs, errs, wall, cpu, final=True)
    finish()


def used(t_start, cpu_self0):
    """(wall s, CPU s of this process and its waited-for children) since the start."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic() - t_start, ru.ru_utime + ru.ru_stime + (time.process_time() - cpu_self0)


def split_errors(text):
    """characterize's CharError text -> one entry per failed job ('cell/corner/kind/index: message ...')."""
    out = []
    for ln in text.splitlines()[1:]:
        if re.match(r"\S+/\S+/\S+/", ln) or not out:
            out.append(ln.strip())
        else:
            out[-1] += " " + ln.strip()
    return out


def lib_numbers(path, c):
    """A few values of cell c from a corner Liberty file (None when absent)."""
    try:
        flat = liberty.flatten(open(path).read())
    except OSError:
        return None
    lib = liberty.flat_lib(flat)
    base = f"library({lib})/cell({c['name']})"
    if not any(k.startswith(base + "/") for k in flat):
        return None
    out = {"leak": flat.get(f"{base}/cell_leakage_power")}
    si = c["cap_slew_index"]
    if c["kind"] == "flop":
        o = c["outs"][0]
        for tab in ("cell_rise", "cell_fall"):
            out[tab] = liberty.table_value(flat, c["name"], o, (c["clock"], "rising_edge"), tab, si, 0)
        out["setup"] = float(flat[f"{base}/pin({c['data']})/timing({c['clock']},setup_rising)/rise_constraint/values[0][0]"])
        out["hold"] = float(flat[f"{base}/pin({c['data']})/timing({c['clock']},hold_rising)/rise_constraint/values[0][0]"])
        out["cclk"] = float(flat[f"{base}/pin({c['clock']})/capacitance"]) * 1e3
    else:
        worst = 0.0
        for k, v in flat.items():
            if k.startswith(base + "/pin(") and re.search(rf"/cell_(rise|fall)/values\[{si}\]\[0\]$", k):
                worst = max(worst, float(v))
        out["worst"] = worst
    return out


def write_report(cells, corners, info, libs, errs, wall, cpu, final):
    all_c = ["tt", "ss"] + corners
    L = ["# Corners (issue 10, `make corners`)", "",
         "Generated by `tests/run_corners.py` (`make corners`); numbers are from the Magic-extracted netlists (C parasitics).",
         "", "| corner | models | VPWR | temp | Liberty |", "|---|---|---|---|---|"]
    for cn in all_c:
        cc = bench.CORNERS[cn]
        L.append(f"| {cn} | {cc['lib']} | {cc['vdd']:.2f} V | {cc['temp']:g} C | orslice__{bench.corner_name(cn)}.lib"
                 f"{' (views stage)' if cn in ('tt', 'ss') else ''} |")
    L += ["", "Choice: the kit's sky130_fd_sc_hd Liberty files are ff/ss/tt only, -40 C to 100 C; `ff` is its "
          "ff_n40C_1v95. It has no sf/fs and nothing at 125 C, so those follow its naming pattern: sf/fs at the "
          "nominal 1.80 V, 25 C (only the n/p skew differs from tt) and the temperature runs on the tt models at 1.80 V "
          "(-40 C and 125 C, the issue's range).", "",
          "## Functional check (extracted, with C, vs the Verilog model; the bench of tests/run_cells.py)", "",
          "| cell | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    # the pulse generator has no bench of its own: its verdict at a corner is that of the chain-less flip-flops'
    # slices it clocks there (tests/run_cells.py simulates it only inside them)
    sh = [c["name"] for c in cells if run_cells.CELLS.get(views.stem(c), (0, None))[1] == "sh"]

    def verdict(c, cn):
        line = info.get((c["name"], cn))
        if line is not None:
            return ("PASS" if line.startswith("PASS") else "FAIL"), line
        if run_cells.CELLS.get(views.stem(c), (0, None))[1] == "gen" and sh:
            ok = all(info.get((n, cn), "").startswith("PASS") for n in sh)
            return ("PASS" if ok else "FAIL") + " (in the _sh slices)", \
                f"no bench of its own; clocks the 8-bit extracted slices of {', '.join(sh)}: " + \
                ("all PASS" if ok else "not all PASS")
        return "FAIL", "not run"

    for c in cells:
        L.append(f"| {c['name']} | " + " | ".join(verdict(c, cn)[0] for cn in corners) + " |")
    L += ["", "Per-corner lines (CLK->Q over the random run, C(CLK), energy per cycle; combinational: delays):", ""]
    for c in cells:
        for cn in corners:
            L.append(f"- {c['name']} {cn}: {verdict(c, cn)[1]}")
    L += ["", "## Liberty: a few values", "",
          "Flip-flops: Q cell_rise / cell_fall (ns) at the cell's cap_slew_index and the first load, setup/hold "
          "(D rise, first slews, ns), C(CLK) (fF), leakage (nW). Combinational cells: the worst cell_rise/fall "
          "(ns) at cap_slew_index and the first load, leakage (nW).", "",
          "| cell | corner | values |", "|---|---|---|"]
    libdir = os.path.join(REPO, "lib", "liberty")
    for c in cells:
        for cn in all_c:
            path = libs.get(cn) or os.path.join(libdir, ch.LIB_NAMES[cn] + ".lib")
            try:
                v = lib_numbers(path, c)
            except (KeyError, ValueError) as e:
                v = {"error": str(e)[:80]}
            if v is None:
                L.append(f"| {c['name']} | {cn} | not characterized |")
            elif "error" in v:
                L.append(f"| {c['name']} | {cn} | {v['error']} |")
            elif c["kind"] == "flop":
                L.append(f"| {c['name']} | {cn} | CLK->Q rise {v['cell_rise']:.4f} fall {v['cell_fall']:.4f}; setup "
                         f"{v['setup']:.4f} hold {v['hold']:.4f}; C(CLK) {v['cclk']:.2f}; leakage {v['leak']} |")
            else:
                L.append(f"| {c['name']} | {cn} | worst delay {v['worst']:.4f}; leakage {v['leak']} |")
    if errs:
        L += ["", "## Failed characterization jobs", ""] + [f"- {e[:300]}" for e in errs]
    L += ["", "## Time", "", ("" if final else f"(run still going: {len(libs)} of {len(corners)} corners written) ") +
          f"{wall:.0f} s wall, {cpu:.0f} s CPU (the driver and all its children: ngspice, Icarus, Magic when a cell is "
          f"rebuilt), JOBS={JOBS}, load average at the end {os.getloadavg()[0]:.1f}, {os.cpu_count()} cores. "
          "Not part of `make test`."]
    write_atomic(os.path.join(REPO, "reports", "corners.md"), "\n".join(L) + "\n")


if __name__ == "__main__":
    main()
