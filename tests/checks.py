"""Shared bookkeeping for the flow test scripts: PASS/FAIL lines, elapsed times, the closing count, and the
results of this run that tests/unmet.py reads to tell which rows of tests/targets.toml are met.

Two kinds of check:
  * record(ok, name, detail): a gate. A failure fails the stage.
  * target(ok, name, measured): a figure of the list of unmet figures (tests/targets.toml) that is not met
    yet. A miss prints `UNMET name: measured` and does not fail the stage, but tests/unmet.py fails the run
    if no row of the list names the check: the list is the only place where a miss may pass.
With ORSLICE_RESULTS set (tests/run_all.sh), every check is also appended to that file as one JSON line
(run id, test script, name, kind, ok, detail); a row is met only by results of the run that wrote them.
"""
import json
import os
import sys
import threading
import time

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "flow"))
from views import orslice  # noqa: E402,F401  (the stages run the binary through checks.orslice)
import guards  # noqa: E402
import kit  # noqa: E402

try:
    kit.kit_dir()   # every stage works in the kit: a wrong PDK or PDK_ROOT is one line, not a failure per check
except kit.KitError as _e:
    print(f"ERROR: {_e}", file=sys.stderr)
    sys.exit(2)

T0 = time.monotonic()
_results = []
_unmet = []
_lock = threading.Lock()


def empty_home_env(home):
    """The environment CI gives `.ci/run` with HOME empty: no rustup/cargo homes, no target dir, no enclosing make's
    flags (tests/run_house.py's deps.sh check, tests/run_fresh_make.py's make)."""
    env = {k: v for k, v in os.environ.items()
           if k not in ("RUSTUP_HOME", "CARGO_HOME", "CARGO_TARGET_DIR", "ORSLICE", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["HOME"] = home
    return env


class StatementMissing(ValueError):
    """The README does not state what a gate is tried against: the stage ends with one FAIL line (_hang_hook)."""


def readme_text():
    """README.md with its whitespace folded to one space (a sentence may be wrapped anywhere)."""
    import re
    with open(os.path.join(REPO, "README.md")) as f:
        return re.sub(r"\s+", " ", f.read())


def readme_states(pattern, what):
    """The README's statement of a limit: the first group of `pattern` in README.md (whitespace folded to one space).
    A gate's just-past cases are built from it, not from the constant the code uses, so that moving the constant
    fails them. Raises StatementMissing (one line naming the README and the statement) when it is missing."""
    import re
    m = re.search(pattern, readme_text())
    if not m:
        raise StatementMissing(f"README.md: does not state {what} (no text matching /{pattern}/)")
    return m.group(1)


def readme_figure(name, pattern, want, readme=None):
    """A figure the README states against the one this run measured: the groups of `pattern` in README.md (whitespace
    folded) must read `want` (strings, as the run prints them), and a copy of the README with the first figure
    changed must differ from them (the check can fail). Records both; returns whether the README holds."""
    import re
    text = re.sub(r"\s+", " ", readme) if readme is not None else readme_text()
    want = [str(w) for w in want]

    def stated(t):
        m = re.search(pattern, t)
        return m, (list(m.groups()) if m else None)
    m, said = stated(text)
    ok = record(said == want, f"README: {name}", f"README {said}, this run {want}")
    if m:
        # the same reading of a copy whose first figure differs from the README's and this run's (last digit moved)
        g = bumped = m.group(1)
        while bumped in (g, want[0]):
            bumped = re.sub(r"(\d)(?!.*\d)", lambda d: str((int(d.group(1)) + 1) % 10), bumped) \
                if re.search(r"\d", bumped) else bumped + "x"
        _, copy = stated(text[:m.start(1)] + bumped + text[m.end(1):])
        record(copy != want, f"README planted: {name}: one figure changed -> differs", f"{g} -> {bumped}: {copy}")
    return ok


def elapsed():
    return f"[{time.monotonic() - T0:6.1f}s]"


def step(msg):
    print(f"{elapsed()} {msg}", flush=True)


def _script():
    """The test a result belongs to: the running script."""
    return os.path.relpath(os.path.abspath(sys.argv[0]), REPO)


def _log(kind, ok, name, detail):
    path = os.environ.get("ORSLICE_RESULTS")
    if not path:
        return
    line = json.dumps({"run": os.environ.get("ORSLICE_RUN_ID", ""), "test": _script(), "name": name,
                       "kind": kind, "ok": bool(ok), "detail": str(detail)[:400]}, sort_keys=True)
    with _lock, open(path, "a") as f:    # one short line per write: O_APPEND keeps lines of processes whole
        f.write(line + "\n")


def record(ok, name, detail=""):
    ok = bool(ok)
    with _lock:
        _results.append(ok)
    _log("gate", ok, name, detail)
    print(f"{'PASS' if ok else 'FAIL'} {name}{': ' + detail if detail else ''}", flush=True)
    return ok


def target(ok, name, measured=""):
    """A figure of the list of unmet figures: met counts as passed, a miss is listed, not failed."""
    ok = bool(ok)
    with _lock:
        (_results if ok else _unmet).append(ok)
    _log("target", ok, name, measured)
    print(f"{'PASS' if ok else 'UNMET'} {name}{': ' + measured if measured else ''}", flush=True)
    return ok


# cmd run to its end (output captured as text, stdin /dev/null) under the hang guard of KIND (flow/guards.py).  A
# guard that fires raises guards.HangGuardError: the check or the stage fails.
run_tool = guards.capture


def _hang_hook(tp, e, tb, _default=sys.excepthook):
    """A hang guard (or a README statement a gate needs and does not find) that reaches the top of a stage ends it with
    its one line (and exit 1), not a trace."""
    if issubclass(tp, (guards.HangGuardError, StatementMissing)):
        print(f"FAIL {e}", flush=True)
    else:
        _default(tp, e, tb)


sys.excepthook = _hang_hook


def finish():
    passed = sum(_results)
    failed = len(_results) - passed
    step("done")
    if _unmet:
        print(f"{len(_unmet)} unmet (rows of the list of unmet figures, tests/targets.toml)")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed or not (_results or _unmet) else 0)
