#!/usr/bin/env python3
"""Cell sign-off, rebuilt from source, for every library cell named on the command line (default: all):
the cell from its schematic through the placement model; Magic DRC (full) and the KLayout deck on the
cell, the cell between tap cells and a 3x3 abutment array; netgen LVS of the Magic-extracted netlist
against the schematic; the clocked-transistor count on both; ngspice on the extracted netlist with
parasitic C at tt and ss against the Verilog model (flops: random D; combinational cells: exhaustive).
CPSFF adds the CLK/CLKDB overlap margin at ss, OpenROAD placing and routing a 4-bit shift register from
the LEF, and planted faults that must fail: D and CLK swapped (simulation), M3's gate contact removed
(LVS), an extra clocked device (count). Issue 5: CDMFF and CDFF as CPSFF (with run_func --glitch); the chain-less
variants (cpsff_sh, cdmff_sh, cdff_sh) simulated as 8 extracted bits on the extracted pulsegen (bit 0 against the
model; C(CLK) per bit = the slice's / 8); MT-CPSFF (footer, hvt header) with S tied active against the model, the
sleep bench on the extracted netlist (sleep leakage below active, Q right on the first edges after wake, tt and
ss) and the geometric check that S rides its own met2 spine clear of the met1 rails (flow/rail_clear.py, with a
planted via that must be caught). Counts use one rule for every cell: gate on CLK, CLKDB, PULSE or PULSEB.
Writes reports/<cell>.md."""
import os
import re
import shutil
import sys
import time

from checks import REPO, finish, orslice, readme_figure, readme_states, readme_text, record, run_tool, step
from atomic import write_atomic  # flow/atomic.py (checks puts flow/ on the path)
import signoff

PY = sys.executable
OUT = os.path.join(REPO, "build")

# cell: (clocked transistors expected, kind, Verilog model)
CELLS = {
    "cpsff": (4, "flop", "models/cpsff.v"),
    "xor2": (0, "comb", "models/xor2.v"),
    "xnor2": (0, "comb", "models/xnor2.v"),
    "xor3": (0, "comb", "models/xor3.v"),
    # eq4: 52 devices placed as six floorplan blocks (CellSpec::library); exhaustive over its 256 inputs.
    "eq4": (0, "comb", "models/eq4.v"),
    # chgdet: the extracted detector clocking the CPSFF schematic, D moved at every phase of CLK, inside the
    # declared window of reports/chgdet_protocol.md (setup 250 / hold 500 ps), and random vs the Verilog models.
    "chgdet": (3, "chgdet", "models/chgdet.v"),
    # Issue 5.  pulsegen first: the chain-less variants are simulated in an 8-bit slice on its extracted netlist.
    "pulsegen": (8, "gen", None),
    "cdmff": (7, "flop", "models/cdmff.v"),
    "cdff": (13, "flop", "models/cdff.v"),
    "cpsff_sh": (2, "sh", "models/cpsff.v"),
    "cdmff_sh": (5, "sh", "models/cdmff.v"),
    "cdff_sh": (5, "sh", "models/cdff.v"),
    "mt_cpsff": (4, "mt", "models/mt_cpsff.v"),
    "mt_cpsff_hdr": (4, "mt", "models/mt_cpsff.v"),
    # Issue 10: CPSFF with a Type-2 SVL footer (m = 4): ACT tied active against the model, the standby bench on the
    # extracted netlist (sim/standby.py: standby leakage below active and beside the extracted mt_cpsff asleep, the
    # state retained through 2 ms of standby, tt and ss), ACT's spine clear of the rails, planted faults.
    "cpsff_svl2": (4, "svl", "models/cpsff_svl2.v"),
    # The buffer (hold fixing in the block): X = A, both edges of A at tt and ss against the model.
    "buf_2": (0, "comb", "models/buf_2.v"),
}
# Schematic file of a subcircuit kept in another cell's CDL (default schematics/<cell>.cdl).
CDL = {"cpsff_sh": "pulsegen", "cdmff_sh": "cdmff", "cdff_sh": "cdff"}
# The one counting rule (CIRCUITS.md): a transistor is clocked when its gate is on one of these nets.
CLOCK_NETS = "CLK,CLKDB,PULSE,PULSEB"
# Bits of the slice the chain-less variants are simulated in (pulsegen is sized for 8).
NBITS = 8
# Simulated with run_func --glitch (Q crosses mid-rail exactly once at an edge that changes it, never at one that
# holds it).  The CPSFF family (cpsff, cpsff_sh, mt_cpsff*) is signed off as CPSFF is, without it: extracted, its
# self-limiting reset leaves Q near mid-rail while capturing a 0 and Q crosses 50 % three times (measured on
# mt_cpsff_hdr at tt and ss; README, issue 5).
GLITCH = {"cdmff", "cdff", "cdmff_sh", "cdff_sh"}

# Per-bit clock load of both arrangements (issue 5): the standalone flops (own chain) and 8 chain-less bits sharing
# the pulsegen, all extracted (sim/clock_load.py --extracted); needs every one of these cells in the run.
CLOCK_LOAD_CELLS = ("pulsegen", "cpsff", "cdmff", "cdff", "cpsff_sh", "cdmff_sh", "cdff_sh")


# c-overlap: the narrowest overlap measured with CLKDB cut from the chain and with the chain overridden (ps apart at most)
OVERLAP_AGREE = 4.0
# c-overlap (../shared/cases/c-overlap): the cell the case measured, orslice_cpsff as `make` built it at this commit
# (before issue 28's output stage), rebuilt from this clone's history with that commit's generator and extracted as
# today; its narrowest overlap at ss must land within 5 % of the case's 334-338 ps.
OVERLAP_CASE = {"commit": "36ff117", "range_ps": (334.0, 338.0), "within": 0.05}


def overlap_agree(a, b):
    """The c-overlap agreement gate: the two ways' narrowest overlaps (ps) at most OVERLAP_AGREE apart."""
    return abs(a - b) <= OVERLAP_AGREE


def overlap_case_within(x):
    """The c-overlap case gate: the case's cell's overlap (ps) within OVERLAP_CASE['within'] of its range."""
    lo, hi = OVERLAP_CASE["range_ps"]
    w = OVERLAP_CASE["within"]
    return lo * (1 - w) <= x <= hi * (1 + w)


def overlap_gate_cases():
    """The two c-overlap gates just past and just inside the limits the README states ('within 4 ps of the cut',
    'within 5 % of 334-338 ps'), on each side: built from the statements, not from OVERLAP_AGREE / OVERLAP_CASE."""
    agree = float(readme_states(r"within ([0-9.]+) ps of the cut", "the c-overlap agreement"))
    for d, ok in ((agree + 0.1, False), (agree - 0.1, True)):
        for a, b in ((261.7, 261.7 + d), (261.7 + d, 261.7)):
            record(overlap_agree(a, b) == ok, f"c-overlap agreement gate: {a:.1f} vs {b:.1f} ps -> "
                   + ("passes" if ok else "fails"), f"the README states within {agree:g} ps")
    w = float(readme_states(r"within ([0-9.]+) % of 334-338 ps", "the c-overlap case's tolerance")) / 100
    for x, ok in ((334 * (1 - w) - 0.1, False), (334 * (1 - w) + 0.1, True), (338 * (1 + w) + 0.1, False),
                  (338 * (1 + w) - 0.1, True)):
        record(overlap_case_within(x) == ok, f"c-overlap case gate: {x:.1f} ps -> " + ("passes" if ok else "fails"),
               f"the README states within {w:.0%} of 334-338 ps")


def overlap_case(wd):
    """c-overlap on the case's own cell: (exit code, margin.py's output). The commit's tree from `git archive`, its
    orslice built into its own target dir, orslice_cpsff built, extracted by flow/signoff.py, sim/margin.py --cut."""
    commit = OVERLAP_CASE["commit"]
    wd = os.path.join(wd, "c_overlap")
    tree = os.path.join(wd, "tree")
    if os.path.isdir(tree):
        shutil.rmtree(tree)
    os.makedirs(tree)
    r = run_tool(["git", "-C", REPO, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}"], "command")
    if r.returncode != 0:
        return 2, f"commit {commit} is not in this clone's history: the case's cell cannot be rebuilt"
    arch = run_tool(["bash", "-c", f"git -C {REPO} archive {commit} | tar -x -C {tree}"], "command")
    if arch.returncode != 0:
        return 2, f"git archive {commit}: {(arch.stdout + arch.stderr).strip()[-300:]}"
    env = dict(os.environ, CARGO_TARGET_DIR=os.path.join(wd, "target"))
    b = run_tool(["cargo", "build", "-p", "orslice", "--locked", "--quiet"], "cargo", cwd=tree, env=env)
    if b.returncode != 0:
        return 2, f"cargo build of {commit}: {(b.stdout + b.stderr).strip()[-300:]}"
    o = run_tool([os.path.join(wd, "target", "debug", "orslice"), "build", "cpsff", "--out", os.path.join(wd, "build")],
                 "orslice", cwd=tree)
    if o.returncode != 0:
        return 2, f"orslice build cpsff at {commit}: {(o.stdout + o.stderr).strip()[-300:]}"
    pex = signoff.extract(os.path.join(wd, "build", "cpsff", "orslice_cpsff.gds"), "orslice_cpsff", os.path.join(wd, "work"))[1]
    return tool(os.path.join(REPO, "sim", "margin.py"), "--corner", "ss", "--cut", "--full", pex, "orslice_cpsff",
                "--clkdb-node", "xf.CLKDB", "--workdir", os.path.join(wd, "margin"))


def tool(*args):
    r = run_tool([PY, *args], "script", cwd=REPO)
    return r.returncode, (r.stdout + r.stderr).strip()


def openroad_block(d, cell, wd):
    """OpenROAD reads the tech LEF and ours, then places and routes a 4-bit shift register of the cell."""
    wd = os.path.join(wd, "openroad")
    os.makedirs(wd, exist_ok=True)
    env = {"LEF": os.path.join(d, f"{cell}.lef"), "NETLIST": os.path.join(REPO, "flow", "openroad", "shift4.v"), "TOP": "shift4", "OUT": wd}
    rc, out = signoff._run([signoff._tool("openroad"), "-no_init", "-exit", os.path.join(REPO, "flow", "openroad", "pnr_small.tcl")],
                           wd, "openroad", env=env, log=os.path.join(wd, "openroad.log"), what="openroad")
    m = re.search(r"^DRVS (\d+)", out, re.M)
    err = re.search(r"OPENROAD_SCRIPT_ERROR: .*", out)
    return rc, (err.group(0) if err else f"routed, {m.group(1)} DRC violations" if m else "no DRVS line"), (int(m.group(1)) if m else None)


def build(name):
    """Builds one cell; returns its directory, cell name, report fields and device table."""
    d = os.path.join(OUT, name)
    cell = f"orslice_{name}"
    t0 = time.monotonic()
    print(orslice("build", name, "--out", OUT).strip(), flush=True)
    info = dict(l.split("\t", 1) for l in open(os.path.join(d, f"{cell}.tsv")).read().splitlines())
    info["build_s"] = f"{time.monotonic() - t0:.1f}"
    devices = [l.split("\t") for l in open(os.path.join(d, f"{cell}.devices.tsv")).read().splitlines()[1:]]
    return d, cell, info, devices


def pex_path(name):
    return os.path.join(OUT, name, "work", f"orslice_{name}.pex.spice")


def extracted_slice(name, path):
    """Writes `slice_<name>`: the extracted pulsegen driving NBITS extracted <name> bits on one D (ports D CLK Q
    QB VPWR VGND; bit 0 drives Q/QB, the others load the clock nets).  Ports are connected by name."""
    gen, bit = pex_path("pulsegen"), pex_path(name)
    sys.path.insert(0, os.path.join(REPO, "sim"))
    import bench

    def call(inst, netlist, sub, nets):
        return f"{inst} {' '.join(nets[bench.ALIASES.get(p.upper(), p.upper())] for p in bench.subckt_ports(netlist, sub))} {sub}"
    sup = {"VPWR": "VPWR", "VGND": "VGND"}
    lines = [f"* slice_{name}: extracted orslice_pulsegen + {NBITS} x extracted orslice_{name} (written by tests/run_cells.py)",
             f".include {gen}", f".include {bit}", f".subckt slice_{name} D CLK Q QB VPWR VGND",
             call("XG", gen, "orslice_pulsegen", {"CLK": "CLK", "CLKDB": "CLKDB", "PULSE": "PULSE", "PULSEB": "PULSEB", **sup})]
    for i in range(NBITS):
        q, qb = ("Q", "QB") if i == 0 else (f"q{i}", f"qb{i}")
        nets = {"D": "D", "CLK": "CLK", "CLKDB": "CLKDB", "PULSE": "PULSE", "PULSEB": "PULSEB", "Q": q, "QB": qb, **sup}
        lines.append(call(f"XB{i}", bit, f"orslice_{name}", nets))
    lines.append(f".ends slice_{name}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def planted_set(views):
    """The KLayout set on one cell's three VIEWS with a spacing fault planted in the second: (errors per view, rules)."""
    import drc_set
    wd = os.path.join(OUT, "cells_klayout_planted")
    os.makedirs(wd, exist_ok=True)
    bad = drc_set.plant_spacing(views[1][0], views[1][1], os.path.join(wd, "planted.gds"))
    got = signoff.klayout_drc_set([(bad, v) for _, v in views], wd, 1, "planted")
    return [len(got[bad, v]) for _, v in views], {k for _, v in views for k, _ in got[bad, v]}


def cell_views(cell):
    """The layouts of a cell every DRC checks: alone, between tap cells, abutted 3 x 3."""
    return [cell, f"{cell}_tapped", f"{cell}_array3x3"]


def signoff_jobs(name, d, cell, devices):
    """The tool runs for one cell as (label, fn, args) jobs; results are judged in judge()."""
    clocked, kind, model = CELLS[name]
    wd = os.path.join(d, "work")
    gds = os.path.join(d, f"{cell}.gds")
    sch = os.path.join(REPO, "schematics", f"{CDL.get(name, name)}.cdl")
    lay, pex = signoff.extract(gds, cell, wd)
    views = cell_views(cell)
    j = [(f"{name} magic-drc", signoff.magic_drc, (gds, views, wd))]
    # the KLayout deck runs once on every cell's views together (main(): klayout-drc set)
    j += [(f"{name} lvs", signoff.lvs, (lay, cell, sch, name, wd))]
    count = os.path.join(REPO, "flow", "clock_count.py")
    j += [(f"{name} count schematic", tool, (count, sch, "--subckt", name, "--clock-nets", CLOCK_NETS, "--expect", str(clocked)))]
    j += [(f"{name} count extracted", tool, (count, lay, "--subckt", cell, "--clock-nets", CLOCK_NETS, "--expect", str(clocked)))]
    func = os.path.join(REPO, "sim", "run_func.py")
    glitch = ("--glitch",) if name in GLITCH else ()
    if kind == "sh":
        # NBITS extracted bits on the extracted pulsegen, bit 0 against the Verilog model (C(CLK) is the slice's).
        net = extracted_slice(name, os.path.join(wd, f"slice_{name}.spice"))
        j += [(f"{name} sim tt,ss", tool, (func, net, f"slice_{name}", "--corner", "tt,ss", "--cycles", "40", "--seed", "3", *glitch,
                                            "--model", os.path.join(REPO, model), "--module", name.removesuffix("_sh"), "--workdir", os.path.join(wd, "func")))]
    elif kind == "mt":
        tie = ("--ports", "S=VPWR", "--verilog-tie", "S=1")
        j += [(f"{name} sim tt,ss", tool, (func, pex, cell, "--corner", "tt,ss", "--cycles", "40", "--seed", "3", *glitch, *tie,
                                            "--model", os.path.join(REPO, model), "--module", "mt_cpsff", "--workdir", os.path.join(wd, "func")))]
        j += [(f"{name} sleep tt,ss", tool, (os.path.join(REPO, "sim", "sleep.py"), pex, cell, "--corner", "tt,ss", "--workdir", os.path.join(wd, "sleep")))]
        rail = os.path.join(REPO, "flow", "rail_clear.py")
        j += [(f"{name} sleep rail", tool, (rail, gds, "S", cell)), (f"{name} sleep rail planted", tool, (rail, "--plant", gds, "S", cell))]
    elif kind == "svl":
        tie = ("--ports", "ACT=VPWR", "--verilog-tie", "ACT=1")
        j += [(f"{name} sim tt,ss", tool, (func, pex, cell, "--corner", "tt,ss", "--cycles", "40", "--seed", "3", *tie,
                                            "--model", os.path.join(REPO, model), "--module", name, "--workdir", os.path.join(wd, "func")))]
        mt = pex_path("mt_cpsff")
        if not os.path.isfile(mt):
            # the reference: the extracted MT-CPSFF (its placement record replays in about a second)
            md, mcell, _, _ = build("mt_cpsff")
            signoff.extract(os.path.join(md, f"{mcell}.gds"), mcell, os.path.join(md, "work"))
        sb = os.path.join(REPO, "sim", "standby.py")
        ref = ("--ref", mt, "orslice_mt_cpsff", "--ref-enable", "S")
        j += [(f"{name} standby tt,ss", tool, (sb, pex, cell, "--corner", "tt,ss", *ref, "--workdir", os.path.join(wd, "standby")))]
        # planted faults: the p-SW chain's top device removed (VGNDV floats in standby), and ACT tied active
        nochain = os.path.join(wd, f"{cell}.no_psw.spice")
        with open(pex) as f:
            txt = f.read()
        top = [ln for ln in txt.splitlines() if "pfet" in ln and "VGNDV" in ln.split()[1:4]]
        with open(nochain, "w") as f:
            f.write("\n".join(ln for ln in txt.splitlines() if ln not in top) + "\n")
        j += [(f"{name} standby planted no-psw", lambda: (len(top), *tool(sb, nochain, cell, "--corner", "tt", "--workdir", os.path.join(wd, "standby_nopsw"))), ())]
        j += [(f"{name} standby planted act-tied", tool, (sb, pex, cell, "--corner", "tt", "--tie-enable", "--workdir", os.path.join(wd, "standby_tied")))]
        rail = os.path.join(REPO, "flow", "rail_clear.py")
        j += [(f"{name} act rail", tool, (rail, gds, "ACT", cell)), (f"{name} act rail planted", tool, (rail, "--plant", gds, "ACT", cell))]
        j += [(f"{name} m generator", tool, (os.path.join(REPO, "flow", "svl_cdl.py"), "4", os.path.join(wd, "cpsff_svl2_m4.cdl"), "--check"))]
    if kind == "flop":
        j += [(f"{name} sim tt,ss", tool, (func, pex, cell, "--corner", "tt,ss", "--cycles", "40", "--seed", "3",
                                            *glitch,
                                            "--model", os.path.join(REPO, model), "--module", name, "--workdir", os.path.join(wd, "func")))]
    elif kind == "chgdet":
        # The extracted detector clocking the CPSFF schematic: glitch-freedom with D moved at every
        # phase of CLK, and a random sequence against the Verilog models of detector and flop.
        chg = os.path.join(REPO, "sim", "run_chgdet.py")
        common = ("--det", pex, "--det-subckt", cell, "--corner", "tt,ss", "--tsu", "250", "--th", "500")
        j += [(f"{name} sim tt,ss", tool, (chg, "random", *common, "--cycles", "48", "--seed", "7", "--workdir", os.path.join(wd, "random")))]
        # 8 ngspice runs (4 chunks x tt/ss, 1,920 ns of transient per corner), JOBS at a time
        j += [(f"{name} sweep tt,ss", tool, (chg, "sweep", *common, "--step", "25", "--chunks", "4", "--workdir", os.path.join(wd, "sweep")))]
    elif kind == "comb":
        j += [(f"{name} sim tt,ss", tool, (os.path.join(REPO, "sim", "run_comb.py"), pex, cell, "--corner", "tt,ss", "--model", os.path.join(REPO, model),
                                            "--module", name, "--workdir", os.path.join(wd, "comb")))]
    if name == "cpsff":
        damaged = os.path.join(wd, f"{cell}_m3_gate_open.gds")
        m3 = next(x for x in devices if x[0] == "XM3")
        orslice("damage", gds, cell, "licon1", m3[2], m3[3], damaged)
        extra = os.path.join(wd, f"{cell}.extra_clocked.spice")
        with open(extra, "w") as f:
            f.write(re.sub(r"(\.ends)", "Xplanted Q CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\\1", open(lay).read(), count=1))
        dmg = os.path.join(wd, "damaged")
        j += [
            ("cpsff lvs m3-gate-open", lambda: (signoff.extract(damaged, cell, dmg), signoff.lvs(os.path.join(dmg, f"{cell}.lvs.spice"), cell, sch, name, dmg))[1], ()),
            ("cpsff count planted", tool, (count, extra, "--subckt", cell, "--expect", str(clocked))),
            ("cpsff sim D/CLK swapped", tool, (os.path.join(REPO, "sim", "run_func.py"), pex, cell, "--corner", "tt", "--cycles", "32", "--seed", "3",
                                                "--ports", "D=CLK,CLK=D", "--workdir", os.path.join(wd, "swapped"))),
            ("cpsff openroad", openroad_block, (d, cell, wd)),
            # the need on the extracted cell itself, CLKDB cut from the chain's last stage (issue 33, c-overlap), and the
            # same with the chain left on CLKDB and the ideal source overriding it
            ("cpsff margin ss", tool, (os.path.join(REPO, "sim", "margin.py"), "--corner", "ss", "--cut", "--full", pex, cell,
                                       "--clkdb-node", "xf.CLKDB", "--workdir", os.path.join(wd, "margin"))),
            ("cpsff margin ss override", tool, (os.path.join(REPO, "sim", "margin.py"), "--corner", "ss", "--override", "--full", pex,
                                                cell, "--clkdb-node", "xf.CLKDB", "--workdir", os.path.join(wd, "margin_override"))),
            ("cpsff margin c-overlap", overlap_case, (wd,)),
        ]
    return j


def judge(name, cell, info, res):
    def get(label):
        r = res[f"{name} {label}"]
        if isinstance(r, Exception):
            record(False, f"{name} {label}", str(r))
            return None
        return r

    views = cell_views(cell)
    drc = get("magic-drc")
    if drc is not None:
        for v in views:
            errs = drc.get(v, [])
            record(not errs, f"magic-drc {v}", f"{len(errs)} errors " + "; ".join(sorted({r for r, _ in errs}))[:300])
    for v in views:
        r = get(f"klayout-drc {v}")
        if r is not None:
            record(not r, f"klayout-drc {v}", f"{len(r)} errors " + "; ".join(sorted({k for k, _ in r}))[:300])
    r = get("lvs")
    if r is not None:
        record(r[0], f"{name} lvs against schematics/{name}.cdl", r[1])
    counts = {}
    for label in ("count schematic", "count extracted"):
        r = get(label)
        if r is not None:
            counts[label] = r[1].splitlines()[-1] if r[1] else ""
            record(r[0] == 0, f"{name} {label}: {CELLS[name][0]} clocked transistors", counts[label])
    kind = CELLS[name][1]
    r = get("sim tt,ss") if kind != "gen" else None
    sims = {}
    if r is not None:
        what = f"{NBITS} x {name} on the extracted pulsegen, bit 0" if kind == "sh" else name
        for corner in ("tt", "ss"):
            line = next((l for l in r[1].splitlines() if re.match(rf"(PASS|FAIL) {corner}\b", l)), "no result line: " + r[1][-200:])
            sims[corner] = line
            record(r[0] == 0 and line.startswith("PASS"), f"{what} extracted (with C) vs Verilog at {corner}", line)
    if kind == "mt":
        r = get("sleep tt,ss")
        if r is not None:
            for corner in ("tt", "ss"):
                for what, title in (("leakage", "sleep leakage below active leakage"), ("wake", "Q right on the first edges after wake")):
                    line = next((l for l in r[1].splitlines() if re.match(rf"(PASS|FAIL) {what} {corner}\b", l)), "no result line: " + r[1][-200:])
                    sims[f"{what} {corner}"] = line
                    record(r[0] == 0 and line.startswith("PASS"), f"{name} extracted, {corner}: {title}", line)
        r = get("sleep rail")
        if r is not None:
            record(r[0] == 0 and r[1].startswith("PASS"), f"{name}: S on its own met2 spine, never touching a met1 rail (geometric)", r[1])
        r = get("sleep rail planted")
        if r is not None:
            record(r[0] == 1 and r[1].startswith("FAIL"), f"planted fault: a via from {name}'s S spine to the VGND rail is caught", r[1][:300])
    if kind == "svl":
        r = get("standby tt,ss")
        if r is not None:
            for corner in ("tt", "ss"):
                for what, title in (("leakage", "standby leakage below active leakage (mt_cpsff asleep beside it)"),
                                    ("retained", "Q=0 and Q=1 retained through standby, right after wake without a capture")):
                    line = next((l for l in r[1].splitlines() if re.match(rf"(PASS|FAIL) {what} {corner}\b", l)), "no result line: " + r[1][-200:])
                    sims[f"{what} {corner}"] = line
                    record(r[0] == 0 and line.startswith("PASS"), f"{name} extracted, {corner}: {title}", line)
        r = get("standby planted no-psw")
        if r is not None:
            line = next((l for l in r[2].splitlines() if l.startswith("FAIL retained")), r[2][-300:])
            record(r[0] == 1 and r[1] == 1 and "FAIL retained" in r[2], "planted fault: p-SW chain's top device removed (VGNDV floats) -> retention fails", line[:400])
        r = get("standby planted act-tied")
        if r is not None:
            line = next((l for l in r[1].splitlines() if l.startswith("FAIL leakage")), r[1][-300:])
            record(r[0] == 1 and "FAIL leakage" in r[1], "planted fault: ACT tied active in standby -> the leakage check fails", line[:400])
        r = get("act rail")
        if r is not None:
            record(r[0] == 0 and r[1].startswith("PASS"), f"{name}: ACT on its own met2 spine, never touching a met1 rail (geometric)", r[1])
        r = get("act rail planted")
        if r is not None:
            record(r[0] == 1 and r[1].startswith("FAIL"), f"planted fault: a via from {name}'s ACT spine to the VGND rail is caught", r[1][:300])
        r = get("m generator")
        if r is not None:
            record(r[0] == 0 and r[1].startswith("PASS"), "flow/svl_cdl.py (m a parameter) reproduces the hand-written m = 4 chain", r[1])
    if CELLS[name][1] == "chgdet":
        r = get("sweep tt,ss")
        if r is not None:
            for corner in ("tt", "ss"):
                line = next((l for l in r[1].splitlines() if re.match(rf"(PASS|FAIL) {corner}\b", l)), "no result line: " + r[1][-200:])
                record(r[0] == 0 and line.startswith("PASS"), f"{name} extracted: no GCLK glitch with D moved at every phase of CLK at {corner}", line)
                sims[f"phase sweep {corner}"] = line
    margin_line = None
    if name == "cpsff":
        r = get("lvs m3-gate-open")
        if r is not None:
            record(not r[0], "planted fault: M3 gate contact removed -> LVS fails", r[1])
        r = get("count planted")
        if r is not None:
            record(r[0] == 1, "planted fault: extra clocked device -> count invariant breaks", r[1].splitlines()[-1] if r[1] else "")
        r = get("sim D/CLK swapped")
        if r is not None:
            record(r[0] != 0 and "FAIL" in r[1], "planted fault: D and CLK swapped -> simulation disagrees", r[1].splitlines()[-1] if r[1] else "")
        r = get("openroad")
        if r is not None:
            record(r[0] == 0 and r[2] == 0, "OpenROAD reads the LEF and routes a 4-bit shift register with 0 DRC violations", r[1])
        r, r2 = get("margin ss"), get("margin ss override")
        if r is not None:
            margin_line = next((l for l in r[1].splitlines() if l.startswith(("PASS", "FAIL"))), r[1][-300:])
            record(r[0] == 0 and margin_line.startswith("PASS"), "ss: the cell's own chain gives a wider overlap than the narrowest that captures", margin_line)
        if r is not None and r2 is not None:
            # c-overlap: the two ways of the same measurement (chain cut / chain overridden) agree
            need = [re.search(r"min overlap ([\d.]+) ps", x[1]) for x in (r, r2)]
            ok = all(need) and overlap_agree(float(need[0].group(1)), float(need[1].group(1)))
            record(ok, f"c-overlap: narrowest overlap at ss on the extracted cell, CLKDB cut vs overridden, within {OVERLAP_AGREE:g} ps",
                   " vs ".join(f"{m.group(1)} ps" if m else "no result" for m in need))
            readme_figure("c-overlap's two ways at ss (sim/margin.py --override, --cut)",
                          r"within [0-9.]+ ps of the cut \(([0-9.]+) vs ([0-9.]+) ps\)",
                          [m.group(1) if m else "no result" for m in need[::-1]])
        r = get("margin c-overlap")
        if r is not None:
            m = re.search(r"min overlap ([\d.]+) ps", r[1])
            lo, hi = OVERLAP_CASE["range_ps"]
            w = OVERLAP_CASE["within"]
            ok = m is not None and overlap_case_within(float(m.group(1)))
            own = re.search(r"own overlap ([\d.]+) ps, ratio ([\d.]+)", r[1])
            readme_figure("the case c-overlap's cell at ss (needed, made, ratio)",
                          r"extracted as today: ([0-9.]+) ps needed, ([0-9.]+) ps made \(ratio ([0-9.]+)\)",
                          [m.group(1), own.group(1), own.group(2)] if m and own else ["no result"])
            record(ok, f"c-overlap: the case's cell (orslice_cpsff at {OVERLAP_CASE['commit']}, rebuilt and extracted) needs "
                   f"{lo:g}-{hi:g} ps of overlap at ss within {w:.0%}",
                   next((ln for ln in r[1].splitlines() if ln.startswith(("PASS", "FAIL"))), r[1][-300:]))
    write_report(name, cell, info, counts, margin_line, sims)


def clock_load(sims, kind):
    """Per-bit C(CLK) (fF) from run_func's line; a slice's total is divided by its bits."""
    m = re.search(r"C\(CLK\) ([0-9.]+) fF", sims or "")
    return None if not m else float(m.group(1)) / (NBITS if kind == "sh" else 1)


def write_report(name, cell, info, counts, margin_line, sims=None):
    os.makedirs(os.path.join(REPO, "reports"), exist_ok=True)
    rows = [
        ("cell", f"{cell}, {info['width_um']} x {info['height_um']} um = {info['area_um2']} um2"),
        ("transistors (schematic)", info["transistors"]),
        ("clocked transistors", f"schematic: {counts.get('count schematic', '?')}; extracted: {counts.get('count extracted', '?')}"),
        ("placement model", f"OR-Tools CP-SAT (deterministic effort), proven optimal: {info['optimal']}; this build: {info.get('placement', 'searched')}, {int(info['solve_ms']) / 1000:.1f} s"),
        ("objective: clock-net wire capacitance proxy", f"{info['clock_cost']} (met1/met2 area x length x tech areacap)"),
        ("clock spines", info["spines"] or "none"),
    ]
    for k, v in (sims or {}).items():
        rows.append((f"extracted (with C), {k}", v))
        c = clock_load(v, CELLS[name][1]) if k in ("tt", "ss") else None
        if c is not None:
            per = f"per bit in an {NBITS}-bit slice sharing the extracted pulsegen" if CELLS[name][1] == "sh" else "standalone (own chain)"
            rows.append((f"clock load at {k}", f"C(CLK) {c:.2f} fF {per}"))
    if margin_line:
        rows.append(("overlap margin at ss (ideal CLKDB bisection on the extracted cell with CLKDB cut from its chain vs the "
                     "cell's own chain; sim/margin.py --cut)", margin_line))
    write_atomic(os.path.join(REPO, "reports", f"{name}.md"),
                 f"# {cell}\n\nRebuilt and measured by `tests/run_cells.py` (part of `make test`).\n\n| quantity | value |\n|---|---|\n"
                 + "".join(f"| {k} | {v} |\n" for k, v in rows) + (SVL_NOTE if CELLS[name][1] == "svl" else ""))


SVL_NOTE = """
Standby rows (sim/standby.py on the extracted netlists): `sb0`/`sb1` this cell holding Q = 0 / 1 with ACT = 0
(captured by a real CLK edge, then D moved to the complement, CLK parked low, 2 ms of standby, ACT back to 1, Q
sampled 3 ns later without an edge, then one edge must capture the new D); `ac` the same cell and stimulus with
ACT held at VDD (active leakage in the same state); `rf0`/`rf1` the extracted orslice_mt_cpsff with the same
stimulus on S, for comparison only. Currents are the mean I(VPWR) over the last 200 us of standby. "0-node max /
1-node min" are the extreme levels of the latch pair Q/QB over the standby interval: retention requires them to
stay on their own side of VDD/2 and the wake samples to equal the Verilog model (models/cpsff_svl2.v).
MT-CPSFF's footer leaves VGNDV floating (it rises past 1 V): less standby current, but its latch pair may cross
mid-rail and wake with the wrong Q (its rf rows show whether it did); the SVL's p-SW chain holds VGNDV near 0.5 V.
"""


def main():
    names = sys.argv[1:] or list(CELLS)
    for n in names:
        if n not in CELLS:
            raise SystemExit(f"run_cells: unknown cell {n} (known: {', '.join(CELLS)})")
    if any(CELLS[n][1] == "sh" for n in names):
        # the chain-less variants are simulated on the extracted pulsegen, whose jobs must come first
        names = ["pulsegen"] + [n for n in names if n != "pulsegen"]
    n_jobs = int(os.environ.get("JOBS", os.cpu_count() or 2))
    if "cpsff" in names:
        overlap_gate_cases()
    step(f"building {', '.join(names)} (placement model, drawing, connectivity and rule checks), {n_jobs} at a time")
    built = signoff.run_parallel([(n, build, (n,)) for n in names], n_jobs)
    jobs, ok = [], []
    for n in names:
        if isinstance(built[n], Exception):
            record(False, f"{n} build", str(built[n]))
            continue
        d, cell, info, devices = built[n]
        print(f"bench: {cell} built in {info['build_s']} s (solver optimal: {info['optimal']})")
        try:
            jobs += signoff_jobs(n, d, cell, devices)
        except (OSError, RuntimeError) as e:
            record(False, f"{n} extraction / set-up", str(e)[:300])
            continue
        ok.append((n, cell, info))
    # the KLayout deck once over every view of every cell (flow/drc_set.py), first: the longest single job
    kviews = [(os.path.join(built[n][0], f"{cell}.gds"), v) for n, cell, _ in ok for v in cell_views(cell)]
    if kviews:
        jobs.insert(0, ("klayout-drc set", signoff.klayout_drc_set, (kviews, os.path.join(OUT, "cells_klayout"), 1, "cells")))
        jobs.append(("klayout-drc set planted", planted_set, (kviews[:3],)))
    loaded = all(n in [x[0] for x in ok] for n in CLOCK_LOAD_CELLS)
    if loaded:
        jobs.append(("clock load", tool, (os.path.join(REPO, "sim", "clock_load.py"), "--extracted", "--corner", "tt,ss",
                                          "--workdir", os.path.join(OUT, "pulsegen", "work", "clock_load"))))
    step("DRC, LVS, counts, simulations in parallel")
    res = signoff.run_parallel(jobs, n_jobs)
    r = res.pop("klayout-drc set planted", None)
    if r is not None:
        record(not isinstance(r, Exception) and r[0] == [0, 1, 0] and r[1] == {"li.3"},
               f"KLayout deck over a set of views: a li.3 fault planted in {kviews[1][1]} alone is reported there alone",
               str(r) if isinstance(r, Exception) else f"errors per view {r[0]}, rules {sorted(r[1])}")
    kset = res.pop("klayout-drc set", None)
    for n, cell, _ in ok:
        for v in cell_views(cell):
            res[f"{n} klayout-drc {v}"] = kset if isinstance(kset, Exception) else kset[os.path.join(built[n][0], f"{cell}.gds"), v]
    for n, cell, info in ok:
        judge(n, cell, info, res)
    if loaded:
        clock_load_report(res["clock load"])
    readme_cells_table([n for n, _, _ in ok])
    finish()


def readme_cells_table(names):
    """The README's before -> after table of the flip-flops (issue 28) against the reports/<cell>.md this run wrote:
    each row's 'after' width, CLK->Q rise / fall (the fastest of the 40 cycles), C(CLK) and energy at tt."""
    readme = readme_text()
    rows = 0
    for n in names:
        cell = f"orslice_{n}"
        path = os.path.join(REPO, "reports", f"{n}.md")
        rep = open(path).read() if os.path.isfile(path) else ""
        w = re.search(r"^\| cell \| \S+, ([0-9.]+) x", rep, re.M)
        t = re.search(r"^\| extracted \(with C\), tt \| PASS tt: .*?CLK->Q rise (\d+)-\d+ ps; CLK->Q fall (\d+)-\d+ ps; "
                      r"C\(CLK\) ([0-9.]+) fF; E ([0-9.]+) fJ/cycle", rep, re.M)
        pat = (rf"\| {cell}(?: \([^|]*\))? \| [0-9.]+ -> ([0-9.]+) \| \d+ / \d+ -> (\d+) / (\d+) \| [0-9.]+ -> ([0-9.]+) \| "
               r"[0-9.]+ -> ([0-9.]+) \|")
        if f"| {cell} |" not in readme and f"| {cell} (" not in readme:
            continue        # the cell has no row in the table
        rows += 1
        readme_figure(f"{cell}'s row of the flip-flops' before -> after table (reports/{n}.md, tt)", pat,
                      [f"{float(w.group(1)):.2f}"] + list(t.groups()) if w and t else [f"no tt result in reports/{n}.md"])
    if "cpsff" in names:
        record(rows > 0, "README: the flip-flops' before -> after table has rows of this run's cells", f"{rows} rows")


def clock_load_report(r):
    """reports/pulsegen.md gets the per-bit clock load of both arrangements (sim/clock_load.py --extracted)."""
    if isinstance(r, Exception):
        record(False, "per-bit clock load, own chain vs shared pulsegen (extracted)", str(r)[:300])
        return
    rc, out = r
    rows = re.findall(r"^  (\w+)\s+(standalone|slice/8)\s+C\(CLK\) ([\d.]+)(?:, C\(\w+\) [\d.]+)*; E held ([\d.]+)", out, re.M)
    corners = re.findall(r"^(tt|ss): per-bit clock load", out, re.M)
    ok = rc == 0 and corners == ["tt", "ss"] and len(rows) == 12
    record(ok, "per-bit clock load, own chain vs shared pulsegen, 3 families at tt and ss (extracted, sim/clock_load.py)",
           "; ".join(f"{f} {k} {c} fF" for f, k, c, _ in rows[:6]) if ok else out[-300:])
    if not ok:
        return
    L = ["", "## Per-bit clock load: own chain against the shared pulsegen (extracted, with C)", "",
         "`sim/clock_load.py --extracted` (run by `tests/run_cells.py`): each flop standalone with its own chain or pulse",
         "generator, and 8 chain-less bits on one extracted orslice_pulsegen (all bits on one D, the slice's C(CLK) and",
         "energy divided by 8). C(CLK) = charge the CLK source delivers over each rising edge / VDD, D toggling; E = energy",
         "per cycle from VPWR and CLK with D held at 0 (the clock's own cost). 4 ns period, 50 ps ramps, 2 fF on every Q.", "",
         "| family | corner | own chain: C(CLK) per bit (fF) | shared pulsegen: C(CLK) per bit (fF) | own chain: E held (fJ) | shared: E held per bit (fJ) |",
         "|---|---|---|---|---|---|"]
    per = {}
    for cn, chunk in zip(corners, (rows[:6], rows[6:])):
        for fam, kind, cap, e in chunk:
            per[(cn, fam, kind)] = (float(cap), float(e))
    for fam in ("cpsff", "cdmff", "cdff"):
        for cn in corners:
            a, b = per[(cn, fam, "standalone")], per[(cn, fam, "slice/8")]
            L.append(f"| {fam} | {cn} | {a[0]:.2f} | {b[0]:.2f} | {a[1]:.1f} | {b[1]:.1f} |")
    path = os.path.join(REPO, "reports", "pulsegen.md")
    with open(path) as f:
        write_atomic(path, f.read() + "\n".join(L) + "\n")


if __name__ == "__main__":
    main()
