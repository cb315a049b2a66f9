use std::str::FromStr;

use liberty_db::biodivine_lib_bdd::BddVariableSet;
use liberty_db::cell::{LeakagePower, PgPin, PgType};
use liberty_db::expression::SdfExpression;
use liberty_db::internal_power::InternalPower;
use liberty_db::library::{DelayModel, OperatingConditions, VoltageMap};
use liberty_db::pin::Direction;
use liberty_db::table::{TableLookUp, TableTemple, Values, Variable};
use liberty_db::timing::TimingType as LibTimingType;
use liberty_db::timing::{TimingSenseType, TimingTableLookUp};
use liberty_db::{DefaultCtx, Pin, Timing as LibTiming, units};

use super::config::Corner;
use super::wave::Thresholds;

type C = DefaultCtx;

/// A lookup table in Liberty units: times in ns, loads in pF, energies in pJ.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i][j] belongs to index_1[i] and index_2[j]
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn at(&self, i: usize, j: usize) -> f64 {
        self.values[i][j]
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    fn name(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    RisingEdge,
    SetupFalling,
    HoldFalling,
    /// From z to 0 (cell_fall) or to 1 (cell_rise)
    ThreeStateEnable,
    /// From 0 to z (cell_rise) or from 1 to z (cell_fall)
    ThreeStateDisable,
}

impl TimingType {
    fn name(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
            TimingType::SetupFalling => "setup_falling",
            TimingType::HoldFalling => "hold_falling",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
        }
    }
}

/// A delay arc of an output pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub when: Option<String>,
    pub sense: Sense,
    pub kind: TimingType,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// A setup or hold constraint of an input pin: rise for the input's rising edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Constraint {
    pub related_pin: String,
    pub when: Option<String>,
    pub kind: TimingType,
    pub rise: Table,
    pub fall: Table,
}

/// Energy of an output's rising and falling edge caused by a related pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Power {
    pub related_pin: String,
    pub when: Option<String>,
    pub rise: Table,
    pub fall: Table,
}

/// Energy of an input pin's own rising and falling edge under `when`, where the output stands:
/// tables of the input slew alone (index_2 empty).
#[derive(Clone, Debug, PartialEq)]
pub struct PinPower {
    pub when: Option<String>,
    pub rise: Table,
    pub fall: Table,
}

#[derive(Clone, Debug, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition: f64,
    pub clock: bool,
    pub constraints: Vec<Constraint>,
    pub power: Vec<PinPower>,
}

impl InputPin {
    pub fn capacitance(&self) -> f64 {
        0.5 * (self.rise_capacitance + self.fall_capacitance)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    /// The condition under which the output floats; such a pin must have a capacitance.
    pub three_state: Option<String>,
    /// pF, the output's own capacitance with its driver off
    pub capacitance: Option<f64>,
    /// pF; none for a constant output, which has no arc
    pub max_capacitance: Option<f64>,
    pub timing: Vec<Timing>,
    pub power: Vec<Power>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    /// Empty for the one state of a cell with no input
    pub when: String,
    /// pW
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Latch {
    pub enable: String,
    pub data_in: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    /// um2
    pub area: f64,
    pub leakage: Vec<Leakage>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub latch: Option<Latch>,
    /// Lines of the cell's description that go into the file as a comment.
    pub notes: Vec<String>,
}

impl Cell {
    /// The mean over every leakage state, in pW.
    pub fn cell_leakage_power(&self) -> Option<f64> {
        if self.leakage.is_empty() {
            return None;
        }
        Some(self.leakage.iter().map(|l| l.value).sum::<f64>() / self.leakage.len() as f64)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    pub corner: Corner,
    pub thresholds: Thresholds,
    pub templates: Vec<(String, Template)>,
    pub cells: Vec<Cell>,
    /// The line that says what wrote the file.
    pub generator: String,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Template {
    Delay { slews: Vec<f64>, loads: Vec<f64> },
    Energy { slews: Vec<f64>, loads: Vec<f64> },
    /// An input pin's own energy, over its slew alone
    Passive { slews: Vec<f64> },
    Constraint { constrained: Vec<f64>, related: Vec<f64> },
}

/// The version of liberty-db that formats the file, named in its header.
const WRITER: &str = "written with liberty-db 0.17.5";

/// A number as the file holds it: rounded to six significant digits, so that the shortest
/// text that reads back as the same f64 is short too. Liberty has no NaN or infinity.
fn round(v: f64, what: &str) -> Result<f64, String> {
    if !v.is_finite() {
        return Err(format!("{what}: {v} is not a finite number"));
    }
    let r: f64 = format!("{v:.5e}").parse().map_err(|e| format!("{what}: {e}"))?;
    // -0 would be written as -0.0
    Ok(if r == 0.0 { 0.0 } else { r })
}

fn rounded(values: &[f64], what: &str) -> Result<Vec<f64>, String> {
    values.iter().map(|v| round(*v, what)).collect()
}

/// index_1, index_2 and the values row after row, rounded.
type Flat = (Vec<f64>, Vec<f64>, Vec<f64>);

/// Checks that a table is index_1 by index_2 and gives it flat.
fn table_values(t: &Table, what: &str) -> Result<Flat, String> {
    if t.index_1.is_empty() || t.index_2.is_empty() {
        return Err(format!("{what}: a table needs both index_1 and index_2"));
    }
    if t.values.len() != t.index_1.len() || t.values.iter().any(|row| row.len() != t.index_2.len()) {
        return Err(format!(
            "{what}: the values are not {} rows of {} as index_1 and index_2 say",
            t.index_1.len(),
            t.index_2.len()
        ));
    }
    let flat: Vec<f64> = t.values.iter().flatten().copied().collect();
    Ok((
        rounded(&t.index_1, what)?,
        rounded(&t.index_2, what)?,
        rounded(&flat, what)?,
    ))
}

fn timing_table(t: &Table, what: &str) -> Result<TimingTableLookUp<C>, String> {
    let (index_1, index_2, values) = table_values(t, what)?;
    Ok(TimingTableLookUp {
        name: t.template.clone(),
        index_1,
        index_2,
        values,
        ..Default::default()
    })
}

/// A table of the input slew alone, with no index_2.
fn passive_table(t: &Table, what: &str) -> Result<TableLookUp<C>, String> {
    if t.index_1.is_empty() || !t.index_2.is_empty() {
        return Err(format!("{what}: an input pin's energy table has index_1 alone"));
    }
    if t.values.len() != 1 || t.values[0].len() != t.index_1.len() {
        return Err(format!(
            "{what}: the values are not one row of {} as index_1 says",
            t.index_1.len()
        ));
    }
    let index_1 = rounded(&t.index_1, what)?;
    let values = rounded(&t.values[0], what)?;
    let mut out = TableLookUp::<C>::default();
    out.name = t.template.clone();
    out.values = Values {
        chunk_size: values.len(),
        inner: values,
    };
    out.index_1 = index_1;
    Ok(out)
}

fn power_table(t: &Table, what: &str) -> Result<TableLookUp<C>, String> {
    let (index_1, index_2, values) = table_values(t, what)?;
    let mut out = TableLookUp::<C>::default();
    out.name = t.template.clone();
    out.values = Values {
        chunk_size: index_2.len(),
        inner: values,
    };
    out.index_1 = index_1;
    out.index_2 = index_2;
    Ok(out)
}

/// A comment for liberty-db: one that holds a line break is written as `/* .. */`, a single
/// line as `* ..`, which is no Liberty, so every comment written here has two lines at least.
fn comment(lines: &[&str], what: &str) -> Result<String, String> {
    if lines.len() < 2 {
        return Err(format!("{what}: a comment needs two lines"));
    }
    for line in lines {
        if line.contains("*/") {
            return Err(format!("{what}: {line:?} would end its comment early"));
        }
    }
    Ok(lines.join("\n"))
}

/// Pin and latch variable names: liberty-db's logic needs them free of operators.
fn check_name(name: &str, what: &str) -> Result<(), String> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!("{what}: {name:?} is not a plain pin name"));
    }
    Ok(())
}

fn inserted(fresh: bool, what: &str) -> Result<(), String> {
    if fresh {
        Ok(())
    } else {
        Err(format!("{what} is given twice"))
    }
}

const LATCH_VARIABLES: [&str; 2] = ["IQ", "IQN"];

impl Library {
    /// The library as Liberty text, formatted by liberty-db. Fails on a non-finite number, a
    /// table whose values do not fit its indices, a `when` or `function` that does not parse
    /// over the cell's pins, and on two groups that Liberty cannot tell apart (two timing
    /// groups of one pin with the same related pin, type, sense and `when`, for instance).
    pub fn text(&self) -> Result<String, String> {
        let c = &self.corner;
        let th = self.thresholds;
        let at = |what: &str| format!("library {}: {what}", self.name);
        let mut lib = liberty_db::Library::<C>::default();
        lib.name = vec![self.name.clone()];
        // The generator is the file's first line, in a comment that names liberty-db below it.
        if self.generator.contains('\n') {
            return Err(at("the generator is more than one line"));
        }
        lib.comments_this_entry()
            .or_insert(comment(&[&self.generator, WRITER], &at("generator"))?);
        lib.delay_model = DelayModel::TableLookup;
        lib.time_unit = units::TimeUnit::_1ns;
        lib.voltage_unit = units::VoltageUnit::_1V;
        lib.current_unit = Some(units::CurrentUnit::_1uA);
        lib.pulling_resistance_unit = Some(units::PullingResistanceUnit::_1kohm);
        lib.leakage_power_unit = Some(units::LeakagePowerUnit::_1pW);
        lib.capacitive_load_unit = Some(units::CapacitiveLoadUnit::PF(1.0));
        let pct = |x: f64| round(x * 100.0, &at("thresholds"));
        lib.input_threshold_pct_rise = pct(th.delay)?;
        lib.input_threshold_pct_fall = pct(th.delay)?;
        lib.output_threshold_pct_rise = pct(th.delay)?;
        lib.output_threshold_pct_fall = pct(th.delay)?;
        lib.slew_lower_threshold_pct_rise = pct(th.lower)?;
        lib.slew_lower_threshold_pct_fall = pct(th.lower)?;
        lib.slew_upper_threshold_pct_rise = pct(th.upper)?;
        lib.slew_upper_threshold_pct_fall = pct(th.upper)?;
        lib.slew_derate_from_library = 1.0;
        let vdd = round(c.vdd, &at("corner vdd"))?;
        let temp = round(c.temp, &at("corner temp"))?;
        lib.nom_process = Some(1.0);
        lib.nom_voltage = Some(vdd);
        lib.nom_temperature = Some(temp);
        let mut oc = OperatingConditions::<C>::default();
        oc.name = c.name.clone();
        oc.process = 1.0;
        oc.voltage = vdd;
        oc.temperature = temp;
        lib.operating_conditions.insert(oc);
        lib.default_operating_conditions = Some(c.name.clone());
        for (name, voltage) in [("VDD", vdd), ("VSS", 0.0)] {
            lib.voltage_map.insert(VoltageMap {
                name: name.into(),
                voltage,
            });
        }
        for (name, t) in &self.templates {
            let what = at(&format!("template {name}"));
            let (v1, v2, i1, i2) = match t {
                Template::Delay { slews, loads } => (
                    Variable::INPUT_NET_TRANSITION,
                    Some(Variable::TOTAL_OUTPUT_NET_CAPACITANCE),
                    slews,
                    Some(loads),
                ),
                Template::Energy { slews, loads } => (
                    Variable::INPUT_TRANSITION_TIME,
                    Some(Variable::TOTAL_OUTPUT_NET_CAPACITANCE),
                    slews,
                    Some(loads),
                ),
                Template::Passive { slews } => (Variable::INPUT_TRANSITION_TIME, None, slews, None),
                Template::Constraint { constrained, related } => (
                    Variable::CONSTRAINED_PIN_TRANSITION,
                    Some(Variable::RELATED_PIN_TRANSITION),
                    constrained,
                    Some(related),
                ),
            };
            let mut tt = TableTemple::<C>::default();
            tt.name = name.clone();
            tt.variable_1 = Some(v1);
            tt.variable_2 = v2;
            tt.index_1 = Some(rounded(i1, &what)?);
            tt.index_2 = i2.map(|i| rounded(i, &what)).transpose()?;
            let fresh = match t {
                Template::Energy { .. } | Template::Passive { .. } => lib.power_lut_template.insert(tt),
                _ => lib.lu_table_template.insert(tt),
            };
            inserted(fresh, &what)?;
        }
        for cell in &self.cells {
            let what = at(&format!("cell {}", cell.name));
            inserted(lib.cell.insert(cell_group(cell, &self.name)?), &what)?;
        }
        Ok(lib.to_string())
    }
}

fn cell_group(cell: &Cell, library: &str) -> Result<liberty_db::Cell<C>, String> {
    let at = |what: &str| {
        if what.is_empty() {
            format!("library {library}, cell {}", cell.name)
        } else {
            format!("library {library}, cell {}: {what}", cell.name)
        }
    };
    let mut g = liberty_db::Cell::<C>::default();
    g.name = cell.name.clone();
    if !cell.notes.is_empty() {
        let head = format!("Notes on {}:", cell.name);
        let lines: Vec<&str> = std::iter::once(head.as_str())
            .chain(cell.notes.iter().map(String::as_str))
            .collect();
        g.comments_this_entry().or_insert(comment(&lines, &at("notes"))?);
    }
    // Every name a `when` or `function` may use, before any expression is parsed.
    let mut names: Vec<&str> = Vec::new();
    let pins = cell
        .inputs
        .iter()
        .map(|p| &p.name)
        .chain(cell.outputs.iter().map(|p| &p.name));
    let latch_vars: &[&str] = if cell.latch.is_some() { &LATCH_VARIABLES } else { &[] };
    for name in pins.map(String::as_str).chain(latch_vars.iter().copied()) {
        check_name(name, &at("pin"))?;
        if names.contains(&name) {
            let cell = at("");
            return Err(format!(
                "{cell}: the name {name} is given to two pins, or to a pin and the latch"
            ));
        }
        names.push(name);
    }
    g.extra_ctx.logic_variables = BddVariableSet::new(&names);
    let expr = |g: &liberty_db::Cell<C>, text: &str, what: &str| {
        g.parse_logic_boolexpr(text)
            .map_err(|e| format!("{what}: {text:?} does not parse over the pins {names:?}: {e:?}"))
    };
    g.area = Some(round(cell.area, &at("area"))?);
    if let Some(p) = cell.cell_leakage_power() {
        g.cell_leakage_power = Some(round(p, &at("cell_leakage_power"))?);
    }
    for l in &cell.leakage {
        let what = at(&format!("leakage_power when {:?}", l.when));
        let mut lp = LeakagePower::<C>::default();
        if l.when.is_empty() {
            if !cell.inputs.is_empty() || cell.leakage.len() > 1 {
                return Err(format!("{what}: only the one state of a cell with no input goes without a when"));
            }
        } else {
            lp.when = Some(expr(&g, &l.when, &what)?);
        }
        lp.value = round(l.value, &what)?;
        inserted(g.leakage_power.insert(lp), &what)?;
    }
    for (name, pg_type) in [("VDD", PgType::PrimaryPower), ("VSS", PgType::PrimaryGround)] {
        let mut pg = PgPin::<C>::default();
        pg.name = name.into();
        pg.pg_type = pg_type;
        pg.voltage_name = name.into();
        inserted(g.pg_pin.insert(pg), &at(&format!("pg_pin {name}")))?;
    }
    if let Some(l) = &cell.latch {
        let what = at("latch");
        let mut latch = liberty_db::expression::Latch::<C>::default();
        latch.variable1 = LATCH_VARIABLES[0].into();
        latch.variable2 = LATCH_VARIABLES[1].into();
        latch.enable = Some(expr(&g, &l.enable, &what)?);
        latch.data_in = Some(expr(&g, &l.data_in, &what)?);
        inserted(g.latch.insert(latch), &what)?;
    }
    for pin in &cell.inputs {
        let at_pin = |what: &str| at(&format!("pin {}{what}", pin.name));
        let mut p = Pin::<C>::default();
        p.name = pin.name.clone();
        p.direction = Some(Direction::Input);
        if pin.clock {
            p.clock = Some(true);
        }
        p.related_power_pin = "VDD".into();
        p.related_ground_pin = "VSS".into();
        p.capacitance = Some(round(pin.capacitance(), &at_pin(" capacitance"))?);
        p.rise_capacitance = Some(round(pin.rise_capacitance, &at_pin(" rise_capacitance"))?);
        p.fall_capacitance = Some(round(pin.fall_capacitance, &at_pin(" fall_capacitance"))?);
        p.max_transition = Some(round(pin.max_transition, &at_pin(" max_transition"))?);
        for c in &pin.constraints {
            let what = at_pin(&format!(
                ", timing group {} from {}{}",
                c.kind.name(),
                c.related_pin,
                c.when.as_ref().map(|w| format!(" when {w:?}")).unwrap_or_default()
            ));
            let mut t = LibTiming::<C>::default();
            t.related_pin = c.related_pin.as_str().into();
            if let Some(w) = &c.when {
                t.when = Some(expr(&g, w, &what)?);
                let Ok(sdf) = SdfExpression::from_str(&sdf_condition(w));
                t.sdf_cond = Some(sdf);
            }
            t.timing_type = Some(timing_type(c.kind, &what)?);
            t.rise_constraint = Some(timing_table(
                &c.rise,
                &at_pin(&format!(", {} rise_constraint", c.kind.name())),
            )?);
            t.fall_constraint = Some(timing_table(
                &c.fall,
                &at_pin(&format!(", {} fall_constraint", c.kind.name())),
            )?);
            inserted(p.timing.insert(t), &what)?;
        }
        for w in &pin.power {
            let group = format!(
                ", internal_power{}",
                w.when.as_ref().map(|w| format!(" when {w:?}")).unwrap_or_default()
            );
            let what = at_pin(&group);
            let mut ip = InternalPower::<C>::default();
            if let Some(when) = &w.when {
                ip.when = Some(expr(&g, when, &what)?);
            }
            ip.rise_power = Some(passive_table(&w.rise, &at_pin(&format!("{group}, rise_power")))?);
            ip.fall_power = Some(passive_table(&w.fall, &at_pin(&format!("{group}, fall_power")))?);
            inserted(p.internal_power.insert(ip), &what)?;
        }
        inserted(g.pin.insert(p), &at_pin(""))?;
    }
    for pin in &cell.outputs {
        let at_pin = |what: &str| at(&format!("pin {}{what}", pin.name));
        let mut p = Pin::<C>::default();
        p.name = pin.name.clone();
        p.direction = Some(Direction::Output);
        p.related_power_pin = "VDD".into();
        p.related_ground_pin = "VSS".into();
        p.function = Some(expr(&g, &pin.function, &at_pin(" function"))?);
        if let Some(t) = &pin.three_state {
            p.three_state = Some(expr(&g, t, &at_pin(" three_state"))?);
            if !pin.capacitance.is_some_and(|c| c > 0.0) {
                return Err(at_pin(
                    ": a three-state output needs a capacitance above zero, since it loads a shared net",
                ));
            }
        }
        if let Some(c) = pin.capacitance {
            p.capacitance = Some(round(c, &at_pin(" capacitance"))?);
        }
        if let Some(c) = pin.max_capacitance {
            p.max_capacitance = Some(round(c, &at_pin(" max_capacitance"))?);
        }
        for t in &pin.timing {
            let arc = format!(
                ", timing group {} {} from {}{}",
                t.sense.name(),
                t.kind.name(),
                t.related_pin,
                t.when.as_ref().map(|w| format!(" when {w:?}")).unwrap_or_default()
            );
            let what = at_pin(&arc);
            let table = |name: &str, table: &Table| timing_table(table, &at_pin(&format!("{arc}, {name}")));
            let mut g_t = LibTiming::<C>::default();
            g_t.related_pin = t.related_pin.as_str().into();
            if let Some(w) = &t.when {
                g_t.when = Some(expr(&g, w, &what)?);
                let Ok(sdf) = SdfExpression::from_str(&sdf_condition(w));
                g_t.sdf_cond = Some(sdf);
            }
            g_t.timing_sense = Some(
                t.sense
                    .name()
                    .parse::<TimingSenseType>()
                    .map_err(|e| format!("{what}: {e}"))?,
            );
            g_t.timing_type = Some(timing_type(t.kind, &what)?);
            g_t.cell_rise = Some(table("cell_rise", &t.cell_rise)?);
            g_t.rise_transition = Some(table("rise_transition", &t.rise_transition)?);
            g_t.cell_fall = Some(table("cell_fall", &t.cell_fall)?);
            g_t.fall_transition = Some(table("fall_transition", &t.fall_transition)?);
            inserted(p.timing.insert(g_t), &what)?;
        }
        for w in &pin.power {
            let arc = format!(
                ", internal_power from {}{}",
                w.related_pin,
                w.when.as_ref().map(|w| format!(" when {w:?}")).unwrap_or_default()
            );
            let what = at_pin(&arc);
            let mut ip = InternalPower::<C>::default();
            ip.related_pin = w.related_pin.as_str().into();
            if let Some(when) = &w.when {
                ip.when = Some(expr(&g, when, &what)?);
            }
            ip.rise_power = Some(power_table(&w.rise, &at_pin(&format!("{arc}, rise_power")))?);
            ip.fall_power = Some(power_table(&w.fall, &at_pin(&format!("{arc}, fall_power")))?);
            inserted(p.internal_power.insert(ip), &what)?;
        }
        inserted(g.pin.insert(p), &at_pin(""))?;
    }
    Ok(g)
}

fn timing_type(kind: TimingType, what: &str) -> Result<LibTimingType, String> {
    kind.name()
        .parse::<LibTimingType>()
        .map_err(|e| format!("{what}: {e:?}"))
}

/// A `when` of single pins joined by `&` as an SDF condition: `!SLEEP & SLEEP_B` gives
/// `SLEEP == 1'b0 && SLEEP_B == 1'b1`.
pub fn sdf_condition(when: &str) -> String {
    when.split('&')
        .map(|term| {
            let term = term.trim();
            match term.strip_prefix('!') {
                Some(pin) => format!("{} == 1'b0", pin.trim()),
                None => format!("{term} == 1'b1"),
            }
        })
        .collect::<Vec<_>>()
        .join(" && ")
}
