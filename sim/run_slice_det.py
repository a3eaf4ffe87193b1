#!/usr/bin/env python3
"""Benches of the double-edge 8-bit register slice slice8_det (issue 10), on the hand-written schematic or the
extracted layout.  Pins and stimulus as sim/run_slice.py (whose helpers this reuses), with CLK toggling at
every data edge: edges every 4 ns, CLK period 8 ns (the single-edge slice8 at 4 ns has the same data rate).

usage: sim/run_slice_det.py func   --netlist FILE --subckt NAME [--corner tt,ss] [--cycles 40] [--seed 7]
                                   [--gclk-node FMT] [--p-node NODE]
       sim/run_slice_det.py energy --netlist FILE --subckt NAME [--corner tt,ss] [--single NETLIST:SUBCKT]

func: run_slice.stimulus() (random 8-bit data, per edge at least 2 held and 2 toggling bits after the first; D
  set 1.2 ns before the edge and moved to random values 1.2 ns after it), every edge alternately rising and
  falling.  Three checks per corner, each edge after the first (whose starting state is the power-up state):
  - Q0..Q7 and PAR sampled 1.5 ns before the next edge equal models/slice8_det.v (Icarus, same events);
  - the clock gating, per bit and edge, rising and falling alike: a bit the model holds (D equal to Q at the
    edge) keeps its GCLK below 0.1 VDD from the edge to 0.2 ns before the next; a bit that changes gets one
    full GCLK pulse (above 0.9 VDD) and no second rise in that interval;
  - the shared pulse P (--p-node): exactly one pulse per edge (one rise through 0.1, 0.5 and 0.9 VDD), and the
    capture window of every pulsing bit (GCLK rise to P fall, 50 % points) is positive and closes before D
    moves 1.2 ns after the edge.
  One line per corner ending PASS/FAIL, with the worst figures per edge kind, the edges whose Q and whose PAR
  mismatch counted apart, and (informative, as sim/run_slice.py) how long after the edge Q and PAR last left the
  logic band they hold 0.1 ns before the next edge.
energy: C(CLK) per bit (charge from the CLK source over its rising edges / VDD / 8), the CLK source's own energy
  (that charge x VDD per CLK cycle: slice8's bits load CLK directly, slice8_det's load P, which VPWR drives), and
  energy per CLK cycle
  (VPWR charge x VDD over 4 CLK cycles = 8 data edges, / 4) with all bits held and all bits toggling at
  every edge; with --single, the same data on the single-edge slice at a 4 ns clock (run_slice.energy_deck:
  4 cycles = 4 data edges), so both rows are per 8 ns, i.e. per two data words.
"""
import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import run_slice as rs  # noqa: E402

PER, TR, T0, CL, NB = rs.PER, rs.TR, rs.T0, rs.CL, rs.NB
DATA_MOVES = 1.2e-9   # run_slice.stimulus(): D moves this long after each edge
CHUNK = 20            # data edges per ngspice deck (func)


def pwl(events, vdd, tr, init=0):
    """bench.pwl with 7 significant digits in the times: bench.pwl's 5 leave 10 ps steps past 100 ns, and a
    relaxed-period run (--period 5e-9, 200 ns) stopped with 'timestep too small' on a D source there."""
    pts = [(0.0, init * vdd)]
    cur = init
    for t, v in events:
        if v == cur:
            continue
        pts += [(t - tr / 2, cur * vdd), (t + tr / 2, v * vdd)]
        cur = v
    return "pwl(" + " ".join(f"{t:.6e} {v:.3f}" for t, v in pts) + ")"


def clock_pwl(edges, vdd):
    """CLK toggles at every edge: rises at even k, falls at odd k."""
    return pwl([(e, (k + 1) % 2) for k, e in enumerate(edges)], vdd, TR, 0)


def _rises(t, y, level, a, b):
    """Times of the upward crossings of `level` in [a, b]."""
    out, i = [], 1
    while i < len(t) and t[i] < a:
        i += 1
    while i < len(t) and t[i - 1] <= b:
        if y[i - 1] < level <= y[i]:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (level - y[i - 1]) / (y[i] - y[i - 1]))
        i += 1
    return out


def _peak(t, y, a, b):
    return max((v for x, v in zip(t, y) if a <= x <= b), default=float("nan"))


def _time_above(t, y, level, a, b):
    s = 0.0
    for i in range(1, len(t)):
        if t[i] <= a or t[i - 1] >= b:
            continue
        if y[i] > level and y[i - 1] > level:
            s += min(t[i], b) - max(t[i - 1], a)
    return s


def func(a, corner, wd):
    t0 = time.monotonic()
    vdd = bench.CORNERS[corner]["vdd"]
    errs, gate_errs, p_errs = [], [], []
    q_bad = par_bad = 0
    settle = {"Q": 0.0, "PAR": 0.0}
    lv = lambda v: 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None  # noqa: E731
    toggles = holds = 0
    kinds = ("rise", "fall")
    worst = {k: {"held_max": 0.0, "pulse_min": 9.9, "win_min": 1.0, "pfall_max": 0.0, "gclk_full_min": 1.0,
                 "pw": []} for k in kinds}
    # decks of at most CHUNK data edges (seeds seed, seed+1, ...): past ~128 ns ngspice stopped with 'timestep too
    # small' (2.5e-23 s, below its time resolution there) at a source ramp, with footed bits (trapezoidal and Gear)
    n_edges = n_decks = 0
    for ci in range((a.cycles + CHUNK - 1) // CHUNK):
        n = min(CHUNK, a.cycles - ci * CHUNK)
        n_edges += n
        n_decks += 1
        prev = [0] * NB
        edges, ev = rs.stimulus(a.seed + ci, n, a.data_moves)
        ref = rs.verilog_ref(edges, ev, wd, f"_{corner}_{ci}", double=True)
        order = rs.pin_map(a.netlist, a.subckt)
        L = rs.head(a.netlist, corner, "slice8_det func")
        L += [f"Vvpwr vpwr 0 {vdd}", f"Vclk clk 0 {clock_pwl(edges, vdd)}"]
        L += [f"Vd{b} d{b} 0 {pwl(ev[b], vdd, TR, 0)}" for b in range(NB)]
        L += [f"X1 {' '.join(order)} {a.subckt}"]
        L += [f"Cq{b} q{b} 0 {CL}" for b in range(NB)] + [f"Cpar par 0 {CL}"]
        wr = os.path.join(wd, f"func_{corner}_{ci}.dat")
        gnodes = [a.gclk_node.format(b=b) for b in range(NB)]
        vecs = [f"v(q{b})" for b in range(NB)] + ["v(par)", f"v({a.p_node})"] + [f"v({g})" for g in gnodes]
        L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=6",
              f"tran 5p {edges[-1] + PER - 50e-12:.6e} 0 20p", f"wrdata {wr} {' '.join(vecs)}", ".endc", ".end"]
        bench.run_ngspice("\n".join(L) + "\n", wd, f"func_{corner}_{ci}")
        names, cols = bench.read_wrdata(wr)
        col = dict(zip(names, cols))
        t = col["time"]
        p = col[f"v({a.p_node})".lower()]
        g = [col[f"v({n})".lower()] for n in gnodes]
        for k, e in enumerate(edges):
            kind = kinds[k % 2]
            w = worst[kind]
            ts = e + PER - a.sample_before
            got = []
            for b in range(NB):
                v = bench.sample(t, col[f"v(q{b})"], ts)
                got.append(1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None)
            pv = bench.sample(t, col["v(par)"], ts)
            gp = 1 if pv > 0.8 * vdd else 0 if pv < 0.2 * vdd else None
            want, wp = ref[k]
            q_bad += got != want
            par_bad += gp != wp
            # valid-after time (informative, as sim/run_slice.py): the last moment after the edge at which an
            # output is outside the logic band it holds 0.1 ns before the next edge
            t_end = e + PER - 0.1e-9
            for key, vecs in (("Q", [f"v(q{b})" for b in range(NB)]), ("PAR", ["v(par)"])):
                for v in vecs:
                    last = rs._last_outside(t, col[v], lv, lv(bench.sample(t, col[v], t_end)), e, t_end)
                    settle[key] = max(settle[key], last - e)
            if got != want or gp != wp:
                errs.append(f"deck {ci} edge {k} ({kind}): Q7..0 {''.join('x' if x is None else str(x) for x in reversed(got))} PAR {gp}, "
                            f"model {''.join(map(str, reversed(want)))} PAR {wp}")
            lo, hi = e - 0.1e-9, e + PER - 0.2e-9
            # the shared pulse: one rise through each of 0.1, 0.5, 0.9 VDD
            counts = [len(_rises(t, p, f * vdd, lo, hi)) for f in (0.1, 0.5, 0.9)]
            pr = bench.crossing(t, p, vdd / 2, lo, hi, True)
            pf = bench.crossing(t, p, vdd / 2, pr or lo, hi, False)
            if counts != [1, 1, 1] or pf is None:
                p_errs.append(f"deck {ci} edge {k} ({kind}): P rises through 0.1/0.5/0.9 VDD {counts} times")
                continue
            w["pw"].append(pf - pr)
            w["pfall_max"] = max(w["pfall_max"], pf - e)
            if k == 0:
                prev = want
                continue
            for b in range(NB):
                if want[b] == prev[b]:
                    holds += 1
                    m = _peak(t, g[b], lo, hi)
                    w["held_max"] = max(w["held_max"], m)
                    if not m < 0.1 * vdd:
                        gate_errs.append(f"deck {ci} edge {k} ({kind}) bit {b} held: GCLK reached {m:.3f} V")
                else:
                    toggles += 1
                    m = _peak(t, g[b], lo, hi)
                    w["pulse_min"] = min(w["pulse_min"], m)
                    n_r = len(_rises(t, g[b], 0.1 * vdd, lo, hi))
                    gr = bench.crossing(t, g[b], vdd / 2, lo, hi, True)
                    if not m > 0.9 * vdd or n_r != 1 or gr is None:
                        gate_errs.append(f"deck {ci} edge {k} ({kind}) bit {b} changes: GCLK peak {m:.3f} V, {n_r} rises")
                        continue
                    w["gclk_full_min"] = min(w["gclk_full_min"], _time_above(t, g[b], 0.9 * vdd, lo, hi))
                    win = pf - gr
                    w["win_min"] = min(w["win_min"], win)
                    if win <= 0:
                        gate_errs.append(f"deck {ci} edge {k} ({kind}) bit {b}: GCLK rises {gr - pf:.3e} s after P falls (no window)")
            if pf - e >= a.data_moves:
                p_errs.append(f"deck {ci} edge {k} ({kind}): P falls {(pf - e) * 1e12:.0f} ps after the edge, after D moves")
            prev = want
    ok = not (errs or gate_errs or p_errs)
    parts = []
    for kind in kinds:
        w = worst[kind]
        if not w["pw"]:
            parts.append(f"{kind}: no P pulse")
            continue
        pw = w["pw"]
        pulses = (f"window >= {w['win_min'] * 1e12:.0f} ps, GCLK pulses peak >= {w['pulse_min']:.3f} V (>0.9 VDD for "
                  f">= {w['gclk_full_min'] * 1e12:.0f} ps)") if w["pulse_min"] < 9 else "no GCLK pulse"
        parts.append(f"{kind}: P width {min(pw) * 1e12:.0f}-{max(pw) * 1e12:.0f} ps, P falls <= {w['pfall_max'] * 1e12:.0f} ps, "
                     f"{pulses}, held GCLK <= {w['held_max'] * 1e3:.0f} mV")
    print(f"func {corner}: {n_edges} edges in {n_decks} deck(s) (half rising, half falling), {toggles} bit captures, "
          f"{holds} held bit-edges; {'; '.join(parts)}; valid after the edge (worst): Q {settle['Q'] * 1e12:.0f} ps, PAR "
          f"{settle['PAR'] * 1e12:.0f} ps; {len(errs)} Q/PAR mismatches vs models/slice8_det.v (Q wrong at {q_bad} edges, PAR at "
          f"{par_bad}), "
          f"{len(gate_errs)} gating errors, {len(p_errs)} pulse errors; {time.monotonic() - t0:.0f} s: {'PASS' if ok else 'FAIL'}")
    for x in (errs + gate_errs + p_errs)[:8]:
        print("  " + x)
    return ok


def main(argv=None):
    global PER
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mode", choices=("func", "energy"))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--corner", default="tt,ss")
    ap.add_argument("--cycles", type=int, default=40, help="func: data edges (rising and falling)")
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--sample-before", type=float, default=1.5e-9)
    ap.add_argument("--data-moves", type=float, default=DATA_MOVES, help="func: D moves this long (s) after each edge (the hold "
                    "the bench grants; default 1.2 ns as sim/run_slice.py)")
    ap.add_argument("--gclk-node", default="x1.xb{b}.gclk", help="func: bit b's GCLK node (extracted: x1.b{b}_gclk)")
    ap.add_argument("--p-node", default="x1.p", help="func: the shared pulse node")
    ap.add_argument("--single", help="energy: NETLIST:SUBCKT of the single-edge slice, benched at a 4 ns clock")
    ap.add_argument("--period", type=float, default=PER, help="time (s) between data edges, i.e. half the CLK period (default 4 ns, "
                    "the single-edge slice's CLK period; energy: both slices at this data rate)")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    bench.require_kit()
    PER = rs.PER = a.period
    corners = [c for c in a.corner.split(",") if c]
    wd = os.path.abspath(a.workdir) if a.workdir else bench.tmpdir("slice_det_")
    os.makedirs(wd, exist_ok=True)
    try:
        if a.mode == "func":
            with ThreadPoolExecutor(len(corners)) as ex:
                ok = all(list(ex.map(lambda c: func(a, c, wd), corners)))
        else:
            jobs = [("det", c) for c in corners] + ([("single", c) for c in corners] if a.single else [])
            if a.single and ":" not in a.single:
                raise bench.BenchError(f"--single {a.single}: expected NETLIST:SUBCKT")

            def one(j):
                if j[0] == "det":
                    r = rs.energy_deck(a.netlist, a.subckt, j[1], wd, "det", False, double=True)
                    # the CLK source's energy: its charge per rising edge x VDD, once per 8 ns
                    r["e_clk_fJ"] = r["c_bit_fF"] * NB * bench.CORNERS[j[1]]["vdd"] ** 2
                    return r
                net, sub = a.single.rsplit(":", 1)
                r = rs.energy_deck(net, sub, j[1], wd, "single", False)
                # 4 data edges in 4 clock cycles of 4 ns: per 8 ns as the DET row
                r = {k: (v * 2 if k.startswith("e_") else v) for k, v in r.items()}
                r["e_clk_fJ"] = 2 * r["c_bit_fF"] * NB * bench.CORNERS[j[1]]["vdd"] ** 2
                return r
            with ThreadPoolExecutor(min(4, len(jobs))) as ex:
                res = list(ex.map(lambda j: (j, one(j)), jobs))
            ok = True
            for j, r in res:
                print(f"energy {j[0]} {j[1]}: C(CLK) per bit {r['c_bit_fF']:.2f} fF; per 8 ns (two data edges, 8 bits) held "
                      f"{r['e_held_fJ']:.1f} fJ, toggling {r['e_tog_fJ']:.1f} fJ, CLK source {r['e_clk_fJ']:.1f} fJ; Q follows D: {r['q_ok']}")
                ok = ok and r["q_ok"]
    except (bench.BenchError, subprocess.SubprocessError) as e:
        print(f"ERROR: {e}")
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
