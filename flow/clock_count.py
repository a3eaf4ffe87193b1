#!/usr/bin/env python3
"""Count the transistors whose GATE terminal is on a clock net, in any SPICE/CDL netlist.

stdlib only.  Understands
  * kit devices as subckt calls:  X<name> d g s b sky130_fd_pr__nfet_01v8 w=.. l=..   (Magic, our CDL)
  * M-form devices:               M<name> d g s b <model> [params]
  * '+' continuation lines, '*' comment lines, inline '$' / ';' comments, the CDL '/' separator
  * calls of other subckts defined in the same file: flattened, ports mapped to the caller's nets,
    so a clocked device inside a child counts if its gate reaches a clock net of the parent or a
    child-internal net whose own name is a clock name.

The clock nets are matched by name, case-insensitively (default CLK and CLKDB; --clock-nets a,b,c).

Usage:  clock_count.py NETLIST [--subckt NAME] [--clock-nets CLK,CLKDB] [--expect N]
Prints `<subckt>: <n> clocked of <total> transistors` per counted subckt (default: every subckt that
no other subckt of the file instantiates).  Exit 0; with --expect N exit 1 if any count differs;
exit 2 on unreadable input or an unknown --subckt.
"""
import argparse
import re
import sys

FET_RE = re.compile(r"[np]fet|^[np]mos|^[np]ch$", re.I)


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Joins '+' continuations, drops comments and blank lines. Returns the logical lines."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.lstrip()
        if not s or s.startswith("*"):
            continue
        for c in ("$", ";"):            # inline comments (ngspice '$ ', CDL ';')
            i = s.find(" " + c)
            if i >= 0:
                s = s[:i]
        s = s.strip()
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError("continuation line before any statement")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def is_fet_model(name):
    return bool(FET_RE.search(name))


def parse(text):
    """Returns (subckts, top): subckts = {lname: (name, ports, body)}; body = list of element lines."""
    subckts = {}
    top = []
    cur = None
    for s in logical_lines(text):
        tok = s.split()
        kw = tok[0].lower()
        if kw == ".subckt":
            if cur is not None:
                raise NetlistError(f"nested .subckt {tok[1]} inside {cur[0]}")
            ports = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
            cur = (tok[1], ports, [])
        elif kw == ".ends":
            if cur is None:
                raise NetlistError(".ends without .subckt")
            subckts[cur[0].lower()] = cur
            cur = None
        elif kw.startswith("."):
            continue
        else:
            (cur[2] if cur is not None else top).append(tok)
    if cur is not None:
        raise NetlistError(f".subckt {cur[0]} has no .ends")
    return subckts, top


def split_call(tok):
    """X-line -> (nodes, model). Parameters (a=b) and the CDL '/' are dropped."""
    words = [t for t in tok[1:] if t != "/" and "=" not in t]
    if not words:
        raise NetlistError(f"malformed call: {' '.join(tok)}")
    return words[:-1], words[-1]


def count(subckts, body, netmap, clock, stack=()):
    """Counts (clocked, total) transistors in `body`; netmap maps local net names to
    (is_clock) for ports; internal nets are clock if their own name is a clock name."""
    def is_clk(net):
        k = net.lower()
        if k in netmap:
            return netmap[k]
        return k in clock

    clocked = total = 0
    for tok in body:
        c = tok[0][0].upper()
        if c == "M":
            if len(tok) < 6:
                raise NetlistError(f"malformed M line: {' '.join(tok)}")
            total += 1
            clocked += is_clk(tok[2])
        elif c == "X":
            nodes, model = split_call(tok)
            sub = subckts.get(model.lower())
            if sub is not None:
                name, ports, sbody = sub
                if model.lower() in stack:
                    raise NetlistError(f"recursive subckt {model}")
                if len(ports) != len(nodes):
                    raise NetlistError(f"{tok[0]}: {len(nodes)} nodes for {name} with {len(ports)} ports")
                child = {p.lower(): is_clk(n) for p, n in zip(ports, nodes)}
                a, b = count(subckts, sbody, child, clock, stack + (model.lower(),))
                clocked += a
                total += b
            elif is_fet_model(model):
                if len(nodes) != 4:
                    raise NetlistError(f"{tok[0]}: transistor {model} with {len(nodes)} terminals, expected 4")
                total += 1
                clocked += is_clk(nodes[1])
            # other calls (resistors, capacitor subckts, unknown cells) are not transistors
    return clocked, total


def instantiated(subckts):
    used = set()
    for _, _, body in subckts.values():
        for tok in body:
            if tok[0][0].upper() == "X":
                used.add(split_call(tok)[1].lower())
    return used


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("--subckt", help="count only this subckt (case-insensitive)")
    ap.add_argument("--clock-nets", default="CLK,CLKDB", help="comma-separated clock net names")
    ap.add_argument("--expect", type=int, help="exit 1 unless every printed count equals N")
    a = ap.parse_args(argv)
    clock = {n.strip().lower() for n in a.clock_nets.split(",") if n.strip()}
    try:
        with open(a.netlist) as f:
            subckts, top = parse(f.read())
        if a.subckt:
            sel = [a.subckt.lower()]
            if sel[0] not in subckts:
                raise NetlistError(f"no subckt {a.subckt} in {a.netlist} (have: "
                                   f"{', '.join(s[0] for s in subckts.values()) or 'none'})")
        else:
            used = instantiated(subckts)
            sel = [k for k in subckts if k not in used]
        results = []
        for k in sel:
            name, ports, body = subckts[k]
            results.append((name, *count(subckts, body, {}, clock, (k,))))
        if not a.subckt and top and any(t[0][0].upper() in "MX" for t in top):
            results.append(("<top>", *count(subckts, top, {}, clock)))
        if not results:
            raise NetlistError(f"no subckt or devices in {a.netlist}")
    except (OSError, NetlistError) as e:
        print(f"clock_count: {e}", file=sys.stderr)
        return 2
    bad = False
    for name, c, t in results:
        print(f"{name}: {c} clocked of {t} transistors")
        if a.expect is not None and c != a.expect:
            print(f"clock_count: {name} has {c} clocked transistors, expected {a.expect}", file=sys.stderr)
            bad = True
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
