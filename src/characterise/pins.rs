use std::collections::BTreeMap;

use super::arcs::{self, LEAD};
use super::cells::{Behaviour, CellSpec};
use super::config::Config;
use super::deck::{Hold, Pwl, Transient};
use super::logic::{Expr, State, all_states};
use super::wave::{Edge, KIT_THRESHOLDS, Waves, integral, ramp_time, value_at};

/// What an edge of the pin does in one state of the other inputs.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Standing {
    /// `legal` forbids the state at one of the pin's levels, so no group needs to hold or avoid it
    Illegal,
    /// The edge moves the output
    Moves,
    /// The output stands at this level through both edges
    At(bool),
}

/// Disjoint cubes over `pins` (each a set of fixed levels) that cover every state in which the
/// output stands, none holding a state in which it moves, and each with the output at one level
/// over its states. Of the covers that splitting on one pin at a time gives, the one with the
/// fewest cubes is taken, a tie going to the pin earlier in `pins`. Inside such a cube no free pin
/// reaches the output at either level of the moving pin, so one state of it stands for all.
pub fn cubes(pins: &[&str], standing: &dyn Fn(&State) -> Result<Standing, String>) -> Result<Vec<State>, String> {
    let mut table = Vec::new();
    for state in all_states(pins) {
        let s = standing(&state)?;
        table.push((state, s));
    }
    Ok(split(pins, &State::new(), &table))
}

fn split(pins: &[&str], fixed: &State, table: &[(State, Standing)]) -> Vec<State> {
    let inside: Vec<Standing> = table
        .iter()
        .filter(|(s, _)| fixed.iter().all(|(p, v)| s[p] == *v))
        .map(|(_, x)| *x)
        .collect();
    let levels: Vec<bool> = inside
        .iter()
        .filter_map(|x| if let Standing::At(v) = x { Some(*v) } else { None })
        .collect();
    if levels.is_empty() {
        return Vec::new();
    }
    let moves = inside.contains(&Standing::Moves);
    if !moves && levels.iter().all(|v| *v == levels[0]) {
        return vec![fixed.clone()];
    }
    let mut best: Option<Vec<State>> = None;
    for pin in pins.iter().filter(|p| !fixed.contains_key(**p)) {
        let mut out = Vec::new();
        for level in [true, false] {
            let mut f = fixed.clone();
            f.insert(pin.to_string(), level);
            out.extend(split(pins, &f, table));
        }
        if best.as_ref().is_none_or(|b| out.len() < b.len()) {
            best = Some(out);
        }
    }
    best.unwrap_or_default()
}

/// One `when` group of an input pin's own energy.
#[derive(Clone, Debug, PartialEq)]
pub struct PinGroup {
    pub pin: &'static str,
    /// The fixed levels of the other inputs (and, for a latch, of its output, the stored value)
    pub cube: State,
    pub when: String,
    /// The simulated state: a level for every other input (and the stored value)
    pub state: State,
    /// The level the output stands at
    pub output: bool,
}

/// Every input pin's groups: for each logic input, the cubes of the other inputs in which its
/// edges leave the output standing. A sleep-capable cell's groups are awake and name both sleep
/// pins; its sleep pins have none, since they move as a pair. A latch's groups take its output as
/// the stored value (D with EN low, EN with D equal to Q).
pub fn groups(spec: &CellSpec, config: &Config) -> Result<Vec<PinGroup>, String> {
    let legal = config.legal(spec.name);
    let awake: State = spec
        .sleep
        .map(|(s, sb)| [(s.to_string(), false), (sb.to_string(), true)].into_iter().collect())
        .unwrap_or_default();
    let prefix = spec.sleep.map(|(s, sb)| format!("!{s} & {sb}"));
    let (pins, next): (Vec<&'static str>, Box<dyn Fn(&State) -> Result<bool, String>>) = match &spec.behaviour {
        Behaviour::Passive => return Ok(Vec::new()),
        Behaviour::Combinational { function, .. } => {
            let f = Expr::parse(function)?;
            (spec.logic_inputs(), Box::new(move |s: &State| f.eval(s)))
        }
        Behaviour::Latch {
            output, data, enable, ..
        } => {
            let (q, d, en) = (output.to_string(), data.to_string(), enable.to_string());
            let next = move |s: &State| -> Result<bool, String> {
                let get = |p: &str| s.get(p).copied().ok_or_else(|| format!("no level for {p}"));
                Ok(if get(&en)? { get(&d)? } else { get(&q)? })
            };
            (vec![*data, *enable], Box::new(next))
        }
    };
    let stored: Vec<&'static str> = match &spec.behaviour {
        Behaviour::Latch { output, .. } => vec![*output],
        _ => Vec::new(),
    };
    let mut out = Vec::new();
    for pin in &pins {
        let others: Vec<&str> = pins
            .iter()
            .copied()
            .filter(|p| p != pin)
            .chain(stored.iter().copied())
            .collect();
        let full = |s: &State, level: bool| {
            let mut x = s.clone();
            x.extend(awake.clone());
            x.insert(pin.to_string(), level);
            x
        };
        let standing = |s: &State| -> Result<Standing, String> {
            for level in [false, true] {
                if let Some(l) = legal
                    && !l.eval(&full(s, level))?
                {
                    return Ok(Standing::Illegal);
                }
            }
            let (low, high) = (next(&full(s, false))?, next(&full(s, true))?);
            Ok(if low == high { Standing::At(low) } else { Standing::Moves })
        };
        for cube in cubes(&others, &standing)? {
            let state = all_states(&others)
                .into_iter()
                .find(|s| cube.iter().all(|(p, v)| s[p] == *v) && matches!(standing(s), Ok(Standing::At(_))))
                .ok_or_else(|| format!("{}: a group of {pin} holds no state", spec.name))?;
            let Standing::At(output) = standing(&state)? else {
                return Err(format!("{}: a group of {pin} moves the output", spec.name));
            };
            let terms: Vec<String> = others
                .iter()
                .filter(|p| cube.contains_key(**p))
                .map(|p| if cube[*p] { p.to_string() } else { format!("!{p}") })
                .collect();
            let when = prefix.iter().cloned().chain(terms).collect::<Vec<_>>().join(" & ");
            out.push(PinGroup {
                pin,
                cube,
                when,
                state,
                output,
            });
        }
    }
    Ok(out)
}

/// The slews of the input-pin energy tables: the awake grid's.
pub fn slews() -> Vec<f64> {
    arcs::awake_grid().slews
}

/// One measured edge of the pin.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinEdge {
    pub edge: Edge,
    pub start: f64,
    pub end: f64,
}

/// The transient of one group at one slew: the other inputs at the group's state, the pin away
/// from its start level and back, each edge followed by a screening window at the smallest load.
/// A latch is first closed (D groups) from a transparent start, so that its output holds the
/// stored value; an EN group starts transparent with D at the stored value and closes and opens.
pub fn stimulus(spec: &CellSpec, group: &PinGroup, slew_ns: f64, vdd: f64) -> Result<(Transient, Vec<PinEdge>), String> {
    let load = arcs::awake_grid().loads[0];
    let ramp = ramp_time(slew_ns * 1e-9, KIT_THRESHOLDS);
    let window = arcs::first_window(slew_ns, load);
    let segment = ramp + window;
    let mut start: State = group.state.clone();
    if let Some((s, sb)) = spec.sleep {
        start.insert(s.to_string(), false);
        start.insert(sb.to_string(), true);
    }
    // (pin, edge, measured)
    let mut plan: Vec<(&str, Edge, bool)> = Vec::new();
    match &spec.behaviour {
        Behaviour::Latch {
            output, data, enable, ..
        } => {
            let stored = *group
                .state
                .get(*output)
                .ok_or_else(|| format!("{}: a latch group names no stored value", spec.name))?;
            start.remove(*output);
            start.insert(enable.to_string(), true);
            start.insert(data.to_string(), stored);
            if group.pin == *data {
                let away = if stored { Edge::Fall } else { Edge::Rise };
                plan.push((enable, Edge::Fall, false));
                plan.push((data, away, true));
                plan.push((data, away.opposite(), true));
            } else {
                plan.push((enable, Edge::Fall, true));
                plan.push((enable, Edge::Rise, true));
            }
        }
        _ => {
            start.insert(group.pin.to_string(), false);
            plan.push((group.pin, Edge::Rise, true));
            plan.push((group.pin, Edge::Fall, true));
        }
    }
    let mut edges = Vec::new();
    let mut waves: Vec<(String, Pwl)> = Vec::new();
    for pin in spec.inputs() {
        let level = |on: bool| if on { vdd } else { 0.0 };
        let v0 = level(*start.get(pin).ok_or_else(|| format!("{}: no start level for {pin}", spec.name))?);
        let mut pwl = vec![(0.0, v0)];
        let mut now = v0;
        for (k, (p, edge, measured)) in plan.iter().enumerate() {
            let at = LEAD + segment * k as f64;
            if *p != pin {
                continue;
            }
            let target = level(*edge == Edge::Rise);
            pwl.push((at, now));
            pwl.push((at + ramp, target));
            now = target;
            if *measured {
                edges.push(PinEdge {
                    edge: *edge,
                    start: at,
                    end: at + segment,
                });
            }
        }
        pwl.push((1e-3, now));
        waves.push((pin.to_string(), pwl));
    }
    let (step, max_step) = arcs::steps(ramp, window);
    Ok((
        Transient {
            waves,
            load: load * 1e-12,
            step,
            stop: LEAD + segment * plan.len() as f64,
            max_step,
            hold: Hold::Free,
        },
        edges,
    ))
}

/// The energy of each measured edge (rise, fall) in J: the supply's energy over the edge's window
/// less the static power over it, with the output standing on the group's side of 50 % throughout.
pub fn measure(spec: &CellSpec, group: &PinGroup, edges: &[PinEdge], waves: &Waves, vdd: f64) -> Result<(f64, f64), String> {
    let output = spec.output().ok_or("no output")?;
    let out = waves.column(&format!("v({})", output.to_ascii_lowercase()))?;
    let supply = waves.column("i(vvdd)")?;
    let t = &waves.time;
    let power: Vec<f64> = supply.iter().map(|i| -i * vdd).collect();
    let (mut rise, mut fall) = (None, None);
    for e in edges {
        // ngspice prints the last time point to nine digits, a hair short of the stop time
        if e.end > waves.end() * (1.0 + 1e-6) {
            return Err(format!("the transient ends before the window of the {} edge at {:.4} ns", e.edge.name(), e.start * 1e9));
        }
        let inside = t
            .iter()
            .zip(out)
            .filter(|(time, _)| **time >= e.start && **time <= e.end)
            .map(|(_, v)| *v);
        for v in inside.chain([value_at(t, out, e.start), value_at(t, out, e.end)]) {
            if (v > 0.5 * vdd) != group.output {
                return Err(format!(
                    "{output} crosses 50 % ({v:.3} V) in the window of the {} {} edge at {:.4} ns, where it must stand at {}",
                    group.pin,
                    e.edge.name(),
                    e.start * 1e9,
                    group.output as u8
                ));
            }
        }
        let static_power = 0.5 * (value_at(t, &power, e.start) + value_at(t, &power, e.end));
        let energy = integral(t, &power, e.start, e.end) - static_power * (e.end - e.start);
        if !energy.is_finite() {
            return Err(format!("the {} edge at {:.4} ns gives no finite energy", e.edge.name(), e.start * 1e9));
        }
        let slot = if e.edge == Edge::Rise { &mut rise } else { &mut fall };
        if slot.replace(energy).is_some() {
            return Err(format!("the transient measures two {} edges", e.edge.name()));
        }
    }
    Ok((
        rise.ok_or("the transient has no rising edge of the pin")?,
        fall.ok_or("the transient has no falling edge of the pin")?,
    ))
}

/// A group's rise and fall energies over the slews, in pJ, from samples keyed by (group, slew
/// index) in J; a missing sample fails.
pub fn tables(count: usize, samples: &BTreeMap<(usize, usize), (f64, f64)>, slews: usize) -> Result<Vec<(Vec<f64>, Vec<f64>)>, String> {
    let mut out = Vec::new();
    for g in 0..count {
        let (mut rise, mut fall) = (Vec::new(), Vec::new());
        for i in 0..slews {
            let (r, f) = samples
                .get(&(g, i))
                .ok_or_else(|| format!("no input-pin energy sample of group {g} at slew index {i}"))?;
            rise.push(r * 1e12);
            fall.push(f * 1e12);
        }
        out.push((rise, fall));
    }
    Ok(out)
}

pub fn template() -> String {
    format!("passive_energy_{}", slews().len())
}
