// ============================================================================
// gds.rs : GDS of each generated cell and of the library
// ============================================================================

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use geom::{Point, Rect, Region};
use layout::{CellLayout, Layer};
use tech::Kit;

use crate::{save_error, write_atomic};

/// 1 nm database unit, 1 um user unit.
const USER_UNIT: f64 = 1e-3;
const DB_UNIT:   f64 = 1e-9;

/// 1970-01-01 00:00:00, so the bytes do not change from run to run.
const DATE: [i16; 6] = [70, 1, 1, 0, 0, 0];

const PIN_LAYER:      &str = "Metal1.pin";
const LABEL_LAYER:    &str = "Metal1.text";
const BOUNDARY_LAYER: &str = "prBoundary.boundary";

pub fn write(layout: &CellLayout, kit: &Kit) -> Result<Vec<u8>, String> {
    let cell = &layout.name;
    let numbers = |name: &str| kit.layers.get(name).copied().ok_or_else(|| format!("{cell}: the kit's layer map has no {name}"));
    let mut elements = Vec::new();

    // drawn layers, merged
    for layer in Layer::ALL {
        let rects: Vec<Rect> = layout.rects(layer).copied().collect();
        if rects.is_empty() {
            continue;
        }
        let (number, datatype) = numbers(layer.kit_name())?;
        for polygon in Region::from_rects(rects).polygons() {
            elements.push(boundary(cell, number, datatype, &polygon.points)?);
        }
    }

    // pins and labels
    let (pin_number, pin_datatype) = numbers(PIN_LAYER)?;
    let (label_number, label_datatype) = numbers(LABEL_LAYER)?;
    for pin in &layout.pins {
        if pin.rects.is_empty() {
            return Err(format!("{cell}: pin {} has no Metal1", pin.port));
        }
        if !pin.rects.iter().any(|r| r.contains(pin.label)) {
            return Err(format!("{cell}: label of pin {} at ({}, {}) lies outside the pin", pin.port, pin.label.x, pin.label.y));
        }
        for polygon in Region::from_rects(pin.rects.iter().copied()).polygons() {
            elements.push(boundary(cell, pin_number, pin_datatype, &polygon.points)?);
        }
        elements.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.port.clone(),
            layer: label_number,
            texttype: label_datatype,
            xy: point(cell, pin.label)?,
            ..Default::default()
        }));
    }

    // placement boundary
    let (number, datatype) = numbers(BOUNDARY_LAYER)?;
    let corners = [
        Point { x: 0, y: 0 },
        Point { x: layout.width, y: 0 },
        Point { x: layout.width, y: layout.height },
        Point { x: 0, y: layout.height },
    ];
    elements.push(boundary(cell, number, datatype, &corners)?);

    // library
    let mut structure = GdsStruct::new(cell.clone());
    structure.elems = elements;
    let mut library = GdsLibrary::new(cell.clone());
    library.units = GdsUnits::new(USER_UNIT, DB_UNIT);
    library.structs.push(structure);
    library.set_all_dates(&DATE);

    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| format!("{cell}: GDS: {e}"))?;
    Ok(bytes)
}

pub fn save(path: &Path, layout: &CellLayout, kit: &Kit) -> Result<(), String> {
    let bytes = write(layout, kit)?;
    write_atomic(path, &bytes).map_err(|e| save_error(path, e))
}

/// GDS outlines repeat the first point at the end.
fn boundary(cell: &str, layer: i16, datatype: i16, points: &[Point]) -> Result<GdsElement, String> {
    let mut xy = points.iter().map(|p| point(cell, *p)).collect::<Result<Vec<_>, _>>()?;
    if let Some(first) = xy.first().cloned() {
        xy.push(first);
    }
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}

fn point(cell: &str, p: Point) -> Result<GdsPoint, String> {
    match (i32::try_from(p.x), i32::try_from(p.y)) {
        (Ok(x), Ok(y)) => Ok(GdsPoint::new(x, y)),
        _ => Err(format!("{cell}: point ({}, {}) is beyond the range of GDS coordinates", p.x, p.y)),
    }
}

// ----------------------------------------------------------------------------
// Merged library
// ----------------------------------------------------------------------------

/// Library name of the merged GDS.
pub const LIBRARY: &str = "bedge";

/// One cell's GDS as bedge draw wrote it, with the file it came from.
pub struct CellGds<'a> {
    pub cell:   &'a str,
    pub origin: &'a str,
    pub bytes:  &'a [u8],
}

/// One library with each cell's top structure copied as drawn.
pub fn merge(parts: &[CellGds]) -> Result<Vec<u8>, String> {
    if parts.is_empty() {
        return Err("no cell to merge".to_string());
    }
    let mut library = GdsLibrary::new(LIBRARY);
    library.units = GdsUnits::new(USER_UNIT, DB_UNIT);

    for part in parts {
        let (cell, origin) = (part.cell, part.origin);
        let read = GdsLibrary::from_bytes(part.bytes).map_err(|e| format!("{origin}: not a readable GDS: {e}"))?;
        let units = &read.units;
        if !close(units.0, USER_UNIT) || !close(units.1, DB_UNIT) {
            return Err(format!("{origin}: units {:e} and {:e}, not {USER_UNIT:e} and {DB_UNIT:e}", units.0, units.1));
        }
        let [structure] = read.structs.as_slice() else {
            return Err(format!("{origin}: {} structures, not the one cell {cell}", read.structs.len()));
        };
        if structure.name != cell {
            return Err(format!("{origin}: holds cell {}, not {cell}", structure.name));
        }
        if library.structs.iter().any(|s| s.name == cell) {
            return Err(format!("{origin}: cell {cell} is merged twice"));
        }
        library.structs.push(structure.clone());
    }

    library.set_all_dates(&DATE);
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| format!("merged GDS: {e}"))?;
    Ok(bytes)
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= expected * 1e-9
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fixture::{buffer_layout, kit, rect, TempDir};
    use layout::Shape;

    fn read(bytes: &[u8]) -> GdsStruct {
        let library = GdsLibrary::from_bytes(bytes).unwrap();
        assert_eq!(library.structs.len(), 1);
        library.structs[0].clone()
    }

    fn boundaries(structure: &GdsStruct, layer: i16, datatype: i16) -> Vec<Vec<GdsPoint>> {
        structure
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsBoundary(b) if b.layer == layer && b.datatype == datatype => Some(b.xy.clone()),
                _ => None,
            })
            .collect()
    }

    fn labels(structure: &GdsStruct) -> Vec<(String, i16, i16, GdsPoint)> {
        structure
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t) => Some((t.string.clone(), t.layer, t.texttype, t.xy.clone())),
                _ => None,
            })
            .collect()
    }

    fn outline(xy: &[GdsPoint]) -> (i32, i32, i32, i32) {
        let xs = xy.iter().map(|p| p.x);
        let ys = xy.iter().map(|p| p.y);
        (xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
    }

    #[test]
    fn units_and_top_cell() {
        let library = GdsLibrary::from_bytes(&write(&buffer_layout(), &kit()).unwrap()).unwrap();
        assert!((library.units.0 - 1e-3).abs() < 1e-12 && (library.units.1 - 1e-9).abs() < 1e-18, "{:?}", library.units);
        assert_eq!(library.structs.len(), 1);
        assert_eq!(library.structs[0].name, "be_buf_test");
    }

    #[test]
    fn layers_carry_the_kit_numbers() {
        let structure = read(&write(&buffer_layout(), &kit()).unwrap());
        for (layer, datatype) in [(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0), (31, 0), (8, 2), (189, 4)] {
            assert!(!boundaries(&structure, layer, datatype).is_empty(), "{layer}/{datatype}");
        }
    }

    #[test]
    fn overlapping_rects_merge_into_closed_polygons() {
        let structure = read(&write(&buffer_layout(), &kit()).unwrap());
        let activ = boundaries(&structure, 1, 0);
        assert_eq!(activ.len(), 2);
        for xy in &activ {
            assert_eq!(xy.first(), xy.last());
        }
        let mut outlines: Vec<_> = activ.iter().map(|xy| outline(xy)).collect();
        outlines.sort();
        assert_eq!(outlines, [(200, 400, 1700, 1140), (200, 2200, 1700, 3320)]);
        assert_eq!(activ.iter().find(|xy| outline(xy).1 == 400).unwrap().len(), 5);
    }

    #[test]
    fn pins_and_labels() {
        let structure = read(&write(&buffer_layout(), &kit()).unwrap());
        let texts = labels(&structure);
        let expected = [
            ("X", GdsPoint::new(1440, 2100)),
            ("A", GdsPoint::new(480, 1680)),
            ("VDD", GdsPoint::new(960, 3780)),
            ("VSS", GdsPoint::new(960, 0)),
        ];
        assert_eq!(texts.len(), expected.len());
        for ((name, layer, datatype, xy), (expected_name, expected_xy)) in texts.iter().zip(expected) {
            assert_eq!((name.as_str(), *layer, *datatype, xy), (expected_name, 8, 25, &expected_xy));
        }

        let pins: Vec<_> = boundaries(&structure, 8, 2).iter().map(|xy| outline(xy)).collect();
        assert!(pins.contains(&(310, 1520, 625, 1850)), "{pins:?}");
        assert_eq!(pins.len(), 4);
    }

    #[test]
    fn placement_boundary() {
        let structure = read(&write(&buffer_layout(), &kit()).unwrap());
        let boundary = boundaries(&structure, 189, 4);
        assert_eq!(boundary.len(), 1);
        assert_eq!(boundary[0].len(), 5);
        assert_eq!(outline(&boundary[0]), (0, 0, 1920, 3780));
    }

    #[test]
    fn same_bytes_every_run() {
        assert_eq!(write(&buffer_layout(), &kit()).unwrap(), write(&buffer_layout(), &kit()).unwrap());
    }

    #[test]
    fn missing_kit_layer_fails() {
        let mut kit = kit();
        kit.layers.remove("Metal1.text");
        let error = write(&buffer_layout(), &kit).unwrap_err();
        assert_eq!(error, "be_buf_test: the kit's layer map has no Metal1.text");
    }

    #[test]
    fn label_on_the_pin_edge_passes_and_just_outside_fails() {
        let mut layout = buffer_layout();
        layout.pins[1].label = Point { x: 625, y: 1850 };
        assert!(write(&layout, &kit()).is_ok());

        layout.pins[1].label = Point { x: 626, y: 1850 };
        let error = write(&layout, &kit()).unwrap_err();
        assert_eq!(error, "be_buf_test: label of pin A at (626, 1850) lies outside the pin");
    }

    #[test]
    fn pin_without_metal_fails() {
        let mut layout = buffer_layout();
        layout.pins[0].rects.clear();
        assert_eq!(write(&layout, &kit()).unwrap_err(), "be_buf_test: pin X has no Metal1");
    }

    #[test]
    fn coordinate_beyond_gds_range_fails() {
        let mut layout = buffer_layout();
        let far = i32::MAX as i64;
        layout.shapes.push(Shape { layer: Layer::Metal2, rect: rect(0, 0, far + 1, 10), net: None, origin: "far".into() });
        let error = write(&layout, &kit()).unwrap_err();
        assert!(error.contains("beyond the range"), "{error}");

        let mut layout = buffer_layout();
        layout.shapes.push(Shape { layer: Layer::Metal2, rect: rect(0, 0, far, 10), net: None, origin: "far".into() });
        assert!(write(&layout, &kit()).is_ok());
    }

    fn drawn(cell: &str) -> Vec<u8> {
        let mut layout = buffer_layout();
        layout.name = cell.to_string();
        write(&layout, &kit()).unwrap()
    }

    fn merged(cells: &[(&str, &[u8])]) -> Result<Vec<u8>, String> {
        let origins: Vec<String> = cells.iter().map(|(cell, _)| format!("gds/{cell}.gds")).collect();
        let parts: Vec<CellGds> =
            cells.iter().zip(&origins).map(|((cell, bytes), origin)| CellGds { cell, origin, bytes }).collect();
        merge(&parts)
    }

    #[test]
    fn merge_holds_each_cell_once_as_drawn() {
        let (first, second) = (drawn("be_a_1"), drawn("be_b_1"));
        let library = GdsLibrary::from_bytes(&merged(&[("be_a_1", &first), ("be_b_1", &second)]).unwrap()).unwrap();
        assert_eq!(library.name, "bedge");
        assert!((library.units.0 - 1e-3).abs() < 1e-12 && (library.units.1 - 1e-9).abs() < 1e-18, "{:?}", library.units);

        let names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["be_a_1", "be_b_1"]);
        for (structure, bytes) in library.structs.iter().zip([&first, &second]) {
            let own = read(bytes);
            assert_eq!(structure.elems.len(), own.elems.len());
            assert_eq!(structure, &own);
        }
    }

    #[test]
    fn merge_gives_the_same_bytes_every_run() {
        let (first, second) = (drawn("be_a_1"), drawn("be_b_1"));
        let cells: [(&str, &[u8]); 2] = [("be_a_1", &first), ("be_b_1", &second)];
        assert_eq!(merged(&cells).unwrap(), merged(&cells).unwrap());
    }

    #[test]
    fn merge_refuses_a_garbled_or_cut_file_naming_it() {
        let good = drawn("be_a_1");
        let error = merged(&[("be_a_1", &good), ("be_b_1", b"not a GDS file")]).unwrap_err();
        assert!(error.starts_with("gds/be_b_1.gds: not a readable GDS"), "{error}");

        let cut = drawn("be_b_1");
        let error = merged(&[("be_a_1", &good), ("be_b_1", &cut[..cut.len() / 2])]).unwrap_err();
        assert!(error.starts_with("gds/be_b_1.gds: not a readable GDS"), "{error}");

        let error = merged(&[("be_a_1", &good), ("be_b_1", &[])]).unwrap_err();
        assert!(error.starts_with("gds/be_b_1.gds: "), "{error}");
    }

    #[test]
    fn merge_refuses_another_cell_a_second_copy_and_nothing() {
        let first = drawn("be_a_1");
        let error = merged(&[("be_b_1", &first)]).unwrap_err();
        assert_eq!(error, "gds/be_b_1.gds: holds cell be_a_1, not be_b_1");

        let error = merged(&[("be_a_1", &first), ("be_a_1", &first)]).unwrap_err();
        assert_eq!(error, "gds/be_a_1.gds: cell be_a_1 is merged twice");

        assert_eq!(merged(&[]).unwrap_err(), "no cell to merge");
    }

    #[test]
    fn merge_refuses_two_structures_and_other_units() {
        let mut library = GdsLibrary::from_bytes(&drawn("be_a_1")).unwrap();
        library.structs.push(GdsStruct::new("be_extra"));
        let mut two = Vec::new();
        library.write(&mut two).unwrap();
        let error = merged(&[("be_a_1", &two)]).unwrap_err();
        assert_eq!(error, "gds/be_a_1.gds: 2 structures, not the one cell be_a_1");

        let mut library = GdsLibrary::from_bytes(&drawn("be_a_1")).unwrap();
        library.units = GdsUnits::new(1e-3, 1e-8);
        let mut coarse = Vec::new();
        library.write(&mut coarse).unwrap();
        let error = merged(&[("be_a_1", &coarse)]).unwrap_err();
        assert!(error.starts_with("gds/be_a_1.gds: units"), "{error}");

        library.units = GdsUnits::new(1e-3, 1.00000001e-9);
        let mut near = Vec::new();
        library.write(&mut near).unwrap();
        assert!(merged(&[("be_a_1", &near)]).unwrap_err().starts_with("gds/be_a_1.gds: units"));
    }

    #[test]
    fn save_writes_a_readable_file() {
        let dir = TempDir::new("gds");
        let path = dir.path().join("be_buf_test.gds");
        save(&path, &buffer_layout(), &kit()).unwrap();
        let library = GdsLibrary::open(&path).unwrap();
        assert_eq!(library.structs[0].name, "be_buf_test");
    }
}
