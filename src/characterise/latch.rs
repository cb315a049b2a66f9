use std::fmt::Write;

use super::arcs::{LEAD, first_window, steps};
use crate::circuit::Topology;
use super::cells::{Behaviour, CellSpec};
use super::deck::{Bench, Hold, Pwl, TRAN_OPTIONS, Transient, node, num, pwl_text, source};
use super::logic::{Expr, State};
use super::wave::{Edge, KIT_THRESHOLDS, ramp_time};

/// The names a latch's characterisation needs.
#[derive(Clone, Copy, Debug)]
pub struct LatchPins {
    pub output: &'static str,
    pub data: &'static str,
    pub enable: &'static str,
    pub storage: &'static str,
    pub storage_inverted: bool,
    /// (SLEEP, SLEEP_B) of a latch with sleep devices
    pub sleep: Option<(&'static str, &'static str)>,
    /// s, see `input_margin`
    pub margin: f64,
}

/// How far past both ramps the failing end of a constraint search puts D from EN's closing
/// mid-point, for cfglat_base.
pub const INPUT_MARGIN: f64 = 0.1e-9;

/// The failing end's margin by topology. A stacked latch's input path has every device split
/// into two halves in series, about three times the resistance, and cfglat_sleepystack still
/// holds its old value with D moving 0.29 ns before EN's mid-point (slow_1p08V_125C, both slews
/// 18.6 ps), so a stacked latch's failing end lies 0.5 ns out, as far as the passing end. At
/// 0.4 ns the fastest point's bracket would be exactly 1024 ps wide, where the planned and the
/// simulated bisection may differ by a trial.
pub fn input_margin(topology: Topology) -> f64 {
    if topology.splits() { 5.0 * INPUT_MARGIN } else { INPUT_MARGIN }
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
            sleep: spec.sleep,
            margin: input_margin(spec.topology),
        }),
        _ => None,
    }
}

/// A leakage state of a latch: the inputs, the value it stores, and whether it sleeps.
#[derive(Clone, Debug, PartialEq)]
pub struct LeakageState {
    pub enable: bool,
    pub data: bool,
    pub stored: bool,
    pub asleep: bool,
}

fn literal(on: bool, name: &str) -> String {
    if on { name.to_string() } else { format!("!{name}") }
}

impl LeakageState {
    pub fn when(&self, p: &LatchPins) -> String {
        let mut terms = Vec::new();
        if let Some((s, sb)) = p.sleep {
            terms.push(literal(self.asleep, s));
            terms.push(literal(!self.asleep, sb));
        }
        terms.push(literal(self.enable, p.enable));
        terms.push(literal(self.data, p.data));
        if !self.enable {
            terms.push(literal(self.stored, p.output));
        }
        terms.join(" & ")
    }

    /// The levels of every input in this state, sleep pins included.
    pub fn inputs(&self, p: &LatchPins) -> State {
        let mut s: State = [
            (p.enable.to_string(), self.enable),
            (p.data.to_string(), self.data),
        ]
        .into_iter()
        .collect();
        if let Some((sleep, sleep_b)) = p.sleep {
            s.insert(sleep.to_string(), self.asleep);
            s.insert(sleep_b.to_string(), !self.asleep);
        }
        s
    }
}

/// Every state that `legal` allows, awake first and then, for a latch with sleep pins, asleep:
/// EN high with each D, and EN low with each D and each stored value. EN high with the other
/// stored value is no state, because the open input overrides it. Without sleep pins these are
/// six states.
pub fn leakage_states(p: &LatchPins, legal: Option<&Expr>) -> Result<Vec<LeakageState>, String> {
    let sleeps: &[bool] = if p.sleep.is_some() { &[false, true] } else { &[false] };
    let mut out = Vec::new();
    for &asleep in sleeps {
        let mut candidates = Vec::new();
        for data in [false, true] {
            candidates.push(LeakageState {
                enable: true,
                data,
                stored: data,
                asleep,
            });
        }
        for data in [false, true] {
            for stored in [false, true] {
                candidates.push(LeakageState {
                    enable: false,
                    data,
                    stored,
                    asleep,
                });
            }
        }
        for state in candidates {
            if legal.map(|l| l.eval(&state.inputs(p))).transpose()?.unwrap_or(true) {
                out.push(state);
            }
        }
    }
    if out.is_empty() {
        return Err("legal allows no leakage state of the latch".into());
    }
    Ok(out)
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

/// Every input's waveform in port order: EN's and D's, and SLEEP's with SLEEP_B its complement.
/// Any other input is an error, since nothing says how to drive it.
pub fn latch_waves(
    spec: &CellSpec,
    p: &LatchPins,
    mut en: Pwl,
    mut d: Pwl,
    mut sleep: Pwl,
    vdd: f64,
) -> Result<Vec<(String, Pwl)>, String> {
    close(&mut en);
    close(&mut d);
    close(&mut sleep);
    let sleep_b: Pwl = sleep.iter().map(|(t, v)| (*t, vdd - v)).collect();
    spec.inputs()
        .iter()
        .map(|pin| {
            let w = if *pin == p.enable {
                en.clone()
            } else if *pin == p.data {
                d.clone()
            } else if p.sleep.is_some_and(|(s, _)| s == *pin) {
                sleep.clone()
            } else if p.sleep.is_some_and(|(_, sb)| sb == *pin) {
                sleep_b.clone()
            } else {
                return Err(format!("{}: the latch has no waveform for its input {pin}", spec.name));
            };
            Ok((pin.to_string(), w))
        })
        .collect()
}

/// SLEEP held low: awake throughout.
fn awake() -> Pwl {
    vec![(0.0, 0.0)]
}

/// The slew of D's edge when a value is written before a measurement.
pub const WRITE_SLEW: f64 = 0.08e-9;

/// A hold trial starts from a latch just written with D's old value over the opposite one, as a
/// configuration write leaves it, because the node between the feedback halves floats while EN is
/// high and the operating point leaves it where no write does. The trial's own edges start this
/// long after the write's edge ends.
pub const WRITE_SETTLE: f64 = 2e-9;

/// D's wave up to the end of the write: the new level from the start, and the old one from LEAD
/// over a WRITE_SLEW edge.
pub fn written_data(new: bool, vdd: f64) -> Pwl {
    let mut d: Pwl = vec![(0.0, level(new, vdd))];
    edge(&mut d, LEAD, ramp_time(WRITE_SLEW, KIT_THRESHOLDS), level(!new, vdd));
    d
}

/// When a hold trial's write has settled. Its own edges start there at the earliest, and Q is
/// judged from there on.
pub fn written() -> f64 {
    LEAD + ramp_time(WRITE_SLEW, KIT_THRESHOLDS) + WRITE_SETTLE
}

/// A transient that writes a leakage state awake: the latch opens with D at the value to store,
/// closes, and then D moves to the state's own value. An asleep state then goes to sleep, SLEEP
/// and SLEEP_B moving together. The run ends a long window after the last edge.
pub fn write_state(spec: &CellSpec, p: &LatchPins, state: &LeakageState, vdd: f64) -> Result<Transient, String> {
    let ramp = ramp_time(WRITE_SLEW, KIT_THRESHOLDS);
    let window = 2e-9;
    let mut en: Pwl = vec![(0.0, vdd)];
    let mut d: Pwl = vec![(0.0, level(state.stored, vdd))];
    let mut sleep = awake();
    let mut stop = LEAD + 2.0 * (ramp + window) + window;
    if !state.enable {
        edge(&mut en, LEAD, ramp, 0.0);
        edge(&mut d, LEAD + ramp + window, ramp, level(state.data, vdd));
    }
    if state.asleep {
        if p.sleep.is_none() {
            return Err(format!("{} has no sleep pins, so it has no asleep state", spec.name));
        }
        let at = LEAD + 2.0 * (ramp + window);
        edge(&mut sleep, at, ramp, vdd);
        stop = at + ramp + window;
    }
    let (step, max_step) = steps(ramp, window);
    Ok(Transient {
        waves: latch_waves(spec, p, en, d, sleep, vdd)?,
        load: 1e-15,
        step,
        stop,
        max_step,
        hold: Hold::Free,
    })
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

/// The setup reference is Q's delay with D so far ahead of EN that doubling the offset moves it by
/// at most this share. The search doubles from the passing end of its first bracket, at most
/// REFERENCE_DOUBLINGS times past the first doubling.
pub const REFERENCE_SETTLED: f64 = 0.0005;
pub const REFERENCE_DOUBLINGS: usize = 4;

/// A hold trial's largest step, as a share of D's ramp. The truncation control alone integrates Q's
/// dip under a fast D edge inside a slow EN ramp too coarsely: at the slow corner, with D at 18.6 ps
/// and EN at 2.5074 ns, a step of a tenth of the window put the hold entry at 50.6 ps where scans at
/// 5 ps steps found 55.9 ps, both from the operating point.
pub const HOLD_STEP_SHARE: f64 = 1.0 / 3.0;

/// The trial transient. In a setup trial the latch is open with D at the opposite of its new
/// value, D moves, and EN closes `offset` after D's mid-point. In a hold trial D's old value is
/// first written over the new one (`written_data`), the latch closes on it, and D moves `offset`
/// after EN's mid-point. A hold trial starts D's edge where the write has settled at the failing
/// end of its first bracket, ends a short window after both ramps, since only Q's dip is judged,
/// and takes its largest step from D's ramp.
pub fn trial(
    spec: &CellSpec,
    p: &LatchPins,
    check: Check,
    data_edge: Edge,
    data_slew_ns: f64,
    enable_slew_ns: f64,
    offset: f64,
    vdd: f64,
) -> Result<Trial, String> {
    let rd = ramp_time(data_slew_ns * 1e-9, KIT_THRESHOLDS);
    let re = ramp_time(enable_slew_ns * 1e-9, KIT_THRESHOLDS);
    let (lead, window) = match check {
        Check::Setup => (
            LEAD + 2.0 * (rd + re) + 2.0 * p.margin,
            first_window(data_slew_ns.max(enable_slew_ns), CONSTRAINT_LOAD * 1e12),
        ),
        Check::Hold => (
            written() + rd + re + p.margin + rd / 2.0,
            first_window(0.0, CONSTRAINT_LOAD * 1e12),
        ),
    };
    let new = data_edge == Edge::Rise;
    let mut en: Pwl = vec![(0.0, vdd)];
    let mut d: Pwl = match check {
        Check::Setup => vec![(0.0, level(!new, vdd))],
        Check::Hold => written_data(new, vdd),
    };
    let (data_at, enable_at) = match check {
        Check::Setup => (lead, lead + offset),
        Check::Hold => (lead + offset, lead),
    };
    edge(&mut d, data_at - rd / 2.0, rd, level(new, vdd));
    edge(&mut en, enable_at - re / 2.0, re, 0.0);
    let stop = data_at.max(enable_at) + rd.max(re) + window;
    let (step, max_step) = steps(rd.min(re), window);
    let max_step = match check {
        Check::Setup => max_step,
        Check::Hold => max_step.min((HOLD_STEP_SHARE * rd).max(step)),
    };
    Ok(Trial {
        check,
        edge: data_edge,
        offset,
        data_at,
        enable_at,
        transient: Transient {
            waves: latch_waves(spec, p, en, d, awake(), vdd)?,
            load: CONSTRAINT_LOAD,
            step,
            stop,
            max_step,
            hold: Hold::Free,
        },
    })
}

/// A bracket [fails, works] of offsets around a constraint.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bracket {
    pub fails: f64,
    pub works: f64,
}

/// The first bracket: D a full ramp of each pin and `margin` (failing) or 0.5 ns (passing) more
/// ahead of or behind EN.
pub fn first_bracket(data_slew_ns: f64, enable_slew_ns: f64, margin: f64) -> Bracket {
    let span = ramp_time((data_slew_ns + enable_slew_ns) * 1e-9, KIT_THRESHOLDS);
    Bracket {
        fails: -span - margin,
        works: span + 0.5e-9,
    }
}

/// A search ends once its bracket is this narrow.
pub const RESOLUTION: f64 = 1e-12;

/// The trials a bisection takes to narrow a bracket of `width` to `resolution`, the two ends apart.
pub fn bisection_trials(width: f64, resolution: f64) -> usize {
    let mut left = width;
    let mut trials = 0;
    while left > resolution {
        left /= 2.0;
        trials += 1;
    }
    trials
}

/// One point of the constraint grid, with the bracket its search starts from.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SearchPoint {
    pub data_slew_ns: f64,
    pub enable_slew_ns: f64,
    pub first: Bracket,
}

impl SearchPoint {
    fn name(&self) -> String {
        format!("D slew {} ns, EN slew {} ns", self.data_slew_ns, self.enable_slew_ns)
    }

    /// Every trial of the point's search: both ends, then the bisection.
    pub fn planned_trials(&self) -> usize {
        2 + bisection_trials(self.first.works - self.first.fails, RESOLUTION)
    }
}

/// Every point of the grid, D's slew in the outer loop.
pub fn search_points(slews: &[f64], margin: f64) -> Vec<SearchPoint> {
    slews
        .iter()
        .flat_map(|&data| {
            slews.iter().map(move |&enable| SearchPoint {
                data_slew_ns: data,
                enable_slew_ns: enable,
                first: first_bracket(data, enable, margin),
            })
        })
        .collect()
}

/// How each number of every input's PWL (time, level, time, level, ...) moves with a trial's
/// offset: 1 for the times of the edge that the offset moves (EN's in a setup trial, D's last in a
/// hold trial), 0 for the rest.
pub fn shifts(t: &Trial, p: &LatchPins) -> Vec<(String, Vec<f64>)> {
    t.transient
        .waves
        .iter()
        .map(|(pin, pwl)| {
            let moves = match t.check {
                Check::Setup => pin == p.enable,
                Check::Hold => pin == p.data,
            };
            let last = pwl.len().saturating_sub(3);
            let numbers = (0..pwl.len())
                .flat_map(|k| [if moves && (k == last || k == last + 1) { 1.0 } else { 0.0 }, 0.0])
                .collect();
            (pin.clone(), numbers)
        })
        .collect()
}

/// A trial's stop time at `offset`, from its stop at offset zero: a later edge of either pin
/// lengthens it.
pub fn stop_at(zero: &Trial, offset: f64) -> f64 {
    zero.transient.stop + offset.max(0.0)
}

fn exact(v: f64) -> String {
    format!("{v:e}")
}

/// The control-language lines that judge the trial just simulated, setting `ok` to 1 where the
/// latch works. Setup: Q passes 50 % in D's direction, never comes back and ends within 10 % of the
/// new rail (`follows`), and its delay from D's mid-point (`delay`, -1 where Q never passes) is at
/// most (1 + PUSH_OUT) times `reference`. Hold: Q never leaves its old rail by more than GLITCH of
/// the supply once the write has settled. Every figure comes from vector arithmetic, because a
/// `meas` that finds no crossing leaves no vector and logs an error.
fn judge(o: &mut String, t: &Trial, p: &LatchPins, vdd: f64) {
    let q = format!("v({})", node(p.output));
    let half = num(0.5 * vdd);
    let new = t.edge == Edge::Rise;
    match t.check {
        Check::Setup => {
            let (old_side, new_side) = if new { ("lt", "ge") } else { ("ge", "lt") };
            let data_at = num(t.data_at);
            let _ = writeln!(o, "let follows = 0");
            let _ = writeln!(o, "let delay = -1");
            let _ = writeln!(o, "let qn = length({q})");
            let _ = writeln!(o, "let qi = vector(qn)");
            let _ = writeln!(o, "let qfirst = vecmin(qi + ({q} {new_side} {half}) * qn)");
            let _ = writeln!(o, "let qnew = ({q} {new_side} {half}) * (qi gt qfirst)");
            let _ = writeln!(o, "let qfound = vecmax(qnew)");
            let _ = writeln!(o, "if qfound");
            let _ = writeln!(o, "let qk = vecmin(qi + (1 - qnew) * qn)");
            let _ = writeln!(
                o,
                "let qat = time[qk-1] + ({half} - {q}[qk-1]) / ({q}[qk] - {q}[qk-1]) * (time[qk] - time[qk-1])"
            );
            let _ = writeln!(o, "let delay = qat - {data_at}");
            let _ = writeln!(o, "let qback = vecmax(({q} {old_side} {half}) * (qi gt qk))");
            let _ = writeln!(
                o,
                "let qrail = abs({q}[qn-1] - {}) le {}",
                num(level(new, vdd)),
                num(0.1 * vdd)
            );
            let _ = writeln!(o, "let follows = (1 - qback) * qrail");
            let _ = writeln!(o, "end");
            let _ = writeln!(
                o,
                "let ok = follows * (delay le (reference * {}))",
                num(1.0 + PUSH_OUT)
            );
        }
        Check::Hold => {
            let _ = writeln!(
                o,
                "let ok = vecmax(abs({q} - {}) * (time ge {})) le {}",
                num(level(!new, vdd)),
                num(written()),
                num(GLITCH * vdd)
            );
        }
    }
}

/// The lines of one trial at the offset held in the vector `offset`.
fn trial_lines(o: &mut String, zero: &Trial, p: &LatchPins, vdd: f64) {
    for (pin, _) in &zero.transient.waves {
        let n = node(pin);
        let _ = writeln!(o, "let wave_{n} = base_{n} + shift_{n} * offset");
        let _ = writeln!(o, "alter @{}[pwl] = wave_{n}", source(pin));
    }
    // $&stop passes six significant digits, so the stop may fall up to 0.1 ps from the trial's
    let _ = writeln!(o, "let stop = {} + (offset gt 0) * offset", num(zero.transient.stop));
    let _ = writeln!(
        o,
        "tran {} $&stop 0 {}",
        num(zero.transient.step),
        num(zero.transient.max_step)
    );
    let _ = writeln!(o, "let trials = trials + 1");
    let _ = writeln!(o, "let ok = 0");
    judge(o, zero, p, vdd);
    let _ = writeln!(o, "destroy all");
}

/// The setup reference of one point. Q's delay is taken with D at the passing end of the first
/// bracket (`near`) and at twice that offset (`far`). While the two differ by more than
/// REFERENCE_SETTLED of `far`, or Q does not follow D in either, the passing end moves out to the
/// farther offset and the offset doubles again, at most REFERENCE_DOUBLINGS times. The reference
/// is the last `far`, and the passing end works where Q follows D there within PUSH_OUT of it.
fn reference_lines(o: &mut String, zero: &Trial, p: &LatchPins, vdd: f64) {
    let unsettled = format!(
        "let unsettled = ((abs(near - far) gt ({} * far)) + (near lt 0) + (far lt 0)) gt 0",
        exact(REFERENCE_SETTLED)
    );
    let _ = writeln!(o, "let offset = hi");
    trial_lines(o, zero, p, vdd);
    let _ = writeln!(o, "let near = delay");
    let _ = writeln!(o, "let nearfollows = follows");
    let _ = writeln!(o, "let offset = 2 * hi");
    trial_lines(o, zero, p, vdd);
    let _ = writeln!(o, "let far = delay");
    let _ = writeln!(o, "{unsettled}");
    let _ = writeln!(o, "while unsettled * (settle lt {REFERENCE_DOUBLINGS})");
    let _ = writeln!(o, "let settle = settle + 1");
    let _ = writeln!(o, "let hi = offset");
    let _ = writeln!(o, "let near = far");
    let _ = writeln!(o, "let nearfollows = follows");
    let _ = writeln!(o, "let offset = 2 * offset");
    trial_lines(o, zero, p, vdd);
    let _ = writeln!(o, "let far = delay");
    let _ = writeln!(o, "{unsettled}");
    let _ = writeln!(o, "end");
    let _ = writeln!(o, "let reference = far");
    let _ = writeln!(
        o,
        "let passing = nearfollows * (1 - unsettled) * (near le (reference * {}))",
        num(1.0 + PUSH_OUT)
    );
}

/// The deck of one search (a check and a D edge). Each point of the grid simulates both ends of
/// its first bracket and, if the passing end works and the failing end fails, halves the bracket
/// in a control-language loop until it is RESOLUTION wide. A setup search first finds its
/// reference (`reference_lines`), which may move the passing end out. A point then prints
/// `works_K`, `fails_K` and `trials_K` in full precision, and a setup point also `settle_K`, the
/// doublings past the first. A refused point prints `refused K passing P failing F` with the
/// outcome (1 or 0) at each end, and a setup point adds `settled S`.
pub fn search_deck(
    bench: &Bench,
    p: &LatchPins,
    check: Check,
    data_edge: Edge,
    points: &[SearchPoint],
) -> Result<String, String> {
    let spec = &bench.spec;
    let vdd = bench.corner.vdd;
    let zeros: Vec<Trial> = points
        .iter()
        .map(|s| trial(spec, p, check, data_edge, s.data_slew_ns, s.enable_slew_ns, 0.0, vdd))
        .collect::<Result<_, _>>()?;
    let first = zeros.first().ok_or("a search needs at least one point")?;
    let mut o = bench.head(&format!("{}.{}", check.name(), data_edge.name()))?;
    for (pin, wave) in &first.transient.waves {
        let _ = writeln!(o, "{} {} 0 pwl({})", source(pin), node(pin), pwl_text(wave, " "));
    }
    let _ = writeln!(o, "cload {} 0 {}", node(p.output), num(CONSTRAINT_LOAD));
    let _ = writeln!(o, "{TRAN_OPTIONS}");
    let _ = writeln!(o, ".control");
    let _ = writeln!(o, "set numdgt = 17");
    let _ = writeln!(o, "save v({})", node(p.output));

    // The search's own vectors are made in the constant plot first, so that every later `let`
    // writes there and `destroy all` after each trial keeps them.
    for name in [
        "offset",
        "lo",
        "hi",
        "ok",
        "passing",
        "failing",
        "reference",
        "trials",
        "stop",
        "delay",
        "follows",
        "near",
        "far",
        "nearfollows",
        "unsettled",
        "settle",
        "settled",
    ] {
        let _ = writeln!(o, "let {name} = 0");
    }
    for (k, (point, zero)) in points.iter().zip(&zeros).enumerate() {
        let _ = writeln!(o, "* POINT {k}: {}", point.name());
        for ((pin, wave), (_, shift)) in zero.transient.waves.iter().zip(shifts(zero, p)) {
            let base: Vec<String> = wave.iter().flat_map(|(t, v)| [num(*t), num(*v)]).collect();
            let shift: Vec<String> = shift.iter().map(|s| num(*s)).collect();
            let _ = writeln!(o, "compose base_{} values {}", node(pin), base.join(" "));
            let _ = writeln!(o, "compose shift_{} values {}", node(pin), shift.join(" "));
        }
        let _ = writeln!(o, "let lo = {}", exact(point.first.fails));
        let _ = writeln!(o, "let hi = {}", exact(point.first.works));
        let _ = writeln!(o, "let trials = 0");
        let _ = writeln!(o, "let reference = 0");
        let _ = writeln!(o, "let settle = 0");

        match check {
            Check::Setup => reference_lines(&mut o, zero, p, vdd),
            Check::Hold => {
                let _ = writeln!(o, "let offset = hi");
                trial_lines(&mut o, zero, p, vdd);
                let _ = writeln!(o, "let passing = ok");
            }
        }
        let _ = writeln!(o, "let offset = lo");
        trial_lines(&mut o, zero, p, vdd);
        let _ = writeln!(o, "let failing = ok");

        let _ = writeln!(o, "if passing * (1 - failing)");
        let _ = writeln!(o, "while (hi - lo) gt {}", exact(RESOLUTION));
        let _ = writeln!(o, "let offset = (lo + hi) / 2");
        trial_lines(&mut o, zero, p, vdd);
        let _ = writeln!(o, "if ok");
        let _ = writeln!(o, "let hi = offset");
        let _ = writeln!(o, "else");
        let _ = writeln!(o, "let lo = offset");
        let _ = writeln!(o, "end");
        let _ = writeln!(o, "end");
        let _ = writeln!(o, "let works_{k} = hi");
        let _ = writeln!(o, "let fails_{k} = lo");
        let _ = writeln!(o, "let trials_{k} = trials");
        match check {
            Check::Setup => {
                let _ = writeln!(o, "let settle_{k} = settle");
                let _ = writeln!(o, "print works_{k} fails_{k} trials_{k} settle_{k}");
            }
            Check::Hold => {
                let _ = writeln!(o, "print works_{k} fails_{k} trials_{k}");
            }
        }
        let _ = writeln!(o, "else");
        match check {
            Check::Setup => {
                let _ = writeln!(o, "let settled = 1 - unsettled");
                let _ = writeln!(
                    o,
                    "echo refused {k} passing $&passing failing $&failing settled $&settled"
                );
            }
            Check::Hold => {
                let _ = writeln!(o, "echo refused {k} passing $&passing failing $&failing");
            }
        }
        let _ = writeln!(o, "end");
    }
    o.push_str("quit\n.endc\n.end\n");
    Ok(o)
}

/// The final bracket of every point from a search's log. A refused point, a missing, repeated or
/// garbled line, a bracket wider than RESOLUTION or outside the one it was bisected from, and a
/// trial count other than planned are errors. A setup point's passing end lies `settle_K`
/// doublings past the first bracket's second doubling, with two trials more than a hold point's
/// and one for each of those doublings.
pub fn search_results(log: &str, points: &[SearchPoint], check: Check) -> Result<Vec<Bracket>, String> {
    const NAMES: [&str; 4] = ["works", "fails", "trials", "settle"];
    let named = match check {
        Check::Setup => 4,
        Check::Hold => 3,
    };
    let mut found: Vec<[Option<f64>; 4]> = vec![[None; 4]; points.len()];
    let mut refusals = Vec::new();
    let point = |text: &str, line: &str| -> Result<usize, String> {
        text.parse::<usize>()
            .ok()
            .filter(|k| *k < points.len())
            .ok_or_else(|| format!("the search printed a line for no point of its grid: {line}"))
    };
    let flag = |text: &str, line: &str| match text {
        "0" => Ok(false),
        "1" => Ok(true),
        _ => Err(format!("the search printed a garbled line: {line}")),
    };
    for line in log.lines().map(str::trim) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"refused") {
            let (k, passing, failing, settled) = match (check, words.as_slice()) {
                (Check::Hold, ["refused", k, "passing", passing, "failing", failing]) => (k, passing, failing, None),
                (Check::Setup, ["refused", k, "passing", passing, "failing", failing, "settled", settled]) => {
                    (k, passing, failing, Some(flag(settled, line)?))
                }
                _ => return Err(format!("the search printed a garbled line: {line}")),
            };
            let s = &points[point(k, line)?];
            let mut ends = Vec::new();
            if settled == Some(false) {
                ends.push(format!(
                    "Q's delay has not settled with D {REFERENCE_DOUBLINGS} doublings past twice its passing end"
                ));
            } else if !flag(passing, line)? {
                ends.push("its passing end fails".to_string());
            }
            if flag(failing, line)? {
                ends.push("its failing end works".to_string());
            }
            if ends.is_empty() {
                return Err(format!("the search refused a point whose ends hold: {line}"));
            }
            refusals.push(format!(
                "the search bracket from {:.1} ps to {:.1} ps does not hold the constraint at {} ({})",
                s.first.fails * 1e12,
                s.first.works * 1e12,
                s.name(),
                ends.join(" and ")
            ));
            continue;
        }
        let Some((slot, k)) = words
            .first()
            .and_then(|w| w.split_once('_'))
            .and_then(|(name, k)| NAMES[..named].iter().position(|n| *n == name).map(|slot| (slot, k)))
        else {
            continue;
        };
        let [_, "=", value] = words.as_slice() else {
            return Err(format!("the search printed a garbled line: {line}"));
        };
        let k = point(k, line)?;
        let value = value
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or_else(|| format!("the search printed a garbled line: {line}"))?;
        if found[k][slot].replace(value).is_some() {
            return Err(format!("the search printed {}_{k} twice", NAMES[slot]));
        }
    }
    if !refusals.is_empty() {
        return Err(refusals.join("; "));
    }
    let slack = 1e-6 * RESOLUTION;
    points
        .iter()
        .zip(found)
        .map(|(s, values)| {
            let fail = |m: String| format!("at {}: {m}", s.name());
            let missing: Vec<&str> = NAMES[..named]
                .iter()
                .zip(values)
                .filter(|(_, v)| v.is_none())
                .map(|(n, _)| *n)
                .collect();
            if !missing.is_empty() {
                return Err(fail(format!("the search printed no {}", missing.join(", "))));
            }
            let [works, fails, trials] = [0, 1, 2].map(|i| values[i].unwrap());
            let (settle, top, planned) = match check {
                Check::Hold => (0.0, s.first.works, s.planned_trials()),
                Check::Setup => {
                    let settle = values[3].unwrap();
                    if settle.fract() != 0.0 || !(0.0..=REFERENCE_DOUBLINGS as f64).contains(&settle) {
                        return Err(fail(format!(
                            "the search doubled its passing end {settle} times, where at most {REFERENCE_DOUBLINGS} are allowed"
                        )));
                    }
                    let top = s.first.works * 2f64.powi(settle as i32);
                    let planned = 3 + settle as usize + bisection_trials(top - s.first.fails, RESOLUTION);
                    (settle, top, planned)
                }
            };
            if trials != planned as f64 {
                return Err(fail(format!(
                    "the search took {trials} trials where {planned} were planned"
                )));
            }
            if !(fails < works && works - fails <= RESOLUTION) {
                return Err(fail(format!(
                    "the final bracket from {fails:e} s to {works:e} s is not a bracket at most {} ps wide",
                    RESOLUTION * 1e12
                )));
            }
            if fails < s.first.fails - slack || works > top + slack {
                return Err(fail(format!(
                    "the final bracket from {fails:e} s to {works:e} s leaves the one bisected, from {:e} s to {:e} s{}",
                    s.first.fails,
                    top,
                    if settle > 0.0 { format!(" after {settle} doublings of the passing end") } else { String::new() }
                )));
            }
            Ok(Bracket { fails, works })
        })
        .collect()
}
