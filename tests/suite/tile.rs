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

// TIMING REPORT
fn timing_case(name: &str) -> std::path::PathBuf {
    project().join("tests/cases/timing").join(name)
}

fn typical() -> usher::study::timing::Lookup {
    usher::study::timing::Lookup::read(&project().join("lib/usher_typ_1p20V_25C.lib")).unwrap()
}

/// A report of the sleep driver's inverter at 72.5 ps and 10 fF, its Y edge taking `delay`.
fn inverter_report(delay: f64, y_rises: bool) -> String {
    let (a, y) = if y_rises { ("v", "^") } else { ("^", "v") };
    let end = 0.01 + delay;
    format!(
        "Startpoint: sleep (input port)\nEndpoint: switch3_latch0/SLEEP_B (internal pin)\nPath Group: unconstrained\n\
         Path Type: max\nCorner: typ_1p20V_25C\n\n      Cap      Slew     Delay      Time   Description\n{rule}\n\
         \x20  0.0040    0.0725    0.0100    0.0100 {a} sleep (in)\n\
         \x20            0.0725    0.0000    0.0100 {a} sleep_driver/A (inv_x1)\n\
         \x20  0.0100    0.0500 {delay:9.4} {end:9.4} {y} sleep_driver/Y (inv_x1)\n\
         \x20            0.0500    0.0000 {end:9.4} {y} switch3_latch0/SLEEP_B (cfglat_sleepystack)\n\
         \x20                               {end:9.4}   data arrival time\n{rule}\n(Path is unconstrained)\n",
        rule = "-".repeat(79)
    )
}

fn inverter_liberty(rise: bool) -> f64 {
    let table = if rise { usher::study::timing::Table::CellRise } else { usher::study::timing::Table::CellFall };
    typical().worst("inv_x1", "Y", "A", &[table], 0.0725, 0.01, Some("SLEEP")).unwrap()
}

#[test]
fn a_report_is_read_into_its_stages() {
    let delay = (inverter_liberty(false) * 1e4).round() / 1e4;
    let path = usher::tile::parse(&inverter_report(delay, false), "probe").unwrap();
    assert_eq!((path.start.as_str(), path.corner.as_str(), path.rows.len()), ("sleep", "typ_1p20V_25C", 4));
    let stages = usher::tile::stages(&path).unwrap();
    assert_eq!(stages.len(), 1);
    let s = &stages[0];
    assert_eq!((s.instance.as_str(), s.cell.as_str(), s.from.as_str(), s.to.as_str(), s.rise), ("sleep_driver", "inv_x1", "A", "Y", false));
    assert_eq!((s.slew, s.load, s.delay), (0.0725, 0.01, delay));
    assert!(usher::tile::check(&inverter_report(delay, false), "probe", &typical()).is_ok());
}

#[test]
fn a_stage_just_past_the_bar_fails_either_way() {
    let liberty = inverter_liberty(true);
    let bar = usher::tile::STAGE_BAR;
    for (factor, passes) in [(1.0 + bar - 0.002, true), (1.0 - bar + 0.002, true), (1.0 + bar + 0.002, false), (1.0 - bar - 0.002, false)] {
        let delay = (liberty * factor * 1e4).round() / 1e4;
        let outcome = usher::tile::check(&inverter_report(delay, true), "probe", &typical());
        assert_eq!(outcome.is_ok(), passes, "{factor}: {outcome:?}");
    }
}

#[test]
fn a_fall_delay_reported_as_a_rise_fails() {
    let (rise, fall) = (inverter_liberty(true), inverter_liberty(false));
    assert!((rise / fall - 1.0).abs() > usher::tile::STAGE_BAR, "rise {rise} and fall {fall} too close to tell apart");
    let delay = (fall * 1e4).round() / 1e4;
    let message = usher::tile::check(&inverter_report(delay, true), "probe", &typical()).unwrap_err();
    assert!(message.contains("of its Liberty delay"), "{message}");
}

#[test]
fn a_report_with_no_path_or_a_garbled_or_truncated_one_fails() {
    for (case, expected) in [("no_path.timing", "no path"), ("garbled.timing", "unparsed line"), ("truncated.timing", "lacks")] {
        let text = std::fs::read_to_string(timing_case(case)).unwrap();
        let message = usher::tile::parse(&text, case).unwrap_err();
        assert!(message.contains(expected), "{case}: {message}");
    }
    let twice = inverter_report(0.05, true).repeat(2);
    assert!(usher::tile::parse(&twice, "probe").unwrap_err().contains("more than one path"));
    let skewed = inverter_report(0.05, false).replace("    0.0100 ^ sleep (in)", "    0.0300 ^ sleep (in)");
    assert!(usher::tile::parse(&skewed, "probe").unwrap_err().contains("plus its delay"));
}

#[test]
fn a_missing_report_fails_the_timing_step() {
    let output = Command::new(env!("CARGO_BIN_EXE_usher"))
        .args(["timing", scratch("none").join("tile.timing").to_str().unwrap(), "lib/usher_typ_1p20V_25C.lib"])
        .current_dir(project())
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read"));
}

// FLOW WITHOUT LIBERTY
fn flow(corners: &str, lib_dir: &Path) -> Output {
    Command::new("openroad")
        .args(["-no_init", "-exit", "tile/flow.tcl"])
        .current_dir(project())
        .env("DESIGN", "tile_mixed")
        .env("USHER", env!("CARGO_BIN_EXE_usher"))
        .env("CORNERS", corners)
        .env("LIB_DIR", lib_dir)
        .env("LEF_DIR", project().join("lef"))
        .env("OUT", scratch("flow"))
        .env("PDK_ROOT", pdk_root())
        .output()
        .expect("openroad runs")
}

#[test]
fn a_flow_that_reads_no_liberty_stops() {
    let output = flow("", &project().join("lib"));
    assert!(!output.status.success());
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(text.contains("reads no Liberty"), "{text}");

    let output = flow("typ_1p20V_25C missing_corner", &project().join("lib"));
    assert!(!output.status.success());
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(text.contains("no Liberty for missing_corner"), "{text}");
}

#[test]
fn a_liberty_without_one_of_the_tiles_cells_stops_the_flow() {
    let dir = scratch("partial-lib");
    let text = std::fs::read_to_string(project().join("lib/usher_typ_1p20V_25C.lib")).unwrap();
    let start = text.find("\tcell (tie) {").expect("tie in the Liberty");
    let mut depth = 0;
    let mut end = start;
    for (i, c) in text[start..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    end = start + i + 1;
                    break;
                }
            }
            _ => {}
        }
    }
    std::fs::write(dir.join("usher_typ_1p20V_25C.lib"), format!("{}{}", &text[..start], &text[end..])).unwrap();
    let output = flow("typ_1p20V_25C", &dir);
    assert!(!output.status.success());
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(text.contains("the Liberty has no cell tie of tile_mixed"), "{text}");
}

#[test]
fn a_real_report_of_the_tile_holds_against_the_liberty() {
    let file = project().join("tests/fixtures/timing/tile_mixed.typ_1p20V_25C.timing");
    let text = std::fs::read_to_string(&file).unwrap();
    let lines = usher::tile::check(&text, "tile_mixed", &typical()).unwrap();
    assert!(lines[0].starts_with("typ_1p20V_25C longest path 2.1327 ns from switch6_latch0 to routing_out[6] through 3 cells"), "{lines:?}");
    assert_eq!(lines.len(), 4);
}
