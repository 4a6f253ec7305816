// ============================================================================
// invariants.rs : row rules every generated cell keeps
// ============================================================================

use std::collections::BTreeSet;

use geom::{Rect, Region};
use tech::{outside, rail_spans, Band, Kit, KitSides, RoutingLayer, Rules, TieContacts};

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
        let pieces = Region::from_rects(pin.rects.iter().copied()).components().len();
        if pieces > 1 {
            faults.push(format!("pin {port}: its Metal1 lies in {pieces} pieces, which must be joined on Metal1"));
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
// Edge keep-out
// ----------------------------------------------------------------------------

/// Layers kept off the sides, each with its kit layer name and the rule key
/// of its spacing.
const KEEP_OUT: [(Layer, &str, &str); 4] = [
    (Layer::Activ,   "Activ",   "Act_b"),
    (Layer::GatPoly, "GatPoly", "Gat_b"),
    (Layer::Cont,    "Cont",    "Cnt_b"),
    (Layer::Metal1,  "Metal1",  "M1_b"),
];

/// Every shape of the keep-out layers but the rails and their taps stands at
/// least the layer's spacing less the kit's nearest approach from each side.
/// The approach is the least over every kit cell and both of its sides, over
/// the y span of the shape widened by the spacing, because a kit cell may
/// stand on either side in either flip.
pub fn edge_keep_out(layout: &CellLayout, kit: &Kit, rules: &Rules, sides: &KitSides) -> Result<(), Vec<String>> {
    let mut faults = Vec::new();

    for (layer, name, key) in KEEP_OUT {
        let space = match rules.nm(key) {
            Ok(space) => space,
            Err(e) => {
                faults.push(format!("edge keep-out on {name} cannot be checked: {e}"));
                continue;
            }
        };
        let spans = rail_spans(&kit.row, name);

        for shape in layout.shapes.iter().filter(|s| s.layer == layer) {
            let rect = shape.rect;
            for (y0, y1) in outside(rect.y0, rect.y1, &spans) {
                let Some(edge) = sides.nearest(name, y0 - space, y1 + space) else { continue };
                let need = space - edge.distance;
                for (side, distance) in [("left", rect.x0), ("right", layout.width - rect.x1)] {
                    if distance < need {
                        faults.push(format!(
                            "edge keep-out: {} on {name} at {} is {distance} nm from the {side} side, \
                             {} nm short of {need} nm ({key} {space} nm less the {} nm of {}'s {} side at y {}..{} nm)",
                            shape.origin,
                            show(&rect),
                            need - distance,
                            edge.distance,
                            edge.cell,
                            edge.side,
                            edge.y0,
                            edge.y1
                        ));
                    }
                }
            }
        }
    }

    if faults.is_empty() {
        Ok(())
    } else {
        Err(faults.into_iter().map(|fault| format!("{}: {fault}", layout.name)).collect())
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
    fn pin_in_two_pieces_fails() {
        let mut layout = good();
        let apart = layout.pins[0].rects[0];
        let gap = kit().routing_layer("Metal2").unwrap().pitch;
        let second = Rect::new(apart.x0 + gap, apart.y0, apart.x1 + gap, apart.y1);
        layout.shapes.push(shape(Layer::Metal1, second, Some("A"), "wire 1 (A)"));
        layout.pins[0].rects.push(second);
        fails_naming(&layout, &["pin A", "2 pieces"]);

        // the same two rectangles joined by a bar of Metal1 are one pin
        let bar = Rect::new(apart.x0, apart.y0, second.x1, apart.y0 + apart.width());
        layout.shapes.push(shape(Layer::Metal1, bar, Some("A"), "wire 2 (A)"));
        layout.pins[0].rects.push(bar);
        assert_eq!(check(&layout, kit()), Ok(()));
    }

    #[test]
    fn kit_without_tracks_fails() {
        let mut kit = kit().clone();
        kit.routing.retain(|layer| layer.name != "Metal2");
        let faults = check(&good(), &kit).unwrap_err();
        assert!(faults.iter().any(|f| f.contains("pins cannot be checked") && f.contains("Metal2")), "{faults:#?}");
    }
    // ------------------------------------------------------------------------
    // Edge keep-out
    // ------------------------------------------------------------------------

    fn rules() -> &'static Rules {
        static RULES: OnceLock<Rules> = OnceLock::new();
        RULES.get_or_init(|| {
            let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2_rules.toml");
            Rules::load(&path).unwrap_or_else(|e| panic!("{e}"))
        })
    }

    fn kit_sides() -> &'static KitSides {
        static SIDES: OnceLock<KitSides> = OnceLock::new();
        SIDES.get_or_init(|| KitSides::read(kit()).unwrap_or_else(|e| panic!("{e}")))
    }

    /// Rails and ties only, four sites wide.
    fn bare() -> CellLayout {
        let mut layout = cell_of_width(4 * kit().site.width);
        layout.shapes.retain(|s| s.net.as_deref() != Some("A"));
        layout.pins.retain(|p| p.port != "A");
        layout
    }

    fn with(layer: Layer, rect: Rect) -> CellLayout {
        let mut layout = bare();
        layout.shapes.push(shape(layer, rect, Some("X"), "probe"));
        layout
    }

    /// Kit sides with one edge on Metal1 at the given distances from the
    /// kit cell's left and right sides, over y 1000..2000.
    fn one_kit_cell(left: i64, right: i64) -> KitSides {
        let edge = |side, distance| tech::SideEdge { distance, cell: "nokit_cell".to_string(), side, y0: 1000, y1: 2000 };
        let edges = [("Metal1".to_string(), vec![edge(tech::Side::Left, left), edge(tech::Side::Right, right)])];
        KitSides::from_edges(vec!["nokit_cell".to_string()], edges.into_iter().collect())
    }

    fn keep_out_fails(layout: &CellLayout, sides: &KitSides, words: &[&str]) {
        let faults = edge_keep_out(layout, kit(), rules(), sides).expect_err("a shape too near the side passed");
        assert!(faults.iter().any(|f| words.iter().all(|w| f.contains(w))), "no fault names {words:?}: {faults:#?}");
    }

    fn keep_out_passes(layout: &CellLayout, sides: &KitSides) {
        assert_eq!(edge_keep_out(layout, kit(), rules(), sides), Ok(()));
    }

    #[test]
    fn bare_row_keeps_out() {
        keep_out_passes(&bare(), kit_sides());
    }

    #[test]
    fn keep_out_limit_from_the_kit() {
        let sides = kit_sides();
        let width = bare().width;
        for (layer, name, key) in KEEP_OUT {
            let space = rules().nm(key).unwrap();

            // the y window where the kit asks most of this layer
            let (need, y0) = (300..3300)
                .step_by(100)
                .filter_map(|y0| sides.nearest(name, y0 - space, y0 + 200 + space).map(|e| (space - e.distance, y0)))
                .max()
                .unwrap_or_else(|| panic!("the kit has no {name} away from the rails"));
            let y1 = y0 + 200;

            keep_out_fails(&with(layer, Rect::new(need - grid(), y0, need + 200, y1)), sides, &[name, "left side"]);
            keep_out_passes(&with(layer, Rect::new(need, y0, need + 200, y1)), sides);

            let right = width - need;
            keep_out_fails(&with(layer, Rect::new(right - 200, y0, right + grid(), y1)), sides, &[name, "right side"]);
            keep_out_passes(&with(layer, Rect::new(right - 200, y0, right, y1)), sides);
        }
    }

    #[test]
    fn kit_nearer_on_either_side() {
        let space = rules().nm("M1_b").unwrap();
        let width = bare().width;
        let (near, far) = (40, 160);
        for sides in [one_kit_cell(near, far), one_kit_cell(far, near)] {
            let need = space - near;
            keep_out_fails(&with(Layer::Metal1, Rect::new(need - grid(), 1200, 600, 1800)), &sides, &["left side", "nokit_cell"]);
            keep_out_passes(&with(Layer::Metal1, Rect::new(need, 1200, 600, 1800)), &sides);
            keep_out_fails(&with(Layer::Metal1, Rect::new(600, 1200, width - need + grid(), 1800)), &sides, &["right side"]);
            keep_out_passes(&with(Layer::Metal1, Rect::new(600, 1200, width - need, 1800)), &sides);
        }
    }

    #[test]
    fn kit_within_the_spacing_in_y() {
        let space = rules().nm("M1_b").unwrap();
        let sides = one_kit_cell(0, 0);

        // the kit's edge ends at y 2000
        keep_out_passes(&with(Layer::Metal1, Rect::new(0, 2000 + space, 600, 2800)), &sides);
        keep_out_fails(&with(Layer::Metal1, Rect::new(0, 2000 + space - grid(), 600, 2800)), &sides, &["left side"]);
        keep_out_passes(&with(Layer::Metal1, Rect::new(0, 200, 600, 1000 - space)), &sides);
        keep_out_fails(&with(Layer::Metal1, Rect::new(0, 200, 600, 1000 - space + grid())), &sides, &["left side"]);
    }

    #[test]
    fn rail_stub_is_held_outside_the_rail() {
        let sides = KitSides::from_edges(
            vec!["nokit_cell".to_string()],
            [(
                "Metal1".to_string(),
                vec![tech::SideEdge { distance: 0, cell: "nokit_cell".to_string(), side: tech::Side::Left, y0: -5000, y1: 9000 }],
            )]
            .into_iter()
            .collect(),
        );
        keep_out_passes(&bare(), &sides);

        let rail = kit().row.vss_rail;
        keep_out_fails(&with(Layer::Metal1, Rect::new(0, rail.y0, 300, rail.y1 + 100)), &sides, &["probe", "left side"]);
    }

    #[test]
    fn keep_out_without_rules_fails() {
        let faults = edge_keep_out(&bare(), kit(), &Rules::default(), kit_sides()).unwrap_err();
        for key in ["Act_b", "Gat_b", "Cnt_b", "M1_b"] {
            assert!(faults.iter().any(|f| f.contains("cannot be checked") && f.contains(key)), "{faults:#?}");
        }
    }

    #[test]
    fn kit_gds_missing_or_garbled_fails() {
        let missing = std::path::Path::new("nokit/sg13g2_stdcell.gds");
        let error = KitSides::read_gds(missing, kit()).unwrap_err();
        assert!(error.to_string().contains("nokit/sg13g2_stdcell.gds"), "{error}");

        let garbled = std::env::temp_dir().join(format!("keep_out_garbled_{}.gds", std::process::id()));
        std::fs::write(&garbled, b"\x00\x06\x00\x02\x02\x58 not a library").unwrap();
        let error = KitSides::read_gds(&garbled, kit());
        std::fs::remove_file(&garbled).unwrap();
        assert!(error.unwrap_err().to_string().contains("cannot read GDS"));
    }

    #[test]
    fn kit_without_a_keep_out_layer_fails() {
        let mut kit = kit().clone();
        kit.layers.remove("GatPoly.drawing");
        let error = KitSides::read(&kit).unwrap_err();
        assert!(error.to_string().contains("GatPoly.drawing"), "{error}");
    }
}
