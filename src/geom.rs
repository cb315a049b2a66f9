use crate::rules::{Nm, Rules, um};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
    PSd,
    NWell,
    PrBoundary,
}

impl Layer {
    pub fn key(self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::PSd => "pSD",
            Layer::NWell => "NWell",
            Layer::PrBoundary => "prBoundary",
        }
    }

    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Via1 => Some("Via1"),
            Layer::Metal2 => Some("Metal2"),
            _ => None,
        }
    }

    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Metal1 | Layer::Metal2)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn grow(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn centre_x(&self) -> Nm {
        (self.x0 + self.x1) / 2
    }

    pub fn centre_y(&self) -> Nm {
        (self.y0 + self.y1) / 2
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: PinUse,
    pub shapes: Vec<(Layer, Rect)>,
}

#[derive(Clone, Debug)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: Nm,
    pub y: Nm,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellClass {
    Core,
    WellTap,
    Spacer,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub class: CellClass,
    pub shapes: Vec<(Layer, Rect)>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str, width: Nm, height: Nm, class: CellClass) -> Cell {
        Cell {
            name: name.to_string(),
            width,
            height,
            class,
            shapes: Vec::new(),
            pins: Vec::new(),
            labels: Vec::new(),
        }
    }

    pub fn boundary(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn add_all(&mut self, layer: Layer, rects: &[Rect]) {
        for r in rects {
            self.add(layer, *r);
        }
    }

    /// Adds a pin: its metal is drawn, kept for the LEF and labelled at the first shape's centre.
    pub fn add_pin(&mut self, name: &str, direction: Direction, usage: PinUse, shapes: &[(Layer, Rect)]) {
        for (layer, rect) in shapes {
            self.add(*layer, *rect);
        }
        let (layer, first) = shapes[0];
        self.labels.push(Label {
            layer,
            text: name.to_string(),
            x: first.centre_x(),
            y: first.centre_y(),
        });
        self.pins.push(Pin {
            name: name.to_string(),
            direction,
            usage,
            shapes: shapes.to_vec(),
        });
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }

    pub fn shapes_on(&self, layer: Layer) -> Vec<Rect> {
        self.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect()
    }

    /// Refuses a shape off the grid, so no writer ever rounds.
    pub fn check_grid(&self, grid: Nm) -> Result<(), String> {
        for (layer, r) in &self.shapes {
            for v in [r.x0, r.y0, r.x1, r.y1] {
                if v % grid != 0 {
                    return Err(format!(
                        "{}: {} shape at ({}, {}) to ({}, {}) is off the grid",
                        self.name,
                        layer.key(),
                        um(r.x0),
                        um(r.y0),
                        um(r.x1),
                        um(r.y1)
                    ));
                }
            }
        }
        Ok(())
    }
}

/// How many cuts of a given size and space fit along a length after an enclosure at both ends.
pub fn cut_count(length: Nm, size: Nm, space: Nm, enclosure: Nm) -> usize {
    let room = length - 2 * enclosure;
    if room < size {
        return 0;
    }
    (1 + (room - size) / (size + space)) as usize
}

pub fn cut_centres(centre: Nm, count: usize, size: Nm, space: Nm, grid: Nm) -> Vec<Nm> {
    if count == 0 {
        return Vec::new();
    }
    let pitch = size + space;
    let span = pitch * (count as Nm - 1);
    let first = (centre - span / 2).div_euclid(grid) * grid;
    (0..count).map(|i| first + pitch * i as Nm).collect()
}

pub struct ContactRules {
    pub size: Nm,
    pub space: Nm,
    pub activ_enclosure: Nm,
    pub poly_enclosure: Nm,
}

impl ContactRules {
    pub fn from(rules: &Rules) -> ContactRules {
        ContactRules {
            size: rules.rule("cont_size"),
            space: rules.rule("cont_space"),
            activ_enclosure: activ_enclosure_of_cont(rules),
            poly_enclosure: rules.rule("poly_enclosure_of_cont"),
        }
    }

    pub fn activ_for(&self, count: usize) -> Nm {
        let n = count as Nm;
        n * self.size + (n - 1) * self.space + 2 * self.activ_enclosure
    }
}

/// Active enclosure of a contact (Cnt.c).
pub fn activ_enclosure_of_cont(rules: &Rules) -> Nm {
    rules.rule("activ_enclosure_of_cont")
}

/// Rules of one cut layer: cut size and space, and the enclosure the cuts keep from the
/// region's edges across (x) and along (y).
#[derive(Clone, Copy, Debug)]
pub struct CutRules {
    pub size: Nm,
    pub space: Nm,
    pub enclosure_x: Nm,
    pub enclosure_y: Nm,
}

pub fn cut_array(region: &Rect, cut: &CutRules, grid: Nm) -> Vec<Rect> {
    let columns = cut_count(region.width(), cut.size, cut.space, cut.enclosure_x);
    let rows = cut_count(region.height(), cut.size, cut.space, cut.enclosure_y);
    let xs = cut_centres(region.centre_x(), columns, cut.size, cut.space, grid);
    let ys = cut_centres(region.centre_y(), rows, cut.size, cut.space, grid);
    let mut cuts = Vec::new();
    for y in &ys {
        for x in &xs {
            cuts.push(Rect::centred(*x, *y, cut.size, cut.size));
        }
    }
    cuts
}

pub fn activ_cuts(rules: &Rules) -> CutRules {
    let c = ContactRules::from(rules);
    CutRules {
        size: c.size,
        space: c.space,
        enclosure_x: c.activ_enclosure,
        enclosure_y: c.activ_enclosure,
    }
}

/// Via1 cuts where Metal1 and Metal2 overlap, with the Metal1 endcap along y.
pub fn via1_cuts(rules: &Rules) -> CutRules {
    let side = rules.rule("metal1_enclosure_of_via1").max(rules.rule("metal2_enclosure_of_via1"));
    let end = rules.rule("metal1_endcap_of_via1").max(rules.rule("metal2_endcap_of_via1"));
    CutRules {
        size: rules.rule("via1_size"),
        space: rules.rule("via1_space"),
        enclosure_x: side,
        enclosure_y: end,
    }
}

pub fn activ_contacts(rules: &Rules, x: Nm, y0: Nm, y1: Nm) -> Vec<Rect> {
    let c = ContactRules::from(rules);
    let column = Rect::new(x - c.size / 2 - c.activ_enclosure, y0, x + c.size / 2 + c.activ_enclosure, y1);
    cut_array(&column, &activ_cuts(rules), rules.grid())
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nmos,
    Pmos,
}

#[derive(Clone, Debug)]
pub struct Mos {
    pub kind: MosKind,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
    pub activ: Rect,
    pub gates: Vec<Rect>,
    pub diffusions: Vec<Vec<Rect>>,
}

impl Mos {
    /// Pitch of the contact columns on either side of a gate, so also of gates that share a
    /// contacted diffusion between them.
    pub fn gate_pitch(rules: &Rules, length: Nm) -> Nm {
        rules.rule("cont_size") + 2 * rules.rule("activ_cont_space_to_poly") + length
    }

    /// The first diffusion contact column is centred at `x`, and the active spans `y0` to `y0 + width`.
    pub fn new(
        rules: &Rules,
        kind: MosKind,
        x: Nm,
        y0: Nm,
        width: Nm,
        length: Nm,
        fingers: usize,
    ) -> Result<Mos, String> {
        let c = ContactRules::from(rules);
        if width < c.activ_for(1) {
            return Err(format!(
                "a {:?} of {} um cannot hold a contact across it (at least {} um)",
                kind,
                um(width),
                um(c.activ_for(1))
            ));
        }
        if fingers == 0 {
            return Err("a device needs at least one finger".into());
        }
        if length < rules.rule("poly_width") {
            return Err(format!(
                "a gate length of {} um is under {} ({} um)",
                um(length),
                rules.kit_rule("poly_width"),
                um(rules.rule("poly_width"))
            ));
        }
        if [width, length, x, y0].iter().any(|v| v % rules.grid() != 0) {
            return Err(format!("a {:?} at {} um is off the grid", kind, um(x)));
        }
        let pitch = Mos::gate_pitch(rules, length);
        let y1 = y0 + width;
        let endcap = rules.rule("poly_endcap");
        let mut gates = Vec::new();
        let mut diffusions = Vec::new();
        for i in 0..=fingers {
            let cx = x + pitch * i as Nm;
            diffusions.push(activ_contacts(rules, cx, y0, y1));
            if i < fingers {
                let left = cx + c.size / 2 + rules.rule("activ_cont_space_to_poly");
                gates.push(Rect::new(left, y0 - endcap, left + length, y1 + endcap));
            }
        }
        let last = x + pitch * fingers as Nm;
        let activ = Rect::new(
            x - c.size / 2 - c.activ_enclosure,
            y0,
            last + c.size / 2 + c.activ_enclosure,
            y1,
        );
        Ok(Mos {
            kind,
            width,
            length,
            fingers,
            activ,
            gates,
            diffusions,
        })
    }

    pub fn draw(&self, cell: &mut Cell) {
        cell.add(Layer::Activ, self.activ);
        cell.add_all(Layer::GatPoly, &self.gates);
        for column in &self.diffusions {
            cell.add_all(Layer::Cont, column);
        }
    }

    pub fn column_metal(&self, rules: &Rules, index: usize) -> Rect {
        let column = &self.diffusions[index];
        let endcap = rules.rule("metal1_endcap_of_cont");
        let first = column[0];
        let last = column[column.len() - 1];
        Rect::new(first.x0, first.y0 - endcap, last.x1, last.y1 + endcap)
    }
}

pub fn poly_contact(rules: &Rules, x: Nm, y: Nm) -> (Rect, Rect) {
    let c = ContactRules::from(rules);
    let cut = Rect::centred(x, y, c.size, c.size);
    (cut, cut.grow(c.poly_enclosure, c.poly_enclosure))
}

/// The template's NWell and the cell boundary; the pSD band and rails are drawn by their own calls.
pub fn template_frame(rules: &Rules, cell: &mut Cell) {
    let t = &rules.template;
    let w = cell.width;
    let h = cell.height;
    cell.add(
        Layer::NWell,
        Rect::new(-t.nwell_over_side, t.nwell_bottom, w + t.nwell_over_side, h + t.nwell_over_top),
    );
    cell.add(Layer::PrBoundary, Rect::new(0, 0, w, h));
}

/// The pSD band from its bottom to `top`; cells pass the template's top unless a tie must stay clear.
pub fn psd_band(rules: &Rules, cell: &mut Cell, top: Nm) {
    let w = cell.width;
    cell.add(Layer::PSd, Rect::new(0, rules.template.psd_bottom, w, top));
}

pub fn rails(rules: &Rules, cell: &mut Cell, vdd_extra: &[Rect], vss_extra: &[Rect]) {
    let half = rules.template.rail_width / 2;
    let w = cell.width;
    let h = cell.height;
    let mut vdd = vec![(Layer::Metal1, Rect::new(0, h - half, w, h + half))];
    vdd.extend(vdd_extra.iter().map(|r| (Layer::Metal1, *r)));
    let mut vss = vec![(Layer::Metal1, Rect::new(0, -half, w, half))];
    vss.extend(vss_extra.iter().map(|r| (Layer::Metal1, *r)));
    cell.add_pin("VDD", Direction::Inout, PinUse::Power, &vdd);
    cell.add_pin("VSS", Direction::Inout, PinUse::Ground, &vss);
}

/// The NWell carries a VDD text, which Magic's resistance extraction needs on a tapless cell.
pub fn nwell_label(rules: &Rules, cell: &mut Cell) {
    let y = (rules.template.nwell_bottom + cell.height) / 2;
    cell.labels.push(Label {
        layer: Layer::NWell,
        text: "VDD".into(),
        x: cell.width / 2,
        y: y - y % rules.grid(),
    });
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cut_count_steps_at_each_added_cut() {
        // 0.16 cuts, 0.18 apart, 0.07 enclosure: one needs 0.30, two 0.64, three 0.98
        assert_eq!(cut_count(295, 160, 180, 70), 0);
        assert_eq!(cut_count(300, 160, 180, 70), 1);
        assert_eq!(cut_count(635, 160, 180, 70), 1);
        assert_eq!(cut_count(640, 160, 180, 70), 2);
        assert_eq!(cut_count(975, 160, 180, 70), 2);
        assert_eq!(cut_count(980, 160, 180, 70), 3);
    }

    #[test]
    fn cut_centres_are_on_grid_and_centred() {
        assert_eq!(cut_centres(1000, 2, 160, 180, 5), vec![830, 1170]);
        assert_eq!(cut_centres(1000, 1, 160, 180, 5), vec![1000]);
        for c in cut_centres(1002, 3, 160, 180, 5) {
            assert_eq!(c % 5, 0);
        }
    }

    #[test]
    fn rect_new_orders_corners_either_way() {
        assert_eq!(Rect::new(10, 20, 0, 5), Rect::new(0, 5, 10, 20));
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(5, -5, 20, 8);
        assert_eq!(a.union(&b), Rect::new(0, -5, 20, 10));
        assert_eq!(b.union(&a), Rect::new(0, -5, 20, 10));
    }
}
