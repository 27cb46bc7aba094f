use onrow::build::Context;
use onrow::design_rules::DesignRules;
use onrow::kit::{Model, VSS};
use onrow::netlist::Netlist;
use onrow::place::{self, contact_count, free_tracks, rail_access, sd_access, Column, Placement, Slot, Strip};
use onrow::route::{self, Layer, Routing};
use onrow::template::Template;
use std::collections::BTreeMap;
use std::path::Path;

mod common;
use common::{across_ties, finger};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> (Template, DesignRules) {
    let context = Context::load(&root().join("templates/hv33.toml")).expect("PDK_ROOT must be set for the kit's rules");
    (context.template, context.design)
}

fn netlist(path: &str, t: &Template, r: &DesignRules) -> Netlist {
    let mut netlist = Netlist::parse_file(&root().join(path)).unwrap();
    netlist.check_grid(r.grid).unwrap();
    netlist.fold(t.n.active.height(), t.p.active.height(), r.grid).unwrap();
    netlist
}

#[test]
fn tie_column_leaves_eight_free_tracks() {
    let (t, r) = kit();
    let placement = across_ties(3);
    // ties 1 um long: the ptap's stripe takes tracks 2 and 3, the ntap's 12 and 13
    assert_eq!(
        free_tracks(&placement, 2, &t, &r).unwrap(),
        (4..=11).collect::<Vec<i64>>()
    );
    assert_eq!(
        free_tracks(&placement, 3, &t, &r).unwrap(),
        (4..=11).collect::<Vec<i64>>()
    );
    assert_eq!(
        free_tracks(&placement, 0, &t, &r).unwrap(),
        (2..=13).collect::<Vec<i64>>()
    );
}

#[test]
fn boundary_just_inside_capacity_routes() {
    let (t, r) = kit();
    let placement = across_ties(8);
    // Metal1 alone holds the 8 nets, so the first try of `route` routes them
    let routing = route::route(&placement, &t, &r, &[]).unwrap();
    assert_eq!(routing.wires_across(7), 8);
    assert_eq!(routing.wires_across(8), 8);
    assert_eq!(routing.busiest_m2(placement.columns.len()), (0, 0));
    assert_no_metal2_neighbours(&routing);
}

#[test]
fn boundary_just_past_capacity_of_metal1_fails_naming_it() {
    let (t, r) = kit();
    let placement = across_ties(9);
    let message = route::route_with(&placement, &t, &r, &[], route::EXPANSIONS, false)
        .unwrap_err()
        .to_string();
    assert!(
        message.contains("the most congested boundary is columns 8|9, crossed by 9 nets on Metal1 with 8 free tracks"),
        "{message}"
    );
    assert_names_only_crossing_nets(&message, 9);
}

// With Metal2 along the tracks the tie column passes 14 nets: 8 on Metal1 and 6 on Metal2,
// because a Via1 at either end of a run takes the neighbouring Metal2 tracks of its column.
#[test]
fn boundary_just_inside_capacity_with_horizontal_metal2_routes() {
    let (t, r) = kit();
    let placement = across_ties(14);
    let routing = route::route(&placement, &t, &r, &[]).unwrap();
    for b in [13, 14] {
        assert_eq!(routing.wires_across(b) + routing.m2_across(b), 14, "boundary {b}");
        assert!(routing.m2_across(b) > 0, "boundary {b}");
    }
    assert_flat_metal2_only_beside_flat(&routing);
}

#[test]
fn boundary_just_past_capacity_with_horizontal_metal2_fails_naming_it() {
    let (t, r) = kit();
    let placement = across_ties(15);
    let message = route::route(&placement, &t, &r, &[]).unwrap_err().to_string();
    assert!(
        message.contains("cannot be routed in 120 rounds; in conflict at column "),
        "{message}"
    );
    assert!(
        message.contains("the most congested boundary is columns 14|15, crossed by "),
        "{message}"
    );
    assert_names_only_crossing_nets(&message, 15);
}

/// The nets that an error names are some of the k that cross the tie column, and no other.
fn assert_names_only_crossing_nets(message: &str, k: usize) {
    let named = message.split("nets ").nth(1).unwrap().split(" cannot").next().unwrap();
    assert!(!named.is_empty(), "{message}");
    for net in named.split(", ") {
        let i: usize = net.strip_prefix('g').and_then(|i| i.parse().ok()).expect(message);
        assert!(i < k, "{message}");
    }
}

/// Metal2 of two nets on neighbouring tracks of one column only where both run along the track
/// there, with no Via1 and no step to another track at that column.
fn assert_flat_metal2_only_beside_flat(routing: &Routing) {
    let mut metal2: BTreeMap<(usize, i64), (&str, bool)> = BTreeMap::new();
    for (net, route) in &routing.nets {
        let tall = route.tall_nodes();
        for node in route.nodes.iter().filter(|n| n.layer == Layer::M2) {
            metal2.insert((node.column, node.track), (net, tall.contains(node)));
        }
    }
    for (&(c, track), &(net, tall)) in &metal2 {
        if let Some(&(other, other_tall)) = metal2.get(&(c, track + 1)) {
            if net != other {
                assert!(
                    !tall && !other_tall,
                    "Metal2 of {net} and {other} on neighbouring tracks {track} of column {c}, not both along the track"
                );
            }
        }
    }
}

#[test]
fn exhausted_search_is_an_error_with_net_and_boundary() {
    let (t, r) = kit();
    let netlist = netlist("cells/hvinv_1.sp", &t, &r);
    let placement = place::place(&netlist, &t, &r).unwrap();
    let message = route::route_with(&placement, &t, &r, &netlist.ports, 1, false)
        .unwrap_err()
        .to_string();
    assert!(message.starts_with("hvinv_1: net "), "{message}");
    assert!(message.contains("finds no path to"), "{message}");
    assert!(message.contains("the most congested boundary is columns "), "{message}");
}

fn assert_no_metal2_neighbours(routing: &Routing) {
    let mut metal2: BTreeMap<(usize, i64), &str> = BTreeMap::new();
    for (net, route) in &routing.nets {
        for node in route.nodes.iter().filter(|n| n.layer == Layer::M2) {
            metal2.insert((node.column, node.track), net);
        }
    }
    for (&(c, track), net) in &metal2 {
        if let Some(other) = metal2.get(&(c, track + 1)) {
            assert_eq!(
                net, other,
                "Metal2 of {net} and {other} on neighbouring tracks {track} of column {c}"
            );
        }
    }
}

#[test]
fn probes_keep_a_free_track_between_metal2_of_two_nets() {
    let (t, r) = kit();
    let mut checked = 0;
    for path in [
        "tests/cases/build/hvxor2_probe.sp",
        "tests/cases/build/hvmux2_probe.sp",
        "tests/cases/build/hvbuf_2_probe.sp",
        "tests/cases/build/hvstahl_probe.sp",
        "tests/cases/build/tgate.sp",
        "tests/cases/build/hvpulldown_tie.sp",
        "tests/cases/build/hvinvtie_4.sp",
    ] {
        let netlist = netlist(path, &t, &r);
        let placement = place::place(&netlist, &t, &r).unwrap();
        let routing = route::route(&placement, &t, &r, &netlist.ports).unwrap();
        assert_no_metal2_neighbours(&routing);
        checked += routing
            .nets
            .values()
            .filter(|route| route.nodes.iter().any(|n| n.layer == Layer::M2))
            .count();
    }
    assert!(checked > 1, "no probe routes two nets on Metal2");
}

// CONTACTS

#[test]
fn one_contact_serves_the_widest_fingers() {
    // 22 ohm against 2 % of 6.19 kohm um / (2 × 1.46 um) = 42.4 ohm, and of
    // 13.13 kohm um / (2 × 2.565 um) = 51.2 ohm
    assert_eq!(contact_count(Strip::N, 1460, 1460), 1);
    assert_eq!(contact_count(Strip::P, 2565, 2565), 1);
    assert_eq!(contact_count(Strip::N, 1460, 0), 1);
    assert_eq!(contact_count(Strip::N, 0, 0), 1);
}

#[test]
fn contact_count_steps_at_two_percent() {
    // 2 % of 6.19 kohm um / (2 w) reaches 22 ohm at w = 2.814 um
    assert_eq!(contact_count(Strip::N, 2810, 2810), 1);
    assert_eq!(contact_count(Strip::N, 2820, 2820), 2);
    // the pMOS at w = 5.968 um
    assert_eq!(contact_count(Strip::P, 5960, 5960), 1);
    assert_eq!(contact_count(Strip::P, 5970, 5970), 2);
    // unequal fingers in both orders
    assert_eq!(contact_count(Strip::N, 5630, 0), 2);
    assert_eq!(contact_count(Strip::N, 0, 5630), 2);
    assert_eq!(contact_count(Strip::N, 5620, 0), 1);
}

/// One n finger of width w between a signal drain on its left and VSS on its right.
fn one_finger(w_nm: i64) -> Placement {
    let mut f = finger(Model::HvNmos, "A");
    f.left = "Y".into();
    f.w_nm = w_nm;
    Placement {
        cell: format!("finger{w_nm}"),
        fingers: vec![f],
        columns: vec![
            Column::Sd {
                n: Slot::Sd("Y".into()),
                p: Slot::Empty,
            },
            Column::Gate {
                n: Slot::Gate(0),
                p: Slot::Empty,
            },
            Column::Sd {
                n: Slot::Sd(VSS.into()),
                p: Slot::Empty,
            },
        ],
        pairs: Vec::new(),
    }
}

#[test]
fn access_on_a_full_finger_takes_only_its_track() {
    let (t, r) = kit();
    let options = sd_access(&one_finger(1460), 0, Strip::N, &t, &r).unwrap();
    assert_eq!(options.len(), 3);
    for option in &options {
        let track = option.track.unwrap();
        assert_eq!(
            option.contacts,
            vec![t.track_y(track)],
            "contact centred on track {track}"
        );
        assert!(option.takes.is_empty(), "track {track} takes {:?}", option.takes);
    }
}

#[test]
fn narrowest_finger_reaches_its_nearest_track() {
    let (t, r) = kit();
    // a 0.30 um finger from y 0.58 to 0.88 holds one contact at 0.73
    let options = sd_access(&one_finger(300), 0, Strip::N, &t, &r).unwrap();
    let track2 = options.iter().find(|o| o.track == Some(2)).unwrap();
    assert_eq!(track2.contacts, vec![730]);
    assert_eq!(track2.stripe, (730 - 80 - 50, 840 + 80));
    assert!(track2.takes.is_empty());
    // out to track 3 the stripe passes track 2
    let track3 = options.iter().find(|o| o.track == Some(3)).unwrap();
    assert_eq!(track3.takes, vec![2]);
}

#[test]
fn supply_stripe_takes_the_track_next_to_its_rail() {
    let (t, r) = kit();
    let vss = rail_access(&one_finger(1460), 2, Strip::N, &t, &r).unwrap();
    assert_eq!(vss.track, None);
    assert_eq!(vss.stripe.0, 0);
    assert_eq!(vss.takes, vec![2]);
}

/// Gate columns whose n and p gates are the nets given, as "n/p".
fn gate_columns(name: &str, gates: &[&str]) -> Placement {
    let mut fingers = Vec::new();
    let mut columns = Vec::new();
    for pair in gates {
        let (n, p) = pair.split_once('/').unwrap();
        fingers.push(finger(Model::HvNmos, n));
        fingers.push(finger(Model::HvPmos, p));
        columns.push(Column::Gate {
            n: Slot::Gate(fingers.len() - 2),
            p: Slot::Gate(fingers.len() - 1),
        });
    }
    Placement {
        cell: name.into(),
        fingers,
        columns,
        pairs: Vec::new(),
    }
}

#[test]
fn crossed_split_gates_keep_metal2_of_two_nets_apart() {
    let (t, r) = kit();
    // Without the rule on neighbouring Metal2 tracks, the router put Metal2 of two nets on
    // neighbouring tracks of one column in this order (the one case in 4,000 random orders of
    // split gates from a seeded search)
    let placement = gate_columns("crossed", &["n0/n4", "n2/n3", "n0/n0", "n3/n2", "n3/n0", "n4/n1"]);
    let routing = route::route(&placement, &t, &r, &[]).unwrap();
    assert_no_metal2_neighbours(&routing);
}
