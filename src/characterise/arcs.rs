use super::cells::{Behaviour, CellSpec};
use super::config::Config;
use super::deck::{Pwl, Transient};
use super::liberty::{Sense, TimingType};
use super::logic::{Expr, State, all_states, describe};
use super::wave::{Edge, EdgeTiming, KIT_THRESHOLDS, Thresholds, Waves, edge_timing, integral, ramp_time, value_at};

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
}

impl Arc {
    pub fn label(&self) -> String {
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

    /// Whether this arc is simulated at three points first to find its slowest side states.
    pub fn screened(&self) -> bool {
        self.states.len() > 1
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

/// Every timing group of a cell.
pub fn plan(spec: &CellSpec, config: &Config) -> Result<Vec<Arc>, String> {
    let legal = config.legal(spec.name);
    match &spec.behaviour {
        Behaviour::Passive => Ok(Vec::new()),
        Behaviour::Combinational { output, function } => {
            let function = Expr::parse(function)?;
            let modes = if spec.sleep.is_some() {
                vec![Mode::Awake, Mode::Asleep]
            } else {
                vec![Mode::Always]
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
                    });
                }
            }
            Ok(arcs)
        }
        Behaviour::Latch {
            output, data, enable, ..
        } => {
            let transparent: State = [(enable.to_string(), true)].into_iter().collect();
            Ok(vec![
                Arc {
                    related: data,
                    output,
                    when: None,
                    mode: Mode::Always,
                    sense: Sense::Positive,
                    kind: TimingType::Combinational,
                    grid: awake_grid(),
                    drive: Drive::Toggle,
                    states: vec![transparent],
                },
                Arc {
                    related: enable,
                    output,
                    when: None,
                    mode: Mode::Always,
                    sense: Sense::Non,
                    kind: TimingType::RisingEdge,
                    grid: awake_grid(),
                    drive: Drive::LatchEnable { data },
                    states: vec![State::new()],
                },
            ])
        }
    }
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
        },
        events,
    })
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

/// The side states to sweep over the whole table: every state that is the slowest, or within
/// `share` of the slowest, for either output edge at any screening point. `delays[s][p]` holds
/// (rise, fall) of state s at screening point p.
pub fn candidates(delays: &[Vec<(f64, f64)>], share: f64) -> Vec<usize> {
    let points = delays.first().map(|d| d.len()).unwrap_or(0);
    let mut keep = vec![false; delays.len()];
    for p in 0..points {
        for pick in [|d: (f64, f64)| d.0, |d: (f64, f64)| d.1] {
            let slowest = delays.iter().map(|d| pick(d[p])).fold(f64::NEG_INFINITY, f64::max);
            for (s, d) in delays.iter().enumerate() {
                if pick(d[p]) >= slowest * (1.0 - share) {
                    keep[s] = true;
                }
            }
        }
    }
    (0..delays.len()).filter(|s| keep[*s]).collect()
}

/// The slowest of several states at one point, by the delay that `pick` takes; the first state
/// wins a tie.
pub fn slowest<'a>(
    samples: impl IntoIterator<Item = (usize, &'a Sample)>,
    pick: impl Fn(&Sample) -> f64,
) -> Option<(usize, &'a Sample)> {
    let mut best: Option<(usize, &Sample)> = None;
    for (s, sample) in samples {
        if best.is_none_or(|(_, b)| pick(sample) > pick(b)) {
            best = Some((s, sample));
        }
    }
    best
}

/// The table entries of an arc: at every point and for each output edge, the figures of the swept
/// state whose delay is the largest there. `samples` is keyed by (state, slew index, load index).
pub fn pick_entries(
    grid: &Grid,
    swept: &[usize],
    samples: &std::collections::BTreeMap<(usize, usize, usize), Sample>,
) -> Result<std::collections::BTreeMap<(usize, usize, Edge), (usize, EdgeResult)>, String> {
    let mut out = std::collections::BTreeMap::new();
    for (i, j) in grid.points() {
        for edge in [Edge::Rise, Edge::Fall] {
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
