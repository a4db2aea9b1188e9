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
    avrow_in(&root(), arguments, &[])
}

/// Runs avrow in `folder` with the variables `unset` taken out of its environment.
fn avrow_in(folder: &Path, arguments: &[&str], unset: &[&str]) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_avrow"));
    command.args(arguments).current_dir(folder);
    for name in unset {
        command.env_remove(name);
    }
    let output = command.output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

fn listing(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder)
        .map(|entries| entries.map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect())
        .unwrap_or_default();
    names.sort();
    names
}

/// Each case must fail, say what it is given to say, and leave `out` empty.
fn refused_writing_nothing(cases: &[(Vec<&str>, &str)], out: &Path) {
    for (arguments, says) in cases {
        let (ok, err) = avrow(arguments);
        assert!(!ok, "{:?} passed", arguments);
        assert!(err.contains(says), "{:?} said {}", arguments, err);
        assert!(listing(out).is_empty(), "{:?} wrote {:?}", arguments, listing(out));
    }
}

#[test]
fn draws_each_cell() {
    let out = scratch("each");
    for kind in ["tap", "tiehi", "tielo", "spare"] {
        let (ok, err) = avrow(&["cell", kind, "-o", out.to_str().unwrap()]);
        assert!(ok, "{}", err);
    }
    let generated: [&[&str]; 2] = [&["cell", "decap", "--sites", "12"], &["cell", "tap", "--labelled", "--sites", "3"]];
    for arguments in generated {
        let (ok, err) = avrow(&[arguments, &["-o", out.to_str().unwrap()]].concat());
        assert!(ok, "{}", err);
    }
    assert_eq!(
        listing(&out),
        [
            "av_decap_12.cdl",
            "av_decap_12.gds",
            "av_decap_12.lef",
            "av_spare_x2n2.gds",
            "av_spare_x2n2.lef",
            "av_tap.gds",
            "av_tap.lef",
            "av_tap_labelled.gds",
            "av_tap_labelled.lef",
            "av_tiehi.gds",
            "av_tiehi.lef",
            "av_tielo.gds",
            "av_tielo.lef"
        ]
    );
}

/// The top cell of a GDS and the macro of a LEF, each the cell's name.
fn names_in(folder: &Path, file: &str) -> (String, String) {
    let gds = gds21::GdsLibrary::load(folder.join(format!("{}.gds", file))).unwrap();
    let lef = std::fs::read_to_string(folder.join(format!("{}.lef", file))).unwrap();
    let tops: Vec<String> = gds.structs.iter().map(|s| s.name.to_string()).collect();
    assert_eq!(tops.len(), 1, "{}.gds holds {:?}", file, tops);
    let macro_line = lef.lines().find(|line| line.starts_with("MACRO ")).unwrap_or_default();
    (tops[0].clone(), macro_line.trim_start_matches("MACRO ").trim().to_string())
}

#[test]
fn each_tap_width_has_a_name_of_its_own() {
    let out = scratch("tap_widths");
    let folder = out.to_str().unwrap();
    let cases: [(&[&str], &str); 4] = [
        (&["--sites", "2"], "av_tap_2"),
        (&["--sites", "3"], "av_tap"),
        (&["--labelled", "--sites", "2"], "av_tap_labelled_2"),
        (&["--labelled"], "av_tap_labelled"),
    ];
    for (options, name) in cases {
        let (ok, err) = avrow(&[&["cell", "tap"], options, &["-o", folder]].concat());
        assert!(ok, "{}", err);
        assert_eq!(names_in(&out, name), (name.to_string(), name.to_string()), "{:?}", options);
    }
    assert_eq!(
        listing(&out),
        [
            "av_tap.gds",
            "av_tap.lef",
            "av_tap_2.gds",
            "av_tap_2.lef",
            "av_tap_labelled.gds",
            "av_tap_labelled.lef",
            "av_tap_labelled_2.gds",
            "av_tap_labelled_2.lef"
        ]
    );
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
        (vec!["cell", "tap", "--sites", "99999999999", "-o", target], "out of range"),
        (vec!["cell", "tap", "--sites", "-1", "-o", target], "not a whole number"),
        (vec!["cell", "tiehi", "--sites", "3", "-o", target], "fixed width"),
        (vec!["cell", "tiehi", "--labelled", "-o", target], "--labelled is for the tap"),
        (vec!["cell", "tap", "--labelled", "--sites", "4", "-o", target], "out of range"),
        (vec!["cell", "spare", "--sites", "12", "-o", target], "fixed width"),
        (vec!["cell", "decap", "-o", target], "needs --sites"),
        (vec!["cell", "decap", "--sites", "4", "-o", target], "out of range"),
        (vec!["cell", "decap", "--sites", "46", "-o", target], "out of range"),
        (vec!["cell", "tiehi", "--cells", "tests/cases/no_such_folder", "-o", target], "cannot read"),
        (vec!["cell", "tiehi", "--cells", garbled.to_str().unwrap(), "-o", target], "av_tiehi.sym:"),
        (vec!["cell", "tiehi", "--tech", "tests/cases/no_such_tech.toml", "-o", target], "cannot read"),
        (vec!["cell", "tiehi", "--tech", "tests/cases/garbled_tech.toml", "-o", target], "garbled_tech.toml"),
        (vec!["cell", "tiehi"], "needs -o"),
        (vec!["cell", "tiehi", "--colour", "red", "-o", target], "unknown option"),
    ];
    refused_writing_nothing(&cases, &out);
}

#[test]
fn draws_the_antenna() {
    let out = scratch("antenna");
    let folder = out.to_str().unwrap();
    let report = out.join("av_antenna_2.access");
    let (ok, err) = avrow(&["cell", "antenna", "-o", folder, "--report", report.to_str().unwrap()]);
    assert!(ok, "{}", err);
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains("point av_antenna_2 A 0.480 0.840 m1=2 m2=1"), "{}", text);
    assert!(text.contains("pin av_antenna_2 A 2"), "{}", text);
    let lef = std::fs::read_to_string(out.join("av_antenna_2.lef")).unwrap();
    assert!(lef.contains("CLASS CORE ANTENNACELL ;") && lef.contains("ANTENNADIFFAREA 0.81 LAYER Metal1 ;"), "{}", lef);

    let (ok, err) = avrow(&["cell", "antenna", "--w", "1.2", "--l", "0.8", "-o", folder]);
    assert!(ok, "{}", err);
    let lef = std::fs::read_to_string(out.join("av_antenna_3_w1p20_l0p80.lef")).unwrap();
    assert!(lef.starts_with("# generated by `avrow cell antenna --w 1.2 --l 0.8`"), "{}", lef);
    assert!(lef.contains("SIZE 1.44 BY 3.78 ;") && lef.contains("ANTENNADIFFAREA 0.96 LAYER Metal1 ;"), "{}", lef);
    assert_eq!(
        listing(&out),
        [
            "av_antenna_2.access",
            "av_antenna_2.cdl",
            "av_antenna_2.gds",
            "av_antenna_2.lef",
            "av_antenna_3_w1p20_l0p80.cdl",
            "av_antenna_3_w1p20_l0p80.gds",
            "av_antenna_3_w1p20_l0p80.lef"
        ]
    );
    let schematic = std::fs::read_to_string(out.join("av_antenna_3_w1p20_l0p80.cdl")).unwrap();
    assert!(schematic.contains("\nD0 VSS A dantenna w=1.20u l=0.80u\n"), "{}", schematic);
}

#[test]
fn antenna_sizes_past_the_limits_write_nothing() {
    let out = scratch("antenna_bad");
    let target = out.join("cells");
    let target = target.to_str().unwrap();
    let sized = |w: &'static str, l: &'static str| vec!["cell", "antenna", "--w", w, "--l", l, "-o", target];
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (sized("0.475", "0.48"), "w 0.475 um is outside the kit's dantenna range (0.48 to 1000 um)"),
        (sized("0.48", "0.475"), "l 0.475 um is outside the kit's dantenna range"),
        (sized("1000.005", "0.48"), "w 1000.005 um is outside the kit's dantenna range"),
        (sized("21.395", "0.48"), "w 21.395 um needs 46 sites, more than the 45"),
        (sized("0.48", "1.085"), "l 1.085 um is longer than the 1.08 um that the row holds"),
        (sized("0.481", "0.48"), "w 0.481 um is off the 5 nm grid"),
        (sized("0.4875", "0.48"), "--w 0.4875 um is off the 5 nm grid"),
        (sized("0.48", "1e3"), "--l '1e3' is not a length in um"),
        (sized("99999999999999999999", "0.48"), "is outside the kit's dantenna range"),
        (vec!["cell", "antenna", "--w", "0.48", "-o", target], "--w and --l go together"),
        (vec!["cell", "antenna", "--sites", "2", "-o", target], "not --sites"),
        (vec!["cell", "antenna", "--labelled", "-o", target], "--labelled is for the tap"),
        (vec!["cell", "tap", "--w", "0.48", "--l", "0.48", "-o", target], "--w and --l are for the antenna"),
    ];
    refused_writing_nothing(&cases, &out);
}

#[test]
fn wrong_kit_writes_nothing() {
    let out = scratch("kit");
    let file = out.join("tech.toml");
    let (ok, err) = avrow(&["tech", "-o", file.to_str().unwrap(), "--kit", "nokit"]);
    assert!(!ok && err.contains("nokit"), "{}", err);
    // the name is refused before the environment is read
    let (ok, err) =
        avrow_in(&root(), &["tech", "-o", file.to_str().unwrap(), "--kit", "nokit"], &["PDK_ROOT", "FLOW_HOME"]);
    assert!(!ok && err.contains("kit 'nokit' is not known"), "{}", err);
    let empty = root().join("tests/cases/empty_pdk");
    let (ok, err) = avrow(&[
        "tech",
        "-o",
        file.to_str().unwrap(),
        "--pdk-root",
        empty.to_str().unwrap(),
        "--flow-home",
        empty.to_str().unwrap(),
    ]);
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
    assert!(text.starts_with("cell av_tiehi width=1.440 height=3.780\n"), "{}", text);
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

fn read(path: &Path) -> Vec<u8> {
    std::fs::read(path).unwrap_or_else(|e| panic!("{}: {}", path.display(), e))
}

/// Two runs that draw different layouts of av_tap into one folder at once, one of them on a
/// template with wider rails, must leave a GDS and LEF from the same run, and both must
/// succeed. A fixed count of rounds.
#[test]
fn concurrent_runs_leave_a_matching_pair() {
    let out = scratch("concurrent");
    let template = std::fs::read_to_string(root().join("tech/sg13g2.toml")).unwrap();
    let rails = "[rails]\nlayer = \"Metal1\"\nwidth = 0.44\n";
    assert!(template.contains(rails), "the template's rails are not as this test expects");
    let wide = out.join("wide_rails.toml");
    std::fs::write(&wide, template.replace(rails, &rails.replace("0.44", "0.48"))).unwrap();
    let templates = [root().join("tech/sg13g2.toml"), wide];

    let mut reference = Vec::new();
    for (index, template) in templates.iter().enumerate() {
        let folder = out.join(format!("reference{}", index));
        let (ok, err) = avrow(&["cell", "tap", "--tech", template.to_str().unwrap(), "-o", folder.to_str().unwrap()]);
        assert!(ok, "{}", err);
        reference.push((read(&folder.join("av_tap.gds")), read(&folder.join("av_tap.lef"))));
    }
    assert_ne!(reference[0].0, reference[1].0);
    assert_ne!(reference[0].1, reference[1].1);
    let shared = out.join("shared");
    for round in 0..50 {
        let runs: Vec<_> = templates
            .iter()
            .map(|template| {
                Command::new(env!("CARGO_BIN_EXE_avrow"))
                    .args(["cell", "tap", "--tech", template.to_str().unwrap(), "-o", shared.to_str().unwrap()])
                    .current_dir(root())
                    .stderr(std::process::Stdio::piped())
                    .spawn()
                    .unwrap()
            })
            .collect();
        for run in runs {
            let output = run.wait_with_output().unwrap();
            assert!(output.status.success(), "round {}: {}", round, String::from_utf8_lossy(&output.stderr));
        }
        let pair = (read(&shared.join("av_tap.gds")), read(&shared.join("av_tap.lef")));
        assert!(reference.contains(&pair), "round {}: the GDS and LEF come from different runs", round);
        assert_eq!(listing(&shared), ["av_tap.gds", "av_tap.lef"], "round {}", round);
    }
}

#[test]
fn failed_report_writes_nothing() {
    let out = scratch("failed_report");
    let views = out.join("views");
    let report = out.join("nosuch/r.txt");
    let (ok, err) = avrow(&["cell", "tiehi", "-o", views.to_str().unwrap(), "--report", report.to_str().unwrap()]);
    assert!(!ok && err.contains("does not exist"), "{}", err);
    assert!(listing(&out).is_empty(), "{:?}", listing(&out));
}

#[test]
fn folder_in_a_views_place_writes_nothing() {
    let out = scratch("folder_in_place");
    std::fs::create_dir(out.join("av_tiehi.lef")).unwrap();
    let (ok, err) = avrow(&["cell", "tiehi", "-o", out.to_str().unwrap()]);
    assert!(!ok && err.contains("av_tiehi.lef is a folder"), "{}", err);
    assert_eq!(listing(&out), ["av_tiehi.lef"]);
    assert!(listing(&out.join("av_tiehi.lef")).is_empty());
}

/// The spare's report names every signal pin, each with two or more points, and lists each
/// point once.
#[test]
fn route_reports_every_pin() {
    let out = scratch("route");
    let report = out.join("access.txt");
    let sym = root().join("cells/av_spare_x2n2.sym");
    let (ok, err) = avrow(&["route", sym.to_str().unwrap(), "--grid", "m1m2", "--report", report.to_str().unwrap()]);
    assert!(ok, "{}", err);
    let text = std::fs::read_to_string(&report).unwrap();
    for pin in ["A", "B", "C", "D", "X", "Y", "L_LO"] {
        let line = text
            .lines()
            .find(|l| l.starts_with(&format!("pin av_spare_x2n2 {} ", pin)))
            .unwrap_or_else(|| panic!("no pin {}", pin));
        let count: usize = line.rsplit(' ').next().unwrap().parse().unwrap();
        assert!(count >= 2, "{}", line);
        assert_eq!(text.lines().filter(|l| l.starts_with(&format!("point av_spare_x2n2 {} ", pin))).count(), count);
    }
    let mut points: Vec<&str> = text.lines().filter(|l| l.starts_with("point")).collect();
    let all = points.len();
    points.sort();
    points.dedup();
    assert_eq!(points.len(), all);
    assert_eq!(listing(&out), ["access.txt"]);
}

#[test]
fn route_refuses_bad_input_and_writes_nothing() {
    let out = scratch("route_bad");
    let report = out.join("access.txt");
    let report = report.to_str().unwrap();
    let spare = root().join("cells/av_spare_x2n2.sym");
    let spare = spare.to_str().unwrap();
    let walled = root().join("tests/cases/walled_net/av_walled.sym");
    let garbled = root().join("tests/cases/garbled_sym/av_tiehi.sym");
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (vec!["route", walled.to_str().unwrap(), "--grid", "m1m2", "--report", report], "cannot be connected"),
        (vec!["route", garbled.to_str().unwrap(), "--grid", "m1m2", "--report", report], "av_tiehi.sym:5:"),
        (vec!["route", spare, "--grid", "m2m3", "--report", report], "only m1m2"),
        (vec!["route", spare, "--report", report], "needs --grid"),
        (vec!["route", spare, "--grid", "m1m2"], "needs --report"),
        (
            vec!["route", "tests/cases/no_such.sym", "--grid", "m1m2", "--report", report],
            "cannot read tests/cases/no_such.sym",
        ),
    ];
    refused_writing_nothing(&cases, &out);
}

/// A report named as one of the views is refused, and an earlier set stays as it was.
#[test]
fn report_over_a_view_is_refused() {
    let out = scratch("report_over_view");
    let folder = out.to_str().unwrap();
    let (ok, err) = avrow(&["cell", "tiehi", "-o", folder]);
    assert!(ok, "{}", err);
    let before = (read(&out.join("av_tiehi.gds")), read(&out.join("av_tiehi.lef")));
    for name in ["av_tiehi.gds", "./av_tiehi.lef", "../report_over_view/av_tiehi.gds"] {
        let report = format!("{}/{}", folder, name);
        let (ok, err) = avrow(&["cell", "tiehi", "-o", folder, "--report", &report]);
        assert!(!ok && err.contains("is the same file as"), "{}: {}", name, err);
        assert_eq!((read(&out.join("av_tiehi.gds")), read(&out.join("av_tiehi.lef"))), before, "{}", name);
    }
    assert_eq!(listing(&out), ["av_tiehi.gds", "av_tiehi.lef"]);
}

#[test]
fn cell_and_tech_have_help() {
    for command in [
        vec!["cell", "--help"],
        vec!["tech", "--help"],
        vec!["help", "cell"],
        vec!["route", "--help"],
        vec!["help", "route"],
    ] {
        let (ok, text) = avrow(&command);
        let name = format!("avrow {}", if command[0] == "help" { command[1] } else { command[0] });
        assert!(
            ok && text.starts_with("usage:") && text.contains(&name) && text.contains("-o "),
            "{:?}: {}",
            command,
            text
        );
    }
}

/// Run outside the repository, the default template is not found and the message names the option.
#[test]
fn default_template_names_its_option() {
    let out = scratch("elsewhere");
    let (ok, err) = avrow_in(&out, &["cell", "tiehi", "-o", "views"], &[]);
    assert!(!ok && err.contains("tech/sg13g2.toml") && err.contains("--tech FILE"), "{}", err);
    assert!(listing(&out).is_empty());
}

/// A copy of the kit's files in which one is cut short: avrow tech must stop, name the file
/// in a sentence and write nothing.
#[test]
fn truncated_kit_files_stop_tech() {
    let pdk_root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set"));
    let flow_home = PathBuf::from(std::env::var_os("FLOW_HOME").expect("FLOW_HOME is not set"));
    let kit = "ihp-sg13g2";
    let files = [
        (pdk_root.join(kit), "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
        (pdk_root.join(kit), "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"),
        (pdk_root.join(kit), "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"),
        (pdk_root.join(kit), "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"),
        (flow_home.join("platforms").join(kit), "make_tracks.tcl"),
    ];
    type Cut = fn(&[u8]) -> Vec<u8>;
    let cases: [(usize, Cut, &str); 4] = [
        (1, |b| b[..3000].to_vec(), "does not end with END LIBRARY"),
        (0, |b| b[..b.len() / 2].to_vec(), "does not end with END LIBRARY"),
        // the kit's GDS pads to a 2048-byte block after its end-of-library record
        (2, |b| b[..b.len() - 4].to_vec(), "cut short: its padding"),
        (2, |b| b[..b.len() / 2 + 1].to_vec(), "cut short"),
    ];
    for (round, (which, cut, says)) in cases.iter().enumerate() {
        let out = scratch(&format!("truncated{}", round));
        let copy_pdk = out.join("pdk");
        let copy_flow = out.join("flow");
        for (k, (base, relative)) in files.iter().enumerate() {
            let under = if k == 4 { copy_flow.join("platforms").join(kit) } else { copy_pdk.join(kit) };
            let target = under.join(relative);
            std::fs::create_dir_all(target.parent().unwrap()).unwrap();
            let bytes = read(&base.join(relative));
            std::fs::write(&target, if k == *which { cut(&bytes) } else { bytes }).unwrap();
        }
        let file = out.join("tech.toml");
        let arguments = [
            "tech",
            "-o",
            file.to_str().unwrap(),
            "--pdk-root",
            copy_pdk.to_str().unwrap(),
            "--flow-home",
            copy_flow.to_str().unwrap(),
        ];
        let (ok, err) = avrow(&arguments);
        let name = Path::new(files[*which].1).file_name().unwrap().to_str().unwrap();
        assert!(!ok, "{} cut short passed", name);
        assert!(err.contains(name) && err.contains(says), "{}: {}", name, err);
        assert!(!err.contains("Boxed(") && !err.contains("kind:"), "{}", err);
        assert!(!file.exists());
    }
}

#[test]
fn corner_is_checked_before_drawing() {
    let out = scratch("corner_bad");
    let target = out.join("cells");
    let target = target.to_str().unwrap();
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (vec!["cell", "tiehi", "--corner", "nokit", "-o", target], "unknown corner 'nokit'"),
        (vec!["cell", "tiehi", "--corner", "typ,slow", "-o", target], "one corner"),
        (
            vec!["cell", "tiehi", "--corner", "typ", "--char", "tests/cases/no_such_char.py", "-o", target],
            "cannot read the characteriser",
        ),
        (vec!["cell", "tiehi", "-o", target, "--corner"], "--corner needs a value"),
    ];
    refused_writing_nothing(&cases, &out);
}

#[test]
fn corner_writes_liberty_and_datasheet() {
    let out = scratch("corner");
    let (ok, err) = avrow(&["cell", "tielo", "--corner", "slow", "-o", out.to_str().unwrap()]);
    assert!(ok, "{}", err);
    assert_eq!(listing(&out), ["av_tielo.gds", "av_tielo.lef", "av_tielo.md", "av_tielo_slow_1p08V_125C.lib"]);
    let liberty = std::fs::read_to_string(out.join("av_tielo_slow_1p08V_125C.lib")).unwrap();
    assert!(
        liberty.contains("library (avrow_slow_1p08V_125C)") && liberty.contains("function : \"0\";"),
        "{}",
        liberty
    );
}

/// The id of a process that has ended: a child started and waited for.
fn ended_pid() -> u32 {
    let mut child = Command::new("true").spawn().unwrap();
    let pid = child.id();
    child.wait().unwrap();
    pid
}

#[test]
fn leftovers_of_ended_runs_are_removed() {
    let out = scratch("leftovers");
    let dead = format!(".avrow-{}-0", ended_pid());
    let live = format!(".avrow-{}-0", std::process::id());
    for name in [&dead, &live] {
        std::fs::create_dir(out.join(name)).unwrap();
        std::fs::write(out.join(name).join("0.new"), b"part").unwrap();
    }
    let (ok, err) = avrow(&["cell", "tap", "-o", out.to_str().unwrap()]);
    assert!(ok, "{}", err);
    assert_eq!(listing(&out), [live.as_str(), "av_tap.gds", "av_tap.lef"]);
    assert!(!err.contains("could not remove"), "{}", err);
}

#[test]
fn a_leftover_name_that_is_a_file_is_named_and_kept() {
    let out = scratch("leftover_file");
    let name = format!(".avrow-{}-1", ended_pid());
    std::fs::write(out.join(&name), b"not a folder").unwrap();
    let (ok, err) = avrow(&["cell", "tap", "-o", out.to_str().unwrap()]);
    assert!(ok, "{}", err);
    assert!(err.contains("could not remove") && err.contains(&name), "{}", err);
    assert_eq!(listing(&out), [name.as_str(), "av_tap.gds", "av_tap.lef"]);
}
