use crate::{frame, half_up, Cell, Error, Label, Layer, Pin, Rect};
use avrow_stick::Direction;
use avrow_tech::{nm, Tech};

/// Text layer and label strings that the kit's LVS deck reads as ntap1 and ptap1. The deck
/// makes the whole NWell that such a text touches one ntap1 and drops every other n+ tie in it,
/// so only the labelled tap carries them, for a well of its own.
pub const TEXT: Layer = Layer::Text;
pub const NTAP1_LABEL: &str = "well";
pub const PTAP1_LABEL: &str = "sub!";

/// Sites the tap may take: room for a tie contact at least, and no wider than the
/// specification's three-site area ceiling.
pub const TAP_SITES: std::ops::RangeInclusive<u32> = 2..=3;

/// Width of the library's av_tap. A tap of another width is named after its sites (av_tap_2),
/// so that no two layouts share a name.
pub const LIBRARY_TAP_SITES: u32 = 3;

/// Form of the tap: the library's ties as the kit's cells draw them, or with the texts and
/// Substrate shape that make the kit's LVS deck extract ntap1 and ptap1.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TapForm {
    Library,
    Labelled,
}

impl TapForm {
    pub fn cell_name(self, sites: u32) -> String {
        let base = match self {
            TapForm::Library => "av_tap",
            TapForm::Labelled => "av_tap_labelled",
        };
        if sites == LIBRARY_TAP_SITES {
            base.to_string()
        } else {
            format!("{}_{}", base, sites)
        }
    }
}

/// The well tap: both tie strips deepened inside the cell, a second row of contacts on each,
/// and the rails widened over them.
pub fn draw_tap(tech: &Tech, sites: u32, form: TapForm) -> Result<Cell, Error> {
    crate::in_range(&form.cell_name(LIBRARY_TAP_SITES), sites, &TAP_SITES)?;
    let name = form.cell_name(sites);
    let labelled = form == TapForm::Labelled;
    let w = &tech.wells;
    let mut cell = Cell::new(&name, sites as i64 * tech.site_width(), tech.row_height());
    cell.pins = vec![
        Pin { name: "VDD".into(), direction: Direction::Power },
        Pin { name: "VSS".into(), direction: Direction::Ground },
    ];
    frame(tech, &mut cell);

    // a neighbour may draw pSD up to psd_reach into the cell over its p-channel rows; the
    // deepened n+ keeps pSD.d1 from that, or the kit's DRC reads a butted tie (pSD.e)
    let inset = (nm(w.psd_reach) + tech.rule("pSD.d1")).max(half_up(tech.rule("Act.b")));
    // the deepened pSD stays half of pSD.b from each side, so two taps side by side keep pSD.b
    let psd_inset = half_up(tech.rule("pSD.b"));
    let enclose = tech.rule("pSD.c1");
    let pinset = psd_inset + enclose;
    let contact = tech.rule("Cnt.a");
    let pitch = contact + tech.rule("Cnt.b");
    let enclosure = tech.rule("Cnt.c");
    let rail = nm(tech.rails.width) / 2;
    let endcap = tech.rule("M1.c1");
    let (width, height) = (cell.width, cell.height);
    let ncolumns = crate::contact_row(tech, inset, width - inset);
    let pcolumns = crate::contact_row(tech, pinset, width - pinset);
    if ncolumns.is_empty() || pcolumns.is_empty() {
        return Err(Error(format!("{}: no room for a tie contact", name)));
    }

    // metal past the rails keeps half of M1.b from each side, as the kit's cells do
    let metal_inset = tech.rule("M1.b") / 2;

    // p+ tie under VSS
    let prow = (nm(w.ptie_bottom) + nm(w.ptie_top)) / 2 + pitch;
    let ptop = prow + contact / 2 + enclosure;
    cell.add(Layer::Activ, Rect::new(pinset, nm(w.ptie_bottom), width - pinset, ptop));
    cell.add(Layer::PSD, Rect::new(psd_inset, nm(w.psd_tie_bottom), width - psd_inset, ptop + enclose));
    if labelled {
        cell.add(Layer::Substrate, Rect::new(0, nm(w.ptie_bottom), width, ptop));
        cell.labels.push(Label { layer: TEXT, text: PTAP1_LABEL.into(), x: width / 2, y: prow });
    }
    cell.metal("VSS", Rect::new(metal_inset, rail, width - metal_inset, prow + contact / 2 + endcap));

    // n+ tie under VDD
    let nrow = (nm(w.ntie_bottom) + nm(w.ntie_top)) / 2 - pitch;
    let nbottom = nrow - contact / 2 - enclosure;
    cell.add(Layer::Activ, Rect::new(inset, nbottom, width - inset, nm(w.ntie_top)));
    if labelled {
        cell.labels.push(Label { layer: TEXT, text: NTAP1_LABEL.into(), x: width / 2, y: nrow });
    }
    cell.metal("VDD", Rect::new(metal_inset, nrow - contact / 2 - endcap, width - metal_inset, height - rail));

    for x in pcolumns {
        cell.add(Layer::Cont, Rect::centred(x, prow, contact / 2, contact / 2));
    }
    for x in ncolumns {
        cell.add(Layer::Cont, Rect::centred(x, nrow, contact / 2, contact / 2));
    }
    cell.mark_pins();
    Ok(cell)
}
