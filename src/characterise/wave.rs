/// The vectors of one transient as ngspice's `wrdata` writes them under `set wr_singlescale`:
/// one row a time point, the time first and then one column a vector.
#[derive(Clone, Debug)]
pub struct Waves {
    pub names: Vec<String>,
    pub time: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl Waves {
    pub fn parse(text: &str, names: &[&str]) -> Result<Waves, String> {
        let mut time = Vec::new();
        let mut columns = vec![Vec::new(); names.len()];
        for (n, line) in text.lines().enumerate() {
            if line.trim().is_empty() {
                continue;
            }
            let values: Vec<f64> = line
                .split_whitespace()
                .map(|v| v.parse::<f64>())
                .collect::<Result<_, _>>()
                .map_err(|_| format!("line {} of the waveform does not parse: {}", n + 1, line.trim()))?;
            if values.iter().any(|v| !v.is_finite()) {
                return Err(format!(
                    "line {} of the waveform holds a value that is not finite: {}",
                    n + 1,
                    line.trim()
                ));
            }
            if values.len() != names.len() + 1 {
                return Err(format!(
                    "line {} of the waveform has {} numbers where {} were written: {}",
                    n + 1,
                    values.len(),
                    names.len() + 1,
                    line.trim()
                ));
            }
            if let Some(last) = time.last()
                && values[0] < *last
            {
                return Err(format!("line {} of the waveform goes back in time", n + 1));
            }
            time.push(values[0]);
            for (c, v) in columns.iter_mut().zip(&values[1..]) {
                c.push(*v);
            }
        }
        if time.len() < 2 {
            return Err("the waveform has fewer than two time points".into());
        }
        Ok(Waves {
            names: names.iter().map(|s| s.to_string()).collect(),
            time,
            columns,
        })
    }

    pub fn column(&self, name: &str) -> Result<&[f64], String> {
        self.names
            .iter()
            .position(|n| n == name)
            .map(|i| self.columns[i].as_slice())
            .ok_or_else(|| format!("the waveform has no vector {name}"))
    }

    pub fn end(&self) -> f64 {
        *self.time.last().unwrap()
    }
}

/// The first time within [from, to] at which the signal passes `level` going the way of `edge`,
/// interpolated linearly between time points.
pub fn crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, from: f64, to: f64) -> Option<f64> {
    let above = |v: f64| v >= level;
    for i in 1..time.len() {
        if time[i] < from {
            continue;
        }
        if time[i - 1] > to {
            break;
        }
        let (a, b) = (values[i - 1], values[i]);
        let passes = match edge {
            Edge::Rise => !above(a) && above(b),
            Edge::Fall => above(a) && !above(b),
        };
        if passes {
            let t = time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1]);
            if t >= from && t <= to {
                return Some(t);
            }
        }
    }
    None
}

/// The signal's value at time t, interpolated linearly.
pub fn value_at(time: &[f64], values: &[f64], t: f64) -> f64 {
    if t <= time[0] {
        return values[0];
    }
    let i = time.partition_point(|x| *x < t);
    if i >= time.len() {
        return *values.last().unwrap();
    }
    let (t0, t1) = (time[i - 1], time[i]);
    if t1 == t0 {
        return values[i];
    }
    values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)
}

/// The trapezoidal integral of the signal over [from, to].
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> f64 {
    if to <= from {
        return 0.0;
    }
    let mut points = vec![(from, value_at(time, values, from))];
    for (t, v) in time.iter().zip(values) {
        if *t > from && *t < to {
            points.push((*t, *v));
        }
    }
    points.push((to, value_at(time, values, to)));
    points
        .windows(2)
        .map(|w| 0.5 * (w[0].1 + w[1].1) * (w[1].0 - w[0].0))
        .sum()
}

/// Thresholds as shares of the supply: delay from `delay` on the input to `delay` on the output,
/// slew from `lower` to `upper`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub delay: f64,
    pub lower: f64,
    pub upper: f64,
}

pub const KIT_THRESHOLDS: Thresholds = Thresholds {
    delay: 0.5,
    lower: 0.2,
    upper: 0.8,
};

/// A straight ramp whose lower-to-upper time is `slew`, as a PWL edge from rail to rail.
pub fn ramp_time(slew: f64, th: Thresholds) -> f64 {
    slew / (th.upper - th.lower)
}

/// Delay and transition of one output edge caused by one input edge, both within [from, to].
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeTiming {
    pub input_at: f64,
    pub output_at: f64,
    pub delay: f64,
    pub transition: f64,
}

pub fn edge_timing(
    time: &[f64],
    input: &[f64],
    input_edge: Edge,
    output: &[f64],
    output_edge: Edge,
    vdd: f64,
    th: Thresholds,
    from: f64,
    to: f64,
) -> Result<EdgeTiming, String> {
    timing_of(time, input, input_edge, output, output_edge, vdd, th, from, to, false)
}

/// As `edge_timing`, but the output may pass its mid-point before the input does, so the delay
/// may be negative: a three-state output's sleep devices turn on early in a slow sleep edge.
pub fn early_edge_timing(
    time: &[f64],
    input: &[f64],
    input_edge: Edge,
    output: &[f64],
    output_edge: Edge,
    vdd: f64,
    th: Thresholds,
    from: f64,
    to: f64,
) -> Result<EdgeTiming, String> {
    timing_of(time, input, input_edge, output, output_edge, vdd, th, from, to, true)
}

fn timing_of(
    time: &[f64],
    input: &[f64],
    input_edge: Edge,
    output: &[f64],
    output_edge: Edge,
    vdd: f64,
    th: Thresholds,
    from: f64,
    to: f64,
    early: bool,
) -> Result<EdgeTiming, String> {
    let input_at = crossing(time, input, th.delay * vdd, input_edge, from, to).ok_or_else(|| {
        format!(
            "the input never {}s through {:.0} % in its window",
            input_edge.name(),
            th.delay * 100.0
        )
    })?;
    let output_from = if early { from } else { input_at };
    let output_at = crossing(time, output, th.delay * vdd, output_edge, output_from, to).ok_or_else(|| {
        format!(
            "the output never {}s through {:.0} % within its window",
            output_edge.name(),
            th.delay * 100.0
        )
    })?;
    let (first, second) = match output_edge {
        Edge::Rise => (th.lower, th.upper),
        Edge::Fall => (th.upper, th.lower),
    };
    // The slew's first threshold may be passed before the input's own mid-point
    let t1 = crossing(time, output, first * vdd, output_edge, from, output_at)
        .ok_or_else(|| format!("the output never passes {:.0} % in its window", first * 100.0))?;
    let t2 = crossing(time, output, second * vdd, output_edge, output_at, to)
        .ok_or_else(|| format!("the output never reaches {:.0} % within its window", second * 100.0))?;
    Ok(EdgeTiming {
        input_at,
        output_at,
        delay: output_at - input_at,
        transition: t2 - t1,
    })
}
