//! Geometry in integer database units (1 nm). Every coordinate in orslice is an `i64` nanometre count;
//! micrometres appear only when text is printed for people or tools.

use std::fmt;

pub mod atomic;

/// The drawn kit layers orslice uses, by the kit's own names. GDS numbers live in the rule table
/// (rules/sky130A.toml), not here, so there is one place to check them against the kit.
#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Npc,
    Licon1,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Nsdm,
    Psdm,
    Hvtp,
    Lvtn,
}

impl Layer {
    pub const ALL: [Layer; 15] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Npc,
        Layer::Licon1,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Hvtp,
        Layer::Lvtn,
    ];

    /// The kit's layer name (as in the rule table and the periodic table).
    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Npc => "npc",
            Layer::Licon1 => "licon1",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via => "via",
            Layer::Met2 => "met2",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Hvtp => "hvtp",
            Layer::Lvtn => "lvtn",
        }
    }

    pub fn from_name(name: &str) -> Option<Layer> {
        Layer::ALL.iter().copied().find(|l| l.name() == name)
    }

    /// Conducting layers that carry labels and pins.
    pub fn is_routing(self) -> bool {
        matches!(self, Layer::Li1 | Layer::Met1 | Layer::Met2)
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// Formats a nanometre value as micrometres with three decimals, the way the kit's tools print.
pub fn um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let a = nm.unsigned_abs();
    format!("{sign}{}.{:03}", a / 1000, a % 1000)
}

/// Axis-aligned rectangle, half-open in nothing: [x0,x1] x [y0,y1] with x0 < x1, y0 < y1.
#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Builds a rectangle from any two opposite corners.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// A rectangle of size w x h centred on (cx, cy); w and h must be even for exact centring.
    pub fn centered(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }
    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }
    pub fn grow(&self, d: i64) -> Rect {
        self.grow_xy(d, d)
    }
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 - dx, y0: self.y0 - dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    /// Interiors overlap (touching edges do not count).
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// Overlap or shared edge/corner.
    pub fn touches(&self, o: &Rect) -> bool {
        self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1
    }
    pub fn intersection(&self, o: &Rect) -> Option<Rect> {
        let r = Rect { x0: self.x0.max(o.x0), y0: self.y0.max(o.y0), x1: self.x1.min(o.x1), y1: self.y1.min(o.y1) };
        (!r.is_empty()).then_some(r)
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
    pub fn bbox(&self, o: &Rect) -> Rect {
        Rect { x0: self.x0.min(o.x0), y0: self.y0.min(o.y0), x1: self.x1.max(o.x1), y1: self.y1.max(o.y1) }
    }
    pub fn center(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    /// Mirror about the vertical line x = axis.
    pub fn mirror_x(&self, axis: i64) -> Rect {
        Rect::new(2 * axis - self.x0, self.y0, 2 * axis - self.x1, self.y1)
    }
    /// Mirror about the horizontal line y = axis.
    pub fn mirror_y(&self, axis: i64) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y0, self.x1, 2 * axis - self.y1)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "({} {}) - ({} {}) um", um(self.x0), um(self.y0), um(self.x1), um(self.y1))
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A net name at a point on a routing layer; `pin` marks it as a port (GDS pin datatype + label).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: (i64, i64),
    /// The pin rectangle, for ports; `None` for a plain net label.
    pub pin: Option<Rect>,
}

/// A flat layout: rectangles per layer plus labels. Cells, arrays and test structures are all built as
/// flat layouts, so the checker and the writers see exactly the shapes that reach the GDS.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// The cell's abutment box (placement boundary), when it has one.
    pub boundary: Option<Rect>,
}

/// Orientation of a placed copy, in the LEF/DEF sense (about the copy's own boundary).
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Orient {
    N,
    /// Flipped about the x axis (mirror in y).
    FS,
    /// Flipped about the y axis (mirror in x).
    FN,
    /// Rotated 180 degrees.
    S,
}

impl Layout {
    pub fn new(name: impl Into<String>) -> Layout {
        Layout { name: name.into(), ..Default::default() }
    }
    pub fn add(&mut self, layer: Layer, rect: Rect) {
        debug_assert!(!rect.is_empty(), "empty {layer} rect {rect}");
        self.shapes.push(Shape { layer, rect });
    }
    pub fn label(&mut self, layer: Layer, text: impl Into<String>, at: (i64, i64)) {
        self.labels.push(Label { layer, text: text.into(), at, pin: None });
    }
    pub fn pin(&mut self, layer: Layer, text: impl Into<String>, rect: Rect) {
        self.labels.push(Label { layer, text: text.into(), at: rect.center(), pin: Some(rect) });
    }
    pub fn rects(&self, layer: Layer) -> impl Iterator<Item = &Rect> + '_ {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.bbox(&b))
    }
    /// Copies every shape and label of `other` here after applying `orient` within its boundary (or
    /// bbox) and moving its lower-left corner to (dx, dy). Labels get `prefix` unless it is empty.
    pub fn place(&mut self, other: &Layout, orient: Orient, dx: i64, dy: i64, prefix: &str) {
        let b = other.boundary.or_else(|| other.bbox()).unwrap_or(Rect::new(0, 0, 0, 0));
        let map = |r: &Rect| -> Rect {
            let r = match orient {
                Orient::N => *r,
                Orient::FS => r.mirror_y((b.y0 + b.y1) / 2),
                Orient::FN => r.mirror_x((b.x0 + b.x1) / 2),
                Orient::S => r.mirror_x((b.x0 + b.x1) / 2).mirror_y((b.y0 + b.y1) / 2),
            };
            r.translate(dx - b.x0, dy - b.y0)
        };
        for s in &other.shapes {
            self.shapes.push(Shape { layer: s.layer, rect: map(&s.rect) });
        }
        for l in &other.labels {
            let p = map(&Rect::new(l.at.0, l.at.1, l.at.0, l.at.1));
            let text = if prefix.is_empty() { l.text.clone() } else { format!("{prefix}{}", l.text) };
            self.labels.push(Label { layer: l.layer, text, at: (p.x0, p.y0), pin: l.pin.as_ref().map(map) });
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn um_formats_signed_values() {
        assert_eq!(um(170), "0.170");
        assert_eq!(um(-55), "-0.055");
        assert_eq!(um(5440), "5.440");
    }

    #[test]
    fn place_mirrors_within_boundary() {
        let mut c = Layout::new("c");
        c.boundary = Some(Rect::new(0, 0, 1000, 2000));
        c.add(Layer::Li1, Rect::new(0, 0, 100, 300));
        let mut top = Layout::new("t");
        top.place(&c, Orient::FS, 0, 2000, "");
        assert_eq!(top.shapes[0].rect, Rect::new(0, 3700, 100, 4000));
        top.place(&c, Orient::FN, 1000, 0, "");
        assert_eq!(top.shapes[1].rect, Rect::new(1900, 0, 2000, 300));
    }
}
