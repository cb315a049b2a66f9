use crate::circuit::{Circuit, Direction, Stage, Topology, clocked_inverter, inverter};

/// The reference stages: DB is the storage node, QI its inverse, and Q is buffered from DB.
fn reference() -> Vec<Stage> {
    vec![
        inverter("EN_B", "EN", "EN_B", 600, 900),
        clocked_inverter("DB", "D", "DB", "EN", "EN_B", 600, 900),
        inverter("QI", "DB", "QI", 600, 900),
        clocked_inverter("FB", "QI", "DB", "EN_B", "EN", 600, 900),
        inverter("Q", "DB", "Q", 740, 1120),
    ]
}

/// Q follows D while EN is high and holds while EN is low.
pub fn circuit(name: &str, topology: Topology) -> Result<Circuit, String> {
    let mut ports: Vec<(String, Direction)> = vec![("D".into(), Direction::Input), ("EN".into(), Direction::Input)];
    ports.extend(topology.ports());
    ports.push(("Q".into(), Direction::Output));
    Ok(Circuit {
        name: name.into(),
        ports,
        stages: topology.apply(reference()).map_err(|e| format!("{name}: {e}"))?,
        reference: reference(),
        topology,
        split_pairs: [vec![("EN".into(), "EN_B".into())], topology.split_pairs()].concat(),
    })
}
