use avrow_geom::{Cell, Layer, Rect};
use avrow_tech::{Error, Tech};

/// Joined over at least `width` across the junction, so the union has no neck there.
pub fn firmly_joined(a: &Rect, b: &Rect, width: i64) -> bool {
    let x = a.x1.min(b.x1) - a.x0.max(b.x0);
    let y = a.y1.min(b.y1) - a.y0.max(b.y0);
    a.joins(b) && (x >= width || y >= width)
}

/// Whether the union of `rects` covers `region` whole.
pub fn covered(region: &Rect, rects: &[Rect]) -> bool {
    let clipped: Vec<Rect> = rects
        .iter()
        .filter(|r| r.x0 < region.x1 && r.x1 > region.x0 && r.y0 < region.y1 && r.y1 > region.y0)
        .map(|r| Rect::new(r.x0.max(region.x0), r.y0.max(region.y0), r.x1.min(region.x1), r.y1.min(region.y1)))
        .collect();
    let (xs, ys) = edges(region, &clipped);
    for pair_x in xs.windows(2) {
        for pair_y in ys.windows(2) {
            let (cx, cy) = (pair_x[0] + pair_x[1], pair_y[0] + pair_y[1]);
            if !clipped.iter().any(|r| 2 * r.x0 <= cx && cx <= 2 * r.x1 && 2 * r.y0 <= cy && cy <= 2 * r.y1) {
                return false;
            }
        }
    }
    true
}

/// Area of the union of `rects`, in nm2.
pub fn union_area(rects: &[Rect]) -> i64 {
    let Some(first) = rects.first() else { return 0 };
    let bound = rects.iter().fold(*first, |a, r| a.union(r));
    let (xs, ys) = edges(&bound, rects);
    let mut area = 0;
    for pair_x in xs.windows(2) {
        for pair_y in ys.windows(2) {
            let (cx, cy) = (pair_x[0] + pair_x[1], pair_y[0] + pair_y[1]);
            if rects.iter().any(|r| 2 * r.x0 <= cx && cx <= 2 * r.x1 && 2 * r.y0 <= cy && cy <= 2 * r.y1) {
                area += (pair_x[1] - pair_x[0]) * (pair_y[1] - pair_y[0]);
            }
        }
    }
    area
}

fn edges(region: &Rect, rects: &[Rect]) -> (Vec<i64>, Vec<i64>) {
    let mut xs = vec![region.x0, region.x1];
    let mut ys = vec![region.y0, region.y1];
    for r in rects {
        xs.extend([r.x0, r.x1].iter().filter(|x| **x > region.x0 && **x < region.x1));
        ys.extend([r.y0, r.y1].iter().filter(|y| **y > region.y0 && **y < region.y1));
    }
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    (xs, ys)
}

/// The space between two rectangles; a touching side or corner gives a 2 nm sliver across it.
fn between(a: &Rect, b: &Rect) -> Rect {
    let span = |a0: i64, a1: i64, b0: i64, b1: i64| {
        let (low, high) = if a1 <= b0 {
            (a1, b0)
        } else if b1 <= a0 {
            (b1, a0)
        } else {
            (a0.max(b0), a1.min(b1))
        };
        if low == high {
            (low - 1, high + 1)
        } else {
            (low, high)
        }
    };
    let (x0, x1) = span(a.x0, a.x1, b.x0, b.x1);
    let (y0, y1) = span(a.y0, a.y1, b.y0, b.y1);
    Rect::new(x0, y0, x1, y1)
}

/// Pairs of one net's shapes closer than M1.b, or touching at a corner, whose space the
/// net's own metal does not fill (a notch or a space fault in the deck), and pairs joined
/// over less than M1.a that the rest of the metal does not widen (a neck, an M1.a fault).
pub fn faults(tech: &Tech, rects: &[Rect]) -> Vec<(Rect, Rect)> {
    let space = tech.rule("M1.b");
    let width = tech.rule("M1.a");
    let mut found = Vec::new();
    for (i, a) in rects.iter().enumerate() {
        for b in &rects[i + 1..] {
            if a.joins(b) {
                if !firmly_joined(a, b, width) && !covered(&neck(a, b, width), rects) {
                    found.push((*a, *b));
                }
                continue;
            }
            if a.gap(b) >= space {
                continue;
            }
            if !covered(&between(a, b), rects) {
                found.push((*a, *b));
            }
        }
    }
    found
}

/// The junction of two joined shapes widened to M1.a each way about its centre.
fn neck(a: &Rect, b: &Rect, width: i64) -> Rect {
    let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    let grow = |low: i64, high: i64| {
        let short = (width - (high - low)).max(0);
        (low - short / 2, high + short - short / 2)
    };
    let (x0, x1) = grow(x0, x1);
    let (y0, y1) = grow(y0, y1);
    Rect::new(x0, y0, x1, y1)
}

pub fn check(tech: &Tech, cell: &Cell, net: &str) -> Result<(), Error> {
    let rects: Vec<Rect> = cell.on(Layer::Metal1).filter(|s| s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
    match faults(tech, &rects).first() {
        None => Ok(()),
        Some((a, b)) => Err(Error(format!(
            "{}: Metal1 of {} leaves a notch or neck between ({} {} {} {}) and ({} {} {} {}) nm",
            cell.name, net, a.x0, a.y0, a.x1, a.y1, b.x0, b.y0, b.x1, b.y1
        ))),
    }
}
