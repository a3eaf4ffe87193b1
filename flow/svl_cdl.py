#!/usr/bin/env python3
"""The SVL footer's m (number of series p-SW devices) as a generator parameter: writes the cpsff_svl2 schematic with
m p-SW devices, from the hand-written schematics/cpsff_svl2.cdl (m = 4, the committed and signed-off cell).

usage: flow/svl_cdl.py M OUT.cdl [--check]

The variant keeps every line of the hand-written file except the p-SW chain (devices XMRS<k>), which becomes
VGNDV -> s1 -> ... -> s<m-1> -> VGND with the same device line (W, L, gate VGND, bulk VPWR); its subcircuit is named
cpsff_svl2_m<M> (cpsff_svl2 for M = 4).  --check: also fail (exit 1) unless M = 4 reproduces the hand-written
chain exactly, device line for device line (the generator and the committed schematic agree).
Bad input: one line naming the file (exit 2), nothing written.
"""
import os
import re
import sys

from atomic import write_atomic

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SRC = os.path.join(REPO, "schematics", "cpsff_svl2.cdl")
DEV = re.compile(r"^XMRS(\d+) (\S+) VGND (\S+) VPWR (sky130_fd_pr__pfet_01v8 .*)$")


def chain(m, model):
    nodes = ["VGNDV"] + [f"s{k}" for k in range(1, m)] + ["VGND"]
    out = []
    for k in range(1, m + 1):
        out.append(f"* MRS{k}: p-SW {k} of {m}")
        out.append(f"XMRS{k} {nodes[k - 1]} VGND {nodes[k]} VPWR {model}")
    return out


def generate(m, text):
    lines = text.splitlines()
    devs = [(i, DEV.match(ln)) for i, ln in enumerate(lines) if ln.startswith("XMRS")]
    if not devs or any(d is None for _, d in devs):
        bad = next((i for i, d in devs if d is None), len(lines) - 1)
        raise ValueError(f"{SRC}:{bad + 1}: p-SW device line not in the form XMRS<k> A VGND B VPWR sky130_fd_pr__pfet_01v8 ...")
    models = {d.group(4) for _, d in devs}
    if len(models) != 1:
        raise ValueError(f"{SRC}:{devs[0][0] + 1}: p-SW devices differ in size")
    first = devs[0][0] - 1 if lines[devs[0][0] - 1].startswith("* MRS") else devs[0][0]
    last = devs[-1][0]
    name = "cpsff_svl2" if m == 4 else f"cpsff_svl2_m{m}"
    body = lines[:first] + chain(m, models.pop()) + lines[last + 1:]
    body = [re.sub(r"^(\.subckt|\.ends) cpsff_svl2\b", rf"\1 {name}", ln) for ln in body]
    return "\n".join(body) + "\n", [lines[i] for i, _ in devs]


def main(argv):
    check = "--check" in argv
    argv = [a for a in argv if a != "--check"]
    if len(argv) != 2 or not argv[0].isdigit() or int(argv[0]) < 1:
        print(__doc__.strip().splitlines()[2])
        return 2
    m, out = int(argv[0]), argv[1]
    try:
        text = open(SRC).read()
        new, hand = generate(m, text)
    except (OSError, ValueError) as e:
        print(f"svl_cdl: {e}")
        return 2
    write_atomic(out, new)
    if check:
        four, _ = generate(4, text)
        got = [ln for ln in four.splitlines() if ln.startswith("XMRS")]
        if got != hand:
            print(f"FAIL {SRC}: the generator's m = 4 chain differs from the hand-written one: {got} vs {hand}")
            return 1
        print(f"PASS {SRC}: the generator's m = 4 chain equals the hand-written one ({len(hand)} devices); wrote m = {m} to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
