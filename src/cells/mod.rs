use crate::geom::Cell;
use crate::rules::Rules;

pub mod inv;
pub mod tap;

/// Every cell of the library with its ports in the schematic's .subckt order.
pub const CELLS: &[(&str, &[&str])] = &[
    ("inv_x1", &["A", "Y", "VDD", "VSS"]),
    ("tap", &["VDD", "VSS"]),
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
        _ => return Err(format!("no cell named {name}; the library has {}", names().join(", "))),
    };
    cell.check_grid(rules.grid())?;
    Ok(cell)
}
