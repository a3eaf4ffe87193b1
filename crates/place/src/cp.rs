//! A small CP-SAT model builder: integer and Boolean variables, linear constraints under enforcement
//! literals, clauses, an objective and assumption literals; written as a CpModelProto in text form
//! and solved by OR-Tools' `sat_runner` (single worker, deterministic time limit: the same model gives
//! the same answer on any machine).

use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

/// An integer variable.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Var(pub usize);

/// A Boolean literal: a 0/1 variable or its negation.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Lit {
    var: usize,
    neg: bool,
}

impl Lit {
    pub fn not(self) -> Lit {
        Lit { var: self.var, neg: !self.neg }
    }
    fn proto(self) -> i64 {
        if self.neg {
            -(self.var as i64) - 1
        } else {
            self.var as i64
        }
    }
}

/// A linear expression sum(coef * var) + constant.
#[derive(Clone, Debug, Default)]
pub struct Lin {
    pub terms: Vec<(usize, i64)>,
    pub constant: i64,
}

impl Lin {
    pub fn c(v: i64) -> Lin {
        Lin { terms: vec![], constant: v }
    }
    pub fn v(x: Var) -> Lin {
        Lin { terms: vec![(x.0, 1)], constant: 0 }
    }
    pub fn lit(l: Lit) -> Lin {
        // A negated literal is 1 - x.
        if l.neg {
            Lin { terms: vec![(l.var, -1)], constant: 1 }
        } else {
            Lin { terms: vec![(l.var, 1)], constant: 0 }
        }
    }
    pub fn plus(mut self, o: &Lin) -> Lin {
        self.terms.extend(o.terms.iter().copied());
        self.constant += o.constant;
        self
    }
    pub fn minus(self, o: &Lin) -> Lin {
        self.plus(&o.scale(-1))
    }
    pub fn add(mut self, k: i64) -> Lin {
        self.constant += k;
        self
    }
    pub fn scale(&self, k: i64) -> Lin {
        Lin { terms: self.terms.iter().map(|&(v, c)| (v, c * k)).collect(), constant: self.constant * k }
    }
    /// Merges repeated variables and drops zero coefficients.
    fn normal(&self) -> Lin {
        let mut t: Vec<(usize, i64)> = Vec::new();
        for &(v, c) in &self.terms {
            match t.iter_mut().find(|(w, _)| *w == v) {
                Some(e) => e.1 += c,
                None => t.push((v, c)),
            }
        }
        t.retain(|&(_, c)| c != 0);
        Lin { terms: t, constant: self.constant }
    }
}

#[derive(Default)]
pub struct Model {
    vars: Vec<(i64, i64, String)>,
    text: String,
    objective: Option<Lin>,
    assumptions: Vec<Lit>,
    always: Option<Lit>,
}

pub enum Outcome {
    /// Values of every variable; `optimal` when the solver proved it.
    Solved { values: Vec<i64>, optimal: bool },
    /// Infeasible; the assumption literals (groups) sufficient for the conflict.
    Infeasible(Vec<Lit>),
    Unknown,
}

const MIN: i64 = i64::MIN;
const MAX: i64 = i64::MAX;

impl Model {
    pub fn int(&mut self, lo: i64, hi: i64, name: &str) -> Var {
        self.vars.push((lo, hi, name.to_string()));
        Var(self.vars.len() - 1)
    }
    pub fn bool(&mut self, name: &str) -> Lit {
        let v = self.int(0, 1, name);
        Lit { var: v.0, neg: false }
    }
    pub fn constant(&mut self, b: bool) -> Lit {
        let t = *self.always.get_or_insert_with(|| {
            self.vars.push((1, 1, "true".into()));
            Lit { var: self.vars.len() - 1, neg: false }
        });
        if b {
            t
        } else {
            t.not()
        }
    }

    fn push(&mut self, enf: &[Lit], body: String) {
        let e: Vec<String> = enf.iter().map(|l| l.proto().to_string()).collect();
        let _ = writeln!(self.text, "constraints {{ enforcement_literal: [{}] {body} }}", e.join(", "));
    }

    /// enf (all true) implies lo <= e <= hi.
    pub fn linear(&mut self, enf: &[Lit], e: &Lin, lo: i64, hi: i64) {
        let e = e.normal();
        let lo = if lo == MIN { MIN } else { lo - e.constant };
        let hi = if hi == MAX { MAX } else { hi - e.constant };
        if e.terms.is_empty() {
            if lo <= 0 && 0 <= hi {
                return;
            }
            // A constant contradiction: the enforcement literals must not all hold.
            let lits: Vec<Lit> = enf.iter().map(|l| l.not()).collect();
            return self.clause(&[], &lits);
        }
        let vars: Vec<String> = e.terms.iter().map(|t| t.0.to_string()).collect();
        let coefs: Vec<String> = e.terms.iter().map(|t| t.1.to_string()).collect();
        self.push(enf, format!("linear {{ vars: [{}] coeffs: [{}] domain: [{lo}, {hi}] }}", vars.join(", "), coefs.join(", ")));
    }
    pub fn le(&mut self, enf: &[Lit], a: &Lin, b: &Lin) {
        self.linear(enf, &a.clone().minus(b), MIN, 0);
    }
    pub fn eq(&mut self, enf: &[Lit], a: &Lin, b: &Lin) {
        self.linear(enf, &a.clone().minus(b), 0, 0);
    }
    /// enf implies at least one of lits.
    pub fn clause(&mut self, enf: &[Lit], lits: &[Lit]) {
        let mut all: Vec<Lit> = enf.iter().map(|l| l.not()).collect();
        all.extend_from_slice(lits);
        let s: Vec<String> = all.iter().map(|l| l.proto().to_string()).collect();
        self.push(&[], format!("bool_or {{ literals: [{}] }}", s.join(", ")));
    }
    pub fn exactly_one(&mut self, lits: &[Lit]) {
        let s: Vec<String> = lits.iter().map(|l| l.proto().to_string()).collect();
        self.push(&[], format!("exactly_one {{ literals: [{}] }}", s.join(", ")));
    }
    pub fn minimize(&mut self, e: Lin) {
        self.objective = Some(e.normal());
    }
    pub fn assume(&mut self, l: Lit) {
        self.assumptions.push(l);
    }

    pub fn to_text(&self) -> String {
        let mut s = String::new();
        for (lo, hi, name) in &self.vars {
            let _ = writeln!(s, "variables {{ name: \"{name}\" domain: [{lo}, {hi}] }}");
        }
        s.push_str(&self.text);
        if let Some(o) = &self.objective {
            let vars: Vec<String> = o.terms.iter().map(|t| t.0.to_string()).collect();
            let coefs: Vec<String> = o.terms.iter().map(|t| t.1.to_string()).collect();
            let _ = writeln!(s, "objective {{ vars: [{}] coeffs: [{}] offset: {} }}", vars.join(", "), coefs.join(", "), o.constant);
        }
        if !self.assumptions.is_empty() {
            let a: Vec<String> = self.assumptions.iter().map(|l| l.proto().to_string()).collect();
            let _ = writeln!(s, "assumptions: [{}]", a.join(", "));
        }
        s
    }

    /// Solves with `sat_runner` (path from ORSLICE_SAT_RUNNER, else /opt/or-tools/bin/sat_runner),
    /// one worker, `effort` seconds of deterministic time.
    pub fn solve(&self, workdir: &Path, effort: f64) -> Result<Outcome, String> {
        self.run(workdir, &self.to_text(), effort, "")
    }

    /// `solve`, through a placement record: when `record` holds a solution of this very model (same text,
    /// same effort), the solver only checks it with every variable fixed to its recorded value (seconds
    /// instead of the search); otherwise it searches and returns the new record unwritten (`PendingRecord`:
    /// the caller writes it once the cell drawn from the answer has passed its checks). ORSLICE_RESOLVE=1
    /// always searches; ORSLICE_RECORD=strict makes a missing or stale record an error (CI: every committed
    /// record must be current). A record that does not parse or that the solver rejects is an error, not a
    /// silent re-search: it is a committed source file.
    pub fn solve_recorded(&self, workdir: &Path, effort: f64, record: &Path) -> Result<(Outcome, RecordUse, Option<PendingRecord>), String> {
        let text = self.to_text();
        let key = format!("{:016x}", fnv64(text.as_bytes()));
        let resolve = std::env::var("ORSLICE_RESOLVE").is_ok_and(|v| v == "1");
        let why = match read_record(record)? {
            _ if resolve => RecordUse::Searched("ORSLICE_RESOLVE=1"),
            None => RecordUse::Searched("no record"),
            Some(r) if r.model != key || r.effort != effort => RecordUse::Searched("the model changed"),
            Some(r) => {
                if r.values.len() != self.vars.len() {
                    return Err(format!("{}:1: record of {} variables for a model of {}", record.display(), r.values.len(), self.vars.len()));
                }
                let hint = format!(
                    "solution_hint {{ vars: [{}] values: [{}] }}\n",
                    (0..r.values.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(", "),
                    r.values.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(", ")
                );
                return match self.run(workdir, &(text + &hint), effort, ",fix_variables_to_their_hinted_value:true")? {
                    Outcome::Solved { values, .. } if values == r.values => Ok((Outcome::Solved { values, optimal: r.optimal }, RecordUse::Replayed, None)),
                    _ => Err(format!("{}:1: the recorded solution violates the placement model (remove the record to search again)", record.display())),
                };
            }
        };
        if let RecordUse::Searched(reason) = &why {
            if std::env::var("ORSLICE_RECORD").is_ok_and(|v| v == "strict") && !resolve {
                return Err(format!("{}: placement record not current ({reason}; ORSLICE_RECORD=strict): run `make place` and commit it", record.display()));
            }
        }
        let outcome = self.run(workdir, &text, effort, "")?;
        let pending = match &outcome {
            Outcome::Solved { values, optimal } => {
                Some(PendingRecord { path: record.to_path_buf(), record: Record { model: key, effort, optimal: *optimal, values: values.clone() } })
            }
            _ => None,
        };
        Ok((outcome, why, pending))
    }

    fn run(&self, workdir: &Path, model_text: &str, effort: f64, extra_params: &str) -> Result<Outcome, String> {
        let runner = std::env::var("ORSLICE_SAT_RUNNER").unwrap_or_else(|_| "/opt/or-tools/bin/sat_runner".into());
        if !Path::new(&runner).exists() {
            return Err(format!("CP-SAT runner {runner} not found (OR-Tools; set ORSLICE_SAT_RUNNER)"));
        }
        // a folder of its own per solve: two solves of one cell at once (the test threads of one binary) shared
        // workdir/model.pb.txt, and sat_runner aborted on the other's half-written model
        static SOLVES: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let dir = workdir.join(format!("solve_{}_{}", std::process::id(), SOLVES.fetch_add(1, std::sync::atomic::Ordering::Relaxed)));
        std::fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
        let input = dir.join("model.pb.txt");
        let output = dir.join("response.pb.txt");
        std::fs::write(&input, model_text).map_err(|e| format!("{}: {e}", input.display()))?;
        let params = format!("num_workers:1,max_deterministic_time:{effort},log_search_progress:false,random_seed:1{extra_params}");
        let out = Command::new(&runner)
            .arg(format!("--input={}", input.display()))
            .arg(format!("--output={}", output.display()))
            .arg(format!("--params={params}"))
            .output()
            .map_err(|e| format!("{runner}: {e}"))?;
        let text = std::fs::read_to_string(&output).map_err(|_| {
            format!("{runner} wrote no response (exit {:?}; model kept in {}): {}", out.status.code(), dir.display(),
                    String::from_utf8_lossy(&out.stderr).lines().last().unwrap_or(""))
        })?;
        let _ = std::fs::remove_dir_all(&dir);
        let field = |k: &'static str| text.lines().filter_map(move |l| l.strip_prefix(k)).map(|v| v.trim().trim_matches('"').to_string()).collect::<Vec<String>>().into_iter();
        let status = field("status:").next().unwrap_or_default();
        match status.as_str() {
            "OPTIMAL" | "FEASIBLE" => {
                let values: Vec<i64> = field("solution:").map(|v| v.parse().unwrap_or(0)).collect();
                if values.len() != self.vars.len() {
                    return Err(format!("{runner}: {} solution values for {} variables", values.len(), self.vars.len()));
                }
                Ok(Outcome::Solved { values, optimal: status == "OPTIMAL" })
            }
            "INFEASIBLE" => {
                let core = field("sufficient_assumptions_for_infeasibility:")
                    .filter_map(|v| v.parse::<i64>().ok())
                    .map(|p| if p < 0 { Lit { var: (-p - 1) as usize, neg: true } } else { Lit { var: p as usize, neg: false } })
                    .collect();
                Ok(Outcome::Infeasible(core))
            }
            _ => Ok(Outcome::Unknown),
        }
    }
}

/// How `solve_recorded` got its answer.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum RecordUse {
    Replayed,
    /// Searched, and why (the record was then written).
    Searched(&'static str),
}

/// A searched answer not yet in its record file. Written (`write`) only once the cell drawn from it has
/// passed every check, so a refused answer never replaces a committed record.
#[derive(Clone, Debug)]
pub struct PendingRecord {
    path: PathBuf,
    record: Record,
}

impl PendingRecord {
    pub fn write(&self) -> Result<(), String> {
        write_record(&self.path, &self.record)
    }
}

/// A solver answer kept as a source file: the model's hash, the effort, whether it was proven optimal, and
/// the non-zero variable values (most of a placement model's literals are 0).
#[derive(Clone, Debug)]
struct Record {
    model: String,
    effort: f64,
    optimal: bool,
    values: Vec<i64>,
}

const RECORD_HEAD: &str = "# orslice placement record: a CP-SAT answer of the placement model (crates/place), replayed while\n\
# the model is unchanged; rewritten by a search when it changes or with ORSLICE_RESOLVE=1 (make place).\n";

fn fnv64(bytes: &[u8]) -> u64 {
    bytes.iter().fold(0xcbf2_9ce4_8422_2325u64, |h, &b| (h ^ b as u64).wrapping_mul(0x0100_0000_01b3))
}

/// None when there is no record; an error naming the file and line when it does not parse.
fn read_record(path: &Path) -> Result<Option<Record>, String> {
    let text = match std::fs::read_to_string(path) {
        Ok(t) => t,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(None),
        Err(e) => return Err(format!("{}: {e}", path.display())),
    };
    let bad = |n: usize, what: &str| format!("{}:{}: {what}", path.display(), n + 1);
    let (mut model, mut effort, mut optimal, mut count) = (None, None, None, None);
    let mut nonzero = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let f: Vec<&str> = line.split_whitespace().collect();
        match f.as_slice() {
            [] => {}
            [c, ..] if c.starts_with('#') => {}
            ["model", h] => model = Some(h.to_string()),
            ["effort", e] => effort = Some(e.parse::<f64>().map_err(|_| bad(n, "effort is not a number"))?),
            ["optimal", o] => optimal = Some(o.parse::<bool>().map_err(|_| bad(n, "optimal is not true/false"))?),
            ["variables", c] => count = Some(c.parse::<usize>().map_err(|_| bad(n, "variables is not a count"))?),
            [i, v] => nonzero.push((
                i.parse::<usize>().map_err(|_| bad(n, "expected `index value`"))?,
                v.parse::<i64>().map_err(|_| bad(n, "expected `index value`"))?,
            )),
            _ => return Err(bad(n, "expected `model H`, `effort E`, `optimal B`, `variables N` or `index value`")),
        }
    }
    let missing = |k: &str| format!("{}: no `{k}` line", path.display());
    let count = count.ok_or_else(|| missing("variables"))?;
    let mut values = vec![0; count];
    for (i, v) in nonzero {
        *values.get_mut(i).ok_or_else(|| format!("{}: variable {i} beyond the {count} recorded", path.display()))? = v;
    }
    Ok(Some(Record { model: model.ok_or_else(|| missing("model"))?, effort: effort.ok_or_else(|| missing("effort"))?, optimal: optimal.ok_or_else(|| missing("optimal"))?, values }))
}

/// Written whole to a temporary file, then renamed: never a half-written record.
fn write_record(path: &Path, r: &Record) -> Result<(), String> {
    let mut s = format!("{RECORD_HEAD}model {}\neffort {}\noptimal {}\nvariables {}\n", r.model, r.effort, r.optimal, r.values.len());
    for (i, v) in r.values.iter().enumerate().filter(|(_, v)| **v != 0) {
        let _ = writeln!(s, "{i} {v}");
    }
    geom::atomic::write_file_atomic(path, s)
}
