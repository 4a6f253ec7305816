// ============================================================================
// lef.rs : LEF abstract of a generated cell
// ============================================================================

use std::collections::BTreeSet;
use std::path::Path;

use geom::{Rect, Region};
use layout::{CellLayout, CellSource, Direction, Layer};
use lef21::{
    LefAntennaModel, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinAntennaAttr, LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};
use tech::Kit;

use crate::{save_error, write_atomic, GENERATED};

pub fn write(layout: &CellLayout, source: &CellSource, kit: &Kit) -> Result<String, String> {
    let cell = &source.name;
    if layout.name != *cell {
        return Err(format!("{cell}: the layout is of cell {}", layout.name));
    }
    if let Some(pin) = layout.pins.iter().find(|pin| !source.ports.iter().any(|p| p.name == pin.port)) {
        return Err(format!("{cell}: layout pin {} is not a port", pin.port));
    }

    // pins in CDL port order
    let mut pins = Vec::new();
    for port in source.ordered_ports() {
        let pin = layout
            .pins
            .iter()
            .find(|pin| pin.port == port.name)
            .ok_or_else(|| format!("{cell}: port {} has no pin in the layout", port.name))?;
        if pin.rects.is_empty() {
            return Err(format!("{cell}: pin {} has no Metal1", port.name));
        }

        let (direction, use_) = match port.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            Direction::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        let supply = matches!(port.direction, Direction::Power | Direction::Ground);

        let mut lef_pin = LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers: vec![geometries("Metal1", &pin.rects)] }],
            direction: Some(direction),
            use_: Some(use_),
            shape: supply.then_some(LefPinShape::Abutment),
            ..Default::default()
        };
        if !supply {
            antenna(&mut lef_pin, source, layout);
        }
        pins.push(lef_pin);
    }

    // obstructions
    let ports: BTreeSet<&str> = source.ports.iter().map(|p| p.name.as_str()).collect();
    let metal1: Vec<Rect> = layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Metal1 && !s.net.as_deref().is_some_and(|net| ports.contains(net)))
        .map(|s| s.rect)
        .collect();
    let via1: Vec<Rect> = layout.rects(Layer::Via1).copied().collect();
    let metal2: Vec<Rect> = layout.rects(Layer::Metal2).copied().collect();

    // The cell's own Via1 cuts are listed because the router otherwise lands
    // its vias too close to them (V1.a, V1.b and M2.c1 in the kit's DRC).
    // Cont lies under Metal1, which the flow does not route, so it is left out.
    let mut obs = Vec::new();
    for (layer, rects) in [("Metal1", &metal1), ("Via1", &via1), ("Metal2", &metal2)] {
        if !rects.is_empty() {
            obs.push(geometries(layer, rects));
        }
    }

    // macro
    let lef_macro = LefMacro {
        name: cell.clone(),
        pins,
        obs,
        class: Some(LefMacroClass::Core { tp: None }),
        foreign: Some(LefForeign { cell_name: cell.clone(), pt: Some(LefPoint::new(0, 0)), orient: None }),
        origin: Some(LefPoint::new(0, 0)),
        size: Some((microns(layout.width), microns(layout.height))),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        site: Some(kit.site.name.clone()),
        ..Default::default()
    };
    let library = LefLibrary {
        macros: vec![lef_macro],
        version: Some(LefDecimal::new(57, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    };
    let body = library.to_string().map_err(|e| format!("{cell}: LEF: {e}"))?;

    Ok(format!("# {GENERATED}\n{}", tidy(&body, cell)))
}

pub fn save(path: &Path, layout: &CellLayout, source: &CellSource, kit: &Kit) -> Result<(), String> {
    let text = write(layout, source, kit)?;
    write_atomic(path, text.as_bytes()).map_err(|e| save_error(path, e))
}

/// Gate area of the devices a signal drives and diffusion area of the devices
/// on it, in um^2 on Metal1, as the kit's LEF gives them.
fn antenna(pin: &mut LefPin, source: &CellSource, layout: &CellLayout) {
    let net = pin.name.as_str();
    let gate: i64 = source.transistors.iter().filter(|t| t.gate == net).map(|t| t.w * t.l).sum();
    let diffusion = diffusion_area(layout, net);

    let attribute = |key: &str, nm2: i64| LefPinAntennaAttr {
        key: key.to_string(),
        val: LefDecimal::new(nm2, 6).normalize(),
        layer: Some("Metal1".to_string()),
    };
    if gate > 0 {
        pin.antenna_model = Some(LefAntennaModel::Oxide1);
        pin.antenna_attrs.push(attribute("ANTENNAGATEAREA", gate));
    }
    if diffusion > 0 {
        pin.antenna_attrs.push(attribute("ANTENNADIFFAREA", diffusion));
    }
}

/// Drawn source and drain area of a net: the pieces of Activ outside the
/// gates that hold one of the net's contacts.
fn diffusion_area(layout: &CellLayout, net: &str) -> i64 {
    let region = |layer: Layer| Region::from_rects(layout.rects(layer).copied());
    let pieces = region(Layer::Activ).difference(&region(Layer::GatPoly)).components();
    let contacts: Vec<&Rect> = layout.net_rects(Layer::Cont, net).collect();
    pieces
        .iter()
        .filter(|piece| contacts.iter().any(|c| piece.contains(c.centre())))
        .map(|piece| piece.area() as i64)
        .sum()
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    let shapes = rects
        .iter()
        .map(|r| {
            LefGeometry::Shape(LefShape::Rect(
                LefPoint::new(microns(r.x0), microns(r.y0)),
                LefPoint::new(microns(r.x1), microns(r.y1)),
            ))
        })
        .collect();
    LefLayerGeometries { layer_name: layer.to_string(), geometries: shapes, ..Default::default() }
}

fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

/// lef21 ends the MACRO line with " ;", which the LEF grammar does not have and
/// lef21's own reader rejects. The semicolon is removed, along with doubled and
/// trailing spaces.
fn tidy(body: &str, cell: &str) -> String {
    let macro_line = format!("MACRO {cell}");
    let mut text = String::new();
    for line in body.lines() {
        let words = line.split_whitespace().collect::<Vec<_>>().join(" ");
        let words = match words.strip_suffix(" ;") {
            Some(head) if head == macro_line => head.to_string(),
            _ => words,
        };
        let indent = line.len() - line.trim_start().len();
        text += &line[..indent];
        text += &words;
        text += "\n";
    }
    text
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fixture::{buffer_layout, buffer_source, kit, rect, TempDir};
    use layout::{MosKind, Shape};

    fn text() -> String {
        write(&buffer_layout(), &buffer_source(), &kit()).unwrap()
    }

    /// Lines of one PIN block, from PIN to its END.
    fn pin_block(text: &str, name: &str) -> Vec<String> {
        let start = format!("PIN {name}");
        let end = format!("END {name}");
        text.lines()
            .map(str::trim)
            .skip_while(|l| *l != start)
            .take_while(|l| *l != end)
            .map(str::to_string)
            .collect()
    }

    /// lef21's reader stops at the ";" that the LEF grammar requires after
    /// ANTENNAMODEL OXIDE1, so those lines are left out of what it reads.
    fn read_back(text: &str) -> LefLibrary {
        let dir = TempDir::new("lef_read");
        let path = dir.path().join("cell.lef");
        let readable: String =
            text.lines().filter(|l| !l.trim().starts_with("ANTENNAMODEL")).map(|l| format!("{l}\n")).collect();
        std::fs::write(&path, readable).unwrap();
        LefLibrary::open(&path).unwrap()
    }

    #[test]
    fn first_line_names_the_generator() {
        assert_eq!(text().lines().next().unwrap(), "# Generated by bedge draw; do not edit.");
    }

    #[test]
    fn macro_header() {
        let text = text();
        for line in [
            "MACRO be_buf_test",
            "CLASS CORE ;",
            "FOREIGN be_buf_test 0 0 ;",
            "ORIGIN 0 0 ;",
            "SIZE 1.92 BY 3.78 ;",
            "SYMMETRY X Y ;",
            "SITE CoreSite ;",
            "END be_buf_test",
            "END LIBRARY",
        ] {
            assert!(text.lines().any(|l| l.trim() == line), "{line}\n{text}");
        }
        assert!(text.lines().all(|l| l == l.trim_end()), "{text}");
    }

    #[test]
    fn pins_in_cdl_order_with_vdd_after_signals() {
        let library = read_back(&text());
        let names: Vec<&str> = library.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["X", "A", "VDD", "VSS"]);
    }

    #[test]
    fn reads_back_with_lef21() {
        let library = read_back(&text());
        assert_eq!(library.macros.len(), 1);
        let cell = &library.macros[0];
        assert_eq!(cell.name, "be_buf_test");
        assert_eq!(cell.site.as_deref(), Some("CoreSite"));
        assert_eq!(cell.size, Some((LefDecimal::new(192, 2), LefDecimal::new(378, 2))));
        assert_eq!(cell.class, Some(LefMacroClass::Core { tp: None }));

        let vdd = &cell.pins[2];
        assert_eq!(vdd.direction, Some(LefPinDirection::Inout));
        assert_eq!(vdd.use_, Some(LefPinUse::Power));
        assert_eq!(vdd.shape, Some(LefPinShape::Abutment));
        let vss = &cell.pins[3];
        assert_eq!(vss.use_, Some(LefPinUse::Ground));
        assert_eq!(vss.ports[0].layers[0].geometries.len(), 2);

        let x = &cell.pins[0];
        assert_eq!(x.direction, Some(LefPinDirection::Output { tristate: false }));
        assert_eq!(x.ports[0].layers[0].layer_name, "Metal1");
        assert_eq!(x.ports[0].layers[0].geometries.len(), 2);
    }

    #[test]
    fn input_carries_oxide1_and_gate_area() {
        let block = pin_block(&text(), "A");
        assert!(block.contains(&"DIRECTION INPUT ;".to_string()), "{block:?}");
        assert!(block.contains(&"ANTENNAMODEL OXIDE1 ;".to_string()), "{block:?}");
        // (0.55 + 0.84) um * 0.13 um
        assert!(block.contains(&"ANTENNAGATEAREA 0.1807 LAYER Metal1 ;".to_string()), "{block:?}");
        assert!(!block.iter().any(|l| l.starts_with("ANTENNADIFFAREA")), "{block:?}");
    }

    #[test]
    fn output_carries_diffusion_area() {
        let block = pin_block(&text(), "X");
        // right of the second gate: 0.44 um * (0.74 + 1.12) um
        assert!(block.contains(&"ANTENNADIFFAREA 0.8184 LAYER Metal1 ;".to_string()), "{block:?}");
        assert!(!block.iter().any(|l| l.starts_with("ANTENNAMODEL") || l.starts_with("ANTENNAGATEAREA")), "{block:?}");
    }

    #[test]
    fn gate_area_sums_two_unequal_gates() {
        let mut source = buffer_source();
        source.transistors.retain(|t| t.gate != "A");
        source.mos("MN0", MosKind::Nmos, "net1", "A", "VSS", 740, 130, 1);
        source.mos("MP0", MosKind::Pmos, "net1", "A", "VDD", 1120, 150, 2);
        let text = write(&buffer_layout(), &source, &kit()).unwrap();
        // 0.74 * 0.13 + 1.12 * 0.15
        assert!(pin_block(&text, "A").contains(&"ANTENNAGATEAREA 0.2642 LAYER Metal1 ;".to_string()), "{text}");

        source.transistors.reverse();
        let text = write(&buffer_layout(), &source, &kit()).unwrap();
        assert!(pin_block(&text, "A").contains(&"ANTENNAGATEAREA 0.2642 LAYER Metal1 ;".to_string()), "{text}");
    }

    #[test]
    fn supplies_carry_no_antenna() {
        let text = text();
        for name in ["VDD", "VSS"] {
            let block = pin_block(&text, name);
            assert!(block.contains(&"SHAPE ABUTMENT ;".to_string()), "{block:?}");
            assert!(!block.iter().any(|l| l.starts_with("ANTENNA")), "{block:?}");
        }
    }

    fn lef_rect(x0: i64, y0: i64, x1: i64, y1: i64) -> LefGeometry {
        LefGeometry::Shape(LefShape::Rect(LefPoint::new(microns(x0), microns(y0)), LefPoint::new(microns(x1), microns(y1))))
    }

    fn obstruction_layers(library: &LefLibrary) -> Vec<String> {
        library.macros[0].obs.iter().map(|g| g.layer_name.clone()).collect()
    }

    #[test]
    fn obstructions_hold_internal_metal1_via1_and_all_metal2() {
        let library = read_back(&text());
        let obs = &library.macros[0].obs;
        assert_eq!(obstruction_layers(&library), ["Metal1", "Via1", "Metal2"]);
        assert_eq!(obs[0].geometries, [lef_rect(855, 610, 1085, 3175)]);
        assert_eq!(obs[1].geometries, [lef_rect(880, 2410, 1070, 2590)]);
        assert_eq!(obs[2].geometries, [lef_rect(700, 2400, 1700, 2600), lef_rect(1300, 1000, 1700, 1200)]);
    }

    #[test]
    fn every_via1_cut_is_listed_at_its_own_size() {
        let mut layout = buffer_layout();
        layout.shapes.push(Shape { layer: Layer::Via1, rect: rect(1410, 1005, 1600, 1195), net: Some("X".into()), origin: "x".into() });
        let library = read_back(&write(&layout, &buffer_source(), &kit()).unwrap());
        let via1 = &library.macros[0].obs[1];
        assert_eq!(via1.layer_name, "Via1");
        assert_eq!(via1.geometries, [lef_rect(880, 2410, 1070, 2590), lef_rect(1410, 1005, 1600, 1195)]);
    }

    #[test]
    fn no_via1_obstruction_without_a_cut() {
        let mut layout = buffer_layout();
        layout.shapes.retain(|s| s.layer != Layer::Via1);
        let text = write(&layout, &buffer_source(), &kit()).unwrap();
        assert_eq!(obstruction_layers(&read_back(&text)), ["Metal1", "Metal2"]);
        assert!(!text.contains("Via1"), "{text}");
    }

    #[test]
    fn contacts_are_never_obstructions() {
        let text = text();
        assert!(buffer_layout().rects(Layer::Cont).count() > 0);
        assert!(!text.contains("LAYER Cont"), "{text}");
    }

    #[test]
    fn no_obstruction_block_without_internal_metal() {
        let mut layout = buffer_layout();
        layout.shapes.retain(|s| s.net.as_deref() != Some("net1") && s.layer != Layer::Metal2 && s.layer != Layer::Via1);
        let text = write(&layout, &buffer_source(), &kit()).unwrap();
        assert!(!text.lines().any(|l| l.trim() == "OBS"), "{text}");
    }

    #[test]
    fn via1_alone_makes_an_obstruction_block() {
        let mut layout = buffer_layout();
        layout.shapes.retain(|s| s.net.as_deref() != Some("net1") && s.layer != Layer::Metal2);
        layout.shapes.push(Shape { layer: Layer::Via1, rect: rect(1410, 1005, 1600, 1195), net: Some("X".into()), origin: "x".into() });
        let library = read_back(&write(&layout, &buffer_source(), &kit()).unwrap());
        assert_eq!(obstruction_layers(&library), ["Via1"]);
    }

    #[test]
    fn port_without_pin_fails() {
        let mut layout = buffer_layout();
        layout.pins.retain(|p| p.port != "A");
        let error = write(&layout, &buffer_source(), &kit()).unwrap_err();
        assert_eq!(error, "be_buf_test: port A has no pin in the layout");
    }

    #[test]
    fn pin_without_metal_fails() {
        let mut layout = buffer_layout();
        layout.pins[1].rects.clear();
        let error = write(&layout, &buffer_source(), &kit()).unwrap_err();
        assert_eq!(error, "be_buf_test: pin A has no Metal1");
    }

    #[test]
    fn pin_that_is_not_a_port_fails() {
        let mut layout = buffer_layout();
        let mut extra = layout.pins[1].clone();
        extra.port = "B".to_string();
        layout.pins.push(extra);
        let error = write(&layout, &buffer_source(), &kit()).unwrap_err();
        assert_eq!(error, "be_buf_test: layout pin B is not a port");
    }

    #[test]
    fn layout_of_another_cell_fails() {
        let mut layout = buffer_layout();
        layout.name = "be_other".to_string();
        assert!(write(&layout, &buffer_source(), &kit()).is_err());
    }

    #[test]
    fn unnamed_metal1_goes_to_obstructions() {
        let mut layout = buffer_layout();
        layout.shapes.push(Shape { layer: Layer::Metal1, rect: rect(100, 100, 200, 200), net: None, origin: "x".into() });
        let library = read_back(&write(&layout, &buffer_source(), &kit()).unwrap());
        assert_eq!(library.macros[0].obs[0].geometries.len(), 2);
    }

    #[test]
    fn save_writes_the_file() {
        let dir = TempDir::new("lef");
        let path = dir.path().join("be_buf_test.lef");
        save(&path, &buffer_layout(), &buffer_source(), &kit()).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), text());
    }
}
