use avrow::{draw_sized, Output};
use avrow_tech::kit::KitFiles;
use std::path::PathBuf;
use std::process::ExitCode;

const TECH_USAGE: &str = "avrow tech -o FILE [--kit ihp-sg13g2] [--pdk-root DIR] [--flow-home DIR]";
const CELL_USAGE: &str = "avrow cell tap [--sites N] [--labelled] -o DIR [--tech FILE] [--report FILE] [--corner C]
  avrow cell decap --sites N -o DIR [--tech FILE] [--report FILE] [--corner C]
  avrow cell antenna [--w W --l L] -o DIR [--tech FILE] [--report FILE] [--corner C]
  avrow cell tiehi|tielo|spare -o DIR [--tech FILE] [--cells DIR] [--report FILE] [--corner C]";

const ROUTE_USAGE: &str = "avrow route SYM --grid m1m2 --report FILE [-o DIR] [--tech FILE]";

fn usage() -> String {
    format!("usage:\n  {}\n  {}\n  {}\n  avrow help [tech|cell|route]", TECH_USAGE, CELL_USAGE, ROUTE_USAGE)
}

fn route_help() -> String {
    format!(
        "usage:\n  {}

Places the devices of the stick layout SYM, connects every net in Metal1 on the track grid
and gives each signal pin its access points, each a Via1 landing drawn into the pin where a
Metal2 track crosses a Metal1 track (tracks 2 to 7, not the cell's edge tracks).

  --grid m1m2      the Metal1 by Metal2 access grid, the only one there is
  --report FILE    one line for the cell, one per access point (cell, pin, x and y in um,
                   Metal1 and Metal2 track) and one per signal pin with its count
  -o DIR           also write <cell>.gds and <cell>.lef into DIR
  --tech FILE      the template (default: tech/sg13g2.toml)

A net that cannot be connected or a pin with fewer than two access points stops the tool,
naming it, and nothing is written.",
        ROUTE_USAGE
    )
}

fn tech_help() -> String {
    format!(
        "usage:\n  {}

Reads the kit's technology and standard-cell LEF, the standard-cell GDS, the DRC deck's
rule values and the flow platform's make_tracks.tcl, and writes the template FILE
(tech/sg13g2.toml in the repository).

  -o FILE          the template to write
  --kit NAME       the kit under the PDK root; only {} is known
  --pdk-root DIR   the folder holding the kit (default: $PDK_ROOT)
  --flow-home DIR  the OpenROAD flow scripts' flow folder (default: $FLOW_HOME)

A missing or cut-short kit file stops the tool, naming the file, and FILE is left as it was.",
        TECH_USAGE,
        avrow_tech::KIT
    )
}

fn cell_help() -> String {
    let sites = avrow_geom::TAP_SITES;
    let decap = avrow_geom::DECAP_SITES;
    format!(
        "usage:\n  {}

Draws one cell and writes <cell>.gds and <cell>.lef into DIR, making DIR if needed, and for a
decap or antenna diode also <cell>.cdl, the schematic of the devices drawn.

  tap              av_tap, the well tap; --sites N gives its width, {} to {} sites (default {}),
                   and a tap of another width is named after it (av_tap_<N>)
  --labelled       draw av_tap_labelled instead, whose texts make the kit's LVS deck extract
                   ntap1 and ptap1; only for a tap in an NWell of its own, because the deck
                   makes a whole NWell with such a text one ntap1 and drops the other ties in it
  decap            av_decap_<N>, MOS gate capacitance between VDD and VSS; --sites N is
                   needed, {} to {} sites
  antenna          av_antenna_{}, a dantenna diode from A to the substrate (VSS), the
                   largest that {} sites hold
  --w W --l L      draw the antenna's diode W um along the row and L um across it instead,
                   in the fewest sites that hold it (at most {}), named
                   av_antenna_<N>_w<W>_l<L> with p for the point and at least two decimals
                   (av_antenna_4_w1p20_l0p80); each size is on the 5 nm grid and at least
                   {} um, and L no more than the row holds below its NWell
  tiehi, tielo     av_tiehi and av_tielo, drawn from cells/<cell>.sym; fixed width
  spare            av_spare_x2n2, the spare XOR2, NAND2 and tie-low; fixed width
  -o DIR           the folder for the views
  --tech FILE      the template (default: tech/sg13g2.toml, relative to the working folder)
  --cells DIR      the folder of .sym descriptions (default: cells)
  --report FILE    also write the access report: one line per access point and one per pin
                   with its count; FILE's folder must exist and FILE may not be one of the views
  --corner C       then characterise the cell at corner C (one of the kit's six by its full
                   name, such as typ_1p50V_25C, or typ, slow or fast for the 1.2 V ones) with
                   char/cell.py, which extracts it with signoff, and write <cell>_<corner>.lib
                   and the datasheet <cell>.md into DIR;
                   a cell outside signoff/avrow.toml is extracted against its <cell>.cdl
  --char FILE      the characteriser (default: char/cell.py); $PYTHON runs it
                   (default: python3)

The defaults are relative paths, so run avrow from the repository root or give --tech,
--cells and --char. An error stops the tool and leaves DIR and FILE as they were: the views
and the report are written whole, together, or not at all. A corner is checked before
drawing. A characterisation that fails after drawing leaves the views and no Liberty.",
        CELL_USAGE,
        sites.start(),
        sites.end(),
        avrow_geom::LIBRARY_TAP_SITES,
        decap.start(),
        decap.end(),
        avrow_geom::ANTENNA_SITES,
        avrow_geom::ANTENNA_SITES,
        avrow_geom::ANTENNA_MAX_SITES,
        avrow_tech::um(avrow_geom::DANTENNA_MIN)
    )
}

struct Options {
    words: Vec<String>,
}

impl Options {
    fn take(&mut self, flag: &str) -> Result<Option<String>, String> {
        match self.words.iter().position(|w| w == flag) {
            None => Ok(None),
            Some(i) if i + 1 < self.words.len() => {
                let value = self.words.remove(i + 1);
                self.words.remove(i);
                Ok(Some(value))
            }
            Some(_) => Err(format!("{} needs a value", flag)),
        }
    }

    fn flag(&mut self, flag: &str) -> bool {
        let before = self.words.len();
        self.words.retain(|w| w != flag);
        self.words.len() != before
    }

    fn finish(self) -> Result<Vec<String>, String> {
        if let Some(flag) = self.words.iter().find(|w| w.starts_with('-')) {
            return Err(format!("unknown option {}", flag));
        }
        Ok(self.words)
    }
}

fn environment(name: &str) -> Result<PathBuf, String> {
    std::env::var_os(name)
        .map(PathBuf::from)
        .ok_or_else(|| format!("{} is not set; give it or the matching option", name))
}

/// Reads `--sites`: a number past every generator's range is out of range, not garbled;
/// each generator then checks its own range.
fn site_count(text: &str) -> Result<u32, String> {
    if text.is_empty() || !text.bytes().all(|b| b.is_ascii_digit()) {
        return Err(format!("--sites '{}' is not a whole number", text));
    }
    match text.parse::<u32>() {
        Ok(sites) if sites <= avrow_stick::MAX_SITES => Ok(sites),
        _ => Err(format!(
            "--sites {} is out of range: no avrow cell is wider than {} sites",
            text,
            avrow_stick::MAX_SITES
        )),
    }
}

/// Reads a diode size in um into nm. A value finer than 1 nm is off the grid here; the
/// generator checks the 5 nm grid and the range.
fn diode_length(flag: &str, text: &str) -> Result<i64, String> {
    let (whole, fraction) = text.split_once('.').unwrap_or((text, ""));
    let digits = |part: &str| part.bytes().all(|b| b.is_ascii_digit());
    if (whole.is_empty() && fraction.is_empty()) || !digits(whole) || !digits(fraction) {
        return Err(format!("{} '{}' is not a length in um", flag, text));
    }
    if fraction.bytes().skip(3).any(|b| b != b'0') {
        return Err(format!("{} {} um is off the 5 nm grid", flag, text));
    }
    let micrometres = if whole.is_empty() { Some(0) } else { whole.parse::<i64>().ok() };
    let thousandths: i64 = format!("{:0<3}", &fraction[..fraction.len().min(3)]).parse().unwrap_or(0);
    match micrometres.and_then(|value| value.checked_mul(1000)).and_then(|value| value.checked_add(thousandths)) {
        Some(value) => Ok(value),
        None => Err(format!(
            "{} {} um is outside the kit's dantenna range ({} to {} um)",
            flag,
            text,
            avrow_tech::um(avrow_geom::DANTENNA_MIN),
            avrow_tech::um(avrow_geom::DANTENNA_MAX)
        )),
    }
}

/// A default path is relative to the working folder, so its error names the option to give.
fn hint(error: String, given: bool, option: &str) -> String {
    if given {
        return error;
    }
    format!(
        "{}\n(the default is relative to the working folder: run avrow from the repository root or give {})",
        error, option
    )
}

fn load_tech(given: Option<String>) -> Result<avrow_tech::Tech, String> {
    let file = given.clone().unwrap_or_else(|| "tech/sg13g2.toml".into());
    avrow_tech::Tech::load(&PathBuf::from(file)).map_err(|e| hint(e.to_string(), given.is_some(), "--tech FILE"))
}

fn help_asked(options: &Options) -> bool {
    options.words.iter().any(|w| w == "--help" || w == "-h")
}

fn tech(mut options: Options) -> Result<(), String> {
    if help_asked(&options) {
        println!("{}", tech_help());
        return Ok(());
    }
    let output = options.take("-o")?.ok_or("avrow tech needs -o FILE")?;
    let kit = options.take("--kit")?.unwrap_or_else(|| avrow_tech::KIT.to_string());
    // the kit's name is checked before the environment is read, so a wrong name is
    // reported as such wherever the tool runs
    avrow_tech::kit::known(&kit).map_err(|e| e.to_string())?;
    let pdk_root = match options.take("--pdk-root")? {
        Some(path) => PathBuf::from(path),
        None => environment("PDK_ROOT")?,
    };
    let flow_home = match options.take("--flow-home")? {
        Some(path) => PathBuf::from(path),
        None => environment("FLOW_HOME")?,
    };
    let rest = options.finish()?;
    if !rest.is_empty() {
        return Err(format!("unexpected argument {}", rest[0]));
    }
    let files = KitFiles::locate(&pdk_root, &flow_home, &kit).map_err(|e| e.to_string())?;
    let tech = avrow_tech::kit::read(&files).map_err(|e| e.to_string())?;
    let text = tech.to_toml().map_err(|e| e.to_string())?;
    avrow_views::write_set(&[(PathBuf::from(&output), text.into_bytes())], None)
}

fn cell(mut options: Options) -> Result<(), String> {
    if help_asked(&options) {
        println!("{}", cell_help());
        return Ok(());
    }
    let output = options.take("-o")?.ok_or("avrow cell needs -o DIR (avrow cell --help tells more)")?;
    let given_tech = options.take("--tech")?;
    let given_cells = options.take("--cells")?;
    let cells = given_cells.clone().unwrap_or_else(|| "cells".into());
    let report = options.take("--report")?;
    let sites = match options.take("--sites")? {
        None => None,
        Some(text) => Some(site_count(&text)?),
    };
    let labelled = options.flag("--labelled");
    let diode = match (options.take("--w")?, options.take("--l")?) {
        (None, None) => None,
        (Some(w), Some(l)) => Some(avrow_geom::Diode { w: diode_length("--w", &w)?, l: diode_length("--l", &l)? }),
        _ => return Err("--w and --l go together: give both or neither".into()),
    };
    let corner = options.take("--corner")?;
    let given_char = options.take("--char")?;
    let rest = options.finish()?;
    let [kind] = rest.as_slice() else {
        return Err(format!("avrow cell needs exactly one cell kind ({})", avrow::KINDS));
    };
    let tech = load_tech(given_tech)?;
    let characteriser =
        Characteriser { script: PathBuf::from(given_char.clone().unwrap_or_else(|| "char/cell.py".into())) };
    let corner = match corner {
        None => None,
        Some(corner) => Some(characteriser.corner(&corner).map_err(|e| {
            if e.starts_with("cannot read") {
                hint(e, given_char.is_some(), "--char FILE")
            } else {
                e
            }
        })?),
    };
    let folder = PathBuf::from(output);
    let output = Output { folder: folder.clone(), report: report.map(PathBuf::from) };
    let drawn = draw_sized(&tech, kind, sites, labelled, diode, &PathBuf::from(cells)).map_err(|e| {
        if e.starts_with("cannot read") {
            hint(e, given_cells.is_some(), "--cells DIR")
        } else {
            e
        }
    })?;
    output.write(&drawn)?;
    match corner {
        None => Ok(()),
        Some(corner) => characteriser.cell(&drawn.cell.name, &corner, &folder, &drawn.command),
    }
}

struct Characteriser {
    script: PathBuf,
}

impl Characteriser {
    fn python(&self, arguments: &[&str]) -> Result<String, String> {
        if !self.script.is_file() {
            return Err(format!("cannot read the characteriser {}", self.script.display()));
        }
        let python = std::env::var("PYTHON").unwrap_or_else(|_| "python3".into());
        let result = std::process::Command::new(&python)
            .arg(&self.script)
            .args(arguments)
            .output()
            .map_err(|e| format!("cannot run {}: {}", python, e))?;
        let said = String::from_utf8_lossy(&result.stderr).trim().to_string();
        if !result.status.success() {
            return Err(if said.is_empty() {
                format!("{} {} failed", self.script.display(), arguments.join(" "))
            } else {
                said
            });
        }
        Ok(String::from_utf8_lossy(&result.stdout).trim().to_string())
    }

    /// The corner's full name, or the characteriser's error for an unknown one.
    fn corner(&self, given: &str) -> Result<String, String> {
        let names = self.python(&["corners", given])?;
        match names.split_whitespace().collect::<Vec<_>>().as_slice() {
            [name] => Ok(name.to_string()),
            _ => Err(format!("--corner takes one corner, not '{}'", given)),
        }
    }

    fn cell(&self, cell: &str, corner: &str, folder: &std::path::Path, command: &str) -> Result<(), String> {
        let folder = folder.to_string_lossy().to_string();
        let run = format!("{} --corner {}", command, corner);
        self.python(&["cell", "--cell", cell, "--corner", corner, "--dir", &folder, "--run", &run]).map(|_| ())
    }
}

fn route(mut options: Options) -> Result<(), String> {
    if help_asked(&options) {
        println!("{}", route_help());
        return Ok(());
    }
    let grid = options.take("--grid")?.ok_or("avrow route needs --grid m1m2")?;
    if grid != "m1m2" {
        return Err(format!("unknown grid '{}': only m1m2 is known", grid));
    }
    let report = options.take("--report")?.ok_or("avrow route needs --report FILE")?;
    let folder = options.take("-o")?;
    let given_tech = options.take("--tech")?;
    let rest = options.finish()?;
    let [sym] = rest.as_slice() else {
        return Err("avrow route needs exactly one .sym file".into());
    };
    let tech = load_tech(given_tech)?;
    let drawn = avrow::route_file(&tech, &PathBuf::from(sym))?;
    match folder {
        Some(folder) => Output { folder: PathBuf::from(folder), report: Some(PathBuf::from(report)) }.write(&drawn),
        None => {
            avrow_views::write_set(&[(PathBuf::from(report), avrow::access_report(&drawn.cell).into_bytes())], None)
        }
    }
}

fn main() -> ExitCode {
    let mut words: Vec<String> = std::env::args().skip(1).collect();
    if words.is_empty() {
        eprintln!("{}", usage());
        return ExitCode::from(2);
    }
    let command = words.remove(0);
    let options = Options { words };
    let result = match command.as_str() {
        "tech" => tech(options),
        "cell" => cell(options),
        "route" => route(options),
        "help" | "--help" | "-h" => {
            match options.words.first().map(String::as_str) {
                Some("tech") => println!("{}", tech_help()),
                Some("cell") => println!("{}", cell_help()),
                Some("route") => println!("{}", route_help()),
                _ => println!("{}", usage()),
            }
            Ok(())
        }
        other => Err(format!("unknown command '{}'\n{}", other, usage())),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("avrow: {}", message);
            ExitCode::FAILURE
        }
    }
}
