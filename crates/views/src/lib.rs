//! Views written from checked layouts: GDS through gds21 (LEF follows with the cells).
//! Nothing reaches a file without passing the rule checker first.

pub mod lef;

use std::collections::BTreeSet;
use std::fmt;
use std::path::Path;

use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use geom::{Layout, Rect};
use rules::{RuleTable, Violation};

/// A layout the rule checker has passed, or a planted-fault structure whose violations are exactly
/// the ones it was planted for.
#[derive(Clone, Debug)]
pub struct Checked(Layout);

#[derive(Debug)]
pub enum ViewError {
    Violations { cell: String, violations: Vec<Violation> },
    PlantedMismatch { cell: String, expected: BTreeSet<String>, found: BTreeSet<String> },
    Io(String),
}

impl fmt::Display for ViewError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ViewError::Violations { cell, violations } => {
                write!(f, "{cell}: {} rule violation(s), nothing written", violations.len())?;
                for v in violations.iter().take(20) {
                    write!(f, "\n  {v}")?;
                }
                Ok(())
            }
            ViewError::PlantedMismatch { cell, expected, found } => {
                write!(f, "{cell}: planted fault should break {expected:?}, checker found {found:?}")
            }
            ViewError::Io(e) => f.write_str(e),
        }
    }
}
impl std::error::Error for ViewError {}

impl Checked {
    pub fn new(t: &RuleTable, layout: Layout) -> Result<Checked, ViewError> {
        let v = rules::check(t, &layout);
        if v.is_empty() {
            Ok(Checked(layout))
        } else {
            Err(ViewError::Violations { cell: layout.name.clone(), violations: v })
        }
    }

    /// A test structure built to break `expected` rules (none for a structure that meets every rule
    /// exactly): accepted only when the checker reports exactly those rule ids.
    pub fn planted(t: &RuleTable, layout: Layout, expected: &[&str]) -> Result<Checked, ViewError> {
        let found: BTreeSet<String> = rules::check(t, &layout).into_iter().map(|v| v.rule).collect();
        let expected: BTreeSet<String> = expected.iter().map(|s| s.to_string()).collect();
        if found == expected {
            Ok(Checked(layout))
        } else {
            Err(ViewError::PlantedMismatch { cell: layout.name.clone(), expected, found })
        }
    }

    pub fn layout(&self) -> &Layout {
        &self.0
    }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)],
        ..Default::default()
    })
}

/// A fixed timestamp, so the same source gives byte-identical GDS.
fn fixed_dates() -> GdsDateTimes {
    let d = GdsDateTime::from(&[100i16, 1, 1, 0, 0, 0]);
    GdsDateTimes { modified: d.clone(), accessed: d }
}

/// Builds the gds21 library: one flat struct per cell; pins as pin-datatype rectangles plus labels.
pub fn gds_library(t: &RuleTable, lib_name: &str, cells: &[Checked]) -> GdsLibrary {
    let mut lib = GdsLibrary::new(lib_name);
    lib.dates = fixed_dates();
    for c in cells {
        let c = c.layout();
        let mut s = GdsStruct::new(c.name.clone());
        s.dates = fixed_dates();
        for sh in &c.shapes {
            s.elems.push(boundary(t.gds(sh.layer), &sh.rect));
        }
        for l in &c.labels {
            let info = &t.layers[&l.layer];
            let text_spec = if l.pin.is_some() { info.pin } else { info.label }.unwrap_or(info.gds);
            if let (Some(r), Some(pin)) = (l.pin, info.pin) {
                s.elems.push(boundary(pin, &r));
            }
            s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: l.text.clone(),
                layer: text_spec.0,
                texttype: text_spec.1,
                xy: GdsPoint::new(l.at.0 as i32, l.at.1 as i32),
                ..Default::default()
            }));
        }
        lib.structs.push(s);
    }
    lib
}

/// Writes text through a temporary file and a rename, so a failed write never leaves a half-written
/// file that looks valid.
pub fn write_text(path: &Path, text: &str) -> Result<(), ViewError> {
    geom::atomic::write_file_atomic(path, text).map_err(ViewError::Io)
}

/// Writes the cells to `path` through a temporary file and a rename, so a failed write never leaves a
/// half-written GDS that looks valid.
pub fn write_gds(t: &RuleTable, path: &Path, lib_name: &str, cells: &[Checked]) -> Result<(), ViewError> {
    let lib = gds_library(t, lib_name, cells);
    geom::atomic::write_atomic(path, |tmp| lib.save(tmp).map_err(|e| format!("{}: {e:?}", path.display()))).map_err(ViewError::Io)
}

/// Reads every struct of a flat GDS back into layouts (rectangles on the table's layers; labels on
/// label/pin datatypes). Shapes on layers the table does not know are reported, not dropped silently.
pub fn read_gds(t: &RuleTable, path: &Path) -> Result<Vec<Layout>, ViewError> {
    let lib = GdsLibrary::open(path).map_err(|e| ViewError::Io(format!("{}: cannot read GDS: {e:?}", path.display())))?;
    let by_gds = |spec: (i16, i16)| t.layers.iter().find(|(_, i)| i.gds == spec).map(|(l, _)| *l);
    let by_text = |spec: (i16, i16)| t.layers.iter().find(|(_, i)| i.label == Some(spec) || i.pin == Some(spec)).map(|(l, _)| *l);
    let mut out = Vec::new();
    for s in &lib.structs {
        let mut lay = Layout::new(s.name.clone());
        for e in &s.elems {
            match e {
                GdsElement::GdsBoundary(b) => {
                    if let Some(layer) = by_gds((b.layer, b.datatype)) {
                        let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                        let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                        let r = Rect::new(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap());
                        let rectangular = b.xy.len() == 5 && b.xy.iter().all(|p| (p.x as i64 == r.x0 || p.x as i64 == r.x1) && (p.y as i64 == r.y0 || p.y as i64 == r.y1));
                        if !rectangular {
                            return Err(ViewError::Io(format!("{}: {}: non-rectangular boundary on {layer}", path.display(), s.name)));
                        }
                        lay.add(layer, r);
                    } else if by_text((b.layer, b.datatype)).is_none() {
                        return Err(ViewError::Io(format!("{}: {}: layer {}/{} is not in the rule table", path.display(), s.name, b.layer, b.datatype)));
                    }
                }
                GdsElement::GdsTextElem(x) => {
                    if let Some(layer) = by_text((x.layer, x.texttype)) {
                        lay.label(layer, x.string.clone(), (x.xy.x as i64, x.xy.y as i64));
                    }
                }
                _ => return Err(ViewError::Io(format!("{}: {}: only flat rectangles are read", path.display(), s.name))),
            }
        }
        out.push(lay);
    }
    Ok(out)
}
