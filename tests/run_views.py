#!/usr/bin/env python3
"""Views of the library cells (issue 4): LEF, Liberty, Verilog, datasheets. PASS/FAIL lines and `N passed, N failed`.

The cells are sim/cells.json "library" (flip-flops and combinational cells alike); their layouts and
Magic-extracted netlists are the cells stage's (build/<cell>/, build/<cell>/work/), made here when missing or
older than the orslice binary or the schematic.
  * lib/lef/orslice.lef equals the one flow/lef_lib.py assembles from the cells' LEF files, byte for byte;
    OpenROAD reads it after the ORFS tech LEF with no warning and finds every cell on the unithddbl site;
    a copy with one coordinate changed fails the comparison.
  * OpenSTA reads each Liberty file (tt, ss) with no warning and times flow/openroad/shift4.v (4 CPSFFs,
    setup and hold reports with the cell's arcs), a copy of it for every other flip-flop (in build/views/;
    an MTCMOS cell's S and a retention cell's ACT tied to 1; the chain-less flip-flops' four bits share one
    orslice_pulsegen, so cdff_sh's clock reaches it through the generator's CLK->PULSE arc) and
    tests/cases/views_paths.v (CPSFF -> XOR2 -> XNOR2 -> XOR3 -> EQ4 -> BUF_2 -> CPSFF: the path must go through every
    combinational cell's arc); tests/cases/views_cg.v: the change detector's D setup is timed against CLK and the
    gated flop's clock goes through its CLK->GCLK arc.
  * Icarus compiles every lib/verilog/<cell>.v (-g2012 -gspecify) with no message; the shift register of
    every flip-flop model shifts with the specify CLK->Q delay (with the pulsegen model for the chain-less ones)
    and every output but Q of its four bits follows its function of Q (QB = !Q; a copy of orslice_cdff.v with QB
    made equal to Q must fail); every lib/verilog/<cell>.v equals the model sim/verilog_view.py writes from the
    committed tt Liberty (a copy of orslice_cdmff.v with its CLK->Q rise doubled must differ) (issue 30);
    every combinational model (and the pulsegen's CLKDB) gives its function on every input state; the clock
    gate's model pulses exactly in the cycles enabled at the rising CLK.
  * The committed Liberty equals a regeneration: the libequal stage (tests/run_libequal.py: every value of every
    table of every cell at tt and ss). Here: sim/characterize.py --merge keeps every other cell's group verbatim.
  * One arc per cell (sim/cells.json "check_arc") re-simulated from scratch by an independent deck lands
    within 10 % of the simulated value (the tolerance is of the simulation); copies of the Liberty with that value
    1.11x and 0.89x the simulation must fail, 1.09x and 0.91x must pass (../shared/cases/c-gates).
  * Each cell's datasheet regenerates (sim/datasheet.py into build/) equal to reports/datasheet/<cell>.md; the
    README's quotes of a datasheet's kit comparison are the regenerated datasheet's (issue 41). The Icarus CLK->Q
    gate is tried at the README's 2 ps (issue 40).
BENCH=1: only characterize one flip-flop at one corner (full tables, tt) and print the time.
"""
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

from checks import REPO, finish, readme_figure, readme_states, readme_text, record, run_tool, step

sys.path.insert(0, os.path.join(REPO, "sim"))
import bench  # noqa: E402
import characterize as ch  # noqa: E402
import liberty  # noqa: E402
from views import attempt, ensure_cell, file_difference  # noqa: E402

PY = sys.executable
WD = os.path.join(REPO, "build", "views")
LIBDIR = os.path.join(REPO, "lib", "liberty")
LEF = os.path.join(REPO, "lib", "lef", "orslice.lef")
TECH_LEF = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd", "lef",
                        "sky130_fd_sc_hd.tlef")
JOBS = int(os.environ.get("JOBS", 0) or os.cpu_count() or 2)
FLOP = "orslice_cpsff"       # the flip-flop of BENCH=1 and of the shift-register checks


# ------------------------------------------------------------------------------------------- LEF
OR_TCL = """read_lef {tech}
read_lef {lef}
foreach lib [[ord::get_db] getLibs] {{
  foreach m [$lib getMasters] {{ puts "MASTER [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName]" }}
}}
exit
"""


def lef_checks(cells):
    r = run_tool([PY, os.path.join(REPO, "flow", "lef_lib.py"), "--check"], "script", cwd=REPO)
    record(r.returncode == 0, "lib/lef/orslice.lef equals the regenerated library LEF",
           (r.stdout + r.stderr).strip()[:300])
    planted = os.path.join(WD, "planted_lef", "orslice.lef")
    os.makedirs(os.path.dirname(planted), exist_ok=True)
    text = open(LEF).read() if os.path.isfile(LEF) else ""
    m = re.search(r"RECT (\d+\.\d+) ", text)
    if m:
        bad = text[:m.start(1)] + f"{float(m.group(1)) + 0.005:.3f}" + text[m.end(1):]
        with open(planted, "w") as f:
            f.write(bad)
        r2 = run_tool([PY, os.path.join(REPO, "flow", "lef_lib.py"), "--check", "--out", planted], "script",
                         cwd=REPO)
        record(r2.returncode == 1, "planted fault: one LEF coordinate moved by 5 nm -> the comparison fails",
               (r2.stdout + r2.stderr).strip()[:200])
    else:
        record(False, "planted LEF fault", "no RECT in lib/lef/orslice.lef")
    tcl = os.path.join(WD, "or_read_lef.tcl")
    with open(tcl, "w") as f:
        f.write(OR_TCL.format(tech=TECH_LEF, lef=LEF))
    r = run_tool(["openroad", "-no_init", "-exit", tcl], "openroad", cwd=WD)
    out = r.stdout + r.stderr
    warn = [l for l in out.splitlines() if re.search(r"\b(WARNING|ERROR)\b|^Error", l)]
    masters = {m[0]: m[1:] for m in re.findall(r"^MASTER (\S+) (\d+) (\d+) (\S+)", out, re.M)}
    bad = []
    for c in cells:
        info = dict(l.split("\t", 1) for l in open(os.path.join(REPO, c["layout"]["tsv"])).read().splitlines()
                    if "\t" in l)
        w = round(float(info["width_um"]) * 1000)
        got = masters.get(c["name"])
        if got is None or got != (str(w), "5440", "unithddbl"):
            bad.append(f"{c['name']}: {got} (want {w} x 5440 on unithddbl)")
    record(r.returncode == 0 and not warn and not bad,
           f"OpenROAD reads the tech LEF and lib/lef/orslice.lef with no warning; all {len(cells)} cells on unithddbl",
           "; ".join(warn[:3] + bad[:3]) or f"{len(masters)} masters: {', '.join(sorted(masters))}")


# ------------------------------------------------------------------------------------------- OpenSTA
STA_TCL = """read_liberty {lib}
read_verilog {netlist}
link_design shift4
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports din]
set_output_delay 0.5 -clock clk [get_ports q3]
set_input_transition 0.05 [all_inputs]
set_load 0.001 [get_ports q3]
report_checks -path_delay max -from [get_pins u0/{ck}] -to [get_pins u1/D] -digits 4
report_checks -path_delay min -from [get_pins u0/{ck}] -to [get_pins u1/D] -digits 4
report_wns
report_tns
exit
"""


CG_TCL = """read_liberty {lib}
read_verilog {netlist}
link_design views_cg
create_clock -name clk -period 10.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 0.5 -clock clk [get_ports din]
set_output_delay 0.5 -clock clk [get_ports q]
set_input_transition 0.05 [all_inputs]
set_load 0.001 [get_ports q]
report_checks -path_delay max -to [get_pins dg/D] -digits 4
report_checks -path_delay max -from [get_pins u0/CLK] -to [get_pins u1/D] -format full_clock_expanded -digits 4
exit
"""


PATHS_TCL = """read_liberty {lib}
read_verilog {netlist}
link_design views_paths
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports {{a b c}}]
set_output_delay 0.5 -clock clk [get_ports q]
set_input_transition 0.05 [all_inputs]
set_load 0.001 [get_ports q]
report_checks -path_delay max -from [get_pins r0/CLK] -to [get_pins r1/D] -digits 4
exit
"""


def sta(lib, script=STA_TCL, netlist=os.path.join(REPO, "flow", "openroad", "shift4.v"), tag="shift4", ck="CLK"):
    os.makedirs(WD, exist_ok=True)
    tcl = os.path.join(WD, f"sta_{tag}_{os.path.basename(lib)}.tcl")
    with open(tcl, "w") as f:
        f.write(script.format(lib=lib, netlist=netlist, ck=ck))
    r = run_tool(["sta", "-no_init", "-no_splash", "-exit", tcl], "openroad", cwd=WD)
    out = r.stdout + r.stderr
    with open(tcl + ".log", "w") as f:
        f.write(out)
    return r.returncode, out


def shift4_for(cell):
    """flow/openroad/shift4.v (4 orslice_cpsff in a chain) with another flip-flop cell in its place, in build/views/
    (an MTCMOS cell's sleep enable tied to 1: awake)."""
    src = os.path.join(REPO, "flow", "openroad", "shift4.v")
    if cell == FLOP:
        return src
    text = open(src).read()
    if text.count(f"{FLOP} u") != 4:
        raise RuntimeError(f"{src}: expected four {FLOP} instances")
    path = os.path.join(WD, f"shift4_{cell}.v")
    text = text.replace(f"{FLOP} u", f"{cell} u")
    spec = ch.load_cells()["cells"][cell]
    sp = next((p for p, r in spec["pins"].items() if r in ("sleep_n", "standby_n")), None)
    if sp:
        text = text.replace(".CLK(clk)", f".CLK(clk), .{sp}(1'b1)")
    if spec.get("aux_pins"):
        # a chain-less flip-flop: the four bits share one orslice_pulsegen (CLKDB, or PULSE and PULSEB)
        gen = {"CLKDB": ".CLKDB(clkdb)", "PULSEB": ".PULSE(pulse), .PULSEB(pulseb)"}
        aux = list(spec["aux_pins"])[0]
        text = text.replace(".CLK(clk)", f".CLK(clk), {gen[aux]}" if spec["clock"] == "CLK" else gen[aux])
        text = text.replace("  wire q0, q1, q2;", "  wire q0, q1, q2, clkdb, pulse, pulseb;\n"
                            "  orslice_pulsegen ug (.CLK(clk), .CLKDB(clkdb), .PULSE(pulse), .PULSEB(pulseb));")
    with open(path, "w") as f:
        f.write(text)
    return path


def sta_checks(lib, cell=FLOP):
    name = os.path.basename(lib)
    ck = ch.load_cells()["cells"][cell]["clock"]
    rc, out = sta(lib, netlist=shift4_for(cell), tag=f"shift4_{cell}", ck=ck)
    warn = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    record(rc == 0 and not warn, f"OpenSTA reads {name} with no warning" + ("" if cell == FLOP else f" (shift4 of {cell})"),
           "; ".join(warn[:3]) if warn else f"rc {rc}")
    # the reg-to-reg paths must be timed through the cell's arcs: CLK->Q from the table, setup and hold from D
    setup = re.search(r"library setup time", out)
    hold = re.search(r"library hold time", out)
    cq = re.search(rf"([-\d.]+)\s+([-\d.]+)\s+[v^]\s+u0/Q \({cell}\)", out)
    slacks = re.findall(r"([-\d.]+)\s+slack \((MET|VIOLATED)\)", out)
    ok = bool(setup and hold and cq and len(slacks) == 2)
    record(ok, f"OpenSTA times shift4{'' if cell == FLOP else ' of ' + cell} (u0/CLK -> u1/D) with {name}",
           (f"CLK->Q {float(cq.group(1)) * 1e3:.1f} ps, setup slack {slacks[0][0]} ns ({slacks[0][1]}), "
            f"hold slack {slacks[1][0]} ns ({slacks[1][1]})") if ok else "no timed path in the report")


def sta_cg(lib, c):
    """tests/cases/views_cg.v: the clock gate's enable inputs are timed against CLK (library setup time) and the
    gated flop's launch clock goes through the CLK->GCLK arc."""
    name = os.path.basename(lib)
    rc, out = sta(lib, CG_TCL, os.path.join(REPO, "tests", "cases", "views_cg.v"), f"cg_{c['name']}")
    warn = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    setup = re.search(r"library setup time", out)
    through = re.search(rf"([-\d.]+)\s+[-\d.]+\s+\^\s+dg/{c['outs'][0]} \({c['name']}\)", out)
    slacks = re.findall(r"([-\d.]+)\s+slack \((MET|VIOLATED)\)", out)
    ok = bool(rc == 0 and not warn and setup and through and len(slacks) == 2)
    record(ok, f"OpenSTA times {c['name']} with {name}: D setup against CLK, the gated flop's clock through CLK->{c['outs'][0]}",
           "; ".join(warn[:3]) if warn else (f"CLK->{c['outs'][0]} {float(through.group(1)) * 1e3:.1f} ps in the gated "
                                             f"clock path; slacks {', '.join(x[0] for x in slacks)} ns" if ok else out[-300:]))


def sta_paths(lib, cells):
    """CPSFF -> XOR2 -> XNOR2 -> XOR3 -> CPSFF: the timed path goes through every combinational cell."""
    name = os.path.basename(lib)
    rc, out = sta(lib, PATHS_TCL, os.path.join(REPO, "tests", "cases", "views_paths.v"), "paths")
    warn = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    hops = {m[1]: float(m[0]) for m in re.findall(r"([-\d.]+)\s+[-\d.]+\s+[v^]\s+\S+/\S+ \((\S+)\)", out)}
    comb = [c["name"] for c in cells if c["kind"] == "comb"]
    missing = [n for n in comb if n not in hops]
    slack = re.search(r"([-\d.]+)\s+slack \((MET|VIOLATED)\)", out)
    ok = rc == 0 and not warn and not missing and slack is not None
    record(ok, f"OpenSTA times CPSFF -> {' -> '.join(comb)} -> CPSFF with {name}",
           "; ".join(warn[:3]) if warn else (f"missing {', '.join(missing)}" if missing else
           ", ".join(f"{n} {hops[n] * 1e3:.0f} ps" for n in comb) + (f"; slack {slack.group(1)} ns" if slack else "")))


# ------------------------------------------------------------------------------------------- Icarus
TB = """`timescale 1ns/1ps
module tb;
  reg clk = 0, din = 0;
  wire q3;
  shift4 dut(.clk(clk), .din(din), .q3(q3));
  reg [15:0] pat = 16'b1011_0010_1110_0101;
  integer k, m, errors = 0;
  real t_edge, d_rise = -1, d_fall = -1;
  always #5 clk = ~clk;
  initial begin
    for (m = 0; m < 16; m = m + 1) begin
      @(negedge clk) din = pat[m];
    end
  end
  always @(posedge clk) t_edge = $realtime;
  // CLK->Q of u0 (the specify path delay), the last rise and the last fall of Q each
  always @(dut.q0) if (dut.q0 === 1'b1) d_rise = $realtime - t_edge; else if (dut.q0 === 1'b0) d_fall = $realtime - t_edge;
  initial begin
    // rising edges k = 0, 1, ... at 5 + 10k ns; din = pat[m] is set at the negedge before edge m+1, so
    // u0 takes it at edge m+1 and q3 carries it after edge m+4: after edge k, q3 must be pat[k-4]
    for (k = 0; k < 20; k = k + 1) begin
      @(posedge clk);
      #4.0;
      if (k >= 4 && q3 !== pat[k - 4]) begin
        errors = errors + 1;
        $display("MISMATCH cycle %0d q3=%b expected %b", k, q3, pat[k - 4]);
      end
@OTHER_OUTPUTS@
    end
    $display("RESULT errors=%0d clk_to_q0_rise=%0.4f clk_to_q0_fall=%0.4f", errors, d_rise, d_fall);
    $finish;
  end
endmodule
"""


def other_outputs(spec):
    """TB lines checking every output of each of the four bits other than Q against its function of Q (QB = !Q):
    what the cell's function, its Liberty (function IQ_N) and its extracted simulation say."""
    lines = []
    for o, pol in spec["outputs"].items():
        if o == "Q":
            continue
        want = "dut.u{n}.Q" if pol else "~dut.u{n}.Q"
        for n in range(4):
            w = want.format(n=n)
            lines += [f"      if (k >= 1 && dut.u{n}.{o} !== {w}) begin",
                      "        errors = errors + 1;",
                      f'        $display("MISMATCH cycle %0d u{n}.{o}=%b, expected %b", k, dut.u{n}.{o}, {w});',
                      "      end"]
    return "\n".join(lines)


def icarus(vfile, cell=FLOP, report=True):
    """Compiles and runs the shift register of CELL's model VFILE; records the outcome (report) and returns
    whether it passed."""
    os.makedirs(WD, exist_ok=True)
    spec = ch.load_cells()["cells"][cell]
    tb = os.path.join(WD, f"tb_shift4_{cell}.v")
    with open(tb, "w") as f:
        f.write(TB.replace("@OTHER_OUTPUTS@", other_outputs(spec)))
    exe = os.path.join(WD, f"tb_shift4_{cell}.vvp")
    gen = [os.path.join(REPO, "lib", "verilog", "orslice_pulsegen.v")] if spec.get("aux_pins") else []
    r = run_tool(["iverilog", "-g2012", "-gspecify", "-o", exe, vfile, *gen, shift4_for(cell), tb], "icarus")
    # Icarus parses but does not run timing checks, and says so once per check: that warning is expected
    msgs = [l for l in (r.stdout + r.stderr).splitlines()
            if l.strip() and "Timing checks are not supported" not in l]
    comp = r.returncode == 0 and not msgs
    if report:
        record(comp, f"Icarus compiles {os.path.relpath(vfile, REPO)} (-g2012 -gspecify)",
               "; ".join(msgs)[:300] or "only Icarus's own 'Timing checks are not supported' notes")
    if not comp:
        return False
    r = run_tool(["vvp", "-n", exe], "icarus", cwd=WD)
    m = re.search(r"RESULT errors=(\d+) clk_to_q0_rise=([-\d.]+) clk_to_q0_fall=([-\d.]+)", r.stdout)
    spec_c = spec
    spec = re.search(rf"\(posedge {spec_c['clock']} => \(Q \+: D\)\) = \(([\d.]+), ([\d.]+)\)", open(vfile).read())
    if not m or not spec:
        if report:
            record(False, "Icarus: shift register on the Verilog model", (r.stdout + r.stderr)[-300:])
        return False
    # a flip-flop clocked by the generator's PULSE: the clock reaches it the pulsegen's CLK->PULSE later
    lead = 0.0
    if gen and spec_c["clock"] == "PULSE":
        lm = re.search(r"\(CLK => PULSE\) = \(([\d.]+), ([\d.]+)\)", open(gen[0]).read())
        lead = float(lm.group(1)) if lm else float("nan")
    got = (float(m.group(2)) - lead, float(m.group(3)) - lead)
    want = (float(spec.group(1)), float(spec.group(2)))
    ok = m.group(1) == "0" and clk_q_applied(got, want)
    if report:
        record(ok, f"Icarus: shift register of {cell} models shifts, every other output follows its function of Q, "
               f"specify CLK->Q applied, each edge its own" + (" (after the pulsegen model's CLK->PULSE)" if lead else ""),
               f"{m.group(1)} mismatches; u0 CLK->Q rise/fall {got[0]:.4f}/{got[1]:.4f} ns (specify {want[0]}/{want[1]}"
               + (f", after CLK->PULSE {lead:.4f}" if lead else "") + ")")
    return ok


# The simulated CLK->Q of each edge within CLK_Q_TOL of the model's specify value of that edge (Icarus runs at 1 ps).
CLK_Q_TOL = 0.002


def clk_q_applied(got, want):
    """Whether the simulated (rise, fall) CLK->Q GOT (ns) is the specify (rise, fall) WANT, edge by edge."""
    return all(abs(g - w) < CLK_Q_TOL for g, w in zip(got, want))


def clk_q_gate_cases():
    """The CLK->Q gate just inside and just past its tolerance on each edge and side, and with the edges swapped."""
    want = (0.4808, 0.3412)
    # the tolerance the README states ('within 2 ps of its own specify value'), not CLK_Q_TOL
    tol = float(readme_states(r"CLK->Q within ([0-9.]+) ps of its own specify value", "the CLK->Q gate")) * 1e-3
    for edge in (0, 1):
        for d, passes in ((tol - 0.0001, True), (tol + 0.0001, False), (-tol + 0.0001, True), (-tol - 0.0001, False)):
            got = tuple(w + (d if k == edge else 0.0) for k, w in enumerate(want))
            record(clk_q_applied(got, want) == passes,
                   f"CLK->Q gate: {'rise' if edge == 0 else 'fall'} {d * 1e3:+.1f} ps off its specify value -> "
                   + ("passes" if passes else "fails"), f"simulated {got}, specify {want}")
    record(not clk_q_applied(want[::-1], want), "CLK->Q gate: rise and fall swapped -> fails",
           f"simulated {want[::-1]}, specify {want}")


CG_TB = """`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 0, qb = 1;
  wire g;
  integer errors = 0, k;
  {cell} dut(.D(d), .QB(qb), .CLK(clk), .GCLK(g));
  // cycle k: D, QB set while CLK is low; the pulse must follow CLK exactly when D differs from Q (= !QB)
  reg [7:0] dv = 8'b1011_0010, qv = 8'b0110_1011;
  initial begin
    for (k = 0; k < 8; k = k + 1) begin
      d = dv[k]; qb = qv[k];
      #5 clk = 1;
      #1 if (g !== (d == qb)) begin errors = errors + 1; $display("MISMATCH cycle %0d g=%b", k, g); end
      d = ~d;            // D moving while CLK is high changes nothing until CLK falls
      #2 if (g !== (~d == qb)) begin errors = errors + 1; $display("MISMATCH high phase %0d g=%b", k, g); end
      #2 clk = 0;
      #1 if (g !== 1'b0) begin errors = errors + 1; $display("MISMATCH low %0d g=%b", k, g); end
    end
    $display("RESULT errors=%0d", errors);
    $finish;
  end
endmodule
"""


def icarus_cg(c, vfile):
    """The clock gate's model: GCLK pulses exactly in the cycles whose enable (D != Q) held at the rising CLK, and
    D moving while CLK is high changes nothing."""
    tb = os.path.join(WD, f"tb_{c['name']}.v")
    with open(tb, "w") as f:
        f.write(CG_TB.replace("{cell}", c["name"]))
    exe = tb[:-2] + ".vvp"
    r = run_tool(["iverilog", "-g2012", "-gspecify", "-o", exe, vfile, tb], "icarus")
    msgs = [l for l in (r.stdout + r.stderr).splitlines() if l.strip() and "Timing checks are not supported" not in l]
    comp = r.returncode == 0 and not msgs
    record(comp, f"Icarus compiles {os.path.relpath(vfile, REPO)} (-g2012 -gspecify)",
           "; ".join(msgs)[:300] or "only Icarus's own 'Timing checks are not supported' notes")
    if not comp:
        return
    r = run_tool(["vvp", "-n", exe], "icarus", cwd=WD)
    m = re.search(r"RESULT errors=(\d+)", r.stdout)
    record(bool(m) and m.group(1) == "0", f"Icarus: {c['name']} model gates CLK by the enable latched at the rising edge",
           m.group(0) if m else (r.stdout + r.stderr)[-300:])


def icarus_comb(c, vfile):
    """Every input state applied in turn; after 5 ns the model's outputs must equal the cell's function."""
    n = len(c["inputs"])
    states = ch.input_states(c)
    checks = []
    for k, st in enumerate(states):
        assign = " ".join(f"{p.lower()}_i = 1'b{v};" for p, v in st.items())
        want = " || ".join(f"{o.lower()}_o !== 1'b{ch.logic(fn, st)}" for o, fn in c["outputs"].items())
        checks.append(f"    {assign} #5; if ({want}) begin errors = errors + 1; $display(\"MISMATCH state {k}\"); end")
    conn = ", ".join([f".{p}({p.lower()}_i)" for p in c["inputs"]] + [f".{o}({o.lower()}_o)" for o in c["outs"]])
    tb = (f"`timescale 1ns/1ps\nmodule tb;\n  reg {', '.join(p.lower() + '_i' for p in c['inputs'])};\n"
          f"  wire {', '.join(o.lower() + '_o' for o in c['outs'])};\n  integer errors = 0;\n"
          f"  {c['name']} dut({conn});\n  initial begin\n" + "\n".join(checks)
          + f"\n    $display(\"RESULT errors=%0d states={len(states)}\", errors);\n    $finish;\n  end\nendmodule\n")
    path = os.path.join(WD, f"tb_{c['name']}.v")
    with open(path, "w") as f:
        f.write(tb)
    exe = path[:-2] + ".vvp"
    r = run_tool(["iverilog", "-g2012", "-gspecify", "-o", exe, vfile, path], "icarus")
    msgs = [l for l in (r.stdout + r.stderr).splitlines() if l.strip()]
    comp = r.returncode == 0 and not msgs
    record(comp, f"Icarus compiles {os.path.relpath(vfile, REPO)} (-g2012 -gspecify) with no message", "; ".join(msgs)[:300])
    if not comp:
        return
    r = run_tool(["vvp", "-n", exe], "icarus", cwd=WD)
    m = re.search(r"RESULT errors=(\d+) states=(\d+)", r.stdout)
    record(bool(m) and m.group(1) == "0" and int(m.group(2)) == 2 ** n,
           f"Icarus: {c['name']} model gives {', '.join(c['outputs'].values())} on all {2 ** n} input states",
           m.group(0) if m else (r.stdout + r.stderr)[-300:])


# ------------------------------------------------------------------------------------------- one arc
def arc_deck(c, corner, si, lj, wd):
    """Independent single-instance deck: Q=0 set by a first edge, then CLK rises with D=1; Q load lj.
    A combinational cell's check_arc goes to comb_arc_deck (its slew and load from check_arc)."""
    if c["kind"] in ("comb", "gen", "cg"):
        return comb_arc_deck(c, corner, wd)
    vdd = bench.CORNERS[corner]["vdd"]
    ports = bench.subckt_ports(c["netlist_abs"], c["subckt"])
    r = c["slews"][si] * 1e-9 / 0.6
    e0, e1 = 1e-9, 9e-9
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", c["clock"].upper(): "ck", c["data"].upper(): "dd"}
    conn.update({p.upper(): "vdd" for p, r in c["pins"].items() if r in ("sleep_n", "standby_n")})   # awake
    for o in c["outs"]:
        conn[o.upper()] = o.lower()
    nets = " ".join(conn[p.upper()] for p in ports)
    lines = [f"* arc re-simulation {c['name']} {corner}", bench.lib_line(corner), bench.include_line(c["netlist_abs"]),
             f".temp {bench.CORNERS[corner]['temp']}", *ch.deck_params(c, corner), f"Vdd vdd 0 {vdd}",
             f"Vck ck 0 pulse(0 {vdd} {e0 - r / 2:.6e} {r:.6e} {r:.6e} {4e-9 - r:.6e} {e1 - e0:.6e})",
             f"Vdd2 dd 0 pwl(0 0 {5e-9:.6e} 0 {5e-9 + r:.6e} {vdd})",
             f"Xdut {nets} {c['subckt']}"]
    for o in c["outs"]:
        ld = c["loads"][lj] if o == c["check_arc"]["pin"] else c["loads"][0]
        lines.append(f"C{o} {o.lower()} 0 {ld * 1e-12:.6e}")
    q = c["check_arc"]["pin"].lower()
    edge = "rise" if c["check_arc"]["table"] == "cell_rise" else "fall"
    lines += [".control", f"tran 1p {e1 + 4e-9:.6e} 0 5p",
              f"meas tran dly trig v(ck) val={vdd / 2} rise=2 targ v({q}) val={vdd / 2} {edge}=1 td={e1 - 1e-9:.6e}",
              "echo ARC $&dly", ".endc", ".end"]
    out, log = bench.run_ngspice("\n".join(lines) + "\n", wd, f"arc_check_{corner}")
    m = re.search(r"^ARC ([-+0-9.eE]+)", out, re.M)
    if not m:
        raise bench.BenchError(f"no ARC line in {log}")
    return float(m.group(1)) * 1e9


def comb_arc_deck(c, corner, wd):
    """Independent deck for a combinational check_arc: one instance per state of the other inputs that
    gives the arc's sense; the related input rises (cell_rise of a positive_unate arc, cell_fall of a
    negative one) or falls; the delay is the slowest instance's, as the Liberty table keeps the worst."""
    ca = c["check_arc"]
    vdd = bench.CORNERS[corner]["vdd"]
    ports = bench.subckt_ports(c["netlist_abs"], c["subckt"])
    r = c["slews"][ca["slew_index"]] * 1e-9 / 0.6
    out_rise = ca["table"] == "cell_rise"
    in_rise = out_rise == (ca["sense"] == "positive_unate")
    t_in = 2e-9
    lines = [f"* arc re-simulation {c['name']} {corner}", bench.lib_line(corner), bench.include_line(c["netlist_abs"]),
             f".temp {bench.CORNERS[corner]['temp']}", f"Vdd vdd 0 {vdd}"]
    v0, v1 = (0, vdd) if in_rise else (vdd, 0)
    lines.append(f"Vin in 0 pwl(0 {v0} {t_in - r / 2:.6e} {v0} {t_in + r / 2:.6e} {v1})")
    meas = []
    for k, side in enumerate(ch.side_states(c, ca["related"])):
        fn = c["outputs"][ca["pin"]]
        lo, hi = ch.logic(fn, dict(side, **{ca["related"]: 0})), ch.logic(fn, dict(side, **{ca["related"]: 1}))
        if lo == hi or (hi == 1) != (ca["sense"] == "positive_unate"):
            continue
        conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", ca["related"].upper(): "in",
                ca["pin"].upper(): f"y{k}"}
        conn.update({q.upper(): ("vdd" if v else "0") for q, v in side.items()})
        conn.update({q.upper(): ("vdd" if v else "0") for q, v in c.get("tie", {}).items()})
        conn.update({q.upper(): f"n{q.lower()}{k}" for q in c["outs"] if q.upper() not in conn})   # other outputs open
        lines.append(f"X{k} {' '.join(conn[p.upper()] for p in ports)} {c['subckt']}")
        lines.append(f"Cy{k} y{k} 0 {c['loads'][ca['load_index']] * 1e-12:.6e}")
        meas.append(f"meas tran d{k} trig v(in) val={vdd / 2} {'rise' if in_rise else 'fall'}=1 "
                    f"targ v(y{k}) val={vdd / 2} {'rise' if out_rise else 'fall'}=last")
        meas.append(f"echo ARC $&d{k}")
    lines += [".control", "tran 1p 20n 0 5p"] + meas + [".endc", ".end"]
    out, log = bench.run_ngspice("\n".join(lines) + "\n", wd, f"arc_check_{c['name']}_{corner}")
    got = [float(x) for x in re.findall(r"^ARC ([-+0-9.eE]+)", out, re.M)]
    if not got or len(got) * 2 != len(meas):
        raise bench.BenchError(f"missing ARC lines in {log}")
    return max(got) * 1e9


def arc_key(c):
    """(pin, timing) of the check_arc in Liberty terms."""
    ca = c["check_arc"]
    if c["kind"] in ("comb", "gen", "cg"):
        return ca["pin"], (ca["related"], "combinational," + ca["sense"])
    return ca["pin"], (c["clock"], "rising_edge")


# The gate: the Liberty value within ARC_TOL of the re-simulated one, relative to the simulation (the reference: a
# tolerance of the value under test would let a Liberty 1.11x the simulation pass). c-gates (../shared/cases/c-gates):
# copies whose value is each factor x the simulation, the first two just past the gate (must fail), the others just
# inside it (must pass); the halved copy is the damage stage's fault (tests/run_damage.py).
ARC_TOL = 0.10
ARC_GATE_CASES = {1.11: False, 0.89: False, 1.09: True, 0.91: True}


def arc_within(lib, c, measured, si, lj):
    pin, timing = arc_key(c)
    v = liberty.table_value(lib, c["name"], pin, timing, c["check_arc"]["table"], si, lj)
    return abs(v - measured) <= ARC_TOL * measured, v


def arc_copy(lib_text, c, value):
    """A (flattened) copy of Liberty LIB_TEXT with the check_arc's table value set to VALUE (ns)."""
    ca = c["check_arc"]
    pin, timing = arc_key(c)
    flat = liberty.flatten(lib_text)
    key = liberty.table_key(flat, c["name"], pin, timing, ca["table"], ca["slew_index"], ca["load_index"])
    return dict(flat, **{key: f"{value:.6f}"})


def arc_check(c, lib_text):
    ca = c["check_arc"]
    si, lj = ca["slew_index"], ca["load_index"]
    wd = os.path.join(WD, "arc")
    meas = arc_deck(c, "tt", si, lj, wd)
    ok, v = arc_within(lib_text, c, meas, si, lj)
    pin, timing = arc_key(c)
    what = (f"{c['name']} {timing[0]}->{pin} {ca['table']}{' (' + ca['sense'] + ')' if 'sense' in ca else ''} tt at "
            f"slew {c['slews'][si]} ns, load {c['loads'][lj]} pF")
    record(ok, f"re-simulated {what} within {ARC_TOL * 100:g} % of the Liberty",
           f"simulated {meas * 1e3:.1f} ps, Liberty {v * 1e3:.1f} ps ({(v / meas - 1) * 100:+.1f} % of the simulation)")
    # planted fault: the value halved in a copy of the Liberty must fail the same check
    ok2, v2 = arc_within(arc_copy(lib_text, c, v / 2), c, meas, si, lj)
    record(not ok2, f"planted fault: {c['name']} Liberty delay halved -> the {ARC_TOL * 100:g} % check fails",
           f"Liberty copy {v2 * 1e3:.1f} ps vs simulated {meas * 1e3:.1f} ps")
    # c-gates: the same gate on copies just past and just inside it, on each side
    for factor, passes in ARC_GATE_CASES.items():
        ok2, v2 = arc_within(arc_copy(lib_text, c, factor * meas), c, meas, si, lj)
        record(ok2 == passes, f"c-gates: {c['name']} Liberty arc {factor:g}x the simulation -> the {ARC_TOL * 100:g} % check "
               + ("passes" if passes else "fails"),
               f"Liberty copy {v2 * 1e3:.2f} ps vs simulated {meas * 1e3:.2f} ps: {'within' if ok2 else 'outside'}")


# ------------------------------------------------------------------------------------------- main
def main():
    os.makedirs(WD, exist_ok=True)
    cfg = ch.load_cells()
    names = cfg["library"]
    step(f"library cells ({', '.join(names)}): layouts and Magic extraction into build/views/")
    specs = {}
    for n in names:
        c0 = dict(cfg["cells"][n], name=n)
        c0["netlist_abs"] = os.path.join(REPO, c0["netlist"])
        specs[n] = c0
    bench_only = bool(os.environ.get("BENCH"))
    todo = [FLOP] if bench_only else names
    with ThreadPoolExecutor(min(JOBS, len(todo))) as ex:
        for n, r in zip(todo, ex.map(lambda n: attempt(ensure_cell, specs[n]), todo)):
            if isinstance(r, Exception):
                record(False, f"{n}: layout and extraction", str(r)[:300])
            else:
                step(f"  {n}: {r}")
    try:
        cells = [ch.cell_spec(cfg, n) for n in todo]
    except ch.CharError as e:
        record(False, "cells.json describes the extracted cells", str(e)[:300])
        finish()
    libs = [os.path.join(LIBDIR, ch.LIB_NAMES[cn] + ".lib") for cn in ("tt", "ss")]

    if bench_only:
        c = cells[0]
        step(f"bench: characterize {c['name']} at tt (full tables), JOBS={JOBS}")
        raw, times, total = ch.characterize([c], ["tt"], None, None, os.path.join(WD, "bench"), log=lambda s: None)
        print(f"bench: characterize {c['name']} tt: {total:.1f} s wall, {times['cpu']:.1f} s CPU in ngspice, "
              f"{len(times) - 1} jobs, JOBS={JOBS}, load average {os.getloadavg()[0]:.1f}")
        return

    step("LEF: lib/lef/orslice.lef regenerated and read by OpenROAD")
    lef_checks(cells)

    step("OpenSTA on both Liberty files")
    for lib in libs:
        for c in cells:
            if c["kind"] == "flop":
                sta_checks(lib, c["name"])
            elif c["kind"] == "cg":
                sta_cg(lib, c)
        sta_paths(lib, cells)

    step("Icarus on the Verilog views")
    clk_q_gate_cases()
    for c in cells:
        vfile = os.path.join(REPO, "lib", "verilog", f"{c['name']}.v")
        if c["kind"] in ("comb", "gen"):
            icarus_comb(c, vfile)
        elif c["kind"] == "cg":
            icarus_cg(c, vfile)
        else:
            icarus(vfile, c["name"])

    planted_verilog(cells)

    merge_keeps_cells()

    step("one arc per cell re-simulated from scratch vs its Liberty table value")
    lib_text = open(libs[0]).read()
    for c in cells:
        try:
            arc_check(c, lib_text)
        except (bench.BenchError, KeyError, ValueError) as e:
            record(False, f"{c['name']}: arc re-simulation", str(e)[:300])

    dcells = cells
    step("datasheets regenerate equal to the committed ones")
    dsd = os.path.join(WD, "datasheet")

    def sheet(name):
        return run_tool([PY, os.path.join(REPO, "sim", "datasheet.py"), "--cell", name, "--out", dsd], "script",
                           cwd=REPO)
    # each datasheet runs its own ngspice benches (two corners at once): JOBS // 2 sheets at a time
    with ThreadPoolExecutor(max(1, JOBS // 2)) as ex:
        runs = list(ex.map(sheet, [c["name"] for c in dcells]))
    for c, r in zip(dcells, runs):
        name = c["name"]
        committed = os.path.join(REPO, "reports", "datasheet", f"{name}.md")
        new = os.path.join(dsd, f"{name}.md")
        if r.returncode != 0 or not os.path.isfile(new):
            record(False, f"{name}: datasheet regenerates", (r.stdout + r.stderr)[-400:])
            continue
        diff = file_difference(committed, new)
        record(not diff, f"reports/datasheet/{name}.md equals the regenerated datasheet", diff[:300])
        png_size = os.path.getsize(os.path.join(dsd, f"{name}.png"))
        record(png_size < 100_000, f"{name}: datasheet layout picture drawn by KLayout, under 100 kB", f"{png_size} bytes")
    readme_kit_figures(dsd)
    finish()


def readme_kit_figures(dsd):
    """Every README sentence that quotes a datasheet's kit comparison ('CLK->Q rise / fall at 2 fF is A / B ps against
    dfxtp_1's C / D ps (`reports/datasheet/<cell>.md`') against the datasheet this run regenerated (ss rows)."""
    flat = readme_text()
    pat = (r"CLK->Q rise / fall at 2 fF is (\d+) / (\d+) ps against dfxtp_1's (\d+) / (\d+) ps "
           r"\(`reports/datasheet/{cell}\.md`")
    cells = re.findall(pat.format(cell=r"(\w+)"), flat)
    record(bool(cells), "README: its quotes of the datasheets' kit comparison found", f"{len(cells)}")
    for *_, cell in cells:
        sheet = os.path.join(dsd, f"{cell}.md")
        m = re.search(r"^\| CLK->Q rise / fall at 2 fF \(ps, for reference\) \| ss \| (\d+) / (\d+) \| (\d+) / (\d+) \|",
                      open(sheet).read() if os.path.isfile(sheet) else "", re.M)
        readme_figure(f"{cell}'s ss CLK->Q beside dfxtp_1 (its regenerated datasheet)", pat.format(cell=cell),
                      list(m.groups()) if m else ["no such row in " + os.path.relpath(sheet, REPO)])


def planted_verilog(cells):
    """Every lib/verilog/<cell>.v equals the model sim/verilog_view.py writes from the committed tt Liberty (paths,
    delays and functions from the Liberty), and two planted copies fail: a CLK->Q delay of orslice_cdmff.v doubled
    (the equality) and orslice_cdff.v's QB made equal to Q (the equality and the shift register's output check)."""
    import verilog_view
    tt = os.path.join(LIBDIR, ch.LIB_NAMES["tt"] + ".lib")
    vdir = os.path.join(WD, "verilog_regen")
    shutil.rmtree(vdir, ignore_errors=True)
    os.makedirs(vdir)
    regen = {}
    for c in cells:
        committed = os.path.join(REPO, "lib", "verilog", f"{c['name']}.v")
        try:
            regen[c["name"]] = verilog_view.write(c, tt, vdir)
            d = file_difference(committed, regen[c["name"]])
        except (ch.CharError, KeyError, OSError, ValueError) as e:
            d = f"not written: {e}"
        record(not d, f"lib/verilog/{c['name']}.v equals the model written from the committed tt Liberty", d)
    pdir = os.path.join(WD, "planted_verilog")
    shutil.rmtree(pdir, ignore_errors=True)
    os.makedirs(pdir)

    def plant(cell, old_re, new_fn, what):
        src = open(os.path.join(REPO, "lib", "verilog", f"{cell}.v")).read()
        m = re.search(old_re, src)
        if not m:
            record(False, f"planted: {what}", f"{old_re!r} not found in lib/verilog/{cell}.v")
            return None
        path = os.path.join(pdir, f"{cell}.v")
        with open(path, "w") as f:
            f.write(src[:m.start()] + new_fn(m) + src[m.end():])
        return path

    p = plant("orslice_cdmff", r"\(posedge CLK => \(Q \+: D\)\) = \(([\d.]+),",
              lambda m: f"(posedge CLK => (Q +: D)) = ({2 * float(m.group(1)):.4f},", "orslice_cdmff.v CLK->Q x2")
    if p and "orslice_cdmff" in regen:
        d = file_difference(p, regen["orslice_cdmff"])
        record(bool(d), "planted: orslice_cdmff.v's CLK->Q rise delay doubled -> differs from the model of the "
               "committed Liberty", d or "not detected")
    p = plant("orslice_cdff", r"not \(QB, IQ\);", lambda m: "buf (QB, IQ);", "orslice_cdff.v QB = Q")
    if p and "orslice_cdff" in regen:
        d = file_difference(p, regen["orslice_cdff"])
        ok = icarus(p, "orslice_cdff", report=False)
        record(bool(d) and not ok, "planted: orslice_cdff.v's QB made equal to Q -> differs from the model of the "
               "committed Liberty and fails the Icarus output check", f"{d or 'no difference'}; Icarus "
               f"{'passed (not detected)' if ok else 'failed'}")


def merge_keeps_cells():
    """sim/characterize.py --merge (flow/regen_views.py --cells) writes the cells it characterized beside the others,
    kept verbatim: each committed Liberty file rewritten from itself with no cell characterized is byte-identical."""
    cfg = ch.load_cells()
    for cn in ("tt", "ss"):
        path = os.path.join(LIBDIR, ch.LIB_NAMES[cn] + ".lib")
        try:
            text = liberty.write_library(ch.LIB_NAMES[cn], cn, ch.kept_library(cfg, [], path))
            same = text == open(path).read()
            record(same, f"--merge keeps every cell of {os.path.basename(path)} verbatim (rewritten from itself)",
                   "byte-identical" if same else "differs")
        except (ch.CharError, OSError) as e:
            record(False, f"--merge rewrites {os.path.basename(path)}", str(e)[:300])


if __name__ == "__main__":
    main()
