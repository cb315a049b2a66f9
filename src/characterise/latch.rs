use super::arcs::{LEAD, first_window, steps};
use super::cells::{Behaviour, CellSpec};
use super::deck::{Hold, Pwl, Transient};
use super::wave::{Edge, KIT_THRESHOLDS, Waves, crossing, ramp_time, value_at};

/// The names a latch's characterisation needs.
#[derive(Clone, Copy, Debug)]
pub struct LatchPins {
    pub output: &'static str,
    pub data: &'static str,
    pub enable: &'static str,
    pub storage: &'static str,
    pub storage_inverted: bool,
}

pub fn pins(spec: &CellSpec) -> Option<LatchPins> {
    match spec.behaviour {
        Behaviour::Latch {
            output,
            data,
            enable,
            storage,
            storage_inverted,
        } => Some(LatchPins {
            output,
            data,
            enable,
            storage,
            storage_inverted,
        }),
        _ => None,
    }
}

/// A leakage state of a latch: the inputs, and the value it stores.
#[derive(Clone, Debug, PartialEq)]
pub struct LeakageState {
    pub enable: bool,
    pub data: bool,
    pub stored: bool,
}

impl LeakageState {
    pub fn when(&self, p: &LatchPins) -> String {
        let lit = |on: bool, name: &str| if on { name.to_string() } else { format!("!{name}") };
        if self.enable {
            format!("{} & {}", lit(true, p.enable), lit(self.data, p.data))
        } else {
            format!(
                "{} & {} & {}",
                lit(false, p.enable),
                lit(self.data, p.data),
                lit(self.stored, p.output)
            )
        }
    }
}

/// Six states: EN high with each D, and EN low with each D and each stored value. EN high with the
/// other stored value is no state, because the open input overrides it.
pub fn leakage_states() -> Vec<LeakageState> {
    let mut out = Vec::new();
    for data in [false, true] {
        out.push(LeakageState {
            enable: true,
            data,
            stored: data,
        });
    }
    for data in [false, true] {
        for stored in [false, true] {
            out.push(LeakageState {
                enable: false,
                data,
                stored,
            });
        }
    }
    out
}

fn level(on: bool, vdd: f64) -> f64 {
    if on { vdd } else { 0.0 }
}

fn edge(pwl: &mut Pwl, at: f64, ramp: f64, to: f64) {
    let now = pwl.last().unwrap().1;
    pwl.push((at, now));
    pwl.push((at + ramp, to));
}

fn close(pwl: &mut Pwl) {
    let now = pwl.last().unwrap().1;
    pwl.push((1e-3, now));
}

/// Every input's waveform: EN's to the enable, D's to every other input.
fn latch_waves(spec: &CellSpec, p: &LatchPins, mut en: Pwl, mut d: Pwl) -> Vec<(String, Pwl)> {
    close(&mut en);
    close(&mut d);
    spec.inputs()
        .iter()
        .map(|pin| {
            let w = if *pin == p.enable { en.clone() } else { d.clone() };
            (pin.to_string(), w)
        })
        .collect()
}

/// A transient that writes a leakage state: the latch opens with D at the value to store, closes,
/// and then D moves to the state's own value; the run ends a long window later.
pub fn write_state(spec: &CellSpec, p: &LatchPins, state: &LeakageState, vdd: f64) -> Transient {
    let ramp = ramp_time(0.08e-9, KIT_THRESHOLDS);
    let window = 2e-9;
    let mut en: Pwl = vec![(0.0, vdd)];
    let mut d: Pwl = vec![(0.0, level(state.stored, vdd))];
    if !state.enable {
        edge(&mut en, LEAD, ramp, 0.0);
        edge(&mut d, LEAD + ramp + window, ramp, level(state.data, vdd));
    }
    let (step, max_step) = steps(ramp, window);
    Transient {
        waves: latch_waves(spec, p, en, d),
        load: 1e-15,
        step,
        stop: LEAD + 2.0 * (ramp + window) + window,
        max_step,
        hold: Hold::Free,
    }
}

/// The levels that a written state must show: the output and the storage node, each within 10 %
/// of its rail.
pub fn expected(p: &LatchPins, state: &LeakageState, vdd: f64) -> (f64, f64) {
    let storage = if p.storage_inverted {
        !state.stored
    } else {
        state.stored
    };
    (level(state.stored, vdd), level(storage, vdd))
}

pub fn on_rail(value: f64, rail: f64, vdd: f64) -> bool {
    (value - rail).abs() <= 0.1 * vdd
}

/// Setup or hold.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Check {
    Setup,
    Hold,
}

impl Check {
    pub fn name(self) -> &'static str {
        match self {
            Check::Setup => "setup",
            Check::Hold => "hold",
        }
    }
}

/// One trial of a constraint: D's edge at `offset` seconds from EN's closing mid-point (before it
/// for setup, after it for hold).
#[derive(Clone, Debug)]
pub struct Trial {
    pub check: Check,
    /// D's edge
    pub edge: Edge,
    pub offset: f64,
    /// D's mid-point
    pub data_at: f64,
    pub enable_at: f64,
    pub transient: Transient,
}

/// The load on the output while constraints are simulated, the table's smallest.
pub const CONSTRAINT_LOAD: f64 = 1e-15;

/// The delay of Q may grow by at most this share over its own while D comes earlier.
pub const PUSH_OUT: f64 = 0.01;

/// Q may leave its rail by at most this share of the supply in a hold trial.
pub const GLITCH: f64 = 0.05;

/// The trial transient. In a setup trial the latch is open with D at the opposite of its new
/// value, D moves, and EN closes `offset` after D's mid-point. In a hold trial the latch closes on
/// D's old value and D moves `offset` after EN's mid-point.
pub fn trial(
    spec: &CellSpec,
    p: &LatchPins,
    check: Check,
    data_edge: Edge,
    data_slew_ns: f64,
    enable_slew_ns: f64,
    offset: f64,
    vdd: f64,
) -> Trial {
    let rd = ramp_time(data_slew_ns * 1e-9, KIT_THRESHOLDS);
    let re = ramp_time(enable_slew_ns * 1e-9, KIT_THRESHOLDS);
    let lead = LEAD + 2.0 * (rd + re) + 0.2e-9;
    let window = first_window(data_slew_ns.max(enable_slew_ns), CONSTRAINT_LOAD * 1e12);
    let new = data_edge == Edge::Rise;
    let mut en: Pwl = vec![(0.0, vdd)];
    let mut d: Pwl = vec![(0.0, level(!new, vdd))];
    let (data_at, enable_at) = match check {
        Check::Setup => (lead, lead + offset),
        Check::Hold => (lead + offset, lead),
    };
    edge(&mut d, data_at - rd / 2.0, rd, level(new, vdd));
    edge(&mut en, enable_at - re / 2.0, re, 0.0);
    let stop = data_at.max(enable_at) + rd.max(re) + window;
    let (step, max_step) = steps(rd.min(re), window);
    Trial {
        check,
        edge: data_edge,
        offset,
        data_at,
        enable_at,
        transient: Transient {
            waves: latch_waves(spec, p, en, d),
            load: CONSTRAINT_LOAD,
            step,
            stop,
            max_step,
            hold: Hold::Free,
        },
    }
}

/// The delay from D's mid-point to Q's, in a setup trial with D far ahead of EN; an error if Q
/// never follows.
pub fn reference_delay(t: &Trial, waves: &Waves, p: &LatchPins, vdd: f64) -> Result<f64, String> {
    let q = waves.column(&format!("v({})", p.output.to_ascii_lowercase()))?;
    let at = crossing(&waves.time, q, 0.5 * vdd, t.edge, t.data_at - 1e-9, waves.end())
        .ok_or("Q never follows D with D far ahead of EN's closing edge")?;
    Ok(at - t.data_at)
}

/// Whether the latch works in a trial. Setup: Q follows D once, ends within 10 % of the new
/// value, and its delay from D exceeds the reference by at most PUSH_OUT. Hold: Q never leaves
/// its old rail by more than GLITCH.
pub fn works(t: &Trial, waves: &Waves, p: &LatchPins, reference: f64, vdd: f64) -> Result<bool, String> {
    let q = waves.column(&format!("v({})", p.output.to_ascii_lowercase()))?;
    let time = &waves.time;
    let new = t.edge == Edge::Rise;
    match t.check {
        Check::Setup => {
            let Some(at) = crossing(time, q, 0.5 * vdd, t.edge, 0.0, waves.end()) else {
                return Ok(false);
            };
            let back = crossing(time, q, 0.5 * vdd, t.edge.opposite(), at, waves.end());
            let end = value_at(time, q, waves.end());
            Ok(back.is_none() && on_rail(end, level(new, vdd), vdd) && at - t.data_at <= reference * (1.0 + PUSH_OUT))
        }
        Check::Hold => {
            let old = level(!new, vdd);
            Ok(q.iter().all(|v| (v - old).abs() <= GLITCH * vdd))
        }
    }
}

/// A bracket [fails, works] of offsets around a constraint, narrowed round by round.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bracket {
    pub fails: f64,
    pub works: f64,
}

/// The offsets to try inside a bracket: `count` evenly spaced points strictly inside.
pub fn probes(b: Bracket, count: usize) -> Vec<f64> {
    (1..=count)
        .map(|k| b.fails + (b.works - b.fails) * k as f64 / (count + 1) as f64)
        .collect()
}

/// The new bracket from the outcomes of a round: its upper end is the smallest offset above which
/// every trial works, its lower end the largest failing offset below that.
pub fn narrow(b: Bracket, outcomes: &[(f64, bool)]) -> Bracket {
    let mut all: Vec<(f64, bool)> = outcomes.to_vec();
    all.push((b.fails, false));
    all.push((b.works, true));
    all.sort_by(|x, y| x.0.total_cmp(&y.0));
    let mut works = b.works;
    for (offset, ok) in all.iter().rev() {
        if *ok {
            works = *offset;
        } else {
            break;
        }
    }
    let fails = all
        .iter()
        .filter(|(o, ok)| !ok && *o < works)
        .map(|(o, _)| *o)
        .fold(b.fails, f64::max);
    Bracket { fails, works }
}

/// The first bracket: D a full ramp of each pin and more ahead of or behind EN.
pub fn first_bracket(data_slew_ns: f64, enable_slew_ns: f64) -> Bracket {
    let span = ramp_time((data_slew_ns + enable_slew_ns) * 1e-9, KIT_THRESHOLDS);
    Bracket {
        fails: -span - 0.1e-9,
        works: span + 0.5e-9,
    }
}
