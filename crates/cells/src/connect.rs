//! Connectivity read back from the drawn shapes, independent of the placement model: conductors merged
//! per layer, joined through licon, mcon and via cuts; transistors found where poly crosses diff. The
//! result is compared with the hand-written schematic by net name (every net carries a label).

use std::collections::{BTreeMap, BTreeSet};

use geom::{Layer, Layout, Rect};
use netlist::Subckt;
use rules::region::Region;

/// A transistor recognised in the layout: model, W, L (nm), gate net and the two diffusion nets.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct FoundDevice {
    pub model: String,
    pub w: i64,
    pub l: i64,
    pub g: String,
    pub sd: [String; 2],
}

struct Dsu(Vec<usize>);
impl Dsu {
    fn find(&mut self, a: usize) -> usize {
        let mut r = a;
        while self.0[r] != r {
            r = self.0[r];
        }
        let mut x = a;
        while self.0[x] != r {
            let n = self.0[x];
            self.0[x] = r;
            x = n;
        }
        r
    }
    fn union(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            self.0[ra] = rb;
        }
    }
}

/// Conductor pieces: (layer, rect). Diffusion is split at gates into source/drain pieces.
fn pieces(lay: &Layout) -> Vec<(Layer, Rect)> {
    let mut out = Vec::new();
    let poly = Region::from_rects(lay.rects(Layer::Poly));
    let sd = Region::from_rects(lay.rects(Layer::Diff)).sub(&poly);
    for s in sd.shapes() {
        for r in s.rects {
            out.push((Layer::Diff, r));
        }
    }
    for layer in [Layer::Tap, Layer::Poly, Layer::Li1, Layer::Met1, Layer::Met2] {
        for r in Region::from_rects(lay.rects(layer)).rects() {
            out.push((layer, r));
        }
    }
    out
}

/// The conductor pieces and their grouping into nets (same-layer touch, then the cuts).
fn conductors(lay: &Layout) -> (Vec<(Layer, Rect)>, Dsu) {
    let ps = pieces(lay);
    let mut dsu = Dsu((0..ps.len()).collect());
    // Same-layer touching pieces are one conductor.
    for i in 0..ps.len() {
        for j in (i + 1)..ps.len() {
            if ps[i].0 == ps[j].0 && ps[i].1.touches(&ps[j].1) && overlap_or_edge(&ps[i].1, &ps[j].1) {
                dsu.union(i, j);
            }
        }
    }
    // Cuts join the layers they connect.
    let joins = [(Layer::Licon1, vec![Layer::Diff, Layer::Tap, Layer::Poly], Layer::Li1), (Layer::Mcon, vec![Layer::Li1], Layer::Met1), (Layer::Via, vec![Layer::Met1], Layer::Met2)];
    for (cut, below, above) in &joins {
        for c in lay.rects(*cut) {
            let hit = |l: Layer| ps.iter().position(|(pl, r)| *pl == l && r.overlaps(c));
            let lower = below.iter().find_map(|&l| hit(l));
            let upper = hit(*above);
            if let (Some(a), Some(b)) = (lower, upper) {
                dsu.union(a, b);
            }
        }
    }
    (ps, dsu)
}

/// The li1, met1 and met2 pieces of every labelled net, by net name: what a LEF pin may offer the
/// router (an edge pin's whole net, not only its label shape).
pub fn net_shapes(lay: &Layout) -> BTreeMap<String, Vec<(Layer, Rect)>> {
    net_shapes_on(lay, &[Layer::Li1, Layer::Met1, Layer::Met2])
}

/// `net_shapes` on the given conductor layers (diff, tap, poly, li1, met1, met2). The pieces of a layer do not
/// overlap (merged, then cut into rectangles), so their areas add up.
pub fn net_shapes_on(lay: &Layout, layers: &[Layer]) -> BTreeMap<String, Vec<(Layer, Rect)>> {
    let (ps, mut dsu) = conductors(lay);
    let mut root_name: BTreeMap<usize, String> = BTreeMap::new();
    for l in &lay.labels {
        let p = Rect::new(l.at.0, l.at.1, l.at.0, l.at.1);
        if let Some(i) = ps.iter().position(|(pl, r)| *pl == l.layer && r.touches(&p)) {
            root_name.entry(dsu.find(i)).or_insert_with(|| l.text.clone());
        }
    }
    let mut out: BTreeMap<String, Vec<(Layer, Rect)>> = BTreeMap::new();
    for i in 0..ps.len() {
        if layers.contains(&ps[i].0) {
            if let Some(name) = root_name.get(&dsu.find(i)) {
                out.entry(name.clone()).or_default().push(ps[i]);
            }
        }
    }
    out
}

/// Net name of every piece (from labels), devices found, and problems (opens, shorts, unlabeled nets).
pub fn extract(lay: &Layout) -> (Vec<FoundDevice>, Vec<String>) {
    let (ps, mut dsu) = conductors(lay);
    // Name nets from labels; two names on one net is a short, one name on two nets an open.
    let mut problems = Vec::new();
    let mut name_of: BTreeMap<usize, String> = BTreeMap::new();
    let mut roots_of: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for l in &lay.labels {
        let p = Rect::new(l.at.0, l.at.1, l.at.0, l.at.1);
        let Some(i) = ps.iter().position(|(pl, r)| *pl == l.layer && r.touches(&p)) else {
            problems.push(format!("label {} on {} touches no shape", l.text, l.layer));
            continue;
        };
        let root = dsu.find(i);
        if let Some(other) = name_of.get(&root) {
            if other != &l.text {
                problems.push(format!("short: {} and {} are one net", other, l.text));
            }
        }
        name_of.insert(root, l.text.clone());
        roots_of.entry(l.text.clone()).or_default().insert(root);
    }
    for (name, roots) in &roots_of {
        if roots.len() > 1 {
            problems.push(format!("open: net {name} is in {} pieces", roots.len()));
        }
    }
    let net = |i: usize, dsu: &mut Dsu, problems: &mut Vec<String>| -> String {
        let r = dsu.find(i);
        name_of.get(&r).cloned().unwrap_or_else(|| {
            problems.push(format!("unlabelled net at {} on {}", ps[i].1, ps[i].0));
            format!("?{r}")
        })
    };

    // Devices: each gate (poly over diff) with its poly and the diffusion pieces either side.
    let gates = Region::from_rects(lay.rects(Layer::Poly)).and(&Region::from_rects(lay.rects(Layer::Diff)));
    let hvtp = Region::from_rects(lay.rects(Layer::Hvtp));
    let lvtn = Region::from_rects(lay.rects(Layer::Lvtn));
    let psdm = Region::from_rects(lay.rects(Layer::Psdm));
    let mut devices = Vec::new();
    for g in gates.shapes() {
        let b = g.bbox;
        let poly_i = ps.iter().position(|(l, r)| *l == Layer::Poly && r.overlaps(&b)).unwrap();
        // The poly runs across the channel; diffusion lies on the two other sides.
        let vertical = ps.iter().any(|(l, r)| *l == Layer::Poly && r.contains(&b.grow_xy(0, 1)));
        let (side_a, side_b, w, l) = if vertical {
            (Rect::new(b.x0 - 1, b.y0, b.x0, b.y1), Rect::new(b.x1, b.y0, b.x1 + 1, b.y1), b.height(), b.width())
        } else {
            (Rect::new(b.x0, b.y0 - 1, b.x1, b.y0), Rect::new(b.x0, b.y1, b.x1, b.y1 + 1), b.width(), b.height())
        };
        let find = |s: &Rect| ps.iter().position(|(l, r)| *l == Layer::Diff && r.overlaps(s));
        let (Some(a), Some(c)) = (find(&side_a), find(&side_b)) else {
            problems.push(format!("gate at {b} lacks diffusion on one side"));
            continue;
        };
        let p_type = psdm.meets(&b);
        let model = match (p_type, hvtp.meets(&b), lvtn.meets(&b)) {
            (true, true, _) => "sky130_fd_pr__pfet_01v8_hvt",
            (true, _, true) => "sky130_fd_pr__pfet_01v8_lvt",
            (true, _, _) => "sky130_fd_pr__pfet_01v8",
            (false, _, true) => "sky130_fd_pr__nfet_01v8_lvt",
            (false, _, _) => "sky130_fd_pr__nfet_01v8",
        };
        let mut sd = [net(a, &mut dsu, &mut problems), net(c, &mut dsu, &mut problems)];
        sd.sort();
        devices.push(FoundDevice { model: model.into(), w, l, g: net(poly_i, &mut dsu, &mut problems), sd });
    }
    devices.sort();
    problems.sort();
    problems.dedup();
    (devices, problems)
}

/// Pieces that share area or an edge segment (a corner touch does not connect).
fn overlap_or_edge(a: &Rect, b: &Rect) -> bool {
    let ox = a.x0.max(b.x0) < a.x1.min(b.x1);
    let oy = a.y0.max(b.y0) < a.y1.min(b.y1);
    (ox && a.y0 <= b.y1 && b.y0 <= a.y1) || (oy && a.x0 <= b.x1 && b.x0 <= a.x1)
}

/// Compares the layout's devices with the schematic's; returns every difference (empty when equal).
pub fn compare(lay: &Layout, sch: &Subckt) -> Vec<String> {
    let (mut found, mut problems) = extract(lay);
    let mut want: Vec<FoundDevice> = sch
        .devices
        .iter()
        .map(|d| {
            let mut sd = [d.d.clone(), d.s.clone()];
            sd.sort();
            FoundDevice { model: d.model.clone(), w: d.w, l: d.l, g: d.g.clone(), sd }
        })
        .collect();
    want.sort();
    found.sort();
    for d in &want {
        if let Some(i) = found.iter().position(|f| f == d) {
            found.remove(i);
        } else {
            problems.push(format!("schematic device not in layout: {d:?}"));
        }
    }
    for f in found {
        problems.push(format!("layout device not in schematic: {f:?}"));
    }
    problems
}
