use std::collections::BTreeMap;
use std::fmt::Write;

/// Significant digits kept of a merged capacitance. Two extractions of one layout split a net's
/// coupling capacitance into different parallel parts, and where Magic merged the parts itself it
/// printed the sum to six digits, so the sums agree only to about the sixth digit.
pub const CAPACITANCE_DIGITS: u32 = 4;

/// The extracted netlist in one canonical form, so that two extractions of the same layout give the
/// same deck. Magic's resistance extraction names the same devices, resistors and nodes each time,
/// but lists them in another order and splits the capacitance between two nodes into a varying
/// number of parallel parts. Each subcircuit keeps its comments and header; its devices follow in
/// text order, its resistors sorted by their nodes and renamed in that order, and the capacitors
/// between each pair of nodes merged into one, rounded to CAPACITANCE_DIGITS.
pub fn canonical(text: &str) -> Result<String, String> {
    let mut lines: Vec<String> = Vec::new();
    for (n, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            let last = lines
                .last_mut()
                .ok_or_else(|| format!("line {}: a continuation with no line before it", n + 1))?;
            last.push(' ');
            last.push_str(rest.trim());
        } else if !line.is_empty() {
            lines.push(line.to_string());
        }
    }

    let mut out = String::new();
    let mut body: Option<Body> = None;
    for line in &lines {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            if body.is_some() {
                return Err(format!("\"{line}\" opens a subcircuit inside another"));
            }
            let _ = writeln!(out, "{line}");
            body = Some(Body::default());
        } else if lower.starts_with(".ends") {
            let b = body.take().ok_or_else(|| format!("\"{line}\" closes no subcircuit"))?;
            b.write(&mut out)?;
            let _ = writeln!(out, "{line}");
        } else if line.starts_with('*') || line.starts_with('.') {
            let _ = writeln!(out, "{line}");
        } else {
            let b = body
                .as_mut()
                .ok_or_else(|| format!("\"{line}\" stands outside any subcircuit"))?;
            b.add(line)?;
        }
    }
    if body.is_some() {
        return Err("the netlist ends inside a subcircuit".into());
    }
    Ok(out)
}

#[derive(Default)]
struct Body {
    devices: Vec<String>,
    resistors: Vec<(String, String, String)>,
    capacitors: BTreeMap<(String, String), Vec<Decimal>>,
}

impl Body {
    fn add(&mut self, line: &str) -> Result<(), String> {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let kind = line.chars().next().map(|c| c.to_ascii_uppercase());
        match kind {
            Some('X') | Some('M') => self.devices.push(fields.join(" ")),
            Some('R') | Some('C') => {
                if fields.len() != 4 {
                    return Err(format!("\"{line}\" is not NAME NODE NODE VALUE"));
                }
                let value = Decimal::parse(fields[3]).ok_or_else(|| format!("\"{line}\" has no value that reads as a number"))?;
                let (a, b) = ordered(fields[1], fields[2]);
                if kind == Some('R') {
                    self.resistors.push((a, b, fields[3].to_string()));
                } else {
                    self.capacitors.entry((a, b)).or_default().push(value);
                }
            }
            _ => return Err(format!("\"{line}\" is no device, resistor or capacitor")),
        }
        Ok(())
    }

    fn write(mut self, out: &mut String) -> Result<(), String> {
        self.devices.sort();
        self.resistors.sort();
        for device in &self.devices {
            let _ = writeln!(out, "{device}");
        }
        for (k, (a, b, v)) in self.resistors.iter().enumerate() {
            let _ = writeln!(out, "R{k} {a} {b} {v}");
        }
        for (k, ((a, b), parts)) in self.capacitors.iter().enumerate() {
            let sum = Decimal::sum(parts).ok_or_else(|| format!("the capacitors between {a} and {b} do not add up in 38 digits"))?;
            let _ = writeln!(out, "C{k} {a} {b} {}", sum.rounded(CAPACITANCE_DIGITS).text());
        }
        Ok(())
    }
}

fn ordered(a: &str, b: &str) -> (String, String) {
    if a <= b {
        (a.to_string(), b.to_string())
    } else {
        (b.to_string(), a.to_string())
    }
}

/// An exact decimal number, digits times ten to the exponent, so that the parts of a capacitance
/// add up to the same sum in any order.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Decimal {
    pub digits: i128,
    pub exponent: i32,
}

impl Decimal {
    /// A SPICE number, plain or in exponent form, with no scale suffix (Magic writes none).
    pub fn parse(text: &str) -> Option<Decimal> {
        let (mantissa, exponent) = match text.find(['e', 'E']) {
            Some(k) => (&text[..k], text[k + 1..].parse::<i32>().ok()?),
            None => (text, 0),
        };
        let (negative, mantissa) = match mantissa.strip_prefix('-') {
            Some(rest) => (true, rest),
            None => (false, mantissa.strip_prefix('+').unwrap_or(mantissa)),
        };
        let (whole, fraction) = mantissa.split_once('.').unwrap_or((mantissa, ""));
        if whole.is_empty() && fraction.is_empty() {
            return None;
        }
        if !whole.chars().chain(fraction.chars()).all(|c| c.is_ascii_digit()) || whole.len() + fraction.len() > 30 {
            return None;
        }
        let digits: i128 = format!("{whole}{fraction}").parse().ok()?;
        Some(Decimal {
            digits: if negative { -digits } else { digits },
            exponent: exponent.checked_sub(fraction.len() as i32)?,
        })
    }

    /// The exact sum, or None where it needs more than 38 digits.
    pub fn sum(parts: &[Decimal]) -> Option<Decimal> {
        let exponent = parts.iter().map(|p| p.exponent).min()?;
        let mut digits: i128 = 0;
        for p in parts {
            let scale = 10i128.checked_pow(u32::try_from(p.exponent - exponent).ok()?)?;
            digits = digits.checked_add(p.digits.checked_mul(scale)?)?;
        }
        Some(Decimal { digits, exponent })
    }

    /// Rounded to `places` significant digits, halves away from zero.
    pub fn rounded(self, places: u32) -> Decimal {
        let mut d = self;
        let length = d.digits.unsigned_abs().checked_ilog10().map_or(1, |l| l + 1);
        if length > places {
            let cut = length - places;
            let scale = 10i128.pow(cut);
            let half = scale / 2;
            let magnitude = (d.digits.abs() + half) / scale;
            d.digits = if d.digits < 0 { -magnitude } else { magnitude };
            d.exponent += cut as i32;
        }
        d
    }

    /// SPICE text: the digits without trailing zeros and a power of ten, so that equal values read
    /// the same.
    pub fn text(self) -> String {
        let mut d = self;
        while d.digits != 0 && d.digits % 10 == 0 {
            d.digits /= 10;
            d.exponent += 1;
        }
        if d.digits == 0 {
            d.exponent = 0;
        }
        format!("{}e{}", d.digits, d.exponent)
    }
}
