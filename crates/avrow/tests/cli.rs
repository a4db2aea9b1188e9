use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn avrow(arguments: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_avrow")).args(arguments).current_dir(root()).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn listing(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder)
        .map(|entries| entries.map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect())
        .unwrap_or_default();
    names.sort();
    names
}

#[test]
fn draws_each_cell() {
    let out = scratch("each");
    for kind in ["tap", "tiehi", "tielo"] {
        let (ok, err) = avrow(&["cell", kind, "-o", out.to_str().unwrap()]);
        assert!(ok, "{}", err);
    }
    assert_eq!(listing(&out), ["av_tap.gds", "av_tap.lef", "av_tiehi.gds", "av_tiehi.lef", "av_tielo.gds", "av_tielo.lef"]);
}

#[test]
fn bad_input_writes_nothing() {
    let out = scratch("bad");
    let target = out.join("cells");
    let target = target.to_str().unwrap();
    let garbled = root().join("tests/cases/garbled_sym");
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (vec!["cell", "inverter", "-o", target], "unknown cell kind"),
        (vec!["cell", "tap", "--sites", "0", "-o", target], "out of range"),
        (vec!["cell", "tap", "--sites", "4", "-o", target], "out of range"),
        (vec!["cell", "tap", "--sites", "three", "-o", target], "not a whole number"),
        (vec!["cell", "tiehi", "--sites", "3", "-o", target], "fixed width"),
        (vec!["cell", "tiehi", "--cells", "tests/cases/no_such_folder", "-o", target], "cannot read"),
        (vec!["cell", "tiehi", "--cells", garbled.to_str().unwrap(), "-o", target], "av_tiehi.sym:"),
        (vec!["cell", "tiehi", "--tech", "tests/cases/no_such_tech.toml", "-o", target], "cannot read"),
        (vec!["cell", "tiehi", "--tech", "tests/cases/garbled_tech.toml", "-o", target], "garbled_tech.toml"),
        (vec!["cell", "tiehi"], "needs -o"),
        (vec!["cell", "tiehi", "--colour", "red", "-o", target], "unknown option"),
    ];
    for (arguments, says) in cases {
        let (ok, err) = avrow(&arguments);
        assert!(!ok, "{:?} passed", arguments);
        assert!(err.contains(says), "{:?} said {}", arguments, err);
        assert!(listing(&out).is_empty(), "{:?} wrote {:?}", arguments, listing(&out));
    }
}

#[test]
fn wrong_kit_writes_nothing() {
    let out = scratch("kit");
    let file = out.join("tech.toml");
    let (ok, err) = avrow(&["tech", "-o", file.to_str().unwrap(), "--kit", "nokit"]);
    assert!(!ok && err.contains("nokit"), "{}", err);
    let empty = root().join("tests/cases/empty_pdk");
    let (ok, err) = avrow(&["tech", "-o", file.to_str().unwrap(), "--pdk-root", empty.to_str().unwrap(), "--flow-home", empty.to_str().unwrap()]);
    assert!(!ok && err.contains("is missing"), "{}", err);
    assert!(listing(&out).is_empty());
}

#[test]
fn access_report_counts_pins() {
    let out = scratch("report");
    let report = out.join("access.txt");
    let (ok, err) = avrow(&["cell", "tiehi", "-o", out.to_str().unwrap(), "--report", report.to_str().unwrap()]);
    assert!(ok, "{}", err);
    let text = std::fs::read_to_string(report).unwrap();
    assert!(text.contains("point av_tiehi L_HI 0.960 2.520 m1=6 m2=2"), "{}", text);
    assert!(text.contains("pin av_tiehi L_HI 2"), "{}", text);
}

/// The committed template must equal a fresh read of the kit.
#[test]
fn template_matches_the_kit() {
    let out = scratch("template");
    let file = out.join("sg13g2.toml");
    let (ok, err) = avrow(&["tech", "-o", file.to_str().unwrap()]);
    assert!(ok, "avrow tech failed (are PDK_ROOT and FLOW_HOME set?): {}", err);
    let fresh = std::fs::read_to_string(file).unwrap();
    let committed = std::fs::read_to_string(root().join("tech/sg13g2.toml")).unwrap();
    assert_eq!(fresh, committed, "tech/sg13g2.toml differs from a fresh read; run make tech");
}
