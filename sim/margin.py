#!/usr/bin/env python3
"""Overlap margin of the CPSFF implicit pulse: the narrowest CLK/CLKDB overlap that still captures, versus
the overlap the cell's own delay chain gives.

usage: sim/margin.py [--xclk NETLIST SUBCKT | --cut] [--full NETLIST SUBCKT] [--corner ss[,tt]]
                     [--clkdb-node xfull.clkdb] [--ports-xclk ..] [--ports-full ..] [--ramp PS]
defaults: schematics/cpsff_xclk.cdl cpsff_xclk and schematics/cpsff.cdl cpsff, corner ss.

One ngspice process per corner (models load once) holds two instances:
  * XX, the core with CLKDB as a port, driven by an ideal CLKDB = CLK inverted and delayed: its falling
    50 % point follows CLK's rising 50 % point by the overlap OVL (and its rise follows CLK's fall by OVL).
    --cut (issue 33): XX is the --full netlist itself with its CLKDB net (the net of --clkdb-node) cut from the
    chain's last stage (sim/bench.py cut_nets): on an extracted cell the need is then measured on the same
    netlist, wire and coupling capacitance and all, as the overlap the cell makes. --override: the same netlist
    with the chain left on CLKDB, which the ideal source overrides (a second way; they agree within a few ps).
    Else XX is --xclk.
    The test from Q=0 (.ic): edge 1 captures D=1, D moves to 0 while CLK is low, edge 2 captures D=0.
    Pass ("captures") = Q above 0.9 VDD 4.8 ns after edge 1 and below 0.1 VDD 4.8 ns after edge 2.
    A .control loop bisects OVL (alter of the pulse source, no reload) between 0 and 1000 ps to 1 ps,
    after checking that the upper end passes and the lower end fails.
  * XF, the full cell with its own chain, on the same CLK: the overlap it makes = CLK 50 % rise to its
    internal CLKDB 50 % fall (node --clkdb-node, default xf.clkdb).
Prints, per corner, `min overlap N ps`, `own overlap N ps`, their ratio; exit 0 if own > min, else 1.
Loads: 2 fF on Q and on QB of both instances. Ramps (0-100 %) on CLK, CLKDB and D: --ramp, default the slew
orslice_cpsff's pin capacitances are characterized at (sim/cells.json slews[cap_slew_index], 20-80 %) / 0.6,
0.0886 ns. Corners as in run_func.py (ss = 1.60 V, 100 C).
"""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

PER = 8e-9           # CLK period; edges (50 %) at 1 ns and 9 ns
E1, E2 = 1e-9, 9e-9
HI, LO, RES = 1000e-12, 0.0, 1e-12
SAMPLE = 4.8e-9      # Q is read this long after each edge
CAPTURED = (0.9, 0.1)   # captured 1: Q above 0.9 VDD; captured 0: below 0.1 VDD
LOAD = "2f"          # on Q and on QB
# D falls (1 -> 0) while CLK is low, after Q is read for the first edge: what Q shows is the capture alone, not a
# disturbance of the held state by D moving (the set of orslice_cpsff before issue 28's output stage, whose Q was
# the latch node, lost charge to the reset path when D fell: 1.29 V at ss 0.3 ns later)
D_FALL = E1 + SAMPLE + 0.7e-9


def covers(own, need):
    """The margin gate (sim/margin.py, sim/pulse_margin.py): what the cell's own chain or generator makes (s) is wider
    than the narrowest that captures (s); equal is not enough."""
    return own > need


def ramp(spec):
    """The margin benches' 0-100 % ramp (s) for a cell's sim/cells.json entry SPEC: its pin-capacitance slew
    (20-80 %, ns) / 0.6."""
    return spec["slews"][spec["cap_slew_index"]] * 1e-9 / 0.6


def default_ramp(cell="orslice_cpsff"):
    """ramp() of CELL's sim/cells.json entry."""
    with open(os.path.join(bench.SIM, "cells.json")) as f:
        return ramp(json.load(f)["cells"][cell])


def deck(a, corner, cx, cf):
    c = bench.CORNERS[corner]
    vdd = c["vdd"]
    TR = a.ramp
    pw = PER / 2 - TR

    def nets(conn, pre):
        m = {"D": "d", "CLK": "clk", "CLKDB": f"{pre}clkdb", "Q": f"{pre}q", "QB": f"{pre}qb",
             "VPWR": "vpwr", "VGND": "0"}
        return " ".join(m[s] for s in conn)

    # CLKDB pulse: high, falls at E1 + ovl (50 %), low for PER/2 (rises OVL after CLK falls).
    ovl0 = 200e-12
    t_sample1, t_sample2 = E1 + SAMPLE, E2 + SAMPLE
    tstop = t_sample2 + 0.05e-9
    d_fall = D_FALL                          # D: 1 -> 0 while CLK is low, after Q is read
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
        f"Cqx xq 0 {LOAD}", f"Cqbx xqb 0 {LOAD}",
        f"Cqf fq 0 {LOAD}", f"Cqbf fqb 0 {LOAD}",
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
        f"  let ok = (qa gt {CAPTURED[0]}*vdd) and (qb lt {CAPTURED[1]}*vdd)",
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
        f"  let ok = (qa gt {CAPTURED[0]}*vdd) and (qb lt {CAPTURED[1]}*vdd)",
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
    ap.add_argument("--cut", action="store_true",
                    help="XX = the --full netlist with the --clkdb-node net cut from its drivers (not --xclk)")
    ap.add_argument("--override", action="store_true",
                    help="XX = the --full netlist with the --clkdb-node net a port, its drivers kept: the ideal source "
                         "overrides the chain (the second way of --cut)")
    ap.add_argument("--ramp", type=float, help="0-100 %% ramp of CLK, CLKDB and D (ps); default: default_ramp()")
    ap.add_argument("--ports-xclk", default="")
    ap.add_argument("--ports-full", default="")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    bench.require_kit()
    corners = [c.strip() for c in a.corner.split(",") if c.strip()]
    try:
        a.ramp = a.ramp * 1e-12 if a.ramp else default_ramp()
        if a.cut or a.override:
            node = a.clkdb_node.split(".")
            if len(node) != 2 or node[0].lower() != "xf":
                raise bench.BenchError(f"--cut / --override: --clkdb-node {a.clkdb_node} is not a net of the full cell "
                                       "itself (xf.NET)")
            a.xclk = list(bench.cut_nets(a.full[0], a.full[1], [node[1]], a.workdir or bench.tmpdir("margin_cut_"),
                                         keep_drivers=a.override))
            a.ports_xclk = a.ports_xclk or a.ports_full     # the same cell: the same ties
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
        good = covers(own, mn)
        ok &= good
        print(f"{'PASS' if good else 'FAIL'} {head}: min overlap {mn * 1e12:.1f} ps "
              f"(captures at {r['hi'] * 1e12:.1f}, fails at {r['lo'] * 1e12:.1f}{why}), own overlap "
              f"{own * 1e12:.1f} ps, ratio {own / mn:.2f}, slack {(own - mn) * 1e12:.1f} ps "
              f"[{r['trials']} trials, {r['dt']:.1f} s]")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
