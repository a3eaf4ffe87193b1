"""Checkers of tests/libtruth.py for the output arcs and the pins: delay, transition, internal power and pin
capacitance of combinational cells (timing_type combinational, combinational_rise), of cells with a latch group (a
clock gate) and of flip-flops (ff group: rising_edge arcs, clock and data pin power and capacitance).

Stimulus (written here, from the Liberty's own description of each cell):
  combinational: one instance per (arc state, table point); the related input rises at 1 ns and falls half a
    period later, the other inputs sit at a state that sensitizes the arc with the group's timing_sense (the cell's
    function decides; a latch's IQ at its enabling value); the Liberty's table is the worst over those states.
    Internal power (per related pin): supply energy of the edge minus 1/2 C V^2 per output toggle, the mean over
    the states. Pin capacitance: charge through the input's source over each edge / VDD, mean over the states.
  flip-flops: from the state edge 0 captures (.ic), CLK edge 0 captures D = 0, edge 1 captures D = 1, edge 2
    captures D = 0 (D moves in the middle of the low phase, and rises once more after edge 2: the D pin's rise is
    measured there, its fall after edge 1); instances with D held at 0 and at 1 give the clock pin's no-change energy and charge per edge.
    An output arc's internal energy is the edge's supply energy minus the clock's no-change energy minus 1/2 C V^2
    of each output that toggles; Q and QB toggle together, so what is compared is the sum of the two groups'
    entries the event spends (Q rise_power + QB fall_power, both at the loads of the instance).
"""
import json
import os
import re

import libtruth as T

GUARD = 20e-12


def cap_slew(cell):
    """The input slew at which the Liberty's pin capacitances were taken (sim/cells.json cap_slew_index, the cell's
    description; the header names it)."""
    cfg = json.load(open(os.path.join(T.REPO, "sim", "cells.json")))["cells"].get(cell.name, {})
    if "slews" not in cfg or "cap_slew_index" not in cfg:
        raise T.CheckError(f"sim/cells.json:1: {cell.name} has no slews / cap_slew_index (the pin capacitances' slew)")
    return cfg["slews"][cfg["cap_slew_index"]]


def swings(w, y, a, b):
    """(up, down): the largest rise and the largest fall of the running integral of y over [a, b]."""
    t = w.t
    q = lo = hi = up = down = 0.0
    for k in range(1, len(t)):
        x0, x1 = max(t[k - 1], a), min(t[k], b)
        if x1 <= x0:
            continue
        q += (w.at(y, x0) + w.at(y, x1)) / 2 * (x1 - x0)
        lo, hi = min(lo, q), max(hi, q)
        up, down = max(up, q - lo), max(down, hi - q)
    return up, down


def fmt_pt(tbl, i, j):
    s = f"[{i},{j}] slew {tbl.i1[i]:g}"
    return s + (f" load {tbl.i2[j]:g}" if tbl.i2 else "")


def out_load_index(cell, pin):
    """First load index point of an output's tables (what the other outputs carry while one is indexed)."""
    for g in cell.timing(pin):
        for n in ("cell_rise", "cell_fall"):
            tb = cell.table(pin, g, n)
            if tb and tb.i2:
                return tb.i2
    return [0.0005]


# ------------------------------------------------------------------------------------------------ combinational
def partners(cell):
    """sim/cells.json 'partners' of the cell (the cell's description; the Liberty header says its tables hold the
    worst over the switching input's partner at 0 and at 1, every other input at 0), else None."""
    cfg = json.load(open(os.path.join(T.REPO, "sim", "cells.json")))["cells"].get(cell.name, {})
    head = T.libread.header_comment(cell.lib_path) if getattr(cell, "lib_path", None) else ""
    if "partners" in cfg and re.search(rf"{cell.name}: its tables hold the worst over a subset", head):
        return cfg["partners"]
    return None


def sensitizing(cell, out, rel, sense, when=None):
    """States of the other inputs under which OUT follows REL with SENSE ('positive_unate', 'negative_unate';
    'non_unate': either). A latch's IQ is at its enabling value: the inputs that make data_in 1. A cell whose header
    states a subset (partners): only the states with every input but REL's partner at 0."""
    fn = cell.pins[out].get("function")
    others = [p for p in cell.inputs if p != rel and p not in cell.modes()]
    pt = partners(cell)
    res = []
    for st in T.states(others):
        if pt and any(v for p, v in st.items() if p != pt.get(rel)):
            continue
        env = dict(st, **cell.modes())
        if cell.latch is not None:
            if not T.logic(cell.latch.get("data_in"), env):
                continue
            env["IQ"], env["IQ_N"] = 1, 0
        if when and not T.logic(when, dict(env, **{rel: 0})):
            continue
        lo, hi = T.logic(fn, dict(env, **{rel: 0})), T.logic(fn, dict(env, **{rel: 1}))
        if lo == hi:
            continue
        s = "positive_unate" if hi else "negative_unate"
        if sense in (s, "non_unate"):
            res.append(st)
    return res


def comb_groups(cell):
    """[(out, timing group)] of the combinational arcs (not the pulse outputs, see pulse_groups)."""
    return [(o, g) for o in cell.outputs for g in cell.timing(o) if g.get("timing_type", "combinational") ==
            "combinational"]


def comb_window(slew, load, th):
    r = T.ramp_full(slew, th)
    H = 2.5e-9 + 2 * r + load * 60e-9          # load in pF: 0.077 pF -> +4.6 ns to settle
    return r, H


def comb_measure(lib, cell, rel, out, states, slew, load, wd):
    """One deck, one instance per state of the other inputs (STATES): REL rises at e0 and falls at e1, OUT loaded
    with LOAD (pF), every other output at its first load point. Returns per state (its JSON) the delay/transition of
    both output edges, the supply energy of each edge window and the charge through REL's source on each edge."""
    vdd, th = lib["vdd"], lib["th"]
    r, H = comb_window(slew, load, th)
    e0, e1 = 1e-9, 1e-9 + H
    d = T.Deck(lib, f"{cell.name} {rel}->{out} {len(states)} states slew {slew} load {load}")
    loads = {o: out_load_index(cell, o)[0] for o in cell.outputs}
    loads[out] = load
    for n, state in enumerate(states):
        drives = {p: f"dc {v * vdd}" for p, v in dict(state, **cell.modes()).items()}
        drives[rel] = T.pwl([(e0, r, 1), (e1, r, 0)], vdd, 0)
        d.add(cell, f"u{n}", drives, loads)
        d.watch(f"u{n}", [out], [rel])
    w = T.run(d, e1 + H, wd, "comb")
    out_ = {}
    for n, state in enumerate(states):
        inst, y, res = f"u{n}", w.v(f"u{n}", out), {}
        for k, (e, a, b) in enumerate(((e0, e0 - GUARD, e1 - GUARD), (e1, e1 - GUARD, e1 + H - GUARD))):
            end = w.at(y, b)
            rising = end > vdd / 2
            if min(abs(end), abs(end - vdd)) > 0.02 * vdd:
                res = {"error": f"{rel} edge {k} ({state}): {out} not settled ({end:.3f} V)"}
                break
            t50, tr = T.edge_times(w, y, vdd, th, e, b, rising)
            if t50 is None:
                res = {"error": f"{rel} edge {k} ({state}): {out} makes no full edge"}
                break
            thr = th["input_threshold_pct_rise" if k == 0 else "input_threshold_pct_fall"] / 100
            t_in = e + thr * r
            res[f"e{k}"] = {"out_rise": rising, "delay": (t50 - t_in) * 1e9, "tr": tr * 1e9,
                            "energy": w.energy(inst, vdd, a, b) * 1e12,
                            "charge": abs(w.charge(inst, rel, a, b)) * 1e12}
        out_[json.dumps(state, sort_keys=True)] = res
    return out_


def measure_keys(lib, cell, ks, wd):
    """{json.dumps(k): result} for keys k = (rel, out, state JSON, slew, load): one deck per (rel, out, slew, load)
    with every state in it."""
    groups = {}
    for k in ks:
        groups.setdefault((k[0], k[1], k[3], k[4]), []).append(k[2])
    res = {}
    for n, ((rel, out, slew, load), sts) in enumerate(sorted(groups.items(), key=lambda x: json.dumps(x[0]))):
        m = comb_measure(lib, cell, rel, out, [json.loads(x) for x in sts], slew, load, os.path.join(wd, str(n)))
        for st in sts:
            res[json.dumps((rel, out, st, slew, load))] = m[json.dumps(json.loads(st), sort_keys=True)]
    return res


def comb_tasks(lib, cell):
    tasks = []
    vdd = lib["vdd"]
    groups = comb_groups(cell)
    for out, g in groups:
        rel, sense, when = g.get("related_pin"), g.get("timing_sense", "non_unate"), g.get("when")
        if sensitizing(cell, out, rel, sense, when):
            continue
        # the Liberty names an arc the function does not have (a timing_sense written wrong)
        where = f"pin {out} related {rel} {sense}" + (f" when {when}" if when else "")
        tasks.append(T.Task(T.task_key(lib, cell, "nostate", out, rel, sense, when), lambda wd: {"none": 1},
                            lambda m, where=where, g=g, out=out: [
                                T.entry(cell, f"{where} {n}", "delay", cell.table(out, g, n).at(0, 0), None,
                                        "no state of the other inputs makes the output follow the pin so")
                                for n in ("cell_rise", "cell_fall") if cell.table(out, g, n)]))
    # per timing group and power group: its states at its compared points (merged below: one deck per point)
    merged = {}
    for out, g in groups:
        rel, sense, when = g.get("related_pin"), g.get("timing_sense", "non_unate"), g.get("when")
        sts = sensitizing(cell, out, rel, sense, when)
        if not sts:
            continue
        tb = cell.table(out, g, "cell_rise") or cell.table(out, g, "cell_fall")
        pts = T.points(tb, lib)
        ks = [(rel, out, json.dumps(st, sort_keys=True), tb.i1[i], tb.i2[j]) for (i, j) in pts for st in sts]

        def judge(m, out=out, g=g, rel=rel, sense=sense, pts=pts, sts=sts, tb=tb):
            es = []
            where0 = f"pin {out} related {rel} {sense}" + (f" when {g.get('when')}" if g.get("when") else "")
            for (i, j) in pts:
                rs = []
                for st in sts:
                    r = m[json.dumps((rel, out, json.dumps(st, sort_keys=True), tb.i1[i], tb.i2[j]))]
                    if "error" in r:
                        es.append(T.entry(cell, f"{where0} {fmt_pt(tb, i, j)} state {st}", "error", None, None,
                                          r["error"]))
                        continue
                    rs.append(r)
                if not rs:
                    continue
                for name, kind, fld in (("cell_rise", "delay", "delay"), ("cell_fall", "delay", "delay"),
                                        ("rise_transition", "transition", "tr"),
                                        ("fall_transition", "transition", "tr")):
                    t = cell.table(out, g, name)
                    if t is None:
                        continue
                    want_rise = name.startswith("cell_rise") or name.startswith("rise")
                    vals = [e[fld] for r in rs for e in (r["e0"], r["e1"]) if e["out_rise"] == want_rise]
                    if not vals:
                        es.append(T.entry(cell, f"{where0} {name} {fmt_pt(t, i, j)}", kind, t.at(i, j), None,
                                          "the output never makes this edge in a sensitizing state"))
                        continue
                    es.append(T.entry(cell, f"{where0} {name} {fmt_pt(t, i, j)}", kind, t.at(i, j), max(vals),
                                      f"worst of {len(rs)} state(s)"))
            return es

        merged.setdefault((out, rel), []).append((ks, judge))
    # internal power per (output, related pin) and input capacitance: means over every sensitizing state
    for out in cell.outputs:
        for pg in cell.pins[out].all("internal_power"):
            rel = pg.get("related_pin")
            if cell.ff is not None or rel is None or pulse_outputs(cell):
                continue            # a pulse generator's power: the whole event, below (pulse_tasks)
            sts = sensitizing(cell, out, rel, "non_unate", pg.get("when"))
            tb = cell.table(out, pg, "rise_power") or cell.table(out, pg, "fall_power")
            if tb is None or not sts:
                continue
            pts = T.points(tb, lib)
            ks = [(rel, out, json.dumps(st, sort_keys=True), tb.i1[i], tb.i2[j]) for (i, j) in pts for st in sts]

            def judge(m, out=out, pg=pg, rel=rel, pts=pts, sts=sts, tb=tb):
                es = []
                for (i, j) in pts:
                    c_load = tb.i2[j] if tb.i2 else 0.0
                    acc = {True: [], False: []}
                    for st in sts:
                        r = m[json.dumps((rel, out, json.dumps(st, sort_keys=True), tb.i1[i], tb.i2[j]))]
                        if "error" in r:
                            continue
                        for e in (r["e0"], r["e1"]):
                            acc[e["out_rise"]].append(e["energy"] - 0.5 * c_load * vdd * vdd)
                    for name, rising in (("rise_power", True), ("fall_power", False)):
                        t = cell.table(out, pg, name)
                        if t is None:
                            continue
                        meas = sum(acc[rising]) / len(acc[rising]) if acc[rising] else None
                        es.append(T.entry(cell, f"pin {out} related {rel} internal_power {name} {fmt_pt(t, i, j)}",
                                          "power", t.at(i, j), meas, f"mean of {len(acc[rising])} edge(s)"))
                return es

            merged.setdefault((out, rel), []).append((ks, judge))
    # one Task per (output, related pin): the timing groups (each sense) and the power group share their decks
    for (out, rel), parts in sorted(merged.items()):
        ks = sorted({k for kk, _ in parts for k in kk}, key=json.dumps)

        def fn(wd, ks=ks):
            return measure_keys(lib, cell, ks, wd)

        def judge(m, parts=parts):
            return [e for _, j in parts for e in j(m)]

        tasks.append(T.Task(T.task_key(lib, cell, "comb", out, rel, [k[2:] for k in ks]), fn, judge))
    # input pin capacitance at the cap slew, first load, mean over the sensitizing states of every arc it has
    cs = cap_slew(cell)
    for p in cell.inputs:
        if p in cell.modes() or cell.ff is not None:
            continue
        arcs = [(o, g) for o, g in groups if g.get("related_pin") == p]
        if not arcs:
            continue
        o = arcs[0][0]
        sts = sensitizing(cell, o, p, "non_unate")
        ld = out_load_index(cell, o)[0]
        ks = [(p, o, json.dumps(st, sort_keys=True), cs, ld) for st in sts]

        def fn(wd, ks=ks):
            return measure_keys(lib, cell, ks, wd)

        def judge(m, p=p, ks=ks):
            rs = [m[json.dumps(k)] for k in ks if "error" not in m[json.dumps(k)]]
            es = []
            for name, k in (("rise_capacitance", "e0"), ("fall_capacitance", "e1")):
                lv = cell.pins[p].get(name)
                if lv is None:
                    continue
                meas = sum(r[k]["charge"] for r in rs) / len(rs) / vdd if rs else None
                es.append(T.entry(cell, f"pin {p} {name} at slew {cs:g}", "cap", float(lv), meas,
                                  f"mean of {len(rs)} state(s)"))
            return es

        tasks.append(T.Task(T.task_key(lib, cell, "combcap", p, [k[2:] for k in ks]), fn, judge))
    return tasks


@T.checker
def combinational(lib, cell):
    if cell.ff is not None:
        return []
    return comb_tasks(lib, cell) + pulse_tasks(lib, cell)


# ------------------------------------------------------------------------------------------------ pulse outputs
def pulse_outputs(cell):
    return [o for o in cell.outputs if any(g.get("timing_type") == "combinational_rise" for g in cell.timing(o))]


def pulse_run(lib, cell, rel, out, slew, load, wd):
    """The related pin rises at e0 and falls at e1 (slew SLEW), OUT at LOAD and the other outputs at their first
    load: (wave, ramp, e0, e1, H, loads)."""
    r, H = comb_window(slew, load, lib["th"])
    e0, e1 = 1e-9, 1e-9 + H
    d = T.Deck(lib, f"{cell.name} {rel} rise and fall, slew {slew}, {out} load {load}")
    loads = {o: out_load_index(cell, o)[0] for o in cell.outputs}
    loads[out] = load
    d.add(cell, "u", {rel: T.pwl([(e0, r, 1), (e1, r, 0)], lib["vdd"], 0)}, loads)
    d.watch("u", cell.outputs, [rel])
    return T.run(d, e1 + H, wd, "pulse"), r, e0, e1, H, loads


def pulse_tasks(lib, cell):
    """Outputs with timing_type combinational_rise, non_unate (one pulse per rising related pin): cell_rise /
    rise_transition are the output's rising edge after the related pin rises, cell_fall / fall_transition its
    falling edge; the output must be back at rest before the related pin falls, and make no pulse after it."""
    tasks = []
    vdd, th = lib["vdd"], lib["th"]
    for out in cell.outputs:
        for g in cell.timing(out):
            if g.get("timing_type") != "combinational_rise":
                continue
            rel = g.get("related_pin")
            tb = cell.table(out, g, "cell_rise") or cell.table(out, g, "cell_fall")
            pts = T.points(tb, lib)

            def fn(wd, out=out, rel=rel, pts=pts, tb=tb):
                res = {}
                for (i, j) in pts:
                    w, r, e0, e1, H, _ = pulse_run(lib, cell, rel, out, tb.i1[i], tb.i2[j], os.path.join(wd, f"{i}_{j}"))
                    y = w.v("u", out)
                    rest = w.at(y, e0 - GUARD)
                    t_in = e0 + th["input_threshold_pct_rise"] / 100 * r
                    one = {}
                    for rising in (True, False):
                        t50, tr = T.edge_times(w, y, vdd, th, e0, e1 - GUARD, rising)
                        one["rise" if rising else "fall"] = None if t50 is None else ((t50 - t_in) * 1e9, tr * 1e9)
                    back = abs(w.at(y, e1 - GUARD) - rest) < 0.05 * vdd
                    quiet = max(abs(v - rest) for tt, v in zip(w.t, y) if e1 <= tt <= e1 + H - GUARD) < 0.5 * vdd
                    one["ok"] = back and quiet
                    res[f"{i},{j}"] = one
                return res

            def judge(m, out=out, rel=rel, g=g, pts=pts):
                es = []
                for (i, j) in pts:
                    one = m[f"{i},{j}"]
                    for name, kind, edge, k in (("cell_rise", "delay", "rise", 0), ("cell_fall", "delay", "fall", 0),
                                                ("rise_transition", "transition", "rise", 1),
                                                ("fall_transition", "transition", "fall", 1)):
                        t = cell.table(out, g, name)
                        if t is None:
                            continue
                        v = one[edge][k] if one[edge] and one["ok"] else None
                        es.append(T.entry(cell, f"pin {out} related {rel} combinational_rise {name} {fmt_pt(t, i, j)}",
                                          kind, t.at(i, j), v, "" if one["ok"] else "no single clean pulse"))
                return es

            tasks.append(T.Task(T.task_key(lib, cell, "pulse", out, rel, pts, tb.i1, tb.i2), fn, judge))
    # the internal power of a pulse generator's clock edges is written in its other outputs' groups (the Liberty
    # header says so): what a rising and a falling related-pin edge spend must equal the sum of the groups'
    # entries for the edges of that event, at the instance's loads
    if pulse_outputs(cell):
        for out in cell.outputs:
            for pg in cell.pins[out].all("internal_power"):
                rel = pg.get("related_pin")
                tb = cell.table(out, pg, "rise_power") or cell.table(out, pg, "fall_power")
                pts = T.points(tb, lib)

                def fn(wd, out=out, rel=rel, pts=pts, tb=tb):
                    res = {}
                    for (i, j) in pts:
                        w, r, e0, e1, H, loads = pulse_run(lib, cell, rel, out, tb.i1[i], tb.i2[j],
                                                           os.path.join(wd, f"{i}_{j}"))
                        toggles = {}
                        for k, (a, b) in enumerate(((e0 - GUARD, e1 - GUARD), (e1 - GUARD, e1 + H - GUARD))):
                            toggles[str(k)] = {o: _toggles(w, w.v("u", o), vdd, a, b) for o in cell.outputs}
                        res[f"{i},{j}"] = {"e": [w.energy("u", vdd, e0 - GUARD, e1 - GUARD) * 1e12,
                                                 w.energy("u", vdd, e1 - GUARD, e1 + H - GUARD) * 1e12],
                                           "toggles": toggles, "loads": loads}
                    return res

                def judge(m, out=out, rel=rel, pg=pg, pts=pts):
                    es = []
                    for (i, j) in pts:
                        one = m[f"{i},{j}"]
                        for k in (0, 1):
                            tg = one["toggles"][str(k)]
                            sw = sum(0.5 * one["loads"][o] * vdd * vdd * n for o, n in tg.items())
                            meas = one["e"][k] - sw
                            # the group entry of OUT's edge in this event (OUT toggles once per event)
                            rising = _final_rise(cell, out, k)
                            t = cell.table(out, pg, "rise_power" if rising else "fall_power")
                            if t is None:
                                continue
                            es.append(T.entry(cell, f"pin {out} related {rel} internal_power "
                                              f"{'rise' if rising else 'fall'}_power {fmt_pt(t, i, j)} (the whole "
                                              f"{'rising' if k == 0 else 'falling'} {rel} event)",
                                              "power", t.at(i, j), meas))
                    return es

                tasks.append(T.Task(T.task_key(lib, cell, "pulsepow", out, rel, pts, tb.i1, tb.i2), fn, judge))
    return tasks


def _toggles(w, y, vdd, a, b):
    n, prev = 0, None
    for tt, v in zip(w.t, y):
        if tt < a or tt > b:
            continue
        s = v > vdd / 2
        if prev is not None and s != prev:
            n += 1
        prev = s
    return n


def _final_rise(cell, out, k):
    """Whether OUT (a plain output of a pulse generator, function of the related pin) rises in event k (0: the
    related pin rises)."""
    fn = cell.pins[out].get("function")
    rel_val = 1 if k == 0 else 0
    env = {p: rel_val for p in cell.inputs}
    return bool(T.logic(fn, env))


# ------------------------------------------------------------------------------------------------ flip-flops
def flop_outputs(cell):
    """{output: 1 if it follows the stored value (function IQ), 0 if inverted (IQ_N)}."""
    q, qn = cell.ff.args[0], cell.ff.args[1]
    res = {}
    for o in cell.outputs:
        f = (cell.pins[o].get("function") or "").replace(" ", "")
        if f == q:
            res[o] = 1
        elif f in (qn, f"!{q}", f"{q}'"):
            res[o] = 0
        else:
            raise T.CheckError(f"{cell.name}: output {o} function {f!r} is neither {q} nor {qn}")
    return res


def aux_pins(cell):
    """Liberty pins that are not ports of the netlist the header names: pins a bench wrapper drives inside
    (CLKDB of a bit run by a pulse generator); their charge is read from the wrapper's ammeter Vm<pin>."""
    return [p for p in cell.pins if p not in cell.ports]


def flop_period(slew, cell, th):
    """(ramp, phase): the header's phase of the output-table decks, 5 ns + two ramps + 30 ns per pF of the largest
    load of the tables (a slow node keeps the history of the cycles: the D pin's energy moves with the phase)."""
    r = T.ramp_full(slew, th)
    return r, 5e-9 + 2 * r + max(max(out_load_index(cell, o)) for o in flop_outputs(cell)) * 30e-9


def flop_measure(lib, cell, slew, ev_loads, d_slew, wd):
    """One deck at CLK slew SLEW: an 'ev' instance per entry of EV_LOADS (output -> pF; edge 0 captures 0, edge 1
    captures 1, edge 2 captures 0; D moves at the middle of the low phases with slew D_SLEW) and 'h0', 'h1' (D held
    at 0 / 1, outputs at EV_LOADS[0]). Per instance and edge window: supply energy, clock and data source charge
    swings, aux-pin charge swings; per output edge of each 'ev': delay and transition."""
    vdd, th = lib["vdd"], lib["th"]
    clk, dpin = cell.clock, cell.data
    r, H = flop_period(slew, cell, th)
    rd = T.ramp_full(d_slew, th)
    e = [0.5e-9 + r / 2 + k * 2 * H for k in range(4)]   # rising edges (ramp starts; 50 % at 0.5 ns + a ramp); edge 3 closes the last window
    clk_src = T.pwl([x for k in e[:3] for x in ((k, r, 1), (k + H, r, 0))], vdd, 0)
    # D rises after edges 0 and 2, falls after edge 1: its rise is measured on the second (the first after the
    # start is not the cell's steady cycle: cpsff tt 6.1 fJ, every later rise 3.6 fJ)
    d_ev = T.pwl([(e[0] + 1.5 * H, rd, 1), (e[1] + 1.5 * H, rd, 0), (e[2] + 1.5 * H, rd, 1)], vdd, 0)
    d = T.Deck(lib, f"{cell.name} arcs slew {slew}")
    modes = {p: f"dc {v * vdd}" for p, v in cell.modes().items()}
    insts = [(f"ev{n}", d_ev, ld) for n, ld in enumerate(ev_loads)]
    insts += [("h0", "dc 0", ev_loads[0]), ("h1", f"dc {vdd}", ev_loads[0])]
    for inst, dsrc, ld in insts:
        d.add(cell, inst, dict(modes, **{clk: clk_src, dpin: dsrc}), ld, 1 if inst == "h1" else 0)
        d.watch(inst, list(ld), [clk, dpin])
        for p in aux_pins(cell):
            d.vecs.append(f"v.x{inst}.vm{p.lower()}#branch")
    w = T.run(d, e[3] - GUARD, wd, "flop")
    wins = {}
    for k in range(3):
        wins[f"r{k}"] = (e[k] - GUARD, e[k] + H - GUARD)
        wins[f"f{k}"] = (e[k] + H - GUARD, e[k] + 1.5 * H - GUARD)      # before D moves (ev) in the low phase
    wins["d_rise"] = (e[2] + 1.5 * H - GUARD, e[3] - GUARD)
    wins["d_fall"] = (e[1] + 1.5 * H - GUARD, e[2] - GUARD)
    res = {"win": {}, "aux": {}, "edges": {}}
    for inst, _, _ in insts:
        res["win"][inst] = {}
        for nm, (a, b) in wins.items():
            # a source's branch current is minus the current it drives into the pin: charge in = the down swing
            up, down = swings(w, w.i_src(inst, clk), a, b)
            dup, ddown = swings(w, w.i_src(inst, dpin), a, b)
            res["win"][inst][nm] = {"E": w.energy(inst, vdd, a, b) * 1e12, "clk_in": down * 1e12,
                                    "clk_out": up * 1e12, "d_in": ddown * 1e12, "d_out": dup * 1e12,
                                    "clk_q": w.charge(inst, clk, a, b) * 1e12, "d_q": w.charge(inst, dpin, a, b) * 1e12}
        for p in aux_pins(cell):
            y = w.c[f"v.x{inst}.vm{p.lower()}#branch"]
            res["aux"].setdefault(inst, {})[p] = [[x * 1e12 for x in swings(w, y, e[k] - GUARD, e[k + 1] - GUARD)]
                                                  for k in (1, 2)]
        # the clock pin over whole cycles: a pin that pulses (a bench wrapper's pulse source) moves both ways in
        # one window, so its charge is the largest swing of the running integral each way
        res["clk_cycle"] = res.get("clk_cycle", {})
        res["clk_cycle"][inst] = [[x * 1e12 for x in swings(w, w.i_src(inst, clk), e[k] - GUARD, e[k + 1] - GUARD)]
                                  for k in (1, 2)]
    pol = flop_outputs(cell)
    fails = []
    for inst, want in (("h0", 0), ("h1", 1)):
        for o, pl in pol.items():
            lvl = (want if pl else 1 - want) * vdd
            for k in (1, 2):
                if abs(w.at(w.v(inst, o), e[k] + H - GUARD) - lvl) > 0.1 * vdd:
                    fails.append(f"{inst}: {o} not held at {lvl:.2f} V")
    t_in = th["input_threshold_pct_rise"] / 100 * r
    for inst, _, ld in insts[:-2]:
        for k, dv in ((1, 1), (2, 0)):
            b = wins[f"r{k}"][1]
            for o, pl in pol.items():
                val = dv if pl else 1 - dv
                y = w.v(inst, o)
                if abs(w.at(y, b) - val * vdd) > 0.02 * vdd:
                    fails.append(f"{inst} edge {k}: {o} not at {val * vdd:.2f} V before CLK falls ({w.at(y, b):.3f} V)")
                    continue
                t50, tr = T.edge_times(w, y, vdd, th, e[k], b, val == 1)
                if t50 is None:
                    fails.append(f"{inst} edge {k}: {o} makes no full edge")
                    continue
                res["edges"].setdefault(inst, {}).setdefault(o, {})["rise" if val else "fall"] = {
                    "delay": (t50 - e[k] - t_in) * 1e9, "tr": tr * 1e9}
    if fails:
        return {"error": "; ".join(fails[:3])}
    return res


@T.checker
def flop(lib, cell):
    """One Task per CLK slew the tables need: the output tables' points (the indexed output at its load, the others
    at their first load), the clock and data pins' power index points and the capacitance slew."""
    if cell.ff is None:
        return []
    vdd = lib["vdd"]
    pol = flop_outputs(cell)
    clk, dpin = cell.clock, cell.data
    first = {o: out_load_index(cell, o)[0] for o in pol}
    cs = cap_slew(cell)
    pc = next(iter(cell.pins[clk].all("internal_power")), None)
    pd = next(iter(cell.pins[dpin].all("internal_power")), None)
    plan = {}                      # slew -> list of load dicts (the first is every output at its first load)

    def need(slew, ld):
        lst = plan.setdefault(slew, [dict(first)])
        if ld not in lst:
            lst.append(ld)
        return lst.index(ld)

    arcs = []
    for o in pol:
        for g in cell.timing(o):
            if g.get("timing_type") != "rising_edge":
                continue
            tb = cell.table(o, g, "cell_rise") or cell.table(o, g, "cell_fall")
            for (i, j) in T.points(tb, lib):
                arcs.append((o, g, tb, i, j, tb.i1[i], need(tb.i1[i], dict(first, **{o: tb.i2[j]}))))
    pins = []
    for grp, pin in ((pc, clk), (pd, dpin)):
        for name in ("rise_power", "fall_power"):
            t = cell.table(pin, grp, name) if grp else None
            if t is not None:
                for i, _ in T.points(t, lib):
                    need(t.i1[i], dict(first))
                    pins.append((pin, name, t, i))
    need(cs, dict(first))
    tasks = []
    for slew in sorted(plan):
        lds = plan[slew]

        def fn(wd, slew=slew, lds=lds):
            return flop_measure(lib, cell, slew, lds, slew, wd)

        def judge(m, slew=slew, lds=lds):
            es = []
            if "error" in m:
                return [T.entry(cell, f"arcs at CLK slew {slew:g}", "error", None, None, m["error"])]
            win = m["win"]
            e_clk = {k: (win["h0"][f"r{k}"]["E"] + win["h1"][f"r{k}"]["E"]) / 2 for k in (1, 2)}
            for o, g, tb, i, j, s, n in arcs:
                if s != slew:
                    continue
                where0 = f"pin {o} related {g.get('related_pin')} rising_edge"
                ed = m["edges"][f"ev{n}"][o]
                for name, kind, edge, fld in (("cell_rise", "delay", "rise", "delay"),
                                              ("cell_fall", "delay", "fall", "delay"),
                                              ("rise_transition", "transition", "rise", "tr"),
                                              ("fall_transition", "transition", "fall", "tr")):
                    t = cell.table(o, g, name)
                    if t is not None:
                        es.append(T.entry(cell, f"{where0} {name} {fmt_pt(t, i, j)}", kind, t.at(i, j), ed[edge][fld]))
                # internal power of a capture: the sum of the entries of the outputs that toggle, each at its load
                for k, dv in ((1, 1), (2, 0)):
                    meas = win[f"ev{n}"][f"r{k}"]["E"] - e_clk[k] - sum(0.5 * c * vdd * vdd for c in lds[n].values())
                    lv, parts = 0.0, []
                    for oo, pl in pol.items():
                        rising = (dv if pl else 1 - dv) == 1
                        pg = next((x for x in cell.pins[oo].all("internal_power") if x.get("related_pin") == clk), None)
                        t = cell.table(oo, pg, "rise_power" if rising else "fall_power") if pg else None
                        if t is None:
                            lv = None
                            break
                        jj = j if oo == o else 0
                        lv += t.at(i, jj)
                        parts.append(f"{oo} {'rise' if rising else 'fall'}_power[{i},{jj}]")
                    es.append(T.entry(cell, f"internal_power {' + '.join(parts)} (capture of {dv}, {o} load "
                                      f"{tb.i2[j]:g}, slew {tb.i1[i]:g})", "power", lv, meas))
            for pin, name, t, i in pins:
                if t.i1[i] != slew:
                    continue
                if pin == clk:
                    meas = sum(win[x][f"{name[0]}{k}"]["E"] for x in ("h0", "h1") for k in (1, 2)) / 4
                else:
                    meas = win["ev0"]["d_rise" if name == "rise_power" else "d_fall"]["E"]
                es.append(T.entry(cell, f"pin {pin} internal_power {name} [{i}] slew {t.i1[i]:g}", "power",
                                  t.at(i), meas, "no-change edges, mean of D = Q = 0 and 1" if pin == clk else
                                  "D edge while CLK is low"))
            if slew == cs:
                es += flop_caps(cell, m, cs, vdd)
            return es

        tasks.append(T.Task(T.task_key(lib, cell, "flop", slew, lds), fn, judge))
    return tasks + mode_cap_tasks(lib, cell)


def pin_charge(net, swing):
    """The charge of a pin's transition, as the Liberty header states it: the net charge through its source over the
    phase that follows the edge (to the next opposite edge; a fall: the first half of the low phase), coupling from
    the nodes the edge switches included. A pin that pulses inside that phase (a bench wrapper's pulse source) nets
    about nothing: then the charge it draws per transition, the largest swing of the running integral."""
    return net if abs(net) >= 0.5 * swing else None


def flop_caps(cell, m, cs, vdd):
    win, es = m["win"], []
    clk, dpin = cell.clock, cell.data
    if clk in cell.ports:
        cyc = [x for inst in ("h0", "h1") for x in m["clk_cycle"][inst]]
        # a pin that pulses inside its high phase (in and out again) nets about nothing there: then both of its
        # charges are the cycle's swings
        pulses = any(pin_charge(win[h][f"r{k}"]["clk_q"], win[h][f"r{k}"]["clk_in"]) is None for h in ("h0", "h1")
                     for k in (1, 2))
        for name, ph, sgn, n in (("rise_capacitance", "r", 1, 1), ("fall_capacitance", "f", -1, 0)):
            # the branch current is minus the pin's: charge in = the down swing (cycle swings: [up, down])
            q = (sum(x[n] for x in cyc) / len(cyc) if pulses else
                 sum(sgn * win[h][f"{ph}{k}"]["clk_q"] for h in ("h0", "h1") for k in (1, 2)) / 4)
            lv = cell.pins[clk].get(name)
            if lv is not None:
                es.append(T.entry(cell, f"pin {clk} {name} at slew {cs:g}", "cap", float(lv), q / vdd,
                                  "pulses inside the phase: the cycle's swing" if pulses else "net charge of the phase"))
    for name, wn, kk, sgn in (("rise_capacitance", "d_rise", "d_in", 1), ("fall_capacitance", "d_fall", "d_out", -1)):
        lv = cell.pins[dpin].get(name)
        x = win["ev0"][wn]
        q = pin_charge(sgn * x["d_q"], x[kk])
        if lv is not None:
            es.append(T.entry(cell, f"pin {dpin} {name} at slew {cs:g}", "cap", float(lv),
                              (x[kk] if q is None else q) / vdd))
    for p in aux_pins(cell):
        sw = [x for inst in ("h0", "h1") for x in m["aux"][inst][p]]
        for name, n in (("rise_capacitance", 0), ("fall_capacitance", 1)):
            lv = cell.pins[p].get(name)
            if lv is not None:
                es.append(T.entry(cell, f"pin {p} {name} (charge the bit draws on it per transition, inside the "
                                  f"bench wrapper) at slew {cs:g}", "cap", float(lv), sum(x[n] for x in sw) / len(sw) / vdd))
    return es


def mode_cap_tasks(lib, cell):
    """A sleep / standby enable's capacitance: charge through its source over a falling (entering) and a rising
    (leaving) edge / VDD, with CLK low and D at 0, at the cap slew."""
    tasks = []
    vdd, th = lib["vdd"], lib["th"]
    cs = cap_slew(cell)
    for p, lvl in cell.modes().items():
        def fn(wd, p=p, lvl=lvl):
            r = T.ramp_full(cs, th)
            H = 10e-9
            e0, e1 = 2e-9, 2e-9 + H
            d = T.Deck(lib, f"{cell.name} {p} capacitance")
            drives = {cell.clock: "dc 0", cell.data: "dc 0"}
            drives.update({q: f"dc {v * vdd}" for q, v in cell.modes().items() if q != p})
            drives[p] = T.pwl([(e0, r, 1 - lvl), (e1, r, lvl)], vdd, lvl)
            d.add(cell, "u", drives, {o: out_load_index(cell, o)[0] for o in cell.outputs}, 0)
            d.watch("u", [], [p])
            w = T.run(d, e1 + H, wd, "mode")
            i = w.i_src("u", p)
            first = swings(w, i, e0 - GUARD, e1 - GUARD)
            second = swings(w, i, e1 - GUARD, e1 + H - GUARD)
            # the source's branch current is minus the current into the pin: a fall draws charge out (swing up)
            q_fall, q_rise = (first[0], second[1]) if lvl == 1 else (second[0], first[1])
            return {"rise": q_rise * 1e12, "fall": q_fall * 1e12}

        def judge(m, p=p):
            es = []
            for name, k in (("rise_capacitance", "rise"), ("fall_capacitance", "fall")):
                lv = cell.pins[p].get(name)
                if lv is not None:
                    es.append(T.entry(cell, f"pin {p} {name} at slew {cs:g}", "cap", float(lv), m[k] / vdd))
            return es

        tasks.append(T.Task(T.task_key(lib, cell, "modecap", p, cs), fn, judge))
    return tasks
