#!/usr/bin/env python3
"""The README's first command, `make`, on a fresh build folder, in a reduced but real form (issue 15). PASS/FAIL
lines and `N passed, N failed`.

Every other stage runs on the build/ the earlier stages left, so a `make` that fails on a fresh clone (it once
stopped after 74 s on a file another process had not written yet) went unnoticed. Here the working tree's files
(git ls-files --cached --others --exclude-standard: uncommitted edits count; never build/ or target/) are copied
into build/fresh_make/tree/ (removed first), and there
    make views LIBRARY="cpsff xor2" LAYOUTS= VIEWS=ci JOBS=$JOBS
runs the README's `make` for one flip-flop and one combinational cell: flow/deps.sh, cargo build into the copy's
own target/ (a fresh clone's; 56 s wall, 80 s CPU on 2 cores), orslice build of the two cells, and
flow/regen_views.py --ci: Magic extraction, Liberty by the ci subset at tt, Verilog, the cells' LEF MACROs and
datasheets, each compared there with the committed file. Gates, each by the code `make views` uses, on the copy:
  * make exits 0, and the copy's orslice binary was built in the copy's target/;
  * the Liberty subset equals the committed files (sim/characterize.py --check --merge on the run's raw results,
    build/views/ci/liberty.json: the two cells' groups regenerated, the header naming every cell's netlist hash);
  * each cell's Verilog model (build/views/ci/verilog/) equals lib/verilog/<cell>.v byte for byte;
  * the cells' LEF MACROs equal those of lib/lef/orslice.lef (flow/lef_lib.py --cells --check);
  * each cell's datasheet (build/views/ci/datasheet/) equals reports/datasheet/<cell>.md;
and, for each of the four comparisons, a planted case: the comparison against a copy of the committed file with
one value changed by one unit of its last digit (a Liberty delay by 0.1 ps, a Verilog specify delay by 0.1 ps, a
LEF coordinate by 5 nm, a datasheet figure) must report that difference; and the make gate's: the same make, for
the combinational cell alone, with a specify delay of its committed Verilog model changed in the copy, must exit
non-zero and name the file.
Prints each line of make's output with the elapsed time. A hung make is killed by its hang guard ('make' in flow/guards.py; a wall-clock guard
only against a hang; the stage then fails).
"""
import os
import re
import shutil
import subprocess
import sys
import time

from checks import REPO, empty_home_env, finish, record, step
from views import file_difference
import guards

sys.path.insert(0, os.path.join(REPO, "sim"))
import characterize as ch  # noqa: E402
import liberty  # noqa: E402

PY = sys.executable
WD = os.path.join(REPO, "build", "fresh_make")
TREE = os.path.join(WD, "tree")
HOME = os.path.join(WD, "empty_home")     # the HOME of the make (CI runs with HOME an empty folder)
STEMS = ("cpsff", "xor2")                 # one flip-flop, one combinational cell
CELLS = [f"orslice_{s}" for s in STEMS]
FLOP = CELLS[0]


def copy_tree():
    """The working tree's files into TREE (removed first); returns the number of files."""
    shutil.rmtree(WD, ignore_errors=True)
    r = guards.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], "command", cwd=REPO,
                   capture_output=True, text=True)
    if r.returncode != 0:
        raise OSError(f"git ls-files in {REPO}: {r.stderr.strip()[:200]}")
    n = 0
    for rel in r.stdout.split("\0"):
        top = rel.split("/", 1)[0]
        src = os.path.join(REPO, rel)
        if not rel or top in ("build", "target") or not os.path.lexists(src):   # a deleted file is not in the tree
            continue
        dst = os.path.join(TREE, rel)
        os.makedirs(os.path.dirname(dst), exist_ok=True)
        if os.path.islink(src):
            os.symlink(os.readlink(src), dst)
        else:
            shutil.copy2(src, dst)
        n += 1
    return n


def run_make(jobs, stems, log):
    """make views, reduced to `stems`, in TREE; every output line printed with the elapsed time and kept in
    WD/<log>. Returns (exit code, output); a make killed by its hang guard gives exit code None."""
    cmd = ["make", "views", f"LIBRARY={' '.join(stems)}", "LAYOUTS=", "VIEWS=ci", f"JOBS={jobs}"]
    step(f"in {os.path.relpath(TREE, REPO)}: {' '.join(cmd)}")
    # as CI's fresh shell would: HOME an empty folder (crates from crates.io into it; the Makefile finds rustup's
    # toolchains), no target dir or binary of the main tree, nothing of a calling make's command line
    env = empty_home_env(HOME)
    out = []

    def each(ln):
        out.append(ln)
        step(f"  make: {ln.rstrip()}")
    try:
        rc, hung = guards.stream(cmd, "make", each, cwd=TREE, env=env, stdin=subprocess.DEVNULL), False
    except guards.HangGuardError as e:
        rc, hung = None, True
        out.append(f"{e}\n")
    with open(os.path.join(WD, log), "w") as f:
        f.write("".join(out))
    return (None if hung else rc), "".join(out)


def nudged(text, pattern, step_=None):
    """text with the number of the first match of `pattern` (its group 1) moved by one unit of its last digit
    (or by step_), written with the same number of decimals; nothing else changes."""
    m = re.search(pattern, text, re.M)
    if not m:
        raise ValueError(f"no match of {pattern!r}")
    v = m.group(1)
    dec = len(v.split(".")[1]) if "." in v else 0
    new = f"{float(v) + (step_ or 10 ** -dec):.{dec}f}"
    return text[:m.start(1)] + new + text[m.end(1):]


def planted_copy(src, name, edit):
    """WD/planted/<name>: a copy of src with edit(text) applied; its path."""
    with open(src) as f:
        text = f.read()
    bad = edit(text)
    if bad == text:
        raise ValueError(f"the planted edit left {src} unchanged")
    dst = os.path.join(WD, "planted", name)
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    with open(dst, "w") as f:
        f.write(bad)
    return dst


def tool(*args):
    """A script of the copy (text comparisons, seconds), run in the copy: (exit code, output); None when it hung."""
    try:
        r = guards.run([PY, *args], "script", cwd=TREE, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except guards.HangGuardError as e:
        return None, str(e)
    return r.returncode, (r.stdout + r.stderr).strip()


def liberty_checks():
    res = os.path.join(TREE, "build", "views", "ci", "liberty.json")
    if not os.path.isfile(res):
        record(False, "fresh make: the Liberty subset's raw results", f"{os.path.relpath(res, REPO)} missing: the "
               "make's characterization did not finish (its output is in build/fresh_make/make.log)")
        return
    base = [os.path.join(TREE, "sim", "characterize.py"), "--cells", ",".join(CELLS), "--corner", "tt",
            "--subset", "ci", "--check", "--merge", "--from-results", res]
    rc, out = tool(*base)
    record(rc == 0, f"fresh make: the Liberty subset (ci, tt) of {', '.join(CELLS)} equals lib/liberty/",
           out.splitlines()[-1][:300] if out else "no output")
    fl = ch.load_cells()["cells"][FLOP]
    tt = ch.LIB_NAMES["tt"] + ".lib"

    def edit(t):
        # a value the ci subset computes: the first output's cell_rise at the cap_slew_index row
        flat = liberty.flatten(t)
        key = liberty.table_key(flat, FLOP, list(fl["outputs"])[0], (fl["clock"], "rising_edge"), "cell_rise",
                                fl["cap_slew_index"], 0)
        return liberty.set_values(t, {key: f"{float(flat[key]) + 0.0001:.4f}"})
    try:
        planted = planted_copy(os.path.join(TREE, "lib", "liberty", tt), os.path.join("liberty", tt), edit)
        rc, out = tool(*base, "--out", os.path.dirname(planted))
        record(rc == 1 and "differ" in out, f"planted fault: {FLOP} tt cell_rise changed by 0.1 ps in a copy of the "
               "Liberty -> the same comparison fails",
               next((l.strip() for l in out.splitlines() if "cell_rise" in l), out[-200:]))
    except (ValueError, OSError) as e:
        record(False, "planted Liberty fault", str(e)[:300])


def verilog_checks():
    for n in CELLS:
        committed = os.path.join(TREE, "lib", "verilog", f"{n}.v")
        new = os.path.join(TREE, "build", "views", "ci", "verilog", f"{n}.v")
        d = file_difference(committed, new)
        record(not d, f"fresh make: lib/verilog/{n}.v equals the regenerated model", d or "byte-identical")
    try:
        n = CELLS[0]
        new = os.path.join(TREE, "build", "views", "ci", "verilog", f"{n}.v")
        planted = planted_copy(os.path.join(TREE, "lib", "verilog", f"{n}.v"), f"verilog/{n}.v",
                               lambda t: nudged(t, r"=> \(.*\)\) = \((\d+\.\d+),"))
        d = file_difference(planted, new)
        record(bool(d), f"planted fault: a specify delay of {n}.v changed by 0.1 ps -> the comparison fails",
               d or "not detected")
    except (ValueError, OSError) as e:
        record(False, "planted Verilog fault", str(e)[:300])


def lef_checks():
    base = [os.path.join(TREE, "flow", "lef_lib.py"), "--cells", ",".join(CELLS), "--check"]
    rc, out = tool(*base)
    record(rc == 0, f"fresh make: the LEF MACROs of {', '.join(CELLS)} equal lib/lef/orslice.lef's", out[-300:])
    try:
        # a RECT of the combinational cell's MACRO moved by 5 nm (one grid step)
        def edit(t):
            a = t.index(f"MACRO {CELLS[1]}\n")
            return t[:a] + nudged(t[a:], r"RECT (\d+\.\d+) ", 0.005)
        planted = planted_copy(os.path.join(TREE, "lib", "lef", "orslice.lef"), "lef/orslice.lef", edit)
        rc, out = tool(*base, "--out", planted)
        record(rc == 1 and f"MACRO {CELLS[1]}" in out,
               f"planted fault: a RECT of MACRO {CELLS[1]} moved by 5 nm -> the comparison fails", out[-300:])
    except (ValueError, OSError) as e:
        record(False, "planted LEF fault", str(e)[:300])


def datasheet_checks():
    ddir = os.path.join(TREE, "build", "views", "ci", "datasheet")
    for n in CELLS:
        d = file_difference(os.path.join(TREE, "reports", "datasheet", f"{n}.md"), os.path.join(ddir, f"{n}.md"))
        record(not d, f"fresh make: reports/datasheet/{n}.md equals the regenerated datasheet", d or "byte-identical")
    try:
        n = CELLS[1]
        # the first figure of a table row (| quantity | value |)
        planted = planted_copy(os.path.join(TREE, "reports", "datasheet", f"{n}.md"), f"datasheet/{n}.md",
                               lambda t: nudged(t, r"^\|[^|\n]*\|[^\d\n]*(\d+\.\d+)"))
        d = file_difference(planted, os.path.join(ddir, f"{n}.md"))
        record(bool(d), f"planted fault: a figure of {n}.md changed by one unit of its last digit -> the comparison "
               "fails", d or "not detected")
    except (ValueError, OSError) as e:
        record(False, "planted datasheet fault", str(e)[:300])


def main():
    jobs = os.environ.get("JOBS") or str(os.cpu_count() or 2)
    step(f"copying the working tree's files into {os.path.relpath(TREE, REPO)}")
    try:
        n = copy_tree()
    except OSError as e:
        record(False, "fresh make: a copy of the working tree's files", str(e)[:300])
        finish()
    step(f"  {n} files (no build/, no target/)")
    shutil.rmtree(HOME, ignore_errors=True)
    os.makedirs(HOME)
    t0, start = time.monotonic(), time.time()
    c0 = os.times()
    rc, out = run_make(jobs, STEMS, "make.log")
    c1 = os.times()
    cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    # the truest fresh clone: the copy compiles into its own target/ (56 s wall, 80 s CPU on 2 cores)
    exe = os.path.join(TREE, "target", "debug", "orslice")
    built = os.path.isfile(exe) and os.path.getmtime(exe) >= start
    fails = [l.strip() for l in out.splitlines() if re.match(r"\s*(FAIL|ERROR|Traceback|make: \*\*\*|killed)", l)]
    record(rc == 0 and built, f"fresh make: `make views LIBRARY=\"{' '.join(STEMS)}\" LAYOUTS= VIEWS=ci` exits 0 in a "
           "copy with no build/ or target/, its orslice built in the copy's target/",
           f"exit {rc}, {time.monotonic() - t0:.0f} s wall, {cpu:.0f} s CPU, JOBS={jobs}"
           + ("" if built else f"; {os.path.relpath(exe, REPO)} not built by this make")
           + (f"; {'; '.join(fails[:3])[:400]}" if fails else ""))
    # the README's make with HOME empty (issue 15): cargo --version under the Makefile's environment, the workspace
    # built, crates fetched into the empty HOME
    ver = re.search(r"== cargo build \(workspace\): (cargo \d+\.\d+\.\d+\S*)", out)
    record(rc == 0 and ver is not None, "cargo --version with HOME empty under the Makefile's environment",
           ver.group(1) if ver else f"exit {rc}: no '== cargo build (workspace): cargo ...' line")
    crates = os.path.isdir(os.path.join(HOME, ".cargo", "registry"))
    runs = built and guards.capture([exe, "--help"], "orslice").returncode == 0
    record(rc == 0 and runs and crates, "make build with HOME empty builds the workspace",
           f"orslice --help {'runs' if runs else 'MISSING'}; crates {'fetched into the empty HOME' if crates else 'NOT under the empty HOME'}"
           f" ({os.path.relpath(HOME, REPO)})")
    step("comparisons on the copy (the code make views uses)")
    liberty_checks()
    verilog_checks()
    lef_checks()
    datasheet_checks()
    make_fails(jobs)
    finish()


def make_fails(jobs):
    """The planted case of the make gate: the same make, for the combinational cell, in the copy with one specify
    delay of its committed Verilog model changed, must exit non-zero and name the file."""
    n = CELLS[1]
    path = os.path.join(TREE, "lib", "verilog", f"{n}.v")
    try:
        with open(path) as f:
            good = f.read()
        with open(path, "w") as f:
            f.write(nudged(good, r"=> \w+\) = \((\d+\.\d+),"))
        rc, out = run_make(jobs, STEMS[1:], "make_planted.log")
        with open(path, "w") as f:
            f.write(good)
    except (ValueError, OSError) as e:
        record(False, "planted make fault", str(e)[:300])
        return
    named = [l.strip() for l in out.splitlines() if l.startswith(f"FAIL lib/verilog/{n}.v")]
    record(rc not in (0, None) and bool(named), f"planted fault: a specify delay of the committed lib/verilog/{n}.v "
           "changed by 0.1 ps -> the same make exits non-zero, naming the file",
           f"exit {rc}; " + "; ".join(named)[:300])


if __name__ == "__main__":
    main()
