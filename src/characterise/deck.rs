use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::cells::CellSpec;
use super::config::Corner;

/// Everything a deck of one cell at one corner needs.
#[derive(Clone, Debug)]
pub struct Bench {
    pub spec: CellSpec,
    pub corner: Corner,
    /// The extracted netlist, as an absolute path.
    pub netlist: PathBuf,
    /// The kit's folder, $PDK_ROOT/ihp-sg13g2.
    pub kit: PathBuf,
}

/// One input's waveform as PWL points (seconds, volts).
pub type Pwl = Vec<(f64, f64)>;

/// One transient of a deck: every input's waveform, the output load and the time steps.
#[derive(Clone, Debug)]
pub struct Transient {
    pub waves: Vec<(String, Pwl)>,
    /// F
    pub load: f64,
    pub step: f64,
    pub stop: f64,
    pub max_step: f64,
    pub hold: Hold,
}

/// What acts on the output besides its load. Every transient of a deck must hold it the same way,
/// because the deck's elements differ.
#[derive(Clone, Debug, Default, PartialEq)]
pub enum Hold {
    #[default]
    Free,
    /// Conductances in S, as PWL, from the output to ground and to the supply: a pull on an output
    /// that floats.
    Pulled { to_ground: Pwl, to_supply: Pwl },
    /// A voltage source drives the output in place of the load, for the capacitance of an output
    /// whose driver is off.
    Driven(Pwl),
}

impl Hold {
    fn kind(&self) -> &'static str {
        match self {
            Hold::Free => "free",
            Hold::Pulled { .. } => "pulled",
            Hold::Driven(_) => "driven",
        }
    }
}

/// The sources that carry a pull's conductances as volts.
const PULL_SOURCES: [&str; 2] = ["vpull0", "vpull1"];

/// The simulator options of every transient. At ngspice's own truncation tolerance (7) an output
/// edge inside a slow input ramp is sampled so sparsely that its 20-80 % time reads up to 17 %
/// long; at 0.5 inv_x1's slews were within 1.7 % and its delays within 0.5 % of a 2 ps step.
pub const TRAN_OPTIONS: &str = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5";

/// Operating points keep ngspice's own first Newton limit: a larger one lets every state that
/// needs gmin stepping spend a thousand iterations first.
pub const OP_OPTIONS: &str = ".option klu gmin=1e-15";

/// The model sections of a process corner.
pub fn model_sections(process: &str) -> Result<[(&'static str, &'static str); 2], String> {
    Ok(match process {
        "tt" => [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt")],
        "ss" => [("cornerMOSlv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ss")],
        "ff" => [("cornerMOSlv.lib", "mos_ff"), ("cornerMOShv.lib", "mos_ff")],
        "sf" => [("cornerMOSlv.lib", "mos_sf"), ("cornerMOShv.lib", "mos_sf")],
        "fs" => [("cornerMOSlv.lib", "mos_fs"), ("cornerMOShv.lib", "mos_fs")],
        other => return Err(format!("no model section for process {other}")),
    })
}

pub fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

pub fn source(pin: &str) -> String {
    format!("v{}", pin.to_ascii_lowercase())
}

/// A number as SPICE text, exact enough for picosecond edges.
pub fn num(v: f64) -> String {
    if v == 0.0 { "0".into() } else { format!("{v:.9e}") }
}

impl Bench {
    pub fn models(&self) -> PathBuf {
        self.kit.join("libs.tech/ngspice/models")
    }

    /// Title, models, temperature, the cell and its supplies.
    pub fn head(&self, title: &str) -> Result<String, String> {
        let mut o = String::new();
        let c = &self.corner;
        let _ = writeln!(o, "* {title} at {}, {} V, {} C", c.process, c.vdd, c.temp);
        for (file, section) in model_sections(&c.process)? {
            let _ = writeln!(o, ".lib {} {section}", self.models().join(file).display());
        }
        let _ = writeln!(o, ".temp {}", c.temp);
        let _ = writeln!(o, ".include {}", self.netlist.display());
        let nodes: Vec<String> = self.spec.ports.iter().map(|p| node(p)).collect();
        let _ = writeln!(o, "xdut {} {}", nodes.join(" "), self.spec.name);
        let _ = writeln!(o, "vvdd vdd 0 {}", self.corner.vdd);
        let _ = writeln!(o, "vvss vss 0 0");
        Ok(o)
    }

    /// The vectors a transient writes: every input's voltage, the output, the supply current and
    /// every input's current.
    pub fn vectors(&self) -> Vec<String> {
        let mut v: Vec<String> = self.spec.inputs().iter().map(|p| format!("v({})", node(p))).collect();
        if let Some(out) = self.spec.output() {
            v.push(format!("v({})", node(out)));
        }
        v.push("i(vvdd)".into());
        v.extend(self.spec.inputs().iter().map(|p| format!("i({})", source(p))));
        v
    }

    /// A deck that runs each transient in turn and writes its vectors to PREFIX.N.txt. A deck whose
    /// output is driven saves the driving source's current as i(vX) among `extra`'s vectors.
    pub fn transients(
        &self,
        title: &str,
        runs: &[Transient],
        prefix: &str,
        extra: &[String],
    ) -> Result<String, String> {
        let first = runs.first().ok_or("a deck needs at least one transient")?;
        if let Some(other) = runs.iter().find(|t| t.hold.kind() != first.hold.kind()) {
            return Err(format!(
                "a deck holds its output one way, and here one transient is {} and another {}",
                first.hold.kind(),
                other.hold.kind()
            ));
        }
        let mut o = self.head(title)?;
        for pin in self.spec.inputs() {
            let wave = first
                .waves
                .iter()
                .find(|(p, _)| p == pin)
                .ok_or_else(|| format!("no waveform for input {pin}"))?;
            let _ = writeln!(o, "{} {} 0 pwl({})", source(pin), node(pin), pwl_text(&wave.1, " "));
        }
        let out = self.spec.output().ok_or("a transient needs an output")?;
        let x = node(out);
        match &first.hold {
            Hold::Free => {
                let _ = writeln!(o, "cload {x} 0 {}", num(first.load));
            }
            Hold::Pulled { to_ground, to_supply } => {
                let _ = writeln!(o, "cload {x} 0 {}", num(first.load));
                for (name, wave) in PULL_SOURCES.iter().zip([to_ground, to_supply]) {
                    let _ = writeln!(o, "{name} {} 0 pwl({})", &name[1..], pwl_text(wave, " "));
                }
                let _ = writeln!(
                    o,
                    "bpull {x} 0 i=v(pull0)*v({x})+v(pull1)*(v({x})-{})",
                    num(self.corner.vdd)
                );
            }
            Hold::Driven(wave) => {
                let _ = writeln!(o, "{} {x} 0 pwl({})", source(out), pwl_text(wave, " "));
            }
        }
        let _ = writeln!(o, "{TRAN_OPTIONS}");
        let _ = writeln!(o, ".control");
        let _ = writeln!(o, "set wr_singlescale");
        let mut vectors = self.vectors();
        vectors.extend(extra.iter().cloned());
        let vectors = vectors.join(" ");
        let _ = writeln!(o, "save {vectors}");
        for (n, t) in runs.iter().enumerate() {
            for (pin, wave) in &t.waves {
                let _ = writeln!(o, "alter @{}[pwl] = [ {} ]", source(pin), pwl_text(wave, " "));
            }
            match &t.hold {
                Hold::Free => {
                    let _ = writeln!(o, "alter cload = {}", num(t.load));
                }
                Hold::Pulled { to_ground, to_supply } => {
                    let _ = writeln!(o, "alter cload = {}", num(t.load));
                    for (name, wave) in PULL_SOURCES.iter().zip([to_ground, to_supply]) {
                        let _ = writeln!(o, "alter @{name}[pwl] = [ {} ]", pwl_text(wave, " "));
                    }
                }
                Hold::Driven(wave) => {
                    let _ = writeln!(o, "alter @{}[pwl] = [ {} ]", source(out), pwl_text(wave, " "));
                }
            }
            let _ = writeln!(o, "tran {} {} 0 {}", num(t.step), num(t.stop), num(t.max_step));
            let _ = writeln!(o, "wrdata {prefix}.{n}.txt {vectors}");
            let _ = writeln!(o, "destroy all");
        }
        o.push_str("quit\n.endc\n.end\n");
        Ok(o)
    }

    /// A deck of DC operating points of one instance of the cell, one for each row of input levels
    /// in turn, printing every source's current as `op N i(SOURCE) = VALUE` lines.
    pub fn operating_point_walk(&self, title: &str, rows: &[Vec<(String, f64)>]) -> Result<String, String> {
        let mut o = self.head(title)?;
        for pin in self.spec.inputs() {
            let _ = writeln!(o, "{} {} 0 dc 0", source(pin), node(pin));
        }
        let _ = writeln!(o, "{OP_OPTIONS}");
        let _ = writeln!(o, ".control");
        let mut sources = vec!["vvdd".to_string()];
        sources.extend(self.spec.inputs().iter().map(|p| source(p)));
        for (n, row) in rows.iter().enumerate() {
            for pin in self.spec.inputs() {
                let v = level_in(row, pin, n)?;
                let _ = writeln!(o, "alter {} dc = {}", source(pin), num(v));
            }
            let _ = writeln!(o, "op");
            for s in &sources {
                let _ = writeln!(o, "echo op {n} i({s}) = $&i({s})");
            }
            let _ = writeln!(o, "destroy all");
        }
        o.push_str("quit\n.endc\n.end\n");
        Ok(o)
    }

    /// A deck of DC operating points, one instance of the cell for each row of input levels, each
    /// in a subcircuit of its own with its own sources, so that one operating point settles them
    /// all. Each instance's nodes may be seeded. The deck prints every source's current and the
    /// voltages of `probes`, as `op N NAME = VALUE` lines.
    pub fn operating_points(
        &self,
        title: &str,
        rows: &[Vec<(String, f64)>],
        nodesets: &[Vec<(String, f64)>],
        probes: &[String],
    ) -> Result<String, String> {
        let head = self.head(title)?;
        let mut o = String::new();
        let mut body = String::new();
        for line in head.lines() {
            if line.starts_with("xdut ") || line.starts_with("vvdd ") || line.starts_with("vvss ") {
                body.push_str(line);
                body.push('\n');
            } else {
                o.push_str(line);
                o.push('\n');
            }
        }
        let mut lets = String::new();
        for (n, row) in rows.iter().enumerate() {
            let _ = writeln!(o, ".subckt state{n}");
            o.push_str(&body);
            for pin in self.spec.inputs() {
                let v = level_in(row, pin, n)?;
                let _ = writeln!(o, "{} {} 0 {}", source(pin), node(pin), num(v));
            }
            let _ = writeln!(o, ".ends");
            let _ = writeln!(o, "x{n} state{n}");
            for (node, v) in nodesets.get(n).into_iter().flatten() {
                let _ = writeln!(o, ".nodeset v(x{n}.{node})={}", num(*v));
            }
            let mut sources = vec!["vvdd".to_string()];
            sources.extend(self.spec.inputs().iter().map(|p| source(p)));
            for s in sources {
                let _ = writeln!(lets, "echo op {n} i({s}) = $&i(v.x{n}.{s})");
            }
            for p in probes {
                let _ = writeln!(lets, "echo op {n} v({p}) = $&v(x{n}.{p})");
            }
        }
        let _ = writeln!(o, "{OP_OPTIONS}");
        let _ = writeln!(o, ".control");
        let _ = writeln!(o, "op");
        o.push_str(&lets);
        o.push_str("quit\n.endc\n.end\n");
        Ok(o)
    }
}

pub fn level_in(row: &[(String, f64)], pin: &str, n: usize) -> Result<f64, String> {
    row.iter()
        .find(|(p, _)| p == pin)
        .map(|(_, v)| *v)
        .ok_or_else(|| format!("no level for input {pin} in operating point {n}"))
}

pub fn pwl_text(points: &[(f64, f64)], sep: &str) -> String {
    points
        .iter()
        .map(|(t, v)| format!("{} {}", num(*t), num(*v)))
        .collect::<Vec<_>>()
        .join(sep)
}

/// The kit's .spiceinit with one thread, for a run folder.
pub fn spiceinit(kit: &Path) -> Result<String, String> {
    let file = kit.join("libs.tech/ngspice/.spiceinit");
    let text = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {}: {e}", file.display()))?;
    Ok(format!("{text}\nset num_threads=1\n"))
}
