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
}

#[derive(Clone, Debug)]
pub struct Net {
    pub name: String,
    pub pins: Vec<Pin>,
    pub port: bool,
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

/// The spans a net's trunk may take: its pins' span, stretched to the least span either way.
fn spans(net: &Net, channel: &Channel) -> Vec<(usize, usize)> {
    let lo = net.pins.iter().map(|p| p.h).min().unwrap_or(0);
    let hi = net.pins.iter().map(|p| p.h).max().unwrap_or(0);
    let short = channel.min_span.saturating_sub(hi - lo);
    if short == 0 {
        return vec![(lo, hi)];
    }
    let mut out = Vec::new();
    for left in 0..=short {
        let right = short - left;
        if left <= lo && hi + right < channel.positions {
            out.push((lo - left, hi + right));
        }
    }
    out
}

fn free_of_blocks(channel: &Channel, track: usize, lo: usize, hi: usize) -> bool {
    let from = lo.saturating_sub(1);
    let to = (hi + 1).min(channel.positions - 1);
    (from..=to).all(|h| !channel.blocked[track][h])
}

struct Search<'a> {
    nets: &'a [Net],
    channel: &'a Channel,
    order: Vec<usize>,
    options: Vec<Vec<(usize, usize)>>,
    trunks: Vec<Option<Trunk>>,
    steps: usize,
}

impl Search<'_> {
    /// Whether net i on this trunk keeps every rule against the nets placed so far.
    fn fits(&self, i: usize, t: &Trunk) -> bool {
        let a = &self.nets[i];
        for (j, other) in self.trunks.iter().enumerate() {
            let Some(o) = other else { continue };
            if o.track == t.track && !(t.hi + 2 <= o.lo || o.hi + 2 <= t.lo) {
                return false;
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
                        return false;
                    }
                }
            }
        }
        true
    }

    fn run(&mut self, depth: usize) -> Result<bool, String> {
        if depth == self.order.len() {
            return Ok(true);
        }
        let i = self.order[depth];
        let net = &self.nets[i];
        let bottoms = net.pins.iter().filter(|p| p.kind == PinKind::Bottom || p.kind == PinKind::GateN).count();
        let tops = net.pins.iter().filter(|p| p.kind == PinKind::Top || p.kind == PinKind::GateP).count();
        let mut tracks: Vec<usize> = (0..self.channel.tracks()).collect();
        if tops > bottoms {
            tracks.reverse();
        }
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
                if !free_of_blocks(self.channel, track, lo, hi) {
                    continue;
                }
                let trunk = Trunk { track, lo, hi };
                if !self.fits(i, &trunk) {
                    continue;
                }
                self.trunks[i] = Some(trunk);
                if self.run(depth + 1)? {
                    return Ok(true);
                }
                self.trunks[i] = None;
            }
        }
        Ok(false)
    }
}

/// Whether a diffusion pin can reach its trunk in Metal1 without passing another net's trunk.
fn metal1_clear(trunks: &[Option<Trunk>], own: usize, pin: &Pin) -> bool {
    let track = match &trunks[own] {
        Some(t) => t.track,
        None => return false,
    };
    trunks.iter().enumerate().all(|(j, other)| {
        let Some(o) = other else { return true };
        if j == own {
            return true;
        }
        let between = match pin.kind {
            PinKind::Bottom => o.track < track,
            PinKind::Top => o.track > track,
            _ => false,
        };
        !between || pin.h + 1 < o.lo || pin.h > o.hi + 1
    })
}

/// Gives each net one Metal1 trunk on one track. Diffusion pins reach it in Metal1 where no other
/// trunk is in the way and in Metal2 otherwise; gate pins reach it by a poly contact on its track.
pub fn route(nets: &[Net], channel: &Channel) -> Result<Routed, String> {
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
        order,
        options,
        trunks: vec![None; nets.len()],
        steps: 0,
    };
    if !search.run(0)? {
        return Err(format!(
            "the channel's {} tracks cannot carry its {} nets",
            channel.tracks(),
            search.order.len()
        ));
    }
    let trunks = search.trunks;
    let links = nets
        .iter()
        .enumerate()
        .map(|(i, net)| {
            net.pins
                .iter()
                .map(|p| match p.kind {
                    PinKind::Top | PinKind::Bottom if !metal1_clear(&trunks, i, p) => Link::Metal2,
                    _ => Link::Metal1,
                })
                .collect()
        })
        .collect();
    Ok(Routed { trunks, links })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn channel(tracks: usize, positions: usize) -> Channel {
        Channel {
            positions,
            blocked: vec![vec![false; positions]; tracks],
            min_span: 1,
            step_limit: 100_000,
        }
    }

    fn net(name: &str, pins: &[(usize, PinKind)]) -> Net {
        Net {
            name: name.into(),
            pins: pins.iter().map(|(h, kind)| Pin { h: *h, kind: *kind }).collect(),
            port: false,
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
}
