pub mod arcs;
pub mod cells;
pub mod config;
pub mod deck;
pub mod latch;
pub mod liberty;
pub mod logic;
pub mod netlist;
pub mod pins;
pub mod pool;
pub mod verilog;
pub mod wave;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Duration;

use arcs::{Arc, EdgeResult, Sample};
use cells::{Behaviour, CellSpec};
use crate::circuit::Topology;
use config::{Config, Corner};
use deck::{Bench, Hold};
use liberty::{Constraint, InputPin, Leakage, OutputPin, PinPower, Power, Table, Template, Timing, TimingType};
use logic::{State, all_states, when_of};
use pool::{Job, Slots};
use wave::{Edge, KIT_THRESHOLDS, Waves};

/// Where the characteriser reads and writes.
#[derive(Clone, Debug)]
pub struct Options {
    /// signoff/usher.toml: the corners and each cell's `legal`
    pub config: PathBuf,
    /// build/extracted, the netlists that `signoff extract` writes
    pub extracted: PathBuf,
    /// build/characterise, one folder a run
    pub runs: PathBuf,
    /// build/lib
    pub lib: PathBuf,
    /// cells, the hand-written models at cells/CELL/CELL.v
    pub models: PathBuf,
    /// build/verilog
    pub verilog: PathBuf,
    pub cells: Vec<String>,
    pub jobs: usize,
    pub kit: PathBuf,
    pub ngspice: PathBuf,
}

/// How many runs a cell took and their processor time, by corner.
#[derive(Clone, Debug, Default)]
pub struct Cost {
    pub runs: BTreeMap<String, usize>,
    pub cpu: BTreeMap<String, Duration>,
}

pub struct Outcome {
    pub libraries: Vec<liberty::Library>,
    pub files: Vec<PathBuf>,
    pub cost: BTreeMap<String, Cost>,
    pub screened: Vec<Screened>,
}

const PANICKED: &str = "a thread of the characteriser panicked";

/// What the screening of one arc at one corner found: its side states, their classes and the
/// classes swept over the table.
#[derive(Clone, Debug, PartialEq)]
pub struct Screened {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub states: usize,
    pub classes: usize,
    pub swept: usize,
    /// swept classes that win at one extreme-slew corner alone, swept on that side of the centre
    pub one_sided: usize,
}

struct Runner<'a> {
    opts: &'a Options,
    spiceinit: String,
    slots: Slots,
    cost: Mutex<BTreeMap<String, Cost>>,
    screened: Mutex<Vec<Screened>>,
}

impl Runner<'_> {
    fn screened(&self, bench: &Bench, arc: &Arc, classes: usize, swept: usize, one_sided: usize) {
        self.screened.lock().unwrap().push(Screened {
            cell: bench.spec.name.to_string(),
            corner: bench.corner.name.clone(),
            arc: arc.label(),
            states: arc.states.len(),
            classes,
            swept,
            one_sided,
        });
    }

    fn run(
        &self,
        cell: &str,
        corner: &str,
        what: &str,
        deck: String,
        outputs: Vec<String>,
    ) -> Result<pool::Done, String> {
        let job = Job {
            label: format!("{cell} at {corner}, {what}"),
            dir: self.opts.runs.join(corner).join(cell).join(what),
            deck,
            outputs,
        };
        let done = pool::run(&job, &self.spiceinit, &self.slots, &self.opts.ngspice)?;
        let mut cost = self.cost.lock().unwrap();
        let c = cost.entry(cell.to_string()).or_default();
        *c.runs.entry(corner.to_string()).or_default() += 1;
        *c.cpu.entry(corner.to_string()).or_default() += done.cpu;
        Ok(done)
    }

    /// Runs transients in one deck and returns each one's vectors.
    fn transients(
        &self,
        bench: &Bench,
        what: &str,
        runs: &[deck::Transient],
        extra: &[String],
    ) -> Result<Vec<Waves>, String> {
        let deck = bench.transients(what, runs, "t", extra)?;
        let outputs: Vec<String> = (0..runs.len()).map(|n| format!("t.{n}.txt")).collect();
        let done = self.run(bench.spec.name, &bench.corner.name, what, deck, outputs)?;
        let mut names = bench.vectors();
        names.extend(extra.iter().cloned());
        let names: Vec<&str> = names.iter().map(String::as_str).collect();
        done.files
            .iter()
            .enumerate()
            .map(|(n, text)| {
                Waves::parse(text, &names).map_err(|e| {
                    format!(
                        "{} at {}, {what}, transient {n}: {e}",
                        bench.spec.name, bench.corner.name
                    )
                })
            })
            .collect()
    }
}

fn mean(values: &[f64]) -> Option<f64> {
    if values.is_empty() {
        None
    } else {
        Some(values.iter().sum::<f64>() / values.len() as f64)
    }
}

/// The tables and the input charge of one arc at one corner.
struct ArcResult {
    timing: Timing,
    power: Power,
    charge_rise: Vec<f64>,
    charge_fall: Vec<f64>,
}

fn table(template: &str, grid: &arcs::Grid, f: impl Fn(usize, usize) -> f64) -> Table {
    Table {
        template: template.to_string(),
        index_1: grid.slews.clone(),
        index_2: grid.loads.clone(),
        values: (0..grid.slews.len())
            .map(|i| (0..grid.loads.len()).map(|j| f(i, j)).collect())
            .collect(),
    }
}

/// A sample key: side state, slew index and load index.
type Key = (usize, usize, usize);

/// Simulates an arc at the given keys in one run and measures each transient with `measure`.
fn simulate<T>(
    runner: &Runner,
    bench: &Bench,
    arc: &Arc,
    what: &str,
    keys: &[Key],
    windows: &BTreeMap<(usize, usize), f64>,
    measure: Measure<T>,
) -> Result<Vec<(Key, T)>, String> {
    let spec = &bench.spec;
    let vdd = bench.corner.vdd;
    let grid = &arc.grid;
    let mut stims = Vec::new();
    for &(s, i, j) in keys {
        stims.push(arcs::stimulus(
            spec,
            arc,
            &arc.states[s],
            grid.slews[i],
            grid.loads[j],
            windows[&(i, j)],
            vdd,
        )?);
    }
    let transients: Vec<_> = stims.iter().map(|s| s.transient.clone()).collect();
    let waves = runner.transients(bench, &format!("{}.{what}", arc.label()), &transients, &[])?;
    let mut out = Vec::new();
    for ((&(s, i, j), stim), w) in keys.iter().zip(&stims).zip(&waves) {
        let sample = measure(spec, arc, stim, w, vdd, KIT_THRESHOLDS).map_err(|e| {
            format!(
                "{} at {}, arc {}, {what} at slew {} ns, load {} pF, side state {}: {e}",
                spec.name,
                bench.corner.name,
                arc.label(),
                grid.slews[i],
                grid.loads[j],
                arcs::describe_state(&arc.states[s], spec)
            )
        })?;
        out.push(((s, i, j), sample));
    }
    Ok(out)
}

/// Every point of the grid for the given side states that has no sample yet, in one deck for each
/// row of input slew, so that the rows run side by side.
fn sweep<T: Send>(
    runner: &Runner,
    bench: &Bench,
    arc: &Arc,
    states: &[(usize, std::ops::Range<usize>)],
    samples: &BTreeMap<Key, T>,
    windows: &BTreeMap<(usize, usize), f64>,
    measure: Measure<T>,
) -> Result<Vec<(Key, T)>, String> {
    let grid = &arc.grid;
    let rows: Vec<Result<Vec<(Key, T)>, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..grid.slews.len())
            .map(|i| {
                let keys: Vec<Key> = states
                    .iter()
                    .filter(|(_, rows)| rows.contains(&i))
                    .flat_map(|(s, _)| (0..grid.loads.len()).map(move |j| (*s, i, j)))
                    .filter(|key| !samples.contains_key(key))
                    .collect();
                scope.spawn(move || simulate(runner, bench, arc, &format!("sweep{i}"), &keys, windows, measure))
            })
            .collect();
        handles
            .into_iter()
            .map(|h| h.join().unwrap_or_else(|_| Err(PANICKED.into())))
            .collect()
    });
    let mut out = Vec::new();
    for row in rows {
        out.extend(row?);
    }
    Ok(out)
}

/// How one transient of an arc is read.
type Measure<T> = fn(&CellSpec, &Arc, &arcs::Stimulus, &Waves, f64, wave::Thresholds) -> Result<T, String>;

/// The first two steps of an arc's screening: every side state of the groups at the table centre,
/// the states of each group put in classes by their centre figures, and each class's slowest
/// member at the two extreme-slew corners, one run each step. Returns, for each group, the
/// members that represent its classes, slowest class first.
#[allow(clippy::too_many_arguments)]
fn screen_classes<T>(
    runner: &Runner,
    bench: &Bench,
    arc: &Arc,
    groups: &[Vec<usize>],
    samples: &mut BTreeMap<Key, T>,
    windows: &BTreeMap<(usize, usize), f64>,
    measure: Measure<T>,
    figures: fn(&T) -> (Vec<f64>, f64),
) -> Result<Vec<Vec<usize>>, String> {
    let screen = arc.grid.screening_points();
    let (ci, cj) = screen[0];

    // CENTRE
    let keys: Vec<Key> = groups.iter().flatten().map(|&s| (s, ci, cj)).collect();
    samples.extend(simulate(runner, bench, arc, "centre", &keys, windows, measure)?);

    // CLASSES
    let mut reps = Vec::new();
    for group in groups {
        let (figures, slowness): (Vec<Vec<f64>>, Vec<f64>) =
            group.iter().map(|&s| figures(&samples[&(s, ci, cj)])).unzip();
        let classes = arcs::classes(&figures, &slowness, arcs::CLASS_SHARE)
            .map_err(|e| format!("{} at {}, arc {}: {e}", bench.spec.name, bench.corner.name, arc.label()))?;
        reps.push(classes.iter().map(|c| group[c[0]]).collect::<Vec<usize>>());
    }

    // CORNERS
    let keys: Vec<Key> = reps
        .iter()
        .flatten()
        .flat_map(|&s| screen[1..].iter().map(move |&(i, j)| (s, i, j)))
        .collect();
    samples.extend(simulate(runner, bench, arc, "corners", &keys, windows, measure)?);
    Ok(reps)
}

fn characterise_arc(runner: &Runner, bench: &Bench, arc: &Arc) -> Result<ArcResult, String> {
    let spec = &bench.spec;
    let grid = &arc.grid;
    let label = arc.label();
    let mut samples: BTreeMap<Key, Sample> = BTreeMap::new();

    // SCREENING
    let screen = grid.screening_points();
    let mut windows: BTreeMap<(usize, usize), f64> = grid
        .points()
        .into_iter()
        .map(|(i, j)| ((i, j), arcs::first_window(grid.slews[i], grid.loads[j])))
        .collect();
    let swept: Vec<(usize, std::ops::Range<usize>)> = if arc.screened() {
        let all: Vec<usize> = (0..arc.states.len()).collect();
        let reps = screen_classes(
            runner,
            bench,
            arc,
            &[all],
            &mut samples,
            &windows,
            arcs::measure,
            arcs::class_figures,
        )?
        .remove(0);
        let delays: Vec<Vec<(f64, f64)>> = reps
            .iter()
            .map(|&s| {
                screen
                    .iter()
                    .map(|&(i, j)| {
                        let x = &samples[&(s, i, j)];
                        (x.rise.delay, x.fall.delay)
                    })
                    .collect()
            })
            .collect();
        let wins = arcs::wins(&delays, arcs::SWEEP_SHARE);
        let keep: Vec<(usize, std::ops::Range<usize>)> = reps
            .iter()
            .zip(&wins)
            .filter(|(_, w)| w.iter().any(|x| *x))
            .map(|(&s, w)| (s, arcs::sweep_rows(w, grid.slews.len())))
            .collect();
        let one_sided = keep.iter().filter(|(_, rows)| rows.len() < grid.slews.len()).count();
        runner.screened(bench, arc, reps.len(), keep.len(), one_sided);

        // Window of each point from a plane through the screening points' slowest figures
        let fit = |pick: &dyn Fn(&Sample) -> f64| {
            let points: Vec<(f64, f64, f64)> = screen
                .iter()
                .map(|&(i, j)| {
                    let worst = samples
                        .iter()
                        .filter(|((_, a, b), _)| (*a, *b) == (i, j))
                        .map(|(_, x)| pick(x))
                        .fold(0.0, f64::max);
                    (grid.slews[i], grid.loads[j], worst)
                })
                .collect();
            let floor = points.iter().map(|p| p.2).fold(f64::INFINITY, f64::min);
            (arcs::plane(&points), floor)
        };
        let (delay_plane, delay_floor) = fit(&|x: &Sample| x.rise.delay.max(x.fall.delay));
        let (slew_plane, slew_floor) = fit(&|x: &Sample| x.rise.transition.max(x.fall.transition));
        let estimate = |plane: Option<[f64; 3]>, floor: f64, i: usize, j: usize| match plane {
            Some(p) => (p[0] + p[1] * grid.slews[i] + p[2] * grid.loads[j]).max(floor),
            None => floor,
        };
        for (i, j) in grid.points() {
            let w = 4.0 * (estimate(delay_plane, delay_floor, i, j) + estimate(slew_plane, slew_floor, i, j)) + 0.3e-9;
            windows.insert((i, j), w);
        }
        keep
    } else {
        runner.screened(bench, arc, 1, 1, 0);
        (0..arc.states.len()).map(|s| (s, 0..grid.slews.len())).collect()
    };

    // SWEEP
    let swept_samples = sweep(runner, bench, arc, &swept, &samples, &windows, arcs::measure)?;
    samples.extend(swept_samples);

    // TABLES
    let values: BTreeMap<(usize, usize, Edge), EdgeResult> = arcs::pick_entries_in_rows(grid, &swept, &samples)
        .map_err(|e| format!("{} at {}, arc {label}: {e}", spec.name, bench.corner.name))?
        .into_iter()
        .map(|(k, (_, r))| (k, r))
        .collect();
    let delay_template = arc.template();
    let energy_template = arc.energy_template();
    let ns =
        |edge: Edge, f: fn(&EdgeResult) -> f64| table(&delay_template, grid, |i, j| f(&values[&(i, j, edge)]) * 1e9);
    let pj = |edge: Edge| table(&energy_template, grid, |i, j| values[&(i, j, edge)].energy * 1e12);
    let (ci, cj) = screen[0];
    let centre: Vec<&Sample> = (0..arc.states.len())
        .filter_map(|s| samples.get(&(s, ci, cj)))
        .collect();
    Ok(ArcResult {
        timing: Timing {
            related_pin: arc.related.to_string(),
            when: arc.when.clone(),
            sense: arc.sense,
            kind: arc.kind,
            cell_rise: ns(Edge::Rise, |r| r.delay),
            cell_fall: ns(Edge::Fall, |r| r.delay),
            rise_transition: ns(Edge::Rise, |r| r.transition),
            fall_transition: ns(Edge::Fall, |r| r.transition),
        },
        power: Power {
            related_pin: arc.related.to_string(),
            when: arc.when.clone(),
            rise: pj(Edge::Rise),
            fall: pj(Edge::Fall),
        },
        charge_rise: centre.iter().flat_map(|s| s.charge_rise.iter().copied()).collect(),
        charge_fall: centre.iter().flat_map(|s| s.charge_fall.iter().copied()).collect(),
    })
}

/// A three-state enable or disable arc, found as any other arc: the side states of each table put in
/// classes at the table centre, the classes screened at the extreme-slew corners, those within
/// SWEEP_SHARE of the slowest swept (for a disable, DISABLE_CANDIDATE_SHARE), and each entry the
/// slowest swept class of its table at that point. A side state feeds one table only, since it
/// fixes the level the output is driven to or held at.
fn characterise_three_state(runner: &Runner, bench: &Bench, arc: &Arc) -> Result<Timing, String> {
    let spec = &bench.spec;
    let grid = &arc.grid;
    let label = arc.label();
    let fail = |e: String| format!("{} at {}, arc {label}: {e}", spec.name, bench.corner.name);
    let (rising, falling) = arcs::states_by_edge(spec, arc)?;
    if rising.is_empty() || falling.is_empty() {
        return Err(fail("no legal side state drives the output to each rail".into()));
    }
    let mut samples: BTreeMap<Key, arcs::StateEdge> = BTreeMap::new();

    // SCREENING
    let screen = grid.screening_points();
    let mut windows: BTreeMap<(usize, usize), f64> = grid
        .points()
        .into_iter()
        .map(|(i, j)| ((i, j), arcs::first_window(grid.slews[i], grid.loads[j])))
        .collect();
    let reps = screen_classes(
        runner,
        bench,
        arc,
        &[rising.clone(), falling.clone()],
        &mut samples,
        &windows,
        arcs::measure_three_state,
        arcs::state_edge_figures,
    )?;
    let share = if arc.drive == arcs::Drive::Sleep {
        arcs::DISABLE_CANDIDATE_SHARE
    } else {
        arcs::SWEEP_SHARE
    };
    let mut swept = Vec::new();
    for group in &reps {
        let delays: Vec<Vec<f64>> = group
            .iter()
            .map(|&s| screen.iter().map(|&(i, j)| samples[&(s, i, j)].delay).collect())
            .collect();
        swept.push(
            arcs::edge_candidates(&delays, share)
                .into_iter()
                .map(|k| group[k])
                .collect::<Vec<usize>>(),
        );
    }
    runner.screened(
        bench,
        arc,
        reps.iter().map(Vec::len).sum(),
        swept.iter().map(Vec::len).sum(),
        0,
    );
    let points: Vec<(f64, f64, f64)> = screen
        .iter()
        .map(|&(i, j)| {
            let worst = samples
                .iter()
                .filter(|((_, a, b), _)| (*a, *b) == (i, j))
                .map(|(_, x)| x.delay.max(0.0) + x.transition.unwrap_or(0.0))
                .fold(0.0, f64::max);
            (grid.slews[i], grid.loads[j], worst)
        })
        .collect();
    let floor = points.iter().map(|p| p.2).fold(f64::INFINITY, f64::min);
    let plane = arcs::plane(&points);
    for (i, j) in grid.points() {
        let estimate = match plane {
            Some(p) => (p[0] + p[1] * grid.slews[i] + p[2] * grid.loads[j]).max(floor),
            None => floor,
        };
        windows.insert((i, j), 4.0 * estimate + 0.3e-9);
    }

    // SWEEP
    let all: Vec<(usize, std::ops::Range<usize>)> = swept.iter().flatten().map(|&s| (s, 0..grid.slews.len())).collect();
    let swept_samples = sweep(runner, bench, arc, &all, &samples, &windows, arcs::measure_three_state)?;
    samples.extend(swept_samples);

    // TABLES
    let rise = arcs::pick_edge_entries(grid, &swept[0], &samples).map_err(fail)?;
    let fall = arcs::pick_edge_entries(grid, &swept[1], &samples).map_err(fail)?;
    let template = arc.template();
    let ns = |entries: &BTreeMap<(usize, usize), (usize, arcs::StateEdge)>, f: fn(&arcs::StateEdge) -> f64| {
        table(&template, grid, |i, j| f(&entries[&(i, j)].1) * 1e9)
    };
    // A disable leaves the output with no edge of its own, so its transition tables repeat its
    // delays, as the kit's own three-state cells do, but never below zero: a slow sleep edge lets
    // the output go before SLEEP's mid-point. OpenSTA warns of a timing group without them.
    let transition = |entries: &BTreeMap<(usize, usize), (usize, arcs::StateEdge)>| -> Result<Table, String> {
        if arc.drive == arcs::Drive::Sleep {
            return Ok(ns(entries, |x| x.delay.max(0.0)));
        }
        if entries.values().any(|(_, x)| x.transition.is_none()) {
            return Err(fail("an enable sample has no transition".into()));
        }
        Ok(ns(entries, |x| x.transition.unwrap_or(f64::NAN)))
    };
    Ok(Timing {
        related_pin: arc.related.to_string(),
        when: arc.when.clone(),
        sense: arc.sense,
        kind: arc.kind,
        cell_rise: ns(&rise, |x| x.delay),
        cell_fall: ns(&fall, |x| x.delay),
        rise_transition: transition(&rise)?,
        fall_transition: transition(&fall)?,
    })
}

/// The capacitance of an output whose driver is off, in F: asleep, in four states of the logic
/// inputs that `legal` allows there, a source drives the output up and down at the centre slew,
/// and its charge over swing is averaged over both edges.
fn output_capacitance(runner: &Runner, bench: &Bench, legal: Option<&logic::Expr>) -> Result<f64, String> {
    let spec = &bench.spec;
    let (sleep, sleep_b) = spec.sleep.ok_or_else(|| format!("{} has no sleep pins", spec.name))?;
    let output = spec.output().ok_or("no output")?;
    let vdd = bench.corner.vdd;
    let grid = arcs::awake_grid();
    let slew = grid.slews[grid.slews.len() / 2];
    let ramp = wave::ramp_time(slew * 1e-9, KIT_THRESHOLDS);
    let window = arcs::first_window(slew, grid.loads[0]);
    let patterns = logic_patterns(spec, legal, &[true])?;
    let t1 = arcs::LEAD;
    let t2 = t1 + ramp + window;
    let stop = t2 + ramp + window;
    let mut runs = Vec::new();
    for state in &patterns {
        let mut waves = Vec::new();
        for pin in spec.inputs() {
            let on = if pin == sleep {
                true
            } else if pin == sleep_b {
                false
            } else {
                state[pin]
            };
            let v = if on { vdd } else { 0.0 };
            waves.push((pin.to_string(), vec![(0.0, v), (1e-3, v)]));
        }
        let (step, max_step) = arcs::steps(ramp, window);
        runs.push(deck::Transient {
            waves,
            load: 0.0,
            step,
            stop,
            max_step,
            hold: Hold::Driven(vec![(0.0, 0.0), (t1, 0.0), (t1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0.0), (1e-3, 0.0)]),
        });
    }
    let current = format!("i({})", deck::source(output));
    let waves = runner.transients(bench, "output_capacitance", &runs, std::slice::from_ref(&current))?;
    let mut charges = Vec::new();
    for w in &waves {
        let i = w.column(&current)?;
        charges.push(wave::integral(&w.time, i, t1, t2).abs() / vdd);
        charges.push(wave::integral(&w.time, i, t2, stop).abs() / vdd);
    }
    mean(&charges).ok_or_else(|| format!("{} at {}: no output capacitance run", spec.name, bench.corner.name))
}

/// Up to four states of the logic inputs (all low, all high, and the two alternating ones) that
/// `legal` allows at every given sleep level, in that order; an error if none is.
fn logic_patterns(spec: &CellSpec, legal: Option<&logic::Expr>, asleep: &[bool]) -> Result<Vec<State>, String> {
    let logic = spec.logic_inputs();
    let mut out = Vec::new();
    for k in 0..4 {
        let state: State = logic
            .iter()
            .enumerate()
            .map(|(n, p)| {
                let on = match k {
                    0 => false,
                    1 => true,
                    2 => n % 2 == 0,
                    _ => n % 2 == 1,
                };
                (p.to_string(), on)
            })
            .collect();
        let mut allowed = true;
        for &a in asleep {
            let mut s = state.clone();
            if let Some((sleep, sleep_b)) = spec.sleep {
                s.insert(sleep.to_string(), a);
                s.insert(sleep_b.to_string(), !a);
            }
            allowed &= legal.map(|l| l.eval(&s)).transpose()?.unwrap_or(true);
        }
        if allowed {
            out.push(state);
        }
    }
    if out.is_empty() {
        return Err(format!("{}: legal allows none of the logic input patterns", spec.name));
    }
    Ok(out)
}

/// Static power of every input state from every source, at the DC operating point.
fn combinational_leakage(runner: &Runner, bench: &Bench, legal: Option<&logic::Expr>) -> Result<Vec<Leakage>, String> {
    let spec = &bench.spec;
    let inputs = spec.inputs();
    let vdd = bench.corner.vdd;
    let states = leakage_states(spec, legal)?;
    let rows: Vec<Vec<(String, f64)>> = states
        .iter()
        .map(|s| {
            inputs
                .iter()
                .map(|p| (p.to_string(), if s[*p] { vdd } else { 0.0 }))
                .collect()
        })
        .collect();
    let deck = bench.operating_point_walk("leakage", &rows)?;
    let done = runner.run(spec.name, &bench.corner.name, "leakage", deck, Vec::new())?;
    let powers = static_powers(&done.log, &rows, vdd, &inputs)
        .map_err(|e| format!("{} at {}, leakage: {e}", spec.name, bench.corner.name))?;
    Ok(states
        .iter()
        .zip(powers)
        .map(|(s, p)| Leakage {
            when: when_of(s, &inputs),
            value: p.0 * 1e12,
        })
        .collect())
}

/// Static power of a cell with constant outputs and no input, from every source, at one DC
/// operating point seeded with each output on its rail.
fn constant_leakage(runner: &Runner, bench: &Bench, constants: &[(&'static str, bool)]) -> Result<Leakage, String> {
    let spec = &bench.spec;
    let vdd = bench.corner.vdd;
    let rows = vec![Vec::new()];
    let level = |high: bool| if high { vdd } else { 0.0 };
    let nodesets = vec![
        constants
            .iter()
            .map(|(pin, high)| (deck::node(pin), level(*high)))
            .collect(),
    ];
    let probes: Vec<String> = constants.iter().map(|(pin, _)| deck::node(pin)).collect();
    let deck = bench.operating_points("leakage", &rows, &nodesets, &probes)?;
    let done = runner.run(spec.name, &bench.corner.name, "leakage", deck, Vec::new())?;
    let power = constant_power(&done.log, constants, vdd)
        .map_err(|e| format!("{} at {}, leakage: {e}", spec.name, bench.corner.name))?;
    Ok(Leakage {
        when: String::new(),
        value: power * 1e12,
    })
}

/// Reads the operating point of a cell with constant outputs and no input: its static power (W)
/// from every source, once every output stands within a tenth of the supply of its rail.
pub fn constant_power(log: &str, constants: &[(&str, bool)], vdd: f64) -> Result<f64, String> {
    let mut powers = static_powers(log, &[Vec::new()], vdd, &[])?;
    let (power, probed) = powers.pop().ok_or("no operating point")?;
    for (pin, high) in constants {
        let name = format!("v({})", deck::node(pin));
        let v = probed
            .get(&name)
            .copied()
            .ok_or_else(|| format!("the operating point printed no {name}"))?;
        let rail = if *high { vdd } else { 0.0 };
        if !latch::on_rail(v, rail, vdd) {
            return Err(format!("the operating point put {pin} at {v:.3} V, off its rail at {rail} V"));
        }
    }
    Ok(power)
}

/// The input states whose static power a combinational cell's Liberty lists: every one that
/// `legal` allows, sleep pins included.
pub fn leakage_states(spec: &CellSpec, legal: Option<&logic::Expr>) -> Result<Vec<State>, String> {
    let mut states = Vec::new();
    for s in all_states(&spec.inputs()) {
        if legal.map(|l| l.eval(&s)).transpose()?.unwrap_or(true) {
            states.push(s);
        }
    }
    Ok(states)
}

/// Reads `op N NAME = VALUE` lines: each operating point's static power from every source (W),
/// and its probed voltages by name.
pub fn static_powers(
    log: &str,
    rows: &[Vec<(String, f64)>],
    vdd: f64,
    inputs: &[&str],
) -> Result<Vec<(f64, BTreeMap<String, f64>)>, String> {
    let mut values: BTreeMap<(usize, String), f64> = BTreeMap::new();
    for line in log.lines() {
        let Some(rest) = line.strip_prefix("op ") else { continue };
        let (head, value) = rest
            .split_once(" = ")
            .ok_or_else(|| format!("cannot read the line \"{line}\""))?;
        let (n, name) = head
            .split_once(' ')
            .ok_or_else(|| format!("cannot read the line \"{line}\""))?;
        let n: usize = n.parse().map_err(|_| format!("cannot read the line \"{line}\""))?;
        let v: f64 = value
            .trim()
            .parse()
            .map_err(|_| format!("cannot read the value in \"{line}\""))?;
        if !v.is_finite() {
            return Err(format!("the line \"{line}\" holds no finite value"));
        }
        values.insert((n, name.to_string()), v);
    }
    let mut out = Vec::new();
    for (n, row) in rows.iter().enumerate() {
        let current = |source: &str| {
            values
                .get(&(n, format!("i({source})")))
                .copied()
                .ok_or_else(|| format!("operating point {n} printed no i({source})"))
        };
        let mut power = -vdd * current("vvdd")?;
        for pin in inputs {
            power -= deck::level_in(row, pin, n)? * current(&deck::source(pin))?;
        }
        let probes = values
            .iter()
            .filter(|((k, name), _)| *k == n && name.starts_with("v("))
            .map(|((_, name), v)| (name.clone(), *v))
            .collect();
        out.push((power, probes));
    }
    Ok(out)
}

/// The input pins' own energy: every group of every pin at every slew, in one run.
fn pin_energy(runner: &Runner, bench: &Bench, groups: &[pins::PinGroup]) -> Result<Vec<(&'static str, PinPower)>, String> {
    if groups.is_empty() {
        return Ok(Vec::new());
    }
    let spec = &bench.spec;
    let vdd = bench.corner.vdd;
    let slews = pins::slews();
    let mut runs = Vec::new();
    let mut keys = Vec::new();
    for (g, group) in groups.iter().enumerate() {
        for (i, slew) in slews.iter().enumerate() {
            let (transient, edges) = pins::stimulus(spec, group, *slew, vdd)?;
            runs.push(transient);
            keys.push((g, i, edges));
        }
    }
    let waves = runner.transients(bench, "pin_energy", &runs, &[])?;
    if waves.len() != keys.len() {
        return Err(format!(
            "{} at {}, pin_energy: {} transients read back of {}",
            spec.name,
            bench.corner.name,
            waves.len(),
            keys.len()
        ));
    }
    let mut samples = BTreeMap::new();
    for ((g, i, edges), w) in keys.iter().zip(&waves) {
        let group = &groups[*g];
        let energy = pins::measure(spec, group, edges, w, vdd).map_err(|e| {
            format!(
                "{} at {}, energy of {} when {:?} at slew {} ns: {e}",
                spec.name, bench.corner.name, group.pin, group.when, slews[*i]
            )
        })?;
        samples.insert((*g, *i), energy);
    }
    let tables = pins::tables(groups.len(), &samples, slews.len())
        .map_err(|e| format!("{} at {}: {e}", spec.name, bench.corner.name))?;
    let row = |values: Vec<f64>| Table {
        template: pins::template(),
        index_1: slews.clone(),
        index_2: Vec::new(),
        values: vec![values],
    };
    Ok(groups
        .iter()
        .zip(tables)
        .map(|(group, (rise, fall))| {
            (
                group.pin,
                PinPower {
                    when: (!group.when.is_empty()).then(|| group.when.clone()),
                    rise: row(rise),
                    fall: row(fall),
                },
            )
        })
        .collect())
}

/// The transients that move the sleep pins: the pair rises at `first` and falls at `second`, and
/// the run ends at `stop`.
#[derive(Clone, Debug)]
pub struct SleepPinRuns {
    pub runs: Vec<deck::Transient>,
    pub first: f64,
    pub second: f64,
    pub stop: f64,
}

/// The pair moves at the centre slew, in up to four states of the logic inputs that `legal`
/// allows both asleep and awake. A latch whose enable is low in a state is first written awake
/// with its D (the enable high and falling), so that it stores a known value before the pair
/// moves.
pub fn sleep_pin_runs(spec: &CellSpec, legal: Option<&logic::Expr>, vdd: f64) -> Result<SleepPinRuns, String> {
    let (sleep, sleep_b) = spec.sleep.ok_or_else(|| format!("{} has no sleep pins", spec.name))?;
    let grid = arcs::awake_grid();
    let slew = grid.slews[grid.slews.len() / 2];
    let ramp = wave::ramp_time(slew * 1e-9, KIT_THRESHOLDS);
    let window = arcs::first_window(slew, grid.loads[0]) + 1e-9;
    let patterns = logic_patterns(spec, legal, &[true, false])?;
    let enable = latch::pins(spec).map(|p| p.enable);
    let mut runs = Vec::new();
    let t1 = arcs::LEAD + if enable.is_some() { ramp + window } else { 0.0 };
    let t2 = t1 + ramp + window;
    let stop = t2 + ramp + window;
    for state in &patterns {
        let mut waves = Vec::new();
        for pin in spec.inputs() {
            let pwl = if pin == sleep || pin == sleep_b {
                let (a, b) = if pin == sleep { (0.0, vdd) } else { (vdd, 0.0) };
                vec![(0.0, a), (t1, a), (t1 + ramp, b), (t2, b), (t2 + ramp, a), (1e-3, a)]
            } else if Some(pin) == enable && !state[pin] {
                vec![(0.0, vdd), (arcs::LEAD, vdd), (arcs::LEAD + ramp, 0.0), (1e-3, 0.0)]
            } else {
                let v = if state[pin] { vdd } else { 0.0 };
                vec![(0.0, v), (1e-3, v)]
            };
            waves.push((pin.to_string(), pwl));
        }
        let (step, max_step) = arcs::steps(ramp, window);
        runs.push(deck::Transient {
            waves,
            load: grid.loads[0] * 1e-12,
            step,
            stop,
            max_step,
            hold: Hold::Free,
        });
    }
    Ok(SleepPinRuns {
        runs,
        first: t1,
        second: t2,
        stop,
    })
}

/// Capacitance of the sleep pins, which switch together and have no arc: each pin's charge over
/// swing in the runs of `sleep_pin_runs`, averaged.
fn sleep_capacitance(runner: &Runner, bench: &Bench, legal: Option<&logic::Expr>) -> Result<Vec<(String, f64, f64)>, String> {
    let spec = &bench.spec;
    let Some((sleep, sleep_b)) = spec.sleep else {
        return Ok(Vec::new());
    };
    let vdd = bench.corner.vdd;
    let SleepPinRuns {
        runs,
        first: t1,
        second: t2,
        stop,
    } = sleep_pin_runs(spec, legal, vdd)?;
    let waves = runner.transients(bench, "sleep_pins", &runs, &[])?;
    let mut out = Vec::new();
    for pin in [sleep, sleep_b] {
        let (mut up, mut down) = (Vec::new(), Vec::new());
        for w in &waves {
            let i = w.column(&format!("i({})", deck::source(pin)))?;
            let first = wave::integral(&w.time, i, t1, t2).abs() / vdd;
            let second = wave::integral(&w.time, i, t2, stop).abs() / vdd;
            if pin == sleep {
                up.push(first);
                down.push(second);
            } else {
                down.push(first);
                up.push(second);
            }
        }
        out.push((pin.to_string(), mean(&up).unwrap(), mean(&down).unwrap()));
    }
    Ok(out)
}

/// A latch's leakage states that `legal` allows, awake and asleep, each written by a transient and
/// then settled by an operating point seeded on the storage node; a state whose output or storage
/// node is off its rail fails.
fn latch_leakage(
    runner: &Runner,
    bench: &Bench,
    p: &latch::LatchPins,
    legal: Option<&logic::Expr>,
) -> Result<Vec<Leakage>, String> {
    let spec = &bench.spec;
    let vdd = bench.corner.vdd;
    let states = latch::leakage_states(p, legal).map_err(|e| format!("{}: {e}", spec.name))?;
    let storage = format!("v(xdut.{})", p.storage.to_ascii_lowercase());
    let out = format!("v({})", p.output.to_ascii_lowercase());
    let writes: Vec<deck::Transient> = states
        .iter()
        .map(|s| latch::write_state(spec, p, s, vdd))
        .collect::<Result<_, _>>()?;
    let waves = runner.transients(bench, "leakage.write", &writes, std::slice::from_ref(&storage))?;
    let fail = |s: &latch::LeakageState, what: String| {
        format!(
            "{} at {}, leakage state {}: {what}",
            spec.name,
            bench.corner.name,
            s.when(p)
        )
    };
    let mut nodesets = Vec::new();
    let mut rows = Vec::new();
    for (s, w) in states.iter().zip(&waves) {
        let (q_rail, storage_rail) = latch::expected(p, s, vdd);
        let q = wave::value_at(&w.time, w.column(&out)?, w.end());
        let node = wave::value_at(&w.time, w.column(&storage)?, w.end());
        if !latch::on_rail(q, q_rail, vdd) || !latch::on_rail(node, storage_rail, vdd) {
            return Err(fail(
                s,
                format!(
                    "the write left {} at {q:.3} V and the storage node at {node:.3} V",
                    p.output
                ),
            ));
        }
        nodesets.push(vec![(format!("xdut.{}", p.storage.to_ascii_lowercase()), storage_rail)]);
        let mut row = vec![
            (p.enable.to_string(), if s.enable { vdd } else { 0.0 }),
            (p.data.to_string(), if s.data { vdd } else { 0.0 }),
        ];
        if let Some((sleep, sleep_b)) = p.sleep {
            row.push((sleep.to_string(), if s.asleep { vdd } else { 0.0 }));
            row.push((sleep_b.to_string(), if s.asleep { 0.0 } else { vdd }));
        }
        rows.push(row);
    }
    let probes = vec![
        format!("xdut.{}", p.storage.to_ascii_lowercase()),
        p.output.to_ascii_lowercase(),
    ];
    let deck = bench.operating_points("leakage", &rows, &nodesets, &probes)?;
    let done = runner.run(spec.name, &bench.corner.name, "leakage", deck, Vec::new())?;
    let powers = static_powers(&done.log, &rows, vdd, &spec.inputs())
        .map_err(|e| format!("{} at {}, leakage: {e}", spec.name, bench.corner.name))?;
    let mut out_rows = Vec::new();
    for (s, (power, probed)) in states.iter().zip(powers) {
        let (q_rail, storage_rail) = latch::expected(p, s, vdd);
        let q = probed
            .get(&format!("v({})", probes[1]))
            .copied()
            .ok_or_else(|| fail(s, "no output voltage printed".into()))?;
        let node = probed
            .get(&format!("v({})", probes[0]))
            .copied()
            .ok_or_else(|| fail(s, "no storage voltage printed".into()))?;
        if !latch::on_rail(q, q_rail, vdd) || !latch::on_rail(node, storage_rail, vdd) {
            return Err(fail(
                s,
                format!(
                    "the operating point put {} at {q:.3} V and the storage node at {node:.3} V",
                    p.output
                ),
            ));
        }
        out_rows.push(Leakage {
            when: s.when(p),
            value: power * 1e12,
        });
    }
    Ok(out_rows)
}

/// Setup and hold of D against EN's closing edge, for both D edges, on the constraint grid. Each
/// check and edge is a search of its own, one run that bisects every point of the grid in turn,
/// and the four searches run side by side.
fn latch_constraints(runner: &Runner, bench: &Bench, p: &latch::LatchPins) -> Result<Vec<Constraint>, String> {
    use latch::Check;
    let searches: Vec<(Check, Edge)> = [Check::Setup, Check::Hold]
        .iter()
        .flat_map(|c| [(*c, Edge::Rise), (*c, Edge::Fall)])
        .collect();
    let tables: Vec<Result<Table, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = searches
            .iter()
            .map(|&(check, edge)| scope.spawn(move || constraint_search(runner, bench, p, check, edge)))
            .collect();
        handles
            .into_iter()
            .map(|h| h.join().unwrap_or_else(|_| Err("a search thread panicked".into())))
            .collect()
    });
    let mut tables: Vec<Table> = tables.into_iter().collect::<Result<_, _>>()?;
    let hold_fall = tables.pop().unwrap();
    let hold_rise = tables.pop().unwrap();
    let setup_fall = tables.pop().unwrap();
    let setup_rise = tables.pop().unwrap();
    Ok(vec![
        Constraint {
            related_pin: p.enable.to_string(),
            when: arcs::sleep_when(&bench.spec, arcs::Mode::Awake),
            kind: TimingType::SetupFalling,
            rise: setup_rise,
            fall: setup_fall,
        },
        Constraint {
            related_pin: p.enable.to_string(),
            when: arcs::sleep_when(&bench.spec, arcs::Mode::Awake),
            kind: TimingType::HoldFalling,
            rise: hold_rise,
            fall: hold_fall,
        },
    ])
}

fn constraint_search(
    runner: &Runner,
    bench: &Bench,
    p: &latch::LatchPins,
    check: latch::Check,
    edge: Edge,
) -> Result<Table, String> {
    let spec = &bench.spec;
    let slews = arcs::constraint_slews();
    let points = latch::search_points(&slews, p.margin);
    let what = format!("{}.{}", check.name(), edge.name());
    let fail = |m: String| format!("{} at {}, {what}: {m}", spec.name, bench.corner.name);
    let deck = latch::search_deck(bench, p, check, edge, &points).map_err(fail)?;
    let done = runner.run(spec.name, &bench.corner.name, &what, deck, Vec::new())?;
    let brackets = latch::search_results(&done.log, &points, check).map_err(fail)?;
    Ok(Table {
        template: format!("constraint_{}x{}", slews.len(), slews.len()),
        index_1: slews.clone(),
        index_2: slews.clone(),
        values: (0..slews.len())
            .map(|i| {
                (0..slews.len())
                    .map(|j| brackets[i * slews.len() + j].works * 1e9)
                    .collect()
            })
            .collect(),
    })
}

/// The largest load at which every output transition stays within the inputs' largest slew:
/// the table's largest load, or where a transition table crosses that slew, interpolated along
/// the load at the row of the largest input slew.
pub fn max_capacitance(timings: &[Timing], limit: f64) -> f64 {
    let mut best = f64::INFINITY;
    for t in timings {
        for table in [&t.rise_transition, &t.fall_transition] {
            let loads = &table.index_2;
            let mut cap = *loads.last().unwrap();
            for row in &table.values {
                for j in 1..loads.len() {
                    if row[j] > limit && row[j - 1] <= limit {
                        let share = (limit - row[j - 1]) / (row[j] - row[j - 1]);
                        cap = cap.min(loads[j - 1] + share * (loads[j] - loads[j - 1]));
                        break;
                    }
                    if row[j - 1] > limit {
                        cap = cap.min(loads[0]);
                        break;
                    }
                }
            }
            best = best.min(cap);
        }
    }
    if best.is_finite() { best } else { 0.0 }
}

fn characterise_cell(runner: &Runner, bench: &Bench, config: &Config, area: f64) -> Result<liberty::Cell, String> {
    let spec = &bench.spec;
    let vdd = bench.corner.vdd;
    let mut cell = liberty::Cell {
        name: spec.name.to_string(),
        area,
        leakage: Vec::new(),
        inputs: Vec::new(),
        outputs: Vec::new(),
        latch: None,
        notes: Vec::new(),
    };
    let constants = spec.constant_outputs()?;
    if spec.behaviour == Behaviour::Passive {
        if constants.is_empty() {
            return Ok(cell);
        }
        cell.leakage = vec![constant_leakage(runner, bench, &constants)?];
        for (pin, level) in constants {
            cell.outputs.push(OutputPin {
                name: pin.to_string(),
                function: if level { "1" } else { "0" }.to_string(),
                three_state: None,
                capacitance: None,
                max_capacitance: None,
                timing: Vec::new(),
                power: Vec::new(),
            });
        }
        return Ok(cell);
    }
    let plan = arcs::plan(spec, config)?;
    let (ordinary, three_state): (Vec<&Arc>, Vec<&Arc>) = plan.iter().partition(|a| !a.three_state());
    let latch_pins = latch::pins(spec);
    let legal = config.legal(spec.name);
    let groups = pins::groups(spec, config)?;
    let (results, enables, leakage, constraints, sleep, floating, own) = std::thread::scope(|scope| {
        let arcs: Vec<_> = ordinary
            .iter()
            .map(|&arc| scope.spawn(move || characterise_arc(runner, bench, arc)))
            .collect();
        let enables: Vec<_> = three_state
            .iter()
            .map(|&arc| scope.spawn(move || characterise_three_state(runner, bench, arc)))
            .collect();
        let leakage = scope.spawn(move || match &latch_pins {
            Some(p) => latch_leakage(runner, bench, p, legal),
            None => combinational_leakage(runner, bench, legal),
        });
        let constraints = scope.spawn(move || match &latch_pins {
            Some(p) => latch_constraints(runner, bench, p),
            None => Ok(Vec::new()),
        });
        let sleep = scope.spawn(move || sleep_capacitance(runner, bench, legal));
        let floating = scope.spawn(move || match spec.three_state() {
            Some(_) => output_capacitance(runner, bench, legal).map(Some),
            None => Ok(None),
        });
        let own = scope.spawn(|| pin_energy(runner, bench, &groups));
        (
            arcs.into_iter()
                .map(|h| h.join().unwrap_or_else(|_| Err(PANICKED.into())))
                .collect::<Vec<_>>(),
            enables
                .into_iter()
                .map(|h| h.join().unwrap_or_else(|_| Err(PANICKED.into())))
                .collect::<Vec<_>>(),
            leakage.join().unwrap_or_else(|_| Err(PANICKED.into())),
            constraints.join().unwrap_or_else(|_| Err(PANICKED.into())),
            sleep.join().unwrap_or_else(|_| Err(PANICKED.into())),
            floating.join().unwrap_or_else(|_| Err(PANICKED.into())),
            own.join().unwrap_or_else(|_| Err(PANICKED.into())),
        )
    });
    let own = own?;
    let results: Vec<ArcResult> = results.into_iter().collect::<Result<_, _>>()?;
    cell.leakage = leakage?;
    let constraints = constraints?;
    let sleep = sleep?;
    for pin in spec.inputs() {
        let (rise, fall) = if let Some((_, r, f)) = sleep.iter().find(|(n, _, _)| n == pin) {
            (*r, *f)
        } else {
            let rise: Vec<f64> = results
                .iter()
                .filter(|r| r.timing.related_pin == pin)
                .flat_map(|r| r.charge_rise.clone())
                .collect();
            let fall: Vec<f64> = results
                .iter()
                .filter(|r| r.timing.related_pin == pin)
                .flat_map(|r| r.charge_fall.clone())
                .collect();
            let err = || {
                format!(
                    "{} at {}: no run moves {pin}, so it has no capacitance",
                    spec.name, bench.corner.name
                )
            };
            (mean(&rise).ok_or_else(err)? / vdd, mean(&fall).ok_or_else(err)? / vdd)
        };
        let clock = latch_pins.is_some_and(|p| p.enable == pin);
        cell.inputs.push(InputPin {
            name: pin.to_string(),
            rise_capacitance: rise * 1e12,
            fall_capacitance: fall * 1e12,
            max_transition: arcs::MAX_TRANSITION,
            clock,
            constraints: if latch_pins.is_some_and(|p| p.data == pin) {
                constraints.clone()
            } else {
                Vec::new()
            },
            power: own.iter().filter(|(p, _)| *p == pin).map(|(_, w)| w.clone()).collect(),
        });
    }
    let output = spec.output().unwrap();
    let mut timing: Vec<Timing> = results.iter().map(|r| r.timing.clone()).collect();
    for (arc, t) in three_state.iter().zip(enables) {
        let t = t?;
        let twin = arcs::partner(spec, arc).map(|(pin, sense)| Timing {
            related_pin: pin.to_string(),
            sense,
            ..t.clone()
        });
        timing.push(t);
        timing.extend(twin);
    }
    let function = match &spec.behaviour {
        Behaviour::Combinational { function, .. } => function.to_string(),
        _ => "IQ".to_string(),
    };
    cell.outputs.push(OutputPin {
        name: output.to_string(),
        function,
        three_state: spec.three_state(),
        capacitance: floating?.map(|c| c * 1e12),
        max_capacitance: Some(max_capacitance(&timing, arcs::MAX_TRANSITION)),
        power: results.iter().map(|r| r.power.clone()).collect(),
        timing,
    });
    if let Some(p) = latch_pins {
        cell.latch = Some(liberty::Latch {
            enable: p.enable.to_string(),
            data_in: p.data.to_string(),
        });
    }
    cell.notes = sleep_notes(spec, output);
    Ok(cell)
}

/// What the Liberty says of sleep, as lines of the cell's comment, by topology.
pub fn sleep_notes(spec: &CellSpec, output: &str) -> Vec<String> {
    let Some((s, sb)) = spec.sleep else {
        return Vec::new();
    };
    let inputs = spec.logic_inputs().join(", ");
    if let Some(p) = latch::pins(spec) {
        let (d, en) = (p.data, p.enable);
        return vec![
            format!("{s} and {sb} are complementary."),
            format!(
                "Asleep the latch holds {output}. {en} must fall before {s} rises and stay low until {s} falls, because asleep the latch is still transparent while {en} is high, only slower."
            ),
            format!(
                "Every timing group is awake ({}), and there is no asleep arc, since nothing moves {output} asleep.",
                arcs::sleep_when(spec, arcs::Mode::Awake).unwrap_or_default()
            ),
            format!(
                "The Verilog model gives {output} unknown, and keeps the stored value unknown until an awake write by {en} and {d}, whenever {en} is high while {s} is high or {sb} is low."
            ),
        ];
    }
    match spec.topology {
        Topology::Zigzag => vec![
            format!("{s} and {sb} are complementary."),
            format!(
                "Asleep, the cell keeps its function only with every data and select input ({inputs}) low, where {output} is 0."
            ),
            format!(
                "The Verilog model gives {output} unknown while {s} is high and any data or select input is not low."
            ),
        ],
        Topology::Sleep => vec![
            format!("{s} and {sb} are complementary."),
            format!(
                "{output} floats while {s} is high (three_state), and the Verilog model gives {output} z there."
            ),
            format!(
                "Enable delays start with {output} pulled to the opposite rail and let go {:.0} ps before the sleep edge.",
                arcs::RELEASE_GAP * 1e12
            ),
            format!(
                "Disable delays run from {s}'s mid-point to {output} moving {:.0} % of the supply, while a {:.0} kohm pull draws {output} from the rail the cell held it at. A slow sleep edge lets {output} go before that mid-point, so some are negative. Their transition tables repeat the delays, floored at zero.",
                arcs::DISABLE_SHARE * 100.0,
                1e-3 / arcs::DISABLE_PULL
            ),
            format!("The capacitance of {output} is measured asleep, with its driver off."),
        ],
        _ => vec![format!(
            "{s} and {sb} are complementary; the cell keeps its function asleep, more slowly"
        )],
    }
}

/// The ngspice runs that one corner of a cell takes: for each arc, three-state arcs included, one
/// sweep a row of input slew, and two screening runs first (the table centre, then the classes at
/// the extreme-slew corners) where it has more than one side state; the
/// leakage (two for a latch, which writes its states first), the sleep pins, the capacitance of an
/// output that floats, the four constraint searches of a latch, and the input pins' own energy. A
/// passive cell takes its leakage alone, where it has constant outputs.
pub fn planned_runs(spec: &CellSpec, config: &Config) -> Result<usize, String> {
    let constants = spec.constant_outputs()?;
    if spec.behaviour == Behaviour::Passive {
        return Ok(usize::from(!constants.is_empty()));
    }
    let arcs: usize = arcs::plan(spec, config)?
        .iter()
        .map(|a| 2 * usize::from(a.screened()) + a.grid.slews.len())
        .sum();
    let latch = latch::pins(spec).is_some();
    let leakage = if latch { 2 } else { 1 };
    let sleep = usize::from(spec.sleep.is_some());
    let floating = usize::from(spec.three_state().is_some());
    let constraints = if latch { 4 } else { 0 };
    let own = usize::from(!pins::groups(spec, config)?.is_empty());
    Ok(arcs + leakage + sleep + floating + constraints + own)
}

pub fn templates() -> Vec<(String, Template)> {
    let mut out = Vec::new();
    for grid in [arcs::awake_grid(), arcs::asleep_grid()] {
        let (n, m) = (grid.slews.len(), grid.loads.len());
        out.push((
            format!("delay_{n}x{m}"),
            Template::Delay {
                slews: grid.slews.clone(),
                loads: grid.loads.clone(),
            },
        ));
        out.push((
            format!("energy_{n}x{m}"),
            Template::Energy {
                slews: grid.slews.clone(),
                loads: grid.loads.clone(),
            },
        ));
    }
    out.push((pins::template(), Template::Passive { slews: pins::slews() }));
    let c = arcs::constraint_slews();
    out.push((
        format!("constraint_{}x{}", c.len(), c.len()),
        Template::Constraint {
            constrained: c.clone(),
            related: c,
        },
    ));
    out
}

pub fn library_name(corner: &Corner) -> String {
    format!("usher_{}", corner.name)
}

/// Characterises the cells at every corner of the configuration and writes one Liberty file a
/// corner. Nothing is written unless every run of every cell succeeded, and an earlier file of
/// the same name is removed first.
pub fn characterise(opts: &Options, areas: &BTreeMap<String, f64>) -> Result<Outcome, String> {
    let config = Config::load(&opts.config)?;
    let files: Vec<PathBuf> = config
        .corners
        .iter()
        .map(|c| opts.lib.join(format!("{}.lib", library_name(c))))
        .collect();
    for f in &files {
        let _ = std::fs::remove_file(f);
    }
    for cell in &opts.cells {
        let _ = std::fs::remove_file(opts.verilog.join(format!("{cell}.v")));
    }
    let specs: Vec<CellSpec> = opts.cells.iter().map(|c| cells::spec(c)).collect::<Result<_, _>>()?;
    for spec in &specs {
        if spec.simulated() {
            let netlist = opts.extracted.join(format!("{}.spice", spec.name));
            if !netlist.is_file() {
                return Err(format!(
                    "{}: no extracted netlist at {} (run signoff extract first)",
                    spec.name,
                    netlist.display()
                ));
            }
        }
    }
    let runner = Runner {
        opts,
        spiceinit: deck::spiceinit(&opts.kit)?,
        slots: Slots::new(opts.jobs),
        cost: Mutex::new(BTreeMap::new()),
        screened: Mutex::new(Vec::new()),
    };
    // One canonical copy of each extracted netlist, so that another extraction of the same layout
    // gives the same decks and the same Liberty
    let canonical_dir = opts.runs.join("netlists");
    std::fs::create_dir_all(&canonical_dir).map_err(|e| format!("cannot make {}: {e}", canonical_dir.display()))?;
    for spec in specs.iter().filter(|s| s.simulated()) {
        let source = opts.extracted.join(format!("{}.spice", spec.name));
        let text = std::fs::read_to_string(&source).map_err(|e| format!("cannot read {}: {e}", source.display()))?;
        let canonical = netlist::canonical(&text).map_err(|e| format!("{}: {e}", source.display()))?;
        crate::write::write_atomic(&canonical_dir.join(format!("{}.spice", spec.name)), canonical.as_bytes())?;
    }
    let netlist_dir = std::fs::canonicalize(&canonical_dir).unwrap_or_else(|_| canonical_dir.clone());
    let mut jobs = Vec::new();
    for corner in &config.corners {
        for spec in &specs {
            let area = *areas
                .get(spec.name)
                .ok_or_else(|| format!("no area for {}", spec.name))?;
            jobs.push((
                corner.clone(),
                Bench {
                    spec: spec.clone(),
                    corner: corner.clone(),
                    netlist: netlist_dir.join(format!("{}.spice", spec.name)),
                    kit: opts.kit.clone(),
                },
                area,
            ));
        }
    }
    let results: Vec<Result<liberty::Cell, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = jobs
            .iter()
            .map(|(_, bench, area)| {
                let (runner, config) = (&runner, &config);
                scope.spawn(move || characterise_cell(runner, bench, config, *area))
            })
            .collect();
        handles
            .into_iter()
            .map(|h| h.join().unwrap_or_else(|_| Err("a cell's thread panicked".into())))
            .collect()
    });
    let mut errors = Vec::new();
    let mut by_corner: BTreeMap<String, Vec<liberty::Cell>> = BTreeMap::new();
    for ((corner, _, _), r) in jobs.iter().zip(results) {
        match r {
            Ok(cell) => by_corner.entry(corner.name.clone()).or_default().push(cell),
            Err(e) => errors.push(e),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    let cost = runner.cost.into_inner().unwrap();
    for spec in &specs {
        let planned = planned_runs(spec, &config)?;
        for corner in &config.corners {
            let ran = cost
                .get(spec.name)
                .and_then(|c| c.runs.get(&corner.name))
                .copied()
                .unwrap_or(0);
            if ran != planned {
                return Err(format!(
                    "{} at {} took {ran} runs where {planned} were planned",
                    spec.name, corner.name
                ));
            }
        }
    }
    let mut libraries = Vec::new();
    for corner in &config.corners {
        libraries.push(liberty::Library {
            name: library_name(corner),
            corner: corner.clone(),
            thresholds: KIT_THRESHOLDS,
            templates: templates(),
            cells: by_corner.remove(&corner.name).unwrap_or_default(),
            generator: format!(
                "Generated by usher characterise from the extracted netlists at {} ({}, {} V, {} C); do not edit",
                corner.name, corner.process, corner.vdd, corner.temp
            ),
        });
    }
    std::fs::create_dir_all(&opts.lib).map_err(|e| format!("cannot make {}: {e}", opts.lib.display()))?;
    let typical = libraries
        .iter()
        .find(|l| l.corner.process == "tt")
        .ok_or("no corner of process tt, so the Verilog views have no typical Liberty")?;
    let mut views = Vec::new();
    for cell in &typical.cells {
        let source = opts.models.join(cell.name.as_str()).join(format!("{}.v", cell.name));
        let model = std::fs::read_to_string(&source).map_err(|e| format!("cannot read {}: {e}", source.display()))?;
        let name = format!("cells/{0}/{0}.v", cell.name);
        views.push((
            opts.verilog.join(format!("{}.v", cell.name)),
            verilog::view(&model, cell, &name)?,
        ));
    }
    for (lib, file) in libraries.iter().zip(&files) {
        crate::write::write_atomic(file, lib.text()?.as_bytes())?;
    }
    std::fs::create_dir_all(&opts.verilog).map_err(|e| format!("cannot make {}: {e}", opts.verilog.display()))?;
    let mut written = files.clone();
    for (path, text) in views {
        crate::write::write_atomic(&path, text.as_bytes())?;
        written.push(path);
    }
    let mut screened = runner.screened.into_inner().unwrap();
    screened.sort_by(|a, b| (&a.cell, &a.corner, &a.arc).cmp(&(&b.cell, &b.corner, &b.arc)));
    Ok(Outcome {
        libraries,
        files: written,
        cost,
        screened,
    })
}

pub fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

pub fn kit_from_env() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let kit = Path::new(&root).join("ihp-sg13g2");
    if !kit.is_dir() {
        return Err(format!("no ihp-sg13g2 kit under {root}"));
    }
    Ok(kit)
}
