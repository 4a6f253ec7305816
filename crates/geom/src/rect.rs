// ============================================================================
// rect.rs : integer points and closed rectangles
// ============================================================================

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

impl Rect {
    /// Normalises the corners; panics on zero width or height.
    pub fn new(x0: Coord, y0: Coord, x1: Coord, y1: Coord) -> Rect {
        assert!(x0 != x1 && y0 != y1, "rectangle ({x0}, {y0}) - ({x1}, {y1}) has zero width or height");
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> Coord {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Coord {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    /// Overlap of positive area.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// Overlap or shared edge or corner.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, p: Point) -> bool {
        self.x0 <= p.x && p.x <= self.x1 && self.y0 <= p.y && p.y <= self.y1
    }

    /// Grows by d on every side; None when a negative d leaves no area.
    pub fn grown(&self, d: Coord) -> Option<Rect> {
        let grown = Rect { x0: self.x0 - d, y0: self.y0 - d, x1: self.x1 + d, y1: self.y1 + d };
        (grown.x0 < grown.x1 && grown.y0 < grown.y1).then_some(grown)
    }

    /// Centre, rounded towards negative infinity.
    pub fn centre(&self) -> Point {
        Point { x: (self.x0 + self.x1).div_euclid(2), y: (self.y0 + self.y1).div_euclid(2) }
    }

    /// True when the corners are ordered and the area is positive.
    pub fn is_valid(&self) -> bool {
        self.x0 < self.x1 && self.y0 < self.y1
    }

    /// Mirror about the diagonal x = y.
    pub(crate) fn transposed(&self) -> Rect {
        Rect { x0: self.y0, y0: self.x0, x1: self.y1, y1: self.x1 }
    }

    /// Box spanned by two points; a zero extent becomes 1 nm so the box stays a Rect.
    pub(crate) fn spanning(a: Point, b: Point) -> Rect {
        let (x0, x1) = (a.x.min(b.x), a.x.max(b.x));
        let (y0, y1) = (a.y.min(b.y), a.y.max(b.y));
        Rect { x0, y0, x1: x1.max(x0 + 1), y1: y1.max(y0 + 1) }
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn new_orders_the_corners() {
        assert_eq!(Rect::new(10, 20, 0, 5), Rect { x0: 0, y0: 5, x1: 10, y1: 20 });
        let r = Rect::new(0, 0, 10, 4);
        assert_eq!((r.width(), r.height(), r.area()), (10, 4, 40));
        assert_eq!(Rect::new(-5, -5, 0, 0).centre(), Point { x: -3, y: -3 });
    }

    #[test]
    #[should_panic(expected = "zero width or height")]
    fn zero_width_panics() {
        Rect::new(5, 0, 5, 10);
    }

    #[test]
    #[should_panic(expected = "zero width or height")]
    fn zero_height_panics() {
        Rect::new(0, 7, 10, 7);
    }

    #[test]
    fn overlap_touch_and_contain() {
        let a = Rect::new(0, 0, 10, 10);
        let edge = Rect::new(10, 2, 20, 8);
        let corner = Rect::new(10, 10, 20, 20);
        let apart = Rect::new(11, 0, 20, 10);
        let inside = Rect::new(9, 9, 20, 20);

        assert!(!a.overlaps(&edge) && a.touches(&edge));
        assert!(!a.overlaps(&corner) && a.touches(&corner));
        assert!(!a.overlaps(&apart) && !a.touches(&apart));
        assert!(a.overlaps(&inside) && inside.overlaps(&a));

        assert!(a.contains(Point { x: 10, y: 10 }));
        assert!(a.contains(Point { x: 0, y: 5 }));
        assert!(!a.contains(Point { x: 11, y: 5 }));
    }

    #[test]
    fn grown_and_collapse() {
        let r = Rect::new(0, 0, 10, 6);
        assert_eq!(r.grown(2), Some(Rect::new(-2, -2, 12, 8)));
        assert_eq!(r.grown(-2), Some(Rect::new(2, 2, 8, 4)));
        assert_eq!(r.grown(-3), None);
        assert_eq!(r.grown(-4), None);
        assert_eq!(r.grown(0), Some(r));
    }

    #[test]
    fn spanning_keeps_an_area() {
        let p = Point { x: 10, y: 10 };
        assert_eq!(Rect::spanning(Point { x: 13, y: 4 }, p), Rect::new(10, 4, 13, 10));
        assert_eq!(Rect::spanning(p, Point { x: 10, y: 15 }), Rect::new(10, 10, 11, 15));
        assert!(!Rect { x0: 3, y0: 0, x1: 3, y1: 5 }.is_valid());
    }
}
