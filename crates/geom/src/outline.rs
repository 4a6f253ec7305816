// ============================================================================
// outline.rs : hole-free polygon outlines of a region
// ============================================================================

use std::collections::BTreeMap;

use crate::slab::{combine, slabs, Interval};
use crate::{Coord, Point, Rect, Region};

/// Manhattan polygon without holes, counter-clockwise, first point not repeated.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Polygon {
    pub points: Vec<Point>,
}

impl Polygon {
    /// Signed area: positive for a counter-clockwise outline.
    pub fn area(&self) -> i128 {
        let n = self.points.len();
        let twice: i128 = (0..n)
            .map(|i| {
                let (p, q) = (self.points[i], self.points[(i + 1) % n]);
                p.x as i128 * q.y as i128 - q.x as i128 * p.y as i128
            })
            .sum();
        twice / 2
    }
}

/// Directed outline edge with the region on its left.
type Edge = (Point, Point);

pub(crate) fn polygons(region: &Region) -> Vec<Polygon> {
    let mut found = Vec::new();
    collect(region, &mut found);
    found.sort_by(|a: &Polygon, b: &Polygon| a.points.cmp(&b.points));
    found
}

/// Cutting a piece at the left edge of each hole opens every hole to the
/// outside and makes none, so one level of cuts is enough; the recursion only
/// traces the strips.
fn collect(region: &Region, found: &mut Vec<Polygon>) {
    for piece in region.components() {
        let loops = trace(&boundary(piece.rects()));
        let (outer, holes): (Vec<Polygon>, Vec<Polygon>) = loops.into_iter().partition(|p| p.area() > 0);
        if holes.is_empty() {
            found.extend(outer);
            continue;
        }

        let Some(bbox) = piece.bbox() else { continue };
        let mut cuts: Vec<Coord> = holes.iter().filter_map(|h| h.points.iter().map(|p| p.x).min()).collect();
        cuts.push(bbox.x0);
        cuts.push(bbox.x1);
        cuts.sort_unstable();
        cuts.dedup();

        for w in cuts.windows(2) {
            let strip = Region::from_rects([Rect::new(w[0], bbox.y0, w[1], bbox.y1)]);
            collect(&piece.intersection(&strip), found);
        }
    }
}

// ----------------------------------------------------------------------------
// Boundary edges
// ----------------------------------------------------------------------------

fn boundary(rects: &[Rect]) -> Vec<Edge> {
    let columns = slabs(&[rects]);
    let none: Vec<Interval> = Vec::new();
    let mut edges = Vec::new();

    // Vertical edges where the cross-section changes
    for i in 0..=columns.len() {
        let left = if i > 0 { &columns[i - 1].sets[0] } else { &none };
        let right = columns.get(i).map_or(&none, |c| &c.sets[0]);
        let x = columns.get(i).map_or_else(|| columns.last().map_or(0, |c| c.x1), |c| c.x0);

        for (lo, hi) in combine(right, left, |r, l| r && !l) {
            edges.push((Point { x, y: hi }, Point { x, y: lo }));
        }
        for (lo, hi) in combine(left, right, |l, r| l && !r) {
            edges.push((Point { x, y: lo }, Point { x, y: hi }));
        }
    }

    // Bottom and top of every interval
    for c in &columns {
        for &(lo, hi) in &c.sets[0] {
            edges.push((Point { x: c.x0, y: lo }, Point { x: c.x1, y: lo }));
            edges.push((Point { x: c.x1, y: hi }, Point { x: c.x0, y: hi }));
        }
    }
    edges
}

fn direction(e: &Edge) -> (Coord, Coord) {
    ((e.1.x - e.0.x).signum(), (e.1.y - e.0.y).signum())
}

// ----------------------------------------------------------------------------
// Loops
// ----------------------------------------------------------------------------

/// Follows the edges into closed loops. Where two pieces meet at a corner a
/// vertex has two ways out; taking the right turn keeps the region joined
/// there, so the outline of one piece never passes the same point twice.
fn trace(edges: &[Edge]) -> Vec<Polygon> {
    let mut leaving: BTreeMap<Point, Vec<usize>> = BTreeMap::new();
    for (i, e) in edges.iter().enumerate() {
        leaving.entry(e.0).or_default().push(i);
    }

    let next = |i: usize| -> usize {
        let ways = &leaving[&edges[i].1];
        if ways.len() == 1 {
            return ways[0];
        }
        let (dx, dy) = direction(&edges[i]);
        let right = (dy, -dx);
        *ways.iter().find(|&&j| direction(&edges[j]) == right).expect("corner vertex without a right turn")
    };

    let mut used = vec![false; edges.len()];
    let mut loops = Vec::new();
    for start in 0..edges.len() {
        if used[start] {
            continue;
        }

        let mut chain = Vec::new();
        let mut i = start;
        while !used[i] {
            used[i] = true;
            chain.push(i);
            i = next(i);
        }

        // Keep only the turning points, starting at the least
        let n = chain.len();
        let mut points: Vec<Point> = (0..n)
            .filter(|&k| direction(&edges[chain[k]]) != direction(&edges[chain[(k + n - 1) % n]]))
            .map(|k| edges[chain[k]].0)
            .collect();
        if let Some(first) = points.iter().enumerate().min_by_key(|&(_, p)| *p).map(|(k, _)| k) {
            points.rotate_left(first);
        }
        loops.push(Polygon { points });
    }
    loops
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

    fn points(list: &[(Coord, Coord)]) -> Vec<Point> {
        list.iter().map(|&(x, y)| Point { x, y }).collect()
    }

    /// Crossing count at the centre of unit cell (x, y), in doubled coordinates.
    fn covers(polygon: &Polygon, x: Coord, y: Coord) -> bool {
        let (px, py) = (2 * x + 1, 2 * y + 1);
        let n = polygon.points.len();
        let mut inside = false;
        for i in 0..n {
            let (a, b) = (polygon.points[i], polygon.points[(i + 1) % n]);
            if a.x == b.x && 2 * a.x > px && (2 * a.y > py) != (2 * b.y > py) {
                inside = !inside;
            }
        }
        inside
    }

    /// Every polygon is a clean counter-clockwise outline and together they
    /// tile the region cell for cell, without overlap.
    fn assert_tiles(region: &Region, polygons: &[Polygon]) {
        for polygon in polygons {
            let p = &polygon.points;
            let n = p.len();
            assert!(polygon.area() > 0, "{p:?} is not counter-clockwise");
            assert!(n >= 4 && n % 2 == 0);
            for i in 0..n {
                let (a, b, c) = (p[i], p[(i + 1) % n], p[(i + 2) % n]);
                assert!(a.x == b.x || a.y == b.y, "{p:?} is not Manhattan");
                let collinear = (a.x == b.x && b.x == c.x) || (a.y == b.y && b.y == c.y);
                assert!(!collinear, "{p:?} has a collinear point");
            }
            let mut sorted = p.clone();
            sorted.sort();
            sorted.dedup();
            assert_eq!(sorted.len(), n, "{p:?} repeats a point");
        }

        let total: i128 = polygons.iter().map(Polygon::area).sum();
        assert_eq!(total, region.area());

        let Some(b) = region.bbox() else { return };
        for x in b.x0 - 1..=b.x1 {
            for y in b.y0 - 1..=b.y1 {
                let cell = Region::from_rects([Rect::new(x, y, x + 1, y + 1)]);
                let filled = !region.intersection(&cell).is_empty();
                let count = polygons.iter().filter(|p| covers(p, x, y)).count();
                assert_eq!(count, filled as usize, "cell ({x}, {y})");
            }
        }
    }

    #[test]
    fn l_shape() {
        let l = region(&[(0, 0, 10, 2), (0, 2, 2, 10)]);
        let polygons = l.polygons();
        assert_eq!(polygons, vec![Polygon { points: points(&[(0, 0), (10, 0), (10, 2), (2, 2), (2, 10), (0, 10)]) }]);
        assert_tiles(&l, &polygons);
    }

    #[test]
    fn ring_is_cut_hole_free() {
        let ring = region(&[(0, 0, 10, 10)]).difference(&region(&[(3, 3, 7, 7)]));
        let polygons = ring.polygons();
        assert_eq!(polygons.len(), 2);
        assert_tiles(&ring, &polygons);
    }

    #[test]
    fn ring_with_two_holes_and_corner_contact() {
        // The upper hole meets the removed top-right corner at (8, 8)
        let block = region(&[(0, 0, 10, 10)]);
        let holes = region(&[(2, 2, 4, 4), (6, 6, 8, 8), (8, 8, 10, 10)]);
        let shape = block.difference(&holes);
        assert_eq!(shape.components().len(), 1);
        assert_tiles(&shape, &shape.polygons());
    }

    #[test]
    fn comb() {
        let comb = region(&[(0, 0, 20, 2), (0, 2, 2, 8), (6, 2, 8, 8), (12, 2, 14, 8), (18, 2, 20, 8)]);
        let polygons = comb.polygons();
        assert_eq!(polygons.len(), 1);
        assert_eq!(polygons[0].points.len(), 16);
        assert_tiles(&comb, &polygons);
    }

    #[test]
    fn corner_contact_gives_two_polygons() {
        let pair = region(&[(0, 0, 5, 5), (5, 5, 10, 10)]);
        let polygons = pair.polygons();
        assert_eq!(polygons.len(), 2);
        assert_eq!(polygons[0].points, points(&[(0, 0), (5, 0), (5, 5), (0, 5)]));
        assert_tiles(&pair, &polygons);
    }

    #[test]
    fn random_regions_tile() {
        let mut seed: u64 = 7;
        let mut next = |n: Coord| {
            seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            (seed >> 33) as Coord % n
        };
        for _ in 0..200 {
            let count = 1 + next(14);
            let rects: Vec<Rect> = (0..count)
                .map(|_| {
                    let (x, y) = (next(10), next(10));
                    Rect::new(x, y, x + 1 + next(4), y + 1 + next(4))
                })
                .collect();
            let shape = Region::from_rects(rects);
            assert_tiles(&shape, &shape.polygons());
        }
    }

    #[test]
    fn empty_region_has_no_polygons() {
        assert!(Region::new().polygons().is_empty());
    }
}
