use std::path::Path;
use std::time::Instant;

const ROUNDS: u32 = 200;

fn main() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let tech = avrow_tech::Tech::load(&root.join("tech/sg13g2.toml")).expect("tech/sg13g2.toml");
    let cells = root.join("cells");
    let start = Instant::now();
    let mut bytes = 0;
    for _ in 0..ROUNDS {
        for kind in ["tap", "tiehi", "tielo"] {
            let drawn = avrow::draw(&tech, kind, None, &cells).expect(kind);
            bytes += avrow_views::gds_bytes(&drawn.cell).unwrap().len();
            bytes += avrow_views::lef(&drawn.cell, drawn.role).unwrap().len();
        }
    }
    let each = start.elapsed().as_secs_f64() * 1e6 / ROUNDS as f64;
    println!("draw: 3 cells from source to GDS and LEF in {:.0} us a round ({} rounds, {} bytes)", each, ROUNDS, bytes);
}
