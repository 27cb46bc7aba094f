use crate::design_rules::{usable_tracks, DesignRules};
use crate::error::{Error, Result};
use crate::kit::{is_rail, VDD, VSS};
use crate::place::{blocked_tracks, free_tracks, sd_access, Column, Placement, Slot, Strip};
use crate::template::Template;
use std::cmp::{Ordering, Reverse};
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    M1,
    M2,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Node {
    pub column: usize,
    pub track: i64,
    pub layer: Layer,
}

/// A step between two neighbouring nodes, or a via between the layers of one place.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Edge(pub Node, pub Node);

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum GateSide {
    N,
    P,
    Both,
}

#[derive(Debug, Clone, Default)]
pub struct NetRoute {
    pub edges: BTreeSet<Edge>,
    pub nodes: BTreeSet<Node>,
    /// Poly contacts: column, track and which gates they serve.
    pub poly_contacts: Vec<(usize, i64, GateSide)>,
    /// Source/drain contacts: column, strip and the track where the net reaches them.
    pub access: Vec<(usize, Strip, i64)>,
    /// The port's Metal1 nodes on pin tracks, where its pin may go.
    pub pin_nodes: Vec<Node>,
}

#[derive(Debug, Clone, Default)]
pub struct Routing {
    pub nets: BTreeMap<String, NetRoute>,
}

impl NetRoute {
    /// Metal2 nodes at a Via1 or at a step to another track: their Metal2 reaches past the
    /// track's wire, up to a Via1 landing's half length.
    pub fn tall_nodes(&self) -> BTreeSet<Node> {
        let mut tall = BTreeSet::new();
        for e in &self.edges {
            let (a, b) = makes_tall(e.0, e.1);
            if a {
                tall.insert(e.0);
            }
            if b {
                tall.insert(e.1);
            }
        }
        tall
    }

    /// Whether a Metal2 wire of this net runs along a track across the boundary after column b.
    pub fn crosses_m2(&self, b: usize) -> bool {
        self.edges
            .iter()
            .any(|e| e.0.layer == Layer::M2 && e.1.layer == Layer::M2 && e.0.track == e.1.track && e.0.column == b)
    }

    /// Whether a Metal1 wire of this net crosses the boundary after column b.
    pub fn crosses(&self, b: usize) -> bool {
        self.edges
            .iter()
            .any(|e| e.0.layer == Layer::M1 && e.1.layer == Layer::M1 && e.0.track == e.1.track && e.0.column == b)
    }
}

impl Routing {
    /// Metal1 wires of distinct nets across the boundary after column b.
    pub fn wires_across(&self, b: usize) -> usize {
        self.nets.values().filter(|route| route.crosses(b)).count()
    }

    /// Metal2 wires of distinct nets along a track across the boundary after column b.
    pub fn m2_across(&self, b: usize) -> usize {
        self.nets.values().filter(|route| route.crosses_m2(b)).count()
    }

    /// The boundary with the most Metal2 wires along a track across it, the leftmost of
    /// equals, and their count.
    pub fn busiest_m2(&self, columns: usize) -> (usize, usize) {
        busiest_by(columns, |b| self.m2_across(b))
    }

    /// The boundary with the most Metal1 wires across it, the leftmost of equals, and their count.
    pub fn busiest(&self, columns: usize) -> (usize, usize) {
        busiest_by(columns, |b| self.wires_across(b))
    }
}

/// The boundary of most wires by a count, the leftmost of equals, and its count.
fn busiest_by(columns: usize, wires: impl Fn(usize) -> usize) -> (usize, usize) {
    let mut best = (0, 0);
    for b in 0..columns.saturating_sub(1) {
        let count = wires(b);
        if count > best.1 {
            best = (b, count);
        }
    }
    best
}

const COST_M1_ALONG: f64 = 2.0;
const COST_M1_ACROSS: f64 = 3.0;
const COST_M2: f64 = 2.0; // a step to another track within a column
const COST_M2_ALONG: f64 = 3.0; // a step along a track, dearer than Metal1, whose room the block keeps
const COST_VIA: f64 = 6.0;
const PRESENT_START: f64 = 0.5;
const PRESENT_GROWTH: f64 = 1.5;
const HISTORY_STEP: f64 = 1.0;
pub const ROUNDS: usize = 120; // negotiated rounds
const SHOWN_CONFLICTS: usize = 4; // places named in the error
pub const EXPANSIONS: usize = 200_000; // node expansions of one path search

/// One way to reach a terminal: the node where a path ends, and further nodes that it takes.
#[derive(Debug, Clone)]
struct Choice {
    node: Node,
    takes: Vec<Node>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Sd(usize, Strip),
    Gate(usize, GateSide),
}

#[derive(Debug, Clone)]
struct Terminal {
    kind: Kind,
    choices: Vec<Choice>,
}

impl Terminal {
    fn describe(&self) -> String {
        match self.kind {
            Kind::Sd(c, strip) => format!("the {strip:?} source/drain at column {c}"),
            Kind::Gate(c, GateSide::Both) => format!("the gates at column {c}"),
            Kind::Gate(c, side) => format!("the {side:?} gate at column {c}"),
        }
    }
}

struct Net {
    name: String,
    terminals: Vec<Terminal>,
    is_port: bool,
}

/// Node ids over the grid of columns, usable tracks and two layers.
struct Grid {
    tracks: Vec<i64>,
    columns: usize,
    fixed: Vec<bool>,
    along_m2: bool, // whether Metal2 may run along the tracks
}

impl Grid {
    fn id(&self, node: Node) -> Option<usize> {
        let k = self.tracks.iter().position(|&t| t == node.track)?;
        if node.column >= self.columns {
            return None;
        }
        let layer = match node.layer {
            Layer::M1 => 0,
            Layer::M2 => 1,
        };
        Some((node.column * self.tracks.len() + k) * 2 + layer)
    }

    /// The node of an id.
    fn node(&self, id: usize) -> Node {
        let tracks = self.tracks.len();
        Node {
            column: id / 2 / tracks,
            track: self.tracks[id / 2 % tracks],
            layer: if id.is_multiple_of(2) { Layer::M1 } else { Layer::M2 },
        }
    }

    fn size(&self) -> usize {
        self.columns * self.tracks.len() * 2
    }

    fn has_track(&self, track: i64) -> bool {
        self.tracks.contains(&track)
    }

    fn neighbours(&self, node: Node) -> Vec<(Node, f64)> {
        let mut out = Vec::new();
        let (c, t) = (node.column, node.track);
        match node.layer {
            Layer::M1 => {
                if c > 0 {
                    out.push((Node { column: c - 1, ..node }, COST_M1_ALONG));
                }
                if c + 1 < self.columns {
                    out.push((Node { column: c + 1, ..node }, COST_M1_ALONG));
                }
                for t2 in [t - 1, t + 1] {
                    if self.has_track(t2) {
                        out.push((Node { track: t2, ..node }, COST_M1_ACROSS));
                    }
                }
                out.push((
                    Node {
                        layer: Layer::M2,
                        ..node
                    },
                    COST_VIA,
                ));
            }
            Layer::M2 => {
                if self.along_m2 && c > 0 {
                    out.push((Node { column: c - 1, ..node }, COST_M2_ALONG));
                }
                if self.along_m2 && c + 1 < self.columns {
                    out.push((Node { column: c + 1, ..node }, COST_M2_ALONG));
                }
                for t2 in [t - 1, t + 1] {
                    if self.has_track(t2) {
                        out.push((Node { track: t2, ..node }, COST_M2));
                    }
                }
                out.push((
                    Node {
                        layer: Layer::M1,
                        ..node
                    },
                    COST_VIA,
                ));
            }
        }
        out
    }

    /// Nodes whose holder by another net is a conflict with holding this one: the node, and for
    /// Metal2 the neighbouring tracks of its column, where two runs would end under M2.b.
    fn conflict_zone(&self, node: Node) -> Vec<Node> {
        let mut zone = vec![node];
        if node.layer == Layer::M2 {
            for t2 in [node.track - 1, node.track + 1] {
                if self.has_track(t2) {
                    zone.push(Node { track: t2, ..node });
                }
            }
        }
        zone
    }
}

struct State {
    holders: Vec<BTreeSet<usize>>, // nets on each node
    tall: Vec<BTreeSet<usize>>,    // nets with a Via1 or a step to another track at the node
    history: Vec<f64>,
    present: f64,
}

impl State {
    /// Other nets in conflict with holding the node: those on it, and on a neighbouring Metal2
    /// track of its column those whose Metal2 there is tall, or all of them if this one is tall.
    fn others(&self, grid: &Grid, node: Node, net: usize, tall: bool) -> usize {
        let Some(id) = grid.id(node) else { return 0 };
        let mut nets: BTreeSet<usize> = self.holders[id].iter().copied().filter(|&n| n != net).collect();
        for near in grid.conflict_zone(node).into_iter().skip(1) {
            if let Some(near) = grid.id(near) {
                let on = if tall { &self.holders[near] } else { &self.tall[near] };
                nets.extend(on.iter().copied().filter(|&n| n != net));
            }
        }
        nets.len()
    }

    fn cost(&self, grid: &Grid, node: Node, net: usize, base: f64) -> Option<f64> {
        self.cost_as(grid, node, net, base, false)
    }

    fn cost_as(&self, grid: &Grid, node: Node, net: usize, base: f64, tall: bool) -> Option<f64> {
        let id = grid.id(node)?;
        if grid.fixed[id] {
            return None;
        }
        Some((base + self.history[id]) * (1.0 + self.present * self.others(grid, node, net, tall) as f64))
    }

    /// What a step from one node to the next costs beyond entering the next: a Metal2 node left
    /// by a via or a step to another track becomes tall, which conflicts with more of its
    /// neighbours than a flat node does.
    fn turn(&self, grid: &Grid, from: Node, to: Node, net: usize) -> f64 {
        if from.layer != Layer::M2 || (to.layer == Layer::M2 && to.track == from.track) {
            return 0.0;
        }
        let Some(id) = grid.id(from) else { return 0.0 };
        let more = self.others(grid, from, net, true) - self.others(grid, from, net, false);
        (COST_M2 + self.history[id]) * self.present * more as f64
    }
}

/// Whether a step between two nodes makes each of them tall: Metal2 at a Via1 or at a step to
/// another track within its column.
fn makes_tall(a: Node, b: Node) -> (bool, bool) {
    match (a.layer, b.layer) {
        (Layer::M2, Layer::M2) => (a.track != b.track, a.track != b.track),
        (Layer::M2, Layer::M1) => (true, false),
        (Layer::M1, Layer::M2) => (false, true),
        _ => (false, false),
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct Cost(f64);

impl Eq for Cost {}

impl PartialOrd for Cost {
    fn partial_cmp(&self, other: &Self) -> Option<Ordering> {
        Some(self.cmp(other))
    }
}

impl Ord for Cost {
    fn cmp(&self, other: &Self) -> Ordering {
        self.0.total_cmp(&other.0)
    }
}

/// Cheapest path from the sources (with their start costs) to any target (with its extra cost).
fn search(
    grid: &Grid,
    state: &State,
    net: usize,
    sources: &BTreeMap<Node, f64>,
    targets: &BTreeMap<Node, f64>,
    expansions: usize,
) -> Option<Vec<Node>> {
    let mut dist: BTreeMap<Node, f64> = BTreeMap::new();
    let mut from: BTreeMap<Node, Node> = BTreeMap::new();
    let mut heap = BinaryHeap::new();
    for (&node, &cost) in sources {
        dist.insert(node, cost);
        heap.push(Reverse((Cost(cost), node)));
    }
    let mut best: Option<(f64, Node)> = None;
    let mut expanded = 0;
    while let Some(Reverse((Cost(d), node))) = heap.pop() {
        if best.is_some_and(|(b, _)| d >= b) {
            break;
        }
        if dist.get(&node).is_some_and(|&known| d > known) {
            continue;
        }
        if let Some(&extra) = targets.get(&node) {
            let total = d + extra;
            if best.is_none_or(|(b, _)| total < b) {
                best = Some((total, node));
            }
        }
        expanded += 1;
        if expanded > expansions {
            return None;
        }
        for (next, base) in grid.neighbours(node) {
            // a node entered by a via or a vertical step is tall; one entered along its track
            // may still turn, which the step out of it pays for
            let tall = makes_tall(node, next).1;
            let Some(step) = state.cost_as(grid, next, net, base, tall) else {
                continue;
            };
            let nd = d + step + state.turn(grid, node, next, net);
            if dist.get(&next).is_none_or(|&known| nd < known) {
                dist.insert(next, nd);
                from.insert(next, node);
                heap.push(Reverse((Cost(nd), next)));
            }
        }
    }
    let (_, end) = best?;
    let mut path = vec![end];
    let mut at = end;
    while let Some(&prev) = from.get(&at) {
        path.push(prev);
        at = prev;
    }
    path.reverse();
    Some(path)
}

fn edge(a: Node, b: Node) -> Edge {
    Edge(a.min(b), a.max(b))
}

fn m1(column: usize, track: i64) -> Node {
    Node {
        column,
        track,
        layer: Layer::M1,
    }
}

type Terminals = BTreeMap<String, Vec<Terminal>>;

/// Terminals of every signal net, and the nodes that supply and tie stripes take.
fn terminals(placement: &Placement, template: &Template, rules: &DesignRules) -> Result<(Terminals, BTreeSet<Node>)> {
    let mut nets: BTreeMap<String, Vec<Terminal>> = BTreeMap::new();
    let mut fixed = BTreeSet::new();
    let gap = &template.gap_tracks;
    for (c, column) in placement.columns.iter().enumerate() {
        for track in blocked_tracks(placement, c, template, rules)? {
            fixed.insert(m1(c, track));
        }
        match column {
            Column::Sd { n, p } => {
                for (slot, strip) in [(n, Strip::N), (p, Strip::P)] {
                    let Slot::Sd(net) = slot else { continue };
                    let wrong_rail = (strip == Strip::N && net == VDD) || (strip == Strip::P && net == VSS);
                    if wrong_rail {
                        return Err(Error(format!(
                            "{}: {net} on the {strip:?} strip cannot reach its rail",
                            placement.cell
                        )));
                    }
                    if is_rail(net) {
                        continue;
                    }
                    let choices = sd_access(placement, c, strip, template, rules)?
                        .into_iter()
                        .filter_map(|access| {
                            Some(Choice {
                                node: m1(c, access.track?),
                                takes: access.takes.iter().map(|&t| m1(c, t)).collect(),
                            })
                        })
                        .collect();
                    nets.entry(net.clone()).or_default().push(Terminal {
                        kind: Kind::Sd(c, strip),
                        choices,
                    });
                }
            }
            Column::Gate { n, p } => {
                let gate_net = |slot: &Slot| match slot {
                    Slot::Gate(i) => Some(placement.fingers[*i].gate.clone()),
                    _ => None,
                };
                let mut add = |net: &String, side: GateSide, tracks: &[i64]| -> Result<()> {
                    if is_rail(net) {
                        return Err(Error(format!("{}: a gate on {net} is not supported", placement.cell)));
                    }
                    nets.entry(net.clone()).or_default().push(Terminal {
                        kind: Kind::Gate(c, side),
                        choices: tracks
                            .iter()
                            .map(|&t| Choice {
                                node: m1(c, t),
                                takes: Vec::new(),
                            })
                            .collect(),
                    });
                    Ok(())
                };
                match (gate_net(n), gate_net(p)) {
                    (Some(a), Some(b)) if a == b => add(&a, GateSide::Both, gap)?,
                    (Some(a), Some(b)) => {
                        add(&a, GateSide::N, &gap[..1])?;
                        add(&b, GateSide::P, &gap[gap.len() - 1..])?;
                    }
                    (Some(a), None) => add(&a, GateSide::N, gap)?,
                    (None, Some(b)) => add(&b, GateSide::P, gap)?,
                    (None, None) => {}
                }
            }
            Column::Tap { .. } => {}
        }
    }
    Ok((nets, fixed))
}

/// What one net holds after a round.
#[derive(Debug, Clone, Default)]
struct Held {
    route: NetRoute,
    nodes: BTreeSet<Node>, // every node, with those that access stripes take
    tall: BTreeSet<Node>,  // Metal2 nodes at a Via1 or a step to another track
}

fn route_net(
    grid: &Grid,
    state: &State,
    index: usize,
    net: &Net,
    template: &Template,
    expansions: usize,
) -> std::result::Result<Held, String> {
    let mut route = NetRoute::default();
    let mut held = BTreeSet::new();
    let mut tree: BTreeSet<Node> = BTreeSet::new();
    let mut connected = vec![false; net.terminals.len()];
    let takes_cost = |choice: &Choice| -> Option<f64> {
        choice
            .takes
            .iter()
            .map(|&n| state.cost(grid, n, index, COST_M1_ALONG))
            .sum::<Option<f64>>()
    };
    let join = |route: &mut NetRoute, held: &mut BTreeSet<Node>, k: usize, node: Node| {
        let terminal = &net.terminals[k];
        let choice = terminal.choices.iter().find(|c| c.node == node).expect("a choice");
        held.insert(node);
        held.extend(choice.takes.iter().copied());
        match terminal.kind {
            Kind::Sd(c, strip) => route.access.push((c, strip, node.track)),
            Kind::Gate(c, side) => route.poly_contacts.push((c, node.track, side)),
        }
    };

    // a net of one terminal takes its cheapest choice
    if net.terminals.len() == 1 {
        let only = &net.terminals[0];
        let start = only
            .choices
            .iter()
            .filter_map(|c| Some((state.cost(grid, c.node, index, COST_M1_ALONG)? + takes_cost(c)?, c.node)))
            .min_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)))
            .ok_or_else(|| format!("finds no free node for {}", only.describe()))?;
        tree.insert(start.1);
        join(&mut route, &mut held, 0, start.1);
        connected[0] = true;
    }

    loop {
        // terminals that the tree already reaches
        for (k, terminal) in net.terminals.iter().enumerate() {
            if connected[k] {
                continue;
            }
            if let Some(choice) = terminal.choices.iter().find(|c| tree.contains(&c.node)) {
                join(&mut route, &mut held, k, choice.node);
                connected[k] = true;
            }
        }
        let left: Vec<usize> = (0..net.terminals.len()).filter(|&k| !connected[k]).collect();
        if left.is_empty() {
            break;
        }
        // the first search starts from every choice of the first terminal
        let sources: BTreeMap<Node, f64> = if tree.is_empty() {
            net.terminals[0]
                .choices
                .iter()
                .filter_map(|c| Some((c.node, state.cost(grid, c.node, index, COST_M1_ALONG)? + takes_cost(c)?)))
                .collect()
        } else {
            tree.iter().map(|&n| (n, 0.0)).collect()
        };
        let mut targets: BTreeMap<Node, f64> = BTreeMap::new();
        let mut owner: BTreeMap<Node, usize> = BTreeMap::new();
        for &k in left.iter().filter(|&&k| k != 0 || !tree.is_empty()) {
            for choice in &net.terminals[k].choices {
                let Some(extra) = takes_cost(choice) else { continue };
                if targets.get(&choice.node).is_none_or(|&e| extra < e) {
                    targets.insert(choice.node, extra);
                    owner.insert(choice.node, k);
                }
            }
        }
        let Some(path) = search(grid, state, index, &sources, &targets, expansions) else {
            let k = left.iter().copied().find(|&k| k != 0 || !tree.is_empty()).unwrap_or(0);
            return Err(format!("finds no path to {}", net.terminals[k].describe()));
        };
        if tree.is_empty() {
            join(&mut route, &mut held, 0, path[0]);
            connected[0] = true;
        }
        for pair in path.windows(2) {
            route.edges.insert(edge(pair[0], pair[1]));
        }
        tree.extend(path.iter().copied());
        let end = *path.last().expect("a path");
        let k = owner[&end];
        join(&mut route, &mut held, k, end);
        connected[k] = true;
    }

    // a port needs one Metal1 node on a gap track
    let on_gap = |n: &Node| n.layer == Layer::M1 && template.gap_tracks.contains(&n.track);
    if net.is_port && !tree.iter().any(on_gap) {
        let targets: BTreeMap<Node, f64> = (0..grid.columns)
            .flat_map(|c| template.gap_tracks.iter().map(move |&t| (m1(c, t), 0.0)))
            .collect();
        let sources: BTreeMap<Node, f64> = tree.iter().map(|&n| (n, 0.0)).collect();
        let path = search(grid, state, index, &sources, &targets, expansions)
            .ok_or_else(|| "finds no path to a pin track".to_string())?;
        for pair in path.windows(2) {
            route.edges.insert(edge(pair[0], pair[1]));
        }
        tree.extend(path.iter().copied());
    }
    if net.is_port {
        route.pin_nodes = tree.iter().copied().filter(on_gap).collect();
    }
    held.extend(tree.iter().copied());
    route.nodes = tree;
    let tall = route.tall_nodes();
    Ok(Held {
        route,
        nodes: held,
        tall,
    })
}

/// Nodes held by more than one net, and Metal2 nodes with another net's Metal2 on a neighbouring
/// track of the column where either of the two is tall, with the nets in conflict.
fn conflicts(grid: &Grid, state: &State) -> (Vec<usize>, BTreeSet<usize>) {
    let mut nodes = Vec::new();
    let mut nets = BTreeSet::new();
    for c in 0..grid.columns {
        for &t in &grid.tracks {
            for layer in [Layer::M1, Layer::M2] {
                let node = Node {
                    column: c,
                    track: t,
                    layer,
                };
                let id = grid.id(node).expect("a node");
                let here = &state.holders[id];
                let mut clash: BTreeSet<usize> = if here.len() > 1 { here.clone() } else { BTreeSet::new() };
                for near in grid.conflict_zone(node).into_iter().skip(1) {
                    let near = grid.id(near).expect("a node");
                    for &a in here {
                        for &b in &state.holders[near] {
                            if a != b && (state.tall[id].contains(&a) || state.tall[near].contains(&b)) {
                                clash.insert(a);
                                clash.insert(b);
                            }
                        }
                    }
                }
                if !clash.is_empty() {
                    nodes.push(id);
                    nets.extend(clash);
                }
            }
        }
    }
    (nodes, nets)
}

/// Ports whose pin nodes all lie in columns that hold Metal2 of another net, which the block
/// router then cannot reach from a Metal2 column over the pin, with those Metal2 nodes and the
/// nets that hold them.
fn blocked_pins(grid: &Grid, state: &State, nets: &[Net], held: &[Held]) -> (Vec<usize>, BTreeSet<usize>) {
    let mut nodes = Vec::new();
    let mut in_conflict = BTreeSet::new();
    for (index, net) in nets.iter().enumerate() {
        if !net.is_port {
            continue;
        }
        // a pin runs along its track up to the Metal1 of another net
        let others_m1 = |c: usize, track: i64| {
            grid.id(m1(c, track))
                .is_none_or(|id| grid.fixed[id] || state.holders[id].iter().any(|&n| n != index))
        };
        let mut columns = BTreeSet::new();
        for node in &held[index].route.pin_nodes {
            columns.insert(node.column);
            let mut c = node.column;
            while c > 0 && !others_m1(c - 1, node.track) {
                c -= 1;
                columns.insert(c);
            }
            let mut c = node.column;
            while c + 1 < grid.columns && !others_m1(c + 1, node.track) {
                c += 1;
                columns.insert(c);
            }
        }
        let m2_of_others = |c: usize| -> Vec<usize> {
            grid.tracks
                .iter()
                .filter_map(|&track| {
                    grid.id(Node {
                        column: c,
                        track,
                        layer: Layer::M2,
                    })
                })
                .filter(|&id| state.holders[id].iter().any(|&n| n != index))
                .collect()
        };
        if columns.is_empty() || columns.iter().any(|&c| m2_of_others(c).is_empty()) {
            continue;
        }
        in_conflict.insert(index);
        for &c in &columns {
            for id in m2_of_others(c) {
                in_conflict.extend(state.holders[id].iter().copied().filter(|&n| n != index));
                nodes.push(id);
            }
        }
    }
    (nodes, in_conflict)
}

/// The conflicts of a round and the ports whose pins are blocked.
fn conflicts_and_pins(grid: &Grid, state: &State, nets: &[Net], held: &[Held]) -> (Vec<usize>, BTreeSet<usize>) {
    let (mut nodes, mut in_conflict) = conflicts(grid, state);
    let (pin_nodes, pin_nets) = blocked_pins(grid, state, nets, held);
    nodes.extend(pin_nodes);
    nodes.sort_unstable();
    nodes.dedup();
    in_conflict.extend(pin_nets);
    (nodes, in_conflict)
}

/// The boundary of largest overflow (Metal1 wires across it less its free tracks), the leftmost
/// of equals, as the message of a routing error.
fn congestion(placement: &Placement, template: &Template, rules: &DesignRules, held: &[Held]) -> Result<String> {
    let columns = placement.columns.len();
    if columns < 2 {
        return Ok("the cell has one column".into());
    }
    let mut best: Option<(i64, usize, usize, usize)> = None;
    for b in 0..columns - 1 {
        let wires = held.iter().filter(|h| h.route.crosses(b)).count();
        let free = free_tracks(placement, b, template, rules)?.len();
        let overflow = wires as i64 - free as i64;
        if best.is_none_or(|(o, ..)| overflow > o) {
            best = Some((overflow, b, wires, free));
        }
    }
    let (_, b, wires, free) = best.expect("a boundary");
    let along = held.iter().filter(|h| h.route.crosses_m2(b)).count();
    Ok(format!(
        "the most congested boundary is columns {b}|{}, crossed by {wires} nets on Metal1 with {free} free tracks and by {along} on Metal2 along the tracks",
        b + 1
    ))
}

/// Routes every signal net by negotiated congestion: first over Metal1 tracks with Metal2 only
/// up and down within a column, and where that fails with Metal2 along the tracks as well,
/// whose room inside the cell the block's Metal2 then loses. The error is that of the second
/// try.
pub fn route(placement: &Placement, template: &Template, rules: &DesignRules, ports: &[String]) -> Result<Routing> {
    route_with(placement, template, rules, ports, EXPANSIONS, false)
        .or_else(|_| route_with(placement, template, rules, ports, EXPANSIONS, true))
}

/// One try of `route` with a given bound on the node expansions of one path search, and with
/// or without Metal2 along the tracks.
pub fn route_with(
    placement: &Placement,
    template: &Template,
    rules: &DesignRules,
    ports: &[String],
    expansions: usize,
    along_m2: bool,
) -> Result<Routing> {
    let cell = &placement.cell;
    let (terminals, fixed) = terminals(placement, template, rules)?;
    let mut nets: Vec<Net> = terminals
        .into_iter()
        .map(|(name, terminals)| Net {
            is_port: ports.contains(&name),
            name,
            terminals,
        })
        .collect();
    nets.sort_by_key(|net| (Reverse(net.terminals.len()), net.name.clone()));
    for net in &mut nets {
        net.terminals.sort_by_key(|t| match t.kind {
            Kind::Sd(c, strip) => (c, strip as usize),
            Kind::Gate(c, side) => (c, 2 + side as usize),
        });
    }

    let mut grid = Grid {
        tracks: usable_tracks(template, rules),
        columns: placement.columns.len(),
        fixed: Vec::new(),
        along_m2,
    };
    grid.fixed = vec![false; grid.size()];
    for node in &fixed {
        if let Some(id) = grid.id(*node) {
            grid.fixed[id] = true;
        }
    }
    let mut state = State {
        holders: vec![BTreeSet::new(); grid.size()],
        tall: vec![BTreeSet::new(); grid.size()],
        history: vec![0.0; grid.size()],
        present: PRESENT_START,
    };
    let mut held: Vec<Held> = vec![Held::default(); nets.len()];
    for _ in 0..ROUNDS {
        for (index, net) in nets.iter().enumerate() {
            for node in &held[index].nodes {
                if let Some(id) = grid.id(*node) {
                    state.holders[id].remove(&index);
                    state.tall[id].remove(&index);
                }
            }
            held[index] = match route_net(&grid, &state, index, net, template, expansions) {
                Ok(h) => h,
                Err(why) => {
                    return Err(Error(format!(
                        "{cell}: net {} {why}; {}",
                        net.name,
                        congestion(placement, template, rules, &held)?
                    )))
                }
            };
            for node in &held[index].nodes {
                if let Some(id) = grid.id(*node) {
                    state.holders[id].insert(index);
                }
            }
            for node in &held[index].tall {
                if let Some(id) = grid.id(*node) {
                    state.tall[id].insert(index);
                }
            }
        }
        let (nodes, _) = conflicts_and_pins(&grid, &state, &nets, &held);
        if nodes.is_empty() {
            let mut routing = Routing::default();
            for (net, h) in nets.iter().zip(held) {
                routing.nets.insert(net.name.clone(), h.route);
            }
            return Ok(routing);
        }
        for id in nodes {
            state.history[id] += HISTORY_STEP;
        }
        state.present *= PRESENT_GROWTH;
    }
    let (nodes, in_conflict) = conflicts_and_pins(&grid, &state, &nets, &held);
    let places: Vec<String> = nodes
        .iter()
        .map(|&id| {
            let node = grid.node(id);
            let layer = if node.layer == Layer::M1 { "Metal1" } else { "Metal2" };
            format!("column {} track {} on {layer}", node.column, node.track)
        })
        .collect();
    let shown = places.len().min(SHOWN_CONFLICTS);
    let more = match places.len() - shown {
        0 => String::new(),
        n => format!(" and {n} more"),
    };
    let mut names: Vec<&str> = in_conflict.iter().map(|&i| nets[i].name.as_str()).collect();
    names.sort();
    Err(Error(format!(
        "{cell}: nets {} cannot be routed in {ROUNDS} rounds; in conflict at {}{more}; {}",
        names.join(", "),
        places[..shown].join(", "),
        congestion(placement, template, rules, &held)?
    )))
}
