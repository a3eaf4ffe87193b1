//! The placement objective (crates/place, README): "minimises clock-net wire capacitance (met1/met2 area x tech
//! area cap) and clocked gate poly first, then cell width". A placement of the same model that the objective did
//! not prefer must then be no better on either figure than the solved one (a library record proven optimal),
//! measured on the drawn shapes of the clock nets (`connect::net_shapes_on`: conductors joined through the cuts,
//! named by their labels), not on the model's own expression.
//!
//! The claim does not hold today (README, "The objective against the drawn clock nets"): the tests here measure and
//! write every placement's figures to build/place/test_objective/<cell>.objective, one `SOLVED`, `ALT` and (where an
//! alternative beats the solved one) `BETTER` line each, and assert that the measurement itself works (alternatives
//! drawn, one strictly worse, a worse placement passed as solved reported worse). tests/run_cargo.py reads the files
//! into the list of unmet figures (row brief.place.objective): the claim is met when no file holds a BETTER line.
use std::path::Path;
use std::sync::OnceLock;

use geom::Layer;
use place::{Decision, GateMode, PlaceError, Row, Variant};

/// Deterministic time (CP-SAT effort units, not seconds) of a search with the devices kept where the solved answer
/// put them: only the routing is left, proven optimal well within it (under 1 s of CPU each here).
const ROUTING_EFFORT: f64 = 0.5;
/// Of the search with no objective: it stops at its first answer (cdff_sh found none within 0.5).
const FEASIBLE_EFFORT: f64 = 2.0;

fn repo() -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A placement's clock-net figures from its drawn shapes (the spec's clock nets and the nets it weighs like them):
/// areas in nm2; capacitances as area x the tech's area cap (template.rs: aF/um2 x 100), 1e8 units to the aF.
#[derive(Clone, Debug)]
struct Measured {
    name: String,
    met1_nm2: i64,
    met2_nm2: i64,
    poly_nm2: i64,
    width_nm: i64,
}

impl Measured {
    fn of(name: &str, cell: &cells::Cell) -> Measured {
        let nets: Vec<&String> = cell.spec.clock_nets.iter().chain(&cell.spec.critical_nets).collect();
        let shapes = cells::connect::net_shapes_on(&cell.layout, &[Layer::Poly, Layer::Met1, Layer::Met2]);
        let area = |layer: Layer| -> i64 {
            shapes.iter().filter(|(n, _)| nets.contains(n)).flat_map(|(_, v)| v).filter(|(l, _)| *l == layer).map(|(_, r)| r.area()).sum()
        };
        Measured { name: name.into(), met1_nm2: area(Layer::Met1), met2_nm2: area(Layer::Met2), poly_nm2: area(Layer::Poly), width_nm: cell.width }
    }
    /// Clock-net wire capacitance.
    fn wire(&self) -> i64 {
        self.met1_nm2 * cells::template::MET1_AREACAP + self.met2_nm2 * cells::template::MET2_AREACAP
    }
    /// Clocked gate poly capacitance (the gates over diffusion are the same in every placement; the rest differs).
    fn gate(&self) -> i64 {
        self.poly_nm2 * cells::template::POLY_AREACAP
    }
    fn line(&self) -> String {
        format!(
            "{}: met1 {} nm2 + met2 {} nm2 -> wire {:.2} aF; clocked poly {} nm2 -> {:.2} aF; sum {:.2} aF; width {} nm",
            self.name, self.met1_nm2, self.met2_nm2, af(self.wire()), self.poly_nm2, af(self.gate()), af(self.wire() + self.gate()), self.width_nm
        )
    }
}

fn af(c: i64) -> f64 {
    c as f64 / 1e8
}

/// Every figure on which an alternative beats the solved placement (empty: the claim holds).
fn better_than_solved(solved: &Measured, alternatives: &[Measured]) -> Vec<String> {
    let mut out = Vec::new();
    for a in alternatives {
        for (what, s, o) in [("clock-net wire", solved.wire(), a.wire()), ("clocked gate poly", solved.gate(), a.gate())] {
            if o < s {
                out.push(format!("{} beats {} on {what}: {:.2} < {:.2} aF", a.name, solved.name, af(o), af(s)));
            }
        }
    }
    out
}

/// The answer of a variant of the cell's model, drawn and checked as `build` checks a cell (connectivity against
/// the schematic, met2 keep-in, rule check); None when the model cannot take the variant's forced decisions.
fn variant(t: &rules::RuleTable, spec: &cells::CellSpec, name: &str, v: &Variant) -> Option<Measured> {
    let (sch, problem) = cells::model(t, spec).unwrap();
    match place::solve_variant(&problem, v) {
        Ok(answer) => {
            let cell = cells::build_solved(t, spec, sch, problem, answer).unwrap_or_else(|e| panic!("{name}: {e}"));
            Some(Measured::of(&format!("{} ({name})", spec.name), &cell))
        }
        Err(PlaceError::Infeasible(groups)) => {
            println!("{}: no placement with {name} (conflict: {})", spec.name, groups.join(", "));
            None
        }
        Err(e) => panic!("{}, {name}: {e}", spec.name),
    }
}

/// The library cell from its record (current and proven optimal), and placements of its model the objective did
/// not prefer: the first feasible answer with no objective; and for every clocked pMOS that may take the poly of an
/// nMOS of its gate net (the decision the objective's poly term prices), every device kept where the solved answer
/// put it, that sharing decision the other way round, the routing minimised.
fn measured(name: &str) -> (Measured, Vec<Measured>) {
    let t = rules::RuleTable::sky130a().unwrap();
    let mut spec = cells::CellSpec::named(&repo(), name).unwrap();
    let record = cells::library_record(&spec).unwrap();
    spec.workdir = repo().join("build/place/test_objective").join(name);
    let text = std::fs::read_to_string(&record).unwrap();
    assert!(text.lines().any(|l| l == "optimal true"), "{}: not proven optimal, so no test of the objective", record.display());
    let cell = cells::build_recorded(&t, &spec, Some(&record)).unwrap();
    assert_eq!(cell.solution.record, place::RecordUse::Replayed, "{name}: the record is not current");
    let (p, s) = (&cell.problem, &cell.solution);
    let mut variants = vec![("no objective".to_string(), Variant { minimise: false, keep: vec![], avoid: vec![], effort: FEASIBLE_EFFORT })];
    for (i, d) in p.transistors.iter().enumerate() {
        let partner = p.transistors.iter().any(|o| o.row == Row::N && o.gate == d.gate && o.span == d.span && o.l == d.l);
        if d.row != Row::P || !d.clocked || !partner {
            continue;
        }
        let shared = s.gate_mode[i] == GateMode::Shared;
        let mut keep: Vec<Decision> = (0..p.transistors.len()).flat_map(|t| [Decision::Left(t, s.left[t]), Decision::Flip(t, s.flip[t])]).collect();
        let mut avoid = vec![];
        if shared { &mut avoid } else { &mut keep }.push(Decision::GateMode(i, GateMode::Shared));
        let what = format!("{} {}shared, devices kept", d.name, if shared { "not " } else { "" });
        variants.push((what, Variant { minimise: true, keep, avoid, effort: ROUTING_EFFORT }));
    }
    let alternatives = variants.iter().filter_map(|(what, v)| variant(&t, &spec, what, v)).collect();
    (Measured::of(&format!("{name} (solved)"), &cell), alternatives)
}

/// pulsegen's figures, shared by the claim test and the must-fail case (one set of searches).
fn pulsegen() -> &'static (Measured, Vec<Measured>) {
    static M: OnceLock<(Measured, Vec<Measured>)> = OnceLock::new();
    M.get_or_init(|| measured("orslice_pulsegen"))
}

/// Writes the figures of CELL's solved placement and its alternatives (and the BETTER lines of the claim) for
/// tests/run_cargo.py; asserts the comparison can fail: some alternative is strictly worse on the objective's terms.
fn write_figures(cell: &str, solved: &Measured, alternatives: &[Measured]) {
    assert!(alternatives.iter().any(|a| a.wire() + a.gate() > solved.wire() + solved.gate()), "{}: no alternative is worse", solved.name);
    let mut text = format!("SOLVED {}\n", solved.line());
    text += &alternatives.iter().map(|a| format!("ALT {}\n", a.line())).collect::<String>();
    text += &better_than_solved(solved, alternatives).iter().map(|b| format!("BETTER {b}\n")).collect::<String>();
    let dir = repo().join("build/place/test_objective");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{cell}.objective"));
    let tmp = path.with_extension("objective.tmp");
    std::fs::write(&tmp, text).unwrap();
    std::fs::rename(&tmp, &path).unwrap();
}

#[test]
fn pulsegen_placements_measured_on_the_clock_nets() {
    let (solved, alternatives) = pulsegen();
    write_figures("orslice_pulsegen", solved, alternatives);
}

#[test]
fn cdff_sh_placements_measured_on_the_clock_nets() {
    let (solved, alternatives) = measured("orslice_cdff_sh");
    write_figures("orslice_cdff_sh", &solved, &alternatives);
}

/// The comparison itself: pulsegen's no-objective answer passed as "solved" must be reported worse than the record.
#[test]
fn a_worse_placement_passed_as_solved_is_reported() {
    let (recorded, alternatives) = pulsegen();
    let worse = alternatives.iter().find(|a| a.name.ends_with("(no objective)")).expect("a no-objective answer");
    let better = better_than_solved(worse, std::slice::from_ref(recorded));
    assert!(better.iter().any(|b| b.contains("clock-net wire")), "not reported worse:\n{}\n{}", worse.line(), recorded.line());
}
