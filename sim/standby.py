#!/usr/bin/env python3
"""Standby bench for a state-retaining flop (cpsff_svl2: enable pin ACT, 1 = active, 0 = standby): standby
leakage against active leakage (and against a reference cell such as mt_cpsff), and proof that the state
captured before standby is still there after it, without a new capture, ngspice against the Verilog model.

usage: sim/standby.py NETLIST SUBCKT [--enable ACT] [--ref NETLIST SUBCKT] [--ref-enable S]
                      [--corner tt,ss] [--standby-us 2000] [--model models/cpsff_svl2.v] [--module cpsff_svl2]
                      [--tie-enable] [--workdir DIR]

Ports are connected by name (D CLK Q QB VPWR VGND and the enable; VPB/VNB aliases).  One ngspice process per
corner holds, for d = 0 and 1:
  * `sb<d>` (the cell): starts with Q = 1-d (.ic), D = d; a rising CLK edge at 2 ns captures d; the enable falls
    at 6 ns (standby); D moves to 1-d at 7 ns (a capture would now change Q); the enable rises again after
    STANDBY_US; Q and QB are sampled 3 ns later (no CLK edge since the capture) and again 3.9 ns after a second
    edge at wake + 4 ns (which captures 1-d: the cell works after standby).
  * `ac<d>`: the same cell and stimulus with the enable held at VDD: active leakage in the same state.
  * `rf<d>`: the reference cell (--ref) with the sb stimulus on its own enable (e.g. mt_cpsff's S).
The default standby interval, 2 ms, is long enough for both virtual grounds to settle (the SVL's within 200 us;
mt_cpsff's floating one still drifted by 26-39 mV per 20 us at 200 us, tt, schematic).
Measured: standby / active / reference current = mean I(VPWR) over the last 10 % of the standby interval (the
virtual ground's drift over the previous 10 % is printed: the interval is long enough when it is small);
the held pair Q/QB over the whole standby interval (from enable low to enable high).
Pass, per corner, all of:
  * leakage: the larger standby current of the cell (Q = 0, Q = 1) is below the smaller active one;
  * retained: during standby the node holding 0 stays below VDD/2 and the node holding 1 above VDD/2 (the latch
    never leaves its side of the mid-rail), and both wake samples equal the Verilog model's (levels: 1 above
    0.8 VDD, 0 below 0.2 VDD, else x), for Q = 0 and Q = 1.
The reference cell's figures are printed for comparison only (it is not judged).  --tie-enable ties the cell's
enable to VDD in every instance (a planted fault: the standby leakage check must then fail).
Corners as in run_func.py (ss = 1.60 V, 100 C).  Exit 0 only if every check passes, 1 a check fails, 2 bench error.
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
T_EDGE1 = 2e-9
T_SB = 6e-9
T_DMOVE = 7e-9
PER = 4e-9


def times(standby):
    t_w = T_SB + standby
    return {"wake": t_w, "s_wake": t_w + 3e-9, "edge2": t_w + 4e-9, "s_edge": t_w + 7.9e-9, "stop": t_w + 8e-9,
            "win": (t_w - 0.1 * standby, t_w), "prev": (t_w - 0.2 * standby, t_w - 0.1 * standby)}


def ports(netlist, sub, enable):
    sigs = ("D", "CLK", "EN", "Q", "QB", "VPWR", "VGND")
    conn = bench.map_ports(bench.subckt_ports(netlist, sub), {enable.lower(): "EN"}, sigs)
    if "EN" not in conn:
        raise bench.BenchError(f"{sub}: no port {enable}")
    return conn


def deck(cell, ref, corner, standby, tie, wr):
    c = bench.CORNERS[corner]
    vdd = c["vdd"]
    tm = times(standby)
    edges = [T_EDGE1, tm["edge2"]]
    clk = ["0 0"]
    for t in edges:
        clk += [f"{t - TR / 2:.6e} 0", f"{t + TR / 2:.6e} {vdd}", f"{t + PER / 2 - TR / 2:.6e} {vdd}",
                f"{t + PER / 2 + TR / 2:.6e} 0"]
    en = (f"pwl(0 {vdd} {T_SB - TR / 2:.6e} {vdd} {T_SB + TR / 2:.6e} 0 {tm['wake'] - TR / 2:.6e} 0 "
          f"{tm['wake'] + TR / 2:.6e} {vdd})")
    L = [f"* standby bench, corner {corner}", bench.lib_line(corner)]
    for p in sorted({os.path.abspath(x[0]) for x in [cell] + ([ref] if ref else [])}):
        L.append(f".include {p}")
    L += [f".temp {c['temp']}", f"Vclk clk 0 pwl({' '.join(clk)})", f"Ven en 0 {en}", f"Vhi hi 0 {vdd}"]
    lv = lambda b: vdd if b else 0  # noqa: E731
    for d in (0, 1):
        L.append(f"Vd{d} d{d} 0 pwl(0 {lv(d)} {T_DMOVE - TR / 2:.6e} {lv(d)} {T_DMOVE + TR / 2:.6e} {lv(1 - d)})")
    ics, wrv, meas = [], ["v(en)", "v(clk)"], []
    w0, w1 = tm["win"]
    p0, p1 = tm["prev"]
    for d in (0, 1):
        for kind, (path, sub, conn, toks) in (("sb", cell), ("ac", cell), ("rf", ref)) if ref else (("sb", cell), ("ac", cell)):
            k = f"{kind}{d}"
            nets = {"D": f"d{d}", "CLK": "clk", "EN": "hi" if kind == "ac" or tie and kind == "sb" else "en",
                    "Q": f"{k}q", "QB": f"{k}qb", "VPWR": f"{k}v", "VGND": "0"}
            L.append(f"Vp{k} {k}v 0 {vdd}")
            L.append(f"X{k} {' '.join(nets[s] for s in conn)} {sub}")
            L.append(f"Cq{k} {k}q 0 2f")
            ics += [f"v({k}q)={vdd * (1 - d)} v({k}qb)={vdd * d}"] + bench.latch_ic(path, sub, f"X{k}", 1 - d, vdd)
            wrv += [f"v({k}q)", f"v({k}qb)"]
            meas.append(f".meas tran i_{k} avg i(vp{k}) from={w0:.6e} to={w1:.6e}")
            for nm in ("vgndv", "vpwrv"):
                if nm in toks:
                    meas.append(f".meas tran {nm}_{k} avg v(x{k}.{nm}) from={w0:.6e} to={w1:.6e}")
                    meas.append(f".meas tran {nm}p_{k} avg v(x{k}.{nm}) from={p0:.6e} to={p1:.6e}")
    L += [".ic " + " ".join(ics)] + meas
    # The standby interval is quiet: steps up to 1 % of it; edges and enable moves are PWL breakpoints.
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"tran 10p {tm['stop']:.6e} 0 {min(standby / 100, 1e-6):.3e}",
          f"wrdata {wr} " + " ".join(wrv), ".endc", ".end"]
    return "\n".join(L) + "\n"


def verilog(model, module, standby, wd):
    for exe in ("iverilog", "vvp"):
        if not shutil.which(exe):
            raise bench.BenchError(f"{exe} not on PATH")
    tm = times(standby)
    ps = lambda t: round(t * 1e12)  # noqa: E731
    # t = 1 ps: the same start as the .ic (Q = 1-d), after the model's own initial Q = 0
    acts = [(1, "u0.Q = 1'b1; u1.Q = 1'b0;"), (ps(T_EDGE1), "CLK = 1'b1;"), (ps(T_EDGE1 + PER / 2), "CLK = 1'b0;"), (ps(T_SB), "EN = 1'b0;"),
            (ps(T_DMOVE), "D0 = 1'b1; D1 = 1'b0;"),
            (ps((T_SB + tm["wake"]) / 2), '$display("S s %b %b %b %b", Q0, QB0, Q1, QB1);'),
            (ps(tm["wake"]), "EN = 1'b1;"), (ps(tm["s_wake"]), '$display("S w %b %b %b %b", Q0, QB0, Q1, QB1);'),
            (ps(tm["edge2"]), "CLK = 1'b1;"), (ps(tm["s_edge"]), '$display("S e %b %b %b %b", Q0, QB0, Q1, QB1);')]
    out = bench.two_flop_reference(model, module, "ACT", 1, [(t, 0, st) for t, st in acts], os.path.join(wd, "standby_tb.v"))
    if set(out) != {"s", "w", "e"}:
        raise bench.BenchError(f"Verilog standby run incomplete: samples {sorted(out)}")
    return out


def level(v, vdd):
    return "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x"


def run(a, cell, ref, corner, want, wd):
    t0 = time.monotonic()
    vdd = bench.CORNERS[corner]["vdd"]
    wr = os.path.join(wd, f"standby_{corner}.dat")
    out, log = bench.run_ngspice(deck(cell, ref, corner, a.standby, a.tie_enable, wr), wd, f"standby_{corner}")
    num = r"([-+0-9.eE]+)"
    m = {k.lower(): float(v) for k, v in re.findall(rf"^(\w+)\s*=\s*{num}", out, re.M)}
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    tm = times(a.standby)
    kinds = ("sb", "ac", "rf") if ref else ("sb", "ac")
    cur = {}
    for kind in kinds:
        for d in (0, 1):
            k = f"i_{kind}{d}"
            if k not in m:
                raise bench.BenchError(f"measurement {k} missing, see {log}")
            cur[f"{kind}{d}"] = -m[k]
    res = {"cur": cur, "rails": {}, "hold": {}, "wake": {}}
    for kind in kinds:
        for d in (0, 1):
            for nm in ("vgndv", "vpwrv"):
                if f"{nm}_{kind}{d}" in m:
                    res["rails"][f"{kind}{d}"] = (nm.upper(), m[f"{nm}_{kind}{d}"], m[f"{nm}p_{kind}{d}"])
            # held pair over the standby interval: the 0 node's maximum, the 1 node's minimum
            lo_n, hi_n = (f"v({kind}{d}q)", f"v({kind}{d}qb)") if d == 0 else (f"v({kind}{d}qb)", f"v({kind}{d}q)")
            idx = [i for i, x in enumerate(t) if T_SB + TR <= x <= tm["wake"]]
            res["hold"][f"{kind}{d}"] = (max(col[lo_n][i] for i in idx), min(col[hi_n][i] for i in idx))
            res["wake"][f"{kind}{d}"] = [(level(bench.sample(t, col[f"v({kind}{d}q)"], ts), vdd),
                                           level(bench.sample(t, col[f"v({kind}{d}qb)"], ts), vdd))
                                          for ts in (tm["s_wake"], tm["s_edge"])]
    sb_max, ac_min = max(cur["sb0"], cur["sb1"]), min(cur["ac0"], cur["ac1"])
    leak_ok = sb_max < ac_min
    hold_ok = all(res["hold"][f"sb{d}"][0] < vdd / 2 < res["hold"][f"sb{d}"][1] for d in (0, 1))
    wake_ok = all(res["wake"][f"sb{d}"] == [want["w"][d], want["e"][d]] for d in (0, 1))
    return corner, res, leak_ok, hold_ok and wake_ok, time.monotonic() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("subckt")
    ap.add_argument("--enable", default="ACT")
    ap.add_argument("--ref", nargs=2, metavar=("NETLIST", "SUBCKT"))
    ap.add_argument("--ref-enable", default="S")
    ap.add_argument("--corner", default="tt,ss")
    ap.add_argument("--standby-us", type=float, default=2000.0)
    ap.add_argument("--model", default=os.path.join(bench.REPO, "models", "cpsff_svl2.v"))
    ap.add_argument("--module", default="cpsff_svl2")
    ap.add_argument("--tie-enable", action="store_true")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    bench.require_kit()
    a.standby = a.standby_us * 1e-6
    corners = [c.strip() for c in a.corner.split(",") if c.strip()]

    def load(n, s, en):
        conn = ports(n, s, en)
        with open(n) as f:
            mm = re.search(rf"^\.subckt\s+{re.escape(s)}\s(.*?)^\.ends", f.read(), re.M | re.S | re.I)
        return (n, s, conn, set(mm.group(1).lower().split()) if mm else set())
    try:
        for c in corners:
            if c not in bench.CORNERS:
                raise bench.BenchError(f"unknown corner {c}")
        cell = load(a.netlist, a.subckt, a.enable)
        ref = load(a.ref[0], a.ref[1], a.ref_enable) if a.ref else None
        wd = os.path.abspath(a.workdir or bench.tmpdir("standby_"))
        os.makedirs(wd, exist_ok=True)
        want = verilog(a.model, a.module, a.standby, wd)
        if want["s"] != {0: ("0", "1"), 1: ("1", "0")}:
            raise bench.BenchError(f"Verilog model {a.module} does not hold the captured state in standby: {want['s']}")
        with ThreadPoolExecutor(len(corners)) as ex:
            res = list(ex.map(lambda c: run(a, cell, ref, c, want, wd), corners))
    except bench.BenchError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        print("FAIL (bench error)")
        return 2
    ok = True
    na = lambda x: f"{x * 1e9:.4f}"  # noqa: E731
    for corner, r, leak_ok, ret_ok, dt in res:
        cfg = bench.CORNERS[corner]
        vdd = cfg["vdd"]
        head = f"{corner} ({vdd:.2f} V, {cfg['temp']:g} C)"
        c = r["cur"]
        rails = "; ".join(f"{k} {nm} {v:.3f} V (drift {(v - vp) * 1e3:+.1f} mV over the previous 10 %)"
                          for k, (nm, v, vp) in sorted(r["rails"].items()) if k.startswith(("sb", "rf")))
        ok &= leak_ok and ret_ok
        print(f"{'PASS' if leak_ok else 'FAIL'} leakage {head} {a.subckt}: standby Q=0 {na(c['sb0'])} / Q=1 "
              f"{na(c['sb1'])} nA, active Q=0 {na(c['ac0'])} / Q=1 {na(c['ac1'])} nA (active min / standby max "
              f"{min(c['ac0'], c['ac1']) / max(c['sb0'], c['sb1']):.2f})"
              + (f"; {ref[1]} asleep Q=0 {na(c['rf0'])} / Q=1 {na(c['rf1'])} nA (standby / {ref[1]}: "
                 f"{c['sb0'] / c['rf0']:.2f} / {c['sb1'] / c['rf1']:.2f})" if ref else "")
              + f"; {rails} [{dt:.1f} s]")
        held = "; ".join(f"{k} Q={k[-1]}: 0-node max {lo:.3f} V, 1-node min {hi:.3f} V, after wake Q,QB "
                         f"{' then '.join(''.join(x) for x in r['wake'][k])}"
                         for k, (lo, hi) in sorted(r["hold"].items()) if k.startswith(("sb", "rf")))
        print(f"{'PASS' if ret_ok else 'FAIL'} retained {head} {a.subckt}: state held through "
              f"{a.standby_us:g} us of standby and right after wake without a capture (model: "
              f"{' then '.join(''.join(want[s][0]) + '/' + ''.join(want[s][1]) for s in ('w', 'e'))}); {held}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
