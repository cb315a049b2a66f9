use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;

/// Integer nanometres; the kit grid is 5 nm.
pub type Nm = i64;

pub const RULE_KEYS: &[&str] = &[
    "grid",
    "nwell_width",
    "nwell_enclosure_of_pactiv",
    "nwell_space_to_nactiv",
    "nwell_enclosure_of_tie",
    "activ_space",
    "activ_extension_past_gate",
    "poly_width",
    "poly_endcap",
    "poly_space",
    "poly_space_to_activ",
    "psd_width",
    "psd_space",
    "psd_enclosure_of_pactiv_in_nwell",
    "psd_enclosure_of_pactiv_in_pwell",
    "psd_space_to_nactiv",
    "psd_space_to_nactiv_in_nwell",
    "psd_enclosure_of_pgate",
    "psd_space_to_ngate",
    "psd_area",
    "cont_size",
    "cont_space",
    "activ_enclosure_of_cont",
    "poly_enclosure_of_cont",
    "poly_cont_space_to_activ",
    "activ_cont_space_to_poly",
    "metal1_width",
    "metal1_space",
    "metal1_endcap_of_cont",
    "metal1_wide_space",
    "metal1_wide_width",
    "metal1_wide_run",
    "metal1_area",
    "via1_size",
    "via1_space",
    "metal1_enclosure_of_via1",
    "metal1_endcap_of_via1",
    "metal2_width",
    "metal2_space",
    "metal2_enclosure_of_via1",
    "metal2_endcap_of_via1",
    "metal2_area",
    "latchup_pactiv_to_nwell_tie",
    "latchup_nactiv_to_substrate_tie",
];

pub const LAYER_KEYS: &[&str] = &[
    "Activ",
    "GatPoly",
    "Cont",
    "Metal1",
    "Metal1.pin",
    "Metal1.label",
    "Via1",
    "Metal2",
    "Metal2.pin",
    "Metal2.label",
    "pSD",
    "NWell",
    "prBoundary",
];

#[derive(Debug)]
pub enum RulesError {
    Io { file: PathBuf, message: String },
    Parse { file: PathBuf, message: String },
    Missing { file: PathBuf, key: String },
    Unknown { file: PathBuf, key: String, message: String },
    OffGrid { file: PathBuf, key: String, value: f64, grid: Nm },
    NoPdkRoot,
    Refused { file: PathBuf, failures: Vec<Check> },
    Value { file: PathBuf, key: String, message: String },
}

impl fmt::Display for RulesError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RulesError::Io { file, message } => write!(f, "{}: {}", file.display(), message),
            RulesError::Parse { file, message } => {
                write!(f, "{}: not valid: {}", file.display(), message.trim())
            }
            RulesError::Missing { file, key } => {
                write!(f, "{}: key {} is missing", file.display(), key)
            }
            RulesError::Unknown { file, key, message } => {
                write!(f, "{}: key {}: {}", file.display(), key, message)
            }
            RulesError::OffGrid { file, key, value, grid } => write!(
                f,
                "{}: key {} = {} is off the {} nm grid",
                file.display(),
                key,
                value,
                grid
            ),
            RulesError::NoPdkRoot => {
                write!(f, "PDK_ROOT is not set, so the kit's rule values cannot be read")
            }
            RulesError::Refused { file, failures } => {
                writeln!(f, "{}: the template breaks kit rules:", file.display())?;
                for check in failures {
                    writeln!(f, "  {}", check)?;
                }
                Ok(())
            }
            RulesError::Value { file, key, message } => {
                write!(f, "{}: key {}: {}", file.display(), key, message)
            }
        }
    }
}

impl std::error::Error for RulesError {}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RulesFile {
    kit: KitSection,
    layers: BTreeMap<String, [i16; 2]>,
    template: TemplateSection,
    rules: BTreeMap<String, String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct KitSection {
    name: String,
    rule_values: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TemplateSection {
    track_pitch: f64,
    tracks: u32,
    site_width: f64,
    site_name: String,
    rail_width: f64,
    first_free_track: u32,
    last_free_track: u32,
    metal2_offset: f64,
    nwell_bottom: f64,
    nwell_over_top: f64,
    nwell_over_side: f64,
    psd_bottom: f64,
    psd_below_top: f64,
    sleep_tracks: [u32; 2],
    tap_sites: u32,
    gate_length: f64,
    dbu_per_um: u32,
}

#[derive(Clone, Debug)]
pub struct Template {
    pub track_pitch: Nm,
    pub tracks: u32,
    pub site_width: Nm,
    pub site_name: String,
    pub rail_width: Nm,
    pub first_free_track: u32,
    pub last_free_track: u32,
    pub metal2_offset: Nm,
    pub nwell_bottom: Nm,
    pub nwell_over_top: Nm,
    pub nwell_over_side: Nm,
    pub psd_bottom: Nm,
    pub psd_below_top: Nm,
    pub sleep_tracks: [u32; 2],
    pub tap_sites: u32,
    pub gate_length: Nm,
    pub dbu_per_um: u32,
}

#[derive(Clone, Debug)]
pub struct Check {
    pub key: &'static str,
    pub rule: &'static str,
    pub what: &'static str,
    pub value: Nm,
    pub min: Nm,
    pub tracks: bool, // value and min count tracks, not nanometres
}

impl Check {
    pub fn holds(&self) -> bool {
        self.value >= self.min
    }
}

impl fmt::Display for Check {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let show = |v: Nm| if self.tracks { v.to_string() } else { format!("{} um", um(v)) };
        write!(f, "{} ({}): {} is {}, at least {}", self.key, self.rule, self.what, show(self.value), show(self.min))
    }
}

pub fn um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let v = value.abs();
    let whole = v / 1000;
    let frac = v % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let s = format!("{:03}", frac);
        format!("{sign}{whole}.{}", s.trim_end_matches('0'))
    }
}

#[derive(Clone, Debug)]
pub struct Rules {
    pub file: PathBuf,
    pub kit_json: PathBuf,
    pub kit_name: String,
    pub layers: BTreeMap<String, (i16, i16)>,
    pub template: Template,
    values: BTreeMap<String, Nm>,
    names: BTreeMap<String, String>,
}

fn to_nm(file: &Path, key: &str, value: f64, grid: Nm) -> Result<Nm, RulesError> {
    let scaled = value * 1000.0;
    let nm = scaled.round();
    if (scaled - nm).abs() > 1e-6 || (nm as Nm) % grid != 0 {
        return Err(RulesError::OffGrid {
            file: file.to_path_buf(),
            key: key.to_string(),
            value,
            grid,
        });
    }
    Ok(nm as Nm)
}

fn ceil_grid(value: Nm, grid: Nm) -> Nm {
    (value + grid - 1).div_euclid(grid) * grid
}

impl Rules {
    pub fn load(file: &Path) -> Result<Rules, RulesError> {
        let root = std::env::var_os("PDK_ROOT")
            .filter(|v| !v.is_empty())
            .ok_or(RulesError::NoPdkRoot)?;
        Rules::load_with_root(file, Path::new(&root))
    }

    /// As `load`, then refuses a template that breaks a kit rule.
    pub fn load_checked(file: &Path) -> Result<Rules, RulesError> {
        let rules = Rules::load(file)?;
        rules.validate()?;
        Ok(rules)
    }

    pub fn load_with_root(file: &Path, pdk_root: &Path) -> Result<Rules, RulesError> {
        let text = std::fs::read_to_string(file).map_err(|e| RulesError::Io {
            file: file.to_path_buf(),
            message: format!("cannot read the rules file: {e}"),
        })?;
        let parsed: RulesFile = toml::from_str(&text).map_err(|e| RulesError::Parse {
            file: file.to_path_buf(),
            message: e.to_string(),
        })?;

        let kit_json = pdk_root.join(&parsed.kit.name).join(&parsed.kit.rule_values);
        let kit_text = std::fs::read_to_string(&kit_json).map_err(|e| RulesError::Io {
            file: kit_json.clone(),
            message: format!("cannot read the kit's rule values: {e}"),
        })?;
        let kit: serde_json::Value =
            serde_json::from_str(&kit_text).map_err(|e| RulesError::Parse {
                file: kit_json.clone(),
                message: e.to_string(),
            })?;
        let table = kit
            .get("drc_rules")
            .and_then(|v| v.as_object())
            .ok_or_else(|| RulesError::Missing {
                file: kit_json.clone(),
                key: "drc_rules".into(),
            })?;

        for key in parsed.rules.keys() {
            if !RULE_KEYS.contains(&key.as_str()) {
                return Err(RulesError::Unknown {
                    file: file.to_path_buf(),
                    key: format!("rules.{key}"),
                    message: "is not a rule that the geometry core uses".into(),
                });
            }
        }
        for key in parsed.layers.keys() {
            if !LAYER_KEYS.contains(&key.as_str()) {
                return Err(RulesError::Unknown {
                    file: file.to_path_buf(),
                    key: format!("layers.{key}"),
                    message: "is not a layer that the geometry core draws".into(),
                });
            }
        }

        let mut values = BTreeMap::new();
        let mut names = BTreeMap::new();
        for key in RULE_KEYS {
            let kit_name = parsed.rules.get(*key).ok_or_else(|| RulesError::Missing {
                file: file.to_path_buf(),
                key: format!("rules.{key}"),
            })?;
            let raw = table.get(kit_name).ok_or_else(|| RulesError::Unknown {
                file: file.to_path_buf(),
                key: format!("rules.{key}"),
                message: format!(
                    "names kit rule {kit_name}, which {} does not define",
                    kit_json.display()
                ),
            })?;
            let number = raw.as_f64().ok_or_else(|| RulesError::Value {
                file: kit_json.clone(),
                key: kit_name.clone(),
                message: "is not a number".into(),
            })?;
            let nm = (number * 1000.0).round() as Nm;
            if ((number * 1000.0) - nm as f64).abs() > 1e-6 {
                return Err(RulesError::Value {
                    file: kit_json.clone(),
                    key: kit_name.clone(),
                    message: "is finer than 1 nm".into(),
                });
            }
            values.insert(key.to_string(), nm);
            names.insert(key.to_string(), kit_name.clone());
        }

        let mut layers = BTreeMap::new();
        for key in LAYER_KEYS {
            let spec = parsed.layers.get(*key).ok_or_else(|| RulesError::Missing {
                file: file.to_path_buf(),
                key: format!("layers.{key}"),
            })?;
            layers.insert(key.to_string(), (spec[0], spec[1]));
        }

        let grid = values["grid"];
        if grid <= 0 {
            return Err(RulesError::Value {
                file: kit_json.clone(),
                key: names["grid"].clone(),
                message: "is not a positive grid".into(),
            });
        }
        let t = &parsed.template;
        let g = |key: &str, v: f64| to_nm(file, &format!("template.{key}"), v, grid);
        let template = Template {
            track_pitch: g("track_pitch", t.track_pitch)?,
            tracks: t.tracks,
            site_width: g("site_width", t.site_width)?,
            site_name: t.site_name.clone(),
            rail_width: g("rail_width", t.rail_width)?,
            first_free_track: t.first_free_track,
            last_free_track: t.last_free_track,
            metal2_offset: g("metal2_offset", t.metal2_offset)?,
            nwell_bottom: g("nwell_bottom", t.nwell_bottom)?,
            nwell_over_top: g("nwell_over_top", t.nwell_over_top)?,
            nwell_over_side: g("nwell_over_side", t.nwell_over_side)?,
            psd_bottom: g("psd_bottom", t.psd_bottom)?,
            psd_below_top: g("psd_below_top", t.psd_below_top)?,
            sleep_tracks: t.sleep_tracks,
            tap_sites: t.tap_sites,
            gate_length: g("gate_length", t.gate_length)?,
            dbu_per_um: t.dbu_per_um,
        };
        // The rails are centred on the cell edges, so half of each must be on the grid too.
        if (template.rail_width / 2) % grid != 0 {
            return Err(RulesError::OffGrid {
                file: file.to_path_buf(),
                key: "template.rail_width (half of it)".into(),
                value: t.rail_width,
                grid,
            });
        }
        if template.dbu_per_um != 1000 {
            return Err(RulesError::Value {
                file: file.to_path_buf(),
                key: "template.dbu_per_um".into(),
                message: "the geometry core counts in nanometres, so it must be 1000".into(),
            });
        }
        if template.tracks == 0 || template.tap_sites == 0 {
            return Err(RulesError::Value {
                file: file.to_path_buf(),
                key: "template.tracks".into(),
                message: "tracks and tap_sites must be positive".into(),
            });
        }

        Ok(Rules {
            file: file.to_path_buf(),
            kit_json,
            kit_name: parsed.kit.name,
            layers,
            template,
            values,
            names,
        })
    }

    pub fn rule(&self, key: &str) -> Nm {
        match self.values.get(key) {
            Some(v) => *v,
            None => panic!("the geometry core asked for rule {key}, which RULE_KEYS lacks"),
        }
    }

    pub fn kit_rule(&self, key: &str) -> &str {
        &self.names[key]
    }

    pub fn grid(&self) -> Nm {
        self.rule("grid")
    }

    pub fn ceil(&self, value: Nm) -> Nm {
        ceil_grid(value, self.grid())
    }

    /// Half of a spacing rule, rounded up to the grid: the margin that keeps two abutted cells apart.
    pub fn half_space(&self, key: &str) -> Nm {
        self.ceil((self.rule(key) + 1) / 2)
    }

    pub fn row_height(&self) -> Nm {
        self.template.track_pitch * self.template.tracks as Nm
    }

    pub fn track_y(&self, track: u32) -> Nm {
        self.template.track_pitch * track as Nm
    }

    pub fn metal2_x(&self, track: u32) -> Nm {
        self.template.metal2_offset + self.template.site_width * track as Nm
    }

    pub fn smallest_split_half(&self) -> Nm {
        self.rule("cont_size") + 2 * self.rule("activ_enclosure_of_cont")
    }

    pub fn tap_width(&self) -> Nm {
        self.template.site_width * self.template.tap_sites as Nm
    }

    /// Spacing that a wire must keep from a rail: the wide-metal rule where the rail is wide.
    pub fn rail_space(&self) -> Nm {
        if self.template.rail_width > self.rule("metal1_wide_width") {
            self.rule("metal1_wide_space")
        } else {
            self.rule("metal1_space")
        }
    }

    /// Spacing from a rail of a wire that faces it along `run`: the wide-metal rule only applies
    /// past its parallel run.
    pub fn rail_space_along(&self, run: Nm) -> Nm {
        if run > self.rule("metal1_wide_run") {
            self.rail_space()
        } else {
            self.rule("metal1_space")
        }
    }

    /// Distance from the cell's side to a Metal1 shape that reaches `reach` in from it and runs
    /// `run` along it. A neighbour's wire may lie half M1.b inside its own side, so a shape that
    /// would be wider than M1.e's width at half M1.b keeps M1.e less that half over a long run.
    pub fn metal1_side_margin(&self, reach: Nm, run: Nm) -> Nm {
        let edge = self.half_space("metal1_space");
        if reach - edge > self.rule("metal1_wide_width") && run > self.rule("metal1_wide_run") {
            self.ceil(self.rule("metal1_wide_space") - edge)
        } else {
            edge
        }
    }

    /// Largest tap distance d, a multiple of the site width, for which the farthest point of a
    /// row, d along it and half a row across from a tie, is within LU.b of the tie's far edge.
    pub fn tap_distance(&self) -> Nm {
        let limit = self
            .rule("latchup_nactiv_to_substrate_tie")
            .min(self.rule("latchup_pactiv_to_nwell_tie")) as i128;
        let half_row = (self.row_height() / 2) as i128;
        let tie = self.tap_width() as i128;
        let site = self.template.site_width as i128;
        let mut sites: i128 = 0;
        loop {
            let d = (sites + 1) * site;
            if (d + tie) * (d + tie) + half_row * half_row > limit * limit {
                break;
            }
            sites += 1;
        }
        (sites * site) as Nm
    }

    pub fn nmos_top(&self) -> Nm {
        let t = &self.template;
        (t.nwell_bottom - self.rule("nwell_space_to_nactiv"))
            .min(t.psd_bottom - self.rule("psd_space_to_ngate"))
            .min(t.psd_bottom - self.rule("psd_space_to_nactiv"))
    }

    /// Lowest bottom edge of NMOS active, so that mirrored rows keep Act.b across the rail.
    pub fn nmos_bottom(&self) -> Nm {
        self.half_space("activ_space")
    }

    pub fn pmos_bottom(&self) -> Nm {
        let t = &self.template;
        (t.nwell_bottom + self.rule("nwell_enclosure_of_pactiv"))
            .max(t.psd_bottom + self.rule("psd_enclosure_of_pgate"))
            .max(t.psd_bottom + self.rule("psd_enclosure_of_pactiv_in_nwell"))
    }

    pub fn pmos_top(&self) -> Nm {
        self.psd_top() - self.rule("psd_enclosure_of_pgate").max(self.rule("psd_enclosure_of_pactiv_in_nwell"))
    }

    pub fn psd_top(&self) -> Nm {
        self.row_height() - self.template.psd_below_top
    }

    pub fn nwell_top(&self) -> Nm {
        self.row_height() + self.template.nwell_over_top
    }

    pub fn checks(&self) -> Vec<Check> {
        let t = &self.template;
        let row = self.row_height();
        let m1_width = self.rule("metal1_width");
        let m2_width = self.rule("metal2_width");
        let rail_half = t.rail_width / 2;
        let sleep_low = t.sleep_tracks[0].min(t.sleep_tracks[1]);
        let sleep_high = t.sleep_tracks[0].max(t.sleep_tracks[1]);
        vec![
            Check {
                key: "rail_width",
                rule: "M1.a",
                what: "rail width",
                value: t.rail_width,
                min: m1_width,
                tracks: false,
            },
            Check {
                key: "first_free_track",
                rule: "M1.b, M1.e",
                what: "first free Metal1 track's space to the VSS rail",
                value: self.track_y(t.first_free_track) - m1_width / 2 - rail_half,
                min: self.rail_space(),
                tracks: false,
            },
            Check {
                key: "last_free_track",
                rule: "M1.b, M1.e",
                what: "last free Metal1 track's space to the VDD rail",
                value: (row - rail_half) - (self.track_y(t.last_free_track) + m1_width / 2),
                min: self.rail_space(),
                tracks: false,
            },
            Check {
                key: "track_pitch",
                rule: "M1.a, M1.b",
                what: "Metal1 track pitch",
                value: t.track_pitch,
                min: m1_width + self.rule("metal1_space"),
                tracks: false,
            },
            Check {
                key: "site_width",
                rule: "Mn.a, Mn.b",
                what: "Metal2 track pitch",
                value: t.site_width,
                min: m2_width + self.rule("metal2_space"),
                tracks: false,
            },
            Check {
                key: "metal2_offset",
                rule: "Mn.b",
                what: "space between Metal2 wires on the first tracks of two abutted cells",
                value: 2 * (t.metal2_offset - m2_width / 2),
                min: self.rule("metal2_space"),
                tracks: false,
            },
            Check {
                key: "nwell_over_side",
                rule: "NW.e",
                what: "NWell beyond the cell's sides",
                value: t.nwell_over_side,
                min: self.rule("nwell_enclosure_of_tie"),
                tracks: false,
            },
            Check {
                key: "nwell_over_top",
                rule: "NW.c",
                what: "NWell beyond the cell's top edge",
                value: t.nwell_over_top,
                min: self.rule("nwell_enclosure_of_pactiv"),
                tracks: false,
            },
            Check {
                key: "nwell_bottom",
                rule: "NW.a",
                what: "NWell height",
                value: self.nwell_top() - t.nwell_bottom,
                min: self.rule("nwell_width"),
                tracks: false,
            },
            Check {
                key: "nwell_bottom",
                rule: "NW.d, pSD.j, Act.b",
                what: "NMOS region's height",
                value: self.nmos_top() - self.nmos_bottom(),
                min: self.smallest_split_half(),
                tracks: false,
            },
            Check {
                key: "nwell_bottom",
                rule: "NW.c, pSD.i",
                what: "PMOS region's height",
                value: self.pmos_top() - self.pmos_bottom(),
                min: self.smallest_split_half(),
                tracks: false,
            },
            Check {
                key: "psd_bottom",
                rule: "pSD.a",
                what: "pSD band height",
                value: self.psd_top() - t.psd_bottom,
                min: self.rule("psd_width"),
                tracks: false,
            },
            Check {
                key: "psd_below_top",
                rule: "pSD.b",
                what: "gap between the pSD bands of rows that share a VDD rail",
                value: 2 * t.psd_below_top,
                min: self.rule("psd_space"),
                tracks: false,
            },
            Check {
                key: "sleep_tracks",
                rule: "Mn.b",
                what: "space between the two sleep pins",
                value: self.track_y(sleep_high) - self.track_y(sleep_low) - m2_width,
                min: self.rule("metal2_space"),
                tracks: false,
            },
            Check {
                key: "sleep_tracks",
                rule: "M1.b, M1.e",
                what: "lower sleep track, against the first free track",
                value: sleep_low as Nm,
                min: t.first_free_track as Nm,
                tracks: true,
            },
            Check {
                key: "sleep_tracks",
                rule: "M1.b, M1.e",
                what: "last free track, against the upper sleep track",
                value: t.last_free_track as Nm,
                min: sleep_high as Nm,
                tracks: true,
            },
            Check {
                key: "tap_sites",
                rule: "Act.b, Cnt.a, Cnt.c",
                what: "tap's tie active width, kept Act.b from an abutted tap's",
                value: self.tap_width() - 2 * self.half_space("activ_space"),
                min: self.smallest_split_half(),
                tracks: false,
            },
        ]
    }

    pub fn validate(&self) -> Result<(), RulesError> {
        let failures: Vec<Check> = self.checks().into_iter().filter(|c| !c.holds()).collect();
        if failures.is_empty() {
            Ok(())
        } else {
            Err(RulesError::Refused {
                file: self.file.clone(),
                failures,
            })
        }
    }

    /// Refuses a split half narrower than one contact with its active enclosure on both sides.
    pub fn check_split_half(&self, width: Nm) -> Result<(), String> {
        let least = self.smallest_split_half();
        if width < least {
            Err(format!(
                "a split half of {} um is under the smallest split half, {} um ({} + 2 {})",
                um(width),
                um(least),
                self.kit_rule("cont_size"),
                self.kit_rule("activ_enclosure_of_cont")
            ))
        } else {
            Ok(())
        }
    }

    pub fn derived(&self) -> Vec<(&'static str, String)> {
        let t = &self.template;
        let free: Vec<String> = (t.first_free_track..=t.last_free_track)
            .map(|k| um(self.track_y(k)))
            .collect();
        vec![
            ("grid_um", um(self.grid())),
            ("row_height_um", um(self.row_height())),
            ("site", format!("{} {} x {}", t.site_name, um(t.site_width), um(self.row_height()))),
            ("track_pitch_um", um(t.track_pitch)),
            ("rail_width_um", um(t.rail_width)),
            ("metal1_free_tracks_y_um", free.join(" ")),
            ("metal2_first_track_x_um", um(self.metal2_x(0))),
            ("rail_space_um", um(self.rail_space())),
            ("nmos_region_um", format!("{} {}", um(self.nmos_bottom()), um(self.nmos_top()))),
            ("pmos_region_um", format!("{} {}", um(self.pmos_bottom()), um(self.pmos_top()))),
            ("nwell_um", format!("{} {}", um(t.nwell_bottom), um(self.nwell_top()))),
            ("psd_um", format!("{} {}", um(t.psd_bottom), um(self.psd_top()))),
            (
                "sleep_pins_y_um",
                format!("{} {}", um(self.track_y(t.sleep_tracks[0])), um(self.track_y(t.sleep_tracks[1]))),
            ),
            ("smallest_split_half_um", um(self.smallest_split_half())),
            ("tap_width_um", um(self.tap_width())),
            ("tap_distance_um", um(self.tap_distance())),
            (
                "tap_distance_sites",
                (self.tap_distance() / t.site_width).to_string(),
            ),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn um_prints_exact_decimals() {
        assert_eq!(um(5040), "5.04");
        assert_eq!(um(18720), "18.72");
        assert_eq!(um(-220), "-0.22");
        assert_eq!(um(300), "0.3");
        assert_eq!(um(2000), "2");
    }

    #[test]
    fn ceil_grid_rounds_up() {
        assert_eq!(ceil_grid(105, 5), 105);
        assert_eq!(ceil_grid(106, 5), 110);
        assert_eq!(ceil_grid(0, 5), 0);
    }
}
