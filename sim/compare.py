#!/usr/bin/env python3
"""Side-by-side bench of an orslice cell and the kit's nearest cell, both Magic-extracted with C parasitics,
measured by the identical deck (sim/cells.json "compare" pairs: orslice_cpsff vs sky130_fd_sc_hd__dfxtp_1,
the XOR cells vs xor2_1 / xnor2_1 / xor3_1), at tt and ss. Flip-flops and combinational cells (kind
'comb': one input toggling every 5 ns, the others at 0, 2 fF on the output; input capacitance, energy per
input transition, delay) have one bench each, described below for the flip-flop.

usage: sim/compare.py [--pair orslice_cpsff,sky130_fd_sc_hd__dfxtp_1] [--corner tt,ss] [--json OUT.json]
                      [--netlist CELL=PATH]

Bench (one ngspice process per cell and corner, three instances with their own VPWR, CLK and D sources,
pins connected by name):
  * CLK 200 MHz (5 ns), 50 % duty, linear ramps of 50 ps 10-90 % (62.5 ps 0-100 %) on CLK and D.
  * 2 fF on Q; other outputs (QB) unloaded. Two warm-up cycles, then 4 measured cycles.
  * instance h0: D held 0; h1: D held 1; tg: D toggles every cycle, moved in the middle of CLK low
    (3.75 ns after the rising edge), so Q toggles every cycle.
  * energy per cycle = VDD x charge drawn from VPWR over the measured cycles / 4 (the clock and D sources'
    own energy is not included).
  * clock-pin capacitance = charge delivered by the CLK source over a full rising edge (from the start of
    the ramp to the start of the falling ramp) / VDD, and likewise for the falling edge (charge returned);
    C(CLK) is the mean of the two, over h0 and h1 and the measured cycles. The cell has one clock pin
    (the CPSFF makes CLKDB inside), so nothing is summed.
  * CLK->Q (50 % -> last 50 % crossing, as in the Liberty) of the toggling instance, rise and fall.
Both cells load the kit's whole .lib section (the kit's flip-flop holds special_nfet_01v8 devices, which the
FET-only include of sim/bench.py lacks), so both run on the very same models.
The kit netlist is extracted from $PDK_ROOT/.../sky130_fd_sc_hd.gds with Magic (flow/signoff.py extract)
into build/kit/ when missing; kit files are only read.
"""
import argparse
import hashlib
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import signoff  # noqa: E402  (flow/, on the path through bench)
import characterize as ch  # noqa: E402

REPO = bench.REPO
PER = 5e-9
RAMP = 50e-12 / 0.8          # 10-90 % = 50 ps -> 0-100 % = 62.5 ps
CQ = 2e-15
WARM, MEAS = 2, 4
KIT_GDS = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")   # inside the kit folder


BENCH_FLOP = ("200 MHz, 50 ps (10-90) ramps, 2 fF on Q, D moved while CLK is low; "
              "C(CLK) = charge through the CLK source over a full edge / VDD (mean of rise and fall)")
BENCH_CG = ("200 MHz clock, 50 ps (10-90) ramps, D and QB static, 5 fF on GCLK; held = D equals Q (no GCLK pulse), "
            "enabled = D differs from Q (GCLK pulses every cycle); C(CLK) as for the flip-flops; energy from VPWR per cycle")
BENCH_COMB = ("one input toggling every 5 ns with 50 ps (10-90) ramps, the other inputs at 0, 2 fF on the output; "
              "C(pin) = charge through the input's source over an edge / VDD (mean of rise and fall); energy from "
              "VPWR per input transition (mean of rise and fall, incl. charging the 2 fF)")


def ensure_netlist(c):
    if os.path.isfile(c["netlist_abs"]) or not c.get("extract_from_kit_gds"):
        return
    try:
        signoff.extract(bench.kit_file(*KIT_GDS), c["subckt"], os.path.dirname(c["netlist_abs"]))  # canonical order
    except signoff.SignoffError as e:
        raise ch.CharError(f"kit extraction of {c['subckt']} failed: {e}") from None
    if not os.path.isfile(c["netlist_abs"]):
        raise ch.CharError(f"kit extraction of {c['subckt']} wrote no {c['netlist']}")


def compose(cfg, c):
    """A kit arrangement of several kit cells (sim/cells.json 'compose': instances of kit cells, each extracted from
    the kit GDS, with their pins connected BY NAME to nets; 'ideal': behavioural sources) written as one .subckt
    into c['netlist']."""
    cp = c["compose"]
    parts, texts = [], []
    for inst, (kit, conn) in sorted(cp["instances"].items()):
        k = dict(cfg["cells"][kit])
        k["netlist_abs"] = os.path.join(REPO, k["netlist"])
        ensure_netlist(k)     # the composed file, these subckts in it, is put in canonical order by ch.cell_spec
        with open(k["netlist_abs"]) as f:
            texts.append("\n".join(ln for ln in f.read().split("\n") if ln.strip().lower() != ".end"))
        ports = bench.subckt_ports(k["netlist_abs"], k["subckt"])
        parts.append(f"X{inst} {' '.join(conn[p.upper()] for p in ports)} {k['subckt']}")
    pins = list(c["pins"])
    text = "\n".join([f"* {c['subckt']}: kit comparison arrangement written by sim/compare.py from sim/cells.json; do not edit"]
                     + texts + [f".subckt {c['subckt']} {' '.join(pins)}"] + cp.get("ideal", []) + parts
                     + [f".ends {c['subckt']}", ""])
    os.makedirs(os.path.dirname(c["netlist_abs"]), exist_ok=True)
    if not os.path.isfile(c["netlist_abs"]) or open(c["netlist_abs"]).read() != text:
        bench.write_atomic(c["netlist_abs"], text)


def spec(cfg, name):
    c = dict(cfg["cells"][name])
    c["netlist_abs"] = os.path.join(REPO, c["netlist"])
    if c.get("compose"):
        compose(cfg, c)
    else:
        ensure_netlist(c)
    return ch.cell_spec({"cells": {name: cfg["cells"][name]}}, name)


CG_LOAD = 5e-15     # on GCLK: about one flip-flop clock pin (orslice_cpsff C(CLK) 5.2 fF)


def cg_deck(c, corner, wr):
    """Clock gate: 'h0' D = Q = 0 and 'h1' D = Q = 1 (held: no GCLK pulse), 'en' D = 1, Q = 0 (D differs from Q:
    GCLK pulses every cycle); D and QB static, CG_LOAD on GCLK."""
    vdd = bench.CORNERS[corner]["vdd"]
    n = WARM + MEAS + 1
    e = [0.5e-9 + RAMP + k * PER for k in range(n)]
    clk = ch.pwl([(x, v) for k in e for x, v in ((k, 1), (k + PER / 2, 0))], vdd, RAMP, 0)
    L = ch.head(c, corner, "kit comparison bench (clock gate)", full_models=True)
    o = c["outs"][0]
    for inst, d, qb in (("h0", 0, 1), ("h1", 1, 0), ("en", 1, 1)):
        L += ch.instance_src(c, inst, vdd, {"CLK": clk, "D": f"dc {d * vdd}", "QB": f"dc {qb * vdd}"},
                             {o: CG_LOAD * 1e12}, names={"CLK": "clk"})
    vecs = []
    for inst in ("h0", "h1", "en"):
        vecs += [f"v({ch.node(o, inst)})", f"vvpwr_{inst}#branch", f"vclk_{inst}#branch"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 1p {e[-1] + PER / 2:.6e} 0 {ch.TMAX:.3e}", f"wrdata {wr} {' '.join(vecs)}", ".endc", ".end"]
    return "\n".join(L) + "\n", e


def run_cg(c, corner, wd):
    t0 = time.monotonic()
    vdd = bench.CORNERS[corner]["vdd"]
    wr, t, col, e = simulate(c, corner, wd, cg_deck)
    o = c["outs"][0]
    g = ch.GUARD
    a, b = e[WARM] - RAMP / 2 - g, e[WARM + MEAS] - RAMP / 2 - g
    res = {"cell": c["name"], "corner": corner, "vdd": vdd, "kind": "cg"}
    errs = []
    for inst, key in (("h0", "e_hold0"), ("h1", "e_hold1"), ("en", "e_enabled")):
        res[key] = -ch.integ(t, col[f"vvpwr_{inst}#branch"], a, b) * vdd / MEAS * 1e15
    y = {inst: col[f"v({ch.node(o, inst)})"] for inst in ("h0", "h1", "en")}
    rise, fall, worst = [], [], 0.0
    for k in range(WARM, WARM + MEAS):
        for inst in ("h0", "h1"):
            seg = [v for tt, v in zip(t, y[inst]) if e[k] - RAMP <= tt <= e[k + 1] - RAMP]
            worst = max(worst, max(seg))
        if bench.sample(t, y["en"], e[k] + PER / 4) < 0.9 * vdd:
            errs.append(f"enabled: {o} not high {PER / 4 * 1e9:.2f} ns after edge {k}")
        tr = ch.last_crossing(t, y["en"], vdd / 2, e[k] - RAMP / 2, e[k] + PER / 2 - RAMP / 2, True)
        tf = ch.last_crossing(t, y["en"], vdd / 2, e[k] + PER / 2 - RAMP / 2, e[k + 1] - RAMP / 2, False)
        if tr is None or tf is None:
            errs.append(f"enabled: no {o} pulse at edge {k}")
            continue
        rise.append((tr - e[k]) * 1e12)
        fall.append((tf - e[k] - PER / 2) * 1e12)
    if worst > 0.1 * vdd:
        errs.append(f"held: {o} reached {worst:.3f} V")
    res["held_gclk_mv"] = worst * 1e3
    cr, cf = [], []
    for inst in ("h0", "h1"):
        for k in range(WARM, WARM + MEAS):
            cr.append(-ch.integ(t, col[f"vclk_{inst}#branch"], e[k] - RAMP / 2 - g, e[k] + PER / 2 - RAMP / 2 - g))
            cf.append(ch.integ(t, col[f"vclk_{inst}#branch"], e[k] + PER / 2 - RAMP / 2 - g, e[k + 1] - RAMP / 2 - g))
    res["c_clk"] = (sum(cr) / len(cr) + sum(cf) / len(cf)) / 2 / vdd * 1e15
    res["clk_g_rise_ps"] = sum(rise) / len(rise) if rise else None
    res["clk_g_fall_ps"] = sum(fall) / len(fall) if fall else None
    return finished(res, t0, errs, c, corner, wr)


def finished(res, t0, errs, c, corner, wr):
    """A bench's result with its run time; its errors raised as one CharError; the waveform file removed."""
    res["seconds"] = time.monotonic() - t0
    if errs:
        raise ch.CharError(f"{c['name']} {corner}: " + "; ".join(errs))
    try:
        os.remove(wr)
    except OSError:
        pass
    return res


def deck(c, corner, wr):
    vdd = bench.CORNERS[corner]["vdd"]
    n = WARM + MEAS + 1
    e = [0.5e-9 + RAMP + k * PER for k in range(n)]
    clk = ch.pwl([(x, v) for k in e for x, v in ((k, 1), (k + PER / 2, 0))], vdd, RAMP, 0)
    tog = ch.pwl([(k + 0.75 * PER, (i + 1) % 2) for i, k in enumerate(e[:-1])], vdd, RAMP, 0)
    L = ch.head(c, corner, "kit comparison bench", full_models=True)
    for inst, dp in (("h0", f"dc 0"), ("h1", f"dc {vdd}"), ("tg", tog)):
        loads = {o: 0.0 for o in c["outs"]}
        loads[next(o for o in c["outs"] if c["outputs"][o] == 1)] = CQ * 1e12
        L += ch.instance_lines(c, inst, vdd, clk, dp, loads)
        if ch.starts_captured(c):
            L.append(ch.captured_ic(c, inst, 1 if inst == "h1" else 0, vdd))
    vecs = [f"v({ch.node(c['clock'], 'h0')})"]
    for inst in ("h0", "h1", "tg"):
        vecs += [f"v({ch.node(o, inst)})" for o in c["outs"]] + [f"vvpwr_{inst}#branch", f"vclk_{inst}#branch"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 1p {e[-1] + PER / 2:.6e} 0 {ch.TMAX:.3e}", f"wrdata {wr} {' '.join(vecs)}", ".endc", ".end"]
    return "\n".join(L) + "\n", e


def comb_deck(c, corner, wr):
    """One instance per input: that input toggles every PER (50 ps ramps), the others sit at 0, CQ on the output."""
    vdd = bench.CORNERS[corner]["vdd"]
    n = WARM + MEAS + 1
    e = [0.5e-9 + RAMP + k * PER for k in range(n)]
    L = ch.head(c, corner, "kit comparison bench (combinational)", full_models=True)
    tog = ch.pwl([(x, (k + 1) % 2) for k, x in enumerate(e[:-1])], vdd, RAMP, 0)
    vecs = []
    for p in c["inputs"]:
        inst = f"i{p.lower()}"
        L += ch.instance_src(c, inst, vdd, {q: tog if q == p else "dc 0" for q in c["inputs"]},
                             {o: CQ * 1e12 for o in c["outs"]})
        vecs += [f"v({ch.node(o, inst)})" for o in c["outs"]] + [f"vvpwr_{inst}#branch", f"v{p.lower()}_{inst}#branch"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 1p {e[-1]:.6e} 0 {ch.TMAX:.3e}", f"wrdata {wr} {' '.join(vecs)}", ".endc", ".end"]
    return "\n".join(L) + "\n", e


def simulate(c, corner, wd, deck_fn):
    """Runs deck_fn's deck; returns (data file, time, {vector: values}, edge times)."""
    wr = os.path.join(wd, f"cmp_{c['name']}_{corner}.dat")
    text, e = deck_fn(c, corner, wr)
    bench.run_ngspice(text, wd, f"cmp_{c['name']}_{corner}")
    names, cols = bench.read_wrdata(wr)
    col = dict(zip(names, cols))
    return wr, col["time"], col, e


def run_comb(c, corner, wd):
    """Per input pin: C(pin) = charge through its source over an edge / VDD (mean of rise and fall),
    energy per input transition from VPWR (incl. the output load's charge), delay to the output (rise, fall)."""
    t0 = time.monotonic()
    vdd = bench.CORNERS[corner]["vdd"]
    wr, t, col, e = simulate(c, corner, wd, comb_deck)
    g = ch.GUARD
    o = c["outs"][0]
    res = {"cell": c["name"], "corner": corner, "vdd": vdd, "pins": {}}
    errs = []
    for p in c["inputs"]:
        inst = f"i{p.lower()}"
        y = col[f"v({ch.node(o, inst)})"]
        q, en, rise, fall = [], [], [], []
        for k in range(WARM, WARM + MEAS):
            a, b = e[k] - RAMP / 2 - g, e[k + 1] - RAMP / 2 - g
            vin = (k + 1) % 2
            want = ch.logic(c["outputs"][o], {x: (vin if x == p else 0) for x in c["inputs"]})
            if abs(bench.sample(t, y, b) - want * vdd) > 0.1 * vdd:
                errs.append(f"{p} edge {k}: {o} not at {want}")
                continue
            q.append(abs(ch.integ(t, col[f"v{p.lower()}_{inst}#branch"], a, b)))
            en.append(-ch.integ(t, col[f"vvpwr_{inst}#branch"], a, b) * vdd)
            tc = ch.last_crossing(t, y, vdd / 2, e[k] - RAMP / 2, b, want == 1)
            if tc is None:
                errs.append(f"{p} edge {k}: no {o} transition")
                continue
            (rise if want else fall).append((tc - e[k]) * 1e12)
        if q and rise and fall:
            res["pins"][p] = {"c_pin": sum(q) / len(q) / vdd * 1e15, "e_tr": sum(en) / len(en) * 1e15,
                              "d_rise_ps": sum(rise) / len(rise), "d_fall_ps": sum(fall) / len(fall)}
    return finished(res, t0, errs, c, corner, wr)


def run(c, corner, wd):
    if c["kind"] == "comb":
        return run_comb(c, corner, wd)
    if c["kind"] == "cg":
        return run_cg(c, corner, wd)
    t0 = time.monotonic()
    vdd = bench.CORNERS[corner]["vdd"]
    wr, t, col, e = simulate(c, corner, wd, deck)
    q = next(o for o in c["outs"] if c["outputs"][o] == 1)
    g = ch.GUARD
    a, b = e[WARM] - RAMP / 2 - g, e[WARM + MEAS] - RAMP / 2 - g
    res = {"cell": c["name"], "corner": corner, "vdd": vdd}
    errs = []
    for inst, key in (("h0", "e_hold0"), ("h1", "e_hold1"), ("tg", "e_toggle")):
        res[key] = -ch.integ(t, col[f"vvpwr_{inst}#branch"], a, b) * vdd / MEAS * 1e15     # fJ
    # function: held instances keep Q, the toggling one follows D every cycle
    qv = lambda inst, ts: bench.sample(t, col[f"v({ch.node(q, inst)})"], ts)  # noqa: E731
    for k in range(WARM, WARM + MEAS):
        ts = e[k] + PER / 2 - RAMP
        if qv("h0", ts) > 0.2 * vdd or qv("h1", ts) < 0.8 * vdd:
            errs.append(f"held Q lost at edge {k}")
        want = k % 2      # edge k captures D=(k % 2) (D toggles after edge k-1 to ((k-1)+1) % 2)
        if abs(qv("tg", ts) - want * vdd) > 0.2 * vdd:
            errs.append(f"toggling instance: Q={qv('tg', ts):.2f} V after edge {k}, expected {want}")
    cr, cf = [], []
    for inst in ("h0", "h1"):
        for k in range(WARM, WARM + MEAS):
            cr.append(-ch.integ(t, col[f"vclk_{inst}#branch"], e[k] - RAMP / 2 - g, e[k] + PER / 2 - RAMP / 2 - g))
            cf.append(ch.integ(t, col[f"vclk_{inst}#branch"], e[k] + PER / 2 - RAMP / 2 - g, e[k + 1] - RAMP / 2 - g))
    res["c_clk_rise"] = sum(cr) / len(cr) / vdd * 1e15
    res["c_clk_fall"] = sum(cf) / len(cf) / vdd * 1e15
    res["c_clk"] = (res["c_clk_rise"] + res["c_clk_fall"]) / 2
    rise, fall = [], []
    y = col[f"v({ch.node(q, 'tg')})"]
    for k in range(WARM, WARM + MEAS):
        up = k % 2 == 1
        tc = ch.last_crossing(t, y, vdd / 2, e[k] - RAMP / 2, e[k] + PER / 2 - RAMP / 2, up)
        if tc is None:
            errs.append(f"no Q transition after edge {k}")
            continue
        (rise if up else fall).append((tc - e[k]) * 1e12)
    res["clk_q_rise_ps"] = sum(rise) / len(rise) if rise else None
    res["clk_q_fall_ps"] = sum(fall) / len(fall) if fall else None
    return finished(res, t0, errs, c, corner, wr)


ROWS = [("c_clk", "clock-pin capacitance C(CLK) (fF)", "{:.2f}"),
        ("c_clk_rise", "  of which: rising edge / falling edge (fF)", None),
        ("e_hold0", "energy per cycle, D held 0 (fJ)", "{:.1f}"),
        ("e_hold1", "energy per cycle, D held 1 (fJ)", "{:.1f}"),
        ("e_toggle", "energy per cycle, D toggling (fJ)", "{:.1f}"),
        ("clk_q", "CLK->Q rise / fall at 2 fF (ps)", None)]


COMB_ROWS = [("c_pin", "input capacitance C({p}) (fF)", "{:.2f}"),
             ("e_tr", "energy per {p} transition (fJ)", "{:.1f}")]


def table_comb(results, ours, kit, corners):
    L = ["| quantity | corner | " + ours + " | " + kit + " | ratio ours/kit |", "|---|---|---|---|---|"]
    pins = list(results[(ours, corners[0])]["pins"])
    for key, label, fmt in COMB_ROWS:
        for p in pins:
            for cn in corners:
                a, b = results[(ours, cn)]["pins"][p][key], results[(kit, cn)]["pins"][p][key]
                L.append(f"| {label.format(p=p)} | {cn} | {fmt.format(a)} | {fmt.format(b)} | {a / b:.2f} |")
    for p in pins:
        for cn in corners:
            a, b = results[(ours, cn)]["pins"][p], results[(kit, cn)]["pins"][p]
            L.append(f"| {p}->output delay rise / fall at {CQ * 1e15:.0f} fF (ps) | {cn} | {a['d_rise_ps']:.0f} / "
                     f"{a['d_fall_ps']:.0f} | {b['d_rise_ps']:.0f} / {b['d_fall_ps']:.0f} | "
                     f"{a['d_rise_ps'] / b['d_rise_ps']:.2f} / {a['d_fall_ps'] / b['d_fall_ps']:.2f} |")
    return "\n".join(L)


CG_ROWS = [("c_clk", "clock-pin capacitance C(CLK) (fF)", "{:.2f}"),
           ("e_hold0", "energy per cycle, held (D = Q = 0) (fJ)", "{:.2f}"),
           ("e_hold1", "energy per cycle, held (D = Q = 1) (fJ)", "{:.2f}"),
           ("e_enabled", "energy per cycle, enabled (D != Q: GCLK pulses) (fJ)", "{:.1f}")]


def table_cg(results, ours, kit, corners):
    L = ["| quantity | corner | " + ours + " | " + kit + " | ratio ours/kit |", "|---|---|---|---|---|"]
    for key, label, fmt in CG_ROWS:
        for cn in corners:
            a, b = results[(ours, cn)][key], results[(kit, cn)][key]
            L.append(f"| {label} | {cn} | {fmt.format(a)} | {fmt.format(b)} | {a / b:.2f} |")
    for cn in corners:
        a, b = results[(ours, cn)], results[(kit, cn)]
        L.append(f"| CLK->GCLK rise / fall at {CG_LOAD * 1e15:.0f} fF (ps) | {cn} | {a['clk_g_rise_ps']:.0f} / "
                 f"{a['clk_g_fall_ps']:.0f} | {b['clk_g_rise_ps']:.0f} / {b['clk_g_fall_ps']:.0f} | "
                 f"{a['clk_g_rise_ps'] / b['clk_g_rise_ps']:.2f} / {a['clk_g_fall_ps'] / b['clk_g_fall_ps']:.2f} |")
    for cn in corners:
        a, b = results[(ours, cn)], results[(kit, cn)]
        L.append(f"| highest GCLK in a held cycle (mV, information) | {cn} | {a['held_gclk_mv']:.0f} | {b['held_gclk_mv']:.0f} | |")
    return "\n".join(L)


def table(results, ours, kit, corners):
    if "pins" in results[(ours, corners[0])]:
        return table_comb(results, ours, kit, corners)
    if results[(ours, corners[0])].get("kind") == "cg":
        return table_cg(results, ours, kit, corners)
    L = ["| quantity | corner | " + ours + " | " + kit + " | ratio ours/kit |", "|---|---|---|---|---|"]
    for key, label, fmt in ROWS:
        for cn in corners:
            a, b = results[(ours, cn)], results[(kit, cn)]
            if key == "c_clk_rise":
                L.append(f"| {label} | {cn} | {a['c_clk_rise']:.2f} / {a['c_clk_fall']:.2f} | "
                         f"{b['c_clk_rise']:.2f} / {b['c_clk_fall']:.2f} | "
                         f"{a['c_clk_rise'] / b['c_clk_rise']:.2f} / {a['c_clk_fall'] / b['c_clk_fall']:.2f} |")
            elif key == "clk_q":
                L.append(f"| {label} | {cn} | {a['clk_q_rise_ps']:.0f} / {a['clk_q_fall_ps']:.0f} | "
                         f"{b['clk_q_rise_ps']:.0f} / {b['clk_q_fall_ps']:.0f} | "
                         f"{a['clk_q_rise_ps'] / b['clk_q_rise_ps']:.2f} / {a['clk_q_fall_ps'] / b['clk_q_fall_ps']:.2f} |")
            else:
                L.append(f"| {label} | {cn} | {fmt.format(a[key])} | {fmt.format(b[key])} | {a[key] / b[key]:.2f} |")
    return "\n".join(L)


KIT_RESULTS = os.path.join(REPO, "build", "sim", "kit_results")


def run_once(c, corner, wd):
    """run(), but a kit cell's result is computed once per build tree: every flip-flop's datasheet compares with
    the same dfxtp_1 on the same bench, so its deck (the same text but the wrdata path), netlist and the code that
    analyses it (this file, characterize.py, bench.py) key a JSON file in build/sim/kit_results/ that later runs
    read instead of simulating it again.  Our cells always run."""
    if not c.get("kit"):
        return run(c, corner, wd)
    deck_fn = {"comb": comb_deck, "cg": cg_deck}.get(c["kind"], deck)
    h = hashlib.sha256(deck_fn(c, corner, "WRDATA")[0].encode())
    for p in (c["netlist_abs"], os.path.abspath(__file__), ch.__file__, bench.__file__):
        with open(p, "rb") as f:
            h.update(f.read())
    path = os.path.join(KIT_RESULTS, f"{c['name']}_{corner}_{h.hexdigest()[:20]}.json")
    if os.path.isfile(path):
        with open(path) as f:
            return json.load(f)
    res = run(c, corner, wd)
    os.makedirs(KIT_RESULTS, exist_ok=True)
    bench.write_atomic(path, json.dumps(res))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--pair", help="OURS,KIT (default: the first 'compare' pair of sim/cells.json)")
    ap.add_argument("--corner", default="tt,ss")
    ap.add_argument("--json", default=os.path.join(REPO, "build", "compare", "compare.json"))
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    bench.require_kit()
    cfg = ch.load_cells()
    ours, kit = (a.pair.split(",") if a.pair else cfg["compare"][0])
    corners = [x for x in a.corner.split(",") if x]
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    try:
        for item in a.netlist:
            cn_, _, path = item.partition("=")
            cfg["cells"][cn_]["netlist"] = os.path.relpath(os.path.abspath(path), REPO)
        cells = {n: spec(cfg, n) for n in (ours, kit)}
        wd = os.path.abspath(a.workdir or bench.workdir("compare"))
        jobs = [(n, cn) for n in (ours, kit) for cn in corners]
        with ThreadPoolExecutor(len(jobs)) as ex:
            res = dict(zip(jobs, ex.map(lambda j: run_once(cells[j[0]], j[1], wd), jobs)))
    except (ch.CharError, bench.BenchError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    print(f"{ours} vs {kit}: " + {"comb": BENCH_COMB, "cg": BENCH_CG}.get(cells[ours]["kind"], BENCH_FLOP))
    print(table(res, ours, kit, corners))
    os.makedirs(os.path.dirname(a.json), exist_ok=True)
    bench.write_atomic(a.json, json.dumps({"pair": [ours, kit], "corners": corners,
                                           "netlists": {n: cells[n]["netlist"] for n in cells},
                                           "results": {f"{n}/{cn}": {k: v for k, v in r.items() if k != "seconds"}
                                                       for (n, cn), r in res.items()}}, indent=1, sort_keys=True))
    print(f"wrote {os.path.relpath(a.json, REPO)} [{max(r['seconds'] for r in res.values()):.1f} s]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
