"""Leakage per `when` state and the output limits of the independent Liberty check (issue 29; frame: tests/libtruth.py).

Leakage: one DC operating point (`op`, not the characterizer's held transient) per cell and corner, one instance per
compared `when` state: the inputs at their `when` levels, the stored state put on the latch nodes (QL/QBL, found in
the netlist as sim/bench.py latch_paths finds them) and on the outputs by .nodeset, and checked in the result (an
entry whose state did not hold fails). Leakage = VDD x the instance's supply current. At most MAX_STATES states a
cell (a spread selection with the first and the last).

Limits: every timing arc of every output at the related pin's max_transition into the output's max_capacitance (the
other outputs at their first load index): the output must make its full swing (a measurable 20-80 % edge and its
final level within RAIL of the rail; entry kind "limit"), and its 20-80 % transition is compared with the table's
value at that corner when the table has the point (kind "transition"). Flip-flops: an edge sets Q=0, then D=1 and
D=0 are captured; combinational outputs: the related pin rises then falls with the other inputs at a sensitizing
state (up to SENS_STATES of them, fewest inputs high first, the slowest compared: a table holds the worst over
states); a combinational_rise output with no function (a pulse): the pulse of a rising related pin, its leading
edge against the table of its direction, the trailing edge against the other.
"""
import os
import re

import libtruth as T
import libtruth_arcs as A
import bench

MAX_STATES = 8          # leakage states compared per cell
RAIL = 0.10             # a node within 10 % of VDD of its rail is at that level
SENS_STATES = 2         # sensitizing states per combinational arc in the limit decks


# ------------------------------------------------------------------------------------------------ states
def when_levels(cell, when):
    """{pin: 0/1} of a `when` that names one state of its pins (the one assignment that satisfies it)."""
    names = sorted(set(re.findall(r"[A-Za-z_][A-Za-z_0-9]*", when)), key=when.index)
    for n in names:
        if n not in cell.pins:
            raise T.CheckError(f"{cell.name}: when {when!r} names {n}, not a pin")
    sat = [s for s in T.states(names) if T.logic(when, s)]
    if len(sat) != 1:
        raise T.CheckError(f"{cell.name}: when {when!r} is not one state of {', '.join(names)}")
    return sat[0]


def state_vars(cell):
    """(IQ, IQ_N) names of the ff or latch group."""
    g = cell.ff or cell.latch
    return tuple(g.args[:2]) if g else (None, None)


def env_of(cell, levels):
    """Inputs and the stored state IQ/IQ_N of a state: IQ from an output whose function is IQ or IQ_N (flip-flops:
    Q in the `when`) or, for a latch, its data_in at the state's inputs (what it held when it closed)."""
    iq, iqn = state_vars(cell)
    env = {p: v for p, v in levels.items() if p in cell.inputs}
    if iq is None:
        return env
    for p, v in levels.items():
        f = cell.pins[p].get("function")
        if p in cell.outputs and f in (iq, iqn):
            env[iq] = v if f == iq else 1 - v
    if iq not in env and cell.latch is not None and cell.latch.get("data_in"):
        env[iq] = T.logic(cell.latch.get("data_in"), env)
    if iq in env:
        env[iqn] = 1 - env[iq]
    return env


def output_levels(cell, env):
    """{output: level} of the outputs whose function is defined at env."""
    out = {}
    for p in cell.outputs:
        f = cell.pins[p].get("function")
        if f:
            try:
                out[p] = T.logic(f, env)
            except T.CheckError:
                pass
    return out


def awake(cell, levels):
    return all(levels.get(p, v) == v for p, v in cell.modes().items())


def pick(n):
    """Indices of at most MAX_STATES of n states, spread, the first and the last included."""
    if n <= MAX_STATES:
        return list(range(n))
    return sorted({round(k * (n - 1) / (MAX_STATES - 1)) for k in range(MAX_STATES)})


# ------------------------------------------------------------------------------------------------ op decks
# The stored state is put on the latch nodes by a forcing conductance (1 mS, to the state's level) that a DC sweep of
# its control then takes away (1 mS down to 1 fS in 20 steps, then 0): each point starts from the one before, so the last point is the
# unforced DC operating point next to the state. A .nodeset does not survive ngspice's gmin stepping (which the
# power-gated cells need): its first steps pull every node to ground and the latch lands on either side.
RELEASE = "dc vctl 1 0 -0.05"
FORCE_G = "(v(ctl) > 0.01 ? 1e-3 * pow(10, -12 * (1 - v(ctl))) : 0)"


def op_text(deck, control):
    """The frame's deck text (models, netlist, sources) with CONTROL as its .control section."""
    text = deck.text(1e-9, "unused")
    return text[:text.index("\n.control\n") + 1] + "\n".join([".control"] + control + [".endc", ".end"]) + "\n"


def last_row(path):
    names, cols = bench.read_wrdata(path)
    os.remove(path)
    return {n: c[-1] for n, c in zip(names, cols)}


def leak_states(lib, cell):
    """The compared states: {when, lib (nW), in (input levels), iq (stored state or None), out (output levels),
    awake, start}. A flip-flop or latch state whose `when` leaves the stored state open (asleep) is measured from
    each stored state (start 0 and 1): the sleeping cell may keep it."""
    groups = [g for g in cell.g.all("leakage_power") if g.get("when")]
    chosen = [groups[k] for k in pick(len(groups))]
    iq, iqn = state_vars(cell)
    out = []
    for g in chosen:
        when = g.get("when")
        lv = when_levels(cell, when)
        missing = [p for p in cell.inputs if p in cell.ports and p not in lv]
        if missing:
            raise T.CheckError(f"{cell.name}: when {when!r} leaves input {', '.join(missing)} open")
        env = env_of(cell, lv)
        base = {"when": when, "lib": float(g.get("value")), "in": {p: lv[p] for p in cell.inputs if p in lv},
                "awake": awake(cell, lv)}
        if iq is None or iq in env:
            out.append(dict(base, iq=env.get(iq), start=None, out=output_levels(cell, env)))
        else:
            for q in (0, 1):
                e = env_of(cell, dict(lv))
                e.update({iq: q, iqn: 1 - q})
                out.append(dict(base, iq=q, start=q, out=output_levels(cell, e)))
    return out


@T.checker
def leakage(lib, cell):
    sts = leak_states(lib, cell)
    if not sts:
        return []
    latches = bench.latch_paths(cell.netlist, cell.subckt)
    vdd = lib["vdd"]
    outs = [p for p in cell.outputs if p in cell.ports]
    # forced nodes: every latch's QL/QBL (level IQ / !IQ), every output (its function's level)
    forced = [(f"xs.{lp}{n}", n) for lp in latches for n in bench.LATCH] + [(f"s_{p.lower()}", p) for p in outs]

    def target(s, what):
        if what in bench.LATCH:
            return s["iq"] if what == "ql" else 1 - s["iq"]
        return s["out"].get(what)

    def fn(wd):
        os.makedirs(wd, exist_ok=True)
        deck = T.Deck(lib, f"{cell.name} leakage per state, DC operating point")
        drv = [p for p in cell.inputs if p in cell.ports]
        deck.add(cell, "s", {p: "dc 0" for p in drv}, tie_modes=False)      # each state alters the sources
        deck.lines.append("Vctl ctl 0 dc 0")
        for k, (node, _) in enumerate(forced):
            deck.lines += [f"Vtg{k} tg{k} 0 dc 0", f"Bfrc{k} {node} 0 I = {FORCE_G} * (v({node}) - v(tg{k}))"]
        vecs = ["vvp_s#branch"] + [f"v({n})" for n, _ in forced]
        ctl = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
        for i, s in enumerate(sts):
            ctl += [f"* {s['when']}"] + [f"alter vin_s_{p.lower()} dc = {s['in'][p] * vdd:.4f}" for p in drv]
            tg = [target(s, w) for _, w in forced] if s["iq"] is not None else [None]
            if None not in tg:
                ctl += [f"alter vtg{k} dc = {v * vdd:.4f}" for k, v in enumerate(tg)] + [RELEASE]
            else:
                ctl += ["op"]
            ctl.append(f"wrdata {os.path.join(wd, f'leak{i}.dat')} {' '.join(vecs)}")
        bench.run_ngspice(op_text(deck, ctl), wd, "leak")
        m = []
        for i, s in enumerate(sts):
            r = last_row(os.path.join(wd, f"leak{i}.dat"))
            m.append({"nw": -r["vvp_s#branch"] * vdd * 1e9,
                      "v": {p: r[f"v(s_{p.lower()})"] for p in outs},
                      "latch": [[r[f"v(xs.{lp}{n})"] for n in bench.LATCH] for lp in latches]})
        return {"states": m}

    def judge(m):
        es = []
        for s, r in zip(sts, m["states"]):
            start = f" from {state_vars(cell)[0]}={s['start']}" if s["start"] is not None else ""
            e = T.entry(cell, f"leakage when {s['when']}{start}", "leakage", s["lib"], r["nw"])
            bad = held(s, r, vdd)
            if s["start"] is not None:      # the `when` asks for no stored state: say where the latches went
                side = ["kept" if (a > b) == bool(s["start"]) else "flipped" for a, b in r["latch"]]
                e["note"] = "; ".join(f"latch QL {a:.3f} V QBL {b:.3f} V ({k})" for (a, b), k in zip(r["latch"], side))
                bad = ""
            if bad:
                e["ok"], e["note"] = False, "state not held: " + bad
            es.append(e)
        return es

    key = T.task_key(lib, cell, "leak-release", RELEASE, cell.params, latches,
                     [(s["when"], sorted(s["in"].items()), s["iq"], s["start"], sorted(s["out"].items())) for s in sts])
    return [T.Task(key, fn, judge)]


def at_level(v, level, vdd):
    """Whether a node at v (V) is at logic level `level` (0 / 1): within RAIL of VDD of that rail."""
    return abs(v - level * vdd) <= RAIL * vdd


def held(s, r, vdd):
    """'' when the op is at the state: awake, every output with a defined level within RAIL of it; in standby or
    asleep with a stored state, every latch on the stored side (QL above QBL for IQ=1) by at least half of VDD."""
    bad = []
    if s["awake"]:
        for p, want in s["out"].items():
            v = r["v"].get(p)
            if v is not None and not at_level(v, want, vdd):
                bad.append(f"{p} at {v:.3f} V, not {want}")
    if s["iq"] is not None:
        for ql, qbl in r["latch"]:
            if (ql - qbl) * (1 if s["iq"] else -1) < vdd / 2:
                bad.append(f"latch QL {ql:.3f} V QBL {qbl:.3f} V, not IQ={s['iq']}")
    return "; ".join(bad)


# ------------------------------------------------------------------------------------------------ limits
EDGE_TYPES = ("rising_edge", "falling_edge")
ARC_TYPES = EDGE_TYPES + ("combinational", "combinational_rise", "combinational_fall")
D_RAMP = 0.05           # ns, 20-80 % of the data input's edges in the flip-flop decks (not what is measured)


def lib_default(lib, cell, pin, attr):
    v = cell.pins[pin].get(attr) or lib["lib"].get("default_" + attr)
    if v is None:
        raise T.CheckError(f"{lib['path']}:{cell.pins[pin].line}: {cell.name} pin {pin} has no {attr} and the "
                           f"library no default_{attr}")
    return float(v)


def at_index(idx, x):
    """Position of x in an index (to 1e-6 relative), else None."""
    return next((k for k, v in enumerate(idx) if abs(v - x) <= 1e-6 * max(abs(x), 1e-12)), None)


def table_max(cell, group):
    vals = [v for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
            for t in [cell.table(None, group, n)] if t for row in t.v for v in row]
    return max(vals) if vals else 1.0


def sens_states(cell, out, rel, sense):
    """States of the other inputs (mode pins at their level) where the output follows rel as the sense says, fewest
    inputs high first: [(env inputs, level of out with rel=1)]."""
    f = cell.pins[out].get("function")
    modes = cell.modes()
    others = [p for p in cell.inputs if p in cell.ports and p != rel and p not in modes]
    found = []
    pt = A.partners(cell)          # a cell whose header states a subset of states: only those (libtruth_arcs)
    for st in sorted(T.states(others), key=lambda s: sum(s.values())):
        if pt and any(v for p, v in st.items() if p != pt.get(rel)):
            continue
        lv = []
        for r in (0, 1):
            env = dict(st, **modes, **{rel: r})
            lv.append(output_levels(cell, env_of(cell, env)).get(out))
        if None in lv or lv[0] == lv[1]:
            continue
        if (sense == "positive_unate" and lv[1] != 1) or (sense == "negative_unate" and lv[1] != 0):
            continue
        found.append((dict(st, **modes), lv[1]))
        if len(found) == SENS_STATES:
            break
    return found


def limit_arcs(lib, cell):
    """[{out, rel, kind ('ff', 'comb', 'pulse'), state (other inputs), first (level after the first measured edge
    of out), mt, mc, tables {rise, fall}, span}] of every output timing group."""
    arcs = []
    for out in cell.outputs:
        if out not in cell.ports:
            continue
        mc = lib_default(lib, cell, out, "max_capacitance")
        for g in cell.timing(out):
            tt, rel, sense = g.get("timing_type", "combinational"), g.get("related_pin"), g.get("timing_sense")
            if tt not in ARC_TYPES or rel not in cell.ports:
                continue
            mt = lib_default(lib, cell, rel, "max_transition")
            tabs = {d: cell.table(out, g, f"{d}_transition") for d in ("rise", "fall")}
            base = {"out": out, "rel": rel, "tt": tt, "mt": mt, "mc": mc, "span": table_max(cell, g),
                    "tabs": {d: ([t.i1, t.i2, t.v] if t else None) for d, t in tabs.items()}}
            f = cell.pins[out].get("function")
            if tt in EDGE_TYPES:
                iq = state_vars(cell)[0]
                if f is None or cell.ff is None:
                    raise T.CheckError(f"{cell.name} pin {out}: a {tt} arc needs a function of the ff state")
                arcs.append(dict(base, kind="ff", state=dict(cell.modes()),
                                 first=output_levels(cell, {iq: 1, state_vars(cell)[1]: 0}).get(out)))
            elif f is None:
                if tt != "combinational_rise" and tt != "combinational_fall":
                    raise T.CheckError(f"{cell.name} pin {out}: a {tt} arc with no function")
                arcs.append(dict(base, kind="pulse", state=dict(cell.modes()), first=None))
            else:
                sts = sens_states(cell, out, rel, sense)
                if not sts:
                    raise T.CheckError(f"{cell.name} pin {out}: no state of the other inputs sensitizes {rel} "
                                       f"({sense})")
                arcs += [dict(base, kind="comb", state=st, first=lv) for st, lv in sts]
    return arcs


def first_load(cell, out):
    """The first load index of an output's timing tables (the load the Liberty's other outputs carry)."""
    for g in cell.timing(out):
        t = cell.table(out, g, "rise_transition") or cell.table(out, g, "cell_rise")
        if t and t.i2:
            return t.i2[0]
    return 0.0


@T.checker
def limits(lib, cell):
    try:
        arcs = limit_arcs(lib, cell)
    except T.CheckError as e:        # an arc the cell's function does not have: that arc fails, the rest runs
        msg = str(e)
        return [T.Task(T.task_key(lib, cell, "limits", msg), lambda wd: {"none": 1},
                       lambda m: [limit_dict(cell, f"limit {msg}", False, "the arc cannot be driven")])]
    if not arcs:
        return []
    vdd, th = lib["vdd"], lib["th"]
    t0 = 0.5e-9
    # one phase: the related pin's ramp, then time for the slowest table entry of the arc 4 times over, 2 ns more
    phase = [T.ramp_full(a["mt"], th) + (2.0 + 4 * a["span"]) * 1e-9 for a in arcs]

    def fn(wd):
        deck = T.Deck(lib, f"{cell.name} limits: max_transition into max_capacitance")
        tstop = 0.0
        for k, (a, P) in enumerate(zip(arcs, phase)):
            inst, tr = f"a{k}", T.ramp_full(a["mt"], th)
            drives = {p: f"dc {v * vdd:.4f}" for p, v in a["state"].items() if p in cell.ports}
            if a["kind"] == "ff":
                # edge 0 sets Q=0, edge 1 captures D=1, edge 2 captures D=0 (D moves in the middle of CLK low)
                e = [t0 + 2 * n * P for n in range(3)]
                drives[a["rel"]] = T.pwl([x for n in range(3) for x in ((e[n], tr, 1), (e[n] + P, tr, 0))], vdd, 0)
                dr = T.ramp_full(D_RAMP, th)
                drives[cell.data] = T.pwl([(e[0] + 1.5 * P, dr, 1), (e[1] + 1.5 * P, dr, 0)], vdd, 0)
                win = [(e[1], e[1] + P), (e[2], e[2] + P)]
                end = e[2] + 2 * P
            else:
                drives[a["rel"]] = T.pwl([(t0, tr, 1), (t0 + P, tr, 0)], vdd, 0)
                win = [(t0, t0 + P), (t0 + P, t0 + 2 * P)]
                end = t0 + 2 * P
            loads = {o: first_load(cell, o) for o in cell.outputs if o in cell.ports}
            loads[a["out"]] = a["mc"]
            deck.add(cell, inst, drives, loads, 0 if a["kind"] == "ff" else None)
            deck.watch(inst, [a["out"]])
            a["_win"] = win
            tstop = max(tstop, end)
        w = T.run(deck, tstop, wd, "limits")
        res = []
        for k, a in enumerate(arcs):
            y = w.v(f"a{k}", a["out"])
            edges = []
            for lo, hi in a["_win"]:
                v0, v1 = w.at(y, lo), w.at(y, hi)
                ts = [t for t in w.t if lo <= t <= hi]
                ys = [w.at(y, t) for t in ts]
                kp = max(range(len(ys)), key=lambda i: abs(ys[i] - v0)) if ys else 0
                edges.append({"lo": lo, "hi": hi, "v0": v0, "v1": v1, "tpk": ts[kp] if ts else lo,
                              "vpk": ys[kp] if ys else v0, "rise": None, "fall": None})
                if a["kind"] == "pulse":
                    for part, (p0, p1) in (("lead", (lo, edges[-1]["tpk"])), ("trail", (edges[-1]["tpk"], hi))):
                        for d in ("rise", "fall"):
                            edges[-1][f"{part}_{d}"] = edge_times_list(w, y, vdd, th, p0, p1, d == "rise")
                else:
                    for d in ("rise", "fall"):
                        edges[-1][d] = edge_times_list(w, y, vdd, th, lo, hi, d == "rise")
            res.append(edges)
        return {"arcs": res}

    def judge(m):
        es = []
        for a, edges in zip(arcs, m["arcs"]):
            es += judge_arc(lib, cell, a, edges)
        # a table holds the worst over states: compare the slowest measured state of each (out, rel, direction)
        worst = {}
        for e in es:
            if e["kind"] == "transition":
                k = e["where"]
                if k not in worst or (e["meas"] or 0) > (worst[k]["meas"] or 0):
                    worst[k] = e
        return [e for e in es if e["kind"] != "transition"] + [T.entry(cell, e["where"], "transition", e["lib"],
                                                                         e["meas"], e["note"]) for e in worst.values()]

    key = T.task_key(lib, cell, "limits", T.TMAX, D_RAMP, cell.params, f"{t0:.3e}",
                     [(a["out"], a["rel"], a["tt"], a["kind"], sorted(a["state"].items()), a["first"], a["mt"],
                       a["mc"], f"{P:.4e}", sorted((o, first_load(cell, o)) for o in cell.outputs)) for a, P in
                      zip(arcs, phase)])
    return [T.Task(key, fn, judge)]


def edge_times_list(w, y, vdd, th, a, b, rising):
    """[t50 (s), 20-80 % transition (ns)] of the last crossings in [a, b], or None."""
    t50, tr = T.edge_times(w, y, vdd, th, a, b, rising)
    return None if t50 is None else [t50, tr * 1e9]


def limit_dict(cell, where, ok, note):
    """An entry of kind 'limit' (T.TOL has none: the swing is full or it is not)."""
    return {"cell": cell.name, "where": where, "kind": "limit", "lib": 1.0, "meas": 1.0 if ok else None, "ok": ok,
            "note": note}


def judge_arc(lib, cell, a, edges):
    vdd = lib["vdd"]
    pt = f"at max_transition {a['mt']:g} max_capacitance {a['mc']:g}"
    st = ",".join(f"{p}={v}" for p, v in a["state"].items())
    tag = f"pin {a['out']} related {a['rel']}"
    es = []

    def table_value(d):
        t = a["tabs"].get(d)
        if not t:
            return None
        i, j = at_index(t[0], a["mt"]), at_index(t[1] or [], a["mc"])
        return t[2][i][j] if i is not None and j is not None else None

    def full(v, level):
        return at_level(v, level, vdd)

    def one(d, tm, level_ok, why, state_tag):
        where = f"{tag} {d} {pt}"
        ok = tm is not None and level_ok
        es.append(limit_dict(cell, f"limit {where}{state_tag}", ok, "" if ok else why))
        lv = table_value(d)
        if lv is not None:
            es.append({"cell": cell.name, "where": f"transition {where}", "kind": "transition", "lib": lv,
                       "meas": tm[1] if tm else None, "note": f"state {st}" if st else ""})

    if a["kind"] == "pulse":
        e = edges[0]
        v0 = e["v0"]
        init = 1 if v0 > vdd / 2 else 0
        lead, trail = ("fall", "rise") if init else ("rise", "fall")
        ok_pk = full(e["vpk"], 1 - init)
        ok_end = full(e["v1"], init)
        ok_init = full(v0, init)
        one(lead, e[f"lead_{lead}"], ok_pk and ok_init,
            f"pulse peak {e['vpk']:.3f} V (start {v0:.3f} V): not within {RAIL:.0%} of the rail", " (leading edge)")
        one(trail, e[f"trail_{trail}"], ok_end and ok_pk,
            f"pulse ends at {e['v1']:.3f} V, peak {e['vpk']:.3f} V", " (trailing edge)")
        e2 = edges[1]
        if not (full(e2["v1"], init) and full(e2["vpk"], init)):
            es.append(limit_dict(cell, f"limit {tag} no pulse on the falling edge {pt}", False,
                                 f"output moved to {e2['vpk']:.3f} V on the related pin's fall"))
        return es
    first = a["first"]
    st_tag = f" state {st}" if a["kind"] == "comb" and st else ""
    for n, e in enumerate(edges):
        level = first if n == 0 else 1 - first
        d = "rise" if level else "fall"
        ok = full(e["v0"], 1 - level) and full(e["v1"], level)
        one(d, e[d], ok, f"from {e['v0']:.3f} V to {e['v1']:.3f} V at the end of the window (wanted {level})"
            if not ok else "no measurable 20-80 % edge", st_tag)
    return es
