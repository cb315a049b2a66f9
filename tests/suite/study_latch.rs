use crate::common;

use usher::characterise::config::Config;
use usher::study;
use usher::study::benches;
use usher::study::cells::{Kind, Levels, Standby, StudyCell, study_cell};

use common::*;

fn ours(name: &str) -> StudyCell {
    study_cell(name, "").unwrap_or_else(|e| panic!("{name}: {e}"))
}

fn levels(pairs: &[(&str, bool)]) -> Levels {
    pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect()
}

fn count(deck: &str, line: &str) -> usize {
    deck.lines().filter(|l| l.trim() == line).count()
}

// DESCRIPTION

#[test]
fn sleepy_latch_retains_and_sleeps_only_with_en_low() {
    let cell = ours("cfglat_sleepystack");
    assert_eq!(cell.standby, Standby::Retains);
    assert_eq!(cell.sleep, Some(("SLEEP".into(), "SLEEP_B".into())));
    assert_eq!(cell.inputs, vec!["D".to_string(), "EN".to_string()]);
    let Kind::Latch { storage, storage_inverted, .. } = &cell.kind else { panic!("not a latch") };
    assert_eq!((storage.as_str(), *storage_inverted), ("db", true));
    for d in [false, true] {
        assert!(cell.may_sleep_at(&levels(&[("D", d), ("EN", false)])), "D={d} EN=0");
        assert!(!cell.may_sleep_at(&levels(&[("D", d), ("EN", true)])), "D={d} EN=1");
    }
    assert!(!cell.may_sleep_at(&levels(&[("D", false)])), "no level for EN is no sleep");
    assert!(study::cells::STUDY_CELLS.contains(&"cfglat_sleepystack"));
}

#[test]
fn latch_states_are_six_awake_and_the_four_with_en_low_asleep() {
    let states = benches::latch_study_states(&ours("cfglat_sleepystack")).unwrap();
    let awake: Vec<_> = states.iter().filter(|s| !s.asleep).collect();
    let asleep: Vec<_> = states.iter().filter(|s| s.asleep).collect();
    assert_eq!(awake.len(), 6);
    assert_eq!(asleep.len(), 4);
    assert!(asleep.iter().all(|s| !s.enable && s.stored.is_some()));
    assert_eq!(asleep.iter().map(|s| s.instance).collect::<Vec<_>>(), vec![2, 3, 4, 5]);

    // Every asleep state is legal under the configuration's own expression
    let config = Config::load(&project().join("signoff/usher.toml")).unwrap();
    let (_, legal) = config.legal.iter().find(|(c, _)| c == "cfglat_sleepystack").expect("a legal row");
    for s in &asleep {
        let at = levels(&[("D", s.data), ("EN", s.enable), ("SLEEP", true), ("SLEEP_B", false)]);
        assert!(legal.eval(&at).unwrap(), "{s:?}");
    }
    let high = levels(&[("D", false), ("EN", true), ("SLEEP", true), ("SLEEP_B", false)]);
    assert!(!legal.eval(&high).unwrap());

    // A latch that stays awake has no asleep state
    let base = benches::latch_study_states(&ours("cfglat_base")).unwrap();
    assert_eq!(base.len(), 6);
    assert!(base.iter().all(|s| !s.asleep));
}

#[test]
fn a_sleeping_latch_with_no_legal_asleep_state_has_no_deck() {
    // Sleeping at its sleep vector alone, with an input that no latch state sets, it never sleeps
    let mut cell = ours("cfglat_sleepystack");
    cell.standby = Standby::SleepVector;
    cell.inputs.push("UNSET".into());
    assert!(benches::latch_study_states(&cell).unwrap_err().contains("sleeps in no latch state"));
    assert!(benches::latch_study_states(&ours("mux4_base_x2")).is_err());
}

// DECK

#[test]
fn sleepy_latch_deck_sleeps_the_en_low_states_and_pulls_both_nodes() {
    let deck = benches::study_deck(&ours("cfglat_sleepystack")).unwrap();
    for k in 2..6 {
        assert_eq!(count(&deck, &format!("alter vsleep{k} dc = $&supply")), 1, "state {k}");
        assert_eq!(count(&deck, &format!("alter vsleep_b{k} dc = 0")), 1, "state {k}");
    }
    for k in [0, 1] {
        assert_eq!(count(&deck, &format!("alter vsleep{k} dc = $&supply")), 0, "EN high never sleeps");
    }
    assert_eq!(count(&deck, "op"), 2);
    assert_eq!(count(&deck, "setplot const"), 1);
    assert_eq!(count(&deck, "tran 0.02n 309.5n 0 1n"), 1);

    // Case 0 writes 0: Q is pulled up and the storage node (the complement) down, and back
    assert_eq!(count(&deck, "ihold_r0 q_r0 0 -1e-8"), 1);
    assert_eq!(count(&deck, "ihold_s_r0 xdut_r0.db 0 1e-8"), 1);
    assert_eq!(count(&deck, "ihold_r1 q_r1 0 1e-8"), 1);
    assert_eq!(count(&deck, "ihold_s_r1 xdut_r1.db 0 -1e-8"), 1);
    assert_eq!(count(&deck, "meas tran r0_q_hold max v(q_r0) from=4.5n to=303.5n"), 1);
    assert_eq!(count(&deck, "meas tran r0_s_hold min v(xdut_r0.db) from=4.5n to=303.5n"), 1);
    assert_eq!(count(&deck, "meas tran r1_q_hold min v(q_r1) from=4.5n to=303.5n"), 1);
    assert_eq!(count(&deck, "meas tran r1_s_hold max v(xdut_r1.db) from=4.5n to=303.5n"), 1);
    assert_eq!(count(&deck, "vsleep_r0 sleep_r0 0 DC 0 PWL(0 0 3.5n 0 3.54n {vdd} 303.5n {vdd} 303.54n 0)"), 1);
    assert_eq!(count(&deck, "ven_r0 en_r0 0 DC {vdd} PWL(0 {vdd} 1.5n {vdd} 1.54n 0)"), 1);
    assert_eq!(count(&deck, "vd_r0 d_r0 0 DC {vdd} PWL(0 {vdd} 0.5n {vdd} 0.54n 0 2.5n 0 2.54n {vdd})"), 1);

    // Every instance is seeded, the retention ones at their DC levels (EN high, D opposite)
    assert_eq!(deck.lines().filter(|l| l.starts_with(".nodeset")).count(), 8);
    assert_eq!(count(&deck, ".nodeset v(q_r0)={vdd} v(xdut_r0.db)=0"), 1);

    // The retention measures come before the operating points, which replace the plot
    let retention = deck.find("* RETENTION: 2 cases").unwrap();
    assert!(retention < deck.find("* SETTLED STATIC POWER").unwrap());
    for figure in ["print static_active_nw", "print static_sleep_nw sleep_ratio", "print kept", "print hand_power", "print hand_asleep_power"] {
        assert_eq!(count(&deck, figure), 1, "{figure}");
    }
    assert_eq!(count(&deck, "echo \"Error: state 3 asleep storage node is off its rail\""), 1);
    assert_eq!(usher::study::handcheck::hand_sources_named(&deck, "hand_asleep"), vec!["vvdd2", "vd2", "ven2", "vsleep2", "vsleep_b2"]);
}

#[test]
fn kit_latch_has_no_retention_and_no_sleep() {
    let deck = benches::study_deck(&study_cell("sg13g2_dlhq_1", "* x\n.SUBCKT sg13g2_dlhq_1 D GATE Q VDD VSS\n").unwrap()).unwrap();
    assert_eq!(count(&deck, "tran 0.02n 5n"), 1);
    assert!(!deck.contains("RETENTION"));
    assert!(!deck.contains("asleep"));
}

// GENERATED SECTION

#[test]
fn the_configuration_holds_the_generated_section() {
    let kit = std::path::PathBuf::from(std::env::var("PDK_ROOT").unwrap_or("/opt/pdk".into())).join("ihp-sg13g2");
    let cells = study::study_cells(&kit).unwrap();
    let names: Vec<(String, String)> = cells
        .iter()
        .flat_map(|c| {
            let mut out = vec![(format!("study_{}", c.name), String::new())];
            if !matches!(c.kind, Kind::Inverter) {
                out.push((format!("switching_{}", c.name), String::new()));
            }
            out
        })
        .collect();
    let section = study::bench_section(&cells, &names);
    let config = std::fs::read_to_string(project().join("signoff/usher.toml")).unwrap();
    assert!(config.contains(&section), "signoff/usher.toml's section is stale: run `usher benches`");
    assert_eq!(study::with_section(&config, &section).unwrap(), config);
    assert!(section.contains("name = \"study_cfglat_sleepystack\""));
    assert!(section.contains("deck = \"benches/switching_cfglat_sleepystack.sp\""));
}

#[test]
fn section_without_both_markers_or_with_two_fails() {
    let section = format!("{}\nX\n{}\n", study::SECTION_START, study::SECTION_END);
    let text = format!("a\n{}\nold\n{}\nb\n", study::SECTION_START, study::SECTION_END);
    assert_eq!(study::with_section(&text, &section).unwrap(), format!("a\n{section}b\n"));
    assert!(study::with_section("a\nb\n", &section).is_err());
    assert!(study::with_section(&format!("a\n{}\nold\n", study::SECTION_START), &section).is_err());
    let twice = format!("{text}{}\n{}\n", study::SECTION_START, study::SECTION_END);
    assert!(study::with_section(&twice, &section).is_err());
}

#[test]
fn base_latch_holds_its_cases_with_en_low_and_no_sleep_pin() {
    let cell = ours("cfglat_base");
    assert_eq!(cell.standby, Standby::AwakeHeld);
    let deck = benches::study_deck(&cell).unwrap();
    assert!(deck.contains("* RETENTION: 2 cases, each 300n held with EN low with 10nA pulling Q and the storage node"));
    assert_eq!(count(&deck, "ven_r1 en_r1 0 DC {vdd} PWL(0 {vdd} 1.5n {vdd} 1.54n 0)"), 1);
    assert_eq!(count(&deck, "ihold_s_r1 xdut_r1.db 0 -1e-8"), 1);
    assert_eq!(count(&deck, "meas tran r1_s_hold max v(xdut_r1.db) from=4.5n to=303.5n"), 1);
    assert_eq!(count(&deck, "tran 0.02n 309.5n 0 1n"), 1);
    assert_eq!(count(&deck, "op"), 1);
    assert!(!deck.contains("sleep"));
    assert!(!deck.contains("asleep"));

    // Reported in the generated section, never bound
    let section = study::bench_section(&[cell], &[]);
    assert!(section.contains("name = \"cfglat_base_kept\"\nfigure = \"study_cfglat_base.kept\"\nstretch = true\n"));
}

// HAND CHECK OF THE ASLEEP POINT

use usher::study::handcheck::{Log, State, static_check_named};

fn asleep_log(power: &str, current: &str) -> Log {
    let text = format!(
        "hand_asleep_v_vvdd2 = 1.2000000000e+00\nhand_asleep_i_vvdd2 = {current}\nhand_asleep_v_vsleep2 = 1.2000000000e+00\nhand_asleep_i_vsleep2 = -1.0e-13\nhand_asleep_power = {power}\n"
    );
    Log::parse(&text, "asleep.log")
}

#[test]
fn asleep_static_check_sums_v_times_i_over_its_sources() {
    let sources = vec!["vvdd2".to_string(), "vsleep2".to_string()];

    // -(1.2 * -1e-10 + 1.2 * -1e-13) = 1.2012e-10 W
    let (state, text) = static_check_named(&asleep_log("1.2012e-10", "-1.0e-10"), "hand_asleep", &sources).unwrap();
    assert_eq!(state, State::Pass, "{text}");
    assert!(text.contains("hand_asleep_power"), "{text}");

    // Just inside and just past the 0.1 % bar, above and below
    for (power, expected) in [("1.2023e-10", State::Pass), ("1.2025e-10", State::Miss), ("1.2001e-10", State::Pass), ("1.1999e-10", State::Miss)] {
        let (state, text) = static_check_named(&asleep_log(power, "-1.0e-10"), "hand_asleep", &sources).unwrap();
        assert_eq!(state, expected, "{power}: {text}");
    }

    // A missing source, a garbled current, no sources at all, or the awake names fail
    let missing = vec!["vvdd2".to_string(), "ven2".to_string()];
    assert!(static_check_named(&asleep_log("1.2012e-10", "-1.0e-10"), "hand_asleep", &missing).is_err());
    assert!(static_check_named(&asleep_log("1.2012e-10", "nan"), "hand_asleep", &sources).is_err());
    assert!(static_check_named(&asleep_log("1.2012e-10", "-1.0e-10"), "hand_asleep", &[]).is_err());
    assert!(static_check_named(&asleep_log("1.2012e-10", "-1.0e-10"), "hand", &sources).is_err());
}

// SWITCH TABLE

use std::collections::BTreeMap;
use usher::study::handcheck::{Switch, least, standby_figure, switch, switch_latches, switch_lines};

fn figures(pairs: &[(&str, &str)]) -> Log {
    let text: String = pairs.iter().map(|(n, v)| format!("{n} = {v}\n")).collect();
    Log::parse(&text, "figures.log")
}

fn kit_mux() -> StudyCell {
    study_cell("sg13g2_mux4_1", ".SUBCKT sg13g2_mux4_1 A0 A1 A2 A3 S0 S1 VDD VSS X\n").unwrap()
}

#[test]
fn switch_adds_the_mux_its_load_and_two_latches_at_their_standby() {
    let areas: BTreeMap<String, f64> = [("mux4_sleepystack_x2", 174.0), ("cfglat_sleepystack", 20.0), ("cfglat_base", 26.6)]
        .iter()
        .map(|(n, a)| (n.to_string(), *a))
        .collect();
    let mux = ours("mux4_sleepystack_x2");
    let mux_log = figures(&[("static_active_nw", "9.0"), ("static_sleep_nw", "1.0"), ("load_sleep_nw", "0.5")]);
    let sleepy_log = figures(&[("static_active_nw", "0.25"), ("static_sleep_nw", "0.1")]);
    let base_log = figures(&[("static_active_nw", "0.25")]);
    let s = switch(&mux, &ours("cfglat_sleepystack"), &areas, &[&mux_log], &[&sleepy_log]).unwrap();
    assert_eq!(s.area_um2, 214.0);
    assert!((s.standby_nw[0] - 1.7).abs() < 1e-12, "{s:?}");
    let b = switch(&mux, &ours("cfglat_base"), &areas, &[&mux_log], &[&base_log]).unwrap();
    assert!((b.standby_nw[0] - 2.0).abs() < 1e-12, "{b:?}");
    assert_eq!(standby_figure(&ours("mux4_base_x2")), "static_active_nw");
    assert_eq!(standby_figure(&ours("cfglat_sleepystack")), "static_sleep_nw");
    assert_eq!(switch_latches(&kit_mux()), vec!["sg13g2_dlhq_1"]);
    assert_eq!(switch_latches(&mux), vec!["cfglat_base", "cfglat_sleepystack"]);

    // A missing or garbled figure, a missing area or a corner missing on one side fails
    let no_load = figures(&[("static_sleep_nw", "1.0")]);
    assert!(switch(&mux, &ours("cfglat_sleepystack"), &areas, &[&no_load], &[&sleepy_log]).is_err());
    let garbled = figures(&[("static_sleep_nw", "nan"), ("load_sleep_nw", "0.5")]);
    assert!(switch(&mux, &ours("cfglat_sleepystack"), &areas, &[&garbled], &[&sleepy_log]).is_err());
    assert!(switch(&mux, &ours("cfglat_sleepystack"), &areas, &[&mux_log], &[&base_log]).is_err(), "cfglat_sleepystack stands by asleep");
    assert!(switch(&ours("mux4_base_x2"), &ours("cfglat_base"), &areas, &[&mux_log], &[&base_log]).is_err(), "no area");
    assert!(switch(&mux, &ours("cfglat_sleepystack"), &areas, &[&mux_log, &mux_log], &[&sleepy_log]).is_err());
}

#[test]
fn least_takes_the_smaller_in_either_order() {
    assert_eq!(least(&[1.0, 2.0]), Some(0));
    assert_eq!(least(&[2.0, 1.0]), Some(1));
    assert_eq!(least(&[3.0, 1.0, 1.0]), Some(1));
    assert_eq!(least(&[]), None);
}

#[test]
fn switch_lines_mark_the_least_area_and_leakage_of_each_corner() {
    let row = |mux: &str, area: f64, standby: [f64; 2]| Switch {
        mux: mux.into(),
        latch: "cfglat_base".into(),
        area_um2: area,
        standby_nw: standby.to_vec(),
    };
    let corners = vec!["typ".to_string(), "slow".to_string()];
    let lines = switch_lines(&[row("small", 10.0, [2.0, 1.0]), row("large", 20.0, [1.0, 3.0])], &corners);
    assert!(lines[1].contains("10.00*"), "{}", lines[1]);
    assert!(lines[1].contains("2.0000 ") && lines[1].ends_with("1.0000*"), "{}", lines[1]);
    assert!(lines[2].contains("20.00 ") && lines[2].contains("1.0000*") && lines[2].ends_with("3.0000 "), "{}", lines[2]);
    let reversed = switch_lines(&[row("large", 20.0, [1.0, 3.0]), row("small", 10.0, [2.0, 1.0])], &corners);
    assert!(reversed[2].contains("10.00*") && reversed[1].contains("20.00 "));
}

#[test]
fn areas_come_from_the_geometry_core_and_the_kit_liberty() {
    let kit = std::path::PathBuf::from(std::env::var("PDK_ROOT").unwrap_or("/opt/pdk".into())).join("ihp-sg13g2");
    let lookup = usher::study::timing::Lookup::read(&usher::study::kit_liberty(&kit, "typ_1p20V_25C")).unwrap();
    let ctx = benches::Context {
        corners: vec![benches::Corner {
            name: "typ_1p20V_25C".into(),
            vdd: 1.2,
            ours: usher::study::timing::Lookup::read(&usher::study::kit_liberty(&kit, "typ_1p20V_25C")).unwrap(),
            kit: lookup,
        }],
    };
    let cells = vec![ours("mux4_base_x2"), kit_mux()];
    let areas = usher::study::handcheck::switch_areas(&project(), &ctx, &cells).unwrap();
    assert!((areas["mux4_base_x2"] - 12.0 * 5.04).abs() < 1e-6, "{areas:?}");
    assert!(areas["sg13g2_mux4_1"] > 0.0);
    assert!(usher::study::handcheck::switch_areas(&project(), &ctx, &[ours("mux4_base_x2"), study_cell("sg13g2_dlhq_1", ".SUBCKT sg13g2_dlhq_1 D GATE Q VDD VSS\n").unwrap()]).is_ok());
}
