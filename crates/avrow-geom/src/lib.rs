use avrow_stick::{Direction, MosKind, Stick};
use avrow_tech::{nm, Tech};
use std::collections::BTreeMap;

mod antenna;
mod decap;
mod diode;
mod tap;
pub use antenna::{antenna, Antenna};
pub use decap::{draw_decap, DECAP_SITES};
pub use diode::{
    antenna_name, draw_antenna, largest_diode, Diode, ANTENNA_MAX_SITES, ANTENNA_SITES, DANTENNA_MAX, DANTENNA_MIN,
    RECOG_OVERHANG,
};
pub use tap::{draw_tap, TapForm, LIBRARY_TAP_SITES, TAP_SITES};

pub use avrow_tech::Error;

/// Kit layers with their GDS layer and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Metal1Pin,
    Metal1Text,
    PSD,
    NWell,
    PrBoundary,
    RecogDiode,
    Substrate,
    Text,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ => (1, 0),
            Layer::GatPoly => (5, 0),
            Layer::Cont => (6, 0),
            Layer::Metal1 => (8, 0),
            Layer::Metal1Pin => (8, 2),
            Layer::Metal1Text => (8, 25),
            Layer::PSD => (14, 0),
            Layer::NWell => (31, 0),
            Layer::PrBoundary => (189, 4),
            Layer::RecogDiode => (99, 31),
            Layer::Substrate => (40, 0),
            Layer::Text => (63, 0),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, half_x: i64, half_y: i64) -> Rect {
        Rect::new(x - half_x, y - half_y, x + half_x, y + half_y)
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// Edge-to-edge distance, zero where the rectangles touch or overlap.
    pub fn gap(&self, other: &Rect) -> i64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        if dx > 0 && dy > 0 {
            ((dx * dx + dy * dy) as f64).sqrt().floor() as i64
        } else {
            dx.max(dy)
        }
    }

    /// Overlap of positive area, or a side shared over a positive length: a corner alone
    /// does not join two shapes.
    pub fn joins(&self, other: &Rect) -> bool {
        let x = self.x1.min(other.x1) - self.x0.max(other.x0);
        let y = self.y1.min(other.y1) - self.y0.max(other.y0);
        (x > 0 && y >= 0) || (x >= 0 && y > 0)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// Net of a Metal1 shape, for the LEF's pins and obstructions.
    pub net: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct AccessPoint {
    pub pin: String,
    pub x: i64,
    pub y: i64,
    pub metal1: i64,
    pub metal2: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
}

/// A device of a generated cell's schematic, sizes in nm.
#[derive(Debug, Clone, PartialEq)]
pub enum Device {
    Mos {
        name: String,
        model: String,
        drain: String,
        gate: String,
        source: String,
        bulk: String,
        w: i64,
        l: i64,
        m: u32,
    },
    Diode {
        name: String,
        model: String,
        anode: String,
        cathode: String,
        w: i64,
        l: i64,
    },
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub pins: Vec<Pin>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// The schematic that a generator draws from its parameters; None for a cell whose
    /// schematic is written by hand.
    pub devices: Option<Vec<Device>>,
    /// Distinct points only: added through `add_access`, read through `access`.
    access: Vec<AccessPoint>,
}

impl Cell {
    pub fn new(name: &str, width: i64, height: i64) -> Cell {
        Cell {
            name: name.into(),
            width,
            height,
            pins: vec![],
            shapes: vec![],
            labels: vec![],
            devices: None,
            access: vec![],
        }
    }

    /// Adds an access point unless the pin has one at that place already, so each point counts once.
    pub fn add_access(&mut self, point: AccessPoint) -> bool {
        if self.access.iter().any(|a| a.pin == point.pin && a.x == point.x && a.y == point.y) {
            return false;
        }
        self.access.push(point);
        true
    }

    pub fn access(&self) -> &[AccessPoint] {
        &self.access
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn metal(&mut self, net: &str, rect: Rect) {
        self.shapes.push(Shape { layer: Layer::Metal1, rect, net: Some(net.into()) });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    pub fn is_port(&self, net: &str) -> bool {
        self.pins.iter().any(|p| p.name == net)
    }

    /// Pin shapes and a label for every port, on Metal1 pin purpose.
    pub fn mark_pins(&mut self) {
        let mut marks = Vec::new();
        for pin in &self.pins {
            let metal: Vec<Rect> = self
                .on(Layer::Metal1)
                .filter(|s| s.net.as_deref() == Some(pin.name.as_str()))
                .map(|s| s.rect)
                .collect();
            let Some(first) = metal.first() else { continue };
            let anchor = match pin.direction {
                Direction::Power | Direction::Ground => *metal.iter().max_by_key(|r| r.width()).unwrap_or(first),
                _ => *metal.iter().max_by_key(|r| r.width() * r.height()).unwrap_or(first),
            };
            for rect in &metal {
                marks.push(Shape { layer: Layer::Metal1Pin, rect: *rect, net: Some(pin.name.clone()) });
            }
            self.labels.push(Label {
                layer: Layer::Metal1Text,
                text: pin.name.clone(),
                x: (anchor.x0 + anchor.x1) / 2,
                y: (anchor.y0 + anchor.y1) / 2,
            });
        }
        self.shapes.extend(marks);
    }
}

/// Rails, tie strips, wells and the boundary that every avrow row cell shares with the kit's cells.
pub fn frame(tech: &Tech, cell: &mut Cell) {
    let w = &tech.wells;
    let (width, height) = (cell.width, cell.height);
    let rail = nm(tech.rails.width) / 2;
    cell.add(Layer::PrBoundary, Rect::new(0, 0, width, height));
    cell.metal("VSS", Rect::new(0, -rail, width, rail));
    cell.metal("VDD", Rect::new(0, height - rail, width, height + rail));
    cell.add(Layer::Activ, Rect::new(0, nm(w.ptie_bottom), width, nm(w.ptie_top)));
    cell.add(Layer::Activ, Rect::new(0, nm(w.ntie_bottom), width, nm(w.ntie_top)));
    let side = nm(w.psd_tie_side);
    cell.add(Layer::PSD, Rect::new(-side, nm(w.psd_tie_bottom), width + side, nm(w.psd_tie_top)));
    let side = nm(w.nwell_side);
    cell.add(Layer::NWell, Rect::new(-side, nm(w.nwell_bottom), width + side, nm(w.nwell_top)));

    // one contact a site on each strip
    let site = tech.site_width();
    let half = tech.rule("Cnt.a") / 2;
    let ptie = (nm(w.ptie_bottom) + nm(w.ptie_top)) / 2;
    let ntie = (nm(w.ntie_bottom) + nm(w.ntie_top)) / 2;
    for column in 0..width / site {
        let x = column * site + site / 2;
        cell.add(Layer::Cont, Rect::centred(x, ptie, half, half));
        cell.add(Layer::Cont, Rect::centred(x, ntie, half, half));
    }
}

/// pSD over the p-channel area, as the kit's cells draw it.
fn psd_area(tech: &Tech, cell: &mut Cell) {
    let w = &tech.wells;
    let side = nm(w.psd_side);
    cell.add(Layer::PSD, Rect::new(-side, nm(w.psd_bottom), cell.width + side, nm(w.psd_top)));
}

struct Bounds {
    nmos_bottom: i64,
    nmos_top: i64,
    pmos_bottom: i64,
    pmos_top: i64,
}

/// Diffusion edges that keep every rule to the tie strips, the rails, the NWell edge and
/// the pSD edges.
fn bounds(tech: &Tech) -> Bounds {
    let w = &tech.wells;
    let rail = nm(tech.rails.width) / 2;
    let height = tech.row_height();
    let contact_margin = tech.rule("M1.b") + tech.rule("M1.c1") - tech.rule("Cnt.c");
    let poly_margin = tech.rule("Gat.d") + tech.rule("Gat.c");
    let highest = |values: &[i64]| *values.iter().max().unwrap();
    let lowest = |values: &[i64]| *values.iter().min().unwrap();
    Bounds {
        nmos_bottom: highest(&[
            nm(w.ptie_top) + tech.rule("Act.b"),
            nm(w.psd_tie_top) + tech.rule("pSD.d"),
            nm(w.psd_tie_top) + tech.rule("pSD.j"),
            rail + contact_margin,
            nm(w.ptie_top) + poly_margin,
        ]),
        nmos_top: lowest(&[nm(w.nwell_bottom) - tech.rule("NW.d"), nm(w.psd_bottom) - tech.rule("pSD.j")]),
        pmos_bottom: highest(&[nm(w.nwell_bottom) + tech.rule("NW.c"), nm(w.psd_bottom) + tech.rule("pSD.i")]),
        pmos_top: lowest(&[
            nm(w.ntie_bottom) - tech.rule("Act.b"),
            nm(w.psd_top) - tech.rule("pSD.c"),
            nm(w.psd_top) - tech.rule("pSD.i"),
            height - rail - contact_margin,
            nm(w.ntie_bottom) - poly_margin,
        ]),
    }
}

/// A generator's site count against its range, with the cell named in the error.
pub(crate) fn in_range(cell: &str, sites: u32, range: &std::ops::RangeInclusive<u32>) -> Result<(), Error> {
    if range.contains(&sites) {
        return Ok(());
    }
    Err(Error(format!("{}: site count {} is out of range ({} to {})", cell, sites, range.start(), range.end())))
}

/// Half a rule value, rounded up to the 5 nm grid.
pub(crate) fn half_up(value: i64) -> i64 {
    (value + 9) / 10 * 5
}

/// Contact centres along a diffusion of this extent, spaced Cnt.b and centred as near as the
/// 5 nm grid allows.
pub(crate) fn contact_row(tech: &Tech, low: i64, high: i64) -> Vec<i64> {
    let size = tech.rule("Cnt.a");
    let pitch = size + tech.rule("Cnt.b");
    let inner = high - low - 2 * tech.rule("Cnt.c");
    if inner < size {
        return vec![];
    }
    let count = (inner - size) / pitch + 1;
    let span = size + (count - 1) * pitch;
    let start = low + tech.rule("Cnt.c") + (inner - span) / 2 / 5 * 5 + size / 2;
    (0..count).map(|i| start + i * pitch).collect()
}

/// A poly column waiting for its gate contact: the router picks one of the heights.
#[derive(Debug, Clone, PartialEq)]
pub struct GateSite {
    pub column: usize,
    /// Columns joined in poly share a group; one contact serves the group.
    pub group: usize,
    pub net: String,
    pub x: i64,
    pub candidates: Vec<i64>,
}

/// Devices of a stick layout drawn in place, with Metal1 over their contacts only.
#[derive(Debug, Clone)]
pub struct Placed {
    pub cell: Cell,
    pub gates: Vec<GateSite>,
}

/// Half sizes of a gate contact's poly pad and of its Metal1 landing (endcaps along x).
pub fn gate_pad(tech: &Tech) -> i64 {
    tech.rule("Cnt.a") / 2 + tech.rule("Cnt.d")
}

pub fn gate_landing(tech: &Tech, x: i64, y: i64) -> Rect {
    let half = tech.rule("Cnt.a") / 2;
    Rect::centred(x, y, half + tech.rule("M1.c1"), half)
}

/// Draws the pad, contact and landing of a gate contact; returns the landing.
pub fn gate_contact(tech: &Tech, cell: &mut Cell, net: &str, x: i64, y: i64) -> Rect {
    let pad = gate_pad(tech);
    let half = tech.rule("Cnt.a") / 2;
    cell.add(Layer::GatPoly, Rect::centred(x, y, pad, pad));
    cell.add(Layer::Cont, Rect::centred(x, y, half, half));
    let landing = gate_landing(tech, x, y);
    cell.metal(net, landing);
    landing
}

/// Lays out the diffusion rows of a stick layout on its poly columns: diffusion, gates,
/// contacts and a Metal1 strip over each contacted terminal. Strips of VDD on p-channel
/// and VSS on n-channel terminals run into their rail; every other connection is left
/// to the router.
pub fn place(tech: &Tech, stick: &Stick) -> Result<Placed, Error> {
    let site = tech.site_width();
    let name = &stick.cell;
    let mut cell = Cell::new(name, stick.sites as i64 * site, tech.row_height());
    cell.pins = stick.ports.iter().map(|p| Pin { name: p.name.clone(), direction: p.direction }).collect();
    frame(tech, &mut cell);
    if stick.rows.iter().any(|r| r.kind == MosKind::Pmos) {
        psd_area(tech, &mut cell);
    }
    let limits = bounds(tech);
    let gate_length = tech.rule("Gat.a");
    let contact = tech.rule("Cnt.a");
    let enclosure = tech.rule("Cnt.c");
    let offset = gate_length / 2 + tech.rule("Cnt.f") + contact / 2;
    let pad = gate_pad(tech);
    let least_pitch = 2 * pad + tech.rule("Gat.b");
    // strips overlap their contacts by 0.02 um a side, past M1.c, so they are 0.20 um wide
    let strip_side = tech.rule("M1.c") + 20;
    let endcap = tech.rule("M1.c1");
    let rail = nm(tech.rails.width) / 2;

    for (i, pair) in stick.columns.windows(2).enumerate() {
        if pair[1] - pair[0] < least_pitch {
            return Err(Error(format!(
                "{}: columns {} and {} are {} nm apart, less than the {} nm two gate contact pads need",
                name,
                i,
                i + 1,
                pair[1] - pair[0],
                least_pitch
            )));
        }
    }

    let mut islands: Vec<(MosKind, Rect, usize)> = Vec::new();
    let mut spans: Vec<Option<(i64, i64)>> = vec![None; stick.columns.len()];
    for row in &stick.rows {
        let (low, high) = match row.kind {
            MosKind::Nmos => (limits.nmos_bottom, limits.nmos_bottom + row.width_nm),
            MosKind::Pmos => (limits.pmos_top - row.width_nm, limits.pmos_top),
        };
        let room = match row.kind {
            MosKind::Nmos => limits.nmos_top - limits.nmos_bottom,
            MosKind::Pmos => limits.pmos_top - limits.pmos_bottom,
        };
        if row.width_nm > room {
            return Err(Error(format!(
                "{}: the row on line {} is wider than the {} nm its side allows",
                name, row.line, room
            )));
        }
        let gates = &stick.columns[row.from..row.from + row.gates.len()];
        let count = row.gates.len();
        let mut xs = Vec::new();
        for end in [row.left_nm, row.right_nm].into_iter().flatten() {
            if end < offset {
                return Err(Error(format!("{}: the row on line {} puts an end contact {} nm from its gate, closer than the {} nm the rules need", name, row.line, end, offset)));
            }
        }
        for i in 0..=count {
            let x = if i == 0 {
                gates[0] - row.left_nm.unwrap_or(offset)
            } else if i == count {
                gates[count - 1] + row.right_nm.unwrap_or(offset)
            } else {
                let pitch = gates[i] - gates[i - 1];
                if stick.contacted(row, i) && pitch < 2 * offset {
                    return Err(Error(format!(
                        "{}: the contact of {} on line {} needs columns {} nm apart, not {}",
                        name,
                        row.terminals[i],
                        row.line,
                        2 * offset,
                        pitch
                    )));
                }
                if (gates[i] + gates[i - 1]) % 10 != 0 {
                    return Err(Error(format!(
                        "{}: the contact of {} on line {} falls off the 5 nm grid",
                        name, row.terminals[i], row.line
                    )));
                }
                (gates[i] + gates[i - 1]) / 2
            };
            xs.push(x);
        }
        let diffusion = Rect::new(xs[0] - contact / 2 - enclosure, low, xs[count] + contact / 2 + enclosure, high);
        if diffusion.x0 < tech.rule("Act.b") / 2 || diffusion.x1 > cell.width - tech.rule("Act.b") / 2 {
            return Err(Error(format!("{}: the row on line {} does not fit inside the cell", name, row.line)));
        }
        for (kind, other, line) in &islands {
            if *kind == row.kind && diffusion.gap(other) < tech.rule("Act.b") {
                return Err(Error(format!(
                    "{}: the rows on lines {} and {} are closer than Act.b",
                    name, line, row.line
                )));
            }
        }
        islands.push((row.kind, diffusion, row.line));
        cell.add(Layer::Activ, diffusion);
        for i in 0..count {
            let span = (low - tech.rule("Gat.c"), high + tech.rule("Gat.c"));
            let column = &mut spans[row.from + i];
            *column = Some(column.map_or(span, |(a, b)| (a.min(span.0), b.max(span.1))));
        }

        let mut rows = contact_row(tech, low, high);
        if rows.is_empty() {
            return Err(Error(format!("{}: the row on line {} is too narrow for a contact", name, row.line)));
        }
        if let Some(count) = row.contacts {
            if count > rows.len() {
                return Err(Error(format!(
                    "{}: the row on line {} has room for {} contact rows, not {}",
                    name,
                    row.line,
                    rows.len(),
                    count
                )));
            }
            match row.kind {
                MosKind::Nmos => rows.truncate(count),
                MosKind::Pmos => rows.drain(..rows.len() - count).for_each(drop),
            }
        }
        for (i, net) in row.terminals.iter().enumerate() {
            if !stick.contacted(row, i) {
                continue;
            }
            let x = xs[i];
            for y in &rows {
                cell.add(Layer::Cont, Rect::centred(x, *y, contact / 2, contact / 2));
            }
            let strip = Rect::new(
                x - contact / 2 - strip_side,
                rows[0] - contact / 2 - endcap,
                x + contact / 2 + strip_side,
                rows[rows.len() - 1] + contact / 2 + endcap,
            );
            let strip = match (net.as_str(), row.kind) {
                ("VDD", MosKind::Pmos) => strip.union(&Rect::new(strip.x0, strip.y1, strip.x1, cell.height - rail)),
                ("VSS", MosKind::Nmos) => strip.union(&Rect::new(strip.x0, rail, strip.x1, strip.y0)),
                _ => strip,
            };
            cell.metal(net, strip);
        }
    }

    // gate contacts go between the rows, clear of both by Cnt.e and Gat.d
    let n_top = islands.iter().filter(|i| i.0 == MosKind::Nmos).map(|i| i.1.y1).max().unwrap_or(limits.nmos_bottom);
    let p_bottom = islands.iter().filter(|i| i.0 == MosKind::Pmos).map(|i| i.1.y0).min().unwrap_or(limits.pmos_top);
    let margin = (tech.rule("Cnt.e") + contact / 2).max(tech.rule("Gat.d") + pad);
    let (low, high) = (n_top + margin, p_bottom - margin);
    let step = tech.m1_pitch() / 12;
    let candidates: Vec<i64> = ((low + step - 1) / step..=high / step).map(|k| k * step).collect();
    if candidates.is_empty() {
        return Err(Error(format!("{}: no room for a gate contact between the rows", name)));
    }
    let nets = stick.column_nets();
    let mut gates: Vec<GateSite> = Vec::new();
    let middle = (low + high) / 2 / 5 * 5;
    // a pad beside a strap would leave a poly notch: it sits on the strap or Gat.b clear of it
    let on_strap = pad + gate_length / 2;
    let clear = on_strap + tech.rule("Gat.b");
    let beside_strap = |y: &i64| (y - middle).abs() <= on_strap || (y - middle).abs() >= clear;
    for (column, x) in stick.columns.iter().enumerate() {
        let (a, b) = spans[column].expect("every column has a gate");
        let (a, b) = (a.min(low - pad), b.max(high + pad));
        cell.add(Layer::GatPoly, Rect::new(x - gate_length / 2, a, x + gate_length / 2, b));
        let net = nets[column].expect("every column has a gate").to_string();
        let group = match gates.last_mut() {
            Some(left) if left.net == net => {
                cell.add(Layer::GatPoly, Rect::new(left.x, middle - gate_length / 2, *x, middle + gate_length / 2));
                left.candidates.retain(beside_strap);
                left.group
            }
            Some(left) => left.group + 1,
            None => 0,
        };
        let strapped = gates.last().is_some_and(|left| left.group == group);
        let heights = candidates.iter().copied().filter(|y| !strapped || beside_strap(y)).collect();
        gates.push(GateSite { column, group, net, x: *x, candidates: heights });
    }
    Ok(Placed { cell, gates })
}

/// Rectangles grouped into the pieces they make, each a set of shapes that join.
pub fn pieces(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let mut group: Vec<usize> = (0..rects.len()).collect();
    fn root(group: &mut [usize], i: usize) -> usize {
        let mut i = i;
        while group[i] != i {
            group[i] = group[group[i]];
            i = group[i];
        }
        i
    }
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if rects[i].joins(&rects[j]) {
                let (a, b) = (root(&mut group, i), root(&mut group, j));
                group[a] = b;
            }
        }
    }
    let mut found: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for (i, rect) in rects.iter().enumerate() {
        let r = root(&mut group, i);
        found.entry(r).or_default().push(*rect);
    }
    found.into_values().collect()
}

/// Every net's Metal1 in one piece.
pub fn connected(cell: &Cell) -> Result<(), Error> {
    let mut nets: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for shape in cell.on(Layer::Metal1) {
        if let Some(net) = shape.net.as_deref() {
            nets.entry(net).or_default().push(shape.rect);
        }
    }
    for (net, rects) in nets {
        if pieces(&rects).len() > 1 {
            return Err(Error(format!("{}: Metal1 of net {} is in more than one piece", cell.name, net)));
        }
    }
    Ok(())
}

/// M1.b between shapes of different nets, so a stick that cannot be drawn stops here
/// instead of in the deck.
pub fn spacing(tech: &Tech, cell: &Cell) -> Result<(), Error> {
    let metal: Vec<&Shape> = cell.on(Layer::Metal1).collect();
    for (i, a) in metal.iter().enumerate() {
        for b in &metal[i + 1..] {
            if a.net != b.net && a.rect.gap(&b.rect) < tech.rule("M1.b") {
                return Err(Error(format!(
                    "{}: Metal1 of {} and {} are closer than M1.b",
                    cell.name,
                    a.net.as_deref().unwrap_or("?"),
                    b.net.as_deref().unwrap_or("?")
                )));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests;
