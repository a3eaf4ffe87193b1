#!/usr/bin/env python3
"""Overlap margin of the CPSFF implicit pulse: the narrowest CLK/CLKDB overlap that still captures, versus
the overlap the cell's own delay chain gives.

usage: sim/margin.py [--xclk NETLIST SUBCKT] [--full NETLIST SUBCKT] [--corner ss[,tt]]
                     [--clkdb-node xfull.clkdb] [--ports-xclk ..] [--ports-full ..]
defaults: schematics/cpsff_xclk.cdl cpsff_xclk and schematics/cpsff.cdl cpsff, corner ss.

One ngspice process per corner (models load once) holds two instances:
  * XX, the core with CLKDB as a port, driven by an ideal CLKDB = CLK inverted and delayed: its falling
    50 % point follows CLK's rising 50 % point by the overlap OVL (and its rise follows CLK's fall by OVL).
    The test from Q=0 (.ic): edge 1 captures D=1, D moves to 0 while CLK is low, edge 2 captures D=0.
    Pass = Q above 0.8 VDD before edge 2 and below 0.2 VDD before edge 3 (3.9 ns after each edge).
    A .control loop bisects OVL (alter of the pulse source, no reload) between 0 and 1000 ps to 1 ps,
    after checking that the upper end passes and the lower end fails.
  * XF, the full cell with its own chain, on the same CLK: the overlap it makes = CLK 50 % rise to its
    internal CLKDB 50 % fall (node --clkdb-node, default xf.clkdb).
Prints, per corner, `min overlap N ps`, `own overlap N ps`, their ratio; exit 0 if own > min, else 1.
Ramps: 50 ps 0-100 % on CLK, CLKDB and D.  Corners as in run_func.py (ss = 1.60 V, 100 C).
"""
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

TR = 50e-12
PER = 8e-9           # CLK period; edges (50 %) at 1 ns and 9 ns
E1, E2 = 1e-9, 9e-9
HI, LO, RES = 1000e-12, 0.0, 1e-12


def deck(a, corner, cx, cf):
    c = bench.CORNERS[corner]
    vdd = c["vdd"]
    pw = PER / 2 - TR

    def nets(conn, pre):
        m = {"D": "d", "CLK": "clk", "CLKDB": f"{pre}clkdb", "Q": f"{pre}q", "QB": f"{pre}qb",
             "VPWR": "vpwr", "VGND": "0"}
        return " ".join(m[s] for s in conn)

    # CLKDB pulse: high, falls at E1 + ovl (50 %), low for PER/2 (rises OVL after CLK falls).
    ovl0 = 200e-12
    t_sample1, t_sample2 = E1 + 3.9e-9, E2 + 3.9e-9
    tstop = t_sample2 + 0.05e-9
    d_fall = E1 + PER / 2 + 0.5e-9          # D: 1 -> 0 while CLK is low
    L = [
        f"* margin: {a.xclk[1]} (ideal CLKDB) and {a.full[1]} (own chain), corner {corner}",
        bench.lib_line(corner),
        bench.include_line(a.xclk[0]),
    ]
    if os.path.abspath(a.full[0]) != os.path.abspath(a.xclk[0]):
        L.append(bench.include_line(a.full[0]))
    L += [
        f".temp {c['temp']}",
        f"Vvpwr vpwr 0 {vdd}",
        f"Vclk clk 0 pulse(0 {vdd} {E1 - TR / 2:.5e} {TR:.3e} {TR:.3e} {pw:.5e} {PER:.5e})",
        f"Vcb xclkdb 0 pulse({vdd} 0 {E1 + ovl0 - TR / 2:.5e} {TR:.3e} {TR:.3e} {pw:.5e} {PER:.5e})",
        f"Vd d 0 pwl(0 {vdd} {d_fall - TR / 2:.5e} {vdd} {d_fall + TR / 2:.5e} 0)",
        f"XX {nets(cx, 'x')} {a.xclk[1]}",
        f"XF {nets(cf, 'f')} {a.full[1]}",
        "Cqx xq 0 2f",
        "Cqf fq 0 2f",
        " ".join([f".ic v(xq)=0 v(xqb)={vdd} v(fq)=0 v(fqb)={vdd}"] + bench.latch_ic(a.xclk[0], a.xclk[1], "XX", 0, vdd)
                 + bench.latch_ic(a.full[0], a.full[1], "XF", 0, vdd)),
        ".control",
        "option numdgt=7",
        f"let vdd = {vdd}",
        f"let lo = {LO}",
        f"let hi = {HI}",
        "let ok = 0",
        "let ovl = 0",
        # one trial: sets ok (1 = captured 1 then 0)
        "let trial = 0",
        "let mode = 0",
        "while mode < 2",
        "  if mode = 0",
        "    let ovl = hi",
        "  else",
        "    let ovl = lo",
        "  end",
        f"  let tfall = {E1 - TR / 2} + ovl",
        f"  alter @vcb[pulse] = [ {vdd} 0 $&tfall {TR} {TR} {pw} {PER} ]",
        f"  tran 5p {tstop:.5e} 0 10p",
        f"  meas tran qa find v(xq) at={t_sample1:.5e}",
        f"  meas tran qb find v(xq) at={t_sample2:.5e}",
        "  let ok = (qa gt 0.8*vdd) and (qb lt 0.2*vdd)",
        "  echo ENDPOINT $&ovl $&qa $&qb $&ok",
        "  if mode = 0",
        f"    meas tran own trig v(clk) val={vdd / 2} rise=1 targ v({a.clkdb_node}) val={vdd / 2} fall=1",
        "    echo OWN $&own",
        "  end",
        "  let mode = mode + 1",
        "end",
        f"while hi - lo > {RES}",
        "  let ovl = (hi + lo) / 2",
        f"  let tfall = {E1 - TR / 2} + ovl",
        f"  alter @vcb[pulse] = [ {vdd} 0 $&tfall {TR} {TR} {pw} {PER} ]",
        f"  tran 5p {tstop:.5e} 0 10p",
        f"  meas tran qa find v(xq) at={t_sample1:.5e}",
        f"  meas tran qb find v(xq) at={t_sample2:.5e}",
        "  let ok = (qa gt 0.8*vdd) and (qb lt 0.2*vdd)",
        "  echo TRIAL $&ovl $&qa $&qb $&ok",
        "  if ok",
        "    let hi = ovl",
        "  else",
        "    let lo = ovl",
        "  end",
        "end",
        "echo RESULT $&lo $&hi",
        ".endc",
        ".end",
    ]
    return "\n".join(L) + "\n"


def run(a, corner, cx, cf, wd):
    t0 = time.monotonic()
    out, log = bench.run_ngspice(deck(a, corner, cx, cf), wd, f"margin_{corner}")
    num = r"([-+0-9.eE]+)"
    ends = re.findall(rf"^ENDPOINT {num} {num} {num} {num}", out, re.M)
    own = re.findall(rf"^OWN {num}", out, re.M)
    res = re.findall(rf"^RESULT {num} {num}", out, re.M)
    trials = re.findall(rf"^TRIAL {num} {num} {num} {num}", out, re.M)
    if len(ends) != 2 or not own or not res:
        raise bench.BenchError(f"margin run incomplete, see {log}")
    dt = time.monotonic() - t0
    return dict(corner=corner, ends=ends, own=float(own[0]), lo=float(res[0][0]), hi=float(res[0][1]),
                trials=len(trials), trials_raw=trials, dt=dt, log=log)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    S = os.path.join(bench.REPO, "schematics")
    ap.add_argument("--xclk", nargs=2, metavar=("NETLIST", "SUBCKT"),
                    default=[os.path.join(S, "cpsff_xclk.cdl"), "cpsff_xclk"])
    ap.add_argument("--full", nargs=2, metavar=("NETLIST", "SUBCKT"),
                    default=[os.path.join(S, "cpsff.cdl"), "cpsff"])
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--clkdb-node", default="xf.clkdb", help="the full cell's internal CLKDB node")
    ap.add_argument("--ports-xclk", default="")
    ap.add_argument("--ports-full", default="")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    bench.require_kit()
    corners = [c.strip() for c in a.corner.split(",") if c.strip()]
    try:
        for c in corners:
            if c not in bench.CORNERS:
                raise bench.BenchError(f"unknown corner {c}")
        full_sig = ("D", "CLK", "Q", "QB", "VPWR", "VGND")
        cx = bench.map_ports(bench.subckt_ports(*a.xclk), bench.parse_port_overrides(a.ports_xclk),
                             full_sig + ("CLKDB",))
        cf = bench.map_ports(bench.subckt_ports(*a.full), bench.parse_port_overrides(a.ports_full), full_sig)
        for need in full_sig + ("CLKDB",):
            if need not in cx:
                raise bench.BenchError(f"{a.xclk[1]}: no port connected to {need}")
        for need in full_sig:
            if need not in cf:
                raise bench.BenchError(f"{a.full[1]}: no port connected to {need}")
        wd = a.workdir or bench.tmpdir("margin_")
        with ThreadPoolExecutor(min(len(corners), bench.parallel_jobs())) as ex:
            res = list(ex.map(lambda c: run(a, c, cx, cf, wd), corners))
    except bench.BenchError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        print("FAIL (bench error)")
        return 2
    ok = True
    for r in res:
        cfg = bench.CORNERS[r["corner"]]
        (o_hi, _, _, ok_hi), (o_lo, _, _, ok_lo) = r["ends"]
        head = f"{r['corner']} ({cfg['vdd']:.2f} V, {cfg['temp']:g} C)"
        if float(ok_hi) != 1 or float(ok_lo) != 0:
            ok = False
            print(f"FAIL {head}: bisection bracket invalid (overlap {float(o_hi) * 1e12:.0f} ps ok={ok_hi}, "
                  f"{float(o_lo) * 1e12:.0f} ps ok={ok_lo}); see {r['log']}")
            continue
        mn, own = r["hi"], r["own"]
        vdd = cfg["vdd"]
        why = ""
        for o, qa, qb, okt in r["trials_raw"]:
            if abs(float(o) - r["lo"]) < 1e-15:
                why = (" (there Q after the D=1 edge " f"{float(qa):.2f} V, after the D=0 edge {float(qb):.2f} V)")
        good = own > mn
        ok &= good
        print(f"{'PASS' if good else 'FAIL'} {head}: min overlap {mn * 1e12:.1f} ps "
              f"(captures at {r['hi'] * 1e12:.1f}, fails at {r['lo'] * 1e12:.1f}{why}), own overlap "
              f"{own * 1e12:.1f} ps, ratio {own / mn:.2f}, slack {(own - mn) * 1e12:.1f} ps "
              f"[{r['trials']} trials, {r['dt']:.1f} s]")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
