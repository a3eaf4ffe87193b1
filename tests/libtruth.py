#!/usr/bin/env python3
"""Independent check of a Liberty file against ngspice on the cells' Magic-extracted netlists (issue 29).

Nothing here comes from sim/characterize.py or sim/liberty.py: the Liberty is read by tests/libread.py, every deck
is written here, and what each entry means is taken from the Liberty itself (its header's thresholds, its arcs,
timing_sense, timing_type, when, function, ff/latch groups, index points) and from its header's list of netlists
(the file and subckt each cell was characterized on, whose sha256 must match the file on disk). sim/bench.py is used
only for the kit's model include and to run ngspice (its count limits and hang guard).

Entry types, each at the middle and the far corner point of every table at tt, at the middle at ss (points):
  delay (cell_rise/fall), transition (rise/fall_transition), internal power (per output arc, per input pin),
  pin capacitance (rise/fall), setup/hold (rise/fall_constraint), min_pulse_width, leakage per `when` state,
  limits (an output still makes its full swing at max_capacitance with an input at max_transition).

Conventions the header states and this check implements on its own:
  delay 50 % in -> last 50 % out crossing; transition 20 -> 80 % (last crossings), slew_derate 1.0; inputs are
  linear ramps whose 20-80 % time is the index slew; internal energy = supply energy of the event minus the
  switching energy 1/2 C V^2 of every output net that toggles (the energy a timing/power tool adds per toggle);
  an output arc of a flip-flop also leaves out the clock pin's own no-change energy of that edge.

usage: tests/libtruth.py [--liberty FILE] [--corner tt|ss] [--cells a,b] [--json OUT] [--cache DIR] [-j N]
Exit 0 when every compared entry is within tolerance, 1 when one is not (each printed), 2 on bad input
(one line ERROR: file:line: ...).
"""
import argparse
import hashlib
import json
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, "sim"))
import libread  # noqa: E402
import bench  # noqa: E402

# Tolerances, written once: (relative, absolute in the Liberty's unit). A value passes when
# |liberty - measured| <= max(rel * |measured|, abs).
TOL = {
    "delay": (0.05, 0.002),          # ns
    "transition": (0.07, 0.003),     # ns
    "power": (0.10, 0.001),          # pJ
    "cap": (0.05, 0.0001),           # pF
    "constraint": (0.0, 0.008),      # ns: setup, hold (bisection to 1 ps here; the Liberty's to 1 ps)
    "mpw": (0.05, 0.008),            # ns
    "leakage": (0.10, 0.02),         # nW
}
LIB_CORNER = {"tt_025C_1v80": "tt", "ss_100C_1v60": "ss"}
TMAX = 10e-12                        # transient max step: against 2 ps, delays within 0.2 ps, transitions 1 %
MODE_LEVEL = {"S": 1, "ACT": 1}      # sleep / standby enables: every table is for the awake, active cell


class CheckError(Exception):
    pass


def within(kind, lib, meas):
    rel, ab = TOL[kind]
    return abs(lib - meas) <= max(rel * abs(meas), ab)


# ------------------------------------------------------------------------------------------------ the library
class Cell:
    """A library cell as its Liberty group and its header's netlist line say."""

    def __init__(self, g, tpl, netlists, params):
        self.g, self.name, self.tpl = g, g.args[0], tpl
        self.pins = {p.args[0]: p for p in g.all("pin")}
        if self.name not in netlists:
            raise CheckError(f"{self.name}: the Liberty header names no netlist for it")
        self.netlist, self.subckt, self.sha = netlists[self.name]
        self.params = params.get(self.name, [])
        self.ff = g.one("ff")
        self.latch = g.one("latch")
        self.inputs = [n for n, p in self.pins.items() if p.get("direction") == "input"]
        self.outputs = [n for n, p in self.pins.items() if p.get("direction") == "output"]
        clk = self.ff.get("clocked_on") if self.ff else None
        self.clock = clk
        self.data = self.ff.get("next_state") if self.ff else None
        self.ports = None

    def load_ports(self):
        if not os.path.isfile(self.netlist):
            raise CheckError(f"{self.netlist}:1: missing (run make cells); the Liberty header names it for {self.name}")
        h = hashlib.sha256(open(self.netlist, "rb").read()).hexdigest()
        if h != self.sha:
            raise CheckError(f"{self.netlist}:1: sha256 {h[:12]} is not the {self.sha[:12]} the Liberty was made from "
                             f"({self.name}): compare a Liberty with the netlists it was characterized on")
        text = open(self.netlist).read()
        m = re.search(r"^\.subckt\s+" + re.escape(self.subckt) + r"\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
        if not m:
            raise CheckError(f"{self.netlist}:1: no .subckt {self.subckt}")
        self.ports = [t for t in m.group(1).replace("\n+", " ").split() if "=" not in t]
        return self

    def ic(self, inst, q, vdd):
        """.ic of instance INST at stored value q: the outputs at their function's level and every latch (QL/QBL,
        found by sim/bench.py latch_paths) behind them. A latch's DC operating point can sit at its balance point,
        a simulator artefact from which the first edge may not capture (the wrapped CDMFF captures a 0 with D = 1)."""
        iq, iqn = self.ff.args[:2]
        terms = []
        for o in self.outputs:
            f = (self.pins[o].get("function") or "").replace(" ", "")
            lvl = q if f == iq else (1 - q) if f in (iqn, f"!{iq}", f"{iq}'") else None
            if lvl is not None and o in self.ports:
                terms.append(f"v({inst}_{o.lower()})={lvl * vdd:.4f}")
        terms += bench.latch_ic(self.netlist, self.subckt, f"X{inst}", q, vdd)
        return ".ic " + " ".join(terms)

    def table(self, pin, group, name):
        g = group.one(name)
        return libread.Table(g, self.tpl) if g else None

    def timing(self, pin):
        return self.pins[pin].all("timing")

    def modes(self):
        """Input pins that are neither data, clock nor a timing arc's related pin and have a fixed level in every
        table (sleep and standby enables)."""
        return {p: MODE_LEVEL[p] for p in self.inputs if p in MODE_LEVEL}


def read_library(path):
    lib = libread.read(path)
    head = libread.header_comment(path)
    netlists = {}
    for m in re.finditer(r"^\s*\*\s+(\w+): (\S+) \(\.subckt (\S+)\), sha256 ([0-9a-f]{64})", head, re.M):
        netlists[m.group(1)] = (os.path.join(REPO, m.group(2)), m.group(3), m.group(4))
    params = {}
    for m in re.finditer(r"^\s*\*\s+(\w+):.*?(?=^\s*\*\s+\w+:|\Z)", head, re.M | re.S):
        ps = re.findall(r"\.param (\w+=[-+0-9.eE]+)", m.group(0))
        if ps:
            params[m.group(1)] = ps
    name = lib.args[0] if lib.args else ""
    corner = next((c for k, c in LIB_CORNER.items() if name.endswith(k)), None)
    if corner is None:
        raise CheckError(f"{path}:{lib.line}: library {name!r} is not one of the corners {', '.join(LIB_CORNER)}")
    th = {k: float(lib.get(k, "nan")) for k in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")}
    if any(math.isnan(v) for v in th.values()):
        raise CheckError(f"{path}:{lib.line}: a threshold attribute is missing")
    tpl = libread.templates(lib)
    cells = [Cell(g, tpl, netlists, params) for g in lib.all("cell")]
    for c in cells:
        c.lib_path = path
    vdd = float(lib.one("operating_conditions").get("voltage"))
    return {"lib": lib, "corner": corner, "vdd": vdd, "th": th, "cells": {c.name: c for c in cells}, "path": path}


# ------------------------------------------------------------------------------------------------ logic
def logic(expr, env):
    """Value (0/1) of a Liberty boolean expression (! ' & * | + ^, parentheses, juxtaposition as AND)."""
    toks = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[!&|^()*+']|[01]", expr.replace(" ", ""))
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = orx()
            if take() != ")":
                raise CheckError(f"unbalanced parentheses in {expr!r}")
            r = v
        elif t in ("0", "1"):
            r = int(t)
        elif t in env:
            r = env[t]
        else:
            raise CheckError(f"{expr!r}: unknown name {t}")
        while peek() == "'":
            take()
            r = 1 - r
        return r

    def andx():
        v = atom()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            v &= atom()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    v = orx()
    if pos[0] != len(toks):
        raise CheckError(f"cannot read {expr!r}")
    return v


def states(names):
    for k in range(2 ** len(names)):
        yield {n: (k >> (len(names) - 1 - i)) & 1 for i, n in enumerate(names)}


# ------------------------------------------------------------------------------------------------ decks
def ramp_full(slew_ns, th):
    """0-100 % time (s) of a linear ramp whose lower-upper threshold time is slew_ns."""
    span = (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100.0
    return slew_ns * 1e-9 * th["slew_derate_from_library"] / span


def pwl(edges, vdd, init):
    """PWL source: edges = [(t_start, t_ramp, level)] in time order; starts at init (0/1)."""
    pts, v = [(0.0, init * vdd)], init
    for t0, tr, lvl in edges:
        if lvl == v:
            continue
        if t0 <= pts[-1][0]:
            raise CheckError(f"internal: overlapping edges {edges}")
        pts += [(t0, v * vdd), (t0 + tr, lvl * vdd)]
        v = lvl
    # times on a 1 ps grid: breakpoints a fraction of a ps from another instance's stalled ngspice ("timestep too
    # small" on cdmff at ss, a held instance's D source) and the grid moves no 50 % point by more than 0.5 ps
    return "pwl(" + " ".join(f"{round(t * 1e12) * 1e-12:.6e} {x:.5f}" for t, x in pts) + ")"


class Deck:
    """One ngspice transient (or operating point) with many instances of cells, each with its own supply source
    (so the energy of each is its own) and its own input sources (so each pin's charge is its own)."""

    def __init__(self, lib, title):
        self.lib, self.vdd, self.title = lib, lib["vdd"], title
        self.lines, self.vecs, self.params = [], ["time"], set()

    def add(self, cell, inst, drives, loads=None, state=None, tie_modes=True):
        """drives: pin -> source text ('dc 1.8' or 'pwl(...)'); loads: output pin -> pF (0 = none);
        ports named like a Liberty pin connect to it, VPWR/VPB to the instance's supply, VGND/VNB to ground;
        state: a flip-flop's stored value at the start (Cell.ic), the one its first clock edge captures."""
        loads = loads or {}
        conn, tied = [], set()
        for p in cell.ports:
            u = p.upper()
            src = drives.get(p, "").split()
            if u in ("VPWR", "VPB"):
                conn.append(f"vp_{inst}")
            elif u in ("VGND", "VNB"):
                conn.append("0")
            elif (tie_modes and p in cell.modes() and len(src) == 2 and src[0] == "dc"
                  and float(src[1]) in (0.0, self.vdd)):
                # a sleep / standby enable held at a rail is tied to it, as the header states (its coupling
                # current is then the supply's, in the energies)
                conn.append(f"vp_{inst}" if float(src[1]) else "0")
                tied.add(p)
            elif p in cell.pins:
                conn.append(f"{inst}_{p.lower()}")
            else:
                raise CheckError(f"{cell.netlist}:1: port {p} of {cell.subckt} is neither a supply nor a Liberty pin")
        self.lines.append(f"Vvp_{inst} vp_{inst} 0 dc {self.vdd}")
        for p, src in drives.items():
            if p in tied:
                continue
            if p not in cell.ports:
                raise CheckError(f"internal: {cell.name} has no port {p}")
            self.lines.append(f"Vin_{inst}_{p.lower()} {inst}_{p.lower()} 0 {src}")
        for p, c in loads.items():
            if c > 0:
                self.lines.append(f"Cl_{inst}_{p.lower()} {inst}_{p.lower()} 0 {c * 1e-12:.6e}")
        self.lines.append(f"X{inst} {' '.join(conn)} {cell.subckt}")
        if state is not None and cell.ff is not None:
            self.lines.append(cell.ic(inst, state, self.vdd))
        self.params.update(cell.params)
        self.includes = getattr(self, "includes", set()) | {cell.netlist}

    def watch(self, inst, pins=(), srcs=()):
        self.vecs += [f"v({inst}_{p.lower()})" for p in pins]
        self.vecs += [f"vin_{inst}_{p.lower()}#branch" for p in srcs] + [f"vvp_{inst}#branch"]

    def text(self, tstop, wr):
        c = bench.CORNERS[self.lib["corner"]]
        L = [f"* {self.title} (tests/libtruth.py)", bench.lib_line(self.lib["corner"])]
        L += [f".include {n}" for n in sorted(self.includes)]
        L += [f".temp {c['temp']}", ".option nomod"] + [f".param {p}" for p in sorted(self.params)]
        L += self.lines
        vecs = list(dict.fromkeys(self.vecs))
        L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran 1p {tstop:.6e} 0 {TMAX:.3e}", f"wrdata {wr} {' '.join(vecs)}", ".endc", ".end"]
        return "\n".join(L) + "\n"


def run(deck, tstop, wd, name):
    os.makedirs(wd, exist_ok=True)
    wr = os.path.join(wd, name + ".dat")
    bench.run_ngspice(deck.text(tstop, wr), wd, name)
    names, cols = bench.read_wrdata(wr)
    os.remove(wr)
    return Wave(dict(zip(names, cols)))


class Wave:
    def __init__(self, col):
        self.c, self.t = col, col["time"]

    def v(self, inst, pin):
        return self.c[f"v({inst}_{pin.lower()})"]

    def i_src(self, inst, pin):
        return self.c[f"vin_{inst}_{pin.lower()}#branch"]

    def i_sup(self, inst):
        return self.c[f"vvp_{inst}#branch"]

    def at(self, y, ts):
        t = self.t
        lo, hi = 0, len(t) - 1
        if ts <= t[0]:
            return y[0]
        if ts >= t[-1]:
            return y[-1]
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if t[mid] <= ts:
                lo = mid
            else:
                hi = mid
        f = (ts - t[lo]) / (t[hi] - t[lo]) if t[hi] > t[lo] else 0.0
        return y[lo] + f * (y[hi] - y[lo])

    def last_cross(self, y, level, a, b, rising):
        t, last = self.t, None
        for k in range(1, len(t)):
            if t[k] < a or t[k - 1] > b:
                continue
            y0, y1 = y[k - 1] - level, y[k] - level
            if (rising and y0 < 0 <= y1) or (not rising and y0 > 0 >= y1):
                tc = t[k - 1] + (t[k] - t[k - 1]) * (-y0) / (y1 - y0) if y1 != y0 else t[k]
                if a <= tc <= b:
                    last = tc
        return last

    def integral(self, y, a, b):
        t, s = self.t, 0.0
        for k in range(1, len(t)):
            x0, x1 = max(t[k - 1], a), min(t[k], b)
            if x1 > x0:
                s += (self.at(y, x0) + self.at(y, x1)) / 2 * (x1 - x0)
        return s

    def energy(self, inst, vdd, a, b):
        """J drawn from the instance's supply over [a, b]."""
        return -self.integral(self.i_sup(inst), a, b) * vdd

    def charge(self, inst, pin, a, b):
        """C delivered into the pin by its source over [a, b]."""
        return -self.integral(self.i_src(inst, pin), a, b)


def edge_times(w, y, vdd, th, a, b, rising):
    """(t50, t_transition) of the last crossings of an output edge in [a, b]; None when it does not cross."""
    pr = "rise" if rising else "fall"
    t50 = w.last_cross(y, th[f"output_threshold_pct_{pr}"] / 100 * vdd, a, b, rising)
    lo = w.last_cross(y, th[f"slew_lower_threshold_pct_{pr}"] / 100 * vdd, a, b, rising)
    hi = w.last_cross(y, th[f"slew_upper_threshold_pct_{pr}"] / 100 * vdd, a, b, rising)
    if None in (t50, lo, hi):
        return None, None
    return t50, abs(hi - lo) / th["slew_derate_from_library"]


def points(tbl, lib):
    """The (i, j) points of a table this check compares: at tt the middle and the far corner (a 1-D index: the middle
    and the last point), at ss the middle (the far corner of every output table is compared at ss by the limits
    check: max_transition into max_capacitance)."""
    n = len(tbl.i1)
    mid = (n // 2, 0) if tbl.i2 is None else (n // 2, len(tbl.i2) // 2)
    if lib["corner"] == "ss":
        return [mid]
    far = (n - 1, 0) if tbl.i2 is None else (n - 1, len(tbl.i2) - 1)
    return sorted({mid, far})


# ------------------------------------------------------------------------------------------------ tasks
class Task:
    """One measurement job and how to judge it. key: a string naming everything fn's result depends on (the
    corner, the netlist's sha256, the points and the stimulus), so a second Liberty with the same structure (a
    planted copy) reuses the measurement; fn(wd) -> JSON-able dict; judge(measured) -> [entry]."""

    def __init__(self, key, fn, judge):
        self.key, self.fn, self.judge = key, fn, judge


def entry(cell, where, kind, lib, meas, note=""):
    ok = meas is not None and lib is not None and within(kind, lib, meas)
    return {"cell": cell.name, "where": where, "kind": kind, "lib": lib, "meas": meas, "ok": ok, "note": note}


DECKS = 9     # the decks' version in every task key: a change to how a deck is written must not reuse old results


def task_key(lib, cell, *spec):
    return "|".join([lib["corner"], cell.name, cell.sha[:16]] + [str(s) for s in spec] + [f"decks {DECKS}"])


CHECKERS = []        # functions (lib, cell) -> [Task], registered by the modules below


def checker(fn):
    CHECKERS.append(fn)
    return fn


class Cache:
    def __init__(self, path):
        self.path, self.lock = path, threading.Lock()
        self.d = {}
        if path and os.path.isfile(path):
            try:
                self.d = json.load(open(path))
            except ValueError:
                self.d = {}

    def get(self, key):
        with self.lock:
            return self.d.get(key)

    def put(self, key, val):
        with self.lock:
            self.d[key] = val
            if self.path:
                tmp = self.path + f".{os.getpid()}.tmp"
                with open(tmp, "w") as f:
                    json.dump(self.d, f, sort_keys=True)
                os.replace(tmp, self.path)


def check(lib, cells=None, wd=None, jobs=None, cache=None, log=print):
    """Every task of every checker on the cells; returns the entries (sorted by cell, where)."""
    import time
    wd = wd or os.path.join(REPO, "build", "libtruth", lib["corner"])
    load_checkers()
    cache = cache or Cache(None)
    names = cells or sorted(lib["cells"])
    tasks = []
    for n in names:
        if n not in lib["cells"]:
            raise CheckError(f"{lib['path']}:1: no cell {n}")
        c = lib["cells"][n].load_ports()
        for fn in CHECKERS:
            tasks += [(c, t) for t in fn(lib, c)]
    t0 = time.monotonic()
    done = [0]
    lock = threading.Lock()

    spent = {}

    def one(ct):
        c, t = ct
        m = cache.get(t.key)
        if m is None:
            sub = os.path.join(wd, re.sub(r"[^A-Za-z0-9_.-]+", "_", t.key)[:120])
            t1 = time.monotonic()
            try:
                m = t.fn(sub)
            except (bench.BenchError, CheckError) as e:
                m = {"error": str(e).splitlines()[0][:300]}
            with lock:
                spent[t.key] = time.monotonic() - t1
            cache.put(t.key, m)
        with lock:
            done[0] += 1
            if done[0] % 10 == 0 or done[0] == len(tasks):
                log(f"[{time.monotonic() - t0:6.1f}s] libtruth {lib['corner']}: {done[0]}/{len(tasks)} measurements")
        if "error" in m:
            return [entry(c, t.key.split("|", 3)[3], "error", None, None, m["error"])]
        return t.judge(m)

    jobs = jobs or int(os.environ.get("JOBS", 0) or os.cpu_count() or 2)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        out = [e for es in ex.map(one, tasks) for e in es]
    if spent:
        by = {}
        for k, v in spent.items():
            cell, what = k.split("|")[1], k.split("|")[3]
            by[(cell, what)] = by.get((cell, what), 0.0) + v
        log(f"libtruth {lib['corner']}: {len(spent)} measurements took {sum(spent.values()):.0f} s in all; the most: "
            + ", ".join(f"{c} {w} {v:.0f} s" for (c, w), v in sorted(by.items(), key=lambda x: -x[1])[:8]))
    return sorted(out, key=lambda e: (e["cell"], e["where"]))


def report(entries, log=print):
    bad = [e for e in entries if not e["ok"]]
    for e in bad:
        if e["kind"] == "error" or e["meas"] is None or e["lib"] is None:
            log(f"FAIL {e['cell']} {e['where']}: {e['note'] or 'not measured'}")
        else:
            r = e["lib"] / e["meas"] if e["meas"] else float("inf")
            log(f"FAIL {e['cell']} {e['where']} [{e['kind']}]: Liberty {e['lib']:.6g}, measured {e['meas']:.6g} "
                f"(x{r:.3f}){' ' + e['note'] if e['note'] else ''}")
    kinds = sorted({e["kind"] for e in entries})
    log("by kind: " + ", ".join(f"{k} {sum(1 for e in entries if e['kind'] == k and e['ok'])}/"
                                 f"{sum(1 for e in entries if e['kind'] == k)}" for k in kinds))
    log(f"libtruth: {len(entries) - len(bad)} of {len(entries)} entries within tolerance, {len(bad)} outside")
    return not bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--liberty", default=os.path.join(REPO, "lib", "liberty", "orslice__tt_025C_1v80.lib"))
    ap.add_argument("--cells")
    ap.add_argument("--json")
    ap.add_argument("--cache", help="JSON file of measurements to reuse and extend")
    ap.add_argument("--workdir")
    ap.add_argument("-j", type=int)
    a = ap.parse_args(argv)
    try:
        bench.require_kit()
        lib = read_library(a.liberty)
        entries = check(lib, a.cells.split(",") if a.cells else None, a.workdir, a.j, Cache(a.cache))
    except (CheckError, libread.LibError, bench.BenchError) as e:
        print(f"ERROR: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    if a.json:
        with open(a.json, "w") as f:
            json.dump(entries, f, indent=1)
    return 0 if report(entries) else 1


def load_checkers():
    """The checker modules register themselves on import (they import this module by its name)."""
    for m in ("libtruth_arcs", "libtruth_con", "libtruth_leak"):
        if os.path.isfile(os.path.join(HERE, m + ".py")):      # the helpers' modules land one by one
            __import__(m)


if __name__ == "__main__":
    import libtruth            # the module the checkers register with, not __main__
    libtruth.load_checkers()
    sys.exit(libtruth.main())
