use crate::{connected, contact_row, frame, half_up, spacing, AccessPoint, Cell, Device, Error, Layer, Pin, Rect};
use avrow_stick::Direction;
use avrow_tech::{nm, um, Tech};

/// The kit's dantenna range, the same for w and l (dantenna_minW to dantenna_maxW in
/// sg13g2_tech.json).
pub const DANTENNA_MIN: i64 = 480;
pub const DANTENNA_MAX: i64 = 1_000_000;

/// Recog.diode past the diffusion on every side, as the kit's PCell draws it (dantenna_dov).
pub const RECOG_OVERHANG: i64 = 20;

/// Width of av_antenna_2, the library's antenna cell.
pub const ANTENNA_SITES: u32 = 2;

/// Widest antenna cell, the same as the widest decap.
pub const ANTENNA_MAX_SITES: u32 = *crate::DECAP_SITES.end();

/// A dantenna's size in nm: w along the row, l across it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Diode {
    pub w: i64,
    pub l: i64,
}

/// Where n+ diffusion may lie in the lower half of a cell: `inset` from each side, and from
/// `bottom` to `top`.
struct Room {
    inset: i64,
    bottom: i64,
    top: i64,
}

/// The diffusion keeps Act.b and pSD.d to the p+ tie strip below it and NW.d to the NWell
/// above it. Half of Act.b from each side keeps it clear of the diffusion of a neighbour,
/// which keeps at least as much. The gate rules that `bounds` also keeps (pSD.j, Gat.c) do not
/// apply to a diode.
fn room(tech: &Tech) -> Room {
    let w = &tech.wells;
    Room {
        inset: half_up(tech.rule("Act.b")),
        bottom: (nm(w.ptie_top) + tech.rule("Act.b")).max(nm(w.psd_tie_top) + tech.rule("pSD.d")),
        top: (nm(w.nwell_bottom) - tech.rule("NW.d")).min(nm(w.psd_bottom) - tech.rule("pSD.d")),
    }
}

/// Fewest sites whose cell holds a diode `w` wide.
fn sites_for(tech: &Tech, w: i64) -> i64 {
    let site = tech.site_width();
    (w + 2 * room(tech).inset + site - 1) / site
}

/// The largest diode a cell of `sites` holds.
pub fn largest_diode(tech: &Tech, sites: u32) -> Diode {
    let room = room(tech);
    Diode { w: sites as i64 * tech.site_width() - 2 * room.inset, l: room.top - room.bottom }
}

/// Name of a sized cell: its sites, then w and l in um with p for the point and at least two
/// decimals (av_antenna_4_w1p20_l0p80).
pub fn antenna_name(sites: u32, diode: Diode) -> String {
    let tag = |value: i64| {
        let digits = format!("{:03}", value % 1000);
        let digits = digits.strip_suffix('0').unwrap_or(&digits);
        format!("{}p{}", value / 1000, digits)
    };
    format!("av_antenna_{}_w{}_l{}", sites, tag(diode.w), tag(diode.l))
}

/// Checks a requested size against the kit's range, the grid and the row, and gives the
/// sites that hold it.
fn sites_holding(tech: &Tech, diode: Diode) -> Result<u32, Error> {
    for (name, value) in [("w", diode.w), ("l", diode.l)] {
        if !(DANTENNA_MIN..=DANTENNA_MAX).contains(&value) {
            return Err(Error(format!(
                "av_antenna: {} {} um is outside the kit's dantenna range ({} to {} um)",
                name,
                um(value),
                um(DANTENNA_MIN),
                um(DANTENNA_MAX)
            )));
        }
        if value % 5 != 0 {
            return Err(Error(format!("av_antenna: {} {} um is off the 5 nm grid", name, um(value))));
        }
    }
    let longest = largest_diode(tech, ANTENNA_SITES).l;
    if diode.l > longest {
        return Err(Error(format!(
            "av_antenna: l {} um is longer than the {} um that the row holds between the tie strip and the NWell",
            um(diode.l),
            um(longest)
        )));
    }
    let sites = sites_for(tech, diode.w);
    if sites > ANTENNA_MAX_SITES as i64 {
        return Err(Error(format!(
            "av_antenna: w {} um needs {} sites, more than the {} an antenna cell may take ({} um at most)",
            um(diode.w),
            sites,
            ANTENNA_MAX_SITES,
            um(largest_diode(tech, ANTENNA_MAX_SITES).w)
        )));
    }
    Ok(sites as u32)
}

/// The antenna cell: an n+ diffusion in the substrate under Recog.diode, which the kit's LVS
/// deck extracts as a dantenna from A to VSS. With no size it is av_antenna_2 with the
/// largest diode two sites hold; a given size goes into the fewest sites that hold it.
pub fn draw_antenna(tech: &Tech, size: Option<Diode>) -> Result<Cell, Error> {
    let (sites, diode, name) = match size {
        None => (ANTENNA_SITES, largest_diode(tech, ANTENNA_SITES), format!("av_antenna_{}", ANTENNA_SITES)),
        Some(diode) => {
            let sites = sites_holding(tech, diode)?;
            (sites, diode, antenna_name(sites, diode))
        }
    };
    let mut cell = Cell::new(&name, sites as i64 * tech.site_width(), tech.row_height());
    cell.pins = vec![
        Pin { name: "A".into(), direction: Direction::Input },
        Pin { name: "VDD".into(), direction: Direction::Power },
        Pin { name: "VSS".into(), direction: Direction::Ground },
    ];
    frame(tech, &mut cell);

    // diffusion centred in the room, on the 5 nm grid
    let room = room(tech);
    let x0 = (cell.width - diode.w) / 2 / 5 * 5;
    let y0 = room.bottom + (room.top - room.bottom - diode.l) / 2 / 5 * 5;
    let active = Rect::new(x0, y0, x0 + diode.w, y0 + diode.l);
    cell.add(Layer::Activ, active);
    cell.add(Layer::RecogDiode, active.grown(RECOG_OVERHANG));
    cell.devices = Some(vec![Device::Diode {
        name: "D0".into(),
        model: "dantenna".into(),
        anode: "VSS".into(),
        cathode: "A".into(),
        w: diode.w,
        l: diode.l,
    }]);

    // contacts keep their Metal1 M1.e from the rail, which is wide and runs alongside
    let contact = tech.rule("Cnt.a");
    let half = contact / 2;
    let endcap = tech.rule("M1.c1");
    let rail = nm(tech.rails.width) / 2;
    let floor = rail + tech.rule("M1.b").max(tech.rule("M1.e")) + endcap - tech.rule("Cnt.c");
    let rows = contact_row(tech, active.y0.max(floor), active.y1);
    let columns = contact_row(tech, active.x0, active.x1);
    if rows.is_empty() || columns.is_empty() {
        return Err(Error(format!("{}: no room for a contact on the diode", name)));
    }
    for y in &rows {
        for x in &columns {
            cell.add(Layer::Cont, Rect::centred(*x, *y, half, half));
        }
    }
    let cover = Rect::new(
        columns[0] - half - endcap,
        rows[0] - half - endcap,
        columns[columns.len() - 1] + half + endcap,
        rows[rows.len() - 1] + half + endcap,
    );

    // two Via1 landings on the Metal2 track nearest the diode's middle, on the two usable
    // Metal1 tracks nearest it, joined into the pin
    let (half_x, half_y) = tech.via1_landing();
    let (m1, m2) = (tech.m1_pitch(), tech.m2_pitch());
    let metal2_tracks = 1..=(cell.width - 1) / m2;
    let middle = (active.x0 + active.x1) / 2;
    let track = ((middle + m2 / 2) / m2).clamp(*metal2_tracks.start(), *metal2_tracks.end());
    let mut nearest: Vec<i64> = tech.access_tracks().collect();
    nearest.sort_by_key(|j| ((j * m1) - (active.y0 + active.y1) / 2).abs());
    let (low, high) = (nearest[0].min(nearest[1]), nearest[0].max(nearest[1]));
    let spine = Rect::new(track * m2 - half_x, low * m1 - half_y, track * m2 + half_x, high * m1 + half_y);
    let metal = cover.union(&spine);
    cell.metal("A", metal);

    for j in tech.access_tracks() {
        for k in metal2_tracks.clone() {
            let (x, y) = (k * m2, j * m1);
            if metal.contains(&Rect::centred(x, y, half_x, half_y)) {
                cell.add_access(AccessPoint { pin: "A".into(), x, y, metal1: j, metal2: k });
            }
        }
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

    fn diode(w: i64, l: i64) -> Option<Diode> {
        Some(Diode { w, l })
    }

    fn active(cell: &Cell) -> Vec<Rect> {
        let ptie_top = nm(tech().wells.ptie_top);
        cell.on(Layer::Activ).map(|s| s.rect).filter(|r| r.y0 > ptie_top && r.y1 < cell.height / 2).collect()
    }

    #[test]
    fn library_cell_is_two_sites_with_the_largest_diode() {
        let tech = tech();
        let cell = draw_antenna(&tech, None).unwrap();
        assert_eq!(cell.name, "av_antenna_2");
        assert_eq!((cell.width, cell.height), (960, 3780));
        assert_eq!(active(&cell), vec![Rect::new(105, 360, 855, 1440)]);
        assert_eq!(largest_diode(&tech, 2), Diode { w: 750, l: 1080 });

        // any wider or longer and the rules or the kit's range refuse it
        assert!(draw_antenna(&tech, diode(750, 1080)).unwrap().width == 960);
        assert!(draw_antenna(&tech, diode(755, 1080)).unwrap().width == 1440);
        assert!(draw_antenna(&tech, diode(750, 1085)).is_err());
    }

    #[test]
    fn least_and_greatest_sizes() {
        let tech = tech();
        let least = draw_antenna(&tech, diode(480, 480)).unwrap();
        assert_eq!(least.name, "av_antenna_2_w0p48_l0p48");
        assert_eq!(active(&least).iter().map(|r| (r.width(), r.height())).collect::<Vec<_>>(), vec![(480, 480)]);

        let widest = largest_diode(&tech, ANTENNA_MAX_SITES);
        assert_eq!(widest, Diode { w: 21_390, l: 1080 });
        let cell = draw_antenna(&tech, Some(widest)).unwrap();
        assert_eq!(cell.name, "av_antenna_45_w21p39_l1p08");
        assert_eq!(cell.width, 45 * 480);
        assert_eq!(active(&cell).iter().map(|r| (r.width(), r.height())).collect::<Vec<_>>(), vec![(21_390, 1080)]);
    }

    #[test]
    fn sizes_past_the_limits_are_refused() {
        let tech = tech();
        let refused = |w: i64, l: i64| draw_antenna(&tech, diode(w, l)).unwrap_err().0;
        let range = "is outside the kit's dantenna range (0.48 to 1000 um)";
        assert_eq!(refused(475, 480), format!("av_antenna: w 0.475 um {}", range));
        assert_eq!(refused(480, 475), format!("av_antenna: l 0.475 um {}", range));
        assert_eq!(refused(1_000_005, 480), format!("av_antenna: w 1000.005 um {}", range));
        assert_eq!(
            refused(21_395, 480),
            "av_antenna: w 21.395 um needs 46 sites, more than the 45 an antenna cell may take (21.39 um at most)"
        );
        assert_eq!(
            refused(480, 1085),
            "av_antenna: l 1.085 um is longer than the 1.08 um that the row holds between the tie strip and the NWell"
        );
        assert_eq!(refused(481, 480), "av_antenna: w 0.481 um is off the 5 nm grid");
        assert_eq!(refused(480, 602), "av_antenna: l 0.602 um is off the 5 nm grid");
    }

    #[test]
    fn fewest_sites_and_the_name() {
        let tech = tech();
        for (w, sites) in [(480, 2), (750, 2), (755, 3), (1200, 3), (1230, 3), (1235, 4)] {
            let cell = draw_antenna(&tech, diode(w, 800)).unwrap();
            assert_eq!(cell.width, sites * 480, "w {}", w);
        }
        assert_eq!(antenna_name(4, Diode { w: 1200, l: 800 }), "av_antenna_4_w1p20_l0p80");
        assert_eq!(antenna_name(2, Diode { w: 485, l: 1000 }), "av_antenna_2_w0p485_l1p00");
    }

    #[test]
    fn diffusion_area_is_w_times_l_and_belongs_to_a() {
        let tech = tech();
        for size in [None, diode(480, 480), diode(485, 1075), diode(1200, 800), diode(21_390, 1080)] {
            let cell = draw_antenna(&tech, size).unwrap();
            let expected = size.unwrap_or(largest_diode(&tech, 2));
            let areas = crate::antenna(&cell).unwrap();
            assert_eq!(areas["A"].diffusion, expected.w * expected.l, "{}", cell.name);
            assert_eq!(areas["A"].gate, 0, "{}", cell.name);
        }
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        let tech = tech();
        for size in [diode(485, 1075), diode(755, 485), diode(1205, 995), diode(21_385, 485)] {
            let cell = draw_antenna(&tech, size).unwrap();
            for shape in &cell.shapes {
                let r = shape.rect;
                assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % 5 == 0), "{}: {:?}", cell.name, shape);
            }
        }
    }

    #[test]
    fn recognition_overhangs_the_diffusion() {
        let cell = draw_antenna(&tech(), None).unwrap();
        let recog: Vec<Rect> = cell.on(Layer::RecogDiode).map(|s| s.rect).collect();
        assert_eq!(recog, vec![Rect::new(85, 340, 875, 1460)]);
        assert!(cell.on(Layer::PSD).all(|s| s.rect.gap(&recog[0]) > 0));
        assert!(cell.on(Layer::NWell).all(|s| s.rect.gap(&recog[0]) > 0));
    }

    #[test]
    fn a_has_two_access_points_on_inner_tracks() {
        let tech = tech();
        for size in [None, diode(480, 480), diode(755, 480), diode(1200, 1080), diode(21_390, 1080)] {
            let cell = draw_antenna(&tech, size).unwrap();
            let points = cell.access();
            assert!(points.len() >= 2, "{}: {:?}", cell.name, points);
            let last = cell.width / tech.m2_pitch();
            for point in points {
                assert_eq!(point.pin, "A");
                assert!(tech.access_tracks().contains(&point.metal1), "{:?}", point);
                assert!(point.metal2 >= 1 && point.metal2 < last, "{:?}", point);
            }
        }
        let cell = draw_antenna(&tech, None).unwrap();
        let places: Vec<(i64, i64)> = cell.access().iter().map(|p| (p.x, p.y)).collect();
        assert_eq!(places, vec![(480, 840), (480, 1260)]);
    }

    #[test]
    fn metal_of_a_keeps_clear_of_the_rail() {
        let tech = tech();
        for size in [None, diode(480, 480), diode(21_390, 1080)] {
            let cell = draw_antenna(&tech, size).unwrap();
            let a: Vec<Rect> =
                cell.on(Layer::Metal1).filter(|s| s.net.as_deref() == Some("A")).map(|s| s.rect).collect();
            assert_eq!(a.len(), 1);
            assert!(a[0].y0 - nm(tech.rails.width) / 2 >= tech.rule("M1.e"), "{}: {:?}", cell.name, a[0]);
            assert!(a[0].x0 >= tech.rule("M1.b") / 2 && cell.width - a[0].x1 >= tech.rule("M1.b") / 2);
        }
    }
}
