use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

mod common;
use common::{build_in, onrow, scratch};

fn read(path: &Path) -> Vec<u8> {
    std::fs::read(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

#[test]
fn two_builds_are_byte_identical() {
    let (a, b) = (scratch("a"), scratch("b"));
    for dir in [&a, &b] {
        let out = onrow(&["build", "--out", dir.to_str().unwrap(), "hvinv_1", "hvtap", "hvfill_1"]);
        assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    }
    for cell in ["hvinv_1", "hvtap", "hvfill_1"] {
        for (folder, ext) in [("gds", "gds"), ("lef", "lef"), ("cdl", "cdl"), ("verilog", "v")] {
            let name = format!("{folder}/{cell}.{ext}");
            assert_eq!(
                read(&a.join(&name)),
                read(&b.join(&name)),
                "{name} differs between two builds"
            );
        }
    }
    assert_eq!(read(&a.join("lef/onrow_hv33.lef")), read(&b.join("lef/onrow_hv33.lef")));
}

#[test]
fn committed_lef_equals_the_build() {
    let dir = scratch("lef");
    let out = onrow(&["build", "--out", dir.to_str().unwrap(), "hvinv_1", "hvtap", "hvfill_1"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    for name in ["hvinv_1.lef", "hvtap.lef", "hvfill_1.lef", "onrow_hv33.lef"] {
        let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("lef").join(name);
        assert_eq!(
            read(&committed),
            read(&dir.join("lef").join(name)),
            "lef/{name} is stale: run make views"
        );
    }
}

// the rail ties of the CDL are as long as the built cell, which the LEF's SIZE gives
#[test]
fn rail_ties_take_the_compacted_width() {
    let dir = scratch("rail-ties");
    let out = onrow(&["build", "--out", dir.to_str().unwrap(), "hvfill_1", "hvstahl"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    for (cell, sites) in [("hvfill_1", 1), ("hvstahl", 54)] {
        let lef = String::from_utf8(read(&dir.join(format!("lef/{cell}.lef")))).unwrap();
        let size = lef.lines().find(|l| l.trim().starts_with("SIZE")).unwrap();
        let width: f64 = size.split_whitespace().nth(1).unwrap().parse().unwrap();
        assert_eq!((width / 0.48).round() as i64, sites, "{cell}: {size}");
        let cdl = String::from_utf8(read(&dir.join(format!("cdl/{cell}.cdl")))).unwrap();
        for (name, tie) in [
            ("Rrail_ntap VDD well ntap1", "ntap1"),
            ("Rrail_ptap VSS sub! ptap1", "ptap1"),
        ] {
            let line = cdl
                .lines()
                .find(|l| l.starts_with(name))
                .unwrap_or_else(|| panic!("{cell}: no {tie}"));
            let l = line.split_whitespace().find_map(|w| w.strip_prefix("l=")).unwrap();
            let l: f64 = l.trim_end_matches('u').parse().unwrap();
            assert!((l - width).abs() < 1e-9, "{cell}: {line} against {size}");
        }
    }
}

#[test]
fn fingers_build() {
    let (out, dir) = build_in("tests/cases/build", "hvinv_2f");
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    assert!(dir.join("gds/hvinv_2f.gds").exists());
}

#[test]
fn missing_netlist_fails() {
    let (out, _) = build_in("tests/cases/build", "hvnothing");
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("hvnothing.sp"));
}

#[test]
fn unknown_option_and_no_cell_fail() {
    assert!(!onrow(&["build", "--fast", "hvinv_1"]).status.success());
    assert!(!onrow(&["build"]).status.success());
    assert!(!onrow(&["frobnicate"]).status.success());
}

#[test]
fn missing_pdk_root_fails() {
    let out = Command::new(env!("CARGO_BIN_EXE_onrow"))
        .args(["build", "--out", scratch("nopdk").to_str().unwrap(), "hvinv_1"])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env_remove("PDK_ROOT")
        .output()
        .unwrap();
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("PDK_ROOT"));
}

#[test]
fn rules_lists_each_value_with_its_file_and_line() {
    let out = onrow(&["rules"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let text = String::from_utf8_lossy(&out.stdout);
    let m1b = text.lines().find(|l| l.starts_with("M1.b ")).expect("M1.b listed");
    assert!(
        m1b.contains("0.18") && m1b.contains(".json:") && m1b.contains("5_16_metal1.drc:"),
        "{m1b}"
    );
    assert!(text.lines().any(|l| l.starts_with("Gat.a") || l.starts_with("NW.c1")));
    assert!(!text.contains("tapless width"));
}

#[test]
fn xor_of_two_stacks_routes() {
    let (out, _) = build_in("tests/cases/build", "hvxor2_probe");
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
}

#[test]
fn every_signal_pin_holds_a_via_on_a_metal2_track() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("lef/hvinv_1.lef");
    let text = std::fs::read_to_string(&path).unwrap();
    let (site, half_landing) = (480, 145);

    // Metal1 rectangles of each pin, in nm
    let mut rects: BTreeMap<String, Vec<[i64; 4]>> = BTreeMap::new();
    let mut power = Vec::new();
    let (mut pin, mut layer) = (None::<String>, String::new());
    for (i, line) in text.lines().enumerate() {
        let nm = |x: &str| -> i64 {
            let v: f64 = x
                .parse()
                .unwrap_or_else(|_| panic!("{}:{}: {x} is not a number", path.display(), i + 1));
            (v * 1000.0).round() as i64
        };
        match line.split_whitespace().collect::<Vec<_>>().as_slice() {
            ["PIN", name] => pin = Some(name.to_string()),
            ["END", name] if pin.as_deref() == Some(*name) => pin = None,
            ["USE", "POWER" | "GROUND", ";"] => power.extend(pin.clone()),
            ["LAYER", name, ";"] => layer = name.to_string(),
            ["RECT", x0, y0, x1, y1, ";"] => {
                if let (Some(name), "Metal1") = (&pin, layer.as_str()) {
                    rects
                        .entry(name.clone())
                        .or_default()
                        .push([nm(x0), nm(y0), nm(x1), nm(y1)]);
                }
            }
            ["RECT", ..] => panic!("{}:{}: garbled RECT", path.display(), i + 1),
            _ => {}
        }
    }
    for name in &power {
        rects.remove(name);
    }

    assert_eq!(rects.keys().collect::<Vec<_>>(), ["A", "Y"]);
    for (name, pin_rects) in &rects {
        let reach = pin_rects.iter().any(|v| {
            (0..=10)
                .map(|k| k * site)
                .any(|x| v[0] <= x - half_landing && x + half_landing <= v[2])
        });
        assert!(
            reach,
            "pin {name} holds no via landing on a Metal2 track: {pin_rects:?}"
        );
    }
}

/// The width in sites that `onrow build` reports for a cell.
fn sites_of(report: &str, cell: &str) -> Option<i64> {
    let line = report.lines().find(|l| l.starts_with(&format!("{cell}: ")))?;
    line.split(", ").nth(1)?.strip_suffix(" sites")?.parse().ok()
}

// The probe table of the row template note gives these widths.
#[test]
fn two_latch_probe_builds_at_its_width() {
    let (run, _) = build_in("tests/cases/build", "hvstahl2_probe");
    let report = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert_eq!(sites_of(&report, "hvstahl2_probe"), Some(112), "{report}");
}

#[test]
fn flip_flop_probe_builds_at_its_width() {
    let (run, _) = build_in("tests/cases/build", "hvstahlsdff_probe");
    let report = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert_eq!(sites_of(&report, "hvstahlsdff_probe"), Some(186), "{report}");
}

#[test]
fn sites_are_read_from_the_report_line_only() {
    assert_eq!(sites_of("hvx: 1.440 x 6.300 um, 3 sites\n", "hvx"), Some(3));
    assert_eq!(sites_of("hvxy: 1.440 x 6.300 um, 3 sites\n", "hvx"), None);
    assert_eq!(sites_of("hvx: 1.440 x 6.300 um, three sites\n", "hvx"), None);
    assert_eq!(sites_of("", "hvx"), None);
}
