#!/usr/bin/env python3
"""The committed Liberty equals a regeneration, every value of every table of every cell at tt and ss (issue 39).
PASS/FAIL lines and `N passed, N failed`.

  * libequal <corner>: sim/characterize.py verify_library on every library cell (the cells stage's extractions):
    every output-table, power, pin-capacitance, leakage and sleep deck of the characterizer runs again and its
    values must equal the committed text; every setup, hold and min pulse width is verified at its committed value
    (each probe passes 2.5 ps above it, one fails the bisection's final width + 2.5 ps below it,
    characterize.VERIFY_UP), which holds a constraint to about 5 ps. The header (netlist hashes, method) and the structure compare too.
  * libequal case c-libequal change <n> alone: tests/fixtures/c-libequal/libequal.patch (the case's patch, taken
    from ../shared/cases/c-libequal/) applied one file at a time (`git apply --include`) to a copy of lib/liberty/;
    the check must fail on exactly the entries that change touched.
  * libequal planted <corner>: a copy in which one value of every kind of every cell (every table: delay,
    transition, internal power, setup, hold, min pulse width; a leakage state, pin capacitances, limits) is moved by
    the least the check resolves (one unit of the written last digit; a constraint by the README's 5 ps), up or down by turns;
    every planted entry must be reported and nothing else. Each entry is judged on its own (the text compare
    element by element, each constraint by its own probes), so this is each plant alone.
The copies take the regeneration's results again (reuse); only the constraint jobs whose committed values differ
are simulated again. JOBS (env) ngspice processes at a time.
"""
import os
import re
import shutil
import sys

from checks import REPO, finish, readme_states, record, step

sys.path.insert(0, os.path.join(REPO, "sim"))
sys.path.insert(0, os.path.join(REPO, "flow"))
import bench  # noqa: E402
import guards  # noqa: E402
import characterize as ch  # noqa: E402
import liberty  # noqa: E402
import views  # noqa: E402

WD = os.path.join(REPO, "build", "libequal")
LIBDIR = os.path.join(REPO, "lib", "liberty")
JOBS = int(os.environ.get("JOBS", 0) or os.cpu_count() or 2)
CASE = os.path.join(REPO, "tests", "fixtures", "c-libequal", "libequal.patch")
CORNERS = ("tt", "ss")          # the committed Liberty files
CON_TABLES = ("rise_constraint", "fall_constraint")
# the numeric attributes the characterizer writes (a leakage state's value, pin capacitances, limits)
ATTRS = ("value", "cell_leakage_power", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
         "max_capacitance")


def lib_file(corner, d=LIBDIR):
    return os.path.join(d, ch.LIB_NAMES[corner] + ".lib")


def changed_keys(a_path, b_path):
    """Keys of the flattened Liberty whose text differs between two files (what a copy changed)."""
    a, b = liberty.flatten(open(a_path).read()), liberty.flatten(open(b_path).read())
    return sorted(k for k in set(a) | set(b) if a.get(k) != b.get(k))


def reported(diffs):
    """The Liberty keys a list of differences names."""
    out = set()
    for d in diffs:
        m = re.match(r"\S+: (.+?)(?:: committed |: only in the committed|: not in the committed)", d)
        out.add(m.group(1) if m else d)
    return out


def copy_libs(name):
    d = os.path.join(WD, name, "lib", "liberty")
    shutil.rmtree(os.path.join(WD, name), ignore_errors=True)
    os.makedirs(d)
    for corner in CORNERS:
        shutil.copy(lib_file(corner), d)
    return d


def judge(name, cells, corners, d, raw, want):
    """The check on the copy in d must fail on exactly the keys `want`."""
    try:
        diffs, _, times, _ = ch.verify_library(cells, corners, d, JOBS, os.path.join(WD, "char"), lambda s: None,
                                               reuse=raw)
    except (ch.CharError, bench.BenchError) as e:
        record(False, name, f"the check could not run: {str(e).splitlines()[0][:300]}")
        return
    got = reported(diffs)
    missed, extra = sorted(set(want) - got), sorted(got - set(want))
    record(diffs and not missed and not extra, name,
           f"{len(want)} changed entries, {len(got)} reported"
           + (f"; missed {missed[0]}" if missed else "") + (f"; also {extra[0]}" if extra else "")
           + (f"; e.g. {diffs[0][diffs[0].find('library('):][:220]}" if diffs else "")
           + f" [{len([k for k in times if k != 'cpu' and times[k] > 0])} jobs simulated again]")


def stated_resolution():
    """The constraint resolution the README states for this check ('a constraint moved by 5 ps or more fails'), in
    ns: the planted constraints are moved by it, whatever the characterizer's RES and VERIFY_UP say."""
    return float(readme_states(r"a constraint moved by ([0-9.]+) ps or more fails", "libequal's resolution")) * 1e-3


def plant(path, cells, flip0):
    """Moves one value of every table kind of every cell in the Liberty file at path by the least the check
    resolves, in place, and two constraints by a tenth of it (just inside); returns ([(key, old, new)] moved,
    [(key, old, new)] inside). The element is spread over the table by the cell's and kind's place; a cell's
    constraint tables are moved at one point (one constraint job and one min pulse width job)."""
    text = open(path).read()
    flat = liberty.flatten(text)
    moved = []
    for ci, c in enumerate(cells):
        kinds = {}
        for k in flat:
            m = re.match(rf"library\([^)]*\)/cell\({re.escape(c['name'])}\)/(.*/)?([a-z_]+)/values\[\d+\]\[\d+\]$", k)
            a = re.match(rf"library\([^)]*\)/cell\({re.escape(c['name'])}\)/(.*/)?({'|'.join(ATTRS)})$", k)
            if m:
                t = re.search(r"/timing\([^,]*,([a-z_]+)\)", k)
                con = m.group(2) in CON_TABLES
                kinds.setdefault((t.group(1) if con else "") + ":" + m.group(2), []).append(k)
            elif a:
                kinds.setdefault(("leakage_power" if "leakage_power(" in k else "") + ":" + a.group(2), []).append(k)
        for n, (kind, keys) in enumerate(sorted(kinds.items())):
            keys = sorted(keys)
            con = kind.split(":")[1] in CON_TABLES
            if con:      # setup and hold at one point (one constraint job), min pulse width at one slew (one job)
                k = next((x for x in keys if x.endswith(f"[{ci % 3}][{(ci + 1) % 3}]")), None) or \
                    next((x for x in keys if x.endswith(f"[0][{ci % 3}]")), keys[0])
            else:
                k = keys[(7 * ci + 3 * n) % len(keys)]
            v = flat[k]
            dec = len(v.split(".")[1]) if "." in v else 0
            d = stated_resolution() if con else 10 ** -dec
            moved.append((k, v, f"{float(v) + (d if (ci + n + flip0) % 2 == 0 else -d):.{dec}f}"))
    # just inside the stated resolution: two constraints of the first cell moved by a tenth of it, at a point no move
    # above touches (another constraint job): the check must not report them
    inside = []
    c0 = cells[0]["name"]
    for ttype, d in (("setup_rising", 1), ("hold_rising", -1)):
        k = next((x for x in sorted(flat) if f"/cell({c0})/" in x and f",{ttype})/rise_constraint/values[2][2]" in x),
                 None)
        if k:
            v = flat[k]
            inside.append((k, v, f"{float(v) + d * stated_resolution() / 10:.{len(v.split('.')[1])}f}"))
    with open(path, "w") as f:
        f.write(liberty.set_values(text, {k: new for k, _, new in moved + inside}))
    return moved, inside


def main():
    os.makedirs(WD, exist_ok=True)
    cfg = ch.load_cells()
    names = cfg["library"]
    step(f"library cells ({len(names)}): layouts and Magic extraction (the cells stage's, made when missing)")
    for n in names:
        views.ensure_cell(dict(cfg["cells"][n], name=n))
    try:
        cells = [ch.cell_spec(cfg, n) for n in names]
    except ch.CharError as e:
        record(False, "sim/cells.json describes the extracted cells", str(e)[:300])
        finish()
    corners = list(CORNERS)
    step(f"every value of every table of {len(cells)} cells at {', '.join(corners)}: the characterizer's decks again, "
         f"constraints verified at the committed values (JOBS={JOBS})")
    try:
        diffs, raw, times, total = ch.verify_library(cells, corners, LIBDIR, JOBS, os.path.join(WD, "char"),
                                                     lambda s: print(s, flush=True))
    except (ch.CharError, bench.BenchError) as e:
        record(False, "libequal: the regeneration ran", str(e)[:500])
        finish()
    counted = 0
    for corner in corners:
        path = lib_file(corner)
        flat = liberty.flatten(open(path).read())
        nval = sum(1 for k in flat if "/values[" in k and "/cell(" in k and "index" not in k)
        ncon = sum(1 for k in flat if "/values[" in k and k.split("/")[-2] in CON_TABLES)
        mine = [d for d in diffs if os.path.basename(path) in d.split(": ")[0]]
        counted += len(mine)
        record(not mine, f"libequal {corner}: every value of every table of every cell equals a regeneration",
               f"{nval} table values ({ncon} constraints verified to the stated {stated_resolution() * 1e3:g} ps), "
               f"header and structure; {len(mine)} differ" + (": " + "; ".join(mine[:3]) if mine else ""))
    if counted != len(diffs):
        record(False, "libequal: every difference belongs to a corner's file", "; ".join(diffs)[:300])
    print(f"bench: libequal regeneration {total:.1f} s wall, {times['cpu']:.0f} s ngspice CPU, "
          f"{len(raw)} ngspice jobs", flush=True)

    step("the case c-libequal: each change of its patch alone")
    for n, corner in enumerate(("ss", "tt"), 1):
        d = copy_libs(f"case_{n}")
        rel = os.path.relpath(lib_file(corner), REPO)
        # git apply as a patch tool: the copy lies inside this repository's work tree, where git apply would take the
        # patch's paths from the repository's top and skip them as outside the current folder
        r = guards.run(["git", "apply", f"--include={rel}", CASE], "command", cwd=os.path.dirname(os.path.dirname(d)),
                       capture_output=True, text=True, env=dict(os.environ, GIT_CEILING_DIRECTORIES=WD))
        want = changed_keys(lib_file(corner), lib_file(corner, d)) if r.returncode == 0 else []
        if r.returncode != 0 or not want:
            record(False, f"libequal case c-libequal change {n} alone ({rel}) fails",
                   f"the case's patch does not apply to today's {rel}: {(r.stderr or 'no change').strip()[:200]}")
            continue
        judge(f"libequal case c-libequal change {n} alone ({rel}) fails on its entries", cells, [corner], d, raw, want)

    step("planted: one value of every table kind of every cell moved by the least the check resolves")
    for k, corner in enumerate(corners):
        d = copy_libs(f"planted_{corner}")
        moved, inside = plant(lib_file(corner, d), cells, k)
        changed = changed_keys(lib_file(corner), lib_file(corner, d))
        want = sorted(set(changed) - {x[0] for x in inside})
        if len(changed) != len(moved) + len(inside) or len(inside) != 2:
            record(False, f"libequal planted {corner}: every moved value is reported, nothing else",
                   f"{len(moved)} values moved, {len(inside)} just inside, {len(changed)} keys changed in the copy")
            continue
        judge(f"libequal planted {corner}: every moved value is reported, nothing else (two constraints moved by a "
              f"tenth of the stated resolution not reported)", cells, [corner], d, raw, want)
    finish()


if __name__ == "__main__":
    main()
