use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::characterise::cells::{Behaviour, MUX4_FUNCTION, spec};
use crate::characterise::latch;

/// Logic levels of every input of a cell.
pub type Levels = BTreeMap<String, bool>;

/// Every input vector of the static benches, in counting order.
pub fn all_vectors(inputs: &[String]) -> Vec<Levels> {
    let n = inputs.len();
    (0u32..1 << n)
        .map(|i| inputs.iter().enumerate().map(|(b, p)| (p.clone(), i >> (n - 1 - b) & 1 == 1)).collect())
        .collect()
}

/// The role of a cell in the study.
#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    /// The study's load and driver, measured for C_inv and its own static power.
    Inverter,
    /// A routing driver, X = A, timed and measured at the loads of a long wire.
    Driver,
    /// A four-input multiplexer; `data` are its routing inputs A0 to A3.
    Mux { data: Vec<String> },
    /// A configuration latch, transparent while `enable` is high. `storage` is the node that
    /// holds the state, `storage_inverted` whether it holds the complement of the output.
    Latch {
        data: String,
        enable: String,
        storage: String,
        storage_inverted: bool,
    },
}

/// Where a cell's Liberty comes from.
#[derive(Clone, Debug, PartialEq)]
pub enum Source {
    /// lib/usher_CORNER.lib of this library.
    Library,
    /// The kit's sg13g2_stdcell Liberty of the corner.
    Kit,
}

/// How a switch stands by with the cell in it, which sets the cell's asleep figures and its
/// retention cases.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Standby {
    /// Stays awake, with no retention cases.
    Awake,
    /// Stays awake, and its retention cases hold the inputs through the window with no sleep edge.
    AwakeHeld,
    /// Sleeps at every input vector and drives its output asleep; a latch sleeps only with its
    /// enable low.
    Retains,
    /// Sleeps at every input vector and leaves its output floating.
    Floats,
    /// Sleeps only at its sleep vector, every data and select input low.
    SleepVector,
}

#[derive(Clone, Debug)]
pub struct StudyCell {
    pub name: String,
    /// Ports in the order of the netlist that the bench instantiates, supplies included.
    pub ports: Vec<String>,
    pub output: String,
    /// Logic inputs in port order, sleep pins left out.
    pub inputs: Vec<String>,
    /// (SLEEP, SLEEP_B)
    pub sleep: Option<(String, String)>,
    /// The output as a function of the inputs, for combinational cells.
    pub function: Option<String>,
    pub kind: Kind,
    pub source: Source,
    pub standby: Standby,
}

/// Every cell that has study benches, in the order the benches are written.
pub const STUDY_CELLS: [&str; 12] = [
    "inv_x1",
    "mux4_base_x2",
    "mux4_stack_x2",
    "mux4_sleep_x2",
    "mux4_zigzag_x2",
    "mux4_sleepystack_x2",
    "cfglat_base",
    "cfglat_sleepystack",
    "buf_x4",
    "buf_x8",
    "sg13g2_mux4_1",
    "sg13g2_dlhq_1",
];

impl StudyCell {
    pub fn is_mux(&self) -> bool {
        matches!(self.kind, Kind::Mux { .. })
    }

    pub fn is_latch(&self) -> bool {
        matches!(self.kind, Kind::Latch { .. })
    }

    pub fn is_driver(&self) -> bool {
        matches!(self.kind, Kind::Driver)
    }

    pub fn sleeps(&self) -> bool {
        matches!(self.standby, Standby::Retains | Standby::Floats | Standby::SleepVector)
    }

    pub fn has_retention(&self) -> bool {
        self.standby != Standby::Awake
    }

    /// Whether the cell may sleep with its inputs at `levels`. Every asleep figure takes its
    /// vectors from here.
    pub fn may_sleep_at(&self, levels: &Levels) -> bool {
        // A latch asleep is still transparent while its enable is high, only slower
        if let Kind::Latch { enable, .. } = &self.kind
            && levels.get(enable) != Some(&false)
        {
            return false;
        }
        match self.standby {
            Standby::Awake | Standby::AwakeHeld => false,
            Standby::Retains | Standby::Floats => true,
            Standby::SleepVector => self.inputs.iter().all(|p| levels.get(p) == Some(&false)),
        }
    }

    /// The input vectors at which the cell is measured asleep, in counting order.
    pub fn asleep_vectors(&self) -> Vec<Levels> {
        all_vectors(&self.inputs).into_iter().filter(|v| self.may_sleep_at(v)).collect()
    }

    /// The vectors over which the switch stands by: asleep where the cell sleeps, every vector
    /// awake where it cannot.
    pub fn standby_vectors(&self) -> Vec<Levels> {
        if self.sleeps() {
            self.asleep_vectors()
        } else {
            all_vectors(&self.inputs)
        }
    }

    /// Whether the pin is one of the multiplexer's routing inputs.
    pub fn is_data(&self, pin: &str) -> bool {
        match &self.kind {
            Kind::Mux { data } => data.iter().any(|d| d == pin),
            _ => false,
        }
    }
}

/// The kit's CDL, which gives the port order of its cells.
pub fn kit_cdl(kit: &Path) -> PathBuf {
    kit.join("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
}

/// The port list of a .SUBCKT line in a netlist's text.
pub fn subckt_ports(text: &str, cell: &str) -> Result<Vec<String>, String> {
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().map(|w| w.to_string()).collect());
        }
    }
    Err(format!("no .SUBCKT {cell} in the kit's netlist"))
}

/// A one-input cell is the study's inverter when its output is the input's complement and a
/// driver when it follows the input.
pub fn one_input_kind(name: &str, function: &str, input: &str) -> Result<Kind, String> {
    let expr = crate::characterise::logic::Expr::parse(function)?;
    let at = |high: bool| -> Result<bool, String> {
        let levels: Levels = [(input.to_string(), high)].into_iter().collect();
        expr.eval(&levels)
    };
    match (at(false)?, at(true)?) {
        (true, false) => Ok(Kind::Inverter),
        (false, true) => Ok(Kind::Driver),
        _ => Err(format!("{name}'s output {function:?} neither follows nor inverts {input}")),
    }
}

fn ours(name: &str) -> Result<StudyCell, String> {
    let s = spec(name)?;
    let ports: Vec<String> = s.ports.iter().map(|p| p.to_string()).collect();
    let inputs: Vec<String> = s.logic_inputs().iter().map(|p| p.to_string()).collect();
    let sleep = s.sleep.map(|(a, b)| (a.to_string(), b.to_string()));
    let (output, function, kind) = match &s.behaviour {
        Behaviour::Combinational { output, function } if inputs.len() == 1 => {
            (output.to_string(), Some(function.to_string()), one_input_kind(name, function, &inputs[0])?)
        }
        Behaviour::Combinational { output, function } => (
            output.to_string(),
            Some(function.to_string()),
            Kind::Mux {
                data: inputs.iter().filter(|p| p.starts_with('A')).cloned().collect(),
            },
        ),
        Behaviour::Latch { .. } => {
            let p = latch::pins(&s).ok_or_else(|| format!("{name} has no latch pins"))?;
            (
                p.output.to_string(),
                None,
                Kind::Latch {
                    data: p.data.to_string(),
                    enable: p.enable.to_string(),
                    storage: p.storage.to_lowercase(),
                    storage_inverted: p.storage_inverted,
                },
            )
        }
        Behaviour::Passive => return Err(format!("{name} has no output to study")),
    };
    let standby = match (name, &sleep) {
        ("mux4_stack_x2" | "cfglat_base", None) => Standby::AwakeHeld,
        (_, None) => Standby::Awake,
        ("mux4_sleepystack_x2" | "cfglat_sleepystack", Some(_)) => Standby::Retains,
        ("mux4_sleep_x2", Some(_)) => Standby::Floats,
        ("mux4_zigzag_x2", Some(_)) => Standby::SleepVector,
        (_, Some(_)) => return Err(format!("the study does not know at which vectors {name} may sleep")),
    };
    Ok(StudyCell {
        name: name.to_string(),
        ports,
        output,
        inputs,
        sleep,
        function,
        kind,
        source: Source::Library,
        standby,
    })
}

fn kit_cell(name: &str, cdl: &str) -> Result<StudyCell, String> {
    let ports = subckt_ports(cdl, name)?;
    let signals = |skip: &[&str]| -> Vec<String> {
        ports
            .iter()
            .filter(|p| !["VDD", "VSS"].contains(&p.as_str()) && !skip.contains(&p.as_str()))
            .cloned()
            .collect()
    };
    let cell = match name {
        "sg13g2_mux4_1" => {
            let inputs = signals(&["X"]);
            StudyCell {
                name: name.into(),
                ports: ports.clone(),
                output: "X".into(),
                kind: Kind::Mux {
                    data: inputs.iter().filter(|p| p.starts_with('A')).cloned().collect(),
                },
                inputs,
                sleep: None,
                function: Some(MUX4_FUNCTION.into()),
                source: Source::Kit,
                standby: Standby::Awake,
            }
        }
        // The kit's latch holds its state on qint, which drives Q through two inverters
        "sg13g2_dlhq_1" => StudyCell {
            name: name.into(),
            ports: ports.clone(),
            output: "Q".into(),
            inputs: signals(&["Q"]),
            sleep: None,
            function: None,
            kind: Kind::Latch {
                data: "D".into(),
                enable: "GATE".into(),
                storage: "qint".into(),
                storage_inverted: false,
            },
            source: Source::Kit,
            standby: Standby::Awake,
        },
        other => return Err(format!("the study has no description of the kit cell {other}")),
    };
    for pin in cell.inputs.iter().chain([&cell.output]) {
        if !ports.contains(pin) {
            return Err(format!("the kit's {name} has no port {pin}"));
        }
    }
    Ok(cell)
}

/// The study's description of one cell; kit cells take their ports from the kit's CDL text.
pub fn study_cell(name: &str, kit_cdl_text: &str) -> Result<StudyCell, String> {
    if name.starts_with("sg13g2_") {
        kit_cell(name, kit_cdl_text)
    } else {
        ours(name)
    }
}
