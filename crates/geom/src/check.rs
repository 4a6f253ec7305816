// ============================================================================
// check.rs : width, space, separation and enclosure measurement
// ============================================================================

use crate::slab::{join, merge, slabs, Interval, Strip};
use crate::{Coord, Point, Rect, Region};

/// One width or space fault: the box spanned by the two offending edges.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Violation {
    pub at:       Rect,
    pub distance: Coord,
}

/// Low end, high end and distance of one measurement in a slab.
type Measurement = (Coord, Coord, Coord);

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

/// Inside distances below min between facing edges of one region.
/// Projection metric: only edges with overlapping projection are paired.
pub fn width_violations(region: &Region, min: Coord) -> Vec<Violation> {
    let found = measure(&[region], |spans, out| {
        for &(lo, hi) in &spans[0] {
            if hi - lo < min {
                out.push((lo, hi, hi - lo));
            }
        }
    });
    sorted(found)
}

/// Outside distances below min within one region, notches included, Euclidean at corners.
/// Corner distances are compared exactly and reported rounded up to whole nm.
pub fn space_violations(region: &Region, min: Coord) -> Vec<Violation> {
    let mut found = measure(&[region], |spans, out| {
        for w in spans[0].windows(2) {
            let (lo, hi) = (w[0].1, w[1].0);
            if hi - lo < min {
                out.push((lo, hi, hi - lo));
            }
        }
    });
    found.extend(corner_pairs(region, region, &[region], min));
    sorted(found)
}

/// Outside distances below min between two regions that do not touch, measured as in
/// space_violations but only from an edge of a to an edge of b.
/// Wherever they overlap or touch, a violation of distance 0 is reported whatever min is.
pub fn separation_violations(a: &Region, b: &Region, min: Coord) -> Vec<Violation> {
    let mut found = contacts(a, b);

    found.extend(measure(&[a, b], |spans, out| {
        let (first, second) = (&spans[0], &spans[1]);
        let ends = |set: &[Interval], y: Coord| set.iter().any(|s| s.1 == y);
        let starts = |set: &[Interval], y: Coord| set.iter().any(|s| s.0 == y);

        let both = merge(first.iter().chain(second.iter()).copied().collect());
        for w in both.windows(2) {
            let (lo, hi) = (w[0].1, w[1].0);
            let across = (ends(first, lo) && starts(second, hi)) || (ends(second, lo) && starts(first, hi));
            if across && hi - lo < min {
                out.push((lo, hi, hi - lo));
            }
        }
    }));

    found.extend(corner_pairs(a, b, &[a, b], min));
    found.extend(corner_pairs(b, a, &[a, b], min));
    sorted(found)
}

/// Inside distance below min from an edge of inner to the outside of outer; inner must lie within outer.
/// Each part of inner outside outer is a violation of distance 0 whatever min is.
pub fn enclosure_violations(outer: &Region, inner: &Region, min: Coord) -> Vec<Violation> {
    let mut found: Vec<Violation> = inner
        .difference(outer)
        .components()
        .iter()
        .filter_map(Region::bbox)
        .map(|at| Violation { at, distance: 0 })
        .collect();

    found.extend(measure(&[outer, inner], |spans, out| {
        let (outer_spans, inner_spans) = (&spans[0], &spans[1]);
        for &(lo, hi) in inner_spans {
            if let Some(&(below, _)) = outer_spans.iter().find(|&&(o0, o1)| o0 <= lo && lo < o1) {
                if lo - below < min {
                    out.push((below, lo, lo - below));
                }
            }
            if let Some(&(_, above)) = outer_spans.iter().find(|&&(o0, o1)| o0 < hi && hi <= o1) {
                if above - hi < min {
                    out.push((hi, above, above - hi));
                }
            }
        }
    }));
    sorted(found)
}

// ----------------------------------------------------------------------------
// Slab measurement
// ----------------------------------------------------------------------------

// Two edges face each other when they bound one interval or one gap of a
// slab's cross-section, so an edge hidden behind another shape is never
// paired. The other axis is measured on the transposed layout. Measurements
// with the same span and distance in neighbouring slabs join into one violation.
fn measure(regions: &[&Region], per_slab: impl Fn(&[Vec<Interval>], &mut Vec<Measurement>)) -> Vec<Violation> {
    let mut found = Vec::new();
    for transposed in [false, true] {
        let sets: Vec<Vec<Rect>> = regions
            .iter()
            .map(|region| region.rects().iter().map(|r| if transposed { r.transposed() } else { *r }).collect())
            .collect();
        let views: Vec<&[Rect]> = sets.iter().map(Vec::as_slice).collect();

        let mut strips = Vec::new();
        for slab in slabs(&views) {
            let mut measured = Vec::new();
            per_slab(&slab.sets, &mut measured);
            for (y0, y1, distance) in measured {
                strips.push(Strip { y0, y1, tag: distance, x0: slab.x0, x1: slab.x1 });
            }
        }

        for s in join(strips) {
            let at = Rect::spanning(Point { x: s.x0, y: s.y0 }, Point { x: s.x1, y: s.y1 });
            found.push(Violation { at: if transposed { at.transposed() } else { at }, distance: s.tag });
        }
    }
    found
}

/// Boxes where a and b overlap or touch, one per connected contact.
fn contacts(a: &Region, b: &Region) -> Vec<Violation> {
    let mut touching = Vec::new();
    for ra in a.rects() {
        for rb in b.rects().iter().filter(|rb| ra.touches(rb)) {
            let low = Point { x: ra.x0.max(rb.x0), y: ra.y0.max(rb.y0) };
            let high = Point { x: ra.x1.min(rb.x1), y: ra.y1.min(rb.y1) };
            touching.push(Rect::spanning(low, high));
        }
    }

    Region::from_rects(touching)
        .components()
        .iter()
        .filter_map(Region::bbox)
        .map(|at| Violation { at, distance: 0 })
        .collect()
}

fn sorted(mut found: Vec<Violation>) -> Vec<Violation> {
    found.sort_unstable();
    found.dedup();
    found
}

// ----------------------------------------------------------------------------
// Corner pairs
// ----------------------------------------------------------------------------

/// Convex corner of a region and the quadrant it points into.
#[derive(Clone, Copy)]
struct Corner {
    at: Point,
    sx: Coord,
    sy: Coord,
}

const QUADRANTS: [(Coord, Coord); 4] = [(1, 1), (-1, 1), (-1, -1), (1, -1)];

/// Euclidean distances below min between an upward-pointing convex corner of
/// lower and a downward-pointing one of upper facing it. A pair level on one
/// axis has no projection overlap and is measured here too. A pair with a
/// shield shape inside the box between them is left out, because the shape
/// is closer to both and is measured on its own.
fn corner_pairs(lower: &Region, upper: &Region, shields: &[&Region], min: Coord) -> Vec<Violation> {
    if min <= 0 {
        return Vec::new();
    }
    let limit = min as i128 * min as i128;
    let lows: Vec<Corner> = convex_corners(lower).into_iter().filter(|c| c.sy > 0).collect();
    let highs: Vec<Corner> = convex_corners(upper).into_iter().filter(|c| c.sy < 0).collect();

    let mut found = Vec::new();
    for low in &lows {
        for high in highs.iter().filter(|h| h.sx == -low.sx) {
            let dx = (high.at.x - low.at.x) * low.sx;
            let dy = high.at.y - low.at.y;
            if dx < 0 || dy < 0 || (dx == 0 && dy == 0) {
                continue;
            }

            let squared = dx as i128 * dx as i128 + dy as i128 * dy as i128;
            if squared >= limit {
                continue;
            }

            let (x0, x1) = (low.at.x.min(high.at.x), low.at.x.max(high.at.x));
            let (y0, y1) = (low.at.y, high.at.y);
            let shielded = shields
                .iter()
                .flat_map(|s| s.rects())
                .any(|r| r.x0 < x1 && x0 < r.x1 && r.y0 < y1 && y0 < r.y1);
            if !shielded {
                found.push(Violation { at: Rect::spanning(low.at, high.at), distance: ceil_sqrt(squared) });
            }
        }
    }
    found
}

/// Corners where exactly one of the four quadrants around the point is filled.
fn convex_corners(region: &Region) -> Vec<Corner> {
    let mut points: Vec<Point> = region
        .rects()
        .iter()
        .flat_map(|r| [(r.x0, r.y0), (r.x1, r.y0), (r.x0, r.y1), (r.x1, r.y1)])
        .map(|(x, y)| Point { x, y })
        .collect();
    points.sort_unstable();
    points.dedup();

    points
        .into_iter()
        .filter_map(|p| {
            let filled: Vec<(Coord, Coord)> =
                QUADRANTS.iter().copied().filter(|&(sx, sy)| occupied(region, p, sx, sy)).collect();
            match filled[..] {
                [(sx, sy)] => Some(Corner { at: p, sx: -sx, sy: -sy }),
                _ => None,
            }
        })
        .collect()
}

/// Whether the region fills the quadrant next to p in direction (sx, sy).
fn occupied(region: &Region, p: Point, sx: Coord, sy: Coord) -> bool {
    region.rects().iter().any(|r| {
        let along_x = if sx > 0 { r.x0 <= p.x && p.x < r.x1 } else { r.x0 < p.x && p.x <= r.x1 };
        let along_y = if sy > 0 { r.y0 <= p.y && p.y < r.y1 } else { r.y0 < p.y && p.y <= r.y1 };
        along_x && along_y
    })
}

/// Least integer whose square is at least n.
fn ceil_sqrt(n: i128) -> Coord {
    let mut root = (n as f64).sqrt() as i128;
    while root * root > n {
        root -= 1;
    }
    while root * root < n {
        root += 1;
    }
    root as Coord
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

    fn fault(x0: Coord, y0: Coord, x1: Coord, y1: Coord, distance: Coord) -> Violation {
        Violation { at: Rect::new(x0, y0, x1, y1), distance }
    }

    // Width

    #[test]
    fn width_at_the_limit() {
        let bar = region(&[(0, 0, 180, 1000)]);
        assert!(width_violations(&bar, 180).is_empty());
        assert_eq!(width_violations(&bar, 181), vec![fault(0, 0, 180, 1000, 180)]);

        let lying = region(&[(0, 0, 1000, 180)]);
        assert!(width_violations(&lying, 180).is_empty());
        assert_eq!(width_violations(&lying, 181), vec![fault(0, 0, 1000, 180, 180)]);
    }

    #[test]
    fn width_picks_the_narrow_step_in_either_order() {
        let narrow_first = region(&[(0, 0, 500, 170), (500, 0, 1000, 190)]);
        assert_eq!(width_violations(&narrow_first, 180), vec![fault(0, 0, 500, 170, 170)]);

        let narrow_last = region(&[(0, 0, 500, 190), (500, 0, 1000, 170)]);
        assert_eq!(width_violations(&narrow_last, 180), vec![fault(500, 0, 1000, 170, 170)]);
    }

    #[test]
    fn width_ignores_a_notch() {
        let u = region(&[(0, 0, 500, 200), (0, 200, 200, 500), (300, 200, 500, 500)]);
        assert!(width_violations(&u, 200).is_empty());
        assert_eq!(width_violations(&u, 201).len(), 3);
    }

    // Space

    #[test]
    fn space_at_the_limit() {
        let at_limit = region(&[(0, 0, 100, 1000), (280, 0, 380, 1000)]);
        assert!(space_violations(&at_limit, 180).is_empty());

        let below = region(&[(0, 0, 100, 1000), (279, 0, 379, 1000)]);
        assert_eq!(space_violations(&below, 180), vec![fault(100, 0, 279, 1000, 179)]);

        let stacked = region(&[(0, 0, 1000, 100), (0, 279, 1000, 379)]);
        assert_eq!(space_violations(&stacked, 180), vec![fault(0, 100, 1000, 279, 179)]);
    }

    #[test]
    fn space_picks_the_narrow_gap_in_either_order() {
        let narrow_first = region(&[(0, 0, 100, 1000), (270, 0, 370, 1000), (560, 0, 660, 1000)]);
        assert_eq!(space_violations(&narrow_first, 180), vec![fault(100, 0, 270, 1000, 170)]);

        let narrow_last = region(&[(0, 0, 100, 1000), (290, 0, 390, 1000), (560, 0, 660, 1000)]);
        assert_eq!(space_violations(&narrow_last, 180), vec![fault(390, 0, 560, 1000, 170)]);
    }

    #[test]
    fn space_inside_a_notch() {
        let notch = |w: Coord| region(&[(0, 0, 400 + w, 200), (0, 200, 200, 600), (200 + w, 200, 400 + w, 600)]);
        assert!(space_violations(&notch(180), 180).is_empty());
        assert_eq!(space_violations(&notch(179), 180), vec![fault(200, 200, 379, 600, 179)]);
    }

    #[test]
    fn space_behind_a_nearer_shape_is_not_paired() {
        let bars = region(&[(0, 0, 100, 1000), (150, 0, 250, 1000), (300, 0, 400, 1000)]);
        assert_eq!(space_violations(&bars, 400), vec![fault(100, 0, 150, 1000, 50), fault(250, 0, 300, 1000, 50)]);
    }

    #[test]
    fn space_between_diagonal_corners() {
        // 120 by 160 apart: exactly 200
        let exact = region(&[(0, 0, 100, 100), (220, 260, 320, 360)]);
        assert!(space_violations(&exact, 200).is_empty());
        assert_eq!(space_violations(&exact, 201), vec![fault(100, 100, 220, 260, 200)]);

        // 100 by 100 apart: 141.42, reported rounded up
        let square = region(&[(0, 0, 100, 100), (200, 200, 300, 300)]);
        assert!(space_violations(&square, 141).is_empty());
        assert_eq!(space_violations(&square, 142), vec![fault(100, 100, 200, 200, 142)]);

        // The other diagonal
        let mirrored = region(&[(200, 0, 300, 100), (0, 200, 100, 300)]);
        assert!(space_violations(&mirrored, 141).is_empty());
        assert_eq!(space_violations(&mirrored, 142), vec![fault(100, 100, 200, 200, 142)]);
    }

    #[test]
    fn space_between_corners_level_on_one_axis() {
        let staircase = region(&[(0, 0, 100, 100), (100, 150, 200, 250)]);
        assert!(space_violations(&staircase, 50).is_empty());
        assert_eq!(space_violations(&staircase, 51), vec![fault(100, 100, 101, 150, 50)]);
    }

    #[test]
    fn touching_shapes_have_no_space() {
        let edge = region(&[(0, 0, 100, 100), (100, 50, 200, 150)]);
        assert!(space_violations(&edge, 500).is_empty());

        let corner = region(&[(0, 0, 100, 100), (100, 100, 200, 200)]);
        assert!(space_violations(&corner, 500).is_empty());
    }

    // Separation

    #[test]
    fn separation_picks_the_nearer_layer_edge_in_either_order() {
        let b = region(&[(270, 0, 370, 1000)]);
        let narrow_left = region(&[(0, 0, 100, 1000), (560, 0, 660, 1000)]);
        assert_eq!(separation_violations(&narrow_left, &b, 180), vec![fault(100, 0, 270, 1000, 170)]);
        assert_eq!(separation_violations(&b, &narrow_left, 180), vec![fault(100, 0, 270, 1000, 170)]);

        let narrow_right = region(&[(0, 0, 80, 1000), (540, 0, 640, 1000)]);
        assert_eq!(separation_violations(&narrow_right, &b, 180), vec![fault(370, 0, 540, 1000, 170)]);
    }

    #[test]
    fn separation_at_the_limit_and_same_layer_gaps() {
        let a = region(&[(0, 0, 100, 100), (150, 0, 250, 100)]);
        let b = region(&[(0, 280, 250, 380)]);
        assert!(separation_violations(&a, &b, 180).is_empty());
        assert_eq!(
            separation_violations(&a, &b, 181),
            vec![fault(0, 100, 100, 280, 180), fault(150, 100, 250, 280, 180)]
        );
    }

    #[test]
    fn separation_shielded_by_either_layer() {
        let a = region(&[(0, 0, 100, 100), (0, 400, 100, 500)]);
        let b = region(&[(0, 150, 100, 250)]);
        assert_eq!(
            separation_violations(&a, &b, 200),
            vec![fault(0, 100, 100, 150, 50), fault(0, 250, 100, 400, 150)]
        );
    }

    #[test]
    fn separation_touch_and_overlap_are_zero() {
        let a = region(&[(0, 0, 100, 100)]);
        let overlap = region(&[(50, 50, 150, 150)]);
        assert_eq!(separation_violations(&a, &overlap, 10), vec![fault(50, 50, 100, 100, 0)]);

        let edge = region(&[(100, 20, 200, 80)]);
        assert_eq!(separation_violations(&a, &edge, 10), vec![fault(100, 20, 101, 80, 0)]);

        let corner = region(&[(100, 100, 200, 200)]);
        assert_eq!(separation_violations(&a, &corner, 10), vec![fault(100, 100, 101, 101, 0)]);
    }

    #[test]
    fn separation_between_diagonal_corners() {
        let a = region(&[(0, 0, 100, 100)]);
        let b = region(&[(220, 260, 320, 360)]);
        assert!(separation_violations(&a, &b, 200).is_empty());
        assert_eq!(separation_violations(&a, &b, 201), vec![fault(100, 100, 220, 260, 200)]);
        assert_eq!(separation_violations(&b, &a, 201), vec![fault(100, 100, 220, 260, 200)]);
    }

    #[test]
    fn separation_of_two_rects_is_their_distance() {
        let mut seed: u64 = 3;
        let mut next = |n: Coord| {
            seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            (seed >> 33) as Coord % n
        };
        for _ in 0..500 {
            let (x, y) = (next(400), next(400));
            let a = Rect::new(x, y, x + 1 + next(100), y + 1 + next(100));
            let (x, y) = (next(400), next(400));
            let b = Rect::new(x, y, x + 1 + next(100), y + 1 + next(100));

            let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
            let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
            let expected = ceil_sqrt(dx as i128 * dx as i128 + dy as i128 * dy as i128);

            let found = separation_violations(&Region::from_rects([a]), &Region::from_rects([b]), 1000);
            assert_eq!(found.len(), 1, "{a:?} {b:?} {found:?}");
            assert_eq!(found[0].distance, expected, "{a:?} {b:?}");
            if expected > 0 {
                assert!(separation_violations(&Region::from_rects([a]), &Region::from_rects([b]), expected - 1).is_empty());
            }

            let both = Region::from_rects([a, b]);
            let space = space_violations(&both, 1000);
            assert_eq!(space.len(), usize::from(!a.touches(&b)), "{a:?} {b:?} {space:?}");
        }
    }

    // Enclosure

    #[test]
    fn enclosure_at_the_limit() {
        let outer = region(&[(0, 0, 1000, 1000)]);
        let inner = region(&[(180, 180, 820, 800)]);
        assert!(enclosure_violations(&outer, &inner, 180).is_empty());
        assert_eq!(
            enclosure_violations(&outer, &inner, 181),
            vec![fault(0, 180, 180, 800, 180), fault(180, 0, 820, 180, 180), fault(820, 180, 1000, 800, 180)]
        );
    }

    #[test]
    fn enclosure_picks_the_narrow_side_in_either_order() {
        let outer = region(&[(0, 0, 1000, 1000)]);
        let narrow_left = region(&[(170, 200, 810, 800)]);
        assert_eq!(enclosure_violations(&outer, &narrow_left, 180), vec![fault(0, 200, 170, 800, 170)]);

        let narrow_right = region(&[(190, 200, 830, 800)]);
        assert_eq!(enclosure_violations(&outer, &narrow_right, 180), vec![fault(830, 200, 1000, 800, 170)]);
    }

    #[test]
    fn enclosure_outside_and_on_the_edge() {
        let outer = region(&[(0, 0, 1000, 1000)]);
        let sticking_out = region(&[(500, 500, 1100, 700)]);
        assert_eq!(enclosure_violations(&outer, &sticking_out, 100), vec![fault(1000, 500, 1100, 700, 0)]);

        let on_edge = region(&[(0, 400, 500, 600)]);
        assert_eq!(enclosure_violations(&outer, &on_edge, 100), vec![fault(0, 400, 1, 600, 0)]);
    }

    #[test]
    fn enclosure_of_a_notched_outer() {
        let outer = region(&[(0, 0, 1000, 400), (0, 400, 400, 1000)]);
        let inner = region(&[(100, 100, 300, 900)]);
        assert_eq!(enclosure_violations(&outer, &inner, 150), vec![
            fault(0, 100, 100, 900, 100),
            fault(100, 0, 300, 100, 100),
            fault(100, 900, 300, 1000, 100),
            fault(300, 400, 400, 900, 100),
        ]);
    }

    // Degenerate input

    #[test]
    fn empty_regions_and_non_positive_limits() {
        let empty = Region::new();
        let bar = region(&[(0, 0, 100, 100)]);
        assert!(width_violations(&empty, 100).is_empty());
        assert!(space_violations(&empty, 100).is_empty());
        assert!(separation_violations(&empty, &empty, 100).is_empty());
        assert!(separation_violations(&bar, &empty, 100).is_empty());
        assert!(enclosure_violations(&empty, &empty, 100).is_empty());
        assert!(enclosure_violations(&bar, &empty, 100).is_empty());
        assert_eq!(enclosure_violations(&empty, &bar, 100), vec![fault(0, 0, 100, 100, 0)]);

        assert!(width_violations(&bar, 0).is_empty());
        assert!(space_violations(&region(&[(0, 0, 10, 10), (20, 20, 30, 30)]), -5).is_empty());
    }

    #[test]
    fn ceil_sqrt_is_exact() {
        assert_eq!(ceil_sqrt(0), 0);
        assert_eq!(ceil_sqrt(40000), 200);
        assert_eq!(ceil_sqrt(40001), 201);
        assert_eq!(ceil_sqrt(39999), 200);
    }
}
