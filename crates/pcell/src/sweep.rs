//! The PCell sweep: every device kind x 1..4 fingers x three widths x two lengths, each placed beside
//! its bulk tap so the latch-up and well-tap rules hold, plus lone taps, rings and via stacks.

use geom::{Layer, Layout, Orient, Rect};
use rules::RuleTable;

use crate::{guard_ring, tap, via_stack, GateSide, Mos, MosKind, MosParams, TapKind};

pub const WIDTHS: [i64; 3] = [420, 650, 1000];

/// The two lengths swept per kind: the minimum and a long channel.
pub fn lengths(kind: MosKind) -> [i64; 2] {
    if kind == MosKind::PfetLvt {
        [350, 500]
    } else {
        [150, 500]
    }
}

/// A device with its bulk tap to the left and pins G, S, D, B, as a cell named after its parameters.
pub fn device_cell(t: &RuleTable, p: MosParams) -> Result<Layout, crate::ParamError> {
    let m = Mos::new(t, p)?;
    let kind = if p.kind.is_p() { TapKind::Well } else { TapKind::Substrate };
    let tp = tap(t, kind, 1);
    let tb = tp.bbox().unwrap();
    let tap_rect = tp.rects(Layer::Tap).next().copied().unwrap();
    let gap = t.nm("difftap.3/tap-diff");
    let mut lay = Layout::new(cell_name(&p));
    lay.shapes.extend(m.layout.shapes.iter().cloned());
    let tx = m.diff.x0 - gap - tap_rect.width();
    let ty = m.diff.y0 + (m.diff.height() - tap_rect.height()) / 2;
    lay.place(&tp, Orient::N, tx + (tb.x0 - tap_rect.x0), ty + (tb.y0 - tap_rect.y0), "");
    let tap_li = tp.rects(Layer::Li1).next().unwrap().translate(tx - tap_rect.x0, ty - tap_rect.y0);
    lay.pin(Layer::Li1, "G", m.gate_li);
    lay.pin(Layer::Li1, "S", m.source_li);
    lay.pin(Layer::Met1, "D", m.drain_m1);
    lay.pin(Layer::Li1, "B", tap_li);
    Ok(lay)
}

pub fn cell_name(p: &MosParams) -> String {
    let short = p.kind.model().trim_start_matches("sky130_fd_pr__");
    format!("{short}_w{}_l{}_nf{}{}", p.w, p.l, p.fingers, if p.gate == GateSide::Bottom { "_gb" } else { "" })
}

pub fn sweep_params() -> Vec<MosParams> {
    let mut v = Vec::new();
    for kind in MosKind::ALL {
        for fingers in 1..=4 {
            for w in WIDTHS {
                for l in lengths(kind) {
                    v.push(MosParams { kind, w, l, fingers, gate: GateSide::Top });
                }
            }
        }
    }
    // Gate contacts below the diffusion, once per kind.
    for kind in MosKind::ALL {
        v.push(MosParams { kind, w: 420, l: lengths(kind)[0], fingers: 2, gate: GateSide::Bottom });
    }
    v
}

/// Taps, rings and a via stack as cells of their own (a ring encloses a device of its polarity).
pub fn support_cells(t: &RuleTable) -> Vec<Layout> {
    let mut out = Vec::new();
    for (kind, cuts) in [(TapKind::Substrate, 1), (TapKind::Substrate, 3), (TapKind::Well, 1), (TapKind::Well, 3)] {
        out.push(tap(t, kind, cuts));
    }
    for (ring_kind, dev) in [(TapKind::Substrate, MosKind::Nfet), (TapKind::Well, MosKind::Pfet)] {
        let m = Mos::new(t, MosParams { kind: dev, w: 650, l: 150, fingers: 2, gate: GateSide::Top }).unwrap();
        let b = m.layout.bbox().unwrap();
        let keep = t.nm("difftap.3/tap-diff").max(t.nm("li.3")).max(t.nm("m1.2"));
        let inner = Rect::new(b.x0 - keep, b.y0 - keep, b.x1 + keep, b.y1 + keep);
        let mut lay = guard_ring(t, ring_kind, inner);
        lay.name = format!("{}_ring", if ring_kind == TapKind::Substrate { "p" } else { "n" });
        lay.shapes.extend(m.layout.shapes.iter().cloned());
        out.push(lay);
    }
    let mut vs = via_stack(t).layout;
    vs.name = "via_stack_li_m2".into();
    out.push(vs);
    out
}

/// The one-device netlist the sweep cell must extract to (X form with the kit's model names, W and L in
/// um; fingers as parallel devices, which netgen combines).
pub fn reference_netlist(name: &str, p: &MosParams) -> String {
    let mut s = format!("* {name}\n.subckt {name} G S D B\n");
    for f in 0..p.fingers {
        s += &format!("X{f} D G S B {} w={} l={}\n", p.kind.model(), geom::um(p.w), geom::um(p.l));
    }
    s + ".ends\n"
}

/// Places layouts in rows, 3 um apart, as one flat top cell (labels dropped: it is a DRC vehicle).
pub fn array<'a>(name: &str, cells: impl Iterator<Item = &'a Layout>) -> Layout {
    const GAP: i64 = 3000;
    const ROW_WIDTH: i64 = 60_000;
    let mut top = Layout::new(name);
    let (mut x, mut y, mut row_h) = (0, 0, 0);
    for c in cells {
        let b = c.bbox().unwrap();
        if x > 0 && x + b.width() > ROW_WIDTH {
            x = 0;
            y += row_h + GAP;
            row_h = 0;
        }
        let mut bare = c.clone();
        bare.labels.clear();
        bare.boundary = None;
        top.place(&bare, Orient::N, x, y, "");
        x += b.width() + GAP;
        row_h = row_h.max(b.height());
    }
    top
}
