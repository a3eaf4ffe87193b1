#!/usr/bin/env python3
"""Views of the library cells (issue 4): Liberty, Verilog, datasheet. PASS/FAIL lines and `N passed, N failed`.

  * OpenSTA reads each Liberty file (tt, ss) with no warning and times flow/openroad/shift4.v (4 CPSFFs, a
    5 ns clock): setup and hold reports with the cell's arcs in them.
  * Icarus compiles lib/verilog/<cell>.v (-g2012 -gspecify) and simulates the shift register on it: the
    data arrives 4 clocks later, and the specify path delay of CLK->Q is applied.
  * The committed Liberty equals a regenerated one: sim/characterize.py --check. By default a deterministic
    subset (--subset ci: tt, one input-slew row of every table incl. pin caps and pin power, one clock-slew
    row of setup/hold and one min-pulse-width point, all leakage states) because the full tt+ss run is too
    slow for every CI run (measured on the shared 8-core machine: about 2000 s of ngspice CPU, 7.7 min wall
    with 8 jobs, so well over 10 min on 2 cores; the subset: 77 s CPU, 35 s wall with 2 jobs). The subset's
    decks are the full run's decks, so its numbers must be byte-identical. CHAR_FULL=1 regenerates and
    compares everything (tt+ss). A planted fault
    (one committed value changed) must fail the same comparison.
  * One arc (sim/cells.json "check_arc") re-simulated from scratch by an independent single-instance deck
    lands within 10 % of the Liberty table value; a copy of the Liberty with that value halved must fail.
  * The datasheet regenerates (sim/datasheet.py into build/) equal to reports/datasheet/<cell>.md.
BENCH=1: only characterize one flip-flop at one corner (full tables, tt) and print the time.
"""
import os
import re
import shutil
import subprocess
import sys
import time

from checks import REPO, finish, orslice, record, step

sys.path.insert(0, os.path.join(REPO, "sim"))
import bench  # noqa: E402
import characterize as ch  # noqa: E402
import liberty  # noqa: E402
import signoff  # noqa: E402

PY = sys.executable
WD = os.path.join(REPO, "build", "views")
LIBDIR = os.path.join(REPO, "lib", "liberty")
CELL = "orslice_cpsff"


def ensure_cell(c):
    """The extracted netlist the Liberty was made from: build it if this run has none yet."""
    if os.path.isfile(c["netlist_abs"]):
        return
    step(f"{c['name']}: building and extracting (no {c['netlist']} yet)")
    orslice("build", "cpsff", "--out", os.path.join(REPO, "build"))
    gds = os.path.join(REPO, c["layout"]["gds"])
    signoff.extract(gds, c["subckt"], os.path.dirname(c["netlist_abs"]))


# ------------------------------------------------------------------------------------------- OpenSTA
STA_TCL = """read_liberty {lib}
read_verilog {netlist}
link_design shift4
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports din]
set_output_delay 0.5 -clock clk [get_ports q3]
set_input_transition 0.05 [all_inputs]
set_load 0.001 [get_ports q3]
report_checks -path_delay max -from [get_pins u0/CLK] -to [get_pins u1/D] -digits 4
report_checks -path_delay min -from [get_pins u0/CLK] -to [get_pins u1/D] -digits 4
report_wns
report_tns
exit
"""


def sta(lib):
    os.makedirs(WD, exist_ok=True)
    tcl = os.path.join(WD, f"sta_{os.path.basename(lib)}.tcl")
    with open(tcl, "w") as f:
        f.write(STA_TCL.format(lib=lib, netlist=os.path.join(REPO, "flow", "openroad", "shift4.v")))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True,
                       timeout=300, stdin=subprocess.DEVNULL, cwd=WD)
    out = r.stdout + r.stderr
    with open(tcl + ".log", "w") as f:
        f.write(out)
    return r.returncode, out


def sta_checks(lib):
    name = os.path.basename(lib)
    rc, out = sta(lib)
    warn = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    record(rc == 0 and not warn, f"OpenSTA reads {name} with no warning",
           "; ".join(warn[:3]) if warn else f"rc {rc}")
    # the reg-to-reg paths must be timed through the cell's arcs: CLK->Q from the table, setup and hold from D
    setup = re.search(r"library setup time", out)
    hold = re.search(r"library hold time", out)
    cq = re.search(r"([-\d.]+)\s+([-\d.]+)\s+[v^]\s+u0/Q \(orslice_cpsff\)", out)
    slacks = re.findall(r"([-\d.]+)\s+slack \((MET|VIOLATED)\)", out)
    ok = bool(setup and hold and cq and len(slacks) == 2)
    record(ok, f"OpenSTA times shift4 (u0/CLK -> u1/D) with {name}",
           (f"CLK->Q {float(cq.group(1)) * 1e3:.1f} ps, setup slack {slacks[0][0]} ns ({slacks[0][1]}), "
            f"hold slack {slacks[1][0]} ns ({slacks[1][1]})") if ok else "no timed path in the report")


# ------------------------------------------------------------------------------------------- Icarus
TB = """`timescale 1ns/1ps
module tb;
  reg clk = 0, din = 0;
  wire q3;
  shift4 dut(.clk(clk), .din(din), .q3(q3));
  reg [15:0] pat = 16'b1011_0010_1110_0101;
  integer k, m, errors = 0;
  real t_edge, d_q;
  always #5 clk = ~clk;
  initial begin
    for (m = 0; m < 16; m = m + 1) begin
      @(negedge clk) din = pat[m];
    end
  end
  always @(posedge clk) t_edge = $realtime;
  always @(dut.q0) d_q = $realtime - t_edge;   // CLK->Q of u0 (the specify path delay)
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
    end
    $display("RESULT errors=%0d last_clk_to_q0=%0.4f", errors, d_q);
    $finish;
  end
endmodule
"""


def icarus(vfile):
    os.makedirs(WD, exist_ok=True)
    tb = os.path.join(WD, "tb_shift4.v")
    with open(tb, "w") as f:
        f.write(TB)
    exe = os.path.join(WD, "tb_shift4.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", exe, vfile,
                        os.path.join(REPO, "flow", "openroad", "shift4.v"), tb],
                       capture_output=True, text=True, timeout=120)
    # Icarus parses but does not run timing checks, and says so once per check: that warning is expected
    msgs = [l for l in (r.stdout + r.stderr).splitlines()
            if l.strip() and "Timing checks are not supported" not in l]
    comp = r.returncode == 0 and not msgs
    record(comp, f"Icarus compiles {os.path.relpath(vfile, REPO)} (-g2012 -gspecify)",
           "; ".join(msgs)[:300] or "only Icarus's own 'Timing checks are not supported' notes")
    if not comp:
        return
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, timeout=120, cwd=WD)
    m = re.search(r"RESULT errors=(\d+) last_clk_to_q0=([-\d.]+)", r.stdout)
    spec = re.search(r"\(posedge CLK => \(Q \+: D\)\) = \(([\d.]+), ([\d.]+)\)", open(vfile).read())
    if not m or not spec:
        record(False, "Icarus: shift register on the Verilog model", (r.stdout + r.stderr)[-300:])
        return
    d = float(m.group(2))
    okd = min(abs(d - float(spec.group(1))), abs(d - float(spec.group(2)))) < 0.002
    record(m.group(1) == "0" and okd, "Icarus: shift register on the model shifts, specify CLK->Q applied",
           f"{m.group(1)} mismatches; u0 CLK->Q {d:.4f} ns (specify rise/fall {spec.group(1)}/{spec.group(2)})")


# ------------------------------------------------------------------------------------------- one arc
def arc_deck(c, corner, si, lj, wd):
    """Independent single-instance deck: Q=0 set by a first edge, then CLK rises with D=1; Q load lj."""
    vdd = bench.CORNERS[corner]["vdd"]
    ports = bench.subckt_ports(c["netlist_abs"], c["subckt"])
    r = c["slews"][si] * 1e-9 / 0.6
    e0, e1 = 1e-9, 9e-9
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", c["clock"].upper(): "ck", c["data"].upper(): "dd"}
    for o in c["outs"]:
        conn[o.upper()] = o.lower()
    nets = " ".join(conn[p.upper()] for p in ports)
    lines = [f"* arc re-simulation {c['name']} {corner}", bench.lib_line(corner), bench.include_line(c["netlist_abs"]),
             f".temp {bench.CORNERS[corner]['temp']}", f"Vdd vdd 0 {vdd}",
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


def arc_within(lib_text, c, measured, si, lj):
    ca = c["check_arc"]
    v = liberty.table_value(lib_text, c["name"], ca["pin"], (c["clock"], "rising_edge"), ca["table"], si, lj)
    return abs(measured - v) <= 0.10 * v, v


# ------------------------------------------------------------------------------------------- main
def main():
    os.makedirs(WD, exist_ok=True)
    cfg = ch.load_cells()
    c0 = cfg["cells"][CELL]
    c_abs = os.path.join(REPO, c0["netlist"])
    if not os.path.isfile(c_abs):
        ensure_cell(dict(c0, name=CELL, netlist_abs=c_abs))
    c = ch.cell_spec(cfg, CELL)
    libs = [os.path.join(LIBDIR, ch.LIB_NAMES[cn] + ".lib") for cn in ("tt", "ss")]

    if os.environ.get("BENCH"):
        step(f"bench: characterize {CELL} at tt (full tables), JOBS={os.environ.get('JOBS', os.cpu_count())}")
        raw, times, total = ch.characterize([c], ["tt"], None, None, os.path.join(WD, "bench"), log=lambda s: None)
        print(f"bench: characterize {CELL} tt: {total:.1f} s wall, {times['cpu']:.1f} s CPU in ngspice, "
              f"{len(times) - 1} jobs, JOBS={os.environ.get('JOBS', os.cpu_count())}, load average "
              f"{os.getloadavg()[0]:.1f}")
        return

    step("OpenSTA on both Liberty files")
    for lib in libs:
        sta_checks(lib)

    step("Icarus on the Verilog view")
    icarus(os.path.join(REPO, "lib", "verilog", f"{CELL}.v"))

    full = bool(os.environ.get("CHAR_FULL"))
    corners = ["tt", "ss"] if full else ["tt"]
    step(f"regenerating the Liberty ({'full, tt+ss' if full else 'subset ci: tt'}) and comparing with lib/liberty/")
    t0 = time.monotonic()
    try:
        raw, times, total = ch.characterize([c], corners, None if full else "ci", None, os.path.join(WD, "char"),
                                            log=lambda s: None)
        diffs = ch.write_outputs([c], corners, raw, LIBDIR, check=True)
        n_vals = sum(1 for _ in raw)
        record(not diffs, f"committed Liberty equals the regenerated {'files' if full else 'subset'}",
               f"{len(diffs)} differences" + (": " + "; ".join(diffs[:3]) if diffs else "")
               + f" [{total:.1f} s, {n_vals} ngspice jobs]")
        # planted fault: the comparison must see one changed committed value
        planted = os.path.join(WD, "planted_lib")
        shutil.rmtree(planted, ignore_errors=True)
        os.makedirs(planted)
        for lib in libs:
            shutil.copy(lib, planted)
        tt = os.path.join(planted, ch.LIB_NAMES["tt"] + ".lib")
        txt = edit_table_value(open(tt).read(), c["outs"][0], "cell_rise", c["cap_slew_index"], 0,
                               lambda v: f"{float(v) + 0.0001:.4f}")
        with open(tt, "w") as f:
            f.write(txt)
        pd = ch.write_outputs([c], corners, raw, planted, check=True)
        record(len(pd) >= 1, "planted fault: one committed Liberty value changed by 0.1 ps -> comparison fails",
               pd[0] if pd else "not detected")
    except (ch.CharError, bench.BenchError) as e:
        record(False, "committed Liberty equals the regenerated one", str(e)[:500])
    print(f"bench: Liberty regeneration ({'tt+ss full' if full else 'subset ci'}) {time.monotonic() - t0:.1f} s")

    step("one arc re-simulated from scratch vs its Liberty table value")
    ca = c["check_arc"]
    try:
        meas = arc_deck(c, "tt", ca["slew_index"], ca["load_index"], os.path.join(WD, "arc"))
        lib_text = open(libs[0]).read()
        ok, v = arc_within(lib_text, c, meas, ca["slew_index"], ca["load_index"])
        what = (f"{CELL} {c['clock']}->{ca['pin']} {ca['table']} tt at slew {c['slews'][ca['slew_index']]} ns, "
                f"load {c['loads'][ca['load_index']]} pF")
        record(ok, f"re-simulated {what} within 10 % of the Liberty",
               f"simulated {meas * 1e3:.1f} ps, Liberty {v * 1e3:.1f} ps ({(meas / v - 1) * 100:+.1f} %)")
        # planted fault: the same value halved in a copy of the Liberty must fail the same check
        flat_key_val = f"{v:.4f}"
        bad = edit_table_value(lib_text, ca["pin"], ca["table"], ca["slew_index"], ca["load_index"],
                               lambda v: f"{float(v) / 2:.4f}")
        ok2, v2 = arc_within(bad, c, meas, ca["slew_index"], ca["load_index"])
        record(not ok2, "planted fault: that Liberty delay halved -> the 10 % check fails",
               f"Liberty copy {v2 * 1e3:.1f} ps vs simulated {meas * 1e3:.1f} ps (was {flat_key_val} ns)")
    except (bench.BenchError, KeyError, ValueError) as e:
        record(False, "arc re-simulation", str(e)[:300])

    step("datasheet regenerates equal to the committed one")
    dsd = os.path.join(WD, "datasheet")
    r = subprocess.run([PY, os.path.join(REPO, "sim", "datasheet.py"), "--cell", CELL, "--out", dsd],
                       capture_output=True, text=True, cwd=REPO, timeout=3600)
    committed = os.path.join(REPO, "reports", "datasheet", f"{CELL}.md")
    new = os.path.join(dsd, f"{CELL}.md")
    if r.returncode != 0 or not os.path.isfile(new):
        record(False, "datasheet regenerates", (r.stdout + r.stderr)[-400:])
    else:
        a, b = open(committed).read() if os.path.isfile(committed) else "", open(new).read()
        diff = [f"{x!r} != {y!r}" for x, y in zip(a.splitlines(), b.splitlines()) if x != y]
        record(a == b, f"reports/datasheet/{CELL}.md equals the regenerated datasheet",
               (diff[0][:300] if diff else "") or ("" if a == b else "length differs"))
        png_size = os.path.getsize(os.path.join(dsd, f"{CELL}.png"))
        record(png_size < 100_000, "datasheet layout picture drawn by KLayout, under 100 kB", f"{png_size} bytes")
    finish()


def edit_table_value(text, pin, table, row_i, col_j, fn):
    """Liberty text with one element of a pin's (first) table replaced by fn(old text); nothing else changes."""
    lines = text.split("\n")
    in_pin = in_tab = False
    row = -1
    for n, ln in enumerate(lines):
        s = ln.strip()
        if s.startswith(f'pin ("{pin}")'):
            in_pin = True
        elif in_pin and s.startswith("pin ("):
            break
        if in_pin and s.startswith(f"{table} ("):
            in_tab = True
        if in_tab and ("values(" in s or (row >= 0 and s.startswith('"'))):
            row += 1
            if row == row_i:
                q = ln.index('"')
                q2 = ln.index('"', q + 1)
                vals = [x.strip() for x in ln[q + 1:q2].split(",")]
                vals[col_j] = fn(vals[col_j])
                lines[n] = ln[:q + 1] + ", ".join(vals) + ln[q2:]
                return "\n".join(lines)
    raise ValueError(f"{pin} {table} not found in the Liberty text")


if __name__ == "__main__":
    main()
