#!/usr/bin/env python3
"""Change detector + flop bench: glitch-freedom sweep and random capture check, ngspice (vs Icarus).

usage: sim/run_chgdet.py {sweep|random} [--det schematics/chgdet.cdl] [--det-subckt chgdet]
                         [--ff schematics/cpsff.cdl] [--ff-subckt cpsff] [--corner tt,ss]
                         [--period 4] [--step 25] [--chunks 4] [--tsu 150] [--th 300]
                         [--cycles 40] [--seed 1] [--clk-tr 50] [--det-ports P=S,..] [--ff-ports P=S,..] [--workdir DIR]

Circuit: the detector (ports by name: D QB CLK GCLK VPWR VGND, VPB/VNB aliases) drives the CLK pin of
the flop (ports D CLK Q QB VPWR VGND): detector CLK = bench clock, detector QB = flop QB, flop CLK =
GCLK, both D = bench D.  2 fF on Q.  Initial state Q = 0 (`.ic`), D = 0.  CLK period --period ns, first
rising edge (50 %) at 2 ns, 50 ps ramps on D and --clk-tr (default 50) ps on CLK.  Corners as sim/bench.py (tt 1.80 V 25 C, ss
1.60 V 100 C); one ngspice process per corner and chunk, all in parallel.

Per rising CLK edge k (checked in both modes): qpre = Q level 50 ps before the edge (SPICE, 0.2/0.8 VDD),
d = D at the edge (stimulus), expected pulse = (d != qpre); GCLK max over the cycle
[edge - 0.1 ns, next edge - 0.1 ns]; qpost = Q level 50 ps before the next edge.
  strict edge (no D transition inside [edge - tsu, edge + th], the declared setup/hold window):
    expected pulse: GCLK max >= 0.9 VDD, GCLK above 0.9 VDD for at least 80 % of the CLK high time,
                    and qpost == d;
    no pulse:       GCLK max <= 0.1 VDD and qpost == qpre.
  window edge (D moved inside the setup/hold window, allowed by the protocol but undefined data): only
    counted and reported (GCLK max, outcome); it may capture either value.
sweep:  for every phase phi in [0, period) in --step ps steps, 3 cycles: D toggles at edge_b + phi and at
        edge_b+1 + phi, then is held one cycle.  So in every phase of CLK, D changes both in a cycle with
        D == Q at its edge (must give no GCLK) and in a cycle that pulses (the flop then captures the new
        D at the next edge); the held cycle has no D change.  Phases are split into --chunks runs.
random: --cycles random capture values with D also moving while CLK is high and while CLK is low
        (sim/bench.py random_stimulus); Q before every edge and the GCLK pulse count of every cycle are
        compared with the Verilog models (detector + flop) under Icarus, besides the per-edge checks.
Information: CLK->GCLK rise/fall delay, detector CLK-pin capacitance (charge from the CLK source over a
rising edge / VDD), energy per cycle (supply + CLK source) in held and in pulsing cycles.
Prints `PASS <corner>` / `FAIL <corner>: ...`; exit 0 only if every corner passes, 1 on a failure,
2 on a bench error.
"""
import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

T0 = 2.0e-9
TR = 50e-12
REPO = bench.REPO
DET_SIGS = {"D": "d", "QB": "qb", "CLK": "clk", "GCLK": "gclk", "VPWR": "vpwr", "VGND": "0"}
FF_SIGS = {"D": "d", "CLK": "gclk", "Q": "q", "QB": "qb", "VPWR": "vpwr", "VGND": "0"}


def connect(netlist, subckt, sigs, overrides):
    """Node per cell port, by name (aliases VPB/VNB/VDD/VSS); --*-ports PORT=SIGNAL overrides."""
    ports = bench.subckt_ports(netlist, subckt)
    ov = {}
    for item in (x.strip() for x in overrides.split(",") if x.strip()):
        p, _, s = item.partition("=")
        s = bench.ALIASES.get(s.strip().upper(), s.strip().upper())
        if not _ or s not in sigs:
            raise bench.BenchError(f"bad port override '{item}' (signals {', '.join(sigs)})")
        if p.strip().lower() not in [q.lower() for q in ports]:
            raise bench.BenchError(f"override names '{p}', not a port of {subckt} ({' '.join(ports)})")
        ov[p.strip().lower()] = s
    nodes = []
    for p in ports:
        s = ov.get(p.lower()) or bench.ALIASES.get(p.upper(), p.upper())
        if s not in sigs:
            raise bench.BenchError(f"{subckt} port '{p}' has no bench signal ({', '.join(sigs)})")
        nodes.append(sigs[s])
    for s, n in sigs.items():
        if n not in nodes:
            raise bench.BenchError(f"{subckt}: no port connected to {s}")
    return ports, nodes


def sweep_stimulus(phases, period):
    """Events [(t, D)] and the number of cycles, 3 cycles per phase (see the module doc)."""
    ev, d, k = [], 0, 1
    for ph in phases:
        for c in (k, k + 1):
            d ^= 1
            ev.append((T0 + c * period + ph, d))
        k += 3
    return ev, k


def d_at(events, t, init=0):
    v = init
    for te, dv in events:
        if te <= t:
            v = dv
    return v


def build_deck(a, corner, det_nodes, ff_nodes, events, cycles, wr):
    c = bench.CORNERS[corner]
    vdd = c["vdd"]
    ctr = a.clk_tr * 1e-12
    pw = a.period / 2 - ctr
    tstop = T0 + cycles * a.period
    lines = [f"* run_chgdet: {a.det_subckt} + {a.ff_subckt}, corner {corner} ({vdd} V, {c['temp']} C)",
             bench.lib_line(corner), bench.include_line(a.det)]
    if os.path.abspath(a.ff) != os.path.abspath(a.det):
        lines.append(bench.include_line(a.ff))
    lines += [f".temp {c['temp']}", f"Vvpwr vpwr 0 {vdd}",
              f"Vclk clk 0 pulse(0 {vdd} {T0 - ctr / 2:.4e} {ctr:.3e} {ctr:.3e} {pw:.4e} {a.period:.4e})",
              f"Vd d 0 {bench.pwl(events, vdd, TR)}",
              f"Xdet {' '.join(det_nodes)} {a.det_subckt}",
              f"Xff {' '.join(ff_nodes)} {a.ff_subckt}",
              "Cq q 0 2f",
              " ".join([f".ic v(q)=0 v(qb)={vdd}"] + bench.latch_ic(a.ff, a.ff_subckt, "Xff", 0, vdd)),
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran 5p {tstop:.4e} 0 {a.maxstep}p",
              f"wrdata {wr} v(clk) v(d) v(q) v(gclk) i(vclk) i(vvpwr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level(v, vdd):
    return 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None


def analyse(a, corner, tag, col, events, cycles):
    """Per-edge checks.  Returns (strict failures, window outcomes, per-edge records, info dict)."""
    vdd = bench.CORNERS[corner]["vdd"]
    t = col["time"]
    q, g, vclk = col["v(q)"], col["v(gclk)"], col["v(clk)"]
    iclk = col[next(k for k in col if k.startswith("i(vclk") or k == "vclk#branch")]
    ivdd = col[next(k for k in col if k.startswith("i(vvpwr") or k == "vvpwr#branch")]
    P, tsu, th = a.period, a.tsu * 1e-12, a.th * 1e-12
    fails, window, recs = [], [], []
    d_rise, d_fall, cclk, e_held, e_pulse, g_held = [], [], [], [], [], []
    ilo = 0
    for k in range(cycles):
        e = T0 + k * P
        wa, wb = e - 0.1e-9, e + P - 0.1e-9
        qpre = level(bench.sample(t, q, e - 50e-12), vdd)
        qpost = level(bench.sample(t, q, e + P - 50e-12), vdd)
        d = d_at(events, e)
        in_win = any(e - tsu <= te <= e + th for te, _ in events)
        # GCLK max, time above 0.9 VDD, and energy over the cycle
        while ilo < len(t) and t[ilo] < wa:
            ilo += 1
        gmax, thigh, en, qc = 0.0, 0.0, 0.0, 0.0
        i = max(ilo, 1)
        while i < len(t) and t[i - 1] < wb:
            dt = t[i] - t[i - 1]
            gmax = max(gmax, g[i])
            if g[i] >= 0.9 * vdd and g[i - 1] >= 0.9 * vdd:
                thigh += dt
            en += -(ivdd[i] + ivdd[i - 1]) / 2 * vdd * dt - (iclk[i] * vclk[i] + iclk[i - 1] * vclk[i - 1]) / 2 * dt
            if t[i] <= e + 1.5e-9:
                qc += -(iclk[i] + iclk[i - 1]) / 2 * dt
            i += 1
        pulsed = gmax >= 0.9 * vdd
        rec = dict(k=k, edge=e, d=d, qpre=qpre, qpost=qpost, gmax=gmax, thigh=thigh, window=in_win,
                   pulsed=pulsed)
        recs.append(rec)
        cclk.append(qc / vdd)
        before = [te for te, _ in events if te <= e]
        after = [te for te, _ in events if e < te < e + P]
        moves = (f"D moved {(e - before[-1]) * 1e12:.0f} ps before" if before else "D never moved before") + \
            (f", {(after[0] - e) * 1e12:.0f} ps after" if after else ", not after")
        desc = (f"{tag}: edge {k} t={e * 1e9:.3f} ns ({moves}) D={d} Q={qpre} -> Q={qpost}, GCLK max {gmax:.3f} V "
                f"high {thigh * 1e12:.0f} ps")
        if in_win:
            # would the strict rule have held here?  (information: the measured setup/hold window)
            exp = d != qpre
            rec["strict_ok"] = qpre is not None and (
                (exp and gmax >= 0.9 * vdd and thigh >= 0.8 * (P / 2) and qpost == d)
                or (not exp and gmax <= 0.1 * vdd and qpost == qpre))
            rec["moves"] = [te - e for te, _ in events if e - tsu <= te <= e + th]
            window.append((rec, desc))
            continue
        if qpre is None:
            fails.append(f"{desc}: Q not a valid level before the edge")
            continue
        if d != qpre:
            if gmax < 0.9 * vdd:
                fails.append(f"{desc}: D differs from Q but GCLK did not pulse full swing")
            elif thigh < 0.8 * (P / 2):
                fails.append(f"{desc}: GCLK pulse too short")
            elif qpost != d:
                fails.append(f"{desc}: flop did not capture D")
            else:
                tr = bench.crossing(t, g, vdd / 2, e - 0.1e-9, e + P / 2, rising=True)
                tf = bench.crossing(t, g, vdd / 2, e + P / 2 - 0.1e-9, wb, rising=False)
                if tr is not None:
                    d_rise.append(tr - e)
                if tf is not None:
                    d_fall.append(tf - (e + P / 2))
                e_pulse.append(en)
        else:
            if gmax > 0.1 * vdd:
                fails.append(f"{desc}: D equals Q but GCLK rose above 0.1 VDD")
            elif qpost != qpre:
                fails.append(f"{desc}: Q changed in a held cycle")
            else:
                e_held.append(en)
                g_held.append(gmax)
    info = {}
    if d_rise:
        info["CLK->GCLK rise"] = f"{min(d_rise) * 1e12:.0f}-{max(d_rise) * 1e12:.0f} ps"
    if d_fall:
        info["CLK->GCLK fall"] = f"{min(d_fall) * 1e12:.0f}-{max(d_fall) * 1e12:.0f} ps"
    if cclk:
        info["C(CLK) detector"] = f"{sum(cclk[1:]) / max(1, len(cclk) - 1) * 1e15:.2f} fF"
    if g_held:
        info["worst GCLK in held cycles"] = f"{max(g_held) * 1e3:.0f} mV"
    if e_held:
        info["E held cycle"] = f"{sum(e_held) / len(e_held) * 1e15:.1f} fJ"
    if e_pulse:
        info["E pulsing cycle"] = f"{sum(e_pulse) / len(e_pulse) * 1e15:.1f} fJ"
    return fails, window, recs, info


def verilog_ref(a, events, cycles, wd):
    """Q before every edge and GCLK rising edges per cycle, from models/chgdet.v + models/cpsff.v."""
    for exe in ("iverilog", "vvp"):
        if not shutil.which(exe):
            raise bench.BenchError(f"{exe} not on PATH")
    acts = []
    for k in range(cycles + 1):
        e = T0 + k * a.period
        acts.append((e - 50e-12, 2, f'$display("S {k} %b %0d", Q, npos); npos = 0;'))
        if k < cycles:
            acts.append((e, 1, "CLK = 1'b1;"))
            acts.append((e + a.period / 2, 1, "CLK = 1'b0;"))
    for te, v in events:
        acts.append((te, 0, f"D = 1'b{v};"))
    acts.sort(key=lambda x: (round(x[0] * 1e12), x[1]))
    body, now = [], 0
    for te, _, stmt in acts:
        ps = round(te * 1e12)
        body.append(f"    #{ps - now} {stmt}")
        now = ps
    tb = "\n".join(["`timescale 1ps/1ps", "module tb;", "  reg D = 1'b0, CLK = 1'b0;", "  wire Q, QB, GCLK;",
                    "  integer npos = 0;", "  always @(posedge GCLK) npos = npos + 1;",
                    f"  {a.det_module} det(.D(D), .QB(QB), .CLK(CLK), .GCLK(GCLK));",
                    f"  {a.ff_module} ff(.D(D), .CLK(GCLK), .Q(Q), .QB(QB));",
                    "  initial begin", *body, "    $finish;", "  end", "endmodule"]) + "\n"
    stdout = bench.icarus(tb, os.path.join(wd, "tb_chgdet.v"), a.det_model, a.ff_model)
    out = {}
    for ln in stdout.splitlines():
        p = ln.split()
        if len(p) == 4 and p[0] == "S":
            out[int(p[1])] = (p[2], int(p[3]))
    if sorted(out) != list(range(cycles + 1)):
        raise bench.BenchError(f"Verilog run gave {len(out)} samples, expected {cycles + 1}")
    # sample k: Q before edge k, and GCLK rising edges in cycle k-1
    return [out[k] for k in range(cycles + 1)]


def run_job(a, corner, tag, det_nodes, ff_nodes, events, cycles, wd):
    wr = os.path.join(wd, f"{tag}.dat")
    bench.run_ngspice(build_deck(a, corner, det_nodes, ff_nodes, events, cycles, wr), wd, tag)
    names, cols = bench.read_wrdata(wr)
    return analyse(a, corner, tag, dict(zip(names, cols)), events, cycles)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mode", choices=("sweep", "random"))
    ap.add_argument("--det", default=os.path.join(REPO, "schematics", "chgdet.cdl"))
    ap.add_argument("--det-subckt", default="chgdet")
    ap.add_argument("--det-model", default=os.path.join(REPO, "models", "chgdet.v"))
    ap.add_argument("--det-module", default="chgdet")
    ap.add_argument("--ff", default=os.path.join(REPO, "schematics", "cpsff.cdl"))
    ap.add_argument("--ff-subckt", default="cpsff")
    ap.add_argument("--ff-model", default=os.path.join(REPO, "models", "cpsff.v"))
    ap.add_argument("--ff-module", default="cpsff")
    ap.add_argument("--det-ports", default="")
    ap.add_argument("--ff-ports", default="")
    ap.add_argument("--corner", default="tt,ss")
    ap.add_argument("--period", type=float, default=4.0, help="ns")
    ap.add_argument("--step", type=float, default=25.0, help="sweep phase step, ps")
    ap.add_argument("--chunks", type=int, default=4, help="sweep: ngspice runs per corner")
    ap.add_argument("--tsu", type=float, default=150.0, help="declared setup window before the CLK edge, ps")
    ap.add_argument("--th", type=float, default=300.0, help="declared hold window after the CLK edge, ps")
    ap.add_argument("--clk-tr", type=float, default=50.0, help="CLK 0-100 %% ramp, ps")
    ap.add_argument("--cycles", type=int, default=40)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--maxstep", type=float, default=10.0, help="ngspice maximum time step, ps")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    bench.require_kit()
    a.period *= 1e-9
    corners = [c.strip() for c in a.corner.split(",") if c.strip()]
    try:
        for c in corners:
            if c not in bench.CORNERS:
                raise bench.BenchError(f"unknown corner {c}")
        dports, det_nodes = connect(a.det, a.det_subckt, DET_SIGS, a.det_ports)
        fports, ff_nodes = connect(a.ff, a.ff_subckt, FF_SIGS, a.ff_ports)
        wd = os.path.abspath(a.workdir or bench.tmpdir(f"chgdet_{a.mode}_"))
        os.makedirs(wd, exist_ok=True)
        jobs = []   # (corner, tag, events, cycles)
        ref = None
        if a.mode == "sweep":
            n = int(round(a.period * 1e12 / a.step))
            phases = [i * a.step * 1e-12 for i in range(n)]
            per = -(-n // a.chunks)
            for c in corners:
                for j in range(a.chunks):
                    ph = phases[j * per:(j + 1) * per]
                    if ph:
                        ev, cyc = sweep_stimulus(ph, a.period)
                        jobs.append((c, f"sweep_{c}_{j}", ev, cyc))
            what = f"sweep: {n} phases x 3 cycles, step {a.step:g} ps, {a.chunks} runs per corner"
        else:
            caps, ev = bench.random_stimulus(a.seed, a.cycles, a.period, T0 + a.period, TR)
            cyc = a.cycles + 1
            ref = verilog_ref(a, ev, cyc, wd)
            for c in corners:
                jobs.append((c, f"random_{c}", ev, cyc))
            what = f"random: {a.cycles} capture cycles, seed {a.seed}"
        print(f"{a.det_subckt} [{' '.join(f'{p}={n}' for p, n in zip(dports, det_nodes))}] -> "
              f"{a.ff_subckt} [{' '.join(f'{p}={n}' for p, n in zip(fports, ff_nodes))}]; {what}; "
              f"period {a.period * 1e9:g} ns; window -{a.tsu:g}/+{a.th:g} ps; work dir {wd}", flush=True)
        with ThreadPoolExecutor(min(len(jobs), bench.parallel_jobs())) as ex:
            res = list(ex.map(lambda j: run_job(a, j[0], j[1], det_nodes, ff_nodes, j[2], j[3], wd), jobs))
    except bench.BenchError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        print("FAIL (bench error)")
        return 2
    ok = True
    for c in corners:
        cfg = bench.CORNERS[c]
        fails, window, recs, infos = [], [], [], {}
        for (jc, _, _, _), (f, w, r, inf) in zip(jobs, res):
            if jc == c:
                fails += f
                window += w
                recs += r
                for key, v in inf.items():
                    infos.setdefault(key, []).append(v)
        n_ref = 0
        if ref is not None:
            for r in recs:
                k = r["k"]
                q_ref, npos = ref[k + 1]
                g_ref = npos > 0
                if (str(r["qpost"]) != q_ref or r["pulsed"] != g_ref) and not r["window"]:
                    n_ref += 1
                    fails.append(f"edge {k}: ngspice Q={r['qpost']} GCLK pulse={int(r['pulsed'])} vs Verilog "
                                 f"Q={q_ref} GCLK pulses={npos}")
            seq_s = "".join(str(r["qpost"]) if r["qpost"] is not None else "x" for r in recs)
            seq_v = "".join(ref[k + 1][0] for k in range(len(recs)))
            gs = "".join("1" if r["pulsed"] else "0" for r in recs)
            gv = "".join("1" if ref[k + 1][1] else "0" for k in range(len(recs)))
            print(f"  {c}: ngspice Q {seq_s}\n  {c}: Verilog Q {seq_v}\n  {c}: ngspice GCLK {gs}\n"
                  f"  {c}: Verilog GCLK {gv}")
        strict = [r for r in recs if not r["window"]]
        n_p = sum(1 for r in strict if r["d"] != r["qpre"])
        win_clean = sum(1 for r, _ in window if r["gmax"] <= 0.1 * cfg["vdd"] or r["gmax"] >= 0.9 * cfg["vdd"])
        info = "; ".join(f"{k} {' / '.join(sorted(set(v)))}" for k, v in infos.items())
        head = f"{c} ({cfg['vdd']:.2f} V, {cfg['temp']:g} C)"
        summary = (f"{len(strict)} edges outside the setup/hold window ({n_p} pulse, {len(strict) - n_p} held); "
                   f"{len(window)} window edges ({win_clean} with GCLK clean, no runt)")
        bad_moves = sorted(m for r, _ in window if not r["strict_ok"] for m in r["moves"])
        if ref is not None:
            summary += f"; {n_ref} cycles differ from the Verilog models"
        if window:
            summary += ("; inside it the strict rule fails for D moves from "
                        f"{bad_moves[0] * 1e12:+.0f} to {bad_moves[-1] * 1e12:+.0f} ps" if bad_moves
                        else "; inside it the strict rule holds too")
        if fails:
            ok = False
            print(f"FAIL {head}: {len(fails)} failures; {summary}; first: {fails[0]}")
            for f in fails[1:6]:
                print(f"    {f}")
        else:
            print(f"PASS {head}: {summary}; {info}")
        for r, desc in window:
            if not (r["gmax"] <= 0.1 * cfg["vdd"] or r["gmax"] >= 0.9 * cfg["vdd"]):
                print(f"    window runt: {desc}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
