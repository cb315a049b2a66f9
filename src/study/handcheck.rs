use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use super::benches::{self, Context, Probe, SWEEP_STEPS, VECTOR_NS};
use super::cells::{Levels, Standby, StudyCell};
use super::timing::Table;
use super::walk;
use crate::characterise::logic::Expr;

/// Bars of the hand checks, as shares of the reference figure.
pub const STATIC_SHARE: f64 = 0.001;
pub const C_INV_SHARE: f64 = 0.1;
pub const DYNAMIC_SHARE: f64 = 0.4;
/// The loads' standby power against three inv_x1 at the output's levels.
pub const LOAD_SHARE: f64 = 0.02;
/// The loads' current on a floating output against three inv_x1 at its measured level, from
/// study_inv_x1's sweep of A. Both are the same netlist at the same corner, so they differ only by
/// the linear interpolation (at most 0.25 % at the sweep's step) and the operating points'
/// tolerance (0.1 % a current). The bar leaves room for both and still fails a load too many or
/// too few (a third), or the output's level read 1 mV off where the current changes by 2.6 % a
/// millivolt.
pub const MID_RAIL_SHARE: f64 = 0.02;
/// The walk drives A0 through an inv_x1 and the Liberty uses a straight ramp of the same 20-80 %
/// slew, so the two are held within 10 %.
pub const ARC_SHARE: f64 = 0.1;

/// The multiplexer pin whose rising arc is held against the Liberty.
pub const ARC_PIN: &str = "A0";

/// The pin whose rising arc is held against the Liberty: A0 of a multiplexer, D of a latch, a
/// driver's input.
pub fn arc_pin(cell: &StudyCell) -> Result<&str, String> {
    match &cell.kind {
        super::cells::Kind::Mux { .. } => Ok(ARC_PIN),
        super::cells::Kind::Latch { data, .. } => Ok(data),
        super::cells::Kind::Driver => cell
            .inputs
            .first()
            .map(String::as_str)
            .ok_or_else(|| format!("{} has no input", cell.name)),
        super::cells::Kind::Inverter => Err(format!("{} has no arc that the walk holds against the Liberty", cell.name)),
    }
}

/// The instance whose walk the arc check reads: a driver's at its largest load, where its own
/// delay outweighs the input ramp's.
pub fn arc_probe(cell: &StudyCell) -> Result<Probe, String> {
    benches::probes(cell)
        .into_iter()
        .max_by_key(|p| p.loads)
        .ok_or_else(|| format!("{} has no switching instance", cell.name))
}

pub const CHECKS: [&str; 9] = [
    "static",
    "static_asleep",
    "c_inv",
    "load",
    "mid_rail",
    "data_delay",
    "arc",
    "dynamic",
    "constraint",
];

/// The checks that every multiplexer takes unless `exemption` gives a reason.
pub const MUX_CHECKS: [&str; 5] = ["load", "mid_rail", "data_delay", "arc", "dynamic"];

/// Why a multiplexer check does not apply to a cell, or None where it must run.
pub fn exemption(cell: &StudyCell, check: &str) -> Option<String> {
    let floats = cell.standby == Standby::Floats;
    match check {
        "load" if floats => Some(format!(
            "{} floats asleep, so the loads are held at its measured level by the mid_rail check",
            cell.output
        )),
        "mid_rail" if !floats => Some(format!(
            "{} stays on a rail in standby, so the load check holds the loads",
            cell.output
        )),
        _ => None,
    }
}

/// Where `signoff run` leaves the log of one bench at one corner.
pub fn log_path(run: &Path, bench: &str, corner: &str) -> PathBuf {
    run.join("spec").join(bench).join(corner).join("run.log")
}

/// The bench logs of every fault's copy, as signoff leaves them under RUN/faults/FAULT/run:
/// (fault, bench, corner, log).
pub fn fault_logs(run: &Path) -> Vec<(String, String, String, PathBuf)> {
    let mut out = Vec::new();
    let list = |dir: &Path| -> Vec<PathBuf> {
        let mut found: Vec<PathBuf> = std::fs::read_dir(dir)
            .map(|entries| entries.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.is_dir()).collect())
            .unwrap_or_default();
        found.sort();
        found
    };
    let name = |p: &Path| p.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
    for fault in list(&run.join("faults")) {
        for bench in list(&fault.join("run").join("spec")) {
            for corner in list(&bench) {
                let file = corner.join("run.log");
                if file.is_file() {
                    out.push((name(&fault), name(&bench), name(&corner), file));
                }
            }
        }
    }
    out
}

// LOG

/// The figures that a deck printed, each with the first word after its `=`.
pub struct Log {
    file: String,
    figures: BTreeMap<String, Vec<String>>,
}

fn is_name(word: &str) -> bool {
    let mut chars = word.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// A finite number in the form ngspice prints; "nan", "inf" and anything else fail.
pub fn number(word: &str) -> Option<f64> {
    word.parse::<f64>().ok().filter(|v| v.is_finite())
}

impl Log {
    pub fn parse(text: &str, file: &str) -> Log {
        let mut figures: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for line in text.lines() {
            let Some((name, rest)) = line.split_once('=') else {
                continue;
            };
            let name = name.trim();
            if !is_name(name) {
                continue;
            }
            let word = rest.split_whitespace().next().unwrap_or("");
            figures.entry(name.to_string()).or_default().push(word.to_string());
        }
        Log {
            file: file.to_string(),
            figures,
        }
    }

    pub fn read(path: &Path) -> Result<Log, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read the log {}: {e}", path.display()))?;
        Ok(Log::parse(&text, &path.display().to_string()))
    }

    pub fn figure(&self, name: &str) -> Result<f64, String> {
        let words = self
            .figures
            .get(name)
            .ok_or_else(|| format!("{} prints no {name}", self.file))?;
        if words.len() > 1 {
            return Err(format!("{} prints {name} {} times", self.file, words.len()));
        }
        number(&words[0]).ok_or_else(|| format!("{}: {name} = \"{}\" is not a number", self.file, words[0]))
    }
}

/// The sources whose voltage and current a study deck prints for the static hand check.
pub fn hand_sources(deck: &str) -> Vec<String> {
    hand_sources_named(deck, "hand")
}

/// The same for the point whose names begin with `prefix` (hand_asleep for the asleep point).
pub fn hand_sources_named(deck: &str, prefix: &str) -> Vec<String> {
    let start = format!("print {prefix}_v_");
    deck.lines()
        .filter_map(|line| line.trim().strip_prefix(start.as_str()))
        .filter_map(|rest| rest.split_whitespace().next())
        .map(str::to_string)
        .collect()
}

// ARITHMETIC

/// Whether `value` lies within `share` of `reference`, relative to the reference.
pub fn within(value: f64, reference: f64, share: f64) -> bool {
    (value - reference).abs() <= share * reference.abs()
}

/// Static power from each source's (voltage, current), the current flowing into the source's
/// positive node as ngspice gives it.
pub fn static_power(pairs: &[(f64, f64)]) -> f64 {
    -pairs.iter().map(|(v, i)| v * i).sum::<f64>()
}

pub fn static_agrees(hand: f64, printed: f64) -> bool {
    within(hand, printed, STATIC_SHARE)
}

pub fn c_inv_agrees(run_ff: f64, liberty_ff: f64) -> bool {
    within(run_ff, liberty_ff, C_INV_SHARE)
}

/// The standby power of three inv_x1 loads from their own supply, when the output is high in
/// `high_share` of the vectors: `supply_low` and `supply_high` are one inverter's supply power in nW
/// with its input low and high.
pub fn load_by_hand(supply_low: f64, supply_high: f64, high_share: f64) -> f64 {
    3.0 * (supply_low * (1.0 - high_share) + supply_high * high_share)
}

pub fn load_agrees(run: f64, hand: f64) -> bool {
    within(run, hand, LOAD_SHARE)
}

/// One inverter's supply current at an input level, by linear interpolation in a sweep of
/// (level, current) points. The levels must rise strictly and hold the level asked for.
pub fn current_at(sweep: &[(f64, f64)], level: f64) -> Result<f64, String> {
    if sweep.len() < 2 {
        return Err(format!("a sweep of {} points", sweep.len()));
    }
    if let Some(k) = sweep.windows(2).position(|w| w[1].0 <= w[0].0) {
        return Err(format!("the swept levels do not rise at point {}: {} then {}", k + 1, sweep[k].0, sweep[k + 1].0));
    }
    let (first, last) = (sweep[0].0, sweep[sweep.len() - 1].0);
    if !(first..=last).contains(&level) {
        return Err(format!("{level} V lies outside the sweep from {first} V to {last} V"));
    }
    let k = sweep.windows(2).position(|w| level <= w[1].0).unwrap_or(sweep.len() - 2);
    let ((a0, i0), (a1, i1)) = (sweep[k], sweep[k + 1]);
    Ok(i0 + (i1 - i0) * (level - a0) / (a1 - a0))
}

/// The current of three inv_x1 loads whose inputs sit at `level`.
pub fn mid_rail_by_hand(sweep: &[(f64, f64)], level: f64) -> Result<f64, String> {
    Ok(3.0 * current_at(sweep, level)?)
}

pub fn mid_rail_agrees(run: f64, hand: f64) -> bool {
    within(run, hand, MID_RAIL_SHARE)
}

/// study_inv_x1's sweep of A as (level, supply current) points.
pub fn sweep(inverter: &Log) -> Result<Vec<(f64, f64)>, String> {
    (0..=SWEEP_STEPS)
        .map(|k| Ok((inverter.figure(&format!("sweep_a{k}"))?, inverter.figure(&format!("sweep_i{k}"))?)))
        .collect()
}

pub fn arc_agrees(run: f64, liberty: f64) -> bool {
    within(run, liberty, ARC_SHARE)
}

pub fn data_delay_holds(data_delay: f64, delay: f64) -> bool {
    data_delay <= delay
}

pub fn dynamic_agrees(run_uw: f64, hand_uw: f64) -> bool {
    within(run_uw, hand_uw, DYNAMIC_SHARE)
}

/// The largest output-minus-pin crossing time over (pin, output) pairs.
pub fn largest_delay(pairs: &[(f64, f64)]) -> Option<f64> {
    pairs.iter().map(|(pin, output)| output - pin).reduce(f64::max)
}

/// Average power in uW of an energy in pJ spread over the vectors.
pub fn power_uw(energy_pj: f64, vectors: usize, vector_ns: f64) -> f64 {
    energy_pj / (vectors as f64 * vector_ns) * 1e3
}

fn percent(value: f64, reference: f64) -> f64 {
    (value - reference) / reference * 100.0
}

// DYNAMIC POWER STEPS

/// One vector of the dynamic-power run: every changed pin with its new level, the output's edge
/// (true for a rise) where it moved, and the pin that the Liberty charges with that edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub changed: Vec<(String, bool)>,
    pub output: Option<bool>,
    pub responsible: Option<String>,
}

/// The first changed pin, in input order, whose change alone moves the output given the new
/// levels of the others, or the first changed pin where none alone does.
pub fn responsible(function: &Expr, inputs: &[String], before: &Levels, after: &Levels) -> Result<Option<String>, String> {
    let mut changed = Vec::new();
    for pin in inputs {
        match (before.get(pin), after.get(pin)) {
            (Some(old), Some(new)) if old != new => changed.push((pin, *old)),
            (Some(_), Some(_)) => {}
            _ => return Err(format!("no level for {pin} on both sides of a vector")),
        }
    }
    let settled = function.eval(after)?;
    for (pin, old) in &changed {
        let mut alone = after.clone();
        alone.insert((*pin).clone(), *old);
        if function.eval(&alone)? != settled {
            return Ok(Some((*pin).clone()));
        }
    }
    Ok(changed.first().map(|(pin, _)| (*pin).clone()))
}

/// The steps of the run from the levels before the first vector and the output's level before
/// it and after each vector.
pub fn steps(function: &Expr, inputs: &[String], start: &Levels, vectors: &[Levels], outputs: &[bool]) -> Result<Vec<Step>, String> {
    if outputs.len() != vectors.len() + 1 {
        return Err(format!("{} output levels for {} vectors", outputs.len(), vectors.len()));
    }
    let mut out = Vec::new();
    let mut before = start;
    for (k, after) in vectors.iter().enumerate() {
        let changed = inputs
            .iter()
            .filter(|p| before.get(*p) != after.get(*p))
            .map(|p| after.get(p).map(|v| (p.clone(), *v)).ok_or_else(|| format!("vector {} has no level for {p}", k + 1)))
            .collect::<Result<Vec<_>, String>>()?;
        let output = (outputs[k] != outputs[k + 1]).then_some(outputs[k + 1]);
        out.push(Step {
            changed,
            output,
            responsible: responsible(function, inputs, before, after)?,
        });
        before = after;
    }
    Ok(out)
}

/// Energies of a run in pJ: the hand figure, every changed pin's arc where the output moved, and
/// the responsible pin's arc alone.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Energy {
    pub hand: f64,
    pub every_arc: f64,
    pub responsible_only: f64,
}

/// One step's energies. `load` is C_L V^2, `arc(pin, rise)` the internal energy of the output's
/// edge from a pin and `pin(pin, rise)` a pin's own input energy, all in pJ.
pub fn step_energy(
    step: &Step,
    load: f64,
    arc: &dyn Fn(&str, bool) -> Result<f64, String>,
    pin: &dyn Fn(&str, bool) -> Result<f64, String>,
) -> Result<Energy, String> {
    let Some(edge) = step.output else {
        let mut own = 0.0;
        for (p, rise) in &step.changed {
            own += pin(p, *rise)?;
        }
        return Ok(Energy {
            hand: own,
            every_arc: own,
            responsible_only: 0.0,
        });
    };
    let charge = if edge { load } else { 0.0 };
    let chosen = step
        .responsible
        .as_deref()
        .ok_or("the output moved in a step where no input changed")?;
    let chosen_arc = arc(chosen, edge)?;
    let mut hand = charge + chosen_arc;
    let mut every_arc = charge;
    for (p, rise) in &step.changed {
        every_arc += arc(p, edge)?;
        if p != chosen {
            hand += pin(p, *rise)?;
        }
    }
    Ok(Energy {
        hand,
        every_arc,
        responsible_only: charge + chosen_arc,
    })
}

// PENDING ROWS AND VERDICTS

/// Keys of the rows in signoff/pending that name a hand check, `hand:CHECK:CELL`.
pub fn listed(pending: &str) -> BTreeSet<String> {
    pending
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .filter_map(|line| line.split_whitespace().next())
        .filter(|key| key.starts_with("hand:"))
        .map(str::to_string)
        .collect()
}

pub fn key(check: &str, cell: &str) -> String {
    format!("hand:{check}:{cell}")
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum State {
    Pass,
    Miss,
    /// The check could not run: a missing log or figure, or a number that does not parse.
    Broken,
    /// The check does not apply to the cell, for the reason in the text.
    Exempt,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    pub check: String,
    pub cell: String,
    pub corner: String,
    pub state: State,
    pub text: String,
}

/// The printed line of each outcome, in order, then the failures: every unlisted miss, every
/// check that could not run, and every listed row under which nothing misses. A row over a check
/// that could not run is not called stale, because whether it still misses is unknown until it runs.
pub fn judge(outcomes: &[Outcome], listed: &BTreeSet<String>) -> (Vec<String>, Vec<String>) {
    let mut lines = Vec::new();
    let mut failures = Vec::new();
    let mut open = BTreeSet::new();
    for o in outcomes {
        let key = key(&o.check, &o.cell);
        let head = format!("{} {} {}", o.check, o.cell, o.corner);
        let line = match o.state {
            State::Pass => format!("pass {head}: {}", o.text),
            State::Exempt => format!("exempt {head}: {}", o.text),
            State::Miss if listed.contains(&key) => {
                open.insert(key.clone());
                format!("listed miss {head}: {} ({key} in signoff/pending)", o.text)
            }
            State::Miss => {
                failures.push(format!("{head} misses: {}", o.text));
                format!("miss {head}: {}", o.text)
            }
            State::Broken => {
                open.insert(key.clone());
                failures.push(format!("{head} cannot run: {}", o.text));
                format!("fail {head}: {}", o.text)
            }
        };
        lines.push(line);
    }
    for key in listed.difference(&open) {
        let message = format!("nothing misses under the pending row {key}: remove the row");
        lines.push(format!("fail {message}"));
        failures.push(message);
    }
    (lines, failures)
}

// CHECKS

type Logs<'a> = &'a BTreeMap<(String, String), Result<Log, String>>;

fn log<'a>(logs: Logs<'a>, bench: &str, corner: &str) -> Result<&'a Log, String> {
    logs.get(&(bench.to_string(), corner.to_string()))
        .ok_or_else(|| format!("no log of {bench} at {corner} was looked for"))?
        .as_ref()
        .map_err(Clone::clone)
}

fn graded(pass: bool, text: String) -> (State, String) {
    (if pass { State::Pass } else { State::Miss }, text)
}

fn static_check(log: &Log, sources: &[String]) -> Result<(State, String), String> {
    static_check_named(log, "hand", sources)
}

/// The static check at the point whose names begin with `prefix`: hand for the awake point,
/// hand_asleep for a latch's asleep one.
pub fn static_check_named(log: &Log, prefix: &str, sources: &[String]) -> Result<(State, String), String> {
    if sources.is_empty() {
        return Err(format!("the deck prints no {prefix}_v_ and {prefix}_i_ pairs"));
    }
    let mut pairs = Vec::new();
    for s in sources {
        pairs.push((log.figure(&format!("{prefix}_v_{s}"))?, log.figure(&format!("{prefix}_i_{s}"))?));
    }
    let hand = static_power(&pairs);
    let printed = log.figure(&format!("{prefix}_power"))?;
    Ok(graded(
        static_agrees(hand, printed),
        format!(
            "-sum(v*i) over {} sources {hand:.6e} W, {prefix}_power {printed:.6e} W, {:+.4} % (bar 0.1 %)",
            sources.len(),
            percent(hand, printed)
        ),
    ))
}

fn c_inv_check(ctx: &Context, corner: usize, log: &Log) -> Result<(State, String), String> {
    let run = log.figure("c_inv_ff")?;
    let liberty = ctx.c_inv(corner)? * 1e3;
    Ok(graded(
        c_inv_agrees(run, liberty),
        format!(
            "c_inv_ff {run:.4} fF, inv_x1 A in the Liberty {liberty:.4} fF, {:+.2} % (bar 10 %)",
            percent(run, liberty)
        ),
    ))
}

fn load_check(cell: &StudyCell, inverter: &Log, log: &Log) -> Result<(State, String), String> {
    let function = Expr::parse(cell.function.as_deref().ok_or_else(|| format!("{} has no function", cell.name))?)?;
    let vectors = cell.standby_vectors();
    if vectors.is_empty() {
        return Err(format!("{} has no standby vector", cell.name));
    }
    let mode = if cell.sleeps() { "asleep" } else { "awake" };
    let mut high = 0;
    for v in &vectors {
        high += function.eval(v)? as usize;
    }
    let share = high as f64 / vectors.len() as f64;
    let (low_nw, high_nw) = (inverter.figure("supply_nw_a0")?, inverter.figure("supply_nw_a1")?);
    let hand = load_by_hand(low_nw, high_nw, share);
    let run = log.figure("load_sleep_nw")?;
    Ok(graded(
        load_agrees(run, hand),
        format!(
            "load_sleep_nw {run:.4} nW, three inv_x1 from study_inv_x1 ({low_nw:.4} nW at A = 0, {high_nw:.4} nW at A = 1, output high in {high} of {} vectors {mode}) {hand:.4} nW, {:+.2} % (bar 2 %)",
            vectors.len(),
            percent(run, hand)
        ),
    ))
}

pub fn mid_rail_check(inverter: &Log, log: &Log) -> Result<(State, String), String> {
    let points = sweep(inverter)?;
    let level = log.figure("hand_x_asleep")?;
    let run = log.figure("hand_load_asleep")?;
    let hand = mid_rail_by_hand(&points, level)?;
    Ok(graded(
        mid_rail_agrees(run, hand),
        format!(
            "hand_load_asleep {:.5} uA at X = {level:.4} V, three inv_x1 at that level from study_inv_x1's sweep of A {:.5} uA, {:+.2} % (bar 2 %)",
            run * 1e6,
            hand * 1e6,
            percent(run, hand)
        ),
    ))
}

fn data_delay_check(log: &Log) -> Result<(State, String), String> {
    let delay = log.figure("delay_ps")?;
    let data = log.figure("data_delay_ps")?;
    Ok(graded(
        data_delay_holds(data, delay),
        format!("data_delay_ps {data:.2} ps, delay_ps {delay:.2} ps"),
    ))
}

/// The slowest walked rise of the arc pin against the Liberty's cell_rise at the walk's slew and
/// the instance's load.
pub fn arc_check(ctx: &Context, cell: &StudyCell, corner: usize, log: &Log) -> Result<(State, String), String> {
    let pin = arc_pin(cell)?;
    let probe = arc_probe(cell)?;
    let tag = probe.tag();
    let plan = benches::switching_plan(cell)?;
    let mut pairs = Vec::new();
    for (w, window) in plan.windows.iter().enumerate() {
        if window.pin == pin && window.rise == Some(true) {
            pairs.push((log.figure(&format!("w{w}pr{tag}"))?, log.figure(&format!("w{w}xr{tag}"))?));
        }
    }
    let run = largest_delay(&pairs).ok_or_else(|| format!("no window of the walk raises {} with {pin}", cell.output))? * 1e9;
    let drive = ctx.drive(cell, corner, pin)?;
    let load = probe.loads as f64 * ctx.c_inv(corner)?;
    let sleep = cell.sleep.as_ref().map(|(s, _)| s.as_str());
    let liberty = ctx
        .lookup(cell, corner)
        .worst(&cell.name, &cell.output, pin, &[Table::CellRise], drive.slew, load, sleep)?;
    Ok(graded(
        arc_agrees(run, liberty),
        format!(
            "largest {pin} rise to {} over {} windows {:.2} ps, Liberty worst cell_rise {:.2} ps at {:.2} ps slew and {:.2} fF, run/Liberty {:.3} (bar 10 %)",
            cell.output,
            pairs.len(),
            run * 1e3,
            liberty * 1e3,
            drive.slew * 1e3,
            load * 1e3,
            run / liberty
        ),
    ))
}

/// The hand figure of one instance's dynamic power and what it is made of.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DynamicHand {
    pub vectors: usize,
    pub hand_uw: f64,
    pub every_arc_uw: f64,
    pub responsible_uw: f64,
    pub rises: usize,
    pub edges: usize,
}

/// One instance's dynamic power by hand from the Liberty and the output levels that its log
/// prints after each random vector, which must follow the cell's function.
pub fn dynamic_hand(ctx: &Context, cell: &StudyCell, corner: usize, log: &Log, probe: &Probe) -> Result<DynamicHand, String> {
    let tag = probe.tag();
    let function = Expr::parse(cell.function.as_deref().ok_or_else(|| format!("{} has no function", cell.name))?)?;
    let plan = benches::switching_plan(cell)?;
    let (events, _) = walk::events(&plan.windows);
    let start = &events.last().ok_or_else(|| format!("the walk of {} has no event", cell.name))?.levels;
    let vdd = ctx.corners[corner].vdd;

    // Output levels from the log
    let mut outputs = Vec::new();
    for k in 0..=plan.vectors.len() {
        outputs.push(log.figure(&format!("xs{k}{tag}"))? > vdd / 2.0);
    }
    let rises = outputs.windows(2).filter(|w| !w[0] && w[1]).count();
    let printed_rises = log.figure(&format!("x_rises{tag}"))?;
    if printed_rises != rises as f64 {
        return Err(format!("x_rises{tag} is {printed_rises} but xs0{tag} to xs{}{tag} rise {rises} times", plan.vectors.len()));
    }
    let mut expected = vec![function.eval(start)?];
    for v in &plan.vectors {
        expected.push(function.eval(v)?);
    }
    if let Some(k) = (0..outputs.len()).find(|k| outputs[*k] != expected[*k]) {
        return Err(format!(
            "xs{k}{tag} is {} but the function gives {} for those levels",
            outputs[k] as u8, expected[k] as u8
        ));
    }

    // Liberty energies
    let lookup = ctx.lookup(cell, corner);
    let sleep = cell.sleep.as_ref().map(|(s, _)| s.as_str());
    let load = probe.loads as f64 * ctx.c_inv(corner)?;
    let arc = |pin: &str, rise: bool| -> Result<f64, String> {
        let drive = ctx.drive(cell, corner, pin)?;
        lookup.arc_energy(&cell.name, &cell.output, pin, rise, drive.slew, load, sleep)
    };
    let mut total = Energy::default();
    let mut edges = 0;
    let all = steps(&function, &cell.inputs, start, &plan.vectors, &outputs)?;
    for (step, after) in all.iter().zip(&plan.vectors) {
        // Each pin's group is the one whose `when` holds at the vector's levels, awake
        let mut levels = after.clone();
        if let Some((sleep, sleep_b)) = &cell.sleep {
            levels.insert(sleep.clone(), false);
            levels.insert(sleep_b.clone(), true);
        }
        let own = |pin: &str, rise: bool| -> Result<f64, String> {
            let drive = ctx.drive(cell, corner, pin)?;
            Ok(lookup.pin_energy(&cell.name, pin, rise, drive.slew, &levels)?.unwrap_or(0.0))
        };
        edges += step.output.is_some() as usize;
        let e = step_energy(step, load * vdd * vdd, &arc, &own)?;
        total.hand += e.hand;
        total.every_arc += e.every_arc;
        total.responsible_only += e.responsible_only;
    }

    let uw = |pj: f64| power_uw(pj, plan.vectors.len(), VECTOR_NS);
    Ok(DynamicHand {
        vectors: plan.vectors.len(),
        hand_uw: uw(total.hand),
        every_arc_uw: uw(total.every_arc),
        responsible_uw: uw(total.responsible_only),
        rises,
        edges,
    })
}

/// One instance's dynamic power against its hand figure.
pub fn dynamic_check(ctx: &Context, cell: &StudyCell, corner: usize, log: &Log, probe: &Probe) -> Result<(State, String), String> {
    let h = dynamic_hand(ctx, cell, corner, log, probe)?;
    let name = probe.figure("dynamic", "uw");
    let run = log.figure(&name)?;
    let hand = h.hand_uw;
    Ok(graded(
        dynamic_agrees(run, hand),
        format!(
            "{name} {run:.4} uW, hand {hand:.4} uW at {} C_inv, run/hand {:.3} (bar 40 %), every changed pin's arc {:.4} uW, responsible pin alone {:.4} uW, {} rises and {} output edges over {} vectors",
            probe.loads,
            run / hand,
            h.every_arc_uw,
            h.responsible_uw,
            h.rises,
            h.edges,
            h.vectors
        ),
    ))
}

// COMMAND

/// `usher handcheck`: every study bench's log under `run` at every corner, against the hand
/// figures and the Liberty. Prints one line per result and fails on any unlisted miss.
pub fn run(config: &Path, root: &Path, kit: &Path, folder: &Path, ngspice: &Path) -> Result<(), String> {
    let ctx = super::context(config, root, kit)?;
    let cells = super::study_cells(kit)?;
    let decks = super::decks(&ctx, &cells)?;
    let pending_file = root.join("signoff/pending");
    let pending = std::fs::read_to_string(&pending_file).map_err(|e| format!("cannot read {}: {e}", pending_file.display()))?;
    let corners: Vec<String> = ctx.corners.iter().map(|c| c.name.clone()).collect();

    let mut logs = BTreeMap::new();
    for (bench, _) in &decks {
        for corner in &corners {
            logs.insert((bench.clone(), corner.clone()), Log::read(&log_path(folder, bench, corner)));
        }
    }
    let mut outcomes = Vec::new();
    let mut outcome = |check: &str, cell: &str, corner: &str, result: Result<(State, String), String>| {
        let (state, text) = result.unwrap_or_else(|e| (State::Broken, e));
        outcomes.push(Outcome {
            check: check.to_string(),
            cell: cell.to_string(),
            corner: corner.to_string(),
            state,
            text,
        });
    };

    // BENCH COST
    println!("BENCH COST");
    println!("{:<32} {:<18} {:>12}", "bench", "corner", "core-seconds");
    let (mut seconds, mut unknown) = (0.0, 0);
    for (bench, _) in &decks {
        for corner in &corners {
            match log(&logs, bench, corner).and_then(|l| l.figure("cpu_seconds")) {
                Ok(s) => {
                    seconds += s;
                    println!("{bench:<32} {corner:<18} {s:>12.2}");
                }
                Err(e) => {
                    unknown += 1;
                    println!("{bench:<32} {corner:<18} {:>12}", "none");
                    outcome("cost", bench, corner, Err(e));
                }
            }
        }
    }
    match unknown {
        0 => println!("total {:.2} core-minutes", seconds / 60.0),
        n => println!("total {:.2} core-minutes without the {n} runs above that give no figure", seconds / 60.0),
    }

    // Benches that a planted fault re-ran in its copy of the project
    let mut fault_seconds = 0.0;
    for (fault, bench, corner, file) in fault_logs(folder) {
        let s = Log::read(&file)?.figure("cpu_seconds")?;
        fault_seconds += s;
        println!("{:<32} {corner:<18} {s:>12.2}", format!("{bench} ({fault})"));
    }
    if fault_seconds > 0.0 {
        println!(
            "total with the faults' benches {:.2} core-minutes",
            (seconds + fault_seconds) / 60.0
        );
    }

    // HAND CHECKS
    for cell in &cells {
        let study = format!("study_{}", cell.name);
        let switching = format!("switching_{}", cell.name);
        let deck = decks
            .iter()
            .find(|(name, _)| *name == study)
            .ok_or_else(|| format!("no study deck for {}", cell.name))?;
        let sources = hand_sources(&deck.1);
        let asleep_sources = hand_sources_named(&deck.1, "hand_asleep");
        for (c, corner) in corners.iter().enumerate() {
            outcome("static", &cell.name, corner, log(&logs, &study, corner).and_then(|l| static_check(l, &sources)));
            if cell.is_latch() && cell.sleeps() {
                let result = log(&logs, &study, corner).and_then(|l| static_check_named(l, "hand_asleep", &asleep_sources));
                outcome("static_asleep", &cell.name, corner, result);
            }
            if matches!(cell.kind, super::cells::Kind::Inverter) {
                outcome("c_inv", &cell.name, corner, log(&logs, &study, corner).and_then(|l| c_inv_check(&ctx, c, l)));
            }
            if cell.is_latch() || cell.is_driver() {
                outcome("arc", &cell.name, corner, log(&logs, &switching, corner).and_then(|l| arc_check(&ctx, cell, c, l)));
            }
            if cell.is_driver() {
                for probe in benches::probes(cell) {
                    let result = log(&logs, &switching, corner).and_then(|l| dynamic_check(&ctx, cell, c, l, &probe));
                    outcome("dynamic", &cell.name, corner, result);
                }
            }
            if !cell.is_mux() {
                continue;
            }
            for check in MUX_CHECKS {
                if let Some(reason) = exemption(cell, check) {
                    outcome(check, &cell.name, corner, Ok((State::Exempt, reason)));
                    continue;
                }
                let inverter = || log(&logs, "study_inv_x1", corner);
                let study_log = || log(&logs, &study, corner);
                let switching_log = || log(&logs, &switching, corner);
                let result = match check {
                    "load" => inverter().and_then(|inv| study_log().and_then(|l| load_check(cell, inv, l))),
                    "mid_rail" => inverter().and_then(|inv| study_log().and_then(|l| mid_rail_check(inv, l))),
                    "data_delay" => switching_log().and_then(data_delay_check),
                    "arc" => switching_log().and_then(|l| arc_check(&ctx, cell, c, l)),
                    "dynamic" => switching_log().and_then(|l| dynamic_check(&ctx, cell, c, l, &benches::probes(cell)[0])),
                    other => Err(format!("no multiplexer check named {other}")),
                };
                outcome(check, &cell.name, corner, result);
            }
        }
    }

    // The latches' constraint entries, simulated afresh
    let jobs = std::thread::available_parallelism().map_or(1, |n| n.get());
    let folder = root.join("build/handcheck/constraint");
    for (entry, result) in super::constraint::check(root, config, kit, &super::constraint::held(), jobs, &folder, ngspice) {
        let result = result.map(|f| graded(f.holds(), format!("{}: {}", entry.point(), f.text())));
        outcome("constraint", &entry.cell, &entry.corner, result);
    }
    outcomes.sort_by_key(|o| CHECKS.iter().position(|c| *c == o.check).unwrap_or(0));

    // SWITCH TABLE
    println!("\nSWITCH TABLE");
    let table = switch_table(root, &ctx, &cells, &logs, &corners);
    match &table {
        Ok(lines) => lines.iter().for_each(|l| println!("{l}")),
        Err(e) => println!("fail switch table: {e}"),
    }

    let (lines, failures) = judge(&outcomes, &listed(&pending));
    let mut heading = None;
    for (i, line) in lines.iter().enumerate() {
        let check = outcomes.get(i).map_or("pending rows", |o| o.check.as_str());
        if heading != Some(check) {
            heading = Some(check);
            println!("\n{}", check.to_uppercase().replace('_', " "));
        }
        println!("{line}");
    }
    let mut failures = failures;
    if let Err(e) = table {
        failures.push(format!("the switch table cannot be made: {e}"));
    }
    if failures.is_empty() {
        println!("\nhandcheck: every check passes or is listed in signoff/pending");
        return Ok(());
    }
    Err(format!("{} of the hand checks failed:\n{}", failures.len(), failures.join("\n")))
}

// SWITCH TABLE

/// The multiplexers of the switch table, each beside the latches it is paired with.
pub const SWITCH_MUXES: [&str; 6] = [
    "mux4_base_x2",
    "mux4_stack_x2",
    "mux4_sleep_x2",
    "mux4_zigzag_x2",
    "mux4_sleepystack_x2",
    "sg13g2_mux4_1",
];

/// The latches beside a multiplexer: our two latches beside ours, the kit's beside the kit's.
pub fn switch_latches(mux: &StudyCell) -> Vec<&'static str> {
    match mux.source {
        super::cells::Source::Library => vec!["cfglat_base", "cfglat_sleepystack"],
        super::cells::Source::Kit => vec!["sg13g2_dlhq_1"],
    }
}

/// The figure that gives a cell's standby leakage: asleep where it sleeps, awake where it cannot.
pub fn standby_figure(cell: &StudyCell) -> &'static str {
    if cell.sleeps() { "static_sleep_nw" } else { "static_active_nw" }
}

/// One switch: a multiplexer with two latches, its area in um2 and its standby leakage in nW at
/// each corner, the load's standby power included.
#[derive(Clone, Debug, PartialEq)]
pub struct Switch {
    pub mux: String,
    pub latch: String,
    pub area_um2: f64,
    pub standby_nw: Vec<f64>,
}

/// The switch of `mux` and two of `latch` from the study logs of each corner.
pub fn switch(mux: &StudyCell, latch: &StudyCell, areas: &BTreeMap<String, f64>, mux_logs: &[&Log], latch_logs: &[&Log]) -> Result<Switch, String> {
    let area = |name: &str| areas.get(name).copied().ok_or_else(|| format!("no area for {name}"));
    let mut standby = Vec::new();
    for (m, l) in mux_logs.iter().zip(latch_logs) {
        let own = m.figure(standby_figure(mux))? + m.figure("load_sleep_nw")?;
        standby.push(own + 2.0 * l.figure(standby_figure(latch))?);
    }
    if standby.len() != mux_logs.len().max(latch_logs.len()) {
        return Err(format!("{} and {} have logs of different corners", mux.name, latch.name));
    }
    Ok(Switch {
        mux: mux.name.clone(),
        latch: latch.name.clone(),
        area_um2: area(&mux.name)? + 2.0 * area(&latch.name)?,
        standby_nw: standby,
    })
}

/// The index of the least value, the first of equals; None for no values.
pub fn least(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, v) in values.iter().enumerate() {
        if best.is_none_or(|b| *v < values[b]) {
            best = Some(i);
        }
    }
    best
}

/// The table's lines: each switch's area and standby leakage at every corner, with the least
/// area and the least leakage of each corner marked.
pub fn switch_lines(switches: &[Switch], corners: &[String]) -> Vec<String> {
    let mut lines = vec![format!(
        "{:<22} {:<22} {:>10}{}",
        "multiplexer",
        "two latches",
        "area um2",
        corners.iter().map(|c| format!(" {:>23}", format!("{c} nW"))).collect::<String>()
    )];
    let areas: Vec<f64> = switches.iter().map(|s| s.area_um2).collect();
    let smallest = least(&areas);
    let lowest: Vec<Option<usize>> = (0..corners.len())
        .map(|c| least(&switches.iter().map(|s| s.standby_nw[c]).collect::<Vec<_>>()))
        .collect();
    for (i, s) in switches.iter().enumerate() {
        let mark = |on: bool| if on { "*" } else { " " };
        let mut line = format!("{:<22} {:<22} {:>9.2}{}", s.mux, s.latch, s.area_um2, mark(smallest == Some(i)));
        for (c, v) in s.standby_nw.iter().enumerate() {
            line.push_str(&format!(" {:>22.4}{}", v, mark(lowest[c] == Some(i))));
        }
        lines.push(line);
    }
    lines.push("standby leakage with the load; * marks the least area and the least standby leakage at each corner".into());
    lines
}

/// Each cell's area in um2: ours from the geometry core, the kit's from its Liberty.
pub fn switch_areas(root: &Path, ctx: &Context, cells: &[StudyCell]) -> Result<BTreeMap<String, f64>, String> {
    let rules = crate::rules::Rules::load_checked(&root.join("tech/rules.toml")).map_err(|e| e.to_string())?;
    let mut out = BTreeMap::new();
    for cell in cells {
        let area = match cell.source {
            super::cells::Source::Library => {
                let b = crate::cells::build(&rules, &cell.name)?.boundary();
                ((b.x1 - b.x0) as f64 * (b.y1 - b.y0) as f64) / 1e6
            }
            super::cells::Source::Kit => ctx.corners.first().ok_or("no corners")?.kit.area(&cell.name)?,
        };
        out.insert(cell.name.clone(), area);
    }
    Ok(out)
}

fn switch_table(root: &Path, ctx: &Context, cells: &[StudyCell], logs: Logs, corners: &[String]) -> Result<Vec<String>, String> {
    let areas = switch_areas(root, ctx, cells)?;
    let find = |name: &str| cells.iter().find(|c| c.name == name).ok_or_else(|| format!("{name} is no study cell"));
    let study_logs = |name: &str| -> Result<Vec<&Log>, String> {
        corners.iter().map(|c| log(logs, &format!("study_{name}"), c)).collect()
    };
    let mut switches = Vec::new();
    for name in SWITCH_MUXES {
        let mux = find(name)?;
        for latch_name in switch_latches(mux) {
            let latch = find(latch_name)?;
            switches.push(switch(mux, latch, &areas, &study_logs(name)?, &study_logs(latch_name)?)?);
        }
    }
    Ok(switch_lines(&switches, corners))
}
