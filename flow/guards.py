"""Wall-clock hang guards: the one table of how long a child process may run before it is taken to be hung.

House rule (issue 15): no verdict depends on wall-clock seconds.  What a run may do is bounded by counts: ngspice by
time points and Newton iterations (sim/bench.py NGSPICE_OPTIONS, TRAN_POINTS), CP-SAT by deterministic time
(crates/place).  A guard here only kills a process that is hung; that run then FAILS with HangGuardError, a one-line
message naming the tool and the guard.  No caller may turn it into a pass, a skip or a retry.

Every child process of sim/, flow/ and tests/ is started through run(), capture() or start() below, and no other
file of those folders holds a wall-clock limit: tests/run_guards.py scans them (scan()), and the Rust sources of
crates/ for one (scan_rust()).  An outer guard (a script that runs tools)
is above every tool guard, so a hung tool is reported by its own guard first.

stdlib only.  ORSLICE_GUARD_LOG=FILE appends one line per finished run (kind, seconds, what) to FILE: the measured
needs below came from such runs.
"""
import ast
import os
import re
import signal
import subprocess
import textwrap
import threading
import time

# kind: (guard seconds, measured need seconds).  The need is the longest run of that kind measured, with
# ORSLICE_GUARD_LOG, on 2026-12-16: `make test` (tests/run_all.sh) with JOBS=2 on 8 shared cores at load ~8-10, and
# the longest ngspice deck of `make corners`, run alone at the same load.  Every guard is at least MARGIN times its
# need (tests/run_guards.py checks it); most are far more, as a loaded machine may be several times slower.
MARGIN = 5
GUARDS = {
    # one ngspice deck: 299 s, cdff_sh's leakage deck at ff (200 us hold, 581k time points, make corners);
    # in make test 89 s (pulsegen clock_load_ss)
    "ngspice": (7200, 299),
    # one Magic run (DRC or extraction of a cell, a slice, the block): 8.9 s (DRC of a cell's three views)
    "magic": (600, 8.9),
    # one KLayout run (sky130A_mr.drc on a cell, a slice or the block; a datasheet picture): 10.4 s (eq4 3x3)
    "klayout": (600, 10.4),
    # one netgen LVS (a cell, a slice, the block): 0.2 s (the block)
    "netgen": (300, 0.2),
    # one OpenROAD or OpenSTA run: 217 s (the block's place and route)
    "openroad": (2400, 217),
    # one iverilog compile or vvp run: under 0.1 s each
    "icarus": (300, 0.1),
    # one orslice CLI run: 30.7 s replaying placement records (a cell whose record is stale searches again, bounded
    # by CP-SAT deterministic time: 200-480 s CPU for a large cell, README)
    "orslice": (3600, 30.7),
    # cargo build of the orslice binary: 93 s from scratch (a no-op after `make build`)
    "cargo": (3600, 93),
    # one sim/ or flow/ Python script run as a child for one cell or bench (run_func, run_comb, run_chgdet,
    # datasheet, compare, rail_clear, lef_lib, signoff.py ...): 90 s.  Its tools run under their own guards, so this
    # one is above the ngspice guard (a script of one long deck is not cut short by it)
    "script": (14400, 90),
    # one short command of the tests' bookkeeping (git, dpkg-query, flow/deps.sh, `make release`, a shell `type`):
    # 2.1 s (deps.sh with HOME empty)
    "command": (600, 2.1),
    # the README's `make` in its reduced form on a fresh copy (tests/run_fresh_make.py: cargo build from scratch,
    # two cells' views): 182 s wall at JOBS=2 on 2 loaded cores
    "make": (7200, 182),
    # one whole-library characterization (sim/characterize.py from flow/regen_views.py, not in make test): 1063 s
    # wall, 4191 s CPU on a fresh clone with JOBS=8 on 4 cores (2026-12-17); at JOBS=1 about its CPU time
    "library": (86400, 4191),
}

_log_lock = threading.Lock()


def below_margin(table=None):
    """'kind: guard s < MARGIN x need s' for every guard of TABLE (default GUARDS) too close to its measured need."""
    return [f"{k}: {g} s < {MARGIN} x {n} s" for k, (g, n) in (table or GUARDS).items() if g < MARGIN * n]


class HangGuardError(RuntimeError):
    """A hang guard fired: the process group was killed and the run fails."""


def seconds(kind):
    """The guard of KIND (a key of GUARDS); an unknown kind is a programming error."""
    if kind not in GUARDS:
        raise ValueError(f"flow/guards.py: no hang guard for kind {kind!r} (have {', '.join(GUARDS)})")
    return GUARDS[kind][0]


def message(kind, what, secs):
    return (f"hang guard: {what} still running after {secs} s (guard '{kind}' of flow/guards.py): "
            f"killed, this run fails")


def _record(kind, dt, what):
    path = os.environ.get("ORSLICE_GUARD_LOG")
    if not path:
        return
    with _log_lock, open(path, "a") as f:     # one short line per write (O_APPEND)
        f.write(f"{kind} {dt:.1f} {what}\n")


def _kill(p):
    try:
        os.killpg(p.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def start(cmd, kind, what=None, **kw):
    """subprocess.Popen(cmd, **kw) in its own session (so the guard kills the tools a shell wrapper starts too),
    under the guard of KIND; finish it with wait() or poll()."""
    secs = seconds(kind)
    if not what:
        what = " ".join(os.path.basename(str(c)) for c in cmd[:2 if "python" in os.path.basename(str(cmd[0])) else 1])
    p = subprocess.Popen(cmd, start_new_session=True, **kw)
    p.guard = (kind, what, secs, time.monotonic())
    return p


def _expired(p):
    kind, what, secs, t0 = p.guard
    _kill(p)
    p.wait()
    _record(kind, time.monotonic() - t0, what + " (HANG GUARD)")
    raise HangGuardError(message(kind, what, secs))


def wait(p):
    """Return code of a start()ed process; kills it and raises HangGuardError past its guard."""
    kind, what, secs, t0 = p.guard
    try:
        rc = p.wait(timeout=max(0.0, t0 + secs - time.monotonic()))
    except subprocess.TimeoutExpired:
        _expired(p)
    _record(kind, time.monotonic() - t0, what)
    return rc


def poll(p):
    """p.poll() of a start()ed process; kills it and raises HangGuardError past its guard."""
    kind, what, secs, t0 = p.guard
    rc = p.poll()
    if rc is None and time.monotonic() - t0 > secs:
        _expired(p)
    if rc is not None:
        _record(kind, time.monotonic() - t0, what)
    return rc


def run(cmd, kind, what=None, input=None, capture_output=False, **kw):
    """subprocess.run(cmd, ...) under the guard of KIND (start()); raises HangGuardError past it."""
    if capture_output:
        kw["stdout"] = kw["stderr"] = subprocess.PIPE
    if input is not None:
        kw["stdin"] = subprocess.PIPE
    p = start(cmd, kind, what, **kw)
    kind, what, secs, t0 = p.guard
    with p:
        try:
            out, err = p.communicate(input, timeout=max(0.0, t0 + secs - time.monotonic()))
        except subprocess.TimeoutExpired:
            _kill(p)
            p.communicate()
            _record(kind, time.monotonic() - t0, what + " (HANG GUARD)")
            raise HangGuardError(message(kind, what, secs)) from None
    _record(kind, time.monotonic() - t0, what)
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)


def capture(cmd, kind, what=None, **kw):
    """run() to its end with stdin /dev/null (a tool that asks for input gets end-of-file, never waits) and its
    output captured as text: stdout and stderr apart, or as one with stderr=subprocess.STDOUT; **kw as run()'s."""
    kw.setdefault("stdin", subprocess.DEVNULL)
    kw.setdefault("stdout", subprocess.PIPE)
    kw.setdefault("stderr", subprocess.PIPE)
    kw.setdefault("text", True)
    return run(cmd, kind, what, **kw)


def stream(cmd, kind, each, what=None, **kw):
    """Runs cmd under the guard of KIND with its stdout and stderr read line by line as it prints them (each(line)
    for every line: a stage's progress); returns its exit code, or kills it and raises HangGuardError past the
    guard (a timer kills it, so a process that prints nothing is caught too)."""
    p = start(cmd, kind, what, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace", **kw)
    kind, what, secs, t0 = p.guard
    fired = []
    timer = threading.Timer(secs, lambda: (fired.append(True), _kill(p)))
    timer.start()
    try:
        with p:
            for ln in p.stdout:
                each(ln)
            rc = p.wait()
    finally:
        timer.cancel()
    if fired:
        _record(kind, time.monotonic() - t0, what + " (HANG GUARD)")
        raise HangGuardError(message(kind, what, secs))
    _record(kind, time.monotonic() - t0, what)
    return rc


# ------------------------------------------------------------------------------------------------ the source scan
# What starts a child process, read from the syntax tree (by any name a module gives subprocess and os, or their
# functions imported by name); tests/run_house.py reads the commands a source runs from the same calls.
PROCESS = ({f"subprocess.{f}" for f in ("run", "Popen", "call", "check_call", "check_output", "getoutput",
                                        "getstatusoutput")}
           | {f"os.{f}" for f in ("system", "popen", "posix_spawn", "posix_spawnp")}
           | {f"os.exec{f}" for f in ("l", "le", "lp", "lpe", "v", "ve", "vp", "vpe")}
           | {f"os.spawn{f}" for f in ("l", "le", "lp", "lpe", "v", "ve", "vp", "vpe")})
SHELL_TEXT = {"os.system", "os.popen", "subprocess.getoutput", "subprocess.getstatusoutput"}  # one command line
CLOCKS = {f"time.{f}{ns}" for f in ("monotonic", "time", "perf_counter") for ns in ("", "_ns")}
# a wall-clock limit as text: a timeout argument, a wait or communicate given a timeout
_TIMEOUT_TEXT = re.compile(r"\btimeout\s*=|\.wait\(\s*timeout|communicate\([^)]*timeout")


def imported_names(tree):
    """{local name: what it names} of the imports in TREE: 'subprocess' for sp after `import subprocess as sp`,
    'subprocess.run' for run after `from subprocess import run` (subprocess, os and time name themselves)."""
    names = {"subprocess": "subprocess", "os": "os", "time": "time"}
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for a in node.names:
                if a.asname:
                    names[a.asname] = a.name
                else:
                    top = a.name.split(".")[0]
                    names[top] = top
        elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
            for a in node.names:
                names[a.asname or a.name] = f"{node.module}.{a.name}"
    return names


def called(func, names):
    """'module.function' that a Call's FUNC names through NAMES (imported_names), or None."""
    if isinstance(func, ast.Name):
        return names.get(func.id)
    if isinstance(func, ast.Attribute) and isinstance(func.value, ast.Name) and func.value.id in names:
        return f"{names[func.value.id]}.{func.attr}"
    return None


def process_call(func, names, wrappers=()):
    """What a Call's FUNC runs a process through: the function of PROCESS ('subprocess.run', 'os.execvp' ...), or
    the name of one of WRAPPERS (project functions passing their first argument to one: tests/run_house.py), or
    None."""
    q = called(func, names)
    if q in PROCESS:
        return q
    name = func.attr if isinstance(func, ast.Attribute) else func.id if isinstance(func, ast.Name) else None
    return name if name in wrappers else None


def _reads_clock(node, names):
    return any(isinstance(n, ast.Call) and called(n.func, names) in CLOCKS for n in ast.walk(node))


def scan_text(text, name="<text>"):
    """'NAME:LINE: text' of every line of Python source TEXT that starts a child process without this module
    (subprocess or os, by any name), sets a timeout (an argument, a wait or communicate given one) or decides
    on the clock (a comparison reading time.monotonic / time / perf_counter, or a deadline: a clock plus
    anything).  A source that does not parse is a finding; comments and strings are not read."""
    try:
        tree = ast.parse(textwrap.dedent(text))
    except SyntaxError as e:
        return [f"{name}:{e.lineno}: does not parse ({e.msg})"]
    names = imported_names(tree)
    hits = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Call):
            f = node.func
            if (process_call(f, names) or any(k.arg == "timeout" for k in node.keywords)
                    or isinstance(f, ast.Attribute) and called(f, names) is None
                    and (f.attr == "wait" and node.args or f.attr == "communicate" and len(node.args) > 1)):
                hits.add(node.lineno)
        elif isinstance(node, ast.Compare) and _reads_clock(node, names):
            hits.add(node.lineno)
        elif (isinstance(node, ast.BinOp) and isinstance(node.op, ast.Add)
              and any(isinstance(x, ast.Call) and called(x.func, names) in CLOCKS for x in (node.left, node.right))):
            hits.add(node.lineno)
    lines = text.splitlines()
    hits |= {n for n, ln in enumerate(lines, 1) if _TIMEOUT_TEXT.search(ln.split("#", 1)[0])}
    return [f"{name}:{n}: {lines[n - 1].strip()}" for n in sorted(hits)]


def scan(root, folders=("sim", "flow", "tests")):
    """scan_text() over every .py file under ROOT/FOLDERS except this one."""
    bad, me = [], os.path.abspath(__file__)
    for folder in folders:
        for d, _, files in sorted(os.walk(os.path.join(root, folder))):
            for fn in sorted(files):
                path = os.path.join(d, fn)
                if fn.endswith(".py") and os.path.abspath(path) != me:
                    with open(path, errors="replace") as f:
                        bad += scan_text(f.read(), os.path.relpath(path, root))
    return bad


# The Rust side (crates/): CP-SAT runs are bounded by deterministic time (crates/place/src/cp.rs passes
# max_deterministic_time to sat_runner); a wall-clock limit is CP-SAT's max_time_in_seconds, a timeout function,
# field or constant (a Command's wait_timeout, a channel's recv_timeout, TIMEOUT ...: a type or variant such as
# PlaceError::Timeout, the deterministic limit's error, is a name, not a limit), or the clock deciding: an Instant
# or its elapsed time compared or tested in a condition, or a deadline Instant::now() + d.  An Instant only printed
# is not one.
_CLOCK_RS = r"(?:\.elapsed\(\)|Instant::now\(\)|SystemTime::now\(\)|duration_since\([^()]*\))"
_WALL_CLOCK_RS = re.compile(
    r"max_time_in_seconds|\b[a-z_]*timeout[a-z_]*\b|\b[A-Z_]*TIMEOUT[A-Z_]*\b"
    rf"|{_CLOCK_RS}(?:\.\w+\([^()]*\))*(?:\s+as\s+\w+)?\)?\s*(?<![-=])(?:<=?|>=?|==|!=)"
    rf"|(?<![-=])(?:<=?|>=?|==|!=)\s*\(?&?[\w.:]*?{_CLOCK_RS}"
    rf"|\b(?:if|while)\b[^{{;]*{_CLOCK_RS}"
    r"|Instant::now\(\)\s*\+")


def rust_code(text):
    """TEXT with its comments blanked (string and char literals kept, line numbers kept)."""
    out, i, n = [], 0, len(text)
    while i < n:
        c = text[i]
        if text.startswith("//", i):
            j = text.find("\n", i)
            i = n if j < 0 else j
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            j = n if j < 0 else j + 2
            out.append("\n" * text.count("\n", i, j))
            i = j
        elif c == '"':
            j = i + 1
            while j < n and text[j] != '"':
                j += 2 if text[j] == "\\" else 1
            out.append(text[i:j + 1])
            i = j + 1
        elif c == "'" and (text[i + 1:i + 2] == "\\" or text[i + 2:i + 3] == "'"):     # a char literal, not a lifetime
            j = text.find("'", i + 3 if text[i + 1] == "\\" else i + 2)
            out.append(text[i:j + 1])
            i = j + 1
        else:
            out.append(c)
            i += 1
    return "".join(out)


def scan_rust_text(text, name="<text>"):
    """'NAME:LINE: text' of every line of Rust source TEXT that holds a wall-clock limit (above; comments are not
    read)."""
    lines = text.splitlines()
    return [f"{name}:{k}: {lines[k - 1].strip()}" for k, ln in enumerate(rust_code(text).splitlines(), 1)
            if _WALL_CLOCK_RS.search(ln)]


def scan_rust(root, folder="crates"):
    """scan_rust_text() over every .rs file under ROOT/FOLDER; returns (findings, number of files)."""
    bad, count = [], 0
    for d, _, files in sorted(os.walk(os.path.join(root, folder))):
        for fn in sorted(files):
            if fn.endswith(".rs"):
                path = os.path.join(d, fn)
                with open(path, errors="replace") as f:
                    bad += scan_rust_text(f.read(), os.path.relpath(path, root))
                count += 1
    return bad, count


def cp_sat_unbounded(text):
    """'' when the CP-SAT driver TEXT (crates/place/src/cp.rs) gives sat_runner max_deterministic_time in its
    --params, else what is missing."""
    m = re.search(r'let params = format!\("([^"]*)"', rust_code(text))
    if not m:
        return "no `let params = format!(...)`: the sat_runner parameters not found"
    if not re.search(r"(?:^|,)max_deterministic_time:\{\w+\}", m.group(1)):
        return f"the sat_runner params {m.group(1)!r} set no max_deterministic_time"
    if "--params={params}" not in text:
        return "the params are not passed to sat_runner (--params={params})"
    return ""

