use std::path::Path;

use liberty_db::DefaultCtx;

use crate::characterise::logic::{Expr, State};

type Library = liberty_db::Library<DefaultCtx>;

/// A Liberty file read for its tables: times in ns, loads in pF, energies in pJ.
pub struct Lookup {
    lib: Library,
    file: String,
}

/// A two-dimensional table: index_1 the input slew, index_2 the load. A table with no index_2
/// depends on the slew alone.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<f64>,
}

impl Grid {
    /// Bilinear interpolation, extrapolating from the outermost two points of an index.
    pub fn at(&self, slew: f64, load: f64) -> Result<f64, String> {
        let columns = self.index_2.len().max(1);
        if self.index_1.is_empty() || self.values.len() != self.index_1.len() * columns {
            return Err(format!(
                "a table of {} values has indices of {} and {}",
                self.values.len(),
                self.index_1.len(),
                self.index_2.len()
            ));
        }
        let (i, u) = bracket(&self.index_1, slew);
        let value = |row: usize| -> f64 {
            if self.index_2.is_empty() {
                return self.values[row];
            }
            let (j, v) = bracket(&self.index_2, load);
            let base = row * columns;
            if self.index_2.len() == 1 {
                return self.values[base];
            }
            self.values[base + j] * (1.0 - v) + self.values[base + j + 1] * v
        };
        if self.index_1.len() == 1 {
            return Ok(value(0));
        }
        Ok(value(i) * (1.0 - u) + value(i + 1) * u)
    }
}

impl Grid {
    /// The value at an index point of both indices, read without interpolation.
    pub fn entry(&self, first: f64, second: f64) -> Result<f64, String> {
        let find = |index: &[f64], x: f64, which: &str| {
            index
                .iter()
                .position(|v| (v - x).abs() <= 1e-9 * x.abs().max(1.0))
                .ok_or_else(|| format!("{x} is no point of the table's {which} ({index:?})"))
        };
        let i = find(&self.index_1, first, "index_1")?;
        let j = find(&self.index_2, second, "index_2")?;
        if self.values.len() != self.index_1.len() * self.index_2.len() {
            return Err(format!(
                "a table of {} values has indices of {} and {}",
                self.values.len(),
                self.index_1.len(),
                self.index_2.len()
            ));
        }
        Ok(self.values[i * self.index_2.len() + j])
    }
}

/// The lower index of the pair around x and the fraction of the way to the upper one.
fn bracket(index: &[f64], x: f64) -> (usize, f64) {
    if index.len() < 2 {
        return (0, 0.0);
    }
    let i = index.windows(2).position(|w| x <= w[1]).unwrap_or(index.len() - 2);
    let (a, b) = (index[i], index[i + 1]);
    (i, if b == a { 0.0 } else { (x - a) / (b - a) })
}

/// Which of a timing group's tables to read.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Table {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

/// An arc's group is awake when its `when` is absent or holds the SLEEP pin low.
fn awake(when: Option<String>, sleep: Option<&str>) -> bool {
    let (Some(when), Some(sleep)) = (when, sleep) else {
        return true;
    };
    let bytes = when.as_bytes();
    let word = |c: u8| c.is_ascii_alphanumeric() || c == b'_';
    let mut start = 0;
    while let Some(found) = when[start..].find(sleep) {
        let at = start + found;
        let end = at + sleep.len();
        let whole = (at == 0 || !word(bytes[at - 1])) && (end == bytes.len() || !word(bytes[end]));
        if whole {
            return at > 0 && bytes[at - 1] == b'!';
        }
        start = end;
    }
    true
}

fn power_grid(t: &liberty_db::table::TableLookUp<DefaultCtx>) -> Grid {
    Grid {
        index_1: t.index_1.clone(),
        index_2: t.index_2.clone(),
        values: t.values.inner.clone(),
    }
}

/// A group from `related` that applies while the cell is awake.
fn wanted(group_pin: &str, when: Option<String>, related: &str, sleep: Option<&str>) -> bool {
    group_pin.trim_matches('"') == related && awake(when, sleep)
}

impl Lookup {
    pub fn read(path: &Path) -> Result<Lookup, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        Lookup::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, file: &str) -> Result<Lookup, String> {
        let lib = Library::parse_lib(text, None).map_err(|e| format!("{file}: {e}"))?;
        Ok(Lookup {
            lib,
            file: file.to_string(),
        })
    }

    fn cell(&self, cell: &str) -> Result<&liberty_db::Cell<DefaultCtx>, String> {
        self.lib
            .cell
            .get(cell)
            .ok_or_else(|| format!("{} has no cell {cell}", self.file))
    }

    fn pin(&self, cell: &str, pin: &str) -> Result<&liberty_db::Pin<DefaultCtx>, String> {
        self.cell(cell)?
            .pin
            .iter()
            .find(|p| p.name == pin)
            .ok_or_else(|| format!("{} has no pin {pin} on {cell}", self.file))
    }

    /// The cell's area in um2.
    pub fn area(&self, cell: &str) -> Result<f64, String> {
        self.cell(cell)?
            .area
            .ok_or_else(|| format!("{}: {cell} has no area", self.file))
    }

    pub fn capacitance(&self, cell: &str, pin: &str) -> Result<f64, String> {
        self.pin(cell, pin)?
            .capacitance
            .ok_or_else(|| format!("{}: {cell}.{pin} has no capacitance", self.file))
    }

    /// Every table of one kind from `related` to `output`, awake (sleep names the cell's SLEEP pin).
    pub fn timing_grids(
        &self,
        cell: &str,
        output: &str,
        related: &str,
        table: Table,
        sleep: Option<&str>,
    ) -> Result<Vec<Grid>, String> {
        let mut grids = Vec::new();
        for t in &self.pin(cell, output)?.timing {
            if !wanted(&t.related_pin.to_string(), t.when.as_ref().map(|w| w.to_string()), related, sleep) {
                continue;
            }
            let found = match table {
                Table::CellRise => &t.cell_rise,
                Table::CellFall => &t.cell_fall,
                Table::RiseTransition => &t.rise_transition,
                Table::FallTransition => &t.fall_transition,
            };
            if let Some(g) = found {
                grids.push(Grid {
                    index_1: g.index_1.clone(),
                    index_2: g.index_2.clone(),
                    values: g.values.clone(),
                });
            }
        }
        if grids.is_empty() {
            return Err(format!("{}: {cell} has no {table:?} table from {related} to {output}", self.file));
        }
        Ok(grids)
    }

    /// The awake constraint table of `pin` against `related`: `kind` is the timing type
    /// (setup_falling, hold_falling), `rise` picks rise_constraint, D rising. index_1 is the
    /// constrained pin's slew and index_2 the related pin's. No table or more than one is an error.
    pub fn constraint(
        &self,
        cell: &str,
        pin: &str,
        related: &str,
        kind: &str,
        rise: bool,
        sleep: Option<&str>,
    ) -> Result<Grid, String> {
        let mut grids = Vec::new();
        for t in &self.pin(cell, pin)?.timing {
            if t.timing_type.map(|k| k.to_string()).as_deref() != Some(kind)
                || !wanted(&t.related_pin.to_string(), t.when.as_ref().map(|w| w.to_string()), related, sleep)
            {
                continue;
            }
            let table = if rise { &t.rise_constraint } else { &t.fall_constraint };
            if let Some(g) = table {
                grids.push(Grid {
                    index_1: g.index_1.clone(),
                    index_2: g.index_2.clone(),
                    values: g.values.clone(),
                });
            }
        }
        let what = format!("{kind} {} table of {cell}.{pin} against {related}", if rise { "rise" } else { "fall" });
        match grids.len() {
            0 => Err(format!("{} has no awake {what}", self.file)),
            1 => Ok(grids.pop().unwrap()),
            n => Err(format!("{} has {n} awake {what}s", self.file)),
        }
    }

    /// The largest of every awake table of one kind from `related` to `output` at one point.
    pub fn worst(
        &self,
        cell: &str,
        output: &str,
        related: &str,
        tables: &[Table],
        slew: f64,
        load: f64,
        sleep: Option<&str>,
    ) -> Result<f64, String> {
        if tables.is_empty() {
            return Err(format!("no table asked from {related} to {output} of {cell}"));
        }
        let mut worst = f64::NEG_INFINITY;
        for table in tables {
            for g in self.timing_grids(cell, output, related, *table, sleep)? {
                worst = worst.max(g.at(slew, load)?);
            }
        }
        Ok(worst)
    }

    /// The internal energy of `output` rising (or falling) from `related`, the mean of its
    /// awake groups at one point.
    pub fn arc_energy(
        &self,
        cell: &str,
        output: &str,
        related: &str,
        rise: bool,
        slew: f64,
        load: f64,
        sleep: Option<&str>,
    ) -> Result<f64, String> {
        let mut found = Vec::new();
        for p in &self.pin(cell, output)?.internal_power {
            if !wanted(&p.related_pin.to_string(), p.when.as_ref().map(|w| w.to_string()), related, sleep) {
                continue;
            }
            let table = if rise { &p.rise_power } else { &p.fall_power };
            if let Some(t) = table {
                let grid = power_grid(t);
                found.push(grid.at(slew, load)?);
            }
        }
        if found.is_empty() {
            return Err(format!("{}: {cell} has no internal power from {related} to {output}", self.file));
        }
        Ok(found.iter().sum::<f64>() / found.len() as f64)
    }

    /// The energy of an input pin's own edge at the levels of the cell's inputs, as a power tool
    /// reads it: the groups whose `when` holds there, or where none does, the groups without a
    /// `when`, the mean of them at the slew; None where no group applies.
    pub fn pin_energy(&self, cell: &str, pin: &str, rise: bool, slew: f64, levels: &State) -> Result<Option<f64>, String> {
        let (mut held, mut plain) = (Vec::new(), Vec::new());
        for p in &self.pin(cell, pin)?.internal_power {
            let table = if rise { &p.rise_power } else { &p.fall_power };
            let Some(t) = table else { continue };
            let value = power_grid(t).at(slew, 0.0)?;
            match &p.when {
                Some(w) => {
                    let text = w.to_string();
                    let holds = Expr::parse(&text)
                        .and_then(|e| e.eval(levels))
                        .map_err(|e| format!("{}: {cell}.{pin} internal_power when {text:?}: {e}", self.file))?;
                    if holds {
                        held.push(value);
                    }
                }
                None => plain.push(value),
            }
        }
        let found = if held.is_empty() { plain } else { held };
        Ok((!found.is_empty()).then(|| found.iter().sum::<f64>() / found.len() as f64))
    }
}
