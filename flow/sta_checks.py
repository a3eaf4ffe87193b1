#!/usr/bin/env python3
"""OpenSTA's design-rule checks (max slew, max capacitance, max fanout) read section by section.

check_types_tcl(case) is the Tcl that prints one report between two marker lines:
  CHECK_TYPES_BEGIN <case> max_count <N>
  report_units                      (the units every value below is printed in)
  report_check_types -max_slew -max_capacitance -max_fanout -max_count N -digits DIGITS
  CHECK_TYPES_END <case> max_slew <n> max_capacitance <n> max_fanout <n>   (OpenSTA's own violation counts)
N is one more than the design's pins and ports, so every checked pin is listed with its MET/VIOLATED status.
Not -violators: OpenSTA 3.1 drops from that list (and from sta::max_capacitance_violation_count) a pin whose
slack is within its fuzzy tolerance of zero, 1e-15 in SI units, i.e. a capacitance overload under 1 fF, which is
a third of a flip-flop's Q limit here.

parse(text, case, required) reads that report; anything it cannot read (a line outside a section, a row that
does not parse, a required section missing, a unit it does not know, a listing cut at max_count, fewer rows
VIOLATED than OpenSTA counts) raises CheckTypesError naming the line, never a silent zero.
Values come back in the report's units: slew in ns, capacitance in fF, fanout as a count.
stdlib only.
"""
import collections
import re
from decimal import Decimal

# section header -> (kind, column title, unit quantity in report_units, unit shown, its power of ten)
SECTIONS = {
    "max slew": ("max_slew", "Slew", "time", "ns", -9),
    "max capacitance": ("max_capacitance", "Cap", "capacitance", "fF", -15),
    "max fanout": ("max_fanout", "Fanout", None, "", 0),
}
KINDS = [k for k, *_ in SECTIONS.values()]
UNIT = {k: u for k, _, _, u, _ in SECTIONS.values()}
EXP = {k: e for k, _, _, _, e in SECTIONS.values()}
PREFIX = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0}
SUFFIX = {"time": "s", "capacitance": "F"}
# digits of every value of the report (in the report's units: one printed digit is 10**-DIGITS ns or pF)
DIGITS = 4
# OpenSTA's fuzzyEqual: |v| < 1e-15 (SI units) counts as zero
FUZZY_SI = -15

Check = collections.namedtuple("Check", "pin limit value slack violated")


class CheckTypesError(Exception):
    pass


def check_types_tcl(case):
    return f"""set ct_max_count [expr {{[llength [get_pins -hierarchical *]] + [llength [get_ports *]] + 1}}]
puts "CHECK_TYPES_BEGIN {case} max_count $ct_max_count"
report_units
report_check_types -max_slew -max_capacitance -max_fanout -max_count $ct_max_count -digits {DIGITS}
puts "CHECK_TYPES_END {case} max_slew [sta::max_slew_violation_count] max_capacitance [sta::max_capacitance_violation_count] max_fanout [sta::max_fanout_violation_count]"
"""


def required_kinds(liberty_text):
    """The kinds whose section must be in the report: slew and capacitance, fanout when the Liberty limits it."""
    return KINDS[:2] + (["max_fanout"] if re.search(r"\bmax_fanout\s*:", liberty_text) else [])


def _scaled(num, shift):
    d = Decimal(num).scaleb(shift)
    return Decimal(format(d, "f"))


def parse(text, case, required, where="report"):
    """{kind: {"rows": [Check], "violations": [Check], "sta_count": n, "unit": u}} for every section present."""
    b = re.search(rf"^CHECK_TYPES_BEGIN {re.escape(case)} max_count (\d+)\n", text, re.M)
    if not b:
        raise CheckTypesError(f"{where}: no CHECK_TYPES_BEGIN {case} line")
    e = re.compile(rf"^CHECK_TYPES_END {re.escape(case)} (.*)$", re.M).search(text, b.end())
    first = text.count("\n", 0, b.end()) + 1
    if not e:
        raise CheckTypesError(f"{where}:{first - 1}: report {case} has no CHECK_TYPES_END line (cut short)")
    max_count = int(b.group(1))
    counts = dict(re.findall(r"(\w+) (\d+)", e.group(1)))
    if sorted(counts) != sorted(KINDS):
        raise CheckTypesError(f"{where}:{text.count(chr(10), 0, e.start()) + 1}: CHECK_TYPES_END needs one count of each of {', '.join(KINDS)}: {e.group(1)!r}")
    units, kinds = {}, {}
    cur, expect = None, None
    for n, line in enumerate(text[b.end():e.start()].split("\n"), first):
        if not line.strip():
            continue
        u = re.fullmatch(r" (\w+) 1(\S*)", line)
        if u and cur is None:
            units[u.group(1)] = u.group(2)
            continue
        if line in SECTIONS:
            kind, col, quantity, unit, exp = SECTIONS[line]
            if kind in kinds:
                raise CheckTypesError(f"{where}:{n}: a second {line!r} section")
            shift = 0
            if quantity:
                sym = units.get(quantity, "?")
                suffix = SUFFIX[quantity]
                if not (sym.endswith(suffix) and sym[: -len(suffix)] in PREFIX):
                    raise CheckTypesError(f"{where}:{n}: {line!r}: unknown {quantity} unit 1{sym} (report_units)")
                shift = PREFIX[sym[: -len(suffix)]] - exp
            cur, expect = (kind, col, shift), "header"
            kinds[kind] = []
            continue
        if cur is None:
            raise CheckTypesError(f"{where}:{n}: line outside a section: {line.strip()!r}")
        kind, col, shift = cur
        if expect == "header":
            if not re.fullmatch(rf"Pin\s+Limit\s+{col}\s+Slack", line):
                raise CheckTypesError(f"{where}:{n}: {kind}: expected the column titles Pin Limit {col} Slack, got {line.strip()!r}")
            expect = "rule"
            continue
        if expect == "rule":
            if not re.fullmatch(r"-+", line):
                raise CheckTypesError(f"{where}:{n}: {kind}: expected a rule of dashes, got {line.strip()!r}")
            expect = "rows"
            continue
        num = r"(-?\d+(?:\.\d+)?)"
        r = re.fullmatch(rf"(\S+)\s+{num}\s+{num}\s+(?:{num}\s+)?\((MET|VIOLATED)\)", line.strip())
        # OpenSTA 3.1 prints no slack for a violated fanout row
        if not r or (r.group(4) is None and not (kind == "max_fanout" and r.group(5) == "VIOLATED")):
            raise CheckTypesError(f"{where}:{n}: {kind}: row does not parse: {line.strip()!r}")
        pin, status = r.group(1), r.group(5)
        limit, value = _scaled(r.group(2), shift), _scaled(r.group(3), shift)
        slack = _scaled(r.group(4), shift) if r.group(4) is not None else None
        violated = status == "VIOLATED"
        # a max check: over the limit is VIOLATED; a value printed equal to its limit may be either
        if (value > limit or (slack is not None and slack < 0)) and not violated \
                or (value < limit or (slack is not None and slack > 0)) and violated:
            raise CheckTypesError(f"{where}:{n}: {kind}: {pin} is {status} with value {value}, limit {limit}, slack {slack}")
        kinds[kind].append(Check(pin, limit, value, slack, violated))
    if cur is not None and expect != "rows":
        raise CheckTypesError(f"{where}: {cur[0]}: section ends before its rows")
    out = {}
    for kind in KINDS:
        rows = kinds.get(kind)
        if rows is None:
            if kind in required:
                raise CheckTypesError(f"{where}: report {case} has no {kind.replace('_', ' ')} section")
            if int(counts[kind]):
                raise CheckTypesError(f"{where}: OpenSTA counts {counts[kind]} {kind} violations, the report {case} has no section for them")
            continue
        if not rows:
            raise CheckTypesError(f"{where}: {kind} section of {case} has no rows")
        if len(rows) >= max_count:
            raise CheckTypesError(f"{where}: {kind} section of {case} has {len(rows)} rows, max_count {max_count}: listing cut")
        viol = [c for c in rows if c.violated]
        sta = int(counts[kind])
        # OpenSTA's count leaves out violations within its fuzzy zero (see the docstring), give or take the last
        # printed digit (none for a count); every other one it counts
        step = lambda d: Decimal(1).scaleb(d.as_tuple().exponent) if d.as_tuple().exponent < 0 else 0
        fuzzy = [c for c in viol if c.value - c.limit <= Decimal(1).scaleb(FUZZY_SI - EXP[kind]) + step(c.value)]
        if not (sta <= len(viol) <= sta + len(fuzzy)):
            raise CheckTypesError(f"{where}: {kind} of {case}: {len(viol)} rows VIOLATED, OpenSTA counts {sta}")
        out[kind] = {"rows": rows, "violations": viol, "sta_count": sta, "unit": UNIT[kind]}
    return out


def fmt(kind, c):
    """One check as the report names it: `ce/A0 1.8455 ns > 1.5000 ns`, `r0/Q 4.1 fF > 3.0 fF`, `b0/X fanout 2 > 1`."""
    rel = ">" if c.violated else "<="
    if kind == "max_fanout":
        return f"{c.pin} fanout {c.value} {rel} {c.limit}"
    return f"{c.pin} {c.value} {UNIT[kind]} {rel} {c.limit} {UNIT[kind]}"


def worst(rows):
    """The row nearest its limit, or furthest past it (the least limit - value)."""
    return min(rows, key=lambda c: c.limit - c.value)


def kind_check(corner, kind):
    """The name of one kind's check at one corner."""
    return f"{corner}: 0 {kind} violations"


def per_kind(corner, parsed):
    """[(kind, ok, name, measured)]: per kind of the report, the check kind_check() (a gate of the block stage: any
    pin past its limit fails it)."""
    out = []
    for kind in KINDS:
        if kind not in parsed:
            continue
        p = parsed[kind]
        v = p["violations"]
        measured = f"count {len(v)}, worst {fmt(kind, worst(p['rows']))}"
        if p["sta_count"] != len(v):
            measured += f" (OpenSTA's own count {p['sta_count']}: it drops overloads within 1e-15 SI of the limit)"
        out.append((kind, not v, kind_check(corner, kind), measured))
    return out
