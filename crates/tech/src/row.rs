// ============================================================================
// row.rs : row facts from the kit's filler cells
// ============================================================================

use std::collections::BTreeMap;
use std::panic::{self, AssertUnwindSafe};
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint};

use crate::{Band, RowFacts, TechError, TieContacts};

/// GDS layer and datatype of each layer the row facts are read from.
#[derive(Debug, Clone, Copy)]
pub(crate) struct RowLayers {
    pub metal1: (i16, i16),
    pub nwell: (i16, i16),
    pub psd: (i16, i16),
    pub activ: (i16, i16),
    pub cont: (i16, i16),
    pub boundary: (i16, i16),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub(crate) struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

/// Rectangles of one cell by layer, moved so that the cell's boundary
/// starts at the origin.
#[derive(Debug)]
struct Cell {
    width: i64,
    height: i64,
    shapes: BTreeMap<(i16, i16), Vec<Rect>>,
}

impl Cell {
    fn on(&self, layer: (i16, i16)) -> &[Rect] {
        self.shapes.get(&layer).map(Vec::as_slice).unwrap_or(&[])
    }
}

// ----------------------------------------------------------------------------
// GDS reading
// ----------------------------------------------------------------------------

/// Reads the row from row_cell and the contact pitch from pitch_cell, which
/// is two sites wide: a one-site cell holds one contact per tie.
pub(crate) fn read_row_facts(
    path: &Path,
    layers: &RowLayers,
    row_cell: &str,
    pitch_cell: &str,
) -> Result<RowFacts, TechError> {
    let error = |message: String| TechError::new(path, message);
    let library = open_gds(path)?;

    let one =
        read_cell(&library, row_cell, layers).map_err(|m| error(format!("{row_cell}: {m}")))?;
    let two =
        read_cell(&library, pitch_cell, layers).map_err(|m| error(format!("{pitch_cell}: {m}")))?;
    row_facts(&one, &two, layers, row_cell, pitch_cell).map_err(error)
}

/// Reads a GDS file of 1 nm database units.
pub(crate) fn open_gds(path: &Path) -> Result<GdsLibrary, TechError> {
    let error = |message: String| TechError::new(path, message);

    // A panic inside the reader still ends as an error naming the file
    let opened = panic::catch_unwind(AssertUnwindSafe(|| GdsLibrary::open(path)));
    let library = match opened {
        Ok(Ok(library)) => library,
        Ok(Err(e)) => return Err(error(format!("cannot read GDS: {}", short(&e.to_string())))),
        Err(_) => {
            return Err(error(
                "cannot read GDS: the reader stopped on damaged data".to_string(),
            ))
        }
    };
    if (library.units.db_unit() - 1e-9).abs() > 1e-15 {
        return Err(error(format!(
            "database unit is {} m, not 1 nm",
            library.units.db_unit()
        )));
    }
    Ok(library)
}

fn short(text: &str) -> String {
    text.chars().take(300).collect()
}

fn read_cell(library: &GdsLibrary, name: &str, layers: &RowLayers) -> Result<Cell, String> {
    let found: Vec<_> = library.structs.iter().filter(|s| s.name == name).collect();
    let cell = match found.as_slice() {
        [cell] => cell,
        [] => return Err("no such cell".to_string()),
        _ => return Err("more than one cell of that name".to_string()),
    };

    let wanted = [
        layers.metal1,
        layers.nwell,
        layers.psd,
        layers.activ,
        layers.cont,
        layers.boundary,
    ];
    let mut shapes: BTreeMap<(i16, i16), Vec<Rect>> = BTreeMap::new();
    for element in &cell.elems {
        let (layer, rect) = match element {
            GdsElement::GdsBoundary(b) => ((b.layer, b.datatype), rectangle(&b.xy)),
            GdsElement::GdsBox(b) => ((b.layer, b.boxtype), rectangle(&b.xy)),
            GdsElement::GdsPath(p) => ((p.layer, p.datatype), None),
            GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                return Err("holds instances; only flat cells are read".to_string())
            }
            GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => continue,
        };
        if !wanted.contains(&layer) {
            continue;
        }
        let rect =
            rect.ok_or_else(|| format!("a shape on {}/{} is not a rectangle", layer.0, layer.1))?;
        shapes.entry(layer).or_default().push(rect);
    }

    let boundary = match shapes.get(&layers.boundary).map(Vec::as_slice) {
        Some([boundary]) => *boundary,
        _ => {
            return Err(format!(
                "needs exactly one boundary rectangle on {}/{}",
                layers.boundary.0, layers.boundary.1
            ))
        }
    };
    for rects in shapes.values_mut() {
        for rect in rects.iter_mut() {
            *rect = Rect {
                x0: rect.x0 - boundary.x0,
                y0: rect.y0 - boundary.y0,
                x1: rect.x1 - boundary.x0,
                y1: rect.y1 - boundary.y0,
            };
        }
        rects.sort();
        rects.dedup();
    }
    Ok(Cell {
        width: boundary.x1 - boundary.x0,
        height: boundary.y1 - boundary.y0,
        shapes,
    })
}

/// The rectangle a closed four-corner outline describes.
pub(crate) fn rectangle(points: &[GdsPoint]) -> Option<Rect> {
    let corners = match points {
        [first @ .., last] if points.len() == 5 && first[0] == *last => first,
        _ if points.len() == 4 => points,
        _ => return None,
    };
    let x0 = corners.iter().map(|p| p.x).min()?;
    let x1 = corners.iter().map(|p| p.x).max()?;
    let y0 = corners.iter().map(|p| p.y).min()?;
    let y1 = corners.iter().map(|p| p.y).max()?;
    let on_corner = corners
        .iter()
        .all(|p| (p.x == x0 || p.x == x1) && (p.y == y0 || p.y == y1));
    let axis_parallel = (0..4).all(|i| {
        let (a, b) = (&corners[i], &corners[(i + 1) % 4]);
        (a.x == b.x) != (a.y == b.y)
    });
    (x0 < x1 && y0 < y1 && on_corner && axis_parallel).then(|| Rect {
        x0: x0.into(),
        y0: y0.into(),
        x1: x1.into(),
        y1: y1.into(),
    })
}

// ----------------------------------------------------------------------------
// Row derivation
// ----------------------------------------------------------------------------

fn row_facts(
    one: &Cell,
    two: &Cell,
    layers: &RowLayers,
    row_cell: &str,
    pitch_cell: &str,
) -> Result<RowFacts, String> {
    let bands = row_bands(one, layers).map_err(|m| format!("{row_cell}: {m}"))?;
    let contacts = |tie: Band| tie_contacts(one, two, layers.cont, tie, row_cell, pitch_cell);

    Ok(RowFacts {
        vss_rail: bands.vss_rail,
        vdd_rail: bands.vdd_rail,
        nwell: bands.nwell,
        vss_contacts: contacts(bands.vss_tie)?,
        vdd_contacts: contacts(bands.vdd_tie)?,
        vss_tie: bands.vss_tie,
        vdd_tie: bands.vdd_tie,
        psd: bands.psd,
    })
}

struct RowBands {
    vss_rail: Band,
    vdd_rail: Band,
    nwell: Band,
    psd: Vec<Band>,
    vss_tie: Band,
    vdd_tie: Band,
}

fn row_bands(cell: &Cell, layers: &RowLayers) -> Result<RowBands, String> {
    let metal1 = bands(cell, layers.metal1, "Metal1")?;
    let activ = bands(cell, layers.activ, "Activ")?;
    let nwell = bands(cell, layers.nwell, "NWell")?;
    let psd = bands(cell, layers.psd, "pSD")?;

    let nwell = match nwell.as_slice() {
        [band] => *band,
        _ => {
            return Err(format!(
                "needs one full-width NWell band, found {}",
                nwell.len()
            ))
        }
    };
    if psd.is_empty() {
        return Err("no full-width pSD band".to_string());
    }

    Ok(RowBands {
        vss_rail: across(&metal1, 0, "Metal1")?,
        vdd_rail: across(&metal1, cell.height, "Metal1")?,
        nwell,
        psd,
        vss_tie: across(&activ, 0, "Activ")?,
        vdd_tie: across(&activ, cell.height, "Activ")?,
    })
}

/// Size, offset and height from the row cell, pitch from the pitch cell; the
/// two cells must agree.
fn tie_contacts(
    one: &Cell,
    two: &Cell,
    layer: (i16, i16),
    tie: Band,
    row_cell: &str,
    pitch_cell: &str,
) -> Result<TieContacts, String> {
    let first = contact_row(one, layer, tie).map_err(|m| format!("{row_cell}: {m}"))?;
    let second = contact_row(two, layer, tie).map_err(|m| format!("{pitch_cell}: {m}"))?;
    let pitch = second.pitch.ok_or_else(|| {
        format!(
            "{pitch_cell}: one contact in the tie at y {}..{}, no pitch",
            tie.y0, tie.y1
        )
    })?;

    let agree = first.size == second.size
        && first.offset == second.offset
        && (first.y0, first.y1) == (second.y0, second.y1)
        && first.pitch.map_or(true, |p| p == pitch);
    if !agree {
        return Err(format!(
            "tie contacts at y {}..{} differ between {row_cell} ({first:?}) and {pitch_cell} ({second:?})",
            tie.y0, tie.y1
        ));
    }
    Ok(TieContacts {
        size: first.size,
        pitch,
        offset: first.offset,
        y0: first.y0,
        y1: first.y1,
    })
}

/// Full-width rectangles of a layer as bands, lowest first. A band must
/// overhang both sides of the cell equally.
fn bands(cell: &Cell, layer: (i16, i16), name: &str) -> Result<Vec<Band>, String> {
    let mut found = Vec::new();
    for rect in cell.on(layer) {
        if rect.x0 > 0 || rect.x1 < cell.width {
            continue;
        }
        let (left, right) = (-rect.x0, rect.x1 - cell.width);
        if left != right {
            return Err(format!(
                "{name} band at y {}..{} overhangs the left side by {left} and the right side by {right}",
                rect.y0, rect.y1
            ));
        }
        found.push(Band {
            overhang: left,
            y0: rect.y0,
            y1: rect.y1,
        });
    }
    found.sort_by_key(|b| (b.y0, b.y1, b.overhang));
    found.dedup();
    Ok(found)
}

/// The one band that crosses the line at height y.
fn across(bands: &[Band], y: i64, name: &str) -> Result<Band, String> {
    let crossing: Vec<&Band> = bands.iter().filter(|b| b.y0 < y && y < b.y1).collect();
    match crossing.as_slice() {
        [band] => Ok(**band),
        [] => Err(format!("no full-width {name} band across y {y}")),
        _ => Err(format!("more than one full-width {name} band across y {y}")),
    }
}

#[derive(Debug)]
struct ContactRow {
    size: i64,
    pitch: Option<i64>,
    offset: i64,
    y0: i64,
    y1: i64,
}

/// Square contacts of equal size inside the tie's band, evenly spaced along x.
fn contact_row(cell: &Cell, layer: (i16, i16), tie: Band) -> Result<ContactRow, String> {
    let mut contacts: Vec<Rect> = cell
        .on(layer)
        .iter()
        .filter(|c| c.y0 >= tie.y0 && c.y1 <= tie.y1)
        .copied()
        .collect();
    contacts.sort_by_key(|c| (c.x0, c.y0));
    contacts.dedup();

    let Some(first) = contacts.first().copied() else {
        return Err(format!(
            "no contacts in the tie at y {}..{}",
            tie.y0, tie.y1
        ));
    };
    let size = first.x1 - first.x0;
    for c in &contacts {
        if c.x1 - c.x0 != size || c.y1 - c.y0 != size || (c.y0, c.y1) != (first.y0, first.y1) {
            return Err(format!(
                "tie contacts at y {}..{} differ in size or height",
                tie.y0, tie.y1
            ));
        }
    }

    let gaps: Vec<i64> = contacts.windows(2).map(|w| w[1].x0 - w[0].x0).collect();
    if gaps.windows(2).any(|w| w[0] != w[1]) {
        return Err(format!(
            "tie contacts at y {}..{} are not evenly spaced: steps {gaps:?}",
            tie.y0, tie.y1
        ));
    }
    Ok(ContactRow {
        size,
        pitch: gaps.first().copied(),
        offset: first.x0,
        y0: first.y0,
        y1: first.y1,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LAYERS: RowLayers = RowLayers {
        metal1: (8, 0),
        nwell: (31, 0),
        psd: (14, 0),
        activ: (1, 0),
        cont: (6, 0),
        boundary: (189, 4),
    };

    fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0, y0, x1, y1 }
    }

    fn cell(width: i64, shapes: &[((i16, i16), Rect)]) -> Cell {
        let mut map: BTreeMap<(i16, i16), Vec<Rect>> = BTreeMap::new();
        for (layer, r) in shapes {
            map.entry(*layer).or_default().push(*r);
        }
        Cell {
            width,
            height: 3780,
            shapes: map,
        }
    }

    /// The filler's row shapes for a cell of the given width, contacts at xs.
    fn filler(width: i64, xs: &[i64]) -> Vec<((i16, i16), Rect)> {
        let mut shapes = vec![
            (LAYERS.metal1, rect(0, -220, width, 220)),
            (LAYERS.metal1, rect(0, 3560, width, 4000)),
            (LAYERS.nwell, rect(-240, 1750, width + 240, 4170)),
            (LAYERS.psd, rect(-70, -180, width + 70, 180)),
            (LAYERS.psd, rect(-70, 1760, width + 70, 3600)),
            (LAYERS.activ, rect(0, -150, width, 150)),
            (LAYERS.activ, rect(0, 3630, width, 3930)),
            (LAYERS.activ, rect(160, 150, 320, 1030)),
        ];
        for &x in xs {
            shapes.push((LAYERS.cont, rect(x, -80, x + 160, 80)));
            shapes.push((LAYERS.cont, rect(x, 3700, x + 160, 3860)));
        }
        shapes
    }

    fn facts(one: &[((i16, i16), Rect)], two: &[((i16, i16), Rect)]) -> Result<RowFacts, String> {
        let width_one = 480;
        row_facts(
            &cell(width_one, one),
            &cell(2 * width_one, two),
            &LAYERS,
            "one",
            "two",
        )
    }

    #[test]
    fn filler_gives_row() {
        let row = facts(&filler(480, &[160]), &filler(960, &[160, 640])).unwrap();
        assert_eq!(
            row.vss_rail,
            Band {
                overhang: 0,
                y0: -220,
                y1: 220
            }
        );
        assert_eq!(
            row.vdd_rail,
            Band {
                overhang: 0,
                y0: 3560,
                y1: 4000
            }
        );
        assert_eq!(
            row.nwell,
            Band {
                overhang: 240,
                y0: 1750,
                y1: 4170
            }
        );
        assert_eq!(
            row.psd,
            vec![
                Band {
                    overhang: 70,
                    y0: -180,
                    y1: 180
                },
                Band {
                    overhang: 70,
                    y0: 1760,
                    y1: 3600
                }
            ]
        );
        assert_eq!(
            row.vss_tie,
            Band {
                overhang: 0,
                y0: -150,
                y1: 150
            }
        );
        assert_eq!(
            row.vdd_contacts,
            TieContacts {
                size: 160,
                pitch: 480,
                offset: 160,
                y0: 3700,
                y1: 3860
            }
        );
    }

    #[test]
    fn psd_bands_sorted_in_either_order() {
        let mut reversed = filler(480, &[160]);
        reversed.swap(3, 4);
        let a = facts(&filler(480, &[160]), &filler(960, &[160, 640])).unwrap();
        let b = facts(&reversed, &filler(960, &[160, 640])).unwrap();
        assert_eq!(a.psd, b.psd);
        assert!(b.psd[0].y0 < b.psd[1].y0);
    }

    #[test]
    fn contact_offset_and_pitch_in_either_order() {
        let forward = facts(&filler(480, &[160]), &filler(960, &[160, 640])).unwrap();
        let backward = facts(&filler(480, &[160]), &filler(960, &[640, 160])).unwrap();
        assert_eq!(forward.vss_contacts, backward.vss_contacts);
        assert_eq!(
            (backward.vss_contacts.offset, backward.vss_contacts.pitch),
            (160, 480)
        );
    }

    #[test]
    fn duplicate_shapes_count_once() {
        let mut one = filler(480, &[160]);
        one.extend(filler(480, &[160]));
        assert!(facts(&one, &filler(960, &[160, 640])).is_ok());
    }

    #[test]
    fn unequal_overhangs_fail_on_either_side() {
        for nwell in [rect(-240, 1750, 725, 4170), rect(-245, 1750, 720, 4170)] {
            let mut one = filler(480, &[160]);
            one[2] = (LAYERS.nwell, nwell);
            assert!(facts(&one, &filler(960, &[160, 640]))
                .unwrap_err()
                .contains("overhangs"));
        }
    }

    #[test]
    fn missing_rail_fails() {
        let mut one = filler(480, &[160]);
        one.remove(1);
        assert!(facts(&one, &filler(960, &[160, 640]))
            .unwrap_err()
            .starts_with("one:"));
    }

    #[test]
    fn missing_nwell_fails() {
        let mut one = filler(480, &[160]);
        one.remove(2);
        assert!(facts(&one, &filler(960, &[160, 640])).is_err());
    }

    #[test]
    fn single_contact_gives_no_pitch() {
        assert!(facts(&filler(480, &[160]), &filler(960, &[160]))
            .unwrap_err()
            .starts_with("two:"));
    }

    #[test]
    fn uneven_contacts_fail() {
        let two = filler(1440, &[160, 640, 1125]);
        let one = filler(480, &[160]);
        let result = row_facts(&cell(480, &one), &cell(1440, &two), &LAYERS, "one", "two");
        assert!(result.unwrap_err().contains("evenly"));
    }

    #[test]
    fn cells_that_disagree_fail() {
        assert!(facts(&filler(480, &[165]), &filler(960, &[160, 640])).is_err());
    }

    #[test]
    fn outline_must_be_a_rectangle() {
        let square = GdsPoint::vec(&[(0, 0), (10, 0), (10, 10), (0, 10), (0, 0)]);
        assert_eq!(rectangle(&square), Some(rect(0, 0, 10, 10)));
        let clockwise = GdsPoint::vec(&[(10, 10), (10, 0), (0, 0), (0, 10), (10, 10)]);
        assert_eq!(rectangle(&clockwise), Some(rect(0, 0, 10, 10)));
        let ell = GdsPoint::vec(&[(0, 0), (10, 0), (10, 10), (5, 10), (5, 5), (0, 5), (0, 0)]);
        assert_eq!(rectangle(&ell), None);
        let bowtie = GdsPoint::vec(&[(0, 0), (10, 10), (10, 0), (0, 10), (0, 0)]);
        assert_eq!(rectangle(&bowtie), None);
    }
}
