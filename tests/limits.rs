use onrow::build::Context;
use onrow::limits::{pycell_json, DeviceLimits, LengthRule};
use onrow::netlist::{Direction, Netlist};
use onrow::write;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

mod common;
use common::{build_in, onrow, scratch};

const KIT: &str = "ihp-sg13g2";
const CASES: &str = "tests/cases/netlist/limits";

fn build(cell: &str) -> (Output, PathBuf) {
    build_in(CASES, cell)
}

fn stderr(out: &Output) -> String {
    String::from_utf8_lossy(&out.stderr).into_owned()
}

/// The build stops at the netlist with its file, line and reason, and writes nothing of the cell.
fn fails_at(cell: &str, line: usize, reason: &str) {
    let (out, dir) = build(cell);
    let text = stderr(&out);
    let prefix = format!("onrow: {CASES}/{cell}.sp:{line}: ");
    assert_eq!(out.status.code(), Some(1), "{cell}: {text}");
    assert!(text.starts_with(&prefix), "{text:?} should start with {prefix:?}");
    assert!(text.contains(reason), "{text:?} should contain {reason:?}");
    assert!(!dir.join(format!("gds/{cell}.gds")).exists());
}

fn builds(cell: &str) -> PathBuf {
    let (out, dir) = build(cell);
    assert!(out.status.success(), "{cell}: {}", stderr(&out));
    assert!(dir.join(format!("gds/{cell}.gds")).exists());
    dir
}

fn parse(cell: &str) -> Netlist {
    let path = format!("{CASES}/{cell}.sp");
    Netlist::parse_file(Path::new(&path)).unwrap_or_else(|e| panic!("{path} should parse: {e}"))
}

fn kit() -> Context {
    Context::load(Path::new("templates/hv33.toml")).unwrap()
}

/// Runs the netlist checks of `onrow build` up to and including folding.
fn checked(cell: &str, kit: &Context) -> Result<Netlist, String> {
    let path = format!("{CASES}/{cell}.sp");
    kit.netlist(Path::new(&path)).map(|(_, folded)| folded).map_err(|e| e.0)
}

// LIMITS FROM THE KIT

#[test]
fn limits_come_from_the_json_that_the_pycells_read() {
    let kit = kit();
    assert!(kit.limits.file.ends_with("sg13g2_pycell_lib/sg13g2_tech.json"));
    let n = &kit.limits.nmos;
    let p = &kit.limits.pmos;
    let values = |l: &onrow::limits::MosLimits| {
        [
            l.min_l.value,
            l.max_l.value,
            l.min_w.value,
            l.max_w.value,
            l.max_ng.value,
        ]
    };
    assert_eq!(values(n), [450, 10_000, 300, 10_000, 100]);
    assert_eq!(values(p), [400, 10_000, 300, 10_000, 100]);
    assert!(n.min_l.source.contains("nmosHV_minL") && n.min_l.source.contains("Gat.a3"));
    assert!(p.min_l.source.contains("pmosHV_minL") && p.min_l.source.contains("Gat.a4"));
    assert!(n.max_ng.source.contains("sg13g2_tech.json:"), "{}", n.max_ng.source);
}

#[test]
fn rules_lists_the_device_limits() {
    let out = onrow(&["rules"]);
    assert!(out.status.success(), "{}", stderr(&out));
    let text = String::from_utf8_lossy(&out.stdout);
    assert!(text.lines().any(|l| l.starts_with("Gat.a3 ")), "{text}");
    assert!(text.lines().any(|l| l.starts_with("Gat.a4 ")), "{text}");
    assert!(
        text.contains("sg13_hv_nmos l at least 0.45 um  nmosHV_minL at "),
        "{text}"
    );
    assert!(text.contains("sg13_hv_pmos ng at most 100  pmosHV_maxNG at "), "{text}");
}

fn gate(name: &str, nm: i64) -> LengthRule {
    LengthRule {
        name: name.to_string(),
        nm,
        source: "rules.json:1".to_string(),
    }
}

fn limits_from(case: &str) -> Result<DeviceLimits, String> {
    let path = PathBuf::from(format!("{CASES}/json/{case}"));
    let text = std::fs::read_to_string(&path).unwrap();
    DeviceLimits::parse(&text, &path, &gate("Gat.a3", 450), &gate("Gat.a4", 400)).map_err(|e| e.0)
}

#[test]
fn json_limits_parse() {
    let limits = limits_from("good.json").unwrap();
    assert_eq!(
        limits.nmos.min_l.source,
        format!("nmosHV_minL at {CASES}/json/good.json:8 and Gat.a3 at rules.json:1")
    );
    assert_eq!(
        limits.pmos.max_ng.source,
        format!("pmosHV_maxNG at {CASES}/json/good.json:9")
    );
    let numbers = limits_from("numbers.json").unwrap();
    assert_eq!((numbers.nmos.max_ng.value, numbers.nmos.min_l.value), (100, 450));
    assert_eq!(limits_from("min_at_max.json").unwrap().nmos.min_w.value, 10_000);
}

#[test]
fn json_minimum_length_must_match_gat_a3_and_gat_a4() {
    let message = limits_from("n_min_l_differs.json").unwrap_err();
    assert_eq!(
        message,
        format!(
            "nmosHV_minL at {CASES}/json/n_min_l_differs.json:8 gives 500 nm, but Gat.a3 at rules.json:1 gives 450 nm"
        )
    );
    let message = limits_from("p_min_l_differs.json").unwrap_err();
    assert!(
        message.contains("pmosHV_minL at") && message.contains("gives 450 nm, but Gat.a4"),
        "{message}"
    );
    let message = limits_from("p_min_l_step.json").unwrap_err();
    assert!(
        message.contains("gives 395 nm, but Gat.a4 at rules.json:1 gives 400 nm"),
        "{message}"
    );

    // the other way round: the JSON is right and the rule is one step off
    let path = PathBuf::from(format!("{CASES}/json/good.json"));
    let text = std::fs::read_to_string(&path).unwrap();
    let message = DeviceLimits::parse(&text, &path, &gate("Gat.a3", 455), &gate("Gat.a4", 400))
        .unwrap_err()
        .0;
    assert!(
        message.contains("gives 450 nm, but Gat.a3 at rules.json:1 gives 455 nm"),
        "{message}"
    );
    let message = DeviceLimits::parse(&text, &path, &gate("Gat.a3", 450), &gate("Gat.a4", 395))
        .unwrap_err()
        .0;
    assert!(
        message.contains("gives 400 nm, but Gat.a4 at rules.json:1 gives 395 nm"),
        "{message}"
    );
}

#[test]
fn json_that_is_garbled_or_short_fails() {
    let at = |case: &str| format!("{CASES}/json/{case}");
    assert_eq!(
        limits_from("missing_key.json").unwrap_err(),
        format!("{}: no key pmosHV_maxW in techParams", at("missing_key.json"))
    );
    assert_eq!(
        limits_from("garbled_value.json").unwrap_err(),
        format!(
            "{}:7: garbled nmosHV_minW = 0.30x: 0.30x has an unknown suffix x",
            at("garbled_value.json")
        )
    );
    assert_eq!(
        limits_from("zero_fingers.json").unwrap_err(),
        format!(
            "{}:9: garbled pmosHV_maxNG = 0: 0 is not a whole number of fingers",
            at("zero_fingers.json")
        )
    );
    let message = limits_from("min_above_max.json").unwrap_err();
    assert!(
        message.starts_with(&format!(
            "nmosHV_minW at {}:7 gives 10005 nm, more than",
            at("min_above_max.json")
        )),
        "{message}"
    );
    let message = limits_from("garbled.json").unwrap_err();
    assert!(message.starts_with(&format!("{}:4: ", at("garbled.json"))), "{message}");
    assert_eq!(
        limits_from("no_params.json").unwrap_err(),
        format!("{}: no object techParams", at("no_params.json"))
    );
}

#[test]
fn json_file_is_found_as_sg13_tech_finds_it() {
    let root = Path::new(CASES);
    let found = pycell_json(&root.join("kit_renamed"), KIT).unwrap();
    assert!(
        found.ends_with("sg13g2_pycell_lib/other_tech.json"),
        "{}",
        found.display()
    );

    let message = pycell_json(&root.join("kit_changed"), KIT).unwrap_err().0;
    assert!(
        message.ends_with("sg13_tech.py no longer names its JSON file as onrow expects"),
        "{message}"
    );
    let message = pycell_json(&root.join("kit_path"), KIT).unwrap_err().0;
    assert!(
        message.ends_with("sg13_tech.py no longer sets a plain techName as onrow expects"),
        "{message}"
    );
    let message = pycell_json(&root.join("no_such_kit"), KIT).unwrap_err().0;
    assert!(message.contains("cannot read the PyCell technology"), "{message}");
}

// LENGTHS

#[test]
fn short_gates_fail_at_the_netlist() {
    fails_at(
        "short_both",
        3,
        "XM1: l = 0.13u is below the minimum length 0.45u of sg13_hv_nmos (nmosHV_minL at ",
    );
    fails_at(
        "short_n",
        3,
        "XM1: l = 0.4u is below the minimum length 0.45u of sg13_hv_nmos",
    );
    fails_at("short_n_step", 3, "XM1: l = 0.44u is below the minimum length 0.45u");
    fails_at(
        "short_p_step",
        4,
        "XM2: l = 0.39u is below the minimum length 0.4u of sg13_hv_pmos (pmosHV_minL at ",
    );
    builds("shortest");
}

#[test]
fn each_type_takes_its_own_minimum_length() {
    fails_at(
        "p_length_on_n",
        3,
        "XM1: l = 0.42u is below the minimum length 0.45u of sg13_hv_nmos",
    );
    builds("p_length");
}

#[test]
fn long_gates_fail_at_the_netlist() {
    fails_at(
        "long_n",
        3,
        "XM1: l = 10.01u is above the maximum length 10u of sg13_hv_nmos (nmosHV_maxL at ",
    );
    fails_at(
        "long_p",
        4,
        "XM2: l = 10.01u is above the maximum length 10u of sg13_hv_pmos (pmosHV_maxL at ",
    );
    builds("longest");
}

#[test]
fn gate_length_of_an_odd_count_of_grid_steps_fails() {
    fails_at("odd_length", 3, "XM1: l = 455 nm is an odd count of 5 nm grid steps");
}

// WIDTHS AND FINGERS

#[test]
fn narrow_devices_fail_at_the_netlist() {
    fails_at(
        "narrow_n",
        3,
        "XM1: w = 0.15u is below the minimum width 0.3u of sg13_hv_nmos (nmosHV_minW at ",
    );
    fails_at(
        "narrow_n_step",
        3,
        "XM1: w = 0.29u is below the minimum width 0.3u of sg13_hv_nmos",
    );
    fails_at(
        "narrow_p_step",
        4,
        "XM2: w = 0.29u is below the minimum width 0.3u of sg13_hv_pmos",
    );
    fails_at(
        "narrow_finger",
        3,
        "XM1: w/ng = 0.58u / 2 is below the minimum finger width 0.3u of sg13_hv_nmos",
    );
}

#[test]
fn narrowest_devices_pass_the_netlist_checks() {
    let kit = kit();
    for cell in ["narrowest", "narrowest_fingers"] {
        checked(cell, &kit).unwrap_or_else(|e| panic!("{cell}: {e}"));
    }
}

#[test]
fn narrowest_devices_build() {
    builds("narrowest");
    builds("narrowest_fingers");
}

#[test]
fn finger_counts_past_the_kit_limit_fail() {
    fails_at(
        "many_fingers",
        3,
        "XM1: ng = 101 is above the limit of 100 fingers of sg13_hv_nmos (nmosHV_maxNG at ",
    );
    fails_at(
        "many_copies",
        3,
        "XM1: m * ng = 2 * 51 fingers in one row is above the limit of 100 fingers",
    );
    fails_at(
        "huge_m",
        3,
        "XM1: m * ng = 4294967295 * 1 fingers in one row is above the limit of 100",
    );
    let kit = kit();
    for cell in ["most_fingers", "most_copies"] {
        checked(cell, &kit).unwrap_or_else(|e| panic!("{cell}: {e}"));
    }
}

#[test]
fn folded_fingers_are_checked_against_the_kit() {
    let kit = kit();
    let mut netlist = parse("longest");
    netlist.devices[0].w_nm = 10_005;
    netlist.devices[1].w_nm = 10_000;
    let strip = 20_000; // wider than the kit's widest finger
    let mut wide = netlist.clone();
    wide.fold(strip, strip, kit.design.grid).unwrap();
    let message = wide.check_folded(&kit.limits).unwrap_err().0;
    assert!(
        message.starts_with(&format!(
            "{CASES}/longest.sp:3: XM1: w/ng = 10.005u / 1 after folding is above the maximum finger width 10u of sg13_hv_nmos (nmosHV_maxW at "
        )),
        "{message}"
    );
    netlist.devices[0].w_nm = 10_000;
    netlist.devices[1].w_nm = 10_010;
    let mut wide = netlist.clone();
    wide.fold(strip, strip, kit.design.grid).unwrap();
    let message = wide.check_folded(&kit.limits).unwrap_err().0;
    assert!(
        message.starts_with(&format!("{CASES}/longest.sp:4: XM2: w/ng = 10.01u / 1")),
        "{message}"
    );
    netlist.devices[1].w_nm = 10_000;
    netlist.fold(strip, strip, kit.design.grid).unwrap();
    netlist.check_folded(&kit.limits).unwrap();
}

#[test]
fn folding_past_the_finger_limit_fails() {
    fails_at(
        "fold_many",
        3,
        "XM1: w = 128.775u folds into 101 fingers to fit the strip, above the limit of 100 fingers of sg13_hv_nmos",
    );
    let netlist = checked("fold_most", &kit()).unwrap();
    assert_eq!(netlist.devices[0].ng, 100);
}

// FOLDING

fn finger_counts(cell: &str) -> Vec<(u32, Option<i64>)> {
    let netlist = checked(cell, &kit()).unwrap_or_else(|e| panic!("{cell}: {e}"));
    netlist.devices.iter().map(|d| (d.ng, d.finger_w_nm())).collect()
}

#[test]
fn folding_takes_the_fewest_fingers_that_split() {
    assert_eq!(finger_counts("fold_294"), [(3, Some(980)), (1, Some(2000))]);
    builds("fold_294");

    // 4u does not split into 3 fingers, the fewest that fit the n strip
    assert_eq!(finger_counts("fold_4u_8u"), [(4, Some(1000)), (4, Some(2000))]);
    builds("fold_4u_8u");

    // 2.95u splits into neither 3 nor 4 fingers
    assert_eq!(finger_counts("fold_295"), [(5, Some(590)), (1, Some(2000))]);
}

#[test]
fn folding_tries_counts_up_to_its_bound() {
    // 4.445u is 889 grid steps: fewest 4, and 7 = 4 + FOLD_EXTRA_FINGERS is the first that splits
    assert_eq!(finger_counts("fold_4445"), [(7, Some(635)), (1, Some(2000))]);
    builds("fold_4445");

    // 3.185u is 637 grid steps: fewest 3, and 7, one past the bound, is the first that splits
    fails_at(
        "fold_3185",
        3,
        "XM1: w = 3.185u does not split into 3 to 6 equal fingers on the 5 nm grid, from the fewest that fit the \
         1.28u strip (nearest widths that split: 3.18u with ng = 3 and 3.195u with ng = 3)",
    );
    fails_at(
        "fold_293",
        3,
        "XM1: w = 2.93u does not split into 3 to 6 equal fingers on the 5 nm grid, from the fewest that fit the \
         1.28u strip (nearest widths that split: 2.925u with ng = 3 and 2.94u with ng = 3)",
    );
}

#[test]
fn folding_keeps_an_explicit_finger_count() {
    assert_eq!(finger_counts("fold_4u_ng5"), [(5, Some(800)), (5, Some(1600))]);
}

#[test]
fn folding_at_the_edge_of_each_strip() {
    let netlist = checked("fold_strip", &kit()).unwrap();
    let fingers: Vec<(u32, Option<i64>)> = netlist.devices.iter().map(|d| (d.ng, d.finger_w_nm())).collect();
    assert_eq!(
        fingers,
        [(1, Some(1280)), (1, Some(2540)), (2, Some(645)), (2, Some(1275))]
    );
    builds("fold_strip");
    fails_at(
        "fold_odd",
        3,
        "XM1: w = 1.285u does not split into 2 to 5 equal fingers on the 5 nm grid, from the fewest that fit the \
         1.28u strip (nearest widths that split: 1.28u with ng = 1 and 1.29u with ng = 2)",
    );
}

// BODIES

#[test]
fn bodies_must_be_the_rails() {
    fails_at(
        "body_on_a",
        3,
        "XM1: the body of sg13_hv_nmos is A, but it must be the VSS port",
    );
    fails_at(
        "bodies_swapped",
        3,
        "XM1: the body of sg13_hv_nmos is VDD, but it must be the VSS port",
    );
    fails_at(
        "body_p",
        4,
        "XM2: the body of sg13_hv_pmos is Y, but it must be the VDD port",
    );
}

// RAILS

#[test]
fn rails_in_any_case_build_as_vdd_and_vss() {
    for cell in ["lowrail", "mixed_rail"] {
        let netlist = parse(cell);
        assert_eq!(netlist.ports, ["A", "Y", "VDD", "VSS"]);
        assert_eq!(netlist.devices[0].nets, ["Y", "A", "VSS", "VSS"]);
        assert_eq!(netlist.direction("VDD"), Some(Direction::Power));

        let dir = builds(cell);
        let cdl = std::fs::read_to_string(dir.join(format!("cdl/{cell}.cdl"))).unwrap();
        assert!(
            cdl.starts_with(&format!(".SUBCKT {cell} A Y VDD VSS\n*.PININFO A:I Y:O VDD:P VSS:G\n")),
            "{cdl}"
        );
        let lef = std::fs::read_to_string(dir.join(format!("lef/{cell}.lef"))).unwrap();
        assert!(
            lef.contains("PIN VDD\n        DIRECTION INOUT ;\n        USE POWER ;"),
            "{lef}"
        );
        assert!(
            lef.contains("PIN VSS\n        DIRECTION INOUT ;\n        USE GROUND ;"),
            "{lef}"
        );
        assert!(!lef.contains("PIN vdd") && !lef.contains("PIN vss"), "{lef}");
    }
}

#[test]
fn cells_without_a_rail_fail() {
    fails_at("no_vdd", 1, "cell no_vdd has no port VDD (in any case)");
    fails_at("no_vss", 1, "cell no_vss has no port VSS (in any case)");
    fails_at("vdd_internal", 1, "cell vdd_internal has no port VDD (in any case)");
    fails_at("rail_twice", 1, "net vdd differs from VDD only in case");
}

// TIES

#[test]
fn tie_sizes_are_checked_at_the_netlist() {
    fails_at(
        "tie_short",
        3,
        "XR1: l = 0.2u is below 0.3u, a contact and its enclosure (Cnt.a + 2 Cnt.c)",
    );
    fails_at(
        "tie_narrow",
        4,
        "XR2: w = 0.29u is below 0.3u, a contact and its enclosure",
    );
    fails_at("tie_short_step", 4, "XR2: l = 0.29u is below 0.3u");
    fails_at(
        "tie_tall_n",
        3,
        "XR1: l = 2.765u is above 2.76u, the height of the template's tie zone (taps.ntap_active)",
    );
    fails_at(
        "tie_tall_p",
        4,
        "XR2: l = 1.505u is above 1.5u, the height of the template's tie zone (taps.ptap_active)",
    );
    fails_at("tie_odd", 3, "XR1: w = 305 nm is an odd count of 5 nm grid steps");
    fails_at("tie_no_l", 3, "XR1 has no l");
    fails_at("tie_no_w", 4, "XR2 has no w");
    fails_at(
        "tie_huge",
        3,
        "XR1: garbled w=1e9: it is beyond the 2147483647 nm that GDS coordinates hold",
    );
    builds("tie_tallest");
}

#[test]
fn ties_below_act_d_fail_at_the_netlist() {
    fails_at("tie_smallest", 3, "XR1: w x l = 0.3u x 0.3u is below Act.d (0.122 um2)");
    fails_at(
        "tie_under_area",
        4,
        "XR2: w x l = 0.3u x 0.405u is below Act.d (0.122 um2)",
    );
    builds("tie_least_area");
}

#[test]
fn one_tie_of_each_kind_on_its_own_rail() {
    fails_at("two_ntaps", 5, "XR3: a second ntap1 (first on line 3), one is the most");
    fails_at("two_ptaps", 5, "XR3: a second ptap1 (first on line 4), one is the most");
    fails_at("ntap_on_vss", 3, "XR1: the ntap1 ties VSS, but it must tie VDD");
    fails_at("ptap_on_vdd", 3, "XR2: the ptap1 ties VDD, but it must tie VSS");
}

// NO PANICS

#[test]
fn garbled_and_extreme_netlists_fail_with_a_line() {
    let dir = scratch("garbled");
    std::fs::create_dir_all(&dir).unwrap();
    let head = ".subckt c A Y VDD VSS\n*.PININFO A:I Y:O VDD:P VSS:G\n";
    let cases = [
        ("XM1 Y A VSS VSS sg13_hv_nmos w=1e308 l=0.45u", 3),
        ("XM1 Y A VSS VSS sg13_hv_nmos w=99999999999999999999 l=0.45u", 3),
        ("XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=4294967296", 3),
        ("XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=4294967295", 3),
        ("XM1 Y A VSS VSS sg13_hv_nmos w=2147483.645u l=0.45u", 3),
        ("XM1 Y A VSS VSS sg13_hv_nmos w=nan l=0.45u", 3),
        (
            "XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\nXR1 VDD w ntap1 w=0.3u l=é",
            4,
        ),
        (
            "XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\nXR1 VDD w ntap1 w=2147483.646u l=1u",
            4,
        ),
        (
            "XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\nXR1 VDD w ntap1 w=0.3u l=1u\n*.PININFO",
            5,
        ),
        (
            "XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\nXM2 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u m=4294967295",
            4,
        ),
    ];
    for (body, line) in cases {
        let text = format!("{head}{body}\n.ends\n");
        std::fs::write(dir.join("c.sp"), &text).unwrap();
        let out = onrow(&[
            "build",
            "--out",
            dir.join("out").to_str().unwrap(),
            "--cells",
            dir.to_str().unwrap(),
            "c",
        ]);
        let message = stderr(&out);
        let prefix = format!("onrow: {}:{line}: ", dir.join("c.sp").display());
        assert_eq!(out.status.code(), Some(1), "{text}{message}");
        assert!(
            message.starts_with(&prefix),
            "{text}{message:?} should start with {prefix:?}"
        );
    }
}

#[test]
fn closed_pipe_ends_rules_quietly() {
    let mut child = Command::new(env!("CARGO_BIN_EXE_onrow"))
        .arg("rules")
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    drop(child.stdout.take());
    let mut text = String::new();
    child.stderr.take().unwrap().read_to_string(&mut text).unwrap();
    let status = child.wait().unwrap();
    assert_eq!(status.code(), Some(141), "{text}");
    assert!(text.is_empty(), "{text}");
}

// DIRECTIONS

#[test]
fn transmission_gate_input_reads_as_an_input() {
    let netlist = parse("tgate");
    let directions: Vec<(&str, Direction)> = netlist
        .ports
        .iter()
        .map(String::as_str)
        .zip(netlist.directions.iter().copied())
        .collect();
    assert_eq!(
        directions,
        [
            ("A", Direction::Input),
            ("G", Direction::Input),
            ("GN", Direction::Input),
            ("Y", Direction::Output),
            ("VDD", Direction::Power),
            ("VSS", Direction::Ground)
        ]
    );
    assert_eq!(netlist.pininfo_line, 2);
    let template = onrow::template::Template::load(std::path::Path::new("templates/hv33.toml")).unwrap();
    let cdl = write::cdl(&netlist, 1440, &template).unwrap();
    assert!(
        cdl.starts_with(".SUBCKT tgate A G GN Y VDD VSS\n*.PININFO A:I G:I GN:I Y:O VDD:P VSS:G\n"),
        "{cdl}"
    );
    let message = write::verilog(&netlist).unwrap_err().0;
    assert!(message.starts_with("tgate: Y floats or fights for "), "{message}");
}

#[test]
fn transmission_gate_lef_has_an_input() {
    let dir = builds("tgate");
    let lef = std::fs::read_to_string(dir.join("lef/tgate.lef")).unwrap();
    assert!(lef.contains("PIN A\n        DIRECTION INPUT ;"), "{lef}");
}

#[test]
fn lef_directions_follow_the_pininfo_line() {
    let (out, dir) = build("inout_y");
    assert!(out.status.success(), "{}", stderr(&out));
    let lef = std::fs::read_to_string(dir.join("lef/inout_y.lef")).unwrap();
    assert!(lef.contains("PIN A\n        DIRECTION INPUT ;"), "{lef}");
    assert!(
        lef.contains("PIN Y\n        DIRECTION INOUT ;\n        USE SIGNAL ;"),
        "{lef}"
    );
    assert!(
        lef.contains("PIN VDD\n        DIRECTION INOUT ;\n        USE POWER ;"),
        "{lef}"
    );
    let cdl = std::fs::read_to_string(dir.join("cdl/inout_y.cdl")).unwrap();
    assert!(cdl.contains("\n*.PININFO A:I Y:B VDD:B VSS:B\n"), "{cdl}");
    assert_eq!(
        stderr(&out),
        "onrow: note: inout_y: port Y is an inout (B), which the model cannot drive, so no Verilog model is written\n"
    );
}

#[test]
fn pininfo_in_the_kit_form_and_in_any_rail_case() {
    for cell in ["pininfo_kit", "pininfo_case"] {
        let dir = builds(cell);
        assert!(dir.join(format!("verilog/{cell}.v")).exists());
    }
    let netlist = parse("pininfo_case");
    assert_eq!(
        netlist.directions,
        [Direction::Input, Direction::Output, Direction::Power, Direction::Ground]
    );
}

#[test]
fn pininfo_missing_repeated_garbled_or_wrong_fails() {
    fails_at("no_pininfo", 1, "cell no_pininfo has no *.PININFO line");
    fails_at("pininfo_twice", 5, "a second *.PININFO (first on line 2)");
    fails_at("pininfo_before", 1, "*.PININFO is outside the .subckt");
    fails_at("pininfo_after", 5, "*.PININFO is outside the .subckt");
    fails_at("pininfo_no_colon", 2, "*.PININFO entry Y is not NAME:DIRECTION");
    fails_at(
        "pininfo_letter",
        2,
        "*.PININFO entry A:X has a direction other than I, O, B, P or G",
    );
    fails_at("pininfo_no_name", 2, "*.PININFO entry :I has no name");
    fails_at(
        "pininfo_stranger",
        2,
        "*.PININFO entry Z:O names Z, which is not a port of pininfo_stranger",
    );
    fails_at("pininfo_missing", 2, "*.PININFO gives no direction for port Y");
    fails_at("pininfo_repeat", 2, "*.PININFO entry A:I lists A a second time");
    fails_at(
        "pininfo_p_signal",
        2,
        "*.PININFO entry A:P gives a direction that is not allowed there",
    );
    fails_at(
        "pininfo_g_on_vdd",
        2,
        "*.PININFO entry VDD:G gives a direction that is not allowed there",
    );
    fails_at(
        "pininfo_input_rail",
        2,
        "*.PININFO entry VSS:I gives a direction that is not allowed there",
    );
}

// VERILOG

#[test]
fn unevaluated_cell_builds_with_a_note_and_no_verilog() {
    let dir = scratch("opendrain");
    let verilog = dir.join("verilog/opendrain.v");
    std::fs::create_dir_all(verilog.parent().unwrap()).unwrap();
    std::fs::write(&verilog, "// a model of an earlier build\n").unwrap();
    let out = onrow(&["build", "--out", dir.to_str().unwrap(), "--cells", CASES, "opendrain"]);
    assert!(out.status.success(), "{}", stderr(&out));
    assert_eq!(
        stderr(&out),
        "onrow: note: opendrain: Y floats or fights for A=0, so no Verilog model is written\n"
    );
    assert!(!verilog.exists());
    for view in ["gds/opendrain.gds", "lef/opendrain.lef", "cdl/opendrain.cdl"] {
        assert!(dir.join(view).exists(), "{view}");
    }
}

#[test]
fn latch_reads_and_its_verilog_step_gives_a_reason() {
    let netlist = parse("latch");
    assert_eq!(netlist.direction("D"), Some(Direction::Input));
    assert_eq!(netlist.direction("Q"), Some(Direction::Output));
    let message = write::verilog(&netlist).unwrap_err().0;
    assert!(message.starts_with("latch: Q floats or fights for "), "{message}");
}

#[test]
fn latch_builds_with_a_note() {
    let (out, dir) = build("latch");
    assert!(out.status.success(), "{}", stderr(&out));
    assert!(stderr(&out).contains("onrow: note: latch: Q floats or fights for "));
    assert!(!dir.join("verilog/latch.v").exists());
}
