#!/usr/bin/env python3
"""Pulse-width margin of an explicit-pulse flop (CDFF): the narrowest PULSE that still captures, versus the
PULSE width that real generators make.

usage: sim/pulse_margin.py [--core NETLIST SUBCKT | --cut NETLIST SUBCKT] [--gen NETLIST SUBCKT NODE]...
                           [--corner ss[,tt]] [--ramp PS]
defaults: schematics/cdff.cdl cdff_sh, and --gen schematics/cdff.cdl cdff pulse (the standalone cell).
--cut (issue 33): the core is that netlist (an extracted cell with its own generator) with its PULSE and PULSEB nets
cut from the generator (sim/bench.py cut_nets): the need is measured on the same extracted netlist as the pulse.

One ngspice process per corner (models load once) holds:
  * XX, the core with PULSE and PULSEB as ports (ports named PULSE, PULSEB, D, Q, QB, VPWR, VGND, and CLK, which
    the clock drives, if it has one), driven by an ideal PULSE of 50 %-width W (rising at each CLK edge) and
    PULSEB = its complement. From Q=0 (.ic): pulse 1 captures D=1, D moves to 0 between pulses, pulse 2 captures
    D=0. Pass, ramps and loads as sim/margin.py's (Q above 0.9 VDD 4.8 ns after pulse 1, below 0.1 VDD 4.8 ns after
    pulse 2; 2 fF on Q and QB; --ramp, default margin.default_ramp()).  A .control loop bisects W
    (alter of the pulse sources, no reload) between 50 ps and 1000 ps to 1 ps, after checking that the upper
    end passes and the lower end fails.
  * One instance per --gen, on the same CLK (a port named CLK) and D: the 50 % width of its pulse node NODE
    (NODE is the hierarchical net name inside that subckt, e.g. pulse, or xg.pulse in a slice wrapper).
    Ports other than D CLK Q QB VPWR VGND are an error.
A generator whose pulse node never crosses VDD/2 around the first edge has width 0.
Prints, per corner, `min pulse N ps` and each generator's width; exit 0 if every width > min, else 1.
Corners as in run_func.py (ss = 1.60 V, 100 C).
"""
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
from margin import CAPTURED, D_FALL, LOAD, SAMPLE, covers, default_ramp  # noqa: E402

PER = 8e-9
E1, E2 = 1e-9, 9e-9
HI, LO, RES = 1000e-12, 50e-12, 1e-12   # LO: or the ramp, if longer (the narrowest pulse of that ramp)


def deck(a, corner, cx, gens, wr):
    c = bench.CORNERS[corner]
    vdd = c["vdd"]
    TR = a.ramp
    pw_clk = PER / 2 - TR
    m_core = {"D": "d", "PULSE": "xpulse", "PULSEB": "xpulseb", "Q": "xq", "QB": "xqb", "VPWR": "vpwr",
              "VGND": "0", "CLK": "clk"}
    t_s1, t_s2 = E1 + SAMPLE, E2 + SAMPLE
    tstop = t_s2 + 0.05e-9
    d_fall = D_FALL
    incs = {os.path.abspath(a.core[0])} | {os.path.abspath(g[0]) for g in a.gen}
    L = [f"* pulse_margin: {a.core[1]} (ideal PULSE), corner {corner}", bench.lib_line(corner)]
    L += [f".include {p}" for p in sorted(incs)]
    L += [
        f".temp {c['temp']}",
        f"Vvpwr vpwr 0 {vdd}",
        f"Vclk clk 0 pulse(0 {vdd} {E1 - TR / 2:.5e} {TR:.3e} {TR:.3e} {pw_clk:.5e} {PER:.5e})",
        f"Vp xpulse 0 pulse(0 {vdd} {E1 - TR / 2:.5e} {TR:.3e} {TR:.3e} {200e-12:.5e} {PER:.5e})",
        f"Vpb xpulseb 0 pulse({vdd} 0 {E1 - TR / 2:.5e} {TR:.3e} {TR:.3e} {200e-12:.5e} {PER:.5e})",
        f"Vd d 0 pwl(0 {vdd} {d_fall - TR / 2:.5e} {vdd} {d_fall + TR / 2:.5e} 0)",
        f"XX {' '.join(m_core[s] for s in cx)} {a.core[1]}",
        f"Cqx xq 0 {LOAD}", f"Cqbx xqb 0 {LOAD}",
    ]
    ics = [f"v(xq)=0 v(xqb)={vdd}"] + bench.latch_ic(a.core[0], a.core[1], "XX", 0, vdd)
    for i, (conn, (path, sub, _)) in enumerate(gens):
        m = {"D": "d", "CLK": "clk", "Q": f"g{i}q", "QB": f"g{i}qb", "VPWR": "vpwr", "VGND": "0"}
        L.append(f"XG{i} {' '.join(m[s] for s in conn)} {sub}")
        L.append(f"Cg{i} g{i}q 0 {LOAD}")
        L.append(f"Cgb{i} g{i}qb 0 {LOAD}")
        ics += [f"v(g{i}q)=0 v(g{i}qb)={vdd}"] + bench.latch_ic(path, sub, f"XG{i}", 0, vdd)
    L.append(".ic " + " ".join(ics))

    def trial(tag, wexpr):
        return [
            f"  let pw = {wexpr} - {TR}",
            f"  alter @vp[pulse] = [ 0 {vdd} {E1 - TR / 2} {TR} {TR} $&pw {PER} ]",
            f"  alter @vpb[pulse] = [ {vdd} 0 {E1 - TR / 2} {TR} {TR} $&pw {PER} ]",
            f"  tran 5p {tstop:.5e} 0 10p",
            f"  meas tran qa find v(xq) at={t_s1:.5e}",
            f"  meas tran qb find v(xq) at={t_s2:.5e}",
            f"  let ok = (qa gt {CAPTURED[0]}*vdd) and (qb lt {CAPTURED[1]}*vdd)",
            f"  echo {tag} $&w $&qa $&qb $&ok",
        ]
    nodes = " ".join(f"v(xg{i}.{g[2].lower()})" for i, g in enumerate(a.gen))
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"let vdd = {vdd}",
          f"let lo = {max(LO, TR)}", f"let hi = {HI}", "let w = hi"] + trial("ENDPOINT", "w")
    # the generators' pulses are measured in Python from this first run (a missing pulse is width 0, not an error)
    L += [f"  wrdata {wr} {nodes}"]
    L += ["let w = lo"] + trial("ENDPOINT", "w")
    L += [f"while hi - lo > {RES}", "  let w = (hi + lo) / 2"] + trial("TRIAL", "w") + [
        "  if ok", "    let hi = w", "  else", "    let lo = w", "  end", "end",
        "echo RESULT $&lo $&hi", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run(a, corner, cx, gens, wd):
    t0 = time.monotonic()
    wr = os.path.join(wd, f"pulse_margin_{corner}.dat")
    out, log = bench.run_ngspice(deck(a, corner, cx, gens, wr), wd, f"pulse_margin_{corner}")
    num = r"([-+0-9.eE]+)"
    ends = re.findall(rf"^ENDPOINT {num} {num} {num} {num}", out, re.M)
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    vdd = bench.CORNERS[corner]["vdd"]
    own = {}
    for i, g in enumerate(a.gen):
        y = col[f"v(xg{i}.{g[2].lower()})"]
        tr = bench.crossing(col["time"], y, vdd / 2, E1 - 0.2e-9, E1 + PER / 2, rising=True)
        tf = bench.crossing(col["time"], y, vdd / 2, tr, E1 + PER / 2, rising=False) if tr is not None else None
        own[i] = (tf - tr) if tf is not None else 0.0
    res = re.findall(rf"^RESULT {num} {num}", out, re.M)
    if len(ends) != 2 or len(own) != len(gens) or not res:
        raise bench.BenchError(f"pulse margin run incomplete, see {log}")
    return dict(corner=corner, ends=ends, own=own, lo=float(res[0][0]), hi=float(res[0][1]),
                dt=time.monotonic() - t0, log=log)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    S = os.path.join(bench.REPO, "schematics")
    ap.add_argument("--core", nargs=2, metavar=("NETLIST", "SUBCKT"),
                    default=[os.path.join(S, "cdff.cdl"), "cdff_sh"])
    ap.add_argument("--gen", nargs=3, action="append", metavar=("NETLIST", "SUBCKT", "NODE"))
    ap.add_argument("--cut", nargs=2, metavar=("NETLIST", "SUBCKT"),
                    help="the core: this netlist with PULSE and PULSEB cut from their drivers (not --core)")
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--ramp", type=float, help="0-100 %% ramp of CLK, PULSE and D (ps); default: margin.default_ramp()")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    bench.require_kit()
    if not a.gen:
        a.gen = [[os.path.join(S, "cdff.cdl"), "cdff", "pulse"]]
    corners = [c.strip() for c in a.corner.split(",") if c.strip()]
    try:
        for c in corners:
            if c not in bench.CORNERS:
                raise bench.BenchError(f"unknown corner {c}")
        a.ramp = a.ramp * 1e-12 if a.ramp else default_ramp()
        if a.cut:
            a.core = list(bench.cut_nets(a.cut[0], a.cut[1], ["PULSE", "PULSEB"],
                                         a.workdir or bench.tmpdir("pulse_margin_cut_")))
        core_sig = ("D", "PULSE", "PULSEB", "Q", "QB", "VPWR", "VGND")
        cx = bench.map_ports(bench.subckt_ports(*a.core), {}, core_sig + ("CLK",))
        for need in core_sig:
            if need not in cx:
                raise bench.BenchError(f"{a.core[1]}: no port connected to {need}")
        gens = []
        for g in a.gen:
            conn = bench.map_ports(bench.subckt_ports(g[0], g[1]), {}, ("D", "CLK", "Q", "QB", "VPWR", "VGND"))
            for need in ("D", "CLK", "Q", "QB"):
                if need not in conn:
                    raise bench.BenchError(f"{g[1]}: no port connected to {need}")
            gens.append((conn, g))
        wd = a.workdir or bench.tmpdir("pulse_margin_")
        with ThreadPoolExecutor(min(len(corners), bench.parallel_jobs())) as ex:
            res = list(ex.map(lambda c: run(a, c, cx, gens, wd), corners))
    except bench.BenchError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        print("FAIL (bench error)")
        return 2
    ok = True
    for r in res:
        cfg = bench.CORNERS[r["corner"]]
        head = f"{r['corner']} ({cfg['vdd']:.2f} V, {cfg['temp']:g} C)"
        (w_hi, _, _, ok_hi), (w_lo, _, _, ok_lo) = r["ends"]
        if float(ok_hi) != 1 or float(ok_lo) != 0:
            ok = False
            print(f"FAIL {head}: bisection bracket invalid (width {float(w_hi) * 1e12:.0f} ps ok={ok_hi}, "
                  f"{float(w_lo) * 1e12:.0f} ps ok={ok_lo}); see {r['log']}")
            continue
        mn = r["hi"]
        for i, (_, g) in enumerate(gens):
            w = r["own"][i]
            good = covers(w, mn)
            ok &= good
            print(f"{'PASS' if good else 'FAIL'} {head}: min pulse {mn * 1e12:.1f} ps (fails at "
                  f"{r['lo'] * 1e12:.1f}), {g[1]} makes {w * 1e12:.1f} ps ({g[2]}), ratio {w / mn:.2f} "
                  f"[{r['dt']:.1f} s]")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
