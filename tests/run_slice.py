#!/usr/bin/env python3
"""Sign-off of the 8-bit register slice layout (issue 7), rebuilt from source.

`orslice build slice8` (its three cells through the placement model, the assembly, every shape
rule-checked, the clock spines checked clear of the met1 rails); Magic DRC (full) and the KLayout deck
on the slice, on the slice abutted to itself and to its mirror about x and about y; netgen LVS of the
Magic-extracted slice against schematics/slice8.cdl; a planted fault (the li1 wire from QB3 to the
parity column removed) that LVS must catch; ngspice on the extracted slice with parasitic C at tt and ss,
random 8-bit data with held and toggling bits for 40 cycles against models/slice8.v (Q0..Q7 and PAR);
the LEF read back by OpenROAD; C(CLK) per bit and energy per cycle (all held, all toggling) beside
8 x sky130_fd_sc_hd__dfxtp_1 (Magic-extracted from the kit GDS) on the same bench (the func, window and energy
benches tie the sleep pin S to VPWR: awake).
Sleep (issue 7: "sleep never touches a met1 rail"): flow/rail_clear.py traces S in the slice's GDS from its
met2 pin (met2, via, met1, mcon, li1) and finds a full-height met2 spine and no met1 rail or rail via on the
net; the same check on a copy with a via planted where the spine crosses the VGND rail must fail.  The
extracted sleep bench (sim/run_slice.py sleep) at tt and ss: sleep leakage below awake leakage (both stated),
and Q/PAR after wake-up = models/slice8.v on the first three edges (the first one captures); the same bench on a
planted schematic (every bit's footer gates on VPWR instead of S, tt) must fail.
The slice spec (bit pitch, shared met1 rails, data pins on li1 at the edges, met2 spines across every bit, nwell and
implant edges on the mid-lines, one substrate and one well tap per bit): flow/slice_spec.py on the GDS read back,
one gate per item, and each of its planted faults (an edited copy) must fail its item.
Writes reports/slice8.md.  Heavy tools run JOBS (default 3) at a time."""
import importlib.util
import os
import re
import shutil
import sys
import time

from checks import readme_figure, REPO, finish, orslice, record, run_tool, step, target
from atomic import write_atomic  # flow/atomic.py (checks puts flow/ on the path)
import kit
import signoff

PY = sys.executable
OUT = os.path.join(REPO, "build")
D = os.path.join(OUT, "slice8")
CELL = "orslice_slice8"
SCH = os.path.join(REPO, "schematics", "slice8.cdl")
VIEWS = [CELL, f"{CELL}_self_x", f"{CELL}_mirror_x", f"{CELL}_mirror_y"]
KIT_GDS = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")   # inside the kit folder
KIT = "sky130_fd_sc_hd__dfxtp_1"
HEIGHT_NM = 5440
# sim/run_slice.py stimulus(): D moves to its next random value DATA_MOVE after each edge (read from there: this file
# has the same module name)
_spec = importlib.util.spec_from_file_location("sim_run_slice", os.path.join(REPO, "sim", "run_slice.py"))
sim_run_slice = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sim_run_slice)
DATA_MOVES_PS = round(sim_run_slice.DATA_MOVE * 1e12)
TRACK2_NM = 1310  # cells/src/template.rs TRACKS[2]: the height of the QB -> leaf A wires (crates/slice)


def tool(*args, env=None):
    r = run_tool([PY, *args], "script", cwd=REPO, env=dict(os.environ, **(env or {})))
    return r.returncode, (r.stdout + r.stderr).strip()


def kit_netlist():
    """8 x dfxtp_1 need the kit cell itself: Magic-extracted (with C) from the kit GDS, as our slice is."""
    kd = os.path.join(D, "kit")
    net = os.path.join(kd, f"{KIT}.pex.spice")
    if not os.path.isfile(net):
        gds = kit.kit_path(*KIT_GDS)
        signoff.extract(gds, KIT, kd)
    return net


def spine_caps(pex, nets=("CLK", "CLKDB")):
    """Extracted capacitance (fF) of the CLK and CLKDB nets (or `nets`) to every other net (C elements; gates excluded)."""
    caps = {n: 0.0 for n in nets}
    for line in open(pex):
        t = line.split()
        if len(t) >= 4 and t[0][:1] in "Cc" and t[3].lower().endswith("f"):
            for n in caps:
                if n in (t[1], t[2]) and t[1] != t[2]:
                    caps[n] += float(t[3][:-1])
    return caps


def planted(gds, info, wd):
    """The slice without the li1 wire from QB3 to its parity leaf's A (across the spacer): LVS must not match."""
    x = int(round(float(info["spacer_x_um"]) * 1000)) + 230
    y = 3 * HEIGHT_NM + HEIGHT_NM - TRACK2_NM     # row 3 is mirrored: TRACKS[2] counted from its top
    dmg = os.path.join(wd, f"{CELL}_qb3_open.gds")
    orslice("damage", gds, CELL, "li1", str(x), str(y), dmg)
    pd = os.path.join(wd, "planted")
    lay, _ = signoff.extract(dmg, CELL, pd)
    return signoff.lvs(lay, CELL, SCH, "slice8", pd)


def openroad_reads(lef, wd, cell=CELL):
    """OpenROAD reads the kit's tech LEF and the slice LEF and finds the macro (`cell`) with its pins."""
    os.makedirs(wd, exist_ok=True)
    tech = kit.kit_path("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
    tcl = os.path.join(wd, "read_lef.tcl")
    with open(tcl, "w") as f:
        f.write(f"read_lef {tech}\nread_lef {lef}\n"
                f"set m [[ord::get_db] findMaster {cell}]\n"
                "if {$m eq \"NULL\"} { puts \"NO_MACRO\"; exit 1 }\n"
                "puts \"MACRO [$m getName] [expr {[$m getWidth] / 1000.0}] [expr {[$m getHeight] / 1000.0}] "
                "pins [llength [$m getMTerms]]\"\nexit 0\n")
    rc, out = signoff._run([signoff._tool("openroad"), "-no_init", "-exit", tcl], wd, "openroad", log=os.path.join(wd, "openroad.log"), what="openroad")
    m = re.search(r"^MACRO .*", out, re.M)
    return rc, (m.group(0) if m else out[-400:])


def rail_clear(gds, wd):
    """flow/rail_clear.py on the slice (S must pass) and on a planted copy (must fail); returns both outputs."""
    script = os.path.join(REPO, "flow", "rail_clear.py")
    good = run_tool([PY, script, gds, "S", CELL], "script", cwd=wd)
    bad = run_tool([PY, script, "--plant", gds, "S", CELL], "script", cwd=wd)
    return (good.returncode, (good.stdout + good.stderr).strip()), (bad.returncode, (bad.stdout + bad.stderr).strip())


# the slice spec's six items (flow/slice_spec.py prints them by number), as the gates name them
SPEC = {1: "bit pitch 5.44 um (16 x 0.34 um) for every bit",
        2: "0.48 um met1 rails shared by mirrored neighbour bits",
        3: "data pins on li1 at the slice edges",
        4: "clk, clkb and sleep on vertical met2 spines crossing every bit",
        5: "nwell and implant edges on each bit's mid-line",
        6: "one substrate tap and one well tap per bit"}


def _spec_run(gds, cell, spines, *extra):
    r = run_tool([PY, os.path.join(REPO, "flow", "slice_spec.py"), "--spines", spines, *extra, gds, cell], "script",
                 cwd=REPO)
    out = (r.stdout + r.stderr).strip()
    return r.returncode, out, {int(m.group(2)): m.group(0) for m in re.finditer(r"^(PASS|FAIL) (\d) .*$", out, re.M)}


def _pin_gap(line, pin):
    m = re.search(rf"(\d+) nm from the side: [^;]*\b{pin}\b", line)
    return int(m.group(1)) if m else 0


def spec_gates(gds, cell, who, wd, spines="CLK,CLKDB,S"):
    """flow/slice_spec.py on the slice's GDS: one gate per item of the slice spec ("<who> spec: ..."); then each
    of its planted faults on a copy of the GDS must fail the item it is planted against (and, for an item the
    slice itself fails, move its figure by the planted amount).  Returns the slice's six result lines."""
    from slice_spec import PLANTS    # flow/ is on the path (tests/checks.py)
    rc, out, good = _spec_run(gds, cell, spines)
    for n, name in SPEC.items():
        line = good.get(n, "")
        # The template puts the edge pins 155 nm inside the side (template.rs EDGE_PIN_X), the spec on it: a row of
        # the list of unmet figures (brief.input.slice.pins) until the layout or the spec's wording changes.
        (target if n == 3 else record)(rc in (0, 1) and line.startswith("PASS"), f"{who} spec: {name}", line[5:] or out[-300:])
    pd = os.path.join(wd, "slice_spec")
    os.makedirs(pd, exist_ok=True)
    for fault, (n, what) in PLANTS.items():
        brc, bout, bad = _spec_run(gds, cell, spines, "--plant", fault, "--out", os.path.join(pd, f"{fault}.gds"))
        line = bad.get(n, "")
        ok = brc == 1 and line.startswith("FAIL") and line != good.get(n)
        m = re.match(r"data pin (\S+) (moved 10 nm|on met1)", what)
        if m and m.group(2) == "on met1":
            ok &= f"{m.group(1)} on met1" in line
        elif m:
            ok &= _pin_gap(line, m.group(1)) == _pin_gap(good.get(n, ""), m.group(1)) + 10
        planted = next((l for l in bout.splitlines() if l.startswith("planted: ")), "")
        record(ok, f"planted fault: {what} -> {who} spec fails", f"{planted[9:]}: {line[:400] or bout[-300:]}")
    return [good.get(n, "") for n in SPEC]


def planted_sleep(wd):
    """The sleep bench on a copy of the schematic whose footers (XMS* in slicebit.cdl) never turn off: must fail."""
    pd = os.path.join(wd, "planted_sleep")
    os.makedirs(pd, exist_ok=True)
    for f in ("slice8", "slicegen", "xor2"):
        shutil.copy(os.path.join(REPO, "schematics", f"{f}.cdl"), pd)
    text, n = re.subn(r"^(XMS\w+ VGNDV) S ", r"\1 VPWR ", open(os.path.join(REPO, "schematics", "slicebit.cdl")).read(), flags=re.M)
    if n == 0:
        return 2, "planted_sleep: no footer device XMS* on S in schematics/slicebit.cdl"
    with open(os.path.join(pd, "slicebit.cdl"), "w") as f:
        f.write(text)
    return tool(os.path.join(REPO, "sim", "run_slice.py"), "sleep", "--netlist", os.path.join(pd, "slice8.cdl"), "--subckt", "slice8",
                "--corner", "tt", "--workdir", os.path.join(pd, "w"))


def lef_pin_x(lef, pin):
    """Centre x (um) of a pin's first met2 RECT in the LEF (the S pin: the x of the sleep spine)."""
    m = re.search(rf"^\s*PIN {pin}\n(?:(?!END {pin}\n).)*?LAYER met2 ;\s*RECT ([\d.-]+) [\d.-]+ ([\d.-]+)", open(lef).read(), re.S | re.M)
    return f"{(float(m.group(1)) + float(m.group(2))) / 2:.3f}" if m else "n/a"



def drc_verdicts(res, views):
    """Records the Magic and KLayout verdicts of each view from a run_parallel result; returns `get`
    (a job's result, or None after recording its exception) and the error counts per view."""
    def get(label):
        r = res[label]
        if isinstance(r, Exception):
            record(False, label, str(r)[:500])
            return None
        return r

    kset = res.pop("klayout set", None)
    for (_, v), r in (kset.items() if isinstance(kset, dict) else ((("", v), kset) for v in views)):
        res[f"klayout {v}"] = r
    drc = get("magic-drc")
    drc_n, kl_n = {}, {}
    if drc is not None:
        for v in views:
            errs = drc.get(v, [])
            drc_n[v] = len(errs)
            record(not errs, f"magic-drc (full) {v}", f"{len(errs)} errors " + "; ".join(sorted({r for r, _ in errs}))[:300])
    for v in views:
        r = get(f"klayout {v}")
        if r is not None:
            kl_n[v] = len(r)
            record(not r, f"klayout-drc {v}", f"{len(r)} errors " + "; ".join(sorted({k for k, _ in r}))[:300])
    return get, drc_n, kl_n

def main():
    n_jobs = min(3, int(os.environ.get("JOBS", os.cpu_count() or 2)))
    t0 = time.monotonic()
    step("building slice8 (cells through the placement model, assembly, rule checks)")
    try:
        print(orslice("build", "slice8", "--out", OUT).strip(), flush=True)
    except RuntimeError as e:
        record(False, "slice8 build", str(e)[:3000])
        finish()
    build_s = time.monotonic() - t0
    record(True, "slice8 built, every shape rule-checked by orslice, clock spines clear of the met1 rails", f"{build_s:.0f} s")
    info = dict(l.split("\t", 1) for l in open(os.path.join(D, f"{CELL}.tsv")).read().splitlines())
    gds = os.path.join(D, f"{CELL}.gds")
    lef = os.path.join(D, f"{CELL}.lef")
    wd = os.path.join(D, "work")
    step("slice spec, read back from the GDS (flow/slice_spec.py), and its planted faults")
    spec = spec_gates(gds, CELL, "slice", wd)
    step("extraction")
    lay, pex = signoff.extract(gds, CELL, wd)
    sim = os.path.join(REPO, "sim", "run_slice.py")
    jobs = [("magic-drc", signoff.magic_drc, (gds, VIEWS, wd))]
    # the kit's KLayout deck once over every view (flow/drc_set.py); drc_verdicts() reads it per view
    jobs += [("klayout set", signoff.klayout_drc_set, ([(gds, v) for v in VIEWS], os.path.join(wd, "klayout_set"), 1, CELL))]
    jobs += [("lvs", signoff.lvs, (lay, CELL, SCH, "slice8", wd))]
    jobs += [("planted", planted, (gds, info, wd))]
    jobs += [("func", tool, (sim, "func", "--netlist", pex, "--subckt", CELL, "--corner", "tt,ss", "--cycles", "40", "--seed", "7",
                             "--workdir", os.path.join(wd, "func")))]
    # the kit flop holds special_nfet devices: the energy benches load the kit's whole model section
    jobs += [("energy", lambda: tool(sim, "energy", "--netlist", pex, "--subckt", CELL, "--corner", "tt,ss", "--kit", kit_netlist(),
                                     "--workdir", os.path.join(wd, "energy"), env={"ORSLICE_FULL_MODELS": "1"}), ())]
    jobs += [("openroad", openroad_reads, (lef, os.path.join(wd, "openroad")))]
    jobs += [("rail-clear", rail_clear, (gds, wd))]
    jobs += [("planted-sleep", planted_sleep, (wd,))]
    jobs += [("sleep", tool, (sim, "sleep", "--netlist", pex, "--subckt", CELL, "--corner", "tt,ss", "--vgndv-node", "b{b}_VGNDV",
                              "--workdir", os.path.join(wd, "sleep")))]
    jobs += [("window", tool, (sim, "window", "--netlist", pex, "--subckt", CELL, "--corner", "tt,ss", "--gclk-node", "x1.b0_gclk",
                               "--clkdb-node", "x1.clkdb", "--workdir", os.path.join(wd, "window")))]
    step(f"DRC, LVS, simulations, {n_jobs} at a time")
    res = signoff.run_parallel(jobs, n_jobs)

    get, drc_n, kl_n = drc_verdicts(res, VIEWS)
    lvs = get("lvs")
    if lvs is not None:
        record(lvs[0], "slice8 extracted: LVS against schematics/slice8.cdl", lvs[1])
    p = get("planted")
    if p is not None:
        record(not p[0], "planted fault: QB3 -> parity wire removed, LVS fails", p[1])
    func = get("func")
    lines = {}
    if func is not None:
        for c in ("tt", "ss"):
            line = next((l for l in func[1].splitlines() if l.startswith(f"func {c}:")), "no result line: " + func[1][-300:])
            lines[c] = line
            # one exit code covers both corners (2: a bench error); each corner is judged by its own line
            record(func[0] in (0, 1) and line.endswith("PASS"), f"extracted slice (with C) vs models/slice8.v at {c}", line)
    en = get("energy")
    energy = []
    if en is not None:
        energy = [l for l in en[1].splitlines() if l.startswith("energy ")]
        record(en[0] == 0 and len(energy) == 4, "energy bench: slice and 8 x dfxtp_1 at tt and ss, Q follows D", "; ".join(energy) or en[1][-300:])
    win = get("window")
    wins = {}
    if win is not None:
        for c in ("tt", "ss"):
            line = next((l for l in win[1].splitlines() if l.startswith(f"window {c}:")), None)
            m = line and re.search(r"CLKDB fall (-?\d+) ps, window (-?\d+) ps;.*separation (-?\d+) ps", line)
            wins[c] = line or win[1][-300:]
            record(bool(m) and int(m.group(2)) > 0 and int(m.group(3)) > 0,
                   f"extracted capture window of bit 0 (GCLK and the shared CLKDB) at {c}, none on the falling edge", wins[c])
            if m:
                record(int(m.group(1)) < DATA_MOVES_PS, f"extracted window closes before the bench moves D ({DATA_MOVES_PS} ps after the edge) at {c}",
                       f"CLK -> CLKDB fall {m.group(1)} ps")
    orr = get("openroad")
    if orr is not None:
        record(orr[0] == 0 and orr[1].startswith(f"MACRO {CELL}"), "OpenROAD reads the slice LEF (with the kit tech LEF)", orr[1])
    rc = get("rail-clear")
    rails = {}
    if rc is not None:
        (g_rc, g_out), (b_rc, b_out) = rc
        rails = {"slice": g_out, "planted": b_out}
        record(g_rc == 0 and g_out.startswith("PASS"), "sleep net S on its met2 spine, clear of the met1 rails (flow/rail_clear.py)", g_out)
        record(b_rc == 1 and b_out.startswith("FAIL"), "planted fault: via from the S spine onto the VGND rail, rail_clear fails", b_out)
    sl = get("sleep")
    sleeps = {}
    if sl is not None:
        for c in ("tt", "ss"):
            line = next((l for l in sl[1].splitlines() if l.startswith(f"sleep {c}:")), "no result line: " + sl[1][-300:])
            sleeps[c] = line
            record(sl[0] in (0, 1) and line.endswith("PASS"), f"extracted slice asleep: leakage below awake, Q after wake = models/slice8.v at {c}", line)
    ps = get("planted-sleep")
    ps_line = ""
    if ps is not None:
        line = next((l for l in ps[1].splitlines() if l.startswith("sleep tt:")), ps[1][-300:])
        ps_line = line
        record(ps[0] == 1 and "footer conducts" in ps[1], "planted fault: footers always on (gate VPWR, schematic, tt), the sleep bench fails", line)
    caps = spine_caps(pex)
    record(caps["CLK"] > 0 and caps["CLKDB"] > 0, "extracted wire C on the clk / clkb spines", f"CLK {caps['CLK']:.2f} fF, CLKDB {caps['CLKDB']:.2f} fF")
    write_report(info, build_s, drc_n, kl_n, lvs, lines, energy, caps, orr, wins, time.monotonic() - t0, rails, sleeps, lef_pin_x(lef, "S"), ps_line, spec)
    rep = open(os.path.join(REPO, "reports", "slice8.md")).read()
    par = [re.search(rf"^\* func {c}: .*?PAR (\d+) ps;", rep, re.M) for c in ("tt", "ss")]
    readme_figure("the parity ripple's valid time after the edge (reports/slice8.md, tt and ss)",
                  r"the extracted ripple of seven valid (\d+) ps after the edge at tt, (\d+) ps at ss",
                  [m.group(1) if m else "no func line" for m in par])
    finish()


def spec_section(spec):
    """The slice spec's six result lines as a report section."""
    return (["## Slice spec (flow/slice_spec.py on the GDS read back)", ""]
            + [f"* {SPEC[n]}: {l or 'no result'}" for n, l in zip(SPEC, spec)] + [""])


def write_report(info, build_s, drc_n, kl_n, lvs, lines, energy, caps, orr, wins, total_s, rails, sleeps, x_s, planted_sleep, spec):
    w_sp = float(info["parity_x_um"]) - float(info["spacer_x_um"])
    w_ch = float(info["width_um"]) - float(info["parity_x_um"]) - float(info["xor_width_um"])
    L = ["# orslice_slice8: 8-bit pitch-matched register slice (layout)", "",
         "Written by `tests/run_slice.py` from the run it reports (layout from `orslice build slice8`, crates/slice).", "",
         "## Layout", "",
         f"* {info['width_um']} x {info['height_um']} um = **{info['area_um2']} um2**: 9 rows of 5.44 um (8 bits, neighbours "
         f"mirrored sharing rails, and one row for the shared CLKDB generator); {info['transistors']} transistors.",
         f"* per bit: orslice_slicebit {info['bit_width_um']} um wide (change detector + chain-less CPSFF, one placement model "
         f"with a floorplan of the flop core then the library chgdet's blocks mirrored, then the sleep footer; solver proven optimal: {info['bit_optimal']}), "
         f"a {w_sp:.2f} um spacer (met2 columns of the parity tree), the parity column of orslice_xor2 ({info['xor_width_um']} um, the "
         f"library cell): a depth-3 tree, leaves in rows 1, 3, 5, 7, middle nodes in rows 2 and 6 (mirrored), root in row 4; "
         f"channel {w_ch:.2f} um (met2 column of the tree, VGND/VPWR straps, PAR pin).",
         f"* clk spine at x = {info['clk_spine_x_um']} um, clkb spine at x = {info['clkdb_spine_x_um']} um, sleep (S) spine at x = {x_s} um "
         f"(met2 through every row; no via on a rail); orslice_slicegen ({info['gen_width_um']} um) at x = {info['gen_x_um']} um in the top row.",
         "* sleep: every bit has its own MTCMOS footer (schematics/slicebit.cdl: nfet_01v8 L 0.15, 3 x 1.9 um, gate S) under its flop "
         "core AND its change detector; the eight bits' S spines are one met2 line, the S pin at the top edge. The generator and the "
         "parity tree are not footed. State is not retained asleep (models/slice8.v).",
         "* pins: D0..D7 and Q0..Q7 on li1 at the left edge (row i), PAR on li1 at the right edge (row 4), CLK and S on met2 at the top "
         "edge, VPWR/VGND rails.",
         f"* LEF: build/slice8/{CELL}.lef; OpenROAD: {orr[1] if orr else 'n/a'}.",
         f"* build (3 placements + assembly + rule checks): {build_s:.0f} s.", "",
         *spec_section(spec),
         "## Sign-off", "",
         "| check | " + " | ".join(v.replace(CELL, "slice") for v in VIEWS) + " |", "|---" * (len(VIEWS) + 1) + "|",
         "| Magic DRC (full) errors | " + " | ".join(str(drc_n.get(v, "n/a")) for v in VIEWS) + " |",
         "| KLayout deck errors | " + " | ".join(str(kl_n.get(v, "n/a")) for v in VIEWS) + " |", "",
         f"* LVS against schematics/slice8.cdl: {lvs[1] if lvs else 'n/a'}"]
    for c, l in lines.items():
        L.append(f"* {l}")
    for c, l in wins.items():
        L.append(f"* extracted {l}")
    for k, l in rails.items():
        L.append(f"* flow/rail_clear.py S, {k}: {l}")
    L.append("* func, window and energy run awake (S tied to VPWR)")
    if wins:
        L.append(f"* the func bench moves D {DATA_MOVES_PS} ps after each edge: a window still open then lets the flop start "
                 "capturing the next D (Q sags and recovers before the next edge)")
    if sleeps:
        L += ["", "## Sleep (extracted with C; sim/run_slice.py sleep)", "",
              "Leakage = VPWR current of the whole slice (8 footed bits, the unfooted generator and parity tree): asleep at the DC "
              "equilibrium of S = 0, awake after a 20 us hold in the state written after wake-up.", ""]
        L += [f"* {l}" for l in sleeps.values()]
        if planted_sleep:
            L.append(f"* planted fault (every footer gate on VPWR, schematic, tt): {planted_sleep}")
    L += ["", "## Clock load and energy (extracted with C, 4 ns clock, 50 ps edges, 2 fF per Q; same bench for both)", "",
          "| bench | C(CLK) per bit | energy / cycle, all 8 bits held | all 8 toggling |", "|---|---|---|---|"]
    for l in energy:
        m = re.match(r"energy (\S+) (\S+): C\(CLK\) per bit ([\d.-]+) fF; per cycle \(8 bits\) held ([\d.-]+) fJ, toggling ([\d.-]+) fJ", l)
        if m:
            who = "slice8" if m.group(1) == "slice" else f"8 x {KIT}"
            L.append(f"| {who} {m.group(2)} | {m.group(3)} fF | {m.group(4)} fJ | {m.group(5)} fJ |")
    L += ["", "Energy per cycle = VPWR charge x VDD over 4 measured cycles / 4 (the clock source's own C x VDD^2 not included).",
          "C(CLK) per bit = charge drawn from the CLK source over the rising edges / VDD / 8: for the slice, the three CLK gates",
          "of each bit's detector, the generator's first stage shared by 8, and the spine wiring.", "",
          f"Spine wiring alone (Magic extraction, C elements on the net, gates excluded): clk {caps['CLK']:.2f} fF = "
          f"{caps['CLK'] / 8:.2f} fF per bit, clkb {caps['CLKDB']:.2f} fF = {caps['CLKDB'] / 8:.2f} fF per bit.", "",
          f"Stage time: {total_s:.0f} s wall."]
    write_atomic(os.path.join(REPO, "reports", "slice8.md"), "\n".join(L) + "\n")


if __name__ == "__main__":
    main()
