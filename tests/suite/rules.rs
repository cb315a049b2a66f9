use crate::common;

use common::*;
use usher::rules::{Rules, RulesError};

fn at_limit_and_past(key: &str, rule: &str, at: &str, past: &str) {
    let rules = template_with(key, at);
    let check = find(&rules.checks(), key, rule).clone();
    assert!(check.holds(), "{key} = {at} must be accepted: {check}");

    let rules = template_with(key, past);
    let check = find(&rules.checks(), key, rule).clone();
    assert!(!check.holds(), "{key} = {past} must be refused: {check}");
    let message = rules.validate().expect_err("the template must be refused").to_string();
    assert!(message.contains(key) && message.contains(rule), "{message}");
}

#[test]
fn the_template_meets_every_kit_rule() {
    let rules = Rules::load_checked(&rules_file()).expect("the project's template is accepted");
    assert_eq!(rules.row_height(), 5040);
    assert_eq!(rules.smallest_split_half(), 300);
}

// Rails are centred on the cell edges, so their width moves two grid steps at a time.
#[test]
fn rail_width_against_metal1_width() {
    at_limit_and_past("rail_width", "M1.a", "0.16", "0.15");
}

#[test]
fn rail_width_against_the_first_free_track() {
    at_limit_and_past("first_free_track", "M1.b, M1.e", "2", "1");
    // 0.84 - 0.08 - 1.08 / 2 = 0.22, M1.e
    let rules = template_with("rail_width", "1.08");
    assert!(find(&rules.checks(), "first_free_track", "M1.b, M1.e").holds());
    let rules = template_with("rail_width", "1.09");
    assert!(!find(&rules.checks(), "first_free_track", "M1.b, M1.e").holds());
}

#[test]
fn last_free_track_against_the_vdd_rail() {
    at_limit_and_past("last_free_track", "M1.b, M1.e", "10", "11");
}

#[test]
fn track_pitch_against_metal1_width_and_space() {
    at_limit_and_past("track_pitch", "M1.a, M1.b", "0.34", "0.335");
}

#[test]
fn site_width_against_metal2_pitch() {
    at_limit_and_past("site_width", "Mn.a, Mn.b", "0.41", "0.405");
}

#[test]
fn metal2_offset_against_abutted_wires() {
    at_limit_and_past("metal2_offset", "Mn.b", "0.205", "0.2");
}

#[test]
fn nwell_beyond_the_sides() {
    at_limit_and_past("nwell_over_side", "NW.e", "0.24", "0.235");
}

#[test]
fn nwell_beyond_the_top() {
    at_limit_and_past("nwell_over_top", "NW.c", "0.31", "0.305");
}

#[test]
fn nwell_height() {
    // 5.04 + 0.31 - 4.73 = 0.62, NW.a
    at_limit_and_past("nwell_bottom", "NW.a", "4.73", "4.735");
}

#[test]
fn nmos_region_holds_a_split_half() {
    // 0.715 - 0.31 - 0.105 = 0.30
    at_limit_and_past("nwell_bottom", "NW.d, pSD.j, Act.b", "0.715", "0.71");
}

#[test]
fn pmos_region_holds_a_split_half() {
    // 4.88 - 0.30 - (3.97 + 0.31) = 0.30
    at_limit_and_past("nwell_bottom", "NW.c, pSD.i", "3.97", "3.975");
}

#[test]
fn psd_band_height() {
    at_limit_and_past("psd_bottom", "pSD.a", "4.57", "4.575");
}

#[test]
fn psd_gap_across_the_vdd_rail() {
    at_limit_and_past("psd_below_top", "pSD.b", "0.155", "0.15");
}

#[test]
fn sleep_pins_apart() {
    // the pins sit one track apart: 0.41 - 0.20 = 0.21, Mn.b
    let rules = template_with("track_pitch", "0.41");
    assert!(find(&rules.checks(), "sleep_tracks", "Mn.b").holds());
    let rules = template_with("track_pitch", "0.405");
    assert!(!find(&rules.checks(), "sleep_tracks", "Mn.b").holds());
}

#[test]
fn sleep_pins_on_free_tracks() {
    let low = |v: &str| template_with("sleep_tracks", v);
    let lower = |r: &Rules| find(&r.checks(), "sleep_tracks", "M1.b, M1.e").holds();
    assert!(lower(&low("[2, 3]")));
    assert!(!lower(&low("[1, 2]")));
    assert!(!lower(&low("[2, 1]")), "the order of the two tracks must not matter");
    let upper = |r: &Rules| {
        r.checks()
            .iter()
            .filter(|c| c.key == "sleep_tracks" && c.rule == "M1.b, M1.e")
            .all(|c| c.holds())
    };
    assert!(upper(&low("[9, 10]")));
    assert!(!upper(&low("[10, 11]")));
    assert!(!upper(&low("[11, 10]")));
}

#[test]
fn tap_of_two_sites_and_of_one() {
    at_limit_and_past("tap_sites", "Act.b, Cnt.a, Cnt.c", "2", "1");
}

#[test]
fn split_half_at_and_under_the_least() {
    let rules = Rules::load_checked(&rules_file()).unwrap();
    assert!(rules.check_split_half(300).is_ok());
    let message = rules.check_split_half(295).unwrap_err();
    assert!(message.contains("0.295") && message.contains("Cnt_a") && message.contains("Cnt_c"), "{message}");
}

#[test]
fn values_off_the_grid_are_refused() {
    let path = write_rules(&with_value("template", "nwell_over_side", "0.243"), "offgrid");
    match Rules::load_with_root(&path, &pdk_root()) {
        Err(RulesError::OffGrid { key, .. }) => assert_eq!(key, "template.nwell_over_side"),
        other => panic!("expected an off-grid error, got {other:?}"),
    }
    // 0.445 is on the grid, but the half on each side of the edge is not
    let path = write_rules(&with_value("template", "rail_width", "0.445"), "offgrid-rail");
    assert!(matches!(Rules::load_with_root(&path, &pdk_root()), Err(RulesError::OffGrid { .. })));
}

#[test]
fn tap_distance_against_a_hand_calculation() {
    // d + 0.96 within sqrt(20^2 - 2.52^2) = 19.8406 um, so d = 18.88 at most: 39 sites, 18.72 um.
    // At 40 sites, sqrt(20.16^2 + 2.52^2) = 20.317 um, past LU.b.
    let rules = Rules::load_checked(&rules_file()).unwrap();
    assert_eq!(rules.tap_distance(), 18720);
    assert_eq!(rules.tap_distance() / rules.template.site_width, 39);
}

#[test]
fn tap_distance_takes_the_nearer_latchup_limit_either_way() {
    // With 15 um: sqrt(15^2 - 2.52^2) - 0.96 = 13.827 um, so 28 sites, 13.44 um.
    for changes in [[("LU_a", 20.0), ("LU_b", 15.0)], [("LU_a", 15.0), ("LU_b", 20.0)]] {
        let root = kit_with(&changes);
        let rules = Rules::load_with_root(&rules_file(), &root).unwrap();
        assert_eq!(rules.tap_distance(), 13440, "{changes:?}");
    }
}

#[test]
fn tap_distance_follows_the_tap_width() {
    // Three sites: d + 1.44 within 19.8406 um gives 38 sites, 18.24 um.
    let rules = template_with("tap_sites", "3");
    assert_eq!(rules.tap_distance(), 18240);
}

#[test]
fn nmos_top_takes_the_lower_of_nwell_and_psd_either_way() {
    // NWell lower than pSD: NW.d decides; pSD lower than NWell: pSD.j decides.
    let text = with_value("template", "nwell_bottom", "2.21");
    let rules = load_text(&text, "nwell-low");
    assert_eq!(rules.nmos_top(), 2210 - 310);
    let text = with_value("template", "psd_bottom", "2.11");
    let rules = load_text(&text, "psd-low");
    assert_eq!(rules.nmos_top(), 2110 - 300);
}

#[test]
fn pmos_bottom_takes_the_higher_of_nwell_and_psd_either_way() {
    let text = with_value("template", "nwell_bottom", "2.51");
    let rules = load_text(&text, "nwell-high");
    assert_eq!(rules.pmos_bottom(), 2510 + 310);
    let text = with_value("template", "psd_bottom", "2.51");
    let rules = load_text(&text, "psd-high");
    assert_eq!(rules.pmos_bottom(), 2510 + 300);
}

#[test]
fn an_unknown_kit_rule_name_is_refused_with_its_key() {
    let text = with_value("rules", "cont_size", "\"Cnt_zz\"");
    let path = write_rules(&text, "unknown-rule");
    let message = Rules::load_with_root(&path, &pdk_root()).unwrap_err().to_string();
    assert!(message.contains("rules.cont_size") && message.contains("Cnt_zz"), "{message}");
    assert!(message.contains(path.to_str().unwrap()), "{message}");
}

#[test]
fn an_unknown_core_rule_key_is_refused() {
    let mut text = std::fs::read_to_string(rules_file()).unwrap();
    text.push_str("gate_extension = \"Gat_c\"\n");
    let path = write_rules(&text, "unknown-key");
    let message = Rules::load_with_root(&path, &pdk_root()).unwrap_err().to_string();
    assert!(message.contains("rules.gate_extension"), "{message}");
}

#[test]
fn a_missing_rule_key_is_refused() {
    let text = std::fs::read_to_string(rules_file()).unwrap();
    let text: String = text
        .lines()
        .filter(|l| !l.starts_with("poly_endcap"))
        .map(|l| format!("{l}\n"))
        .collect();
    let path = write_rules(&text, "missing-key");
    let message = Rules::load_with_root(&path, &pdk_root()).unwrap_err().to_string();
    assert!(message.contains("rules.poly_endcap") && message.contains("missing"), "{message}");
}

#[test]
fn a_kit_value_that_is_no_number_is_refused() {
    // LBE_h is "No value" in the kit; naming it for a length must fail
    let text = with_value("rules", "poly_endcap", "\"LBE_h\"");
    let path = write_rules(&text, "not-number");
    let message = Rules::load_with_root(&path, &pdk_root()).unwrap_err().to_string();
    assert!(message.contains("LBE_h") && message.contains("not a number"), "{message}");
}

#[test]
fn rail_space_takes_the_wide_metal_rule_only_past_its_width() {
    // M1.e applies to lines wider than 0.30 um: 0.30 keeps M1.b (0.18), 0.31 takes M1.e (0.22)
    assert_eq!(template_with("rail_width", "0.3").rail_space(), 180);
    assert_eq!(template_with("rail_width", "0.31").rail_space(), 220);
}

#[test]
fn a_wire_facing_the_rail_takes_the_wide_metal_rule_only_past_its_run() {
    // M1.e also needs a parallel run over 1.0 um: 1.0 keeps M1.b (0.18), 1.005 takes M1.e (0.22)
    let rules = Rules::load_checked(&rules_file()).unwrap();
    assert_eq!(rules.rail_space_along(1000), 180);
    assert_eq!(rules.rail_space_along(1005), 220);
    // under a narrow rail M1.e never applies, however long the run
    assert_eq!(template_with("rail_width", "0.3").rail_space_along(1005), 180);
}

#[test]
fn a_shape_keeps_the_wide_metal_rule_from_the_side_only_past_its_width_and_run() {
    // at half M1.b (0.09) a shape reaching 0.39 um in is 0.30 wide and keeps 0.09; one reaching
    // 0.395 um is wider than M1.e's 0.30 and keeps M1.e less half M1.b, 0.22 - 0.09 = 0.13
    let rules = Rules::load_checked(&rules_file()).unwrap();
    assert_eq!(rules.metal1_side_margin(390, 1005), 90);
    assert_eq!(rules.metal1_side_margin(395, 1005), 130);
    // M1.e also needs a parallel run over 1.0 um
    assert_eq!(rules.metal1_side_margin(395, 1000), 90);
}
