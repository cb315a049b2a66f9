use crate::common;

use std::path::PathBuf;

use common::*;
use usher::characterise::logic::Expr;
use usher::study;
use usher::study::benches::{self, Context, Probe};
use usher::study::cells::{self, Kind, Levels, Standby, StudyCell, study_cell};
use usher::study::handcheck::*;
use usher::study::timing::Table;
use usher::study::walk;

const DRIVERS: [&str; 2] = ["buf_x4", "buf_x8"];

fn ours(name: &str) -> StudyCell {
    study_cell(name, "").unwrap_or_else(|e| panic!("{name}: {e}"))
}

fn kit() -> PathBuf {
    pdk_root().join("ihp-sg13g2")
}

/// Both sign-off corners with the committed Liberty.
fn committed() -> Context {
    study::context(&project().join("signoff/usher.toml"), &project(), &kit()).unwrap()
}

fn log(text: &str) -> Log {
    Log::parse(text, "case.log")
}

fn count(deck: &str, line: &str) -> usize {
    deck.lines().filter(|l| *l == line).count()
}

// CELLS

#[test]
fn one_input_cells_are_the_inverter_or_a_driver() {
    assert_eq!(cells::one_input_kind("inv", "!A", "A").unwrap(), Kind::Inverter);
    assert_eq!(cells::one_input_kind("buf", "A", "A").unwrap(), Kind::Driver);
    for constant in ["A | !A", "A & !A"] {
        let e = cells::one_input_kind("tie", constant, "A").unwrap_err();
        assert!(e.contains("neither follows nor inverts"), "{e}");
    }
    assert!(cells::one_input_kind("buf", "B", "A").is_err(), "a function of another pin fails");
}

#[test]
fn drivers_are_study_cells_that_stay_awake() {
    assert!(cells::STUDY_CELLS.contains(&"buf_x4") && cells::STUDY_CELLS.contains(&"buf_x8"));
    assert_eq!(ours("inv_x1").kind, Kind::Inverter);
    for name in DRIVERS {
        let cell = ours(name);
        assert_eq!(cell.kind, Kind::Driver, "{name}");
        assert_eq!((cell.inputs.clone(), cell.output.as_str()), (vec!["A".to_string()], "X"));
        assert_eq!(cell.standby, Standby::Awake);
        assert!(cell.sleep.is_none() && !cell.sleeps() && !cell.has_retention());
        assert_eq!(arc_pin(&cell).unwrap(), "A");
    }
}

#[test]
fn a_driver_has_an_instance_for_each_load() {
    let found: Vec<(String, usize)> = benches::probes(&ours("buf_x8")).into_iter().map(|p| (p.suffix, p.loads)).collect();
    assert_eq!(found, [("8".to_string(), 8), ("16".to_string(), 16)]);
    let driver = Probe { suffix: "16".into(), loads: 16 };
    assert_eq!(driver.figure("delay", "ps"), "delay_16_ps");
    assert_eq!(driver.figure("dynamic", "uw"), "dynamic_16_uw");
    let mux = &benches::probes(&ours("mux4_base_x2"))[0];
    assert_eq!((mux.figure("delay", "ps"), mux.loads), ("delay_ps".to_string(), benches::LOAD_INVERTERS));
    assert_eq!(arc_probe(&ours("buf_x4")).unwrap().loads, 16);
}

// STUDY DECK

#[test]
fn driver_study_deck_prints_its_static_power_and_nothing_asleep() {
    for name in DRIVERS {
        let deck = benches::study_deck(&ours(name)).unwrap();
        assert_eq!(count(&deck, "op"), 2, "{name}");
        assert_eq!(count(&deck, "va a 0 0"), 1);
        assert_eq!(count(&deck, &format!("xdut a x vdd 0 {name}")), 1);
        assert_eq!(count(&deck, "let awake[1] = -(v(vdd)*i(vvdd) + v(a)*i(va))"), 1);

        // The hand check's point is A = 1, the last of the two
        let lines: Vec<&str> = deck.lines().collect();
        let high = lines.iter().position(|l| *l == "alter va dc = $&supply").unwrap();
        let hand = lines.iter().position(|l| *l == "print hand_power").unwrap();
        assert!(hand > high);
        assert_eq!(hand_sources(&deck), ["vvdd", "va"]);

        assert_eq!(count(&deck, "print static_active_nw"), 1);
        for absent in ["vload", "tran ", "static_sleep_nw", "sleep_ratio", "load_sleep_nw", "kept", "held", "ihold", "hand_asleep"] {
            assert!(!deck.contains(absent), "{name}'s study deck holds {absent}");
        }
    }
}

// SWITCHING DECK

#[test]
fn driver_switching_deck_loads_each_instance_apart() {
    let ctx = committed();
    for name in DRIVERS {
        let deck = benches::switching_deck(&ctx, &ours(name)).unwrap();
        assert_eq!(deck.lines().filter(|l| l.starts_with("tran ")).count(), 1, "{name}");
        for n in benches::DRIVER_LOADS {
            assert_eq!(count(&deck, &format!("v{0} {0} 0 {{vdd}}", format!("vdd{n}"))), 1);
            assert_eq!(count(&deck, &format!("xdut{n} a{n} x{n} vdd{n} 0 {name}")), 1);
            assert_eq!(count(&deck, &format!("xdrive_a{n} a_drive a{n} vdrive 0 inv_x1")), 1);
            let loads = deck.lines().filter(|l| l.starts_with(&format!("xload{n}_")) && l.ends_with(" vload 0 inv_x1") && l.contains(&format!(" x{n} "))).count();
            assert_eq!(loads, n, "{name} into {n}");
            for figure in ["delay", "dynamic"] {
                let unit = if figure == "delay" { "ps" } else { "uw" };
                assert_eq!(count(&deck, &format!("print {figure}_{n}_{unit}")), 1, "{name} {figure} {n}");
            }
            assert_eq!(count(&deck, &format!("meas tran q_vvdd{n} integ i(vvdd{n}) from=$&ewalk to=$&eend")), 1);
            assert_eq!(count(&deck, &format!("print x_rises_{n} x_falls_{n}")), 1);
        }
        assert_eq!(deck.lines().filter(|l| l.starts_with("xload")).count(), 24);
        assert_eq!(count(&deck, "vload vload 0 {vdd}"), 1);
        assert_eq!(count(&deck, "vvdd vdd 0 {vdd}"), 0, "every instance has a supply of its own");
        for absent in ["print delay_ps", "data_delay", "dynamic_uw", "sleep"] {
            assert!(!deck.contains(absent), "{name}'s switching deck holds {absent}");
        }
        let end = format!(".param eend = {{ewalk+{}}}", benches::ns(benches::DRIVER_VECTORS as f64 * benches::VECTOR_NS));
        assert_eq!(count(&deck, &end), 1);
        assert!(deck.contains(&format!("meas tran xs{}_16 ", benches::DRIVER_VECTORS)));
        assert!(!deck.contains(&format!("meas tran xs{}_16 ", benches::DRIVER_VECTORS + 1)));
    }
}

#[test]
fn driver_walk_is_timed_at_its_largest_load() {
    let ctx = committed();
    for c in 0..ctx.corners.len() {
        let c_inv = ctx.c_inv(c).unwrap();
        assert_eq!(ctx.drive(&ours("mux4_base_x2"), c, "A0").unwrap().load, 3.0 * c_inv);
        let cell = ours("buf_x8");
        let d = ctx.drive(&cell, c, "A").unwrap();
        assert_eq!(d.load, 16.0 * c_inv);

        // Each edge's gap covers the driver and the cell's slowest delay and transition there
        let lookup = ctx.lookup(&cell, c);
        let at = |tables: &[Table]| lookup.worst("buf_x8", "X", "A", tables, d.slew, 16.0 * c_inv, None).unwrap();
        let delay = at(&[Table::CellRise, Table::CellFall]);
        let transition = at(&[Table::RiseTransition, Table::FallTransition]);
        let expected = benches::round_up(d.driver + benches::GAP_MARGIN * (delay + transition) + benches::SETTLE);
        assert_eq!(ctx.gap(&cell, c, &["A".to_string()]).unwrap(), expected);

        // Timed at three C_inv, as every other cell, the gap would be shorter
        let three = |tables: &[Table]| lookup.worst("buf_x8", "X", "A", tables, d.slew, 3.0 * c_inv, None).unwrap();
        let shorter = benches::round_up(
            d.driver + benches::GAP_MARGIN * (three(&[Table::CellRise, Table::CellFall]) + three(&[Table::RiseTransition, Table::FallTransition])) + benches::SETTLE,
        );
        assert!(expected > shorter, "{expected} {shorter}");
    }
}

#[test]
fn the_generated_section_reports_each_driver_figure() {
    let cells = study::study_cells(&kit()).unwrap();
    let section = study::bench_section(&cells, &[]);
    for name in DRIVERS {
        assert!(section.contains(&format!("name = \"{name}_static_active\"\nfigure = \"study_{name}.static_active_nw\"\nstretch = true")));
        for n in benches::DRIVER_LOADS {
            assert!(section.contains(&format!("name = \"{name}_delay_{n}\"\nfigure = \"switching_{name}.delay_{n}_ps\"\nstretch = true")));
            assert!(section.contains(&format!("name = \"{name}_dynamic_{n}\"\nfigure = \"switching_{name}.dynamic_{n}_uw\"\nstretch = true")));
        }
    }
    let config = std::fs::read_to_string(project().join("signoff/usher.toml")).unwrap();
    assert!(config.contains("deck = \"benches/switching_buf_x8.sp\""));
    assert!(!section.contains("buf_x4_kept") && !section.contains("buf_x4_sleep"));
}

// ARC CHECK

/// The Liberty's cell_rise of a driver at the walk's slew and 16 C_inv, in ns.
fn liberty_rise(ctx: &Context, name: &str, corner: usize) -> f64 {
    let cell = ours(name);
    let slew = ctx.drive(&cell, corner, "A").unwrap().slew;
    let load = 16.0 * ctx.c_inv(corner).unwrap();
    ctx.lookup(&cell, corner).worst(name, "X", "A", &[Table::CellRise], slew, load, None).unwrap()
}

fn walked(rise_ns: f64) -> Log {
    log(&format!("w0pr_16 = 1.000000e-10\nw0xr_16 = {:e}\nw0pr_8 = 1e-10\nw0xr_8 = 9e-9\n", 1e-10 + rise_ns * 1e-9))
}

#[test]
fn driver_arc_check_holds_the_rise_into_16_c_inv_within_ten_percent() {
    let ctx = committed();
    for name in DRIVERS {
        let cell = ours(name);
        for c in 0..ctx.corners.len() {
            let liberty = liberty_rise(&ctx, name, c);
            assert!(liberty > 0.02 && liberty < 0.5, "{name}: {liberty} ns");
            for (share, state) in [(1.099, State::Pass), (0.901, State::Pass), (1.101, State::Miss), (0.899, State::Miss)] {
                let (found, text) = arc_check(&ctx, &cell, c, &walked(liberty * share)).unwrap();
                assert_eq!(found, state, "{name} corner {c} at {share}: {text}");
            }
        }
    }
}

#[test]
fn driver_arc_check_fails_a_missing_or_garbled_figure() {
    let ctx = committed();
    let cell = ours("buf_x4");
    let rise = liberty_rise(&ctx, "buf_x4", 0);
    let good = format!("w0pr_16 = 1e-10\nw0xr_16 = {:e}\n", 1e-10 + rise * 1e-9);
    assert_eq!(arc_check(&ctx, &cell, 0, &log(&good)).unwrap().0, State::Pass);

    let missing = arc_check(&ctx, &cell, 0, &log("w0pr_16 = 1e-10\nw0pr_8 = 1e-10\nw0xr_8 = 2e-10\n")).unwrap_err();
    assert!(missing.contains("prints no w0xr_16"), "{missing}");
    let garbled = arc_check(&ctx, &cell, 0, &log("w0pr_16 = 1e-10\nw0xr_16 = nan\n")).unwrap_err();
    assert!(garbled.contains("is not a number"), "{garbled}");
    let twice = arc_check(&ctx, &cell, 0, &log(&format!("{good}w0xr_16 = 2e-10\n"))).unwrap_err();
    assert!(twice.contains("2 times"), "{twice}");
}

// DYNAMIC CHECK

/// The output levels that a driver's instance prints after each random vector, with the walk's
/// last levels first, and its rise count.
fn levels_text(cell: &StudyCell, vdd: f64, tag: &str, flip: Option<usize>) -> String {
    let plan = benches::switching_plan(cell).unwrap();
    let (events, _) = walk::events(&plan.windows);
    let function = Expr::parse(cell.function.as_deref().unwrap()).unwrap();
    let mut all: Vec<&Levels> = vec![&events.last().unwrap().levels];
    all.extend(plan.vectors.iter());
    let mut highs: Vec<bool> = all.iter().map(|v| function.eval(v).unwrap()).collect();
    if let Some(k) = flip {
        highs[k] = !highs[k];
    }
    let mut text = String::new();
    for (k, high) in highs.iter().enumerate() {
        text.push_str(&format!("xs{k}{tag} = {}\n", if *high { vdd } else { 1e-7 }));
    }
    let rises = highs.windows(2).filter(|w| !w[0] && w[1]).count();
    text.push_str(&format!("x_rises{tag} = {rises}\n"));
    text
}

#[test]
fn driver_dynamic_hand_is_the_liberty_energy_of_each_edge_and_the_load() {
    let ctx = committed();
    for name in DRIVERS {
        let cell = ours(name);
        for c in 0..ctx.corners.len() {
            let vdd = ctx.corners[c].vdd;
            let slew = ctx.drive(&cell, c, "A").unwrap().slew;
            let mut hands = Vec::new();
            for probe in benches::probes(&cell) {
                let text = levels_text(&cell, vdd, &probe.tag(), None);
                let h = dynamic_hand(&ctx, &cell, c, &log(&text), &probe).unwrap();
                assert_eq!(h.vectors, benches::DRIVER_VECTORS);
                assert_eq!(h.edges, 2 * h.rises, "A ends low after the walk and so does X, so it falls as often as it rises");
                assert!(h.rises > 0);

                let load = probe.loads as f64 * ctx.c_inv(c).unwrap();
                let lookup = ctx.lookup(&cell, c);
                let energy = |rise: bool| lookup.arc_energy(name, "X", "A", rise, slew, load, None).unwrap();
                let pj = h.rises as f64 * (energy(true) + energy(false) + load * vdd * vdd);
                let expected = power_uw(pj, benches::DRIVER_VECTORS, benches::VECTOR_NS);
                assert!((h.hand_uw - expected).abs() <= 1e-9 * expected, "{name} {}: {} against {expected}", probe.loads, h.hand_uw);
                hands.push(h.hand_uw);
            }
            assert!(hands[1] > hands[0], "{name}: the larger load takes more power");
        }
    }
}

#[test]
fn driver_dynamic_check_bar_is_forty_percent_at_each_load() {
    let ctx = committed();
    let cell = ours("buf_x8");
    for probe in benches::probes(&cell) {
        let (tag, name) = (probe.tag(), probe.figure("dynamic", "uw"));
        let levels = levels_text(&cell, 1.2, &tag, None);
        let hand = dynamic_hand(&ctx, &cell, 0, &log(&levels), &probe).unwrap().hand_uw;
        for (share, state) in [(1.399, State::Pass), (0.601, State::Pass), (1.401, State::Miss), (0.599, State::Miss)] {
            let text = format!("{levels}{name} = {:e}\n", hand * share);
            let (found, line) = dynamic_check(&ctx, &cell, 0, &log(&text), &probe).unwrap();
            assert_eq!(found, state, "{} at {share}: {line}", probe.loads);
        }
    }
}

#[test]
fn driver_dynamic_check_fails_a_missing_or_garbled_figure() {
    let ctx = committed();
    let cell = ours("buf_x4");
    let probe = Probe { suffix: "8".into(), loads: 8 };
    let levels = levels_text(&cell, 1.2, "_8", None);

    let missing = dynamic_check(&ctx, &cell, 0, &log(&levels), &probe).unwrap_err();
    assert!(missing.contains("prints no dynamic_8_uw"), "{missing}");
    let other_load = dynamic_check(&ctx, &cell, 0, &log(&format!("{levels}dynamic_16_uw = 5.0\n")), &probe).unwrap_err();
    assert!(other_load.contains("prints no dynamic_8_uw"), "{other_load}");
    let garbled = dynamic_check(&ctx, &cell, 0, &log(&format!("{levels}dynamic_8_uw = 5.0e\n")), &probe).unwrap_err();
    assert!(garbled.contains("is not a number"), "{garbled}");

    // Output levels that miss a vector, contradict the function or miscount the rises fail
    let short = levels.replace(&format!("xs{}_8 =", benches::DRIVER_VECTORS), "xz =");
    assert!(dynamic_check(&ctx, &cell, 0, &log(&format!("{short}dynamic_8_uw = 5.0\n")), &probe).is_err());
    let flipped = levels_text(&cell, 1.2, "_8", Some(3));
    let e = dynamic_check(&ctx, &cell, 0, &log(&format!("{flipped}dynamic_8_uw = 5.0\n")), &probe).unwrap_err();
    assert!(e.contains("x_rises_8") || e.contains("xs3_8"), "{e}");
    let miscounted = levels.replace("x_rises_8 = ", "x_rises_8 = 1");
    let e = dynamic_check(&ctx, &cell, 0, &log(&format!("{miscounted}dynamic_8_uw = 5.0\n")), &probe).unwrap_err();
    assert!(e.contains("x_rises_8"), "{e}");
}
