use super::*;
use avrow_tech::Tech;
use std::path::Path;

pub(crate) fn tech() -> Tech {
    Tech::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2.toml")).unwrap()
}

fn stick(name: &str) -> Stick {
    avrow_stick::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells").join(format!("{}.sym", name))).unwrap()
}

#[test]
fn ties_are_three_sites() {
    let tech = tech();
    for name in ["av_tiehi", "av_tielo"] {
        let placed = place(&tech, &stick(name)).unwrap();
        assert_eq!((placed.cell.width, placed.cell.height), (1440, 3780), "{}", name);
        assert_eq!(placed.gates.len(), 1);
    }
}

#[test]
fn contacts_sit_between_and_beside_the_gates() {
    let tech = tech();
    let text = "cell t\nsites 6\nport A input\nport Y output\nport VDD power\nport VSS ground\n\
        columns 0.96 1.92\nrow nmos w=0.64 from=0 contacts=1 VSS A m A Y\nrow pmos w=1.00 from=0 right=0.48 Y A VDD A Y\n";
    let placed = place(&tech, &avrow_stick::parse(text).unwrap()).unwrap();
    let contacts: Vec<(i64, i64)> =
        placed.cell.on(Layer::Cont).map(|s| ((s.rect.x0 + s.rect.x1) / 2, (s.rect.y0 + s.rect.y1) / 2)).collect();
    // n-channel: one contact row each at the ends, none on the series node
    assert!(contacts.contains(&(705, 630)) && contacts.contains(&(2175, 630)));
    assert!(!contacts.iter().any(|c| c.0 == 1440 && c.1 < 1000));
    // p-channel: the shared contact between the gates and the wider right end
    assert!(contacts.iter().any(|c| c.0 == 1440 && c.1 > 2000));
    assert!(contacts.iter().any(|c| c.0 == 2400 && c.1 > 2000));
    // columns of one net are joined in poly and share a group
    assert_eq!(placed.gates[0].group, placed.gates[1].group);
}

#[test]
fn placement_refuses_what_the_rules_refuse() {
    let tech = tech();
    let base = "cell t\nsites 6\nport Y output\nport VSS ground\n";
    let err = |rows: &str| place(&tech, &avrow_stick::parse(&format!("{}{}", base, rows)).unwrap()).unwrap_err().0;
    assert!(err("columns 0.96 1.40\nrow nmos w=0.64 from=0 VSS A Y B VSS\n").contains("less than the 480 nm"));
    assert!(err("columns 0.96 1.46\nrow nmos w=0.64 from=0 VSS A Y B VSS\n").contains("needs columns 510 nm apart"));
    assert!(err("columns 0.30\nrow nmos w=0.64 from=0 VSS A Y\n").contains("does not fit inside the cell"));
    assert!(err("columns 0.96\nrow nmos w=0.97 from=0 VSS A Y\n").contains("wider than the 960 nm"));
    assert!(err("columns 0.96\nrow nmos w=0.64 from=0 left=0.25 VSS A Y\n").contains("closer than the 255 nm"));
    assert!(err("columns 0.96\nrow nmos w=0.64 from=0 contacts=3 VSS A Y\n").contains("room for 2 contact rows"));
    assert!(err("columns 0.96 1.92\nrow nmos w=0.64 from=0 VSS A Y\nrow nmos w=0.64 from=1 Y B VSS\n")
        .contains("closer than Act.b"));
}

#[test]
fn gate_heights_keep_clear_of_a_strap() {
    let tech = tech();
    let text = "cell t\nsites 6\nport A input\nport Y output\nport VDD power\nport VSS ground\n\
        columns 0.96 1.92\nrow nmos w=0.64 from=0 VSS A m A Y\nrow pmos w=1.00 from=0 Y A VDD A Y\n";
    let placed = place(&tech, &avrow_stick::parse(text).unwrap()).unwrap();
    let strap = placed.cell.on(Layer::GatPoly).find(|s| s.rect.x0 == 960 && s.rect.x1 == 1920).expect("a strap").rect;
    let middle = (strap.y0 + strap.y1) / 2;
    for y in &placed.gates[0].candidates {
        let offset = (y - middle).abs();
        assert!(offset <= 215 || offset >= 395, "pad at {} leaves a notch against the strap", y);
    }
}

#[test]
fn a_repeated_point_is_kept_once() {
    let mut cell = Cell::new("t", 1440, 3780);
    let point = AccessPoint { pin: "A".into(), x: 960, y: 2520, metal1: 6, metal2: 2 };
    assert!(cell.add_access(point.clone()));
    assert!(!cell.add_access(point));
    assert_eq!(cell.access().len(), 1);
}

#[test]
fn diffusion_stays_inside_the_row() {
    let tech = tech();
    let bounds = bounds(&tech);
    assert_eq!((bounds.nmos_bottom, bounds.nmos_top, bounds.pmos_bottom, bounds.pmos_top), (480, 1440, 2060, 3300));
}

#[test]
fn contact_rows() {
    let tech = tech();
    assert_eq!(contact_row(&tech, 0, 300), vec![150]);
    assert_eq!(contact_row(&tech, 0, 299), Vec::<i64>::new());
    assert_eq!(contact_row(&tech, 0, 640).len(), 2);
    assert_eq!(contact_row(&tech, 0, 639).len(), 1);
    assert_eq!(contact_row(&tech, 0, 305), vec![150]);
    assert_eq!(contact_row(&tech, 0, 485), vec![240]);
}

#[test]
fn tap_site_limits() {
    let tech = tech();
    assert!(draw_tap(&tech, 1, TapForm::Library).is_err());
    assert!(draw_tap(&tech, 4, TapForm::Labelled).is_err());
    for sites in tap::TAP_SITES {
        let cell = draw_tap(&tech, sites, TapForm::Library).unwrap();
        assert_eq!(cell.width, sites as i64 * 480);
    }
}

#[test]
fn tap_names_follow_the_width() {
    let tech = tech();
    let name = |sites, form| draw_tap(&tech, sites, form).unwrap().name;
    assert_eq!(name(3, TapForm::Library), "av_tap");
    assert_eq!(name(2, TapForm::Library), "av_tap_2");
    assert_eq!(name(3, TapForm::Labelled), "av_tap_labelled");
    assert_eq!(name(2, TapForm::Labelled), "av_tap_labelled_2");
    assert!(draw_tap(&tech, 4, TapForm::Library).unwrap_err().0.starts_with("av_tap: site count 4"));
}

fn recognition(cell: &Cell) -> (Vec<&str>, usize) {
    let texts = cell.labels.iter().filter(|l| l.layer == Layer::Text).map(|l| l.text.as_str()).collect();
    (texts, cell.on(Layer::Substrate).count())
}

#[test]
fn labelled_tap_carries_both_recognitions() {
    let cell = draw_tap(&tech(), 3, TapForm::Labelled).unwrap();
    assert_eq!(cell.name, "av_tap_labelled");
    assert_eq!(recognition(&cell), (vec![tap::PTAP1_LABEL, tap::NTAP1_LABEL], 1));
}

#[test]
fn library_tap_ties_as_the_kit_cells_do() {
    let tech = tech();
    let library = draw_tap(&tech, 3, TapForm::Library).unwrap();
    assert_eq!(library.name, "av_tap");
    assert_eq!(recognition(&library), (vec![], 0));

    // the two forms differ in the recognition alone
    let labelled = draw_tap(&tech, 3, TapForm::Labelled).unwrap();
    let drawn = |cell: &Cell| {
        let mut shapes: Vec<(Layer, Rect)> =
            cell.shapes.iter().filter(|s| s.layer != Layer::Substrate).map(|s| (s.layer, s.rect)).collect();
        shapes.sort();
        shapes
    };
    assert_eq!(drawn(&library), drawn(&labelled));
}

#[test]
fn pieces_join_on_sides_not_corners() {
    let side = [Rect::new(0, 0, 100, 100), Rect::new(100, 50, 200, 150)];
    assert_eq!(pieces(&side).len(), 1);
    let corner = [Rect::new(0, 0, 100, 100), Rect::new(100, 100, 200, 200)];
    assert_eq!(pieces(&corner).len(), 2);
    let mut cell = Cell::new("t", 960, 3780);
    cell.metal("A", corner[0]);
    cell.metal("A", corner[1]);
    assert!(connected(&cell).unwrap_err().0.contains("net A"));
}

#[test]
fn tap_n_tie_keeps_clear_of_the_farthest_neighbour_psd() {
    let tech = tech();
    let clearance = nm(tech.wells.psd_reach) + tech.rule("pSD.d1");
    assert_eq!(clearance, 330);
    for sites in TAP_SITES {
        let cell = draw_tap(&tech, sites, TapForm::Library).unwrap();
        let in_well = |r: &Rect| r.y0 >= nm(tech.wells.nwell_bottom);
        // the strip under VDD runs side to side as the kit's does; only the deepened part is held in
        let deepened: Vec<Rect> =
            cell.on(Layer::Activ).map(|s| s.rect).filter(|r| in_well(r) && r.y0 < nm(tech.wells.ntie_bottom)).collect();
        assert_eq!(deepened.len(), 1, "{} sites", sites);
        let r = deepened[0];
        assert!(r.x0 >= clearance && cell.width - r.x1 >= clearance, "{} sites: {:?}", sites, r);
    }
}

/// One diffusion with two gates, the first contacted by A and the second floating; regions
/// contacted by Y (left), nothing (middle) and VSS (right).
fn antenna_probe() -> Cell {
    let mut cell = Cell::new("av_probe", 1440, 3780);
    cell.add(Layer::Activ, Rect::new(0, 1000, 1000, 1640));
    cell.add(Layer::GatPoly, Rect::new(300, 800, 430, 2000));
    cell.add(Layer::GatPoly, Rect::new(600, 800, 730, 2000));
    cell.add(Layer::GatPoly, Rect::new(260, 1790, 470, 2010));
    cell.add(Layer::Cont, Rect::centred(365, 1900, 80, 80));
    cell.metal("A", Rect::centred(365, 1900, 110, 80));
    for (x, net) in [(150, "Y"), (865, "VSS")] {
        cell.add(Layer::Cont, Rect::centred(x, 1320, 80, 80));
        cell.metal(net, Rect::centred(x, 1320, 100, 150));
    }
    cell
}

#[test]
fn antenna_areas_by_hand() {
    let areas = antenna(&antenna_probe()).unwrap();
    assert_eq!(areas["A"], Antenna { gate: 130 * 640, diffusion: 0 });
    assert_eq!(areas["Y"], Antenna { gate: 0, diffusion: 300 * 640 });
    assert_eq!(areas["VSS"], Antenna { gate: 0, diffusion: 270 * 640 });
    assert_eq!(areas.len(), 3, "the floating gate and the bare middle region belong to no net");
}

#[test]
fn antenna_refuses_a_poly_on_two_nets() {
    let mut cell = antenna_probe();
    cell.add(Layer::GatPoly, Rect::new(560, 1790, 770, 2010));
    cell.add(Layer::GatPoly, Rect::new(365, 1900, 665, 1960));
    cell.add(Layer::Cont, Rect::centred(665, 1900, 80, 80));
    cell.metal("B", Rect::centred(665, 1900, 110, 80));
    let error = antenna(&cell).unwrap_err().0;
    assert!(error.contains("poly is contacted by both A and B"), "{}", error);
}
