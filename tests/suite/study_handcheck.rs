use crate::common;

use std::collections::BTreeSet;
use std::path::PathBuf;
use std::process::Command;

use common::*;
use usher::characterise::cells::MUX4_FUNCTION;
use usher::characterise::logic::Expr;
use usher::study::handcheck::*;
use usher::study::cells::Levels;

fn case(name: &str) -> PathBuf {
    project().join("tests/cases/study").join(name)
}

fn log(name: &str) -> Log {
    Log::read(&case(name)).expect("the fixture reads")
}

fn levels(pairs: &[(&str, bool)]) -> Levels {
    pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect()
}

fn mux_inputs() -> Vec<String> {
    ["A0", "A1", "A2", "A3", "S0", "S1"].iter().map(|p| p.to_string()).collect()
}

fn mux(a: [bool; 4], s0: bool, s1: bool) -> Levels {
    levels(&[("A0", a[0]), ("A1", a[1]), ("A2", a[2]), ("A3", a[3]), ("S0", s0), ("S1", s1)])
}

fn outcome(check: &str, cell: &str, corner: &str, state: State) -> Outcome {
    Outcome {
        check: check.into(),
        cell: cell.into(),
        corner: corner.into(),
        state,
        text: "figures".into(),
    }
}

// LOG PARSER

#[test]
fn print_and_meas_lines_give_their_first_number() {
    let l = log("figures.txt");
    assert_eq!(l.figure("hand_v_vvdd").unwrap(), 1.2);
    assert_eq!(l.figure("hand_i_va").unwrap(), -2.5e-11);
    assert_eq!(l.figure("q_rise").unwrap(), -3.75e-15);
    assert_eq!(l.figure("w0xr").unwrap(), 3e-10);
    assert_eq!(l.figure("cpu_seconds").unwrap(), 0.42);
}

#[test]
fn a_missing_figure_fails() {
    let e = log("figures.txt").figure("dynamic_uw").unwrap_err();
    assert!(e.contains("prints no dynamic_uw"), "{e}");
    assert!(log("figures.txt").figure("TEMP").is_err());
}

#[test]
fn garbled_numbers_fail() {
    let l = log("garbled.txt");
    for name in ["hand_power", "c_inv_ff", "delay_ps", "data_delay_ps", "cpu_seconds"] {
        let e = l.figure(name).unwrap_err();
        assert!(e.contains("is not a number"), "{name}: {e}");
    }
    assert!(l.figure("dynamic_uw").unwrap_err().contains("2 times"));
    assert_eq!(number("1.2.3"), None);
    assert_eq!(number("nan"), None);
    assert_eq!(number("-4.5e-06"), Some(-4.5e-6));
}

#[test]
fn a_missing_log_fails() {
    let missing = scratch("handcheck").join("spec/study_inv_x1/typ_1p20V_25C/run.log");
    let e = Log::read(&missing).err().expect("a missing log must fail");
    assert!(e.contains("cannot read the log") && e.contains("run.log"), "{e}");
}

#[test]
fn logs_sit_under_spec_bench_corner() {
    let path = log_path(&PathBuf::from("build/signoff/usher"), "study_inv_x1", "slow_1p08V_125C");
    assert_eq!(path, PathBuf::from("build/signoff/usher/spec/study_inv_x1/slow_1p08V_125C/run.log"));
}

#[test]
fn hand_sources_come_from_the_deck_prints() {
    let deck = "let hand_v_vvdd = v(vdd)\nprint hand_v_vvdd hand_i_vvdd\n  print hand_v_va0 hand_i_va0\nprint hand_power\n";
    assert_eq!(hand_sources(deck), vec!["vvdd", "va0"]);
}

// BARS

#[test]
fn static_power_is_minus_the_sum_of_v_times_i() {
    let l = log("figures.txt");
    let pairs = [
        (l.figure("hand_v_vvdd").unwrap(), l.figure("hand_i_vvdd").unwrap()),
        (l.figure("hand_v_va").unwrap(), l.figure("hand_i_va").unwrap()),
    ];
    let hand = static_power(&pairs);
    assert!((hand - 9e-11).abs() < 1e-20, "{hand}");
    assert!(static_agrees(hand, l.figure("hand_power").unwrap()));
}

#[test]
fn static_bar_is_a_tenth_of_a_percent() {
    let printed = 6.0e-10;
    assert!(static_agrees(printed * 1.00099, printed));
    assert!(static_agrees(printed * 0.99901, printed));
    assert!(!static_agrees(printed * 1.00101, printed));
    assert!(!static_agrees(printed * 0.99899, printed));
}

#[test]
fn c_inv_bar_is_ten_percent() {
    let liberty = 3.2;
    assert!(c_inv_agrees(liberty * 1.099, liberty));
    assert!(c_inv_agrees(liberty * 0.901, liberty));
    assert!(!c_inv_agrees(liberty * 1.101, liberty));
    assert!(!c_inv_agrees(liberty * 0.899, liberty));
}

#[test]
fn arc_bar_is_ten_percent() {
    let liberty = 0.239;
    assert!(arc_agrees(liberty * 1.099, liberty));
    assert!(arc_agrees(liberty * 0.901, liberty));
    assert!(!arc_agrees(liberty * 1.101, liberty));
    assert!(!arc_agrees(liberty * 0.899, liberty));
}

#[test]
fn dynamic_bar_is_forty_percent() {
    let hand = 5.0;
    assert!(dynamic_agrees(hand * 1.399, hand));
    assert!(dynamic_agrees(hand * 0.601, hand));
    assert!(!dynamic_agrees(hand * 1.401, hand));
    assert!(!dynamic_agrees(hand * 0.599, hand));
}

#[test]
fn data_delay_may_equal_the_delay_but_never_exceed_it() {
    assert!(data_delay_holds(239.0, 299.0));
    assert!(data_delay_holds(299.18, 299.18));
    assert!(!data_delay_holds(299.19, 299.18));
}

#[test]
fn the_largest_delay_is_taken_in_either_order() {
    let short = (1.0e-9, 1.2e-9);
    let long = (2.0e-9, 2.3e-9);
    for pairs in [[short, long], [long, short]] {
        let d = largest_delay(&pairs).unwrap();
        assert!((d - 0.3e-9).abs() < 1e-15, "{d}");
    }
    assert_eq!(largest_delay(&[]), None);
}

#[test]
fn power_is_energy_over_the_vectors() {
    assert!((power_uw(256.0, 64, 4.0) - 1000.0).abs() < 1e-9);
}

// DYNAMIC POWER STEPS

#[test]
fn the_responsible_pin_moves_the_output_alone() {
    let f = Expr::parse(MUX4_FUNCTION).unwrap();
    let inputs = mux_inputs();

    // A2 comes first but is not selected, so S0 is charged with the edge
    let before = mux([false, true, false, false], false, false);
    let after = mux([false, true, true, false], true, false);
    assert_eq!(responsible(&f, &inputs, &before, &after).unwrap().as_deref(), Some("S0"));

    // Both selects move from A0 to A3, and neither alone would move X
    let before = mux([false, true, true, true], false, false);
    let after = mux([false, true, true, true], true, true);
    assert_eq!(responsible(&f, &inputs, &before, &after).unwrap().as_deref(), Some("S0"));

    // The selected input comes after an unselected one
    let before = mux([false, false, false, false], true, false);
    let after = mux([true, true, false, false], true, false);
    assert_eq!(responsible(&f, &inputs, &before, &after).unwrap().as_deref(), Some("A1"));
}

#[test]
fn steps_follow_the_output_levels() {
    let f = Expr::parse(MUX4_FUNCTION).unwrap();
    let inputs = mux_inputs();
    let start = mux([false; 4], false, false);
    let vectors = vec![mux([true, false, false, false], false, false), mux([true, false, false, false], true, false)];
    let found = steps(&f, &inputs, &start, &vectors, &[false, true, false]).unwrap();
    assert_eq!(found[0].changed, vec![("A0".to_string(), true)]);
    assert_eq!(found[0].output, Some(true));
    assert_eq!(found[1].changed, vec![("S0".to_string(), true)]);
    assert_eq!(found[1].output, Some(false));
    assert!(steps(&f, &inputs, &start, &vectors, &[false, true]).is_err());
}

#[test]
fn step_energy_charges_one_arc_and_the_other_pins_own_energy() {
    let arc = |pin: &str, rise: bool| -> Result<f64, String> {
        Ok(match (pin, rise) {
            ("A1", true) => 0.020,
            ("S0", true) => 0.030,
            _ => return Err(format!("no arc from {pin}")),
        })
    };
    let own = |pin: &str, _rise: bool| -> Result<f64, String> { Ok(if pin == "A1" { 0.004 } else { 0.0 }) };
    let load = 0.0138;
    let rising = Step {
        changed: vec![("A1".into(), true), ("S0".into(), true)],
        output: Some(true),
        responsible: Some("S0".into()),
    };
    let e = step_energy(&rising, load, &arc, &own).unwrap();
    assert!((e.hand - (load + 0.030 + 0.004)).abs() < 1e-12, "{e:?}");
    assert!((e.every_arc - (load + 0.020 + 0.030)).abs() < 1e-12, "{e:?}");
    assert!((e.responsible_only - (load + 0.030)).abs() < 1e-12, "{e:?}");

    let held = Step {
        changed: vec![("A1".into(), false)],
        output: None,
        responsible: Some("A1".into()),
    };
    let e = step_energy(&held, load, &arc, &own).unwrap();
    assert_eq!((e.hand, e.every_arc, e.responsible_only), (0.004, 0.004, 0.0));

    let missing_arc = Step {
        changed: vec![("A2".into(), true)],
        output: Some(false),
        responsible: Some("A2".into()),
    };
    assert!(step_energy(&missing_arc, load, &arc, &own).is_err());
}

// PENDING ROWS

#[test]
fn only_hand_rows_are_read() {
    let text = std::fs::read_to_string(case("pending.txt")).unwrap();
    let rows = listed(&text);
    let expected: BTreeSet<String> = ["hand:dynamic:mux4_base_x2", "hand:arc:sg13g2_mux4_1"].iter().map(|s| s.to_string()).collect();
    assert_eq!(rows, expected);
}

#[test]
fn a_listed_miss_does_not_fail() {
    let rows: BTreeSet<String> = ["hand:dynamic:mux4_base_x2".to_string()].into();
    let outcomes = [
        outcome("dynamic", "mux4_base_x2", "typ_1p20V_25C", State::Miss),
        outcome("dynamic", "mux4_base_x2", "slow_1p08V_125C", State::Pass),
    ];
    let (lines, failures) = judge(&outcomes, &rows);
    assert!(failures.is_empty(), "{failures:?}");
    assert!(lines[0].starts_with("listed miss dynamic mux4_base_x2 typ_1p20V_25C"), "{}", lines[0]);
}

#[test]
fn an_unlisted_miss_fails() {
    let rows: BTreeSet<String> = ["hand:dynamic:mux4_base_x2".to_string()].into();
    let outcomes = [outcome("dynamic", "mux4_sleepystack_x2", "typ_1p20V_25C", State::Miss)];
    let (_, failures) = judge(&outcomes, &rows);
    assert!(failures.iter().any(|f| f.contains("mux4_sleepystack_x2") && f.contains("misses")), "{failures:?}");
}

#[test]
fn a_stale_listed_row_fails() {
    let text = std::fs::read_to_string(case("pending.txt")).unwrap();
    let outcomes = [
        outcome("dynamic", "mux4_base_x2", "typ_1p20V_25C", State::Miss),
        outcome("arc", "sg13g2_mux4_1", "typ_1p20V_25C", State::Pass),
        outcome("arc", "sg13g2_mux4_1", "slow_1p08V_125C", State::Pass),
    ];
    let (_, failures) = judge(&outcomes, &listed(&text));
    assert_eq!(failures.len(), 1, "{failures:?}");
    assert!(failures[0].contains("hand:arc:sg13g2_mux4_1") && failures[0].contains("remove the row"));
}

#[test]
fn a_check_that_cannot_run_fails_even_when_listed() {
    let rows: BTreeSet<String> = ["hand:static:inv_x1".to_string()].into();
    let outcomes = [outcome("static", "inv_x1", "typ_1p20V_25C", State::Broken)];
    let (lines, failures) = judge(&outcomes, &rows);
    assert_eq!(failures.len(), 1, "{failures:?}");
    assert!(failures[0].contains("cannot run"));
    assert!(lines[0].starts_with("fail static inv_x1"));
}

// COMMAND

#[test]
fn the_command_fails_on_a_run_folder_without_logs() {
    let run = scratch("handcheck-run");
    // The constraint check's simulator refuses every deck, so that it fails at once
    let ngspice = failing_ngspice(&run);
    let output = Command::new(env!("CARGO_BIN_EXE_usher"))
        .args(["handcheck", run.to_str().unwrap(), "--ngspice", ngspice.to_str().unwrap()])
        .current_dir(project())
        .env("PDK_ROOT", pdk_root())
        .output()
        .expect("usher runs");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{stdout}");
    assert!(stderr.contains("cannot read the log") && stderr.contains("spec/study_inv_x1/typ_1p20V_25C/run.log"), "{stderr}");
    assert!(stdout.contains("fail dynamic mux4_base_x2 slow_1p08V_125C"), "{stdout}");
    assert!(
        stdout.contains("fail constraint cfglat_sleepystack slow_1p08V_125C: cfglat_sleepystack at slow_1p08V_125C, setup D fall"),
        "{stdout}"
    );
}

#[test]
fn fault_logs_are_found_under_each_fault_in_order() {
    let run = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("fault-logs-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&run);
    for (fault, corner) in [("sleep_swap", "typ_1p20V_25C"), ("sleep_swap", "slow_1p08V_125C"), ("a_fault", "typ_1p20V_25C")] {
        let dir = run.join("faults").join(fault).join("run/spec/study_x").join(corner);
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("run.log"), "cpu_seconds = 1.5\n").unwrap();
    }
    // A fault whose check ran no bench leaves no run folder
    std::fs::create_dir_all(run.join("faults/no_bench")).unwrap();
    let found: Vec<(String, String)> = fault_logs(&run).into_iter().map(|(f, _, c, _)| (f, c)).collect();
    assert_eq!(
        found,
        [
            ("a_fault".to_string(), "typ_1p20V_25C".to_string()),
            ("sleep_swap".to_string(), "slow_1p08V_125C".to_string()),
            ("sleep_swap".to_string(), "typ_1p20V_25C".to_string()),
        ]
    );
    assert!(fault_logs(&run.join("absent")).is_empty());
    let _ = std::fs::remove_dir_all(&run);
}

#[test]
fn load_by_hand_weights_each_level_by_its_share() {
    // Unequal levels in both orders: the share says which one counts more
    assert!((load_by_hand(1.0, 3.0, 0.25) - 3.0 * 1.5).abs() < 1e-12);
    assert!((load_by_hand(3.0, 1.0, 0.25) - 3.0 * 2.5).abs() < 1e-12);
    assert!((load_by_hand(0.0375, 0.054, 0.5) - 0.13725).abs() < 1e-12);
}

#[test]
fn load_bar_is_two_percent() {
    let hand = 0.1373;
    assert!(load_agrees(hand * 1.0199, hand));
    assert!(load_agrees(hand * 0.9801, hand));
    assert!(!load_agrees(hand * 1.0201, hand));
    assert!(!load_agrees(hand * 0.9799, hand));
}

// LOADS ON A FLOATING OUTPUT

/// study_inv_x1's sweep as it prints it: the current peaks at 0.6 V and falls to both rails, in
/// straight pieces between the points, so interpolation is exact.
fn inverter_sweep(vdd: f64) -> String {
    let steps = usher::study::benches::SWEEP_STEPS;
    let mut text = String::new();
    for k in 0..=steps {
        let a = vdd * k as f64 / steps as f64;
        let i = 1e-5 * (1.0 - (a - vdd / 2.0).abs() / (vdd / 2.0)) + 1e-11;
        text.push_str(&format!("sweep_a{k} = {a:.10e}\nsweep_i{k} = {i:.10e}\n"));
    }
    text
}

/// One inv_x1's current at `level` on the sweep above.
fn inverter_current(vdd: f64, level: f64) -> f64 {
    1e-5 * (1.0 - (level - vdd / 2.0).abs() / (vdd / 2.0)) + 1e-11
}

fn floating_bench(level: f64, current: f64) -> Log {
    Log::parse(&format!("hand_x_asleep = {level:.10e}\nhand_load_asleep = {current:.10e}\n"), "study_mux4_sleep_x2")
}

fn mid_rail(inverter: &str, level: f64, current: f64) -> Result<(State, String), String> {
    mid_rail_check(&Log::parse(inverter, "study_inv_x1"), &floating_bench(level, current))
}

#[test]
fn current_at_interpolates_on_rising_and_falling_sides() {
    let sweep = [(0.0, 1.0), (0.5, 3.0), (1.0, 2.0)];
    assert!((current_at(&sweep, 0.25).unwrap() - 2.0).abs() < 1e-12, "rising");
    assert!((current_at(&sweep, 0.75).unwrap() - 2.5).abs() < 1e-12, "falling");
    assert_eq!(current_at(&sweep, 0.0).unwrap(), 1.0);
    assert_eq!(current_at(&sweep, 0.5).unwrap(), 3.0);
    assert_eq!(current_at(&sweep, 1.0).unwrap(), 2.0);

    // Past either end, on levels that do not rise, or with too few points it fails
    assert!(current_at(&sweep, -0.001).is_err());
    assert!(current_at(&sweep, 1.001).is_err());
    assert!(current_at(&[(0.0, 1.0), (0.5, 3.0), (0.5, 2.0)], 0.25).is_err());
    assert!(current_at(&[(0.5, 1.0), (0.0, 3.0)], 0.25).is_err());
    assert!(current_at(&[(0.0, 1.0)], 0.0).is_err());
    assert!((mid_rail_by_hand(&sweep, 0.75).unwrap() - 7.5).abs() < 1e-12);
}

#[test]
fn mid_rail_bar_is_two_percent_either_way() {
    let hand = 2.5e-5;
    assert!(mid_rail_agrees(hand * 1.0199, hand));
    assert!(mid_rail_agrees(hand * 0.9801, hand));
    assert!(!mid_rail_agrees(hand * 1.0201, hand));
    assert!(!mid_rail_agrees(hand * 0.9799, hand));
    assert!(!mid_rail_agrees(2.0 * hand, hand), "a factor of 2 fails");
    assert!(!mid_rail_agrees(hand * 2.0 / 3.0, hand), "two loads of three fail");
}

#[test]
fn mid_rail_check_holds_the_loads_at_the_measured_level() {
    for (vdd, level) in [(1.2, 0.68), (1.08, 0.78), (1.2, 0.35)] {
        let sweep = inverter_sweep(vdd);
        let hand = 3.0 * inverter_current(vdd, level);
        for (factor, state) in [(1.019, State::Pass), (0.981, State::Pass), (1.021, State::Miss), (0.979, State::Miss)] {
            let (found, text) = mid_rail(&sweep, level, hand * factor).unwrap();
            assert_eq!(found, state, "{vdd} V, X at {level} V, run {factor} of hand: {text}");
        }
    }

    // Loads read 20 mV away from the printed level, or one load alone, miss
    let sweep = inverter_sweep(1.2);
    let (found, _) = mid_rail(&sweep, 0.68, 3.0 * inverter_current(1.2, 0.70)).unwrap();
    assert_eq!(found, State::Miss, "20 mV off");
    let (found, _) = mid_rail(&sweep, 0.68, inverter_current(1.2, 0.68)).unwrap();
    assert_eq!(found, State::Miss);
}

#[test]
fn mid_rail_check_fails_on_missing_or_garbled_figures() {
    let sweep = inverter_sweep(1.2);
    let current = 3.0 * inverter_current(1.2, 0.68);

    // The bench's figures
    let inverter = Log::parse(&sweep, "study_inv_x1");
    let no_level = Log::parse(&format!("hand_load_asleep = {current:e}\n"), "bench");
    assert!(mid_rail_check(&inverter, &no_level).unwrap_err().contains("prints no hand_x_asleep"));
    let no_current = Log::parse("hand_x_asleep = 0.68\n", "bench");
    assert!(mid_rail_check(&inverter, &no_current).unwrap_err().contains("prints no hand_load_asleep"));
    let garbled = Log::parse("hand_x_asleep = 0.68\nhand_load_asleep = nan\n", "bench");
    assert!(mid_rail_check(&inverter, &garbled).unwrap_err().contains("is not a number"));
    let twice = Log::parse(&format!("hand_x_asleep = 0.68\nhand_x_asleep = 0.7\nhand_load_asleep = {current:e}\n"), "bench");
    assert!(mid_rail_check(&inverter, &twice).is_err());

    // The sweep's points: one missing, one garbled, levels out of order, X beyond the sweep
    let missing: String = sweep.lines().filter(|l| !l.starts_with("sweep_i17 ")).map(|l| format!("{l}\n")).collect();
    assert!(mid_rail(&missing, 0.68, current).unwrap_err().contains("prints no sweep_i17"));
    let last = usher::study::benches::SWEEP_STEPS;
    let short: String = sweep.lines().filter(|l| !l.starts_with(&format!("sweep_a{last} "))).map(|l| format!("{l}\n")).collect();
    assert!(mid_rail(&short, 0.68, current).is_err());
    let garbled = sweep.replacen("sweep_a3 = ", "sweep_a3 = x", 1);
    assert!(mid_rail(&garbled, 0.68, current).unwrap_err().contains("is not a number"));
    let unordered = sweep.replacen("sweep_a100 = ", "sweep_a100 = 9", 1);
    assert!(mid_rail(&unordered, 0.68, current).unwrap_err().contains("do not rise"));
    assert!(mid_rail(&sweep, 1.3, current).unwrap_err().contains("outside the sweep"));
}

// EXEMPTIONS

fn cell(name: &str) -> usher::study::cells::StudyCell {
    usher::study::cells::study_cell(name, "").unwrap()
}

#[test]
fn every_multiplexer_check_runs_or_names_its_exemption() {
    for (name, exempt) in [
        ("mux4_base_x2", vec![("mid_rail", "stays on a rail")]),
        ("mux4_sleepystack_x2", vec![("mid_rail", "stays on a rail")]),
        ("mux4_stack_x2", vec![("mid_rail", "stays on a rail")]),
        ("mux4_zigzag_x2", vec![("mid_rail", "stays on a rail")]),
        ("mux4_sleep_x2", vec![("load", "floats asleep")]),
    ] {
        let c = cell(name);
        for check in MUX_CHECKS {
            let reason = exemption(&c, check);
            match exempt.iter().find(|(k, _)| *k == check) {
                Some((_, text)) => assert!(reason.as_deref().is_some_and(|r| r.contains(text)), "{name} {check}: {reason:?}"),
                None => assert_eq!(reason, None, "{name} {check} must run"),
            }
        }
    }
}

#[test]
fn an_exempt_check_passes_but_a_row_over_it_is_stale() {
    let outcomes = [outcome("load", "mux4_sleep_x2", "typ_1p20V_25C", State::Exempt)];
    let (lines, failures) = judge(&outcomes, &BTreeSet::new());
    assert!(failures.is_empty(), "{failures:?}");
    assert!(lines[0].starts_with("exempt load mux4_sleep_x2 typ_1p20V_25C"), "{}", lines[0]);
    let rows: BTreeSet<String> = ["hand:load:mux4_sleep_x2".to_string()].into();
    let (_, failures) = judge(&outcomes, &rows);
    assert_eq!(failures.len(), 1, "{failures:?}");
    assert!(failures[0].contains("remove the row"));
}

// INPUT-PIN ENERGY BY WHEN

fn pin_library(default: bool) -> String {
    let table = |values: &str| format!("index_1 (\"0.1, 0.2, 0.3\");\n values (\"{values}\");");
    let group = |when: Option<&str>, rise: &str, fall: &str| {
        format!(
            "internal_power () {{ {} rise_power (p3) {{ {} }} fall_power (p3) {{ {} }} }}",
            when.map(|w| format!("when : \"{w}\";")).unwrap_or_default(),
            table(rise),
            table(fall)
        )
    };
    let mut groups = group(Some("A0 * A1"), "1, 2, 3", "4, 5, 6") + &group(Some("!A0 * !A1"), "10, 20, 30", "40, 50, 60");
    if default {
        groups += &group(None, "100, 200, 300", "400, 500, 600");
    }
    format!(
        "library (t) {{
  power_lut_template (p3) {{ variable_1 : input_transition_time; index_1 (\"0.1, 0.2, 0.3\"); }}
  cell (c) {{
    pin (A0) {{ direction : input; capacitance : 0.001; }}
    pin (A1) {{ direction : input; capacitance : 0.001; }}
    pin (S0) {{ direction : input; capacitance : 0.002; {groups} }}
  }}
}}
"
    )
}

#[test]
fn pin_energy_takes_the_group_whose_when_holds() {
    use usher::study::timing::Lookup;
    let lib = Lookup::parse(&pin_library(false), "t.lib").unwrap();
    let at = |a0, a1, rise| lib.pin_energy("c", "S0", rise, 0.2, &levels(&[("A0", a0), ("A1", a1), ("S0", false)]));
    assert_eq!(at(true, true, true).unwrap(), Some(2.0));
    assert_eq!(at(true, true, false).unwrap(), Some(5.0));
    assert_eq!(at(false, false, true).unwrap(), Some(20.0));
    // both orders of the two groups' values, and no group where neither holds
    assert_eq!(at(false, true, true).unwrap(), None);
    assert_eq!(at(true, false, false).unwrap(), None);
    // a state that lacks a pin the `when` names fails
    assert!(lib.pin_energy("c", "S0", true, 0.2, &levels(&[("A0", true)])).is_err());

    // A group without a `when` serves where no other holds, and only there
    let lib = Lookup::parse(&pin_library(true), "t.lib").unwrap();
    let at = |a0, a1| lib.pin_energy("c", "S0", true, 0.2, &levels(&[("A0", a0), ("A1", a1)]));
    assert_eq!(at(true, true).unwrap(), Some(2.0));
    assert_eq!(at(true, false).unwrap(), Some(200.0));
    // a pin with no group
    assert_eq!(lib.pin_energy("c", "A0", true, 0.2, &levels(&[("A1", true)])).unwrap(), None);
}

#[test]
fn the_arc_check_takes_a0_of_a_multiplexer_and_d_of_a_latch() {
    assert_eq!(arc_pin(&cell("mux4_base_x2")).unwrap(), "A0");
    assert_eq!(arc_pin(&cell("mux4_sleepystack_x2")).unwrap(), "A0");
    assert_eq!(arc_pin(&cell("cfglat_base")).unwrap(), "D");
    assert_eq!(arc_pin(&cell("cfglat_sleepystack")).unwrap(), "D");
    let kit_latch = usher::study::cells::study_cell("sg13g2_dlhq_1", ".SUBCKT sg13g2_dlhq_1 D GATE Q VDD VSS\n").unwrap();
    assert_eq!(arc_pin(&kit_latch).unwrap(), "D");
    assert!(arc_pin(&cell("inv_x1")).unwrap_err().contains("no arc"));
}
