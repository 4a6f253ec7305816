// ============================================================================
// checks.rs : fast rule, short and connectivity checks
// ============================================================================
//
// A development aid that finds a broken wire in milliseconds. It never
// stands in for the kit's DRC or for LVS.

use std::collections::{BTreeMap, BTreeSet};

use geom::{Rect, Region, Violation};
use tech::Rules;

use crate::generate::Template;
use crate::model::{CellLayout, Layer, Shape};

const CONDUCTORS: [Layer; 6] = [Layer::Activ, Layer::GatPoly, Layer::Cont, Layer::Metal1, Layer::Via1, Layer::Metal2];

/// Runs every check; the error lists each fault with the shapes that cause it.
pub fn check(layout: &CellLayout, template: &Template, rules: &Rules) -> Result<(), String> {
    let mut faults = Vec::new();
    let r = |key: &str| rules.nm(key).map_err(|e| e.to_string());

    shorts(layout, &mut faults);
    connectivity(layout, &mut faults);

    // width, space and area per layer
    let table: [(Layer, &str, &str, Option<&str>); 6] = [
        (Layer::Activ, "Act_a", "Act_b", Some("Act_d")),
        (Layer::GatPoly, "Gat_a", "Gat_b", Some("Gat_e")),
        (Layer::Cont, "Cnt_a", "Cnt_b", None),
        (Layer::Metal1, "M1_a", "M1_b", Some("M1_d")),
        (Layer::Via1, "V1_a", "V1_b", None),
        (Layer::Metal2, "Mn_a", "Mn_b", Some("Mn_d")),
    ];
    for (layer, width_key, space_key, area_key) in table {
        let region = region(layout, layer);
        for v in geom::width_violations(&region, r(width_key)?) {
            faults.push(describe(layout, layer, &format!("{width_key} width"), &v));
        }
        for v in geom::space_violations(&region, r(space_key)?) {
            faults.push(describe(layout, layer, &format!("{space_key} space"), &v));
        }
        if let Some(key) = area_key {
            let least = rules.rules.get(key).map(|rule| rule.nm2()).ok_or(format!("rule {key} is missing"))?;
            for piece in region.components() {
                if piece.area() < least as i128 {
                    let at = piece.bbox().unwrap_or(Rect::new(0, 0, 1, 1));
                    faults.push(describe(layout, layer, &format!("{key} area {} nm2", piece.area()), &Violation { at, distance: 0 }));
                }
            }
        }
    }

    // cut sizes
    for (layer, key) in [(Layer::Cont, "Cnt_a"), (Layer::Via1, "V1_a")] {
        let size = r(key)?;
        for s in layout.shapes.iter().filter(|s| s.layer == layer) {
            if s.rect.width() != size || s.rect.height() != size {
                faults.push(format!("{key}: {} cut of {} x {} nm at {:?}", s.origin, s.rect.width(), s.rect.height(), s.rect));
            }
        }
    }

    // contacts on diffusion and on poly
    let activ = region(layout, Layer::Activ);
    let poly = region(layout, Layer::GatPoly);
    let (on_poly, on_activ): (Vec<&Shape>, Vec<&Shape>) = layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Cont)
        .partition(|s| poly.contains(s.rect.centre()) && !activ.contains(s.rect.centre()));
    let diffusion_contacts = Region::from_rects(on_activ.iter().map(|s| s.rect));
    let poly_contacts = Region::from_rects(on_poly.iter().map(|s| s.rect));
    let tie_free_activ = activ.clone();
    for v in geom::enclosure_violations(&tie_free_activ, &diffusion_contacts, r("Cnt_c")?) {
        faults.push(describe(layout, Layer::Cont, "Cnt_c enclosure", &v));
    }
    for v in geom::enclosure_violations(&poly, &poly_contacts, r("Cnt_d")?) {
        faults.push(describe(layout, Layer::Cont, "Cnt_d enclosure", &v));
    }
    for v in geom::separation_violations(&poly_contacts, &activ, r("Cnt_e")?) {
        faults.push(describe(layout, Layer::Cont, "Cnt_e space", &v));
    }
    for v in geom::separation_violations(&diffusion_contacts, &poly, r("Cnt_f")?) {
        faults.push(describe(layout, Layer::Cont, "Cnt_f space", &v));
    }

    // poly beside unrelated Activ
    let gat_d = r("Gat_d")?;
    for piece in poly.components() {
        for island in activ.components() {
            if !piece.intersection(&island.sized(1)).is_empty() {
                continue;
            }
            for v in geom::separation_violations(&piece, &island, gat_d) {
                faults.push(describe(layout, Layer::GatPoly, "Gat_d space", &v));
            }
        }
    }

    // cuts under metal with side and endcap enclosure
    let metal1 = region(layout, Layer::Metal1);
    let metal2 = region(layout, Layer::Metal2);
    let enclosures = [
        (Layer::Cont, &metal1, r("M1_c")?, r("M1_c1")?, "M1_c"),
        (Layer::Via1, &metal1, r("V1_c")?, r("V1_c1")?, "V1_c"),
        (Layer::Via1, &metal2, r("Mn_c")?, r("M2_c1")?, "Mn_c"),
    ];
    for (layer, metal, side, endcap, key) in enclosures {
        for s in layout.shapes.iter().filter(|s| s.layer == layer) {
            let covered = |dx: i64, dy: i64| {
                let grown = Rect::new(s.rect.x0 - dx, s.rect.y0 - dy, s.rect.x1 + dx, s.rect.y1 + dy);
                Region::from_rects([grown]).difference(metal).is_empty()
            };
            if !covered(side, endcap) && !covered(endcap, side) {
                faults.push(format!("{key} enclosure: {} cut at {:?}", s.origin, s.rect));
            }
        }
    }

    // distance to the cell's sides, for abutment with any neighbour
    for s in &layout.shapes {
        let Some(&margin) = template.margins.get(&s.layer) else { continue };
        let full = s.rect.x0 <= 0 && s.rect.x1 >= layout.width;
        if !full && (s.rect.x0 < margin || s.rect.x1 > layout.width - margin) {
            faults.push(format!("side margin {margin} nm: {} on {:?} at {:?}", s.origin, s.layer, s.rect));
        }
    }

    if faults.is_empty() {
        Ok(())
    } else {
        faults.sort();
        faults.dedup();
        Err(faults.join("\n  "))
    }
}

fn region(layout: &CellLayout, layer: Layer) -> Region {
    Region::from_rects(layout.rects(layer).copied())
}

fn describe(layout: &CellLayout, layer: Layer, what: &str, v: &Violation) -> String {
    let near = Rect::new(v.at.x0 - 1, v.at.y0 - 1, v.at.x1 + 1, v.at.y1 + 1);
    let origins: BTreeSet<&str> = layout
        .shapes
        .iter()
        .filter(|s| s.layer == layer && s.rect.touches(&near))
        .map(|s| s.origin.as_str())
        .collect();
    let names: Vec<&str> = origins.into_iter().collect();
    format!("{what} {} nm on {:?} at {:?} by {}", v.distance, layer, v.at, names.join(", "))
}

// ----------------------------------------------------------------------------
// Shorts and opens
// ----------------------------------------------------------------------------

fn linked(a: &Shape, b: &Shape) -> bool {
    use Layer::*;
    let same = a.layer == b.layer && a.rect.touches(&b.rect);
    let cut = match (a.layer, b.layer) {
        (Cont, Metal1) | (Metal1, Cont) | (Cont, GatPoly) | (GatPoly, Cont) | (Cont, Activ) | (Activ, Cont) => true,
        (Via1, Metal1) | (Metal1, Via1) | (Via1, Metal2) | (Metal2, Via1) => true,
        _ => false,
    };
    same || (cut && a.rect.overlaps(&b.rect))
}

fn shorts(layout: &CellLayout, faults: &mut Vec<String>) {
    let nets: Vec<&Shape> = layout.shapes.iter().filter(|s| s.net.is_some() && CONDUCTORS.contains(&s.layer)).collect();
    for (i, a) in nets.iter().enumerate() {
        for b in &nets[i + 1..] {
            if a.net != b.net && linked(a, b) {
                faults.push(format!(
                    "short between {} ({}) and {} ({}) on {:?}/{:?} at {:?}",
                    a.net.as_deref().unwrap_or(""),
                    a.origin,
                    b.net.as_deref().unwrap_or(""),
                    b.origin,
                    a.layer,
                    b.layer,
                    a.rect
                ));
            }
        }
    }
}

fn connectivity(layout: &CellLayout, faults: &mut Vec<String>) {
    let mut by_net: BTreeMap<&str, Vec<&Shape>> = BTreeMap::new();
    for s in layout.shapes.iter().filter(|s| CONDUCTORS.contains(&s.layer)) {
        if let Some(net) = s.net.as_deref() {
            by_net.entry(net).or_default().push(s);
        }
    }
    for (net, shapes) in by_net {
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        fn root(parent: &mut Vec<usize>, i: usize) -> usize {
            let mut i = i;
            while parent[i] != i {
                parent[i] = parent[parent[i]];
                i = parent[i];
            }
            i
        }
        for i in 0..shapes.len() {
            for j in i + 1..shapes.len() {
                if linked(shapes[i], shapes[j]) {
                    let (a, b) = (root(&mut parent, i), root(&mut parent, j));
                    parent[a] = b;
                }
            }
        }
        let mut pieces: BTreeMap<usize, BTreeSet<&str>> = BTreeMap::new();
        for i in 0..shapes.len() {
            let r = root(&mut parent, i);
            pieces.entry(r).or_default().insert(shapes[i].origin.as_str());
        }
        if pieces.len() > 1 {
            let list: Vec<String> = pieces.values().map(|o| o.iter().copied().collect::<Vec<_>>().join(" + ")).collect();
            faults.push(format!("net {net} is in {} pieces: [{}]", pieces.len(), list.join("] ["))); 
        }
    }
}
