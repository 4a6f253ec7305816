// ============================================================================
// generate.rs : cell source to row-cell geometry
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

use geom::{Point, Rect, Region};
use tech::{Kit, Rules};

use crate::expr;
use crate::model::{CellLayout, Layer, Pin, Shape};
use crate::source::{At, CellSource, Direction, MosKind, Orient, Port, Transistor, Wire};

/// Generator error naming the cell and the part that failed.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct GenError {
    pub cell: String,
    pub message: String,
}

impl fmt::Display for GenError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.cell, self.message)
    }
}

impl std::error::Error for GenError {}

// ----------------------------------------------------------------------------
// Row template
// ----------------------------------------------------------------------------

/// Dimensions of the row template in nm, derived from the rule table and the kit's row.
#[derive(Debug, Clone)]
pub struct Template {
    pub half_pitch: i64,
    pub contact: i64,
    pub contact_space: i64,
    pub activ_enclosure: i64,
    pub poly_enclosure: i64,
    pub endcap: i64,
    pub m1_width: i64,
    pub m1_endcap: i64,
    pub via: i64,
    pub via_m1_side: i64,
    pub via_m1_endcap: i64,
    pub via_m2_side: i64,
    pub via_m2_endcap: i64,
    pub m2_width: i64,
    pub m1_area: i64,
    pub poly_width: i64,
    pub gate_activ_space: i64,
    /// Lowest NMOS Activ edge and highest PMOS Activ edge.
    pub n_bottom: i64,
    pub p_top: i64,
    pub height: i64,
    /// Least distance from each layer to the cell's side, so that any neighbour abuts.
    pub margins: BTreeMap<Layer, i64>,
}

impl Template {
    pub fn new(kit: &Kit, rules: &Rules) -> Result<Template, tech::TechError> {
        let r = |key: &str| rules.nm(key);
        let contact = r("Cnt_a")?;
        let gate = r("Gat_a")?;
        let contact_gate = r("Cnt_f")?;

        // contacted gate pitch: gate, two contact spaces, one contact
        let pitch = gate + 2 * contact_gate + contact;
        let half_pitch = pitch / 2;

        // NFET gates keep pSD.j from the tie's pSD, PFET gates sit pSD.i inside the upper pSD
        let lower_psd = kit.row.psd.first().map(|b| b.y1).unwrap_or(0);
        let upper_psd = kit.row.psd.last().map(|b| b.y1).unwrap_or(0);
        let n_bottom = lower_psd + r("pSD_j")?;
        let p_top = upper_psd - r("pSD_i")?;

        let mut margins = BTreeMap::new();
        margins.insert(Layer::Activ, (r("Act_b")? + 1) / 2);
        margins.insert(Layer::GatPoly, (r("Gat_b")? + 1) / 2);
        margins.insert(Layer::Cont, (r("Cnt_b")? + 1) / 2);
        margins.insert(Layer::Metal1, (r("M1_b")? + 1) / 2);
        margins.insert(Layer::Via1, (r("V1_b")? + 1) / 2);
        margins.insert(Layer::Metal2, (r("Mn_b")? + 1) / 2);
        let grid = kit.grid.max(1);
        for margin in margins.values_mut() {
            *margin = (*margin + grid - 1) / grid * grid;
        }

        Ok(Template {
            half_pitch,
            contact,
            contact_space: r("Cnt_b")?,
            activ_enclosure: r("Cnt_c")?,
            poly_enclosure: r("Cnt_d")?,
            endcap: r("Gat_c")?,
            m1_width: r("M1_a")?,
            m1_endcap: r("M1_c1")?,
            via: r("V1_a")?,
            via_m1_side: r("V1_c")?,
            via_m1_endcap: r("V1_c1")?,
            via_m2_side: r("Mn_c")?,
            via_m2_endcap: r("M2_c1")?,
            m2_width: r("Mn_a")?,
            m1_area: rules.nm2("M1_d")?,
            poly_width: gate,
            gate_activ_space: r("Gat_d")?,
            n_bottom,
            p_top,
            height: kit.site.height,
            margins,
        })
    }
}

// ----------------------------------------------------------------------------
// Placement
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Row {
    P,
    N,
}

#[derive(Debug, Clone)]
struct Placed {
    device: usize,
    row: Row,
    column: usize,
    left: String,
    right: String,
    width: i64,
}

struct Placement {
    gates: Vec<i64>,
    placed: Vec<Placed>,
}

fn row_of(kind: MosKind) -> Row {
    match kind {
        MosKind::Pmos => Row::P,
        MosKind::Nmos => Row::N,
    }
}

fn place(cell: &CellSource, err: &dyn Fn(String) -> GenError) -> Result<Placement, GenError> {
    let index: BTreeMap<&str, usize> = cell.transistors.iter().enumerate().map(|(i, t)| (t.name.as_str(), i)).collect();

    // devices per row, in column order
    let mut rows: BTreeMap<Row, Vec<(usize, usize)>> = BTreeMap::new();
    let mut seen: BTreeMap<usize, u32> = BTreeMap::new();
    for (column, col) in cell.columns.iter().enumerate() {
        for (row, name) in [(Row::P, &col.p), (Row::N, &col.n)] {
            let Some(name) = name else { continue };
            let &device = index
                .get(name.as_str())
                .ok_or_else(|| err(format!("column {column} places {name}, which is not a transistor")))?;
            if row_of(cell.transistors[device].kind) != row {
                return Err(err(format!("column {column} places {name} in the wrong row")));
            }
            *seen.entry(device).or_default() += 1;
            rows.entry(row).or_default().push((column, device));
        }
    }
    for (device, t) in cell.transistors.iter().enumerate() {
        let count = seen.get(&device).copied().unwrap_or(0);
        if count != t.fingers {
            return Err(err(format!("{} has {} fingers but is placed in {} columns", t.name, t.fingers, count)));
        }
    }

    // orientation: share with the left neighbour, else face the right one
    let mut placed = Vec::new();
    for (&row, list) in &rows {
        let mut previous: Option<(usize, String)> = None;
        let mut finger: BTreeMap<usize, u32> = BTreeMap::new();
        for (k, &(column, device)) in list.iter().enumerate() {
            let t = &cell.transistors[device];
            let f = finger.entry(device).or_default();
            let adjacent = previous.as_ref().filter(|(c, _)| *c + 1 == column).map(|(_, net)| net.clone());
            let next = list.get(k + 1).filter(|(c, _)| *c == column + 1).map(|&(_, d)| &cell.transistors[d]);
            let (left, right) = match cell.columns[column].orient {
                Orient::SourceLeft => (t.source.clone(), t.drain.clone()),
                Orient::DrainLeft => (t.drain.clone(), t.source.clone()),
                Orient::Auto => orient(t, adjacent.as_deref(), next),
            };
            *f += 1;
            previous = Some((column, right.clone()));
            placed.push(Placed { device, row, column, left, right, width: t.w / t.fingers as i64 });
        }
    }

    // gate places: a diffusion break on either row costs one more contact place
    let mut gates = Vec::with_capacity(cell.columns.len());
    for column in 0..cell.columns.len() {
        if column == 0 {
            gates.push(1);
            continue;
        }
        let broken = [Row::P, Row::N].iter().any(|&row| {
            let left = placed.iter().find(|p| p.row == row && p.column == column - 1);
            let right = placed.iter().find(|p| p.row == row && p.column == column);
            matches!((left, right), (Some(a), Some(b)) if a.right != b.left)
        });
        gates.push(gates[column - 1] + if broken { 4 } else { 2 });
    }
    Ok(Placement { gates, placed })
}

fn orient(t: &Transistor, left: Option<&str>, next: Option<&Transistor>) -> (String, String) {
    let (s, d) = (t.source.clone(), t.drain.clone());
    if let Some(net) = left {
        if net == s {
            return (s, d);
        }
        if net == d {
            return (d, s);
        }
    }
    if let Some(n) = next {
        let shared = |net: &str| net == n.source || net == n.drain;
        if shared(&s) && !shared(&d) {
            return (d, s);
        }
    }
    (s, d)
}

// ----------------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------------

struct Drawing<'a> {
    cell: &'a CellSource,
    template: &'a Template,
    placement: Placement,
    shapes: Vec<Shape>,
}

impl<'a> Drawing<'a> {
    fn x(&self, half: i64) -> i64 {
        half * self.template.half_pitch
    }

    fn at(&self, at: At) -> Result<i64, String> {
        let gates = &self.placement.gates;
        let gate = |i: usize| gates.get(i).copied().ok_or(format!("column {i} does not exist"));
        let half = match at {
            At::Gate(i) => gate(i)?,
            At::Left(i) => gate(i)? - 1,
            At::Right(i) => gate(i)? + 1,
            At::Gap(i) => {
                let g = gate(i)?;
                match gates.get(i + 1) {
                    Some(&next) if next - g == 4 => g + 2,
                    _ => return Err(format!("there is no diffusion break after column {i}")),
                }
            }
        };
        Ok(self.x(half))
    }

    /// A wire end at a gate that carries a pad at the same height lands on the pad.
    fn end(&self, at: At, y: i64) -> Result<i64, String> {
        let x = self.at(at)?;
        let pad = self.cell.wires.iter().find_map(|w| match w {
            Wire::Pad { at: pad_at, y: pad_y, dx, .. } if *pad_at == at && *pad_y == y => Some(*dx),
            _ => None,
        });
        Ok(x + pad.unwrap_or(0))
    }

    fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>, origin: &str) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string), origin: origin.to_string() });
    }

    /// A net that is no port, no wire's, and reaches exactly two diffusions.
    fn series_only(&self, net: &str) -> bool {
        let cell = self.cell;
        let terminals = cell.transistors.iter().map(|t| (t.drain == net) as usize + (t.source == net) as usize).sum::<usize>();
        terminals == 2 && !cell.ports.iter().any(|p| p.name == net) && !cell.wires.iter().any(|w| w.net() == net)
    }

    fn supply(&self, direction: Direction) -> Option<&str> {
        self.cell.ports.iter().find(|p| p.direction == direction).map(|p| p.name.as_str())
    }

    fn band(&self, row: Row, width: i64) -> (i64, i64) {
        match row {
            Row::N => (self.template.n_bottom, self.template.n_bottom + width),
            Row::P => (self.template.p_top - width, self.template.p_top),
        }
    }

    // ---- devices, contacts and poly
    fn devices(&mut self) {
        let t = self.template.clone();
        let reach = t.contact / 2 + t.activ_enclosure;
        let placed = self.placement.placed.clone();

        for p in &placed {
            let name = self.cell.transistors[p.device].name.clone();
            let gate = self.placement.gates[p.column];
            let (y0, y1) = self.band(p.row, p.width);

            // Activ, narrowed beside a narrower neighbour so that its poly keeps Gat.d
            let neighbour = |column: Option<usize>, net: &str| {
                column.and_then(|c| {
                    placed.iter().find(|q| q.row == p.row && q.column == c && (q.left == net || q.right == net))
                })
            };
            let left_neighbour = neighbour(p.column.checked_sub(1), &p.left).filter(|q| q.right == p.left);
            let right_neighbour = neighbour(Some(p.column + 1), &p.right).filter(|q| q.left == p.right);
            let core_width = [Some(p.width), left_neighbour.map(|q| q.width), right_neighbour.map(|q| q.width)]
                .into_iter()
                .flatten()
                .min()
                .unwrap_or(p.width);
            let x_left = self.x(gate - 1);
            let x_right = self.x(gate + 1);
            let (c0, c1) = self.band(p.row, core_width);
            self.add(Layer::Activ, Rect::new(x_left - reach, c0, x_right + reach, c1), None, &name);
            if p.width > core_width {
                let keep = t.poly_width / 2 + t.gate_activ_space;
                let narrower = |q: Option<&Placed>| q.map_or(false, |q| q.width < p.width);
                let left_edge = if narrower(left_neighbour) { self.x(gate - 2) + keep } else { x_left - reach };
                let right_edge = if narrower(right_neighbour) { self.x(gate + 2) - keep } else { x_right + reach };
                let (e0, e1) = match p.row {
                    Row::N => (c1, y1),
                    Row::P => (y0, c0),
                };
                self.add(Layer::Activ, Rect::new(left_edge, e0, right_edge, e1), None, &name);
            }

            // contact columns on both sides, within the band shared with the neighbour;
            // a node that only joins two devices in series gets none
            for (half, net, other) in [(gate - 1, p.left.clone(), left_neighbour), (gate + 1, p.right.clone(), right_neighbour)] {
                if other.is_some() && self.series_only(&net) {
                    continue;
                }
                let width = other.map_or(p.width, |q| q.width.min(p.width));
                let (b0, b1) = self.band(p.row, width);
                self.contact_column(half, b0, b1, &net, &name);
            }
        }

        // poly of each column, from the lower device's endcap to the upper one's
        for column in 0..self.cell.columns.len() {
            let gate = self.placement.gates[column];
            let devices: Vec<&Placed> = placed.iter().filter(|p| p.column == column).collect();
            if devices.is_empty() {
                continue;
            }
            let net = self.cell.transistors[devices[0].device].gate.clone();
            let mut low = i64::MAX;
            let mut high = i64::MIN;
            for p in &devices {
                let (y0, y1) = self.band(p.row, p.width);
                low = low.min(y0 - t.endcap);
                high = high.max(y1 + t.endcap);
            }
            let x = self.x(gate);
            self.add(
                Layer::GatPoly,
                Rect::new(x - t.poly_width / 2, low, x + t.poly_width / 2, high),
                Some(&net),
                &format!("gate of column {column}"),
            );
        }
    }

    /// Contacts stacked in a band, under one Metal1 strip.
    fn contact_column(&mut self, half: i64, y0: i64, y1: i64, net: &str, origin: &str) {
        let t = self.template.clone();
        let x = self.x(half);
        let room = y1 - y0 - 2 * t.activ_enclosure;
        if room < t.contact {
            return;
        }
        let step = t.contact + t.contact_space;
        let count = (room - t.contact) / step + 1;
        let used = t.contact + (count - 1) * step;
        let first = y0 + t.activ_enclosure + (room - used) / 2 / 5 * 5;
        for k in 0..count {
            let cy = first + k * step;
            self.add(Layer::Cont, Rect::new(x - t.contact / 2, cy, x + t.contact / 2, cy + t.contact), Some(net), origin);
        }
        // supply contacts run straight into their rail
        let mut top = first + used + t.m1_endcap;
        let mut bottom = first - t.m1_endcap;
        if self.supply(Direction::Ground) == Some(net) {
            bottom = 0;
        }
        if self.supply(Direction::Power) == Some(net) {
            top = t.height;
        }
        self.add(Layer::Metal1, Rect::new(x - t.m1_width / 2, bottom, x + t.m1_width / 2, top), Some(net), origin);
    }

    // ---- rails, ties, wells and implants
    fn row(&mut self, kit: &Kit, width: i64) {
        let row = &kit.row;
        for (band, net) in [(row.vss_rail, "VSS"), (row.vdd_rail, "VDD")] {
            self.add(Layer::Metal1, Rect::new(-band.overhang, band.y0, width + band.overhang, band.y1), Some(net), "rail");
        }
        for (band, contacts, net) in [(row.vss_tie, row.vss_contacts, "VSS"), (row.vdd_tie, row.vdd_contacts, "VDD")] {
            self.add(Layer::Activ, Rect::new(-band.overhang, band.y0, width + band.overhang, band.y1), Some(net), "tie");
            let mut x = contacts.offset;
            while x + contacts.size <= width {
                self.add(Layer::Cont, Rect::new(x, contacts.y0, x + contacts.size, contacts.y1), Some(net), "tie");
                x += contacts.pitch;
            }
        }
        let nwell = row.nwell;
        self.add(Layer::NWell, Rect::new(-nwell.overhang, nwell.y0, width + nwell.overhang, nwell.y1), None, "row");
        for band in &row.psd {
            self.add(Layer::PSd, Rect::new(-band.overhang, band.y0, width + band.overhang, band.y1), None, "row");
        }
    }

    // ---- wires
    fn wires(&mut self) -> Result<(), String> {
        let t = self.template.clone();
        let wires = self.cell.wires.clone();
        for (number, wire) in wires.iter().enumerate() {
            let origin = format!("wire {} ({})", number, wire.net());
            let net = wire.net().to_string();
            match wire {
                Wire::M1 { at, dx, from, to, .. } => {
                    let x = self.at(*at).map_err(|e| format!("{origin}: {e}"))? + dx;
                    let half = t.m1_width / 2;
                    let (y0, y1) = (*from.min(to), *from.max(to));
                    self.add(Layer::Metal1, Rect::new(x - half, y0 - half, x + half, y1 + half), Some(&net), &origin);
                }
                Wire::M1h { y, from, to, .. } => {
                    let a = self.end(*from, *y).map_err(|e| format!("{origin}: {e}"))?;
                    let b = self.end(*to, *y).map_err(|e| format!("{origin}: {e}"))?;
                    let half = t.m1_width / 2;
                    self.add(Layer::Metal1, Rect::new(a.min(b) - half, y - half, a.max(b) + half, y + half), Some(&net), &origin);
                }
                Wire::M2 { y, vias, ends, .. } => {
                    if vias.is_empty() || vias.len() + ends.len() < 2 {
                        return Err(format!("{origin}: a Metal2 wire needs a via and at least two places"));
                    }
                    let mut xs = Vec::new();
                    for at in vias {
                        xs.push(self.end(*at, *y).map_err(|e| format!("{origin}: {e}"))?);
                    }
                    let mut reached = xs.clone();
                    for at in ends {
                        reached.push(self.end(*at, *y).map_err(|e| format!("{origin}: {e}"))?);
                    }
                    let v = t.via / 2;
                    let reach = v + t.via_m2_endcap;
                    let lo = *reached.iter().min().unwrap_or(&0);
                    let hi = *reached.iter().max().unwrap_or(&0);
                    self.add(Layer::Metal2, Rect::new(lo - reach, y - t.m2_width / 2, hi + reach, y + t.m2_width / 2), Some(&net), &origin);
                    for x in xs {
                        self.via(x, *y, &net, &origin);
                    }
                }
                Wire::M2v { at, vias, .. } => {
                    if vias.len() < 2 {
                        return Err(format!("{origin}: a Metal2 wire needs at least two vias"));
                    }
                    let x = self.at(*at).map_err(|e| format!("{origin}: {e}"))?;
                    let reach = t.via / 2 + t.via_m2_endcap;
                    let lo = *vias.iter().min().unwrap_or(&0);
                    let hi = *vias.iter().max().unwrap_or(&0);
                    self.add(Layer::Metal2, Rect::new(x - t.m2_width / 2, lo - reach, x + t.m2_width / 2, hi + reach), Some(&net), &origin);
                    for &y in vias {
                        self.via(x, y, &net, &origin);
                    }
                }
                Wire::Poly { y, from, to, .. } => {
                    let a = self.at(*from).map_err(|e| format!("{origin}: {e}"))?;
                    let b = self.at(*to).map_err(|e| format!("{origin}: {e}"))?;
                    let half = t.poly_width / 2;
                    self.add(Layer::GatPoly, Rect::new(a.min(b) - half, y - half, a.max(b) + half, y + half), Some(&net), &origin);
                }
                Wire::Pad { at, y, dx, tall, .. } => {
                    let x = self.at(*at).map_err(|e| format!("{origin}: {e}"))? + dx;
                    let c = t.contact / 2;
                    let p = c + t.poly_enclosure;
                    self.add(Layer::GatPoly, Rect::new(x - p, y - p, x + p, y + p), Some(&net), &origin);
                    self.add(Layer::Cont, Rect::new(x - c, y - c, x + c, y + c), Some(&net), &origin);
                    let side = t.via / 2 + t.via_m1_side;
                    let mut cap = t.via / 2 + t.via_m1_endcap;
                    if *tall {
                        // Metal1 area rule on the pad alone, rounded up to the grid
                        let height = (t.m1_area + 2 * side - 1) / (2 * side);
                        cap = cap.max((height / 2 + 4) / 5 * 5);
                    }
                    self.add(Layer::Metal1, Rect::new(x - side, y - cap, x + side, y + cap), Some(&net), &origin);
                }
            }
        }
        Ok(())
    }

    /// A Via1 cut with its Metal1 landing.
    fn via(&mut self, x: i64, y: i64, net: &str, origin: &str) {
        let t = self.template.clone();
        let v = t.via / 2;
        let side = v + t.via_m1_side;
        let cap = v + t.via_m1_endcap;
        self.add(Layer::Via1, Rect::new(x - v, y - v, x + v, y + v), Some(net), origin);
        self.add(Layer::Metal1, Rect::new(x - side, y - cap, x + side, y + cap), Some(net), origin);
    }

    fn shift(&mut self, dx: i64) {
        for s in &mut self.shapes {
            s.rect = Rect::new(s.rect.x0 + dx, s.rect.y0, s.rect.x1 + dx, s.rect.y1);
        }
    }
}

// ----------------------------------------------------------------------------
// Source checks
// ----------------------------------------------------------------------------

fn check_source(cell: &CellSource, err: &dyn Fn(String) -> GenError) -> Result<(), GenError> {
    let mut ports = BTreeSet::new();
    for p in &cell.ports {
        if !ports.insert(p.name.as_str()) {
            return Err(err(format!("port {} is declared twice", p.name)));
        }
    }
    for (name, direction) in [("VDD", Direction::Power), ("VSS", Direction::Ground)] {
        if !cell.ports.iter().any(|p| p.name == name && p.direction == direction) {
            return Err(err(format!("supply port {name} is missing")));
        }
    }

    let mut devices = BTreeSet::new();
    for t in &cell.transistors {
        if !devices.insert(t.name.as_str()) {
            return Err(err(format!("device name {} is used twice", t.name)));
        }
        if t.w <= 0 || t.l <= 0 || t.fingers == 0 {
            return Err(err(format!("{} has a zero size", t.name)));
        }
        if t.w % (5 * t.fingers as i64) != 0 || t.l % 5 != 0 {
            return Err(err(format!("{} is off the 5 nm grid", t.name)));
        }
    }

    // every transistor net is a port, a wire's net, or a diffusion shared in the placement
    let mut known: BTreeSet<&str> = ports.clone();
    for w in &cell.wires {
        known.insert(w.net());
    }
    for t in &cell.transistors {
        for net in [&t.drain, &t.gate, &t.source] {
            if !known.contains(net.as_str()) && !shared_in_placement(cell, net) {
                return Err(err(format!("{} is on net {}, which no port or wire has", t.name, net)));
            }
        }
    }
    for w in &cell.wires {
        let net = w.net();
        let used = ports.contains(net)
            || cell.transistors.iter().any(|t| t.drain == net || t.gate == net || t.source == net);
        if !used {
            return Err(err(format!("a wire is on net {net}, which no port or transistor has")));
        }
    }

    // functions name real ports
    let inputs: BTreeSet<&str> = cell.ports.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.as_str()).collect();
    let outputs: Vec<&str> = cell.functions.iter().map(|f| match f {
        crate::source::Function::Comb { output, .. } | crate::source::Function::DoubleEdge { output, .. } => output.as_str(),
    }).collect();
    for f in &cell.functions {
        let (output, reads) = match f {
            crate::source::Function::Comb { output, expr: text } => {
                let parsed = expr::parse(text).map_err(|e| err(format!("function of {output}: {e}")))?;
                (output, parsed.inputs().into_iter().collect::<Vec<String>>())
            }
            crate::source::Function::DoubleEdge { output, clock, data } => (output, vec![clock.clone(), data.clone()]),
        };
        if !cell.ports.iter().any(|p| &p.name == output && p.direction == Direction::Output) {
            return Err(err(format!("function of {output}, which is no output port")));
        }
        for name in reads {
            if !inputs.contains(name.as_str()) {
                return Err(err(format!("function of {output} reads {name}, which is no input port")));
            }
        }
    }
    for p in cell.ports.iter().filter(|p| p.direction == Direction::Output) {
        if !outputs.contains(&p.name.as_str()) {
            return Err(err(format!("output {} has no function", p.name)));
        }
    }
    Ok(())
}

fn shared_in_placement(cell: &CellSource, net: &str) -> bool {
    let touches = |name: &Option<String>| {
        name.as_ref()
            .and_then(|n| cell.transistor(n))
            .map_or(false, |t| t.drain == net || t.source == net)
    };
    cell.columns.windows(2).any(|pair| (touches(&pair[0].p) && touches(&pair[1].p)) || (touches(&pair[0].n) && touches(&pair[1].n)))
}

// ----------------------------------------------------------------------------
// Entry
// ----------------------------------------------------------------------------

/// Draws a cell; every error names the cell and the wire, device or rule concerned.
pub fn generate(cell: &CellSource, kit: &Kit, rules: &Rules) -> Result<CellLayout, GenError> {
    let name = cell.name.clone();
    let err = |message: String| GenError { cell: name.clone(), message };
    check_source(cell, &err)?;
    let template = Template::new(kit, rules).map_err(|e| err(e.to_string()))?;
    let placement = place(cell, &err)?;
    if placement.gates.is_empty() {
        return Err(err("the cell has no columns".to_string()));
    }

    let mut drawing = Drawing { cell, template: &template, placement, shapes: Vec::new() };
    drawing.devices();
    drawing.wires().map_err(err)?;

    // least shift that keeps every layer its margin from the left side
    let mut shift = 0;
    for s in &drawing.shapes {
        if let Some(&margin) = template.margins.get(&s.layer) {
            shift = shift.max(margin - s.rect.x0);
        }
    }
    let grid = kit.grid.max(1);
    shift = (shift + grid - 1) / grid * grid;
    let site = kit.site.width;
    let height = kit.site.height;
    let (m1_pitch, m1_offset) = track(kit, "Metal1")?;
    let (m2_pitch, m2_offset) = track(kit, "Metal2")?;

    // try each grid step of one site for the narrowest cell whose pins reach the track grid
    let base = drawing.shapes.clone();
    let mut best: Option<(i64, i64)> = None;
    let mut covered: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    let mut extra = 0;
    while extra < site {
        drawing.shapes = base.clone();
        drawing.shift(shift + extra);
        let mut right = 0;
        for s in &drawing.shapes {
            if let Some(&margin) = template.margins.get(&s.layer) {
                right = right.max(s.rect.x1 + margin);
            }
        }
        let width = (right + site - 1) / site * site;
        let mut every = true;
        for port in cell.ordered_ports() {
            let found = pin(port, &drawing.shapes, width, height, (m1_pitch, m1_offset), (m2_pitch, m2_offset)).is_ok();
            if found {
                covered.entry(port.name.clone()).or_default().push(extra);
            }
            every &= found;
        }
        if every && best.map_or(true, |(w, _)| width < w) {
            best = Some((width, shift + extra));
        }
        extra += grid;
    }
    let Some((width, offset)) = best else {
        // name, for each pin, the shifts at which it would reach the grid
        let mut report = Vec::new();
        for port in cell.ordered_ports() {
            let shifts = covered.get(&port.name).cloned().unwrap_or_default();
            let spans = spans(&shifts, grid);
            report.push(format!("{} at shifts {}", port.name, if spans.is_empty() { "none".to_string() } else { spans }));
        }
        return Err(err(format!("no shift puts every pin on an access point: {}", report.join("; "))));
    };

    drawing.shapes = base;
    drawing.shift(offset);
    drawing.row(kit, width);
    let shapes = drawing.shapes;
    let pin_list = pins(cell, &shapes, width, height, (m1_pitch, m1_offset), (m2_pitch, m2_offset))
        .map_err(|e| err(format!("{e} (cell offset {offset} nm)")))?;
    let layout = CellLayout { name: cell.name.clone(), width, height, shapes, pins: pin_list };
    crate::checks::check(&layout, &template, rules).map_err(err)?;
    Ok(layout)
}

fn track(kit: &Kit, layer: &str) -> Result<(i64, i64), GenError> {
    let l = kit
        .routing_layer(layer)
        .map_err(|e| GenError { cell: String::new(), message: e.to_string() })?;
    Ok((l.pitch, l.offset))
}

/// Pins in the source's port order, each labelled at an access point it covers.
fn pins(
    cell: &CellSource,
    shapes: &[Shape],
    width: i64,
    height: i64,
    metal1: (i64, i64),
    metal2: (i64, i64),
) -> Result<Vec<Pin>, String> {
    cell.ordered_ports().into_iter().map(|port| pin(port, shapes, width, height, metal1, metal2)).collect()
}

fn pin(port: &Port, shapes: &[Shape], width: i64, height: i64, metal1: (i64, i64), metal2: (i64, i64)) -> Result<Pin, String> {
    let rects: Vec<Rect> = shapes
        .iter()
        .filter(|s| s.layer == Layer::Metal1 && s.net.as_deref() == Some(port.name.as_str()))
        .map(|s| s.rect)
        .collect();
    if rects.is_empty() && matches!(port.direction, Direction::Input | Direction::Output) {
        return Err(format!("pin {} has no Metal1", port.name));
    }
    let label = match port.direction {
        Direction::Power | Direction::Ground => {
            let y = if port.direction == Direction::Power { height } else { 0 };
            Point { x: width / 2 / 5 * 5, y }
        }
        _ => {
            let region = Region::from_rects(rects.iter().copied());
            access_point(&region, width, height, metal1, metal2).ok_or(format!("pin {} covers no access point", port.name))?
        }
    };
    Ok(Pin { port: port.name.clone(), rects, label })
}

/// Runs of evenly spaced values, such as "0-75, 300-475".
fn spans(values: &[i64], step: i64) -> String {
    let mut runs: Vec<(i64, i64)> = Vec::new();
    for &v in values {
        match runs.last_mut() {
            Some((_, end)) if v == *end + step => *end = v,
            _ => runs.push((v, v)),
        }
    }
    runs.iter().map(|(a, b)| format!("{a}-{b}")).collect::<Vec<_>>().join(", ")
}

/// The access point deepest inside the region, where a Metal1 track meets a Metal2 column.
fn access_point(region: &Region, width: i64, height: i64, metal1: (i64, i64), metal2: (i64, i64)) -> Option<Point> {
    let (y_pitch, y_offset) = metal1;
    let (x_pitch, x_offset) = metal2;
    let mut best: Option<(i64, Point)> = None;
    let mut y = y_offset + y_pitch;
    while y < height {
        let mut x = x_offset;
        while x <= width {
            let p = Point { x, y };
            if region.contains(p) {
                let depth = [10, 40, 80].iter().filter(|&&d| {
                    [(d, 0), (-d, 0), (0, d), (0, -d)].iter().all(|(dx, dy)| region.contains(Point { x: x + dx, y: y + dy }))
                }).count() as i64;
                if best.map_or(true, |(b, _)| depth > b) {
                    best = Some((depth, p));
                }
            }
            x += x_pitch;
        }
        y += y_pitch;
    }
    best.map(|(_, p)| p)
}
