"""Checker of tests/libtruth.py for the sequential constraints: setup_rising / hold_rising (rise_constraint,
fall_constraint) of the data and enable pins and min_pulse_width of the clock pin, each measured here on the cell's
Magic-extracted netlist with decks of its own (nothing from sim/characterize.py or sim/liberty.py).

What an entry means, as the Liberty header states it: the passing bound (bisection, ~1 ps) where the captured value
is right at the end and CLK->Q (last 50 % crossing) is at most 10 % above its relaxed value (the same sequence with
a 3 ns setup, hold or pulse). rise_constraint is for the data pin rising, fall_constraint for it falling. Offsets are
between 50 % points; inputs are linear ramps whose 20-80 % time is the index slew (index_1 the related (clock)
pin's, index_2 the constrained pin's); the outputs carry the first load index of their delay tables; mode pins
(sleep, standby enables) are held at their Liberty level; a flip-flop starts in the state its first edge captures.

Sequences (the header's timeline, Bench.stim: T0 a first clock edge at 0.5 ns + its ramp, phases of 3.5 ns + the
clock and data ramps, T1 the edge under test ending the low phase, CLK staying high after it):
  setup     D starts at the opposite value (T0 captures it), moves to the value at T1 - x.
  hold      D moves to the value 3.5 ns + its ramp before T1 and back to the opposite value at T1 + x.
  mpw high  phases of 3.5 ns + two clock ramps; D moves to the value in the middle of the low phase; CLK high
            for x from T1 (the worst of capturing a 1 and a 0; a pulse is never narrower than its ramps, 0-100 %).
  mpw low   D moves to the value 2 ns + a clock ramp after T0; CLK falls a phase after T0 and rises again x later
            (T1); the worst of capturing a 1 and a 0.
Clock gate (latch group, enable "!CLK", an output function CLK&IQ): the same timeline for each enable input, at
every level of the other enable inputs that lets it move the enable (the largest bound is the table's); a wanted
GCLK pulse (the enable 1 after the move) must be full (above 0.9 VDD while CLK is high, CLK->GCLK at most 10 %
above its relaxed value), an unwanted one must stay below 0.1 VDD.

Bisection: one deck per step with N_OFF instances at different offsets (the relaxed instance in the first); the
first step's grid spans the search range (extended when every offset passes or every one fails), each later step
puts N_OFF offsets strictly inside the bracket the previous one found.
"""
import os

import libtruth as T

METHOD = "con6"            # in every task key: a change of the method below must not reuse old measurements
RELAX = 3.0e-9             # the relaxed setup, hold and pulse width (the Liberty header's)
SU_HOLD = 3.5e-9           # hold: the captured value set this long (+ its 0-100 % ramp) before the edge (the header's;
                           # CLK->Q still moves with it: cpsff tt 457 / 468 / 470 ps at 1.2 / 3.9 / 10 ns)
PUSH = 1.10                # CLK->Q at most 10 % above relaxed
SETTLE = 1.5e-9            # after the edge under test: the output has switched (checked against the relaxed delay)
AFTER = 1.0e-9             # after a data move or a clock fall that follows the edge: the value stays right
HIGH = 1.0e-9              # clock gate: CLK high from the end of its rising ramp
# Guided probes: the bound is bracketed at the Liberty's value +- GUIDE (constraint: within the 8 ps tolerance;
# mpw: 4.5 % of the value, at least 7.5 ps); a bracket that does not hold falls back to the full search.
GUIDE_ABS, GUIDE_REL = 7.5e-12, 0.045
# Full search (a fallback, or every bound with LIBTRUTH_CON_FULL=1): N_OFF offsets per deck over RANGE (extended
# when every offset passes or every one fails), then RUNS - 1 decks of N_OFF offsets strictly inside the bracket.
N_OFF = 8
RUNS = 4                   # 3.2 ns / 7 / 9 / 9 / 9 < 1 ps
RANGE = {"setup": (-1.2e-9, 2.0e-9), "hold": (-1.2e-9, 2.0e-9), "mpw": (None, 2.0e-9)}
MAX_EXTEND = 2
FULL = bool(os.environ.get("LIBTRUTH_CON_FULL"))


def _fmt(x):
    return f"{x:g}"


def _first_load(cell, out):
    for tg in cell.timing(out):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tb = cell.table(out, tg, name)
            if tb is not None and tb.i2:
                return tb.i2[0]
    return 0.0


def _edges(ev, ramp):
    """(t50, level) events -> T.pwl edges (t_start, t_ramp, level)."""
    return [(t - ramp / 2, ramp, v) for t, v in ev]


class Bench:
    """A cell's constraint benches: the pins it drives, the output it watches, its loads and modes."""

    def __init__(self, lib, cell):
        self.lib, self.cell, self.vdd = lib, cell, lib["vdd"]
        self.modes = {p: f"dc {lvl * self.vdd}" for p, lvl in cell.modes().items()}
        self.loads = {o: _first_load(cell, o) for o in cell.outputs}
        self.gate = None
        if cell.ff is not None:
            self.clk, self.kind = cell.clock, "ff"
            iq = cell.ff.args[0] if cell.ff.args else "IQ"
            outs = [o for o in cell.outputs if cell.pins[o].get("function", "").replace(" ", "") == iq]
            if not outs:
                raise T.CheckError(f"{cell.name}: no output with function {iq}")
            self.q = outs[0]
        elif cell.latch is not None:
            en = cell.latch.get("enable", "").replace(" ", "")
            if not (en.startswith("!") and en[1:] in cell.inputs):
                raise T.CheckError(f"{cell.name}: latch enable {en!r} is not '!<clock pin>'")
            self.clk, self.kind = en[1:], "gate"
            iq = cell.latch.args[0] if cell.latch.args else "IQ"
            outs = [o for o in cell.outputs if iq in cell.pins[o].get("function", "")]
            if not outs:
                raise T.CheckError(f"{cell.name}: no output whose function uses {iq}")
            self.q = outs[0]
            self.data_in = cell.latch.get("data_in")
        else:
            self.kind = None

    # ---------------------------------------------------------------- the other enable input, tied enabling
    def ties(self, pin):
        """Every level of the other enable inputs at which the pin under test moves the latch's data_in (an edge
        of it enables at some and disables at others; the Liberty's one table must hold for all of them)."""
        others = [p for p in self.cell.inputs if p not in (pin, self.clk) and p not in self.modes]
        res = [env for env in T.states(others)
               if T.logic(self.data_in, dict(env, **{pin: 0})) != T.logic(self.data_in, dict(env, **{pin: 1}))]
        if not res:
            raise T.CheckError(f"{self.cell.name}: no level of {', '.join(others)} lets {pin} move data_in")
        return res

    def enable(self, pin, v, tie):
        """The latch's data_in with the pin under test at v (a clock gate's wanted (1) or unwanted (0) pulse)."""
        return T.logic(self.data_in, dict(tie, **{pin: v}))

    # ---------------------------------------------------------------- stimulus of one instance
    def stim(self, kind, pin, v, x, rc, rd, tie=None):
        """(drives, t1, t_end) of one instance: kind setup|hold|mpw_hi|mpw_lo, the pin's value v, offset x (s);
        t1: the 50 % point of the clock edge under test; every event time is a 50 % point. The timeline is the one
        the Liberty header states: a first clock edge at 0.5 ns + its ramp (0-100 %), then phases of 3.5 ns + the
        clock and data ramps (a min pulse width: + two clock ramps); the edge under test ends the low phase
        (CLK->Q moves with how long the data has been set, so the relaxed reference needs the same history)."""
        vdd = self.vdd
        drv = dict(self.modes)
        t0 = 0.5e-9 + rc                                        # edge 0 (a flip-flop: captures 1 - v)
        P = 3.5e-9 + rc + (rc if kind.startswith("mpw") else rd)
        t1 = t0 + 2 * P
        if kind == "setup":                                     # the pin moves to v at t1 - x
            dev = [(t1 - x, v)]
        elif kind == "hold":                                    # to v 3.5 ns + its ramp before t1, back at t1 + x
            dev = [(t1 - SU_HOLD - rd, v), (t1 + x, 1 - v)]
        if self.kind == "gate":
            H = rc / 2 + HIGH                                   # CLK high after the edge under test
            drv[self.clk] = T.pwl(_edges([(t0, 1), (t0 + P, 0), (t1, 1), (t1 + H, 0)], rc), vdd, 0)
            drv[pin] = T.pwl(_edges(dev, rd), vdd, 1 - v)
            for p, lvl in (tie or {}).items():
                drv[p] = f"dc {lvl * vdd}"
            return drv, t1, t1 + H + rc / 2 + 0.05e-9
        cev = [(t0, 1), (t0 + P, 0), (t1, 1)]
        if kind == "mpw_hi":                                    # CLK high for x from t1; D moved mid-low
            cev.append((t1 + x, 0))
            dev = [(t0 + 1.5 * P, v)]
        elif kind == "mpw_lo":                                  # CLK low for x before t1; D moved 2 ns + ramp in
            t1 = t0 + P + x
            cev = [(t0, 1), (t0 + P, 0), (t1, 1)]
            dev = [(t0 + 2e-9 + rc, v)]
        drv[self.clk] = T.pwl(_edges(cev, rc), vdd, 0)
        drv[pin] = T.pwl(_edges(dev, rd), vdd, 1 - v)
        end = t1 + SETTLE + rc / 2
        if kind == "hold":
            end = max(end, t1 + x + rd / 2 + AFTER)
        if kind == "mpw_hi":
            end = max(end, t1 + x + rc / 2 + AFTER)
        return drv, t1, end

    def judge_inst(self, w, inst, v, t1, tend, rc, relaxed):
        """(passes, delay) of one instance; relaxed None: the delay only. v: the captured value (a clock gate's:
        the enable, 1 for a wanted pulse)."""
        vdd, th = self.vdd, self.lib["th"]
        y = w.v(inst, self.q)
        if self.kind == "gate":
            a = t1 - rc / 2
            if v == 0:                                          # unwanted pulse: below 0.1 VDD from the edge on
                peak = max(yy for tt, yy in zip(w.t, y) if tt >= a)
                return peak < 0.1 * vdd, None
            tf = t1 + HIGH                                      # wanted: full (0.9 VDD) when CLK starts to fall
            t50 = w.last_cross(y, th["output_threshold_pct_rise"] / 100 * vdd, a, tf, True)
            if t50 is None or w.at(y, tf) < 0.9 * vdd:
                return False, None
            d = t50 - t1
            return (relaxed is None or d <= PUSH * relaxed), d
        if (w.at(y, tend) > vdd / 2) != bool(v):                # the captured value, right at the end
            return False, None
        pr = "rise" if v else "fall"
        t50 = w.last_cross(y, th[f"output_threshold_pct_{pr}"] / 100 * vdd, t1 - rc / 2, tend, bool(v))
        if t50 is None:
            return False, None
        d = t50 - t1
        return (relaxed is None or d <= PUSH * relaxed), d

    # ---------------------------------------------------------------- one bound
    def bound(self, wd, kind, pin, vs, rc, rd, guide=None, tie=None, stop_below=False):
        """The passing bound of kind over the pin's values vs (the worst of them): (bound, bracket lower end,
        relaxed delays, decks, how) in s; guide: the Liberty's value (s), probed at +- its margin first; tie: a
        clock gate's other enable inputs; stop_below: when every guided probe passes, return (its lowest offset,
        None, .., "below") (the bound is below it) instead of searching. Raises CheckError when the search range
        does not bracket it."""
        def cap(v):
            return self.enable(pin, v, tie) if self.kind == "gate" else v
        base = kind.split("_")[0]
        lo, hi = RANGE[base]
        floor = None
        if base == "mpw":
            floor = lo = rc * (1 + 1e-6) + 1e-14                # a pulse is no narrower than its ramps
        relaxed = {}
        runs = [0]

        def run(offsets):
            deck = T.Deck(self.lib, f"{self.cell.name} {kind} {pin} rc {rc:.4e} rd {rd:.4e}")
            jobs, tstop = [], 0.0
            items = [(x, v) for x in offsets for v in vs]
            if not relaxed:
                items += [(None, v) for v in vs]
            for k, (x, v) in enumerate(items):
                inst = f"i{k}"
                drv, t1, tend = self.stim(kind, pin, v, RELAX if x is None else x, rc, rd, tie)
                deck.add(self.cell, inst, drv, self.loads, None if self.kind == "gate" else 1 - v)
                deck.watch(inst, [self.q])
                jobs.append((inst, x, v, t1))
                tstop = max(tstop, tend)
            runs[0] += 1
            w = T.run(deck, tstop, wd, f"{kind}_{runs[0]}")
            for inst, x, v, t1 in jobs:
                if x is not None:
                    continue
                ok, d = self.judge_inst(w, inst, cap(v), t1, tstop, rc, None)
                if self.kind == "gate" and cap(v) == 0:
                    if not ok:
                        raise T.CheckError(f"{kind} {pin}: the relaxed unwanted pulse is not suppressed")
                    relaxed[v] = None
                    continue
                if not ok or d is None or d <= 0 or d * PUSH > SETTLE - 0.1e-9:
                    raise T.CheckError(f"{kind} {pin} capturing {v}: the relaxed sequence fails (delay {d})")
                relaxed[v] = d
            res = {}
            for inst, x, v, t1 in jobs:
                if x is not None:
                    ok, _ = self.judge_inst(w, inst, cap(v), t1, tstop, rc, relaxed.get(v))
                    res[x] = res.get(x, True) and ok
            return [res[x] for x in offsets]

        def bracket(grid, ok):
            """(a, b): the last failing offset and the next (passing) one; None when not monotone there."""
            fails = [k for k, o in enumerate(ok) if not o]
            if not fails or fails[-1] == len(grid) - 1:
                return None
            return grid[fails[-1]], grid[fails[-1] + 1]

        if guide is not None:                                   # guided: the Liberty's value +- its margin
            m = max(GUIDE_ABS, GUIDE_REL * abs(guide)) if base == "mpw" else GUIDE_ABS
            grid = [guide - m, guide, guide + m]
            if floor is not None:
                grid = sorted({max(floor, x) for x in grid})
            ok = run(grid)
            if all(ok) and floor is not None and grid[0] == floor:
                return floor, floor, relaxed, runs[0], "floor"
            if all(ok) and stop_below:
                return grid[0], None, relaxed, runs[0], "below"
            k = next((i for i, o in enumerate(ok) if o), None)
            if k is not None and k > 0 and all(ok[k:]):
                return grid[k], grid[k - 1], relaxed, runs[0], "guided"

        def lin(a, b):
            return [a + (b - a) * k / (N_OFF - 1) for k in range(N_OFF)]

        grid, ext = lin(lo, hi), 0
        while True:                                             # full search: a bracket first
            ok = run(grid)
            if all(ok) and floor is not None and grid[0] == floor:
                return floor, floor, relaxed, runs[0], "floor"
            br = bracket(grid, ok)
            if br:
                a, b = br
                break
            if ext >= MAX_EXTEND:
                raise T.CheckError(f"{kind} {pin}: {'passes' if all(ok) else 'fails'} at every offset of "
                                   f"{grid[0] * 1e9:.4f} .. {grid[-1] * 1e9:.4f} ns")
            ext += 1
            w_ = grid[-1] - grid[0]
            grid = lin(grid[0] - w_, grid[0]) if all(ok) else lin(grid[-1], grid[-1] + w_)
        for _ in range(RUNS - 1):                               # then inside it (a fails, b passes)
            grid = [a + (b - a) * (k + 1) / (N_OFF + 1) for k in range(N_OFF)]
            ok = run(grid)
            full, okf = [a] + grid + [b], [False] + ok + [True]
            k = max(i for i, o in enumerate(okf) if not o)
            a, b = full[k], full[k + 1]
        return b, a, relaxed, runs[0], "search"


def _where(pin, rel, ttype, tname, idx, slews):
    return (f"pin {pin} related {rel} {ttype} {tname} [{','.join(str(i) for i in idx)}] "
            + " ".join(f"{n.lower()} {_fmt(s)}" for n, s in slews))


@T.checker
def constraints(lib, cell):
    """Tasks for every setup_rising / hold_rising / min_pulse_width table point of the cell."""
    if cell.ff is None and cell.latch is None:
        return []
    bench = Bench(lib, cell)
    tasks = []
    for pin in cell.inputs:
        for tg in cell.timing(pin):
            ttype = tg.get("timing_type")
            rel = tg.get("related_pin")
            if ttype not in ("setup_rising", "hold_rising", "min_pulse_width"):
                continue
            if rel != bench.clk:
                raise T.CheckError(f"{cell.name}: {pin} {ttype} related to {rel}, not the clock {bench.clk}")
            for tname in ("rise_constraint", "fall_constraint"):
                tbl = cell.table(pin, tg, tname)
                if tbl is None:
                    continue
                # one point a table and corner (a bisection costs most of this check's CPU): the far corner at tt,
                # the middle at ss (T.points)
                for (i, j) in T.points(tbl, lib)[-1:]:
                    tasks.append(_task(lib, cell, bench, pin, rel, ttype, tname, tbl, i, j))
    return tasks


def _task(lib, cell, bench, pin, rel, ttype, tname, tbl, i, j):
    th = lib["th"]
    rise = tname == "rise_constraint"
    if ttype == "min_pulse_width":
        sc = tbl.i1[i]
        kind, vs, sd, idx = ("mpw_hi" if rise else "mpw_lo"), (0, 1), tbl.i1[i], (i,)
        slews = [(rel, sc)]
        data = cell.data if bench.kind == "ff" else None
        if data is None:
            raise T.CheckError(f"{cell.name}: min_pulse_width without a flip-flop data pin")
        etype, dpin = "mpw", data
    else:
        sc, sd = tbl.i1[i], tbl.i2[j]
        kind, idx = ttype.split("_")[0], (i, j)
        # the data pin's transition at the offset names the table (Liberty): setup rise = D rises before the
        # edge (captures a 1); hold rise = D rises after the edge (the 0 it held before must stay captured)
        vs = ((1,) if rise else (0,)) if kind == "setup" else ((0,) if rise else (1,))
        slews = [(rel, sc), (pin, sd)]
        etype, dpin = "constraint", pin
    rc, rd = T.ramp_full(sc, th), T.ramp_full(sd, th)
    libv = tbl.at(i, j)
    key = T.task_key(lib, cell, METHOD, pin, rel, ttype, tname, f"{sc:.7g}", f"{sd:.7g}", *cell.params,
                     "full" if FULL else f"guide {libv:.6g}")
    where = _where(pin, rel, ttype, tname, idx, slews)

    def fn(wd):
        # a clock gate's input: the bound at every level of the other enable inputs that lets it move the enable,
        # the largest kept (the Liberty's table holds for all); the levels whose guided probes all pass are below
        ties = bench.ties(dpin) if bench.kind == "gate" else [None]
        guide = None if FULL else libv * 1e-9
        try:
            rs = [bench.bound(os.path.join(wd, str(n)), kind, dpin, vs, rc, rd, guide, tie, len(ties) > 1)
                  for n, tie in enumerate(ties)]
            if all(r[4] == "below" for r in rs):
                rs = [bench.bound(os.path.join(wd, f"{n}f"), kind, dpin, vs, rc, rd, None, tie)
                      for n, tie in enumerate(ties)]
        except T.CheckError as e:
            return {"error": str(e)}
        n = max((k for k in range(len(rs)) if rs[k][4] != "below"), key=lambda k: rs[k][0])
        b, a, relaxed, _, how = rs[n]
        return {"bound": b * 1e9, "below": a * 1e9, "decks": sum(r[3] for r in rs), "how": how,
                "tie": "" if ties[n] is None else ",".join(f"{p}={v}" for p, v in ties[n].items()),
                "ties": len(ties), "relaxed": {str(v): (d * 1e9 if d is not None else None) for v, d in relaxed.items()}}

    def judge(m):
        b, a = m["bound"], m["below"]
        rel_s = ", ".join(f"{v}: {d:.4f}" for v, d in sorted(m["relaxed"].items()) if d is not None)
        if m["how"] == "guided":               # bracketed by the probes: its middle, the bracket in the note
            meas = (a + b) / 2
            note = f"guided probes: bound in ({a:.4f}, {b:.4f}] ns"
        elif m["how"] == "floor":
            meas, note = b, "passes at the narrowest pulse (its ramps, 0-100 %)"
        else:
            meas, note = b, f"search: bound in ({a:.4f}, {b:.4f}] ns"
        note += f"; {m['decks']} decks; relaxed CLK->out ns {rel_s or '-'}"
        if m.get("tie"):
            note += f"; the largest of {m['ties']} levels of the other enable inputs at {m['tie']}"
        return [T.entry(cell, where, etype, libv, round(meas, 5), note)]

    return T.Task(key, fn, judge)
