//! Library cells drawn in the bit-pitch template from their hand-written schematics: the devices come
//! from the CDL, their order, orientation and wiring from the placement model, and the shapes from the
//! template. Every cell is re-checked independently before it is returned: connectivity read back from
//! the shapes must equal the schematic, and the rule checker must pass.

pub mod connect;
mod draw;
pub use draw::inset_rail_via;
pub mod template;

use std::path::Path;

use geom::Layout;
pub use place::RecordUse;
use place::{EdgePin, Half, Net, Problem, Row, Side, Solution, Tracks, Transistor, Weights};
use rules::RuleTable;

pub use draw::{draw, fill_cell, tap_cell, VtBand};

/// What a cell is: its schematic, its clock nets, which of them ride a met2 spine, its edge pins.
#[derive(Clone, Debug)]
pub struct CellSpec {
    pub name: String,
    pub cdl: String,
    pub subckt: String,
    pub clock_nets: Vec<String>,
    pub spine_nets: Vec<String>,
    /// Timing-critical internal nets whose wire capacitance the objective weighs like a clock net's
    /// (their gates are not clocked).
    pub critical_nets: Vec<String>,
    pub edge_pins: Vec<(String, EdgePin)>,
    /// Pins on an li1 gate pad or contact strap inside the cell (cells with more pins than edges).
    pub internal_pins: Vec<String>,
    pub max_right: Option<i64>,
    /// Floorplan of a large cell: blocks of device names, left to right (none: one free block; an empty block: every
    /// device no other block names).
    pub blocks: Vec<Vec<String>>,
    /// Solver effort (CP-SAT deterministic time, roughly seconds).
    pub effort_s: f64,
    /// Work directory for the solver's model and response.
    pub workdir: std::path::PathBuf,
}

/// Shorthand for an edge pin.
fn pin(name: &str, side: Side, half: Half) -> (String, EdgePin) {
    (name.to_string(), EdgePin { side, half })
}

impl CellSpec {
    fn new(repo: &Path, name: &str, subckt: &str, clocks: &[&str], spines: &[&str], edge: Vec<(String, EdgePin)>, internal: &[&str]) -> CellSpec {
        let strings = |v: &[&str]| v.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        CellSpec {
            name: name.into(),
            cdl: repo.join(format!("schematics/{subckt}.cdl")).to_string_lossy().into_owned(),
            subckt: subckt.into(),
            clock_nets: strings(clocks),
            spine_nets: strings(spines),
            critical_nets: vec![],
            edge_pins: edge,
            internal_pins: strings(internal),
            max_right: None,
            blocks: vec![],
            effort_s: 30.0,
            workdir: repo.join("build/place").join(name),
        }
    }

    /// Every cell of the library, by name: flops with D on the left edge and Q/QB on the right, clock
    /// nets on spines; combinational cells with inputs and outputs on the edges where they fit.
    pub fn library(repo: &Path) -> Vec<CellSpec> {
        use Half::*;
        use Side::*;
        // A subcircuit kept in another cell's schematic file (the chain-less flop variants).
        let cdl = |file: &str| repo.join(format!("schematics/{file}.cdl")).to_string_lossy().into_owned();
        let flop = |name: &str, sub: &str, clocks: &[&str], spines: &[&str]| {
            CellSpec::new(repo, name, sub, clocks, spines, vec![pin("D", Left, Any), pin("Q", Right, N), pin("QB", Right, P)], &[])
        };
        let named = |v: &[&str]| v.iter().map(|d| format!("X{d}")).collect::<Vec<_>>();
        // The flip-flops whose pins are driven by an output stage (MOY, MOQ, MOB: static inverters from the latch node QL,
        // schematics/cpsff.cdl): the stage is a block at the right edge, next to the Q and QB pins, after the
        // cell's own floorplan (default: one block of every other device).  cpsff with a 4-device stage in one free block
        // found no placement in 30 s of solver time.
        let out_stage = |mut spec: CellSpec, core: Vec<Vec<String>>| {
            spec.blocks = if core.is_empty() { vec![vec![]] } else { core };
            spec.blocks.push(named(&["MOYN", "MOYP", "MOQN", "MOQP", "MOBN", "MOBP"]));
            spec
        };
        // eq4 floorplan: bit 0, bit 1, NAND(E0,E1), bit 2, bit 3, NAND(E2,E3) + output NOR: each E net
        // and F01 cross at most one neighbouring block, and the four identical bit blocks keep their order
        // (52 devices as six small placement problems in one model).
        let mut eq4 = CellSpec::new(repo, "orslice_eq4", "eq4", &[], &[], vec![pin("EQ", Right, Any)], &["A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3"]);
        let bit = |i: usize| ["MN1", "MN2", "MP1", "MP2", "YN1", "YN2", "YN3", "YP1", "YP2", "YP3"].iter().map(|d| format!("X{d}_{i}")).collect::<Vec<_>>();
        eq4.blocks = vec![bit(0), bit(1), named(&["RAN1", "RAN2", "RAP1", "RAP2"]), bit(2), bit(3), named(&["RBN1", "RBN2", "RBP1", "RBP2", "ON1", "ON2", "OP1", "OP2"])];
        // chgdet floorplan: the NAND next to its D/QB pins, then the clocked OAI (enable X), then the clock
        // AND, keepers and GCLK inverter; the enable X, the NAND output N and the precharged Y are weighed
        // like clock nets, so the model keeps the setup path (D -> N -> X) and the CLK -> GCLK path short
        // instead of trading them for CLK wire (the first layout stretched Y over 7.7 um: setup and hold
        // failed extracted).
        let mut chgdet = CellSpec::new(repo, "orslice_chgdet", "chgdet", &["CLK", "GCLK"], &["CLK"], vec![pin("D", Left, N), pin("QB", Left, P), pin("GCLK", Right, Any)], &[]);
        chgdet.critical_nets = vec!["X".into(), "Y".into(), "N".into()];
        chgdet.blocks = vec![
            named(&["MN1", "MN2", "MP1", "MP2"]),
            named(&["ON1", "ON2", "N1E", "OP1", "OP2", "OP3", "P1C"]),
            named(&["P2C", "N2X", "N2C", "KP", "KN", "GN", "GP"]),
        ];
        // cdff floorplan: its pulse generator (chain, NAND, driver) left of the flop core (27 devices in one
        // free block found no placement in 30 s of solver time).
        let mut cdff = flop("orslice_cdff", "cdff", &["CLK", "CLKDB", "PULSE", "PULSEB"], &["CLK"]);
        let gen = ["MI1N", "MI1P", "MI2N", "MI2P", "MI3N", "MI3P", "MPG1", "MPG2", "MPG3", "MPG4", "MPG5N", "MPG5P"];
        let core = ["P1", "N1", "N2", "N3", "P2", "N4", "N5", "MIDN", "MIDP", "MQN", "MQP", "MKP", "MKCP", "MKCN", "MKN"];
        cdff.blocks = vec![gen.iter().map(|d| format!("X{d}")).collect(), core.iter().map(|d| format!("X{d}")).collect()];
        // cpsff_svl2 floorplan: the SVL footer (n-SW fingers, p-SW chain), the CLKDB chain, the rest of the CPSFF
        // core, left to right.  Searched on this machine: the 27 devices in one free block, and footer | core,
        // found no placement in 30 s of solver time; this floorplan did (17.94 um).
        let svl2 = CellSpec { effort_s: 120.0, ..flop("orslice_cpsff_svl2", "cpsff_svl2", &["CLK", "CLKDB"], &["CLK", "ACT"]) };
        let core = ["M1", "M2", "M7", "M3", "M4", "M8", "M5", "M6", "MIDN", "MIDP", "MQN", "MQPa", "MQPb", "MKN", "MKP"];
        let chain = named(&["MI1N", "MI1P", "MI2N", "MI2P", "MI3N", "MI3P"]);
        let svl2 = out_stage(svl2, vec![named(&["MSWa", "MSWb", "MRS1", "MRS2", "MRS3", "MRS4"]), chain.clone(), named(&core)]);
        // buf_2: A and Ab weighed like clock nets, so the model keeps stage 1 next to the A pin and both wires short
        // (A's pin capacitance is the load on the flop output it buffers).  Measured (extracted, tt, the datasheet's
        // kit bench): no weighed net put stage 1 mid-cell, C(A) 3.34 fF (kit buf_2 1.92), 31.8 fJ per A edge; A alone
        // 3.06 fF, 28.9 fJ; A and Ab 2.69 fF, 23.5 fJ, A->X at 2 fF 94 / 117 ps (kit 84 / 121).  Same 4.14 um width.
        let mut buf_2 = CellSpec::new(repo, "orslice_buf_2", "buf_2", &[], &[], vec![pin("A", Left, Any), pin("X", Right, Any)], &[]);
        buf_2.critical_nets = vec!["A".into(), "Ab".into()];
        vec![
            out_stage(flop("orslice_cpsff", "cpsff", &["CLK", "CLKDB"], &["CLK"]), vec![]),
            // With the X keeper (then PKL/PKQ, 25 devices) 30 s of solver time gave a 22.08 um cell (17.94 um with the 23 devices
            // before it); 120 s gave 17.94 um again.  X weighed as a critical net (as chgdet's) gave 17.02 um but a short X,
            // whose charge then shared with the set stack's a1/a2 when the window opened with Q = 1: X fell to 0.7 V, P2
            // held Q up and a 0 was not captured (extracted, tt and ss).
            out_stage(CellSpec { effort_s: 120.0, ..flop("orslice_cdmff", "cdmff", &["CLK", "CLKDB"], &["CLK"]) }, vec![chain.clone(), vec![]]),
            cdff,
            CellSpec::new(repo, "orslice_xor2", "xor2", &[], &[], vec![pin("A", Left, N), pin("B", Left, P), pin("X", Right, Any)], &[]),
            CellSpec::new(repo, "orslice_xnor2", "xnor2", &[], &[], vec![pin("A", Left, N), pin("B", Left, P), pin("Y", Right, Any)], &[]),
            CellSpec::new(repo, "orslice_xor3", "xor3", &[], &[], vec![pin("A", Left, N), pin("B", Left, P), pin("X", Right, Any)], &["C"]),
            chgdet,
            eq4,
            // Issue 5: the pulse generator a slice shares (CLKDB, PULSE, PULSEB on spines for the bits), the
            // flop variants without their own chain, and MT-CPSFF with its sleep pin S on its own met2 spine.
            CellSpec::new(repo, "orslice_pulsegen", "pulsegen", &["CLK", "CLKDB", "PULSE", "PULSEB"], &["CLK", "CLKDB", "PULSE", "PULSEB"], vec![], &[]),
            out_stage(CellSpec { cdl: cdl("pulsegen"), ..flop("orslice_cpsff_sh", "cpsff_sh", &["CLK", "CLKDB"], &["CLK", "CLKDB"]) }, vec![]),
            out_stage(CellSpec { cdl: cdl("cdmff"), ..flop("orslice_cdmff_sh", "cdmff_sh", &["CLK", "CLKDB"], &["CLK", "CLKDB"]) }, vec![]),
            CellSpec { cdl: cdl("cdff"), ..flop("orslice_cdff_sh", "cdff_sh", &["PULSE", "PULSEB"], &["PULSE", "PULSEB"]) },
            // With rail vias kept off track 0 (template.rs: the rail tab) 30 s of solver time found no
            // placement of the footer variant; 120 s did.
            out_stage(CellSpec { effort_s: 120.0, ..flop("orslice_mt_cpsff", "mt_cpsff", &["CLK", "CLKDB"], &["CLK", "S"]) }, vec![named(&["MSa", "MSb"]), chain.clone(), vec![]]),
            out_stage(CellSpec { effort_s: 120.0, ..flop("orslice_mt_cpsff_hdr", "mt_cpsff_hdr", &["CLK", "CLKDB"], &["CLK", "S"]) }, vec![named(&["MHa", "MHb", "MSIN", "MSIP"]), chain.clone(), vec![]]),
            // Issue 10: CPSFF with a Type-2 SVL footer (m = 4 p-SW), its enable ACT on its own met2 spine as S.
            svl2,
            // The buffer (hold fixing and flop-output loads in a block): A on li1 at the left edge, X at the right.
            buf_2,
        ]
    }

    pub fn named(repo: &Path, name: &str) -> Option<CellSpec> {
        CellSpec::library(repo).into_iter().find(|c| c.name == name || c.subckt == name)
    }

    /// The CPSFF of the library: schematics/cpsff.cdl, CLK on a spine, D left, Q/QB right.
    pub fn cpsff(repo: &Path) -> CellSpec {
        CellSpec::named(repo, "orslice_cpsff").expect("cpsff is in the library")
    }
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub spec: CellSpec,
    pub layout: Layout,
    pub problem: Problem,
    pub solution: Solution,
    pub schematic: netlist::Subckt,
    pub width: i64,
    /// Spine x positions (nm), by net.
    pub spines: Vec<(String, i64)>,
}

impl Cell {
    pub fn clocked_count(&self) -> usize {
        self.schematic.devices.iter().filter(|d| self.spec.clock_nets.iter().any(|c| c.eq_ignore_ascii_case(&d.g))).count()
    }
}

pub const VGND: &str = "VGND";
pub const VPWR: &str = "VPWR";

/// Turns the schematic into the placement problem (devices, nets, template tracks and weights).
pub fn problem(t: &RuleTable, spec: &CellSpec, sch: &netlist::Subckt) -> Result<Problem, String> {
    let mut names: Vec<String> = vec![VGND.into(), VPWR.into()];
    let mut id = |n: &str| -> usize {
        if let Some(i) = names.iter().position(|x| x == n) {
            i
        } else {
            names.push(n.into());
            names.len() - 1
        }
    };
    let contact = t.nm("licon.1");
    let to_gate = t.nm("licon.11");
    let mut transistors = Vec::new();
    for d in &sch.devices {
        let row = if d.is_p() { Row::P } else { Row::N };
        let (bulk, max_w) = match row {
            Row::N => (VGND, template::NDIFF_TOP_MAX - template::NDIFF_BOTTOM),
            Row::P => (VPWR, template::PDIFF_TOP - template::PDIFF_BOTTOM_MIN),
        };
        let at = format!("{}: device {}", spec.cdl, d.name);
        if d.b != bulk {
            return Err(format!("{at}: bulk {} (the template ties {} bulks to {bulk})", d.b, if row == Row::N { "nMOS" } else { "pMOS" }));
        }
        if d.w < t.nm("difftap.2") {
            return Err(format!("{at}: W {} um below the minimum transistor width (difftap.2)", geom::um(d.w)));
        }
        if d.w > max_w {
            return Err(format!("{at}: W {} um exceeds the template's {} um per finger; split it into fingers", geom::um(d.w), geom::um(max_w)));
        }
        // Gate columns the device needs: L plus a contact and two contact-to-gate spaces per pitch.
        let mut span = (d.l + contact + 2 * to_gate + 2 * template::UNIT - 1) / (2 * template::UNIT);
        if hvt_islands(sch).contains(&d.name) {
            // An hvt pFET among standard ones: one pitch of diffusion either side of its gate keeps the
            // hvtp island (gate + hvtp.3) hvtp.3 away from any neighbour's gate (Magic's 360 nm FET rule).
            span = span.max(2);
        }
        // A diffusion on the other row's supply (the SVL footer's p-SW chain ends on VGND) is its own net
        // `VGND@P` / `VPWR@N`: routed in its row to a met2 spine that the drawing joins to that rail.
        // (Nets are numbered in first-use order, gate before drains: the order every record was solved in.)
        let gate = id(&d.g);
        let mut sd_id = |n: &str| if (row == Row::P && n == VGND) || (row == Row::N && n == VPWR) { id(&format!("{n}@{row:?}")) } else { id(n) };
        let sd = [sd_id(&d.d), sd_id(&d.s)];
        transistors.push(Transistor {
            name: d.name.clone(),
            row,
            gate,
            sd,
            span,
            w: d.w,
            l: d.l,
            clocked: spec.clock_nets.iter().any(|c| c == &d.g),
            block: if spec.blocks.is_empty() {
                0
            } else {
                // an empty block holds every device no other block names
                (spec.blocks.iter().position(|b| b.contains(&d.name)))
                    .or_else(|| spec.blocks.iter().position(|b| b.is_empty()))
                    .ok_or_else(|| format!("{at}: in no block of the floorplan of {}", spec.name))?
            },
        });
    }
    for n in spec.edge_pins.iter().map(|(n, _)| n).chain(&spec.internal_pins) {
        if !names.contains(n) {
            return Err(format!("{}: pin {n} is not a net of .subckt {}", spec.cdl, sch.name));
        }
    }
    let nets = names
        .iter()
        .map(|n| Net {
            name: n.split('@').next().unwrap_or(n).to_string(),
            supply: match n.as_str() {
                VGND => Some(Row::N),
                VPWR => Some(Row::P),
                _ => None,
            },
            clock: spec.clock_nets.contains(n) || spec.critical_nets.contains(n),
            spine: spec.spine_nets.contains(n) || n.contains('@'),
            rail_join: match n.split_once('@') {
                Some((VGND, _)) => Some(Row::N),
                Some((VPWR, _)) => Some(Row::P),
                _ => None,
            },
            edge: spec.edge_pins.iter().find(|(p, _)| p == n).map(|(_, e)| *e),
        })
        .collect();
    // Two devices may share a contact column when the wider one's diffusion, pulled back to keep
    // poly.4 from the narrower one's gate, still extends past its own gate by poly.7.
    let n = transistors.len();
    let mut may_share = vec![vec![false; n]; n];
    for i in 0..n {
        for j in 0..n {
            let (a, b) = (&transistors[i], &transistors[j]);
            if i == j || a.row != b.row {
                continue;
            }
            let gate_edge = |x: &Transistor| x.span * template::UNIT - x.l / 2;
            let (wide, narrow) = if a.w >= b.w { (a, b) } else { (b, a) };
            may_share[i][j] = a.w == b.w || gate_edge(wide) + gate_edge(narrow) - t.nm("poly.4") >= t.nm("poly.7");
        }
    }
    let width_nm = 2 * template::TRUNK_HALF;
    Ok(Problem {
        transistors,
        nets,
        tracks: Tracks {
            y: template::TRACKS.to_vec(),
            mid_n: template::MID_N,
            mid_p: template::MID_P,
            vertical_gap: template::VERTICAL_GAP,
            unit_nm: template::UNIT,
            rail_y: (template::RAIL_VIA_INSET, template::HEIGHT - template::RAIL_VIA_INSET),
            tab_tracks: template::tracks_near_rail_tabs(),
        },
        weights: Weights {
            met1_per_nm: template::MET1_AREACAP * width_nm / 1000,
            met2_per_nm: template::MET2_AREACAP * 2 * template::M2_HALF / 1000,
            shared_clock_poly: template::POLY_AREACAP * (template::P_GATE_LICON_Y - template::N_GATE_LICON_Y) * 150 / 1000,
        },
        may_share,
        max_right: spec.max_right,
        effort_s: spec.effort_s,
        workdir: spec.workdir.clone(),
    })
}

/// pFETs drawn with their own hvtp island: the pfet_01v8_hvt devices of a row that also has pfet_01v8
/// (an hvt sleep header over a standard-Vt core).
pub fn hvt_islands(sch: &netlist::Subckt) -> Vec<String> {
    let hvt = |d: &&netlist::Device| d.is_p() && d.model == "sky130_fd_pr__pfet_01v8_hvt";
    let std = sch.devices.iter().any(|d| d.is_p() && d.model == "sky130_fd_pr__pfet_01v8");
    if !std {
        return vec![];
    }
    sch.devices.iter().filter(hvt).map(|d| d.name.clone()).collect()
}

/// The template draws threshold implants as row-wide bands, so a row's devices must agree on flavour
/// (except hvt pFETs among standard ones, drawn as islands: `hvt_islands`).
fn vt_bands(spec: &CellSpec, sch: &netlist::Subckt) -> Result<Vec<VtBand>, String> {
    let mut out = Vec::new();
    for (row, models) in [(Row::N, ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", ""]), (Row::P, ["sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt"])] {
        let islands = hvt_islands(sch);
        let used: std::collections::BTreeSet<&str> = sch.devices.iter().filter(|d| d.is_p() == (row == Row::P) && !islands.contains(&d.name)).map(|d| d.model.as_str()).collect();
        if let Some(bad) = used.iter().find(|m| !models.contains(m)) {
            return Err(format!("{}: device model {bad} is not drawn by the template", spec.cdl));
        }
        if used.len() > 1 {
            return Err(format!("{}: mixed threshold flavours in one row ({}) are not supported by the template", spec.cdl, used.into_iter().collect::<Vec<_>>().join(", ")));
        }
        match used.iter().next().copied() {
            Some(m) if m.ends_with("_lvt") => out.push((geom::Layer::Lvtn, row)),
            Some(m) if m.ends_with("_hvt") => out.push((geom::Layer::Hvtp, row)),
            _ => {}
        }
    }
    Ok(out)
}

/// The committed placement record of a library cell (crates/cells/placements/<cell>.place), for a spec
/// equal to the library's only: a test's variant or a damage run's schematic never overwrites it.
pub fn library_record(spec: &CellSpec) -> Option<std::path::PathBuf> {
    let here = Path::new(env!("CARGO_MANIFEST_DIR"));
    let same_file = |a: &str, b: &str| std::fs::canonicalize(a).ok().is_some_and(|a| std::fs::canonicalize(b).ok() == Some(a));
    let same = |l: &CellSpec| {
        l.name == spec.name
            && l.subckt == spec.subckt
            && same_file(&l.cdl, &spec.cdl)
            && (&l.clock_nets, &l.spine_nets, &l.critical_nets, &l.internal_pins, &l.blocks) == (&spec.clock_nets, &spec.spine_nets, &spec.critical_nets, &spec.internal_pins, &spec.blocks)
            && l.edge_pins == spec.edge_pins
            && l.max_right == spec.max_right
            && l.effort_s == spec.effort_s
    };
    CellSpec::library(&here.join("../..")).iter().any(same).then(|| here.join("placements").join(format!("{}.place", spec.name)))
}

/// Builds a cell: schematic -> model -> shapes -> independent connectivity check -> rule check.
/// A library cell's placement comes from its record while the model is unchanged (`library_record`).
pub fn build(t: &RuleTable, spec: &CellSpec) -> Result<Cell, String> {
    build_recorded(t, spec, library_record(spec).as_deref())
}

/// `build` with the placement record at `record` (None: always search).
pub fn build_recorded(t: &RuleTable, spec: &CellSpec, record: Option<&Path>) -> Result<Cell, String> {
    let cell = draw_recorded(t, spec, record)?;
    rule_check(t, &cell)?;
    // A searched placement becomes the record only now that its cell passed every check.
    if let Some(r) = &cell.solution.pending_record {
        r.write().map_err(|e| format!("{}: {e}", spec.name))?;
    }
    Ok(cell)
}

/// A cell drawn from an answer of its model found elsewhere (`place::solve_variant`: a placement the objective
/// did not prefer), through every check `build` makes. `sch` and `problem` come from `model`.
pub fn build_solved(t: &RuleTable, spec: &CellSpec, sch: netlist::Subckt, problem: Problem, solution: Solution) -> Result<Cell, String> {
    let cell = drawn(t, spec, sch, problem, solution)?;
    rule_check(t, &cell)?;
    Ok(cell)
}

fn rule_check(t: &RuleTable, cell: &Cell) -> Result<(), String> {
    let violations = rules::check(t, &cell.layout);
    if violations.is_empty() {
        return Ok(());
    }
    let v: Vec<String> = violations.iter().take(30).map(|v| v.to_string()).collect();
    Err(format!("{}: {} rule violation(s):\n  {}", cell.spec.name, violations.len(), v.join("\n  ")))
}

/// A cell's schematic and its placement problem.
pub fn model(t: &RuleTable, spec: &CellSpec) -> Result<(netlist::Subckt, Problem), String> {
    let sch = netlist::read_flat(&spec.cdl, &spec.subckt).map_err(|e| e.to_string())?;
    let problem = problem(t, spec, &sch)?;
    Ok((sch, problem))
}

/// `build_recorded` up to, not including, the rule check: schematic -> model -> shapes -> connectivity
/// and met2 keep-in checks. Only `build_recorded` and the inspection of a layout the rule check refused
/// (`orslice`, ORSLICE_REFUSED_DIR) use it; a cell from here alone is not a valid output.
pub fn draw_recorded(t: &RuleTable, spec: &CellSpec, record: Option<&Path>) -> Result<Cell, String> {
    let (sch, problem) = model(t, spec)?;
    let solution = place::solve_recorded(&problem, record).map_err(|e| format!("{}: {e}", spec.name))?;
    drawn(t, spec, sch, problem, solution)
}

/// Shapes of an answer, with the connectivity and met2 keep-in checks.
fn drawn(t: &RuleTable, spec: &CellSpec, sch: netlist::Subckt, problem: Problem, solution: Solution) -> Result<Cell, String> {
    let vt = vt_bands(spec, &sch)?;
    let (mut layout, width, spines) = draw(t, spec, &problem, &solution, &vt);
    draw::hvtp_islands(t, &mut layout, &problem, &solution, &hvt_islands(&sch));
    let diffs = connect::compare(&layout, &sch);
    if !diffs.is_empty() {
        return Err(format!("{}: drawn connectivity differs from {}:\n  {}", spec.name, spec.cdl, diffs.join("\n  ")));
    }
    let stray = template::met2_outside_keep_in(&layout);
    if !stray.is_empty() {
        return Err(format!("{}: {} met2 shape(s) outside the keep-in band:\n  {}", spec.name, stray.len(), stray.join("\n  ")));
    }
    Ok(Cell { spec: spec.clone(), layout, problem, solution, schematic: sch, width, spines })
}

/// `tap | cell | tap`, labels kept: the cell as a user places it at a row end.
pub fn between_taps(cell: &Layout, tap: &Layout) -> Layout {
    let w_tap = tap.boundary.unwrap().width();
    let w = cell.boundary.unwrap().width();
    let mut top = Layout::new(format!("{}_tapped", cell.name));
    top.place(tap, geom::Orient::N, 0, 0, "");
    top.place(cell, geom::Orient::N, w_tap, 0, "");
    top.place(tap, geom::Orient::N, w_tap + w, 0, "");
    // The tap cells' supply labels duplicate the cell's; keep one of each.
    let mut seen = std::collections::BTreeSet::new();
    top.labels.retain(|l| seen.insert(l.text.clone()));
    top.boundary = Some(geom::Rect::new(0, 0, 2 * w_tap + w, template::HEIGHT));
    top
}

/// rows x cols copies abutted, odd rows flipped about x (sharing rails), odd columns flipped about y,
/// framed by tap cells at both row ends. Labels dropped: a DRC vehicle.
pub fn abutment_array(cell: &Layout, tap: &Layout, rows: i64, cols: i64) -> Layout {
    use geom::Orient;
    let w = cell.boundary.unwrap().width();
    let w_tap = tap.boundary.unwrap().width();
    let mut top = Layout::new(format!("{}_array{rows}x{cols}", cell.name));
    for r in 0..rows {
        let y = r * template::HEIGHT;
        let flip_row = r % 2 == 1;
        top.place(tap, if flip_row { Orient::FS } else { Orient::N }, 0, y, "");
        for c in 0..cols {
            let o = match (flip_row, c % 2 == 1) {
                (false, false) => Orient::N,
                (false, true) => Orient::FN,
                (true, false) => Orient::FS,
                (true, true) => Orient::S,
            };
            top.place(cell, o, w_tap + c * w, y, "");
        }
        top.place(tap, if flip_row { Orient::FS } else { Orient::N }, w_tap + cols * w, y, "");
    }
    top.labels.clear();
    top.boundary = Some(geom::Rect::new(0, 0, 2 * w_tap + cols * w, rows * template::HEIGHT));
    top
}

/// One line per device: name, row, gate column x and gate contact centre y (nm), how the gate is
/// reached. Tests use it to find a device's gate contact.
pub fn device_table(cell: &Cell) -> String {
    let (p, s) = (&cell.problem, &cell.solution);
    let mut out = String::from("device\trow\tgate_x_nm\tgate_contact_y_nm\tgate_mode\n");
    for (i, d) in p.transistors.iter().enumerate() {
        let y = if d.row == Row::N { template::N_GATE_LICON_Y } else { template::P_GATE_LICON_Y } + 85;
        out += &format!("{}\t{:?}\t{}\t{}\t{:?}\n", d.name, d.row, template::x_of(s.gate_col(p, i)), y, s.gate_mode[i]);
    }
    out
}
