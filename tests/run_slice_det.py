#!/usr/bin/env python3
"""Sign-off of the double-edge 8-bit register slice slice8_det (issue 10), rebuilt from source.

Schematic first: sim/run_slice_det.py func on schematics/slice8_det.cdl at tt and ss (Q/PAR against
models/slice8_det.v, the per-bit clock gating at rising and falling edges, one pulse P per edge, the capture
window closing before D moves), and two planted schematic faults that bench must catch (the generator's
falling-edge product term removed; a detector whose clock AND ignores the enable).  Then the layout, as
slice8 (tests/run_slice.py): `orslice build slice8_det`; Magic DRC (full) and the KLayout deck on the slice,
abutted to itself and to its mirror about x and y; netgen LVS of the Magic-extracted slice against
schematics/slice8_det.cdl and a planted open (the via joining the clkb spine to P) that LVS must catch;
the same func bench on the extracted slice with parasitic C at tt and ss; the LEF read by OpenROAD; the
spine wire C; the slice spec (flow/slice_spec.py, both clock spines on P) with its planted faults; energy per cycle at an 8 ns clock beside the single-edge slice8 at 4 ns (same data rate),
both extracted (slice8 from build/slice8/orslice_slice8.gds, built first if absent).
Writes reports/slice8_det.md.  Heavy tools run JOBS (default 3) at a time."""
import os
import re
import shutil
import sys
import time

from checks import REPO, finish, orslice, record, run_tool, step, target
from atomic import write_atomic  # flow/atomic.py (checks puts flow/ on the path)
import signoff
# tests/run_slice.py, not sim/run_slice.py (sim/ modules put their folder first on the path)
sys.path.insert(0, os.path.join(REPO, "tests"))
import run_slice  # noqa: E402

PY = sys.executable
OUT = os.path.join(REPO, "build")
D = os.path.join(OUT, "slice8_det")
CELL = "orslice_slice8_det"
SCH = os.path.join(REPO, "schematics", "slice8_det.cdl")
VIEWS = [CELL, f"{CELL}_self_x", f"{CELL}_mirror_x", f"{CELL}_mirror_y"]
SIM = os.path.join(REPO, "sim", "run_slice_det.py")
HEIGHT_NM = 5440
TRACK9_NM = 4375  # cells/src/template.rs TRACKS[9]: the height of the clkb spine -> P wire in the generator row
# The relaxed operating point measured beside the strict bench at ss (sim/run_slice_det.py --period, --data-moves):
# a data edge every 5 ns, D held 1.6 ns after each edge.
RELAXED = ("5e-9", "1.6e-9")

# planted schematic faults: (name, file, line to replace, replacement, what must fail); the line is replaced in
# every schematics/ file that holds it (the detector's devices live in chgdet.cdl and in slicebit.cdl's copy)
FAULTS = [
    ("no falling-edge pulse (generator's c1.c4 term cut: MA2N gate on VGND)", "slicegen_det.cdl",
     "XMA2N PB c1 a2 VGND", "XMA2N PB VGND a2 VGND", "pulse"),
    ("ungated clock (detector's clock AND ignores the enable: N2X gate on VPWR)", "chgdet.cdl",
     "XN2X Y X y1 VGND", "XN2X Y VPWR y1 VGND", "gating"),
]


def func_lines(out):
    return {c: next((l for l in out.splitlines() if l.startswith(f"func {c}:")), None) for c in ("tt", "ss")}


def planted_schematic(name, fname, old, new, kind, wd):
    """A copy of the schematics with one line changed; the func bench at tt must fail on it, by the check
    named `kind` (pulse / gating errors counted in its result line)."""
    sd = os.path.join(wd, re.sub(r"\W+", "_", kind))
    shutil.rmtree(sd, ignore_errors=True)
    shutil.copytree(os.path.join(REPO, "schematics"), sd)
    hit = []
    for f in sorted(os.listdir(sd)):
        p = os.path.join(sd, f)
        text = open(p).read() if f.endswith(".cdl") else ""
        if old in text:
            with open(p, "w") as fh:
                fh.write(text.replace(old, new))
            hit.append(f)
    if fname not in hit:
        return False, f"{fname}: the line to plant ({old}) is not there"
    rc, out = run_slice.tool(SIM, "func", "--netlist", os.path.join(sd, "slice8_det.cdl"), "--subckt", "slice8_det", "--corner", "tt",
                             "--cycles", "12", "--workdir", os.path.join(sd, "run"))
    line = func_lines(out)["tt"] or out[-300:]
    m = re.search(rf"(\d+) {kind} errors", line)
    return rc == 1 and line.endswith("FAIL") and bool(m) and int(m.group(1)) > 0, line


def planted_open(gds, info, wd):
    """The slice without the via that joins the clkb spine to its li1 wire from the generator's P pin (top row):
    the bits' M6 gates float.  LVS must not match.  (Removing the li1 wire itself leaves the spine's mcon
    without li1 enclosure, which orslice's own rule check refuses to write.)"""
    x = int(round(float(info["clkdb_spine_x_um"]) * 1000))
    y = 8 * HEIGHT_NM + TRACK9_NM
    dmg = os.path.join(wd, f"{CELL}_clkb_open.gds")
    orslice("damage", gds, CELL, "via", str(x), str(y), dmg)
    pd = os.path.join(wd, "planted")
    lay, _ = signoff.extract(dmg, CELL, pd)
    return signoff.lvs(lay, CELL, SCH, "slice8_det", pd)


def rail_clear(gds, wd):
    """flow/rail_clear.py on the slice (the sleep net S must pass) and on a planted copy (via onto VGND: must fail)."""
    script = os.path.join(REPO, "flow", "rail_clear.py")
    out = []
    for extra in ([], ["--plant"]):
        r = run_tool([PY, script, *extra, gds, "S", CELL], "script", cwd=wd)
        out.append((r.returncode, (r.stdout + r.stderr).strip()))
    return out


def single_netlist(wd):
    """The single-edge slice8 of the same tree (its cells replay their placement records), built and
    Magic-extracted with C in our own work directory."""
    out = os.path.join(wd, "single")
    orslice("build", "slice8", "--out", out)
    _, pex = signoff.extract(os.path.join(out, "slice8", "orslice_slice8.gds"), "orslice_slice8", out)
    return pex


def main():
    n_jobs = min(3, int(os.environ.get("JOBS", os.cpu_count() or 2)))
    t0 = time.monotonic()
    wd = os.path.join(D, "work")
    os.makedirs(wd, exist_ok=True)
    step(f"schematic: func tt/ss and {len(FAULTS)} planted faults, {n_jobs} at a time; building slice8_det meanwhile")
    jobs = [("sch func", run_slice.tool, (SIM, "func", "--netlist", SCH, "--subckt", "slice8_det", "--corner", "tt,ss", "--cycles", "40",
                                          "--seed", "7", "--workdir", os.path.join(wd, "sch")))]
    jobs += [(f"fault {i}", planted_schematic, (*f, os.path.join(wd, "faults"))) for i, f in enumerate(FAULTS)]
    jobs += [("build", lambda: orslice("build", "slice8_det", "--out", OUT), ())]
    res = signoff.run_parallel(jobs, n_jobs)
    sch = {}
    r = res["sch func"]
    if isinstance(r, Exception):
        record(False, "schematic func", str(r)[:500])
    else:
        for c, line in func_lines(r[1]).items():
            sch[c] = line or r[1][-300:]
            record(r[0] in (0, 1) and bool(line) and line.endswith("PASS"), f"schematic slice8_det vs models/slice8_det.v, gating, pulse at {c}", sch[c])
    for i, f in enumerate(FAULTS):
        r = res[f"fault {i}"]
        if isinstance(r, Exception):
            record(False, f"planted schematic fault: {f[0]}", str(r)[:500])
        else:
            record(r[0], f"planted schematic fault caught by the {f[4]} check: {f[0]}", r[1][:400])
    b = res["build"]
    if isinstance(b, Exception):
        record(False, "slice8_det build", str(b)[:3000])
        finish()
    build_s = time.monotonic() - t0
    print(b.strip(), flush=True)
    record(True, "slice8_det built, every shape rule-checked by orslice, clock spines clear of the met1 rails", f"{build_s:.0f} s (with the schematic runs)")
    info = dict(l.split("\t", 1) for l in open(os.path.join(D, f"{CELL}.tsv")).read().splitlines())
    gds = os.path.join(D, f"{CELL}.gds")
    lef = os.path.join(D, f"{CELL}.lef")
    # both clock spines carry P (the bits' CLK and CLKDB pins); CLK is the generator's own column
    step("slice spec, read back from the GDS (flow/slice_spec.py), and its planted faults")
    spec = run_slice.spec_gates(gds, CELL, "slice8_det", wd, "P,P,S")
    step("extraction")
    lay, pex = signoff.extract(gds, CELL, wd)
    jobs = [("magic-drc", signoff.magic_drc, (gds, VIEWS, wd))]
    # the kit's KLayout deck once over every view (flow/drc_set.py); drc_verdicts() reads it per view
    jobs += [("klayout set", signoff.klayout_drc_set, ([(gds, v) for v in VIEWS], os.path.join(wd, "klayout_set"), 1, CELL))]
    jobs += [("lvs", signoff.lvs, (lay, CELL, SCH, "slice8_det", wd))]
    jobs += [("planted", planted_open, (gds, info, wd))]
    jobs += [("func", run_slice.tool, (SIM, "func", "--netlist", pex, "--subckt", CELL, "--corner", "tt,ss", "--cycles", "40", "--seed", "7",
                                       "--gclk-node", "x1.b{b}_gclk", "--p-node", "x1.p", "--workdir", os.path.join(wd, "func")))]
    jobs += [("func relaxed", run_slice.tool, (SIM, "func", "--netlist", pex, "--subckt", CELL, "--corner", "ss", "--cycles", "40", "--seed", "7",
                                               "--gclk-node", "x1.b{b}_gclk", "--p-node", "x1.p", "--period", RELAXED[0], "--data-moves", RELAXED[1],
                                               "--workdir", os.path.join(wd, "func_relaxed")))]
    jobs += [("energy", lambda: run_slice.tool(SIM, "energy", "--netlist", pex, "--subckt", CELL, "--corner", "tt,ss",
                                               "--single", f"{single_netlist(wd)}:orslice_slice8", "--workdir", os.path.join(wd, "energy")), ())]
    jobs += [("rail-clear", rail_clear, (gds, wd))]
    jobs += [("openroad", run_slice.openroad_reads, (lef, os.path.join(wd, "openroad"), CELL))]
    step(f"DRC, LVS, simulations, {n_jobs} at a time")
    res = signoff.run_parallel(jobs, n_jobs)

    get, drc_n, kl_n = run_slice.drc_verdicts(res, VIEWS)
    lvs = get("lvs")
    if lvs is not None:
        record(lvs[0], "slice8_det extracted: LVS against schematics/slice8_det.cdl", lvs[1])
    p = get("planted")
    if p is not None:
        record(not p[0], "planted fault: the via joining the clkb spine to P removed, LVS fails", p[1])
    func = get("func")
    lines = {}
    if func is not None:
        for c, line in func_lines(func[1]).items():
            lines[c] = line or func[1][-300:]
            # at ss PAR is wrong at some edges (issue 24): a row of the list of unmet figures until the slice is fixed
            (target if c == "ss" else record)(func[0] in (0, 1) and bool(line) and line.endswith("PASS"),
                                              f"extracted slice8_det (with C) vs models/slice8_det.v, gating, pulse at {c}", lines[c])
    fr = get("func relaxed")
    if fr is not None:
        line = func_lines(fr[1])["ss"] or fr[1][-300:]
        lines["ss relaxed"] = line.replace("func ss:", f"func ss at {float(RELAXED[0]) * 1e9:.0f} ns per data edge, D moving "
                                           f"{float(RELAXED[1]) * 1e9:.1f} ns after it:")
        record(fr[0] in (0, 1) and line.endswith("PASS"), "extracted slice8_det at ss, relaxed operating point (5 ns per data edge, D held 1.6 ns)", lines["ss relaxed"])
    en = get("energy")
    energy = []
    if en is not None:
        energy = [l for l in en[1].splitlines() if l.startswith("energy ")]
        record(en[0] == 0 and len(energy) == 4, "energy bench: slice8_det (8 ns) and slice8 (4 ns) at tt and ss, Q follows D", "; ".join(energy) or en[1][-300:])
    rc_ = get("rail-clear")
    if rc_ is not None:
        (g_rc, g_out), (b_rc, b_out) = rc_
        record(g_rc == 0 and g_out.startswith("PASS"), "sleep net S on its met2 spine, clear of the met1 rails (flow/rail_clear.py)", g_out)
        record(b_rc == 1 and b_out.startswith("FAIL"), "planted fault: via from the S spine onto the VGND rail, rail_clear fails", b_out)
    orr = get("openroad")
    if orr is not None:
        record(orr[0] == 0 and orr[1].startswith(f"MACRO {CELL}"), "OpenROAD reads the slice LEF (with the kit tech LEF)", orr[1])
    caps = run_slice.spine_caps(pex, ("P", "CLK"))
    record(caps["P"] > 0, "extracted wire C on the P spines and the CLK column", f"P {caps['P']:.2f} fF, CLK {caps['CLK']:.2f} fF")
    write_report(info, build_s, sch, drc_n, kl_n, lvs, lines, energy, caps, orr, time.monotonic() - t0, spec)
    finish()


def write_report(info, build_s, sch, drc_n, kl_n, lvs, lines, energy, caps, orr, total_s, spec):
    L = ["# orslice_slice8_det: double-edge 8-bit register slice (layout)", "",
         "Written by `tests/run_slice_det.py` from the run it reports (layout from `orslice build slice8_det`, crates/slice with "
         "`Edges::Double`; circuit schematics/slice8_det.cdl, generator schematics/slicegen_det.cdl, model models/slice8_det.v).", "",
         "## Circuit", "",
         "Every bit is slice8's `slicebit` unchanged (change detector + chain-less CPSFF); the shared generator turns each CLK edge, "
         "rising and falling, into one pulse P (PB = AOI22(CLK.c3, c1.c4) on a four-stage chain), and both clock pins of every bit are "
         "on P: the detector samples D != Q when P rises and holds it while P is high, and the flop's window is GCLK high and P high, "
         "closing for all bits when the shared P falls. Why this form: schematics/slice8_det.cdl and slicegen_det.cdl.", "",
         "## Layout", "",
         f"* {info['width_um']} x {info['height_um']} um = **{info['area_um2']} um2**: 9 rows of 5.44 um (8 bits, neighbours mirrored "
         f"sharing rails, one row for the shared pulse generator); {info['transistors']} transistors.",
         f"* per bit: orslice_slicebit {info['bit_width_um']} um (solver proven optimal: {info['bit_optimal']}); parity column of "
         f"orslice_xor2 ({info['xor_width_um']} um) as in slice8.",
         f"* both met2 spines carry P: x = {info['clk_spine_x_um']} um (the bits' CLK pins) and {info['clkdb_spine_x_um']} um (CLKDB "
         f"pins), joined to the generator's P pin in the top row; orslice_slicegen_det ({info['gen_width_um']} um) at x = "
         f"{info['gen_x_um']} um; CLK on its own met2 column from the top edge into the generator's right-edge pin. The sleep net S "
         "(every bit's footer, schematics/slicebit.cdl) rides the bits' third spine to its pin at the top edge, as in slice8.",
         f"* LEF: build/slice8_det/{CELL}.lef; OpenROAD: {orr[1] if orr else 'n/a'}.",
         f"* build (3 placements + assembly + rule checks, beside the schematic runs): {build_s:.0f} s.", "",
         *run_slice.spec_section(spec),
         "## Sign-off", "",
         "Schematic (the proof before layout, with the planted faults of tests/run_slice_det.py caught):", ""]
    L += [f"* schematic {l}" for l in sch.values()]
    L += ["", "| check | " + " | ".join(v.replace(CELL, "slice") for v in VIEWS) + " |", "|---" * (len(VIEWS) + 1) + "|",
          "| Magic DRC (full) errors | " + " | ".join(str(drc_n.get(v, "n/a")) for v in VIEWS) + " |",
          "| KLayout deck errors | " + " | ".join(str(kl_n.get(v, "n/a")) for v in VIEWS) + " |", "",
          f"* LVS against schematics/slice8_det.cdl: {lvs[1] if lvs else 'n/a'}"]
    L += [f"* extracted {l}" for l in lines.values()]
    L += ["* func: slice8's bench with CLK toggling at every data edge: 40 data edges (20 rising, 20 falling CLK edges, 4 ns "
          "apart), D set 1.2 ns before and moved 1.2 ns after each edge; Q/PAR sampled 1.5 ns before the next edge and compared "
          "with models/slice8_det.v; a held bit's GCLK must stay below 0.1 VDD, a changing bit's must make one pulse above 0.9 VDD "
          "(at rising and falling edges alike); P one pulse per edge, falling before D moves; window = bit GCLK rise to P fall (50 %).",
          f"* relaxed operating point (ss only, informative for what the strict bench does not meet): a data edge every "
          f"{float(RELAXED[0]) * 1e9:.0f} ns, D moving {float(RELAXED[1]) * 1e9:.1f} ns after each edge, the same checks otherwise.", "",
          "## Energy beside the single-edge slice at the same data rate (extracted with C, 50 ps edges, 2 fF per Q)", "",
          "slice8_det clocked at 8 ns (a data edge every 4 ns), slice8 at 4 ns: both take 2 data words per 8 ns.", "",
          "| bench | C(CLK) per bit | CLK source per 8 ns | VPWR per 8 ns, all 8 bits held | all 8 bits changing at every data edge | held + CLK source | changing + CLK source |",
          "|---|---|---|---|---|---|---|"]
    for l in energy:
        m = re.match(r"energy (\S+) (\S+): C\(CLK\) per bit ([\d.-]+) fF; per 8 ns \(two data edges, 8 bits\) held ([\d.-]+) fJ, "
                     r"toggling ([\d.-]+) fJ, CLK source ([\d.-]+) fJ", l)
        if m:
            who = "slice8_det, CLK 8 ns" if m.group(1) == "det" else "slice8, CLK 4 ns"
            h, tg, ck = float(m.group(4)), float(m.group(5)), float(m.group(6))
            L.append(f"| {who} {m.group(2)} | {m.group(3)} fF | {ck:.1f} fJ | {h:.1f} fJ | {tg:.1f} fJ | {h + ck:.1f} fJ | {tg + ck:.1f} fJ |")
    L += ["", "VPWR energy = VPWR charge x VDD over 32 ns of slice8_det (4 CLK cycles) / 4, and over 16 ns of slice8 (4 CLK cycles) / 2: per slice8_det "
          "clock cycle, i.e. per two data words. CLK source = the charge it delivers per rising edge x VDD, per 8 ns (slice8's bits "
          "load CLK directly, so its clock tree is paid there; slice8_det's bits load P, which the generator drives from VPWR). C(CLK) per bit = charge drawn from "
          "the CLK source over its rising edges / VDD / 8: for slice8_det only the generator's CLK gates (schematics/slicegen_det.cdl) and the CLK column, "
          "shared by 8 bits; the bits' clock gates are on P, which the generator's driver charges from VPWR (in the energy).", "",
          f"Spine wiring alone (Magic extraction, C elements on the net, gates excluded): P {caps['P']:.2f} fF = "
          f"{caps['P'] / 8:.2f} fF per bit (both spines and the generator row), CLK {caps['CLK']:.2f} fF.", "",
          f"Stage time: {total_s:.0f} s wall."]
    write_atomic(os.path.join(REPO, "reports", "slice8_det.md"), "\n".join(L) + "\n")


if __name__ == "__main__":
    main()
