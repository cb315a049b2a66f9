use crate::common;

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

use usher::characterise::deck;
use usher::characterise::logic::Expr;
use usher::study::benches::{self, Context, Corner, RetentionCase};
use usher::study;
use usher::study::cells::{self, Kind, Levels, Source, Standby, StudyCell, study_cell};
use usher::study::timing::{Grid, Lookup, Table};
use usher::study::walk::{self, Window};

use common::*;

fn cases() -> PathBuf {
    project().join("tests/cases/study")
}

fn levels(pairs: &[(&str, bool)]) -> Levels {
    pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect()
}

fn names(pins: &[&str]) -> Vec<String> {
    pins.iter().map(|p| p.to_string()).collect()
}

fn ours(name: &str) -> StudyCell {
    study_cell(name, "").unwrap_or_else(|e| panic!("{name}: {e}"))
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * (1.0 + b.abs())
}

// WALK

#[test]
fn gray_states_differ_in_one_pin_between_neighbours() {
    let pins = names(&["A", "B", "C", "D"]);
    let states = walk::gray_states(&pins);
    assert_eq!(states.len(), 16);
    assert_eq!(states[0], levels(&[("A", false), ("B", false), ("C", false), ("D", false)]));
    let distinct: BTreeSet<Vec<bool>> = states.iter().map(|s| s.values().copied().collect()).collect();
    assert_eq!(distinct.len(), 16, "every state is visited once");
    for pair in states.windows(2) {
        assert_eq!(walk::moved(&pair[0], &pair[1]).len(), 1, "{:?} to {:?}", pair[0], pair[1]);
    }
    assert_eq!(walk::gray_states(&[]), vec![Levels::new()]);
}

#[test]
fn multiplexer_walk_has_every_window_with_both_edges() {
    let cell = ours("mux4_base_x2");
    let windows = walk::windows(&cell).unwrap();
    assert_eq!(windows.len(), 64);
    let function = Expr::parse(cell.function.as_deref().unwrap()).unwrap();
    for w in &windows {
        assert_eq!(w.starts.len(), 1);
        let (rise, fall) = (w.rise.expect("a rising pin edge"), w.fall.expect("a falling pin edge"));
        assert_ne!(rise, fall, "window of {} moves the output both ways", w.pin);
        let mut high = w.starts[0].clone();
        high.insert(w.pin.clone(), true);
        assert!(!w.starts[0][&w.pin]);
        assert_eq!(function.eval(&w.starts[0]).unwrap(), fall);
        assert_eq!(function.eval(&high).unwrap(), rise);
        assert_eq!(w.data, w.pin.starts_with('A'));
    }
    assert_eq!(windows.iter().filter(|w| w.data).count(), 32);
    assert_eq!(windows.iter().filter(|w| w.pin == "S0").count(), 16);
    assert_eq!(windows.iter().filter(|w| w.pin == "S1").count(), 16);
}

#[test]
fn latch_walk_lowers_the_enable_before_data_rises() {
    let cell = ours("cfglat_base");
    let windows = walk::windows(&cell).unwrap();
    assert_eq!(windows.len(), 3);
    assert_eq!((windows[0].pin.as_str(), windows[0].rise, windows[0].fall), ("D", Some(true), Some(false)));
    assert_eq!((windows[1].pin.as_str(), windows[1].rise, windows[1].fall), ("EN", Some(true), None));
    assert_eq!((windows[2].pin.as_str(), windows[2].rise, windows[2].fall), ("EN", Some(false), None));

    // The first window leaves EN high, so the second must lower it with D still low
    assert_eq!(
        windows[1].starts,
        vec![levels(&[("D", false), ("EN", false)]), levels(&[("D", true), ("EN", false)])]
    );
    let (events, first) = walk::events(&windows);
    let starts = &events[first[1]..first[1] + 2];
    assert_eq!(starts[0].moved, names(&["EN"]));
    assert_eq!(starts[1].moved, names(&["D"]));
}

#[test]
fn events_record_the_pins_that_moved() {
    let cell = ours("cfglat_base");
    let (events, first) = walk::events(&walk::windows(&cell).unwrap());
    assert_eq!(first, vec![0, 3, 7]);
    let moved: Vec<Vec<String>> = events.iter().map(|e| e.moved.clone()).collect();
    let expected: Vec<Vec<String>> = [
        &[][..],
        &["D"],
        &["D"],
        &["EN"],
        &["D"],
        &["EN"],
        &["EN"],
        &["D"],
        &["EN"],
        &["EN"],
    ]
    .iter()
    .map(|pins| names(pins))
    .collect();
    assert_eq!(moved, expected);
    assert_eq!(events[5].levels, levels(&[("D", true), ("EN", true)]));

    // A start that changes two pins at once names both
    let two = vec![
        Window {
            starts: vec![levels(&[("A", false), ("B", false)])],
            pin: "A".into(),
            rise: Some(true),
            fall: Some(false),
            data: false,
        },
        Window {
            starts: vec![levels(&[("A", true), ("B", true)])],
            pin: "B".into(),
            rise: Some(true),
            fall: Some(false),
            data: false,
        },
    ];
    let (events, first) = walk::events(&two);
    assert_eq!(first, vec![0, 3]);
    assert_eq!(events[3].moved, names(&["A", "B"]));
    assert_eq!(events[4].moved, Vec::<String>::new(), "B was already high");
    assert_eq!(events[5].moved, names(&["B"]));
}

#[test]
fn times_add_up_the_gaps() {
    let t = walk::times(&[0.5, 0.25, 1.0]);
    assert_eq!(t, vec![0.0, 0.5, 0.75, 1.75]);
    assert_eq!(walk::times(&[]), vec![0.0]);
}

#[test]
fn random_vectors_repeat_with_their_seed() {
    let pins = names(&["A0", "A1", "S0"]);
    let a = walk::random_vectors(&pins, 64, walk::SEED);
    let b = walk::random_vectors(&pins, 64, walk::SEED);
    let c = walk::random_vectors(&pins, 64, walk::SEED + 1);
    assert_eq!(a.len(), 64);
    assert!(a.iter().all(|v| v.keys().cloned().collect::<Vec<_>>() == pins));
    assert_eq!(a, b);
    assert_ne!(a, c);

    // Every pin takes both values, so the vectors do switch the cell
    for pin in &pins {
        let highs = a.iter().filter(|v| v[pin]).count();
        assert!(highs > 8 && highs < 56, "{pin} is high in {highs} of 64");
    }

    let (mut r, mut s) = (walk::Random::new(7), walk::Random::new(7));
    let first: Vec<u64> = (0..8).map(|_| r.next()).collect();
    assert_eq!(first, (0..8).map(|_| s.next()).collect::<Vec<_>>());
    let mut other = walk::Random::new(8);
    assert_ne!(first, (0..8).map(|_| other.next()).collect::<Vec<_>>());
}

// TABLES

/// index_1 (1, 2, 4) by index_2 (10, 20), with rows that are not one plane, so a wrong bracket
/// shows.
fn grid() -> Grid {
    Grid {
        index_1: vec![1.0, 2.0, 4.0],
        index_2: vec![10.0, 20.0],
        values: vec![1.0, 2.0, 3.0, 5.0, 4.0, 10.0],
    }
}

#[test]
fn grid_returns_its_own_points() {
    let g = grid();
    for (i, slew) in g.index_1.iter().enumerate() {
        for (j, load) in g.index_2.iter().enumerate() {
            assert_eq!(g.at(*slew, *load).unwrap(), g.values[i * 2 + j], "at {slew}, {load}");
        }
    }
}

#[test]
fn grid_interpolates_between_points() {
    let g = grid();
    assert!(close(g.at(1.5, 10.0).unwrap(), 2.0));
    assert!(close(g.at(3.0, 15.0).unwrap(), 5.5));
    assert!(close(g.at(2.0, 12.5).unwrap(), 3.5));
    assert!(close(g.at(1.25, 17.5).unwrap(), 0.75 * 1.75 + 0.25 * 4.5));
}

#[test]
fn grid_extrapolates_past_both_ends_of_both_indices() {
    let g = grid();
    assert!(close(g.at(0.0, 10.0).unwrap(), -1.0), "below index_1");
    assert!(close(g.at(6.0, 10.0).unwrap(), 5.0), "above index_1");
    assert!(close(g.at(1.0, 0.0).unwrap(), 0.0), "below index_2");
    assert!(close(g.at(4.0, 30.0).unwrap(), 16.0), "above index_2");
    assert!(close(g.at(0.0, 0.0).unwrap(), -1.0), "below both");
    assert!(close(g.at(6.0, 30.0).unwrap(), 25.0), "above both");
    assert!(close(g.at(0.0, 30.0).unwrap(), -1.0), "below index_1, above index_2");
    assert!(close(g.at(6.0, 0.0).unwrap(), -5.0), "above index_1, below index_2");
}

#[test]
fn grid_of_one_index_depends_on_the_slew_alone() {
    let g = Grid {
        index_1: vec![1.0, 2.0, 4.0],
        index_2: Vec::new(),
        values: vec![1.0, 3.0, 4.0],
    };
    assert!(close(g.at(3.0, 0.0).unwrap(), 3.5));
    assert!(close(g.at(3.0, 99.0).unwrap(), 3.5));
    assert!(close(g.at(0.0, 0.0).unwrap(), -1.0));
    assert!(close(g.at(6.0, 0.0).unwrap(), 5.0));
}

#[test]
fn grid_whose_sizes_disagree_fails() {
    let mut g = grid();
    g.values.pop();
    let message = g.at(1.0, 10.0).unwrap_err();
    assert!(message.contains("5 values"), "{message}");
    g.values.extend([7.0, 8.0]);
    assert!(g.at(1.0, 10.0).is_err(), "one value too many");
    let empty = Grid {
        index_1: Vec::new(),
        index_2: Vec::new(),
        values: vec![1.0],
    };
    assert!(empty.at(0.0, 0.0).is_err());
}

fn slow_select() -> Lookup {
    Lookup::read(&cases().join("slow_select.lib")).unwrap_or_else(|e| panic!("{e}"))
}

fn parse_error(text: &str) -> String {
    match Lookup::parse(text, "case.lib") {
        Ok(_) => panic!("the text was read as Liberty: {:?}", &text[..text.len().min(60)]),
        Err(e) => e,
    }
}

#[test]
fn worst_takes_the_largest_group_in_either_order() {
    let lookup = slow_select();
    let rise = [Table::CellRise];

    // A0 and A1 swap their groups' values, so whichever order the groups are read in, the
    // larger comes first for one pin and last for the other
    let first = |pin: &str| -> Vec<f64> {
        let grids = lookup.timing_grids("mux4_base_x2", "X", pin, Table::CellRise, None).unwrap();
        grids.iter().map(|g| g.values[0]).collect()
    };
    let (a0, a1) = (first("A0"), first("A1"));
    assert_eq!(a0.len(), 2);
    assert_ne!(a0[0], a0[1]);
    assert_eq!(a0, a1.iter().rev().copied().collect::<Vec<_>>());
    for pin in ["A0", "A1"] {
        let worst = lookup.worst("mux4_base_x2", "X", pin, &rise, 0.01, 0.001, None).unwrap();
        assert!(close(worst, 0.3), "{pin}: {worst}");
    }

    // Rise and fall in both orders: the fall tables are 0.9 of the rise
    for tables in [[Table::CellRise, Table::CellFall], [Table::CellFall, Table::CellRise]] {
        let worst = lookup.worst("mux4_base_x2", "X", "S1", &tables, 0.01, 0.001, None).unwrap();
        assert!(close(worst, 4.0), "{tables:?}: {worst}");
    }

    // With S1 taken as the sleep pin only the groups that hold it low count
    let a0 = lookup.worst("mux4_base_x2", "X", "A0", &rise, 0.01, 0.001, Some("S1")).unwrap();
    let a1 = lookup.worst("mux4_base_x2", "X", "A1", &rise, 0.01, 0.001, Some("S1")).unwrap();
    assert!(close(a0, 0.3) && close(a1, 0.2), "{a0} {a1}");
}

#[test]
fn lookup_refuses_missing_or_garbled_liberty() {
    let missing = cases().join("no_such.lib");
    match Lookup::read(&missing) {
        Ok(_) => panic!("a missing file was read"),
        Err(e) => assert!(e.contains("no_such.lib"), "{e}"),
    }
    let text = std::fs::read_to_string(cases().join("slow_select.lib")).unwrap();
    let cut = text.find("cell (mux4_base_x2)").unwrap();
    let message = parse_error(&text[..cut]);
    assert!(message.starts_with("case.lib"), "{message}");
    parse_error("this is not a Liberty file\n");
    parse_error(&text.replacen("values (\"0.02, 0.22\"", "values (\"0.02, zero\"", 1));
    parse_error(&text.replacen("capacitance : 0.0032;", "capacitance : ;", 1));

    // A well-formed file that lacks the cell, pin, arc or table asked for
    let lookup = slow_select();
    assert!(lookup.capacitance("mux4_sleepystack_x2", "A0").is_err());
    assert!(lookup.capacitance("mux4_base_x2", "SLEEP").is_err());
    assert!(lookup.capacitance("mux4_base_x2", "X").is_err(), "an output has no capacitance here");
    assert!(lookup.timing_grids("mux4_base_x2", "X", "Q", Table::CellRise, None).is_err());
    assert!(lookup.arc_energy("mux4_base_x2", "X", "A0", true, 0.01, 0.001, None).is_err());
}

// BENCH PARTS

#[test]
fn round_up_moves_to_the_next_10_ps() {
    assert_eq!(benches::round_up(0.12), 0.12);
    assert_eq!(benches::round_up(0.1 + 0.02), 0.12, "floating-point noise stays on the grid");
    assert_eq!(benches::round_up(0.12 + 1e-6), 0.13, "just past a grid point");
    assert_eq!(benches::round_up(0.121), 0.13);
    assert_eq!(benches::round_up(0.129), 0.13);
    assert_eq!(benches::round_up(0.001), 0.01);
    assert_eq!(benches::round_up(4.5), 4.5);
}

#[test]
fn all_vectors_count_up_with_the_first_input_highest() {
    let vectors = cells::all_vectors(&names(&["A", "B", "C"]));
    assert_eq!(vectors.len(), 8);
    for (i, v) in vectors.iter().enumerate() {
        assert_eq!((v["A"], v["B"], v["C"]), (i & 4 != 0, i & 2 != 0, i & 1 != 0), "vector {i}");
    }
    assert_eq!(cells::all_vectors(&names(&["A0", "A1", "A2", "A3", "S0", "S1"])).len(), 64);
}

#[test]
fn multiplexer_retention_cases_hold_the_selected_input() {
    let cell = ours("mux4_base_x2");
    let function = Expr::parse(cell.function.as_deref().unwrap()).unwrap();
    let cases = benches::retention_cases(&cell).unwrap();
    assert_eq!(cases.len(), 8);
    for (k, case) in cases.iter().enumerate() {
        let RetentionCase { levels, data } = case;
        assert_eq!(*data, k % 2 == 1, "case {k} data");
        assert_eq!(function.eval(levels).unwrap(), *data, "case {k} output");
        let selected = format!("A{}", levels["S0"] as usize + 2 * levels["S1"] as usize);
        for d in ["A0", "A1", "A2", "A3"] {
            let expected = if d == selected { *data } else { !*data };
            assert_eq!(levels[d], expected, "case {k} {d}");
        }
    }
    let selects: Vec<(bool, bool)> = cases.iter().map(|c| (c.levels["S0"], c.levels["S1"])).collect();
    assert_eq!(
        selects,
        vec![(false, false), (false, false), (false, true), (false, true), (true, false), (true, false), (true, true), (true, true)]
    );
}

#[test]
fn inverter_retention_cases_are_its_two_inputs() {
    let cases = benches::retention_cases(&ours("inv_x1")).unwrap();
    assert_eq!(
        cases,
        vec![
            RetentionCase {
                levels: levels(&[("A", false)]),
                data: true
            },
            RetentionCase {
                levels: levels(&[("A", true)]),
                data: false
            },
        ]
    );
    let mut latch = ours("cfglat_base");
    assert!(benches::retention_cases(&latch).is_err(), "a latch has no function");
    latch.function = Some("!(".into());
    assert!(benches::retention_cases(&latch).is_err());
}

// STANDBY AND THE STUDY DECKS

fn all_low(cell: &StudyCell) -> Levels {
    cell.inputs.iter().map(|p| (p.clone(), false)).collect()
}

#[test]
fn new_multiplexers_take_their_ports_and_standby_from_the_library() {
    for (name, sleep, standby) in [
        ("mux4_stack_x2", false, Standby::AwakeHeld),
        ("mux4_sleep_x2", true, Standby::Floats),
        ("mux4_zigzag_x2", true, Standby::SleepVector),
        ("mux4_sleepystack_x2", true, Standby::Retains),
        ("mux4_base_x2", false, Standby::Awake),
    ] {
        let cell = ours(name);
        assert_eq!(cell.inputs, names(&["A0", "A1", "A2", "A3", "S0", "S1"]), "{name}");
        assert_eq!(cell.output, "X");
        assert_eq!(cell.kind, Kind::Mux { data: names(&["A0", "A1", "A2", "A3"]) });
        assert_eq!(cell.sleep.is_some(), sleep, "{name}");
        assert_eq!(cell.standby, standby, "{name}");
        let expected: Vec<&str> = usher::cells::ports(name).unwrap().to_vec();
        assert_eq!(cell.ports, expected, "{name}");
    }
}

#[test]
fn legal_asleep_vectors_are_every_vector_or_the_sleep_vector() {
    for name in ["mux4_sleepystack_x2", "mux4_sleep_x2"] {
        let cell = ours(name);
        let every = cells::all_vectors(&cell.inputs);
        assert!(every.iter().all(|v| cell.may_sleep_at(v)), "{name}");
        assert_eq!(cell.asleep_vectors(), every, "{name}");
        assert_eq!(cell.standby_vectors(), every, "{name}");
    }

    // The zigzag sleeps at its all-low vector alone: one high input of either kind is illegal
    let zigzag = ours("mux4_zigzag_x2");
    let low = all_low(&zigzag);
    assert!(zigzag.may_sleep_at(&low));
    for pin in ["A0", "A3", "S0", "S1"] {
        let mut one = low.clone();
        one.insert(pin.into(), true);
        assert!(!zigzag.may_sleep_at(&one), "asleep with {pin} high");
    }
    assert!(!zigzag.may_sleep_at(&Levels::new()), "a vector without levels is not the sleep vector");
    assert_eq!(zigzag.asleep_vectors(), vec![low.clone()]);
    assert_eq!(zigzag.standby_vectors(), vec![low]);

    // Cells without sleep devices never sleep, and stand by awake over every vector
    for name in ["mux4_base_x2", "mux4_stack_x2"] {
        let cell = ours(name);
        let every = cells::all_vectors(&cell.inputs);
        assert!(every.iter().all(|v| !cell.may_sleep_at(v)), "{name}");
        assert!(cell.asleep_vectors().is_empty(), "{name}");
        assert_eq!(cell.standby_vectors(), every, "{name}");
    }
}

/// The lines of a deck from the one that starts with `from` up to the one that starts with `to`.
fn section<'a>(deck: &'a str, from: &str, to: &str) -> Vec<&'a str> {
    let lines: Vec<&str> = deck.lines().collect();
    let start = lines.iter().position(|l| l.starts_with(from)).unwrap_or_else(|| panic!("no {from} in the deck"));
    let end = start + lines[start..].iter().position(|l| l.starts_with(to)).unwrap_or_else(|| panic!("no {to} after {from}"));
    lines[start..end].to_vec()
}

fn count(lines: &[&str], line: &str) -> usize {
    lines.iter().filter(|l| **l == line).count()
}

#[test]
fn stack_deck_holds_its_retention_cases_without_a_sleep_source() {
    let cell = ours("mux4_stack_x2");
    let deck = benches::study_deck(&cell).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    assert!(
        !lines.iter().any(|l| l.starts_with("vsleep") || l.contains("alter vsleep") || l.contains(" sleep")),
        "the stack has no sleep source"
    );
    assert!(!deck.contains("static_sleep_nw") && !deck.contains("sleep_ratio"));
    assert!(!deck.contains("* ASLEEP") && !deck.contains("vector(1)"));
    assert_eq!(count(&lines, "let load_sleep_nw = mean(load_awake)*1e9"), 1);
    assert_eq!(lines.iter().filter(|l| l.starts_with("ihold x 0 DC 0 PWL(")).count(), 1);
    assert!(deck.contains("* RETENTION: 8 cases, each 300n held awake with 10nA pulling X"));
    for c in 0..8 {
        assert_eq!(count(&lines, &format!("print held{c}")), 1, "case {c}");
    }
    assert_eq!(count(&lines, "print kept"), 1);

    // The same window, step and current as a cell that sleeps
    let sleepy = benches::study_deck(&ours("mux4_sleepystack_x2")).unwrap();
    let retention = |d: &str| -> Vec<String> {
        d.lines()
            .skip_while(|l| !l.starts_with("* RETENTION"))
            .skip(1)
            .map(str::to_string)
            .collect()
    };
    assert_eq!(retention(&deck), retention(&sleepy));
    let ihold = |d: &str| d.lines().find(|l| l.starts_with("ihold")).unwrap().to_string();
    assert_eq!(ihold(&deck), ihold(&sleepy));
}

#[test]
fn zigzag_sleeps_at_one_vector_and_holds_every_retention_case() {
    let cell = ours("mux4_zigzag_x2");
    let deck = benches::study_deck(&cell).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    assert_eq!(count(&lines, "let asleep = vector(1)"), 1);
    assert_eq!(count(&lines, "let load_asleep = vector(1)"), 1);
    assert_eq!(count(&lines, "let awake = vector(64)"), 1);

    let asleep = section(&deck, "* ASLEEP", "* FIGURES");
    assert_eq!(count(&asleep, "op"), 1, "{asleep:#?}");
    for pin in ["va0", "va1", "va2", "va3", "vs0", "vs1"] {
        assert_eq!(count(&asleep, &format!("alter {pin} dc = 0")), 1, "{pin}");
    }
    assert!(!asleep.iter().any(|l| l.starts_with("alter va") && l.ends_with("$&supply")));
    assert!(!deck.contains("hand_x_asleep"), "the zigzag's X is driven at its sleep vector");
    assert_eq!(count(&lines, "let static_sleep_nw = mean(asleep)*1e9"), 1);
    assert_eq!(count(&lines, "let load_sleep_nw = mean(load_asleep)*1e9"), 1);

    // Retention ignores the sleep vector, so most cases sleep with inputs high
    assert!(deck.contains("* RETENTION: 8 cases, each 300n asleep with 10nA pulling X"));
    for c in 0..8 {
        assert_eq!(count(&lines, &format!("print held{c}")), 1, "case {c}");
    }
    let cases = benches::retention_cases(&cell).unwrap();
    assert!(cases.iter().all(|c| !cell.may_sleep_at(&c.levels)), "every case breaks the sleep vector");
}

#[test]
fn sleep_mux_prints_its_floating_output_and_loads_at_one_asleep_vector() {
    let cell = ours("mux4_sleep_x2");
    let deck = benches::study_deck(&cell).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    assert_eq!(count(&lines, "let asleep = vector(64)"), 1);
    let asleep = section(&deck, "* ASLEEP", "* FIGURES");
    assert_eq!(count(&asleep, "op"), 64);
    assert_eq!(count(&lines, "print hand_x_asleep hand_load_asleep"), 1);
    assert_eq!(count(&asleep, "print hand_x_asleep hand_load_asleep"), 1, "printed asleep");

    // At the hand vector the selected input is low, so the stage before X holds M low
    let vector = &cells::all_vectors(&cell.inputs)[benches::HAND_VECTOR];
    let function = Expr::parse(cell.function.as_deref().unwrap()).unwrap();
    assert!(!function.eval(vector).unwrap());
    let at = asleep.iter().position(|l| *l == "let hand_x_asleep = v(x)").unwrap();
    assert!(asleep[at - 2].starts_with(&format!("let asleep[{}] = ", benches::HAND_VECTOR)), "{}", asleep[at - 2]);
    assert_eq!(asleep[at + 1], "let hand_load_asleep = -i(vload)");
    for c in 0..8 {
        assert_eq!(count(&lines, &format!("print held{c}")), 1, "case {c}");
    }
}

#[test]
fn a_cell_whose_sleep_pins_and_standby_disagree_has_no_deck() {
    let mut cell = ours("mux4_zigzag_x2");
    cell.standby = Standby::AwakeHeld;
    assert!(benches::study_deck(&cell).unwrap_err().contains("disagree"));
    let mut cell = ours("mux4_stack_x2");
    cell.standby = Standby::Retains;
    assert!(benches::study_deck(&cell).is_err());
}

#[test]
fn inverter_deck_sweeps_a_over_the_supply() {
    let deck = benches::inverter_deck(&ours("inv_x1")).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    assert_eq!(count(&lines, &format!("let sweep_step = supply/{}", benches::SWEEP_STEPS)), 1);
    assert_eq!(count(&lines, "dc va 0 $&supply $&sweep_step"), 1);
    assert_eq!(count(&lines, "let dc_i = -i(vvdd)"), 1);
    for k in 0..=benches::SWEEP_STEPS {
        assert_eq!(count(&lines, &format!("print sweep_a{k} sweep_i{k}")), 1, "point {k}");
    }
    assert!(!deck.contains(&format!("sweep_a{}", benches::SWEEP_STEPS + 1)));

    // The sweep comes after the figures that the committed deck already printed
    let sweep = lines.iter().position(|l| l.starts_with("dc va")).unwrap();
    let c_inv = lines.iter().position(|l| *l == "print c_inv_ff").unwrap();
    assert!(sweep > c_inv);
}

#[test]
fn every_cell_but_the_inverter_gets_a_switching_deck_timed_from_its_liberty() {
    let cells = vec![ours("inv_x1"), ours("mux4_base_x2")];
    let ctx = slow_context();
    let decks = study::decks(&ctx, &cells).unwrap();
    let found: Vec<&str> = decks.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(found, ["study_inv_x1", "study_mux4_base_x2", "switching_mux4_base_x2"]);

    // The slow-select Liberty has none of the newer multiplexers, so their switching decks fail
    for name in ["mux4_stack_x2", "mux4_sleep_x2", "mux4_zigzag_x2"] {
        assert!(benches::switching_deck(&ctx, &ours(name)).is_err(), "{name}");
        assert!(study::decks(&ctx, &[ours(name)]).is_err(), "{name}");
    }
}

#[test]
fn latch_has_six_states() {
    let states = benches::latch_states();
    assert_eq!(states.len(), 6);
    let distinct: BTreeSet<_> = states.iter().collect();
    assert_eq!(distinct.len(), 6);
    for (enable, _, stored) in &states {
        assert_eq!(stored.is_some(), !enable, "a value is stored exactly while EN is low");
    }
    assert_eq!(states.iter().filter(|s| s.2.is_some()).count(), 4);
}

fn corner(name: &str, vdd: f64) -> Corner {
    Corner {
        name: name.into(),
        vdd,
        ours: slow_select(),
        kit: slow_select(),
    }
}

/// The two sign-off corners, both timed from the slow-select Liberty.
fn slow_context() -> Context {
    Context {
        corners: vec![corner("typ_1p20V_25C", 1.2), corner("slow_1p08V_125C", 1.08)],
    }
}

#[test]
fn corner_param_tells_the_supplies_apart_in_either_order() {
    let ctx = slow_context();
    assert_eq!(ctx.corner_param().unwrap(), ".param corner = {vdd < 1.14 ? 1 : 0}");
    let reversed = Context {
        corners: vec![corner("slow_1p08V_125C", 1.08), corner("typ_1p20V_25C", 1.2)],
    };
    assert_eq!(reversed.corner_param().unwrap(), ".param corner = {vdd < 1.14 ? 0 : 1}");
    let three = Context {
        corners: vec![corner("typ", 1.2), corner("slow", 1.08), corner("fast", 1.32)],
    };
    assert_eq!(three.corner_param().unwrap(), ".param corner = {vdd < 1.14 ? 1 : vdd < 1.26 ? 0 : 2}");
}

#[test]
fn corner_param_refuses_equal_supplies() {
    let ctx = Context {
        corners: vec![corner("typ_1p20V_25C", 1.2), corner("typ_1p20V_125C", 1.2)],
    };
    let message = ctx.corner_param().unwrap_err();
    assert!(message.contains("share a supply"), "{message}");
    assert!(Context { corners: Vec::new() }.corner_param().is_err());
}

#[test]
fn pick_names_a_value_for_each_corner() {
    let ctx = slow_context();
    assert_eq!(ctx.pick(&["1.5n".into(), "1.5n".into()]), "1.5n");
    assert_eq!(ctx.pick(&["1.5n".into(), "2n".into()]), "{corner == 0 ? 1.5n : 2n}");
    assert_eq!(
        ctx.pick(&["1n".into(), "2n".into(), "3n".into()]),
        "{corner == 0 ? 1n : corner == 1 ? 2n : 3n}"
    );
}

#[test]
fn gap_takes_the_slowest_moved_pin_in_either_order() {
    let ctx = slow_context();
    let cell = ours("mux4_base_x2");
    let gap = |pins: &[&str]| ctx.gap(&cell, 0, &names(pins)).unwrap();
    let (slow, fast) = (gap(&["S1"]), gap(&["A0"]));
    assert!(slow > 4.0 && fast < 1.0, "{slow} {fast}");
    assert_eq!(gap(&["S1", "A0"]), slow);
    assert_eq!(gap(&["A0", "S1"]), slow);
    assert_eq!(gap(&["A0", "S0"]), gap(&["S0"]));
    assert_eq!(gap(&["S0", "A0"]), gap(&["S0"]));
    assert!(gap(&["S0"]) > fast, "S0's arc is the slower of the two fast ones");
    assert!(ctx.gap(&cell, 0, &names(&["SLEEP"])).is_err(), "a pin the Liberty lacks fails");
}

#[test]
fn switching_transient_takes_its_print_step_and_largest_step() {
    let deck = benches::switching_deck(&slow_context(), &ours("mux4_base_x2")).unwrap();
    let tran: Vec<&str> = deck.lines().filter(|l| l.starts_with("tran ")).collect();
    let expected = format!("tran {} $&eend 0 {}", benches::ns(benches::PRINT_STEP), benches::ns(benches::MAX_STEP));
    assert_eq!(tran, [expected.as_str()]);

    // Every random vector still gets several steps when nothing moves
    assert!(benches::PRINT_STEP < benches::MAX_STEP);
    assert!(benches::MAX_STEP * 4.0 <= benches::VECTOR_NS);
}

#[test]
fn gap_of_an_event_that_moves_no_pin_is_the_settling_time() {
    let ctx = slow_context();
    let gap = ctx.gap(&ours("mux4_base_x2"), 0, &[]).unwrap();
    assert_eq!(gap, benches::round_up(benches::SETTLE));
    assert!(gap > 0.0);
}

// A WALK WITH A SLOW ARC

/// The `.param eN` times of a switching deck, in ns.
fn event_times(deck: &str) -> Vec<f64> {
    let mut out = Vec::new();
    for line in deck.lines() {
        let Some(rest) = line.strip_prefix(".param e") else { continue };
        let Some((index, value)) = rest.split_once(" = ") else { continue };
        let Ok(index) = index.parse::<usize>() else { continue };
        assert_eq!(index, out.len(), "event times out of order at {line}");
        let ns = value
            .strip_suffix('n')
            .and_then(|v| v.parse::<f64>().ok())
            .unwrap_or_else(|| panic!("not one time for both corners: {line}"));
        out.push(ns);
    }
    out
}

/// Where a fast arc's event may end: the fast arcs' delays are at most 0.35 ns.
const SHORT_GAP: f64 = 1.0;

#[test]
fn slow_select_gets_a_long_gap_after_every_event_that_moves_it() {
    let ctx = slow_context();
    let cell = ours("mux4_base_x2");
    let drive = ctx.drive(&cell, 0, "S1").unwrap();
    let slow = ctx.corners[0]
        .ours
        .worst("mux4_base_x2", "X", "S1", &[Table::CellRise, Table::CellFall], drive.slew, drive.load, None)
        .unwrap();
    assert!(slow > 4.0, "{slow}");

    let deck = benches::switching_deck(&ctx, &cell).unwrap();
    let times = event_times(&deck);
    let windows = walk::windows(&cell).unwrap();
    let (events, first) = walk::events(&windows);
    assert_eq!(times.len(), events.len() + 1);

    let mut side_moves = 0;
    let mut own_edges = 0;
    for (i, event) in events.iter().enumerate() {
        let gap = times[i + 1] - times[i];
        if event.moved.iter().any(|p| p == "S1") {
            assert!(gap > slow, "event {i} moves {:?} and leaves {gap} ns", event.moved);
            let w = first.iter().rposition(|f| *f <= i).unwrap();
            if i < first[w] + windows[w].starts.len() {
                side_moves += 1;
            } else {
                own_edges += 1;
            }
        } else if event.moved.is_empty() {
            assert!(close(gap, benches::SETTLE), "event {i} moves nothing and leaves {gap} ns");
        } else {
            assert!(gap < SHORT_GAP, "event {i} moves {:?} and leaves {gap} ns", event.moved);
        }
    }

    // The slow pin moves as a side state as well as on its own edges
    assert_eq!(own_edges, 32);
    assert!(side_moves > 0);
}

// SIMULATIONS

const TYPICAL_VDD: f64 = 1.2;

fn kit() -> PathBuf {
    pdk_root().join("ihp-sg13g2")
}

fn extracted(cell: &str) -> PathBuf {
    let path = project().join(format!("build/extracted/{cell}.spice"));
    assert!(
        path.is_file(),
        "{} is missing: run `make gds lef && signoff extract signoff/usher.toml` first",
        path.display()
    );
    path
}

/// Runs a bench deck at the typical corner as signoff does: the kit's model sections, the
/// temperature, the supply and the cells' netlists ahead of the deck, whose title line goes.
/// Returns ngspice's output, and fails on a missing ngspice or a non-zero exit.
fn run_typical(name: &str, deck: &str, netlists: &[PathBuf]) -> String {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("study").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join(".spiceinit"), deck::spiceinit(&kit()).unwrap()).unwrap();

    let models = kit().join("libs.tech/ngspice/models");
    let mut text = String::from("* run at tt, 1.2 V, 25 C\n");
    for (file, section) in deck::model_sections("tt").unwrap() {
        text.push_str(&format!(".lib {} {section}\n", models.join(file).display()));
    }
    text.push_str(&format!(".temp 25\n.param vdd={TYPICAL_VDD}\n"));
    for netlist in netlists {
        text.push_str(&format!(".include {}\n", netlist.display()));
    }
    let body = deck.split_once('\n').map(|(_, rest)| rest).unwrap_or("");
    text.push_str(&body.replace("$ROOT", &project().display().to_string()));
    let run = dir.join("run.sp");
    std::fs::write(&run, &text).unwrap();

    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&run)
        .current_dir(&dir)
        .env("PDK_ROOT", pdk_root())
        .env("PDK", "ihp-sg13g2")
        .output()
        .unwrap_or_else(|e| panic!("cannot run ngspice: {e}"));
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    std::fs::write(dir.join("run.log"), &log).unwrap();
    assert!(output.status.success(), "ngspice failed on {}:\n{log}", run.display());
    log
}

/// The value of a printed or measured figure `name = value`.
fn figure(log: &str, name: &str) -> f64 {
    for line in log.lines() {
        let Some((key, value)) = line.split_once('=') else { continue };
        if key.trim() != name {
            continue;
        }
        let word = value.split_whitespace().next().unwrap_or("");
        return word.parse().unwrap_or_else(|_| panic!("{name} is not a number: {line}"));
    }
    panic!("the run printed no {name}:\n{log}");
}

fn errors(log: &str) -> Vec<&str> {
    log.lines().filter(|l| l.contains("Error")).collect()
}

// A BALANCED LATCH START

/// The latch state whose operating point is seeded off its rails: EN low, D low, 1 stored.
const SEEDED: usize = 3;

/// The latch bench with one state's .nodeset replaced.
fn reseeded(deck: &str, state: usize, q: &str, storage: &str) -> String {
    let prefix = format!(".nodeset v(q{state})=");
    let mut found = 0;
    let mut out = String::new();
    for line in deck.lines() {
        if line.starts_with(&prefix) {
            out.push_str(&format!(".nodeset v(q{state})={q} v(xdut{state}.db)={storage}\n"));
            found += 1;
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    assert_eq!(found, 1, "the bench has one .nodeset for state {state}");
    out
}

#[test]
fn latch_seeded_at_mid_rail_is_off_its_rail() {
    let netlist = extracted("cfglat_base");
    let cell = ours("cfglat_base");
    let Kind::Latch { storage, .. } = &cell.kind else { panic!("cfglat_base is not a latch") };
    assert_eq!(storage, "db");
    let deck = benches::study_deck(&cell).unwrap();
    assert!(deck.contains(&format!(".nodeset v(q{SEEDED})={{vdd}} v(xdut{SEEDED}.db)=0")), "state {SEEDED} is seeded at 1");

    let written = run_typical("latch_written", &deck, &[netlist.clone()]);
    assert_eq!(errors(&written), Vec::<&str>::new());
    let settled = figure(&written, "static_active_nw");
    assert!(settled > 0.0 && settled < 10.0, "static_active_nw = {settled}");

    let balanced = run_typical("latch_mid_rail", &reseeded(&deck, SEEDED, "{vdd/2}", "{vdd/2}"), &[netlist]);
    let found = errors(&balanced);
    for what in ["Q", "storage node"] {
        let expected = format!("Error: state {SEEDED} {what} is off its rail");
        assert!(found.iter().any(|l| l.trim() == expected), "no {expected:?} in {found:?}");
    }
    assert!(found.iter().all(|l| l.contains(&format!("state {SEEDED} "))), "{found:?}");

    // The balanced loop draws a crowbar current, so the mean static power rises by orders
    let balanced_power = figure(&balanced, "static_active_nw");
    println!("static_active_nw written {settled} nW, seeded at mid-rail {balanced_power} nW");
    assert!(balanced_power > 100.0 * settled);
}

// RETENTION DRIFT

const DRIFT_LOAD: f64 = 10e-15;

/// Y's own capacitance asleep, from an AC analysis of the sleeping cell at 1 MHz with Y held at
/// its rail: 3.84 fF with Y high (A=0, through X1 onto the header's drain) and 3.41 fF with Y
/// low (A=1, onto the footer's drain). Indexed like the retention cases.
const NODE_CAPACITANCE: [f64; 2] = [3.84e-15, 3.41e-15];

/// A drift within this share of I*t/C passes. It must stay under a third, so that neither twice
/// nor half the expected drift can pass, and above what the model leaves out: the charge that
/// the sleep edges couple onto Y through the narrow header and footer, which took about 7 % off
/// the drift. A reversed current drives Y into its rail, so its drift is near zero or negative.
const DRIFT_TOLERANCE: f64 = 0.25;

fn sleep_inverter() -> StudyCell {
    StudyCell {
        name: "sleep_inverter".into(),
        ports: names(&["A", "SLEEP", "SLEEP_B", "Y", "VDD", "VSS"]),
        output: "Y".into(),
        inputs: names(&["A"]),
        sleep: Some(("SLEEP".into(), "SLEEP_B".into())),
        function: Some("!A".into()),
        kind: Kind::Inverter,
        source: Source::Library,
        standby: Standby::Floats,
    }
}

/// The sleep inverter's retention bench with DRIFT_LOAD from Y to ground and the disturbing
/// current scaled by `scale`: each case's drift from its rail over the hold window, and kept.
fn drift_run(name: &str, scale: f64) -> (Vec<f64>, f64) {
    let cell = sleep_inverter();
    let deck = benches::study_deck(&cell).unwrap();
    let instance = "xdut a sleep sleep_b y vdd 0 sleep_inverter\n";
    assert!(deck.contains(instance), "no instance line in:\n{deck}");
    let mut text = deck.replace(instance, &format!("{instance}cdrift y 0 {DRIFT_LOAD:e}\n"));
    if scale != 1.0 {
        let current = format!("{:e}", benches::HOLD_CURRENT);
        let line = text.lines().find(|l| l.starts_with("ihold ")).expect("an ihold line").to_string();
        let scaled = line
            .replace(&format!("-{current}"), "NEGATIVE")
            .replace(&current, &format!("{:e}", scale * benches::HOLD_CURRENT))
            .replace("NEGATIVE", &format!("{:e}", -scale * benches::HOLD_CURRENT));
        assert_ne!(scaled, line);
        text = text.replace(&line, &scaled);
    }
    let log = run_typical(name, &text, &[cases().join("sleep_inverter.spice")]);
    assert_eq!(errors(&log), Vec::<&str>::new());
    let drifts = benches::retention_cases(&cell)
        .unwrap()
        .iter()
        .enumerate()
        .map(|(c, case)| {
            let extreme = figure(&log, &format!("r{c}_hold"));
            if case.data { TYPICAL_VDD - extreme } else { extreme }
        })
        .collect();
    (drifts, figure(&log, "kept"))
}

/// The drift that the current alone gives: I over the whole time asleep, into DRIFT_LOAD and Y's
/// own capacitance.
fn expected_drift(case: usize) -> f64 {
    let (sleep, wake, _, _) = benches::retention_times();
    benches::HOLD_CURRENT * (wake - sleep) * 1e-9 / (DRIFT_LOAD + NODE_CAPACITANCE[case])
}

fn drift_agrees(drift: f64, case: usize) -> bool {
    (drift / expected_drift(case) - 1.0).abs() <= DRIFT_TOLERANCE
}

#[test]
fn floating_output_drifts_by_current_times_time_over_capacitance() {
    let cases = benches::retention_cases(&sleep_inverter()).unwrap();
    assert_eq!(cases.iter().map(|c| (c.levels["A"], c.data)).collect::<Vec<_>>(), vec![(false, true), (true, false)]);

    let (drifts, kept) = drift_run("drift", 1.0);
    for (c, drift) in drifts.iter().enumerate() {
        println!("case {c}: drift {drift:.4} V, I*t/C {:.4} V", expected_drift(c));
        assert!(drift_agrees(*drift, c), "case {c} drifted {drift} V against {} V", expected_drift(c));
    }
    assert_eq!(kept, 0.0, "a drift of a sixth of the supply is off the rail");

    // The tolerance tells a doubled or reversed current apart
    let (doubled, _) = drift_run("drift_doubled", 2.0);
    let (reversed, _) = drift_run("drift_reversed", -1.0);
    for c in 0..2 {
        println!("case {c}: doubled {:.4} V, reversed {:.4} V", doubled[c], reversed[c]);
        assert!(!drift_agrees(doubled[c], c), "case {c} passed at twice the current: {}", doubled[c]);
        assert!(!drift_agrees(reversed[c], c), "case {c} passed with the current reversed: {}", reversed[c]);
    }
}

#[test]
fn ngspice_cpu_agrees_with_the_processor_time_of_its_ngspice() {
    use usher::characterise::pool::{Job, Slots, run};
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let script = root.join("tools/ngspice_cpu");
    let job = Job {
        label: "ngspice_cpu".into(),
        dir: PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("ngspice-cpu-{}", std::process::id())),
        deck: format!(
            "ngspice_cpu check\nv1 a 0 PULSE(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 300n\nshell {}\n.endc\n.end\n",
            script.display()
        ),
        outputs: Vec::new(),
    };
    let done = run(&job, "set num_threads=1\n", &Slots::new(1), Path::new("ngspice")).unwrap();
    let printed: f64 = done
        .log
        .lines()
        .find_map(|l| l.strip_prefix("cpu_seconds = "))
        .unwrap_or_else(|| panic!("no cpu_seconds line in\n{}", done.log))
        .trim()
        .parse()
        .unwrap();
    // The line is printed before ngspice tears down, and the clock ticks are 10 ms
    let measured = done.cpu.as_secs_f64();
    assert!(measured > 0.5, "the deck ran too briefly to compare: {measured} s");
    assert!(
        (printed - measured).abs() <= 0.05 * measured + 0.05,
        "ngspice_cpu printed {printed} s, wait4 gave {measured} s"
    );
    let _ = std::fs::remove_dir_all(&job.dir);
}

#[test]
fn ngspice_cpu_fails_outside_ngspice() {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tools/ngspice_cpu");
    let done = Command::new(&script).output().unwrap();
    assert!(!done.status.success());
    assert!(String::from_utf8_lossy(&done.stderr).contains("no ngspice"));
    assert!(!String::from_utf8_lossy(&done.stdout).contains("cpu_seconds"));
}
