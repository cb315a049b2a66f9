use crate::common;

use std::collections::BTreeMap;

use usher::characterise::cells::{self, CellSpec};
use usher::characterise::config::Config;
use usher::characterise::logic::{Expr, State};
use usher::characterise::pins::{self, PinGroup, Standing, cubes, groups};
use usher::characterise::wave::{Edge, Waves};
use usher::characterise::planned_runs;

use common::*;

fn config() -> Config {
    Config::load(&project().join("signoff/usher.toml")).unwrap()
}

fn spec(name: &str) -> CellSpec {
    cells::spec(name).unwrap()
}

fn whens(cell: &str, pin: &str) -> Vec<String> {
    groups(&spec(cell), &config())
        .unwrap()
        .into_iter()
        .filter(|g| g.pin == pin)
        .map(|g| g.when)
        .collect()
}

fn state(pairs: &[(&str, bool)]) -> State {
    pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect()
}

// GROUPS

#[test]
fn mux4_base_s0_groups_are_the_kits() {
    let mut got = whens("mux4_base_x2", "S0");
    got.sort();
    assert_eq!(got, ["!A0 & !A1 & !S1", "!A2 & !A3 & S1", "A0 & A1 & !S1", "A2 & A3 & S1"]);
}

#[test]
fn mux4_base_a0_groups_fix_the_selected_input() {
    let mut got = whens("mux4_base_x2", "A0");
    got.sort();
    assert_eq!(
        got,
        [
            "!A1 & S0 & !S1",
            "!A2 & !S0 & S1",
            "!A3 & S0 & S1",
            "A1 & S0 & !S1",
            "A2 & !S0 & S1",
            "A3 & S0 & S1"
        ]
    );
    let function = Expr::parse(cells::MUX4_FUNCTION).unwrap();
    for g in groups(&spec("mux4_base_x2"), &config()).unwrap() {
        for level in [false, true] {
            let mut s = g.state.clone();
            s.insert(g.pin.to_string(), level);
            assert_eq!(function.eval(&s).unwrap(), g.output, "{} when {}", g.pin, g.when);
        }
    }
}

#[test]
fn latch_groups_are_d_with_en_low_and_en_with_d_at_q() {
    let mut d = whens("cfglat_base", "D");
    d.sort();
    assert_eq!(d, ["!EN & !Q", "!EN & Q"]);
    let mut en = whens("cfglat_base", "EN");
    en.sort();
    assert_eq!(en, ["!D & !Q", "D & Q"]);
}

#[test]
fn sleep_cells_name_both_sleep_pins_awake_and_give_the_sleep_pins_none() {
    for cell in ["mux4_sleepystack_x2", "mux4_sleep_x2", "mux4_zigzag_x2"] {
        let all = groups(&spec(cell), &config()).unwrap();
        assert_eq!(all.len(), 32, "{cell}");
        assert!(all.iter().all(|g| g.when.starts_with("!SLEEP & SLEEP_B & ")), "{cell}");
        assert!(all.iter().all(|g| g.pin != "SLEEP" && g.pin != "SLEEP_B"), "{cell}");
    }
    assert!(groups(&spec("inv_x1"), &config()).unwrap().is_empty());
}

#[test]
fn sleepy_latch_groups_are_the_base_latchs_awake() {
    let base = groups(&spec("cfglat_base"), &config()).unwrap();
    let sleepy = groups(&spec("cfglat_sleepystack"), &config()).unwrap();
    assert_eq!(sleepy.len(), base.len());
    for (b, s) in base.iter().zip(&sleepy) {
        assert_eq!((s.pin, &s.cube, &s.state, s.output), (b.pin, &b.cube, &b.state, b.output));
        assert_eq!(s.when, format!("!SLEEP & SLEEP_B & {}", b.when));
    }
    assert!(sleepy.iter().all(|g| g.pin != "SLEEP" && g.pin != "SLEEP_B"));
    // Every stimulus holds the sleep pins awake throughout
    for g in &sleepy {
        let (t, edges) = pins::stimulus(&spec("cfglat_sleepystack"), g, 0.3, 1.2).unwrap();
        assert_eq!(edges.len(), 2, "{}", g.when);
        for (pin, level) in [("SLEEP", 0.0), ("SLEEP_B", 1.2)] {
            let wave = &t.waves.iter().find(|(p, _)| p == pin).unwrap().1;
            assert!(wave.iter().all(|(_, v)| *v == level), "{} {pin}: {wave:?}", g.when);
        }
    }
}

#[test]
fn legal_removes_the_states_it_forbids() {
    // A legal that holds S1 low leaves S0 the two groups under !S1
    let mut c = config();
    c.legal.retain(|(name, _)| name != "mux4_base_x2");
    c.legal.push(("mux4_base_x2".into(), Expr::parse("!S1").unwrap()));
    let s0: Vec<String> = groups(&spec("mux4_base_x2"), &c)
        .unwrap()
        .into_iter()
        .filter(|g| g.pin == "S0")
        .map(|g| g.when)
        .collect();
    assert_eq!(s0.len(), 2, "{s0:?}");
    assert!(s0.iter().all(|w| w.contains("A0") && w.contains("A1")), "{s0:?}");
}

/// The cover with the fewest cubes wins, whichever pin comes first.
#[test]
fn cubes_take_the_fewest_in_both_orders() {
    // Output stands at B where A is 1 and moves where A is 0 and B is 0 (C free)
    let standing = |s: &State| -> Result<Standing, String> {
        Ok(match (s["A"], s["B"]) {
            (true, b) => Standing::At(b),
            (false, true) => Standing::At(true),
            (false, false) => Standing::Moves,
        })
    };
    for order in [["A", "B", "C"], ["C", "B", "A"]] {
        let got = cubes(&order, &standing).unwrap();
        assert_eq!(got.len(), 2, "{order:?}: {got:?}");
        assert!(got.contains(&state(&[("B", true)])), "{order:?}: {got:?}");
        assert!(got.contains(&state(&[("A", true), ("B", false)])), "{order:?}: {got:?}");
    }
    // A tie goes to the earlier pin
    let xnor = |s: &State| -> Result<Standing, String> { Ok(Standing::At(s["A"] == s["B"])) };
    assert_eq!(cubes(&["A", "B"], &xnor).unwrap()[0].keys().next().map(String::as_str), Some("A"));
    assert!(cubes(&["B", "A"], &xnor).unwrap().len() == 4);
}

// MEASUREMENT

fn group(output: bool) -> PinGroup {
    PinGroup {
        pin: "S0",
        cube: State::new(),
        when: "A0 & A1 & !S1".into(),
        state: state(&[("A0", output), ("A1", output), ("A2", false), ("A3", false), ("S1", false)]),
        output,
    }
}

/// A transient as ngspice writes it: X flat at `x` with one excursion to `peak` at 1.5 ns, the
/// supply drawing 1 uA static and 101 uA from 0.2 to 0.3 ns and from 1.2 to 1.3 ns.
fn waves(x: f64, peak: f64) -> String {
    let mut text = String::new();
    for k in 0..=200 {
        let t = k as f64 * 0.01e-9;
        let busy = (0.2e-9..0.3e-9).contains(&t) || (1.2e-9..1.3e-9).contains(&t);
        let i = if busy { -101e-6 } else { -1e-6 };
        let v = if (t - 1.5e-9).abs() < 1e-15 { peak } else { x };
        text += &format!("{t:e} {v:e} {i:e}\n");
    }
    text
}

fn edges() -> Vec<pins::PinEdge> {
    vec![
        pins::PinEdge { edge: Edge::Rise, start: 0.1e-9, end: 1.1e-9 },
        pins::PinEdge { edge: Edge::Fall, start: 1.1e-9, end: 1.99e-9 },
    ]
}

#[test]
fn energy_is_the_supply_less_static_power() {
    let names = ["v(x)", "i(vvdd)"];
    let w = Waves::parse(&waves(1.2, 1.2), &names).unwrap();
    let (rise, fall) = pins::measure(&spec("mux4_base_x2"), &group(true), &edges(), &w, 1.2).unwrap();
    // 100 uA over 0.1 ns at 1.2 V, to within the trapezoids at the steps
    for e in [rise, fall] {
        assert!((e - 12e-15).abs() < 1.3e-15, "{e}");
    }
}

#[test]
fn an_output_that_crosses_half_the_supply_fails() {
    let names = ["v(x)", "i(vvdd)"];
    let spec = spec("mux4_base_x2");
    // just past 50 % and just short of it, standing high and standing low
    let past = Waves::parse(&waves(1.2, 0.59), &names).unwrap();
    assert!(pins::measure(&spec, &group(true), &edges(), &past, 1.2).is_err());
    let short = Waves::parse(&waves(1.2, 0.61), &names).unwrap();
    assert!(pins::measure(&spec, &group(true), &edges(), &short, 1.2).is_ok());
    let past = Waves::parse(&waves(0.0, 0.61), &names).unwrap();
    assert!(pins::measure(&spec, &group(false), &edges(), &past, 1.2).is_err());
    let short = Waves::parse(&waves(0.0, 0.59), &names).unwrap();
    assert!(pins::measure(&spec, &group(false), &edges(), &short, 1.2).is_ok());
}

#[test]
fn a_missing_or_garbled_sample_fails() {
    let spec = spec("mux4_base_x2");
    // no supply current
    let w = Waves::parse(&waves(1.2, 1.2), &["v(x)", "i(vx)"]).unwrap();
    assert!(pins::measure(&spec, &group(true), &edges(), &w, 1.2).is_err());
    // a window past the transient's end
    let w = Waves::parse(&waves(1.2, 1.2), &["v(x)", "i(vvdd)"]).unwrap();
    let mut long = edges();
    long[1].end = 2.01e-9;
    assert!(pins::measure(&spec, &group(true), &long, &w, 1.2).is_err());
    // one edge only
    assert!(pins::measure(&spec, &group(true), &edges()[..1], &w, 1.2).is_err());
    // garbled text
    assert!(Waves::parse("0 1.2 x\n", &["v(x)", "i(vvdd)"]).is_err());
    // a slew with no sample
    let mut samples = BTreeMap::new();
    for i in 0..5 {
        samples.insert((0, i), (1e-15, 2e-15));
    }
    assert!(pins::tables(1, &samples, 5).is_ok());
    samples.remove(&(0, 3));
    assert!(pins::tables(1, &samples, 5).is_err());
    assert!(pins::tables(2, &samples, 5).is_err());
}

#[test]
fn the_energy_run_is_planned_once_per_cell_that_has_groups() {
    let c = config();
    for (cell, groups_expected) in [("mux4_base_x2", 32), ("cfglat_base", 4), ("inv_x1", 0)] {
        assert_eq!(groups(&spec(cell), &c).unwrap().len(), groups_expected, "{cell}");
    }
    // inv_x1's A moves Y in every state, so it takes no energy run
    assert_eq!(planned_runs(&spec("inv_x1"), &c).unwrap(), 6);
}
