use crate::common;

use common::*;
use usher::cells;
use usher::circuit::{Circuit, Device, Direction, Kind, Stage, Topology, inverter, nmos, pmos};
use usher::compile::{self, Frame, rows};
use usher::geom::{Cell, Layer};
use usher::rules::{Nm, Rules};

fn rules() -> Rules {
    Rules::load_checked(&rules_file()).unwrap()
}

fn circuit(name: &str, ports: &[(&str, Direction)], stages: Vec<Stage>) -> Circuit {
    Circuit {
        name: name.into(),
        ports: ports.iter().map(|(p, d)| (p.to_string(), *d)).collect(),
        reference: stages.clone(),
        stages,
        topology: Topology::Base,
        split_pairs: Vec::new(),
    }
}

fn buffer(first: (Nm, Nm), second: (Nm, Nm)) -> Circuit {
    circuit(
        "probe",
        &[("A", Direction::Input), ("Y", Direction::Output)],
        vec![inverter("B", "A", "B", first.0, first.1), inverter("Y", "B", "Y", second.0, second.1)],
    )
}

fn single(n: Device, p: Device) -> Circuit {
    circuit("probe", &[("A", Direction::Input), ("Y", Direction::Output)], vec![Stage::new("Y", vec![n, p])])
}

/// The device lines of a CDL file as (kind, gate, {drain, source}, width in nm, fingers).
fn schematic_devices(name: &str) -> Vec<(Kind, String, [String; 2], Nm, usize)> {
    let text = std::fs::read_to_string(project().join(format!("cells/{name}/{name}.cdl"))).unwrap();
    let mut out = Vec::new();
    for line in text.lines().filter(|l| l.starts_with('M')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let kind = match words[5] {
            "sg13_lv_nmos" => Kind::Nmos,
            "sg13_lv_pmos" => Kind::Pmos,
            other => panic!("{name}: unknown device {other}"),
        };
        let value = |key: &str| -> &str {
            words.iter().find_map(|w| w.strip_prefix(key)).unwrap_or_else(|| panic!("{name}: no {key} in {line}"))
        };
        let width = value("w=").trim_end_matches('u').parse::<f64>().unwrap();
        let mut ends = [words[1].to_string(), words[3].to_string()];
        ends.sort();
        out.push((kind, words[2].to_string(), ends, (width * 1000.0).round() as Nm, value("ng=").parse().unwrap()));
    }
    out.sort_by(|a, b| format!("{a:?}").cmp(&format!("{b:?}")));
    out
}

fn layout_devices(c: &Circuit) -> Vec<(Kind, String, [String; 2], Nm, usize)> {
    let mut out: Vec<_> = c
        .devices()
        .map(|d| {
            let mut ends = [d.drain.clone(), d.source.clone()];
            ends.sort();
            (d.kind, d.gate.clone(), ends, d.width, d.fingers)
        })
        .collect();
    out.sort_by(|a, b| format!("{a:?}").cmp(&format!("{b:?}")));
    out
}

#[test]
fn layout_sources_hold_the_schematics_devices() {
    let mux = cells::mux4::circuit("mux4_base_x2", Topology::Base).unwrap();
    let latch = cells::cfglat::circuit("cfglat_base", Topology::Base).unwrap();
    assert_eq!(mux.device_count(), 32);
    assert_eq!(latch.device_count(), 14);
    assert_eq!(layout_devices(&mux), schematic_devices("mux4_base_x2"));
    assert_eq!(layout_devices(&latch), schematic_devices("cfglat_base"));
    let sleepy = cells::cfglat::circuit("cfglat_sleepystack", Topology::SleepyStack).unwrap();
    assert_eq!(sleepy.device_count(), 42);
    assert_eq!(sleepy.devices().filter(|d| d.gate == "SLEEP" || d.gate == "SLEEP_B").count(), 14);
    assert_eq!(layout_devices(&sleepy), schematic_devices("cfglat_sleepystack"));
}

#[test]
fn each_driver_holds_its_schematics_fingers() {
    for (name, strength) in [("buf_x4", 4), ("buf_x8", 8)] {
        let driver = cells::driver::buffer(name, strength).unwrap();
        assert_eq!(layout_devices(&driver), schematic_devices(name), "{name}");
        let output: Vec<&Device> = driver.devices().filter(|d| d.drain == "X").collect();
        assert_eq!(output.len(), 2, "{name}");
        for d in output {
            let unit = if d.kind == Kind::Nmos { 740 } else { 1120 };
            assert_eq!((d.fingers, d.finger_width()), (strength, unit), "{name}: {d:?}");
        }
        let input: Vec<&Device> = driver.devices().filter(|d| d.gate == "A").collect();
        assert!(input.iter().all(|d| d.fingers == strength / 4), "{name}: {input:?}");
    }
    for strength in [0, 2, 6] {
        assert!(cells::driver::buffer("probe", strength).unwrap_err().contains("effort of four"), "{strength}");
    }
}

#[test]
fn every_finger_of_the_base_cells_splits_into_two_contacted_halves() {
    let rules = rules();
    for c in [
        cells::mux4::circuit("mux4_base_x2", Topology::Base).unwrap(),
        cells::cfglat::circuit("cfglat_base", Topology::Base).unwrap(),
    ] {
        for d in c.devices() {
            assert!(rules.check_split_half(d.finger_width() / 2).is_ok(), "{}: {d:?}", c.name);
        }
    }
}

#[test]
fn widest_device_that_fits_each_region_and_one_step_wider() {
    let rules = rules();
    let f = Frame::new(&rules).unwrap();
    let step = rules.grid();
    assert!(compile::compile(&rules, &buffer((f.n_room, 900), (600, 900))).is_ok());
    let message = compile::compile(&rules, &buffer((f.n_room + step, 900), (600, 900))).unwrap_err();
    assert!(message.contains("does not fit"), "{message}");
    assert!(compile::compile(&rules, &buffer((600, f.p_room), (600, 900))).is_ok());
    let message = compile::compile(&rules, &buffer((600, f.p_room + step), (600, 900))).unwrap_err();
    assert!(message.contains("does not fit"), "{message}");
}

#[test]
fn finger_count_just_past_one_contact_a_finger() {
    let rules = rules();
    let with = |width: Nm, fingers: usize| single(nmos("Y", "A", "VSS", width).with_fingers(fingers), pmos("Y", "A", "VDD", 900));
    assert!(compile::compile(&rules, &with(600, 2)).is_ok());
    assert!(compile::compile(&rules, &with(595, 2)).is_err(), "a finger of 0.2975 um is off the grid");
    assert!(compile::compile(&rules, &with(590, 2)).is_err(), "a finger of 0.295 um holds no contact");
    assert!(compile::compile(&rules, &with(900, 3)).is_ok());
    assert!(compile::compile(&rules, &with(900, 4)).is_err());
}

/// The active under each gate column, from the bottom of the NMOS row, in column order.
fn nmos_gate_widths(rules: &Rules, cell: &Cell) -> Vec<Nm> {
    let f = Frame::new(rules).unwrap();
    let activ = cell.shapes_on(Layer::Activ);
    let mut out = Vec::new();
    for poly in cell.shapes_on(Layer::GatPoly) {
        if poly.width() != f.length || poly.y0 > f.n_bottom {
            continue;
        }
        let top = activ
            .iter()
            .filter(|a| a.x0 <= poly.x0 && a.x1 >= poly.x1 && a.y0 == f.n_bottom)
            .map(|a| a.y1)
            .max()
            .unwrap();
        out.push((poly.x0, top - f.n_bottom));
    }
    out.sort();
    out.into_iter().map(|(_, w)| w).collect()
}

#[test]
fn a_shared_slot_gives_each_gate_its_own_width_in_either_order() {
    let rules = rules();
    let narrow_first = compile::compile(&rules, &buffer((600, 900), (740, 1120))).unwrap();
    let wide_first = compile::compile(&rules, &buffer((740, 1120), (600, 900))).unwrap();
    let mut a = nmos_gate_widths(&rules, &narrow_first);
    let mut b = nmos_gate_widths(&rules, &wide_first);
    assert_eq!(a.len(), 2);
    assert_eq!(b.len(), 2);
    a.sort();
    b.sort();
    assert_eq!(a, vec![600, 740]);
    assert_eq!(b, vec![600, 740]);
}

#[test]
fn two_inverters_share_their_supply_slot_in_either_order() {
    for (first, second) in [((600, 900), (740, 1120)), ((740, 1120), (600, 900))] {
        let rows = rows::place(&buffer(first, second)).unwrap();
        assert_eq!(rows.slots(), 3, "{rows:?}");
        assert_eq!(rows.n.nodes[1].as_deref(), Some("VSS"));
        assert_eq!(rows.p.nodes[1].as_deref(), Some("VDD"));
    }
}

#[test]
fn a_clocked_inverter_shares_its_enable_column_only_in_the_allowed_sense() {
    let stage = usher::circuit::clocked_inverter("DB", "D", "DB", "EN", "EN_B", 600, 900);
    let mut c = circuit("probe", &[("D", Direction::Input), ("EN", Direction::Input), ("EN_B", Direction::Input)], vec![stage]);
    c.split_pairs = vec![("EN".into(), "EN_B".into())];
    assert_eq!(rows::place(&c).unwrap().columns(), 2);
    c.split_pairs = vec![("EN_B".into(), "EN".into())];
    assert_eq!(rows::place(&c).unwrap().columns(), 3);
    c.split_pairs.clear();
    assert_eq!(rows::place(&c).unwrap().columns(), 3);
}

#[test]
fn every_signal_pin_lies_on_a_metal1_track() {
    let rules = rules();
    for name in ["mux4_base_x2", "cfglat_base", "mux4_sleepystack_x2"] {
        let cell = cells::build(&rules, name).unwrap();
        for pin in cell.pins.iter().filter(|p| p.name != "VDD" && p.name != "VSS") {
            let (layer, trunk) = pin.shapes[0];
            assert_eq!(layer, Layer::Metal1, "{name}/{}", pin.name);
            assert!(trunk.width() > trunk.height(), "{name}/{}", pin.name);
            assert_eq!(trunk.centre_y() % rules.template.track_pitch, 0, "{name}/{}", pin.name);
            let track = (trunk.centre_y() / rules.template.track_pitch) as u32;
            assert!(
                (rules.template.first_free_track..=rules.template.last_free_track).contains(&track),
                "{name}/{}",
                pin.name
            );
        }
    }
}

#[test]
fn a_port_that_reaches_no_device_is_refused() {
    let rules = rules();
    let mut c = buffer((600, 900), (600, 900));
    c.ports.push(("Z".into(), Direction::Output));
    let message = compile::compile(&rules, &c).unwrap_err();
    assert!(message.contains("port Z"), "{message}");
}

#[test]
fn a_gate_on_a_supply_is_refused() {
    let rules = rules();
    let c = single(nmos("Y", "VDD", "VSS", 600), pmos("Y", "A", "VDD", 900));
    let message = compile::compile(&rules, &c).unwrap_err();
    assert!(message.contains("tie cell"), "{message}");
}

#[test]
fn a_stage_without_a_pull_up_is_refused() {
    let rules = rules();
    let c = circuit("probe", &[("A", Direction::Input), ("Y", Direction::Output)], vec![Stage::new("Y", vec![nmos("Y", "A", "VSS", 600)])]);
    let message = compile::compile(&rules, &c).unwrap_err();
    assert!(message.contains("pull-up"), "{message}");
}

#[test]
fn every_input_pin_holds_a_via_on_a_metal2_track_clear_of_other_metal2() {
    let rules = rules();
    let via = rules.rule("via1_size");
    let pad = via / 2 + rules.rule("metal1_endcap_of_via1");
    let metal2 = rules.rule("metal2_width").max(via + 2 * rules.rule("metal2_enclosure_of_via1"));
    // the router's least Metal2 pad, by the kit's area rule (read as um2 times 1000)
    let least = (rules.rule("metal2_area") * 1000 + metal2 - 1) / metal2;
    let space = rules.rule("metal2_space");
    for name in ["mux4_base_x2", "cfglat_base", "mux4_sleepystack_x2"] {
        let cell = cells::build(&rules, name).unwrap();
        // a sleep pin is reached on its Metal2 bar, which a test of its own holds
        let bar = |p: &&usher::geom::Pin| p.shapes.iter().any(|(l, r)| *l == Layer::Metal2 && r.width() > r.height());
        for pin in cell.pins.iter().filter(|p| p.direction == usher::geom::Direction::Input && !bar(p)) {
            let trunk = pin.shapes[0].1;
            let y = trunk.centre_y();
            let others: Vec<_> = cell
                .shapes_on(Layer::Metal2)
                .into_iter()
                .filter(|r| !pin.shapes.contains(&(Layer::Metal2, *r)))
                .collect();
            let places: Vec<Nm> = (0..cell.width / rules.template.site_width)
                .map(|k| rules.metal2_x(k as u32))
                .filter(|x| x - pad >= trunk.x0 && x + pad <= trunk.x1)
                .filter(|x| {
                    let (x0, x1) = (x - metal2 / 2, x + metal2 / 2);
                    others.iter().all(|r| r.x0 >= x1 + space || r.x1 <= x0 - space || r.y0 >= y + least / 2 + space || r.y1 <= y - least / 2 - space)
                })
                .collect();
            assert!(!places.is_empty(), "{name}/{}: no via place on {trunk:?}", pin.name);
        }
    }
}

#[test]
fn each_topology_makes_the_devices_of_its_schematic() {
    for topology in Topology::ALL {
        let (name, count) = match topology {
            Topology::Base => ("mux4_base_x2", 32),
            Topology::Stack => ("mux4_stack_x2", 64),
            Topology::Sleep => ("mux4_sleep_x2", 46),
            Topology::Zigzag => ("mux4_zigzag_x2", 39),
            Topology::SleepyStack => ("mux4_sleepystack_x2", 96),
        };
        let mux = cells::mux4::circuit(name, topology).unwrap();
        assert_eq!(mux.device_count(), count, "{name}");
        assert_eq!(layout_devices(&mux), schematic_devices(name), "{name}");
    }
}

/// Two inverters in the sleepy stack, the first with NMOS of `wn`.
fn sleepy_buffer(wn: Nm) -> Circuit {
    let reference = vec![inverter("Y1", "A", "Y1", wn, 900), inverter("Y", "Y1", "Y", 600, 900)];
    let mut ports: Vec<(String, Direction)> = vec![("A".into(), Direction::Input)];
    ports.extend(Topology::SleepyStack.ports());
    ports.push(("Y".into(), Direction::Output));
    Circuit {
        name: "probe".into(),
        ports,
        stages: Topology::SleepyStack.apply(reference.clone()).unwrap(),
        reference,
        topology: Topology::SleepyStack,
        split_pairs: Topology::SleepyStack.split_pairs(),
    }
}

#[test]
fn every_split_half_holds_a_contact_and_one_a_grid_step_narrower_is_refused() {
    let rules = rules();
    let least = rules.smallest_split_half();
    let mux = cells::mux4::circuit("mux4_sleepystack_x2", Topology::SleepyStack).unwrap();
    for d in mux.devices() {
        assert!(d.finger_width() >= least, "{d:?}");
    }
    assert_eq!(mux.devices().map(|d| d.finger_width()).min(), Some(least));

    assert!(compile::compile(&rules, &sleepy_buffer(2 * least)).is_ok());
    let message = compile::compile(&rules, &sleepy_buffer(2 * (least - rules.grid()))).unwrap_err();
    assert!(message.contains("smallest split half"), "{message}");
}

#[test]
fn a_device_that_cannot_be_halved_on_its_fingers_is_refused() {
    let odd = vec![inverter("Y", "A", "Y", 605, 900)];
    let message = Topology::SleepyStack.apply(odd).unwrap_err();
    assert!(message.contains("halved"), "{message}");
}

#[test]
fn sleep_devices_sit_across_the_half_nearer_the_supply() {
    let mux = cells::mux4::circuit("mux4_sleepystack_x2", Topology::SleepyStack).unwrap();
    let stage = mux.stages.iter().find(|s| s.name == "N01").unwrap();
    let sleep: Vec<_> = stage.devices.iter().filter(|d| d.gate == "SLEEP_B" || d.gate == "SLEEP").collect();
    assert_eq!(sleep.len(), 8);
    for d in sleep {
        let supply = if d.kind == Kind::Nmos { "VSS" } else { "VDD" };
        let sleep_gate = if d.kind == Kind::Nmos { "SLEEP_B" } else { "SLEEP" };
        assert_eq!(d.gate, sleep_gate);
        // the inner half runs between the same two nodes, and the outer half never touches the supply
        let inner = stage.devices.iter().filter(|e| e.kind == d.kind && e.gate != d.gate && e.drain == d.drain && e.source == d.source).count();
        assert_eq!(inner, 1, "{d:?}");
        let outer_touches_supply = stage.devices.iter().any(|e| e.kind == d.kind && e.source == d.drain && e.drain != d.drain && e.drain == supply);
        assert!(!outer_touches_supply, "{d:?}");
    }
}

#[test]
fn sleep_pins_are_metal2_bars_at_their_reserved_heights_clear_of_both_edges() {
    let rules = rules();
    let sleepy: Vec<&str> = cells::CELLS.iter().filter(|(_, ports)| ports.contains(&"SLEEP")).map(|(n, _)| *n).collect();
    assert_eq!(sleepy, ["mux4_sleepystack_x2", "mux4_sleep_x2", "mux4_zigzag_x2", "cfglat_sleepystack"]);
    let [sleep_track, sleep_b_track] = rules.template.sleep_tracks;
    for cell_name in sleepy {
        let cell = cells::build(&rules, cell_name).unwrap();
        for (name, track) in [("SLEEP", sleep_track), ("SLEEP_B", sleep_b_track)] {
            let pin = cell.pins.iter().find(|p| p.name == name).unwrap();
            let bars: Vec<_> = pin.shapes.iter().filter(|(l, _)| *l == Layer::Metal2).map(|(_, r)| *r).collect();
            assert_eq!(bars.len(), 1, "{cell_name}/{name}");
            let bar = bars[0];
            assert_eq!(bar.centre_y(), rules.track_y(track), "{cell_name}/{name}");
            assert!(bar.x0 > 0 && bar.x1 < cell.width, "{cell_name}/{name}");
            // room for a via of Via1's size and its Metal2 endcap around the track
            let via_end = rules.rule("via1_size") / 2 + rules.rule("metal2_endcap_of_via1");
            let spans_a_track = (0..(cell.width / rules.template.site_width) as u32)
                .map(|k| rules.metal2_x(k))
                .any(|x| x - via_end >= bar.x0 && x + via_end <= bar.x1);
            assert!(spans_a_track, "{cell_name}/{name}");
        }
    }
}

#[test]
fn the_stack_sleep_and_zigzag_multiplexers_build_with_the_pins_of_their_schematics() {
    let rules = rules();
    for name in ["mux4_stack_x2", "mux4_sleep_x2", "mux4_zigzag_x2"] {
        let cell = cells::build(&rules, name).unwrap();
        let mut pins: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        let mut ports = cells::ports(name).unwrap().to_vec();
        pins.sort();
        ports.sort();
        assert_eq!(pins, ports, "{name}");
    }
}

/// The number of shapes and labels of a cell, and a digest of every one's layer, box and text.
fn fingerprint(cell: &Cell) -> (usize, usize, u64) {
    let mut lines: Vec<String> = cell.shapes.iter().map(|(l, r)| format!("{} {} {} {} {}", l.key(), r.x0, r.y0, r.x1, r.y1)).collect();
    lines.extend(cell.labels.iter().map(|l| format!("{} {} {} {}", l.layer.key(), l.text, l.x, l.y)));
    lines.sort();
    let mut digest: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in lines.join("\n").bytes() {
        digest = (digest ^ u64::from(byte)).wrapping_mul(0x0100_0000_01b3);
    }
    (cell.shapes.len(), cell.labels.len(), digest)
}

#[test]
fn the_central_cells_keep_the_geometry_they_had_before_the_new_topologies() {
    let rules = rules();
    // figures recorded at commit 73de397
    for (name, width, figures) in [
        ("mux4_base_x2", 12000, (354, 10, 5627284220795987889)),
        ("mux4_sleepystack_x2", 34560, (1038, 12, 10485734549383970619)),
        ("cfglat_base", 5280, (163, 6, 15794267000697298977)),
    ] {
        let cell = cells::build(&rules, name).unwrap();
        assert_eq!((cell.width, fingerprint(&cell)), (width, figures), "{name}");
    }
}

#[test]
fn sleep_lanes_keep_gat_b_to_the_mirrored_row_and_to_every_other_gate() {
    let rules = rules();
    let space = rules.rule("poly_space");
    let endcap = rules.rule("poly_endcap");
    assert_eq!(Frame::new(&rules).unwrap().lane, None);
    let f = Frame::with_lanes(&rules).unwrap();
    let (bottom, top) = f.lane.unwrap();
    // the lane of the row mirrored across the rail lies 2 * bottom away
    assert!(2 * bottom >= space);
    assert!(2 * (bottom - rules.grid()) < space);
    assert_eq!(top - bottom, rules.rule("poly_width"));
    assert_eq!(f.n_bottom - endcap - top, space);
    assert_eq!(rules.row_height() - top - (f.p_top + endcap), space);
}
