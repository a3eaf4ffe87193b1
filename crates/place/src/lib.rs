//! The cell's placement and routing as one constraint model, solved with z3's optimiser.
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

use z3::ast::{Bool, Int};
use z3::{Model, Params, SatResult, Solver};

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
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum EdgePin {
    /// A pin strip on the left edge, reachable from every track.
    Left,
    /// On the right edge, lower (n) half / upper (p) half.
    RightN,
    RightP,
}

#[derive(Clone, Debug)]
pub struct Net {
    pub name: String,
    /// VGND/VPWR: reached by the source straps directly, never routed.
    pub supply: Option<Row>,
    pub clock: bool,
    /// Carried by a full-height met2 spine.
    pub spine: bool,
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
    /// Heights of the VGND and VPWR rails (where a supply-tied gate lands).
    pub rail_y: (i64, i64),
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
    /// Guard against a hang (a check that hits it makes the result depend on the machine).
    pub time_limit_ms: u32,
    /// z3 resource units per improvement step (deterministic effort).
    pub step_effort: u32,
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

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum PlaceError {
    /// The model has no solution; names the constraint groups of an unsatisfiable core.
    Infeasible(Vec<String>),
    Timeout(u32),
    BadInput(String),
}

impl fmt::Display for PlaceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            PlaceError::Infeasible(g) => write!(f, "placement model infeasible: conflicting constraint groups {}", g.join(", ")),
            PlaceError::Timeout(ms) => write!(f, "placement model found no solution within {ms} ms"),
            PlaceError::BadInput(s) => write!(f, "placement model input: {s}"),
        }
    }
}
impl std::error::Error for PlaceError {}

fn int(v: i64) -> Int {
    Int::from_i64(v)
}

fn or(v: &[Bool]) -> Bool {
    let r: Vec<&Bool> = v.iter().collect();
    if r.is_empty() {
        Bool::from_bool(false)
    } else {
        Bool::or(&r)
    }
}

fn and(v: &[Bool]) -> Bool {
    let r: Vec<&Bool> = v.iter().collect();
    if r.is_empty() {
        Bool::from_bool(true)
    } else {
        Bool::and(&r)
    }
}

fn abs(x: &Int) -> Int {
    x.lt(int(0)).ite(&(int(0) - x), x)
}

/// One vertical met2 piece of the model: column, two ends (as track levels), net, existence.
struct Vertical {
    net: usize,
    x: Int,
    l_a: Int,
    l_b: Int,
    on: Bool,
    /// Full-height spine.
    full: bool,
}

/// Named groups of constraints, each enabled by a literal so an unsat core can name them.
struct Groups {
    names: Vec<&'static str>,
    lits: Vec<Bool>,
}

impl Groups {
    fn new() -> Groups {
        Groups { names: Vec::new(), lits: Vec::new() }
    }
    fn lit(&mut self, name: &'static str) -> Bool {
        if let Some(i) = self.names.iter().position(|n| *n == name) {
            return self.lits[i].clone();
        }
        let b = Bool::new_const(format!("group:{name}"));
        self.names.push(name);
        self.lits.push(b.clone());
        b
    }
}

pub fn solve(p: &Problem) -> Result<Solution, PlaceError> {
    let start = Instant::now();
    validate(p)?;
    // Linear integer arithmetic: the explicit logic picks a much faster solver set-up than the default.
    let opt = Solver::new_for_logic("QF_LIA").expect("z3 knows QF_LIA");
    let mut groups = Groups::new();
    let assert_in = |g: &mut Groups, name: &'static str, c: Bool| opt.assert(&g.lit(name).implies(&c));

    let nt = p.transistors.len();
    let tr = &p.tracks;
    // Track variables hold "levels", not indices: consecutive tracks closer than the vertical gap are
    // one level apart, farther ones two, so "met2 ends of different nets in one column are far enough
    // apart" becomes "their levels differ by two or more", which is linear.
    let step = |a: i64, b: i64| if (b - a).abs() >= tr.vertical_gap { 2 } else { 1 };
    let mut levels = vec![0i64];
    for i in 1..tr.y.len() {
        levels.push(levels[i - 1] + step(tr.y[i - 1], tr.y[i]));
    }
    let rail_level = (levels[0] - step(tr.rail_y.0, tr.y[0]), levels[tr.y.len() - 1] + step(tr.y[tr.y.len() - 1], tr.rail_y.1));
    let lvl = |i: usize| int(levels[i]);
    let level_index = |l: i64| levels.iter().position(|&x| x == l).expect("track level");
    let ys = |t: &Int| -> Int {
        let mut e = int(tr.y[tr.y.len() - 1]);
        for (i, y) in tr.y.iter().enumerate().rev().skip(1) {
            e = t.eq(lvl(i)).ite(&int(*y), &e);
        }
        e
    };

    // ---- placement: left contact column (even), orientation
    let left: Vec<Int> = (0..nt).map(|t| Int::new_const(format!("left_{t}"))).collect();
    let half: Vec<Int> = (0..nt).map(|t| Int::new_const(format!("lefthalf_{t}"))).collect();
    let flip: Vec<Bool> = (0..nt).map(|t| Bool::new_const(format!("flip_{t}"))).collect();
    let right_pin = Int::new_const("right_pin");
    for t in 0..nt {
        assert_in(&mut groups, "device columns", left[t].eq(&(int(2) * &half[t])));
        assert_in(&mut groups, "device columns", half[t].ge(int(0)));
        assert_in(&mut groups, "device columns", right_pin.ge(&(&left[t] + int(2 * p.transistors[t].span + 2))));
    }
    // A loose upper bound on the width: every device in one row with a break after each.
    let bound: i64 = p.transistors.iter().map(|t| 2 * t.span + 4).sum::<i64>() + 4;
    for t in 0..nt {
        assert_in(&mut groups, "device columns", left[t].le(int(bound)));
    }
    assert_in(&mut groups, "device columns", right_pin.le(int(bound + 2)));
    if let Some(cap) = p.max_right {
        assert_in(&mut groups, "width cap", right_pin.le(int(cap)));
    }
    let net_of = |t: usize, side: usize| -> Int {
        // side 0 = left terminal, 1 = right
        let tt = &p.transistors[t];
        let (a, b) = (int(tt.sd[0] as i64), int(tt.sd[1] as i64));
        if side == 0 {
            flip[t].ite(&b, &a)
        } else {
            flip[t].ite(&a, &b)
        }
    };
    let gate_col = |t: usize| &left[t] + int(p.transistors[t].span);
    let right_col = |t: usize| &left[t] + int(2 * p.transistors[t].span);
    for i in 0..nt {
        for j in 0..nt {
            if i == j || p.transistors[i].row != p.transistors[j].row {
                continue;
            }
            // j to the right of i: either abutting with a shared column of the same net, or a
            // diffusion break of two columns; i and j may not overlap.
            let abut = and(&[right_col(i).eq(&left[j]), net_of(i, 1).eq(&net_of(j, 0)), Bool::from_bool(p.may_share[i][j])]);
            let apart = left[j].ge(&(right_col(i) + int(4)));
            let j_right = left[j].ge(&right_col(i));
            if i < j {
                let i_right = left[i].ge(&right_col(j));
                assert_in(&mut groups, "row order", or(&[j_right.clone(), i_right]));
            }
            assert_in(&mut groups, "diffusion sharing", j_right.implies(&or(&[abut, apart])));
        }
    }

    // ---- routing variables per net
    let nn = p.nets.len();
    let n_side_max = tr.mid_n;
    let p_side_min = tr.mid_p;
    let last_track = tr.y.len() - 1;
    struct NetVars {
        en_n: Bool,
        en_p: Bool,
        t_n: Int,
        t_p: Int,
        lo_n: Int,
        hi_n: Int,
        lo_p: Int,
        hi_p: Int,
        link: Int,
        spine: Int,
        edge_on_n: Bool,
    }
    let nv: Vec<NetVars> = (0..nn)
        .map(|n| NetVars {
            en_n: Bool::new_const(format!("en_n_{n}")),
            en_p: Bool::new_const(format!("en_p_{n}")),
            t_n: Int::new_const(format!("tn_{n}")),
            t_p: Int::new_const(format!("tp_{n}")),
            lo_n: Int::new_const(format!("lon_{n}")),
            hi_n: Int::new_const(format!("hin_{n}")),
            lo_p: Int::new_const(format!("lop_{n}")),
            hi_p: Int::new_const(format!("hip_{n}")),
            link: Int::new_const(format!("link_{n}")),
            spine: Int::new_const(format!("spine_{n}")),
            edge_on_n: Bool::new_const(format!("edge_on_n_{n}")),
        })
        .collect();
    let covers = |lo: &Int, hi: &Int, x: &Int| and(&[lo.le(x), hi.ge(x)]);
    for (n, net) in p.nets.iter().enumerate() {
        let v = &nv[n];
        if net.supply.is_some() {
            assert_in(&mut groups, "net trunks", and(&[v.en_n.not(), v.en_p.not()]));
            continue;
        }
        let on_n_side: Vec<Bool> = (0..=n_side_max).map(|i| v.t_n.eq(lvl(i))).collect();
        let on_p_side: Vec<Bool> = (p_side_min..=last_track).map(|i| v.t_p.eq(lvl(i))).collect();
        assert_in(&mut groups, "net trunks", and(&[or(&on_n_side), or(&on_p_side)]));
        assert_in(&mut groups, "net trunks", and(&[v.lo_n.ge(int(-2)), v.hi_n.le(&right_pin), v.lo_n.le(&v.hi_n), v.lo_p.ge(int(-2)), v.hi_p.le(&right_pin), v.lo_p.le(&v.hi_p)]));
        // Two trunks are joined by a link (or by the spine, which crosses both).
        let both = and(&[v.en_n.clone(), v.en_p.clone()]);
        if net.spine {
            assert_in(&mut groups, "spines", and(&[v.spine.ge(int(1)), v.spine.le(&(&right_pin - int(1)))]));
            assert_in(&mut groups, "net trunks", v.en_n.implies(&covers(&v.lo_n, &v.hi_n, &v.spine)));
            assert_in(&mut groups, "net trunks", v.en_p.implies(&covers(&v.lo_p, &v.hi_p, &v.spine)));
        } else {
            assert_in(&mut groups, "net trunks", both.implies(&and(&[covers(&v.lo_n, &v.hi_n, &v.link), covers(&v.lo_p, &v.hi_p, &v.link)])));
        }
        // Edge pins.
        match net.edge {
            Some(EdgePin::Left) => {
                let on_n = and(&[v.edge_on_n.clone(), v.en_n.clone(), v.lo_n.eq(int(-2))]);
                let on_p = and(&[v.edge_on_n.not(), v.en_p.clone(), v.lo_p.eq(int(-2))]);
                assert_in(&mut groups, "edge pins", or(&[on_n, on_p]));
            }
            Some(EdgePin::RightN) => assert_in(&mut groups, "edge pins", and(&[v.edge_on_n.clone(), v.en_n.clone(), v.hi_n.eq(&right_pin), v.t_n.lt(lvl(tr.mid_n))])),
            Some(EdgePin::RightP) => assert_in(&mut groups, "edge pins", and(&[v.edge_on_n.not(), v.en_p.clone(), v.hi_p.eq(&right_pin), v.t_p.gt(lvl(tr.mid_p))])),
            None => {}
        }
        // Source/drain pins: every terminal of this net lies on the trunk of its row.
        for t in 0..nt {
            let row = p.transistors[t].row;
            for side in 0..2 {
                if !p.transistors[t].sd.contains(&n) {
                    continue;
                }
                let x = if side == 0 { left[t].clone() } else { right_col(t) };
                let (en, lo, hi, tk) = match row {
                    Row::N => (&v.en_n, &v.lo_n, &v.hi_n, &v.t_n),
                    Row::P => (&v.en_p, &v.lo_p, &v.hi_p, &v.t_p),
                };
                // Contact straps reach the tracks of their own row, not the mid tracks.
                let row_track = match row {
                    Row::N => tk.lt(lvl(tr.mid_n)),
                    Row::P => tk.gt(lvl(tr.mid_p)),
                };
                assert_in(&mut groups, "net trunks", net_of(t, side).eq(int(n as i64)).implies(&and(&[en.clone(), covers(lo, hi, &x), row_track])));
            }
        }
    }

    // ---- gates: how each pad reaches its net
    let mode_vars: Vec<[Bool; 6]> = (0..nt)
        .map(|t| ["direct", "ton", "top", "shared", "spine", "rail"].map(|m| Bool::new_const(format!("gm_{m}_{t}"))))
        .collect();
    // A pMOS gate drawn through from the nMOS poly of the same column and gate net.
    for t in 0..nt {
        let tt = &p.transistors[t];
        let n = tt.gate;
        let v = &nv[n];
        let x = gate_col(t);
        let m = &mode_vars[t];
        let one_hot: Vec<Int> = m.iter().map(|b| b.ite(&int(1), &int(0))).collect();
        let sum = one_hot.iter().fold(int(0), |a, b| a + b);
        assert_in(&mut groups, "gate connection", sum.eq(int(1)));
        let own_mid = levels[if tt.row == Row::N { tr.mid_n } else { tr.mid_p }];
        let (own_en, own_t, own_lo, own_hi) = if tt.row == Row::N { (&v.en_n, &v.t_n, &v.lo_n, &v.hi_n) } else { (&v.en_p, &v.t_p, &v.lo_p, &v.hi_p) };
        assert_in(&mut groups, "gate connection", m[0].implies(&and(&[own_en.clone(), own_t.eq(int(own_mid)), covers(own_lo, own_hi, &x)])));
        assert_in(&mut groups, "gate connection", m[1].implies(&and(&[v.en_n.clone(), covers(&v.lo_n, &v.hi_n, &x)])));
        assert_in(&mut groups, "gate connection", m[2].implies(&and(&[v.en_p.clone(), covers(&v.lo_p, &v.hi_p, &x)])));
        let shared_partner: Vec<Bool> = (0..nt)
            .filter(|&o| p.transistors[o].row == Row::N && p.transistors[o].gate == n && p.transistors[o].span == tt.span && p.transistors[o].l == tt.l)
            .map(|o| gate_col(o).eq(&x))
            .collect();
        let shared_ok = if tt.row == Row::P { or(&shared_partner) } else { Bool::from_bool(false) };
        assert_in(&mut groups, "gate connection", m[3].implies(&shared_ok));
        let spine_ok = if p.nets[n].spine { v.spine.eq(&x) } else { Bool::from_bool(false) };
        assert_in(&mut groups, "gate connection", m[4].implies(&spine_ok));
        // A gate on a supply has only the rail segment; no other gate may use it.
        assert_in(&mut groups, "gate connection", m[5].eq(&Bool::from_bool(p.nets[n].supply.is_some())));
    }

    // ---- tracks: trunks of different nets on one track keep two half-columns apart; a gate pad on a
    // mid track belongs to its own net there.
    for a in 0..nn {
        for b in (a + 1)..nn {
            let (va, vb) = (&nv[a], &nv[b]);
            for (ea, ta, la, ha) in [(&va.en_n, &va.t_n, &va.lo_n, &va.hi_n), (&va.en_p, &va.t_p, &va.lo_p, &va.hi_p)] {
                for (eb, tb, lb, hb) in [(&vb.en_n, &vb.t_n, &vb.lo_n, &vb.hi_n), (&vb.en_p, &vb.t_p, &vb.lo_p, &vb.hi_p)] {
                    let same = and(&[ea.clone(), eb.clone(), ta.eq(tb)]);
                    let apart = or(&[(ha + int(2)).le(lb), (hb + int(2)).le(la)]);
                    assert_in(&mut groups, "track capacity", same.implies(&apart));
                }
            }
        }
    }
    for t in 0..nt {
        let tt = &p.transistors[t];
        let x = gate_col(t);
        let mid = levels[if tt.row == Row::N { tr.mid_n } else { tr.mid_p }];
        let has_pad = mode_vars[t][3].not();
        for (n, v) in nv.iter().enumerate() {
            if n == tt.gate || p.nets[n].supply.is_some() {
                continue;
            }
            for (e, tk, lo, hi) in [(&v.en_n, &v.t_n, &v.lo_n, &v.hi_n), (&v.en_p, &v.t_p, &v.lo_p, &v.hi_p)] {
                let on_mid = and(&[has_pad.clone(), e.clone(), tk.eq(int(mid))]);
                assert_in(&mut groups, "track capacity", on_mid.implies(&or(&[(hi + int(2)).le(&x), (&x + int(2)).le(lo)])));
            }
        }
    }

    // ---- verticals: met2 pieces of different nets in neighbouring columns keep their ends apart
    let mut verts: Vec<Vertical> = Vec::new();
    for t in 0..nt {
        let tt = &p.transistors[t];
        let v = &nv[tt.gate];
        let pad = lvl(if tt.row == Row::N { tr.mid_n } else { tr.mid_p });
        verts.push(Vertical { net: tt.gate, x: gate_col(t), l_a: pad.clone(), l_b: v.t_n.clone(), on: mode_vars[t][1].clone(), full: false });
        verts.push(Vertical { net: tt.gate, x: gate_col(t), l_a: pad.clone(), l_b: v.t_p.clone(), on: mode_vars[t][2].clone(), full: false });
        if let Some(row) = p.nets[tt.gate].supply {
            let rail = int(if row == Row::N { rail_level.0 } else { rail_level.1 });
            verts.push(Vertical { net: tt.gate, x: gate_col(t), l_a: pad, l_b: rail, on: mode_vars[t][5].clone(), full: false });
        }
    }
    for (n, net) in p.nets.iter().enumerate() {
        let v = &nv[n];
        if net.supply.is_some() {
            continue;
        }
        if net.spine {
            verts.push(Vertical { net: n, x: v.spine.clone(), l_a: int(-1_000), l_b: int(1_000), on: Bool::from_bool(true), full: true });
        } else {
            // Links sit on gate columns (odd), like every other met2 piece.
            let k = Int::new_const(format!("linkhalf_{n}"));
            assert_in(&mut groups, "net trunks", v.link.eq(&(int(2) * &k + int(1))));
            verts.push(Vertical { net: n, x: v.link.clone(), l_a: v.t_n.clone(), l_b: v.t_p.clone(), on: and(&[v.en_n.clone(), v.en_p.clone()]), full: false });
        }
    }
    for i in 0..verts.len() {
        for j in (i + 1)..verts.len() {
            let (a, b) = (&verts[i], &verts[j]);
            // Same-net pieces may share a column (they merge) but not sit one half-column apart,
            // where their cuts would be closer than the via spacing.
            let near = if a.net == b.net {
                if a.full && b.full {
                    continue;
                }
                or(&[(&a.x - &b.x).eq(int(1)), (&b.x - &a.x).eq(int(1))])
            } else {
                and(&[(&a.x - &b.x).le(int(1)), (&b.x - &a.x).le(int(1))])
            };
            let clash = if a.full || b.full {
                Bool::from_bool(true)
            } else {
                // Apart when every end of one lies two levels below every end of the other.
                let below = |u: &Vertical, w: &Vertical| and(&[(&u.l_a + int(2)).le(&w.l_a), (&u.l_a + int(2)).le(&w.l_b), (&u.l_b + int(2)).le(&w.l_a), (&u.l_b + int(2)).le(&w.l_b)]);
                or(&[below(a, b), below(b, a)]).not()
            };
            assert_in(&mut groups, "vertical spacing", and(&[a.on.clone(), b.on.clone(), near, clash]).not());
        }
    }

    // ---- objective: clock wire and clocked poly, then width
    let mut clock_cost = int(0);
    for (n, net) in p.nets.iter().enumerate() {
        if !net.clock {
            continue;
        }
        let v = &nv[n];
        let u = int(tr.unit_nm * p.weights.met1_per_nm);
        clock_cost = clock_cost + v.en_n.ite(&((&v.hi_n - &v.lo_n) * &u), &int(0)) + v.en_p.ite(&((&v.hi_p - &v.lo_p) * &u), &int(0));
    }
    for vt in &verts {
        if p.nets[vt.net].clock && !vt.full {
            let y_of = |l: &Int| l.eq(int(rail_level.0)).ite(&int(tr.rail_y.0), &l.eq(int(rail_level.1)).ite(&int(tr.rail_y.1), &ys(l)));
            clock_cost = clock_cost + vt.on.ite(&(abs(&(y_of(&vt.l_a) - y_of(&vt.l_b))) * int(p.weights.met2_per_nm)), &int(0));
        }
    }
    for t in 0..nt {
        if p.transistors[t].clocked {
            clock_cost = clock_cost + mode_vars[t][3].ite(&int(p.weights.shared_clock_poly), &int(0));
        }
    }
    let cost = Int::new_const("clock_cost");
    opt.assert(&cost.eq(&clock_cost));
    // First a feasible answer (or the unsatisfiable core naming the groups in conflict) ... Every
    // check runs under z3's resource limit, which counts work rather than time, so the same input
    // gives the same answer on any machine; the wall-clock limit only guards against a hang.
    set_limits(&opt, p.time_limit_ms, 0);
    match opt.check_assumptions(&groups.lits) {
        SatResult::Sat => {}
        SatResult::Unsat => {
            let core = opt.get_unsat_core();
            let names: Vec<String> = groups
                .lits
                .iter()
                .zip(&groups.names)
                .filter(|(l, _)| core.iter().any(|c| c.to_string() == l.to_string()))
                .map(|(_, n)| n.to_string())
                .collect();
            return Err(PlaceError::Infeasible(if names.is_empty() { groups.names.iter().map(|s| s.to_string()).collect() } else { names }));
        }
        SatResult::Unknown => return Err(PlaceError::Timeout(p.time_limit_ms)),
    }
    let mut model = opt.get_model().unwrap();
    for l in &groups.lits {
        opt.assert(l);
    }
    // ... then each objective in turn by bisection, fixing it before the next: clock cost, width,
    // total wire. An objective whose bisection runs out of time keeps the best answer found.
    let mut optimal = true;
    // Effort 0 asks for any feasible answer (tests of the template that do not need the optimum).
    let objectives: Vec<(&Int, u32)> = if p.step_effort == 0 { vec![] } else { vec![(&cost, 2), (&right_pin, 2)] };
    for (obj, share) in objectives {
        let mut best = model.eval(obj, true).and_then(|v| v.as_i64()).unwrap();
        let mut lo = 0i64;
        // Bisection to within 1% of the value (integral objectives like the width go to the unit).
        while lo < best && best - lo > best / 100 {
            let mid = lo + (best - lo) / 2;
            opt.push();
            opt.assert(&obj.le(int(mid)));
            set_limits(&opt, p.time_limit_ms, p.step_effort * share);
            let r = opt.check();
            if std::env::var_os("ORSLICE_PLACE_TRACE").is_some() {
                eprintln!("[{:6} ms] objective <= {mid}: {r:?}", start.elapsed().as_millis());
            }
            match r {
                SatResult::Sat => {
                    model = opt.get_model().unwrap();
                    best = model.eval(obj, true).and_then(|v| v.as_i64()).unwrap();
                }
                SatResult::Unsat => lo = mid + 1,
                // Out of effort: treat the target as out of reach (the answer is then not proven optimal).
                SatResult::Unknown => {
                    optimal = false;
                    if Instant::now() >= start + std::time::Duration::from_millis(p.time_limit_ms as u64) {
                        return Err(PlaceError::Timeout(p.time_limit_ms));
                    }
                    lo = mid + 1;
                }
            }
            opt.pop(1);
        }
        opt.assert(&obj.le(int(best)));
    }
    let model: Model = model;
    let iv = |x: &Int| model.eval(x, true).and_then(|v| v.as_i64()).unwrap();
    let bv = |x: &Bool| model.eval(x, true).and_then(|v| v.as_bool()).unwrap();
    let gate_mode = (0..nt)
        .map(|t| {
            let m = &mode_vars[t];
            [GateMode::Direct, GateMode::ToN, GateMode::ToP, GateMode::Shared, GateMode::Spine, GateMode::Rail][(0..6).find(|&i| bv(&m[i])).unwrap()]
        })
        .collect();
    let routes = nv
        .iter()
        .enumerate()
        .map(|(n, v)| {
            let trunk = |en: &Bool, t: &Int, lo: &Int, hi: &Int| bv(en).then(|| Trunk { track: level_index(iv(t)), lo: iv(lo), hi: iv(hi) });
            let trunk_n = trunk(&v.en_n, &v.t_n, &v.lo_n, &v.hi_n);
            let trunk_p = trunk(&v.en_p, &v.t_p, &v.lo_p, &v.hi_p);
            NetRoute {
                link: (trunk_n.is_some() && trunk_p.is_some() && !p.nets[n].spine).then(|| iv(&v.link)),
                spine: p.nets[n].spine.then(|| iv(&v.spine)),
                edge_on_n: bv(&v.edge_on_n),
                trunk_n,
                trunk_p,
            }
        })
        .collect();
    Ok(Solution {
        left: left.iter().map(|x| iv(x)).collect(),
        flip: flip.iter().map(|x| bv(x)).collect(),
        gate_mode,
        routes,
        right: iv(&right_pin),
        clock_cost: iv(&cost),
        solve_ms: start.elapsed().as_millis(),
        optimal,
    })
}

fn set_limits(s: &Solver, ms: u32, rlimit: u32) {
    let mut params = Params::new();
    params.set_u32("timeout", ms);
    params.set_u32("rlimit", rlimit);
    s.set_params(&params);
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
    if p.may_share.len() != p.transistors.len() {
        return Err(PlaceError::BadInput("may_share must be n x n".into()));
    }
    Ok(())
}
