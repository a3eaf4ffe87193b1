//! Substrate and well taps, guard rings, and li1 -> met1 -> met2 via stacks.

use geom::{Layer, Layout, Rect};
use rules::RuleTable;

use crate::mos::cut_row;
use crate::{area_at_least, at_least, grid};

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// p+ tap in the substrate (to VGND).
    Substrate,
    /// n+ tap in an nwell (to VPWR).
    Well,
}

/// Draws contacts along the long axis of `tap_rect` with the tap's one-directional enclosure along
/// that axis (licon.7), li1 over them, and the implant (and nwell for a well tap). Returns the li1 strip.
fn contacted_tap(t: &RuleTable, lay: &mut Layout, kind: TapKind, r: Rect) -> Rect {
    let licon = t.nm("licon.1");
    let sp = t.nm("licon.2");
    let along = t.one_direction_nm("licon.7");
    let li_1d = t.one_direction_nm("li.5");
    lay.add(Layer::Tap, r);
    let horizontal = r.width() >= r.height();
    let (lo, hi) = if horizontal { (r.x0, r.x1) } else { (r.y0, r.y1) };
    let cuts = cut_row(lo + along, hi - along, licon, sp);
    let mid = if horizontal { (r.y0 + r.y1) / 2 } else { (r.x0 + r.x1) / 2 };
    let (c0, c1) = (mid - licon / 2, mid + licon / 2);
    for &u in &cuts {
        lay.add(Layer::Licon1, if horizontal { Rect::new(u, c0, u + licon, c1) } else { Rect::new(c0, u, c1, u + licon) });
    }
    let (u0, u1) = (cuts[0] - li_1d, cuts[cuts.len() - 1] + licon + li_1d);
    let li = if horizontal { Rect::new(u0, c0, u1, c1) } else { Rect::new(c0, u0, c1, u1) };
    lay.add(Layer::Li1, li);
    let (sdm, rule) = match kind {
        TapKind::Substrate => (Layer::Psdm, "psd.5b"),
        TapKind::Well => (Layer::Nsdm, "nsd.5b"),
    };
    lay.add(sdm, r.grow(t.nm(rule)));
    li
}

/// Smallest tap rectangle holding `cuts` contacts in a row: one-directional enclosure along the row,
/// the rule minimum across it, and at least the tap minimum area.
fn tap_size(t: &RuleTable, cuts: i64) -> (i64, i64) {
    let licon = t.nm("licon.1");
    let long = cuts * licon + (cuts - 1) * t.nm("licon.2") + 2 * t.one_direction_nm("licon.7");
    let area = t.nm("psd.10b").max(t.nm("nsd.10b"));
    // Even multiple of the grid, so the centred contact row stays on the grid.
    let short = 2 * grid(((licon + 2 * t.nm("licon.7")).max((area + long - 1) / long) + 1) / 2);
    (long, short)
}

/// A tap of `cuts` contacts, lower-left corner at the origin, horizontal. For a well tap the nwell
/// around it is drawn too (difftap.10, nwell.1).
pub fn tap(t: &RuleTable, kind: TapKind, cuts: i64) -> Layout {
    let (long, short) = tap_size(t, cuts.max(1));
    let mut lay = Layout::new(match kind {
        TapKind::Substrate => format!("ptap_{cuts}"),
        TapKind::Well => format!("ntap_{cuts}"),
    });
    let r = Rect::new(0, 0, long, short);
    contacted_tap(t, &mut lay, kind, r);
    if kind == TapKind::Well {
        lay.add(Layer::Nwell, at_least(r.grow(t.nm("difftap.10")), t.nm("nwell.1")));
    }
    lay
}

/// A guard ring of tap around `inner` (the keep-in area), ring width from the tap rules, contacts all
/// round, li1 on top. A well ring (n+) carries an nwell over ring and interior.
pub fn guard_ring(t: &RuleTable, kind: TapKind, inner: Rect) -> Layout {
    let (_, width) = tap_size(t, 1);
    let mut lay = Layout::new(match kind {
        TapKind::Substrate => "pring",
        TapKind::Well => "nring",
    });
    let o = inner.grow(width);
    // Bottom and top run the full width; the sides fill in between, so the four tap bars merge.
    let sides = [
        Rect::new(o.x0, o.y0, o.x1, inner.y0),
        Rect::new(o.x0, inner.y1, o.x1, o.y1),
        Rect::new(o.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, o.x1, inner.y1),
    ];
    for (i, s) in sides.iter().enumerate() {
        if i < 2 {
            contacted_tap(t, &mut lay, kind, *s);
        } else {
            // Side bars: contacts only away from the corners, where the top and bottom bars have theirs.
            let along = t.one_direction_nm("licon.7");
            let inner_part = Rect::new(s.x0, s.y0 + along, s.x1, s.y1 - along);
            if inner_part.height() >= t.nm("licon.1") {
                contacted_tap(t, &mut lay, kind, inner_part);
            }
            lay.add(Layer::Tap, *s);
        }
    }
    // li1 ring: join the four strips at the corners.
    let li: Vec<Rect> = lay.rects(Layer::Li1).copied().collect();
    if let (Some(b), Some(tp)) = (li.first(), li.get(1)) {
        for x in [b.x0, b.x1 - t.nm("li.1")] {
            lay.add(Layer::Li1, Rect::new(x, b.y0, x + t.nm("li.1"), tp.y1));
        }
    }
    if kind == TapKind::Well {
        lay.add(Layer::Nwell, o.grow(t.nm("difftap.10")));
    }
    lay
}

/// An li1 -> met1 -> met2 stack centred at the origin, each layer sized to its enclosure and area rules.
#[derive(Clone, Debug)]
pub struct ViaStack {
    pub layout: Layout,
    pub li1: Rect,
    pub met1: Rect,
    pub met2: Rect,
}

pub fn via_stack(t: &RuleTable) -> ViaStack {
    let mcon = t.nm("ct.1");
    let via = t.nm("via.1a");
    let mut lay = Layout::new("via_stack");
    let cut = |s: i64| Rect::centered(0, 0, s, s);
    // li1: the contact with li.5-style one-direction margin, grown to the li1 area rule.
    let li = area_at_least(Rect::centered(0, 0, mcon, mcon), t.nm("li.6"), t.nm("li.1"));
    let m1 = cut(mcon).grow_xy(t.one_direction_nm("m1.4+5"), t.nm("m1.4+5")).bbox(&cut(via).grow_xy(t.one_direction_nm("via.4a+5a"), t.nm("via.4a+5a")));
    let m1 = area_at_least(m1, t.nm("m1.6"), t.nm("m1.1"));
    let m2 = area_at_least(cut(via).grow_xy(t.one_direction_nm("m2.4+5"), t.nm("m2.4+5")), t.nm("m2.6"), t.nm("m2.1"));
    lay.add(Layer::Li1, li);
    lay.add(Layer::Mcon, cut(mcon));
    lay.add(Layer::Met1, m1);
    lay.add(Layer::Via, cut(via));
    lay.add(Layer::Met2, m2);
    ViaStack { layout: lay, li1: li, met1: m1, met2: m2 }
}

