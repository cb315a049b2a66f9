use crate::common;

use std::path::Path;
use std::process::{Command, Output};

use common::*;
use usher::cells;
use usher::geom::{Cell, CellClass, Layer, Rect};
use usher::rules::Rules;
use usher::write;

fn bbox_area(gds: &Path) -> Output {
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
    Command::new(python)
        .arg(project().join("tools/bbox_area.py"))
        .arg(gds)
        .output()
        .expect("the KLayout script runs")
}

fn usher(args: &[&str]) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_usher"))
        .args(args)
        .current_dir(project())
        .output()
        .expect("usher runs");
    assert!(output.status.success(), "usher {args:?}: {}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout).trim().to_string()
}

#[test]
fn klayout_and_the_geometry_core_agree_on_every_cell() {
    let dir = scratch("area");
    usher(&["gds", "--out", dir.to_str().unwrap()]);
    for name in cells::names() {
        let output = bbox_area(&dir.join(format!("{name}.gds")));
        assert!(output.status.success(), "{name}: {}", String::from_utf8_lossy(&output.stderr));
        let ours = usher(&["area", name]);
        assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), ours, "{name}");
        let numbers: Vec<i64> = ours.split(' ').map(|v| v.parse().unwrap()).collect();
        assert!(numbers[2] > numbers[0] && numbers[3] > numbers[1], "{name}: {ours}");
    }
}

#[test]
fn a_missing_gds_fails() {
    let output = bbox_area(&scratch("area-missing").join("nokit_cell.gds"));
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
}

#[test]
fn a_garbled_gds_fails() {
    let rules = Rules::load_checked(&rules_file()).unwrap();
    let dir = scratch("area-garbled");
    let path = dir.join("inv_x1.gds");
    write::write_gds(&rules, &cells::build(&rules, "inv_x1").unwrap(), &path).unwrap();
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    let output = bbox_area(&path);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
}

#[test]
fn a_gds_without_a_boundary_fails() {
    let rules = Rules::load_checked(&rules_file()).unwrap();
    let mut cell = Cell::new("bare", 480, 5040, CellClass::Core);
    cell.add(Layer::Metal1, Rect::new(0, 0, 480, 220));
    let path = scratch("area-bare").join("bare.gds");
    write::write_gds(&rules, &cell, &path).unwrap();
    let output = bbox_area(&path);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("prBoundary"));
}
