#!/usr/bin/env python3
"""One-page datasheet per cell: reports/datasheet/<cell>.md and a layout picture <cell>.png drawn by KLayout
in batch. Everything is read from generated views and re-run benches, so CI can regenerate it:
  * function and pins: sim/cells.json; pin capacitances, timing, power, leakage: lib/liberty/*.lib;
  * area: build/<cell>/<cell>.tsv (written by `orslice build`);
  * transistor and clocked-transistor counts: flow/clock_count.py on the Magic-extracted netlist;
  * CLK/CLKDB overlap margin: sim/margin.py at tt and ss (ideal-CLKDB bisection vs the cell's own chain);
  * the kit comparison: sim/compare.py (same bench on the cell and on the kit's dfxtp_1, both extracted).

usage: sim/datasheet.py [--cell orslice_cpsff] [--out reports/datasheet] [--compare-json FILE] [--margin-log FILE]
                        [--netlist CELL=PATH] [--no-png]
"""
import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import characterize as ch  # noqa: E402
import kit  # noqa: E402  (flow/, on the path through bench)
import liberty  # noqa: E402

REPO = bench.REPO
PNG_SCRIPT = os.path.join(bench.SIM, "layout_png.py")


def run(cmd):
    """A sim/ or flow/ script as a child (its tools run under their own hang guards, under the 'script' one)."""
    r = bench.tool_run(cmd, "script", cwd=REPO)
    return r.returncode, r.stdout + r.stderr


def png(c, out):
    gds = os.path.join(REPO, c["layout"]["gds"])
    lyp = bench.kit_file("libs.tech", "klayout", "tech", f"{kit.NAME}.lyp")
    cell = f"orslice_{c['wrap']['cell']}" if c.get("wrap") else c["subckt"]     # a wrapped bit: its own layout
    env = dict(os.environ, GDS=gds, CELL=cell, OUT=out, LYP=lyp)
    r = bench.tool_run(["klayout", "-zz", "-r", PNG_SCRIPT], "klayout", env=env)
    if r.returncode != 0 or not os.path.isfile(out):
        raise ch.CharError(f"klayout picture failed: {(r.stdout + r.stderr)[-400:]}")
    return os.path.getsize(out)


def margin_ramp_ps(c):
    """sim/margin.py's ramp for cell spec C, in ps (its --ramp)."""
    import margin
    return margin.ramp(c) * 1e12


def margin_setup(c):
    """The margin benches' setup, as the datasheet states it (sim/margin.py's constants)."""
    import margin
    return (f"Kit models at each corner; {margin.LOAD[:-1]} fF on Q and on QB; CLK, D and the ideal source ramp "
            f"{margin_ramp_ps(c) / 1e3:.4f} ns 0-100 % (the {c['slews'][c['cap_slew_index']]:.4f} ns 20-80 % slew of "
            f"the pin capacitances); captures = Q above {margin.CAPTURED[0]:g} VDD {margin.SAMPLE * 1e9:g} ns after the "
            f"edge that captures D = 1 (Q from 0) and below {margin.CAPTURED[1]:g} VDD {margin.SAMPLE * 1e9:g} ns after "
            "the next, which captures D = 0.")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", default="orslice_cpsff")
    ap.add_argument("--out", default=os.path.join(REPO, "reports", "datasheet"))
    ap.add_argument("--lib-dir", default=os.path.join(REPO, "lib", "liberty"))
    ap.add_argument("--compare-json", help="use this sim/compare.py result instead of running it")
    ap.add_argument("--margin-log", help="use this sim/margin.py output instead of running it")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH")
    ap.add_argument("--no-png", action="store_true")
    a = ap.parse_args(argv)
    bench.require_kit()
    cfg = ch.load_cells()
    try:
        for item in a.netlist:
            cn_, _, path = item.partition("=")
            cfg["cells"][cn_]["netlist"] = os.path.relpath(os.path.abspath(path), REPO)
        c = ch.cell_spec(cfg, a.cell)
        pair = next((p for p in cfg["compare"] if p[0] == a.cell), None)
        if pair and len(pair) > 2:
            # the bench runs on another cells.json entry (a chain-less bit in its slice: sim/shwrap.py 'gen' with the
            # bit's share of the shared generator); the datasheet names it
            ch.cell_spec(cfg, pair[2])          # writes its wrapper
            pair = [pair[2], pair[1]]
        os.makedirs(a.out, exist_ok=True)
        # --- Liberty
        libs = {}
        for cn in ("tt", "ss"):
            with open(os.path.join(a.lib_dir, ch.LIB_NAMES[cn] + ".lib")) as f:
                libs[cn] = liberty.flatten(f.read())
        # --- kit comparison
        cmpres = None
        if pair:
            if a.compare_json:
                cj = a.compare_json
            else:
                cj = os.path.join(REPO, "build", "views", "compare", f"{a.cell}.json")
                nl = [x for item in a.netlist for x in ("--netlist", item)]
                rc, out = run([sys.executable, os.path.join(bench.SIM, "compare.py"), "--pair", ",".join(pair[:2]),
                               "--json", cj, "--workdir", os.path.join(REPO, "build", "sim", f"compare_{a.cell}")] + nl)
                if rc != 0:
                    raise ch.CharError(f"sim/compare.py failed:\n{out[-1500:]}")
            with open(cj) as f:
                cmpres = json.load(f)
        # --- timing margin of the cell's own clock pulse (tt and ss; flip-flops only), sim/cells.json "margin":
        #     kind 'overlap' (sim/margin.py: CLK/CLKDB overlap, ideal CLKDB on the 'xclk' netlist, else on the cell's
        #     own extracted netlist with CLKDB cut from its chain) or 'pulse' (sim/pulse_margin.py: ideal PULSE on the
        #     'core' netlist, else on the cell's own extracted netlist with PULSE/PULSEB cut from its generator); the
        #     ramp is the cell's pin-capacitance slew (issue 33: the need on the same extracted netlist as the supply)
        mg = dict(c.get("margin", {}))
        mg.setdefault("kind", "overlap")
        if c["kind"] != "flop" or mg["kind"] == "none":
            mout = ""
        elif a.margin_log:
            with open(a.margin_log) as f:
                mout = f.read()
        elif mg["kind"] == "pulse":
            g = ch.cell_spec(cfg, mg["gen_cell"]) if "gen_cell" in mg else c
            core = (["--core", os.path.join(REPO, mg["core"][0]), mg["core"][1]] if "core" in mg
                    else ["--cut", c["netlist_abs"], c["subckt"]])
            rc, mout = run([sys.executable, os.path.join(bench.SIM, "pulse_margin.py"), "--corner", "tt,ss", *core,
                            "--ramp", f"{margin_ramp_ps(c):.4f}",
                            "--gen", g["netlist_abs"], g["subckt"], mg["node"],
                            "--workdir", os.path.join(REPO, "build", "sim", f"datasheet_margin_{c['name']}")])
        else:
            xclk = (["--xclk", os.path.join(REPO, mg["xclk"][0]), mg["xclk"][1]] if "xclk" in mg else ["--cut"])
            wdir = "datasheet_margin" if not mg else f"datasheet_margin_{c['name']}"
            g = ch.cell_spec(cfg, mg["full_cell"]) if "full_cell" in mg else c
            rc, mout = run([sys.executable, os.path.join(bench.SIM, "margin.py"), "--corner", "tt,ss"] + xclk
                           + (["--ports-full", mg["ties"]] if "ties" in mg else [])
                           + ["--ramp", f"{margin_ramp_ps(c):.4f}",
                              "--full", g["netlist_abs"], g["subckt"], "--clkdb-node", mg.get("clkdb_node", "xf.CLKDB"),
                              "--workdir", os.path.join(REPO, "build", "sim", wdir)])
        margins = {}
        for ln in mout.splitlines():
            m = re.match(r"(PASS|FAIL) (tt|ss) .*?min overlap ([\d.]+) ps.*own overlap ([\d.]+) ps, ratio ([\d.]+), "
                         r"slack ([-\d.]+) ps", ln)
            if m:
                margins[m.group(2)] = m.groups()
            m = re.match(r"(PASS|FAIL) (tt|ss) .*?min pulse ([\d.]+) ps.*makes ([\d.]+) ps .*ratio ([\d.]+)", ln)
            if m:
                margins[m.group(2)] = m.groups() + (f"{float(m.group(4)) - float(m.group(3)):.1f}",)
        if c["kind"] == "flop" and mg["kind"] != "none" and set(margins) != {"tt", "ss"}:
            raise ch.CharError(f"margin run gave no result for {sorted({'tt', 'ss'} - set(margins))}:\n{mout[-800:]}")
        c["margin_spec"] = mg
        # --- counts
        lvs = c["netlist_abs"].replace(".pex.spice", ".lvs.spice")
        sub0 = c["subckt"]
        if c.get("wrap"):
            # a chain-less flip-flop's bench wrapper holds the generator too: count the bit's own netlist
            sub0 = f"orslice_{c['wrap']['cell']}"
            lvs = os.path.join(REPO, "build", c["wrap"]["cell"], "work", f"{sub0}.lvs.spice")
        counts = {}
        for what, path, sub in (("extracted", lvs if os.path.isfile(lvs) else c["netlist_abs"], sub0),):
            rc, out = run([sys.executable, os.path.join(REPO, "flow", "clock_count.py"), path, "--subckt", sub,
                           "--clock-nets", c.get("clock_nets", "CLK")])
            m = re.search(r"(\d+) clocked of (\d+) transistors", out)
            if not m:
                raise ch.CharError(f"clock_count.py: {out[-300:]}")
            counts[what] = (int(m.group(1)), int(m.group(2)))
        with open(os.path.join(REPO, c["layout"]["tsv"])) as f:
            info = dict(l.split("\t", 1) for l in f.read().splitlines() if "\t" in l)
        # --- picture
        pic = os.path.join(a.out, f"{a.cell}.png")
        if not a.no_png:
            size = png(c, pic)
            if size > 100_000:
                raise ch.CharError(f"{pic} is {size} bytes (limit 100 kB)")
    except (ch.CharError, bench.BenchError, OSError, KeyError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2

    if c["kind"] in ("comb", "gen"):
        L = comb_sheet(c, libs, counts, info, cmpres)
    elif c["kind"] == "cg":
        L = cg_sheet(c, libs, counts, info, cmpres)
    else:
        L = flop_sheet(c, libs, counts, info, margins, cmpres)
    path = os.path.join(a.out, f"{a.cell}.md")
    bench.write_atomic(path, "\n".join(L))
    print(f"wrote {os.path.relpath(path, REPO)}" + ("" if a.no_png else f" and {os.path.relpath(pic, REPO)}"))
    return 0


def lib_access(libs, name):
    """(table value, pin attribute, cell attribute) readers of the flattened tt/ss Liberty files."""
    def lv(cn, pin, timing, tab, i, j=None):
        return liberty.table_value(libs[cn], name, pin, timing, tab, i, j)

    def attr(cn, pin, key):
        lib = liberty.flat_lib(libs[cn])
        return float(libs[cn][f"library({lib})/cell({name})/pin({pin})/{key}"])

    def cellattr(cn, key):
        lib = liberty.flat_lib(libs[cn])
        return libs[cn][f"library({lib})/cell({name})/{key}"]
    return lv, attr, cellattr


def both(fn, fmt):
    """'tt | ss' cells of a table row."""
    return " | ".join(fmt.format(*fn(cn)) if isinstance(fn(cn), tuple) else fmt.format(fn(cn)) for cn in ("tt", "ss"))


def head_lines(c, counts, info):
    cq = counts["extracted"]
    return ["", "## Layout and devices", "", "| quantity | value |", "|---|---|",
            f"| size | {info['width_um']} x {info['height_um']} um = {info['area_um2']} um2 |",
            f"| transistors (Magic-extracted netlist) | {cq[1]} |",
            f"| clocked transistors (gate on {c.get('clock_nets', 'CLK').replace(',', ' or ')}) | {cq[0]} |",
            f"| netlist | {c['netlist']} (Magic, C parasitics) |", ""]


def comb_sheet(c, libs, counts, info, cmpres):
    name = c["name"]
    S, LD = c["slews"], c["loads"]
    si = c["cap_slew_index"]
    lv, attr, cellattr = lib_access(libs, name)
    L = [f"# {name}", "",
         f"Generated by `python3 sim/datasheet.py --cell {name}` from lib/liberty/, sim/cells.json, the cell's build "
         "and a re-run bench (sim/compare.py); do not edit by hand.", "",
         f"![layout of {name}]({name}.png)", "",
         f"**Function.** {c['function']}: " + ", ".join(f"{o} = {fn}" for o, fn in c["outputs"].items()) + ".", "",
         "## Pins", "", "| pin | direction | capacitance tt / ss (fF) | notes |", "|---|---|---|---|"]
    for p, role in c["pins"].items():
        if role == "input":
            L.append(f"| {p} | input | {attr('tt', p, 'capacitance') * 1e3:.2f} / {attr('ss', p, 'capacitance') * 1e3:.2f} | |")
        elif role == "output" and p in c.get("pulses", {}):
            L.append(f"| {p} | output | - | one {'high' if c['pulses'][p] else 'low'} pulse per rising {c['inputs'][0]}; "
                     f"max_capacitance {attr('tt', p, 'max_capacitance') * 1e3:.1f} fF |")
        elif role == "output":
            L.append(f"| {p} | output | - | {c['outputs'][p]}; max_capacitance {attr('tt', p, 'max_capacitance') * 1e3:.1f} fF |")
        else:
            L.append(f"| {p} | supply | - | {role} |")
    L += head_lines(c, counts, info)
    L += ["## Timing and power (from the Liberty files)", "",
          f"Input slew {S[si]} ns (20-80 %); delays 50 % -> 50 %; each value is the worse of the other inputs' states "
          "of that sense (the Liberty table).", "",
          "| quantity | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) |", "|---|---|---|"]
    for o in c["outputs"]:
        for p in c["inputs"]:
            for sense in ("positive_unate", "negative_unate"):
                tm = (p, "combinational," + sense)
                try:
                    lv("tt", o, tm, "cell_rise", si, 0)
                except KeyError:
                    continue
                for j in (0, len(LD) - 1):
                    L.append(f"| {p}->{o} ({sense.split('_')[0]}) rise / fall at {LD[j] * 1e3:.1f} fF (ps) | " + both(
                        lambda cn: (lv(cn, o, tm, "cell_rise", si, j) * 1e3, lv(cn, o, tm, "cell_fall", si, j) * 1e3),
                        "{:.0f} / {:.0f}") + " |")
            L.append(f"| internal energy, {o} rise / fall caused by {p} at {LD[0] * 1e3:.1f} fF (fJ) | " + both(
                lambda cn: (lv(cn, o, None, f"internal_power({p})/rise_power", si, 0) * 1e3,
                            lv(cn, o, None, f"internal_power({p})/fall_power", si, 0) * 1e3), "{:.1f} / {:.1f}") + " |")
    for o, pol in c.get("pulses", {}).items():
        p = c["inputs"][0]
        tm = (p, "combinational_rise")
        lead, trail = ("rise", "fall") if pol else ("fall", "rise")
        for j in (0, len(LD) - 1):
            L.append(f"| {p} rise -> {o} leading / trailing edge at {LD[j] * 1e3:.1f} fF (ps); pulse width | " + both(
                lambda cn: (lv(cn, o, tm, f"cell_{lead}", si, j) * 1e3, lv(cn, o, tm, f"cell_{trail}", si, j) * 1e3,
                            (lv(cn, o, tm, f"cell_{trail}", si, j) - lv(cn, o, tm, f"cell_{lead}", si, j)) * 1e3),
                "{:.0f} / {:.0f}; {:.0f}") + " |")
    L.append("| leakage, mean over input states (nW) | " + both(
        lambda cn: float(cellattr(cn, "cell_leakage_power")), "{:.3f}") + " |")
    if c["kind"] == "gen" and not cmpres:
        L += ["", "## Kit comparison", "", c.get("no_compare", "")]
    if cmpres:
        ours, kit = cmpres["pair"]
        L += ["", f"## Beside the kit ({kit}, extracted by Magic from the kit GDS, same bench)", "",
              "One input toggling every 5 ns with 50 ps (10-90 %) ramps, the other inputs at 0, 2 fF on the output. "
              "C(pin): charge through the input's source over an edge / VDD, mean of rise and fall. Energy: drawn from "
              "VPWR per input transition, mean of rise and fall, including charging the 2 fF (the input driver's own "
              "energy is not included). Delay 50 % -> 50 % at the 2 fF load.", "",
              f"| quantity | corner | {ours} | {kit} | ratio |", "|---|---|---|---|---|"]
        L += sim_compare_rows(cmpres)
    L += ["", "## Limits", "",
          f"The Liberty tables span input slews {S[0]}-{S[-1]} ns and loads {LD[0] * 1e3:.1f}-{LD[-1] * 1e3:.1f} fF "
          "(points of the kit's index). Characterization fails loudly (no table is written) if an output does not "
          "settle within 2 % of the rail inside its window.", ""]
    for n in c.get("notes", []):
        L.append(f"- {n}")
    L.append("")
    return L


def cg_sheet(c, libs, counts, info, cmpres):
    """The clock gate (kind 'cg'): pins, CLK->GCLK timing, setup/hold of the enable inputs, leakage, the
    protocol (sim/cells.json 'protocol' paragraphs) with its numbers from the Liberty files, the kit comparison."""
    name, ck, o = c["name"], c["clock"], c["outs"][0]
    S, LD, CS = c["slews"], c["loads"], c["constraint_slews"]
    si = c["cap_slew_index"]
    lv, attr, cellattr = lib_access(libs, name)
    L = [f"# {name}", "",
         f"Generated by `python3 sim/datasheet.py --cell {name}` from lib/liberty/, sim/cells.json, the cell's build "
         "and a re-run bench (sim/compare.py); do not edit by hand.", "",
         f"![layout of {name}]({name}.png)", "",
         f"**Function.** {c['function']}.", "",
         "## Pins", "", "| pin | direction | capacitance tt / ss (fF) | notes |", "|---|---|---|---|"]
    notes = {"D": "the bit's data input (the same net as the flop's D)", "QB": "the flop's QB output (never Q)",
             ck: "the ungated clock, rising edge", o: "to the flop's CLK pin"}
    for p, role in c["pins"].items():
        if role in ("input", "clock"):
            L.append(f"| {p} | input | {attr('tt', p, 'capacitance') * 1e3:.2f} / {attr('ss', p, 'capacitance') * 1e3:.2f} "
                     f"| {notes.get(p, '')} |")
        elif role == "output":
            L.append(f"| {p} | output | - | {notes.get(p, '')}; max_capacitance {attr('tt', p, 'max_capacitance') * 1e3:.1f} fF |")
        else:
            L.append(f"| {p} | supply | - | {role} |")
    L += head_lines(c, counts, info)
    tm = (ck, "combinational,positive_unate")
    L += ["## Timing and power (from the Liberty files)", "",
          f"Input slew {S[si]} ns (20-80 %); delays 50 % -> 50 %; CLK->{o} with D differing from Q (enabled).", "",
          "| quantity | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) |", "|---|---|---|"]
    for j in (0, 2, len(LD) - 1):
        L.append(f"| {ck}->{o} rise / fall at {LD[j] * 1e3:.1f} fF (ps) | " + both(
            lambda cn: (lv(cn, o, tm, "cell_rise", si, j) * 1e3, lv(cn, o, tm, "cell_fall", si, j) * 1e3),
            "{:.0f} / {:.0f}") + " |")
    nc = len(CS)
    for dp in c["data_pins"]:
        for kind in ("setup", "hold"):
            L.append(f"| {kind} {dp} rise / fall, fastest slews (ps) | " + both(
                lambda cn: (lv(cn, dp, (ck, f"{kind}_rising"), "rise_constraint", 0, 0) * 1e3,
                            lv(cn, dp, (ck, f"{kind}_rising"), "fall_constraint", 0, 0) * 1e3), "{:.0f} / {:.0f}") + " |")
            L.append(f"| {kind} {dp}, worst over the {nc}x{nc} table (ps) | " + both(
                lambda cn: max(lv(cn, dp, (ck, f"{kind}_rising"), f"{d}_constraint", i, j) * 1e3
                               for d in ("rise", "fall") for i in range(nc) for j in range(nc)), "{:.0f}") + " |")
    L.append(f"| internal energy of a {o} pulse, rise / fall at {LD[0] * 1e3:.1f} fF (fJ) | " + both(
        lambda cn: (lv(cn, o, None, f"internal_power({ck})/rise_power", si, 0) * 1e3,
                    lv(cn, o, None, f"internal_power({ck})/fall_power", si, 0) * 1e3), "{:.1f} / {:.1f}") + " |")
    L.append("| leakage, mean over CLK/D/QB states (nW) | " + both(
        lambda cn: float(cellattr(cn, "cell_leakage_power")), "{:.3f}") + " |")
    # the protocol, with the numbers it depends on
    def worst(cn, kind, dp):
        return max(lv(cn, dp, (ck, f"{kind}_rising"), f"{d}_constraint", i, j)
                   for d in ("rise", "fall") for i in range(nc) for j in range(nc)) * 1e3
    L += ["", "## Protocol", ""]
    L += c.get("protocol", [])
    L += ["", "Timing relation to CLK, from the tables above (worst over the slew tables):", ""]
    for cn in ("tt", "ss"):
        L.append(f"- {cn}: D must be stable from {worst(cn, 'setup', 'D'):.0f} ps before the rising {ck} until "
                 f"{worst(cn, 'hold', 'D'):.0f} ps after it for the detector, and QB from {worst(cn, 'setup', 'QB'):.0f} ps "
                 f"before: the flop's new QB must settle that long before the next rising {ck}. {o} rises "
                 f"{lv(cn, o, tm, 'cell_rise', si, 0) * 1e3:.0f}-{lv(cn, o, tm, 'cell_rise', si, len(LD) - 1) * 1e3:.0f} ps "
                 f"after {ck} ({LD[0] * 1e3:.1f}-{LD[-1] * 1e3:.1f} fF), so the flop's D hold against the ungated {ck} is "
                 f"its own hold plus that delay.")
    if cmpres:
        ours, kit = cmpres["pair"]
        L += ["", f"## Beside the kit ({kit}: {c.get('compare_note', '')})", "",
              "200 MHz clock, 50 ps (10-90 %) ramps, D and QB static, 5 fF on GCLK (about one flip-flop clock pin). "
              "Held: D equals Q, no GCLK pulse; enabled: D differs from Q, GCLK pulses every cycle. C(CLK): charge "
              "through the CLK source over a full edge / VDD, mean of rise and fall. Energy drawn from VPWR per cycle.", "",
              f"| quantity | corner | {ours} | {kit} | ratio |", "|---|---|---|---|---|"]
        L += sim_compare_rows(cmpres)
    L += ["", "## Limits", "",
          f"The Liberty tables span input slews {S[0]}-{S[-1]} ns and loads {LD[0] * 1e3:.1f}-{LD[-1] * 1e3:.1f} fF.", ""]
    for n in c.get("notes", []):
        L.append(f"- {n}")
    L.append("")
    return L


def sim_compare_rows(cmpres):
    import compare
    ours, kit = cmpres["pair"]
    R = {tuple(k.split("/")): v for k, v in cmpres["results"].items()}
    return compare.table(R, ours, kit, cmpres["corners"]).splitlines()[2:]


def flop_sheet(c, libs, counts, info, margins, cmpres):
    name, ck, dp = c["name"], c["clock"], c["data"]
    pair = cmpres is not None
    outs = c["outs"]
    S, LD, CS = c["slews"], c["loads"], c["constraint_slews"]
    si = c["cap_slew_index"]

    lv, attr, cellattr = lib_access(libs, name)
    L = [f"# {name}", "",
         f"Generated by `python3 sim/datasheet.py --cell {name}` from lib/liberty/, sim/cells.json, the cell's build "
         "and re-run benches (sim/compare.py, sim/margin.py); do not edit by hand.", "",
         f"![layout of {name}]({name}.png)", "",
         f"**Function.** {c['function']}: on the rising edge of {ck}, "
         + ", ".join(f"{o} = {'D' if c['outputs'][o] else '!D'}" for o in outs) + ".", "",
         "## Pins", "", "| pin | direction | capacitance tt / ss (fF) | notes |", "|---|---|---|---|"]
    for p, role in c["pins"].items():
        if role in ("input", "clock"):
            capt = f"{attr('tt', p, 'capacitance') * 1e3:.2f} / {attr('ss', p, 'capacitance') * 1e3:.2f}"
            note = "clock, rising edge" if role == "clock" else "data"
            L.append(f"| {p} | input | {capt} | {note} |")
        elif role == "output":
            L.append(f"| {p} | output | - | {'Q' if c['outputs'][p] else 'complement of Q'}; "
                     f"max_capacitance {attr('tt', p, 'max_capacitance') * 1e3:.1f} fF |")
        elif role == "sleep_n":
            L.append(f"| {p} | input | {attr('tt', p, 'capacitance') * 1e3:.2f} / {attr('ss', p, 'capacitance') * 1e3:.2f} "
                     "| sleep enable: 1 awake (every table), 0 asleep (state lost) |")
        elif role == "standby_n":
            L.append(f"| {p} | input | {attr('tt', p, 'capacitance') * 1e3:.2f} / {attr('ss', p, 'capacitance') * 1e3:.2f} "
                     "| standby enable: 1 active (every table), 0 standby (state kept; CLK parked) |")
        else:
            L.append(f"| {p} | supply | - | {role} |")
    for p, what in c.get("aux_pins", {}).items():
        L.append(f"| {p} | input | {attr('tt', p, 'capacitance') * 1e3:.2f} / {attr('ss', p, 'capacitance') * 1e3:.2f} "
                 f"| {what} (the bit's load on that net) |")
    L += head_lines(c, counts, info)
    L += ["## Timing and power (from the Liberty files)", "",
          f"Input slew {S[si]} ns (20-80 %), loads as stated; delays 50 % -> 50 %.", "",
          "| quantity | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) |", "|---|---|---|"]

    for o in outs:
        for j in (0, len(LD) - 1):
            L.append(f"| {ck}->{o} rise / fall at {LD[j] * 1e3:.1f} fF (ps) | " + both(
                lambda cn: (lv(cn, o, (ck, "rising_edge"), "cell_rise", si, j) * 1e3,
                            lv(cn, o, (ck, "rising_edge"), "cell_fall", si, j) * 1e3), "{:.0f} / {:.0f}") + " |")
        L.append(f"| {o} transition rise / fall at {LD[0] * 1e3:.1f} fF (ps) | " + both(
            lambda cn: (lv(cn, o, (ck, "rising_edge"), "rise_transition", si, 0) * 1e3,
                        lv(cn, o, (ck, "rising_edge"), "fall_transition", si, 0) * 1e3), "{:.0f} / {:.0f}") + " |")
    for kind in ("setup", "hold"):
        L.append(f"| {kind} {dp} rise / fall, fastest slews (ps) | " + both(
            lambda cn: (lv(cn, dp, (ck, f"{kind}_rising"), "rise_constraint", 0, 0) * 1e3,
                        lv(cn, dp, (ck, f"{kind}_rising"), "fall_constraint", 0, 0) * 1e3), "{:.0f} / {:.0f}") + " |")
        L.append(f"| {kind} {dp}, worst over the {len(CS)}x{len(CS)} table (ps) | " + both(
            lambda cn: max(lv(cn, dp, (ck, f"{kind}_rising"), f"{d}_constraint", i, j) * 1e3
                           for d in ("rise", "fall") for i in range(len(CS)) for j in range(len(CS))), "{:.0f}") + " |")
    L.append(f"| min pulse width {ck} high / low, fastest slew (ps) | " + both(
        lambda cn: (lv(cn, ck, (ck, "min_pulse_width"), "rise_constraint", 0) * 1e3,
                    lv(cn, ck, (ck, "min_pulse_width"), "fall_constraint", 0) * 1e3), "{:.0f} / {:.0f}") + " |")
    L.append(f"| {ck} pin internal energy rise / fall, no output change (fJ) | " + both(
        lambda cn: (lv(cn, ck, None, "internal_power()/rise_power", si) * 1e3,
                    lv(cn, ck, None, "internal_power()/fall_power", si) * 1e3), "{:.1f} / {:.1f}") + " |")
    o0 = outs[0]
    L.append(f"| internal energy of a capture, {o0} rise / fall at {LD[0] * 1e3:.1f} fF (fJ, per output) | " + both(
        lambda cn: (lv(cn, o0, None, f"internal_power({ck})/rise_power", si, 0) * 1e3,
                    lv(cn, o0, None, f"internal_power({ck})/fall_power", si, 0) * 1e3), "{:.1f} / {:.1f}") + " |")
    sp = next((p for p, r in c["pins"].items() if r in ("sleep_n", "standby_n")), None)
    keep = sp is not None and c["pins"][sp] == "standby_n"
    L.append(f"| leakage{(' active' if keep else ' awake') if sp else ''}, mean over CLK/D/Q states (nW) | " + both(
        lambda cn: float(cellattr(cn, "cell_leakage_power")), "{:.3f}") + " |")
    if keep:
        def standby(cn):
            v = [float(cellattr(cn, f"leakage_power(!{sp}&{'' if a else '!'}{ck}&{'' if b else '!'}{dp}&{'' if q else '!'}{outs[0]})/value"))
                 for a in (0, 1) for b in (0, 1) for q in (0, 1)]
            return min(v), max(v)
        L.append(f"| leakage in standby ({sp} = 0, state kept), min - max over CLK/D/Q states (nW) | "
                 + both(standby, "{:.3f} - {:.3f}") + " |")
        L.append(f"| leakage active ({sp} = 1), min - max over CLK/D/Q states (nW) | " + both(
            lambda cn: (min(float(cellattr(cn, f"leakage_power({sp}&{'' if a else '!'}{ck}&{'' if b else '!'}{dp}&{'' if q else '!'}{outs[0]})/value"))
                            for a in (0, 1) for b in (0, 1) for q in (0, 1)),
                        max(float(cellattr(cn, f"leakage_power({sp}&{'' if a else '!'}{ck}&{'' if b else '!'}{dp}&{'' if q else '!'}{outs[0]})/value"))
                            for a in (0, 1) for b in (0, 1) for q in (0, 1))), "{:.3f} - {:.3f}") + " |")
    elif sp:
        def asleep(cn):
            v = [float(cellattr(cn, f"leakage_power(!{sp}&{'' if a else '!'}{ck}&{'' if b else '!'}{dp})/value"))
                 for a in (0, 1) for b in (0, 1)]
            return min(v), max(v)
        L.append(f"| leakage asleep ({sp} = 0), min - max over CLK/D states (nW) | " + both(asleep, "{:.3f} - {:.3f}") + " |")
    L.append(f"| max_transition on inputs (ns) / max_capacitance on outputs (fF) | " + both(
        lambda cn: (attr(cn, ck, "max_transition"), attr(cn, o0, "max_capacitance") * 1e3), "{:.3f} / {:.1f}") + " |")
    mg = c.get("margin_spec", {"kind": "overlap"})
    if mg["kind"] == "none":
        L += ["", "## Clock-pulse margin", "", mg["reason"]]
    elif mg["kind"] == "pulse":
        core = (f"{mg['core'][0]} {mg['core'][1]}" if "core" in mg else
                "the cell's extracted netlist with PULSE and PULSEB cut from its generator (sim/bench.py cut_nets)")
        L += ["", "## Pulse-width margin (sim/pulse_margin.py)", "",
              f"Narrowest pulse that still captures 0 and 1 (bisection to 1 ps on an ideal PULSE/PULSEB source driving "
              f"{core}) against the pulse the cell's own generator makes (node {mg['node']} of the extracted netlist, "
              f"50 % width). {margin_setup(c)}", "",
              "| corner | narrowest pulse that captures (ps) | own generator's pulse (ps) | ratio | slack (ps) |",
              "|---|---|---|---|---|"]
    else:
        xclk = (" ".join(mg["xclk"]) if "xclk" in mg else
                "the cell's extracted netlist with CLKDB cut from its chain's last stage (sim/bench.py cut_nets), so the net "
                "keeps its extracted wire, coupling and gate capacitance")
        L += ["", "## CLK/CLKDB overlap margin (sim/margin.py)", "",
              "Narrowest CLK/CLKDB overlap that still captures 0 and 1 (bisection to 1 ps on an ideal CLKDB source falling "
              f"that long after CLK's 50 % point, driving {xclk}) against the overlap the cell's own chain makes (CLK 50 % "
              f"rise to CLKDB 50 % fall, extracted netlist). {margin_setup(c)}"
              + (f" Tied: {mg['ties'].replace('=', ' to ')} (awake)." if "ties" in mg else ""), "",
              "| corner | narrowest overlap that captures (ps) | own chain's overlap (ps) | ratio | slack (ps) |",
              "|---|---|---|---|---|"]
    for cn in (("tt", "ss") if mg["kind"] != "none" else ()):
        if cn in margins:
            v = margins[cn]
            L.append(f"| {cn} | {v[2]} | {v[3]} | {v[4]} | {v[5]}{'' if v[0] == 'PASS' else ' (FAIL)'} |")
        else:
            L.append(f"| {cn} | not measured | | | |")
    if pair:
        ours, kit = cmpres["pair"]
        R = cmpres["results"]
        arr = ("" if ours == name else
               f" The bench runs on {ours}: this bit in its slice (sim/shwrap.py 'gen', share 1/8), the extracted "
               "orslice_pulsegen driving it and the load of 8 bits, with 1/8 of the generator's supply and CLK charge "
               "on the bit's ports: C(CLK) and the energies are per bit, the generator's share included.")
        L += ["", f"## Beside the kit ({kit}, extracted by Magic from the kit GDS, same bench)", "",
              "200 MHz clock, 50 ps (10-90 %) ramps, 2 fF on Q, D moved while CLK is low. C(CLK): charge through the "
              "CLK source over a full edge / VDD, mean of the rising and the falling edge"
              + (" (the cell has a single clock pin; its CLKDB is made inside)." if ours == name else ".")
              + " Energy: drawn from VPWR per cycle (the clock driver's own C V^2 is not included)." + arr, "",
              f"| quantity | corner | {ours} | {kit} | ratio |", "|---|---|---|---|---|"]
        rows = [("C(CLK) (fF)", "c_clk", "{:.2f}"), ("energy per cycle, D held 0 (fJ)", "e_hold0", "{:.1f}"),
                ("energy per cycle, D held 1 (fJ)", "e_hold1", "{:.1f}"),
                ("energy per cycle, D toggling (fJ)", "e_toggle", "{:.1f}")]
        for label, key, fmt in rows:
            for cn in cmpres["corners"]:
                x, y = R[f"{ours}/{cn}"][key], R[f"{kit}/{cn}"][key]
                L.append(f"| {label} | {cn} | {fmt.format(x)} | {fmt.format(y)} | {x / y:.2f} |")
        for cn in cmpres["corners"]:
            x, y = R[f"{ours}/{cn}"], R[f"{kit}/{cn}"]
            L.append(f"| CLK->Q rise / fall at 2 fF (ps, for reference) | {cn} | {x['clk_q_rise_ps']:.0f} / "
                     f"{x['clk_q_fall_ps']:.0f} | {y['clk_q_rise_ps']:.0f} / {y['clk_q_fall_ps']:.0f} | "
                     f"{x['clk_q_rise_ps'] / y['clk_q_rise_ps']:.2f} / {x['clk_q_fall_ps'] / y['clk_q_fall_ps']:.2f} |")
    L += ["", "## Limits", "",
          f"The Liberty tables stop at {LD[-1] * 1e3:.1f} fF and {S[-1]} ns input slew (sim/cells.json). "
          "Characterization fails loudly (no table is written) if any table point does not capture or settle.", ""]
    for n in c.get("notes", []):
        L.append(f"- {n}")
    # consequences read off the Liberty numbers
    for cn in ("tt", "ss"):
        dcap = attr(cn, dp, "capacitance")
        mc = attr(cn, o0, "max_capacitance")
        if dcap > mc:
            L.append(f"- {cn}: the {dp} pin ({dcap * 1e3:.2f} fF) is larger than max_capacitance of {o0} "
                     f"({mc * 1e3:.1f} fF): {o0} cannot drive the {dp} of another {name} inside the tables.")
        hold = max(lv(cn, dp, (ck, "hold_rising"), f"{d}_constraint", i, j)
                   for d in ("rise", "fall") for i in range(len(CS)) for j in range(len(CS)))
        cq_min = min(lv(cn, o, (ck, "rising_edge"), t, i, j) for o in outs for t in ("cell_rise", "cell_fall")
                     for i in range(len(S)) for j in range(len(LD)))
        if hold > cq_min:
            L.append(f"- {cn}: the worst hold ({hold * 1e3:.0f} ps) exceeds the fastest {ck}->output delay "
                     f"({cq_min * 1e3:.0f} ps): flops of this cell in direct succession (a shift register) "
                     "violate hold without added delay.")
    L.append("")
    return L


if __name__ == "__main__":
    sys.exit(main())
