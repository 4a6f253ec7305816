// ============================================================================
// geom : integer rectangles, Manhattan regions, booleans, width and space
// ============================================================================
//
// Interface fixed for the other crates. Coordinates are database units of
// 1 nm. A Region is a canonical set of disjoint rectangles.

pub type Coord = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: Coord,
    pub y: Coord,
}

/// Closed rectangle with x0 < x1 and y0 < y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

/// Manhattan polygon without holes, counter-clockwise, first point not repeated.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Polygon {
    pub points: Vec<Point>,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Region {
    rects: Vec<Rect>,
}

/// One width or space fault: the box spanned by the two offending edges.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Violation {
    pub at: Rect,
    pub distance: Coord,
}

// ----------------------------------------------------------------------------
// API (bodies to be written)
// ----------------------------------------------------------------------------

impl Rect {
    /// Normalises the corners; panics on zero width or height.
    pub fn new(x0: Coord, y0: Coord, x1: Coord, y1: Coord) -> Rect {
        todo!()
    }
    pub fn width(&self) -> Coord { todo!() }
    pub fn height(&self) -> Coord { todo!() }
    pub fn area(&self) -> i128 { todo!() }
    /// Overlap of positive area.
    pub fn overlaps(&self, other: &Rect) -> bool { todo!() }
    /// Overlap or shared edge or corner.
    pub fn touches(&self, other: &Rect) -> bool { todo!() }
    pub fn contains(&self, p: Point) -> bool { todo!() }
    pub fn grown(&self, d: Coord) -> Option<Rect> { todo!() }
    pub fn centre(&self) -> Point { todo!() }
}

impl Region {
    pub fn new() -> Region { todo!() }
    pub fn from_rects<I: IntoIterator<Item = Rect>>(rects: I) -> Region { todo!() }
    pub fn rects(&self) -> &[Rect] { todo!() }
    pub fn is_empty(&self) -> bool { todo!() }
    pub fn area(&self) -> i128 { todo!() }
    pub fn bbox(&self) -> Option<Rect> { todo!() }
    pub fn contains(&self, p: Point) -> bool { todo!() }
    pub fn union(&self, other: &Region) -> Region { todo!() }
    pub fn intersection(&self, other: &Region) -> Region { todo!() }
    pub fn difference(&self, other: &Region) -> Region { todo!() }
    /// Grows (d > 0) or shrinks (d < 0) by d on every side, square corners.
    pub fn sized(&self, d: Coord) -> Region { todo!() }
    /// Connected pieces; pieces that share an edge are one, a shared corner alone is not.
    pub fn components(&self) -> Vec<Region> { todo!() }
    /// Outlines without holes (a piece with a hole is cut into hole-free polygons).
    pub fn polygons(&self) -> Vec<Polygon> { todo!() }
}

/// Inside distances below min between facing edges of one region.
pub fn width_violations(region: &Region, min: Coord) -> Vec<Violation> { todo!() }
/// Outside distances below min within one region, notches included, Euclidean at corners.
pub fn space_violations(region: &Region, min: Coord) -> Vec<Violation> { todo!() }
/// Outside distances below min between two regions that do not touch.
pub fn separation_violations(a: &Region, b: &Region, min: Coord) -> Vec<Violation> { todo!() }
/// Inside distance below min from an edge of inner to the outside of outer; inner must lie within outer.
pub fn enclosure_violations(outer: &Region, inner: &Region, min: Coord) -> Vec<Violation> { todo!() }
