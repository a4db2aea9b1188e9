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

/// One diffusion island: terminals and gates alternate, left to right, and the gates sit on
/// consecutive poly columns from `from`.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub kind: MosKind,
    pub width_nm: i64,
    pub from: usize,
    pub terminals: Vec<String>,
    pub gates: Vec<String>,
    /// Distance from the end gates to the end contacts, in nm, when wider than the rules ask.
    pub left_nm: Option<i64>,
    pub right_nm: Option<i64>,
    /// Contact rows on each terminal, counted from the rail side; all that fit when not given.
    pub contacts: Option<usize>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stick {
    pub cell: String,
    pub sites: u32,
    pub ports: Vec<Port>,
    /// Poly column centres in nm from the cell's left edge.
    pub columns: Vec<i64>,
    pub rows: Vec<Row>,
}

impl Stick {
    pub fn port(&self, net: &str) -> Option<&Port> {
        self.ports.iter().find(|p| p.name == net)
    }

    pub fn is_signal(&self, net: &str) -> bool {
        self.port(net).is_some_and(|p| matches!(p.direction, Direction::Input | Direction::Output))
    }

    /// A terminal is left without a contact when it is the series node of two gates and
    /// nothing else uses its net.
    pub fn contacted(&self, row: &Row, index: usize) -> bool {
        let net = &row.terminals[index];
        let inner = index > 0 && index + 1 < row.terminals.len();
        let uses =
            self.rows.iter().flat_map(|r| r.terminals.iter().chain(r.gates.iter())).filter(|n| *n == net).count();
        !(inner && uses == 1 && self.port(net).is_none())
    }

    /// Gate net of each poly column.
    pub fn column_nets(&self) -> Vec<Option<&str>> {
        let mut nets = vec![None; self.columns.len()];
        for row in &self.rows {
            for (i, gate) in row.gates.iter().enumerate() {
                nets[row.from + i] = Some(gate.as_str());
            }
        }
        nets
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
        let (key, value) =
            word.split_once('=').ok_or_else(|| at(line, format!("expected key=value, found '{}'", word)))?;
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

/// A length in um on the 5 nm grid, returned in nm.
fn length(text: &str, what: &str, line: usize) -> Result<i64, Fault> {
    let value: f64 = text.parse().map_err(|_| at(line, format!("{} '{}' is not a number", what, text)))?;
    let nm = (value * 1000.0).round() as i64;
    if nm <= 0 || nm % 5 != 0 || ((value * 1000.0) - nm as f64).abs() > 1e-6 {
        return Err(at(line, format!("{} {} um is not a positive multiple of 0.005 um", what, text)));
    }
    Ok(nm)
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
/// columns 0.72
/// row pmos w=0.90 from=0 VDD X L_HI
/// row nmos w=0.30 from=0 VSS X X
/// ```
///
/// A row may also give `left=` and `right=`, the distance in um from its end gates to its
/// end contacts, to make room beside them, and `contacts=`, the number of contact rows on
/// each terminal, kept to the rail side so that Metal1 can cross the rest of the diffusion. Neighbouring columns with the same gate net are
/// joined in poly between the rows.
pub fn parse(text: &str) -> Result<Stick, Error> {
    parse_lines(text).map_err(|e| e.error(""))
}

fn parse_lines(text: &str) -> Result<Stick, Fault> {
    let mut cell = None;
    let mut sites = None;
    let mut stick = Stick { cell: String::new(), sites: 0, ports: vec![], columns: vec![], rows: vec![] };
    let mut columns_line = None;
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
            "columns" if !rest.is_empty() => {
                if columns_line.is_some() {
                    return Err(at(line, "`columns` is given twice".into()));
                }
                columns_line = Some(line);
                for word in rest {
                    stick.columns.push(length(word, "column", line)?);
                }
            }
            "row" if rest.len() >= 2 => {
                let kind = match rest[0] {
                    "nmos" => MosKind::Nmos,
                    "pmos" => MosKind::Pmos,
                    other => return Err(at(line, format!("unknown device kind '{}'", other))),
                };
                let (keys, nets): (Vec<&str>, Vec<&str>) = rest[1..].iter().partition(|w| w.contains('='));
                let mut map = fields(&keys, line)?;
                let width_nm = length(&take(&mut map, "w", line)?, "width", line)?;
                let from = whole(&take(&mut map, "from", line)?, "column", line)? as usize;
                let left_nm = map.remove("left").map(|v| length(&v, "left end", line)).transpose()?;
                let right_nm = map.remove("right").map(|v| length(&v, "right end", line)).transpose()?;
                let contacts =
                    map.remove("contacts").map(|v| whole(&v, "contact count", line)).transpose()?.map(|c| c as usize);
                if contacts == Some(0) {
                    return Err(at(line, "a row needs at least one contact row".into()));
                }
                done(map, line)?;
                if nets.len() < 3 || nets.len() % 2 == 0 {
                    return Err(at(line, "a row is terminal, gate, terminal and so on, ending on a terminal".into()));
                }
                let terminals = nets.iter().step_by(2).map(|n| n.to_string()).collect();
                let gates = nets.iter().skip(1).step_by(2).map(|n| n.to_string()).collect();
                stick.rows.push(Row { kind, width_nm, from, terminals, gates, left_nm, right_nm, contacts, line });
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
    if stick.rows.is_empty() {
        return fail(0, "no `row` statement".into());
    }
    for pair in stick.columns.windows(2) {
        if pair[1] <= pair[0] {
            return fail(0, "`columns` must run left to right".into());
        }
    }
    let mut nets: Vec<Option<&str>> = vec![None; stick.columns.len()];
    for row in &stick.rows {
        let last = row.from + row.gates.len();
        if last > stick.columns.len() {
            return fail(
                row.line,
                format!(
                    "the row needs columns {} to {}, but only {} are given",
                    row.from,
                    last - 1,
                    stick.columns.len()
                ),
            );
        }
        for (i, gate) in row.gates.iter().enumerate() {
            match nets[row.from + i] {
                Some(other) if other != gate => {
                    return fail(
                        row.line,
                        format!("column {} carries gate {} here and {} in another row", row.from + i, gate, other),
                    );
                }
                _ => nets[row.from + i] = Some(gate),
            }
        }
    }
    for (i, net) in nets.iter().enumerate() {
        if net.is_none() {
            return fail(0, format!("column {} has no gate", i));
        }
    }
    for (i, row) in stick.rows.iter().enumerate() {
        for other in &stick.rows[..i] {
            let overlap = row.from < other.from + other.gates.len() && other.from < row.from + row.gates.len();
            if other.kind == row.kind && overlap {
                return fail(
                    row.line,
                    format!("the row shares a column with the {} row on line {}", kind_name(row.kind), other.line),
                );
            }
        }
    }
    for port in &stick.ports {
        let used = stick.rows.iter().any(|r| r.terminals.contains(&port.name) || r.gates.contains(&port.name));
        if !used {
            return fail(port.line, format!("port {} is on no device", port.name));
        }
    }
    Ok(())
}

fn kind_name(kind: MosKind) -> &'static str {
    match kind {
        MosKind::Nmos => "nmos",
        MosKind::Pmos => "pmos",
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TIE: &str = "cell t\nsites 3\nport L_HI output\nport VDD power\nport VSS ground\n\
        columns 0.72\n\
        row pmos w=0.90 from=0 VDD X L_HI\n\
        row nmos w=0.30 from=0 VSS X X\n";

    #[test]
    fn reads_a_tie() {
        let stick = parse(TIE).unwrap();
        assert_eq!(stick.sites, 3);
        assert_eq!(stick.columns, vec![720]);
        assert_eq!(stick.rows[0].width_nm, 900);
        assert_eq!(stick.rows[1].terminals, vec!["VSS", "X"]);
        assert_eq!(stick.column_nets(), vec![Some("X")]);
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
        assert!(err.0.starts_with("8:"), "{}", err);
        let err = parse(&TIE.replace("columns", "column")).unwrap_err();
        assert!(err.0.starts_with("6:"), "{}", err);
        assert!(parse(&TIE.replace("w=0.30", "w=0.303")).is_err());
        assert!(parse(&TIE.replace("from=0 VSS", "from=0 colour=red VSS")).is_err());
        assert!(parse(&TIE.replace("VSS X X", "VSS X")).unwrap_err().0.starts_with("8: a row is terminal"));
        assert!(parse("").is_err());
    }

    #[test]
    fn series_node_has_no_contact() {
        let nand = "cell n\nsites 4\nport A input\nport B input\nport Y output\nport VDD power\nport VSS ground\n\
            columns 0.72 1.23\nrow nmos w=0.64 from=0 VSS A m B Y\nrow pmos w=1.0 from=0 Y A VDD B Y\n";
        let stick = parse(nand).unwrap();
        let row = &stick.rows[0];
        assert_eq!((0..3).map(|i| stick.contacted(row, i)).collect::<Vec<_>>(), vec![true, false, true]);
    }

    #[test]
    fn columns_must_agree() {
        let err = parse(&TIE.replace("from=0 VSS X X", "from=0 VSS Z X")).unwrap_err();
        assert!(err.0.starts_with("8: column 0 carries gate Z"), "{}", err);
        let err = parse(&TIE.replace("from=0 VDD", "from=1 VDD")).unwrap_err();
        assert!(err.0.starts_with("7: the row needs columns 1 to 1"), "{}", err);
        let err = parse(&TIE.replace("columns 0.72", "columns 0.72 0.50")).unwrap_err();
        assert!(err.0.contains("left to right"), "{}", err);
    }

    /// What the whole file lacks names no line; what one statement gets wrong names its own.
    #[test]
    fn file_errors_name_no_line_zero() {
        let err = parse(&TIE.replace("sites 3\n", "")).unwrap_err();
        assert_eq!(err.0, "no `sites` statement");
        let err = parse(&TIE.replace("X L_HI", "X L_LO")).unwrap_err();
        assert!(err.0.starts_with("3: port L_HI is on no device"), "{}", err);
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
