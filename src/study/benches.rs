use std::fmt::Write;

use super::cells::{Kind, Levels, Standby, StudyCell, all_vectors};
use super::timing::{Lookup, Table};
use super::walk::{self, Window};
use crate::characterise::wave::{KIT_THRESHOLDS, ramp_time};

/// Full swing time of the PWL edges that feed the input drivers, in ns.
pub const SOURCE_RAMP: f64 = 0.04;
/// Each event's gap: the driver's delay and ramp, then this many times the cell's delay and
/// output transition, then a fixed settling time.
pub const GAP_MARGIN: f64 = 1.3;
pub const SETTLE: f64 = 0.02;
/// Dynamic power: this many vectors, one every VECTOR_NS.
pub const VECTORS: usize = 64;
/// A driver has one input, so it takes the first 16 vectors of the same stream (six edges of A).
/// The transient's time points scale with the vectors: 599 against 2855 with 64 for buf_x4 at
/// typ, and about 3 ms of processor time each.
pub const DRIVER_VECTORS: usize = 16;
pub const VECTOR_NS: f64 = 4.0;
/// The switching benches' print step and largest time step, in ns. Against a 10 ps step at a
/// truncation tolerance of 0.5, mux4_base_x2's worst delay moved by 0.4 % and its dynamic power by
/// 0.3 % at a third of the cost. The truncation error on the node charges (chgtol) sets the step
/// wherever a node moves, so the largest step only bounds the quiet stretches between events:
/// raising it from 0.1 to 0.5 ns took 6 % of the Newton iterations off mux4_base_x2 and moved its
/// delays and dynamic power by less than 0.05 %. A chgtol of 1e-15 instead of 1e-16 saved 40 % but
/// moved the worst delay by 1.5 %.
pub const PRINT_STEP: f64 = 0.02;
pub const MAX_STEP: f64 = 0.5;
/// Every operating point of the sleepy-stack multiplexer ends in gmin stepping, so the first
/// Newton attempt is skipped; the static powers came out the same to ten digits at 40 % less cost.
/// Latches keep it, because their states rest on .nodeset.
pub const STUDY_OP_OPTIONS: &str = ".option klu gmin=1e-15 noopiter";
pub const SWITCHING_OPTIONS: &str = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16";
/// Retention: asleep for HOLD_NS at a largest step of HOLD_STEP_NS, with HOLD_CURRENT pulling.
pub const HOLD_NS: f64 = 300.0;
pub const HOLD_STEP_NS: f64 = 1.0;
pub const HOLD_CURRENT: f64 = 10e-9;
/// A node is on its rail within this share of the supply.
pub const RAIL_SHARE: f64 = 0.1;
/// The vector of the static-power walk whose sources' currents are printed for the hand check,
/// or the last one of a cell with fewer vectors (a driver's A = 1).
/// Asleep, a cell whose output floats prints the output's level and its loads' current at the
/// same vector, at which the selected input (A2) is low.
pub const HAND_VECTOR: usize = 5;
/// study_inv_x1 sweeps A from 0 to the supply in this many steps. Linear interpolation between
/// them stays within 0.25 % of a sweep in 0.5 mV steps, from 20 mV above 0 to 20 mV below the
/// supply, at both corners.
pub const SWEEP_STEPS: usize = 240;
/// The inv_x1 inputs on the output of every switching bench but a driver's.
pub const LOAD_INVERTERS: usize = 3;
/// A driver's loads in inv_x1 inputs, each on an instance of its own in the same transient.
pub const DRIVER_LOADS: [usize; 2] = [8, 16];
/// Latch write sequence: event times in ns and the end of the writing transient.
pub const LATCH_WRITE: [f64; 4] = [0.5, 1.5, 2.5, 3.5];
pub const LATCH_END: f64 = 5.0;

/// One sign-off corner as the benches see it, with the Liberty files that size the walk.
pub struct Corner {
    pub name: String,
    pub vdd: f64,
    pub ours: Lookup,
    pub kit: Lookup,
}

pub struct Context {
    pub corners: Vec<Corner>,
}

/// Timing of one corner that the walk needs: the driver's delay and ramp and the slew and the
/// largest load that the cell sees.
#[derive(Clone, Copy, Debug)]
pub struct Drive {
    pub driver: f64,
    pub slew: f64,
    pub load: f64,
}

/// One instance of the cell in a switching bench with its own load, supply and input driver.
/// `suffix` ends its node names and `tag` its figures' stems (delay_8_ps against delay_ps).
#[derive(Clone, Debug, PartialEq)]
pub struct Probe {
    pub suffix: String,
    pub loads: usize,
}

impl Probe {
    pub fn tag(&self) -> String {
        if self.suffix.is_empty() { String::new() } else { format!("_{}", self.suffix) }
    }

    /// A figure's name: the stem, the tag, then the unit.
    pub fn figure(&self, stem: &str, unit: &str) -> String {
        format!("{stem}{}_{unit}", self.tag())
    }

    fn supply(&self) -> String {
        format!("vdd{}", self.suffix)
    }
}

/// The instances of a cell's switching bench: one into three inv_x1, or a driver's one for each
/// of its loads.
pub fn probes(cell: &StudyCell) -> Vec<Probe> {
    if cell.is_driver() {
        DRIVER_LOADS.iter().map(|n| Probe { suffix: n.to_string(), loads: *n }).collect()
    } else {
        vec![Probe { suffix: String::new(), loads: LOAD_INVERTERS }]
    }
}

pub fn ns(t: f64) -> String {
    format!("{}n", trim(t, 3))
}

fn trim(v: f64, places: usize) -> String {
    let text = format!("{v:.places$}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text.is_empty() || text == "-0" {
        "0".into()
    } else {
        text.into()
    }
}

/// Rounds a gap up to the next 10 ps, so event times stay on a coarse grid.
pub fn round_up(t: f64) -> f64 {
    (t * 100.0 - 1e-9).ceil() / 100.0
}

impl Context {
    pub fn lookup(&self, cell: &StudyCell, corner: usize) -> &Lookup {
        match cell.source {
            super::cells::Source::Library => &self.corners[corner].ours,
            super::cells::Source::Kit => &self.corners[corner].kit,
        }
    }

    /// C_inv in pF: inv_x1's A capacitance in this library's Liberty.
    pub fn c_inv(&self, corner: usize) -> Result<f64, String> {
        self.corners[corner].ours.capacitance("inv_x1", "A")
    }

    pub fn drive(&self, cell: &StudyCell, corner: usize, pin: &str) -> Result<Drive, String> {
        let ours = &self.corners[corner].ours;
        let pin_cap = self.lookup(cell, corner).capacitance(&cell.name, pin)?;
        let th = KIT_THRESHOLDS;
        let source_slew = SOURCE_RAMP * (th.upper - th.lower);
        let delay = ours.worst("inv_x1", "Y", "A", &[Table::CellRise, Table::CellFall], source_slew, pin_cap, None)?;
        let slew = ours.worst(
            "inv_x1",
            "Y",
            "A",
            &[Table::RiseTransition, Table::FallTransition],
            source_slew,
            pin_cap,
            None,
        )?;
        let largest = probes(cell).iter().map(|p| p.loads).max().ok_or("a bench without a load")?;
        Ok(Drive {
            driver: delay + ramp_time(slew, th),
            slew,
            load: largest as f64 * self.c_inv(corner)?,
        })
    }

    /// The time that one input event may move the output: every moved pin's driver, the
    /// cell's slowest delay and transition from that pin at the walk's slew and load, and margin.
    pub fn gap(&self, cell: &StudyCell, corner: usize, moved: &[String]) -> Result<f64, String> {
        let lookup = self.lookup(cell, corner);
        let sleep = cell.sleep.as_ref().map(|(s, _)| s.as_str());
        let mut gap = SETTLE;
        for pin in moved {
            let d = self.drive(cell, corner, pin)?;
            let delay = lookup.worst(&cell.name, &cell.output, pin, &[Table::CellRise, Table::CellFall], d.slew, d.load, sleep)?;
            let transition = lookup.worst(
                &cell.name,
                &cell.output,
                pin,
                &[Table::RiseTransition, Table::FallTransition],
                d.slew,
                d.load,
                sleep,
            )?;
            gap = gap.max(d.driver + GAP_MARGIN * (delay + transition) + SETTLE);
        }
        Ok(round_up(gap))
    }

    /// `corner`, the index of the run's corner, from the supply that signoff gives the deck.
    pub fn corner_param(&self) -> Result<String, String> {
        let mut order: Vec<(f64, usize)> = self.corners.iter().enumerate().map(|(i, c)| (c.vdd, i)).collect();
        order.sort_by(|a, b| a.0.total_cmp(&b.0));
        if order.windows(2).any(|w| w[0].0 == w[1].0) {
            return Err("two corners share a supply, so a deck cannot tell them apart".into());
        }
        let mut expr = order.last().ok_or("no corners")?.1.to_string();
        for w in order.windows(2).rev() {
            let threshold = (w[0].0 + w[1].0) / 2.0;
            expr = format!("vdd < {} ? {} : {}", trim(threshold, 4), w[0].1, expr);
        }
        Ok(format!(".param corner = {{{expr}}}"))
    }

    /// A value that differs by corner, as a parameter expression.
    pub fn pick(&self, values: &[String]) -> String {
        if values.iter().all(|v| *v == values[0]) {
            return values[0].clone();
        }
        let mut expr = values.last().unwrap().clone();
        for (i, v) in values.iter().enumerate().rev().skip(1) {
            expr = format!("corner == {i} ? {v} : {expr}");
        }
        format!("{{{expr}}}")
    }
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn header(out: &mut String, bench: &str, what: &str) {
    let _ = writeln!(out, "{bench}");
    let _ = writeln!(out, "* Generated by `usher benches` (src/study) {what}; rebuilt and compared in CI.");
}

/// The cell's instance, with its supplies on `supply` and 0 and its pins on their own nodes.
fn instance(cell: &StudyCell, name: &str, supply: &str, suffix: &str) -> String {
    let nodes: Vec<String> = cell
        .ports
        .iter()
        .map(|p| match p.as_str() {
            "VDD" => supply.to_string(),
            "VSS" => "0".to_string(),
            other => format!("{}{suffix}", node(other)),
        })
        .collect();
    format!("{name} {} {}", nodes.join(" "), cell.name)
}

/// The cell's own sources besides VDD: its sleep pins, held awake.
fn sleep_sources(cell: &StudyCell) -> Vec<(String, String, bool)> {
    match &cell.sleep {
        Some((s, sb)) => vec![(format!("v{}", node(s)), node(s), false), (format!("v{}", node(sb)), node(sb), true)],
        None => Vec::new(),
    }
}

fn level(high: bool) -> &'static str {
    if high { "{vdd}" } else { "0" }
}

/// Piecewise-linear points of one driver input (the complement of its pin) over the events.
fn driver_pwl(initial: bool, changes: &[(String, bool)]) -> String {
    let mut points = vec![format!("0 {}", level(!initial))];
    let mut now = initial;
    for (time, value) in changes {
        if *value == now {
            continue;
        }
        points.push(format!("{{{time}}} {}", level(!now)));
        points.push(format!("{{{time}+{}}} {}", ns(SOURCE_RAMP), level(!value)));
        now = *value;
    }
    format!("PWL({})", points.join(" "))
}

/// What the post-processing needs to know of a switching bench.
pub struct SwitchingPlan {
    pub windows: Vec<Window>,
    pub vectors: Vec<Levels>,
}

/// The random vectors of a cell's dynamic power.
pub fn vector_count(cell: &StudyCell) -> usize {
    if cell.is_driver() { DRIVER_VECTORS } else { VECTORS }
}

pub fn switching_plan(cell: &StudyCell) -> Result<SwitchingPlan, String> {
    Ok(SwitchingPlan {
        windows: walk::windows(cell)?,
        vectors: walk::random_vectors(&cell.inputs, vector_count(cell), walk::SEED),
    })
}

/// switching_CELL: the walk of every arc awake, then the random vectors for dynamic power.
pub fn switching_deck(ctx: &Context, cell: &StudyCell) -> Result<String, String> {
    let plan = switching_plan(cell)?;
    let (events, first) = walk::events(&plan.windows);
    let times = event_times(ctx, cell, &events)?;
    let mut out = String::new();
    header(
        &mut out,
        &format!("switching_{}", cell.name),
        "from the cell's function and the Liberty delays of each corner",
    );
    let probes = probes(cell);
    switching_parameters(&mut out, ctx, &plan, &first, &times)?;
    switching_supplies(&mut out, cell, &probes);
    switching_inputs(&mut out, cell, &plan, &events, &probes);
    for probe in &probes {
        switching_instance(&mut out, cell, probe);
    }
    let _ = writeln!(out, "\n.control");
    let _ = writeln!(out, "tran {} $&eend 0 {}", ns(PRINT_STEP), ns(MAX_STEP));
    let _ = writeln!(out, "let half = supply/2");
    for probe in &probes {
        walk_measures(&mut out, cell, &plan, &first, probe);
    }
    for probe in &probes {
        dynamic_power(&mut out, cell, probe);
    }
    for probe in &probes {
        output_levels(&mut out, cell, &plan, probe);
    }
    footer(&mut out);
    Ok(out)
}

/// Times of every event and of the walk's end at each corner.
fn event_times(ctx: &Context, cell: &StudyCell, events: &[walk::Event]) -> Result<Vec<Vec<f64>>, String> {
    let mut times = Vec::new();
    for c in 0..ctx.corners.len() {
        let mut gaps = Vec::new();
        for e in events {
            gaps.push(ctx.gap(cell, c, &e.moved)?);
        }
        times.push(walk::times(&gaps));
    }
    Ok(times)
}

/// The corner, each event's time and the ends of the walk and of the random vectors.
fn switching_parameters(out: &mut String, ctx: &Context, plan: &SwitchingPlan, first: &[usize], times: &[Vec<f64>]) -> Result<(), String> {
    let events = times[0].len() - 1;
    let _ = writeln!(out, "\n* CORNER AND EVENT TIMES");
    let _ = writeln!(out, "{}", ctx.corner_param()?);
    for i in 0..=events {
        let values: Vec<String> = times.iter().map(|t| ns(t[i])).collect();
        let _ = writeln!(out, ".param e{i} = {}", ctx.pick(&values));
    }
    let _ = writeln!(out, ".param ewalk = {{e{events}}}");
    let _ = writeln!(out, ".param eend = {{ewalk+{}}}", ns(plan.vectors.len() as f64 * VECTOR_NS));
    let mut used: Vec<usize> = Vec::new();
    for (w, window) in plan.windows.iter().enumerate() {
        let rise = first[w] + window.starts.len();
        used.extend([rise, rise + 1, rise + 2]);
    }
    used.sort();
    used.dedup();
    for i in &used {
        let _ = writeln!(out, ".csparam e{i} = {{e{i}}}");
    }
    let _ = writeln!(out, ".csparam ewalk = {{ewalk}}");
    let _ = writeln!(out, ".csparam eend = {{eend}}");
    let _ = writeln!(out, ".csparam supply = {{vdd}}");
    let _ = writeln!(out, "{SWITCHING_OPTIONS}");
    Ok(())
}

fn switching_supplies(out: &mut String, cell: &StudyCell, probes: &[Probe]) {
    let _ = writeln!(out, "\n* SUPPLIES: the cell's own, the input drivers' and the loads'");
    for probe in probes {
        let _ = writeln!(out, "v{0} {0} 0 {{vdd}}", probe.supply());
    }
    let _ = writeln!(out, "vdrive vdrive 0 {{vdd}}");
    let _ = writeln!(out, "vload vload 0 {{vdd}}");
    for (name, n, high) in sleep_sources(cell) {
        let _ = writeln!(out, "{name} {n} 0 {}", level(high));
    }
}

/// Each input's PWL through the walk's events and then the random vectors, into an inv_x1 for
/// each instance.
fn switching_inputs(out: &mut String, cell: &StudyCell, plan: &SwitchingPlan, events: &[walk::Event], probes: &[Probe]) {
    if probes.len() > 1 {
        let _ = writeln!(out, "\n* INPUTS, each through an inv_x1 for every instance");
    } else {
        let _ = writeln!(out, "\n* INPUTS, each through an inv_x1");
    }
    let initial = events.first().map(|e| e.levels.clone()).unwrap_or_default();
    for pin in &cell.inputs {
        let mut changes = Vec::new();
        for (i, e) in events.iter().enumerate() {
            changes.push((format!("e{i}"), e.levels[pin]));
        }
        for (k, v) in plan.vectors.iter().enumerate() {
            changes.push((format!("ewalk+{}", ns(k as f64 * VECTOR_NS)), v[pin]));
        }
        let n = node(pin);
        let _ = writeln!(out, "v{n} {n}_drive 0 {}", driver_pwl(initial[pin], &changes));
        for probe in probes {
            let _ = writeln!(out, "xdrive_{n}{0} {n}_drive {n}{0} vdrive 0 inv_x1", probe.suffix);
        }
    }
}

fn switching_instance(out: &mut String, cell: &StudyCell, probe: &Probe) {
    if probe.suffix.is_empty() {
        let _ = writeln!(out, "\n* CELL AND ITS LOAD OF THREE inv_x1");
    } else {
        let _ = writeln!(out, "\n* CELL AND ITS LOAD OF {} inv_x1", probe.loads);
    }
    let s = &probe.suffix;
    let _ = writeln!(out, "{}", instance(cell, &format!("xdut{s}"), &probe.supply(), s));
    load_instances(out, cell, probe);
}

fn load_instances(out: &mut String, cell: &StudyCell, probe: &Probe) {
    let s = &probe.suffix;
    let x = format!("{}{s}", node(&cell.output));
    let prefix = if s.is_empty() { String::new() } else { format!("{s}_") };
    for k in 1..=probe.loads {
        let _ = writeln!(out, "xload{prefix}{k} {x} load{prefix}{k} vload 0 inv_x1");
    }
}

fn edge_count<'a>(windows: impl Iterator<Item = &'a Window>) -> usize {
    windows.map(|w| w.rise.is_some() as usize + w.fall.is_some() as usize).sum()
}

/// Each window's pin and output crossings at one instance, with the delays between them.
fn walk_measures(out: &mut String, cell: &StudyCell, plan: &SwitchingPlan, first: &[usize], probe: &Probe) {
    let (s, t) = (&probe.suffix, probe.tag());
    let x = format!("{}{s}", node(&cell.output));
    let into = if s.is_empty() { String::new() } else { format!(" into {} inv_x1", probe.loads) };
    let edges = edge_count(plan.windows.iter());
    let data_edges = edge_count(plan.windows.iter().filter(|w| w.data));
    let _ = writeln!(out, "let delays{t} = vector({edges})");
    if cell.is_mux() {
        let _ = writeln!(out, "let data_delays = vector({data_edges})");
    }
    if s.is_empty() {
        let _ = writeln!(out, "\n* WALK");
    } else {
        let _ = writeln!(out, "\n* WALK INTO {} inv_x1", probe.loads);
    }
    let (mut k, mut kd) = (0, 0);
    for (w, window) in plan.windows.iter().enumerate() {
        let rise_event = first[w] + window.starts.len();
        let pin = format!("{}{s}", node(&window.pin));
        let state: Vec<String> = window.starts.last().unwrap().iter().filter(|(p, _)| **p != window.pin).map(|(p, v)| format!("{p}={}", *v as u8)).collect();
        if state.is_empty() {
            let _ = writeln!(out, "* window {w}: {}", window.pin);
        } else {
            let _ = writeln!(out, "* window {w}: {} with {}", window.pin, state.join(" "));
        }
        for (edge, output, event) in [("r", window.rise, rise_event), ("f", window.fall, rise_event + 1)] {
            let Some(output_rises) = output else { continue };
            let p_edge = if edge == "r" { "rise" } else { "fall" };
            let x_edge = if output_rises { "rise" } else { "fall" };
            let (p_name, x_name) = (format!("w{w}p{edge}{t}"), format!("w{w}x{edge}{t}"));
            let _ = writeln!(out, "meas tran {p_name} when v({pin})=$&half {p_edge}=1 td=$&e{event}");
            let _ = writeln!(out, "meas tran {x_name} when v({x})=$&half {x_edge}=1 td=$&e{event}");
            let _ = writeln!(out, "if {x_name} > e{}", event + 1);
            let _ = writeln!(out, "  echo \"Error: window {w} ({} {p_edge}) moved {}{into} past its next event\"", window.pin, cell.output);
            let _ = writeln!(out, "end");
            let _ = writeln!(out, "let delays{t}[{k}] = {x_name} - {p_name}");
            k += 1;
            if window.data {
                let _ = writeln!(out, "let data_delays[{kd}] = {x_name} - {p_name}");
                kd += 1;
            }
        }
    }
    let delay = probe.figure("delay", "ps");
    let _ = writeln!(out, "let {delay} = vecmax(delays{t})*1e12");
    let _ = writeln!(out, "print {delay}");
    if cell.is_mux() {
        let _ = writeln!(out, "let data_delay_ps = vecmax(data_delays)*1e12");
        let _ = writeln!(out, "print data_delay_ps");
    }
}

/// The charge of the instance's own supply and high sleep source over the random vectors.
fn dynamic_power(out: &mut String, cell: &StudyCell, probe: &Probe) {
    let supply = format!("v{}", probe.supply());
    if probe.suffix.is_empty() {
        let _ = writeln!(out, "\n* DYNAMIC POWER from the cell's own sources");
    } else {
        let _ = writeln!(out, "\n* DYNAMIC POWER into {} inv_x1 from the cell's own sources", probe.loads);
    }
    let mut terms = vec![format!("supply*q_{supply}")];
    let _ = writeln!(out, "meas tran q_{supply} integ i({supply}) from=$&ewalk to=$&eend");
    for (name, _, high) in sleep_sources(cell) {
        let _ = writeln!(out, "meas tran q_{name} integ i({name}) from=$&ewalk to=$&eend");
        if high {
            terms.push(format!("supply*q_{name}"));
        }
    }
    let dynamic = probe.figure("dynamic", "uw");
    let _ = writeln!(out, "let {dynamic} = -({})/(eend-ewalk)*1e6", terms.join(" + "));
    let _ = writeln!(out, "print {dynamic}");
}

/// The output's level after each random vector and its edges, for the hand check of dynamic power.
fn output_levels(out: &mut String, cell: &StudyCell, plan: &SwitchingPlan, probe: &Probe) {
    let (s, t) = (&probe.suffix, probe.tag());
    let x = format!("{}{s}", node(&cell.output));
    if s.is_empty() {
        let _ = writeln!(out, "\n* OUTPUT AFTER EACH VECTOR, for the hand check of dynamic power");
    } else {
        let _ = writeln!(out, "\n* OUTPUT INTO {} inv_x1 AFTER EACH VECTOR, for the hand check of dynamic power", probe.loads);
    }
    let _ = writeln!(out, "meas tran xs0{t} find v({x}) at=$&ewalk");
    let _ = writeln!(out, "let x_rises{t} = 0");
    let _ = writeln!(out, "let x_falls{t} = 0");
    for v in 1..=plan.vectors.len() {
        let _ = writeln!(out, "let at = ewalk + {}e-9", trim(v as f64 * VECTOR_NS - 0.1, 3));
        let _ = writeln!(out, "meas tran xs{v}{t} find v({x}) at=$&at");
        let _ = writeln!(out, "if (xs{v}{t} > half) & (xs{}{t} < half)", v - 1);
        let _ = writeln!(out, "  let x_rises{t} = x_rises{t} + 1");
        let _ = writeln!(out, "end");
        let _ = writeln!(out, "if (xs{v}{t} < half) & (xs{}{t} > half)", v - 1);
        let _ = writeln!(out, "  let x_falls{t} = x_falls{t} + 1");
        let _ = writeln!(out, "end");
    }
    let _ = writeln!(out, "print x_rises{t} x_falls{t}");
}

/// The processor-time line and the deck's end.
fn footer(out: &mut String) {
    let _ = writeln!(out, "shell $ROOT/tools/ngspice_cpu");
    let _ = writeln!(out, ".endc\n.end");
}

/// The cell's own sources of the static benches: VDD, then each input and sleep pin.
fn cell_sources(cell: &StudyCell) -> Vec<(String, String)> {
    let mut out = vec![("vvdd".to_string(), "vdd".to_string())];
    for pin in &cell.inputs {
        out.push((format!("v{}", node(pin)), node(pin)));
    }
    for (name, n, _) in sleep_sources(cell) {
        out.push((name, n));
    }
    out
}

/// Lines that print one operating point's source voltages and currents and its power, for the
/// static hand check.
fn hand_lines(out: &mut String, sources: &[(String, String)], power: &str) {
    hand_lines_named(out, "hand", sources, power);
}

/// The same under names that begin with `prefix`, so that a deck can print a second point.
fn hand_lines_named(out: &mut String, prefix: &str, sources: &[(String, String)], power: &str) {
    for (s, n) in sources {
        let _ = writeln!(out, "let {prefix}_v_{s} = v({n})");
        let _ = writeln!(out, "let {prefix}_i_{s} = i({s})");
        let _ = writeln!(out, "print {prefix}_v_{s} {prefix}_i_{s}");
    }
    let _ = writeln!(out, "let {prefix}_power = {power}");
    let _ = writeln!(out, "print {prefix}_power");
}

fn power_expr(sources: &[(String, String)]) -> String {
    let terms: Vec<String> = sources.iter().map(|(s, n)| format!("v({n})*i({s})")).collect();
    format!("-({})", terms.join(" + "))
}

/// One retention case of a multiplexer: the select value, and the data the selected input holds.
#[derive(Clone, Debug, PartialEq)]
pub struct RetentionCase {
    pub levels: Levels,
    pub data: bool,
}

/// A multiplexer's cases: each select value with its input at 0 and at 1, the other data inputs
/// at the opposite value. Any other combinational cell: every input vector.
pub fn retention_cases(cell: &StudyCell) -> Result<Vec<RetentionCase>, String> {
    let function = crate::characterise::logic::Expr::parse(
        cell.function
            .as_deref()
            .ok_or_else(|| format!("{} has no function", cell.name))?,
    )?;
    let Kind::Mux { data } = &cell.kind else {
        return all_vectors(&cell.inputs)
            .into_iter()
            .map(|levels| Ok(RetentionCase { data: function.eval(&levels)?, levels }))
            .collect();
    };
    let selects: Vec<String> = cell.inputs.iter().filter(|p| !data.contains(p)).cloned().collect();
    let mut out = Vec::new();
    for select in all_vectors(&selects) {
        for value in [false, true] {
            // The selected input is the one whose level the output takes
            let mut chosen = None;
            for d in data {
                let mut levels = select.clone();
                for other in data {
                    levels.insert(other.clone(), !value);
                }
                levels.insert(d.clone(), value);
                if function.eval(&levels)? == value {
                    let mut flipped = levels.clone();
                    flipped.insert(d.clone(), !value);
                    if function.eval(&flipped)? != value {
                        chosen = Some(levels);
                        break;
                    }
                }
            }
            let levels = chosen.ok_or_else(|| format!("no input of {} is selected by {select:?}", cell.name))?;
            out.push(RetentionCase { levels, data: value });
        }
    }
    Ok(out)
}

/// Times of one retention case, relative to its start, in ns: sleep, wake, check and end.
pub fn retention_times() -> (f64, f64, f64, f64) {
    let sleep = 2.0;
    let wake = sleep + HOLD_NS;
    (sleep, wake, wake + 4.0, wake + 6.0)
}

/// study_CELL of a combinational cell: static power awake over every vector and asleep over the
/// vectors at which the cell may sleep, from every source, the load's standby power, and the
/// retention cases of a cell that has them.
pub fn study_deck(cell: &StudyCell) -> Result<String, String> {
    if cell.is_latch() {
        return latch_study_deck(cell);
    }
    let plan = StudyPlan::new(cell)?;
    let mut out = String::new();
    header(&mut out, &format!("study_{}", cell.name), "from the cell's ports and function");
    let _ = writeln!(out, ".csparam supply = {{vdd}}");
    let _ = writeln!(out, "{STUDY_OP_OPTIONS}");
    let _ = writeln!(out, "{SWITCHING_OPTIONS}");
    study_sources(&mut out, cell, &plan.cases);
    study_instance(&mut out, cell);
    operating_points(&mut out, cell, &plan);
    static_figures(&mut out, cell);
    retention_measures(&mut out, cell, &plan.cases);
    footer(&mut out);
    Ok(out)
}

/// What a combinational cell's study deck walks: the vectors of each mode, the sources whose
/// power counts and the retention cases.
struct StudyPlan {
    vectors: Vec<Levels>,
    asleep_vectors: Vec<Levels>,
    sources: Vec<(String, String)>,
    cases: Vec<RetentionCase>,
}

impl StudyPlan {
    fn new(cell: &StudyCell) -> Result<StudyPlan, String> {
        if cell.sleep.is_some() != cell.sleeps() {
            return Err(format!("{}: its sleep pins and its standby ({:?}) disagree", cell.name, cell.standby));
        }
        let asleep_vectors = cell.asleep_vectors();
        if cell.sleeps() && asleep_vectors.is_empty() {
            return Err(format!("{} sleeps at no input vector", cell.name));
        }
        Ok(StudyPlan {
            vectors: all_vectors(&cell.inputs),
            asleep_vectors,
            sources: cell_sources(cell),
            cases: if cell.has_retention() { retention_cases(cell)? } else { Vec::new() },
        })
    }

    /// Each mode with its vectors, awake first.
    fn modes(&self, cell: &StudyCell) -> Vec<(bool, &Vec<Levels>)> {
        if cell.sleeps() {
            vec![(false, &self.vectors), (true, &self.asleep_vectors)]
        } else {
            vec![(false, &self.vectors)]
        }
    }
}

/// Start time of retention case `c` plus `t`, in ns.
fn case_time(c: usize, t: f64) -> f64 {
    c as f64 * retention_times().3 + t
}

fn study_sources(out: &mut String, cell: &StudyCell, cases: &[RetentionCase]) {
    let _ = writeln!(
        out,
        "\n* SOURCES: DC levels for the operating points{}",
        if cases.is_empty() { "" } else { ", PWL for the retention cases" }
    );
    let _ = writeln!(out, "vvdd vdd 0 {{vdd}}");
    if cell.is_mux() {
        let _ = writeln!(out, "vload vload 0 {{vdd}}");
    }
    case_inputs(out, cell, cases);
    case_sleep(out, cell, cases);
    hold_current(out, cell, cases);
}

/// Each input at its case's level, moving at the start of every case that changes it.
fn case_inputs(out: &mut String, cell: &StudyCell, cases: &[RetentionCase]) {
    for pin in &cell.inputs {
        let n = node(pin);
        if cases.is_empty() {
            let _ = writeln!(out, "v{n} {n} 0 0");
            continue;
        }
        let mut points = vec![format!("0 {}", level(cases[0].levels[pin]))];
        let mut now = cases[0].levels[pin];
        for (c, case) in cases.iter().enumerate().skip(1) {
            let v = case.levels[pin];
            if v != now {
                points.push(format!("{} {}", ns(case_time(c, 0.0)), level(now)));
                points.push(format!("{} {}", ns(case_time(c, SOURCE_RAMP)), level(v)));
                now = v;
            }
        }
        let _ = writeln!(out, "v{n} {n} 0 DC 0 PWL({})", points.join(" "));
    }
}

/// The sleep pair, awake at the operating points and asleep from each case's sleep to its wake.
fn case_sleep(out: &mut String, cell: &StudyCell, cases: &[RetentionCase]) {
    let Some((s, sb)) = &cell.sleep else { return };
    let (t_sleep, t_wake, _, _) = retention_times();
    for (pin, asleep_high) in [(s, true), (sb, false)] {
        let n = node(pin);
        if cases.is_empty() {
            let _ = writeln!(out, "v{n} {n} 0 {}", level(!asleep_high));
            continue;
        }
        let mut points = vec![format!("0 {}", level(!asleep_high))];
        for c in 0..cases.len() {
            for (t, asleep) in [(t_sleep, true), (t_wake, false)] {
                points.push(format!("{} {}", ns(case_time(c, t)), level(if asleep { !asleep_high } else { asleep_high })));
                points.push(format!(
                    "{} {}",
                    ns(case_time(c, t + SOURCE_RAMP)),
                    level(if asleep { asleep_high } else { !asleep_high })
                ));
            }
        }
        let _ = writeln!(out, "v{n} {n} 0 DC {} PWL({})", level(!asleep_high), points.join(" "));
    }
}

/// The disturbing current, which pulls the output toward the rail opposite its data.
fn hold_current(out: &mut String, cell: &StudyCell, cases: &[RetentionCase]) {
    if cases.is_empty() {
        return;
    }
    let mut points = Vec::new();
    for (c, case) in cases.iter().enumerate() {
        let amps = if case.data { HOLD_CURRENT } else { -HOLD_CURRENT };
        if c == 0 {
            points.push(format!("0 {amps:e}"));
        } else {
            let before = if cases[c - 1].data { HOLD_CURRENT } else { -HOLD_CURRENT };
            points.push(format!("{} {before:e}", ns(case_time(c, 0.0))));
            points.push(format!("{} {amps:e}", ns(case_time(c, SOURCE_RAMP))));
        }
    }
    let _ = writeln!(out, "ihold {} 0 DC 0 PWL({})", node(&cell.output), points.join(" "));
}

fn study_instance(out: &mut String, cell: &StudyCell) {
    let _ = writeln!(out, "\n* CELL{}", if cell.is_mux() { " AND ITS LOAD OF THREE inv_x1" } else { "" });
    let _ = writeln!(out, "{}", instance(cell, "xdut", "vdd", ""));
    if cell.is_mux() {
        load_instances(out, cell, &probes(cell)[0]);
    }
}

/// One operating point for every vector of each mode, with the power of the cell's sources and
/// of the loads, and the hand check's lines at one vector.
fn operating_points(out: &mut String, cell: &StudyCell, plan: &StudyPlan) {
    let _ = writeln!(out, "\n.control");
    let modes = plan.modes(cell);
    for (asleep, mode_vectors) in &modes {
        let name = mode_name(*asleep);
        let _ = writeln!(out, "let {name} = vector({})", mode_vectors.len());
        if cell.is_mux() {
            let _ = writeln!(out, "let load_{name} = vector({})", mode_vectors.len());
        }
    }
    for (asleep, mode_vectors) in modes {
        let name = mode_name(asleep);
        let _ = writeln!(out, "\n* {}", name.to_uppercase());
        if let Some((s, sb)) = &cell.sleep {
            let high = |on: bool| if on { "$&supply" } else { "0" };
            let _ = writeln!(out, "alter v{} dc = {}", node(s), high(asleep));
            let _ = writeln!(out, "alter v{} dc = {}", node(sb), high(!asleep));
        }
        for (k, v) in mode_vectors.iter().enumerate() {
            for pin in &cell.inputs {
                let _ = writeln!(out, "alter v{} dc = {}", node(pin), if v[pin] { "$&supply" } else { "0" });
            }
            let _ = writeln!(out, "op");
            let _ = writeln!(out, "let {name}[{k}] = {}", power_expr(&plan.sources));
            if cell.is_mux() {
                let _ = writeln!(out, "let load_{name}[{k}] = -v(vload)*i(vload)");
            }
            if k == HAND_VECTOR.min(mode_vectors.len() - 1) && !asleep {
                hand_lines(out, &plan.sources, &format!("{name}[{k}]"));
            }
            if k == HAND_VECTOR && asleep && cell.is_mux() && cell.standby == Standby::Floats {
                let _ = writeln!(out, "let hand_x_asleep = v({})", node(&cell.output));
                let _ = writeln!(out, "let hand_load_asleep = -i(vload)");
                let _ = writeln!(out, "print hand_x_asleep hand_load_asleep");
            }
        }
    }
}

fn mode_name(asleep: bool) -> &'static str {
    if asleep { "asleep" } else { "awake" }
}

fn static_figures(out: &mut String, cell: &StudyCell) {
    let _ = writeln!(out, "\n* FIGURES");
    let _ = writeln!(out, "let static_active_nw = mean(awake)*1e9");
    let _ = writeln!(out, "print static_active_nw");
    if cell.sleeps() {
        let _ = writeln!(out, "let static_sleep_nw = mean(asleep)*1e9");
        let _ = writeln!(out, "let sleep_ratio = static_sleep_nw/static_active_nw");
        let _ = writeln!(out, "print static_sleep_nw sleep_ratio");
    }
    if cell.is_mux() {
        // The switch stands by asleep where the cell can sleep, awake where it cannot
        let standby = if cell.sleeps() { "load_asleep" } else { "load_awake" };
        let _ = writeln!(out, "let load_sleep_nw = mean({standby})*1e9");
        let _ = writeln!(out, "print load_sleep_nw");
    }
}

/// The retention transient, and each case's output through the hold and after waking.
fn retention_measures(out: &mut String, cell: &StudyCell, cases: &[RetentionCase]) {
    if cases.is_empty() {
        return;
    }
    let (t_sleep, t_wake, t_check, _) = retention_times();
    let x = node(&cell.output);
    let stop = case_time(cases.len(), 0.0);
    let held = if cell.sleeps() { "asleep" } else { "held awake" };
    let _ = writeln!(out, "\n* RETENTION: {} cases, each {} {held} with {} pulling {}", cases.len(), ns(HOLD_NS), format!("{:.0}nA", HOLD_CURRENT * 1e9), cell.output);
    let _ = writeln!(out, "tran {} {} 0 {}", ns(HOLD_STEP_NS), ns(stop), ns(HOLD_STEP_NS));
    let _ = writeln!(out, "let low = supply*{RAIL_SHARE}");
    let _ = writeln!(out, "let high = supply*{}", 1.0 - RAIL_SHARE);
    let _ = writeln!(out, "let kept = 1");
    for (c, case) in cases.iter().enumerate() {
        let from = case_time(c, t_sleep + 1.0);
        let to = case_time(c, t_wake);
        let check = case_time(c, t_check);
        let state: Vec<String> = case.levels.iter().map(|(p, v)| format!("{p}={}", *v as u8)).collect();
        let _ = writeln!(out, "* case {c}: {}", state.join(" "));
        let (kind, test) = if case.data { ("min", "< high") } else { ("max", "> low") };
        let _ = writeln!(out, "meas tran r{c}_hold {kind} v({x}) from={} to={}", ns(from), ns(to));
        let _ = writeln!(out, "meas tran r{c}_woke find v({x}) at={}", ns(check));
        let _ = writeln!(out, "let held{c} = 1");
        let _ = writeln!(out, "if (r{c}_hold {test}) | (r{c}_woke {test})");
        let _ = writeln!(out, "  let held{c} = 0");
        let _ = writeln!(out, "  let kept = 0");
        let _ = writeln!(out, "end");
        let _ = writeln!(out, "print held{c}");
    }
    let _ = writeln!(out, "print kept");
}

/// The six latch states: (EN, D, stored value), the stored value only with EN low.
pub fn latch_states() -> Vec<(bool, bool, Option<bool>)> {
    vec![
        (true, false, None),
        (true, true, None),
        (false, false, Some(false)),
        (false, false, Some(true)),
        (false, true, Some(false)),
        (false, true, Some(true)),
    ]
}

/// One static state of a latch's study bench, written by a transient into the instance of that
/// number and held at an operating point: awake at every latch state, and asleep, in the same
/// instance with its sleep pair moved, at those that the cell may sleep in.
#[derive(Clone, Debug, PartialEq)]
pub struct LatchState {
    pub enable: bool,
    pub data: bool,
    pub stored: Option<bool>,
    pub asleep: bool,
    pub instance: usize,
}

impl LatchState {
    /// The value that Q holds.
    pub fn target(&self) -> bool {
        self.stored.unwrap_or(self.data)
    }
}

/// Every static state of a latch's bench: the six awake, then asleep those with levels at which
/// the cell may sleep.
pub fn latch_study_states(cell: &StudyCell) -> Result<Vec<LatchState>, String> {
    let Kind::Latch { data, enable, .. } = &cell.kind else {
        return Err(format!("{} is not a latch", cell.name));
    };
    let mut out = Vec::new();
    for asleep in [false, true] {
        for (instance, (e, d, stored)) in latch_states().into_iter().enumerate() {
            let levels: Levels = [(data.clone(), d), (enable.clone(), e)].into_iter().collect();
            if asleep && !(cell.sleeps() && cell.may_sleep_at(&levels)) {
                continue;
            }
            out.push(LatchState {
                enable: e,
                data: d,
                stored,
                asleep,
                instance,
            });
        }
    }
    if cell.sleeps() && !out.iter().any(|s| s.asleep) {
        return Err(format!("{} sleeps in no latch state", cell.name));
    }
    Ok(out)
}

/// Times of a latch's retention case, in ns: write the value, lower EN, drive D to the opposite
/// value, sleep (or go on holding), wake, check Q, end.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LatchRetention {
    pub write: f64,
    pub lower: f64,
    pub flip: f64,
    pub sleep: f64,
    pub wake: f64,
    pub check: f64,
    pub end: f64,
}

pub fn latch_retention_times() -> LatchRetention {
    let sleep = 3.5;
    let wake = sleep + HOLD_NS;
    LatchRetention {
        write: 0.5,
        lower: 1.5,
        flip: 2.5,
        sleep,
        wake,
        check: wake + 4.0,
        end: wake + 6.0,
    }
}

/// The latch's names, read once.
struct LatchNames<'a> {
    data: &'a str,
    enable: &'a str,
    storage: &'a str,
    storage_inverted: bool,
    q: String,
    d: String,
    en: String,
}

impl<'a> LatchNames<'a> {
    fn new(cell: &'a StudyCell) -> Result<LatchNames<'a>, String> {
        let Kind::Latch {
            data,
            enable,
            storage,
            storage_inverted,
        } = &cell.kind
        else {
            return Err(format!("{} is not a latch", cell.name));
        };
        Ok(LatchNames {
            data,
            enable,
            storage,
            storage_inverted: *storage_inverted,
            q: node(&cell.output),
            d: node(data),
            en: node(enable),
        })
    }

    /// The storage node's level when Q holds `value`.
    fn stored_level(&self, value: bool) -> bool {
        value != self.storage_inverted
    }
}

/// study_CELL of a latch: each state written by a transient into an instance of its own, then
/// a DC operating point seeded from that state; Q and the storage node must sit on their rails.
/// A cell with retention cases holds each written value in an instance of its own through the
/// same transient.
fn latch_study_deck(cell: &StudyCell) -> Result<String, String> {
    let names = LatchNames::new(cell)?;
    let states = latch_study_states(cell)?;
    let cases: Vec<bool> = if cell.has_retention() { vec![false, true] } else { Vec::new() };
    let mut out = String::new();
    header(&mut out, &format!("study_{}", cell.name), "from the cell's ports and latch states");
    let _ = writeln!(out, ".csparam supply = {{vdd}}");
    let _ = writeln!(out, "{}", crate::characterise::deck::OP_OPTIONS);
    let _ = writeln!(out, "{SWITCHING_OPTIONS}");
    for state in states.iter().filter(|s| !s.asleep) {
        latch_state(&mut out, cell, &names, state);
    }
    for (c, value) in cases.iter().enumerate() {
        latch_case(&mut out, cell, &names, c, *value);
    }

    let _ = writeln!(out, "\n.control");
    let _ = writeln!(out, "let low = supply*{RAIL_SHARE}");
    let _ = writeln!(out, "let high = supply*{}", 1.0 - RAIL_SHARE);
    latch_writes(&mut out, &names, &states, !cases.is_empty());
    latch_retention_measures(&mut out, cell, &names, &cases);
    latch_operating_points(&mut out, cell, &names, &states);
    footer(&mut out);
    Ok(out)
}

fn rail_check(out: &mut String, what: &str, value: String, high: bool) {
    let test = if high { "< high" } else { "> low" };
    let _ = writeln!(out, "let check = {value}");
    let _ = writeln!(out, "if check {test}");
    let _ = writeln!(out, "  echo \"Error: {what} is off its rail\"");
    let _ = writeln!(out, "end");
}

fn edge(t: f64, from: bool, to: bool) -> String {
    format!("{} {} {} {}", ns(t), level(from), ns(t + SOURCE_RAMP), level(to))
}

/// One static state's sources, instance and seed. The state is written from the opposite value,
/// so the transient must move the loop; the sources start at the state's own levels, which the
/// operating point uses. The sleep pair stays awake until the asleep operating points alter it.
fn latch_state(out: &mut String, cell: &StudyCell, names: &LatchNames, state: &LatchState) {
    let k = state.instance;
    let (dv, e, target) = (state.data, state.enable, state.target());
    let (data, enable, d, en, q) = (names.data, names.enable, &names.d, &names.en, &names.q);
    let label = match state.stored {
        Some(s) => format!("{enable}=0 {data}={} stored {}", dv as u8, s as u8),
        None => format!("{enable}=1 {data}={}", dv as u8),
    };
    let _ = writeln!(out, "\n* STATE {k}: {label}");
    let [t1, t2, t3, t4] = LATCH_WRITE;
    let d_pwl = format!("0 {} {} {} {}", level(dv), edge(t1, dv, !target), edge(t2, !target, target), edge(t4, target, dv));
    let en_pwl = format!("0 {} {} {}", level(e), edge(t1 - 0.2, e, true), edge(t3, true, e));
    let _ = writeln!(out, "vvdd{k} vdd{k} 0 {{vdd}}");
    let _ = writeln!(out, "v{d}{k} {d}{k} 0 DC {} PWL({d_pwl})", level(dv));
    let _ = writeln!(out, "v{en}{k} {en}{k} 0 DC {} PWL({en_pwl})", level(e));
    if let Some((s, sb)) = &cell.sleep {
        for (pin, asleep_high) in [(s, true), (sb, false)] {
            let n = node(pin);
            let _ = writeln!(out, "v{n}{k} {n}{k} 0 {}", level(!asleep_high));
        }
    }
    let _ = writeln!(out, "{}", instance(cell, &format!("xdut{k}"), &format!("vdd{k}"), &k.to_string()));
    let _ = writeln!(
        out,
        ".nodeset v({q}{k})={} v(xdut{k}.{})={}",
        level(target),
        names.storage,
        level(names.stored_level(target))
    );
}

/// One retention case's sources and instance: D and EN write `value` and then D moves to the
/// opposite value, the sleep pair sleeps through the hold, and 10 nA pull both Q and the storage
/// node toward the rail opposite their own.
fn latch_case(out: &mut String, cell: &StudyCell, names: &LatchNames, c: usize, value: bool) {
    let t = latch_retention_times();
    let (d, en, q) = (&names.d, &names.en, &names.q);
    let suffix = format!("_r{c}");
    let held = if cell.sleeps() { "asleep" } else { "held with EN low" };
    let _ = writeln!(out, "\n* RETENTION CASE {c}: {} written, {} {held}", value as u8, ns(HOLD_NS));
    let _ = writeln!(out, "vvdd{suffix} vdd{suffix} 0 {{vdd}}");
    let d_pwl = format!("0 {} {} {}", level(!value), edge(t.write, !value, value), edge(t.flip, value, !value));
    let en_pwl = format!("0 {} {}", level(true), edge(t.lower, true, false));
    let _ = writeln!(out, "v{d}{suffix} {d}{suffix} 0 DC {} PWL({d_pwl})", level(!value));
    let _ = writeln!(out, "v{en}{suffix} {en}{suffix} 0 DC {} PWL({en_pwl})", level(true));
    if let Some((s, sb)) = &cell.sleep {
        for (pin, asleep_high) in [(s, true), (sb, false)] {
            let n = node(pin);
            let pwl = format!("0 {} {} {}", level(!asleep_high), edge(t.sleep, !asleep_high, asleep_high), edge(t.wake, asleep_high, !asleep_high));
            let _ = writeln!(out, "v{n}{suffix} {n}{suffix} 0 DC {} PWL({pwl})", level(!asleep_high));
        }
    }
    let x = format!("xdut{suffix}");
    let _ = writeln!(out, "{}", instance(cell, &x, &format!("vdd{suffix}"), &suffix));
    // An unseeded instance sent the operating point into gmin stepping, which lost every seed
    let _ = writeln!(
        out,
        ".nodeset v({q}{suffix})={} v({x}.{})={}",
        level(!value),
        names.storage,
        level(names.stored_level(!value))
    );
    let pull = |high: bool| if high { HOLD_CURRENT } else { -HOLD_CURRENT };
    let _ = writeln!(out, "ihold{suffix} {q}{suffix} 0 {:e}", pull(value));
    let _ = writeln!(out, "ihold_s{suffix} {x}.{} 0 {:e}", names.storage, pull(names.stored_level(value)));
}

/// The transient that writes every state (and runs the retention cases where there are any),
/// and the written levels of Q and the storage node.
fn latch_writes(out: &mut String, names: &LatchNames, states: &[LatchState], retention: bool) {
    let _ = writeln!(out, "\n* WRITE EACH STATE");
    if retention {
        let t = latch_retention_times();
        let _ = writeln!(out, "tran {} {} 0 {}", ns(PRINT_STEP), ns(t.end), ns(HOLD_STEP_NS));
    } else {
        let _ = writeln!(out, "tran {} {}", ns(PRINT_STEP), ns(LATCH_END));
    }
    let (q, storage) = (&names.q, names.storage);
    for state in states.iter().filter(|s| !s.asleep) {
        let (k, target) = (state.instance, state.target());
        let _ = writeln!(out, "meas tran written_q{k} find v({q}{k}) at={}", ns(LATCH_END - 0.1));
        let _ = writeln!(out, "meas tran written_s{k} find v(xdut{k}.{storage}) at={}", ns(LATCH_END - 0.1));
        rail_check(out, &format!("state {k} written Q"), format!("written_q{k}"), target);
        rail_check(out, &format!("state {k} written storage node"), format!("written_s{k}"), names.stored_level(target));
    }
}

/// The seeded operating points, awake and then asleep: Q and the storage node on their rails,
/// each state's power from its own sources, the hand check's lines at the first state of each
/// mode, and the static figures.
fn latch_operating_points(out: &mut String, cell: &StudyCell, names: &LatchNames, states: &[LatchState]) {
    let (q, storage, d, en) = (&names.q, names.storage, &names.d, &names.en);
    let _ = writeln!(out, "\n* SETTLED STATIC POWER");
    // The figures' vectors live in the constant plot, so that the second operating point sees them
    let _ = writeln!(out, "setplot const");
    for asleep in [false, true] {
        let count = states.iter().filter(|s| s.asleep == asleep).count();
        if count > 0 {
            let _ = writeln!(out, "let {} = vector({count})", mode_name(asleep));
        }
    }
    for asleep in [false, true] {
        let mode: Vec<&LatchState> = states.iter().filter(|s| s.asleep == asleep).collect();
        if mode.is_empty() {
            continue;
        }
        let name = mode_name(asleep);
        if asleep {
            let _ = writeln!(out, "\n* ASLEEP, the states with EN low");
            let (s, sb) = cell.sleep.as_ref().expect("a latch that sleeps has a sleep pair");
            for state in &mode {
                let k = state.instance;
                let _ = writeln!(out, "alter v{}{k} dc = $&supply", node(s));
                let _ = writeln!(out, "alter v{}{k} dc = 0", node(sb));
            }
        }
        let _ = writeln!(out, "op");
        for (i, state) in mode.iter().enumerate() {
            let (k, target) = (state.instance, state.target());
            let what = format!("state {k}{}", if asleep { " asleep" } else { "" });
            rail_check(out, &format!("{what} Q"), format!("v({q}{k})"), target);
            rail_check(out, &format!("{what} storage node"), format!("v(xdut{k}.{storage})"), names.stored_level(target));
            let mut sources = vec![
                (format!("vvdd{k}"), format!("vdd{k}")),
                (format!("v{d}{k}"), format!("{d}{k}")),
                (format!("v{en}{k}"), format!("{en}{k}")),
            ];
            if let Some((s, sb)) = &cell.sleep {
                for pin in [s, sb] {
                    sources.push((format!("v{}{k}", node(pin)), format!("{}{k}", node(pin))));
                }
            }
            let _ = writeln!(out, "let {name}[{i}] = {}", power_expr(&sources));
            if i == 0 {
                let prefix = if asleep { "hand_asleep" } else { "hand" };
                hand_lines_named(out, prefix, &sources, &format!("{name}[0]"));
            }
        }
    }
    let _ = writeln!(out, "let static_active_nw = mean(awake)*1e9");
    let _ = writeln!(out, "print static_active_nw");
    if states.iter().any(|s| s.asleep) {
        let _ = writeln!(out, "let static_sleep_nw = mean(asleep)*1e9");
        let _ = writeln!(out, "let sleep_ratio = static_sleep_nw/static_active_nw");
        let _ = writeln!(out, "print static_sleep_nw sleep_ratio");
    }
}

/// Each retention case's extremes of Q and the storage node through the hold, Q after waking,
/// and kept.
fn latch_retention_measures(out: &mut String, cell: &StudyCell, names: &LatchNames, cases: &[bool]) {
    if cases.is_empty() {
        return;
    }
    let t = latch_retention_times();
    let (q, storage) = (&names.q, names.storage);
    let held = if cell.sleeps() { "asleep" } else { "held with EN low" };
    let _ = writeln!(out, "\n* RETENTION: {} cases, each {} {held} with {} pulling {} and the storage node", cases.len(), ns(HOLD_NS), format!("{:.0}nA", HOLD_CURRENT * 1e9), cell.output);
    let _ = writeln!(out, "let kept = 1");
    for (c, value) in cases.iter().enumerate() {
        let (from, to) = (ns(t.sleep + 1.0), ns(t.wake));
        let _ = writeln!(out, "* case {c}: {} written", *value as u8);
        let extreme = |high: bool| if high { ("min", "< high") } else { ("max", "> low") };
        let (q_kind, q_test) = extreme(*value);
        let (s_kind, s_test) = extreme(names.stored_level(*value));
        let _ = writeln!(out, "meas tran r{c}_q_hold {q_kind} v({q}_r{c}) from={from} to={to}");
        let _ = writeln!(out, "meas tran r{c}_s_hold {s_kind} v(xdut_r{c}.{storage}) from={from} to={to}");
        let _ = writeln!(out, "meas tran r{c}_woke find v({q}_r{c}) at={}", ns(t.check));
        let _ = writeln!(out, "let held{c} = 1");
        let _ = writeln!(out, "if (r{c}_q_hold {q_test}) | (r{c}_s_hold {s_test}) | (r{c}_woke {q_test})");
        let _ = writeln!(out, "  let held{c} = 0");
        let _ = writeln!(out, "  let kept = 0");
        let _ = writeln!(out, "end");
        let _ = writeln!(out, "print held{c}");
    }
    let _ = writeln!(out, "print kept");
}

/// study_inv_x1: C_inv as the charge over the swing of A, the inverter's own static power, and
/// its supply current over a DC sweep of A.
pub fn inverter_deck(cell: &StudyCell) -> Result<String, String> {
    let mut out = String::new();
    header(&mut out, &format!("study_{}", cell.name), "for the study's load unit");
    let _ = writeln!(out, ".csparam supply = {{vdd}}");
    let _ = writeln!(out, "{}", crate::characterise::deck::OP_OPTIONS);
    let _ = writeln!(out, "{SWITCHING_OPTIONS}");
    let a = node(&cell.inputs[0]);
    let _ = writeln!(out, "\nvvdd vdd 0 {{vdd}}");
    let _ = writeln!(
        out,
        "v{a} {a} 0 DC 0 PWL(0 0 1n 0 {} {{vdd}} 3n {{vdd}} {} 0)",
        ns(1.0 + SOURCE_RAMP),
        ns(3.0 + SOURCE_RAMP)
    );
    let _ = writeln!(out, "{}", instance(cell, "xdut", "vdd", ""));
    let sources = vec![("vvdd".to_string(), "vdd".to_string()), (format!("v{a}"), a.clone())];
    let _ = writeln!(out, "\n.control");
    let _ = writeln!(out, "let awake = vector(2)");
    for (k, high) in [(0, false), (1, true)] {
        let _ = writeln!(out, "alter v{a} dc = {}", if high { "$&supply" } else { "0" });
        let _ = writeln!(out, "op");
        let _ = writeln!(out, "let awake[{k}] = {}", power_expr(&sources));
        // The supply's share alone is what a load inv_x1 draws, since its input is driven by X
        let _ = writeln!(out, "let supply_nw_a{k} = -v(vdd)*i(vvdd)*1e9");
        let _ = writeln!(out, "print supply_nw_a{k}");
        if k == 1 {
            hand_lines(&mut out, &sources, "awake[1]");
        }
    }
    let _ = writeln!(out, "let static_active_nw = mean(awake)*1e9");
    let _ = writeln!(out, "print static_active_nw");
    let _ = writeln!(out, "\n* C_INV: the charge that A's source gives on each edge, over the swing");
    let _ = writeln!(out, "tran {} 5n", ns(PRINT_STEP));
    let _ = writeln!(out, "meas tran q_rise integ i(v{a}) from=0.9n to=2.9n");
    let _ = writeln!(out, "meas tran q_fall integ i(v{a}) from=2.9n to=4.9n");
    let _ = writeln!(out, "let c_inv_ff = (abs(q_rise) + abs(q_fall))/(2*supply)*1e15");
    let _ = writeln!(out, "print c_inv_ff");
    let _ = writeln!(out, "\n* SUPPLY CURRENT OVER A SWEEP OF A, for the hand check of loads on a mid-rail output");
    let _ = writeln!(out, "let sweep_step = supply/{SWEEP_STEPS}");
    let _ = writeln!(out, "dc v{a} 0 $&supply $&sweep_step");
    let _ = writeln!(out, "let dc_a = v({a})");
    let _ = writeln!(out, "let dc_i = -i(vvdd)");
    for k in 0..=SWEEP_STEPS {
        let _ = writeln!(out, "let sweep_a{k} = dc_a[{k}]");
        let _ = writeln!(out, "let sweep_i{k} = dc_i[{k}]");
        let _ = writeln!(out, "print sweep_a{k} sweep_i{k}");
    }
    footer(&mut out);
    Ok(out)
}
