use crate::common;

use std::path::Path;
use std::process::{Command, Output};

use common::*;

/// Runs `script` in tclsh after sourcing the flow's own procedures.
fn tcl(script: &str, rules: &Path) -> Output {
    let dir = scratch("tcl");
    let path = dir.join("probe.tcl");
    let source = project().join("tile/rules.tcl");
    std::fs::write(&path, format!("source {}\n{script}\n", source.display())).unwrap();
    Command::new("tclsh")
        .arg(&path)
        .current_dir(project())
        .env("USHER", env!("CARGO_BIN_EXE_usher"))
        .env("RULES", rules)
        .env("PDK_ROOT", pdk_root())
        .output()
        .expect("tclsh runs")
}

fn tcl_value(script: &str, rules: &Path) -> String {
    let output = tcl(script, rules);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8(output.stdout).unwrap().trim().to_string()
}

fn usher_value(name: &str, rules: &Path) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_usher"))
        .args(["rules", "--rules", rules.to_str().unwrap(), "--get", name])
        .env("PDK_ROOT", pdk_root())
        .output()
        .unwrap();
    assert!(output.status.success());
    String::from_utf8(output.stdout).unwrap().trim().to_string()
}

#[test]
fn the_flow_takes_its_tap_distance_from_the_rules() {
    let flow = std::fs::read_to_string(project().join("tile/flow.tcl")).unwrap();
    assert!(flow.contains("set tap_distance [rules_value tap_distance_um]"));
    assert!(flow.contains("tapcell -distance $tap_distance "));
    assert_eq!(flow.lines().filter(|l| l.trim_start().starts_with("tapcell ")).count(), 1);

    let ask = "puts [rules_value tap_distance_um]";
    let original = tcl_value(ask, &rules_file());
    assert_eq!(original, usher_value("tap_distance_um", &rules_file()));

    let wider = write_rules(&with_value("template", "tap_sites", "3"), "wider-tap");
    let changed = tcl_value(ask, &wider);
    assert_eq!(changed, usher_value("tap_distance_um", &wider));
    assert_ne!(changed, original);
    let (before, after): (f64, f64) = (original.parse().unwrap(), changed.parse().unwrap());
    assert!(after < before, "a wider tap leaves less of the latch-up distance: {before} -> {after}");
}

#[test]
fn a_rules_file_that_breaks_a_kit_rule_stops_the_flow() {
    let narrow = write_rules(&with_value("template", "rail_width", "0.1"), "narrow-rail");
    let output = tcl("puts [rules_value tap_distance_um]", &narrow);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("M1"));
}

// ROUTER REPORT
fn violations(report: &Path) -> Output {
    tcl(&format!("puts [router_violations {}]", report.display()), &rules_file())
}

fn report_case(name: &str) -> std::path::PathBuf {
    project().join("tests/cases/router").join(name)
}

#[test]
fn an_empty_router_report_has_no_violation() {
    let output = violations(&report_case("clean.drc"));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), "0");
}

#[test]
fn one_violation_is_counted() {
    let output = violations(&report_case("one_violation.drc"));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), "1");
}

#[test]
fn every_violation_of_a_real_report_is_counted() {
    let report = project().join("tests/fixtures/router/seven_violations.drc");
    let output = violations(&report);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), "7");
}

#[test]
fn a_missing_router_report_fails() {
    let output = violations(&scratch("none").join("tile.drc"));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no violation report"));
}

#[test]
fn a_garbled_router_report_fails() {
    let output = violations(&report_case("garbled.drc"));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("unparsed line"));
}

// GDS STREAM
/// Streams a DEF with the LEF of inv_x1 and tap and the GDS of `cells` only.
fn stream(def: &Path, cells: &[&str]) -> (Output, std::path::PathBuf) {
    let views = scratch("views");
    for (step, names) in [("gds", cells), ("lef", &["inv_x1", "tap"][..])] {
        let mut args = vec![step];
        args.extend_from_slice(names);
        args.extend_from_slice(&["--out", views.to_str().unwrap()]);
        let output = Command::new(env!("CARGO_BIN_EXE_usher"))
            .args(&args)
            .current_dir(project())
            .env("PDK_ROOT", pdk_root())
            .output()
            .unwrap();
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }
    let kit = pdk_root().join("ihp-sg13g2");
    let out = scratch("stream").join("block.gds");
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
    let output = Command::new(python)
        .arg(project().join("tile/stream.py"))
        .arg("--def")
        .arg(def)
        .arg("--tech-lef")
        .arg(kit.join("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"))
        .arg("--map")
        .arg(kit.join("libs.tech/klayout/tech/sg13g2.map"))
        .arg("--lef-dir")
        .arg(&views)
        .arg("--gds-dir")
        .arg(&views)
        .arg("--out")
        .arg(&out)
        .output()
        .expect("the stream script runs");
    (output, out)
}

#[test]
fn a_placed_def_streams_with_the_cells_own_gds() {
    let (output, out) = stream(&project().join("tests/cases/stream/two_cells.def"), &["inv_x1", "tap"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let lib = gds21::GdsLibrary::load(&out).unwrap();
    let inverter = lib.structs.iter().find(|s| s.name == "inv_x1").expect("inv_x1 in the GDS");
    assert!(!inverter.elems.is_empty(), "inv_x1 streamed empty");
    let top = lib.structs.iter().find(|s| s.name == "two_cells").expect("the top cell");
    let placed = top.elems.iter().filter(|e| matches!(e, gds21::GdsElement::GdsStructRef(_))).count();
    assert_eq!(placed, 2);
}

#[test]
fn a_cell_without_its_gds_stops_the_stream() {
    let (output, out) = stream(&project().join("tests/cases/stream/two_cells.def"), &["inv_x1"]);
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("no GDS for tap"), "{stderr}");
    assert!(!out.exists());
}

#[test]
fn a_missing_def_stops_the_stream() {
    let (output, out) = stream(&scratch("none").join("block.def"), &["inv_x1", "tap"]);
    assert!(!output.status.success());
    assert!(!out.exists());
}
