use onrow::compact::{pieces, union_area, Rect};

fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect { x0, y0, x1, y1 }
}

#[test]
fn union_area_counts_an_overlap_once() {
    assert_eq!(union_area(&[rect(0, 0, 300, 300), rect(200, 0, 500, 300)]), 150_000);
    assert_eq!(union_area(&[rect(200, 0, 500, 300), rect(0, 0, 300, 300)]), 150_000);
    assert_eq!(union_area(&[]), 0);
}

#[test]
fn touching_edges_join_and_corners_do_not() {
    let edge = pieces(&[rect(0, 0, 100, 100), rect(100, 0, 200, 100)]);
    assert_eq!(edge.len(), 1);
    let corner = pieces(&[rect(0, 0, 100, 100), rect(100, 100, 200, 200)]);
    assert_eq!(corner.len(), 2);
    let apart = pieces(&[rect(0, 0, 100, 100), rect(105, 0, 200, 100)]);
    assert_eq!(apart.len(), 2);
}

#[test]
fn chain_of_three_is_one_piece_in_any_order() {
    let a = rect(0, 0, 100, 100);
    let b = rect(90, 0, 300, 100);
    let c = rect(290, 0, 400, 100);
    for order in [[a, b, c], [c, a, b], [b, c, a]] {
        assert_eq!(pieces(&order).len(), 1);
    }
}

#[test]
fn minimum_area_just_met_and_just_missed() {
    use onrow::compact::{check_min_area, Lay, Shape};
    let shape = |r: Rect| Shape {
        lay: Lay::Metal1,
        rect: r,
        net: None,
    };
    // 0.09 um2 is 90,000 nm2
    let at = [shape(rect(0, 0, 300, 160)), shape(rect(300, 0, 400, 300))];
    assert_eq!(union_area(&[at[0].rect, at[1].rect]), 78_000);
    assert!(check_min_area(&at, Lay::Metal1, 90_000, "c", "M1.d")
        .unwrap_err()
        .0
        .contains("M1.d"));
    let exact = [shape(rect(0, 0, 450, 200))];
    check_min_area(&exact, Lay::Metal1, 90_000, "c", "M1.d").unwrap();
    let short = [shape(rect(0, 0, 445, 200))];
    assert!(check_min_area(&short, Lay::Metal1, 90_000, "c", "M1.d").is_err());
    // another layer's shapes do not count
    let other = [Shape {
        lay: Lay::Metal2,
        rect: rect(0, 0, 10, 10),
        net: None,
    }];
    check_min_area(&other, Lay::Metal1, 90_000, "c", "M1.d").unwrap();
}
