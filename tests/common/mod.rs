#![allow(dead_code)]

use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use usher::rules::{Check, Rules};

static COUNTER: AtomicUsize = AtomicUsize::new(0);

pub fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn rules_file() -> PathBuf {
    project().join("tech/rules.toml")
}

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the tests"))
}

/// A fresh, empty folder under the build tree.
pub fn scratch(name: &str) -> PathBuf {
    let n = COUNTER.fetch_add(1, Ordering::SeqCst);
    let dir = project()
        .join("build/test-scratch")
        .join(format!("{name}-{}-{n}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// The rules file text with one `key = value` line of a section replaced.
pub fn with_value(section: &str, key: &str, value: &str) -> String {
    let text = std::fs::read_to_string(rules_file()).unwrap();
    let mut current = String::new();
    let mut replaced = false;
    let mut out = String::new();
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.starts_with('[') {
            current = trimmed.trim_matches(|c| c == '[' || c == ']').to_string();
        }
        let name = trimmed.split('=').next().unwrap_or("").trim().trim_matches('"');
        if current == section && trimmed.contains('=') && name == key {
            out.push_str(&format!("{key} = {value}\n"));
            replaced = true;
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    assert!(replaced, "no line {key} in [{section}] of the rules file");
    out
}

pub fn write_rules(text: &str, name: &str) -> PathBuf {
    let dir = scratch(name);
    let path = dir.join("rules.toml");
    std::fs::write(&path, text).unwrap();
    path
}

pub fn load_text(text: &str, name: &str) -> Rules {
    let path = write_rules(text, name);
    Rules::load_with_root(&path, &pdk_root()).expect("the rules load")
}

pub fn template_with(key: &str, value: &str) -> Rules {
    load_text(&with_value("template", key, value), key)
}

/// A copy of the kit's rule values with some changed, under a made-up PDK root.
pub fn kit_with(changes: &[(&str, f64)]) -> PathBuf {
    let root = scratch("kit");
    let rel = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
    let text = std::fs::read_to_string(pdk_root().join(rel)).unwrap();
    let mut json: serde_json::Value = serde_json::from_str(&text).unwrap();
    for (name, value) in changes {
        json["drc_rules"][*name] = serde_json::json!(value);
    }
    let path = root.join(rel);
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::write(&path, serde_json::to_string(&json).unwrap()).unwrap();
    root
}

pub fn find<'a>(checks: &'a [Check], key: &str, rule: &str) -> &'a Check {
    checks
        .iter()
        .find(|c| c.key == key && c.rule == rule)
        .unwrap_or_else(|| panic!("no check {key} ({rule})"))
}

pub fn files_in(dir: &Path) -> Vec<PathBuf> {
    let mut out = Vec::new();
    if let Ok(entries) = std::fs::read_dir(dir) {
        for e in entries.flatten() {
            let p = e.path();
            if p.is_dir() {
                out.extend(files_in(&p));
            } else {
                out.push(p);
            }
        }
    }
    out
}

/// A copy in `dir` of the fake ngspice that refuses every deck.
pub fn failing_ngspice(dir: &Path) -> PathBuf {
    let copy = dir.join("ngspice_error.sh");
    std::fs::copy(project().join("tests/cases/characterise/ngspice_error.sh"), &copy).unwrap();
    std::fs::set_permissions(&copy, std::fs::Permissions::from_mode(0o755)).unwrap();
    copy
}
