#!/usr/bin/env python3
"""The committed Liberty against an independent simulation (issue 29): tests/libtruth.py on every library cell at tt
and ss, planted copies that must fail it, and the case c-libtruth. PASS/FAIL lines and `N passed, N failed`.

  * libtruth <corner> <kind>: every compared entry of that kind (delay, transition, power, cap, constraint, mpw,
    leakage, limit) of lib/liberty/orslice__<corner>.lib within the tolerance written once in tests/libtruth.py
    (its own decks and reader, on the cells' Magic-extracted netlists; the cells are built and extracted here when
    missing, as the views stage does). Each failing entry is printed with both values.
  * libtruth planted <fault>: a copy of the tt Liberty with one fault must fail on the entry the fault is in:
    one entry x2 for every entry kind; cell_rise and cell_fall swapped; a timing_sense swapped; setup_rising and
    hold_rising swapped; two leakage `when`s swapped; and a table holding the minimum over the side inputs' states
    where the maximum belongs (the measured best state's value written at a compared point). The copies reuse the
    measurements of the committed file (build/libtruth/cache_<corner>.json): only what a fault moves (a constraint
    probed around its value) is simulated again.
  * libtruth gate <kind>: the tolerance just past (1.01x) and just inside (0.99x) the limits the README states
    (its sentence "Tolerances, written once in `libtruth.py`: ..."), not libtruth.TOL; the case c-tolerance runs the
    same cases with libtruth.TOL's delay at 12 % and the delay ones must fail (issue 40). The limits check's full swing
    at the README's 10 % of VDD. The README's counts of compared entries are this run's (issue 41).
  * libtruth case c-libtruth ...: tests/fixtures/c-libtruth/ holds the Liberty groups the case's rows come from
    (lib/liberty/ at commit 36ff117, the cells whose netlists are unchanged since: orslice_pulsegen, orslice_xor2,
    orslice_buf_2); every such row of ../shared/cases/c-libtruth/README.md must fail the check. The case's rows of
    orslice_cdmff and orslice_cpsff are of netlists that have changed since (their sha256 differs), so the check
    refuses that Liberty for them (the netlist named in its header is not the one on disk).
JOBS (env) ngspice processes at a time.
"""
import json
import os
import re
import sys
from types import SimpleNamespace

from checks import REPO, finish, readme_figure, readme_states, record, step

sys.path.insert(0, os.path.join(REPO, "tests"))
sys.path.insert(0, os.path.join(REPO, "sim"))
sys.path.insert(0, os.path.join(REPO, "flow"))
import libread  # noqa: E402
import libtruth as T  # noqa: E402
import views  # noqa: E402

T.load_checkers()
import libtruth_arcs as A  # noqa: E402

WD = os.path.join(REPO, "build", "libtruth")
JOBS = int(os.environ.get("JOBS", 0) or os.cpu_count() or 2)
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
KINDS = ("delay", "transition", "power", "cap", "constraint", "mpw", "leakage", "limit")
CASE_DIR = os.path.join(REPO, "tests", "fixtures", "c-libtruth")
# The rows of ../shared/cases/c-libtruth/README.md whose cells are unchanged: (corner, cell, where the entry is,
# its committed and independent values there). Each must fail.
CASE_ROWS = [
    ("tt", "orslice_pulsegen", "pin PULSE related CLK combinational_rise fall_transition [2,2]", 0.0631, 0.0393),
    ("tt", "orslice_pulsegen", "pin CLKDB related CLK negative_unate rise_transition [2,2]", 0.0918, 0.0823),
    ("tt", "orslice_xor2", "pin X related B positive_unate fall_transition [2,2]", 0.0942, 0.0830),
    ("tt", "orslice_buf_2", "pin X related A positive_unate rise_transition [2,2]", 0.0867, 0.0755),
    ("ss", "orslice_pulsegen", "pin PULSE related CLK combinational_rise fall_transition [2,2]", 0.0658, 0.0544),
    ("ss", "orslice_buf_2", "pin X related A positive_unate fall_transition [2,2]", 0.0864, 0.0785),
]


# the README's sentence that states the tolerances (issue 29), and its units against the Liberty's (ns, pJ, pF, nW)
STATED_RE = r"Tolerances, written once in `libtruth.py`: (.*?)\.\s"
UNITS = {"ps": 1e-3, "fJ": 1e-3, "fF": 1e-3, "nW": 1.0, "ns": 1.0}
STATED_KINDS = {"delay": "delay", "transition": "transition", "power": "power", "capacitance": "cap",
                "setup / hold": "constraint", "min pulse width": "mpw", "leakage": "leakage"}


def stated_tolerances():
    """{kind: (relative, absolute in the Liberty's unit)} as the README states them: 'delay 5 % / 2 ps, ..., setup /
    hold 8 ps, ...' (a kind with no % part has relative 0)."""
    out = {}
    for item in readme_states(STATED_RE, "libtruth's tolerances").split(", "):
        t = re.fullmatch(r"(.+?) (?:([0-9.]+) % / )?([0-9.]+) (ps|fJ|fF|nW|ns)", item.strip())
        if not t or t.group(1) not in STATED_KINDS:
            raise T.CheckError(f"README.md: cannot read libtruth's tolerance '{item}'")
        out[STATED_KINDS[t.group(1)]] = (float(t.group(2) or 0) / 100, float(t.group(3)) * UNITS[t.group(4)])
    return out


def gate_cases(es, stated):
    """The tolerance gate (libtruth.entry, with libtruth.TOL) just past its stated limit on each side and just inside
    it, for every kind, where its relative and where its absolute part is the limit (on measured entries ES; STATED:
    stated_tolerances()): [(check name, as wanted, detail)]."""
    out = []
    for kind in sorted(T.TOL):
        if kind not in stated:
            out.append((f"libtruth gate {kind}: the README states its tolerance", False, "not in the README's sentence"))
            continue
        rel, ab = stated[kind]
        for part in ("relative", "absolute"):
            if part == "relative" and rel == 0:
                continue
            e = next((x for x in es if x["kind"] == kind and x["meas"] is not None and x["lib"] is not None
                      and (rel * abs(x["meas"]) > ab) == (part == "relative")), None)
            name = f"libtruth gate {kind} ({part} part): fails 1 % past the tolerance on each side, passes 1 % inside"
            if e is None:       # no such entry: a value where that part is the limit (half / twice the crossing)
                e = {"cell": "-", "where": f"a value where the {part} part is the limit",
                     "meas": (2.0 if part == "relative" else 0.5) * ab / rel if rel else 1.0}
            m, lim = e["meas"], max(rel * abs(e["meas"]), ab)
            got = {f: T.entry(SimpleNamespace(name=e["cell"]), "", kind, m + f * lim, m)["ok"]
                   for f in (1.01, -1.01, 0.99, -0.99)}
            out.append((name, got == {1.01: False, -1.01: False, 0.99: True, -0.99: True},
                        f"{e['cell']} {e['where'][:60]}: measured {m:.6g}, limit +-{lim:.3g}: "
                        + ", ".join(f"{f:+.2f}: {'pass' if ok else 'fail'}" for f, ok in got.items())))
    return out


def lib_path(corner):
    return os.path.join(REPO, "lib", "liberty", f"orslice__{CORNERS[corner]}.lib")


def prepare():
    """Every library cell built and extracted (as the views stage leaves them) and the chain-less bits' bench
    wrappers written (sim/characterize.py cell_spec writes them from the two extractions)."""
    import characterize as ch
    cfg = ch.load_cells()
    for n in cfg["library"]:
        views.ensure_cell(dict(cfg["cells"][n], name=n))
    for n in cfg["library"]:
        ch.cell_spec(cfg, n)


def run(path, corner, cells=None, log=None):
    lib = T.read_library(path)
    cache = T.Cache(os.path.join(WD, f"cache_{corner}.json"))
    es = T.check(lib, cells, os.path.join(WD, corner), JOBS, cache, log or (lambda s: print(s, flush=True)))
    return lib, es


# ------------------------------------------------------------------------------------------------ planting
class Text:
    """A Liberty file's lines, edited by the groups libread found in it (a group opens on its .line)."""

    def __init__(self, path):
        self.lines = open(path).read().split("\n")

    def span(self, g):
        """(first, last) line index of a group: from its opening line to its closing brace."""
        k, depth = g.line - 1, 0
        for n in range(k, len(self.lines)):
            depth += self.lines[n].count("{") - self.lines[n].count("}")
            if depth == 0 and n > k:
                return k, n
        raise T.CheckError(f"line {g.line}: group {g.name} does not close")

    def values(self, g):
        a, b = self.span(g)
        s = next(n for n in range(a, b + 1) if "values" in self.lines[n])
        e = next(n for n in range(s, b + 1) if ");" in self.lines[n])
        return s, e

    def set_table(self, g, rows):
        s, e = self.values(g)
        ind = self.lines[s][:len(self.lines[s]) - len(self.lines[s].lstrip())]
        txt = [f'"{", ".join(f"{v:.10f}" for v in r)}"' for r in rows]
        new = [f"{ind}values ({txt[0]}" + (", \\" if len(txt) > 1 else ");")]
        new += [f"{ind}    {t}" + (", \\" if k < len(txt) - 2 else ");") for k, t in enumerate(txt[1:])]
        self.lines[s:e + 1] = new

    def set_attr(self, g, name, old, new):
        a, b = self.span(g)
        depth = 0
        for n in range(a, b + 1):
            if depth == 1 and re.match(rf'\s*{name}\s*:\s*"?{re.escape(old)}"?\s*;', self.lines[n]):
                self.lines[n] = self.lines[n].replace(old, new, 1)
                return
            depth += self.lines[n].count("{") - self.lines[n].count("}")
        raise T.CheckError(f"line {g.line}: no {name} : {old} in {g.name}")

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as f:
            f.write("\n".join(self.lines))


def table_of(cell, group, name):
    g = group.one(name)
    return g, libread.Table(g, cell.tpl)


def failed(es, cell, where):
    """The entries of CELL whose where contains WHERE; (any failed, those entries)."""
    hit = [e for e in es if e["cell"] == cell and where in e["where"]]
    return any(not e["ok"] for e in hit), hit


def biggest(tbl, lib):
    """The compared point of a table with the largest |value| (so that x2 moves it past any absolute tolerance)."""
    return max(T.points(tbl, lib), key=lambda p: abs(tbl.at(*p)))


def plants(lib, es, cache):
    """[(name, text, cell, where)]: a planted copy of the tt Liberty and the entry that must fail in it."""
    cells, path = lib["cells"], lib["path"]
    out = []

    def timing(cell, pin, **want):
        for g in cell.timing(pin):
            if all(g.get(k) == v for k, v in want.items()):
                return g
        raise T.CheckError(f"{path}: {cell.name} pin {pin} has no timing group {want}")

    def x2(kind, cname, pin, group, tname, where_fmt):
        c = cells[cname]
        g, tb = table_of(c, group, tname)
        # the compared point with the largest value (x2 then moves it past any absolute tolerance); a constraint
        # table is compared at one point a corner (libtruth_con: the last of T.points)
        i, j = T.points(tb, lib)[-1] if kind in ("constraint", "mpw") else biggest(tb, lib)
        rows = [list(r) for r in tb.v]
        rows[i][j] *= 2
        t = Text(path)
        t.set_table(g, rows)
        out.append((f"{kind} x2", t, cname, where_fmt.format(f"[{i},{j}]" if tb.i2 else f"[{i}]")))

    xor2, buf, ff = cells["orslice_xor2"], cells["orslice_buf_2"], cells["orslice_cpsff"]
    g = timing(xor2, "X", related_pin="A", timing_sense="positive_unate")
    x2("delay", "orslice_xor2", "X", g, "cell_rise", "pin X related A positive_unate cell_rise {}")
    g = timing(buf, "X", related_pin="A")
    x2("transition", "orslice_buf_2", "X", g, "fall_transition", "pin X related A positive_unate fall_transition {}")
    pg = next(p for p in xor2.pins["X"].all("internal_power") if p.get("related_pin") == "B")
    x2("power", "orslice_xor2", "X", pg, "rise_power", "pin X related B internal_power rise_power {}")
    g = timing(ff, "D", timing_type="hold_rising")
    x2("constraint", "orslice_cpsff", "D", g, "rise_constraint", "pin D related CLK hold_rising rise_constraint {}")
    g = timing(ff, "CLK", timing_type="min_pulse_width")
    x2("mpw", "orslice_cpsff", "CLK", g, "rise_constraint", "pin CLK related CLK min_pulse_width rise_constraint {}")
    # pin capacitance: an attribute
    t = Text(path)
    cap = xor2.pins["A"].get("rise_capacitance")
    t.set_attr(xor2.pins["A"], "rise_capacitance", cap, f"{2 * float(cap):.10f}")
    out.append(("cap x2", t, "orslice_xor2", "pin A rise_capacitance"))
    # leakage: the state of xor2 whose value is largest
    lg = max(xor2.g.all("leakage_power"), key=lambda x: float(x.get("value")))
    t = Text(path)
    t.set_attr(lg, "value", lg.get("value"), f"{2 * float(lg.get('value')):.10f}")
    out.append(("leakage x2", t, "orslice_xor2", f"leakage when {lg.get('when')}"))
    # cell_rise <-> cell_fall of buf_2 (its rise and fall differ by 20 % at the compared points)
    g = timing(buf, "X", related_pin="A")
    (gr, tr), (gf, tf) = table_of(buf, g, "cell_rise"), table_of(buf, g, "cell_fall")
    t = Text(path)
    t.set_table(gr, tf.v)
    t.set_table(gf, tr.v)
    out.append(("rise/fall swap", t, "orslice_buf_2", "pin X related A positive_unate cell_"))
    # timing_sense: buf_2's positive_unate written negative_unate (no input state makes X fall when A rises)
    t = Text(path)
    t.set_attr(g, "timing_sense", "positive_unate", "negative_unate")
    out.append(("timing_sense swap", t, "orslice_buf_2", "pin X related A negative_unate"))
    # setup_rising <-> hold_rising of cpsff's D
    t = Text(path)
    t.set_attr(timing(ff, "D", timing_type="setup_rising"), "timing_type", "setup_rising", "hold_rising")
    t.set_attr(timing(ff, "D", timing_type="hold_rising"), "timing_type", "hold_rising", "setup_rising")
    out.append(("setup/hold swap", t, "orslice_cpsff", "pin D related CLK "))
    # two leakage `when`s of xor2 swapped: its largest and smallest states
    ls = sorted(xor2.g.all("leakage_power"), key=lambda x: float(x.get("value")))
    lo, hi = ls[0], ls[-1]
    t = Text(path)
    t.set_attr(lo, "when", lo.get("when"), hi.get("when"))
    t.set_attr(hi, "when", hi.get("when"), lo.get("when"))
    out.append(("when swap", t, "orslice_xor2", f"leakage when {hi.get('when')}"))
    out.append(min_for_max(lib, cache))
    return out


def min_for_max(lib, cache):
    """A combinational table that holds the worst over the side inputs' states, written with the best state's
    measured value at one compared point: the arc and point where the states differ most."""
    cand = []
    for cname in sorted(lib["cells"]):
        c = lib["cells"][cname]
        if c.ff is not None:
            continue
        c.load_ports()
        tasks = {"|".join(t.key.split("|")[4:6]): t for t in A.comb_tasks(lib, c)
                 if t.key.split("|")[3] == "comb"}
        for out, g in A.comb_groups(c):
            rel, sense = g.get("related_pin"), g.get("timing_sense")
            t = tasks.get(f"{out}|{rel}")
            m = cache.get(t.key) if t else None
            sts = A.sensitizing(c, out, rel, sense, g.get("when"))
            if not m or len(sts) < 2:
                continue
            for name in ("cell_rise", "cell_fall"):
                gt, tb = table_of(c, g, name)
                for (i, j) in T.points(tb, lib):
                    ds = []
                    for st in sts:
                        r = m.get(json.dumps((rel, out, json.dumps(st, sort_keys=True), tb.i1[i], tb.i2[j])))
                        if r and "error" not in r:
                            ds += [e["delay"] for e in (r["e0"], r["e1"]) if e["out_rise"] == (name == "cell_rise")]
                    if len(ds) > 1 and min(ds) > 0:
                        cand.append(((max(ds) - min(ds)) / max(ds), cname, out, rel, sense, name, i, j, min(ds)))
    if not cand:
        raise T.CheckError("min for max: no combinational arc with two states measured")
    spread, cname, out, rel, sense, name, i, j, dmin = max(cand)
    if spread < 2 * stated_tolerances()["delay"][0]:
        raise T.CheckError(f"min for max: the states of no combinational arc differ by more than {spread:.1%}")
    c = lib["cells"][cname]
    g = next(x for x in c.timing(out) if x.get("related_pin") == rel and x.get("timing_sense") == sense)
    gt, tb = table_of(c, g, name)
    rows = [list(r) for r in tb.v]
    rows[i][j] = round(dmin, 4)
    t = Text(lib["path"])
    t.set_table(gt, rows)
    step(f"min for max: {cname} {rel}->{out} {sense} {name} {A.fmt_pt(tb, i, j)}: the states span {spread:.0%}; "
         f"the best state's {dmin:.4f} ns written for the worst")
    return ("min for max", t, cname, f"pin {out} related {rel} {sense} {name} [{i},{j}]")


# ------------------------------------------------------------------------------------------------ main
def main():
    step("cells built and extracted, bench wrappers written")
    prepare()
    os.makedirs(WD, exist_ok=True)
    libs = {}
    for corner in CORNERS:
        step(f"libtruth {corner}: {lib_path(corner)}")
        lib, es = run(lib_path(corner), corner)
        libs[corner] = (lib, es)
        with open(os.path.join(WD, f"entries_{corner}.json"), "w") as f:
            json.dump(es, f, indent=1)
        T.report(es, log=lambda s: print("  " + s))
        for kind in KINDS:
            ks = [e for e in es if e["kind"] == kind]
            bad = [e for e in ks if not e["ok"]]
            record(ks and not bad, f"libtruth {corner} {kind}",
                   f"{len(ks) - len(bad)} of {len(ks)} entries within tolerance"
                   + (f"; first outside: {bad[0]['cell']} {bad[0]['where']} (Liberty {bad[0]['lib']}, measured "
                      f"{bad[0]['meas']})" if bad else ""))
        errs = [e for e in es if e["kind"] == "error"]
        record(not errs, f"libtruth {corner} every measurement ran",
               f"{len(errs)} failed" + (f": {errs[0]['cell']} {errs[0]['where']}: {errs[0]['note']}" if errs else ""))
    # the README's counts of compared entries (issue 41: a figure the stage prints, compared with its own run)
    counts = {c: {k: sum(1 for e in libs[c][1] if e["kind"] == k) for k in KINDS} for c in CORNERS}
    ok_n = {c: sum(1 for e in libs[c][1] if e["ok"]) for c in CORNERS}
    names = ("delay", "transition", "internal power", "pin capacitance", "setup / hold", "min pulse width", "leakage",
             "limits")
    names_ss = ("delay", "transition", "power", "capacitance", "setup / hold", "min pulse width", "leakage", "limits")
    readme_figure("libtruth's compared entries at tt and ss, by kind",
                  r"(\d+) of (\d+) entries within tolerance at tt \(" + ", ".join(rf"{n} (\d+)" for n in names)
                  + r"\) and (\d+) of (\d+) at ss \(" + ", ".join(rf"{n} (\d+)" for n in names_ss) + r"\)",
                  [ok_n["tt"], len(libs["tt"][1])] + [counts["tt"][k] for k in KINDS]
                  + [ok_n["ss"], len(libs["ss"][1])] + [counts["ss"][k] for k in KINDS])
    # the tolerance gate just past its limit on each side, and just inside it, for every kind, where its relative and
    # where its absolute part is the limit (on measured entries): the limits the README states (stated_tolerances),
    # not T.TOL, so that a tolerance moved in the code fails here
    es = libs["tt"][1] + libs["ss"][1]
    try:
        stated = stated_tolerances()
    except T.CheckError as e:
        record(False, "libtruth gate: the README states every tolerance", str(e))
        stated = {}
    for name, ok, detail in gate_cases(es, stated):
        record(ok, name, detail)
    # the case c-tolerance: with libtruth.TOL's delay moved to 12 % (the tolerance the README states stays 5 %) the
    # same cases must fail, for the delay kind alone
    kept = dict(T.TOL)
    T.TOL["delay"] = (0.12, T.TOL["delay"][1])
    try:
        moved = [(n, ok) for n, ok, _ in gate_cases(es, stated)]
    finally:
        T.TOL.clear()
        T.TOL.update(kept)
    bad = sorted(n.split(" (")[0] for n, ok in moved if not ok)
    delay = [n for n, _ in moved if n.startswith("libtruth gate delay ")]
    record(bad and set(n for n, ok in moved if not ok) == set(delay),
           "libtruth case c-tolerance: libtruth.TOL delay (0.12, 0.002) -> the gate's delay cases at the stated 5 % / "
           "2 ps fail, and nothing else", ", ".join(n for n, ok in moved if not ok) or "none")
    # the full-swing gate of the limits check at the README's 10 % of VDD ('within 10 % of VDD of its rail'), each
    # rail and side, not libtruth_leak.RAIL
    import libtruth_leak as L
    rail = float(readme_states(r"full swing \(within ([0-9.]+) % of VDD of its rail\)", "the full-swing limit")) / 100
    for level in (0, 1):
        for f, ok in ((1.01, False), (0.99, True)):
            v = (level + (-1 if level else 1) * f * rail) * 1.8
            record(L.at_level(v, level, 1.8) == ok, f"libtruth gate limit: a node {f:g} x the stated {rail:.0%} of VDD "
                   f"from the {'VPWR' if level else 'VGND'} rail is {'' if ok else 'not '}at its level",
                   f"{v:.4f} V at VDD 1.8 V")
    # planted copies of the tt file
    lib, _ = libs["tt"]
    cache = T.Cache(os.path.join(WD, "cache_tt.json"))
    for name, text, cell, where in plants(lib, libs["tt"][1], cache):
        p = os.path.join(WD, "planted", re.sub(r"\W+", "_", name) + ".lib")
        text.write(p)
        try:
            _, es = run(p, "tt", [cell], log=lambda s: None)
        except (T.CheckError, libread.LibError) as e:
            record(False, f"libtruth planted {name}", f"the copy could not be checked: {e}")
            continue
        bad, hit = failed(es, cell, where)
        shown = next((e for e in hit if not e["ok"]), hit[0] if hit else None)
        record(bad, f"libtruth planted {name}: fails", f"{cell} {where}: " + (
            f"{shown['where']} Liberty {shown['lib']}, measured {shown['meas']} {shown['note']}" if shown else
            "no such entry was compared"))
    # the ss file too (the case c-views): orslice_xor2's cell_rise / cell_fall rows at input slews from 0.28 ns halved
    lib_ss = libs["ss"][0]
    x = lib_ss["cells"]["orslice_xor2"]
    t = Text(lib_ss["path"])
    for out, g in A.comb_groups(x):
        for name in ("cell_rise", "cell_fall"):
            gt, tb = table_of(x, g, name)
            t.set_table(gt, [[v / 2 if tb.i1[i] >= 0.28 else v for v in row] for i, row in enumerate(tb.v)])
    p = os.path.join(WD, "planted", "ss_xor2_delay_halved.lib")
    t.write(p)
    _, es = run(p, "ss", ["orslice_xor2"], log=lambda s: None)
    bad = [e for e in es if not e["ok"] and e["kind"] == "delay"]
    readme_figure("the ss copy with orslice_xor2's delay rows halved: entries outside",
                  r"rows from 0\.28 ns halved must fail there \((\d+) delay entries outside\)", [len(bad)])
    record(len(bad) > 0, "libtruth planted ss: orslice_xor2 delay rows from 0.28 ns halved: fails",
           f"{len(bad)} delay entries outside" + (f", e.g. {bad[0]['where']}: Liberty {bad[0]['lib']}, measured "
                                                  f"{bad[0]['meas']}" if bad else ""))
    # the case: the rows' Liberty (the fixture) must fail on each row
    for corner in CORNERS:
        rows = [r for r in CASE_ROWS if r[0] == corner]
        p = os.path.join(CASE_DIR, f"orslice__{CORNERS[corner]}.lib")
        _, es = run(p, corner, sorted({r[1] for r in rows}), log=lambda s: None)
        for _, cell, where, lib_v, ind in rows:
            bad, hit = failed(es, cell, where)
            e = hit[0] if hit else None
            record(bad and e and abs(e["lib"] - lib_v) < 1e-4, f"libtruth case c-libtruth {corner} {cell} {where}",
                   f"fixture {e['lib'] if e else None} (case: {lib_v}), measured {e['meas'] if e else None} "
                   f"(case: {ind})")
    finish()


if __name__ == "__main__":
    try:
        main()
    except (T.CheckError, libread.LibError) as e:
        print(f"FAIL libtruth: {str(e).splitlines()[0]}", flush=True)
        sys.exit(1)
