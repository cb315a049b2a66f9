use crate::study::timing::{Lookup, Table};

/// One row of a path in OpenSTA's report, fields slew, cap and input pins.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    /// The load on a driving pin; input pins have none.
    pub cap: Option<f64>,
    pub slew: f64,
    pub delay: f64,
    pub time: f64,
    pub rise: bool,
    pub pin: String,
    /// The cell of the pin's instance, or `in` and `out` for ports.
    pub owner: String,
}

/// The longest path of one corner, times in ns and loads in pF as the report gives them.
#[derive(Clone, Debug, PartialEq)]
pub struct Path {
    pub start: String,
    pub end: String,
    pub corner: String,
    pub rows: Vec<Row>,
    pub arrival: f64,
}

/// One cell arc of a path, from the input pin's row to the output pin's row of one instance.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub from: String,
    pub to: String,
    pub rise: bool,
    pub slew: f64,
    pub load: f64,
    pub delay: f64,
}

/// The largest gap between a row's time and its predecessor's time plus its delay, left by the
/// report's four decimals.
const ROUNDING: f64 = 2.5e-4;

fn number(word: &str, line: &str, file: &str) -> Result<f64, String> {
    word.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .ok_or_else(|| format!("{file}: unparsed line \"{line}\""))
}

fn row(line: &str, file: &str) -> Result<Row, String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let Some(edge) = words.iter().position(|w| *w == "^" || *w == "v") else {
        return Err(format!("{file}: unparsed line \"{line}\""));
    };
    let values: Vec<f64> = words[..edge].iter().map(|w| number(w, line, file)).collect::<Result<_, _>>()?;
    let (cap, slew, delay, time) = match values.as_slice() {
        [cap, slew, delay, time] => (Some(*cap), *slew, *delay, *time),
        [slew, delay, time] => (None, *slew, *delay, *time),
        _ => return Err(format!("{file}: unparsed line \"{line}\"")),
    };
    let [pin, owner] = &words[edge + 1..] else {
        return Err(format!("{file}: unparsed line \"{line}\""));
    };
    let Some(owner) = owner.strip_prefix('(').and_then(|o| o.strip_suffix(')')) else {
        return Err(format!("{file}: unparsed line \"{line}\""));
    };
    Ok(Row {
        cap,
        slew,
        delay,
        time,
        rise: words[edge] == "^",
        pin: pin.to_string(),
        owner: owner.to_string(),
    })
}

/// Reads the one path of a `report_checks -path_delay max -fields {slew cap input_pins}` report.
/// A report with no path, a second path, or any line it does not know is refused.
pub fn parse(text: &str, file: &str) -> Result<Path, String> {
    if text.lines().any(|l| l.trim() == "No paths found.") {
        return Err(format!("{file}: the report has no path"));
    }
    let (mut start, mut end, mut corner, mut arrival) = (None, None, None, None);
    let mut rows = Vec::new();
    let mut header = false;
    let mut rules = 0;
    for line in text.lines() {
        let trimmed = line.trim();
        let field = |key: &str| trimmed.strip_prefix(key).map(|v| v.trim().to_string());
        if trimmed.is_empty() || trimmed == "(Path is unconstrained)" {
            continue;
        }
        if let Some(v) = field("Startpoint:") {
            if start.is_some() {
                return Err(format!("{file}: the report holds more than one path"));
            }
            start = v.split_whitespace().next().map(String::from);
        } else if let Some(v) = field("Endpoint:") {
            end = v.split_whitespace().next().map(String::from);
        } else if let Some(v) = field("Corner:") {
            corner = Some(v);
        } else if field("Path Group:").is_some() || field("Path Type:").is_some() {
        } else if trimmed.split_whitespace().collect::<Vec<_>>() == ["Cap", "Slew", "Delay", "Time", "Description"] {
            header = true;
        } else if trimmed.chars().all(|c| c == '-') {
            rules += 1;
        } else if let Some(v) = trimmed.strip_suffix("data arrival time") {
            arrival = Some(number(v.trim(), line, file)?);
        } else if header && rules == 1 && arrival.is_none() {
            rows.push(row(line, file)?);
        } else {
            return Err(format!("{file}: unparsed line \"{line}\""));
        }
    }
    let (Some(start), Some(end), Some(corner), Some(arrival)) = (start, end, corner, arrival) else {
        return Err(format!("{file}: the report lacks its start, end, corner or arrival time"));
    };
    if !header || rows.len() < 2 {
        return Err(format!("{file}: the report holds no path of two pins or more"));
    }
    for pair in rows.windows(2) {
        if (pair[0].time + pair[1].delay - pair[1].time).abs() > ROUNDING {
            return Err(format!("{file}: the time at {} is not the time before it plus its delay", pair[1].pin));
        }
    }
    if (rows[rows.len() - 1].time - arrival).abs() > ROUNDING {
        return Err(format!("{file}: the arrival time is not the last pin's time"));
    }
    Ok(Path {
        start,
        end,
        corner,
        rows,
        arrival,
    })
}

/// The cell arcs of a path; a row of another instance between two pins of one cell is refused.
pub fn stages(path: &Path) -> Result<Vec<Stage>, String> {
    let split = |pin: &str| pin.rsplit_once('/').map(|(i, p)| (i.to_string(), p.to_string()));
    let mut out = Vec::new();
    for pair in path.rows.windows(2) {
        let (input, output) = (&pair[0], &pair[1]);
        let (Some((a, from)), Some((b, to))) = (split(&input.pin), split(&output.pin)) else {
            continue;
        };
        if a != b {
            continue;
        }
        let Some(load) = output.cap else {
            return Err(format!("{} drives no reported load", output.pin));
        };
        if input.owner != output.owner {
            return Err(format!("{a} is reported as both {} and {}", input.owner, output.owner));
        }
        out.push(Stage {
            instance: a,
            cell: output.owner.clone(),
            from,
            to,
            rise: output.rise,
            slew: input.slew,
            load,
            delay: output.delay,
        });
    }
    if out.is_empty() {
        return Err(format!("the path from {} to {} passes through no cell", path.start, path.end));
    }
    Ok(out)
}

/// Each stage's delay beside the Liberty's at its input slew and load, awake, slowest group.
pub fn liberty_delays(stages: &[Stage], lib: &Lookup) -> Result<Vec<f64>, String> {
    stages
        .iter()
        .map(|s| {
            let table = if s.rise { Table::CellRise } else { Table::CellFall };
            lib.worst(&s.cell, &s.to, &s.from, &[table], s.slew, s.load, Some("SLEEP"))
        })
        .collect()
}

/// How far a stage's reported delay may lie from the Liberty's at its slew and load. OpenSTA
/// times a gate into the effective capacitance of its routed net, a little under the total load
/// that the report prints, so the bar leaves room for that and no more.
pub const STAGE_BAR: f64 = 0.05;

/// The report's path and a line for each stage; any stage off the Liberty by more than the bar,
/// in either direction, fails.
pub fn check(text: &str, file: &str, lib: &Lookup) -> Result<Vec<String>, String> {
    let path = parse(text, file)?;
    let stages = stages(&path)?;
    let expected = liberty_delays(&stages, lib)?;
    let edge = |rise: bool| if rise { "rise" } else { "fall" };
    let mut lines = vec![format!(
        "{} longest path {:.4} ns from {} to {} through {} cells",
        path.corner,
        path.arrival,
        path.start,
        path.end,
        stages.len()
    )];
    let mut misses = Vec::new();
    for (s, e) in stages.iter().zip(&expected) {
        let ratio = s.delay / e;
        lines.push(format!(
            "  {} {} {} to {} {}: {:.4} ns, Liberty {:.4} ns at {:.4} ns and {:.4} pF ({ratio:.3})",
            s.instance,
            s.cell,
            s.from,
            s.to,
            edge(s.rise),
            s.delay,
            e,
            s.slew,
            s.load
        ));
        if !(ratio.is_finite() && (ratio - 1.0).abs() <= STAGE_BAR) {
            misses.push(format!("{} {} to {} is {ratio:.3} of its Liberty delay", s.instance, s.from, s.to));
        }
    }
    if !misses.is_empty() {
        return Err(format!("{file}: {}\n{}", misses.join("; "), lines.join("\n")));
    }
    Ok(lines)
}
