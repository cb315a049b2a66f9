use super::cells::{Behaviour, CellSpec};
use super::config::Config;
use super::deck::{Hold, Pwl, Transient};
use super::liberty::{Sense, TimingType};
use super::logic::{Expr, State, all_states, describe};
use super::wave::{
    Edge, EdgeTiming, KIT_THRESHOLDS, Thresholds, Waves, crossing, early_edge_timing, edge_timing, integral, ramp_time,
    value_at,
};

/// Table indices: input slews in ns and loads in pF.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// The kit's own index range, input slews 18.6 ps to 2.5074 ns and loads 1 fF to 300 fF; 10 fF
/// is about three inv_x1 inputs.
pub fn awake_grid() -> Grid {
    Grid {
        slews: vec![0.0186, 0.08, 0.3, 1.0, 2.5074],
        loads: vec![0.001, 0.01, 0.04, 0.12, 0.3],
    }
}

pub fn asleep_grid() -> Grid {
    Grid {
        slews: vec![0.0186, 0.3, 2.5074],
        loads: vec![0.001, 0.04, 0.3],
    }
}

pub fn constraint_slews() -> Vec<f64> {
    vec![0.0186, 0.3, 2.5074]
}

pub const MAX_TRANSITION: f64 = 2.5074;

impl Grid {
    pub fn points(&self) -> Vec<(usize, usize)> {
        (0..self.slews.len())
            .flat_map(|i| (0..self.loads.len()).map(move |j| (i, j)))
            .collect()
    }

    /// The table centre and the two extreme-slew corners, fastest slew at the largest load and
    /// slowest slew at the smallest.
    pub fn screening_points(&self) -> Vec<(usize, usize)> {
        let (n, m) = (self.slews.len(), self.loads.len());
        vec![(n / 2, m / 2), (0, m - 1), (n - 1, 0)]
    }
}

/// The sleep state an arc is characterised in.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mode {
    Always,
    Awake,
    Asleep,
}

/// How the arc's input is driven in one transient.
#[derive(Clone, Debug, PartialEq)]
pub enum Drive {
    /// The related pin rises and then falls, every other input held at the side state.
    Toggle,
    /// A latch's enable: the latch is written with one value, closed, its data changed, and
    /// opened, once for each value.
    LatchEnable { data: &'static str },
    /// The sleep pair wakes the cell, whose floating output was pulled to the rail opposite the
    /// one it is driven to and let go just before the edge.
    Wake,
    /// The sleep pair puts the awake cell to sleep while a pull of DISABLE_PULL draws the output
    /// toward the other rail.
    Sleep,
}

/// One timing group of an output: a related pin, its `when`, its side states and its table.
#[derive(Clone, Debug)]
pub struct Arc {
    pub related: &'static str,
    pub output: &'static str,
    pub when: Option<String>,
    pub mode: Mode,
    pub sense: Sense,
    pub kind: TimingType,
    pub grid: Grid,
    pub drive: Drive,
    /// Every side state that the `when` and the configuration's `legal` allow and in which the
    /// related pin moves the output: one value for every other input.
    pub states: Vec<State>,
    /// Whether the cell's devices are split into halves in series.
    pub split: bool,
}

impl Arc {
    pub fn label(&self) -> String {
        match self.kind {
            TimingType::ThreeStateEnable => return format!("{}-{}.enable", self.related, self.output),
            TimingType::ThreeStateDisable => return format!("{}-{}.disable", self.related, self.output),
            _ => {}
        }
        match self.mode {
            Mode::Always => format!("{}-{}", self.related, self.output),
            Mode::Awake => format!("{}-{}.awake", self.related, self.output),
            Mode::Asleep => format!("{}-{}.asleep", self.related, self.output),
        }
    }

    pub fn template(&self) -> String {
        format!("delay_{}x{}", self.grid.slews.len(), self.grid.loads.len())
    }

    pub fn energy_template(&self) -> String {
        format!("energy_{}x{}", self.grid.slews.len(), self.grid.loads.len())
    }

    /// Whether this arc is simulated at three points first, to find its slowest side states and
    /// the window of every table point. An arc of a cell with split devices is screened even with
    /// one side state, because its internal nodes settle after the first window ends.
    pub fn screened(&self) -> bool {
        self.states.len() > 1 || self.split
    }

    /// Whether the sleep pair enables or disables a three-state output in this arc.
    pub fn three_state(&self) -> bool {
        matches!(self.drive, Drive::Wake | Drive::Sleep)
    }
}

pub fn sleep_when(spec: &CellSpec, mode: Mode) -> Option<String> {
    let (s, sb) = spec.sleep?;
    match mode {
        Mode::Always => None,
        Mode::Awake => Some(format!("!{s} & {sb}")),
        Mode::Asleep => Some(format!("{s} & !{sb}")),
    }
}

/// Side states of a combinational arc: every value of the other inputs for which the `when` and
/// `legal` hold with the related pin at either level, and the output differs between the two.
pub fn side_states(
    inputs: &[&str],
    related: &str,
    function: &Expr,
    when: Option<&Expr>,
    legal: Option<&Expr>,
) -> Result<(Vec<State>, Sense), String> {
    let others: Vec<&str> = inputs.iter().copied().filter(|p| *p != related).collect();
    let mut states = Vec::new();
    let (mut rises, mut falls) = (false, false);
    for state in all_states(&others) {
        let mut low = state.clone();
        low.insert(related.to_string(), false);
        let mut high = state.clone();
        high.insert(related.to_string(), true);
        let allowed = |s: &State| -> Result<bool, String> {
            Ok(when.map(|w| w.eval(s)).transpose()?.unwrap_or(true)
                && legal.map(|l| l.eval(s)).transpose()?.unwrap_or(true))
        };
        if !allowed(&low)? || !allowed(&high)? {
            continue;
        }
        let (f0, f1) = (function.eval(&low)?, function.eval(&high)?);
        if f0 == f1 {
            continue;
        }
        if f1 {
            rises = true;
        } else {
            falls = true;
        }
        states.push(state);
    }
    let sense = match (rises, falls) {
        (true, false) => Sense::Positive,
        (false, true) => Sense::Negative,
        _ => Sense::Non,
    };
    Ok((states, sense))
}

/// Every timing group of a cell. A cell that floats asleep has no asleep arcs and instead a
/// three-state enable and disable arc from SLEEP; its twin from SLEEP_B is made from the same
/// tables (see `partner`).
pub fn plan(spec: &CellSpec, config: &Config) -> Result<Vec<Arc>, String> {
    let legal = config.legal(spec.name);
    if let Some(l) = legal {
        let inputs = spec.inputs();
        if let Some(stranger) = l.pins().iter().find(|p| !inputs.contains(&p.as_str())) {
            return Err(format!(
                "the legal condition of {} names {stranger}, which is no input of the cell",
                spec.name
            ));
        }
    }
    match &spec.behaviour {
        Behaviour::Passive => Ok(Vec::new()),
        Behaviour::Combinational { output, function } => {
            let function = Expr::parse(function)?;
            let modes = match (spec.sleep, spec.three_state()) {
                (None, _) => vec![Mode::Always],
                (Some(_), Some(_)) => vec![Mode::Awake],
                (Some(_), None) => vec![Mode::Awake, Mode::Asleep],
            };
            let mut arcs = Vec::new();
            for mode in modes {
                let when_text = sleep_when(spec, mode);
                let when = when_text.as_deref().map(Expr::parse).transpose()?;
                for related in spec.logic_inputs() {
                    let (states, sense) = side_states(&spec.inputs(), related, &function, when.as_ref(), legal)?;
                    if states.is_empty() {
                        continue;
                    }
                    arcs.push(Arc {
                        related,
                        output,
                        when: when_text.clone(),
                        mode,
                        sense,
                        kind: TimingType::Combinational,
                        grid: if mode == Mode::Asleep {
                            asleep_grid()
                        } else {
                            awake_grid()
                        },
                        drive: Drive::Toggle,
                        states,
                        split: spec.topology.splits(),
                    });
                }
            }
            if let (Some((sleep, _)), Some(_)) = (spec.sleep, spec.three_state()) {
                let states = sleep_states(spec, legal)?;
                for (kind, sense, drive) in [
                    (TimingType::ThreeStateEnable, Sense::Negative, Drive::Wake),
                    (TimingType::ThreeStateDisable, Sense::Positive, Drive::Sleep),
                ] {
                    arcs.push(Arc {
                        related: sleep,
                        output,
                        when: None,
                        mode: Mode::Always,
                        sense,
                        kind,
                        grid: awake_grid(),
                        drive,
                        states: states.clone(),
                        split: spec.topology.splits(),
                    });
                }
            }
            Ok(arcs)
        }
        Behaviour::Latch {
            output, data, enable, ..
        } => {
            // A latch with sleep pins is timed awake alone, since nothing moves its output asleep
            let mode = if spec.sleep.is_some() { Mode::Awake } else { Mode::Always };
            let awake: State = spec
                .sleep
                .map(|(s, sb)| [(s.to_string(), false), (sb.to_string(), true)].into_iter().collect())
                .unwrap_or_default();
            for (d, en) in [(false, false), (false, true), (true, false), (true, true)] {
                let mut s = awake.clone();
                s.insert(data.to_string(), d);
                s.insert(enable.to_string(), en);
                if !legal.map(|l| l.eval(&s)).transpose()?.unwrap_or(true) {
                    return Err(format!(
                        "the legal condition of {} forbids the awake state {}, which the latch's arcs pass through",
                        spec.name,
                        describe(&s, &spec.inputs())
                    ));
                }
            }
            let mut transparent = awake.clone();
            transparent.insert(enable.to_string(), true);
            let when = sleep_when(spec, mode);
            Ok(vec![
                Arc {
                    related: data,
                    output,
                    when: when.clone(),
                    mode,
                    sense: Sense::Positive,
                    kind: TimingType::Combinational,
                    grid: awake_grid(),
                    drive: Drive::Toggle,
                    states: vec![transparent],
                    split: spec.topology.splits(),
                },
                Arc {
                    related: enable,
                    output,
                    when,
                    mode,
                    sense: Sense::Non,
                    kind: TimingType::RisingEdge,
                    grid: awake_grid(),
                    drive: Drive::LatchEnable { data },
                    states: vec![awake],
                    split: spec.topology.splits(),
                },
            ])
        }
    }
}

/// The values of the logic inputs that `legal` allows both asleep and awake: the side states of
/// a three-state arc, in which only the sleep pair moves.
pub fn sleep_states(spec: &CellSpec, legal: Option<&Expr>) -> Result<Vec<State>, String> {
    let (sleep, sleep_b) = spec.sleep.ok_or_else(|| format!("{} has no sleep pins", spec.name))?;
    let mut out = Vec::new();
    for state in all_states(&spec.logic_inputs()) {
        let mut allowed = true;
        for asleep in [true, false] {
            let mut s = state.clone();
            s.insert(sleep.to_string(), asleep);
            s.insert(sleep_b.to_string(), !asleep);
            allowed &= legal.map(|l| l.eval(&s)).transpose()?.unwrap_or(true);
        }
        if allowed {
            out.push(state);
        }
    }
    Ok(out)
}

/// The table of a three-state arc that a side state feeds: an enable's output edge, or for a
/// disable the level the output leaves, as Liberty counts them (rise for 0 to z, fall for 1 to z).
pub fn table_edge(spec: &CellSpec, arc: &Arc, state: &State) -> Result<Edge, String> {
    let Behaviour::Combinational { function, .. } = &spec.behaviour else {
        return Err(format!("{} has no three-state output", spec.name));
    };
    let (sleep, sleep_b) = spec.sleep.ok_or_else(|| format!("{} has no sleep pins", spec.name))?;
    let mut awake = state.clone();
    awake.insert(sleep.to_string(), false);
    awake.insert(sleep_b.to_string(), true);
    let high = Expr::parse(function)?.eval(&awake)?;
    match arc.drive {
        Drive::Wake => Ok(if high { Edge::Rise } else { Edge::Fall }),
        Drive::Sleep => Ok(if high { Edge::Fall } else { Edge::Rise }),
        _ => Err(format!("{} is no three-state arc", arc.label())),
    }
}

/// The side states of a three-state arc split by the table they feed: (rise, fall), as indices.
pub fn states_by_edge(spec: &CellSpec, arc: &Arc) -> Result<(Vec<usize>, Vec<usize>), String> {
    let (mut rise, mut fall) = (Vec::new(), Vec::new());
    for (n, state) in arc.states.iter().enumerate() {
        match table_edge(spec, arc, state)? {
            Edge::Rise => rise.push(n),
            Edge::Fall => fall.push(n),
        }
    }
    Ok((rise, fall))
}

/// The pin that moves with a three-state arc's related pin and carries the same tables in a
/// timing group of its own, with the opposite sense: SLEEP_B, because `legal` pairs it with SLEEP.
pub fn partner(spec: &CellSpec, arc: &Arc) -> Option<(&'static str, Sense)> {
    if !matches!(arc.kind, TimingType::ThreeStateEnable | TimingType::ThreeStateDisable) {
        return None;
    }
    let (sleep, sleep_b) = spec.sleep?;
    let sense = match arc.sense {
        Sense::Positive => Sense::Negative,
        Sense::Negative => Sense::Positive,
        Sense::Non => Sense::Non,
    };
    Some((if arc.related == sleep { sleep_b } else { sleep }, sense))
}

/// One measured output edge of a transient.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeResult {
    /// s
    pub delay: f64,
    /// s
    pub transition: f64,
    /// internal energy in J: the supply's energy over the edge's window less its static power and,
    /// on a rising output, the load's C V^2
    pub energy: f64,
}

/// What one transient gives: the output's rising and falling edge, and the related pin's input
/// charge over each of its rising and falling edges, in C.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub rise: EdgeResult,
    pub fall: EdgeResult,
    pub charge_rise: Vec<f64>,
    pub charge_fall: Vec<f64>,
}

/// One planned input edge: when its ramp starts, the pin and the edge, and whether an output edge
/// must be measured in the window that follows.
#[derive(Clone, Debug)]
pub struct Event {
    pub pin: &'static str,
    pub edge: Edge,
    pub start: f64,
    pub ramp: f64,
    pub end: f64,
    pub measure: Option<Edge>,
}

/// A transient with its events, ready to write and to read back.
#[derive(Clone, Debug)]
pub struct Stimulus {
    pub transient: Transient,
    pub events: Vec<Event>,
}

/// The time before the first edge, so that the operating point is taken with every input still.
pub const LEAD: f64 = 0.1e-9;

fn level(on: bool, vdd: f64) -> f64 {
    if on { vdd } else { 0.0 }
}

/// Builds the PWL of every input from a start level and a list of events.
fn waves(spec: &CellSpec, start: &State, events: &[Event], vdd: f64) -> Result<Vec<(String, Pwl)>, String> {
    let mut out = Vec::new();
    for pin in spec.inputs() {
        let v0 = level(*start.get(pin).ok_or_else(|| format!("no start level for {pin}"))?, vdd);
        let mut pwl = vec![(0.0, v0)];
        let mut now = v0;
        for e in events.iter().filter(|e| e.pin == pin) {
            let target = level(e.edge == Edge::Rise, vdd);
            pwl.push((e.start, now));
            pwl.push((e.start + e.ramp, target));
            now = target;
        }
        pwl.push((1e-3, now));
        out.push((pin.to_string(), pwl));
    }
    Ok(out)
}

/// Print step and largest internal step: a tenth of the input ramp, from 1 ps to 20 ps, and a
/// tenth of the window, from ten print steps to 1 ns. The largest step only bounds the quiet part
/// of a window, because every ramp's corners are breakpoints and the truncation error sets the
/// step through an edge.
pub fn steps(ramp: f64, window: f64) -> (f64, f64) {
    let step = (ramp / 10.0).clamp(1e-12, 20e-12);
    (step, (window / 10.0).clamp(10.0 * step, 1e-9))
}

/// A window long enough for any cell of the library before anything is known of the arc: 1 ns,
/// 80 ns for every pF of load, and one and a half ramps.
pub fn first_window(slew_ns: f64, load_pf: f64) -> f64 {
    1e-9 + 80e-9 * load_pf + 1.5 * ramp_time(slew_ns * 1e-9, KIT_THRESHOLDS)
}

/// The transient of one side state at one table point, with window `window` after each edge.
pub fn stimulus(
    spec: &CellSpec,
    arc: &Arc,
    state: &State,
    slew_ns: f64,
    load_pf: f64,
    window: f64,
    vdd: f64,
) -> Result<Stimulus, String> {
    let ramp = ramp_time(slew_ns * 1e-9, KIT_THRESHOLDS);
    let segment = ramp + window;
    let mut start = state.clone();
    let mut events = Vec::new();
    let push = |events: &mut Vec<Event>, pin: &'static str, edge: Edge, measure: Option<Edge>| {
        let t = LEAD + segment * events.len() as f64;
        events.push(Event {
            pin,
            edge,
            start: t,
            ramp,
            end: t + segment,
            measure,
        });
    };
    match &arc.drive {
        Drive::Toggle => {
            let function = match &spec.behaviour {
                Behaviour::Combinational { function, .. } => Some(Expr::parse(function)?),
                _ => None,
            };
            let rises = match function {
                Some(f) => {
                    let mut high = state.clone();
                    high.insert(arc.related.to_string(), true);
                    f.eval(&high)?
                }
                None => true,
            };
            let first = if rises { Edge::Rise } else { Edge::Fall };
            start.insert(arc.related.to_string(), false);
            push(&mut events, arc.related, Edge::Rise, Some(first));
            push(&mut events, arc.related, Edge::Fall, Some(first.opposite()));
        }
        Drive::LatchEnable { data } => {
            let enable = arc.related;
            start.insert(enable.to_string(), true);
            start.insert(data.to_string(), false);
            push(&mut events, enable, Edge::Fall, None);
            push(&mut events, data, Edge::Rise, None);
            push(&mut events, enable, Edge::Rise, Some(Edge::Rise));
            push(&mut events, enable, Edge::Fall, None);
            push(&mut events, data, Edge::Fall, None);
            push(&mut events, enable, Edge::Rise, Some(Edge::Fall));
        }
        Drive::Wake | Drive::Sleep => {
            let (sleep, sleep_b) = spec.sleep.ok_or_else(|| format!("{} has no sleep pins", spec.name))?;
            let edge = table_edge(spec, arc, state)?;
            let wakes = arc.drive == Drive::Wake;
            start.insert(sleep.to_string(), wakes);
            start.insert(sleep_b.to_string(), !wakes);
            let at = if wakes { LEAD + PULL_TIME + RELEASE_GAP } else { LEAD };
            let (first, second) = if wakes { (Edge::Fall, Edge::Rise) } else { (Edge::Rise, Edge::Fall) };
            for (pin, pin_edge, measure) in [(sleep, first, Some(edge)), (sleep_b, second, None)] {
                events.push(Event {
                    pin,
                    edge: pin_edge,
                    start: at,
                    ramp,
                    end: at + segment,
                    measure,
                });
            }
            // A wake pulls the output to the rail opposite its edge, a disable toward the rail
            // opposite the one the cell holds it at
            let load = load_pf * 1e-12;
            let pull = if wakes {
                pull_conductance(LEAD, LEAD + PULL_TIME, PULL_STRENGTH * (load + PULL_MARGIN) / PULL_TIME)
            } else {
                vec![(0.0, DISABLE_PULL), (1e-3, DISABLE_PULL)]
            };
            let none = vec![(0.0, 0.0), (1e-3, 0.0)];
            let toward_ground = (edge == Edge::Rise) == wakes;
            let hold = if toward_ground {
                Hold::Pulled {
                    to_ground: pull,
                    to_supply: none,
                }
            } else {
                Hold::Pulled {
                    to_ground: none,
                    to_supply: pull,
                }
            };
            let stop = at + segment;
            let (step, max_step) = steps(ramp, window);
            return Ok(Stimulus {
                transient: Transient {
                    waves: waves(spec, &start, &events, vdd)?,
                    load,
                    step,
                    stop,
                    max_step,
                    hold,
                },
                events,
            });
        }
    }
    let stop = events.last().unwrap().end;
    let (step, max_step) = steps(ramp, window);
    Ok(Stimulus {
        transient: Transient {
            waves: waves(spec, &start, &events, vdd)?,
            load: load_pf * 1e-12,
            step,
            stop,
            max_step,
            hold: Hold::Free,
        },
        events,
    })
}

/// How long the pull before a wake edge holds the floating output, and the gap between its
/// release and the start of the edge. The output floats through the gap, so the enable delay
/// is the cell's alone and starts from a known level.
pub const PULL_TIME: f64 = 1e-9;
pub const RELEASE_GAP: f64 = 50e-12;

/// The wake pull's conductance is PULL_STRENGTH time constants over PULL_TIME for the load and
/// PULL_MARGIN, which covers the output's own capacitance.
pub const PULL_STRENGTH: f64 = 10.0;
pub const PULL_MARGIN: f64 = 20e-15;

/// The pull against which a disable is measured, in S (50 kohm), and the share of the supply by
/// which the output must move from its level at the sleep edge's start. Against a stronger pull
/// the slow corner's output stage, with its footer in series, holds the output more than 10 % off
/// its rail.
pub const DISABLE_PULL: f64 = 2e-5;
pub const DISABLE_SHARE: f64 = 0.1;

/// The share of the supply by which the awake output may sit off its rail against the disable
/// pull, the most that still reads as a logic level.
pub const HELD: f64 = 0.1;

/// A disable delay hangs on the output stage alone, which every side state of one table leaves
/// the same, so its states differ by far less than SWEEP_SHARE; only the slowest at the
/// screening points is swept.
pub const DISABLE_CANDIDATE_SHARE: f64 = 0.0;

/// A pull's conductance over time: off, on from `on` to `off` at `siemens`, off again. Each side
/// is a ramp of a fiftieth of the time on, which the pull has finished by `off`.
pub fn pull_conductance(on: f64, off: f64, siemens: f64) -> Pwl {
    let lag = (off - on) / 50.0;
    vec![
        (0.0, 0.0),
        (on, 0.0),
        (on + lag, siemens),
        (off - lag, siemens),
        (off, 0.0),
        (1e-3, 0.0),
    ]
}

/// The share of the supply by which the output may still be off its rail at a window's end.
pub const SETTLED: f64 = 0.02;

/// Reads one transient of a stimulus: every measured edge, and the related pin's charge.
pub fn measure(
    spec: &CellSpec,
    arc: &Arc,
    stim: &Stimulus,
    waves: &Waves,
    vdd: f64,
    th: Thresholds,
) -> Result<Sample, String> {
    let output = spec.output().ok_or("no output")?;
    let out = waves.column(&format!("v({})", output.to_ascii_lowercase()))?;
    let supply = waves.column("i(vvdd)")?;
    let t = &waves.time;
    let power: Vec<f64> = supply.iter().map(|i| -i * vdd).collect();
    let mut rise = None;
    let mut fall = None;
    let mut charge_rise = Vec::new();
    let mut charge_fall = Vec::new();
    for e in &stim.events {
        let input = waves.column(&format!("v({})", e.pin.to_ascii_lowercase()))?;
        if e.pin == arc.related {
            let current = waves.column(&format!("i(v{})", e.pin.to_ascii_lowercase()))?;
            let q = integral(t, current, e.start, e.end).abs();
            match e.edge {
                Edge::Rise => charge_rise.push(q),
                Edge::Fall => charge_fall.push(q),
            }
        }
        let Some(out_edge) = e.measure else { continue };
        let timing: EdgeTiming = edge_timing(t, input, e.edge, out, out_edge, vdd, th, e.start, e.end)
            .map_err(|m| format!("{} {} edge at {:.4} ns: {m}", e.pin, e.edge.name(), e.start * 1e9))?;
        let settled = value_at(t, out, e.end);
        let target = level(out_edge == Edge::Rise, vdd);
        if (settled - target).abs() > SETTLED * vdd {
            return Err(format!(
                "{output} is at {settled:.3} V at the end of the window after {} {} at {:.4} ns, not settled within {:.0} % of {target} V",
                e.pin,
                e.edge.name(),
                e.start * 1e9,
                SETTLED * 100.0
            ));
        }
        let static_power = 0.5 * (value_at(t, &power, e.start) + value_at(t, &power, e.end));
        let mut energy = integral(t, &power, e.start, e.end) - static_power * (e.end - e.start);
        if out_edge == Edge::Rise {
            energy -= stim.transient.load * vdd * vdd;
        }
        let result = EdgeResult {
            delay: timing.delay,
            transition: timing.transition,
            energy,
        };
        match out_edge {
            Edge::Rise => rise = Some(result),
            Edge::Fall => fall = Some(result),
        }
    }
    Ok(Sample {
        rise: rise.ok_or("the transient has no rising output edge")?,
        fall: fall.ok_or("the transient has no falling output edge")?,
        charge_rise,
        charge_fall,
    })
}

/// One output edge of a three-state arc: the delay and, for an enable, the output's transition.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StateEdge {
    /// s
    pub delay: f64,
    /// s
    pub transition: Option<f64>,
}

/// Reads one transient of a three-state arc. An enable is timed as any arc, from the pull's level
/// at the edge's start; a disable is the time from SLEEP's mid-point to the output's moving
/// DISABLE_SHARE of the supply from where the cell held it.
pub fn measure_three_state(
    spec: &CellSpec,
    arc: &Arc,
    stim: &Stimulus,
    waves: &Waves,
    vdd: f64,
    th: Thresholds,
) -> Result<StateEdge, String> {
    let output = spec.output().ok_or("no output")?;
    let out = waves.column(&format!("v({})", output.to_ascii_lowercase()))?;
    let t = &waves.time;
    let e = stim
        .events
        .iter()
        .find(|e| e.measure.is_some())
        .ok_or("the transient has no measured edge")?;
    let edge = e.measure.unwrap();
    let input = waves.column(&format!("v({})", e.pin.to_ascii_lowercase()))?;
    let before = value_at(t, out, e.start);
    match arc.drive {
        Drive::Wake => {
            let pulled = level(edge == Edge::Fall, vdd);
            if (before - pulled).abs() > SETTLED * vdd {
                return Err(format!(
                    "{output} is at {before:.3} V at the wake edge, not pulled within {:.0} % of {pulled} V",
                    SETTLED * 100.0
                ));
            }
            let timing = early_edge_timing(t, input, e.edge, out, edge, vdd, th, e.start, e.end)
                .map_err(|m| format!("{} {} edge at {:.4} ns: {m}", e.pin, e.edge.name(), e.start * 1e9))?;
            let settled = value_at(t, out, e.end);
            let target = level(edge == Edge::Rise, vdd);
            if (settled - target).abs() > SETTLED * vdd {
                return Err(format!(
                    "{output} is at {settled:.3} V at the end of the window after the wake at {:.4} ns, not settled within {:.0} % of {target} V",
                    e.start * 1e9,
                    SETTLED * 100.0
                ));
            }
            Ok(StateEdge {
                delay: timing.delay,
                transition: Some(timing.transition),
            })
        }
        Drive::Sleep => {
            let held = level(edge == Edge::Fall, vdd);
            if (before - held).abs() > HELD * vdd {
                return Err(format!(
                    "{output} is at {before:.3} V before the sleep edge, not held within {:.0} % of {held} V against the pull",
                    HELD * 100.0
                ));
            }
            let input_at = crossing(t, input, th.delay * vdd, e.edge, e.start, e.end).ok_or_else(|| {
                format!("{} never {}s through {:.0} % in its window", e.pin, e.edge.name(), th.delay * 100.0)
            })?;
            let moved = match edge {
                Edge::Rise => before + DISABLE_SHARE * vdd,
                Edge::Fall => before - DISABLE_SHARE * vdd,
            };
            let at = crossing(t, out, moved, edge, e.start, e.end).ok_or_else(|| {
                format!(
                    "{output} never moves {:.0} % of the supply from {before:.3} V after {} {}s at {:.4} ns",
                    DISABLE_SHARE * 100.0,
                    e.pin,
                    e.edge.name(),
                    e.start * 1e9
                )
            })?;
            Ok(StateEdge {
                delay: at - input_at,
                transition: None,
            })
        }
        _ => Err(format!("{} is no three-state arc", arc.label())),
    }
}

/// Two side states whose delays and slews at the table centre agree within this share, for both
/// output edges, form one class.
pub const CLASS_SHARE: f64 = 0.0025;

/// A class that is the slowest, or within this share of the slowest, for either output edge at
/// any screening point is swept over the rest of the table.
pub const SWEEP_SHARE: f64 = 0.005;

/// Whether two lists of figures agree within `share` of the larger magnitude, figure by figure.
pub fn agree(a: &[f64], b: &[f64], share: f64) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= share * x.abs().max(y.abs()))
}

/// Side-state classes from each state's figures at the table centre. States are taken slowest
/// first, and a state joins the first class with every member of which it agrees, so each class
/// lists its states slowest first and its first member represents it. Equal slowness keeps the
/// states' own order.
pub fn classes(figures: &[Vec<f64>], slowness: &[f64], share: f64) -> Result<Vec<Vec<usize>>, String> {
    if figures.len() != slowness.len() {
        return Err(format!(
            "{} side states have figures and {} a slowness",
            figures.len(),
            slowness.len()
        ));
    }
    if let Some(s) = (0..figures.len()).find(|&s| !slowness[s].is_finite() || figures[s].iter().any(|x| !x.is_finite())) {
        return Err(format!("side state {s} has a figure that is no finite number"));
    }
    let mut order: Vec<usize> = (0..figures.len()).collect();
    order.sort_by(|&a, &b| slowness[b].total_cmp(&slowness[a]).then(a.cmp(&b)));
    let mut out: Vec<Vec<usize>> = Vec::new();
    for s in order {
        match out
            .iter_mut()
            .find(|c| c.iter().all(|&m| agree(&figures[m], &figures[s], share)))
        {
            Some(class) => class.push(s),
            None => out.push(vec![s]),
        }
    }
    Ok(out)
}

/// The centre figures of a sample by which side states are classed, and its slowness.
pub fn class_figures(x: &Sample) -> (Vec<f64>, f64) {
    (
        vec![x.rise.delay, x.fall.delay, x.rise.transition, x.fall.transition],
        x.rise.delay.max(x.fall.delay),
    )
}

/// The centre figures of a three-state sample, and its slowness.
pub fn state_edge_figures(x: &StateEdge) -> (Vec<f64>, f64) {
    let mut figures = vec![x.delay];
    figures.extend(x.transition);
    (figures, x.delay)
}

/// For each state and screening point, whether the state is the slowest there, or within `share`
/// of the slowest, for one output edge. `delays[s][p]` holds the delay of state s at screening
/// point p, which may be negative (a three-state enable at a slow edge).
pub fn edge_wins(delays: &[Vec<f64>], share: f64) -> Vec<Vec<bool>> {
    let points = delays.first().map(|d| d.len()).unwrap_or(0);
    let mut wins = vec![vec![false; points]; delays.len()];
    for p in 0..points {
        let slowest = delays.iter().map(|d| d[p]).fold(f64::NEG_INFINITY, f64::max);
        let bar = if slowest >= 0.0 {
            slowest * (1.0 - share)
        } else {
            slowest * (1.0 + share)
        };
        for (s, d) in delays.iter().enumerate() {
            wins[s][p] = d[p] >= bar;
        }
    }
    wins
}

/// The same for both output edges: `delays[s][p]` holds (rise, fall), and a state wins at a point
/// where it wins for either edge.
pub fn wins(delays: &[Vec<(f64, f64)>], share: f64) -> Vec<Vec<bool>> {
    let rise: Vec<Vec<f64>> = delays.iter().map(|d| d.iter().map(|x| x.0).collect()).collect();
    let fall: Vec<Vec<f64>> = delays.iter().map(|d| d.iter().map(|x| x.1).collect()).collect();
    let (rise, fall) = (edge_wins(&rise, share), edge_wins(&fall, share));
    rise.iter()
        .zip(&fall)
        .map(|(r, f)| r.iter().zip(f).map(|(a, b)| *a || *b).collect())
        .collect()
}

fn winners(wins: &[Vec<bool>]) -> Vec<usize> {
    (0..wins.len()).filter(|&s| wins[s].iter().any(|w| *w)).collect()
}

/// The side states to sweep over the whole table for one output edge: every state that is the
/// slowest, or within `share` of the slowest, at any screening point.
pub fn edge_candidates(delays: &[Vec<f64>], share: f64) -> Vec<usize> {
    winners(&edge_wins(delays, share))
}

/// The side states to sweep over the whole table: every state that is the slowest, or within
/// `share` of the slowest, for either output edge at any screening point. `delays[s][p]` holds
/// (rise, fall) of state s at screening point p.
pub fn candidates(delays: &[Vec<(f64, f64)>], share: f64) -> Vec<usize> {
    winners(&wins(delays, share))
}

/// The slowest of several states at one point, by the delay that `pick` takes; the first state
/// wins a tie.
pub fn slowest<'a, T>(
    samples: impl IntoIterator<Item = (usize, &'a T)>,
    pick: impl Fn(&T) -> f64,
) -> Option<(usize, &'a T)> {
    let mut best: Option<(usize, &T)> = None;
    for (s, sample) in samples {
        if best.is_none_or(|(_, b)| pick(sample) > pick(b)) {
            best = Some((s, sample));
        }
    }
    best
}

/// The table entries of a three-state arc for one edge: at every point, the swept state of that
/// edge whose delay is the largest there.
pub fn pick_edge_entries(
    grid: &Grid,
    swept: &[usize],
    samples: &std::collections::BTreeMap<(usize, usize, usize), StateEdge>,
) -> Result<std::collections::BTreeMap<(usize, usize), (usize, StateEdge)>, String> {
    let mut out = std::collections::BTreeMap::new();
    for (i, j) in grid.points() {
        let mut present = Vec::new();
        for s in swept {
            let sample = samples.get(&(*s, i, j)).ok_or_else(|| {
                format!(
                    "no sample of state {s} at slew {} ns, load {} pF",
                    grid.slews[i], grid.loads[j]
                )
            })?;
            present.push((*s, sample));
        }
        let (s, sample) = slowest(present, |x: &StateEdge| x.delay).ok_or("no swept state")?;
        out.insert((i, j), (s, *sample));
    }
    Ok(out)
}

/// The slew rows over which a swept class is simulated, from whether it wins at each screening
/// point (the centre, the fastest slew at the largest load, the slowest slew at the smallest load):
/// every row, or, for a class that wins at one extreme-slew corner alone, the rows from the centre
/// row to that side.
pub fn sweep_rows(wins: &[bool], rows: usize) -> std::ops::Range<usize> {
    let centre = rows / 2;
    match wins {
        [false, true, false] => 0..centre + 1,
        [false, false, true] => centre..rows,
        _ => 0..rows,
    }
}

/// The table entries of an arc: at every point and for each output edge, the figures of the swept
/// state whose delay is the largest there. `samples` is keyed by (state, slew index, load index).
pub fn pick_entries(
    grid: &Grid,
    swept: &[usize],
    samples: &std::collections::BTreeMap<(usize, usize, usize), Sample>,
) -> Result<std::collections::BTreeMap<(usize, usize, Edge), (usize, EdgeResult)>, String> {
    let whole: Vec<(usize, std::ops::Range<usize>)> = swept.iter().map(|&s| (s, 0..grid.slews.len())).collect();
    pick_entries_in_rows(grid, &whole, samples)
}

/// The same, with each swept state taken only in its own slew rows.
pub fn pick_entries_in_rows(
    grid: &Grid,
    swept: &[(usize, std::ops::Range<usize>)],
    samples: &std::collections::BTreeMap<(usize, usize, usize), Sample>,
) -> Result<std::collections::BTreeMap<(usize, usize, Edge), (usize, EdgeResult)>, String> {
    let mut out = std::collections::BTreeMap::new();
    for (i, j) in grid.points() {
        for edge in [Edge::Rise, Edge::Fall] {
            let mut present = Vec::new();
            for s in swept.iter().filter(|(_, rows)| rows.contains(&i)).map(|(s, _)| s) {
                let sample = samples.get(&(*s, i, j)).ok_or_else(|| {
                    format!(
                        "no sample of state {s} at slew {} ns, load {} pF",
                        grid.slews[i], grid.loads[j]
                    )
                })?;
                present.push((*s, sample));
            }
            let pick = |x: &Sample| if edge == Edge::Rise { x.rise.delay } else { x.fall.delay };
            let (s, sample) = slowest(present, pick).ok_or("no swept state")?;
            out.insert(
                (i, j, edge),
                (s, if edge == Edge::Rise { sample.rise } else { sample.fall }),
            );
        }
    }
    Ok(out)
}

/// A linear estimate a + b slew + c load through the three screening points, for window lengths.
pub fn plane(points: &[(f64, f64, f64)]) -> Option<[f64; 3]> {
    if points.len() != 3 {
        return None;
    }
    let m = |r: usize| [1.0, points[r].0, points[r].1];
    let (a, b, c) = (m(0), m(1), m(2));
    let det = |x: [f64; 3], y: [f64; 3], z: [f64; 3]| {
        x[0] * (y[1] * z[2] - y[2] * z[1]) - x[1] * (y[0] * z[2] - y[2] * z[0]) + x[2] * (y[0] * z[1] - y[1] * z[0])
    };
    let d = det(a, b, c);
    if d.abs() < 1e-18 {
        return None;
    }
    let v = [points[0].2, points[1].2, points[2].2];
    let col = |k: usize| {
        let sub = |row: [f64; 3], val: f64| {
            let mut r = row;
            r[k] = val;
            r
        };
        det(sub(a, v[0]), sub(b, v[1]), sub(c, v[2])) / d
    };
    Some([col(0), col(1), col(2)])
}

pub fn describe_state(state: &State, spec: &CellSpec) -> String {
    let text = describe(state, &spec.inputs());
    if text.is_empty() { "none".into() } else { text }
}
