use crate::circuit::Topology;
use crate::compile;
use crate::geom::Cell;
use crate::rules::Rules;

pub mod cfglat;
pub mod driver;
pub mod fill;
pub mod inv;
pub mod mux4;
pub mod tap;
pub mod tie;

/// Every cell of the library with its ports in the schematic's .subckt order.
pub const CELLS: &[(&str, &[&str])] = &[
    ("inv_x1", &["A", "Y", "VDD", "VSS"]),
    ("tap", &["VDD", "VSS"]),
    ("mux4_base_x2", &["A0", "A1", "A2", "A3", "S0", "S1", "X", "VDD", "VSS"]),
    ("cfglat_base", &["D", "EN", "Q", "VDD", "VSS"]),
    (
        "mux4_sleepystack_x2",
        &["A0", "A1", "A2", "A3", "S0", "S1", "SLEEP", "SLEEP_B", "X", "VDD", "VSS"],
    ),
    ("fill", &["VDD", "VSS"]),
    ("mux4_stack_x2", &["A0", "A1", "A2", "A3", "S0", "S1", "X", "VDD", "VSS"]),
    (
        "mux4_sleep_x2",
        &["A0", "A1", "A2", "A3", "S0", "S1", "SLEEP", "SLEEP_B", "X", "VDD", "VSS"],
    ),
    (
        "mux4_zigzag_x2",
        &["A0", "A1", "A2", "A3", "S0", "S1", "SLEEP", "SLEEP_B", "X", "VDD", "VSS"],
    ),
    ("cfglat_sleepystack", &["D", "EN", "SLEEP", "SLEEP_B", "Q", "VDD", "VSS"]),
    ("buf_x4", &["A", "X", "VDD", "VSS"]),
    ("buf_x8", &["A", "X", "VDD", "VSS"]),
    ("tie", &["HI", "LO", "VDD", "VSS"]),
];

pub fn ports(name: &str) -> Option<&'static [&'static str]> {
    CELLS.iter().find(|(n, _)| *n == name).map(|(_, p)| *p)
}

pub fn names() -> Vec<&'static str> {
    CELLS.iter().map(|(n, _)| *n).collect()
}

pub fn build(rules: &Rules, name: &str) -> Result<Cell, String> {
    let cell = match name {
        "inv_x1" => inv::inverter(rules, "inv_x1", 740, 1120)?,
        "tap" => tap::tap(rules)?,
        "fill" => fill::fill(rules)?,
        "mux4_base_x2" => compile::compile(rules, &mux4::circuit(name, Topology::Base)?)?,
        "cfglat_base" => compile::compile(rules, &cfglat::circuit(name, Topology::Base)?)?,
        "mux4_sleepystack_x2" => compile::compile(rules, &mux4::circuit(name, Topology::SleepyStack)?)?,
        "mux4_stack_x2" => compile::compile(rules, &mux4::circuit(name, Topology::Stack)?)?,
        "mux4_sleep_x2" => compile::compile(rules, &mux4::circuit(name, Topology::Sleep)?)?,
        "mux4_zigzag_x2" => compile::compile(rules, &mux4::circuit(name, Topology::Zigzag)?)?,
        "cfglat_sleepystack" => compile::compile(rules, &cfglat::circuit(name, Topology::SleepyStack)?)?,
        "buf_x4" => compile::compile(rules, &driver::buffer(name, 4)?)?,
        "buf_x8" => compile::compile(rules, &driver::buffer(name, 8)?)?,
        "tie" => tie::tie(rules, "tie", 740, 1120)?,
        _ => return Err(format!("no cell named {name}; the library has {}", names().join(", "))),
    };
    cell.check_grid(rules.grid())?;
    Ok(cell)
}
