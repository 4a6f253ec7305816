// ============================================================================
// invariants.rs : row rules every generated cell keeps
// ============================================================================

use std::collections::BTreeSet;

use geom::{Rect, Region};
use tech::{Band, Kit, RoutingLayer, TieContacts};

use crate::model::{CellLayout, Layer};

const SUPPLIES: [&str; 2] = ["VSS", "VDD"];

/// Checks a cell against the kit's row; the error lists every invariant that fails.
pub fn check(layout: &CellLayout, kit: &Kit) -> Result<(), Vec<String>> {
    let mut faults = Vec::new();

    size(layout, kit, &mut faults);
    pins(layout, kit, &mut faults);

    // the row's bands span the width, so a cell without width has none
    if layout.width > 0 {
        let row = &kit.row;
        rail(layout, "VSS", row.vss_rail, &mut faults);
        rail(layout, "VDD", row.vdd_rail, &mut faults);
        bands(layout, Layer::NWell, "NWell", &[row.nwell], &mut faults);
        bands(layout, Layer::PSd, "pSD", &row.psd, &mut faults);
        tie(layout, "VSS", row.vss_tie, row.vss_contacts, &mut faults);
        tie(layout, "VDD", row.vdd_tie, row.vdd_contacts, &mut faults);
    }

    if faults.is_empty() {
        Ok(())
    } else {
        Err(faults.into_iter().map(|fault| format!("{}: {fault}", layout.name)).collect())
    }
}

/// A band's rectangle across a cell of the given width.
fn across(band: Band, width: i64) -> Rect {
    Rect { x0: -band.overhang, y0: band.y0, x1: width + band.overhang, y1: band.y1 }
}

fn show(rect: &Rect) -> String {
    format!("x {}..{} y {}..{} nm", rect.x0, rect.x1, rect.y0, rect.y1)
}

// ----------------------------------------------------------------------------
// Size
// ----------------------------------------------------------------------------

fn size(layout: &CellLayout, kit: &Kit, faults: &mut Vec<String>) {
    let site = &kit.site;

    if layout.height != site.height {
        faults.push(format!("height {} nm differs from site {}'s {} nm", layout.height, site.name, site.height));
    }

    if site.width <= 0 {
        faults.push(format!("site {} has width {} nm, so no width can be checked", site.name, site.width));
    } else if layout.width <= 0 {
        faults.push(format!("width {} nm is not positive", layout.width));
    } else if layout.width % site.width != 0 {
        faults.push(format!(
            "width {} nm is not a whole number of {} sites of {} nm",
            layout.width, site.name, site.width
        ));
    }
}

// ----------------------------------------------------------------------------
// Rails
// ----------------------------------------------------------------------------

fn rail(layout: &CellLayout, net: &str, band: Band, faults: &mut Vec<String>) {
    let want = across(band, layout.width);
    let drawn = layout
        .shapes
        .iter()
        .any(|s| s.layer == Layer::Metal1 && s.rect == want && s.net.as_deref() == Some(net));
    if drawn {
        return;
    }

    // full-width Metal1 near the band, to say what stands there instead
    let found: Vec<String> = layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Metal1 && s.rect.x0 <= 0 && s.rect.x1 >= layout.width)
        .filter(|s| s.rect.y0 < band.y1 && band.y0 < s.rect.y1)
        .map(|s| format!("{} on {}", show(&s.rect), s.net.as_deref().unwrap_or("no net")))
        .collect();
    let instead = if found.is_empty() { "none".to_string() } else { found.join(", ") };
    faults.push(format!("{net} rail: no Metal1 on {net} at the kit's {}; full-width Metal1 there: {instead}", show(&want)));
}

// ----------------------------------------------------------------------------
// Wells and implants
// ----------------------------------------------------------------------------

/// The layer holds exactly the kit's bands: each piece matches one band edge
/// for edge, and every band is drawn.
fn bands(layout: &CellLayout, layer: Layer, name: &str, kit_bands: &[Band], faults: &mut Vec<String>) {
    let width = layout.width;
    let mut rects = Vec::new();
    for rect in layout.rects(layer) {
        if rect.is_valid() {
            rects.push(*rect);
        } else {
            faults.push(format!("{name} shape at {} has no area", show(rect)));
        }
    }
    let region = Region::from_rects(rects);
    let want = Region::from_rects(kit_bands.iter().map(|&band| across(band, width)));
    if region == want {
        return;
    }

    let mut matched = BTreeSet::new();
    for piece in region.components() {
        let Some(bbox) = piece.bbox() else { continue };
        let Some(index) = kit_bands.iter().position(|b| bbox.y0 < b.y1 && b.y0 < bbox.y1) else {
            faults.push(format!("{name} at {} is no band of the kit's", show(&bbox)));
            continue;
        };
        matched.insert(index);

        let band = kit_bands[index];
        let edges = [
            ("bottom edge at y", bbox.y0, band.y0),
            ("top edge at y", bbox.y1, band.y1),
            ("overhang beyond the left side", -bbox.x0, band.overhang),
            ("overhang beyond the right side", bbox.x1 - width, band.overhang),
        ];
        for (edge, drawn, kit) in edges {
            if drawn != kit {
                faults.push(format!("{name} band at y {}..{}: {edge} {drawn} nm, the kit's {kit} nm", band.y0, band.y1));
            }
        }
        if piece != Region::from_rects([bbox]) {
            faults.push(format!("{name} band at y {}..{} is not one rectangle", band.y0, band.y1));
        }
    }

    for (index, band) in kit_bands.iter().enumerate() {
        if !matched.contains(&index) {
            faults.push(format!("{name}: the kit's band at y {}..{} is missing", band.y0, band.y1));
        }
    }
}

// ----------------------------------------------------------------------------
// Ties
// ----------------------------------------------------------------------------

fn tie(layout: &CellLayout, net: &str, band: Band, contacts: TieContacts, faults: &mut Vec<String>) {
    let want = across(band, layout.width);
    let activ = layout
        .shapes
        .iter()
        .any(|s| s.layer == Layer::Activ && s.rect == want && s.net.as_deref() == Some(net));
    if !activ {
        faults.push(format!("{net} tie: no Activ on {net} at the kit's {}", show(&want)));
    }

    if contacts.pitch <= 0 || contacts.size <= 0 {
        faults.push(format!(
            "{net} tie: the kit's contacts of size {} nm at pitch {} nm give no pattern",
            contacts.size, contacts.pitch
        ));
        return;
    }

    // every contact of the kit's pattern that fits inside the cell
    let mut expected = BTreeSet::new();
    let mut x = contacts.offset;
    while x + contacts.size <= layout.width {
        expected.insert(Rect { x0: x, y0: contacts.y0, x1: x + contacts.size, y1: contacts.y1 });
        x += contacts.pitch;
    }

    let mut drawn = BTreeSet::new();
    for s in layout.shapes.iter().filter(|s| s.layer == Layer::Cont) {
        if s.rect.y0 >= band.y1 || s.rect.y1 <= band.y0 {
            continue;
        }
        if s.net.as_deref() != Some(net) {
            faults.push(format!("{net} tie: contact at {} is on {}", show(&s.rect), s.net.as_deref().unwrap_or("no net")));
        }
        drawn.insert(s.rect);
    }

    let pattern = format!("size {} nm, pitch {} nm from x {} nm", contacts.size, contacts.pitch, contacts.offset);
    for missing in expected.difference(&drawn) {
        faults.push(format!("{net} tie: contact missing at {} ({pattern})", show(missing)));
    }
    for extra in drawn.difference(&expected) {
        faults.push(format!("{net} tie: contact at {} is off the kit's pattern ({pattern})", show(extra)));
    }
}

// ----------------------------------------------------------------------------
// Pins
// ----------------------------------------------------------------------------

fn pins(layout: &CellLayout, kit: &Kit, faults: &mut Vec<String>) {
    let tracks = |name: &str| -> Result<RoutingLayer, String> {
        let layer = kit.routing_layer(name).map_err(|e| e.to_string())?;
        if layer.pitch <= 0 {
            return Err(format!("{name} pitch {} nm gives no tracks", layer.pitch));
        }
        Ok(layer.clone())
    };
    let (rows, columns) = match (tracks("Metal1"), tracks("Metal2")) {
        (Ok(rows), Ok(columns)) => (rows, columns),
        (rows, columns) => {
            faults.extend(rows.err().into_iter().chain(columns.err()).map(|e| format!("pins cannot be checked: {e}")));
            return;
        }
    };

    for pin in layout.pins.iter().filter(|p| !SUPPLIES.contains(&p.port.as_str())) {
        let port = &pin.port;
        let label = pin.label;

        if pin.rects.is_empty() {
            faults.push(format!("pin {port} has no Metal1"));
        } else if !pin.rects.iter().any(|r| r.contains(label)) {
            faults.push(format!("pin {port}: label at ({}, {}) lies outside its Metal1", label.x, label.y));
        }
        for rect in &pin.rects {
            let drawn = layout
                .shapes
                .iter()
                .any(|s| s.layer == Layer::Metal1 && s.rect == *rect && s.net.as_deref() == Some(port.as_str()));
            if !drawn {
                faults.push(format!("pin {port}: rectangle at {} is no Metal1 shape of net {port}", show(rect)));
            }
        }

        if label.x < 0 || label.x > layout.width || label.y < 0 || label.y > layout.height {
            faults.push(format!("pin {port}: label at ({}, {}) lies outside the cell", label.x, label.y));
        }
        if (label.x - columns.offset).rem_euclid(columns.pitch) != 0 {
            faults.push(format!(
                "pin {port}: label x {} nm is off the Metal2 columns (pitch {} nm from {} nm)",
                label.x, columns.pitch, columns.offset
            ));
        }
        if (label.y - rows.offset).rem_euclid(rows.pitch) != 0 {
            faults.push(format!(
                "pin {port}: label y {} nm is off the Metal1 tracks (pitch {} nm from {} nm)",
                label.y, rows.pitch, rows.offset
            ));
        }
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use std::sync::OnceLock;

    use geom::Point;

    use super::*;
    use crate::model::{Pin, Shape};

    fn kit() -> &'static Kit {
        static KIT: OnceLock<Kit> = OnceLock::new();
        KIT.get_or_init(|| Kit::from_env(tech::KIT_NAME).unwrap_or_else(|e| panic!("{e}")))
    }

    fn grid() -> i64 {
        kit().grid
    }

    fn shape(layer: Layer, rect: Rect, net: Option<&str>, origin: &str) -> Shape {
        Shape { layer, rect, net: net.map(str::to_string), origin: origin.to_string() }
    }

    /// A two-site cell drawn from the kit's row, with one pin A.
    fn cell_of_width(width: i64) -> CellLayout {
        let kit = kit();
        let row = &kit.row;
        let mut shapes = Vec::new();

        for (band, net) in [(row.vss_rail, "VSS"), (row.vdd_rail, "VDD")] {
            shapes.push(shape(Layer::Metal1, across(band, width), Some(net), "rail"));
        }
        for (band, contacts, net) in [(row.vss_tie, row.vss_contacts, "VSS"), (row.vdd_tie, row.vdd_contacts, "VDD")] {
            shapes.push(shape(Layer::Activ, across(band, width), Some(net), "tie"));
            let mut x = contacts.offset;
            while x + contacts.size <= width {
                let rect = Rect::new(x, contacts.y0, x + contacts.size, contacts.y1);
                shapes.push(shape(Layer::Cont, rect, Some(net), "tie"));
                x += contacts.pitch;
            }
        }
        shapes.push(shape(Layer::NWell, across(row.nwell, width), None, "row"));
        for band in &row.psd {
            shapes.push(shape(Layer::PSd, across(*band, width), None, "row"));
        }

        // pin A around the access point one column and four tracks in
        let metal1 = kit.routing_layer("Metal1").unwrap();
        let metal2 = kit.routing_layer("Metal2").unwrap();
        let label = Point { x: metal2.offset + metal2.pitch, y: metal1.offset + 4 * metal1.pitch };
        let half = metal1.width / 2;
        let pin = Rect::new(label.x - half, label.y - metal1.pitch / 2, label.x + half, label.y + metal1.pitch / 2);
        shapes.push(shape(Layer::Metal1, pin, Some("A"), "wire 0 (A)"));

        let pins = vec![
            Pin { port: "A".to_string(), rects: vec![pin], label },
            Pin { port: "VDD".to_string(), rects: vec![across(row.vdd_rail, width)], label: Point { x: width / 2, y: kit.site.height } },
            Pin { port: "VSS".to_string(), rects: vec![across(row.vss_rail, width)], label: Point { x: width / 2, y: 0 } },
        ];
        CellLayout { name: "row_test".to_string(), width, height: kit.site.height, shapes, pins }
    }

    fn good() -> CellLayout {
        cell_of_width(2 * kit().site.width)
    }

    /// The one shape of a layer that test picks.
    fn find(layout: &mut CellLayout, layer: Layer, test: impl Fn(&Shape) -> bool) -> &mut Rect {
        let mut found = layout.shapes.iter_mut().filter(|s| s.layer == layer && test(s));
        let shape = found.next().expect("no such shape");
        assert!(found.next().is_none(), "more than one such shape");
        &mut shape.rect
    }

    fn fails_naming(layout: &CellLayout, words: &[&str]) {
        let faults = check(layout, kit()).expect_err("a damaged cell passed");
        let named = faults.iter().any(|f| words.iter().all(|w| f.contains(w)));
        assert!(named, "no fault names {words:?}: {faults:#?}");
        assert!(faults.iter().all(|f| f.starts_with("row_test: ")), "{faults:#?}");
    }

    #[test]
    fn row_cell_passes() {
        assert_eq!(check(&good(), kit()), Ok(()));
        assert_eq!(check(&cell_of_width(kit().site.width), kit()), Ok(()));
    }

    #[test]
    fn width_off_a_site_multiple_fails() {
        let layout = cell_of_width(2 * kit().site.width + grid());
        fails_naming(&layout, &["width", "whole number"]);
        let layout = cell_of_width(2 * kit().site.width - grid());
        fails_naming(&layout, &["width", "whole number"]);
    }

    #[test]
    fn width_zero_fails() {
        let mut layout = good();
        layout.width = 0;
        fails_naming(&layout, &["width 0 nm is not positive"]);
    }

    #[test]
    fn height_off_fails() {
        for step in [grid(), -grid()] {
            let mut layout = good();
            layout.height += step;
            fails_naming(&layout, &["height"]);
        }
    }

    #[test]
    fn rail_moved_fails() {
        let mut layout = good();
        let y0 = kit().row.vss_rail.y0;
        let rail = find(&mut layout, Layer::Metal1, |s| s.net.as_deref() == Some("VSS") && s.rect.y0 == y0);
        rail.y0 += grid();
        rail.y1 += grid();
        fails_naming(&layout, &["VSS rail"]);
    }

    #[test]
    fn rail_narrower_fails() {
        let mut layout = good();
        let y1 = kit().row.vdd_rail.y1;
        find(&mut layout, Layer::Metal1, |s| s.net.as_deref() == Some("VDD") && s.rect.y1 == y1).y1 -= grid();
        fails_naming(&layout, &["VDD rail"]);
    }

    #[test]
    fn rail_on_wrong_net_fails() {
        let mut layout = good();
        for s in layout.shapes.iter_mut().filter(|s| s.origin == "rail" && s.net.as_deref() == Some("VDD")) {
            s.net = Some("VSS".to_string());
        }
        fails_naming(&layout, &["VDD rail", "on VSS"]);
    }

    #[test]
    fn nwell_bottom_up_fails() {
        let mut layout = good();
        find(&mut layout, Layer::NWell, |_| true).y0 += grid();
        fails_naming(&layout, &["NWell", "bottom edge"]);
    }

    #[test]
    fn nwell_overhang_unequal_fails_either_way() {
        let mut layout = good();
        find(&mut layout, Layer::NWell, |_| true).x0 -= grid();
        fails_naming(&layout, &["NWell", "left side"]);

        let mut layout = good();
        find(&mut layout, Layer::NWell, |_| true).x1 += grid();
        fails_naming(&layout, &["NWell", "right side"]);
    }

    #[test]
    fn nwell_beyond_its_band_fails() {
        let mut layout = good();
        let bottom = kit().row.nwell.y0;
        let extra = Rect::new(0, bottom - 4 * grid(), kit().site.width, bottom - 2 * grid());
        layout.shapes.push(shape(Layer::NWell, extra, None, "extra"));
        fails_naming(&layout, &["NWell", "no band of the kit's"]);
    }

    #[test]
    fn nwell_missing_fails() {
        let mut layout = good();
        layout.shapes.retain(|s| s.layer != Layer::NWell);
        fails_naming(&layout, &["NWell", "missing"]);
    }

    #[test]
    fn psd_edge_off_fails() {
        for step in [grid(), -grid()] {
            let mut layout = good();
            let top = kit().row.psd.last().unwrap().y1;
            find(&mut layout, Layer::PSd, |s| s.rect.y1 == top).y1 += step;
            fails_naming(&layout, &["pSD", "top edge"]);
        }
    }

    #[test]
    fn tie_activ_missing_fails() {
        let mut layout = good();
        layout.shapes.retain(|s| !(s.layer == Layer::Activ && s.net.as_deref() == Some("VDD")));
        fails_naming(&layout, &["VDD tie", "no Activ"]);
    }

    #[test]
    fn tie_contact_missing_fails() {
        let mut layout = good();
        let y0 = kit().row.vss_contacts.y0;
        let last = layout.shapes.iter().rposition(|s| s.layer == Layer::Cont && s.rect.y0 == y0).unwrap();
        layout.shapes.remove(last);
        fails_naming(&layout, &["VSS tie", "contact missing"]);
    }

    #[test]
    fn tie_contact_off_pitch_fails() {
        let mut layout = good();
        let contacts = kit().row.vdd_contacts;
        let second = contacts.offset + contacts.pitch;
        let rect = find(&mut layout, Layer::Cont, |s| s.rect.y0 == contacts.y0 && s.rect.x0 == second);
        rect.x0 += grid();
        rect.x1 += grid();
        fails_naming(&layout, &["VDD tie", "off the kit's pattern"]);
        fails_naming(&layout, &["VDD tie", "contact missing"]);
    }

    #[test]
    fn label_off_the_tracks_fails() {
        let mut layout = good();
        layout.pins[0].label.x += grid();
        fails_naming(&layout, &["pin A", "Metal2 columns"]);

        let mut layout = good();
        layout.pins[0].label.y -= grid();
        fails_naming(&layout, &["pin A", "Metal1 tracks"]);
    }

    #[test]
    fn label_outside_its_pin_fails() {
        let mut layout = good();
        layout.pins[0].label.x += kit().routing_layer("Metal2").unwrap().pitch;
        fails_naming(&layout, &["pin A", "outside its Metal1"]);
    }

    #[test]
    fn pin_without_metal_fails() {
        let mut layout = good();
        layout.pins[0].rects.clear();
        fails_naming(&layout, &["pin A", "no Metal1"]);

        let mut layout = good();
        layout.shapes.retain(|s| s.net.as_deref() != Some("A"));
        fails_naming(&layout, &["pin A", "no Metal1 shape"]);
    }

    #[test]
    fn kit_without_tracks_fails() {
        let mut kit = kit().clone();
        kit.routing.retain(|layer| layer.name != "Metal2");
        let faults = check(&good(), &kit).unwrap_err();
        assert!(faults.iter().any(|f| f.contains("pins cannot be checked") && f.contains("Metal2")), "{faults:#?}");
    }
}
