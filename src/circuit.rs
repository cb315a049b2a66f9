use crate::rules::Nm;

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Kind {
    Nmos,
    Pmos,
}

/// One transistor of a stage. `width` is the total over every finger, as the schematic writes it.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub width: Nm,
    pub fingers: usize,
}

pub fn nmos(drain: &str, gate: &str, source: &str, width: Nm) -> Device {
    Device {
        kind: Kind::Nmos,
        drain: drain.into(),
        gate: gate.into(),
        source: source.into(),
        width,
        fingers: 1,
    }
}

pub fn pmos(drain: &str, gate: &str, source: &str, width: Nm) -> Device {
    Device {
        kind: Kind::Pmos,
        ..nmos(drain, gate, source, width)
    }
}

impl Device {
    pub fn with_fingers(mut self, fingers: usize) -> Device {
        self.fingers = fingers;
        self
    }

    pub fn finger_width(&self) -> Nm {
        self.width / self.fingers as Nm
    }
}

/// A static CMOS gate: its own pull-down and pull-up network, drawn side by side in the row.
#[derive(Clone, Debug)]
pub struct Stage {
    pub name: String,
    pub devices: Vec<Device>,
}

impl Stage {
    pub fn new(name: &str, devices: Vec<Device>) -> Stage {
        Stage {
            name: name.into(),
            devices,
        }
    }

    pub fn of(&self, kind: Kind) -> Vec<&Device> {
        self.devices.iter().filter(|d| d.kind == kind).collect()
    }
}

pub fn inverter(name: &str, input: &str, output: &str, wn: Nm, wp: Nm) -> Stage {
    Stage::new(name, vec![nmos(output, input, VSS, wn), pmos(output, input, VDD, wp)])
}

/// Inverting 2:1 multiplexer in AOI22 form: out = !((a & a_select) | (b & b_select)).
/// In each series pair the data device sits on the output side.
pub fn aoi22_mux(name: &str, a: &str, a_select: &str, b: &str, b_select: &str, out: &str, wn: Nm, wp: Nm) -> Stage {
    let na = format!("{out}_A");
    let nb = format!("{out}_B");
    let p = format!("{out}_P");
    Stage::new(
        name,
        vec![
            nmos(out, a, &na, wn),
            nmos(&na, a_select, VSS, wn),
            nmos(out, b, &nb, wn),
            nmos(&nb, b_select, VSS, wn),
            pmos(&p, a, VDD, wp),
            pmos(&p, a_select, VDD, wp),
            pmos(out, b, &p, wp),
            pmos(out, b_select, &p, wp),
        ],
    )
}

/// Inverter whose pull-down is enabled by `enable_n` on the supply side and pull-up by `enable_p`.
pub fn clocked_inverter(name: &str, input: &str, output: &str, enable_n: &str, enable_p: &str, wn: Nm, wp: Nm) -> Stage {
    let n = format!("{name}_N");
    let p = format!("{name}_P");
    Stage::new(
        name,
        vec![
            nmos(output, input, &n, wn),
            nmos(&n, enable_n, VSS, wn),
            pmos(output, input, &p, wp),
            pmos(&p, enable_p, VDD, wp),
        ],
    )
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

/// A cell's transistor netlist, stage by stage in the order they are placed along the row.
#[derive(Clone, Debug)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<(String, Direction)>,
    pub stages: Vec<Stage>,
    /// Gate pairs (NMOS gate, PMOS gate) that may share a poly column cut in two.
    pub split_pairs: Vec<(String, String)>,
}

impl Circuit {
    pub fn devices(&self) -> impl Iterator<Item = &Device> {
        self.stages.iter().flat_map(|s| s.devices.iter())
    }

    pub fn device_count(&self) -> usize {
        self.devices().count()
    }

    pub fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|(p, _)| p == net)
    }

    pub fn is_supply(net: &str) -> bool {
        net == VDD || net == VSS
    }

    pub fn drives_a_gate(&self, net: &str) -> bool {
        self.devices().any(|d| d.gate == net)
    }
}

/// The leakage technique a cell family is drawn with; every technique starts from the family's
/// reference stages.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Topology {
    Base,
}

impl Topology {
    pub fn apply(self, stages: Vec<Stage>) -> Vec<Stage> {
        match self {
            Topology::Base => stages,
        }
    }
}
