#!/usr/bin/env python3
"""NLDM characterization of orslice cells from our own ngspice runs on the Magic-extracted netlist (with C
parasitics), written as Liberty in the kit's corner naming.

usage: sim/characterize.py [--cells orslice_cpsff,...] [--corner tt,ss] [--out lib/liberty]
                           [--subset ci] [--check] [--results FILE.json] [-j N]

  default: every cell of sim/cells.json "library", corners tt and ss, writes
  lib/liberty/orslice__tt_025C_1v80.lib and lib/liberty/orslice__ss_100C_1v60.lib and lib/verilog/<cell>.v.
  --subset ci   characterize only a deterministic subset (tt; one input-slew row of every output table, which
                also holds the pin capacitances and input/clock power; all leakage states; for one flip-flop of
                each family (CI_CONSTRAINT_CELLS) and the clock gate, one related-pin-slew row of the setup/hold
                tables and one min-pulse-width point). The decks of the subset are the very decks of the full
                run, so its numbers are byte-identical to the full run's.
  --check       compare against the committed Liberty instead of writing: every value that was (re)computed
                must equal the committed text (after the fixed formatting); exit 1 on any difference.
  --verify      with --check (no --subset): every value of every table of the cells at the corners, at a fraction
                of a full run's cost: every output-table, power, capacitance, leakage and sleep deck runs again
                (byte-equal values), and every setup, hold and min pulse width is verified at its committed value
                instead of bisected: each probe must pass VERIFY_UP (2.5 ps) above it, and one probe of the entry
                must fail its bisection's final width (0.73 ps; min pulse width 0.37 ps) + 2.5 ps below it (4
                transients a job, not 15). A committed constraint is so held to about 5 ps.
  --merge       with --cells: write those cells into the Liberty files already in --out, keeping every other library
                cell's group and header line there unchanged (flow/regen_views.py --cells).
  --cells X     also works for kit cells in sim/cells.json (e.g. sky130_fd_sc_hd__dfxtp_1, a sanity check of
                the method against the kit's own Liberty); use --out build/... for those.

Method (stated in the Liberty header too):
  * Pins are connected by name from the .subckt line; every instance has its own VPWR, CLK and D sources so
    supply energy and input charge are measured per instance. Inputs are linear ramps whose 20-80 % time is
    the table's slew (0-100 % = slew / 0.6). Delays 50 % -> 50 %; transitions 20 % -> 80 % (slew_derate 1).
  * Output tables (one ngspice process per input slew, all loads as parallel instances in ONE transient):
    every instance starts from the state its first edge captures (.ic, starts_captured); edge 0 captures D=0,
    edge 1 captures D=1, edge 2 captures D=0; D moves in the middle of CLK-low (and rises once more after edge 2) with
    the same slew. Each output is loaded in turn (the other outputs carry the first load index).
  * Internal power (pJ): supply energy in the window of the capturing edge minus the no-change clock energy
    at the same slew (that is the CLK pin's own internal power) minus 1/2 C V^2 of every switching load,
    split over the outputs that switch on that edge so that the entries of Q and QB, each at its own load,
    sum to the event's energy (run_arc; STA adds both and must not count it twice). CLK pin
    internal power: supply energy of a clock edge with D = Q (no output change), mean of Q=0 and Q=1.
    D pin internal power: supply energy of a D transition while CLK is low (its second rise, after edge 2, and
    its fall after edge 1: the first edge after the start is not the steady cycle).
  * Pin capacitance: charge through the pin's source over the transition / VDD, at slew index cap_slew_index.
  * Setup / hold / min pulse width (one ngspice process per clock slew, every probe a parallel instance,
    bisected in lockstep in a .control loop, 1 ps resolution): the passing bound where the captured
    value is right at the end and CLK->Q is at most 10 % above its value with a relaxed constraint (the
    kit's violation_delay_degrade_pct 10).
  * An output that crosses a threshold more than once (the CPSFF's Q hovers near mid-rail at ss when it
    captures a 0) is timed by its LAST crossing; such arcs are listed on stdout.
  * Leakage (nW): VDD x mean supply current over the last 10 % of a 20 us hold (or the cell's "leak_hold"), for
    each CLK, D, Q state; it must have settled (within 5 % of the mean over 40-50 % of the hold).
Combinational cells (sim/cells.json kind 'comb'; the function of each output is its Liberty function text):
  * One ngspice process per input slew: every (input, state of the other inputs that lets it switch an
    output, load) is a parallel instance; the input rises, then falls. Each (input, output, timing_sense)
    table holds the worst over those states; internal power per related input is the mean (supply energy
    of the edge minus 1/2 C V^2 per output toggle, as the kit's cells); input capacitance is the charge
    through the input's source over its edge / VDD (mean over the states, first load).
  * Leakage: one DC operating point per input state.
Netlists are put in a canonical order first (canonical_netlist: Magic writes them in a run-dependent order).
Ngspice jobs run in a pool of JOBS (env) or os.cpu_count() processes; the models load once per process.
"""
import argparse
import hashlib
import json
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import liberty  # noqa: E402
from signoff import canonical_netlist  # noqa: E402  (flow/: every extraction is put in this order)

REPO = bench.REPO
CELLS_JSON = os.path.join(bench.SIM, "cells.json")
# one Liberty file per corner of sim/bench.py, named as the kit names its own (tt -> orslice__tt_025C_1v80)
LIB_NAMES = {cn: "orslice__" + bench.corner_name(cn) for cn in bench.CORNERS}
GUARD = 20e-12        # window guard before a ramp starts
# transient max step of every deck (output tables, combinational tables, constraint bisection): 50 ps put the
# combinational transitions 8-16 % high and a pulse edge 1.6x (issue 29); 10 ps is within 1 % of 2 ps
TMAX = 10e-12
DEGRADE = 1.10        # constraint pass: CLK->Q at most 10 % above the relaxed value
CON_RANGE = (-3e-9, 3e-9)   # setup / hold bisection bracket (s)
MPW_HI = 3e-9
RES = 1e-12           # bisection resolution (s)
# verifying a committed constraint (--verify): a probe VERIFY_UP above the committed value must pass, and one its
# bisection's final width + VERIFY_UP below it must fail. The verifying transients hold the probes at other points
# than the bisection's did, and a probe's pass / fail point moves with them (the shared time steps): over all 900
# committed entries (2026-12-18) it lay within 1.0 ps above and 1.5 ps + the final width below the bisected value
# (0.1 ps failed 45 entries). 2.5 ps covers that; a constraint moved by 5 ps or more fails.
VERIFY_UP = 2.5e-12


KINDS = ("flop", "comb", "gen", "cg")
# kinds characterized through the combinational machinery (one transient per input slew, input rising then falling):
# 'gen' = the shared pulse generator (CLKDB = !CLK plus the 'pulses' outputs: one pulse per rising CLK edge),
# 'cg' = the clock-gating change detector (the CLK->GCLK arc with its enable inputs tied to an enabling state)
COMB_LIKE = ("comb", "gen", "cg")


class CharError(Exception):
    pass


# ---------------------------------------------------------------------------------------------- cells
def load_cells(path=CELLS_JSON):
    with open(path) as f:
        return json.load(f)


def cell_spec(cfg, name):
    if name not in cfg["cells"]:
        raise CharError(f"cell {name} not in {CELLS_JSON} (have {', '.join(cfg['cells'])})")
    c = dict(cfg["cells"][name])
    c["name"] = name
    if c.get("kind") not in KINDS:
        raise CharError(f"{name}: kind {c.get('kind')!r} is not characterized (kinds: {', '.join(KINDS)})")
    c["netlist_abs"] = os.path.join(REPO, c["netlist"])
    if c.get("wrap"):
        # a chain-less flip-flop: its bench wrapper (sim/shwrap.py) is written from the extracted netlists
        import shwrap
        try:
            shwrap.write(c["wrap"]["cell"], c["wrap"]["mode"], c["netlist_abs"], c["wrap"].get("share", 0.0))
        except (bench.BenchError, OSError) as e:
            raise CharError(f"{name}: wrapper {c['netlist']}: {e}")
    if not os.path.isfile(c["netlist_abs"]):
        raise CharError(f"{name}: netlist {c['netlist']} not found (build and extract the cell first)")
    canonical_netlist(c["netlist_abs"])
    ports = bench.subckt_ports(c["netlist_abs"], c["subckt"])
    pins = {k.upper(): v for k, v in c["pins"].items()}
    for p in ports:
        if p.upper() not in pins:
            raise CharError(f"{name}: subckt port {p} has no role in cells.json 'pins'")
    for p in pins:
        if p not in [x.upper() for x in ports]:
            raise CharError(f"{name}: cells.json pin {p} is not a port of .subckt {c['subckt']} ({' '.join(ports)})")
    c["ports"] = ports
    c["pins_u"] = pins
    c["outs"] = list(c["outputs"].keys()) + list(c.get("pulses", {}))
    if c["kind"] in COMB_LIKE:
        for o, fn in c["outputs"].items():
            try:
                for v in input_states(c):
                    logic(fn, v)
            except Exception as e:  # noqa: BLE001 - any parse error of the function text
                raise CharError(f"{name}: output {o} function {fn!r} does not evaluate over {c['inputs']}: {e}")
    return c


# ---------------------------------------------------------------------------------------------- logic
def logic(fn, values):
    """Value (0/1) of a Liberty function text for {pin: 0/1}. Operators by precedence: ! (not), ^ (xor),
    & (and), | (or); parentheses."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!^&|()]", fn)
    if "".join(toks) != re.sub(r"\s+", "", fn):
        raise ValueError(f"unexpected character in {fn!r}")
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def binary(op, sub, f):
        v = sub()
        while peek() == op:
            take()
            v = f(v, sub())
        return v

    def factor():
        t = take()
        if t == "!":
            return 1 - factor()
        if t == "(":
            v = expr()
            if take() != ")":
                raise ValueError(f"missing ) in {fn!r}")
            return v
        return int(values[t])

    def expr():
        return binary("|", lambda: binary("&", lambda: binary("^", factor, lambda a, b: a ^ b),
                                          lambda a, b: a & b), lambda a, b: a | b)

    v = expr()
    if peek() is not None:
        raise ValueError(f"trailing {peek()!r} in {fn!r}")
    return v


def input_states(c, skip=None):
    """Every assignment {pin: 0/1} of the inputs (or of all inputs except `skip`), in binary order."""
    pins = [p for p in c["inputs"] if p != skip]
    return [{p: (k >> (len(pins) - 1 - n)) & 1 for n, p in enumerate(pins)} for k in range(2 ** len(pins))]


def side_states(c, p):
    """States of the other inputs while input p switches: all of them, or, for a cell with 'partners'
    (sim/cells.json: input -> its partner input, e.g. A0 -> B0 of a comparator bit), the partner at 0 and at 1
    with every other input at 0 (a documented subset: all states of a many-input cell cost too much)."""
    if "partners" not in c:
        return input_states(c, skip=p)
    q = c["partners"][p]
    return [{x: (v if x == q else 0) for x in c["inputs"] if x != p} for v in (0, 1)]


def comb_arcs(c):
    """[(input, output, side state, sense)]: every input transition that switches an output, with the
    sense positive_unate (output follows the input) or negative_unate."""
    arcs = []
    for p in c["inputs"]:
        for side in side_states(c, p):
            for o, fn in c["outputs"].items():
                lo, hi = logic(fn, dict(side, **{p: 0})), logic(fn, dict(side, **{p: 1}))
                if lo != hi:
                    arcs.append((p, o, side, "positive_unate" if hi else "negative_unate"))
    return arcs


def netlist_hash(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


# ---------------------------------------------------------------------------------------------- decks
def node(pin, inst):
    return f"{pin.lower()}_{inst}"



def starts_captured(c):
    """Whether a flip-flop deck starts Q and QB at the state its first edge captures (.ic) instead of at the DC
    operating point: every flip-flop's does. A latch's operating point can sit at its balance point (Q and QB
    near mid-rail: cpsff at fs, cpsff_sh at sf and tt_n40C, cdmff at ss, the MT cells), a simulator artefact, not
    a state the cell powers up into, from which the first edge may not capture. sim/cells.json "ic_from_d":
    false opts a bench wrapper out."""
    return c.get("ic_from_d", c.get("kind") == "flop")


def captured_ic(c, inst, q, vdd):
    """The .ic line putting instance inst's outputs, and the latch behind an output stage (bench.latch_ic), at stored
    state q."""
    return ".ic " + " ".join([f"v({node(o, inst)})={(q if c['outputs'][o] else 1 - q) * vdd:.4f}" for o in c["outs"]]
                             + bench.latch_ic(c["netlist_abs"], c["subckt"], f"X{inst}", q, vdd))

def instance_lines(c, inst, vdd, clk_pwl, d_pwl, loads):
    """Flip-flop instance: subckt call with pins by name, its own VPWR/CLK/D sources and output loads (pF)."""
    return instance_src(c, inst, vdd, {c["clock"]: clk_pwl, c["data"]: d_pwl}, loads,
                        names={c["clock"]: "clk", c["data"]: "d"})


def instance_src(c, inst, vdd, srcs, loads, names=None):
    """Subckt call with pins by name, its own VPWR source, one source per input pin (V<pin>_<inst>, or the
    name given in `names`) and output loads (pF). A 'sleep_n' pin (active-high enable of an MTCMOS cell) is
    tied to the instance's VPWR (awake) unless `srcs` drives it."""
    names = names or {}
    nets = []
    for p in c["ports"]:
        role = c["pins_u"][p.upper()]
        tie = {k.upper(): v for k, v in c.get("tie", {}).items()}
        if role in ("sleep_n", "standby_n") and p not in srcs:
            nets.append(f"vpwr_{inst}")
        elif role in ("sleep_n", "standby_n"):
            nets.append(node(p, inst))
        elif role == "input" and p not in srcs and p.upper() in tie:
            # an input tied for this bench (sim/cells.json 'tie': the detector's enabling state)
            nets.append(f"vpwr_{inst}" if tie[p.upper()] else "0")
        elif role == "sleep_n":
            nets.append(node(p, inst))
        elif role in ("power", "nwell"):
            nets.append(f"vpwr_{inst}")
        elif role in ("ground", "pwell"):
            nets.append("0")
        elif role in ("input", "clock", "output"):
            nets.append(node(p, inst))
        else:
            raise CharError(f"{c['name']}: pin {p} has unknown role {role}")
    L = [f"X{inst} {' '.join(nets)} {c['subckt']}",
         f"Vvpwr_{inst} vpwr_{inst} 0 {vdd}"]
    for p, w in srcs.items():
        L.append(f"V{names.get(p, p.lower())}_{inst} {node(p, inst)} 0 {w}")
    for o in c["outs"]:
        L.append(f"C{o.lower()}_{inst} {node(o, inst)} 0 {loads[o] * 1e-12:.6e}")
    return L


def pwl(events, vdd, ramp, init):
    """(t50, value) events -> pwl text; ramps of `ramp` (0-100 %)."""
    pts = [(0.0, init * vdd)]
    cur = init
    for t, v in events:
        if v == cur:
            continue
        pts.append((t - ramp / 2, cur * vdd))
        pts.append((t + ramp / 2, v * vdd))
        cur = v
    for a, b in zip(pts, pts[1:]):
        if b[0] <= a[0]:
            raise CharError(f"internal: non-increasing pwl times {pts}")
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in pts) + ")"


def head(c, corner, title, full_models=None):
    cc = bench.CORNERS[corner]
    return [f"* {title}: {c['name']} corner {corner} ({cc['vdd']:.2f} V, {cc['temp']:g} C)",
            bench.lib_line(corner, full_models), bench.include_line(c["netlist_abs"]), f".temp {cc['temp']}",
            ".option nomod"] + deck_params(c, corner)


_PARAM_LOCK = __import__("threading").Lock()


def deck_params(c, corner):
    """.param lines a cell's netlist needs: the reference pulse wrapper of cdff_sh (sim/shwrap.py 'ref') takes the
    50 % width of the extracted pulsegen's PULSE at this corner (measured once, cached under the netlists' hash)."""
    if (c.get("wrap") or {}).get("mode") != "ref":
        return []
    import shwrap
    with _PARAM_LOCK:
        w, _, _ = shwrap.measure_pulse(corner)
    return [f".param pulse_w={w:.4e}"]


# ---------------------------------------------------------------------------------------------- arc job
def ramp(slew_ns):
    """0-100 % time (s) of a linear ramp whose 20-80 % time is slew_ns (ns)."""
    return slew_ns * 1e-9 / 0.6


def arc_timeline(c, slew):
    r = ramp(slew)
    H = 5e-9 + 2 * r + max(c["loads"]) * 30e-9     # loads in pF: 0.162 pF -> +4.9 ns
    e = [0.5e-9 + r + k * 2 * H for k in range(3)]
    return r, H, e, e[2] + 2 * H


def arc_deck(c, corner, si, wr):
    vdd = bench.CORNERS[corner]["vdd"]
    slew = c["slews"][si]
    r, H, e, tstop = arc_timeline(c, slew)
    clk = pwl([(x, v) for k in e for x, v in ((k, 1), (k + H, 0))], vdd, r, 0)
    # D rises after edges 0 and 2 and falls after edge 1; the D pin's rise is measured on its second rise: a
    # first edge after the start is not the cell's steady cycle (cpsff tt: 6.1 fJ from the captured state,
    # 4.1 fJ from the DC point, every later rise 3.6 fJ)
    d_cap = pwl([(e[0] + 1.5 * H, 1), (e[1] + 1.5 * H, 0), (e[2] + 1.5 * H, 1)], vdd, r, 0)
    L = head(c, corner, f"output tables, slew {slew} ns")
    insts = []
    for o in c["outs"]:
        for j, ld in enumerate(c["loads"]):
            loads = {x: c["loads"][0] for x in c["outs"]}
            loads[o] = ld
            inst = f"a{o.lower()}{j}"
            insts.append((inst, o, j))
            L += instance_lines(c, inst, vdd, clk, d_cap, loads)
            if starts_captured(c):
                L.append(captured_ic(c, inst, 0, vdd))
    for h in (0, 1):
        loads = {x: c["loads"][0] for x in c["outs"]}
        L += instance_lines(c, f"h{h}", vdd, clk, f"dc {h * vdd}", loads)
        if starts_captured(c):        # from the DC point cdmff_sh's h1 still captured on edge 1 (157 fJ)
            L.append(captured_ic(c, f"h{h}", h, vdd))
    vecs = ["v(" + node(c["clock"], "h0") + ")"]
    for inst in [i[0] for i in insts] + ["h0", "h1"]:
        vecs += [f"v({node(o, inst)})" for o in c["outs"]]
        vecs += [f"vvpwr_{inst}#branch", f"vclk_{inst}#branch", f"vd_{inst}#branch"]
    for p in c.get("aux_pins", {}):
        vecs += [aux_vec(p, h) for h in ("h0", "h1")]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 1p {tstop:.6e} 0 {TMAX:.3e}", f"wrdata {wr} {' '.join(vecs)}", "echo ARC_DONE", ".endc", ".end"]
    return "\n".join(L) + "\n", insts


def aux_vec(pin, inst):
    """The ammeter of a wrapped bit's pin that the wrapper does not expose (sim/shwrap.py: Vm<pin>)."""
    return f"v.x{inst}.vm{pin.lower()}#branch"


def swings(t, y, a, b):
    """(up, down): the largest rise and the largest fall of the running integral of y over [a, b]: the charge into
    and out of a pin that moves one way and back inside the window (its net integral would be near zero)."""
    q, lo, hi, up, down = 0.0, 0.0, 0.0, 0.0, 0.0
    for i in range(1, len(t)):
        x0, x1 = max(t[i - 1], a), min(t[i], b)
        if x1 <= x0:
            continue
        q += (bench.sample(t, y, x0) + bench.sample(t, y, x1)) / 2 * (x1 - x0)
        lo, hi = min(lo, q), max(hi, q)
        up, down = max(up, q - lo), max(down, hi - q)
    return up, down


def integ(t, y, a, b):
    """Trapezoid integral of y over [a, b] (linear interpolation at the ends)."""
    s = 0.0
    for i in range(1, len(t)):
        x0, x1 = t[i - 1], t[i]
        if x1 <= a or x0 >= b:
            continue
        lo, hi = max(x0, a), min(x1, b)
        ya = bench.sample(t, y, lo)
        yb = bench.sample(t, y, hi)
        s += (ya + yb) / 2 * (hi - lo)
    return s


def last_crossing(t, y, level, t_from, t_to, rising):
    """Last time in [t_from, t_to] where y crosses `level` in the given direction: from there on the output
    stays on the new side (an output that crosses, comes back and crosses again is timed by its last crossing)."""
    last = None
    for i in range(1, len(t)):
        if t[i] < t_from or t[i - 1] > t_to:
            continue
        a, b = y[i - 1] - level, y[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            tc = t[i] if b == a else t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            if t_from <= tc <= t_to:
                last = tc
    return last


def toggles(t, y, level, a, b):
    """How many times y crosses level within [a, b] (each toggle of an output net costs 1/2 C V^2)."""
    n, prev = 0, None
    for tk, v in zip(t, y):
        if a <= tk <= b:
            s = v > level
            n += prev is not None and s != prev
            prev = s
    return n


def run_arc(c, corner, si, wd):
    vdd = bench.CORNERS[corner]["vdd"]
    slew = c["slews"][si]
    r, H, e, tstop = arc_timeline(c, slew)
    wr = os.path.join(wd, f"arc_{c['name']}_{corner}_{si}.dat")
    deck, insts = arc_deck(c, corner, si, wr)
    bench.run_ngspice(deck, wd, f"arc_{c['name']}_{corner}_{si}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]

    def V(pin, inst):
        return col[f"v({node(pin, inst)})"]

    def I(src, inst):
        return col[f"v{src}_{inst}#branch"]

    def energy(inst, a, b):          # J from VPWR
        return -integ(t, I("vpwr", inst), a, b) * vdd

    def charge(src, inst, a, b):     # C delivered by the source
        return -integ(t, I(src, inst), a, b)

    g = GUARD
    w_rise = [(k - r / 2 - g, k + H - r / 2 - g) for k in e]                 # CLK rising edge windows
    w_fall = [(k + H - r / 2 - g, k + 1.5 * H - r / 2 - g) for k in e]       # CLK falling edge windows
    w_d = [(e[2] + 1.5 * H - r / 2 - g, e[2] + 2 * H - r / 2 - g), (e[1] + 1.5 * H - r / 2 - g, e[2] - r / 2 - g)]
    fails = []
    res = {"slew": slew, "out": {}, "clk": {}, "d": {}}
    # no-change clock edges (h0: D=Q=0, h1: D=Q=1), edges 1 and 2
    er, ef, qr, qf = [], [], [], []
    for h in ("h0", "h1"):
        want = 0 if h == "h0" else 1
        for o in c["outs"]:
            pol = c["outputs"][o]
            lvl = (want if pol else 1 - want) * vdd
            for a, b in w_rise[1:] + w_fall[1:]:
                if abs(bench.sample(t, V(o, h), b) - lvl) > 0.1 * vdd:
                    fails.append(f"hold state {h}: {o} not at {lvl:.2f} V at {b * 1e9:.2f} ns")
        for k in (1, 2):
            er.append(energy(h, *w_rise[k]))
            ef.append(energy(h, *w_fall[k]))
            qr.append(charge("clk", h, *w_rise[k]))
            qf.append(charge("clk", h, *w_fall[k]))
    e_clk_r, e_clk_f = sum(er) / len(er), sum(ef) / len(ef)
    res["clk"] = {"rise_power": e_clk_r * 1e12, "fall_power": e_clk_f * 1e12,
                  "rise_capacitance": abs(sum(qr) / len(qr)) / vdd * 1e12,
                  "fall_capacitance": abs(sum(qf) / len(qf)) / vdd * 1e12}
    # pins of a wrapped bit driven inside the wrapper (CLKDB, PULSEB): the charge the bit draws on each
    # transition, from the charge into (rise) and out of (fall) the pin over the cycles of edges 1 and 2
    # (a pin that pulses moves both ways inside one window: its charge is the largest swing of the running
    # integral up and down, see swings; the reference pulse wrapper's clock pin likewise)
    for p in c.get("aux_pins", {}):
        qi, qo = [], []
        for h in ("h0", "h1"):
            y = col[aux_vec(p, h)]
            for k in (1, 2):
                up, down = swings(t, y, w_rise[k][0], w_fall[k][1])
                qi.append(up)
                qo.append(down)
        res.setdefault("aux", {})[p] = (sum(qi) / len(qi) / vdd * 1e12, sum(qo) / len(qo) / vdd * 1e12)
    if (c.get("wrap") or {}).get("mode") == "ref":
        qi, qo = [], []
        for h in ("h0", "h1"):
            for k in (1, 2):
                up, down = swings(t, [-v for v in I("clk", h)], w_rise[k][0], w_fall[k][1])
                qi.append(up)
                qo.append(down)
        res["clk"]["rise_capacitance"] = sum(qi) / len(qi) / vdd * 1e12
        res["clk"]["fall_capacitance"] = sum(qo) / len(qo) / vdd * 1e12
    # D transitions while CLK is low (instance with the first output at the first load)
    d_inst = insts[0][0]
    res["d"] = {"rise_power": energy(d_inst, *w_d[0]) * 1e12, "fall_power": energy(d_inst, *w_d[1]) * 1e12,
                "rise_capacitance": abs(charge("d", d_inst, *w_d[0])) / vdd * 1e12,
                "fall_capacitance": abs(charge("d", d_inst, *w_d[1])) / vdd * 1e12}
    # internal energy of a capture: the edge's supply energy minus the clock's no-change energy minus 1/2 C V^2 of
    # every output that toggles. Q and QB toggle together, so a tool adds the entries of both, each at its own load:
    # the loaded output's entry is E_int(it at load j, the others at the first load) minus the others' share
    # (n-1)/n of base = E_int(all at the first load), and each output's first-load entry is base/n. Any pair of
    # entries then sums to the energy of that event.
    n_sw = len(c["outs"])

    def e_int(inst, j, k):
        c_sw = (c["loads"][j] + (n_sw - 1) * c["loads"][0]) * 1e-12
        return energy(inst, *w_rise[k]) - e_clk_r - 0.5 * c_sw * vdd * vdd

    base = {k: sum(e_int(inst, j, k) for inst, _, j in insts if j == 0) / sum(1 for x in insts if x[2] == 0)
            for k in (1, 2)}
    for inst, o, j in insts:
        pol = c["outputs"][o]
        ld = c["loads"][j]
        for k, dval in ((1, 1), (2, 0)):
            val = dval if pol else 1 - dval
            rising = val == 1
            a, b = w_rise[k]
            y = V(o, inst)
            end_v = bench.sample(t, y, b)
            if abs(end_v - val * vdd) > 0.02 * vdd:
                fails.append(f"{o} load {ld} pF edge {k}: {'no capture' if abs(end_v - val * vdd) > 0.5 * vdd else 'not settled'}"
                             f" ({end_v:.3f} V before CLK falls)")
                continue
            t50 = last_crossing(t, y, vdd / 2, e[k] - r / 2, b, rising)
            t20 = last_crossing(t, y, 0.2 * vdd, e[k] - r / 2, b, rising)
            t80 = last_crossing(t, y, 0.8 * vdd, e[k] - r / 2, b, rising)
            first = bench.crossing(t, y, vdd / 2, e[k] - r / 2, b)
            if first is not None and t50 is not None and t50 - first > 1e-12:
                res.setdefault("nonmono", []).append(f"{o} {'rise' if rising else 'fall'} load {ld} pF: crosses 50 % "
                                                     f"at {(first - e[k]) * 1e12:.0f} ps, stays past it from "
                                                     f"{(t50 - e[k]) * 1e12:.0f} ps")
            if None in (t50, t20, t80):
                fails.append(f"{o} load {ld} pF edge {k}: no clean output transition")
                continue
            tr = (t80 - t20) if rising else (t20 - t80)
            d = res["out"].setdefault(o, {})
            key = "rise" if rising else "fall"
            d.setdefault(f"cell_{key}", {})[j] = (t50 - e[k]) * 1e9
            d.setdefault(f"{key}_transition", {})[j] = tr * 1e9
            d.setdefault(f"{key}_power", {})[j] = (e_int(inst, j, k) - (n_sw - 1) / n_sw * base[k]) * 1e12
    if fails:
        raise CharError(f"{c['name']} {corner} slew {slew} ns:\n  " + "\n  ".join(fails))
    try:
        os.remove(wr)      # large; the deck and log stay
    except OSError:
        pass
    return res


# ---------------------------------------------------------------------------------------------- combinational
def comb_timeline(c, slew):
    """Ramp, half period and edge times of a combinational deck: the input rises at e[0] and falls at e[1];
    H leaves the slowest output (the largest load) time to settle."""
    r = ramp(slew)
    H = 3e-9 + 2 * r + max(c["loads"]) * 80e-9     # loads in pF: 0.077 pF -> +6.2 ns
    e = [0.5e-9 + r, 0.5e-9 + r + H]
    return r, H, e, e[1] + H


def comb_deck(c, corner, si, wr, only=None):
    """One transient per input slew (or per input slew and input `only`, an index into c['inputs'], for cells
    with 'split_inputs'): every arc (input, side state) x every load as a parallel instance; the input rises,
    then falls; the other inputs sit at their side state."""
    vdd = bench.CORNERS[corner]["vdd"]
    r, H, e, tstop = comb_timeline(c, c["slews"][si])
    L = head(c, corner, f"combinational tables, slew {c['slews'][si]} ns")
    insts = []
    for n, (p, o, side, sense) in enumerate(comb_arcs(c)):
        if only is not None and p != c["inputs"][only]:
            continue
        for j, ld in enumerate(c["loads"]):
            inst = f"c{n}l{j}"
            insts.append((inst, p, o, side, sense, j))
            srcs = {q: (pwl([(e[0], 1), (e[1], 0)], vdd, r, 0) if q == p else f"dc {side[q] * vdd}")
                    for q in c["inputs"]}
            loads = {x: c["loads"][0] for x in c["outs"]}
            loads[o] = ld
            L += instance_src(c, inst, vdd, srcs, loads)
    # a pulse generator's pulse outputs ('pulses': output -> 1 for a high pulse, 0 for a low one): one instance
    # per (pulse output, load), the clock input rising then falling as above
    for o in c.get("pulses", {}):
        if only is not None:
            break
        p = c["inputs"][0]
        for j, ld in enumerate(c["loads"]):
            inst = f"p{o.lower()}l{j}"
            insts.append((inst, p, o, {}, "pulse", j))
            loads = {x: c["loads"][0] for x in c["outs"]}
            loads[o] = ld
            L += instance_src(c, inst, vdd, {p: pwl([(e[0], 1), (e[1], 0)], vdd, r, 0)}, loads)
    vecs = []
    for inst, p, o, *_ in insts:
        vecs += [f"v({node(x, inst)})" for x in c["outs"]] + [f"vvpwr_{inst}#branch", f"v{p.lower()}_{inst}#branch"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 1p {tstop:.6e} 0 {TMAX:.3e}", f"wrdata {wr} {' '.join(vecs)}", "echo ARC_DONE", ".endc", ".end"]
    return "\n".join(L) + "\n", insts


def run_comb(c, corner, si, wd, only=None):
    """Delay, transition and internal energy of every arc at one input slew, and the input pin charge.
    Internal energy (pJ) = supply energy of the edge minus 1/2 C V^2 for every toggle of every output net of the
    instance (the kit's convention, and the flip-flops': the energy a power tool adds per output toggle)."""
    vdd = bench.CORNERS[corner]["vdd"]
    r, H, e, tstop = comb_timeline(c, c["slews"][si])
    tag = f"comb_{c['name']}_{corner}_{si}" + ("" if only is None else f"_{c['inputs'][only]}")
    wr = os.path.join(wd, tag + ".dat")
    deck, insts = comb_deck(c, corner, si, wr, only)
    bench.run_ngspice(deck, wd, tag)
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    g = GUARD
    win = [(k - r / 2 - g, k + H - r / 2 - g) for k in e]
    res, fails = {"slew": c["slews"][si], "arcs": [], "pin": {}}, []
    for inst, p, o, side, sense, j in insts:
        y = col[f"v({node(o, inst)})"]
        if sense == "pulse":
            # one pulse after the rising input edge (leading edge, then trailing edge), none after the falling one
            pol = c["pulses"][o]
            rest = (1 - pol) * vdd
            a, b = win[0]
            lead = bench.crossing(t, y, vdd / 2, e[0] - r / 2, b, rising=bool(pol))
            trail = bench.crossing(t, y, vdd / 2, lead, b, rising=not pol) if lead else None
            where = f"{o} after {p}rise load {c['loads'][j]} pF"
            if trail is None or abs(bench.sample(t, y, b) - rest) > 0.02 * vdd:
                fails.append(f"{where}: no complete pulse in the window")
                continue
            fa, fb = win[1]
            if bench.crossing(t, y, vdd / 2, fa, fb) is not None:
                fails.append(f"{o} after {p}fall load {c['loads'][j]} pF: a pulse where none may be")
                continue
            t20a = bench.crossing(t, y, 0.2 * vdd, e[0] - r / 2, trail, rising=bool(pol))
            t80a = bench.crossing(t, y, 0.8 * vdd, e[0] - r / 2, trail, rising=bool(pol))
            t20b = bench.crossing(t, y, 0.2 * vdd, lead, b, rising=not pol)
            t80b = bench.crossing(t, y, 0.8 * vdd, lead, b, rising=not pol)
            if None in (t20a, t80a, t20b, t80b):
                fails.append(f"{where}: pulse does not reach 20 % / 80 %")
                continue
            res.setdefault("pulses", []).append({"out": o, "load": j, "lead": (lead - e[0]) * 1e9,
                                                 "trail": (trail - e[0]) * 1e9, "lead_tr": abs(t80a - t20a) * 1e9,
                                                 "trail_tr": abs(t80b - t20b) * 1e9})
            continue
        for k, vin in ((0, 1), (1, 0)):
            val = vin if sense == "positive_unate" else 1 - vin
            a, b = win[k]
            end_v = bench.sample(t, y, b)
            where = f"{p}{'rise' if vin else 'fall'} ({'/'.join(f'{q}={v}' for q, v in side.items())}) load {c['loads'][j]} pF"
            if abs(end_v - val * vdd) > 0.02 * vdd:
                fails.append(f"{o} after {where}: not settled ({end_v:.3f} V at the end of the window)")
                continue
            rising = val == 1
            t50 = last_crossing(t, y, vdd / 2, e[k] - r / 2, b, rising)
            t20 = last_crossing(t, y, 0.2 * vdd, e[k] - r / 2, b, rising)
            t80 = last_crossing(t, y, 0.8 * vdd, e[k] - r / 2, b, rising)
            if None in (t50, t20, t80):
                fails.append(f"{o} after {where}: no clean output transition")
                continue
            e_sup = -integ(t, col[f"vvpwr_{inst}#branch"], a, b) * vdd
            e_sw = sum(0.5 * (c["loads"][j] if x == o else c["loads"][0]) * 1e-12 * vdd * vdd
                       * toggles(t, col[f"v({node(x, inst)})"], vdd / 2, a, b) for x in c["outs"])
            res["arcs"].append({"pin": p, "out": o, "sense": sense, "side": side, "load": j,
                                "in_rise": bool(vin), "out_rise": rising, "delay": (t50 - e[k]) * 1e9,
                                "transition": ((t80 - t20) if rising else (t20 - t80)) * 1e9,
                                "energy": (e_sup - e_sw) * 1e12})
            if j == 0:
                q = abs(integ(t, col[f"v{p.lower()}_{inst}#branch"], a, b)) / vdd * 1e12
                res["pin"].setdefault(p, {"rise": [], "fall": []})["rise" if vin else "fall"].append(q)
    if fails:
        raise CharError(f"{c['name']} {corner} slew {c['slews'][si]} ns:\n  " + "\n  ".join(fails))
    res["pin"] = {p: {k: sum(v) / len(v) for k, v in d.items()} for p, d in res["pin"].items()}
    try:
        os.remove(wr)
    except OSError:
        pass
    return res


LEAK_CHUNK = 16   # input states per DC deck (one operating point of 256 eq4 instances took more than 900 s)


def leak_chunks(c):
    n = 2 ** len(c["inputs"])
    return [list(range(k, min(k + LEAK_CHUNK, n))) for k in range(0, n, LEAK_CHUNK)]


def comb_leak(c, corner, wd, only=None):
    """Leakage (nW) of every input state (or of chunk `only`): DC operating points, one instance per state,
    LEAK_CHUNK states per ngspice run."""
    vdd = bench.CORNERS[corner]["vdd"]
    states = input_states(c)
    got, logs = {}, {}
    chunks = leak_chunks(c)
    for ci, idx in enumerate(chunks):
        if only is not None and ci != only:
            continue
        L = head(c, corner, "state-dependent leakage (DC)")
        for n in idx:
            L += instance_src(c, f"s{n}", vdd, {q: f"dc {v * vdd}" for q, v in states[n].items()},
                              {o: c["loads"][0] for o in c["outs"]})
        C = [".control", "option numdgt=9", "op"]
        for n in idx:
            C += [f"let i_s{n} = vvpwr_s{n}#branch"] + [f"let v_s{n}_{o.lower()} = v({node(o, f's{n}')})" for o in c["outs"]]
            C.append(f"echo LEAK s{n} $&i_s{n} " + " ".join(f"$&v_s{n}_{o.lower()}" for o in c["outs"]))
        tag = f"leak_{c['name']}_{corner}" + ("" if len(chunks) == 1 else f"_{ci}")
        out, log = bench.run_ngspice("\n".join(L + C + [".endc", ".end"]) + "\n", wd, tag)
        logs.update({n: log for n in idx})
        got.update({m[0]: m[1].split() for m in re.findall(r"^LEAK (s\d+) (.*)$", out, re.M)})
    res, errs = {}, []
    for n, st in enumerate(states):
        if n not in logs:
            continue
        if f"s{n}" not in got:
            errs.append(f"state {st}: no result in {logs[n]}")
            continue
        i_sup, *vo = [float(x) for x in got[f"s{n}"]]
        for o, v in zip(c["outs"], vo):
            # a pulse output rests at its idle level (a high pulse's 0) whatever the static input
            want = (1 - c["pulses"][o]) if o in c.get("pulses", {}) else logic(c["outputs"][o], st)
            if abs(v - want * vdd) > 0.1 * vdd:
                errs.append(f"state {st}: {o} = {v:.3f} V, expected {want}")
        res[tuple(st[q] for q in c["inputs"])] = -i_sup * vdd * 1e9
    if errs:
        raise CharError(f"{c['name']} {corner} leakage:\n  " + "\n  ".join(errs))
    return res


# ---------------------------------------------------------------------------------------------- constraints
def run_deck(deck, wd, name):
    """bench.run_ngspice without its error filter: a failing .measure is an expected outcome here (it leaves
    the preset -1), so only ngspice's exit code, hard errors and the closing RES lines decide.  A count limit met
    or a hang guard fired is never read as a result (their partial RES lines would be)."""
    try:
        return bench.run_ngspice(deck, wd, name)
    except (bench.CountLimitError, bench.HangError):
        raise
    except bench.BenchError:
        log = os.path.join(wd, name + ".log")
        if not os.path.isfile(log):
            raise
        with open(log) as f:
            out = f.read()
        hard = [ln for ln in out.splitlines() if re.search(r"rror", ln) and "measure" not in ln]
        if hard or "RES " not in out:
            raise bench.BenchError(f"ngspice failed on {name}.sp:\n  " + "\n  ".join(hard[:8] or out.splitlines()[-8:]))
        return out, log


class Probe:
    """One instance bisected on x: CLK and D are PWLs whose times are base + coef * x."""

    def __init__(self, name, kind, cdir, b, lo, hi, lo_may_pass, clk_pts, d_pts, init_d, t_from, edge_expr):
        self.name, self.kind, self.cdir, self.b = name, kind, cdir, b
        self.lo, self.hi, self.lo_may_pass = lo, hi, lo_may_pass
        self.clk_pts, self.d_pts, self.init_d = clk_pts, d_pts, init_d
        self.t_from = t_from
        self.edge_expr = edge_expr


def ramp_pts(events, ramp, init):
    """(t50 base, coef, value) events -> [(base, coef, v01)] PWL points."""
    pts = [(0.0, 0.0, init)]
    cur = init
    for base, coef, v in events:
        if v == cur:
            continue
        pts.append((base - ramp / 2, coef, cur))
        pts.append((base + ramp / 2, coef, v))
        cur = v
    return pts


def con_probes(c, ci, dj):
    """Probes of one constraint job: setup and hold (rise, fall) at clock slew ci and data slew dj, or with
    dj None the four min-pulse-width probes at clock slew ci."""
    rc = ramp(c["constraint_slews"][ci])
    probes = []
    e0 = 0.5e-9 + rc
    if dj is not None:
        rd = ramp(c["constraint_slews"][dj])
        Hc = 3.5e-9 + rc + rd
        e1 = e0 + 2 * Hc
        clk = ramp_pts([(e0, 0, 1), (e0 + Hc, 0, 0), (e1, 0, 1)], rc, 0)
        for cdir in ("rise", "fall"):
            v_new = 1 if cdir == "rise" else 0
            # setup: D moves to the captured value b = v_new at e1 - x
            b = v_new
            probes.append(Probe(f"s{cdir[0]}{dj}", "setup", cdir, b, *CON_RANGE, False, clk,
                                ramp_pts([(e1, -1, b)], rd, 1 - b), 1 - b, e0 + Hc + rc, e1))
            # hold: captures b = 1 - v_new (set early), D moves to v_new at e1 + x
            b = 1 - v_new
            early = e1 - (CON_RANGE[1] + rd + 0.5e-9)
            probes.append(Probe(f"h{cdir[0]}{dj}", "hold", cdir, b, *CON_RANGE, False, clk,
                                ramp_pts([(early, 0, b), (e1, 1, 1 - b)], rd, 1 - b), 1 - b, e0 + Hc + rc, e1))
        return probes, e1 + CON_RANGE[1] + rd + 5e-9
    # min pulse width: high pulse (the capturing pulse is x wide) and low pulse (x low before the capture)
    Hn = 3.5e-9 + 2 * rc
    for b in (1, 0):
        e1 = e0 + 2 * Hn
        clk = ramp_pts([(e0, 0, 1), (e0 + Hn, 0, 0), (e1, 0, 1), (e1, 1, 0)], rc, 0)
        d = ramp_pts([(e0 + 1.5 * Hn, 0, b)], rc, 1 - b)
        probes.append(Probe(f"wh{b}", "mpw", "rise", b, rc + 1e-12, MPW_HI, True, clk, d, 1 - b, e0 + Hn + rc, e1))
        clk = ramp_pts([(e0, 0, 1), (e0 + Hn, 0, 0), (e0 + Hn, 1, 1)], rc, 0)
        d = ramp_pts([(e0 + 2e-9 + rc, 0, b)], rc, 1 - b)
        probes.append(Probe(f"wl{b}", "mpw", "fall", b, rc + 1e-12, MPW_HI, True, clk, d, 1 - b,
                            e0 + Hn + rc / 2 + 1e-12, ("x", e0 + Hn)))
    return probes, e0 + 2 * Hn + MPW_HI + 5e-9


def enable_ties(c, dp):
    """Levels of a clock gate's other enable inputs under which enable input dp moves the enable."""
    others = [q for q in c["data_pins"] if q != dp]
    res = []
    for k in range(2 ** len(others)):
        tie = {q: (k >> n) & 1 for n, q in enumerate(others)}
        if logic(c["enable"], dict(tie, **{dp: 0})) != logic(c["enable"], dict(tie, **{dp: 1})):
            res.append(tie)
    return res


def con_deck(c, corner, ci, dj, claims=None):
    """The constraint deck of clock slew ci, data slew dj (dj None: min pulse width). claims: {probe name: a value (s)}
    to verify instead of bisecting (the committed Liberty's): after the reference and bracket transients, one
    transient with every probe at its claim + VERIFY_UP (must pass) and one at its claim - (its bisection's final
    width + VERIFY_UP) (must fail where the claim is that probe's bound): 4 transients, not 15."""
    vdd = bench.CORNERS[corner]["vdd"]
    cg = c["kind"] == "cg"
    if cg:
        # the clock gate: the probes of a flip-flop's D, for each enable input at every level of the other enable
        # inputs under which it moves the enable (enable_ties: an edge of it enables at one level and disables at
        # the other, and the Liberty's table holds for both, so assemble keeps the larger). The outcome is the
        # pulse: 'want' 1 = GCLK must make a full pulse on the edge (CLK->GCLK within 10 % of the relaxed
        # delay), 0 = none at all.
        probes = []
        for dp in c["data_pins"]:
            for ti, tie in enumerate(enable_ties(c, dp)):
                ps, tstop = con_probes(c, ci, dj)
                for p in ps:
                    p.name, p.pin, p.others = f"{dp.lower()}{ti}{p.name}", dp, tie
                    p.b = logic(c["enable"], dict(tie, **{dp: p.b}))
                    probes.append(p)
    else:
        probes, tstop = con_probes(c, ci, dj)
    obs = c["outs"][0] if cg else next(o for o in c["outs"] if c["outputs"][o] == 1)
    L = head(c, corner, f"min pulse width, clock slew {c['constraint_slews'][ci]} ns" if dj is None else
             f"setup/hold, clock slew {c['constraint_slews'][ci]} ns, data slew {c['constraint_slews'][dj]} ns")

    def static_pwl(pts, x):
        return "pwl(" + " ".join(f"{b + k * x:.6e} {v * vdd:.4f}" for b, k, v in pts) + ")"

    for p in probes:
        loads = {o: c["loads"][0] for o in c["outs"]}
        if cg:
            srcs = {c["clock"]: static_pwl(p.clk_pts, p.hi), p.pin: static_pwl(p.d_pts, p.hi)}
            srcs.update({q: f"dc {v * vdd}" for q, v in p.others.items()})
            names = {q: f"tie{q.lower()}" for q in p.others}
            names.update({c["clock"]: "clk", p.pin: "d"})
            L += instance_src(c, p.name, vdd, srcs, loads, names=names)
            continue
        L += instance_lines(c, p.name, vdd, static_pwl(p.clk_pts, p.hi), static_pwl(p.d_pts, p.hi), loads)
        if starts_captured(c):
            L.append(captured_ic(c, p.name, p.init_d, vdd))
    vh = vdd / 2
    C = [".control", "option numdgt=9"]
    n_iter = int(math.ceil(math.log2((CON_RANGE[1] - CON_RANGE[0]) / RES)))

    def set_sources(p):
        out = []
        for src, pts in (("vclk", p.clk_pts), ("vd", p.d_pts)):
            vals = []
            for n, (b, k, v) in enumerate(pts):
                if k:
                    out.append(f"let t_{p.name}_{src}_{n} = {b:.6e} + {k} * x_{p.name}")
                    vals.append(f"$&t_{p.name}_{src}_{n}")
                else:
                    vals.append(f"{b:.6e}")
                vals.append(f"{v * vdd:.4f}")
            out.append(f"alter @{src}_{p.name}[pwl] = [ {' '.join(vals)} ]")
        return out

    def measure(p):
        o = node(obs, p.name)
        ck = node(c["clock"], p.name)
        want = p.b
        if cg:
            # the pulse of the edge under test: GCLK's highest level between the edge and the next falling
            # CLK edge's effect; a wanted pulse is timed at its first 50 % crossing, an unwanted one has dl 0
            base = [f"let mx_{p.name} = -1", f"let xc_{p.name} = -1",
                    f"meas tran mx_{p.name} max v({o}) from={p.edge_expr:.6e} to={tstop - 10e-12:.6e}",
                    f"let fin_{p.name} = mx_{p.name}"]
            if want:
                return base + [f"let dl_{p.name} = -1",
                               f"meas tran dl_{p.name} trig v({ck}) val={vh} rise=1 td={p.t_from:.6e} targ v({o}) "
                               f"val={vh} rise=1 td={p.t_from:.6e}",
                               f"let ok_{p.name} = (dl_{p.name} gt 0) and (mx_{p.name} gt {0.9 * vdd})"]
            return base + [f"let dl_{p.name} = 0", f"let ok_{p.name} = (mx_{p.name} lt {0.1 * vdd}) and (mx_{p.name} gt -1)"]
        edge = "rise" if want else "fall"
        return [f"let dl_{p.name} = -1",
                f"let xc_{p.name} = -1",
                f"let fin_{p.name} = -1",
                f"meas tran dl_{p.name} trig v({ck}) val={vh} rise=1 td={p.t_from:.6e} targ v({o}) val={vh} {edge}=last",
                f"meas tran xc_{p.name} when v({o})={vh} cross=2 td={p.t_from:.6e}",
                f"meas tran fin_{p.name} find v({o}) at={tstop - 10e-12:.6e}",
                f"let ok_{p.name} = (dl_{p.name} gt 0) and "
                + (f"(fin_{p.name} gt {0.8 * vdd})" if want else f"(fin_{p.name} lt {0.2 * vdd}) and (fin_{p.name} gt -1)")]

    tran = f"tran 1p {tstop:.6e} 0 {TMAX:.3e}"
    # vectors that live across transients must exist before the first one (they then sit in the 'const'
    # plot; each tran makes a new plot, destroyed after its bookkeeping to bound memory)
    for p in probes:
        C += [f"let {v}_{p.name} = 0" for v in ("x", "ref", "okhi", "oklo", "lo", "hi")]
    C.append("let it = 0")
    def judged(p):
        """The probe's outcome at its x: captured, and CLK->Q at most DEGRADE x the reference."""
        return measure(p) + [f"let ok_{p.name} = ok_{p.name} and (dl_{p.name} le {DEGRADE} * ref_{p.name})"]

    def phase(tag, x_of):
        """One transient with every probe at x_of(p), each outcome echoed as TAG (HI: the reference, kept)."""
        out = []
        for p in probes:
            out.append(f"let x_{p.name} = {x_of(p):.6e}")
            out += set_sources(p)
        out.append(tran)
        for p in probes:
            # the bracket's low end passes only as the bisection's points do (a min pulse width's floor: cdff_sh at
            # ss captured with a pulse of its ramps, 0.47 ns, but CLK->Q was 30 % late)
            out += measure(p) + [f"let ref_{p.name} = dl_{p.name}"] if tag == "HI" else judged(p)
            if tag in ("HI", "LO"):
                out.append(f"let ok{tag.lower()}_{p.name} = ok_{p.name}")
            out.append(f"echo {tag} {p.name} $&x_{p.name} $&dl_{p.name} $&xc_{p.name} $&fin_{p.name} $&ok_{p.name}")
        return out + ["destroy all"]

    # 1: x = hi (reference delay, must pass); 2: x = lo (must fail, except a min pulse width may pass there)
    C += phase("HI", lambda p: p.hi) + phase("LO", lambda p: p.lo)
    if claims is not None:
        # verifying: every probe just above its claim, then just below (not below the bracket's low end, a min pulse
        # width's ramp, where the LO transient has judged it)
        C += phase("VP", lambda p: claims[p.name] + VERIFY_UP)
        C += phase("VF", lambda p: max(claims[p.name] - (final_width(p, n_iter) + VERIFY_UP), p.lo))
        for p in probes:
            C.append(f"echo RES {p.name} $&okhi_{p.name} $&oklo_{p.name} $&ref_{p.name}")
        C += [".endc", ".end"]
        return "\n".join(L + C) + "\n", probes
    for p in probes:
        C.append(f"let lo_{p.name} = {p.lo:.6e}")
        C.append(f"let hi_{p.name} = {p.hi:.6e}")
    C.append(f"while it < {n_iter}")
    for p in probes:
        C.append(f"  let x_{p.name} = (lo_{p.name} + hi_{p.name}) / 2")
        C += ["  " + s for s in set_sources(p)]
    C.append("  " + tran)
    for p in probes:
        C += ["  " + s for s in judged(p)]
        C.append(f"  if ok_{p.name}")
        C.append(f"    let hi_{p.name} = x_{p.name}")
        C.append("  else")
        C.append(f"    let lo_{p.name} = x_{p.name}")
        C.append("  end")
    C.append("  destroy all")
    C.append("  let it = it + 1")
    C.append("end")
    for p in probes:
        C.append(f"echo RES {p.name} $&lo_{p.name} $&hi_{p.name} $&ref_{p.name}")
    C += [".endc", ".end"]
    return "\n".join(L + C) + "\n", probes


def final_width(p, n_iter):
    """Width (s) of a probe's bisection interval after n_iter halvings: its bound lies within it."""
    return (p.hi - p.lo) / 2 ** n_iter


def run_con(c, corner, ci, dj, wd, claims=None):
    """Bisects every probe of the job to its bound; with claims ({probe name: value in ns}) verifies them instead:
    each probe's "value" is then its claim and its "verify" says whether it passed just above the claim ("above")
    and failed just below it ("below"); con_verdicts judges the Liberty entries from them."""
    deck, probes = con_deck(c, corner, ci, dj, None if claims is None else
                            {p: v * 1e-9 for p, v in claims.items()})
    name = f"con{'v' if claims is not None else ''}_{c['name']}_{corner}_{ci}_{'mpw' if dj is None else dj}"
    out, log = run_deck(deck, wd, name)
    num = r"([-+0-9.eE]+)"
    hi = {m[0]: m for m in re.findall(rf"^HI (\S+) {num} {num} {num} {num} {num}", out, re.M)}
    lo = {m[0]: m for m in re.findall(rf"^LO (\S+) {num} {num} {num} {num} {num}", out, re.M)}
    rs = {m[0]: m for m in re.findall(rf"^RES (\S+) {num} {num} {num}", out, re.M)}
    vp = {m[0]: m for m in re.findall(rf"^VP (\S+) {num} {num} {num} {num} {num}", out, re.M)}
    vf = {m[0]: m for m in re.findall(rf"^VF (\S+) {num} {num} {num} {num} {num}", out, re.M)}
    errs, res = [], {}
    for p in probes:
        if p.name not in hi or p.name not in lo or p.name not in rs or (
                claims is not None and (p.name not in vp or p.name not in vf)):
            errs.append(f"{p.name}: no result (see {log})")
            continue
        if float(hi[p.name][5]) != 1:
            errs.append(f"{p.name} ({p.kind} {p.cdir}): fails even at x = {p.hi * 1e9:.2f} ns "
                        f"(delay to the last 50 % crossing {hi[p.name][2]}, final {hi[p.name][4]} V); see {log}")
            continue
        lo_ok = float(lo[p.name][5]) == 1
        if lo_ok and not p.lo_may_pass:
            errs.append(f"{p.name} ({p.kind} {p.cdir}): passes even at x = {p.lo * 1e9:.2f} ns; bracket too small; see {log}")
            continue
        # lo passing (only a min pulse width): the ramp itself is the limit; the kit reports the same
        if claims is not None and not lo_ok:
            val = claims[p.name] * 1e-9
        else:
            val = p.lo if lo_ok else float(rs[p.name][2])
        res[p.name] = {"kind": p.kind, "dir": p.cdir, "value": val * 1e9, "ref": float(rs[p.name][3]) * 1e9,
                       "at_ramp": lo_ok}
        if claims is not None:
            res[p.name]["claim"] = claims[p.name]
        if claims is not None and not lo_ok:
            res[p.name]["verify"] = {"above": float(vp[p.name][5]) == 1,
                                     "below": float(vf[p.name][5]) == 1,
                                     "x_above": float(vp[p.name][1]) * 1e9, "x_below": float(vf[p.name][1]) * 1e9}
        if getattr(p, "pin", None):
            res[p.name]["pin"] = p.pin
    if errs:
        raise CharError(f"{c['name']} {corner} {name}:\n  " + "\n  ".join(errs))
    return res


# ---------------------------------------------------------------------------------------------- leakage
LEAK_T = float(os.environ.get("LEAK_T", "20e-6"))


def leak_hold(c, corner=None):
    """Hold time of the leakage deck: LEAK_T, or the cell's 'leak_hold' (s) in sim/cells.json for a cell with a
    node that floats in some state and takes longer to reach its steady state, or the corner's 'leak_hold'
    (sim/bench.py CORNERS) when that is longer."""
    return max(float(c.get("leak_hold", LEAK_T)), float(bench.CORNERS.get(corner, {}).get("leak_hold", 0.0)))


def leak_deck(c, corner, wr):
    vdd = bench.CORNERS[corner]["vdd"]
    T = leak_hold(c, corner)
    r = ramp(c["slews"][0])
    e0 = 0.5e-9 + r
    L = head(c, corner, "state-dependent leakage") + [".option method=gear"]
    states = []
    # 'leak_clock_states' (sim/cells.json): the CLK levels that are distinct states of the cell (the reference
    # pulse wrapper of cdff_sh makes one pulse per rising edge: with its clock port held high the bit sees the
    # same PULSE low as with it held low, so only CLK = 0 is a state of the cell)
    for ck in c.get("leak_clock_states", (0, 1)):
        for d in (0, 1):
            for q in (0, 1):
                inst = f"l{ck}{d}{q}"
                states.append((inst, ck, d, q))
                clk_ev = [(e0, 1)] + ([] if ck else [(e0 + 2e-9, 0)])
                clk = pwl(clk_ev, vdd, r, 0)
                dp = pwl([(e0 + 3e-9, d)], vdd, r, q)
                L += instance_lines(c, inst, vdd, clk, dp, {o: c["loads"][0] for o in c["outs"]})
                if starts_captured(c):
                    L.append(captured_ic(c, inst, q, vdd))
    vecs = []
    for inst, *_ in states:
        vecs += [f"v({node(o, inst)})" for o in c["outs"]] + [f"vvpwr_{inst}#branch"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 10p {T:.3e} 0 {T / 200:.3e}", f"wrdata {wr} {' '.join(vecs)}", "echo LEAK_DONE",
          ".endc", ".end"]
    return "\n".join(L) + "\n", states


def run_leak(c, corner, wd):
    vdd = bench.CORNERS[corner]["vdd"]
    wr = os.path.join(wd, f"leak_{c['name']}_{corner}.dat")
    deck, states = leak_deck(c, corner, wr)
    bench.run_ngspice(deck, wd, f"leak_{c['name']}_{corner}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    res, errs = {}, []
    for inst, ck, d, q in states:
        for o in c["outs"]:
            want = (q if c["outputs"][o] else 1 - q) * vdd
            if abs(bench.sample(t, col[f"v({node(o, inst)})"], t[-1]) - want) > 0.1 * vdd:
                errs.append(f"state CLK={ck} D={d} Q={q}: {o} not held")
        T = leak_hold(c, corner)
        a, b = 0.9 * T, T
        p = -integ(t, col[f"vvpwr_{inst}#branch"], a, b) / (b - a) * vdd
        a2, b2 = 0.4 * T, 0.5 * T
        p2 = -integ(t, col[f"vvpwr_{inst}#branch"], a2, b2) / (b2 - a2) * vdd
        if abs(p - p2) > 0.05 * abs(p) + 1e-12:
            errs.append(f"state CLK={ck} D={d} Q={q}: leakage not settled ({p2 * 1e9:.4f} -> {p * 1e9:.4f} nW)")
        res[(ck, d, q)] = p * 1e9
    if errs:
        raise CharError(f"{c['name']} {corner} leakage:\n  " + "\n  ".join(errs))
    try:
        os.remove(wr)
    except OSError:
        pass
    return res


def run_cg_leak(c, corner, wd):
    """Clock gate (kind 'cg'): leakage (nW) per CLK, D, QB state and the capacitance of the enable inputs.
    One transient: per state an instance whose D and QB sit at their levels from t = 0 while CLK rises at 1 ns
    (latching the enable) and, for CLK = 0, falls 2 ns later; VDD x mean supply current over the last 10 % of the
    hold (settled as run_leak checks); GCLK must be CLK and (D xnor QB). Pin capacitance of each enable input:
    one more instance with CLK low and the other input at its 'data_pins' tie, the input rising at 1 ns and
    falling at 3 ns: charge through its source over each edge / VDD, at the input slew 'cap_slew_index'."""
    vdd = bench.CORNERS[corner]["vdd"]
    T = leak_hold(c, corner)
    r = ramp(c["slews"][c["cap_slew_index"]])
    L = head(c, corner, "state-dependent leakage and enable pin capacitance") + [".option method=gear"]
    states, o = [], c["outs"][0]
    for ck in (0, 1):
        for d in (0, 1):
            for qb in (0, 1):
                inst = f"l{ck}{d}{qb}"
                states.append((inst, ck, d, qb))
                clk = pwl([(1e-9, 1)] + ([] if ck else [(3e-9, 0)]), vdd, r, 0)
                L += instance_src(c, inst, vdd, {c["clock"]: clk, "D": f"dc {d * vdd}", "QB": f"dc {qb * vdd}"},
                                  {x: c["loads"][0] for x in c["outs"]})
    for dp, spec in c["data_pins"].items():
        srcs = {c["clock"]: "dc 0", dp: pwl([(1e-9, 1), (3e-9, 0)], vdd, r, 0)}
        srcs.update({q: f"dc {v * vdd}" for q, v in spec["tie"].items()})
        L += instance_src(c, f"c{dp.lower()}", vdd, srcs, {x: c["loads"][0] for x in c["outs"]})
    wr = os.path.join(wd, f"cgleak_{c['name']}_{corner}.dat")
    vecs = [f"v{dp.lower()}_c{dp.lower()}#branch" for dp in c["data_pins"]]
    for inst, *_ in states:
        vecs += [f"v({node(o, inst)})", f"vvpwr_{inst}#branch"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 10p {T:.3e} 0 {T / 200:.3e}", f"wrdata {wr} {' '.join(vecs)}", ".endc", ".end"]
    bench.run_ngspice("\n".join(L) + "\n", wd, f"cgleak_{c['name']}_{corner}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    res, errs = {"leak": {}, "caps": {}}, []
    for inst, ck, d, qb in states:
        want = ck * (1 - (d ^ qb))
        if abs(bench.sample(t, col[f"v({node(o, inst)})"], t[-1]) - want * vdd) > 0.1 * vdd:
            errs.append(f"state CLK={ck} D={d} QB={qb}: {o} is not {want}")
        i_sup = col[f"vvpwr_{inst}#branch"]
        p = -integ(t, i_sup, 0.9 * T, T) / (0.1 * T) * vdd
        p2 = -integ(t, i_sup, 0.4 * T, 0.5 * T) / (0.1 * T) * vdd
        if abs(p - p2) > 0.05 * abs(p) + 1e-12:
            errs.append(f"state CLK={ck} D={d} QB={qb}: leakage not settled ({p2 * 1e9:.4f} -> {p * 1e9:.4f} nW)")
        res["leak"][(ck, d, qb)] = p * 1e9
    for dp in c["data_pins"]:
        i = col[f"v{dp.lower()}_c{dp.lower()}#branch"]
        qr = abs(integ(t, i, 1e-9 - r / 2 - GUARD, 3e-9 - r / 2 - GUARD)) / vdd * 1e12
        qf = abs(integ(t, i, 3e-9 - r / 2 - GUARD, 5e-9)) / vdd * 1e12
        res["caps"][dp] = (qr, qf)
    if errs:
        raise CharError(f"{c['name']} {corner} leakage:\n  " + "\n  ".join(errs))
    try:
        os.remove(wr)
    except OSError:
        pass
    return res


def sleep_pin(c):
    """The enable of an MTCMOS cell (role 'sleep_n': state lost asleep) or of a retention cell (role 'standby_n',
    the SVL footer's ACT: state kept in standby); None for other cells."""
    return next((p for p, r in c["pins"].items() if r in ("sleep_n", "standby_n")), None)


def retains(c):
    return any(r == "standby_n" for r in c["pins"].values())


def run_sleep(c, corner, wd):
    """MTCMOS cell (a 'sleep_n' pin S): one instance per CLK, D state (CLK and D static, Q = 0 first). S falls
    at 2 ns (sleep), is held low for the leakage hold, and rises again (wake). Sleep leakage (nW): VDD x mean
    supply current over the last 10 % of the sleep hold (settled as run_leak checks). Pin capacitance of S:
    one more instance (CLK = D = 0) whose S falls at 2 ns and rises at 12 ns: charge through its source over
    each edge / VDD (fall: going to sleep, rise: waking up)."""
    vdd = bench.CORNERS[corner]["vdd"]
    sp = sleep_pin(c)
    r = ramp(c["slews"][c["cap_slew_index"]])
    T = leak_hold(c, corner)
    keep = retains(c)
    # a retention cell first captures Q (CLK edge at 1 ns with D = Q), then D and CLK move to the state's
    # levels (D at 2.5 ns, CLK falls at 3 ns or stays high); standby starts at 5 ns
    t_sl = 5e-9 if keep else 2e-9
    t_wk = t_sl + T
    tstop = t_wk + 5e-9
    wr = os.path.join(wd, f"sleep_{c['name']}_{corner}.dat")
    L = head(c, corner, f"{'standby' if keep else 'sleep'} leakage and {sp} pin capacitance") + [".option method=gear"]
    states = []
    for ck in (0, 1):
        for d in (0, 1):
            for q in ((0, 1) if keep else (None,)):
                inst = f"s{ck}{d}" + ("" if q is None else str(q))
                states.append((inst, ck, d, q))
                if q is None:
                    srcs = {c["clock"]: f"dc {ck * vdd}", c["data"]: f"dc {d * vdd}"}
                else:
                    srcs = {c["clock"]: pwl([(1e-9, 1)] + ([] if ck else [(3e-9, 0)]), vdd, r, 0),
                            c["data"]: pwl([(2.5e-9, d)], vdd, r, q)}
                srcs[sp] = pwl([(t_sl, 0), (t_wk, 1)], vdd, r, 1)
                L += instance_src(c, inst, vdd, srcs, {o: c["loads"][0] for o in c["outs"]})
                if q is not None and starts_captured(c):
                    L.append(captured_ic(c, inst, q, vdd))
    vecs = []
    for inst, *_ in states:
        vecs += [f"vvpwr_{inst}#branch"]
        if keep:
            vecs += [f"v({node(o, inst)})" for o in c["outs"]]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 10p {tstop:.3e} 0 {T / 200:.3e}", f"wrdata {wr} {' '.join(vecs)}", ".endc", ".end"]
    bench.run_ngspice("\n".join(L) + "\n", wd, f"sleep_{c['name']}_{corner}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    res, errs = {"leak": {}}, []
    for inst, ck, d, q in states:
        i_sup = col[f"vvpwr_{inst}#branch"]
        a, b = t_sl + 0.9 * T, t_wk - r
        p = -integ(t, i_sup, a, b) / (b - a) * vdd
        a2, b2 = t_sl + 0.4 * T, t_sl + 0.5 * T
        p2 = -integ(t, i_sup, a2, b2) / (b2 - a2) * vdd
        what = f"CLK={ck} D={d}" + ("" if q is None else f" Q={q}")
        if abs(p - p2) > 0.05 * abs(p) + 1e-12:
            errs.append(f"{'standby' if keep else 'sleep'} {what}: leakage not settled ({p2 * 1e9:.4f} -> {p * 1e9:.4f} nW)")
        if keep:
            # retained: every output on its own side of mid-rail at the end of standby and after wake
            for o in c["outs"]:
                want = q if c["outputs"][o] else 1 - q
                for ts in (t_wk - r, tstop - 1e-9):
                    v = bench.sample(t, col[f"v({node(o, inst)})"], ts)
                    if (v > vdd / 2) != bool(want):
                        errs.append(f"standby {what}: {o} = {v:.3f} V at {ts * 1e9:.1f} ns, state not retained")
            res["leak"][(ck, d, q)] = p * 1e9
        else:
            res["leak"][(ck, d)] = p * 1e9
    if errs:
        raise CharError(f"{c['name']} {corner}:\n  " + "\n  ".join(errs))
    try:
        os.remove(wr)
    except OSError:
        pass
    # the enable's capacitance in a deck of its own, at the output tables' max step (the leakage deck's is the hold
    # / 200: 100 us for a 20 ms hold, and cpsff_svl2's ACT fall came out 6 % high), from the captured state
    t_cw = t_sl + 10e-9
    wr = os.path.join(wd, f"sleepcap_{c['name']}_{corner}.dat")
    L = head(c, corner, f"{sp} pin capacitance")
    L += instance_src(c, "sc", vdd, {c["clock"]: "dc 0", c["data"]: "dc 0", sp: pwl([(t_sl, 0), (t_cw, 1)], vdd, r, 1)},
                      {o: c["loads"][0] for o in c["outs"]})
    if starts_captured(c):
        L.append(captured_ic(c, "sc", 0, vdd))
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 1p {t_cw + 5e-9:.3e} 0 {TMAX:.3e}", f"wrdata {wr} v{sp.lower()}_sc#branch", ".endc", ".end"]
    bench.run_ngspice("\n".join(L) + "\n", wd, f"sleepcap_{c['name']}_{corner}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t, i_s = col["time"], col[f"v{sp.lower()}_sc#branch"]
    qf = abs(integ(t, i_s, t_sl - r / 2 - GUARD, t_sl + 4e-9)) / vdd * 1e12
    qr = abs(integ(t, i_s, t_cw - r / 2 - GUARD, t_cw + 4e-9)) / vdd * 1e12
    res["cap"] = (qr, qf)
    try:
        os.remove(wr)
    except OSError:
        pass
    return res


# ---------------------------------------------------------------------------------------------- driver
# The flip-flops whose constraint decks (setup/hold bisection, min pulse width) the ci subset re-runs: one of each
# family's constraint code path (implicit pulse, conditional precharge, explicit pulse). Those decks are half the
# subset's CPU (about 50 s each at tt on one core); the stage after it (tests/run_libtruth.py) checks every cell's
# committed setup / hold and min pulse width at tt and ss against an independent bisection.
CI_CONSTRAINT_CELLS = ("orslice_cpsff", "orslice_cdmff", "orslice_cdff")


def subset_plan(c, subset):
    """Job list [(kind, index)] of a cell: 'con' (clock slew i, data slew j), 'mpw' i, 'arc' i, 'leak' 0.
    Longest first: constraint decks, then arc decks (slow slews first), then leakage."""
    ns = len(c["slews"])
    if c["kind"] == "cg":
        # the CLK->GCLK tables (combinational machinery), setup/hold of the enable inputs, leakage + pin caps
        nc = len(c["constraint_slews"])
        if subset is None:
            return ([("con", (i, j)) for i in range(nc) for j in range(nc)] + [("comb", i) for i in reversed(range(ns))]
                    + [("leak", 0)])
        if subset == "ci":
            return [("con", (0, 0)), ("comb", c["cap_slew_index"]), ("leak", 0)]
        raise CharError(f"unknown --subset {subset} (have: ci)")
    if c["kind"] in COMB_LIKE:
        if c.get("split_inputs"):
            # one deck per (slew, input): cells with many inputs (eq4) would otherwise hold hundreds of
            # instances in one transient; the ci subset is one such deck (the first input)
            # and one leakage job per LEAK_CHUNK input states (the ci subset: the first chunk)
            nl = len(leak_chunks(c))
            if subset is None:
                return ([("comb", (i, k)) for i in reversed(range(ns)) for k in range(len(c["inputs"]))]
                        + [("leak", k) for k in range(nl)])
            if subset == "ci":
                return [("comb", (c["cap_slew_index"], 0)), ("leak", 0)]
            raise CharError(f"unknown --subset {subset} (have: ci)")
        if subset is None:
            return [("comb", i) for i in reversed(range(ns))] + [("leak", 0)]
        if subset == "ci":
            return [("comb", c["cap_slew_index"]), ("leak", 0)]
        raise CharError(f"unknown --subset {subset} (have: ci)")
    nc = len(c["constraint_slews"])
    sl = [("sleep", 0)] if sleep_pin(c) else []
    if subset is None:
        return ([("con", (i, j)) for i in range(nc) for j in range(nc)] + [("mpw", i) for i in range(nc)]
                + [("arc", i) for i in reversed(range(ns))] + [("leak", 0)] + sl)
    if subset == "ci":
        con = [("con", (0, 0)), ("mpw", 0)] if c["name"] in CI_CONSTRAINT_CELLS else []
        return con + [("arc", c["cap_slew_index"]), ("leak", 0)] + sl
    raise CharError(f"unknown --subset {subset} (have: ci)")


def characterize(cells, corners, subset=None, jobs=None, wd=None, log=print, reuse=None, claims=None):
    """Runs every job of the plan in a pool of `jobs` ngspice processes. `reuse`: raw results of an earlier run
    of the same netlists (load_results) whose jobs are taken as they are instead of being run again. `claims`:
    {(cell, corner, kind, i): {probe: ns}}: the constraint jobs verify those values instead of bisecting (run_con).
    On a failure the CharError carries the finished jobs as .partial."""
    # one thread per ngspice process: the pool already fills the cores, and OpenMP threads of many
    # processes only fight each other
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    jobs = jobs or int(os.environ.get("JOBS", 0) or os.cpu_count() or 2)
    wd = os.path.abspath(wd or bench.workdir("char"))
    os.makedirs(wd, exist_ok=True)
    work = []
    reuse = reuse or {}
    for corner in corners:
        for c in cells:
            for kind, i in subset_plan(c, subset):
                if (c["name"], corner, kind, i) in reuse:
                    continue
                cl = None if claims is None else claims[(c["name"], corner, kind, i)] if kind in ("con", "mpw") else None
                if kind == "con":
                    work.append(((c["name"], corner, kind, i), run_con, (c, corner, i[0], i[1], wd, cl)))
                elif kind == "mpw":
                    work.append(((c["name"], corner, kind, i), run_con, (c, corner, i, None, wd, cl)))
                elif kind == "arc":
                    work.append(((c["name"], corner, kind, i), run_arc, (c, corner, i, wd)))
                elif kind == "comb":
                    si, only = (i if isinstance(i, tuple) else (i, None))
                    work.append(((c["name"], corner, kind, i), run_comb, (c, corner, si, wd, only)))
                elif kind == "sleep":
                    work.append(((c["name"], corner, kind, i), run_sleep, (c, corner, wd)))
                elif c["kind"] == "cg":
                    work.append(((c["name"], corner, kind, i), run_cg_leak, (c, corner, wd)))
                elif c["kind"] in COMB_LIKE:
                    work.append(((c["name"], corner, kind, i), comb_leak,
                                 (c, corner, wd, i if c.get("split_inputs") else None)))
                else:
                    work.append(((c["name"], corner, kind, i), run_leak, (c, corner, wd)))
    t0 = time.monotonic()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    hashes = {c["name"]: netlist_hash(c["netlist_abs"]) for c in cells}
    out, errs, times = {}, [], {}
    for c in cells:
        for corner in corners:
            for kind, i in subset_plan(c, subset):
                k = (c["name"], corner, kind, i)
                if k in reuse:
                    out[k] = reuse[k]
                    times[k] = 0.0

    def one(item):
        key, fn, args = item
        ts = time.monotonic()
        try:
            r = fn(*args)
        except (CharError, bench.BenchError) as e:
            return key, e, time.monotonic() - ts
        return key, r, time.monotonic() - ts

    with ThreadPoolExecutor(jobs) as ex:
        for key, r, dt in ex.map(one, work):
            times[key] = dt
            if isinstance(r, Exception):
                errs.append(f"{'/'.join(map(str, key))}: {r}")
                log(f"  FAILED {'/'.join(map(str, key))} [{dt:.1f} s]")
            else:
                out[key] = r
                log(f"  done {'/'.join(map(str, key))} [{dt:.1f} s, {time.monotonic() - t0:.1f} s elapsed]")
    for c in cells:
        if netlist_hash(c["netlist_abs"]) != hashes[c["name"]]:
            errs.append(f"{c['netlist']} changed while it was being characterized; run again")
    if errs:
        e = CharError("characterization failed:\n" + "\n".join(errs))
        e.partial = out
        raise e
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    times["cpu"] = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    return out, times, time.monotonic() - t0


def assemble_comb(c, corner, raw):
    """Combinational cell: per (input, output, sense) the worst delay/transition over the side states, per
    (output, input) the mean internal energy, input caps at cap_slew_index, leakage per input state."""
    n_s, n_l = len(c["slews"]), len(c["loads"])
    R = {"timing": {}, "power": {}, "caps": None, "leak": None}
    for p, o, side, sense in comb_arcs(c):
        R["timing"].setdefault((p, o, sense), {k: [[None] * n_l for _ in range(n_s)] for k in
                                               ("cell_rise", "cell_fall", "rise_transition", "fall_transition")})
        R["power"].setdefault((o, p), {k: [[None] * n_l for _ in range(n_s)] for k in ("rise_power", "fall_power")})
    for o in c.get("pulses", {}):
        R.setdefault("pulses", {})[o] = {k: [[None] * n_l for _ in range(n_s)] for k in
                                        ("lead", "trail", "lead_tr", "trail_tr")}
    if c["kind"] == "cg":
        n_c = len(c["constraint_slews"])
        R["con"] = {dp: {k: [[None] * n_c for _ in range(n_c)] for k in
                         ("setup_rise", "setup_fall", "hold_rise", "hold_fall")} for dp in c["data_pins"]}
        R["pin_caps"] = None
    acc = {}
    for (cell, cn, kind, i), r in raw.items():
        if cell != c["name"] or cn != corner:
            continue
        if kind == "leak" and c["kind"] == "cg":
            R["leak"], R["pin_caps"] = r["leak"], r["caps"]
            continue
        if kind == "leak":
            R["leak"] = {**(R["leak"] or {}), **r}
            continue
        if kind == "con":
            ci, dj = i
            for p in r.values():       # the larger over the other enable inputs' levels (enable_ties)
                tab = R["con"][p["pin"]][f"{p['kind']}_{p['dir']}"]
                tab[ci][dj] = p["value"] if tab[ci][dj] is None else max(tab[ci][dj], p["value"])
            continue
        for pr in r.get("pulses", []):
            for k in ("lead", "trail", "lead_tr", "trail_tr"):
                R["pulses"][pr["out"]][k][i if not isinstance(i, tuple) else i[0]][pr["load"]] = pr[k]
        if isinstance(i, tuple):
            i = i[0]
        for a in r["arcs"]:
            d = "rise" if a["out_rise"] else "fall"
            T = R["timing"][(a["pin"], a["out"], a["sense"])]
            for tab, v in ((f"cell_{d}", a["delay"]), (f"{d}_transition", a["transition"])):
                old = T[tab][i][a["load"]]
                T[tab][i][a["load"]] = v if old is None else max(old, v)
            acc.setdefault((a["out"], a["pin"], f"{d}_power", i, a["load"]), []).append(a["energy"])
        if i == c["cap_slew_index"]:
            R["caps"] = dict(R["caps"] or {}, **{p: (v["rise"], v["fall"]) for p, v in r["pin"].items()})
    for (o, p, tab, i, j), v in acc.items():
        R["power"][(o, p)][tab][i][j] = sum(v) / len(v)
    return R


def assemble(c, corner, raw):
    """Per-cell result dict for the Liberty writer (missing parts stay None)."""
    if c["kind"] in COMB_LIKE:
        return assemble_comb(c, corner, raw)
    n_s, n_l, n_c = len(c["slews"]), len(c["loads"]), len(c["constraint_slews"])
    R = {"out": {}, "clk": {}, "d": {}, "con": {}, "mpw": {}, "leak": None, "caps": None}
    for o in c["outs"]:
        R["out"][o] = {k: [[None] * n_l for _ in range(n_s)] for k in
                       ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    for k in ("rise_power", "fall_power"):
        R["clk"][k] = [None] * n_s
        R["d"][k] = [None] * n_s
    for k in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        R["con"][k] = [[None] * n_c for _ in range(n_c)]
    R["mpw"] = {"rise": [None] * n_c, "fall": [None] * n_c}
    for (cell, cn, kind, i), r in raw.items():
        if cell != c["name"] or cn != corner:
            continue
        if kind == "arc":
            for o, tabs in r["out"].items():
                for k, row in tabs.items():
                    for j, v in row.items():
                        R["out"][o][k][i][j] = v
            for k in ("rise_power", "fall_power"):
                R["clk"][k][i] = r["clk"][k]
                R["d"][k][i] = r["d"][k]
            if i == c["cap_slew_index"]:
                R["caps"] = {"clock": (r["clk"]["rise_capacitance"], r["clk"]["fall_capacitance"]),
                             "data": (r["d"]["rise_capacitance"], r["d"]["fall_capacitance"])}
                R["caps"].update({p: v for p, v in r.get("aux", {}).items()})
            R.setdefault("nonmono", []).extend(f"slew {c['slews'][i]} ns: {x}" for x in r.get("nonmono", []))
        elif kind == "con":
            ci, dj = i
            for name, p in r.items():
                R["con"][f"{p['kind']}_{p['dir']}"][ci][dj] = p["value"]
        elif kind == "mpw":
            for d in ("rise", "fall"):
                # min pulse width: the wider of the capture-1 and capture-0 probes
                pre = "wh" if d == "rise" else "wl"
                R["mpw"][d][i] = max(r[f"{pre}1"]["value"], r[f"{pre}0"]["value"])
        elif kind == "leak":
            R["leak"] = r
        elif kind == "sleep":
            R["sleep"] = r
    return R


def cell_area(c):
    lay = c.get("layout", {})
    tsv = lay.get("tsv")
    if not tsv:
        return None
    with open(os.path.join(REPO, tsv)) as f:
        info = dict(l.split("\t", 1) for l in f.read().splitlines() if "\t" in l)
    return float(info["area_um2"])


def kept_library(cfg, cells, path):
    """per_cell entries for liberty.write_library: the given cells' own, in sim/cells.json "library" order, and every
    other library cell's group and header line kept verbatim from the Liberty file at `path` (--merge: a run that
    characterizes a few cells writes the others back unchanged). `cells`: [(name, entry)]."""
    try:
        with open(path) as f:
            kept = liberty.kept_cells(f.read(), os.path.relpath(path, REPO))
    except (OSError, ValueError) as e:
        raise CharError(f"--merge: {e}")
    new = dict(cells)
    extra = [n for n in new if n not in cfg["library"]]
    if extra:
        raise CharError(f"--merge: {', '.join(extra)} not in sim/cells.json library")
    out = []
    for n in cfg["library"]:
        if n in new:
            out.append(new[n])
            continue
        if n not in kept:
            raise CharError(f"--merge: library cell {n} is neither characterized here nor in {os.path.relpath(path, REPO)}")
        text, sha, ref = kept[n]
        c = dict(cfg["cells"][n], name=n)
        c["outs"] = list(c["outputs"].keys()) + list(c.get("pulses", {}))
        if ref is not None:
            c["deck_param_text"] = ref
        out.append((c, text, None, sha))
    return out


def con_groups(c, corner):
    """{(kind, i): {probe name: group}} over a cell's constraint jobs ('con', 'mpw'): the probes whose bounds one
    Liberty entry holds (assemble keeps the larger of them) share a group."""
    out = {}
    for kind, i in subset_plan(c, None):
        if kind not in ("con", "mpw"):
            continue
        ci, dj = (i if kind == "con" else (i, None))
        _, probes = con_deck(c, corner, ci, dj)
        out[(kind, i)] = {p.name: ("mpw", p.cdir, ci) if dj is None else
                          (getattr(p, "pin", None), f"{p.kind}_{p.cdir}", ci, dj) for p in probes}
    return out


SENTINEL = 1000.0     # con_claims: group k is written as SENTINEL + k, a value no constraint can hold


def con_claims(cells, corner, lib_path):
    """The committed Liberty's value of every constraint probe of the cells: {(cell, kind, i): {probe: ns}} and
    {(cell, kind, i, probe): Liberty key}. Found by writing the cells' Liberty with each entry a sentinel (what
    assemble and the writer do with a probe's value, nothing restated here) and reading the committed value there."""
    groups, raw = {}, {}
    for c in cells:
        for (kind, i), probes in con_groups(c, corner).items():
            res = {}
            for pn, g in probes.items():
                k = groups.setdefault((c["name"], g), len(groups))
                # what assemble reads of a probe's result
                res[pn] = {"kind": g[1].split("_")[0] if g[0] != "mpw" else "mpw", "dir": g[1].split("_")[-1]
                           if g[0] != "mpw" else g[1], "value": SENTINEL + k, "pin": g[0]}
            raw[(c["name"], corner, kind, i)] = res
    flat = liberty.flatten(library_text(cells, corner, raw))
    where = {}
    for key, v in flat.items():
        try:
            x = float(v)
        except ValueError:
            continue
        if "/values[" in key and x >= SENTINEL and x == int(x):
            where.setdefault(int(x - SENTINEL), []).append(key)
    try:
        with open(lib_path) as f:
            committed = liberty.flatten(f.read())
    except (OSError, ValueError) as e:
        raise CharError(f"{os.path.relpath(lib_path, REPO)}: {e}")
    claims, keys = {}, {}
    for (cn, kind, i), res in ((k[:1] + k[2:], v) for k, v in raw.items()):
        for pn, r in res.items():
            ks = where.get(int(r["value"] - SENTINEL))
            if not ks or len(ks) != 1:
                raise CharError(f"{cn} {kind} {i} {pn}: its Liberty entry was not found once in the written file")
            if ks[0] not in committed:
                raise CharError(f"{os.path.relpath(lib_path, REPO)}:1: no {ks[0]}")
            try:
                claims.setdefault((cn, kind, i), {})[pn] = float(committed[ks[0]])
            except ValueError:
                raise CharError(f"{os.path.relpath(lib_path, REPO)}:1: {ks[0]} is {committed[ks[0]]!r}, not a number")
            keys[(cn, kind, i, pn)] = ks[0]
    return claims, keys


def con_verdicts(cells, corner, raw, keys, lib_path):
    """Differences found by verifying (run_con with claims): for each Liberty entry, every probe it holds must pass
    just above the committed value, and one of them must fail just below it (unless a probe's bound is its ramp,
    which the text comparison checks exactly)."""
    entries = {}
    for (cn, cor, kind, i), res in raw.items():
        if cor != corner or kind not in ("con", "mpw"):
            continue
        for pn, r in res.items():
            entries.setdefault(keys[(cn, kind, i, pn)], []).append((pn, r))
    diffs, name = [], os.path.relpath(lib_path, REPO)
    for key, ps in sorted(entries.items()):
        ver = [(pn, r["verify"]) for pn, r in ps if r.get("verify")]
        if not ver:
            continue
        claim = ps[0][1]["claim"]
        high = [(pn, v) for pn, v in ver if not v["above"]]
        if high:
            pn, v = high[0]
            diffs.append(f"{name}: {key}: committed {claim:.4f} ns, but probe {pn} fails at {v['x_above']:.4f} ns: "
                         "its bound lies above the committed value")
        elif all(v["below"] for _, v in ver) and not any(r["at_ramp"] and round(r["value"], 4) == round(claim, 4)
                                                         for _, r in ps):
            diffs.append(f"{name}: {key}: committed {claim:.4f} ns, but every probe of it passes at "
                         f"{ver[0][1]['x_below']:.4f} ns too: the bound lies below the committed value")
    return diffs


def verify_library(cells, corners, lib_dir, jobs=None, wd=None, log=print, reuse=None, merge=None):
    """Every value of every table of the cells at the corners against the Liberty files in lib_dir: every output,
    power, capacitance, leakage and sleep deck is run again (its values must equal the committed text) and every
    setup, hold and min pulse width is verified at its committed value (con_claims, run_con with claims,
    con_verdicts): 4 transients a job instead of the bisection's 15. reuse: raw results of an earlier call on the
    same netlists; its constraint jobs are taken only where they verified the same claims.
    Returns (differences, raw, times, total wall s)."""
    claims, keys = {}, {}
    for corner in corners:
        path = os.path.join(lib_dir, LIB_NAMES[corner] + ".lib")
        cl, keys[corner] = con_claims(cells, corner, path)
        claims.update({(k[0], corner) + k[1:]: v for k, v in cl.items()})
    reuse = {k: v for k, v in (reuse or {}).items() if k[2] not in ("con", "mpw")
             or all(r.get("claim") == claims.get(k, {}).get(pn) for pn, r in v.items())}
    raw, times, total = characterize(cells, corners, None, jobs, wd, log, reuse, claims=claims)
    diffs = write_outputs(cells, corners, raw, lib_dir, check=True, merge=merge)
    for corner in corners:
        diffs += con_verdicts(cells, corner, raw, keys[corner], os.path.join(lib_dir, LIB_NAMES[corner] + ".lib"))
    return diffs, raw, times, total


def per_cell_entries(cells, corner, raw):
    """liberty.write_library's entries of the cells at a corner from raw job results (not computed: MISSING)."""
    return [(dict(c, deck_param_text=" ".join(deck_params(c, corner))) if c.get("wrap") else c,
             assemble(c, corner, raw), cell_area(c), netlist_hash(c["netlist_abs"])) for c in cells]


def library_text(cells, corner, raw):
    return liberty.write_library(LIB_NAMES[corner], corner, per_cell_entries(cells, corner, raw))


def write_outputs(cells, corners, raw, out_dir, check=False, merge=None):
    """Writes (or with check=True compares) one Liberty per corner. Returns a list of differences.
    merge: the sim/cells.json config: keep every other library cell from the file already in out_dir (kept_library)."""
    diffs = []
    for corner in corners:
        lib_name = LIB_NAMES[corner]
        per_cell = per_cell_entries(cells, corner, raw)
        path = os.path.join(out_dir, lib_name + ".lib")
        if merge is not None:
            per_cell = kept_library(merge, [(e[0]["name"], e) for e in per_cell], path)
        text = liberty.write_library(lib_name, corner, per_cell)
        if check:
            if not os.path.isfile(path):
                diffs.append(f"{path}: missing")
                continue
            with open(path) as f:
                committed = f.read()
            diffs += [f"{os.path.relpath(path, REPO)}: {d}" for d in liberty.compare(committed, text)]
        else:
            if "MISSING" in text:
                raise CharError(f"{lib_name}: incomplete results (a subset cannot be written as a Liberty file)")
            os.makedirs(out_dir, exist_ok=True)
            bench.write_atomic(path, text)
    return diffs


# keys of a cell (sim/cells.json entry and what cell_spec adds) that no deck reads: a change to them keeps results valid
NOT_IN_DECKS = ("notes", "netlist", "layout", "name", "netlist_abs", "ports", "pins_u", "outs")


def spec_hash(c):
    """sha256 of what a cell's decks are made from besides its netlist: its sim/cells.json entry (index points, loads,
    pins, roles, ...) without NOT_IN_DECKS. Earlier results are taken again only when it and the netlist hash match."""
    spec = {k: v for k, v in c.items() if k not in NOT_IN_DECKS}
    return hashlib.sha256(json.dumps(spec, sort_keys=True).encode()).hexdigest()


def load_results(path):
    """Raw results from a --results JSON (the inverse of its dump)."""
    import ast
    with open(path) as f:
        js = json.load(f)
    raw = {}
    for k, v in js["results"].items():
        cell, corner, kind, idx = k.split("/", 3)
        idx = ast.literal_eval(idx)
        if kind == "arc":
            for o in v["out"]:
                v["out"][o] = {t: {int(j): x for j, x in row.items()} for t, row in v["out"][o].items()}
        elif kind == "leak" and "leak" in v and "caps" in v:      # a clock gate's (run_cg_leak)
            v = {"leak": {ast.literal_eval(s): x for s, x in v["leak"].items()},
                 "caps": {p: tuple(x) for p, x in v["caps"].items()}}
        elif kind == "leak":
            v = {ast.literal_eval(s): x for s, x in v.items()}
        elif kind == "sleep":
            v = {"leak": {ast.literal_eval(s): x for s, x in v["leak"].items()}, "cap": tuple(v["cap"])}
        elif kind in ("con", "mpw") and any("claim" in r for r in v.values()):
            raise CharError(f"{path}:1: {k} holds verified claims (--verify), not bisected bounds")
        raw[(cell, corner, kind, idx)] = v
    return raw, js["netlists"]


def dump_results(path, cells, raw):
    """Raw results as JSON (the inverse of load_results), with each cell's netlist and its sha256."""
    def plain(o):
        if isinstance(o, dict):
            return {str(k): plain(v) for k, v in o.items()}
        if isinstance(o, (list, tuple)):
            return [plain(v) for v in o]
        return o
    bench.write_atomic(path, json.dumps(
        {"netlists": {c["name"]: [c["netlist"], netlist_hash(c["netlist_abs"]), spec_hash(c)] for c in cells},
         "results": {"/".join(map(str, k)): plain(v) for k, v in raw.items()}}, indent=1, sort_keys=True))


def c_slew(cells, name, i):
    return next(c for c in cells if c["name"] == name)["slews"][i]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cells", help="comma list (default: the 'library' list of sim/cells.json)")
    ap.add_argument("--corner", default="tt,ss")
    ap.add_argument("--out", default=os.path.join(REPO, "lib", "liberty"))
    ap.add_argument("--verilog-out", default=os.path.join(REPO, "lib", "verilog"))
    ap.add_argument("--subset", choices=["ci"])
    ap.add_argument("--check", action="store_true", help="compare with the files in --out instead of writing")
    ap.add_argument("--verify", action="store_true",
                    help="with --check: every table of every cell, the constraints verified at the committed values "
                         "instead of bisected (verify_library)")
    ap.add_argument("--results", help="also dump the raw results as JSON here")
    ap.add_argument("--from-results", action="append", default=[],
                    help="no simulation: write the views from --results JSONs of earlier runs (repeatable)")
    ap.add_argument("--merge", action="store_true",
                    help="write the --cells given into the Liberty files in --out, keeping every other library cell there")
    ap.add_argument("--reuse", action="append", default=[],
                    help="take the jobs found in this --results (or .partial) JSON of the same netlists and sim/cells.json "
                         "parameters (spec_hash) instead of running them again (repeatable)")
    ap.add_argument("--workdir")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="use another extracted netlist for CELL (default: cells.json)")
    ap.add_argument("-j", type=int)
    a = ap.parse_args(argv)
    bench.require_kit()
    cfg = load_cells()
    names = a.cells.split(",") if a.cells else cfg["library"]
    corners = [x.strip() for x in a.corner.split(",") if x.strip()]
    try:
        for cn in corners:
            if cn not in LIB_NAMES:
                raise CharError(f"unknown corner {cn}")
        if a.subset and not a.check:
            raise CharError("--subset only makes sense with --check")
        if a.verify and (not a.check or a.subset or a.from_results or a.results):
            # its constraint jobs hold the committed values, not bisected bounds: they must never be written back
            raise CharError("--verify needs --check, and takes none of --subset, --from-results, --results")
        for item in a.netlist:
            cn_, _, path = item.partition("=")
            if cn_ not in cfg["cells"] or not path:
                raise CharError(f"--netlist {item}: expected CELL=PATH with CELL in cells.json")
            cfg["cells"][cn_]["netlist"] = os.path.relpath(os.path.abspath(path), REPO)
        cells = [cell_spec(cfg, n) for n in names]
        print(f"characterize {', '.join(names)} at {', '.join(corners)}"
              f"{' (subset ' + a.subset + ')' if a.subset else ''}; "
              f"{a.j or os.environ.get('JOBS') or os.cpu_count()} parallel ngspice jobs", flush=True)
        if a.from_results:
            raw, used = {}, {}
            for fr in a.from_results:
                r_, u_ = load_results(fr)
                raw.update(r_)
                used.update({k: (v, fr) for k, v in u_.items()})
            for c in cells:
                u, fr = used.get(c["name"], ([None, None, None], "no --from-results file"))
                if u[1] != netlist_hash(c["netlist_abs"]):
                    raise CharError(f"{fr} was made from another netlist than {c['netlist']} (sha256 {u[1]})")
                if u[2:] != [spec_hash(c)]:
                    raise CharError(f"{fr}: {c['name']} was characterized with other parameters than its {CELLS_JSON} "
                                    "entry now holds (index points, loads, pins ...)")
            times, total = {"cpu": 0.0}, 0.0
        else:
            reuse = {}
            for fr in a.reuse:
                r_, u_ = load_results(fr)
                ok = {c["name"] for c in cells
                      if u_.get(c["name"], [None, None])[1:] == [netlist_hash(c["netlist_abs"]), spec_hash(c)]}
                reuse.update({k: v for k, v in r_.items() if k[0] in ok})
                print(f"reusing {sum(1 for k in r_ if k[0] in ok)} job results of {fr} ({', '.join(sorted(ok)) or 'none'})")
            try:
                if a.verify:
                    vdiffs, raw, times, total = verify_library(cells, corners, a.out, a.j, a.workdir,
                                                               lambda s: print(s, flush=True), reuse,
                                                               merge=cfg if a.merge else None)
                else:
                    raw, times, total = characterize(cells, corners, a.subset, a.j, a.workdir,
                                                     log=lambda s: print(s, flush=True), reuse=reuse)
            except CharError as e:
                if a.results and getattr(e, "partial", None):
                    dump_results(a.results + ".partial", cells, e.partial)
                    print(f"finished jobs kept in {a.results}.partial (--reuse it)", file=sys.stderr)
                raise
        for c in cells:
            for cn in corners:
                jt = sum(v for k, v in times.items() if k != "cpu" and k[0] == c["name"] and k[1] == cn)
                print(f"  {c['name']} {cn}: {jt:.1f} s of ngspice job wall time")
        print(f"bench: characterize {', '.join(names)} at {', '.join(corners)}: {total:.1f} s wall, "
              f"{times['cpu']:.1f} s CPU (ngspice), {a.j or os.environ.get('JOBS') or os.cpu_count()} jobs, "
              f"load average {os.getloadavg()[0]:.1f}", flush=True)
        for (cn_, corner, kind, i), r in sorted(raw.items(), key=lambda kv: str(kv[0])):
            for x in (r.get("nonmono", []) if kind == "arc" else []):
                print(f"  note: {cn_} {corner} slew {c_slew(cells, cn_, i)} ns: {x}")
        if a.results:
            dump_results(a.results, cells, raw)
        diffs = vdiffs if a.verify else write_outputs(cells, corners, raw, a.out, check=a.check,
                                                      merge=cfg if a.merge else None)
        if a.check:
            if diffs:
                print(f"FAIL: {len(diffs)} values differ from the committed Liberty:")
                for d in diffs[:20]:
                    print("  " + d)
                return 1
            print("PASS: every regenerated value equals the committed Liberty")
            return 0
        for cn in corners:
            print(f"wrote {os.path.relpath(os.path.join(a.out, LIB_NAMES[cn] + '.lib'), REPO)}")
        if "tt" in corners and not any(c.get("kit") for c in cells):
            import verilog_view
            for c in cells:
                p = verilog_view.write(c, os.path.join(a.out, LIB_NAMES["tt"] + ".lib"), a.verilog_out)
                print(f"wrote {os.path.relpath(p, REPO)}")
    except (CharError, bench.BenchError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
