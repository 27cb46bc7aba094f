use crate::design_rules::{via_landing_m1, via_landing_m2, DesignRules};
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::{is_rail, VDD, VSS};
use crate::pairs::CriticalPair;
use crate::place::{distance, gap, rail_access, sd_access, strip_span, tie_rows, Column, Placement, Slot, Strip};
use crate::route::{GateSide, Layer, Node, Routing};
use crate::template::{Span, Template};
use std::cmp::Reverse;
use std::collections::BTreeMap;

/// Drawn layers, by the kit's layer names.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Lay {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
    PSD,
    NWell,
    ThickGateOx,
    Substrate,
    PrBoundary,
}

impl Lay {
    pub fn kit_name(self) -> &'static str {
        match self {
            Lay::Activ => "activ_drw",
            Lay::GatPoly => "gatpoly_drw",
            Lay::Cont => "cont_drw",
            Lay::Metal1 => "metal1_drw",
            Lay::Via1 => "via1_drw",
            Lay::Metal2 => "metal2_drw",
            Lay::PSD => "psd_drw",
            Lay::NWell => "nwell_drw",
            Lay::ThickGateOx => "thickgateox_drw",
            Lay::Substrate => "substrate_drw",
            Lay::PrBoundary => "prboundary_drw",
        }
    }

    /// The layer's name after "a" or "an", for messages.
    pub fn with_article(self) -> String {
        let article = if matches!(self, Lay::Activ | Lay::NWell) {
            "an"
        } else {
            "a"
        };
        format!("{article} {self:?}")
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn area(&self) -> i64 {
        (self.x1 - self.x0) * (self.y1 - self.y0)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub lay: Lay,
    pub rect: Rect,
    pub net: Option<String>, // metal, contacts and poly by net, gates by their gate net
}

/// A port's pin: a Metal1 rectangle with its label.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub net: String,
    pub rect: Rect,
    pub power: bool,
}

/// A text label on the kit's TEXT layer, for the tap devices.
#[derive(Debug, Clone, PartialEq)]
pub struct Marker {
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone)]
pub struct CellLayout {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub markers: Vec<Marker>,
    pub kind: CellKind,
    /// Tie diffusions: true for an ntap.
    pub ties: Vec<(bool, Rect)>,
    /// Each critical pair with the distance of its closest diffusions as drawn, in nm.
    pub pairs: Vec<(CriticalPair, i64)>,
}

/// A cell with any MOS device is logic, one with ties and no MOS device is the tap, and one
/// with neither is fill.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CellKind {
    Logic,
    Tap,
    Fill,
}

// LATCH-UP REACH

/// The point of a diffusion that lies farthest from its nearest tie, in nanometres.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Farthest {
    pub distance: f64,
    pub x: f64,
    pub y: i64,
}

/// Farthest point of a diffusion from the nearest of the ties, by straight-line distance; none
/// without ties. Each tie is measured from the diffusion's row farther from it in y, which can
/// only overstate the distance.
pub fn farthest_from_ties(diffusion: Rect, ties: &[Rect]) -> Option<Farthest> {
    if ties.is_empty() {
        return None;
    }
    let d = diffusion;
    // per tie: gap in y and the row it is taken at
    let rows: Vec<(f64, i64)> = ties
        .iter()
        .map(|t| {
            let below = t.y0 - d.y0;
            let above = d.y1 - t.y1;
            if below >= above {
                (below.max(0) as f64, d.y0)
            } else {
                (above.max(0) as f64, d.y1)
            }
        })
        .collect();
    let reach = |i: usize, x: f64| {
        let t = &ties[i];
        let gap = (t.x0 as f64 - x).max(x - t.x1 as f64).max(0.0);
        gap.hypot(rows[i].0)
    };
    let nearest = |x: f64| {
        (0..ties.len())
            .map(|i| (reach(i, x), i))
            .min_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)))
            .unwrap_or((0.0, 0))
    };

    // The nearest distance is the least of convex functions of x, so its maximum lies at an
    // end of the diffusion or where two of them cross.
    let mut xs = vec![d.x0 as f64, d.x1 as f64];
    for (i, a) in ties.iter().enumerate() {
        xs.extend([a.x0 as f64, a.x1 as f64]);
        for (j, b) in ties.iter().enumerate() {
            let (ga, gb) = (rows[i].0, rows[j].0);
            for ea in [a.x0 as f64, a.x1 as f64] {
                if gb >= ga {
                    let s = (gb * gb - ga * ga).sqrt();
                    xs.extend([ea - s, ea + s]);
                }
                for eb in [b.x0 as f64, b.x1 as f64] {
                    if ea != eb {
                        xs.push((eb * eb - ea * ea + gb * gb - ga * ga) / (2.0 * (eb - ea)));
                    }
                }
            }
        }
    }
    let mut best: Option<Farthest> = None;
    for x in xs {
        if !(x >= d.x0 as f64 && x <= d.x1 as f64) {
            continue;
        }
        let (distance, i) = nearest(x);
        if best.is_none_or(|b| distance > b.distance) {
            best = Some(Farthest {
                distance,
                x,
                y: rows[i].1,
            });
        }
    }
    best
}

/// Farthest P+ diffusion from an ntap and farthest N+ diffusion from a ptap, counting the
/// cell's own ties and its rail stripes. MOS diffusion inside the NWell is P+.
pub fn latchup_reach(layout: &CellLayout) -> Result<[Option<Farthest>; 2]> {
    let well = layout
        .shapes
        .iter()
        .find(|s| s.lay == Lay::NWell)
        .map(|s| s.rect)
        .ok_or_else(|| Error(format!("{}: no NWell to tell P+ from N+ diffusion", layout.name)))?;
    let ties = &layout.ties;
    let mut worst: [Option<Farthest>; 2] = [None, None];
    for s in layout.shapes.iter().filter(|s| s.lay == Lay::Activ) {
        if layout.ties.iter().any(|(_, t)| *t == s.rect) {
            continue;
        }
        let is_p = well.y0 <= s.rect.y0 && s.rect.y1 <= well.y1;
        let kind: Vec<Rect> = ties.iter().filter(|(n, _)| *n == is_p).map(|(_, r)| *r).collect();
        let (rule, tie) = if is_p { ("LU.a", "ntap") } else { ("LU.b", "ptap") };
        let far = farthest_from_ties(s.rect, &kind)
            .ok_or_else(|| Error(format!("{}: no {tie} to measure {rule} from", layout.name)))?;
        let slot = &mut worst[if is_p { 0 } else { 1 }];
        if slot.is_none_or(|w| far.distance > w.distance) {
            *slot = Some(far);
        }
    }
    Ok(worst)
}

/// Fails, naming LU.a or LU.b and the cell, when MOS diffusion lies out of reach of every tie.
pub fn check_reach(layout: &CellLayout, rules: &DesignRules) -> Result<()> {
    let [p, n] = latchup_reach(layout)?;
    for (far, rule, limit, what) in [
        (p, "LU.a", rules.lu_a, "P+ diffusion to an ntap"),
        (n, "LU.b", rules.lu_b, "N+ diffusion to a ptap"),
    ] {
        let Some(far) = far else { continue };
        if far.distance > limit as f64 {
            return Err(Error(format!(
                "{}: {what} is {:.3} um at ({:.3}, {:.3}), past {rule}'s {:.3} um, counting the cell's ties and rail stripes",
                layout.name,
                far.distance / 1000.0,
                far.x / 1000.0,
                far.y as f64 / 1000.0,
                limit as f64 / 1000.0
            )));
        }
    }
    Ok(())
}

// A shape placed relative to column centres: from (column, dx) to (column, dx).
#[derive(Debug, Clone)]
struct Rel {
    lay: Class,
    group: String,
    net: Option<String>, // the net of metal, contacts and poly, and of a gate its gate net
    from: (usize, i64),
    to: (usize, i64),
    y0: i64,
    y1: i64,
}

// Spacing classes: a drawn layer, with gates and contacts on diffusion apart.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
enum Class {
    Active,
    PActive,
    NtapActive,
    PtapActive,
    PtapPsd,
    PGate,
    NGate,
    Poly,
    DiffCont,
    PolyCont,
    M1,
    Via1,
    M2,
}

impl Class {
    fn lay(self) -> Lay {
        match self {
            Class::Active | Class::PActive | Class::NtapActive | Class::PtapActive => Lay::Activ,
            Class::PGate | Class::NGate | Class::Poly => Lay::GatPoly,
            Class::DiffCont | Class::PolyCont => Lay::Cont,
            Class::M1 => Lay::Metal1,
            Class::Via1 => Lay::Via1,
            Class::M2 => Lay::Metal2,
            Class::PtapPsd => Lay::PSD,
        }
    }
}

struct Geometry<'a> {
    r: &'a DesignRules,
    rels: Vec<Rel>,
}

impl<'a> Geometry<'a> {
    fn add(&mut self, lay: Class, group: &str, from: (usize, i64), to: (usize, i64), y0: i64, y1: i64) {
        let named = matches!(
            lay,
            Class::M1 | Class::M2 | Class::Via1 | Class::DiffCont | Class::PolyCont | Class::Poly
        );
        self.rels.push(Rel {
            lay,
            group: group.to_string(),
            net: named.then(|| group.to_string()),
            from,
            to,
            y0,
            y1,
        });
    }

    fn column(&mut self, lay: Class, group: &str, c: usize, half: i64, y0: i64, y1: i64) {
        self.add(lay, group, (c, -half), (c, half), y0, y1);
    }

    fn landing_m1(&self) -> (i64, i64) {
        via_landing_m1(self.r)
    }

    fn landing_m2(&self) -> (i64, i64) {
        via_landing_m2(self.r)
    }
}

// pins: Metal2 tracks reached, length, then the lower track and the left column
type PinScore = (i64, i64, Reverse<i64>, Reverse<usize>);

const GROWTH_ROUNDS: usize = 8; // solves after widening pieces under their minimum area

/// Turns the placed and routed columns into coordinates and shapes.
pub fn compact(
    placement: &Placement,
    routing: &Routing,
    template: &Template,
    rules: &DesignRules,
    ports: &[String],
) -> Result<CellLayout> {
    let t = template;
    let r = rules;
    let h = t.height();
    let mut g = Geometry { r, rels: Vec::new() };
    let cont_half = r.cnt_a / 2;
    let ext = cont_half + r.cnt_c; // diffusion beyond a contact column's centre
    let m1_half = r.m1_a / 2;

    // DEVICES
    let accessed: BTreeMap<(usize, Strip), i64> = routing
        .nets
        .values()
        .flat_map(|route| route.access.iter().map(|&(c, strip, track)| ((c, strip), track)))
        .collect();
    for strip in [Strip::N, Strip::P] {
        let active = if strip == Strip::N {
            Class::Active
        } else {
            Class::PActive
        };
        for (chain_index, (a, b)) in placement.chains(strip).into_iter().enumerate() {
            let group = format!("{strip:?}{chain_index}");
            for c in a..=b {
                match placement.slot(c, strip) {
                    Slot::Gate(i) => {
                        let f = &placement.fingers[*i];
                        let span = strip_span(t, strip, f.w_nm);
                        // past a contact column to a narrower finger, the diffusion of this one
                        // must still reach Act.c beyond its gate
                        let reach = (r.act_c - r.cnt_f - cont_half).max(0);
                        let left = if c > a {
                            (c - 1, -reach)
                        } else {
                            (c, -f.l_nm / 2 - r.act_b)
                        };
                        let right = if c < b {
                            (c + 1, reach)
                        } else {
                            (c, f.l_nm / 2 + r.act_b)
                        };
                        g.add(active, &group, left, right, span.0, span.1);
                        let gate = if strip == Strip::N { Class::NGate } else { Class::PGate };
                        g.column(
                            gate,
                            &format!("gate{c}"),
                            c,
                            f.l_nm / 2,
                            span.0 - r.gat_c,
                            span.1 + r.gat_c,
                        );
                        if let Some(rel) = g.rels.last_mut() {
                            rel.net = Some(f.gate.clone());
                        }
                    }
                    Slot::Sd(net) => {
                        let span = strip_span(t, strip, placement.sd_width(c, strip));
                        if c == a {
                            g.add(active, &group, (c, -ext), (c, 0), span.0, span.1);
                        }
                        if c == b {
                            g.add(active, &group, (c, 0), (c, ext), span.0, span.1);
                        }
                        let access = if is_rail(net) {
                            rail_access(placement, c, strip, t, r)?
                        } else {
                            let track = accessed.get(&(c, strip)).copied().ok_or_else(|| {
                                Error(format!(
                                    "{}: the {strip:?} source/drain of {net} at column {c} has no route",
                                    placement.cell
                                ))
                            })?;
                            sd_access(placement, c, strip, t, r)?
                                .into_iter()
                                .find(|a| a.track == Some(track))
                                .ok_or_else(|| {
                                    Error(format!(
                                        "{}: track {track} is not in the strip of column {c}",
                                        placement.cell
                                    ))
                                })?
                        };
                        for &y in &access.contacts {
                            g.column(Class::DiffCont, net, c, cont_half, y - cont_half, y + cont_half);
                        }
                        g.column(Class::M1, net, c, m1_half, access.stripe.0, access.stripe.1);
                    }
                    Slot::Empty => {}
                }
            }
        }
    }

    // gate poly across the gap, and the poly contacts
    let mut contacts_at: BTreeMap<usize, Vec<(i64, GateSide, String)>> = BTreeMap::new();
    for (net, route) in &routing.nets {
        for &(c, track, side) in &route.poly_contacts {
            contacts_at.entry(c).or_default().push((track, side, net.clone()));
        }
    }
    let pad_half = cont_half + r.cnt_d;
    for (c, column) in placement.columns.iter().enumerate() {
        if let Column::Gate { n, p } = column {
            let finger = |s: &Slot| match s {
                Slot::Gate(i) => Some(placement.fingers[*i].clone()),
                _ => None,
            };
            let (fn_, fp) = (finger(n), finger(p));
            let n_top = fn_.as_ref().map(|f| strip_span(t, Strip::N, f.w_nm).1 + r.gat_c);
            let p_bottom = fp.as_ref().map(|f| strip_span(t, Strip::P, f.w_nm).0 - r.gat_c);
            let contacts = contacts_at.get(&c).cloned().unwrap_or_default();
            let width = |f: &Option<crate::place::Finger>| f.as_ref().map(|f| f.l_nm);
            let gap_half = match (width(&fn_), width(&fp)) {
                (Some(a), Some(b)) => a.min(b),
                (Some(a), None) | (None, Some(a)) => a,
                (None, None) => 0,
            } / 2;
            let gap_half = gap_half.max(pad_half);
            let missing = || Error(format!("{}: a poly contact at column {c} has no gate", placement.cell));
            for (track, side, net) in &contacts {
                let y = t.track_y(*track);
                g.column(Class::PolyCont, net, c, cont_half, y - cont_half, y + cont_half);
                let pad_x = g.r.up(cont_half + r.m1_c1);
                g.column(
                    Class::M1,
                    net,
                    c,
                    pad_x,
                    y - m1_half.max(cont_half),
                    y + m1_half.max(cont_half),
                );
                match side {
                    GateSide::Both => {}
                    GateSide::N => {
                        let from = n_top.ok_or_else(missing)?;
                        g.column(Class::Poly, net, c, gap_half, from - r.gat_c, y + pad_half);
                    }
                    GateSide::P => {
                        let to = p_bottom.ok_or_else(missing)?;
                        g.column(Class::Poly, net, c, gap_half, y - pad_half, to + r.gat_c);
                    }
                }
            }
            if let Some((_, _, net)) = contacts.iter().find(|c| c.1 == GateSide::Both) {
                let (Some(n_top), Some(p_bottom)) = (n_top, p_bottom) else {
                    return Err(missing());
                };
                g.column(Class::Poly, net, c, gap_half, n_top - r.gat_c, p_bottom + r.gat_c);
            }
        }
    }

    // TAPS
    let mut ties = Vec::new();
    for (c, column) in placement.columns.iter().enumerate() {
        if let Column::Tap { ntap, ptap } = column {
            for (tie, is_ntap) in [(ntap, true), (ptap, false)] {
                let Some(tie) = tie else { continue };
                let rows = tie_rows(&placement.cell, tie, is_ntap, t, r)?;
                let span = rows.span;
                let half = tie.w_nm / 2;
                let class = if is_ntap { Class::NtapActive } else { Class::PtapActive };
                g.column(class, if is_ntap { "ntap" } else { "ptap" }, c, half, span.0, span.1);
                if !is_ntap {
                    let e = t.ptap_psd_enclosure;
                    g.column(Class::PtapPsd, "ptap", c, half + e, span.0 - e, span.1 + e);
                }
                for &y in &rows.contacts {
                    g.column(Class::DiffCont, &tie.net, c, cont_half, y - cont_half, y + cont_half);
                }
                g.column(Class::M1, &tie.net, c, m1_half, rows.stripe.0, rows.stripe.1);
                ties.push((c, is_ntap, half, span));
            }
        }
    }

    // ROUTES
    let (land1_x, land1_y) = g.landing_m1();
    let (land2_x, land2_y) = g.landing_m2();
    let mut m2_runs: Vec<(String, usize, i64, i64)> = Vec::new();
    let mut along: Vec<(String, i64, usize, usize)> = Vec::new(); // net, track, columns
    for (net, route) in &routing.nets {
        for e in &route.edges {
            let (a, b) = (e.0, e.1);
            match (a.layer, b.layer) {
                (Layer::M1, Layer::M1) if a.track == b.track => {
                    let y = t.track_y(a.track);
                    g.add(
                        Class::M1,
                        net,
                        (a.column, -m1_half),
                        (b.column, m1_half),
                        y - m1_half,
                        y + m1_half,
                    );
                }
                (Layer::M1, Layer::M1) => {
                    g.column(
                        Class::M1,
                        net,
                        a.column,
                        m1_half,
                        t.track_y(a.track) - m1_half,
                        t.track_y(b.track) + m1_half,
                    );
                }
                (Layer::M2, Layer::M2) if a.track == b.track => {
                    along.push((net.clone(), a.track, a.column, b.column));
                }
                (Layer::M2, Layer::M2) => m2_runs.push((net.clone(), a.column, a.track, b.track)),
                _ => {
                    let y = t.track_y(a.track);
                    let via = r.v1_a / 2;
                    g.column(Class::Via1, net, a.column, via, y - via, y + via);
                    g.column(Class::M1, net, a.column, land1_x, y - land1_y, y + land1_y);
                    g.column(Class::M2, net, a.column, land2_x, y - land2_y, y + land2_y);
                }
            }
        }
    }
    // join M2 steps within a column into runs and meet M2.d
    for (net, c, t0, t1) in join_steps(m2_runs) {
        let (y0, y1) = lengthen_to_area(
            t.track_y(t0) - land2_y,
            t.track_y(t1) + land2_y,
            2 * land2_x,
            r.m2_d,
            r.grid,
        );
        g.column(Class::M2, &net, c, land2_x, y0, y1);
    }

    // join steps along a track into runs, each one shape from its first column to its last
    let m2_half = r.up(r.m2_a / 2);
    for (net, track, c0, c1) in join_steps(along) {
        let y = t.track_y(track);
        g.add(Class::M2, &net, (c0, -land2_x), (c1, land2_x), y - m2_half, y + m2_half);
    }

    let kind = if !placement.fingers.is_empty() {
        CellKind::Logic
    } else if placement.columns.iter().any(|c| matches!(c, Column::Tap { .. })) {
        CellKind::Tap
    } else {
        CellKind::Fill
    };

    // SOLVE, DRAW, WIDEN
    // Metal1 and Activ pieces under their minimum area are widened in x and solved again, so
    // that the spacing solve sees the wider shapes. The breaks that keep the critical pairs
    // apart are found again in every round, because a widened piece moves the columns.
    let kept = kept_diffusion(placement, t, r);
    let mut round = 0;
    let (x, width, drawn) = loop {
        let pads = pair_pads(placement, &kept, &g.rels, t, r);
        let (x, width) = solve(&g.rels, &kept, &placement.pairs, &pads, t, r);
        let frame = Frame {
            placement,
            routing,
            template: t,
            rules: r,
            ports,
            kind,
            x: &x,
            width,
            land1_x,
        };
        let drawn = draw(&frame, &g.rels, &ties)?;
        let short = short_pieces(&drawn, r);
        if short.is_empty() && drawn.unreached.is_empty() {
            break (x, width, drawn);
        }
        if round == GROWTH_ROUNDS {
            let why = match (short.first(), drawn.unreached.first()) {
                (Some(piece), _) => piece.describe(),
                (None, Some((port, ..))) => {
                    format!("the pin of {port} holds no Via1 landing on a Metal2 track free of the cell's own Metal2")
                }
                (None, None) => unreachable!("a round ends only with a short piece or a pin"),
            };
            return Err(Error(format!(
                "{}: {why} after {GROWTH_ROUNDS} rounds of widening",
                placement.cell
            )));
        }
        for piece in &short {
            widen(&mut g.rels, &x, &drawn, piece, &placement.cell, r.grid)?;
        }
        // a pin too short for the block router's Via1 is widened to a site and a landing
        for (port, c, track) in &drawn.unreached {
            let y = t.track_y(*track);
            g.column(Class::M1, port, *c, t.site / 2 + land1_x, y - m1_half, y + m1_half);
        }
        round += 1;
    };

    let pairs = check_kept(placement, &kept, &x)?;
    check_min_area(&drawn.shapes, Lay::Metal1, r.m1_d, &placement.cell, "M1.d")?;
    check_min_area(&drawn.shapes, Lay::Metal2, r.m2_d, &placement.cell, "M2.d")?;
    check_min_area(&drawn.shapes, Lay::Activ, r.act_d, &placement.cell, "Act.d")?;
    for s in &drawn.shapes {
        let on_grid = [s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1]
            .iter()
            .all(|v| v % r.grid == 0);
        if !on_grid {
            return Err(Error(format!(
                "{}: a {:?} shape is off the grid: {:?}",
                placement.cell, s.lay, s.rect
            )));
        }
    }
    Ok(CellLayout {
        name: placement.cell.clone(),
        width,
        height: h,
        shapes: drawn.shapes,
        pins: drawn.pins,
        markers: drawn.markers,
        kind,
        ties: drawn.ties,
        pairs,
    })
}

/// Steps of one net on one line (a column or a track), from one place to the next, joined into
/// runs where one step ends where the next begins.
fn join_steps<K: Ord, P: Ord + Copy>(mut steps: Vec<(String, K, P, P)>) -> Vec<(String, K, P, P)> {
    steps.sort();
    let mut runs: Vec<(String, K, P, P)> = Vec::new();
    for step in steps {
        if let Some(last) = runs.last_mut() {
            if last.0 == step.0 && last.1 == step.1 && last.3 == step.2 {
                last.3 = step.3;
                continue;
            }
        }
        runs.push(step);
    }
    runs
}

// X POSITIONS

fn margin(class: Class, t: &Template, r: &DesignRules) -> i64 {
    match class {
        Class::Active => r.half_up(r.act_b),
        // pSD bands of neighbours reach psd_side into the cell
        Class::PActive => r.half_up(r.act_b).max(r.nw_c1 - t.nwell_side).max(r.psd_c - t.psd_side),
        Class::NtapActive => r
            .half_up(r.act_b)
            .max(r.nw_e1 - t.nwell_side)
            .max(t.psd_side + r.psd_d1),
        Class::PtapPsd => (r.psd_d - r.half_up(r.act_b)).max(r.half_up(r.psd_b)),
        Class::PtapActive => r.half_up(r.act_b),
        Class::Poly => r.half_up(r.gat_b),
        Class::PGate => r.half_up(r.gat_b1).max(r.psd_i1),
        Class::NGate => r.half_up(r.gat_b1).max(r.psd_j1 - (r.psd_d - r.half_up(r.act_b))),
        Class::DiffCont | Class::PolyCont => r.half_up(r.cnt_b),
        Class::M1 => r.half_up(r.m1_b),
        Class::Via1 => r.half_up(r.v1_b),
        Class::M2 => r.half_up(r.m2_b),
    }
}

/// Gap that the pSD band leaves on each side of an ntap of width w: pSD.d1, widened so that the
/// gap is no narrower than pSD.b.
pub fn ntap_clearance(w: i64, r: &DesignRules) -> i64 {
    r.psd_d1.max(r.half_up(r.psd_b - w))
}

fn spacing(a: &Rel, b: &Rel, r: &DesignRules) -> Option<i64> {
    use Class::*;
    let same = a.group == b.group;
    let pair = |x: Class, y: Class| (a.lay == x && b.lay == y) || (a.lay == y && b.lay == x);
    let actives = [Active, PActive, NtapActive, PtapActive];
    let gates = [PGate, NGate];
    // the pSD band stops ntap_clearance short of an ntap and still encloses P+ diffusion and p gates
    let ntap = [a, b].into_iter().find(|s| s.lay == NtapActive);
    if let Some(ntap) = ntap {
        let clearance = ntap_clearance(ntap.to.1 - ntap.from.1, r);
        if pair(PActive, NtapActive) {
            return Some(r.act_b.max(r.psd_c + clearance));
        }
        if pair(PGate, NtapActive) {
            return Some(r.psd_i1 + clearance);
        }
    }
    if actives.contains(&a.lay) && actives.contains(&b.lay) {
        return (!same).then_some(r.act_b);
    }
    if gates.contains(&a.lay) && gates.contains(&b.lay) {
        return (!same).then_some(r.gat_b1);
    }
    let polys = [PGate, NGate, Poly];
    if polys.contains(&a.lay) && polys.contains(&b.lay) {
        return (!same).then_some(r.gat_b);
    }
    if (polys.contains(&a.lay) && actives.contains(&b.lay)) || (polys.contains(&b.lay) && actives.contains(&a.lay)) {
        let poly_is_gate = gates.contains(&a.lay) || gates.contains(&b.lay);
        // a gate lies on its own chain's diffusion
        return (!poly_is_gate).then_some(r.gat_d);
    }
    if pair(DiffCont, NGate) || pair(DiffCont, PGate) {
        return Some(r.cnt_f);
    }
    if pair(DiffCont, DiffCont) || pair(PolyCont, PolyCont) || pair(DiffCont, PolyCont) {
        return Some(r.cnt_b);
    }
    // metal of one net in two columns is joined only by a wire that spans both
    if pair(M1, M1) {
        return Some(r.m1_b);
    }
    if pair(Via1, Via1) {
        return Some(r.v1_b);
    }
    if pair(M2, M2) {
        return Some(r.m2_b);
    }
    if pair(PtapPsd, Active) {
        return Some(r.psd_d);
    }
    if pair(PtapPsd, NGate) {
        return Some(r.psd_j1);
    }
    None
}

// CRITICAL PAIRS

/// The drawn diffusion of a net at one contact column: from the edge of the gate or the end of
/// the chain on its left to the same on its right, across the strip as its wider finger.
#[derive(Debug, Clone)]
struct Kept {
    net: String,
    strip: Strip,
    column: usize,
    from: (usize, i64),
    to: (usize, i64),
    y: (i64, i64),
}

/// The diffusion of every net that a critical pair of the placement names.
fn kept_diffusion(placement: &Placement, t: &Template, r: &DesignRules) -> Vec<Kept> {
    let ext = r.cnt_a / 2 + r.cnt_c;
    let half_gate = |c: usize, strip: Strip| match placement.slot(c, strip) {
        Slot::Gate(i) => placement.fingers[*i].l_nm / 2,
        _ => 0,
    };
    let mut kept = Vec::new();
    for c in 0..placement.columns.len() {
        for strip in [Strip::N, Strip::P] {
            let Slot::Sd(net) = placement.slot(c, strip) else {
                continue;
            };
            if !placement.pairs.iter().any(|pair| &pair.a == net || &pair.b == net) {
                continue;
            }
            let from = if c > 0 && placement.joined(c - 1, strip) {
                (c - 1, half_gate(c - 1, strip))
            } else {
                (c, -ext)
            };
            let to = if c + 1 < placement.columns.len() && placement.joined(c, strip) {
                (c + 1, -half_gate(c + 1, strip))
            } else {
                (c, ext)
            };
            let (left, right) = placement.sd_neighbours(c, strip);
            let span = strip_span(t, strip, left.max(right));
            kept.push(Kept {
                net: net.clone(),
                strip,
                column: c,
                from,
                to,
                y: (span.0, span.1),
            });
        }
    }
    kept
}

/// The least distance along the strips that keeps two rectangles `apart` edge to edge when
/// their extents across the strips lie `dy` apart: 0 when dy alone is enough.
pub fn along_for(apart: i64, dy: i64) -> i64 {
    if dy >= apart {
        return 0;
    }
    let square = apart * apart - dy * dy;
    let mut dx = (square as f64).sqrt().ceil() as i64;
    while dx > 0 && (dx - 1) * (dx - 1) >= square {
        dx -= 1;
    }
    while dx * dx < square {
        dx += 1;
    }
    dx
}

const PAIR_ROUNDS: usize = 8; // solves that widen diffusion breaks for the critical pairs

/// Extra space before each column that keeps the critical pairs apart at diffusion breaks, so
/// that no chain is stretched for them. A pair left short, or with no break between its
/// diffusions, is kept by the solve's own pair constraints, which may stretch a chain.
fn pair_pads(placement: &Placement, kept: &[Kept], rels: &[Rel], t: &Template, r: &DesignRules) -> Vec<i64> {
    let columns = placement.columns.len();
    let mut pads = vec![0i64; columns];
    if kept.is_empty() {
        return pads;
    }
    // a boundary k-1|k where neither strip's diffusion runs on
    let clean = |k: usize| k > 0 && [Strip::N, Strip::P].iter().all(|&s| !placement.joined(k - 1, s));
    for _ in 0..PAIR_ROUNDS {
        let (x, _) = solve(rels, &[], &[], &pads, t, r);
        let mut wanted = vec![0i64; columns];
        for pair in &placement.pairs {
            for a in kept.iter().filter(|k| k.net == pair.a || k.net == pair.b) {
                for b in kept.iter().filter(|k| pair.joins(&a.net, &k.net)) {
                    if a.to.0 >= b.from.0 {
                        continue;
                    }
                    let dy = gap(a.y, b.y);
                    let along = (x[b.from.0] + b.from.1) - (x[a.to.0] + a.to.1);
                    let more = along_for(pair.min_nm, dy) - along;
                    if more <= 0 {
                        continue;
                    }
                    if let Some(k) = (a.to.0 + 1..=b.from.0).rev().find(|&k| clean(k)) {
                        wanted[k] = wanted[k].max(r.up(more));
                    }
                }
            }
        }
        if wanted.iter().all(|&w| w == 0) {
            break;
        }
        for (pad, more) in pads.iter_mut().zip(wanted) {
            *pad += more;
        }
    }
    pads
}

/// Each critical pair with the distance of its closest kept diffusions after the solve. Fails
/// when a pair lies closer than its bound, or when a net of a pair has no diffusion.
fn check_kept(placement: &Placement, kept: &[Kept], x: &[i64]) -> Result<Vec<(CriticalPair, i64)>> {
    let extent = |k: &Kept| (x[k.from.0] + k.from.1, x[k.to.0] + k.to.1);
    let mut closest = Vec::new();
    for pair in &placement.pairs {
        let mut least: Option<i64> = None;
        for a in kept.iter().filter(|k| k.net == pair.a) {
            for b in kept.iter().filter(|k| k.net == pair.b) {
                let apart = distance(extent(a), a.y, extent(b), b.y);
                least = Some(least.map_or(apart, |l: i64| l.min(apart)));
                if apart < pair.min_nm {
                    fail!(
                        "{}: critical pair {} {} is {:.3} um apart ({:?} strip column {}, {:?} strip column {}), below its {:.3} um",
                        placement.cell,
                        pair.a,
                        pair.b,
                        apart as f64 / 1000.0,
                        a.strip,
                        a.column,
                        b.strip,
                        b.column,
                        pair.min_nm as f64 / 1000.0
                    );
                }
            }
        }
        match least {
            Some(apart) => closest.push((pair.clone(), apart)),
            None => fail!(
                "{}: critical pair {} {} has no diffusion of both nets to measure",
                placement.cell,
                pair.a,
                pair.b
            ),
        }
    }
    Ok(closest)
}

/// Column centres by a longest-path solve from the left edge, and the cell width in whole
/// sites. A column that carries Via1 or Metal2 is placed on a whole site, so that in-cell Metal2
/// lies on the block's Metal2 tracks. The diffusions of each critical pair are kept apart by
/// its bound, edge to edge, where the one on the right can move.
fn solve(
    rels: &[Rel],
    kept: &[Kept],
    pairs: &[CriticalPair],
    pads: &[i64],
    t: &Template,
    r: &DesignRules,
) -> (Vec<i64>, i64) {
    let columns = pads.len();
    let mut on_site = vec![false; columns];
    for rel in rels.iter().filter(|s| matches!(s.lay, Class::M2 | Class::Via1)) {
        on_site[rel.from.0] = true;
        on_site[rel.to.0] = true;
    }
    let mut x = vec![0i64; columns];
    for j in 0..columns {
        let mut best = 0;
        for rel in rels.iter().filter(|s| s.from.0 == j) {
            best = best.max(margin(rel.lay, t, r) - rel.from.1);
        }
        for a in rels.iter().filter(|s| s.to.0 < j) {
            for b in rels.iter().filter(|s| s.from.0 == j) {
                if let Some(space) = spacing(a, b, r) {
                    let overlap = a.y0 < b.y1 + space && b.y0 < a.y1 + space;
                    if overlap {
                        best = best.max(x[a.to.0] + a.to.1 + space - b.from.1);
                    }
                }
            }
        }
        best += pads[j];
        for b in kept.iter().filter(|k| k.from.0 == j) {
            for a in kept.iter().filter(|k| k.to.0 < j) {
                if let Some(pair) = pairs.iter().find(|pair| pair.joins(&a.net, &b.net)) {
                    let dy = gap(a.y, b.y);
                    if dy < pair.min_nm {
                        best = best.max(x[a.to.0] + a.to.1 + along_for(pair.min_nm, dy) - b.from.1);
                    }
                }
            }
        }
        x[j] = if on_site[j] {
            (best + t.site - 1).div_euclid(t.site) * t.site
        } else {
            r.up(best)
        };
    }
    let used = rels
        .iter()
        .map(|s| x[s.to.0] + s.to.1 + margin(s.lay, t, r))
        .max()
        .unwrap_or(0);
    let width = ((used + t.site - 1).div_euclid(t.site)).max(1) * t.site;
    (x, width)
}

// SHAPES

struct Frame<'a> {
    placement: &'a Placement,
    routing: &'a Routing,
    template: &'a Template,
    rules: &'a DesignRules,
    ports: &'a [String],
    kind: CellKind,
    x: &'a [i64],
    width: i64,
    land1_x: i64,
}

struct Drawn {
    shapes: Vec<Shape>,
    origin: Vec<Option<usize>>, // the rel that each shape is drawn from
    pins: Vec<Pin>,
    markers: Vec<Marker>,
    ties: Vec<(bool, Rect)>,
    unreached: Vec<(String, usize, i64)>, // ports whose pin holds no block Via1: column and track
}

fn draw(f: &Frame, rels: &[Rel], ties: &[(usize, bool, i64, Span)]) -> Result<Drawn> {
    let (t, r, x, width) = (f.template, f.rules, f.x, f.width);
    let h = t.height();
    let mut shapes = Vec::new();
    for rel in rels {
        let rect = Rect {
            x0: x[rel.from.0] + rel.from.1,
            y0: rel.y0,
            x1: x[rel.to.0] + rel.to.1,
            y1: rel.y1,
        };
        shapes.push(Shape {
            lay: rel.lay.lay(),
            rect,
            net: rel.net.clone(),
        });
    }
    let mut origin: Vec<Option<usize>> = (0..shapes.len()).map(Some).collect();
    let whole = Rect {
        x0: 0,
        y0: 0,
        x1: width,
        y1: h,
    };
    let side = t.thick_oxide_side;
    shapes.push(Shape {
        lay: Lay::ThickGateOx,
        rect: Rect {
            x0: -side,
            y0: t.thick_oxide.0,
            x1: width + side,
            y1: t.thick_oxide.1,
        },
        net: None,
    });
    shapes.push(Shape {
        lay: Lay::PrBoundary,
        rect: whole,
        net: None,
    });
    shapes.push(Shape {
        lay: Lay::NWell,
        rect: Rect {
            x0: -t.nwell_side,
            y0: t.nwell.0,
            x1: width + t.nwell_side,
            y1: t.nwell.1,
        },
        net: None,
    });
    let mut tie_rects: Vec<(bool, Rect)> = ties
        .iter()
        .map(|&(c, is_ntap, half, span)| {
            let rect = Rect {
                x0: x[c] - half,
                y0: span.0,
                x1: x[c] + half,
                y1: span.1,
            };
            (is_ntap, rect)
        })
        .collect();
    // the P+ diffusion of the p strip gets pSD from the band, which stands back from the ntaps
    if f.kind != CellKind::Tap {
        let band = Rect {
            x0: -t.psd_side,
            y0: t.psd.0,
            x1: width + t.psd_side,
            y1: t.psd.1,
        };
        let ntaps: Vec<Rect> = tie_rects.iter().filter(|(n, _)| *n).map(|(_, rect)| *rect).collect();
        for rect in psd_band(band, &ntaps, r) {
            shapes.push(Shape {
                lay: Lay::PSD,
                rect,
                net: None,
            });
        }
    }
    // ptap markers come from its pSD
    let mut markers = Vec::new();
    let (stripes, stripe_markers) = rail_stripes(t, r, width);
    shapes.extend(stripes);
    markers.extend(stripe_markers);
    for &(is_ntap, rect) in &tie_rects {
        let xc = (rect.x0 + rect.x1) / 2;
        let y = (rect.y0 + rect.y1) / 2;
        if is_ntap {
            markers.push(Marker {
                text: "well".into(),
                x: xc,
                y,
            });
        } else {
            let e = t.ptap_psd_enclosure;
            let marker = Rect {
                x0: rect.x0 - e,
                y0: rect.y0 - e,
                x1: rect.x1 + e,
                y1: rect.y1 + e,
            };
            shapes.push(Shape {
                lay: Lay::Substrate,
                rect: marker,
                net: None,
            });
            markers.push(Marker {
                text: "sub!".into(),
                x: xc,
                y,
            });
        }
    }
    tie_rects.extend(rail_tie_rects(t, width));
    let rail_half = t.rail_width / 2;
    let rails = [
        (
            VSS,
            Rect {
                x0: 0,
                y0: -rail_half,
                x1: width,
                y1: rail_half,
            },
        ),
        (
            VDD,
            Rect {
                x0: 0,
                y0: h - rail_half,
                x1: width,
                y1: h + rail_half,
            },
        ),
    ];
    let mut pins = Vec::new();
    let mut unreached = Vec::new();
    for (net, rect) in rails {
        shapes.push(Shape {
            lay: Lay::Metal1,
            rect,
            net: Some(net.into()),
        });
        pins.push(Pin {
            net: net.into(),
            rect,
            power: true,
        });
    }

    // PINS: each pin runs along its track to the nearest other-net Metal1, at M1.b. Of the
    // port's nodes on pin tracks, the one whose pin holds via landings on the most Metal2
    // tracks of the block (whole sites from the cell's edge) wins.
    let cell = &f.placement.cell;
    let landing = f.land1_x;
    for port in f.ports {
        if is_rail(port) {
            continue;
        }
        let route = f
            .routing
            .nets
            .get(port)
            .ok_or_else(|| Error(format!("{cell}: port {port} has no route")))?;
        let mut best: Option<(PinScore, Rect, Node)> = None;
        for node in &route.pin_nodes {
            let Some(rect) = pin_along_track(&shapes, port, x[node.column], t.track_y(node.track), width, r) else {
                continue;
            };
            let reach = (0..=width / t.site)
                .map(|k| k * t.site)
                .filter(|&site| rect.x0 <= site - landing && site + landing <= rect.x1)
                .filter(|&site| {
                    !shapes.iter().any(|s| {
                        s.lay == Lay::Metal2
                            && s.net.as_deref() != Some(port.as_str())
                            && s.rect.x0 < site
                            && site < s.rect.x1
                    })
                })
                .count() as i64;
            let score = (reach, rect.x1 - rect.x0, Reverse(node.track), Reverse(node.column));
            if best.as_ref().is_none_or(|b| score > b.0) {
                best = Some((score, rect, *node));
            }
        }
        let (score, rect, node) = best.ok_or_else(|| Error(format!("{cell}: port {port} has no room for a pin")))?;
        if score.0 == 0 {
            unreached.push((port.clone(), node.column, node.track));
        }
        shapes.push(Shape {
            lay: Lay::Metal1,
            rect,
            net: Some(port.clone()),
        });
        pins.push(Pin {
            net: port.clone(),
            rect,
            power: false,
        });
    }
    origin.resize(shapes.len(), None);
    Ok(Drawn {
        shapes,
        origin,
        pins,
        markers,
        ties: tie_rects,
        unreached,
    })
}

/// The Activ of the ptap stripe under VSS and of the ntap stripe under VDD, across the cell.
pub fn rail_tie_rects(t: &Template, width: i64) -> [(bool, Rect); 2] {
    let across = |span: Span| Rect {
        x0: 0,
        y0: span.0,
        x1: width,
        y1: span.1,
    };
    [(false, across(t.ptap_stripe)), (true, across(t.ntap_stripe))]
}

/// The rail stripes: Activ, a contact on every site under the rail, the ptap stripe's pSD and
/// Substrate marker, and the labels by which the kit's LVS deck extracts both as ties.
fn rail_stripes(t: &Template, r: &DesignRules, width: i64) -> (Vec<Shape>, Vec<Marker>) {
    let mut shapes = Vec::new();
    let mut markers = Vec::new();
    let cont_half = r.cnt_a / 2;
    for (is_ntap, rect) in rail_tie_rects(t, width) {
        let (net, y) = if is_ntap { (VDD, t.height()) } else { (VSS, 0) };
        shapes.push(Shape {
            lay: Lay::Activ,
            rect,
            net: None,
        });
        for k in 0..width / t.site {
            let x = k * t.site + t.site / 2;
            shapes.push(Shape {
                lay: Lay::Cont,
                rect: Rect {
                    x0: x - cont_half,
                    y0: y - cont_half,
                    x1: x + cont_half,
                    y1: y + cont_half,
                },
                net: Some(net.into()),
            });
        }
        let text = if is_ntap { "well" } else { "sub!" };
        markers.push(Marker {
            text: text.into(),
            x: width / 2,
            y,
        });
    }
    let implant = Rect {
        x0: -t.psd_side,
        y0: t.ptap_stripe_psd.0,
        x1: width + t.psd_side,
        y1: t.ptap_stripe_psd.1,
    };
    for lay in [Lay::PSD, Lay::Substrate] {
        shapes.push(Shape {
            lay,
            rect: implant,
            net: None,
        });
    }
    (shapes, markers)
}

/// The pSD band less a notch over each ntap: pSD.d1 (or half of pSD.b) to its sides and below
/// it, and up through the band's top so that no sliver is left above it. Where the notch comes
/// within pSD.a of a band end, it runs out to that end.
pub fn psd_band(band: Rect, ntaps: &[Rect], r: &DesignRules) -> Vec<Rect> {
    let mut rects = vec![band];
    for n in ntaps {
        let clearance = ntap_clearance(n.x1 - n.x0, r);
        let mut notch = Rect {
            x0: n.x0 - clearance,
            y0: n.y0 - r.psd_d1,
            x1: n.x1 + clearance,
            y1: band.y1.max(n.y1 + r.psd_d1),
        };
        if notch.x0 - band.x0 < r.psd_a {
            notch.x0 = band.x0.min(notch.x0);
        }
        if band.x1 - notch.x1 < r.psd_a {
            notch.x1 = band.x1.max(notch.x1);
        }
        if notch.y0 - band.y0 < r.psd_a {
            notch.y0 = band.y0.min(notch.y0);
        }
        rects = rects.into_iter().flat_map(|rect| subtract(rect, notch)).collect();
    }
    rects
}

/// A rectangle less another: below, left, right and above the cut, as far as each exists.
fn subtract(a: Rect, cut: Rect) -> Vec<Rect> {
    let overlap = a.x0 < cut.x1 && cut.x0 < a.x1 && a.y0 < cut.y1 && cut.y0 < a.y1;
    if !overlap {
        return vec![a];
    }
    let (y0, y1) = (a.y0.max(cut.y0), a.y1.min(cut.y1));
    [
        Rect { y1: cut.y0, ..a },
        Rect {
            x1: cut.x0,
            y0,
            y1,
            ..a
        },
        Rect {
            x0: cut.x1,
            y0,
            y1,
            ..a
        },
        Rect { y0: cut.y1, ..a },
    ]
    .into_iter()
    .filter(|rect| rect.x0 < rect.x1 && rect.y0 < rect.y1)
    .collect()
}

// MINIMUM AREAS

// A connected piece of one layer under its minimum area, by shape index.
struct ShortPiece {
    lay: Lay,
    rule: &'static str,
    min_area: i64,
    area: i64,
    members: Vec<usize>,
    bounds: Rect,
}

impl ShortPiece {
    fn describe(&self) -> String {
        format!(
            "{} piece at ({:.3}, {:.3}) has {:.4} um2, under {}'s {:.4} um2",
            self.lay.with_article(),
            self.bounds.x0 as f64 / 1000.0,
            self.bounds.y0 as f64 / 1000.0,
            self.area as f64 / 1e6,
            self.rule,
            self.min_area as f64 / 1e6
        )
    }
}

fn short_pieces(drawn: &Drawn, r: &DesignRules) -> Vec<ShortPiece> {
    let mut short = Vec::new();
    for (lay, rule, min_area) in [(Lay::Metal1, "M1.d", r.m1_d), (Lay::Activ, "Act.d", r.act_d)] {
        let index: Vec<usize> = (0..drawn.shapes.len())
            .filter(|&i| drawn.shapes[i].lay == lay)
            .collect();
        let rects: Vec<Rect> = index.iter().map(|&i| drawn.shapes[i].rect).collect();
        for piece in piece_indices(&rects) {
            let members: Vec<usize> = piece.iter().map(|&k| index[k]).collect();
            let own: Vec<Rect> = piece.iter().map(|&k| rects[k]).collect();
            let area = union_area(&own);
            if area >= min_area {
                continue;
            }
            let bounds = Rect {
                x0: own.iter().map(|r| r.x0).min().unwrap_or(0),
                y0: own.iter().map(|r| r.y0).min().unwrap_or(0),
                x1: own.iter().map(|r| r.x1).max().unwrap_or(0),
                y1: own.iter().map(|r| r.y1).max().unwrap_or(0),
            };
            short.push(ShortPiece {
                lay,
                rule,
                min_area,
                area,
                members,
                bounds,
            });
        }
    }
    short
}

/// Widens the tallest shape of a short piece that may grow past the piece's left and right
/// ends, by the least whole-grid width that makes up the missing area.
fn widen(rels: &mut [Rel], x: &[i64], drawn: &Drawn, piece: &ShortPiece, cell: &str, grid: i64) -> Result<()> {
    let growable = |class: Class| match piece.lay {
        Lay::Metal1 => class == Class::M1,
        Lay::Activ => matches!(class, Class::Active | Class::PActive),
        _ => false,
    };
    let chosen = piece
        .members
        .iter()
        .filter_map(|&i| drawn.origin[i])
        .filter(|&k| growable(rels[k].lay))
        .max_by_key(|&k| (rels[k].y1 - rels[k].y0, Reverse(k)));
    let Some(k) = chosen else {
        return Err(Error(format!(
            "{cell}: {}, and none of its shapes can be widened (a tie keeps the size that its netlist gives)",
            piece.describe()
        )));
    };
    let (left, right) = widening(piece.area, rels[k].y1 - rels[k].y0, piece.min_area, grid);
    let rel = &mut rels[k];
    rel.from.1 = rel.from.1.min(piece.bounds.x0 - left - x[rel.from.0]);
    rel.to.1 = rel.to.1.max(piece.bounds.x1 + right - x[rel.to.0]);
    Ok(())
}

fn up(value: i64, grid: i64) -> i64 {
    (value + grid - 1).div_euclid(grid) * grid
}

/// Extra width on the left and the right, in whole grid steps, that brings a piece of the given
/// area to the minimum by a strip of the given height; nothing when the area is met.
pub fn widening(area: i64, height: i64, min_area: i64, grid: i64) -> (i64, i64) {
    if area >= min_area || height <= 0 {
        return (0, 0);
    }
    let total = up((min_area - area + height - 1) / height, grid);
    let left = (total / 2).div_euclid(grid) * grid;
    (left, total - left)
}

/// A vertical run of the given width from y0 to y1, lengthened evenly at both ends to the
/// minimum area.
pub fn lengthen_to_area(y0: i64, y1: i64, width: i64, min_area: i64, grid: i64) -> (i64, i64) {
    let need = (min_area + width - 1) / width;
    if y1 - y0 >= need {
        return (y0, y1);
    }
    let grow = up((need - (y1 - y0) + 1) / 2, grid);
    (y0 - grow, y1 + grow)
}

/// A pin on the track at y through the node at x, run out to M1.b from other nets' Metal1
/// and M1.b / 2 from the side edges; none where another net covers the node.
fn pin_along_track(shapes: &[Shape], port: &str, x: i64, y: i64, width: i64, r: &DesignRules) -> Option<Rect> {
    let half = r.m1_a / 2;
    let (y0, y1) = (y - half, y + half);
    let mut left = r.half_up(r.m1_b);
    let mut right = width - r.half_up(r.m1_b);
    for s in shapes
        .iter()
        .filter(|s| s.lay == Lay::Metal1 && s.net.as_deref() != Some(port))
    {
        let near = s.rect.y0 < y1 + r.m1_b && y0 < s.rect.y1 + r.m1_b;
        if !near {
            continue;
        }
        if s.rect.x1 <= x {
            left = left.max(s.rect.x1 + r.m1_b);
        } else if s.rect.x0 >= x {
            right = right.min(s.rect.x0 - r.m1_b);
        } else {
            return None;
        }
    }
    Some(Rect {
        x0: left.min(x - half),
        y0,
        x1: right.max(x + half),
        y1,
    })
}

/// The Metal2 shapes that run along a track: wider than high, as every vertical run, Via1
/// landing and pin access of this design is higher than wide.
pub fn horizontal_m2(layout: &CellLayout) -> Vec<Rect> {
    layout
        .shapes
        .iter()
        .filter(|s| s.lay == Lay::Metal2 && s.rect.x1 - s.rect.x0 > s.rect.y1 - s.rect.y0)
        .map(|s| s.rect)
        .collect()
}

/// The whole sites from the cell's left edge whose x lies inside a horizontal Metal2 shape: the
/// block's vertical Metal2 tracks that the cell's OBS cuts.
pub fn sites_under_horizontal_m2(layout: &CellLayout, site: i64) -> usize {
    let runs = horizontal_m2(layout);
    (0..=layout.width / site)
        .filter(|k| runs.iter().any(|r| r.x0 < k * site && k * site < r.x1))
        .count()
}

/// Fails when a connected piece of the layer is under the minimum area.
pub fn check_min_area(shapes: &[Shape], lay: Lay, min_area: i64, cell: &str, rule: &str) -> Result<()> {
    let rects: Vec<Rect> = shapes.iter().filter(|s| s.lay == lay).map(|s| s.rect).collect();
    for piece in pieces(&rects) {
        let area = union_area(&piece);
        if area < min_area {
            let r = piece[0];
            return Err(Error(format!(
                "{cell}: {} piece at ({:.3}, {:.3}) has {:.4} um2, under {rule}'s {:.4} um2",
                lay.with_article(),
                r.x0 as f64 / 1000.0,
                r.y0 as f64 / 1000.0,
                area as f64 / 1e6,
                min_area as f64 / 1e6
            )));
        }
    }
    Ok(())
}

/// Groups rectangles that overlap or touch along an edge.
pub fn pieces(rects: &[Rect]) -> Vec<Vec<Rect>> {
    piece_indices(rects)
        .into_iter()
        .map(|piece| piece.into_iter().map(|i| rects[i]).collect())
        .collect()
}

/// The same groups as indices into the rectangles, each group in order of its first member.
fn piece_indices(rects: &[Rect]) -> Vec<Vec<usize>> {
    let joined = |a: &Rect, b: &Rect| {
        let x = a.x0 <= b.x1 && b.x0 <= a.x1;
        let y = a.y0 <= b.y1 && b.y0 <= a.y1;
        let corner_only = (a.x0 == b.x1 || b.x0 == a.x1) && (a.y0 == b.y1 || b.y0 == a.y1);
        x && y && !corner_only
    };
    let mut group: Vec<usize> = (0..rects.len()).collect();
    fn root(group: &mut [usize], i: usize) -> usize {
        let mut i = i;
        while group[i] != i {
            group[i] = group[group[i]];
            i = group[i];
        }
        i
    }
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if joined(&rects[i], &rects[j]) {
                let (a, b) = (root(&mut group, i), root(&mut group, j));
                group[a.max(b)] = a.min(b);
            }
        }
    }
    let mut out: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..rects.len() {
        let g = root(&mut group, i);
        out.entry(g).or_default().push(i);
    }
    out.into_values().collect()
}

/// Area of the union of rectangles, over a grid of their own edges.
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let mut area = 0;
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let covered = rects
                .iter()
                .any(|r| r.x0 <= xs[i] && xs[i + 1] <= r.x1 && r.y0 <= ys[j] && ys[j + 1] <= r.y1);
            if covered {
                area += (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
            }
        }
    }
    area
}
