use super::*;
use avrow_tech::Tech;
use std::path::Path;

fn tech() -> Tech {
    Tech::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2.toml")).unwrap()
}

fn stick(name: &str) -> Stick {
    avrow_stick::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells").join(name).join(format!("{}.sym", name))).unwrap()
}

#[test]
fn ties_are_three_sites() {
    let tech = tech();
    for name in ["av_tiehi", "av_tielo"] {
        let cell = draw_stick(&tech, &stick(name)).unwrap();
        assert_eq!((cell.width, cell.height), (1440, 3780), "{}", name);
    }
}

#[test]
fn access_points_sit_on_both_grids() {
    let tech = tech();
    for name in ["av_tiehi", "av_tielo"] {
        let cell = draw_stick(&tech, &stick(name)).unwrap();
        assert!(cell.access().len() >= 2, "{}", name);
        let (half_x, half_y) = tech.via1_landing();
        for point in cell.access() {
            assert_eq!(point.x % tech.m2_pitch(), 0);
            assert_eq!(point.y % tech.m1_pitch(), 0);
            assert!(point.x > 0 && point.x < cell.width, "edge track in {}", name);
            let landing = Rect::centred(point.x, point.y, half_x, half_y);
            let covered = cell
                .on(Layer::Metal1)
                .any(|s| s.net.as_deref() == Some(point.pin.as_str()) && s.rect.contains(&landing));
            assert!(covered, "{} {} landing at {} {} is not in the pin", name, point.pin, point.x, point.y);
        }
    }
}

#[test]
fn pin_with_one_landing_fails() {
    let mut tie = stick("av_tiehi");
    tie.pins[0].metal1 = vec![6];
    let err = draw_stick(&tech(), &tie).unwrap_err();
    assert!(err.0.contains("1 access point"), "{}", err);
}

#[test]
fn edge_and_rail_tracks_are_refused() {
    let tech = tech();
    let mut tie = stick("av_tiehi");
    tie.pins[0].metal2 = 0;
    assert!(draw_stick(&tech, &tie).unwrap_err().0.contains("edge track"));
    let mut tie = stick("av_tiehi");
    tie.pins[0].metal2 = 3;
    assert!(draw_stick(&tech, &tie).is_err());
    let mut tie = stick("av_tiehi");
    tie.pins[0].metal1 = vec![7, 8];
    assert!(draw_stick(&tech, &tie).unwrap_err().0.contains("track 8"));
    let mut tie = stick("av_tiehi");
    tie.pins[0].metal1 = vec![1, 2];
    assert!(draw_stick(&tech, &tie).unwrap_err().0.contains("track 1"));
}

#[test]
fn crowded_metal_fails() {
    let mut tie = stick("av_tiehi");
    tie.gates[0].track = 6;
    let err = draw_stick(&tech(), &tie).unwrap_err();
    assert!(err.0.contains("M1.b"), "{}", err);
}

#[test]
fn net_in_two_pieces_fails() {
    let text = "cell t\nsites 6\nport VDD power\nport VSS ground\n\
        mos MA nmos column=1 w=0.30 left=VSS gate=A right=Z\n\
        mos MB nmos column=4 w=0.30 left=Z gate=B right=VSS\n";
    let err = draw_stick(&tech(), &avrow_stick::parse(text).unwrap()).unwrap_err();
    assert!(err.0.contains("net Z"), "{}", err);
}

#[test]
fn metal_keeps_spacing() {
    let tech = tech();
    for name in ["av_tiehi", "av_tielo"] {
        let cell = draw_stick(&tech, &stick(name)).unwrap();
        assert!(spacing(&tech, &cell).is_ok());
        for shape in cell.on(Layer::Metal1) {
            assert!(shape.rect.width() >= tech.rule("M1.a") && shape.rect.height() >= tech.rule("M1.a"));
        }
    }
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
}

#[test]
fn tap_site_limits() {
    let tech = tech();
    assert!(draw_tap(&tech, 1).is_err());
    assert!(draw_tap(&tech, 4).is_err());
    for sites in tap::TAP_SITES {
        let cell = draw_tap(&tech, sites).unwrap();
        assert_eq!(cell.width, sites as i64 * 480);
    }
}

#[test]
fn tap_carries_both_recognitions() {
    let cell = draw_tap(&tech(), 3).unwrap();
    let texts: Vec<&str> = cell.labels.iter().filter(|l| l.layer == Layer::Text).map(|l| l.text.as_str()).collect();
    assert_eq!(texts, vec![tap::PTAP1_LABEL, tap::NTAP1_LABEL]);
    assert_eq!(cell.on(Layer::Substrate).count(), 1);
}

/// A landing given twice is one access point, so a pin with only that landing is refused.
#[test]
fn repeated_landing_counts_once() {
    let tech = tech();
    let mut stick = stick("av_tiehi");
    stick.pins[0].metal1 = vec![6, 6];
    let err = draw_stick(&tech, &stick).unwrap_err();
    assert!(err.0.contains("has 1 access point"), "{}", err);
}
