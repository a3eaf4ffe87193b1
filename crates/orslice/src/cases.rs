//! Rule test cases: for every rule of the table, a structure that meets it exactly (`<rule>_pass`) and
//! one that breaks it by one 5 nm grid step (`<rule>_fail`; enclosure rules with a one-direction value
//! also get `<rule>_fail1d`, which breaks only the one-direction value). Every dimension under test is
//! taken from the rule's own value, so a wrong table entry moves the structure with it; everything else
//! in a structure (taps for the latch-up and well-tap rules, implants, wells) is drawn with margins far
//! above any rule, so the only violation is the planted one. `views::Checked::planted` asserts that our
//! checker reports exactly the planted rule (nothing for a pass case).
//!
//! Each case lists what Magic (full-style DRC) and the KLayout deck must report on it (a pass case:
//! nothing); tests/run_rule_cases.py runs both and compares.

use std::collections::BTreeSet;
use std::path::Path;

use geom::{Layer, Layout, Rect};
use pcell::TapKind;
use rules::{Check, Rule, RuleTable};
use views::Checked;

pub struct Case {
    pub rule: String,
    pub violates: bool,
    pub cell: Checked,
    /// The rule names Magic (full style) and the KLayout deck must report on this structure: at least
    /// one of them and nothing else; none listed: the tool must find nothing. Pass cases list none.
    pub magic: Vec<String>,
    pub klayout: Vec<String>,
    /// Why the case deviates from "exact / one grid step", or why a tool cannot see it.
    pub note: String,
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
enum Variant {
    Pass,
    /// The all-sides (or only) value one grid step short.
    Fail,
    /// The one-direction value of an enclosure one grid step short, all-sides value met exactly.
    Fail1d,
}

impl Variant {
    fn suffix(self) -> &'static str {
        match self {
            Variant::Pass => "pass",
            Variant::Fail => "fail",
            Variant::Fail1d => "fail1d",
        }
    }
}

/// A GDS / Magic-safe cell name for a rule id.
pub fn cell_name(rule: &str, suffix: &str) -> String {
    let base: String = rule.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect();
    format!("{base}_{suffix}")
}

/// The id of the manufacturing-grid check (the table's [grid], not a [[rule]]).
pub const GRID_RULE: &str = "grid";

/// Generous distance between a structure and the taps drawn only to satisfy the latch-up / well-tap
/// rules (far above every spacing it could meet, well inside the 15 um latch-up reach).
const ENV_GAP: i64 = 1000;
/// nwell margin around everything of a p-side structure when the nwell edge is not under test.
const WELL_MARGIN: i64 = 400;

fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect::new(x0, y0, x1, y1)
}

/// Grows r symmetrically on the grid until both sides reach min (implant / well minimum widths).
fn at_least(r: Rect, min: i64, grid: i64) -> Rect {
    let step = |have: i64| ((min - have).max(0) + 2 * grid - 1) / (2 * grid) * grid;
    r.grow_xy(step(r.width()), step(r.height()))
}

struct Ctx<'a> {
    t: &'a RuleTable,
    g: i64,
    /// A contacted one-cut tap (tap, licon1, li1 only), tap rectangle at the origin.
    bare_tap: Layout,
}

impl<'a> Ctx<'a> {
    fn new(t: &'a RuleTable) -> Ctx<'a> {
        let mut bare_tap = pcell::tap(t, TapKind::Substrate, 1);
        bare_tap.shapes.retain(|s| matches!(s.layer, Layer::Tap | Layer::Licon1 | Layer::Li1));
        Ctx { t, g: t.grid_nm, bare_tap }
    }
    fn nm(&self, id: &str) -> i64 {
        self.t.nm(id)
    }
    fn tap_rect(&self) -> Rect {
        *self.bare_tap.rects(Layer::Tap).next().expect("tap cell has a tap")
    }
    /// Places a contacted tap with its tap rectangle's lower-left corner at (x, y) and its implant grown
    /// by the kit enclosure; returns the tap rectangle. A well tap's nwell is the caller's.
    fn tap(&self, lay: &mut Layout, kind: TapKind, x: i64, y: i64) -> Rect {
        let tr = self.tap_rect();
        for s in &self.bare_tap.shapes {
            lay.add(s.layer, s.rect.translate(x - tr.x0, y - tr.y0));
        }
        let r = tr.translate(x - tr.x0, y - tr.y0);
        let (layer, id, min) = match kind {
            TapKind::Substrate => (Layer::Psdm, "psd.5b", "psd.1"),
            TapKind::Well => (Layer::Nsdm, "nsd.5b", "nsd.1"),
        };
        lay.add(layer, at_least(r.grow(self.nm(id)), self.nm(min), self.g));
        r
    }
    /// A diffusion rectangle with its implant (n: nsdm, else psdm) at the kit enclosure.
    fn diff(&self, lay: &mut Layout, n: bool, r: Rect) {
        lay.add(Layer::Diff, r);
        self.implant(lay, n, r);
    }
    fn implant(&self, lay: &mut Layout, n: bool, r: Rect) {
        let (layer, id, min) = if n { (Layer::Nsdm, "nsd.5a", "nsd.1") } else { (Layer::Psdm, "psd.5a", "psd.1") };
        lay.add(layer, at_least(r.grow(self.nm(id)), self.nm(min), self.g));
    }
    /// A substrate tap ENV_GAP left of everything drawn so far (latch-up rule for n diffusion).
    fn ptap_env(&self, lay: &mut Layout) {
        let b = lay.bbox().expect("structure drawn first");
        let tr = self.tap_rect();
        let x = b.x0 - ENV_GAP - tr.width() - self.nm("psd.5b");
        self.tap(lay, TapKind::Substrate, x, b.y0);
    }
    /// A well tap ENV_GAP left of everything drawn so far, and one nwell WELL_MARGIN around all of it
    /// (well-tap, latch-up and nwell-enclosure rules for p diffusion).
    fn nwell_env(&self, lay: &mut Layout) {
        let b = lay.bbox().expect("structure drawn first");
        let tr = self.tap_rect();
        let x = b.x0 - ENV_GAP - tr.width() - self.nm("nsd.5b");
        self.tap(lay, TapKind::Well, x, b.y0);
        let all = lay.bbox().unwrap();
        lay.add(Layer::Nwell, all.grow(WELL_MARGIN));
    }
    /// li1 over a cut: its width across, li.5 one-direction along (x if `along_x`), at least the li1
    /// width and area.
    fn li_over(&self, lay: &mut Layout, cut: Rect, along_x: bool) {
        let e = self.t.one_direction_nm("li.5");
        let li = if along_x { cut.grow_xy(e, 0) } else { cut.grow_xy(0, e) };
        let li = at_least(li, self.nm("li.1"), self.g);
        let (long, short) = if along_x { (li.width(), li.height()) } else { (li.height(), li.width()) };
        let need = (self.nm("li.6") + short - 1) / short;
        let grow = ((need - long).max(0) + 2 * self.g - 1) / (2 * self.g) * self.g;
        lay.add(Layer::Li1, if along_x { li.grow_xy(grow, 0) } else { li.grow_xy(0, grow) });
    }
    /// A bare MOSFET (no contacts): diffusion W tall with `ext_l` / `ext_r` past the gate, a vertical
    /// poly of length l with end caps `cap_b` / `cap_t`, the implant. Returns the gate.
    #[allow(clippy::too_many_arguments)]
    fn fet(&self, lay: &mut Layout, n: bool, w: i64, l: i64, ext_l: i64, ext_r: i64, cap_b: i64, cap_t: i64) -> Rect {
        self.diff(lay, n, rect(0, 0, ext_l + l + ext_r, w));
        lay.add(Layer::Poly, rect(ext_l, -cap_b, ext_l + l, w + cap_t));
        rect(ext_l, 0, ext_l + l, w)
    }
    /// The default bare FET of the kit minima.
    fn min_fet(&self, lay: &mut Layout, n: bool) -> Rect {
        let ext = self.nm("poly.7");
        let cap = self.nm("poly.8");
        self.fet(lay, n, self.nm("difftap.2"), self.nm("poly.1a"), ext, ext, cap, cap)
    }
}

/// Grows r in y (symmetrically, on the grid) until its area reaches `area`.
fn grow_to_area(r: Rect, area: i64, g: i64) -> Rect {
    let need_h = (area + r.width() - 1) / r.width();
    let grow = ((need_h - r.height()).max(0) + 2 * g - 1) / (2 * g) * g;
    r.grow_xy(0, grow)
}

/// The rule value a variant draws: (all-sides or only value, one-direction value).
fn values(rule: &Rule, v: Variant, g: i64) -> (i64, i64) {
    let (nm, od) = match &rule.check {
        Check::Width { nm } | Check::TransistorWidth { nm } | Check::Spacing { nm, .. } | Check::Extension { nm, .. } | Check::CutSize { nm } => (*nm, *nm),
        Check::Enclosure { nm, one_direction_nm, .. } => (*nm, one_direction_nm.unwrap_or(*nm)),
        Check::Area { nm2 } => (*nm2, *nm2),
        Check::Contains { .. } => (0, 0),
    };
    match v {
        Variant::Pass => (nm, od),
        // An enclosure of 0 with a one-direction value: the only way to miss it by one step while the
        // cut stays under the layer is the one-direction value (a cut poking out is a different
        // structure to Magic: its contact types carry their layers).
        Variant::Fail if nm == 0 && od > 0 => (nm, od - g),
        Variant::Fail => (nm - g, od.max(nm - g)),
        Variant::Fail1d => (nm, od - g),
    }
}

fn variants(rule: &Rule) -> Vec<Variant> {
    match &rule.check {
        Check::Enclosure { nm, one_direction_nm: Some(od), .. } if *nm > 0 && od > nm => vec![Variant::Pass, Variant::Fail, Variant::Fail1d],
        _ => vec![Variant::Pass, Variant::Fail],
    }
}

/// What the external decks report on a rule's fail structure: (Magic full-style DRC rule names, KLayout
/// sky130A_mr.drc categories, note). A tool with no names must find nothing on the structure (it does
/// not check that rule). The names are each tool's own: Magic words the rule in parentheses
/// ("diff/tap.1", "mcon.1", "met1.4", "via.1a + 2 * via.4a" -> first term), and the KLayout deck has its
/// own numbering in places (licon.3 is its licon width, nsdm.1 its nsdm spacing, nsdm.2 its width).
const TAP_AREA_NOTE: &str = "70110 nm2 is not a multiple of 25 nm2, so no shape on the 5 nm grid has exactly that area: pass is the smallest contacted tap above it (415 x 170), fail one grid step shorter";

fn tool_for(id: &str, v: Variant) -> Option<(&'static [&'static str], &'static [&'static str], &'static str)> {
    const NO: &[&str] = &[];
    Some(match id {
        "difftap.1/diff" => (&["diff/tap.1"], &["difftap.1_a"], ""),
        "difftap.1/tap" => (&["diff/tap.1"], &["difftap.1_c"], ""),
        "difftap.2" => (&["diff/tap.2"], NO, ""),
        "difftap.3/diff" | "difftap.3/tap" | "difftap.3/tap-diff" => (&["diff/tap.3"], &["difftap.3"], ""),
        "difftap.8" => (&["diff/tap.8"], NO, ""),
        "difftap.9" => (&["diff/tap.9"], NO, ""),
        "difftap.10" => (&["diff/tap.10"], NO, ""),
        // Magic's GDS input paints pwell over every p tap grown by 130 (cifinput "layer pwell TAP,DIFF
        // and-not NWELL grow 130"), on the plane nwell is on: an nwell nearer than 130 is cut back to
        // 130, so diff/tap.11 itself can never fire on read-in GDS; what Magic flags is the 5 nm nwell
        // sliver the cut leaves beside the tap.
        "difftap.11" => (&["diff/tap.11", "nwell.1", "nwell.2a", "hvi.5"], NO, "Magic's GDS input cuts nwell back to 130 from a p tap (pwell = p tap grown 130, on the nwell plane), so it reports the fail case as the nwell sliver left beside the tap (nwell.1, nwell.2a, hvi.5), never as diff/tap.11"),
        "poly.1a" => (&["poly.1a"], &["poly.1a"], ""),
        "poly.1b" => (&["poly.1b"], NO, ""),
        "poly.2" => (&["poly.2"], &["poly.2"], ""),
        "poly.4" => (&["poly.4"], NO, ""),
        "poly.5" => (&["poly.5"], NO, ""),
        "poly.7" => (&["poly.7"], NO, ""),
        "poly.8" => (&["poly.8"], NO, ""),
        "licon.1" => (&["licon.1"], &["licon.3"], ""),
        "licon.2" => (&["licon.2"], &["licon.2"], ""),
        "licon.5a+5c" => match v {
            Variant::Fail1d => (&["licon.5c"], NO, ""),
            _ => (&["licon.5a"], NO, ""),
        },
        "licon.7" => (&["licon.7"], NO, "all-sides value is 0: the fail case misses the one-direction value (a cut poking out of the tap would be read by Magic as a smaller contact)"),
        "licon.8+8a" => match v {
            Variant::Fail1d => (&["licon.8a"], NO, ""),
            _ => (&["licon.8"], NO, ""),
        },
        "licon.9/pdiff" | "licon.9/ptap" => (&["licon.9"], NO, ""),
        "licon.11" => (&["licon.11"], NO, ""),
        "licon.14" | "licon.14/tap" => (&["licon.14"], NO, ""),
        "licon.15" => (NO, NO, "UNVERIFIED: no external deck checks npc enclosure of poly contacts (Magic generates NPC, cifoutput grow 100; the KLayout deck checks it only inside areaid:core, licon.6)"),
        "npc.1" => (NO, &["npc.1"], "Magic does not check npc (it generates NPC)"),
        "npc.2" => (NO, &["npc.2"], "Magic does not check npc (it generates NPC)"),
        "li.1" => (&["li.1"], &["li.1"], ""),
        "li.3" => (&["li.3"], &["li.3"], ""),
        "li.5" => (&["li.5"], &["li.5"], "all-sides value is 0: the fail case misses the one-direction value"),
        "li.6" => (&["li.6"], &["li.6"], ""),
        "ct.1" => (&["mcon.1"], &["ct.1_a"], ""),
        "ct.2" => (&["mcon.2"], &["ct.2"], ""),
        "ct.4" => (NO, &["ct.4"], "fail: the mcon pokes out of li1 by one grid step; Magic's mcon contact type carries li1 (exact_overlap), so only the KLayout deck sees it"),
        "m1.1" => (&["met1.1"], &["m1.1"], ""),
        "m1.2" => (&["met1.2"], &["m1.2"], ""),
        "m1.4+5" => match v {
            Variant::Fail1d => (&["met1.5"], &["m1.5"], ""),
            _ => (&["met1.4"], &["791_m1.4"], ""),
        },
        "m1.6" => (&["met1.6"], &["m1.6"], ""),
        "via.1a" => (&["via.1a"], &["via.1a_a"], ""),
        "via.2" => (&["via.2"], &["via.2"], ""),
        "via.4a+5a" => match v {
            Variant::Fail1d => (&["via.5a"], &["via.5a"], ""),
            _ => (&["via.5a"], &["via.4a"], "Magic builds the all-sides 55 into its via contact type and reports the miss under its one statement (via.5a - via.4a)"),
        },
        "m2.1" => (&["met2.1"], &["m2.1"], ""),
        "m2.2" => (&["met2.2"], &["m2.2"], ""),
        "m2.4+5" => match v {
            Variant::Fail1d => (&["met2.5"], &["m2.5"], ""),
            _ => (&["met2.5"], &["m2.4"], "Magic builds the all-sides 55 into its via contact type and reports the miss under its one statement (met2.5 - met2.4)"),
        },
        "m2.6" => (&["met2.6"], &["m2.6"], ""),
        "nwell.1" => (&["nwell.1"], &["nwell.1"], ""),
        "nwell.2a" => (&["nwell.2a"], &["nwell.2a"], ""),
        "nwell.4" => (&["nwell.4"], NO, "a containment rule has no distance: the fail case is the same nwell without its tap"),
        "nsd.1" => (NO, &["nsdm.2"], "Magic does not check implants; the KLayout deck calls the nsdm width rule nsdm.2"),
        "nsd.2" => (NO, &["nsdm.1"], "Magic does not check implants; the KLayout deck calls the nsdm spacing rule nsdm.1"),
        "psd.1" => (NO, &["psdm.2"], "Magic does not check implants; the KLayout deck calls the psdm width rule psdm.2"),
        "psd.2" => (NO, &["psdm.1"], "Magic does not check implants; the KLayout deck calls the psdm spacing rule psdm.1"),
        "nsd.5a" | "nsd.5b" | "psd.5a" | "psd.5b" => (NO, NO, "UNVERIFIED: no external deck checks implant enclosure of diffusion/tap (Magic generates the implants, cifoutput bloat 125, and checks only butted junctions; the KLayout deck has no such rule)"),
        "nsd.10b" => (&["nsd.10b"], NO, TAP_AREA_NOTE),
        "psd.10b" => (&["psd.10b"], NO, TAP_AREA_NOTE),
        "hvtp.1" => (NO, &["hvtp.1"], "Magic does not check hvtp (it generates HVTP)"),
        "hvtp.2" => (NO, &["hvtp.2"], "Magic does not check hvtp (it generates HVTP)"),
        "hvtp.3" => (NO, NO, "UNVERIFIED: no external deck checks hvtp enclosure of hvt pFET gates (Magic generates HVTP, cifoutput grow 180; the KLayout deck has no such rule)"),
        "lvtn.1a" => (NO, &["lvtn.1a"], "Magic does not check lvtn (it generates LVTN)"),
        "lvtn.2" => (NO, &["lvtn.2"], "Magic does not check lvtn (it generates LVTN)"),
        "lvtn.4b" => (NO, NO, "UNVERIFIED: no external deck checks lvtn enclosure of lvt gates (Magic generates LVTN, cifoutput grow 180; the KLayout deck has no such rule)"),
        GRID_RULE => (NO, &["li_OFFGRID"], "fail: 1 nm off the 5 nm grid (a whole grid step is on the grid); not in the file Magic reads, since one off-grid coordinate makes Magic rescale and snap the whole file"),
        _ => return None,
    })
}

/// Draws the structure of `rule` for variant `v`, or None when the rule has no generator.
fn structure(c: &Ctx, rule: &Rule, v: Variant) -> Option<Layout> {
    let g = c.g;
    let (a, od) = values(rule, v, g);
    let mut l = Layout::new("");
    let lay = &mut l;
    let tap = c.tap_rect();
    match rule.id.as_str() {
        // ---------------------------------------------------------------- diff / tap
        "difftap.1/diff" => {
            c.diff(lay, true, rect(0, 0, a, 1000));
            c.ptap_env(lay);
        }
        "difftap.1/tap" => {
            // A contacted tap with an arm `a` wide: the merged tap shape is `a` wide in the arm.
            let t = c.tap(lay, TapKind::Substrate, 0, 0);
            let arm = rect(0, t.y1, a, t.y1 + 500);
            lay.add(Layer::Tap, arm);
            lay.add(Layer::Psdm, arm.grow(c.nm("psd.5b")));
        }
        "difftap.3/diff" => {
            // One implant over both (two would be closer than nsd.2).
            let (d1, d2) = (rect(0, 0, 500, 500), rect(500 + a, 0, 1000 + a, 500));
            lay.add(Layer::Diff, d1);
            lay.add(Layer::Diff, d2);
            c.implant(lay, true, d1.bbox(&d2));
            c.ptap_env(lay);
        }
        "difftap.3/tap" => {
            // One implant over both (two would be closer than psd.2).
            let t = c.tap(lay, TapKind::Substrate, 0, 0);
            let t2 = c.tap(lay, TapKind::Substrate, t.x1 + a, 0);
            lay.add(Layer::Psdm, t.bbox(&t2).grow(c.nm("psd.5b")));
        }
        "difftap.3/tap-diff" => {
            // The tap is also the n diffusion's latch-up tap.
            let t = c.tap(lay, TapKind::Substrate, 0, 0);
            c.diff(lay, true, rect(t.x1 + a, 0, t.x1 + a + 500, 500));
        }
        "difftap.8" => {
            // nwell edge exactly `a` left of the p diffusion; every other nwell edge far out.
            let p = rect(0, 0, 500, 500);
            c.diff(lay, false, p);
            let t = c.tap(lay, TapKind::Well, p.x1 + ENV_GAP, 0);
            lay.add(Layer::Nwell, rect(p.x0 - a, -WELL_MARGIN, t.x1 + WELL_MARGIN, p.y1 + WELL_MARGIN));
        }
        "difftap.9" => {
            let d = rect(0, 0, 500, 500);
            c.diff(lay, true, d);
            let nw = rect(d.x1 + a, -WELL_MARGIN, d.x1 + a + 2 * WELL_MARGIN + tap.width(), d.y1 + WELL_MARGIN);
            c.tap(lay, TapKind::Well, nw.x0 + WELL_MARGIN, 0);
            lay.add(Layer::Nwell, nw);
            c.ptap_env(lay);
        }
        "difftap.10" => {
            let t = c.tap(lay, TapKind::Well, 0, 0);
            lay.add(Layer::Nwell, rect(t.x0 - a, t.y0 - WELL_MARGIN, t.x1 + WELL_MARGIN, t.y1 + WELL_MARGIN));
        }
        "difftap.11" => {
            let t = c.tap(lay, TapKind::Substrate, 0, 0);
            let nw = rect(t.x1 + a, -WELL_MARGIN, t.x1 + a + 2 * WELL_MARGIN + tap.width(), t.y1 + WELL_MARGIN);
            c.tap(lay, TapKind::Well, nw.x0 + WELL_MARGIN, 0);
            lay.add(Layer::Nwell, nw);
        }
        "difftap.2" => {
            let (ext, cap) = (c.nm("poly.7"), c.nm("poly.8"));
            c.fet(lay, true, a, c.nm("poly.1a"), ext, ext, cap, cap);
            c.ptap_env(lay);
        }
        // ---------------------------------------------------------------- poly
        "poly.1a" => lay.add(Layer::Poly, rect(0, 0, a, 1000)),
        "poly.1b" => {
            // pFET under lvtn with gate length `a`.
            let (ext, cap) = (c.nm("poly.7"), c.nm("poly.8"));
            c.fet(lay, false, c.nm("difftap.2"), a, ext, ext, cap, cap);
            let d = *lay.rects(Layer::Diff).next().unwrap();
            lay.add(Layer::Lvtn, at_least(d.grow(c.nm("lvtn.4b")), c.nm("lvtn.1a"), g));
            c.nwell_env(lay);
        }
        "poly.2" => {
            let w = c.nm("poly.1a");
            lay.add(Layer::Poly, rect(0, 0, w, 1000));
            lay.add(Layer::Poly, rect(w + a, 0, 2 * w + a, 1000));
        }
        "poly.4" => {
            let d = rect(0, 0, 500, 500);
            c.diff(lay, true, d);
            lay.add(Layer::Poly, rect(d.x1 + a, -200, d.x1 + a + c.nm("poly.1a"), d.y1 + 200));
            c.ptap_env(lay);
        }
        "poly.5" => {
            let t = c.tap(lay, TapKind::Substrate, 0, 0);
            lay.add(Layer::Poly, rect(t.x1 + a, -300, t.x1 + a + c.nm("poly.1a"), t.y1 + 300));
        }
        "poly.7" => {
            let cap = c.nm("poly.8");
            c.fet(lay, true, c.nm("difftap.2"), c.nm("poly.1a"), a, c.nm("poly.7"), cap, cap);
            c.ptap_env(lay);
        }
        "poly.8" => {
            let ext = c.nm("poly.7");
            c.fet(lay, true, c.nm("difftap.2"), c.nm("poly.1a"), ext, ext, c.nm("poly.8"), a);
            c.ptap_env(lay);
        }
        // ---------------------------------------------------------------- licon
        "licon.1" => {
            // A poly contact with an `a` x `a` cut; poly, li1 and npc sized for the full cut.
            let k = c.nm("licon.1");
            let full = rect(0, 0, k, k);
            lay.add(Layer::Licon1, rect(0, 0, a, a));
            lay.add(Layer::Poly, full.grow_xy(c.t.one_direction_nm("licon.8+8a"), c.nm("licon.8+8a")));
            c.li_over(lay, full, false);
            lay.add(Layer::Npc, full.grow(c.nm("licon.15")));
        }
        "licon.2" => {
            let k = c.nm("licon.1");
            let (c1, c2) = (rect(0, 0, k, k), rect(k + a, 0, 2 * k + a, k));
            let both = c1.bbox(&c2);
            lay.add(Layer::Licon1, c1);
            lay.add(Layer::Licon1, c2);
            lay.add(Layer::Poly, both.grow_xy(c.t.one_direction_nm("licon.8+8a"), c.nm("licon.8+8a")));
            lay.add(Layer::Li1, both.grow_xy(c.t.one_direction_nm("li.5"), 0));
            lay.add(Layer::Npc, both.grow(c.nm("licon.15")));
        }
        "licon.5a+5c" => {
            // n diffusion contact: diffusion `a` beyond the cut in x, `od` in y.
            let k = c.nm("licon.1");
            let cut = rect(0, 0, k, k);
            lay.add(Layer::Licon1, cut);
            c.diff(lay, true, cut.grow_xy(a, od));
            c.li_over(lay, cut, false);
            c.ptap_env(lay);
        }
        "licon.7" => {
            // p tap contact: tap `od` beyond the cut on the left, more on the right, `a` (0) in y.
            let k = c.nm("licon.1");
            let cut = rect(0, 0, k, k);
            let t = rect(-od, -a, k + c.t.one_direction_nm("licon.7") + 90, k + a);
            lay.add(Layer::Tap, t);
            lay.add(Layer::Licon1, cut);
            lay.add(Layer::Psdm, t.grow(c.nm("psd.5b")));
            c.li_over(lay, cut, true);
        }
        "licon.8+8a" => {
            let k = c.nm("licon.1");
            let cut = rect(0, 0, k, k);
            lay.add(Layer::Licon1, cut);
            lay.add(Layer::Poly, cut.grow_xy(od, a));
            c.li_over(lay, cut, true);
            lay.add(Layer::Npc, cut.grow(c.nm("licon.15")));
        }
        "licon.9/pdiff" | "licon.14" => {
            let n = rule.id == "licon.14";
            let d = rect(0, 0, 500, 500);
            c.diff(lay, n, d);
            let k = c.nm("licon.1");
            c.poly_contact_rot(lay, rect(d.x1 + a, 165, d.x1 + a + k, 165 + k));
            if n {
                c.ptap_env(lay);
            } else {
                c.nwell_env(lay);
            }
        }
        "licon.9/ptap" | "licon.14/tap" => {
            let n = rule.id == "licon.14/tap";
            let kind = if n { TapKind::Well } else { TapKind::Substrate };
            let t = c.tap(lay, kind, 0, 0);
            let k = c.nm("licon.1");
            c.poly_contact_rot(lay, rect(t.x1 + a, 5, t.x1 + a + k, 5 + k));
            if n {
                let b = lay.bbox().unwrap();
                lay.add(Layer::Nwell, b.grow(WELL_MARGIN));
            }
        }
        "licon.11" => {
            // Diffusion contact `a` from the gate; the diffusion encloses the cut by licon.5a on its
            // outer side and runs past the gate by poly.7.
            let k = c.nm("licon.1");
            let (w, l) = (c.nm("difftap.2"), c.nm("poly.1a"));
            let e = c.nm("licon.5a+5c");
            let gx = e + k + a;
            let cap = c.nm("poly.8");
            c.fet(lay, true, w, l, gx, c.nm("poly.7"), cap, cap);
            let cy = (w - k) / 2 / g * g;
            let cut = rect(e, cy, e + k, cy + k);
            lay.add(Layer::Licon1, cut);
            c.li_over(lay, cut, false);
            c.ptap_env(lay);
        }
        "licon.15" => {
            let k = c.nm("licon.1");
            let cut = rect(0, 0, k, k);
            lay.add(Layer::Licon1, cut);
            lay.add(Layer::Poly, cut.grow_xy(c.t.one_direction_nm("licon.8+8a"), c.nm("licon.8+8a")));
            c.li_over(lay, cut, false);
            lay.add(Layer::Npc, cut.grow(a));
        }
        // ---------------------------------------------------------------- npc, implants, vt: plain shapes
        "npc.1" | "nsd.1" | "psd.1" | "hvtp.1" | "lvtn.1a" => {
            lay.add(layer_of(rule), rect(0, 0, a, 1000));
        }
        "npc.2" | "nsd.2" | "psd.2" | "hvtp.2" | "lvtn.2" => {
            let w = match rule.id.as_str() {
                "npc.2" => c.nm("npc.1"),
                "nsd.2" => c.nm("nsd.1"),
                "psd.2" => c.nm("psd.1"),
                "hvtp.2" => c.nm("hvtp.1"),
                _ => c.nm("lvtn.1a"),
            };
            let layer = layer_of(rule);
            lay.add(layer, rect(0, 0, w, 1000));
            lay.add(layer, rect(w + a, 0, 2 * w + a, 1000));
        }
        // ---------------------------------------------------------------- li1
        "li.1" => lay.add(Layer::Li1, rect(0, 0, a, 1000)),
        "li.3" => {
            let w = c.nm("li.1");
            lay.add(Layer::Li1, rect(0, 0, w, 1000));
            lay.add(Layer::Li1, rect(w + a, 0, 2 * w + a, 1000));
        }
        "li.5" => {
            // Poly contact with li1 `od` beyond the cut on the left (more on the right), `a` (0) in y.
            let k = c.nm("licon.1");
            let cut = rect(0, 0, k, k);
            lay.add(Layer::Licon1, cut);
            lay.add(Layer::Poly, cut.grow_xy(c.t.one_direction_nm("licon.8+8a"), c.nm("licon.8+8a")));
            lay.add(Layer::Npc, cut.grow(c.nm("licon.15")));
            let h = k + 2 * a;
            let right = ((c.nm("li.6") + h - 1) / h - od - k).max(od);
            let right = (right + g - 1) / g * g;
            lay.add(Layer::Li1, rect(-od, -a, k + right, k + a));
        }
        "li.6" => {
            // li1 at its minimum width, the area reached (pass) or missed (fail) by one step in length.
            let w = c.nm("li.1");
            let len = (rule_area(rule) + w - 1) / w;
            let len = (len + g - 1) / g * g - if v == Variant::Pass { 0 } else { g };
            lay.add(Layer::Li1, rect(0, 0, w, len));
        }
        // ---------------------------------------------------------------- mcon / met1
        "ct.1" => {
            let k = c.nm("ct.1");
            let full = rect(0, 0, k, k);
            lay.add(Layer::Mcon, rect(0, 0, a, a));
            c.li_over(lay, full, false);
            let m1 = full.grow_xy(c.t.one_direction_nm("m1.4+5"), c.nm("m1.4+5"));
            lay.add(Layer::Met1, grow_to_area(m1, c.nm("m1.6"), g));
        }
        "ct.2" => {
            // One li1 and one met1 over both (two would be closer than li.3 / m1.2).
            let k = c.nm("ct.1");
            let (m1, m2) = (rect(0, 0, k, k), rect(k + a, 0, 2 * k + a, k));
            lay.add(Layer::Mcon, m1);
            lay.add(Layer::Mcon, m2);
            c.li_over(lay, m1.bbox(&m2), false);
            let met = m1.bbox(&m2).grow_xy(c.t.one_direction_nm("m1.4+5"), c.nm("m1.4+5"));
            lay.add(Layer::Met1, grow_to_area(met, c.nm("m1.6"), g));
        }
        "ct.4" => {
            // li1 edge `a` (0, or -5: the cut pokes out) beyond the mcon on the left.
            let k = c.nm("ct.1");
            let cut = rect(0, 0, k, k);
            lay.add(Layer::Mcon, cut);
            let e = c.t.one_direction_nm("li.5");
            lay.add(Layer::Li1, rect(-a, -e, k + g, k + e));
            let m1 = cut.grow_xy(c.t.one_direction_nm("m1.4+5"), c.nm("m1.4+5"));
            lay.add(Layer::Met1, grow_to_area(m1, c.nm("m1.6"), g));
        }
        "m1.1" => lay.add(Layer::Met1, rect(0, 0, a, 1000)),
        "m1.2" => {
            let w = c.nm("m1.1");
            lay.add(Layer::Met1, rect(0, 0, w, 1000));
            lay.add(Layer::Met1, rect(w + a, 0, 2 * w + a, 1000));
        }
        "m1.4+5" => {
            // met1 `od` beyond the mcon on the left, `a` below, generous right and top.
            let k = c.nm("ct.1");
            let cut = rect(0, 0, k, k);
            lay.add(Layer::Mcon, cut);
            c.li_over(lay, cut, false);
            lay.add(Layer::Met1, rect(-od, -a, k + 200, k + 200));
        }
        "m1.6" => {
            let (w, len) = area_dims(rule_area(rule), 200, v, g);
            lay.add(Layer::Met1, rect(0, 0, w, len));
        }
        // ---------------------------------------------------------------- via / met2
        "via.1a" => {
            let k = c.nm("via.1a");
            lay.add(Layer::Via, rect(0, 0, a, a));
            via_metals(c, lay, rect(0, 0, k, k), None);
        }
        "via.2" => {
            let k = c.nm("via.1a");
            let (v1, v2) = (rect(0, 0, k, k), rect(k + a, 0, 2 * k + a, k));
            lay.add(Layer::Via, v1);
            lay.add(Layer::Via, v2);
            via_metals(c, lay, v1.bbox(&v2), None);
        }
        "via.4a+5a" | "m2.4+5" => {
            // The metal under test `od` beyond the via on the left, `a` below, generous elsewhere; the
            // other metal at its kit enclosure.
            let k = c.nm("via.1a");
            let cut = rect(0, 0, k, k);
            lay.add(Layer::Via, cut);
            let (test, other) = if rule.id == "via.4a+5a" { (Layer::Met1, Layer::Met2) } else { (Layer::Met2, Layer::Met1) };
            lay.add(test, rect(-od, -a, k + 200, k + 200));
            via_metals(c, lay, cut, Some(other));
        }
        "m2.1" => lay.add(Layer::Met2, rect(0, 0, a, 1000)),
        "m2.2" => {
            let w = c.nm("m2.1");
            lay.add(Layer::Met2, rect(0, 0, w, 1000));
            lay.add(Layer::Met2, rect(w + a, 0, 2 * w + a, 1000));
        }
        "m2.6" => {
            let (w, len) = area_dims(rule_area(rule), 260, v, g);
            lay.add(Layer::Met2, rect(0, 0, w, len));
        }
        // ---------------------------------------------------------------- nwell
        "nwell.1" => {
            // nwell `a` wide around a well tap, the tap off-centre by one step at most.
            let t = c.tap(lay, TapKind::Well, 0, 0);
            let left = (a - t.width()) / 2 / g * g;
            lay.add(Layer::Nwell, rect(t.x0 - left, t.y0 - WELL_MARGIN, t.x0 - left + a, t.y1 + WELL_MARGIN));
        }
        "nwell.2a" => {
            let w = c.nm("nwell.1");
            for x in [0, w + a] {
                let t = c.tap(lay, TapKind::Well, x + (w - tap.width()) / 2 / g * g, 0);
                lay.add(Layer::Nwell, rect(x, t.y0 - WELL_MARGIN, x + w, t.y1 + WELL_MARGIN));
            }
        }
        "nwell.4" => {
            let w = c.nm("nwell.1");
            let off = (w - tap.width()) / 2 / g * g;
            if v == Variant::Pass {
                c.tap(lay, TapKind::Well, off, off);
            }
            lay.add(Layer::Nwell, rect(0, 0, w, w.max(2 * off + tap.height())));
        }
        // ---------------------------------------------------------------- implant enclosures, tap area
        "nsd.5a" | "psd.5a" => {
            // Implant `a` beyond the diffusion on the left, the kit value elsewhere.
            let n = rule.id == "nsd.5a";
            let d = rect(0, 0, 500, 500);
            lay.add(Layer::Diff, d);
            let e = c.nm(&rule.id);
            lay.add(if n { Layer::Nsdm } else { Layer::Psdm }, rect(-a, -e, d.x1 + e, d.y1 + e));
            if n {
                c.ptap_env(lay);
            } else {
                c.nwell_env(lay);
            }
        }
        "nsd.5b" | "psd.5b" => {
            let n = rule.id == "nsd.5b";
            let mut bare = c.bare_tap.clone();
            let t = c.tap_rect();
            let e = c.nm(&rule.id);
            bare.add(if n { Layer::Nsdm } else { Layer::Psdm }, rect(t.x0 - a, t.y0 - e, t.x1 + e, t.y1 + e));
            lay.shapes.extend(bare.shapes);
            if n {
                lay.add(Layer::Nwell, t.grow(WELL_MARGIN));
            }
        }
        "nsd.10b" | "psd.10b" => {
            // A contacted tap, one cut long: licon.7 along x, at the li1 / cut width across, the length
            // the smallest grid multiple reaching the area (pass) or one step less (fail).
            let n = rule.id == "nsd.10b";
            let k = c.nm("licon.1");
            let e = c.t.one_direction_nm("licon.7");
            let h = k + 2 * c.nm("licon.7");
            let len = ((rule_area(rule) + h - 1) / h).max(k + 2 * e);
            let len = (len + g - 1) / g * g - if v == Variant::Pass { 0 } else { g };
            let t = rect(0, 0, len, h);
            lay.add(Layer::Tap, t);
            let cut = rect(e, c.nm("licon.7"), e + k, c.nm("licon.7") + k);
            lay.add(Layer::Licon1, cut);
            c.li_over(lay, cut, true);
            if n {
                lay.add(Layer::Nsdm, at_least(t.grow(c.nm("nsd.5b")), c.nm("nsd.1"), g));
                lay.add(Layer::Nwell, t.grow(WELL_MARGIN));
            } else {
                lay.add(Layer::Psdm, at_least(t.grow(c.nm("psd.5b")), c.nm("psd.1"), g));
            }
        }
        // ---------------------------------------------------------------- vt enclosures
        "hvtp.3" | "lvtn.4b" => {
            // hvt pFET / lvt nFET; the vt layer `a` above the gate's top end, far beyond elsewhere.
            let hvt = rule.id == "hvtp.3";
            let gate = c.min_fet(lay, !hvt);
            let far = 300;
            let r = rect(gate.x0 - 180 - far, gate.y0 - 180 - far, gate.x1 + 180 + far, gate.y1 + a);
            lay.add(if hvt { Layer::Hvtp } else { Layer::Lvtn }, r);
            if hvt {
                c.nwell_env(lay);
            } else {
                c.ptap_env(lay);
            }
        }
        _ => return None,
    }
    Some(l)
}

impl<'a> Ctx<'a> {
    /// A poly contact whose poly and li1 run vertically: poly licon.8 in x and licon.8a in y, li1 li.5
    /// in y; used where the contact's x distance to something is under test.
    fn poly_contact_rot(&self, lay: &mut Layout, cut: Rect) {
        let (pe, pe1) = (self.nm("licon.8+8a"), self.t.one_direction_nm("licon.8+8a"));
        lay.add(Layer::Licon1, cut);
        lay.add(Layer::Poly, cut.grow_xy(pe, pe1));
        self.li_over(lay, cut, false);
        lay.add(Layer::Npc, cut.grow(self.nm("licon.15")));
    }
}

/// met1 and met2 around a via region at their kit enclosures (via.4a/5a, m2.4/5), grown to their areas;
/// `only` limits it to one of them.
fn via_metals(c: &Ctx, lay: &mut Layout, vias: Rect, only: Option<Layer>) {
    for (layer, enc, area) in [(Layer::Met1, "via.4a+5a", "m1.6"), (Layer::Met2, "m2.4+5", "m2.6")] {
        if only.is_some_and(|o| o != layer) {
            continue;
        }
        let r = vias.grow_xy(c.t.one_direction_nm(enc), c.nm(enc));
        lay.add(layer, grow_to_area(r, c.nm(area), c.g));
    }
}

fn rule_area(rule: &Rule) -> i64 {
    match rule.check {
        Check::Area { nm2 } => nm2,
        _ => panic!("{} is not an area rule", rule.id),
    }
}

/// A w x len rectangle for an area rule: the exact area when it factors on the grid with width w,
/// else the smallest grid length above it; one grid step shorter for a fail case.
fn area_dims(area: i64, w: i64, v: Variant, g: i64) -> (i64, i64) {
    let len = (area + w - 1) / w;
    let len = (len + g - 1) / g * g;
    (w, if v == Variant::Pass { len } else { len - g })
}

fn layer_of(rule: &Rule) -> Layer {
    match rule.layer {
        rules::RuleLayer::Drawn(l) => l,
        rules::RuleLayer::Derived(d) => panic!("{}: derived layer {}", rule.id, d.name()),
    }
}

fn finish(t: &RuleTable, rule: &str, v: Variant, mut lay: Layout) -> Result<Case, String> {
    let (magic, klayout, note) = tool_for(rule, v).ok_or_else(|| format!("rule {rule}: no external-deck names for its cases (add it to tool_for in crates/orslice/src/cases.rs)"))?;
    let names = |n: &[&str]| -> Vec<String> { if v == Variant::Pass { vec![] } else { n.iter().map(|s| s.to_string()).collect() } };
    lay.name = cell_name(rule, v.suffix());
    let expected: Vec<&str> = if v == Variant::Pass { vec![] } else { vec![rule] };
    let cell = Checked::planted(t, lay, &expected).map_err(|e| e.to_string())?;
    Ok(Case {
        rule: rule.to_string(),
        violates: v != Variant::Pass,
        cell,
        magic: names(magic),
        klayout: names(klayout),
        note: note.to_string(),
    })
}

/// Every rule of the table, each as a pass and a fail structure (plus the grid check).
pub fn rule_cases(t: &RuleTable) -> Result<Vec<Case>, String> {
    let c = Ctx::new(t);
    let mut out = Vec::new();
    let mut missing = Vec::new();
    let mut errors = Vec::new();
    for rule in &t.rules {
        for v in variants(rule) {
            match structure(&c, rule, v) {
                Some(lay) => match finish(t, &rule.id, v, lay) {
                    Ok(case) => out.push(case),
                    Err(e) => errors.push(e),
                },
                None => {
                    missing.push(rule.id.clone());
                    break;
                }
            }
        }
    }
    if !errors.is_empty() {
        return Err(format!("{} rule case(s) are not what they were built to be:\n  {}", errors.len(), errors.join("\n  ")));
    }
    if !missing.is_empty() {
        return Err(format!(
            "no rule-case generator for {} rule(s) of {}: {} (add them to crates/orslice/src/cases.rs)",
            missing.len(),
            t.path.display(),
            missing.join(", ")
        ));
    }
    // The manufacturing grid: a minimal li1 shape on the grid, and the same with one edge 1 nm off.
    let w = c.nm("li.1");
    let len = area_dims(c.nm("li.6"), w, Variant::Pass, c.g).1;
    for (v, dx) in [(Variant::Pass, 0), (Variant::Fail, 1)] {
        let mut lay = Layout::new("");
        lay.add(Layer::Li1, rect(0, 0, w + dx, len));
        out.push(finish(t, GRID_RULE, v, lay)?);
    }
    Ok(out)
}

/// Cells side by side in rows, 3 um apart, as one flat top cell (a KLayout DRC vehicle: the deck takes
/// one top cell). Returns the top cell and each cell's bbox in it.
fn array(name: &str, cells: &[&Layout]) -> (Layout, Vec<Rect>) {
    const GAP: i64 = 3000;
    const ROW_WIDTH: i64 = 40_000;
    let mut top = Layout::new(name);
    let mut boxes = Vec::new();
    let (mut x, mut y, mut row_h) = (0, 0, 0);
    for c in cells {
        let b = c.bbox().expect("case cell is not empty");
        if x > 0 && x + b.width() > ROW_WIDTH {
            x = 0;
            y += row_h + GAP;
            row_h = 0;
        }
        for s in &c.shapes {
            top.add(s.layer, s.rect.translate(x - b.x0, y - b.y0));
        }
        boxes.push(b.translate(x - b.x0, y - b.y0));
        x += b.width() + GAP;
        row_h = row_h.max(b.height());
    }
    (top, boxes)
}

/// `orslice build cases`:
/// - DIR/rule_cases.gds: every case cell on the manufacturing grid (Magic reads this file: one
///   off-grid coordinate makes Magic rescale and snap the whole file, so the off-grid case is not here);
/// - DIR/rule_cases_all.gds: the top cell `rule_cases_all`, every case cell side by side (the KLayout
///   deck takes one top cell), plus the off-grid case cell;
/// - DIR/rule_cases_pass.gds: the pass cells only (a file our checker must pass whole);
/// - DIR/rule_cases.tsv: one line per case, with its place in `rule_cases_all`.
pub fn build(t: &RuleTable, out: &Path) -> Result<usize, String> {
    let cases = rule_cases(t)?;
    let layouts: Vec<&Layout> = cases.iter().map(|c| c.cell.layout()).collect();
    let (all, boxes) = array("rule_cases_all", &layouts);
    let planted: BTreeSet<String> = cases.iter().filter(|c| c.violates).map(|c| c.rule.clone()).collect();
    let planted: Vec<&str> = planted.iter().map(String::as_str).collect();
    let all = Checked::planted(t, all, &planted).map_err(|e| e.to_string())?;
    let on_grid = |c: &Case| !(c.rule == GRID_RULE && c.violates);
    let mut tsv = String::from("cell\trule\texpect\tgds\tmagic\tklayout\tarray_x0\tarray_y0\tarray_x1\tarray_y1\tnote\n");
    for (c, b) in cases.iter().zip(&boxes) {
        tsv += &format!(
            "{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\n",
            c.cell.layout().name,
            c.rule,
            if c.violates { "fail" } else { "pass" },
            if on_grid(c) { "rule_cases.gds" } else { "rule_cases_all.gds" },
            c.magic.join(","),
            c.klayout.join(","),
            b.x0,
            b.y0,
            b.x1,
            b.y1,
            c.note
        );
    }
    let cells: Vec<Checked> = cases.iter().filter(|c| on_grid(c)).map(|c| c.cell.clone()).collect();
    let mut with_all: Vec<Checked> = vec![all];
    with_all.extend(cases.iter().filter(|c| !on_grid(c)).map(|c| c.cell.clone()));
    let pass: Vec<Checked> = cases.iter().filter(|c| !c.violates).map(|c| c.cell.clone()).collect();
    views::write_gds(t, &out.join("rule_cases.gds"), "rule_cases", &cells).map_err(|e| e.to_string())?;
    views::write_gds(t, &out.join("rule_cases_all.gds"), "rule_cases_all", &with_all).map_err(|e| e.to_string())?;
    views::write_gds(t, &out.join("rule_cases_pass.gds"), "rule_cases_pass", &pass).map_err(|e| e.to_string())?;
    geom::atomic::write_file_atomic(&out.join("rule_cases.tsv"), &tsv)?;
    Ok(cases.len())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_rule_has_a_pass_and_a_fail_case() {
        let t = RuleTable::sky130a().unwrap();
        let cases = rule_cases(&t).unwrap_or_else(|e| panic!("{e}"));
        for r in &t.rules {
            assert!(cases.iter().any(|c| c.rule == r.id && !c.violates), "{}: no pass case", r.id);
            assert!(cases.iter().any(|c| c.rule == r.id && c.violates), "{}: no fail case", r.id);
        }
        let names: BTreeSet<&str> = cases.iter().map(|c| c.cell.layout().name.as_str()).collect();
        assert_eq!(names.len(), cases.len(), "cell names collide");
        assert!(names.iter().all(|n| n.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')));
    }

    #[test]
    fn a_rule_without_a_generator_is_an_error() {
        let mut t = RuleTable::sky130a().unwrap();
        let mut r = t.rule("li.1").unwrap().clone();
        r.id = "li.99".into();
        t.rules.push(r);
        let e = rule_cases(&t).err().expect("a rule with no generator must fail");
        assert!(e.contains("li.99"), "{e}");
    }

    #[test]
    fn cases_follow_the_table_value() {
        // A loosened li.3 moves the li.3 structures with it: the pass pair is drawn at the new value.
        let text = std::fs::read_to_string(RuleTable::sky130a().unwrap().path).unwrap();
        let loose = text.replacen("id = \"li.3\"\nkind = \"spacing\"\nlayer = \"li1\"\nnm = 170", "id = \"li.3\"\nkind = \"spacing\"\nlayer = \"li1\"\nnm = 140", 1);
        assert_ne!(loose, text);
        let t = RuleTable::parse(Path::new("loose.toml"), &loose).unwrap();
        let cases = rule_cases(&t).unwrap_or_else(|e| panic!("{e}"));
        let pass = cases.iter().find(|c| c.rule == "li.3" && !c.violates).unwrap();
        let li: Vec<&Rect> = pass.cell.layout().rects(Layer::Li1).collect();
        assert_eq!(li[1].x0 - li[0].x1, 140);
    }
}
