// ============================================================================
// sides.rs : how near the kit's cells come to their sides
// ============================================================================

use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint};

use crate::row::{open_gds, rectangle};
use crate::{Kit, RowFacts, TechError, CELL_GDS, LAYER_PROPERTIES};

/// Layers kept off a row cell's sides.
pub const KEEP_OUT_LAYERS: [&str; 4] = ["Activ", "GatPoly", "Cont", "Metal1"];

const BOUNDARY: &str = "prBoundary.boundary";

/// A kit cell's own side, unflipped.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Side {
    Left,
    Right,
}

impl fmt::Display for Side {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(match self {
            Side::Left => "left",
            Side::Right => "right",
        })
    }
}

/// A vertical edge of a kit cell's shape, as its distance from one side of
/// the cell over a y span that lies outside the rails and their taps.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct SideEdge {
    pub distance: i64,
    pub cell: String,
    pub side: Side,
    pub y0: i64,
    pub y1: i64,
}

/// Every kit cell's side edges by layer, nearest first.
#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct KitSides {
    pub cells: Vec<String>,
    edges: BTreeMap<String, Vec<SideEdge>>,
}

impl KitSides {
    /// Reads every row cell of the kit's cell GDS.
    pub fn read(kit: &Kit) -> Result<KitSides, TechError> {
        KitSides::read_gds(&kit.path(CELL_GDS), kit)
    }

    /// Reads every row cell of a GDS, with the kit's layers, site and rails.
    pub fn read_gds(path: &Path, kit: &Kit) -> Result<KitSides, TechError> {
        let mut layers = Vec::new();
        for name in KEEP_OUT_LAYERS {
            let spec = kit.layer(&format!("{name}.drawing")).map_err(|_| {
                TechError::new(
                    kit.path(LAYER_PROPERTIES),
                    format!("no layer {name}.drawing"),
                )
            })?;
            layers.push((name, spec));
        }
        let boundary = kit.layer(BOUNDARY)?;

        let library = open_gds(path)?;
        KitSides::from_library(&library, &layers, boundary, kit.site.height, &kit.row)
            .map_err(|message| TechError::new(path, message))
    }

    fn from_library(
        library: &GdsLibrary,
        layers: &[(&str, (i16, i16))],
        boundary: (i16, i16),
        height: i64,
        row: &RowFacts,
    ) -> Result<KitSides, String> {
        let mut sides = KitSides::default();
        for cell in &library.structs {
            let name = &cell.name;
            let mut outline = None;
            let mut found: Vec<(&str, Vec<(i64, i64, i64)>)> =
                layers.iter().map(|(n, _)| (*n, Vec::new())).collect();

            for element in &cell.elems {
                let (spec, points) = match element {
                    GdsElement::GdsBoundary(b) => ((b.layer, b.datatype), b.xy.as_slice()),
                    GdsElement::GdsBox(b) => ((b.layer, b.boxtype), b.xy.as_slice()),
                    GdsElement::GdsPath(p) => {
                        if p.layer == boundary.0 && p.datatype == boundary.1
                            || layers.iter().any(|(_, s)| *s == (p.layer, p.datatype))
                        {
                            return Err(format!(
                                "{name}: a path on {}/{} is not read",
                                p.layer, p.datatype
                            ));
                        }
                        continue;
                    }
                    GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                        return Err(format!("{name}: holds instances; only flat cells are read"))
                    }
                    GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => continue,
                };

                if spec == boundary {
                    let rect = rectangle(points).ok_or_else(|| {
                        format!(
                            "{name}: the boundary on {}/{} is not a rectangle",
                            spec.0, spec.1
                        )
                    })?;
                    if outline.replace(rect).is_some() {
                        return Err(format!(
                            "{name}: more than one boundary on {}/{}",
                            spec.0, spec.1
                        ));
                    }
                } else if let Some(index) = layers.iter().position(|(_, s)| *s == spec) {
                    let edges = vertical_edges(points)
                        .map_err(|m| format!("{name}: a shape on {} {m}", layers[index].0))?;
                    found[index].1.extend(edges);
                }
            }

            let outline = outline
                .ok_or_else(|| format!("{name}: no boundary on {}/{}", boundary.0, boundary.1))?;
            if outline.y1 - outline.y0 != height {
                continue;
            }
            sides.cells.push(name.clone());

            for (layer, edges) in found {
                let spans = rail_spans(row, layer);
                let list = sides.edges.entry(layer.to_string()).or_default();
                for (x, y0, y1) in edges {
                    for (low, high) in outside(y0 - outline.y0, y1 - outline.y0, &spans) {
                        for (side, distance) in
                            [(Side::Left, x - outline.x0), (Side::Right, outline.x1 - x)]
                        {
                            list.push(SideEdge {
                                distance,
                                cell: name.clone(),
                                side,
                                y0: low,
                                y1: high,
                            });
                        }
                    }
                }
            }
        }

        if sides.cells.is_empty() {
            return Err(format!("holds no cell of the site's height {height} nm"));
        }
        sides.cells.sort();
        for list in sides.edges.values_mut() {
            list.sort();
            list.dedup();
        }
        Ok(sides)
    }

    /// Side edges given directly, for tests of what reads them.
    pub fn from_edges(cells: Vec<String>, edges: BTreeMap<String, Vec<SideEdge>>) -> KitSides {
        let mut edges = edges;
        for list in edges.values_mut() {
            list.sort();
        }
        KitSides { cells, edges }
    }

    /// The kit's nearest approach to any side on a layer, over an open y
    /// interval; None where no kit shape of the layer overlaps it.
    pub fn nearest(&self, layer: &str, y0: i64, y1: i64) -> Option<&SideEdge> {
        self.edges
            .get(layer)?
            .iter()
            .find(|edge| edge.y0 < y1 && y0 < edge.y1)
    }
}

/// The y spans of a layer's rails and taps in the row, which every cell
/// leaves out before its approach to a side is measured.
pub fn rail_spans(row: &RowFacts, layer: &str) -> Vec<(i64, i64)> {
    let mut spans = match layer {
        "Metal1" => vec![
            (row.vss_rail.y0, row.vss_rail.y1),
            (row.vdd_rail.y0, row.vdd_rail.y1),
        ],
        "Activ" => vec![
            (row.vss_tie.y0, row.vss_tie.y1),
            (row.vdd_tie.y0, row.vdd_tie.y1),
        ],
        "Cont" => vec![
            (row.vss_contacts.y0, row.vss_contacts.y1),
            (row.vdd_contacts.y0, row.vdd_contacts.y1),
        ],
        _ => Vec::new(),
    };
    spans.sort();
    spans
}

/// The parts of y0..y1 outside every span, lowest first.
pub fn outside(y0: i64, y1: i64, spans: &[(i64, i64)]) -> Vec<(i64, i64)> {
    let mut parts = vec![(y0, y1)];
    for &(low, high) in spans {
        parts = parts
            .into_iter()
            .flat_map(|(a, b)| [(a, b.min(low)), (a.max(high), b)])
            .filter(|(a, b)| a < b)
            .collect();
    }
    parts.sort();
    parts
}

/// Vertical edges (x, y0, y1) of a closed Manhattan outline.
fn vertical_edges(points: &[GdsPoint]) -> Result<Vec<(i64, i64, i64)>, String> {
    let mut corners: Vec<(i64, i64)> = points.iter().map(|p| (p.x.into(), p.y.into())).collect();
    if corners.len() > 1 && corners.first() == corners.last() {
        corners.pop();
    }
    if corners.len() < 4 {
        return Err(format!(
            "has {} corners, too few to enclose an area",
            corners.len()
        ));
    }

    let mut edges = Vec::new();
    for index in 0..corners.len() {
        let (a, b) = (corners[index], corners[(index + 1) % corners.len()]);
        if a.0 == b.0 {
            if a.1 != b.1 {
                edges.push((a.0, a.1.min(b.1), a.1.max(b.1)));
            }
        } else if a.1 != b.1 {
            return Err(format!(
                "has an edge from ({}, {}) to ({}, {}) that is not Manhattan",
                a.0, a.1, b.0, b.1
            ));
        }
    }
    Ok(edges)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use gds21::{GdsBoundary, GdsStruct, GdsUnits};

    use super::*;
    use crate::{Band, TieContacts};

    const LAYERS: [(&str, (i16, i16)); 4] = [
        ("Activ", (1, 0)),
        ("GatPoly", (5, 0)),
        ("Cont", (6, 0)),
        ("Metal1", (8, 0)),
    ];
    const BOUNDARY: (i16, i16) = (189, 4);
    const HEIGHT: i64 = 3780;

    fn row() -> RowFacts {
        let contacts = |y0, y1| TieContacts {
            size: 160,
            pitch: 480,
            offset: 160,
            y0,
            y1,
        };
        RowFacts {
            vss_rail: Band {
                overhang: 0,
                y0: -220,
                y1: 220,
            },
            vdd_rail: Band {
                overhang: 0,
                y0: 3560,
                y1: 4000,
            },
            nwell: Band {
                overhang: 240,
                y0: 1750,
                y1: 4170,
            },
            psd: vec![Band {
                overhang: 70,
                y0: -180,
                y1: 180,
            }],
            vss_tie: Band {
                overhang: 0,
                y0: -150,
                y1: 150,
            },
            vdd_tie: Band {
                overhang: 0,
                y0: 3630,
                y1: 3930,
            },
            vss_contacts: contacts(-80, 80),
            vdd_contacts: contacts(3700, 3860),
        }
    }

    fn shape(layer: (i16, i16), points: &[(i32, i32)]) -> GdsElement {
        GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.0,
            datatype: layer.1,
            xy: GdsPoint::vec(points),
            ..Default::default()
        })
    }

    fn rect(layer: (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
        shape(layer, &[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)])
    }

    /// A cell of the given width at an origin away from zero, so that the
    /// reader must move it.
    fn cell(name: &str, width: i32, mut elements: Vec<GdsElement>) -> GdsStruct {
        let mut cell = GdsStruct::new(name);
        elements.push(rect(BOUNDARY, 0, 0, width, HEIGHT as i32));
        for element in elements.iter_mut() {
            if let GdsElement::GdsBoundary(b) = element {
                for point in b.xy.iter_mut() {
                    point.x -= 500;
                    point.y += 700;
                }
            }
        }
        cell.elems = elements;
        cell
    }

    fn read(cells: Vec<GdsStruct>) -> Result<KitSides, String> {
        let mut library = GdsLibrary::new("sides");
        library.units = GdsUnits::new(1e-3, 1e-9);
        library.structs = cells;
        KitSides::from_library(&library, &LAYERS, BOUNDARY, HEIGHT, &row())
    }

    fn metal1() -> (i16, i16) {
        LAYERS[3].1
    }

    #[test]
    fn nearer_left_and_nearer_right_in_either_order() {
        // one cell nearer on the left, the other nearer on the right
        let left = cell("nokit_left", 960, vec![rect(metal1(), 60, 1000, 600, 1400)]);
        let right = cell(
            "nokit_right",
            960,
            vec![rect(metal1(), 300, 1000, 880, 1400)],
        );
        for cells in [vec![left.clone(), right.clone()], vec![right, left]] {
            let sides = read(cells).unwrap();
            let nearest = sides.nearest("Metal1", 900, 1100).unwrap();
            assert_eq!(
                (nearest.distance, nearest.cell.as_str(), nearest.side),
                (60, "nokit_left", Side::Left)
            );
            let edges = &sides.edges["Metal1"];
            let right_side = edges
                .iter()
                .filter(|e| e.side == Side::Right)
                .map(|e| e.distance)
                .min();
            assert_eq!(right_side, Some(80));
        }
    }

    #[test]
    fn polygon_edges_and_y_window() {
        // an L: its foot comes nearer the left side than its stem
        let foot = shape(
            metal1(),
            &[
                (100, 1000),
                (700, 1000),
                (700, 3000),
                (400, 3000),
                (400, 1500),
                (100, 1500),
            ],
        );
        let sides = read(vec![cell("nokit_l", 960, vec![foot])]).unwrap();
        assert_eq!(sides.nearest("Metal1", 1400, 1600).unwrap().distance, 100);
        assert_eq!(sides.nearest("Metal1", 1500, 2000).unwrap().distance, 260);
        assert_eq!(sides.nearest("Metal1", 3000, 3100), None);
        assert_eq!(sides.nearest("Metal1", 900, 1000), None);
    }

    #[test]
    fn rails_and_taps_are_left_out() {
        let rail = rect(metal1(), 0, -220, 960, 220);
        let stub = rect(metal1(), 330, 0, 590, 1210);
        let tie = rect(LAYERS[0].1, 0, -150, 960, 150);
        let tap = rect(LAYERS[2].1, 0, -80, 160, 80);
        let sides = read(vec![cell("nokit_rail", 960, vec![rail, stub, tie, tap])]).unwrap();
        let nearest = sides.nearest("Metal1", -1000, 5000).unwrap();
        assert_eq!((nearest.distance, nearest.y0, nearest.y1), (330, 220, 1210));
        assert_eq!(sides.nearest("Metal1", -300, 220), None);
        assert_eq!(sides.nearest("Activ", -1000, 5000), None);
        assert_eq!(sides.nearest("Cont", -1000, 5000), None);
    }

    #[test]
    fn cells_of_other_height_are_no_row_cells() {
        let mut tall = cell("nokit_tall", 960, vec![rect(metal1(), 10, 1000, 600, 1400)]);
        tall.elems.retain(
            |e| !matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == BOUNDARY),
        );
        tall.elems
            .push(rect(BOUNDARY, -500, 700, 460, 700 + 2 * HEIGHT as i32));
        let row_cell = cell("nokit_row", 960, vec![rect(metal1(), 200, 1000, 600, 1400)]);
        let sides = read(vec![tall, row_cell]).unwrap();
        assert_eq!(sides.cells, vec!["nokit_row".to_string()]);
        assert_eq!(sides.nearest("Metal1", 0, HEIGHT).unwrap().distance, 200);
    }

    #[test]
    fn damaged_cells_fail() {
        let slanted = shape(
            metal1(),
            &[
                (100, 1000),
                (700, 1100),
                (700, 3000),
                (100, 3000),
                (100, 1000),
            ],
        );
        assert!(read(vec![cell("nokit_slant", 960, vec![slanted])])
            .unwrap_err()
            .contains("not Manhattan"));

        let mut open = cell("nokit_open", 960, Vec::new());
        open.elems.clear();
        assert!(read(vec![open]).unwrap_err().contains("no boundary"));

        assert!(read(Vec::new()).unwrap_err().contains("no cell"));
    }

    #[test]
    fn spans_cut_an_interval() {
        let spans = [(-220, 220), (3560, 4000)];
        assert_eq!(outside(0, 1210, &spans), vec![(220, 1210)]);
        assert_eq!(
            outside(-300, 4100, &spans),
            vec![(-300, -220), (220, 3560), (4000, 4100)]
        );
        assert_eq!(outside(-100, 100, &spans), Vec::<(i64, i64)>::new());
    }
}
