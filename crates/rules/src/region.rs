//! Merged polygons of one layer, held on a compressed grid: the sorted distinct x and y edge
//! coordinates cut the plane into cells, and each cell is wholly in or out of the layer. Union,
//! intersection, difference, runs along rows and columns, and connected shapes all fall out of that.

use geom::Rect;

#[derive(Clone, Debug, Default)]
pub struct Region {
    xs: Vec<i64>,
    ys: Vec<i64>,
    /// Row-major occupancy, (xs.len()-1) x (ys.len()-1) cells.
    occ: Vec<bool>,
}

/// A maximal stretch of occupied cells in one row (or column).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Run {
    /// Start and end along the scan axis.
    pub lo: i64,
    pub hi: i64,
    /// The band across the scan axis.
    pub band_lo: i64,
    pub band_hi: i64,
}

fn coords<'a>(rects: impl Iterator<Item = &'a Rect>, horizontal: bool) -> Vec<i64> {
    let mut v: Vec<i64> = rects.flat_map(|r| if horizontal { [r.x0, r.x1] } else { [r.y0, r.y1] }).collect();
    v.sort_unstable();
    v.dedup();
    v
}

impl Region {
    pub fn from_rects<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Region {
        let rects: Vec<&Rect> = rects.into_iter().filter(|r| !r.is_empty()).collect();
        let xs = coords(rects.iter().copied(), true);
        let ys = coords(rects.iter().copied(), false);
        let mut reg = Region { occ: vec![false; xs.len().saturating_sub(1) * ys.len().saturating_sub(1)], xs, ys };
        for r in rects {
            let (i0, i1) = (reg.xi(r.x0), reg.xi(r.x1));
            let (j0, j1) = (reg.yi(r.y0), reg.yi(r.y1));
            for j in j0..j1 {
                for i in i0..i1 {
                    let k = reg.idx(i, j);
                    reg.occ[k] = true;
                }
            }
        }
        reg
    }

    fn nx(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }
    fn ny(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }
    fn idx(&self, i: usize, j: usize) -> usize {
        j * self.nx() + i
    }
    fn xi(&self, x: i64) -> usize {
        self.xs.binary_search(&x).expect("grid coordinate")
    }
    fn yi(&self, y: i64) -> usize {
        self.ys.binary_search(&y).expect("grid coordinate")
    }
    fn cell(&self, i: usize, j: usize) -> Rect {
        Rect { x0: self.xs[i], y0: self.ys[j], x1: self.xs[i + 1], y1: self.ys[j + 1] }
    }
    pub fn is_empty(&self) -> bool {
        !self.occ.iter().any(|&b| b)
    }

    /// Index range of cells overlapping [lo, hi] along one axis.
    fn span(axis: &[i64], lo: i64, hi: i64) -> (usize, usize) {
        if axis.len() < 2 {
            return (0, 0);
        }
        let a = axis.partition_point(|&v| v <= lo).saturating_sub(1);
        let b = axis.partition_point(|&v| v < hi).min(axis.len() - 1);
        (a, b.max(a))
    }

    /// Cells whose interior meets the interior of r.
    fn cells_meeting(&self, r: &Rect) -> impl Iterator<Item = (usize, usize)> + '_ {
        let (i0, i1) = Self::span(&self.xs, r.x0, r.x1);
        let (j0, j1) = Self::span(&self.ys, r.y0, r.y1);
        let r = *r;
        (j0..j1).flat_map(move |j| (i0..i1).map(move |i| (i, j))).filter(move |&(i, j)| self.cell(i, j).overlaps(&r))
    }

    /// True when every point of r lies in the region.
    pub fn covers(&self, r: &Rect) -> bool {
        if self.xs.is_empty() || r.x0 < self.xs[0] || r.y0 < self.ys[0] || r.x1 > *self.xs.last().unwrap() || r.y1 > *self.ys.last().unwrap() {
            return false;
        }
        self.cells_meeting(r).all(|(i, j)| self.occ[self.idx(i, j)])
    }

    /// True when some interior point of r lies in the region.
    pub fn meets(&self, r: &Rect) -> bool {
        self.cells_meeting(r).any(|(i, j)| self.occ[self.idx(i, j)])
    }

    /// The region as rectangles: runs along rows, merged with identical runs in the rows above.
    pub fn rects(&self) -> Vec<Rect> {
        let mut v: Vec<Rect> = self.runs(true).iter().map(|r| Rect { x0: r.lo, x1: r.hi, y0: r.band_lo, y1: r.band_hi }).collect();
        v.sort();
        v
    }

    /// Maximal runs of occupied cells, row by row (`horizontal`) or column by column.
    pub fn runs(&self, horizontal: bool) -> Vec<Run> {
        self.stretches(horizontal, true)
    }

    /// Empty stretches bounded by the region on both ends, in a row or column: spacings and notches.
    pub fn gaps(&self, horizontal: bool) -> Vec<Run> {
        self.stretches(horizontal, false)
    }

    fn stretches(&self, horizontal: bool, filled: bool) -> Vec<Run> {
        let (n_scan, n_band) = if horizontal { (self.nx(), self.ny()) } else { (self.ny(), self.nx()) };
        let (scan, band) = if horizontal { (&self.xs, &self.ys) } else { (&self.ys, &self.xs) };
        let mut out = Vec::new();
        for b in 0..n_band {
            let at = |k: usize| if horizontal { self.occ[self.idx(k, b)] } else { self.occ[self.idx(b, k)] };
            let mut k = 0;
            while k < n_scan {
                if at(k) != filled {
                    k += 1;
                    continue;
                }
                let s = k;
                while k < n_scan && at(k) == filled {
                    k += 1;
                }
                // An empty stretch counts only when occupied cells close it on both ends.
                if filled || (s > 0 && k < n_scan) {
                    out.push(Run { lo: scan[s], hi: scan[k], band_lo: band[b], band_hi: band[b + 1] });
                }
            }
        }
        // Merge the same stretch over consecutive bands so a violation is reported once.
        let mut merged: Vec<Run> = Vec::new();
        for r in out {
            if let Some(p) = merged.iter_mut().rev().find(|p| p.lo == r.lo && p.hi == r.hi && p.band_hi == r.band_lo) {
                p.band_hi = r.band_hi;
            } else {
                merged.push(r);
            }
        }
        merged
    }

    /// Connected shapes (edge-connected cells), each as its rectangles, its area and its bbox.
    pub fn shapes(&self) -> Vec<ShapeInfo> {
        let (nx, ny) = (self.nx(), self.ny());
        let mut seen = vec![false; self.occ.len()];
        let mut out = Vec::new();
        for start in 0..self.occ.len() {
            if !self.occ[start] || seen[start] {
                continue;
            }
            let mut stack = vec![start];
            seen[start] = true;
            let mut cells = Vec::new();
            while let Some(k) = stack.pop() {
                let (i, j) = (k % nx, k / nx);
                cells.push(self.cell(i, j));
                let mut push = |i: usize, j: usize| {
                    let n = self.idx(i, j);
                    if self.occ[n] && !seen[n] {
                        seen[n] = true;
                        stack.push(n);
                    }
                };
                if i > 0 {
                    push(i - 1, j);
                }
                if i + 1 < nx {
                    push(i + 1, j);
                }
                if j > 0 {
                    push(i, j - 1);
                }
                if j + 1 < ny {
                    push(i, j + 1);
                }
            }
            let area = cells.iter().map(|c| c.area() as i128).sum();
            let bbox = cells.iter().copied().reduce(|a, b| a.bbox(&b)).unwrap();
            let rects = Region::from_rects(cells.iter()).rects();
            out.push(ShapeInfo { rects, area, bbox });
        }
        out.sort_by_key(|s| s.bbox);
        out
    }

    fn combine(&self, other: &Region, op: impl Fn(bool, bool) -> bool) -> Region {
        let a = self.rects();
        let b = other.rects();
        let xs = coords(a.iter().chain(b.iter()), true);
        let ys = coords(a.iter().chain(b.iter()), false);
        let mut out = Vec::new();
        for j in 0..ys.len().saturating_sub(1) {
            for i in 0..xs.len().saturating_sub(1) {
                let c = Rect { x0: xs[i], y0: ys[j], x1: xs[i + 1], y1: ys[j + 1] };
                if op(self.meets(&c), other.meets(&c)) {
                    out.push(c);
                }
            }
        }
        Region::from_rects(out.iter())
    }
    pub fn and(&self, o: &Region) -> Region {
        self.combine(o, |a, b| a && b)
    }
    pub fn sub(&self, o: &Region) -> Region {
        self.combine(o, |a, b| a && !b)
    }
    pub fn or(&self, o: &Region) -> Region {
        self.combine(o, |a, b| a || b)
    }
}

#[derive(Clone, Debug)]
pub struct ShapeInfo {
    pub rects: Vec<Rect>,
    pub area: i128,
    pub bbox: Rect,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn overlapping_rects_merge_into_one_shape() {
        let r = Region::from_rects(&[Rect::new(0, 0, 100, 100), Rect::new(50, 50, 200, 120)]);
        let s = r.shapes();
        assert_eq!(s.len(), 1);
        assert_eq!(s[0].area, 100 * 100 + 150 * 70 - 50 * 50);
        assert!(r.covers(&Rect::new(60, 60, 190, 110)));
        assert!(!r.covers(&Rect::new(60, 60, 190, 130)));
    }

    #[test]
    fn boolean_ops() {
        let a = Region::from_rects(&[Rect::new(0, 0, 100, 100)]);
        let b = Region::from_rects(&[Rect::new(50, 0, 150, 100)]);
        assert_eq!(a.and(&b).rects(), vec![Rect::new(50, 0, 100, 100)]);
        assert_eq!(a.sub(&b).rects(), vec![Rect::new(0, 0, 50, 100)]);
        assert_eq!(a.or(&b).rects(), vec![Rect::new(0, 0, 150, 100)]);
    }

    #[test]
    fn runs_find_a_notch() {
        // A U shape: the notch between the arms is a gap in the upper rows.
        let r = Region::from_rects(&[Rect::new(0, 0, 300, 100), Rect::new(0, 100, 100, 300), Rect::new(200, 100, 300, 300)]);
        let gaps: Vec<(i64, i64, i64, i64)> = r.gaps(true).iter().map(|g| (g.lo, g.hi, g.band_lo, g.band_hi)).collect();
        assert_eq!(gaps, vec![(100, 200, 100, 300)]);
        assert!(r.gaps(false).is_empty());
    }
}
