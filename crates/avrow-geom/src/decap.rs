use crate::{Cell, Error};
use avrow_tech::Tech;

/// Sites a decap may take.
pub const DECAP_SITES: std::ops::RangeInclusive<u32> = 4..=32;

pub fn draw_decap(_tech: &Tech, sites: u32) -> Result<Cell, Error> {
    if !DECAP_SITES.contains(&sites) {
        return Err(Error(format!(
            "av_decap: site count {} is out of range ({} to {})",
            sites,
            DECAP_SITES.start(),
            DECAP_SITES.end()
        )));
    }
    Err(Error("av_decap: not drawn yet".into()))
}
