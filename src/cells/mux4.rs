use crate::circuit::{Circuit, Direction, Stage, Topology, aoi22_mux, inverter};

/// The reference stages, in the order they sit along the row.
fn reference() -> Vec<Stage> {
    let mut output = inverter("X", "X_B", "X", 1480, 2240);
    for d in &mut output.devices {
        d.fingers = 2;
    }
    vec![
        inverter("S0_B", "S0", "S0_B", 600, 900),
        aoi22_mux("N01", "A0", "S0_B", "A1", "S0", "N01", 640, 1000),
        aoi22_mux("N23", "A2", "S0_B", "A3", "S0", "N23", 640, 1000),
        inverter("S1_B", "S1", "S1_B", 600, 900),
        aoi22_mux("M", "N01", "S1_B", "N23", "S1", "M", 640, 1000),
        inverter("X_B", "M", "X_B", 600, 900),
        output,
    ]
}

/// X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0), with an output stage of two fingers.
pub fn circuit(name: &str, topology: Topology) -> Result<Circuit, String> {
    let mut ports: Vec<(String, Direction)> =
        ["A0", "A1", "A2", "A3", "S0", "S1"].iter().map(|p| (p.to_string(), Direction::Input)).collect();
    ports.extend(topology.ports());
    ports.push(("X".into(), Direction::Output));
    Ok(Circuit {
        name: name.into(),
        ports,
        stages: topology.apply(reference()).map_err(|e| format!("{name}: {e}"))?,
        reference: reference(),
        topology,
        split_pairs: topology.split_pairs(),
    })
}
