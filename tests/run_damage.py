#!/usr/bin/env python3
"""Damage suite (issue 9): CI proves its checks bite.  For every cell family in the library, damaged COPIES
of the freshly built outputs are made in build/damage/<cell>/ (the sources and build/<cell>/ are never
touched) and the named check must report each damage; a damage that goes unnoticed is a FAIL.

  spacing   a li1 rectangle added li.3 - 50 nm from a li1 shape       -> Magic DRC and the KLayout deck both
            report li.3 at the planted gap
  contact   the only licon of a gate (poly island with one contact)    -> netgen LVS fails
  swap      two inputs of an asymmetric cell swapped (every label of    -> LVS and/or extracted simulation
            the two nets exchanged)                                       vs the Verilog model fails
  cut       an internal net's li1/met1 wire cut in two (a gap of the    -> LVS and/or extracted simulation
            spacing rule, rule-clean, both halves reach devices)         vs the Verilog model fails
  lef-pin   a LEF pin rectangle moved off its shape                      -> flow/pins.py (which must pass on
                                                                            the undamaged LEF first)
  liberty   one Liberty delay halved (cells with a check_arc in        -> the re-simulation check of
            sim/cells.json)                                              tests/run_views.py (one arc within
                                                                            10 %), which must pass undamaged
  lvs-prop  cpsff's MOQN W and XM1 L at 1 +- 1.1 % and 1 +- 0.9 %    -> netgen LVS fails past the README's 1 %
            in a copy of the CDL                                         (property errors), matches inside it
The contact and cut copies are also run through our own rule checker (`orslice check`): they are logic
damages only, so nothing but LVS or simulation can see them.  Simulations run at tt only (the cells stage
covers ss on the undamaged cells).  Writes the catch table to reports/damage.md.

A cell in the default set of tests/run_cells.py without an entry in FAMILIES is a FAIL: a new cell joins by
one line in FAMILIES.  Usage: tests/run_damage.py [CELL...]   (JOBS parallel tool runs).
"""
import json
import os
import re
import shutil
import sys
import tomllib

from checks import REPO, finish, orslice, readme_states, record, run_tool, step
from atomic import write_atomic  # flow/atomic.py (checks puts flow/ on the path)
import signoff
import pins
import run_cells

import klayout.db as db

PY = sys.executable
WD = os.path.join(REPO, "build", "damage")

# One line per cell family: the two input nets whose labels are swapped (the cell's topology must treat them
# differently; for a one-input cell an input and an output).  Simulation vs the Verilog model runs for the kinds
# of tests/run_cells.py that sim/run_func.py (flop) and sim/run_comb.py (comb) drive on their own; the others
# rely on LVS for the logic damages.
FAMILIES = {
    "cpsff": {"swap": ("D", "CLK")},
    "xor2": {"swap": ("A", "B")},    # A drives the outer devices of both series stacks, B the inner ones
    "xnor2": {"swap": ("A", "B")},
    "xor3": {"swap": ("A", "C")},    # A feeds the NOR/AOI stage, C selects the output mux
    "eq4": {"swap": ("A0", "B1")},
    "chgdet": {"swap": ("D", "QB")},
    "cdmff": {"swap": ("D", "CLK")},
    "cdff": {"swap": ("D", "CLK")},
    "pulsegen": {"swap": ("CLK", "PULSE")},
    "cpsff_sh": {"swap": ("D", "CLK")},
    "cdmff_sh": {"swap": ("D", "CLK")},
    "cdff_sh": {"swap": ("D", "PULSE")},
    "mt_cpsff": {"swap": ("D", "S")},
    "mt_cpsff_hdr": {"swap": ("D", "S")},
    "cpsff_svl2": {"swap": ("D", "ACT")},
    "buf_2": {"swap": ("A", "X")},    # one input: the input and the output swapped (X would drive stage 1)
}
SIM_KINDS = ("flop", "comb")
# DAMAGE_SIM=all simulates every swap/cut copy; by default only those LVS did not already catch ("and/or").
SIM_ALL = os.environ.get("DAMAGE_SIM") == "all"
LAYERS = {k: v for k, v in pins.CONDUCTORS.items()}
LICON, MCON, VIA = (66, 44), (67, 44), (68, 44)
LABEL_LAYERS = [ld for lds in pins.LABELS.values() for ld in lds]
KINDS = ("spacing", "contact", "swap", "cut", "lef-pin", "liberty")


def rules():
    with open(os.path.join(REPO, "rules", "sky130A.toml"), "rb") as f:
        return {r["id"]: r for r in tomllib.load(f)["rule"]}


RULES = rules()


# ------------------------------------------------------------------------------------ GDS copies
def load_one(gds, cell):
    """The layout with only `cell` (its flat shapes) left in it."""
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise RuntimeError(f"{gds}: no cell {cell}")
    for c in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        if ly.is_valid_cell_index(c) and c not in [top.cell_index()]:
            ly.delete_cell(c)
    top.flatten(True)
    return ly, top


def region(ly, top, ld):
    return db.Region(top.begin_shapes_rec(ly.layer(*ld))).merged()


def save(ly, top, path, name=None):
    if name:
        top.name = name
    ly.write(path)
    return path


def rule_clean(gds):
    """Our rule checker on a damaged copy: (ok, last line)."""
    try:
        out = orslice("check", gds)
        return True, out.strip().splitlines()[-1]
    except RuntimeError as e:
        return False, str(e)[-300:]


def plan_spacing(ly, top):
    """A li1 box (li.1 wide, li.6 area) at li.3 - 50 nm from exactly one li1 polygon, inside the cell, and
    nothing else within li.3.  Returns (box, gap box) or None."""
    sp, w = RULES["li.3"]["nm"], RULES["li.1"]["nm"]
    gap = sp - 50
    h = -(-RULES["li.6"]["nm2"] // w)
    h += (-h) % 5 + 20
    li = region(ly, top, LAYERS["li1"])
    cb = top.bbox()
    for p in sorted(li.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        b = p.bbox()
        for side in (1, -1):
            for yc in (b.center().y, b.bottom + h // 2 + 10, b.top - h // 2 - 10):
                yc -= yc % 5
                x0 = b.right + gap if side > 0 else b.left - gap - w
                nb = db.Box(x0, yc - h // 2, x0 + w, yc - h // 2 + h)
                if not (cb.enlarged(-sp, -sp).contains(nb.p1) and cb.enlarged(-sp, -sp).contains(nb.p2)):
                    continue
                near = li.interacting(db.Region(nb.enlarged(sp - 1, sp - 1)))
                if near.count() != 1 or not near.interacting(db.Region(nb.enlarged(gap + 1, gap + 1))).count():
                    continue
                gapbox = db.Box(b.right, nb.bottom, nb.left, nb.top) if side > 0 else db.Box(nb.right, nb.bottom, b.left, nb.top)
                return nb, gapbox
    return None


def plan_contact(ly, top):
    """The licon of the first poly island (sorted by position) that has exactly one licon."""
    poly = region(ly, top, LAYERS["poly"])
    lic = region(ly, top, LICON)
    for p in sorted(poly.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        on = lic.interacting(db.Region(p))
        if on.count() == 1:
            return next(iter(on.each())).bbox()
    return None


def remove_box(ly, top, ld, box):
    sh = [s for s in top.shapes(ly.layer(*ld)).each() if s.is_box() and s.box == box]
    if len(sh) != 1:
        raise RuntimeError(f"{len(sh)} {ld} boxes equal to {box}")
    top.shapes(ly.layer(*ld)).erase(sh[0])


def swap_labels(ly, top, a, b):
    n = 0
    for ld in LABEL_LAYERS:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        for s in top.shapes(li).each():
            if s.is_text() and s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                n += 1
    return n


def cut_candidates(ly, top, nets):
    """(layer, box, band) for li1/met1 boxes of internal nets, long enough to cut in the middle with a gap of
    the spacing rule leaving two pieces of at least the width rule, the band clear of every cut layer."""
    cuts = db.Region()
    for ld in (LICON, MCON, VIA):
        cuts += region(ly, top, ld)
    out = []
    for lname, sp_id, w_id in (("li1", "li.3", "li.1"), ("met1", "m1.2", "m1.1")):
        sp, w = RULES[sp_id]["nm"], RULES[w_id]["nm"]
        for s in top.shapes(ly.layer(*LAYERS[lname])).each():
            if not s.is_box():
                continue
            b = s.box
            horiz = b.width() >= b.height()
            length = b.width() if horiz else b.height()
            if length < sp + 2 * max(w, 400):
                continue
            mid = (b.left + b.right) // 2 if horiz else (b.bottom + b.top) // 2
            mid -= mid % 5
            lo = mid - sp // 2
            lo -= lo % 5
            band = db.Box(lo, b.bottom, lo + sp, b.top) if horiz else db.Box(b.left, lo, b.right, lo + sp)
            if not cuts.interacting(db.Region(band.enlarged(40, 40))).is_empty():
                continue
            net = nets.probe(lname, (b.left + b.right) // 2, (b.bottom + b.top) // 2)
            names = nets.names.get(net, set())
            if names & nets.ports:
                continue
            out.append((lname, b, band, sorted(names)))
    return sorted(out, key=lambda c: (c[0] != "li1", -max(c[1].width(), c[1].height()), c[1].left, c[1].bottom))


def plan_cut(src_gds, cell, out_gds):
    """Writes the first rule-clean cut copy that splits an internal net into two pieces that both reach a
    licon; returns a description or raises."""
    nets = pins.Nets(src_gds, cell)
    ly, top = load_one(src_gds, cell)
    tried = []
    for lname, b, band, names in cut_candidates(ly, top, nets)[:8]:
        ly2, top2 = load_one(src_gds, cell)
        shapes = top2.shapes(ly2.layer(*LAYERS[lname]))
        shapes.erase(next(s for s in shapes.each() if s.is_box() and s.box == b))
        for piece in (db.Region(b) - db.Region(band)).each():
            shapes.insert(piece.bbox())
        save(ly2, top2, out_gds)
        n2 = pins.Nets(out_gds, cell)
        pts = [p.bbox().center() for p in (db.Region(b) - db.Region(band)).each()]
        ids = [n2.probe(lname, p.x, p.y) for p in pts]
        reach = [not n2.net_region(i, "li1").interacting(region(ly2, top2, LICON)).is_empty() for i in ids]
        ok, line = rule_clean(out_gds)
        if len(set(ids)) == 2 and all(reach) and ok:
            return f"{lname} box {b} of net {'/'.join(names) or '(unlabelled)'} cut at {band}; rule-clean"
        tried.append(f"{lname} {b}: split={len(set(ids)) == 2} reach={reach} rules={ok}")
    raise RuntimeError("no cut candidate: " + "; ".join(tried)[:400])


# ------------------------------------------------------------------------------------ jobs
def extract_lvs(gds, cell, name, wd):
    lay, pex = signoff.extract(gds, cell, wd)
    cdl = getattr(run_cells, "CDL", {}).get(name, name)
    ok, summ = signoff.lvs(lay, cell, os.path.join(REPO, "schematics", f"{cdl}.cdl"), name, wd)
    return ok, summ, pex


def simulate(name, pex, cell, wd):
    """Extracted netlist vs the cell's Verilog model at tt: (rc, result line)."""
    _, kind, model = run_cells.CELLS[name]
    if kind == "flop":
        args = [os.path.join(REPO, "sim", "run_func.py"), pex, cell, "--corner", "tt", "--cycles", "32", "--seed", "3"]
    else:
        args = [os.path.join(REPO, "sim", "run_comb.py"), pex, cell, "--corner", "tt"]
    args += ["--model", os.path.join(REPO, model), "--module", name, "--workdir", wd]
    r = run_tool([PY, *args], "script", cwd=REPO)
    out = r.stdout + r.stderr
    line = next((l for l in out.splitlines() if re.match(r"(PASS|FAIL) tt\b", l)), out.strip()[-200:])
    return r.returncode, line


def logic_damage(name, cell, gds, wd):
    """Extract + LVS, then the extracted simulation if LVS did not catch it (or DAMAGE_SIM=all): which checks caught it."""
    ok, summ, pex = extract_lvs(gds, cell, name, wd)
    _, kind, model = run_cells.CELLS[name]
    if kind not in SIM_KINDS or not model:
        return (["LVS"] if not ok else []), f"LVS: {summ.split(' (')[0]}; sim: none for kind {kind}"
    if not ok and not SIM_ALL:
        return ["LVS"], f"LVS: {summ.split(' (')[0]}; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)"
    rc, line = simulate(name, pex, cell, os.path.join(wd, "sim"))
    if rc not in (0, 1):
        raise RuntimeError(f"simulation error: {line}")
    caught = (["LVS"] if not ok else []) + (["extracted sim"] if rc == 1 else [])
    return caught, f"LVS: {summ.split(' (')[0]}; sim: {line}"


def lvs_damage(name, cell, gds, wd):
    ok, summ, _ = extract_lvs(gds, cell, name, wd)
    return (["LVS"] if not ok else []), f"LVS: {summ.split(' (')[0]}"


def drc_damage(gds, cell, gapbox, wd):
    """Magic (full) and the KLayout deck on the spacing copy: each must report li.3 at the gap."""
    gap_um = [v / 1000 for v in (gapbox.left, gapbox.bottom, gapbox.right, gapbox.top)]

    def at_gap(x0, y0, x1, y1):
        e = 0.02
        return x0 <= gap_um[2] + e and x1 >= gap_um[0] - e and y0 <= gap_um[3] + e and y1 >= gap_um[1] - e

    mg = signoff.magic_drc(gds, [cell], os.path.join(wd, "magic"))[cell]
    kl = signoff.klayout_drc(gds, cell, os.path.join(wd, "klayout"), 1)
    m_hit = [r for r, box in mg if "li.3" in r and at_gap(*box)]
    k_hit = []
    for cat, val in kl:
        nums = [float(v) for v in re.findall(r"-?\d+\.?\d*", val)]
        xs, ys = nums[0::2], nums[1::2]
        if cat.startswith("li.3") and xs and at_gap(min(xs), min(ys), max(xs), max(ys)):
            k_hit.append(cat)
    caught = (["Magic DRC"] if m_hit else []) + (["KLayout deck"] if k_hit else [])
    return caught, f"Magic {len(mg)} errors ({len(m_hit)} li.3 at the gap), KLayout {len(kl)} ({len(k_hit)} li.3 at the gap)"


def lef_damage(name, lef, gds, cell, wd):
    """The pin check passes on the undamaged LEF copy and fails on one with a signal pin moved off its shape."""
    probs, n = pins.check_pins(lef, gds, [cell])
    if probs or not n:
        return None, f"undamaged LEF fails the pin check: {probs[:2]}"
    macro = pins.read_lef(lef)[cell]
    pin, rects = next((p, r) for p, r in macro.items() if p not in ("VPWR", "VGND", "VPB", "VNB") and r)
    _, (x0, y0, x1, y1), line = rects[0]
    dx = x1 - x0 + 500
    text = open(lef).read().splitlines()
    old = text[line - 1]
    new = re.sub(r"RECT\s+\S+\s+\S+\s+\S+\s+\S+", f"RECT {(x0 + dx) / 1000:.3f} {y0 / 1000:.3f} {(x1 + dx) / 1000:.3f} {y1 / 1000:.3f}", old)
    bad = os.path.join(wd, f"{cell}.pin_moved.lef")
    with open(bad, "w") as f:
        f.write("\n".join(text[:line - 1] + [new] + text[line:]) + "\n")
    probs2, _ = pins.check_pins(bad, gds, [cell])
    return (["LEF-vs-GDS pin check"] if probs2 else []), (f"undamaged: {n} rects pass; pin {pin} moved {dx} nm right: "
                                                          + (probs2[0].split(': ', 1)[-1] if probs2 else "not reported"))


def liberty_damage(cellname, wd):
    """tests/run_views.py's re-simulation check (its arc decks and arc_within): within 10 % on the committed tt
    Liberty, outside on a copy with that delay halved."""
    import run_views as rv
    cfg = rv.ch.load_cells()
    c = rv.ch.cell_spec(cfg, cellname)
    ca = c["check_arc"]
    si, lj = ca["slew_index"], ca["load_index"]
    lib = open(os.path.join(rv.LIBDIR, rv.ch.LIB_NAMES["tt"] + ".lib")).read()
    if c.get("kind") == "comb":
        meas = rv.comb_arc_deck(c, "tt", wd)
    else:
        meas = rv.arc_deck(c, "tt", si, lj, wd)
    ok, v = rv.arc_within(lib, c, meas, si, lj)
    if not ok:
        return None, f"undamaged Liberty {v * 1e3:.1f} ps is not within 10 % of the re-simulated {meas * 1e3:.1f} ps"
    # the arc's own table (a combinational pin has one per related input)
    ok2, v2 = rv.arc_within(rv.arc_copy(lib, c, v / 2), c, meas, si, lj)
    return (["arc re-simulation (10 %)"] if not ok2 else []), (f"re-simulated {meas * 1e3:.1f} ps: committed {v * 1e3:.1f} ps "
                                                               f"within 10 %, halved {v2 * 1e3:.1f} ps " + ("rejected" if not ok2 else "accepted"))


def liberty_cells():
    with open(os.path.join(REPO, "sim", "cells.json")) as f:
        cfg = json.load(f)
    return {n: c for n, c in cfg["cells"].items() if n in cfg.get("library", []) and "check_arc" in c}


def source_dir(name):
    """build/<name>/ if it holds outputs of the current orslice binary, else a fresh build in build/damage/src."""
    cell = f"orslice_{name}"
    d = os.path.join(REPO, "build", name)
    exe = os.environ.get("ORSLICE", os.path.join(REPO, "target", "debug", "orslice"))
    g = os.path.join(d, f"{cell}.gds")
    if os.path.isfile(g) and os.path.isfile(os.path.join(d, f"{cell}.lef")) and os.path.getmtime(g) >= os.path.getmtime(exe):
        return d
    src = os.path.join(WD, "src")
    orslice("build", name, "--out", src)
    return os.path.join(src, name)


def prepare(name):
    """Copies the outputs into build/damage/<name>/ and makes the damaged copies; returns the jobs."""
    cell = f"orslice_{name}"
    src = source_dir(name)
    wd = os.path.join(WD, name)
    shutil.rmtree(wd, ignore_errors=True)
    os.makedirs(wd)
    gds = shutil.copy(os.path.join(src, f"{cell}.gds"), os.path.join(wd, f"{cell}.gds"))
    lef = shutil.copy(os.path.join(src, f"{cell}.lef"), os.path.join(wd, f"{cell}.lef"))
    jobs, notes = {}, {}

    ly, top = load_one(gds, cell)
    plan = plan_spacing(ly, top)
    if plan is None:
        raise RuntimeError("no place for the spacing damage")
    nb, gapbox = plan
    top.shapes(ly.layer(*LAYERS["li1"])).insert(nb)
    sp_gds = save(ly, top, os.path.join(wd, f"{cell}.spacing.gds"))
    notes["spacing"] = f"li1 box {nb} at {RULES['li.3']['nm'] - 50} nm"
    jobs["spacing"] = (drc_damage, (sp_gds, cell, gapbox, os.path.join(wd, "spacing")))

    ly, top = load_one(gds, cell)
    box = plan_contact(ly, top)
    if box is None:
        raise RuntimeError("no poly island with a single licon")
    remove_box(ly, top, LICON, box)
    c_gds = save(ly, top, os.path.join(wd, f"{cell}.contact.gds"))
    ok, line = rule_clean(c_gds)
    if not ok:
        raise RuntimeError(f"contact copy is not rule-clean: {line}")
    notes["contact"] = f"licon {box} removed (the only contact of its poly)"
    jobs["contact"] = (lvs_damage, (name, cell, c_gds, os.path.join(wd, "contact")))

    a, b = FAMILIES[name]["swap"]
    ly, top = load_one(gds, cell)
    n = swap_labels(ly, top, a, b)
    s_gds = save(ly, top, os.path.join(wd, f"{cell}.swap.gds"))
    notes["swap"] = f"{a} <-> {b} ({n} labels)"
    jobs["swap"] = (logic_damage, (name, cell, s_gds, os.path.join(wd, "swap")))

    cut_gds = os.path.join(wd, f"{cell}.cut.gds")
    notes["cut"] = plan_cut(gds, cell, cut_gds)
    jobs["cut"] = (logic_damage, (name, cell, cut_gds, os.path.join(wd, "cut")))

    jobs["lef-pin"] = (lef_damage, (name, lef, gds, cell, wd))
    if cell in liberty_cells():
        os.makedirs(os.path.join(wd, "liberty"), exist_ok=True)
        jobs["liberty"] = (liberty_damage, (cell, os.path.join(wd, "liberty")))
    return jobs, notes


def write_table(results, names):
    rows = ["# Damage suite: which check caught which damage", "",
            "Made by `tests/run_damage.py` (stage `damage` of `make test`) on copies of freshly built cells in "
            "build/damage/. Each damage must be reported by the named check, else the test fails. "
            "Simulation = the Magic-extracted netlist with C at tt vs the Verilog model (Icarus); "
            + ("run on every swap/cut copy (DAMAGE_SIM=all)." if SIM_ALL else
               "run only where LVS did not catch the damage (DAMAGE_SIM=all runs it on every swap/cut copy)."), "",
            "| damage | " + " | ".join(f"orslice_{n}" for n in names) + " |",
            "|---|" + "---|" * len(names)]
    for k in KINDS:
        cells = []
        for n in names:
            r = results.get((n, k))
            cells.append("not applicable (no Liberty view)" if r is None else ("**NOT CAUGHT**" if not r[0] else ", ".join(r[0])))
        rows.append(f"| {k} | " + " | ".join(cells) + " |")
    rows += ["", "## Details", ""]
    for (n, k), (caught, detail, note) in sorted(results.items()):
        rows.append(f"- {n} {k}: {note + '. ' if note else ''}{detail}")
    write_atomic(os.path.join(REPO, "reports", "damage.md"), "\n".join(rows) + "\n")


# (CDL device line, property): cpsff's MOQN (W 0.65, the case c-tolerance) and XM1 (L 0.5, a long-L device)
LVS_PROPERTY_CASES = (("XMOQN Q QLN VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15", "W"),
                      ("XM1 X VGND VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.5", "L"))


def property_verdict(match, summary):
    """True for a match; False only for a failure by property errors on matching circuits (the case's kind); None
    for any other failure (a broken copy), which neither kind of case accepts."""
    if match:
        return True
    return False if summary.startswith("Circuits match uniquely. + Property errors were found.") else None


def lvs_property_cases():
    """netgen's W / L property tolerance, just past and just inside it on each side: a copy of
    schematics/cpsff.cdl with one device's W (or L) at 1 +- 1.1x and 1 +- 0.9x the stated tolerance must fail
    LVS (property errors) and must match, against the undamaged cell's extraction (../shared/cases/c-tolerance)."""
    name, cell = "cpsff", "orslice_cpsff"
    # netgen's property tolerance as the README states it (the kit's sky130A_setup.tcl): the cases are built from this
    # statement, not from the setup file they test
    tol = float(readme_states(r"netgen LVS compares W and L within ([0-9.]+) %", "netgen's W / L tolerance")) / 100
    wd = os.path.join(WD, "lvs_property")
    shutil.rmtree(wd, ignore_errors=True)
    os.makedirs(wd)
    gds = os.path.join(source_dir(name), f"{cell}.gds")
    try:
        lay, _ = signoff.extract(gds, cell, wd)
    except signoff.SignoffError as e:
        record(False, "LVS property cases: the undamaged cpsff extracted", str(e).splitlines()[0][:300])
        return
    sch = open(os.path.join(REPO, "schematics", "cpsff.cdl")).read()
    ok, summ = signoff.lvs(lay, cell, os.path.join(REPO, "schematics", "cpsff.cdl"), name, wd)
    record(ok, "LVS property cases: the undamaged cpsff matches", summ.split(" (")[0])
    # the case c-tolerance as it states it: MOQN W 0.658 um fails, 0.654 um matches
    line = LVS_PROPERTY_CASES[0][0]
    for w, want_match in ((0.658, False), (0.654, True)):
        cdl = os.path.join(wd, f"cpsff_case_W{w:g}.cdl")
        with open(cdl, "w") as f:
            f.write(sch.replace(line + "\n", line.replace("W=0.65 ", f"W={w:g} ") + "\n"))
        d = os.path.join(wd, f"case_W{w:g}")
        os.makedirs(d)
        m, summ = signoff.lvs(lay, cell, cdl, name, d)
        record(property_verdict(m, summ) == want_match, f"LVS property case c-tolerance: MOQN W 0.65 -> {w:g} um "
               f"({'must match' if want_match else 'must fail'})", summ.split(" (")[0])
    for line, prop in LVS_PROPERTY_CASES:
        if sch.count(line + "\n") != 1:
            record(False, f"LVS property {prop}: schematics/cpsff.cdl holds '{line}' once", "not found")
            continue
        old = float(re.search(rf"\b{prop}=([0-9.]+)", line).group(1))
        for k in (1.1, -1.1, 0.9, -0.9):
            new = round(old * (1 + k * tol), 6)
            cdl = os.path.join(wd, f"cpsff_{prop}_{k:+.1f}.cdl")
            with open(cdl, "w") as f:
                f.write(sch.replace(line + "\n", re.sub(rf"\b{prop}={old:g}\b", f"{prop}={new:g}", line) + "\n"))
            d = os.path.join(wd, f"{prop}_{k:+.1f}")
            os.makedirs(d)
            m, summ = signoff.lvs(lay, cell, cdl, name, d)
            want_match = abs(k) < 1
            record(property_verdict(m, summ) == want_match, f"LVS property {prop} {k:+.1f}x the stated {tol:.0%} tolerance "
                   f"({'must match' if want_match else 'must fail'})",
                   f"{line.split()[0]} {prop} {old:g} -> {new:g} um: {summ.split(' (')[0]}")


def main():
    names = sys.argv[1:] or list(run_cells.CELLS)
    for n in names:
        if n not in FAMILIES:
            record(False, f"{n}: no damage entry", "add the cell to FAMILIES in tests/run_damage.py")
    names = [n for n in names if n in FAMILIES]
    n_jobs = int(os.environ.get("JOBS", os.cpu_count() or 2))
    step(f"damaged copies of {', '.join(names)} in build/damage/")
    prep = signoff.run_parallel([(n, prepare, (n,)) for n in names], n_jobs)
    jobs, notes = [], {}
    for n in names:
        if isinstance(prep[n], Exception):
            record(False, f"{n}: damaged copies made", str(prep[n]))
            continue
        js, nt = prep[n]
        for k, (fn, args) in js.items():
            jobs.append((f"{n} {k}", fn, args))
            notes[(n, k)] = nt.get(k, "")
    step(f"{len(jobs)} damage checks, {n_jobs} at a time")
    res = signoff.run_parallel(jobs, n_jobs)
    results = {}
    for n in names:
        for k in KINDS:
            label = f"{n} {k}"
            if label not in res:
                continue
            r = res[label]
            if isinstance(r, Exception):
                record(False, f"{label}: check ran", str(r)[:400])
                results[(n, k)] = ([], f"ERROR {str(r)[:200]}", notes[(n, k)])
                continue
            caught, detail = r
            if caught is None:   # the undamaged input already fails: the catch would prove nothing
                record(False, f"{label}: undamaged input passes the check", detail)
                results[(n, k)] = ([], detail, notes[(n, k)])
                continue
            want_both = k == "spacing"
            ok = len(caught) == 2 if want_both else bool(caught)
            record(ok, f"{label} damage caught by {', '.join(caught) or 'nothing'}", detail)
            results[(n, k)] = (caught, detail, notes[(n, k)])
    write_table(results, names)
    step("netgen's property tolerance: one device's W and L just past and just inside it")
    try:
        lvs_property_cases()
    except signoff.SignoffError as e:
        record(False, "LVS property cases ran", str(e).splitlines()[0][:300])
    finish()


if __name__ == "__main__":
    main()
