use std::collections::BTreeMap;
use std::path::Path;

/// Widest cell any generator or `.sym` file may ask for.
pub const MAX_SITES: u32 = 64;

pub use avrow_tech::Error;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Power,
    Ground,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum MosKind {
    Nmos,
    Pmos,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    /// Line of the `.sym` file that gives it, from 1; 0 for one made in code.
    pub line: usize,
}

/// A transistor on one poly column, source or drain on each side of the gate.
#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub column: u32,
    pub width_nm: i64,
    pub left: String,
    pub gate: String,
    pub right: String,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct GateContact {
    pub net: String,
    pub column: u32,
    pub track: u32,
    pub line: usize,
}

/// Access points of a signal pin: one Metal2 track and the Metal1 tracks it crosses.
#[derive(Debug, Clone, PartialEq)]
pub struct PinAccess {
    pub net: String,
    pub metal2: u32,
    pub metal1: Vec<u32>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stick {
    pub cell: String,
    pub sites: u32,
    pub ports: Vec<Port>,
    pub devices: Vec<Mos>,
    pub gates: Vec<GateContact>,
    pub pins: Vec<PinAccess>,
}

impl Stick {
    pub fn port(&self, net: &str) -> Option<&Port> {
        self.ports.iter().find(|p| p.name == net)
    }
}

pub fn check_sites(sites: u32) -> Result<u32, Error> {
    if sites == 0 || sites > MAX_SITES {
        return Err(Error(format!("site count {} is out of range (1 to {})", sites, MAX_SITES)));
    }
    Ok(sites)
}

pub fn read(path: &Path) -> Result<Stick, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("cannot read {}: {}", path.display(), e)))?;
    parse_lines(&text).map_err(|e| e.error(&format!("{}:", path.display())))
}

/// A parse error, at a line of the file or, for what the whole file lacks, at none.
struct Fault {
    line: Option<usize>,
    message: String,
}

impl Fault {
    /// `PREFIXline: message`, or `PREFIX message` without a line (no prefix: `message`).
    fn error(self, prefix: &str) -> Error {
        match self.line {
            Some(line) => Error(format!("{}{}: {}", prefix, line, self.message)),
            None if prefix.is_empty() => Error(self.message),
            None => Error(format!("{} {}", prefix, self.message)),
        }
    }
}

fn at(line: usize, message: String) -> Fault {
    Fault { line: (line > 0).then_some(line), message }
}

fn fields(words: &[&str], line: usize) -> Result<BTreeMap<String, String>, Fault> {
    let mut map = BTreeMap::new();
    for word in words {
        let (key, value) = word
            .split_once('=')
            .ok_or_else(|| at(line, format!("expected key=value, found '{}'", word)))?;
        if map.insert(key.to_string(), value.to_string()).is_some() {
            return Err(at(line, format!("'{}' is given twice", key)));
        }
    }
    Ok(map)
}

fn take(map: &mut BTreeMap<String, String>, key: &str, line: usize) -> Result<String, Fault> {
    map.remove(key).ok_or_else(|| at(line, format!("'{}' is missing", key)))
}

fn whole(text: &str, what: &str, line: usize) -> Result<u32, Fault> {
    text.parse::<u32>().map_err(|_| at(line, format!("{} '{}' is not a whole number", what, text)))
}

fn done(map: BTreeMap<String, String>, line: usize) -> Result<(), Fault> {
    match map.keys().next() {
        Some(key) => Err(at(line, format!("unknown key '{}'", key))),
        None => Ok(()),
    }
}

/// Reads the stick format: one statement a line, `#` starts a comment.
///
/// ```text
/// cell av_tiehi
/// sites 3
/// port L_HI output
/// mos MP pmos column=1 w=0.90 left=VDD gate=X right=L_HI
/// gatecontact X column=1 track=3
/// pin L_HI metal2=2 metal1=6,7
/// ```
pub fn parse(text: &str) -> Result<Stick, Error> {
    parse_lines(text).map_err(|e| e.error(""))
}

fn parse_lines(text: &str) -> Result<Stick, Fault> {
    let mut cell = None;
    let mut sites = None;
    let mut stick = Stick { cell: String::new(), sites: 0, ports: vec![], devices: vec![], gates: vec![], pins: vec![] };
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let words: Vec<&str> = raw.split('#').next().unwrap_or("").split_whitespace().collect();
        let Some((&keyword, rest)) = words.split_first() else { continue };
        match keyword {
            "cell" if rest.len() == 1 => cell = Some(rest[0].to_string()),
            "sites" if rest.len() == 1 => {
                sites = Some(check_sites(whole(rest[0], "site count", line)?).map_err(|e| at(line, format!("{}", e)))?)
            }
            "port" if rest.len() == 2 => {
                let direction = match rest[1] {
                    "input" => Direction::Input,
                    "output" => Direction::Output,
                    "power" => Direction::Power,
                    "ground" => Direction::Ground,
                    other => return Err(at(line, format!("unknown direction '{}'", other))),
                };
                if stick.port(rest[0]).is_some() {
                    return Err(at(line, format!("port {} is given twice", rest[0])));
                }
                stick.ports.push(Port { name: rest[0].to_string(), direction, line });
            }
            "mos" if rest.len() >= 2 => {
                let kind = match rest[1] {
                    "nmos" => MosKind::Nmos,
                    "pmos" => MosKind::Pmos,
                    other => return Err(at(line, format!("unknown device kind '{}'", other))),
                };
                let mut map = fields(&rest[2..], line)?;
                let width = take(&mut map, "w", line)?;
                let width_um: f64 = width
                    .parse()
                    .map_err(|_| at(line, format!("width '{}' is not a number", width)))?;
                let width_nm = (width_um * 1000.0).round() as i64;
                if width_nm <= 0 || width_nm % 5 != 0 {
                    return Err(at(line, format!("width {} um is not a positive multiple of 0.005 um", width)));
                }
                let column = whole(&take(&mut map, "column", line)?, "column", line)?;
                let device = Mos {
                    name: rest[0].to_string(),
                    kind,
                    column,
                    width_nm,
                    left: take(&mut map, "left", line)?,
                    gate: take(&mut map, "gate", line)?,
                    right: take(&mut map, "right", line)?,
                    line,
                };
                done(map, line)?;
                stick.devices.push(device);
            }
            "gatecontact" if rest.len() >= 1 => {
                let mut map = fields(&rest[1..], line)?;
                let column = whole(&take(&mut map, "column", line)?, "column", line)?;
                let track = whole(&take(&mut map, "track", line)?, "track", line)?;
                done(map, line)?;
                stick.gates.push(GateContact { net: rest[0].to_string(), column, track, line });
            }
            "pin" if rest.len() >= 1 => {
                let mut map = fields(&rest[1..], line)?;
                let metal2 = whole(&take(&mut map, "metal2", line)?, "Metal2 track", line)?;
                let metal1 = take(&mut map, "metal1", line)?
                    .split(',')
                    .map(|t| whole(t, "Metal1 track", line))
                    .collect::<Result<Vec<_>, _>>()?;
                for (i, track) in metal1.iter().enumerate() {
                    if metal1[..i].contains(track) {
                        return Err(at(line, format!("Metal1 track {} is given twice for pin {}", track, rest[0])));
                    }
                }
                done(map, line)?;
                stick.pins.push(PinAccess { net: rest[0].to_string(), metal2, metal1, line });
            }
            _ => return Err(at(line, format!("cannot read '{}'", raw.trim()))),
        }
    }
    stick.cell = cell.ok_or_else(|| at(0, "no `cell` statement".into()))?;
    stick.sites = sites.ok_or_else(|| at(0, "no `sites` statement".into()))?;
    check(&stick)?;
    Ok(stick)
}

fn check(stick: &Stick) -> Result<(), Fault> {
    let fail = |line: usize, message: String| Err(at(line, message));
    for device in &stick.devices {
        if device.column >= stick.sites {
            return fail(device.line, format!("{} sits on column {}, past the cell's {} sites", device.name, device.column, stick.sites));
        }
    }
    for gate in &stick.gates {
        if !stick.devices.iter().any(|d| d.column == gate.column && d.gate == gate.net) {
            return fail(gate.line, format!("gate contact {} has no gate of that net on column {}", gate.net, gate.column));
        }
    }
    for port in &stick.ports {
        if matches!(port.direction, Direction::Input | Direction::Output)
            && !stick.pins.iter().any(|p| p.net == port.name)
        {
            return fail(port.line, format!("signal port {} has no pin access", port.name));
        }
    }
    for pin in &stick.pins {
        if stick.port(&pin.net).is_none() {
            return fail(pin.line, format!("pin {} is not a port", pin.net));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const TIE: &str = "cell t\nsites 3\nport L_HI output\nport VDD power\nport VSS ground\n\
        mos MP pmos column=1 w=0.90 left=VDD gate=X right=L_HI\n\
        mos MN nmos column=1 w=0.30 left=VSS gate=X right=X\n\
        gatecontact X column=1 track=3\npin L_HI metal2=2 metal1=6,7\n";

    #[test]
    fn reads_a_tie() {
        let stick = parse(TIE).unwrap();
        assert_eq!(stick.sites, 3);
        assert_eq!(stick.devices[0].width_nm, 900);
        assert_eq!(stick.pins[0].metal1, vec![6, 7]);
    }

    #[test]
    fn site_count_limits() {
        assert!(parse(&TIE.replace("sites 3", "sites 0")).unwrap_err().0.contains("out of range"));
        assert!(parse(&TIE.replace("sites 3", &format!("sites {}", MAX_SITES))).is_ok());
        assert!(parse(&TIE.replace("sites 3", &format!("sites {}", MAX_SITES + 1))).is_err());
    }

    #[test]
    fn garbled_lines_name_their_line() {
        let err = parse(&TIE.replace("w=0.30", "w=0.3x")).unwrap_err();
        assert!(err.0.starts_with("7:"), "{}", err);
        let err = parse(&TIE.replace("gatecontact", "gatecontac")).unwrap_err();
        assert!(err.0.starts_with("8:"), "{}", err);
        assert!(parse(&TIE.replace("w=0.30", "w=0.303")).is_err());
        assert!(parse(&TIE.replace("right=X\n", "right=X colour=red\n")).is_err());
        assert!(parse("").is_err());
    }

    #[test]
    fn signal_port_needs_access() {
        let err = parse(&TIE.replace("pin L_HI metal2=2 metal1=6,7\n", "")).unwrap_err();
        assert!(err.0.contains("L_HI"), "{}", err);
    }

    #[test]
    fn device_past_the_edge() {
        let err = parse(&TIE.replace("column=1 w=0.90", "column=3 w=0.90")).unwrap_err();
        assert!(err.0.starts_with("6: MP sits on column 3"), "{}", err);
    }

    #[test]
    fn repeated_metal1_track_is_refused() {
        let err = parse(&TIE.replace("metal1=6,7", "metal1=6,6")).unwrap_err();
        assert!(err.0.starts_with("9: Metal1 track 6 is given twice"), "{}", err);
    }

    /// What the whole file lacks names no line; what one statement gets wrong names its own.
    #[test]
    fn file_errors_name_no_line_zero() {
        let err = parse(&TIE.replace("sites 3\n", "")).unwrap_err();
        assert_eq!(err.0, "no `sites` statement");
        let err = parse(&TIE.replace("pin L_HI", "pin L_LO")).unwrap_err();
        assert!(err.0.starts_with("9: pin L_LO is not a port") || err.0.starts_with("3: signal port L_HI"), "{}", err);
        let path = std::env::temp_dir().join(format!("avrow-stick-{}.sym", std::process::id()));
        std::fs::write(&path, TIE.replace("cell t\n", "")).unwrap();
        let err = read(&path).unwrap_err();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(err.0, format!("{}: no `cell` statement", path.display()));
    }

    #[test]
    fn missing_file_fails() {
        assert!(read(Path::new("no/such/cell.sym")).is_err());
    }
}
