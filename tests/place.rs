use onrow::build::Context;
use onrow::design_rules::usable_tracks;
use onrow::kit::{is_rail, Model};
use onrow::place::{self, free_tracks, Column, Cost, Crossing, Finger, Placement, Slot, Strip, Tie};
use std::collections::BTreeMap;
use std::path::Path;

fn context() -> Context {
    Context::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("templates/hv33.toml")).unwrap()
}

// folded netlist, placed with the given count of moves
fn placed(context: &Context, case: &str, moves: usize) -> Placement {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(case);
    let (_, netlist) = context.netlist(&path).unwrap();
    place::place_with_moves(&netlist, &[], &context.template, &context.design, moves).unwrap()
}

fn place(context: &Context, case: &str) -> Placement {
    placed(context, case, place::MOVES)
}

fn crossing(context: &Context, placement: &Placement) -> Crossing {
    place::crossing(placement, &context.template, &context.design).unwrap()
}

fn cost(context: &Context, placement: &Placement) -> Cost {
    place::cost(placement, &context.template, &context.design).unwrap()
}

// columns as n/p, a gate as <net>, a tie column as TAP
fn render(placement: &Placement) -> String {
    let slot = |slot: &Slot| match slot {
        Slot::Empty => "-".to_string(),
        Slot::Sd(net) => net.clone(),
        Slot::Gate(i) => format!("<{}>", placement.fingers[*i].gate),
    };
    placement
        .columns
        .iter()
        .map(|column| match column {
            Column::Sd { n, p } | Column::Gate { n, p } => format!("{}/{}", slot(n), slot(p)),
            Column::Tap { .. } => "TAP".to_string(),
        })
        .collect::<Vec<_>>()
        .join(" ")
}

// signal nets with a terminal on each side of every boundary, counted pair by pair
fn count_by_hand(placement: &Placement) -> Vec<usize> {
    let nets_at = |c: usize| -> Vec<String> {
        let slots = match &placement.columns[c] {
            Column::Sd { n, p } | Column::Gate { n, p } => vec![n, p],
            Column::Tap { .. } => Vec::new(),
        };
        slots
            .into_iter()
            .filter_map(|slot| match slot {
                Slot::Sd(net) => Some(net.clone()),
                Slot::Gate(i) => Some(placement.fingers[*i].gate.clone()),
                Slot::Empty => None,
            })
            .filter(|net| !is_rail(net))
            .collect()
    };
    let count = placement.columns.len();
    (0..count.saturating_sub(1))
        .map(|b| {
            let left: Vec<String> = (0..=b).flat_map(nets_at).collect();
            let right: Vec<String> = (b + 1..count).flat_map(nets_at).collect();
            let mut crossing: Vec<&String> = left.iter().filter(|net| right.contains(net)).collect();
            crossing.sort();
            crossing.dedup();
            crossing.len()
        })
        .collect()
}

fn sd(n: &str, p: &str) -> Column {
    let slot = |net: &str| match net {
        "-" => Slot::Empty,
        _ => Slot::Sd(net.to_string()),
    };
    Column::Sd { n: slot(n), p: slot(p) }
}

// the tie sizes of the kit's tap cell
fn tie_column() -> Column {
    let tie = |net: &str| Tie {
        net: net.to_string(),
        w_nm: 300,
        l_nm: 1000,
    };
    Column::Tap {
        ntap: Some(tie("VDD")),
        ptap: Some(tie("VSS")),
    }
}

// contact columns of nets s1 to s<count>, two to a column
fn signal_columns(count: usize) -> Vec<Column> {
    let nets: Vec<String> = (1..=count).map(|k| format!("s{k}")).collect();
    nets.chunks(2)
        .map(|pair| sd(&pair[0], pair.get(1).map_or("-", |net| net.as_str())))
        .collect()
}

// nets of one prefix on both sides of a tie column
fn across_ties(prefix: &str, nets: usize) -> Vec<Column> {
    let named: Vec<Column> = signal_columns(nets)
        .into_iter()
        .map(|column| match column {
            Column::Sd { n, p } => {
                let rename = |slot: Slot| match slot {
                    Slot::Sd(net) => Slot::Sd(format!("{prefix}{net}")),
                    other => other,
                };
                Column::Sd {
                    n: rename(n),
                    p: rename(p),
                }
            }
            other => other,
        })
        .collect();
    let mut columns = named.clone();
    columns.push(tie_column());
    columns.extend(named);
    columns
}

fn by_hand(columns: Vec<Column>) -> Placement {
    Placement {
        cell: "byhand".to_string(),
        fingers: Vec::new(),
        columns,
        pairs: Vec::new(),
    }
}

fn mirrored(placement: &Placement) -> Placement {
    let mut columns = placement.columns.clone();
    columns.reverse();
    Placement {
        columns,
        ..placement.clone()
    }
}

// CROSSING COUNT

#[test]
fn and2_crossing_matches_a_count_of_its_columns() {
    let kit = context();
    let placement = place(&kit, "tests/cases/place/hvand2_place.sp");

    // ZN has an n drain at column 0, a p drain at 2 and its inverter gate at 5, so it crosses
    // 0|1 to 4|5. A (1), n1 (2), B (3) and X (6) stay in one column each.
    // Free tracks: the VDD of column 0 takes track 13 and the VSS/VDD column 4 takes tracks 2
    // and 13, so 0|1 keeps 11, 3|4 and 4|5 keep 10 and the rest 12. The worst boundary has
    // overflow -9: 3|4 and 4|5 with ZN, the leftmost of the two.
    assert_eq!(render(&placement), "ZN/VDD <A>/<A> n1/ZN <B>/<B> VSS/VDD <ZN>/<ZN> X/X");
    let hand = [1, 1, 1, 1, 1, 0];
    assert_eq!(count_by_hand(&placement), hand);
    let free: Vec<usize> = (0..6)
        .map(|b| free_tracks(&placement, b, &kit.template, &kit.design).unwrap().len())
        .collect();
    assert_eq!(free, [11, 12, 12, 10, 10, 12]);
    assert_eq!(
        crossing(&kit, &placement),
        Crossing {
            max: 1,
            boundary: 3,
            free: 10,
            overflow: -9,
            sum: 5
        }
    );

    // the least cost over every order, pairing and orientation of the three pairs, which the
    // placer's own exhaustive unit test finds; an overflow under -OVERFLOW_MARGIN counts as that
    let least = Cost {
        pairs: 0,
        overflow: -place::OVERFLOW_MARGIN,
        crossing: 1,
        columns: 7,
        sum: 5,
    };
    assert_eq!(cost(&kit, &placement), least);

    // The mirrored chain costs the same, and the placer keeps the first placement it meets at
    // the least cost.
    let finger = |device: &str, model: Model, gate: &str, left: &str, right: &str| Finger {
        device: device.to_string(),
        model,
        gate: gate.to_string(),
        left: left.to_string(),
        right: right.to_string(),
        w_nm: 1000,
        l_nm: if model == Model::HvNmos { 450 } else { 400 },
    };
    let gates = |n: usize| Column::Gate {
        n: Slot::Gate(n),
        p: Slot::Gate(n + 1),
    };
    let chain = Placement {
        cell: "hvand2_place".to_string(),
        fingers: vec![
            finger("XN3", Model::HvNmos, "ZN", "X", "VSS"),
            finger("XP3", Model::HvPmos, "ZN", "X", "VDD"),
            finger("XN2", Model::HvNmos, "B", "VSS", "n1"),
            finger("XP2", Model::HvPmos, "B", "VDD", "ZN"),
            finger("XN1", Model::HvNmos, "A", "n1", "ZN"),
            finger("XP1", Model::HvPmos, "A", "ZN", "VDD"),
        ],
        columns: vec![
            sd("X", "X"),
            gates(0),
            sd("VSS", "VDD"),
            gates(2),
            sd("n1", "ZN"),
            gates(4),
            sd("ZN", "VDD"),
        ],
        pairs: Vec::new(),
    };
    assert_eq!(render(&chain), "X/X <ZN>/<ZN> VSS/VDD <B>/<B> n1/ZN <A>/<A> ZN/VDD");
    assert_eq!(count_by_hand(&chain), [0, 1, 1, 1, 1, 1]);
    assert_eq!(cost(&kit, &chain), least);
    assert_eq!(
        crossing(&kit, &chain),
        Crossing {
            max: 1,
            boundary: 1,
            free: 10,
            overflow: -9,
            sum: 5
        }
    );
}

#[test]
fn crossing_counts_of_the_probes_match_a_count_of_their_columns() {
    let kit = context();
    for case in [
        "tests/cases/build/hvxor2_probe.sp",
        "tests/cases/build/hvmux2_probe.sp",
        "tests/cases/build/hvstahl_probe.sp",
        "tests/cases/build/hvinvtie_4.sp",
    ] {
        for moves in [0, place::MOVES] {
            let placement = placed(&kit, case, moves);
            let hand = count_by_hand(&placement);
            let measured = crossing(&kit, &placement);
            assert_eq!(measured.sum, hand.iter().sum::<usize>(), "{case}");
            assert_eq!(measured.max, hand[measured.boundary], "{case}");
            assert_eq!(cost(&kit, &placement).crossing, *hand.iter().max().unwrap(), "{case}");
            let free = free_tracks(&placement, measured.boundary, &kit.template, &kit.design).unwrap();
            assert_eq!(measured.free, free.len(), "{case}");
            assert_eq!(measured.overflow, measured.max as i64 - measured.free as i64, "{case}");
        }
    }
}

#[test]
fn order_without_overflow_wins_at_equal_crossing_count() {
    let kit = context();

    // nine nets cross both boundaries of the tie column, which keeps 8 free tracks
    let across = by_hand(across_ties("", 9));

    // the same columns with the tie column first: the nine nets cross 5|6 with 12 free tracks
    let mut columns = vec![tie_column()];
    columns.extend(signal_columns(9));
    columns.extend(signal_columns(9));
    let aside = by_hand(columns);

    let (a, b) = (cost(&kit, &across), cost(&kit, &aside));
    assert_eq!((a.crossing, b.crossing), (9, 9));
    assert_eq!((a.overflow, b.overflow), (1, -3));
    for pair in [[&across, &aside], [&aside, &across]] {
        let best = pair.into_iter().min_by_key(|placement| cost(&kit, placement)).unwrap();
        assert_eq!(best, &aside);
    }
}

#[test]
fn overflow_starts_one_net_past_the_free_tracks() {
    let kit = context();
    for (nets, overflow) in [(8, 0), (9, 1)] {
        let placement = by_hand(across_ties("", nets));
        let measured = crossing(&kit, &placement);
        assert_eq!((measured.max, measured.free, measured.overflow), (nets, 8, overflow));
        assert_eq!(
            measured.boundary,
            nets.div_ceil(2) - 1,
            "the leftmost of the two tie boundaries"
        );
    }
}

#[test]
fn worst_boundary_is_by_overflow_then_crossing_count_then_leftmost() {
    let kit = context();

    // 8 nets cross 3|4 with 12 free tracks (-4), and 6 nets cross 10|11 and 11|12 beside the
    // ties with 8 free (-2): the worst is the smaller crossing count of larger overflow
    let mut columns = signal_columns(8);
    columns.extend(signal_columns(8));
    columns.extend(across_ties("t", 6));
    let placement = by_hand(columns);
    assert_eq!(count_by_hand(&placement), [2, 4, 6, 8, 6, 4, 2, 0, 2, 4, 6, 6, 4, 2]);
    let measured = crossing(&kit, &placement);
    assert_eq!((measured.boundary, measured.max, measured.overflow), (10, 6, -2));
    let measured = crossing(&kit, &mirrored(&placement));
    assert_eq!((measured.boundary, measured.max, measured.overflow), (2, 6, -2));

    // 8 nets cross 3|4 with 12 free tracks (-4), and 4 nets cross 9|10 and 10|11 beside the
    // ties with 8 free (-4): equal overflow, so the larger crossing count is worst
    let mut columns = signal_columns(8);
    columns.extend(signal_columns(8));
    columns.extend(across_ties("t", 4));
    let placement = by_hand(columns);
    assert_eq!(count_by_hand(&placement), [2, 4, 6, 8, 6, 4, 2, 0, 2, 4, 4, 2]);
    let measured = crossing(&kit, &placement);
    assert_eq!((measured.boundary, measured.max, measured.overflow), (3, 8, -4));
    let measured = crossing(&kit, &mirrored(&placement));
    assert_eq!((measured.boundary, measured.max, measured.overflow), (8, 8, -4));
}

#[test]
fn one_column_and_no_column_have_no_boundary() {
    let kit = context();
    let usable = usable_tracks(&kit.template, &kit.design).len();
    assert_eq!(usable, 12);
    let none = Crossing {
        max: 0,
        boundary: 0,
        free: usable,
        overflow: -(usable as i64),
        sum: 0,
    };
    let tap = place(&kit, "cells/hvtap.sp");
    assert_eq!(tap.columns.len(), 1);
    assert_eq!(crossing(&kit, &tap), none);
    assert_eq!(crossing(&kit, &by_hand(vec![sd("a", "b")])), none);
    let fill = place(&kit, "cells/hvfill_1.sp");
    assert!(fill.columns.is_empty());
    assert_eq!(crossing(&kit, &fill), none);
    assert_eq!(cost(&kit, &fill).overflow, -place::OVERFLOW_MARGIN);
}

#[test]
fn crossing_beside_a_tie_column() {
    let kit = context();
    let placement = place(&kit, "tests/cases/build/hvpulldown_tie.sp");

    // the ties stand at the right end, beside VSS; no net crosses a boundary, and the ties
    // leave 8 free tracks beside them (VSS takes track 2, the ties 2, 3, 12 and 13)
    assert_eq!(render(&placement), "VSS/- <A>/- X/- <B>/- VSS/- TAP");
    assert_eq!(count_by_hand(&placement), [0, 0, 0, 0, 0]);
    let free: Vec<usize> = (0..5)
        .map(|b| free_tracks(&placement, b, &kit.template, &kit.design).unwrap().len())
        .collect();
    assert_eq!(free, [11, 12, 12, 11, 8]);
    assert_eq!(
        crossing(&kit, &placement),
        Crossing {
            max: 0,
            boundary: 4,
            free: 8,
            overflow: -8,
            sum: 0
        }
    );
}

#[test]
fn garbled_placements_fail_with_cell_and_column() {
    let kit = context();
    let finger = Finger {
        device: "XM1".to_string(),
        model: Model::HvNmos,
        gate: "A".to_string(),
        left: "VSS".to_string(),
        right: "Y".to_string(),
        w_nm: 1000,
        l_nm: 450,
    };
    let gate = |n: Slot| Column::Gate { n, p: Slot::Empty };
    let cases = [
        (
            vec![sd("VSS", "-"), gate(Slot::Gate(3)), sd("Y", "-")],
            "column 1 holds finger 3",
        ),
        (
            vec![sd("VSS", "-"), gate(Slot::Sd("A".to_string())), sd("Y", "-")],
            "gate column 1",
        ),
        (
            vec![
                Column::Sd {
                    n: Slot::Gate(0),
                    p: Slot::Empty,
                },
                gate(Slot::Gate(0)),
                sd("Y", "-"),
            ],
            "contact column 0",
        ),
    ];
    for (columns, reason) in cases {
        let placement = Placement {
            cell: "garbled".to_string(),
            fingers: vec![finger.clone()],
            columns,
            pairs: Vec::new(),
        };
        for message in [
            place::crossing(&placement, &kit.template, &kit.design).unwrap_err().0,
            place::cost(&placement, &kit.template, &kit.design).unwrap_err().0,
        ] {
            assert!(
                message.starts_with("garbled: ") && message.contains(reason),
                "{message}"
            );
        }
    }
}

#[test]
fn crossing_reads_as_a_sentence() {
    let crossing = Crossing {
        max: 6,
        boundary: 8,
        free: 10,
        overflow: -4,
        sum: 30,
    };
    assert_eq!(crossing.to_string(), "crossing 6 at columns 8|9, 10 free tracks");
}

// SEARCH

#[test]
fn xor_probe_places_the_same_twice() {
    let kit = context();
    let first = place(&kit, "tests/cases/build/hvxor2_probe.sp");
    let second = place(&kit, "tests/cases/build/hvxor2_probe.sp");
    assert_eq!(
        first,
        second,
        "{} then {}",
        crossing(&kit, &first),
        crossing(&kit, &second)
    );
}

#[test]
fn search_is_never_worse_than_the_greedy_order() {
    let kit = context();
    for case in [
        "tests/cases/build/hvxor2_probe.sp",
        "tests/cases/build/hvmux2_probe.sp",
        "tests/cases/build/hvbuf_2_probe.sp",
        "tests/cases/build/hvstahl_probe.sp",
        "tests/cases/build/tgate.sp",
        "tests/cases/place/hvand2_place.sp",
    ] {
        let greedy = cost(&kit, &placed(&kit, case, 0));
        let searched = cost(&kit, &place(&kit, case));
        assert!(
            searched <= greedy,
            "{case}: {searched} after the search, {greedy} before"
        );
    }
}

#[test]
fn every_finger_is_placed_once() {
    let kit = context();
    for case in [
        "tests/cases/build/hvstahl_probe.sp",
        "tests/cases/build/hvxor2_probe.sp",
    ] {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(case);
        let (_, netlist) = kit.netlist(&path).unwrap();
        let placement = place(&kit, case);

        // fingers of each device, with their gate and their pair of source/drain nets
        let mut expected: BTreeMap<(String, String, Vec<String>), usize> = BTreeMap::new();
        for device in &netlist.devices {
            let mut ends = vec![device.nets[0].clone(), device.nets[2].clone()];
            ends.sort();
            let key = (device.name.clone(), device.nets[1].clone(), ends);
            *expected.entry(key).or_default() += (device.ng.max(1) * device.m.max(1)) as usize;
        }
        let mut found: BTreeMap<(String, String, Vec<String>), usize> = BTreeMap::new();
        for finger in &placement.fingers {
            let mut ends = vec![finger.left.clone(), finger.right.clone()];
            ends.sort();
            *found
                .entry((finger.device.clone(), finger.gate.clone(), ends))
                .or_default() += 1;
        }
        assert_eq!(found, expected, "{case}");

        let mut gates: Vec<usize> = placement
            .columns
            .iter()
            .flat_map(|column| match column {
                Column::Gate { n, p } => vec![n, p],
                _ => Vec::new(),
            })
            .filter_map(|slot| match slot {
                Slot::Gate(i) => Some(*i),
                _ => None,
            })
            .collect();
        gates.sort();
        assert_eq!(gates, (0..placement.fingers.len()).collect::<Vec<_>>(), "{case}");
    }
}

#[test]
fn diffusion_neighbours_follow_the_chains() {
    let kit = context();
    for case in [
        "tests/cases/build/hvstahl_probe.sp",
        "tests/cases/build/hvmux2_probe.sp",
        "tests/cases/build/hvinvtie_4.sp",
    ] {
        let placement = place(&kit, case);
        for strip in [Strip::N, Strip::P] {
            let chains = placement.chains(strip);
            for c in 0..placement.columns.len() {
                let width = |i: usize| match placement.slot(i, strip) {
                    Slot::Gate(f) => placement.fingers[*f].w_nm,
                    _ => 0,
                };
                let expected = match chains.iter().find(|&&(a, b)| a <= c && c <= b) {
                    Some(&(a, b)) => (
                        if c > a { width(c - 1) } else { 0 },
                        if c < b { width(c + 1) } else { 0 },
                    ),
                    None => (0, 0),
                };
                assert_eq!(
                    placement.sd_neighbours(c, strip),
                    expected,
                    "{case} column {c} {strip:?}"
                );
            }
        }
    }
}

#[test]
fn inverter_and_tap_keep_their_placements() {
    let kit = context();
    let inverter = place(&kit, "cells/hvinv_1.sp");
    assert_eq!(inverter.columns.len(), 3);
    assert_eq!(render(&inverter), "VSS/VDD <A>/<A> Y/Y");
    assert_eq!(inverter, placed(&kit, "cells/hvinv_1.sp", 0));

    let tap = place(&kit, "cells/hvtap.sp");
    assert!(tap.fingers.is_empty());
    assert_eq!(tap.columns, [tie_column()]);
}
