#!/usr/bin/env python3
"""Geometric check that a net (MT-CPSFF's sleep pin S) rides its own full-height met2 spine and never
touches a met1 power rail.

Reads the GDS with KLayout (batch python), flattens CELL and traces NET from its met2 label through
met2 - via - met1 - mcon - li1 (merged polygons, so touching shapes join).  The rails are the merged
met1 polygons carrying the VPWR / VGND labels.  Checks:
  * the net has a met2 polygon spanning the whole cell height (its spine);
  * no met1 polygon of the net is a rail polygon or touches one (merged, so touching = same polygon),
    and no via of the net lies on a rail;
  * the net's traced shapes never reach a rail through li1 either (no rail label on the traced net).
Prints one PASS/FAIL line per cell; exit 0 all pass, 1 a check fails, 2 unreadable input (one line).

usage: flow/rail_clear.py [--plant] FILE.gds NET CELL [CELL...]
  --plant: first drop a via (0.15 um) where the net's spine crosses the VGND rail (the planted fault the
  check must catch).
"""
import sys

import klayout.db as db

L = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20)}
LABELS = {"li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)]}
RAILS = ("VPWR", "VGND")


def region(ly, top, key):
    li = ly.find_layer(*L[key])
    return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()


def label_points(ly, top, names, layers):
    out = []
    for lyr in layers:
        li = ly.find_layer(*lyr)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text() and s.text_string in names:
                p = it.trans() * s.text.trans.disp
                out.append(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            it.next()
    return db.Region(out)


def trace(ly, top, net):
    """The net's merged polygons per conductor layer, grown from its met2/met1 labels."""
    r = {k: region(ly, top, k) for k in L}
    seed2 = label_points(ly, top, {net}, LABELS["met2"])
    seed1 = label_points(ly, top, {net}, LABELS["met1"])
    m2 = r["met2"].interacting(seed2)
    m1 = r["met1"].interacting(seed1)
    li = db.Region()
    while True:
        v = r["via"].interacting(m2) + r["via"].interacting(m1)
        n2 = r["met2"].interacting(v) + m2
        n1 = r["met1"].interacting(v) + m1
        mc = r["mcon"].interacting(n1) + r["mcon"].interacting(li)
        nli = r["li1"].interacting(mc)
        n1 = n1 + r["met1"].interacting(mc)
        n2, n1, nli = n2.merged(), n1.merged(), nli.merged()
        if n2.count() == m2.count() and n1.count() == m1.count() and nli.count() == li.count():
            return n2, n1, nli, v.merged(), r
        m2, m1, li = n2, n1, nli


def check(ly, top, net):
    bbox = top.bbox()
    m2, m1, li, vias, r = trace(ly, top, net)
    if m2.is_empty():
        return False, f"no met2 shape labelled {net}"
    problems = []
    full = [p for p in m2.each() if p.bbox().bottom <= bbox.bottom + 500 and p.bbox().top >= bbox.top - 500]
    # The cell's own boundary rails are centred on its edges: the spine runs rail centre to rail centre.
    height = max(p.bbox().height() for p in m2.each())
    if not full:
        problems.append(f"no full-height met2 spine (tallest {net} met2 piece {height / 1000:.2f} um)")
    rails = r["met1"].interacting(label_points(ly, top, set(RAILS), LABELS["met1"]))
    if rails.is_empty():
        return False, "no met1 rail labelled VPWR/VGND"
    touch = m1.interacting(rails)
    if not touch.is_empty():
        problems.append(f"{touch.count()} met1 polygon(s) of {net} merge with a rail at {touch.bbox()}")
    on_rail = vias.interacting(rails)
    if not on_rail.is_empty():
        problems.append(f"{on_rail.count()} via(s) of {net} on a rail at {on_rail.bbox()}")
    rail_lbl = label_points(ly, top, set(RAILS), LABELS["li1"] + LABELS["met1"])
    if not (m1.interacting(rail_lbl).is_empty() and li.interacting(rail_lbl).is_empty()):
        problems.append(f"{net} reaches a rail label")
    detail = f"met2 spine(s) {len(full)}, met1 polygons {m1.count()}, vias {vias.count()}"
    return not problems, "; ".join(problems) or detail


def plant(ly, top, net):
    """A via where NET's tallest met2 piece crosses y = 0 (the VGND rail centre)."""
    m2, _, _, _, _ = trace(ly, top, net)
    x = max(m2.each(), key=lambda p: p.bbox().height()).bbox().center().x
    top.shapes(ly.layer(*L["via"])).insert(db.Box(x - 75, -75, x + 75, 75))


def main(argv):
    planted = "--plant" in argv
    argv = [a for a in argv if a != "--plant"]
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[-1])
        return 2
    gds, net, cells = argv[0], argv[1], argv[2:]
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001 - KLayout raises RuntimeError with its own text
        print(f"{gds}: unreadable GDS ({str(e).splitlines()[0]})")
        return 2
    ok = True
    for c in cells:
        top = ly.cell(c)
        if top is None:
            print(f"{gds}: no cell {c}")
            return 2
        if planted:
            plant(ly, top, net)
        good, msg = check(ly, top, net)
        ok &= good
        print(f"{'PASS' if good else 'FAIL'} {c}: {net} {'clear of' if good else 'touches'} the met1 rails: {msg}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
