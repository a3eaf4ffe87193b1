#!/usr/bin/env python3
"""CPSFF circuit tests: clock-count invariant, ngspice vs Verilog at tt and ss, overlap margin, and the
planted faults that must fail (extra clocked device, D/CLK swapped in the port map).

Prints PASS/FAIL lines and a closing `N passed, N failed` line.  Work files under build/test_cpsff/.
The ngspice runs (one process per corner) are started together and run in parallel.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import REPO, finish, record, step, run_tool  # noqa: E402
import guards  # noqa: E402

PY = sys.executable
SCH = os.path.join(REPO, "schematics", "cpsff.cdl")
XSCH = os.path.join(REPO, "schematics", "cpsff_xclk.cdl")
COUNT = os.path.join(REPO, "flow", "clock_count.py")
FUNC = os.path.join(REPO, "sim", "run_func.py")
MARGIN = os.path.join(REPO, "sim", "margin.py")
WD = os.path.join(REPO, "build", "test_cpsff")
os.makedirs(WD, exist_ok=True)
# Device count of the schematic, read from it so resizing (e.g. a device split into fingers) needs no edit here.
NT = sum(1 for l in open(SCH) if l[:1] in "Xx")
NTX = sum(1 for l in open(XSCH) if l[:1] in "Xx")


def run(*args):
    r = run_tool([PY, *args], "script", cwd=REPO)
    return r.returncode, (r.stdout + r.stderr).strip().replace("\n", " / ")


def start(name, *args):
    log = open(os.path.join(WD, name + ".log"), "w")
    return guards.start([PY, *args], "script", name, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                        cwd=REPO), log.name


def collect(job):
    p, logname = job
    try:
        rc = guards.wait(p)
    except guards.HangGuardError as e:     # a failure of that bench, never a pass
        return 2, f"ERROR: {e}"
    with open(logname) as f:
        return rc, f.read()


def write(name, text):
    path = os.path.join(WD, name)
    with open(path, "w") as f:
        f.write(text)
    return path


def magic_style(text):
    """Test fixture: the schematic rewritten the way Magic's ext2spice writes a cell: other port order,
    extra VPB/VNB ports carrying the bulks, lower-case w=/l=, a '+' continuation line."""
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            out.append(".subckt cpsff VNB VPB QB Q VGND CLK VPWR")
            out.append("+ D")
        elif t and t[0].startswith("X"):
            bulk = {"VPWR": "VPB", "VGND": "VNB"}[t[4]]
            out.append(f"{t[0]} {t[1]} {t[2]} {t[3]} {bulk} {t[5]} {t[6].lower()} {t[7].lower()}")
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


with open(SCH) as f:
    sch = f.read()
magic = write("cpsff_magic_style.spice", magic_style(sch))
# planted fault for the margin check: a one-stage chain (CLKDB = CLK inverted once) makes a short window
short_txt = re.sub(r"^XMI1([NP]) c1 ", r"XMI1\1 CLKDB ", sch, flags=re.M)
short_txt = "\n".join(ln for ln in short_txt.splitlines() if not ln.startswith(("XMI2", "XMI3"))) + "\n"
short = write("cpsff_short_chain.cdl", short_txt)

step("ngspice jobs started (functional tt+ss, magic-style ports, D/CLK swapped, margin ss)")
jobs = {
    "func": start("func", FUNC, SCH, "cpsff", "--corner", "tt,ss", "--cycles", "40", "--seed", "11",
                  "--workdir", os.path.join(WD, "func")),
    "magic": start("magic", FUNC, magic, "cpsff", "--corner", "tt", "--cycles", "32", "--seed", "12",
                   "--workdir", os.path.join(WD, "magic")),
    "swap": start("swap", FUNC, SCH, "cpsff", "--corner", "tt", "--cycles", "32", "--seed", "11",
                  "--ports", "D=CLK,CLK=D", "--workdir", os.path.join(WD, "swap")),
    "margin": start("margin", MARGIN, "--corner", "ss", "--workdir", os.path.join(WD, "margin")),
    "short": start("short", MARGIN, "--corner", "ss", "--full", short, "cpsff",
                   "--workdir", os.path.join(WD, "short")),
}

# ---- clock count (fast, while ngspice runs) ----
rc, out = run(COUNT, SCH, "--expect", "4")
record(rc == 0 and f"cpsff: 4 clocked of {NT} transistors" in out, f"clock count schematic = 4 of {NT}", out.strip())
rc, out = run(COUNT, XSCH, "--expect", "2")
record(rc == 0 and f"cpsff_xclk: 2 clocked of {NTX} transistors" in out, f"clock count cpsff_xclk = 2 of {NTX}",
       out.strip())
rc, out = run(COUNT, magic, "--subckt", "CPSFF", "--expect", "4")
record(rc == 0 and "cpsff: 4 clocked" in out, "clock count Magic-style netlist (VPB/VNB, '+' line) = 4",
       out.strip())
extra = sch.replace(".ends cpsff", "XMX9 Z CLK n9 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends cpsff")
rc, out = run(COUNT, write("cpsff_extra_clk.cdl", extra), "--expect", "4")
record(rc == 1 and f"5 clocked of {NT + 1}" in out, "planted fault: extra CLK-gated device fails --expect 4",
       f"rc={rc}: {out.strip()}")
extra_m = sch.replace(".ends cpsff", "MX9 Z clkdb\n+ n9 VGND nfet W=0.42 L=0.15\n.ends cpsff")
rc, out = run(COUNT, write("cpsff_extra_m.sp", extra_m), "--expect", "4")
record(rc == 1 and f"5 clocked of {NT + 1}" in out, "planted fault: extra M-form device on 'clkdb' (continued line) "
       "fails --expect 4", f"rc={rc}: {out.strip()}")
inner = sch.replace(".ends cpsff", "XMX9 Z c1 n9 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends cpsff")
rc, out = run(COUNT, write("cpsff_extra_c1.cdl", inner), "--expect", "4")
record(rc == 0 and f"4 clocked of {NT + 1}" in out, "device gated by an inner chain net (c1) is not clocked", out.strip())
rc, out = run(COUNT, SCH, "--clock-nets", "CLK,CLKDB,c1,c2", "--expect", "8")
record(rc == 0 and "8 clocked" in out, "--clock-nets CLK,CLKDB,c1,c2 counts 8", out.strip())
hier = sch + ".subckt two D CLK Q QB VPWR VGND\nX1 D CLK q1 qb1 VPWR VGND cpsff\n" \
             "X2 q1 CLK Q QB VPWR VGND cpsff\n.ends two\n"
rc, out = run(COUNT, write("two.sp", hier))
record(rc == 0 and out.strip() == f"two: 8 clocked of {2 * NT} transistors", "hierarchy flattened (2 x cpsff = 8)",
       out.strip())
rc, out = run(COUNT, SCH, "--subckt", "nosuch")
record(rc == 2 and "no subckt nosuch" in out, "unknown --subckt is an error (exit 2)", out.strip())

# ---- port mapping errors (no ngspice needed) ----
bad = write("cpsff_badport.spice", magic_style(sch).replace("+ D", "+ D SLEEP"))
rc, out = run(FUNC, bad, "cpsff", "--corner", "tt")
record(rc == 2 and "SLEEP" in out and "FAIL" in out, "unknown port SLEEP fails clearly (exit 2)", out)

# ---- ngspice results ----
rc, out = collect(jobs["func"])
passes = re.findall(r"^PASS (tt|ss):.*", out, re.M)
record(rc == 0 and len(passes) == 2, "ngspice = Verilog at tt and ss (40 cycles)",
       " | ".join(ln for ln in out.splitlines() if ln.startswith(("PASS", "FAIL"))) or out[-400:])
rc, out = collect(jobs["magic"])
record(rc == 0 and "PASS tt" in out, "Magic-style port order + VPB/VNB connected by name, tt PASS",
       next((ln for ln in out.splitlines() if ln.startswith(("PASS", "FAIL", "ERROR"))), out[-300:]))
rc, out = collect(jobs["swap"])
record(rc == 1 and "FAIL tt" in out, "planted fault: D and CLK swapped in the port map -> FAIL",
       next((ln for ln in out.splitlines() if ln.startswith(("FAIL", "PASS", "ERROR"))), out[-300:]))
rc, out = collect(jobs["margin"])
record(rc == 0 and "PASS ss" in out, "ss: own CLK/CLKDB overlap wider than the minimum that captures",
       next((ln for ln in out.splitlines() if ln.startswith(("PASS", "FAIL", "ERROR"))), out[-300:]))
rc, out = collect(jobs["short"])
record(rc == 1 and "FAIL ss" in out, "planted fault: one-stage chain (short window) fails the margin check",
       next((ln for ln in out.splitlines() if ln.startswith(("PASS", "FAIL", "ERROR"))), out[-300:]))
# the margin gate itself just past and just inside its limit (own overlap against the need, 1 ps either side)
sys.path.insert(0, os.path.join(REPO, "sim"))
import margin  # noqa: E402
need = 261.7e-12
for own, passes in ((need + 1e-12, True), (need, False), (need - 1e-12, False)):
    record(margin.covers(own, need) == passes, f"margin gate: own {own * 1e12:.1f} ps against a need of "
           f"{need * 1e12:.1f} ps -> {'passes' if passes else 'fails'}", f"covers: {margin.covers(own, need)}")
finish()
