// ============================================================================
// model.rs : generated cell geometry
// ============================================================================

use geom::{Point, Rect};

/// Drawn layers; the writers map them to GDS numbers through the kit's layer map.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
    PSd,
    NWell,
}

impl Layer {
    /// Name in the kit's sg13g2.lyp (purpose drawing).
    pub fn kit_name(self) -> &'static str {
        match self {
            Layer::Activ => "Activ.drawing",
            Layer::GatPoly => "GatPoly.drawing",
            Layer::Cont => "Cont.drawing",
            Layer::Metal1 => "Metal1.drawing",
            Layer::Via1 => "Via1.drawing",
            Layer::Metal2 => "Metal2.drawing",
            Layer::PSd => "pSD.drawing",
            Layer::NWell => "NWell.drawing",
        }
    }

    pub const ALL: [Layer; 8] =
        [Layer::Activ, Layer::GatPoly, Layer::Cont, Layer::Metal1, Layer::Via1, Layer::Metal2, Layer::PSd, Layer::NWell];
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// Net of a conducting shape; None for implants and wells.
    pub net: Option<String>,
    /// Device, wire or row part that drew it, for messages.
    pub origin: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub port: String,
    /// Every Metal1 rectangle of the port's net.
    pub rects: Vec<Rect>,
    /// Label position: an access point on the Metal1 track grid inside the pin.
    pub label: Point,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CellLayout {
    pub name: String,
    /// Cell size, nm; the boundary is (0, 0) to (width, height).
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    /// In the source's port order (the CDL's).
    pub pins: Vec<Pin>,
}

impl CellLayout {
    pub fn rects(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    pub fn net_rects<'a>(&'a self, layer: Layer, net: &'a str) -> impl Iterator<Item = &'a Rect> {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer && s.net.as_deref() == Some(net))
            .map(|s| &s.rect)
    }

    pub fn sites(&self, site_width: i64) -> i64 {
        self.width / site_width
    }
}
