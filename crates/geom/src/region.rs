// ============================================================================
// region.rs : canonical disjoint-rectangle regions and booleans
// ============================================================================

use crate::slab::{combine, join, slabs, Strip};
use crate::{Coord, Point, Rect};

/// Canonical set of disjoint rectangles: each is a maximal y-interval of its
/// x-slab, run on across the slabs where that interval stays the same. Equal
/// point sets therefore hold equal rectangle lists.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Region {
    rects: Vec<Rect>,
}

impl Region {
    pub fn new() -> Region {
        Region { rects: Vec::new() }
    }

    /// Panics on a rectangle without area, which Rect::new would have refused.
    pub fn from_rects<I: IntoIterator<Item = Rect>>(rects: I) -> Region {
        let rects: Vec<Rect> = rects.into_iter().collect();
        if let Some(bad) = rects.iter().find(|r| !r.is_valid()) {
            panic!("rectangle {bad:?} has zero width or height or unordered corners");
        }
        boolean(&rects, &[], |a, _| a)
    }

    pub fn rects(&self) -> &[Rect] {
        &self.rects
    }

    pub fn is_empty(&self) -> bool {
        self.rects.is_empty()
    }

    pub fn area(&self) -> i128 {
        self.rects.iter().map(Rect::area).sum()
    }

    pub fn bbox(&self) -> Option<Rect> {
        let first = *self.rects.first()?;
        Some(self.rects.iter().fold(first, |b, r| Rect {
            x0: b.x0.min(r.x0),
            y0: b.y0.min(r.y0),
            x1: b.x1.max(r.x1),
            y1: b.y1.max(r.y1),
        }))
    }

    /// Closed: points on the outline are inside.
    pub fn contains(&self, p: Point) -> bool {
        self.rects.iter().any(|r| r.contains(p))
    }

    pub fn union(&self, other: &Region) -> Region {
        boolean(&self.rects, &other.rects, |a, b| a || b)
    }

    pub fn intersection(&self, other: &Region) -> Region {
        boolean(&self.rects, &other.rects, |a, b| a && b)
    }

    pub fn difference(&self, other: &Region) -> Region {
        boolean(&self.rects, &other.rects, |a, b| a && !b)
    }

    /// Grows (d > 0) or shrinks (d < 0) by d on every side, square corners.
    pub fn sized(&self, d: Coord) -> Region {
        if d >= 0 || self.is_empty() {
            return Region::from_rects(self.rects.iter().filter_map(|r| r.grown(d)));
        }

        // Shrinking removes every point within -d of the outside, so grow the
        // outside instead; a frame -d wider than the bbox holds all of it that matters.
        let margin = -d;
        let frame = Region::from_rects(self.bbox().and_then(|b| b.grown(margin)));
        let outside = frame.difference(self);
        self.difference(&outside.sized(margin))
    }

    /// Connected pieces; pieces that share an edge are one, a shared corner alone is not.
    pub fn components(&self) -> Vec<Region> {
        let n = self.rects.len();
        let mut parent: Vec<usize> = (0..n).collect();

        fn root(parent: &mut [usize], mut i: usize) -> usize {
            while parent[i] != i {
                parent[i] = parent[parent[i]];
                i = parent[i];
            }
            i
        }

        for i in 0..n {
            for j in i + 1..n {
                if shares_edge(&self.rects[i], &self.rects[j]) {
                    let (ri, rj) = (root(&mut parent, i), root(&mut parent, j));
                    parent[ri.max(rj)] = ri.min(rj);
                }
            }
        }

        // Group by root; rects are sorted, so pieces come out ordered by their first rect
        let mut pieces: Vec<Vec<Rect>> = Vec::new();
        let mut slot: Vec<Option<usize>> = vec![None; n];
        for i in 0..n {
            let r = root(&mut parent, i);
            let index = *slot[r].get_or_insert_with(|| {
                pieces.push(Vec::new());
                pieces.len() - 1
            });
            pieces[index].push(self.rects[i]);
        }
        pieces.into_iter().map(|rects| Region { rects }).collect()
    }

    /// Outlines without holes (a piece with a hole is cut into hole-free polygons).
    pub fn polygons(&self) -> Vec<crate::Polygon> {
        crate::outline::polygons(self)
    }
}

// ----------------------------------------------------------------------------
// Booleans
// ----------------------------------------------------------------------------

fn boolean(a: &[Rect], b: &[Rect], keep: impl Fn(bool, bool) -> bool + Copy) -> Region {
    let mut strips = Vec::new();
    for slab in slabs(&[a, b]) {
        for (y0, y1) in combine(&slab.sets[0], &slab.sets[1], keep) {
            strips.push(Strip { y0, y1, tag: 0, x0: slab.x0, x1: slab.x1 });
        }
    }

    let mut rects: Vec<Rect> = join(strips).into_iter().map(|s| Rect { x0: s.x0, y0: s.y0, x1: s.x1, y1: s.y1 }).collect();
    rects.sort_unstable();
    Region { rects }
}

/// Closed intersection is a segment of positive length or more.
fn shares_edge(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn region(rects: &[(Coord, Coord, Coord, Coord)]) -> Region {
        Region::from_rects(rects.iter().map(|&(x0, y0, x1, y1)| Rect::new(x0, y0, x1, y1)))
    }

    #[test]
    fn equal_point_sets_compare_equal() {
        let l_by_columns = region(&[(0, 0, 2, 10), (2, 0, 10, 2)]);
        let l_by_rows = region(&[(0, 0, 10, 2), (0, 2, 2, 10)]);
        let l_by_pieces = region(&[(0, 0, 1, 10), (1, 0, 2, 5), (1, 5, 2, 10), (2, 0, 10, 1), (2, 1, 10, 2)]);
        assert_eq!(l_by_columns, l_by_rows);
        assert_eq!(l_by_columns, l_by_pieces);
        assert_eq!(l_by_columns.rects(), &[Rect::new(0, 0, 2, 10), Rect::new(2, 0, 10, 2)]);

        let abutting = region(&[(0, 0, 10, 10), (10, 0, 20, 10)]);
        assert_eq!(abutting.rects(), &[Rect::new(0, 0, 20, 10)]);
    }

    #[test]
    #[should_panic(expected = "zero width or height")]
    fn garbled_rect_panics() {
        Region::from_rects([Rect { x0: 10, y0: 0, x1: 0, y1: 5 }]);
    }

    #[test]
    fn empty_region() {
        let empty = Region::new();
        assert!(empty.is_empty());
        assert_eq!(empty.area(), 0);
        assert_eq!(empty.bbox(), None);
        assert!(!empty.contains(Point { x: 0, y: 0 }));
        assert!(empty.sized(-5).is_empty() && empty.sized(5).is_empty());
        assert!(empty.components().is_empty());
        assert_eq!(empty, Region::from_rects([]));
    }

    #[test]
    fn union_cases() {
        let a = region(&[(0, 0, 10, 10)]);
        let overlapping = region(&[(5, 5, 15, 15)]);
        let touching = region(&[(10, 0, 20, 10)]);
        let nested = region(&[(2, 2, 4, 4)]);
        let disjoint = region(&[(20, 20, 30, 30)]);

        let u = a.union(&overlapping);
        assert_eq!(u.area(), 175);
        assert_eq!(u.rects(), &[Rect::new(0, 0, 5, 10), Rect::new(5, 0, 10, 15), Rect::new(10, 5, 15, 15)]);
        assert_eq!(a.union(&touching), region(&[(0, 0, 20, 10)]));
        assert_eq!(a.union(&nested), a);
        assert_eq!(a.union(&disjoint).rects(), &[Rect::new(0, 0, 10, 10), Rect::new(20, 20, 30, 30)]);
        assert_eq!(a.union(&Region::new()), a);
    }

    #[test]
    fn intersection_cases() {
        let a = region(&[(0, 0, 10, 10)]);
        assert_eq!(a.intersection(&region(&[(5, 5, 15, 15)])), region(&[(5, 5, 10, 10)]));
        assert!(a.intersection(&region(&[(10, 0, 20, 10)])).is_empty());
        assert!(a.intersection(&region(&[(10, 10, 20, 20)])).is_empty());
        assert_eq!(a.intersection(&region(&[(2, 2, 4, 4)])), region(&[(2, 2, 4, 4)]));
        assert!(a.intersection(&region(&[(20, 20, 30, 30)])).is_empty());
    }

    #[test]
    fn difference_cases() {
        let a = region(&[(0, 0, 10, 10)]);
        let overlapping = a.difference(&region(&[(5, 5, 15, 15)]));
        assert_eq!(overlapping, region(&[(0, 0, 10, 5), (0, 5, 5, 10)]));
        assert_eq!(a.difference(&region(&[(10, 0, 20, 10)])), a);

        let ring = a.difference(&region(&[(2, 2, 4, 4)]));
        assert_eq!(ring.area(), 96);
        assert!(!ring.contains(Point { x: 3, y: 3 }));
        assert!(ring.contains(Point { x: 2, y: 3 }));

        assert_eq!(a.difference(&region(&[(20, 20, 30, 30)])), a);
        assert!(region(&[(2, 2, 4, 4)]).difference(&a).is_empty());
    }

    #[test]
    fn sized_up_merges_and_keeps_square_corners() {
        let pair = region(&[(0, 0, 10, 10), (14, 0, 24, 10)]);
        assert_eq!(pair.sized(2), region(&[(-2, -2, 26, 12)]));
        assert_eq!(pair.sized(1).rects().len(), 2);
        assert_eq!(pair.sized(0), pair);

        let l = region(&[(0, 0, 2, 10), (2, 0, 10, 2)]);
        assert_eq!(l.sized(1), region(&[(-1, -1, 3, 11), (3, -1, 11, 3)]));
    }

    #[test]
    fn sized_down_and_collapse() {
        let square = region(&[(0, 0, 10, 10)]);
        assert_eq!(square.sized(-4), region(&[(4, 4, 6, 6)]));
        assert!(square.sized(-5).is_empty());
        assert!(square.sized(-6).is_empty());

        // The thin leg vanishes, the thick one stays
        let l = region(&[(0, 0, 2, 10), (2, 0, 10, 6)]);
        assert_eq!(l.sized(-1), region(&[(1, 1, 9, 5)]));
        assert!(l.sized(-3).is_empty());
    }

    #[test]
    fn sized_round_trip_fills_a_notch() {
        let u = region(&[(0, 0, 30, 10), (0, 10, 10, 30), (20, 10, 30, 30)]);
        let closed = u.sized(5).sized(-5);
        assert_eq!(closed, region(&[(0, 0, 30, 30)]));
    }

    /// Random shapes on a grid of 2 nm cells, so that cell centres are integer points.
    fn random_regions(count: usize) -> Vec<Region> {
        let mut seed: u64 = 11;
        let mut next = |n: Coord| {
            seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            (seed >> 33) as Coord % n
        };
        (0..count)
            .map(|_| {
                let pieces = 1 + next(6);
                Region::from_rects((0..pieces).map(|_| {
                    let (x, y) = (next(10), next(10));
                    Rect::new(2 * x, 2 * y, 2 * (x + 1 + next(5)), 2 * (y + 1 + next(5)))
                }))
            })
            .collect()
    }

    fn filled(region: &Region, x: Coord, y: Coord) -> bool {
        region.contains(Point { x: 2 * x + 1, y: 2 * y + 1 })
    }

    const GRID: std::ops::Range<Coord> = -4..20;

    #[test]
    fn booleans_match_a_raster() {
        let shapes = random_regions(60);
        for pair in shapes.windows(2) {
            let (a, b) = (&pair[0], &pair[1]);
            let (u, i, d) = (a.union(b), a.intersection(b), a.difference(b));
            for x in GRID {
                for y in GRID {
                    let (in_a, in_b) = (filled(a, x, y), filled(b, x, y));
                    assert_eq!(filled(&u, x, y), in_a || in_b);
                    assert_eq!(filled(&i, x, y), in_a && in_b);
                    assert_eq!(filled(&d, x, y), in_a && !in_b);
                }
            }

            // Rebuilding from single cells gives the same canonical list
            let cells = GRID.flat_map(|x| GRID.map(move |y| (x, y))).filter(|&(x, y)| filled(&u, x, y));
            let rebuilt = Region::from_rects(cells.map(|(x, y)| Rect::new(2 * x, 2 * y, 2 * x + 2, 2 * y + 2)));
            assert_eq!(rebuilt, u);
        }
    }

    #[test]
    fn sizing_matches_a_raster() {
        for shape in random_regions(40) {
            for d in [-2, -1, 1, 2] {
                let sized = shape.sized(2 * d);
                for x in GRID {
                    for y in GRID {
                        let mut near = (-d.abs()..=d.abs()).flat_map(|i| (-d.abs()..=d.abs()).map(move |j| (x + i, y + j)));
                        let expected = if d > 0 {
                            near.any(|(i, j)| filled(&shape, i, j))
                        } else {
                            near.all(|(i, j)| filled(&shape, i, j))
                        };
                        assert_eq!(filled(&sized, x, y), expected, "d {d} cell ({x}, {y})");
                    }
                }
            }
        }
    }

    #[test]
    fn components_edge_versus_corner() {
        let edge = region(&[(0, 0, 10, 10), (10, 5, 20, 15)]);
        assert_eq!(edge.components().len(), 1);

        let corner = region(&[(0, 0, 10, 10), (10, 10, 20, 20)]);
        let pieces = corner.components();
        assert_eq!(pieces, vec![region(&[(0, 0, 10, 10)]), region(&[(10, 10, 20, 20)])]);

        let three = region(&[(0, 0, 10, 10), (10, 10, 20, 20), (20, 0, 30, 10), (10, 0, 20, 5)]);
        let pieces = three.components();
        assert_eq!(pieces.len(), 2);
        assert_eq!(pieces[0].area() + pieces[1].area(), three.area());
    }
}
