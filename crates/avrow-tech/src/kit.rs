use crate::{error, Error, PlatformTracks, Rails, Result, Routing, Site, Tech, Wells, KIT, RULES};
use gds21::{GdsElement, GdsLibrary};
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};

/// Kit files that the template is read from.
#[derive(Debug, Clone)]
pub struct KitFiles {
    pub tech_lef: PathBuf,
    pub stdcell_lef: PathBuf,
    pub stdcell_gds: PathBuf,
    pub drc_rules: PathBuf,
    pub tracks: PathBuf,
}

/// Fails on a kit the template reader does not know.
pub fn known(kit: &str) -> Result<()> {
    if kit != KIT {
        return error(format!("kit '{}' is not known (known: {})", kit, KIT));
    }
    Ok(())
}

impl KitFiles {
    pub fn locate(pdk_root: &Path, flow_home: &Path, kit: &str) -> Result<KitFiles> {
        known(kit)?;
        let cells = pdk_root.join(kit).join("libs.ref/sg13g2_stdcell");
        let files = KitFiles {
            tech_lef: cells.join("lef/sg13g2_tech.lef"),
            stdcell_lef: cells.join("lef/sg13g2_stdcell.lef"),
            stdcell_gds: cells.join("gds/sg13g2_stdcell.gds"),
            drc_rules: pdk_root.join(kit).join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"),
            tracks: flow_home.join("platforms").join(kit).join("make_tracks.tcl"),
        };
        for path in files.all() {
            if !path.is_file() {
                return error(format!("kit file {} is missing", path.display()));
            }
        }
        Ok(files)
    }

    fn all(&self) -> [&PathBuf; 5] {
        [&self.tech_lef, &self.stdcell_lef, &self.stdcell_gds, &self.drc_rules, &self.tracks]
    }
}

pub fn read(files: &KitFiles) -> Result<Tech> {
    let tech_lef = read_lef(&files.tech_lef)?;
    let stdcell_lef = read_lef(&files.stdcell_lef)?;
    let metal1 = routing_layer(&tech_lef, "Metal1", &files.tech_lef)?;
    let metal2 = routing_layer(&tech_lef, "Metal2", &files.tech_lef)?;
    let site = core_site(&stdcell_lef, &files.stdcell_lef)?;
    let rails = rail_width(&stdcell_lef, &site, &files.stdcell_lef)?;
    let platform = platform_tracks(&read_text(&files.tracks)?, &files.tracks)?;
    let rules = drc_rules(&read_text(&files.drc_rules)?, &files.drc_rules)?;
    let wells = wells(&files.stdcell_gds, &site)?;
    let tech = Tech {
        kit: KIT.to_string(),
        site,
        rails: Rails { layer: "Metal1".into(), width: rails },
        metal1,
        metal2,
        platform,
        wells,
        rules,
    };
    let text = tech.to_toml()?;
    Tech::parse(&text)
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|e| Error(format!("cannot read {}: {}", path.display(), e)))
}

/// A LEF file read whole: its last statement must be `END LIBRARY`, so a file cut short
/// stops the tool instead of giving a template read from part of it.
fn read_lef(path: &Path) -> Result<String> {
    let text = read_text(path)?;
    let last = text
        .lines()
        .map(|line| line.split('#').next().unwrap_or("").split_whitespace().collect::<Vec<_>>())
        .rfind(|words| !words.is_empty());
    if last.as_deref() != Some(&["END", "LIBRARY"][..]) {
        return error(format!(
            "{} does not end with END LIBRARY: the LEF file is cut short or is not a LEF library",
            path.display()
        ));
    }
    Ok(text)
}

/// GDSII record type of the end-of-library record.
const ENDLIB: u8 = 0x04;

/// GDSII streams are written in physical blocks of 2048 bytes; a file that pads after its
/// end-of-library record pads to a whole block.
const GDS_BLOCK: usize = 2048;

/// Walks the GDSII records of `bytes` and fails unless they run whole up to the
/// end-of-library record, followed by nothing or by zero padding to a whole block.
/// The kit's GDS is padded, so a file missing its last bytes of padding is cut short too.
fn gds_complete(bytes: &[u8], path: &Path) -> Result<()> {
    let mut at = 0;
    while at < bytes.len() {
        if at + 4 > bytes.len() {
            return error(format!(
                "{} is cut short: {} bytes are left at byte {}, less than a record header",
                path.display(),
                bytes.len() - at,
                at
            ));
        }
        let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
        if length < 4 || !length.is_multiple_of(2) {
            return error(format!(
                "{} is not a whole GDS file: the record at byte {} gives length {}",
                path.display(),
                at,
                length
            ));
        }
        if at + length > bytes.len() {
            return error(format!(
                "{} is cut short: the record at byte {} needs {} bytes, {} are left",
                path.display(),
                at,
                length,
                bytes.len() - at
            ));
        }
        if bytes[at + 2] == ENDLIB {
            if bytes[at + length..].iter().any(|b| *b != 0) {
                return error(format!("{} has data after its end-of-library record at byte {}", path.display(), at));
            }
            if bytes.len() > at + length && !bytes.len().is_multiple_of(GDS_BLOCK) {
                return error(format!(
                    "{} is cut short: its padding after the end-of-library record stops at byte {}, not at the end of a {}-byte block",
                    path.display(),
                    bytes.len(),
                    GDS_BLOCK
                ));
            }
            return Ok(());
        }
        at += length;
    }
    error(format!("{} has no end-of-library record: the GDS file is cut short", path.display()))
}

/// gds21 shows its errors as Rust structures; this says what went wrong in a sentence.
fn gds_error(error: &gds21::GdsError) -> String {
    use gds21::GdsError::*;
    match error {
        Parse { msg, bytepos, .. } => format!("{} near byte {}", msg, bytepos),
        RecordLen(length) => format!("a record has the wrong length {}", length),
        InvalidDataType(kind) => format!("a record has unknown data type {}", kind),
        InvalidRecordType(kind) => format!("a record has unknown record type {}", kind),
        RecordDecode(record, data, length) => {
            format!("a {:?} record of {:?} data and length {} cannot be decoded", record, data, length)
        }
        Unsupported(..) => "it uses a GDSII feature gds21 does not read".into(),
        Boxed(inner) => inner.to_string(),
        Str(text) => text.clone(),
    }
}

fn read_gds(path: &Path) -> Result<GdsLibrary> {
    let bytes = std::fs::read(path).map_err(|e| Error(format!("cannot read {}: {}", path.display(), e)))?;
    gds_complete(&bytes, path)?;
    GdsLibrary::from_bytes(&bytes)
        .map_err(|e| Error(format!("cannot read {} as a GDS library: {}", path.display(), gds_error(&e))))
}

fn number(token: &str, path: &Path, line: usize) -> Result<f64> {
    token.parse::<f64>().map_err(|_| Error(format!("{}:{}: '{}' is not a number", path.display(), line, token)))
}

/// Lines of the block that opens with `KEYWORD NAME` and closes with `END NAME`, numbered from 1.
/// lef21 refuses the kit's LEF (MANUFACTURINGGRID, PROPERTYDEFINITIONS), so the few statements
/// needed here are read line by line.
fn lef_block<'a>(text: &'a str, keyword: &str, name: &str) -> Option<Vec<(usize, Vec<&'a str>)>> {
    let mut inside = false;
    let mut lines = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("");
        let words: Vec<&str> = line.split_whitespace().collect();
        if !inside {
            if words.len() == 2 && words[0] == keyword && words[1] == name {
                inside = true;
            }
            continue;
        }
        if words.len() == 2 && words[0] == "END" && words[1] == name {
            return Some(lines);
        }
        lines.push((index + 1, words));
    }
    None
}

fn statement<'a>(block: &'a [(usize, Vec<&'a str>)], keyword: &str) -> Option<(usize, &'a [&'a str])> {
    block.iter().find(|(_, words)| words.first() == Some(&keyword)).map(|(line, words)| (*line, &words[1..]))
}

fn routing_layer(text: &str, name: &str, path: &Path) -> Result<Routing> {
    let block =
        lef_block(text, "LAYER", name).ok_or_else(|| Error(format!("{}: layer {} not found", path.display(), name)))?;
    let value = |keyword: &str| -> Result<f64> {
        match statement(&block, keyword) {
            Some((line, words)) if !words.is_empty() => number(words[0], path, line),
            _ => error(format!("{}: layer {} has no {}", path.display(), name, keyword)),
        }
    };
    let direction = match statement(&block, "DIRECTION") {
        Some((_, words)) if !words.is_empty() => words[0].to_lowercase(),
        _ => return error(format!("{}: layer {} has no DIRECTION", path.display(), name)),
    };
    Ok(Routing { direction, pitch: value("PITCH")?, width: value("WIDTH")?, offset: value("OFFSET")? })
}

fn core_site(text: &str, path: &Path) -> Result<Site> {
    let block = lef_block(text, "SITE", "CoreSite")
        .ok_or_else(|| Error(format!("{}: SITE CoreSite not found", path.display())))?;
    match statement(&block, "SIZE") {
        Some((line, words)) if words.len() >= 3 && words[1] == "BY" => Ok(Site {
            name: "CoreSite".into(),
            width: number(words[0], path, line)?,
            height: number(words[2], path, line)?,
        }),
        _ => error(format!("{}: SITE CoreSite has no SIZE w BY h", path.display())),
    }
}

/// The rail width shared by most cells: the full-width Metal1 rectangle of VDD and VSS,
/// centred on the top and bottom edges.
fn rail_width(text: &str, site: &Site, path: &Path) -> Result<f64> {
    let mut counts: HashMap<i64, u32> = HashMap::new();
    let height = crate::nm(site.height);
    let mut macro_width = None;
    let mut pin = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", _] => macro_width = None,
            ["SIZE", w, "BY", _, ..] => macro_width = Some(crate::nm(number(w, path, index + 1)?)),
            ["PIN", name] => pin = Some(name.to_string()),
            ["END", name] if pin.as_deref() == Some(*name) => pin = None,
            ["RECT", x0, y0, x1, y1, ..] if matches!(pin.as_deref(), Some("VDD") | Some("VSS")) => {
                let rect: Vec<i64> = [x0, y0, x1, y1]
                    .iter()
                    .map(|t| number(t.trim_end_matches(';'), path, index + 1).map(crate::nm))
                    .collect::<Result<_>>()?;
                let centre = if pin.as_deref() == Some("VDD") { height } else { 0 };
                if Some(rect[2] - rect[0]) == macro_width && rect[0] == 0 && rect[1] + rect[3] == 2 * centre {
                    *counts.entry(rect[3] - rect[1]).or_default() += 1;
                }
            }
            _ => {}
        }
    }
    match counts.into_iter().max_by_key(|(width, count)| (*count, -*width)) {
        Some((width, _)) => Ok(crate::um(width)),
        None => error(format!("{}: no VDD or VSS rail found", path.display())),
    }
}

fn platform_tracks(text: &str, path: &Path) -> Result<PlatformTracks> {
    let mut pitches: BTreeMap<(String, String), f64> = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"make_tracks") || words.len() < 2 {
            continue;
        }
        for pair in words[2..].chunks(2) {
            if pair.len() == 2 && (pair[0] == "-x_pitch" || pair[0] == "-y_pitch") {
                pitches.insert((words[1].to_string(), pair[0].to_string()), number(pair[1], path, index + 1)?);
            }
        }
    }
    let get = |layer: &str, axis: &str| -> Result<f64> {
        pitches
            .get(&(layer.to_string(), axis.to_string()))
            .copied()
            .ok_or_else(|| Error(format!("{}: no {} for {}", path.display(), axis, layer)))
    };
    Ok(PlatformTracks {
        metal1_x_pitch: get("Metal1", "-x_pitch")?,
        metal1_y_pitch: get("Metal1", "-y_pitch")?,
        metal2_x_pitch: get("Metal2", "-x_pitch")?,
        metal2_y_pitch: get("Metal2", "-y_pitch")?,
    })
}

/// The deck's JSON keys use underscores (M1_b) where its rule names use dots (M1.b),
/// and it names the Metal2 rules Mn (Mn_b for M2.b).
fn drc_rules(text: &str, path: &Path) -> Result<BTreeMap<String, f64>> {
    let json: serde_json::Value =
        serde_json::from_str(text).map_err(|e| Error(format!("{}: {}", path.display(), e)))?;
    let table = json
        .get("drc_rules")
        .and_then(|t| t.as_object())
        .ok_or_else(|| Error(format!("{}: no drc_rules table", path.display())))?;
    let mut rules = BTreeMap::new();
    for name in RULES {
        let key = name.replacen("M2.", "Mn.", 1).replace('.', "_");
        let value = table
            .get(&key)
            .and_then(|v| v.as_f64())
            .ok_or_else(|| Error(format!("{}: rule {} ({}) not found", path.display(), name, key)))?;
        rules.insert(name.to_string(), value);
    }
    Ok(rules)
}

type Box4 = (i32, i32, i32, i32);

fn rectangle(points: &[gds21::GdsPoint]) -> Option<Box4> {
    let points = if points.len() == 5 && points[0] == points[4] { &points[..4] } else { points };
    if points.len() != 4 {
        return None;
    }
    let xs: Vec<i32> = points.iter().map(|p| p.x).collect();
    let ys: Vec<i32> = points.iter().map(|p| p.y).collect();
    let (x0, x1) = (*xs.iter().min()?, *xs.iter().max()?);
    let (y0, y1) = (*ys.iter().min()?, *ys.iter().max()?);
    let corners = points.iter().all(|p| (p.x == x0 || p.x == x1) && (p.y == y0 || p.y == y1));
    let edges = points.windows(2).all(|w| w[0].x == w[1].x || w[0].y == w[1].y);
    (corners && edges).then_some((x0, y0, x1, y1))
}

fn most_common<T: Ord + Copy>(values: &[T]) -> Option<T> {
    let mut counts: BTreeMap<T, u32> = BTreeMap::new();
    for v in values {
        *counts.entry(*v).or_default() += 1;
    }
    counts.into_iter().max_by_key(|(_, count)| *count).map(|(v, _)| v)
}

/// NWell and tie-strip extents as most of the kit's CoreSite cells draw them.
fn wells(path: &Path, site: &Site) -> Result<Wells> {
    let library = read_gds(path)?;
    let height = crate::nm(site.height) as i32;
    let (mut nwell, mut ntie, mut ptie, mut psd_tie, mut psd) = (vec![], vec![], vec![], vec![], vec![]);
    let mut cells = 0;
    let mut psd_reach = 0;
    for cell in &library.structs {
        let mut boxes: Vec<(i16, i16, Box4)> = Vec::new();
        let mut psd_span: Option<(i32, i32)> = None;
        for element in &cell.elems {
            if let GdsElement::GdsBoundary(b) = element {
                if let Some(r) = rectangle(&b.xy) {
                    boxes.push((b.layer, b.datatype, r));
                }
                if (b.layer, b.datatype) == (14, 0) {
                    for p in &b.xy {
                        let (low, high) = psd_span.unwrap_or((p.x, p.x));
                        psd_span = Some((low.min(p.x), high.max(p.x)));
                    }
                }
            }
        }
        let Some(&(_, _, boundary)) = boxes.iter().find(|(l, d, _)| (*l, *d) == (189, 4)) else { continue };
        if boundary.0 != 0 || boundary.1 != 0 || boundary.3 != height {
            continue;
        }
        cells += 1;
        let width = boundary.2;
        if let Some((low, high)) = psd_span {
            psd_reach = psd_reach.max(-low).max(high - width);
        }
        for &(layer, datatype, (x0, y0, x1, y1)) in &boxes {
            let side = -x0;
            let full = x1 - width == side;
            match (layer, datatype) {
                (31, 0) if full => nwell.push((y0, y1, side)),
                (1, 0) if x0 == 0 && x1 == width && y0 < height && y1 > height => ntie.push((y0, y1)),
                (1, 0) if x0 == 0 && x1 == width && y0 < 0 && y1 > 0 => ptie.push((y0, y1)),
                (14, 0) if full && y0 < 0 && y1 > 0 => psd_tie.push((y0, y1, side)),
                (14, 0) if full && y0 > 0 && y1 < height => psd.push((y0, y1, side)),
                _ => {}
            }
        }
    }
    let missing = |what: &str| Error(format!("{}: no {} found in the CoreSite cells", path.display(), what));
    let nwell = most_common(&nwell).ok_or_else(|| missing("NWell"))?;
    let ntie = most_common(&ntie).ok_or_else(|| missing("n+ tie strip"))?;
    let ptie = most_common(&ptie).ok_or_else(|| missing("p+ tie strip"))?;
    let psd_tie = most_common(&psd_tie).ok_or_else(|| missing("pSD tie strip"))?;
    let psd = most_common(&psd).ok_or_else(|| missing("pSD over the p-channel area"))?;
    let u = |v: i32| crate::um(v as i64);
    Ok(Wells {
        cells_read: cells,
        nwell_bottom: u(nwell.0),
        nwell_top: u(nwell.1),
        nwell_side: u(nwell.2),
        ntie_bottom: u(ntie.0),
        ntie_top: u(ntie.1),
        ptie_bottom: u(ptie.0),
        ptie_top: u(ptie.1),
        psd_tie_bottom: u(psd_tie.0),
        psd_tie_top: u(psd_tie.1),
        psd_tie_side: u(psd_tie.2),
        psd_bottom: u(psd.0),
        psd_top: u(psd.1),
        psd_side: u(psd.2),
        psd_reach: u(psd_reach),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(name)
    }

    #[test]
    fn unknown_kit_is_refused() {
        let err = KitFiles::locate(Path::new("."), Path::new("."), "nokit").unwrap_err();
        assert!(err.0.contains("nokit"), "{}", err);
    }

    #[test]
    fn missing_kit_file_is_named() {
        let err = KitFiles::locate(&case("empty_pdk"), &case("empty_pdk"), KIT).unwrap_err();
        assert!(err.0.contains("is missing"), "{}", err);
    }

    #[test]
    fn layer_from_lef() {
        let text = "LAYER Metal1\n TYPE ROUTING ;\n DIRECTION HORIZONTAL ;\n PITCH 0.42 ;\n OFFSET 0.0 ;\n WIDTH 0.16 ;\nEND Metal1\n";
        let m1 = routing_layer(text, "Metal1", Path::new("t.lef")).unwrap();
        assert_eq!((m1.pitch, m1.width, m1.direction.as_str()), (0.42, 0.16, "horizontal"));
    }

    #[test]
    fn garbled_lef_fails_with_line() {
        let text = "LAYER Metal1\n DIRECTION HORIZONTAL ;\n PITCH 0.4x2 ;\n OFFSET 0 ;\n WIDTH 0.16 ;\nEND Metal1\n";
        let err = routing_layer(text, "Metal1", Path::new("t.lef")).unwrap_err();
        assert!(err.0.contains("t.lef:3"), "{}", err);
        let err = routing_layer("LAYER Metal1\n PITCH 0.42 ;\n", "Metal1", Path::new("t.lef")).unwrap_err();
        assert!(err.0.contains("not found"), "{}", err);
    }

    #[test]
    fn garbled_lef_file_fails() {
        let text = std::fs::read_to_string(case("garbled_stdcell.lef")).unwrap();
        assert!(core_site(&text, Path::new("garbled_stdcell.lef")).is_err());
    }

    #[test]
    fn rail_width_takes_most_cells() {
        let text = "SITE CoreSite\n SIZE 0.48 BY 3.78 ;\nEND CoreSite\n\
            MACRO a\n SIZE 0.96 BY 3.78 ;\n PIN VDD\n RECT 0 3.56 0.96 4 ;\n END VDD\nEND a\n\
            MACRO b\n SIZE 0.48 BY 3.78 ;\n PIN VSS\n RECT 0 -0.22 0.48 0.22 ;\n END VSS\nEND b\n\
            MACRO c\n SIZE 0.48 BY 3.78 ;\n PIN VSS\n RECT 0 -0.3 0.48 0.3 ;\n END VSS\nEND c\n";
        let site = core_site(text, Path::new("t")).unwrap();
        assert_eq!(rail_width(text, &site, Path::new("t")).unwrap(), 0.44);
    }

    #[test]
    fn most_common_in_either_order() {
        assert_eq!(most_common(&[3, 5, 5]), Some(5));
        assert_eq!(most_common(&[5, 5, 3]), Some(5));
        assert_eq!(most_common(&[3, 3, 5]), Some(3));
        assert_eq!(most_common::<i32>(&[]), None);
    }

    #[test]
    fn garbled_gds_fails() {
        let site = Site { name: "CoreSite".into(), width: 0.48, height: 3.78 };
        let err = wells(&case("garbled_stdcell_gds.bin"), &site).unwrap_err();
        assert!(err.0.contains("garbled_stdcell_gds.bin"), "{}", err);
        assert!(wells(&case("no_such.gds"), &site).is_err());
    }

    fn scratch_file(name: &str, bytes: &[u8]) -> PathBuf {
        let path = std::env::temp_dir().join(format!("avrow-kit-{}-{}", std::process::id(), name));
        std::fs::write(&path, bytes).unwrap();
        path
    }

    #[test]
    fn lef_without_end_library_fails() {
        let whole = "VERSION 5.8 ;\nSITE CoreSite\n SIZE 0.48 BY 3.78 ;\nEND CoreSite\nEND LIBRARY\n# done\n";
        let path = scratch_file("whole.lef", whole.as_bytes());
        assert!(read_lef(&path).is_ok());
        let cut = scratch_file("cut.lef", &whole.as_bytes()[..40]);
        let err = read_lef(&cut).unwrap_err();
        assert!(err.0.contains("cut.lef does not end with END LIBRARY"), "{}", err);
        for p in [path, cut] {
            std::fs::remove_file(p).unwrap();
        }
    }

    fn small_gds() -> Vec<u8> {
        let mut library = GdsLibrary::new("probe");
        library.structs.push(gds21::GdsStruct::new("cell"));
        let mut bytes = Vec::new();
        library.write(&mut bytes).unwrap();
        bytes
    }

    #[test]
    fn gds_must_reach_its_end_record() {
        let bytes = small_gds();
        let path = Path::new("probe.gds");
        assert!(gds_complete(&bytes, path).is_ok());
        let mut padded = bytes.clone();
        padded.resize(GDS_BLOCK, 0);
        assert!(gds_complete(&padded, path).is_ok(), "zero padding to a whole block is allowed");
        let err = gds_complete(&padded[..GDS_BLOCK - 4], path).unwrap_err();
        assert!(err.0.contains("cut short: its padding"), "{}", err);
        let err = gds_complete(&bytes[..bytes.len() - 4], path).unwrap_err();
        assert!(err.0.contains("no end-of-library record"), "{}", err);
        let err = gds_complete(&bytes[..bytes.len() - 7], path).unwrap_err();
        assert!(err.0.contains("cut short"), "{}", err);
        let mut trailing = bytes.clone();
        trailing.extend([0u8, 4, 2, 0]);
        assert!(gds_complete(&trailing, path).unwrap_err().0.contains("after its end-of-library"));
    }

    /// A file whose records are whole but do not make a library is named in a sentence.
    #[test]
    fn gds21_errors_read_as_sentences() {
        let bytes = small_gds();
        // the end record alone: whole records, but no library header
        let path = scratch_file("end.gds", &bytes[bytes.len() - 4..]);
        let err = read_gds(&path).unwrap_err();
        std::fs::remove_file(&path).unwrap();
        assert!(err.0.starts_with(&format!("cannot read {} as a GDS library: ", path.display())), "{}", err);
        assert!(!err.0.contains("Boxed(") && !err.0.contains("kind:"), "{}", err);
    }

    #[test]
    fn tracks_need_both_layers() {
        let text = "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n";
        assert!(platform_tracks(text, Path::new("t.tcl")).is_err());
    }

    #[test]
    fn rule_names_follow_the_deck() {
        let mut table = serde_json::Map::new();
        for name in RULES {
            table.insert(name.replacen("M2.", "Mn.", 1).replace('.', "_"), 0.5.into());
        }
        let text = serde_json::json!({ "drc_rules": table }).to_string();
        let rules = drc_rules(&text, Path::new("t.json")).unwrap();
        assert_eq!(rules["M2.c"], 0.5);
        let err = drc_rules("{\"drc_rules\": {}}", Path::new("t.json")).unwrap_err();
        assert!(err.0.contains("Act.a"), "{}", err);
        assert!(drc_rules("{", Path::new("t.json")).is_err());
    }
}
