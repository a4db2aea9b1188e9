use super::*;
use avrow_stick::Direction;
use std::path::Path;

fn tech() -> Tech {
    Tech::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2.toml")).unwrap()
}

fn stick(name: &str) -> Stick {
    avrow_stick::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells").join(format!("{}.sym", name))).unwrap()
}

const CELLS: [&str; 3] = ["av_tiehi", "av_tielo", "av_spare_x2n2"];

#[test]
fn every_signal_pin_has_two_points_on_the_grid() {
    let tech = tech();
    let (half_x, half_y) = tech.via1_landing();
    for name in CELLS {
        let cell = route(&tech, &stick(name)).unwrap_or_else(|e| panic!("{}", e));
        for pin in cell.pins.iter().filter(|p| matches!(p.direction, Direction::Input | Direction::Output)) {
            let count = cell.access().iter().filter(|a| a.pin == pin.name).count();
            assert!(count >= 2, "{} {} has {} points", name, pin.name, count);
        }
        for point in cell.access() {
            assert_eq!((point.x % tech.m2_pitch(), point.y % tech.m1_pitch()), (0, 0), "{} {}", name, point.pin);
            assert!(point.x > 0 && point.x < cell.width, "edge track in {}", name);
            assert!(
                tech.access_tracks().contains(&point.metal1),
                "{} {} on Metal1 track {}",
                name,
                point.pin,
                point.metal1
            );
            let landing = Rect::centred(point.x, point.y, half_x, half_y);
            let pin_metal: Vec<Rect> = cell
                .on(Layer::Metal1)
                .filter(|s| s.net.as_deref() == Some(point.pin.as_str()))
                .map(|s| s.rect)
                .collect();
            assert!(
                covered(&landing, &pin_metal),
                "{} {} landing at {} {} is not in the pin",
                name,
                point.pin,
                point.x,
                point.y
            );
        }
    }
}

#[test]
fn metal_keeps_its_rules() {
    let tech = tech();
    for name in CELLS {
        let cell = route(&tech, &stick(name)).unwrap();
        assert!(avrow_geom::spacing(&tech, &cell).is_ok(), "{}", name);
        let mut nets: Vec<&str> = cell.on(Layer::Metal1).filter_map(|s| s.net.as_deref()).collect();
        nets.sort();
        nets.dedup();
        for net in nets {
            let rects: Vec<Rect> =
                cell.on(Layer::Metal1).filter(|s| s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
            assert!(notch::faults(&tech, &rects).is_empty(), "{} {}", name, net);
        }
    }
}

#[test]
fn the_spare_is_at_most_sixteen_sites() {
    let cell = route(&tech(), &stick("av_spare_x2n2")).unwrap();
    assert!(cell.width <= 16 * 480, "{}", cell.width);
}

#[test]
fn routing_is_repeatable() {
    let tech = tech();
    let first = route(&tech, &stick("av_spare_x2n2")).unwrap();
    let second = route(&tech, &stick("av_spare_x2n2")).unwrap();
    assert_eq!(first, second);
}

#[test]
fn a_walled_net_cannot_be_connected() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/walled_net/av_walled.sym");
    let err = route(&tech(), &avrow_stick::read(&path).unwrap()).unwrap_err();
    assert!(err.0.contains("cannot be connected"), "{}", err);
}

/// A pin whose Metal1 is shut in with one crossing: Metal1 of another net runs along tracks 3
/// and 5 and across Metal2 track 1.
#[test]
fn a_pin_with_one_point_is_refused() {
    let tech = tech();
    let mut cell = Cell::new("av_probe", 1440, 3780);
    cell.metal("VSS", Rect::new(90, 1180, 1350, 1340));
    cell.metal("VSS", Rect::new(90, 2020, 1350, 2180));
    cell.metal("VSS", Rect::new(400, 1180, 560, 2180));
    cell.metal("L", Rect::centred(960, 1680, 145, 105));
    let mut router = Router::new(&tech, cell, vec![]);
    let err = router.access("L").unwrap_err();
    assert!(err.0.contains("pin L has 1 access point,"), "{}", err);
    assert_eq!(router.cell.access().len(), 1);
}

#[test]
fn notches_and_necks_are_found() {
    let tech = tech();
    // two pieces of one net 0.10 apart, and the same pieces bridged
    let apart = [Rect::new(0, 0, 160, 1000), Rect::new(260, 0, 420, 1000)];
    assert_eq!(notch::faults(&tech, &apart).len(), 1);
    let bridged = [apart[0], apart[1], Rect::new(0, 840, 420, 1000)];
    assert_eq!(notch::faults(&tech, &bridged).len(), 1, "the U between the legs is still a notch");
    let filled = [apart[0], apart[1], Rect::new(0, 0, 420, 1000)];
    assert!(notch::faults(&tech, &filled).is_empty());
    // a wire meeting a strip over 0.10 only
    let neck = [Rect::new(0, 0, 200, 260), Rect::new(100, 200, 260, 1000)];
    assert_eq!(notch::faults(&tech, &neck).len(), 1);
    let square = [Rect::new(0, 0, 200, 260), Rect::new(20, 200, 180, 1000)];
    assert!(notch::faults(&tech, &square).is_empty());
    // corners that touch
    let corner = [Rect::new(0, 0, 160, 160), Rect::new(160, 160, 320, 320)];
    assert_eq!(notch::faults(&tech, &corner).len(), 1);
}

#[test]
fn union_area_counts_overlap_once() {
    assert_eq!(union_area(&[Rect::new(0, 0, 100, 100), Rect::new(50, 0, 150, 100)]), 15000);
    assert_eq!(union_area(&[]), 0);
    assert!(covered(&Rect::new(10, 10, 140, 90), &[Rect::new(0, 0, 100, 100), Rect::new(100, 0, 150, 100)]));
    assert!(!covered(&Rect::new(10, 10, 160, 90), &[Rect::new(0, 0, 100, 100), Rect::new(100, 0, 150, 100)]));
}
