//! orslice: build cells and check GDS against the rule table.

use std::path::{Path, PathBuf};
use std::process::ExitCode;

mod cases;

use geom::atomic::write_file_atomic;
use rules::RuleTable;
use views::Checked;

const HELP: &str = "orslice — SKY130 cells and pitch-matched register slices

usage:
  orslice build TARGET... [--out DIR] [--rules FILE]   build targets into DIR (default build/)
  orslice check FILE.gds [--rules FILE]                rule-check every cell of a flat GDS
  orslice damage FILE.gds CELL LAYER X_NM Y_NM OUT.gds a copy of CELL without the LAYER shape at (x, y),
                                                       rule-checked (planted-fault tests)
  orslice --help

targets:
  sweep      the PCell sweep (every device kind x fingers x W x L, taps, rings, via stacks)
             -> DIR/pcell_sweep.gds, DIR/pcell_sweep.cells, DIR/pcell_sweep.spice
  mos:KIND:W:L:NF   one device with its tap, W and L in nm (e.g. mos:nfet_01v8:650:150:2)
             -> DIR/<name>.gds
  CELL       a library cell (cpsff, cdmff, cdff, xor2, xnor2, xor3, eq4, or its orslice_ name) from its
             schematic (--cdl FILE to override), with the tap cell, the cell between taps and a 3x3
             abutment array -> DIR/<cell>/orslice_<cell>.gds, .lef, .tsv, .devices.tsv
  phys       tap cell and fill cells (1, 2, 4, 8 sites) for placed blocks
             -> DIR/phys/orslice_phys.gds, .lef
  slice8     the 8-bit register slice (slicebit x 8, slicegen, parity tree of xor2) assembled from cells
             of the same placement model, with its abutment views
             -> DIR/slice8/orslice_slice8.gds (+ _self_x, _mirror_x, _mirror_y, and its three cells), .lef, .tsv
  slice8_det the double-edge slice (issue 10): slice8's bit and parity cells, the pulse generator slicegen_det
             -> DIR/slice8_det/orslice_slice8_det.gds (+ the same views and cells), .lef, .tsv
  cases      rule test cases (one structure per rule: meets it exactly / breaks it by one grid step)
             -> DIR/rule_cases.gds, DIR/rule_cases_pass.gds, DIR/rule_cases.tsv
";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(code) => code,
        Err(e) => {
            eprintln!("orslice: {e}");
            ExitCode::from(2)
        }
    }
}

fn opt(args: &[String], name: &str) -> Option<String> {
    args.iter().position(|a| a == name).and_then(|i| args.get(i + 1).cloned())
}

fn positional(args: &[String]) -> Vec<String> {
    let mut out = Vec::new();
    let mut skip = false;
    for a in args {
        if skip {
            skip = false;
        } else if a == "--out" || a == "--rules" || a == "--cdl" {
            skip = true;
        } else {
            out.push(a.clone());
        }
    }
    out
}

fn run(args: &[String]) -> Result<ExitCode, String> {
    let table = match opt(args, "--rules") {
        Some(p) => RuleTable::load(&p),
        None => RuleTable::sky130a(),
    }
    .map_err(|e| e.to_string())?;
    let pos = positional(args);
    match pos.first().map(String::as_str) {
        None | Some("--help") | Some("-h") | Some("help") => {
            print!("{HELP}");
            Ok(ExitCode::SUCCESS)
        }
        Some("build") => {
            let out = PathBuf::from(opt(args, "--out").unwrap_or_else(|| "build".into()));
            if pos.len() < 2 {
                return Err("build: name at least one target (see --help)".into());
            }
            for target in &pos[1..] {
                build(&table, target, &out, opt(args, "--cdl").as_deref())?;
            }
            Ok(ExitCode::SUCCESS)
        }
        Some("check") => {
            let file = pos.get(1).ok_or("check: give a GDS file")?;
            let cells = views::read_gds(&table, Path::new(file)).map_err(|e| e.to_string())?;
            let mut n = 0;
            for c in &cells {
                for v in rules::check(&table, c) {
                    println!("{}: {v}", c.name);
                    n += 1;
                }
            }
            println!("{n} violation(s) in {} cell(s) of {file}", cells.len());
            Ok(if n == 0 { ExitCode::SUCCESS } else { ExitCode::from(1) })
        }
        Some("damage") => {
            // damage FILE.gds CELL LAYER X_NM Y_NM OUT.gds: a copy of CELL without the LAYER shape at (x, y).
            let [_, file, cell, layer, x, y, out_file] = pos.as_slice() else {
                return Err("damage: FILE.gds CELL LAYER X_NM Y_NM OUT.gds".into());
            };
            let layer = geom::Layer::from_name(layer).ok_or_else(|| format!("damage: unknown layer {layer}"))?;
            let num = |v: &str| v.parse::<i64>().map_err(|_| format!("damage: {v} is not an integer nm value"));
            let (x, y) = (num(x)?, num(y)?);
            let cells = views::read_gds(&table, Path::new(file)).map_err(|e| e.to_string())?;
            let mut lay = cells.into_iter().find(|c| &c.name == cell).ok_or_else(|| format!("damage: no cell {cell} in {file}"))?;
            let before = lay.shapes.len();
            let p = geom::Rect::new(x, y, x, y);
            lay.shapes.retain(|s| !(s.layer == layer && s.rect.touches(&p)));
            if lay.shapes.len() != before - 1 {
                return Err(format!("damage: {} {layer} shapes at ({x}, {y}) in {cell}, expected exactly 1", before - lay.shapes.len()));
            }
            let checked = Checked::new(&table, lay).map_err(|e| e.to_string())?;
            views::write_gds(&table, Path::new(out_file), cell, &[checked]).map_err(|e| e.to_string())?;
            println!("damage: removed the {layer} shape at ({x}, {y}) nm from {cell} -> {out_file}");
            Ok(ExitCode::SUCCESS)
        }
        Some(other) => Err(format!("unknown command `{other}` (see --help)")),
    }
}

/// Widths (in sites) of the fill cells.
const FILL_SITES: [i64; 4] = [1, 2, 4, 8];

fn build(t: &RuleTable, target: &str, out: &Path, cdl_override: Option<&str>) -> Result<(), String> {
    let start = std::time::Instant::now();
    std::fs::create_dir_all(out).map_err(|e| format!("{}: {e}", out.display()))?;
    match target {
        "sweep" => {
            let mut cells = Vec::new();
            let mut spice = String::from("* one-device reference netlists for the PCell sweep (generated from the parameters, not the layout)\n");
            for p in pcell::sweep::sweep_params() {
                let lay = pcell::sweep::device_cell(t, p).map_err(|e| e.to_string())?;
                spice += &pcell::sweep::reference_netlist(&lay.name, &p);
                cells.push(Checked::new(t, lay).map_err(|e| e.to_string())?);
            }
            for lay in pcell::sweep::support_cells(t) {
                cells.push(Checked::new(t, lay).map_err(|e| e.to_string())?);
            }
            let names: Vec<&str> = cells.iter().map(|c| c.layout().name.as_str()).collect();
            write_file_atomic(&out.join("pcell_sweep.cells"), &(names.join("\n") + "\n"))?;
            // All cells side by side in one top cell, so the KLayout deck runs once for the sweep.
            let all = pcell::sweep::array("pcell_sweep_all", cells.iter().map(|c| c.layout()));
            cells.push(Checked::new(t, all).map_err(|e| e.to_string())?);
            views::write_gds(t, &out.join("pcell_sweep.gds"), "pcell_sweep", &cells).map_err(|e| e.to_string())?;
            write_file_atomic(&out.join("pcell_sweep.spice"), &spice)?;
            println!("sweep: {} cells generated and rule-checked in {:.2} s", cells.len(), start.elapsed().as_secs_f64());
        }
        "phys" => {
            // Tap and fill cells for placed blocks, plus a 2x2 mirrored array of the widest fill
            // between taps as their DRC vehicle -> DIR/phys/orslice_phys.gds, .lef
            let tap = cells::tap_cell(t);
            let mut lays = vec![tap.clone()];
            lays.extend(FILL_SITES.iter().map(|&n| cells::fill_cell(t, n)));
            let widest = lays.last().unwrap().clone();
            lays.push(cells::abutment_array(&widest, &tap, 2, 2));
            let checked: Vec<Checked> = lays.into_iter().map(|l| Checked::new(t, l)).collect::<Result<_, _>>().map_err(|e| e.to_string())?;
            let dir = out.join("phys");
            views::write_gds(t, &dir.join("orslice_phys.gds"), "orslice_phys", &checked).map_err(|e| e.to_string())?;
            let power = |name: &str| if name == "VGND" { views::lef::PinKind::Ground } else { views::lef::PinKind::Power };
            let n = checked.len() - 1;
            let mut macros = checked[..n].iter().map(|c| views::lef::lef_macro(c, &power, &Default::default())).collect::<Result<Vec<_>, _>>().map_err(|e| e.to_string())?;
            for (i, m) in macros.iter_mut().enumerate() {
                let tp = if i == 0 { views::lef::LefCoreClassType::WellTap } else { views::lef::LefCoreClassType::Spacer };
                views::lef::set_core_class(m, tp);
            }
            views::write_text(&dir.join("orslice_phys.lef"), &views::lef::lef_text(macros).map_err(|e| e.to_string())?).map_err(|e| e.to_string())?;
            println!("phys: tap and {} fill cells written in {:.2} s", FILL_SITES.len(), start.elapsed().as_secs_f64());
        }
        "slice8" => build_slice(t, out, start, slice::Edges::Single)?,
        "slice8_det" => build_slice(t, out, start, slice::Edges::Double)?,
        "cases" => {
            let n = cases::build(t, out)?;
            println!("cases: {n} structures in {:.2} s", start.elapsed().as_secs_f64());
        }
        name if cells::CellSpec::named(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../.."), name).is_some() => {
            let repo = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
            let mut spec = cells::CellSpec::named(&repo, name).unwrap();
            if let Some(cdl) = cdl_override {
                spec.cdl = cdl.to_string();
            }
            let cell = cells::build(t, &spec).inspect_err(|_| dump_refused(t, &spec, cells::library_record(&spec).as_deref()))?;
            let tap = cells::tap_cell(t);
            let views = [
                cell.layout.clone(),
                tap.clone(),
                cells::between_taps(&cell.layout, &tap),
                cells::abutment_array(&cell.layout, &tap, 3, 3),
            ];
            let checked: Vec<Checked> = views.into_iter().map(|l| Checked::new(t, l)).collect::<Result<_, _>>().map_err(|e| e.to_string())?;
            let dir = out.join(&spec.subckt);
            let stem = spec.name.clone();
            views::write_gds(t, &dir.join(format!("{stem}.gds")), &stem, &checked).map_err(|e| e.to_string())?;
            // Outputs: nets driven by a transistor's source/drain that are pins.
            let outputs: Vec<String> = cell.schematic.ports.iter().filter(|p| p.as_str() != "VPWR" && p.as_str() != "VGND" && cell.schematic.devices.iter().any(|d| &d.d == *p || &d.s == *p)).cloned().collect();
            let pin_kind = |name: &str| match name {
                "VPWR" => views::lef::PinKind::Power,
                "VGND" => views::lef::PinKind::Ground,
                n if spec.clock_nets.iter().any(|c| c == n) => views::lef::PinKind::Clock,
                n if outputs.iter().any(|o| o == n) => views::lef::PinKind::Output,
                _ => views::lef::PinKind::Input,
            };
            let macros = checked[..2].iter().map(|c| views::lef::lef_macro(c, &pin_kind, &cells::connect::net_shapes(c.layout()))).collect::<Result<Vec<_>, _>>().map_err(|e| e.to_string())?;
            let lef = views::lef::lef_text(macros).map_err(|e| e.to_string())?;
            views::write_text(&dir.join(format!("{stem}.lef")), &lef).map_err(|e| e.to_string())?;
            let s = &cell.solution;
            let report = format!(
                "cell\t{}\nwidth_um\t{}\nheight_um\t{}\narea_um2\t{}\ntransistors\t{}\nclocked\t{}\nsolve_ms\t{}\noptimal\t{}\nplacement\t{}\nclock_cost\t{}\nspines\t{}\n",
                spec.name,
                geom::um(cell.width),
                geom::um(cells::template::HEIGHT),
                geom::um(cell.width * cells::template::HEIGHT / 1000),
                cell.schematic.devices.len(),
                cell.clocked_count(),
                s.solve_ms,
                s.optimal,
                match &s.record {
                    cells::RecordUse::Replayed => "replayed from its record".to_string(),
                    cells::RecordUse::Searched(why) => format!("searched ({why})"),
                },
                s.clock_cost,
                cell.spines.iter().map(|(n, x)| format!("{n}@{}", geom::um(*x))).collect::<Vec<_>>().join(",")
            );
            write_file_atomic(&dir.join(format!("{stem}.tsv")), &report)?;
            write_file_atomic(&dir.join(format!("{stem}.devices.tsv")), &cells::device_table(&cell))?;
            println!("{stem}: {} um wide, placement {:?} in {} ms, written in {:.2} s", geom::um(cell.width), s.record, s.solve_ms, start.elapsed().as_secs_f64());
        }
        spec if spec.starts_with("mos:") => {
            let p = parse_mos(spec)?;
            let lay = pcell::sweep::device_cell(t, p).map_err(|e| format!("{spec}: {e}"))?;
            let name = lay.name.clone();
            let cell = Checked::new(t, lay).map_err(|e| e.to_string())?;
            views::write_gds(t, &out.join(format!("{name}.gds")), &name, &[cell]).map_err(|e| e.to_string())?;
            println!("{name}: written to {}", out.join(format!("{name}.gds")).display());
        }
        other => return Err(format!("unknown build target `{other}` (see --help)")),
    }
    Ok(())
}

/// Debug aid, ORSLICE_REFUSED_DIR=DIR: when a cell's drawing fails the rule check, it is written to
/// DIR/<cell>.REFUSED_NOT_VALID.gds for inspection in Magic or KLayout (the build still fails with the
/// violations). NOT a valid output: the GDS holds exactly the violations the checker reported. Nothing is
/// written without the variable, or when the cell failed before the rule check.
fn dump_refused(t: &RuleTable, spec: &cells::CellSpec, record: Option<&Path>) {
    let Some(dir) = std::env::var_os("ORSLICE_REFUSED_DIR") else { return };
    // A refused search never reaches its record (cells::build_recorded), so this solves again: the same
    // answer, the solver being deterministic (a replay when the record was current).
    let Ok(cell) = cells::draw_recorded(t, spec, record) else { return };
    let found: std::collections::BTreeSet<String> = rules::check(t, &cell.layout).into_iter().map(|v| v.rule).collect();
    if found.is_empty() {
        return;
    }
    let rules: Vec<&str> = found.iter().map(String::as_str).collect();
    let path = Path::new(&dir).join(format!("{}.REFUSED_NOT_VALID.gds", spec.name));
    let written = Checked::planted(t, cell.layout, &rules).and_then(|c| views::write_gds(t, &path, &format!("{}_REFUSED", spec.name), &[c]));
    match written {
        Ok(()) => eprintln!("orslice: {}: the refused layout (NOT a valid output; violations {}) written to {}", spec.name, rules.join(", "), path.display()),
        Err(e) => eprintln!("orslice: {}: could not write the refused layout: {e}", spec.name),
    }
}

/// The register slice: its three cells through the placement model, the assembly, its abutment views;
/// every layout rule-checked before anything is written.
fn build_slice(t: &RuleTable, out: &Path, start: std::time::Instant, edges: slice::Edges) -> Result<(), String> {
    let repo = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let target = if edges == slice::Edges::Double { "slice8_det" } else { "slice8" };
    let dir = out.join(target);
    let specs = if edges == slice::Edges::Double { slice::specs_det } else { slice::specs };
    let [bit_spec, xor_spec, gen_spec] = specs(&repo, &dir.join("place"));
    let cell = |spec: &cells::CellSpec| -> Result<cells::Cell, String> {
        let record = slice::record_path(spec);
        let c = cells::build_recorded(t, spec, Some(&record)).inspect_err(|_| dump_refused(t, spec, Some(&record)))?;
        println!("{target}: {} {} um wide, solved in {} ms, optimal {} ({:.1} s)", spec.name, geom::um(c.width), c.solution.solve_ms, c.solution.optimal, start.elapsed().as_secs_f64());
        Ok(c)
    };
    let (bit, xor, gen) = (cell(&bit_spec)?, cell(&xor_spec)?, cell(&gen_spec)?);
    let tap = cells::tap_cell(t);
    let s = slice::assemble_edges(t, &slice::Parts { bit: &bit, xor: &xor, gen: &gen, tap: &tap }, edges)?;
    let rails = slice::spine_clear_of_rails(&s);
    if !rails.is_empty() {
        return Err(format!("{target}: {}", rails.join("; ")));
    }
    let mut lays = vec![s.layout.clone()];
    lays.extend(slice::abutments(&s.layout));
    lays.extend([bit.layout.clone(), xor.layout.clone(), gen.layout.clone()]);
    let checked: Vec<Checked> = lays.into_iter().map(|l| Checked::new(t, l)).collect::<Result<_, _>>().map_err(|e| e.to_string())?;
    println!("{target}: assembled and rule-checked ({:.1} s)", start.elapsed().as_secs_f64());
    let stem = format!("orslice_{target}");
    views::write_gds(t, &dir.join(format!("{stem}.gds")), &stem, &checked).map_err(|e| e.to_string())?;
    let pin_kind = |name: &str| match name {
        "VPWR" => views::lef::PinKind::Power,
        "VGND" => views::lef::PinKind::Ground,
        "CLK" => views::lef::PinKind::Clock,
        n if n.starts_with('Q') || n == "PAR" => views::lef::PinKind::Output,
        _ => views::lef::PinKind::Input,
    };
    let mut m = views::lef::lef_macro(&checked[0], &pin_kind, &cells::connect::net_shapes(checked[0].layout())).map_err(|e| e.to_string())?;
    // A macro a block places (issue 7/8), nine rows tall: a BLOCK, not a row cell on the site.
    views::lef::set_block_class(&mut m);
    views::write_text(&dir.join(format!("{stem}.lef")), &views::lef::lef_text(vec![m]).map_err(|e| e.to_string())?).map_err(|e| e.to_string())?;
    let transistors = slice::BITS * bit.schematic.devices.len() + (slice::BITS - 1) * xor.schematic.devices.len() + gen.schematic.devices.len();
    let report = format!(
        "cell\t{stem}\nwidth_um\t{}\nheight_um\t{}\narea_um2\t{}\nbits\t{}\nbit_width_um\t{}\nxor_width_um\t{}\ngen_width_um\t{}\nclk_spine_x_um\t{}\nclkdb_spine_x_um\t{}\ngen_x_um\t{}\nspacer_x_um\t{}\nparity_x_um\t{}\ntransistors\t{}\nbit_optimal\t{}\n",
        geom::um(s.width),
        geom::um(s.height),
        geom::um(s.width * s.height / 1000),
        slice::BITS,
        geom::um(bit.width),
        geom::um(xor.width),
        geom::um(gen.width),
        geom::um(s.x_clk),
        geom::um(s.x_clkdb),
        geom::um(s.x_gen),
        geom::um(s.x_spacer),
        geom::um(s.x_parity),
        transistors,
        bit.solution.optimal
    );
    write_file_atomic(&dir.join(format!("{stem}.tsv")), &report)?;
    println!("{target}: {} x {} um written in {:.1} s", geom::um(s.width), geom::um(s.height), start.elapsed().as_secs_f64());
    Ok(())
}

/// `mos:KIND:W:L:NF` with the kit's device name without prefix (nfet_01v8, pfet_01v8_hvt, ...) and W, L in nm.
fn parse_mos(spec: &str) -> Result<pcell::MosParams, String> {
    let f: Vec<&str> = spec.split(':').collect();
    if f.len() != 5 {
        return Err(format!("{spec}: expected mos:KIND:W_NM:L_NM:FINGERS"));
    }
    let kind = pcell::MosKind::ALL
        .into_iter()
        .find(|k| k.model().trim_start_matches("sky130_fd_pr__") == f[1])
        .ok_or_else(|| format!("{spec}: unknown device `{}`", f[1]))?;
    let num = |s: &str, what: &str| s.parse::<i64>().map_err(|_| format!("{spec}: {what} `{s}` is not an integer nm value"));
    Ok(pcell::MosParams {
        kind,
        w: num(f[2], "W")?,
        l: num(f[3], "L")?,
        fingers: num(f[4], "fingers")?.try_into().map_err(|_| format!("{spec}: bad finger count"))?,
        gate: pcell::GateSide::Top,
    })
}
