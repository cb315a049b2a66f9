use crate::geom::{self, Cell, CellClass};
use crate::rules::Rules;

/// One site with the rails and the template's NWell and pSD band, so that a gap the placer fills
/// never leaves a notch in the well between its neighbours.
pub fn fill(rules: &Rules) -> Result<Cell, String> {
    let mut cell = Cell::new("fill", rules.template.site_width, rules.row_height(), CellClass::Spacer);
    geom::template_frame(rules, &mut cell);
    geom::psd_band(rules, &mut cell, rules.psd_top());
    geom::rails(rules, &mut cell, &[], &[]);
    geom::nwell_label(rules, &mut cell);
    Ok(cell)
}
