use std::path::{Path, PathBuf};

use toml::Value;

use super::logic::Expr;

/// A sign-off corner as the locked limits give it.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// What the characteriser takes from the sign-off configuration: the corners of the file it
/// includes, and each cell's `legal` input condition.
#[derive(Clone, Debug)]
pub struct Config {
    pub file: PathBuf,
    pub corners: Vec<Corner>,
    pub legal: Vec<(String, Expr)>,
}

fn read(file: &Path) -> Result<Value, String> {
    let text = std::fs::read_to_string(file).map_err(|e| format!("cannot read {}: {e}", file.display()))?;
    toml::from_str::<toml::Table>(&text)
        .map(Value::Table)
        .map_err(|e| format!("{} does not parse: {e}", file.display()))
}

fn number(v: &Value, what: &str) -> Result<f64, String> {
    v.as_float()
        .or_else(|| v.as_integer().map(|i| i as f64))
        .ok_or_else(|| format!("{what} is not a number"))
}

fn corners_of(doc: &Value, file: &Path) -> Result<Vec<Corner>, String> {
    let Some(list) = doc.get("corner").and_then(|c| c.as_array()) else {
        return Ok(Vec::new());
    };
    let mut out = Vec::new();
    for c in list {
        let name = c
            .get("name")
            .and_then(|v| v.as_str())
            .ok_or_else(|| format!("a corner in {} has no name", file.display()))?;
        let given: Vec<&str> = ["process", "vdd", "temp"]
            .into_iter()
            .filter(|k| c.get(*k).is_some())
            .collect();
        // A corner that gives none of them only adds keys of the configuration's own to a locked one
        if given.is_empty() {
            continue;
        }
        let (Some(process), Some(vdd), Some(temp)) =
            (c.get("process").and_then(|v| v.as_str()), c.get("vdd"), c.get("temp"))
        else {
            return Err(format!(
                "corner {name} in {} gives only {}; it needs process, vdd and temp",
                file.display(),
                given.join(" and ")
            ));
        };
        out.push(Corner {
            name: name.into(),
            process: process.into(),
            vdd: number(vdd, &format!("vdd of corner {name} in {}", file.display()))?,
            temp: number(temp, &format!("temp of corner {name} in {}", file.display()))?,
        });
    }
    Ok(out)
}

impl Config {
    /// Reads the configuration and every file it includes; corners must be fully given in one of them.
    pub fn load(file: &Path) -> Result<Config, String> {
        let doc = read(file)?;
        let root = file.parent().and_then(|p| p.parent()).unwrap_or(Path::new("."));
        let mut corners = corners_of(&doc, file)?;
        let includes: Vec<String> = match doc.get("include") {
            None => Vec::new(),
            Some(Value::String(s)) => vec![s.clone()],
            Some(Value::Array(a)) => a.iter().filter_map(|v| v.as_str().map(String::from)).collect(),
            Some(_) => return Err(format!("include in {} is neither a path nor a list", file.display())),
        };
        for inc in includes {
            let path = root.join(&inc);
            corners.extend(corners_of(&read(&path)?, &path)?);
        }
        if corners.is_empty() {
            return Err(format!(
                "{} and its includes name no corner with process, vdd and temp",
                file.display()
            ));
        }
        let mut legal = Vec::new();
        for cell in doc.get("cell").and_then(|c| c.as_array()).into_iter().flatten() {
            if let (Some(name), Some(cond)) = (
                cell.get("name").and_then(|v| v.as_str()),
                cell.get("legal").and_then(|v| v.as_str()),
            ) {
                legal.push((name.to_string(), Expr::parse(cond)?));
            }
        }
        Ok(Config {
            file: file.to_path_buf(),
            corners,
            legal,
        })
    }

    pub fn legal(&self, cell: &str) -> Option<&Expr> {
        self.legal.iter().find(|(n, _)| n == cell).map(|(_, e)| e)
    }
}
