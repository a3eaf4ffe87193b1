//! The cell's placement and routing as one constraint model, solved by OR-Tools CP-SAT.
//!
//! The cell template (drawn by the `cells` crate) is a gate matrix: nMOS in the lower row, pMOS in the
//! upper row, vertical poly gates on a column grid, source/drain contact columns between them. Positions
//! are counted in half-columns (`unit`): contact columns sit at even indices, gates at odd ones.
//! Routing is on horizontal met1 tracks ("trunks", at most one per net on each side of the mid-line)
//! and vertical met2 segments at gate columns (a gate pad up or down to a trunk, and the link between a
//! net's two trunks). Clock nets may own a full-height met2 spine.
//!
//! The model decides device order, left/right orientation (which decides diffusion sharing), the
//! track and extent of every trunk, how each gate is reached, and where links and spines go. It
//! minimises clock-net wire capacitance and clocked gate poly first, then cell width.

use std::fmt;
use std::time::Instant;

mod cp;

pub use cp::{PendingRecord, RecordUse};
use cp::{Lin, Lit, Model, Outcome, Var};

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Row {
    N,
    P,
}

#[derive(Clone, Debug)]
pub struct Transistor {
    pub name: String,
    pub row: Row,
    pub gate: usize,
    /// The two diffusion terminals (order free: the model picks the orientation).
    pub sd: [usize; 2],
    /// Gate columns the device spans (1 unless its L needs a wider pitch).
    pub span: i64,
    /// Width and length: a pMOS may take the nMOS poly of its column only when the lengths agree.
    pub w: i64,
    pub l: i64,
    /// True when the gate is on a clock net (its gate poly counts in the objective).
    pub clocked: bool,
    /// Block index: devices of a lower block lie left of those of a higher block (the designer's
    /// floorplan of a large cell as an assembly of sub-blocks); all 0 for one free block.
    pub block: usize,
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

/// Which part of the edge a pin strip covers: the whole height (reachable from every track), or the
/// nMOS / pMOS half (reachable from that half's tracks).
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Half {
    Any,
    N,
    P,
}

/// An li1 pin strip on a cell edge.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct EdgePin {
    pub side: Side,
    pub half: Half,
}

#[derive(Clone, Debug)]
pub struct Net {
    pub name: String,
    /// VGND/VPWR: reached by the source straps directly, never routed.
    pub supply: Option<Row>,
    pub clock: bool,
    /// Carried by a full-height met2 spine.
    pub spine: bool,
    /// A spine that also lands on this row's rail (a supply reached from the other row).
    pub rail_join: Option<Row>,
    pub edge: Option<EdgePin>,
}

/// Track heights and spacing of the template, in nm (the model only compares them).
#[derive(Clone, Debug)]
pub struct Tracks {
    /// All track centre heights, bottom to top.
    pub y: Vec<i64>,
    /// Index of the track through the nMOS / pMOS gate contacts.
    pub mid_n: usize,
    pub mid_p: usize,
    /// Minimum centre-to-centre height between met2 segment ends of different nets in one column.
    pub vertical_gap: i64,
    /// Half-column pitch in nm (for wire lengths).
    pub unit_nm: i64,
    /// Heights of the vias onto the VGND and VPWR rails (where a supply-tied gate lands).
    pub rail_y: (i64, i64),
    /// The track (if any) near the VGND / VPWR rail whose trunks must keep two half-columns from a rail
    /// via's column (the via's met1 tab reaches towards it).
    pub tab_tracks: (Option<usize>, Option<usize>),
}

/// Capacitance weights per nm of wire/poly length, in the objective's integer units.
#[derive(Clone, Debug)]
pub struct Weights {
    pub met1_per_nm: i64,
    pub met2_per_nm: i64,
    /// Extra clocked gate poly when a pMOS gate shares the nMOS poly through the mid band.
    pub shared_clock_poly: i64,
}

#[derive(Clone, Debug)]
pub struct Problem {
    pub transistors: Vec<Transistor>,
    pub nets: Vec<Net>,
    pub tracks: Tracks,
    pub weights: Weights,
    /// Pairs (i, j) of same-row devices allowed to share a contact column (same W, or a legal step).
    pub may_share: Vec<Vec<bool>>,
    /// Largest allowed right pin index (a width cap), if any.
    pub max_right: Option<i64>,
    /// Deterministic time (CP-SAT's machine-independent effort unit, roughly seconds) for the search.
    pub effort_s: f64,
    /// Where the model and the solver's response are written.
    pub workdir: std::path::PathBuf,
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum GateMode {
    /// The gate pad sits on its net's trunk (the mid track).
    Direct,
    /// A met2 segment from the pad to the net's n-side / p-side trunk.
    ToN,
    ToP,
    /// The pMOS gate is the nMOS poly of the same column, drawn through.
    Shared,
    /// The pad lies under the net's spine.
    Spine,
    /// A gate tied to a supply: a met2 segment from the pad to that rail.
    Rail,
}

impl GateMode {
    /// Every mode, in the order of each device's mode literals (`gm_direct_t` ... `gm_rail_t`).
    pub const ALL: [GateMode; 6] = [GateMode::Direct, GateMode::ToN, GateMode::ToP, GateMode::Shared, GateMode::Spine, GateMode::Rail];
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Trunk {
    pub track: usize,
    pub lo: i64,
    pub hi: i64,
}

#[derive(Clone, Debug, Default)]
pub struct NetRoute {
    pub trunk_n: Option<Trunk>,
    pub trunk_p: Option<Trunk>,
    /// Column of the met2 link between the two trunks.
    pub link: Option<i64>,
    pub spine: Option<i64>,
    /// Whether the edge pin attaches to the n-side trunk (else p-side).
    pub edge_on_n: bool,
}

#[derive(Clone, Debug)]
pub struct Solution {
    /// Left contact column of each device, and whether its terminals are flipped (sd[1] on the left).
    pub left: Vec<i64>,
    pub flip: Vec<bool>,
    pub gate_mode: Vec<GateMode>,
    pub routes: Vec<NetRoute>,
    /// Index of the right edge pin column (the left edge pin is at -2).
    pub right: i64,
    pub clock_cost: i64,
    pub solve_ms: u128,
    /// True when the optimiser proved the optimum within the time limit.
    pub optimal: bool,
    /// Whether a placement record was replayed, or why the model was searched.
    pub record: RecordUse,
    /// A searched answer for the record file, written by the caller once the drawn cell passed its checks.
    pub pending_record: Option<PendingRecord>,
}

impl Solution {
    pub fn left_net(&self, p: &Problem, t: usize) -> usize {
        p.transistors[t].sd[self.flip[t] as usize]
    }
    pub fn right_net(&self, p: &Problem, t: usize) -> usize {
        p.transistors[t].sd[1 - self.flip[t] as usize]
    }
    pub fn gate_col(&self, p: &Problem, t: usize) -> i64 {
        self.left[t] + p.transistors[t].span
    }
    pub fn right_col(&self, p: &Problem, t: usize) -> i64 {
        self.left[t] + 2 * p.transistors[t].span
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum PlaceError {
    /// The model has no solution; names the constraint groups of an unsatisfiable core.
    Infeasible(Vec<String>),
    Timeout(f64),
    BadInput(String),
}

impl fmt::Display for PlaceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            PlaceError::Infeasible(g) => write!(f, "placement model infeasible: conflicting constraint groups {}", g.join(", ")),
            PlaceError::Timeout(s) => write!(f, "placement model found no solution within {s} s of deterministic solver time"),
            PlaceError::BadInput(s) => write!(f, "placement model input: {s}"),
        }
    }
}
impl std::error::Error for PlaceError {}

/// Named groups of constraints: each constraint carries its group's literal as an enforcement literal
/// and the literals are assumed true, so an infeasible model reports which groups conflict.
struct Groups {
    names: Vec<&'static str>,
    lits: Vec<Lit>,
}

impl Groups {
    fn lit(&mut self, m: &mut Model, name: &'static str) -> Lit {
        if let Some(i) = self.names.iter().position(|n| *n == name) {
            return self.lits[i];
        }
        let l = m.bool(&format!("group:{name}"));
        m.assume(l);
        self.names.push(name);
        self.lits.push(l);
        l
    }
}

/// One vertical met2 piece: column, two ends as track levels, net, the literals that make it exist.
struct Vertical {
    net: usize,
    x: Lin,
    ends: [Lin; 2],
    on: Vec<Lit>,
    full: bool,
    /// Lowest and highest level the piece can ever reach (pairs that can never meet need no constraint).
    reach: (i64, i64),
    /// The device whose gate it connects (its alternative pieces exclude each other).
    owner: Option<usize>,
    /// Floorplan blocks the piece stays within (first, last).
    blocks: (usize, usize),
}

/// Two block ranges with a whole block between them: their shapes are always two half-columns apart.
fn apart_blocks(a: (usize, usize), b: (usize, usize)) -> bool {
    a.1 + 1 < b.0 || b.1 + 1 < a.0
}

/// A variant of the model, to test its objective against answers it did not prefer: the same constraints,
/// searched (never through a record) without the objective, or with decisions of another answer kept or forbidden.
#[derive(Clone, Debug)]
pub struct Variant {
    /// Minimise the model's objective; false: the first feasible answer the solver reaches.
    pub minimise: bool,
    /// Decisions the answer must take.
    pub keep: Vec<Decision>,
    /// Decisions the answer must not take.
    pub avoid: Vec<Decision>,
    /// Deterministic time (CP-SAT's effort unit) for this search.
    pub effort: f64,
}

/// One decision of an answer, as `Variant` keeps or forbids it.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Decision {
    /// Device t's gate reached this way.
    GateMode(usize, GateMode),
    /// Device t's left contact column.
    Left(usize, i64),
    /// Device t's terminals flipped (`Solution::flip`).
    Flip(usize, bool),
}

/// How `solve_model` gets its answer.
enum Search<'a> {
    Record(Option<&'a std::path::Path>),
    Variant(&'a Variant),
}

pub fn solve(p: &Problem) -> Result<Solution, PlaceError> {
    solve_recorded(p, None)
}

/// `solve` through a placement record (see `cp::Model::solve_recorded`): a committed answer of the same
/// model is checked by the solver and reused instead of searched again.
pub fn solve_recorded(p: &Problem, record: Option<&std::path::Path>) -> Result<Solution, PlaceError> {
    solve_model(p, Search::Record(record))
}

/// The answer of a variant of `p`'s model (see `Variant`); its `clock_cost` is the model's expression, whose
/// length terms only bound the wire from above when nothing minimises them.
pub fn solve_variant(p: &Problem, v: &Variant) -> Result<Solution, PlaceError> {
    solve_model(p, Search::Variant(v))
}

fn solve_model(p: &Problem, search: Search) -> Result<Solution, PlaceError> {
    let start = Instant::now();
    validate(p)?;
    let mut m = Model::default();
    let mut g = Groups { names: vec![], lits: vec![] };
    let nt = p.transistors.len();
    let tr = &p.tracks;

    // Track levels: consecutive tracks closer than the vertical gap are one level apart, farther ones
    // two, so "met2 ends of different nets in one column are far enough apart" is "levels differ by 2".
    let step = |a: i64, b: i64| if (b - a).abs() >= tr.vertical_gap { 2 } else { 1 };
    let mut levels = vec![0i64];
    for i in 1..tr.y.len() {
        levels.push(levels[i - 1] + step(tr.y[i - 1], tr.y[i]));
    }
    let rail_level = (levels[0] - step(tr.rail_y.0, tr.y[0]), levels[tr.y.len() - 1] + step(tr.y[tr.y.len() - 1], tr.rail_y.1));
    let n_tracks: Vec<usize> = (0..=tr.mid_n).collect();
    let p_tracks: Vec<usize> = (tr.mid_p..tr.y.len()).collect();

    // ---- placement
    let bound: i64 = p.transistors.iter().map(|t| 2 * t.span + 4).sum::<i64>() + 4;
    let half: Vec<Var> = (0..nt).map(|t| m.int(0, bound / 2, &format!("lefthalf_{t}"))).collect();
    let left: Vec<Lin> = half.iter().map(|h| Lin::v(*h).scale(2)).collect();
    let flip: Vec<Lit> = (0..nt).map(|t| m.bool(&format!("flip_{t}"))).collect();
    let right_pin = m.int(0, bound + 2, "right_pin");
    let rp = Lin::v(right_pin);
    let span = |t: usize| p.transistors[t].span;
    let right_col = |t: usize| left[t].clone().add(2 * span(t));
    let gate_col = |t: usize| left[t].clone().add(span(t));
    let gc = g.lit(&mut m, "device columns");
    for t in 0..nt {
        m.le(&[gc], &right_col(t).add(2), &rp);
    }
    if let Some(cap) = p.max_right {
        let gw = g.lit(&mut m, "width cap");
        m.le(&[gw], &rp, &Lin::c(cap));
    }
    // "Terminal on this side of t is net n" as a literal (or a constant).
    let side_is = |m: &mut Model, t: usize, side: usize, n: usize| -> Option<Lit> {
        let [a, b] = p.transistors[t].sd;
        match (a == n, b == n) {
            (true, true) => Some(m.constant(true)),
            (true, false) => Some(if side == 0 { flip[t].not() } else { flip[t] }),
            (false, true) => Some(if side == 0 { flip[t] } else { flip[t].not() }),
            (false, false) => None,
        }
    };
    let gro = g.lit(&mut m, "row order");
    let gds = g.lit(&mut m, "diffusion sharing");
    for i in 0..nt {
        for j in (i + 1)..nt {
            if p.transistors[i].row != p.transistors[j].row {
                continue;
            }
            // Devices of different blocks keep the floorplan order: no order decision left to search.
            let (bi, bj) = (p.transistors[i].block, p.transistors[j].block);
            let o = if bi == bj { m.bool(&format!("order_{i}_{j}")) } else { m.constant(bi < bj) };
            for (a, b, lit) in [(i, j, o), (j, i, o.not())] {
                // b right of a: abutting with a shared column of one net, or two columns apart.
                m.le(&[gro, lit], &right_col(a), &left[b]);
                let abut = m.bool(&format!("abut_{a}_{b}"));
                let apart = m_apart(&mut m, gds, lit, &right_col(a), &left[b]);
                m.clause(&[gds, lit], &[abut, apart]);
                if !p.may_share[a][b] {
                    m.clause(&[gds], &[abut.not()]);
                }
                m.eq(&[gds, abut], &right_col(a), &left[b]);
                // The facing terminals must be one net: forbid every orientation pair where they differ.
                for fa in [false, true] {
                    for fb in [false, true] {
                        let net_a = p.transistors[a].sd[if fa { 0 } else { 1 }];
                        let net_b = p.transistors[b].sd[if fb { 1 } else { 0 }];
                        if net_a != net_b {
                            let la = if fa { flip[a].not() } else { flip[a] };
                            let lb = if fb { flip[b].not() } else { flip[b] };
                            m.clause(&[gds, abut], &[la, lb]);
                        }
                    }
                }
            }
        }
    }

    // ---- floorplan: each block spans [bl, br]; blocks follow each other left to right
    let nb = p.transistors.iter().map(|t| t.block).max().map_or(1, |b| b + 1);
    // (One block adds nothing to the model, so single-block cells keep their exact model.)
    let (mut bl, mut br): (Vec<Lin>, Vec<Lin>) = (vec![], vec![]);
    if nb > 1 {
        let gfp = g.lit(&mut m, "floorplan blocks");
        bl = (0..nb).map(|b| Lin::v(m.int(0, bound + 2, &format!("blockleft_{b}")))).collect();
        br = (0..nb).map(|b| Lin::v(m.int(0, bound + 2, &format!("blockright_{b}")))).collect();
        for t in 0..nt {
            let b = p.transistors[t].block;
            m.le(&[gfp], &bl[b], &left[t]);
            m.le(&[gfp], &right_col(t), &br[b]);
        }
        for b in 1..nb {
            m.le(&[gfp], &br[b - 1], &bl[b]);
        }
    }
    // Blocks each net touches; an edge pin stretches it to that edge, a spine to the whole cell.
    let net_blocks: Vec<(usize, usize)> = (0..p.nets.len())
        .map(|n| {
            let net = &p.nets[n];
            let bs: Vec<usize> = p.transistors.iter().filter(|t| t.gate == n || t.sd.contains(&n)).map(|t| t.block).collect();
            let (mut lo, mut hi) = (bs.iter().copied().min().unwrap_or(0), bs.iter().copied().max().unwrap_or(nb - 1));
            if net.spine || net.supply.is_some() {
                (lo, hi) = (0, nb - 1);
            }
            match net.edge.map(|e| e.side) {
                Some(Side::Left) => lo = 0,
                Some(Side::Right) => hi = nb - 1,
                None => {}
            }
            (lo, hi)
        })
        .collect();

    // ---- routing variables per net
    struct NetVars {
        en: [Lit; 2],
        track: [Vec<(usize, Lit)>; 2],
        lo: [Var; 2],
        hi: [Var; 2],
        link: Var,
        spine: Var,
        edge_on_n: Lit,
    }
    let nn = p.nets.len();
    let xmax = bound + 2;
    let nv: Vec<NetVars> = (0..nn)
        .map(|n| NetVars {
            en: [m.bool(&format!("en_n_{n}")), m.bool(&format!("en_p_{n}"))],
            track: [
                n_tracks.iter().map(|&k| (k, m.bool(&format!("tn_{n}_{k}")))).collect(),
                p_tracks.iter().map(|&k| (k, m.bool(&format!("tp_{n}_{k}")))).collect(),
            ],
            lo: [m.int(-2, xmax, &format!("lon_{n}")), m.int(-2, xmax, &format!("lop_{n}"))],
            hi: [m.int(-2, xmax, &format!("hin_{n}")), m.int(-2, xmax, &format!("hip_{n}"))],
            link: m.int(0, xmax / 2, &format!("linkhalf_{n}")),
            spine: m.int(0, xmax, &format!("spine_{n}")),
            edge_on_n: m.bool(&format!("edge_on_n_{n}")),
        })
        .collect();
    let level_of = |v: &NetVars, side: usize| -> Lin {
        let mut l = Lin::c(0);
        for (k, lit) in &v.track[side] {
            l = l.plus(&Lin::lit(*lit).scale(levels[*k]));
        }
        l
    };
    let on_track = |v: &NetVars, side: usize, k: usize| v.track[side].iter().find(|(t, _)| *t == k).map(|(_, l)| *l);
    let gnt = g.lit(&mut m, "net trunks");
    let gep = g.lit(&mut m, "edge pins");
    let gsp = g.lit(&mut m, "spines");
    let covers = |m: &mut Model, enf: &[Lit], v: &NetVars, side: usize, x: &Lin| {
        m.le(enf, &Lin::v(v.lo[side]), x);
        m.le(enf, x, &Lin::v(v.hi[side]));
    };
    for (n, net) in p.nets.iter().enumerate() {
        let v = &nv[n];
        for side in 0..2 {
            let lits: Vec<Lit> = v.track[side].iter().map(|t| t.1).collect();
            m.exactly_one(&lits);
            m.le(&[gnt], &Lin::v(v.lo[side]), &Lin::v(v.hi[side]));
            m.le(&[gnt], &Lin::v(v.hi[side]), &rp);
        }
        if net.supply.is_some() {
            m.clause(&[gnt], &[v.en[0].not()]);
            m.clause(&[gnt], &[v.en[1].not()]);
            continue;
        }
        let link = Lin::v(v.link).scale(2).add(1);
        if nb > 1 && !net.spine {
            // A net's wires stay within the blocks it connects (to the edge for an edge pin).
            let gfp = g.lit(&mut m, "floorplan blocks");
            let (b0, b1) = net_blocks[n];
            for side in 0..2 {
                if net.edge.map(|e| e.side) != Some(Side::Left) {
                    m.le(&[gfp], &bl[b0], &Lin::v(v.lo[side]));
                }
                if net.edge.map(|e| e.side) != Some(Side::Right) {
                    m.le(&[gfp], &Lin::v(v.hi[side]), &br[b1]);
                }
            }
        }
        if net.spine {
            m.le(&[gsp], &Lin::c(1), &Lin::v(v.spine));
            m.le(&[gsp], &Lin::v(v.spine), &rp.clone().add(-1));
            for side in 0..2 {
                covers(&mut m, &[gnt, v.en[side]], v, side, &Lin::v(v.spine));
            }
        } else {
            for side in 0..2 {
                covers(&mut m, &[gnt, v.en[0], v.en[1]], v, side, &link);
            }
        }
        if let Some(e) = net.edge {
            // The trunk that reaches the strip ends at the edge column (-2 on the left, the right pin).
            let ends_at_edge = |m: &mut Model, enf: &[Lit], side: usize| match e.side {
                Side::Left => m.eq(enf, &Lin::v(v.lo[side]), &Lin::c(-2)),
                Side::Right => m.eq(enf, &Lin::v(v.hi[side]), &rp),
            };
            match e.half {
                Half::Any => {
                    m.clause(&[gep, v.edge_on_n], &[v.en[0]]);
                    ends_at_edge(&mut m, &[gep, v.edge_on_n], 0);
                    m.clause(&[gep, v.edge_on_n.not()], &[v.en[1]]);
                    ends_at_edge(&mut m, &[gep, v.edge_on_n.not()], 1);
                }
                Half::N | Half::P => {
                    let side = if e.half == Half::N { 0 } else { 1 };
                    m.clause(&[gep], &[if side == 0 { v.edge_on_n } else { v.edge_on_n.not() }]);
                    m.clause(&[gep], &[v.en[side]]);
                    ends_at_edge(&mut m, &[gep], side);
                    let mid = on_track(v, side, if side == 0 { tr.mid_n } else { tr.mid_p }).unwrap();
                    m.clause(&[gep], &[mid.not()]);
                }
            }
        }
        // Source/drain terminals of this net lie on the trunk of their row, away from the mid track.
        for t in 0..nt {
            let side_row = if p.transistors[t].row == Row::N { 0 } else { 1 };
            for side in 0..2 {
                let Some(is) = side_is(&mut m, t, side, n) else { continue };
                let x = if side == 0 { left[t].clone() } else { right_col(t) };
                m.clause(&[gnt, is], &[v.en[side_row]]);
                covers(&mut m, &[gnt, is], v, side_row, &x);
                let mid = on_track(v, side_row, if side_row == 0 { tr.mid_n } else { tr.mid_p }).unwrap();
                m.clause(&[gnt, is], &[mid.not()]);
            }
        }
    }

    // ---- gates: how each pad reaches its net
    let ggc = g.lit(&mut m, "gate connection");
    let modes: Vec<[Lit; 6]> = (0..nt).map(|t| ["direct", "ton", "top", "shared", "spine", "rail"].map(|k| m.bool(&format!("gm_{k}_{t}")))).collect();
    for t in 0..nt {
        let tt = &p.transistors[t];
        let n = tt.gate;
        let v = &nv[n];
        let x = gate_col(t);
        let md = modes[t];
        m.exactly_one(&md);
        let own = if tt.row == Row::N { 0 } else { 1 };
        let own_mid = on_track(v, own, if own == 0 { tr.mid_n } else { tr.mid_p }).unwrap();
        m.clause(&[ggc, md[0]], &[v.en[own]]);
        m.clause(&[ggc, md[0]], &[own_mid]);
        covers(&mut m, &[ggc, md[0]], v, own, &x);
        for side in 0..2 {
            m.clause(&[ggc, md[1 + side]], &[v.en[side]]);
            covers(&mut m, &[ggc, md[1 + side]], v, side, &x);
        }
        // Shared: a same-gate nMOS of equal span and length in this column carries the poly through.
        let mut partners = Vec::new();
        if tt.row == Row::P {
            for o in 0..nt {
                let ot = &p.transistors[o];
                if ot.row == Row::N && ot.gate == n && ot.span == tt.span && ot.l == tt.l {
                    let same = m.bool(&format!("samecol_{t}_{o}"));
                    m.eq(&[ggc, same], &gate_col(o), &x);
                    partners.push(same);
                }
            }
        }
        m.clause(&[ggc, md[3]], &partners);
        if p.nets[n].spine {
            m.eq(&[ggc, md[4]], &Lin::v(v.spine), &x);
        } else {
            m.clause(&[ggc], &[md[4].not()]);
        }
        let tied = p.nets[n].supply.is_some();
        m.clause(&[ggc], &[if tied { md[5] } else { md[5].not() }]);
    }

    // ---- tracks: trunks of different nets on one track keep two half-columns apart
    let gtc = g.lit(&mut m, "track capacity");
    for a in 0..nn {
        for b in (a + 1)..nn {
            if p.nets[a].supply.is_some() || p.nets[b].supply.is_some() || apart_blocks(net_blocks[a], net_blocks[b]) {
                continue;
            }
            for side in 0..2 {
                let (va, vb) = (&nv[a], &nv[b]);
                let q = m.bool(&format!("trackorder_{a}_{b}_{side}"));
                let ka: Vec<(usize, Lit)> = va.track[side].clone();
                for (k, la) in ka {
                    let lb = on_track(vb, side, k).unwrap();
                    let enf = [gtc, va.en[side], vb.en[side], la, lb];
                    let mut e1 = enf.to_vec();
                    e1.push(q);
                    m.le(&e1, &Lin::v(va.hi[side]).add(2), &Lin::v(vb.lo[side]));
                    let mut e2 = enf.to_vec();
                    e2.push(q.not());
                    m.le(&e2, &Lin::v(vb.hi[side]).add(2), &Lin::v(va.lo[side]));
                }
            }
        }
    }
    // A gate pad on a mid track belongs to its own net there.
    for t in 0..nt {
        let tt = &p.transistors[t];
        let own = if tt.row == Row::N { 0 } else { 1 };
        let mid = if own == 0 { tr.mid_n } else { tr.mid_p };
        let x = gate_col(t);
        for (n, v) in nv.iter().enumerate() {
            if n == tt.gate || p.nets[n].supply.is_some() || apart_blocks((tt.block, tt.block), net_blocks[n]) {
                continue;
            }
            let q = m.bool(&format!("padorder_{t}_{n}"));
            let enf = [gtc, modes[t][3].not(), v.en[own], on_track(v, own, mid).unwrap()];
            let mut e1 = enf.to_vec();
            e1.push(q);
            m.le(&e1, &Lin::v(v.hi[own]).add(2), &x);
            let mut e2 = enf.to_vec();
            e2.push(q.not());
            m.le(&e2, &x.clone().add(2), &Lin::v(v.lo[own]));
        }
    }

    // A rail via's met1 tab (supply-tied gates, spines joining a rail) against trunks on the nearest track.
    let mut tabs: Vec<(Lin, Row, Option<usize>)> = Vec::new();
    for t in 0..nt {
        if let Some(row) = p.nets[p.transistors[t].gate].supply {
            tabs.push((gate_col(t), row, None));
        }
    }
    for (n, net) in p.nets.iter().enumerate() {
        if let (Some(row), true) = (net.rail_join, net.spine) {
            tabs.push((Lin::v(nv[n].spine), row, Some(n)));
        }
    }
    for (i, (x, row, owner)) in tabs.iter().enumerate() {
        let (track, side) = match row {
            Row::N => (tr.tab_tracks.0, 0),
            Row::P => (tr.tab_tracks.1, 1),
        };
        let Some(k) = track else { continue };
        for (n, v) in nv.iter().enumerate() {
            if Some(n) == *owner || p.nets[n].supply.is_some() {
                continue;
            }
            let Some(on) = on_track(v, side, k) else { continue };
            let q = m.bool(&format!("taborder_{i}_{n}"));
            let enf = [gtc, v.en[side], on];
            let mut e1 = enf.to_vec();
            e1.push(q);
            m.le(&e1, &Lin::v(v.hi[side]).add(2), x);
            let mut e2 = enf.to_vec();
            e2.push(q.not());
            m.le(&e2, &x.clone().add(2), &Lin::v(v.lo[side]));
        }
    }

    // ---- verticals
    let mut verts: Vec<Vertical> = Vec::new();
    for t in 0..nt {
        let tt = &p.transistors[t];
        let v = &nv[tt.gate];
        let pad_level = levels[if tt.row == Row::N { tr.mid_n } else { tr.mid_p }];
        let pad = Lin::c(pad_level);
        let side_span = [(levels[0], levels[tr.mid_n]), (levels[tr.mid_p], levels[tr.y.len() - 1])];
        for side in 0..2 {
            let reach = (pad_level.min(side_span[side].0), pad_level.max(side_span[side].1));
            verts.push(Vertical { net: tt.gate, x: gate_col(t), ends: [pad.clone(), level_of(v, side)], on: vec![modes[t][1 + side]], full: false, reach, owner: Some(t), blocks: (tt.block, tt.block) });
        }
        if let Some(row) = p.nets[tt.gate].supply {
            let rail_l = if row == Row::N { rail_level.0 } else { rail_level.1 };
            let rail = Lin::c(rail_l);
            verts.push(Vertical { net: tt.gate, x: gate_col(t), ends: [pad, rail], on: vec![modes[t][5]], full: false, reach: (rail_l.min(pad_level), rail_l.max(pad_level)), owner: Some(t), blocks: (tt.block, tt.block) });
        }
    }
    for (n, net) in p.nets.iter().enumerate() {
        let v = &nv[n];
        if net.supply.is_some() {
            continue;
        }
        if net.spine {
            verts.push(Vertical { net: n, x: Lin::v(v.spine), ends: [Lin::c(-1000), Lin::c(1000)], on: vec![], full: true, reach: (-1000, 1000), owner: None, blocks: (0, nb - 1) });
        } else {
            let reach = (levels[0], levels[tr.y.len() - 1]);
            verts.push(Vertical { net: n, x: Lin::v(v.link).scale(2).add(1), ends: [level_of(v, 0), level_of(v, 1)], on: vec![v.en[0], v.en[1]], full: false, reach, owner: None, blocks: net_blocks[n] });
        }
    }
    let gvs = g.lit(&mut m, "vertical spacing");
    for i in 0..verts.len() {
        for j in (i + 1)..verts.len() {
            let (a, b) = (&verts[i], &verts[j]);
            if (a.net == b.net && a.full && b.full) || (a.owner.is_some() && a.owner == b.owner) {
                continue;
            }
            // Pieces that can never reach within two levels of each other never clash.
            if a.reach.1 + 2 <= b.reach.0 || b.reach.1 + 2 <= a.reach.0 {
                continue;
            }
            // Pieces in blocks with a whole block between them never meet.
            if apart_blocks(a.blocks, b.blocks) {
                continue;
            }
            let mut enf = vec![gvs];
            enf.extend(a.on.iter().copied());
            enf.extend(b.on.iter().copied());
            // Far apart in x (two half-columns or more), or (same net) in the same column.
            let f1 = m.bool(&format!("vx1_{i}_{j}"));
            let f2 = m.bool(&format!("vx2_{i}_{j}"));
            m.le(&[gvs, f1], &a.x.clone().add(2), &b.x);
            m.le(&[gvs, f2], &b.x.clone().add(2), &a.x);
            let mut ok = vec![f1, f2];
            if a.net == b.net {
                let same = m.bool(&format!("vsame_{i}_{j}"));
                m.eq(&[gvs, same], &a.x, &b.x);
                ok.push(same);
            }
            if !a.full && !b.full {
                // Or one lies two levels below the other.
                for (u, w, name) in [(a, b, "vab"), (b, a, "vba")] {
                    let below = m.bool(&format!("{name}_{i}_{j}"));
                    for eu in &u.ends {
                        for ew in &w.ends {
                            m.le(&[gvs, below], &eu.clone().add(2), ew);
                        }
                    }
                    ok.push(below);
                }
            }
            m.clause(&enf, &ok);
        }
    }

    // ---- objective: clock wire and clocked poly first, then width
    let mut cost = Lin::c(0);
    for (n, net) in p.nets.iter().enumerate() {
        if !net.clock {
            continue;
        }
        let v = &nv[n];
        for side in 0..2 {
            let len = m.int(0, xmax + 2, &format!("clocklen_{n}_{side}"));
            m.le(&[v.en[side]], &Lin::v(v.hi[side]).minus(&Lin::v(v.lo[side])), &Lin::v(len));
            cost = cost.plus(&Lin::v(len).scale(tr.unit_nm * p.weights.met1_per_nm));
        }
    }
    let y_of = |e: &Lin| -> Lin {
        // Levels map back to heights through the one-hot track literals; constants directly.
        if e.terms.is_empty() {
            let y = if e.constant == rail_level.0 {
                tr.rail_y.0
            } else if e.constant == rail_level.1 {
                tr.rail_y.1
            } else {
                tr.y[levels.iter().position(|&l| l == e.constant).unwrap()]
            };
            return Lin::c(y);
        }
        let mut y = Lin::c(0);
        for &(var, coef) in &e.terms {
            let k = levels.iter().position(|&l| l == coef).unwrap();
            y.terms.push((var, tr.y[k]));
        }
        y
    };
    for (i, vt) in verts.iter().enumerate() {
        if !p.nets[vt.net].clock || vt.full {
            continue;
        }
        let (ya, yb) = (y_of(&vt.ends[0]), y_of(&vt.ends[1]));
        let len = m.int(0, 100_000, &format!("vlen_{i}"));
        m.le(&vt.on, &ya.clone().minus(&yb), &Lin::v(len));
        m.le(&vt.on, &yb.minus(&ya), &Lin::v(len));
        cost = cost.plus(&Lin::v(len).scale(p.weights.met2_per_nm));
    }
    for t in 0..nt {
        if p.transistors[t].clocked {
            cost = cost.plus(&Lin::lit(modes[t][3]).scale(p.weights.shared_clock_poly));
        }
    }
    // Lexicographic: any clock-cost unit outweighs the whole width range.
    let objective = cost.scale(xmax + 10).plus(&rp);

    let effort = match search {
        Search::Record(_) => p.effort_s,
        Search::Variant(v) => v.effort,
    };
    let (outcome, record_use, pending_record) = match search {
        Search::Record(record) => {
            m.minimize(objective);
            match record {
                Some(r) => m.solve_recorded(&p.workdir, effort, r).map_err(PlaceError::BadInput)?,
                None => (m.solve(&p.workdir, effort).map_err(PlaceError::BadInput)?, RecordUse::Searched("no record kept"), None),
            }
        }
        Search::Variant(v) => {
            if v.minimise {
                m.minimize(objective);
            }
            // A group of their own, so an infeasible variant names them in its conflict.
            let gv = g.lit(&mut m, "variant decisions");
            for (d, keep) in v.keep.iter().map(|d| (d, true)).chain(v.avoid.iter().map(|d| (d, false))) {
                let holds = |l: Lit| if keep { l } else { l.not() };
                match *d {
                    Decision::GateMode(t, mode) => {
                        let k = GateMode::ALL.iter().position(|g| *g == mode).unwrap();
                        m.clause(&[gv], &[holds(modes[t][k])]);
                    }
                    Decision::Flip(t, f) => m.clause(&[gv], &[holds(if f { flip[t] } else { flip[t].not() })]),
                    Decision::Left(t, c) if keep => m.eq(&[gv], &left[t], &Lin::c(c)),
                    Decision::Left(t, c) => {
                        // Avoided: left of that column or right of it.
                        let below = m.bool(&format!("avoid_left_{t}"));
                        m.le(&[gv, below], &left[t], &Lin::c(c - 1));
                        m.le(&[gv, below.not()], &Lin::c(c + 1), &left[t]);
                    }
                }
            }
            (m.solve(&p.workdir, effort).map_err(PlaceError::BadInput)?, RecordUse::Searched("a variant of the model"), None)
        }
    };
    let (values, optimal) = match outcome {
        Outcome::Solved { values, optimal, .. } => (values, optimal),
        Outcome::Infeasible(core) => {
            let mut names: Vec<String> = g.lits.iter().zip(&g.names).filter(|(l, _)| core.contains(l)).map(|(_, n)| n.to_string()).collect();
            if names.is_empty() {
                names = g.names.iter().map(|s| s.to_string()).collect();
            }
            return Err(PlaceError::Infeasible(names));
        }
        Outcome::Unknown => return Err(PlaceError::Timeout(effort)),
    };
    let iv = |v: Var| values[v.0];
    let eval = |e: &Lin| e.terms.iter().map(|&(v, c)| values[v] * c).sum::<i64>() + e.constant;
    let bv = |l: Lit| eval(&Lin::lit(l)) == 1;
    let gate_mode = (0..nt)
        .map(|t| GateMode::ALL[(0..6).find(|&i| bv(modes[t][i])).unwrap()])
        .collect();
    let routes = nv
        .iter()
        .enumerate()
        .map(|(n, v)| {
            let trunk = |side: usize| {
                bv(v.en[side]).then(|| Trunk { track: v.track[side].iter().find(|(_, l)| bv(*l)).unwrap().0, lo: iv(v.lo[side]), hi: iv(v.hi[side]) })
            };
            let (trunk_n, trunk_p) = (trunk(0), trunk(1));
            NetRoute {
                link: (trunk_n.is_some() && trunk_p.is_some() && !p.nets[n].spine).then(|| 2 * iv(v.link) + 1),
                spine: p.nets[n].spine.then(|| iv(v.spine)),
                edge_on_n: bv(v.edge_on_n),
                trunk_n,
                trunk_p,
            }
        })
        .collect();
    let clock_cost = eval(&cost);
    Ok(Solution {
        left: left.iter().map(eval).collect(),
        flip: flip.iter().map(|l| bv(*l)).collect(),
        gate_mode,
        routes,
        right: iv(right_pin),
        clock_cost,
        solve_ms: start.elapsed().as_millis(),
        optimal,
        record: record_use,
        pending_record,
    })
}

/// A literal that, when true, puts `b` at least two contact columns right of the end of `a` (a
/// diffusion break).
fn m_apart(m: &mut Model, group: Lit, when: Lit, a_right: &Lin, b_left: &Lin) -> Lit {
    let l = m.bool("apart");
    m.le(&[group, when, l], &a_right.clone().add(4), b_left);
    l
}

fn validate(p: &Problem) -> Result<(), PlaceError> {
    let nn = p.nets.len();
    for t in &p.transistors {
        if t.gate >= nn || t.sd.iter().any(|&s| s >= nn) {
            return Err(PlaceError::BadInput(format!("device {} names an unknown net", t.name)));
        }
        for &s in &t.sd {
            if let Some(row) = p.nets[s].supply {
                if row != t.row {
                    return Err(PlaceError::BadInput(format!("device {} ties {} in the wrong row", t.name, p.nets[s].name)));
                }
            }
        }
    }
    // Pin strips on one edge may not overlap: one whole-height strip, or one per half.
    for side in [Side::Left, Side::Right] {
        let on: Vec<Half> = p.nets.iter().filter_map(|n| n.edge).filter(|e| e.side == side).map(|e| e.half).collect();
        let clash = on.len() > 2 || (on.len() == 2 && (on.contains(&Half::Any) || on[0] == on[1]));
        if clash {
            return Err(PlaceError::BadInput(format!("edge pins {on:?} on the {side:?} edge overlap")));
        }
    }
    if p.may_share.len() != p.transistors.len() {
        return Err(PlaceError::BadInput("may_share must be n x n".into()));
    }
    Ok(())
}
