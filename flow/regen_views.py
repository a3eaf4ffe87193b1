#!/usr/bin/env python3
"""Regenerates every committed view of the library cells (sim/cells.json "library") from source, in order:
  1. each cell built (`orslice build`, its placement record replayed) and Magic-extracted with C into build/<cell>/
     (flow/views.py ensure_cell, as tests/run_views.py does; the pulse generator first, since the chain-less
     flip-flops' bench wrappers hold its extracted netlist);
  2. the Liberty files (tt and ss) and lib/verilog/ (sim/characterize.py, all cells in one pool of JOBS ngspice
     processes; raw results kept in build/views/regen.json, and on a failure in build/views/regen.json.partial,
     which a second run takes instead of simulating those jobs again);
  3. lib/lef/orslice.lef (flow/lef_lib.py);
  4. reports/datasheet/<cell>.md and .png (sim/datasheet.py, JOBS // 2 at a time: each runs two corners).

usage: flow/regen_views.py [--cells orslice_a,orslice_b] [--ci] [--skip-build] [--skip-liberty] [--skip-datasheets]
  --cells: only those cells' views; their Liberty groups are written into the committed files beside the other
  library cells' (sim/characterize.py --merge), the library LEF is assembled from every library cell's build.
  --ci: the reduced form (`make views VIEWS=ci`, tests/run_fresh_make.py): nothing committed is written; the cells'
  views are regenerated into build/views/ci/ and compared with the committed ones, after step 1 as above:
    2. Liberty: sim/characterize.py --subset ci --check --merge at tt (its decks are the full run's, so every value
       it computes must equal the committed text; the other cells' groups and header lines are the committed
       file's, so the header with every netlist's hash compares too; raw results in build/views/ci/liberty.json);
    3. Verilog: sim/verilog_view.py from the committed tt Liberty (the file step 2 checked) into
       build/views/ci/verilog/, each equal to lib/verilog/<cell>.v byte for byte;
    4. LEF: flow/lef_lib.py --cells --check (the cells' MACROs equal those of lib/lef/orslice.lef);
    5. datasheets: sim/datasheet.py into build/views/ci/datasheet/, each equal to reports/datasheet/<cell>.md.
  Every comparison runs and prints PASS or FAIL; exit 1 if any differs.
Prints the wall and CPU time of each step. Exit 1 on any failure (the message names the step and the cell).
"""
import argparse
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "sim"))
import characterize as ch  # noqa: E402
import guards  # noqa: E402
import views  # noqa: E402

PY = sys.executable
JOBS = int(os.environ.get("JOBS", 0) or os.cpu_count() or 2)
CI_DIR = os.path.join(REPO, "build", "views", "ci")


def cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def timed(what, fn):
    t0, c0 = time.monotonic(), cpu()
    ok = fn()
    print(f"== {what}: {time.monotonic() - t0:.0f} s wall, {cpu() - c0:.0f} s CPU (child processes)", flush=True)
    return ok


def run(cmd, kind="script"):
    """(rc, output) of a child script under the hang guard of KIND (flow/guards.py); a guard that fires is a
    failed step (rc 1 and its one line), never a pass."""
    try:
        r = guards.capture(cmd, kind, cwd=REPO)
    except guards.HangGuardError as e:
        return 1, f"FAIL {e}"
    return r.returncode, r.stdout + r.stderr


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cells")
    ap.add_argument("--ci", action="store_true")
    ap.add_argument("--skip-build", action="store_true")
    ap.add_argument("--skip-liberty", action="store_true")
    ap.add_argument("--skip-datasheets", action="store_true")
    a = ap.parse_args(argv)
    ch.bench.require_kit()
    cfg = ch.load_cells()
    names = a.cells.split(",") if a.cells else cfg["library"]
    unknown = [n for n in names if n not in cfg["library"]]
    if unknown:
        print(f"ERROR: --cells {', '.join(unknown)}: not in sim/cells.json library ({', '.join(cfg['library'])})",
              file=sys.stderr)
        return 2
    ok = True
    if not a.skip_build:
        def build():
            specs = [dict(cfg["cells"][n], name=n) for n in names]
            first = [s for s in specs if s.get("kind") == "gen"]
            rest = [s for s in specs if s.get("kind") != "gen"]
            good = True
            for group in (first, rest):
                with ThreadPoolExecutor(max(1, min(JOBS, len(group) or 1))) as ex:
                    for s, r in zip(group, ex.map(lambda s: views.attempt(views.ensure_cell, s), group)):
                        if isinstance(r, Exception):
                            print(f"FAIL build/extract {s['name']}: {str(r)[:300]}")
                            good = False
                        else:
                            print(f"  {s['name']}: {r}")
            return good
        ok &= timed("layouts and extraction", build)
    if a.ci:
        return ci_views(a, cfg, names) if ok else 1
    if not a.skip_liberty and ok:
        res = os.path.join(REPO, "build", "views", "regen.json")
        reuse = [x for x in (res, res + ".partial") if os.path.isfile(x)]
        # the simulations run on copies of the netlists (build/views/regen_nl/), so a cells stage rebuilding
        # build/<cell>/ meanwhile cannot change them under the simulator; the views are then written from the
        # results with the cells' own netlist paths, which must hash the same as the copies
        nl = os.path.join(REPO, "build", "views", "regen_nl")
        os.makedirs(nl, exist_ok=True)
        over = []
        for n in names:
            c = ch.cell_spec(cfg, n)          # canonical order; a wrapped bit's wrapper written
            dst = os.path.join(nl, os.path.basename(c["netlist_abs"]))
            with open(c["netlist_abs"]) as f:
                ch.bench.write_atomic(dst, f.read())
            over += ["--netlist", f"{n}={dst}"]

        def lib():
            cmd = [PY, os.path.join(REPO, "sim", "characterize.py"), "--cells", ",".join(names), "--results", res,
                   "--workdir", os.path.join(REPO, "build", "views", "regen"), "--out", os.path.join(nl, "lib"),
                   "--verilog-out", os.path.join(nl, "verilog")] + over
            for x in reuse:
                cmd += ["--reuse", x]
            rc, out = run(cmd, "library")
            print("\n".join(l for l in out.splitlines() if not l.startswith("  done")))
            if rc != 0:
                return False
            # the committed files, from the same results, with the cells' own netlists (equal hashes required)
            for n in names:
                ch.cell_spec(cfg, n)
            # a subset (--cells) goes into the committed files beside the other library cells, which stay as they are
            rc, out = run([PY, os.path.join(REPO, "sim", "characterize.py"), "--cells", ",".join(names),
                           "--from-results", res] + (["--merge"] if a.cells else []))
            print(out[-1500:])
            return rc == 0
        ok &= timed("Liberty and Verilog (characterize tt+ss)", lib)
    if ok:      # from the layouts: with --skip-liberty too
        ok &= timed("library LEF", lambda: run([PY, os.path.join(REPO, "flow", "lef_lib.py")])[0] == 0)
    if not a.skip_datasheets and ok:
        ok &= timed("datasheets", lambda: datasheets(names, None))
    print("PASS all views regenerated" if ok else "FAIL (see above)")
    return 0 if ok else 1


def datasheets(names, out):
    """sim/datasheet.py for each cell (into `out`, default reports/datasheet/), JOBS // 2 at a time: each runs two
    corners. True when all were written."""
    def one(n):
        rc, txt = run([PY, os.path.join(REPO, "sim", "datasheet.py"), "--cell", n] + (["--out", out] if out else []))
        return n, rc, txt
    good = True
    with ThreadPoolExecutor(max(1, JOBS // 2)) as ex:
        for n, rc, txt in ex.map(one, names):
            print(f"  {n}: {'ok' if rc == 0 else 'FAIL ' + txt[-600:]}", flush=True)
            good &= rc == 0
    return good


def ci_views(a, cfg, names):
    """--ci: the cells' views regenerated into build/views/ci/ and compared with the committed files (the module
    docstring); nothing committed is written. 0 when every comparison passes."""
    vdir, ddir, res = (os.path.join(CI_DIR, x) for x in ("verilog", "datasheet", "liberty.json"))
    for d in (vdir, ddir):
        shutil.rmtree(d, ignore_errors=True)
    if os.path.isfile(res):
        os.remove(res)
    same = []          # one bool per comparison

    def report(ok, what, detail=""):
        print(f"{'PASS' if ok else 'FAIL'} {what}{': ' + detail if detail else ''}", flush=True)
        same.append(ok)
        return ok

    if not a.skip_liberty:
        def lib():
            rc, out = run([PY, os.path.join(REPO, "sim", "characterize.py"), "--cells", ",".join(names),
                           "--corner", "tt", "--subset", "ci", "--check", "--merge", "--results", res,
                           "--workdir", os.path.join(CI_DIR, "char")])
            print("\n".join(l[:800] for l in out.splitlines() if not l.startswith("  done")))
            return report(rc == 0, "Liberty (subset ci, tt) equals lib/liberty/")
        timed("Liberty (characterize --subset ci --check)", lib)

    # the Verilog comes from the committed tt Liberty and the LEF from the layouts: both run with --skip-liberty too
    def verilog():
        import verilog_view
        tt = os.path.join(REPO, "lib", "liberty", ch.LIB_NAMES["tt"] + ".lib")
        for n in names:
            try:
                new = verilog_view.write(ch.cell_spec(cfg, n), tt, vdir)
                d = views.file_difference(os.path.join(REPO, "lib", "verilog", f"{n}.v"), new)
            except (ch.CharError, KeyError, OSError, ValueError) as e:
                d = f"not written: {e}"
            report(not d, f"lib/verilog/{n}.v equals the regenerated model", d)
    timed("Verilog (from the committed tt Liberty)", verilog)

    def lef():
        rc, out = run([PY, os.path.join(REPO, "flow", "lef_lib.py"), "--cells", ",".join(names), "--check"])
        print(out.strip())
        return report(rc == 0, "LEF MACROs equal lib/lef/orslice.lef's")
    timed("library LEF (the cells' MACROs)", lef)
    if not a.skip_datasheets:
        def sheets():
            if not datasheets(names, ddir):
                return report(False, "datasheets regenerate")
            for n in names:
                d = views.file_difference(os.path.join(REPO, "reports", "datasheet", f"{n}.md"),
                                          os.path.join(ddir, f"{n}.md"))
                report(not d, f"reports/datasheet/{n}.md equals the regenerated datasheet", d)
        timed("datasheets", sheets)
    ok = bool(same) and all(same)
    print(f"PASS the views of {', '.join(names)} regenerate equal to the committed ones (reduced form)" if ok
          else "FAIL (see above)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
