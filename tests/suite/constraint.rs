use crate::common;

use std::path::{Path, PathBuf};
use std::process::Command;

use usher::characterise::cells;
use usher::characterise::latch::{self, Check, GLITCH, PUSH_OUT};
use usher::characterise::wave::{Edge, KIT_THRESHOLDS, ramp_time};
use usher::study::constraint::{
    self, BAR_FLOOR, BAR_SHARE, Entry, LEAD, RESOLVED, SETTLED, TAIL, dip, every_entry, failing_step, figure,
    interpolate, largest_move, liberty_entry, offsets, resolved, settled, setup_delay, trial, within_bar,
};
use usher::study::timing::Lookup;

use common::*;

const PS: f64 = 1e-12;
const NS: f64 = 1e-9;

fn case_liberty() -> Lookup {
    Lookup::read(&project().join("tests/cases/constraint/latch.lib")).unwrap()
}

fn entry(check: Check, edge: Edge, data: f64, enable: f64) -> Entry {
    Entry {
        cell: "cfglat_sleepystack".into(),
        corner: "slow_1p08V_125C".into(),
        check,
        edge,
        data_slew_ns: data,
        enable_slew_ns: enable,
    }
}

fn close(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance
}

// BARS

#[test]
fn the_definitions_are_a_1_percent_push_out_and_a_5_percent_dip() {
    assert_eq!(PUSH_OUT, 0.01);
    assert_eq!(GLITCH, 0.05);
    assert_eq!(BAR_SHARE, 0.05);
    assert_eq!(BAR_FLOOR, 2.0 * PS);
}

#[test]
fn an_entry_holds_within_5_percent_of_what_is_found_on_either_side() {
    let found = 600.0 * PS;
    assert!(within_bar(629.9 * PS, found));
    assert!(!within_bar(630.1 * PS, found));
    assert!(within_bar(570.1 * PS, found));
    assert!(!within_bar(569.9 * PS, found));
    // a negative constraint takes its bar from its size
    assert!(within_bar(-629.9 * PS, -found));
    assert!(!within_bar(-630.1 * PS, -found));
    assert!(!within_bar(-569.9 * PS, -found));
}

#[test]
fn a_small_entry_holds_within_2_ps() {
    let found = 20.0 * PS;
    assert!(within_bar(21.99 * PS, found));
    assert!(!within_bar(22.01 * PS, found));
    assert!(within_bar(18.01 * PS, found));
    assert!(!within_bar(17.99 * PS, found));
    assert!(within_bar(1.99 * PS, 0.0));
    assert!(!within_bar(-2.01 * PS, 0.0));
}

#[test]
fn the_reference_settles_within_0p05_percent_in_either_order() {
    let far = 634.0 * PS;
    let bar = SETTLED * far;
    assert!(settled(far + 0.99 * bar, far));
    assert!(!settled(far + 1.01 * bar, far));
    assert!(settled(far - 0.99 * bar, far));
    assert!(!settled(far - 1.01 * bar, far));
    // the near reference, 3.7 % late
    assert!(!settled(657.7 * PS, 634.2 * PS));
}

#[test]
fn halving_the_step_must_move_the_dip_by_less_than_0p05_percent() {
    assert!(resolved(0.999 * RESOLVED));
    assert!(!resolved(RESOLVED));
    assert!(!resolved(1.001 * RESOLVED));
    assert!(close(largest_move(&[0.040, 0.050], &[0.0395, 0.051]).unwrap(), 0.001, 1e-15));
    assert!(close(largest_move(&[0.050, 0.040], &[0.0495, 0.042]).unwrap(), 0.002, 1e-15));
    assert!(largest_move(&[0.05], &[0.05, 0.04]).is_err());
    assert!(largest_move(&[], &[]).is_err());
}

// SCANS

#[test]
fn a_scan_spans_both_ends() {
    let o = offsets(-100.0 * PS, 700.0 * PS, 9);
    assert_eq!(o.len(), 9);
    assert_eq!(o[0], -100.0 * PS);
    assert!(close(o[8], 700.0 * PS, 1e-24));
    assert!(close(o[1] - o[0], 100.0 * PS, 1e-24));
}

#[test]
fn the_next_scan_starts_at_the_largest_offset_that_fails() {
    let o = offsets(0.0, 4.0, 5);
    let limit = 0.01;
    assert_eq!(failing_step(&o, &[f64::INFINITY, 0.05, 0.02, 0.005, 0.0], limit).unwrap(), 2);
    // a failure above a working offset is the one that counts, in either place
    assert_eq!(failing_step(&o, &[0.05, 0.0, 0.02, 0.0, 0.0], limit).unwrap(), 2);
    assert_eq!(failing_step(&o, &[0.05, 0.02, 0.0, 0.02, 0.0], limit).unwrap(), 3);
    // just past the limit fails, at it works
    assert_eq!(failing_step(&o, &[1.0, 0.010_001, 0.01, 0.0, 0.0], limit).unwrap(), 1);
    // a figure that is not a number fails
    assert_eq!(failing_step(&o, &[1.0, f64::NAN, 0.0, 0.0, 0.0], limit).unwrap(), 1);
}

#[test]
fn a_scan_that_cannot_place_the_constraint_is_an_error() {
    let o = offsets(0.0, 4.0 * PS, 5);
    let all_work = failing_step(&o, &[0.0; 5], 0.01).unwrap_err();
    assert!(all_work.contains("works at every offset"), "{all_work}");
    let last_fails = failing_step(&o, &[1.0, 0.0, 0.0, 0.0, 0.02], 0.01).unwrap_err();
    assert!(last_fails.contains("still fails at the largest offset"), "{last_fails}");
    assert!(failing_step(&o, &[1.0, 0.0], 0.01).is_err());
    assert!(failing_step(&[0.0, 2.0, 1.0], &[1.0, 0.0, 0.0], 0.01).is_err());
    assert!(failing_step(&[0.0], &[1.0], 0.01).is_err());
}

#[test]
fn the_crossing_is_interpolated_between_the_two_offsets() {
    assert!(close(interpolate((0.0, 0.02), (10.0, 0.0), 0.01), 5.0, 1e-12));
    assert!(close(interpolate((0.0, 0.011), (10.0, 0.001), 0.01), 1.0, 1e-12));
    // a failing offset where Q did not follow at all gives the mid-point
    assert_eq!(interpolate((0.0, f64::INFINITY), (10.0, 0.0), 0.01), 5.0);
}

// TRIAL FIGURES

/// A Q that moves linearly from `from` to `to` between `start` and `end`, sampled every 10 ps up
/// to 3 ns, then optionally moves back to `back` from 2 ns.
fn ramp_q(from: f64, to: f64, start: f64, end: f64, back: Option<f64>) -> (Vec<f64>, Vec<f64>) {
    let time: Vec<f64> = (0..=300).map(|k| k as f64 * 10.0 * PS).collect();
    let q = time
        .iter()
        .map(|t| {
            let mut v = if *t <= start {
                from
            } else if *t >= end {
                to
            } else {
                from + (to - from) * (t - start) / (end - start)
            };
            if let Some(b) = back
                && *t >= 2.0 * NS
            {
                v = to + (b - to) * ((t - 2.0 * NS) / (0.5 * NS)).min(1.0);
            }
            v
        })
        .collect();
    (time, q)
}

#[test]
fn a_setup_trial_reads_q_following_d() {
    let vdd = 1.08;
    let (time, q) = ramp_q(vdd, 0.0, 0.8 * NS, 1.2 * NS, None);
    let delay = setup_delay(&time, &q, 0.4 * NS, Edge::Fall, vdd).unwrap();
    assert!(close(delay, 0.6 * NS, 1e-15), "{delay}");
    let (time, q) = ramp_q(0.0, vdd, 0.8 * NS, 1.2 * NS, None);
    assert!(close(setup_delay(&time, &q, 0.5 * NS, Edge::Rise, vdd).unwrap(), 0.5 * NS, 1e-15));
    // the wrong direction is no crossing
    assert!(setup_delay(&time, &q, 0.5 * NS, Edge::Fall, vdd).is_none());
}

#[test]
fn a_setup_trial_where_q_comes_back_or_ends_off_the_new_rail_fails() {
    let vdd = 1.08;
    let (time, q) = ramp_q(vdd, 0.0, 0.8 * NS, 1.2 * NS, Some(vdd));
    assert!(setup_delay(&time, &q, 0.4 * NS, Edge::Fall, vdd).is_none());
    let (time, q) = ramp_q(vdd, 0.0, 0.8 * NS, 1.2 * NS, Some(0.101 * vdd));
    assert!(setup_delay(&time, &q, 0.4 * NS, Edge::Fall, vdd).is_none());
    let (time, q) = ramp_q(vdd, 0.0, 0.8 * NS, 1.2 * NS, Some(0.099 * vdd));
    assert!(setup_delay(&time, &q, 0.4 * NS, Edge::Fall, vdd).is_some());
    let (time, q) = ramp_q(vdd, vdd, 0.8 * NS, 1.2 * NS, None);
    assert!(setup_delay(&time, &q, 0.4 * NS, Edge::Fall, vdd).is_none());
}

#[test]
fn a_hold_dip_is_the_largest_excursion_from_the_old_rail() {
    let vdd = 1.2;
    let (_, q) = ramp_q(vdd, 0.94 * vdd, 0.8 * NS, 1.2 * NS, Some(vdd));
    assert!(close(dip(&q, Edge::Fall, vdd).unwrap(), 0.06, 1e-12));
    let (_, q) = ramp_q(0.0, 0.04 * vdd, 0.8 * NS, 1.2 * NS, Some(0.0));
    assert!(close(dip(&q, Edge::Rise, vdd).unwrap(), 0.04, 1e-12));
    // a flipped Q is a whole supply away
    let (_, q) = ramp_q(vdd, 0.0, 0.8 * NS, 1.2 * NS, None);
    assert!(close(dip(&q, Edge::Fall, vdd).unwrap(), 1.0, 1e-12));
}

#[test]
fn a_hold_trial_that_works_must_end_with_q_back_on_its_rail() {
    let vdd = 1.2;
    // within the dip's limit but still 3 % away at the end: undecided
    let (_, q) = ramp_q(vdd, 0.97 * vdd, 0.8 * NS, 1.2 * NS, None);
    let error = dip(&q, Edge::Fall, vdd).unwrap_err();
    assert!(error.contains("before Q settled"), "{error}");
    let (_, q) = ramp_q(vdd, 0.981 * vdd, 0.8 * NS, 1.2 * NS, None);
    assert!(dip(&q, Edge::Fall, vdd).is_ok());
    // past the limit it fails whatever Q does later
    let (_, q) = ramp_q(vdd, 0.9 * vdd, 0.8 * NS, 1.2 * NS, None);
    assert!(close(dip(&q, Edge::Fall, vdd).unwrap(), 0.1, 1e-12));
    assert!(dip(&[], Edge::Fall, vdd).is_err());
}

#[test]
fn a_hold_figure_starts_where_the_write_has_settled() {
    let spec = cells::spec("cfglat_sleepystack").unwrap();
    let pins = latch::pins(&spec).unwrap();
    let vdd = 1.08;
    let written = latch::written();
    for edge in [Edge::Fall, Edge::Rise] {
        let e = entry(Check::Hold, edge, 0.3, 2.5074);
        let t = trial(&spec, &pins, &e, 0.0, vdd, 10.0 * PS).unwrap();
        let old = if edge == Edge::Rise { 0.0 } else { vdd };
        // Q on the opposite rail until one sample before the write has settled, then on its own
        let time: Vec<f64> = (0..=100).map(|k| written + (k as f64 - 50.0) * 10.0 * PS).collect();
        let mut q: Vec<f64> = time.iter().map(|at| if *at < written { vdd - old } else { old }).collect();
        assert!(close(figure(&e, &t, &time, &q, 1.0, vdd).unwrap(), 0.0, 1e-12), "{edge:?}");
        // a 6 % dip at the first sample judged counts
        q[50] = old + if edge == Edge::Rise { 0.06 } else { -0.06 } * vdd;
        assert!(close(figure(&e, &t, &time, &q, 1.0, vdd).unwrap(), 0.06, 1e-12), "{edge:?}");
        // a trial that ends before the write has settled has nothing to judge
        assert!(figure(&e, &t, &time[..50], &q[..50], 1.0, vdd).is_err(), "{edge:?}");
    }
}

// TRIALS

#[test]
fn a_trial_places_both_edges_by_its_offset_from_lead_to_tail() {
    let spec = cells::spec("cfglat_sleepystack").unwrap();
    let pins = latch::pins(&spec).unwrap();
    let vdd = 1.08;
    for check in [Check::Setup, Check::Hold] {
        for edge in [Edge::Rise, Edge::Fall] {
            for (data, enable) in [(0.0186, 2.5074), (2.5074, 0.0186), (0.3, 0.3)] {
                let e = entry(check, edge, data, enable);
                let (rd, re) = (
                    ramp_time(data * 1e-9, KIT_THRESHOLDS),
                    ramp_time(enable * 1e-9, KIT_THRESHOLDS),
                );
                for offset in [-3.0 * NS, -20.0 * PS, 0.0, 55.0 * PS, 4.0 * NS] {
                    let t = trial(&spec, &pins, &e, offset, vdd, 10.0 * PS).unwrap();
                    let at = format!("{check:?} {edge:?} {data}/{enable} at {offset}");
                    let gap = match check {
                        Check::Setup => t.enable_mid - t.data_mid,
                        Check::Hold => t.data_mid - t.enable_mid,
                    };
                    assert!(close(gap, offset, 1e-21), "{at}");
                    let first = (t.data_mid - rd / 2.0).min(t.enable_mid - re / 2.0);
                    let last = (t.data_mid + rd / 2.0).max(t.enable_mid + re / 2.0);
                    let start = if check == Check::Hold { latch::written() } else { LEAD };
                    assert!(close(first, start, 1e-21), "{at}: {first}");
                    assert!(close(t.transient.stop, last + TAIL, 1e-21), "{at}");
                    assert_eq!(t.transient.max_step, 10.0 * PS);
                    let names: Vec<&str> = t.transient.waves.iter().map(|(n, _)| n.as_str()).collect();
                    assert_eq!(names, spec.inputs(), "{at}");
                    let level = |pin: &str, at_time: f64| {
                        let w = &t.transient.waves.iter().find(|(n, _)| n == pin).unwrap().1;
                        assert!(w.windows(2).all(|p| p[1].0 > p[0].0), "{pin}: {w:?}");
                        w.iter().rev().find(|(time, _)| *time <= at_time).unwrap().1
                    };
                    let new = if edge == Edge::Rise { vdd } else { 0.0 };
                    if check == Check::Hold {
                        // D's old value is written over the new one with EN high
                        assert_eq!(level("D", 0.0), new, "{at}");
                        assert_eq!(level("D", LEAD), new, "{at}");
                        assert_eq!(level("D", LEAD + latch::WRITE_SETTLE / 2.0), vdd - new, "{at}");
                        assert_eq!(level("EN", first), vdd, "{at}");
                    }
                    assert_eq!(level("D", first), vdd - new, "{at}");
                    assert_eq!(level("D", t.transient.stop), new, "{at}");
                    assert_eq!(level("EN", 0.0), vdd, "{at}");
                    assert_eq!(level("EN", t.transient.stop), 0.0, "{at}");
                    assert_eq!(level("SLEEP", t.transient.stop), 0.0, "{at}");
                    assert_eq!(level("SLEEP_B", t.transient.stop), vdd, "{at}");
                }
            }
        }
    }
}

#[test]
fn a_trial_of_a_latch_with_an_unknown_input_is_refused() {
    let mut spec = cells::spec("cfglat_base").unwrap();
    let pins = latch::pins(&spec).unwrap();
    spec.ports = &["D", "EN", "RESET", "Q", "VDD", "VSS"];
    let error = trial(&spec, &pins, &entry(Check::Hold, Edge::Fall, 0.3, 0.3), 0.0, 1.2, 10.0 * PS).unwrap_err();
    assert!(error.contains("RESET"), "{error}");
}

// ENTRIES

#[test]
fn the_held_entries_include_those_that_were_found_optimistic() {
    let held = constraint::held();
    assert!(held.contains(&entry(Check::Setup, Edge::Fall, 0.0186, 0.0186)));
    assert!(held.contains(&entry(Check::Hold, Edge::Fall, 0.0186, 2.5074)));
    assert!(held.contains(&entry(Check::Hold, Edge::Fall, 0.3, 2.5074)));
    for e in &held {
        assert_eq!(e.cell, "cfglat_sleepystack");
    }
}

#[test]
fn every_entry_of_a_latch_is_both_checks_both_edges_and_every_slew_pair() {
    let all = every_entry("cfglat_base", "typ_1p20V_25C");
    assert_eq!(all.len(), 36);
    for (i, a) in all.iter().enumerate() {
        assert!(all[i + 1..].iter().all(|b| b != a), "{a:?} twice");
    }
}

#[test]
fn liberty_entries_are_read_awake_at_index_points() {
    let lib = case_liberty();
    let spec = cells::spec("cfglat_sleepystack").unwrap();
    let pins = latch::pins(&spec).unwrap();
    let read = |check, edge, data, enable| liberty_entry(&lib, &spec, &pins, &entry(check, edge, data, enable));
    assert!(close(read(Check::Setup, Edge::Rise, 0.0186, 2.5074).unwrap(), 0.13 * NS, 1e-18));
    assert!(close(read(Check::Setup, Edge::Fall, 2.5074, 0.0186).unwrap(), 0.61 * NS, 1e-18));
    assert!(close(read(Check::Setup, Edge::Fall, 0.0186, 0.0186).unwrap(), 0.41 * NS, 1e-18));
    assert!(close(read(Check::Hold, Edge::Rise, 0.3, 2.5074).unwrap(), -0.23 * NS, 1e-18));
    assert!(close(read(Check::Hold, Edge::Fall, 0.0186, 2.5074).unwrap(), 0.043 * NS, 1e-18));
    let off = read(Check::Hold, Edge::Fall, 0.08, 2.5074).unwrap_err();
    assert!(off.contains("0.08 is no point"), "{off}");
}

#[test]
fn a_missing_cell_pin_or_table_is_an_error() {
    let lib = case_liberty();
    let base = cells::spec("cfglat_base").unwrap();
    let pins = latch::pins(&base).unwrap();
    let error = liberty_entry(&lib, &base, &pins, &entry(Check::Setup, Edge::Rise, 0.3, 0.3)).unwrap_err();
    assert!(error.contains("no cell cfglat_base"), "{error}");
    // EN has no constraint of its own
    let error = lib.constraint("cfglat_sleepystack", "EN", "D", "setup_falling", true, Some("SLEEP")).unwrap_err();
    assert!(error.contains("no awake setup_falling rise table"), "{error}");
    let error = lib.constraint("cfglat_sleepystack", "CLK", "EN", "setup_falling", true, Some("SLEEP")).unwrap_err();
    assert!(error.contains("no pin CLK"), "{error}");
    // a group that holds only asleep is no awake table
    let text = std::fs::read_to_string(project().join("tests/cases/constraint/latch.lib")).unwrap();
    let asleep = text.replacen("when : \"!SLEEP*SLEEP_B\";", "when : \"SLEEP*!SLEEP_B\";", 1);
    assert_ne!(asleep, text);
    let lib = Lookup::parse(&asleep, "asleep.lib").unwrap();
    let error = lib.constraint("cfglat_sleepystack", "D", "EN", "setup_falling", true, Some("SLEEP")).unwrap_err();
    assert!(error.contains("no awake setup_falling rise table"), "{error}");
    assert!(lib.constraint("cfglat_sleepystack", "D", "EN", "hold_falling", true, Some("SLEEP")).is_ok());
}

#[test]
fn a_garbled_or_short_table_is_an_error() {
    let text = std::fs::read_to_string(project().join("tests/cases/constraint/latch.lib")).unwrap();
    let row = "values (\"0.41, 0.42, 0.43\",";
    assert!(text.contains(row));
    let garbled = text.replace(row, "values (\"0.41, 0.4x2, 0.43\",");
    assert!(Lookup::parse(&garbled, "garbled.lib").is_err());
    let spec = cells::spec("cfglat_sleepystack").unwrap();
    let pins = latch::pins(&spec).unwrap();
    for short in [text.replace(row, "values ("), text.replace(row, "values (\"0.41, 0.42\",")] {
        let lib = Lookup::parse(&short, "short.lib").unwrap();
        let error = liberty_entry(&lib, &spec, &pins, &entry(Check::Setup, Edge::Fall, 0.0186, 0.0186)).unwrap_err();
        assert!(error.contains("indices of 3 and 3"), "{error}");
    }
}

// RUNS

/// A project root with the configuration and the case Liberty at both corners, and an extracted
/// netlist if one is given.
fn root_with(name: &str, netlist: Option<&str>) -> PathBuf {
    let root = scratch(name);
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    std::fs::create_dir_all(root.join("lib")).unwrap();
    for file in ["usher.toml", "usher.limits.toml"] {
        std::fs::copy(project().join("signoff").join(file), root.join("signoff").join(file)).unwrap();
    }
    for corner in ["typ_1p20V_25C", "slow_1p08V_125C"] {
        std::fs::copy(
            project().join("tests/cases/constraint/latch.lib"),
            root.join(format!("lib/usher_{corner}.lib")),
        )
        .unwrap();
    }
    if let Some(text) = netlist {
        std::fs::create_dir_all(root.join("build/extracted")).unwrap();
        std::fs::write(root.join("build/extracted/cfglat_sleepystack.spice"), text).unwrap();
    }
    root
}

fn kit() -> PathBuf {
    pdk_root().join("ihp-sg13g2")
}

/// The check of `entries` in `root`, with a simulator that refuses every deck.
fn check_refused(root: &Path, entries: &[Entry]) -> Vec<(Entry, Result<constraint::Finding, String>)> {
    let ngspice = failing_ngspice(root);
    constraint::check(
        root,
        Path::new("signoff/usher.toml"),
        &kit(),
        entries,
        2,
        &root.join("build/handcheck"),
        &ngspice,
    )
}

const NETLIST: &str = ".subckt cfglat_sleepystack D EN SLEEP SLEEP_B Q VDD VSS\nR1 D Q 1000\n.ends\n";

#[test]
fn a_check_without_an_extracted_netlist_cannot_run() {
    let root = root_with("constraint-no-netlist", None);
    let results = check_refused(&root, &constraint::held());
    assert_eq!(results.len(), constraint::held().len());
    for (e, r) in results {
        let error = r.unwrap_err();
        assert!(error.contains("build/extracted/cfglat_sleepystack.spice"), "{}: {error}", e.name());
    }
}

#[test]
fn a_check_whose_simulator_fails_cannot_run() {
    let root = root_with("constraint-ngspice-error", Some(NETLIST));
    let results = check_refused(&root, &constraint::held());
    for (e, r) in results {
        let error = r.unwrap_err();
        assert!(error.contains("refuses every deck") && error.contains("scan0"), "{}: {error}", e.name());
    }
}

#[test]
fn a_check_on_a_liberty_without_the_table_cannot_run() {
    let root = root_with("constraint-no-table", Some(NETLIST));
    let text = std::fs::read_to_string(root.join("lib/usher_slow_1p08V_125C.lib")).unwrap();
    std::fs::write(root.join("lib/usher_slow_1p08V_125C.lib"), text.replace("hold_falling", "hold_rising")).unwrap();
    let results = check_refused(&root, &[entry(Check::Hold, Edge::Fall, 0.0186, 2.5074)]);
    let error = results[0].1.clone().unwrap_err();
    assert!(error.contains("no awake hold_falling fall table"), "{error}");
}

#[test]
fn the_command_reports_every_entry_that_cannot_run() {
    let root = root_with("constraint-command", None);
    let ngspice = failing_ngspice(&root);
    let output = Command::new(env!("CARGO_BIN_EXE_usher"))
        .args(["constraints", "cfglat_sleepystack", "--ngspice"])
        .arg(&ngspice)
        .current_dir(&root)
        .env("PDK_ROOT", pdk_root())
        .output()
        .expect("usher runs");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{stdout}");
    assert_eq!(stdout.matches("\nfail cfglat_sleepystack at ").count() + usize::from(stdout.starts_with("fail ")), 72, "{stdout}");
    assert!(stderr.contains("72 of 72 entries"), "{stderr}");
}
