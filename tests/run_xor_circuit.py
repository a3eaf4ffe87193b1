#!/usr/bin/env python3
"""XOR family and change-detector circuit tests (schematic level), with planted faults that must fail.

* CDL conventions of the hand-written schematics (xor2, xnor2, xor3, eq4, chgdet): X-form kit devices,
  a '*' role comment before each device, bulks (nMOS VGND, pMOS VPWR), finger widths inside the layout
  template's rows (nMOS 0.42..1.94 um, pMOS 0.42..1.645 um), L >= 0.15, one flavour per type.
* sim/run_comb.py: every schematic vs its Verilog model over ALL input combinations at tt and ss,
  full swing (outputs within 10 % of the rails), 2 fF loads.
* sim/run_chgdet.py with the CPSFF (schematics/cpsff.cdl) clocked by GCLK:
  sweep at tt and ss: D moved at every phase of CLK in 25 ps steps; GCLK stays below 0.1 VDD in every
  cycle where D == Q at the edge and pulses full swing (and the flop captures) where D != Q;
  random: 48 random cycles vs the Verilog models of detector + flop at tt and ss.
* Planted faults: detector without the enable latch (sweep and random fail), xor2 against the XNOR
  model, eq4 with bit 1 dropped from the reduction, xor3 with its TG mux select inverted, a pMOS finger
  wider than the template row; Magic-style port order with VPB/VNB must still pass.
Without --full (make test) the eq4 simulations (exhaustive and the planted bit-1 fault) and the detector's own
sweep and random runs are left out: tests/run_cells.py repeats them on the extracted cells at tt and ss.
Prints PASS/FAIL lines and a closing `N passed, N failed` line.  Work files under build/test_xor/.
"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import REPO, finish, record, step, run_tool  # noqa: E402
import guards  # noqa: E402

PY = sys.executable
SCH = os.path.join(REPO, "schematics")
MOD = os.path.join(REPO, "models")
COMB = os.path.join(REPO, "sim", "run_comb.py")
CHG = os.path.join(REPO, "sim", "run_chgdet.py")
COUNT = os.path.join(REPO, "flow", "clock_count.py")
WD = os.path.join(REPO, "build", "test_xor")
os.makedirs(WD, exist_ok=True)
CELLS = ("xor2", "xnor2", "xor3", "eq4")
# make test leaves out the eq4 runs at this level (--full runs them): eq4 is simulated exhaustively at tt and
# ss on its extracted netlist by tests/run_cells.py (and damaged there by tests/run_damage.py), and its
# 256-combination schematic runs cost more CPU than the rest of this file.
FULL = "--full" in sys.argv[1:]
SIM_CELLS = CELLS if FULL else ("xor2", "xnor2", "xor3")
# Declared setup/hold window of the detector + CPSFF protocol (reports/chgdet_protocol.md), ps.
TSU, TH = "250", "500"


def sch(name):
    return os.path.join(SCH, name + ".cdl")


def write(name, text):
    path = os.path.join(WD, name)
    with open(path, "w") as f:
        f.write(text)
    return path


# The benches run JOBS at a time and each is told JOBS=1 for its own corners/chunks: nested pools put 8
# ngspice processes on a 2-core machine.
JOBS = max(1, int(os.environ.get("JOBS") or 0) or len(os.sched_getaffinity(0)))
POOL = ThreadPoolExecutor(max_workers=JOBS)
CHILD_ENV = dict(os.environ, JOBS="1")


def _run_logged(name, args):
    t0 = time.monotonic()
    with open(os.path.join(WD, name + ".log"), "w") as log:
        p = guards.run([PY, *args], "script", stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=REPO,
                       env=CHILD_ENV)
    step(f"{name} done in {time.monotonic() - t0:.1f} s")
    with open(os.path.join(WD, name + ".log")) as f:
        return p.returncode, f.read()


def start(name, *args):
    return POOL.submit(_run_logged, name, args)


def collect(job):
    try:
        return job.result()
    except guards.HangGuardError as e:     # a failure of that bench, never a pass
        return 2, f"ERROR: {e}"


def lines_of(out, *prefixes):
    return " | ".join(ln.strip() for ln in out.splitlines() if ln.strip().startswith(prefixes))[:900] or out[-400:]


def mutate(text, old, new):
    """Planted-fault fixture: one exact edit of a schematic line (fails loudly if the line moved)."""
    if text.count(old) != 1:
        raise SystemExit(f"test fixture: '{old}' found {text.count(old)} times")
    return text.replace(old, new)


def cdl_lint(path):
    """Problems with the hand-written CDL conventions and the layout template's limits (list of str)."""
    probs, flav = [], {}
    prev = ""
    n = 0
    for ln in open(path).read().splitlines():
        s = ln.strip()
        if s[:1] in "Xx":
            n += 1
            tok = s.split()
            name = tok[0]
            if not prev.startswith("*"):
                probs.append(f"{name}: no '*' role comment on the line before")
            if "$" in s and "=" in s[s.index("$"):]:
                probs.append(f"{name}: '=' inside an inline '$' comment")
            if len(tok) < 8:
                probs.append(f"{name}: not 'X d g s b model W= L='")
                continue
            model = tok[5]
            m = re.fullmatch(r"sky130_fd_pr__([np])fet_01v8(_\w+)?", model)
            if not m:
                probs.append(f"{name}: model {model} is not a full kit MOS name")
                continue
            kind = m.group(1)
            flav.setdefault(kind, set()).add(model)
            bulk = {"n": "VGND", "p": "VPWR"}[kind]
            if tok[4] != bulk:
                probs.append(f"{name}: {kind}MOS bulk {tok[4]}, must be {bulk}")
            par = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
            try:
                w, l = float(par["W"]), float(par["L"])
            except (KeyError, ValueError):
                probs.append(f"{name}: W=/L= (um) missing")
                continue
            lo, hi = (0.42, 1.94) if kind == "n" else (0.42, 1.645)
            if not lo <= w <= hi:
                probs.append(f"{name}: W={w} outside the {kind}MOS finger range {lo}..{hi}")
            if l < 0.15:
                probs.append(f"{name}: L={l} < 0.15")
        if s:
            prev = s
    for kind, models in flav.items():
        if len(models) > 1:
            probs.append(f"{kind}MOS flavours mixed: {sorted(models)}")
    sub = re.search(r"^\.subckt\s+\S+\s+(.*)$", open(path).read(), re.M)
    ports = sub.group(1).split() if sub else []
    for sup in ("VPWR", "VGND"):
        if sup not in ports:
            probs.append(f"supply port {sup} missing from .subckt")
    return probs, n


# ---------------- fixtures ----------------
xor2_txt = open(sch("xor2")).read()
magic_xor2 = write("xor2_magic_style.spice", "\n".join(
    (".subckt xor2 VNB VPB X VGND B VPWR\n+ A" if l.startswith(".subckt") else
     (lambda t: f"{t[0]} {t[1]} {t[2]} {t[3]} {dict(VPWR='VPB', VGND='VNB')[t[4]]} {t[5]} {t[6].lower()} {t[7].lower()}")
     (l.split()) if l.startswith("X") else l) for l in xor2_txt.splitlines()) + "\n")
eq4_txt = open(sch("eq4")).read()
eq4_bad = write("eq4_drop_bit1.cdl", mutate(mutate(eq4_txt,
                "XRAN2 F01 E1 ra1", "XRAN2 F01 E0 ra1"), "XRAP2 F01 E1 VPWR", "XRAP2 F01 E0 VPWR"))
xor3_txt = open(sch("xor3")).read()
xor3_bad = write("xor3_select_swapped.cdl", mutate(mutate(xor3_txt, "XT0N X CB P", "XT0N X C P"),
                                                   "XT0P X C P", "XT0P X CB P"))
chg_txt = open(sch("chgdet")).read()
nolatch = write("chgdet_nolatch.cdl", mutate(chg_txt, "XP1C X CLK x1", "XP1C X VGND x1"))
magic_chg = write("chgdet_magic_style.spice", "\n".join(
    (".subckt chgdet VNB VPB GCLK VGND CLK VPWR QB\n+ D" if l.startswith(".subckt") else
     (lambda t: f"{t[0]} {t[1]} {t[2]} {t[3]} {dict(VPWR='VPB', VGND='VNB')[t[4]]} {t[5]} {t[6].lower()} {t[7].lower()}")
     (l.split()) if l.startswith("X") else l) for l in chg_txt.splitlines()) + "\n")
wide = write("xor2_wide_p.cdl", mutate(xor2_txt, "XXP3 X M x2 VPWR sky130_fd_pr__pfet_01v8 W=1.0",
                                       "XXP3 X M x2 VPWR sky130_fd_pr__pfet_01v8 W=1.8"))

step("ngspice jobs started (4 cells exhaustive tt+ss, detector sweep/random tt+ss, planted faults)")
jobs = {}
for c in SIM_CELLS:
    jobs[c] = start(f"comb_{c}", COMB, sch(c), c, "--model", os.path.join(MOD, c + ".v"), "--corner", "tt,ss",
                    "--step", "1" if c == "eq4" else "2", "--workdir", os.path.join(WD, f"comb_{c}"))
jobs["magic_xor2"] = start("magic_xor2", COMB, magic_xor2, "xor2", "--model", os.path.join(MOD, "xor2.v"),
                           "--corner", "tt", "--workdir", os.path.join(WD, "magic_xor2"))
jobs["xor2_as_xnor"] = start("xor2_as_xnor", COMB, sch("xor2"), "xor2", "--model", os.path.join(MOD, "xnor2.v"),
                             "--module", "xnor2", "--ports", "X=Y", "--corner", "tt",
                             "--workdir", os.path.join(WD, "xor2_as_xnor"))
if FULL:
    jobs["eq4_bad"] = start("eq4_bad", COMB, eq4_bad, "eq4", "--model", os.path.join(MOD, "eq4.v"), "--corner", "tt",
                            "--step", "1", "--workdir", os.path.join(WD, "eq4_bad"))
jobs["xor3_bad"] = start("xor3_bad", COMB, xor3_bad, "xor3", "--model", os.path.join(MOD, "xor3.v"),
                         "--corner", "ss", "--workdir", os.path.join(WD, "xor3_bad"))
# The detector's own sweep and random runs at this level are --full only: tests/run_cells.py runs the same
# sweep (25 ps, tt and ss) and random sequence on the extracted detector (each sweep is ~2400 s of ngspice CPU).
# The harness checks stay: Magic-style ports (8 cycles) and the planted no-latch faults (100 ps sweep grid).
if FULL:
    jobs["sweep"] = start("chg_sweep", CHG, "sweep", "--corner", "tt,ss", "--step", "25", "--chunks", "4",
                          "--tsu", TSU, "--th", TH, "--workdir", os.path.join(WD, "chg_sweep"))
    jobs["random"] = start("chg_random", CHG, "random", "--corner", "tt,ss", "--cycles", "48", "--seed", "7",
                           "--tsu", TSU, "--th", TH, "--workdir", os.path.join(WD, "chg_random"))
jobs["magic_chg"] = start("chg_magic", CHG, "random", "--det", magic_chg, "--corner", "tt", "--cycles", "8",
                          "--seed", "8", "--tsu", TSU, "--th", TH, "--workdir", os.path.join(WD, "chg_magic"))
jobs["nolatch_sweep"] = start("chg_nolatch_sweep", CHG, "sweep", "--det", nolatch, "--corner", "tt", "--step", "100",
                              "--chunks", "1", "--tsu", TSU, "--th", TH,
                              "--workdir", os.path.join(WD, "chg_nolatch_sweep"))
jobs["nolatch_random"] = start("chg_nolatch_random", CHG, "random", "--det", nolatch, "--corner", "ss",
                               "--cycles", "32", "--seed", "7", "--tsu", TSU, "--th", TH,
                               "--workdir", os.path.join(WD, "chg_nolatch_random"))

# ---------------- static checks (while ngspice runs) ----------------
counts = {}
for c in (*CELLS, "chgdet"):
    probs, n = cdl_lint(sch(c))
    counts[c] = n
    record(not probs, f"{c}.cdl conventions and template limits ({n} transistors)", "; ".join(probs[:4]))
probs, _ = cdl_lint(wide)
record(any("W=1.8 outside the pMOS finger range" in p for p in probs),
       "planted fault: a 1.8 um pMOS finger is outside the template row", "; ".join(probs) or "no problem found")
r = run_tool([PY, COUNT, sch("chgdet"), "--expect", "3"], "script", cwd=REPO)
out = (r.stdout + r.stderr).strip()
record(r.returncode == 0 and "chgdet: 3 clocked of 18 transistors" in out, "chgdet clocked devices = 3 of 18", out)
bad = write("xor2_badport.spice", xor2_txt.replace(".subckt xor2 A B X VPWR VGND", ".subckt xor2 A B X SLEEP VPWR VGND"))
r = run_tool([PY, COMB, bad, "xor2", "--model", os.path.join(MOD, "xor2.v"), "--corner", "tt"], "script", cwd=REPO)
out = (r.stdout + r.stderr).strip().replace("\n", " / ")
record(r.returncode == 2 and "SLEEP" in out, "run_comb: a cell port matching no model pin fails clearly (exit 2)", out)

# ---------------- ngspice results ----------------
for c in SIM_CELLS:
    rc, out = collect(jobs[c])
    ok = rc == 0 and len(re.findall(r"^PASS (tt|ss) .*all \d+ combinations match, full swing", out, re.M)) == 2
    record(ok, f"{c}: exhaustive ngspice = Verilog, full swing, tt and ss", lines_of(out, "PASS", "FAIL", "ERROR"))
rc, out = collect(jobs["magic_xor2"])
record(rc == 0 and "PASS tt" in out, "run_comb: Magic-style port order + VPB/VNB connected by name",
       lines_of(out, "PASS", "FAIL", "ERROR"))
rc, out = collect(jobs["xor2_as_xnor"])
record(rc == 1 and "FAIL tt" in out, "planted fault: xor2 checked against the XNOR truth table fails",
       lines_of(out, "PASS", "FAIL", "ERROR"))
if FULL:
    rc, out = collect(jobs["eq4_bad"])
    record(rc == 1 and "FAIL tt" in out, "planted fault: eq4 with bit 1 dropped from the reduction fails",
           lines_of(out, "PASS", "FAIL", "ERROR"))
rc, out = collect(jobs["xor3_bad"])
record(rc == 1 and "FAIL ss" in out, "planted fault: xor3 with the TG mux select inverted fails",
       lines_of(out, "PASS", "FAIL", "ERROR"))
if FULL:
    rc, out = collect(jobs["sweep"])
    passes = re.findall(r"^PASS (tt|ss) .*", out, re.M)
    record(rc == 0 and len(passes) == 2,
           "chgdet+cpsff sweep, D moved at every CLK phase (25 ps): no GCLK when D == Q, full pulse and capture "
           "when D != Q, tt and ss", lines_of(out, "PASS", "FAIL", "ERROR", "window runt"))
    rc, out = collect(jobs["random"])
    record(rc == 0 and len(re.findall(r"^PASS (tt|ss) .*; 0 cycles differ from the Verilog models", out, re.M)) == 2,
           "chgdet+cpsff random 48 cycles = Verilog (Q and GCLK per cycle), tt and ss", lines_of(out, "PASS", "FAIL", "ERROR"))
rc, out = collect(jobs["magic_chg"])
record(rc == 0 and "PASS tt" in out, "chgdet Magic-style port order + VPB/VNB, random tt",
       lines_of(out, "PASS", "FAIL", "ERROR"))
rc, out = collect(jobs["nolatch_sweep"])
record(rc == 1 and "D equals Q but GCLK rose above 0.1 VDD" in out,
       "planted fault: detector without the enable latch glitches GCLK in held cycles (sweep)",
       lines_of(out, "FAIL", "PASS", "ERROR"))
rc, out = collect(jobs["nolatch_random"])
m = re.search(r"^FAIL ss .*?; (\d+) cycles differ from the Verilog models", out, re.M)
record(rc == 1 and m is not None and int(m.group(1)) > 0,
       "planted fault: detector without the enable latch mismatches the Verilog model (random, ss)",
       lines_of(out, "FAIL", "PASS", "ERROR"))
step("transistors: " + ", ".join(f"{c} {n}" for c, n in counts.items()))
finish()
