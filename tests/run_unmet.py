#!/usr/bin/env python3
"""The list of unmet figures, tested (the `unmet-list` stage):
  * tests/unmet.py on tests/cases/unmet/: a row whose checks passed in this run is met; one whose check missed,
    one whose check passed only in another run, one with no check (not built) and one whose `each` cell has no
    result are listed with their measured value or why; a cut results line is no result;
  * a target() check that no row names is reported (the list is the only place a miss may pass);
  * a malformed list, a row with a verdict key (`met = true`) and a row missing its limit each give one line
    naming file and line;
  * the skip / expect-fail marker scan finds planted markers (ignore attributes, pytest skips, not-yet sets, expected
    failures; written here in pieces, so this file passes the scan it tests) and
    passes a clean file;
  * `make release` refuses today, printing the unmet rows of tests/targets.toml and creating no tag; in a scratch
    repository, with a list that every result meets (tests/cases/unmet/met.toml), it goes ahead (dry run, then a
    real tag), and refuses when the run began on another HEAD, with uncommitted changes, failed a check or did not
    complete.
"""
import json
import os
import re
import shutil
import sys

from checks import REPO, finish, record, run_tool, step
import unmet

CASES = os.path.join(REPO, "tests", "cases", "unmet")
WD = os.path.join(REPO, "build", "unmet_list")


def case(name):
    return os.path.join(CASES, name)


def one_line_error(name, path, expect):
    r = run_tool([sys.executable, os.path.join(REPO, "tests", "unmet.py"), "--targets", path,
                  "--results", case("results.jsonl"), "--run-id", "A", "--report", os.path.join(WD, "x.md")],
                 "command", cwd=REPO, env=dict(os.environ, ORSLICE_RESULTS=""))
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    ok = r.returncode != 0 and len(lines) == 1 and re.search(expect, lines[0]) and "Traceback" not in r.stderr
    record(bool(ok), name, lines[0] if len(lines) == 1 else f"rc={r.returncode} stderr={r.stderr.strip()[:300]!r}")


def unmet_block_last(script):
    """(ok, why): does run_all.sh print the unmet list as its last block, right before `N passed, N failed`?"""
    lines = [ln.strip() for ln in script.splitlines() if ln.strip() and not ln.strip().startswith("#")]
    prints = [i for i, ln in enumerate(lines) if re.match(r"(echo|printf|cat)\b", ln)]
    if len(prints) < 2:
        return False, "fewer than two output lines"
    last2 = [lines[i] for i in prints[-2:]]
    ok = "unmet.txt" in last2[0] and re.search(r"passed, .*failed", last2[1]) is not None
    return ok, " / ".join(last2)


def main():
    shutil.rmtree(WD, ignore_errors=True)
    os.makedirs(WD)
    step("rows of the case list against synthetic results (run A)")
    rows = unmet.load_targets(case("targets.toml"))
    evals, orphans = unmet.evaluate(rows, unmet.load_results(case("results.jsonl"), "A"))
    got = {row["id"]: (ok, m) for row, ok, m in evals}
    record(got["case.met"][0], "a row whose checks passed in this run is met", got["case.met"][1])
    record(not got["case.failed"][0] and "141 ps > 100 ps" in got["case.failed"][1],
           "a row whose check missed is unmet with its measured value", got["case.failed"][1])
    record(not got["case.not_run"][0] and got["case.not_run"][1].startswith("not run"),
           "a check that passed only in another run (or in another test) does not meet its row", got["case.not_run"][1])
    record(not got["case.not_built"][0] and got["case.not_built"][1] == "not built",
           "a row with no check is not built", got["case.not_built"][1])
    record(not got["case.each"][0] and "drc orslice_xor2" in got["case.each"][1],
           "a row over cells is unmet while one cell has no result", got["case.each"][1])
    text, listed = unmet.render(evals)
    record([r["id"] for r, _ in listed] == ["case.failed", "case.not_run", "case.not_built", "case.each"]
           and text.startswith("# Unmet figures: 4 of 5 rows"), "the report lists exactly the unmet rows",
           text.splitlines()[0])
    record(not orphans, "no orphan target among the case results", f"{len(orphans)} orphans")
    _, orph = unmet.evaluate(rows, unmet.load_results(case("orphan.jsonl"), "A"))
    record([r["name"] for r in orph] == ["delta"], "a target() check on no row is reported",
           ", ".join(r["name"] for r in orph) or "none reported")

    step("malformed lists")
    one_line_error("malformed list: one line naming file and line", case("malformed.toml"),
                   re.escape(case("malformed.toml")) + r":3: ")
    one_line_error("a row cannot mark itself met (unknown key 'met')", case("verdict.toml"),
                   re.escape(case("verdict.toml")) + r":2: .*unknown key 'met'")
    one_line_error("a row missing its limit is refused", case("missing.toml"),
                   re.escape(case("missing.toml")) + r":1: .*missing key 'limit'")
    one_line_error("a row whose each is a bare string is refused", case("each_string.toml"),
                   re.escape(case("each_string.toml")) + r":2: .*each = 'xor2'")
    one_line_error("a row whose each names an unknown cell is refused", case("each_unknown.toml"),
                   re.escape(case("each_unknown.toml")) + r":2: .*each names nocell")

    step("skip / expect-fail marker scan")
    planted = os.path.join(WD, "planted")
    os.makedirs(planted)
    marks = {"a.rs": "#[test]\n#[" + "ignore]\nfn slow() {}\n",
             "b.py": "import pytest\n@pytest.mark." + "skip\ndef test_x(): pass\n",
             "c.py": "NOT" + "_YET = {'cdff'}\n",
             "d.py": "@pytest.mark.x" + "fail(strict=True)\ndef test_y(): pass\n",
             "e.py": "import unittest\n@unittest.expected" + "Failure\ndef test_z(): pass\n",
             "f.py": "import pytest\nnumpy = pytest.importor" + "sk" + "ip('numpy')\n"}
    for n, t in marks.items():
        with open(os.path.join(planted, n), "w") as f:
            f.write(t)
    hits = unmet.skip_markers([planted])
    record(sorted({os.path.basename(p) for p, _, _ in hits}) == sorted(marks), "planted skip markers are all found",
           "; ".join(f"{os.path.basename(p)}:{i}" for p, i, _ in hits))
    clean = os.path.join(WD, "clean.py")
    with open(clean, "w") as f:
        f.write("# a comment about a skipped step is prose, not a marker\nglobal_placement = '-skip_io'\n"
                "rows = iter(lines).skip(1)  # an iterator's skip is no marker\n")
    record(unmet.skip_markers([clean]) == [], "a file without markers passes the scan", "0 markers")

    step("the unmet list is the last block of make test")
    script = open(os.path.join(REPO, "tests", "run_all.sh")).read()
    ok, why = unmet_block_last(script)
    record(ok, "make test prints the unmet list as its last block, before N passed, N failed", why)
    i, j = script.index('cat "$LOGS/unmet.txt"'), script.index('echo "$total_pass passed')
    swapped = script[:i] + script[j:].split("\n", 1)[0] + "\n" + script[i:j] + script[j:].split("\n", 1)[1]
    ok, why = unmet_block_last(swapped)
    record(not ok, "planted: a run_all.sh printing the count before the list fails that check", why)

    step("make release")
    tags0 = run_tool(["git", "tag", "-l"], "command", cwd=REPO).stdout
    r = run_tool(["make", "--no-print-directory", "release"], "command", cwd=REPO)
    out = r.stdout + r.stderr
    tags1 = run_tool(["git", "tag", "-l"], "command", cwd=REPO).stdout
    n = re.search(r"release refused: (\d+) unmet rows", out)
    ids = {row["id"] for row in unmet.load_targets()}
    printed = [ln.split("|")[1].strip() for ln in out.splitlines() if ln.startswith("| ") and ln.split("|")[1].strip() in ids]
    record(r.returncode != 0 and n is not None and int(n.group(1)) > 0 and len(printed) == int(n.group(1))
           and tags0 == tags1,
           "make release refuses while the list holds rows, printing them, and tags nothing",
           (n.group(0) if n else out.strip().splitlines()[-1] if out.strip() else f"rc={r.returncode}"))

    # The go-ahead and the other refusals in a scratch repository (its HEAD is what a release would tag): a list that
    # met.jsonl (run M) meets, and a run record written here for each case.
    scratch = os.path.join(WD, "repo")
    os.makedirs(scratch)
    # the scratch repository's own identity: a tag is annotated, and CI's empty HOME has no git identity
    for cmd in (["init", "-q"], ["config", "user.name", "orslice test"], ["config", "user.email", "test@orslice.invalid"],
                ["commit", "-q", "--allow-empty", "-m", "c"]):
        run_tool(["git", *cmd], "command", cwd=scratch)
    head = run_tool(["git", "rev-parse", "HEAD"], "command", cwd=scratch).stdout.strip()

    def release(name, dry=True, **run):
        rec = os.path.join(WD, f"{name}.json")
        with open(rec, "w") as f:
            json.dump(dict({"run": "M", "head": head, "dirty": False, "complete": True, "passed": 1, "failed": 0}, **run), f)
        args = (f"--targets {case('met.toml')} --results {case('met.jsonl')} --run {rec} --repo {scratch}"
                + (" --dry-run" if dry else ""))
        r = run_tool(["make", "--no-print-directory", "release", f"RELEASE_ARGS={args}"], "command", cwd=REPO)
        tags = run_tool(["git", "tag", "-l"], "command", cwd=scratch).stdout.split()
        return r.returncode, (r.stdout + r.stderr).strip(), tags

    rc, out, tags = release("met")
    record(rc == 0 and "release allowed" in out and not tags, "make release goes ahead when every row is met (dry run)",
           out.splitlines()[-1] if out else f"rc={rc}")
    rc, out, tags = release("met_tag", dry=False)
    record(rc == 0 and tags == ["v" + unmet.version()], "make release tags HEAD when every row is met",
           f"rc={rc}, tags {tags}: {out.splitlines()[-1] if out else ''}")
    def release_list(name, targets, results):
        rec = os.path.join(WD, f"{name}.json")
        with open(rec, "w") as f:
            json.dump({"run": "A", "head": head, "dirty": False, "complete": True, "passed": 1, "failed": 0}, f)
        r = run_tool(["make", "--no-print-directory", "release", f"RELEASE_ARGS=--targets {case(targets)} --results "
                      f"{case(results)} --run {rec} --repo {scratch} --dry-run"], "command", cwd=REPO)
        return r.returncode, (r.stdout + r.stderr).strip()
    rc, out = release_list("unmet_rows", "targets.toml", "results.jsonl")
    reasons = [ln for ln in out.splitlines() if ln.startswith("release refused")]
    record(rc != 0 and reasons == ["release refused: 4 unmet rows"],
           "make release refuses a clean, complete, passing run for its unmet rows alone", "; ".join(reasons) or f"rc={rc}")
    rc, out = release_list("orphan", "met.toml", "orphan.jsonl")
    record(rc != 0 and "target check on no row: tests/run_unmet.py: delta" in out,
           "make release refuses a run with a target() check on no row",
           next((ln for ln in out.splitlines() if "no row" in ln), out.splitlines()[-1] if out else f"rc={rc}"))
    for name, run, why in [("other_head", {"head": "0" * 40}, "ran on 000000000000"),
                           ("dirty", {"dirty": True}, "with uncommitted changes"),
                           ("failed", {"failed": 1}, "had 1 failed checks"),
                           ("incomplete", {"complete": False}, "no complete `make test` run")]:
        rc, out, _ = release(name, **run)
        record(rc != 0 and why in out, f"make release refuses a met list when the run {name.replace('_', ' ')}",
               next((ln for ln in out.splitlines() if why in ln), out.splitlines()[-1] if out else f"rc={rc}"))
    finish()


if __name__ == "__main__":
    main()
