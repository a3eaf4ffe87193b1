//! Parameterised devices drawn from the rule table: fingered MOSFETs, taps, guard rings and via stacks.
//! Every dimension is derived from a rule value looked up by its periodic-table id, so a change in
//! rules/sky130A.toml moves the geometry with it.

mod mos;
pub mod sweep;
mod tap;

pub use mos::{cut_row, Mos, MosKind, MosParams, GateSide};
pub use tap::{guard_ring, tap, via_stack, TapKind, ViaStack};

use std::fmt;

use geom::Rect;

/// A parameter the rules forbid, refused before any geometry is drawn.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParamError {
    pub rule: String,
    pub msg: String,
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.rule, self.msg)
    }
}
impl std::error::Error for ParamError {}

/// Grows `r` symmetrically (on the 5 nm grid) until both sides reach `min`.
pub(crate) fn at_least(r: Rect, min: i64) -> Rect {
    let gx = grid(((min - r.width()).max(0) + 1) / 2);
    let gy = grid(((min - r.height()).max(0) + 1) / 2);
    r.grow_xy(gx, gy)
}

/// Widens `r` in x (on the grid, symmetrically) until its area reaches `area` and its sides `min_w`.
pub(crate) fn area_at_least(r: Rect, area: i64, min_w: i64) -> Rect {
    let r = at_least(r, min_w);
    let need_w = (area + r.height() - 1) / r.height();
    let extra = grid(((need_w - r.width()).max(0) + 1) / 2);
    r.grow_xy(extra, 0)
}

/// Rounds up to the 5 nm manufacturing grid.
pub(crate) fn grid(v: i64) -> i64 {
    (v + 4).div_euclid(5) * 5
}

#[cfg(test)]
mod tests {
    use super::*;
    use rules::RuleTable;

    fn table() -> RuleTable {
        RuleTable::sky130a().unwrap()
    }

    #[test]
    fn sweep_cells_pass_the_checker() {
        let t = table();
        let mut bad = Vec::new();
        for p in sweep::sweep_params() {
            let lay = sweep::device_cell(&t, p).unwrap();
            for v in rules::check(&t, &lay) {
                bad.push(format!("{}: {v}", lay.name));
            }
        }
        for lay in sweep::support_cells(&t) {
            for v in rules::check(&t, &lay) {
                bad.push(format!("{}: {v}", lay.name));
            }
        }
        assert!(bad.is_empty(), "{} violations:\n{}", bad.len(), bad.iter().take(40).cloned().collect::<Vec<_>>().join("\n"));
    }

    #[test]
    fn bad_parameters_are_refused_with_the_rule() {
        let t = table();
        let p = MosParams { kind: MosKind::Nfet, w: 300, l: 150, fingers: 1, gate: GateSide::Top };
        assert_eq!(Mos::new(&t, p).unwrap_err().rule, "difftap.2");
        let p = MosParams { w: 420, l: 100, ..p };
        assert_eq!(Mos::new(&t, p).unwrap_err().rule, "poly.1a");
        let p = MosParams { kind: MosKind::PfetLvt, l: 150, ..p };
        assert_eq!(Mos::new(&t, p).unwrap_err().rule, "poly.1b");
    }

    #[test]
    fn fingers_share_diffusion() {
        let t = table();
        let one = Mos::new(&t, MosParams { kind: MosKind::Nfet, w: 420, l: 150, fingers: 1, gate: GateSide::Top }).unwrap();
        let two = Mos::new(&t, MosParams { fingers: 2, ..one.params }).unwrap();
        assert_eq!(two.layout.rects(geom::Layer::Diff).count(), 1);
        // A second finger adds one gate pitch: L + contact + two contact-to-gate spaces.
        assert_eq!(two.diff.width() - one.diff.width(), 150 + t.nm("licon.1") + 2 * t.nm("licon.11"));
    }
}
