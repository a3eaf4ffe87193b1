#!/usr/bin/env python3
"""CPSFF sign-off, rebuilt from source: the cell (from schematics/cpsff.cdl through the placement model),
Magic DRC (full) and the KLayout deck on the cell, the cell between tap cells and a 3x3 abutment array;
netgen LVS of the Magic-extracted netlist against the schematic; the clocked-transistor count on both;
ngspice on the extracted netlist with parasitic C at tt and ss against the Verilog model; the CLK/CLKDB
overlap margin at ss. Planted faults that must fail: D and CLK swapped (simulation), M3's gate contact
removed from the layout (LVS), an extra clocked device (count). Writes reports/cpsff.md."""
import os
import re
import subprocess
import sys
import time

from checks import REPO, finish, orslice, record, step
import signoff

PY = sys.executable
OUT = os.path.join(REPO, "build")
DIR = os.path.join(OUT, "cpsff")
WD = os.path.join(DIR, "work")
GDS = os.path.join(DIR, "orslice_cpsff.gds")
SCH = os.path.join(REPO, "schematics", "cpsff.cdl")
XSCH = os.path.join(REPO, "schematics", "cpsff_xclk.cdl")
CELL = "orslice_cpsff"


def tool(*args, timeout=900):
    r = subprocess.run([PY, *args], capture_output=True, text=True, timeout=timeout, cwd=REPO)
    return r.returncode, (r.stdout + r.stderr).strip()


def openroad_block():
    """OpenROAD reads the tech LEF and ours, then places and routes a 4-bit shift register of the cell."""
    wd = os.path.join(WD, "openroad")
    os.makedirs(wd, exist_ok=True)
    env = {"LEF": os.path.join(DIR, f"{CELL}.lef"), "NETLIST": os.path.join(REPO, "flow", "openroad", "shift4.v"), "TOP": "shift4", "OUT": wd}
    rc, out = signoff._run([signoff._tool("openroad"), "-no_init", "-exit", os.path.join(REPO, "flow", "openroad", "pnr_small.tcl")],
                           wd, 900, env=env, log=os.path.join(wd, "openroad.log"), what="openroad")
    m = re.search(r"^DRVS (\d+)", out, re.M)
    err = re.search(r"OPENROAD_SCRIPT_ERROR: .*", out)
    return rc, (err.group(0) if err else f"routed, {m.group(1)} DRC violations" if m else "no DRVS line"), (int(m.group(1)) if m else None)


def main():
    os.makedirs(WD, exist_ok=True)
    t0 = time.monotonic()
    step(f"{CELL}: placement model, drawing, connectivity and rule checks")
    print(orslice("build", "cpsff", "--out", OUT).strip())
    build_s = time.monotonic() - t0
    info = dict(l.split("\t", 1) for l in open(os.path.join(DIR, f"{CELL}.tsv")).read().splitlines())
    devices = [l.split("\t") for l in open(os.path.join(DIR, f"{CELL}.devices.tsv")).read().splitlines()[1:]]

    step(f"{CELL}: extraction (for LVS and simulation)")
    lay, pex = signoff.extract(GDS, CELL, WD)

    step(f"{CELL}: DRC, LVS, count, simulation and margin in parallel")
    damaged = os.path.join(WD, f"{CELL}_m3_gate_open.gds")
    m3 = next(d for d in devices if d[0] == "XM3")
    orslice("damage", GDS, CELL, "licon1", m3[2], m3[3], damaged)
    extra = os.path.join(WD, f"{CELL}.extra_clocked.spice")
    text = open(lay).read()
    with open(extra, "w") as f:
        f.write(re.sub(r"(\.ends)", "Xplanted Q CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\\1", text, count=1))
    drc_cells = [CELL, f"{CELL}_tapped", f"{CELL}_array3x3"]
    jobs = [("magic-drc", signoff.magic_drc, (GDS, drc_cells, WD))]
    jobs += [(f"klayout-drc {c}", signoff.klayout_drc, (GDS, c, WD, 900, 1)) for c in drc_cells]
    jobs += [
        ("lvs", signoff.lvs, (lay, CELL, SCH, "cpsff", WD)),
        ("lvs m3-gate-open", lambda: (signoff.extract(damaged, CELL, os.path.join(WD, "damaged")),
                                     signoff.lvs(os.path.join(WD, "damaged", f"{CELL}.lvs.spice"), CELL, SCH, "cpsff", os.path.join(WD, "damaged")))[1], ()),
        ("count schematic", tool, (os.path.join(REPO, "flow", "clock_count.py"), SCH, "--subckt", "cpsff", "--expect", "4")),
        ("count extracted", tool, (os.path.join(REPO, "flow", "clock_count.py"), lay, "--subckt", CELL, "--expect", "4")),
        ("count planted", tool, (os.path.join(REPO, "flow", "clock_count.py"), extra, "--subckt", CELL, "--expect", "4")),
        ("sim tt,ss", tool, (os.path.join(REPO, "sim", "run_func.py"), pex, CELL, "--corner", "tt,ss", "--cycles", "40", "--seed", "3", "--workdir", os.path.join(WD, "func"))),
        ("sim D/CLK swapped", tool, (os.path.join(REPO, "sim", "run_func.py"), pex, CELL, "--corner", "tt", "--cycles", "32", "--seed", "3", "--ports", "D=CLK,CLK=D", "--workdir", os.path.join(WD, "swapped"))),
        ("openroad", openroad_block, ()),
        ("margin ss", tool, (os.path.join(REPO, "sim", "margin.py"), "--corner", "ss", "--xclk", XSCH, "cpsff_xclk", "--full", pex, CELL, "--clkdb-node", "xf.CLKDB", "--workdir", os.path.join(WD, "margin"))),
    ]
    n = int(os.environ.get("JOBS", os.cpu_count() or 2))
    res = signoff.run_parallel(jobs, n)

    def ok_or_fail(label):
        r = res[label]
        if isinstance(r, Exception):
            record(False, label, str(r))
            return None
        return r

    drc = ok_or_fail("magic-drc")
    if drc is not None:
        for c in drc_cells:
            errs = drc.get(c, [])
            record(not errs, f"magic-drc {c}", f"{len(errs)} errors " + "; ".join(sorted({r for r, _ in errs}))[:300])
    for c in drc_cells:
        r = ok_or_fail(f"klayout-drc {c}")
        if r is not None:
            record(not r, f"klayout-drc {c}", f"{len(r)} errors " + "; ".join(sorted({k for k, _ in r}))[:300])
    r = ok_or_fail("lvs")
    if r is not None:
        record(r[0], "lvs against schematics/cpsff.cdl", r[1])
    r = ok_or_fail("lvs m3-gate-open")
    if r is not None:
        record(not r[0], "planted fault: M3 gate contact removed -> LVS fails", r[1])
    counts = {}
    for label, want_rc in (("count schematic", 0), ("count extracted", 0), ("count planted", 1)):
        r = ok_or_fail(label)
        if r is not None:
            counts[label] = r[1]
            what = "planted fault: extra clocked device -> count invariant breaks" if label == "count planted" else f"{label}: 4 clocked transistors"
            record(r[0] == want_rc, what, r[1].splitlines()[-1] if r[1] else "")
    r = ok_or_fail("sim tt,ss")
    if r is not None:
        for corner in ("tt", "ss"):
            line = next((l for l in r[1].splitlines() if re.match(rf"(PASS|FAIL) {corner}\b", l)), "no result line")
            record(r[0] == 0 and line.startswith("PASS"), f"extracted (with C) vs Verilog at {corner}", line)
    r = ok_or_fail("sim D/CLK swapped")
    if r is not None:
        record(r[0] != 0 and "FAIL" in r[1], "planted fault: D and CLK swapped -> simulation disagrees", r[1].splitlines()[-1] if r[1] else "")
    r = ok_or_fail("openroad")
    if r is not None:
        record(r[0] == 0 and r[2] == 0, "OpenROAD reads the LEF and routes a 4-bit shift register with 0 DRC violations", r[1])
    r = ok_or_fail("margin ss")
    margin_line = "not measured"
    if r is not None:
        margin_line = next((l for l in r[1].splitlines() if l.startswith(("PASS", "FAIL"))), r[1][-300:])
        record(r[0] == 0 and margin_line.startswith("PASS"), "ss: the cell's own chain gives a wider overlap than the narrowest that captures", margin_line)

    os.makedirs(os.path.join(REPO, "reports"), exist_ok=True)
    with open(os.path.join(REPO, "reports", "cpsff.md"), "w") as f:
        f.write(f"""# orslice_cpsff

Rebuilt and measured by `tests/run_cpsff.py` (part of `make test`); this file is rewritten on every run.

| quantity | value |
|---|---|
| cell | {CELL}, {info['width_um']} x {info['height_um']} um = {info['area_um2']} um2 |
| transistors (schematic) | {info['transistors']} |
| clocked transistors (gate on CLK or CLKDB) | schematic: {counts.get('count schematic', '?').splitlines()[-1]}; extracted: {counts.get('count extracted', '?').splitlines()[-1]} |
| placement model | z3 (QF_LIA), solved in {int(info['solve_ms']) / 1000:.1f} s, proven optimal: {info['optimal']} |
| objective: clock-net wire capacitance proxy | {info['clock_cost']} (met1/met2 area x length, tech areacap) |
| CLK spine | {info['spines']} |
| overlap margin at ss (ideal CLKDB bisection on schematics/cpsff_xclk.cdl vs the cell's own chain, extracted with C) | {margin_line} |
""")
    print(f"bench: cpsff build {build_s:.1f} s")
    finish()


if __name__ == "__main__":
    main()
