#!/usr/bin/env python3
"""Rule cases against our checker, Magic DRC (full style) and the KLayout deck, plus a planted fault.

For every rule of rules/sky130A.toml, `orslice build cases` draws <rule>_pass (meets the rule exactly)
and <rule>_fail (misses it by one 5 nm step), and lists in build/cases/rule_cases.tsv what Magic and
the KLayout deck must report on each. This script checks, per case cell:
  checker  our checker, on the GDS read back: a fail cell is flagged with exactly its rule, a pass cell
           with nothing;
  magic    Magic full-style DRC, all cells in one Magic session: the rule names listed for the cell
           (at least one, nothing else) or, when none are listed, nothing at all;
  klayout  the KLayout deck (feol, beol, offgrid) once, on the array top cell rule_cases_all, results
           attributed to cells by position: as for Magic.
A fail case whose rule neither deck checks is reported UNVERIFIED (both decks must still find nothing:
the structure is otherwise legal).

Planted fault: tests/cases/sky130A_li_spacing_loosened.toml is the kit table with li.3 170 -> 140. With
it, the generator draws li_3_pass at 140 nm; our checker with that table must pass it (exit 0) and Magic
must flag li.3 on it. Both halves are asserted.

env: ORSLICE = orslice binary (default: cargo build, then target/debug/orslice); PDK_ROOT for the tools.
Prints PASS/FAIL per check, then "N passed, N failed"; exit 1 on any failure, 2 on a tool error.
"""
import csv
import os
import re
import subprocess
import sys
import time

from checks import REPO, finish, record, step, target
import guards
import signoff

HERE = os.path.join(REPO, "tests")

KIT = os.path.join(REPO, "rules", "sky130A.toml")
LOOSE = os.path.join(HERE, "cases", "sky130A_li_spacing_loosened.toml")
LI3_KIT = 'id = "li.3"\nkind = "spacing"\nlayer = "li1"\nnm = 170\n'
LI3_LOOSE = LI3_KIT.replace("nm = 170", "nm = 140")
LOOSE_HEADER = (
    "# PLANTED FAULT -- test input, not a rule table to build with.\n"
    "# A copy of rules/sky130A.toml with li.3 (li1 spacing) loosened from 170 to 140 nm, below the kit rule\n"
    "# (sky130A.tech:4435). tests/run_rule_cases.py checks that this file is the kit table with exactly that\n"
    "# change (regenerate: python3 tests/run_rule_cases.py --regen-loosened), and that our checker with it\n"
    "# passes an li1 pair at 140 nm which Magic DRC flags as li.3.\n"
)


def loosened_text():
    kit = open(KIT).read()
    if kit.count(LI3_KIT) != 1:
        raise SystemExit(f"ERROR: {KIT}: cannot find the li.3 entry ({LI3_KIT!r}) to loosen")
    return LOOSE_HEADER + kit.replace(LI3_KIT, LI3_LOOSE)


def orslice_bin():
    b = os.environ.get("ORSLICE")
    if b:
        return os.path.abspath(b)
    t = time.monotonic()
    r = guards.run(["cargo", "build", "--quiet", "--bin", "orslice"], "cargo", cwd=REPO, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise SystemExit("ERROR: cargo build failed")
    step(f"cargo build ({time.monotonic() - t:.1f}s)")
    return os.path.join(REPO, "target", "debug", "orslice")


def run(cmd):
    return guards.capture(cmd, "orslice", cwd=REPO)


def checker_findings(orslice, gds, rules=None):
    """{cell: set(rule ids)} from `orslice check` (exit 0 clean, 1 violations; anything else an error)."""
    cmd = [orslice, "check", gds] + (["--rules", rules] if rules else [])
    r = run(cmd)
    if r.returncode not in (0, 1):
        raise SystemExit(f"ERROR: {' '.join(cmd)} exited {r.returncode}: {r.stderr.strip()}")
    found = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^(\S+): (\S+) on ", line)
        if m:
            found.setdefault(m.group(1), set()).add(m.group(2))
    return r.returncode, found


def magic_name(why):
    """Magic words the rule in the last parentheses: "... (via.1a + 2 * via.4a)" -> "via.1a"."""
    groups = re.findall(r"\(([^()]*)\)", why)
    return groups[-1].split()[0] if groups else why


NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")


def klayout_by_cell(items, rows):
    """Attributes each lyrdb item to the case cell whose place in rule_cases_all holds its centre
    (cells are 3 um apart; a 1 um halo catches edge markers)."""
    per = {r["cell"]: [] for r in rows}
    stray = []
    for cat, val in items:
        nums = [float(x) for x in NUM.findall(val.split(":", 1)[-1])]
        xs, ys = nums[0::2], nums[1::2]
        if not xs or len(xs) != len(ys):
            stray.append((cat, val))
            continue
        cx, cy = 1000 * sum(xs) / len(xs), 1000 * sum(ys) / len(ys)
        hit = [r["cell"] for r in rows
               if int(r["array_x0"]) - 1000 <= cx <= int(r["array_x1"]) + 1000
               and int(r["array_y0"]) - 1000 <= cy <= int(r["array_y1"]) + 1000]
        if len(hit) == 1:
            per[hit[0]].append(cat)
        else:
            stray.append((cat, val))
    return per, stray


def verdict(expected, found):
    """expected: names (a fail case seen by this tool) or [] (must be clean)."""
    found = sorted(set(found))
    if not expected:
        return not found, "clean" if not found else f"unexpected {found}"
    extra = [f for f in found if f not in expected]
    hit = [f for f in found if f in expected]
    ok = bool(hit) and not extra
    if ok:
        return True, f"flags {hit}"
    return False, f"expected {expected}, found {found or 'nothing'}"


def main():
    if "--regen-loosened" in sys.argv:
        open(LOOSE, "w").write(loosened_text())
        print(f"wrote {LOOSE}")
        return 0
    orslice = orslice_bin()
    out = os.path.join(REPO, "build", "cases")
    out_loose = os.path.join(REPO, "build", "cases_loosened")

    # 1. Generate (the generator itself asserts that our checker reports exactly the planted rule).
    for args, what in [(["--out", out], "kit table"), (["--rules", LOOSE, "--out", out_loose], "loosened table")]:
        r = run([orslice, "build", "cases"] + args)
        if r.returncode != 0:
            print(r.stdout + r.stderr)
            raise SystemExit(f"ERROR: orslice build cases ({what}) failed")
        step(f"build cases, {what}: {r.stdout.strip()}")
    rows = list(csv.DictReader(open(os.path.join(out, "rule_cases.tsv")), delimiter="\t"))
    for r in rows:
        for k in ("magic", "klayout"):
            r[k] = [n for n in r[k].split(",") if n]
    gds = os.path.join(out, "rule_cases.gds")
    gds_all = os.path.join(out, "rule_cases_all.gds")
    loose_pass = os.path.join(out_loose, "rule_cases_pass.gds")

    # 2. Magic (every on-grid case cell, one session), KLayout (the array, once) and Magic on the
    #    planted-fault cell, in parallel.
    magic_cells = [r["cell"] for r in rows if r["gds"] == "rule_cases.gds"]
    wd = os.path.join(REPO, "build", "signoff", "rule_cases")
    jobs = [
        ("magic", signoff.magic_drc, (gds, magic_cells, wd)),
        ("klayout", signoff.klayout_drc, (gds_all, "rule_cases_all", wd, 1)),
        ("magic-loosened", signoff.magic_drc, (loose_pass, ["li_3_pass"], os.path.join(wd, "loosened"))),
    ]
    t = time.monotonic()
    res = signoff.run_parallel(jobs, 3)
    step(f"magic + klayout ({time.monotonic() - t:.1f}s)")
    errors = [(k, v) for k, v in res.items() if isinstance(v, Exception)]
    for k, e in errors:
        print(f"ERROR {k}: {e}", file=sys.stderr)
    if errors:
        return 2

    # 3. Our checker on the written GDS, read back.
    t = time.monotonic()
    found = {}
    for f in (gds, gds_all):
        found.update(checker_findings(orslice, f)[1])
    rc_pass, _ = checker_findings(orslice, os.path.join(out, "rule_cases_pass.gds"))
    step(f"orslice check ({time.monotonic() - t:.1f}s)")

    # 4. Compare, per cell.
    magic = res["magic"]
    kl, stray = klayout_by_cell(res["klayout"], rows)
    unverified = []
    for r in rows:
        c, fail = r["cell"], r["expect"] == "fail"
        got = sorted(found.get(c, set()))
        want = [r["rule"]] if fail else []
        record(got == want, f"{c} checker", f"{'flags ' + str(got) if got else 'clean'}"
               + ("" if got == want else f" (expected {want or 'clean'})"))
        if r["gds"] == "rule_cases.gds":
            ok, msg = verdict(r["magic"], [magic_name(w) for w, _ in magic[c]])
            record(ok, f"{c} magic", msg)
        ok, msg = verdict(r["klayout"], kl[c])
        record(ok, f"{c} klayout", msg)
        if fail and not r["magic"] and not r["klayout"]:
            unverified.append(r["rule"])
    record(not stray, "rule_cases_all klayout", "every marker inside a case cell"
           + ("" if not stray else f" (stray: {stray[:5]})"))
    record(rc_pass == 0, f"rule_cases_pass.gds orslice check exit {rc_pass} (every pass cell passes)")
    rules_seen = {r["rule"] for r in rows}
    record(all(any(r["rule"] == x and r["expect"] == e for r in rows) for x in rules_seen for e in ("pass", "fail")),
           f"rule_cases.tsv {len(rules_seen)} rules, each with a pass and a fail case")

    # 5. Planted fault: the loosened table passes an li1 pair that Magic fails.
    record(open(LOOSE).read() == loosened_text(),
           f"{os.path.relpath(LOOSE, REPO)} is the kit table with only li.3 170 -> 140",
           "regenerated by python3 tests/run_rule_cases.py --regen-loosened")
    rc, loose_found = checker_findings(orslice, loose_pass, LOOSE)
    record(rc == 0 and not loose_found, "li_3_pass(loosened) checker with the loosened table",
           f"exit {rc}, {sorted(loose_found.get('li_3_pass', [])) or 'clean'}")
    rc, kit_found = checker_findings(orslice, loose_pass)
    record(rc == 1 and kit_found == {"li_3_pass": {"li.3"}}, "li_3_pass(loosened) checker with the kit table",
           f"{kit_found or 'clean'} (the pair really is closer than 170)")
    ml = sorted({magic_name(w) for w, _ in res["magic-loosened"]["li_3_pass"]})
    record(ml == ["li.3"], "li_3_pass(loosened) magic", f"{ml or 'clean'} (expected ['li.3'])")
    step("compared")

    # A rule no external deck checks rests on our checker alone: a figure of the list of unmet figures.
    target(not unverified, "every rule of the table confirmed by Magic or the KLayout deck",
           f"{len(set(unverified))} rules on our checker alone: {' '.join(sorted(set(unverified)))}" if unverified
           else f"{len(rules_seen)} rules")
    finish()


if __name__ == "__main__":
    main()
