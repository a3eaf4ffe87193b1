#!/usr/bin/env python3
"""Benches of the 8-bit register slice (issue 7), on the hand-written schematic or the extracted layout.

usage: sim/run_slice.py func   --netlist FILE --subckt NAME [--corner tt,ss] [--cycles 40] [--seed 7]
       sim/run_slice.py window --netlist FILE --subckt NAME [--corner tt,ss]
       sim/run_slice.py energy --netlist FILE --subckt NAME [--corner tt,ss] [--kit NETLIST]
       sim/run_slice.py sleep  --netlist FILE --subckt NAME [--corner tt,ss] [--wake-delay 2.0]

Pins are connected BY NAME: D0..D7, Q0..Q7, CLK, PAR, VPWR, VGND (VPB/VNB -> VPWR/VGND), and the sleep pin S
(1 = active) when the slice has one: tied to VPWR (awake) in func, window and energy; any other port is
an error.  CLK period 4 ns, 50 ps ramps, 2 fF on every Q and on PAR; corners of sim/bench.py.

func: random 8-bit data for CYCLES rising edges; per cycle every bit is held (D = Q) or toggled at random
  (at least 2 held and 2 toggling bits per cycle after the first), set 1.2 ns before the edge and moved to
  random values 1.2 ns after it (outside the declared window, reports/chgdet_protocol.md).  Q0..Q7 and PAR
  are sampled 1.5 ns (--sample-before) before each next edge and compared with models/slice8.v run by Icarus
  on the same events.  One line per corner, `PASS`/`FAIL`, with the worst time after an edge at which any Q
  and PAR last cross VDD/2 (settling, informative).
window: the capture window of bit 0: GCLK high and CLKDB high after the rising edge (ps, 50 % points), and
  the falling-edge overlap (must be none); node names by --gclk-node / --clkdb-node (extracted: x1.b0_gclk,
  x1.clkdb).
energy: C(CLK) per bit (charge from the CLK source over the rising edges / VDD / 8) and energy per cycle
  (VPWR, 4 measured cycles / 4) with all bits held and all bits toggling; with --kit, the same bench on
  8 x sky130_fd_sc_hd__dfxtp_1 (ports D CLK Q VPWR VGND VPB VNB by name) sharing one clock.
sleep: two instances, data patterns A = 0x5a and A = 0xa5, each on its own VPWR source, CLK low.  Sleep
  leakage: `op` at t = 0 with S = 0 (the DC equilibrium, i.e. after an arbitrarily long sleep; the state is
  not kept, so the op is unique), D = A.  Then S rises at 1 ns (50 ps ramp) and CLK makes rising edges at
  1 ns + WAKE_DELAY, +4 ns, +8 ns with D = A, then ~A (every bit toggles), then ~A again (every bit held); D
  moves to ~A 1.2 ns after the first edge, as in func (the slice's protocol: a D move with CLK low makes a bit
  holding 1 sag by charge sharing, 1.40 V at tt 0.2 ns after it, recovered by the keeper);
  Q0..Q7 and PAR are sampled --sample-before before each next edge and compared with models/slice8.v under
  Icarus on the same events (which must show Q = x asleep).  Awake leakage: the same stimulus again as a long
  transient (--hold, default 20 us or the corner's leak_hold, as sim/characterize.py's leakage decks; method
  gear, step hold/200): the mean VPWR current over the last 10 % of it, with Q held at ~A; it must have
  settled (within 5 % of the mean over 40-50 %: right after the edges the current decays slowly, 10 ns after
  the last edge it was still 10x the DC figure on the schematic).  Pass: every sample equals the model's, and
  each instance's sleep current is below its settled awake current, and at the sleep `op` every bit's virtual
  ground (--vgndv-node, {b} = bit; extracted: b{b}_VGNDV) floats above VDD/4 (its footer is off: a footer that
  conducts asleep leaves VGNDV at 0 V and the slice's current within a few % of awake, which the current
  comparison alone let pass).
"""
import argparse
import os
import random
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

PER, TR, T0, CL = 4e-9, 50e-12, 2e-9, 2e-15
NB = 8
MODEL = os.path.join(bench.REPO, "models", "slice8.v")
KIT_ALIASES = {"VPB": "VPWR", "VNB": "VGND"}


def pin_map(netlist, subckt, extra=(), sleep_node="vpwr"):
    """Port order of the subckt, each port mapped to a bench node name (by name).  The sleep pin S (optional:
    slice8 has one, an older netlist may not) goes to `sleep_node`, VPWR (awake) unless a bench drives it."""
    ports = bench.subckt_ports(netlist, subckt)
    known = {f"D{i}" for i in range(NB)} | {f"Q{i}" for i in range(NB)} | {"CLK", "PAR", "VPWR", "VGND"} | set(extra)
    out = []
    for p in ports:
        u = KIT_ALIASES.get(p.upper(), p.upper())
        if u == "S" and "S" not in known:
            out.append(sleep_node)
            continue
        if u not in known:
            raise bench.BenchError(f"{netlist}: port {p} of {subckt} has no bench signal")
        out.append(bench.net(u))
    missing = known - {KIT_ALIASES.get(p.upper(), p.upper()) for p in ports} - set(extra)
    if missing:
        raise bench.BenchError(f"{netlist}: {subckt} lacks ports {' '.join(sorted(missing))}")
    return out


DATA_MOVE = 1.2e-9   # D moves this long after an edge (the func bench's stimulus and the sleep bench)


def stimulus(seed, cycles, moves=DATA_MOVE):
    """Per-bit D events [(t, v)] and the edges.  Cycle 0 writes 0 everywhere (the model's initial state).
    D is set 1.2 ns before each edge and moves `moves` after it (run_slice_det.py: --data-moves)."""
    rng = random.Random(seed)
    q = [0] * NB
    ev = [[] for _ in range(NB)]
    edges = [T0 + k * PER for k in range(cycles)]
    for k, e in enumerate(edges):
        if k == 0:
            nxt = [0] * NB
        else:
            order = list(range(NB))
            rng.shuffle(order)
            toggle = set(order[:2]) | {b for b in order[4:] if rng.random() < 0.5}
            nxt = [1 - q[b] if b in toggle else q[b] for b in range(NB)]
        for b in range(NB):
            ev[b].append((e - 1.2e-9, nxt[b]))
            if k + 1 < cycles:
                ev[b].append((e + moves, rng.randint(0, 1)))
        q = nxt
    return edges, ev


def initial_block(acts):
    """Verilog lines of an `initial` block doing `acts` [(time s, statement)] in the order given, then $finish."""
    lines, now = ["initial begin"], 0
    for t, act in acts:
        ps = int(round(t * 1e12))
        if ps > now:
            lines.append(f"  #{ps - now};")
            now = ps
        lines.append(f"  {act}")
    return lines + ["  $finish;", "end"]


def verilog_ref(edges, ev, wd, tag="", double=False):
    """Q[7:0] and PAR from the slice's Verilog model (models/slice8.v; double: models/slice8_det.v, CLK toggling at
    every edge) sampled 1.5 ns before each next edge, where the SPICE run is sampled (files tagged per corner: the
    corners run in parallel threads in one work directory)."""
    name = "slice8_det" if double else "slice8"
    sleep = "" if double else ".S(1'b1), "
    lines = ["`timescale 1ps/1ps", "module tb;", "reg [7:0] D; reg CLK; wire [7:0] Q; wire PAR;",
             f"{name} dut(.D(D), .CLK(CLK), {sleep}.Q(Q), .PAR(PAR));", "initial begin D = 8'b0; CLK = 0; end"]
    acts = []
    for b in range(NB):
        acts += [(t, f"D[{b}] = {v};") for t, v in ev[b]]
    for k, e in enumerate(edges):
        acts += [(e, f"CLK = {(k + 1) % 2};")] if double else [(e, "CLK = 1;"), (e + PER / 2, "CLK = 0;")]
        acts.append((e + PER - 1.5e-9, '$display("%b %b", Q, PAR);'))
    acts.sort(key=lambda x: x[0])
    lines += initial_block(acts) + ["endmodule"]
    model = os.path.join(bench.REPO, "models", f"{name}.v")
    out = bench.icarus("\n".join(lines) + "\n", os.path.join(wd, f"tb_{name}{tag}.v"), model)
    rows = [ln.split() for ln in out.splitlines() if len(ln.split()) == 2]
    if len(rows) != len(edges):
        raise bench.BenchError(f"vvp printed {len(rows)} samples for {len(edges)} edges")
    return [([int(c) for c in reversed(qs)], int(p)) for qs, p in rows]


def head(netlist, corner, title):
    c = bench.CORNERS[corner]
    return [f"* {title}, corner {corner}", bench.lib_line(corner), bench.include_line(netlist), f".temp {c['temp']}"]


def clock_pwl(edges, vdd):
    return bench.pwl([x for e in edges for x in ((e, 1), (e + PER / 2, 0))], vdd, TR, 0)


def func(a, corner, wd):
    t0 = time.monotonic()
    vdd = bench.CORNERS[corner]["vdd"]
    edges, ev = stimulus(a.seed, a.cycles)
    ref = verilog_ref(edges, ev, wd, f"_{corner}")
    order = pin_map(a.netlist, a.subckt)
    L = head(a.netlist, corner, "slice func")
    L += [f"Vvpwr vpwr 0 {vdd}", f"Vclk clk 0 {clock_pwl(edges, vdd)}"]
    L += [f"Vd{b} d{b} 0 {bench.pwl(ev[b], vdd, TR, 0)}" for b in range(NB)]
    L += [f"X1 {' '.join(order)} {a.subckt}"]
    L += [f"Cq{b} q{b} 0 {CL}" for b in range(NB)] + [f"Cpar par 0 {CL}"]
    wr = os.path.join(wd, f"func_{corner}.dat")
    vecs = [f"v(q{b})" for b in range(NB)] + ["v(par)"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=6",
          f"tran 10p {edges[-1] + PER:.5e} 0 40p", f"wrdata {wr} {' '.join(vecs)}", ".endc", ".end"]
    bench.run_ngspice("\n".join(L) + "\n", wd, f"func_{corner}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    errs, toggles, holds = [], 0, 0
    prev = None
    settle = {"Q": 0.0, "PAR": 0.0}
    late = 0
    lv = lambda v: 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None  # noqa: E731
    for k, e in enumerate(edges):
        ts = e + PER - a.sample_before
        # valid-after time (informative): the last moment after the edge at which an output is outside the
        # logic band it holds 0.1 ns before the next edge (catches slow edges and dips alike)
        t_end = e + PER - 0.1e-9
        fin = {}
        for key, vecs in (("Q", [f"v(q{b})" for b in range(NB)]), ("PAR", ["v(par)"])):
            for v in vecs:
                fin[v] = lv(bench.sample(t, col[v], t_end))
                last = _last_outside(t, col[v], lv, fin[v], e, t_end)
                settle[key] = max(settle[key], last - e)
        if [fin[f"v(q{b})"] for b in range(NB)] != ref[k][0] or fin["v(par)"] != ref[k][1]:
            late += 1
        got = []
        for b in range(NB):
            v = bench.sample(t, col[f"v(q{b})"], ts)
            got.append(1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None)
        p = bench.sample(t, col["v(par)"], ts)
        gp = 1 if p > 0.8 * vdd else 0 if p < 0.2 * vdd else None
        want, wp = ref[k]
        if prev is not None:
            toggles += sum(1 for b in range(NB) if want[b] != prev[b])
            holds += sum(1 for b in range(NB) if want[b] == prev[b])
        prev = want
        if got != want or gp != wp:
            errs.append(f"edge {k}: Q7..0 {''.join('x' if g is None else str(g) for g in reversed(got))} PAR {gp}, "
                        f"model {''.join(map(str, reversed(want)))} PAR {wp}")
    ok = not errs
    print(f"func {corner}: {len(edges)} cycles, {toggles} bit captures and {holds} held bit-cycles checked at "
          f"{a.sample_before * 1e9:.1f} ns before each next edge; valid after the edge (worst): Q {settle['Q'] * 1e12:.0f} ps, "
          f"PAR {settle['PAR'] * 1e12:.0f} ps; (informative: {late} mismatching edges at 0.1 ns before the next edge); "
          f"{len(errs)} mismatches; {time.monotonic() - t0:.0f} s: {'PASS' if ok else 'FAIL'}")
    for e in errs[:6]:
        print("  " + e)
    return ok


def _last_outside(t, y, level, final, t_from, t_to):
    """Last sample time in [t_from, t_to] at which level(y) differs from `final` (t_from if never)."""
    last = t_from
    for i in range(len(t)):
        if t[i] < t_from:
            continue
        if t[i] > t_to:
            break
        if level(y[i]) != final:
            last = t[i]
    return last


def window(a, corner, wd):
    """Bit 0's window from its GCLK and the shared CLKDB (ngspice node names: --gclk-node, --clkdb-node;
    the defaults are the schematic's hierarchical x1.xb0.gclk / x1.clkdb)."""
    vdd = bench.CORNERS[corner]["vdd"]
    edges = [T0 + k * PER for k in range(3)]
    order = pin_map(a.netlist, a.subckt)
    L = head(a.netlist, corner, "slice window")
    L += [f"Vvpwr vpwr 0 {vdd}", f"Vclk clk 0 {clock_pwl(edges, vdd)}"]
    # bit 0 toggles every cycle (GCLK pulses), the others hold 0
    L += [f"Vd0 d0 0 {bench.pwl([(e - 1.2e-9, (k + 1) % 2) for k, e in enumerate(edges)], vdd, TR, 0)}"]
    L += [f"Vd{b} d{b} 0 0" for b in range(1, NB)]
    L += [f"X1 {' '.join(order)} {a.subckt}"] + [f"Cq{b} q{b} 0 {CL}" for b in range(NB)] + [f"Cpar par 0 {CL}"]
    wr = os.path.join(wd, f"window_{corner}.dat")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"tran 2p {edges[-1] + PER:.5e} 0 5p", f"wrdata {wr} v(clk) v({a.gclk_node}) v({a.clkdb_node})", ".endc", ".end"]
    bench.run_ngspice("\n".join(L) + "\n", wd, f"window_{corner}")
    names, cols = bench.read_wrdata(wr)
    t, clk, g, cb = cols[0], cols[1], cols[2], cols[3]
    h = vdd / 2
    rows = []
    for e in edges[1:]:
        gr = bench.crossing(t, g, h, e - 0.2e-9, e + 1e-9, True)
        cf = bench.crossing(t, cb, h, e - 0.2e-9, e + 2e-9, False)
        f = e + PER / 2
        gf = bench.crossing(t, g, h, f - 0.2e-9, f + 1.5e-9, False)
        cr = bench.crossing(t, cb, h, f - 0.2e-9, f + 2e-9, True)
        if None in (gr, cf, gf, cr):
            raise bench.BenchError(f"window {corner}: missing edge near {e * 1e9:.1f} ns")
        rows.append(((gr - e) * 1e12, (cf - e) * 1e12, (cf - gr) * 1e12, (gf - f) * 1e12, (cr - f) * 1e12, (cr - gf) * 1e12))
    w = min(r[2] for r in rows)
    fall = min(r[5] for r in rows)
    r = rows[-1]
    print(f"window {corner}: CLK->GCLK rise {r[0]:.0f} ps, CLK->CLKDB fall {r[1]:.0f} ps, window {w:.0f} ps; "
          f"CLK fall->GCLK fall {r[3]:.0f} ps, ->CLKDB rise {r[4]:.0f} ps, separation {fall:.0f} ps")
    return w, fall


def energy_deck(netlist, subckt, corner, wd, tag, kit, double=False):
    """Energy per CLK cycle of two instances on one CLK source, every bit held at 0 ('held') or toggling ('tog': D
    changes 0.75 PER after every edge); 2 warm-up edges, then 4 CLK cycles measured. Single-edge: CLK rises at every
    edge (PER apart, high PER / 2). double=True (slice8_det): CLK toggles at every edge, so a cycle is two edges and
    CLK is high a whole PER. kit: the instances are NB kit flip-flops (D, CLK, Q) instead of the slice."""
    vdd = bench.CORNERS[corner]["vdd"]
    per_cycle = 2 if double else 1
    edges = [T0 + k * PER for k in range(2 + 4 * per_cycle + 1)]
    span = edges[2:2 + 4 * per_cycle]
    rising = span[::per_cycle]
    if double:
        clk = bench.pwl([(e, (k + 1) % 2) for k, e in enumerate(edges)], vdd, TR, 0)
    else:
        clk = clock_pwl(edges, vdd)
    L = head(netlist, corner, f"slice energy {tag}")
    L.append(f"Vclk clk 0 {clk}")
    for inst in ("held", "tog"):
        L.append(f"Vp_{inst} vp_{inst} 0 {vdd}")
        if inst == "held":
            dp = "0"
        else:
            dp = bench.pwl([(e + 0.75 * PER, (k + 1) % 2) for k, e in enumerate(edges[:-1])], vdd, TR, 0)
        L.append(f"Vd_{inst} d_{inst} 0 {dp}")
        if kit:
            for b in range(NB):
                conn = {"D": f"d_{inst}", "CLK": "clk", "Q": f"q{b}_{inst}", "VPWR": f"vp_{inst}", "VGND": "0",
                        "VPB": f"vp_{inst}", "VNB": "0"}
                ports = bench.subckt_ports(netlist, subckt)
                L.append(f"X{inst}{b} {' '.join(conn[p.upper()] for p in ports)} {subckt}")
                L.append(f"Cq{inst}{b} q{b}_{inst} 0 {CL}")
        else:
            order = pin_map(netlist, subckt)
            m = {f"d{b}": f"d_{inst}" for b in range(NB)}
            m.update({f"q{b}": f"q{b}_{inst}" for b in range(NB)})
            m.update({"vpwr": f"vp_{inst}", "par": f"par_{inst}", "clk": "clk"})
            L.append(f"X{inst} {' '.join(m.get(x, x) for x in order)} {subckt}")
            L += [f"Cq{inst}{b} q{b}_{inst} 0 {CL}" for b in range(NB)] + [f"Cpar{inst} par_{inst} 0 {CL}"]
    wr = os.path.join(wd, f"energy_{tag}_{corner}.dat")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 2p {edges[-1]:.5e} 0 10p", f"wrdata {wr} vclk#branch vp_held#branch vp_tog#branch v(q0_tog)", ".endc", ".end"]
    bench.run_ngspice("\n".join(L) + "\n", wd, f"energy_{tag}_{corner}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    a, b = span[0] - TR, edges[2 + 4 * per_cycle] - TR
    e_held = -integ(t, col["vp_held#branch"], a, b) * vdd / 4
    e_tog = -integ(t, col["vp_tog#branch"], a, b) * vdd / 4
    # two instances (held and toggling) share the CLK source: C per bit over 16 bits, from the charge while CLK is high
    qs = [-integ(t, col["vclk#branch"], e - TR, e + PER / 2 * per_cycle - TR) for e in rising]
    c_bit = sum(qs) / len(qs) / vdd / (2 * NB)
    # D set 0.75 PER after edge k - 1 is k % 2: Q follows it after edge k
    qv = [bench.sample(t, col["v(q0_tog)"], e + PER / 2) for e in span]
    want = [k % 2 for k in range(2, 2 + len(span))]
    okq = all(abs(v - w * vdd) < 0.2 * vdd for v, w in zip(qv, want))
    return {"c_bit_fF": c_bit * 1e15, "e_held_fJ": e_held * 1e15, "e_tog_fJ": e_tog * 1e15, "q_ok": okq}


SLEEP_PATTERNS = (0x5A, 0xA5)
T_WAKE = 1e-9


def sleep_times(wake_delay):
    edges = [T_WAKE + wake_delay + k * PER for k in range(3)]
    return edges, edges[-1] + PER


def sleep_ref(edges, samples, wd, tag):
    """models/slice8.v on the sleep bench's events for both patterns: Q[7:0] and PAR asleep (at 0.5 ns) and at
    `samples`, per pattern [(Q bits 0..7 as '0'/'1'/'x', PAR)]."""
    lines = ["`timescale 1ps/1ps", "module tb;", "reg [7:0] DA, DB; reg CLK, S; wire [7:0] QA, QB; wire PA, PB;",
             "slice8 ua(.D(DA), .CLK(CLK), .S(S), .Q(QA), .PAR(PA));",
             "slice8 ub(.D(DB), .CLK(CLK), .S(S), .Q(QB), .PAR(PB));",
             f"initial begin S = 0; CLK = 0; DA = 8'h{SLEEP_PATTERNS[0]:02x}; DB = 8'h{SLEEP_PATTERNS[1]:02x}; end"]
    acts = [(0.5e-9, 2, '$display("%b %b %b %b", QA, PA, QB, PB);'), (T_WAKE, 1, "S = 1;")]
    for e in edges:
        acts += [(e, 1, "CLK = 1;"), (e + PER / 2, 1, "CLK = 0;")]
    acts.append((edges[0] + DATA_MOVE, 0, "DA = ~DA; DB = ~DB;"))
    acts += [(t, 2, '$display("%b %b %b %b", QA, PA, QB, PB);') for t in samples]
    acts.sort(key=lambda x: (x[0], x[1]))
    lines += initial_block([(t, act) for t, _, act in acts]) + ["endmodule"]
    stdout = bench.icarus("\n".join(lines) + "\n", os.path.join(wd, f"tb_sleep{tag}.v"), MODEL)
    out = [ln.split() for ln in stdout.splitlines() if len(ln.split()) == 4]
    if len(out) != len(samples) + 1:
        raise bench.BenchError(f"vvp printed {len(out)} samples for {len(samples) + 1}")
    return [[(list(reversed(o[2 * i])), o[2 * i + 1]) for i in range(2)] for o in out]


def sleep(a, corner, wd):
    """One deck: sleep leakage by `op`, wake-up, three edges, awake leakage at the end (see the module doc)."""
    t0 = time.monotonic()
    vdd = bench.CORNERS[corner]["vdd"]
    edges, tstop = sleep_times(a.wake_delay)
    samples = [e + PER - a.sample_before for e in edges]
    ref = sleep_ref(edges, samples, wd, f"_{corner}")
    if any(q != ["x"] * NB or p != "x" for q, p in ref[0]):
        raise bench.BenchError(f"models/slice8.v does not show Q = x asleep: {ref[0]}")
    order = pin_map(a.netlist, a.subckt, sleep_node="s")
    if "s" not in order:
        raise bench.BenchError(f"{a.netlist}: {a.subckt} has no sleep pin S")
    L = head(a.netlist, corner, "slice sleep")
    L += [f"Vclk clk 0 {clock_pwl(edges, vdd)}", f"Vs s 0 {bench.pwl([(T_WAKE, 1)], vdd, TR, 0)}"]
    flip = edges[0] + DATA_MOVE
    wr = os.path.join(wd, f"sleep_{corner}.dat")
    vecs = []
    for i, pat in enumerate(SLEEP_PATTERNS):
        L.append(f"Vp{i} vp{i} 0 {vdd}")
        for b in range(NB):
            v = (pat >> b) & 1
            L.append(f"Vd{i}_{b} d{i}_{b} 0 {bench.pwl([(flip, 1 - v)], vdd, TR, v)}")
        m = {f"d{b}": f"d{i}_{b}" for b in range(NB)}
        m.update({f"q{b}": f"q{i}_{b}" for b in range(NB)})
        m.update({"vpwr": f"vp{i}", "par": f"par{i}"})
        L.append(f"X{i} {' '.join(m.get(x, x) for x in order)} {a.subckt}")
        L += [f"Cq{i}_{b} q{i}_{b} 0 {CL}" for b in range(NB)] + [f"Cpar{i} par{i} 0 {CL}"]
        vecs += [f"v(q{i}_{b})" for b in range(NB)] + [f"v(par{i})"]
    hold = max(a.hold, float(bench.CORNERS[corner].get("leak_hold", 0.0)))
    wr2 = os.path.join(wd, f"sleep_hold_{corner}.dat")
    L += [".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          "op", "print i(vp0) i(vp1) " + " ".join(f"v(x{i}.{a.vgndv_node.format(b=b)})" for i in range(2) for b in range(NB)),
          "echo SLEEPOP_END",
          f"tran 10p {tstop:.5e} 0 40p", f"wrdata {wr} {' '.join(vecs)}",
          f"tran 10p {hold:.5e} 0 {hold / 200:.5e}", f"wrdata {wr2} i(vp0) i(vp1) {' '.join(vecs)}", ".endc", ".end"]
    out, log = bench.run_ngspice("\n".join(L) + "\n", wd, f"sleep_{corner}")
    num = r"([-+0-9.eE]+)"
    head_ = out.split("SLEEPOP_END", 1)[0]
    asleep = {int(k): -float(v) for k, v in re.findall(rf"^i\(vp(\d)\)\s*=\s*{num}", head_, re.M | re.I)}
    vg = {(int(i), m.group(2)): float(v) for m in re.finditer(rf"^v\(x(\d)\.([^)]+)\)\s*=\s*{num}", head_, re.M | re.I)
          for i, v in [(m.group(1), m.group(3))]}
    if len(asleep) != 2 or len(vg) != 2 * NB:
        raise bench.BenchError(f"sleep {corner}: sleep currents or the {2 * NB} VGNDV nodes missing, see {log}")
    n2, c2 = bench.read_wrdata(wr2)
    h = dict(zip(n2, c2))
    th = h["time"]
    awake = {}
    for i in range(2):
        y = h[f"i(vp{i})"]
        awake[(i, 0)] = -integ(th, y, 0.4 * hold, 0.5 * hold) / (0.1 * hold)
        awake[(i, 1)] = -integ(th, y, 0.9 * hold, hold) / (0.1 * hold)
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    lv = lambda v: "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x"  # noqa: E731
    errs, leak = [], []
    for i, pat in enumerate(SLEEP_PATTERNS):
        for k, ts in enumerate(samples):
            got = ([lv(bench.sample(t, col[f"v(q{i}_{b})"], ts)) for b in range(NB)], lv(bench.sample(t, col[f"v(par{i})"], ts)))
            want = ref[k + 1][i]
            if got != want:
                errs.append(f"A={pat:#04x} edge {k}: Q7..0 {''.join(reversed(got[0]))} PAR {got[1]}, "
                            f"model {''.join(reversed(want[0]))} PAR {want[1]}")
        w0, aw = awake[(i, 0)], awake[(i, 1)]
        steady = abs(w0 - aw) <= 0.05 * abs(aw)
        held = [lv(h[f"v(q{i}_{b})"][-1]) for b in range(NB)]
        if held != ref[-1][i][0]:
            errs.append(f"A={pat:#04x}: Q7..0 {''.join(reversed(held))} at the end of the {hold * 1e6:.0f} us hold, "
                        f"model {''.join(reversed(ref[-1][i][0]))}")
        vmin = min(v for (j, _), v in vg.items() if j == i)
        if vmin <= vdd / 4:
            errs.append(f"A={pat:#04x}: asleep, a bit's virtual ground sits at {vmin:.3f} V (<= VDD/4): its footer conducts")
        leak.append((pat, asleep[i], aw, steady, asleep[i] < aw, vmin))
    ok = not errs and all(l[3] and l[4] for l in leak)
    print(f"sleep {corner}: " + "; ".join(
        f"A={p:#04x} asleep {s * 1e9:.3f} nA, awake {w * 1e9:.3f} nA (ratio {w / s if s > 0 else float('inf'):.1f}"
        f"{'' if st else ', awake current not settled'}; VGNDV asleep >= {vm:.2f} V)" for p, s, w, st, _, vm in leak)
          + f" [awake: Q held {hold * 1e6:.0f} us]"
          + f"; first edge {a.wake_delay * 1e9:.1f} ns after S rises, 3 edges (capture A, toggle all, hold all) "
          f"checked {a.sample_before * 1e9:.1f} ns before each next edge: {len(errs)} mismatches; "
          f"{time.monotonic() - t0:.0f} s: {'PASS' if ok else 'FAIL'}")
    for e in errs[:6]:
        print("  " + e)
    return ok


def integ(t, y, a, b):
    s = 0.0
    for i in range(1, len(t)):
        if t[i] <= a or t[i - 1] >= b:
            continue
        x0, x1 = max(t[i - 1], a), min(t[i], b)
        s += (bench.sample(t, y, x0) + bench.sample(t, y, x1)) / 2 * (x1 - x0)
    return s


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mode", choices=("func", "window", "energy", "sleep"))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--corner", default="tt,ss")
    ap.add_argument("--cycles", type=int, default=40)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--sample-before", type=float, default=1.5e-9, help="func: sample Q and PAR this long (s) before each next edge")
    ap.add_argument("--gclk-node", default="x1.xb0.gclk", help="window: bit 0's GCLK node")
    ap.add_argument("--clkdb-node", default="x1.clkdb", help="window: the shared CLKDB node")
    ap.add_argument("--wake-delay", type=float, default=2.0, help="sleep: ns from S rising to the first CLK edge")
    ap.add_argument("--vgndv-node", default="xb{b}.vgndv", help="sleep: bit {b}'s virtual ground inside the instance")
    ap.add_argument("--hold", type=float, default=20e-6, help="sleep: s of the awake leakage hold (at least the corner's leak_hold)")
    ap.add_argument("--kit", help="netlist holding sky130_fd_sc_hd__dfxtp_1 (energy mode)")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    bench.require_kit()
    a.wake_delay *= 1e-9
    corners = [c for c in a.corner.split(",") if c]
    wd = os.path.abspath(a.workdir) if a.workdir else bench.tmpdir("slice_")
    os.makedirs(wd, exist_ok=True)
    try:
        if a.mode in ("func", "sleep"):
            run = func if a.mode == "func" else sleep
            with ThreadPoolExecutor(len(corners)) as ex:
                res = list(ex.map(lambda c: run(a, c, wd), corners))
            ok = all(res)
        elif a.mode == "window":
            ok = True
            for c in corners:
                w, sep = window(a, c, wd)
                ok = ok and w > 0 and sep > 0
        else:
            jobs = [(a.netlist, a.subckt, c, "slice", False) for c in corners]
            if a.kit:
                jobs += [(a.kit, "sky130_fd_sc_hd__dfxtp_1", c, "dfxtp_1", True) for c in corners]
            with ThreadPoolExecutor(min(3, len(jobs))) as ex:
                res = list(ex.map(lambda j: (j, energy_deck(j[0], j[1], j[2], wd, j[3], j[4])), jobs))
            ok = True
            for j, r in res:
                print(f"energy {j[3]} {j[2]}: C(CLK) per bit {r['c_bit_fF']:.2f} fF; per cycle (8 bits) held "
                      f"{r['e_held_fJ']:.1f} fJ, toggling {r['e_tog_fJ']:.1f} fJ; Q follows D: {r['q_ok']}")
                ok = ok and r["q_ok"]
    except bench.BenchError as e:
        print(f"ERROR: {e}")
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
