#!/usr/bin/env python3
"""Per-bit clock load of the flops standalone (own delay chain / pulse generator) and in an 8-bit slice sharing
schematics/pulsegen.cdl (--extracted: the same on the Magic-extracted cells with C, build/<cell>/work/).

usage: sim/clock_load.py [--corner tt[,ss]] [--workdir DIR] [--extracted]

One ngspice process per corner holds, each on its own VPWR source and its own clock source(s):
  * standalone cells (schematics/cpsff.cdl cpsff, cdmff.cdl cdmff, cdff.cdl cdff), driven by CLK;
  * 8-bit slices (slice8_<family>: one pulsegen + 8 x <family>_sh, all bits on the same D; written to the work
    directory by slice_wrapper()), driven by CLK;
  * one shared-variant bit each (cpsff_sh, cdmff_sh on ideal CLK and CLKDB; cdff_sh on ideal PULSE and PULSEB),
    to split a bit's load per clock net.  Ideal CLKDB falls OVL after CLK rises (OVL = 200 ps) and rises OVL after
    CLK falls; ideal PULSE is high for 200 ps (50 % points) from each CLK rise; PULSEB is its complement.
Every instance runs twice: D toggling (1,1,0,0,1,0,1,0 captured) and D held at 0 (Q stays 0).
C(net) = charge the net's source delivers over each of its rising transitions (from 0.1 ns before the 50 %
point to 1.5 ns after, or to 50 ps before the next falling 50 % point if that is sooner) / VDD, averaged over
the 8 cycles.  E = energy per cycle from VPWR and from the clock sources together, D held at 0 (the clock's
own cost; standalone cells and slices only).  Slices are reported per bit (divided by 8).  Prints one table per corner; exit 0 unless a run fails.
Clock period 4 ns, 50 ps 0-100 % ramps, 2 fF on every Q; corners as in run_func.py.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

S = os.path.join(bench.REPO, "schematics")
T0, PER, TR, OVL, PW = 2e-9, 4e-9, 50e-12, 200e-12, 200e-12
CAPS = [1, 1, 0, 0, 1, 0, 1, 0]
NCYC = len(CAPS)
FAMS = {  # family: (netlist, standalone subckt, shared subckt, shared clock ports)
    "cpsff": (os.path.join(S, "cpsff.cdl"), "cpsff", "cpsff_sh", ("CLK", "CLKDB")),
    "cdmff": (os.path.join(S, "cdmff.cdl"), "cdmff", "cdmff_sh", ("CLK", "CLKDB")),
    "cdff": (os.path.join(S, "cdff.cdl"), "cdff", "cdff_sh", ("PULSE", "PULSEB")),
}
SH_FILE = {"cpsff": os.path.join(S, "pulsegen.cdl"), "cdmff": os.path.join(S, "cdmff.cdl"),
           "cdff": os.path.join(S, "cdff.cdl")}
GEN = (os.path.join(S, "pulsegen.cdl"), "pulsegen")


def extracted():
    """FAMS and SH_FILE for the Magic-extracted cells of the cells stage (build/<cell>/work/orslice_<cell>.pex.spice)."""
    def pex(n):
        return os.path.join(bench.REPO, "build", n, "work", f"orslice_{n}.pex.spice")
    fams = {f: (pex(f), f"orslice_{f}", f"orslice_{f}_sh", v[3]) for f, v in FAMS.items()}
    return fams, {f: pex(f"{f}_sh") for f in FAMS}, (pex("pulsegen"), "orslice_pulsegen")


def slice_wrapper(fam, path, nbits=8):
    """Writes `slice8_<fam>` (ports D CLK Q QB VPWR VGND): pulsegen + nbits x <fam>_sh on one D; bit 0 drives
    Q/QB, the others load the clock nets.  Returns the subckt name."""
    sub = FAMS[fam][2]
    gen, gsub = GEN
    name = f"slice{nbits}_{fam}"
    L = [f"* {name}: {nbits} x {sub} on one {gsub} (test fixture, written by sim/clock_load.py)",
         f".include {gen}"]
    if SH_FILE[fam] != gen:
        L.append(f".include {SH_FILE[fam]}")

    def call(inst, path, s_, nets):   # pins by name (an extracted netlist orders its ports its own way)
        return f"{inst} {' '.join(nets[bench.ALIASES.get(x.upper(), x.upper())] for x in bench.subckt_ports(path, s_))} {s_}"
    sup = {"VPWR": "VPWR", "VGND": "VGND"}
    L += [f".subckt {name} D CLK Q QB VPWR VGND",
          call("XG", gen, gsub, {"CLK": "CLK", "CLKDB": "CLKDB", "PULSE": "PULSE", "PULSEB": "PULSEB", **sup})]
    for i in range(nbits):
        q, qb = ("Q", "QB") if i == 0 else (f"q{i}", f"qb{i}")
        L.append(call(f"XB{i}", SH_FILE[fam], sub, {"D": "D", "CLK": "CLK", "CLKDB": "CLKDB", "PULSE": "PULSE",
                                                     "PULSEB": "PULSEB", "Q": q, "QB": qb, **sup}))
    L.append(f".ends {name}")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return name


def edges():
    return [T0 + k * PER for k in range(NCYC)]


def src_waves(vdd):
    """(name -> (pwl text, rising 50 % times, falling 50 % times)) for the ideal clock nets."""
    def pwl(ups, downs, init):
        ev = sorted([(t, 1) for t in ups] + [(t, 0) for t in downs])
        pts, cur = [(0.0, init)], init
        for t, v in ev:
            pts += [(t - TR / 2, cur), (t + TR / 2, v)]
            cur = v
        return "pwl(" + " ".join(f"{t:.5e} {v * vdd:.3f}" for t, v in pts) + ")"
    e = edges()
    clk = (e, [t + PER / 2 for t in e], 0)
    clkdb = ([t + PER / 2 + OVL for t in e], [t + OVL for t in e], 1)
    pulse = (e, [t + PW for t in e], 0)
    pulseb = ([t + PW for t in e], e, 1)
    return {n: (pwl(u, d, i), u, d) for n, (u, d, i) in
            (("CLK", clk), ("CLKDB", clkdb), ("PULSE", pulse), ("PULSEB", pulseb))}


def build(corner, wd, slices):
    c = bench.CORNERS[corner]
    vdd = c["vdd"]
    waves = src_waves(vdd)
    e = edges()
    d_tog, cur, pts = [], 0, [(0.0, 0)]
    for k, d in enumerate(CAPS):
        if d != cur:
            t = e[k] - 1.1e-9
            pts += [(t - TR / 2, cur), (t + TR / 2, d)]
            cur = d
    dpwl = "pwl(" + " ".join(f"{t:.5e} {v * vdd:.3f}" for t, v in pts) + ")"
    incs = {FAMS[f][0] for f in FAMS} | {SH_FILE[f] for f in FAMS}
    insts = []   # (label, per-bit divisor, {net: source name}, vpwr source)
    L = [f"* clock_load, corner {corner}", bench.lib_line(corner)]
    incs |= {p for p, _ in slices.values()}
    L += [f".include {p}" for p in sorted(incs)]
    L += [f".temp {c['temp']}", f"Vdtog dtog 0 {dpwl}"]
    ics = []
    n = 0
    for mode, dnet in (("tog", "dtog"), ("held", "0")):
        for fam, (net, sa, sh, clocks) in FAMS.items():
            for kind, sub, div, ports in (("standalone", sa, 1, ("CLK",)), ("slice/8", slices[fam][1], 8, ("CLK",)),
                                          (sh, sh, 1, clocks)):
                n += 1
                k = f"i{n}"
                conn = {"D": dnet, "Q": f"{k}q", "QB": f"{k}qb", "VPWR": f"{k}v", "VGND": "0"}
                srcs = {}
                for p in ports:
                    conn[p] = f"{k}{p.lower()}"
                    L.append(f"V{k}{p.lower()} {k}{p.lower()} 0 {waves[p][0]}")
                    srcs[p] = f"v{k}{p.lower()}"
                L.append(f"Vp{k} {k}v 0 {vdd}")
                path = slices[fam][0] if kind == "slice/8" else net if kind == "standalone" else SH_FILE[fam]
                order = bench.subckt_ports(path, sub)
                L.append(f"X{k} {' '.join(conn[bench.ALIASES.get(x.upper(), x.upper())] for x in order)} {sub}")
                L.append(f"Cq{k} {k}q 0 2f")
                ics += [f"v({k}q)=0 v({k}qb)={vdd}"] + bench.latch_ic(path, sub, f"X{k}", 0, vdd)
                insts.append((mode, fam, kind, div, srcs, f"vp{k}"))
    L.append(".ic " + " ".join(ics))
    wr = os.path.join(wd, f"clock_load_{corner}.dat")
    vecs = []
    for _, _, _, _, srcs, vp in insts:
        for p, s in srcs.items():
            vecs += [f"i({s})", f"v({s[1:]})"]
        vecs.append(f"i({vp})")
    tstop = T0 + NCYC * PER
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"tran 5p {tstop:.5e} 0 10p", f"wrdata {wr} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(L) + "\n", insts, waves, wr, vdd, tstop


def integrate(t, y, a, b):
    s = 0.0
    for i in range(1, len(t)):
        if t[i] <= a or t[i - 1] >= b:
            continue
        x0, x1 = max(t[i - 1], a), min(t[i], b)
        s += (bench.sample(t, y, x0) + bench.sample(t, y, x1)) / 2 * (x1 - x0)
    return s


def run(corner, wd, slices):
    deck, insts, waves, wr, vdd, tstop = build(corner, wd, slices)
    bench.run_ngspice(deck, wd, f"clock_load_{corner}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    t = col["time"]
    rows = []
    for mode, fam, kind, div, srcs, vp in insts:
        cs = {}
        e_tot = -integrate(t, [x * vdd for x in col[f"i({vp})"]], t[0], tstop)
        for p, s in srcs.items():
            i_s = col[f"i({s})"]
            v_s = col[f"v({s[1:]})"]
            e_tot += -integrate(t, [a * b for a, b in zip(i_s, v_s)], t[0], tstop)
            _, ups, downs = waves[p]
            qs = []
            for tu in ups:
                nxt = [d for d in downs if d > tu]
                tb = min(tu + 1.5e-9, (nxt[0] - 50e-12) if nxt else tstop)
                qs.append(-integrate(t, i_s, tu - 0.1e-9, tb) / vdd)
            cs[p] = sum(qs) / len(qs) / div
        rows.append((mode, fam, kind, cs, e_tot / NCYC / div))
    return corner, rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--workdir")
    ap.add_argument("--extracted", action="store_true",
                    help="the Magic-extracted cells of the cells stage (build/<cell>/work/) instead of the schematics")
    a = ap.parse_args(argv)
    bench.require_kit()
    corners = [c.strip() for c in a.corner.split(",") if c.strip()]
    global FAMS, SH_FILE, GEN
    if a.extracted:
        FAMS, SH_FILE, GEN = extracted()
        for f, v in FAMS.items():
            for path in (v[0], SH_FILE[f], GEN[0]):
                if not os.path.isfile(path):
                    print(f"ERROR: {path} not found (run tests/run_cells.py first)", file=sys.stderr)
                    return 2
    try:
        wd = a.workdir or bench.tmpdir("clock_load_")
        os.makedirs(wd, exist_ok=True)
        slices = {}
        for fam in FAMS:    # written once, before the corner threads read them
            p = os.path.join(wd, f"slice8_{fam}.cdl")
            slices[fam] = (p, slice_wrapper(fam, p))
        with ThreadPoolExecutor(min(len(corners), bench.parallel_jobs())) as ex:
            res = list(ex.map(lambda c: run(c, wd, slices), corners))
    except bench.BenchError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        print("FAIL (bench error)")
        return 2
    for corner, rows in res:
        print(f"{corner}: per-bit clock load (C in fF; E = fJ per cycle from VPWR + clock sources, D held 0)")
        held = {(f, k): e for m, f, k, _, e in rows if m == "held"}
        for mode, fam, kind, cs, _ in rows:
            if mode != "tog":
                continue
            cstr = ", ".join(f"C({p}) {v * 1e15:.2f}" for p, v in cs.items())
            # for a lone shared bit on ideal sources the energy of its clock nets is the generator's: not shown
            estr = f"; E held {held[(fam, kind)] * 1e15:.1f}" if kind in ("standalone", "slice/8") else ""
            print(f"  {fam:6s} {kind:11s} {cstr}{estr}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
