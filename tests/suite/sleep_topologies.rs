use crate::common;

use std::path::PathBuf;

use usher::characterise::arcs::{self, Arc, Drive, Mode, StateEdge, Stimulus};
use usher::characterise::cells::{self, CellSpec, MUX4_FUNCTION};
use usher::characterise::config::{Config, Corner};
use usher::characterise::deck::{Bench, Hold, Pwl, Transient};
use usher::characterise::liberty::{Sense, TimingType};
use usher::characterise::logic::{Expr, State};
use usher::characterise::wave::{self, Edge, KIT_THRESHOLDS, Waves};
use usher::characterise::{leakage_states, planned_runs, sleep_notes};

use common::*;

const VDD: f64 = 1.2;
const PS: f64 = 1e-12;
const ZIGZAG_LEGAL: &str = "(SLEEP ^ SLEEP_B) & (!SLEEP | !(A0 | A1 | A2 | A3 | S0 | S1))";

fn config() -> Config {
    Config::load(&project().join("signoff/usher.toml")).unwrap()
}

/// The project's configuration with one cell's `legal` replaced.
fn config_with(cell: &str, legal: &str) -> Config {
    let mut config = config();
    config.legal.retain(|(name, _)| name != cell);
    config.legal.push((cell.to_string(), Expr::parse(legal).unwrap()));
    config
}

fn spec(name: &str) -> CellSpec {
    cells::spec(name).unwrap()
}

fn three_state_arc(plan: &[Arc], kind: TimingType) -> &Arc {
    plan.iter()
        .find(|a| a.kind == kind)
        .unwrap_or_else(|| panic!("no {kind:?} arc"))
}

/// MUX4_FUNCTION of a state of the logic inputs, awake.
fn awake_value(state: &State) -> bool {
    let mut s = state.clone();
    s.insert("SLEEP".into(), false);
    s.insert("SLEEP_B".into(), true);
    Expr::parse(MUX4_FUNCTION).unwrap().eval(&s).unwrap()
}

fn logic_state(high: &[&str]) -> State {
    spec("mux4_sleep_x2")
        .logic_inputs()
        .iter()
        .map(|p| (p.to_string(), high.contains(p)))
        .collect()
}

fn at(pwl: &Pwl, t: f64) -> f64 {
    let (times, values): (Vec<f64>, Vec<f64>) = pwl.iter().copied().unzip();
    wave::value_at(&times, &values, t)
}

fn wave_of<'a>(transient: &'a Transient, pin: &str) -> &'a Pwl {
    &transient.waves.iter().find(|(p, _)| p == pin).unwrap().1
}

// ZIGZAG

#[test]
fn the_zigzag_legal_leaves_awake_arcs_and_the_sleep_vector_alone_asleep() {
    let config = config();
    assert_eq!(
        config.legal("mux4_zigzag_x2"),
        Some(&Expr::parse(ZIGZAG_LEGAL).unwrap())
    );
    let spec = spec("mux4_zigzag_x2");
    let plan = arcs::plan(&spec, &config).unwrap();
    let related: Vec<&str> = plan.iter().map(|a| a.related).collect();
    assert_eq!(related, spec.logic_inputs());
    for arc in &plan {
        assert_eq!(arc.mode, Mode::Awake, "{}", arc.label());
        assert_eq!(arc.kind, TimingType::Combinational, "{}", arc.label());
        assert_eq!(arc.when.as_deref(), Some("!SLEEP & SLEEP_B"), "{}", arc.label());
    }

    let states = leakage_states(&spec, config.legal(spec.name)).unwrap();
    assert_eq!(states.len(), 64 + 1);
    let asleep: Vec<&State> = states.iter().filter(|s| s["SLEEP"]).collect();
    assert_eq!(asleep.len(), 1);
    assert!(!asleep[0]["SLEEP_B"]);
    assert!(spec.logic_inputs().iter().all(|p| !asleep[0][*p]), "{:?}", asleep[0]);
    assert!(states.iter().filter(|s| !s["SLEEP"]).all(|s| s["SLEEP_B"]));
    assert!(spec.three_state().is_none());
}

#[test]
fn without_the_all_low_term_the_zigzag_would_have_asleep_arcs() {
    let spec = spec("mux4_zigzag_x2");
    let paired = config_with(spec.name, "SLEEP ^ SLEEP_B");
    let plan = arcs::plan(&spec, &paired).unwrap();
    let asleep: Vec<&Arc> = plan.iter().filter(|a| a.mode == Mode::Asleep).collect();
    assert_eq!(asleep.len(), spec.logic_inputs().len());
    assert!(asleep.iter().all(|a| a.when.as_deref() == Some("SLEEP & !SLEEP_B")));
    assert_eq!(leakage_states(&spec, paired.legal(spec.name)).unwrap().len(), 128);

    // The term alone is what removes them: the project's legal differs from this one only by it
    let runs = |c: &Config| planned_runs(&spec, c).unwrap();
    assert_eq!(runs(&paired) - runs(&config()), asleep.len() * (2 + arcs::asleep_grid().slews.len()));
}

// SLEEP

#[test]
fn the_sleep_mux_plans_three_state_arcs_and_no_asleep_ones() {
    let config = config();
    assert_eq!(
        config.legal("mux4_sleep_x2"),
        Some(&Expr::parse("SLEEP ^ SLEEP_B").unwrap())
    );
    let spec = spec("mux4_sleep_x2");
    assert_eq!(spec.three_state().as_deref(), Some("SLEEP & !SLEEP_B"));
    let plan = arcs::plan(&spec, &config).unwrap();
    assert!(plan.iter().all(|a| a.mode != Mode::Asleep));

    let combinational: Vec<&Arc> = plan.iter().filter(|a| a.kind == TimingType::Combinational).collect();
    assert_eq!(combinational.len(), spec.logic_inputs().len());
    for arc in &combinational {
        assert_eq!(arc.when.as_deref(), Some("!SLEEP & SLEEP_B"), "{}", arc.label());
        assert_eq!(arc.drive, Drive::Toggle);
        assert!(arcs::partner(&spec, arc).is_none());
    }

    let enable = three_state_arc(&plan, TimingType::ThreeStateEnable);
    let disable = three_state_arc(&plan, TimingType::ThreeStateDisable);
    assert_eq!(plan.len(), combinational.len() + 2);
    assert_eq!((enable.related, enable.sense, enable.when.as_deref()), ("SLEEP", Sense::Negative, None));
    assert_eq!((disable.related, disable.sense, disable.when.as_deref()), ("SLEEP", Sense::Positive, None));
    assert_eq!((enable.drive.clone(), disable.drive.clone()), (Drive::Wake, Drive::Sleep));
    assert_eq!(arcs::partner(&spec, enable), Some(("SLEEP_B", Sense::Positive)));
    assert_eq!(arcs::partner(&spec, disable), Some(("SLEEP_B", Sense::Negative)));
    assert_eq!((enable.label(), disable.label()), ("SLEEP-X.enable".into(), "SLEEP-X.disable".into()));

    // Leakage at every legal vector, awake and asleep
    let states = leakage_states(&spec, config.legal(spec.name)).unwrap();
    assert_eq!(states.len(), 128);
    assert_eq!(states.iter().filter(|s| s["SLEEP"]).count(), 64);
}

#[test]
fn no_other_cell_floats() {
    let config = config();
    for name in ["inv_x1", "mux4_base_x2", "mux4_stack_x2", "mux4_zigzag_x2", "mux4_sleepystack_x2", "cfglat_base"] {
        let spec = spec(name);
        assert!(spec.three_state().is_none(), "{name}");
        let plan = arcs::plan(&spec, &config).unwrap();
        assert!(plan.iter().all(|a| !a.three_state()), "{name}");
    }
}

#[test]
fn the_enable_side_states_split_by_output_edge() {
    let spec = spec("mux4_sleep_x2");
    let plan = arcs::plan(&spec, &config()).unwrap();
    let enable = three_state_arc(&plan, TimingType::ThreeStateEnable);
    assert_eq!(enable.states.len(), 64);
    assert!(enable.states.iter().all(|s| s.len() == 6 && !s.contains_key("SLEEP")));
    let (rise, fall) = arcs::states_by_edge(&spec, enable).unwrap();
    assert_eq!((rise.len(), fall.len()), (32, 32));
    assert!(rise.iter().all(|&n| awake_value(&enable.states[n])));
    assert!(fall.iter().all(|&n| !awake_value(&enable.states[n])));

    // A disable's rise table is 0 to z, so it takes the states that leave X low
    let disable = three_state_arc(&plan, TimingType::ThreeStateDisable);
    let (rise, fall) = arcs::states_by_edge(&spec, disable).unwrap();
    assert_eq!((rise.len(), fall.len()), (32, 32));
    assert!(rise.iter().all(|&n| !awake_value(&disable.states[n])));
    assert!(fall.iter().all(|&n| awake_value(&disable.states[n])));

    // A state that legal allows awake only is no side state
    let config = config_with(spec.name, "(SLEEP ^ SLEEP_B) & (!SLEEP | !A0)");
    let plan = arcs::plan(&spec, &config).unwrap();
    let enable = three_state_arc(&plan, TimingType::ThreeStateEnable);
    assert_eq!(enable.states.len(), 32);
    assert!(enable.states.iter().all(|s| !s["A0"]));
}

#[test]
fn a_wake_pull_draws_x_from_the_rail_it_will_be_driven_to() {
    let spec = spec("mux4_sleep_x2");
    let plan = arcs::plan(&spec, &config()).unwrap();
    let enable = three_state_arc(&plan, TimingType::ThreeStateEnable);
    for (high, toward_ground) in [(&["A0"][..], true), (&[][..], false)] {
        let state = logic_state(high);
        let stim = arcs::stimulus(&spec, enable, &state, 0.3, 0.04, 2e-9, VDD).unwrap();
        let Hold::Pulled { to_ground, to_supply } = &stim.transient.hold else {
            panic!("a wake transient is pulled");
        };
        let middle = arcs::LEAD + arcs::PULL_TIME / 2.0;
        let (pulling, idle) = if toward_ground { (to_ground, to_supply) } else { (to_supply, to_ground) };
        assert!(at(pulling, middle) > 0.0, "high {high:?}");
        assert!(idle.iter().all(|p| p.1 == 0.0), "high {high:?}");
    }
}

#[test]
fn the_wake_pull_lets_go_before_the_edge() {
    let spec = spec("mux4_sleep_x2");
    let plan = arcs::plan(&spec, &config()).unwrap();
    let enable = three_state_arc(&plan, TimingType::ThreeStateEnable);
    let load = 0.04;
    let stim = arcs::stimulus(&spec, enable, &logic_state(&["A0"]), 0.3, load, 2e-9, VDD).unwrap();
    let Hold::Pulled { to_ground, .. } = &stim.transient.hold else {
        panic!("a wake transient is pulled");
    };
    let release = arcs::LEAD + arcs::PULL_TIME;
    let lag = arcs::PULL_TIME / 50.0;
    let siemens = arcs::PULL_STRENGTH * (load * 1e-12 + arcs::PULL_MARGIN) / arcs::PULL_TIME;
    assert!((at(to_ground, release - lag - 1e-15) - siemens).abs() < 1e-9 * siemens);
    assert!(at(to_ground, release - 1e-15) > 0.0);
    assert_eq!(at(to_ground, release + 1e-15), 0.0);
    assert_eq!(at(to_ground, stim.transient.stop), 0.0);

    // Both sleep pins move together, after the release
    let edges: Vec<(&str, Edge, f64)> = stim.events.iter().map(|e| (e.pin, e.edge, e.start)).collect();
    let start = release + arcs::RELEASE_GAP;
    assert_eq!(edges, [("SLEEP", Edge::Fall, start), ("SLEEP_B", Edge::Rise, start)]);
    assert_eq!(stim.events[0].measure, Some(Edge::Rise));
    assert_eq!(stim.events[1].measure, None);
    let sleep = wave_of(&stim.transient, "SLEEP");
    let sleep_b = wave_of(&stim.transient, "SLEEP_B");
    assert_eq!((at(sleep, start - 1e-15), at(sleep_b, start - 1e-15)), (VDD, 0.0));
    let done = start + stim.events[0].ramp + 1e-15;
    assert_eq!((at(sleep, done), at(sleep_b, done)), (0.0, VDD));
    assert_eq!(at(wave_of(&stim.transient, "A0"), start), VDD);
}

#[test]
fn pull_conductance_is_on_only_between_its_ends() {
    let pwl = arcs::pull_conductance(1e-9, 2e-9, 0.5);
    let lag = 1e-9 / 50.0;
    assert_eq!(at(&pwl, 1e-9 - 1e-15), 0.0);
    assert_eq!(at(&pwl, 1e-9 + lag), 0.5);
    assert_eq!(at(&pwl, 2e-9 - lag), 0.5);
    assert!(at(&pwl, 2e-9 - 1e-15) > 0.0);
    assert_eq!(at(&pwl, 2e-9), 0.0);
    assert_eq!(at(&pwl, 2e-9 + 1e-15), 0.0);
}

#[test]
fn a_disable_is_pulled_the_whole_time_toward_the_other_rail() {
    let spec = spec("mux4_sleep_x2");
    let plan = arcs::plan(&spec, &config()).unwrap();
    let disable = three_state_arc(&plan, TimingType::ThreeStateDisable);
    let stim = arcs::stimulus(&spec, disable, &logic_state(&["A0"]), 0.3, 0.04, 2e-9, VDD).unwrap();
    let Hold::Pulled { to_ground, to_supply } = &stim.transient.hold else {
        panic!("a disable transient is pulled");
    };
    assert!(to_ground.iter().all(|p| p.1 == arcs::DISABLE_PULL));
    assert!(to_supply.iter().all(|p| p.1 == 0.0));
    let edges: Vec<(&str, Edge)> = stim.events.iter().map(|e| (e.pin, e.edge)).collect();
    assert_eq!(edges, [("SLEEP", Edge::Rise), ("SLEEP_B", Edge::Fall)]);
    assert_eq!(stim.events[0].measure, Some(Edge::Fall));
    assert_eq!(at(wave_of(&stim.transient, "SLEEP"), 0.0), 0.0);
}

// MEASURES

/// A waveform on a 1 ps grid with SLEEP as the stimulus drives it and X as `x` gives it.
fn waves(stim: &Stimulus, x: impl Fn(f64) -> f64) -> Waves {
    let sleep = wave_of(&stim.transient, "SLEEP");
    let steps = (stim.transient.stop / PS).ceil() as usize;
    let time: Vec<f64> = (0..=steps).map(|k| k as f64 * PS).collect();
    Waves {
        names: vec!["v(sleep)".into(), "v(x)".into()],
        columns: vec![
            time.iter().map(|t| at(sleep, *t)).collect(),
            time.iter().map(|t| x(*t)).collect(),
        ],
        time,
    }
}

/// A straight ramp from `from` volts to `to` volts over [start, end].
fn ramp(t: f64, start: f64, end: f64, from: f64, to: f64) -> f64 {
    from + (to - from) * ((t - start) / (end - start)).clamp(0.0, 1.0)
}

fn measured(drive: TimingType, high: &[&str], x: impl Fn(f64, f64) -> f64) -> Result<StateEdge, String> {
    let spec = spec("mux4_sleep_x2");
    let plan = arcs::plan(&spec, &config()).unwrap();
    let arc = three_state_arc(&plan, drive);
    let stim = arcs::stimulus(&spec, arc, &logic_state(high), 0.3, 0.04, 2e-9, VDD).unwrap();
    let mid = stim.events[0].start + stim.events[0].ramp / 2.0;
    let w = waves(&stim, |t| x(t, mid));
    arcs::measure_three_state(&spec, arc, &stim, &w, VDD, KIT_THRESHOLDS)
}

#[test]
fn an_enable_is_timed_from_the_pulled_rail_and_may_be_early() {
    // X rises from 0 through 50 % 100 ps after SLEEP's mid-point, with a 20-80 % time of 60 ps
    let late = measured(TimingType::ThreeStateEnable, &["A0"], |t, mid| {
        ramp(t, mid + 50.0 * PS, mid + 150.0 * PS, 0.0, VDD)
    })
    .unwrap();
    assert!((late.delay - 100.0 * PS).abs() < 1.5 * PS, "{late:?}");
    assert!((late.transition.unwrap() - 60.0 * PS).abs() < 1.5 * PS, "{late:?}");

    // A slow edge turns the sleep devices on early, so X may pass 50 % first
    let early = measured(TimingType::ThreeStateEnable, &["A0"], |t, mid| {
        ramp(t, mid - 100.0 * PS, mid, 0.0, VDD)
    })
    .unwrap();
    assert!((early.delay + 50.0 * PS).abs() < 1.5 * PS, "{early:?}");
}

#[test]
fn an_enable_that_does_not_start_pulled_or_never_settles_fails() {
    let error = measured(TimingType::ThreeStateEnable, &["A0"], |t, mid| {
        ramp(t, mid, mid + 100.0 * PS, 0.5, VDD)
    })
    .unwrap_err();
    assert!(error.contains("not pulled"), "{error}");

    // Just past the settling limit at the window's end
    let error = measured(TimingType::ThreeStateEnable, &["A0"], |t, mid| {
        ramp(t, mid, mid + 100.0 * PS, 0.0, VDD * (1.0 - arcs::SETTLED) - 1e-3)
    })
    .unwrap_err();
    assert!(error.contains("not settled"), "{error}");

    let error = measured(TimingType::ThreeStateEnable, &["A0"], |_, _| 0.0).unwrap_err();
    assert!(error.contains("never rises"), "{error}");
}

#[test]
fn a_disable_is_the_time_to_move_a_tenth_of_the_supply() {
    // Held at 1.19 V, X falls 12 mV a ps from 30 ps after SLEEP's mid-point
    let held = 1.19;
    let result = measured(TimingType::ThreeStateDisable, &["A0"], |t, mid| {
        ramp(t, mid + 30.0 * PS, mid + 130.0 * PS, held, held - 1.2)
    })
    .unwrap();
    assert!((result.delay - 40.0 * PS).abs() < 1.5 * PS, "{result:?}");
    assert_eq!(result.transition, None);

    // Just short of a tenth of the supply
    let error = measured(TimingType::ThreeStateDisable, &["A0"], |t, mid| {
        ramp(t, mid, mid + 100.0 * PS, held, held - arcs::DISABLE_SHARE * VDD + 1e-3)
    })
    .unwrap_err();
    assert!(error.contains("never moves 10 %"), "{error}");

    // A cell that does not hold X within 10 % of its rail against the pull
    let error = measured(TimingType::ThreeStateDisable, &["A0"], |t, mid| {
        ramp(t, mid, mid + 100.0 * PS, 0.9 * VDD - 1e-3, 0.0)
    })
    .unwrap_err();
    assert!(error.contains("not held"), "{error}");
}

#[test]
fn three_state_picks_take_the_slower_state_in_either_order() {
    let grid = arcs::awake_grid();
    let mut samples = std::collections::BTreeMap::new();
    for (i, j) in grid.points() {
        let edge = |delay: f64| StateEdge {
            delay,
            transition: None,
        };
        samples.insert((0, i, j), edge(if i < 2 { 20.0 } else { 10.0 } * PS));
        samples.insert((1, i, j), edge(15.0 * PS));
    }
    for swept in [[0, 1], [1, 0]] {
        let entries = arcs::pick_edge_entries(&grid, &swept, &samples).unwrap();
        for (i, j) in grid.points() {
            assert_eq!(entries[&(i, j)].0, if i < 2 { 0 } else { 1 }, "at {i},{j}");
        }
    }
    samples.remove(&(1, 4, 0));
    let error = arcs::pick_edge_entries(&grid, &[0, 1], &samples).unwrap_err();
    assert!(error.contains("state 1") && error.contains("2.5074"), "{error}");
}

#[test]
fn candidates_of_negative_delays_keep_the_slowest() {
    // A wake at a slow edge: -100 ps is the slowest, -101.9 ps within 2 %, -102.1 ps past it
    let delays = |a: f64, b: f64, c: f64| vec![vec![a * PS], vec![b * PS], vec![c * PS]];
    assert_eq!(arcs::edge_candidates(&delays(-100.0, -101.9, -102.1), 0.02), [0, 1]);
    assert_eq!(arcs::edge_candidates(&delays(-102.1, -101.9, -100.0), 0.02), [1, 2]);
    assert_eq!(arcs::edge_candidates(&delays(-100.0, 50.0, -30.0), 0.02), [1]);
    assert_eq!(arcs::edge_candidates(&delays(-100.0, -100.5, -30.0), 0.0), [2]);
}

// DECKS

fn bench(name: &str) -> Bench {
    Bench {
        spec: spec(name),
        corner: Corner {
            name: "typ_1p20V_25C".into(),
            process: "tt".into(),
            vdd: VDD,
            temp: 25.0,
        },
        netlist: PathBuf::from("/nowhere/cell.spice"),
        kit: PathBuf::from("/nowhere/ihp-sg13g2"),
    }
}

fn transient(spec: &CellSpec, hold: Hold) -> Transient {
    Transient {
        waves: spec
            .inputs()
            .iter()
            .map(|p| (p.to_string(), vec![(0.0, 0.0), (1e-3, 0.0)]))
            .collect(),
        load: 1e-15,
        step: 1e-12,
        stop: 1e-9,
        max_step: 1e-10,
        hold,
    }
}

#[test]
fn a_pulled_deck_carries_the_pull_and_a_driven_one_drives_x() {
    let bench = bench("mux4_sleep_x2");
    let spec = &bench.spec;
    let pull = arcs::pull_conductance(0.1e-9, 1.1e-9, 1e-3);
    let none: Pwl = vec![(0.0, 0.0), (1e-3, 0.0)];
    let pulled = Hold::Pulled {
        to_ground: pull.clone(),
        to_supply: none.clone(),
    };
    let deck = bench
        .transients("pulled", &[transient(spec, pulled.clone()), transient(spec, pulled)], "t", &[])
        .unwrap();
    assert!(deck.contains("bpull x 0 i=v(pull0)*v(x)+v(pull1)*(v(x)-1.2000"), "{deck}");
    assert!(deck.contains("cload x 0 "), "{deck}");
    assert_eq!(deck.matches("alter @vpull0[pwl]").count(), 2, "{deck}");
    assert_eq!(deck.matches("alter @vpull1[pwl]").count(), 2, "{deck}");

    let driven = Hold::Driven(vec![(0.0, 0.0), (1e-9, VDD)]);
    let deck = bench
        .transients("driven", &[transient(spec, driven)], "t", &["i(vx)".into()])
        .unwrap();
    assert!(deck.contains("vx x 0 pwl("), "{deck}");
    assert!(!deck.contains("cload") && !deck.contains("bpull"), "{deck}");
    assert!(deck.contains("alter @vx[pwl]") && deck.contains(" i(vx)"), "{deck}");

    let free = bench.transients("free", &[transient(spec, Hold::Free)], "t", &[]).unwrap();
    assert!(free.contains("cload x 0 ") && !free.contains("pull") && !free.contains("vx x"), "{free}");
}

#[test]
fn a_deck_refuses_transients_held_two_ways() {
    let bench = bench("mux4_sleep_x2");
    let spec = &bench.spec;
    let pulled = Hold::Pulled {
        to_ground: vec![(0.0, 0.0), (1e-3, 0.0)],
        to_supply: vec![(0.0, 0.0), (1e-3, 0.0)],
    };
    for pair in [
        [transient(spec, Hold::Free), transient(spec, pulled.clone())],
        [transient(spec, pulled), transient(spec, Hold::Free)],
    ] {
        let error = bench.transients("mixed", &pair, "t", &[]).unwrap_err();
        assert!(error.contains("free") && error.contains("pulled"), "{error}");
    }
}

// NOTES AND GARBLED INPUT

#[test]
fn each_sleep_topology_has_its_own_note() {
    let zigzag = sleep_notes(&spec("mux4_zigzag_x2"), "X").join("\n");
    assert!(zigzag.contains("only with every data and select input"), "{zigzag}");
    assert!(zigzag.contains("where X is 0") && zigzag.contains("unknown"), "{zigzag}");
    assert!(!zigzag.contains("more slowly"), "{zigzag}");

    let sleep = sleep_notes(&spec("mux4_sleep_x2"), "X").join("\n");
    assert!(sleep.contains("X floats while SLEEP is high"), "{sleep}");
    assert!(sleep.contains("50 kohm pull") && sleep.contains("10 % of the supply"), "{sleep}");
    assert!(sleep.contains("measured asleep"), "{sleep}");

    assert_eq!(
        sleep_notes(&spec("mux4_sleepystack_x2"), "X"),
        ["SLEEP and SLEEP_B are complementary; the cell keeps its function asleep, more slowly"]
    );
    assert!(sleep_notes(&spec("mux4_stack_x2"), "X").is_empty());
    assert!(sleep_notes(&spec("mux4_base_x2"), "X").is_empty());
}

#[test]
fn a_legal_that_names_a_pin_the_cell_lacks_fails() {
    for (cell, legal, stranger) in [
        ("mux4_zigzag_x2", "(SLEEP ^ SLEEP_B) & (!SLEEP | !(A0 | A4))", "A4"),
        ("mux4_sleep_x2", "SLEEP ^ SLEEP_N", "SLEEP_N"),
        ("mux4_stack_x2", "!SLEEP", "SLEEP"),
        ("mux4_sleep_x2", "(SLEEP ^ SLEEP_B) & !X", "X"),
    ] {
        let config = config_with(cell, legal);
        let error = arcs::plan(&spec(cell), &config).unwrap_err();
        assert!(error.contains(cell) && error.contains(stranger), "{legal}: {error}");
        assert!(planned_runs(&spec(cell), &config).is_err(), "{legal}");
    }
}

#[test]
fn a_garbled_legal_fails_to_load() {
    let path = project().join("tests/cases/characterise/config/garbled_legal.toml");
    let error = Config::load(&path).unwrap_err();
    assert!(error.contains("cannot read"), "{error}");
}

#[test]
fn the_three_cells_are_described_by_topology() {
    use usher::circuit::Topology;
    for (name, topology, sleeps) in [
        ("mux4_stack_x2", Topology::Stack, false),
        ("mux4_sleep_x2", Topology::Sleep, true),
        ("mux4_zigzag_x2", Topology::Zigzag, true),
    ] {
        let spec = spec(name);
        assert_eq!(spec.topology, topology, "{name}");
        assert_eq!(spec.sleep.is_some(), sleeps, "{name}");
        assert!(matches!(
            spec.behaviour,
            cells::Behaviour::Combinational {
                output: "X",
                function: MUX4_FUNCTION
            }
        ));
    }
}
