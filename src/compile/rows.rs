use std::collections::{BTreeMap, BTreeSet};

use crate::circuit::{Circuit, Kind, SLEEP, SLEEP_B, Split, Stage, Topology, find_split};
use crate::rules::Nm;

/// What lies in one row between two diffusion slots.
#[derive(Clone, Debug, PartialEq)]
pub enum GateSlot {
    Gate { signal: String, width: Nm },
    /// The same node's diffusion runs on under no poly.
    Stretch,
    /// No active crosses: the row breaks here or has not started.
    Open,
}

/// One row of a cell: diffusion slot k holds `nodes[k]`, and gate slot k lies between slots k and k + 1.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub nodes: Vec<Option<String>>,
    pub gates: Vec<GateSlot>,
}

impl Row {
    fn empty(columns: usize) -> Row {
        Row {
            nodes: vec![None; columns + 1],
            gates: vec![GateSlot::Open; columns],
        }
    }

    pub fn columns(&self) -> usize {
        self.gates.len()
    }

    pub fn gate_signal(&self, k: usize) -> Option<&str> {
        match &self.gates[k] {
            GateSlot::Gate { signal, .. } => Some(signal),
            _ => None,
        }
    }

    pub fn gate_width(&self, k: usize) -> Option<Nm> {
        match &self.gates[k] {
            GateSlot::Gate { width, .. } => Some(*width),
            _ => None,
        }
    }

    /// Whether active joins slot k to slot k + 1.
    pub fn joined(&self, k: usize) -> bool {
        !matches!(self.gates[k], GateSlot::Open)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Rows {
    pub n: Row,
    pub p: Row,
}

impl Rows {
    /// Two rows with not even a first slot, for cells to be appended to.
    fn none() -> Rows {
        let row = || Row {
            nodes: Vec::new(),
            gates: Vec::new(),
        };
        Rows { n: row(), p: row() }
    }

    pub fn columns(&self) -> usize {
        self.n.columns()
    }

    pub fn slots(&self) -> usize {
        self.n.nodes.len()
    }

    pub fn row(&self, kind: Kind) -> &Row {
        match kind {
            Kind::Nmos => &self.n,
            Kind::Pmos => &self.p,
        }
    }
}

/// One finger: an edge between two nodes of a network graph.
#[derive(Clone, Debug)]
struct Edge {
    a: String,
    b: String,
    gate: String,
    width: Nm,
}

/// A walk through a row: nodes[i], items[i], nodes[i + 1], ... where an item is a gate or a break.
#[derive(Clone, Debug, PartialEq)]
struct Walk {
    nodes: Vec<String>,
    items: Vec<Item>,
}

#[derive(Clone, Debug, PartialEq)]
enum Item {
    Gate(String, Nm),
    Break,
}

fn edges(devices: &[&crate::circuit::Device]) -> Vec<Edge> {
    let mut out = Vec::new();
    for d in devices {
        for _ in 0..d.fingers {
            out.push(Edge {
                a: d.drain.clone(),
                b: d.source.clone(),
                gate: d.gate.clone(),
                width: d.finger_width(),
            });
        }
    }
    out
}

/// Every walk that covers each edge once with at most `slack` breaks more than the fewest, up to
/// `limit` of them.
fn walks(edges: &[Edge], limit: usize, slack: usize) -> Vec<Walk> {
    let mut degree: BTreeMap<&str, usize> = BTreeMap::new();
    for e in edges {
        *degree.entry(&e.a).or_default() += 1;
        *degree.entry(&e.b).or_default() += 1;
    }
    let nodes: Vec<String> = degree.keys().map(|s| s.to_string()).collect();
    let mut found = Vec::new();
    let mut seen = BTreeSet::new();
    let mut used = vec![false; edges.len()];
    let mut best = usize::MAX;
    for start in &nodes {
        let mut walk = Walk {
            nodes: vec![start.clone()],
            items: Vec::new(),
        };
        search(edges, &nodes, &mut used, &mut walk, &mut found, &mut seen, &mut best, limit, slack);
    }
    let fewest = found.iter().map(breaks).min().unwrap_or(0);
    found.retain(|w| breaks(w) <= fewest + slack);
    found
}

fn breaks(w: &Walk) -> usize {
    w.items.iter().filter(|i| **i == Item::Break).count()
}

#[allow(clippy::too_many_arguments)]
fn search(
    edges: &[Edge],
    nodes: &[String],
    used: &mut Vec<bool>,
    walk: &mut Walk,
    found: &mut Vec<Walk>,
    seen: &mut BTreeSet<String>,
    best: &mut usize,
    limit: usize,
    slack: usize,
) {
    if found.len() >= limit || breaks(walk) > best.saturating_add(slack) {
        return;
    }
    if used.iter().all(|u| *u) {
        let key = format!("{:?}", walk);
        if seen.insert(key) {
            *best = (*best).min(breaks(walk));
            found.push(walk.clone());
        }
        return;
    }
    let here = walk.nodes.last().cloned().unwrap_or_default();
    let mut moved = false;
    let mut tried = BTreeSet::new();
    for (i, e) in edges.iter().enumerate() {
        if used[i] || (e.a != here && e.b != here) {
            continue;
        }
        let next = if e.a == here { e.b.clone() } else { e.a.clone() };
        // parallel fingers of one gate lead to the same walks
        if !tried.insert((next.clone(), e.gate.clone(), e.width)) {
            continue;
        }
        moved = true;
        used[i] = true;
        walk.items.push(Item::Gate(e.gate.clone(), e.width));
        walk.nodes.push(next);
        search(edges, nodes, used, walk, found, seen, best, limit, slack);
        walk.nodes.pop();
        walk.items.pop();
        used[i] = false;
    }
    if !moved {
        for start in nodes {
            let open = edges.iter().enumerate().any(|(i, e)| !used[i] && (&e.a == start || &e.b == start));
            if !open {
                continue;
            }
            walk.items.push(Item::Break);
            walk.nodes.push(start.clone());
            search(edges, nodes, used, walk, found, seen, best, limit, slack);
            walk.nodes.pop();
            walk.items.pop();
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Step {
    Both,
    OnlyN,
    OnlyP,
}

/// Aligns the two walks column by column, fewest columns first, then most shared poly columns.
fn align(n: &Walk, p: &Walk, split_pairs: &[(String, String)]) -> Option<(Rows, usize)> {
    let (a, b) = (n.items.len(), p.items.len());
    let pair_cost = |i: usize, j: usize| -> Option<(usize, usize)> {
        match (&n.items[i], &p.items[j]) {
            (Item::Gate(x, _), Item::Gate(y, _)) if x == y => Some((1, 0)),
            (Item::Gate(x, _), Item::Gate(y, _)) => {
                if split_pairs.iter().any(|(sn, sp)| sn == x && sp == y) {
                    Some((1, 1))
                } else {
                    None
                }
            }
            _ => Some((1, 1)),
        }
    };
    // cost: (columns, unshared columns)
    let mut cost = vec![vec![(usize::MAX, usize::MAX); b + 1]; a + 1];
    let mut from = vec![vec![Step::Both; b + 1]; a + 1];
    cost[0][0] = (0, 0);
    for i in 0..=a {
        for j in 0..=b {
            let here = cost[i][j];
            if here.0 == usize::MAX {
                continue;
            }
            let mut relax = |ni: usize, nj: usize, add: (usize, usize), step: Step| {
                let c = (here.0 + add.0, here.1 + add.1);
                if c < cost[ni][nj] {
                    cost[ni][nj] = c;
                    from[ni][nj] = step;
                }
            };
            if i < a && j < b {
                if let Some(add) = pair_cost(i, j) {
                    relax(i + 1, j + 1, add, Step::Both);
                }
            }
            if i < a {
                relax(i + 1, j, (1, 1), Step::OnlyN);
            }
            if j < b {
                relax(i, j + 1, (1, 1), Step::OnlyP);
            }
        }
    }
    if cost[a][b].0 == usize::MAX {
        return None;
    }
    let mut steps = Vec::new();
    let (mut i, mut j) = (a, b);
    while i > 0 || j > 0 {
        let s = from[i][j];
        steps.push(s);
        match s {
            Step::Both => {
                i -= 1;
                j -= 1
            }
            Step::OnlyN => i -= 1,
            Step::OnlyP => j -= 1,
        }
    }
    steps.reverse();
    let columns = steps.len();
    let mut rows = Rows {
        n: Row::empty(columns),
        p: Row::empty(columns),
    };
    lay(&mut rows.n, n, &steps, |s| s != Step::OnlyP);
    lay(&mut rows.p, p, &steps, |s| s != Step::OnlyN);
    Some((rows, cost[a][b].1))
}

fn lay(row: &mut Row, walk: &Walk, steps: &[Step], takes: impl Fn(Step) -> bool) {
    let mut i = 0;
    let last = walk.items.len();
    for (c, s) in steps.iter().enumerate() {
        if takes(*s) {
            row.nodes[c] = Some(walk.nodes[i].clone());
            row.gates[c] = match &walk.items[i] {
                Item::Gate(signal, width) => GateSlot::Gate {
                    signal: signal.clone(),
                    width: *width,
                },
                Item::Break => GateSlot::Open,
            };
            row.nodes[c + 1] = Some(walk.nodes[i + 1].clone());
            i += 1;
        } else if i > 0 && i < last {
            row.nodes[c] = Some(walk.nodes[i].clone());
            row.gates[c] = GateSlot::Stretch;
            row.nodes[c + 1] = Some(walk.nodes[i].clone());
        }
    }
}

/// Pieces of diffusion whose node needs a contact and is no supply: the channel's pins.
fn signal_contacts(rows: &Rows, needs_contact: &dyn Fn(&str) -> bool) -> usize {
    let nodes: BTreeSet<&String> = rows.n.nodes.iter().chain(&rows.p.nodes).flatten().collect();
    nodes
        .into_iter()
        .filter(|n| !Circuit::is_supply(n) && needs_contact(n))
        .map(|n| pieces(rows, n))
        .sum()
}

/// The narrowest layouts of one stage, one for each pair of end nodes.
fn stage_layouts(stage: &Stage, split_pairs: &[(String, String)], circuit: &Circuit) -> Result<Vec<(Rows, usize)>, String> {
    // Walks of one network, at most; every pair of an NMOS and a PMOS walk is aligned.
    const WALKS: usize = 300;
    let n_edges = edges(&stage.of(Kind::Nmos));
    let p_edges = edges(&stage.of(Kind::Pmos));
    if n_edges.is_empty() || p_edges.is_empty() {
        return Err(format!("{}: stage {} needs both a pull-down and a pull-up", circuit.name, stage.name));
    }
    // A header or footer makes its virtual rail a node of odd degree, and the narrowest rows then
    // often break once more than the fewest, to bring the rail back beside its sleep device.
    let slack = usize::from(matches!(circuit.topology, Topology::Sleep | Topology::Zigzag));
    let n_walks = walks(&n_edges, WALKS, slack);
    let p_walks = walks(&p_edges, WALKS, slack);
    let wired = |node: &str| circuit.is_port(node) || circuit.drives_a_gate(node);
    let rails: Vec<&str> = stage
        .devices
        .iter()
        .filter(|d| matches!(circuit.topology, Topology::Sleep | Topology::Zigzag) && (d.gate == SLEEP || d.gate == SLEEP_B))
        .map(|d| d.drain.as_str())
        .collect();
    let mut fewest = (usize::MAX, usize::MAX, usize::MAX, usize::MAX);
    let mut kept: BTreeMap<String, (Rows, usize)> = BTreeMap::new();
    for nw in &n_walks {
        for pw in &p_walks {
            let Some((rows, unshared)) = align(nw, pw, split_pairs) else { continue };
            let needs_contact = |n: &str| wired(n) || pieces(&rows, n) > 1;
            let covered = under_bars(&rows, &rails, &needs_contact);
            // Where sleep devices are added, every internal node split in pieces costs a channel
            // net, which the crowded channel values as much as a column.
            let split_nodes = if rails.is_empty() { 0 } else { internal_splits(&rows, &wired) };
            if (rows.columns() + split_nodes, covered, unshared) > (fewest.0, fewest.1, fewest.2) {
                continue;
            }
            let pins = signal_contacts(&rows, &needs_contact);
            let cost = (rows.columns() + split_nodes, covered, unshared, pins);
            if cost > fewest {
                continue;
            }
            if cost < fewest {
                fewest = cost;
                kept.clear();
            }
            let key = format!(
                "{:?}{:?}{:?}{:?}",
                rows.n.nodes.first(),
                rows.p.nodes.first(),
                rows.n.nodes.last(),
                rows.p.nodes.last()
            );
            kept.entry(key).or_insert((rows, pins));
        }
    }
    if kept.is_empty() {
        return Err(format!("{}: stage {} has no layout whose poly columns line up", circuit.name, stage.name));
    }
    Ok(kept.into_values().collect())
}

/// Contacted pieces of other nodes that lie between the two ends of a virtual rail in its row,
/// which the rail's Metal2 bar would pass over.
fn under_bars(rows: &Rows, rails: &[&str], needs_contact: &dyn Fn(&str) -> bool) -> usize {
    let mut count = 0;
    for row in [&rows.n, &rows.p] {
        for rail in rails {
            let at: Vec<usize> = (0..row.nodes.len()).filter(|k| row.nodes[*k].as_deref() == Some(*rail)).collect();
            let (Some(first), Some(last)) = (at.first(), at.last()) else { continue };
            count += (first + 1..*last)
                .filter(|k| row.nodes[*k].as_deref().is_some_and(|n| n != *rail && !Circuit::is_supply(n) && needs_contact(n)))
                .count();
        }
    }
    count
}

/// How many pieces beyond the first the internal nodes have: nodes that are no supply, port or
/// gate input, each of whose extra pieces the channel must join.
fn internal_splits(rows: &Rows, wired: &dyn Fn(&str) -> bool) -> usize {
    let nodes: BTreeSet<&String> = rows.n.nodes.iter().chain(&rows.p.nodes).flatten().collect();
    nodes
        .into_iter()
        .filter(|n| !Circuit::is_supply(n) && !wired(n))
        .map(|n| pieces(rows, n).saturating_sub(1))
        .sum()
}

/// How many separate pieces of diffusion a node has in both rows.
pub fn pieces(rows: &Rows, node: &str) -> usize {
    let mut count = 0;
    for row in [&rows.n, &rows.p] {
        for k in 0..row.nodes.len() {
            let starts = k == 0 || row.gates[k - 1] != GateSlot::Stretch;
            if starts && row.nodes[k].as_deref() == Some(node) {
                count += 1;
            }
        }
    }
    count
}

fn mergeable(a: &Option<String>, b: &Option<String>) -> bool {
    match (a, b) {
        (Some(x), Some(y)) => x == y,
        _ => true,
    }
}

fn joins(a: &Rows, b: &Rows) -> bool {
    let ln = a.n.nodes.last().cloned().flatten();
    let lp = a.p.nodes.last().cloned().flatten();
    mergeable(&ln, &b.n.nodes[0]) && mergeable(&lp, &b.p.nodes[0])
}

fn append(cell: &mut Rows, next: &Rows) {
    if cell.n.nodes.is_empty() {
        *cell = next.clone();
        return;
    }
    if joins(cell, next) {
        for (mine, theirs) in [(&mut cell.n, &next.n), (&mut cell.p, &next.p)] {
            if let Some(last) = mine.nodes.last_mut() {
                if last.is_none() {
                    *last = theirs.nodes[0].clone();
                }
            }
        }
    } else {
        cell.n.gates.push(GateSlot::Open);
        cell.p.gates.push(GateSlot::Open);
        cell.n.nodes.push(next.n.nodes[0].clone());
        cell.p.nodes.push(next.p.nodes[0].clone());
    }
    cell.n.nodes.extend(next.n.nodes[1..].iter().cloned());
    cell.p.nodes.extend(next.p.nodes[1..].iter().cloned());
    cell.n.gates.extend(next.n.gates.iter().cloned());
    cell.p.gates.extend(next.p.gates.iter().cloned());
}

/// Places the stages in their given order. A topology that splits its devices is placed as its
/// reference stages first, and then every reference column is opened out into its split devices.
pub fn place(circuit: &Circuit) -> Result<Rows, String> {
    if circuit.topology.splits() {
        let base = place_stages(&circuit.reference_circuit())?;
        return expand(&base, circuit).map_err(|e| format!("{}: {e}", circuit.name));
    }
    place_stages(circuit)
}

/// One reference column opened out: a row's diffusion slots and the gate slots between them.
#[derive(Clone, Debug)]
struct Piece {
    nodes: Vec<Option<String>>,
    gates: Vec<GateSlot>,
}

impl Piece {
    fn first(&self) -> &Option<String> {
        &self.nodes[0]
    }
}

/// Which column of the three holds the sleep device, counted from 1.
fn sleep_columns(outer_left: bool) -> [usize; 2] {
    if outer_left { [3, 2] } else { [1, 2] }
}

/// The three columns of a split device with its outer terminal on the left or right. The two
/// halves and the sleep device meet at the middle node, so it takes the end away from the outer
/// terminal and comes back once more between them.
fn split_piece(split: &Split, gate: &str, width: Nm, outer_left: bool, sleep_at: usize) -> Piece {
    let node = |n: &str| Some(n.to_string());
    let on = |signal: &str| GateSlot::Gate {
        signal: signal.into(),
        width: width / 2,
    };
    let (m, o, i) = (&split.middle, &split.outer, &split.inner);
    match (outer_left, sleep_at) {
        (true, 3) => Piece {
            nodes: vec![node(o), node(m), node(i), node(m)],
            gates: vec![on(gate), on(gate), on(split.sleep)],
        },
        (true, _) => Piece {
            nodes: vec![node(o), node(m), node(i), node(m)],
            gates: vec![on(gate), on(split.sleep), on(gate)],
        },
        (false, 1) => Piece {
            nodes: vec![node(m), node(i), node(m), node(o)],
            gates: vec![on(split.sleep), on(gate), on(gate)],
        },
        (false, _) => Piece {
            nodes: vec![node(m), node(i), node(m), node(o)],
            gates: vec![on(gate), on(split.sleep), on(gate)],
        },
    }
}

/// The two columns of a split device with no sleep device: its halves meet at the middle node,
/// which lies in one piece between them.
fn stack_piece(split: &Split, gate: &str, width: Nm, outer_left: bool) -> Piece {
    let node = |n: &str| Some(n.to_string());
    let on = GateSlot::Gate {
        signal: gate.into(),
        width: width / 2,
    };
    let (left, right) = if outer_left { (&split.outer, &split.inner) } else { (&split.inner, &split.outer) };
    Piece {
        nodes: vec![node(left), node(&split.middle), node(right)],
        gates: vec![on.clone(), on],
    }
}

/// Opens every reference column into its split devices: two columns for the two halves, and in
/// the sleepy stack a third for the sleep device. Both rows put their sleep devices in the same
/// column, so that SLEEP_B and SLEEP share a cut poly column, and a row whose reference column
/// has no gate stays open beside them.
fn expand(base: &Rows, circuit: &Circuit) -> Result<Rows, String> {
    let sleepy = circuit.topology == Topology::SleepyStack;
    let mut pieces: Vec<(Piece, Piece)> = Vec::new();
    for k in 0..base.columns() {
        let mut splits = Vec::new();
        for (kind, row) in [(Kind::Nmos, &base.n), (Kind::Pmos, &base.p)] {
            splits.push(match &row.gates[k] {
                GateSlot::Gate { signal, width } => {
                    let (Some(a), Some(b)) = (&row.nodes[k], &row.nodes[k + 1]) else {
                        return Err(format!("column {k} of the {kind:?} row has a gate without diffusion"));
                    };
                    let split = find_split(&circuit.reference, kind, signal, a, b)?;
                    let outer_left = split.outer == *a;
                    Some((split, signal.clone(), *width, outer_left))
                }
                _ => None,
            });
        }
        let allowed: Vec<[usize; 2]> = splits.iter().flatten().map(|s| sleep_columns(s.3)).collect();
        // the sleep device at an end keeps the two gate columns of one signal side by side
        let sleep_at = [1, 3, 2]
            .into_iter()
            .find(|c| allowed.iter().all(|a| a.contains(c)))
            .unwrap_or(2);
        // A row with no device in this column stays open beside the other; its neighbours'
        // ends are those of their own split devices.
        let open = |columns: usize| Piece {
            nodes: vec![None; columns + 1],
            gates: vec![GateSlot::Open; columns],
        };
        let columns = match (splits.iter().all(|s| s.is_none()), sleepy) {
            (true, _) => 1,
            (false, true) => 3,
            (false, false) => 2,
        };
        let one = |split: &Option<(Split, String, Nm, bool)>| match split {
            Some((split, gate, width, outer_left)) if sleepy => split_piece(split, gate, *width, *outer_left, sleep_at),
            Some((split, gate, width, outer_left)) => stack_piece(split, gate, *width, *outer_left),
            None => open(columns),
        };
        pieces.push((one(&splits[0]), one(&splits[1])));
    }
    let mut rows = Rows::none();
    for (n, p) in pieces {
        if rows.n.nodes.is_empty() {
            rows.n.nodes.push(n.first().clone());
            rows.p.nodes.push(p.first().clone());
        } else {
            let n_last = rows.n.nodes.pop().flatten();
            let p_last = rows.p.nodes.pop().flatten();
            if mergeable(&n_last, n.first()) && mergeable(&p_last, p.first()) {
                rows.n.nodes.push(n_last.or(n.first().clone()));
                rows.p.nodes.push(p_last.or(p.first().clone()));
            } else {
                // a column of its own where either row must break
                for (row, last, next) in [(&mut rows.n, n_last, n.first()), (&mut rows.p, p_last, p.first())] {
                    let runs_on = last.is_some() && last == *next;
                    row.gates.push(if runs_on { GateSlot::Stretch } else { GateSlot::Open });
                    row.nodes.push(last);
                    row.nodes.push(next.clone());
                }
            }
        }
        rows.n.nodes.extend(n.nodes[1..].iter().cloned());
        rows.p.nodes.extend(p.nodes[1..].iter().cloned());
        rows.n.gates.extend(n.gates);
        rows.p.gates.extend(p.gates);
    }
    Ok(rows)
}

/// Places the stages in their given order, each in the layout that keeps the row narrowest:
/// a stage shares its first diffusion slot with the one before where both rows allow.
fn place_stages(circuit: &Circuit) -> Result<Rows, String> {
    if circuit.stages.is_empty() {
        return Err(format!("{}: no stages", circuit.name));
    }
    let mut options = Vec::new();
    for stage in &circuit.stages {
        options.push(stage_layouts(stage, &circuit.split_pairs, circuit)?);
    }
    // fewest slots, then fewest channel pins, over the whole sequence
    let mut best: Vec<Vec<((usize, usize), usize)>> = Vec::new();
    for (s, opts) in options.iter().enumerate() {
        let mut row = Vec::new();
        for (rows, pins) in opts {
            let own = rows.columns();
            if s == 0 {
                row.push(((own + 1, *pins), usize::MAX));
                continue;
            }
            let mut pick = ((usize::MAX, usize::MAX), usize::MAX);
            for (k, (prev_rows, _)) in options[s - 1].iter().enumerate() {
                let (cost, _) = best[s - 1][k];
                let extra = if joins(prev_rows, rows) { own } else { own + 1 };
                let c = (cost.0 + extra, cost.1 + pins);
                if c < pick.0 {
                    pick = (c, k);
                }
            }
            row.push(pick);
        }
        best.push(row);
    }
    let last = best.len() - 1;
    let mut k = (0..best[last].len()).min_by_key(|k| best[last][*k].0).unwrap_or(0);
    let mut picks = vec![0; best.len()];
    for s in (0..best.len()).rev() {
        picks[s] = k;
        k = best[s][k].1;
    }
    let mut cell = Rows::none();
    for (s, pick) in picks.iter().enumerate() {
        append(&mut cell, &options[s][*pick].0);
    }
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::aoi22_mux;

    #[test]
    fn an_aoi22_walks_each_network_without_a_break() {
        let stage = aoi22_mux("N", "A", "SA", "B", "SB", "N", 640, 1000);
        for kind in [Kind::Nmos, Kind::Pmos] {
            let found = walks(&edges(&stage.of(kind)), 1000, 0);
            assert!(!found.is_empty());
            assert!(found.iter().all(|w| breaks(w) == 0 && w.items.len() == 4), "{kind:?}");
        }
    }

    #[test]
    fn two_separate_devices_need_one_break() {
        let stage = Stage::new(
            "two",
            vec![crate::circuit::nmos("X", "A", "VSS", 600), crate::circuit::nmos("Y", "B", "Z", 600)],
        );
        let found = walks(&edges(&stage.of(Kind::Nmos)), 1000, 0);
        assert!(!found.is_empty());
        assert!(found.iter().all(|w| breaks(w) == 1));
    }

    #[test]
    fn fingers_of_one_device_walk_as_parallel_edges() {
        let stage = Stage::new("x", vec![crate::circuit::nmos("X", "A", "VSS", 1480).with_fingers(2)]);
        let found = walks(&edges(&stage.of(Kind::Nmos)), 1000, 0);
        assert!(found.iter().any(|w| w.nodes == ["VSS", "X", "VSS"]));
        assert!(found.iter().all(|w| w.items == [Item::Gate("A".into(), 740), Item::Gate("A".into(), 740)]));
    }

    /// A sleepy-stack inverter pair, as the multiplexer family would build it.
    fn sleepy(stages: Vec<Stage>) -> Circuit {
        use crate::circuit::{Direction, Topology};
        Circuit {
            name: "probe".into(),
            ports: vec![("A".into(), Direction::Input), ("Y".into(), Direction::Output)],
            stages: Topology::SleepyStack.apply(stages.clone()).unwrap(),
            reference: stages,
            topology: Topology::SleepyStack,
            split_pairs: Topology::SleepyStack.split_pairs(),
        }
    }

    #[test]
    fn each_reference_column_opens_into_three_with_both_sleep_gates_in_one() {
        use crate::circuit::inverter;
        let c = sleepy(vec![inverter("Y1", "A", "Y1", 600, 900), inverter("Y", "Y1", "Y", 600, 900)]);
        let rows = place(&c).unwrap();
        let gates = |row: &Row, signal: &str| (0..row.columns()).filter(|k| row.gate_signal(*k) == Some(signal)).collect::<Vec<_>>();
        assert_eq!(gates(&rows.n, "SLEEP_B"), gates(&rows.p, "SLEEP"));
        assert_eq!(gates(&rows.n, "SLEEP_B").len(), 2);
        for signal in ["A", "Y1"] {
            assert_eq!(gates(&rows.n, signal), gates(&rows.p, signal), "{signal}");
            assert_eq!(gates(&rows.n, signal).len(), 2, "{signal}");
        }
        // every middle node lies in two pieces, two slots apart, in its own row only
        for (row, middles) in [(&rows.n, ["Y1_N0", "Y_N0"]), (&rows.p, ["Y1_P0", "Y_P0"])] {
            for m in middles {
                let at: Vec<usize> = (0..row.nodes.len()).filter(|k| row.nodes[*k].as_deref() == Some(m)).collect();
                assert_eq!(at.len(), 2, "{m}");
                assert_eq!(at[1] - at[0], 2, "{m}");
            }
        }
    }

    #[test]
    fn outer_terminals_on_opposite_sides_put_the_sleep_device_in_the_middle_column() {
        for outer_left in [true, false] {
            let allowed = [sleep_columns(outer_left), sleep_columns(!outer_left)];
            let common: Vec<usize> = [1, 2, 3].into_iter().filter(|c| allowed.iter().all(|a| a.contains(c))).collect();
            assert_eq!(common, vec![2]);
        }
        assert_eq!(sleep_columns(true), [3, 2]);
        assert_eq!(sleep_columns(false), [1, 2]);
    }

    /// A row of the given nodes with a gate between every two of them, or a stretch where `|` stands.
    fn row(text: &str) -> Row {
        let mut nodes = Vec::new();
        let mut gates = Vec::new();
        for word in text.split_whitespace() {
            match word {
                "|" => gates.push(GateSlot::Stretch),
                node => nodes.push(Some(node.to_string())),
            }
            if nodes.len() > gates.len() + 1 {
                gates.push(GateSlot::Gate { signal: "G".into(), width: 600 });
            }
        }
        Row { nodes, gates }
    }

    #[test]
    fn internal_splits_count_the_extra_pieces_of_unwired_nodes_only() {
        let none = |_: &str| false;
        let rows = Rows { n: row("VSS M Y M VSS"), p: row("VDD Y VDD") };
        // M lies in two pieces of one row, Y in one piece of each row
        assert_eq!(internal_splits(&rows, &none), 2);
        assert_eq!(internal_splits(&rows, &|n: &str| n == "M"), 1);
        assert_eq!(internal_splits(&rows, &|n: &str| n == "M" || n == "Y"), 0);
        // a stretch keeps one piece
        let stretched = Rows { n: row("VSS M | M Y"), p: row("VDD Y VDD") };
        assert_eq!(internal_splits(&stretched, &|n: &str| n == "Y"), 0);
        let four = Rows { n: row("M VSS M Y M"), p: row("VDD M VDD") };
        assert_eq!(internal_splits(&four, &none), 3);
        assert_eq!(internal_splits(&four, &|n: &str| n == "M"), 0);
    }

    #[test]
    fn under_bars_count_contacted_pieces_strictly_between_a_rails_ends() {
        let all = |_: &str| true;
        let rows = Rows { n: row("A Y_F B VSS C Y_F D"), p: row("VDD Y Y_F VDD") };
        assert_eq!(under_bars(&rows, &["Y_F"], &all), 2);
        assert_eq!(under_bars(&rows, &["Y_F"], &|n: &str| n != "B"), 1);
        assert_eq!(under_bars(&rows, &[], &all), 0);
        // the nearest slots inside each end, and just outside them
        let inside = Rows { n: row("Y_F B Y_F"), p: row("VDD Y VDD") };
        assert_eq!(under_bars(&inside, &["Y_F"], &all), 1);
        let outside = Rows { n: row("B Y_F Y_F B"), p: row("Y_H B Y_H") };
        assert_eq!(under_bars(&outside, &["Y_F"], &all), 0);
        assert_eq!(under_bars(&outside, &["Y_F", "Y_H"], &all), 1);
        let lone = Rows { n: row("A Y_F B"), p: row("VDD Y VDD") };
        assert_eq!(under_bars(&lone, &["Y_F"], &all), 0);
    }

    #[test]
    fn one_break_of_slack_keeps_walks_with_one_more_break_and_no_slack_does_not() {
        use crate::circuit::{SLEEP_B, nmos};
        // a footer makes a path Y, Y_F, VSS: no break at the fewest, one when it starts at Y_F
        let stage = Stage::new("Y", vec![nmos("Y", "A", "Y_F", 600), nmos("Y_F", SLEEP_B, "VSS", 600)]);
        let footer = edges(&stage.of(Kind::Nmos));
        let tight = walks(&footer, 1000, 0);
        let loose = walks(&footer, 1000, 1);
        assert!(!tight.is_empty() && tight.iter().all(|w| breaks(w) == 0));
        assert!(tight.iter().all(|w| loose.contains(w)));
        assert!(loose.iter().any(|w| breaks(w) == 1 && w.nodes[0] == "Y_F"));
        assert!(loose.iter().all(|w| breaks(w) <= 1));
        // slack counts from the fewest, which here is one
        let apart = Stage::new("two", vec![nmos("X", "A", "VSS", 600), nmos("Y", "B", "Z", 600), nmos("Z", "C", "W", 600)]);
        let apart = edges(&apart.of(Kind::Nmos));
        assert!(walks(&apart, 1000, 0).iter().all(|w| breaks(w) == 1));
        let loose = walks(&apart, 1000, 1);
        assert!(loose.iter().any(|w| breaks(w) == 2) && loose.iter().all(|w| breaks(w) <= 2));
    }
}
