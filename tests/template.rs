use onrow::compact::{check_tapless, tapless_limit};
use onrow::design_rules::DesignRules;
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
    let text = template_text().replace("contacts = [0.47, 1.765]", "contacts = [0.47, 1.77]");
    fails_naming(&text, &["M1.b", "gap track 5"]);
}

#[test]
fn nwell_just_too_close_to_the_n_active() {
    let text = template_text().replace("nwell = [2.48, 6.58]", "nwell = [2.475, 6.58]");
    fails_naming(&text, &["NW.d1"]);
}

#[test]
fn psd_bands_of_flipped_rows_just_too_close() {
    let text = template_text().replace("psd = [2.48, 6.145]", "psd = [2.48, 6.15]");
    fails_naming(&text, &["pSD.b"]);
}

#[test]
fn thick_oxide_side_just_short() {
    let text = template_text().replace("thick_oxide_side = 0.19", "thick_oxide_side = 0.185");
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

#[test]
fn tapless_limit_and_one_site_past_it() {
    let rules = Rules::open(&pdk_root(), "ihp-sg13g2").unwrap();
    let design = DesignRules::load(&rules).unwrap();
    let site = 480;
    let limit = tapless_limit(&design, 500, 500, site);
    // LU.a and LU.b are 20 um: 2 x (20 - 0.5) = 39 um, down to whole sites
    assert_eq!(limit, 38_880);
    check_tapless("at", limit, limit).unwrap();
    let message = check_tapless("past", limit + site, limit).unwrap_err().0;
    assert!(message.contains("LU.a"), "{message}");
    // the tie farther from its edge sets the limit, whichever well it is in
    assert_eq!(
        tapless_limit(&design, 500, 1500, site),
        tapless_limit(&design, 1500, 500, site)
    );
    assert!(tapless_limit(&design, 500, 1500, site) < limit);
}
