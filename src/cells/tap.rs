use crate::geom::{self, Cell, CellClass, ContactRules, Layer, Rect, activ_cuts, cut_array};
use crate::rules::{Nm, Rules};

fn tie_contacts(rules: &Rules, activ: &Rect) -> Vec<Rect> {
    cut_array(activ, &activ_cuts(rules), rules.grid())
}

fn covering_metal(rules: &Rules, cuts: &[Rect]) -> Rect {
    let endcap = rules.rule("metal1_endcap_of_cont");
    let all = cuts.iter().skip(1).fold(cuts[0], |acc, r| acc.union(r));
    all.grow(endcap, endcap)
}

pub fn tap(rules: &Rules) -> Result<Cell, String> {
    let c = ContactRules::from(rules);
    let width = rules.tap_width();
    let height = rules.row_height();
    let tie_height = c.activ_for(1);
    let mut cell = Cell::new("tap", width, height, CellClass::WellTap);
    geom::template_frame(rules, &mut cell);

    // SUBSTRATE TIE
    // Its pSD keeps the template's distance from the bottom edge, as the band does from the top,
    // so that taps of mirrored rows meet across the VSS rail with pSD.b between them.
    let psd_margin = rules.half_space("psd_space");
    let psd_over = rules.rule("psd_enclosure_of_pactiv_in_pwell");
    let psd_x0 = psd_margin;
    let psd_x1 = width - psd_margin;
    let psd_y0 = rules.template.psd_below_top;
    let sub_activ = Rect::new(psd_x0 + psd_over, psd_y0 + psd_over, psd_x1 - psd_over, psd_y0 + psd_over + tie_height);
    // Area rules are read as um2 times 1000, so times 1000 again gives nm2.
    let least_area = rules.rule("psd_area") as i128 * 1000;
    let psd_width = (psd_x1 - psd_x0) as i128;
    let area_height = ((least_area + psd_width - 1) / psd_width) as Nm;
    let psd_y1 = rules.ceil(
        (sub_activ.y1 + psd_over)
            .max(psd_y0 + rules.rule("psd_width"))
            .max(psd_y0 + area_height),
    );
    cell.add(Layer::PSd, Rect::new(psd_x0, psd_y0, psd_x1, psd_y1));
    cell.add(Layer::Activ, sub_activ);
    let sub_cuts = tie_contacts(rules, &sub_activ);
    if sub_cuts.is_empty() {
        return Err("tap: the substrate tie holds no contact".into());
    }
    cell.add_all(Layer::Cont, &sub_cuts);
    let sub_metal = covering_metal(rules, &sub_cuts);

    // NWELL TIE
    let activ_margin = rules.half_space("activ_space");
    let well_activ = Rect::new(activ_margin, height - activ_margin - tie_height, width - activ_margin, height - activ_margin);
    cell.add(Layer::Activ, well_activ);
    let well_cuts = tie_contacts(rules, &well_activ);
    if well_cuts.is_empty() {
        return Err("tap: the NWell tie holds no contact".into());
    }
    cell.add_all(Layer::Cont, &well_cuts);
    let well_metal = covering_metal(rules, &well_cuts);
    geom::psd_band(rules, &mut cell, well_activ.y0 - rules.rule("psd_space_to_nactiv_in_nwell"));

    let half_rail = rules.template.rail_width / 2;
    geom::rails(
        rules,
        &mut cell,
        &[Rect::new(well_metal.x0, well_metal.y0, well_metal.x1, height - half_rail)],
        &[Rect::new(sub_metal.x0, half_rail, sub_metal.x1, sub_metal.y1)],
    );
    geom::nwell_label(rules, &mut cell);
    Ok(cell)
}
