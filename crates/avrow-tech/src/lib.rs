use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

pub mod kit;

pub const KIT: &str = "ihp-sg13g2";
pub const HEADER: &str = "# written by `avrow tech -o tech/sg13g2.toml` from the kit's LEF, GDS and DRC rule values and the ORFS platform's make_tracks.tcl; do not edit";

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub fn error<T>(message: impl Into<String>) -> Result<T> {
    Err(Error(message.into()))
}

#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Tech {
    pub kit: String,
    pub site: Site,
    pub rails: Rails,
    pub metal1: Routing,
    pub metal2: Routing,
    pub platform: PlatformTracks,
    pub wells: Wells,
    pub rules: BTreeMap<String, f64>,
}

#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Site {
    pub name: String,
    pub width: f64,
    pub height: f64,
}

#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Rails {
    pub layer: String,
    pub width: f64,
}

#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Routing {
    pub direction: String,
    pub pitch: f64,
    pub width: f64,
    pub offset: f64,
}

#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PlatformTracks {
    pub metal1_x_pitch: f64,
    pub metal1_y_pitch: f64,
    pub metal2_x_pitch: f64,
    pub metal2_y_pitch: f64,
}

/// Well and tie-strip extents, y from the cell origin and sides past the cell edge.
#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Wells {
    pub cells_read: u32,
    pub nwell_bottom: f64,
    pub nwell_top: f64,
    pub nwell_side: f64,
    pub ntie_bottom: f64,
    pub ntie_top: f64,
    pub ptie_bottom: f64,
    pub ptie_top: f64,
    pub psd_tie_bottom: f64,
    pub psd_tie_top: f64,
    pub psd_tie_side: f64,
    pub psd_bottom: f64,
    pub psd_top: f64,
    pub psd_side: f64,
    /// The farthest any of those cells draws pSD past either side.
    pub psd_reach: f64,
}

/// Rule values the geometry uses, named as in the kit's DRC deck.
pub const RULES: &[&str] = &[
    "Act.a", "Act.b", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "Cnt.g1", "Cnt.g2", "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e", "M1.e.w", "M1.e.cr", "V1.a", "V1.b", "V1.c",
    "V1.c1", "M2.a", "M2.b", "M2.c", "NW.a", "NW.c", "NW.d", "NW.e", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1",
    "pSD.i", "pSD.j",
];

/// Micrometres to database units (1 nm).
pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

pub fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

impl Tech {
    pub fn load(path: &Path) -> Result<Tech> {
        let text =
            std::fs::read_to_string(path).map_err(|e| Error(format!("cannot read {}: {}", path.display(), e)))?;
        Tech::parse(&text).map_err(|e| Error(format!("{}: {}", path.display(), e)))
    }

    pub fn parse(text: &str) -> Result<Tech> {
        let tech: Tech = toml::from_str(text).map_err(|e| Error(e.to_string()))?;
        tech.validate()?;
        Ok(tech)
    }

    pub fn to_toml(&self) -> Result<String> {
        let body = toml::to_string(self).map_err(|e| Error(e.to_string()))?;
        Ok(format!("{}\n\n{}", HEADER, body))
    }

    fn validate(&self) -> Result<()> {
        if self.kit != KIT {
            return error(format!("kit '{}' is not known (known: {})", self.kit, KIT));
        }
        for (what, value) in [
            ("site width", self.site.width),
            ("site height", self.site.height),
            ("rail width", self.rails.width),
            ("Metal1 pitch", self.metal1.pitch),
            ("Metal2 pitch", self.metal2.pitch),
            ("Metal1 width", self.metal1.width),
            ("Metal2 width", self.metal2.width),
        ] {
            if value.is_nan() || value <= 0.0 {
                return error(format!("{} must be positive, not {}", what, value));
            }
        }
        for name in RULES {
            if !self.rules.contains_key(*name) {
                return error(format!("rule {} is missing", name));
            }
        }
        Ok(())
    }

    pub fn rule(&self, name: &str) -> i64 {
        match self.rules.get(name) {
            Some(value) => nm(*value),
            None => panic!("rule {} is not in RULES", name),
        }
    }

    pub fn site_width(&self) -> i64 {
        nm(self.site.width)
    }

    pub fn row_height(&self) -> i64 {
        nm(self.site.height)
    }

    pub fn m1_pitch(&self) -> i64 {
        nm(self.metal1.pitch)
    }

    pub fn m2_pitch(&self) -> i64 {
        nm(self.metal2.pitch)
    }

    /// Half extents of a Via1 landing on Metal1: endcap enclosure along x, side enclosure along y.
    pub fn via1_landing(&self) -> (i64, i64) {
        let half = self.rule("V1.a") / 2;
        (half + self.rule("V1.c1"), half + self.rule("V1.c"))
    }

    /// Metal1 tracks whose Via1 landing keeps M1.b to both rails.
    pub fn access_tracks(&self) -> std::ops::RangeInclusive<i64> {
        let (_, half_y) = self.via1_landing();
        let rail = nm(self.rails.width) / 2;
        let gap = self.rule("M1.b");
        let pitch = self.m1_pitch();
        let low = (rail + gap + half_y + pitch - 1) / pitch;
        let high = (self.row_height() - rail - gap - half_y) / pitch;
        low..=high
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    pub fn sample() -> Tech {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../tech/sg13g2.toml")).unwrap();
        Tech::parse(&text).unwrap()
    }

    #[test]
    fn access_tracks_are_two_to_seven() {
        assert_eq!(sample().access_tracks(), 2..=7);
    }

    #[test]
    fn round_trip() {
        let tech = sample();
        let again = Tech::parse(&tech.to_toml().unwrap()).unwrap();
        assert_eq!(tech, again);
    }

    #[test]
    fn missing_rule_fails() {
        let mut tech = sample();
        tech.rules.remove("M1.b");
        let err = Tech::parse(&tech.to_toml().unwrap()).unwrap_err();
        assert!(err.0.contains("M1.b"), "{}", err);
    }

    #[test]
    fn wrong_kit_fails() {
        let text = sample().to_toml().unwrap().replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\"");
        let err = Tech::parse(&text).unwrap_err();
        assert!(err.0.contains("nokit"), "{}", err);
    }

    #[test]
    fn garbled_file_fails() {
        assert!(Tech::parse("site = [").is_err());
        assert!(Tech::load(Path::new("tests/cases/no_such_file.toml")).is_err());
    }
}
