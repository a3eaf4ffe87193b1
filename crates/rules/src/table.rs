//! The rule table: rules/sky130A.toml parsed into typed rules. Every error names the file, the line and
//! the key; nothing is defaulted.

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use geom::Layer;
use serde::Deserialize;
use toml::Spanned;

/// The kit the table is transcribed from, and the only one orslice supports: every `source` names a line of
/// its Magic tech file (`<KIT>.tech:<line>`), and the kit's table is rules/<KIT>.toml.
pub const KIT: &str = "sky130A";

/// A layer a rule can name: a drawn kit layer or one derived from drawn layers by the checker.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum RuleLayer {
    Drawn(Layer),
    Derived(Derived),
}

#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Derived {
    Gate,
    NGate,
    PGate,
    NDiff,
    PDiff,
    NTap,
    PTap,
    DiffLicon,
    TapLicon,
    PolyLicon,
    FieldPoly,
    /// Gates under lvtn / pFET gates under hvtp: the devices those implants select.
    LvtGate,
    HvtPGate,
    LvtPGate,
}

impl Derived {
    const ALL: [(Derived, &'static str); 14] = [
        (Derived::Gate, "gate"),
        (Derived::NGate, "ngate"),
        (Derived::PGate, "pgate"),
        (Derived::NDiff, "ndiff"),
        (Derived::PDiff, "pdiff"),
        (Derived::NTap, "ntap"),
        (Derived::PTap, "ptap"),
        (Derived::DiffLicon, "diff_licon"),
        (Derived::TapLicon, "tap_licon"),
        (Derived::PolyLicon, "poly_licon"),
        (Derived::FieldPoly, "field_poly"),
        (Derived::LvtGate, "lvt_gate"),
        (Derived::HvtPGate, "hvt_pgate"),
        (Derived::LvtPGate, "lvt_pgate"),
    ];
    pub fn name(self) -> &'static str {
        Derived::ALL.iter().find(|(d, _)| *d == self).unwrap().1
    }
}

impl RuleLayer {
    pub fn parse(name: &str) -> Option<RuleLayer> {
        Layer::from_name(name)
            .map(RuleLayer::Drawn)
            .or_else(|| Derived::ALL.iter().find(|(_, n)| *n == name).map(|(d, _)| RuleLayer::Derived(*d)))
    }
}

impl fmt::Display for RuleLayer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RuleLayer::Drawn(l) => f.write_str(l.name()),
            RuleLayer::Derived(d) => f.write_str(d.name()),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Check {
    Width { nm: i64 },
    /// Gate extent along its poly (the transistor W), as Magic's diff/tap.2 edge rule measures it.
    TransistorWidth { nm: i64 },
    Spacing { other: Option<RuleLayer>, nm: i64, touching_illegal: bool },
    Enclosure { inner: RuleLayer, nm: i64, one_direction_nm: Option<i64> },
    Extension { past: RuleLayer, nm: i64 },
    CutSize { nm: i64 },
    Area { nm2: i64 },
    Contains { inner: RuleLayer },
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Rule {
    pub id: String,
    pub layer: RuleLayer,
    pub check: Check,
    pub source: String,
    pub note: Option<String>,
    /// Line of the rule in the table file, for messages.
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LayerInfo {
    pub gds: (i16, i16),
    pub label: Option<(i16, i16)>,
    pub pin: Option<(i16, i16)>,
}

#[derive(Clone, Debug)]
pub struct RuleTable {
    pub path: PathBuf,
    /// Manufacturing grid: every coordinate must be a multiple of it.
    pub grid_nm: i64,
    pub layers: BTreeMap<Layer, LayerInfo>,
    pub rules: Vec<Rule>,
}

/// A rule-table error: file, line, key and what is wrong, on one line.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct TableError {
    pub file: PathBuf,
    pub line: usize,
    pub key: String,
    pub msg: String,
}

impl fmt::Display for TableError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}:{}: {}: {}", self.file.display(), self.line, self.key, self.msg)
    }
}
impl std::error::Error for TableError {}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTable {
    grid: Spanned<RawGrid>,
    layer: BTreeMap<String, Spanned<RawLayer>>,
    rule: Vec<Spanned<RawRule>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawGrid {
    nm: Spanned<i64>,
    source: Spanned<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawLayer {
    gds: Spanned<Vec<i64>>,
    label: Option<Spanned<Vec<i64>>>,
    pin: Option<Spanned<Vec<i64>>>,
    source: Spanned<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRule {
    id: Spanned<String>,
    kind: Spanned<String>,
    layer: Spanned<String>,
    source: Spanned<String>,
    note: Option<String>,
    nm: Option<Spanned<i64>>,
    nm2: Option<Spanned<i64>>,
    other: Option<Spanned<String>>,
    inner: Option<Spanned<String>>,
    past: Option<Spanned<String>>,
    one_direction_nm: Option<Spanned<i64>>,
    touching_illegal: Option<bool>,
}

impl RuleTable {
    pub fn load(path: impl AsRef<Path>) -> Result<RuleTable, TableError> {
        let path = path.as_ref();
        let text = std::fs::read_to_string(path).map_err(|e| TableError {
            file: path.into(),
            line: 0,
            key: "-".into(),
            msg: format!("cannot read: {e}"),
        })?;
        RuleTable::parse(path, &text)
    }

    /// The kit table shipped in the repository (rules/sky130A.toml).
    pub fn sky130a() -> Result<RuleTable, TableError> {
        RuleTable::load(Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("../../rules/{KIT}.toml")))
    }

    pub fn parse(path: &Path, text: &str) -> Result<RuleTable, TableError> {
        let line_of = |off: usize| text[..off.min(text.len())].matches('\n').count() + 1;
        let err = |span: std::ops::Range<usize>, key: &str, msg: String| TableError {
            file: path.into(),
            line: line_of(span.start),
            key: key.into(),
            msg,
        };
        let raw: RawTable = toml::from_str(text).map_err(|e| {
            let line = e.span().map(|s| line_of(s.start)).unwrap_or(0);
            // toml names the missing or unexpected key in its message; keep its first line only.
            let msg = e.message().lines().next().unwrap_or("").to_string();
            // The key is named in the message (missing/unknown field) or is the key on the failing line.
            let on_line = text.lines().nth(line.saturating_sub(1)).and_then(|l| l.split_once('=')).map(|(k, _)| k.trim().to_string());
            let key = msg.split('`').nth(1).map(str::to_string).or(on_line).unwrap_or_else(|| "-".into());
            TableError { file: path.into(), line, key, msg }
        })?;

        // Every `source` is a line of the kit's tech file: a table transcribed from another kit is refused at
        // the first source naming it, before any of its values is used.
        let source = |s: &Spanned<String>| -> Result<(), TableError> {
            let (kit, line) = s.get_ref().split_once(".tech:").unwrap_or(("", ""));
            if kit != KIT {
                let named = if kit.is_empty() { String::new() } else { format!("names the kit {kit}; ") };
                return Err(err(s.span(), "source", format!("\"{}\" {named}expected \"{KIT}.tech:<line>\" (orslice supports only {KIT})", s.get_ref())));
            }
            match line.parse::<u32>() {
                Ok(n) if n > 0 => Ok(()),
                _ => Err(err(s.span(), "source", format!("\"{}\": expected \"{KIT}.tech:<line>\" with a line number", s.get_ref()))),
            }
        };
        source(&raw.grid.get_ref().source)?;
        for l in raw.layer.values() {
            source(&l.get_ref().source)?;
        }
        for r in &raw.rule {
            source(&r.get_ref().source)?;
        }

        let g = &raw.grid.get_ref().nm;
        if *g.get_ref() <= 0 {
            return Err(err(g.span(), "nm", format!("grid must be positive, got {}", g.get_ref())));
        }
        let grid_nm = *g.get_ref();
        let mut layers = BTreeMap::new();
        for (name, l) in &raw.layer {
            let layer = Layer::from_name(name).ok_or_else(|| err(l.span(), name, "unknown layer".into()))?;
            let l = l.get_ref();
            let pair = |v: &Spanned<Vec<i64>>, key: &str| -> Result<(i16, i16), TableError> {
                match v.get_ref().as_slice() {
                    [a, b] if (0..=255).contains(a) && (0..=255).contains(b) => Ok((*a as i16, *b as i16)),
                    _ => Err(err(v.span(), key, "expected [layer, datatype], each 0..255".into())),
                }
            };
            let info = LayerInfo {
                gds: pair(&l.gds, "gds")?,
                label: l.label.as_ref().map(|v| pair(v, "label")).transpose()?,
                pin: l.pin.as_ref().map(|v| pair(v, "pin")).transpose()?,
            };
            layers.insert(layer, info);
        }

        let mut rules = Vec::new();
        for r in &raw.rule {
            let span = r.span();
            let r = r.get_ref();
            let layer_of = |s: &Spanned<String>, key: &str| {
                RuleLayer::parse(s.get_ref()).ok_or_else(|| err(s.span(), key, format!("unknown layer `{}`", s.get_ref())))
            };
            let need = |v: &Option<Spanned<i64>>, key: &str| -> Result<i64, TableError> {
                let v = v.as_ref().ok_or_else(|| err(span.clone(), key, format!("missing key for rule {}", r.id.get_ref())))?;
                if *v.get_ref() < 0 {
                    return Err(err(v.span(), key, format!("negative value {}", v.get_ref())));
                }
                Ok(*v.get_ref())
            };
            let need_layer = |v: &Option<Spanned<String>>, key: &str| -> Result<RuleLayer, TableError> {
                let v = v.as_ref().ok_or_else(|| err(span.clone(), key, format!("missing key for rule {}", r.id.get_ref())))?;
                layer_of(v, key)
            };
            let layer = layer_of(&r.layer, "layer")?;
            let check = match r.kind.get_ref().as_str() {
                "width" => Check::Width { nm: need(&r.nm, "nm")? },
                "transistor_width" => Check::TransistorWidth { nm: need(&r.nm, "nm")? },
                "spacing" => Check::Spacing {
                    other: r.other.as_ref().map(|o| layer_of(o, "other")).transpose()?,
                    nm: need(&r.nm, "nm")?,
                    touching_illegal: r.touching_illegal.unwrap_or(false),
                },
                "enclosure" => Check::Enclosure {
                    inner: need_layer(&r.inner, "inner")?,
                    nm: need(&r.nm, "nm")?,
                    one_direction_nm: r.one_direction_nm.as_ref().map(|_| need(&r.one_direction_nm, "one_direction_nm")).transpose()?,
                },
                "extension" => Check::Extension { past: need_layer(&r.past, "past")?, nm: need(&r.nm, "nm")? },
                "cut_size" => Check::CutSize { nm: need(&r.nm, "nm")? },
                "area" => Check::Area { nm2: need(&r.nm2, "nm2")? },
                "contains" => Check::Contains { inner: need_layer(&r.inner, "inner")? },
                k => return Err(err(r.kind.span(), "kind", format!("unknown rule kind `{k}`"))),
            };
            if rules.iter().any(|x: &Rule| &x.id == r.id.get_ref()) {
                return Err(err(r.id.span(), "id", format!("duplicate rule id {}", r.id.get_ref())));
            }
            rules.push(Rule {
                id: r.id.get_ref().clone(),
                layer,
                check,
                source: r.source.get_ref().clone(),
                note: r.note.clone(),
                line: line_of(span.start),
            });
        }
        for rule in &rules {
            if let RuleLayer::Drawn(l) = rule.layer {
                if !layers.contains_key(&l) {
                    return Err(TableError { file: path.into(), line: rule.line, key: "layer".into(), msg: format!("layer {l} has no [layer.{l}] entry") });
                }
            }
        }
        Ok(RuleTable { path: path.into(), grid_nm, layers, rules })
    }

    pub fn rule(&self, id: &str) -> Option<&Rule> {
        self.rules.iter().find(|r| r.id == id)
    }

    /// The value (nm) of a length rule, by id. Panics on a missing id: a PCell asking for a rule the
    /// table lacks is a programming error, caught by the PCell tests.
    pub fn nm(&self, id: &str) -> i64 {
        match self.rule(id).unwrap_or_else(|| panic!("rule {id} not in {}", self.path.display())).check {
            Check::Width { nm } | Check::TransistorWidth { nm } | Check::Spacing { nm, .. } | Check::Enclosure { nm, .. } | Check::Extension { nm, .. } | Check::CutSize { nm } => nm,
            Check::Area { nm2 } => nm2,
            Check::Contains { .. } => panic!("rule {id} has no value"),
        }
    }

    /// The one-direction enclosure of an enclosure rule, or its all-sides value when it has none.
    pub fn one_direction_nm(&self, id: &str) -> i64 {
        match self.rule(id).map(|r| &r.check) {
            Some(Check::Enclosure { nm, one_direction_nm, .. }) => one_direction_nm.unwrap_or(*nm),
            _ => panic!("rule {id} is not an enclosure in {}", self.path.display()),
        }
    }

    pub fn gds(&self, layer: Layer) -> (i16, i16) {
        self.layers[&layer].gds
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[grid]
nm = 5
source = "sky130A.tech:699"
[layer.li1]
gds = [67, 20]
label = [67, 5]
pin = [67, 16]
source = "sky130A.tech:1"

[[rule]]
id = "li.1"
kind = "width"
layer = "li1"
nm = 170
source = "sky130A.tech:4432"
"#;

    fn parse(t: &str) -> Result<RuleTable, TableError> {
        RuleTable::parse(Path::new("t.toml"), t)
    }

    #[test]
    fn parses_a_good_table() {
        let t = parse(GOOD).unwrap();
        assert_eq!(t.nm("li.1"), 170);
        assert_eq!(t.gds(Layer::Li1), (67, 20));
    }

    #[test]
    fn missing_key_names_line_and_key() {
        let e = parse(&GOOD.replace("nm = 170\n", "")).unwrap_err();
        assert_eq!((e.line, e.key.as_str()), (11, "nm"), "{e}");
    }

    #[test]
    fn negative_value_names_line() {
        let e = parse(&GOOD.replace("nm = 170", "nm = -170")).unwrap_err();
        assert_eq!((e.line, e.key.as_str()), (15, "nm"), "{e}");
    }

    #[test]
    fn non_numeric_value_names_line() {
        let e = parse(&GOOD.replace("nm = 170", "nm = \"0.17\"")).unwrap_err();
        assert_eq!((e.line, e.key.as_str()), (15, "nm"), "{e}");
        assert!(e.to_string().starts_with("t.toml:15: nm:"), "{e}");
    }

    #[test]
    fn unknown_layer_names_line() {
        let e = parse(&GOOD.replace("layer = \"li1\"", "layer = \"li2\"")).unwrap_err();
        assert_eq!((e.line, e.key.as_str()), (14, "layer"), "{e}");
        assert!(e.msg.contains("li2"));
    }

    #[test]
    fn another_kit_names_line_and_kit() {
        // The grid's source (line 4) is the first one read; a layer's or a rule's is refused the same way.
        for (from, line) in [("sky130A.tech:699", 4), ("sky130A.tech:1\"", 9), ("sky130A.tech:4432", 16)] {
            let e = parse(&GOOD.replacen(from, &from.replace("sky130A", "nokit"), 1)).unwrap_err();
            assert_eq!((e.line, e.key.as_str()), (line, "source"), "{e}");
            assert!(e.to_string().starts_with(&format!("t.toml:{line}: source: \"nokit.tech:")), "{e}");
            assert!(e.msg.contains("names the kit nokit"), "{e}");
        }
        let e = parse(&GOOD.replace("sky130A.tech:4432", "sky130A.tech:")).unwrap_err();
        assert_eq!((e.line, e.key.as_str()), (16, "source"), "{e}");
    }

    #[test]
    fn kit_table_loads() {
        let t = RuleTable::sky130a().unwrap_or_else(|e| panic!("{e}"));
        assert!(t.rules.len() > 40);
        for r in &t.rules {
            assert!(r.source.strip_prefix(&format!("{KIT}.tech:")).is_some_and(|n| n.parse::<u32>().is_ok()), "{}: bad source {}", r.id, r.source);
        }
    }
}
