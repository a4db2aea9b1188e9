use avrow_stick::{Direction, MosKind, Stick};
use avrow_tech::{nm, Tech};
use std::collections::BTreeMap;

mod decap;
mod tap;
pub use decap::{draw_decap, DECAP_SITES};
pub use tap::{draw_tap, TAP_SITES};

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

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub pins: Vec<Pin>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// Distinct points only: added through `add_access`, read through `access`.
    access: Vec<AccessPoint>,
}

impl Cell {
    pub fn new(name: &str, width: i64, height: i64) -> Cell {
        Cell { name: name.into(), width, height, pins: vec![], shapes: vec![], labels: vec![], access: vec![] }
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
    fn mark_pins(&mut self) {
        let mut marks = Vec::new();
        for pin in &self.pins {
            let metal: Vec<Rect> = self
                .on(Layer::Metal1)
                .filter(|s| s.net.as_deref() == Some(pin.name.as_str()))
                .map(|s| s.rect)
                .collect();
            let Some(first) = metal.first() else { continue };
            let anchor = match pin.direction {
                Direction::Power | Direction::Ground => {
                    *metal.iter().max_by_key(|r| r.width()).unwrap_or(first)
                }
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

/// Half a rule value, rounded up to the 5 nm grid.
pub(crate) fn half_up(value: i64) -> i64 {
    (value + 9) / 10 * 5
}

/// Contact centres along a diffusion of this extent, spaced Cnt.b and centred.
pub(crate) fn contact_row(tech: &Tech, low: i64, high: i64) -> Vec<i64> {
    let size = tech.rule("Cnt.a");
    let pitch = size + tech.rule("Cnt.b");
    let inner = high - low - 2 * tech.rule("Cnt.c");
    if inner < size {
        return vec![];
    }
    let count = (inner - size) / pitch + 1;
    let span = size + (count - 1) * pitch;
    let start = low + tech.rule("Cnt.c") + (inner - span) / 2 + size / 2;
    (0..count).map(|i| start + i * pitch).collect()
}

/// Draws a fixed cell from its stick layout. Metal1 is placed from the model: each diffusion
/// contact column gets a strip, rail nets run their strip into the rail, a gate contact joins
/// its net's strip through an L, and each pin covers the Via1 landing of every access point.
pub fn draw_stick(tech: &Tech, stick: &Stick) -> Result<Cell, Error> {
    let site = tech.site_width();
    let mut cell = Cell::new(&stick.cell, stick.sites as i64 * site, tech.row_height());
    cell.pins = stick.ports.iter().map(|p| Pin { name: p.name.clone(), direction: p.direction }).collect();
    frame(tech, &mut cell);
    if stick.devices.iter().any(|d| d.kind == MosKind::Pmos) {
        psd_area(tech, &mut cell);
    }
    let limits = bounds(tech);
    let gate_length = tech.rule("Gat.a");
    let contact = tech.rule("Cnt.a");
    let to_gate = tech.rule("Cnt.f");
    let enclosure = tech.rule("Cnt.c");
    // strips overlap their contacts by 0.02 um a side, past M1.c, so they are 0.20 um wide
    let strip_side = tech.rule("M1.c") + 20;
    let endcap = tech.rule("M1.c1");
    let rail = nm(tech.rails.width) / 2;

    // strips over diffusion contacts, by net
    let mut poly_columns: BTreeMap<(u32, String), Rect> = BTreeMap::new();
    let mut anchors: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for device in &stick.devices {
        let x = device.column as i64 * site + site / 2;
        let (low, high) = match device.kind {
            MosKind::Nmos => (limits.nmos_bottom, limits.nmos_bottom + device.width_nm),
            MosKind::Pmos => (limits.pmos_top - device.width_nm, limits.pmos_top),
        };
        let offset = gate_length / 2 + to_gate + contact / 2;
        let diffusion = Rect::new(x - offset - contact / 2 - enclosure, low, x + offset + contact / 2 + enclosure, high);
        if diffusion.x0 < tech.rule("Act.b") / 2 || diffusion.x1 > cell.width - tech.rule("Act.b") / 2 {
            return Err(Error(format!("{}: {} does not fit inside the cell", stick.cell, device.name)));
        }
        let room = match device.kind {
            MosKind::Nmos => limits.nmos_top - limits.nmos_bottom,
            MosKind::Pmos => limits.pmos_top - limits.pmos_bottom,
        };
        if device.width_nm > room {
            return Err(Error(format!("{}: {} is wider than the {} nm its row allows", stick.cell, device.name, room)));
        }
        cell.add(Layer::Activ, diffusion);
        let extension = tech.rule("Gat.c");
        let poly = Rect::new(x - gate_length / 2, low - extension, x + gate_length / 2, high + extension);
        let column = poly_columns.entry((device.column, device.gate.clone())).or_insert(poly);
        *column = column.union(&poly);
        let rows = contact_row(tech, low, high);
        if rows.is_empty() {
            return Err(Error(format!("{}: {} is too narrow for a contact", stick.cell, device.name)));
        }
        for (net, cx) in [(&device.left, x - offset), (&device.right, x + offset)] {
            for cy in &rows {
                cell.add(Layer::Cont, Rect::centred(cx, *cy, contact / 2, contact / 2));
            }
            let strip = Rect::new(
                cx - contact / 2 - strip_side,
                rows[0] - contact / 2 - endcap,
                cx + contact / 2 + strip_side,
                rows[rows.len() - 1] + contact / 2 + endcap,
            );
            let strip = match net.as_str() {
                "VDD" => strip.union(&Rect::new(strip.x0, strip.y1, strip.x1, cell.height - rail)),
                "VSS" => strip.union(&Rect::new(strip.x0, rail, strip.x1, strip.y0)),
                _ => strip,
            };
            anchors.entry(net.clone()).or_default().push(strip);
        }
    }

    // gate contacts with a poly pad and an L of Metal1 to the net's first strip
    let pad = contact / 2 + tech.rule("Cnt.d");
    for gate in &stick.gates {
        let x = gate.column as i64 * site + site / 2;
        let y = gate.track as i64 * tech.m1_pitch();
        let pad_rect = Rect::centred(x, y, pad, pad);
        cell.add(Layer::GatPoly, pad_rect);
        if let Some(column) = poly_columns.get_mut(&(gate.column, gate.net.clone())) {
            let stem = Rect::new(column.x0, pad_rect.y0, column.x1, pad_rect.y1);
            *column = column.union(&stem);
        }
        cell.add(Layer::Cont, Rect::centred(x, y, contact / 2, contact / 2));
        let landing = Rect::centred(x, y, contact / 2 + endcap, contact / 2);
        let strips = anchors.entry(gate.net.clone()).or_default();
        if let Some(strip) = strips.first().copied() {
            strips.push(Rect::new(strip.x0, strip.y0.min(landing.y0), strip.x1, strip.y1.max(landing.y1)));
            strips.push(Rect::new(landing.x0.min(strip.x0), landing.y0, landing.x1.max(strip.x1), landing.y1));
        }
        strips.push(landing);
    }

    let columns: Vec<(&(u32, String), &Rect)> = poly_columns.iter().collect();
    for (i, (key, rect)) in columns.iter().enumerate() {
        for (other, next) in &columns[i + 1..] {
            if rect.gap(next) < tech.rule("Gat.b") {
                return Err(Error(format!("{}: gates {} and {} on column {} are closer than Gat.b", stick.cell, key.1, other.1, key.0)));
            }
        }
        cell.add(Layer::GatPoly, **rect);
    }

    // access points, and the pin shape over their landings
    let (half_x, half_y) = tech.via1_landing();
    let usable = tech.access_tracks();
    for pin in &stick.pins {
        let x = pin.metal2 as i64 * tech.m2_pitch();
        if pin.metal2 == 0 || x >= cell.width {
            return Err(Error(format!("{}: pin {} is on Metal2 track {}, an edge track or outside the cell", stick.cell, pin.net, pin.metal2)));
        }
        let mut shape: Option<Rect> = None;
        for track in &pin.metal1 {
            if !usable.contains(&(*track as i64)) {
                return Err(Error(format!("{}: pin {} uses Metal1 track {}, outside tracks {} to {}", stick.cell, pin.net, track, usable.start(), usable.end())));
            }
            let y = *track as i64 * tech.m1_pitch();
            let landing = Rect::centred(x, y, half_x, half_y);
            shape = Some(shape.map_or(landing, |s| s.union(&landing)));
            cell.add_access(AccessPoint { pin: pin.net.clone(), x, y, metal1: *track as i64, metal2: pin.metal2 as i64 });
        }
        let count = cell.access.iter().filter(|a| a.pin == pin.net).count();
        if count < 2 {
            return Err(Error(format!("{}: pin {} has {} access point, at least 2 are needed", stick.cell, pin.net, count)));
        }
        let strips = anchors.entry(pin.net.clone()).or_default();
        let mut shape = shape.unwrap();
        for strip in strips.iter() {
            if strip.x0 < shape.x1 && strip.x1 > shape.x0 {
                shape = shape.union(strip);
            }
        }
        strips.push(shape);
    }

    for (net, rects) in anchors {
        for rect in rects {
            cell.metal(&net, rect);
        }
    }
    spacing(tech, &cell)?;
    connected(&cell)?;
    cell.mark_pins();
    Ok(cell)
}

/// Every net's Metal1 in one piece. Metal1 is placed straight from the model, which joins
/// a gate contact to its net's first strip only, so a net with strips apart stops here.
fn connected(cell: &Cell) -> Result<(), Error> {
    let mut nets: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for shape in cell.on(Layer::Metal1) {
        if let Some(net) = shape.net.as_deref() {
            nets.entry(net).or_default().push(shape.rect);
        }
    }
    for (net, rects) in nets {
        let mut reached = vec![false; rects.len()];
        let mut stack = vec![0];
        reached[0] = true;
        while let Some(i) = stack.pop() {
            for j in 0..rects.len() {
                if !reached[j] && rects[i].gap(&rects[j]) == 0 {
                    reached[j] = true;
                    stack.push(j);
                }
            }
        }
        if reached.iter().any(|r| !r) {
            return Err(Error(format!("{}: Metal1 of net {} is in more than one piece", cell.name, net)));
        }
    }
    Ok(())
}

/// M1.b between shapes of different nets, so a stick that cannot be drawn stops here
/// instead of in the deck.
fn spacing(tech: &Tech, cell: &Cell) -> Result<(), Error> {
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
