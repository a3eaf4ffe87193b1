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
            cur = Some(Subckt { name: name.to_string(), ports: toks[2..].iter().map(|s| s.to_string()).collect(), devices: Vec::new() });
        } else if head == ".ends" {
            out.push(cur.take().ok_or_else(|| err(line, ".ends without .subckt".into()))?);
        } else if head.starts_with('.') {
            // .global, .param and the like carry nothing the layout needs.
        } else if head.starts_with('x') || head.starts_with('m') {
            let sub = cur.as_mut().ok_or_else(|| err(line, "device outside a .subckt".into()))?;
            let pos: Vec<&str> = toks.iter().copied().filter(|t| !t.contains('=')).collect();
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
    fn errors_name_the_line() {
        let t = "* test\n.subckt inv A Y\nX1 Y A VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n";
        let e = parse(Path::new("t.cdl"), t).unwrap_err();
        assert_eq!(e.line, 3);
        assert!(e.to_string().starts_with("t.cdl:3: device X1"), "{e}");
        let e = parse(Path::new("t.cdl"), "* t\n.subckt a\nX1 a b c d sky130_fd_pr__nfet_01v8 W=0.42\n.ends\n").unwrap_err();
        assert!(e.msg.contains("no l="), "{e}");
    }
}
