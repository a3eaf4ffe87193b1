//! Fingered MOSFET: vertical poly fingers over one horizontal diffusion, shared source/drain columns
//! between fingers, a poly gate bar with contacts above (or below) the diffusion, sources joined by an
//! li1 comb on the far side and drains by a met1 strap.

use geom::{um, Layer, Layout, Rect};
use rules::RuleTable;

use crate::{area_at_least, at_least, grid, ParamError};

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet,
    NfetLvt,
    Pfet,
    PfetHvt,
    PfetLvt,
}

impl MosKind {
    pub const ALL: [MosKind; 5] = [MosKind::Nfet, MosKind::NfetLvt, MosKind::Pfet, MosKind::PfetHvt, MosKind::PfetLvt];
    /// The kit's device name, as Magic extracts it and as schematics name it.
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet => "sky130_fd_pr__nfet_01v8",
            MosKind::NfetLvt => "sky130_fd_pr__nfet_01v8_lvt",
            MosKind::Pfet => "sky130_fd_pr__pfet_01v8",
            MosKind::PfetHvt => "sky130_fd_pr__pfet_01v8_hvt",
            MosKind::PfetLvt => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }
    pub fn is_p(self) -> bool {
        matches!(self, MosKind::Pfet | MosKind::PfetHvt | MosKind::PfetLvt)
    }
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum GateSide {
    Top,
    Bottom,
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct MosParams {
    pub kind: MosKind,
    /// Width per finger, nm.
    pub w: i64,
    /// Gate length, nm.
    pub l: i64,
    pub fingers: u32,
    pub gate: GateSide,
}

/// A drawn device: its shapes, and where its terminals can be reached.
#[derive(Clone, Debug)]
pub struct Mos {
    pub params: MosParams,
    pub layout: Layout,
    /// li1 strip over the gate contacts.
    pub gate_li: Rect,
    /// li1 bar joining the source columns.
    pub source_li: Rect,
    /// met1 strap joining the drain columns.
    pub drain_m1: Rect,
    /// The diffusion rectangle.
    pub diff: Rect,
    /// Source/drain li1 columns, left to right (sources at even indices).
    pub columns: Vec<Rect>,
}

/// Positions of `n` cuts of size `cut` at pitch `cut + space`, centred in [lo, hi]; at least one.
pub fn cut_row(lo: i64, hi: i64, cut: i64, space: i64) -> Vec<i64> {
    let n = (((hi - lo) - cut) / (cut + space) + 1).max(1);
    let span = n * cut + (n - 1) * space;
    let start = lo + grid(((hi - lo) - span) / 2 - 4);
    (0..n).map(|k| start + k * (cut + space)).collect()
}

impl Mos {
    /// Draws the device, or refuses a parameter that breaks a rule (naming the rule) before drawing.
    pub fn new(t: &RuleTable, p: MosParams) -> Result<Mos, ParamError> {
        let w_min = t.nm("difftap.2");
        let l_min = if p.kind == MosKind::PfetLvt { t.nm("poly.1b") } else { t.nm("poly.1a") };
        let refuse = |rule: &str, msg: String| Err(ParamError { rule: rule.into(), msg });
        if p.w < w_min {
            return refuse("difftap.2", format!("W {} um is below the minimum transistor width {} um", um(p.w), um(w_min)));
        }
        if p.l < l_min {
            let id = if p.kind == MosKind::PfetLvt { "poly.1b" } else { "poly.1a" };
            return refuse(id, format!("L {} um is below the minimum gate length {} um for {}", um(p.l), um(l_min), p.kind.model()));
        }
        if p.fingers == 0 {
            return refuse("-", "a device needs at least one finger".into());
        }
        if p.w % 5 != 0 || p.l % 5 != 0 {
            return refuse("offgrid", format!("W {} / L {} um are off the 5 nm grid", um(p.w), um(p.l)));
        }

        let licon = t.nm("licon.1");
        let licon_sp = t.nm("licon.2");
        let to_gate = t.nm("licon.11");
        let diff_encl = t.nm("licon.5a+5c");
        let diff_encl_1d = t.one_direction_nm("licon.5a+5c");
        let li_encl_1d = t.one_direction_nm("li.5");
        let li_w = t.nm("li.1");
        let li_sp = t.nm("li.3");
        let endcap = t.nm("poly.8");
        let poly_encl = t.nm("licon.8+8a");
        let poly_encl_1d = t.one_direction_nm("licon.8+8a");
        let pc_to_diff = if p.kind.is_p() { t.nm("licon.9/pdiff") } else { t.nm("licon.14") };
        let npc_encl = t.nm("licon.15");
        let mcon = t.nm("ct.1");
        let m1_encl = t.nm("m1.4+5");
        let m1_encl_1d = t.one_direction_nm("m1.4+5");

        // Columns: contact, gate-to-contact space, gate, ... The outer diffusion ends leave the
        // one-sided enclosure of the contacts and the diffusion extension past the gate (poly.7).
        let sd = licon + 2 * to_gate;
        let pitch = p.l + sd;
        let nf = p.fingers as i64;
        // The outer columns sit so that the diffusion encloses their contacts (licon.5a) and extends
        // past the outer gates (poly.7), whichever needs more.
        let x_col0 = grid((diff_encl + licon / 2).max(t.nm("poly.7") - to_gate - licon / 2));
        let col_x = |k: i64| x_col0 + k * pitch;
        let diff = Rect::new(0, 0, col_x(nf) + x_col0, p.w);
        let mut lay = Layout::new(format!("{}_w{}_l{}_nf{}", p.kind.model(), p.w, p.l, p.fingers));
        lay.add(Layer::Diff, diff);

        // Contacts down each source/drain column, enclosed 60 in y by the diffusion (licon.5c).
        let ys = cut_row(diff_encl_1d, p.w - diff_encl_1d, licon, licon_sp);
        let mut columns = Vec::new();
        for k in 0..=nf {
            let cx = col_x(k);
            for &y in &ys {
                lay.add(Layer::Licon1, Rect::new(cx - licon / 2, y, cx + licon / 2, y + licon));
            }
            let li = Rect::new(cx - li_w / 2, ys[0] - li_encl_1d, cx + li_w / 2, ys[ys.len() - 1] + licon + li_encl_1d);
            columns.push(li);
        }

        // Gate fingers and the gate bar with one contact per finger.
        let pc_y = p.w + pc_to_diff;
        let bar = Rect::new(0, pc_y - poly_encl, 0, pc_y + licon + poly_encl);
        let mut bar_x0 = i64::MAX;
        let mut bar_x1 = i64::MIN;
        let mut pc_x = Vec::new();
        for f in 0..nf {
            let gx0 = col_x(f) + licon / 2 + to_gate;
            let finger = Rect::new(gx0, -endcap, gx0 + p.l, bar.y0);
            lay.add(Layer::Poly, finger);
            let cx = gx0 + p.l / 2;
            let c = Rect::new(cx - licon / 2, pc_y, cx + licon / 2, pc_y + licon);
            lay.add(Layer::Licon1, c);
            pc_x.push(c);
            bar_x0 = bar_x0.min(finger.x0).min(c.x0 - poly_encl_1d);
            bar_x1 = bar_x1.max(finger.x1).max(c.x1 + poly_encl_1d);
        }
        let bar = Rect::new(bar_x0, bar.y0, bar_x1, bar.y1);
        lay.add(Layer::Poly, bar);
        let first = pc_x[0];
        let last = pc_x[pc_x.len() - 1];
        lay.add(Layer::Npc, Rect::new(first.x0 - npc_encl, first.y0 - npc_encl, last.x1 + npc_encl, last.y1 + npc_encl));
        let gate_li = Rect::new(first.x0 - li_encl_1d, first.y0, last.x1 + li_encl_1d, last.y1);
        lay.add(Layer::Li1, gate_li);

        // Sources (even columns) run down to an li1 bar below the diffusion; drains stop li_sp above it.
        let drain_bottom = columns.iter().map(|c| c.y0).min().unwrap();
        let bar_top = drain_bottom - li_sp;
        let source_li = Rect::new(columns[0].x0, bar_top - li_w, columns[nf as usize - (nf as usize % 2)].x1, bar_top);
        for (k, c) in columns.iter_mut().enumerate() {
            if k % 2 == 0 {
                c.y0 = source_li.y0;
            }
            lay.add(Layer::Li1, *c);
        }
        lay.add(Layer::Li1, source_li);

        // Drains: one mcon per drain column and a met1 strap across them.
        let my = grid(p.w / 2 - mcon / 2);
        let drains: Vec<Rect> = (1..=nf)
            .step_by(2)
            .map(|k| Rect::new(col_x(k) - mcon / 2, my, col_x(k) + mcon / 2, my + mcon))
            .collect();
        for m in &drains {
            lay.add(Layer::Mcon, *m);
        }
        let drain_m1 = Rect::new(drains[0].x0 - m1_encl_1d, my - m1_encl, drains[drains.len() - 1].x1 + m1_encl_1d, my + mcon + m1_encl);
        let drain_m1 = area_at_least(drain_m1, t.nm("m1.6"), t.nm("m1.1"));
        lay.add(Layer::Met1, drain_m1);

        // Implants and wells around the diffusion.
        let (sdm, sdm_rule) = if p.kind.is_p() { (Layer::Psdm, "psd.5a") } else { (Layer::Nsdm, "nsd.5a") };
        let sdm_rect = at_least(diff.grow(t.nm(sdm_rule)), t.nm(if p.kind.is_p() { "psd.1" } else { "nsd.1" }));
        lay.add(sdm, sdm_rect);
        if p.kind.is_p() {
            lay.add(Layer::Nwell, at_least(diff.grow(t.nm("difftap.8")), t.nm("nwell.1")));
        }
        match p.kind {
            MosKind::PfetHvt => lay.add(Layer::Hvtp, at_least(diff.grow(t.nm("hvtp.3")), t.nm("hvtp.1"))),
            MosKind::NfetLvt | MosKind::PfetLvt => lay.add(Layer::Lvtn, at_least(diff.grow(t.nm("lvtn.4b")), t.nm("lvtn.1a"))),
            _ => {}
        }

        let mut m = Mos { params: p, layout: lay, gate_li, source_li, drain_m1, diff, columns };
        if p.gate == GateSide::Bottom {
            m.flip_y();
        }
        Ok(m)
    }

    fn flip_y(&mut self) {
        let f = |r: &mut Rect| *r = r.mirror_y(0);
        for s in &mut self.layout.shapes {
            f(&mut s.rect);
        }
        for r in [&mut self.gate_li, &mut self.source_li, &mut self.drain_m1, &mut self.diff].into_iter().chain(self.columns.iter_mut()) {
            f(r);
        }
    }

    /// Moves the device by (dx, dy).
    pub fn translate(&mut self, dx: i64, dy: i64) {
        for s in &mut self.layout.shapes {
            s.rect = s.rect.translate(dx, dy);
        }
        for r in [&mut self.gate_li, &mut self.source_li, &mut self.drain_m1, &mut self.diff].into_iter().chain(self.columns.iter_mut()) {
            *r = r.translate(dx, dy);
        }
    }
}

