use onrow::rules::Rules;
use onrow::template::Template;
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn pdk_root() -> PathBuf {
    onrow::kit::pdk_root().expect("PDK_ROOT must be set for the kit's rules")
}

fn template_text() -> String {
    std::fs::read_to_string(root().join("templates/hv33.toml")).unwrap()
}

fn check(text: &str) -> Result<(), String> {
    let template = Template::parse(text, "case.toml").map_err(|e| e.0)?;
    let rules = Rules::open(&pdk_root(), &template.kit).map_err(|e| e.0)?;
    template.check(&rules, &pdk_root()).map_err(|e| e.0)
}

fn fails_naming(text: &str, words: &[&str]) {
    let message = check(text).expect_err("the template must be refused");
    for word in words {
        assert!(message.contains(word), "'{word}' not in: {message}");
    }
}

#[test]
fn committed_template_passes() {
    check(&template_text()).unwrap();
}

#[test]
fn gap_track_just_too_close_to_the_n_stripes() {
    // contacts 5 nm higher put the stripe 5 nm inside M1.b of gap track 5
    let text = template_text().replace("contacts = [0.65, 1.765]", "contacts = [0.65, 1.77]");
    fails_naming(&text, &["M1.b", "gap track 5"]);
}

#[test]
fn nwell_just_too_close_to_the_n_active() {
    let text = template_text().replace("nwell = [2.48, 7.07]", "nwell = [2.475, 7.07]");
    fails_naming(&text, &["NW.d1"]);
}

#[test]
fn psd_bands_of_flipped_rows_just_too_close() {
    let text = template_text().replace("psd = [2.48, 6.12]", "psd = [2.48, 6.15]");
    fails_naming(&text, &["pSD.b"]);
}

#[test]
fn thick_oxide_side_just_short() {
    let text = template_text().replace("thick_oxide_side = 0.27", "thick_oxide_side = 0.185");
    fails_naming(&text, &["TGO.f"]);
}

#[test]
fn off_grid_value() {
    let text = template_text().replace("width = 0.44", "width = 0.442");
    fails_naming(&text, &["rails.width", "grid"]);
}

#[test]
fn site_not_the_metal2_pitch() {
    let text = template_text().replace("width = 0.48", "width = 0.46");
    fails_naming(&text, &["Metal2 pitch"]);
}

#[test]
fn garbled_and_missing_templates_fail() {
    let garbled = std::fs::read_to_string(root().join("tests/cases/template/garbled.toml")).unwrap();
    assert!(Template::parse(&garbled, "garbled.toml")
        .unwrap_err()
        .0
        .contains("garbled.toml"));
    let missing_key = template_text().replace("height_tracks = 15\n", "");
    assert!(Template::parse(&missing_key, "case.toml")
        .unwrap_err()
        .0
        .contains("height_tracks"));
    assert!(Template::load(&root().join("tests/cases/template/none.toml")).is_err());
}

#[test]
fn nokit_fails() {
    let text = template_text().replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\"");
    let message = check(&text).unwrap_err();
    assert!(message.contains("nokit"), "{message}");
}

// Each value that the rail stripes moved, as committed (at its rule) and one grid step past it.
const MOVED: [(&str, &str, &str); 17] = [
    ("active = [0.58, 1.86]", "active = [0.575, 1.86]", "pSD.j1"),
    ("contacts = [0.65, 1.765]", "contacts = [0.645, 1.765]", "Cnt.c"),
    ("active = [3.18, 5.72]", "active = [3.18, 5.725]", "pSD.i1"),
    ("contacts = [3.275, 5.65]", "contacts = [3.275, 5.655]", "Cnt.c"),
    ("psd = [2.48, 6.12]", "psd = [2.48, 6.125]", "pSD.d1"),
    ("nwell = [2.48, 7.07]", "nwell = [2.48, 7.065]", "NW.e1"),
    ("nwell_side = 0.62", "nwell_side = 0.615", "NW.e1"),
    ("thick_oxide = [-0.42, 6.72]", "thick_oxide = [-0.415, 6.72]", "TGO.a"),
    ("thick_oxide = [-0.42, 6.72]", "thick_oxide = [-0.42, 6.715]", "TGO.a"),
    ("thick_oxide_side = 0.27", "thick_oxide_side = 0.265", "TGO.a"),
    ("ptap_active = [0.36, 1.86]", "ptap_active = [0.355, 1.86]", "Act.b"),
    ("ptap_active = [0.36, 1.86]", "ptap_active = [0.365, 1.86]", "pSD.b"),
    ("ntap_active = [3.18, 5.94]", "ntap_active = [3.18, 5.945]", "Act.b"),
    ("ptap_active = [-0.15, 0.15]", "ptap_active = [-0.145, 0.145]", "Cnt.c"),
    ("ptap_psd = [-0.18, 0.18]", "ptap_psd = [-0.175, 0.175]", "pSD.c1"),
    ("ntap_active = [6.15, 6.45]", "ntap_active = [6.155, 6.445]", "Cnt.c"),
    ("ntap_active = [6.15, 6.45]", "ntap_active = [6.145, 6.455]", "pSD.d1"),
];

#[test]
fn moved_values_hold_at_their_rules_and_fail_one_step_past() {
    let text = template_text();
    for (at, past, rule) in MOVED {
        assert_eq!(text.matches(at).count(), 1, "{at} must stand once in the template");
        let message = check(&text.replace(at, past)).expect_err(past);
        assert!(message.contains(rule), "{past}: '{rule}' not in: {message}");
    }
}

#[test]
fn a_stripe_off_its_edge_fails() {
    let text = template_text().replace("ptap_active = [-0.15, 0.15]", "ptap_active = [-0.10, 0.20]");
    fails_naming(&text, &["centred"]);
    let text = template_text().replace("ntap_active = [6.15, 6.45]", "ntap_active = [6.20, 6.50]");
    fails_naming(&text, &["centred"]);
}

#[test]
fn a_template_without_stripes_fails() {
    let text = template_text();
    let start = text.find("[stripes]").unwrap();
    let end = start + text[start..].find("\n\n").unwrap();
    let cut = format!("{}{}", &text[..start], &text[end..]);
    let message = Template::parse(&cut, "case.toml").unwrap_err().0;
    assert!(message.contains("stripes"), "{message}");
}
