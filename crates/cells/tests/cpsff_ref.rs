//! The template and model on a hand-written CPSFF test schematic (tests/cases/cpsff_ref.cdl).
use std::path::Path;

#[test]
fn cpsff_reference_builds_clean_and_connected() {
    let repo = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let t = rules::RuleTable::sky130a().unwrap();
    let mut spec = cells::CellSpec::cpsff(&repo);
    spec.cdl = repo.join("tests/cases/cpsff_ref.cdl").to_string_lossy().into_owned();
    let cell = cells::build(&t, &spec).unwrap_or_else(|e| panic!("{e}"));
    eprintln!("width {} solve {} ms optimal {} cost {}", cell.width, cell.solution.solve_ms, cell.solution.optimal, cell.solution.clock_cost);
    assert_eq!(cell.clocked_count(), 4);
}
