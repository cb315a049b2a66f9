use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinKind {
    /// A PMOS diffusion contact, above the channel.
    Top,
    /// An NMOS diffusion contact, below the channel.
    Bottom,
    /// A poly column that runs from the NMOS gate to the PMOS gate.
    Gate,
    /// A poly column cut in two: the NMOS part.
    GateN,
    /// A poly column cut in two: the PMOS part.
    GateP,
}

/// A pin's place counts half-slots: an even h is a diffusion slot, an odd h the gate slot after it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Pin {
    pub h: usize,
    pub kind: PinKind,
    /// The pin must reach its trunk in Metal1, because Metal2 of another net passes over it.
    pub metal1: bool,
}

#[derive(Clone, Debug)]
pub struct Net {
    pub name: String,
    pub pins: Vec<Pin>,
    pub port: bool,
    /// The one track the net's trunk must take, if any.
    pub track: Option<usize>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Link {
    Metal1,
    Metal2,
}

/// The channel: how many tracks, which are blocked where, and the least trunk span.
#[derive(Clone, Debug)]
pub struct Channel {
    pub positions: usize,
    /// blocked[t][h]: track t cannot carry metal at half-slot h
    pub blocked: Vec<Vec<bool>>,
    /// pad_blocked[t][h]: track t cannot take a gate's poly contact at half-slot h
    pub pad_blocked: Vec<Vec<bool>>,
    /// Whether a whole gate column whose trunk lies where its poly contact cannot may take the
    /// contact on the nearest track that can, and reach the trunk in Metal1 along the column.
    pub jogs: bool,
    pub min_span: usize,
    pub step_limit: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Trunk {
    pub track: usize,
    pub lo: usize,
    pub hi: usize,
}

#[derive(Clone, Debug)]
pub struct Routed {
    /// Per net; None for a net whose only pins face each other across one slot.
    pub trunks: Vec<Option<Trunk>>,
    /// Per net and pin, how a diffusion pin reaches its trunk (gate pins: Metal1).
    pub links: Vec<Vec<Link>>,
    /// Per net and pin, the track of a gate's poly contact where it is not the trunk's.
    pub pads: Vec<Vec<Option<usize>>>,
}

impl Channel {
    pub fn tracks(&self) -> usize {
        self.blocked.len()
    }
}

fn has(net: &Net, kind: PinKind, h: usize) -> bool {
    net.pins.iter().any(|p| p.kind == kind && p.h == h)
}

/// A net needs no trunk when it is no port and its only pins face each other across one slot.
pub fn trunkless(net: &Net) -> bool {
    let first = net.pins[0].h;
    !net.port
        && net.pins.iter().all(|p| p.h == first && matches!(p.kind, PinKind::Top | PinKind::Bottom))
        && has(net, PinKind::Top, first)
        && has(net, PinKind::Bottom, first)
}

/// How far a port's trunk may reach past its pins, in half-slots, to find a place for a via.
const PORT_STRETCH: usize = 8;

/// The spans a net's trunk may take: its pins' span, stretched to the least span either way,
/// and for a port up to PORT_STRETCH further, shortest first.
fn spans(net: &Net, channel: &Channel) -> Vec<(usize, usize)> {
    let lo = net.pins.iter().map(|p| p.h).min().unwrap_or(0);
    let hi = net.pins.iter().map(|p| p.h).max().unwrap_or(0);
    let short = channel.min_span.saturating_sub(hi - lo);
    let most = if net.port { short + PORT_STRETCH } else { short };
    let mut out = Vec::new();
    for total in short..=most {
        for left in 0..=total {
            let right = total - left;
            if left <= lo && hi + right < channel.positions {
                out.push((lo - left, hi + right));
            }
        }
    }
    out
}

fn free_of_blocks(channel: &Channel, net: &Net, track: usize, lo: usize, hi: usize) -> bool {
    let from = lo.saturating_sub(1);
    let to = (hi + 1).min(channel.positions - 1);
    (from..=to).all(|h| !channel.blocked[track][h]) && pads(channel, net, track).is_some()
}

/// The poly contact track of each pin of a net whose trunk is on `track`: None for a pin that is
/// no gate or has its contact on the trunk. None in all where a gate has no place for its contact.
fn pads(channel: &Channel, net: &Net, track: usize) -> Option<Vec<Option<usize>>> {
    net.pins
        .iter()
        .map(|p| {
            if !matches!(p.kind, PinKind::Gate | PinKind::GateN | PinKind::GateP) || !channel.pad_blocked[track][p.h] {
                return Some(None);
            }
            if !channel.jogs || p.kind != PinKind::Gate {
                return None;
            }
            let free = |t: usize| !channel.pad_blocked[t][p.h] && !channel.blocked[t][p.h];
            (0..channel.tracks()).filter(|t| free(*t)).min_by_key(|t| (t.abs_diff(track), *t)).map(Some)
        })
        .collect()
}

/// The places a net's jogs take: each track from a gate's contact up to but not including its
/// trunk's, at the gate's half-slot, as trunks one position long.
fn jog_cells(channel: &Channel, net: &Net, trunk: &Trunk) -> Vec<Trunk> {
    let Some(found) = pads(channel, net, trunk.track) else { return Vec::new() };
    let mut out = Vec::new();
    for (p, pad) in net.pins.iter().zip(found) {
        let Some(pad) = pad else { continue };
        let tracks = if pad < trunk.track { pad..trunk.track } else { trunk.track + 1..pad + 1 };
        out.extend(tracks.map(|track| Trunk { track, lo: p.h, hi: p.h }));
    }
    out
}

fn overlap(a: &Trunk, b: &Trunk) -> bool {
    a.track == b.track && !(a.hi + 2 <= b.lo || b.hi + 2 <= a.lo)
}

/// Judges an assignment, whole or in part (nets not yet placed have no trunk), from the trunks and
/// how each pin reaches its trunk. Placing more nets may only turn Metal1 links into Metal2, so a
/// part that is refused stays refused.
pub type Accept<'a> = &'a dyn Fn(&[Option<Trunk>], &[Vec<Link>]) -> bool;

struct Search<'a> {
    nets: &'a [Net],
    channel: &'a Channel,
    accept: Accept<'a>,
    order: Vec<usize>,
    options: Vec<Vec<(usize, usize)>>,
    trunks: Vec<Option<Trunk>>,
    placed: BTreeSet<usize>,
    depth_of: BTreeMap<usize, usize>,
    steps: usize,
}

impl Search<'_> {
    /// Whether net i on this trunk keeps every rule against the nets placed so far; if not, the
    /// first net that it breaks a rule with.
    fn fits(&self, i: usize, t: &Trunk) -> Result<(), usize> {
        let a = &self.nets[i];
        let mine = jog_cells(self.channel, a, t);
        for (j, other) in self.trunks.iter().enumerate() {
            let Some(o) = other else { continue };
            if o.track == t.track && !(t.hi + 2 <= o.lo || o.hi + 2 <= t.lo) {
                return Err(j);
            }
            let theirs = jog_cells(self.channel, &self.nets[j], o);
            let crossed = mine.iter().any(|c| overlap(c, o) || theirs.iter().any(|d| overlap(c, d))) || theirs.iter().any(|d| overlap(d, t));
            let beside = a.pins.iter().any(|p| p.metal1 && theirs.iter().any(|d| in_the_way(t, d, p)))
                || self.nets[j].pins.iter().any(|q| q.metal1 && mine.iter().any(|c| in_the_way(o, c, q)));
            if crossed || beside {
                return Err(j);
            }
            if a.pins.iter().any(|p| p.metal1 && in_the_way(t, o, p)) || self.nets[j].pins.iter().any(|q| q.metal1 && in_the_way(o, t, q)) {
                return Err(j);
            }
            let b = &self.nets[j];
            for p in &a.pins {
                for q in &b.pins {
                    if p.h != q.h {
                        continue;
                    }
                    let ok = match (p.kind, q.kind) {
                        // Metal2 from both sides of one slot needs a track between their vias
                        (PinKind::Top, PinKind::Bottom) => t.track >= o.track + 2,
                        (PinKind::Bottom, PinKind::Top) => o.track >= t.track + 2,
                        // the two halves of a cut poly column need room between their pads
                        (PinKind::GateN, PinKind::GateP) => o.track >= t.track + 2,
                        (PinKind::GateP, PinKind::GateN) => t.track >= o.track + 2,
                        _ => true,
                    };
                    if !ok {
                        return Err(j);
                    }
                }
            }
        }
        Ok(())
    }

    /// The depths of the placed nets near a span, which are all that `accept` can have refused it
    /// for: links and vias only reach a few half-slots from a trunk.
    fn near(&self, lo: usize, hi: usize) -> BTreeSet<usize> {
        let reach = 4;
        let mut out = BTreeSet::new();
        for (&j, &depth) in &self.depth_of {
            let Some(t) = &self.trunks[j] else { continue };
            let pins_lo = self.nets[j].pins.iter().map(|p| p.h).min().unwrap_or(t.lo).min(t.lo);
            let pins_hi = self.nets[j].pins.iter().map(|p| p.h).max().unwrap_or(t.hi).max(t.hi);
            if pins_lo <= hi + reach && lo <= pins_hi + reach {
                out.insert(depth);
            }
        }
        out
    }

    /// The tracks a net tries, nearest its diffusion pins first.
    fn tracks(&self, i: usize) -> Vec<usize> {
        let net = &self.nets[i];
        if let Some(t) = net.track {
            return vec![t];
        }
        let bottoms = net.pins.iter().filter(|p| p.kind == PinKind::Bottom || p.kind == PinKind::GateN).count();
        let tops = net.pins.iter().filter(|p| p.kind == PinKind::Top || p.kind == PinKind::GateP).count();
        let mut tracks: Vec<usize> = (0..self.channel.tracks()).collect();
        if tops > bottoms {
            tracks.reverse();
        }
        tracks
    }

    /// How many places net i still has among its shortest spans, and the nets that took the rest.
    fn room(&self, i: usize, spans: usize) -> (usize, BTreeSet<usize>) {
        let mut count = 0;
        let mut culprits = BTreeSet::new();
        for &(lo, hi) in self.options[i].iter().take(spans) {
            for track in self.tracks(i) {
                if !free_of_blocks(self.channel, &self.nets[i], track, lo, hi) {
                    continue;
                }
                match self.fits(i, &Trunk { track, lo, hi }) {
                    Ok(()) => count += 1,
                    Err(j) => {
                        culprits.insert(j);
                    }
                }
            }
        }
        (count, culprits)
    }

    /// Places the nets from `depth` on, the net with the fewest places left first. A failure
    /// carries the depths whose choices caused it, so that the search jumps straight back past
    /// every net that had no part in it.
    fn run(&mut self, depth: usize) -> Result<Option<BTreeSet<usize>>, String> {
        if depth == self.order.len() {
            return Ok(None);
        }
        let mut pick: Option<(usize, usize, usize)> = None;
        for &i in &self.order {
            if self.trunks[i].is_some() || self.placed.contains(&i) {
                continue;
            }
            let (count, culprits) = self.room(i, self.options[i].len().min(3));
            if count == 0 && self.options[i].len() <= 3 {
                let depths = culprits.iter().map(|j| self.depth_of[j]).collect();
                return Ok(Some(depths));
            }
            let key = (count, self.options[i][0].0, i);
            if pick.is_none_or(|p| (key.0, key.1) < (p.0, p.1)) {
                pick = Some(key);
            }
        }
        let Some((_, _, i)) = pick else { return Ok(None) };
        self.placed.insert(i);
        self.depth_of.insert(i, depth);
        let found = self.place(depth, i);
        self.placed.remove(&i);
        self.depth_of.remove(&i);
        found
    }

    /// Tries every place of net i in turn, each with the rest of the search below it.
    fn place(&mut self, depth: usize, i: usize) -> Result<Option<BTreeSet<usize>>, String> {
        let tracks = self.tracks(i);
        let mut conflict = BTreeSet::new();
        for k in 0..self.options[i].len() {
            let (lo, hi) = self.options[i][k];
            for &track in &tracks {
                self.steps += 1;
                if self.steps > self.channel.step_limit {
                    return Err(format!(
                        "the channel search gave up after {} steps",
                        self.channel.step_limit
                    ));
                }
                if !free_of_blocks(self.channel, &self.nets[i], track, lo, hi) {
                    continue;
                }
                let trunk = Trunk { track, lo, hi };
                if let Err(j) = self.fits(i, &trunk) {
                    conflict.insert(self.depth_of[&j]);
                    continue;
                }
                self.trunks[i] = Some(trunk);
                if !(self.accept)(&self.trunks, &links(self.channel, self.nets, &self.trunks)) {
                    self.trunks[i] = None;
                    conflict.extend(self.near(lo, hi));
                    continue;
                }
                match self.run(depth + 1)? {
                    None => return Ok(None),
                    Some(mut below) => {
                        self.trunks[i] = None;
                        if !below.remove(&depth) {
                            return Ok(Some(below));
                        }
                        conflict.extend(below);
                    }
                }
            }
        }
        conflict.remove(&depth);
        Ok(Some(conflict))
    }
}

/// Whether trunk `other` lies between diffusion pin `pin` and the pin's own trunk `own`.
fn in_the_way(own: &Trunk, other: &Trunk, pin: &Pin) -> bool {
    let between = match pin.kind {
        PinKind::Bottom => other.track < own.track,
        PinKind::Top => other.track > own.track,
        _ => false,
    };
    between && !(pin.h + 1 < other.lo || pin.h > other.hi + 1)
}

/// Whether a diffusion pin can reach its trunk in Metal1 without passing another net's trunk or jog.
fn metal1_clear(trunks: &[Option<Trunk>], jogs: &[Trunk], own: usize, pin: &Pin) -> bool {
    let track = match &trunks[own] {
        Some(t) => t.track,
        None => return false,
    };
    let others = trunks.iter().enumerate().filter(|(j, _)| *j != own).filter_map(|(_, t)| t.as_ref());
    others.chain(jogs.iter()).all(|o| {
        let between = match pin.kind {
            PinKind::Bottom => o.track < track,
            PinKind::Top => o.track > track,
            _ => false,
        };
        !between || pin.h + 1 < o.lo || pin.h > o.hi + 1
    })
}

/// How each pin reaches its trunk, given the trunks placed so far.
fn links(channel: &Channel, nets: &[Net], trunks: &[Option<Trunk>]) -> Vec<Vec<Link>> {
    let jogs: Vec<Vec<Trunk>> = nets
        .iter()
        .zip(trunks)
        .map(|(net, t)| t.as_ref().map(|t| jog_cells(channel, net, t)).unwrap_or_default())
        .collect();
    nets.iter()
        .enumerate()
        .map(|(i, net)| {
            let others: Vec<Trunk> = jogs.iter().enumerate().filter(|(j, _)| *j != i).flat_map(|(_, c)| c.clone()).collect();
            net.pins
                .iter()
                .map(|p| match p.kind {
                    PinKind::Top | PinKind::Bottom if !metal1_clear(trunks, &others, i, p) => Link::Metal2,
                    _ => Link::Metal1,
                })
                .collect()
        })
        .collect()
}

/// Gives each net one Metal1 trunk on one track. Diffusion pins reach it in Metal1 where no other
/// trunk is in the way and in Metal2 otherwise; gate pins reach it by a poly contact on its track.
/// The first assignment that keeps the rules and that `accept` takes is returned.
pub fn route(nets: &[Net], channel: &Channel, accept: Accept) -> Result<Routed, String> {
    for net in nets {
        if net.pins.is_empty() {
            return Err(format!("net {} has no pin in the channel", net.name));
        }
        if let Some(p) = net.pins.iter().find(|p| p.h >= channel.positions) {
            return Err(format!("net {} has a pin at {}, past the channel's {} positions", net.name, p.h, channel.positions));
        }
    }
    let options: Vec<Vec<(usize, usize)>> = nets
        .iter()
        .map(|n| if trunkless(n) { Vec::new() } else { spans(n, channel) })
        .collect();
    if let Some(i) = (0..nets.len()).find(|i| !trunkless(&nets[*i]) && options[*i].is_empty()) {
        return Err(format!("net {} cannot stretch to the least trunk span inside the row", nets[i].name));
    }
    let mut order: Vec<usize> = (0..nets.len()).filter(|i| !trunkless(&nets[*i])).collect();
    order.sort_by_key(|i| (options[*i][0].0, options[*i][0].1, *i));
    let mut search = Search {
        nets,
        channel,
        accept,
        order,
        options,
        trunks: vec![None; nets.len()],
        placed: BTreeSet::new(),
        depth_of: BTreeMap::new(),
        steps: 0,
    };
    if search.run(0)?.is_some() {
        return Err(format!(
            "the channel's {} tracks cannot carry its {} nets with every port in reach",
            channel.tracks(),
            search.order.len()
        ));
    }
    let links = links(channel, nets, &search.trunks);
    let pads = nets
        .iter()
        .zip(&search.trunks)
        .map(|(net, t)| match t {
            Some(t) => pads(channel, net, t.track).unwrap_or_default(),
            None => vec![None; net.pins.len()],
        })
        .collect();
    Ok(Routed {
        trunks: search.trunks,
        links,
        pads,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn channel(tracks: usize, positions: usize) -> Channel {
        Channel {
            positions,
            blocked: vec![vec![false; positions]; tracks],
            pad_blocked: vec![vec![false; positions]; tracks],
            jogs: false,
            min_span: 1,
            step_limit: 100_000,
        }
    }

    fn route(nets: &[Net], channel: &Channel) -> Result<Routed, String> {
        super::route(nets, channel, &|_, _| true)
    }

    fn net(name: &str, pins: &[(usize, PinKind)]) -> Net {
        Net {
            name: name.into(),
            pins: pins.iter().map(|(h, kind)| Pin { h: *h, kind: *kind, metal1: false }).collect(),
            port: false,
            track: None,
        }
    }

    #[test]
    fn a_net_held_to_one_track_takes_it() {
        let mut held = net("s", &[(3, PinKind::GateN)]);
        held.track = Some(2);
        let r = route(&[held], &channel(3, 8)).unwrap();
        assert_eq!(r.trunks[0].as_ref().map(|t| t.track), Some(2));
    }

    /// Net a is held to the upper of two tracks, with a bottom contact at 4 under net b's span.
    fn under_a_crossing(metal1: bool) -> Vec<Net> {
        let mut a = net("a", &[(4, PinKind::Bottom), (6, PinKind::Gate)]);
        a.pins[0].metal1 = metal1;
        a.track = Some(1);
        vec![a, net("b", &[(1, PinKind::Gate), (9, PinKind::Gate)])]
    }

    #[test]
    fn a_contact_held_to_metal1_keeps_other_trunks_from_under_its_own_in_either_order() {
        for reversed in [false, true] {
            let order = |mut nets: Vec<Net>| {
                if reversed {
                    nets.reverse();
                }
                nets
            };
            let free = route(&order(under_a_crossing(false)), &channel(2, 12)).unwrap();
            let b = usize::from(!reversed);
            assert_eq!(free.trunks[b].as_ref().map(|t| t.track), Some(0));
            assert_eq!(free.links[1 - b][0], Link::Metal2);
            assert!(route(&order(under_a_crossing(true)), &channel(2, 12)).is_err());
            assert!(route(&order(under_a_crossing(true)), &channel(3, 12)).is_ok());
        }
    }

    #[test]
    fn a_lone_facing_pair_needs_no_trunk() {
        let n = net("y", &[(4, PinKind::Top), (4, PinKind::Bottom)]);
        assert!(trunkless(&n));
        let mut p = n.clone();
        p.port = true;
        assert!(!trunkless(&p));
    }

    #[test]
    fn short_trunks_stretch_to_the_least_span() {
        let c = channel(2, 10);
        assert_eq!(spans(&net("a", &[(0, PinKind::Gate)]), &c), vec![(0, 1)]);
        assert_eq!(spans(&net("a", &[(9, PinKind::Gate)]), &c), vec![(8, 9)]);
        assert_eq!(spans(&net("a", &[(3, PinKind::Gate), (5, PinKind::Gate)]), &c), vec![(3, 5)]);
    }

    fn crossing(count: usize) -> Vec<Net> {
        (0..count).map(|i| net(&format!("n{i}"), &[(1, PinKind::Gate), (9, PinKind::Gate)])).collect()
    }

    #[test]
    fn as_many_crossing_nets_as_tracks_and_one_more() {
        assert!(route(&crossing(4), &channel(4, 12)).is_ok());
        let message = route(&crossing(5), &channel(4, 12)).unwrap_err();
        assert!(message.contains("4 tracks"), "{message}");
    }

    #[test]
    fn a_blocked_track_counts_one_position_either_side() {
        let mut c = channel(1, 12);
        c.blocked[0][10] = true;
        assert!(route(&[net("a", &[(1, PinKind::Gate), (8, PinKind::Gate)])], &c).is_ok());
        assert!(route(&[net("a", &[(1, PinKind::Gate), (9, PinKind::Gate)])], &c).is_err());
        c.blocked[0][10] = false;
        c.blocked[0][0] = true;
        assert!(route(&[net("a", &[(2, PinKind::Gate), (8, PinKind::Gate)])], &c).is_ok());
        assert!(route(&[net("a", &[(1, PinKind::Gate), (8, PinKind::Gate)])], &c).is_err());
    }

    #[test]
    fn trunks_on_one_track_keep_a_slot_between_them() {
        let c = channel(1, 12);
        let apart = [net("a", &[(1, PinKind::Gate), (3, PinKind::Gate)]), net("b", &[(5, PinKind::Gate), (7, PinKind::Gate)])];
        assert!(route(&apart, &c).is_ok());
        let close = [net("a", &[(1, PinKind::Gate), (3, PinKind::Gate)]), net("b", &[(4, PinKind::Top), (7, PinKind::Gate)])];
        assert!(route(&close, &c).is_err());
    }

    #[test]
    fn a_cut_poly_column_keeps_its_pmos_half_two_tracks_up_in_either_order() {
        for (first, second) in [("n", "p"), ("p", "n")] {
            let nets: Vec<Net> = [first, second]
                .iter()
                .map(|which| {
                    let kind = if *which == "n" { PinKind::GateN } else { PinKind::GateP };
                    net(which, &[(5, kind), (9, PinKind::Gate)])
                })
                .collect();
            let r = route(&nets, &channel(3, 12)).unwrap();
            let track = |name: &str| {
                let i = nets.iter().position(|n| n.name == name).unwrap();
                r.trunks[i].as_ref().unwrap().track
            };
            assert!(track("p") >= track("n") + 2, "{first} first");
            assert!(route(&nets, &channel(2, 12)).is_err(), "{first} first");
        }
    }

    #[test]
    fn a_pin_reaches_metal2_only_where_another_trunk_is_in_the_way() {
        let c = channel(2, 12);
        let nets = vec![
            net("low", &[(1, PinKind::Gate), (7, PinKind::Gate)]),
            net("high", &[(4, PinKind::Bottom), (11, PinKind::Gate)]),
        ];
        let r = route(&nets, &c).unwrap();
        assert_eq!(r.trunks[0].as_ref().unwrap().track, 0);
        assert_eq!(r.trunks[1].as_ref().unwrap().track, 1);
        assert_eq!(r.links[1][0], Link::Metal2);
        let clear = vec![net("high", &[(4, PinKind::Bottom), (11, PinKind::Gate)])];
        let r = route(&clear, &c).unwrap();
        assert_eq!(r.links[0][0], Link::Metal1);
    }

    #[test]
    fn a_port_may_stretch_either_way_shortest_first() {
        let c = channel(1, 12);
        let mut p = net("p", &[(5, PinKind::Gate)]);
        assert_eq!(spans(&p, &c), vec![(5, 6), (4, 5)]);
        p.port = true;
        let all = spans(&p, &c);
        assert_eq!(all.iter().map(|(lo, hi)| hi - lo).max(), Some(1 + PORT_STRETCH));
        assert!(all.iter().all(|(lo, hi)| *lo <= 5 && *hi >= 5 && *hi < 12));
        assert_eq!(all[..2], [(5, 6), (4, 5)]);
        assert!(all.contains(&(5, 11)) && all.contains(&(0, 6)));
        assert!(all.windows(2).all(|w| w[0].1 - w[0].0 <= w[1].1 - w[1].0));
        // at the row's end it can only stretch inward
        let mut end = net("e", &[(11, PinKind::Gate)]);
        end.port = true;
        assert!(spans(&end, &c).iter().all(|(_, hi)| *hi == 11));
    }

    #[test]
    fn a_refused_part_is_never_completed_and_a_longer_port_is_tried() {
        let c = channel(1, 12);
        let mut p = net("p", &[(5, PinKind::Gate)]);
        p.port = true;
        let long = |t: &[Option<Trunk>], _: &[Vec<Link>]| t[0].as_ref().is_none_or(|t| t.hi - t.lo >= 4);
        let r = super::route(std::slice::from_ref(&p), &c, &long).unwrap();
        let t = r.trunks[0].as_ref().unwrap();
        assert_eq!(t.hi - t.lo, 4);
        let message = super::route(&[p], &c, &|_, _| false).unwrap_err();
        assert!(message.contains("in reach"), "{message}");
    }

    #[test]
    fn the_search_stops_at_its_step_limit() {
        let mut c = channel(4, 12);
        c.step_limit = 3;
        let message = route(&crossing(4), &c).unwrap_err();
        assert!(message.contains("gave up after 3 steps"), "{message}");
    }

    #[test]
    fn a_pin_past_the_channel_or_a_net_without_pins_is_refused() {
        let c = channel(2, 12);
        assert!(route(&[net("a", &[(12, PinKind::Gate)])], &c).is_err());
        assert!(route(&[net("a", &[])], &c).is_err());
    }

    #[test]
    fn facing_pins_keep_two_tracks_apart() {
        let c = channel(3, 12);
        let nets = vec![
            net("up", &[(2, PinKind::Top), (6, PinKind::Gate)]),
            net("down", &[(2, PinKind::Bottom), (5, PinKind::Gate)]),
        ];
        let r = route(&nets, &c).unwrap();
        let up = r.trunks[0].as_ref().unwrap().track;
        let down = r.trunks[1].as_ref().unwrap().track;
        assert!(up >= down + 2, "up {up} down {down}");
        assert!(route(&nets, &channel(2, 12)).is_err());
    }

    /// A channel with jogs whose pads are refused on `blocked` tracks at half-slot 5.
    fn pad_channel(tracks: usize, blocked: &[usize]) -> Channel {
        let mut c = channel(tracks, 12);
        c.jogs = true;
        for t in blocked {
            c.pad_blocked[*t][5] = true;
        }
        c
    }

    /// A net with a gate at half-slot 5 and another at 9, held to `track`.
    fn held_gate(name: &str, kind: PinKind, track: usize) -> Net {
        let mut n = net(name, &[(5, kind), (9, PinKind::Gate)]);
        n.track = Some(track);
        n
    }

    #[test]
    fn a_gate_jogs_to_the_nearest_free_pad_track_and_the_lower_of_two_as_near() {
        // the trunk on track 3: pad tracks refused, and the one the gate must take
        let cases: [(&[usize], usize); 7] = [
            (&[2, 3, 4, 5], 1),
            (&[1, 2, 3, 4], 5),
            (&[2, 3], 4),
            (&[3, 4], 2),
            (&[3], 2),
            (&[2, 3, 4], 1),
            (&[1, 2, 3, 4, 5], 0),
        ];
        for (blocked, pad) in cases {
            let r = route(&[held_gate("a", PinKind::Gate, 3)], &pad_channel(7, blocked)).unwrap();
            assert_eq!(r.pads[0], [Some(pad), None], "{blocked:?}");
        }
        // a track that carries no metal there takes no pad either
        let mut c = pad_channel(7, &[2, 3]);
        c.blocked[4][5] = true;
        let r = route(&[held_gate("a", PinKind::Gate, 3)], &c).unwrap();
        assert_eq!(r.pads[0], [Some(1), None]);
        let r = route(&[held_gate("a", PinKind::Gate, 3)], &pad_channel(7, &[])).unwrap();
        assert_eq!(r.pads[0], [None, None]);
    }

    #[test]
    fn a_gate_with_no_free_pad_track_jogs_off_or_a_cut_column_is_refused() {
        let all: Vec<usize> = (0..4).collect();
        assert!(route(&[held_gate("a", PinKind::Gate, 2)], &pad_channel(4, &all)).is_err());
        assert!(route(&[held_gate("a", PinKind::Gate, 2)], &pad_channel(4, &[2])).is_ok());
        let mut off = pad_channel(4, &[2]);
        off.jogs = false;
        assert!(route(&[held_gate("a", PinKind::Gate, 2)], &off).is_err());
        for kind in [PinKind::GateN, PinKind::GateP] {
            assert!(route(&[held_gate("a", kind, 2)], &pad_channel(4, &[2])).is_err(), "{kind:?}");
            assert!(route(&[held_gate("a", kind, 2)], &pad_channel(4, &[1])).is_ok(), "{kind:?}");
        }
    }

    /// Net a on track 3 jogs down to its pad on track 0 at half-slot 5, and net b runs along `track`.
    fn jog_and_crossing(track: usize) -> (Channel, Vec<Net>, [Trunk; 2]) {
        let c = pad_channel(5, &[1, 2, 3, 4]);
        let a = held_gate("a", PinKind::Gate, 3);
        let mut b = net("b", &[(1, PinKind::Gate), (11, PinKind::Gate)]);
        b.track = Some(track);
        let trunks = [Trunk { track: 3, lo: 5, hi: 9 }, Trunk { track, lo: 1, hi: 11 }];
        (c, vec![a, b], trunks)
    }

    #[test]
    fn a_jog_across_another_trunk_is_refused_whichever_is_placed_first() {
        for (track, crossed) in [(0, true), (1, true), (2, true), (4, false)] {
            let (c, nets, trunks) = jog_and_crossing(track);
            for first in [0, 1] {
                let mut search = Search {
                    nets: &nets,
                    channel: &c,
                    accept: &|_, _| true,
                    order: vec![0, 1],
                    options: vec![Vec::new(); 2],
                    trunks: vec![None; 2],
                    placed: BTreeSet::new(),
                    depth_of: BTreeMap::new(),
                    steps: 0,
                };
                search.trunks[first] = Some(trunks[first].clone());
                let second = 1 - first;
                assert_eq!(search.fits(second, &trunks[second]).is_err(), crossed, "track {track}, {first} first");
            }
            let mut reversed = nets.clone();
            reversed.reverse();
            assert_eq!(route(&nets, &c).is_err(), crossed, "track {track}");
            assert_eq!(route(&reversed, &c).is_err(), crossed, "track {track}");
        }
    }

    #[test]
    fn a_metal1_link_beside_another_nets_jog_becomes_metal2() {
        // net a jogs down from track 3 to its pad on track 0 at half-slot 5, and net c's contact reaches track 1 from below
        let c = pad_channel(5, &[1, 2, 3, 4]);
        let a = held_gate("a", PinKind::Gate, 3);
        let trunks = |h: usize| vec![Some(Trunk { track: 3, lo: 5, hi: 9 }), Some(Trunk { track: 1, lo: h, hi: h + 1 })];
        for (h, link) in [(2, Link::Metal1), (4, Link::Metal2), (6, Link::Metal2), (8, Link::Metal1)] {
            let nets = [a.clone(), net("c", &[(h, PinKind::Bottom)])];
            assert_eq!(links(&c, &nets, &trunks(h))[1][0], link, "contact at {h}");
        }
        // without the jog the same contact keeps Metal1
        let mut free = c.clone();
        free.pad_blocked[3][5] = false;
        let nets = [a, net("c", &[(4, PinKind::Bottom)])];
        assert_eq!(links(&free, &nets, &trunks(4))[1][0], Link::Metal1);
    }
}
