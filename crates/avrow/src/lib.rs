use avrow_geom::{Cell, Diode, TapForm, LIBRARY_TAP_SITES};
use avrow_stick::Direction;
use avrow_tech::{um, Tech};
use avrow_views::Role;
use std::path::{Path, PathBuf};

/// Cell kinds that `avrow cell` draws.
pub const KINDS: &str = "tap, decap, antenna, tiehi, tielo or spare";

pub struct Drawn {
    pub cell: Cell,
    pub role: Role,
    pub command: String,
}

/// LEF class of a routed cell, by its name.
fn role(cell: &str) -> Role {
    match cell {
        "av_tiehi" => Role::TieHigh,
        "av_tielo" => Role::TieLow,
        _ => Role::Plain,
    }
}

/// Reads a stick layout, checks its cell's name where one is expected, and routes it.
fn routed(tech: &Tech, path: &Path, expected: Option<&str>) -> Result<Cell, String> {
    let stick = avrow_stick::read(path).map_err(|e| e.to_string())?;
    if let Some(name) = expected.filter(|name| *name != stick.cell) {
        return Err(format!("{} describes cell {}, not {}", path.display(), stick.cell, name));
    }
    avrow_route::route(tech, &stick).map_err(|e| e.to_string())
}

pub fn route_file(tech: &Tech, path: &Path) -> Result<Drawn, String> {
    let cell = routed(tech, path, None)?;
    Ok(Drawn { role: role(&cell.name), cell, command: format!("avrow route {} --grid m1m2", path.display()) })
}

pub fn draw(tech: &Tech, kind: &str, sites: Option<u32>, labelled: bool, cells: &Path) -> Result<Drawn, String> {
    draw_sized(tech, kind, sites, labelled, None, cells)
}

/// `draw` with the size of the antenna's diode, which no other kind takes.
pub fn draw_sized(
    tech: &Tech,
    kind: &str,
    sites: Option<u32>,
    labelled: bool,
    diode: Option<Diode>,
    cells: &Path,
) -> Result<Drawn, String> {
    if labelled && kind != "tap" {
        return Err(format!("--labelled is for the tap, not {}", kind));
    }
    if diode.is_some() && kind != "antenna" {
        return Err(format!("--w and --l are for the antenna, not {}", kind));
    }
    let fixed = |name: &str| -> Result<Drawn, String> {
        if sites.is_some() {
            return Err(format!("{} has a fixed width; --sites is for generated cells", name));
        }
        let cell = routed(tech, &cells.join(format!("{}.sym", name)), Some(name))?;
        Ok(Drawn { cell, role: role(name), command: format!("avrow cell {}", kind) })
    };
    match kind {
        "tap" => {
            let sites = sites.unwrap_or(LIBRARY_TAP_SITES);
            let (form, command) = if labelled {
                (TapForm::Labelled, "avrow cell tap --labelled")
            } else {
                (TapForm::Library, "avrow cell tap")
            };
            let cell = avrow_geom::draw_tap(tech, sites, form).map_err(|e| e.to_string())?;
            Ok(Drawn { cell, role: Role::WellTap, command: command.into() })
        }
        "decap" => {
            let sites = sites.ok_or("avrow cell decap needs --sites N")?;
            let cell = avrow_geom::draw_decap(tech, sites).map_err(|e| e.to_string())?;
            Ok(Drawn { cell, role: Role::Decap, command: format!("avrow cell decap --sites {}", sites) })
        }
        "antenna" => {
            // the diode sets the width, so --sites could only repeat or contradict it
            if sites.is_some() {
                return Err("the antenna's width follows its diode: give --w and --l, not --sites".into());
            }
            let cell = avrow_geom::draw_antenna(tech, diode).map_err(|e| e.to_string())?;
            let command = match diode {
                None => "avrow cell antenna".into(),
                Some(d) => format!("avrow cell antenna --w {} --l {}", um(d.w), um(d.l)),
            };
            Ok(Drawn { cell, role: Role::Antenna, command })
        }
        "tiehi" => fixed("av_tiehi"),
        "tielo" => fixed("av_tielo"),
        "spare" => fixed("av_spare_x2n2"),
        other => Err(format!("unknown cell kind '{}' ({})", other, KINDS)),
    }
}

/// A line for the cell, one for each access point and one for each signal pin with its
/// count. The cell holds each point once (`Cell::add_access`), so the count is of distinct
/// points.
pub fn access_report(cell: &Cell) -> String {
    let mut text = format!("cell {} width={:.3} height={:.3}\n", cell.name, um(cell.width), um(cell.height));
    for point in cell.access() {
        text.push_str(&format!(
            "point {} {} {:.3} {:.3} m1={} m2={}\n",
            cell.name,
            point.pin,
            um(point.x),
            um(point.y),
            point.metal1,
            point.metal2
        ));
    }
    for pin in cell.pins.iter().filter(|p| matches!(p.direction, Direction::Input | Direction::Output)) {
        let count = cell.access().iter().filter(|a| a.pin == pin.name).count();
        text.push_str(&format!("pin {} {} {}\n", cell.name, pin.name, count));
    }
    text
}

pub struct Output {
    pub folder: PathBuf,
    pub report: Option<PathBuf>,
}

impl Output {
    /// Every view is made in memory first and the set is written whole or not at all, so an
    /// error leaves the folder as it was.
    pub fn write(&self, drawn: &Drawn) -> Result<(), String> {
        let name = &drawn.cell.name;
        let gds = avrow_views::gds_bytes(&drawn.cell)?;
        let lef = avrow_views::lef(&drawn.cell, drawn.role)?;
        let lef = format!("# generated by `{}`; do not edit\n{}", drawn.command, lef);
        let mut files = vec![
            (self.folder.join(format!("{}.gds", name)), gds),
            (self.folder.join(format!("{}.lef", name)), lef.into_bytes()),
        ];
        if let Some(schematic) = avrow_views::cdl(&drawn.cell, &drawn.command) {
            files.push((self.folder.join(format!("{}.cdl", name)), schematic.into_bytes()));
        }
        // write_set refuses a report that is one of the views
        if let Some(path) = &self.report {
            files.push((path.clone(), access_report(&drawn.cell).into_bytes()));
        }
        avrow_views::write_set(&files, Some(&self.folder))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use avrow_geom::AccessPoint;

    fn point(pin: &str, x: i64, y: i64, metal1: i64) -> AccessPoint {
        AccessPoint { pin: pin.into(), x, y, metal1, metal2: 2 }
    }

    #[test]
    fn a_repeated_point_counts_once() {
        let mut cell = Cell::new("av_probe", 1440, 3780);
        cell.pins =
            ["A", "B"].iter().map(|n| avrow_geom::Pin { name: n.to_string(), direction: Direction::Output }).collect();
        for p in [point("A", 960, 2520, 6), point("A", 960, 2520, 6), point("A", 960, 2940, 7), point("B", 960, 840, 2)]
        {
            cell.add_access(p);
        }
        let report = access_report(&cell);
        assert!(report.contains("pin av_probe A 2\n"), "{}", report);
        assert!(report.contains("pin av_probe B 1\n"), "{}", report);
        assert_eq!(report.matches("point av_probe A 0.960 2.520").count(), 1, "{}", report);
    }

    /// Device lines of a CDL, comments and blank lines left out.
    fn devices(text: &str) -> Vec<String> {
        text.lines()
            .filter(|l| l.starts_with(['M', 'D']))
            .map(|l| l.split_whitespace().collect::<Vec<_>>().join(" "))
            .collect()
    }

    /// The generated schematics of the library's decaps and antenna diode hold the devices of
    /// the hand-written CDL that signoff's lvs judges the layouts against.
    #[test]
    fn generated_schematics_follow_the_library_cdl() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let tech = Tech::load(&root.join("tech/sg13g2.toml")).unwrap();
        for (kind, sites) in [("decap", Some(6)), ("decap", Some(12)), ("decap", Some(24)), ("antenna", None)] {
            let drawn = draw(&tech, kind, sites, false, &root.join("cells")).unwrap();
            let name = &drawn.cell.name;
            let generated = avrow_views::cdl(&drawn.cell, &drawn.command).unwrap();
            let hand = std::fs::read_to_string(root.join("cells").join(name).join(format!("{}.cdl", name))).unwrap();
            assert_eq!(devices(&generated), devices(&hand), "{}", name);
            assert!(generated.contains(&format!(".SUBCKT {} ", name)), "{}", generated);
        }
        for kind in ["tap", "tiehi", "spare"] {
            let drawn = draw(&tech, kind, None, false, &root.join("cells")).unwrap();
            assert!(avrow_views::cdl(&drawn.cell, &drawn.command).is_none(), "{}", kind);
        }
    }

    /// The spare's gate areas against W times L summed from its CDL: 0.64 and 1.00 um wide
    /// gates 0.13 um long, two of each on A and B, one of each on C and D.
    #[test]
    fn spare_gate_areas_follow_the_schematic() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let tech = Tech::load(&root.join("tech/sg13g2.toml")).unwrap();
        let drawn = draw(&tech, "spare", None, false, &root.join("cells")).unwrap();
        let areas = avrow_geom::antenna(&drawn.cell).unwrap();
        let pair = 130 * (640 + 1000);
        for (pin, gate) in [("A", 2 * pair), ("B", 2 * pair), ("C", pair), ("D", pair)] {
            assert_eq!(areas[pin].gate, gate, "{}", pin);
        }
    }
}
