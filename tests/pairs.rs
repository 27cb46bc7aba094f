mod common;

use onrow::build::Context;
use onrow::compact::along_for;
use onrow::netlist::Netlist;
use onrow::pairs::{self, CriticalPair};
use onrow::place::{self, distance};
use std::path::Path;

fn context() -> Context {
    Context::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("templates/hv33.toml")).unwrap()
}

fn root(path: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn stahl() -> Netlist {
    Netlist::parse_file(&root("cells/hvstahl.sp")).unwrap()
}

fn read(text: &str) -> Result<Vec<CriticalPair>, String> {
    pairs::parse_str(text, "x.pairs", &stahl()).map_err(|e| e.0)
}

// READER

#[test]
fn reader_takes_the_cells_pairs_file() {
    let netlist = stahl();
    let found = pairs::read_beside(&root("cells/hvstahl.sp"), &netlist).unwrap();
    assert_eq!(found.len(), 36);
    assert!(found.iter().all(|pair| pair.min_nm == 3000));
    assert!(found[0].joins("N2", "N1"));
    assert_eq!(read("N1 N2 0.005\n").unwrap()[0].min_nm, 5);
}

#[test]
fn reader_refuses_each_bad_line_with_file_line_and_reason() {
    let cases = [
        ("N1 N9 3.0\n", "x.pairs:1: N9 is not a net of hvstahl"),
        ("# c\n\nN1 N2 0\n", "x.pairs:3: separation 0 is not positive"),
        ("N1 N2 -1\n", "x.pairs:1: separation -1 is not a number of um"),
        ("N1 N2 3u\n", "x.pairs:1: separation 3u is not a number of um"),
        ("N1 N2 three\n", "x.pairs:1: separation three is not a number of um"),
        ("N1 N2 0.0001\n", "x.pairs:1: separation 0.0001 is not a number of um"),
        (
            "N1 N2\n",
            "x.pairs:1: a pair is two nets and a separation in um, not 2 words",
        ),
        (
            "N1 N2 3.0 4.0\n",
            "x.pairs:1: a pair is two nets and a separation in um, not 4 words",
        ),
        (
            "N1 N2 3.0\nN2 N1 2.0\n",
            "x.pairs:2: the pair N2 N1 is given again (first at line 1)",
        ),
        (
            "N1 N2 3.0\nN1 N2 3.0\n",
            "x.pairs:2: the pair N1 N2 is given again (first at line 1)",
        ),
        ("N1 N1 3.0\n", "x.pairs:1: N1 is paired with itself"),
        ("N1 VDD 3.0\n", "x.pairs:1: VDD is a supply net"),
        ("N1 CK 3.0\n", "x.pairs:1: CK has no source or drain"),
        ("# nothing\n", "x.pairs: no pair"),
    ];
    for (text, expected) in cases {
        let error = read(text).unwrap_err();
        assert!(error.starts_with(expected), "{text:?}: {error}");
    }
}

#[test]
fn reader_refuses_the_two_terminals_of_one_device_in_either_order() {
    for text in ["N3 A0 3.0\n", "A0 N3 3.0\n", "M0 A0 1.0\n"] {
        let error = read(text).unwrap_err();
        assert!(error.contains("are the source and drain of X"), "{text:?}: {error}");
        assert!(error.contains("one gate length apart"), "{error}");
    }
    // N3 and M0 sit on two devices in series, with A0 between them
    assert!(read("N3 M0 3.0\n").is_ok());
}

#[test]
fn a_missing_pairs_file_is_no_pairs_and_an_unreadable_one_fails() {
    let netlist = stahl();
    assert!(pairs::read_beside(&root("cells/hvinv_1.sp"), &netlist)
        .unwrap()
        .is_empty());
    let dir = common::scratch("pairs-bytes");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("hvstahl.pairs"), b"N1 N2 3.0\n\xff\n").unwrap();
    let error = pairs::read_beside(&dir.join("hvstahl.sp"), &netlist).unwrap_err().0;
    assert!(
        error.ends_with("hvstahl.pairs:2: the pairs file is not UTF-8 text"),
        "{error}"
    );
}

// GEOMETRY

#[test]
fn distance_is_edge_to_edge_in_either_order() {
    let a = ((0, 1000), (0, 500));
    let b = ((4000, 5000), (4500, 6000)); // 3000 along and 4000 across: 5000 on the diagonal
    assert_eq!(distance(a.0, a.1, b.0, b.1), 5000);
    assert_eq!(distance(b.0, b.1, a.0, a.1), 5000);
    let c = ((1500, 2500), (200, 300)); // beside a, overlapping across
    assert_eq!(distance(a.0, a.1, c.0, c.1), 500);
    assert_eq!(distance(c.0, c.1, a.0, a.1), 500);
    assert_eq!(distance(a.0, a.1, a.0, a.1), 0);
}

#[test]
fn along_for_is_the_least_whole_distance_that_keeps_the_bound() {
    assert_eq!(along_for(3000, 0), 3000);
    assert_eq!(along_for(3000, 3000), 0);
    assert_eq!(along_for(3000, 3001), 0);
    assert_eq!(along_for(5000, 4000), 3000);
    // 3000^2 - 2999^2 = 5999, between 77^2 and 78^2
    assert_eq!(along_for(3000, 2999), 78);
    for (apart, dy) in [(3000, 1), (3000, 1255), (2000, 1999), (777, 500)] {
        let dx = along_for(apart, dy);
        assert!(dx * dx + dy * dy >= apart * apart, "{apart} {dy}");
        assert!((dx - 1) * (dx - 1) + dy * dy < apart * apart, "{apart} {dy}");
    }
}

// PLACEMENT AND COMPACTION

#[test]
fn a_pair_that_no_widening_can_meet_is_an_error_naming_it() {
    let context = context();
    let path = root("tests/cases/pairs/hvpairring.sp");
    let (original, netlist) = context.netlist(&path).unwrap();
    let critical = pairs::read_beside(&path, &original).unwrap();
    let error = place::place_with_moves(&netlist, &critical, &context.template, &context.design, 0)
        .unwrap_err()
        .0;
    assert!(
        error.starts_with("hvpairring: critical pair Y0 Y1 (3.000 um) cannot be met: Y0 in the N strip and Y1 in the P strip share column"),
        "{error}"
    );
    // a ring of pairs divides no halves, and the search has no move that takes a p device out
    // of its gate column, so every start fails the same way
    let error = place::placements(&netlist, &critical, &context.template, &context.design, place::MOVES)
        .unwrap_err()
        .0;
    assert!(
        error.contains("critical pair Y0 Y1 (3.000 um) cannot be met"),
        "{error}"
    );
    let build = common::onrow(&[
        "build",
        "--out",
        common::scratch("ring").to_str().unwrap(),
        "--cells",
        "tests/cases/pairs",
        "hvpairring",
    ]);
    assert!(!build.status.success());
    assert!(String::from_utf8_lossy(&build.stderr).contains("critical pair Y0 Y1 (3.000 um) cannot be met"));
}

#[test]
fn the_pair_of_two_inverters_binds_and_widens_the_cell() {
    let context = context();
    let path = root("tests/cases/pairs/hvpairinv.sp");
    let (original, netlist) = context.netlist(&path).unwrap();
    let critical = pairs::read_beside(&path, &original).unwrap();
    let shortfall = |p: &place::Placement| place::pair_shortfall(p, &context.template, &context.design);

    // without the pair the outputs sit closer than 3 um, and the placement with it keeps them
    let free = place::place(&netlist, &context.template, &context.design).unwrap();
    let mut unbound = free.clone();
    unbound.pairs = critical.clone();
    assert!(shortfall(&unbound) > 0);
    let kept = place::placements(&netlist, &critical, &context.template, &context.design, place::MOVES).unwrap();
    assert!(kept.iter().all(|p| p.pairs == critical));

    // the compactor widens the cell for it
    let dir = common::scratch("hvpairinv-free");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(&path, dir.join("hvpairinv.sp")).unwrap();
    let (_, bound) = context.synthesise(&path).unwrap();
    let (_, plain) = context.synthesise(&dir.join("hvpairinv.sp")).unwrap();
    assert!(bound.width > plain.width, "{} {}", bound.width, plain.width);
}

#[test]
fn hvstahl_keeps_its_pairs_within_reach_of_its_stripes() {
    let context = context();
    let (_, layout) = context.synthesise(&root("cells/hvstahl.sp")).unwrap();
    context.check_ties(&layout).unwrap();
    assert_eq!(layout.width, 54 * context.template.site);
}

#[test]
fn the_compactor_widens_the_break_between_a_pair_and_stretches_no_chain() {
    use onrow::compact::{pieces, CellLayout, Lay, Rect};
    let context = context();
    let path = root("tests/cases/pairs/hvpairbreak.sp");
    let dir = common::scratch("hvpairbreak-free");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(&path, dir.join("hvpairbreak.sp")).unwrap();
    let (_, bound) = context.synthesise(&path).unwrap();
    let (_, plain) = context.synthesise(&dir.join("hvpairbreak.sp")).unwrap();

    // n-strip diffusion and gates, left to right, without the ptap stripe below them
    let (n_bottom, n_top) = (context.template.n.active.0, context.template.n.active.1);
    let shapes = |layout: &CellLayout, lay: Lay| -> Vec<Rect> {
        let mut found: Vec<Rect> = layout
            .shapes
            .iter()
            .filter(|s| s.lay == lay && s.rect.y1 > n_bottom && s.rect.y0 < n_top)
            .map(|s| s.rect)
            .collect();
        found.sort_by_key(|r| r.x0);
        found
    };
    let widths = |layout: &CellLayout| -> Vec<i64> {
        let mut found: Vec<(i64, i64)> = pieces(&shapes(layout, Lay::Activ))
            .iter()
            .map(|piece| {
                let left = piece.iter().map(|r| r.x0).min().unwrap();
                (left, piece.iter().map(|r| r.x1).max().unwrap() - left)
            })
            .collect();
        found.sort();
        found.into_iter().map(|(_, width)| width).collect()
    };
    assert_eq!(widths(&bound), widths(&plain));
    assert_eq!(widths(&bound).len(), 2);

    // Y0 lies left of gate A and Y1 right of gate B
    let gates = shapes(&bound, Lay::GatPoly);
    let apart = gates.last().unwrap().x1 - gates.first().unwrap().x0;
    let gates_plain = shapes(&plain, Lay::GatPoly);
    let apart_plain = gates_plain.last().unwrap().x1 - gates_plain.first().unwrap().x0;
    assert!(apart >= 3000, "{apart}");
    assert!(apart_plain < 3000, "{apart_plain}");
    assert!(apart - 3000 < context.design.grid * 2, "{apart}");
}

// Listed miss todo:stahl:chain_break: the two inverters share their rails in one chain, which
// the placer cannot break, so the compactor keeps the pair by lengthening the rail diffusion.
#[test]
fn hvpairinv_lengthens_its_shared_chain_as_listed() {
    use onrow::compact::{pieces, CellLayout, Lay};
    let context = context();
    let path = root("tests/cases/pairs/hvpairinv.sp");
    let dir = common::scratch("hvpairinv-chain");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(&path, dir.join("hvpairinv.sp")).unwrap();
    let (_, bound) = context.synthesise(&path).unwrap();
    let (_, plain) = context.synthesise(&dir.join("hvpairinv.sp")).unwrap();
    let (n_bottom, n_top) = (context.template.n.active.0, context.template.n.active.1);
    let chains = |layout: &CellLayout| -> Vec<i64> {
        let rects: Vec<_> = layout
            .shapes
            .iter()
            .filter(|s| s.lay == Lay::Activ && s.rect.y1 > n_bottom && s.rect.y0 < n_top)
            .map(|s| s.rect)
            .collect();
        pieces(&rects)
            .iter()
            .map(|piece| piece.iter().map(|r| r.x1).max().unwrap() - piece.iter().map(|r| r.x0).min().unwrap())
            .collect()
    };
    assert_eq!(chains(&plain).len(), 1);
    assert_eq!(chains(&bound).len(), 1);
    assert!(
        chains(&bound)[0] > chains(&plain)[0] + 1000,
        "{:?} {:?}",
        chains(&bound),
        chains(&plain)
    );
}
