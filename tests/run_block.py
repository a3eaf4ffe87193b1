#!/usr/bin/env python3
"""A real block in orslice cells, signed off (issue 8): tests/cases/block.v placed and routed by OpenROAD
(flow/openroad/block.tcl: site unithddbl, our tap and fill cells, met1/met4 power grid, clock routed
as a signal), OpenSTA on our Liberty (tt, ss) with the SPEF OpenROAD wrote, the routed DEF merged with our
cell GDS by Magic, Magic DRC (full) and the KLayout deck on the merged GDS, and netgen LVS of the
extracted block against the block netlist expanded with our hand-written CDLs. Writes reports/block.md.
Routed results stay under build/block/.

The timing sign-off is flow/block_signoff.py at each corner (issue 28): OpenSTA's design-rule checks (max slew,
max capacitance, and max fanout where the Liberty or the constraints set it), read section by section by
flow/sta_checks.py, and the worst setup and hold slack; any pin past any limit, a negative slack or a report that
does not read fails the corner's gate, and each kind's count is a gate of its own. The parser is checked first on
tests/cases/sta_check_types.txt, real reports (the routed block at tt; the small tests/cases/sta_check_types.v with
every limit just met and just missed), captured by `python3 tests/run_block.py --capture-check-types` (needs a
routed block in build/block/pnr). The sign-off itself is then run live on small designs before the block: the
c-flopload case (tests/fixtures/c-flopload, a flop Q loaded past its max_capacitance) must fail at tt and at ss,
each on its own; sta_check_types.v just inside and one printed digit past each limit read from each corner's
Liberty must pass and fail; the sign-off over both corners fails when one corner fails.

The block's cells come from CELLS: a cell joins the block by an entry there and its instances in
tests/cases/block.v. Cells are reused from build/<cell>/ when that build is newer than the orslice
binary and the schematic (as `make test`'s cells stage leaves them), else rebuilt into build/block/cells."""
import collections
import math
import os
import re
import shutil
import sys
import time
from decimal import Decimal

from checks import readme_figure, REPO, finish, orslice, record, step, target
from atomic import write_atomic  # flow/atomic.py (checks puts flow/ on the path)
import block_signoff
import guards
import signoff
import sta_checks
import timing_spec

sys.path.insert(0, os.path.join(REPO, "sim"))
from bench import subckt_ports  # noqa: E402
from run_slice import CL as SLICE_LOAD  # noqa: E402  (F, the load on each slice output in its simulation)
import liberty  # noqa: E402

OUT = os.path.join(REPO, "build", "block")
TOP = "block"
VERILOG = os.path.join(REPO, "tests", "cases", "block.v")
CHECK_TYPES_CASES = os.path.join(REPO, "tests", "cases", "sta_check_types.txt")
CHECK_TYPES_V = os.path.join(REPO, "tests", "cases", "sta_check_types.v")
# the live sign-off cases: sta_check_types.v's net of each kind (the input transition on d into b0/A, the load on q0
# from r0/Q, the fanout of n from b0/X), and c-flopload (tests/fixtures/README.md)
CHECK_TYPES_NETS = {"max_slew": "d", "max_capacitance": "q0", "max_fanout": "n"}
FLOPLOAD = os.path.join(REPO, "tests", "fixtures", "c-flopload", "flopload.v")
# the Liberty the issue timed it with (flop Q max_capacitance 3 fF), cut to its two cells (tests/fixtures/README.md)
FLOPLOAD_LIB = os.path.join(REPO, "tests", "fixtures", "c-flopload", "orslice__{corner}.lib")
CASES_WD = os.path.join(OUT, "signoff_cases")
# sta_check_types.v's two cases: input transition on d (into b0/A, limit 1.5 ns), load on q0 (r0/Q, limit 3 fF),
# max fanout of the design (b0/X drives 2): every limit just met, every limit just missed.
CHECK_TYPES_LIMITS = {"limits_met": (1.49, 0.0029, 2), "limits_missed": (1.51, 0.0031, 1)}
# what limits_missed must name, one pin of each kind
CHECK_TYPES_MISSED = {"max_slew": "b0/A 1.5100 ns > 1.5000 ns", "max_capacitance": "r0/Q 3.1 fF > 3.0 fF",
                      "max_fanout": "b0/X fanout 2 > 1"}
# Cells of the block: name -> (schematic file, subckt) in schematics/. MACROS are placed by block.tcl
# at fixed spots (MACRO_SPOTS, in rows from the core's lower left), everything else by global placement.
CELLS = {
    "cpsff": ("cpsff", "cpsff"),
    "xor2": ("xor2", "xor2"),
    "xnor2": ("xnor2", "xnor2"),
    "xor3": ("xor3", "xor3"),
    "eq4": ("eq4", "eq4"),
    "cdff": ("cdff", "cdff"),
    "cdmff": ("cdmff", "cdmff"),
    "mt_cpsff_hdr": ("mt_cpsff_hdr", "mt_cpsff_hdr"),
    "mt_cpsff": ("mt_cpsff", "mt_cpsff"),
    "cpsff_svl2": ("cpsff_svl2", "cpsff_svl2"),
    "chgdet": ("chgdet", "chgdet"),
    "pulsegen": ("pulsegen", "pulsegen"),
    "cpsff_sh": ("pulsegen", "cpsff_sh"),
    "cdmff_sh": ("cdmff", "cdmff_sh"),
    "cdff_sh": ("cdff", "cdff_sh"),
    "slice8": ("slice8", "slice8"),
    # hold buffers on the input branches into flop D pins (block.v, end of the module)
    "buf_2": ("buf_2", "buf_2"),
}
MACROS = {"slice8"}
# The slice in the core's upper right corner, on an even row (unmirrored, so its rails meet the rows'
# rails: the row segments left of it end on its left edge, where every one of its rails starts); the
# row cells cluster in the rest of the core.
MACRO_SPOTS = {"slice": ("right", "top")}
FILLERS = ["orslice_fill_8", "orslice_fill_4", "orslice_fill_2", "orslice_fill_1"]
PHYS_ARRAY = "orslice_fill_8_array2x2"   # widest fill between taps, 2 x 2 mirrored (orslice build phys)
# Cells the sign-off may leave unlinked (no Liberty: untimed, no limits on their pins); any other cell without
# Liberty stops the sign-off. The slice has none yet (its figure: "every cell of the block has Liberty").
BLACK_BOXES = {f"orslice_{m}" for m in MACROS}
SITE_UM = 0.46
UTILISATION = 0.5       # placed row-cell area / core area (a macro counts at its own area)
MARGIN_UM = 5.52        # die edge to core (block.tcl)


def binary():
    return os.environ.get("ORSLICE", os.path.join(REPO, "target", "debug", "orslice"))


def cell_views(name):
    """(gds, lef) of one cell: the cells stage's build if it is current, else a fresh build."""
    cell = f"orslice_{name}"
    src = [binary()] + cdl_files(name)
    newest_src = max(os.path.getmtime(p) for p in src)
    for base in (os.path.join(REPO, "build"), os.path.join(OUT, "cells")):
        d = os.path.join(base, name)
        files = [os.path.join(d, f"{cell}.{e}") for e in ("gds", "lef")]
        if all(os.path.isfile(f) and os.path.getmtime(f) > newest_src for f in files):
            return files[0], files[1], f"reused {os.path.relpath(d, REPO)}"
    t0 = time.monotonic()
    orslice("build", name, "--out", os.path.join(OUT, "cells"))
    d = os.path.join(OUT, "cells", name)
    return os.path.join(d, f"{cell}.gds"), os.path.join(d, f"{cell}.lef"), f"built in {time.monotonic() - t0:.0f} s"


def macro_text(lef, macro):
    m = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", open(lef).read(), re.S | re.M)
    if not m:
        raise RuntimeError(f"{lef}: no MACRO {macro}")
    return m.group(0)


def merged_lef(phys_lef, cell_lefs, path):
    """One LEF: the tap and fill macros, then each cell's own macro (each cell LEF repeats the tap)."""
    text = open(phys_lef).read()
    text = text[: text.rindex("END LIBRARY")]
    for name, lef in cell_lefs.items():
        text += macro_text(lef, f"orslice_{name}")
    with open(path, "w") as f:
        f.write(text + "END LIBRARY\n")


# ---- the block netlist, read from our structural Verilog (one module, named connections)
def read_verilog(path):
    """Returns (module, ports in order, {port: dir}, [(master, inst, {pin: net})]), buses bit-blasted."""
    text = re.sub(r"//[^\n]*", "", open(path).read())
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise RuntimeError(f"{path}: no module")
    name, header, body = m.group(1), [p.strip() for p in m.group(2).split(",")], m.group(3)
    width, dirs = {}, {}
    for kind, rng, names in re.findall(r"\b(input|output|wire)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body):
        bits = None
        if rng:
            hi, lo = map(int, re.findall(r"\d+", rng))
            bits = list(range(min(hi, lo), max(hi, lo) + 1))
        for n in (x.strip() for x in names.split(",")):
            width[n] = bits
            if kind != "wire":
                dirs[n] = kind
    ports = []
    for p in header:
        ports += [p] if width.get(p) is None else [f"{p}[{b}]" for b in width[p]]
    insts = []
    for master, inst, conns in re.findall(r"\b(orslice_\w+)\s+(\w+)\s*\((.*?)\)\s*;", body, re.S):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)", conns))
        insts.append((master, inst, pins))
    return name, ports, dirs, insts


def cdl_files(name):
    """The schematic file of a block cell and every file it includes, includes first (each once)."""
    out = []

    def visit(path):
        for inc in re.findall(r"^\.include\s+(\S+)", open(path).read(), re.M | re.I):
            p = os.path.join(os.path.dirname(path), inc)
            if p not in out:
                visit(p)
        if path not in out:
            out.append(path)
    visit(os.path.join(REPO, "schematics", f"{CELLS[name][0]}.cdl"))
    return out


def block_spice(path, cells, swap_d=False):
    """The block as a SPICE top subckt (with supplies) after our CDLs, every subckt renamed orslice_<name>
    (as the layout names its cells) and each defined once; .include lines inlined.
    swap_d: a planted fault, the D nets of the first two flops exchanged."""
    top, ports, _, insts = read_verilog(VERILOG)
    if swap_d:
        flops = [pins for m, _, pins in insts if "D" in pins][:2]
        flops[0]["D"], flops[1]["D"] = flops[1]["D"], flops[0]["D"]
    out = ["* block netlist: tests/cases/block.v expanded with schematics/*.cdl (hand-written)"]
    files = []
    for name in cells:
        files += [f for f in cdl_files(name) if f not in files]
    defined = set()
    sub_re = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.M | re.S | re.I)
    for f in files:
        for m in sub_re.finditer(open(f).read()):
            if m.group(1) in defined:
                continue
            defined.add(m.group(1))
            out.append(m.group(0))
    # every subckt and every instance of one gets the layout's prefix
    text = "\n".join(out)
    for sub in sorted(defined, key=len, reverse=True):
        text = re.sub(rf"^(\.subckt\s+){sub}\b", rf"\1orslice_{sub}", text, flags=re.M | re.I)
        text = re.sub(rf"^(X\S+\s.*\s){sub}(\s*)$", rf"\1orslice_{sub}\2", text, flags=re.M | re.I)
    pin_order = {f"orslice_{n}": subckt_ports(cdl_files(n)[-1], CELLS[n][1]) for n in cells}
    lines = [text, f".subckt {top} {' '.join(ports)} VPWR VGND"]
    for master, inst, pins in insts:
        nets = [p if p in ("VPWR", "VGND") else pins.get(p, f"{inst}_{p}_open") for p in pin_order[master]]
        lines.append(f"X{inst} {' '.join(nets)} {master}")
    lines.append(".ends")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def floorplan(lef, insts):
    """(die side, tap column distance) in um from the cells' LEF sizes: the core holds the cells at
    UTILISATION, a macro at its own area (it is dense already); tap columns leave the widest row cell and
    two sites between them (at least 40 sites)."""
    size = {m: (float(w), float(h)) for m, w, h in re.findall(r"^MACRO (\S+)\n.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", open(lef).read(), re.S | re.M)}
    is_macro = lambda m: m[len("orslice_"):] in MACROS
    area = sum(size[m][0] * size[m][1] / (1 if is_macro(m) else UTILISATION) for m, _, _ in insts)
    widest = max(size[m][0] for m, _, _ in insts if not is_macro(m))
    sites = max(40, math.ceil(widest / SITE_UM) + 3)
    die = max(70, math.ceil(math.sqrt(area) + 2 * MARGIN_UM))
    return die, round(sites * SITE_UM, 2)


# ---- tools
def openroad(lef, libs, wd, die, tap_dist):
    """OpenROAD's place and route (flow/openroad/block.tcl) under the spec's SDC (no derates: a placement has no
    corner), extracting each RC corner the spec pairs with a Liberty corner."""
    spec = block_signoff.spec()
    sdc = os.path.join(wd, "spec.sdc")
    write_atomic(sdc, timing_spec.sdc(spec.constraints) + "\n")
    rcs = {cn.rc: cn.rules for cn in spec.corners.values()}
    for rc, rules in rcs.items():
        if not os.path.isfile(rules):
            raise block_signoff.InputError(f"{os.path.relpath(spec.path, REPO)}:1: RC corner {rc}: no rule file {rules}")
    env = {"LEFS": lef, "LIB": libs, "NETLIST": VERILOG, "TOP": TOP, "OUT": wd, "DIE": str(die),
           "TAP_DIST": str(tap_dist), "FILLERS": " ".join(FILLERS), "SDC": sdc,
           "RC_CORNERS": " ".join(f"{rc} {rules}" for rc, rules in rcs.items()),
           "MACROS": " ".join(f"{inst} {c} {r}" for inst, (c, r) in MACRO_SPOTS.items())}
    rc, out = signoff._run([signoff._tool("openroad"), "-no_init", "-exit", os.path.join(REPO, "flow", "openroad", "block.tcl")],
                           wd, "openroad", env=env, log=os.path.join(wd, "openroad.log"), what="openroad block")
    return rc, out


def cells_without_liberty(liberty_text, cells):
    return [n for n in cells if not re.search(rf'cell\s*\(\s*"?orslice_{n}"?\s*\)', liberty_text)]


# ---- the design-rule check parser (flow/sta_checks.py) and its cases
def capture_check_types():
    """Writes tests/cases/sta_check_types.txt from OpenSTA runs: the routed block at tt (build/block/pnr)
    and sta_check_types.v in each of CHECK_TYPES_LIMITS (tt Liberty)."""
    wd = os.path.join(OUT, "check_types")
    spef = corner_spefs(os.path.join(OUT, "pnr"))["tt"]
    if not os.path.isfile(spef):
        sys.exit(f"{os.path.relpath(spef, REPO)}: missing: route the block first (python3 tests/run_block.py)")
    os.makedirs(wd, exist_ok=True)
    lib = block_signoff.liberty("tt")
    try:
        block_out, _, _ = block_signoff.run_sta(VERILOG, TOP, "tt", spef, workdir=wd, case="block_tt", black_boxes=BLACK_BOXES)
    except (block_signoff.InputError, signoff.SignoffError) as e:
        sys.exit(f"ERROR: {e}")
    tcl = os.path.join(wd, "sta_check_types.tcl")
    lines = [f"read_liberty {lib}", f"read_verilog {CHECK_TYPES_V}", "link_design sta_check_types",
             "create_clock -name clk -period 5 [get_ports clk]", "set_input_transition 0.1 [all_inputs]",
             "set_load 0.001 [all_outputs]"]
    for case, (slew, load, fanout) in CHECK_TYPES_LIMITS.items():
        lines += [f"set_input_transition {slew} [get_ports d]", f"set_load {load} [get_ports q0]",
                  f"set_max_fanout {fanout} [current_design]", sta_checks.check_types_tcl(case)]
    with open(tcl, "w") as f:
        f.write("if {[catch {\n" + "\n".join(lines) + '\n} err]} { puts "STA_SCRIPT_ERROR: $err"; exit 2 }\nexit\n')
    _, small_out = signoff._run([signoff._tool("sta"), "-no_init", "-no_splash", "-exit", tcl], wd, "openroad",
                                log=os.path.join(wd, "sta_check_types.log"), what="sta check types")
    version = guards.capture([signoff._tool("sta"), "-version"], "openroad").stdout.strip()
    text = ["# OpenSTA report_check_types listings (flow/sta_checks.py check_types_tcl), read by tests/run_block.py.",
            f"# Captured by `python3 tests/run_block.py --capture-check-types` with OpenSTA {version}, tt Liberty:",
            "#   block_tt: the routed block (tests/cases/block.v with the SPEF of build/block/pnr), as the block stage runs it;",
            "#   limits_met / limits_missed: tests/cases/sta_check_types.v with every limit just met / just missed",
            f"#   (run_block.py CHECK_TYPES_LIMITS: {CHECK_TYPES_LIMITS})."]
    for case, out in [("block_tt", block_out)] + [(c, small_out) for c in CHECK_TYPES_LIMITS]:
        m = re.search(rf"^CHECK_TYPES_BEGIN {case} .*?^CHECK_TYPES_END {case} [^\n]*\n", out, re.S | re.M)
        if not m:
            sys.exit(f"{os.path.relpath(tcl if case != 'block_tt' else wd, REPO)}: OpenSTA printed no report {case} (log in {os.path.relpath(wd, REPO)})")
        text.append(m.group(0).rstrip("\n"))
    write_atomic(CHECK_TYPES_CASES, "\n".join(text) + "\n")
    print(f"wrote {os.path.relpath(CHECK_TYPES_CASES, REPO)}")


def check_parser():
    """The parser on the committed reports: both sides of every limit, and each way a report can be unreadable."""
    where = os.path.relpath(CHECK_TYPES_CASES, REPO)
    text = open(CHECK_TYPES_CASES).read()
    parse = lambda t, case, required=sta_checks.KINDS[:2]: sta_checks.parse(t, case, required, where)
    try:
        p = parse(text, "block_tt")
        ok = all(len(p[k]["violations"]) == p[k]["sta_count"] for k in p) and set(p) == set(sta_checks.KINDS[:2])
        detail = "; ".join(f"{k} {len(p[k]['violations'])} VIOLATED of {len(p[k]['rows'])} rows (OpenSTA {p[k]['sta_count']}), "
                           f"worst {sta_checks.fmt(k, sta_checks.worst(p[k]['rows']))}" for k in p)
    except sta_checks.CheckTypesError as e:
        ok, detail = False, str(e)
    record(ok, "sta check types: block report (tt) read by section, VIOLATED rows = OpenSTA's counts", detail)
    sides = {}
    for case in CHECK_TYPES_LIMITS:
        try:
            sides[case] = {kind: (ok, m) for kind, ok, _, m in sta_checks.per_kind(case, parse(text, case, sta_checks.KINDS))}
        except sta_checks.CheckTypesError as e:
            sides[case] = str(e)
    slew, load, fanout = CHECK_TYPES_LIMITS["limits_met"]
    met_case = {"max_slew": f"{slew} ns into b0/A", "max_capacitance": f"{load * 1000:g} fF on r0/Q", "max_fanout": f"b0/X fanout 2, limit {fanout}"}
    for kind in sta_checks.KINDS:
        got = sides["limits_met"]
        r = got if isinstance(got, str) else got.get(kind, (False, "no section"))
        record(not isinstance(r, str) and r[0], f"sta check types: {kind} just met ({met_case[kind]}) -> no violation", r if isinstance(r, str) else r[1])
        got = sides["limits_missed"]
        r = got if isinstance(got, str) else got.get(kind, (True, "no section"))
        record(not isinstance(r, str) and not r[0] and r[1].startswith(f"count 1, worst {CHECK_TYPES_MISSED[kind]}"),
               f"sta check types: {kind} just missed -> one violation, {CHECK_TYPES_MISSED[kind]}", r if isinstance(r, str) else r[1])
    # each fault planted in the first report of the file (block_tt), so errors name the file's own lines
    first_row = re.search(r"^max slew\n\n.*\n-+\n(.*)\n", text, re.M).group(1)
    broken = [
        ("a row that does not parse -> error naming its line", text.replace(first_row, first_row.replace("(", "(("), 1),
         sta_checks.KINDS[:2], rf"^{re.escape(where)}:{text[: text.index(first_row)].count(chr(10)) + 1}: max_slew: row does not parse"),
        ("no max slew section -> error", re.sub(r"^max slew\n.*?(?=^max capacitance$)", "", text, count=1, flags=re.S | re.M), sta_checks.KINDS[:2], r"no max slew section"),
        ("report cut short (no CHECK_TYPES_END) -> error", re.sub(r"^CHECK_TYPES_END block_tt .*\n", "", text, flags=re.M), sta_checks.KINDS[:2], r"cut short"),
        ("unknown capacitance unit -> error", text.replace(" capacitance 1pF\n", " capacitance 1xF\n", 1), sta_checks.KINDS[:2], r"unknown capacitance unit"),
        ("a VIOLATED row missing (OpenSTA counts one more) -> error", re.sub(r"^\S+[ \t].*\(VIOLATED\)\n", "", text, count=1, flags=re.M), sta_checks.KINDS[:2], r"max_slew of block_tt: 18 rows VIOLATED, OpenSTA counts 19"),
        ("Liberty sets max_fanout, no max fanout section -> error", text, sta_checks.KINDS, r"no max fanout section"),
        ("listing cut at max_count -> error", re.sub(r"max_count \d+", "max_count 2", text, count=1), sta_checks.KINDS[:2], r"listing cut"),
    ]
    for name, t, required, want in broken:
        try:
            parse(t, "block_tt", required)
            ok, detail = False, "parsed"
        except sta_checks.CheckTypesError as e:
            ok, detail = re.search(want, str(e)) is not None, str(e)
        record(ok, f"sta check types: {name}", detail)
    # which cells have Liberty, on a made-up Liberty text (the real files' figure is the stage's target): a cell
    # with a group is not listed, one without is, and a group whose name only starts with the cell's does not count
    made_up = 'library (made_up) {\n  cell ("orslice_cpsff") {\n  }\n  cell ("orslice_xor2_x") {\n  }\n}\n'
    cells = ["cpsff", "xor2"]
    got = cells_without_liberty(made_up, cells)
    record(got == ["xor2"], "Liberty cells: a block cell with no cell group is listed, one with a group is not",
           f"cells {cells} in a made-up Liberty with groups orslice_cpsff and orslice_xor2_x: listed {got}")
    got = cells_without_liberty(made_up.replace("orslice_xor2_x", "orslice_xor2"), cells)
    record(got == [], "Liberty cells: with a group for each cell none is listed",
           f"the same Liberty with the group orslice_xor2: listed {got}")


# ---- the sign-off (flow/block_signoff.py) live on small designs
def net_pins(insts, net):
    """[(instance, cell, pin)] on NET of read_verilog()'s instances."""
    return [(inst, master, pin) for master, inst, pins in insts for pin, n in pins.items() if n == net]


def edge_cases(corner):
    """sta_check_types.v on each side of each limit at CORNER: {(kind, side): (constraints, pin, value, limit)}, side
    "met" (one printed digit of the report inside the limit) or "past" (one digit past it), value and limit as the
    report prints them (ns, fF, count). The slew and capacitance limits are read from the corner's Liberty; the fanout
    limit is the constraints' (set_max_fanout), at b0/X's fanout in the netlist or one under it. Every output is loaded
    one digit inside its limit, so that a case is past its own limit at most. Side "design": the just-met case with
    the slew or capacitance limit of the constraints (set_max_transition / set_max_capacitance on the design) one
    digit under the planted value, tighter than the Liberty's."""
    flat = liberty.flatten(open(block_signoff.liberty(corner)).read())
    lib = liberty.flat_lib(flat)
    unit_t, unit_c = flat[f"library({lib})/time_unit"], flat[f"library({lib})/capacitive_load_unit"].split(",")
    if unit_t != "1ns" or float(unit_c[0]) != 1 or unit_c[1].lower() != "pf":
        raise RuntimeError(f"{block_signoff.liberty(corner)}: units {unit_t}, {unit_c}: the cases are written in ns and pF")
    attr = lambda cell, pin, key: Decimal(flat[f"library({lib})/cell({cell})/pin({pin})/{key}"])   # noqa: E731
    insts = read_verilog(CHECK_TYPES_V)[3]
    digit = Decimal(1).scaleb(-sta_checks.DIGITS)
    printed = lambda d, shift=0: d.quantize(digit).scaleb(shift)    # noqa: E731  (pF -> fF: shift 3)
    (si, sc, sp), = net_pins(insts, CHECK_TYPES_NETS["max_slew"])
    (ci, cc, cp), = net_pins(insts, CHECK_TYPES_NETS["max_capacitance"])
    on_n = net_pins(insts, CHECK_TYPES_NETS["max_fanout"])
    (fi, _, fp), = [(i, c, p) for i, c, p in on_n if flat.get(f"library({lib})/cell({c})/pin({p})/direction") == "output"]
    slew, cap, fanout = attr(sc, sp, "max_transition"), attr(cc, cp, "max_capacitance"), len(on_n) - 1
    # the spec's constraints without its design limits: the cases are the Liberty's limits (side "design" adds one)
    base = {k: v for k, v in block_signoff.spec().constraints.items() if k not in timing_spec.LIMITS}
    base["output_load"] = float(cap - digit)
    cases = {}
    for side, sign in (("met", -1), ("past", 1)):
        cases["max_slew", side] = (dict(base, port_transition={CHECK_TYPES_NETS["max_slew"]: float(slew + sign * digit)}),
                                   f"{si}/{sp}", printed(slew + sign * digit), printed(slew))
        cases["max_capacitance", side] = (dict(base, port_load={CHECK_TYPES_NETS["max_capacitance"]: float(cap + sign * digit)}),
                                          f"{ci}/{cp}", printed(cap + sign * digit, 3), printed(cap, 3))
        limit = fanout if side == "met" else fanout - 1
        cases["max_fanout", side] = (dict(base, max_fanout=limit), f"{fi}/{fp}", Decimal(fanout), Decimal(limit))
    for kind, limit, shift in (("max_slew", slew, 0), ("max_capacitance", cap, 3)):
        c, pin, value, _ = cases[kind, "met"]
        cases[kind, "design"] = (dict(c, **{block_signoff.LIMIT_KEY[kind]: float(limit - 2 * digit)}), pin, value,
                                 printed(limit - 2 * digit, shift))
    return cases


def flopload_past(n, corner):
    """c-flopload with N xor2 A pins on u0/Q (written to CASES_WD)."""
    loads = "\n".join(f"  orslice_xor2 g{i} (.A(q), .B(b), .X(x[{i}]));" for i in range(n))
    path = os.path.join(CASES_WD, f"flopload_past_{corner}.v")
    os.makedirs(CASES_WD, exist_ok=True)
    write_atomic(path, f"""// tests/run_block.py: c-flopload with {n} orslice_xor2 A pins on u0/Q
module flopload_past (input clk, input d, input b, output [{n - 1}:0] x, output qb);
  wire q;
  orslice_cpsff u0 (.D(d), .CLK(clk), .Q(q), .QB(qb));
{loads}
endmodule
""")
    return path


def spef_net_caps(path):
    """{net: total capacitance in the SPEF's C_UNIT, as pF} of every *D_NET of a SPEF (name map resolved)."""
    text = open(path).read()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)$", text, re.M))
    unesc = lambda n: n.replace("\\", "")   # noqa: E731  (SPEF escapes [ ] as \[ \])
    return {unesc(names.get(n[1:], n) if n.startswith("*") else n): float(c) * scale
            for n, c in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M)}


def verdict_text(v):
    return "pass" if v.ok else f"FAIL: {'; '.join(v.lines())}"


def signoff_cases(n_jobs):
    """flow/block_signoff.py live: c-flopload through the CLI at tt and at ss (each must fail on u0/Q
    max_capacitance); sta_check_types.v just inside and just past each limit at each corner; the sign-off over the
    corners with one corner failing; a report cut short and a negative slack planted in a report."""
    top = read_verilog(FLOPLOAD)[0]
    corners = block_signoff.spec().corners
    for corner in corners:
        # the case as the issue states it: its Liberty (Q's limit 3 fF), the CLI, one corner per run
        lib = FLOPLOAD_LIB.format(corner=os.path.basename(corners[corner].liberty)[len("orslice__"):-len(".lib")])
        r = guards.capture([sys.executable, os.path.join(REPO, "flow", "block_signoff.py"), FLOPLOAD, "--top", top,
                            "--corner", corner, "--liberty", lib, "--workdir", os.path.join(CASES_WD, f"flopload_{corner}")], "script")
        hit = [ln for ln in r.stdout.splitlines() if re.fullmatch(rf"{corner}: max_capacitance u0/Q \S+ fF > \S+ fF", ln)]
        record(r.returncode == 1 and len(hit) == 1, f"c-flopload: signoff at {corner} fails on u0/Q max_capacitance",
               f"exit {r.returncode}; " + (hit[0] if hit else f"no u0/Q max_capacitance line: {(r.stdout + r.stderr).strip()[-300:]}")
               + f" ({len(r.stdout.splitlines())} violations; {os.path.relpath(lib, REPO)})")
        # the committed library: Q is driven by the output stage now (schematics/cpsff.cdl), so u0/Q is within its limit
        # with these three loads, and as many xor2 A pins as pass the limit must fail it
        flat = liberty.flatten(open(block_signoff.liberty(corner)).read())
        key = lambda cell, pin, k: float(flat[f"library({liberty.flat_lib(flat)})/cell({cell})/pin({pin})/{k}"])  # noqa: E731
        limit, load = key("orslice_cpsff", "Q", "max_capacitance"), key("orslice_xor2", "A", "capacitance")
        v = block_signoff.sign_off(FLOPLOAD, top, corner, workdir=os.path.join(CASES_WD, f"flopload_now_{corner}"))
        row = next((x for x in (v.checks or {}).get("max_capacitance", {}).get("rows", []) if x.pin == "u0/Q"), None)
        record(row is not None and not row.violated, f"c-flopload, committed Liberty, {corner}: u0/Q within its max_capacitance",
               f"{sta_checks.fmt('max_capacitance', row) if row else 'no u0/Q row'}; verdict {verdict_text(v)}")
        n = math.floor(limit / load) + 1
        past = flopload_past(n, corner)
        v = block_signoff.sign_off(past, "flopload_past", corner, workdir=os.path.join(CASES_WD, f"flopload_past_{corner}"))
        hit = [x for x in v.violations if (x.kind, x.pin) == ("max_capacitance", "u0/Q")]
        record(bool(hit), f"c-flopload, committed Liberty, {corner}: u0/Q on as many xor2 A pins as pass its limit -> verdict fails on it",
               f"{n} x {load * 1000:.2f} fF against {limit * 1000:.1f} fF: " + (hit[0].text if hit else f"verdict {verdict_text(v)}"))
    cases = {corner: edge_cases(corner) for corner in corners}
    jobs = [(f"{corner} {kind} {side}", block_signoff.sign_off,
             (CHECK_TYPES_V, "sta_check_types", corner, None, c, os.path.join(CASES_WD, f"{corner}_{kind}_{side}")))
            for corner in cases for (kind, side), (c, *_) in cases[corner].items()]
    got = signoff.run_parallel(jobs, n_jobs)
    for corner in cases:
        for (kind, side), (c, pin, value, limit) in cases[corner].items():
            v = got[f"{corner} {kind} {side}"]
            name = {"met": f"signoff {corner}: {kind} just met ({pin}) -> verdict passes",
                    "past": f"signoff {corner}: {kind} just past ({pin}) -> verdict fails on {pin} {kind} alone",
                    "design": f"signoff {corner}: {kind} limit of the constraints, one digit under {pin}'s value -> verdict "
                              f"fails on {pin} {kind}"}[side]
            if isinstance(v, Exception):
                record(False, name, str(v))
                continue
            row = next((x for x in (v.checks or {}).get(kind, {}).get("rows", []) if x.pin == pin), None)
            # the case is what it says: the report shows the value and limit it planted
            planted = row is not None and (row.value, row.limit) == (value, limit)
            named = [(x.kind, x.pin) for x in v.violations]
            # a design limit binds every pin of its kind: others may be past it too, no other kind
            as_meant = {"met": v.ok, "past": named == [(kind, pin)],
                     "design": (kind, pin) in named and {k for k, _ in named} == {kind}}[side]
            record(planted and as_meant, name,
                   f"{sta_checks.fmt(kind, row) if row else f'no {kind} row for {pin}'} (planted {value} against {limit}); "
                   f"verdict {verdict_text(v)}")
    # the sign-off over both corners: one failing corner fails it, and only that corner is named
    pair = lambda a, b: {"tt": got[f"tt max_capacitance {a}"], "ss": got[f"ss max_capacitance {b}"]}   # noqa: E731
    for tt, ss in (("met", "past"), ("past", "met"), ("met", "met")):
        verdicts = pair(tt, ss)
        name = f"signoff over tt and ss: tt max_capacitance just {tt}, ss just {ss} -> " + \
            ("passes" if tt == ss == "met" else f"fails naming {'ss' if ss == 'past' else 'tt'} only")
        if any(isinstance(v, Exception) for v in verdicts.values()):
            record(False, name, "a corner's run failed")
            continue
        ok, failing, lines = block_signoff.sign_off_corners(verdicts)
        want = [cn for cn, side in (("tt", tt), ("ss", ss)) if side == "past"]
        record(ok == (not want) and failing == want and all(ln.split(":")[0] in want for ln in lines),
               name, f"{'pass' if ok else 'FAIL'}; failing corners {failing}; {'; '.join(lines) or 'no violation'}")
    # a report that does not read, and a negative setup or hold slack, planted in a just-met run's output
    v = got["tt max_capacitance met"]
    if isinstance(v, Exception):
        record(False, "signoff: planted faults in a report", str(v))
        return
    c = cases["tt"]["max_capacitance", "met"][0]
    planted = [("a design-rule report cut short -> verdict fails (report does not read)",
                re.sub(r"^CHECK_TYPES_END .*\n", "", v.out, flags=re.M), block_signoff.REPORT),
               ("OpenSTA stopped after its setup slack (a crash) -> verdict fails (report does not read)",
                v.out[:v.out.index("WORST_HOLD")], block_signoff.REPORT)]
    planted += [(f"a negative worst {k} slack -> verdict fails on {k}",
                 re.sub(rf"^WORST_{k.upper()} \S+", f"WORST_{k.upper()} -0.001", v.out, flags=re.M), k) for k in block_signoff.TIMING]
    for name, out, kind in planted:
        pv = block_signoff.verdict_of(out, "tt", c, "planted")
        record(not pv.ok and {x.kind for x in pv.violations} == {kind}, f"signoff: {name}", verdict_text(pv))


# ---- c-gates (../shared/cases/c-gates): the routed block's setup and hold gates just past and just inside zero
SLACK_STEP = 0.001          # ns: the planted slack on each side of the gate
SLACK_MATCH = 0.0001        # ns: how near the planted slack a run must land to be the case it says
PROBE_DELAY = -50.0         # ns: an input delay under which an input path is the worst hold path at any corner
PERIOD_STEPS = 8            # STA runs at most in the search for a period


def slack_gate_cases(base, spefs, n_jobs):
    """The sign-off over tt and ss on the routed block with one corner's worst slack planted just past zero (must
    fail, naming that corner and that kind only) and just inside it (must pass): setup at a clock period that leaves
    ss at -/+SLACK_STEP while tt stays positive (both corners at that period); hold at an input delay that leaves one
    corner at -/+SLACK_STEP, the other corner timed at the spec's (each corner in turn). The period and the input
    delay are found from the runs' own slacks (BASE: {corner: Verdict} at the spec; the period by period_for();
    an input path's hold slack moves 1:1 with the input delay, read at PROBE_DELAY, where an input path is the
    worst), then each case is run and must land within SLACK_MATCH of its planted slack."""
    spec = block_signoff.spec().constraints
    corners = list(block_signoff.spec().corners)
    cwd = os.path.join(CASES_WD, "slack")

    def run_all(plan):
        """{name: Verdict} of plan {name: (corner, constraints)}, the block's SPEF, in parallel (a corner at the
        spec's constraints is BASE's verdict)."""
        jobs = [(name, block_signoff.sign_off, (VERILOG, TOP, corner, spefs[corner], c, os.path.join(cwd, name), BLACK_BOXES))
                for name, (corner, c) in plan.items() if c != spec]
        got = signoff.run_parallel(jobs, n_jobs)
        got.update({name: base[corner] for name, (corner, c) in plan.items() if c == spec})
        bad = {k: v for k, v in got.items() if isinstance(v, Exception) or v.setup is None or v.hold is None}
        if bad:
            raise RuntimeError("; ".join(f"{k}: {v if isinstance(v, Exception) else 'no timed path'}" for k, v in bad.items()))
        return got

    def period_for(target):
        """The clock period at which the ss setup slack is TARGET: secant steps from the spec's period (the slack is
        piecewise linear in it: a path launched on the other clock edge moves at half the rate), at most
        PERIOD_STEPS runs."""
        pts = [(spec["period"], base["ss"].setup[0])]
        p = spec["period"] - pts[0][1] + target
        for k in range(PERIOD_STEPS):
            got = run_all({f"period_{target:+.3f}_{k}": ("ss", dict(spec, period=p))})
            pts.append((p, got[f"period_{target:+.3f}_{k}"].setup[0]))
            if abs(pts[-1][1] - target) <= SLACK_MATCH / 2:
                return p
            (p0, s0), (p1, s1) = pts[-2:]
            slope = (s1 - s0) / (p1 - p0) if p1 != p0 else 1.0
            p = round(p1 + (target - s1) / (slope if slope > 0.1 else 1.0), 6)
        raise RuntimeError(f"ss setup slack {target:+.3f} ns not reached in {PERIOD_STEPS} runs: " +
                           ", ".join(f"period {a} ns -> {b:+.6f} ns" for a, b in pts))

    try:
        probe = run_all({f"probe_{c}": (c, dict(spec, input_delay=PROBE_DELAY)) for c in corners})
        # the input path's hold slack at delay 0 of each corner
        a = {c: probe[f"probe_{c}"].hold[0] - PROBE_DELAY for c in corners}
        plan = {}
        for side, sign in (("past", -1), ("met", 1)):
            target = sign * SLACK_STEP
            period = period_for(target)
            for c in corners:
                plan[f"setup_{side}_{c}"] = (c, dict(spec, period=period))
            for hc in corners:
                delay = round(target - a[hc], 6)
                for c in corners:
                    plan[f"hold_{hc}_{side}_{c}"] = (c, dict(spec, input_delay=delay) if c == hc else spec)
        got = run_all(plan)
    except (RuntimeError, block_signoff.InputError, signoff.SignoffError) as e:
        record(False, "c-gates: block setup / hold just past and just inside zero", str(e))
        return
    for side, sign in (("past", -1), ("met", 1)):
        target = sign * SLACK_STEP
        cases = [("setup", "ss", f"setup_{side}", f"the clock period {plan[f'setup_{side}_ss'][1]['period']} ns")]
        cases += [("hold", hc, f"hold_{hc}_{side}", f"the input delay {plan[f'hold_{hc}_{side}_{hc}'][1]['input_delay']} ns at {hc}")
                  for hc in corners]
        for kind, corner, key, how in cases:
            verdicts = {c: got[f"{key}_{c}"] for c in corners}
            slacks = {c: getattr(v, kind)[0] for c, v in verdicts.items()}
            others = [c for c in verdicts if c != corner]
            # the case is what it says: the planted corner at the planted slack, every other corner positive
            planted = abs(slacks[corner] - target) <= SLACK_MATCH and all(slacks[c] > 0 for c in others)
            ok, failing, lines = block_signoff.sign_off_corners(verdicts)
            kinds = {x.kind for c in failing for x in verdicts[c].violations}
            as_meant = (not ok and failing == [corner] and kinds == {kind}) if side == "past" else ok
            record(planted and as_meant,
                   f"c-gates: block {kind} slack {target:+.3f} ns at {corner}, other corners positive -> sign-off over "
                   + ", ".join(corners) + (f" fails naming {corner} {kind} only" if side == "past" else " passes"),
                   f"{how}: {kind} slack " + ", ".join(f"{c} {slacks[c]:+.6f} ns" for c in verdicts)
                   + f"; {'pass' if ok else 'FAIL'}: " + ("; ".join(lines) or "no violation"))


# The README's sentence of the routed block's slacks (issue 34: a figure the landed build does not print is a defect)
def readme_slacks(verdicts):
    """The README's tt / ss setup and hold slacks and the worst paths' endpoints at ss against this run's verdicts
    (slacks to 3 decimals)."""
    got = [f"{getattr(verdicts[c], k)[0]:+.3f}" if c in verdicts and getattr(verdicts[c], k) else "?"
           for c in ("tt", "ss") for k in ("setup", "hold")]
    readme_figure("the routed block's slacks it states are this run's",
                  r"Routed \(98 um die\), under the timing spec.*?tt setup / hold ([-+][\d.]+) / ([-+][\d.]+) ns, "
                  r"ss ([-+][\d.]+) / ([-+][\d.]+) ns \(worst setup at (\S+), worst hold at (\S+);",
                  got + [getattr(verdicts["ss"], k)[1] if "ss" in verdicts and getattr(verdicts["ss"], k) else "?"
                         for k in ("setup", "hold")])


def corner_spefs(wd):
    """{Liberty corner: the SPEF of the RC corner the spec pairs it with} of the routed block in WD."""
    return {c: os.path.join(wd, f"{TOP}.{cn.rc}.spef") for c, cn in block_signoff.spec().corners.items()}


# ---- the timing spec (issue 32): what the tools applied, read back from them, against tests/cases/block_timing.toml
def sta_ports(out):
    """(inputs, outputs): the design's ports as OpenSTA lists them (SIGNOFF_INPUTS / SIGNOFF_OUTPUTS)."""
    # a Tcl list: names with brackets come braced ({d[0]})
    get = lambda d: [t.strip("{}") for t in (re.search(rf"^SIGNOFF_{d} (.*)$", out, re.M) or [None, ""])[1].split()]  # noqa: E731
    return get("INPUTS"), get("OUTPUTS")


def applied_vs_spec(v, corner, rc_spefs):
    """[differences] between what OpenSTA applied in verdict V (its write_sdc, the library it linked, the wire
    capacitance it annotated on the clock net) and the spec at CORNER; RC_SPEFS {rc: SPEF} of every RC corner."""
    spec = block_signoff.spec()
    cn = spec.corners[corner]
    inputs, outputs = sta_ports(v.out)
    if not inputs or not outputs or v.sdc is None or not os.path.isfile(v.sdc):
        return [f"OpenSTA wrote no ports or no SDC ({v.log})"]
    try:
        applied = timing_spec.read_sdc(open(v.sdc).read(), os.path.relpath(v.sdc, REPO))
    except timing_spec.SpecError as e:
        return [str(e)]
    diffs = timing_spec.compare(applied, spec.constraints, cn.derate, inputs, outputs)
    lib = re.search(r"^SIGNOFF_LIBRARY (\S+)", v.out, re.M)
    want_lib = timing_spec.library_name(cn.liberty)
    if not lib or lib.group(1) != want_lib:
        diffs.append(f"Liberty {lib.group(1) if lib else 'not reported'}, the spec's {want_lib}")
    clock = spec.constraints["clock"]
    wire = re.search(r"^ Wire capacitance:\s*([\d.]+(?:e[-+]?\d+)?)", v.out, re.M)
    if not wire:
        diffs.append(f"no wire capacitance reported on {clock}")
    else:
        rc, found = timing_spec.rc_of(float(wire.group(1)), rc_spefs, clock)
        if rc != cn.rc:
            diffs.append(f"RC corner {rc or 'none of the spec'} ({clock} wire {float(wire.group(1)) * 1e3:.2f} fF; "
                         + ", ".join(f"{k} {x * 1e3:.2f} fF" for k, x in found.items() if x is not None)
                         + f"), the spec's {cn.rc}")
    return diffs


def readme_spec():
    """The README's statement of the spec's clock and design limits against tests/cases/block_timing.toml (what the
    flow applies is compared with the file by spec_readback): moving a limit in the file fails here."""
    c = block_signoff.spec().constraints
    readme_figure("the timing spec's design limits (tests/cases/block_timing.toml)",
                  r"the design's limits \(max_transition ([0-9.]+) ns, max_capacitance ([0-9.]+) pF, max_fanout (\d+),",
                  [f"{c['max_transition']:g}", f"{c['max_capacitance']:g}", str(c["max_fanout"])])


def spec_readback(verdicts, wd, n_jobs):
    """What OpenROAD (its write_sdc after routing) and OpenSTA at each corner (verdicts: the block's sign-off) applied,
    compared with the spec; then the planted copies of c-timingspec (../shared/cases/c-timingspec): OpenSTA run with
    one thing other than the spec says, each must show that difference and no other."""
    spec = block_signoff.spec()
    rel = os.path.relpath(spec.path, REPO)
    rc_spefs = {cn.rc: os.path.join(wd, f"{TOP}.{cn.rc}.spef") for cn in spec.corners.values()}
    inputs, outputs = sta_ports(next(iter(verdicts.values())).out)
    for corner, v in verdicts.items():
        diffs = applied_vs_spec(v, corner, rc_spefs)
        cn = spec.corners[corner]
        record(not diffs, f"timing spec: OpenSTA at {corner} applied {rel} (clock, delays, transitions, loads, derates, "
               f"limits, Liberty {os.path.basename(cn.liberty)}, RC corner {cn.rc})",
               "; ".join(diffs) or f"{len(inputs)} inputs, {len(outputs)} outputs, derates "
               + ", ".join(f"{k} {x:g}" for k, x in cn.derate.items()) + f" (read back from {os.path.relpath(v.sdc, REPO)})")
    placed = os.path.join(wd, "openroad.sdc")
    try:
        diffs = timing_spec.compare(timing_spec.read_sdc(open(placed).read(), os.path.relpath(placed, REPO)),
                                    spec.constraints, None, inputs, outputs)
    except (OSError, timing_spec.SpecError) as e:
        diffs = [str(e)]
    record(not diffs, f"timing spec: OpenROAD placed and routed under {rel}'s SDC (its write_sdc)", "; ".join(diffs) or
           f"clock {spec.constraints['clock']} {spec.constraints['period']} ns, every port's delay, transition and load")
    # c-timingspec: each planted run must differ from the spec in what it planted, and in nothing else
    c = spec.constraints
    d0 = next(p for p in inputs if p != c["clock"])      # one data input (OpenSTA's first in name order)
    others = [x for x in spec.corners if x != "ss"]
    tt = others[0] if others else "ss"
    no_cell_late = {k: x for k, x in spec.corners["ss"].derate.items() if k != "cell_late"}
    planted = {
        "period": (tt, dict(c, period=round(c["period"] - 0.1, 6)), None, None,
                   re.escape(f"clock {c['clock']} period {c['period'] - 0.1:g} ns, the spec's {c['period']:g} ns")),
        "input_delay": (tt, dict(c, port_input_delay={d0: round(c["input_delay"] - 0.1, 6)}), None, None,
                        re.escape(f"input_delay of {d0}: {c['input_delay'] - 0.1:g} ns, the spec's {c['input_delay']:g} ns")),
        "derate": ("ss", c, no_cell_late, None,
                   re.escape(f"derate cell late 1 (none applied), the spec's {spec.corners['ss'].derate['cell_late']:g}")),
        "rc_ss": ("ss", c, None, spec.corners[tt].rc, rf"RC corner {spec.corners[tt].rc} .*the spec's {spec.corners['ss'].rc}"),
        "rc_tt": (tt, c, None, spec.corners["ss"].rc, rf"RC corner {spec.corners['ss'].rc} .*the spec's {spec.corners[tt].rc}"),
        "max_capacitance": (tt, {k: x for k, x in c.items() if k != "max_capacitance"}, None, None,
                            re.escape(f"max_capacitance not applied, the spec's {c['max_capacitance']:g}")),
    }
    what = {"period": f"the clock period {c['period']:g} -> {c['period'] - 0.1:g} ns",
            "input_delay": f"the input delay of {d0} {c['input_delay']:g} -> {c['input_delay'] - 0.1:g} ns",
            "derate": "the ss cell late derate missing", "rc_ss": f"ss timed with the {spec.corners[tt].rc} RC corner ({tt}'s)",
            "rc_tt": f"{tt} timed with the {spec.corners['ss'].rc} RC corner (ss's)",
            "max_capacitance": "the design's max_capacitance limit not applied"}
    jobs = [(name, block_signoff.sign_off, (VERILOG, TOP, corner, rc_spefs[rc] if rc else corner_spefs(wd)[corner], cc,
                                             os.path.join(CASES_WD, "spec", name), BLACK_BOXES, None, None, dr))
            for name, (corner, cc, dr, rc, _) in planted.items()]
    got = signoff.run_parallel(jobs, n_jobs)
    for name, (corner, _, _, _, want) in planted.items():
        v = got[name]
        diffs = [str(v)] if isinstance(v, Exception) else applied_vs_spec(v, corner, rc_spefs)
        record(len(diffs) == 1 and re.fullmatch(want, diffs[0]) is not None,
               f"c-timingspec: {what[name]} in what OpenSTA applied at {corner} -> the comparison with {rel} fails on it alone",
               "; ".join(diffs) or "no difference found")


def magic_merge(gds_files, lef, defp, gds_out, wd):
    sizes = re.findall(r"^MACRO (\S+)\n.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", open(lef).read(), re.S | re.M)
    env = {"GDS_FILES": " ".join(gds_files), "CELL_SIZES": " ".join(" ".join(t) for t in sizes), "TLEF": os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"),
           "DEF": defp, "TOP": TOP, "OUT": gds_out}
    if os.path.exists(gds_out):
        os.remove(gds_out)
    return signoff._magic("magic_def.tcl", env, wd, os.path.join(wd, "magic_def.log"))


def main():
    t_start, cpu0 = time.monotonic(), os.times()
    shutil.rmtree(os.path.join(OUT, "pnr"), ignore_errors=True)
    os.makedirs(os.path.join(OUT, "pnr"), exist_ok=True)
    wd = os.path.join(OUT, "pnr")
    n_jobs = int(os.environ.get("JOBS", 3))
    try:
        spec = block_signoff.spec()
        record(True, "timing spec reads", f"{os.path.relpath(spec.path, REPO)}: corners " + ", ".join(
            f"{c} ({os.path.basename(cn.liberty)}, RC {cn.rc})" for c, cn in spec.corners.items()))
    except block_signoff.InputError as e:
        record(False, "timing spec reads", str(e))
        finish()

    step("the design-rule check parser on tests/cases/sta_check_types.txt")
    check_parser()
    step("the sign-off (flow/block_signoff.py) live: c-flopload, every limit just met and just past, tt and ss")
    signoff_cases(n_jobs)

    # 1. cells, tap and fill
    step(f"cells {', '.join(CELLS)}: reuse or build")
    got = signoff.run_parallel([(n, cell_views, (n,)) for n in CELLS], n_jobs)
    bad = [n for n in CELLS if isinstance(got[n], Exception)]
    for n in CELLS:
        record(n not in bad, f"cell {n} views", str(got[n]) if n in bad else got[n][2])
    if bad:
        finish()
    orslice("build", "phys", "--out", OUT)
    phys = os.path.join(OUT, "phys")
    _, _, dirs, insts = read_verilog(VERILOG)
    used = {m for m, _, _ in insts}
    missing = [n for n in CELLS if f"orslice_{n}" not in used]
    record(not missing, "block.v instantiates every cell of the table", f"missing: {missing}" if missing else f"{len(insts)} instances of {len(used)} cells")
    lef = os.path.join(OUT, "orslice_block.lef")
    merged_lef(os.path.join(phys, "orslice_phys.lef"), {n: got[n][1] for n in CELLS}, lef)

    # 2. place and route
    libs = block_signoff.liberty("tt")
    step("OpenROAD: floorplan, taps, power grid, placement, fill, routing")
    die, tap_dist = floorplan(lef, insts)
    step(f"floorplan: {die} x {die} um die, tap columns every {tap_dist} um")
    try:
        rc, out = openroad(lef, libs, wd, die, tap_dist)
    except block_signoff.InputError as e:
        rc, out = 2, f"OPENROAD_SCRIPT_ERROR: {e}"
    err = re.search(r"OPENROAD_SCRIPT_ERROR: .*", out)
    drvs = re.search(r"^DRVS (\d+)", out, re.M)
    unrouted = re.search(r"^UNROUTED (\d+)", out, re.M)
    routed = rc == 0 and not err and drvs is not None
    record(routed and int(drvs.group(1)) == 0, "OpenROAD detailed route: 0 DRC violations",
           err.group(0) if err else f"{drvs.group(1) if drvs else '?'} violations (log {wd}/openroad.log)")
    record(routed and unrouted is not None and int(unrouted.group(1)) == 0, "every signal net routed",
           ", ".join(re.findall(r"^UNROUTED_NET (\S+)", out, re.M)) or (unrouted.group(0) if unrouted else "no UNROUTED line"))
    if not routed:
        finish()
    pwr_v = open(os.path.join(wd, f"{TOP}.pwr.v")).read()
    masters = {m: len(re.findall(rf"^\s*{m}\s", pwr_v, re.M)) for m in ["orslice_tap"] + FILLERS + [f"orslice_{n}" for n in CELLS]}
    record(masters["orslice_tap"] > 0 and sum(masters[f] for f in FILLERS) > 0, "routed block has our tap and fill cells",
           ", ".join(f"{m} {c}" for m, c in masters.items()))

    # 3. timing: flow/block_signoff.py at each corner, its verdict a gate
    step("OpenSTA at each corner of the spec with the SPEF of its RC corner (flow/block_signoff.py)")
    timing = {}
    no_lib = {}
    verdicts = {}
    spec = block_signoff.spec()
    period = spec.constraints["period"]
    spefs = corner_spefs(wd)
    corners = list(spec.corners)
    for corner in corners:
        no_lib[corner] = cells_without_liberty(open(block_signoff.liberty(corner)).read(), CELLS)
        gate = f"{corner}: block signoff: no pin past a Liberty limit, setup and hold met"
        timing[corner] = dict(setup="?", hold="?", pins="?", pin_c="?", wire_c="?", total_c="?", checks=None, verdict=None)
        try:
            v = block_signoff.sign_off(VERILOG, TOP, corner, spefs[corner], workdir=os.path.join(wd, f"sta_{corner}"),
                                       black_boxes=BLACK_BOXES)
        except (block_signoff.InputError, signoff.SignoffError) as err:
            record(False, f"OpenSTA {corner}: our Liberty, routed block with SPEF, timing reported", str(err))
            record(False, gate, f"no verdict: {err}")
            continue
        verdicts[corner] = v
        out = v.out
        net = lambda key: (re.search(rf"^ {key}:\s*(\S+)", out, re.M) or [None, "?"])[1]
        npins = re.search(r"^ Number of pins:\s*(\d+)", out, re.M)
        clk_loads = re.findall(r"^ (\w+)/CLK input \(orslice_\w+\)", out, re.M)
        slack = lambda w: "none (no timed path)" if w is None else f"{w[0]:.3f}"
        timing[corner].update(setup=slack(v.setup), hold=slack(v.hold), pins=npins.group(1) if npins else "?",
                              pin_c=net("Pin capacitance"), wire_c=net("Wire capacitance"), total_c=net("Total capacitance"),
                              checks=v.checks, verdict=v)
        unread = [x.text for x in v.violations if x.kind == block_signoff.REPORT]
        record(not unread and npins is not None, f"OpenSTA {corner}: our Liberty, routed block with SPEF, timing reported",
               "; ".join(unread) or f"worst setup {timing[corner]['setup']} ns, hold {timing[corner]['hold']} ns; clk "
               f"{timing[corner]['pins']} pins, pin C {timing[corner]['pin_c']} pF, wire C {timing[corner]['wire_c']} pF"
               + (f"; untimed (no Liberty): {', '.join(f'{i} ({m})' for m, i in v.black_boxes)}" if v.black_boxes else ""))
        if not unread:
            record(v.setup is None or v.setup[0] >= 0, f"{corner}: setup met at a {period} ns clock (timed paths only)",
                   f"worst setup slack {timing[corner]['setup']} ns" + (f" at {v.setup[1]}" if v.setup else ""))
            # The flops' hold time exceeds their CLK->Q; block.v's orslice_buf_2 chains delay the paths that violated it.
            record(v.hold is None or v.hold[0] >= 0, f"{corner}: hold met (timed paths only)",
                   f"worst hold slack {timing[corner]['hold']} ns" + (f" at {v.hold[1]}" if v.hold else ""))
        # The clock reaches the CLK pin of every cell on clk with a Liberty view, and nothing else.
        flops = sorted(i for m, i, pins in insts if pins.get("CLK") == "clk" and m[len("orslice_"):] not in no_lib[corner])
        record(sorted(clk_loads) == flops, f"{corner}: clock net loads are exactly the CLK pins on clk of the cells with Liberty", f"{len(clk_loads)} of {len(flops)}")
        p = v.checks
        record(p is not None, f"{corner}: OpenSTA design-rule checks read by section",
               ", ".join(f"{k} {len(p[k]['violations'])} of {len(p[k]['rows'])} pins" for k in p) if p else "; ".join(unread))
        # each kind's count a gate, then the corner's verdict (every violation of every kind, setup, hold)
        for _, ok_k, name, measured in sta_checks.per_kind(corner, p) if p else \
                [(k, False, sta_checks.kind_check(corner, k), "; ".join(unread)) for k in sta_checks.KINDS[:2]]:
            record(ok_k, name, measured)
        record(v.ok, gate, f"{len(v.violations)} violations: " + "; ".join(x.text for x in v.violations) if v.violations else
               f"0 violations; worst setup {timing[corner]['setup']} ns, hold {timing[corner]['hold']} ns")
    if all(c in verdicts for c in corners):
        step("c-gates: the block's setup and hold slack planted just past and just inside zero, one corner at a time")
        slack_gate_cases(verdicts, spefs, n_jobs)
        step("timing spec: what OpenROAD and OpenSTA applied against tests/cases/block_timing.toml, and its planted copies")
        spec_readback(verdicts, wd, n_jobs)
    readme_slacks(verdicts)
    readme_spec()
    propagated_clock(spefs, wd)
    missing_lib = sorted({n for c in no_lib for n in no_lib[c]})
    target(not missing_lib, "every cell of the block has Liberty (all arcs timed)",
           "; ".join(f"no Liberty in {', '.join(c for c in no_lib if n in no_lib[c])}: orslice_{n}" for n in missing_lib) or
           f"all {len(CELLS)} cells in {', '.join(no_lib)}")
    # A cell without Liberty has no limits on its pins: the slice's outputs are its bits' latch nodes, simulated with
    # SLICE_LOAD on each (sim/run_slice.py); what they drive here (route + the output port's load) is a figure.
    # each net's largest wire capacitance over the spec's RC corners
    caps = {}
    for path in set(spefs.values()):
        for n, c in spef_net_caps(path).items():
            caps[n] = max(c, caps.get(n, 0.0))
    port_load = spec.constraints["output_load"] * 1e-12
    outs = {f"{inst}/{pin}": net for m, inst, pins in insts if m[len("orslice_"):] in missing_lib
            for pin, net in pins.items() if dirs.get(net.split("[")[0]) == "output"}
    loads = {pin: caps.get(net, 0.0) * 1e-12 + port_load for pin, net in outs.items()}
    over = {p: c for p, c in loads.items() if c > SLICE_LOAD}
    target(bool(loads) and not over, f"outputs of cells without Liberty load no more than the {SLICE_LOAD * 1e15:g} fF their simulation covers",
           f"{len(over)} of {len(loads)} over: " + ", ".join(f"{p} {c * 1e15:.1f} fF" for p, c in sorted(over.items(), key=lambda x: -x[1]))
           if loads else "no such output")
    if not loads:
        record(False, "README: the slice's outputs' route and port loads in the block (fF, least and most)",
               "no output of a cell without Liberty found")
    else:
        readme_figure("the slice's outputs' route and port loads in the block (fF, least and most)",
                      r"in the block they drive ([0-9.]+)-([0-9.]+) fF of route and port load",
                      [f"{min(loads.values()) * 1e15:.1f}", f"{max(loads.values()) * 1e15:.1f}"])

    # 4. merged GDS, DRC, LVS
    step("Magic: cell GDS under the routed DEF")
    merged = os.path.join(wd, f"{TOP}.gds")
    try:
        magic_merge([os.path.join(phys, "orslice_phys.gds")] + [got[n][0] for n in CELLS], lef, os.path.join(wd, f"{TOP}.def"), merged, wd)
        merged_ok = os.path.isfile(merged)
    except signoff.SignoffError as e:
        merged_ok = False
        record(False, "merged GDS", str(e))
    if merged_ok:
        step("Magic DRC, KLayout deck, extraction + LVS in parallel")
        spice = block_spice(os.path.join(wd, f"{TOP}.sch.spice"), CELLS)
        lvs_dir = os.path.join(wd, "lvs")
        jobs = [("magic-drc", signoff.magic_drc, (merged, [TOP], wd)),
                ("klayout-drc", signoff.klayout_drc, (merged, TOP, wd, 2)),
                ("lvs", lambda: signoff.lvs(signoff.extract(merged, TOP, lvs_dir)[0], TOP, spice, TOP, lvs_dir), ())]
        planted = block_spice(os.path.join(wd, f"{TOP}.sch_swapped.spice"), CELLS, swap_d=True)
        phys_gds = os.path.join(phys, "orslice_phys.gds")
        phys_cells = ["orslice_tap"] + FILLERS + [PHYS_ARRAY]
        jobs += [("phys magic-drc", signoff.magic_drc, (phys_gds, phys_cells, os.path.join(wd, "phys"))),
                 ("phys klayout-drc", signoff.klayout_drc, (phys_gds, PHYS_ARRAY, os.path.join(wd, "phys"), 1))]
        res = signoff.run_parallel(jobs, n_jobs)
        r = res["phys magic-drc"]
        for c in phys_cells:
            errs = r if isinstance(r, Exception) else r.get(c, [])
            record(not errs, f"Magic DRC (full) {c}", str(r) if isinstance(r, Exception) else f"{len(errs)} errors")
        r = res["phys klayout-drc"]
        record(not r, f"KLayout deck {PHYS_ARRAY}", str(r) if isinstance(r, Exception) else f"{len(r)} errors")
        r = res["magic-drc"]
        if isinstance(r, Exception):
            record(False, "Magic DRC (full) on the merged block", str(r))
        else:
            errs = r.get(TOP, [])
            record(not errs, "Magic DRC (full) on the merged block", f"{len(errs)} errors " + "; ".join(sorted({x for x, _ in errs}))[:400])
        r = res["klayout-drc"]
        if isinstance(r, Exception):
            record(False, "KLayout deck on the merged block", str(r))
        else:
            record(not r, "KLayout deck on the merged block", f"{len(r)} errors " + "; ".join(sorted({k for k, _ in r}))[:400])
        r = res["lvs"]
        if isinstance(r, Exception):
            record(False, "netgen LVS: extracted block vs block.v + schematics/*.cdl", str(r))
        else:
            record(r[0], "netgen LVS: extracted block vs block.v + schematics/*.cdl", r[1])
            try:
                bad = signoff.lvs(os.path.join(lvs_dir, f"{TOP}.lvs.spice"), TOP, planted, TOP, os.path.join(wd, "lvs_planted"))
                record(not bad[0], "planted fault: two flops' D nets swapped in the block netlist -> LVS fails", bad[1])
            except signoff.SignoffError as e:
                record(False, "planted fault: two flops' D nets swapped in the block netlist -> LVS fails", str(e))
    else:
        res = {}

    wall = time.monotonic() - t_start
    cpu1 = os.times()
    cpu = (cpu1.children_user + cpu1.children_system) - (cpu0.children_user + cpu0.children_system)
    write_report(drvs.group(1), masters, timing, no_lib, res, wall, cpu, die, tap_dist)
    readme_report_figures()
    print(f"bench: block stage {wall:.0f} s wall, {cpu:.0f} s CPU (children)")
    finish()


def readme_report_figures():
    """The README's sentence on the routed block against the reports/block.md this run wrote: the pins past a limit at
    tt and ss, the rows nearest their limits at ss, DRVs, Magic, KLayout and LVS."""
    rep = open(os.path.join(REPO, "reports", "block.md")).read()
    row = lambda key: (re.search(rf"^\| {re.escape(key)} \| (.*) \|$", rep, re.M) or [None, "?"])[1]  # noqa: E731
    past = 0
    for corner in ("tt", "ss"):
        for k, unit in (("max_slew", "ns"), ("max_capacitance", "fF")):
            n = re.match(r"(\d+)", row(f"{corner}: {k} violations ({unit})"))
            past += int(n.group(1)) if n else 10 ** 6
    near = {}
    for k, unit in (("max_capacitance", "fF"), ("max_slew", "ns")):
        m = re.search(rf"worst (\S+) ([0-9.]+) {unit} <= ([0-9.]+) {unit}", row(f"ss: {k} violations ({unit})"))
        near[k] = list(m.groups()) if m else ["?"] * 3
    lvs = row("netgen LVS")
    readme_figure("the routed block's limits, DRVs, DRC and LVS (reports/block.md)",
                  r"(\d+) pins past a max_transition or max_capacitance limit at tt and at ss \(the rows nearest their "
                  r"limits in `reports/block\.md` at ss: (\S+) ([0-9.]+) of ([0-9.]+) fF, (\S+) ([0-9.]+) of ([0-9.]+) ns\), "
                  r"(\S+) DRVs, Magic (\S+), KLayout (\S+), LVS (\w+)",
                  [str(past)] + near["max_capacitance"] + near["max_slew"]
                  + [row("detailed route DRC violations"), row("Magic DRC (full), merged GDS").split()[0],
                     row("KLayout sky130A_mr.drc, merged GDS").split()[0],
                     "unique" if lvs == "Circuits match uniquely." else lvs])


def propagated_clock(spefs, wd):
    """What the spec's ideal clock leaves out, measured: the worst hold and setup slack at tt and ss with the clock
    timed through its own routed net (set_propagated_clock), the spec's derates and RC corners otherwise; a figure
    the README states, not a gate."""
    got = {}
    for corner, spef in spefs.items():
        try:
            v = block_signoff.sign_off(VERILOG, TOP, corner, spef, workdir=os.path.join(wd, f"sta_{corner}_propagated"),
                                       black_boxes=BLACK_BOXES, propagated=True)
        except (block_signoff.InputError, signoff.SignoffError) as e:
            record(False, f"propagated clock {corner}: OpenSTA ran", str(e)[:300])
            return
        got[corner] = v
        print(f"propagated clock {corner}: worst setup {v.setup[0]:+.3f} ns at {v.setup[1]}, worst hold "
              f"{v.hold[0]:+.3f} ns at {v.hold[1]}" if v.setup and v.hold else f"propagated clock {corner}: no timed path")
    if not all(got.get(c) and got[c].hold for c in ("tt", "ss")):
        record(False, "propagated clock: a worst hold path at tt and ss", "no timed hold path")
    else:
        readme_figure("the block's worst hold slack with the clock propagated (ss, tt)",
                      r"[Ww]ith `set_propagated_clock` \(the clock timed through its own routed net\) the worst hold slack is "
                      r"([-+0-9.]+) ns at (\S+) at ss and ([-+0-9.]+) ns at (\S+) at tt",
                      [f"{got['ss'].hold[0]:+.3f}", got["ss"].hold[1], f"{got['tt'].hold[0]:+.3f}", got["tt"].hold[1]])


DRC_NOTE = {"max_slew": " (ns)", "max_capacitance": " (fF)"}


def check_rows(checks):
    """[(kind, text)] of the report: count and every violating pin with value, limit and unit, per kind."""
    if checks is None:
        return [("design-rule check", "not read (see the stage's FAIL line)")]
    rows = []
    for kind in sta_checks.KINDS:
        p = checks.get(kind)
        if p is None:
            rows.append((kind, "not checked: no limit in the Liberty or the constraints"))
            continue
        v = p["violations"]
        text = f"{len(v)}: " + ", ".join(sta_checks.fmt(kind, c) for c in v) if v else \
            f"0 (worst {sta_checks.fmt(kind, sta_checks.worst(p['rows']))})"
        if p["sta_count"] != len(v):
            text += f" (OpenSTA's own count, {p['sta_count']}, drops overloads within 1e-15 SI units of the limit)"
        rows.append((kind, text))
    return rows


def write_report(drvs, masters, timing, no_lib, res, wall, cpu, die, tap_dist):
    def verdict(k):
        r = res.get(k)
        if r is None or isinstance(r, Exception):
            return f"not run: {r}" if r is not None else "not run"
        if k == "magic-drc":
            return f"{len(r.get(TOP, []))} errors"
        if k == "klayout-drc":
            return f"{len(r)} errors"
        return r[1].split(" (")[0]
    lines = [
        "# Block: tests/cases/block.v in orslice cells, placed, routed and signed off",
        "",
        "Rebuilt and measured by `tests/run_block.py` (part of `make test`); routed results in build/block/pnr/.",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| instances | " + ", ".join(f"{m} {c}" for m, c in masters.items()) + " |",
        f"| floorplan | {die} x {die} um die, site unithddbl, tap columns every {tap_dist} um, met1 rails + 0.48 um met4 straps over the tap columns (VGND/VPWR alternating), signals on met1-met3 |",
        "| clock | routed as a signal net (no clock tree: the library's one buffer, orslice_buf_2, delays the hold-critical data inputs), timed ideal |",
        f"| detailed route DRC violations | {drvs} |",
    ]
    spec = block_signoff.spec()
    c = spec.constraints
    lines.append(f"| timing spec ({os.path.relpath(spec.path, REPO)}) | clock {c['clock']} {c['period']:g} ns; input delay "
                 f"{c['input_delay']:g} ns, output delay {c['output_delay']:g} ns, input transition {c['input_transition']:g} ns, "
                 f"output load {c['output_load'] * 1e3:g} fF; design limits max_transition {c['max_transition']:g} ns, "
                 f"max_capacitance {c['max_capacitance'] * 1e3:g} fF, max_fanout {c['max_fanout']} |")
    for corner, t in timing.items():
        cn = spec.corners[corner]
        lines.append(f"| {corner}: Liberty, RC corner, derates | {os.path.basename(cn.liberty)}, {cn.rc} (OpenRCX, "
                     f"{os.path.basename(cn.rules)}), " + ", ".join(f"{k} {x:g}" for k, x in cn.derate.items()) + " |")
        lines.append(f"| {corner}: worst setup / hold slack (ns), clock {c['period']:g} ns | {t['setup']} / {t['hold']} |")
        lines.append(f"| {corner}: clock net load (pF, min-max) | {t['pins']} pins: pin {t['pin_c']}, wire {t['wire_c']}, total {t['total_c']} |")
        lines += [f"| {corner}: {k} violations{DRC_NOTE.get(k, '')} | {v} |" for k, v in check_rows(t["checks"])]
        v = t["verdict"]
        lines.append(f"| {corner}: timing sign-off (flow/block_signoff.py: every limit, setup, hold) | "
                     + ("no verdict (see the stage's FAIL line)" if v is None else "pass" if v.ok else
                        f"FAIL, {len(v.violations)} violations ({', '.join(f'{n} {k}' for k, n in collections.Counter(x.kind for x in v.violations).items())})")
                     + " |")
    ok, failing, _ = block_signoff.sign_off_corners({c: t["verdict"] for c, t in timing.items() if t["verdict"]})
    lines.append(f"| timing sign-off over {', '.join(timing)} | "
                 + ("pass" if ok and all(t["verdict"] for t in timing.values()) else f"FAIL at {', '.join(failing) or 'a corner without a verdict'}") + " |")
    missing = sorted({n for c in no_lib for n in no_lib[c]})
    if missing:
        lines.append("| cells without Liberty (arcs through them untimed, their pins load nets with 0 fF) | "
                     + ", ".join(f"orslice_{n} ({', '.join(c for c in no_lib if n in no_lib[c])})" for n in missing) + " |")
    lines += [
        f"| Magic DRC (full), merged GDS | {verdict('magic-drc')} |",
        f"| KLayout sky130A_mr.drc, merged GDS | {verdict('klayout-drc')} |",
        f"| netgen LVS | {verdict('lvs')} |",
        f"| stage time | {wall:.0f} s wall, {cpu:.0f} s CPU (tools) |",
    ]
    write_atomic(os.path.join(REPO, "reports", "block.md"), "\n".join(lines) + "\n")


if __name__ == "__main__":
    if sys.argv[1:] == ["--capture-check-types"]:
        capture_check_types()
    elif sys.argv[1:]:
        sys.exit(f"usage: {sys.argv[0]} [--capture-check-types]")
    else:
        main()
