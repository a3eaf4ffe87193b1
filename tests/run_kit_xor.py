#!/usr/bin/env python3
"""No copy of a kit cell (issue 9): a KLayout XOR (python klayout.db, batch) of diff 65/20, poly 66/20, li1 67/20
and met1 68/20 of every orslice cell against every sky130_fd_sc_hd cell in the kit GDS.

  * aligned at the origin: our whole cell against the whole kit cell;
  * kit cells of the same width (SIZE in the kit LEF): our cells are two kit rows tall, so each kit cell
    is also laid in each row (R0 and mirrored about x, as rows alternate) and XORed against our cell clipped
    to that row.
Equal = the XOR is empty on all four layers.  No orslice cell may equal any kit cell.  Planted self-checks
(so the check can fail): our cell against a copy of itself is equal; a double-height cell built from kit
cell sky130_fd_sc_hd__xor2_1 (mirrored into the upper row) is found equal to it by the same-width path.
Prints PASS/FAIL lines, the closest kit cell per orslice cell, the time, and `N passed, N failed`.
"""
import os
import sys
import time

from checks import REPO, finish, orslice, record, step
import kit
import run_cells

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
KIT = kit.kit_path("libs.ref", "sky130_fd_sc_hd")
ROW = 2720   # nm, one kit row (ours are 2 rows)
PLANT_KIT = "sky130_fd_sc_hd__xor2_1"


def regions(ly, cell):
    return {k: db.Region(cell.begin_shapes_rec(ly.layer(*ld))).merged() for k, ld in LAYERS.items()}


def kit_widths():
    """{kit cell: width nm} from the kit LEF's SIZE lines (the kit GDS has no boundary layer)."""
    path = os.path.join(KIT, "lef", "sky130_fd_sc_hd.lef")
    out, macro = {}, None
    for ln in open(path):
        t = ln.split()
        if t[:1] == ["MACRO"]:
            macro = t[1]
        elif t[:1] == ["SIZE"] and macro:
            out[macro] = round(float(t[1]) * 1000)
    return out


def kit_cells():
    path = os.path.join(KIT, "gds", "sky130_fd_sc_hd.gds")
    widths = kit_widths()
    ly = db.Layout()
    ly.read(path)
    out = {}
    for c in ly.each_cell():
        if not c.name.startswith("sky130_fd_sc_hd__"):
            continue
        out[c.name] = (regions(ly, c), widths.get(c.name))
    return path, out


def xor_area(a, b, clip=None):
    """(XOR area, union area) summed over the four layers (XOR 0 = equal), optionally inside a clip box."""
    tot = uni = 0
    for k in LAYERS:
        x, y = a[k], b[k]
        if clip is not None:
            x = x & db.Region(clip)
            y = y & db.Region(clip)
        tot += (x ^ y).area()
        uni += (x + y).merged().area()
    return tot, uni


def compare(ours, our_w, kit):
    """(equal matches [(kit, how)], closest (area, kit, how), n XORs)."""
    eq, best, n = [], None, 0
    for name, (k, w) in kit.items():
        tries = [("origin", k, None)]
        if w is not None and w == our_w:
            for row in (0, 1):
                clip = db.Box(0, row * ROW, our_w, (row + 1) * ROW)
                for mir, tr in (("R0", db.Trans(0, False, 0, row * ROW)), ("MX", db.Trans(0, True, 0, (row + 1) * ROW))):
                    tries.append((f"row {row} {mir}", {kk: v.transformed(tr) for kk, v in k.items()}, clip))
        for how, kr, clip in tries:
            n += 1
            a, u = xor_area(ours, kr, clip)
            if a == 0:
                eq.append((name, how))
            frac = a / u if u else 1.0   # 0 = equal, 1 = nothing in common
            if best is None or frac < best[0]:
                best = (frac, name, how)
    return eq, best, n


def our_cells(names):
    """{cell: (regions, width nm)} for the named cells, else every library cell of tests/run_cells.py built in
    build/ (a cell of the default set is built if missing)."""
    out = {}
    for n in names or run_cells.CELLS:
        g = os.path.join(REPO, "build", n, f"orslice_{n}.gds")
        if not os.path.isfile(g):
            orslice("build", n, "--out", os.path.join(REPO, "build"))
        ly = db.Layout()
        ly.read(g)
        c = ly.cell(f"orslice_{n}")
        out[c.name] = (regions(ly, c), _width(g))
    return out


def _width(gds):
    tsv = gds[:-4] + ".tsv"
    info = dict(l.split("\t", 1) for l in open(tsv).read().splitlines())
    return round(float(info["width_um"]) * 1000)


def main():
    t0 = time.monotonic()
    step("reading the kit GDS and our cells")
    path, kit = kit_cells()
    ours = our_cells(sys.argv[1:])
    record(len(kit) > 400, f"kit GDS read: {len(kit)} sky130_fd_sc_hd cells", path)
    total = 0
    for cell, (r, w) in ours.items():
        eq, best, n = compare(r, w, kit)
        total += n
        same_w = sum(1 for _, kw in kit.values() if kw == w)
        record(not eq, f"{cell} equals no kit cell ({n} XORs, {same_w} kit cells of its width {w} nm)",
               f"EQUAL to {eq}" if eq else f"closest {best[1]} ({best[2]}): XOR = {best[0] * 100:.0f} % of the union")
    # planted self-checks: the comparison must be able to say "equal"
    cell, (r, w) = next(iter(ours.items()))
    eq, _, _ = compare(r, w, {cell + "_copy": ({k: v.dup() for k, v in r.items()}, w)})
    record((cell + "_copy", "origin") in eq, f"planted: {cell} against a copy of itself is equal", str(eq))
    kr, kw = kit[PLANT_KIT]
    fake = {k: (v.transformed(db.Trans(0, True, 0, 2 * ROW)) + db.Region(db.Box(0, -170, kw, 170)) if k == "li1"
                else v.transformed(db.Trans(0, True, 0, 2 * ROW))) for k, v in kr.items()}
    eq, _, _ = compare(fake, kw, kit)
    record((PLANT_KIT, "row 1 MX") in eq, f"planted: a double-height cell holding {PLANT_KIT} mirrored in its upper row "
           "is found equal by the same-width XOR", str(eq[:3]))
    print(f"bench: kit XOR {total} comparisons x {len(LAYERS)} layers in {time.monotonic() - t0:.1f} s")
    finish()


if __name__ == "__main__":
    main()
