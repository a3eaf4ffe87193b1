#!/usr/bin/env python3
"""The slice spec, measured on a slice's GDS (read back with KLayout, flattened; nothing taken from the
generator that drew it).  One PASS/FAIL line per item, with the measured values:

  1 bit pitch: every row 5440 nm (16 x 340) between the centres of consecutive full-width met1 rails;
    bit i is the row holding its data pins D<i> and Q<i>; the bit rows are consecutive (abutting).
  2 rails: at every row edge one VPWR/VGND-labelled met1 polygon covers the whole slice width over
    exactly 480 nm, centred on the edge's tap band (the row edge as the rows' own taps mark it), shared by
    the two neighbours (one polygon), VGND and VPWR alternating edge by edge.
  3 data pins (every pin text but VPWR, VGND, CLK and the spine nets): the text and its pin shape on li1's
    pin datatype, the shape covered by li1, touching the left or right slice side (0 nm between them).
  4 spines: each spine net's met2 runs as one vertical line at its label x through every bit row, from
    within half the met2 spacing (m2.2 / 2) of the lowest bit's bottom edge to as near the highest bit's
    top edge; a net listed twice (slice8_det: P on both clock spines) needs two such lines.
  5 nwell and n/p implant edges: inside every row, each horizontal nwell edge and each horizontal nsdm /
    psdm edge that is not an edge of a tap's own implant (the band enclosing a tap) lies on the row's
    mid-line (2720 nm above its bottom), and the nwell, nsdm and psdm edges there span the whole width.
  6 taps: per row, the tap clipped to the row is one substrate tap (in psdm, outside nwell) and one well
    tap (in nsdm, inside nwell), nothing else.
Every row of the slice is measured (the rows without a bit are named by number).  The GDS has no boundary
layer: the slice's sides are the x-extent of its drawn layers other than nwell and the implants, which the
cells draw past their sides so neighbours share them.  Layer numbers and m2.2 come from rules/sky130A.toml;
the pitch, rail width and mid-line are the spec's own numbers.

usage: flow/slice_spec.py [--spines NET,NET,NET] [--plant FAULT] [--out FILE.gds] FILE.gds CELL
  --spines: the clk, clkb and sleep spine nets (default CLK,CLKDB,S; slice8_det: P,P,S).
  --plant: first edit the layout with one fault (names in PLANTS), printed as `planted: ...`; --out writes
  the edited GDS.  Exit 0 all items pass, 1 an item fails, 2 unreadable input (one line).
"""
import os
import sys
import tomllib

import klayout.db as db

import kit

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(REPO, "rules", f"{kit.NAME}.toml")
PITCH = 16 * 340          # the spec's bit pitch
RAIL = 480                # the spec's met1 rail width
MID = PITCH // 2          # the spec's mid-line, above a row's bottom edge
POWER = ("VPWR", "VGND")
CLOCK_PIN = "CLK"         # the slice's clock input (slice8_det: its own column, not a spine)
# layers that stay inside a cell's sides (nwell, nsdm, psdm, npc are drawn past them)
INSIDE = ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")


class BadInput(Exception):
    pass


def kit_table(path=RULES):
    try:
        with open(path, "rb") as f:
            t = tomllib.load(f)
        layers = {k: {f: tuple(v[f]) for f in ("gds", "label", "pin") if f in v} for k, v in t["layer"].items()}
        m2_space = next(r["nm"] for r in t["rule"] if r["id"] == "m2.2")
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration) as e:
        raise BadInput(f"{path}: no layer table or m2.2 rule ({e})")
    return layers, m2_space


class Slice:
    """The flattened cell's merged layers, texts, sides, and rows (from its rails)."""

    def __init__(self, ly, top, layers, m2_space):
        self.ly, self.top, self.L, self.keep = ly, top, layers, m2_space // 2
        self.r = {k: self.region(v["gds"]) for k, v in layers.items()}
        inside = db.Region()
        for k in INSIDE:
            inside += self.r[k]
        if inside.is_empty():
            raise BadInput(f"{top.name}: no drawn shapes")
        b = inside.bbox()
        self.x0, self.x1 = b.left, b.right
        self.width = self.x1 - self.x0

    def region(self, lyr):
        li = self.ly.find_layer(*lyr)
        return db.Region(self.top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    def texts(self, lyr, names=None):
        """(text, x, y) on a layer/datatype, in top-cell coordinates."""
        li = self.ly.find_layer(*lyr)
        out = []
        if li is None:
            return out
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text() and (names is None or s.text_string in names):
                p = it.trans() * s.text.trans.disp
                out.append((s.text_string, p.x, p.y))
            it.next()
        return out

    def pin_boxes(self, lyr):
        li = self.ly.find_layer(*lyr)
        reg = db.Region()
        if li is not None:
            it = self.top.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if not s.is_text():
                    reg.insert(s.polygon.transformed(it.trans()))
                it.next()
        return reg

    def full_width_bands(self, reg, y0, y1):
        """y-intervals within [y0, y1] over which `reg` covers the slice's whole width."""
        gaps = (db.Region(db.Box(self.x0, y0, self.x1, y1)) - reg).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        cov = sorted((p.bbox().bottom, p.bbox().top) for p in gaps.each())
        bands, y = [], y0
        for a, b in cov:
            if a > y:
                bands.append((y, a))
            y = max(y, b)
        if y < y1:
            bands.append((y, y1))
        return bands

    def rails(self):
        """(bottom, top, label names, polygons) of every full-width band of the VPWR/VGND-labelled met1, bottom up."""
        m1 = self.L["met1"]
        lbl = [t for lyr in (m1["pin"], m1["label"]) for t in self.texts(lyr, POWER)]
        pts = db.Region([db.Box(x - 1, y - 1, x + 1, y + 1) for _, x, y in lbl])
        rails = self.r["met1"].interacting(pts)
        if rails.is_empty():
            return []
        b = rails.bbox()
        out = []
        for ya, yb in self.full_width_bands(rails, b.bottom - 1, b.top + 1):
            poly = rails.interacting(db.Region(db.Box(self.x0, ya, self.x1, yb)))
            names = sorted({n for n, x, y in lbl if poly.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count()})
            out.append((ya, yb, names, poly.count()))
        return out

    def rows(self):
        """Row edges: the centres of the full-width rails (a rail's two halves belong to its two rows)."""
        edges = [(a + b) // 2 for a, b, _, _ in self.rails()]
        return list(zip(edges, edges[1:]))

    def bit_rows(self, rows):
        """{bit: row index} from the rows holding the D<i> and Q<i> pin texts (pin datatype)."""
        li = self.L["li1"]
        out, bad = {}, []
        for lyr in (li["pin"], self.L["met1"]["pin"], self.L["met2"]["pin"]):
            for n, x, y in self.texts(lyr):
                if n[:1] in "DQ" and n[1:].isdigit():
                    k = next((i for i, (a, b) in enumerate(rows) if a < y < b), None)
                    i = int(n[1:])
                    if k is None or out.get(i, k) != k:
                        bad.append(f"{n} at y {y} outside its bit's row")
                    out.setdefault(i, k)
        return out, bad


def um(nm):
    return f"{nm / 1000:.3f}"


def row_name(k, bits):
    b = [i for i, r in bits.items() if r == k]
    return f"bit {b[0]}" if b else f"row {k}"


def check_pitch(rows, bits, bit_bad):
    if not rows:
        return False, "no two full-width met1 rails: no rows"
    h = [b - a for a, b in rows]
    bad = [f"{row_name(k, bits)} {v} nm" for k, v in enumerate(h) if v != PITCH]
    idx = sorted(bits.values())
    problems = bad + bit_bad
    if not bits:
        problems.append("no D<i>/Q<i> pins: no bit rows")
    elif idx != list(range(idx[0], idx[0] + len(idx))) or len(set(idx)) != len(idx):
        problems.append(f"bit rows not consecutive: {sorted(bits.items())}")
    heights = ", ".join(f"{v} nm x {h.count(v)}" for v in sorted(set(h)))
    where = f"bits {min(bits)}-{max(bits)} in rows {min(idx)}-{max(idx)} (of {len(rows)})" if bits else ""
    msg = f"{len(rows)} rows between {len(rows) + 1} full-width met1 rails, heights {heights}; {where}"
    return not problems, (("; ".join(problems) + "; ") if problems else "") + msg


def check_rails(s):
    rails = s.rails()
    if len(rails) < 2:
        return False, f"{len(rails)} full-width met1 rail(s)"
    tapbands = s.full_width_bands(s.r["tap"], s.r["tap"].bbox().bottom - 1, s.r["tap"].bbox().top + 1) if not s.r["tap"].is_empty() else []
    problems, widths, offs = [], set(), set()
    for k, (ya, yb, names, npoly) in enumerate(rails):
        w, c = yb - ya, (ya + yb) // 2
        widths.add(w)
        tb = [(a + b) // 2 for a, b in tapbands if a <= c + PITCH // 4 and b >= c - PITCH // 4]
        off = c - tb[0] if len(tb) == 1 else None
        offs.add(off)
        where = f"rail {k} (y {um(c)})"
        if w != RAIL:
            problems.append(f"{where} {w} nm wide")
        if off is None:
            problems.append(f"{where}: {len(tb)} full-width tap bands at its edge")
        elif off != 0:
            problems.append(f"{where} {off:+d} nm off its edge's tap band centre")
        if len(names) != 1:
            problems.append(f"{where} labelled {names or 'nothing'}")
        if npoly != 1:
            problems.append(f"{where} {npoly} polygons")
        if k and names == rails[k - 1][2]:
            problems.append(f"{where} {names} again after rail {k - 1}: not alternating")
    centres = [(a + b) // 2 for a, b, _, _ in rails]
    for a, b in tapbands:
        c = (a + b) // 2
        if not any(abs(c - r) <= PITCH // 4 for r in centres):
            line = (s.r["met1"] & db.Region(db.Box(s.x0, c, s.x1, c + 1))).merged()
            spans = ", ".join(f"{um(p.bbox().left)}-{um(p.bbox().right)}" for p in line.each())
            problems.append(f"row edge at y {um(c)} (tap band): no full-width met1 rail (met1 there over x {spans or 'nothing'} um)")
    seq = "/".join(n[0] if len(n) == 1 else "?" for _, _, n, _ in rails)
    msg = (f"{len(rails)} rails over the full width {um(s.width)} um (x {s.x0} to {s.x1}) at {len(tapbands)} tap-band row edges, "
           f"widths {sorted(widths)} nm, centre - tap band centre {sorted(o for o in offs if o is not None)} nm, {seq} bottom up, "
           f"polygons per rail {sorted({n for _, _, _, n in rails})}")
    return not problems, (("; ".join(problems) + "; ") if problems else "") + msg


def data_pins(s, spines):
    """(name, layer name, pin polygon) for every pin text that is not power, the clock input or a spine."""
    skip = set(POWER) | {CLOCK_PIN} | set(spines)
    out = []
    for name in ("li1", "met1", "met2"):
        lyr = s.L[name]
        boxes = s.pin_boxes(lyr["pin"])
        for n, x, y in s.texts(lyr["pin"]):
            if n in skip:
                continue
            hit = boxes.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            out.append((n, name, hit))
    return out


def check_pins(s, spines):
    pins = data_pins(s, spines)
    if not pins:
        return False, "no data pin texts"
    problems, gaps = [], {}
    li = s.r["li1"]
    for n, layer, hit in sorted(pins):
        if layer != "li1":
            problems.append(f"{n} on {layer}")
            continue
        if hit.count() != 1:
            problems.append(f"{n}: {hit.count()} pin shapes under its text")
            continue
        if not (hit - li).is_empty():
            problems.append(f"{n}: pin shape not covered by li1")
        b = hit.bbox()
        left, right = b.left - s.x0, s.x1 - b.right
        side, gap = ("left", left) if left <= right else ("right", right)
        gaps.setdefault((side, gap), []).append(n)
    bad = {k: v for k, v in gaps.items() if k[1] != 0}
    for (side, gap), names in sorted(bad.items()):
        problems.append(f"{side} {gap} nm from the side: {' '.join(names)}")
    summary = "; ".join(f"{side} side {gap} nm: {len(v)} pins" for (side, gap), v in sorted(gaps.items()))
    msg = f"{len(pins)} data pins, pin shape to the nearest slice side: {summary}"
    return not problems, (("; ".join(problems) + "; ") if problems else "") + msg


def spine_lines(s, net):
    """{x: [(bottom, top), ...]} of the met2 along each x where the net has a met2 text."""
    m2 = s.L["met2"]
    xs = sorted({x for lyr in (m2["label"], m2["pin"]) for _, x, _ in s.texts(lyr, {net})})
    out = {}
    for x in xs:
        seg = (s.r["met2"] & db.Region(db.Box(x - 1, -10**9, x + 1, 10**9))).merged()
        out[x] = sorted((p.bbox().bottom, p.bbox().top) for p in seg.each())
    return out


def check_spines(s, rows, bits, spines):
    if not bits:
        return False, "no bit rows"
    lo, hi = rows[min(bits.values())][0], rows[max(bits.values())][1]
    need = (lo + s.keep, hi - s.keep)
    problems, found = [], []
    for net in dict.fromkeys(spines):
        want = spines.count(net)
        lines = spine_lines(s, net)
        ok = [(x, seg) for x, segs in lines.items() for seg in segs if seg[0] <= need[0] and seg[1] >= need[1]]
        best = {x: max(segs, key=lambda g: g[1] - g[0]) for x, segs in lines.items() if segs}
        found.append(f"{net} " + ", ".join(f"x {um(x)} y {um(a)}-{um(b)}" for x, (a, b) in sorted(best.items())))
        if len(ok) < want:
            problems.append(f"{net}: {len(ok)} of {want} met2 line(s) reach y {um(need[0])} to {um(need[1])}")
    msg = f"bits span y {um(lo)}-{um(hi)}, a spine must run {um(need[0])}-{um(need[1])} (m2.2/2 = {s.keep} nm inside): " + "; ".join(found)
    return not problems, (("; ".join(problems) + "; ") if problems else "") + msg


def horizontal_edges(reg, y0, y1):
    """{y: covered x-intervals} of the horizontal edges of reg strictly between y0 and y1."""
    out = {}
    for e in reg.edges().each():
        if e.dy() == 0 and y0 < e.y1 < y1:
            out.setdefault(e.y1, db.Region())
            out[e.y1].insert(db.Box(min(e.x1, e.x2), e.y1, max(e.x1, e.x2), e.y1 + 1))
    return out


def check_wells(s, rows, bits):
    tapimp = s.r["nsdm"].interacting(s.r["tap"]) + s.r["psdm"].interacting(s.r["tap"])
    tap_edges = {e.y1 for e in tapimp.edges().each() if e.dy() == 0}
    problems, seen = [], {}
    full = db.Region(db.Box(s.x0, 0, s.x1, 1))
    for k, (a, b) in enumerate(rows):
        m = a + MID
        who = row_name(k, bits)
        for layer in ("nwell", "nsdm", "psdm"):
            edges = horizontal_edges(s.r[layer], a, b)
            off = sorted(y - a for y in edges if y != m and (layer == "nwell" or y not in tap_edges))
            taps = sorted(y - a for y in edges if y != m and layer != "nwell" and y in tap_edges)
            seen.setdefault(layer, set()).update(y - a for y in edges)
            if off:
                problems.append(f"{who}: {layer} edge(s) at {off} nm above its bottom, mid-line {MID}")
            at_m = edges.get(m, db.Region()).merged()
            if at_m.is_empty() or not (full.moved(0, m) - at_m).is_empty():
                problems.append(f"{who}: {layer} edge on the mid-line covers {um(at_m.area())} um of {um(s.width)} um")
            seen.setdefault(layer + " tap", set()).update(taps)
    summ = "; ".join(f"{k} edges at {sorted(seen[k])} nm" for k in ("nwell", "nsdm", "psdm"))
    msg = (f"{len(rows)} rows, mid-line {MID} nm above each bottom; inside rows {summ} (the n/p boundary on the mid-line; "
           f"the others are the tap bands' implants, {sorted(seen.get('nsdm tap', set()) | seen.get('psdm tap', set()))} nm)")
    return not problems, (("; ".join(problems) + "; ") if problems else "") + msg


def check_taps(s, rows, bits):
    problems, kinds = [], {}
    for k, (a, b) in enumerate(rows):
        pieces = (s.r["tap"] & db.Region(db.Box(s.x0 - 10**6, a, s.x1 + 10**6, b))).merged()
        sub = well = other = 0
        for p in pieces.each():
            pr = db.Region(p)
            if (pr - s.r["psdm"]).is_empty() and (pr & s.r["nwell"]).is_empty():
                sub += 1
            elif (pr - s.r["nsdm"]).is_empty() and (pr - s.r["nwell"]).is_empty():
                well += 1
            else:
                other += 1
        kinds[(sub, well, other)] = kinds.get((sub, well, other), 0) + 1
        if (sub, well, other) != (1, 1, 0):
            problems.append(f"{row_name(k, bits)}: {sub} substrate, {well} well, {other} other tap(s)")
    summ = ", ".join(f"{n} rows with {s_} substrate + {w} well + {o} other" for (s_, w, o), n in sorted(kinds.items()))
    bands = s.full_width_bands(s.r["tap"], s.r["tap"].bbox().bottom - 1, s.r["tap"].bbox().top + 1) if not s.r["tap"].is_empty() else []
    hs = sorted({b - a for a, b in bands})
    msg = (f"{summ}; the taps are {len(bands)} full-width bands ({hs} nm) on the row edges, each shared by its two rows "
           f"(a row counts its half)")
    return not problems, (("; ".join(problems) + "; ") if problems else "") + msg


# ---------------------------------------------------------------- planted faults

def _put(s, lyr, reg):
    """Replaces the polygons of a layer (texts kept)."""
    li = s.ly.find_layer(*lyr)
    shapes = s.top.shapes(li)
    texts = [sh.text for sh in shapes.each() if sh.is_text()]
    shapes.clear()
    shapes.insert(reg)
    for t in texts:
        shapes.insert(t)


def _band(s, y0, y1):
    return db.Region(db.Box(s.x0 - 10**6, y0, s.x1 + 10**6, y1))


def _stretch(s, cut, dy):
    """Every shape above y = cut moves by dy; shapes across the cut stretch (dy > 0) or lose [cut, cut - dy]."""
    for li in s.ly.layer_indexes():
        shapes = s.top.shapes(li)
        reg = db.Region(shapes)
        texts = [sh.text for sh in shapes.each() if sh.is_text()]
        below, above = reg & _band(s, -10**9, cut), reg & _band(s, max(cut, cut - dy), 10**9)
        new = below + above.moved(0, dy)
        if dy > 0:
            cross = reg & _band(s, cut, cut + 1)
            new += db.Region([db.Box(p.bbox().left, cut, p.bbox().right, cut + dy) for p in cross.each()])
        shapes.clear()
        shapes.insert(new.merged())
        for t in texts:
            shapes.insert(t.moved(0, dy) if t.y > cut else t)


def plant(s, fault, spines):
    if fault not in PLANTS:
        raise BadInput(f"unknown fault {fault} (one of {', '.join(PLANTS)})")
    rows = s.rows()
    bits, _ = s.bit_rows(rows)
    missing = [i for i in range(PLANT_BITS) if i not in bits]
    if missing:
        raise BadInput(f"--plant {fault}: the faults are planted in bits 0-{PLANT_BITS - 1}; {s.top.name} has "
                       f"{'bits ' + ', '.join(map(str, sorted(bits))) if bits else 'no bit rows'}")
    row = lambda i: rows[bits[i]]
    m1, m1_pin, li, m2 = s.L["met1"]["gds"], s.L["met1"]["pin"], s.L["li1"], s.L["met2"]
    if fault.startswith("rail-"):
        # the rail between bits 3 and 4: top edge 10 nm down or up, the whole rail 5 nm up, or 10 nm short of the right side
        y = row(4)[0]
        top_edge = db.Region(db.Box(s.x0, y + RAIL // 2 - 10, s.x1, y + RAIL // 2))
        reg, what = {
            "rail-narrow": (s.r["met1"] - top_edge, "narrowed by 10 nm (top edge down)"),
            "rail-wide": (s.r["met1"] + top_edge.moved(0, 10), "widened by 10 nm (top edge up)"),
            "rail-shift": (s.r["met1"] - db.Region(db.Box(s.x0, y - RAIL // 2, s.x1, y - RAIL // 2 + 5))
                           + db.Region(db.Box(s.x0, y + RAIL // 2, s.x1, y + RAIL // 2 + 5)), "shifted up 5 nm"),
            "rail-short": (s.r["met1"] - db.Region(db.Box(s.x1 - 10, y - RAIL // 2, s.x1, y + RAIL // 2)), "stopped 10 nm short of the right side"),
        }[fault]
        _put(s, m1, reg.merged())
        what = f"rail at y {um(y)} (bits 3/4) {what}"
    elif fault == "pin-layer":
        # D3's pin shape and text on the met1 pin layer instead of li1's
        src = s.top.shapes(s.ly.find_layer(*li["pin"]))
        dst = s.top.shapes(s.ly.layer(*m1_pin))
        box = next(h for n, _, h in data_pins(s, spines) if n == "D3").bbox()
        for sh in list(src.each()):
            if (sh.is_text() and sh.text_string == "D3") or (not sh.is_text() and sh.bbox() == box):
                dst.insert(sh)
                src.erase(sh)
        what = "data pin D3 on the met1 pin layer instead of li1's"
    elif fault in ("pin-left", "pin-right"):
        # D3 10 nm further from the left side, or PAR 10 nm further from the right side (pin, text and li1 strip)
        pins = {n: h for n, layer, h in data_pins(s, spines)}
        name = "D3" if fault == "pin-left" else "PAR"
        if name not in pins:
            raise BadInput(f"no pin {name} to move")
        dx = 10 if fault == "pin-left" else -10
        box = pins[name].bbox()
        strip = s.r["li1"].interacting(db.Region(box))
        _put(s, li["gds"], s.r["li1"] - strip + strip.moved(dx, 0))
        shapes = s.top.shapes(s.ly.find_layer(*li["pin"]))
        for sh in list(shapes.each()):
            if sh.is_text() and sh.text_string == name:
                sh.text = sh.text.moved(dx, 0)
            elif not sh.is_text() and sh.bbox() == box:
                sh.box = box.moved(dx, 0)
        what = f"data pin {name} moved 10 nm off the {'left' if dx > 0 else 'right'} side"
    elif fault in ("spine-top", "spine-bottom"):
        # the sleep spine's met2 column cut at the last bit's bottom edge, or its lowest 75 nm removed
        net = spines[-1]
        x = next(iter(spine_lines(s, net)))
        w = (s.r["met2"] & db.Region(db.Box(x - 10**4, row(0)[0] + PITCH // 2, x + 10**4, row(0)[0] + PITCH // 2 + 1))).merged()
        col = w.interacting(db.Region(db.Box(x, row(0)[0] + PITCH // 2, x + 1, row(0)[0] + PITCH // 2 + 1))).bbox()
        last = row(max(bits))[0]
        cut = db.Box(col.left, last, col.right, 10**9) if fault == "spine-top" else db.Box(col.left, -10**9, col.right, row(0)[0] + s.keep + 5)
        _put(s, m2["gds"], s.r["met2"] - db.Region(cut))
        what = (f"{net} spine cut at bit {max(bits)}'s bottom edge (y {um(last)})" if fault == "spine-top"
                else f"{net} spine's bottom end {s.keep + 5} nm above the bottom edge")
    elif fault == "nwell":
        a, _ = row(3)
        m = a + MID
        # shrunk 5 nm into the pMOS half (the implant fault below grows into the nMOS half)
        up = not (s.r["nwell"] & db.Region(db.Box(s.x0, m, s.x0 + 1, m + 1))).is_empty()
        _put(s, s.L["nwell"]["gds"], (s.r["nwell"] - (_band(s, m, m + 5) if up else _band(s, m - 5, m))).merged())
        what = f"bit 3's nwell edge moved 5 nm off its mid-line (y {um(m)}) into the pMOS half"
    elif fault == "implant":
        a, _ = row(5)
        m = a + MID
        up = not (s.r["psdm"] & db.Region(db.Box(s.x0, m, s.x0 + 1, m + 1))).is_empty()
        grow = (_band(s, m - 5, m) if up else _band(s, m, m + 5)) & db.Region(s.r["psdm"].bbox())
        _put(s, s.L["psdm"]["gds"], (s.r["psdm"] + grow).merged())
        what = f"bit 5's psdm edge moved 5 nm off its mid-line (y {um(m)}) into the nMOS half"
    elif fault in ("tap-extra", "tap-missing"):
        a, b = row(2) if fault == "tap-extra" else row(6)
        pieces = (s.r["tap"] & _band(s, a, b)).merged()
        nw = s.r["nwell"]
        sub = [p.bbox() for p in pieces.each() if (db.Region(p) & nw).is_empty()]
        well = [p.bbox() for p in pieces.each() if not (db.Region(p) & nw).is_empty()]
        if fault == "tap-extra":
            # a second substrate tap 40 nm inside the row from its substrate tap, in its own psdm
            t = sub[0]
            y = t.top + 40 if t.bottom == a else t.bottom - 110
            box = db.Box(s.x0 + 1000, y, s.x0 + 1300, y + 70)
            _put(s, s.L["tap"]["gds"], s.r["tap"] + db.Region(box))
            _put(s, s.L["psdm"]["gds"], (s.r["psdm"] + db.Region(box)).merged())
            what = "a second substrate tap (0.30 x 0.07 um, in psdm, outside nwell) added to bit 2"
        else:
            _put(s, s.L["tap"]["gds"], s.r["tap"] - db.Region(well[0]))
            what = "bit 6's well tap (its half of the shared band) removed"
    elif fault in ("row-taller", "row-shorter"):
        # the cut runs above the mid-line (its nwell and implant edges stay put) and off the 5 nm grid (no edge on it)
        a, _ = row(5)
        dy = 10 if fault == "row-taller" else -10
        _stretch(s, a + 4002, dy)
        what = f"bit 5's row {abs(dy)} nm {'taller' if dy > 0 else 'shorter'} (everything above y {um(a + 4002)} moved {dy:+d} nm)"
    return what


# planted faults: the item each must fail, and what it is (tests name their gates by it); they are planted in
# bits 0 to PLANT_BITS - 1
PLANT_BITS = 7
PLANTS = {
    "row-taller": (1, "bit 5's row 10 nm taller"),
    "row-shorter": (1, "bit 5's row 10 nm shorter"),
    "rail-narrow": (2, "the met1 rail between bits 3 and 4 narrowed by 10 nm"),
    "rail-wide": (2, "the met1 rail between bits 3 and 4 widened by 10 nm"),
    "rail-shift": (2, "the met1 rail between bits 3 and 4 shifted by 5 nm"),
    "rail-short": (2, "the met1 rail between bits 3 and 4 stopped 10 nm short of the slice side"),
    "pin-left": (3, "data pin D3 moved 10 nm off the left edge"),
    "pin-right": (3, "data pin PAR moved 10 nm off the right edge"),
    "pin-layer": (3, "data pin D3 on met1 instead of li1"),
    "spine-top": (4, "the sleep spine shortened so it misses the last bit"),
    "spine-bottom": (4, "the sleep spine's bottom end 5 nm further in than m2.2 / 2"),
    "nwell": (5, "bit 3's nwell edge moved 5 nm off its mid-line"),
    "implant": (5, "bit 5's psdm edge moved 5 nm off its mid-line"),
    "tap-extra": (6, "a second substrate tap added to bit 2"),
    "tap-missing": (6, "bit 6's well tap removed"),
}


def run(gds, cell, spines, fault=None, out=None):
    layers, m2_space = kit_table()
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001 - KLayout raises RuntimeError with its own text
        raise BadInput(f"{gds}: unreadable GDS ({str(e).splitlines()[0]})")
    top = ly.cell(cell)
    if top is None:
        raise BadInput(f"{gds}: no cell {cell}")
    top.flatten(-1, True)
    s = Slice(ly, top, layers, m2_space)
    lines = []
    if fault:
        lines.append(f"planted: {plant(s, fault, spines)}")
        if out:
            top.write(out)
        s = Slice(ly, top, layers, m2_space)
    rows = s.rows()
    bits, bit_bad = s.bit_rows(rows)
    items = [
        (1, "bit pitch", check_pitch(rows, bits, bit_bad)),
        (2, "met1 rails", check_rails(s)),
        (3, "data pins", check_pins(s, spines)),
        (4, "met2 spines", check_spines(s, rows, bits, spines) if rows else (False, "no rows")),
        (5, "nwell/implant edges", check_wells(s, rows, bits)),
        (6, "taps", check_taps(s, rows, bits)),
    ]
    ok = True
    for n, what, (good, msg) in items:
        ok &= good
        lines.append(f"{'PASS' if good else 'FAIL'} {n} {what}: {msg}")
    return ok, lines


def main(argv):
    spines, fault, out, pos = ["CLK", "CLKDB", "S"], None, None, []
    it = iter(argv)
    for a in it:
        if a in ("--spines", "--plant", "--out"):
            v = next(it, None)
            if v is None:
                print(f"ERROR: {a} needs a value", file=sys.stderr)
                return 2
            if a == "--spines":
                spines = v.split(",")
            elif a == "--plant":
                fault = v
            else:
                out = v
        else:
            pos.append(a)
    if len(pos) != 2:
        print("usage: " + __doc__.strip().split("usage: ")[1].splitlines()[0], file=sys.stderr)
        return 2
    try:
        ok, lines = run(pos[0], pos[1], spines, fault, out)
    except BadInput as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
