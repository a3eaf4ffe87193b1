#!/usr/bin/env python3
"""Connectivity of a cell's GDS (KLayout LayoutToNetlist, batch python) and the LEF-versus-GDS pin check.

Nets: source/drain diffusion (diff minus poly), tap, poly, li1, met1, met2, met3 joined through licon,
mcon, via and via2; every text on a label layer (li1/met1/met2 drawing-label and pin-label purposes) names
the net it sits on.

The pin check: every LEF pin rectangle (PIN .. PORT .. LAYER .. RECT) lies wholly on drawn metal of the same
layer in the GDS, and that metal's net carries a label with the pin's name and no label of another pin.

CLI:  python3 flow/pins.py FILE.lef FILE.gds [CELL...]      exit 0 all pins on their shapes, 1 a pin is not,
                                                            2 unreadable input (one line naming the file)
"""
import sys

import klayout.db as db

# kit layer numbers (sky130A): conductors and the cuts between them
CONDUCTORS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20),
              "met2": (69, 20), "met3": (70, 20)}
CUTS = {"licon1": ((66, 44), ("diff", "tap", "poly"), ("li1",)), "mcon": ((67, 44), ("li1",), ("met1",)),
        "via": ((68, 44), ("met1",), ("met2",)), "via2": ((69, 44), ("met2",), ("met3",))}
LABELS = {"li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)],
          "met3": [(70, 5), (70, 16)]}
PIN_LABELS = [(67, 16), (68, 16), (69, 16), (70, 16)]


class PinError(Exception):
    """Unreadable input: the message names the file (and line)."""


class Nets:
    """Connectivity of one top cell (flattened). probe(layer, x_nm, y_nm) -> net id or None;
    names[id] -> set of label texts on that net; ports -> {name} of the pin-purpose labels."""

    def __init__(self, gds, cell):
        ly = db.Layout()
        try:
            ly.read(gds)
        except RuntimeError as e:
            raise PinError(f"{gds}: not a readable GDS ({str(e).splitlines()[0]})")
        top = ly.cell(cell)
        if top is None:
            raise PinError(f"{gds}: no cell {cell}")
        self.dbu = ly.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        l2n.threads = 1

        def layer(ln, dt):
            return l2n.make_layer(ly.layer(ln, dt), f"{ln}/{dt}")

        reg = {k: layer(*v) for k, v in CONDUCTORS.items()}
        self.flat = {k: db.Region(db.RecursiveShapeIterator(ly, top, ly.layer(*v))).merged() for k, v in CONDUCTORS.items()}
        reg["diff"] = reg["diff"] - reg["poly"]   # source/drain islands; the channel splits them
        l2n.register(reg["diff"], "sd")
        for k in reg:
            l2n.connect(reg[k])
        for cut, (ld, lower, upper) in CUTS.items():
            c = layer(*ld)
            l2n.connect(c)
            for a in lower + upper:
                l2n.connect(c, reg[a])
        texts = []
        for cond, lds in LABELS.items():
            for ld in lds:
                it = db.RecursiveShapeIterator(ly, top, ly.layer(*ld))
                it.shape_flags = db.Shapes.STexts
                while not it.at_end():
                    s = it.shape()
                    p = it.trans() * s.text_pos
                    texts.append((cond, s.text_string, p.x, p.y, ld in PIN_LABELS))
                    it.next()
        l2n.extract_netlist()
        self.l2n, self.reg, self.top = l2n, reg, l2n.internal_top_cell()
        self.names, self.ports = {}, set()
        self.texts = texts
        for cond, name, x, y, is_pin in texts:
            n = self.probe(cond, x, y)
            if n is not None:
                self.names.setdefault(n, set()).add(name)
            if is_pin:
                self.ports.add(name)

    def probe(self, layer, x, y):
        net = self.l2n.probe_net(self.reg[layer], db.DPoint(x * self.dbu, y * self.dbu))
        return None if net is None else net.cluster_id

    def region(self, layer):
        return self.flat[layer]

    def net_region(self, net_id, layer):
        """The shapes of one net on one conductor layer (nm)."""
        circ = self.l2n.netlist().circuit_by_name(self.top.name) or next(self.l2n.netlist().each_circuit_top_down())
        for n in circ.each_net():
            if n.cluster_id == net_id:
                return self.l2n.shapes_of_net(n, self.reg[layer], True)
        return db.Region()


def read_lef(path):
    """{macro: {pin: [(layer, (x0, y0, x1, y1) in nm, line number)]}} from a LEF file."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise PinError(f"{path}: {e.strerror}")
    macros, macro, pin, layer, in_port = {}, None, None, None, False
    for n, raw in enumerate(lines, 1):
        t = raw.split("#")[0].split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = t[1]
            macros[macro] = {}
        elif t[0] == "PIN" and macro:
            pin = t[1]
            macros[macro][pin] = []
        elif t[0] == "PORT" and pin:
            in_port = True
        elif t[0] == "END" and len(t) == 1 and in_port:
            in_port = False
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "LAYER" and in_port:
            layer = t[1]
        elif t[0] == "RECT" and in_port:
            try:
                vals = [round(float(v) * 1000) for v in t[1:5]]
            except ValueError:
                raise PinError(f"{path}:{n}: RECT needs four numbers: {raw.strip()}")
            if len(vals) != 4 or layer is None:
                raise PinError(f"{path}:{n}: RECT needs a LAYER and four numbers: {raw.strip()}")
            macros[macro][pin].append((layer, tuple(vals), n))
    if not macros:
        raise PinError(f"{path}: no MACRO")
    return macros


def check_pins(lef, gds, cells=None):
    """Problems (list of str, empty = every LEF pin rectangle lies on same-layer metal of its own net)
    and the number of rectangles checked."""
    macros = read_lef(lef)
    probs, n = [], 0
    for cell in cells or list(macros):
        if cell not in macros:
            probs.append(f"{lef}: no MACRO {cell}")
            continue
        nets = Nets(gds, cell)
        for pin, rects in macros[cell].items():
            if not rects:
                probs.append(f"{lef}: {cell} pin {pin} has no PORT rectangle")
            if pin not in nets.ports:
                probs.append(f"{gds}: {cell} has no pin label {pin} (LEF {lef})")
            for layer, (x0, y0, x1, y1), line in rects:
                n += 1
                where = f"{lef}:{line}: {cell} pin {pin} {layer} ({x0} {y0} {x1} {y1}) nm"
                if layer not in LABELS:
                    probs.append(f"{where}: layer {layer} is not a routing layer")
                    continue
                box = db.Region(db.Box(x0, y0, x1, y1))
                off = box - nets.region(layer)
                if not off.is_empty():
                    probs.append(f"{where}: {off.area()} nm2 not on drawn {layer}")
                    continue
                net = nets.probe(layer, (x0 + x1) // 2, (y0 + y1) // 2)
                names = nets.names.get(net, set())
                others = sorted((names & nets.ports) - {pin})
                if pin not in names:
                    probs.append(f"{where}: on a net labelled {sorted(names) or 'nothing'}, not {pin}")
                elif others:
                    probs.append(f"{where}: its net also carries pin label(s) {others}")
    return probs, n


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    try:
        probs, n = check_pins(argv[0], argv[1], argv[2:] or None)
    except PinError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    for p in probs:
        print(f"FAIL {p}")
    print(f"{n} pin rectangles checked, {len(probs)} problems")
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
