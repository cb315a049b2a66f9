use std::path::{Path, PathBuf};
use std::time::Duration;

use super::timing::Lookup;
use crate::characterise::arcs::constraint_slews;
use crate::characterise::cells::{self, CellSpec};
use crate::characterise::config::Config;
use crate::characterise::deck::{self, Bench, Hold, Pwl, Transient};
use crate::characterise::latch::{self, CONSTRAINT_LOAD, Check, GLITCH, LatchPins, PUSH_OUT};
use crate::characterise::netlist;
use crate::characterise::pool::{self, Job, Slots};
use crate::characterise::wave::{Edge, KIT_THRESHOLDS, Waves, crossing, ramp_time};

/// The largest time step of the scans. The hold trials of the last scan run again at half of it,
/// and again at half of that, up to HALVINGS times, until one halving moves Q's dip by less than
/// RESOLVED of the supply at both offsets around the crossing.
pub const STEP: f64 = 10e-12;
pub const RESOLVED: f64 = 0.0005;
pub const HALVINGS: usize = 3;

/// The setup reference: D this far ahead of EN past both ramps, and twice that. Q's delays in the
/// two may differ by at most SETTLED of the farther one, or D is not yet far enough ahead.
pub const REFERENCE_LEAD: f64 = 2e-9;
pub const SETTLED: f64 = 0.0005;

/// An entry must lie within this share of what the check finds, or within BAR_FLOOR of it.
pub const BAR_SHARE: f64 = 0.05;
pub const BAR_FLOOR: f64 = 2e-12;

/// Offsets of one scan, its ends included. Each scan spans the step of the one before at which
/// the verdict last changes, until that step is FINAL_SPAN or less; LEVELS scans at most.
pub const SCAN: usize = 9;
pub const FINAL_SPAN: f64 = 5e-12;
pub const LEVELS: usize = 8;

/// The first scan reaches this far past both ramps on either side of EN's mid-point.
pub const SCAN_MARGIN: f64 = 0.5e-9;

/// Quiet time before the first edge and after the last one.
pub const LEAD: f64 = 0.1e-9;
pub const TAIL: f64 = 2e-9;

/// A setup trial works only where Q ends within NEW_RAIL of D's new level (share of the supply).
/// A hold trial that works must end with Q back within END_RAIL of its old level, or it ended
/// too early to judge.
pub const NEW_RAIL: f64 = 0.1;
pub const END_RAIL: f64 = 0.02;

/// One entry of a latch's setup or hold table: D's edge and both slews at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub corner: String,
    pub check: Check,
    pub edge: Edge,
    pub data_slew_ns: f64,
    pub enable_slew_ns: f64,
}

impl Entry {
    pub fn name(&self) -> String {
        format!("{} at {}, {}", self.cell, self.corner, self.point())
    }

    /// The check, D's edge and both slews.
    pub fn point(&self) -> String {
        format!(
            "{} D {}, D slew {} ns, EN slew {} ns",
            self.check.name(),
            self.edge.name(),
            self.data_slew_ns,
            self.enable_slew_ns
        )
    }

    fn folder(&self) -> String {
        format!(
            "{}/{}/{}.{}.{}_{}",
            self.cell,
            self.corner,
            self.check.name(),
            self.edge.name(),
            self.data_slew_ns,
            self.enable_slew_ns
        )
    }

    fn ramps(&self) -> (f64, f64) {
        (
            ramp_time(self.data_slew_ns * 1e-9, KIT_THRESHOLDS),
            ramp_time(self.enable_slew_ns * 1e-9, KIT_THRESHOLDS),
        )
    }
}

/// The entries that `usher handcheck` simulates in every run.
pub const HELD: [(&str, &str, Check, Edge, f64, f64); 4] = [
    ("cfglat_sleepystack", "slow_1p08V_125C", Check::Setup, Edge::Fall, 0.0186, 0.0186),
    ("cfglat_sleepystack", "slow_1p08V_125C", Check::Hold, Edge::Fall, 0.0186, 2.5074),
    ("cfglat_sleepystack", "slow_1p08V_125C", Check::Hold, Edge::Fall, 0.3, 2.5074),
    ("cfglat_sleepystack", "typ_1p20V_25C", Check::Hold, Edge::Fall, 0.0186, 2.5074),
];

pub fn held() -> Vec<Entry> {
    HELD.iter()
        .map(|(cell, corner, check, edge, data, enable)| Entry {
            cell: cell.to_string(),
            corner: corner.to_string(),
            check: *check,
            edge: *edge,
            data_slew_ns: *data,
            enable_slew_ns: *enable,
        })
        .collect()
}

/// Every entry of a latch's setup and hold tables at one corner.
pub fn every_entry(cell: &str, corner: &str) -> Vec<Entry> {
    let slews = constraint_slews();
    let mut out = Vec::new();
    for check in [Check::Setup, Check::Hold] {
        for edge in [Edge::Rise, Edge::Fall] {
            for &data in &slews {
                for &enable in &slews {
                    out.push(Entry {
                        cell: cell.to_string(),
                        corner: corner.to_string(),
                        check,
                        edge,
                        data_slew_ns: data,
                        enable_slew_ns: enable,
                    });
                }
            }
        }
    }
    out
}

/// The Liberty's entry in seconds: setup_falling or hold_falling of D against EN, awake, D's
/// slew on index_1 and EN's on index_2.
pub fn liberty_entry(lib: &Lookup, spec: &CellSpec, pins: &LatchPins, entry: &Entry) -> Result<f64, String> {
    let kind = match entry.check {
        Check::Setup => "setup_falling",
        Check::Hold => "hold_falling",
    };
    let grid = lib.constraint(
        spec.name,
        pins.data,
        pins.enable,
        kind,
        entry.edge == Edge::Rise,
        pins.sleep.map(|(s, _)| s),
    )?;
    Ok(grid.entry(entry.data_slew_ns, entry.enable_slew_ns)? * 1e-9)
}

// TRIALS

/// One trial: D's mid-point `offset` before EN's (setup) or after it (hold).
#[derive(Clone, Debug)]
pub struct Trial {
    pub offset: f64,
    pub data_mid: f64,
    pub enable_mid: f64,
    pub transient: Transient,
}

fn ramp(mid: f64, length: f64, from: f64, to: f64, stop: f64) -> Pwl {
    vec![(0.0, from), (mid - length / 2.0, from), (mid + length / 2.0, to), (stop, to)]
}

/// The latch is open with D at its old level. EN falls as a straight ramp, and D moves to its new
/// level as another. A setup trial starts from the operating point and its earlier edge starts
/// LEAD into the trial. A hold trial first writes D's old value over the new one, as the
/// characteriser does, and its earlier edge starts once the write has settled. The run ends TAIL
/// after the later edge. The sleep pins hold the latch awake.
pub fn trial(spec: &CellSpec, pins: &LatchPins, entry: &Entry, offset: f64, vdd: f64, step: f64) -> Result<Trial, String> {
    let (rd, re) = entry.ramps();
    let (data_mid, enable_mid) = match entry.check {
        Check::Setup => {
            let data = LEAD + (rd / 2.0).max(re / 2.0 - offset);
            (data, data + offset)
        }
        Check::Hold => {
            let enable = latch::written() + (re / 2.0).max(rd / 2.0 - offset);
            (enable + offset, enable)
        }
    };
    let stop = (data_mid + rd / 2.0).max(enable_mid + re / 2.0) + TAIL;
    let new = if entry.edge == Edge::Rise { vdd } else { 0.0 };
    let mut waves = Vec::new();
    for pin in spec.inputs() {
        let wave = if pin == pins.data && entry.check == Check::Hold {
            let mut d = latch::written_data(entry.edge == Edge::Rise, vdd);
            d.extend(&ramp(data_mid, rd, vdd - new, new, stop)[1..]);
            d
        } else if pin == pins.data {
            ramp(data_mid, rd, vdd - new, new, stop)
        } else if pin == pins.enable {
            ramp(enable_mid, re, vdd, 0.0, stop)
        } else if pins.sleep.is_some_and(|(s, _)| s == pin) {
            vec![(0.0, 0.0), (stop, 0.0)]
        } else if pins.sleep.is_some_and(|(_, sb)| sb == pin) {
            vec![(0.0, vdd), (stop, vdd)]
        } else {
            return Err(format!("{}: no waveform for the input {pin}", spec.name));
        };
        waves.push((pin.to_string(), wave));
    }
    Ok(Trial {
        offset,
        data_mid,
        enable_mid,
        transient: Transient {
            waves,
            load: CONSTRAINT_LOAD,
            step,
            stop,
            max_step: step,
            hold: Hold::Free,
        },
    })
}

/// Q's delay from D's mid-point in a setup trial, or None where Q does not follow D: it never
/// passes 50 % the way D went, passes back afterwards, or ends more than NEW_RAIL of the supply
/// from D's new level.
pub fn setup_delay(time: &[f64], q: &[f64], data_mid: f64, edge: Edge, vdd: f64) -> Option<f64> {
    let end = *time.last()?;
    let at = crossing(time, q, 0.5 * vdd, edge, time[0], end)?;
    if crossing(time, q, 0.5 * vdd, edge.opposite(), at, end).is_some() {
        return None;
    }
    let new = if edge == Edge::Rise { vdd } else { 0.0 };
    ((q.last()? - new).abs() <= NEW_RAIL * vdd).then_some(at - data_mid)
}

/// Q's largest distance from its old level over a hold trial, as a share of the supply. Where
/// that is within GLITCH, Q must end within END_RAIL of its old level.
pub fn dip(q: &[f64], edge: Edge, vdd: f64) -> Result<f64, String> {
    let old = if edge == Edge::Rise { 0.0 } else { vdd };
    let share = |v: &f64| (v - old).abs() / vdd;
    let largest = q.iter().map(share).fold(0.0, f64::max);
    let end = q.last().map(share).ok_or("Q has no samples")?;
    if largest <= GLITCH && end > END_RAIL {
        return Err(format!(
            "Q ends {:.2} % of the supply from its old level, so the trial ended before Q settled",
            end * 100.0
        ));
    }
    Ok(largest)
}

// SCANS

/// `count` offsets from `low` to `high`, both ends included.
pub fn offsets(low: f64, high: f64, count: usize) -> Vec<f64> {
    (0..count)
        .map(|k| low + (high - low) * k as f64 / (count - 1) as f64)
        .collect()
}

fn works(figure: f64, limit: f64) -> bool {
    figure <= limit
}

/// The index of the largest offset whose trial fails, where the next one works: the step that
/// the next scan spans. A figure above `limit`, or not a number, fails. A scan that works at every
/// offset or fails at its largest cannot place the constraint and is an error.
pub fn failing_step(offsets: &[f64], figures: &[f64], limit: f64) -> Result<usize, String> {
    if offsets.len() != figures.len() || offsets.len() < 2 {
        return Err(format!(
            "a scan of {} offsets has {} figures",
            offsets.len(),
            figures.len()
        ));
    }
    if offsets.windows(2).any(|w| w[1] <= w[0]) {
        return Err("the offsets of a scan do not rise".into());
    }
    let last = offsets.len() - 1;
    match figures.iter().rposition(|f| !works(*f, limit)) {
        None => Err(format!(
            "the latch works at every offset scanned from {:.1} to {:.1} ps",
            offsets[0] * 1e12,
            offsets[last] * 1e12
        )),
        Some(k) if k == last => Err(format!(
            "the latch still fails at the largest offset scanned, {:.1} ps",
            offsets[last] * 1e12
        )),
        Some(k) => Ok(k),
    }
}

/// Where the figure reaches `limit` between a failing offset and the working one after it,
/// linearly; the mid-point where the failing figure is not finite.
pub fn interpolate(low: (f64, f64), high: (f64, f64), limit: f64) -> f64 {
    let ((o0, f0), (o1, f1)) = (low, high);
    if f0.is_finite() && f1.is_finite() && f0 > f1 {
        o0 + (f0 - limit) / (f0 - f1) * (o1 - o0)
    } else {
        (o0 + o1) / 2.0
    }
}

pub fn settled(near: f64, far: f64) -> bool {
    (near - far).abs() <= SETTLED * far.abs()
}

/// The largest move of a hold figure between a step and half of it, offset by offset.
pub fn largest_move(coarse: &[f64], fine: &[f64]) -> Result<f64, String> {
    if coarse.len() != fine.len() || coarse.is_empty() {
        return Err(format!(
            "{} dips at the step against {} at half of it",
            coarse.len(),
            fine.len()
        ));
    }
    Ok(coarse.iter().zip(fine).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max))
}

pub fn resolved(moved: f64) -> bool {
    moved < RESOLVED
}

/// Whether a Liberty entry lies within BAR_SHARE or BAR_FLOOR of what the check found.
pub fn within_bar(entry: f64, found: f64) -> bool {
    (entry - found).abs() <= (BAR_SHARE * found.abs()).max(BAR_FLOOR)
}

// RUNS

/// What the check found for one entry.
#[derive(Clone, Debug, PartialEq)]
pub struct Finding {
    /// the Liberty's entry, s
    pub entry: f64,
    /// where Q's push-out reaches PUSH_OUT (setup) or its dip GLITCH (hold), s
    pub found: f64,
    /// setup: Q's delay with D at the far reference offset, and the share it moved from the near one
    pub reference: Option<(f64, f64)>,
    /// hold: the last largest step, and the largest move of the dip (share of the supply) when the
    /// step was halved to it
    pub moved: Option<(f64, f64)>,
    pub trials: usize,
    pub cpu: Duration,
}

impl Finding {
    pub fn holds(&self) -> bool {
        within_bar(self.entry, self.found)
    }

    pub fn text(&self) -> String {
        let bar = (BAR_SHARE * self.found.abs()).max(BAR_FLOOR);
        let mut text = format!(
            "Liberty {:.1} ps, found {:.1} ps, {:+.1} ps against a bar of {:.1} ps",
            self.entry * 1e12,
            self.found * 1e12,
            (self.entry - self.found) * 1e12,
            bar * 1e12
        );
        if let Some((delay, moved)) = self.reference {
            text.push_str(&format!(
                "; reference delay {:.1} ps, {:.3} % from the nearer one",
                delay * 1e12,
                moved * 100.0
            ));
        }
        if let Some((step, moved)) = self.moved {
            text.push_str(&format!(
                "; halving the step to {:.3} ps moved the dip by {:.3} % of the supply",
                step * 1e12,
                moved * 100.0
            ));
        }
        text.push_str(&format!(
            "; {} trials, {:.1} core-seconds",
            self.trials,
            self.cpu.as_secs_f64()
        ));
        text
    }
}

/// Everything the runs of one entry share.
pub struct Runs<'a> {
    pub bench: Bench,
    pub pins: LatchPins,
    pub spiceinit: &'a str,
    pub slots: &'a Slots,
    pub ngspice: &'a Path,
    pub folder: PathBuf,
}

/// One trial's figure: Q's push-out over the reference (setup; infinite where Q does not follow
/// D), or its dip once the write has settled (hold).
pub fn figure(entry: &Entry, t: &Trial, time: &[f64], q: &[f64], reference: f64, vdd: f64) -> Result<f64, String> {
    match entry.check {
        Check::Setup => Ok(setup_delay(time, q, t.data_mid, entry.edge, vdd).map_or(f64::INFINITY, |d| d / reference - 1.0)),
        Check::Hold => {
            let from = time.iter().position(|at| *at >= latch::written()).unwrap_or(time.len());
            dip(q.get(from..).unwrap_or(&[]), entry.edge, vdd)
                .map_err(|e| format!("{} with D {:.1} ps after EN: {e}", entry.name(), t.offset * 1e12))
        }
    }
}

/// Simulates the trials at `offsets` in one ngspice run and returns the time and Q of each.
fn simulate(
    runs: &Runs,
    entry: &Entry,
    offsets: &[f64],
    step: f64,
    name: &str,
    cost: &mut (usize, Duration),
) -> Result<Vec<(Trial, Vec<f64>, Vec<f64>)>, String> {
    let bench = &runs.bench;
    let vdd = bench.corner.vdd;
    let trials: Vec<Trial> = offsets
        .iter()
        .map(|o| trial(&bench.spec, &runs.pins, entry, *o, vdd, step))
        .collect::<Result<_, _>>()?;
    let transients: Vec<Transient> = trials.iter().map(|t| t.transient.clone()).collect();
    let deck = bench.transients(&format!("{} {name}", entry.name()), &transients, "trial", &[])?;
    let outputs: Vec<String> = (0..trials.len()).map(|n| format!("trial.{n}.txt")).collect();
    let job = Job {
        label: format!("{}, {name}", entry.name()),
        dir: runs.folder.join(entry.folder()).join(name),
        deck,
        outputs,
    };
    let done = pool::run(&job, runs.spiceinit, runs.slots, runs.ngspice)?;
    cost.0 += trials.len();
    cost.1 += done.cpu;
    let vectors = bench.vectors();
    let names: Vec<&str> = vectors.iter().map(String::as_str).collect();
    let q_name = format!("v({})", deck::node(runs.pins.output));
    let mut out = Vec::new();
    for (t, text) in trials.into_iter().zip(&done.files) {
        let waves = Waves::parse(text, &names).map_err(|e| format!("{}, {name}: {e}", entry.name()))?;
        let q = waves.column(&q_name)?.to_vec();
        out.push((t, waves.time, q));
    }
    Ok(out)
}

/// Finds where the entry's definition is met: setup, the smallest offset of D ahead of EN at
/// which Q follows D at most PUSH_OUT later than with D far ahead; hold, the smallest offset of D
/// after EN at which Q leaves its old rail by at most GLITCH of the supply.
pub fn find(runs: &Runs, entry: &Entry, liberty: f64) -> Result<Finding, String> {
    let vdd = runs.bench.corner.vdd;
    let (rd, re) = entry.ramps();
    let mut cost = (0, Duration::ZERO);
    let limit = match entry.check {
        Check::Setup => PUSH_OUT,
        Check::Hold => GLITCH,
    };
    let low = -(rd + re) - SCAN_MARGIN;
    let near = rd + re + REFERENCE_LEAD;
    let high = match entry.check {
        Check::Setup => near,
        Check::Hold => rd + re + SCAN_MARGIN,
    };

    // FIRST SCAN, with the setup reference
    let mut scan = offsets(low, high, SCAN);
    if entry.check == Check::Setup {
        scan.push(2.0 * near);
    }
    let first = simulate(runs, entry, &scan, STEP, "scan0", &mut cost)?;
    let mut reference = None;
    let mut delay_far = 1.0;
    if entry.check == Check::Setup {
        let delay = |k: usize| {
            let (t, time, q) = &first[k];
            setup_delay(time, q, t.data_mid, entry.edge, vdd)
                .ok_or_else(|| format!("{}: Q does not follow D with D {:.1} ps ahead of EN", entry.name(), t.offset * 1e12))
        };
        let (d_near, d_far) = (delay(SCAN - 1)?, delay(SCAN)?);
        let moved = (d_near - d_far).abs() / d_far.abs();
        if !settled(d_near, d_far) {
            return Err(format!(
                "{}: Q's delay is {:.2} ps with D {:.1} ps ahead of EN and {:.2} ps at {:.1} ps, so the reference has not settled",
                entry.name(),
                d_near * 1e12,
                near * 1e12,
                d_far * 1e12,
                2.0 * near * 1e12
            ));
        }
        reference = Some((d_far, moved));
        delay_far = d_far;
    }
    let figures_of = |results: &[(Trial, Vec<f64>, Vec<f64>)]| -> Result<Vec<f64>, String> {
        results
            .iter()
            .map(|(t, time, q)| figure(entry, t, time, q, delay_far, vdd))
            .collect()
    };
    scan.truncate(SCAN);
    let mut figures = figures_of(&first[..SCAN])?;

    // NARROWER SCANS
    let mut level = 0;
    loop {
        let k = failing_step(&scan, &figures, limit).map_err(|e| format!("{}: scan {level}: {e}", entry.name()))?;
        let (low, high) = ((scan[k], figures[k]), (scan[k + 1], figures[k + 1]));
        if high.0 - low.0 <= FINAL_SPAN {
            let (found, moved) = match entry.check {
                Check::Setup => (interpolate(low, high, limit), None),
                Check::Hold => {
                    let (mut step, mut coarse) = (STEP, figures.clone());
                    let mut halving = 0;
                    let (fine, k, moved) = loop {
                        halving += 1;
                        step /= 2.0;
                        let name = format!("scan{level}.half{halving}");
                        let fine = figures_of(&simulate(runs, entry, &scan, step, &name, &mut cost)?)?;
                        let k = failing_step(&scan, &fine, limit).map_err(|e| {
                            format!("{}: at a step of {:.3} ps, scan {level}: {e}", entry.name(), step * 1e12)
                        })?;
                        let moved = largest_move(&coarse[k..k + 2], &fine[k..k + 2])?;
                        if resolved(moved) {
                            break (fine, k, moved);
                        }
                        if halving == HALVINGS {
                            return Err(format!(
                                "{}: halving the step to {:.3} ps still moves Q's dip by {:.3} % of the supply",
                                entry.name(),
                                step * 1e12,
                                moved * 100.0
                            ));
                        }
                        coarse = fine;
                    };
                    (interpolate((scan[k], fine[k]), (scan[k + 1], fine[k + 1]), limit), Some((step, moved)))
                }
            };
            return Ok(Finding {
                entry: liberty,
                found,
                reference,
                moved,
                trials: cost.0,
                cpu: cost.1,
            });
        }
        level += 1;
        if level >= LEVELS {
            return Err(format!("{}: the scans did not narrow to {} ps in {LEVELS}", entry.name(), FINAL_SPAN * 1e12));
        }
        let next = offsets(low.0, high.0, SCAN);
        let inner = simulate(runs, entry, &next[1..SCAN - 1], STEP, &format!("scan{level}"), &mut cost)?;
        let mut next_figures = vec![low.1];
        next_figures.extend(figures_of(&inner)?);
        next_figures.push(high.1);
        scan = next;
        figures = next_figures;
    }
}

/// Checks `entries` against the committed Liberty (lib/usher_CORNER.lib under `root`), each in a
/// folder of its own under `folder`, `jobs` ngspice runs at a time.
pub fn check(
    root: &Path,
    config: &Path,
    kit: &Path,
    entries: &[Entry],
    jobs: usize,
    folder: &Path,
    ngspice: &Path,
) -> Vec<(Entry, Result<Finding, String>)> {
    let prepared = prepare(root, config, kit, entries, folder);
    let (spiceinit, benches) = match prepared {
        Ok(p) => p,
        Err(e) => return entries.iter().map(|x| (x.clone(), Err(e.clone()))).collect(),
    };
    let slots = Slots::new(jobs);
    std::thread::scope(|scope| {
        let handles: Vec<_> = entries
            .iter()
            .zip(benches)
            .map(|(entry, bench)| {
                let (spiceinit, slots) = (&spiceinit, &slots);
                scope.spawn(move || {
                    let (bench, pins, liberty) = bench?;
                    let runs = Runs {
                        bench,
                        pins,
                        spiceinit,
                        slots,
                        ngspice,
                        folder: folder.to_path_buf(),
                    };
                    find(&runs, entry, liberty)
                })
            })
            .collect();
        entries
            .iter()
            .cloned()
            .zip(handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("a check thread panicked".into()))))
            .collect()
    })
}

type Prepared = (String, Vec<Result<(Bench, LatchPins, f64), String>>);

/// The .spiceinit, and for each entry its bench on a canonical copy of the extracted netlist, its
/// pins and its Liberty entry.
fn prepare(root: &Path, config: &Path, kit: &Path, entries: &[Entry], folder: &Path) -> Result<Prepared, String> {
    let config = Config::load(&root.join(config))?;
    let spiceinit = deck::spiceinit(kit)?;
    let netlists = folder.join("netlists");
    std::fs::create_dir_all(&netlists).map_err(|e| format!("cannot make {}: {e}", netlists.display()))?;
    let netlists = std::fs::canonicalize(&netlists).map_err(|e| format!("{}: {e}", netlists.display()))?;
    let mut benches = Vec::new();
    for entry in entries {
        benches.push((|| {
            let spec = cells::spec(&entry.cell)?;
            let pins = latch::pins(&spec).ok_or_else(|| format!("{} is no latch", entry.cell))?;
            let corner = config
                .corners
                .iter()
                .find(|c| c.name == entry.corner)
                .ok_or_else(|| format!("{} has no corner {}", config.file.display(), entry.corner))?
                .clone();
            let lib = Lookup::read(&super::our_liberty(root, &entry.corner))?;
            let liberty = liberty_entry(&lib, &spec, &pins, entry)?;
            let source = root.join("build/extracted").join(format!("{}.spice", entry.cell));
            let text = std::fs::read_to_string(&source).map_err(|e| format!("cannot read {}: {e}", source.display()))?;
            let canonical = netlist::canonical(&text).map_err(|e| format!("{}: {e}", source.display()))?;
            let netlist = netlists.join(format!("{}.spice", entry.cell));
            crate::write::write_atomic(&netlist, canonical.as_bytes())?;
            let bench = Bench {
                spec,
                corner,
                netlist,
                kit: kit.to_path_buf(),
            };
            Ok((bench, pins, liberty))
        })());
    }
    Ok((spiceinit, benches))
}
