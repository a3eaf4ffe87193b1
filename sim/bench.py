"""Shared pieces of the flip-flop benches: port mapping by name, corners, stimulus, ngspice runs.

stdlib only.  Used by sim/run_func.py and sim/margin.py.
"""
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile

SIM = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(SIM)
if os.path.join(REPO, "flow") not in sys.path:
    sys.path.insert(0, os.path.join(REPO, "flow"))
from atomic import write_atomic  # noqa: E402  (the one whole-file writer; sim/ modules use bench.write_atomic)
import guards  # noqa: E402
import kit  # noqa: E402

# Corners.  ss follows the kit's liberty naming ss_100C_1v60 (libs.ref/.../sky130_fd_sc_hd__ss_100C_1v60.lib):
# slow-slow models, 1.60 V, 100 C.  tt follows tt_025C_1v80.
CORNERS = {
    "tt": {"lib": "tt", "vdd": 1.80, "temp": 25.0},
    "ss": {"lib": "ss", "vdd": 1.60, "temp": 100.0},
    "ff": {"lib": "ff", "vdd": 1.95, "temp": -40.0, "leak_hold": 2e-4},   # extra (ff_n40C_1v95): shortest window, fastest core
    # Issue 10 (`make corners`, tests/run_corners.py).  The kit's hd Liberty has no sf/fs file and none at 125 C
    # (libs.ref/sky130_fd_sc_hd/lib: ff/ss/tt only, -40..100 C), so these follow its naming pattern
    # <models>_<temp>C_<volts>: the skewed corners at the nominal point (1.80 V, 25 C: only the n/p skew
    # differs from tt), and the temperature runs on the tt models at 1.80 V (tt_100C_1v80 is the kit's; -40 C and
    # 125 C are the issue's range).
    # leak_hold (s): the leakage decks hold at least this long at the corner (sim/characterize.py leak_hold): at
    # sf the CPSFF's supply current still drifted 10 % between 8-10 us and 18-20 us of the default 20 us hold
    # (0.147 -> 0.133 nW with Q=1), and was within 2 % of the 2 ms value after 200 us. 200 us, not 2 ms: cdff_sh's
    # leakage deck (the pulse wrapper) had reached only 1.5 ms of a 2 ms hold at ff after 3600 s (then a wall-clock
    # limit; decks are bounded by TRAN_POINTS now); the deck's own check (the mean over 40-50 % of the hold within
    # 5 % of the last 10 %) still refuses an unsettled value.
    "sf": {"lib": "sf", "vdd": 1.80, "temp": 25.0, "leak_hold": 2e-4},
    "fs": {"lib": "fs", "vdd": 1.80, "temp": 25.0, "leak_hold": 2e-4},
    "tt_n40C": {"lib": "tt", "vdd": 1.80, "temp": -40.0, "leak_hold": 2e-4},
    "tt_125C": {"lib": "tt", "vdd": 1.80, "temp": 125.0, "leak_hold": 2e-4},
}


def corner_name(corner):
    """The kit's Liberty name of a corner: tt -> tt_025C_1v80, ff -> ff_n40C_1v95 (sky130_fd_sc_hd__<this>.lib)."""
    c = CORNERS[corner]
    t = round(c["temp"])
    v = round(c["vdd"] * 100)
    temp = f"n{-t}" if t < 0 else f"{t:03d}"       # the kit writes n40C, 025C, 100C
    return f"{c['lib']}_{temp}C_{v // 100}v{v % 100:02d}"
MODELS = f"$PDK_ROOT/{kit.NAME}/libs.tech/combined/sky130.lib.spice"   # as the Liberty header names it

# Bench signals a cell port may be connected to.  Supplies and their Magic well/body aliases.
SIGNALS = ("D", "CLK", "CLKDB", "Q", "QB", "VPWR", "VGND")
ALIASES = {"VPB": "VPWR", "VNB": "VGND", "VDD": "VPWR", "VSS": "VGND"}


class BenchError(Exception):
    pass


def require_kit():
    """For a bench's main, after its arguments: a wrong PDK or PDK_ROOT is one error line and exit 2, before any
    deck or output is written."""
    try:
        kit.kit_dir()
    except kit.KitError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        sys.exit(2)


def kit_file(*rel):
    """A path inside the kit (flow/kit.py); a wrong PDK or PDK_ROOT is a BenchError like any bench failure."""
    try:
        return kit.kit_path(*rel)
    except kit.KitError as e:
        raise BenchError(str(e)) from None


class CountLimitError(BenchError):
    """A deck met one of its count limits (NGSPICE_OPTIONS, TRAN_POINTS): its results are not to be read."""


class HangError(BenchError, guards.HangGuardError):
    """ngspice was killed by its wall-clock hang guard (flow/guards.py): the run fails."""


def icarus(tb_text, tb_path, *models):
    """Writes the testbench, compiles it with the models under Icarus (-g2005) and runs it; vvp's stdout.
    A compile or run error is a BenchError with the tool's own message."""
    with open(tb_path, "w") as f:
        f.write(tb_text)
    exe = os.path.splitext(tb_path)[0] + ".vvp"
    r = tool_run(["iverilog", "-g2005", "-o", exe, tb_path, *models], "icarus")
    if r.returncode:
        raise BenchError(f"iverilog failed:\n{r.stdout}{r.stderr}")
    r = tool_run(["vvp", "-n", exe], "icarus")
    if r.returncode:
        raise BenchError(f"vvp failed:\n{r.stdout}{r.stderr}")
    return r.stdout


def tool_run(cmd, kind, **kw):
    """guards.capture(cmd, kind, **kw) with a hang as a HangError (a BenchError naming the tool and the guard)."""
    try:
        return guards.capture(cmd, kind, **kw)
    except guards.HangGuardError as e:
        raise HangError(str(e)) from None


def two_flop_reference(model, module, enable_pin, enable_init, acts, tb_path):
    """The Verilog reference of a sleep/standby bench: two instances (D0 = 0, D1 = 1) sharing CLK and an enable,
    driven by `acts` [(time ps, order, statement)] (ties by order); returns {label: {0: (Q, QB), 1: (Q, QB)}}
    from the `$display("S label ...")` statements among them."""
    body, now = [], 0
    for t, _, st in sorted(acts, key=lambda a: (a[0], a[1])):
        body.append(f"    #{t - now} {st}")
        now = t
    tb = "\n".join(["`timescale 1ps/1ps", "module tb;", f"  reg D0 = 1'b0, D1 = 1'b1, CLK = 1'b0, EN = 1'b{enable_init};",
                    "  wire Q0, QB0, Q1, QB1;",
                    f"  {module} u0(.D(D0), .CLK(CLK), .{enable_pin}(EN), .Q(Q0), .QB(QB0));",
                    f"  {module} u1(.D(D1), .CLK(CLK), .{enable_pin}(EN), .Q(Q1), .QB(QB1));",
                    "  initial begin", *body, "    $finish;", "  end", "endmodule"]) + "\n"
    out = {}
    for ln in icarus(tb, tb_path, model).splitlines():
        p = ln.split()
        if len(p) == 6 and p[0] == "S":
            out[p[1]] = {0: (p[2], p[3]), 1: (p[4], p[5])}
    return out


def parallel_jobs():
    """ngspice processes a bench may run at once: JOBS from the environment (the caller's share of the
    machine), else the cores this process may run on (taskset/cgroup aware, unlike os.cpu_count)."""
    return max(1, int(os.environ.get("JOBS") or 0) or len(os.sched_getaffinity(0)))


def _read(netlist):
    try:
        with open(netlist) as f:
            return f.read()
    except OSError as e:
        raise BenchError(f"cannot read {netlist}: {e}")


def _joined(text):
    """The lines of a SPICE text, stripped, each '+' continuation joined to its line."""
    joined = []
    for ln in text.splitlines():
        s = ln.strip()
        if s.startswith("+") and joined:
            joined[-1] += " " + s[1:]
        else:
            joined.append(s)
    return joined


def subckt_ports(netlist, subckt):
    """Port names of `.subckt SUBCKT ...` in NETLIST (handles '+' continuations)."""
    for s in _joined(_read(netlist)):
        tok = s.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == subckt.lower():
            return [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
    raise BenchError(f"no .subckt {subckt} in {netlist}")


# A flip-flop whose pins are driven by an output stage (schematics/cpsff.cdl) keeps its state on the latch nodes QL and
# QBL inside it.  A bench that starts a flop in a stored state sets them: an .ic on the pins alone leaves the latch at
# its DC operating point, which can be the other state or the latch's balance point.
LATCH = ("ql", "qbl")


def _subckts(netlist, seen=None):
    """{name: [body lines]} of every .subckt in NETLIST and the files it includes (lower case, '+' continuations
    joined)."""
    seen = seen if seen is not None else set()
    seen.add(os.path.abspath(netlist))
    text = _read(netlist)
    out = {}
    for inc in re.findall(r"^\.include\s+\"?([^\s\"]+)", text, re.M | re.I):
        inc = os.path.join(os.path.dirname(os.path.abspath(netlist)), os.path.expandvars(inc))
        if os.path.abspath(inc) not in seen and os.path.isfile(inc):
            out.update(_subckts(inc, seen))
    cur = None
    for s in _joined(text.lower()):
        tok = s.split()
        if tok[:1] == [".subckt"] and len(tok) > 1:
            cur = out.setdefault(tok[1], [])
        elif tok[:1] == [".ends"]:
            cur = None
        elif cur is not None and tok:
            cur.append(s)
    return out


def latch_paths(netlist, subckt):
    """Paths from an instance of SUBCKT to every latch (QL and QBL) inside it, as ngspice names them: '' when SUBCKT
    has the nodes itself, 'xbit.' for one inside its instance Xbit, and so on (subckts defined in NETLIST)."""
    subs = _subckts(netlist)

    def walk(name, seen):
        body = subs.get(name.lower(), [])
        nets = {t for s in body for t in s.split()[1:]}
        out = [""] if all(n in nets for n in LATCH) else []
        for s in body:
            tok = [t for t in s.split() if "=" not in t]
            if tok[0].startswith("x") and tok[-1] in subs and tok[-1] not in seen:
                out += [f"{tok[0]}.{p}" for p in walk(tok[-1], seen | {tok[-1]})]
        return out
    return walk(subckt, {subckt.lower()})


def latch_ic(netlist, subckt, inst, q, vdd):
    """.ic terms putting every latch inside instance INST (as the deck names it, e.g. Xdut) of SUBCKT at stored Q = q."""
    return [f"v({inst.lower()}.{p}{n})={(q if n == 'ql' else 1 - q) * vdd:.4f}" for p in latch_paths(netlist, subckt) for n in LATCH]


def cut_nets(netlist, subckt, nets, out_dir, keep_drivers=False):
    """A copy of SUBCKT of NETLIST (an extracted cell) in which each net of NETS is a port (appended to the ports) and
    every transistor with a source or drain on one of them is taken out: an ideal source then drives the net, which
    keeps its extracted wire and coupling capacitance and the gates it drives. The margin benches measure a cell's
    need on its own extracted netlist this way (sim/margin.py, sim/pulse_margin.py). KEEP_DRIVERS: the transistors
    stay (the ideal source overrides them: the second way of the same measurement). Returns (path, subckt name);
    a net the subckt does not have, or one that no transistor drives, is a BenchError."""
    text = _read(netlist)
    lines = _joined(text)
    start = next((i for i, s in enumerate(lines) if s.split()[:2] and s.split()[0].lower() == ".subckt"
                  and s.split()[1].lower() == subckt.lower()), None)
    if start is None:
        raise BenchError(f"no .subckt {subckt} in {netlist}")
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends")
    body = lines[start + 1:end]
    ports = subckt_ports(netlist, subckt)
    cut = {n.lower() for n in nets}
    have = {t.lower() for s in body for t in s.split()[1:] if "=" not in t}
    missing = sorted(cut - have)
    if missing:
        raise BenchError(f"{netlist}: .subckt {subckt} has no net {', '.join(missing)}")
    if cut & {p.lower() for p in ports}:
        raise BenchError(f"{netlist}: {', '.join(sorted(cut))}: already a port of {subckt}")
    kept, removed = [], []
    for s in body:
        tok = s.split()
        # a transistor: X/M name, drain gate source bulk, model (a sky130_fd_pr FET)
        fet = tok and tok[0][0].lower() in "xm" and len(tok) > 5 and "fet" in tok[5].lower()
        if fet and (tok[1].lower() in cut or tok[3].lower() in cut):
            removed.append(tok[0])
            if keep_drivers:
                kept.append(s)
        else:
            kept.append(s)
    for n in sorted(cut):
        if not any(n in (s.split()[1].lower(), s.split()[3].lower()) for s in body
                   if s.split()[0] in removed):
            raise BenchError(f"{netlist}: no transistor of {subckt} drives {n}")
    name = f"{subckt}_{'port' if keep_drivers else 'cut'}_{'_'.join(sorted(cut))}"
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"{name}.spice")
    how = f"made ports, their drivers {' '.join(removed)} kept" if keep_drivers else \
        f"cut from their drivers, {' '.join(removed)} taken out"
    head = [f"* {subckt} of {netlist} with {', '.join(nets)} {how} (sim/bench.py cut_nets)",
            f".subckt {name} {' '.join(ports + list(nets))}"]
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(head + kept + [".ends", ""]))
    os.replace(path + ".tmp", path)
    return path, name


def parse_port_overrides(spec):
    """'D=D,CLK=CLK' -> {'d': 'D', 'clk': 'CLK'}: cell port (left) -> bench signal (right)."""
    out = {}
    if not spec:
        return out
    for item in spec.split(","):
        item = item.strip()
        if not item:
            continue
        if "=" not in item:
            raise BenchError(f"--ports item '{item}' is not PORT=SIGNAL")
        p, s = (x.strip() for x in item.split("=", 1))
        s = ALIASES.get(s.upper(), s.upper())
        if s not in SIGNALS:
            raise BenchError(f"--ports {p}={s}: unknown bench signal (have {', '.join(SIGNALS)})")
        out[p.lower()] = s
    return out


def map_ports(ports, overrides, available):
    """Bench signal for every cell port, by name.  `available` = signals this bench drives/observes.
    Unknown ports, or a required signal left unconnected, are errors."""
    for p in overrides:
        if p not in [x.lower() for x in ports]:
            raise BenchError(f"--ports names '{p}', which is not a port of the cell ({' '.join(ports)})")
    conn = []
    for p in ports:
        s = overrides.get(p.lower())
        if s is None:
            u = p.upper()
            s = ALIASES.get(u, u)
        if s not in available:
            raise BenchError(f"cell port '{p}' has no bench signal (known: {', '.join(available)}; "
                             f"aliases {', '.join(f'{k}->{v}' for k, v in ALIASES.items())}); "
                             f"map it with --ports {p}=SIGNAL")
        conn.append(s)
    return conn


def net(sig):
    """Bench node name of a signal."""
    return {"VGND": "0"}.get(sig, sig.lower())


def include_line(netlist):
    return f".include {os.path.abspath(netlist)}"


# The kit's .lib section also loads the bipolar, diode, resistor, capacitor and legacy discrete (RF, SONOS,
# SRAM) models: about 8.5 s of CPU per ngspice start, against well under 1 s for the rest of a typical deck.
# Our decks hold only MOSFETs (and plain C), so by default they include just the FET part of the same section:
# its .param lines and the continuous/ parameter and FET model files, in the kit's order (written once to
# build/models/).  The MOSFET model cards and parameters are the same files; tests/run_models.py checks that
# a deck gives byte-identical waveforms with both.  A deck with another kit device fails loudly
# ("unknown subckt"): set ORSLICE_FULL_MODELS=1 to load the whole section.
NON_FET = ("models_bjt.spice", "models_diodes.spice", "models_resistors.spice", "models_capacitors.spice")


def fet_models(lib, out_dir=None):
    """Path of the FET-only include for kit section LIB (written on first use, atomically)."""
    src = kit_file("libs.tech", "combined", "sky130.lib.spice")
    out_dir = out_dir or os.path.join(REPO, "build", "models")
    out = os.path.join(out_dir, f"sky130_fet_{lib}.spice")
    if os.path.isfile(out) and os.path.getmtime(out) >= os.path.getmtime(src):
        return out
    lines, inside = [], False
    for ln in open(src):
        t = ln.split()
        if t[:2] == [".lib", lib]:
            inside = True
        elif inside and t[:1] == [".endl"]:
            break
        elif inside and t[:1] == [".param"]:
            lines.append(ln.strip())
        elif inside and t[:1] == [".include"]:
            rel = t[1].strip('"')
            if rel.startswith("continuous/") and os.path.basename(rel) not in NON_FET:
                lines.append(f".include {os.path.join(os.path.dirname(src), rel)}")
    if not inside or not any("models_fet" in ln for ln in lines):
        raise BenchError(f"{src}: no section .lib {lib} with continuous/models_fet.spice")
    os.makedirs(out_dir, exist_ok=True)
    # characterize's benches call this from threads, other stages from processes, all on an empty folder at first
    write_atomic(out, f"* FET models of section {lib} of {src} (written by sim/bench.py)\n" + "\n".join(lines) + "\n")
    return out


def lib_line(corner, full=None):
    lib = CORNERS[corner]["lib"]
    if full if full is not None else os.environ.get("ORSLICE_FULL_MODELS"):
        return f".lib {MODELS} {lib}"
    return f".include {fet_models(lib)}"


def random_stimulus(seed, cycles, period, t0, tr, hold=1.0e-9):
    """Random D for `cycles` rising edges at t0 + k*period (50 % points).

    Per cycle k: D takes the value to be captured 1.1 ns before edge k (CLK low), and after the edge it
    moves while CLK is high (at edge+hold, a random value, half the time the complement) and again while
    CLK is low (at edge+period/2+0.3 ns, a random value), before the next capture value is set.
    Returns (captured list, events [(t, value)]) with t the 50 % point of each D transition.
    """
    rng = random.Random(seed)
    caps = [rng.randint(0, 1) for _ in range(cycles)]
    # make sure every transition kind occurs at least once: 0->1, 1->0, 1->1, 0->0 (from Q=0)
    if cycles >= 6:
        caps[:6] = [1, 1, 0, 0, 1, 0] if rng.random() < 0.5 else [0, 1, 1, 0, 0, 1]
    ev = []
    for k, d in enumerate(caps):
        e = t0 + k * period
        ev.append((e - 1.1e-9, d))
        ev.append((e + hold, rng.choice([1 - d, 1 - d, d])))       # D moves while CLK is high
        ev.append((e + period / 2 + 0.3e-9, rng.randint(0, 1)))    # D moves while CLK is low
    return caps, ev


def pwl(events, vdd, tr, init=0):
    """PWL source text from (t_50%, value) events, linear ramps of `tr` (0-100 %)."""
    pts = [(0.0, init * vdd)]
    cur = init
    for t, v in events:
        if v == cur:
            continue
        pts.append((t - tr / 2, cur * vdd))
        pts.append((t + tr / 2, v * vdd))
        cur = v
    return "pwl(" + " ".join(f"{t:.4e} {v:.3f}" for t, v in pts) + ")"


SPICEINIT = "* written by sim/bench.py: one OpenMP thread per ngspice process (see single_thread_init)\nset num_threads=1\n"


def single_thread_init(workdir):
    """Writes WORKDIR/.spiceinit (ngspice reads it from its working directory) with `set num_threads=1`.
    The image's ngspice is built with OpenMP and starts 2 device-load threads whatever OMP_NUM_THREADS says;
    the test stages already run JOBS ngspice processes side by side, and two such processes on 2 cores spin in
    each other's barriers: a 100 ns chgdet+cpsff deck took 200 s CPU for the pair against 8 s with one thread
    each (2026-12-16, cores 5,6).  Results agree with the 2-thread runs to the last printed digit or so (the
    load sums in another order), not bit for bit."""
    path = os.path.join(workdir, ".spiceinit")
    try:
        with open(path) as f:
            if f.read() == SPICEINIT:
                return
    except OSError:
        pass
    write_atomic(path, SPICEINIT)


# Count limits of every deck (issue 15: no verdict depends on wall-clock seconds).  run_ngspice writes them into
# each deck it runs, so they are stated once, here, and are in every .sp file on disk.  What ngspice 45 enforces
# (measured on small decks; tests/run_guards.py checks the options it lists and both sides of TRAN_POINTS):
#  * itl1 / itl4: Newton iterations of the operating-point solve / of one time point, exact (an operating point
#    that needs 172 is solved with itl1=172, not with 171), but ngspice raises any value below 100 to 100 (NIiter),
#    so both are written as the 100 it enforces (ngspice's own itl4 default, 10, is raised the same way: a
#    76-iteration solve passes with itl1=50; itl4=10, 100 and 1000 give byte-identical waveforms).  A time point
#    past it is retried with a step 8x smaller; a step below delmin = 1e-11 x tmax (every deck gives tmax) ends the
#    run ("timestep too small").
#  * itl2 / gminsteps / srcsteps: ngspice's defaults for what follows a failed operating-point solve (a gmin ramp,
#    a source ramp, then ngspice 45's transient op, each a bounded number of steps of at most 100 iterations).
#    Written as they are: other values change the ramps and so the answer of a deck that needs them.
#  * TRAN_POINTS: a `stop after N` breakpoint, counted per transient in accepted time points (the rows of its
#    output); past it ngspice prints "tran simulation interrupted" and the run fails (CountLimitError).  Longest
#    measured need: 581,142 points (the cdff_sh leakage deck at ff, 200 us hold, `make corners`: its pulse wrapper
#    keeps the step small); in `make test` 52,995 (the eq4 comb deck).  5,000,000 is 8.6x the longest.
#  * itl5 (SPICE2's total-iteration limit) is accepted and ignored by ngspice 45 (itl5=20 let 20,260 through): not
#    written.
NGSPICE_OPTIONS = ".options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1"
TRAN_POINTS = 5_000_000
COUNT_LIMIT_MSG = "simulation interrupted"


def with_count_limits(deck_text):
    """DECK_TEXT with the count limits: NGSPICE_OPTIONS after the title line, `stop after TRAN_POINTS` first in its
    .control section.  A deck without a .control section (its analyses would carry no time-point bound) or one
    that sets a limit itself is refused."""
    lines = deck_text.split("\n")
    ctl = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".control"]
    if not ctl:
        raise BenchError("deck has no .control section: its analyses would have no time-point limit")
    for ln in lines:
        t = ln.strip().lower()
        limits = ("itl", "gminsteps", "srcsteps", "after")
        if t.startswith((".option", "option ", "stop ")) and any(k in t for k in limits):
            raise BenchError(f"deck sets a count limit itself ({ln.strip()}): they are set once, in sim/bench.py")
    out = lines[:1] + [NGSPICE_OPTIONS] + lines[1:ctl[0] + 1] + [f"stop after {TRAN_POINTS}"] + lines[ctl[0] + 1:]
    return "\n".join(out)


def run_ngspice(deck_text, workdir, name):
    """Writes WORKDIR/NAME.sp (the deck with its count limits, with_count_limits), runs ngspice -b in its own
    process group under the 'ngspice' hang guard. Returns (stdout, logpath).  A deck that meets a count limit
    raises CountLimitError; a hung ngspice HangError."""
    if not shutil.which("ngspice"):
        raise BenchError("ngspice not on PATH")
    kit_file()
    os.makedirs(workdir, exist_ok=True)
    sp = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(sp, "w") as f:
        f.write(with_count_limits(deck_text))
    single_thread_init(workdir)
    with open(log, "w") as lf:
        p = guards.start(["ngspice", "-b", sp], "ngspice", f"ngspice {sp}", cwd=workdir, stdout=lf,
                         stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            rc = guards.wait(p)
        except guards.HangGuardError as e:
            raise HangError(str(e)) from None
    with open(log) as f:
        out = f.read()
    hit = [ln.strip() for ln in out.splitlines() if COUNT_LIMIT_MSG in ln]
    if hit:
        raise CountLimitError(f"ngspice met the time-point limit of {sp} ({TRAN_POINTS} accepted points per "
                              f"transient, sim/bench.py TRAN_POINTS): '{hit[0]}'")
    errs = [ln for ln in out.splitlines()
            if re.search(r"^\s*(error|Error)|no such subcircuit|unknown subckt|could not find|"
                         r"Too few parameters|Unknown device|singular matrix|timestep too small", ln)]
    if rc != 0 or errs:
        raise BenchError(f"ngspice failed (rc {rc}) on {sp}:\n  " + "\n  ".join(errs[:8] or
                         out.splitlines()[-8:]))
    return out, log


def read_wrdata(path):
    """wrdata file with `set wr_singlescale` + `set wr_vecnames` -> (names, columns)."""
    with open(path) as f:
        head = f.readline().split()
        cols = [[] for _ in head]
        for ln in f:
            v = ln.split()
            if len(v) != len(head):
                continue
            for i, x in enumerate(v):
                cols[i].append(float(x))
    if not cols or not cols[0]:
        raise BenchError(f"no waveform data in {path}")
    return [h.lower() for h in head], cols


def sample(t, y, ts):
    """Linear interpolation of y(t) at time ts (t sorted)."""
    lo, hi = 0, len(t) - 1
    if ts <= t[0]:
        return y[0]
    if ts >= t[hi]:
        return y[hi]
    while hi - lo > 1:
        m = (lo + hi) // 2
        if t[m] <= ts:
            lo = m
        else:
            hi = m
    f = (ts - t[lo]) / (t[hi] - t[lo]) if t[hi] > t[lo] else 0.0
    return y[lo] + f * (y[hi] - y[lo])


def crossing(t, y, level, t_from, t_to, rising=None):
    """First time in [t_from, t_to] where y crosses `level` (either direction unless rising is set)."""
    i = 0
    n = len(t)
    while i < n and t[i] < t_from:
        i += 1
    i = max(i, 1)
    while i < n and t[i - 1] <= t_to:
        a, b = y[i - 1] - level, y[i] - level
        up, down = a < 0 <= b, a > 0 >= b
        if (up and rising in (None, True)) or (down and rising in (None, False)):
            if b == a:
                return t[i]
            return t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
        i += 1
    return None


def workdir(sub):
    d = os.path.join(REPO, "build", "sim", sub)
    os.makedirs(d, exist_ok=True)
    return d


def tmpdir(prefix):
    os.makedirs(os.path.join(REPO, "build", "sim"), exist_ok=True)
    return tempfile.mkdtemp(prefix=prefix, dir=os.path.join(REPO, "build", "sim"))
