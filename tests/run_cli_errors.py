#!/usr/bin/env python3
"""Bad input gives one clear line, never a panic trace and never a half-written output:
a rule table with a missing key / negative value / non-numeric value / unknown layer, a PCell parameter
below a rule, an unreadable GDS, a sign-off tool missing from PATH, a slice-spec fault planted in a layout without
the bits it needs, bad input to the block sign-off (flow/block_signoff.py: a netlist that does not exist, does not
read or does not link, a corner with no committed Liberty; exit 2), and a wrong kit: PDK=nokit (a made-up
name) or PDK_ROOT at an empty folder for make, flow/signoff.py, sim/characterize.py and a test stage, and a
rule table whose `source` names the kit nokit."""
import os
import re
import shutil
import sys

from checks import REPO, finish, record, step, run_tool
from views import orslice_exe  # flow/ (on the path through checks)

EXE = orslice_exe()
WD = os.path.join(REPO, "build", "cli_errors")
KIT = os.path.join(REPO, "rules", "sky130A.toml")


def one_line_error(name, cmd, expect, env=None, must_not_exist=None, rc=None):
    """CMD fails (with exit code RC if given) printing one line on stderr that matches EXPECT, and no trace."""
    r = run_tool(cmd, "script" if cmd[0] == sys.executable else "orslice", cwd=REPO, env=env)
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    ok = (r.returncode != 0 and rc in (None, r.returncode) and len(lines) == 1 and re.search(expect, lines[0]) is not None
          and "panicked" not in r.stderr and "Traceback" not in r.stderr)
    if must_not_exist:
        ok = ok and not os.path.exists(must_not_exist)
    record(ok, name, lines[0] if len(lines) == 1 else f"rc={r.returncode} stderr={r.stderr.strip()[:300]!r}")


def broken_table(name, old, new):
    """A copy of the kit table with the first occurrence of `old` (after the li.3 entry) replaced."""
    text = open(KIT).read()
    at = text.index('id = "li.3"')
    assert old in text[at:], old
    bad = text[:at] + text[at:].replace(old, new, 1)
    path = os.path.join(WD, f"{name}.toml")
    with open(path, "w") as f:
        f.write(bad)
    line = text[:at].count("\n") + 1 + text[at:].split(old)[0].count("\n")
    return path, line


def main():
    os.makedirs(WD, exist_ok=True)
    step("rule-table errors")
    for name, old, new, key in [
        ("missing_key", "nm = 170\n", "", "nm"),
        ("negative", "nm = 170", "nm = -170", "nm"),
        ("non_numeric", "nm = 170", "nm = \"0.17\"", "nm"),
        ("unknown_layer", 'layer = "li1"', 'layer = "li2"', "layer"),
    ]:
        path, line = broken_table(name, old, new)
        out = os.path.join(WD, name + "_out")
        if name == "missing_key":
            line = None  # reported at the rule's [[rule]] header line
        expect = re.escape(path) + (f":{line}:" if line else r":\d+:") + f" {key}:"
        one_line_error(f"table {name}", [EXE, "build", "sweep", "--rules", path, "--out", out], expect,
                       must_not_exist=os.path.join(out, "pcell_sweep.gds"))

    step("PCell parameter errors")
    one_line_error("W below rule", [EXE, "build", "mos:nfet_01v8:300:150:1", "--out", WD], r"difftap\.2: W 0\.300",
                   must_not_exist=os.path.join(WD, "nfet_01v8_w300_l150_nf1.gds"))
    one_line_error("L below rule", [EXE, "build", "mos:nfet_01v8:420:100:1", "--out", WD], r"poly\.1a: L 0\.100")
    one_line_error("lvt pfet L", [EXE, "build", "mos:pfet_01v8_lvt:420:150:1", "--out", WD], r"poly\.1b")
    one_line_error("GDS unreadable", [EXE, "check", os.path.join(WD, "nonexistent.gds")], r"nonexistent\.gds")

    step("missing tool")
    gds = os.path.join(WD, "dev.gds")
    r = run_tool([EXE, "build", "mos:nfet_01v8:420:150:1", "--out", WD], "orslice")
    if r.returncode:
        raise SystemExit(f"ERROR: orslice build of the test device failed: {r.stderr.strip()}")
    os.replace(os.path.join(WD, "nfet_01v8_w420_l150_nf1.gds"), gds)
    env = dict(os.environ, PATH="/usr/bin:/bin")  # the EDA tools live elsewhere (/usr/local, /opt)
    one_line_error("magic missing", [sys.executable, os.path.join(REPO, "flow", "signoff.py"), "--workdir", WD,
                                     "drc", gds, "nfet_01v8_w420_l150_nf1"], r"tool 'magic' not found", env=env)

    step("slice spec: a fault planted in a layout without bits 0-6")
    one_line_error("flow/slice_spec.py --plant on a layout without bits 0-6",
                   [sys.executable, os.path.join(REPO, "flow", "slice_spec.py"), "--plant", "nwell", gds,
                    "nfet_01v8_w420_l150_nf1"], r"--plant nwell: the faults are planted in bits 0-6; \S+ has no bit rows")

    step("block sign-off: bad input (exit 2)")
    signoff_cmd = [sys.executable, os.path.join(REPO, "flow", "block_signoff.py"), "--workdir", os.path.join(WD, "block_signoff")]
    small = os.path.join(REPO, "tests", "cases", "sta_check_types.v")
    text = open(small).read()
    missing = os.path.join(WD, "nonexistent.v")
    one_line_error("block sign-off: a netlist that does not exist -> exit 2, file and line",
                   signoff_cmd + [missing, "--top", "x", "--corner", "tt"], rf"^ERROR: {re.escape(missing)}:1: netlist does not exist$", rc=2)
    one_line_error("block sign-off: corner ff (no committed Liberty) -> exit 2, file and line",
                   signoff_cmd + [small, "--top", "sta_check_types", "--corner", "ff"],
                   r"^ERROR: tests/cases/block_timing\.toml:1: corner 'ff' has no committed Liberty", rc=2)
    # the timing spec (flow/timing_spec.py): a file that does not read, an illegal value, a corner naming no RC corner
    spec_text = open(os.path.join(REPO, "tests", "cases", "block_timing.toml")).read()
    for stem, what, old, new, expect in [
            ("toml", "a spec that is not TOML", "period = 5.0", "period = = 5.0", "Invalid value"),
            ("period", "a spec with a negative clock period", "period = 5.0", "period = -5.0", r"\[clock\] period = -5\.0: must be > 0"),
            ("rc", "a spec pairing ss with an RC corner it does not define", 'rc = "max"', 'rc = "worst"',
             r"\[corner\.ss\] rc 'worst': no \[rc\.worst\]")]:
        bad = os.path.join(WD, f"block_timing_{stem}.toml")
        with open(bad, "w") as f:
            f.write(spec_text.replace(old, new, 1))
        line = spec_text[:spec_text.index(old)].count("\n") + 1
        one_line_error(f"block sign-off: {what} -> exit 2, file and line",
                       signoff_cmd + [small, "--top", "sta_check_types", "--corner", "tt", "--spec", bad],
                       rf"^ERROR: {re.escape(os.path.relpath(bad, REPO))}:{line}: {expect}", rc=2)
    # planted: a cell with no Liberty (the buffer renamed), and a connection without its comma
    for stem, what, old, new, expect in [
            ("nolib", "a netlist that does not link (a cell with no Liberty)", "orslice_buf_2 b0", "orslice_buf_2_nolib b0",
             "instance b0: cell orslice_buf_2_nolib has no Liberty"),
            ("syntax", "a netlist that does not read (syntax)", ".A(d), .X(n)", ".A(d) .X(n)", "syntax error")]:
        bad = os.path.join(WD, f"sta_check_types_{stem}.v")
        with open(bad, "w") as f:
            f.write(text.replace(old, new, 1))
        line = text[:text.index(old)].count("\n") + 1
        one_line_error(f"block sign-off: {what} -> exit 2, file and line", signoff_cmd + [bad, "--top", "sta_check_types", "--corner", "tt"],
                       rf"^ERROR: {re.escape(bad)}:{line}: {expect}", rc=2)

    step("wrong kit")
    empty = os.path.join(WD, "empty_pdk_root")
    os.makedirs(empty, exist_ok=True)
    # A make called from `make test` must decide for itself: no enclosing make's flags.
    base = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    char_out = os.path.join(WD, "kit_liberty")
    shutil.rmtree(char_out, ignore_errors=True)
    for what, env, expect in [("PDK=nokit", dict(base, PDK="nokit"), r"PDK=nokit\b"),
                              ("PDK_ROOT empty", dict(base, PDK_ROOT=empty), "PDK_ROOT=" + re.escape(empty) + r"\b")]:
        one_line_error(f"{what}: make deps", ["make", "-s", "deps"], expect, env=env)
        one_line_error(f"{what}: flow/signoff.py", [sys.executable, os.path.join(REPO, "flow", "signoff.py"),
                                                    "--workdir", WD, "drc", gds, "nfet_01v8_w420_l150_nf1"],
                       expect, env=env)
        one_line_error(f"{what}: sim/characterize.py", [sys.executable, os.path.join(REPO, "sim", "characterize.py"),
                                                        "--cells", "orslice_xor2", "--corner", "tt", "--out", char_out,
                                                        "--verilog-out", char_out], expect, env=env,
                       must_not_exist=char_out)
        # its results must not join this run's (tests/checks.py appends to ORSLICE_RESULTS when it is set)
        one_line_error(f"{what}: test stage", [sys.executable, os.path.join(REPO, "tests", "run_models.py")], expect,
                       env=dict(env, ORSLICE_RESULTS=""))
    path, line = broken_table("kit_nokit", 'source = "sky130A.tech:', 'source = "nokit.tech:')
    out = os.path.join(WD, "kit_nokit_out")
    shutil.rmtree(out, ignore_errors=True)
    one_line_error("table names kit nokit", [EXE, "build", "sweep", "--rules", path, "--out", out],
                   re.escape(path) + f":{line}: source: .*names the kit nokit\\b",
                   must_not_exist=os.path.join(out, "pcell_sweep.gds"))
    finish()


if __name__ == "__main__":
    main()
