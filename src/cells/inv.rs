use crate::geom::{self, Cell, CellClass, ContactRules, Direction, Layer, Mos, MosKind, PinUse, Rect};
use crate::rules::{Nm, Rules, um};

/// The width of a cell of one gate between two contact columns, and the first column's centre,
/// with the active centred in whole sites.
pub fn one_gate_sites(rules: &Rules) -> (Nm, Nm) {
    let c = ContactRules::from(rules);
    let grid = rules.grid();
    let site = rules.template.site_width;
    let activ_width = Mos::gate_pitch(rules, rules.template.gate_length) + c.size + 2 * c.activ_enclosure;
    let side = rules
        .rule("psd_enclosure_of_pactiv_in_nwell")
        .max(rules.half_space("activ_space"));
    let sites = (activ_width + 2 * side + site - 1) / site;
    let width = sites * site;
    let activ_x0 = (width - activ_width) / 2;
    let activ_x0 = activ_x0 - activ_x0 % grid;
    (width, activ_x0 + c.activ_enclosure + c.size / 2)
}

pub fn inverter(rules: &Rules, name: &str, wn: Nm, wp: Nm) -> Result<Cell, String> {
    let grid = rules.grid();
    let height = rules.row_height();
    let length = rules.template.gate_length;
    let (width, source_x) = one_gate_sites(rules);

    // DEVICES
    let nmos_y0 = rules.nmos_top() - wn;
    if nmos_y0 < rules.nmos_bottom() {
        return Err(format!(
            "{name}: an NMOS of {} um does not fit the NMOS region ({} um)",
            um(wn),
            um(rules.nmos_top() - rules.nmos_bottom())
        ));
    }
    if rules.pmos_bottom() + wp > rules.pmos_top() {
        return Err(format!(
            "{name}: a PMOS of {} um does not fit the PMOS region ({} um)",
            um(wp),
            um(rules.pmos_top() - rules.pmos_bottom())
        ));
    }
    let nmos = Mos::new(rules, MosKind::Nmos, source_x, nmos_y0, wn, length, 1)?;
    let pmos = Mos::new(rules, MosKind::Pmos, source_x, rules.pmos_bottom(), wp, length, 1)?;

    let mut cell = Cell::new(name, width, height, CellClass::Core);
    geom::template_frame(rules, &mut cell);
    geom::psd_band(rules, &mut cell, rules.psd_top());
    nmos.draw(&mut cell);
    pmos.draw(&mut cell);
    cell.add(Layer::GatPoly, nmos.gates[0].union(&pmos.gates[0]));

    // INPUT CONTACT
    let gap_centre = (rules.nmos_top() + rules.pmos_bottom()) / 2;
    let gap_centre = gap_centre - gap_centre % grid;
    let (cut, pad) = geom::poly_contact(rules, source_x, gap_centre);
    let to_activ = (cut.y0 - rules.nmos_top()).min(rules.pmos_bottom() - cut.y1);
    if to_activ < rules.rule("poly_cont_space_to_activ") {
        return Err(format!(
            "{name}: the input contact is {} um from active, under {}",
            um(to_activ),
            rules.kit_rule("poly_cont_space_to_activ")
        ));
    }
    let pad_to_activ = (pad.y0 - rules.nmos_top()).min(rules.pmos_bottom() - pad.y1);
    if pad_to_activ < rules.rule("poly_space_to_activ") {
        return Err(format!(
            "{name}: the input's poly pad is {} um from active, under {}",
            um(pad_to_activ),
            rules.kit_rule("poly_space_to_activ")
        ));
    }
    let gate = nmos.gates[0];
    cell.add(Layer::GatPoly, Rect::new(pad.x0, pad.y0, gate.x1, pad.y1));
    cell.add(Layer::Cont, cut);

    // METAL1
    let space = rules.rule("metal1_space");
    let edge = rules.half_space("metal1_space");
    let vss_column = nmos.column_metal(rules, 0);
    let vdd_column = pmos.column_metal(rules, 0);
    let n_drain = nmos.column_metal(rules, 1);
    let p_drain = pmos.column_metal(rules, 1);
    let output_column = Rect::new(n_drain.x0, n_drain.y0, p_drain.x1, p_drain.y1);
    let band_y0 = vss_column.y1 + space;
    let band_y1 = vdd_column.y0 - space;
    let input_pad = Rect::new(edge, band_y0, output_column.x0 - space, band_y1);
    let output_pad = Rect::new(output_column.x0, band_y0, width - edge, band_y1);
    if !input_pad.contains(&cut) {
        return Err(format!("{name}: the input pad does not cover its contact"));
    }

    cell.add_pin("A", Direction::Input, PinUse::Signal, &[(Layer::Metal1, input_pad)]);
    cell.add_pin(
        "Y",
        Direction::Output,
        PinUse::Signal,
        &[(Layer::Metal1, output_pad), (Layer::Metal1, output_column)],
    );
    let half_rail = rules.template.rail_width / 2;
    geom::rails(
        rules,
        &mut cell,
        &[Rect::new(vdd_column.x0, vdd_column.y0, vdd_column.x1, height - half_rail)],
        &[Rect::new(vss_column.x0, half_rail, vss_column.x1, vss_column.y1)],
    );
    geom::nwell_label(rules, &mut cell);
    Ok(cell)
}
