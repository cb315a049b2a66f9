use crate::common;

use std::collections::BTreeMap;

use common::*;
use usher::cells;

/// One instance of a structural netlist: its cell, name and port connections.
#[derive(Debug)]
struct Instance {
    cell: String,
    name: String,
    pins: BTreeMap<String, String>,
}

fn instances(file: &str) -> Vec<Instance> {
    let text = std::fs::read_to_string(project().join(file)).unwrap();
    let code: String = text.lines().map(|l| l.split("//").next().unwrap()).collect::<Vec<_>>().join("\n");
    let body = &code[code.find(");").expect("the module's port list") + 2..code.find("endmodule").expect("endmodule")];
    let mut out = Vec::new();
    for statement in body.split(';').map(str::trim).filter(|s| !s.is_empty()) {
        if statement.starts_with("wire ") {
            continue;
        }
        let open = statement.find('(').unwrap_or_else(|| panic!("{file}: unparsed statement {statement}"));
        let head: Vec<&str> = statement[..open].split_whitespace().collect();
        let [cell, name] = head.as_slice() else {
            panic!("{file}: unparsed instance {statement}");
        };
        let mut pins = BTreeMap::new();
        for part in statement[open + 1..statement.rfind(')').unwrap()].split("),") {
            let part = part.trim().trim_end_matches(')');
            let (pin, net) = part.trim_start_matches('.').split_once('(').unwrap_or_else(|| panic!("{file}: {part}"));
            pins.insert(pin.trim().to_string(), net.trim().to_string());
        }
        out.push(Instance {
            cell: cell.to_string(),
            name: name.to_string(),
            pins,
        });
    }
    out
}

fn find<'a>(all: &'a [Instance], name: &str) -> &'a Instance {
    all.iter().find(|i| i.name == name).unwrap_or_else(|| panic!("no instance {name}"))
}

/// Every instance connects exactly the signal ports of its cell.
fn ports_match(all: &[Instance]) {
    for i in all {
        let ports = cells::ports(&i.cell).unwrap_or_else(|| panic!("{} is no cell of the library", i.cell));
        let signals: Vec<&str> = ports.iter().copied().filter(|p| *p != "VDD" && *p != "VSS").collect();
        let connected: Vec<&str> = i.pins.keys().map(String::as_str).collect();
        let mut expected = signals.clone();
        expected.sort();
        assert_eq!(connected, expected, "{}", i.name);
    }
}

#[test]
fn tile_central_holds_the_central_cells_in_its_input_pattern() {
    let all = instances("tile/tile_central.v");
    ports_match(&all);
    for switch in 0..8 {
        let mux = find(&all, &format!("switch{switch}_mux"));
        assert_eq!(mux.cell, if switch < 4 { "mux4_base_x2" } else { "mux4_sleepystack_x2" });
        for j in 0..4 {
            assert_eq!(mux.pins[&format!("A{j}")], format!("routing_in[{}]", (4 * switch + 5 * j) % 16));
        }
        assert_eq!(mux.pins["X"], format!("routing_out[{switch}]"));
        for bit in 0..2 {
            let latch = find(&all, &format!("switch{switch}_latch{bit}"));
            assert_eq!(latch.cell, "cfglat_base");
            assert_eq!(latch.pins["EN"], format!("word_line[{switch}]"));
            assert_eq!(mux.pins[&format!("S{bit}")], latch.pins["Q"]);
        }
    }
    assert_eq!(all.len(), 8 * 3 + 1);
    assert_eq!(find(&all, "sleep_driver").pins["Y"], "sleep_b");
}

#[test]
fn tile_mixed_follows_the_plans_table_and_uses_every_row_cell() {
    let all = instances("tile/tile_mixed.v");
    ports_match(&all);
    let table = [
        ("mux4_base_x2", "cfglat_base", "buf_x4"),
        ("mux4_base_x2", "cfglat_base", "buf_x8"),
        ("mux4_stack_x2", "cfglat_base", "buf_x4"),
        ("mux4_sleep_x2", "cfglat_sleepystack", "buf_x8"),
        ("mux4_zigzag_x2", "cfglat_sleepystack", "buf_x4"),
        ("mux4_sleepystack_x2", "cfglat_sleepystack", "buf_x8"),
        ("mux4_sleepystack_x2", "cfglat_sleepystack", "buf_x4"),
        ("mux4_sleepystack_x2", "cfglat_sleepystack", "buf_x8"),
    ];
    let tie = find(&all, "held");
    assert_eq!(tie.cell, "tie");
    for (switch, (mux_cell, latch_cell, driver_cell)) in table.iter().enumerate() {
        let mux = find(&all, &format!("switch{switch}_mux"));
        assert_eq!(mux.cell, *mux_cell, "switch {switch}");
        for j in 0..4 {
            let expected = match (switch, j) {
                (7, 2) => tie.pins["HI"].clone(),
                (7, 3) => tie.pins["LO"].clone(),
                _ => format!("routing_in[{}]", (4 * switch + 5 * j) % 16),
            };
            assert_eq!(mux.pins[&format!("A{j}")], expected, "switch {switch} A{j}");
        }
        let driver = find(&all, &format!("switch{switch}_driver"));
        assert_eq!(driver.cell, *driver_cell, "switch {switch}");
        assert_eq!(driver.pins["A"], mux.pins["X"]);
        assert_eq!(driver.pins["X"], format!("routing_out[{switch}]"));
        for bit in 0..2 {
            let latch = find(&all, &format!("switch{switch}_latch{bit}"));
            assert_eq!(latch.cell, *latch_cell, "switch {switch}");
            assert_eq!(latch.pins["D"], format!("config_data[{bit}]"));
            assert_eq!(latch.pins["EN"], format!("word_line[{switch}]"));
            assert_eq!(mux.pins[&format!("S{bit}")], latch.pins["Q"]);
        }
    }

    // every sleep pin on the port and on the one inverter's output
    let sleep_b = find(&all, "sleep_driver");
    assert_eq!((sleep_b.cell.as_str(), sleep_b.pins["A"].as_str()), ("inv_x1", "sleep"));
    for i in all.iter().filter(|i| i.pins.contains_key("SLEEP")) {
        assert_eq!((i.pins["SLEEP"].as_str(), &i.pins["SLEEP_B"]), ("sleep", &sleep_b.pins["Y"]), "{}", i.name);
    }

    // tap and fill come from the flow
    let used: std::collections::BTreeSet<&str> = all.iter().map(|i| i.cell.as_str()).collect();
    let rows: Vec<&str> = cells::names().into_iter().filter(|c| *c != "tap" && *c != "fill").collect();
    for cell in rows {
        assert!(used.contains(cell), "tile_mixed does not use {cell}");
    }
}
