//! Reads hand-written CDL (X-form kit devices) into subcircuits of transistors. Errors name the file
//! and the line; values are kept in integer nanometres.

use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    /// W and L in nm.
    pub w: i64,
    pub l: i64,
    /// The comment after the device line, if any (the device's role).
    pub role: String,
}

impl Device {
    pub fn is_p(&self) -> bool {
        self.model.contains("pfet")
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// Instances of other subcircuits (hierarchical CDL), flattened by `read_flat`.
    pub instances: Vec<Instance>,
}

/// `Xname net... subckt`: an instance of another subcircuit, nets in the callee's port order.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub subckt: String,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParseError {
    pub file: PathBuf,
    pub line: usize,
    pub msg: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file.display(), self.line, self.msg)
    }
}
impl std::error::Error for ParseError {}

/// Parses "0.42", "0.42u", "420n", "4.2e-7" into nm; unit-less values are um (the kit's scale).
pub fn parse_length_nm(v: &str) -> Option<i64> {
    let v = v.trim().to_ascii_lowercase();
    let (num, scale_nm): (&str, i64) = if let Some(n) = v.strip_suffix('u') {
        (n, 1000)
    } else if let Some(n) = v.strip_suffix('n') {
        (n, 1)
    } else if v.contains('e') {
        // metres in exponent form, e.g. 4.2e-7
        let (m, e) = v.split_once('e')?;
        let e: i32 = e.parse().ok()?;
        return decimal_to_nm(m, e + 9);
    } else {
        (v.as_str(), 1000)
    };
    let exp = match scale_nm {
        1000 => 3,
        _ => 0,
    };
    decimal_to_nm(num, exp)
}

/// A decimal string times 10^exp, exactly, as an integer (None if it is not a whole number).
fn decimal_to_nm(s: &str, exp: i32) -> Option<i64> {
    let (int, frac) = s.split_once('.').unwrap_or((s, ""));
    if int.is_empty() && frac.is_empty() {
        return None;
    }
    let digits = format!("{int}{frac}");
    let mut value: i128 = digits.parse().ok()?;
    let mut e = exp - frac.len() as i32;
    while e > 0 {
        value *= 10;
        e -= 1;
    }
    while e < 0 {
        if value % 10 != 0 {
            return None;
        }
        value /= 10;
        e += 1;
    }
    i64::try_from(value).ok()
}

pub fn read(path: impl AsRef<Path>) -> Result<Vec<Subckt>, ParseError> {
    let path = path.as_ref();
    let text = std::fs::read_to_string(path).map_err(|e| ParseError { file: path.into(), line: 0, msg: format!("cannot read: {e}") })?;
    parse(path, &text)
}

pub fn parse(path: &Path, text: &str) -> Result<Vec<Subckt>, ParseError> {
    let err = |line: usize, msg: String| ParseError { file: path.into(), line, msg };
    // Join '+' continuation lines, remembering each logical line's first physical line.
    let mut logical: Vec<(usize, String, String)> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let (code, comment) = match raw.find(['$', ';']) {
            Some(p) => (&raw[..p], raw[p + 1..].trim().to_string()),
            None => (raw, String::new()),
        };
        if code.trim_start().starts_with('*') || code.trim().is_empty() {
            continue;
        }
        if let Some(rest) = code.trim_start().strip_prefix('+') {
            let last = logical.last_mut().ok_or_else(|| err(i + 1, "continuation line with nothing to continue".into()))?;
            last.1.push(' ');
            last.1.push_str(rest);
            continue;
        }
        logical.push((i + 1, code.to_string(), comment));
    }
    let mut out = Vec::new();
    let mut cur: Option<Subckt> = None;
    for (line, code, comment) in logical {
        let toks: Vec<&str> = code.split_whitespace().collect();
        let head = toks[0].to_ascii_lowercase();
        if head == ".subckt" {
            if cur.is_some() {
                return Err(err(line, "nested .subckt (missing .ends)".into()));
            }
            let name = toks.get(1).ok_or_else(|| err(line, ".subckt without a name".into()))?;
            cur = Some(Subckt { name: name.to_string(), ports: toks[2..].iter().map(|s| s.to_string()).collect(), devices: Vec::new(), instances: Vec::new() });
        } else if head == ".ends" {
            out.push(cur.take().ok_or_else(|| err(line, ".ends without .subckt".into()))?);
        } else if head.starts_with('.') {
            // .global, .param and the like carry nothing the layout needs.
        } else if head.starts_with('x') || head.starts_with('m') {
            let sub = cur.as_mut().ok_or_else(|| err(line, "device outside a .subckt".into()))?;
            let pos: Vec<&str> = toks.iter().copied().filter(|t| !t.contains('=')).collect();
            let last = pos[pos.len() - 1];
            if head.starts_with('x') && pos.len() >= 2 && pos.len() == toks.len() && !last.starts_with("sky130_fd_pr__") {
                sub.instances.push(Instance { name: pos[0].to_string(), nets: pos[1..pos.len() - 1].iter().map(|s| s.to_string()).collect(), subckt: last.to_string(), line });
                continue;
            }
            if pos.len() != 6 {
                return Err(err(line, format!("device {} needs: name d g s b model (found {} fields)", toks[0], pos.len())));
            }
            let param = |key: &str| -> Result<i64, ParseError> {
                let v = toks
                    .iter()
                    .find_map(|t| t.split_once('=').filter(|(k, _)| k.eq_ignore_ascii_case(key)).map(|(_, v)| v))
                    .ok_or_else(|| err(line, format!("device {} has no {key}=", toks[0])))?;
                parse_length_nm(v).ok_or_else(|| err(line, format!("device {}: {key}={v} is not a length on the 1 nm grid", toks[0])))
            };
            let model = pos[5].to_string();
            if !model.starts_with("sky130_fd_pr__") {
                return Err(err(line, format!("device {}: model {model} is not a kit device name (sky130_fd_pr__...)", toks[0])));
            }
            sub.devices.push(Device {
                name: pos[0].to_string(),
                d: pos[1].into(),
                g: pos[2].into(),
                s: pos[3].into(),
                b: pos[4].into(),
                model,
                w: param("w")?,
                l: param("l")?,
                role: comment,
            });
        } else {
            return Err(err(line, format!("unexpected line starting `{}`", toks[0])));
        }
    }
    if let Some(s) = cur {
        return Err(err(text.lines().count(), format!(".subckt {} has no .ends", s.name)));
    }
    Ok(out)
}

/// The subcircuit named `name` from a CDL file.
pub fn read_subckt(path: impl AsRef<Path>, name: &str) -> Result<Subckt, ParseError> {
    let path = path.as_ref();
    read(path)?
        .into_iter()
        .find(|s| s.name == name)
        .ok_or_else(|| ParseError { file: path.into(), line: 0, msg: format!("no .subckt {name}") })
}

/// Every subcircuit of a CDL file and of the files it `.include`s (paths relative to the including file).
pub fn read_all(path: impl AsRef<Path>) -> Result<Vec<Subckt>, ParseError> {
    let path = path.as_ref();
    let text = std::fs::read_to_string(path).map_err(|e| ParseError { file: path.into(), line: 0, msg: format!("cannot read: {e}") })?;
    let mut out = parse(path, &text)?;
    for (i, raw) in text.lines().enumerate() {
        let toks: Vec<&str> = raw.split_whitespace().collect();
        if toks.len() == 2 && toks[0].eq_ignore_ascii_case(".include") {
            let inc = path.parent().unwrap_or(Path::new(".")).join(toks[1].trim_matches('"'));
            if !inc.exists() {
                return Err(ParseError { file: path.into(), line: i + 1, msg: format!(".include {}: no such file", inc.display()) });
            }
            out.extend(read_all(&inc)?);
        }
    }
    Ok(out)
}

/// The subcircuit `name` with every instance expanded down to kit devices. A device of instance
/// `Xa` inside instance `Xb` is named `Xb_a_<device without its X>`; internal nets of an instance
/// become `<instance without X>_<net>` (names that Magic labels and netgen accept).
pub fn read_flat(path: impl AsRef<Path>, name: &str) -> Result<Subckt, ParseError> {
    let path = path.as_ref();
    let all = read_all(path)?;
    let top = all.iter().find(|s| s.name == name).ok_or_else(|| ParseError { file: path.into(), line: 0, msg: format!("no .subckt {name}") })?;
    let mut flat = Subckt { name: top.name.clone(), ports: top.ports.clone(), devices: Vec::new(), instances: Vec::new() };
    expand(path, &all, top, "", "", &|n: &str| n.to_string(), &mut flat.devices, 0)?;
    Ok(flat)
}

#[allow(clippy::too_many_arguments)]
fn expand(path: &Path, all: &[Subckt], s: &Subckt, dev_prefix: &str, net_prefix: &str, map: &dyn Fn(&str) -> String, out: &mut Vec<Device>, depth: usize) -> Result<(), ParseError> {
    let net = |n: &str| if s.ports.iter().any(|p| p == n) || dev_prefix.is_empty() { map(n) } else if matches!(n, "VPWR" | "VGND") { n.to_string() } else { format!("{net_prefix}{n}") };
    for d in &s.devices {
        let strip = d.name.strip_prefix(['X', 'x']).unwrap_or(&d.name);
        out.push(Device { name: if dev_prefix.is_empty() { d.name.clone() } else { format!("{dev_prefix}{strip}") }, d: net(&d.d), g: net(&d.g), s: net(&d.s), b: net(&d.b), ..d.clone() });
    }
    for inst in &s.instances {
        let err = |msg: String| ParseError { file: path.into(), line: inst.line, msg };
        if depth > 16 {
            return Err(err(format!("instance {}: hierarchy deeper than 16 (recursive .subckt?)", inst.name)));
        }
        let callee = all.iter().find(|c| c.name == inst.subckt).ok_or_else(|| err(format!("instance {}: no .subckt {}", inst.name, inst.subckt)))?;
        if callee.ports.len() != inst.nets.len() {
            return Err(err(format!("instance {}: {} nets for the {} ports of {}", inst.name, inst.nets.len(), callee.ports.len(), callee.name)));
        }
        let strip = inst.name.strip_prefix(['X', 'x']).unwrap_or(&inst.name);
        let outer: Vec<String> = inst.nets.iter().map(|n| net(n)).collect();
        let ports = callee.ports.clone();
        let inner = |n: &str| -> String { ports.iter().position(|p| p == n).map(|i| outer[i].clone()).unwrap_or_else(|| n.to_string()) };
        let dp = if dev_prefix.is_empty() { format!("X{strip}_") } else { format!("{dev_prefix}{strip}_") };
        let np = format!("{net_prefix}{strip}_");
        expand(path, all, callee, &dp, &np, &inner, out, depth + 1)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_are_exact() {
        assert_eq!(parse_length_nm("0.42"), Some(420));
        assert_eq!(parse_length_nm("0.42u"), Some(420));
        assert_eq!(parse_length_nm("150n"), Some(150));
        assert_eq!(parse_length_nm("4.2e-7"), Some(420));
        assert_eq!(parse_length_nm("0.0001"), None);
    }

    #[test]
    fn parses_devices_with_roles_and_continuations() {
        let t = "* test\n.subckt inv A Y VPWR VGND\nX1 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ pull-down\nX2 Y A VPWR VPWR\n+ sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15\n.ends\n";
        let s = parse(Path::new("t.cdl"), t).unwrap();
        assert_eq!(s[0].devices.len(), 2);
        assert_eq!(s[0].devices[0].role, "pull-down");
        assert_eq!(s[0].devices[1].w, 840);
        assert!(s[0].devices[1].is_p());
    }

    #[test]
    fn flattens_instances() {
        let dir = std::env::temp_dir().join(format!("netlist_flat_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("inv.cdl"), ".subckt inv A Y VPWR VGND\nXN Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\nXP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n.ends\n").unwrap();
        std::fs::write(dir.join("buf.cdl"), ".include inv.cdl\n.subckt buf A Y VPWR VGND\nX1 A m VPWR VGND inv\nX2 m Y VPWR VGND inv\n.ends\n.subckt bad A\nX1 A inv\n.ends\n").unwrap();
        let f = read_flat(dir.join("buf.cdl"), "buf").unwrap();
        let names: Vec<&str> = f.devices.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(names, ["X1_N", "X1_P", "X2_N", "X2_P"]);
        assert_eq!((f.devices[0].d.as_str(), f.devices[0].g.as_str()), ("m", "A"));
        assert_eq!((f.devices[2].d.as_str(), f.devices[2].g.as_str()), ("Y", "m"));
        let e = read_flat(dir.join("buf.cdl"), "bad").unwrap_err();
        assert_eq!(e.line, 7, "{e}");
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn errors_name_the_line() {
        let t = "* test\n.subckt inv A Y\nX1 Y A VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n";
        let e = parse(Path::new("t.cdl"), t).unwrap_err();
        assert_eq!(e.line, 3);
        assert!(e.to_string().starts_with("t.cdl:3: device X1"), "{e}");
        let e = parse(Path::new("t.cdl"), "* t\n.subckt a\nX1 a b c d sky130_fd_pr__nfet_01v8 W=0.42\n.ends\n").unwrap_err();
        assert!(e.msg.contains("no l="), "{e}");
    }
}
