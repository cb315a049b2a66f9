mod common;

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
    // About two seconds of one core; the tolerance of 35 % is well inside a factor of two.
    let busy = "i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done";
    let ours = timed(&["busy", "bash", "-c", busy]);
    assert!(ours.status.success());
    let reference = Command::new("/usr/bin/time")
        .args(["-f", "%U %S", "bash", "-c", busy])
        .output()
        .expect("GNU time runs");
    let text = String::from_utf8_lossy(&reference.stderr);
    let seconds: f64 = text.lines().last().unwrap().split(' ').map(|v| v.parse::<f64>().unwrap()).sum();
    let theirs = seconds / 60.0;
    let ours = minutes(&ours.stdout);
    assert!(theirs > 0.02, "the busy loop is too short to compare: {theirs}");
    assert!((ours - theirs).abs() <= 0.35 * theirs, "timed {ours}, GNU time {theirs}");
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
