#!/usr/bin/env python3
"""The list of unmet figures: which rows of tests/targets.toml this run of `make test` met.

usage: tests/unmet.py [--targets F] [--results F] [--run-id ID] [--report F]   (the `unmet` stage of run_all.sh)
       tests/unmet.py --release [--dry-run]                                   (`make release`)

A row names the test that measures it and the names of its checks (globs; `{cell}` / `{short}` expand over
the row's `each` cells, orslice_cpsff / cpsff). A row is met when every pattern matched at least one result
of THIS run (the run id of tests/run_all.sh) from that test and every matched result passed. The source file
holds no verdict: a key it does not define (`met = true`) is an error, and results of another run are ignored.
A row with no checks is "not built". A target() check that no row names fails the run: the list is the only
place where a miss may pass.
--release refuses (exit 1), printing the unmet rows, unless the last complete `make test` (build/test_logs/run.json)
began on this HEAD with no uncommitted change, failed no check and met every row; then it tags v<version> (--dry-run:
every check the same, then it says the tag instead of making it).
Errors in the list are one line naming file and line.
"""
import argparse
import fnmatch
import json
import os
import re
import subprocess
import sys
import tomllib

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "flow"))
import guards  # noqa: E402
LOGS = os.path.join(REPO, "build", "test_logs")
TARGETS = os.path.join(REPO, "tests", "targets.toml")
RESULTS = os.path.join(LOGS, "results.jsonl")
RUN = os.path.join(LOGS, "run.json")
REPORT = os.path.join(REPO, "reports", "unmet.md")
CELLS_JSON = os.path.join(REPO, "sim", "cells.json")

ROW_KEYS = {"id": str, "from": str, "item": str, "figure": str, "limit": str, "test": str, "checks": list,
            "each": (list, str)}
REQUIRED = ("id", "from", "item", "figure", "limit", "test", "checks")
# Words that skip or expect-fail a test; only this mechanism (tests/checks.py target(), this file and the list)
# may hold them. Scanned in tests/ and every crate.
MARKERS = re.compile(r"#\[ignore\b|\bNOT_YET\b|\bx(?:fail|pass)\b|\bmark\.skip|\bunittest\.skip|\bskipTest\b"
                     r"|\bSkipTest\b|\bpytest\.skip\b|\bimportorskip\b|\bexpectedFailure\b"
                     r"|(?<![.\w])@?skip(?:_if|_unless)?\s*\(", re.I)
MECHANISM = {"tests/unmet.py", "tests/targets.toml"}    # the scan's own patterns, and the list


class ListError(Exception):
    pass


def _line_of(text, needle):
    i = text.find(needle)
    return text[:i].count("\n") + 1 if i >= 0 else 1


def load_targets(path=TARGETS):
    """Rows of the list, each with its source line; a malformed file or row is a ListError 'file:line: msg'."""
    try:
        text = open(path).read()
    except OSError as e:
        raise ListError(f"{path}: {e.strerror}")
    try:
        doc = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"\(at line (\d+), column \d+\)", str(e))
        raise ListError(f"{path}:{m.group(1) if m else 1}: {re.sub(r' [(]at line.*', '', str(e))}")
    extra = set(doc) - {"row"}
    if extra:
        k = sorted(extra)[0]
        raise ListError(f"{path}:{_line_of(text, k)}: unknown top-level key '{k}' (the list has only [[row]] tables)")
    rows, seen = [], set()
    # each row's line: the n-th [[row]] header
    heads = [m.start() for m in re.finditer(r"^\[\[row\]\]", text, re.M)]
    for n, r in enumerate(doc.get("row", [])):
        line = text[:heads[n]].count("\n") + 1 if n < len(heads) else 1
        where = f"{path}:{line}"
        for k in r:
            if k not in ROW_KEYS:
                raise ListError(f"{where}: row {r.get('id', '?')}: unknown key '{k}' (a row holds no verdict; "
                                f"keys: {', '.join(ROW_KEYS)})")
            if not isinstance(r[k], ROW_KEYS[k]):
                raise ListError(f"{where}: row {r.get('id', '?')}: '{k}' has the wrong type")
        for k in REQUIRED:
            if k not in r:
                raise ListError(f"{where}: row {r.get('id', '?')}: missing key '{k}'")
        if r["id"] in seen:
            raise ListError(f"{where}: row id '{r['id']}' repeated")
        seen.add(r["id"])
        if r["checks"] and not r["test"]:
            raise ListError(f"{where}: row {r['id']}: checks without a test")
        if r["test"] and not os.path.isfile(os.path.join(REPO, r["test"])):
            raise ListError(f"{where}: row {r['id']}: test {r['test']} does not exist")
        if any(not isinstance(c, str) or not c for c in r["checks"]):
            raise ListError(f"{where}: row {r['id']}: every check is a non-empty name pattern")
        if "each" in r and not any("{cell}" in c or "{short}" in c for c in r["checks"]):
            raise ListError(f"{where}: row {r['id']}: 'each' with no {{cell}} or {{short}} in its checks")
        if isinstance(r.get("each"), str) and r["each"] != "library":
            raise ListError(f"{where}: row {r['id']}: each = {r['each']!r}: a list of cells or \"library\"")
        unknown = [c for c in r.get("each", []) if isinstance(r["each"], list)
                   and (c if c.startswith("orslice_") else f"orslice_{c}") not in library()]
        if unknown:
            raise ListError(f"{where}: row {r['id']}: each names {', '.join(unknown)}, not cells of sim/cells.json")
        rows.append(dict(r, line=line))
    if not rows:
        raise ListError(f"{path}:1: the list has no rows")
    return rows


def library():
    with open(CELLS_JSON) as f:
        return json.load(f)["library"]


def patterns(row):
    """The row's check patterns with {cell}/{short} expanded over its cells."""
    each = row.get("each")
    if each is None:
        return list(row["checks"])
    cells = library() if each == "library" else [c if c.startswith("orslice_") else f"orslice_{c}" for c in each]
    out = []
    for p in row["checks"]:
        if "{cell}" in p or "{short}" in p:
            out += [p.replace("{cell}", c).replace("{short}", c[len("orslice_"):]) for c in cells]
        else:
            out.append(p)
    return out


def load_results(path, run_id):
    """This run's results: dicts with test, name, kind, ok, detail (lines of other runs are dropped)."""
    out = []
    if not os.path.isfile(path):
        return out
    with open(path) as f:
        for ln in f:
            try:
                r = json.loads(ln)
            except json.JSONDecodeError:
                continue            # a line cut by a killed writer is no result
            if r.get("run") == run_id:
                out.append(r)
    return out


def evaluate(rows, results):
    """[(row, met, measured)] and the target() results that no row names."""
    by_test = {}
    for r in results:
        by_test.setdefault(r["test"], []).append(r)
    out, claimed = [], set()
    for row in rows:
        pats = patterns(row)
        if not pats:
            out.append((row, False, "not built"))
            continue
        got = by_test.get(row["test"], [])
        bad, missing = [], []
        for p in pats:
            hits = [r for r in got if fnmatch.fnmatchcase(r["name"], p)]
            claimed.update(id(r) for r in hits)
            bad += [r for r in hits if not r["ok"]]
            if not hits:
                missing.append(p)
        measured = []
        if bad:
            measured.append(f"{bad[0]['name']}: {bad[0]['detail'] or 'failed'}"
                            + (f" (and {len(bad) - 1} more checks missed)" if len(bad) > 1 else ""))
        if missing:
            measured.append(f"not run: no check '{missing[0]}' in {row['test']} this run"
                            + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
        met = not bad and not missing
        if met:
            first = next(r for r in got if fnmatch.fnmatchcase(r["name"], pats[0]))
            measured = [f"{first['name']}: {first['detail']}" if first["detail"] else first["name"]]
        out.append((row, met, "; ".join(measured)))
    orphans = [r for r in results if r["kind"] == "target" and id(r) not in claimed]
    return out, orphans


def render(evals):
    unmet = [(row, m) for row, ok, m in evals if not ok]
    lines = [f"# Unmet figures: {len(unmet)} of {len(evals)} rows",
             "",
             "Written by tests/unmet.py at the end of `make test` (rows: tests/targets.toml). A row is met only when its",
             "checks ran in that run and passed; `not built` rows have no check yet.",
             "",
             "| row | item | figure | limit | measured |",
             "|---|---|---|---|---|"]
    cell = lambda s: s.replace("|", "\\|").replace("\n", " ")     # noqa: E731
    for row, m in unmet:
        lines.append(f"| {row['id']} | {cell(row['item'])} | {cell(row['figure'])} | {cell(row['limit'])} | "
                     f"{cell(m[:300])} |")
    return "\n".join(lines) + "\n", unmet


def skip_markers(roots):
    """[(path, line, text)] of every skip or expect-fail marker under the given files/folders."""
    hits = []
    for root in roots:
        files = [root] if os.path.isfile(root) else [
            os.path.join(d, f) for d, ds, fs in os.walk(root) for f in fs
            if not any(p in ("target", "__pycache__") for p in d.split(os.sep))]
        for path in sorted(files):
            rel = os.path.relpath(path, REPO)
            if rel in MECHANISM or not path.endswith((".py", ".rs", ".sh", ".tcl", ".toml", "Makefile")):
                continue
            try:
                text = open(path).read()
            except (OSError, UnicodeDecodeError):
                continue
            for i, ln in enumerate(text.splitlines(), 1):
                if MARKERS.search(ln):
                    hits.append((rel, i, ln.strip()))
    return hits


def git(repo, *args):
    r = guards.run(["git", *args], "command", cwd=repo, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return r.stdout.strip() if r.returncode == 0 else None


def version():
    m = re.search(r'^\[workspace\.package\][^\[]*?^version\s*=\s*"([^"]+)"', open(os.path.join(REPO, "Cargo.toml")).read(),
                  re.S | re.M)
    return m.group(1) if m else "0.0.0"


def release(a):
    try:
        rows = load_targets(a.targets)
    except ListError as e:
        print(f"release refused: {e}", file=sys.stderr)
        return 2
    try:
        run = json.load(open(a.run))
    except (OSError, json.JSONDecodeError):
        run = {}
    head = git(a.repo, "rev-parse", "HEAD")
    why = []
    if not run.get("complete"):
        why.append(f"no complete `make test` run recorded in {os.path.relpath(a.run, REPO)}")
    elif run.get("failed", 1):
        why.append(f"the last `make test` had {run.get('failed', '?')} failed checks")
    if run.get("complete") and (run.get("head") != head or run.get("dirty", True)):
        why.append(f"the last `make test` ran on {str(run.get('head'))[:12]}"
                   f"{' with uncommitted changes' if run.get('dirty', True) else ''}, HEAD is {str(head)[:12]}")
    evals, orphans = evaluate(rows, load_results(a.results, run.get("run")))
    text, unmet = render(evals)
    if unmet or orphans or why:
        print(text.rstrip())
        for r in orphans:
            print(f"target check on no row: {r['test']}: {r['name']}")
        for w in why:
            print(f"release refused: {w}")
        print(f"release refused: {len(unmet)} unmet rows")
        return 1
    tag = f"v{version()}"
    if a.dry_run:
        print(f"release allowed: every row of {os.path.relpath(a.targets, REPO)} met; would tag {tag}")
        return 0
    r = guards.run(["git", "tag", "-a", tag, "-m", f"orslice {tag}: every row of the list met (run {run['run']})"],
                   "command", cwd=a.repo, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if r.returncode:
        print(f"release failed: git tag {tag}: {r.stderr.strip()}")
        return 1
    print(f"released {tag}")
    return 0


# The brief's budget: make test, its build included, ends within 60 minutes on 2 cores.
BUDGET_S = 3600


def budget_gate(wall, cores):
    """(within the budget, measured on the budget's machine). A run past the budget fails on any machine (more cores
    than 2 only make it faster); one within it meets the brief's row only on 2 cores or fewer."""
    return wall <= BUDGET_S, cores <= 2


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--targets", default=TARGETS)
    ap.add_argument("--results", default=RESULTS)
    ap.add_argument("--run", default=RUN, help="run record of tests/run_all.sh (release)")
    ap.add_argument("--run-id", default=os.environ.get("ORSLICE_RUN_ID"))
    ap.add_argument("--report", default=REPORT)
    ap.add_argument("--block", help="also write the printed block here")
    ap.add_argument("--wall", type=int, help="wall time so far of make test, its build included (s): the 60-minute gate and row")
    ap.add_argument("--cpu", type=int, help="CPU time of the run's finished children (s), for the record")
    ap.add_argument("--release", action="store_true")
    ap.add_argument("--dry-run", action="store_true", help="release: every check, then say the tag instead of making it")
    ap.add_argument("--repo", default=REPO, help="release: the git repository whose HEAD is tagged")
    a = ap.parse_args(argv)
    if a.release:
        return release(a)
    from checks import finish, record, target      # the stage's own PASS/FAIL lines
    import atomic
    try:
        rows = load_targets(a.targets)
        record(True, "the list of unmet figures is well-formed", f"{len(rows)} rows")
    except ListError as e:
        print(f"unmet: {e}", file=sys.stderr)
        record(False, "the list of unmet figures is well-formed", str(e))
        finish()
    if a.wall is not None:
        cores = len(os.sched_getaffinity(0))
        # c-gates (../shared/cases/c-gates): the gate on runs just past and just inside the budget (the case's own
        # figures, not ones derived from BUDGET_S), then this run; the row is met on 2 cores, not on 3
        for wall, n, passes, row in ((3601, 2, False, False), (3599, 2, True, True), (3601, 8, False, False),
                                     (3599, 3, True, False)):
            ok, budget_machine = budget_gate(wall, n)
            record((ok, ok and budget_machine) == (passes, row),
                   f"c-gates: a make test of {wall} s on {n} cores -> the 60-minute gate " + ("passes" if passes else "fails")
                   + (", the row is met" if row else ", the row is not met"),
                   f"gate {'passes' if ok else 'fails'}, row {'met' if ok and budget_machine else 'not met'}")
        ok, on_budget_machine = budget_gate(a.wall, cores)
        text = f"{a.wall} s wall on {cores} cores" + (f", {a.cpu} s CPU (children)" if a.cpu is not None else "")
        record(ok, f"make test ends within {BUDGET_S // 60} minutes", text)
        # the brief's figure is for 2 cores: a run on more passes the gate above without meeting the row
        target(ok and on_budget_machine, "make test ends within 60 minutes on 2 cores",
               text + ("" if on_budget_machine else " (more than 2 cores: not the budget's machine)"))
    hits = skip_markers([os.path.join(REPO, "tests"), os.path.join(REPO, "crates")])
    record(not hits, "no skip or expect-fail marker in tests/ or crates/ outside the list",
           "; ".join(f"{p}:{i}: {t[:80]}" for p, i, t in hits[:5]) or "none")
    results = load_results(a.results, a.run_id)
    record(bool(a.run_id) and bool(results), "this run's results found",
           f"{len(results)} results of run {a.run_id}")
    _, orphans = evaluate(rows, results)
    record(not orphans, "every target() check is a row of the list",
           "; ".join(f"{r['test']}: {r['name']}" for r in orphans[:5]) or f"{sum(r['kind'] == 'target' for r in results)} target checks")
    # again with this stage's own checks, which rows name too
    evals, _ = evaluate(rows, load_results(a.results, a.run_id))
    text, unmet = render(evals)
    atomic.write_atomic(a.report, text)
    block = f"== unmet figures: {len(unmet)} of {len(evals)} rows (reports/unmet.md)\n" + "".join(
        f"  {row['id']}: {row['figure']} (limit {row['limit']}): {m[:200]}\n" for row, m in unmet)
    if a.block:
        atomic.write_atomic(a.block, block)
    print(block, end="")
    finish()


if __name__ == "__main__":
    sys.exit(main())
