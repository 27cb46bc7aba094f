use crate::design_rules::{sd_contacts, stripe_of, tie_rows, via_landing_m1, DesignRules};
use crate::error::{Error, Result};
use crate::kit::{is_rail as is_power, VDD, VSS};
use crate::place::{Column, Placement, Slot, Strip};
use crate::template::Template;
use std::cmp::Reverse;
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

/// A terminal: the nodes it already owns and the nodes where it may be reached.
#[derive(Debug, Clone)]
struct Terminal {
    owned: Vec<Node>,
    reach: Vec<Node>,
    gate: Option<(usize, GateSide)>,
}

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
    /// The port's Metal1 nodes on pin tracks, where its pin may go.
    pub pin_nodes: Vec<Node>,
}

#[derive(Debug, Clone, Default)]
pub struct Routing {
    pub nets: BTreeMap<String, NetRoute>,
}

const COST_M1_PREFERRED: u32 = 2;
const COST_M1_AGAINST: u32 = 3;
const COST_M2: u32 = 2;
const COST_VIA: u32 = 6;
const PASSES: usize = 20; // rip-up and reroute rounds

struct Grid {
    tracks: Vec<i64>,
    columns: usize,
    owner: BTreeMap<Node, String>,
}

impl Grid {
    fn has_track(&self, track: i64) -> bool {
        self.tracks.contains(&track)
    }

    fn neighbours(&self, node: Node) -> Vec<(Node, u32)> {
        let mut out = Vec::new();
        let t = node.track;
        let c = node.column;
        match node.layer {
            Layer::M1 => {
                if c > 0 {
                    out.push((Node { column: c - 1, ..node }, COST_M1_PREFERRED));
                }
                if c + 1 < self.columns {
                    out.push((Node { column: c + 1, ..node }, COST_M1_PREFERRED));
                }
                for t2 in [t - 1, t + 1] {
                    if self.has_track(t2) {
                        out.push((Node { track: t2, ..node }, COST_M1_AGAINST));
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

    fn free_for(&self, node: Node, net: &str) -> bool {
        self.owner.get(&node).is_none_or(|owner| owner == net)
    }
}

/// Tracks that a wire with a via landing can use, clear of the rails.
fn usable_tracks(template: &Template, rules: &DesignRules) -> Vec<i64> {
    let (_, half) = via_landing_m1(rules);
    let rail = template.rail_width / 2;
    let h = template.height();
    (1..template.height_tracks)
        .filter(|&t| {
            let y = template.track_y(t);
            y - half - rules.m1_b >= rail && y + half + rules.m1_b <= h - rail
        })
        .collect()
}

/// A contact column's stripe: the tracks where a via landing fits on it, and the tracks
/// whose wires it blocks.
fn stripe_tracks(
    placement: &Placement,
    c: usize,
    template: &Template,
    rules: &DesignRules,
    strip: Strip,
    net: &str,
) -> Result<(Vec<i64>, Vec<i64>)> {
    let mut stripe = stripe_of(&sd_contacts(placement, c, strip, template, rules)?, rules);
    if net == VSS {
        stripe.0 = 0;
    }
    if net == VDD {
        stripe.1 = template.height();
    }
    let (_, half) = via_landing_m1(rules);
    let mut landing = Vec::new();
    let mut blocked = Vec::new();
    for t in usable_tracks(template, rules) {
        let y = template.track_y(t);
        if y - half >= stripe.0 && y + half <= stripe.1 {
            landing.push(t);
        }
        if y - half - rules.m1_b < stripe.1 && y + half + rules.m1_b > stripe.0 {
            blocked.push(t);
        }
    }
    Ok((landing, blocked))
}

/// Terminals of every signal net, and the nodes that stripes of any net occupy.
type Terminals = BTreeMap<String, Vec<Terminal>>;

fn terminals(
    placement: &Placement,
    template: &Template,
    rules: &DesignRules,
) -> Result<(Terminals, BTreeMap<Node, String>)> {
    let mut nets: BTreeMap<String, Vec<Terminal>> = BTreeMap::new();
    let mut fixed = BTreeMap::new();
    for (c, column) in placement.columns.iter().enumerate() {
        match column {
            Column::Sd { n, p } => {
                for (slot, strip) in [(n, Strip::N), (p, Strip::P)] {
                    if let Slot::Sd(net) = slot {
                        let wrong_rail = (strip == Strip::N && net == VDD) || (strip == Strip::P && net == VSS);
                        if wrong_rail {
                            return Err(Error(format!(
                                "{}: {net} on the {:?} strip cannot reach its rail",
                                placement.cell, strip
                            )));
                        }
                        let (landing, blocked) = stripe_tracks(placement, c, template, rules, strip, net)?;
                        let owned: Vec<Node> = landing
                            .into_iter()
                            .map(|track| Node {
                                column: c,
                                track,
                                layer: Layer::M1,
                            })
                            .collect();
                        for track in blocked {
                            fixed.insert(
                                Node {
                                    column: c,
                                    track,
                                    layer: Layer::M1,
                                },
                                net.clone(),
                            );
                        }
                        if !is_power(net) {
                            nets.entry(net.clone()).or_default().push(Terminal {
                                owned,
                                reach: Vec::new(),
                                gate: None,
                            });
                        }
                    }
                }
            }
            Column::Gate { n, p } => {
                let gate_net = |slot: &Slot| match slot {
                    Slot::Gate(i) => Some(placement.fingers[*i].gate.clone()),
                    _ => None,
                };
                let (gn, gp) = (gate_net(n), gate_net(p));
                let gap = &template.gap_tracks;
                let reach = |tracks: &[i64]| -> Vec<Node> {
                    tracks
                        .iter()
                        .map(|&track| Node {
                            column: c,
                            track,
                            layer: Layer::M1,
                        })
                        .collect()
                };
                let mut add = |net: &String, side: GateSide, tracks: &[i64]| -> Result<()> {
                    if is_power(net) {
                        return Err(Error(format!("{}: a gate on {net} is not supported", placement.cell)));
                    }
                    nets.entry(net.clone()).or_default().push(Terminal {
                        owned: Vec::new(),
                        reach: reach(tracks),
                        gate: Some((c, side)),
                    });
                    Ok(())
                };
                match (&gn, &gp) {
                    (Some(a), Some(b)) if a == b => add(a, GateSide::Both, gap)?,
                    (Some(a), Some(b)) => {
                        add(a, GateSide::N, &gap[..1])?;
                        add(b, GateSide::P, &gap[gap.len() - 1..])?;
                    }
                    (Some(a), None) => add(a, GateSide::N, gap)?,
                    (None, Some(b)) => add(b, GateSide::P, gap)?,
                    (None, None) => {}
                }
            }
            Column::Tap { ntap, ptap } => {
                // a tie column between chains blocks the tracks that its stripes to the rails cross
                let (_, half) = via_landing_m1(rules);
                for (tie, is_ntap) in [(ntap, true), (ptap, false)] {
                    let Some(tie) = tie else { continue };
                    let (y0, y1) = tie_rows(&placement.cell, tie, is_ntap, template, rules)?.stripe;
                    for track in usable_tracks(template, rules) {
                        let y = template.track_y(track);
                        if y - half - rules.m1_b < y1 && y + half + rules.m1_b > y0 {
                            let node = Node {
                                column: c,
                                track,
                                layer: Layer::M1,
                            };
                            fixed.insert(node, tie.net.clone());
                        }
                    }
                }
            }
        }
    }
    Ok((nets, fixed))
}

/// Cheapest path from the tree to any target, over nodes free for the net.
fn search(
    grid: &Grid,
    net: &str,
    tree: &BTreeSet<Node>,
    free_edges: &BTreeSet<Edge>,
    targets: &BTreeSet<Node>,
) -> Option<Vec<Node>> {
    let mut dist: BTreeMap<Node, u32> = BTreeMap::new();
    let mut from: BTreeMap<Node, Node> = BTreeMap::new();
    let mut heap = BinaryHeap::new();
    for &node in tree {
        dist.insert(node, 0);
        heap.push(Reverse((0u32, node)));
    }
    let limit = 200_000usize; // node expansions
    let mut expanded = 0usize;
    while let Some(Reverse((d, node))) = heap.pop() {
        if dist.get(&node).is_some_and(|&best| d > best) {
            continue;
        }
        if targets.contains(&node) && !tree.contains(&node) {
            let mut path = vec![node];
            let mut at = node;
            while let Some(&prev) = from.get(&at) {
                path.push(prev);
                at = prev;
            }
            path.reverse();
            return Some(path);
        }
        expanded += 1;
        if expanded > limit {
            return None;
        }
        for (next, cost) in grid.neighbours(node) {
            if !grid.free_for(next, net) {
                continue;
            }
            // stripes join their own tracks at no cost
            let step = if free_edges.contains(&Edge(node.min(next), node.max(next))) {
                0
            } else {
                cost
            };
            let nd = d + step;
            if dist.get(&next).is_none_or(|&best| nd < best) {
                dist.insert(next, nd);
                from.insert(next, node);
                heap.push(Reverse((nd, next)));
            }
        }
    }
    None
}

fn edge(a: Node, b: Node) -> Edge {
    Edge(a.min(b), a.max(b))
}

fn route_net(
    grid: &mut Grid,
    net: &str,
    terminals: &[Terminal],
    is_port: bool,
    template: &Template,
) -> Option<NetRoute> {
    let mut route = NetRoute::default();
    // stripe edges are drawn by the stripes themselves
    let mut stripe_edges = BTreeSet::new();
    for terminal in terminals {
        for pair in terminal.owned.windows(2) {
            stripe_edges.insert(edge(pair[0], pair[1]));
        }
    }
    let mut order: Vec<usize> = (0..terminals.len()).collect();
    // start from a stripe if there is one
    order.sort_by_key(|&i| (terminals[i].owned.is_empty(), i));
    let first = &terminals[order[0]];
    let mut tree: BTreeSet<Node> = first.owned.iter().copied().collect();
    let mut pending_gates = Vec::new();
    if tree.is_empty() {
        // a gate alone: take its first free reach node
        let start = *first.reach.iter().find(|n| grid.free_for(**n, net))?;
        tree.insert(start);
        pending_gates.push((start, first.gate.unwrap()));
    }
    for &i in &order[1..] {
        let terminal = &terminals[i];
        if terminal.owned.iter().any(|n| tree.contains(n)) {
            continue;
        }
        // a wire of the net may already cross the gate's contact track
        if let (Some(gate), Some(&node)) = (terminal.gate, terminal.reach.iter().find(|n| tree.contains(n))) {
            pending_gates.push((node, gate));
            continue;
        }
        let targets: BTreeSet<Node> = if terminal.owned.is_empty() {
            terminal.reach.iter().copied().collect()
        } else {
            terminal.owned.iter().copied().collect()
        };
        let path = search(grid, net, &tree, &stripe_edges, &targets)?;
        for pair in path.windows(2) {
            let e = edge(pair[0], pair[1]);
            if !stripe_edges.contains(&e) {
                route.edges.insert(e);
            }
        }
        let end = *path.last().unwrap();
        tree.extend(path.iter().copied());
        tree.extend(terminal.owned.iter().copied());
        if let Some(gate) = terminal.gate {
            pending_gates.push((end, gate));
        }
    }
    // a port needs one M1 node on a gap track
    let on_gap = |n: &Node| n.layer == Layer::M1 && template.gap_tracks.contains(&n.track);
    if is_port && !tree.iter().any(on_gap) {
        let targets: BTreeSet<Node> = (0..grid.columns)
            .flat_map(|c| {
                template.gap_tracks.iter().map(move |&t| Node {
                    column: c,
                    track: t,
                    layer: Layer::M1,
                })
            })
            .filter(|n| grid.free_for(*n, net))
            .collect();
        let path = search(grid, net, &tree, &stripe_edges, &targets)?;
        for pair in path.windows(2) {
            let e = edge(pair[0], pair[1]);
            if !stripe_edges.contains(&e) {
                route.edges.insert(e);
            }
        }
        tree.extend(path.iter().copied());
    }
    if is_port {
        route.pin_nodes = tree.iter().copied().filter(on_gap).collect();
    }
    for (node, (column, side)) in pending_gates {
        route.poly_contacts.push((column, node.track, side));
    }
    for node in &tree {
        grid.owner.insert(*node, net.to_string());
    }
    route.nodes = tree;
    Some(route)
}

/// Routes every signal net over Metal1 tracks and Metal2 columns, with rip-up and reroute.
pub fn route(placement: &Placement, template: &Template, rules: &DesignRules, ports: &[String]) -> Result<Routing> {
    let (nets, fixed) = terminals(placement, template, rules)?;
    let mut order: Vec<String> = nets.keys().cloned().collect();
    order.sort_by_key(|net| (Reverse(nets[net].len()), net.clone()));
    let mut failed = None;
    for _ in 0..PASSES {
        let mut grid = Grid {
            tracks: usable_tracks(template, rules),
            columns: placement.columns.len(),
            owner: fixed.clone(),
        };
        let mut routing = Routing::default();
        failed = None;
        for net in &order {
            let is_port = ports.contains(net);
            match route_net(&mut grid, net, &nets[net], is_port, template) {
                Some(route) => {
                    routing.nets.insert(net.clone(), route);
                }
                None => {
                    failed = Some(net.clone());
                    break;
                }
            }
        }
        match &failed {
            None => return Ok(routing),
            Some(net) => {
                // rip up: the failed net goes first in the next pass
                let i = order.iter().position(|n| n == net).unwrap();
                let net = order.remove(i);
                order.insert(0, net);
            }
        }
    }
    Err(Error(format!(
        "{}: net {} cannot be routed in {PASSES} passes",
        placement.cell,
        failed.unwrap_or_default()
    )))
}
