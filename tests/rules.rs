use onrow::rules::{Kind, Paths, Rules};
use std::path::{Path, PathBuf};
use std::sync::Mutex;

const KIT: &str = "ihp-sg13g2";

// tests that read or change PDK_ROOT take turns
static ENVIRONMENT: Mutex<()> = Mutex::new(());

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/rules")
        .join(name)
}

fn case_paths(json: &str, default_json: &str, extra: &str) -> Paths {
    Paths {
        main_deck: case("main.drc"),
        extra_deck: case(extra),
        json: case(json),
        default_json: case(default_json),
        layers: case("layers_def.drc"),
    }
}

fn cases() -> Rules {
    Rules::from_paths(&case_paths("rules.json", "default.json", "extra.drc")).unwrap()
}

fn past() -> Rules {
    Rules::from_paths(&case_paths("past.json", "past.json", "extra.drc")).unwrap()
}

fn kit() -> Rules {
    let _turn = ENVIRONMENT.lock().unwrap_or_else(|e| e.into_inner());
    Rules::from_env(KIT).unwrap()
}

// the number of the one line of PATH that holds TEXT
fn line_with(path: &Path, text: &str) -> usize {
    let file = std::fs::read_to_string(path).unwrap();
    let lines: Vec<usize> = (1..)
        .zip(file.lines())
        .filter(|(_, l)| l.contains(text))
        .map(|(n, _)| n)
        .collect();
    assert_eq!(lines.len(), 1, "{text:?} in {}", path.display());
    lines[0]
}

// where the line holding TEXT in the case NAME is, as messages name it
fn at(name: &str, text: &str) -> String {
    format!("{name}:{}", line_with(&case(name), text))
}

fn line_of(path: &Path, line: usize) -> String {
    let text = std::fs::read_to_string(path).unwrap();
    text.lines().nth(line - 1).unwrap_or_default().to_string()
}

fn file_name(path: &Path) -> String {
    path.file_name().unwrap().to_string_lossy().into_owned()
}

#[track_caller]
fn fails_naming(result: Result<impl std::fmt::Debug, onrow::error::Error>, words: &[&str]) {
    let message = result.expect_err("must fail").0;
    for word in words {
        assert!(message.contains(word), "{message:?} does not name {word:?}");
    }
}

// THE KIT ON DISK

#[test]
fn kit_json_is_the_one_run_drc_picks() {
    let rules = kit();
    let drc = rules.paths().main_deck.parent().unwrap().to_path_buf();
    let pycell = drc.join("../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json");
    let expected = if pycell.is_file() {
        pycell
    } else {
        drc.join("rule_decks/sg13g2_tech_default.json")
    };
    assert_eq!(rules.paths().json, expected.canonicalize().unwrap());
    assert_eq!(rules.grid_nm(), 5);
    let (path, line) = rules.grid_source();
    assert!(line_of(path, line).contains("\"grid\""));
}

#[test]
fn kit_metal1_space() {
    let rules = kit();
    let rule = rules.get("M1.b", Kind::Length).unwrap();
    assert_eq!(rule.value, 0.18);
    assert_eq!(rules.nm("M1.b", Kind::Length).unwrap(), 180);
    assert_eq!(file_name(&rule.deck), "5_16_metal1.drc");
    assert!(line_of(&rule.deck, rule.deck_line).contains("output('M1.b'"));
    assert!(line_of(&rule.json, rule.json_line).contains("\"M1_b\""));
    assert!(rule.typed.is_none());
}

#[test]
fn kit_gate_length_only_in_extra_deck() {
    let rules = kit();
    let rule = rules.get("Gat.a3", Kind::Length).unwrap();
    assert_eq!(rule.value, 0.45);
    assert_eq!(file_name(&rule.deck), "sg13g2_maximal.drc");
    assert!(line_of(&rule.deck, rule.deck_line).contains("output(\"Gat.a3\""));
    assert!(line_of(&rule.json, rule.json_line).contains("\"Gat_a3\""));
    let (path, line, typed) = rule.typed.unwrap();
    assert_eq!((path, line, typed), (rule.deck.clone(), rule.deck_line, 0.45));
}

#[test]
fn kit_metal2_space_from_loop() {
    let rules = kit();
    let rule = rules.get("M2.b", Kind::Length).unwrap();
    assert_eq!(rule.value, 0.21);
    assert_eq!(file_name(&rule.deck), "5_17_metaln.drc");
    assert!(line_of(&rule.deck, rule.deck_line).contains("output(\"M#{met_no}.b\""));
    assert!(line_of(&rule.json, rule.json_line).contains("\"Mn_b\""));
}

#[test]
fn kit_metal2_area() {
    let rules = kit();
    let rule = rules.get("M2.d", Kind::Area).unwrap();
    assert_eq!(rule.value, 0.144);
    assert_eq!(rules.area_nm2("M2.d").unwrap(), 144_000);
    assert_eq!(file_name(&rule.deck), "sg13g2_maximal.drc");
    assert!(line_of(&rule.json, rule.json_line).contains("\"Mn_d\""));
    assert_eq!(rule.typed.unwrap().2, 0.144);
}

#[test]
fn kit_zero_enclosure_coded_without_a_number() {
    // the extra deck checks M1.c as Cont_Nsram.ext_not(M1_Nsram), which holds no number
    let rules = kit();
    let line = line_with(&rules.paths().extra_deck, "output(\"M1.c\"");
    fails_naming(
        rules.get("M1.c", Kind::Enclosure),
        &["M1.c", &format!("sg13g2_maximal.drc:{line}"), "no number in um"],
    );
    fails_naming(rules.get("M1.c", Kind::Length), &["M1.c", "not positive", "json"]);
}

#[test]
fn kit_extra_deck_code_gives_each_value_the_build_uses() {
    use Kind::*;
    let rules = kit();
    for (name, kind, text) in [
        ("M1.c1", Enclosure, "< 0.05.um"),
        ("TGO.a", Enclosure, "0.27.um"),
        ("TGO.c", Enclosure, "0.34.um"),
        ("NW.a", Length, "NWell_NW_a = NWell.ext_width(0.62.um)"),
        ("NW.c1", Enclosure, "0.62.um"),
        ("NW.d1", Length, "0.62.um"),
        ("NW.e1", Enclosure, "0.62.um"),
        ("pSD.b", Length, "0.31.um"),
        ("pSD.c", Enclosure, "0.18.um"),
        ("pSD.d", Length, "0.18.um"),
        ("pSD.d1", Length, "0.03.um"),
        ("pSD.i1", Enclosure, "0.4.um"),
        ("pSD.j1", Length, "0.4.um"),
        ("Act.d", Area, "Activ_Act_d = Activ.ext_with_area([[\"<\", 0.122.um2]])"),
        ("Gat.a3", Length, "0.45.um"),
        ("Gat.a4", Length, "0.4.um"),
        ("Gat.b1", Length, "GP_mosHV_Gat_b1 = GP_mosHV.ext_space(0.25.um"),
        ("Gat.c", Enclosure, "0.18.um"),
        ("Cnt.f", Length, "0.11.um"),
        ("M1.d", Area, "0.09.um2"),
        ("V1.c1", Enclosure, "< 0.05.um"),
        ("M2.c", Enclosure, "0.005.um"),
        ("M2.c1", Enclosure, "< 0.05.um"),
        ("M2.d", Area, "0.144.um2"),
        ("LU.a", Length, "20.0.um, 0.1.um"),
    ] {
        let rule = rules.get(name, kind).unwrap();
        let (path, line, value) = rule.code.clone().unwrap_or_else(|| panic!("{name} has no code value"));
        assert_eq!(path, rules.paths().extra_deck, "{name}");
        assert_eq!(value, rule.value, "{name}");
        assert!(line_of(&path, line).contains(text), "{name}: {}", line_of(&path, line));
    }
}

#[test]
fn kit_latchup() {
    let rules = kit();
    assert_eq!(rules.nm("LU.a", Kind::Length).unwrap(), 20_000);
    assert_eq!(
        file_name(&rules.get("LU.a", Kind::Length).unwrap().deck),
        "sg13g2_maximal.drc"
    );
    assert_eq!(rules.nm("LU.b", Kind::Length).unwrap(), 20_000);
}

#[test]
fn kit_activ_area() {
    let rules = kit();
    assert_eq!(rules.area_nm2("Act.d").unwrap(), 122_000);
    fails_naming(rules.get("Act.d", Kind::Length), &["Act.d", "off the 0.005 um grid"]);
}

#[test]
fn kit_layers() {
    let rules = kit();
    assert_eq!(rules.layer("activ_drw").unwrap(), (1, 0));
    assert_eq!(rules.layer("metal1_text").unwrap(), (8, 25));
    fails_naming(rules.layer("metal9_drw"), &["metal9_drw", "layers_def.drc"]);
}

#[test]
fn kit_metal2_endcap_from_the_extra_deck_message() {
    // the JSON has neither M2_c1 nor Mn_c1, so the typed value is the only source
    let rule = kit().get("M2.c1", Kind::Enclosure).unwrap();
    assert_eq!(rule.value, 0.05);
    assert!(rule.json.ends_with("sg13g2_maximal.drc"));
    assert!(line_of(&rule.json, rule.json_line).contains("\"M2.c1\""));
}

#[test]
fn kit_without_the_pdk_root_variable() {
    let _turn = ENVIRONMENT.lock().unwrap_or_else(|e| e.into_inner());
    let saved = std::env::var_os("PDK_ROOT");
    std::env::remove_var("PDK_ROOT");
    let result = Rules::from_env(KIT);
    if let Some(saved) = saved {
        std::env::set_var("PDK_ROOT", saved);
    }
    fails_naming(result.map(|_| ()), &["PDK_ROOT", "run_drc.py", KIT]);
}

#[test]
fn kit_named_nokit() {
    let root = {
        let _turn = ENVIRONMENT.lock().unwrap_or_else(|e| e.into_inner());
        std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set")
    };
    fails_naming(
        Rules::open(Path::new(&root), "nokit").map(|_| ()),
        &["nokit", "run_drc.py"],
    );
}

// RUNNER'S JSON CHOICE

#[test]
fn runner_picks_pycell_json_when_present() {
    let paths = Paths::of_kit(&case("pdk"), "modkit").unwrap();
    let expected = case("pdk/modkit/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json");
    assert_eq!(paths.json, expected.canonicalize().unwrap());
    assert_eq!(file_name(&paths.default_json), "sg13g2_tech_default.json");
    assert_eq!(file_name(&paths.extra_deck), "sg13g2_maximal.drc");
}

#[test]
fn runner_falls_back_to_default_json() {
    let paths = Paths::of_kit(&case("pdk"), "defaultkit").unwrap();
    assert_eq!(paths.json, paths.default_json);
    assert_eq!(file_name(&paths.json), "sg13g2_tech_default.json");
}

#[test]
fn runner_without_json_choice() {
    fails_naming(Paths::of_kit(&case("pdk"), "oddkit"), &["run_drc.py", "tech_rule_path"]);
}

// CASES JUST INSIDE

#[test]
fn length_on_grid() {
    let rules = cases();
    let rule = rules.get("M1.b", Kind::Length).unwrap();
    assert_eq!(rule.value, 0.185);
    assert_eq!(rules.nm("M1.b", Kind::Length).unwrap(), 185);
    assert_eq!(rule.deck, case("tables/5_16_metal1.drc"));
    assert_eq!(rule.deck_line, 17);
    assert!(line_of(&rule.json, rule.json_line).contains("\"M1_b\": 0.185"));
}

#[test]
fn output_across_two_lines() {
    let rules = cases();
    let rule = rules.get("Act.b", Kind::Length).unwrap();
    assert_eq!(rule.value, 0.21);
    assert!(line_of(&rule.deck, rule.deck_line).contains("output('Act.b',"));
}

#[test]
fn zero_enclosure() {
    let rules = cases();
    let rule = rules.get("M1.c", Kind::Enclosure).unwrap();
    assert_eq!(rule.value, 0.0);
    assert_eq!(rule.typed.unwrap().2, 0.0);
}

#[test]
fn exact_area() {
    let rules = cases();
    assert_eq!(rules.area_nm2("Act.d").unwrap(), 122_000);
}

#[test]
fn whole_count() {
    let rules = cases();
    assert_eq!(rules.get("V1.b1_nr", Kind::Count).unwrap().value, 3.0);
}

#[test]
fn loop_names_within_range() {
    let rules = cases();
    for name in ["M2.b", "M3.b", "M4.b", "M5.b"] {
        let rule = rules.get(name, Kind::Length).unwrap();
        assert_eq!(rule.value, 0.21);
        assert!(line_of(&rule.json, rule.json_line).contains("\"Mn_b\""));
        assert!(line_of(&rule.deck, rule.deck_line).contains("output(\"M#{met_no}.b\""));
    }
    // the width key of M#{met_no}.e feeds the output too, but its name does not fit
    assert_eq!(rules.get("M2.e", Kind::Length).unwrap().value, 0.24);
    fails_naming(rules.get("M6.b", Kind::Length), &["M6.b", "main.drc", "extra.drc"]);
    fails_naming(rules.get("M1.e", Kind::Length), &["M1.e", "main.drc", "extra.drc"]);
}

#[test]
fn extra_deck_only() {
    let rules = cases();
    let rule = rules.get("Gat.a3", Kind::Length).unwrap();
    assert_eq!(rule.value, 0.45);
    assert_eq!(rule.deck, case("extra.drc"));
    assert_eq!(rule.typed, Some((case("extra.drc"), rule.deck_line, 0.45)));
    let rule = rules.get("LU.a", Kind::Length).unwrap();
    assert_eq!(rule.value, 20.0);
    let rule = rules.get("Gat.c", Kind::Enclosure).unwrap();
    assert_eq!(rule.value, 0.18);
}

#[test]
fn extra_deck_name_through_main_deck_family() {
    let rules = cases();
    let rule = rules.get("M2.d", Kind::Area).unwrap();
    assert_eq!(rule.value, 0.144);
    assert!(line_of(&rule.json, rule.json_line).contains("\"Mn_d\""));
    assert_eq!(rule.deck, case("extra.drc"));
}

#[test]
fn extra_deck_name_outside_every_family_takes_its_typed_value() {
    let rule = cases().get("M9.d", Kind::Area).unwrap();
    assert_eq!(rule.value, 0.144);
    assert_eq!(rule.json, case("extra.drc"));
}

#[test]
fn family_key_missing_takes_the_typed_value() {
    let rule = cases().get("M2.c1", Kind::Enclosure).unwrap();
    assert_eq!(rule.value, 0.05);
    assert_eq!(rule.json, case("extra.drc"));
}

#[test]
fn no_key_and_no_typed_value() {
    fails_naming(
        cases().get("M9.c1", Kind::Enclosure),
        &["M9.c1", "extra.drc", "rules.json", "M9_c1"],
    );
}

#[test]
fn typed_value_still_validated_by_kind() {
    fails_naming(cases().get("M9.f", Kind::Length), &["M9.f", "extra.drc"]);
}

#[test]
fn key_only_in_default_json() {
    let rules = cases();
    let rule = rules.get("Gat.b1", Kind::Length).unwrap();
    assert_eq!(rule.value, 0.25);
    assert_eq!(rule.json, case("default.json"));
    assert!(line_of(&rule.json, rule.json_line).contains("\"Gat_b1\""));
}

#[test]
fn message_without_value() {
    let rules = cases();
    fails_naming(
        rules.get("Cnt.g", Kind::Length),
        &["Cnt.g", "extra.drc", "Cnt_g", "rules.json"],
    );
}

#[test]
fn grid_and_layers() {
    let rules = cases();
    assert_eq!(rules.grid_nm(), 5);
    assert_eq!(rules.grid_source(), (case("default.json").as_path(), 3));
    assert_eq!(rules.layer("activ_drw").unwrap(), (1, 0));
    assert_eq!(rules.layer("metal1_text").unwrap(), (8, 25));
    fails_naming(rules.layer("ps"), &["ps", "layers_def.drc"]);
}

#[test]
fn asked_rules_listed_once_in_order() {
    let rules = cases();
    rules.nm("M1.b", Kind::Length).unwrap();
    rules.area_nm2("M2.d").unwrap();
    rules.nm("M1.b", Kind::Length).unwrap();
    let _ = rules.get("M6.b", Kind::Length);
    let names: Vec<String> = rules.asked().iter().map(|r| r.name.clone()).collect();
    assert_eq!(names, ["M1.b", "M2.d"]);
    let line = rules.asked()[1].to_string();
    for word in [
        "M2.d",
        "0.144",
        "um2",
        "area",
        "rules.json:",
        "extra.drc:",
        "typed 0.144",
    ] {
        assert!(line.contains(word), "{line:?} lacks {word:?}");
    }
}

// CASES JUST PAST

#[test]
fn length_off_grid() {
    fails_naming(
        past().get("M1.b", Kind::Length),
        &["M1.b", "past.json", "0.1825", "off the 0.005 um grid"],
    );
}

#[test]
fn length_off_grid_by_a_thousandth_of_the_grid() {
    fails_naming(
        past().get("M1.a", Kind::Length),
        &["M1.a", "past.json", "off the 0.005 um grid"],
    );
}

#[test]
fn length_zero() {
    fails_naming(
        past().get("Act.a", Kind::Length),
        &["Act.a", "past.json", "not positive"],
    );
}

#[test]
fn length_negative() {
    fails_naming(
        past().get("Act.b", Kind::Length),
        &["Act.b", "past.json", "not positive"],
    );
}

#[test]
fn enclosure_negative() {
    fails_naming(past().get("M1.c", Kind::Enclosure), &["M1.c", "past.json", "negative"]);
}

#[test]
fn area_not_a_multiple_of_grid_squared() {
    fails_naming(
        past().get("Act.d", Kind::Area),
        &["Act.d", "past.json", "not a multiple of the grid squared"],
    );
}

#[test]
fn area_zero() {
    fails_naming(
        past().get("M2.d", Kind::Area),
        &["M2.d", "past.json", "Mn_d", "not positive"],
    );
}

#[test]
fn count_fractional() {
    fails_naming(
        past().get("V1.b1_nr", Kind::Count),
        &["V1.b1_nr", "past.json", "not a whole number"],
    );
}

#[test]
fn value_not_a_number() {
    fails_naming(
        past().get("TGO.a", Kind::Enclosure),
        &["TGO.a", "past.json", "not a number"],
    );
}

#[test]
fn nm_of_an_area() {
    fails_naming(cases().nm("Act.d", Kind::Area), &["Act.d", "not area values"]);
}

// DISAGREEMENTS

#[test]
fn extra_deck_types_more_than_json() {
    let rules = Rules::from_paths(&case_paths("rules.json", "default.json", "extra_mismatch.drc")).unwrap();
    fails_naming(
        rules.get("Gat.a3", Kind::Length),
        &["Gat.a3", "extra_mismatch.drc", "default.json", "0.46"],
    );
    fails_naming(
        rules.get("Act.d", Kind::Area),
        &["Act.d", "extra_mismatch.drc", "default.json", "0.125"],
    );
}

#[test]
fn extra_deck_types_less_than_json() {
    let rules = Rules::from_paths(&case_paths("rules.json", "default.json", "extra_mismatch.drc")).unwrap();
    fails_naming(
        rules.get("Gat.a4", Kind::Length),
        &["Gat.a4", "extra_mismatch.drc", "rules.json", "0.35"],
    );
    fails_naming(
        rules.get("M2.d", Kind::Area),
        &["M2.d", "extra_mismatch.drc", "rules.json", "Mn_d", "0.143"],
    );
}

#[test]
fn default_json_larger() {
    let rules = Rules::from_paths(&case_paths("rules.json", "default_differs.json", "extra.drc")).unwrap();
    fails_naming(
        rules.get("M1.b", Kind::Length),
        &["M1.b", "rules.json", "default_differs.json", "0.19"],
    );
}

#[test]
fn default_json_smaller() {
    let rules = Rules::from_paths(&case_paths("rules.json", "default_differs.json", "extra.drc")).unwrap();
    fails_naming(
        rules.get("M1.a", Kind::Length),
        &["M1.a", "rules.json", "default_differs.json", "0.15"],
    );
}

// MISSING AND GARBLED INPUTS

#[test]
fn rule_absent_from_every_deck() {
    fails_naming(
        cases().get("Gat.z9", Kind::Length),
        &["Gat.z9", "main.drc", "extra.drc"],
    );
}

#[test]
fn commented_output_does_not_count() {
    fails_naming(cases().get("M1.z", Kind::Length), &["M1.z", "main.drc", "extra.drc"]);
}

#[test]
fn garbled_json() {
    let result = Rules::from_paths(&case_paths("garbled.json", "garbled.json", "extra.drc"));
    fails_naming(result.map(|_| ()), &["garbled.json", "line 4"]);
}

#[test]
fn garbled_default_json() {
    let result = Rules::from_paths(&case_paths("rules.json", "garbled.json", "extra.drc"));
    fails_naming(result.map(|_| ()), &["garbled.json"]);
}

#[test]
fn json_without_rules() {
    let result = Rules::from_paths(&case_paths("no_rules.json", "no_rules.json", "extra.drc"));
    fails_naming(result.map(|_| ()), &["no_rules.json", "drc_rules"]);
}

#[test]
fn grid_not_whole_nanometres() {
    let result = Rules::from_paths(&case_paths("off_grid.json", "off_grid.json", "extra.drc"));
    fails_naming(result.map(|_| ()), &["off_grid.json", "grid"]);
}

#[test]
fn missing_json() {
    let result = Rules::from_paths(&case_paths("absent.json", "absent.json", "extra.drc"));
    fails_naming(result.map(|_| ()), &["absent.json"]);
}

#[test]
fn missing_extra_deck() {
    let result = Rules::from_paths(&case_paths("rules.json", "default.json", "absent.drc"));
    fails_naming(result.map(|_| ()), &["absent.drc"]);
}

#[test]
fn missing_table() {
    let mut paths = case_paths("rules.json", "default.json", "extra.drc");
    paths.main_deck = case("main_missing_include.drc");
    fails_naming(
        Rules::from_paths(&paths).map(|_| ()),
        &["main_missing_include.drc", "5_99_absent.drc"],
    );
}

#[test]
fn deck_without_outputs() {
    let paths = case_paths("rules.json", "default.json", "layers_def.drc");
    fails_naming(
        Rules::from_paths(&paths).map(|_| ()),
        &["layers_def.drc", "no output()"],
    );
}

#[test]
fn layer_table_without_layers() {
    let mut paths = case_paths("rules.json", "default.json", "extra.drc");
    paths.layers = case("extra.drc");
    fails_naming(
        Rules::from_paths(&paths).map(|_| ()),
        &["extra.drc", "no layer definitions"],
    );
}

// WHICH JSON THE MAIN DECK TAKES

#[test]
fn value_from_the_default_file_when_both_hold_the_key() {
    let rule = cases().get("M1.b", Kind::Length).unwrap();
    assert_eq!(rule.json, case("default.json"));
    assert_eq!(rule.json_line, line_with(&case("default.json"), "\"M1_b\""));
}

#[test]
fn value_from_the_picked_file_when_only_it_holds_the_key() {
    let rule = cases().get("Gat.a4", Kind::Length).unwrap();
    assert_eq!(rule.json, case("rules.json"));
    assert_eq!(rule.json_line, line_with(&case("rules.json"), "\"Gat_a4\""));
}

#[test]
fn kit_value_named_from_the_file_the_main_deck_takes() {
    let rules = kit();
    let rule = rules.get("M1.b", Kind::Length).unwrap();
    assert_eq!(rule.json, rules.paths().default_json);
    assert_eq!(rules.grid_source().0, rules.paths().default_json);
}

// CODE OF THE EXTRA DECK

const CODE: &str = "extra_code.drc";

fn code_cases() -> Rules {
    Rules::from_paths(&case_paths("code.json", "code.json", CODE)).unwrap()
}

#[track_caller]
fn coded(name: &str, kind: Kind, value: f64, text: &str) {
    let rule = code_cases().get(name, kind).unwrap();
    assert_eq!(rule.value, value);
    assert_eq!(rule.code, Some((case(CODE), line_with(&case(CODE), text), value)));
}

#[test]
fn code_message_and_json_agree() {
    coded("TGO.a", Kind::Enclosure, 0.27, "0.27.um");
    coded("Gat.c", Kind::Enclosure, 0.18, "0.18.um");
    let line = code_cases().get("TGO.a", Kind::Enclosure).unwrap().to_string();
    assert!(
        line.contains(&format!("code 0.27 at {}", case(CODE).display())),
        "{line}"
    );
}

#[test]
fn code_differs_from_message_and_json() {
    fails_naming(
        code_cases().get("Gat.a3", Kind::Length),
        &[
            "Gat.a3",
            &at(CODE, "0.50.um"),
            &at(CODE, "\"Gat.a3\""),
            "0.50",
            "code.json",
            "0.45",
        ],
    );
}

#[test]
fn message_differs_from_code_and_json() {
    fails_naming(
        code_cases().get("TGO.c", Kind::Enclosure),
        &[
            "TGO.c",
            &at(CODE, "\"TGO.c\""),
            "types 0.35",
            "code.json",
            "TGO_c = 0.34",
        ],
    );
}

#[test]
fn code_one_grid_step_above_json() {
    fails_naming(
        code_cases().get("Gat.a4", Kind::Length),
        &["Gat.a4", &at(CODE, "0.405.um"), "code.json", "0.4"],
    );
}

#[test]
fn code_followed_to_an_assignment() {
    coded("Act.d", Kind::Area, 0.122, "Activ_Act_d = ");
}

#[test]
fn code_followed_through_two_assignments() {
    coded("Gat.b1", Kind::Length, 0.25, "GP_mosHV_Gat_b1 = ");
}

#[test]
fn code_of_a_followed_assignment_one_grid_step_below_json() {
    fails_naming(
        code_cases().get("M2.d", Kind::Area),
        &["M2.d", &at(CODE, "Metal2_M2_d = "), "0.143975", "Mn_d = 0.144"],
    );
}

#[test]
fn code_followed_up_to_the_limit() {
    coded("NW.a", Kind::Length, 0.62, "NWell_1 = ");
}

#[test]
fn code_followed_past_the_limit() {
    fails_naming(
        code_cases().get("NW.b", Kind::Length),
        &["NW.b", &at(CODE, "\"NW.b\""), "more than 8 assignments"],
    );
}

#[test]
fn code_names_a_set_never_assigned() {
    fails_naming(
        code_cases().get("NW.c", Kind::Enclosure),
        &["NW.c", &at(CODE, "\"NW.c\""), "NWell_unassigned is not assigned"],
    );
}

#[test]
fn code_value_first_of_several_numbers() {
    coded("LU.a", Kind::Length, 20.0, "20.0.um, 0.1.um");
}

#[test]
fn code_value_last_of_several_numbers() {
    coded("V1.c1", Kind::Enclosure, 0.05, "0.05.um))))");
}

#[test]
fn code_none_of_several_numbers() {
    let line = line_with(&case(CODE), "25.0.um, 0.1.um");
    fails_naming(
        code_cases().get("LU.b", Kind::Length),
        &[
            "LU.b",
            &format!("25.0 um at {}:{line}", case(CODE).display()),
            &format!("0.1 um at {}:{line}", case(CODE).display()),
            "LU_b = 20",
        ],
    );
}

#[test]
fn code_area_beside_a_length() {
    coded("M1.d", Kind::Area, 0.09, "0.09.um2");
}

#[test]
fn code_of_a_length_holds_only_an_area() {
    fails_naming(
        code_cases().get("M1.a", Kind::Length),
        &["M1.a", &at(CODE, "\"M1.a\""), "no number in um"],
    );
}

#[test]
fn code_of_a_count() {
    fails_naming(
        code_cases().get("V1.b1_nr", Kind::Count),
        &["V1.b1_nr", &at(CODE, "\"V1.b1_nr\""), "count"],
    );
}

#[test]
fn code_negative_number_beside_the_value() {
    coded("M9.b", Kind::Length, 0.9, "sized(-0.1.um)");
}

#[test]
fn code_with_angles_in_degrees() {
    coded("M2.c", Kind::Enclosure, 0.005, "min_angle: 0, max_angle: 180)");
}

#[test]
fn code_with_a_number_under_another_keyword() {
    fails_naming(
        code_cases().get("M3.c", Kind::Enclosure),
        &["M3.c", &at(CODE, "\"M3.c\""), "180 without .um"],
    );
}

#[test]
fn code_unit_on_a_variable() {
    fails_naming(
        code_cases().get("M3.c1", Kind::Enclosure),
        &[
            "M3.c1",
            &at(CODE, "\"M3.c1\""),
            ".um on something other than a plain number",
        ],
    );
}

#[test]
fn code_computes_with_a_number() {
    fails_naming(
        code_cases().get("M4.c1", Kind::Enclosure),
        &["M4.c1", &at(CODE, "\"M4.c1\""), "computes with 5.0.um"],
    );
    fails_naming(
        code_cases().get("M9.i", Kind::Length),
        &["M9.i", &at(CODE, "\"M9.i\""), "computes with 1.0.um"],
    );
}

#[test]
fn code_number_without_a_unit() {
    fails_naming(
        code_cases().get("M5.c1", Kind::Enclosure),
        &["M5.c1", &at(CODE, "\"M5.c1\""), "0.05 without .um"],
    );
}

#[test]
fn code_number_in_another_unit() {
    fails_naming(
        code_cases().get("M9.c", Kind::Length),
        &["M9.c", &at(CODE, "\"M9.c\""), "0.9.micron"],
    );
}

#[test]
fn code_output_outside_a_block() {
    fails_naming(
        code_cases().get("M9.e", Kind::Length),
        &[
            "M9.e",
            &at(CODE, "\"M9.e\""),
            &format!("line {} ends another block", line_with(&case(CODE), "\"M9.c\"")),
        ],
    );
    fails_naming(
        code_cases().get("M9.a", Kind::Length),
        &["M9.a", &at(CODE, "\"M9.a\""), "no -> do above"],
    );
    fails_naming(
        code_cases().get("M9.h", Kind::Length),
        &["M9.h", &at(CODE, "\"M9.h\""), "no end.() below"],
    );
    fails_naming(
        code_cases().get("M9.j", Kind::Length),
        &["M9.j", &at(CODE, "\"M9.j\""), "no end.() below"],
    );
}

#[test]
fn code_on_the_line_that_opens_the_block() {
    let opening = line_with(&case(CODE), "-> do Metal9.ext_width(0.9.um)");
    fails_naming(
        code_cases().get("M9.g", Kind::Length),
        &[
            "M9.g",
            &at(CODE, "\"M9.g\""),
            &format!("the block that opens at line {opening} holds code after its ->"),
        ],
    );
}

#[test]
fn code_of_a_name_built_in_a_loop() {
    fails_naming(
        code_cases().get("V3.z", Kind::Length),
        &["V3.z", &at(CODE, "V#{via_no}.z"), "built in a loop"],
    );
}

// LOOPS IN THE MAIN DECK

fn loop_cases() -> Rules {
    let mut paths = case_paths("loops.json", "loops.json", "extra.drc");
    paths.main_deck = case("main_loops.drc");
    Rules::from_paths(&paths).unwrap()
}

#[test]
fn exclusive_range_leaves_out_its_end() {
    let rules = loop_cases();
    for name in ["M2.f", "M3.f", "M4.f", "M5.f"] {
        assert_eq!(rules.nm(name, Kind::Length).unwrap(), 300, "{name}");
    }
    fails_naming(rules.get("M6.f", Kind::Length), &["M6.f", "main_loops.drc"]);
    fails_naming(rules.get("M1.f", Kind::Length), &["M1.f", "main_loops.drc"]);
}

#[test]
fn list_over_three_lines() {
    let rules = loop_cases();
    for name in ["V1.g", "V2.g", "V3.g"] {
        assert_eq!(rules.nm(name, Kind::Length).unwrap(), 250, "{name}");
    }
    fails_naming(rules.get("V4.g", Kind::Length), &["V4.g", "main_loops.drc"]);
}

// GRID LIMITS

fn grid(json: &str) -> onrow::error::Result<Rules> {
    Rules::from_paths(&case_paths(json, json, "extra.drc"))
}

#[test]
fn grid_of_one_nanometre() {
    assert_eq!(grid("grid_1nm.json").unwrap().grid_nm(), 1);
}

#[test]
fn grid_of_half_a_nanometre() {
    fails_naming(
        grid("grid_half_nm.json").map(|_| ()),
        &["grid_half_nm.json:3", "0.0005", "whole number of nm"],
    );
}

#[test]
fn grid_zero() {
    fails_naming(grid("grid_zero.json").map(|_| ()), &["grid_zero.json:3", "positive"]);
}

#[test]
fn grid_negative() {
    fails_naming(
        grid("grid_negative.json").map(|_| ()),
        &["grid_negative.json:3", "positive"],
    );
}

// EXACT VALUES

#[test]
fn length_off_grid_by_one_float_step() {
    // 0.16000000000000003 is the double just above 0.16
    fails_naming(
        past().get("Gat.a4", Kind::Length),
        &["Gat.a4", "past.json", "0.16000000000000003", "off the 0.005 um grid"],
    );
}

#[test]
fn value_too_large_for_a_decimal() {
    let line = line_with(&case("past.json"), "\"Gat_a3\"");
    fails_naming(
        past().get("Gat.a3", Kind::Length),
        &["Gat.a3", &format!("past.json:{line}"), "cannot be held exactly"],
    );
}
