#!/usr/bin/env python3
"""Circuit tests of CDMFF, CDFF, the shared pulse generator with its flop variants, and MT-CPSFF (footer, and
header: pfet_01v8_hvt over a standard-Vt core), on the hand-written schematics:

  * template lint of every schematic (bulks, W per finger, L, one flavour per polarity except hvt pFETs among standard ones, supply names, a `*` role
    comment before every device, no `$` comments), with a planted violation that must be caught;
  * clocked counts under CIRCUITS.md's one rule (gate on CLK, CLKDB, PULSE or PULSEB): cdmff 7, cdff 13,
    mt_cpsff / mt_cpsff_hdr 4, shared variants cpsff_sh 2, cdmff_sh 5, cdff_sh 5, pulsegen 8;
    planted: CIRCUITS.md's CDFF form (ungated keeper) counts 11 and fails --expect 13;
  * ngspice = Verilog at tt and ss (sim/run_func.py --glitch: random D, D moved while CLK is high, and Q may
    not cross mid-rail where it should hold) for every standalone cell and for 8-bit slices on one pulsegen;
  * margins at ss: CDMFF overlap (own chain and pulsegen with 8 bits) and CPSFF overlap on pulsegen with 8 bits,
    CDFF pulse width (own generator and pulsegen with 8 bits), MT-CPSFF overlap (footer and header);
  * MT-CPSFF, every variant, tt and ss (sim/sleep.py): sleep leakage below active leakage, and Q right on the
    first edges after a wake-up;
  * planted faults that must fail: cdff_n4x (N4 gated by X: glitch), cdmff_dtop (data devices on top, and none of our
    departures: no X keeper, no output stage, N7 minimum; the published floating X: X charge sharing, fails at ss),
    a one-stage pulse chain (short pulse), the
    footer gate tied on (no sleep).
Without --full (make test) only the margins of cdmff, mt_cpsff and cdff (own and pulsegen) and the planted faults
run: the other simulations are repeated on the extracted cells by tests/run_cells.py.
Prints PASS/FAIL lines and a closing `N passed, N failed`.  Work files under build/test_flops/.
"""
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import REPO, finish, record, step, run_tool  # noqa: E402
import guards  # noqa: E402

sys.path.insert(0, os.path.join(REPO, "sim"))
from clock_load import slice_wrapper  # noqa: E402

PY = sys.executable
S = os.path.join(REPO, "schematics")
M = os.path.join(REPO, "models")
COUNT = os.path.join(REPO, "flow", "clock_count.py")
FUNC = os.path.join(REPO, "sim", "run_func.py")
MARGIN = os.path.join(REPO, "sim", "margin.py")
PMARGIN = os.path.join(REPO, "sim", "pulse_margin.py")
SLEEP = os.path.join(REPO, "sim", "sleep.py")
WD = os.path.join(REPO, "build", "test_flops")
os.makedirs(WD, exist_ok=True)
CLOCKS = "CLK,CLKDB,PULSE,PULSEB"       # CIRCUITS.md's rule, the same for every cell
# ngspice jobs at once (each run_func/sleep job runs one ngspice per corner)
PAR = max(2, int(os.environ.get("JOBS", os.cpu_count() or 4)) // 2)


def sch(name):
    return os.path.join(S, name)


def write(name, text):
    path = os.path.join(WD, name)
    with open(path, "w") as f:
        f.write(text)
    return path


def run(*args):
    r = run_tool([PY, *args], "script", cwd=REPO)
    return r.returncode, (r.stdout + r.stderr).strip()


# ---------------------------------------------------------------- template lint
FINGER = {"n": (0.42, 1.94), "p": (0.42, 1.645)}
ISLAND_MIX = {"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}


def lint(path):
    """Layout-template constraints of one CDL. Returns a list of problems (empty = clean)."""
    bad = []
    lines = open(path).read().splitlines()
    flavours = {}
    for i, ln in enumerate(lines):
        if "$" in ln:
            bad.append(f"line {i + 1}: '$' comment")
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            ports = [p.upper() for p in t[2:]]
            for sup in ("VPWR", "VGND"):
                if sup not in ports:
                    bad.append(f"{t[1]}: no {sup} port")
            flavours = {}
        if not t or not t[0].upper().startswith("X"):
            continue
        model = t[5] if len(t) > 5 else ""
        if not re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", model):
            continue
        if i == 0 or not lines[i - 1].startswith("*"):
            bad.append(f"{t[0]}: no '*' role comment before it")
        pol = model[14]
        want_bulk = "VGND" if pol == "n" else "VPWR"
        if t[4] != want_bulk:
            bad.append(f"{t[0]}: bulk {t[4]}, expected {want_bulk}")
        prm = dict(x.split("=", 1) for x in t[6:] if "=" in x)
        try:
            w, ln_ = float(prm["W"]), float(prm["L"])
        except (KeyError, ValueError):
            bad.append(f"{t[0]}: W=.. L=.. missing")
            continue
        lo, hi = FINGER[pol]
        if not lo - 1e-9 <= w <= hi + 1e-9:
            bad.append(f"{t[0]}: W {w} outside {lo}..{hi}")
        if ln_ < 0.15 - 1e-9:
            bad.append(f"{t[0]}: L {ln_} < 0.15")
        # one flavour per polarity, except hvt pFETs among standard ones (the template's hvtp islands)
        seen = flavours.setdefault(pol, set())
        if model not in seen and len(seen | {model}) > 1 and seen | {model} != ISLAND_MIX:
            bad.append(f"{t[0]}: {model} mixed with {', '.join(sorted(seen))} in one cell")
        seen.add(model)
    return bad


FILES = ["cdmff.cdl", "cdff.cdl", "pulsegen.cdl", "mt_cpsff.cdl", "mt_cpsff_hdr.cdl"]
for f in FILES:
    probs = lint(sch(f))
    record(not probs, f"template lint {f}", "; ".join(probs[:4]) or "clean")
txt = open(sch("cdmff.cdl")).read()
planted = write("lint_fault.cdl", txt.replace("XN5 b2 DB b3 VGND sky130_fd_pr__nfet_01v8 W=1.5",
                                             "XN5 b2 DB b3 VGND sky130_fd_pr__nfet_01v8_lvt W=2.0", 1))
probs = lint(planted)
record(any("W 2.0" in p for p in probs) and any("mixed" in p for p in probs),
       "planted lint fault (nMOS 2.0 um lvt among nfet_01v8) is caught", "; ".join(probs[:3]))

# ---------------------------------------------------------------- clocked counts
for f, sub, n in [("cdmff.cdl", "cdmff", 7), ("cdff.cdl", "cdff", 13), ("mt_cpsff.cdl", "mt_cpsff", 4),
                  ("mt_cpsff_hdr.cdl", "mt_cpsff_hdr", 4),
                  ("pulsegen.cdl", "cpsff_sh", 2), ("cdmff.cdl", "cdmff_sh", 5), ("cdff.cdl", "cdff_sh", 5),
                  ("pulsegen.cdl", "pulsegen", 8)]:
    rc, out = run(COUNT, sch(f), "--subckt", sub, "--clock-nets", CLOCKS, "--expect", str(n))
    record(rc == 0 and f"{sub}: {n} clocked" in out, f"clock count {sub} = {n} ({CLOCKS})", out.splitlines()[0])
# cdff under the narrower CLK/CLKDB-only reading (information for the report, also a regression)
rc, out = run(COUNT, sch("cdff.cdl"), "--subckt", "cdff", "--clock-nets", "CLK,CLKDB", "--expect", "6")
record(rc == 0, "cdff counts 6 if only CLK/CLKDB were clock nets (the pulse nets carry the other 7)",
       out.splitlines()[0])
# planted: CIRCUITS.md's CDFF reconstruction form (keeper not clock-gated) must fail the 13
cd = open(sch("cdff.cdl")).read()
ungated = cd.replace("XMKCP Q PULSE kp VPWR", "XMKCP Q QB kp VPWR").replace("XMKCN Q PULSEB kn VGND",
                                                                              "XMKCN Q QB kn VGND")
rc, out = run(COUNT, write("cdff_ungated_keeper.cdl", ungated), "--subckt", "cdff", "--clock-nets", CLOCKS,
              "--expect", "13")
record(rc == 1 and "cdff: 11 clocked" in out, "planted fault: ungated keeper (CIRCUITS.md form) counts 11, "
       "fails --expect 13", out.splitlines()[0])

# ---------------------------------------------------------------- fixtures
slices = {}
for fam in ("cpsff", "cdmff", "cdff"):
    p_ = os.path.join(WD, f"slice8_{fam}.cdl")
    slices[fam] = (p_, slice_wrapper(fam, p_))


def drop_chain(src, sub, newsub):
    """Fixture: SUB without its MI1..MI3 chain, CLKDB a port (for sim/margin.py's ideal CLKDB)."""
    t = open(src).read()
    m = re.search(rf"^\.subckt {sub} (.*?)$(.*?)^\.ends {sub}", t, re.M | re.S)
    ports = m.group(1).split()
    ports.insert(ports.index("CLK") + 1, "CLKDB")
    body = [ln for ln in m.group(2).splitlines() if not re.match(r"XMI[123]", ln)]
    return write(f"{newsub}.cdl", f".subckt {newsub} {' '.join(ports)}\n" + "\n".join(body).strip("\n") +
                 f"\n.ends {newsub}\n")


mt_x = drop_chain(sch("mt_cpsff.cdl"), "mt_cpsff", "mt_cpsff_xclk")
hdr_x = drop_chain(sch("mt_cpsff_hdr.cdl"), "mt_cpsff_hdr", "mt_cpsff_hdr_xclk")
n4x = write("cdff_n4x.cdl", "\n".join(ln for ln in cd.replace("XN4 Q DB b1", "XN4 Q X b1").replace(
    ".subckt cdff ", ".subckt cdff_n4x ").replace(".ends cdff\n", ".ends cdff_n4x\n").splitlines()
    if not ln.startswith("XMID")) + "\n")
dm = open(sch("cdmff.cdl")).read()
dm = dm[:dm.index("\n* cdmff_sh:")] + "\n"
for a_, b_ in {"XN4 X CLKDB a1": "XN4 a2 CLKDB a3", "XN3 a1 CLK a2": "XN3 a3 CLK VGND",
               "XN1 a2 D a3": "XN1 X D a1", "XN2 a3 QBL VGND": "XN2 a1 QBL a2",
               "XN8 QL CLKDB b1": "XN8 b2 CLKDB b3", "XN7 b1 CLK b2": "XN7 b3 CLK VGND",
               "XN5 b2 DB b3": "XN5 QL DB b1", "XN6 b3 QL VGND": "XN6 b1 QL b2"}.items():
    assert a_ in dm, a_
    dm = dm.replace(a_, b_)
# the published floating X: the X keeper (PKL) is dropped too.  With it, the keeper restores X after the charge
# sharing and the misordered stack only slows a captured 0 (measured: ss CLK->Q fall 1019-1132 ps, 40 cycles match)
assert re.search(r"^XPKL ", dm, re.M), "cdmff.cdl: the X keeper PKL is gone; the dtop fault drops it"
dm = "\n".join(ln for ln in dm.splitlines() if not ln.startswith("XPKL ")) + "\n"
# and, as published, the pins are the latch nodes (no output stage, schematics/cpsff.cdl): with the stage the flip back
# stays on the latch node (QL rose to 0.49 V while held at 0, ss) and the pins do not show it
assert re.search(r"^XMO[YQB][NP] ", dm, re.M), "cdmff.cdl: no output stage MOY/MOQ/MOB; the dtop fault drops it"
dm = "\n".join(ln for ln in dm.splitlines() if not ln.startswith("XMO"))
dm = re.sub(r"\bQBL\b", "QB", re.sub(r"\bQL\b", "Q", dm)) + "\n"
# and N7 at the minimum width of the other CLK-gated devices (0.84 um is ours too: with it the flip back stops at 0.49 V)
assert re.search(r"^XN7 .* W=0\.84 ", dm, re.M), "cdmff.cdl: N7 is not 0.84 um; the dtop fault puts it back to 0.42"
dm = re.sub(r"^(XN7 .*) W=0\.84 ", r"\1 W=0.42 ", dm, flags=re.M)
dtop = write("cdmff_dtop.cdl", dm.replace(".subckt cdmff ", ".subckt cdmff_dtop ").replace(".ends cdmff",
                                                                                           ".ends cdmff_dtop"))
short = cd[:cd.index("\n* cdff_sh:")] + "\n"
short = re.sub(r"^XMI1([NP]) c1 ", r"XMI1\1 CLKDB ", short, flags=re.M)
short = write("cdff_short.cdl", "\n".join(ln for ln in short.replace(".subckt cdff ", ".subckt cdff_short ")
                                          .replace(".ends cdff", ".ends cdff_short").splitlines()
                                          if not ln.startswith(("XMI2", "XMI3"))) + "\n")
mt_on = write("mt_cpsff_on.cdl", open(sch("mt_cpsff.cdl")).read().replace("XMSa VGNDV S VGND", "XMSa VGNDV VPWR VGND")
              .replace("XMSb VGNDV S VGND", "XMSb VGNDV VPWR VGND").replace("mt_cpsff ", "mt_cpsff_on ")
              .replace(".ends mt_cpsff", ".ends mt_cpsff_on"))

# ---------------------------------------------------------------- ngspice jobs
F = lambda net, sub, model, module, *extra: [FUNC, net, sub, "--corner", "tt,ss", "--cycles", "40",  # noqa: E731
                                             "--seed", "21", "--glitch", "--model", model, "--module", module,
                                             *extra]
MTF = ["--ports", "S=VPWR", "--verilog-tie", "S=1"]
JOBS = {
    "func_cdmff": F(sch("cdmff.cdl"), "cdmff", f"{M}/cdmff.v", "cdmff"),
    "func_cdff": F(sch("cdff.cdl"), "cdff", f"{M}/cdff.v", "cdff"),
    "func_mt": F(sch("mt_cpsff.cdl"), "mt_cpsff", f"{M}/mt_cpsff.v", "mt_cpsff", *MTF),
    "func_hdr": F(sch("mt_cpsff_hdr.cdl"), "mt_cpsff_hdr", f"{M}/mt_cpsff.v", "mt_cpsff_hdr", *MTF),
    "func_s_cpsff": F(*slices["cpsff"], f"{M}/cpsff.v", "cpsff"),
    "func_s_cdmff": F(*slices["cdmff"], f"{M}/cdmff.v", "cdmff"),
    "func_s_cdff": F(*slices["cdff"], f"{M}/cdff.v", "cdff"),
    "sleep": [SLEEP, sch("mt_cpsff.cdl"), "mt_cpsff", sch("mt_cpsff_hdr.cdl"), "mt_cpsff_hdr", "--corner", "tt,ss"],
    "margin_cdmff": [MARGIN, "--xclk", sch("cdmff.cdl"), "cdmff_sh", "--full", sch("cdmff.cdl"), "cdmff"],
    "margin_s_cdmff": [MARGIN, "--xclk", sch("cdmff.cdl"), "cdmff_sh", "--full", *slices["cdmff"],
                       "--clkdb-node", "xf.clkdb"],
    "margin_s_cpsff": [MARGIN, "--xclk", sch("cpsff_xclk.cdl"), "cpsff_xclk", "--full", *slices["cpsff"],
                       "--clkdb-node", "xf.clkdb"],
    "margin_mt": [MARGIN, "--xclk", mt_x, "mt_cpsff_xclk", "--full", sch("mt_cpsff.cdl"), "mt_cpsff",
                  "--ports-xclk", "S=VPWR", "--ports-full", "S=VPWR"],
    "margin_hdr": [MARGIN, "--xclk", hdr_x, "mt_cpsff_hdr_xclk", "--full", sch("mt_cpsff_hdr.cdl"), "mt_cpsff_hdr",
                   "--ports-xclk", "S=VPWR", "--ports-full", "S=VPWR"],
    "pmargin": [PMARGIN, "--gen", sch("cdff.cdl"), "cdff", "pulse", "--gen", *slices["cdff"], "pulse"],
    # planted faults
    "n4x": [FUNC, n4x, "cdff_n4x", "--corner", "tt", "--cycles", "32", "--seed", "21", "--glitch",
            "--model", f"{M}/cdff.v", "--module", "cdff"],
    "dtop": [FUNC, dtop, "cdmff_dtop", "--corner", "ss", "--cycles", "40", "--seed", "21", "--glitch",
             "--model", f"{M}/cdmff.v", "--module", "cdmff"],
    "pshort": [PMARGIN, "--gen", short, "cdff_short", "pulse"],
    "sleep_on": [SLEEP, mt_on, "mt_cpsff_on", "--corner", "tt"],
}
# make test runs the checks that only this file makes (timing margins of each family at ss, planted faults): the
# schematic-level func and sleep runs are repeated on the extracted cells by tests/run_cells.py.  --full runs all.
QUICK = ("margin_cdmff", "margin_mt", "pmargin", "n4x", "dtop", "pshort", "sleep_on")
if "--full" not in sys.argv[1:]:
    JOBS = {k: v for k, v in JOBS.items() if k in QUICK}
step(f"{len(JOBS)} ngspice jobs, {PAR} at a time")
procs, logs, pending, results = {}, {}, list(JOBS), {}
while pending or procs:
    while pending and len(procs) < PAR:
        k = pending.pop(0)
        wdir = os.path.join(WD, k)
        os.makedirs(wdir, exist_ok=True)
        logs[k] = os.path.join(WD, k + ".log")
        with open(logs[k], "w") as lf:
            procs[k] = guards.start([PY, *JOBS[k], "--workdir", wdir], "script", k, stdout=lf,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=REPO)
    for k, p in list(procs.items()):
        try:
            rc = guards.poll(p)
        except guards.HangGuardError as e:     # a failure of that job, never a pass
            results[k] = (2, f"ERROR: {e}")
            del procs[k]
            continue
        if rc is not None:
            with open(logs[k]) as f:
                results[k] = (rc, f.read())
            del procs[k]
    time.sleep(0.5)
step("ngspice jobs done")


def lines(k, pat=r"^(PASS|FAIL|ERROR)"):
    return [ln for ln in results[k][1].splitlines() if re.match(pat, ln)]


def both_corners(k, name):
    if k not in results:
        return
    rc, out = results[k]
    ok = rc == 0 and re.search(r"^PASS tt:", out, re.M) and re.search(r"^PASS ss:", out, re.M)
    record(bool(ok), name, " | ".join(lines(k)) or out[-300:])


both_corners("func_cdmff", "cdmff: ngspice = Verilog at tt and ss (40 cycles, glitch check)")
both_corners("func_cdff", "cdff: ngspice = Verilog at tt and ss (40 cycles, glitch check)")
both_corners("func_mt", "mt_cpsff (S=1): ngspice = Verilog at tt and ss")
both_corners("func_hdr", "mt_cpsff_hdr (S=1): ngspice = Verilog at tt and ss")
for fam in ("cpsff", "cdmff", "cdff"):
    both_corners(f"func_s_{fam}", f"8 x {fam}_sh on one pulsegen: bit 0 ngspice = Verilog at tt and ss")

rc, out = results.get("sleep", (None, None))
for cell in ("mt_cpsff", "mt_cpsff_hdr") if out is not None else ():
    for corner in ("tt", "ss"):
        for what in ("leakage", "wake"):
            ln = next((x for x in out.splitlines() if re.match(rf"^(PASS|FAIL) {what} {corner} .*? {cell}:", x)),
                      None)
            record(ln is not None and ln.startswith("PASS"), f"{cell} {corner}: "
                   f"{'sleep leakage below active leakage' if what == 'leakage' else 'Q right on the first edges after wake'}",
                   ln or out[-300:])

for k, name in [("margin_cdmff", "cdmff ss: own CLK/CLKDB overlap wider than the minimum that captures"),
                ("margin_s_cdmff", "8 x cdmff_sh on pulsegen, ss: pulsegen overlap wider than the minimum"),
                ("margin_s_cpsff", "8 x cpsff_sh on pulsegen, ss: pulsegen overlap wider than the minimum"),
                ("margin_mt", "mt_cpsff ss: own overlap wider than the minimum"),
                ("margin_hdr", "mt_cpsff_hdr ss: own overlap wider than the minimum")]:
    if k not in results:
        continue
    rc, out = results[k]
    record(rc == 0 and re.search(r"^PASS ss", out, re.M) is not None, name, " | ".join(lines(k)) or out[-300:])
rc, out = results["pmargin"]
record(rc == 0 and len(re.findall(r"^PASS ss", out, re.M)) == 2,
       "cdff ss: pulse from its own generator and from pulsegen (8 bits) wider than the minimum that captures",
       " | ".join(lines("pmargin")) or out[-300:])

# planted faults
rc, out = results["n4x"]
record(rc == 1 and re.search(r"^FAIL tt: .*glitch", out, re.M) is not None,
       "planted fault: cdff_n4x (N4 gated by X) glitches -> FAIL", " | ".join(lines("n4x")) or out[-300:])
rc, out = results["dtop"]
record(rc == 1 and re.search(r"^FAIL ss", out, re.M) is not None,
       "planted fault: cdmff_dtop (data devices on top, floating X) -> FAIL at ss",
       " | ".join(lines("dtop")) or out[-300:])
rc, out = results["pshort"]
record(rc == 1 and re.search(r"^FAIL ss", out, re.M) is not None,
       "planted fault: one-stage pulse chain makes too short a pulse -> FAIL", " | ".join(lines("pshort")) or out[-300:])
rc, out = results["sleep_on"]
ln = next((x for x in out.splitlines() if x.startswith(("PASS leakage", "FAIL leakage"))), out[-300:])
record(rc == 1 and ln.startswith("FAIL leakage"), "planted fault: footer gate tied on (no sleep) fails the "
       "leakage check", ln)
finish()
