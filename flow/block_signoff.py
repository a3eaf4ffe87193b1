#!/usr/bin/env python3
"""Timing sign-off of a block at one corner (issue 28): OpenSTA on a structural Verilog netlist with one of the
committed Liberty files (and the routed block's SPEF of the corner's RC corner, if given) under the block's timing
spec (issue 32: tests/cases/block_timing.toml, read by flow/timing_spec.py: the SDC and the corner's derates), read
into a verdict. OpenSTA also writes back what it applied: its own write_sdc, the library it linked, the design's
ports and the clock net's wire capacitance, which tests/run_block.py compares with the spec.

The verdict lists every violation: each pin past a max_slew, max_capacitance or max_fanout limit (the Liberty's or
the constraints': OpenSTA's report_check_types, read by flow/sta_checks.py), worst setup slack < 0, worst hold slack
< 0, and a report that does not read. A limit is a limit: no kind is a note.

    python3 flow/block_signoff.py NETLIST --top TOP --corner tt|ss [--spef FILE] [--liberty FILE] [--set KEY=VALUE]...
        [--spec FILE] [--workdir DIR] [--black-box CELL]...
prints one line per violation; exit 0 none, 1 violations, 2 bad input (`ERROR: file:line: ...`, one line: a netlist
that does not exist, does not read or does not link, a corner without a committed Liberty, a SPEF that does not
read, a constraint naming what the design does not have, a spec that does not read) or a tool that could not run.
An instance whose cell has no Liberty is not linked (it would be a black box: untimed, no limits on its pins)
unless its cell is named by --black-box (black_boxes=), as the block's slice is while it has no Liberty.

sign_off() is the one function both the CLI and tests/run_block.py call; sign_off_corners() is the sign-off over
several corners (it fails if any corner fails). Every tool run goes through flow/signoff.py _run (flow/guards.py).
stdlib only.
"""
import argparse
import collections
import os
import re
import sys

import guards
import signoff
import sta_checks
import timing_spec

FLOW = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(FLOW)
# The constraints every caller takes, from the block's timing spec: spec().constraints holds the required keys of
# REQUIRED and the design limits of timing_spec.LIMITS; a variant may drop a limit or add timing_spec.OPTIONAL's
# per-port values (port_transition, port_load, port_input_delay).
REQUIRED = ("clock", "period", "input_transition", "input_delay", "output_delay", "output_load")
OPTIONAL = dict(timing_spec.OPTIONAL, max_fanout=int, max_transition=float, max_capacitance=float)
_SPECS = {}


def spec(path=None):
    """The timing spec in PATH (default tests/cases/block_timing.toml), read once; InputError if it does not read."""
    path = os.path.abspath(path or timing_spec.SPEC)
    if path not in _SPECS:
        try:
            _SPECS[path] = timing_spec.load(path)
        except timing_spec.SpecError as e:
            raise InputError(str(e)) from None
    return _SPECS[path]


# the design limit of the constraints on each kind of sta_checks
LIMIT_KEY = {"max_slew": "max_transition", "max_capacitance": "max_capacitance", "max_fanout": "max_fanout"}
# the kinds of a violation besides the limits of sta_checks.KINDS
TIMING = ("setup", "hold")
REPORT = "report"

Violation = collections.namedtuple("Violation", "kind pin value limit unit text")


class InputError(Exception):
    """Bad input: 'file:line: what' (the CLI's exit 2)."""


class Verdict(collections.namedtuple("Verdict", "corner violations setup hold checks out log black_boxes sdc")):
    """One corner's sign-off: violations [Violation]; setup, hold: (worst slack ns, endpoint) or None (no timed
    path); checks: sta_checks.parse() of the design-rule report (None if it did not read); out: OpenSTA's output;
    sdc: the path of OpenSTA's write_sdc (what it applied), or None."""

    @property
    def ok(self):
        return not self.violations

    def lines(self):
        return [f"{self.corner}: {v.text}" for v in self.violations]


def _where(spec_path=None):
    """'file:1' of the spec: where the constraints come from (an error names it)."""
    return f"{os.path.relpath(os.path.abspath(spec_path or timing_spec.SPEC), REPO)}:1"


def corner_of(corner, spec_path=None):
    """The spec's corner CORNER (timing_spec.Corner); InputError naming the spec if it has none."""
    s = spec(spec_path)
    if corner not in s.corners:
        raise InputError(f"{_where(spec_path)}: corner {corner!r} has no committed Liberty in the timing spec "
                         f"(corners: {', '.join(s.corners)})")
    return s.corners[corner]


def liberty(corner, path=None, spec_path=None):
    """The Liberty file of CORNER: PATH if given (another file of that corner), else the spec's committed one."""
    if path is not None:
        if not os.path.isfile(path):
            raise InputError(f"{path}:1: Liberty does not exist")
        return os.path.abspath(path)
    return corner_of(corner, spec_path).liberty


def checked_constraints(constraints, spec_path=None):
    """CONSTRAINTS with REQUIRED's keys all given and the optional ones of the right type; else InputError."""
    c = dict(constraints)
    where = _where(spec_path)
    missing = [k for k in REQUIRED if k not in c]
    unknown = [k for k in c if k not in REQUIRED and k not in OPTIONAL]
    if missing or unknown:
        raise InputError(f"{where}: constraints: " + "; ".join(
            ([f"missing {', '.join(missing)}"] if missing else []) + ([f"unknown {', '.join(unknown)}"] if unknown else [])))
    for k, v in c.items():
        want = OPTIONAL.get(k, str if k == "clock" else float)
        ok = isinstance(v, want) or want is float and isinstance(v, int) and not isinstance(v, bool)
        if not ok or want is dict and not all(isinstance(x, (int, float)) for x in v.values()):
            raise InputError(f"{where}: constraint {k} = {v!r}: not a {want.__name__}")
    return c


def sta_tcl(netlist, top, lib, spef, c, case, derate, applied, propagated=False):
    """The OpenSTA script: inputs (each failure a SIGNOFF_INPUT_ERROR line), constraints and derates (the spec's SDC,
    timing_spec.sdc), then the reports: what OpenSTA applied (its write_sdc into APPLIED, the library it linked, the
    design's ports), worst setup and hold slack with their endpoints, the clock net's load, the design-rule report
    (case CASE)."""
    inputs = [("liberty", f"read_liberty {{{lib}}}"), ("netlist", f"read_verilog {{{netlist}}}"),
              ("link", f"link_design {{{top}}}")]
    if spef:
        inputs.append(("spef", f"read_spef {{{spef}}}"))
    # propagated: the clock's own net delays instead of the spec's ideal clock (what the spec does not hold, measured)
    inputs.append(("constraints", timing_spec.sdc(c, derate) + ("\nset_propagated_clock [all_clocks]" if propagated else "")))
    text = "".join(f'if {{[catch {{\n{body}\n}} err]}} {{ puts "SIGNOFF_INPUT_ERROR {what}: $err"; exit 2 }}\n'
                   f'puts "SIGNOFF_DONE {what}"\n' for what, body in inputs)
    # the design's worst slack (ns, to 1 fs: a planted case just past zero reads as such) and the endpoint of its
    # worst path; none without a timed path
    # (OpenSTA 3.1 crashes in worst_slack_cmd called while a path end of find_timing_paths is held: slack first)
    worst = "\n".join(f"""set ws [sta::format_time [sta::worst_slack_cmd {side}] 6]
set pe [lindex [find_timing_paths -path_delay {side} -group_path_count 1 -sort_by_slack] 0]
if {{$pe eq ""}} {{ puts "WORST_{name} none" }} else {{ puts "WORST_{name} $ws [get_full_name [get_property $pe endpoint]]" }}
unset pe"""
                      for side, name in (("max", "SETUP"), ("min", "HOLD")))
    return f"""{text}if {{[catch {{
write_sdc -no_timestamp {{{applied}}}
puts "SIGNOFF_LIBRARY [get_name [lindex [get_libs *] 0]]"
foreach dir {{inputs outputs}} {{ set ps {{}}; foreach p [all_$dir] {{ lappend ps [get_full_name $p] }}; puts "SIGNOFF_[string toupper $dir] [lsort $ps]" }}
report_checks -path_delay max -digits 3 -format end
report_checks -path_delay min -digits 3 -format end
{worst}
report_net -digits 5 {c['clock']}
{sta_checks.check_types_tcl(case)}}} err]}} {{ puts "STA_SCRIPT_ERROR: $err"; exit 2 }}
puts "SIGNOFF_END"
exit
"""


# the inputs in the order the script reads them: the first that fails is the error
INPUTS = ("liberty", "netlist", "link", "spef", "constraints")


def _input_error(out, lib, netlist, spef, top, black_boxes):
    """InputError for OpenSTA's output OUT when an input did not read or link, else None. A warning on the netlist's
    own lines (a cell with no Liberty: a black box, a pin the cell does not have) is a netlist that does not link.
    (OpenSTA's warnings and our markers come through two pipes: their order in OUT is not the order printed.)"""
    place = {"liberty": lib, "netlist": netlist, "link": netlist, "spef": spef, "constraints": netlist}
    found = []
    for m in re.finditer(r"^SIGNOFF_INPUT_ERROR (\w+): (?:Error:? (?:\d+ )?)?(.*)$", out, re.M):
        at = re.match(r"(\S+) line (\d+), (.*)", m.group(2))
        msg = f"{at.group(1)}:{at.group(2)}: {at.group(3)}" if at else f"{place[m.group(1)]}:1: {m.group(1)} ({top}): {m.group(2)}"
        found.append((INPUTS.index(m.group(1)), msg))
    for w in re.finditer(r"^Warning:? (?:\d+: )?(\S+) line (\d+), (.*)$", out, re.M):
        bb = re.match(r"module (\S+) not found\. Creating black box for (\S+)\.", w.group(3))
        if os.path.abspath(w.group(1)) != netlist or bb and bb.group(1) in black_boxes:
            continue
        msg = f"instance {bb.group(2)}: cell {bb.group(1)} has no Liberty (not linked)" if bb else w.group(3)
        found.append((INPUTS.index("link"), f"{w.group(1)}:{w.group(2)}: {msg}"))
    return InputError(min(found, key=lambda f: f[0])[1]) if found else None


def run_sta(netlist, top, corner, spef=None, constraints=None, workdir=None, case=None, black_boxes=(), lib=None,
            derate=None, spec_path=None, propagated=False):
    """OpenSTA on NETLIST at CORNER under CONSTRAINTS (default: the spec's) and DERATE (default: the spec corner's;
    {}: none); returns (output, log path, applied SDC path). Raises InputError for bad input, signoff.SignoffError
    when the tool cannot run (a hang guard that fires: signoff.SignoffHang)."""
    lib = liberty(corner, lib, spec_path)
    if derate is None:
        derate = corner_of(corner, spec_path).derate
    c = checked_constraints(spec(spec_path).constraints if constraints is None else constraints, spec_path)
    for path, what in ((netlist, "netlist"), (spef, "SPEF")):
        if path is not None and not os.path.isfile(path):
            raise InputError(f"{path}:1: {what} does not exist")
    netlist = os.path.abspath(netlist)
    spef = os.path.abspath(spef) if spef else None
    wd = os.path.abspath(workdir or os.path.join(REPO, "build", "block_signoff", top))
    os.makedirs(wd, exist_ok=True)
    tcl, log = os.path.join(wd, f"sta_{corner}.tcl"), os.path.join(wd, f"sta_{corner}.log")
    applied = os.path.join(wd, f"applied_{corner}.sdc")
    if os.path.exists(applied):
        os.remove(applied)
    with open(tcl, "w") as f:
        f.write(sta_tcl(netlist, top, lib, spef, c, case or corner, derate, applied, propagated))
    _, out = signoff._run([signoff._tool("sta"), "-no_init", "-no_splash", "-exit", tcl], wd, "openroad", log=log,
                          what=f"sta {top} {corner}")
    err = _input_error(out, lib, netlist, spef, top, set(black_boxes))
    if err:
        raise err
    return out, log, applied


def verdict_of(out, corner, c, where, case=None, black_boxes=(), lib=None, spec_path=None):
    """The Verdict of OpenSTA's output OUT (run_sta) under constraints C; WHERE names the output in errors."""
    violations = []

    def report(msg):
        violations.append(Violation(REPORT, None, None, None, None, f"report does not read: {msg}"))
    tool_err = re.search(r"^STA_SCRIPT_ERROR: .*", out, re.M)
    if tool_err:
        report(f"{where}: {tool_err.group(0)}")
    elif not re.search(r"^SIGNOFF_END$", out, re.M):
        report(f"{where}: OpenSTA stopped before the end of its script (no SIGNOFF_END line: it crashed or was cut)")
    worst = {}
    for kind in TIMING:
        m = re.search(rf"^WORST_{kind.upper()} (?:none|(-?[\d.]+(?:e[-+]?\d+)?) (\S+))$", out, re.M)
        if not m:
            report(f"{where}: no WORST_{kind.upper()} line")
            worst[kind] = None
            continue
        worst[kind] = (float(m.group(1)), m.group(2)) if m.group(1) else None
        if worst[kind] and worst[kind][0] < 0:
            violations.append(Violation(kind, m.group(2), worst[kind][0], 0.0, "ns",
                                        f"{kind} slack {m.group(1)} ns < 0 at {m.group(2)}"))
    lib_text = open(liberty(corner, lib, spec_path)).read()
    # a limit set by the constraints is checked as one of the Liberty's: its section must be there
    required = sorted(set(sta_checks.required_kinds(lib_text)) | {k for k, key in LIMIT_KEY.items() if key in c})
    try:
        checks = sta_checks.parse(out, case or corner, required, where)
    except sta_checks.CheckTypesError as e:
        checks = None
        report(str(e))
    for kind in sta_checks.KINDS:
        for chk in (checks or {}).get(kind, {}).get("violations", []):
            violations.append(Violation(kind, chk.pin, chk.value, chk.limit, sta_checks.UNIT[kind],
                                        f"{kind} {sta_checks.fmt(kind, chk)}"))
    boxes = sorted(set(re.findall(r"module (\S+) not found\. Creating black box for (\S+)\.", out)))
    return Verdict(corner, violations, worst["setup"], worst["hold"], checks, out, where, boxes, None)


def sign_off(netlist, top, corner, spef=None, constraints=None, workdir=None, black_boxes=(), case=None, lib=None,
             derate=None, spec_path=None, propagated=False):
    """The Verdict of NETLIST (module TOP) at CORNER (a corner of the spec), with SPEF if given (else pin loads only),
    against the spec's Liberty of CORNER or the file LIB, under CONSTRAINTS and DERATE (run_sta's defaults);
    propagated: the clock timed through its own net (not the spec's ideal clock)."""
    c = checked_constraints(spec(spec_path).constraints if constraints is None else constraints, spec_path)
    out, log, applied = run_sta(netlist, top, corner, spef, c, workdir, case, black_boxes, lib, derate, spec_path,
                                propagated)
    v = verdict_of(out, corner, c, os.path.relpath(log, REPO), case, black_boxes, lib, spec_path)
    return v._replace(sdc=applied)


def sign_off_corners(verdicts):
    """The sign-off over several corners ({corner: Verdict}): (ok, [corners that fail], lines of their violations).
    One corner that fails fails it."""
    failing = [cn for cn, v in verdicts.items() if not v.ok]
    return not failing and bool(verdicts), failing, [ln for cn in failing for ln in verdicts[cn].lines()]


def _setting(text, spec_path=None):
    """--set KEY=VALUE: a scalar constraint or PORT entry of port_transition / port_load / port_input_delay
    (port_load.q0=0.003)."""
    key, sep, value = text.partition("=")
    where = _where(spec_path)
    if not sep:
        raise InputError(f"{where}: --set {text}: not KEY=VALUE")
    try:
        v = int(value) if key == "max_fanout" else value if key == "clock" else float(value)
    except ValueError:
        raise InputError(f"{where}: --set {text}: {value!r} is not a number") from None
    key = key.split(".", 1)
    if len(key) == 2 and OPTIONAL.get(key[0]) is not dict:
        raise InputError(f"{where}: --set {text}: only {', '.join(k for k, t in OPTIONAL.items() if t is dict)} take .PORT")
    return key, v


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist")
    ap.add_argument("--top", required=True)
    ap.add_argument("--corner", required=True, help="a corner of the timing spec (tt, ss)")
    ap.add_argument("--spef", help="parasitics of the routed block (default: none, pin loads only)")
    ap.add_argument("--liberty", help="the corner's Liberty file (default: the committed one)")
    ap.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                    help=f"a constraint other than the spec's ({', '.join(REQUIRED + tuple(OPTIONAL))}; "
                         "port_transition.PORT=ns, port_load.PORT=pF, port_input_delay.PORT=ns)")
    ap.add_argument("--spec", help=f"the timing spec (default {os.path.relpath(timing_spec.SPEC, REPO)})")
    ap.add_argument("--black-box", action="append", default=[], metavar="CELL",
                    help="a cell allowed without Liberty (its instances untimed)")
    ap.add_argument("--workdir", help="work dir (default build/block_signoff/<top>)")
    a = ap.parse_args(argv)
    try:
        c = dict(spec(a.spec).constraints)
        for s in a.set:
            key, v = _setting(s, a.spec)
            if len(key) == 2:
                c.setdefault(key[0], {})[key[1]] = v
            else:
                c[key[0]] = v
        v = sign_off(a.netlist, a.top, a.corner, a.spef, c, a.workdir, a.black_box, lib=a.liberty, spec_path=a.spec)
    except (InputError, signoff.SignoffError, guards.HangGuardError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    for ln in v.lines():
        print(ln)
    # the count on stderr: stdout holds the violations alone
    print(f"{a.corner}: {'PASS' if v.ok else 'FAIL'} {a.top}: {len(v.violations)} violations (log {v.log})", file=sys.stderr)
    return 0 if v.ok else 1


if __name__ == "__main__":
    sys.exit(main())
