#!/usr/bin/env python3
"""Sleep bench for MTCMOS flops (pin S: 1 = active, 0 = sleep): leakage in sleep against active leakage, and Q
on the first clock edges after a wake-up from a long sleep, ngspice against the Verilog model under Icarus.

usage: sim/sleep.py NETLIST SUBCKT [NETLIST SUBCKT ...] [--corner tt,ss] [--model models/mt_cpsff.v]
                    [--module mt_cpsff] [--wake-delay 2.0] [--workdir DIR]

Cells are connected by port name (D CLK S Q QB VPWR VGND; VPB/VNB aliases as in run_func.py).  One ngspice
process per corner (the model library loads once) holds 10 instances of every cell, each on its own VPWR source.
  * Sleep leakage: `op` at t = 0, where the two "long" instances are asleep (S = 0, CLK low, D = 0 / D = 1): the
    DC equilibrium, i.e. after an arbitrarily long sleep (the latch state does not survive it, so the op is
    unique).  Active leakage: 4 instances with S = VDD, CLK = 0, state Q = 0 / 1 forced by .ic (an op alone
    ignores a .nodeset here and lands in one state), D = 0 / 1: the mean of the VPWR current over the last 4 ns of
    the transient below (the cells are static by then).  Pass: the largest sleep current of a cell is below
    the smallest active current of that cell (both ranges printed, nA).
  * Wake: "long" instances start from the sleep equilibrium; 4 "short" instances start awake with Q = 0 / 1 and
    sleep from 0.2 ns.  All wake up together: S rises at 1 ns (50 ps ramp); CLK (low until then) clocks
    rising edges at 1 ns + WAKE_DELAY, +4 ns, +8 ns.  D = d0 from the start, 1 - d0 after the first edge
    (set while CLK is low), d0 again after the second.  Q and QB are sampled 0.1 ns before the 2nd and 3rd edges
    and at the end (levels as in run_func.py: 1 above 0.8 VDD, 0 below 0.2 VDD, else x).  The same stimulus
    runs through the Verilog model (which must show Q = x while asleep, sampled at 0.5 ns).  Pass: every
    sample equals the model's.  The virtual-rail recovery (VGNDV below 0.1 VDD, or VPWRV above 0.9 VDD, after
    S crosses VDD/2) is printed for information when the cell has such a net.
Corners as in run_func.py (ss = 1.60 V, 100 C).  Exit 0 only if every check passes.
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
T_WAKE = 1e-9
PER = 4e-9
SIGS = ("D", "CLK", "S", "Q", "QB", "VPWR", "VGND")
# wake instances: (kind, pre-sleep Q, first D); "long" starts from the sleep equilibrium (state irrelevant),
# "short" is awake with Q = q0 at t = 0 and sleeps from 0.2 ns to the wake-up at 1 ns
WAKE = [("long", None, 0), ("long", None, 1)] + [("short", q0, d0) for q0 in (0, 1) for d0 in (0, 1)]
ACTIVE = [(q, d) for q in (0, 1) for d in (0, 1)]   # active-leakage instances: state Q = q, D = d, CLK low
T_SHORT = 0.2e-9
AVG = 4e-9                                         # active leakage = mean supply current over the last 4 ns


def times(wake_delay):
    e = [T_WAKE + wake_delay + k * PER for k in range(3)]
    samples = [e[1] - 0.1e-9, e[2] - 0.1e-9, e[2] + PER - 0.1e-9]
    d_moves = [e[0] + PER / 2 + 0.3e-9, e[1] + PER / 2 + 0.3e-9]
    return e, samples, d_moves


def wkey(ci, kind, q0, d0):
    return f"c{ci}{kind[0]}{'' if q0 is None else q0}d{d0}"


def deck(cells, corner, wake_delay, wr):
    c = bench.CORNERS[corner]
    vdd = c["vdd"]
    e, samples, dm = times(wake_delay)
    tstop = max(samples[-1] + 0.15e-9, 2 * AVG)
    clk = ["0 0"]
    for t in e:
        clk += [f"{t - TR / 2:.5e} 0", f"{t + TR / 2:.5e} {vdd}", f"{t + PER / 2 - TR / 2:.5e} {vdd}",
                f"{t + PER / 2 + TR / 2:.5e} 0"]
    L = [f"* sleep bench, corner {corner}", bench.lib_line(corner)]
    for p in sorted({os.path.abspath(cell[0]) for cell in cells}):
        L.append(f".include {p}")
    up = f"{T_WAKE - TR / 2:.5e} 0 {T_WAKE + TR / 2:.5e} {vdd}"
    L += [
        f".temp {c['temp']}",
        f"Vclk clk 0 pwl({' '.join(clk)})",
        f"Vsl sl 0 pwl(0 0 {up})",
        f"Vss ss 0 pwl(0 {vdd} {T_SHORT - TR / 2:.5e} {vdd} {T_SHORT + TR / 2:.5e} 0 {up})",
        f"Vhi hi 0 {vdd}",
    ]
    lv = lambda b: vdd if b else 0  # noqa: E731
    for d0 in (0, 1):
        L.append(f"Vd{d0} d{d0} 0 pwl(0 {lv(d0)} {dm[0] - TR / 2:.5e} {lv(d0)} {dm[0] + TR / 2:.5e} {lv(1 - d0)} "
                 f"{dm[1] - TR / 2:.5e} {lv(1 - d0)} {dm[1] + TR / 2:.5e} {lv(d0)})")
    ics, wrv, leak_s = [], [], []
    for ci, cell in enumerate(cells):
        sub, conn = cell[1], cell[2]

        def inst(k, m):
            L.append(f"Vp{k} {k}v 0 {vdd}")
            m.update({"Q": f"{k}q", "QB": f"{k}qb", "VPWR": f"{k}v", "VGND": "0"})
            L.append(f"X{k} {' '.join(m[s] for s in conn)} {sub}")
            L.append(f"Cq{k} {k}q 0 2f")
        for kind, q0, d0 in WAKE:
            k = wkey(ci, kind, q0, d0)
            inst(k, {"D": f"d{d0}", "CLK": "clk", "S": "sl" if kind == "long" else "ss"})
            if kind == "short":
                ics += [f"v({k}q)={vdd * q0} v({k}qb)={vdd * (1 - q0)}"] + bench.latch_ic(cell[0], sub, f"X{k}", q0, vdd)
            else:
                leak_s.append(f"i(vp{k})")
            wrv += [f"v({k}q)", f"v({k}qb)"]
        for q, d in ACTIVE:
            k = f"c{ci}a{q}d{d}"
            inst(k, {"D": "hi" if d else "0", "CLK": "0", "S": "hi"})
            ics += [f"v({k}q)={vdd * q} v({k}qb)={vdd * (1 - q)}"] + bench.latch_ic(cell[0], sub, f"X{k}", q, vdd)
            L.append(f".meas tran leak_{k} avg i(vp{k}) from={tstop - AVG:.5e} to={tstop:.5e}")
    L.append(".ic " + " ".join(ics))
    rails = [f"v(x{wkey(ci, 'long', None, 0)}.{n})" for ci, cell in enumerate(cells) for n in cell[3:]]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          "op", "print " + " ".join(leak_s), "echo SLEEPOP_END",
          f"tran 5p {tstop:.5e} 0 20p",
          f"wrdata {wr} v(sl) v(ss) v(clk) " + " ".join(wrv + rails), ".endc", ".end"]
    return "\n".join(L) + "\n"


def verilog(model, module, wake_delay, wd):
    for exe in ("iverilog", "vvp"):
        if not shutil.which(exe):
            raise bench.BenchError(f"{exe} not on PATH")
    e, samples, dm = times(wake_delay)
    acts = [(0.5e-9, 2, '$display("S a %b %b %b %b", Q0, QB0, Q1, QB1);'), (T_WAKE, 1, "EN = 1'b1;")]
    for t in e:
        acts += [(t, 1, "CLK = 1'b1;"), (t + PER / 2, 1, "CLK = 1'b0;")]
    acts += [(dm[0], 0, "D0 = 1'b1; D1 = 1'b0;"), (dm[1], 0, "D0 = 1'b0; D1 = 1'b1;")]
    for i, t in enumerate(samples):
        acts.append((t, 2, f'$display("S {i} %b %b %b %b", Q0, QB0, Q1, QB1);'))
    acts = [(round(t * 1e12), k, st) for t, k, st in acts]
    out = bench.two_flop_reference(model, module, "S", 0, acts, os.path.join(wd, "sleep_tb.v"))
    if set(out) != {"a", "0", "1", "2"}:
        raise bench.BenchError(f"Verilog sleep run incomplete: samples {sorted(out)}")
    return out


def level(v, vdd):
    return "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x"


def run(a, cells, corner, ref, wd):
    t0 = time.monotonic()
    vdd = bench.CORNERS[corner]["vdd"]
    wr = os.path.join(wd, f"sleep_{corner}.dat")
    out, log = bench.run_ngspice(deck(cells, corner, a.wake_delay, wr), wd, f"sleep_{corner}")
    num = r"([-+0-9.eE]+)"
    head_, tail_ = out.split("SLEEPOP_END", 1)
    sl = {k.lower(): -float(v) for k, v in re.findall(rf"^i\(vp(c\w+)\)\s*=\s*{num}", head_, re.M | re.I)}
    ac = {k.lower(): -float(v) for k, v in re.findall(rf"^leak_(c\w+)\s*=\s*{num}", out, re.M | re.I)}
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    _, samples, _ = times(a.wake_delay)
    res = []
    for ci, cell in enumerate(cells):
        sub = cell[1]
        sk = [wkey(ci, "long", None, d0) for d0 in (0, 1)]
        ak = [f"c{ci}a{q}d{d}" for q, d in ACTIVE]
        if any(k not in sl for k in sk) or any(k not in ac for k in ak):
            raise bench.BenchError(f"leakage currents missing for {sub}, see {log}")
        s_max, a_min = max(sl[k] for k in sk), min(ac[k] for k in ak)
        leak = (s_max < a_min, min(sl[k] for k in sk), s_max, a_min, max(ac[k] for k in ak))
        bad, seqs = None, []
        for kind, q0, d0 in WAKE:
            k = wkey(ci, kind, q0, d0)
            got = [(level(bench.sample(t, col[f"v({k}q)"], ts), vdd),
                    level(bench.sample(t, col[f"v({k}qb)"], ts), vdd)) for ts in samples]
            want = [ref[str(i)][d0] for i in range(3)]
            seqs.append(f"{kind}{'' if q0 is None else ' Q0=' + str(q0)} D={d0}{1 - d0}{d0}: "
                        f"{''.join(g[0] for g in got)}")
            if got != want and bad is None:
                bad = f"{kind} sleep, pre-sleep Q={q0}, D={d0}: ngspice Q,QB {got} vs Verilog {want}"
        rec = ""
        for net, up in (("vgndv", False), ("vpwrv", True)):
            key = f"v(x{wkey(ci, 'long', None, 0)}.{net})"
            if key in col:
                ts = bench.crossing(t, col["v(sl)"], vdd / 2, 0, t[-1], rising=True)
                tr = bench.crossing(t, col[key], (0.9 if up else 0.1) * vdd, ts, t[-1], rising=up)
                rec = (f"{net.upper()} {col[key][0]:.2f} V asleep, recovers in {(tr - ts) * 1e12:.0f} ps"
                       if tr is not None else f"{net.upper()} does not recover")
        res.append((sub, leak, bad, seqs, rec))
    return corner, res, time.monotonic() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+", help="NETLIST SUBCKT pairs")
    ap.add_argument("--corner", default="tt,ss")
    ap.add_argument("--model", default=os.path.join(bench.REPO, "models", "mt_cpsff.v"))
    ap.add_argument("--module", default="mt_cpsff")
    ap.add_argument("--wake-delay", type=float, default=2.0, help="ns from S rising to the first CLK edge")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    bench.require_kit()
    a.wake_delay *= 1e-9
    corners = [c.strip() for c in a.corner.split(",") if c.strip()]
    try:
        if len(a.cells) % 2:
            raise bench.BenchError("cells must be NETLIST SUBCKT pairs")
        for c in corners:
            if c not in bench.CORNERS:
                raise bench.BenchError(f"unknown corner {c}")
        cells = []
        for i in range(0, len(a.cells), 2):
            n, s = a.cells[i], a.cells[i + 1]
            conn = bench.map_ports(bench.subckt_ports(n, s), {}, SIGS)
            for need in SIGS:
                if need not in conn:
                    raise bench.BenchError(f"{s}: no port connected to {need}")
            with open(n) as f:
                m = re.search(rf"^\.subckt\s+{re.escape(s)}\s(.*?)^\.ends", f.read(), re.M | re.S | re.I)
            toks = set(m.group(1).lower().split()) if m else set()
            cells.append((n, s, conn, *[x for x in ("vgndv", "vpwrv") if x in toks]))
        wd = a.workdir or bench.tmpdir("sleep_")
        os.makedirs(wd, exist_ok=True)
        ref = verilog(a.model, a.module, a.wake_delay, wd)
        if ref["a"] != {0: ("x", "x"), 1: ("x", "x")}:
            raise bench.BenchError(f"Verilog model {a.module} does not show Q = x asleep: {ref['a']}")
        with ThreadPoolExecutor(len(corners)) as ex:
            res = list(ex.map(lambda c: run(a, cells, c, ref, wd), corners))
    except bench.BenchError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        print("FAIL (bench error)")
        return 2
    ok = True
    for corner, rs, dt in res:
        cfg = bench.CORNERS[corner]
        head = f"{corner} ({cfg['vdd']:.2f} V, {cfg['temp']:g} C)"
        for sub, (lok, smin, smax, amin, amax), bad, seqs, rec in rs:
            ok &= lok
            print(f"{'PASS' if lok else 'FAIL'} leakage {head} {sub}: sleep {smin * 1e9:.4f}..{smax * 1e9:.4f} nA, "
                  f"active {amin * 1e9:.4f}..{amax * 1e9:.4f} nA (ratio active min / sleep max "
                  f"{amin / smax if smax > 0 else float('inf'):.1f})")
            ok &= bad is None
            print(f"{'PASS' if bad is None else 'FAIL'} wake {head} {sub}: "
                  + (f"first mismatch {bad}" if bad else f"Q after the 3 edges after wake-up matches the model "
                     f"({'; '.join(seqs)})") + (f"; {rec}" if rec else "") + f" [{dt:.1f} s]")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
