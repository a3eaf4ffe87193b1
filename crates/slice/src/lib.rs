//! The 8-bit register slice (issue 7), assembled from cells drawn by the same placement model and
//! template as every single cell (`cells::build`): this crate only names the cells, places them and
//! draws the short wires between their edge pins.
//!
//! Floorplan (rows of the 5.44 um bit pitch, bottom to top; odd rows mirrored about x so neighbouring
//! bits share their met1 rails, and nwell / implant edges stay on every row's mid-line):
//!
//! ```text
//!   row 8      fill (clk, clkb spines continue) | slicegen | fill               <- CLK pin (met2, top edge)
//!   row 1..7   slicebit i | parxor i | channel (2 met2 columns; PAR pin in row 7)
//!   row 0      slicebit 0 | fill     | channel
//! ```
//!
//! * slicebit (schematics/slicebit.cdl, one cell: change detector + chain-less CPSFF, three floorplan
//!   blocks): D and Q on li1 at the slice's left edge, QB on its right edge; CLK and CLKDB on full-height
//!   met2 spines at the same x in every row, so the eight bits' spines are the slice's clk and clkb spines.
//! * slicegen (schematics/slicegen.cdl): the shared CLKDB generator in row 8, right of the spines; li1
//!   wires join its CLK / CLKDB edge pins to the spines (mcon, met1 pad, via).
//! * parity column: parxor (schematics/xor2.cdl with A on the left edge, B and X on the right) in rows
//!   1..7; A abuts the bit's QB strip (one li1 wire between the facing strips). The ripple
//!   P_k = QB_k xor P_(k-1) (P_0 = QB0, P_7 = PAR) runs up the channel on two alternating met2 columns.
//! * every row keeps its cells' own tap bands (at least one substrate and one well tap per bit); the fill
//!   is tap cells. The spines stop 70 nm inside the slice's bottom and top edges, so slices abutted in y
//!   keep their clock nets apart.

use std::path::Path;

use cells::template::{HEIGHT, M2_END, M2_HALF, RAIL_HALF, SITE, TRACKS, TRUNK_END, TRUNK_HALF};
use cells::{Cell, CellSpec};
use geom::{Label, Layer, Layout, Orient, Rect};
use place::{EdgePin, Half, Side};
use rules::RuleTable;

pub const BITS: usize = 8;
/// met2 kept inside the slice's top and bottom edges (half of m2.2, so abutted slices keep 140 nm).
pub const EDGE_KEEP: i64 = 70;
/// Channel right of the parity column, in sites: two met2 columns of the parity ripple, the VGND and
/// VPWR straps, the PAR pin strip.
pub const CHANNEL_SITES: i64 = 6;

fn pin(name: &str, side: Side, half: Half) -> (String, EdgePin) {
    (name.to_string(), EdgePin { side, half })
}

fn strings(v: &[&str]) -> Vec<String> {
    v.iter().map(|s| s.to_string()).collect()
}

/// The three cells of the slice, as placement problems of the shared model (work files under
/// `work/<cell>`).
pub fn specs(repo: &Path, work: &Path) -> [CellSpec; 3] {
    use Half::*;
    use Side::*;
    let cdl = |f: &str| repo.join(format!("schematics/{f}.cdl")).to_string_lossy().into_owned();
    let base = |name: &str, file: &str, subckt: &str| CellSpec {
        name: name.into(),
        cdl: cdl(file),
        subckt: subckt.into(),
        clock_nets: vec![],
        spine_nets: vec![],
        critical_nets: vec![],
        edge_pins: vec![],
        internal_pins: vec![],
        max_right: None,
        blocks: vec![],
        effort_s: 30.0,
        workdir: work.join(name),
    };
    // slicebit: flop core | enable latch + clock AND | comparator. GCLK (flop M5) and the enable chain
    // EQL -> X -> Y stay between neighbouring blocks; X, Y and EQL are weighed like clock nets, as in
    // the chgdet cell (setup and the CLK -> GCLK delay).
    let ff = ["M1", "M2", "M7", "M3", "M4", "M8", "M5", "M6", "MIDN", "MIDP", "MQN", "MQPa", "MQPb", "MKN", "MKP"];
    let latch = ["P1E", "P1C", "N1E", "P2C", "N2X", "N2C", "KP", "KN", "GN", "GP"];
    let comp = ["MN1", "MN2", "MP1", "MP2", "EN1", "EN2", "EN3", "EP1", "EP2", "EP3"];
    let names = |pre: &str, v: &[&str]| v.iter().map(|d| format!("X{pre}_{d}")).collect::<Vec<_>>();
    let bit = CellSpec {
        clock_nets: strings(&["CLK", "CLKDB", "GCLK"]),
        spine_nets: strings(&["CLK", "CLKDB"]),
        critical_nets: strings(&["cd_X", "cd_Y", "cd_EQL"]),
        edge_pins: vec![pin("D", Left, N), pin("Q", Left, P), pin("QB", Right, Any)],
        blocks: vec![names("ff", &ff), names("cd", &latch), names("cd", &comp)],
        effort_s: 60.0,
        ..base("orslice_slicebit", "slicebit", "slicebit")
    };
    let xor = CellSpec { edge_pins: vec![pin("A", Left, Any), pin("B", Right, N), pin("X", Right, P)], ..base("orslice_parxor", "xor2", "xor2") };
    let gen = CellSpec {
        clock_nets: strings(&["CLK", "CLKDB"]),
        edge_pins: vec![pin("CLK", Left, N), pin("CLKDB", Left, P)],
        ..base("orslice_slicegen", "slicegen", "slicegen")
    };
    [bit, xor, gen]
}

/// The cells the slice is made of.
pub struct Parts<'a> {
    pub bit: &'a Cell,
    pub xor: &'a Cell,
    pub gen: &'a Cell,
    pub tap: &'a Layout,
}

#[derive(Clone, Debug)]
pub struct Slice {
    pub layout: Layout,
    pub width: i64,
    pub height: i64,
    /// x of the clk and clkb spines.
    pub x_clk: i64,
    pub x_clkdb: i64,
    /// x of the generator and of the parity column.
    pub x_gen: i64,
    pub x_parity: i64,
}

fn orient(row: usize) -> Orient {
    if row % 2 == 0 {
        Orient::N
    } else {
        Orient::FS
    }
}

/// Absolute y of height `y` of a cell placed in row `row` (mirrored rows count from their top).
fn row_y(row: usize, y: i64) -> i64 {
    let y0 = row as i64 * HEIGHT;
    if row % 2 == 0 {
        y0 + y
    } else {
        y0 + HEIGHT - y
    }
}

/// The pin rectangle labelled `name` in a cell.
fn pin_rect(cell: &Layout, name: &str) -> Result<Rect, String> {
    cell.labels.iter().find(|l| l.text == name && l.pin.is_some()).and_then(|l| l.pin).ok_or_else(|| format!("{}: no pin {name}", cell.name))
}

/// Centre x of a pin strip after placing the cell at `dx` (orientations N/FS keep x).
fn strip_x(cell: &Layout, name: &str, dx: i64) -> Result<i64, String> {
    let r = pin_rect(cell, name)?;
    Ok((r.x0 + r.x1) / 2 + dx)
}

/// Checks that an li1 wire of half-width `h` at absolute height `y` lands inside the pin strip `name`
/// of `cell` placed in row `row`.
fn lands(cell: &Layout, name: &str, row: usize, y: i64, h: i64) -> Result<(), String> {
    let r = pin_rect(cell, name)?;
    let (a, b) = (row_y(row, r.y0), row_y(row, r.y1));
    if y - h < a.min(b) || y + h > a.max(b) {
        return Err(format!("{}: pin {name} does not reach height {} um in row {row}", cell.name, geom::um(y)));
    }
    Ok(())
}

/// Places `cell` and renames its labels: `rename` gives the new net name and whether it stays a pin.
fn put(top: &mut Layout, cell: &Layout, o: Orient, dx: i64, dy: i64, rename: &dyn Fn(&str) -> (String, bool)) {
    let mut tmp = Layout::new("tmp");
    tmp.place(cell, o, dx, dy, "");
    top.shapes.extend(tmp.shapes);
    for l in tmp.labels {
        let (text, keep_pin) = rename(&l.text);
        top.labels.push(Label { text, pin: if keep_pin { l.pin } else { None }, ..l });
    }
}

/// Tap cells side by side over [x0, x1) in a row: the fill of the slice (bands only, no labels).
fn fill(top: &mut Layout, tap: &Layout, row: usize, x0: i64, x1: i64) {
    let mut x = x0;
    while x < x1 {
        let mut tmp = Layout::new("tmp");
        tmp.place(tap, orient(row), x, row as i64 * HEIGHT, "");
        top.shapes.extend(tmp.shapes);
        x += SITE;
    }
}

/// The shapes that take an li1 wire at height `y` onto a met2 column at `x`: mcon, met1 pad, via.
fn drop_to_met2(t: &RuleTable, lay: &mut Layout, x: i64, y: i64) {
    let (mcon, via) = (t.nm("ct.1"), t.nm("via.1a"));
    lay.add(Layer::Mcon, Rect::centered(x, y, mcon, mcon));
    lay.add(Layer::Met1, Rect::centered(x, y, 2 * TRUNK_END, 2 * TRUNK_HALF));
    lay.add(Layer::Via, Rect::centered(x, y, via, via));
}

/// A horizontal li1 wire of minimum width from x0 to x1 (strip centres) at height y.
fn li_wire(t: &RuleTable, lay: &mut Layout, x0: i64, x1: i64, y: i64) {
    let h = t.nm("li.1");
    lay.add(Layer::Li1, Rect::new(x0.min(x1) - h / 2, y - h / 2, x0.max(x1) + h / 2, y - h / 2 + h));
}

/// A vertical met2 wire at x between two via heights (with the template's end reach).
fn m2_vertical(lay: &mut Layout, x: i64, ya: i64, yb: i64) {
    lay.add(Layer::Met2, Rect::new(x - M2_HALF, ya.min(yb) - M2_END, x + M2_HALF, ya.max(yb) + M2_END));
}

/// Net names in the slice: ports keep theirs (D0, Q0, ...), internal nets get the instance prefix
/// (schematics/slice8.cdl names: QB0, CLKDB; the rest is internal to one bit).
fn bit_name(i: usize, n: &str) -> (String, bool) {
    match n {
        "D" | "Q" => (format!("{n}{i}"), true),
        "QB" => (format!("QB{i}"), false),
        "CLK" | "CLKDB" => (n.to_string(), false),
        "VPWR" | "VGND" => (n.to_string(), true),
        _ => (format!("b{i}_{n}"), false),
    }
}

/// The parity chain net leaving row k (P_0 = QB0, P_7 = PAR).
pub fn chain(k: usize) -> String {
    match k {
        0 => "QB0".into(),
        k if k == BITS - 1 => "PAR".into(),
        k => format!("P{k}"),
    }
}

pub fn assemble(t: &RuleTable, p: &Parts) -> Result<Slice, String> {
    let (bit, xor, gen) = (&p.bit.layout, &p.xor.layout, &p.gen.layout);
    let w_bit = bit.boundary.ok_or("slicebit has no boundary")?.width();
    let w_xor = xor.boundary.ok_or("parxor has no boundary")?.width();
    let w_gen = gen.boundary.ok_or("slicegen has no boundary")?.width();
    let spine = |n: &str| p.bit.spines.iter().find(|(s, _)| s == n).map(|(_, x)| *x).ok_or_else(|| format!("slicebit: no {n} spine"));
    let (x_clk, x_clkdb) = (spine("CLK")?, spine("CLKDB")?);
    let li_half = t.nm("li.1") / 2;
    // The generator sits right of both spines: its trunks start TRUNK_END left of its pin strip (80 nm
    // inside the cell); our met1 pads on the spines end TRUNK_END right of them; m1.2 between.
    let x_gen_min = x_clk.max(x_clkdb) + 2 * TRUNK_END + t.nm("m1.2");
    let x_gen = (x_gen_min + SITE - 1) / SITE * SITE;
    let x_par = w_bit;
    let x_ch = w_bit + w_xor;
    let width = (x_ch + CHANNEL_SITES * SITE).max(x_gen + w_gen);
    let height = (BITS as i64 + 1) * HEIGHT;
    let mut top = Layout::new("orslice_slice8");
    top.boundary = Some(Rect::new(0, 0, width, height));

    // ---- bits, parity column, channel fill
    for i in 0..BITS {
        let y0 = i as i64 * HEIGHT;
        put(&mut top, bit, orient(i), 0, y0, &|n| bit_name(i, n));
        if i == 0 {
            fill(&mut top, p.tap, i, x_par, x_ch);
        } else {
            let (b, x) = (chain(i - 1), chain(i));
            put(&mut top, xor, orient(i), x_par, y0, &|n| match n {
                "A" => (format!("QB{i}"), false),
                "B" => (b.clone(), false),
                "X" => (x.clone(), false),
                "VPWR" | "VGND" => (n.to_string(), true),
                _ => (format!("p{i}_{n}"), false),
            });
        }
        fill(&mut top, p.tap, i, x_ch, width);
    }
    // ---- generator row
    let gr = BITS;
    fill(&mut top, p.tap, gr, 0, x_gen);
    put(&mut top, gen, orient(gr), x_gen, gr as i64 * HEIGHT, &|n| match n {
        "CLK" | "CLKDB" => (n.to_string(), false),
        "VPWR" | "VGND" => (n.to_string(), true),
        _ => (format!("g_{n}"), false),
    });
    fill(&mut top, p.tap, gr, x_gen + w_gen, width);

    // ---- spines: off the bottom edge; continued into the generator row
    for x in [x_clk, x_clkdb] {
        for s in top.shapes.iter_mut() {
            if s.layer == Layer::Met2 && s.rect.x0 == x - M2_HALF && s.rect.x1 == x + M2_HALF && s.rect.y0 == 0 {
                s.rect.y0 = EDGE_KEEP;
            }
        }
    }
    let gen_pin_x = strip_x(gen, "CLK", x_gen)?;
    let y_clk = row_y(gr, TRACKS[1]);
    let y_clkdb = row_y(gr, TRACKS[9]);
    for (name, x, y) in [("CLK", x_clk, y_clk), ("CLKDB", x_clkdb, y_clkdb)] {
        lands(gen, name, gr, y, li_half)?;
        li_wire(t, &mut top, x, gen_pin_x, y);
        drop_to_met2(t, &mut top, x, y);
    }
    let gen_y0 = gr as i64 * HEIGHT;
    top.add(Layer::Met2, Rect::new(x_clk - M2_HALF, gen_y0, x_clk + M2_HALF, height - EDGE_KEEP));
    top.pin(Layer::Met2, "CLK", Rect::new(x_clk - M2_HALF, height - EDGE_KEEP - 2 * M2_END, x_clk + M2_HALF, height - EDGE_KEEP));
    top.add(Layer::Met2, Rect::new(x_clkdb - M2_HALF, gen_y0, x_clkdb + M2_HALF, y_clkdb + M2_END));

    // ---- parity: QB_i -> A_i across the abutment, the ripple up the channel, the PAR pin
    let qb_x = strip_x(bit, "QB", 0)?;
    let a_x = strip_x(xor, "A", x_par)?;
    let xr = strip_x(xor, "X", x_par)?;
    if strip_x(xor, "B", x_par)? != xr {
        return Err("parxor: pins B and X are not in one right-edge column".into());
    }
    let cols = [x_ch + SITE, x_ch + 2 * SITE];
    let x_parpin = width - SITE / 2;
    if x_gen + w_gen > cols[0] - SITE {
        return Err(format!("slice8: the generator row ({} um) reaches into the channel at {} um", geom::um(x_gen + w_gen), geom::um(x_ch)));
    }
    for i in 1..BITS {
        let y = row_y(i, TRACKS[5]);
        lands(bit, "QB", i, y, li_half)?;
        lands(xor, "A", i, y, li_half)?;
        li_wire(t, &mut top, qb_x, a_x, y);
    }
    for k in 0..BITS - 1 {
        let col = cols[k % 2];
        // leaving row k: QB0 (row 0, across the empty parity slot) or X of row k; entering row k+1 at B
        let (y_out, from_x) = if k == 0 {
            let y = row_y(0, TRACKS[5]);
            lands(bit, "QB", 0, y, li_half)?;
            (y, qb_x)
        } else {
            let y = row_y(k, TRACKS[8]);
            lands(xor, "X", k, y, li_half)?;
            (y, xr)
        };
        let y_in = row_y(k + 1, TRACKS[2]);
        lands(xor, "B", k + 1, y_in, li_half)?;
        li_wire(t, &mut top, from_x, col, y_out);
        drop_to_met2(t, &mut top, col, y_out);
        m2_vertical(&mut top, col, y_out, y_in);
        drop_to_met2(t, &mut top, col, y_in);
        li_wire(t, &mut top, xr, col, y_in);
    }
    // ---- supply straps: every row's rails are separate met1 shapes; one met2 strap per supply, with a
    // via on each of its rails, makes VGND and VPWR one net each inside the slice.
    let via = t.nm("via.1a");
    for (k, x) in [(0, x_ch + 3 * SITE), (1, x_ch + 4 * SITE)] {
        let ys: Vec<i64> = (0..=BITS as i64 + 1).filter(|r| r % 2 == k).map(|r| r * HEIGHT).collect();
        for &y in &ys {
            top.add(Layer::Via, Rect::centered(x, y, via, via));
        }
        let (y0, y1) = (ys[0], ys[ys.len() - 1]);
        top.add(Layer::Met2, Rect::new(x - M2_HALF, y0 - M2_END, x + M2_HALF, y1 + M2_END));
    }
    let y_par = row_y(BITS - 1, TRACKS[8]);
    lands(xor, "X", BITS - 1, y_par, li_half)?;
    li_wire(t, &mut top, xr, x_parpin, y_par);
    let par = Rect::new(x_parpin - li_half, y_par - 400, x_parpin + li_half, y_par + 400);
    top.add(Layer::Li1, par);
    top.pin(Layer::Li1, "PAR", par);
    dedup(&mut top);
    Ok(Slice { layout: top, width, height, x_clk, x_clkdb, x_gen, x_parity: x_par })
}

fn dedup(lay: &mut Layout) {
    let mut seen = std::collections::BTreeSet::new();
    lay.shapes.retain(|s| seen.insert((s.layer, s.rect)));
}

/// The slice abutted to itself (side by side) and to its mirror about either axis: the DRC vehicles
/// (stacked unmirrored, nine rows would put VPWR on VGND). Labels dropped.
pub fn abutments(s: &Layout) -> Vec<Layout> {
    let b = s.boundary.expect("slice boundary");
    let (w, h) = (b.width(), b.height());
    let mut out = Vec::new();
    for (name, places) in [
        ("self_x", vec![(Orient::N, 0, 0), (Orient::N, w, 0)]),
        ("mirror_x", vec![(Orient::N, 0, 0), (Orient::FN, w, 0)]),
        ("mirror_y", vec![(Orient::N, 0, 0), (Orient::FS, 0, h)]),
    ] {
        let mut top = Layout::new(format!("{}_{name}", s.name));
        let (mut bw, mut bh) = (0, 0);
        for (o, x, y) in places {
            top.place(s, o, x, y, "");
            bw = bw.max(x + w);
            bh = bh.max(y + h);
        }
        top.labels.clear();
        top.boundary = Some(Rect::new(0, 0, bw, bh));
        out.push(top);
    }
    out
}

/// Geometric check: no via on a spine column sits on a met1 rail (the spines carry CLK and CLKDB only
/// and cross every rail on met2). Returns the offending vias.
pub fn spine_clear_of_rails(s: &Slice) -> Vec<String> {
    let mut out = Vec::new();
    for x in [s.x_clk, s.x_clkdb] {
        for v in s.layout.rects(Layer::Via) {
            if v.x0 < x + M2_HALF && v.x1 > x - M2_HALF {
                let (_, cy) = v.center();
                let on_rail = (0..=BITS as i64 + 1).any(|r| (cy - r * HEIGHT).abs() < RAIL_HALF + v.height() / 2);
                if on_rail {
                    out.push(format!("via at ({}, {}) um joins the spine at x {} um to a met1 rail", geom::um(v.x0), geom::um(cy), geom::um(x)));
                }
            }
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bare(x_clk: i64) -> Slice {
        let mut lay = Layout::new("s");
        lay.boundary = Some(Rect::new(0, 0, 10_000, (BITS as i64 + 1) * HEIGHT));
        lay.add(Layer::Met2, Rect::new(x_clk - M2_HALF, EDGE_KEEP, x_clk + M2_HALF, 2 * HEIGHT));
        // a via on the spine at a track, away from the rails: allowed
        lay.add(Layer::Via, Rect::centered(x_clk, HEIGHT + TRACKS[3], 150, 150));
        Slice { layout: lay, width: 10_000, height: (BITS as i64 + 1) * HEIGHT, x_clk, x_clkdb: x_clk + 2000, x_gen: 0, x_parity: 0 }
    }

    #[test]
    fn spine_via_on_a_rail_is_caught() {
        let mut s = bare(3000);
        assert!(spine_clear_of_rails(&s).is_empty());
        s.layout.add(Layer::Via, Rect::centered(3000, 2 * HEIGHT - 100, 150, 150));
        let found = spine_clear_of_rails(&s);
        assert_eq!(found.len(), 1, "{found:?}");
        // a via next to (not on) the spine column is not the spine's
        let mut s = bare(3000);
        s.layout.add(Layer::Via, Rect::centered(3000 + 2 * M2_HALF + 100, 2 * HEIGHT, 150, 150));
        assert!(spine_clear_of_rails(&s).is_empty());
    }

    #[test]
    fn chain_names_follow_the_schematic() {
        assert_eq!(chain(0), "QB0");
        assert_eq!(chain(3), "P3");
        assert_eq!(chain(BITS - 1), "PAR");
    }

    #[test]
    fn mirrored_rows_count_from_their_top() {
        assert_eq!(row_y(0, 100), 100);
        assert_eq!(row_y(1, 100), 2 * HEIGHT - 100);
        assert_eq!(row_y(2, 100), 2 * HEIGHT + 100);
    }

    #[test]
    fn abutment_views_tile_without_overlap() {
        let mut s = Layout::new("orslice_slice8");
        s.boundary = Some(Rect::new(0, 0, 1000, 3000));
        s.add(Layer::Met1, Rect::new(0, 0, 100, 100));
        s.label(Layer::Met1, "X", (50, 50));
        let v = abutments(&s);
        let names: Vec<&str> = v.iter().map(|l| l.name.as_str()).collect();
        assert_eq!(names, ["orslice_slice8_self_x", "orslice_slice8_mirror_x", "orslice_slice8_mirror_y"]);
        assert_eq!(v[0].boundary, Some(Rect::new(0, 0, 2000, 3000)));
        assert_eq!(v[1].shapes[1].rect, Rect::new(1900, 0, 2000, 100));
        assert_eq!(v[2].shapes[1].rect, Rect::new(0, 5900, 100, 6000));
        assert!(v.iter().all(|l| l.labels.is_empty()));
    }
}
