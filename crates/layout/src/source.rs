// ============================================================================
// source.rs : cell source model and builder
// ============================================================================

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Power,
    Ground,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nmos,
    Pmos,
}

impl MosKind {
    /// Model name as the kit's CDL writes it.
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nmos => "sg13_lv_nmos",
            MosKind::Pmos => "sg13_lv_pmos",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Transistor {
    pub name: String,
    pub kind: MosKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    /// Total width of all fingers, nm.
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
}

impl Transistor {
    pub fn body(&self) -> &'static str {
        match self.kind {
            MosKind::Nmos => "VSS",
            MosKind::Pmos => "VDD",
        }
    }
}

/// One gate column: the P and N devices that share its poly.
#[derive(Clone, Debug, PartialEq, Eq, Default)]
pub struct Column {
    pub p: Option<String>,
    pub n: Option<String>,
    pub orient: Orient,
}

/// Which terminal of a column's devices faces left.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub enum Orient {
    /// Shared diffusion with the neighbours decides.
    #[default]
    Auto,
    SourceLeft,
    DrainLeft,
}

/// Horizontal place on the symbolic grid.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum At {
    /// The gate of column i.
    Gate(usize),
    /// The diffusion contact left of column i.
    Left(usize),
    /// The diffusion contact right of column i.
    Right(usize),
    /// The free place between column i and column i + 1, where the diffusion breaks.
    Gap(usize),
}

/// Wires are drawn on the symbolic grid in x and at heights in nm from the cell's bottom.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Wire {
    /// Vertical Metal1 at a place pushed sideways by dx nm, from one height to another.
    M1 { net: String, at: At, dx: i64, from: i64, to: i64 },
    /// Horizontal Metal1 at a height, between two places.
    M1h { net: String, y: i64, from: At, to: At },
    /// Horizontal Metal2 at a height, with a Via1 at each place of vias and
    /// reaching, without one, each place of ends.
    M2 { net: String, y: i64, vias: Vec<At>, ends: Vec<At> },
    /// Vertical Metal2 at a place, with a Via1 at each height.
    M2v { net: String, at: At, vias: Vec<i64> },
    /// Horizontal GatPoly strap at a height, joining two places on the poly.
    Poly { net: String, y: i64, from: At, to: At },
    /// Gate contact at a height on the poly of a place, its pad pushed sideways by dx nm.
    /// A tall pad meets the Metal1 area rule on its own.
    Pad { net: String, at: At, y: i64, dx: i64, tall: bool },
}

impl Wire {
    pub fn net(&self) -> &str {
        match self {
            Wire::M1 { net, .. }
            | Wire::M1h { net, .. }
            | Wire::M2 { net, .. }
            | Wire::M2v { net, .. }
            | Wire::Poly { net, .. }
            | Wire::Pad { net, .. } => net,
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Function {
    /// Output = Boolean expression over inputs (! & | ^ and parentheses).
    Comb { output: String, expr: String },
    /// Output takes data at both edges of clock and holds it between them.
    DoubleEdge { output: String, clock: String, data: String },
}

#[derive(Clone, Debug, PartialEq, Eq, Default)]
pub struct CellSource {
    pub name: String,
    pub ports: Vec<Port>,
    pub functions: Vec<Function>,
    pub transistors: Vec<Transistor>,
    pub columns: Vec<Column>,
    pub wires: Vec<Wire>,
}

// ----------------------------------------------------------------------------
// Builder
// ----------------------------------------------------------------------------

impl CellSource {
    pub fn new(name: &str) -> Self {
        CellSource { name: name.to_string(), ..Default::default() }
    }

    pub fn port(&mut self, name: &str, direction: Direction) -> &mut Self {
        self.ports.push(Port { name: name.to_string(), direction });
        self
    }

    pub fn double_edge(&mut self, output: &str, clock: &str, data: &str) -> &mut Self {
        self.functions.push(Function::DoubleEdge { output: output.to_string(), clock: clock.to_string(), data: data.to_string() });
        self
    }

    pub fn function(&mut self, output: &str, expr: &str) -> &mut Self {
        self.functions.push(Function::Comb { output: output.to_string(), expr: expr.to_string() });
        self
    }

    /// Adds a transistor; w and l are in nm.
    #[allow(clippy::too_many_arguments)]
    pub fn mos(&mut self, name: &str, kind: MosKind, drain: &str, gate: &str, source: &str, w: i64, l: i64, fingers: u32) -> &mut Self {
        self.transistors.push(Transistor {
            name: name.to_string(),
            kind,
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
            w,
            l,
            fingers,
        });
        self
    }

    pub fn nmos(&mut self, name: &str, drain: &str, gate: &str, source: &str, w: i64) -> &mut Self {
        self.mos(name, MosKind::Nmos, drain, gate, source, w, 130, 1)
    }

    pub fn pmos(&mut self, name: &str, drain: &str, gate: &str, source: &str, w: i64) -> &mut Self {
        self.mos(name, MosKind::Pmos, drain, gate, source, w, 130, 1)
    }

    pub fn column(&mut self, p: Option<&str>, n: Option<&str>) -> &mut Self {
        self.column_oriented(p, n, Orient::Auto)
    }

    /// A column whose devices keep their drains on the left.
    pub fn column_flipped(&mut self, p: Option<&str>, n: Option<&str>) -> &mut Self {
        self.column_oriented(p, n, Orient::DrainLeft)
    }

    pub fn column_oriented(&mut self, p: Option<&str>, n: Option<&str>, orient: Orient) -> &mut Self {
        self.columns.push(Column { p: p.map(str::to_string), n: n.map(str::to_string), orient });
        self
    }

    pub fn wire(&mut self, wire: Wire) -> &mut Self {
        self.wires.push(wire);
        self
    }

    pub fn m1(&mut self, net: &str, at: At, from: i64, to: i64) -> &mut Self {
        self.wire(Wire::M1 { net: net.to_string(), at, dx: 0, from, to })
    }

    /// Vertical Metal1 beside a place, such as under a pushed gate pad.
    pub fn m1_beside(&mut self, net: &str, at: At, dx: i64, from: i64, to: i64) -> &mut Self {
        self.wire(Wire::M1 { net: net.to_string(), at, dx, from, to })
    }

    pub fn m1h(&mut self, net: &str, y: i64, from: At, to: At) -> &mut Self {
        self.wire(Wire::M1h { net: net.to_string(), y, from, to })
    }

    pub fn m2(&mut self, net: &str, y: i64, vias: &[At]) -> &mut Self {
        self.wire(Wire::M2 { net: net.to_string(), y, vias: vias.to_vec(), ends: Vec::new() })
    }

    /// Metal2 from its vias on to places where it meets other Metal2 of the net.
    pub fn m2_to(&mut self, net: &str, y: i64, vias: &[At], ends: &[At]) -> &mut Self {
        self.wire(Wire::M2 { net: net.to_string(), y, vias: vias.to_vec(), ends: ends.to_vec() })
    }

    /// Metal2 that crosses the Metal1 lanes at a place.
    pub fn m2v(&mut self, net: &str, at: At, vias: &[i64]) -> &mut Self {
        self.wire(Wire::M2v { net: net.to_string(), at, vias: vias.to_vec() })
    }

    pub fn poly(&mut self, net: &str, y: i64, from: At, to: At) -> &mut Self {
        self.wire(Wire::Poly { net: net.to_string(), y, from, to })
    }

    pub fn pad(&mut self, net: &str, at: At, y: i64, dx: i64) -> &mut Self {
        self.wire(Wire::Pad { net: net.to_string(), at, y, dx, tall: false })
    }

    /// A pad whose Metal1 stands alone, as on a pin or under a Metal2 wire.
    pub fn tall_pad(&mut self, net: &str, at: At, y: i64, dx: i64) -> &mut Self {
        self.wire(Wire::Pad { net: net.to_string(), at, y, dx, tall: true })
    }

    pub fn transistor(&self, name: &str) -> Option<&Transistor> {
        self.transistors.iter().find(|t| t.name == name)
    }

    /// Ports in the kit's CDL order: outputs, inputs, then VDD and VSS.
    pub fn ordered_ports(&self) -> Vec<&Port> {
        let rank = |d: Direction| match d {
            Direction::Output => 0,
            Direction::Input => 1,
            Direction::Power => 2,
            Direction::Ground => 3,
        };
        let mut ports: Vec<&Port> = self.ports.iter().collect();
        ports.sort_by_key(|p| rank(p.direction));
        ports
    }
}
