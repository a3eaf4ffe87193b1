//! When a searched placement becomes a record (crates/place PendingRecord): only after its cell passed the
//! rule check. Its own test binary: records.rs sets ORSLICE_RECORD=strict for its process, which forbids searches.
mod common;
use common::damaged;

/// A searched placement is written to its record only when the cell drawn from it passes the rule check: a
/// refused answer leaves the record file as it was (a record must never hold a layout the checker refused),
/// and an accepted one rewrites it.
#[test]
fn a_refused_search_leaves_its_record_alone() {
    // Stale (another model hash): the build searches.
    let (spec, path) = damaged("refused_search", |text| text.replacen("\nmodel ", "\nmodel 0", 1));
    let before = std::fs::read_to_string(&path).unwrap();
    // The kit's table with li.6 (li1 minimum area) at 10 um2: every drawn gate contact breaks it.
    let sky = rules::RuleTable::sky130a().unwrap().path;
    let text = std::fs::read_to_string(&sky).unwrap().replacen("nm2 = 56100", "nm2 = 10000000", 1);
    let strict = rules::RuleTable::parse(&sky, &text).unwrap();
    let e = cells::build_recorded(&strict, &spec, Some(&path)).err().expect("li.6 at 10 um2 must refuse the cell");
    assert!(e.contains("li.6"), "{e}");
    assert_eq!(std::fs::read_to_string(&path).unwrap(), before, "the refused search rewrote {}", path.display());
    // The kit's own table accepts the same search: now the record is rewritten, and the next build replays it.
    let t = rules::RuleTable::sky130a().unwrap();
    let searched = cells::build_recorded(&t, &spec, Some(&path)).unwrap();
    assert!(matches!(searched.solution.record, place::RecordUse::Searched(_)));
    assert_ne!(std::fs::read_to_string(&path).unwrap(), before);
    let replayed = cells::build_recorded(&t, &spec, Some(&path)).unwrap();
    assert_eq!(replayed.solution.record, place::RecordUse::Replayed);
}
