use std::collections::BTreeMap;

use crate::rules::Nm;

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Kind {
    Nmos,
    Pmos,
}

/// One transistor of a stage. `width` is the total over every finger, as the schematic writes it.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub width: Nm,
    pub fingers: usize,
}

pub fn nmos(drain: &str, gate: &str, source: &str, width: Nm) -> Device {
    Device {
        kind: Kind::Nmos,
        drain: drain.into(),
        gate: gate.into(),
        source: source.into(),
        width,
        fingers: 1,
    }
}

pub fn pmos(drain: &str, gate: &str, source: &str, width: Nm) -> Device {
    Device {
        kind: Kind::Pmos,
        ..nmos(drain, gate, source, width)
    }
}

impl Device {
    pub fn with_fingers(mut self, fingers: usize) -> Device {
        self.fingers = fingers;
        self
    }

    pub fn finger_width(&self) -> Nm {
        self.width / self.fingers as Nm
    }
}

/// A static CMOS gate: its own pull-down and pull-up network, drawn side by side in the row.
#[derive(Clone, Debug)]
pub struct Stage {
    pub name: String,
    pub devices: Vec<Device>,
}

impl Stage {
    pub fn new(name: &str, devices: Vec<Device>) -> Stage {
        Stage {
            name: name.into(),
            devices,
        }
    }

    pub fn of(&self, kind: Kind) -> Vec<&Device> {
        self.devices.iter().filter(|d| d.kind == kind).collect()
    }
}

pub fn inverter(name: &str, input: &str, output: &str, wn: Nm, wp: Nm) -> Stage {
    Stage::new(name, vec![nmos(output, input, VSS, wn), pmos(output, input, VDD, wp)])
}

/// Inverting 2:1 multiplexer in AOI22 form: out = !((a & a_select) | (b & b_select)).
/// In each series pair the data device sits on the output side.
pub fn aoi22_mux(name: &str, a: &str, a_select: &str, b: &str, b_select: &str, out: &str, wn: Nm, wp: Nm) -> Stage {
    let na = format!("{out}_A");
    let nb = format!("{out}_B");
    let p = format!("{out}_P");
    Stage::new(
        name,
        vec![
            nmos(out, a, &na, wn),
            nmos(&na, a_select, VSS, wn),
            nmos(out, b, &nb, wn),
            nmos(&nb, b_select, VSS, wn),
            pmos(&p, a, VDD, wp),
            pmos(&p, a_select, VDD, wp),
            pmos(out, b, &p, wp),
            pmos(out, b_select, &p, wp),
        ],
    )
}

/// Inverter whose pull-down is enabled by `enable_n` on the supply side and pull-up by `enable_p`.
pub fn clocked_inverter(name: &str, input: &str, output: &str, enable_n: &str, enable_p: &str, wn: Nm, wp: Nm) -> Stage {
    let n = format!("{name}_N");
    let p = format!("{name}_P");
    Stage::new(
        name,
        vec![
            nmos(output, input, &n, wn),
            nmos(&n, enable_n, VSS, wn),
            pmos(output, input, &p, wp),
            pmos(&p, enable_p, VDD, wp),
        ],
    )
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

/// A cell's transistor netlist, stage by stage in the order they are placed along the row.
#[derive(Clone, Debug)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<(String, Direction)>,
    pub stages: Vec<Stage>,
    pub topology: Topology,
    /// The family's stages before the topology was applied.
    pub reference: Vec<Stage>,
    /// Gate pairs (NMOS gate, PMOS gate) that may share a poly column cut in two.
    pub split_pairs: Vec<(String, String)>,
}

impl Circuit {
    pub fn devices(&self) -> impl Iterator<Item = &Device> {
        self.stages.iter().flat_map(|s| s.devices.iter())
    }

    /// The same cell drawn in the family's reference stages.
    pub fn reference_circuit(&self) -> Circuit {
        Circuit {
            stages: self.reference.clone(),
            topology: Topology::Base,
            ..self.clone()
        }
    }

    pub fn device_count(&self) -> usize {
        self.devices().count()
    }

    pub fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|(p, _)| p == net)
    }

    pub fn is_supply(net: &str) -> bool {
        net == VDD || net == VSS
    }

    pub fn drives_a_gate(&self, net: &str) -> bool {
        self.devices().any(|d| d.gate == net)
    }
}

pub const SLEEP: &str = "SLEEP";
pub const SLEEP_B: &str = "SLEEP_B";

/// The leakage technique a cell family is drawn with; every technique starts from the family's
/// reference stages.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Topology {
    Base,
    /// Every device two halves in series.
    Stack,
    /// A header on every stage's pull-up and a footer on every pull-down.
    Sleep,
    /// One sleep device on each stage, on the network that is off with every input low.
    Zigzag,
    SleepyStack,
}

impl Topology {
    pub const ALL: [Topology; 5] = [Topology::Base, Topology::Stack, Topology::Sleep, Topology::Zigzag, Topology::SleepyStack];

    /// Whether the technique splits every device into halves, each of which must hold a contact.
    pub fn splits(self) -> bool {
        matches!(self, Topology::Stack | Topology::SleepyStack)
    }

    /// Whether the technique adds sleep devices, and with them the SLEEP and SLEEP_B ports.
    pub fn sleeps(self) -> bool {
        matches!(self, Topology::Sleep | Topology::Zigzag | Topology::SleepyStack)
    }

    /// Gate pairs (NMOS gate, PMOS gate) of the technique's own that may share a cut poly column.
    pub fn split_pairs(self) -> Vec<(String, String)> {
        if self.sleeps() {
            vec![(SLEEP_B.into(), SLEEP.into())]
        } else {
            Vec::new()
        }
    }

    /// The ports that the technique adds to the family's own.
    pub fn ports(self) -> Vec<(String, Direction)> {
        if self.sleeps() {
            vec![(SLEEP.into(), Direction::Input), (SLEEP_B.into(), Direction::Input)]
        } else {
            Vec::new()
        }
    }

    pub fn apply(self, stages: Vec<Stage>) -> Result<Vec<Stage>, String> {
        match self {
            Topology::Base => Ok(stages),
            Topology::Stack => stages.iter().map(forced_stack).collect(),
            Topology::Sleep => stages.iter().map(|s| gated(s, true, true)).collect(),
            Topology::Zigzag => {
                let levels = sleep_vector_levels(&stages)?;
                stages
                    .iter()
                    .map(|s| {
                        let high = levels[&output(s)?];
                        gated(s, !high, high)
                    })
                    .collect()
            }
            Topology::SleepyStack => stages.iter().map(sleepy_stack).collect(),
        }
    }
}

/// The node that joins a stage's pull-down and pull-up networks.
pub fn output(stage: &Stage) -> Result<String, String> {
    let touches = |kind: Kind, node: &str| stage.devices.iter().any(|d| d.kind == kind && (d.drain == node || d.source == node));
    let mut found: Vec<&str> = Vec::new();
    for d in &stage.devices {
        for node in [d.drain.as_str(), d.source.as_str()] {
            if !Circuit::is_supply(node) && touches(Kind::Nmos, node) && touches(Kind::Pmos, node) && !found.contains(&node) {
                found.push(node);
            }
        }
    }
    match found.as_slice() {
        [one] => Ok(one.to_string()),
        [] => Err(format!("stage {} has no node joining its two networks", stage.name)),
        _ => Err(format!("stage {} joins its networks at {}", stage.name, found.join(" and "))),
    }
}

/// Whether the devices of `kind` that conduct at `levels` join `from` to the network's supply.
fn conducts(stage: &Stage, kind: Kind, levels: &BTreeMap<String, bool>, from: &str) -> Result<bool, String> {
    let supply = if kind == Kind::Nmos { VSS } else { VDD };
    let mut reached = vec![from.to_string()];
    let mut k = 0;
    while k < reached.len() {
        let node = reached[k].clone();
        if node == supply {
            return Ok(true);
        }
        for d in stage.devices.iter().filter(|d| d.kind == kind) {
            let Some(gate) = levels.get(&d.gate) else {
                return Err(format!("stage {}: the gate {} has no level", stage.name, d.gate));
            };
            if *gate != (kind == Kind::Nmos) {
                continue;
            }
            for (a, b) in [(&d.drain, &d.source), (&d.source, &d.drain)] {
                if *a == node && !reached.contains(b) {
                    reached.push(b.clone());
                }
            }
        }
        k += 1;
    }
    Ok(false)
}

/// Every stage output's level with every input low, the zigzag's sleep vector.
pub fn sleep_vector_levels(stages: &[Stage]) -> Result<BTreeMap<String, bool>, String> {
    let outputs: Vec<String> = stages.iter().map(output).collect::<Result<_, _>>()?;
    let mut levels: BTreeMap<String, bool> = BTreeMap::new();
    for d in stages.iter().flat_map(|s| s.devices.iter()) {
        if !outputs.contains(&d.gate) {
            levels.insert(d.gate.clone(), false);
        }
    }
    // each pass settles at least one more stage, whatever order the stages come in
    for _ in 0..stages.len() {
        for (stage, out) in stages.iter().zip(&outputs) {
            if stage.devices.iter().any(|d| !levels.contains_key(&d.gate)) {
                continue;
            }
            let down = conducts(stage, Kind::Nmos, &levels, out)?;
            let up = conducts(stage, Kind::Pmos, &levels, out)?;
            if down == up {
                return Err(format!("stage {} is {} with every input low", stage.name, if down { "shorted" } else { "floating" }));
            }
            levels.insert(out.clone(), up);
        }
    }
    match outputs.iter().find(|o| !levels.contains_key(*o)) {
        Some(o) => Err(format!("the level of {o} does not follow from the inputs")),
        None => Ok(levels),
    }
}

/// A header between VDD and the stage's pull-up network and a footer between its pull-down
/// network and VSS, each as wide and in as many fingers as the widest device of its network.
fn gated(stage: &Stage, header: bool, footer: bool) -> Result<Stage, String> {
    let mut devices = stage.devices.clone();
    for (kind, wanted, supply, gate, letter) in [(Kind::Pmos, header, VDD, SLEEP, 'H'), (Kind::Nmos, footer, VSS, SLEEP_B, 'F')] {
        if !wanted {
            continue;
        }
        let virtual_rail = format!("{}_{letter}", stage.name);
        let Some(widest) = stage.devices.iter().filter(|d| d.kind == kind).max_by_key(|d| d.width) else {
            return Err(format!("stage {} has no {kind:?} network", stage.name));
        };
        let (width, fingers) = (widest.width, widest.fingers);
        for d in devices.iter_mut().filter(|d| d.kind == kind) {
            for end in [&mut d.drain, &mut d.source] {
                if end == supply {
                    *end = virtual_rail.clone();
                }
            }
        }
        devices.push(Device {
            kind,
            drain: virtual_rail,
            gate: gate.into(),
            source: supply.into(),
            width,
            fingers,
        });
    }
    Ok(Stage::new(&stage.name, devices))
}

/// How many devices a node lies from its network's supply, counting through the stage's own
/// devices of that kind.
fn supply_distance(stage: &Stage, kind: Kind) -> BTreeMap<&str, usize> {
    let supply = match kind {
        Kind::Nmos => VSS,
        Kind::Pmos => VDD,
    };
    let mut distance = BTreeMap::from([(supply, 0)]);
    let mut frontier = vec![supply];
    while !frontier.is_empty() {
        let mut next = Vec::new();
        for node in frontier {
            let here = distance[node];
            for d in stage.devices.iter().filter(|d| d.kind == kind) {
                for (a, b) in [(&d.drain, &d.source), (&d.source, &d.drain)] {
                    if a == node && !distance.contains_key(b.as_str()) {
                        distance.insert(b.as_str(), here + 1);
                        next.push(b.as_str());
                    }
                }
            }
        }
        frontier = next;
    }
    distance
}

/// Where the halves of a split device meet: `outer` is the device's terminal away from the
/// network's supply, `inner` the one nearer it, and the sleep device lies across `middle` and `inner`.
#[derive(Clone, Debug, PartialEq)]
pub struct Split {
    pub outer: String,
    pub middle: String,
    pub inner: String,
    pub sleep: &'static str,
}

/// The split of device `k` among the stage's devices of its kind.
pub fn split(stage: &Stage, kind: Kind, k: usize) -> Result<Split, String> {
    let distance = supply_distance(stage, kind);
    let Some(d) = stage.devices.iter().filter(|d| d.kind == kind).nth(k) else {
        return Err(format!("stage {} has no {kind:?} number {k}", stage.name));
    };
    let near = |node: &str| distance.get(node).copied().unwrap_or(usize::MAX);
    let (outer, inner) = match near(&d.drain).cmp(&near(&d.source)) {
        std::cmp::Ordering::Greater => (&d.drain, &d.source),
        std::cmp::Ordering::Less => (&d.source, &d.drain),
        std::cmp::Ordering::Equal => {
            return Err(format!(
                "stage {}: the {kind:?} on {} lies as near its supply from both ends",
                stage.name, d.gate
            ));
        }
    };
    let letter = if kind == Kind::Nmos { 'N' } else { 'P' };
    Ok(Split {
        outer: outer.clone(),
        middle: format!("{}_{letter}{k}", stage.name),
        inner: inner.clone(),
        sleep: if kind == Kind::Nmos { SLEEP_B } else { SLEEP },
    })
}

/// The split of the reference device of `kind` on `gate` between nodes `a` and `b`, wherever it
/// lies among the stages.
pub fn find_split(reference: &[Stage], kind: Kind, gate: &str, a: &str, b: &str) -> Result<Split, String> {
    let mut found = Vec::new();
    for stage in reference {
        for (k, d) in stage.devices.iter().filter(|d| d.kind == kind).enumerate() {
            let ends = (d.drain == a && d.source == b) || (d.drain == b && d.source == a);
            if d.gate == gate && ends {
                found.push(split(stage, kind, k)?);
            }
        }
    }
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => Err(format!("no {kind:?} on {gate} joins {a} and {b}")),
        _ => Err(format!("more than one {kind:?} on {gate} joins {a} and {b}")),
    }
}

/// Every device becomes two in series, each half its width, and a sleep device of the same half
/// width sits across the half nearer the network's supply.
fn sleepy_stack(stage: &Stage) -> Result<Stage, String> {
    let mut devices = Vec::new();
    for kind in [Kind::Nmos, Kind::Pmos] {
        for (k, d) in stage.devices.iter().filter(|d| d.kind == kind).enumerate() {
            let Split {
                outer,
                middle,
                inner,
                sleep,
            } = halves(stage, kind, k, d)?;
            let half = |drain: &str, gate: &str, source: &str| Device {
                kind,
                drain: drain.into(),
                gate: gate.into(),
                source: source.into(),
                width: d.width / 2,
                fingers: d.fingers,
            };
            devices.push(half(&outer, &d.gate, &middle));
            devices.push(half(&middle, &d.gate, &inner));
            devices.push(half(&middle, sleep, &inner));
        }
    }
    Ok(Stage::new(&stage.name, devices))
}

/// Every device becomes two in series, each half its width.
fn forced_stack(stage: &Stage) -> Result<Stage, String> {
    let mut devices = Vec::new();
    for kind in [Kind::Nmos, Kind::Pmos] {
        for (k, d) in stage.devices.iter().filter(|d| d.kind == kind).enumerate() {
            let Split { outer, middle, inner, .. } = halves(stage, kind, k, d)?;
            devices.push(Device { drain: outer, source: middle.clone(), width: d.width / 2, ..d.clone() });
            devices.push(Device { drain: middle, source: inner, width: d.width / 2, ..d.clone() });
        }
    }
    Ok(Stage::new(&stage.name, devices))
}

/// The split of device `k`, refused where its fingers cannot be halved.
fn halves(stage: &Stage, kind: Kind, k: usize, d: &Device) -> Result<Split, String> {
    if d.width % (2 * d.fingers as Nm) != 0 {
        return Err(format!("stage {}: the {kind:?} on {} cannot be halved finger by finger", stage.name, d.gate));
    }
    split(stage, kind, k)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_split_is_found_only_for_exactly_one_reference_device() {
        let stages = vec![inverter("Y", "A", "Y", 600, 900)];
        let found = find_split(&stages, Kind::Nmos, "A", "VSS", "Y").unwrap();
        assert_eq!((found.outer.as_str(), found.inner.as_str(), found.sleep), ("Y", "VSS", SLEEP_B));
        assert!(find_split(&stages, Kind::Nmos, "B", "Y", "VSS").unwrap_err().contains("no Nmos"));
        let twice = vec![inverter("Y", "A", "Y", 600, 900), inverter("Y", "A", "Y", 600, 900)];
        assert!(find_split(&twice, Kind::Pmos, "A", "Y", "VDD").unwrap_err().contains("more than one"));
    }

    #[test]
    fn a_device_as_near_its_supply_from_both_ends_cannot_be_split() {
        let stage = Stage::new("odd", vec![nmos("P", "A", "Q", 600), nmos("P", "B", "VSS", 600), nmos("Q", "C", "VSS", 600)]);
        assert!(split(&stage, Kind::Nmos, 0).unwrap_err().contains("both ends"));
        assert_eq!(split(&stage, Kind::Nmos, 1).unwrap().outer, "P");
        assert!(split(&stage, Kind::Nmos, 3).is_err());
    }

    fn reference() -> Vec<Stage> {
        crate::cells::mux4::circuit("mux4_base_x2", Topology::Base).unwrap().stages
    }

    fn sleep_devices(stage: &Stage) -> Vec<&Device> {
        stage.devices.iter().filter(|d| d.gate == SLEEP || d.gate == SLEEP_B).collect()
    }

    #[test]
    fn the_output_is_the_one_node_joining_both_networks() {
        assert_eq!(output(&inverter("Y", "A", "Y", 600, 900)).unwrap(), "Y");
        assert_eq!(output(&aoi22_mux("N", "A", "SA", "B", "SB", "N", 640, 1000)).unwrap(), "N");
        let apart = Stage::new("s", vec![nmos("Y", "A", "VSS", 600), pmos("Z", "A", "VDD", 900)]);
        assert!(output(&apart).unwrap_err().contains("no node joining"));
        let mut twice = inverter("s", "A", "Y", 600, 900);
        twice.devices.extend(inverter("s", "B", "Z", 600, 900).devices);
        assert!(output(&twice).unwrap_err().contains("Y and Z"));
    }

    #[test]
    fn the_reference_stages_settle_with_every_input_low_in_either_order() {
        let mut stages = reference();
        for _ in 0..2 {
            let levels = sleep_vector_levels(&stages).unwrap();
            for node in ["S0_B", "S1_B", "N01", "N23", "X_B"] {
                assert_eq!(levels.get(node), Some(&true), "{node}");
            }
            for node in ["M", "X", "A0", "A1", "A2", "A3", "S0", "S1"] {
                assert_eq!(levels.get(node), Some(&false), "{node}");
            }
            stages.reverse();
        }
    }

    #[test]
    fn a_shorted_floating_or_unsettled_stage_has_no_sleep_vector() {
        let high = inverter("B", "A", "B", 600, 900);
        let shorted = Stage::new("Y", vec![nmos("Y", "B", "VSS", 600), pmos("Y", "A", "VDD", 900)]);
        let floating = Stage::new("Y", vec![nmos("Y", "A", "VSS", 600), pmos("Y", "B", "VDD", 900)]);
        let message = sleep_vector_levels(&[high.clone(), shorted]).unwrap_err();
        assert!(message.contains("shorted"), "{message}");
        let message = sleep_vector_levels(&[floating, high]).unwrap_err();
        assert!(message.contains("floating"), "{message}");
        let ring = [inverter("P", "Q", "P", 600, 900), inverter("Q", "P", "Q", 600, 900)];
        let message = sleep_vector_levels(&ring).unwrap_err();
        assert!(message.contains("does not follow"), "{message}");
    }

    #[test]
    fn a_sleep_device_takes_the_widest_of_its_network_on_the_stages_own_rail() {
        let stages = Topology::Sleep.apply(reference()).unwrap();
        let output = stages.iter().find(|s| s.name == "X").unwrap();
        let header = Device { fingers: 2, ..pmos("X_H", SLEEP, VDD, 2240) };
        let footer = Device { fingers: 2, ..nmos("X_F", SLEEP_B, VSS, 1480) };
        assert_eq!(sleep_devices(output), [&header, &footer]);
        let mux = stages.iter().find(|s| s.name == "N01").unwrap();
        assert_eq!(sleep_devices(mux), [&pmos("N01_H", SLEEP, VDD, 1000), &nmos("N01_F", SLEEP_B, VSS, 640)]);

        // only the supply ends of the stage's own network move to its rail
        for (before, after) in reference().iter().zip(&stages) {
            let (rail_h, rail_f) = (format!("{}_H", before.name), format!("{}_F", before.name));
            let moved: Vec<Device> = before
                .devices
                .iter()
                .map(|d| {
                    let rail = if d.kind == Kind::Pmos { &rail_h } else { &rail_f };
                    let end = |n: &String| if Circuit::is_supply(n) { rail.clone() } else { n.clone() };
                    Device { drain: end(&d.drain), source: end(&d.source), ..d.clone() }
                })
                .collect();
            assert_eq!(after.devices[..moved.len()], moved[..], "{}", before.name);
            assert_eq!(after.devices.len(), moved.len() + 2, "{}", before.name);
        }

        // the wider device wins in either order, and a missing network is refused
        let (narrow, wide) = (pmos("Y", "A", "P", 900), pmos("P", "B", "VDD", 1200));
        for order in [vec![narrow.clone(), wide.clone()], vec![wide.clone(), narrow.clone()]] {
            let mut devices = vec![nmos("Y", "A", "VSS", 600)];
            devices.extend(order);
            let stage = gated(&Stage::new("Y", devices), true, false).unwrap();
            assert_eq!(sleep_devices(&stage), [&pmos("Y_H", SLEEP, VDD, 1200)]);
        }
        let no_pull_up = Stage::new("Y", vec![nmos("Y", "A", "VSS", 600)]);
        assert!(gated(&no_pull_up, true, false).unwrap_err().contains("no Pmos"));
        assert!(gated(&no_pull_up, false, true).is_ok());
    }

    #[test]
    fn the_zigzag_puts_a_footer_on_every_high_output_and_a_header_on_every_low_one() {
        let levels = sleep_vector_levels(&reference()).unwrap();
        let stages = Topology::Zigzag.apply(reference()).unwrap();
        for stage in &stages {
            let high = levels[&output(stage).unwrap()];
            let sleep = sleep_devices(stage);
            assert_eq!(sleep.len(), 1, "{}", stage.name);
            let (kind, gate, rail) = if high { (Kind::Nmos, SLEEP_B, "F") } else { (Kind::Pmos, SLEEP, "H") };
            assert_eq!((sleep[0].kind, sleep[0].gate.as_str()), (kind, gate), "{}", stage.name);
            assert_eq!(sleep[0].drain, format!("{}_{rail}", stage.name));
        }
        let footers: Vec<&str> = stages.iter().filter(|s| sleep_devices(s)[0].kind == Kind::Nmos).map(|s| s.name.as_str()).collect();
        assert_eq!(footers, ["S0_B", "N01", "N23", "S1_B", "X_B"]);
    }

    #[test]
    fn the_forced_stack_halves_every_device_and_refuses_an_odd_width() {
        for (before, after) in reference().iter().zip(Topology::Stack.apply(reference()).unwrap()) {
            let reference_devices: Vec<&Device> = [Kind::Nmos, Kind::Pmos].iter().flat_map(|k| before.of(*k)).collect();
            assert_eq!(after.devices.len(), 2 * reference_devices.len(), "{}", before.name);
            for (d, halves) in reference_devices.iter().zip(after.devices.chunks(2)) {
                for half in halves {
                    assert_eq!((half.kind, &half.gate, half.width, half.fingers), (d.kind, &d.gate, d.width / 2, d.fingers));
                }
                // the halves meet at a middle node of their own and keep the device's two ends
                assert_eq!(halves[0].source, halves[1].drain);
                let mut ends = [halves[0].drain.clone(), halves[1].source.clone()];
                let mut own = [d.drain.clone(), d.source.clone()];
                ends.sort();
                own.sort();
                assert_eq!(ends, own);
            }
        }
        assert!(Topology::Stack.apply(vec![inverter("Y", "A", "Y", 602, 900)]).is_ok());
        let message = Topology::Stack.apply(vec![inverter("Y", "A", "Y", 605, 900)]).unwrap_err();
        assert!(message.contains("halved"), "{message}");
        let two_fingers = |width: Nm| {
            let mut stage = inverter("Y", "A", "Y", width, 2240);
            for d in &mut stage.devices {
                d.fingers = 2;
            }
            Topology::Stack.apply(vec![stage])
        };
        assert!(two_fingers(1480).is_ok());
        assert!(two_fingers(1490).unwrap_err().contains("halved"));
    }
}
