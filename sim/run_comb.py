#!/usr/bin/env python3
"""Exhaustive truth-table check of a combinational cell netlist against its Verilog model, ngspice vs Icarus.

usage: sim/run_comb.py NETLIST SUBCKT --model FILE.v [--module M] [--corner tt,ss] [--step 2.0]
                       [--cload 2] [--ports 'PORT=SIGNAL,...'] [--workdir DIR] [--max-inputs 10]

* The model's `input`/`output` declarations (scalar ports) define the bench signals.  Cell ports are
  connected BY NAME (case-insensitive) from NETLIST's `.subckt SUBCKT ...` line, so Magic's port order
  and its extra VPB/VNB ports work: VPB->VPWR, VNB->VGND (also VDD, VSS).  --ports maps a cell port to a
  bench signal explicitly (PORT=SIGNAL; SIGNAL is a model pin, VPWR or VGND).  A cell port with no
  signal, or a model pin with no cell port, is an error.
* ALL 2^n input combinations are applied in one transient per corner (binary counting order, input 0 of
  the model = least significant bit, then back to combination 0; for up to 4 inputs followed by a walk
  over every single-input toggle from every combination, both directions), one step of --step ns each, 50 ps
  (0-100 %) input ramps, --cload fF on every output.  One ngspice process per corner (models load once),
  corners in parallel.  Corners: tt = 1.80 V 25 C, ss = 1.60 V 100 C (sim/bench.py).
* Each output is sampled 50 ps before the end of each step.  PASS needs every sample to equal the
  model's value AND to be full swing: above 0.9 VDD for a 1, below 0.1 VDD for a 0.
* Information: worst and best 50 %-50 % delay (inputs switch together at the step boundary) per output
  edge direction (from single-input toggles when there are any), and the supply energy per input-bit transition (whole run / number of input toggles).
Prints `PASS <corner>` / `FAIL <corner>: ...` lines; exit 0 only if every corner passes, 1 on a
mismatch, 2 on a bench error.
"""
import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

TR = 50e-12
T0 = 0.5e-9            # first step starts here (after the operating point settles)
SAMPLE_BEFORE = 50e-12
SUPPLIES = ("VPWR", "VGND")


def model_pins(path, module):
    """(inputs, outputs) of `module` in the Verilog file, in declaration order (scalar ports only)."""
    try:
        text = open(path).read()
    except OSError as e:
        raise bench.BenchError(f"cannot read {path}: {e}")
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    m = re.search(r"\bmodule\s+" + re.escape(module) + r"\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise bench.BenchError(f"no module {module} in {path}")
    body = m.group(1)
    ins, outs = [], []
    for kind, decl in re.findall(r"\b(input|output)\b([^;)]*)[;)]", body):
        if "[" in decl:
            raise bench.BenchError(f"{module}: vector port declaration '{kind}{decl}' (scalar ports only)")
        names = [re.sub(r"^(wire|reg|logic)\s+", "", n.strip()) for n in decl.split(",")]
        (ins if kind == "input" else outs).extend(n for n in names if n)
    if not ins or not outs:
        raise bench.BenchError(f"{module}: found inputs {ins} outputs {outs}")
    return ins, outs


def connect(ports, ins, outs, overrides):
    """Bench signal (model pin name or VPWR/VGND) for every cell port, matched by name."""
    known = {s.upper(): s for s in (*ins, *outs, *SUPPLIES)}
    ov = {}
    for item in (x.strip() for x in overrides.split(",") if x.strip()):
        if "=" not in item:
            raise bench.BenchError(f"--ports item '{item}' is not PORT=SIGNAL")
        p, s = (x.strip() for x in item.split("=", 1))
        if p.lower() not in [q.lower() for q in ports]:
            raise bench.BenchError(f"--ports names '{p}', not a port of the cell ({' '.join(ports)})")
        s = bench.ALIASES.get(s.upper(), s.upper())
        if s not in known:
            raise bench.BenchError(f"--ports {p}={s}: unknown signal (have {', '.join(known.values())})")
        ov[p.lower()] = known[s]
    conn = []
    for p in ports:
        s = ov.get(p.lower())
        if s is None:
            u = bench.ALIASES.get(p.upper(), p.upper())
            if u not in known:
                raise bench.BenchError(f"cell port '{p}' matches no model pin or supply "
                                       f"({', '.join(known.values())}); map it with --ports {p}=SIGNAL")
            s = known[u]
        conn.append(s)
    for s in (*ins, *outs, *SUPPLIES):
        if s not in conn:
            raise bench.BenchError(f"model pin/supply {s} is connected to no port of the cell ({' '.join(ports)})")
    for s in outs:
        if conn.count(s) > 1:
            raise bench.BenchError(f"output {s} is connected to more than one cell port")
    return conn


def node(sig, ins):
    if sig == "VGND":
        return "0"
    if sig == "VPWR":
        return "vpwr"
    return ("in_" if sig in ins else "out_") + sig.lower()


def euler(n):
    """Closed walk from 0 over every directed edge of the n-cube: each single-input toggle, in both
    directions, from every combination (n * 2^n steps, Hierholzer)."""
    unused = {v: [v ^ (1 << i) for i in range(n)] for v in range(1 << n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def sequence(n, euler_max=4):
    """Combination index per step: 0, 1, ..., 2^n - 1 (several inputs switch together), back to 0, then
    for n <= euler_max a walk over every single-input toggle from every combination (delay coverage)."""
    seq = list(range(1 << n)) + [0]
    if n <= euler_max:
        seq += euler(n)[1:]
    return seq


def verilog_table(model, module, ins, outs, wd):
    """{combination: (output bits...)} from the model under Icarus."""
    for exe in ("iverilog", "vvp"):
        if not shutil.which(exe):
            raise bench.BenchError(f"{exe} not on PATH")
    n = len(ins)
    lines = ["`timescale 1ps/1ps", "module tb;"]
    lines.append("  reg " + ", ".join(f"{s} = 1'b0" for s in ins) + ";")
    lines.append("  wire " + ", ".join(outs) + ";")
    lines.append(f"  {module} dut(" + ", ".join(f".{s}({s})" for s in (*ins, *outs)) + ");")
    lines.append("  integer k;")
    lines.append("  initial begin")
    lines.append(f"    for (k = 0; k < {1 << n}; k = k + 1) begin")
    for i, s in enumerate(ins):
        lines.append(f"      {s} = k[{i}];")
    lines.append("      #10;")
    lines.append('      $display("T %0d' + " %b" * len(outs) + '", k, ' + ", ".join(outs) + ");")
    lines.append("    end")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    stdout = bench.icarus("\n".join(lines) + "\n", os.path.join(wd, "tb_comb.v"), model)
    table = {}
    for ln in stdout.splitlines():
        p = ln.split()
        if len(p) == 2 + len(outs) and p[0] == "T":
            table[int(p[1])] = tuple(p[2:])
    if sorted(table) != list(range(1 << n)):
        raise bench.BenchError(f"Verilog run gave {len(table)} rows, expected {1 << n}:\n{stdout[-400:]}")
    for k, row in table.items():
        if any(b not in "01" for b in row):
            raise bench.BenchError(f"model output is not 0/1 for combination {k}: {row}")
    return table


def build_deck(a, conn, ins, outs, corner, step, wr):
    c = bench.CORNERS[corner]
    vdd = c["vdd"]
    seq = sequence(len(ins))
    tstop = T0 + len(seq) * step
    lines = [f"* run_comb: {a.subckt} from {a.netlist}, corner {corner} ({vdd} V, {c['temp']} C)",
             bench.lib_line(corner), bench.include_line(a.netlist), f".temp {c['temp']}",
             f"Vvpwr vpwr 0 {vdd}"]
    for i, s in enumerate(ins):
        ev = [(T0 + k * step, (comb >> i) & 1) for k, comb in enumerate(seq)]
        lines.append(f"V{node(s, ins)} {node(s, ins)} 0 {bench.pwl(ev, vdd, TR)}")
    lines.append(f"Xdut {' '.join(node(s, ins) for s in conn)} {a.subckt}")
    for s in outs:
        lines.append(f"C{node(s, ins)} {node(s, ins)} 0 {a.cload}f")
    vecs = " ".join(f"v({node(s, ins)})" for s in outs)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran 5p {tstop:.4e} 0 {a.maxstep}p", f"wrdata {wr} {vecs} i(vvpwr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(a, conn, ins, outs, table, corner, wd):
    t_start = time.monotonic()
    vdd = bench.CORNERS[corner]["vdd"]
    step = a.step
    wr = os.path.join(wd, f"comb_{corner}.dat")
    bench.run_ngspice(build_deck(a, conn, ins, outs, corner, step, wr), wd, f"comb_{corner}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    seq = sequence(len(ins))
    bad, worst_swing = [], {}
    delays = {(s, d): [] for s in outs for d in ("rise", "fall")}
    for j, s in enumerate(outs):
        y = col[f"v({node(s, ins)})"]
        margin = []
        for k, comb in enumerate(seq):
            ts = T0 + (k + 1) * step - SAMPLE_BEFORE
            v = bench.sample(t, y, ts)
            want = table[comb][j]
            ok = v > 0.9 * vdd if want == "1" else v < 0.1 * vdd
            margin.append((v - 0.9 * vdd) if want == "1" else (0.1 * vdd - v))
            if not ok:
                bad.append(f"{s} at combination {comb:0{len(ins)}b} ({'/'.join(ins[::-1])}, step {k}): "
                           f"{v:.3f} V, model {want}")
            if k > 0 and table[seq[k - 1]][j] != want:
                tb = T0 + k * step
                tc = bench.crossing(t, y, vdd / 2, tb, tb + step, rising=(want == "1"))
                if tc is not None:
                    single = bin(comb ^ seq[k - 1]).count("1") == 1
                    delays[(s, "rise" if want == "1" else "fall")].append((tc - tb, single))
        worst_swing[s] = min(margin)
    # energy from the supply over the whole run, per input-bit transition
    ivdd = col[next(k for k in col if k.startswith("i(vvpwr") or k == "vvpwr#branch")]
    e = sum(-(ivdd[i] + ivdd[i - 1]) / 2 * vdd * (t[i] - t[i - 1]) for i in range(1, len(t)))
    toggles = sum(bin(seq[k] ^ seq[k - 1]).count("1") for k in range(1, len(seq)))
    info = []
    for (s, d), v in delays.items():
        one = [x for x, single in v if single]
        v = one or [x for x, _ in v]
        if v:
            info.append(f"{s} {d} {min(v) * 1e12:.0f}-{max(v) * 1e12:.0f} ps"
                        f"{' (single-input toggles)' if one else ''}")
    info.append(f"E {e / toggles * 1e15:.2f} fJ per input toggle ({toggles} toggles)")
    info.append("full-swing margin " + ", ".join(f"{s} {m * 1e3:.0f} mV" for s, m in worst_swing.items()))
    return corner, bad, info, delays, time.monotonic() - t_start


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("subckt")
    ap.add_argument("--model", required=True)
    ap.add_argument("--module", help="default: SUBCKT")
    ap.add_argument("--corner", default="tt,ss")
    ap.add_argument("--step", type=float, default=2.0, help="ns per input combination")
    ap.add_argument("--cload", type=float, default=2.0, help="fF on every output")
    ap.add_argument("--ports", default="")
    ap.add_argument("--max-inputs", type=int, default=10)
    ap.add_argument("--maxstep", type=float, default=10.0, help="ngspice maximum time step, ps")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    bench.require_kit()
    a.step *= 1e-9
    a.module = a.module or a.subckt
    corners = [c.strip() for c in a.corner.split(",") if c.strip()]
    try:
        for c in corners:
            if c not in bench.CORNERS:
                raise bench.BenchError(f"unknown corner {c} (have {', '.join(bench.CORNERS)})")
        ins, outs = model_pins(a.model, a.module)
        if len(ins) > a.max_inputs:
            raise bench.BenchError(f"{len(ins)} inputs: {1 << len(ins)} combinations exceeds --max-inputs")
        ports = bench.subckt_ports(a.netlist, a.subckt)
        conn = connect(ports, ins, outs, a.ports)
        wd = os.path.abspath(a.workdir or bench.tmpdir(f"comb_{a.subckt}_"))
        os.makedirs(wd, exist_ok=True)
        table = verilog_table(a.model, a.module, ins, outs, wd)
        print(f"{a.subckt}: ports {' '.join(f'{p}={s}' for p, s in zip(ports, conn))}; "
              f"{1 << len(ins)} combinations, step {a.step * 1e9:g} ns, {a.cload:g} fF; work dir {wd}", flush=True)
        with ThreadPoolExecutor(min(len(corners), bench.parallel_jobs())) as ex:
            res = list(ex.map(lambda c: run_corner(a, conn, ins, outs, table, c, wd), corners))
    except bench.BenchError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        print("FAIL (bench error)")
        return 2
    ok = True
    for corner, bad, info, _, dt in res:
        cfg = bench.CORNERS[corner]
        if bad:
            ok = False
            print(f"FAIL {corner} ({cfg['vdd']:.2f} V, {cfg['temp']:g} C): {len(bad)} bad samples; first: "
                  f"{bad[0]} [{dt:.1f} s]")
        else:
            print(f"PASS {corner} ({cfg['vdd']:.2f} V, {cfg['temp']:g} C): all {1 << len(ins)} combinations "
                  f"match, full swing; {'; '.join(info)} [{dt:.1f} s]")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
