use crate::cells;
use crate::circuit::{SLEEP, SLEEP_B, Topology};

/// What a cell does, as the characteriser drives it.
#[derive(Clone, Debug, PartialEq)]
pub enum Behaviour {
    /// No input and no arc: area and supply pins, and the outputs of `CellSpec::constants`.
    Passive,
    Combinational {
        output: &'static str,
        function: &'static str,
    },
    /// A level-sensitive latch, transparent while `enable` is high. `storage` is the internal node
    /// that holds the state, `storage_inverted` whether it holds the complement of `output`.
    Latch {
        output: &'static str,
        data: &'static str,
        enable: &'static str,
        storage: &'static str,
        storage_inverted: bool,
    },
}

#[derive(Clone, Debug)]
pub struct CellSpec {
    pub name: &'static str,
    /// Ports in the schematic's .subckt order, supplies included.
    pub ports: &'static [&'static str],
    pub behaviour: Behaviour,
    /// (SLEEP, SLEEP_B) for a cell with sleep devices.
    pub sleep: Option<(&'static str, &'static str)>,
    /// The leakage technique, which sets what the output does asleep.
    pub topology: Topology,
    /// Outputs of a passive cell held at a constant, with their Liberty function ("1" or "0").
    pub constants: &'static [(&'static str, &'static str)],
}

pub const MUX4_FUNCTION: &str = "(A0 & !S0 & !S1) | (A1 & S0 & !S1) | (A2 & !S0 & S1) | (A3 & S0 & S1)";

pub fn spec(name: &str) -> Result<CellSpec, String> {
    let ports = cells::ports(name).ok_or_else(|| format!("no cell named {name}"))?;
    let mux4 = Behaviour::Combinational {
        output: "X",
        function: MUX4_FUNCTION,
    };
    let cfglat = Behaviour::Latch {
        output: "Q",
        data: "D",
        enable: "EN",
        storage: "DB",
        storage_inverted: true,
    };
    let buffer = Behaviour::Combinational {
        output: "X",
        function: "A",
    };
    let mut constants: &'static [(&'static str, &'static str)] = &[];
    let (behaviour, sleep, topology) = match name {
        "tap" | "fill" => (Behaviour::Passive, None, Topology::Base),
        "tie" => {
            constants = &[("HI", "1"), ("LO", "0")];
            (Behaviour::Passive, None, Topology::Base)
        }
        "inv_x1" => (
            Behaviour::Combinational {
                output: "Y",
                function: "!A",
            },
            None,
            Topology::Base,
        ),
        "mux4_base_x2" => (mux4, None, Topology::Base),
        "mux4_stack_x2" => (mux4, None, Topology::Stack),
        "mux4_sleep_x2" => (mux4, Some((SLEEP, SLEEP_B)), Topology::Sleep),
        "mux4_zigzag_x2" => (mux4, Some((SLEEP, SLEEP_B)), Topology::Zigzag),
        "mux4_sleepystack_x2" => (mux4, Some((SLEEP, SLEEP_B)), Topology::SleepyStack),
        "cfglat_base" => (cfglat, None, Topology::Base),
        "cfglat_sleepystack" => (cfglat, Some((SLEEP, SLEEP_B)), Topology::SleepyStack),
        "buf_x4" | "buf_x8" => (buffer, None, Topology::Base),
        other => return Err(format!("the characteriser has no description of {other}")),
    };
    Ok(CellSpec {
        name: cells::CELLS.iter().find(|(n, _)| *n == name).unwrap().0,
        ports,
        behaviour,
        sleep,
        topology,
        constants,
    })
}

impl CellSpec {
    pub fn is_supply(pin: &str) -> bool {
        pin == "VDD" || pin == "VSS"
    }

    pub fn output(&self) -> Option<&'static str> {
        match &self.behaviour {
            Behaviour::Passive => None,
            Behaviour::Combinational { output, .. } | Behaviour::Latch { output, .. } => Some(output),
        }
    }

    /// Signal inputs in port order, sleep pins included.
    pub fn inputs(&self) -> Vec<&'static str> {
        let out = self.output();
        self.ports
            .iter()
            .copied()
            .filter(|p| !Self::is_supply(p) && Some(*p) != out && !self.constants.iter().any(|(c, _)| c == p))
            .collect()
    }

    /// The constant outputs and their levels. A cell with constants must be passive, have no
    /// input and name each constant among its ports once, with the function "1" or "0".
    pub fn constant_outputs(&self) -> Result<Vec<(&'static str, bool)>, String> {
        if self.constants.is_empty() {
            return Ok(Vec::new());
        }
        if self.behaviour != Behaviour::Passive {
            return Err(format!("{}: only a passive cell holds constant outputs", self.name));
        }
        let mut out: Vec<(&'static str, bool)> = Vec::new();
        for &(pin, function) in self.constants {
            if !self.ports.contains(&pin) || Self::is_supply(pin) {
                return Err(format!("{}: the constant output {pin} is no signal port", self.name));
            }
            if out.iter().any(|(p, _)| *p == pin) {
                return Err(format!("{}: the constant output {pin} is given twice", self.name));
            }
            let level = match function {
                "1" => true,
                "0" => false,
                other => {
                    return Err(format!(
                        "{}: the constant output {pin} has the function {other:?}, not \"1\" or \"0\"",
                        self.name
                    ));
                }
            };
            out.push((pin, level));
        }
        if let Some(input) = self.inputs().first() {
            return Err(format!(
                "{}: a cell with constant outputs has no input, and {input} is one",
                self.name
            ));
        }
        Ok(out)
    }

    /// Whether the characteriser simulates the cell: every cell with an output or a constant.
    pub fn simulated(&self) -> bool {
        self.behaviour != Behaviour::Passive || !self.constants.is_empty()
    }

    /// The condition under which the output floats, in Liberty's `three_state` form: the sleep
    /// topology turns off every stage's header and footer, so X floats while SLEEP is high.
    pub fn three_state(&self) -> Option<String> {
        match (self.topology, self.sleep) {
            (Topology::Sleep, Some((s, sb))) => Some(format!("{s} & !{sb}")),
            _ => None,
        }
    }

    /// Inputs that carry logic: every input but the sleep pins.
    pub fn logic_inputs(&self) -> Vec<&'static str> {
        let sleep: Vec<&str> = self.sleep.map(|(a, b)| vec![a, b]).unwrap_or_default();
        self.inputs().into_iter().filter(|p| !sleep.contains(p)).collect()
    }
}
