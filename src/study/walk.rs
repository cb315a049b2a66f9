use super::cells::{Kind, Levels, StudyCell};
use crate::characterise::logic::Expr;

/// One window of the walk: the inputs are set to each of `starts` in turn, then `pin` rises and
/// falls. `rise` and `fall` give the output edge that each of the pin's edges must make (true for
/// a rising output), or None where the output holds.
#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub starts: Vec<Levels>,
    pub pin: String,
    pub rise: Option<bool>,
    pub fall: Option<bool>,
    /// Whether the arc is a routing (data) arc.
    pub data: bool,
}

/// States of `others` in Gray-code order, so that neighbouring states differ in one pin.
pub fn gray_states(others: &[String]) -> Vec<Levels> {
    let n = others.len();
    (0u32..1 << n)
        .map(|i| {
            let g = i ^ (i >> 1);
            others
                .iter()
                .enumerate()
                .map(|(bit, pin)| (pin.clone(), g >> bit & 1 == 1))
                .collect()
        })
        .collect()
}

/// Every window of a cell's walk: for a combinational cell each input with every side state
/// that makes the output follow it, for a latch its data arc and both enable arcs.
pub fn windows(cell: &StudyCell) -> Result<Vec<Window>, String> {
    match &cell.kind {
        Kind::Latch { data, enable, .. } => {
            let levels = |d: bool, e: bool| -> Levels { [(data.clone(), d), (enable.clone(), e)].into_iter().collect() };
            Ok(vec![
                Window {
                    starts: vec![levels(false, true)],
                    pin: data.clone(),
                    rise: Some(true),
                    fall: Some(false),
                    data: true,
                },
                // The enable falls before the data moves, so the latch holds 0 while D rises
                Window {
                    starts: vec![levels(false, false), levels(true, false)],
                    pin: enable.clone(),
                    rise: Some(true),
                    fall: None,
                    data: false,
                },
                Window {
                    starts: vec![levels(false, false)],
                    pin: enable.clone(),
                    rise: Some(false),
                    fall: None,
                    data: false,
                },
            ])
        }
        Kind::Inverter | Kind::Driver | Kind::Mux { .. } => {
            let function = Expr::parse(
                cell.function
                    .as_deref()
                    .ok_or_else(|| format!("{} has no function", cell.name))?,
            )?;
            let mut out = Vec::new();
            for pin in &cell.inputs {
                let others: Vec<String> = cell.inputs.iter().filter(|p| *p != pin).cloned().collect();
                for side in gray_states(&others) {
                    let mut low = side.clone();
                    low.insert(pin.clone(), false);
                    let mut high = side.clone();
                    high.insert(pin.clone(), true);
                    let (f0, f1) = (function.eval(&low)?, function.eval(&high)?);
                    if f0 == f1 {
                        continue;
                    }
                    out.push(Window {
                        starts: vec![low],
                        pin: pin.clone(),
                        rise: Some(f1),
                        fall: Some(f0),
                        data: cell.is_data(pin),
                    });
                }
            }
            if out.is_empty() {
                return Err(format!("{} has no input that moves its output", cell.name));
            }
            Ok(out)
        }
    }
}

/// The pins whose levels differ between two states.
pub fn moved(before: &Levels, after: &Levels) -> Vec<String> {
    after
        .iter()
        .filter(|(pin, level)| before.get(*pin) != Some(level))
        .map(|(pin, _)| pin.clone())
        .collect()
}

/// One input event of the walk: the levels from then on and the pins that moved.
#[derive(Clone, Debug, PartialEq)]
pub struct Event {
    pub levels: Levels,
    pub moved: Vec<String>,
}

/// The walk's events in order, window by window: each window's starts, its pin's rise and its
/// pin's fall. `first[w]` is the index of window w's first event, and the walk begins at the
/// levels of the first window's first start.
pub fn events(windows: &[Window]) -> (Vec<Event>, Vec<usize>) {
    let mut out = Vec::new();
    let mut first = Vec::new();
    let mut now = windows.first().and_then(|w| w.starts.first()).cloned().unwrap_or_default();
    let mut push = |levels: Levels, out: &mut Vec<Event>| {
        let moved = moved(&now, &levels);
        now = levels.clone();
        out.push(Event { levels, moved });
    };
    for w in windows {
        first.push(out.len());
        for s in &w.starts {
            push(s.clone(), &mut out);
        }
        let mut up = w.starts.last().cloned().unwrap_or_default();
        up.insert(w.pin.clone(), true);
        push(up.clone(), &mut out);
        let mut down = up;
        down.insert(w.pin.clone(), false);
        push(down, &mut out);
    }
    (out, first)
}

/// Times of every event and of the walk's end, given each event's gap to the next one.
pub fn times(gaps: &[f64]) -> Vec<f64> {
    let mut t = vec![0.0];
    for g in gaps {
        let last = *t.last().unwrap();
        t.push(last + g);
    }
    t
}

/// A small fixed-seed generator (xorshift64*), so the random vectors are the same on every machine.
pub struct Random(u64);

impl Random {
    /// The seed is spread by one splitmix64 step first, so that every seed gives its own stream.
    pub fn new(seed: u64) -> Random {
        let mut z = seed.wrapping_add(0x9e37_79b9_7f4a_7c15);
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        Random((z ^ (z >> 31)).max(1))
    }

    pub fn next(&mut self) -> u64 {
        self.0 ^= self.0 >> 12;
        self.0 ^= self.0 << 25;
        self.0 ^= self.0 >> 27;
        self.0.wrapping_mul(0x2545_f491_4f6c_dd1d)
    }

    pub fn bit(&mut self) -> bool {
        self.next() >> 63 == 1
    }
}

/// The seed of the dynamic-power vectors.
pub const SEED: u64 = 2024;

/// Vectors of the dynamic-power run: every input a new random value at each vector.
pub fn random_vectors(inputs: &[String], count: usize, seed: u64) -> Vec<Levels> {
    let mut random = Random::new(seed);
    (0..count)
        .map(|_| inputs.iter().map(|p| (p.clone(), random.bit())).collect())
        .collect()
}
