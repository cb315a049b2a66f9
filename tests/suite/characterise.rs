use crate::common;

use std::collections::BTreeMap;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use usher::characterise::arcs::{self, EdgeResult, Sample};
use usher::characterise::cells::{self, Behaviour, MUX4_FUNCTION};
use usher::characterise::config::{Config, Corner};
use usher::characterise::deck::Bench;
use usher::characterise::latch::{self, Bracket, LeakageState};
use usher::characterise::liberty::{Cell, Constraint, InputPin, OutputPin, Sense, Table, Timing, TimingType};
use usher::characterise::logic::{Expr, State, all_states, when_of};
use usher::characterise::wave::{self, Edge, KIT_THRESHOLDS, Waves, edge_timing};
use usher::characterise::{constant_power, max_capacitance, planned_runs, static_powers, verilog};

use common::*;

const PS: f64 = 1e-12;

fn state(pairs: &[(&str, bool)]) -> State {
    pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect()
}

fn cases() -> PathBuf {
    project().join("tests/cases/characterise")
}

fn close(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance
}

// LOGIC

fn truth(text: &str) -> Vec<bool> {
    let expr = Expr::parse(text).unwrap_or_else(|e| panic!("{text}: {e}"));
    all_states(&["A", "B"]).iter().map(|s| expr.eval(s).unwrap()).collect()
}

#[test]
fn logic_reads_the_liberty_and_signoff_forms() {
    let not_a = [true, true, false, false];
    let and = [false, false, false, true];
    let or = [false, true, true, true];
    assert_eq!(truth("!A"), not_a);
    assert_eq!(truth("A'"), not_a);
    assert_eq!(truth("A & B"), and);
    assert_eq!(truth("A*B"), and);
    assert_eq!(truth("A B"), and);
    assert_eq!(truth("A+B"), or);
    assert_eq!(truth("A|B"), or);
    assert_eq!(truth("A^B"), [false, true, true, false]);
    assert_eq!(truth("A !B"), [false, false, true, false]);
    assert_eq!(truth("!(A | B)"), [true, false, false, false]);
    assert_eq!(truth("(A + B)'"), [true, false, false, false]);
    assert_eq!(truth("A | B & !A"), [false, true, true, true]);
    assert_eq!(truth("(A | B) & !A"), [false, true, false, false]);
    assert_eq!(truth("A ^ A & B"), [false, false, true, false]);
    assert_eq!(truth("A & 1"), [false, false, true, true]);
    assert_eq!(truth("B | 0"), [false, true, false, true]);
    assert_eq!(truth("0"), [false; 4]);
    assert_eq!(truth("1"), [true; 4]);
}

#[test]
fn logic_refuses_garbled_expressions() {
    for text in ["A &", "(A", "A B)", "A $ B", "", "!", "A ^", "10"] {
        assert!(
            Expr::parse(text).is_err(),
            "\"{text}\" was read as {:?}",
            Expr::parse(text)
        );
    }
}

#[test]
fn logic_refuses_a_pin_missing_from_the_state() {
    let expr = Expr::parse("A & C").unwrap();
    let error = expr.eval(&state(&[("A", false), ("B", true)])).unwrap_err();
    assert!(error.contains('C'), "{error}");
    assert!(expr.eval(&state(&[("A", true), ("C", true)])).unwrap());
}

#[test]
fn all_states_count_with_the_first_pin_most_significant() {
    let states = all_states(&["A", "B", "C"]);
    assert_eq!(states.len(), 8);
    for (n, s) in states.iter().enumerate() {
        assert_eq!(
            *s,
            state(&[("A", n & 4 != 0), ("B", n & 2 != 0), ("C", n & 1 != 0)]),
            "state {n}"
        );
    }
    assert_eq!(all_states(&[]), vec![State::new()]);
}

#[test]
fn when_of_follows_the_pin_order() {
    let s = state(&[("D", true), ("EN", false)]);
    assert_eq!(when_of(&s, &["EN", "D"]), "!EN & D");
    assert_eq!(when_of(&s, &["D", "EN"]), "D & !EN");
}

// SIDE STATES

fn mux4_sides(cell: &str, related: &str, when: Option<&str>, legal: Option<&str>) -> (Vec<State>, Sense) {
    let inputs = cells::spec(cell).unwrap().inputs();
    let function = Expr::parse(MUX4_FUNCTION).unwrap();
    let when = when.map(|w| Expr::parse(w).unwrap());
    let legal = legal.map(|l| Expr::parse(l).unwrap());
    arcs::side_states(&inputs, related, &function, when.as_ref(), legal.as_ref()).unwrap()
}

#[test]
fn a_data_input_has_eight_side_states_with_both_selects_low() {
    let (states, sense) = mux4_sides("mux4_base_x2", "A0", None, None);
    assert_eq!(states.len(), 8);
    assert_eq!(sense, Sense::Positive);
    for s in &states {
        assert_eq!((s["S0"], s["S1"]), (false, false), "{s:?}");
        assert!(!s.contains_key("A0"));
    }
}

#[test]
fn a_select_has_sixteen_side_states_and_no_unateness() {
    let (states, sense) = mux4_sides("mux4_base_x2", "S0", None, None);
    assert_eq!(states.len(), 16);
    assert_eq!(sense, Sense::Non);
}

#[test]
fn legal_keeps_the_sleep_pins_complementary() {
    let cell = "mux4_sleepystack_x2";
    let logic = cells::spec(cell).unwrap().logic_inputs();
    let legal = Some("SLEEP ^ SLEEP_B");

    // Without legal, !SLEEP alone leaves SLEEP_B free
    let (states, _) = mux4_sides(cell, "A0", Some("!SLEEP"), None);
    assert!(states.iter().any(|s| !s["SLEEP_B"]));

    for related in &logic {
        let (states, _) = mux4_sides(cell, related, Some("!SLEEP"), legal);
        assert!(!states.is_empty(), "{related}");
        assert!(states.iter().all(|s| s["SLEEP_B"]), "{related}: {states:?}");
        for (when, sleep) in [("!SLEEP & SLEEP_B", false), ("SLEEP & !SLEEP_B", true)] {
            let (states, _) = mux4_sides(cell, related, Some(when), legal);
            assert!(!states.is_empty(), "{related} with {when}");
            for s in &states {
                assert_eq!((s["SLEEP"], s["SLEEP_B"]), (sleep, !sleep), "{related} with {when}");
            }
        }
    }
}

// CANDIDATES AND PICKS

fn flat(delay: f64) -> Vec<(f64, f64)> {
    vec![(delay, delay)]
}

#[test]
fn candidates_keep_the_slower_state_in_either_order() {
    let (slow, fast) = (flat(200.0 * PS), flat(100.0 * PS));
    assert_eq!(arcs::candidates(&[slow.clone(), fast.clone()], 0.02), [0]);
    assert_eq!(arcs::candidates(&[fast, slow], 0.02), [1]);
}

#[test]
fn candidates_keep_a_state_within_the_share_and_drop_one_past_it() {
    let slowest = flat(100.0 * PS);
    let within = flat(98.1 * PS);
    let past = flat(97.9 * PS);
    assert_eq!(
        arcs::candidates(&[slowest.clone(), within.clone(), past.clone()], 0.02),
        [0, 1]
    );
    assert_eq!(arcs::candidates(&[past, within, slowest], 0.02), [1, 2]);
}

#[test]
fn candidates_judge_the_edges_apart() {
    // Within 1 % of the slowest fall, far from the slowest rise
    let first = vec![(100.0 * PS, 50.0 * PS)];
    let second = vec![(60.0 * PS, 49.5 * PS)];
    assert_eq!(arcs::candidates(&[first, second], 0.02), [0, 1]);

    // A fall within 1 % of the slowest rise counts for nothing
    let first = vec![(100.0 * PS, 200.0 * PS)];
    let second = vec![(50.0 * PS, 99.0 * PS)];
    assert_eq!(arcs::candidates(&[first, second], 0.02), [0]);
}

#[test]
fn candidates_keep_a_state_slowest_at_one_point_only() {
    let steady = vec![(100.0 * PS, 100.0 * PS); 3];
    let one_point = vec![(50.0 * PS, 50.0 * PS), (50.0 * PS, 50.0 * PS), (150.0 * PS, 60.0 * PS)];
    let never = vec![(50.0 * PS, 50.0 * PS); 3];
    assert_eq!(
        arcs::candidates(&[steady.clone(), one_point.clone(), never.clone()], 0.02),
        [0, 1]
    );
    assert_eq!(arcs::candidates(&[never, one_point, steady], 0.02), [1, 2]);
}

// SIDE-STATE CLASSES

/// Centre figures of a state: rise and fall delay, then rise and fall slew.
fn centre(rise: f64, fall: f64) -> Vec<f64> {
    vec![rise * PS, fall * PS, 2.0 * rise * PS, 2.0 * fall * PS]
}

fn classed(figures: &[Vec<f64>]) -> Vec<Vec<usize>> {
    let slowness: Vec<f64> = figures.iter().map(|f| f[0].max(f[1])).collect();
    arcs::classes(figures, &slowness, arcs::CLASS_SHARE).unwrap()
}

#[test]
fn a_state_just_inside_the_class_share_joins_and_one_just_past_it_does_not() {
    let slowest = centre(100.0, 80.0);
    let inside = centre(99.76, 80.0);
    let past = centre(99.74, 80.0);
    assert_eq!(classed(&[slowest.clone(), inside.clone()]), [vec![0, 1]]);
    assert_eq!(classed(&[inside.clone(), slowest.clone()]), [vec![1, 0]]);
    assert_eq!(classed(&[slowest.clone(), past.clone()]), [vec![0], vec![1]]);
    assert_eq!(classed(&[past, slowest]), [vec![1], vec![0]]);
}

#[test]
fn classes_judge_both_edges_and_both_slews() {
    // Equal rise, fall 0.3 % apart
    assert_eq!(classed(&[centre(100.0, 80.0), centre(100.0, 80.24)]), [vec![0], vec![1]]);

    // Equal delays, one slew 0.3 % apart
    let mut slew_apart = centre(100.0, 80.0);
    slew_apart[3] *= 1.003;
    assert_eq!(classed(&[centre(100.0, 80.0), slew_apart]), [vec![0], vec![1]]);
}

#[test]
fn a_class_holds_only_states_that_agree_with_every_member() {
    // Each neighbour within 0.2 %, the two ends 0.4 % apart
    let chain = [centre(100.0, 50.0), centre(99.8, 50.0), centre(99.6, 50.0)];
    assert_eq!(classed(&chain), [vec![0, 1], vec![2]]);
    let reversed = [chain[2].clone(), chain[1].clone(), chain[0].clone()];
    assert_eq!(classed(&reversed), [vec![2, 1], vec![0]]);
}

#[test]
fn classes_refuse_a_figure_that_is_no_number_or_a_count_that_differs() {
    let figures = vec![centre(100.0, 80.0), vec![f64::NAN, 80.0 * PS, 200.0 * PS, 160.0 * PS]];
    assert!(arcs::classes(&figures, &[100.0 * PS, 80.0 * PS], arcs::CLASS_SHARE).is_err());
    assert!(arcs::classes(&figures[..1], &[100.0 * PS, 80.0 * PS], arcs::CLASS_SHARE).is_err());
    assert!(arcs::classes(&[centre(100.0, 80.0)], &[f64::INFINITY], arcs::CLASS_SHARE).is_err());
}

#[test]
fn a_class_just_inside_the_sweep_share_is_swept_and_one_just_past_it_is_not() {
    let slowest = flat(100.0 * PS);
    let inside = flat(99.55 * PS);
    let past = flat(99.45 * PS);
    assert_eq!(
        arcs::candidates(&[slowest.clone(), inside.clone(), past.clone()], arcs::SWEEP_SHARE),
        [0, 1]
    );
    assert_eq!(arcs::candidates(&[past, inside, slowest], arcs::SWEEP_SHARE), [1, 2]);
}

#[test]
fn a_crossing_pair_is_swept_whole() {
    // Centre, fastest slew at the largest load, slowest slew at the smallest load: the direct path
    // is slowest at the slow corner, the path through the select inverter at the fast one
    let direct = vec![(300.0 * PS, 280.0 * PS), (150.0 * PS, 140.0 * PS), (900.0 * PS, 860.0 * PS)];
    let inverted = vec![(305.0 * PS, 282.0 * PS), (160.0 * PS, 150.0 * PS), (745.0 * PS, 700.0 * PS)];
    let never = vec![(250.0 * PS, 250.0 * PS), (120.0 * PS, 120.0 * PS), (600.0 * PS, 600.0 * PS)];
    assert_eq!(
        arcs::candidates(&[direct.clone(), inverted.clone(), never.clone()], arcs::SWEEP_SHARE),
        [0, 1]
    );
    assert_eq!(arcs::candidates(&[never, inverted, direct], arcs::SWEEP_SHARE), [1, 2]);
}

#[test]
fn a_class_winning_at_one_extreme_corner_alone_is_swept_on_that_side() {
    assert_eq!(arcs::sweep_rows(&[false, true, false], 5), 0..3);
    assert_eq!(arcs::sweep_rows(&[false, false, true], 5), 2..5);
    assert_eq!(arcs::sweep_rows(&[true, true, false], 5), 0..5);
    assert_eq!(arcs::sweep_rows(&[false, true, true], 5), 0..5);
    assert_eq!(arcs::sweep_rows(&[true, false, false], 5), 0..5);
    assert_eq!(arcs::sweep_rows(&[false, true, false], 3), 0..2);

    // The crossing pair: the direct path wins at the slow corner alone, the other at the centre
    let direct = vec![(300.0 * PS, 280.0 * PS), (150.0 * PS, 140.0 * PS), (900.0 * PS, 860.0 * PS)];
    let inverted = vec![(305.0 * PS, 282.0 * PS), (160.0 * PS, 150.0 * PS), (745.0 * PS, 700.0 * PS)];
    for (states, direct_at) in [([direct.clone(), inverted.clone()], 0), ([inverted, direct], 1)] {
        let wins = arcs::wins(&states, arcs::SWEEP_SHARE);
        assert_eq!(arcs::sweep_rows(&wins[direct_at], 5), 2..5);
        assert_eq!(arcs::sweep_rows(&wins[1 - direct_at], 5), 0..5);
    }
}

fn edge(delay: f64, state: usize) -> EdgeResult {
    EdgeResult {
        delay,
        transition: 2.0 * delay + state as f64 * PS,
        energy: (state + 1) as f64 * 1e-15,
    }
}

fn sample(rise: f64, fall: f64, state: usize) -> Sample {
    Sample {
        rise: edge(rise, state),
        fall: edge(fall, state),
        charge_rise: Vec::new(),
        charge_fall: Vec::new(),
    }
}

#[test]
fn slowest_wins_in_either_order_and_a_tie_keeps_the_first() {
    let slow = sample(120.0 * PS, 80.0 * PS, 0);
    let fast = sample(100.0 * PS, 90.0 * PS, 1);
    let rise = |x: &Sample| x.rise.delay;
    let fall = |x: &Sample| x.fall.delay;
    assert_eq!(arcs::slowest([(0, &slow), (1, &fast)], rise).unwrap().0, 0);
    assert_eq!(arcs::slowest([(1, &fast), (0, &slow)], rise).unwrap().0, 0);
    assert_eq!(arcs::slowest([(0, &slow), (1, &fast)], fall).unwrap().0, 1);
    assert_eq!(arcs::slowest([(1, &fast), (0, &slow)], fall).unwrap().0, 1);

    let twin = sample(120.0 * PS, 80.0 * PS, 2);
    assert_eq!(arcs::slowest([(0, &slow), (2, &twin)], rise).unwrap().0, 0);
    assert_eq!(arcs::slowest([(2, &twin), (0, &slow)], rise).unwrap().0, 2);
    assert!(arcs::slowest(std::iter::empty(), rise).is_none());
}

#[test]
fn pick_entries_follow_the_slower_state_across_the_grid() {
    // State 0 rises more slowly at the three smallest slews, state 1 at the two largest; the fall
    // the other way round
    let grid = arcs::awake_grid();
    let mut samples = BTreeMap::new();
    for (i, j) in grid.points() {
        let (x, y) = (i as f64, j as f64);
        samples.insert((0, i, j), sample((10.0 + y) * PS, (7.5 + x + y) * PS, 0));
        samples.insert((1, i, j), sample((7.5 + x + y) * PS, (10.0 + y) * PS, 1));
    }
    for swept in [[0, 1], [1, 0]] {
        let entries = arcs::pick_entries(&grid, &swept, &samples).unwrap();
        assert_eq!(entries.len(), 2 * 25);
        for (i, j) in grid.points() {
            let rise_state = if i <= 2 { 0 } else { 1 };
            let fall_state = 1 - rise_state;
            assert_eq!(
                entries[&(i, j, Edge::Rise)],
                (rise_state, samples[&(rise_state, i, j)].rise),
                "rise at {i},{j}"
            );
            assert_eq!(
                entries[&(i, j, Edge::Fall)],
                (fall_state, samples[&(fall_state, i, j)].fall),
                "fall at {i},{j}"
            );
        }
    }

    samples.remove(&(1, 4, 4));
    let error = arcs::pick_entries(&grid, &[0, 1], &samples).unwrap_err();
    assert!(
        error.contains("state 1") && error.contains("2.5074") && error.contains("0.3"),
        "{error}"
    );
}

// WAVEFORMS

/// Two straight ramps on a 1 ps grid from 0 to 500 ps: the input moves from `input.0` to
/// `input.1` and the output from `output.0` to `output.1`.
fn ramps(
    input: (f64, f64),
    input_edge: Edge,
    output: (f64, f64),
    output_edge: Edge,
    vdd: f64,
) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
    let ramp = |t: f64, (start, end): (f64, f64), edge: Edge| {
        let share = ((t - start) / (end - start)).clamp(0.0, 1.0);
        match edge {
            Edge::Rise => vdd * share,
            Edge::Fall => vdd * (1.0 - share),
        }
    };
    let time: Vec<f64> = (0..=500).map(|k| k as f64 * PS).collect();
    let a = time.iter().map(|t| ramp(*t, input, input_edge)).collect();
    let y = time.iter().map(|t| ramp(*t, output, output_edge)).collect();
    (time, a, y)
}

#[test]
fn edge_timing_of_straight_ramps() {
    let vdd = 1.2;

    // Input 50 % at 150 ps, output 50 % at 250 ps; 80 % to 20 % is 0.6 of 200 ps
    let (t, a, y) = ramps(
        (100.0 * PS, 200.0 * PS),
        Edge::Rise,
        (150.0 * PS, 350.0 * PS),
        Edge::Fall,
        vdd,
    );
    let timing = edge_timing(&t, &a, Edge::Rise, &y, Edge::Fall, vdd, KIT_THRESHOLDS, 0.0, 500.0 * PS).unwrap();
    assert!(close(timing.delay, 100.0 * PS, 1e-16), "{timing:?}");
    assert!(close(timing.transition, 120.0 * PS, 1e-16), "{timing:?}");

    // Input 50 % at 150 ps, output 50 % at 205 ps; 20 % to 80 % is 0.6 of 50 ps
    let (t, a, y) = ramps(
        (100.0 * PS, 200.0 * PS),
        Edge::Fall,
        (180.0 * PS, 230.0 * PS),
        Edge::Rise,
        vdd,
    );
    let timing = edge_timing(&t, &a, Edge::Fall, &y, Edge::Rise, vdd, KIT_THRESHOLDS, 0.0, 500.0 * PS).unwrap();
    assert!(close(timing.delay, 55.0 * PS, 1e-16), "{timing:?}");
    assert!(close(timing.transition, 30.0 * PS, 1e-16), "{timing:?}");
}

#[test]
fn edge_timing_fails_without_an_output_crossing_in_the_window() {
    let vdd = 1.2;
    let (t, a, y) = ramps(
        (100.0 * PS, 200.0 * PS),
        Edge::Rise,
        (150.0 * PS, 350.0 * PS),
        Edge::Fall,
        vdd,
    );
    let stuck = vec![vdd; t.len()];
    assert!(
        edge_timing(
            &t,
            &a,
            Edge::Rise,
            &stuck,
            Edge::Fall,
            vdd,
            KIT_THRESHOLDS,
            0.0,
            500.0 * PS
        )
        .is_err()
    );

    // The output's 50 % lies 10 ps past the window's end
    let error = edge_timing(&t, &a, Edge::Rise, &y, Edge::Fall, vdd, KIT_THRESHOLDS, 0.0, 240.0 * PS).unwrap_err();
    assert!(error.contains("50 %"), "{error}");
}

#[test]
fn waves_parse_refuses_bad_rows() {
    let names = ["v(a)", "v(y)"];
    let good = Waves::parse("0 0 1.2\n1e-12 0.1 1.1\n", &names).unwrap();
    assert_eq!(good.time, [0.0, 1e-12]);
    assert_eq!(good.column("v(y)").unwrap(), [1.2, 1.1]);
    assert!(good.column("v(x)").is_err());

    for (what, text) in [
        ("a garbled number", "0 0 1.2\n1e-12 0.1 1.1x\n"),
        ("too few columns", "0 0 1.2\n1e-12 0.1\n"),
        ("too many columns", "0 0 1.2\n1e-12 0.1 1.1 0\n"),
        ("not a number", "0 0 1.2\n1e-12 NaN 1.1\n"),
        ("an infinity", "0 0 1.2\n1e-12 0.1 inf\n"),
        ("time going backwards", "1e-12 0 1.2\n0.9e-12 0.1 1.1\n"),
        ("one row", "0 0 1.2\n"),
        ("no row", ""),
    ] {
        assert!(Waves::parse(text, &names).is_err(), "{what} was read");
    }
}

#[test]
fn integral_of_a_trapezoid() {
    let time = [0.0, 1.0, 3.0, 4.0];
    let values = [0.0, 2.0, 2.0, 0.0];
    assert!(close(wave::integral(&time, &values, 0.0, 4.0), 6.0, 1e-12));
    assert!(close(wave::integral(&time, &values, 0.5, 3.5), 5.5, 1e-12));
    assert_eq!(wave::integral(&time, &values, 3.0, 1.0), 0.0);
}

#[test]
fn value_at_interpolates_and_holds_the_ends() {
    let time = [0.0, 1e-9, 2e-9];
    let values = [0.0, 1.2, 0.6];
    assert!(close(wave::value_at(&time, &values, 0.5e-9), 0.6, 1e-12));
    assert!(close(wave::value_at(&time, &values, 1.5e-9), 0.9, 1e-12));
    assert_eq!(wave::value_at(&time, &values, 1e-9), 1.2);
    assert_eq!(wave::value_at(&time, &values, -1e-9), 0.0);
    assert_eq!(wave::value_at(&time, &values, 3e-9), 0.6);
}

#[test]
fn ramp_time_of_the_kit_thresholds() {
    for slew in [18.6 * PS, 80.0 * PS, 2.5074e-9] {
        assert!(close(wave::ramp_time(slew, KIT_THRESHOLDS), slew / 0.6, slew * 1e-12));
    }
}

// LATCH

#[test]
fn latch_leakage_has_six_states() {
    let pins = latch::pins(&cells::spec("cfglat_base").unwrap()).unwrap();
    let states = latch::leakage_states(&pins, None).unwrap();
    let expected = [
        (true, false, false, "EN & !D"),
        (true, true, true, "EN & D"),
        (false, false, false, "!EN & !D & !Q"),
        (false, false, true, "!EN & !D & Q"),
        (false, true, false, "!EN & D & !Q"),
        (false, true, true, "!EN & D & Q"),
    ];
    assert_eq!(states.len(), expected.len());
    for (s, (enable, data, stored, when)) in states.iter().zip(expected) {
        assert_eq!(
            *s,
            LeakageState {
                enable,
                data,
                stored,
                asleep: false
            }
        );
        assert_eq!(s.when(&pins), when);
    }
}

fn sleepy_latch() -> (cells::CellSpec, latch::LatchPins, Config) {
    let spec = cells::spec("cfglat_sleepystack").unwrap();
    let pins = latch::pins(&spec).unwrap();
    (spec, pins, Config::load(&project().join("signoff/usher.toml")).unwrap())
}

#[test]
fn sleepy_latch_leakage_is_six_states_awake_and_four_asleep_with_en_low() {
    let (_, pins, config) = sleepy_latch();
    let legal = config.legal("cfglat_sleepystack");
    assert!(legal.is_some(), "signoff/usher.toml gives cfglat_sleepystack no legal");
    let states = latch::leakage_states(&pins, legal).unwrap();
    let whens: Vec<String> = states.iter().map(|s| s.when(&pins)).collect();
    assert_eq!(
        whens,
        [
            "!SLEEP & SLEEP_B & EN & !D",
            "!SLEEP & SLEEP_B & EN & D",
            "!SLEEP & SLEEP_B & !EN & !D & !Q",
            "!SLEEP & SLEEP_B & !EN & !D & Q",
            "!SLEEP & SLEEP_B & !EN & D & !Q",
            "!SLEEP & SLEEP_B & !EN & D & Q",
            "SLEEP & !SLEEP_B & !EN & !D & !Q",
            "SLEEP & !SLEEP_B & !EN & !D & Q",
            "SLEEP & !SLEEP_B & !EN & D & !Q",
            "SLEEP & !SLEEP_B & !EN & D & Q",
        ]
    );
    for s in &states {
        assert!(!(s.asleep && s.enable), "{}", s.when(&pins));
        assert!(legal.unwrap().eval(&s.inputs(&pins)).unwrap(), "{}", s.when(&pins));
    }
    // Without the enable term the asleep states with EN high come back, one for each D
    let pairs = Expr::parse("SLEEP ^ SLEEP_B").unwrap();
    let all = latch::leakage_states(&pins, Some(&pairs)).unwrap();
    assert_eq!(all.len(), 12);
    assert_eq!(all.iter().filter(|s| s.asleep && s.enable).count(), 2);
    // A legal that forbids sleep leaves the awake six, and one that forbids everything fails
    let awake = Expr::parse("!SLEEP & SLEEP_B").unwrap();
    assert_eq!(latch::leakage_states(&pins, Some(&awake)).unwrap().len(), 6);
    let never = Expr::parse("SLEEP & !SLEEP").unwrap();
    assert!(latch::leakage_states(&pins, Some(&never)).is_err());
    // A legal over a pin the state does not hold fails
    let stranger = Expr::parse("S0 | !SLEEP").unwrap();
    assert!(latch::leakage_states(&pins, Some(&stranger)).is_err());
}

/// SLEEP and SLEEP_B as PWL, read at `t`.
fn level_at(pwl: &[(f64, f64)], t: f64) -> f64 {
    let times: Vec<f64> = pwl.iter().map(|p| p.0).collect();
    let values: Vec<f64> = pwl.iter().map(|p| p.1).collect();
    wave::value_at(&times, &values, t)
}

fn wave_of<'a>(waves: &'a [(String, Vec<(f64, f64)>)], pin: &str) -> &'a [(f64, f64)] {
    &waves.iter().find(|(p, _)| p == pin).unwrap_or_else(|| panic!("no wave for {pin}")).1
}

fn held_awake(what: &str, waves: &[(String, Vec<(f64, f64)>)], vdd: f64) {
    for (pin, level) in [("SLEEP", 0.0), ("SLEEP_B", vdd)] {
        let wave = wave_of(waves, pin);
        assert!(wave.iter().all(|(_, v)| *v == level), "{what}: {pin} moves: {wave:?}");
    }
}

#[test]
fn sleepy_latch_waves_hold_the_sleep_pins_awake() {
    let (spec, p, config) = sleepy_latch();
    let vdd = 1.2;
    for check in [latch::Check::Setup, latch::Check::Hold] {
        for edge in [Edge::Rise, Edge::Fall] {
            for offset in [-400.0 * PS, 0.0, 250.0 * PS] {
                let t = latch::trial(&spec, &p, check, edge, 0.3, 2.5074, offset, vdd).unwrap();
                let names: Vec<&str> = t.transient.waves.iter().map(|(n, _)| n.as_str()).collect();
                assert_eq!(names, spec.inputs(), "{check:?} {edge:?}");
                held_awake(&format!("{check:?} {edge:?} at {offset}"), &t.transient.waves, vdd);
                // The offset moves no sleep pin
                let moving: Vec<&str> = latch::shifts(&t, &p)
                    .into_iter()
                    .filter(|(_, s)| s.iter().any(|v| *v != 0.0))
                    .map(|(pin, _)| if pin == "D" { "D" } else if pin == "EN" { "EN" } else { "other" })
                    .collect();
                assert_eq!(moving.len(), 1, "{check:?} {edge:?}: {moving:?}");
                assert_ne!(moving[0], "other");
            }
        }
    }
    let states = latch::leakage_states(&p, config.legal(spec.name)).unwrap();
    for s in states.iter().filter(|s| !s.asleep) {
        let t = latch::write_state(&spec, &p, s, vdd).unwrap();
        held_awake(&s.when(&p), &t.waves, vdd);
    }
    for plan in arcs::plan(&spec, &config).unwrap() {
        for state in &plan.states {
            let stim = arcs::stimulus(&spec, &plan, state, 0.3, 0.04, 2e-9, vdd).unwrap();
            held_awake(&plan.label(), &stim.transient.waves, vdd);
        }
    }
}

#[test]
fn sleepy_latch_arcs_are_awake_alone() {
    let (spec, _, config) = sleepy_latch();
    let plan = arcs::plan(&spec, &config).unwrap();
    let labels: Vec<String> = plan.iter().map(|a| a.label()).collect();
    assert_eq!(labels, ["D-Q.awake", "EN-Q.awake"]);
    for a in &plan {
        assert_eq!(a.when.as_deref(), Some("!SLEEP & SLEEP_B"), "{}", a.label());
        assert_eq!(a.mode, arcs::Mode::Awake);
        assert_eq!(a.grid, arcs::awake_grid());
        assert_eq!(a.states.len(), 1);
        assert_eq!((a.states[0]["SLEEP"], a.states[0]["SLEEP_B"]), (false, true));
    }
    assert!(plan.iter().all(|a| a.mode != arcs::Mode::Asleep && !a.three_state()));
    // cfglat_base keeps its arcs without a when
    let base = arcs::plan(&cells::spec("cfglat_base").unwrap(), &config).unwrap();
    assert!(base.iter().all(|a| a.when.is_none() && a.mode == arcs::Mode::Always));
    // A legal that forbids an awake state that the arcs pass through is refused, in either term
    for forbids in ["(SLEEP ^ SLEEP_B) & (!SLEEP | !EN) & !(EN & D)", "(SLEEP ^ SLEEP_B) & D"] {
        let mut c = config.clone();
        c.legal.retain(|(n, _)| n != "cfglat_sleepystack");
        c.legal.push(("cfglat_sleepystack".into(), Expr::parse(forbids).unwrap()));
        let err = arcs::plan(&spec, &c).unwrap_err();
        assert!(err.contains("cfglat_sleepystack") && err.contains("forbids"), "{forbids}: {err}");
    }
}

#[test]
fn sleepy_latch_notes_give_the_enable_rule_and_the_unknown_output() {
    let (spec, _, _) = sleepy_latch();
    let notes = usher::characterise::sleep_notes(&spec, "Q").join("\n");
    for words in [
        "EN must fall before SLEEP rises and stay low until SLEEP falls",
        "gives Q unknown",
        "keeps the stored value unknown until an awake write",
        "whenever EN is high while SLEEP is high or SLEEP_B is low",
        "no asleep arc",
    ] {
        assert!(notes.contains(words), "'{words}' missing from: {notes}");
    }
    assert!(!notes.contains("*/"));
    assert!(usher::characterise::sleep_notes(&cells::spec("cfglat_base").unwrap(), "Q").is_empty());
}

#[test]
fn an_asleep_write_sleeps_only_after_en_has_fallen() {
    let (spec, p, config) = sleepy_latch();
    let vdd = 1.2;
    let asleep: Vec<LeakageState> = latch::leakage_states(&p, config.legal(spec.name))
        .unwrap()
        .into_iter()
        .filter(|s| s.asleep)
        .collect();
    assert_eq!(asleep.len(), 4);
    for s in &asleep {
        let t = latch::write_state(&spec, &p, s, vdd).unwrap();
        let (sleep, sleep_b, en) = (wave_of(&t.waves, "SLEEP"), wave_of(&t.waves, "SLEEP_B"), wave_of(&t.waves, "EN"));
        let rises = sleep.iter().find(|(_, v)| *v > 0.0).map(|(t, _)| *t).expect("SLEEP never rises");
        let low = en.iter().find(|(_, v)| *v == 0.0).map(|(t, _)| *t).expect("EN never falls");
        assert!(low < rises, "{}: EN low at {low}, SLEEP rising at {rises}", s.when(&p));
        for (time, v) in sleep {
            assert!(close(level_at(sleep_b, *time), vdd - v, 1e-12), "{}", s.when(&p));
        }
        assert!(en.iter().filter(|(time, _)| *time >= rises).all(|(_, v)| *v == 0.0));
        assert_eq!(level_at(sleep, t.stop), vdd, "{}", s.when(&p));
    }
    // The latch without sleep pins has no asleep state to write
    let base = cells::spec("cfglat_base").unwrap();
    let bp = latch::pins(&base).unwrap();
    let mut s = asleep[0].clone();
    assert!(latch::write_state(&base, &bp, &s, vdd).is_err());
    s.asleep = false;
    assert!(latch::write_state(&base, &bp, &s, vdd).is_ok());
}

#[test]
fn sleep_pin_runs_of_the_latch_keep_en_low_while_it_sleeps() {
    let (spec, _, config) = sleepy_latch();
    let vdd = 1.2;
    let r = usher::characterise::sleep_pin_runs(&spec, config.legal(spec.name), vdd).unwrap();
    // One run for each stored value, with D at it
    assert_eq!(r.runs.len(), 2);
    let mut stored = Vec::new();
    for run in &r.runs {
        let (en, d, sleep) = (wave_of(&run.waves, "EN"), wave_of(&run.waves, "D"), wave_of(&run.waves, "SLEEP"));
        assert_eq!(level_at(en, 0.0), vdd, "the latch is written first");
        let rises = sleep.iter().find(|(_, v)| *v > 0.0).map(|(t, _)| *t).unwrap();
        let low = en.iter().find(|(_, v)| *v == 0.0).map(|(t, _)| *t).unwrap();
        assert!(low < r.first && r.first < rises, "EN low at {low}, SLEEP from {} to {rises}", r.first);
        assert_eq!((level_at(sleep, r.first), level_at(sleep, r.second)), (0.0, vdd));
        assert!(en.iter().filter(|(t, _)| *t >= low).all(|(_, v)| *v == 0.0));
        assert!(d.iter().all(|(_, v)| *v == d[0].1), "D stands");
        stored.push(d[0].1 > 0.0);
    }
    stored.sort();
    assert_eq!(stored, [false, true]);
    // The runs follow legal: one that sleeps the latch only while EN is high keeps EN high, and
    // one that never lets it sleep leaves no run
    let open = Expr::parse("(SLEEP ^ SLEEP_B) & (!SLEEP | EN)").unwrap();
    let runs = usher::characterise::sleep_pin_runs(&spec, Some(&open), vdd).unwrap().runs;
    assert!(!runs.is_empty());
    for run in &runs {
        assert!(wave_of(&run.waves, "EN").iter().all(|(_, v)| *v == vdd));
    }
    let awake_only = Expr::parse("(SLEEP ^ SLEEP_B) & !SLEEP").unwrap();
    assert!(usher::characterise::sleep_pin_runs(&spec, Some(&awake_only), vdd).is_err());
    // A multiplexer's runs start at once, as before
    let mux = cells::spec("mux4_sleepystack_x2").unwrap();
    let m = usher::characterise::sleep_pin_runs(&mux, config.legal(mux.name), vdd).unwrap();
    assert_eq!(m.first, arcs::LEAD);
    assert!(r.first > m.first);
    assert!(usher::characterise::sleep_pin_runs(&cells::spec("cfglat_base").unwrap(), None, vdd).is_err());
}

// CONSTRAINT SEARCH

#[test]
fn a_bisection_of_a_2p5_ns_bracket_to_1_ps_takes_12_trials() {
    assert_eq!(latch::bisection_trials(2.5e-9, latch::RESOLUTION), 12);
    assert_eq!(latch::bisection_trials(1.0 * PS, PS), 0);
    assert_eq!(latch::bisection_trials(1.001 * PS, PS), 1);
    assert_eq!(latch::bisection_trials(2.0 * PS, PS), 1);
    assert_eq!(latch::bisection_trials(2.002 * PS, PS), 2);

    // the ends come first; the fastest point's bracket is 724 ps and the slowest 17.3 ns wide
    let planned: Vec<usize> = latch::search_points(&arcs::constraint_slews(), latch::INPUT_MARGIN)
        .iter()
        .map(|s| s.planned_trials())
        .collect();
    assert_eq!(planned, [12, 13, 16, 13, 14, 16, 16, 16, 17]);
}

#[test]
fn a_trial_moves_only_the_edge_of_its_offset() {
    let spec = cells::spec("cfglat_base").unwrap();
    let p = latch::pins(&spec).unwrap();
    for check in [latch::Check::Setup, latch::Check::Hold] {
        for edge in [Edge::Rise, Edge::Fall] {
            let trial = |offset: f64| latch::trial(&spec, &p, check, edge, 0.3, 2.5074, offset, 1.2).unwrap();
            let zero = trial(0.0);
            let shifts = latch::shifts(&zero, &p);
            for offset in [-400.0 * PS, 250.0 * PS] {
                let moved = trial(offset);
                assert!(close(moved.transient.stop, latch::stop_at(&zero, offset), 1e-21));
                for (((pin, wave), (_, base)), (_, shift)) in
                    moved.transient.waves.iter().zip(&zero.transient.waves).zip(&shifts)
                {
                    let numbers: Vec<f64> = wave.iter().flat_map(|(t, v)| [*t, *v]).collect();
                    let written: Vec<f64> = base.iter().flat_map(|(t, v)| [*t, *v]).collect();
                    for ((n, w), s) in numbers.iter().zip(&written).zip(shift) {
                        assert!(
                            close(*n, w + s * offset, 1e-21),
                            "{check:?} {edge:?} {pin} at {offset}: {wave:?}"
                        );
                    }
                }
            }
            let moving: Vec<&str> = shifts
                .iter()
                .filter(|(_, s)| s.iter().any(|v| *v != 0.0))
                .map(|(p, _)| p.as_str())
                .collect();
            let expected = if check == latch::Check::Setup {
                vec!["EN"]
            } else {
                vec!["D"]
            };
            assert_eq!(moving, expected);
        }
    }
}

fn search_bench() -> Bench {
    Bench {
        spec: cells::spec("cfglat_base").unwrap(),
        corner: Corner {
            name: "typ_1p20V_25C".into(),
            process: "tt".into(),
            vdd: 1.2,
            temp: 25.0,
        },
        netlist: PathBuf::from("/nowhere/cfglat_base.spice"),
        kit: PathBuf::from("/nowhere/ihp-sg13g2"),
    }
}

#[test]
fn every_point_of_a_search_deck_checks_both_ends_and_then_bisects() {
    let bench = search_bench();
    let p = latch::pins(&bench.spec).unwrap();
    let points = latch::search_points(&arcs::constraint_slews(), latch::INPUT_MARGIN);
    for check in [latch::Check::Setup, latch::Check::Hold] {
        let deck = latch::search_deck(&bench, &p, check, Edge::Fall, &points).unwrap();
        let count = |text: &str| deck.matches(text).count();
        // setup adds the reference's doubling and its loop
        let trials = if check == latch::Check::Setup { 5 } else { 3 };
        assert_eq!(count("\ntran "), trials * points.len());
        assert_eq!(count("\nwhile (hi - lo) gt 1e-12\n"), points.len());
        for (k, s) in points.iter().enumerate() {
            let at = deck
                .find(&format!("* POINT {k}:"))
                .unwrap_or_else(|| panic!("no point {k}"));
            let end = deck[at + 1..].find("* POINT ").map_or(deck.len(), |e| at + 1 + e);
            let point = &deck[at..end];
            let mut order = vec![
                format!("let lo = {:e}\n", s.first.fails),
                format!("let hi = {:e}\n", s.first.works),
                "let offset = hi\n".to_string(),
            ];
            if check == latch::Check::Setup {
                order.extend(
                    [
                        "let near = delay\n",
                        "let offset = 2 * hi\n",
                        "let far = delay\n",
                        "while unsettled * (settle lt 4)\n",
                        "let hi = offset\n",
                        "let offset = 2 * offset\n",
                        "let reference = far\n",
                        "let passing = nearfollows * (1 - unsettled) * (near le (reference * 1.010000000e0))\n",
                    ]
                    .map(String::from),
                );
            } else {
                order.push("let passing = ok\n".to_string());
            }
            order.extend([
                "let offset = lo\n".to_string(),
                "let failing = ok\n".to_string(),
                "if passing * (1 - failing)\n".to_string(),
                "let offset = (lo + hi) / 2\n".to_string(),
            ]);
            if check == latch::Check::Setup {
                order.push(format!("print works_{k} fails_{k} trials_{k} settle_{k}\n"));
                order.push(format!("echo refused {k} passing $&passing failing $&failing settled $&settled\n"));
            } else {
                order.push(format!("print works_{k} fails_{k} trials_{k}\n"));
                order.push(format!("echo refused {k} passing $&passing failing $&failing\n"));
            }
            let mut from = 0;
            for line in &order {
                let found = point[from..]
                    .find(line.as_str())
                    .unwrap_or_else(|| panic!("{check:?} point {k}: no {line} after {from}"));
                from += found + line.len();
            }
            assert_eq!(point.matches("let reference = far").count(), usize::from(check == latch::Check::Setup));
            // every setup trial reads Q's delay and whether Q follows D; a hold trial reads only its dip
            assert_eq!(
                point.matches("let delay = qat - ").count(),
                if check == latch::Check::Setup { 5 } else { 0 }
            );
        }
    }
}

/// Two points whose first brackets are 250 ps wide, so each takes 2 + 8 trials.
fn two_points() -> Vec<latch::SearchPoint> {
    [(0.0186, 0.3), (2.5074, 0.0186)]
        .iter()
        .map(|&(data, enable)| latch::SearchPoint {
            data_slew_ns: data,
            enable_slew_ns: enable,
            first: Bracket {
                fails: -100.0 * PS,
                works: 150.0 * PS,
            },
        })
        .collect()
}

const SEARCH_LOG: &str = "\
Circuit: * setup.rise at tt, 1.2 v, 25 c
No. of Data Rows : 172
works_0 = 2.05000000000000000e-11
fails_0 = 2.00000000000000000e-11
trials_0 = 1.00000000000000000e+01
works_1 = -3.10000000000000000e-11
fails_1 = -3.19990000000000000e-11
trials_1 = 1.00000000000000000e+01
ngspice-45 done
";

fn log_with(log: &str, from: &str, to: &str) -> String {
    assert!(log.contains(from), "{from}");
    log.replace(from, to)
}

fn search_log(from: &str, to: &str) -> String {
    log_with(SEARCH_LOG, from, to)
}

fn refused_as(check: latch::Check, log: &str, words: &[&str]) {
    let error = latch::search_results(log, &two_points(), check).expect_err(log);
    for word in words {
        assert!(error.contains(word), "'{word}' missing from: {error}");
    }
}

fn search_refused(log: &str, words: &[&str]) {
    refused_as(latch::Check::Hold, log, words);
}

#[test]
fn search_results_read_every_point_in_any_order() {
    let expected = vec![
        Bracket {
            fails: 2.0e-11,
            works: 2.05e-11,
        },
        Bracket {
            fails: -3.1999e-11,
            works: -3.1e-11,
        },
    ];
    assert_eq!(latch::search_results(SEARCH_LOG, &two_points(), latch::Check::Hold).unwrap(), expected);
    let reversed: String = SEARCH_LOG.lines().rev().map(|l| format!("{l}\n")).collect();
    assert_eq!(latch::search_results(&reversed, &two_points(), latch::Check::Hold).unwrap(), expected);
}

#[test]
fn search_results_refuse_a_missing_garbled_or_repeated_line() {
    let first_point: String = SEARCH_LOG
        .lines()
        .filter(|l| !l.contains("_1 ="))
        .map(|l| format!("{l}\n"))
        .collect();
    search_refused(
        &first_point,
        &["D slew 2.5074 ns, EN slew 0.0186 ns", "printed no works, fails, trials"],
    );
    search_refused(
        &search_log("trials_1 = 1.00000000000000000e+01\n", ""),
        &["D slew 2.5074 ns", "printed no trials"],
    );
    search_refused(
        &search_log("2.05000000000000000e-11", "2.0500000x0000000e-11"),
        &["garbled", "works_0"],
    );
    search_refused(&search_log("2.05000000000000000e-11", "nan"), &["garbled", "works_0"]);
    search_refused(
        &search_log("works_0 = 2.05000000000000000e-11", "works_0 2.05000000000000000e-11"),
        &["garbled"],
    );
    search_refused(
        &search_log("ngspice-45 done", "fails_1 = -3.19990000000000000e-11"),
        &["fails_1 twice"],
    );
    search_refused(
        &search_log("ngspice-45 done", "works_2 = 1.0e-11"),
        &["no point", "works_2"],
    );
    search_refused(
        "",
        &["D slew 0.0186 ns, EN slew 0.3 ns", "printed no works, fails, trials"],
    );
}

#[test]
fn search_results_refuse_a_point_whose_ends_do_not_hold() {
    let refused = |passing: u8, failing: u8| {
        search_log(
            "works_1 = -3.10000000000000000e-11\nfails_1 = -3.19990000000000000e-11\ntrials_1 = 1.00000000000000000e+01\n",
            &format!("refused 1 passing {passing} failing {failing}\n"),
        )
    };
    search_refused(
        &refused(0, 0),
        &[
            "bracket from -100.0 ps to 150.0 ps does not hold the constraint at D slew 2.5074 ns, EN slew 0.0186 ns",
            "its passing end fails",
        ],
    );
    search_refused(&refused(1, 1), &["D slew 2.5074 ns", "its failing end works"]);
    search_refused(&refused(0, 1), &["its passing end fails and its failing end works"]);
    search_refused(&refused(1, 0), &["refused a point whose ends hold"]);
    search_refused(
        &search_log("trials_1 = 1.00000000000000000e+01", "refused 1 passing 0"),
        &["garbled"],
    );
    search_refused(
        &search_log("trials_1 = 1.00000000000000000e+01", "refused 1 passing yes failing 0"),
        &["garbled"],
    );
}

#[test]
fn search_results_hold_the_final_bracket_to_1_ps_inside_the_first() {
    // the log's second bracket is 0.999 ps wide; here it is 1.001 ps, and then the ends swap
    search_refused(
        &search_log("-3.19990000000000000e-11", "-3.20010000000000000e-11"),
        &["D slew 2.5074 ns", "at most 1 ps wide"],
    );
    search_refused(
        &search_log("fails_0 = 2.00000000000000000e-11", "fails_0 = 2.06000000000000000e-11"),
        &["D slew 0.0186 ns", "at most 1 ps wide"],
    );

    // a passing end just past the first bracket's, and a failing end just under its own
    let past = "works_0 = 1.50010000000000000e-10\nfails_0 = 1.50000000000000000e-10";
    search_refused(
        &search_log(
            "works_0 = 2.05000000000000000e-11\nfails_0 = 2.00000000000000000e-11",
            past,
        ),
        &["leaves the one bisected"],
    );
    let under = "works_1 = -9.99990000000000000e-11\nfails_1 = -1.00001000000000000e-10";
    search_refused(
        &search_log(
            "works_1 = -3.10000000000000000e-11\nfails_1 = -3.19990000000000000e-11",
            under,
        ),
        &["leaves the one bisected"],
    );

    search_refused(
        &search_log(
            "trials_0 = 1.00000000000000000e+01",
            "trials_0 = 1.10000000000000000e+01",
        ),
        &["11 trials where 10 were planned"],
    );
    search_refused(
        &search_log(
            "trials_1 = 1.00000000000000000e+01",
            "trials_1 = 9.00000000000000000e+00",
        ),
        &["9 trials where 10 were planned"],
    );
}

/// A setup search of `two_points`: the first point settled at once (2 + 1 + 8 trials), the second
/// after one doubling of its passing end to 300 ps (2 + 1 + 1 + 9 trials), and bisected to 200 ps.
const SETUP_LOG: &str = "\
Circuit: * setup.fall at ss, 1.08 v, 125 c
works_0 = 2.05000000000000000e-11
fails_0 = 2.00000000000000000e-11
trials_0 = 1.10000000000000000e+01
settle_0 = 0.00000000000000000e+00
works_1 = 2.00500000000000000e-10
fails_1 = 1.99600000000000000e-10
trials_1 = 1.30000000000000000e+01
settle_1 = 1.00000000000000000e+00
ngspice-45 done
";

fn setup_log(from: &str, to: &str) -> String {
    log_with(SETUP_LOG, from, to)
}

fn setup_refused(log: &str, words: &[&str]) {
    refused_as(latch::Check::Setup, log, words);
}

#[test]
fn a_setup_search_bisects_from_its_settled_passing_end() {
    let brackets = latch::search_results(SETUP_LOG, &two_points(), latch::Check::Setup).unwrap();
    assert_eq!(brackets[1], Bracket { fails: 199.6 * PS, works: 200.5 * PS });
    // the same log read as a hold search lacks nothing it needs, but its trial counts are a setup's
    let error = latch::search_results(SETUP_LOG, &two_points(), latch::Check::Hold).unwrap_err();
    assert!(error.contains("11 trials where 10 were planned"), "{error}");
}

#[test]
fn a_setup_search_is_held_to_its_doublings() {
    // past the doubled passing end, and past the first one without a doubling
    setup_refused(
        &setup_log("works_1 = 2.00500000000000000e-10\nfails_1 = 1.99600000000000000e-10", "works_1 = 3.00010000000000000e-10\nfails_1 = 2.99500000000000000e-10"),
        &["leaves the one bisected", "after 1 doublings"],
    );
    setup_refused(
        &setup_log("works_0 = 2.05000000000000000e-11\nfails_0 = 2.00000000000000000e-11", "works_0 = 1.50010000000000000e-10\nfails_0 = 1.49500000000000000e-10"),
        &["leaves the one bisected", "1.5e-10"],
    );
    // one doubling more: 2 + 1 + 2 + 10 trials
    setup_refused(&setup_log("settle_1 = 1.00000000000000000e+00", "settle_1 = 2.00000000000000000e+00"), &["13 trials where 15 were planned"]);
    setup_refused(&setup_log("trials_0 = 1.10000000000000000e+01", "trials_0 = 1.00000000000000000e+01"), &["10 trials where 11 were planned"]);
    setup_refused(&setup_log("settle_1 = 1.00000000000000000e+00", "settle_1 = 5.00000000000000000e+00"), &["5 times", "at most 4"]);
    setup_refused(&setup_log("settle_1 = 1.00000000000000000e+00", "settle_1 = 1.50000000000000000e+00"), &["1.5 times"]);
    setup_refused(&setup_log("settle_1 = 1.00000000000000000e+00", "settle_1 = -1.00000000000000000e+00"), &["-1 times"]);
    setup_refused(&setup_log("settle_0 = 0.00000000000000000e+00\n", ""), &["D slew 0.0186 ns", "printed no settle"]);
    setup_refused(&setup_log("settle_0 = 0.00000000000000000e+00", "settle_0 = 0x"), &["garbled"]);
}

#[test]
fn a_setup_point_whose_reference_never_settles_is_refused() {
    let second = "works_1 = 2.00500000000000000e-10\nfails_1 = 1.99600000000000000e-10\ntrials_1 = 1.30000000000000000e+01\nsettle_1 = 1.00000000000000000e+00\n";
    let refused = |line: &str| setup_log(second, &format!("{line}\n"));
    setup_refused(
        &refused("refused 1 passing 0 failing 0 settled 0"),
        &["D slew 2.5074 ns", "Q's delay has not settled with D 4 doublings past twice its passing end"],
    );
    setup_refused(&refused("refused 1 passing 0 failing 0 settled 1"), &["its passing end fails"]);
    setup_refused(&refused("refused 1 passing 1 failing 1 settled 1"), &["its failing end works"]);
    setup_refused(&refused("refused 1 passing 1 failing 0 settled 1"), &["refused a point whose ends hold"]);
    // a setup refusal must say whether the reference settled, and a hold refusal must not
    setup_refused(&refused("refused 1 passing 0 failing 0"), &["garbled"]);
    setup_refused(&refused("refused 1 passing 0 failing 0 settled 2"), &["garbled"]);
    search_refused(
        &search_log(
            "works_1 = -3.10000000000000000e-11\nfails_1 = -3.19990000000000000e-11\ntrials_1 = 1.00000000000000000e+01\n",
            "refused 1 passing 0 failing 0 settled 0\n",
        ),
        &["garbled"],
    );
}

#[test]
fn a_hold_trial_steps_by_a_third_of_d_s_ramp_and_ends_soon_after_both() {
    let spec = cells::spec("cfglat_sleepystack").unwrap();
    let p = latch::pins(&spec).unwrap();
    let ramp = |slew: f64| wave::ramp_time(slew * 1e-9, KIT_THRESHOLDS);
    for (data, enable) in [(0.0186, 2.5074), (0.0186, 0.0186), (0.3, 2.5074), (2.5074, 0.0186)] {
        let hold = latch::trial(&spec, &p, latch::Check::Hold, Edge::Fall, data, enable, 0.0, 1.08).unwrap();
        let setup = latch::trial(&spec, &p, latch::Check::Setup, Edge::Fall, data, enable, 0.0, 1.08).unwrap();
        let (rd, re) = (ramp(data), ramp(enable));
        let at = format!("D {data} ns, EN {enable} ns");
        assert!(hold.transient.max_step <= rd / 3.0 + 1e-21 || hold.transient.max_step == hold.transient.step, "{at}");
        assert!(hold.transient.max_step <= setup.transient.max_step, "{at}");
        assert!(hold.transient.max_step >= hold.transient.step, "{at}");
        // both edges, then the window of a 1 fF load with no ramp
        let window = arcs::first_window(0.0, latch::CONSTRAINT_LOAD * 1e12);
        assert!(close(hold.transient.stop, hold.data_at.max(hold.enable_at) + rd.max(re) + window, 1e-21), "{at}");
        // at the failing end of the first bracket D's edge starts where the write has settled
        let first = latch::first_bracket(data, enable, p.margin);
        let failing = latch::trial(&spec, &p, latch::Check::Hold, Edge::Fall, data, enable, first.fails, 1.08).unwrap();
        assert!(close(failing.data_at - rd / 2.0, latch::written(), 1e-21), "{at}");
    }
    let fast = latch::trial(&spec, &p, latch::Check::Hold, Edge::Fall, 0.0186, 2.5074, 0.0, 1.08).unwrap();
    assert!(close(fast.transient.max_step, ramp(0.0186) / 3.0, 1e-21), "{}", fast.transient.max_step);
}

#[test]
fn a_hold_trial_writes_d_s_old_value_over_the_new_one_first() {
    let spec = cells::spec("cfglat_sleepystack").unwrap();
    let p = latch::pins(&spec).unwrap();
    let vdd = 1.08;
    let write = wave::ramp_time(latch::WRITE_SLEW, KIT_THRESHOLDS);
    assert!(close(latch::written(), arcs::LEAD + write + latch::WRITE_SETTLE, 1e-21));
    for edge in [Edge::Rise, Edge::Fall] {
        let new = if edge == Edge::Rise { vdd } else { 0.0 };
        let first = latch::first_bracket(0.0186, 0.0186, p.margin);
        for offset in [first.fails, 0.0, first.works] {
            let t = latch::trial(&spec, &p, latch::Check::Hold, edge, 0.0186, 0.0186, offset, vdd).unwrap();
            let d = wave_of(&t.transient.waves, "D");
            let en = wave_of(&t.transient.waves, "EN");
            assert_eq!(&d[..3], &[(0.0, new), (arcs::LEAD, new), (arcs::LEAD + write, vdd - new)], "{edge:?}");
            // EN is high through the write and after it, and the trial's own edges come later
            assert_eq!(en[0], (0.0, vdd));
            assert!(en[1].0 >= latch::written() && d[3].0 >= latch::written() - 1e-21, "{edge:?}: {d:?} {en:?}");
            assert_eq!(d[3].1, vdd - new);
            assert_eq!(d[4].1, new);
        }
        // a setup trial's D edge is its own write
        let setup = latch::trial(&spec, &p, latch::Check::Setup, edge, 0.0186, 0.0186, 0.0, vdd).unwrap();
        assert_eq!(wave_of(&setup.transient.waves, "D")[0], (0.0, vdd - new));
    }
    // only the hold deck judges Q from where the write has settled
    let bench = search_bench();
    let bp = latch::pins(&bench.spec).unwrap();
    let points = latch::search_points(&arcs::constraint_slews(), latch::INPUT_MARGIN);
    let judged = format!("* (time ge {:.9e})) le ", latch::written());
    let hold = latch::search_deck(&bench, &bp, latch::Check::Hold, Edge::Rise, &points).unwrap();
    assert_eq!(hold.matches(&judged).count(), 3 * points.len(), "{judged}");
    let setup = latch::search_deck(&bench, &bp, latch::Check::Setup, Edge::Rise, &points).unwrap();
    assert!(!setup.contains(&judged));
}

#[test]
fn the_first_bracket_straddles_zero() {
    for data in arcs::constraint_slews() {
        for enable in arcs::constraint_slews() {
            let b = latch::first_bracket(data, enable, latch::INPUT_MARGIN);
            assert!(b.fails < 0.0 && b.works > 0.0, "{data} ns and {enable} ns: {b:?}");
        }
    }
}

/// The stacked latch's failing end lies five times as far past the ramps as cfglat_base's, and
/// at either end of every point each PWL of either latch still rises in time from zero, with
/// every edge after LEAD.
#[test]
fn a_stacked_latch_searches_from_a_wider_failing_end() {
    let base = latch::pins(&cells::spec("cfglat_base").unwrap()).unwrap();
    let (spec, sleepy, _) = sleepy_latch();
    assert_eq!(base.margin, latch::INPUT_MARGIN);
    assert_eq!(sleepy.margin, 5.0 * latch::INPUT_MARGIN);
    // At the fastest slews cfglat_base's failing end is 162 ps, where the sleepy latch's hold
    // still works; its own is 400 ps further out
    let fast = arcs::constraint_slews()[0];
    let b = latch::first_bracket(fast, fast, base.margin);
    let s = latch::first_bracket(fast, fast, sleepy.margin);
    assert!(close(b.fails, -162.0 * PS, 0.1 * PS), "{b:?}");
    assert!(close(s.fails - b.fails, -400.0 * PS, 1e-3 * PS), "{s:?}");
    // No bracket of either lies on a power of two of the resolution, where the count may slip
    for margin in [base.margin, sleepy.margin] {
        for point in latch::search_points(&arcs::constraint_slews(), margin) {
            let steps = (point.first.works - point.first.fails) / latch::RESOLUTION;
            let nearest = 2f64.powi(steps.log2().round() as i32);
            assert!((steps / nearest - 1.0).abs() > 1e-3, "{point:?}");
        }
    }
    assert_eq!(s.works, b.works);
    for (cell, p) in [(cells::spec("cfglat_base").unwrap(), base), (spec, sleepy)] {
        for point in latch::search_points(&arcs::constraint_slews(), p.margin) {
            for check in [latch::Check::Setup, latch::Check::Hold] {
                for offset in [point.first.fails, point.first.works] {
                    let t = latch::trial(&cell, &p, check, Edge::Rise, point.data_slew_ns, point.enable_slew_ns, offset, 1.2)
                        .unwrap();
                    for (pin, wave) in &t.transient.waves {
                        assert_eq!(wave[0].0, 0.0, "{pin}");
                        assert!(wave.windows(2).all(|w| w[1].0 > w[0].0), "{} {check:?} {pin}: {wave:?}", cell.name);
                        // at the failing end of a hold search D's edge starts at LEAD itself, to within rounding
                        if wave.len() > 2 {
                            assert!(wave[1].0 >= arcs::LEAD - 1e-21, "{} {check:?} {pin} at {offset}: {wave:?}", cell.name);
                        }
                    }
                }
            }
        }
    }
}

// STATIC POWER

const OPERATING_POINTS: &str = "\
Circuit: * leakage at tt, 1.2 V, 25 C
op 0 i(vvdd) = -2.0e-09
op 0 i(va) = -3.0e-10
op 0 i(vb) = 5.0e-12
op 0 v(xdut.db) = 1.19
op 1 i(vvdd) = -4.0e-09
op 1 i(va) = 7.0e-12
op 1 i(vb) = -1.0e-10
";

fn levels() -> Vec<Vec<(String, f64)>> {
    vec![
        vec![("A".into(), 1.2), ("B".into(), 0.0)],
        vec![("A".into(), 0.0), ("B".into(), 1.2)],
    ]
}

#[test]
fn static_power_sums_every_source() {
    let powers = static_powers(OPERATING_POINTS, &levels(), 1.2, &["A", "B"]).unwrap();
    assert_eq!(powers.len(), 2);

    // 1.2 V x 2 nA + 1.2 V x 0.3 nA + 0 V x -5 pA
    assert!(close(powers[0].0, 2.76e-9, 1e-21), "{}", powers[0].0);
    // 1.2 V x 4 nA + 0 V x -7 pA + 1.2 V x 0.1 nA
    assert!(close(powers[1].0, 4.92e-9, 1e-21), "{}", powers[1].0);
    assert_eq!(powers[0].1.get("v(xdut.db)"), Some(&1.19));
    assert!(powers[1].1.is_empty());
}

#[test]
fn static_power_refuses_a_bad_log() {
    let refused = |log: &str, words: &[&str]| {
        let error = static_powers(log, &levels(), 1.2, &["A", "B"]).unwrap_err();
        for w in words {
            assert!(error.contains(w), "'{w}' missing from: {error}");
        }
    };
    refused(
        &OPERATING_POINTS.replace("op 1 i(va) = ", "op 1 i(va) "),
        &["op 1 i(va)"],
    );
    refused(
        &OPERATING_POINTS.replace("op 1 i(va) = 7.0e-12", "op 1 i(va) = 7.0e-12A"),
        &["op 1 i(va)"],
    );
    refused(&OPERATING_POINTS.replace("op 1 i(va)", "op one i(va)"), &["op one"]);
    refused(
        &OPERATING_POINTS.replace("op 1 i(vb) = -1.0e-10\n", ""),
        &["operating point 1", "i(vb)"],
    );
    refused(&OPERATING_POINTS.replace("-2.0e-09", "nan"), &["op 0 i(vvdd)"]);
    refused(&OPERATING_POINTS.replace("-2.0e-09", "inf"), &["op 0 i(vvdd)"]);
}

// CONSTANT OUTPUTS

const TIE_POINT: &str = "\
Circuit: * leakage at tt, 1.2 V, 25 C
op 0 i(vvdd) = -3.5e-11
op 0 v(hi) = 1.2
op 0 v(lo) = 2.5e-08
";

const TIE: [(&str, bool); 2] = [("HI", true), ("LO", false)];

#[test]
fn a_tie_leaks_from_its_one_operating_point() {
    let power = constant_power(TIE_POINT, &TIE, 1.2).unwrap();
    assert!(close(power, 4.2e-11, 1e-24), "{power}");
}

#[test]
fn a_tie_off_its_rails_or_with_a_bad_log_is_refused() {
    let refused = |log: &str, words: &[&str]| {
        let error = constant_power(log, &TIE, 1.2).unwrap_err();
        for w in words {
            assert!(error.contains(w), "'{w}' missing from: {error}");
        }
    };
    // a tenth of the supply off its rail is the limit
    assert!(constant_power(&TIE_POINT.replace("v(hi) = 1.2", "v(hi) = 1.08"), &TIE, 1.2).is_ok());
    refused(&TIE_POINT.replace("v(hi) = 1.2", "v(hi) = 1.0799"), &["HI", "1.080"]);
    assert!(constant_power(&TIE_POINT.replace("v(lo) = 2.5e-08", "v(lo) = 0.12"), &TIE, 1.2).is_ok());
    refused(&TIE_POINT.replace("v(lo) = 2.5e-08", "v(lo) = 0.1201"), &["LO", "0.120"]);
    refused(&TIE_POINT.replace("op 0 v(lo) = 2.5e-08\n", ""), &["v(lo)"]);
    refused(&TIE_POINT.replace("op 0 i(vvdd) = -3.5e-11\n", ""), &["i(vvdd)"]);
    refused(&TIE_POINT.replace("= 1.2", "= high"), &["op 0 v(hi)"]);
    refused(&TIE_POINT.replace("-3.5e-11", "nan"), &["op 0 i(vvdd)"]);
    refused("", &["i(vvdd)"]);
}

#[test]
fn the_tie_holds_two_constants_and_no_input() {
    let tie = cells::spec("tie").unwrap();
    assert!(tie.inputs().is_empty());
    assert_eq!(tie.output(), None);
    assert!(tie.simulated());
    assert_eq!(tie.constant_outputs().unwrap(), TIE);
    for passive in ["tap", "fill"] {
        let spec = cells::spec(passive).unwrap();
        assert!(!spec.simulated() && spec.constant_outputs().unwrap().is_empty(), "{passive}");
    }
    for driver in ["buf_x4", "buf_x8"] {
        let spec = cells::spec(driver).unwrap();
        assert_eq!(
            spec.behaviour,
            Behaviour::Combinational {
                output: "X",
                function: "A"
            }
        );
        assert_eq!(spec.inputs(), ["A"]);
        let plan = arcs::plan(&spec, &Config::load(&project().join("signoff/usher.toml")).unwrap()).unwrap();
        assert_eq!(plan.len(), 1, "{driver}");
        assert_eq!((plan[0].related, plan[0].sense), ("A", Sense::Positive), "{driver}");
    }
}

#[test]
fn a_tie_with_an_input_or_another_constant_is_refused() {
    let config = Config::load(&project().join("signoff/usher.toml")).unwrap();
    let tie = cells::spec("tie").unwrap();
    let refused = |spec: cells::CellSpec, words: &[&str]| {
        let error = spec.constant_outputs().unwrap_err();
        for w in words {
            assert!(error.contains(w), "'{w}' missing from: {error}");
        }
        assert!(planned_runs(&spec, &config).is_err());
    };
    refused(
        cells::CellSpec {
            ports: &["A", "HI", "LO", "VDD", "VSS"],
            ..tie.clone()
        },
        &["no input", "A"],
    );
    let wrong: [&'static [(&'static str, &'static str)]; 6] = [
        &[("HI", "1"), ("LO", "A")],
        &[("HI", "1"), ("LO", "2")],
        &[("HI", "1"), ("LO", "")],
        &[("HI", "1"), ("LO", "1'b0")],
        &[("HI", "1"), ("LO", "!1")],
        &[("HI", "1"), ("LO", "z")],
    ];
    for constants in wrong {
        refused(
            cells::CellSpec {
                constants,
                ..tie.clone()
            },
            &["LO", "\"1\" or \"0\""],
        );
    }
    refused(
        cells::CellSpec {
            constants: &[("HI", "1"), ("MID", "0")],
            ..tie.clone()
        },
        &["MID"],
    );
    refused(
        cells::CellSpec {
            constants: &[("HI", "1"), ("HI", "1")],
            ..tie.clone()
        },
        &["HI", "twice"],
    );
    refused(
        cells::CellSpec {
            constants: &[("HI", "1"), ("VSS", "0")],
            ..tie.clone()
        },
        &["VSS"],
    );
    refused(
        cells::CellSpec {
            constants: &[("HI", "1")],
            ..cells::spec("inv_x1").unwrap()
        },
        &["passive"],
    );
}

#[test]
fn a_model_without_specparams_is_copied_behind_its_first_line() {
    let model = std::fs::read_to_string(project().join("cells/tie/tie.v")).unwrap();
    let tie = Cell {
        name: "tie".into(),
        area: 7.2576,
        leakage: Vec::new(),
        inputs: Vec::new(),
        outputs: Vec::new(),
        latch: None,
        notes: Vec::new(),
    };
    let view = verilog::view(&model, &tie, "cells/tie/tie.v").unwrap();
    let (first, rest) = view.split_once('\n').unwrap();
    assert_eq!(
        first,
        "// Generated by usher characterise from cells/tie/tie.v and the typical Liberty; do not edit."
    );
    assert_eq!(rest, model);
}

// MAX CAPACITANCE

const LIMIT: f64 = arcs::MAX_TRANSITION;

fn grid_table(values: Vec<Vec<f64>>) -> Table {
    let grid = arcs::awake_grid();
    Table {
        template: "delay_5x5".into(),
        index_1: grid.slews,
        index_2: grid.loads,
        values,
    }
}

/// A 5x5 table of small transitions with some rows replaced.
fn rows(replaced: &[(usize, [f64; 5])]) -> Table {
    let mut values = vec![vec![0.1, 0.2, 0.5, 1.0, 2.0]; 5];
    for (i, row) in replaced {
        values[*i] = row.to_vec();
    }
    grid_table(values)
}

fn transitions(rise: Table, fall: Table) -> Timing {
    Timing {
        related_pin: "A".into(),
        when: None,
        sense: Sense::Negative,
        kind: TimingType::Combinational,
        cell_rise: rise.clone(),
        cell_fall: fall.clone(),
        rise_transition: rise,
        fall_transition: fall,
    }
}

#[test]
fn max_capacitance_interpolates_a_crossing() {
    let crossing = rows(&[(4, [0.5, 1.0, 2.0, 3.0, 4.0])]);
    let cap = max_capacitance(&[transitions(crossing, rows(&[]))], LIMIT);
    assert!(close(cap, 0.04 + (LIMIT - 2.0) / (3.0 - 2.0) * 0.08, 1e-12), "{cap}");
}

#[test]
fn max_capacitance_is_the_largest_load_under_the_limit() {
    let under = rows(&[(4, [0.5, 1.0, 2.0, 2.4, LIMIT - 1e-4])]);
    assert_eq!(max_capacitance(&[transitions(rows(&[]), under)], LIMIT), 0.3);

    let past = rows(&[(4, [0.5, 1.0, 2.0, 2.4, LIMIT + 1e-4])]);
    let cap = max_capacitance(&[transitions(rows(&[]), past)], LIMIT);
    assert!(cap < 0.3 && cap > 0.299, "{cap}");
}

#[test]
fn max_capacitance_takes_the_smallest_of_tables_and_rows() {
    // 0.080592 pF from a rise row; 0.025222 pF from the second row of a fall table
    let late = transitions(rows(&[(4, [0.5, 1.0, 2.0, 3.0, 4.0])]), rows(&[]));
    let early = transitions(
        rows(&[]),
        rows(&[(1, [1.0, 2.0, 3.0, 4.0, 5.0]), (4, [0.5, 1.0, 2.0, 3.0, 4.0])]),
    );
    let expected = 0.01 + (LIMIT - 2.0) / (3.0 - 2.0) * 0.03;
    for timings in [[late.clone(), early.clone()], [early.clone(), late.clone()]] {
        let cap = max_capacitance(&timings, LIMIT);
        assert!(close(cap, expected, 1e-12), "{cap}");
    }
    let swapped = transitions(
        rows(&[]),
        rows(&[(1, [0.5, 1.0, 2.0, 3.0, 4.0]), (4, [1.0, 2.0, 3.0, 4.0, 5.0])]),
    );
    assert!(close(max_capacitance(&[swapped], LIMIT), expected, 1e-12));
}

#[test]
fn a_state_swept_on_one_side_counts_only_in_its_rows() {
    // State 1 is slower everywhere but is swept only over the slow rows
    let grid = arcs::awake_grid();
    let mut samples = BTreeMap::new();
    for (i, j) in grid.points() {
        samples.insert((0, i, j), sample(100.0 * PS, 100.0 * PS, 0));
        if i >= 2 {
            samples.insert((1, i, j), sample(200.0 * PS, 200.0 * PS, 1));
        }
    }
    for swept in [vec![(0, 0..5), (1, 2..5)], vec![(1, 2..5), (0, 0..5)]] {
        let entries = arcs::pick_entries_in_rows(&grid, &swept, &samples).unwrap();
        for (i, j) in grid.points() {
            let want = if i >= 2 { 1 } else { 0 };
            assert_eq!(entries[&(i, j, Edge::Rise)].0, want);
            assert_eq!(entries[&(i, j, Edge::Fall)].0, want);
        }
    }

    // A state with no sample inside its own rows fails
    samples.remove(&(1, 3, 4));
    assert!(arcs::pick_entries_in_rows(&grid, &[(0, 0..5), (1, 2..5)], &samples).is_err());
}

// PLANNED RUNS

#[test]
fn an_arc_with_one_side_state_is_screened_only_where_the_cell_splits_its_devices() {
    let config = Config::load(&project().join("signoff/usher.toml")).unwrap();
    for (cell, split) in [("cfglat_base", false), ("inv_x1", false), ("cfglat_sleepystack", true)] {
        let spec = cells::spec(cell).unwrap();
        for arc in arcs::plan(&spec, &config).unwrap() {
            assert_eq!(arc.states.len(), 1, "{cell} {}", arc.label());
            assert_eq!((arc.split, arc.screened()), (split, split), "{cell} {}", arc.label());
        }
    }
    // every arc of a multiplexer has several side states, and is screened split or not
    for cell in ["mux4_base_x2", "mux4_stack_x2"] {
        let plan = arcs::plan(&cells::spec(cell).unwrap(), &config).unwrap();
        assert!(plan.iter().all(|a| a.states.len() > 1 && a.screened()), "{cell}");
    }
}

#[test]
fn planned_runs_per_corner() {
    let config = Config::load(&project().join("signoff/usher.toml")).unwrap();
    for (cell, runs) in [
        ("inv_x1", 6),
        ("buf_x4", 6),
        ("buf_x8", 6),
        ("tie", 1),
        ("mux4_base_x2", 44),
        ("cfglat_base", 17),
        ("cfglat_sleepystack", 22),
        ("mux4_sleepystack_x2", 75),
        ("mux4_stack_x2", 44),
        ("mux4_zigzag_x2", 45),
        ("mux4_sleep_x2", 60),
        ("tap", 0),
        ("fill", 0),
    ] {
        assert_eq!(
            planned_runs(&cells::spec(cell).unwrap(), &config).unwrap(),
            runs,
            "{cell}"
        );
    }
}

// VERILOG VIEWS

/// A 5x5 table whose entry (i, j) is base + i + j / 10.
fn numbered(base: f64) -> Table {
    grid_table(
        (0..5)
            .map(|i| (0..5).map(|j| base + i as f64 + j as f64 / 10.0).collect())
            .collect(),
    )
}

fn arc(related: &str, when: Option<&str>, base: f64) -> Timing {
    Timing {
        related_pin: related.into(),
        when: when.map(String::from),
        sense: Sense::Positive,
        kind: TimingType::Combinational,
        cell_rise: numbered(base),
        cell_fall: numbered(base + 100.0),
        rise_transition: numbered(0.0),
        fall_transition: numbered(0.0),
    }
}

fn constraint_table(values: [[f64; 3]; 3]) -> Table {
    Table {
        template: "constraint_3x3".into(),
        index_1: arcs::constraint_slews(),
        index_2: arcs::constraint_slews(),
        values: values.iter().map(|r| r.to_vec()).collect(),
    }
}

fn constraint(kind: TimingType, rise: [[f64; 3]; 3], fall: [[f64; 3]; 3]) -> Constraint {
    Constraint {
        related_pin: "EN".into(),
        when: None,
        kind,
        rise: constraint_table(rise),
        fall: constraint_table(fall),
    }
}

fn cell(timing: Vec<Timing>, constraints: Vec<Constraint>) -> Cell {
    Cell {
        name: "m".into(),
        area: 1.0,
        leakage: Vec::new(),
        inputs: vec![InputPin {
            name: "D".into(),
            rise_capacitance: 0.001,
            fall_capacitance: 0.001,
            max_transition: LIMIT,
            clock: false,
            constraints,
            power: Vec::new(),
        }],
        outputs: vec![OutputPin {
            name: "X".into(),
            function: "A0".into(),
            three_state: None,
            capacitance: None,
            max_capacitance: Some(0.3),
            timing,
            power: Vec::new(),
        }],
        latch: None,
        notes: Vec::new(),
    }
}

#[test]
fn a_delay_specparam_takes_the_awake_arc() {
    let (i, j) = verilog::DELAY_ENTRY;
    let awake = arc("A0", Some("!SLEEP & SLEEP_B"), 10.0);
    let asleep = arc("A0", Some("SLEEP & !SLEEP_B"), 50.0);
    for timing in [vec![asleep.clone(), awake.clone()], vec![awake.clone(), asleep.clone()]] {
        let c = cell(timing, Vec::new());
        assert_eq!(verilog::value(&c, "tpd_a0_x_rise").unwrap(), awake.cell_rise.at(i, j));
        assert_eq!(verilog::value(&c, "tpd_a0_x_fall").unwrap(), awake.cell_fall.at(i, j));
    }
    let plain = cell(vec![arc("A0", None, 20.0)], Vec::new());
    assert_eq!(
        verilog::value(&plain, "tpd_a0_x_rise").unwrap(),
        20.0 + i as f64 + j as f64 / 10.0
    );
}

#[test]
fn a_sleep_pin_delay_takes_the_enable_arc_and_never_the_disable() {
    let (i, j) = verilog::DELAY_ENTRY;
    let of = |related: &str, kind: TimingType, base: f64| Timing { kind, ..arc(related, None, base) };
    let enable = of("SLEEP_B", TimingType::ThreeStateEnable, 30.0);
    let disable = of("SLEEP_B", TimingType::ThreeStateDisable, 70.0);
    for timing in [vec![disable.clone(), enable.clone()], vec![enable.clone(), disable.clone()]] {
        let c = cell(timing, Vec::new());
        assert_eq!(verilog::value(&c, "tpd_sleep_b_x_rise").unwrap(), enable.cell_rise.at(i, j));
        assert_eq!(verilog::value(&c, "tpd_sleep_b_x_fall").unwrap(), enable.cell_fall.at(i, j));
        // SLEEP is another pin than SLEEP_B, and has no arc here
        assert!(verilog::value(&c, "tpd_sleep_x_rise").is_err());
    }
    let only_disable = cell(vec![disable], Vec::new());
    assert!(verilog::value(&only_disable, "tpd_sleep_b_x_rise").is_err());
    assert!(verilog::figure("tpd_sleep_b_x_up").is_err());
    assert!(verilog::figure("tpd_x_rise").is_err());
}

#[test]
fn setup_and_hold_take_the_largest_entry_of_both_tables() {
    let small = [[0.1, 0.2, 0.1], [0.05, 0.1, 0.0], [0.1, 0.1, 0.1]];
    let large = [[0.1, 0.2, 0.1], [0.05, 0.31, 0.0], [0.1, 0.1, 0.1]];
    let negative = [[-0.2, -0.1, -0.3], [-0.05, -0.2, -0.1], [-0.4, -0.1, -0.2]];
    let c = cell(
        Vec::new(),
        vec![
            constraint(TimingType::SetupFalling, small, large),
            constraint(TimingType::HoldFalling, negative, small),
        ],
    );
    assert_eq!(verilog::value(&c, "tsetup_d_en").unwrap(), 0.31);
    assert_eq!(verilog::value(&c, "thold_d_en").unwrap(), 0.2);

    let c = cell(
        Vec::new(),
        vec![
            constraint(TimingType::SetupFalling, large, small),
            constraint(TimingType::HoldFalling, small, negative),
        ],
    );
    assert_eq!(verilog::value(&c, "tsetup_d_en").unwrap(), 0.31);
    assert_eq!(verilog::value(&c, "thold_d_en").unwrap(), 0.2);
    assert_eq!(
        verilog::value(
            &cell(
                Vec::new(),
                vec![constraint(TimingType::HoldFalling, negative, negative)]
            ),
            "thold_d_en"
        )
        .unwrap(),
        -0.05
    );
}

#[test]
fn an_unknown_specparam_or_a_missing_arc_fails() {
    let c = cell(
        vec![
            arc("A0", Some("!SLEEP & SLEEP_B"), 10.0),
            arc("A1", Some("SLEEP & !SLEEP_B"), 10.0),
        ],
        Vec::new(),
    );
    for name in ["tpd_a0_x", "tpd_a0_x_up", "tfoo_a0_x_rise", "tsetup_d", "speed"] {
        assert!(verilog::value(&c, name).is_err(), "{name}");
    }
    for name in [
        "tpd_a2_x_rise",
        "tpd_a0_y_rise",
        "tpd_a1_x_fall",
        "tsetup_d_en",
        "thold_d_en",
    ] {
        let error = verilog::value(&c, name).unwrap_err();
        assert!(error.contains(name), "{error}");
    }
}

#[test]
fn view_fills_every_specparam_and_nothing_else() {
    let model = "\
// A small model
`timescale 1ns / 1ps
module m (A0, D, EN, X);
  specify
    specparam tpd_a0_x_rise = 0.0;
      specparam tpd_a0_x_fall = 1.5;
    specparam tsetup_d_en = 0.0;
    (A0 => X) = (tpd_a0_x_rise, tpd_a0_x_fall);
    $setup(D, negedge EN, tsetup_d_en);
  endspecify
endmodule
";
    let setup = [[0.1, 0.2, 0.1], [0.05, 0.31, 0.0], [0.1, 0.1, 0.1]];
    let c = cell(
        vec![arc("A0", None, 10.0)],
        vec![constraint(TimingType::SetupFalling, setup, setup)],
    );
    let view = verilog::view(model, &c, "cells/m/m.v").unwrap();
    let lines: Vec<&str> = view.lines().collect();
    assert!(
        lines[0].starts_with("// Generated by usher characterise from cells/m/m.v"),
        "{}",
        lines[0]
    );
    assert_eq!(lines.len(), model.lines().count() + 1);
    for (old, new) in model.lines().zip(&lines[1..]) {
        if !old.contains("specparam") {
            assert_eq!(old, *new);
        }
    }
    assert_eq!(lines[5], "    specparam tpd_a0_x_rise = 11.1000;");
    assert_eq!(lines[6], "      specparam tpd_a0_x_fall = 111.1000;");
    assert_eq!(lines[7], "    specparam tsetup_d_en = 0.3100;");

    let unknown = model.replace("tsetup_d_en = 0.0", "tsetup_d_clk = 0.0");
    assert!(verilog::view(&unknown, &c, "cells/m/m.v").is_err());
}

#[test]
fn view_fills_a_specparam_line_of_two_names() {
    let model = "  specify\n    specparam tpd_a0_x_rise = 0.0, tpd_a0_x_fall = 0.0;\n  endspecify\n";
    let c = cell(vec![arc("A0", None, 10.0)], Vec::new());
    let filled = verilog::view(model, &c, "cells/m/m.v");
    let view = filled.as_deref().unwrap_or("");
    assert!(
        view.contains("tpd_a0_x_rise = 11.1000, tpd_a0_x_fall = 111.1000;"),
        "{filled:?}"
    );
}

// CONFIGURATION

#[test]
fn config_reads_the_corners_through_the_include() {
    let config = Config::load(&project().join("signoff/usher.toml")).unwrap();
    let corner = |name: &str, process: &str, vdd: f64, temp: f64| Corner {
        name: name.into(),
        process: process.into(),
        vdd,
        temp,
    };
    assert_eq!(
        config.corners,
        [
            corner("typ_1p20V_25C", "tt", 1.2, 25.0),
            corner("slow_1p08V_125C", "ss", 1.08, 125.0)
        ]
    );
    assert_eq!(
        config.legal("mux4_sleepystack_x2"),
        Some(&Expr::parse("SLEEP ^ SLEEP_B").unwrap())
    );
    assert_eq!(config.legal("mux4_base_x2"), None);
}

#[test]
fn config_refuses_a_bad_file() {
    for (file, word) in [
        ("no_corner.toml", "no corner"),
        ("garbled.toml", "does not parse"),
        ("missing_include.toml", "usher.limits.toml"),
        ("absent.toml", "cannot read"),
    ] {
        let path = cases().join("config").join(file);
        let error = Config::load(&path).unwrap_err();
        assert!(error.contains(word), "{file}: {error}");
    }
}

#[test]
fn config_refuses_a_corner_given_in_part() {
    let path = cases().join("config/partial_corner.toml");
    let loaded = Config::load(&path).map(|c| c.corners.len());
    assert!(loaded.is_err(), "read as {loaded:?}");
}

// COMMAND LINE

const STALE: &str = "build/lib/usher_typ_1p20V_25C.lib";
const STALE_VIEW: &str = "build/verilog/inv_x1.v";

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap().flatten() {
        let path = entry.path();
        let target = to.join(entry.file_name());
        if path.is_dir() {
            copy_tree(&path, &target);
        } else {
            std::fs::copy(&path, &target).unwrap();
        }
    }
}

/// A project folder with the configuration, the rules, the cells, a stale typical Liberty and
/// Verilog view and, if `netlist`, the extracted inv_x1.
fn project_copy(name: &str, netlist: bool) -> PathBuf {
    let dir = scratch(name);
    for file in ["signoff/usher.toml", "signoff/usher.limits.toml", "tech/rules.toml"] {
        std::fs::create_dir_all(dir.join(file).parent().unwrap()).unwrap();
        std::fs::copy(project().join(file), dir.join(file)).unwrap();
    }
    copy_tree(&project().join("cells"), &dir.join("cells"));
    if netlist {
        std::fs::create_dir_all(dir.join("build/extracted")).unwrap();
        std::fs::copy(
            project().join("build/extracted/inv_x1.spice"),
            dir.join("build/extracted/inv_x1.spice"),
        )
        .unwrap();
    }
    std::fs::create_dir_all(dir.join("build/lib")).unwrap();
    std::fs::write(dir.join(STALE), "library (stale) {}\n").unwrap();
    std::fs::create_dir_all(dir.join("build/verilog")).unwrap();
    std::fs::write(dir.join(STALE_VIEW), "// stale\n").unwrap();
    dir
}

/// Characterises inv_x1 in `dir`, with a copy of a fake ngspice from the cases if one is named.
fn characterise(dir: &Path, fake: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_usher"));
    command.args(["characterise", "inv_x1", "--jobs", "2"]).current_dir(dir);
    if let Some(script) = fake {
        let copy = dir.join(script);
        std::fs::copy(cases().join(script), &copy).unwrap();
        std::fs::set_permissions(&copy, std::fs::Permissions::from_mode(0o755)).unwrap();
        command.arg("--ngspice").arg(&copy);
    }
    command.output().expect("usher runs")
}

fn refused(dir: &Path, output: &Output, words: &[&str]) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "characterise must fail: {stderr}");
    for word in words {
        assert!(stderr.contains(word), "'{word}' missing from: {stderr}");
    }
    let libraries: Vec<PathBuf> = files_in(&dir.join("build/lib"))
        .into_iter()
        .filter(|f| f.extension().is_some_and(|e| e == "lib"))
        .collect();
    assert!(libraries.is_empty(), "left {libraries:?}");
    assert!(!dir.join(STALE_VIEW).exists(), "left {STALE_VIEW}");
}

#[test]
fn characterise_without_a_netlist_fails() {
    let dir = project_copy("no-netlist", false);
    let output = characterise(&dir, None);
    refused(&dir, &output, &["inv_x1", "build/extracted/inv_x1.spice"]);
}

#[test]
fn characterise_fails_when_ngspice_fails() {
    let dir = project_copy("ngspice-error", true);
    let output = characterise(&dir, Some("ngspice_error.sh"));
    refused(
        &dir,
        &output,
        &[
            "inv_x1 at typ_1p20V_25C, A-Y.sweep",
            "inv_x1 at slow_1p08V_125C, A-Y.sweep",
            "status 1",
            "Error: the fake simulator refuses every deck",
        ],
    );
}

#[test]
fn characterise_fails_on_a_garbled_waveform() {
    let dir = project_copy("ngspice-garbled", true);
    let output = characterise(&dir, Some("ngspice_garbled.sh"));
    refused(
        &dir,
        &output,
        &["inv_x1 at typ_1p20V_25C, A-Y.sweep0, transient 0", "does not parse"],
    );
}

#[test]
fn characterise_fails_when_the_output_never_moves() {
    let dir = project_copy("ngspice-flat", true);
    let output = characterise(&dir, Some("ngspice_flat.sh"));
    refused(
        &dir,
        &output,
        &[
            "inv_x1 at typ_1p20V_25C, arc A-Y, sweep0 at slew 0.0186 ns, load 0.001 pF, side state",
            "never falls through 50 %",
        ],
    );
}

// A SECOND SIMULATION

/// The text of one pin group of a Liberty cell, up to the next pin.
fn pin_group<'a>(liberty: &'a str, pin: &str) -> &'a str {
    let start = liberty
        .find(&format!("pin ({pin})"))
        .unwrap_or_else(|| panic!("no pin {pin}"));
    let rest = &liberty[start + 1..];
    &liberty[start..start + 1 + rest.find("pin (").unwrap_or(rest.len())]
}

fn attribute(group: &str, name: &str) -> f64 {
    let at = group.find(&format!("{name} :")).unwrap_or_else(|| panic!("no {name}"));
    let value = group[at + name.len() + 2..].split(';').next().unwrap();
    value.trim().parse().unwrap_or_else(|_| panic!("{name} is {value}"))
}

/// The values of the first table of a group, by rows.
fn table_values(group: &str, name: &str) -> Vec<Vec<f64>> {
    let at = group
        .find(&format!("{name} ("))
        .unwrap_or_else(|| panic!("no table {name}"));
    let body = &group[at..];
    let values = &body[body.find("values").unwrap()..];
    values[..values.find(");").unwrap()]
        .split('"')
        .skip(1)
        .step_by(2)
        .map(|row| row.split(',').map(|v| v.trim().parse().unwrap()).collect())
        .collect()
}

/// The output's 20-80 % transition (rising, falling) in ns when inv_x1 at the typical corner drives
/// `load` pF from a straight ramp of `slew` ns.
fn inverter_transitions(load: f64, slew: f64) -> (f64, f64) {
    let dir = scratch("second-simulation");
    let kit = pdk_root().join("ihp-sg13g2");
    let models = kit.join("libs.tech/ngspice/models");
    let ramp = slew / 0.6;
    let deck = format!(
        "* inv_x1 into {load} pF
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include {netlist}
xdut a y vdd vss inv_x1
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 pwl(0 0 1n 0 {rise_end}n 1.2 20n 1.2 {fall_end}n 0)
cload y 0 {load}p
.option klu method=gear reltol=1e-3
.control
tran 5p 40n 0 20p
meas tran fall_upper when v(y)=0.96 fall=1
meas tran fall_lower when v(y)=0.24 fall=1
meas tran rise_lower when v(y)=0.24 rise=1
meas tran rise_upper when v(y)=0.96 rise=1
echo transition fall $&fall_upper $&fall_lower
echo transition rise $&rise_lower $&rise_upper
quit
.endc
.end
",
        models = models.display(),
        netlist = project().join("build/extracted/inv_x1.spice").display(),
        rise_end = 1.0 + ramp,
        fall_end = 20.0 + ramp,
    );
    std::fs::write(dir.join("deck.sp"), deck).unwrap();
    let spiceinit = std::fs::read_to_string(kit.join("libs.tech/ngspice/.spiceinit")).unwrap();
    std::fs::write(dir.join(".spiceinit"), format!("{spiceinit}\nset num_threads=1\n")).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&dir)
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("ngspice runs");
    let log = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "ngspice failed: {log}{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let span = |edge: &str| {
        let line = log
            .lines()
            .find(|l| l.starts_with(&format!("transition {edge} ")))
            .unwrap_or_else(|| panic!("no {edge} transition in: {log}"));
        let times: Vec<f64> = line
            .split_whitespace()
            .skip(2)
            .map(|v| v.parse().unwrap_or_else(|_| panic!("{line}")))
            .collect();
        assert_eq!(times.len(), 2, "{line}");
        (times[1] - times[0]) * 1e9
    };
    (span("rise"), span("fall"))
}

/// A row of a table at `load`, interpolated between the loads either side.
fn along(row: &[f64], loads: &[f64], load: f64) -> f64 {
    let j = loads.iter().position(|l| *l >= load).unwrap().max(1);
    row[j - 1] + (load - loads[j - 1]) / (loads[j] - loads[j - 1]) * (row[j] - row[j - 1])
}

/// The typical Liberty of inv_x1, characterised with the real ngspice in a folder of its own.
fn typical_liberty(name: &str) -> String {
    let dir = project_copy(name, true);
    let output = characterise(&dir, None);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    std::fs::read_to_string(dir.join(STALE)).unwrap()
}

#[test]
fn max_capacitance_holds_in_a_simulation_of_its_own() {
    let liberty = typical_liberty("max-capacitance");
    let cap = attribute(pin_group(&liberty, "Y"), "max_capacitance");
    assert!(
        cap > 0.0 && cap <= *arcs::awake_grid().loads.last().unwrap(),
        "max_capacitance {cap}"
    );
    let (rise, fall) = inverter_transitions(cap, LIMIT);
    assert!(
        rise <= LIMIT * 1.02 && fall <= LIMIT * 1.02,
        "at {cap} pF: rise {rise} ns, fall {fall} ns"
    );
}

#[test]
fn the_largest_transition_entry_agrees_with_a_simulation_of_its_own() {
    let liberty = typical_liberty("largest-transition");
    let y = pin_group(&liberty, "Y");
    let cap = attribute(y, "max_capacitance");
    let loads = arcs::awake_grid().loads;
    let load = (2.0 * cap).min(*loads.last().unwrap());
    let (rise, fall) = inverter_transitions(load, LIMIT);
    for (name, simulated) in [("rise_transition", rise), ("fall_transition", fall)] {
        let table = table_values(y, name);
        let listed = along(table.last().unwrap(), &loads, load);
        assert!(
            close(listed, simulated, 0.05 * simulated),
            "{name} at {load} pF: the Liberty gives {listed} ns, the simulation {simulated} ns"
        );
    }
}

#[test]
fn characterise_refuses_a_bad_job_count() {
    for count in ["0", "two", "-1"] {
        let output = Command::new(env!("CARGO_BIN_EXE_usher"))
            .args(["characterise", "inv_x1", "--jobs", count])
            .current_dir(project())
            .output()
            .expect("usher runs");
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "--jobs {count} must be refused");
        assert!(stderr.contains("--jobs takes a positive count"), "{count}: {stderr}");
    }
    let output = Command::new(env!("CARGO_BIN_EXE_usher"))
        .args(["characterise", "inv_x1", "--jobs"])
        .current_dir(project())
        .output()
        .expect("usher runs");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("--jobs needs a count"));
}
