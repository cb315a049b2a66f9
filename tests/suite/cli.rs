use crate::common;

use std::path::Path;
use std::process::{Command, Output};

use common::*;

fn usher(args: &[&str], pdk_root: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_usher"));
    command.args(args).current_dir(project());
    match pdk_root {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    command.output().expect("usher runs")
}

/// Runs gds and lef into an empty folder and expects a clear failure that names `words` and
/// leaves no file behind.
fn refused(rules: &Path, pdk_root: Option<&Path>, words: &[&str]) {
    for step in ["gds", "lef", "rules"] {
        let out = scratch("out");
        let output = usher(
            &[step, "--rules", rules.to_str().unwrap(), "--out", out.to_str().unwrap()],
            pdk_root,
        );
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{step} must fail: {stderr}");
        for word in words {
            assert!(stderr.contains(word), "{step}: '{word}' missing from: {stderr}");
        }
        assert!(files_in(&out).is_empty(), "{step} left {:?}", files_in(&out));
    }
}

#[test]
fn a_missing_rules_file_fails() {
    let missing = scratch("none").join("rules.toml");
    refused(&missing, Some(&pdk_root()), &[missing.to_str().unwrap(), "cannot read"]);
}

#[test]
fn a_missing_kit_json_fails() {
    let empty_root = scratch("empty-kit");
    refused(&rules_file(), Some(&empty_root), &["sg13g2_tech_default.json", "cannot read"]);
}

#[test]
fn a_garbled_kit_json_fails() {
    let root = kit_with(&[]);
    let json = root.join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    std::fs::write(&json, "{\"drc_rules\": {\"grid\": 0.005,").unwrap();
    refused(&rules_file(), Some(&root), &["sg13g2_tech_default.json", "not valid"]);
}

#[test]
fn a_missing_pdk_root_fails() {
    refused(&rules_file(), None, &["PDK_ROOT"]);
}

#[test]
fn garbled_toml_fails() {
    let mut text = std::fs::read_to_string(rules_file()).unwrap();
    text.push_str("[template\nrail_width = \n");
    let path = write_rules(&text, "garbled");
    refused(&path, Some(&pdk_root()), &[path.to_str().unwrap(), "not valid"]);
}

#[test]
fn an_unknown_rule_name_fails() {
    let path = write_rules(&with_value("rules", "metal1_space", "\"M1_q\""), "unknown");
    refused(&path, Some(&pdk_root()), &[path.to_str().unwrap(), "rules.metal1_space", "M1_q"]);
}

#[test]
fn a_template_past_a_kit_rule_fails() {
    let path = write_rules(&with_value("template", "psd_below_top", "0.15"), "past");
    refused(&path, Some(&pdk_root()), &["psd_below_top", "pSD.b"]);
}

#[test]
fn an_unknown_cell_fails_and_writes_nothing() {
    let out = scratch("out");
    let output = usher(&["gds", "--out", out.to_str().unwrap(), "inv_x1", "nokit_inv"], Some(&pdk_root()));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("nokit_inv"));
    assert!(files_in(&out).is_empty());
}

#[test]
fn rules_prints_the_tap_distance_for_the_flow() {
    let output = usher(&["rules", "--get", "tap_distance_um"], Some(&pdk_root()));
    assert!(output.status.success());
    assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), "18.72");
    let output = usher(&["rules", "--get", "nokit_value"], Some(&pdk_root()));
    assert!(!output.status.success());
}

#[test]
fn area_prints_the_boundary_in_database_units() {
    let output = usher(&["area", "inv_x1"], Some(&pdk_root()));
    assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), "0 0 1440 5040");
    let output = usher(&["area"], Some(&pdk_root()));
    assert!(!output.status.success());
}
