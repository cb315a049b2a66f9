pub mod benches;
pub mod cells;
pub mod handcheck;
pub mod timing;
pub mod walk;

use std::path::{Path, PathBuf};

use crate::characterise::config::Config;
use benches::{Context, Corner};
use cells::{STUDY_CELLS, StudyCell, kit_cdl, study_cell};
use timing::Lookup;

/// The kit's standard-cell Liberty of a corner.
pub fn kit_liberty(kit: &Path, corner: &str) -> PathBuf {
    kit.join(format!("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"))
}

/// The committed Liberty of this library at a corner.
pub fn our_liberty(root: &Path, corner: &str) -> PathBuf {
    root.join(format!("lib/usher_{corner}.lib"))
}

/// Reads the corners of the sign-off configuration with the Liberty of each.
pub fn context(config: &Path, root: &Path, kit: &Path) -> Result<Context, String> {
    let config = Config::load(config)?;
    let mut corners = Vec::new();
    for c in &config.corners {
        corners.push(Corner {
            name: c.name.clone(),
            vdd: c.vdd,
            ours: Lookup::read(&our_liberty(root, &c.name))?,
            kit: Lookup::read(&kit_liberty(kit, &c.name))?,
        });
    }
    Ok(Context { corners })
}

pub fn study_cells(kit: &Path) -> Result<Vec<StudyCell>, String> {
    let file = kit_cdl(kit);
    let text = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {}: {e}", file.display()))?;
    STUDY_CELLS.iter().map(|name| study_cell(name, &text)).collect()
}

/// Every bench deck's name and text: study_CELL for each study cell, and switching_CELL for each
/// but the inverter. Only the switching decks read the Liberty.
pub fn decks(ctx: &Context, cells: &[StudyCell]) -> Result<Vec<(String, String)>, String> {
    let mut out = Vec::new();
    for cell in cells {
        if matches!(cell.kind, cells::Kind::Inverter) {
            out.push((format!("study_{}", cell.name), benches::inverter_deck(cell)?));
            continue;
        }
        out.push((format!("study_{}", cell.name), benches::study_deck(cell)?));
        out.push((format!("switching_{}", cell.name), benches::switching_deck(ctx, cell)?));
    }
    Ok(out)
}
