// ============================================================================
// slab.rs : x-slab cross-sections and strip joining
// ============================================================================

use crate::{Coord, Rect};

/// Closed y-interval lo < hi.
pub(crate) type Interval = (Coord, Coord);

/// Elementary x-slab with the merged y-intervals of each input set.
pub(crate) struct Slab {
    pub x0:   Coord,
    pub x1:   Coord,
    pub sets: Vec<Vec<Interval>>,
}

/// Box of one or more slabs; strips join only when the tag matches.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub(crate) struct Strip {
    pub y0:  Coord,
    pub y1:  Coord,
    pub tag: Coord,
    pub x0:  Coord,
    pub x1:  Coord,
}

// ----------------------------------------------------------------------------
// Cross-sections
// ----------------------------------------------------------------------------

/// Cuts the plane at every x where a rectangle of any set starts or ends.
pub(crate) fn slabs(sets: &[&[Rect]]) -> Vec<Slab> {
    let mut xs: Vec<Coord> = sets.iter().flat_map(|set| set.iter()).flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();

    xs.windows(2)
        .map(|w| Slab {
            x0:   w[0],
            x1:   w[1],
            sets: sets.iter().map(|set| cross_section(set, w[0], w[1])).collect(),
        })
        .collect()
}

fn cross_section(rects: &[Rect], x0: Coord, x1: Coord) -> Vec<Interval> {
    merge(rects.iter().filter(|r| r.x0 <= x0 && x1 <= r.x1).map(|r| (r.y0, r.y1)).collect())
}

/// Sorts and joins overlapping or abutting intervals.
pub(crate) fn merge(mut spans: Vec<Interval>) -> Vec<Interval> {
    spans.sort_unstable();
    let mut merged: Vec<Interval> = Vec::with_capacity(spans.len());
    for (lo, hi) in spans {
        match merged.last_mut() {
            Some(last) if lo <= last.1 => last.1 = last.1.max(hi),
            _ => merged.push((lo, hi)),
        }
    }
    merged
}

/// Parts of the line where keep(inside a, inside b) holds.
pub(crate) fn combine(a: &[Interval], b: &[Interval], keep: impl Fn(bool, bool) -> bool) -> Vec<Interval> {
    let mut ys: Vec<Coord> = a.iter().chain(b).flat_map(|&(lo, hi)| [lo, hi]).collect();
    ys.sort_unstable();
    ys.dedup();

    let covers = |set: &[Interval], lo: Coord, hi: Coord| set.iter().any(|&(l, h)| l <= lo && hi <= h);
    let kept = ys
        .windows(2)
        .filter(|w| keep(covers(a, w[0], w[1]), covers(b, w[0], w[1])))
        .map(|w| (w[0], w[1]))
        .collect();
    merge(kept)
}

// ----------------------------------------------------------------------------
// Joining
// ----------------------------------------------------------------------------

/// Joins strips with the same interval and tag across neighbouring slabs.
pub(crate) fn join(mut strips: Vec<Strip>) -> Vec<Strip> {
    strips.sort_unstable();
    let mut joined: Vec<Strip> = Vec::with_capacity(strips.len());
    for s in strips {
        match joined.last_mut() {
            Some(last) if (last.y0, last.y1, last.tag) == (s.y0, s.y1, s.tag) && s.x0 <= last.x1 => {
                last.x1 = last.x1.max(s.x1)
            }
            _ => joined.push(s),
        }
    }
    joined
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn merge_joins_abutting_and_overlapping() {
        assert_eq!(merge(vec![(5, 8), (0, 2), (2, 4), (7, 9)]), vec![(0, 4), (5, 9)]);
        assert_eq!(merge(vec![]), vec![]);
    }

    #[test]
    fn combine_keeps_the_chosen_parts() {
        let a = [(0, 10)];
        let b = [(3, 5), (7, 12)];
        assert_eq!(combine(&a, &b, |x, y| x && !y), vec![(0, 3), (5, 7)]);
        assert_eq!(combine(&a, &b, |x, y| x && y), vec![(3, 5), (7, 10)]);
        assert_eq!(combine(&a, &b, |x, y| x || y), vec![(0, 12)]);
    }

    #[test]
    fn join_needs_contact_and_equal_tag() {
        let strip = |x0, x1, tag| Strip { y0: 0, y1: 5, tag, x0, x1 };
        let joined = join(vec![strip(10, 20, 1), strip(0, 10, 1), strip(20, 30, 2), strip(31, 40, 2)]);
        assert_eq!(joined, vec![strip(0, 20, 1), strip(20, 30, 2), strip(31, 40, 2)]);
    }
}
