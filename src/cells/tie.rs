use crate::geom::{self, Cell, CellClass, ContactRules, Direction, Layer, Mos, MosKind, PinUse, Rect};
use crate::rules::{Nm, Rules, um};

/// HI from a PMOS whose gate is LO and LO from an NMOS whose gate is HI. Both devices share their
/// contact columns: the left one carries VSS below and HI above, the right one LO below and VDD
/// above, and each gate turns in the gap towards the other device's output.
pub fn tie(rules: &Rules, name: &str, wn: Nm, wp: Nm) -> Result<Cell, String> {
    let c = ContactRules::from(rules);
    let grid = rules.grid();
    let height = rules.row_height();
    let length = rules.template.gate_length;
    let pitch = Mos::gate_pitch(rules, length);
    let space = rules.rule("metal1_space");
    let endcap = rules.rule("metal1_endcap_of_cont");
    let pad_half = c.size / 2 + c.poly_enclosure;
    let metal_half = c.size / 2 + endcap;

    let (width, left_x) = super::inv::one_gate_sites(rules);
    let right_x = left_x + pitch;

    // PMOS AND THE UPPER GATE CONTACT
    if rules.pmos_bottom() + wp > rules.pmos_top() {
        return Err(format!(
            "{name}: a PMOS of {} um does not fit the PMOS region ({} um)",
            um(wp),
            um(rules.pmos_top() - rules.pmos_bottom())
        ));
    }
    let pmos = Mos::new(rules, MosKind::Pmos, left_x, rules.pmos_bottom(), wp, length, 1)?;
    let lift = (rules.rule("poly_cont_space_to_activ") + c.size / 2).max(rules.rule("poly_space_to_activ") + pad_half);
    let upper_y = (pmos.activ.y0 - lift).min(pmos.column_metal(rules, 1).y0 - space - metal_half);
    let upper_y = upper_y - upper_y.rem_euclid(grid);

    // NMOS AND THE LOWER GATE CONTACT
    let lower_y = upper_y - 2 * pad_half - rules.rule("poly_space");
    let mut nmos_top = rules.nmos_top().min(lower_y - lift);
    let nmos = loop {
        if nmos_top - wn < rules.nmos_bottom() {
            return Err(format!("{name}: an NMOS of {} um does not fit under its gate contact", um(wn)));
        }
        let nmos = Mos::new(rules, MosKind::Nmos, left_x, nmos_top - wn, wn, length, 1)?;
        if nmos.column_metal(rules, 0).y1 + space <= lower_y - metal_half {
            break nmos;
        }
        nmos_top -= grid;
    };

    let mut cell = Cell::new(name, width, height, CellClass::Core);
    geom::template_frame(rules, &mut cell);
    geom::psd_band(rules, &mut cell, rules.psd_top());
    nmos.draw(&mut cell);
    pmos.draw(&mut cell);

    // GATES
    let (lower_cut, lower_pad) = geom::poly_contact(rules, left_x, lower_y);
    let (upper_cut, upper_pad) = geom::poly_contact(rules, right_x, upper_y);
    let n_gate = nmos.gates[0];
    let p_gate = pmos.gates[0];
    cell.add(Layer::GatPoly, Rect::new(n_gate.x0, n_gate.y1, n_gate.x1, lower_pad.y1));
    cell.add(Layer::GatPoly, Rect::new(lower_pad.x0, lower_pad.y0, n_gate.x1, lower_pad.y1));
    cell.add(Layer::GatPoly, Rect::new(p_gate.x0, upper_pad.y0, p_gate.x1, p_gate.y0));
    cell.add(Layer::GatPoly, Rect::new(p_gate.x0, upper_pad.y0, upper_pad.x1, upper_pad.y1));
    cell.add(Layer::Cont, lower_cut);
    cell.add(Layer::Cont, upper_cut);

    // METAL1
    let vss_column = nmos.column_metal(rules, 0);
    let lo_column = nmos.column_metal(rules, 1);
    let hi_column = pmos.column_metal(rules, 0);
    let vdd_column = pmos.column_metal(rules, 1);
    let (hi_y0, hi_y1) = (lower_y - metal_half, hi_column.y1);
    let (lo_y0, lo_y1) = (lo_column.y0, upper_y + metal_half);
    let hi_margin = rules.metal1_side_margin(hi_column.x1, hi_y1 - hi_y0);
    let lo_margin = rules.metal1_side_margin(width - lo_column.x0, lo_y1 - lo_y0);
    let hi_pad = Rect::new(hi_margin, hi_y0, hi_column.x1, hi_y1);
    let lo_pad = Rect::new(lo_column.x0, lo_y0, width - lo_margin, lo_y1);
    if vdd_column.y0 - lo_pad.y1 < space || hi_pad.y0 - vss_column.y1 < space {
        return Err(format!("{name}: an output pad lies under {} from a supply column", rules.kit_rule("metal1_space")));
    }
    cell.add_pin("HI", Direction::Output, PinUse::Signal, &[(Layer::Metal1, hi_pad)]);
    cell.add_pin("LO", Direction::Output, PinUse::Signal, &[(Layer::Metal1, lo_pad)]);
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
