use crate::common;

use std::process::Command;

use common::*;

fn timed(args: &[&str]) -> std::process::Output {
    Command::new(project().join("tools/timed")).args(args).output().expect("timed runs")
}

fn minutes(stdout: &[u8]) -> f64 {
    let text = String::from_utf8_lossy(stdout);
    let line = text.lines().last().unwrap();
    let value = line.split(": ").nth(1).unwrap().split(' ').next().unwrap();
    value.parse().unwrap()
}

#[test]
fn core_minutes_match_gnu_time() {
    // Two to four seconds of one core. GNU time watches the same run of timed, so the two figures
    // differ only by timed's own work (5 % allowed) and by its rounding to two decimals.
    let busy = "i=0; while [ $i -lt 600000 ]; do i=$((i+1)); done";
    let record = scratch("timed").join("gnu-time.txt");
    let output = Command::new("/usr/bin/time")
        .arg("-o")
        .arg(&record)
        .args(["-f", "%U %S"])
        .arg(project().join("tools/timed"))
        .args(["busy", "bash", "-c", busy])
        .output()
        .expect("GNU time runs");
    assert!(output.status.success());
    let text = std::fs::read_to_string(&record).unwrap();
    let seconds: f64 = text.lines().last().unwrap().split(' ').map(|v| v.parse::<f64>().unwrap()).sum();
    let theirs = seconds / 60.0;
    let ours = minutes(&output.stdout);
    assert!(theirs > 0.02, "the busy loop is too short to compare: {theirs}");
    assert!((ours - theirs).abs() <= 0.005 + 0.05 * theirs, "timed {ours}, GNU time {theirs}");
}

#[test]
fn the_exit_status_passes_through() {
    let output = timed(&["fails", "bash", "-c", "exit 3"]);
    assert_eq!(output.status.code(), Some(3));
    assert!(String::from_utf8_lossy(&output.stdout).contains("core-minutes fails"));
}

#[test]
fn no_command_fails() {
    assert!(!timed(&["alone"]).status.success());
    assert!(!timed(&[]).status.success());
}
