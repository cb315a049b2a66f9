use crate::circuit::{Circuit, Direction, Stage, Topology, inverter};
use crate::rules::Nm;

/// inv_x1's widths, the unit of every driver finger.
const UNIT_NMOS: Nm = 740;
const UNIT_PMOS: Nm = 1120;

fn fingered(name: &str, input: &str, output: &str, fingers: usize) -> Stage {
    let mut stage = inverter(name, input, output, UNIT_NMOS * fingers as Nm, UNIT_PMOS * fingers as Nm);
    for d in &mut stage.devices {
        d.fingers = fingers;
    }
    stage
}

/// X = A through two inverters: the output one `strength` inv_x1 fingers, the input one a
/// quarter of that, for a stage effort of about four.
pub fn buffer(name: &str, strength: usize) -> Result<Circuit, String> {
    if strength < 4 || strength % 4 != 0 {
        return Err(format!("{name}: a driver of strength {strength} has no whole input finger at an effort of four"));
    }
    let stages = vec![fingered("X_B", "A", "X_B", strength / 4), fingered("X", "X_B", "X", strength)];
    Ok(Circuit {
        name: name.into(),
        ports: vec![("A".into(), Direction::Input), ("X".into(), Direction::Output)],
        reference: stages.clone(),
        stages,
        topology: Topology::Base,
        split_pairs: Vec::new(),
    })
}
