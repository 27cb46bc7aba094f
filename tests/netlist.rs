use onrow::kit::{pdk_root_from, Model, OTHER_OXIDE};
use onrow::netlist::{check_models, check_models_env, Netlist};
use onrow::template::Template;
use onrow::units::parse_nm;
use std::ffi::OsString;
use std::path::Path;

const KIT: &str = "ihp-sg13g2";
const GRID: i64 = 5;

fn case(name: &str) -> String {
    format!("tests/cases/netlist/{name}")
}

fn parse(name: &str) -> Netlist {
    let path = case(name);
    Netlist::parse_file(Path::new(&path)).unwrap_or_else(|e| panic!("{path} should parse: {e}"))
}

fn cell(name: &str) -> Netlist {
    let path = format!("cells/{name}.sp");
    Netlist::parse_file(Path::new(&path)).unwrap_or_else(|e| panic!("{path} should parse: {e}"))
}

fn to_cdl(netlist: &Netlist, width: i64) -> String {
    let template = Template::load(Path::new("templates/hv33.toml")).unwrap();
    onrow::write::cdl(netlist, width, &template).unwrap()
}

fn parse_error(name: &str) -> String {
    let path = case(name);
    match Netlist::parse_file(Path::new(&path)) {
        Ok(_) => panic!("{path} should fail"),
        Err(e) => e.to_string(),
    }
}

fn assert_fails(name: &str, line: usize, reason: &str) {
    let message = parse_error(name);
    let prefix = format!("{}:{line}: ", case(name));
    assert!(message.starts_with(&prefix), "{message:?} should start with {prefix:?}");
    assert!(message.contains(reason), "{message:?} should contain {reason:?}");
}

fn device<'a>(netlist: &'a Netlist, name: &str) -> &'a onrow::netlist::Device {
    netlist.devices.iter().find(|device| device.name == name).unwrap()
}

// GOOD NETLISTS

#[test]
fn inverter_parses() {
    let netlist = parse("inverter.sp");
    assert_eq!(netlist.name, "inv");
    assert_eq!(netlist.ports, ["A", "Y", "VDD", "VSS"]);
    assert_eq!((netlist.line, netlist.pininfo_line), (3, 4));
    assert_eq!(netlist.devices.len(), 2);

    let n = &netlist.devices[0];
    assert_eq!(n.name, "XM1");
    assert_eq!(n.instance(), "M1");
    assert_eq!(n.model, Model::HvNmos);
    assert_eq!(n.nets, ["Y", "A", "VSS", "VSS"]);
    assert_eq!((n.w_nm, n.l_nm, n.ng, n.m, n.line), (1000, 450, 1, 1, 5));

    let p = &netlist.devices[1];
    assert_eq!(p.name, "M2");
    assert_eq!(p.model, Model::HvPmos);
    assert_eq!(p.nets, ["Y", "A", "VDD", "VDD"]);
    assert_eq!((p.w_nm, p.l_nm, p.ng, p.m, p.line), (1000, 450, 2, 1, 6));
}

#[test]
fn continuation_joins() {
    let netlist = parse("continuation.sp");
    let n = device(&netlist, "XM1");
    assert_eq!(n.model, Model::HvNmos);
    assert_eq!(n.nets, ["Y", "A", "VSS", "VSS"]);
    assert_eq!((n.w_nm, n.l_nm, n.ng, n.m, n.line), (1200, 450, 2, 3, 3));
    assert_eq!(device(&netlist, "XM2").line, 9);
}

#[test]
fn cells_parse() {
    let inverter = cell("hvinv_1");
    assert_eq!(inverter.name, "hvinv_1");
    assert_eq!(inverter.ports, ["A", "Y", "VDD", "VSS"]);
    assert_eq!(inverter.signal_ports(), ["A", "Y"]);
    let n = device(&inverter, "XM1");
    let p = device(&inverter, "XM2");
    assert_eq!((n.model, n.w_nm, n.l_nm), (Model::HvNmos, 1000, 450));
    assert_eq!((p.model, p.w_nm, p.l_nm), (Model::HvPmos, 2000, 400));

    let tap = cell("hvtap");
    assert_eq!(tap.ports, ["VDD", "VSS"]);
    let models: Vec<Model> = tap.devices.iter().map(|device| device.model).collect();
    assert_eq!(models, [Model::Ntap, Model::Ptap]);
    assert_eq!(tap.internal_nets(), ["well", "sub!"]);
    assert_eq!(device(&tap, "XR1").net("tie"), Some("VDD"));
    assert_eq!(device(&tap, "XR2").net("tie"), Some("VSS"));

    let fill = cell("hvfill_1");
    assert_eq!(fill.ports, ["VDD", "VSS"]);
    assert!(fill.devices.is_empty());
    assert_eq!(fill.power().unwrap(), ("VDD", "VSS"));
    assert!(fill.signal_ports().is_empty());

    for cell in [&inverter, &tap, &fill] {
        cell.check_grid(GRID).unwrap();
        cell.power().unwrap();
    }
}

// UNSUPPORTED OR GARBLED LINES

macro_rules! fails {
    ($test:ident, $file:literal, $line:literal, $reason:literal) => {
        #[test]
        fn $test() {
            assert_fails($file, $line, $reason);
        }
    };
}

fails!(element_letter, "element_letter.sp", 4, "element R1 is not supported");
fails!(param_statement, "param_statement.sp", 3, ".param is not supported");
fails!(include, "include.sp", 1, ".include is not supported");
fails!(second_subckt, "second_subckt.sp", 5, "a second .subckt");
fails!(nested_subckt, "nested_subckt.sp", 4, "a .subckt inside a .subckt");
fails!(outside_after, "outside_after.sp", 6, "XM2 is outside the .subckt");
fails!(outside_before, "outside_before.sp", 1, "XM2 is outside the .subckt");
fails!(missing_ends, "missing_ends.sp", 2, ".subckt one has no .ends");
fails!(no_subckt, "no_subckt.sp", 1, "no .subckt");
fails!(ends_name, "ends_name.sp", 4, ".ends two does not match .subckt one");
fails!(missing_w, "missing_w.sp", 3, "XM1 has no w");
fails!(missing_l, "missing_l.sp", 3, "XM1 has no l");
fails!(garbled_w, "garbled_w.sp", 3, "XM1: garbled w=1x");
fails!(expression_w, "expression_w.sp", 3, "XM1: garbled w={wn}");
fails!(negative_l, "negative_l.sp", 3, "XM1: garbled l=-0.45u");
fails!(zero_w, "zero_w.sp", 3, "XM1: garbled w=0: it must be positive");
fails!(fraction_nm, "fraction_nm.sp", 3, "not a whole number of nm");
fails!(garbled_ng, "garbled_ng.sp", 3, "XM1: garbled ng=1.5");
fails!(zero_m, "zero_m.sp", 3, "XM1: garbled m=0: it must be at least 1");
fails!(empty_value, "empty_value.sp", 3, "XM1: parameter w has no value");
fails!(
    parameter_twice,
    "parameter_twice.sp",
    3,
    "XM1: parameter w is given twice"
);
fails!(
    unknown_parameter,
    "unknown_parameter.sp",
    3,
    "XM1: unknown parameter as for sg13_hv_nmos"
);
fails!(
    tap_parameter,
    "tap_parameter.sp",
    3,
    "XR1: unknown parameter ng for ntap1"
);
fails!(
    net_after_parameters,
    "net_after_parameters.sp",
    3,
    "XM1: VSS after the parameters"
);
fails!(
    terminals_mos,
    "terminals_mos.sp",
    3,
    "XM1: sg13_hv_nmos takes 4 nets (d g s b), found 3"
);
fails!(
    terminals_tap,
    "terminals_tap.sp",
    3,
    "XR1: ntap1 takes 2 nets (tie well), found 3"
);
fails!(no_model, "no_model.sp", 3, "XM1 has no model");
fails!(
    unknown_model,
    "unknown_model.sp",
    3,
    "unknown device model sg13_hv_nfet"
);
fails!(
    wrong_oxide,
    "wrong_oxide.sp",
    3,
    "XM1: sg13_lv_nmos is the kit's thin-oxide device, and the row template takes the thick-oxide devices \
     sg13_hv_nmos and sg13_hv_pmos"
);
fails!(
    wrong_oxide_p,
    "wrong_oxide_p.sp",
    4,
    "XM2: sg13_lv_pmos is the kit's thin-oxide device"
);
fails!(tap_on_m_line, "tap_on_m_line.sp", 3, "M1: ntap1 must be on an X line");
fails!(
    duplicate_device,
    "duplicate_device.sp",
    4,
    "duplicate device name XM1 (first on line 3)"
);
fails!(
    duplicate_instance,
    "duplicate_instance.sp",
    4,
    "duplicate device name m1 (first on line 3)"
);
fails!(bare_x, "bare_x.sp", 3, "element X has no instance name");
fails!(duplicate_port, "duplicate_port.sp", 1, "port A is listed twice");
fails!(
    subckt_parameter,
    "subckt_parameter.sp",
    1,
    "parameter wn=1u on the .subckt line"
);
fails!(subckt_no_name, "subckt_no_name.sp", 1, ".subckt has no name");
fails!(port_unused, "port_unused.sp", 1, "port B is on no device");
fails!(net_case, "net_case.sp", 4, "net y differs from Y only in case");
fails!(ground_net, "ground_net.sp", 3, "net 0 is the global ground");
fails!(garbled_net, "garbled_net.sp", 3, "net name A(0) contains (");
fails!(
    continuation_first,
    "continuation_first.sp",
    1,
    "continuation line with no line before it"
);
fails!(
    continuation_garbled,
    "continuation_garbled.sp",
    5,
    "XM1: garbled l=0.45q"
);

fails!(not_utf8, "not_utf8.sp", 3, "the netlist is not UTF-8 text");

#[test]
fn missing_file_fails() {
    let message = parse_error("no_such_file.sp");
    assert!(
        message.starts_with("tests/cases/netlist/no_such_file.sp: cannot read"),
        "{message}"
    );
}

// NUMBERS

#[test]
fn numbers_convert_exactly() {
    let cases = [
        ("1u", 1000),
        ("0.45u", 450),
        ("1e-6", 1000),
        ("450n", 450),
        ("1.2E-6", 1200),
        (".6u", 600),
        ("12.345u", 12345),
        ("0.0005m", 500),
        ("5E-9", 5),
        ("1e+3n", 1000),
        ("2", 2_000_000_000),
        ("1meg", 1_000_000_000_000_000),
        ("450000p", 450),
        ("0.000u", 0),
    ];
    for (text, nm) in cases {
        assert_eq!(parse_nm(text), Ok(nm), "{text}");
    }
    for text in [
        "", "u", "1uu", "1um", "1x", "-1u", "+1u", "1e", "1e-", "1.2.3u", "0.1n", "1e-12", "1e99", "1mil", "{w}",
    ] {
        assert!(parse_nm(text).is_err(), "{text} should fail");
    }
}

// NETS, PORTS AND POWER

#[test]
fn nets_and_terminals() {
    let netlist = parse("cdl_small.sp");
    assert_eq!(netlist.nets(), ["A", "B", "Y", "VDD", "VSS", "mid", "well", "sub!"]);
    assert_eq!(netlist.internal_nets(), ["mid", "well", "sub!"]);
    assert_eq!(netlist.signal_ports(), ["A", "B", "Y"]);
    assert!(netlist.is_power("VDD") && netlist.is_power("VSS") && !netlist.is_power("A"));

    let terminals = netlist.terminals();
    assert_eq!(terminals.len(), 4 * 4 + 2 * 2);
    let first: Vec<(&str, &str, &str)> = terminals
        .iter()
        .take(5)
        .map(|t| (t.device.name.as_str(), t.terminal, t.net))
        .collect();
    assert_eq!(
        first,
        [
            ("XM1", "d", "Y"),
            ("XM1", "g", "A"),
            ("XM1", "s", "mid"),
            ("XM1", "b", "VSS"),
            ("XM2", "d", "mid")
        ]
    );
    let last = terminals.last().unwrap();
    assert_eq!(
        (last.device.name.as_str(), last.terminal, last.net),
        ("XR2", "well", "sub!")
    );
}

#[test]
fn power_needs_vdd_and_vss() {
    assert_eq!(parse("inverter.sp").power().unwrap(), ("VDD", "VSS"));
    assert_eq!(
        parse_error("no_vss.sp"),
        "tests/cases/netlist/no_vss.sp:1: cell novss has no port VSS (in any case)"
    );
    assert_eq!(
        parse_error("no_vdd.sp"),
        "tests/cases/netlist/no_vdd.sp:1: cell novdd has no port VDD (in any case)"
    );
}

// GRID

#[test]
fn grid_accepts_sizes_on_it() {
    parse("inverter.sp").check_grid(GRID).unwrap();
    parse("cdl_small.sp").check_grid(GRID).unwrap();
}

#[test]
fn grid_rejects_sizes_off_it() {
    let cases = [
        (
            "grid_w.sp",
            "tests/cases/netlist/grid_w.sp:3: XM1: w = 1001 nm is not on the 5 nm grid",
        ),
        (
            "grid_l.sp",
            "tests/cases/netlist/grid_l.sp:3: XM1: l = 452 nm is not on the 5 nm grid",
        ),
        (
            "grid_finger.sp",
            "tests/cases/netlist/grid_finger.sp:3: XM1: w/ng = 505 nm is not on the 10 nm grid",
        ),
        (
            "grid_tap.sp",
            "tests/cases/netlist/grid_tap.sp:4: XR2: w = 782 nm is not on the 5 nm grid",
        ),
    ];
    for (name, expected) in cases {
        let grid = if name == "grid_finger.sp" { 10 } else { GRID };
        assert_eq!(parse(name).check_grid(grid).unwrap_err().to_string(), expected);
    }
}

#[test]
fn grid_is_a_parameter() {
    parse("grid_w.sp").check_grid(1).unwrap();
    let message = parse("inverter.sp").check_grid(100).unwrap_err().to_string();
    assert_eq!(
        message,
        "tests/cases/netlist/inverter.sp:5: XM1: l = 450 nm is not on the 100 nm grid"
    );
    let message = parse("grid_finger.sp").check_grid(GRID).unwrap_err().to_string();
    assert_eq!(
        message,
        "tests/cases/netlist/grid_finger.sp:4: XM2: w/ng = 1000 nm / 3 is not a whole number of nm"
    );
    assert!(parse("inverter.sp").check_grid(0).is_err());
}

// FOLDING

fn fingers(netlist: &Netlist) -> Vec<(&str, u32)> {
    netlist
        .devices
        .iter()
        .map(|device| (device.name.as_str(), device.ng))
        .collect()
}

#[test]
fn fold_at_and_past_the_limit() {
    let mut netlist = parse("fold.sp");
    let widths: Vec<i64> = netlist.devices.iter().map(|device| device.w_nm).collect();
    netlist.fold(1000, 2000, GRID).unwrap();
    assert_eq!(
        fingers(&netlist),
        [
            ("XN1", 1),
            ("XN2", 2),
            ("XN3", 2),
            ("XN4", 2),
            ("XN5", 3),
            ("XN6", 2),
            ("XP1", 1),
            ("XR1", 1)
        ]
    );
    let after: Vec<i64> = netlist.devices.iter().map(|device| device.w_nm).collect();
    assert_eq!(after, widths);
    assert_eq!(device(&netlist, "XN5").m, 2);
    netlist.check_grid(GRID).unwrap();
    for device in netlist.devices.iter().filter(|device| device.model.is_mos()) {
        assert!(device.finger_w_nm().unwrap() <= 1000 || device.model == Model::HvPmos);
    }

    // a second fold changes nothing
    let folded = netlist.clone();
    netlist.fold(1000, 2000, GRID).unwrap();
    assert_eq!(netlist, folded);
}

#[test]
fn fold_limits_apply_by_type() {
    let mut wide_p = parse("fold.sp");
    wide_p.fold(1000, 2000, GRID).unwrap();
    assert_eq!((device(&wide_p, "XN6").ng, device(&wide_p, "XP1").ng), (2, 1));

    let mut wide_n = parse("fold.sp");
    wide_n.fold(2000, 1000, GRID).unwrap();
    assert_eq!((device(&wide_n, "XN6").ng, device(&wide_n, "XP1").ng), (1, 2));
    assert_eq!((device(&wide_n, "XN2").ng, device(&wide_n, "XN5").ng), (1, 2));
}

#[test]
fn fold_fails_when_impossible() {
    let mut netlist = parse("fold_off_grid.sp");
    netlist.clone().fold(1005, 1005, GRID).unwrap();
    let message = netlist.fold(1000, 1000, GRID).unwrap_err().to_string();
    assert_eq!(
        message,
        "tests/cases/netlist/fold_off_grid.sp:4: XN2: cannot fold w = 1003 nm, which is not on the 5 nm grid"
    );

    let mut netlist = parse("inverter.sp");
    let message = netlist.fold(4, 4, GRID).unwrap_err().to_string();
    assert_eq!(
        message,
        "tests/cases/netlist/inverter.sp:5: XM1: cannot fold w = 1000 nm into fingers of at most 4 nm on the 5 nm grid"
    );
    assert!(parse("inverter.sp").fold(1000, 1000, 0).is_err());
}

// CDL

#[test]
fn cdl_of_a_small_cell() {
    let netlist = parse("cdl_small.sp");
    let expected = std::fs::read_to_string(case("cdl_small.cdl")).unwrap();
    assert_eq!(to_cdl(&netlist, 3360), expected);
}

#[test]
fn cdl_of_the_cells() {
    let inverter = cell("hvinv_1");
    assert_eq!(
        to_cdl(&inverter, 1440),
        ".SUBCKT hvinv_1 A Y VDD VSS\n\
         *.PININFO A:I Y:O VDD:P VSS:G\n\
         MM1 Y A VSS sub! sg13_hv_nmos m=1 w=1u l=0.45u ng=1\n\
         MM2 Y A VDD well sg13_hv_pmos m=1 w=2u l=0.4u ng=1\n\
         Rrail_ntap VDD well ntap1 w=0.3u l=1.44u\n\
         Rrail_ptap VSS sub! ptap1 w=0.3u l=1.44u\n\
         .ENDS\n"
    );
    let fill = cell("hvfill_1");
    assert_eq!(
        to_cdl(&fill, 480),
        ".SUBCKT hvfill_1 VDD VSS\n*.PININFO VDD:P VSS:G\n\
         Rrail_ntap VDD well ntap1 w=0.3u l=0.48u\n\
         Rrail_ptap VSS sub! ptap1 w=0.3u l=0.48u\n.ENDS\n"
    );
}

#[test]
fn cdl_refuses_a_terminal_or_a_device_named_as_a_rail_tie() {
    let template = Template::load(Path::new("templates/hv33.toml")).unwrap();
    let message = onrow::write::cdl(&parse("cdl_well_terminal.sp"), 1440, &template)
        .unwrap_err()
        .0;
    assert!(message.contains("XM1") && message.contains("well"), "{message}");
    let message = onrow::write::cdl(&parse("cdl_rail_name.sp"), 1440, &template)
        .unwrap_err()
        .0;
    assert!(message.contains("rail_ntap"), "{message}");
}

#[test]
fn cdl_of_a_folded_device() {
    let mut netlist = parse("fold.sp");
    netlist.fold(1000, 2000, GRID).unwrap();
    let cdl = to_cdl(&netlist, 4800);
    assert!(
        cdl.contains("\nMN2 Y A VSS sub! sg13_hv_nmos m=1 w=1.05u l=0.45u ng=2\n"),
        "{cdl}"
    );
}

// KIT MODELS

#[test]
fn kit_defines_the_models() {
    for name in ["hvinv_1", "hvtap", "hvfill_1"] {
        let netlist = cell(name);
        check_models_env(&netlist, KIT).unwrap_or_else(|e| panic!("{name}: {e}"));
    }
}

#[test]
fn kit_defines_the_devices_of_the_other_oxide() {
    let root = onrow::kit::pdk_root().unwrap();
    let path = root.join(KIT).join("libs.tech/ngspice/models/sg13g2_moslv_mod.lib");
    let text = std::fs::read_to_string(&path).unwrap();
    for name in OTHER_OXIDE {
        let opening = format!(".subckt {name} d g s b");
        assert!(
            text.lines().any(|line| line.trim() == opening),
            "{name} in {}",
            path.display()
        );
    }
}

#[test]
fn kit_without_a_model_fails() {
    let netlist = parse("inverter.sp");
    let root = Path::new("tests/cases/netlist/kit_no_pmos");
    let message = check_models(&netlist, root, KIT).unwrap_err().to_string();
    assert!(message.starts_with("tests/cases/netlist/inverter.sp:6: M2: model sg13_hv_pmos is not a .subckt in "));
    assert!(message.ends_with("sg13g2_moshv_mod.lib"), "{message}");

    // an unused model is still checked
    let fill = cell("hvfill_1");
    let message = check_models(&fill, root, KIT).unwrap_err().to_string();
    assert!(
        message.starts_with("model sg13_hv_pmos is not a .subckt in "),
        "{message}"
    );
}

#[test]
fn kit_with_a_wrong_terminal_count_fails() {
    let netlist = parse("inverter.sp");
    let root = Path::new("tests/cases/netlist/kit_three_terminals");
    let message = check_models(&netlist, root, KIT).unwrap_err().to_string();
    assert!(message.starts_with("tests/cases/netlist/inverter.sp:5: XM1: model sg13_hv_nmos has 3 terminals in "));
    assert!(
        message.ends_with("sg13g2_moshv_mod.lib:2, onrow expects 4"),
        "{message}"
    );
}

#[test]
fn kit_missing_fails() {
    let netlist = parse("inverter.sp");
    let message = check_models(&netlist, Path::new("tests/cases/netlist/no_such_kit"), KIT)
        .unwrap_err()
        .to_string();
    assert!(message.contains("cannot read the kit's models"), "{message}");
    assert!(check_models(&netlist, Path::new("tests/cases/netlist/kit_no_pmos"), "no-such-kit").is_err());
    assert_eq!(pdk_root_from(None).unwrap_err().to_string(), "PDK_ROOT is not set");
    assert_eq!(
        pdk_root_from(Some(OsString::new())).unwrap_err().to_string(),
        "PDK_ROOT is not set"
    );
}

#[test]
fn parse_str_names_the_given_file() {
    let text = std::fs::read_to_string(case("garbled_w.sp")).unwrap();
    let message = Netlist::parse_str(&text, "cells/x.sp").unwrap_err().to_string();
    assert_eq!(message, "cells/x.sp:3: XM1: garbled w=1x: 1x has an unknown suffix x");
    let text = std::fs::read_to_string(case("inverter.sp")).unwrap();
    assert_eq!(
        Netlist::parse_str(&text, &case("inverter.sp")).unwrap(),
        parse("inverter.sp")
    );
}

#[test]
fn sizes_beyond_the_gds_range_fail() {
    let tie = |w: &str| format!(".subckt t VDD VSS\n*.PININFO VDD:P VSS:G\nXR1 VDD well ntap1 w={w} l=1u\n.ends\n");
    let netlist = Netlist::parse_str(&tie("2147483.64u"), "t.sp").unwrap();
    assert_eq!(netlist.devices[0].w_nm, 2_147_483_640);
    let message = Netlist::parse_str(&tie("2147483.65u"), "t.sp").unwrap_err().to_string();
    assert_eq!(
        message,
        "t.sp:3: XR1: garbled w=2147483.65u: it is beyond the 2147483647 nm that GDS coordinates hold"
    );
}
