#!/usr/bin/env python3
"""Bench wrappers for the chain-less flip-flops (cpsff_sh, cdmff_sh, cdff_sh: issue 5), which have no clock chain
of their own and take CLKDB (or PULSE and PULSEB) from the shared orslice_pulsegen of their slice.

A wrapper is ONE netlist file (the extracted netlists copied in, so its sha256 covers everything it simulates)
holding a .subckt with the ports D <clock> Q QB VPWR VGND that sim/characterize.py, sim/compare.py and
tests/run_views.py treat as an ordinary flip-flop:

  * 'gen' (cpsff_sh, cdmff_sh; and every cell's kit comparison): the extracted orslice_pulsegen drives one
    extracted bit; the other NBITS-1 bits of the slice are current mirrors (F, gain NBITS-1) of the bit's own
    current on every generator output the bit uses, so the generator sees the load of NBITS bits in the same
    clock state. The generator's supply and CLK input are ideal copies (E) of the wrapper's VPWR and CLK: it
    draws nothing from the ports, unless share > 0, when share x its supply and CLK currents are mirrored onto
    the ports (share = 1/NBITS: the bit's share of the shared generator, for the kit comparison). The bit's own
    CLK pin is on the wrapper's CLK port. Clock pin of the wrapper: CLK.
  * 'ref' (cdff_sh, whose cell has no CLK pin): a reference pulse source. The wrapper's clock port PULSE is an
    ordinary clock input; inside, PULSE_bit = min(v(PULSE), VPWR - v(PULSE delayed by pw)) and PULSEB_bit =
    VPWR - PULSE_bit (behavioural sources, an ideal delay line), so every rising edge of the port makes one
    pulse of 50 % width pw with the port's own slew on both edges. The delay line is a lossless LTRA line
    (50 ohm, matched; ngspice's T line crashed in the bisection decks' repeated transients). pw is a .param (pulse_w) the deck defines:
    the 50 % width of the extracted pulsegen's PULSE at that corner with NBITS extracted cdff_sh bits on it
    (measure_pulse). The bit's PULSE pin current is mirrored onto the port, so the port's charge is the bit's
    PULSE pin charge.

Every bit pin the wrapper does not expose (CLKDB; PULSEB) has an ammeter V source Vm<pin> in series, so a bench
can read the bit's charge on it (vector v.<instance>.vm<pin>#branch).

usage: sim/shwrap.py CELL {gen,ref} OUT [--share S]      (CELL: cpsff_sh, cdmff_sh, cdff_sh)
       sim/shwrap.py --measure-pulse CORNER
"""
import argparse
import hashlib
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import signoff  # noqa: E402  (flow/, on the path through bench)

REPO = bench.REPO
NBITS = 8
GEN = "orslice_pulsegen"
# the generator outputs each chain-less bit takes
BIT_CLOCKS = {"cpsff_sh": ("CLKDB",), "cdmff_sh": ("CLKDB",), "cdff_sh": ("PULSE", "PULSEB")}


def pex(name):
    return os.path.join(REPO, "build", name, "work", f"orslice_{name}.pex.spice")


def subckt_text(path):
    """The netlist file's text without its top-level statements other than .subckt bodies (.end dropped)."""
    with open(path) as f:
        lines = f.read().split("\n")
    out, inside = [], False
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            inside = True
        if inside:
            out.append(ln)
        if tok and tok[0].lower() == ".ends":
            inside = False
    return "\n".join(out)


def ports(path, sub):
    return [bench.ALIASES.get(p.upper(), p.upper()) for p in bench.subckt_ports(path, sub)]


def write(cell, mode, out, share=0.0, bit_net=None, gen_net=None):
    """Writes the wrapper of `cell` (stem, e.g. cpsff_sh) to `out`; returns its subckt name."""
    if cell not in BIT_CLOCKS:
        raise bench.BenchError(f"shwrap: {cell} is not a chain-less flip-flop ({', '.join(BIT_CLOCKS)})")
    bit_net = bit_net or pex(cell)
    gen_net = gen_net or pex("pulsegen")
    sub = f"orslice_{cell}"
    bp = ports(bit_net, sub)
    name = f"{sub}__{mode}" + ("" if not share else "_share")
    conn = {p: p for p in bp}
    L = [f"* {name}: bench wrapper of {sub} written by sim/shwrap.py ({mode}"
         + (f", share {share:g}" if share else "") + "); see its docstring. Do not edit.", subckt_text(bit_net)]
    if mode == "gen":
        gp = ports(gen_net, GEN)
        L.append(subckt_text(gen_net))
        L.append(f".subckt {name} D CLK Q QB VPWR VGND")
        L += ["Egsup gsup VGND VPWR VGND 1", "Vmgsup gsup gvpwr 0", "Egclk gclk VGND CLK VGND 1", "Vmgclk gclk gclkin 0"]
        if share:
            L += [f"Fgsup VPWR VGND Vmgsup {share:.6g}", f"Fgclk CLK VGND Vmgclk {share:.6g}"]
        gconn = {"VPWR": "gvpwr", "VGND": "VGND", "CLK": "gclkin"}
        for n in ("CLKDB", "PULSE", "PULSEB"):
            gconn[n] = f"g{n.lower()}"
        for n in BIT_CLOCKS[cell]:
            L += [f"Vm{n.lower()} g{n.lower()} b{n.lower()} 0", f"F{n.lower()} g{n.lower()} VGND Vm{n.lower()} {NBITS - 1}"]
            conn[n] = f"b{n.lower()}"
        L.append(f"XG {' '.join(gconn[p] for p in gp)} {GEN}")
    elif mode == "ref":
        if cell != "cdff_sh":
            raise bench.BenchError("shwrap: the reference pulse source is for cdff_sh (PULSE/PULSEB)")
        L.append(f".subckt {name} D PULSE Q QB VPWR VGND")
        L += ["Edl dlin VGND PULSE VGND 1", "Odl dlin VGND dlout VGND dlmod",
              ".model dlmod ltra r=0 g=0 l={50*pulse_w} c={pulse_w/50} len=1", "Rdl dlout VGND 50",
              "Bp bp VGND V = min(v(PULSE,VGND), v(VPWR,VGND) - v(dlout,VGND))",
              "Bpb bpb VGND V = v(VPWR,VGND) - v(bp,VGND)", "Vmpulseb bpb bpulseb 0",
              "Vmpulse bp bpulse 0", "Fpulse PULSE VGND Vmpulse 1"]
        conn["PULSE"], conn["PULSEB"] = "bpulse", "bpulseb"
    else:
        raise bench.BenchError(f"shwrap: unknown mode {mode}")
    L.append(f"XB {' '.join(conn[p] for p in bp)} {sub}")
    L += [f".ends {name}", ""]
    text = "\n".join(L)
    if not os.path.isfile(out) or open(out).read() != text:
        bench.write_atomic(out, text)
    return name


# ------------------------------------------------------------------------------------- pulsegen shape
def measure_pulse(corner, wd=None):
    """50 % width (s) and 20-80 % rise / fall (s) of the extracted pulsegen's PULSE at `corner`, CLK 50 ps
    (20-80 %) ramps, with NBITS extracted cdff_sh bits on PULSE/PULSEB (one bit plus a mirror of NBITS-1).
    Cached in build/sh/pulse_<corner>.json under the sha256 of the (canonical) wrapper holding both netlists."""
    wd = wd or os.path.join(REPO, "build", "sh")
    os.makedirs(wd, exist_ok=True)
    wrap = os.path.join(wd, f"cdff_sh_gen_{corner}.spice")
    sub = write("cdff_sh", "gen", wrap)
    signoff.canonical_netlist(wrap)     # Magic's run-dependent order must not change the measurement
    with open(wrap, "rb") as f:
        key = hashlib.sha256(f.read()).hexdigest()
    cache = os.path.join(wd, f"pulse_{corner}.json")
    if os.path.isfile(cache):
        with open(cache) as f:
            got = json.load(f)
        if got.get("key") == key:
            return got["width"], got["rise"], got["fall"]
    cc = bench.CORNERS[corner]
    vdd = cc["vdd"]
    r = 0.05e-9 / 0.6
    e = [1e-9, 5e-9]
    clk = " ".join(f"{t:.6e} {v:.4f}" for t, v in
                   [(0, 0)] + [x for k in e for x in ((k - r / 2, 0), (k + r / 2, vdd), (k + 2e-9 - r / 2, vdd),
                                                      (k + 2e-9 + r / 2, 0))])
    wr = os.path.join(wd, f"pulse_{corner}.dat")
    deck = "\n".join([f"* pulsegen PULSE shape at {corner}", bench.lib_line(corner), f".include {wrap}",
                      f".temp {cc['temp']}", f"Vdd vdd 0 {vdd}", f"Vck ck 0 pwl({clk})", "Vd d 0 0",
                      f"X1 {' '.join({'D': 'd', 'CLK': 'ck', 'Q': 'q', 'QB': 'qb', 'VPWR': 'vdd', 'VGND': '0'}[p] for p in ports(wrap, sub))} {sub}",
                      "Cq q 0 2f", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                      "tran 1p 8n 0 5p", f"wrdata {wr} v(x1.gpulse)", ".endc", ".end"]) + "\n"
    bench.run_ngspice(deck, wd, f"pulse_{corner}")
    names, cols = bench.read_wrdata(wr)
    t, y = cols[0], cols[1]
    k = e[1]
    up = bench.crossing(t, y, vdd / 2, k - r, k + 2e-9, rising=True)
    dn = bench.crossing(t, y, vdd / 2, up, k + 3.5e-9, rising=False) if up else None
    r20 = bench.crossing(t, y, 0.2 * vdd, k - r, k + 2e-9, rising=True)
    r80 = bench.crossing(t, y, 0.8 * vdd, k - r, k + 2e-9, rising=True)
    f80 = bench.crossing(t, y, 0.8 * vdd, up or k, k + 3.5e-9, rising=False) if up else None
    f20 = bench.crossing(t, y, 0.2 * vdd, up or k, k + 3.5e-9, rising=False) if up else None
    if None in (up, dn, r20, r80, f80, f20):
        raise bench.BenchError(f"pulsegen at {corner}: no full PULSE after the CLK edge (see {wd}/pulse_{corner}.log)")
    res = {"key": key, "width": dn - up, "rise": r80 - r20, "fall": f20 - f80, "delay": up - k}
    bench.write_atomic(cache, json.dumps(res, indent=1, sort_keys=True))
    return res["width"], res["rise"], res["fall"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell", nargs="?")
    ap.add_argument("mode", nargs="?", choices=["gen", "ref"])
    ap.add_argument("out", nargs="?")
    ap.add_argument("--share", type=float, default=0.0)
    ap.add_argument("--measure-pulse", metavar="CORNER")
    a = ap.parse_args(argv)
    try:
        if a.measure_pulse:
            w, r, f = measure_pulse(a.measure_pulse)
            print(f"{a.measure_pulse}: PULSE 50 % width {w * 1e12:.1f} ps, rise {r * 1e12:.1f} ps, fall {f * 1e12:.1f} ps")
            return 0
        if not (a.cell and a.mode and a.out):
            ap.error("CELL MODE OUT or --measure-pulse CORNER")
        print(write(a.cell, a.mode, a.out, a.share))
    except (bench.BenchError, OSError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
