#!/usr/bin/env python3
"""Functional check of a rising-edge D flip-flop netlist against the Verilog model, ngspice vs Icarus.

usage: sim/run_func.py NETLIST SUBCKT [--corner tt|ss|tt,ss] [--cycles 40] [--seed S]
                       [--ports 'D=D,CLK=CLK,...'] [--model models/cpsff.v] [--module cpsff]

* Pins are connected BY NAME from NETLIST's `.subckt SUBCKT ...` line (the CDL and Magic port orders
  differ).  VPB->VPWR and VNB->VGND (also VDD/VSS).  --ports maps cell port=bench signal for the rest or
  to override (bench signals: D CLK Q QB VPWR VGND); a port with no signal is an error.
* Corners: tt = tt models, 1.80 V, 25 C; ss = ss models, 1.60 V, 100 C (the kit's ss_100C_1v60).
  One ngspice process per corner (the model library loads once per process); corners run in parallel.
* Stimulus: CLK period 4 ns (--period), first rising edge (50 %) at 2 ns, 50 ps 0-100 % ramps on CLK and D.
  Random D per cycle (seeded), set 1.1 ns before each edge, then moved while CLK is high (edge + 1.0 ns)
  and while CLK is low (edge + 2.3 ns).  2 fF load on Q.
* Initial state: Q = 0.  SPICE: `.ic v(q)=0 v(qb)=VDD` (and QL, QBL of a latch behind an output stage: bench.latch_ic) at
  the operating point (CLK low); Verilog: the
  model's `initial Q = 0`.  The sample before the first edge checks that both start at 0.
* Q (and QB) are sampled 0.1 ns before every rising edge; a SPICE level is 1 above 0.8 VDD, 0 below
  0.2 VDD, otherwise X (a mismatch).  The same stimulus runs through the Verilog model under Icarus.
  Prints `PASS`/`FAIL <corner>` with the first mismatch; exit 0 only if every corner passes.
--glitch adds: Q crosses VDD/2 exactly once between the samples around an edge that changes it, and never
around an edge that holds it (catches a dip that recovers before the sample); the worst held-Q excursion
from its rail is printed.
Also printed (information): CLK->Q (50 %-50 %) min/max for rising and falling Q, and the CLK-pin
capacitance = charge drawn from the CLK source over each rising edge (edge -0.1 ns .. +1.5 ns) / VDD.
"""
import argparse
import bisect
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

T0 = 2.0e-9
TR = 50e-12
SAMPLE_BEFORE = 0.1e-9


def build_deck(netlist, subckt, conn, corner, period, cycles, events, wr):
    c = bench.CORNERS[corner]
    vdd = c["vdd"]
    tstop = T0 + cycles * period + 0.05e-9
    pw = period / 2 - TR
    lines = [
        f"* run_func: {subckt} from {netlist}, corner {corner} ({vdd} V, {c['temp']} C)",
        bench.lib_line(corner),
        bench.include_line(netlist),
        f".temp {c['temp']}",
        f"Vvpwr vpwr 0 {vdd}",
        f"Vclk clk 0 pulse(0 {vdd} {T0 - TR / 2:.4e} {TR:.3e} {TR:.3e} {pw:.4e} {period:.4e})",
        f"Vd d 0 {bench.pwl(events, vdd, TR)}",
        f"Xdut {' '.join(bench.net(s) for s in conn)} {subckt}",
        "Cq q 0 2f",
        " ".join([f".ic v(q)=0 v(qb)={vdd}"] + bench.latch_ic(netlist, subckt, "Xdut", 0, vdd)),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 5p {tstop:.4e} 0 10p",
        f"wrdata {wr} v(clk) v(d) v(q) v(qb) i(vclk) i(vvpwr)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def verilog_q(model, module, period, cycles, events, wd, tie=""):
    """Runs the stimulus through the Verilog model; returns [(Q, QB)] at the sample times."""
    for exe in ("iverilog", "vvp"):
        if not shutil.which(exe):
            raise bench.BenchError(f"{exe} not on PATH")
    acts = []
    for k in range(cycles + 1):
        e = T0 + k * period
        acts.append((e - SAMPLE_BEFORE, 2, f'$display("S {k} %b %b", Q, QB);'))
        if k < cycles:
            acts.append((e, 1, "CLK = 1'b1;"))
            acts.append((e + period / 2, 1, "CLK = 1'b0;"))
    for t, v in events:
        acts.append((t, 0, f"D = 1'b{v};"))
    acts.sort(key=lambda a: (round(a[0] * 1e12), a[1]))
    body, now = [], 0
    for t, _, stmt in acts:
        ps = round(t * 1e12)
        body.append(f"    #{ps - now} {stmt}")
        now = ps
    tb = "\n".join([
        "`timescale 1ps/1ps",
        "module tb;",
        "  reg D = 1'b0, CLK = 1'b0;",
        "  wire Q, QB;",
        f"  {module} dut(.D(D), .CLK(CLK), .Q(Q), .QB(QB){tie});",
        "  initial begin",
        *body,
        "    $finish;",
        "  end",
        "endmodule",
    ]) + "\n"
    stdout = bench.icarus(tb, os.path.join(wd, "tb.v"), model)
    out = {}
    for ln in stdout.splitlines():
        p = ln.split()
        if len(p) == 4 and p[0] == "S":
            out[int(p[1])] = (p[2], p[3])
    if sorted(out) != list(range(cycles + 1)):
        raise bench.BenchError(f"Verilog run gave {len(out)} samples, expected {cycles + 1}:\n{stdout[-500:]}")
    return [out[k] for k in range(cycles + 1)]


def level(v, vdd):
    return "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x"


def run_corner(a, conn, corner, caps, events, ref, wd):
    t_start = time.monotonic()
    vdd = bench.CORNERS[corner]["vdd"]
    wr = os.path.join(wd, f"{corner}.dat")
    deck = build_deck(a.netlist, a.subckt, conn, corner, a.period, a.cycles, events, wr)
    bench.run_ngspice(deck, wd, f"func_{corner}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    q, qb = col["v(q)"], col["v(qb)"]
    ik = next(k for k in col if k.startswith("i(vclk") or k == "vclk#branch")
    iclk = col[ik]
    ivdd = col[next(k for k in col if k.startswith("i(vvpwr") or k == "vvpwr#branch")]
    vclk = col["v(clk)"]
    # energy per cycle from the supply and the CLK source, over the whole run (information)
    e_tot = 0.0
    for i in range(1, len(t)):
        dt_ = t[i] - t[i - 1]
        e_tot += -(ivdd[i] + ivdd[i - 1]) / 2 * vdd * dt_
        e_tot += -(iclk[i] * vclk[i] + iclk[i - 1] * vclk[i - 1]) / 2 * dt_
    e_cyc = e_tot / (t[-1] / a.period)
    lines, first = [], None
    got = []
    for k in range(a.cycles + 1):
        ts = T0 + k * a.period - SAMPLE_BEFORE
        g = (level(bench.sample(t, q, ts), vdd), level(bench.sample(t, qb, ts), vdd))
        got.append(g)
        if first is None and g != ref[k]:
            what = "initial state" if k == 0 else f"after edge {k - 1} (t={(T0 + (k - 1) * a.period) * 1e9:.1f} ns, captured D={caps[k - 1]})"
            first = (f"sample {k} {what}: ngspice Q,QB={g[0]},{g[1]} "
                     f"(V={bench.sample(t, q, ts):.3f},{bench.sample(t, qb, ts):.3f}) vs Verilog {ref[k][0]},{ref[k][1]}")
    if a.glitch and first is None:
        # Q may cross mid-rail once in a cycle whose captured value differs from the held one, never otherwise
        half = vdd / 2
        xs = [t[i] for i in range(1, len(t)) if (q[i] > half) != (q[i - 1] > half)]
        worst = None
        for k in range(a.cycles):
            ta, tb = T0 + k * a.period - SAMPLE_BEFORE, T0 + (k + 1) * a.period - SAMPLE_BEFORE
            n = bisect.bisect_right(xs, tb) - bisect.bisect_left(xs, ta)
            want = int(ref[k][0] != ref[k + 1][0])
            if n != want:
                first = (f"glitch after edge {k} (t={(T0 + k * a.period) * 1e9:.1f} ns): Q crosses mid-rail "
                         f"{n} times, expected {want}")
                break
            if not want:
                seg = q[bisect.bisect_left(t, ta):bisect.bisect_right(t, tb)]
                dev = (max(seg) if ref[k][0] == "0" else vdd - min(seg))
                worst = dev if worst is None else max(worst, dev)
        glitch_info = f"held-Q worst excursion {worst:.2f} V" if worst is not None and first is None else None
    else:
        glitch_info = None
    # CLK->Q and clock-pin charge (information)
    rise, fall, cclk = [], [], []
    for k in range(a.cycles):
        e = T0 + k * a.period
        if ref[k][0] != ref[k + 1][0] and first is None:
            up = ref[k + 1][0] == "1"
            tc = bench.crossing(t, q, vdd / 2, e, e + a.period - SAMPLE_BEFORE, rising=up)
            if tc is not None:
                (rise if up else fall).append(tc - e)
        qsum, t_a, t_b = 0.0, e - 0.1e-9, e + 1.5e-9
        for i in range(1, len(t)):
            if t[i] <= t_a or t[i - 1] >= t_b:
                continue
            x0, x1 = max(t[i - 1], t_a), min(t[i], t_b)
            ya = bench.sample(t, iclk, x0)
            yb = bench.sample(t, iclk, x1)
            qsum += -(ya + yb) / 2 * (x1 - x0)
        cclk.append(qsum / vdd)
    seq_s = "".join(g[0] for g in got)
    seq_v = "".join(r[0] for r in ref)
    info = []
    if rise:
        info.append(f"CLK->Q rise {min(rise) * 1e12:.0f}-{max(rise) * 1e12:.0f} ps")
    if fall:
        info.append(f"CLK->Q fall {min(fall) * 1e12:.0f}-{max(fall) * 1e12:.0f} ps")
    if cclk:
        info.append(f"C(CLK) {sum(cclk) / len(cclk) * 1e15:.2f} fF")
    info.append(f"E {e_cyc * 1e15:.1f} fJ/cycle")
    if glitch_info:
        info.append(glitch_info)
    dt = time.monotonic() - t_start
    return corner, first, seq_s, seq_v, info, dt


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("subckt")
    ap.add_argument("--corner", default="tt", help="tt, ss or a comma list (run in parallel)")
    ap.add_argument("--cycles", type=int, default=40)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--period", type=float, default=4.0, help="clock period, ns")
    ap.add_argument("--ports", default="", help="PORT=SIGNAL,... (cell port -> bench signal)")
    ap.add_argument("--model", default=os.path.join(bench.REPO, "models", "cpsff.v"))
    ap.add_argument("--module", default="cpsff")
    ap.add_argument("--workdir", help="default: a fresh directory under build/sim/")
    ap.add_argument("--verilog-tie", default="", help="PORT=0|1,...: extra model ports tied to constants "
                    "(e.g. S=1 for a sleep pin held active)")
    ap.add_argument("--glitch", action="store_true",
                    help="also fail if Q crosses mid-rail in a cycle where it should hold (or more than once "
                         "where it changes), between the samples before consecutive edges")
    a = ap.parse_args(argv)
    bench.require_kit()
    a.period *= 1e-9
    corners = [c.strip() for c in a.corner.split(",") if c.strip()]
    try:
        for c in corners:
            if c not in bench.CORNERS:
                raise bench.BenchError(f"unknown corner {c} (have {', '.join(bench.CORNERS)})")
        if a.cycles < 32:
            raise bench.BenchError("--cycles must be at least 32")
        ports = bench.subckt_ports(a.netlist, a.subckt)
        conn = bench.map_ports(ports, bench.parse_port_overrides(a.ports),
                               ("D", "CLK", "Q", "QB", "VPWR", "VGND"))
        for need in ("D", "CLK", "Q", "QB", "VPWR", "VGND"):
            if need not in conn:
                raise bench.BenchError(f"no cell port is connected to bench signal {need}")
        wd = os.path.abspath(a.workdir) if a.workdir else bench.tmpdir(f"func_{a.subckt}_")
        os.makedirs(wd, exist_ok=True)
        caps, events = bench.random_stimulus(a.seed, a.cycles, a.period, T0, TR)
        tie = ""
        for item in filter(None, (x.strip() for x in a.verilog_tie.split(","))):
            port, _, val = item.partition("=")
            if not re.fullmatch(r"[A-Za-z_]\w*", port) or val not in ("0", "1"):
                raise bench.BenchError(f"--verilog-tie item '{item}' is not PORT=0 or PORT=1")
            tie += f", .{port}(1'b{val})"
        ref = verilog_q(a.model, a.module, a.period, a.cycles, events, wd, tie)
        print(f"{a.subckt}: ports {' '.join(f'{p}={s}' for p, s in zip(ports, conn))}; "
              f"seed {a.seed}, {a.cycles} cycles, period {a.period * 1e9:g} ns; work dir {wd}", flush=True)
        with ThreadPoolExecutor(min(len(corners), bench.parallel_jobs())) as ex:
            res = list(ex.map(lambda c: run_corner(a, conn, c, caps, events, ref, wd), corners))
    except bench.BenchError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        print("FAIL (bench error)")
        return 2
    ok = True
    for corner, first, seq_s, seq_v, info, dt in res:
        cfg = bench.CORNERS[corner]
        print(f"  {corner} ({cfg['vdd']:.2f} V, {cfg['temp']:g} C)")
        print(f"    ngspice Q {seq_s}")
        print(f"    Verilog Q {seq_v}")
        if first:
            ok = False
            print(f"FAIL {corner}: first mismatch at {first} [{dt:.1f} s]")
        else:
            print(f"PASS {corner}: {a.cycles} cycles match; {'; '.join(info)} [{dt:.1f} s]")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
