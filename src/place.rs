use crate::design_rules::{contact_row, tracks_near, usable_tracks, DesignRules};
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::{is_rail, Model, VDD, VSS};
use crate::netlist::{Device, Direction, Netlist};
use crate::pairs::CriticalPair;
use crate::template::{Span, Template};
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

/// What one column holds in one strip.
#[derive(Debug, Clone, PartialEq)]
pub enum Slot {
    Empty,
    /// Source or drain contacts of this net.
    Sd(String),
    /// One finger of a device: its index in `Placement::devices`.
    Gate(usize),
}

#[derive(Debug, Clone, PartialEq)]
pub enum Column {
    /// Diffusion contacts. Two contact columns side by side break the diffusion between them.
    Sd {
        n: Slot,
        p: Slot,
    },
    Gate {
        n: Slot,
        p: Slot,
    },
    /// An ntap in the p strip and a ptap in the n strip.
    Tap {
        ntap: Option<Tie>,
        ptap: Option<Tie>,
    },
}

/// A well or substrate tie: its supply net and its drawn size (w across, l along the strip).
#[derive(Debug, Clone, PartialEq)]
pub struct Tie {
    pub net: String,
    pub w_nm: i64,
    pub l_nm: i64,
}

/// One finger of a MOS device, oriented left to right.
#[derive(Debug, Clone, PartialEq)]
pub struct Finger {
    pub device: String,
    pub model: Model,
    pub gate: String,
    pub left: String,
    pub right: String,
    pub w_nm: i64,
    pub l_nm: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub cell: String,
    pub fingers: Vec<Finger>,
    pub columns: Vec<Column>,
    pub pairs: Vec<CriticalPair>, // the separations that the compactor keeps
}

impl Placement {
    /// Chains in a strip: runs of columns joined by diffusion, as (first, last) column indices.
    pub fn chains(&self, strip: Strip) -> Vec<(usize, usize)> {
        let mut chains = Vec::new();
        let mut start: Option<usize> = None;
        for (i, column) in self.columns.iter().enumerate() {
            let slot = match (column, strip) {
                (Column::Sd { n, .. }, Strip::N) | (Column::Gate { n, .. }, Strip::N) => n,
                (Column::Sd { p, .. }, Strip::P) | (Column::Gate { p, .. }, Strip::P) => p,
                (Column::Tap { .. }, _) => &Slot::Empty,
            };
            match slot {
                Slot::Empty => {
                    if let Some(s) = start.take() {
                        chains.push((s, i - 1));
                    }
                }
                Slot::Sd(_) => {
                    // two contact columns side by side: the diffusion breaks between them
                    if let Some(s) = start {
                        if i > s && matches!(self.slot(i - 1, strip), Slot::Sd(_)) {
                            chains.push((s, i - 1));
                            start = Some(i);
                        }
                    } else {
                        start = Some(i);
                    }
                }
                Slot::Gate(_) => {
                    if start.is_none() {
                        start = Some(i);
                    }
                }
            }
        }
        if let Some(s) = start {
            chains.push((s, self.columns.len() - 1));
        }
        chains
    }

    /// Width of the diffusion under a contact column: the narrower of its neighbouring fingers.
    pub fn sd_width(&self, column: usize, strip: Strip) -> i64 {
        match self.sd_neighbours(column, strip) {
            (0, 0) => 0,
            (x, 0) | (0, x) => x,
            (x, y) => x.min(y),
        }
    }

    /// Widths of the fingers left and right of a contact column in its chain, 0 for none.
    pub fn sd_neighbours(&self, column: usize, strip: Strip) -> (i64, i64) {
        let width_at = |c: usize| match self.slot(c, strip) {
            Slot::Gate(i) => self.fingers[*i].w_nm,
            _ => 0,
        };
        let left = if column > 0 && self.joined(column - 1, strip) {
            width_at(column - 1)
        } else {
            0
        };
        let right = if column + 1 < self.columns.len() && self.joined(column, strip) {
            width_at(column + 1)
        } else {
            0
        };
        (left, right)
    }

    /// Whether columns c and c + 1 lie in one chain of the strip, as `chains` splits them.
    pub fn joined(&self, c: usize, strip: Strip) -> bool {
        !matches!(
            (self.slot(c, strip), self.slot(c + 1, strip)),
            (Slot::Empty, _) | (_, Slot::Empty) | (Slot::Sd(_), Slot::Sd(_))
        )
    }

    pub fn slot(&self, column: usize, strip: Strip) -> &Slot {
        match (&self.columns[column], strip) {
            (Column::Sd { n, .. }, Strip::N) | (Column::Gate { n, .. }, Strip::N) => n,
            (Column::Sd { p, .. }, Strip::P) | (Column::Gate { p, .. }, Strip::P) => p,
            (Column::Tap { .. }, _) => &Slot::Empty,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Strip {
    N,
    P,
}

/// One finger of a pair, and whether it is drawn with its left and right nets swapped.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Side {
    finger: usize,
    flip: bool,
}

/// A column pair: an n finger and a p finger that share a gate column.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Pair {
    n: Option<Side>,
    p: Option<Side>,
}

fn fingers_of(device: &Device) -> Vec<Finger> {
    let (d, g, s) = (&device.nets[0], &device.nets[1], &device.nets[2]);
    let ng = device.ng.max(1) as i64;
    let mut fingers = Vec::new();
    for _ in 0..device.m.max(1) {
        for k in 0..ng {
            let (left, right) = if k % 2 == 0 { (s, d) } else { (d, s) };
            fingers.push(Finger {
                device: device.name.clone(),
                model: device.model,
                gate: g.clone(),
                left: left.clone(),
                right: right.clone(),
                w_nm: device.w_nm / ng,
                l_nm: device.l_nm,
            });
        }
    }
    fingers
}

/// Left and right nets of a finger as drawn.
fn ends(fingers: &[Finger], side: Option<Side>) -> Option<(&str, &str)> {
    side.map(|side| {
        let finger = &fingers[side.finger];
        if side.flip {
            (finger.right.as_str(), finger.left.as_str())
        } else {
            (finger.left.as_str(), finger.right.as_str())
        }
    })
}

/// Puts finger k of a placement as drawn. An existing finger k keeps its strings' storage,
/// because the search rebuilds its placement after every move.
fn put(placed: &mut Vec<Finger>, k: usize, fingers: &[Finger], side: Side) {
    let source = &fingers[side.finger];
    let (left, right) = if side.flip {
        (&source.right, &source.left)
    } else {
        (&source.left, &source.right)
    };
    match placed.get_mut(k) {
        Some(finger) => {
            finger.device.clone_from(&source.device);
            finger.gate.clone_from(&source.gate);
            finger.left.clone_from(left);
            finger.right.clone_from(right);
            finger.model = source.model;
            finger.w_nm = source.w_nm;
            finger.l_nm = source.l_nm;
        }
        None => placed.push(Finger {
            left: left.clone(),
            right: right.clone(),
            ..source.clone()
        }),
    }
}

/// Whether `next` follows `prev` on shared diffusion in one strip. Two empty slots join, and an
/// empty slot beside a finger does not.
fn joins(fingers: &[Finger], prev: Option<Side>, next: Option<Side>) -> bool {
    match (ends(fingers, prev), ends(fingers, next)) {
        (Some(a), Some(b)) => a.1 == b.0,
        (None, None) => true,
        _ => false,
    }
}

fn shares(fingers: &[Finger], prev: &Pair, next: &Pair) -> bool {
    joins(fingers, prev.n, next.n) && joins(fingers, prev.p, next.p)
}

/// Complementary pairs by gate net in netlist order, then the p fingers left without a partner.
/// A finger on one half of the critical pairs takes no partner from the other half.
fn pairs_of(fingers: &[Finger], halves: &Halves) -> Vec<Pair> {
    let side = |finger: usize| Side { finger, flip: false };
    let mut used = vec![false; fingers.len()];
    let mut pairs = Vec::new();
    for i in 0..fingers.len() {
        if used[i] || fingers[i].model != Model::HvNmos {
            continue;
        }
        used[i] = true;
        let half = halves.of_finger(&fingers[i]);
        let partner = (0..fingers.len()).find(|&j| {
            let other = halves.of_finger(&fingers[j]);
            !used[j]
                && fingers[j].model == Model::HvPmos
                && fingers[j].gate == fingers[i].gate
                && (half.is_none() || other.is_none() || half == other)
        });
        if let Some(j) = partner {
            used[j] = true;
        }
        pairs.push(Pair {
            n: Some(side(i)),
            p: partner.map(side),
        });
    }
    for (j, taken) in used.iter_mut().enumerate() {
        if !*taken {
            *taken = true;
            pairs.push(Pair {
                n: None,
                p: Some(side(j)),
            });
        }
    }
    pairs
}

/// Greedy chaining: each step takes, among the first `window` pairs not yet placed, the pair and
/// orientation that shares the most diffusion, the first in the given order among equals.
fn greedy(fingers: &[Finger], pairs: Vec<Pair>, window: usize) -> Vec<Pair> {
    let mut order: Vec<Pair> = Vec::new();
    let mut left = pairs;
    while !left.is_empty() {
        let mut best: Option<(i32, usize, Pair)> = None;
        for (k, pair) in left.iter().enumerate().take(window) {
            for flip_n in [false, true] {
                for flip_p in [false, true] {
                    if (flip_n && pair.n.is_none()) || (flip_p && pair.p.is_none()) {
                        continue;
                    }
                    let candidate = Pair {
                        n: pair.n.map(|side| Side { flip: flip_n, ..side }),
                        p: pair.p.map(|side| Side { flip: flip_p, ..side }),
                    };
                    let score = match order.last() {
                        Some(prev) => 100 * shares(fingers, prev, &candidate) as i32,
                        // a chain starts with its supply net on the outside
                        None => [candidate.n, candidate.p]
                            .into_iter()
                            .filter(|&side| ends(fingers, side).is_some_and(|(left, _)| is_rail(left)))
                            .count() as i32,
                    };
                    if best.as_ref().is_none_or(|b| score > b.0) {
                        best = Some((score, k, candidate));
                    }
                }
            }
        }
        let Some((_, k, pair)) = best else { break };
        left.remove(k);
        order.push(pair);
    }
    order
}

/// Pairs in the order of the signal flow. Each pair gets a position between the inputs (0) and
/// the outputs (1): the one that minimises the sum over signal nets of the squared distances
/// between the pairs they join, with each net of k pairs joining every two of them at weight
/// 1 / (k - 1), and the ports' nets held at their side. Nets on more than a share of the pairs
/// (clocks and enables) span the cell whatever the order and are left out. Equal positions keep
/// netlist order.
fn flow_order(fingers: &[Finger], pairs: &[Pair], inputs: &BTreeSet<String>, outputs: &BTreeSet<String>) -> Vec<Pair> {
    let count = pairs.len();
    if count < 3 {
        return pairs.to_vec();
    }
    let mut members: BTreeMap<&str, BTreeSet<usize>> = BTreeMap::new();
    for (k, pair) in pairs.iter().enumerate() {
        for side in [pair.n, pair.p].into_iter().flatten() {
            let f = &fingers[side.finger];
            for net in [&f.gate, &f.left, &f.right] {
                if !is_rail(net) {
                    members.entry(net.as_str()).or_default().insert(k);
                }
            }
        }
    }
    let global = (count / FLOW_GLOBAL_SHARE).max(FLOW_GLOBAL_LEAST);
    // the system (L + anchors + EPSILON) x = b, solved by elimination
    let mut m = vec![vec![0.0f64; count + 1]; count];
    for (net, set) in &members {
        if set.len() > global {
            continue;
        }
        let anchor = if inputs.contains(*net) {
            Some(0.0)
        } else if outputs.contains(*net) {
            Some(1.0)
        } else {
            None
        };
        if let Some(side) = anchor {
            for &a in set {
                m[a][a] += 1.0;
                m[a][count] += side;
            }
        }
        if set.len() < 2 {
            continue;
        }
        let w = 1.0 / (set.len() - 1) as f64;
        for &a in set {
            for &b in set {
                if a != b {
                    m[a][a] += w;
                    m[a][b] -= w;
                }
            }
        }
    }
    for (a, row) in m.iter_mut().enumerate() {
        row[a] += FLOW_EPSILON;
        row[count] += FLOW_EPSILON * 0.5;
    }
    for col in 0..count {
        let pivot = (col..count)
            .max_by(|&i, &j| m[i][col].abs().total_cmp(&m[j][col].abs()).then(j.cmp(&i)))
            .expect("a row");
        m.swap(col, pivot);
        let pivot_row = m[col].clone();
        for (row, values) in m.iter_mut().enumerate() {
            let factor = values[col] / pivot_row[col];
            if row != col && factor != 0.0 {
                for (value, p) in values.iter_mut().zip(&pivot_row).skip(col) {
                    *value -= factor * p;
                }
            }
        }
    }
    // rounded, so that positions equal up to the last bits sort alike on every machine
    let x: Vec<i64> = (0..count)
        .map(|a| (m[a][count] / m[a][a] * FLOW_STEPS).round() as i64)
        .collect();
    let mut order: Vec<usize> = (0..count).collect();
    order.sort_by_key(|&a| (x[a], a));
    order.into_iter().map(|k| pairs[k]).collect()
}

const FLOW_GLOBAL_SHARE: usize = 8;
const FLOW_GLOBAL_LEAST: usize = 4;
const FLOW_EPSILON: f64 = 1e-6;
const FLOW_STEPS: f64 = 1e6; // positions are compared in steps of 1e-6
const FLOW_WINDOW: usize = 6; // pairs of the flow order that the chaining chooses among

// CRITICAL PAIRS

/// The two halves of a cell that its critical pairs divide: each net of a pair on one half and
/// its partner on the other. Pairs that join three nets in a ring divide nothing, and then every
/// net is on no half.
#[derive(Debug, Clone, Default)]
struct Halves(BTreeMap<String, bool>);

impl Halves {
    fn of(pairs: &[CriticalPair]) -> Halves {
        let mut half: BTreeMap<String, bool> = BTreeMap::new();
        let mut queue = Vec::new();
        for pair in pairs {
            if half.contains_key(&pair.a) {
                continue;
            }
            half.insert(pair.a.clone(), false);
            queue.push(pair.a.clone());
            while let Some(net) = queue.pop() {
                let here = half[&net];
                for pair in pairs {
                    let other = if pair.a == net {
                        &pair.b
                    } else if pair.b == net {
                        &pair.a
                    } else {
                        continue;
                    };
                    match half.get(other) {
                        Some(&there) if there == here => return Halves::default(),
                        Some(_) => {}
                        None => {
                            half.insert(other.clone(), !here);
                            queue.push(other.clone());
                        }
                    }
                }
            }
        }
        Halves(half)
    }

    /// The half of a finger's source and drain, none for a finger on neither or on both.
    fn of_finger(&self, finger: &Finger) -> Option<bool> {
        let left = self.0.get(&finger.left).copied();
        let right = self.0.get(&finger.right).copied();
        match (left, right) {
            (Some(a), Some(b)) if a != b => None,
            (a, b) => a.or(b),
        }
    }

    fn of_pair(&self, fingers: &[Finger], pair: &Pair) -> Option<bool> {
        let halves: Vec<bool> = [pair.n, pair.p]
            .into_iter()
            .flatten()
            .filter_map(|side| self.of_finger(&fingers[side.finger]))
            .collect();
        match halves[..] {
            [] => None,
            [h] => Some(h),
            [a, b] => (a == b).then_some(a),
            _ => None,
        }
    }
}

/// The flow order with the first half of the critical pairs on the left and the second on the
/// right, each in its flow order. A pair on neither half goes to the mean place of the pairs
/// with which it shares a source or drain net, or to the middle.
fn halves_order(fingers: &[Finger], flow: &[Pair], halves: &Halves) -> Vec<Pair> {
    let count = flow.len().max(1) as f64;
    let mut place: Vec<Option<f64>> = flow
        .iter()
        .enumerate()
        .map(|(k, pair)| {
            let x = k as f64 / count;
            halves
                .of_pair(fingers, pair)
                .map(|h| if h { 0.5 + x / 2.0 } else { x / 2.0 })
        })
        .collect();
    let nets = |pair: &Pair| -> BTreeSet<String> {
        [pair.n, pair.p]
            .into_iter()
            .flatten()
            .flat_map(|side| {
                let f = &fingers[side.finger];
                [f.left.clone(), f.right.clone()]
            })
            .filter(|net| !is_rail(net))
            .collect()
    };
    let sided = place.clone();
    for (k, pair) in flow.iter().enumerate() {
        if sided[k].is_some() {
            continue;
        }
        let mine = nets(pair);
        let near: Vec<f64> = flow
            .iter()
            .zip(&sided)
            .filter_map(|(other, x)| x.filter(|_| !mine.is_disjoint(&nets(other))))
            .collect();
        place[k] = Some(if near.is_empty() {
            0.5
        } else {
            near.iter().sum::<f64>() / near.len() as f64
        });
    }
    let mut order: Vec<usize> = (0..flow.len()).collect();
    order.sort_by_key(|&k| ((place[k].unwrap_or(0.5) * FLOW_STEPS).round() as i64, k));
    order.into_iter().map(|k| flow[k]).collect()
}

/// The diffusion of a net at one contact column: the column, strip, and its extent across and
/// along the strip in the placer's estimate of positions.
struct Diffusion<'a> {
    net: &'a str,
    column: usize,
    strip: Strip,
    x: (i64, i64),
    y: (i64, i64),
}

/// Every contact column's diffusion of a net that some critical pair names, at positions
/// estimated with each gate column as wide as its longest gate, each contact column as its
/// contact with Cnt.f on both sides, a diffusion break as Act.b and a tie column as its widest
/// tie with Act.b on both sides.
fn paired_diffusion<'a>(placement: &'a Placement, t: &Template, r: &DesignRules) -> Vec<Diffusion<'a>> {
    let named = |net: &str| placement.pairs.iter().any(|pair| pair.a == net || pair.b == net);
    let mut found = Vec::new();
    let mut x = 0;
    for (c, column) in placement.columns.iter().enumerate() {
        let width = match column {
            Column::Gate { n, p } => [n, p]
                .iter()
                .filter_map(|slot| match slot {
                    Slot::Gate(i) => Some(placement.fingers[*i].l_nm),
                    _ => None,
                })
                .max()
                .unwrap_or(0),
            Column::Sd { .. } => {
                if c > 0 && matches!(placement.columns[c - 1], Column::Sd { .. }) {
                    x += r.act_b;
                }
                r.cnt_a + 2 * r.cnt_f
            }
            Column::Tap { ntap, ptap } => {
                let widest = [ntap, ptap]
                    .iter()
                    .flat_map(|tie| tie.as_ref().map(|tie| tie.l_nm))
                    .max();
                widest.unwrap_or(0) + 2 * r.act_b
            }
        };
        if matches!(column, Column::Sd { .. }) {
            for strip in [Strip::N, Strip::P] {
                if let Slot::Sd(net) = placement.slot(c, strip) {
                    if named(net) {
                        let (left, right) = placement.sd_neighbours(c, strip);
                        let span = strip_span(t, strip, left.max(right));
                        found.push(Diffusion {
                            net,
                            column: c,
                            strip,
                            x: (x, x + width),
                            y: (span.0, span.1),
                        });
                    }
                }
            }
        }
        x += width;
    }
    found
}

/// The gap between two extents on one axis, 0 where they touch or overlap.
pub fn gap(a: (i64, i64), b: (i64, i64)) -> i64 {
    (b.0 - a.1).max(a.0 - b.1).max(0)
}

/// Edge-to-edge distance of two rectangles given by their extents, rounded down to whole nm.
pub fn distance(ax: (i64, i64), ay: (i64, i64), bx: (i64, i64), by: (i64, i64)) -> i64 {
    ((gap(ax, bx) as f64).hypot(gap(ay, by) as f64)).floor() as i64
}

/// By how much the critical pairs fall short at the estimated positions, summed over pairs, each
/// pair counted at its closest diffusion. The compactor widens the cell by about this much.
pub fn pair_shortfall(placement: &Placement, t: &Template, r: &DesignRules) -> i64 {
    if placement.pairs.is_empty() {
        return 0;
    }
    let found = paired_diffusion(placement, t, r);
    placement
        .pairs
        .iter()
        .map(|pair| {
            let mut worst = 0;
            for a in found.iter().filter(|d| d.net == pair.a) {
                for b in found.iter().filter(|d| d.net == pair.b) {
                    worst = worst.max(pair.min_nm - distance(a.x, a.y, b.x, b.y));
                }
            }
            worst
        })
        .sum()
}

/// Fails on a critical pair that no widening can meet: its two nets in one contact column, one
/// in each strip, closer than its bound.
pub fn check_pairs(placement: &Placement, t: &Template, r: &DesignRules) -> Result<()> {
    let found = paired_diffusion(placement, t, r);
    for pair in &placement.pairs {
        for a in found.iter().filter(|d| d.net == pair.a) {
            for b in found.iter().filter(|d| d.net == pair.b && d.column == a.column) {
                let apart = gap(a.y, b.y);
                if apart < pair.min_nm {
                    fail!(
                        "{}: critical pair {} {} ({} um) cannot be met: {} in the {:?} strip and {} in the {:?} strip share column {}, {} um apart",
                        placement.cell,
                        pair.a,
                        pair.b,
                        micrometres_plain(pair.min_nm),
                        pair.a,
                        a.strip,
                        pair.b,
                        b.strip,
                        a.column,
                        micrometres_plain(apart)
                    );
                }
            }
        }
    }
    Ok(())
}

/// Nanometres as micrometres with three decimals.
fn micrometres_plain(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

/// Columns of the pairs in order: a gate column for each pair, shared diffusion where the nets
/// of both strips join, and otherwise a break with contact columns of its own. Puts the fingers
/// as drawn, in column order, into `placed`.
fn columns_of(fingers: &[Finger], order: &[Pair], placed: &mut Vec<Finger>) -> Vec<Column> {
    let mut count = 0;
    let mut columns = Vec::new();
    let sd = |side: Option<Side>, right: bool| match ends(fingers, side) {
        Some((left_net, right_net)) => Slot::Sd(if right { right_net } else { left_net }.to_string()),
        None => Slot::Empty,
    };
    for (k, pair) in order.iter().enumerate() {
        if k == 0 || !shares(fingers, &order[k - 1], pair) {
            columns.push(Column::Sd {
                n: sd(pair.n, false),
                p: sd(pair.p, false),
            });
        }
        let mut gate = |side: Option<Side>| match side {
            Some(side) => {
                put(placed, count, fingers, side);
                count += 1;
                Slot::Gate(count - 1)
            }
            None => Slot::Empty,
        };
        let n = gate(pair.n);
        let p = gate(pair.p);
        columns.push(Column::Gate { n, p });
        columns.push(Column::Sd {
            n: sd(pair.n, true),
            p: sd(pair.p, true),
        });
    }
    placed.truncate(count);
    columns
}

/// What a placement is made of, whatever the order of its pairs.
struct Parts {
    cell: String,
    fingers: Vec<Finger>,
    tap: Option<Column>,
    inputs: BTreeSet<String>,
    outputs: BTreeSet<String>,
    critical: Vec<CriticalPair>,
    halves: Halves,
}

impl Parts {
    /// Fingers and ties of a netlist, with its critical pairs.
    fn of(netlist: &Netlist, critical: &[CriticalPair]) -> Result<Parts> {
        let mut fingers = Vec::new();
        let mut ntap = None;
        let mut ptap = None;
        for device in &netlist.devices {
            match device.model {
                Model::HvNmos | Model::HvPmos => fingers.extend(fingers_of(device)),
                Model::Ntap | Model::Ptap => {
                    let slot = if device.model == Model::Ntap {
                        &mut ntap
                    } else {
                        &mut ptap
                    };
                    if slot.is_some() {
                        fail!(
                            "{}: more than one {} in one cell is not supported",
                            netlist.name,
                            device.model.name()
                        );
                    }
                    if device.w_nm <= 0 || device.l_nm <= 0 {
                        fail!(
                            "{}: {} needs w and l, which set its drawn size",
                            netlist.name,
                            device.name
                        );
                    }
                    *slot = Some(Tie {
                        net: device.nets[0].clone(),
                        w_nm: device.w_nm,
                        l_nm: device.l_nm,
                    });
                }
            }
        }
        for (tap, rail, tie) in [("ntap1", VDD, &ntap), ("ptap1", VSS, &ptap)] {
            if let Some(tie) = tie {
                if tie.net != rail {
                    fail!("{}: the {tap} must tie {rail}, not {}", netlist.name, tie.net);
                }
            }
        }
        let tap = (ntap.is_some() || ptap.is_some()).then_some(Column::Tap { ntap, ptap });
        let with = |direction: Direction| -> BTreeSet<String> {
            netlist
                .ports
                .iter()
                .zip(&netlist.directions)
                .filter(|(_, &d)| d == direction)
                .map(|(port, _)| port.clone())
                .collect()
        };
        Ok(Parts {
            cell: netlist.name.clone(),
            fingers,
            tap,
            inputs: with(Direction::Input),
            outputs: with(Direction::Output),
            critical: critical.to_vec(),
            halves: Halves::of(critical),
        })
    }

    fn arrange(&self, order: &[Pair]) -> Result<Placement> {
        let mut placement = Placement {
            cell: self.cell.clone(),
            fingers: Vec::new(),
            columns: Vec::new(),
            pairs: self.critical.clone(),
        };
        self.arrange_into(order, &mut placement)?;
        Ok(placement)
    }

    /// Arranges the pairs over a placement of the same cell.
    fn arrange_into(&self, order: &[Pair], placement: &mut Placement) -> Result<()> {
        placement.columns = columns_of(&self.fingers, order, &mut placement.fingers);
        if let Some(tap) = &self.tap {
            placement.columns.push(tap.clone());
        }
        Ok(())
    }
}

/// Orders the fingers into chains of shared diffusion in an n and a p strip, and improves the
/// order by a local search of MOVES moves. The first of `placements`, for a cell with no
/// critical pairs.
pub fn place(netlist: &Netlist, t: &Template, r: &DesignRules) -> Result<Placement> {
    let mut all = placements(netlist, &[], t, r, MOVES)?;
    Ok(all.remove(0))
}

/// The placements of each start after the local search, in order of cost with the earlier
/// start first among equals: the greedy chaining of most shared diffusion, the chaining along
/// the signal flow, and for a cell whose critical pairs divide it in two halves, the flow
/// chaining with one half on each side. A placement whose pairs no widening can meet is left
/// out, and when every one is, the first one's error stands.
pub fn placements(
    netlist: &Netlist,
    critical: &[CriticalPair],
    t: &Template,
    r: &DesignRules,
    moves: usize,
) -> Result<Vec<Placement>> {
    let parts = Parts::of(netlist, critical)?;
    let pairs = pairs_of(&parts.fingers, &parts.halves);
    let mut starts = vec![greedy(&parts.fingers, pairs.clone(), usize::MAX)];
    let flow = flow_order(&parts.fingers, &pairs, &parts.inputs, &parts.outputs);
    starts.push(greedy(&parts.fingers, flow.clone(), FLOW_WINDOW));
    if !parts.halves.0.is_empty() {
        let halves = halves_order(&parts.fingers, &flow, &parts.halves);
        starts.push(greedy(&parts.fingers, halves, FLOW_WINDOW));
    }
    let mut found = Vec::new();
    for start in starts {
        let placement = search(&parts, start, moves, t, r)?;
        found.push((cost(&placement, t, r)?, placement));
    }
    found.sort_by_key(|(cost, _)| *cost);
    let mut first_error = None;
    let mut kept = Vec::new();
    for (_, placement) in found {
        match check_pairs(&placement, t, r) {
            Ok(()) => kept.push(placement),
            Err(e) => {
                first_error.get_or_insert(e);
            }
        }
    }
    match first_error {
        Some(e) if kept.is_empty() => Err(e),
        _ => Ok(kept),
    }
}

/// The placement of the greedy chaining after a given count of moves. No moves gives the
/// greedy chaining.
pub fn place_with_moves(
    netlist: &Netlist,
    critical: &[CriticalPair],
    t: &Template,
    r: &DesignRules,
    moves: usize,
) -> Result<Placement> {
    let parts = Parts::of(netlist, critical)?;
    let start = greedy(&parts.fingers, pairs_of(&parts.fingers, &parts.halves), usize::MAX);
    let placement = search(&parts, start, moves, t, r)?;
    check_pairs(&placement, t, r)?;
    Ok(placement)
}

// SEARCH

pub const MOVES: usize = 20_000; // moves of the local search, whatever the cell

// Overflows of this many tracks below zero or more count alike. The columns of a boundary can
// lose up to four tracks to the access stripes and poly contacts of nets that end there.
pub const OVERFLOW_MARGIN: i64 = 3;

const SEED: u64 = 0x0123_4567_89ab_cdef;

/// SplitMix64, kept in the tree so that no change of a crate can change a placement.
struct SplitMix64(u64);

impl SplitMix64 {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    fn below(&mut self, bound: usize) -> usize {
        (self.next() % bound as u64) as usize
    }
}

/// Applies one random move to the order. A pair left without fingers is dropped. Returns false
/// for a move that changes nothing.
fn random_move(order: &mut Vec<Pair>, random: &mut SplitMix64) -> bool {
    let len = order.len();
    let kind = random.below(6);
    let i = random.below(len);
    let j = random.below(len);
    let flip = |side: &mut Option<Side>| {
        if let Some(side) = side {
            side.flip = !side.flip;
        }
    };
    match kind {
        // swap two pairs
        0 => {
            if i == j {
                return false;
            }
            order.swap(i, j);
        }
        // move one pair to another position
        1 => {
            if i == j {
                return false;
            }
            let pair = order.remove(i);
            order.insert(j, pair);
        }
        // reverse a run, mirrored so that the diffusion shared inside it stays shared
        2 => {
            let (a, b) = (i.min(j), i.max(j));
            order[a..=b].reverse();
            for pair in &mut order[a..=b] {
                flip(&mut pair.n);
                flip(&mut pair.p);
            }
        }
        // flip the n finger
        3 => {
            if order[i].n.is_none() {
                return false;
            }
            flip(&mut order[i].n);
        }
        // flip the p finger
        4 => {
            if order[i].p.is_none() {
                return false;
            }
            flip(&mut order[i].p);
        }
        // exchange the p fingers, or an empty p slot, of two pairs
        _ => {
            if i == j || (order[i].p.is_none() && order[j].p.is_none()) {
                return false;
            }
            let p = order[i].p;
            order[i].p = order[j].p;
            order[j].p = p;
            order.retain(|pair| pair.n.is_some() || pair.p.is_some());
        }
    }
    true
}

/// Local search from the greedy order. A move is kept when the cost is not worse, so that the
/// search walks plateaus, and the first placement met at the least cost is returned, so that a
/// greedy order that cannot be improved stays as it is.
fn search(parts: &Parts, start: Vec<Pair>, moves: usize, t: &Template, r: &DesignRules) -> Result<Placement> {
    let mut best = parts.arrange(&start)?;
    if start.is_empty() || moves == 0 {
        return Ok(best);
    }
    let mut best_cost = cost(&best, t, r)?;
    let mut current = start;
    let mut current_cost = best_cost;
    let mut random = SplitMix64(SEED);
    let mut drawn = best.clone(); // the current order's placement
    let mut trial = best.clone();
    for _ in 0..moves {
        let mut candidate = current.clone();
        if !random_move(&mut candidate, &mut random) {
            continue;
        }
        parts.arrange_into(&candidate, &mut trial)?;

        // a move among alike pairs can leave the placement as it was
        if trial == drawn {
            current = candidate;
            continue;
        }
        // critical pairs come first: a shorter shortfall takes any overflow
        let shortfall = pair_shortfall(&trial, t, r);
        if shortfall > current_cost.pairs {
            continue;
        }
        let mut boundaries = Boundaries::new(&trial)?;

        // a candidate worse in the later keys needs less overflow, any other no more
        if shortfall == current_cost.pairs {
            let largest = boundaries.counts.iter().max().copied().unwrap_or(0);
            let rest = (largest, trial.columns.len(), boundaries.counts.iter().sum());
            let current_rest = (current_cost.crossing, current_cost.columns, current_cost.sum);
            let threshold = current_cost.overflow + (rest <= current_rest) as i64;
            if boundaries.overflows(threshold, t, r)? {
                continue;
            }
        }
        let trial_cost = boundaries.cost(shortfall, t, r)?;
        if trial_cost <= current_cost {
            current = candidate;
            current_cost = trial_cost;
            drawn.clone_from(&trial);
            if trial_cost < best_cost {
                best.clone_from(&trial);
                best_cost = trial_cost;
            }
        }
    }
    Ok(best)
}

// CROSSING COUNT

/// The boundary that is worst by overflow, then by crossing count, the leftmost of equals.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Crossing {
    pub max: usize,      // signal nets that cross the worst boundary
    pub boundary: usize, // the worst boundary lies between this column and the next
    pub free: usize,     // free tracks of the worst boundary
    pub overflow: i64,   // max less free
    pub sum: usize,      // crossing counts over all boundaries
}

impl fmt::Display for Crossing {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "crossing {} at columns {}|{}, {} free tracks",
            self.max,
            self.boundary,
            self.boundary + 1,
            self.free
        )
    }
}

/// What the placer minimises, compared field by field in this order.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Cost {
    pub pairs: i64,      // the critical pairs' shortfall in nm, summed over pairs
    pub overflow: i64,   // largest over all boundaries, no lower than -OVERFLOW_MARGIN
    pub crossing: usize, // largest over all boundaries
    pub columns: usize,
    pub sum: usize,
}

impl fmt::Display for Cost {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "pair shortfall {} nm, overflow {}, crossing {}, {} columns, sum {}",
            self.pairs, self.overflow, self.crossing, self.columns, self.sum
        )
    }
}

/// Crossing count of every boundary, the boundary after column b at index b.
fn crossing_counts(placement: &Placement) -> Result<Vec<usize>> {
    let count = placement.columns.len();
    let mut spans: BTreeMap<&str, (usize, usize)> = BTreeMap::new();
    for (c, column) in placement.columns.iter().enumerate() {
        let (slots, gates) = match column {
            Column::Sd { n, p } => ([n, p], false),
            Column::Gate { n, p } => ([n, p], true),
            Column::Tap { .. } => continue,
        };
        for slot in slots {
            let net = match (slot, gates) {
                (Slot::Empty, _) => continue,
                (Slot::Sd(net), false) => net.as_str(),
                (Slot::Gate(i), true) => match placement.fingers.get(*i) {
                    Some(finger) => finger.gate.as_str(),
                    None => fail!(
                        "{}: column {c} holds finger {i}, and the placement has {} fingers",
                        placement.cell,
                        placement.fingers.len()
                    ),
                },
                (Slot::Sd(net), true) => fail!("{}: gate column {c} holds source/drain {net}", placement.cell),
                (Slot::Gate(i), false) => fail!("{}: contact column {c} holds the gate of finger {i}", placement.cell),
            };
            if !is_rail(net) {
                spans.entry(net).and_modify(|span| span.1 = c).or_insert((c, c));
            }
        }
    }

    // a net crosses every boundary from its first column up to its last
    let mut steps = vec![0i64; count + 1];
    for &(first, last) in spans.values() {
        steps[first] += 1;
        steps[last] -= 1;
    }
    let mut crossing = 0;
    Ok(steps
        .iter()
        .take(count.saturating_sub(1))
        .map(|step| {
            crossing += step;
            crossing as usize
        })
        .collect())
}

/// Crossing counts of a placement's boundaries, with their free tracks found once on demand.
struct Boundaries<'a> {
    placement: &'a Placement,
    counts: Vec<usize>,
    free: Vec<Option<usize>>,
}

impl<'a> Boundaries<'a> {
    fn new(placement: &'a Placement) -> Result<Boundaries<'a>> {
        let counts = crossing_counts(placement)?;
        Ok(Boundaries {
            placement,
            free: vec![None; counts.len()],
            counts,
        })
    }

    fn free(&mut self, b: usize, t: &Template, r: &DesignRules) -> Result<usize> {
        if let Some(free) = self.free[b] {
            return Ok(free);
        }
        let free = free_tracks(self.placement, b, t, r)?.len();
        self.free[b] = Some(free);
        Ok(free)
    }

    /// Whether some boundary overflows by `threshold` or more. Boundaries beside a tie column
    /// are tried first, then those of most crossings, so that a worse order is mostly found out
    /// after a few boundaries. The order of trial does not change the answer.
    fn overflows(&mut self, threshold: i64, t: &Template, r: &DesignRules) -> Result<bool> {
        let placement = self.placement;
        let usable = usable_tracks(t, r).len() as i64;
        let beside_tie = |b: usize| {
            [b, b + 1]
                .iter()
                .any(|&c| matches!(placement.columns[c], Column::Tap { .. }))
        };
        let mut order: Vec<usize> = (0..self.counts.len()).collect();
        order.sort_by_key(|&b| (!beside_tie(b), Reverse(self.counts[b])));
        for b in order {
            // a boundary has no fewer than none and no more than the usable tracks free
            let count = self.counts[b] as i64;
            if count - usable >= threshold {
                return Ok(true);
            }
            if count >= threshold && count - self.free(b, t, r)? as i64 >= threshold {
                return Ok(true);
            }
        }
        Ok(false)
    }

    /// The worst boundary, and the largest crossing count over all boundaries.
    fn measure(&mut self, t: &Template, r: &DesignRules) -> Result<(Crossing, usize)> {
        let usable = usable_tracks(t, r).len();
        let mut worst = Crossing {
            max: 0,
            boundary: 0,
            free: usable,
            overflow: -(usable as i64),
            sum: 0,
        };
        let mut largest = 0;
        for b in 0..self.counts.len() {
            let count = self.counts[b];
            let free = self.free(b, t, r)?;
            let overflow = count as i64 - free as i64;
            if b == 0 || (overflow, count) > (worst.overflow, worst.max) {
                worst = Crossing {
                    max: count,
                    boundary: b,
                    free,
                    overflow,
                    sum: 0,
                };
            }
            largest = largest.max(count);
        }
        worst.sum = self.counts.iter().sum();
        Ok((worst, largest))
    }

    fn cost(&mut self, pairs: i64, t: &Template, r: &DesignRules) -> Result<Cost> {
        let (worst, largest) = self.measure(t, r)?;
        Ok(Cost {
            pairs,
            overflow: worst.overflow.max(-OVERFLOW_MARGIN),
            crossing: largest,
            columns: self.placement.columns.len(),
            sum: worst.sum,
        })
    }
}

/// The crossing count of a placement: its worst boundary and the sum over all boundaries. A
/// placement of one column has no boundary and counts as 0 crossings with every usable track
/// free.
pub fn crossing(placement: &Placement, t: &Template, r: &DesignRules) -> Result<Crossing> {
    Ok(Boundaries::new(placement)?.measure(t, r)?.0)
}

/// The placer's cost of a placement.
pub fn cost(placement: &Placement, t: &Template, r: &DesignRules) -> Result<Cost> {
    Boundaries::new(placement)?.cost(pair_shortfall(placement, t, r), t, r)
}

// ACCESS

pub fn strip_span(t: &Template, strip: Strip, w: i64) -> Span {
    match strip {
        Strip::N => Span(t.n.active.0, t.n.active.0 + w),
        Strip::P => Span(t.p.active.1 - w, t.p.active.1),
    }
}

// Contact resistance and on-resistance behind the count of contacts per source/drain. The
// contact takes the technology LEF's Cont RESISTANCE, the larger of the kit's two figures. The
// on-resistance is VDD over the saturation current of the kit's typical models at 3.3 V and 27 C.
pub const CONTACT_OHMS: i64 = 22;
pub const N_ON_OHM_UM: i64 = 6190;
pub const P_ON_OHM_UM: i64 = 13130;
pub const CONTACT_SHARE_PERCENT: i64 = 2; // of the on-resistance of the fingers served

/// The fewest contacts whose parallel resistance stays within CONTACT_SHARE_PERCENT of the
/// on-resistance of fingers of widths `left` and `right` (nm, 0 for none) side by side.
pub fn contact_count(strip: Strip, left: i64, right: i64) -> i64 {
    let on_ohm_um = match strip {
        Strip::N => N_ON_OHM_UM,
        Strip::P => P_ON_OHM_UM,
    };
    // contacts >= R_cont / (share × R_on_um / w), with w in nm
    let numerator = CONTACT_OHMS * 100 * (left + right);
    let denominator = CONTACT_SHARE_PERCENT * on_ohm_um * 1000;
    ((numerator + denominator - 1) / denominator).max(1)
}

/// Contact centres that a contact column may use: the lowest and highest centre inside its
/// diffusion and the template's contact span.
fn contact_range(placement: &Placement, c: usize, strip: Strip, t: &Template, r: &DesignRules) -> Result<(i64, i64)> {
    let w = placement.sd_width(c, strip);
    let span = strip_span(t, strip, w);
    let contact_span = match strip {
        Strip::N => t.n.contacts,
        Strip::P => t.p.contacts,
    };
    let half = r.cnt_a / 2;
    let lo = (span.0 + r.cnt_c).max(contact_span.0) + half;
    let hi = (span.1 - r.cnt_c).min(contact_span.1) - half;
    if lo > hi {
        return Err(Error(format!(
            "{}: no contact fits the {w} nm finger at column {c}",
            placement.cell
        )));
    }
    Ok((lo, hi))
}

/// The contacts of a contact column: the range of their centres, their count, pitch, and the
/// distance from the first centre to the last.
fn contact_column(
    placement: &Placement,
    c: usize,
    strip: Strip,
    t: &Template,
    r: &DesignRules,
) -> Result<(i64, i64, i64, i64, i64)> {
    let (lo, hi) = contact_range(placement, c, strip, t, r)?;
    let (left, right) = placement.sd_neighbours(c, strip);
    let count = contact_count(strip, left, right);
    let pitch = r.cnt_a + r.cnt_b;
    let length = (count - 1) * pitch;
    if hi - lo < length {
        return Err(Error(format!(
            "{}: {count} contacts do not fit the source/drain at column {c}",
            placement.cell
        )));
    }
    Ok((lo, hi, count, pitch, length))
}

/// How a source/drain is reached: its contact centres, the Metal1 over them and out to the
/// track, and the tracks that this Metal1 takes.
#[derive(Debug, Clone, PartialEq)]
pub struct Access {
    pub track: Option<i64>, // none for a supply stripe, which runs to its rail
    pub contacts: Vec<i64>,
    pub stripe: (i64, i64),
    pub takes: Vec<i64>,
}

/// The ways a signal net can reach the source/drain of column c: one for each track of the
/// strip, with the contacts as near the track as the diffusion allows.
pub fn sd_access(placement: &Placement, c: usize, strip: Strip, t: &Template, r: &DesignRules) -> Result<Vec<Access>> {
    let (lo, hi, count, pitch, length) = contact_column(placement, c, strip, t, r)?;
    let tracks = match strip {
        Strip::N => &t.n.tracks,
        Strip::P => &t.p.tracks,
    };
    let half = r.cnt_a / 2;
    let wire = r.m1_a / 2;
    let mut options = Vec::new();
    for &track in tracks {
        let y = t.track_y(track);
        let first = (y - length / 2).div_euclid(r.grid) * r.grid;
        let first = first.clamp(lo, hi - length);
        let contacts: Vec<i64> = (0..count).map(|k| first + k * pitch).collect();
        let stripe = (
            (first - half - r.m1_c1).min(y - wire),
            (first + length + half + r.m1_c1).max(y + wire),
        );
        let takes = tracks_near(stripe.0, stripe.1, t, r)
            .into_iter()
            .filter(|&other| other != track)
            .collect();
        options.push(Access {
            track: Some(track),
            contacts,
            stripe,
            takes,
        });
    }
    Ok(options)
}

/// A supply source/drain: contacts next to its rail and a stripe out to the rail.
pub fn rail_access(placement: &Placement, c: usize, strip: Strip, t: &Template, r: &DesignRules) -> Result<Access> {
    let (lo, hi, count, pitch, length) = contact_column(placement, c, strip, t, r)?;
    let half = r.cnt_a / 2;
    let (contacts, stripe): (Vec<i64>, (i64, i64)) = match strip {
        Strip::N => (
            (0..count).map(|k| lo + k * pitch).collect(),
            (0, lo + length + half + r.m1_c1),
        ),
        Strip::P => (
            (0..count).map(|k| hi - length + k * pitch).collect(),
            (hi - length - half - r.m1_c1, t.height()),
        ),
    };
    Ok(Access {
        track: None,
        contacts,
        takes: tracks_near(stripe.0, stripe.1, t, r),
        stripe,
    })
}

/// Tracks of column c that supply and tie stripes take.
pub fn blocked_tracks(placement: &Placement, c: usize, t: &Template, r: &DesignRules) -> Result<BTreeSet<i64>> {
    let mut blocked = BTreeSet::new();
    match &placement.columns[c] {
        Column::Sd { n, p } => {
            for (slot, strip) in [(n, Strip::N), (p, Strip::P)] {
                if let Slot::Sd(net) = slot {
                    if is_rail(net) {
                        blocked.extend(rail_access(placement, c, strip, t, r)?.takes);
                    }
                }
            }
        }
        Column::Tap { ntap, ptap } => {
            for (tie, is_ntap) in [(ntap, true), (ptap, false)] {
                if let Some(tie) = tie {
                    let (y0, y1) = tie_rows(&placement.cell, tie, is_ntap, t, r)?.stripe;
                    blocked.extend(tracks_near(y0, y1, t, r));
                }
            }
        }
        Column::Gate { .. } => {}
    }
    Ok(blocked)
}

/// Usable tracks free of supply and tie stripes in both columns of the boundary after column b.
pub fn free_tracks(placement: &Placement, b: usize, t: &Template, r: &DesignRules) -> Result<Vec<i64>> {
    let left = blocked_tracks(placement, b, t, r)?;
    let right = blocked_tracks(placement, b + 1, t, r)?;
    Ok(usable_tracks(t, r)
        .into_iter()
        .filter(|track| !left.contains(track) && !right.contains(track))
        .collect())
}

/// A tie's rows in y: its diffusion, its contact centres and its Metal1 stripe to the rail.
#[derive(Debug, Clone, PartialEq)]
pub struct TieRows {
    pub span: Span,
    pub contacts: Vec<i64>,
    pub stripe: (i64, i64),
}

/// Places a tie in the template's tie zone: the ntap at the top of its zone under the VDD rail,
/// the ptap at the bottom of its zone over the VSS rail.
pub fn tie_rows(cell: &str, tie: &Tie, is_ntap: bool, t: &Template, r: &DesignRules) -> Result<TieRows> {
    let zone = if is_ntap { t.ntap_active } else { t.ptap_active };
    let span = if is_ntap {
        Span(zone.1 - tie.l_nm, zone.1)
    } else {
        Span(zone.0, zone.0 + tie.l_nm)
    };
    let contacts = contact_row(span.0 + r.cnt_c, span.1 - r.cnt_c, r);
    if tie.l_nm > zone.height() || tie.w_nm < r.cnt_a + 2 * r.cnt_c || contacts.is_empty() {
        return Err(Error(format!(
            "{cell}: a {} nm by {} nm tie does not fit the template's tie zone and contacts",
            tie.w_nm, tie.l_nm
        )));
    }
    let half = r.cnt_a / 2;
    let stripe = if is_ntap {
        (contacts[0] - half - r.m1_c1, t.height())
    } else {
        (0, contacts[contacts.len() - 1] + half + r.m1_c1)
    };
    Ok(TieRows { span, contacts, stripe })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::build::Context;
    use std::path::Path;

    fn permutations(count: usize) -> Vec<Vec<usize>> {
        if count == 0 {
            return vec![Vec::new()];
        }
        let mut all = Vec::new();
        for shorter in permutations(count - 1) {
            for k in 0..count {
                let mut order = shorter.clone();
                order.insert(k, count - 1);
                all.push(order);
            }
        }
        all
    }

    // every pairing of the p fingers with the n fingers, order of pairs and orientation
    fn least_cost(parts: &Parts, t: &Template, r: &DesignRules) -> Cost {
        let pairs = pairs_of(&parts.fingers, &parts.halves);
        let mut least: Option<Cost> = None;
        for pairing in permutations(pairs.len()) {
            let paired: Vec<Pair> = (0..pairs.len())
                .map(|k| Pair {
                    n: pairs[k].n,
                    p: pairs[pairing[k]].p,
                })
                .filter(|pair| pair.n.is_some() || pair.p.is_some())
                .collect();
            for order in permutations(paired.len()) {
                for flips in 0..1u32 << (2 * paired.len()) {
                    let flipped = |side: Option<Side>, bit: usize| {
                        side.map(|side| Side {
                            flip: flips >> bit & 1 == 1,
                            ..side
                        })
                    };
                    let candidate: Vec<Pair> = (0..paired.len())
                        .map(|k| Pair {
                            n: flipped(paired[order[k]].n, 2 * k),
                            p: flipped(paired[order[k]].p, 2 * k + 1),
                        })
                        .collect();
                    let cost = cost(&parts.arrange(&candidate).unwrap(), t, r).unwrap();
                    if least.is_none_or(|least| cost < least) {
                        least = Some(cost);
                    }
                }
            }
        }
        least.unwrap()
    }

    #[test]
    fn search_reaches_the_least_cost_of_small_cells() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let context = Context::load(&root.join("templates/hv33.toml")).unwrap();
        let (t, r) = (&context.template, &context.design);
        for case in [
            "cells/hvinv_1.sp",
            "tests/cases/place/hvand2_place.sp",
            // the buffer probe's 2.8 um nMOS folds into four fingers since the rail stripes, too
            // many for the exhaustive search, so this case keeps two
            "tests/cases/place/hvbuf_2_place.sp",
            "tests/cases/build/hvinv_2f.sp",
            "tests/cases/build/hvpulldown_tie.sp",
            "tests/cases/build/tgate.sp",
        ] {
            let (_, netlist) = context.netlist(&root.join(case)).unwrap();
            let least = least_cost(&Parts::of(&netlist, &[]).unwrap(), t, r);
            let found = cost(&place(&netlist, t, r).unwrap(), t, r).unwrap();
            assert_eq!(found, least, "{case}");
        }
    }

    fn inverter(name: &str, input: &str, output: &str) -> [Finger; 2] {
        let finger = |model: Model, rail: &str| Finger {
            device: format!("{name}{}", model.name()),
            model,
            gate: input.into(),
            left: rail.into(),
            right: output.into(),
            w_nm: 1000,
            l_nm: 450,
        };
        [finger(Model::HvNmos, VSS), finger(Model::HvPmos, VDD)]
    }

    // a chain A -> n1 -> n2 -> n3 -> Y written in either order sorts from the input to the output
    #[test]
    fn flow_order_follows_a_chain_from_input_to_output() {
        let stages = [
            ("X1", "A", "n1"),
            ("X2", "n1", "n2"),
            ("X3", "n2", "n3"),
            ("X4", "n3", "Y"),
        ];
        let inputs: BTreeSet<String> = ["A".to_string()].into();
        let outputs: BTreeSet<String> = ["Y".to_string()].into();
        for reversed in [false, true] {
            let mut order: Vec<_> = stages.to_vec();
            if reversed {
                order.reverse();
            }
            let fingers: Vec<Finger> = order.iter().flat_map(|(n, i, o)| inverter(n, i, o)).collect();
            let pairs = pairs_of(&fingers, &Halves::default());
            let sorted = flow_order(&fingers, &pairs, &inputs, &outputs);
            let gates: Vec<&str> = sorted
                .iter()
                .map(|p| fingers[p.n.unwrap().finger].gate.as_str())
                .collect();
            assert_eq!(gates, ["A", "n1", "n2", "n3"], "reversed {reversed}");
        }
    }

    // the first values for seed 1234567, as the task "Pseudo-random numbers/Splitmix64" of
    // Rosetta Code gives them
    #[test]
    fn splitmix64_gives_its_published_sequence() {
        let mut random = SplitMix64(1234567);
        let first: Vec<u64> = (0..5).map(|_| random.next()).collect();
        assert_eq!(
            first,
            [
                6457827717110365317,
                3203168211198807973,
                9817491932198370423,
                4593380528125082431,
                16408922859458223821
            ]
        );
    }
}
