use crate::{bounds, connected, frame, half_up, psd_area, spacing, Cell, Device, Error, Layer, Pin, Rect};
use avrow_stick::Direction;
use avrow_tech::{nm, Tech};

/// Sites a decap may take: from 5, the narrowest cell that holds more capacitance per um2
/// than the kit's sg13g2_decap_8, to 45 (21.6 um), past which a gap takes two cells.
pub const DECAP_SITES: std::ops::RangeInclusive<u32> = 5..=45;

/// Longest channel the kit's lv MOS models are valid for.
pub const MAX_GATE_LENGTH: i64 = 10_000;

/// The n-channel gate leaks about six times as much per fF as the p-channel one, so it is
/// held to 0.60 um wide to keep the cell's leakage per fF under that of the kit's decap.
pub const NMOS_WIDTH: i64 = 600;

/// Share of the 1 MHz capacitance that the cell must keep at 1 GHz.
pub const MIN_SHARE: f64 = 0.90;

/// Finger lengths in nm at which a channel would keep half its capacitance at 1 GHz, typical
/// corner: the least of `checks/decap_freq.py --sweep` over 1.0 to 3.5 um fingers, segmented and
/// in the kit's RF mode. The charge reaches the middle of a finger through the channel, so the
/// lost share grows as the fourth power of the length.
pub const HALF_SHARE_LENGTH_N: i64 = 5084;
pub const HALF_SHARE_LENGTH_P: i64 = 2896;

/// Share of its 1 MHz capacitance that a finger keeps at 1 GHz.
pub fn finger_share(length: i64, half: i64) -> f64 {
    1.0 / (1.0 + (length as f64 / half as f64).powi(4))
}

/// `count` gate columns along a diffusion from `low` to `high`, with `end` of source/drain at
/// each end and `column` between fingers.
fn fingers(low: i64, high: i64, end: i64, column: i64, count: i64) -> Vec<(i64, i64)> {
    let room = high - low - 2 * end;

    // lengths stay on the 5 nm grid, and what is left over widens the far source/drain
    let length = (room - (count - 1) * column) / count / 5 * 5;
    (0..count)
        .map(|i| {
            let x0 = low + end + i * (length + column);
            (x0, x0 + length)
        })
        .collect()
}

/// Fingers of each device, n-channel then p-channel, on diffusions `room` long and `widths`
/// wide: of the counts whose gates keep MIN_SHARE of the cell's gate area at 1 GHz, the one
/// with the most gate area, and of equal areas the fewest fingers. Gate area stands in for
/// capacitance, because both devices hold close to 12.5 fF per um2.
pub fn finger_counts(room: i64, widths: (i64, i64), end: i64, column: i64, min_length: i64) -> Option<(i64, i64)> {
    let length = |count: i64| (room - 2 * end - (count - 1) * column) / count / 5 * 5;
    let usable = |count: i64| (min_length..=MAX_GATE_LENGTH).contains(&length(count));
    let most = (1..=room / column.max(1)).filter(|&count| usable(count)).max()?;
    let mut best: Option<(i64, (i64, i64))> = None;
    for n in (1..=most).filter(|&count| usable(count)) {
        for p in (1..=most).filter(|&count| usable(count)) {
            let n_area = widths.0 * n * length(n);
            let p_area = widths.1 * p * length(p);
            let kept = n_area as f64 * finger_share(length(n), HALF_SHARE_LENGTH_N)
                + p_area as f64 * finger_share(length(p), HALF_SHARE_LENGTH_P);
            if kept < MIN_SHARE * (n_area + p_area) as f64 {
                continue;
            }
            if best.is_none_or(|(area, _)| n_area + p_area > area) {
                best = Some((n_area + p_area, (n, p)));
            }
        }
    }
    best.map(|(_, counts)| counts)
}

/// Source/drain contact columns: one at each end of the diffusion and one between fingers.
fn contact_columns(tech: &Tech, diffusion: &Rect, gates: &[(i64, i64)]) -> Vec<i64> {
    let half = tech.rule("Cnt.a") / 2;
    let mut columns = vec![diffusion.x0 + tech.rule("Cnt.c") + half];
    for pair in gates.windows(2) {
        columns.push(pair[0].1 + tech.rule("Cnt.f") + half);
    }
    columns.push(diffusion.x1 - tech.rule("Cnt.c") - half);
    columns
}

/// Metal1 from each contact to its rail, with tabs closer than M1.b merged so the net has
/// no narrow notches.
fn merge_tabs(tech: &Tech, mut tabs: Vec<Rect>) -> Vec<Rect> {
    tabs.sort();
    let mut merged: Vec<Rect> = Vec::new();
    for tab in tabs {
        match merged.last_mut() {
            Some(last) if tab.x0 - last.x1 < tech.rule("M1.b") => *last = last.union(&tab),
            _ => merged.push(tab),
        }
    }
    merged
}

/// One device line for each finger length, its fingers as m, with the gate on one rail and
/// source, drain and bulk on the other.
fn schematic(prefix: &str, model: &str, gate: &str, rail: &str, w: i64, gates: &[(i64, i64)]) -> Vec<Device> {
    let mut lengths: Vec<i64> = gates.iter().map(|(x0, x1)| x1 - x0).collect();
    lengths.sort();
    lengths.dedup();
    lengths
        .iter()
        .enumerate()
        .map(|(index, &l)| Device::Mos {
            name: format!("{}{}", prefix, index),
            model: model.into(),
            drain: rail.into(),
            gate: gate.into(),
            source: rail.into(),
            bulk: rail.into(),
            w,
            l,
            m: gates.iter().filter(|(x0, x1)| x1 - x0 == l).count() as u32,
        })
        .collect()
}

/// The decap: an n-channel gate on VDD over diffusion on VSS and a p-channel gate on VSS over
/// diffusion on VDD, each gate as long as the cell allows. Each gate reaches the far rail
/// through a poly riser at one end of the cell, so Metal1 stays next to the rails.
pub fn draw_decap(tech: &Tech, sites: u32) -> Result<Cell, Error> {
    crate::in_range("av_decap", sites, &DECAP_SITES)?;
    let name = format!("av_decap_{}", sites);
    let w = &tech.wells;
    let mut cell = Cell::new(&name, sites as i64 * tech.site_width(), tech.row_height());
    cell.pins = vec![
        Pin { name: "VDD".into(), direction: Direction::Power },
        Pin { name: "VSS".into(), direction: Direction::Ground },
    ];
    frame(tech, &mut cell);
    psd_area(tech, &mut cell);

    let limits = bounds(tech);
    let (width, height) = (cell.width, cell.height);
    let contact = tech.rule("Cnt.a");
    let half = contact / 2;
    let enclosure = tech.rule("Cnt.c");
    let poly_enclosure = tech.rule("Cnt.d");
    let to_gate = tech.rule("Cnt.f");
    let to_active = tech.rule("Gat.d");
    let endcap = tech.rule("Gat.c");
    let metal_endcap = tech.rule("M1.c1");
    // tabs overlap their contacts by 0.02 um a side, as the stick cells' strips do
    let tab_side = tech.rule("M1.c") + 20;

    // diffusion and poly keep half of Act.b and Gat.b from each side, so the cell abuts itself,
    // and p+ diffusion keeps pSD.c inside the pSD that ends psd_side past the side
    let active_inset = half_up(tech.rule("Act.b")).max(tech.rule("pSD.c") - nm(w.psd_side));
    let riser_inset = half_up(tech.rule("Gat.b"));
    let riser_outer = riser_inset + contact + 2 * poly_enclosure;
    let past_riser = (riser_outer + to_active).max(riser_inset + poly_enclosure + contact + tech.rule("Cnt.e"));
    let end = enclosure + contact + to_gate;
    let column = contact + 2 * to_gate;

    let nmos = Rect::new(active_inset, limits.nmos_bottom, width - past_riser, limits.nmos_bottom + NMOS_WIDTH);
    let pmos = Rect::new(past_riser, limits.pmos_bottom, width - active_inset, limits.pmos_top);
    if nmos.y1 > limits.nmos_top {
        return Err(Error(format!(
            "{}: the n-channel gate is wider than the {} nm its row allows",
            name,
            limits.nmos_top - limits.nmos_bottom
        )));
    }
    let widths = (nmos.height(), pmos.height());
    let Some((n_count, p_count)) = finger_counts(nmos.width(), widths, end, column, tech.rule("Gat.a")) else {
        return Err(Error(format!(
            "{}: no finger count keeps {:.0}% of the capacitance at 1 GHz",
            name,
            MIN_SHARE * 100.0
        )));
    };
    let n_gates = fingers(nmos.x0, nmos.x1, end, column, n_count);
    let p_gates = fingers(pmos.x0, pmos.x1, end, column, p_count);
    let mut devices = schematic("MN", "sg13_lv_nmos", "VDD", "VSS", widths.0, &n_gates);
    devices.extend(schematic("MP", "sg13_lv_pmos", "VSS", "VDD", widths.1, &p_gates));
    cell.devices = Some(devices);
    cell.add(Layer::Activ, nmos);
    cell.add(Layer::Activ, pmos);
    let mut vdd = Vec::new();
    let mut vss = Vec::new();

    // n-channel gates, joined over the diffusion and carried up the left side to VDD
    let strap_low = nmos.y1 + to_active;
    let strap_high = (nmos.y1 + endcap).max(strap_low + tech.rule("Gat.a"));
    for (x0, x1) in &n_gates {
        cell.add(Layer::GatPoly, Rect::new(*x0, nmos.y0 - endcap, *x1, strap_high));
    }
    cell.add(Layer::GatPoly, Rect::new(riser_inset, strap_low, n_gates[n_gates.len() - 1].1, strap_high));
    let contact_top = (nm(w.ntie_bottom) - tech.rule("Cnt.e")).min(nm(w.ntie_bottom) - to_active - poly_enclosure);
    cell.add(Layer::GatPoly, Rect::new(riser_inset, strap_low, riser_outer, contact_top + poly_enclosure));
    let x = (riser_inset + riser_outer) / 2;
    cell.add(Layer::Cont, Rect::new(x - half, contact_top - contact, x + half, contact_top));
    vdd.push(Rect::new(x - half - tab_side, contact_top - contact - metal_endcap, x + half + tab_side, height));

    // p-channel gates, joined under the diffusion and carried down the right side to VSS
    let strap_high_p = pmos.y0 - to_active;
    let strap_low_p = (pmos.y0 - endcap).min(strap_high_p - tech.rule("Gat.a"));
    if strap_low_p - strap_high < tech.rule("Gat.b") {
        return Err(Error(format!("{}: the two gate straps are closer than Gat.b", name)));
    }
    for (x0, x1) in &p_gates {
        cell.add(Layer::GatPoly, Rect::new(*x0, strap_low_p, *x1, pmos.y1 + endcap));
    }
    cell.add(Layer::GatPoly, Rect::new(p_gates[0].0, strap_low_p, width - riser_inset, strap_high_p));
    let contact_bottom = (nm(w.ptie_top) + tech.rule("Cnt.e")).max(nm(w.ptie_top) + to_active + poly_enclosure);
    cell.add(
        Layer::GatPoly,
        Rect::new(width - riser_outer, contact_bottom - poly_enclosure, width - riser_inset, strap_high_p),
    );
    let x = width - (riser_inset + riser_outer) / 2;
    cell.add(Layer::Cont, Rect::new(x - half, contact_bottom, x + half, contact_bottom + contact));
    vss.push(Rect::new(x - half - tab_side, 0, x + half + tab_side, contact_bottom + contact + metal_endcap));

    // one source/drain contact a column, next to the device's own rail
    for x in contact_columns(tech, &nmos, &n_gates) {
        let low = nmos.y0 + enclosure;
        cell.add(Layer::Cont, Rect::new(x - half, low, x + half, low + contact));
        vss.push(Rect::new(x - half - tab_side, 0, x + half + tab_side, low + contact + metal_endcap));
    }
    for x in contact_columns(tech, &pmos, &p_gates) {
        let high = pmos.y1 - enclosure;
        cell.add(Layer::Cont, Rect::new(x - half, high - contact, x + half, high));
        vdd.push(Rect::new(x - half - tab_side, high - contact - metal_endcap, x + half + tab_side, height));
    }
    for tab in merge_tabs(tech, vdd) {
        cell.metal("VDD", tab);
    }
    for tab in merge_tabs(tech, vss) {
        cell.metal("VSS", tab);
    }

    spacing(tech, &cell)?;
    connected(&cell)?;
    cell.mark_pins();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tests::tech;

    /// Poly over diffusion.
    fn gates(cell: &Cell) -> Vec<Rect> {
        let mut gates = Vec::new();
        for poly in cell.on(Layer::GatPoly) {
            for active in cell.on(Layer::Activ) {
                let (p, a) = (poly.rect, active.rect);
                if p.x0.max(a.x0) < p.x1.min(a.x1) && p.y0.max(a.y0) < p.y1.min(a.y1) {
                    gates.push(Rect::new(p.x0.max(a.x0), p.y0.max(a.y0), p.x1.min(a.x1), p.y1.min(a.y1)));
                }
            }
        }
        gates
    }

    #[test]
    fn site_limits() {
        let tech = tech();
        let err = draw_decap(&tech, DECAP_SITES.start() - 1).unwrap_err();
        assert!(err.0.contains("out of range (5 to 45)"), "{}", err);
        assert!(draw_decap(&tech, DECAP_SITES.end() + 1).is_err());
        for sites in [*DECAP_SITES.start(), *DECAP_SITES.end()] {
            let cell = draw_decap(&tech, sites).unwrap();
            assert_eq!(cell.width, sites as i64 * tech.site_width());
        }
    }

    #[test]
    fn decap_12_is_twelve_sites() {
        let tech = tech();
        let cell = draw_decap(&tech, 12).unwrap();
        assert_eq!(cell.name, "av_decap_12");
        assert_eq!((cell.width, cell.height), (12 * 480, 3780));
        let boundary: Vec<Rect> = cell.on(Layer::PrBoundary).map(|s| s.rect).collect();
        assert_eq!(boundary, vec![Rect::new(0, 0, 5760, 3780)]);
    }

    #[test]
    fn metal_is_only_vdd_and_vss() {
        let tech = tech();
        for sites in [5, 6, 12, 24, 45] {
            let cell = draw_decap(&tech, sites).unwrap();
            for shape in cell.on(Layer::Metal1).chain(cell.on(Layer::Metal1Pin)) {
                assert!(matches!(shape.net.as_deref(), Some("VDD") | Some("VSS")), "{} {:?}", cell.name, shape);
            }
            assert!(cell.on(Layer::Metal1).count() > 2);
        }
    }

    /// Fingers of the n-channel and the p-channel device, by the rows their gates lie in.
    fn counts(cell: &Cell) -> (usize, usize) {
        let gates = gates(cell);
        let n = gates.iter().filter(|g| g.y1 <= 1750).count();
        (n, gates.len() - n)
    }

    fn share(cell: &Cell) -> f64 {
        let (mut kept, mut total) = (0.0, 0.0);
        for gate in gates(cell) {
            let half = if gate.y1 <= 1750 { HALF_SHARE_LENGTH_N } else { HALF_SHARE_LENGTH_P };
            let area = (gate.width() * gate.height()) as f64;
            kept += area * finger_share(gate.width(), half);
            total += area;
        }
        kept / total
    }

    #[test]
    fn fingers_stay_within_the_models() {
        let tech = tech();
        for sites in DECAP_SITES {
            let cell = draw_decap(&tech, sites).unwrap();
            let gates = gates(&cell);
            assert!(gates.iter().all(|g| g.width() <= MAX_GATE_LENGTH), "{}", cell.name);
            assert!(gates.iter().all(|g| g.width() >= tech.rule("Gat.a")), "{}", cell.name);
            assert!(share(&cell) >= MIN_SHARE, "{}", cell.name);
        }
        assert_eq!(fingers(0, 10_680, 340, 380, 1), vec![(340, 10_340)]);
        assert_eq!(fingers(0, 10_690, 340, 380, 2), vec![(340, 5_155), (5_535, 10_350)]);
    }

    /// Where a count goes up, the cell one site narrower with the larger count would hold less
    /// gate area, and the wider one with the smaller count keeps too little at 1 GHz.
    #[test]
    fn finger_choice_where_it_changes() {
        let tech = tech();
        let steps = [(6, (1, 1)), (7, (1, 2)), (9, (1, 2)), (10, (2, 2)), (11, (2, 2)), (12, (2, 3)), (24, (4, 5))];
        for (sites, expected) in steps {
            assert_eq!(counts(&draw_decap(&tech, sites).unwrap()), expected, "{} sites", sites);
        }
        let single = fingers(0, 7 * 480 - 570, 340, 380, 1);
        let length = single[0].1 - single[0].0;
        assert_eq!(length, 2110);
        assert!(finger_share(length, HALF_SHARE_LENGTH_P) < MIN_SHARE);
    }

    #[test]
    fn the_most_gate_area_that_keeps_its_share() {
        let (room, widths, end, column) = (5190, (600, 1240), 340, 380);
        let (n, p) = finger_counts(room, widths, end, column, 130).unwrap();
        let length = |count: i64| (room - 2 * end - (count - 1) * column) / count / 5 * 5;
        let chosen = widths.0 * n * length(n) + widths.1 * p * length(p);
        for other_n in 1..=6 {
            for other_p in 1..=6 {
                let (ln, lp) = (length(other_n), length(other_p));
                let (an, ap) = (widths.0 * other_n * ln, widths.1 * other_p * lp);
                let kept = an as f64 * finger_share(ln, HALF_SHARE_LENGTH_N)
                    + ap as f64 * finger_share(lp, HALF_SHARE_LENGTH_P);
                if kept >= MIN_SHARE * (an + ap) as f64 {
                    assert!(an + ap <= chosen, "{} {}", other_n, other_p);
                }
            }
        }
        assert_eq!((n, p), (2, 3));
        assert!((finger_share(HALF_SHARE_LENGTH_P, HALF_SHARE_LENGTH_P) - 0.5).abs() < 1e-12);
        assert_eq!(finger_counts(600, widths, end, column, 130), None);
    }

    /// sg13g2_decap_8 holds 35.5 fF on 2.84 um2 of gate (w 0.84 + 2.0 um at l 1 um), 12.5 fF
    /// per um2 of gate, so 61 fF needs 61 / 12.5 = 4.88 um2.
    #[test]
    fn decap_12_gate_area() {
        let cell = draw_decap(&tech(), 12).unwrap();
        let area = crate::antenna::union_area(&gates(&cell));
        assert!(area > 4_880_000, "{} nm2", area);
        assert_eq!(area, 2 * 600 * 2065 + 3 * 1240 * 1250);
    }
}
