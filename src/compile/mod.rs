use std::collections::BTreeMap;

use crate::circuit::{self, Circuit, Kind};
use crate::geom::{self, Cell, CellClass, ContactRules, Direction, Layer, PinUse, Rect};
use crate::rules::{Nm, Rules, um};

pub mod channel;
pub mod rows;

use channel::{Link, Net, Pin, PinKind};
use rows::{GateSlot, Row, Rows};

/// The numbers of a compiled row cell, all derived from the rules.
#[derive(Clone, Debug)]
pub struct Frame {
    pub half: Nm,
    pub first: Nm,
    pub length: Nm,
    pub n_bottom: Nm,
    pub p_top: Nm,
    pub n_room: Nm,
    pub p_room: Nm,
    pub strap_floor: Nm,
    pub strap_ceiling: Nm,
    pub trunk_width: Nm,
    pub track_pitch: Nm,
    pub trunk_end: Nm,
    pub via: Nm,
    pub via_pad_long: Nm,
    pub via_pad_short: Nm,
    pub metal2_half: Nm,
    pub metal2_end: Nm,
    pub metal2_least: Nm,
    pub strap_least: Nm,
    pub trunk_least: Nm,
    pub poly_pad: Nm,
    pub poly_clear: Nm,
    pub endcap: Nm,
    /// The poly lanes that join the sleep gates of each row, if the cell has them: the NMOS lane's
    /// bottom and top, mirrored below the top edge for the PMOS lane.
    pub lane: Option<(Nm, Nm)>,
    pub bar_half: Nm, // half the length of a sleep pin's Metal2 bar
}

fn least_length(rules: &Rules, area_key: &str, width: Nm) -> Nm {
    // Area rules are read as um2 times 1000, so times 1000 again gives nm2.
    let area = rules.rule(area_key) * 1000;
    rules.ceil((area + width - 1) / width)
}

impl Frame {
    /// A frame with sleep lanes: a poly line under each rail, half Gat.b inside the cell edge so
    /// that mirrored rows keep Gat.b between their lanes, and every other gate's endcap Gat.b clear
    /// of it. The rows draw back from the rails to make that room.
    pub fn with_lanes(rules: &Rules) -> Result<Frame, String> {
        let mut f = Frame::new(rules)?;
        let bottom = rules.ceil(rules.rule("poly_space") / 2);
        let top = bottom + rules.rule("poly_width");
        let clear = top + rules.rule("poly_space") + f.endcap;
        f.n_bottom = f.n_bottom.max(clear);
        f.p_top = f.p_top.min(rules.row_height() - clear);
        f.n_room = rules.nmos_top() - f.n_bottom;
        f.p_room = f.p_top - rules.pmos_bottom();
        f.lane = Some((bottom, top));
        Ok(f)
    }

    pub fn new(rules: &Rules) -> Result<Frame, String> {
        let c = ContactRules::from(rules);
        let length = rules.template.gate_length;
        let half = c.size / 2 + rules.rule("activ_cont_space_to_poly") + length / 2;
        let end_reach = c.size / 2 + c.activ_enclosure;
        let rail_half = rules.template.rail_width / 2;
        let height = rules.row_height();
        let endcap_m1 = rules.rule("metal1_endcap_of_cont");
        let via = rules.rule("via1_size");
        let trunk_width = via + 2 * rules.rule("metal1_enclosure_of_via1");
        // a strap faces the rail only across its own width, the via pad's at most
        let strap_space = rules.rail_space_along(trunk_width);
        let strap_floor = rail_half + strap_space;
        let strap_ceiling = height - rail_half - strap_space;
        let n_bottom = rules.ceil(strap_floor + endcap_m1 - c.activ_enclosure).max(rules.nmos_bottom());
        let p_top = (strap_ceiling - endcap_m1 + c.activ_enclosure).min(rules.pmos_top());
        let p_top = p_top - p_top.rem_euclid(rules.grid());
        let via_pad_long = via / 2 + rules.rule("metal1_endcap_of_via1");
        let metal2_width = rules.rule("metal2_width").max(via + 2 * rules.rule("metal2_enclosure_of_via1"));
        let poly_pad = c.size + 2 * c.poly_enclosure;
        let mut frame = Frame {
            half,
            first: rules.half_space("activ_space") + end_reach,
            length,
            n_bottom,
            p_top,
            n_room: rules.nmos_top() - n_bottom,
            p_room: p_top - rules.pmos_bottom(),
            strap_floor,
            strap_ceiling,
            trunk_width,
            track_pitch: rules.template.track_pitch,
            trunk_end: via_pad_long.max(c.size / 2 + endcap_m1),
            via,
            via_pad_long,
            via_pad_short: trunk_width / 2,
            metal2_half: metal2_width / 2,
            metal2_end: via / 2 + rules.rule("metal2_endcap_of_via1"),
            metal2_least: least_length(rules, "metal2_area", metal2_width),
            strap_least: least_length(rules, "metal1_area", c.size),
            trunk_least: least_length(rules, "metal1_area", trunk_width),
            poly_pad,
            poly_clear: (rules.rule("poly_cont_space_to_activ") + c.size / 2)
                .max(rules.rule("poly_space_to_activ") + poly_pad / 2),
            endcap: rules.rule("poly_endcap"),
            lane: None,
            bar_half: 0,
        };
        let site = rules.template.site_width;
        frame.bar_half = rules.ceil((site / 2 + frame.metal2_end).max(frame.metal2_least / 2));
        frame.check(rules)?;
        Ok(frame)
    }

    /// The slot pitch must keep the rules that hold between neighbouring slots.
    fn check(&self, rules: &Rules) -> Result<(), String> {
        let c = ContactRules::from(rules);
        let pitch = 2 * self.half;
        let checks = [
            (pitch - 2 * (c.size / 2 + c.activ_enclosure), "activ_space", "actives either side of a break"),
            (pitch - self.poly_pad, "poly_space", "poly pads of neighbouring columns"),
            (pitch - self.length / 2 - self.poly_pad / 2, "poly_space", "a poly pad and the next column's gate"),
            (pitch - 2 * self.metal2_half, "metal2_space", "Metal2 of neighbouring slots"),
            (pitch - 2 * self.trunk_end, "metal1_space", "trunks that end and start one slot apart"),
            (self.track_pitch - self.trunk_width, "metal1_space", "trunks on neighbouring Metal1 tracks"),
        ];
        for (value, key, what) in checks {
            if value < rules.rule(key) {
                return Err(format!(
                    "the template leaves {} um between {what}, under {} ({} um)",
                    um(value),
                    rules.kit_rule(key),
                    um(rules.rule(key))
                ));
            }
        }
        Ok(())
    }

    pub fn x(&self, h: usize) -> Nm {
        self.first + self.half * h as Nm
    }
}

/// Whether a node needs a contact: every supply, port and gate input, and any node whose
/// diffusion lies in more than one piece.
fn contacted(circuit: &Circuit, rows: &Rows, node: &str) -> bool {
    Circuit::is_supply(node) || circuit.is_port(node) || circuit.drives_a_gate(node) || rows::pieces(rows, node) > 1
}

/// The width of the active at each diffusion slot: the widest gate beside its stretch of diffusion.
fn slot_heights(row: &Row, cell: &str) -> Result<Vec<Nm>, String> {
    let slots = row.nodes.len();
    let mut heights = vec![0; slots];
    let mut k = 0;
    while k < slots {
        if row.nodes[k].is_none() {
            k += 1;
            continue;
        }
        let mut end = k;
        while end + 1 < slots && row.gates[end] == GateSlot::Stretch {
            end += 1;
        }
        let mut widest = 0;
        for s in k..=end {
            for g in [s.checked_sub(1), Some(s)].into_iter().flatten() {
                if g < row.gates.len() {
                    widest = widest.max(row.gate_width(g).unwrap_or(0));
                }
            }
        }
        if widest == 0 {
            return Err(format!("{cell}: node {} at slot {k} touches no gate", row.nodes[k].as_deref().unwrap_or("")));
        }
        for h in heights.iter_mut().take(end + 1).skip(k) {
            *h = widest;
        }
        k = end + 1;
    }
    Ok(heights)
}

/// One diffusion slot's contacts, strap and the via place nearest the channel.
#[derive(Clone, Debug)]
struct Strap {
    node: String,
    cuts: Vec<Rect>,
    metal: Rect,
    via_y: Nm,
}

struct Side {
    kind: Kind,
    heights: Vec<Nm>,
    actives: Vec<Rect>,
    straps: BTreeMap<usize, Strap>,
}

/// Whether trunks of the channel may pass over the devices' gates, held back only by the straps,
/// while each gate's own poly contact keeps its clearance to the active. The topologies drawn
/// after the central cells use it, because their sleep lanes draw both rows in from the rails, or
/// their split devices crowd the channel, and leave it too few tracks otherwise.
fn over_the_devices(circuit: &Circuit) -> bool {
    matches!(circuit.topology, circuit::Topology::Stack | circuit::Topology::Sleep | circuit::Topology::Zigzag)
}

/// The lowest and highest template track that the gates' poly clearance leaves to the channel,
/// and the contact limits that keep every strap clear of them. Where trunks pass over the
/// devices, the lowest and highest tracks are those that still leave one contact below or above.
fn contact_limits(rules: &Rules, f: &Frame, circuit: &Circuit) -> (Nm, Nm) {
    let tracks: Vec<Nm> = (0..=rules.template.tracks).map(|k| rules.track_y(k)).collect();
    let clear = f.trunk_width / 2 + rules.rule("metal1_space") + rules.rule("metal1_endcap_of_cont");
    let (n_floor, p_ceiling) = if over_the_devices(circuit) {
        let c = ContactRules::from(rules);
        let reach = c.activ_enclosure + c.size + clear;
        (f.n_bottom + reach, f.p_top - reach)
    } else {
        let n_floor = circuit
            .devices()
            .filter(|d| d.kind == Kind::Nmos)
            .map(|d| f.n_bottom + d.finger_width() + f.poly_clear)
            .min()
            .unwrap_or(0);
        let p_ceiling = circuit
            .devices()
            .filter(|d| d.kind == Kind::Pmos)
            .map(|d| f.p_top - d.finger_width() - f.poly_clear)
            .max()
            .unwrap_or(rules.row_height());
        (n_floor, p_ceiling)
    };
    let lowest = tracks.iter().copied().find(|y| *y >= n_floor).unwrap_or(n_floor);
    let highest = tracks.iter().copied().rev().find(|y| *y <= p_ceiling).unwrap_or(p_ceiling);
    (lowest - clear, highest + clear)
}

fn side(rules: &Rules, f: &Frame, circuit: &Circuit, rows: &Rows, kind: Kind) -> Result<Side, String> {
    let (n_cut_top, p_cut_bottom) = contact_limits(rules, f, circuit);
    let row = rows.row(kind);
    let heights = slot_heights(row, &circuit.name)?;
    let c = ContactRules::from(rules);
    let end_reach = c.size / 2 + c.activ_enclosure;
    let span = |w: Nm| match kind {
        Kind::Nmos => (f.n_bottom, f.n_bottom + w),
        Kind::Pmos => (f.p_top - w, f.p_top),
    };
    let mut actives = Vec::new();
    let mut straps = BTreeMap::new();
    for (k, node) in row.nodes.iter().enumerate() {
        let Some(node) = node else { continue };
        let x = f.x(2 * k);
        let inner = f.half - f.length / 2;
        let left = if k > 0 && row.joined(k - 1) { inner } else { end_reach };
        let right = if k < row.gates.len() && row.joined(k) { inner } else { end_reach };
        // Each half of the slot is as wide as the gate beside it, so that no wider diffusion
        // runs alongside a narrower gate's poly (Gat.d), and reaches Act.c beyond its own gate.
        // The contacts keep to the narrower half.
        let beside = |g: Option<usize>| g.and_then(|g| row.gate_width(g)).unwrap_or(heights[k]);
        let (left_height, right_height) = (beside(k.checked_sub(1)), beside(Some(k).filter(|k| *k < row.gates.len())));
        let (ly0, ly1) = span(left_height);
        let (ry0, ry1) = span(right_height);
        let past = (rules.rule("activ_extension_past_gate") - inner).max(0);
        actives.push(Rect::new(x - left, ly0, x + past, ly1));
        actives.push(Rect::new(x - past, ry0, x + right, ry1));
        let (y0, y1) = span(left_height.min(right_height));
        let first_of_piece = k == 0 || row.gates[k - 1] != GateSlot::Stretch;
        let supply = Circuit::is_supply(node);
        if !(supply || (first_of_piece && contacted(circuit, rows, node))) {
            continue;
        }
        let (c0, c1) = match kind {
            Kind::Nmos => (y0, y1.min(n_cut_top + c.activ_enclosure)),
            Kind::Pmos => (y0.max(p_cut_bottom - c.activ_enclosure), y1),
        };
        let mut cuts = geom::activ_contacts(rules, x, c0, c1);
        if cuts.is_empty() {
            cuts = geom::activ_contacts(rules, x, y0, y1);
        }
        if cuts.is_empty() {
            return Err(format!("{}: slot {k} of the {kind:?} row holds no contact", circuit.name));
        }
        let endcap = rules.rule("metal1_endcap_of_cont");
        let low = cuts.iter().map(|r| r.y0).min().unwrap_or(y0) - endcap;
        let high = cuts.iter().map(|r| r.y1).max().unwrap_or(y1) + endcap;
        let half = c.size / 2;
        let (metal, via_y) = match (kind, supply) {
            (Kind::Nmos, true) => (Rect::new(x - half, rules.template.rail_width / 2, x + half, high), 0),
            (Kind::Pmos, true) => (Rect::new(x - half, low, x + half, rules.row_height() - rules.template.rail_width / 2), 0),
            (Kind::Nmos, false) => {
                // a via pad on a lone low contact would come nearer the rail than the strap may
                let via_y = cuts.iter().map(|r| r.centre_y()).max().unwrap_or(0).max(f.strap_floor + f.via_pad_long);
                let bottom = low.min((high - f.strap_least).max(f.strap_floor));
                let top = high.max(bottom + f.strap_least).max(via_y + f.via_pad_long);
                (Rect::new(x - half, bottom, x + half, top), via_y)
            }
            (Kind::Pmos, false) => {
                let via_y = cuts.iter().map(|r| r.centre_y()).min().unwrap_or(0).min(f.strap_ceiling - f.via_pad_long);
                let top = high.max((low + f.strap_least).min(f.strap_ceiling));
                let bottom = low.min(top - f.strap_least).min(via_y - f.via_pad_long);
                (Rect::new(x - half, bottom, x + half, top), via_y)
            }
        };
        straps.insert(
            k,
            Strap {
                node: node.clone(),
                cuts,
                metal,
                via_y,
            },
        );
    }
    Ok(Side {
        kind,
        heights,
        actives,
        straps,
    })
}

/// Per half-slot, the lowest and highest track centre that keeps clear of both rows.
/// With `actives` false, only the straps bound the channel.
fn channel_bounds(f: &Frame, rules: &Rules, rows: &Rows, n: &Side, p: &Side, actives: bool) -> (Vec<Nm>, Vec<Nm>) {
    let positions = 2 * rows.slots() - 1;
    let mut n_active = vec![Nm::MIN; positions];
    let mut p_active = vec![Nm::MAX; positions];
    for k in 0..rows.slots() {
        if rows.n.nodes[k].is_some() {
            n_active[2 * k] = f.n_bottom + n.heights[k];
        }
        if rows.p.nodes[k].is_some() {
            p_active[2 * k] = f.p_top - p.heights[k];
        }
    }
    for k in 0..rows.columns() {
        let inner = |row: &Row, heights: &[Nm]| match &row.gates[k] {
            GateSlot::Gate { width, .. } => Some(*width),
            GateSlot::Stretch => Some(heights[k].min(heights[k + 1])),
            GateSlot::Open => None,
        };
        if let Some(w) = inner(&rows.n, &n.heights) {
            n_active[2 * k + 1] = f.n_bottom + w;
        }
        if let Some(w) = inner(&rows.p, &p.heights) {
            p_active[2 * k + 1] = f.p_top - w;
        }
    }
    let space = rules.rule("metal1_space") + f.trunk_width / 2;
    let mut floor = vec![Nm::MIN; positions];
    let mut ceiling = vec![Nm::MAX; positions];
    for h in 0..positions {
        let near = h.saturating_sub(1)..=(h + 1).min(positions - 1);
        for g in near {
            if actives && n_active[g] != Nm::MIN {
                floor[h] = floor[h].max(n_active[g] + f.poly_clear);
            }
            if actives && p_active[g] != Nm::MAX {
                ceiling[h] = ceiling[h].min(p_active[g] - f.poly_clear);
            }
            if g % 2 == 0 {
                if let Some(s) = n.straps.get(&(g / 2)) {
                    let top = s.metal.y1.max(s.via_y + f.via_pad_long);
                    floor[h] = floor[h].max(top + space);
                }
                if let Some(s) = p.straps.get(&(g / 2)) {
                    let bottom = if s.via_y == 0 { s.metal.y0 } else { s.metal.y0.min(s.via_y - f.via_pad_long) };
                    ceiling[h] = ceiling[h].min(bottom - space);
                }
            }
        }
    }
    (floor, ceiling)
}

/// One net's metal outside the devices: its trunk first, then straps, branches and vias.
#[derive(Clone, Debug)]
struct Wiring {
    metal1: Vec<Rect>,
    metal2: Vec<Rect>,
    vias: Vec<Rect>,
}

#[allow(clippy::too_many_arguments)]
fn wiring(
    f: &Frame,
    n: &Side,
    p: &Side,
    net: &Net,
    trunk: Option<&channel::Trunk>,
    links: &[Link],
    track_y: &[Nm],
    bar: bool,
) -> Wiring {
    let via_at = |x: Nm, y: Nm| Rect::centred(x, y, f.via, f.via);
    let pad_at = |x: Nm, y: Nm| Rect::new(x - f.via_pad_short, y - f.via_pad_long, x + f.via_pad_short, y + f.via_pad_long);
    let metal2 = |x: Nm, y0: Nm, y1: Nm| Rect::new(x - f.metal2_half, y0, x + f.metal2_half, y1);
    let mut w = Wiring {
        metal1: Vec::new(),
        metal2: Vec::new(),
        vias: Vec::new(),
    };
    let trunk_y = trunk.map(|t| track_y[t.track]);
    if let Some(t) = trunk {
        let y = track_y[t.track];
        w.metal1.push(Rect::new(
            f.x(t.lo) - f.trunk_end,
            y - f.trunk_width / 2,
            f.x(t.hi) + f.trunk_end,
            y + f.trunk_width / 2,
        ));
        // A sleep pin is a Metal2 bar over its trunk, one site plus a via end at each side long,
        // so that it always spans a Metal2 track; its via sits on the gate contact.
        if bar {
            let x = f.x(net.pins[0].h);
            let reach = f.bar_half;
            w.vias.push(via_at(x, y));
            w.metal2.push(Rect::new(x - reach, y - f.metal2_half, x + reach, y + f.metal2_half));
        }
    }
    for (pin, link) in net.pins.iter().zip(links) {
        let x = f.x(pin.h);
        let side = match pin.kind {
            PinKind::Bottom => n,
            PinKind::Top => p,
            _ => continue,
        };
        let strap = &side.straps[&(pin.h / 2)];
        w.metal1.push(strap.metal);
        let Some(y) = trunk_y else {
            // the facing strap of a net with no trunk is joined below
            w.metal1.push(pad_at(x, strap.via_y));
            w.vias.push(via_at(x, strap.via_y));
            continue;
        };
        let half = strap.metal.width() / 2;
        match (link, pin.kind) {
            (Link::Metal1, PinKind::Bottom) => w.metal1.push(Rect::new(x - half, strap.metal.y0, x + half, y)),
            (Link::Metal1, _) => w.metal1.push(Rect::new(x - half, y, x + half, strap.metal.y1)),
            (Link::Metal2, kind) => {
                w.metal1.push(pad_at(x, strap.via_y));
                w.vias.push(via_at(x, strap.via_y));
                w.vias.push(via_at(x, y));
                let (mut y0, mut y1) = if kind == PinKind::Bottom {
                    (strap.via_y - f.metal2_end, y + f.metal2_end)
                } else {
                    (y - f.metal2_end, strap.via_y + f.metal2_end)
                };
                if y1 - y0 < f.metal2_least {
                    if kind == PinKind::Bottom {
                        y0 = y1 - f.metal2_least;
                    } else {
                        y1 = y0 + f.metal2_least;
                    }
                }
                w.metal2.push(metal2(x, y0, y1));
            }
        }
    }
    if trunk_y.is_none() {
        let h = net.pins[0].h;
        let low = n.straps[&(h / 2)].via_y - f.metal2_end;
        let high = p.straps[&(h / 2)].via_y + f.metal2_end;
        w.metal2.push(metal2(f.x(h), low, high.max(low + f.metal2_least)));
    }
    w
}

/// Whether a router can land a Via1 on a port's trunk where a template Metal2 track crosses it,
/// with its least Metal2 pad clear of every other net's Metal2. A port with Metal2 of its own
/// is reached there.
fn in_reach(rules: &Rules, f: &Frame, own: usize, all: &[Wiring], track_y: Nm, width: Nm) -> bool {
    let w = &all[own];
    if !w.metal2.is_empty() {
        return true;
    }
    let Some(trunk) = w.metal1.first() else { return false };
    let space = rules.rule("metal2_space");
    (0..(width / rules.template.site_width) as u32)
        .map(|k| rules.metal2_x(k))
        .filter(|x| *x - f.via_pad_long >= trunk.x0 && *x + f.via_pad_long <= trunk.x1)
        .any(|x| {
            let pad = Rect::new(x - f.metal2_half, track_y - f.metal2_least / 2, x + f.metal2_half, track_y + f.metal2_least / 2);
            all.iter().enumerate().filter(|(j, _)| *j != own).all(|(_, other)| {
                other.metal2.iter().all(|r| {
                    let dx = (r.x0 - pad.x1).max(pad.x0 - r.x1);
                    let dy = (r.y0 - pad.y1).max(pad.y0 - r.y1);
                    dx >= space || dy >= space
                })
            })
        })
}

/// The sleep columns that come into the channel for the SLEEP and SLEEP_B pins: two different
/// columns where the fewest other nets pass.
fn sleep_pin_columns<'a>(rows: &'a Rows, pins: &'a BTreeMap<String, Vec<Pin>>) -> (Option<usize>, Option<usize>) {
    let mut reach: BTreeMap<&'a str, (usize, usize)> = BTreeMap::new();
    let mut widen = |name: &'a str, h: usize| {
        let (lo, hi) = reach.get(name).copied().unwrap_or((h, h));
        reach.insert(name, (lo.min(h), hi.max(h)));
    };
    for (name, list) in pins {
        for pin in list {
            widen(name, pin.h);
        }
    }
    for k in 0..rows.columns() {
        for signal in [rows.n.gate_signal(k), rows.p.gate_signal(k)].into_iter().flatten() {
            if signal != circuit::SLEEP && signal != circuit::SLEEP_B {
                widen(signal, 2 * k + 1);
            }
        }
    }
    let crowd = |h: usize| reach.values().filter(|(lo, hi)| lo < hi && *lo <= h + 2 && h <= hi + 2).count();
    let quiet = |signal: &str, skip: Option<usize>| {
        (0..rows.columns())
            .filter(|k| rows.n.gate_signal(*k) == Some(signal) || rows.p.gate_signal(*k) == Some(signal))
            .filter(|k| Some(*k) != skip)
            .min_by_key(|k| (crowd(2 * k + 1), *k))
    };
    let sleep = quiet(circuit::SLEEP, None);
    (sleep, quiet(circuit::SLEEP_B, sleep))
}

/// The middle node of every split device, and the virtual rail that each header or footer of
/// the sleep and zigzag topologies feeds.
fn middle_nodes(circuit: &Circuit) -> std::collections::BTreeSet<String> {
    let mut out = std::collections::BTreeSet::new();
    if matches!(circuit.topology, circuit::Topology::Sleep | circuit::Topology::Zigzag) {
        for d in circuit.devices().filter(|d| d.gate == circuit::SLEEP || d.gate == circuit::SLEEP_B) {
            out.insert(d.drain.clone());
        }
    }
    if !circuit.topology.splits() {
        return out;
    }
    for stage in &circuit.reference {
        for kind in [Kind::Nmos, Kind::Pmos] {
            for k in 0..stage.of(kind).len() {
                if let Ok(split) = circuit::split(stage, kind, k) {
                    out.insert(split.middle);
                }
            }
        }
    }
    out
}

/// Whether another net has a contact in the same row between the two pieces of node `m`, which
/// a bar joining them would pass over. Outside the sleepy stack such a node is routed in the
/// channel instead, so that the contact keeps its Metal2 link.
fn covers_a_contact(pins: &BTreeMap<String, Vec<Pin>>, m: &str) -> bool {
    let Some([a, b]) = pins.get(m).map(|p| p.as_slice()) else { return false };
    let (lo, hi) = (a.h.min(b.h), a.h.max(b.h));
    pins.iter()
        .filter(|(name, _)| name.as_str() != m)
        .any(|(_, list)| list.iter().any(|q| q.kind == a.kind && lo < q.h && q.h < hi))
}

/// A middle node's pieces, all in one row, joined by a Metal2 bar through the vias of their straps.
fn jumper(f: &Frame, n: &Side, p: &Side, net: &Net) -> Result<Wiring, String> {
    let side = match net.pins[0].kind {
        PinKind::Bottom => n,
        PinKind::Top => p,
        _ => return Err(format!("node {} has a gate in the channel", net.name)),
    };
    let mut w = Wiring {
        metal1: Vec::new(),
        metal2: Vec::new(),
        vias: Vec::new(),
    };
    let mut height = None;
    for pin in &net.pins {
        if pin.kind != net.pins[0].kind {
            return Err(format!("node {} has pieces in both rows", net.name));
        }
        let strap = &side.straps[&(pin.h / 2)];
        if *height.get_or_insert(strap.via_y) != strap.via_y {
            return Err(format!("the pieces of node {} have their vias at different heights", net.name));
        }
        let x = f.x(pin.h);
        w.metal1.push(strap.metal);
        w.metal1.push(Rect::new(x - f.via_pad_short, strap.via_y - f.via_pad_long, x + f.via_pad_short, strap.via_y + f.via_pad_long));
        w.vias.push(Rect::centred(x, strap.via_y, f.via, f.via));
    }
    if net.pins.len() < 2 {
        return Err(format!("node {} lies in one piece but has a contact", net.name));
    }
    let y = height.unwrap_or(0);
    let x0 = f.x(net.pins[0].h) - f.metal2_end;
    let x1 = (f.x(net.pins[net.pins.len() - 1].h) + f.metal2_end).max(x0 + f.metal2_least);
    w.metal2.push(Rect::new(x0, y - f.metal2_half, x1, y + f.metal2_half));
    Ok(w)
}

/// Whether the Metal2 of every two nets keeps Mn.b apart.
fn metal2_apart(all: &[Wiring], space: Nm) -> bool {
    for (i, a) in all.iter().enumerate() {
        for b in &all[i + 1..] {
            for r in &a.metal2 {
                for q in &b.metal2 {
                    let dx = (q.x0 - r.x1).max(r.x0 - q.x1);
                    let dy = (q.y0 - r.y1).max(r.y0 - q.y1);
                    if dx < space && dy < space {
                        return false;
                    }
                }
            }
        }
    }
    true
}

/// The column that comes into the channel and the track of each sleep pin.
type SleepPins = BTreeMap<&'static str, (Option<usize>, u32)>;

/// The rows of a circuit, the diffusion of each side and the cell width they take.
struct Placement {
    rows: Rows,
    n: Side,
    p: Side,
    width: Nm,
}

/// The routed channel, with its track heights, the middle nodes' bars and the sleep pins.
struct Routing {
    track_y: Vec<Nm>,
    nets: Vec<Net>,
    jumpers: Vec<Wiring>,
    routed: channel::Routed,
    sleep_pins: SleepPins,
}

impl Routing {
    /// The height of a net's trunk, 0 if it has none.
    fn track_of(&self, net: &str) -> Nm {
        let i = self.nets.iter().position(|n| n.name == net).unwrap_or(0);
        self.routed.trunks[i].as_ref().map(|t| self.track_y[t.track]).unwrap_or(0)
    }

    /// The height of the poly contact of a net's gate at half-slot h: its trunk's, or the
    /// track its jog starts from.
    fn pad_of(&self, net: &str, h: usize) -> Nm {
        let i = self.nets.iter().position(|n| n.name == net).unwrap_or(0);
        let jog = self.nets[i].pins.iter().zip(&self.routed.pads[i]).find(|(p, _)| p.h == h).and_then(|(_, t)| *t);
        jog.map_or_else(|| self.track_of(net), |t| self.track_y[t])
    }

    /// The Metal1 of a net's jogs: a pad on the contact's track and a strip along the column to
    /// the trunk.
    fn jogs(&self, f: &Frame, i: usize) -> Vec<Rect> {
        let mut out = Vec::new();
        let Some(trunk) = self.routed.trunks[i].as_ref() else { return out };
        let y = self.track_y[trunk.track];
        for (pin, pad) in self.nets[i].pins.iter().zip(&self.routed.pads[i]) {
            let Some(pad) = pad else { continue };
            let (x, from) = (f.x(pin.h), self.track_y[*pad]);
            let half = f.trunk_width / 2;
            out.push(Rect::new(x - f.trunk_end, from - half, x + f.trunk_end, from + half));
            out.push(Rect::new(x - half, from.min(y) - half, x + half, from.max(y) + half));
        }
        out
    }
}

/// Whether the cell needs sleep lanes: any gate on SLEEP or SLEEP_B.
fn sleep_lanes(circuit: &Circuit) -> bool {
    circuit.devices().any(|d| d.gate == circuit::SLEEP || d.gate == circuit::SLEEP_B)
}

/// The frame of a circuit's cell, with sleep lanes where its gates need them.
fn frame_for(rules: &Rules, circuit: &Circuit) -> Result<Frame, String> {
    if sleep_lanes(circuit) { Frame::with_lanes(rules) } else { Frame::new(rules) }
}

/// Every device must fit its region in whole contacts on the grid, and no gate may sit on a supply.
fn check_devices(rules: &Rules, f: &Frame, circuit: &Circuit) -> Result<(), String> {
    for d in circuit.devices() {
        let finger = d.finger_width();
        let room = match d.kind {
            Kind::Nmos => f.n_room,
            Kind::Pmos => f.p_room,
        };
        if finger > room {
            return Err(format!(
                "{}: a {:?} finger of {} um does not fit its region ({} um)",
                circuit.name,
                d.kind,
                um(finger),
                um(room)
            ));
        }
        if circuit.topology.splits() {
            rules
                .check_split_half(finger)
                .map_err(|e| format!("{}: the {:?} on {}: {e}", circuit.name, d.kind, d.gate))?;
        }
        let least = ContactRules::from(rules).activ_for(1);
        if finger < least || finger % rules.grid() != 0 || d.width % d.fingers as Nm != 0 {
            return Err(format!(
                "{}: a {:?} of {} um in {} fingers is under one contact ({} um) or off the grid",
                circuit.name,
                d.kind,
                um(d.width),
                d.fingers,
                um(least)
            ));
        }
        if Circuit::is_supply(&d.gate) {
            return Err(format!("{}: a gate on {} needs a tie cell", circuit.name, d.gate));
        }
    }
    Ok(())
}

/// The rows, both sides and the cell width, rounded up to whole sites.
fn placement(rules: &Rules, f: &Frame, circuit: &Circuit) -> Result<Placement, String> {
    check_devices(rules, f, circuit)?;
    let rows = rows::place(circuit)?;
    let n = side(rules, f, circuit, &rows, Kind::Nmos)?;
    let p = side(rules, f, circuit, &rows, Kind::Pmos)?;
    let site = rules.template.site_width;
    let span = 2 * f.first + f.half * 2 * (rows.slots() as Nm - 1);
    let width = (span + site - 1) / site * site;
    Ok(Placement { rows, n, p, width })
}

/// The channel's track heights, where each track is blocked, and the least trunk span.
fn channel_tracks(rules: &Rules, f: &Frame, circuit: &Circuit, placement: &Placement) -> (Vec<Nm>, channel::Channel) {
    let Placement { rows, n, p, .. } = placement;
    let (floor, ceiling) = channel_bounds(f, rules, rows, n, p, !over_the_devices(circuit));
    let (pad_floor, pad_ceiling) = channel_bounds(f, rules, rows, n, p, true);
    // The channel's tracks are the template's Metal1 tracks, so every pin lies on the track grid.
    let lowest = *floor.iter().min().unwrap_or(&0);
    let highest = *ceiling.iter().max().unwrap_or(&0);
    let track_y: Vec<Nm> = (rules.template.first_free_track..=rules.template.last_free_track)
        .map(|k| rules.track_y(k))
        .filter(|y| *y >= lowest && *y <= highest)
        .collect();
    let positions = 2 * rows.slots() - 1;
    let blocked: Vec<Vec<bool>> = track_y
        .iter()
        .map(|y| (0..positions).map(|h| *y < floor[h] || *y > ceiling[h]).collect())
        .collect();
    let pad_blocked: Vec<Vec<bool>> = track_y
        .iter()
        .map(|y| (0..positions).map(|h| *y < pad_floor[h] || *y > pad_ceiling[h]).collect())
        .collect();
    let min_span = (0..positions)
        .find(|s| f.half * *s as Nm + 2 * f.trunk_end >= f.trunk_least)
        .unwrap_or(positions);
    let channel = channel::Channel {
        positions,
        blocked,
        pad_blocked,
        jogs: over_the_devices(circuit),
        min_span,
        step_limit: 2_000_000,
    };
    (track_y, channel)
}

/// Whether a sleep gate at column k stays on its lane, away from the channel.
fn on_lane(sleep_pins: &SleepPins, signal: Option<&str>, k: usize) -> bool {
    signal.is_some_and(|s| sleep_pins.get(s).is_some_and(|(column, _)| *column != Some(k)))
}

/// The pins of every node in the channel, and the sleep pins.
fn channel_pins(
    rules: &Rules,
    circuit: &Circuit,
    placement: &Placement,
) -> Result<(BTreeMap<String, Vec<Pin>>, SleepPins), String> {
    let rows = &placement.rows;
    let mut pins: BTreeMap<String, Vec<Pin>> = BTreeMap::new();
    for side in [&placement.n, &placement.p] {
        for (k, strap) in &side.straps {
            if Circuit::is_supply(&strap.node) {
                continue;
            }
            let kind = if side.kind == Kind::Nmos { PinKind::Bottom } else { PinKind::Top };
            pins.entry(strap.node.clone()).or_default().push(Pin { h: 2 * k, kind, metal1: false });
        }
    }
    // Sleep gates join their lane, and only one column of each comes into the channel, to the
    // sleep pin's own track.
    let sleep_pins: SleepPins = if sleep_lanes(circuit) {
        let t = rules.template.sleep_tracks;
        let (sleep, sleep_b) = sleep_pin_columns(rows, &pins);
        BTreeMap::from([(circuit::SLEEP, (sleep, t[0])), (circuit::SLEEP_B, (sleep_b, t[1]))])
    } else {
        BTreeMap::new()
    };
    for k in 0..rows.columns() {
        let h = 2 * k + 1;
        let (a, b) = (rows.n.gate_signal(k), rows.p.gate_signal(k));
        let a = a.filter(|_| !on_lane(&sleep_pins, a, k));
        let b = b.filter(|_| !on_lane(&sleep_pins, b, k));
        match (a, b) {
            (Some(a), Some(b)) if a == b => pins.entry(a.into()).or_default().push(Pin { h, kind: PinKind::Gate, metal1: false }),
            (a, b) => {
                if let Some(a) = a {
                    pins.entry(a.into()).or_default().push(Pin { h, kind: PinKind::GateN, metal1: false });
                }
                if let Some(b) = b {
                    pins.entry(b.into()).or_default().push(Pin { h, kind: PinKind::GateP, metal1: false });
                }
            }
        }
    }
    for (port, _) in &circuit.ports {
        if !pins.contains_key(port) {
            return Err(format!("{}: port {port} reaches no device", circuit.name));
        }
    }
    Ok((pins, sleep_pins))
}

/// The nets that the channel routes, and the bars of the middle nodes that stay out of it.
fn channel_nets(
    rules: &Rules,
    f: &Frame,
    circuit: &Circuit,
    placement: &Placement,
    mut pins: BTreeMap<String, Vec<Pin>>,
    sleep_pins: &SleepPins,
    track_y: &[Nm],
) -> Result<(Vec<Net>, Vec<Wiring>), String> {
    // The middle node of a split device in two pieces joins them in Metal2 beside the contacts,
    // and never enters the channel. A contact that its bar passes over reaches the channel in
    // Metal1. A middle node in more pieces (a device of several fingers) is routed in the channel,
    // because its bar would pass over the output between the fingers on both sides.
    let middles: std::collections::BTreeSet<String> = middle_nodes(circuit)
        .into_iter()
        .filter(|m| pins.get(m).is_some_and(|p| p.len() == 2))
        .filter(|m| circuit.topology == circuit::Topology::SleepyStack || !covers_a_contact(&pins, m))
        .collect();
    let bars: Vec<(PinKind, usize, usize)> = pins
        .iter()
        .filter(|(name, _)| middles.contains(*name))
        .filter_map(|(_, p)| Some((p.first()?.kind, p.iter().map(|q| q.h).min()?, p.iter().map(|q| q.h).max()?)))
        .collect();
    for (name, list) in pins.iter_mut() {
        if middles.contains(name) {
            continue;
        }
        for pin in list.iter_mut() {
            pin.metal1 = bars.iter().any(|(kind, lo, hi)| *kind == pin.kind && *lo < pin.h && pin.h < *hi);
        }
    }
    let mut jumpers = Vec::new();
    let mut nets = Vec::new();
    for (name, mut pins) in pins {
        pins.sort_by_key(|p| p.h);
        let track = match sleep_pins.get(name.as_str()) {
            Some((_, t)) => Some(
                track_y
                    .iter()
                    .position(|y| *y == rules.track_y(*t))
                    .ok_or_else(|| format!("{}: the {name} pin's track is not in the channel", circuit.name))?,
            ),
            None => None,
        };
        let net = Net {
            port: circuit.is_port(&name),
            name,
            pins,
            track,
        };
        if middles.contains(&net.name) {
            jumpers.push(jumper(f, &placement.n, &placement.p, &net).map_err(|e| format!("{}: {e}", circuit.name))?);
        } else {
            nets.push(net);
        }
    }
    Ok((nets, jumpers))
}

/// Routes the channel so that every port stays in reach and all Metal2 keeps apart.
fn route_channel(rules: &Rules, f: &Frame, circuit: &Circuit, placement: &Placement) -> Result<Routing, String> {
    let (track_y, channel) = channel_tracks(rules, f, circuit, placement);
    let (pins, sleep_pins) = channel_pins(rules, circuit, placement)?;
    let (nets, jumpers) = channel_nets(rules, f, circuit, placement, pins, &sleep_pins, &track_y)?;

    let bar_of = |net: &Net| sleep_pins.contains_key(net.name.as_str());
    let metal2_space = rules.rule("metal2_space");
    let reach = |trunks: &[Option<channel::Trunk>], links: &[Vec<Link>]| {
        let mut all: Vec<Wiring> = nets
            .iter()
            .enumerate()
            .map(|(i, net)| {
                if trunks[i].is_none() && !channel::trunkless(net) {
                    return Wiring {
                        metal1: Vec::new(),
                        metal2: Vec::new(),
                        vias: Vec::new(),
                    };
                }
                wiring(f, &placement.n, &placement.p, net, trunks[i].as_ref(), &links[i], &track_y, bar_of(net))
            })
            .collect();
        // the middle nodes' bars follow the nets, so each net keeps its index
        all.extend(jumpers.iter().cloned());
        let reached = nets.iter().enumerate().filter(|(_, net)| net.port).all(|(i, _)| match &trunks[i] {
            Some(t) => in_reach(rules, f, i, &all, track_y[t.track], placement.width),
            None => true,
        });
        reached && metal2_apart(&all, metal2_space)
    };
    let routed = channel::route(&nets, &channel, &reach).map_err(|e| format!("{}: {e}", circuit.name))?;
    Ok(Routing {
        track_y,
        nets,
        jumpers,
        routed,
        sleep_pins,
    })
}

/// The template frame, the actives and contacts of both rows and the active under each gate.
fn draw_devices(rules: &Rules, cell: &mut Cell, f: &Frame, placement: &Placement) {
    let Placement { rows, n, p, .. } = placement;
    geom::template_frame(rules, cell);
    geom::psd_band(rules, cell, rules.psd_top());
    for side in [n, p] {
        cell.add_all(Layer::Activ, &side.actives);
        for strap in side.straps.values() {
            cell.add_all(Layer::Cont, &strap.cuts);
        }
    }
    for (kind, row, heights) in [(Kind::Nmos, &rows.n, &n.heights), (Kind::Pmos, &rows.p, &p.heights)] {
        for k in 0..rows.columns() {
            let x = f.x(2 * k + 1);
            let w = match &row.gates[k] {
                GateSlot::Gate { width, .. } => *width,
                GateSlot::Stretch => heights[k].min(heights[k + 1]),
                GateSlot::Open => continue,
            };
            let (y0, y1) = match kind {
                Kind::Nmos => (f.n_bottom, f.n_bottom + w),
                Kind::Pmos => (f.p_top - w, f.p_top),
            };
            cell.add(Layer::Activ, Rect::new(x - f.length / 2, y0, x + f.length / 2, y1));
        }
    }
}

/// Each column's poly, out to its lane or to a contact on its net's trunk.
fn draw_poly(rules: &Rules, cell: &mut Cell, f: &Frame, rows: &Rows, routing: &Routing) {
    let sleep_pins = &routing.sleep_pins;
    for k in 0..rows.columns() {
        let x = f.x(2 * k + 1);
        let gate = |x0: Nm, y0: Nm, x1: Nm, y1: Nm| Rect::new(x0, y0, x1, y1);
        let bottom = f.n_bottom - f.endcap;
        let top = f.p_top + f.endcap;
        let line = |y0: Nm, y1: Nm| gate(x - f.length / 2, y0, x + f.length / 2, y1);
        let mut pads = Vec::new();
        match (rows.n.gate_signal(k), rows.p.gate_signal(k)) {
            (Some(a), Some(b)) if a == b => {
                cell.add(Layer::GatPoly, line(bottom, top));
                pads.push(routing.pad_of(a, 2 * k + 1));
            }
            (a, b) => {
                let height = rules.row_height();
                if let Some(a) = a {
                    if on_lane(sleep_pins, Some(a), k) {
                        let w = rows.n.gate_width(k).unwrap_or(0);
                        cell.add(Layer::GatPoly, line(f.lane.map_or(bottom, |l| l.0), f.n_bottom + w + f.endcap));
                    } else {
                        let y = routing.track_of(a);
                        let from = if sleep_pins.contains_key(a) { f.lane.map_or(bottom, |l| l.0) } else { bottom };
                        cell.add(Layer::GatPoly, line(from, y + f.poly_pad / 2));
                        pads.push(y);
                    }
                }
                if let Some(b) = b {
                    if on_lane(sleep_pins, Some(b), k) {
                        let w = rows.p.gate_width(k).unwrap_or(0);
                        cell.add(Layer::GatPoly, line(f.p_top - w - f.endcap, f.lane.map_or(top, |l| height - l.0)));
                    } else {
                        let y = routing.track_of(b);
                        let to = if sleep_pins.contains_key(b) { f.lane.map_or(top, |l| height - l.0) } else { top };
                        cell.add(Layer::GatPoly, line(y - f.poly_pad / 2, to));
                        pads.push(y);
                    }
                }
            }
        }
        for y in pads {
            let (cut, pad) = geom::poly_contact(rules, x, y);
            cell.add(Layer::GatPoly, pad);
            cell.add(Layer::Cont, cut);
        }
    }
}

/// The poly lane of each row from its first sleep gate to its last.
fn draw_lanes(rules: &Rules, cell: &mut Cell, f: &Frame, rows: &Rows) {
    let Some((low, high)) = f.lane else { return };
    let height = rules.row_height();
    for (row, signal, y0, y1) in [(&rows.n, circuit::SLEEP_B, low, high), (&rows.p, circuit::SLEEP, height - high, height - low)] {
        let columns: Vec<usize> = (0..rows.columns()).filter(|k| row.gate_signal(*k) == Some(signal)).collect();
        if let (Some(first), Some(last)) = (columns.first(), columns.last()) {
            cell.add(Layer::GatPoly, Rect::new(f.x(2 * first + 1) - f.length / 2, y0, f.x(2 * last + 1) + f.length / 2, y1));
        }
    }
}

/// The middle nodes' bars, every net's metal and vias with the ports as pins, and the rails.
fn draw_wiring(rules: &Rules, cell: &mut Cell, f: &Frame, circuit: &Circuit, placement: &Placement, routing: &Routing) {
    let Placement { n, p, .. } = placement;
    let Routing { track_y, nets, jumpers, routed, sleep_pins } = routing;
    for w in jumpers {
        cell.add_all(Layer::Metal1, &w.metal1);
        cell.add_all(Layer::Metal2, &w.metal2);
        cell.add_all(Layer::Via1, &w.vias);
    }

    let mut vss_extra = Vec::new();
    let mut vdd_extra = Vec::new();
    for side in [n, p] {
        for strap in side.straps.values() {
            match strap.node.as_str() {
                circuit::VSS => vss_extra.push(strap.metal),
                circuit::VDD => vdd_extra.push(strap.metal),
                _ => {}
            }
        }
    }
    for (i, net) in nets.iter().enumerate() {
        let bar = sleep_pins.contains_key(net.name.as_str());
        let w = wiring(f, n, p, net, routed.trunks[i].as_ref(), &routed.links[i], track_y, bar);
        cell.add_all(Layer::Via1, &w.vias);
        let mut shapes: Vec<(Layer, Rect)> = w.metal1.into_iter().map(|r| (Layer::Metal1, r)).collect();
        shapes.extend(routing.jogs(f, i).into_iter().map(|r| (Layer::Metal1, r)));
        shapes.extend(w.metal2.into_iter().map(|r| (Layer::Metal2, r)));
        match circuit.ports.iter().find(|(p, _)| *p == net.name) {
            Some((_, dir)) => {
                let direction = match dir {
                    circuit::Direction::Input => Direction::Input,
                    circuit::Direction::Output => Direction::Output,
                };
                cell.add_pin(&net.name, direction, PinUse::Signal, &shapes);
            }
            None => {
                for (layer, rect) in shapes {
                    cell.add(layer, rect);
                }
            }
        }
    }
    geom::rails(rules, cell, &vdd_extra, &vss_extra);
}

/// Draws a circuit as one row cell in the template: NMOS along the bottom, PMOS along the top,
/// and a routing channel between them.
pub fn compile(rules: &Rules, circuit: &Circuit) -> Result<Cell, String> {
    let f = frame_for(rules, circuit)?;
    let placement = placement(rules, &f, circuit)?;
    let routing = route_channel(rules, &f, circuit, &placement)?;

    let mut cell = Cell::new(&circuit.name, placement.width, rules.row_height(), CellClass::Core);
    draw_devices(rules, &mut cell, &f, &placement);
    draw_poly(rules, &mut cell, &f, &placement.rows, &routing);
    draw_lanes(rules, &mut cell, &f, &placement.rows);
    draw_wiring(rules, &mut cell, &f, circuit, &placement, &routing);
    geom::nwell_label(rules, &mut cell);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn rules() -> Rules {
        Rules::load_checked(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tech/rules.toml")).unwrap()
    }

    fn net(metal1: Vec<Rect>, metal2: Vec<Rect>) -> Wiring {
        Wiring {
            metal1,
            metal2,
            vias: Vec::new(),
        }
    }

    const Y: Nm = 2100;

    /// A port trunk that holds one via place, on the Metal2 track at x = 1.2 um, and another
    /// net's Metal2 at `x` from `y0` to `y1`.
    fn reach_with(x: Nm, y0: Nm, y1: Nm) -> bool {
        let rules = rules();
        let f = Frame::new(&rules).unwrap();
        let track = rules.metal2_x(2);
        let trunk = Rect::new(track - f.via_pad_long, Y - 105, track + f.via_pad_long, Y + 105);
        let other = Rect::new(x - f.metal2_half, y0, x + f.metal2_half, y1);
        in_reach(&rules, &f, 0, &[net(vec![trunk], vec![]), net(vec![], vec![other])], Y, 4800)
    }

    #[test]
    fn another_nets_metal2_one_step_too_near_either_side_buries_the_port() {
        let track = rules().metal2_x(2);
        for side in [-1, 1] {
            assert!(reach_with(track + side * 410, 0, 5040), "{side}");
            assert!(!reach_with(track + side * 405, 0, 5040), "{side}");
        }
    }

    #[test]
    fn another_nets_metal2_ending_one_step_too_near_above_or_below_buries_the_port() {
        let track = rules().metal2_x(2);
        assert!(reach_with(track, Y + 570, 5040));
        assert!(!reach_with(track, Y + 565, 5040));
        assert!(reach_with(track, 0, Y - 570));
        assert!(!reach_with(track, 0, Y - 565));
    }

    #[test]
    fn a_trunk_one_step_short_of_a_via_place_is_out_of_reach() {
        let rules = rules();
        let f = Frame::new(&rules).unwrap();
        let track = rules.metal2_x(2);
        let fits = Rect::new(track - f.via_pad_long, Y - 105, track + f.via_pad_long, Y + 105);
        let short = Rect::new(track - f.via_pad_long + rules.grid(), Y - 105, track + f.via_pad_long, Y + 105);
        assert!(in_reach(&rules, &f, 0, &[net(vec![fits], vec![])], Y, 4800));
        assert!(!in_reach(&rules, &f, 0, &[net(vec![short], vec![])], Y, 4800));
    }

    #[test]
    fn a_middle_bar_joins_two_pieces_in_one_row_and_refuses_anything_else() {
        use crate::circuit::{Direction, Topology, inverter};
        let rules = rules();
        let f = Frame::with_lanes(&rules).unwrap();
        let reference = vec![inverter("Y1", "A", "Y1", 600, 900), inverter("Y", "Y1", "Y", 600, 900)];
        let c = Circuit {
            name: "probe".into(),
            ports: vec![("A".into(), Direction::Input), ("Y".into(), Direction::Output)],
            stages: Topology::SleepyStack.apply(reference.clone()).unwrap(),
            reference,
            topology: Topology::SleepyStack,
            split_pairs: Topology::SleepyStack.split_pairs(),
        };
        let rows = rows::place(&c).unwrap();
        let n = side(&rules, &f, &c, &rows, Kind::Nmos).unwrap();
        let p = side(&rules, &f, &c, &rows, Kind::Pmos).unwrap();
        let pieces = |side: &Side, node: &str, kind: PinKind| -> Vec<Pin> {
            side.straps
                .iter()
                .filter(|(_, s)| s.node == node)
                .map(|(k, _)| Pin { h: 2 * k, kind, metal1: false })
                .collect()
        };
        let bar = |pins: Vec<Pin>| {
            jumper(&f, &n, &p, &Net { name: "m".into(), pins, port: false, track: None })
        };
        let bottom = pieces(&n, "Y1_N0", PinKind::Bottom);
        let top = pieces(&p, "Y1_P0", PinKind::Top);
        assert_eq!(bottom.len(), 2);
        let joined = bar(bottom.clone()).unwrap();
        assert_eq!(joined.metal2.len(), 1);
        assert_eq!(joined.vias.len(), 2);
        assert!(bar(top.clone()).is_ok());
        assert!(bar(vec![bottom[0], top[0]]).unwrap_err().contains("both rows"));
        assert!(bar(vec![bottom[0]]).unwrap_err().contains("one piece"));
        assert!(bar(vec![Pin { h: 1, kind: PinKind::Gate, metal1: false }]).unwrap_err().contains("gate"));
    }

    #[test]
    fn metal2_of_two_nets_one_step_under_mn_b_apart_is_refused_either_way_round() {
        let space = rules().rule("metal2_space");
        let bar = Rect::new(0, 1000, 2000, 1200);
        for (dx, dy) in [(space, 0), (0, space)] {
            let at = |gap: Nm| {
                let (x, y) = if dx > 0 { (2000 + gap, 1000) } else { (0, 1200 + gap) };
                Rect::new(x, y, x + 200, y + 200)
            };
            for gap in [dx.max(dy), dx.max(dy) - rules().grid()] {
                let other = at(gap);
                let pair = [net(vec![], vec![bar]), net(vec![], vec![other])];
                let swapped = [net(vec![], vec![other]), net(vec![], vec![bar])];
                let ok = gap >= space;
                assert_eq!(metal2_apart(&pair, space), ok, "{gap}");
                assert_eq!(metal2_apart(&swapped, space), ok, "{gap}");
            }
        }
        let one_net = [net(vec![], vec![bar, Rect::new(2000, 1000, 2200, 1200)])];
        assert!(metal2_apart(&one_net, space));
    }

    #[test]
    fn a_port_with_metal2_of_its_own_is_in_reach() {
        let rules = rules();
        let f = Frame::new(&rules).unwrap();
        let own = Rect::new(1000, 1000, 1200, 3000);
        let blocker = Rect::new(1000, 0, 1200, 5040);
        assert!(in_reach(&rules, &f, 0, &[net(vec![], vec![own]), net(vec![], vec![blocker])], Y, 4800));
    }

    #[test]
    fn a_bar_covers_only_a_contact_of_its_own_row_strictly_between_its_ends() {
        let pin = |h: usize, kind: PinKind| Pin { h, kind, metal1: false };
        let with = |m: Vec<Pin>, other: Pin| BTreeMap::from([("m".to_string(), m), ("c".to_string(), vec![other])]);
        for ends in [[2, 8], [8, 2]] {
            let m: Vec<Pin> = ends.iter().map(|h| pin(*h, PinKind::Bottom)).collect();
            for (h, covered) in [(0, false), (2, false), (4, true), (6, true), (8, false), (10, false)] {
                assert_eq!(covers_a_contact(&with(m.clone(), pin(h, PinKind::Bottom)), "m"), covered, "{ends:?} {h}");
            }
            assert!(!covers_a_contact(&with(m.clone(), pin(4, PinKind::Top)), "m"));
            assert!(!covers_a_contact(&with(m.clone(), pin(5, PinKind::Gate)), "m"));
        }
        let three = vec![pin(2, PinKind::Bottom), pin(6, PinKind::Bottom), pin(10, PinKind::Bottom)];
        assert!(!covers_a_contact(&with(three, pin(4, PinKind::Bottom)), "m"));
        assert!(!covers_a_contact(&with(vec![pin(2, PinKind::Bottom), pin(8, PinKind::Bottom)], pin(4, PinKind::Bottom)), "n"));
    }

    #[test]
    fn a_via_on_a_lone_low_contact_of_the_forced_stack_keeps_m1_b_to_the_rail() {
        let rules = rules();
        let c = crate::cells::mux4::circuit("mux4_stack_x2", circuit::Topology::Stack).unwrap();
        let f = frame_for(&rules, &c).unwrap();
        let placed = placement(&rules, &f, &c).unwrap();
        let clear = rules.template.rail_width / 2 + rules.rule("metal1_space");
        let mut raised = 0;
        for (k, strap) in placed.n.straps.iter().filter(|(_, s)| !Circuit::is_supply(&s.node)) {
            assert!(strap.via_y - f.via_pad_long >= clear, "slot {k}: via at {}", strap.via_y);
            let highest_cut = strap.cuts.iter().map(|r| r.centre_y()).max().unwrap();
            if strap.via_y > highest_cut {
                raised += 1;
                assert_eq!(strap.via_y - f.via_pad_long, f.strap_floor, "slot {k}");
            }
        }
        assert!(raised > 0, "no strap of mux4_stack_x2 has a lone low contact");
        for (k, strap) in placed.p.straps.iter().filter(|(_, s)| !Circuit::is_supply(&s.node)) {
            assert!(strap.via_y + f.via_pad_long <= rules.row_height() - clear, "slot {k}: via at {}", strap.via_y);
        }
    }
}

