use gds21::{GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsUnits};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

mod common;
use common::{across_ties, build_in, onrow, scratch};
use onrow::build::Context;
use onrow::netlist::Netlist;
use onrow::{compact, route, write};

// Kit figures in nm and nm2 as the kit's DRC deck gives them. `kit_figures_match_onrow_rules` compares them
// with what onrow reads from the deck.
const M1_B: i64 = 180;
const M1_D: i64 = 90_000;
const M2_A: i64 = 200;
const M2_B: i64 = 210;
const M2_D: i64 = 144_000;
const V1_A: i64 = 190;
const V1_C: i64 = 10;
const V1_C1: i64 = 50;
const TRACK: i64 = 420; // the template's Metal1 track pitch

// GDS layers of the kit's layer map and DRC deck
const METAL1: (i16, i16) = (8, 0);
const METAL2_LAYER: i16 = 10;
const METAL2: (i16, i16) = (10, 0);
const PR_BOUNDARY: (i16, i16) = (189, 0);

const CELLS: [&str; 3] = ["hvinv_1", "hvtap", "hvfill_1"];
// tgate and hvpulldown_tie each have a pin that the compactor widens for the block's Via1
const PROBES: [&str; 5] = [
    "hvxor2_probe",
    "hvmux2_probe",
    "hvbuf_2_probe",
    "tgate",
    "hvpulldown_tie",
];
const PROBE_FOLDER: &str = "tests/cases/build";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

// GEOMETRY

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Rect {
    x0: i64,
    y0: i64,
    x1: i64,
    y1: i64,
}

fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect { x0, y0, x1, y1 }
}

impl Rect {
    fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    fn area(&self) -> i64 {
        self.width() * self.height()
    }

    /// Whether the two share an edge of some length or overlap; a shared corner alone does not join.
    fn joins(&self, other: &Rect) -> bool {
        let along_x = self.x1.min(other.x1) - self.x0.max(other.x0);
        let along_y = self.y1.min(other.y1) - self.y0.max(other.y0);
        along_x >= 0 && along_y >= 0 && (along_x > 0 || along_y > 0)
    }

    /// Square of the Euclidean distance between the two; zero where they touch or overlap.
    fn distance_squared(&self, other: &Rect) -> i64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        dx * dx + dy * dy
    }
}

/// The rectangle a closed or open polygon outlines, if it is one.
fn rectangle(points: &[(i64, i64)]) -> Option<Rect> {
    let open = match points {
        [first, .., last] if points.len() == 5 && first == last => &points[..4],
        _ if points.len() == 4 => points,
        _ => return None,
    };
    let x0 = open.iter().map(|p| p.0).min()?;
    let x1 = open.iter().map(|p| p.0).max()?;
    let y0 = open.iter().map(|p| p.1).min()?;
    let y1 = open.iter().map(|p| p.1).max()?;
    let corners: BTreeSet<(i64, i64)> = open.iter().copied().collect();
    let expected: BTreeSet<(i64, i64)> = [(x0, y0), (x0, y1), (x1, y0), (x1, y1)].into();
    let axis_parallel = (0..4).all(|i| {
        let (a, b) = (open[i], open[(i + 1) % 4]);
        (a.0 == b.0) != (a.1 == b.1)
    });
    (x0 < x1 && y0 < y1 && corners == expected && axis_parallel).then(|| rect(x0, y0, x1, y1))
}

/// Area of the union of rectangles in nm2, exact, by coordinate compression.
fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let mut area = 0;
    for x in xs.windows(2) {
        for y in ys.windows(2) {
            if rects
                .iter()
                .any(|r| r.x0 <= x[0] && x[1] <= r.x1 && r.y0 <= y[0] && y[1] <= r.y1)
            {
                area += (x[1] - x[0]) * (y[1] - y[0]);
            }
        }
    }
    area
}

/// Connected pieces of rectangles that touch along an edge or overlap, each in input order.
fn pieces(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let mut parent: Vec<usize> = (0..rects.len()).collect();
    fn top(parent: &mut [usize], mut i: usize) -> usize {
        while parent[i] != i {
            parent[i] = parent[parent[i]];
            i = parent[i];
        }
        i
    }
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if rects[i].joins(&rects[j]) {
                let (a, b) = (top(&mut parent, i), top(&mut parent, j));
                parent[a.max(b)] = a.min(b);
            }
        }
    }
    let mut groups: Vec<Vec<Rect>> = Vec::new();
    let mut slot = vec![usize::MAX; rects.len()];
    for (i, r) in rects.iter().enumerate() {
        let t = top(&mut parent, i);
        if slot[t] == usize::MAX {
            slot[t] = groups.len();
            groups.push(Vec::new());
        }
        groups[slot[t]].push(*r);
    }
    groups
}

type Piece = (i64, Rect); // area in nm2 and bounding box

/// The smallest merged piece.
fn smallest_piece(rects: &[Rect]) -> Option<Piece> {
    pieces(rects)
        .iter()
        .map(|piece| {
            let bound = piece.iter().fold(piece[0], |b, r| {
                rect(b.x0.min(r.x0), b.y0.min(r.y0), b.x1.max(r.x1), b.y1.max(r.y1))
            });
            (union_area(piece), bound)
        })
        .min_by_key(|p| (p.0, p.1.x0, p.1.y0))
}

/// Every merged piece under `minimum` nm2, named by its area and bounding box.
fn area_problems(rects: &[Rect], minimum: i64, rule: &str) -> Vec<String> {
    pieces(rects)
        .iter()
        .map(|piece| (union_area(piece), piece))
        .filter(|(area, _)| *area < minimum)
        .map(|(area, piece)| format!("{rule}: a piece of {area} nm2 is under {minimum} nm2: {piece:?}"))
        .collect()
}

/// Metal2 shapes that are not vertical rectangles `width` wide centred on a whole site from `left`.
fn grid_problems(shapes: &[Vec<(i64, i64)>], left: i64, site: i64, width: i64) -> Vec<String> {
    let mut problems = Vec::new();
    for points in shapes {
        let Some(r) = rectangle(points) else {
            problems.push(format!("not a rectangle: {points:?}"));
            continue;
        };
        if r.width() != width {
            problems.push(format!("{r:?} is {} nm wide, not {width} nm", r.width()));
        }
        if r.height() <= r.width() {
            problems.push(format!("{r:?} is not vertical"));
        }
        // doubled coordinates keep a centre on a half nanometre exact
        let offset = r.x0 + r.x1 - 2 * left;
        if offset % (2 * site) != 0 {
            problems.push(format!(
                "{r:?} is centred {} nm from the left edge, not on a whole site of {site} nm",
                offset as f64 / 2.0
            ));
        }
    }
    problems
}

/// Horizontal Metal2 shapes that are not M2.a high on a usable track, or that the Metal2 of the
/// LEF (its OBS and its pins) does not cover whole.
fn obs_problems(shapes: &[Rect], obs: &[Rect], track: i64) -> Vec<String> {
    let mut problems = Vec::new();
    for s in shapes {
        let centre = s.y0 + s.y1; // doubled
        let on_track = centre % (2 * track) == 0 && (2..=13).contains(&(centre / (2 * track)));
        if s.height() != M2_A || !on_track {
            problems.push(format!("{s:?} is not a {M2_A} nm wire on a usable track"));
        }
        let clipped: Vec<Rect> = obs
            .iter()
            .filter_map(|o| {
                let r = rect(o.x0.max(s.x0), o.y0.max(s.y0), o.x1.min(s.x1), o.y1.min(s.y1));
                (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
            })
            .collect();
        if clipped.is_empty() || union_area(&clipped) != s.width() * s.height() {
            problems.push(format!("{s:?} lies outside the LEF's Metal2 OBS"));
        }
    }
    problems
}

// READERS

/// A decimal scaled by 10 to the power `digits` (nm from um with 3, nm2 from um2 with 6). A number with more
/// decimal places fails.
fn fixed(text: &str, digits: u32) -> Option<i64> {
    let (sign, body) = match text.strip_prefix('-') {
        Some(rest) => (-1, rest),
        None => (1, text),
    };
    let (whole, fraction) = body.split_once('.').unwrap_or((body, ""));
    let digit_string = |s: &str| s.bytes().all(|b| b.is_ascii_digit());
    if whole.is_empty() || !digit_string(whole) || !digit_string(fraction) || fraction.len() > digits as usize {
        return None;
    }
    let scale = 10_i64.pow(digits);
    let whole: i64 = whole.parse().ok()?;
    let fraction: i64 = format!("{fraction:0<width$}", width = digits as usize).parse().ok()?;
    Some(sign * (whole.checked_mul(scale)? + fraction))
}

struct Boundary {
    layer: (i16, i16),
    points: Vec<(i64, i64)>,
}

/// The boundaries of a flat one-cell GDS library in nm. Any element this check cannot read fails.
fn read_gds(path: &Path, cell: &str) -> Result<Vec<Boundary>, String> {
    let place = path.display();
    let loaded = std::panic::catch_unwind(|| GdsLibrary::load(path))
        .map_err(|_| format!("{place}: the GDS reader stopped on the file"))?;
    let library = loaded.map_err(|e| format!("{place}: not a readable GDS library: {e}"))?;
    let unit = library.units.db_unit();
    let nanometre = (unit / 1e-9 - 1.0).abs() <= 1e-9;
    if !nanometre {
        return Err(format!("{place}: the database unit is {unit} m, not 1 nm"));
    }
    let [structure] = library.structs.as_slice() else {
        return Err(format!("{place}: holds {} structures, not one", library.structs.len()));
    };
    if structure.name != cell {
        return Err(format!("{place}: the structure is {}, not {cell}", structure.name));
    }
    let mut boundaries = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(b) => boundaries.push(Boundary {
                layer: (b.layer, b.datatype),
                points: b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect(),
            }),
            GdsElement::GdsTextElem(_) => {}
            other => {
                let kind = format!("{other:?}");
                let kind = kind.split('(').next().unwrap_or("unknown");
                return Err(format!(
                    "{place}: {cell} holds a {kind}, which this check does not read"
                ));
            }
        }
    }
    Ok(boundaries)
}

/// The rectangles of one layer; a boundary there that is not a rectangle fails.
fn rects_on(boundaries: &[Boundary], layer: (i16, i16), place: &str) -> Result<Vec<Rect>, String> {
    boundaries
        .iter()
        .filter(|b| b.layer == layer)
        .map(|b| {
            rectangle(&b.points).ok_or_else(|| {
                format!(
                    "{place}: a boundary on {}/{} is not a rectangle: {:?}",
                    layer.0, layer.1, b.points
                )
            })
        })
        .collect()
}

#[derive(Debug, Default)]
struct LefPin {
    name: String,
    power: bool,
    rects: Vec<(String, Rect)>,
}

#[derive(Debug, Default)]
struct LefMacro {
    width: i64,
    pins: Vec<LefPin>,
    obs: Vec<(String, Rect)>,
}

fn text_of(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

/// The size, pins and obstructions of a one-macro LEF in nm. A line this reader cannot take fails with
/// its file and line.
fn read_lef(path: &Path) -> Result<LefMacro, String> {
    let text = text_of(path)?;
    let mut view = LefMacro::default();
    let mut pin: Option<LefPin> = None;
    let (mut in_macro, mut in_obs, mut sized) = (false, false, false);
    let mut layer = String::new();
    for (i, line) in text.lines().enumerate() {
        let place = format!("{}:{}", path.display(), i + 1);
        let number = |word: &str| fixed(word, 3).ok_or_else(|| format!("{place}: {word} is not a length in um"));
        match line.split_whitespace().collect::<Vec<_>>().as_slice() {
            ["MACRO", _] if !in_macro && !sized => in_macro = true,
            ["MACRO", ..] => return Err(format!("{place}: a second or garbled MACRO")),
            ["SIZE", width, "BY", _, ";"] if in_macro => {
                view.width = number(width)?;
                sized = true;
            }
            ["SIZE", ..] => return Err(format!("{place}: garbled SIZE: {line}")),
            ["PIN", name] if in_macro && pin.is_none() && !in_obs => {
                pin = Some(LefPin {
                    name: name.to_string(),
                    ..Default::default()
                })
            }
            ["PIN", ..] => return Err(format!("{place}: PIN outside a MACRO or inside another block")),
            ["END", name] if pin.as_ref().is_some_and(|p| p.name == *name) => view.pins.extend(pin.take()),
            ["OBS"] if in_macro && pin.is_none() => in_obs = true,
            ["END"] if in_obs => in_obs = false,
            ["USE", "POWER" | "GROUND", ";"] => match pin.as_mut() {
                Some(p) => p.power = true,
                None => return Err(format!("{place}: USE outside a PIN")),
            },
            ["LAYER", name, ";"] => layer = name.to_string(),
            ["RECT", x0, y0, x1, y1, ";"] => {
                let r = rect(number(x0)?, number(y0)?, number(x1)?, number(y1)?);
                if r.x0 >= r.x1 || r.y0 >= r.y1 {
                    return Err(format!("{place}: empty or reversed RECT"));
                }
                if layer.is_empty() {
                    return Err(format!("{place}: RECT before any LAYER"));
                }
                match (&mut pin, in_obs) {
                    (Some(p), false) => p.rects.push((layer.clone(), r)),
                    (None, true) => view.obs.push((layer.clone(), r)),
                    _ => return Err(format!("{place}: RECT outside a PIN and OBS")),
                }
            }
            ["RECT", ..] => return Err(format!("{place}: garbled RECT: {}", line.trim())),
            ["END", name] if in_macro && pin.is_none() && !in_obs && *name != "LIBRARY" => in_macro = false,
            _ => {}
        }
    }
    if pin.is_some() || in_obs || in_macro || !sized {
        return Err(format!(
            "{}: a MACRO, PIN or OBS is not closed, or the MACRO has no SIZE",
            path.display()
        ));
    }
    Ok(view)
}

/// Width of the one SITE of a site LEF in nm.
fn read_site(path: &Path) -> Result<i64, String> {
    let text = text_of(path)?;
    let mut widths = Vec::new();
    for (i, line) in text.lines().enumerate() {
        let place = format!("{}:{}", path.display(), i + 1);
        match line.split_whitespace().collect::<Vec<_>>().as_slice() {
            ["SIZE", width, "BY", _, ";"] => {
                widths.push(fixed(width, 3).ok_or_else(|| format!("{place}: {width} is not a length in um"))?)
            }
            ["SIZE", ..] => return Err(format!("{place}: garbled SIZE: {}", line.trim())),
            _ => {}
        }
    }
    match widths.as_slice() {
        [width] if *width > 0 => Ok(*width),
        _ => Err(format!("{}: holds no single positive SIZE", path.display())),
    }
}

// PIN ACCESS

/// Sites (x in nm from the cell's left edge) where a block Via1 reaches `pin`: its Metal1 landing fits in
/// one Metal1 rectangle of the pin along x, keeps M1.b to every other pin's and obstruction's Metal1, and no
/// Metal2 of an obstruction or another pin comes within M2.b of a M2.a wide wire on that site.
fn landing_sites(view: &LefMacro, pin: &LefPin, site: i64) -> Vec<i64> {
    let (half_x, half_y) = (V1_A / 2 + V1_C1, V1_A / 2 + V1_C);
    let foreign = |layer: &str| -> Vec<Rect> {
        let others = view.pins.iter().filter(|p| p.name != pin.name).flat_map(|p| &p.rects);
        others
            .chain(&view.obs)
            .filter(|(l, _)| l == layer)
            .map(|(_, r)| *r)
            .collect()
    };
    let (metal1, metal2) = (foreign("Metal1"), foreign("Metal2"));
    let own: Vec<Rect> = pin
        .rects
        .iter()
        .filter(|(l, _)| l == "Metal1")
        .map(|(_, r)| *r)
        .collect();

    let mut sites = Vec::new();
    for x in (0..=view.width / site).map(|k| k * site) {
        let track_clear = metal2
            .iter()
            .all(|m| m.x1 + M2_B <= x - M2_A / 2 || x + M2_A / 2 + M2_B <= m.x0);
        let fits = own.iter().any(|r| {
            let along = r.x0 <= x - half_x && x + half_x <= r.x1;
            // A rectangle lower than the landing leaves it centred and standing out above and below,
            // so that the part outside must keep M1.b to other Metal1.
            let centre = (r.y0 + r.y1) / 2;
            let landing = rect(x - half_x, centre - half_y, x + half_x, centre + half_y);
            along && (r.height() >= 2 * half_y || metal1.iter().all(|m| landing.distance_squared(m) >= M1_B * M1_B))
        });
        if track_clear && fits {
            sites.push(x);
        }
    }
    sites
}

/// Signal pins with no site for a block Via1.
fn access_problems(view: &LefMacro, site: i64) -> Vec<String> {
    view.pins
        .iter()
        .filter(|p| !p.power && landing_sites(view, p, site).is_empty())
        .map(|p| {
            format!(
                "pin {} holds no block Via1 landing on a free Metal2 track: {:?}",
                p.name, p.rects
            )
        })
        .collect()
}

// BUILT VIEWS

/// The cells and probes built once for this test process, in one folder with its site LEF.
fn built() -> &'static Path {
    static BUILT: OnceLock<PathBuf> = OnceLock::new();
    BUILT.get_or_init(|| {
        let dir = scratch("views");
        let out = dir.to_str().unwrap();
        let mut cells = vec!["build", "--out", out];
        cells.extend(CELLS);
        let mut probes = vec!["build", "--out", out, "--cells", PROBE_FOLDER];
        probes.extend(PROBES);
        for args in [cells, probes] {
            let run = onrow(&args);
            assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
        }
        dir
    })
}

fn stahl() -> &'static Result<PathBuf, String> {
    static BUILT: OnceLock<Result<PathBuf, String>> = OnceLock::new();
    BUILT.get_or_init(|| {
        let (run, dir) = build_in(PROBE_FOLDER, "hvstahl_probe");
        match run.status.success() {
            true => Ok(dir),
            false => Err(String::from_utf8_lossy(&run.stderr).into_owned()),
        }
    })
}

type Checked<T> = Result<(T, Vec<String>), String>; // figures and problems, or why the check cannot run

fn views() -> Vec<(&'static Path, &'static str)> {
    CELLS.iter().chain(&PROBES).map(|cell| (built(), *cell)).collect()
}

/// Count of Metal2 shapes of a built cell, and the shapes off the site grid.
fn metal2_on_grid(dir: &Path, cell: &str) -> Checked<usize> {
    let site = read_site(&dir.join("lef/onrow_hv33.lef"))?;
    let path = dir.join(format!("gds/{cell}.gds"));
    let boundaries = read_gds(&path, cell)?;
    let place = path.display().to_string();
    let edge = match rects_on(&boundaries, PR_BOUNDARY, &place)?.as_slice() {
        [edge] => *edge,
        other => return Err(format!("{place}: {} prBoundary rectangles, not one", other.len())),
    };
    let metal2: Vec<Vec<(i64, i64)>> = boundaries
        .iter()
        .filter(|b| b.layer.0 == METAL2_LAYER)
        .map(|b| b.points.clone())
        .collect();
    // a shape along a track is checked against the LEF's OBS, every other one against the grid
    let along = |points: &Vec<(i64, i64)>| rectangle(points).is_some_and(|r| r.width() > r.height());
    let (horizontal, vertical): (Vec<_>, Vec<_>) = metal2.iter().cloned().partition(along);
    let mut problems = grid_problems(&vertical, edge.x0, site, M2_A);
    if !horizontal.is_empty() {
        // a run of a port's net is drawn in its pin, every other run in the OBS
        let view = read_lef(&dir.join(format!("lef/{cell}.lef")))?;
        let obs: Vec<Rect> = view
            .obs
            .iter()
            .chain(view.pins.iter().flat_map(|p| &p.rects))
            .filter(|(l, _)| l == "Metal2")
            .map(|(_, r)| *r)
            .collect();
        let shapes: Vec<Rect> = horizontal.iter().filter_map(|p| rectangle(p)).collect();
        problems.extend(obs_problems(&shapes, &obs, TRACK));
    }
    if edge.x0 != 0 {
        problems.push(format!("the prBoundary starts at x = {} nm, not 0", edge.x0));
    }
    Ok((metal2.len(), problems))
}

/// Smallest merged Metal1 and Metal2 pieces of a built cell, and the pieces under M1.d or M2.d.
fn merged_areas(dir: &Path, cell: &str) -> Checked<[Option<Piece>; 2]> {
    let path = dir.join(format!("gds/{cell}.gds"));
    let boundaries = read_gds(&path, cell)?;
    let place = path.display().to_string();
    let metal1 = rects_on(&boundaries, METAL1, &place)?;
    let metal2 = rects_on(&boundaries, METAL2, &place)?;
    let mut problems = area_problems(&metal1, M1_D, "M1.d");
    problems.extend(area_problems(&metal2, M2_D, "M2.d"));
    Ok(([smallest_piece(&metal1), smallest_piece(&metal2)], problems))
}

/// The landing sites of each signal pin of a built cell's LEF, and the pins with none.
fn pin_access(dir: &Path, cell: &str) -> Checked<Vec<(String, Vec<i64>)>> {
    let site = read_site(&dir.join("lef/onrow_hv33.lef"))?;
    let view = read_lef(&dir.join(format!("lef/{cell}.lef")))?;
    let sites = view
        .pins
        .iter()
        .filter(|p| !p.power)
        .map(|p| (p.name.clone(), landing_sites(&view, p, site)))
        .collect();
    Ok((sites, access_problems(&view, site)))
}

fn um2(area: i64) -> String {
    format!("{:.4} um2", area as f64 / 1e6)
}

fn assert_clean(problems: &[(String, String)]) {
    let listing: Vec<String> = problems.iter().map(|(cell, p)| format!("{cell}: {p}")).collect();
    assert!(listing.is_empty(), "{}", listing.join("\n"));
}

// CHECKS OF THE BUILT VIEWS

#[test]
fn metal2_of_every_cell_and_probe_lies_on_the_site_grid() {
    let mut problems = Vec::new();
    let mut probe_metal2 = 0;
    for (dir, cell) in views() {
        let (count, found) = metal2_on_grid(dir, cell).unwrap_or_else(|e| panic!("{e}"));
        println!("{cell}: {count} Metal2 shapes");
        if PROBES.contains(&cell) {
            probe_metal2 += count;
        }
        problems.extend(found.into_iter().map(|p| (cell.to_string(), p)));
    }
    assert!(
        probe_metal2 > 0,
        "no probe holds Metal2, so the grid check would pass vacuously"
    );
    assert_clean(&problems);
}

#[test]
fn merged_metal_of_every_cell_and_probe_meets_its_minimum_area() {
    let mut problems = Vec::new();
    for (dir, cell) in views() {
        let ([metal1, metal2], found) = merged_areas(dir, cell).unwrap_or_else(|e| panic!("{e}"));
        let show = |p: Option<Piece>| p.map_or("none".to_string(), |(a, r)| format!("{} at {r:?}", um2(a)));
        println!(
            "{cell}: smallest Metal1 piece {}, smallest Metal2 piece {}",
            show(metal1),
            show(metal2)
        );
        assert!(metal1.is_some(), "{cell}: no Metal1 on 8/0");
        problems.extend(found.into_iter().map(|p| (cell.to_string(), p)));
    }
    assert_clean(&problems);
}

#[test]
fn every_signal_pin_of_every_cell_and_probe_holds_a_block_via_landing() {
    let mut problems = Vec::new();
    let mut signals = 0;
    for (dir, cell) in views() {
        let (sites, found) = pin_access(dir, cell).unwrap_or_else(|e| panic!("{e}"));
        for (pin, at) in &sites {
            println!("{cell}: pin {pin} takes a block Via1 at x = {at:?} nm");
        }
        signals += sites.len();
        problems.extend(found.into_iter().map(|p| (cell.to_string(), p)));
    }
    assert!(signals >= 10, "only {signals} signal pins were read");
    assert_clean(&problems);
}

#[test]
fn two_processes_build_the_xor_probe_byte_for_byte() {
    let folders = [scratch("xor-first"), scratch("xor-second")];
    for dir in &folders {
        let run = onrow(&[
            "build",
            "--out",
            dir.to_str().unwrap(),
            "--cells",
            PROBE_FOLDER,
            "hvxor2_probe",
        ]);
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    }
    for name in [
        "gds/hvxor2_probe.gds",
        "lef/hvxor2_probe.lef",
        "cdl/hvxor2_probe.cdl",
        "verilog/hvxor2_probe.v",
    ] {
        let [first, second] = folders
            .clone()
            .map(|dir| std::fs::read(dir.join(name)).unwrap_or_else(|e| panic!("{name}: {e}")));
        assert!(!first.is_empty(), "{name} is empty");
        assert!(first == second, "{name} differs between two builds");
    }
}

#[test]
fn stahl_probe_builds_and_meets_every_view_check() {
    let dir = stahl()
        .as_ref()
        .unwrap_or_else(|e| panic!("hvstahl_probe does not build: {e}"));
    let cell = "hvstahl_probe";
    let (count, mut problems) = metal2_on_grid(dir, cell).unwrap_or_else(|e| panic!("{e}"));
    assert!(count > 0, "{cell} holds no Metal2");
    problems.extend(merged_areas(dir, cell).unwrap_or_else(|e| panic!("{e}")).1);
    problems.extend(pin_access(dir, cell).unwrap_or_else(|e| panic!("{e}")).1);
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

/// Fourteen nets across a tie column, which route only with Metal2 along the tracks (the
/// router's capacity tests), compacted and written as GDS and LEF into a folder of their own.
fn across_written() -> PathBuf {
    let context = Context::load(&root().join("templates/hv33.toml")).expect("PDK_ROOT must be set");
    let (t, r) = (&context.template, &context.design);
    let placement = across_ties(14);
    let cell = placement.cell.clone();
    let routing = route::route(&placement, t, r, &[]).unwrap();
    let layout = compact::compact(&placement, &routing, t, r, &[]).unwrap();
    let dir = scratch("across");
    for sub in ["gds", "lef", "cdl"] {
        std::fs::create_dir_all(dir.join(sub)).unwrap();
    }
    let source = dir.join(format!("cdl/{cell}.sp"));
    std::fs::write(
        &source,
        format!(".subckt {cell} VDD VSS\n*.PININFO VDD:P VSS:G\n.ends {cell}\n"),
    )
    .unwrap();
    let netlist = Netlist::parse_file(&source).unwrap();
    write::gds(&layout, &context.rules, &dir.join(format!("gds/{cell}.gds"))).unwrap();
    std::fs::write(
        dir.join(format!("lef/{cell}.lef")),
        write::lef(&layout, &netlist, t).unwrap(),
    )
    .unwrap();
    std::fs::write(dir.join("lef/onrow_hv33.lef"), write::site_lef(t).unwrap()).unwrap();
    dir
}

#[test]
fn horizontal_metal2_of_a_written_cell_lies_inside_its_obs() {
    let dir = across_written();
    let cell = "across14";
    let boundaries = read_gds(&dir.join(format!("gds/{cell}.gds")), cell).unwrap_or_else(|e| panic!("{e}"));
    let horizontal: Vec<Rect> = boundaries
        .iter()
        .filter(|b| b.layer == METAL2)
        .filter_map(|b| rectangle(&b.points))
        .filter(|r| r.width() > r.height())
        .collect();
    assert!(!horizontal.is_empty(), "{cell} holds no Metal2 along a track");
    let (count, problems) = metal2_on_grid(&dir, cell).unwrap_or_else(|e| panic!("{e}"));
    println!("{cell}: {count} Metal2 shapes, {} along a track", horizontal.len());
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn obs_check_takes_a_covered_wire_and_flags_one_past_it() {
    let wire = rect(1000, 2 * TRACK * 5 / 2 - M2_A / 2, 3000, 2 * TRACK * 5 / 2 + M2_A / 2);
    // two OBS rectangles that meet inside the wire cover it
    let obs = [rect(900, 0, 2000, 6300), rect(2000, 2000, 3100, 2300)];
    assert!(obs_problems(&[wire], &obs, TRACK).is_empty());
    // 1 nm past the OBS at either end
    for wider in [rect(899, wire.y0, 3000, wire.y1), rect(1000, wire.y0, 3101, wire.y1)] {
        let problems = obs_problems(&[wider], &obs, TRACK);
        assert!(problems.iter().any(|p| p.contains("outside")), "{problems:?}");
    }
    // no OBS at all, 5 nm off the track, and on track 1 under the n strip
    assert!(!obs_problems(&[wire], &[], TRACK).is_empty());
    let off = rect(1000, wire.y0 + 5, 3000, wire.y1 + 5);
    assert!(obs_problems(&[off], &obs, TRACK)
        .iter()
        .any(|p| p.contains("usable track")));
    let low = rect(1000, TRACK - M2_A / 2, 3000, TRACK + M2_A / 2);
    assert!(obs_problems(&[low], &obs, TRACK)
        .iter()
        .any(|p| p.contains("usable track")));
}

#[test]
fn kit_figures_match_onrow_rules() {
    let run = onrow(&["rules"]);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let text = String::from_utf8_lossy(&run.stdout);
    for (rule, unit, figure) in [
        ("M1.b", "um", M1_B),
        ("M1.d", "um2", M1_D),
        ("M2.a", "um", M2_A),
        ("M2.b", "um", M2_B),
        ("M2.d", "um2", M2_D),
        ("V1.a", "um", V1_A),
        ("V1.c", "um", V1_C),
        ("V1.c1", "um", V1_C1),
    ] {
        let line = text
            .lines()
            .find(|l| l.split_whitespace().next() == Some(rule))
            .unwrap_or_else(|| panic!("onrow rules lists no {rule}"));
        let words: Vec<&str> = line.split_whitespace().collect();
        let digits = if unit == "um2" { 6 } else { 3 };
        assert_eq!(words.get(2), Some(&unit), "{line}");
        assert_eq!(words.get(1).and_then(|w| fixed(w, digits)), Some(figure), "{line}");
    }
}

// THE CHECKS ON MADE-UP SHAPES

fn outline(r: Rect) -> Vec<(i64, i64)> {
    vec![(r.x0, r.y0), (r.x0, r.y1), (r.x1, r.y1), (r.x1, r.y0), (r.x0, r.y0)]
}

#[test]
fn grid_check_flags_off_grid_horizontal_and_wide_shapes() {
    let site = 480;
    let on_site = rect(860, 500, 1060, 2000);
    assert!(grid_problems(&[outline(on_site)], 0, site, M2_A).is_empty());
    // the same shape measured from a left edge one site over
    assert!(grid_problems(&[outline(rect(1340, 500, 1540, 2000))], 480, site, M2_A).is_empty());

    for (shape, reason) in [
        (rect(865, 500, 1065, 2000), "whole site"),
        (rect(855, 500, 1055, 2000), "whole site"),
        (rect(860, 500, 1060, 600), "not vertical"),
        (rect(860, 500, 1060, 700), "not vertical"),
        (rect(810, 500, 1110, 2000), "300 nm wide"),
        (rect(861, 500, 1059, 2000), "198 nm wide"),
    ] {
        let problems = grid_problems(&[outline(on_site), outline(shape)], 0, site, M2_A);
        assert!(
            problems.len() == 1 && problems[0].contains(reason),
            "{shape:?}: {problems:?}"
        );
    }
    assert!(grid_problems(&[outline(rect(860, 500, 1060, 705))], 0, site, M2_A).is_empty());
    // a long horizontal wire is also too wide and off the grid
    let horizontal = grid_problems(&[outline(rect(500, 860, 2000, 1060))], 0, site, M2_A);
    assert!(horizontal.iter().any(|p| p.contains("not vertical")), "{horizontal:?}");
    let step = vec![
        (860, 0),
        (860, 900),
        (1060, 900),
        (1060, 400),
        (1200, 400),
        (1200, 0),
        (860, 0),
    ];
    let problems = grid_problems(&[step], 0, site, M2_A);
    assert!(
        problems.len() == 1 && problems[0].contains("not a rectangle"),
        "{problems:?}"
    );
}

#[test]
fn rectangle_reads_closed_and_open_outlines_only() {
    let r = rect(0, 0, 200, 500);
    assert_eq!(rectangle(&outline(r)), Some(r));
    assert_eq!(rectangle(&outline(r)[..4]), Some(r));
    // a bow tie has the four corners but crosses itself
    assert_eq!(rectangle(&[(0, 0), (200, 500), (0, 500), (200, 0), (0, 0)]), None);
    assert_eq!(rectangle(&[(0, 0), (0, 500), (200, 500), (0, 0)]), None);
    assert_eq!(rectangle(&[]), None);
    assert_eq!(rectangle(&outline(rect(0, 0, 0, 500))), None);
}

#[test]
fn union_area_of_two_overlapping_rectangles() {
    let (a, b) = (rect(0, 0, 400, 300), rect(250, 120, 610, 500));
    let overlap = (a.x1.min(b.x1) - a.x0.max(b.x0)) * (a.y1.min(b.y1) - a.y0.max(b.y0));
    let expected = a.area() + b.area() - overlap;
    assert_eq!(expected, 120_000 + 136_800 - 27_000);
    assert_eq!(union_area(&[a, b]), expected);
    assert_eq!(union_area(&[b, a]), expected);
    assert_eq!(union_area(&[a, a]), a.area());
    assert_eq!(union_area(&[a, rect(10, 10, 20, 20)]), a.area());
    assert_eq!(union_area(&[]), 0);
}

#[test]
fn pieces_join_along_edges_and_not_at_corners() {
    let a = rect(0, 0, 100, 100);
    assert_eq!(pieces(&[a, rect(100, 0, 200, 100)]).len(), 1);
    assert_eq!(pieces(&[a, rect(100, 100, 200, 200)]).len(), 2);
    assert_eq!(pieces(&[a, rect(101, 0, 200, 100)]).len(), 2);
    let chain = [a, rect(300, 0, 400, 100), rect(90, 40, 310, 60)];
    for order in [[chain[0], chain[1], chain[2]], [chain[2], chain[0], chain[1]]] {
        assert_eq!(pieces(&order).len(), 1);
    }
}

#[test]
fn area_check_just_at_and_just_under_each_minimum() {
    // two rectangles of one piece whose union is exactly M1.d
    let at = [rect(0, 0, 300, 200), rect(200, 0, 450, 200)];
    assert_eq!(union_area(&at), M1_D);
    assert!(area_problems(&at, M1_D, "M1.d").is_empty());
    let under = [rect(0, 0, 300, 200), rect(200, 0, 445, 200)];
    let problems = area_problems(&under, M1_D, "M1.d");
    assert!(
        problems.len() == 1 && problems[0].contains("M1.d") && problems[0].contains("89000"),
        "{problems:?}"
    );

    assert!(area_problems(&[rect(0, 0, 200, 720)], M2_D, "M2.d").is_empty());
    assert_eq!(area_problems(&[rect(0, 0, 200, 715)], M2_D, "M2.d").len(), 1);
}

#[test]
fn smallest_piece_in_both_orders() {
    let (small, large) = (rect(0, 0, 300, 300), rect(1000, 0, 1400, 400));
    for order in [[small, large], [large, small]] {
        assert_eq!(smallest_piece(&order), Some((90_000, small)));
    }
    assert_eq!(smallest_piece(&[]), None);
}

fn signal(name: &str, rects: &[(&str, Rect)]) -> LefPin {
    LefPin {
        name: name.into(),
        power: false,
        rects: rects.iter().map(|(l, r)| (l.to_string(), *r)).collect(),
    }
}

fn cell_of(pins: Vec<LefPin>, obs: &[(&str, Rect)]) -> LefMacro {
    LefMacro {
        width: 1440,
        pins,
        obs: obs.iter().map(|(l, r)| (l.to_string(), *r)).collect(),
    }
}

#[test]
fn landing_fits_just_inside_and_not_just_past() {
    // a 0.16 um track wire, landing 0.29 um wide at x = 480
    let exact = cell_of(vec![signal("A", &[("Metal1", rect(335, 2860, 625, 3020))])], &[]);
    assert_eq!(landing_sites(&exact, &exact.pins[0], 480), [480]);
    for short in [rect(336, 2860, 625, 3020), rect(335, 2860, 624, 3020)] {
        let view = cell_of(vec![signal("A", &[("Metal1", short)])], &[]);
        assert!(landing_sites(&view, &view.pins[0], 480).is_empty(), "{short:?}");
        assert_eq!(access_problems(&view, 480).len(), 1);
    }
    // a supply pin is not asked for a landing
    let mut supply = cell_of(vec![signal("VDD", &[("Metal1", rect(0, 6080, 1440, 6520))])], &[]);
    supply.pins[0].power = true;
    assert!(access_problems(&supply, 480).is_empty());
}

#[test]
fn metal2_blocks_a_site_unless_it_is_the_pins_own() {
    let wire = ("Metal1", rect(90, 2860, 1350, 3020));
    let on = |x: i64| rect(x - 100, 500, x + 100, 4000);
    let open = cell_of(vec![signal("A", &[wire])], &[]);
    assert_eq!(landing_sites(&open, &open.pins[0], 480), [480, 960]);

    let obstructed = cell_of(vec![signal("A", &[wire])], &[("Metal2", on(480))]);
    assert_eq!(landing_sites(&obstructed, &obstructed.pins[0], 480), [960]);
    let both = cell_of(vec![signal("A", &[wire])], &[("Metal2", on(480)), ("Metal2", on(960))]);
    assert_eq!(access_problems(&both, 480).len(), 1);

    let other_pin = cell_of(vec![signal("A", &[wire]), signal("B", &[("Metal2", on(960))])], &[]);
    assert_eq!(landing_sites(&other_pin, &other_pin.pins[0], 480), [480]);
    let own = cell_of(vec![signal("A", &[wire, ("Metal2", on(960))])], &[]);
    assert_eq!(landing_sites(&own, &own.pins[0], 480), [480, 960]);

    // Metal2 exactly M2.b from a wire on the site at 960, and 1 nm nearer
    let clear = cell_of(vec![signal("A", &[wire])], &[("Metal2", rect(1270, 500, 1470, 4000))]);
    assert_eq!(landing_sites(&clear, &clear.pins[0], 480), [480, 960]);
    let near = cell_of(vec![signal("A", &[wire])], &[("Metal2", rect(1269, 500, 1469, 4000))]);
    assert_eq!(landing_sites(&near, &near.pins[0], 480), [480]);
}

#[test]
fn landing_keeps_m1_b_to_other_metal1() {
    // the landing stands 25 nm out of a 0.16 um wire, so it ends at y = 3045
    let wire = ("Metal1", rect(335, 2860, 625, 3020));
    let above = |y0: i64| cell_of(vec![signal("A", &[wire])], &[("Metal1", rect(335, y0, 625, y0 + 160))]);
    let at = above(3045 + M1_B);
    assert_eq!(landing_sites(&at, &at.pins[0], 480), [480]);
    let past = above(3045 + M1_B - 1);
    assert!(landing_sites(&past, &past.pins[0], 480).is_empty());
    // a wire as high as the landing holds it whole
    let high = cell_of(
        vec![signal("A", &[("Metal1", rect(335, 2835, 625, 3045))])],
        &[("Metal1", rect(335, 3224, 625, 3384))],
    );
    assert_eq!(landing_sites(&high, &high.pins[0], 480), [480]);
}

// READERS ON MADE-UP AND GARBLED FILES

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/views").join(name)
}

#[test]
fn lef_reader_takes_a_made_up_cell() {
    let view = read_lef(&case("hvmadeup.lef")).unwrap();
    assert_eq!(view.width, 1440);
    let names: Vec<&str> = view.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["A", "Y", "VSS"]);
    assert!(view.pins[2].power && !view.pins[0].power);
    assert_eq!(view.obs, [("Metal2".to_string(), rect(860, 500, 1060, 4000))]);
    let problems = access_problems(&view, 480);
    assert!(problems.len() == 1 && problems[0].starts_with("pin Y "), "{problems:?}");
}

#[test]
fn garbled_lef_lines_fail_with_file_and_line() {
    for (name, line, reason) in [
        ("garbled_rect.lef", 12, "garbled RECT"),
        ("garbled_number.lef", 12, "0.3x is not a length"),
        ("fine_number.lef", 12, "0.0005 is not a length"),
        ("unclosed_pin.lef", 14, "not closed"),
    ] {
        let path = case(name);
        let error = read_lef(&path).unwrap_err();
        let place = if reason == "not closed" {
            format!("{}: ", path.display())
        } else {
            format!("{}:{line}: ", path.display())
        };
        assert!(error.starts_with(&place) && error.contains(reason), "{name}: {error}");
    }
    let missing = read_lef(&case("nothing.lef")).unwrap_err();
    assert!(missing.contains("nothing.lef"), "{missing}");
}

#[test]
fn garbled_or_missing_gds_fails_with_its_file() {
    let dir = built();
    let good = dir.join("gds/hvinv_1.gds");
    let bytes = std::fs::read(&good).unwrap();
    let cut = scratch("views-cut").join("hvinv_1.gds");
    std::fs::create_dir_all(cut.parent().unwrap()).unwrap();
    std::fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
    let error = read_gds(&cut, "hvinv_1").err().unwrap();
    assert!(error.starts_with(&cut.display().to_string()), "{error}");

    let missing = read_gds(&dir.join("gds/nothing.gds"), "nothing").err().unwrap();
    assert!(missing.contains("nothing.gds"), "{missing}");
    let renamed = read_gds(&good, "hvinv_2").err().unwrap();
    assert!(renamed.contains("not hvinv_2"), "{renamed}");
}

#[test]
fn gds_in_another_unit_or_with_a_path_fails() {
    let good = built().join("gds/hvinv_1.gds");
    let dir = scratch("views-edited");
    std::fs::create_dir_all(&dir).unwrap();

    let mut coarse = GdsLibrary::load(&good).unwrap();
    coarse.units = GdsUnits::new(1e-2, 1e-8);
    let path = dir.join("coarse.gds");
    coarse.save(&path).unwrap();
    let error = read_gds(&path, "hvinv_1").err().unwrap();
    assert!(error.contains("coarse.gds") && error.contains("not 1 nm"), "{error}");

    let mut with_path = GdsLibrary::load(&good).unwrap();
    with_path.structs[0].elems.push(GdsElement::GdsPath(GdsPath {
        layer: METAL2.0,
        datatype: METAL2.1,
        xy: vec![GdsPoint::new(960, 500), GdsPoint::new(960, 2000)],
        width: Some(200),
        ..Default::default()
    }));
    let path = dir.join("path.gds");
    with_path.save(&path).unwrap();
    let error = read_gds(&path, "hvinv_1").err().unwrap();
    assert!(
        error.contains("path.gds") && error.contains("holds a GdsPath"),
        "{error}"
    );
}

#[test]
fn site_reader_takes_the_built_site() {
    assert_eq!(read_site(&built().join("lef/onrow_hv33.lef")), Ok(480));
    assert_eq!(read_site(&root().join("lef/onrow_hv33.lef")), Ok(480));
    let garbled = read_site(&case("garbled_site.lef")).unwrap_err();
    assert!(garbled.contains("garbled_site.lef:5: garbled SIZE"), "{garbled}");
    let none = read_site(&case("hvmadeup.lef").with_file_name("nothing.lef")).unwrap_err();
    assert!(none.contains("nothing.lef"), "{none}");
}

#[test]
fn fixed_reads_exact_decimals() {
    assert_eq!(fixed("0.48", 3), Some(480));
    assert_eq!(fixed("-0.22", 3), Some(-220));
    assert_eq!(fixed("8", 3), Some(8000));
    assert_eq!(fixed("0.144", 6), Some(144_000));
    assert_eq!(fixed("0.0005", 3), None);
    assert_eq!(fixed(".5", 3), None);
    assert_eq!(fixed("1e3", 3), None);
    assert_eq!(fixed("", 3), None);
    assert_eq!(fixed("99999999999999999999", 3), None);
}
