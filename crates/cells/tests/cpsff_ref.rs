//! The template and model on a hand-written CPSFF test schematic (tests/cases/cpsff_ref.cdl): any
//! feasible answer must draw a rule-clean cell whose shapes connect exactly as the schematic; a width
//! cap below what the devices need must fail naming the constraint groups, not hang.
use std::path::Path;

fn spec() -> (rules::RuleTable, cells::CellSpec) {
    let repo = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let t = rules::RuleTable::sky130a().unwrap();
    let mut spec = cells::CellSpec::cpsff(&repo);
    spec.cdl = repo.join("tests/cases/cpsff_ref.cdl").to_string_lossy().into_owned();
    spec.effort_s = 30.0;
    spec.workdir = repo.join("build/place/test_cpsff_ref");
    (t, spec)
}

/// The test schematic's placement, replayed from tests/cases/cpsff_ref.place while the model is unchanged
/// (searched and rewritten when it changes: 5 s of solver time stopped finding one on 2 cores once rail
/// vias kept track 0 clear).
fn build(t: &rules::RuleTable, spec: &cells::CellSpec) -> Result<cells::Cell, String> {
    let record = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/cpsff_ref.place");
    cells::build_recorded(t, spec, Some(&record))
}

#[test]
fn reference_cpsff_builds_clean_and_connected() {
    let (t, spec) = spec();
    let cell = build(&t, &spec).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(cell.clocked_count(), 4);
    assert_eq!(cell.width % cells::template::SITE, 0);
    // The independent connectivity check sees every device of the schematic.
    let (found, problems) = cells::connect::extract(&cell.layout);
    assert!(problems.is_empty(), "{problems:?}");
    assert_eq!(found.len(), cell.schematic.devices.len());
}

#[test]
fn connectivity_check_catches_a_removed_contact() {
    let (t, spec) = spec();
    let mut cell = build(&t, &spec).unwrap();
    let before = cell.layout.shapes.len();
    // Drop the first mcon: some net loses its connection to its trunk.
    let i = cell.layout.shapes.iter().position(|s| s.layer == geom::Layer::Mcon && s.rect.y0 > 300 && s.rect.y1 < 5000).unwrap();
    cell.layout.shapes.remove(i);
    assert_eq!(cell.layout.shapes.len(), before - 1);
    assert!(!cells::connect::compare(&cell.layout, &cell.schematic).is_empty());
}

#[test]
fn width_cap_too_small_names_the_conflict() {
    let (t, mut spec) = spec();
    spec.max_right = Some(10);
    spec.workdir = spec.workdir.join("cap");
    let e = cells::build(&t, &spec).unwrap_err();
    assert!(e.contains("infeasible") && e.contains("width cap"), "{e}");
}
