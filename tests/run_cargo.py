#!/usr/bin/env python3
"""The `cargo` stage: `cargo test --workspace --locked`, every Rust test one PASS/FAIL line named
<source file>::<test path> (e.g. crates/cells/tests/records.rs::every_library_cell_replays_its_record), so the
list of unmet figures (tests/targets.toml) can name Rust tests as it names the flow checks. An ignored test is a
failure: a skip is allowed only through the list. cargo's own output is passed through."""
import json
import os
import re
import subprocess

from checks import REPO, finish, record, step, target
import guards


def executables():
    """{test executable path: source file relative to the repository}, from cargo's build messages."""
    r = guards.capture(["cargo", "test", "--workspace", "--locked", "--no-run", "--message-format=json"], "cargo",
                       cwd=REPO)
    out = {}
    for ln in r.stdout.splitlines():
        try:
            m = json.loads(ln)
        except json.JSONDecodeError:
            continue
        if m.get("reason") == "compiler-artifact" and m.get("executable") and m.get("profile", {}).get("test"):
            out[os.path.realpath(m["executable"])] = os.path.relpath(m["target"]["src_path"], REPO)
    return out, r


def main():
    step("cargo test --no-run (executables of every test target)")
    exes, r = executables()
    if r.returncode != 0:
        print(r.stderr[-3000:])
        record(False, "cargo test builds", r.stderr.strip().splitlines()[-1] if r.stderr.strip() else f"rc={r.returncode}")
        finish()
    step(f"cargo test --workspace --locked ({len(exes)} test executables)")
    at = {"src": None, "seen": 0}

    def each(ln):
        print(ln, end="", flush=True)
        m = re.match(r"\s+Running (.+?) \((.+)\)$", ln)
        if m:
            exe = os.path.realpath(os.path.join(REPO, m.group(2)))
            at["src"] = exes.get(exe)
            if at["src"] is None:
                record(False, f"cargo: test executable {m.group(2)} is known", "not in cargo's build messages")
                at["src"] = m.group(1)
            return
        m = re.match(r"\s+Doc-tests (\S+)$", ln)
        if m:
            at["src"] = f"doc:{m.group(1)}"
            return
        m = re.match(r"test (.+?) \.\.\. (ok|FAILED|ignored)\b", ln)
        if m and at["src"]:
            at["seen"] += 1
            name, verdict = m.groups()
            record(verdict == "ok", f"{at['src']}::{name}", "ignored: a skipped test (only the list may hold a skip)"
                   if verdict == "ignored" else ("" if verdict == "ok" else "FAILED"))
    for f in OBJECTIVE_CELLS:   # a figure of an earlier run must not stand for this one
        if os.path.exists(objective_file(f)):
            os.remove(objective_file(f))
    rc = guards.stream(["cargo", "test", "--workspace", "--locked"], "cargo", each, cwd=REPO, stdin=subprocess.DEVNULL)
    seen = at["seen"]
    record(rc == 0 and seen > 0, "cargo test --workspace exits 0", f"rc={rc}, {seen} tests")
    objective_claim()
    finish()


# The placement objective against the drawn clock nets (crates/cells/tests/objective.rs writes the figures).
OBJECTIVE_CELLS = ("orslice_pulsegen", "orslice_cdff_sh")


def objective_file(cell):
    return os.path.join(REPO, "build", "place", "test_objective", f"{cell}.objective")


def objective_claim():
    """The brief's "the objective minimises clock-net wire and clocked gate area": no placement the objective did not
    prefer beats the solved one on the drawn clock nets (a figure of the list of unmet figures while it does not)."""
    better, missing = [], []
    for c in OBJECTIVE_CELLS:
        try:
            lines = open(objective_file(c)).read().splitlines()
        except OSError:
            missing.append(c)
            continue
        better += [ln[len("BETTER "):] for ln in lines if ln.startswith("BETTER ")]
    record(not missing, "placement objective: figures written for every cell measured",
           f"missing: {', '.join(missing)}" if missing else ", ".join(OBJECTIVE_CELLS))
    target(not missing and not better, "placement objective: no placement it did not prefer is better on the drawn clock nets",
           "; ".join(better) or f"{', '.join(OBJECTIVE_CELLS)}: the solved placements are no worse")


if __name__ == "__main__":
    main()
