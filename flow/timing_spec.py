#!/usr/bin/env python3
"""A block's timing spec (issue 32): one TOML file (tests/cases/block_timing.toml for the block) holding the clock,
the input and output delays, input transition, output load, the design's limits, and each Liberty corner with its
RC corner (the kit's OpenRCX rules) and its derates. Every tool takes its numbers from here:

  load(path)             the spec, checked (a bad file or value: SpecError 'file:line: what', one line)
  sdc(c, derate)         the SDC of constraints C (spec.constraints, or a variant of them) and a corner's derates:
                         the one SDC writer (OpenROAD's placement and OpenSTA's sign-off read what it writes)
  read_sdc(text)         what an SDC applies, read back from a tool's own write_sdc
  compare(...)           what a tool applied against what the spec asks: [one line per difference]
  rc_of(cap, spefs, net) which RC corner's SPEF holds the wire capacitance a tool annotated on NET

    python3 flow/timing_spec.py [SPEC] [--corner C]     prints the SDC of SPEC at corner C (exit 2: bad spec)
stdlib only.
"""
import argparse
import collections
import os
import re
import sys
import tomllib

FLOW = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(FLOW)
SPEC = os.path.join(REPO, "tests", "cases", "block_timing.toml")
LIBERTY_DIR = os.path.join(REPO, "lib", "liberty")
# the derates of a corner: (kind, side) -> OpenSTA's set_timing_derate flags
DERATES = {"cell_late": ("-cell_delay", "-late"), "cell_early": ("-cell_delay", "-early"),
           "net_late": ("-net_delay", "-late"), "net_early": ("-net_delay", "-early")}
# the spec's sections: key -> type (float accepts an int)
SECTIONS = {"clock": {"port": str, "period": float},
            "io": {"input_delay": float, "output_delay": float, "input_transition": float, "output_load": float},
            "limits": {"max_transition": float, "max_capacitance": float, "max_fanout": int}}
CORNER_KEYS = {"liberty": str, "rc": str, "derate": dict}
# the constraints a flow takes from a spec (flat: what sdc() writes), and the optional per-port variants of them
LIMITS = tuple(SECTIONS["limits"])
OPTIONAL = {"port_transition": dict, "port_load": dict, "port_input_delay": dict}
# a value read back from an SDC equals the spec's when within this (write_sdc prints 4 decimals)
SDC_EPS = 5e-5
# a wire capacitance OpenSTA reports (pF, 5 digits) is a SPEF's when within this
CAP_EPS = 1e-5

Spec = collections.namedtuple("Spec", "path constraints corners rc")
Corner = collections.namedtuple("Corner", "name liberty rc rules derate")


class SpecError(Exception):
    """A spec that does not read: 'file:line: what'."""


def _line(text, section, key=None):
    """The line of [SECTION] (dotted, e.g. corner.ss) in TEXT, or of KEY inside it; 1 if not there."""
    lines = text.split("\n")
    start = next((i for i, ln in enumerate(lines) if re.match(rf"\s*\[\s*{re.escape(section)}\s*\]", ln)), None)
    if start is None:
        return 1
    if key is None:
        return start + 1
    for i in range(start + 1, len(lines)):
        if re.match(r"\s*\[", lines[i]):
            break
        if re.match(rf"\s*{re.escape(key)}\s*=", lines[i]):
            return i + 1
    return start + 1


def _typed(value, want):
    if want is float:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if want is int:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, want)


def load(path=SPEC, pdk_root=None, pdk=None):
    """The spec in PATH, every value checked; SpecError 'PATH:line: what' else. The RC rule files are looked up
    under PDK_ROOT/PDK (default: the environment's, /opt/pdk and sky130A)."""
    ab = os.path.abspath(path)
    rel = os.path.relpath(ab, REPO) if ab.startswith(REPO + os.sep) else path
    try:
        text = open(path).read()
    except OSError as e:
        raise SpecError(f"{rel}:1: {e.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"line (\d+)", str(e))
        raise SpecError(f"{rel}:{m.group(1) if m else 1}: {str(e).split(' (at')[0]}") from None

    def err(section, key, msg):
        return SpecError(f"{rel}:{_line(text, section, key)}: {msg}")
    unknown = sorted(set(data) - set(SECTIONS) - {"corner", "rc"})
    if unknown:
        raise err(unknown[0], None, f"unknown section [{unknown[0]}] (sections: {', '.join(list(SECTIONS) + ['corner', 'rc'])})")
    c = {}
    for section, keys in SECTIONS.items():
        got = data.get(section)
        if not isinstance(got, dict):
            raise SpecError(f"{rel}:1: no [{section}] section")
        for k in got:
            if k not in keys:
                raise err(section, k, f"[{section}] {k}: unknown key (keys: {', '.join(keys)})")
        for k, want in keys.items():
            if k not in got:
                raise err(section, None, f"[{section}] has no {k}")
            v = got[k]
            if not _typed(v, want):
                raise err(section, k, f"[{section}] {k} = {v!r}: not a {want.__name__}")
            positive = section == "limits" or k in ("period", "input_transition")
            if want is not str and (v <= 0 if positive else v < 0):
                raise err(section, k, f"[{section}] {k} = {v!r}: must be {'> 0' if positive else '>= 0'}")
            c["clock" if (section, k) == ("clock", "port") else k] = float(v) if want is float else v
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = pdk or os.environ.get("PDK", "sky130A")
    rcs = data.get("rc")
    if not isinstance(rcs, dict) or not rcs:
        raise SpecError(f"{rel}:1: no [rc.<name>] section")
    rc = {}
    for name, r in rcs.items():
        if not isinstance(r, dict) or set(r) != {"rules"} or not isinstance(r["rules"], str):
            raise err(f"rc.{name}", None, f"[rc.{name}]: needs rules = \"<OpenRCX rule file under $PDK_ROOT/$PDK>\" and nothing else")
        rc[name] = os.path.join(pdk_root, pdk, r["rules"])
    corners = {}
    for name, cn in (data.get("corner") or {}).items():
        sec = f"corner.{name}"
        if not isinstance(cn, dict):
            raise err(sec, None, f"[{sec}]: not a table")
        for k in cn:
            if k not in CORNER_KEYS:
                raise err(sec, k, f"[{sec}] {k}: unknown key (keys: {', '.join(CORNER_KEYS)})")
        for k, want in CORNER_KEYS.items():
            if k not in cn:
                raise err(sec, None, f"[{sec}] has no {k}")
            if not isinstance(cn[k], want):
                raise err(sec, k, f"[{sec}] {k} = {cn[k]!r}: not a {want.__name__}")
        lib = os.path.join(LIBERTY_DIR, cn["liberty"])
        if os.path.basename(cn["liberty"]) != cn["liberty"] or not os.path.isfile(lib):
            raise err(sec, "liberty", f"[{sec}] liberty {cn['liberty']!r}: no such file in lib/liberty/")
        if cn["rc"] not in rc:
            raise err(sec, "rc", f"[{sec}] rc {cn['rc']!r}: no [rc.{cn['rc']}] (RC corners: {', '.join(rc)})")
        d = cn["derate"]
        if set(d) != set(DERATES) or not all(_typed(v, float) and v > 0 for v in d.values()):
            raise err(sec, "derate", f"[{sec}] derate: needs {', '.join(DERATES)}, each a number > 0")
        corners[name] = Corner(name, lib, cn["rc"], rc[cn["rc"]], {k: float(v) for k, v in d.items()})
    if not corners:
        raise SpecError(f"{rel}:1: no [corner.<name>] section")
    return Spec(path, c, corners, rc)


def library_name(path):
    """The name of the Liberty library in PATH (its first `library (name)`)."""
    with open(path) as f:
        m = re.search(r"^\s*library\s*\(\s*\"?([^\s\")]+)", f.read(), re.M)
    return m.group(1) if m else None


# ---- the SDC writer
def sdc(c, derate=None):
    """The SDC of constraints C (the keys of spec.constraints, any LIMITS left out, OPTIONAL per-port variants) and
    DERATE ({cell_late: f, ...}, any subset; None: none). A port C names that the design lacks is an error."""
    ports = [c["clock"], *c.get("port_transition", {}), *c.get("port_load", {}), *c.get("port_input_delay", {})]
    lines = [f'foreach p {{{" ".join(ports)}}} {{ if {{[get_ports -quiet $p] eq ""}} {{ error "no port $p in the design" }} }}',
             f"create_clock -name {c['clock']} -period {c['period']} [get_ports {c['clock']}]",
             f"set_input_transition {c['input_transition']} [all_inputs]"]
    lines += [f"set_input_transition {v} [get_ports {{{p}}}]" for p, v in c.get("port_transition", {}).items()]
    lines += [f"set_input_delay {c['input_delay']} -clock {c['clock']} [delete_from_list [all_inputs] [get_ports {c['clock']}]]"]
    lines += [f"set_input_delay {v} -clock {c['clock']} [get_ports {{{p}}}]" for p, v in c.get("port_input_delay", {}).items()]
    lines += [f"set_output_delay {c['output_delay']} -clock {c['clock']} [all_outputs]",
              f"set_load {c['output_load']} [all_outputs]"]
    lines += [f"set_load {v} [get_ports {{{p}}}]" for p, v in c.get("port_load", {}).items()]
    lines += [f"set_{k} {c[k]} [current_design]" for k in LIMITS if k in c]
    lines += [f"set_timing_derate {' '.join(DERATES[k])} {v}" for k, v in (derate or {}).items()]
    return "\n".join(lines)


# ---- reading back what a tool applied (its own write_sdc)
def _ports(arg):
    m = re.fullmatch(r"\[get_ports (?:\{([^}]*)\}|([^\s\]{}]+))\]", arg.strip())
    return (m.group(1) or m.group(2)).split() if m else None


def read_sdc(text, where):
    """What the SDC TEXT (a tool's write_sdc) applies: {clocks: {name: (ports, period)}, input_delay, output_delay,
    input_transition, load: {port: {(min|max, rise|fall): value}}, derate: {(cell|net|check, early|late): value},
    limits: {max_transition: v, ...}, other: [lines it holds beside these]}. WHERE names TEXT in errors."""
    out = {"clocks": {}, "input_delay": {}, "output_delay": {}, "input_transition": {}, "load": {}, "derate": {},
           "limits": {}, "other": []}
    text = re.sub(r"\\\n", " ", text)
    for n, ln in enumerate(text.split("\n"), 1):
        s = ln.strip()
        if not s or s.startswith("#") or s.startswith("current_design") or s.startswith("set_units"):
            continue
        words = s.split()
        cmd = words[0]
        try:
            if cmd == "create_clock":
                name = re.search(r"-name (\S+)", s).group(1)
                period = float(re.search(r"-period (\S+)", s).group(1))
                out["clocks"][name] = (_ports(s[s.index("[get_ports"):]), period)
            elif cmd in ("set_input_delay", "set_output_delay", "set_input_transition", "set_load"):
                key = {"set_input_delay": "input_delay", "set_output_delay": "output_delay",
                       "set_input_transition": "input_transition", "set_load": "load"}[cmd]
                ports = _ports(s[s.index("[get_ports"):])
                flags = set(re.findall(r"(?<!\S)-(min|max|rise|fall)\b", s))
                # the value: the first bare number after the command
                value = float(next(w for w in words[1:] if re.fullmatch(r"-?[\d.]+(?:e[-+]?\d+)?", w)))
                mm = [x for x in ("min", "max") if x in flags] or ["min", "max"]
                rf = [x for x in ("rise", "fall") if x in flags] or ["rise", "fall"]
                for p in ports:
                    for a in mm:
                        for b in rf:
                            out[key].setdefault(p, {})[a, b] = value
            elif cmd == "set_timing_derate":
                kinds = [k for k, f in (("cell", "-cell_delay"), ("net", "-net_delay"), ("check", "-cell_check"))
                         if f in words] or ["cell", "net"]
                sides = [x for x in ("early", "late") if f"-{x}" in words] or ["early", "late"]
                value = float(words[-1])
                for k in kinds:
                    for x in sides:
                        out["derate"][k, x] = value
            elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout") and words[-1] == "[current_design]":
                out["limits"][cmd[len("set_"):]] = float(words[-2])
            else:
                out["other"].append(f"{where}:{n}: {s}")
        except (AttributeError, ValueError, StopIteration, TypeError):
            raise SpecError(f"{where}:{n}: does not read: {s}") from None
    return out


def _near(a, b):
    return a is not None and abs(a - b) <= SDC_EPS


def compare(applied, c, derate, inputs, outputs):
    """What a tool applied (read_sdc) against constraints C and DERATE (None: none) of the spec, for a design with
    ports INPUTS and OUTPUTS (the tool's own lists): [one line per difference]; [] when the tool applied the spec."""
    diff = []
    clock = c["clock"]
    clocks = applied["clocks"]
    if set(clocks) != {clock}:
        diff.append(f"clocks {sorted(clocks)}, the spec's: [{clock!r}]")
    if clock in clocks:
        ports, period = clocks[clock]
        if ports != [clock]:
            diff.append(f"clock {clock} on ports {ports}, the spec's: [{clock!r}]")
        if not _near(period, c["period"]):
            diff.append(f"clock {clock} period {period:g} ns, the spec's {c['period']:g} ns")

    def per_port(key, ports, want, unit):
        got = applied[key]
        for p in sorted(set(got) - set(ports)):
            diff.append(f"{key} on {p} ({got[p]}), which the spec gives none")
        for p in ports:
            w = want(p)
            vals = got.get(p, {})
            bad = sorted({v for cond, v in vals.items() if not _near(v, w)})
            if len(vals) < 4 or bad:
                diff.append(f"{key} of {p}: {', '.join(f'{v:g}' for v in bad) or 'not set for every edge'} {unit}, "
                            f"the spec's {w:g} {unit}")
    data_in = [p for p in inputs if p != clock]
    per_port("input_delay", data_in, lambda p: c.get("port_input_delay", {}).get(p, c["input_delay"]), "ns")
    per_port("output_delay", outputs, lambda p: c["output_delay"], "ns")
    per_port("input_transition", inputs, lambda p: c.get("port_transition", {}).get(p, c["input_transition"]), "ns")
    per_port("load", outputs, lambda p: c.get("port_load", {}).get(p, c["output_load"]), "pF")
    want = {(k.split("_")[0], k.split("_")[1]): v for k, v in (derate or {}).items()}
    for key in sorted(set(want) | set(applied["derate"]) | {(k, x) for k in ("cell", "net") for x in ("early", "late")}):
        w, g = want.get(key, 1.0), applied["derate"].get(key, 1.0)
        if not _near(g, w):
            diff.append(f"derate {key[0]} {key[1]} {g:g}" + (" (none applied)" if key not in applied["derate"] else "")
                        + f", the spec's {w:g}" + (" (none)" if key not in want else ""))
    for k in LIMITS:
        g = applied["limits"].get(k)
        if k in c and not _near(g, c[k]):
            diff.append(f"{k} {'not applied' if g is None else f'{g:g}'}, the spec's {c[k]:g}")
        elif k not in c and g is not None:
            diff.append(f"{k} {g:g}, which the spec does not set")
    diff += [f"{x}: not in the spec" for x in applied["other"]]
    return diff


def rc_of(cap, spefs, net):
    """The RC corner (a key of SPEFS {rc: SPEF path}) whose SPEF gives NET the wire capacitance CAP (pF, as OpenSTA
    reports it), or None; with every SPEF's value, for the record."""
    found = {}
    for rc, path in spefs.items():
        text = open(path).read()
        unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
        scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()]
        names = {v: k for k, v in re.findall(r"^\*(\d+)\s+(\S+)$", text, re.M)}
        ref = f"*{names[net]}" if net in names else net
        m = re.search(rf"^\*D_NET\s+{re.escape(ref)}\s+(\S+)", text, re.M)
        found[rc] = float(m.group(1)) * scale if m else None
    hits = [rc for rc, v in found.items() if v is not None and abs(v - cap) <= CAP_EPS]
    return (hits[0] if len(hits) == 1 else None), found


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("spec", nargs="?", default=SPEC)
    ap.add_argument("--corner", help="a corner of the spec: its derates too")
    a = ap.parse_args(argv)
    try:
        s = load(a.spec)
        if a.corner is not None and a.corner not in s.corners:
            raise SpecError(f"{os.path.relpath(a.spec, REPO)}:1: no [corner.{a.corner}] (corners: {', '.join(s.corners)})")
    except SpecError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    print(sdc(s.constraints, s.corners[a.corner].derate if a.corner else None))
    return 0


if __name__ == "__main__":
    sys.exit(main())
