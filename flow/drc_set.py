#!/usr/bin/env python3
"""Many layout views checked by ONE run of the kit's KLayout deck (its rule set costs 8-10 s to run even on the
smallest cell; 48 views of the library took 10+ min one by one and 28 s together).

compose(views, out_gds, top) copies each view (gds path, cell name) with its whole hierarchy (Cell.copy_tree: a
same-named subcell of another file stays a cell of its own) into one layout under the top cell TOP, each in its own
region, SPACING apart (farther than any rule of the deck reaches, so no check sees two views at once), and returns
{(gds, cell): (region (x0, y0, x1, y1) in um, {names of the set's cells under that view})}. attribute(items, views)
gives each item of the deck's report (signoff.parse_lyrdb, with the cell it is reported in) to its view: by that
cell, which belongs to one view only (copy_tree copies each view's hierarchy apart), or, for an item reported in the
set's top cell, by the region that holds all of its points; an item that belongs to no view or to two is an error
(never dropped). signoff.klayout_drc_set runs the two around the deck.
"""
import re

import klayout.db as db

# um between two views' bounding boxes: the deck's longest reach is a few um (latch-up tap distance 15 um in the
# kit's rules); 40 um keeps every check on one view
SPACING_UM = 40.0
POINT = re.compile(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")


class SetError(Exception):
    pass


def compose(views, out_gds, top):
    lay = db.Layout()
    lay.dbu = 0.001
    topc = lay.create_cell(top)
    sp = int(round(SPACING_UM / lay.dbu))
    regions, x, y, col_w = {}, 0, 0, 0
    sources = {}
    for gds, cell in views:
        if gds not in sources:
            src = db.Layout()
            src.read(gds)
            if abs(src.dbu - lay.dbu) > 1e-12:
                raise SetError(f"{gds}: dbu {src.dbu}, the set's is {lay.dbu}")
            sources[gds] = src
        src = sources[gds]
        if not src.has_cell(cell):
            raise SetError(f"{gds}: no cell {cell}")
        new = lay.create_cell(cell)
        new.copy_tree(src.cell(cell))
        bb = new.bbox()
        if bb.empty():
            raise SetError(f"{gds}: cell {cell} is empty")
        # columns of at most 200 um, so the set stays near square
        if y > 0 and y + bb.height() > 200000:
            x, y, col_w = x + col_w + sp, 0, 0
        dx, dy = x - bb.left, y - bb.bottom
        topc.insert(db.CellInstArray(new.cell_index(), db.Trans(db.Vector(dx, dy))))
        under = {new.name} | {lay.cell(i).name for i in new.called_cells()}
        regions[gds, cell] = (tuple(v * lay.dbu for v in (x, y, x + bb.width(), y + bb.height())), under)
        y += bb.height() + sp
        col_w = max(col_w, bb.width())
    lay.write(out_gds)
    return regions


def attribute(items, views, top):
    """{view: [(category, value)]} of ITEMS [(category, value text, cell reported in)] over VIEWS (compose()); TOP:
    the set's top cell. SetError for an item that is not in exactly one view."""
    out = {v: [] for v in views}
    for cat, val, cell in items:
        if cell != top:
            hit = [v for v, (_, under) in views.items() if cell in under]
        else:
            pts = [(float(a), float(b)) for a, b in POINT.findall(val)]
            if not pts:
                raise SetError(f"report item {cat!r} has no point: {val[:120]}")
            hit = [v for v, ((x0, y0, x1, y1), _) in views.items()
                   if all(x0 - 1e-6 <= px <= x1 + 1e-6 and y0 - 1e-6 <= py <= y1 + 1e-6 for px, py in pts)]
        if len(hit) != 1:
            raise SetError(f"report item {cat!r} in cell {cell} ({val[:60]}) belongs to {len(hit)} views")
        out[hit[0]].append((cat, val))
    return out


def plant_spacing(gds, cell, out_gds, layer=(67, 20), gap_nm=100):
    """A copy of GDS with two 300 nm boxes of LAYER GAP_NM apart (li1: under li.3's 170 nm) in CELL, 2 um above its
    other shapes: the set's planted fault (tests/run_cells.py)."""
    lay = db.Layout()
    lay.read(gds)
    c = lay.cell(cell)
    li = lay.layer(*layer)
    bb = c.bbox()
    y = bb.top + 2000
    c.shapes(li).insert(db.Box(bb.left + 1000, y, bb.left + 1300, y + 300))
    c.shapes(li).insert(db.Box(bb.left + 1300 + gap_nm, y, bb.left + 1600 + gap_nm, y + 300))
    lay.write(out_gds)
    return out_gds
