use onrow::compact::{
    self, check_reach, farthest_from_ties, latchup_reach, lengthen_to_area, pieces, psd_band, union_area, widening,
    CellKind, CellLayout, Lay, Rect, Shape,
};
use onrow::design_rules::{via_landing_m2, DesignRules};
use onrow::netlist::Netlist;
use onrow::place::{self, Column, Placement};
use onrow::route::{self, Edge, Layer, Node, Routing};
use onrow::rules::Rules;
use onrow::template::Template;
use std::path::{Path, PathBuf};

mod common;
use common::build_in;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> (Template, DesignRules) {
    let template = Template::load(&root().join("templates/hv33.toml")).unwrap();
    let pdk_root = onrow::kit::pdk_root().expect("PDK_ROOT must be set for the kit's rules");
    let rules = Rules::open(&pdk_root, &template.kit).unwrap();
    (template, DesignRules::load(&rules).unwrap())
}

fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect { x0, y0, x1, y1 }
}

// parse, fold, place and route
fn placed(path: &Path, t: &Template, r: &DesignRules) -> (Netlist, Placement, Routing) {
    let mut netlist = Netlist::parse_file(path).unwrap();
    netlist.check_grid(r.grid).unwrap();
    netlist.fold(t.n.active.height(), t.p.active.height(), r.grid).unwrap();
    let placement = place::place(&netlist, t, r).unwrap();
    let routing = route::route(&placement, t, r, &netlist.ports).unwrap();
    (netlist, placement, routing)
}

fn synthesise(path: &Path, t: &Template, r: &DesignRules) -> onrow::error::Result<CellLayout> {
    let (netlist, placement, routing) = placed(path, t, r);
    compact::compact(&placement, &routing, t, r, &netlist.ports)
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/build").join(format!("{name}.sp"))
}

fn hvtap(t: &Template, r: &DesignRules) -> CellLayout {
    synthesise(&root().join("cells/hvtap.sp"), t, r).unwrap()
}

fn build_case(cell: &str) -> (std::process::Output, PathBuf) {
    build_in("tests/cases/build", cell)
}

fn clip(a: &Rect, b: &Rect) -> Option<Rect> {
    let c = rect(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    (c.x0 < c.x1 && c.y0 < c.y1).then_some(c)
}

fn covered(target: &Rect, cover: &[Rect]) -> bool {
    let inside: Vec<Rect> = cover.iter().filter_map(|c| clip(c, target)).collect();
    union_area(&inside) == target.area()
}

fn grown(r: &Rect, by: i64) -> Rect {
    rect(r.x0 - by, r.y0 - by, r.x1 + by, r.y1 + by)
}

fn rects(layout: &CellLayout, lay: Lay) -> Vec<Rect> {
    layout.shapes.iter().filter(|s| s.lay == lay).map(|s| s.rect).collect()
}

// MOS diffusion inside the NWell: the p fingers' diffusion
fn p_diffusion(layout: &CellLayout) -> Vec<Rect> {
    let well = rects(layout, Lay::NWell)[0];
    rects(layout, Lay::Activ)
        .into_iter()
        .filter(|a| !layout.ties.iter().any(|(_, t)| t == a))
        .filter(|a| well.y0 <= a.y0 && a.y1 <= well.y1)
        .collect()
}

/// pSD covers every P+ diffusion by pSD.c and every p gate by pSD.i1, stands pSD.d1 clear of
/// every ntap, and leaves no piece narrower than pSD.a.
fn assert_psd(layout: &CellLayout, r: &DesignRules) {
    let psd = rects(layout, Lay::PSD);
    let p = p_diffusion(layout);
    assert!(!p.is_empty());
    for active in &p {
        assert!(
            covered(&grown(active, r.psd_c), &psd),
            "P+ diffusion {active:?} lacks pSD.c"
        );
        for gate in rects(layout, Lay::GatPoly).iter().filter_map(|g| clip(g, active)) {
            assert!(covered(&grown(&gate, r.psd_i1), &psd), "p gate {gate:?} lacks pSD.i1");
        }
    }
    for (is_ntap, tie) in &layout.ties {
        let clear = grown(tie, r.psd_d1);
        for band in &psd {
            if *is_ntap {
                assert!(
                    clip(band, &clear).is_none(),
                    "pSD {band:?} within pSD.d1 of the ntap {tie:?}"
                );
            }
        }
    }
    for band in &psd {
        assert!(band.x1 - band.x0 >= r.psd_a && band.y1 - band.y0 >= r.psd_a, "{band:?}");
    }
}

// Metal1 of two nets keeps M1.b, edge to edge or corner to corner
fn assert_m1_spacing(layout: &CellLayout, r: &DesignRules) {
    let metal: Vec<&Shape> = layout.shapes.iter().filter(|s| s.lay == Lay::Metal1).collect();
    for (i, a) in metal.iter().enumerate() {
        for b in &metal[i + 1..] {
            if a.net == b.net {
                continue;
            }
            let dx = (b.rect.x0 - a.rect.x1).max(a.rect.x0 - b.rect.x1).max(0);
            let dy = (b.rect.y0 - a.rect.y1).max(a.rect.y0 - b.rect.y1).max(0);
            let gap = (dx as f64).hypot(dy as f64);
            assert!(
                gap >= r.m1_b as f64,
                "{:?} {:?} and {:?} {:?} are {gap} nm apart",
                a.net,
                a.rect,
                b.net,
                b.rect
            );
        }
    }
}

// TIE COLUMNS

#[test]
fn tie_column_cell_builds_as_core() {
    for cell in ["hvinvtie_4", "hvinvtie_1"] {
        let (out, dir) = build_case(cell);
        assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
        let lef = std::fs::read_to_string(dir.join(format!("lef/{cell}.lef"))).unwrap();
        let class = lef.lines().find(|l| l.trim().starts_with("CLASS")).unwrap();
        assert_eq!(
            class.split_whitespace().collect::<Vec<_>>(),
            ["CLASS", "CORE", ";"],
            "{cell}"
        );
    }
}

#[test]
fn cell_kinds_follow_the_devices() {
    let (t, r) = kit();
    assert_eq!(synthesise(&case("hvinvtie_4"), &t, &r).unwrap().kind, CellKind::Logic);
    assert_eq!(hvtap(&t, &r).kind, CellKind::Tap);
    let fill = synthesise(&root().join("cells/hvfill_1.sp"), &t, &r).unwrap();
    assert_eq!(fill.kind, CellKind::Fill);
}

#[test]
fn tie_column_stands_at_the_end_and_keeps_psd_over_every_p_finger() {
    let (t, r) = kit();
    for (cell, columns) in [("hvinvtie_4", 10), ("hvinvtie_1", 4)] {
        let (netlist, placement, routing) = placed(&case(cell), &t, &r);
        assert_eq!(placement.columns.len(), columns, "{cell}");
        assert!(matches!(placement.columns.last(), Some(Column::Tap { .. })), "{cell}");
        let layout = compact::compact(&placement, &routing, &t, &r, &netlist.ports).unwrap();
        assert_psd(&layout, &r);
        // the column's ntap and ptap and both rail stripes
        assert_eq!(layout.ties.len(), 4, "{cell}");
        check_reach(&layout, &r).unwrap();
    }
}

#[test]
fn routes_pass_a_tie_column_clear_of_its_stripes() {
    let (t, r) = kit();
    let (netlist, placement, routing) = placed(&case("hvpulldown_tie"), &t, &r);
    assert!(matches!(placement.columns.last(), Some(Column::Tap { .. })));
    let layout = compact::compact(&placement, &routing, &t, &r, &netlist.ports).unwrap();
    assert_m1_spacing(&layout, &r);
}

// Every cell carries both rail stripes across its width, so its reach does not grow with it.
#[test]
fn a_wide_cell_lies_within_reach_of_its_stripes() {
    let (t, r) = kit();
    let cell = "hvwideinv";
    let layout = synthesise(&case(cell), &t, &r).unwrap();
    assert!(layout.width > 2 * r.lu_a, "{cell} is {} nm wide", layout.width);
    let [p, n] = latchup_reach(&layout).unwrap();
    let (p, n) = (p.unwrap().distance, n.unwrap().distance);
    // straight up to the ntap stripe and down to the ptap stripe, at most across a strip
    assert!(p > 0.0 && p <= (t.ntap_stripe.0 - t.p.active.0) as f64, "{cell}: {p}");
    assert!(n > 0.0 && n <= (t.n.active.1 - t.ptap_stripe.1) as f64, "{cell}: {n}");
    let (out, dir) = build_case(cell);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    assert!(dir.join(format!("gds/{cell}.gds")).exists());
}

#[test]
fn rail_stripes_span_the_cell_with_a_contact_on_every_site() {
    let (t, r) = kit();
    for cell in ["hvinv_1", "hvfill_1", "hvtap"] {
        let layout = synthesise(&root().join(format!("cells/{cell}.sp")), &t, &r).unwrap();
        let activ = rects(&layout, Lay::Activ);
        let sites = layout.width / t.site;
        for (stripe, y) in [(t.ptap_stripe, 0), (t.ntap_stripe, t.height())] {
            let drawn = rect(0, stripe.0, layout.width, stripe.1);
            assert!(activ.contains(&drawn), "{cell}: no stripe {drawn:?}");
            let contacts = rects(&layout, Lay::Cont)
                .into_iter()
                .filter(|c| c.y0 + c.y1 == 2 * y)
                .count() as i64;
            assert_eq!(contacts, sites, "{cell}");
        }
        let thick = rects(&layout, Lay::ThickGateOx)[0];
        assert!(
            thick.y0 <= t.ptap_stripe.0 - r.tgo_a && thick.y1 >= t.ntap_stripe.1 + r.tgo_a,
            "{cell}"
        );
        assert!(thick.x0 <= -r.tgo_a && thick.x1 >= layout.width + r.tgo_a, "{cell}");
        let well = rects(&layout, Lay::NWell)[0];
        assert!(well.y1 >= t.ntap_stripe.1 + r.nw_e1, "{cell}");
        assert!(well.x0 <= -r.nw_e1 && well.x1 >= layout.width + r.nw_e1, "{cell}");
        let labels: Vec<&str> = layout.markers.iter().map(|m| m.text.as_str()).collect();
        assert!(
            labels.contains(&"well") && labels.contains(&"sub!"),
            "{cell}: {labels:?}"
        );
    }
}

// REACH

#[test]
fn farthest_point_from_one_tie() {
    let tie = rect(0, 0, 500, 100);
    let far = farthest_from_ties(rect(1000, 0, 5000, 100), &[tie]).unwrap();
    assert_eq!((far.distance, far.x), (4500.0, 5000.0));
    // a tie above the diffusion is measured from its lower row
    let high = rect(0, 1000, 500, 2000);
    let far = farthest_from_ties(rect(1000, 0, 4000, 100), &[high]).unwrap();
    assert!((far.distance - 3500f64.hypot(1000.0)).abs() < 1e-9);
    assert_eq!(far.y, 0);
    // diffusion around its tie
    let far = farthest_from_ties(rect(-2000, 0, 3000, 100), &[tie]).unwrap();
    assert_eq!((far.distance, far.x), (2500.0, 3000.0));
    assert!(farthest_from_ties(rect(0, 0, 10, 10), &[]).is_none());
}

#[test]
fn farthest_point_between_unequal_ties_in_both_orders() {
    let near = rect(0, 0, 500, 100);
    let far = rect(9000, 0, 9500, 100);
    let diffusion = rect(600, 0, 8900, 100);
    let a = farthest_from_ties(diffusion, &[near, far]).unwrap();
    let b = farthest_from_ties(diffusion, &[far, near]).unwrap();
    assert_eq!(a, b);
    assert_eq!((a.distance, a.x), (4250.0, 4750.0));
    // a tie farther off in y moves the worst point towards that tie
    let offset = rect(9000, 3000, 9500, 3100);
    let c = farthest_from_ties(diffusion, &[near, offset]).unwrap();
    let d = farthest_from_ties(diffusion, &[offset, near]).unwrap();
    assert_eq!(c, d);
    assert!(c.x > 4750.0 && c.distance > 4250.0);
}

#[test]
fn farthest_point_matches_a_fine_scan() {
    let cases = [
        (
            rect(0, 0, 20_000, 1000),
            vec![rect(-800, 2000, -500, 3000), rect(9000, 0, 9300, 400)],
        ),
        (
            rect(0, 3000, 30_000, 5000),
            vec![rect(31_000, 4000, 31_300, 5000), rect(12_000, 0, 12_300, 1000)],
        ),
        (
            rect(100, 0, 7000, 500),
            vec![
                rect(0, 600, 50, 700),
                rect(3000, 0, 3100, 100),
                rect(7100, 2000, 7200, 2100),
            ],
        ),
    ];
    for (diffusion, ties) in cases {
        let exact = farthest_from_ties(diffusion, &ties).unwrap();
        // each point's own distance, and the model's: each tie from the diffusion's row farther from it
        let mut point: f64 = 0.0;
        let mut model: f64 = 0.0;
        let gap = |t: &Rect, x: i64, y: i64| {
            let dx = (t.x0 - x).max(x - t.x1).max(0) as f64;
            let dy = (t.y0 - y).max(y - t.y1).max(0) as f64;
            dx.hypot(dy)
        };
        for x in diffusion.x0..=diffusion.x1 {
            for y in [diffusion.y0, diffusion.y1] {
                let nearest = ties.iter().map(|t| gap(t, x, y)).fold(f64::INFINITY, f64::min);
                point = point.max(nearest);
            }
            let nearest = ties
                .iter()
                .map(|t| gap(t, x, diffusion.y0).max(gap(t, x, diffusion.y1)))
                .fold(f64::INFINITY, f64::min);
            model = model.max(nearest);
        }
        assert!(exact.distance >= point - 1e-6, "{exact:?} under the scan's {point}");
        assert!(
            (exact.distance - model).abs() < 1.0,
            "{exact:?} against the scan's {model}"
        );
    }
}

fn layout_of(name: &str, shapes: Vec<(Lay, Rect)>, ties: Vec<(bool, Rect)>) -> CellLayout {
    CellLayout {
        name: name.into(),
        width: 40_000,
        height: 6300,
        shapes: shapes
            .into_iter()
            .map(|(lay, rect)| Shape { lay, rect, net: None })
            .collect(),
        pins: Vec::new(),
        markers: Vec::new(),
        kind: CellKind::Logic,
        ties,
        pairs: Vec::new(),
    }
}

#[test]
fn reach_just_at_and_just_past_each_rule() {
    let (_, r) = kit();
    let well = (Lay::NWell, rect(0, 2480, 40_000, 6580));
    let ntap = (true, rect(0, 4960, 300, 5960));
    let ptap = (false, rect(0, 400, 300, 1400));
    for (rows, rule, limit) in [((4960, 5960), "LU.a", r.lu_a), ((400, 1400), "LU.b", r.lu_b)] {
        for (end, passes) in [(300 + limit, true), (300 + limit + 5, false)] {
            let diffusion = (Lay::Activ, rect(1000, rows.0, end, rows.1));
            let layout = layout_of("c", vec![well, diffusion], vec![ntap, ptap]);
            let result = check_reach(&layout, &r);
            if passes {
                result.unwrap();
            } else {
                let message = result.unwrap_err().0;
                assert!(message.contains(rule) && message.starts_with("c:"), "{message}");
            }
        }
    }
}

#[test]
fn worst_diffusion_wins_in_both_orders() {
    let well = (Lay::NWell, rect(0, 2480, 40_000, 6580));
    let ntap = (true, rect(0, 4960, 300, 5960));
    let near = (Lay::Activ, rect(1000, 4960, 5000, 5960));
    let far = (Lay::Activ, rect(1000, 4960, 9000, 5960));
    let a = latchup_reach(&layout_of("c", vec![well, near, far], vec![ntap])).unwrap();
    let b = latchup_reach(&layout_of("c", vec![well, far, near], vec![ntap])).unwrap();
    assert_eq!(a, b);
    assert_eq!(a[0].unwrap().distance, 8700.0);
    assert!(a[1].is_none());
}

#[test]
fn reach_without_a_tie_or_a_well_fails() {
    let (_, r) = kit();
    let well = (Lay::NWell, rect(0, 2480, 40_000, 6580));
    let p = (Lay::Activ, rect(1000, 4960, 2000, 5960));
    let ptap = (false, rect(0, 400, 300, 1400));
    let message = check_reach(&layout_of("c", vec![well, p], vec![ptap]), &r)
        .unwrap_err()
        .0;
    assert!(message.contains("LU.a") && message.contains("no ntap"), "{message}");
    let message = check_reach(&layout_of("c", vec![p], vec![ptap]), &r).unwrap_err().0;
    assert!(message.contains("NWell"), "{message}");
}

// PSD BAND

#[test]
fn psd_notch_over_an_ntap() {
    let (_, r) = kit();
    let band = rect(-75, 2480, 10_075, 6145);
    assert_eq!(psd_band(band, &[], &r), vec![band]);
    // in the middle: band below and on both sides, pSD.d1 clear
    let ntap = rect(5000, 4960, 5300, 5960);
    let pieces = psd_band(band, &[ntap], &r);
    assert_eq!(
        pieces,
        vec![
            rect(-75, 2480, 10_075, 4960 - r.psd_d1),
            rect(-75, 4960 - r.psd_d1, 5000 - r.psd_d1, 6145),
            rect(5300 + r.psd_d1, 4960 - r.psd_d1, 10_075, 6145),
        ]
    );
    // a narrow ntap widens the notch to pSD.b
    let narrow = rect(5000, 4960, 5100, 5960);
    let pieces = psd_band(band, &[narrow], &r);
    assert_eq!(pieces[2].x0 - pieces[1].x1, r.psd_b);
    // near the band's bottom the notch runs through it, one grid higher it does not
    for (y0, open) in [
        (2480 + r.psd_d1 + r.psd_a - 5, true),
        (2480 + r.psd_d1 + r.psd_a, false),
    ] {
        let ntap = rect(5000, y0, 5300, y0 + 1000);
        let pieces = psd_band(band, &[ntap], &r);
        let below = pieces.iter().any(|p| p.x0 == -75 && p.x1 == 10_075);
        assert_eq!(below, !open, "ntap at y {y0}: {pieces:?}");
    }
    // near an end the notch runs out to the band's end, one grid inside it does not
    for (x0, open) in [(-75 + r.psd_d1 + r.psd_a - 5, true), (-75 + r.psd_d1 + r.psd_a, false)] {
        let ntap = rect(x0, 4960, x0 + 300, 5960);
        let pieces = psd_band(band, &[ntap], &r);
        let left = pieces.iter().any(|p| p.x1 <= x0 && p.y1 == 6145);
        assert_eq!(left, !open, "ntap at {x0}: {pieces:?}");
    }
}

// MINIMUM AREAS

#[test]
fn widening_just_under_and_just_at_each_minimum() {
    let (_, r) = kit();
    for (rule, min_area) in [("M1.d", r.m1_d), ("Act.d", r.act_d)] {
        let height = 200;
        let at = min_area / height;
        assert_eq!(at * height, min_area, "{rule}");
        assert_eq!(widening(at * height, height, min_area, r.grid), (0, 0), "{rule}");
        let (left, right) = widening((at - r.grid) * height, height, min_area, r.grid);
        assert_eq!((left, right), (0, r.grid), "{rule}");
    }
    // a poly contact's pad of 0.26 by 0.16 um needs 0.565 um
    let (left, right) = widening(260 * 160, 160, r.m1_d, r.grid);
    assert_eq!((left, right), (150, 155));
    assert!((260 + left + right) * 160 >= r.m1_d);
    assert!((260 + left + right - r.grid) * 160 < r.m1_d);
}

#[test]
fn metal2_run_of_one_step_grows_to_exactly_m2_d() {
    let (t, r) = kit();
    let (land_x, land_y) = via_landing_m2(&r);
    let width = 2 * land_x;
    let (y0, y1) = (t.track_y(5) - land_y, t.track_y(6) + land_y);
    let (g0, g1) = lengthen_to_area(y0, y1, width, r.m2_d, r.grid);
    // 0.71 um grows by one grid at each end to 0.72 um, exactly 0.144 um2
    assert_eq!((y1 - y0, g1 - g0), (710, 720));
    assert_eq!(y0 - g0, g1 - y1);
    assert_eq!((g1 - g0) * width, r.m2_d);
    assert_eq!(lengthen_to_area(0, 720, width, r.m2_d, r.grid), (0, 720));
    assert_eq!(lengthen_to_area(0, 2 * land_y, width, r.m2_d, r.grid), (-215, 505));
}

#[test]
fn metal2_piece_of_a_one_step_run_in_a_layout() {
    let (t, r) = kit();
    let (netlist, placement, mut routing) = placed(&root().join("cells/hvinv_1.sp"), &t, &r);
    let node = |track: i64, layer: Layer| Node {
        column: 2,
        track,
        layer,
    };
    let y = routing.nets.get_mut("Y").unwrap();
    y.edges.insert(Edge(node(6, Layer::M1), node(6, Layer::M2)));
    y.edges.insert(Edge(node(6, Layer::M2), node(7, Layer::M2)));
    y.edges.insert(Edge(node(7, Layer::M1), node(7, Layer::M2)));
    let layout = compact::compact(&placement, &routing, &t, &r, &netlist.ports).unwrap();
    let metal2 = rects(&layout, Lay::Metal2);
    let pieces = pieces(&metal2);
    assert_eq!(pieces.len(), 1);
    let tallest = pieces[0].iter().map(|p| p.y1 - p.y0).max().unwrap();
    assert_eq!(tallest, 720);
    assert_eq!(union_area(&pieces[0]), r.m2_d);
}

#[test]
fn transmission_gate_compacts_and_meets_every_minimum_area() {
    let (t, r) = kit();
    let layout = synthesise(&case("tgate"), &t, &r).unwrap();
    for (lay, min_area) in [(Lay::Metal1, r.m1_d), (Lay::Activ, r.act_d), (Lay::Metal2, r.m2_d)] {
        for piece in pieces(&rects(&layout, lay)) {
            let area = union_area(&piece);
            assert!(area >= min_area, "{lay:?} piece {piece:?} has {area}");
        }
    }
    assert_m1_spacing(&layout, &r);
    // the pad of the p gate's contact, between the stripes of Y and A, is widened
    let pad = layout
        .shapes
        .iter()
        .find(|s| s.lay == Lay::Metal1 && s.net.as_deref() == Some("GN"))
        .unwrap()
        .rect;
    assert!((pad.x1 - pad.x0) * (pad.y1 - pad.y0) >= r.m1_d);
    let actives = pieces(&rects(&layout, Lay::Activ));
    for (i, a) in actives.iter().enumerate() {
        for b in &actives[i + 1..] {
            for (p, q) in a.iter().flat_map(|p| b.iter().map(move |q| (p, q))) {
                let dx = (q.x0 - p.x1).max(p.x0 - q.x1).max(0);
                let dy = (q.y0 - p.y1).max(p.y0 - q.y1).max(0);
                assert!((dx as f64).hypot(dy as f64) >= r.act_b as f64);
            }
        }
    }
}

#[test]
fn every_built_cell_keeps_metal1_spacing() {
    let (t, r) = kit();
    for path in [
        case("hvinvtie_4"),
        case("hvinvtie_1"),
        case("hvinv_2f"),
        root().join("cells/hvinv_1.sp"),
    ] {
        let layout = synthesise(&path, &t, &r).unwrap();
        assert_m1_spacing(&layout, &r);
    }
}

#[test]
fn tie_under_act_d_fails_naming_the_rule() {
    let (t, r) = kit();
    let message = synthesise(&case("hvtietiny"), &t, &r).unwrap_err().0;
    assert!(
        message.starts_with("hvtietiny:") && message.contains("Act.d") && message.contains("tie"),
        "{message}"
    );
}

#[test]
fn every_gate_has_act_c_of_diffusion_beyond_it() {
    let (t, r) = kit();
    let mut gates = 0;
    for path in [
        root().join("cells/hvinv_1.sp"),
        case("hvxor2_probe"),
        case("hvmux2_probe"),
        case("hvbuf_2_probe"),
        case("hvstahl_probe"),
    ] {
        let layout = synthesise(&path, &t, &r).unwrap();
        let activ = rects(&layout, Lay::Activ);
        for poly in rects(&layout, Lay::GatPoly) {
            for a in &activ {
                let Some(gate) = clip(&poly, a) else { continue };
                // a gate crosses its diffusion in y, so the channel spans the poly's width
                if gate.x0 != poly.x0 || gate.x1 != poly.x1 {
                    continue;
                }
                gates += 1;
                for side in [
                    rect(gate.x0 - r.act_c, gate.y0, gate.x0, gate.y1),
                    rect(gate.x1, gate.y0, gate.x1 + r.act_c, gate.y1),
                ] {
                    let covered: Vec<Rect> = activ.iter().filter_map(|b| clip(&side, b)).collect();
                    assert_eq!(
                        union_area(&covered),
                        side.area(),
                        "{}: diffusion beside the gate at {gate:?} is under Act.c",
                        layout.name
                    );
                }
            }
        }
    }
    assert!(gates > 40, "only {gates} gates checked");
}
