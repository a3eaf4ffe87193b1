#!/usr/bin/env python3
"""Benches of the 8-bit register slice (issue 7), on the hand-written schematic or the extracted layout.

usage: sim/run_slice.py func   --netlist FILE --subckt NAME [--corner tt,ss] [--cycles 40] [--seed 7]
       sim/run_slice.py window --netlist FILE --subckt NAME [--corner tt,ss]
       sim/run_slice.py energy --netlist FILE --subckt NAME [--corner tt,ss] [--kit NETLIST]

Pins are connected BY NAME: D0..D7, Q0..Q7, CLK, PAR, VPWR, VGND (VPB/VNB -> VPWR/VGND); any other port is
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
"""
import argparse
import os
import random
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

PER, TR, T0, CL = 4e-9, 50e-12, 2e-9, 2e-15
NB = 8
MODEL = os.path.join(bench.REPO, "models", "slice8.v")
KIT_ALIASES = {"VPB": "VPWR", "VNB": "VGND"}


def pin_map(netlist, subckt, extra=()):
    """Port order of the subckt, each port mapped to a bench node name (by name)."""
    ports = bench.subckt_ports(netlist, subckt)
    known = {f"D{i}" for i in range(NB)} | {f"Q{i}" for i in range(NB)} | {"CLK", "PAR", "VPWR", "VGND"} | set(extra)
    out = []
    for p in ports:
        u = KIT_ALIASES.get(p.upper(), p.upper())
        if u not in known:
            raise bench.BenchError(f"{netlist}: port {p} of {subckt} has no bench signal")
        out.append(bench.net(u))
    missing = known - {KIT_ALIASES.get(p.upper(), p.upper()) for p in ports} - set(extra)
    if missing:
        raise bench.BenchError(f"{netlist}: {subckt} lacks ports {' '.join(sorted(missing))}")
    return out


def stimulus(seed, cycles):
    """Per-bit D events [(t, v)] and the edges.  Cycle 0 writes 0 everywhere (the model's initial state)."""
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
                ev[b].append((e + 1.2e-9, rng.randint(0, 1)))
        q = nxt
    return edges, ev


def verilog_ref(edges, ev, wd, tag=""):
    """Q[7:0] and PAR from models/slice8.v sampled where the SPICE run is sampled (files tagged per corner:
    the corners run in parallel threads in one work directory)."""
    for exe in ("iverilog", "vvp"):
        if not subprocess.run(["which", exe], capture_output=True).returncode == 0:
            raise bench.BenchError(f"{exe} not on PATH")
    lines = ["`timescale 1ps/1ps", "module tb;", "reg [7:0] D; reg CLK; wire [7:0] Q; wire PAR;",
             "slice8 dut(.D(D), .CLK(CLK), .Q(Q), .PAR(PAR));", "initial begin D = 8'b0; CLK = 0; end"]
    acts = []
    for b in range(NB):
        acts += [(t, f"D[{b}] = {v};") for t, v in ev[b]]
    for e in edges:
        acts += [(e, "CLK = 1;"), (e + PER / 2, "CLK = 0;"), (e + PER - 1.5e-9, '$display("%b %b", Q, PAR);')]
    acts.sort(key=lambda x: x[0])
    lines.append("initial begin")
    now = 0
    for t, a in acts:
        ps = int(round(t * 1e12))
        if ps > now:
            lines.append(f"  #{ps - now};")
            now = ps
        lines.append(f"  {a}")
    lines += ["  $finish;", "end", "endmodule"]
    tb = os.path.join(wd, f"tb_slice8{tag}.v")
    with open(tb, "w") as f:
        f.write("\n".join(lines) + "\n")
    exe = os.path.join(wd, f"tb_slice8{tag}.vvp")
    r = subprocess.run(["iverilog", "-g2005", "-o", exe, tb, MODEL], capture_output=True, text=True)
    if r.returncode:
        raise bench.BenchError(f"iverilog failed:\n{r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    out = [ln.split() for ln in r.stdout.splitlines() if len(ln.split()) == 2]
    if len(out) != len(edges):
        raise bench.BenchError(f"vvp printed {len(out)} samples for {len(edges)} edges")
    return [([int(c) for c in reversed(qs)], int(p)) for qs, p in out]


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
    bench.run_ngspice("\n".join(L) + "\n", wd, f"func_{corner}", timeout=3600)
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


def energy_deck(netlist, subckt, corner, wd, tag, kit):
    vdd = bench.CORNERS[corner]["vdd"]
    n = 2 + 4 + 1
    edges = [T0 + k * PER for k in range(n)]
    L = head(netlist, corner, f"slice energy {tag}")
    L.append(f"Vclk clk 0 {clock_pwl(edges, vdd)}")
    insts = ("held", "tog")
    for inst in insts:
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
    bench.run_ngspice("\n".join(L) + "\n", wd, f"energy_{tag}_{corner}", timeout=3600)
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    a, b = edges[2] - TR, edges[6] - TR
    e_held = -integ(t, col["vp_held#branch"], a, b) * vdd / 4
    e_tog = -integ(t, col["vp_tog#branch"], a, b) * vdd / 4
    # two instances (held and toggling) share the CLK source: C per bit over 16 bits
    qs = [-integ(t, col["vclk#branch"], e - TR, e + PER / 2 - TR) for e in edges[2:6]]
    c_bit = sum(qs) / len(qs) / vdd / (2 * NB)
    qv = [bench.sample(t, col["v(q0_tog)"], e + PER / 2) for e in edges[2:6]]
    want = [(k + 1) % 2 for k in range(1, 5)]
    okq = all(abs(v - w * vdd) < 0.2 * vdd for v, w in zip(qv, want))
    return {"c_bit_fF": c_bit * 1e15, "e_held_fJ": e_held * 1e15, "e_tog_fJ": e_tog * 1e15, "q_ok": okq}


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
    ap.add_argument("mode", choices=("func", "window", "energy"))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--corner", default="tt,ss")
    ap.add_argument("--cycles", type=int, default=40)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--sample-before", type=float, default=1.5e-9, help="func: sample Q and PAR this long (s) before each next edge")
    ap.add_argument("--gclk-node", default="x1.xb0.gclk", help="window: bit 0's GCLK node")
    ap.add_argument("--clkdb-node", default="x1.clkdb", help="window: the shared CLKDB node")
    ap.add_argument("--kit", help="netlist holding sky130_fd_sc_hd__dfxtp_1 (energy mode)")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    corners = [c for c in a.corner.split(",") if c]
    wd = os.path.abspath(a.workdir) if a.workdir else bench.tmpdir("slice_")
    os.makedirs(wd, exist_ok=True)
    try:
        if a.mode == "func":
            with ThreadPoolExecutor(len(corners)) as ex:
                res = list(ex.map(lambda c: func(a, c, wd), corners))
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
