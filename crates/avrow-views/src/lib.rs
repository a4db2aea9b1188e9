use avrow_geom::{Antenna, Cell, Device, Layer, Rect};
use avrow_stick::Direction;
use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};
use lef21::{
    LefAntennaModel, LefCoreClassType, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro,
    LefMacroClass, LefPin, LefPinAntennaAttr, LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape,
    LefSymmetry,
};

pub mod files;
pub use files::{resolved, write_set};

/// Macro class for the LEF, by cell function.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Role {
    Plain,
    Antenna,
    Decap,
    TieHigh,
    TieLow,
    WellTap,
}

/// Dates written into every GDS, 1970-01-01 (GDSII counts years from 1900): gds21 stamps the
/// current time, which would make two runs of the same cell differ byte for byte.
fn fixed_dates() -> GdsDateTimes {
    let epoch = GdsDateTime { year: 70, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: epoch.clone(), accessed: epoch }
}

pub fn gds(cell: &Cell) -> GdsLibrary {
    let mut library = GdsLibrary::new("avrow");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = fixed_dates();
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();
    let mut shapes: Vec<_> = cell.shapes.iter().map(|s| (s.layer, s.rect)).collect();
    shapes.sort();
    shapes.dedup();
    for (layer, rect) in shapes {
        let (number, datatype) = layer.gds();
        let points =
            [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: number,
            datatype,
            xy: points.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
            ..Default::default()
        }));
    }
    for label in &cell.labels {
        let (number, texttype) = label.layer.gds();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: number,
            texttype,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    library.structs.push(structure);
    library
}

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(r.x0), decimal(r.y0)),
        LefPoint::new(decimal(r.x1), decimal(r.y1)),
    ))
}

fn metal1(rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: "Metal1".into(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

/// Merges rectangles that one contains, so the LEF lists each piece of metal once.
fn distinct(mut rects: Vec<Rect>) -> Vec<Rect> {
    rects.sort();
    rects.dedup();
    let kept: Vec<Rect> = rects
        .iter()
        .enumerate()
        .filter(|(i, r)| !rects.iter().enumerate().any(|(j, o)| j != *i && o.contains(r) && (o != *r)))
        .map(|(_, r)| *r)
        .collect();
    kept
}

/// An area in um2 from nm2, exact.
fn square_um(nm2: i64) -> LefDecimal {
    LefDecimal::new(nm2, 6).normalize()
}

fn antenna_attribute(key: &str, nm2: i64) -> LefPinAntennaAttr {
    LefPinAntennaAttr { key: key.into(), val: square_um(nm2), layer: Some("Metal1".into()) }
}

/// Antenna data of a signal pin, as the kit's cells give it: the gate area an input drives
/// (oxide model 1) and the diffusion an output contacts. An input on no gate or an output on
/// no diffusion is an error, because the router would judge its net as bare metal. The input
/// of an antenna cell is on diffusion alone, as in sg13g2_antennanp.
fn antenna_data(
    cell: &Cell,
    role: Role,
    pin: &avrow_geom::Pin,
    areas: &std::collections::BTreeMap<String, Antenna>,
) -> Result<(Option<LefAntennaModel>, Vec<LefPinAntennaAttr>), String> {
    let found = areas.get(&pin.name).copied().unwrap_or_default();
    match pin.direction {
        Direction::Input if role == Role::Antenna && found.diffusion == 0 => {
            Err(format!("{}: antenna input {} is on no diffusion", cell.name, pin.name))
        }
        Direction::Input if role != Role::Antenna && found.gate == 0 => {
            Err(format!("{}: input {} drives no gate", cell.name, pin.name))
        }
        Direction::Output if found.diffusion == 0 => {
            Err(format!("{}: output {} contacts no diffusion", cell.name, pin.name))
        }
        Direction::Input | Direction::Output => {
            let mut attributes = Vec::new();
            if found.gate > 0 {
                attributes.push(antenna_attribute("ANTENNAGATEAREA", found.gate));
            }
            if found.diffusion > 0 {
                attributes.push(antenna_attribute("ANTENNADIFFAREA", found.diffusion));
            }
            let model = (found.gate > 0).then_some(LefAntennaModel::Oxide1);
            Ok((model, attributes))
        }
        Direction::Power | Direction::Ground => Ok((None, vec![])),
    }
}

pub fn lef_macro(cell: &Cell, role: Role) -> Result<LefMacro, String> {
    let areas = avrow_geom::antenna(cell).map_err(|e| e.to_string())?;
    let mut lef = LefMacro::new(cell.name.clone());
    let tp = match role {
        Role::Plain => None,
        Role::Antenna => Some(LefCoreClassType::AntennaCell),
        Role::Decap => Some(LefCoreClassType::Spacer),
        Role::TieHigh => Some(LefCoreClassType::TieHigh),
        Role::TieLow => Some(LefCoreClassType::TieLow),
        Role::WellTap => Some(LefCoreClassType::WellTap),
    };
    lef.class = Some(LefMacroClass::Core { tp });
    lef.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    lef.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(decimal(0), decimal(0))),
        orient: None,
    });
    lef.size = Some((decimal(cell.width), decimal(cell.height)));
    lef.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    lef.site = Some("CoreSite".into());
    for pin in &cell.pins {
        let rects: Vec<Rect> =
            cell.on(Layer::Metal1).filter(|s| s.net.as_deref() == Some(pin.name.as_str())).map(|s| s.rect).collect();
        let (direction, use_, shape) = match pin.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal, None),
            Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal, None),
            Direction::Power => (LefPinDirection::Inout, LefPinUse::Power, Some(LefPinShape::Abutment)),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground, Some(LefPinShape::Abutment)),
        };
        let (antenna_model, antenna_attrs) = antenna_data(cell, role, pin, &areas)?;
        lef.pins.push(LefPin {
            name: pin.name.clone(),
            direction: Some(direction),
            use_: Some(use_),
            shape,
            antenna_model,
            antenna_attrs,
            ports: vec![LefPort { class: None, layers: vec![metal1(&distinct(rects))] }],
            ..Default::default()
        });
    }
    let obstructions: Vec<Rect> =
        cell.on(Layer::Metal1).filter(|s| !s.net.as_deref().is_some_and(|n| cell.is_port(n))).map(|s| s.rect).collect();
    if !obstructions.is_empty() {
        lef.obs.push(metal1(&distinct(obstructions)));
    }
    Ok(lef)
}

pub fn lef(cell: &Cell, role: Role) -> Result<String, String> {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros.push(lef_macro(cell, role)?);
    let text = library.to_string().map_err(|e| format!("{:?}", e))?;

    // lef21 3.0.0-pre.2 ends the MACRO line with a semicolon, which its own reader and
    // OpenROAD's refuse, so the line is written plainly
    let heading = format!("MACRO {} ;", cell.name);
    let lines: Vec<String> = text
        .lines()
        .map(
            |line| {
                if line.trim_end() == heading {
                    format!("MACRO {}", cell.name)
                } else {
                    line.trim_end().to_string()
                }
            },
        )
        .collect();
    Ok(lines.join("\n") + "\n")
}

/// A size in um as the kit's CDL writes it, with at least two decimals (0.60u, 2.065u).
fn cdl_size(nm: i64) -> String {
    let text = format!("{}.{:03}", nm / 1000, nm % 1000);
    text.strip_suffix('0').map(str::to_string).unwrap_or(text) + "u"
}

/// The CDL of a cell whose generator gives its devices, in the form of the kit's
/// sg13g2_stdcell.cdl; None for a cell whose schematic is written by hand.
pub fn cdl(cell: &Cell, command: &str) -> Option<String> {
    let devices = cell.devices.as_ref()?;
    let ports: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    let info: Vec<String> = cell
        .pins
        .iter()
        .map(|p| {
            let kind = match p.direction {
                Direction::Input => "I",
                Direction::Output => "O",
                _ => "B",
            };
            format!("{}:{}", p.name, kind)
        })
        .collect();
    let mut lines = vec![
        format!("* {}, generated by `{}`; do not edit", cell.name, command),
        format!(".SUBCKT {} {}", cell.name, ports.join(" ")),
        format!("*.PININFO {}", info.join(" ")),
    ];
    for device in devices {
        lines.push(match device {
            Device::Mos { name, model, drain, gate, source, bulk, w, l, m } => format!(
                "{} {} {} {} {} {} m={} w={} l={} ng=1",
                name,
                drain,
                gate,
                source,
                bulk,
                model,
                m,
                cdl_size(*w),
                cdl_size(*l)
            ),
            Device::Diode { name, model, anode, cathode, w, l } => {
                format!("{} {} {} {} w={} l={}", name, anode, cathode, model, cdl_size(*w), cdl_size(*l))
            }
        });
    }
    lines.push(".ENDS".into());
    Some(lines.join("\n") + "\n")
}

pub fn gds_bytes(cell: &Cell) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    gds(cell).write(&mut bytes).map_err(|e| format!("{:?}", e))?;
    Ok(bytes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use avrow_geom::{Cell, Pin};

    fn cell() -> Cell {
        let mut cell = Cell::new("av_probe", 960, 3780);
        cell.pins = vec![
            Pin { name: "A".into(), direction: Direction::Input },
            Pin { name: "VSS".into(), direction: Direction::Ground },
        ];
        cell.metal("VSS", Rect::new(0, -220, 960, 220));
        cell.metal("A", Rect::new(335, 735, 625, 1365));
        cell.metal("A", Rect::new(400, 800, 500, 900));
        cell.metal("n1", Rect::new(100, 2000, 300, 2500));

        // A drives a gate 0.13 by 0.64 um through a contact on its poly
        cell.add(Layer::Activ, Rect::new(100, 1600, 860, 2240));
        cell.add(Layer::GatPoly, Rect::new(415, 1000, 545, 2400));
        cell.add(Layer::GatPoly, Rect::new(375, 1020, 585, 1230));
        cell.add(Layer::Cont, Rect::centred(480, 1125, 80, 80));
        cell
    }

    #[test]
    fn lef_gives_an_input_its_gate_area() {
        let text = lef(&cell(), Role::Plain).unwrap();
        assert!(text.contains("ANTENNAMODEL OXIDE1 ;\n        ANTENNAGATEAREA 0.0832 LAYER Metal1 ;"), "{}", text);
    }

    #[test]
    fn lef_refuses_an_input_without_a_gate() {
        let mut bare = cell();
        bare.shapes.retain(|s| s.layer != Layer::Cont);
        assert_eq!(lef(&bare, Role::Plain).unwrap_err(), "av_probe: input A drives no gate");
    }

    /// A on a diffusion 0.75 by 1.08 um through one contact, and on no gate.
    fn antenna_probe() -> Cell {
        let mut cell = cell();
        cell.shapes.retain(|s| s.layer != Layer::GatPoly && s.layer != Layer::Cont && s.layer != Layer::Activ);
        cell.add(Layer::Activ, Rect::new(105, 360, 855, 1440));
        cell.add(Layer::Cont, Rect::centred(480, 840, 80, 80));
        cell
    }

    #[test]
    fn antenna_cell_gives_its_input_the_diffusion_alone() {
        let text = lef(&antenna_probe(), Role::Antenna).unwrap();
        assert!(text.contains("CLASS CORE ANTENNACELL ;"), "{}", text);
        assert!(
            text.contains("DIRECTION INPUT ;\n        USE SIGNAL ;\n        ANTENNADIFFAREA 0.81 LAYER Metal1 ;"),
            "{}",
            text
        );
        assert!(!text.contains("ANTENNAMODEL") && !text.contains("ANTENNAGATEAREA"), "{}", text);

        // the diffusion alone does not make a plain cell's input
        assert_eq!(lef(&antenna_probe(), Role::Plain).unwrap_err(), "av_probe: input A drives no gate");
    }

    #[test]
    fn antenna_cell_refuses_an_input_on_no_diffusion() {
        let mut bare = antenna_probe();
        bare.shapes.retain(|s| s.layer != Layer::Cont);
        assert_eq!(lef(&bare, Role::Antenna).unwrap_err(), "av_probe: antenna input A is on no diffusion");
    }

    #[test]
    fn lef_reads_back() {
        let text = lef(&cell(), Role::Plain).unwrap();

        // lef21's reader leaves the semicolon of ANTENNAMODEL unread and stops at it, so that
        // one line is taken out before reading back
        let text: String = text.lines().filter(|l| !l.contains("ANTENNAMODEL")).map(|l| l.to_string() + "\n").collect();
        let path = std::env::temp_dir().join(format!("avrow-views-{}.lef", std::process::id()));
        std::fs::write(&path, &text).unwrap();
        let library = lef21::LefLibrary::open(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        let lef = &library.macros[0];
        assert_eq!(lef.name, "av_probe");
        assert_eq!(lef.pins.len(), 2);
        let gate = &lef.pins[0].antenna_attrs[0];
        assert_eq!(
            (gate.key.as_str(), gate.val.to_string(), gate.layer.as_deref()),
            ("ANTENNAGATEAREA", "0.0832".into(), Some("Metal1"))
        );
        assert_eq!(lef.pins[0].ports[0].layers[0].geometries.len(), 1, "a contained rectangle is listed once");
        assert_eq!(lef.obs.len(), 1);
    }

    #[test]
    fn gds_is_the_same_from_run_to_run() {
        let first = gds_bytes(&cell()).unwrap();
        std::thread::sleep(std::time::Duration::from_millis(1100));
        assert_eq!(first, gds_bytes(&cell()).unwrap());
    }

    #[test]
    fn gds_reads_back() {
        let bytes = gds_bytes(&cell()).unwrap();
        let library = GdsLibrary::from_bytes(&bytes).unwrap();
        assert_eq!(library.structs[0].name, "av_probe");
        assert_eq!(library.structs[0].elems.len(), 8);
    }
}
